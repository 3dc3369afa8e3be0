edemix cell currents with mismatch

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 range_high=1

* Simulator settings
* Hold the relative tolerance at 1e-5, so a 0.01 % current step reads cleanly.
.option reltol=1e-5

* Models and cells, replaced by the signoff ones under signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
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

* Hold every bit low
* The control section raises one bit at a time, so one weight at a time
* steers to OUTP while all others steer to OUTN.
VB0 BS0 0 0
RB0 BS0 BI0 100
XBUF0 D0 BI0 VDDD 0 sg13g2_buf_1
VB1 BS1 0 0
RB1 BS1 BI1 100
XBUF1 D1 BI1 VDDD 0 sg13g2_buf_1
VB2 BS2 0 0
RB2 BS2 BI2 100
XBUF2 D2 BI2 VDDD 0 sg13g2_buf_1
VB3 BS3 0 0
RB3 BS3 BI3 100
XBUF3 D3 BI3 VDDD 0 sg13g2_buf_1
VB4 BS4 0 0
RB4 BS4 BI4 100
XBUF4 D4 BI4 VDDD 0 sg13g2_buf_1
VB5 BS5 0 0
RB5 BS5 BI5 100
XBUF5 D5 BI5 VDDD 0 sg13g2_buf_1
VB6 BS6 0 0
RB6 BS6 BI6 100
XBUF6 D6 BI6 VDDD 0 sg13g2_buf_1
VB7 BS7 0 0
RB7 BS7 BI7 100
XBUF7 D7 BI7 VDDD 0 sg13g2_buf_1
VB8 BS8 0 0
RB8 BS8 BI8 100
XBUF8 D8 BI8 VDDD 0 sg13g2_buf_1
VB9 BS9 0 0
RB9 BS9 BI9 100
XBUF9 D9 BI9 VDDD 0 sg13g2_buf_1
VB10 BS10 0 0
RB10 BS10 BI10 100
XBUF10 D10 BI10 VDDD 0 sg13g2_buf_1
VB11 BS11 0 0
RB11 BS11 BI11 100
XBUF11 D11 BI11 VDDD 0 sg13g2_buf_1
VB12 BS12 0 0
RB12 BS12 BI12 100
XBUF12 D12 BI12 VDDD 0 sg13g2_buf_1
VB13 BS13 0 0
RB13 BS13 BI13 100
XBUF13 D13 BI13 VDDD 0 sg13g2_buf_1
VB14 BS14 0 0
RB14 BS14 BI14 100
XBUF14 D14 BI14 VDDD 0 sg13g2_buf_1
VB15 BS15 0 0
RB15 BS15 BI15 100
XBUF15 D15 BI15 VDDD 0 sg13g2_buf_1
VB16 BS16 0 0
RB16 BS16 BI16 100
XBUF16 D16 BI16 VDDD 0 sg13g2_buf_1
VB17 BS17 0 0
RB17 BS17 BI17 100
XBUF17 D17 BI17 VDDD 0 sg13g2_buf_1
VB18 BS18 0 0
RB18 BS18 BI18 100
XBUF18 D18 BI18 VDDD 0 sg13g2_buf_1
VB19 BS19 0 0
RB19 BS19 BI19 100
XBUF19 D19 BI19 VDDD 0 sg13g2_buf_1
VB20 BS20 0 0
RB20 BS20 BI20 100
XBUF20 D20 BI20 VDDD 0 sg13g2_buf_1
VB21 BS21 0 0
RB21 BS21 BI21 100
XBUF21 D21 BI21 VDDD 0 sg13g2_buf_1
VB22 BS22 0 0
RB22 BS22 BI22 100
XBUF22 D22 BI22 VDDD 0 sg13g2_buf_1
VB23 BS23 0 0
RB23 BS23 BI23 100
XBUF23 D23 BI23 VDDD 0 sg13g2_buf_1
VB24 BS24 0 0
RB24 BS24 BI24 100
XBUF24 D24 BI24 VDDD 0 sg13g2_buf_1
VB25 BS25 0 0
RB25 BS25 BI25 100
XBUF25 D25 BI25 VDDD 0 sg13g2_buf_1
VB26 BS26 0 0
RB26 BS26 BI26 100
XBUF26 D26 BI26 VDDD 0 sg13g2_buf_1
VB27 BS27 0 0
RB27 BS27 BI27 100
XBUF27 D27 BI27 VDDD 0 sg13g2_buf_1
VB28 BS28 0 0
RB28 BS28 BI28 100
XBUF28 D28 BI28 VDDD 0 sg13g2_buf_1
VB29 BS29 0 0
RB29 BS29 BI29 100
XBUF29 D29 BI29 VDDD 0 sg13g2_buf_1
VB30 BS30 0 0
RB30 BS30 BI30 100
XBUF30 D30 BI30 VDDD 0 sg13g2_buf_1
VB31 BS31 0 0
RB31 BS31 BI31 100
XBUF31 D31 BI31 VDDD 0 sg13g2_buf_1
VB32 BS32 0 0
RB32 BS32 BI32 100
XBUF32 D32 BI32 VDDD 0 sg13g2_buf_1
VB33 BS33 0 0
RB33 BS33 BI33 100
XBUF33 D33 BI33 VDDD 0 sg13g2_buf_1
VB34 BS34 0 0
RB34 BS34 BI34 100
XBUF34 D34 BI34 VDDD 0 sg13g2_buf_1
VB35 BS35 0 0
RB35 BS35 BI35 100
XBUF35 D35 BI35 VDDD 0 sg13g2_buf_1
VB36 BS36 0 0
RB36 BS36 BI36 100
XBUF36 D36 BI36 VDDD 0 sg13g2_buf_1
VB37 BS37 0 0
RB37 BS37 BI37 100
XBUF37 D37 BI37 VDDD 0 sg13g2_buf_1
VB38 BS38 0 0
RB38 BS38 BI38 100
XBUF38 D38 BI38 VDDD 0 sg13g2_buf_1
VB39 BS39 0 0
RB39 BS39 BI39 100
XBUF39 D39 BI39 VDDD 0 sg13g2_buf_1

* Mixer core and next-stage load
XCORE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 IREF RANGE OUTP OUTN VDDA VDDD 0 edemix_core
CLP OUTP 0 1p
CLN OUTN 0 1p

.control
set num_threads=1

* Take the baseline with every weight at OUTN
* The rppd loads report as ibody a current that falls when an output draws more.
* Each op starts a new plot, so results carry over in control variables.
op
let high = v(SUPD)
let base_p = @n.xcore.xload.xrp.nr1[ibody]
let base_n = @n.xcore.xload.xrn.nr1[ibody]
set high = "$&high"
set base_p = "$&base_p"
set base_n = "$&base_n"
set worst = 0
set total = 0

* Steer each weight alone to OUTP, V and then its W partner
* Bit 8 s + n is weight n of set V in slice s, bit 8 s + 4 + n weight n of set W.
echo weight_current table: slice set weight outp_a outn_a
foreach slice 0 1 2 3 4
  foreach weight 0 1 2 3
    let bitv = 8 * $slice + $weight
    let bitw = bitv + 4
    set namev = "vb{$&bitv}"
    set namew = "vb{$&bitw}"

    alter $namev dc = $high
    op
    let toP = $base_p - @n.xcore.xload.xrp.nr1[ibody]
    let toN = @n.xcore.xload.xrn.nr1[ibody] - $base_n
    echo weight_current $slice V $weight $&toP $&toN
    set vcurrent = "$&toP"
    alter $namev dc = 0

    alter $namew dc = $high
    op
    let toP = $base_p - @n.xcore.xload.xrp.nr1[ibody]
    let toN = @n.xcore.xload.xrn.nr1[ibody] - $base_n
    echo weight_current $slice W $weight $&toP $&toN
    alter $namew dc = 0

    * Keep the largest V and W difference and the total
    let difference = abs($vcurrent - toP) / (0.5 * ($vcurrent + toP)) * 100
    let largest = $worst
    if difference > largest
      set worst = "$&difference"
    end
    let total = $total + $vcurrent + toP
    set total = "$&total"
  end
end

* Report
let pair_mismatch_pct = $worst
let full_scale_ma = $total * 1000
echo pair_mismatch_pct = $&pair_mismatch_pct
echo full_scale_ma = $&full_scale_ma
.endc

.end
