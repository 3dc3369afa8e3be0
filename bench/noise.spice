edemix output noise estimate

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 range_high=1

* Simulator settings
* KLU breaks .noise, so this deck keeps the default solver.
.option reltol=1e-4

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
* The reference is the noise analysis' input, hence its AC value.
VREF SUPR 0 {vdd}
IREF SUPR IREF dc 100u ac 1
RREF SUPR IREF 10meg
VRANGE RANGESRC 0 {range_high*vddd}
RRANGE RANGESRC RANGE 1k

* Hold the high code in every slice
* Every bit high steers both sets of every weight to OUTP. The control
* section lowers the set V bits for the zero code. Each rail is driven through
* 1 kohm, which stands for the logic outputs that drive the rails on the chip.
VT0 ST0 0 {vddd}
RT0 ST0 T0 1k
VC0 SC0 0 0
RC0 SC0 C0 1k
VT1 ST1 0 {vddd}
RT1 ST1 T1 1k
VC1 SC1 0 0
RC1 SC1 C1 1k
VT2 ST2 0 {vddd}
RT2 ST2 T2 1k
VC2 SC2 0 0
RC2 SC2 C2 1k
VT3 ST3 0 {vddd}
RT3 ST3 T3 1k
VC3 SC3 0 0
RC3 SC3 C3 1k
VT4 ST4 0 {vddd}
RT4 ST4 T4 1k
VC4 SC4 0 0
RC4 SC4 C4 1k
VT5 ST5 0 {vddd}
RT5 ST5 T5 1k
VC5 SC5 0 0
RC5 SC5 C5 1k
VT6 ST6 0 {vddd}
RT6 ST6 T6 1k
VC6 SC6 0 0
RC6 SC6 C6 1k
VT7 ST7 0 {vddd}
RT7 ST7 T7 1k
VC7 SC7 0 0
RC7 SC7 C7 1k
VT8 ST8 0 {vddd}
RT8 ST8 T8 1k
VC8 SC8 0 0
RC8 SC8 C8 1k
VT9 ST9 0 {vddd}
RT9 ST9 T9 1k
VC9 SC9 0 0
RC9 SC9 C9 1k
VT10 ST10 0 {vddd}
RT10 ST10 T10 1k
VC10 SC10 0 0
RC10 SC10 C10 1k
VT11 ST11 0 {vddd}
RT11 ST11 T11 1k
VC11 SC11 0 0
RC11 SC11 C11 1k
VT12 ST12 0 {vddd}
RT12 ST12 T12 1k
VC12 SC12 0 0
RC12 SC12 C12 1k
VT13 ST13 0 {vddd}
RT13 ST13 T13 1k
VC13 SC13 0 0
RC13 SC13 C13 1k
VT14 ST14 0 {vddd}
RT14 ST14 T14 1k
VC14 SC14 0 0
RC14 SC14 C14 1k
VT15 ST15 0 {vddd}
RT15 ST15 T15 1k
VC15 SC15 0 0
RC15 SC15 C15 1k
VT16 ST16 0 {vddd}
RT16 ST16 T16 1k
VC16 SC16 0 0
RC16 SC16 C16 1k
VT17 ST17 0 {vddd}
RT17 ST17 T17 1k
VC17 SC17 0 0
RC17 SC17 C17 1k
VT18 ST18 0 {vddd}
RT18 ST18 T18 1k
VC18 SC18 0 0
RC18 SC18 C18 1k
VT19 ST19 0 {vddd}
RT19 ST19 T19 1k
VC19 SC19 0 0
RC19 SC19 C19 1k
VT20 ST20 0 {vddd}
RT20 ST20 T20 1k
VC20 SC20 0 0
RC20 SC20 C20 1k
VT21 ST21 0 {vddd}
RT21 ST21 T21 1k
VC21 SC21 0 0
RC21 SC21 C21 1k
VT22 ST22 0 {vddd}
RT22 ST22 T22 1k
VC22 SC22 0 0
RC22 SC22 C22 1k
VT23 ST23 0 {vddd}
RT23 ST23 T23 1k
VC23 SC23 0 0
RC23 SC23 C23 1k
VT24 ST24 0 {vddd}
RT24 ST24 T24 1k
VC24 SC24 0 0
RC24 SC24 C24 1k
VT25 ST25 0 {vddd}
RT25 ST25 T25 1k
VC25 SC25 0 0
RC25 SC25 C25 1k
VT26 ST26 0 {vddd}
RT26 ST26 T26 1k
VC26 SC26 0 0
RC26 SC26 C26 1k
VT27 ST27 0 {vddd}
RT27 ST27 T27 1k
VC27 SC27 0 0
RC27 SC27 C27 1k
VT28 ST28 0 {vddd}
RT28 ST28 T28 1k
VC28 SC28 0 0
RC28 SC28 C28 1k
VT29 ST29 0 {vddd}
RT29 ST29 T29 1k
VC29 SC29 0 0
RC29 SC29 C29 1k
VT30 ST30 0 {vddd}
RT30 ST30 T30 1k
VC30 SC30 0 0
RC30 SC30 C30 1k
VT31 ST31 0 {vddd}
RT31 ST31 T31 1k
VC31 SC31 0 0
RC31 SC31 C31 1k
VT32 ST32 0 {vddd}
RT32 ST32 T32 1k
VC32 SC32 0 0
RC32 SC32 C32 1k
VT33 ST33 0 {vddd}
RT33 ST33 T33 1k
VC33 SC33 0 0
RC33 SC33 C33 1k
VT34 ST34 0 {vddd}
RT34 ST34 T34 1k
VC34 SC34 0 0
RC34 SC34 C34 1k
VT35 ST35 0 {vddd}
RT35 ST35 T35 1k
VC35 SC35 0 0
RC35 SC35 C35 1k
VT36 ST36 0 {vddd}
RT36 ST36 T36 1k
VC36 SC36 0 0
RC36 SC36 C36 1k
VT37 ST37 0 {vddd}
RT37 ST37 T37 1k
VC37 SC37 0 0
RC37 SC37 C37 1k
VT38 ST38 0 {vddd}
RT38 ST38 T38 1k
VC38 SC38 0 0
RC38 SC38 C38 1k
VT39 ST39 0 {vddd}
RT39 ST39 T39 1k
VC39 SC39 0 0
RC39 SC39 C39 1k

* Mixer core and next-stage load
XCORE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 C32 C33 C34 C35 C36 C37 C38 C39 IREF RANGE OUTP OUTN VDDA VDDD 0 edemix_core
CLP OUTP 0 1p
CLN OUTN 0 1p

* Rppd noise check, apart from the mixer
* A load-sized rppd on its own shows whether the kit's model makes thermal
* noise in .noise at this corner. TEMPERATURE reads the simulation's own.
ICHECK 0 CHECK dc 0 ac 1
XCHECK CHECK 0 0 rppd w=2u l=1.66u b=0
BTEMPERATURE TEMPERATURE 0 V=temper
RTEMPERATURE TEMPERATURE 0 1meg

.control
set num_threads=1
echo noise: estimate from .noise at a static code
echo noise: ngspice has no periodic noise analysis and its devices are silent in transient

* Check that the rppd model makes thermal noise
op
let kelvin = v(TEMPERATURE) + 273.15
set kelvin = "$&kelvin"
let high = v(SUPD)
set high = "$&high"
let fullscale = 0.25e-3 + 0.75e-3 * v(RANGESRC) / v(SUPD)
set fullscale = "$&fullscale"
ac lin 1 1meg 1meg
let check_ohm = mag(v(CHECK))
set check_ohm = "$&check_ohm"
noise v(CHECK) ICHECK lin 1 1meg 1meg
let expected = sqrt(4 * 1.380649e-23 * $kelvin * $check_ohm)
let rppd_noise_ratio = onoise_spectrum / expected
echo rppd_check_ohm = $check_ohm
echo rppd_noise_ratio = $&rppd_noise_ratio
if rppd_noise_ratio < 0.9
  echo noise: the rppd model makes less than 0.9 of its thermal noise in .noise
  quit 1
end
if rppd_noise_ratio > 1.1
  echo noise: the rppd model makes more than 1.1 of its thermal noise in .noise
  quit 1
end

* Set the zero code in every slice
* Every weight then steers its V set to OUTN and its W set to OUTP, so each
* load carries half the current.
foreach bit 0 1 2 3 8 9 10 11 16 17 18 19 24 25 26 27 32 33 34 35
  alter vt$bit dc = 0
  alter vc$bit dc = $high
end

* Read the load resistance at the corner
* The rppd loads report as ibody the current through them, with a sign that
* falls as the output draws more, so the magnitude is taken.
op
let load_p = (v(VDDA) - v(OUTP)) / abs(@n.xcore.xload.xrp.nr1[ibody])
let load_n = (v(VDDA) - v(OUTN)) / abs(@n.xcore.xload.xrn.nr1[ibody])
let load_ohm = (load_p + load_n) / 2
set load_ohm = "$&load_ohm"
echo load_ohm = $load_ohm

* Run the noise of the differential output at the zero code
* The load current is the differential output voltage over the load, since
* no source can sit in series inside the IP. The output pole (250 ohm, 1 pF)
* lies near 640 MHz, so the load alone sets the ratio up to 20 MHz.
noise v(OUTP, OUTN) IREF dec 20 1k 20meg
let zero_total = onoise_total
set zero_total = "$&zero_total"
setplot previous
if abs(frequency[60] - 1e6) > 1
  echo noise: the sweep has no point at 1 MHz
  quit 1
end
let zero_density = onoise_spectrum[60]
set zero_density = "$&zero_density"

* Set the high code in every slice
foreach bit 0 1 2 3 8 9 10 11 16 17 18 19 24 25 26 27 32 33 34 35
  alter vt$bit dc = $high
  alter vc$bit dc = 0
end
op
let high_current_ma = abs(@n.xcore.xload.xrp.nr1[ibody]) * 1000
echo outp_current_ma = $&high_current_ma

* Run the noise of the differential output at the high code
* Every unit then feeds OUTP, so noise that all slices share through VBN and
* VBC reaches the differential output in full, as at the tone's peak. These
* are the main figures.
noise v(OUTP, OUTN) IREF dec 20 1k 20meg
let high_total = onoise_total
set high_total = "$&high_total"
setplot previous
if abs(frequency[60] - 1e6) > 1
  echo noise: the sweep has no point at 1 MHz
  quit 1
end
let high_density = onoise_spectrum[60]
set high_density = "$&high_density"
let spot_10k = onoise_spectrum[20]
let spot_100k = onoise_spectrum[40]
let spot_10meg = onoise_spectrum[80]
set spot_10k = "$&spot_10k"
set spot_100k = "$&spot_100k"
set spot_10meg = "$&spot_10meg"

* Turn voltages into load currents
* The tone is -5.44 dBFS of the range's full scale, 1 mA or 0.25 mA peak.
setplot new
let tone_rms = $fullscale * 10 ^ (-5.44 / 20) / sqrt(2)
let output_noise_10khz_pa_rthz = $spot_10k / $load_ohm * 1e12
let output_noise_100khz_pa_rthz = $spot_100k / $load_ohm * 1e12
let output_noise_pa_rthz = $high_density / $load_ohm * 1e12
let output_noise_10mhz_pa_rthz = $spot_10meg / $load_ohm * 1e12
let output_noise_na = $high_total / $load_ohm * 1e9
let snr_estimate_db = 20 * log10(tone_rms / ($high_total / $load_ohm))
let zero_code_noise_pa_rthz = $zero_density / $load_ohm * 1e12
let zero_code_noise_na = $zero_total / $load_ohm * 1e9
let zero_code_snr_estimate_db = 20 * log10(tone_rms / ($zero_total / $load_ohm))

* Give the loads' own thermal noise for comparison
let load_thermal_pa_rthz = sqrt(2 * 4 * 1.380649e-23 * $kelvin / $load_ohm) * 1e12

* Report
echo output_noise_10khz_pa_rthz = $&output_noise_10khz_pa_rthz
echo output_noise_100khz_pa_rthz = $&output_noise_100khz_pa_rthz
echo output_noise_pa_rthz = $&output_noise_pa_rthz
echo output_noise_10mhz_pa_rthz = $&output_noise_10mhz_pa_rthz
echo output_noise_na = $&output_noise_na
echo snr_estimate_db = $&snr_estimate_db
echo zero_code_noise_pa_rthz = $&zero_code_noise_pa_rthz
echo zero_code_noise_na = $&zero_code_noise_na
echo zero_code_snr_estimate_db = $&zero_code_snr_estimate_db
echo load_thermal_pa_rthz = $&load_thermal_pa_rthz
.endc

.end
