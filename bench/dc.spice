edemix dc levels

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 range_high=1

* Simulator settings
* Hold the relative tolerance at 1e-4, ten times below the level error budget.
.option reltol=1e-4

* Models and cells, replaced by the signoff ones under signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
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

* Hold the bits, one 200 ns step a code
* The steps are listed at the top of the stimulus file.
.include $ROOT/bench/dc_bits.spice

* Drive the bits through kit buffers
RB0 BS0 BI0 100
XBUF0 D0 BI0 VDDD 0 sg13g2_buf_1
RB1 BS1 BI1 100
XBUF1 D1 BI1 VDDD 0 sg13g2_buf_1
RB2 BS2 BI2 100
XBUF2 D2 BI2 VDDD 0 sg13g2_buf_1
RB3 BS3 BI3 100
XBUF3 D3 BI3 VDDD 0 sg13g2_buf_1
RB4 BS4 BI4 100
XBUF4 D4 BI4 VDDD 0 sg13g2_buf_1
RB5 BS5 BI5 100
XBUF5 D5 BI5 VDDD 0 sg13g2_buf_1
RB6 BS6 BI6 100
XBUF6 D6 BI6 VDDD 0 sg13g2_buf_1
RB7 BS7 BI7 100
XBUF7 D7 BI7 VDDD 0 sg13g2_buf_1
RB8 BS8 BI8 100
XBUF8 D8 BI8 VDDD 0 sg13g2_buf_1
RB9 BS9 BI9 100
XBUF9 D9 BI9 VDDD 0 sg13g2_buf_1
RB10 BS10 BI10 100
XBUF10 D10 BI10 VDDD 0 sg13g2_buf_1
RB11 BS11 BI11 100
XBUF11 D11 BI11 VDDD 0 sg13g2_buf_1
RB12 BS12 BI12 100
XBUF12 D12 BI12 VDDD 0 sg13g2_buf_1
RB13 BS13 BI13 100
XBUF13 D13 BI13 VDDD 0 sg13g2_buf_1
RB14 BS14 BI14 100
XBUF14 D14 BI14 VDDD 0 sg13g2_buf_1
RB15 BS15 BI15 100
XBUF15 D15 BI15 VDDD 0 sg13g2_buf_1
RB16 BS16 BI16 100
XBUF16 D16 BI16 VDDD 0 sg13g2_buf_1
RB17 BS17 BI17 100
XBUF17 D17 BI17 VDDD 0 sg13g2_buf_1
RB18 BS18 BI18 100
XBUF18 D18 BI18 VDDD 0 sg13g2_buf_1
RB19 BS19 BI19 100
XBUF19 D19 BI19 VDDD 0 sg13g2_buf_1
RB20 BS20 BI20 100
XBUF20 D20 BI20 VDDD 0 sg13g2_buf_1
RB21 BS21 BI21 100
XBUF21 D21 BI21 VDDD 0 sg13g2_buf_1
RB22 BS22 BI22 100
XBUF22 D22 BI22 VDDD 0 sg13g2_buf_1
RB23 BS23 BI23 100
XBUF23 D23 BI23 VDDD 0 sg13g2_buf_1
RB24 BS24 BI24 100
XBUF24 D24 BI24 VDDD 0 sg13g2_buf_1
RB25 BS25 BI25 100
XBUF25 D25 BI25 VDDD 0 sg13g2_buf_1
RB26 BS26 BI26 100
XBUF26 D26 BI26 VDDD 0 sg13g2_buf_1
RB27 BS27 BI27 100
XBUF27 D27 BI27 VDDD 0 sg13g2_buf_1
RB28 BS28 BI28 100
XBUF28 D28 BI28 VDDD 0 sg13g2_buf_1
RB29 BS29 BI29 100
XBUF29 D29 BI29 VDDD 0 sg13g2_buf_1
RB30 BS30 BI30 100
XBUF30 D30 BI30 VDDD 0 sg13g2_buf_1
RB31 BS31 BI31 100
XBUF31 D31 BI31 VDDD 0 sg13g2_buf_1
RB32 BS32 BI32 100
XBUF32 D32 BI32 VDDD 0 sg13g2_buf_1
RB33 BS33 BI33 100
XBUF33 D33 BI33 VDDD 0 sg13g2_buf_1
RB34 BS34 BI34 100
XBUF34 D34 BI34 VDDD 0 sg13g2_buf_1
RB35 BS35 BI35 100
XBUF35 D35 BI35 VDDD 0 sg13g2_buf_1
RB36 BS36 BI36 100
XBUF36 D36 BI36 VDDD 0 sg13g2_buf_1
RB37 BS37 BI37 100
XBUF37 D37 BI37 VDDD 0 sg13g2_buf_1
RB38 BS38 BI38 100
XBUF38 D38 BI38 VDDD 0 sg13g2_buf_1
RB39 BS39 BI39 100
XBUF39 D39 BI39 VDDD 0 sg13g2_buf_1

* Mixer core and next-stage load
XCORE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 IREF RANGE OUTP OUTN VDDA VDDD 0 edemix_core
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
