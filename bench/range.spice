edemix range step

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 sum_mode=0
.param f1=5e6 f2=4e6 tck=30n tstep=1.5u ramp=0

* Simulator settings
* KLU, the looser absolute tolerances and the 10 ns step limit cut CPU time
* as in the tran bench. KLU stays out of the shared options, because it
* breaks .noise. The floor run covers the tran bench only, so the range step
* keeps a relative tolerance of 1e-3.
.param reltol=1e-3 trtol=7
.option reltol={reltol} trtol={trtol} klu abstol=1e-10 vntol=1e-5

* Models and cells for a standalone run
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/circuit/edemix_bias.spice
.include $ROOT/circuit/edemix_slice.spice
.include $ROOT/circuit/edemix_switch.spice
.include $ROOT/circuit/edemix_load.spice
.include $ROOT/circuit/edemix_core.spice

* Step RANGE from low to high, the slower way
VRANGE RANGESRC 0 PWL(0 0 {tstep} 0 {tstep+1n} {vddd})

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

save @n.xcore.xload.xrp.nr1[ibody] @n.xcore.xload.xrn.nr1[ibody]
tran 2n 4u 0 10n
rusage trantime tranpoints

* Write the differential load current
* The rppd loads report as ibody a current that falls when an output draws
* more, so idiff is the current into OUTP less the current into OUTN.
let idiff = @n.xcore.xload.xrn.nr1[ibody] - @n.xcore.xload.xrp.nr1[ibody]
write range.raw idiff
.endc

.end
