edemix dc levels

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 range_high=1

* Simulator settings
* Hold the relative tolerance at 1e-4, ten times below the level error budget.
.option reltol=1e-4

* Models and cells, replaced by the signoff ones under signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/circuit/edemix_bias.spice
.include $ROOT/circuit/edemix_slice.spice
.include $ROOT/circuit/edemix_switch.spice
.include $ROOT/circuit/edemix_load.spice
.include $ROOT/circuit/edemix_core.spice

* Supplies
VDDA SUPA 0 {vdd}
RDDA SUPA VDDA 0.5
VDDD SUPD 0 {vddd}
RDDD SUPD VDDD 0.5

* Reference and range pin
VREF SUPR 0 {vdd}
IREF SUPR IREF 100u
RREF SUPR IREF 10meg
VRANGE RANGESRC 0 {range_high*vddd}
RRANGE RANGESRC RANGE 1k

* Hold the rails, one 200 ns step a code
* The steps are listed at the top of the stimulus file.
.include $ROOT/bench/dc_bits.spice

* Drive the rails through a source resistance
* The 1 kohm stands for the logic outputs that drive the rails on the chip.
RT0 ST0 T0 1k
RC0 SC0 C0 1k
RT1 ST1 T1 1k
RC1 SC1 C1 1k
RT2 ST2 T2 1k
RC2 SC2 C2 1k
RT3 ST3 T3 1k
RC3 SC3 C3 1k
RT4 ST4 T4 1k
RC4 SC4 C4 1k
RT5 ST5 T5 1k
RC5 SC5 C5 1k
RT6 ST6 T6 1k
RC6 SC6 C6 1k
RT7 ST7 T7 1k
RC7 SC7 C7 1k
RT8 ST8 T8 1k
RC8 SC8 C8 1k
RT9 ST9 T9 1k
RC9 SC9 C9 1k
RT10 ST10 T10 1k
RC10 SC10 C10 1k
RT11 ST11 T11 1k
RC11 SC11 C11 1k
RT12 ST12 T12 1k
RC12 SC12 C12 1k
RT13 ST13 T13 1k
RC13 SC13 C13 1k
RT14 ST14 T14 1k
RC14 SC14 C14 1k
RT15 ST15 T15 1k
RC15 SC15 C15 1k
RT16 ST16 T16 1k
RC16 SC16 C16 1k
RT17 ST17 T17 1k
RC17 SC17 C17 1k
RT18 ST18 T18 1k
RC18 SC18 C18 1k
RT19 ST19 T19 1k
RC19 SC19 C19 1k
RT20 ST20 T20 1k
RC20 SC20 C20 1k
RT21 ST21 T21 1k
RC21 SC21 C21 1k
RT22 ST22 T22 1k
RC22 SC22 C22 1k
RT23 ST23 T23 1k
RC23 SC23 C23 1k
RT24 ST24 T24 1k
RC24 SC24 C24 1k
RT25 ST25 T25 1k
RC25 SC25 C25 1k
RT26 ST26 T26 1k
RC26 SC26 C26 1k
RT27 ST27 T27 1k
RC27 SC27 C27 1k
RT28 ST28 T28 1k
RC28 SC28 C28 1k
RT29 ST29 T29 1k
RC29 SC29 C29 1k
RT30 ST30 T30 1k
RC30 SC30 C30 1k
RT31 ST31 T31 1k
RC31 SC31 C31 1k
RT32 ST32 T32 1k
RC32 SC32 C32 1k
RT33 ST33 T33 1k
RC33 SC33 C33 1k
RT34 ST34 T34 1k
RC34 SC34 C34 1k
RT35 ST35 T35 1k
RC35 SC35 C35 1k
RT36 ST36 T36 1k
RC36 SC36 C36 1k
RT37 ST37 T37 1k
RC37 SC37 C37 1k
RT38 ST38 T38 1k
RC38 SC38 C38 1k
RT39 ST39 T39 1k
RC39 SC39 C39 1k

* Mixer core and next-stage load
XCORE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 C32 C33 C34 C35 C36 C37 C38 C39 IREF RANGE OUTP OUTN VDDA VDDD 0 edemix_core
CLP OUTP 0 1p
CLN OUTN 0 1p

* Keep the load currents and the supply
* The rppd loads report as ibody a current that falls when an output draws more.
.save @n.xcore.xload.xrp.nr1[ibody] @n.xcore.xload.xrn.nr1[ibody] i(VDDA) v(OUTP) v(OUTN)
.save @n.xcore.xbias.xc0.nsg13_lv_nmos[vds] @n.xcore.xbias.xc0.nsg13_lv_nmos[vdss]

.control
set num_threads=1
tran 1n 3600n

* Average each step over 30 ns before its end
let idiff = @n.xcore.xload.xrn.nr1[ibody] - @n.xcore.xload.xrp.nr1[ibody]
meas tran step0 avg idiff from=169n to=199n
meas tran step1 avg idiff from=369n to=399n
meas tran step2 avg idiff from=569n to=599n
meas tran step3 avg idiff from=769n to=799n
meas tran step4 avg idiff from=969n to=999n
meas tran step5 avg idiff from=1169n to=1199n
meas tran step6 avg idiff from=1369n to=1399n
meas tran step7 avg idiff from=1569n to=1599n
meas tran step8 avg idiff from=1769n to=1799n
meas tran step9 avg idiff from=1969n to=1999n
meas tran step10 avg idiff from=2169n to=2199n
meas tran step11 avg idiff from=2369n to=2399n
meas tran step12 avg idiff from=2569n to=2599n
meas tran step13 avg idiff from=2769n to=2799n
meas tran step14 avg idiff from=2969n to=2999n
meas tran step15 avg idiff from=3169n to=3199n
meas tran step16 avg idiff from=3369n to=3399n
meas tran step17 avg idiff from=3569n to=3599n
meas tran supply avg i(VDDA) from=969n to=999n

* Read the diode cascode at the zero code
meas tran cascode_vds avg @n.xcore.xbias.xc0.nsg13_lv_nmos[vds] from=969n to=999n
meas tran cascode_vdss avg @n.xcore.xbias.xc0.nsg13_lv_nmos[vdss] from=969n to=999n

* Move to a plot with no time scale, so the level table prints seven rows
setplot new

* Fit gain and offset to the end levels
let gain = (tran1.step1 - tran1.step7) / 2
let offset = (tran1.step1 + tran1.step7) / 2
let ideal = vector(7)
let ideal[0] = 1
let ideal[1] = 0.6180340
let ideal[2] = 0.3819660
let ideal[3] = 0
let ideal[4] = -0.3819660
let ideal[5] = -0.6180340
let ideal[6] = -1
let level = vector(7)
let level[0] = tran1.step1
let level[1] = tran1.step2
let level[2] = tran1.step3
let level[3] = tran1.step4
let level[4] = tran1.step5
let level[5] = tran1.step6
let level[6] = tran1.step7
let error = abs((level - offset) / gain - ideal) * 100
let level_error_pct = maximum(error)

* Spread of the set currents
* Set V steers to OUTP and set W to OUTN from the zero code, so each step
* moves the output by twice the set's current.
let sets = vector(10)
let sets[0] = (tran1.step8 - tran1.step4) / 2
let sets[1] = (tran1.step9 - tran1.step4) / 2
let sets[2] = (tran1.step10 - tran1.step4) / 2
let sets[3] = (tran1.step11 - tran1.step4) / 2
let sets[4] = (tran1.step12 - tran1.step4) / 2
let sets[5] = (tran1.step4 - tran1.step13) / 2
let sets[6] = (tran1.step4 - tran1.step14) / 2
let sets[7] = (tran1.step4 - tran1.step15) / 2
let sets[8] = (tran1.step4 - tran1.step16) / 2
let sets[9] = (tran1.step4 - tran1.step17) / 2
let slice_gain_spread_pct = (maximum(sets) - minimum(sets)) / mean(sets) * 100

* Print every level against its ideal
let normalised = (level - offset) / gain
let error_pct = error
print ideal normalised error_pct
let set_current_ua = sets * 1e6
print set_current_ua

* Report
let full_scale_ma = gain * 1000
let vdda_current_ma = -tran1.supply * 1000
let diode_cascode_margin_mv = (tran1.cascode_vds - tran1.cascode_vdss) * 1000
echo level_error_pct = $&level_error_pct
echo slice_gain_spread_pct = $&slice_gain_spread_pct
echo full_scale_ma = $&full_scale_ma
echo vdda_current_ma = $&vdda_current_ma
echo diode_cascode_margin_mv = $&diode_cascode_margin_mv
.endc

.end
