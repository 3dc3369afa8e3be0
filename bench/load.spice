edemix output load resistance

* Defaults, overridden per corner
.param vdd=1.2

* Mid-scale share of full scale at high range
* Half of the 1 mA flows in each output when the code is zero.
.param iout=0.5m

* Simulator settings
.option reltol=1e-6 abstol=1e-15

* Models and cells, replaced by the signoff ones under signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/circuit/edemix_load.spice

* Supply
VDDA SUPA 0 {vdd}
RDDA SUPA VDDA 0.5

* Loads
XDUT OUTP OUTN VDDA 0 edemix_load

* Sink each output's share as the switch drains do
VSENSEP OUTP SINKP 0
ISINKP SINKP 0 {iout}
RSINKP SINKP 0 10meg
VSENSEN OUTN SINKN 0
ISINKN SINKN 0 {iout}
RSINKN SINKN 0 10meg

.control
set numdgt=8
op

* Print each load's resistance
* load_ohm is printed once for OUTP and once for OUTN, so the row judges both.
let outp_ohm = (v(vdda) - v(outp)) / i(vsensep)
let outn_ohm = (v(vdda) - v(outn)) / i(vsensen)
echo "load: OUTP"
let load_ohm = outp_ohm
print load_ohm
echo "load: OUTN"
let load_ohm = outn_ohm
print load_ohm

* Print the mismatch between the loads
let mismatch_pct = 200 * (outp_ohm - outn_ohm) / (outp_ohm + outn_ohm)
print outp_ohm outn_ohm mismatch_pct
.endc

.end
