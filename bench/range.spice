edemix range step

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 sum_mode=0
.param f1=5e6 f2=4e6 tck=30n treset=20n tstep=1.5u

* Simulator settings
* KLU, the looser absolute tolerances and the 10 ns step limit cut CPU time
* as in the tran bench. KLU stays out of the shared options, because it
* breaks .noise.
.option reltol=1e-3 klu abstol=1e-10 vntol=1e-5

* Models and cells for a standalone run
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuit/edemix_bias.spice
.include $ROOT/circuit/edemix_slice.spice
.include $ROOT/circuit/edemix_switch.spice
.include $ROOT/circuit/edemix_load.spice
.include $ROOT/circuit/edemix_core.spice

* Step RANGE from low to high, the slower way
VRANGE RANGESRC 0 PWL(0 0 {tstep} 0 {tstep+1n} {vddd})

* Supplies, clocks, logic, buffers, core and next stage
.include $ROOT/bench/whole_circuit.spice

.control
set num_threads=1

* Build the logic in the run folder
* ngspice lowers the case of sim_args, so the simulation file must sit here under
* a lowercase name. A missing file makes d_cosim wait for ever, hence the guard.
shell rm -f edemix_cosim.vvp
shell EDEMIX_ROOT=$ROOT iverilog -g2012 -f $ROOT/rtl/edemix_logic.f -o edemix_cosim.vvp $ROOT/bench/edemix_cosim.sv
set vvp_ready = `test -s edemix_cosim.vvp && echo 1 || echo 0`
if $vvp_ready = 0
  echo range: edemix_cosim.vvp was not built
  quit 1
end

save @n.xcore.xload.xrp.nr1[ibody] @n.xcore.xload.xrn.nr1[ibody]
tran 2n 4u 0 10n

* Write the differential load current
* The rppd loads report as ibody a current that falls when an output draws
* more, so idiff is the current into OUTP less the current into OUTN.
let idiff = @n.xcore.xload.xrn.nr1[ibody] - @n.xcore.xload.xrp.nr1[ibody]
write range.raw idiff
.endc

.end
