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
* Each bit drives its T rail and the complement on its C rail, both through
* 1 kohm, which stands for the logic outputs that drive the rails on the chip.
VSEL SEL 0 -1
BT0 ST0 0 V = {vddd} * ((abs(v(SEL) - 0) < 0.5) || (v(SEL) > 39.5))
RT0 ST0 T0 1k
BC0 SC0 0 V = {vddd} * (1 - ((abs(v(SEL) - 0) < 0.5) || (v(SEL) > 39.5)))
RC0 SC0 C0 1k
BT1 ST1 0 V = {vddd} * ((abs(v(SEL) - 1) < 0.5) || (v(SEL) > 39.5))
RT1 ST1 T1 1k
BC1 SC1 0 V = {vddd} * (1 - ((abs(v(SEL) - 1) < 0.5) || (v(SEL) > 39.5)))
RC1 SC1 C1 1k
BT2 ST2 0 V = {vddd} * ((abs(v(SEL) - 2) < 0.5) || (v(SEL) > 39.5))
RT2 ST2 T2 1k
BC2 SC2 0 V = {vddd} * (1 - ((abs(v(SEL) - 2) < 0.5) || (v(SEL) > 39.5)))
RC2 SC2 C2 1k
BT3 ST3 0 V = {vddd} * ((abs(v(SEL) - 3) < 0.5) || (v(SEL) > 39.5))
RT3 ST3 T3 1k
BC3 SC3 0 V = {vddd} * (1 - ((abs(v(SEL) - 3) < 0.5) || (v(SEL) > 39.5)))
RC3 SC3 C3 1k
BT4 ST4 0 V = {vddd} * ((abs(v(SEL) - 4) < 0.5) || (v(SEL) > 39.5))
RT4 ST4 T4 1k
BC4 SC4 0 V = {vddd} * (1 - ((abs(v(SEL) - 4) < 0.5) || (v(SEL) > 39.5)))
RC4 SC4 C4 1k
BT5 ST5 0 V = {vddd} * ((abs(v(SEL) - 5) < 0.5) || (v(SEL) > 39.5))
RT5 ST5 T5 1k
BC5 SC5 0 V = {vddd} * (1 - ((abs(v(SEL) - 5) < 0.5) || (v(SEL) > 39.5)))
RC5 SC5 C5 1k
BT6 ST6 0 V = {vddd} * ((abs(v(SEL) - 6) < 0.5) || (v(SEL) > 39.5))
RT6 ST6 T6 1k
BC6 SC6 0 V = {vddd} * (1 - ((abs(v(SEL) - 6) < 0.5) || (v(SEL) > 39.5)))
RC6 SC6 C6 1k
BT7 ST7 0 V = {vddd} * ((abs(v(SEL) - 7) < 0.5) || (v(SEL) > 39.5))
RT7 ST7 T7 1k
BC7 SC7 0 V = {vddd} * (1 - ((abs(v(SEL) - 7) < 0.5) || (v(SEL) > 39.5)))
RC7 SC7 C7 1k
BT8 ST8 0 V = {vddd} * ((abs(v(SEL) - 8) < 0.5) || (v(SEL) > 39.5))
RT8 ST8 T8 1k
BC8 SC8 0 V = {vddd} * (1 - ((abs(v(SEL) - 8) < 0.5) || (v(SEL) > 39.5)))
RC8 SC8 C8 1k
BT9 ST9 0 V = {vddd} * ((abs(v(SEL) - 9) < 0.5) || (v(SEL) > 39.5))
RT9 ST9 T9 1k
BC9 SC9 0 V = {vddd} * (1 - ((abs(v(SEL) - 9) < 0.5) || (v(SEL) > 39.5)))
RC9 SC9 C9 1k
BT10 ST10 0 V = {vddd} * ((abs(v(SEL) - 10) < 0.5) || (v(SEL) > 39.5))
RT10 ST10 T10 1k
BC10 SC10 0 V = {vddd} * (1 - ((abs(v(SEL) - 10) < 0.5) || (v(SEL) > 39.5)))
RC10 SC10 C10 1k
BT11 ST11 0 V = {vddd} * ((abs(v(SEL) - 11) < 0.5) || (v(SEL) > 39.5))
RT11 ST11 T11 1k
BC11 SC11 0 V = {vddd} * (1 - ((abs(v(SEL) - 11) < 0.5) || (v(SEL) > 39.5)))
RC11 SC11 C11 1k
BT12 ST12 0 V = {vddd} * ((abs(v(SEL) - 12) < 0.5) || (v(SEL) > 39.5))
RT12 ST12 T12 1k
BC12 SC12 0 V = {vddd} * (1 - ((abs(v(SEL) - 12) < 0.5) || (v(SEL) > 39.5)))
RC12 SC12 C12 1k
BT13 ST13 0 V = {vddd} * ((abs(v(SEL) - 13) < 0.5) || (v(SEL) > 39.5))
RT13 ST13 T13 1k
BC13 SC13 0 V = {vddd} * (1 - ((abs(v(SEL) - 13) < 0.5) || (v(SEL) > 39.5)))
RC13 SC13 C13 1k
BT14 ST14 0 V = {vddd} * ((abs(v(SEL) - 14) < 0.5) || (v(SEL) > 39.5))
RT14 ST14 T14 1k
BC14 SC14 0 V = {vddd} * (1 - ((abs(v(SEL) - 14) < 0.5) || (v(SEL) > 39.5)))
RC14 SC14 C14 1k
BT15 ST15 0 V = {vddd} * ((abs(v(SEL) - 15) < 0.5) || (v(SEL) > 39.5))
RT15 ST15 T15 1k
BC15 SC15 0 V = {vddd} * (1 - ((abs(v(SEL) - 15) < 0.5) || (v(SEL) > 39.5)))
RC15 SC15 C15 1k
BT16 ST16 0 V = {vddd} * ((abs(v(SEL) - 16) < 0.5) || (v(SEL) > 39.5))
RT16 ST16 T16 1k
BC16 SC16 0 V = {vddd} * (1 - ((abs(v(SEL) - 16) < 0.5) || (v(SEL) > 39.5)))
RC16 SC16 C16 1k
BT17 ST17 0 V = {vddd} * ((abs(v(SEL) - 17) < 0.5) || (v(SEL) > 39.5))
RT17 ST17 T17 1k
BC17 SC17 0 V = {vddd} * (1 - ((abs(v(SEL) - 17) < 0.5) || (v(SEL) > 39.5)))
RC17 SC17 C17 1k
BT18 ST18 0 V = {vddd} * ((abs(v(SEL) - 18) < 0.5) || (v(SEL) > 39.5))
RT18 ST18 T18 1k
BC18 SC18 0 V = {vddd} * (1 - ((abs(v(SEL) - 18) < 0.5) || (v(SEL) > 39.5)))
RC18 SC18 C18 1k
BT19 ST19 0 V = {vddd} * ((abs(v(SEL) - 19) < 0.5) || (v(SEL) > 39.5))
RT19 ST19 T19 1k
BC19 SC19 0 V = {vddd} * (1 - ((abs(v(SEL) - 19) < 0.5) || (v(SEL) > 39.5)))
RC19 SC19 C19 1k
BT20 ST20 0 V = {vddd} * ((abs(v(SEL) - 20) < 0.5) || (v(SEL) > 39.5))
RT20 ST20 T20 1k
BC20 SC20 0 V = {vddd} * (1 - ((abs(v(SEL) - 20) < 0.5) || (v(SEL) > 39.5)))
RC20 SC20 C20 1k
BT21 ST21 0 V = {vddd} * ((abs(v(SEL) - 21) < 0.5) || (v(SEL) > 39.5))
RT21 ST21 T21 1k
BC21 SC21 0 V = {vddd} * (1 - ((abs(v(SEL) - 21) < 0.5) || (v(SEL) > 39.5)))
RC21 SC21 C21 1k
BT22 ST22 0 V = {vddd} * ((abs(v(SEL) - 22) < 0.5) || (v(SEL) > 39.5))
RT22 ST22 T22 1k
BC22 SC22 0 V = {vddd} * (1 - ((abs(v(SEL) - 22) < 0.5) || (v(SEL) > 39.5)))
RC22 SC22 C22 1k
BT23 ST23 0 V = {vddd} * ((abs(v(SEL) - 23) < 0.5) || (v(SEL) > 39.5))
RT23 ST23 T23 1k
BC23 SC23 0 V = {vddd} * (1 - ((abs(v(SEL) - 23) < 0.5) || (v(SEL) > 39.5)))
RC23 SC23 C23 1k
BT24 ST24 0 V = {vddd} * ((abs(v(SEL) - 24) < 0.5) || (v(SEL) > 39.5))
RT24 ST24 T24 1k
BC24 SC24 0 V = {vddd} * (1 - ((abs(v(SEL) - 24) < 0.5) || (v(SEL) > 39.5)))
RC24 SC24 C24 1k
BT25 ST25 0 V = {vddd} * ((abs(v(SEL) - 25) < 0.5) || (v(SEL) > 39.5))
RT25 ST25 T25 1k
BC25 SC25 0 V = {vddd} * (1 - ((abs(v(SEL) - 25) < 0.5) || (v(SEL) > 39.5)))
RC25 SC25 C25 1k
BT26 ST26 0 V = {vddd} * ((abs(v(SEL) - 26) < 0.5) || (v(SEL) > 39.5))
RT26 ST26 T26 1k
BC26 SC26 0 V = {vddd} * (1 - ((abs(v(SEL) - 26) < 0.5) || (v(SEL) > 39.5)))
RC26 SC26 C26 1k
BT27 ST27 0 V = {vddd} * ((abs(v(SEL) - 27) < 0.5) || (v(SEL) > 39.5))
RT27 ST27 T27 1k
BC27 SC27 0 V = {vddd} * (1 - ((abs(v(SEL) - 27) < 0.5) || (v(SEL) > 39.5)))
RC27 SC27 C27 1k
BT28 ST28 0 V = {vddd} * ((abs(v(SEL) - 28) < 0.5) || (v(SEL) > 39.5))
RT28 ST28 T28 1k
BC28 SC28 0 V = {vddd} * (1 - ((abs(v(SEL) - 28) < 0.5) || (v(SEL) > 39.5)))
RC28 SC28 C28 1k
BT29 ST29 0 V = {vddd} * ((abs(v(SEL) - 29) < 0.5) || (v(SEL) > 39.5))
RT29 ST29 T29 1k
BC29 SC29 0 V = {vddd} * (1 - ((abs(v(SEL) - 29) < 0.5) || (v(SEL) > 39.5)))
RC29 SC29 C29 1k
BT30 ST30 0 V = {vddd} * ((abs(v(SEL) - 30) < 0.5) || (v(SEL) > 39.5))
RT30 ST30 T30 1k
BC30 SC30 0 V = {vddd} * (1 - ((abs(v(SEL) - 30) < 0.5) || (v(SEL) > 39.5)))
RC30 SC30 C30 1k
BT31 ST31 0 V = {vddd} * ((abs(v(SEL) - 31) < 0.5) || (v(SEL) > 39.5))
RT31 ST31 T31 1k
BC31 SC31 0 V = {vddd} * (1 - ((abs(v(SEL) - 31) < 0.5) || (v(SEL) > 39.5)))
RC31 SC31 C31 1k
BT32 ST32 0 V = {vddd} * ((abs(v(SEL) - 32) < 0.5) || (v(SEL) > 39.5))
RT32 ST32 T32 1k
BC32 SC32 0 V = {vddd} * (1 - ((abs(v(SEL) - 32) < 0.5) || (v(SEL) > 39.5)))
RC32 SC32 C32 1k
BT33 ST33 0 V = {vddd} * ((abs(v(SEL) - 33) < 0.5) || (v(SEL) > 39.5))
RT33 ST33 T33 1k
BC33 SC33 0 V = {vddd} * (1 - ((abs(v(SEL) - 33) < 0.5) || (v(SEL) > 39.5)))
RC33 SC33 C33 1k
BT34 ST34 0 V = {vddd} * ((abs(v(SEL) - 34) < 0.5) || (v(SEL) > 39.5))
RT34 ST34 T34 1k
BC34 SC34 0 V = {vddd} * (1 - ((abs(v(SEL) - 34) < 0.5) || (v(SEL) > 39.5)))
RC34 SC34 C34 1k
BT35 ST35 0 V = {vddd} * ((abs(v(SEL) - 35) < 0.5) || (v(SEL) > 39.5))
RT35 ST35 T35 1k
BC35 SC35 0 V = {vddd} * (1 - ((abs(v(SEL) - 35) < 0.5) || (v(SEL) > 39.5)))
RC35 SC35 C35 1k
BT36 ST36 0 V = {vddd} * ((abs(v(SEL) - 36) < 0.5) || (v(SEL) > 39.5))
RT36 ST36 T36 1k
BC36 SC36 0 V = {vddd} * (1 - ((abs(v(SEL) - 36) < 0.5) || (v(SEL) > 39.5)))
RC36 SC36 C36 1k
BT37 ST37 0 V = {vddd} * ((abs(v(SEL) - 37) < 0.5) || (v(SEL) > 39.5))
RT37 ST37 T37 1k
BC37 SC37 0 V = {vddd} * (1 - ((abs(v(SEL) - 37) < 0.5) || (v(SEL) > 39.5)))
RC37 SC37 C37 1k
BT38 ST38 0 V = {vddd} * ((abs(v(SEL) - 38) < 0.5) || (v(SEL) > 39.5))
RT38 ST38 T38 1k
BC38 SC38 0 V = {vddd} * (1 - ((abs(v(SEL) - 38) < 0.5) || (v(SEL) > 39.5)))
RC38 SC38 C38 1k
BT39 ST39 0 V = {vddd} * ((abs(v(SEL) - 39) < 0.5) || (v(SEL) > 39.5))
RT39 ST39 T39 1k
BC39 SC39 0 V = {vddd} * (1 - ((abs(v(SEL) - 39) < 0.5) || (v(SEL) > 39.5)))
RC39 SC39 C39 1k

* Mixer core and next-stage load
XCORE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 C32 C33 C34 C35 C36 C37 C38 C39 IREF RANGE OUTP OUTN VDDA VDDD 0 edemix_core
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
