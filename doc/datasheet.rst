edemix datasheet
================

edemix is a frequency mixer IP on IHP SG13G2 for the offset loop of a multiloop frequency synthesizer. You give it two PLL clocks, CK1 and CK2, each at ten times its tone frequency, and it returns the difference F1 - F2 or the sum F1 + F2 of the two tones as a differential current at OUTP and OUTN. It is built from 1.2 V sg13_lv devices.

The mixer is a multiphase nonlinear current-steering DAC with ten divisions and five phases. Each clock drives a five-stage Johnson counter whose ten states stand for the ten levels of a sampled cosine. Five phase slices each form the product of one phase of each counter in a look-up table and steer a set of weighted current sources between OUTP and OUTN. The slices add at the outputs, where the intermodulation products that are out of phase between the slices cancel. The method follows "A Nearly All-Digital Frequency Mixer Based on Nonlinear Digital-to-Analog Conversion and Intermodulation Cancellation" (Ling and Sotiriadis, IEEE TCAS-I, 2011), sections III to V.

Block diagram
-------------

::

    CK1 ---> Johnson counter A --+
                                 +--> product LUT x5 --> 40 steering bits
    CK2 ---> Johnson counter B --+    (MODE reverses B's phase order)
    RST_N -> both counters                     |
                                               v
    IREF, RANGE -> bias mirror -> VBN, VBC -> 5 phase slices -> 5 switch blocks
                                                                    |
                                           VDDA -> 250 ohm rppd loads -> OUTP, OUTN

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - CK1, CK2
     - in
     - PLL clocks at ten times each tone frequency, up to 50 MHz
   * - RST_N
     - in
     - Asynchronous reset of both counters, active low
   * - MODE
     - in
     - 0 gives the difference F1 - F2, 1 gives the sum F1 + F2
   * - RANGE
     - in
     - 1 gives 1 mA full scale (high range), 0 gives 0.25 mA (low range)
   * - IREF
     - in
     - 100 uA reference current, sunk by the IP
   * - OUTP, OUTN
     - out
     - Differential output current, returned to VDDA through the IP's own 250 ohm rppd loads
   * - VDDA
     - supply
     - Analog supply of the bias, the loads and the last driver stage
   * - VDDD
     - supply
     - Logic supply of the counters, the LUT and the first driver stages
   * - VSS
     - supply
     - Common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Typical
   * - VDDA and VDDD
     - 1.08 to 1.32 V
     - 1.2 V
   * - Temperature
     - -40 to 105 C
     - 27 C
   * - CK1 and CK2
     - up to 50 MHz, ten times each tone
     - 50 MHz and 27.5 MHz
   * - IREF
     - 100 uA
     - 100 uA
   * - Load on each output
     - 1 pF to VSS, as simulated
     - 1 pF

The results below are given at three corners. tt is typical process at 1.2 V and 27 C. slow_cold is the ss process at 1.08 V and -40 C with the worst-case resistors and capacitors. fast_hot is the ff process at 1.32 V and 105 C with the best-case resistors and capacitors.

Function
--------

At every CK1 and CK2 edge the counters step, and the output current takes the next level of the product of the two sampled cosines. The output is a staircase whose fundamental is the wanted tone.

.. list-table::
   :header-rows: 1
   :widths: 15 15 35 35

   * - MODE
     - RANGE
     - Tone
     - Full scale, peak differential current
   * - 0
     - 1
     - F1 - F2
     - 1 mA
   * - 0
     - 0
     - F1 - F2
     - 0.25 mA
   * - 1
     - 1
     - F1 + F2
     - 1 mA
   * - 1
     - 0
     - F1 + F2
     - 0.25 mA

The ideal tone is -5.44 dBFS in every mode and range, which is 0.535 mA peak at high range and 0.134 mA peak at low range. Full scale is ten times IREF at high range and 2.5 times IREF at low range, so the output amplitude follows your reference. The ideal output also holds the images of the sampling at ten times each tone, for example the line (1, -9) at -19 dBc in sum mode. A filter after the IP must remove them. The spur figures below count only what is absent from this ideal product.

Using the IP
------------

Bias
   Sink 100 uA from IREF with a source that stays in compliance at the pin voltage. In the dc bench of the sign-off run named under Results (extracted slice), the pin sits between 0.41 V (fast_hot, low range) and 0.94 V (slow_cold, high range). The benches feed IREF from VDDA through an ideal 100 uA source with 10 Mohm in parallel, so the noise of your reference adds to the noise figures below.

Reset and clocks
   Hold RST_N low while the supplies come up, and release it away from the clock edges. The reset sets both counters to their first state and every register of the slice logic to its level in that state, so every bit has complementary rails from reset and every switch pair steers its weight before the first clock edge. The whole-circuit benches hold RST_N low from time zero and release it 10 ns before the first edges of both clocks. A counter that starts in an illegal state is brought into its cycle within four clocks, so the IP also recovers without a reset, but its rails may then turn pairs off until the first edges. The benches place each clock edge as a 0.2 ns ramp. MODE and RANGE are static pins. After a RANGE change, the range bench measures the new amplitude from 1.5 us on.

Start-up
   The startup bench ramps VDDA, VDDD and IREF from zero to their values over 1 us with RST_N low, every rail at its reset level times the logic supply, and the clocks idle. It gives the time from the start of the ramp until VBN and VBC are within 0.1 % of their final values and the output within 0.1 % of full scale of its final value. The plan allows 5 us, which the project row startup holds at every corner and range. The figures below come from `signoff sim` runs of the startup bench outside CI, on the extracted slice with the other blocks as schematics. The sign-off run named under Results reads the same startup_us at every corner and range.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Range
        - VBN
        - VBC
        - Output
        - startup_us
      * - tt
        - high
        - 1.907 us
        - 1.774 us
        - 2.054 us
        - 2.054
      * - tt
        - low
        - 1.276 us
        - 1.292 us
        - 1.353 us
        - 1.353
      * - slow_cold
        - high
        - 1.692 us
        - 1.578 us
        - 1.866 us
        - 1.866
      * - slow_cold
        - low
        - 1.383 us
        - 1.357 us
        - 1.502 us
        - 1.502
      * - fast_hot
        - high
        - 2.249 us
        - 2.096 us
        - 2.340 us
        - 2.340
      * - fast_hot
        - low
        - 1.547 us
        - 1.506 us
        - 1.589 us
        - 1.589

Next stage
   The loads return OUTP and OUTN to VDDA, so each output sits between VDDA and about 0.25 V below it at high range. The next stage should sense the voltage between OUTP and OUTN without drawing current. Every figure below was simulated with 1 pF from each output to VSS. The loads and this capacitance form the output pole. In sum mode the residual on the -19 dBc sampling image (1, -9) at 19.75 MHz reads -75.1 dBc (tt tran of the sign-off run named under Results, extracted slice, routed logic record).

Supplies
   VDDA carries the steered current, which does not change with the code, and the analog power is 1.51 mW at tt and high range. VDDD carries the switching current of the logic and the drivers. The benches feed each supply through 0.5 ohm with no decoupling capacitor. Keep the impedance of each supply at or below 0.5 ohm up to the clock frequency, or the figures below may not hold.

Results
-------

The extracted slice figures come from the sign-off run of .ci/run on a clean clone of commit ea629f1, with the phase slice as its layout extraction (capacitance only) and the other blocks as schematics, without mismatch. They predate the drawn switch blocks and loads. The README's Results section gives every row from the sign-off run of commit 57c8f86, with the slice, the switch blocks and the loads as their extractions, and this table has not been redone from it. Every whole-circuit figure and every model figure of that run includes the logic's own timing: each bench first runs the routed netlist in Icarus with the SDF of its corner's logic supply (slow at 1.08 V, typical at 1.2 V, fast at 1.32 V) and drives the switch blocks from the recorded edges of both rails of every bit, from the real reset on. The kit's slow view is at 125 C and its fast view at -40 C, so at slow_cold and fast_hot the logic's delays come from the other end of the temperature range than the analog blocks'. The schematic figures come from `signoff sim --schematic` runs of the dc and noise benches made outside CI before the switch block took its two rails, and have not been repeated since. The whole-circuit benches have not been run on the schematic. The whole-circuit transient runs F1 = 5 MHz and F2 = 2.75 MHz in difference mode at high range unless the row says otherwise. The model figures come from the model, evenorder and agreement benches of the same sign-off run. The model's tone at 5 MHz and 2.75 MHz comes from the agreement bench at tt, and the model has not been run at low range.

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 13 13 14

   * - Figure
     - Limit
     - View
     - tt
     - slow_cold
     - fast_hot
   * - spur_dbc, high range (dBc)
     - -55 or lower
     - schematic
     - not run
     - not run
     - not run
   * -
     -
     - extracted slice
     - -70.5
     - -70.3
     - -71.0
   * - spur_dbc, low range (dBc)
     - -50 or lower
     - schematic
     - not run
     - not run
     - not run
   * -
     -
     - extracted slice
     - -64.5
     - -62.9
     - -64.4
   * - tone_dbfs, high range (dBFS)
     - -5.94 to -4.94 at tt, -6.44 to -4.44 at every corner
     - schematic
     - not run
     - not run
     - not run
   * -
     -
     - extracted slice
     - -5.459
     - -5.498
     - -5.423
   * -
     -
     - model
     - -5.450
     - not run
     - not run
   * - tone_dbfs, low range (dBFS)
     - none
     - schematic
     - not run
     - not run
     - not run
   * -
     -
     - extracted slice
     - -5.399
     - -5.429
     - -5.301
   * - level_error_pct, high range (% of full scale)
     - 0.1 or less
     - schematic
     - 0.0190
     - 0.0188
     - 0.0194
   * -
     -
     - extracted slice
     - 0.0190
     - 0.0188
     - 0.0197
   * - level_error_pct, low range (% of full scale)
     - 0.1 or less
     - schematic
     - 0.0156
     - 0.0155
     - 0.0184
   * -
     -
     - extracted slice
     - 0.0155
     - 0.0152
     - 0.0158
   * - range_ratio
     - 0.2375 to 0.2625
     - extracted slice
     - 0.2517
     - 0.2519
     - 0.2537
   * - bias_ratio
     - 0.2375 to 0.2625
     - extracted slice
     - 0.2514
     - 0.2517
     - 0.2531
   * - analog_power_mw, high range (mW)
     - 3 or less at tt
     - schematic
     - not run
     - not run
     - not run
   * -
     -
     - extracted slice
     - 1.512
     - 1.323
     - 1.711
   * - tone_dbfs in sum mode (dBFS)
     - -5.94 to -4.94 at tt
     - extracted slice
     - -5.461
     - not run
     - not run
   * - difference_dbc in sum mode (dBc)
     - -50 or lower at tt (stretch)
     - extracted slice
     - -72.7
     - not run
     - not run
   * - even_order_dbc, worst of 12 seeds (dBc)
     - -50 or lower
     - model
     - -66.0
     - -64.8
     - -67.2
   * - spur_dbc at 1 MHz and 551 kHz, model_spur (dBc)
     - -70 or lower (stretch)
     - model
     - -83.9
     - -84.6
     - -82.0
   * - fundamental_error_db, model against extracted transistors (dB)
     - 0.5 or less at tt
     - model
     - 0.0081
     - not run
     - not run
   * - output_noise_na, 1 kHz to 20 MHz, high range (nA rms, estimate)
     - none
     - schematic
     - 85.1
     - not run
     - not run
   * -
     -
     - extracted slice
     - 85.0
     - 81.4
     - 89.0

The spur figure is the largest residual against the ideal product over every bin from DC to 20 MHz, with the ideal's clock edges computed from the clock sources' definition. Every bench starts from the real reset, where every register holds its level of the counters' first state. At high range the largest residual lies at 2.375 MHz at tt, at 6.75 MHz, the third harmonic of the tone, at slow_cold and at DC at fast_hot. At low range it falls on lines of the ideal, F2 at 2.75 MHz at tt, the (3, 1) line at 17.75 MHz at slow_cold, and at DC at fast_hot. The transient's own numerical error reads up to -70.3 dBc at high range and -63.4 dBc at low range at tt (README, Numerical floor), so the low-range figures hold part of it. An earlier logic with one rail a bit delivered its falling outputs up to 0.11 ns after its rising ones at the slow corner, which lengthened every high bit and read -49.3 dBc at DC at slow_cold. With a true and a complement rail each transition is one rising and one falling rail, and that residual is gone. The analog power at slow_cold and fast_hot is printed by the same transient runs, where no row judges it. The output noise is an estimate, explained in the next section.

.. figure:: datasheet_tone_dbfs.png

   Tone at F1 - F2 against corner, difference mode, high range. Sign-off run of .ci/run on a clean clone of commit ea629f1, extracted slice, routed logic record.

.. figure:: datasheet_spur_dbc.png

   Largest spur against corner at both ranges. Sign-off run of .ci/run on a clean clone of commit ea629f1, extracted slice, routed logic record.

.. figure:: datasheet_level_error.png

   Static error of each of the seven levels, from the dc bench, at every corner and both ranges. Gain and offset are fitted to the two end levels, so their error is zero by construction. Sign-off run of .ci/run on a clean clone of commit ea629f1, extracted slice, routed logic record.

.. figure:: spectrum_tt.png

   Spectrum at tt, difference mode, high range, F1 = 5 MHz and F2 = 2.75 MHz, with the bins where the ideal product holds a line and those where it holds none. Tran run at tt of the sign-off run of .ci/run on a clean clone of commit ea629f1, extracted slice, routed logic record.

.. figure:: edemix_slice_layout.png

   Layout of one phase slice, 138.5 um by 95.7 um, drawn by layout/edemix_slice.tcl (`make layout`) and rendered by KLayout (`make layout-png`). Each matched V and W pair of a weight sits on a common centroid, with the cascodes in a row below the array and a ring of edge dummies.

.. figure:: edemix_switch_layout.png

   Layout of one switch block, 143.0 um by 65.0 um, drawn by layout/edemix_switch.tcl (`make layout-switch`) and rendered by KLayout (`make layout-png`). One row a weight, V rows below and W rows above, each pair interdigitated in the middle with the T chain and GP's dummy to the right and the C chain and GN's dummy mirrored to the left.

.. figure:: edemix_load_layout.png

   Layout of the two loads, 31.9 um by 11.2 um, drawn by layout/edemix_load.tcl (`make layout-load`) and rendered by KLayout. Each load is two rppd halves in series, in the order OUTP, OUTN, OUTN, OUTP between two shorted dummies.

.. figure:: edemix_logic_layout.png

   Routed logic, 760.32 um by 219.24 um, from `make flow` and rendered by KLayout (`make logic-png`). The five copies of the hardened slice block are framed and named, and each one's 16 rails leave its bottom edge straight for their pins.

Logic timing
------------

The logic goes through the kit's stock OpenROAD flow with sg13g2_stdcell, timed at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. The eight bits of one slice are one block, hardened once and placed five times in a row, so the same bit switches at nearly the same delay in every slice. The figures below come from the flow bench of the sign-off run named under Results, timed on both routed netlists and their extractions together.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Limit
     - Routed logic
   * - setup_slack_ns, slow corner, derated
     - 0 or more
     - 1.1391
   * - hold_slack_ns, fast corner, derated
     - 0 or more
     - 0.1902
   * - route_violations, slice block and top level
     - 0
     - 0
   * - slice_skew_ns, slow / fast corner
     - 0.04 or less
     - 0.0194 / 0.0101
   * - output_spread_ns after CK1, slow / fast corner
     - 0.05 or less
     - 0.262 / 0.105
   * - output_spread_ns after CK2, slow / fast corner
     - 0.05 or less
     - 0.254 / 0.100
   * - rail_skew_ns, slow / fast corner
     - none
     - 0.114 / 0.048

The logic has 80 outputs, a true rail T and a complement rail C for each of the 40 steering bits, and each drives the input of its switch driver directly. The flow loads every rail with 21.4 fF, the input of the drawn switch block of 16.4 fF at tt from the drivers bench on its extraction, and 5 fF of wire from the logic. Every rail changes 1.49 to 1.77 ns after its clock's edge at the slow corner and 0.64 to 0.75 ns at the fast corner. The slice skew is the largest spread over the five copies of the switching instant of one bit, the mean of its T and C arrivals, and most of it is the difference between the two branches of the top level's clock tree, one for three copies and one for two. The output spread misses its limit, because the two inputs of each AND-OR-invert gate differ by more than 0.05 ns at the slow corner, the registers' rising and falling outputs differ, and the block's own clock tree skews its registers. All five copies share that spread, so it leaves no image between the phases, but it does leave harmonics of the tone, which the five phases do not cancel, at about -85 dBc in the model at slow_cold. The rail skew is the largest difference between the T and C arrivals of one transition. The drivers bench shows that 0.2 ns of it moves the mean steer by 7 ps at most and a single steer by up to 11.7 ps (drivers bench, slow_cold), and the whole-circuit figures of the Results section include the routed logic's own edges, so you can count on them.

Switch drivers
--------------

Each switch block turns the two rails of a bit into the gates of its pair. The drivers bench (`make drivers`) drives one switch block, fed by one slice and the bias mirror at high range, from rails with the flow's slowest slews at the corner's logic supply. It runs three rounds of six transitions, with T and C crossing together, T 0.2 ns late and T 0.2 ns early. The table below comes from one `signoff sim signoff/edemix.toml drivers --corner C` run at each corner, made outside CI on commit 6e01af4, with the slice as its layout extraction and the other blocks as schematics. On the drawn switch block, in the sign-off run of commit 57c8f86 with the slice, switch block and loads extracted, gate_spread_ns reads 0.0304, 0.0365 and 0.0308 ns, cascode_margin_mv 207, -28.0 and 454 mV and the tail dip 98, 122 and 67 mV at tt, slow_cold and fast_hot. The drawn wiring makes the dip shallower, not deeper. At slow_cold with the bias mirror, the slice and the loads as schematics, the dip reads 132 mV on the drawn switch block against 200 mV on its schematic, and the margin -38 mV against -98 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - gate_spread_ns, 0 and +-0.2 ns of skew
     - 0.05 or less
     - 0.0209
     - 0.0211
     - 0.0284
   * - cascode_rest_margin_mv, before the transitions
     - none
     - 300
     - 88.8
     - 517
   * - cascode_margin_no_skew_mv, through the dip, no skew
     - none
     - 186
     - -54.5
     - 442
   * - cascode_margin_mv, through the dip, 0 and +-0.2 ns of skew
     - none
     - 148
     - -85.1
     - 410

The gate spread is the spread of the pair crossings after rising and falling bits, each timed from the mean of its T and C crossings, and its row holds it at every corner. The sign-off run named under Results reads the same 0.0209, 0.0211 and 0.0284 ns.

The cascode margin is the drain-source voltage of the slice's 38-unit cascodes, XCV3 and XCW3, less their saturation voltage, both read from the PSP model at every time point of the transient. The rest margin is its mean over the nanosecond before each transition, and the margin through the dip is its least value over the 3 ns after it. When a 38-unit pair steers, its tail node, which is the cascode's drain, dips. At slow_cold the cascodes rest 88.8 mV above their saturation voltage and go 54.5 mV into triode through the dip with no skew, and 85.1 mV when the rising rail arrives 0.2 ns after the falling one. A rising and a falling bit dip alike when their rising rails are equally late, and the dip is 5 to 10 mV shallower when the other 38-unit weight of the slice holds still. With VDDA at 1.08 V and VDDD at 1.32 V at ss and -40 C, a crossing run once outside CI on the same commit, the margin through the dip reads -120 mV. No row judges the margin. The whole-circuit figures of the Results section run the same cascodes and switch blocks from the routed logic's edges, so they include the dip.

Model
-----

model/edemix_model.sv is a real-number model of the DAC for your system simulation. It takes the 40 steering bits on D and gives the differential output current IDIFF in amperes, the current through the loads with the next stage's capacitance. With no parameter file it is ideal, 1 mA full scale with no delay, edge or pole. With a file, named by its PARAMETERS parameter or by the plusarg that OVERRIDE names (+edemix_parameters=FILE by default), it takes each weight's current and output conductance, the load, and each bit's rising and falling delay and edge.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Parameter line
     - Meaning
   * - load OHM FARAD
     - Load resistance of each output and the next stage's capacitance
   * - weight BIT CURRENT_A CONDUCTANCE_S
     - Current and output conductance of one weight, bit 8 n + k for weight k of set V in slice n and 8 n + 4 + k for set W
   * - timing BIT DELAY_RISE_NS DELAY_FALL_NS EDGE_RISE_NS EDGE_FALL_NS
     - Delay and edge of one bit after it changes
   * - skew_gain GAIN
     - Shift of a steer for each nanosecond by which the rising rail trails the falling one. The model does not use it, and the record of the routed logic applies it to the switching instants that it plays into D

The model bench writes the file of its corner into its run folder as model.parameters, from the cells and drivers benches at that corner. Its D input then takes the switching instants of the routed logic's record, each the mean of the T and C edges of a transition. `make modelspec F1=1e6 F2=551e3` prints the model's spectrum at tt.

Output noise
------------

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The figures below are therefore an estimate from a .noise analysis at a static code, and the noise that the switching folds down, the clock jitter and the logic are not in them. The noise bench (`make noise`) holds the high product code in every slice, so every unit feeds OUTP and the noise that all slices share through the bias reaches the output in full, as at the tone's peak. It also runs the zero code, where each load carries half the current and that shared noise cancels. The bench takes the differential output voltage and divides it by the load resistance read from an operating point at the same corner, because no source may sit in series with the loads inside the IP. It checks in the same run that the kit's rppd model makes its thermal noise in .noise (the ratio to 4kTR reads 1.00 at every corner), so the loads' noise is simulated and not added by calculation. The signal-to-noise estimate is the ideal tone of -5.44 dBFS against the integrated noise from 1 kHz to 20 MHz.

.. list-table::
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Corner, range
     - Load (ohm)
     - Density at 1 MHz (pA/sqrt(Hz))
     - 1 kHz to 20 MHz (nA rms)
     - Signal to noise (dB)
     - Zero code, 1 kHz to 20 MHz (nA rms)
   * - tt, high
     - 249.5
     - 29.8
     - 85.0
     - 73.0
     - 76.0
   * - slow_cold, high
     - 270.9
     - 30.8
     - 81.4
     - 73.3
     - 69.4
   * - fast_hot, high
     - 228.5
     - 28.2
     - 89.0
     - 72.6
     - 83.2
   * - tt, low
     - 249.5
     - 19.2
     - 64.8
     - 63.3
     - 62.2
   * - slow_cold, low
     - 270.9
     - 24.6
     - 63.4
     - 63.5
     - 55.0
   * - fast_hot, low
     - 228.5
     - 18.8
     - 71.4
     - 62.4
     - 70.6

These are `signoff sim` runs of the noise bench at each corner and range, made outside CI on the extracted slice with the other blocks as schematics, before the switch block took its two rails. One run of the present design at tt and high range read the same 29.8 pA/sqrt(Hz) at 1 MHz and 85.0 nA rms, and the other corners and the low range have not been repeated. At tt and high range the density falls from 75.6 pA/sqrt(Hz) at 10 kHz to 45.6 at 100 kHz, 29.8 at 1 MHz and 16.2 at 10 MHz. The two loads alone give 11.5 pA/sqrt(Hz) of thermal noise at tt. The same bench with every block as a schematic reads 30.1 pA/sqrt(Hz) at 1 MHz, 85.1 nA rms and 73.0 dB at tt and high range. At the high code your reference's own current noise reaches the output multiplied by ten at high range and by 2.5 at low range, at frequencies low enough that the bias capacitors do not filter it.
