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
     - The flow and the model are not built yet (pending). The RTL keeps one LUT module in five instances.
   * - O3
     - 1 mV of VSS or VBN difference between slices is a 1 % slice gain error and a -54 dBc sum image, which no capacitance-only view shows.
     - major
     - VSS, VBN and VBC run as a star from the bias block with their estimated resistance in the core, and the dc bench prints slice_gain_spread_pct.
     - dc bench at every corner, tran with the wire resistance in place.
   * - L1
     - The planted cascode fault patched a block that every bench replaces by its extraction, so it could move no figure.
     - blocker
     - Circuit faults live in blocks simulated as they stand, the switch block (W3 drain to OUTN) and the bias block (two range copies).
     - The bias fault is a [[fault]] on range_ratio. The switch fault needs the model and is pending.
   * - L2
     - The spectrum tool accepted a record cut at 8.2 us, F2 = 2.7 MHz (10 us common period) and F1 = F2.
     - major
     - A fixed window of 0.5 to 8.5 us, the end time and point count checked against the header, and these records rejected with a message.
     - Spectrum tests for a truncated file, F1 = F2 and F2 = 2.7 MHz.
   * - L3
     - At 2^16 intervals over 1 ms the (49, 1) line folds onto an even-order bin of the model at -44.5 dBc.
     - major
     - 2^18 intervals in the model, the residual through the same averaging, and even-order labels only for orders up to 20.
     - The model is not built yet (pending).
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
     - The evenorder bench is not built yet (pending).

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
     - Not built yet. The flow and its output_spread_ns figure are pending, and the rule stands in the logic's description.
