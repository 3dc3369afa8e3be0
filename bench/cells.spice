edemix cell currents with mismatch

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 range_high=1

* Simulator settings
* Hold the relative tolerance at 1e-5, so a 0.01 % current step reads cleanly.
* KLU halves the time of the sweep, whose points each take some 200 iterations.
.option reltol=1e-5 klu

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

* Select the bits from one swept source
* SEL at -1 holds every bit low, at k raises bit k alone, so one weight at a
* time steers to OUTP, and at 40 raises every bit. A DC sweep of SEL starts
* each point from the last, where a fresh operating point would take seconds.
VSEL SEL 0 -1
BB0 BS0 0 V = {vddd} * ((abs(v(SEL) - 0) < 0.5) || (v(SEL) > 39.5))
RB0 BS0 BI0 100
XBUF0 D0 BI0 VDDD 0 sg13g2_buf_1
BB1 BS1 0 V = {vddd} * ((abs(v(SEL) - 1) < 0.5) || (v(SEL) > 39.5))
RB1 BS1 BI1 100
XBUF1 D1 BI1 VDDD 0 sg13g2_buf_1
BB2 BS2 0 V = {vddd} * ((abs(v(SEL) - 2) < 0.5) || (v(SEL) > 39.5))
RB2 BS2 BI2 100
XBUF2 D2 BI2 VDDD 0 sg13g2_buf_1
BB3 BS3 0 V = {vddd} * ((abs(v(SEL) - 3) < 0.5) || (v(SEL) > 39.5))
RB3 BS3 BI3 100
XBUF3 D3 BI3 VDDD 0 sg13g2_buf_1
BB4 BS4 0 V = {vddd} * ((abs(v(SEL) - 4) < 0.5) || (v(SEL) > 39.5))
RB4 BS4 BI4 100
XBUF4 D4 BI4 VDDD 0 sg13g2_buf_1
BB5 BS5 0 V = {vddd} * ((abs(v(SEL) - 5) < 0.5) || (v(SEL) > 39.5))
RB5 BS5 BI5 100
XBUF5 D5 BI5 VDDD 0 sg13g2_buf_1
BB6 BS6 0 V = {vddd} * ((abs(v(SEL) - 6) < 0.5) || (v(SEL) > 39.5))
RB6 BS6 BI6 100
XBUF6 D6 BI6 VDDD 0 sg13g2_buf_1
BB7 BS7 0 V = {vddd} * ((abs(v(SEL) - 7) < 0.5) || (v(SEL) > 39.5))
RB7 BS7 BI7 100
XBUF7 D7 BI7 VDDD 0 sg13g2_buf_1
BB8 BS8 0 V = {vddd} * ((abs(v(SEL) - 8) < 0.5) || (v(SEL) > 39.5))
RB8 BS8 BI8 100
XBUF8 D8 BI8 VDDD 0 sg13g2_buf_1
BB9 BS9 0 V = {vddd} * ((abs(v(SEL) - 9) < 0.5) || (v(SEL) > 39.5))
RB9 BS9 BI9 100
XBUF9 D9 BI9 VDDD 0 sg13g2_buf_1
BB10 BS10 0 V = {vddd} * ((abs(v(SEL) - 10) < 0.5) || (v(SEL) > 39.5))
RB10 BS10 BI10 100
XBUF10 D10 BI10 VDDD 0 sg13g2_buf_1
BB11 BS11 0 V = {vddd} * ((abs(v(SEL) - 11) < 0.5) || (v(SEL) > 39.5))
RB11 BS11 BI11 100
XBUF11 D11 BI11 VDDD 0 sg13g2_buf_1
BB12 BS12 0 V = {vddd} * ((abs(v(SEL) - 12) < 0.5) || (v(SEL) > 39.5))
RB12 BS12 BI12 100
XBUF12 D12 BI12 VDDD 0 sg13g2_buf_1
BB13 BS13 0 V = {vddd} * ((abs(v(SEL) - 13) < 0.5) || (v(SEL) > 39.5))
RB13 BS13 BI13 100
XBUF13 D13 BI13 VDDD 0 sg13g2_buf_1
BB14 BS14 0 V = {vddd} * ((abs(v(SEL) - 14) < 0.5) || (v(SEL) > 39.5))
RB14 BS14 BI14 100
XBUF14 D14 BI14 VDDD 0 sg13g2_buf_1
BB15 BS15 0 V = {vddd} * ((abs(v(SEL) - 15) < 0.5) || (v(SEL) > 39.5))
RB15 BS15 BI15 100
XBUF15 D15 BI15 VDDD 0 sg13g2_buf_1
BB16 BS16 0 V = {vddd} * ((abs(v(SEL) - 16) < 0.5) || (v(SEL) > 39.5))
RB16 BS16 BI16 100
XBUF16 D16 BI16 VDDD 0 sg13g2_buf_1
BB17 BS17 0 V = {vddd} * ((abs(v(SEL) - 17) < 0.5) || (v(SEL) > 39.5))
RB17 BS17 BI17 100
XBUF17 D17 BI17 VDDD 0 sg13g2_buf_1
BB18 BS18 0 V = {vddd} * ((abs(v(SEL) - 18) < 0.5) || (v(SEL) > 39.5))
RB18 BS18 BI18 100
XBUF18 D18 BI18 VDDD 0 sg13g2_buf_1
BB19 BS19 0 V = {vddd} * ((abs(v(SEL) - 19) < 0.5) || (v(SEL) > 39.5))
RB19 BS19 BI19 100
XBUF19 D19 BI19 VDDD 0 sg13g2_buf_1
BB20 BS20 0 V = {vddd} * ((abs(v(SEL) - 20) < 0.5) || (v(SEL) > 39.5))
RB20 BS20 BI20 100
XBUF20 D20 BI20 VDDD 0 sg13g2_buf_1
BB21 BS21 0 V = {vddd} * ((abs(v(SEL) - 21) < 0.5) || (v(SEL) > 39.5))
RB21 BS21 BI21 100
XBUF21 D21 BI21 VDDD 0 sg13g2_buf_1
BB22 BS22 0 V = {vddd} * ((abs(v(SEL) - 22) < 0.5) || (v(SEL) > 39.5))
RB22 BS22 BI22 100
XBUF22 D22 BI22 VDDD 0 sg13g2_buf_1
BB23 BS23 0 V = {vddd} * ((abs(v(SEL) - 23) < 0.5) || (v(SEL) > 39.5))
RB23 BS23 BI23 100
XBUF23 D23 BI23 VDDD 0 sg13g2_buf_1
BB24 BS24 0 V = {vddd} * ((abs(v(SEL) - 24) < 0.5) || (v(SEL) > 39.5))
RB24 BS24 BI24 100
XBUF24 D24 BI24 VDDD 0 sg13g2_buf_1
BB25 BS25 0 V = {vddd} * ((abs(v(SEL) - 25) < 0.5) || (v(SEL) > 39.5))
RB25 BS25 BI25 100
XBUF25 D25 BI25 VDDD 0 sg13g2_buf_1
BB26 BS26 0 V = {vddd} * ((abs(v(SEL) - 26) < 0.5) || (v(SEL) > 39.5))
RB26 BS26 BI26 100
XBUF26 D26 BI26 VDDD 0 sg13g2_buf_1
BB27 BS27 0 V = {vddd} * ((abs(v(SEL) - 27) < 0.5) || (v(SEL) > 39.5))
RB27 BS27 BI27 100
XBUF27 D27 BI27 VDDD 0 sg13g2_buf_1
BB28 BS28 0 V = {vddd} * ((abs(v(SEL) - 28) < 0.5) || (v(SEL) > 39.5))
RB28 BS28 BI28 100
XBUF28 D28 BI28 VDDD 0 sg13g2_buf_1
BB29 BS29 0 V = {vddd} * ((abs(v(SEL) - 29) < 0.5) || (v(SEL) > 39.5))
RB29 BS29 BI29 100
XBUF29 D29 BI29 VDDD 0 sg13g2_buf_1
BB30 BS30 0 V = {vddd} * ((abs(v(SEL) - 30) < 0.5) || (v(SEL) > 39.5))
RB30 BS30 BI30 100
XBUF30 D30 BI30 VDDD 0 sg13g2_buf_1
BB31 BS31 0 V = {vddd} * ((abs(v(SEL) - 31) < 0.5) || (v(SEL) > 39.5))
RB31 BS31 BI31 100
XBUF31 D31 BI31 VDDD 0 sg13g2_buf_1
BB32 BS32 0 V = {vddd} * ((abs(v(SEL) - 32) < 0.5) || (v(SEL) > 39.5))
RB32 BS32 BI32 100
XBUF32 D32 BI32 VDDD 0 sg13g2_buf_1
BB33 BS33 0 V = {vddd} * ((abs(v(SEL) - 33) < 0.5) || (v(SEL) > 39.5))
RB33 BS33 BI33 100
XBUF33 D33 BI33 VDDD 0 sg13g2_buf_1
BB34 BS34 0 V = {vddd} * ((abs(v(SEL) - 34) < 0.5) || (v(SEL) > 39.5))
RB34 BS34 BI34 100
XBUF34 D34 BI34 VDDD 0 sg13g2_buf_1
BB35 BS35 0 V = {vddd} * ((abs(v(SEL) - 35) < 0.5) || (v(SEL) > 39.5))
RB35 BS35 BI35 100
XBUF35 D35 BI35 VDDD 0 sg13g2_buf_1
BB36 BS36 0 V = {vddd} * ((abs(v(SEL) - 36) < 0.5) || (v(SEL) > 39.5))
RB36 BS36 BI36 100
XBUF36 D36 BI36 VDDD 0 sg13g2_buf_1
BB37 BS37 0 V = {vddd} * ((abs(v(SEL) - 37) < 0.5) || (v(SEL) > 39.5))
RB37 BS37 BI37 100
XBUF37 D37 BI37 VDDD 0 sg13g2_buf_1
BB38 BS38 0 V = {vddd} * ((abs(v(SEL) - 38) < 0.5) || (v(SEL) > 39.5))
RB38 BS38 BI38 100
XBUF38 D38 BI38 VDDD 0 sg13g2_buf_1
BB39 BS39 0 V = {vddd} * ((abs(v(SEL) - 39) < 0.5) || (v(SEL) > 39.5))
RB39 BS39 BI39 100
XBUF39 D39 BI39 VDDD 0 sg13g2_buf_1

* Mixer core and next-stage load
XCORE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 IREF RANGE OUTP OUTN VDDA VDDD 0 edemix_core
CLP OUTP 0 1p
CLN OUTN 0 1p

* Output probe for the model's load
* It carries no current at the operating points and drives OUTP in the AC runs.
IPROBE 0 OUTP dc 0 ac 1

.control
set num_threads=1

* Sweep the selected bit
* The rppd loads report as ibody a current that falls when an output draws more.
save @n.xcore.xload.xrp.nr1[ibody] @n.xcore.xload.xrn.nr1[ibody] v(OUTP)
dc VSEL -1 40 1
let rp = @n.xcore.xload.xrp.nr1[ibody]
let rn = @n.xcore.xload.xrn.nr1[ibody]
let toP = rp[0] - rp
let toN = rn - rn[0]

* Print each weight, V and then its W partner
* Bit 8 s + n is weight n of set V in slice s, bit 8 s + 4 + n weight n of set W,
* and sweep point k + 1 raises bit k.
echo weight_current table: slice set weight outp_a outn_a
set worst = 0
foreach slice 0 1 2 3 4
  foreach weight 0 1 2 3
    let pointv = 8 * $slice + $weight + 1
    let pointw = pointv + 4
    let vp = toP[pointv]
    let vn = toN[pointv]
    let wp = toP[pointw]
    let wn = toN[pointw]
    echo weight_current $slice V $weight $&vp $&vn
    echo weight_current $slice W $weight $&wp $&wn

    * Keep the largest V and W difference
    let difference = abs(vp - wp) / (0.5 * (vp + wp)) * 100
    let largest = $worst
    if difference > largest
      set worst = "$&difference"
    end
  end
end

* Sum the weights and take every weight at OUTP
let total = mean(toP[1,40]) * 40
let all_outp = toP[41]

* Read the output admittance with every weight at OUTN
* At 1 kHz it is the load conductance, at 100 MHz (point 5 of the sweep) its
* imaginary part is the output node capacitance, next stage included.
ac dec 1 1k 100meg
let admittance = 1 / v(OUTP)
let load_ohm = 1 / real(admittance[0])
let load_farad = imag(admittance[5]) / (2 * pi * 100e6)

* Find the output conductance of all 550 units
* With every weight at OUTP the load drops R I and each weight loses g R I,
* so the sum of the lone weights exceeds the joint current by G R I.
let output_siemens = (dc1.total - dc1.all_outp) / (load_ohm * dc1.all_outp)
echo model_load $&load_ohm $&load_farad
echo model_output_conductance $&output_siemens

* Report
let pair_mismatch_pct = $worst
let full_scale_ma = dc1.total * 1000
echo pair_mismatch_pct = $&pair_mismatch_pct
echo full_scale_ma = $&full_scale_ma
.endc

.end
