edemix bias range ratio

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2

* Simulator settings
* Two operating points resolve the ratio far below its 1 % window.
.option reltol=1e-5

* Models and cells, replaced by the signoff ones under signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/circuit/edemix_bias.spice
.include $ROOT/circuit/edemix_slice.spice

* Supplies
VDDA VDDA 0 {vdd}

* Reference and range pin
IREF VDDA IREF 100u
RREF VDDA IREF 10meg
VRANGE RANGESRC 0 {vddd}
RRANGE RANGESRC RANGE 1k

* Bias mirror and one slice
* Every weight of both sets sinks from one node held where the outputs sit at
* half of full scale, 125 mV under VDDA at high range.
XBIAS IREF RANGE VBN VBC VDDA 0 edemix_bias
XSLICE VBN VBC OUT OUT OUT OUT OUT OUT OUT OUT 0 edemix_slice
VOUT OUTSRC 0 {vdd - 0.125}
VSENSE OUTSRC OUT 0

.control
set num_threads=1

* Read the slice current at both ranges
echo bias: operating point at high range
op
echo bias: operating point at low range
alter VRANGE dc = 0
op

* Report
* The slice sinks 110 units, 200 uA at high range.
let slice_high_ua = op1.vsense#branch * 1e6
let bias_ratio = op2.vsense#branch / op1.vsense#branch
echo slice_high_ua = $&slice_high_ua
echo bias_ratio = $&bias_ratio
.endc

.end
