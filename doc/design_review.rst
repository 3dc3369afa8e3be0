Design review
=============

The plan of edemix was reviewed against the specification before design work, by reviewers who had no part in it. Each finding below gives the failing case, its severity, the fix that the plan and the design now carry (or the reason for none) and the test or run that covers it. A run that is not built yet is named as such, and its item stands in signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - At F1/F2 = 20/11, low-order products share bins with ideal lines (F1 + F2 falls on a -57.6 dBc ideal line at 7.75 MHz), so a spur figure that skips present bins read -77.6 dBc with one slice 1 % high.
     - blocker
     - The spur figure is the largest residual against the ideal fitted with one complex gain and one delay a clock path, over every bin from DC to 20 MHz.
     - Spectrum tests: the ideal with one slice scaled by 1.01 reads -54.0 dBc at 7.75 MHz, the exact ideal reads -90 dBc or lower.
   * - O2
     - A spread of 0.3 ns in the arrival of the 40 bits gave spurs near -53.5 dBc, and no figure bounded it.
     - major
     - One LUT module in five instances with rotated taps, a budget of 0.1 ns at the switches, output_spread_ns from the flow, routed arrivals in the benches and the model.
     - The flow bench prints output_spread_ns as the project row output_spread, which misses its 0.05 ns and stands in signoff/pending with its attempts. Every whole-circuit and model bench takes the routed logic's recorded edges at the corner's Liberty (see T1 and T4). The model test puts a 0.3 ns skew on one slice and reads it within 1 dB of the same skew on the ideal slices.
   * - O3
     - 1 mV of VSS or VBN difference between slices is a 1 % slice gain error and a -54 dBc sum image, which no capacitance-only view shows.
     - major
     - VSS, VBN and VBC run as a star from the bias block with their estimated resistance in the core, and the dc bench prints slice_gain_spread_pct.
     - dc bench at every corner, tran with the wire resistance in place.
   * - L1
     - The planted cascode fault patched a block that every bench replaces by its extraction, so it could move no figure.
     - blocker
     - Circuit faults live in blocks simulated as they stand, the switch block (W3 drain to OUTN) and the bias block (two range copies).
     - The bias fault is a [[fault]] on range_ratio, and the switch fault (switch_w3) a [[fault]] on even_order, through the cells bench and the model.
   * - L2
     - The spectrum tool accepted a record cut at 8.2 us, F2 = 2.7 MHz (10 us common period) and F1 = F2.
     - major
     - A fixed window of 0.5 to 8.5 us, the end time and point count checked against the header, and these records rejected with a message.
     - Spectrum tests for a truncated file, F1 = F2 and F2 = 2.7 MHz.
   * - L3
     - At 2^16 intervals over 1 ms the (49, 1) line folds onto an even-order bin of the model at -44.5 dBc.
     - major
     - 2^18 intervals in the model, the residual through the same averaging, and even-order labels only for orders up to 20.
     - The model runs 2^18 intervals over 1 ms in the model and evenorder benches and in make modelspec. The model test reads even-order products of matched cells at -100 dBc or lower over that record.
   * - L4
     - Settling after RANGE from 0 to 1 took 0.39 to 0.51 us against a 0.5 us budget and was never exercised.
     - minor
     - The range bench steps from low to high at 1.5 us and measures from 3 us, with a budget of 1.5 us.
     - range bench at every corner.
   * - L5
     - With VDDA at 1.08 V and VDDD at 1.32 V the switch sits in triode, which the old saturation rule missed.
     - minor
     - The rule is VDDD - Vout < Vth, and the unequal-supply crossings are run once outside CI.
     - dc at both unequal crossings, recorded in the datasheet notes.
   * - B1
     - Nine 8.5 us transients, an agreement run and three range runs did not fit the CI time.
     - blocker
     - The sum-mode row runs at typical only, the agreement run is 4.5 us, the range run is 4 us.
     - CI time reported in the README.
   * - B2
     - A transient holds about 1,340 devices, which takes 13 to 20 min.
     - major
     - A 100 uA reference into a 55-unit diode, dummies as poly alone, 15 min a run.
     - CPU time and device count of the typical tran, reported in the README.
   * - B3
     - At 2^14 intervals the (1, 749) line folds to 16.75 MHz at -99.3 dBc, on the old 100 dB threshold.
     - minor
     - The residual judges every bin, and the present tag uses 90 dB.
     - Spectrum tests on the exact ideal.
   * - B4
     - Units matched to 2 % left odd-order spurs at -54 dBc over 12 seeds.
     - major
     - Units of 1 % (about 15 um2 at 0.2 V overdrive), and mismatch_spur_dbc from the evenorder bench.
     - evenorder bench with mismatch at 12 seeds at every corner, which prints mismatch_spur_dbc beside even_order_dbc.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With the bias diode at 110 units and the range copies doubled, full scale halves, but a tone divided by the measured mean load current still reads -5.44 dBFS, so every row passes.
     - major
     - The tone is divided by the nominal full scale, 1 mA at high range and 0.25 mA at low range.
     - Spectrum test of a tone of known amplitude against the nominal full scale, and function_typical and function_corners on the tran bench.
   * - C2
     - Unregistered LUT outputs have paths of unequal depth (the 6-unit bits need the product's magnitude, the 38-unit bits only its sign), so one extra gate at the slow corner uses the whole 0.1 ns budget.
     - major
     - Register each counter's decoded next state on its own clock and form every steering bit through one identical hazard-free network of instantiated cells, preserved in synthesis, with output_spread_ns gated at 0.1 ns.
     - Built in rtl/edemix_logic.sv. The flow bench prints output_spread_ns, whose row at 0.05 ns misses and stands in signoff/pending.

Review of the first cut
-----------------------

The first cut was reviewed against its netlists, benches, measurement and run times. The findings below carry the same columns. Where a fix is not built yet, its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With both clock-path delays fitted, the exact ideal delayed by 1 and 2 ns with a -50 dBc tone at 7.25 MHz read -57.25 dBc, and over eight phases a -50 dBc spur read as low as -57.3 dBc.
     - blocker
     - Both clock-path delays are measured in the record, from each clock's threshold crossing to the midpoint crossing of the steering it causes. Only the gain is fitted.
     - Spectrum tests with a -50 dBc tone at 2.75, 7.25, 12.25, 15.25 and 19.75 MHz on the exact ideal delayed by 1 and 2 ns, eight phases each, read -50 dBc within 0.5 dB.
   * - R2
     - At fast_hot with VDDA 1.08 V and VDDD 1.32 V, the switch gates at VDDD put the pairs in triode and each code change kicked VBC by 8 mV. spur_high read -55.43 dBc.
     - major
     - The last driver stage runs from VDDA. VBC is the top of the stacked reference diode, a branch of its own, and VBN and VBC carry a MIM capacitor at each slice.
     - The project row spur_crossing on the tran at fast_hot with vdd 1.08 and vddd 1.32, and the other crossings run once outside CI and recorded in the README.
   * - R3
     - Final drivers scaled with the weight made the gates of the 38-unit pairs cross 136 to 273 ps after those of the 1-unit pairs.
     - major
     - Every bit has the same driver chain, sized for the 38-unit pair, and every gate carries 38 units of switch gate, real or dummy.
     - drivers bench, gate_spread_ns at every corner as the project row gate_spread, and at the supply crossings once outside CI.
   * - R4
     - The unregistered logic spread the bit arrivals by 0.35 to 0.62 ns, while the whole-circuit bench switched all 40 bits at one instant.
     - major
     - Registered decoded levels and one identical network a bit, with the routed netlist in the whole-circuit bench.
     - The registered logic goes through the flow bench (slack, violations, output_spread_ns), and every whole-circuit and model bench takes the routed logic's recorded edges (see T1 and T4).
   * - R5
     - The logic saw each clock edge 100 to 191 ps late by an amount that depended on step placement, so runs at reltol 1e-3 and 1e-4 differed by about -68 dBc.
     - major
     - Each clock is a PWL source repeated with r=0, whose corner sits just above the logic's threshold, so every edge is a breakpoint at the threshold.
     - make floor, the tt tran at reltol 1e-3 and 1e-4 at both ranges, recorded in the README.
   * - R6
     - The reference diode's cascode sat in triode at ff, 105 C, low range, so the slices carried 2.4 % more than their share, and the off copies leaked 1.35 uA.
     - major
     - A stacked diode-connected reference, cascode 0.5 um by 0.3 um a unit, and a transmission gate that opens the copies' drains at high range.
     - dc bench, diode_cascode_margin_mv at every corner and both ranges as the project row diode_cascode_margin, and range_ratio at every corner.
   * - R7
     - Units missed the 1 % matching budget at low range, 1.5 % at tt and 1.8 % at ss, -40 C.
     - minor
     - Units of 5 um by 10 um, and an ideal-DAC calculation of the largest spur from the cells bench's currents at 12 seeds.
     - cells bench with mismatch at 12 seeds as the project row pair_mismatch, and tools/mismatch_spur.tcl on its currents, recorded in the README.
   * - R8
     - One tt transient took 24 CPU min and CI took 112 of its 120 min.
     - major
     - One kit device a weight in the schematic and in the simulated extraction, KLU with abstol 1e-10 and vntol 1e-5 and a 10 ns step limit in the tran deck, and no more sign-off runs at once than cores.
     - CPU time and device count of the tt tran on the extracted slice, and the CI time, both in the README.
   * - R9
     - A listed miss hid every failing case sharing its first word, the sum-mode run gated nothing, set W was never toggled alone, and NaN passed the argument checks.
     - major
     - Whole names for misses with cured misses reported, a project row on tone_dbfs in sum mode, each set of each slice toggled alone, and NaN refused with a message.
     - tests/run_all.tcl, the project row sum_tone, the dc bench's slice_gain_spread_pct, and the NaN cases of the spectrum, range and mismatch tests.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A replica of the switch drop cannot sit in a diode branch, since its cascode's drain would have to sit above VBN.
     - major
     - No replica and no loop. The reference stack's cascode is kept saturated by its size and by VBC taken from the top of the stack.
     - dc bench, diode_cascode_margin_mv at every corner and both ranges.
   * - P2
     - Equal fan-out at the last stage alone moves the weight skew onto the kit buffer.
     - major
     - Every stage from the kit buffer's input is the same for every weight, with dummy gate load on the smaller pairs.
     - drivers bench, gate_spread_ns at every corner. Since T5 there is no kit buffer, and each steer is measured from the mean crossing of its two rails.
   * - P3
     - Runs sharing all cores take twice as long as alone, so the CI budget did not hold.
     - major
     - One device a weight, no more sign-off runs at once than cores, and the floor run as a make target outside CI.
     - CI time in the README.
   * - P4
     - Mismatch taken from one slice misstates the spurs by 5 to 9 dB.
     - major
     - The cells bench steers each weight of every slice, each slice with its own draws, and prints all 80 currents.
     - cells bench with mismatch at 12 seeds, and the evenorder bench, which takes all 80 currents of each seed into the model. The model test checks one W3 weight 1 % low against the direct calculation within 0.5 dB.
   * - P5
     - A zero flag and a sign flag reach a bit through different cells, so one bit switches at two times after the same clock.
     - major
     - Every register-to-output arc through the same cell types.
     - Every bit is two sg13g2_a22oi_1, one sg13g2_nand2_1 and one sg13g2_buf_2 kept through synthesis. The flow bench's arrival table shows the arcs of one bit still differ by up to 0.18 ns at the slow corner, so output_spread stays pending.

Logic timing review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The signed-off spur figures came from a transient whose logic had no delay. The model fed from the routed netlist with the slow SDF read -49.3 dBc at DC at slow_cold against spur_high's -55 dBc.
     - blocker
     - Every whole-circuit bench first runs the routed netlist in Icarus with the SDF of its corner's logic supply over the whole record, with the bench's own clocks, and drives the switch blocks from the recorded edges as PWL rails with the flow's slews. The decks hold no XSPICE element.
     - The tran and range benches of signoff/edemix.toml (tools/command_bench.tcl tran and range), so spur_high, spur_low, spur_crossing, the function rows, analog_power, sum_tone, sum_residual and range_ratio at every corner of their rows. The record test (tests/record_test.tcl) checks the record's reader, its STA check, its pairing of the rails and its PWL writer.
   * - T2
     - The logic's falling outputs arrived after its rising ones, 0.079 ns on average at the slow corner, which lengthened every high bit and left the DC residual.
     - blocker
     - Each bit leaves the logic as a true and a complement rail from two networks of the same cells, the complement's covers mirrored from the other set so that a register change reaches the same pin in both where the covers allow it (120 of 208 arcs). Each gate of a pair is driven from its own rail through identical chains.
     - The logic bench checks both rails against the code table. The drivers bench prints gate_spread_ns after rising and falling bits with 0, +0.2 and -0.2 ns of skew between the rails, held by the project row gate_spread at every corner. The spur rows above measure the whole effect.
   * - T3
     - The same bit arrives up to 0.167 ns apart in different slices, which breaks the five-phase cancellation at F1 + F2.
     - blocker
     - The eight bits of a slice, with their predicate decoding, registers and both rails, are one block (edemix_slice_logic), hardened once by the stock flow and placed five times in a row in the top level, each copy in the same orientation with its rails running straight down to their pins. slice_skew_ns is held to 0.04 ns.
     - The flow bench prints slice_skew_ns from the five copies' arcs at the slow and fast corner, held by the project row slice_skew. make slice-sweep runs the model with the slice deviations scaled and with whole slices moved, recorded in the README. The spur rows measure the whole effect with the new netlist's recorded edges.
   * - T4
     - The model placed every edge of a bit at the midpoint of its STA window, which read 2.2 to 2.6 dB better than the routed record.
     - major
     - The model, evenorder and agreement benches take a record of the routed logic made in the same way as the transient's, at the model's own clocks, and play its switching instants into the model. Each recorded edge is held to the STA minimum and maximum of its rail, clock and direction within 0.01 ns, or the record fails. Icarus's dropped ifnone paths are restored in a run-folder copy of the kit's cell models.
     - The model, evenorder and agreement benches at every corner of their rows. The flow's own Icarus check holds the first edge of every rail to its STA window at all three Liberty corners. The record test plants an edge 0.03 ns early and sees the record fail.
   * - T5
     - A kit buffer stood in front of each driver in the benches only, and the flow loaded each output with 5 fF against some 25 fF of driver and wire.
     - major
     - The logic drives the switch drivers directly. The flow loads each rail with the drivers bench's measured rail input, 16.4 fF at tt on the drawn switch block, and 5 fF of wire. No bench adds a buffer.
     - The drivers bench (rail_input_ff) and the flow's constraints, read against each other. The dc, cells, noise and drivers benches drive the rails from sources.
   * - T6
     - A clean clone took 83.8 min and 434 CPU minutes, against 60 min and 200 CPU minutes.
     - major
     - No XSPICE in the transients, the rails as behavioural sources without breakpoints and reltol 2e-3 with trtol 7, the fastest setting that keeps the numerical floor 10 dB under both spur limits, the bias fault held by a static bench of seconds, the switch fault held by the cells bench, and the evenorder bench without the drivers deck.
     - The CI run timed with /usr/bin/time on a clean clone, reported in the README.
   * - T7
     - The README and datasheet said that a later falling edge shortens every high bit.
     - minor
     - The sentence now says that it lengthens them.
     - The README and the datasheet.

Recorded edges review
---------------------

The first design with the hardened slice block was reviewed against its records, its reset and its tables.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The spectrum tool read each clock edge from the record's time points, where ngspice keeps no point at many corners of the repeating clock sources, so at tt 58 of 424 CK1 edges and 13 of 233 CK2 edges landed 50 to 310 ps late and the ideal left residuals that the circuit does not have.
     - major
     - The tool computes every edge from the clock sources' definition as the deck states it (delay, ramp, F1 and F2) and only checks the record's clocks against it. It fails where a computed edge lies outside the record's time step in which the sampled clock crosses its threshold, or where the edge counts differ. The tran post-processor and the agreement bench pass the deck's own values.
     - Spectrum tests: a record with the corners of every third CK1 and fifth CK2 edge left out reads the same spur as the record with every corner, and records stated with a wrong first edge, a wrong ramp or a wrong F1 fail. The tran post-processor refuses a deck without its ramp. `make floor` was rerun at both ranges with the fixed tool (README, Numerical floor).
   * - E2
     - After reset both rails of every bit were low, every pair was off and every unit drain sat at VSS, and the benches hid it by starting each rail at the level of its first edge.
     - blocker
     - Every register of both networks is sg13g2_sdfbbp_1, set or reset to its predicate of the decoded first state of both counters through START lines that the top level decodes for each slice, so the five copies of the slice block stay identical. Every record holds RST_N low from time zero and releases it 10 ns before the first clock edges, and the shortcut is gone.
     - The reset test fails on any bit with equal rails after reset and after every clock edge. The logic bench and the code test judge the rails right after reset against the first state's code. The record fails on equal rails at the reset's release (record test). The startup bench ramps VDDA, VDDD and IREF from zero with RST_N low, and the project row startup holds its time to 5 us at every corner and both ranges. Every spur row is measured from the real reset.
   * - E3
     - At slow_cold the 38-unit cascodes rest 88 mV above their saturation voltage and go 55 mV into triode in the tail dip of a transition, 85 mV with the rising rail 0.2 ns late.
     - minor
     - None in the circuit yet. The dip depends on the code only through the rails' skew, and no row misses. The drawn switch block must not deepen it.
     - The drivers bench prints cascode_margin_mv, the least margin through the dip with 0 and +-0.2 ns of rail skew, at every corner, and the datasheet gives it on the drawn switch block. The drawn wiring makes the dip shallower. With the bias mirror, the slice and the loads as schematics at slow_cold, the dip reads 132 mV against 200 mV with the schematic switch block, and the margin -38 mV against -98 mV. No row judges it.
   * - E4
     - The README's mismatch table and its supply and passive crossing table described the switch block before its two rails.
     - minor
     - Both tables were rerun on the switch block with two rails.
     - The README's Mismatch and Supply and passive crossings sections, run outside CI on commit 6e01af4.
   * - E5
     - The VDDD to VDDA level shift inside the switch block was checked at fast_hot with VDDA 1.32 V and VDDD 1.08 V.
     - no fault
     - None needed. The off gates sit at 4.1 mV and the block draws 11.3 uA from VDDA against 1.0 uA at equal supplies.
     - The crossing table of the README, drivers bench at that crossing. The glitches of about 0.1 ns that the review counted were not simulated alone.
