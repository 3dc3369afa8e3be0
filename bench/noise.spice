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
* The reference is the noise analysis' input, hence its AC value.
VREF SUPR 0 {vdd}
IREF SUPR IREF dc 100u ac 1
RREF SUPR IREF 10meg
VRANGE RANGESRC 0 {range_high*vddd}
RRANGE RANGESRC RANGE 1k

* Hold the high code in every slice
* Every bit high steers both sets of every weight to OUTP. The control
* section lowers the set V bits for the zero code.
VB0 BS0 0 {vddd}
RB0 BS0 BI0 100
XBUF0 D0 BI0 VDDD 0 sg13g2_buf_1
VB1 BS1 0 {vddd}
RB1 BS1 BI1 100
XBUF1 D1 BI1 VDDD 0 sg13g2_buf_1
VB2 BS2 0 {vddd}
RB2 BS2 BI2 100
XBUF2 D2 BI2 VDDD 0 sg13g2_buf_1
VB3 BS3 0 {vddd}
RB3 BS3 BI3 100
XBUF3 D3 BI3 VDDD 0 sg13g2_buf_1
VB4 BS4 0 {vddd}
RB4 BS4 BI4 100
XBUF4 D4 BI4 VDDD 0 sg13g2_buf_1
VB5 BS5 0 {vddd}
RB5 BS5 BI5 100
XBUF5 D5 BI5 VDDD 0 sg13g2_buf_1
VB6 BS6 0 {vddd}
RB6 BS6 BI6 100
XBUF6 D6 BI6 VDDD 0 sg13g2_buf_1
VB7 BS7 0 {vddd}
RB7 BS7 BI7 100
XBUF7 D7 BI7 VDDD 0 sg13g2_buf_1
VB8 BS8 0 {vddd}
RB8 BS8 BI8 100
XBUF8 D8 BI8 VDDD 0 sg13g2_buf_1
VB9 BS9 0 {vddd}
RB9 BS9 BI9 100
XBUF9 D9 BI9 VDDD 0 sg13g2_buf_1
VB10 BS10 0 {vddd}
RB10 BS10 BI10 100
XBUF10 D10 BI10 VDDD 0 sg13g2_buf_1
VB11 BS11 0 {vddd}
RB11 BS11 BI11 100
XBUF11 D11 BI11 VDDD 0 sg13g2_buf_1
VB12 BS12 0 {vddd}
RB12 BS12 BI12 100
XBUF12 D12 BI12 VDDD 0 sg13g2_buf_1
VB13 BS13 0 {vddd}
RB13 BS13 BI13 100
XBUF13 D13 BI13 VDDD 0 sg13g2_buf_1
VB14 BS14 0 {vddd}
RB14 BS14 BI14 100
XBUF14 D14 BI14 VDDD 0 sg13g2_buf_1
VB15 BS15 0 {vddd}
RB15 BS15 BI15 100
XBUF15 D15 BI15 VDDD 0 sg13g2_buf_1
VB16 BS16 0 {vddd}
RB16 BS16 BI16 100
XBUF16 D16 BI16 VDDD 0 sg13g2_buf_1
VB17 BS17 0 {vddd}
RB17 BS17 BI17 100
XBUF17 D17 BI17 VDDD 0 sg13g2_buf_1
VB18 BS18 0 {vddd}
RB18 BS18 BI18 100
XBUF18 D18 BI18 VDDD 0 sg13g2_buf_1
VB19 BS19 0 {vddd}
RB19 BS19 BI19 100
XBUF19 D19 BI19 VDDD 0 sg13g2_buf_1
VB20 BS20 0 {vddd}
RB20 BS20 BI20 100
XBUF20 D20 BI20 VDDD 0 sg13g2_buf_1
VB21 BS21 0 {vddd}
RB21 BS21 BI21 100
XBUF21 D21 BI21 VDDD 0 sg13g2_buf_1
VB22 BS22 0 {vddd}
RB22 BS22 BI22 100
XBUF22 D22 BI22 VDDD 0 sg13g2_buf_1
VB23 BS23 0 {vddd}
RB23 BS23 BI23 100
XBUF23 D23 BI23 VDDD 0 sg13g2_buf_1
VB24 BS24 0 {vddd}
RB24 BS24 BI24 100
XBUF24 D24 BI24 VDDD 0 sg13g2_buf_1
VB25 BS25 0 {vddd}
RB25 BS25 BI25 100
XBUF25 D25 BI25 VDDD 0 sg13g2_buf_1
VB26 BS26 0 {vddd}
RB26 BS26 BI26 100
XBUF26 D26 BI26 VDDD 0 sg13g2_buf_1
VB27 BS27 0 {vddd}
RB27 BS27 BI27 100
XBUF27 D27 BI27 VDDD 0 sg13g2_buf_1
VB28 BS28 0 {vddd}
RB28 BS28 BI28 100
XBUF28 D28 BI28 VDDD 0 sg13g2_buf_1
VB29 BS29 0 {vddd}
RB29 BS29 BI29 100
XBUF29 D29 BI29 VDDD 0 sg13g2_buf_1
VB30 BS30 0 {vddd}
RB30 BS30 BI30 100
XBUF30 D30 BI30 VDDD 0 sg13g2_buf_1
VB31 BS31 0 {vddd}
RB31 BS31 BI31 100
XBUF31 D31 BI31 VDDD 0 sg13g2_buf_1
VB32 BS32 0 {vddd}
RB32 BS32 BI32 100
XBUF32 D32 BI32 VDDD 0 sg13g2_buf_1
VB33 BS33 0 {vddd}
RB33 BS33 BI33 100
XBUF33 D33 BI33 VDDD 0 sg13g2_buf_1
VB34 BS34 0 {vddd}
RB34 BS34 BI34 100
XBUF34 D34 BI34 VDDD 0 sg13g2_buf_1
VB35 BS35 0 {vddd}
RB35 BS35 BI35 100
XBUF35 D35 BI35 VDDD 0 sg13g2_buf_1
VB36 BS36 0 {vddd}
RB36 BS36 BI36 100
XBUF36 D36 BI36 VDDD 0 sg13g2_buf_1
VB37 BS37 0 {vddd}
RB37 BS37 BI37 100
XBUF37 D37 BI37 VDDD 0 sg13g2_buf_1
VB38 BS38 0 {vddd}
RB38 BS38 BI38 100
XBUF38 D38 BI38 VDDD 0 sg13g2_buf_1
VB39 BS39 0 {vddd}
RB39 BS39 BI39 100
XBUF39 D39 BI39 VDDD 0 sg13g2_buf_1

* Mixer core and next-stage load
XCORE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 IREF RANGE OUTP OUTN VDDA VDDD 0 edemix_core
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
  alter vb$bit dc = 0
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
  alter vb$bit dc = $high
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
