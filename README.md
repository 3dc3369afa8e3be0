# edemix

edemix is a frequency mixer IP on IHP SG13G2 for the offset loop of a multiloop frequency synthesizer. It takes two PLL clocks, CK1 and CK2, each at ten times its tone frequency and up to 50 MHz, and gives their difference or their sum as a differential current tone at OUTP and OUTN. It runs on 1.2 V sg13_lv devices over 1.08 to 1.32 V and -40 to 105 C.

The mixer is a multiphase nonlinear current-steering DAC with N = 10 divisions and P = 5 phases. Each clock drives a five-stage Johnson counter whose ten states stand for the ten levels of a sampled cosine at theta = pi/10. Five phase slices each form the product of one phase of each counter in a look-up table, and the DAC turns the product into a differential current. The slices add at the output nodes, so the intermodulation products that cancel between phases vanish. The method follows "A Nearly All-Digital Frequency Mixer Based on Nonlinear Digital-to-Analog Conversion and Intermodulation Cancellation" (Ling and Sotiriadis, IEEE TCAS-I, 2011), sections III to V, with current sources in place of its resistor network.

```
 CK1 -> Johnson A --+                                  +-- slice 0 -- switches 0 --+
                    +-> LUT x5 -> 40 steering bits ->  +-- ...                     +-> OUTP/OUTN -> rppd loads -> next stage
 CK2 -> Johnson B --+   (MODE reverses B's phases)     +-- slice 4 -- switches 4 --+
 IREF, RANGE -> bias mirror -> VBN, VBC to every slice (star)
```

## Results

The table gives the main figure of each row of the specification at the three corners. doc/datasheet.rst holds the full results, with one column for each view and corner, the plots and the noise estimate. The view column says whether a figure comes from the whole circuit with the drawn slice, switch blocks and loads as their extractions (capacitance only) and the bias mirror as a schematic, from the real-number model with its parameters from those blocks at the same corner, or from the logic alone. The logic column says which timing of the logic the figure includes. A routed record is the routed netlist run in Icarus with the SDF of the corner's logic supply (see Logic record), so every spur, tone, power and range figure of the whole circuit and every model figure includes the logic's own edges, both rails of every bit.

Every figure in the table comes from the sign-off run of .ci/run on a clean clone of commit 57c8f86, the first with the switch blocks and the loads drawn. The gate_spread row of signoff/edemix.toml reads the drivers bench with every drawn block extracted, and signoff/edemix_switch.toml reads the same bench on the extracted switch block alone, with the other blocks as schematics, at 0.0313, 0.0359 and 0.0320 ns. The tran bench runs F1 = 5 MHz and F2 = 2.75 MHz in difference mode at high range unless the row says otherwise, at reltol 1.5e-3 (see Numerical floor), and every whole-circuit and model bench starts from the real reset.

| Row | Figure | Limit | View | Logic | tt | slow_cold | fast_hot | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| spur_high | spur_dbc | -55 dBc or lower | whole circuit | routed record | -68.5 | -68.7 | -72.8 | met |
| spur_low | spur_dbc at low range | -50 dBc or lower | whole circuit | routed record | -63.6 | -63.2 | -66.1 | met |
| function_typical, function_corners | tone_dbfs | -5.94 to -4.94 at tt, -6.44 to -4.44 at every corner | whole circuit | routed record | -5.462 | -5.500 | -5.426 | met |
| static_error | level_error_pct, high / low range | 0.1 % or less | whole circuit | none, static rails | 0.0191 / 0.0154 | 0.0189 / 0.0152 | 0.0197 / 0.0158 | met |
| range_ratio | range_ratio | 0.2375 to 0.2625 | whole circuit | routed record | 0.2517 | 0.2519 | 0.2537 | met |
| analog_power | analog_power_mw | 3 mW or less at tt | whole circuit | routed record | 1.526 | | | met |
| sum_tone (project) | tone_dbfs in sum mode | -5.94 to -4.94 at tt | whole circuit | routed record | -5.466 | | | met |
| sum_residual (stretch) | difference_dbc in sum mode | -50 dBc or lower at tt | whole circuit | routed record | -67.9 | | | met |
| spur_crossing (project) | spur_dbc at VDDA 1.08 V, VDDD 1.32 V | -55 dBc or lower at fast_hot | whole circuit | routed record, fast SDF | | | -72.0 | met |
| startup (project) | startup_us, high / low range | 5 us or less | whole circuit | reset levels of the routed record | 2.054 / 1.353 | 1.866 / 1.502 | 2.340 / 1.589 | met |
| bias_ratio (project) | bias_ratio | 0.2375 to 0.2625 | bias and one slice | none, static | 0.2514 | 0.2517 | 0.2531 | met |
| gate_spread (project) | gate_spread_ns | 0.05 ns or less | switch block | rails with the flow's slews, 0 and +-0.2 ns of skew | 0.0304 | 0.0365 | 0.0308 | met |
| load_resistance (loads) | load_ohm, OUTP and OUTN | 140 to 360 ohm | drawn loads | none, 0.5 mA in each output | 250.2 | 271.6 | 229.1 | met |
| diode_cascode_margin (project) | diode_cascode_margin_mv | 50 mV or more | whole circuit | none, static rails | 235 | 374 | 79.2 | met |
| pair_mismatch (project) | pair_mismatch_pct, 12 seeds | 6.4 % or less | cells | none, static rails | 1.99 | | | met |
| even_order, even_order_corners (project) | even_order_dbc, worst of 12 seeds | -50 dBc or lower | model | routed record, no switch timing | -69.5 | -67.9 | -71.1 | met |
| model_agreement | fundamental_error_db | 0.5 dB or less at tt | model and whole circuit | routed record in both | 0.0119 | | | met |
| model_spur (stretch) | spur_dbc at 1 MHz and 551 kHz | -70 dBc or lower | model | routed record | -82.6 | -83.1 | -82.5 | met |
| logic_bench, logic_reset | mismatches, unknown_outputs | 0 | logic | RTL, no delay | 0, 0 | | | met |
| flow_setup_slack, flow_hold_slack | setup_slack_ns, hold_slack_ns | 0 ns or more | logic, routed | STA, 5 % derate | 1.1198, 0.1826 | | | met |
| flow_violations | route_violations, slice block and top level | 0 | logic, routed | | 0 | | | met |
| slice_skew (project) | slice_skew_ns | 0.04 ns or less | logic, routed | STA | 0.0195 | | | met |
| output_spread (project) | output_spread_ns | 0.05 ns or less | logic, routed | STA | 0.269 | | | missed, pending |

The flow times its own slow and fast Liberty corners and reports once, so its rows stand in the tt column. The tone is measured against the nominal full scale, 1 mA at high range and 0.25 mA at low range, so a wrong absolute current shows in the function rows. The spur figure is the largest residual against the ideal product over every bin from DC to 20 MHz, with both clock-path delays measured in the record and only the gain fitted. The ideal's clock edges follow from the clock sources' definition in the deck, and the record's own clocks only have to agree with them within a time step.

Every register of the slice logic now resets into the decoded first state of both counters, so every pair steers its weight from reset, and every bench starts there (design review, finding E2). From that start, with the three blocks drawn, every spur row is met at every corner. The margins are 13.5, 13.7 and 17.8 dB for spur_high at tt, slow_cold and fast_hot, 13.6, 13.2 and 16.1 dB for spur_low, and 17.0 dB at the crossing. The worst are 13.5 dB for spur_high (tt) and 13.2 dB for spur_low (slow_cold). With only the slice drawn, on commit ea629f1, spur_high read -70.5, -70.3 and -71.0 dBc and spur_low -64.5, -62.9 and -64.4 dBc, so the drawn switch blocks and loads cost up to 2 dB at high range. The sentences below on where the largest residual lies describe that earlier run. At high range the largest residual lies at 2.375 MHz at tt, at 6.75 MHz, the third harmonic (3, -3) of the difference tone, at slow_cold and at DC at fast_hot. At low range it lies on lines of the ideal, F2 at 2.75 MHz at tt and the (3, 1) line at 17.75 MHz at slow_cold, and at DC at fast_hot. The tran's own error at reltol 1.5e-3 reads up to -70.3 dBc at high range and -63.4 dBc at low range in the floor run, so at low range the figures hold part of it. The sign-off run before these changes, on commit 0f1bb7a, read spur_high -61.4, -63.3 and -69.1 dBc with clock edges misread from the record's time points (finding E1) and rails started at the levels of their first edges. Before the rails, a falling output of the logic arrived up to 0.11 ns after a rising one at the slow corner, which lengthened every high bit and read -49.3 dBc at DC at slow_cold in the model with the routed netlist (design review, finding T1). Each transition is now one rising and one falling rail, and the drivers bench shows that 0.2 ns of skew between the rails moves the mean steer by 7 ps at most (rising_skew_gain from -0.035 to 0.011) and a single steer by up to 11.7 ps at slow_cold. output_spread still misses 0.05 ns and stands in signoff/pending, and slice_skew_ns, the spread between the copies, carries the logic's timing budget. range_ratio sits 1.5 % above 0.25 at fast_hot. The slice cascodes see more drain voltage than the reference's diode-connected cascode, and their drain-induced barrier lowering lifts the slice unit drains at ff, 105 C, low range, as the design failure note "Short cascodes shift the slice drains" explains. The row's 5 % window holds, and the plan's aim of 1 % stays open in signoff/pending.

The planted faults are all caught. The bias-block fault (RANGE adds two copies instead of three) fails bias_ratio, a static bench of two operating points, since range_ratio would rerun the whole circuit at every corner. The switch-block fault (W3's OUTP drain tied to OUTN) fails pair_mismatch in the cells bench, without the evenorder bench's record and model. The logic fault (MODE no longer reverses counter B) fails logic_bench, and the layout faults of signoff/edemix_slice.toml, signoff/edemix_switch.toml and signoff/edemix_load.toml each fail LVS. The switch-block fault changes the schematic and the drawing alike, since the whole circuit simulates the block as its extraction.

![Spectrum at tt](doc/spectrum_tt.png)

The spectrum at tt comes from the tran run of the sign-off named above (whole circuit, extracted slice, routed record), plotted by gnuplot through tools/spectrum_plot.gp. The tran bench keeps the spectrum table in its run folder, and `make datasheet-plots` draws this plot from the table of a sign-off run, after checking that its largest residual is the run's spur_high at tt, and names the run at the foot of the plot. In sum mode the largest residual is the difference tone's own bin, -72.7 dBc at 2.25 MHz, which sum_residual judges, and every other bin reads -73.3 dBc or lower.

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

| Block | File | Drawn | Content |
| --- | --- | --- | --- |
| Bias mirror | circuit/edemix_bias.spice | no, schematic | 100 uA into a stack of two diode-connected devices of 55 units, the cascode above the unit, so VBC is the top of the stack. Three copies are switched in at low range, at their gates and through a transmission gate in their drain |
| Phase slice | circuit/edemix_slice.spice | yes, extracted | Two sets of four cascoded weights of 1, 6, 10 and 38 units, one kit device a weight with m equal to its count (generated) |
| Phase slice layout | layout/edemix_slice.tcl | the drawing | The drawn slice, see Layout |
| Switches | circuit/edemix_switch.spice | yes, extracted | Eight differential NMOS pairs. Each gate of a pair is driven from its own rail, T or C, through the same two stages, an inverter on VDDD and a last stage on VDDA, and every gate carries 114 units of gate, its pair's own and dummies to VSS, each dummy drawn as 23 fingers of the same gate area |
| Switch block layout | layout/edemix_switch.tcl | the drawing | The drawn switch block, see Layout |
| Loads | circuit/edemix_load.spice | yes, extracted | Two 250 ohm rppd loads to VDDA, each two halves of 125 ohm in series, with VSS for the guard ring and the resistors' bulk |
| Load layout | layout/edemix_load.tcl | the drawing | The drawn loads, see Layout |
| Core | circuit/edemix_core.spice | no, netlist of the blocks | Bias, five slices, five switch blocks, loads, a MIM capacitor on VBN and on VBC at each slice, the estimated resistance of the VSS, VBN and VBC star and the estimated wires between blocks |
| Logic | rtl/edemix_logic.sv | routed by the flow | Two self-correcting Johnson counters, their level decoders and the MODE selection, feeding five copies of the slice block |
| Slice block of the logic | rtl/edemix_slice_logic.sv | routed by the flow | The eight bits of one slice: the decoded level of every tap registered on its own clock, and two identical networks of kit cells a bit, one for the true rail T and one for the complement rail C (rtl/edemix_network.svh, generated) |

The unit source is 5 um by 10 um (50 um2) and its cascode 0.5 um by 0.3 um a unit. The reference's own cascode is diode-connected, so it keeps its drain 50 mV or more above its saturation voltage at every corner and range by its size alone, and VBC needs no branch that could fail to start. The logic drives the switch blocks directly, with no buffer between, so whatever drives the switch drivers is part of the IP and the flow loads each rail with the driver's measured input. Every weight sees the same chain and the same gate load from the rail on, so all pairs of a block steer together. The first stage pulls down fast and up slowly, and the last stage pulls up faster than down, so the rising gate of a pair starts first and the falling one follows with a matched slope. The pair then crosses above mid-swing, and a skew between T and C moves the crossing little. The last stage takes its high level from VDDA, so a pair stays saturated whatever VDDD is.

## Logic and flow

Each counter registers, on its own clock, the decoded level of every tap of its next state, in four predicate registers a rail. MODE chooses counter B's phase order before those registers, in every slice. Each steering bit leaves the logic as two rails, T and its complement C, and each rail is formed from its own eight registers through the same four kit cells, two sg13g2_a22oi_1, one sg13g2_nand2_1 and one sg13g2_buf_2, which synthesis and the flow keep as they are. Since NOT V(a, b) = W(-a, b) for the codes, the complement of a V bit is the W network with counter A's levels mirrored, and the other way round. tools/logic_network.tcl writes the predicates of both rails from the code table into rtl/edemix_network.svh (`make network`, which `make stimulus` also runs). It searches the covers, the product order and the gate grouping of the complement so that a register change reaches the same gate pin in both rails, and it reaches that for 120 of the 208 register changes that toggle a bit.

Every register of both networks is the same kit cell, sg13g2_sdfbbp_1, the kit's one flip-flop with both a set and a reset pin, with its scan input off. While RST_N is low, each register is set or reset to its predicate of the decoded first state, the state that both counters leave reset in, so every bit has complementary rails from reset and every pair steers its weight before the first clock edge. The first state's level differs between slices, and between the modes for counter B, so the top level decodes it into one active-low START line a level for each counter and slice, and the block's own gates set a register when its predicate holds the low line's level and reset it otherwise. A reset that left both rails low, as the logic had before, turned every pair off and kicked VBN and VBC by about 55 mV when the rails became valid (design review, finding E2).

The eight bits of one slice, with their predicate decoding, their 128 registers and both rails, form one block, edemix_slice_logic (rtl/edemix_slice_logic.sv). Only the levels at its inputs differ between slices. The top level (rtl/edemix_logic.sv) holds the two counters, the level decoders and the MODE selection, and places five named copies of the block, slice_0 to slice_4.

| Port of edemix_slice_logic | Direction | Function |
| --- | --- | --- |
| CK1, CK2 | in | Clocks of the A and B registers |
| START_A_N, START_B_N | in | One active-low line a level for counter A and for counter B after the MODE selection, low only for the slice's level of the first state while RST_N is low, +H in bit 0 and -H in bit 4 |
| LEVEL_A, LEVEL_B | in | One-hot levels of the slice's phase of counter A and of counter B after the MODE selection, +H in bit 0 and -H in bit 4 |
| T[7:0], C[7:0] | out | True and complement rails of the slice's eight steering bits |

`make flow` runs the kit's stock OpenROAD flow with sg13g2_stdcell twice into build/flow, with CORNERS = slow fast and a 5 % derate (flow/flow.tcl). It first hardens the slice block alone (flow/slice.mk), 140.16 um by 136.08 um, with its rails leaving at the bottom edge, each rail's output buffer fixed in the lowest row beside its pin and its NAND and AND-OR-invert gates in a column above it, the clock pins at the middle of the top edge, and its supply on TopMetal1 stripes. It then places that block's abstract five times in a row on the lower edge of the top level's core (flow/config.mk), at a pitch of 144 um, about the width of an analog phase slice, every copy in the same orientation, and puts each of the 80 rail pins straight below its copy's pin, so that every rail runs the same way. No buffer joins a port in either design. The top level's clock tree feeds each clock of the five copies from a root above the middle copy through two branch buffers, one for slice_0 to slice_2 and one for slice_3 and slice_4 with a dummy load, and the counters through a tree of their own. The flow loads every rail with 21.4 fF, the drawn switch block's rail input of 16.4 fF measured by the drivers bench on its extraction at tt, and 5 fF of wire from the logic.

After both runs, OpenROAD checks the network of every rail in the block and that each top-level rail is its copy's pin alone, and OpenSTA times the whole logic from both routed netlists, the top level's extraction and the block's extraction read once for each copy. It writes the arrival table of the 80 rails, their output slews, the slice skew table and one SDF a Liberty corner. Icarus takes no SDF interconnect delay across a module's port, so Yosys flattens both netlists into one routed netlist for the records, with the copies' cells named slice_0_ to slice_4_. The command bench flow runs the same script in its own run folder and prints setup_slack_ns, hold_slack_ns, route_violations (both designs), output_spread_ns, rail_skew_ns, the largest difference between the T and C arrivals of one transition, and slice_skew_ns.

slice_skew_ns is the logic's share of the bit timing budget. For every bit of a slice and every clock, the flow times each arc, from each of the rail's registers to its port, in all five copies. Every pair of a T arc and a C arc of the same clock with opposite edges is one way for the bit to switch, and its switching instant is the mean of the two latest arrivals. slice_skew_ns is the largest spread of that instant over the five copies, at the slow and the fast corner, without the derate. Within one copy the arcs of a bit still differ by up to 0.18 ns at the slow corner, because the two inputs of an AND-OR-invert gate differ, so output_spread_ns, which lumps the spread inside a slice with the spread between slices, misses its 0.05 ns and stands in signoff/pending. The model shows that a spread shared by all five slices costs nothing (see Slice skew).

![Routed logic](doc/edemix_logic_layout.png)

The picture shows the routed logic, 760.32 um by 219.24 um, with the five copies of the slice block framed and named. The counters, decoders and clock roots sit in the rows above the copies, and the rails leave each copy at its bottom edge. `make logic-png` renders it from build/flow with KLayout.

The logic bench (`make logic`, and the command bench logic) runs the RTL around the model in Icarus over a whole common period in both modes, with CK1 and CK2 edges as close together as the clocks allow, and checks both rails of every bit against the code table and every model current against its level. It also samples the rails once after each reset and before the first clock edges, which must read the code of the first state of both counters. The reset test fails on any unknown output after reset and on any bit whose two rails are equal, right after the reset and after every clock edge that follows.

## Logic record

The logic's inputs do not depend on the analog, so no bench co-simulates it. Every whole-circuit and model bench first runs the routed netlist from build/flow, flattened from the top level and the five copies of the slice block, in Icarus with the SDF of its corner's logic supply, over its whole record and with its own clocks, and writes every rail's edges (tools/logic_record.tcl and bench/logic_record.sv).

| VDDD of the corner | Liberty corner and SDF | Its temperature |
| --- | --- | --- |
| 1.08 V (slow_cold, spur_crossing's VDDA) | slow | 125 C |
| 1.2 V (tt) | typical | 25 C |
| 1.32 V (fast_hot, spur_crossing) | fast | -40 C |

The kit's cell library has no other views, so at slow_cold (-40 C) and fast_hot (105 C) the logic's delays come from the other end of the temperature range than the analog blocks', and the spur_crossing run at fast_hot with VDDD at 1.32 V takes the fast view.

Icarus 13 drops the kit's ifnone edge paths, and rounds every annotated delay to the kit's 10 ps precision. The record therefore compiles a copy of the kit's cell models, written into its run folder by tools/cell_models.tcl, with those paths made plain and 1 ps precision. Each recorded edge must then lie within the STA minimum and maximum of its rail, clock and direction at that corner, widened by 0.01 ns, after some clock edge in the 5 ns before it, or the record fails with the edges that do not. In the 8.5 us records of the sign-off run the least margin is 0.0113 ns at tt, 0.0194 ns at the slow corner and 0.0055 ns at the fast corner. Where a CK1 and a CK2 edge come closer than a rail's latest arrival, registers of both clocks can switch inputs of the same gate at once, and the gate then follows neither arc that STA times, so such an edge passes when it lies between the earliest minimum and the latest maximum of the two launches and is counted. The model records of 1 ms at 1 MHz and 551 kHz hold 3 such edges at slow_cold, 0.018 to 0.031 ns outside either window alone, and the 8.5 us records hold none.

The transient drives each rail as a behavioural source with a PWL table, each edge a linear ramp centred on its recorded time over the flow's 20 % to 80 % slew of that rail divided by 0.6. A voltage source would put a breakpoint at every one of some 27,000 corners, where ngspice restarts its step. In a trial on the earlier switch block, run outside CI, the tt transient at reltol 1e-3 took 785 s of transient time with voltage sources and 415 s with behavioural ones, and the floor run compares the behavioural rails with a reference that has every breakpoint (see Numerical floor).

Each record starts as the chip does. RST_N is low from time zero and is released 10 ns before the first clock edges, and every rail starts at the level that the reset gives it. The record fails when a rail is unknown at the reset's release or when the two rails of a bit are equal there.

The model benches play the same record into the model as switching instants, each at the mean of its T and C edges plus the drivers bench's rising_skew_gain times the rising rail's time less the falling rail's. A rail that moves and returns while the other stays is a glitch of the logic. The transient would take them as they are and the model leaves them out, and the record prints their count. The flat placement's record at tt held 15 of about 0.1 ns. The 8.5 us records of the sign-off run hold 2 each, the widest 0.126 ns at tt, 0.204 ns at slow_cold and 0.080 ns at fast_hot.

## Slice skew

The five phases cancel the F1 + F2 image only when each bit switches at the same delay after its clock edge in every slice. `make slice-sweep` measures in the model what a spread between slices costs. It characterises the blocks at slow_cold through the command bench model, runs the RTL with no delay on the record clocks, and places each bit change at its clock edge plus the mean of the T and C arrival midpoints of an arrival table (tools/slice_sweep.tcl). It then moves the switching instants in one of two ways and runs the model once for each step over one common period.

| Sweep | What moves |
| --- | --- |
| Flat placement's deviations | Each slice's deviation from the mean of the five slices, scaled by a factor, in the arrival table that the flow wrote when it placed the networks of all 80 rails as one design (tests/cases/flat_arrivals.txt) |
| Routed logic's deviations | The same in the routed logic's own arrival table in build/flow |
| Whole slices | Slices 0 and 3 as a whole, by an offset on top of the routed logic's own arrivals in build/flow. A copy of the slice block whose clock comes late moves this way. Two slices whose F1 + F2 images lie 72 degrees apart are the worst pair, since their images add to 1.62 times one slice's, 4.2 dB above one slice alone |

The spread is the largest spread over the slices of the switching instant of the same bit after the same clock and direction, as slice_skew_ns defines it. The figures below come from the model in the run of `make slice-sweep` on commit c561d08, at slow_cold with the slow Liberty arrivals of the slice block whose registers reset into the first state. The flat placement's table is the older logic's and reads as before.

| Sweep | Tones | Step | Spread (ns) | Largest residual (dBc) | Its bin (MHz) |
| --- | --- | --- | --- | --- | --- |
| Flat placement's deviations | 5 / 2.75 MHz | factor 0 | 0 | -93.9 | 6.75 |
| | | factor 0.5 | 0.0157 | -84.6 | 17.75 |
| | | factor 1 | 0.0315 | -78.9 | 17.75 |
| | | factor 2 | 0.0630 | -73.0 | 17.75 |
| | | factor 4 | 0.1259 | -67.1 | 17.75 |
| Routed logic's deviations | 5 / 2.75 MHz | factor 0 | 0 | -85.2 | 9.0 |
| | | factor 1 | 0.0196 | -79.3 | 7.75 |
| Whole slices | 5 / 2.75 MHz | no offset | 0.0196 | -79.3 | 7.75 |
| | | 0.02 ns | 0.0376 | -69.2 | 7.75 |
| | | 0.04 ns | 0.0576 | -63.7 | 7.75 |
| | | 0.08 ns | 0.0976 | -57.9 | 7.75 |
| Whole slices | 1 MHz / 551 kHz | no offset | 0.0196 | -87.4 | 5.959 |
| | | 0.02 ns | 0.0376 | -83.2 | 1.551 |
| | | 0.04 ns | 0.0576 | -77.7 | 1.551 |
| | | 0.08 ns | 0.0976 | -71.8 | 1.551 |

The bound of 0.04 ns on slice_skew_ns follows from the whole-slice curves, since whole slices are what the copies of one hardened block can differ by. Between its neighbouring points the curve at 5 and 2.75 MHz reads about -68.5 dBc at a spread of 0.04 ns, 13.5 dB under the -55 dBc of spur_high, and the curve at 1 MHz and 551 kHz about -82.5 dBc, 12.5 dB under the -70 dBc of model_spur. The bound therefore keeps the image that the logic leaves 10 dB or more under both rows, whichever slices it moves. A spread over the bits, as the flat placement had, costs less at the same spread, about -77 dBc at 0.04 ns. With no offset, the routed logic's own arrivals spread 0.0196 ns by this measure, in the model's midpoint form of the arrival table, and read -79.3 dBc at 5 and 2.75 MHz, on the F1 + F2 image, and -87.4 dBc at 1 MHz and 551 kHz.

The spread inside a slice costs less. With every slice set to the mean of the five, the routed logic's table reads -85.2 dBc, at 9 MHz, the fourth harmonic (4, -4) of the difference tone. The spread between the eight bits of one slice, which all five copies share, leaves no image between the phases, but it distorts the output of every slice alike, and the harmonics of the wanted tone are products that the five phases do not cancel. The slice block with registers that reset to zero read -76.6 dBc in the same way, at 6.75 MHz, and the flat placement's table, whose means over five differently placed slices spread less between the bits, reads -93.9 dBc. The spread inside the block comes from the two inputs of its AND-OR-invert gates, from the rise and fall of its registers and from its own clock tree, and output_spread_ns, which stands in signoff/pending, measures it.

The design review of the plan read -58.7 dBc from the flat placement's arrivals at slow_cold, and a spread of 0.167 ns. That spread is the widest window of one rail over the slices, from the earliest minimum to the latest maximum arrival, where slice_skew_ns and this sweep take the mean of the two rails of a transition, which spreads 0.0315 ns in the same table. The model here, with both rails and today's cells and drivers, reads -78.9 dBc for that table, so the review's figures are not reproduced.

![Model residual against slice spread](doc/slice_skew_model.png)

## Model

model/edemix_model.sv is a real-number model of the DAC. Each of the 40 bits steers its weight current to OUTP or OUTN after its own delay, across its own edge, and the current flows into the two loads with the next stage's capacitance, less the share of the sources' output conductance. It reads its parameters from a file written by tools/model_parameters.tcl from the cells bench (the 80 weight currents, the load and the output conductance) and the drivers bench (the steering delay and edge of each bit after rails with no skew, and the skew gain) at the same corner. The bits come from the routed logic's record at the corner (see Logic record). tools/model_spectrum.tcl runs it once with its parameters and once ideal, with exact weights, every bit at the mean delay and moved by the RTL at the mean STA arrival of its clock, and takes the residual of the two through the same interval averaging and FFT as the transistor figures, so no fit enters.

    make modelspec F1=1e6 F2=551e3

characterises the blocks at tt through the command bench model, records the routed logic at F1 and F2, runs the model over the common period with 2^18 intervals, and prints the bin table with present and absent lines, tone_dbfs, spur_dbc and even_order_dbc.

| Bench | Blocks characterised | Figures |
| --- | --- | --- |
| evenorder | cells bench with mismatch at 12 seeds and the routed logic's record, without the drivers bench | even_order_dbc (DC included as the (0, 0) product), mismatch_spur_dbc, at 1 MHz and 551 kHz |
| model | cells and drivers benches and the routed logic's record | model_tone_dbfs, spur_dbc for the stretch row model_spur, at 1 MHz and 551 kHz |
| agreement | cells and drivers benches, the routed logic's record, and a 4.5 us whole-circuit tran on the extracted slice with its own record | fundamental_error_db between the two tones at 5 MHz and 2.75 MHz |

The evenorder bench leaves out the drivers bench, whose steer delays are the same for every seed, because it would run 36 times in every sign-off.

tests/model_test.tcl checks that matched cells give even-order products at -100 dBc or lower, that one W3 weight 1 % low gives the even-order products of a direct calculation within 0.5 dB, that a 0.3 ns skew on one slice reads within 1 dB of the same skew on the ideal slices, and that a record cut short, garbled or made for another window fails.

## Layout

The phase slice, the switch block and the loads are drawn, each by a short Magic script from the kit's generators with the shared helpers of layout/draw.tcl. The bias mirror is still a schematic, and the core is a netlist of the blocks with the estimated star resistance and the estimated wires between blocks. Each drawn block has a configuration of kind analog that runs DRC, LVS, the extraction, a planted layout fault and one row on that block alone, and signoff/edemix.toml simulates all three as their extractions. `make layout-png` renders the three pictures below with KLayout.

| Block | Script | Size | Extraction | Configuration and row | Layout fault |
| --- | --- | --- | --- | --- | --- |
| Phase slice | layout/edemix_slice.tcl | 138.5 um by 95.7 um | 16 devices, 164 capacitors, 4,356 fF | signoff/edemix_slice.toml, weight_ratio | one W3 unit wired to the V3 cascode |
| Switch block | layout/edemix_switch.tcl | 143.0 um by 65.0 um | 96 devices, 374 capacitors, 1,032 fF | signoff/edemix_switch.toml, gate_spread | the first P finger of W3 on the GN7 track |
| Loads | layout/edemix_load.tcl | 31.9 um by 11.2 um | 4 devices, 14 capacitors, 17 fF | signoff/edemix_load.toml, load_resistance | the output half of the OUTP load on the OUTN track |

`make extract`, `make extract-switch` and `make extract-load` extract each block with capacitance only (layout/extract.tcl). The script reads a flat copy of the drawing without the generated devices' own labels (layout/flatten.py), merges the parallel fingers into one device a weight with the sum of their junctions, keeps the schematic's device names and order, and folds floating poly dummies into the capacitance between their neighbours. signoff's own extraction keeps every unit and finger apart, 220 devices a slice and about 780 a switch block, which would multiply every transient, so each configuration names the merged netlist as the block's extraction.

### Phase slice

The slice places the units of sets V and W so that each matched V/W pair of a weight sits on a common centroid, with the cascodes in a row below the array, a ring of edge dummies of poly alone (so that the extraction finds no device in them), a guard ring with substrate ties between the unit rows, and every port labelled on metal.

![Phase slice layout](doc/edemix_slice_layout.png)

### Switch block

The switch block has one row a weight, V rows from the bottom and W rows mirrored above them, so that each weight and its partner lie at the same distance from the substrate tie in the middle. In each row the pair sits in the middle as one diffusion of 2 x count fingers, P N N P repeated, so each P finger shares its tail contact with an N finger and the 6, 10 and 38-unit pairs each share one centroid. The T chain (inverter on VDDD, last stage on VDDA) sits to the right with GP's dummy, the C chain mirrors it to the left with GN's dummy, and each p-device column has its own n-well with a tie ring on its supply. Every weight's gate track spans the grid of the largest pair, and where a smaller pair has no finger, a gate of poly alone with the generator's contact head stands in, so the extracted gates of all eight weights carry 33 to 36 fF of wire each. OUTP and OUTN leave on Metal4 at the bottom edge, V tails at the bottom and W tails at the top, T rails on the right and C rails on the left.

![Switch block layout](doc/edemix_switch_layout.png)

### Loads

Each 250 ohm load is two rppd halves of 125 ohm in series, and the four halves sit in one row in the order OUTP, OUTN, OUTN, OUTP between two shorted dummies, so both loads share one centroid. A p+ guard ring is the block's substrate tie and its VSS. The row load_resistance holds each load within 140 to 360 ohm at every corner with the kit's resistor corners. 360 ohm is the plan's 0.28 V at full scale with its 80 mV of headroom left, where the output pole with 1 pF is still at 442 MHz, above 300 MHz. No budget asks for a least swing, so the window is symmetric about 250 ohm.

![Loads layout](doc/edemix_load_layout.png)

## Mismatch

The unit budget is 1 % sigma of current. From the kit's mismatch coefficients and the gm/Id of the 5 um by 10 um unit in operating points of the schematic bias block and one slice, run outside CI, sigma(I)/I is about 0.66 % at tt and high range, but 1.05 % at tt and 1.30 % at ss, -40 C at low range, so the unit does not meet 1 % at every corner of the low range. The larger unit that would was not taken, because the ideal-DAC calculation from the cells bench's own currents shows the spurs in reach.

The cells bench draws mismatch for each slice on its own (fixed seeds), steers each of the 40 weights alone to OUTP and prints all 80 weight currents. tools/mismatch_spur.tcl builds the output of an ideal DAC with those currents over the common period at 5 and 2.75 MHz and reports its largest residual against the ideal product, as in the spur rows. The runs below were made outside CI on commit 6e01af4 with `signoff sim -j 3 signoff/edemix.toml cells --corner C --at range_high=0 --samples 12 --out DIR` and `tclsh tools/mismatch_spur.tcl DIR/spec/cells/*/run.log`, on the extracted slice with the other blocks as schematics. The median is the mean of the sixth and seventh of the 12 seeds. The sign-off's pair_mismatch row in Results reads the same bench at high range.

| Corner, low range | Worst seed | Median seed | pair_mismatch_pct, largest |
| --- | --- | --- | --- |
| tt | -62.4 dBc | -65.0 dBc | 3.34 % |
| slow_cold | -60.6 dBc | -63.6 dBc | 4.08 % |
| fast_hot | -64.1 dBc | -66.9 dBc | 2.77 % |

Every seed stays at -60.6 dBc or lower at low range, 10.6 dB under the spur_low limit of -50 dBc at slow_cold, the worst corner, and the largest pair difference stays under the 6.4 % of pair_mismatch at every corner. The largest residual of 9 seeds of 12 at tt and of 10 at slow_cold and fast_hot is at 7.75 MHz, F1 + F2. No figure moved against its limit since the table made before the switch block took its two rails, which read -56.7, -55.6 and -57.5 dBc for the worst seed. The switch block's devices changed since then, so the same seeds draw other values, and the medians moved by 0.3 to 1.9 dB.

## Numerical floor

`make floor` runs the tt tran at both ranges with a fine reference setting and with each candidate setting, and prints the largest bin of the difference between each candidate's record and the reference's, against a bar 10 dB under the spur limit of that range. The reference runs at reltol 1e-4 and trtol 1 with every rail a voltage source, so that every rail corner is a breakpoint. The candidates run at trtol 7 with behavioural rails, which set no breakpoints. The table comes from one run outside CI on commit c561d08, on the extracted slice and the routed logic whose registers reset into the first state, with the spectrum tool that computes its clock edges from the sources' definition. The transient times are ngspice's own, with other runs sharing the machine.

| Setting | Range | Transient time | Time points | Largest difference from the reference | Bar | spur_dbc of the run | Clock-path delays, CK1 / CK2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| reltol 1e-4, trtol 1, rail breakpoints (reference) | high | 2,523 s | 297,449 | | | -76.7 dBc | 2.134 / 2.109 ns |
| reltol 1e-4, trtol 1, rail breakpoints (reference) | low | 2,487 s | 287,522 | | | -68.5 dBc | 2.723 / 2.696 ns |
| reltol 1e-3, trtol 7 | high | 461 s | 43,248 | -79.8 dBc at 12.75 MHz | -65 dBc | -77.6 dBc | 2.163 / 2.137 ns |
| reltol 1e-3, trtol 7 | low | 482 s | 42,639 | -70.6 dBc at 2.75 MHz | -60 dBc | -67.9 dBc | 2.743 / 2.711 ns |
| reltol 1.5e-3, trtol 7 (sign-off) | high | 341 s | 33,285 | -70.3 dBc at 7.25 MHz | -65 dBc | -70.5 dBc | 2.164 / 2.138 ns |
| reltol 1.5e-3, trtol 7 (sign-off) | low | 355 s | 32,920 | -63.4 dBc at 2.75 MHz | -60 dBc | -64.5 dBc | 2.734 / 2.707 ns |
| reltol 2e-3, trtol 7 | high | 292 s | 29,535 | -63.3 dBc at 2.75 MHz | -65 dBc | -63.9 dBc | 2.152 / 2.104 ns |
| reltol 2e-3, trtol 7 | low | 270 s | 28,927 | -59.7 dBc at 2.75 MHz | -60 dBc | -60.5 dBc | 2.731 / 2.666 ns |

The tran bench takes reltol 1.5e-3, the fastest setting whose floor stays under both bars, 15.3 dB under the spur_high limit and 13.4 dB under the spur_low limit. reltol 2e-3, which the earlier logic could take, now misses both bars at 2.75 MHz, the F2 line, where its records differ from one common period to the next. With the edges computed from the clock sources, the sign-off setting's spur figures lie close to the reference's.

| Range | Reference (reltol 1e-4) | Sign-off setting (reltol 1.5e-3) | Difference |
| --- | --- | --- | --- |
| high | -76.7 dBc | -70.5 dBc | 6.2 dB |
| low | -68.5 dBc | -64.5 dBc | 4.0 dB |

What remains between the two is the sign-off setting's own error, which the floor column bounds, on the safe side at both ranges. The measured clock-path delays differ by 3 to 30 ps between the settings, and a delay of the ideal moves each of its lines only in phase, so they no longer explain the spread.

## Supply and passive crossings

The crossings below were run once outside CI on commit 6e01af4, with the switch block driven from its two rails. Each crossing was run with `signoff sim -j 3`, each block with its shortest bench: the drivers bench for the switch block and the dc bench for the bias, slices and loads. The passives against the transistors run on bench/crossings/passives.toml, which adds the two corners to the project for `signoff sim` and is not a sign-off configuration. The whole circuit runs at the crossing of the spur_crossing row in every sign-off, where it reads -67.4 dBc with the fast SDF in the sign-off run named under Results. All figures are on the extracted slice, with the other blocks as schematics, and they predate the drawn switch block, whose gate spread at these crossings has not been run.

| Crossing | VDDA | VDDD | level_error_pct, high / low | slice_gain_spread_pct, high | diode_cascode_margin_mv, high / low | Full-scale ratio | gate_spread_ns | cascode_margin_mv |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, 105 C | 1.08 V | 1.08 V | 0.0209 / 0.0158 | 0.0041 | 153 / 79 | 0.2533 | 0.0224 | 197 |
| ss, -40 C | 1.32 V | 1.32 V | 0.0184 / 0.0152 | 0.0031 | 422 / 374 | 0.2515 | 0.0174 | 134 |
| ss, -40 C | 1.08 V | 1.32 V | 0.0187 / 0.0151 | 0.0036 | 422 / 374 | 0.2519 | 0.0463 | -120 |
| ss, -40 C | 1.32 V | 1.08 V | 0.0184 / 0.0153 | 0.0030 | 422 / 374 | 0.2515 | 0.0196 | 186 |
| ff, 105 C | 1.32 V | 1.08 V | 0.0197 / 0.0158 | 0.0036 | 153 / 79 | 0.2534 | 0.0365 | 447 |
| ff, 105 C | 1.08 V | 1.32 V | 0.0209 / 0.0158 | 0.0042 | 153 / 79 | 0.2533 | 0.0213 | 152 |
| ss, -40 C, res and cap bcs | 1.08 V | 1.08 V | 0.0180 / 0.0151 | 0.0029 | 422 / 374 | 0.2519 | 0.0209 | -84.7 |
| ff, 105 C, res and cap wcs | 1.32 V | 1.32 V | 0.0224 / 0.0160 | 0.0049 | 153 / 79 | 0.2534 | 0.0283 | 409 |

The full-scale ratio is the dc bench's full scale at low range over that at high range, a static stand-in for range_ratio. The gate spread and the cascode margin come from the drivers bench. The cascode margin is the least drain-source voltage over the saturation voltage of the slice's 38-unit cascodes through the tail dip of a transition, with 0 and +-0.2 ns of skew between the rails, and a negative margin is the depth into triode (see the datasheet's section Switch drivers). The mean steering delay after rising bits and after falling bits differs by less than 0.1 ps at every crossing, since every transition is one rising and one falling rail.

At VDDA 1.32 V with VDDD 1.08 V the last driver stage sees a gate-high level 0.24 V under its source, and at fast_hot its PMOS leak adds 11.3 uA of static current a switch block on VDDA, against 1.0 uA with both supplies at 1.32 V, while the off gates stay within 4.1 mV of VSS.

Every block keeps its rows at every crossing, but the gate spread moved against its limit since the earlier switch block. It rose at six of the eight crossings, from 0.0091, 0.0211, 0.0076, 0.0189, 0.0152 and 0.0191 ns in the order of the table, and fell at the two ff, 105 C crossings with VDDA at 1.08 V, from 0.0249 and 0.0305 ns. At ss, -40 C with VDDA 1.08 V and VDDD 1.32 V it reads 0.0463 ns against 0.05 ns. There the steers spread 0.0107 ns with no skew, and 0.2 ns of skew moves a steer by up to 22 ps (rising_skew_gain -0.093). The bench takes the rails' slews from VDDD, so that crossing pairs ss devices with the fast corner's slews. The level errors rose by 0.0003 % of full scale at most and stay under 0.023 % against 0.1 %, and the diode cascode margin and the full-scale ratio read as before. The closest to its limit is now that gate spread, 3.7 ps under 0.05 ns, ahead of the diode cascode margin of 79 mV against 50 mV at ff, 105 C and low range, which no supply moves. The same ss crossing takes the 38-unit cascodes 120 mV into triode through the dip, against 85 mV at slow_cold, and no row judges that margin. The whole circuit runs only at the crossing of the spur_crossing row, not at this one.

## Run time

| Quantity | Budget | Measured | Run |
| --- | --- | --- | --- |
| CPU time of one tt tran, extracted slice, 8.5 us, one thread | 10 min | 4.9 min (294 s user, 1 s system), of which 286 s in ngspice's transient at reltol 1.5e-3 and 3 s for the logic record | `signoff sim signoff/edemix.toml tran --corner tt --at range_high=1 --at sum_mode=0 --at vdd=1.2 --at vddd=1.2` under /usr/bin/time on the tree of commit ea629f1, nothing else running |
| CPU time of one tt tran, extracted slice, switch blocks and loads, one thread | 10 min | 5.1 min (308 s user, 1.2 s system), of which 299 s in ngspice's transient at reltol 1.5e-3, spur_dbc -68.49 dBc as in the sign-off | the same command under /usr/bin/time on the tree of commit 57c8f86, nothing else running |
| Devices in that run | | 588 kit devices (411 sg13_lv_nmos, 164 sg13_lv_pmos, 3 rppd, 10 MIM), 952 linear capacitors, 80 behavioural rail sources, no XSPICE element | counted from the deck as run on commit 7e89a8c, and the analog netlist has not changed since |
| Wall time of the whole CI | 60 min on 8 cores | 21.4 min (1,282 s), of which 14.7 min for the rows of signoff/edemix.toml and 2.6 min for its three planted faults | .ci/run under /usr/bin/time on a clean clone of commit ea629f1 with ../shared beside it and an empty HOME, 8 cores, at most eight sign-off runs at once, nothing else running |
| CPU time of the whole CI | 200 min | 122.5 min of user time (7,348 s), and 1.5 min of system time | the same run |
| Both again | 60 min and 200 min | 23.4 min (1,402 s) and 131.8 min of user time (7,907 s), 1.8 min of system time, with every sign-off figure the same | the same on commit a038b13, which reads the decks' printed figures through one helper |
| Both with the switch blocks and the loads drawn | 60 min and 200 min | 24.2 min (1,455 s) and 133.4 min of user time (8,006 s), 1.7 min of system time, green, with SIGNOFF PASS for edemix_slice, edemix_switch and edemix_load and SIGNOFF OPEN for edemix (only output_spread open) | .ci/run under /usr/bin/time on a clean clone of commit 57c8f86 with ../shared beside it and an empty HOME, 8 cores, nothing else running |

No 2-core machine was tried. Spread over two cores, 122.5 CPU minutes come to about 61 min, within the 120 min that such a machine has, before any loss to the flow's and the tests' serial steps. The logic flow runs two designs and takes about 4 min of wall time, twice in CI (`make flow` and the flow bench), and each record of the flattened routed netlist takes about 3 s in Icarus. The tran bench's reltol of 1.5e-3 costs about 50 s a run more than the 2e-3 that the earlier logic took, and the startup bench adds six short runs.

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, Icarus Verilog 13, Tcl 8.6 with tcllib, Magic, Netgen, KLayout, gnuplot, OpenROAD and Yosys with OpenROAD-flow-scripts under $FLOW_HOME, and the project's sign-off tool `signoff`. Sign-off is a tool that this project needs: `signoff run signoff/edemix.toml` judges every row of the specification, `signoff run signoff/edemix_slice.toml` the drawn slice, and only a last line of SIGNOFF PASS is signed off. .ci/run installs the Debian packages and checks for the rest.

You run the whole circuit once, difference mode at high range, and take its spectrum with

    make tran F1=5e6 F2=2.75e6

which first draws and extracts the slice and runs the logic flow where their results are missing or older than their sources, then records the routed logic at the corner and runs the transient on its edges. It prints every bin from DC to 20 MHz with its measured, ideal and residual level, whether the ideal holds a line there, and every (k, m) up to order 20 that falls in the bin. It then prints spur_dbc, tone_dbfs and analog_power_mw and plots the spectrum with gnuplot into build/make/spectrum_tt.png, with the run folder named at its foot. The plot in doc comes from a sign-off run through `make datasheet-plots`. `CORNER=slow_cold` or `fast_hot` runs another corner. You run the tests of the weight search, the spectrum, range and mismatch tools, the logic, the model, the flow bench's report reader, the logic record and the slice sweep with

    make test

| Target | What it does |
| --- | --- |
| make weights | Reruns the weight search and rewrites rtl/edemix_codes.svh and circuit/edemix_slice.spice |
| make stimulus | Rewrites the dc bench's bit sources, bench/dc_bits.spice, and the logic's steering network |
| make dc | Prints every level of the DAC against its ideal value at both ranges |
| make startup | Ramps the supplies and the reference from zero with RST_N low and prints the start-up time at both ranges |
| make range | Runs the range step |
| make cells | Runs the cells bench at 12 seeds (RANGE=0 or 1) and the ideal-DAC spur of each seed |
| make drivers | Prints the gate spread of one switch block and the least margin of the slice's 38-unit cascodes through the tail dip |
| make floor | Runs the numerical floor, eight tt transients, outside CI |
| make layout extract | Draws the slice and extracts it with one device a weight |
| make layout-png | Renders the slice picture with KLayout |
| make network | Rewrites the logic's steering network, rtl/edemix_network.svh, from the code table |
| make logic | Runs the self-checking logic bench and the reset test in Icarus |
| make flow | Hardens the slice block, places it five times with the OpenROAD flow into build/flow, and writes the routed netlist, the SDF files, the arrival table, the rails' slews and the slice skew table |
| make flow-bench | Runs the flow and prints its slack, violations, output spread, rail skew and slice skew |
| make logic-png | Renders the routed logic with its five slice blocks marked |
| make slice-sweep | Characterises the blocks at slow_cold and runs the model with the slice-to-slice spread swept, outside CI |
| make modelspec | Characterises the blocks at CORNER and prints the model's spectrum at F1 and F2 |
| make noise | Runs the noise estimate at both ranges |
| make datasheet-plots | Draws the datasheet's plots and the spectrum at tt from a sign-off run (SIGNOFF_RUN, RUN_NAME) |
