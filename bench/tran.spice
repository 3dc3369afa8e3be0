edemix whole circuit transient

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 range_high=1 sum_mode=0
.param f1=5e6 f2=2.75e6 tck=30n ramp=0

* Simulator settings
* make floor compares this setting with reltol 1e-4, trtol 1 and a breakpoint
* at every rail corner. A relative tolerance of 1.5e-3 with trtol 7 and rails
* without breakpoints keeps the difference of the two records 15.3 dB under
* spur_high's limit and 13.4 dB under spur_low's, where 10 dB is needed, and
* is the fastest setting that does. 2e-3 read 8.3 and 9.7 dB once every
* register reset into the first state. KLU, the looser absolute tolerances
* and the 10 ns step limit cut CPU time without moving a figure. KLU stays out
* of the shared options, because it breaks .noise.
.param reltol=1.5e-3 trtol=7
.option reltol={reltol} trtol={trtol} klu abstol=1e-10 vntol=1e-5

* Models and cells for a standalone run
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/circuit/edemix_bias.spice
.include $ROOT/circuit/edemix_slice.spice
.include $ROOT/circuit/edemix_switch.spice
.include $ROOT/circuit/edemix_load.spice
.include $ROOT/circuit/edemix_core.spice

* Range pin
VRANGE RANGESRC 0 {range_high*vddd}

* Supplies, clocks, core and next stage
.include $ROOT/bench/whole_circuit.spice

* Logic rails
* tools/command_bench.tcl writes them into the run folder from the routed
* logic's record at the corner, before ngspice starts. They are behavioural
* sources with no breakpoints unless rail_breakpoints is 1.
.param rail_breakpoints=0
.include rails.spice

.control
set num_threads=1

save @n.xcore.xload.xrp.nr1[ibody] @n.xcore.xload.xrn.nr1[ibody] i(VDDA) v(SUPA) v(CK1) v(CK2)
tran 2n 8.5u 0 10n
rusage trantime tranpoints

* Average the analog supply power
meas tran supply_current avg i(VDDA) from=0.5u to=8.5u
meas tran supply_voltage avg v(SUPA) from=0.5u to=8.5u
let analog_power_mw = -1000 * supply_current * supply_voltage
echo "analog_power_mw = $&analog_power_mw"

* Write the differential load current
* The rppd loads report as ibody a current that falls when an output draws
* more, so idiff is the current into OUTP less the current into OUTN.
let idiff = @n.xcore.xload.xrn.nr1[ibody] - @n.xcore.xload.xrp.nr1[ibody]
write tran.raw idiff v(CK1) v(CK2)
.endc

.end
