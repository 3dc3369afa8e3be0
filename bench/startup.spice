edemix start-up from power-up

* Defaults, overridden per corner and row
* VDDA, VDDD and the reference ramp up from zero over ramp, with RST_N low
* throughout, so every rail holds its reset level. With RST_N low the clocks
* change nothing, and they start after the run, as from a PLL that locks
* later, which keeps their 4,000 corners out of the time steps.
.param vdd=1.2 vddd=1.2 range_high=1 sum_mode=0
.param f1=5e6 f2=2.75e6 tck=20u ramp=1u

* Simulator settings
* As in the range bench. Nothing switches after the ramp, so the run is short.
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

* Range pin, tied to the logic supply or to VSS
BRANGE RANGESRC 0 V={range_high}*v(VDDD)

* Supplies, clocks, core and next stage
.include $ROOT/bench/whole_circuit.spice

* Logic rails in reset
* tools/command_bench.tcl writes them into the run folder from the routed
* logic's record at the corner, each at its reset level times the logic
* supply as it ramps.
.param rail_breakpoints=0
.include rails.spice

* Nominal full scale of the range, for the control section
.csparam full_scale={range_high * 1m + (1 - range_high) * 0.25m}

.control
set num_threads=1

save v(xcore.vbn) v(xcore.vbc) @n.xcore.xload.xrp.nr1[ibody] @n.xcore.xload.xrn.nr1[ibody]
tran 5n 12u 0 20n
rusage trantime tranpoints

* Take the final values at the end of the run
let vbn = v(xcore.vbn)
let vbc = v(xcore.vbc)
let idiff = @n.xcore.xload.xrn.nr1[ibody] - @n.xcore.xload.xrp.nr1[ibody]
let last = length(vbn) - 1
let vbn_final = vbn[last]
let vbc_final = vbc[last]
let idiff_final = idiff[last]

* Measure the last time each leaves 0.1 %
* VBN and VBC against their own final values, the output against full scale.
let vbn_error = abs(vbn / vbn_final - 1)
let vbc_error = abs(vbc / vbc_final - 1)
let output_error = abs(idiff - idiff_final) / full_scale
meas tran vbn_settle when vbn_error=1e-3 cross=last
meas tran vbc_settle when vbc_error=1e-3 cross=last
meas tran output_settle when output_error=1e-3 cross=last

* Check that the run ends settled
* The largest error over the last 2 us must stay well inside the band.
meas tran vbn_drift max vbn_error from=10u to=12u
meas tran vbc_drift max vbc_error from=10u to=12u
meas tran output_drift max output_error from=10u to=12u
let vbn_settle_us = 1e6 * vbn_settle
let vbc_settle_us = 1e6 * vbc_settle
let output_settle_us = 1e6 * output_settle
echo "vbn_final_v = $&vbn_final"
echo "vbc_final_v = $&vbc_final"
let idiff_final_ua = 1e6 * idiff_final
echo "idiff_final_ua = $&idiff_final_ua"
echo "vbn_settle_us = $&vbn_settle_us"
echo "vbc_settle_us = $&vbc_settle_us"
echo "output_settle_us = $&output_settle_us"
echo "vbn_drift = $&vbn_drift"
echo "vbc_drift = $&vbc_drift"
echo "output_drift = $&output_drift"
.endc

.end
