# edemix

edemix is a frequency mixer IP on IHP SG13G2 for the offset loop of a multiloop frequency synthesizer. It takes two PLL clocks, CK1 and CK2, each at ten times its tone frequency and up to 50 MHz, and gives their difference or their sum as a differential current tone at OUTP and OUTN. It runs on 1.2 V sg13_lv devices over 1.08 to 1.32 V and -40 to 105 C.

The mixer is a multiphase nonlinear current-steering DAC with N = 10 divisions and P = 5 phases. Each clock drives a five-stage Johnson counter whose ten states stand for the ten levels of a sampled cosine at theta = pi/10. Five phase slices each form the product of one phase of each counter in a look-up table, and the DAC turns the product into a differential current. The slices add at the output nodes, so the intermodulation products that cancel between phases vanish. The method follows "A Nearly All-Digital Frequency Mixer Based on Nonlinear Digital-to-Analog Conversion and Intermodulation Cancellation" (Ling and Sotiriadis, IEEE TCAS-I, 2011), sections III to V, with current sources in place of its resistor network.

```
 CK1 -> Johnson A --+                                  +-- slice 0 -- switches 0 --+
                    +-> LUT x5 -> 40 steering bits ->  +-- ...                     +-> OUTP/OUTN -> rppd loads -> next stage
 CK2 -> Johnson B --+   (MODE reverses B's phases)     +-- slice 4 -- switches 4 --+
 IREF, RANGE -> bias mirror -> VBN, VBC to every slice (star)
```

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| CK1, CK2 | in | PLL clocks at ten times each tone frequency, up to 50 MHz |
| RST_N | in | Asynchronous reset of both counters, active low |
| MODE | in | 0 keeps the difference F1 - F2, 1 keeps the sum F1 + F2 |
| RANGE | in | 1 gives 1 mA full scale, 0 gives 0.25 mA |
| IREF | in | 100 uA reference current, sunk |
| OUTP, OUTN | out | Differential current into two 250 ohm rppd loads to VDDA |
| VDDA, VDDD, VSS | supply | Analog supply, logic supply and the common ground |

## Design

The weights come from a search of the minimum-norm problem of the paper's equation (17) over theta and integer unit counts (tools/weights.tcl). It first reproduces the paper's resistor ratios 6, 7, 12, 23 at theta = pi/10 as a known answer. It then searches currents proportional to integer counts with a set total of at most 60 units. The best levels are 34/55 and 21/55 for 0.618034 and 0.381966, an error of 1.5e-4 of full scale. Among the 405 count vectors that reach them, the search keeps the one with the fewest units split by a 0 digit, then the lowest vector, which is 1, 6, 10, 38.

| Product level | Ideal | DAC level | Digits, weight 0 to 3 |
| --- | --- | --- | --- |
| High | 1 | 55/55 | 1, 1, 1, 1 |
| Middle | 0.618034 | 34/55 | 0, 1, -1, 1 |
| Low | 0.381966 | 21/55 | -1, -1, -1, 1 |
| Zero | 0 | 0 | 0, 0, 0, 0 |

A digit of +1 steers both sets of a weight to OUTP, 0 steers set V to OUTN and set W to OUTP, and -1 steers both to OUTN. A negative product uses the negated code, so every level comes in an exactly opposite pair when each V cell matches its W partner, and even-order products cancel whatever the weights are.

| Block | File | Content |
| --- | --- | --- |
| Bias mirror | circuit/edemix_bias.spice | Cascoded NMOS mirror, 100 uA into a 55-unit diode, three more copies switched in at low range |
| Phase slice | circuit/edemix_slice.spice | Two sets of four cascoded weights of 1, 6, 10 and 38 separate unit instances (generated) |
| Switches | circuit/edemix_switch.spice | Eight differential NMOS pairs with CMOS inverter drivers of high crossing point |
| Loads | circuit/edemix_load.spice | Two 250 ohm rppd resistors to VDDA |
| Core | circuit/edemix_core.spice | Bias, five slices, five switch blocks, loads, and the estimated resistance of the VSS, VBN and VBC star |
| Logic | rtl/edemix_logic.sv | Two self-correcting Johnson counters and one LUT module in five instances |

## Results

Every figure below comes from the schematic on transistors at the corner named, from the run named beside it. Nothing here comes from an extracted layout or from a model, because neither is built yet.

The figures come from the sign-off run of .ci/run (`signoff run signoff/edemix.toml`) on a clean clone, on the schematic with estimated wire loads, without mismatch. The tran bench runs F1 = 5 MHz and F2 = 2.75 MHz in difference mode unless the row says otherwise.

| Row | Limit | tt | slow_cold | fast_hot | Status |
| --- | --- | --- | --- | --- | --- |
| spur_high, spur_dbc at high range | -55 dBc or lower | -67.1 | -63.2 | -68.5 | met |
| spur_low, spur_dbc at low range | -50 dBc or lower | -66.1 | -61.9 | -64.5 | met |
| static_error, level_error_pct at high range | 0.1 % or less | 0.0166 | 0.0160 | 0.0180 | met |
| static_error, level_error_pct at low range | 0.1 % or less | 0.0149 | 0.0149 | 0.0150 | met |
| slice_gain_spread_pct at high range (plan budget) | 0.3 % or less | 0.0103 | 0.0123 | 0.0089 | met |
| range_ratio | 0.2375 to 0.2625 | 0.2516 | 0.2511 | 0.2576 | met |
| analog_power, analog_power_mw | 3 mW or less at tt | 1.32 | 1.19 | 1.45 | met |
| function_typical and function_corners, tone_dbfs | -5.94 to -4.94 at tt, -6.44 to -4.44 at every corner | -5.42 | -5.44 | -5.48 | met |
| tone_dbfs at low range (no row) | | -5.36 | -5.40 | -5.22 | |
| sum_residual, difference_dbc (stretch) | -50 dBc or lower at tt | -57.0 | not run in CI | not run in CI | met, gates nothing |
| logic_reset, unknown_outputs | 0 | 0 | | | met |

The tone is measured against the nominal full scale, 1 mA at high range and 0.25 mA at low range, so a wrong absolute current shows in the function rows. At every corner the largest residual sits in the DC bin, an offset of the differential current, and not at a tone. In a run outside CI (`signoff sim signoff/edemix.toml tran --corner slow_cold,fast_hot`, same schematic) the sum-mode difference tone read -57.0 dBc at slow_cold and -56.9 dBc at fast_hot.

The spectrum at tt, from the tran run of the same sign-off, is in doc/spectrum_tt.png (made with `tclsh tools/tran_post.tcl RUNFOLDER -bins -png doc/spectrum_tt.png`).

![Spectrum at tt](doc/spectrum_tt.png)

The rows of the real-number model (even_order, model_agreement, model_spur), the self-checking logic bench and the OpenROAD flow have no bench yet and stand in signoff/pending. So do the drawn slice, the datasheet and the faults of the switch block, the layout and the logic. The bias-block fault (RANGE adds two copies instead of three) is planted by the sign-off run and must fail range_ratio.

The open items, with their reasons, are in signoff/pending, which CI prints.

## Unequal supplies

The dc bench was run once, outside CI, at the crossings of the supplies that the specification allows, with `signoff sim signoff/edemix.toml dc --corner C --at vdd=V` or `--at vddd=V`, on the schematic with the earlier switch drivers (before the matched gate stages). At VDDA 1.08 V with VDDD 1.32 V the switches run in triode, as the plan expects, and the unit drains couple into VBN, which recovers with about 85 ns. The dc bench holds each code for 200 ns, long enough for that recovery.

| Corner | VDDA | VDDD | Range | level_error_pct | slice_gain_spread_pct |
| --- | --- | --- | --- | --- | --- |
| fast_hot | 1.08 V | 1.32 V | high | 0.044 | 0.050 |
| fast_hot | 1.08 V | 1.32 V | low | 0.017 | not recorded |
| slow_cold | 1.08 V | 1.32 V | high | 0.021 | not recorded |
| fast_hot | 1.32 V | 1.08 V | high | 0.017 | not recorded |
| slow_cold | 1.32 V | 1.08 V | high | 0.016 | not recorded |

The whole-circuit transient has not been run at these crossings, so the effect of the 85 ns recovery on the spur figure there is not known yet.

## Run time

The whole-circuit transient is far over the plan's budget, and so is CI.

| Quantity | Plan budget | Measured | Run |
| --- | --- | --- | --- |
| CPU time of one tran run at tt (8.5 us, one thread) | 15 min | 48 min | tt tran of the CI sign-off run, eight runs sharing eight cores |
| Devices in that run | about 1,300 | 1,164 kit devices (1,160 sg13_lv MOS of which 160 in the 40 kit buffers, 4 rppd), plus 67 wire estimates and the logic in Icarus | counted from the circuits and bench/tran.spice |
| Wall time of the whole CI | 30 min on 8 cores | 112 min (80 min for the rows, 28 min for the planted fault) | .ci/run on a clean clone, 8 cores, with signoff's default number of runs at once |

The transient runs at a relative tolerance of 1e-3. About 80 % of its time points lie in the 2 ns after each clock edge, where the 40 kit buffers and 80 driver gates swing, and each Newton iteration spends about 10 ms evaluating the PSP models. With seven tran runs of about 50 min each, CI does not fit in its 120 min on a machine with two cores. .ci/run now starts half again as many runs as there are cores, so that the last transient, which the rows list last, no longer waits for the dc and range runs; that change has not been timed in a whole CI run yet.

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with its d_cosim bridge to Icarus Verilog, Icarus Verilog 13, Tcl 8.6 with tcllib, and the project's sign-off tool `signoff`. Sign-off is a tool that this project needs: `signoff run signoff/edemix.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. .ci/run installs the Debian packages and checks for the rest.

You run the whole circuit at typical and take its spectrum with

    make tran F1=5e6 F2=2.75e6

which prints every bin from DC to 20 MHz as present or absent in the ideal product with its lowest-order (k, m), then spur_dbc, tone_dbfs and analog_power_mw, and writes the spectrum to doc/spectrum_tt.png. You run the tests of the weight search, the spectrum tool and the logic with

    make test

`make weights` reruns the weight search and rewrites rtl/edemix_codes.svh and circuit/edemix_slice.spice. `make dc` prints every level of the DAC against its ideal value at both ranges, and `make range` runs the range step.
