Design failures
===============

Each note gives a failure met while the design was built, its cause and its fix.

Logic
-----

Code table rejected by Icarus
   Icarus 13 stopped on the unit counts of the code table, written as an unpacked array parameter, with "unpacked array parameters are not supported yet". The weight search now writes the counts as four scalar parameters.

LUT hid unknown inputs
   The LUT was written with ``if`` in ``always_comb``, which takes the else branch on an unknown select, so the outputs were known before reset and a missing reset went unseen. The LUT is now made of continuous conditional assignments, and the reset test checks that the outputs start unknown.

Counters stayed unknown in the code test
   A reset held low from time zero by a variable initialiser gives no falling edge, so the asynchronous reset never fired. The test now drives RST_N from 1 to 0 after time zero.

Slow self-correction
   A single correcting feedback term took up to 10 clocks to bring an illegal Johnson state into the cycle. Two terms, at stages 2 and 4, bring every illegal state into the cycle within 4 clocks.

Logic outputs spread over 0.37 ns
   The registered logic forms every bit through the same two AND-OR-invert gates, NAND and buffer, yet the flow's arrival table spreads the 40 outputs over 0.37 ns at the slow corner. Within one bit the two inputs of the AND-OR-invert gate differ by up to 0.18 ns and rising and falling edges by 0.11 ns, which no placement removes. A wider die, drivers fixed evenly in the lowest row beside their pins and a finer clock tree left the spread between 0.37 and 0.39 ns, so output_spread stays open.

Logic edges offset the output
   With the flow's arrivals the model read its largest residual at DC, -51.9 dBc at slow_cold at 5 MHz and 2.75 MHz, against -74.2 dBc without them. The logic's falling outputs arrived up to 0.11 ns after its rising ones at the slow corner, so every high bit was long by that much at each of its pulses and the mean steered current drifted towards OUTP. Each bit now leaves the logic as a true and a complement rail from two mirrored networks of the same cells, and each gate of a pair is driven from its own rail, so every transition is one rising and one falling rail.

Icarus dropped the kit's ifnone paths
   Icarus 13 reports "sorry: ifnone with an edge-sensitive path is not supported" for 68 paths of the kit's cell models and leaves those arcs without delay, so the SDF's unconditional IOPATH has nothing to annotate. The flow's own check read a first edge at 0.974 ns against an earliest STA arrival of 1.035 ns. tools/cell_models.tcl writes a copy of the models with the keyword removed into each run folder, and every recorded edge is held to its STA window.

Kit time precision rounded the delays
   The kit's cell models run at 10 ps precision, and Icarus rounds every annotated delay to it, which is a fifth of the gate spread budget. The run-folder copy of the models runs at 1 ps.

Rails far from their drivers
   The placer put some rails' NAND gate far from the output driver fixed beside its pin. C17 carried 25.8 fF of wire against 5.2 fF on T17, and the T and C rails of one bit arrived up to 0.333 ns apart at the slow corner. The flow now fixes each rail's NAND gate and its two AND-OR-invert gates in a column above its driver, which brings the rail skew to 0.113 ns and output_spread_ns from 0.454 to 0.216 ns.

Kit cell delays in Icarus
   Icarus reads the kit cells' specify blocks only with -gspecify, and the wire delays of the SDF only with -ginterconnect. It also reports the voltage and temperature lines of the SDF header, which hold no typical value, as errors. The flow's own check passes over those header lines and counts every other refusal.

Shared bit spread left the tone's harmonics
   Hardening the slice block once removed the spread between slices, but it also took away the averaging over five differently placed slices. In the arrival table of the routed block the mean switching instants of the eight bits, each the mean of its T and C midpoints, spread 0.028 to 0.038 ns at the slow corner for each clock and direction, against 0.008 to 0.017 ns for the means over the five slices of the flat placement's table. The two inputs of each AND-OR-invert gate differ, and OpenSTA's report_clock_latency on the routed block puts 0.06 to 0.08 ns of skew on its own clock tree at the slow corner. All five copies share that spread, so the phases cancel no part of the distortion it gives each slice, and the model at slow_cold reads -76.6 dBc at 6.75 MHz, the (3, -3) harmonic of the difference tone, against -93.9 dBc for the flat placement's means (make slice-sweep). It stays 21 dB under spur_high. The block's clock tree did not change with tighter clustering, since the Liberty fan-out limit of 8 sets its leaves, and the spread stays in the open row output_spread.

Port buffers above the slice blocks
   In the first run of the top-level flow with five copies of the slice block, the flow put a buffer on every rail port. The placer set those buffers in the rows above the copies, so each rail had to run from its copy's pin at the bottom edge up through the copy and back down to its port, and global routing stopped with 49 overflows. No buffer joins a port in either design now, and each rail runs straight down from its copy to its pin.

Pin placer stopped with every pin placed
   The rule that keeps the inputs on the top edge applied to the top level too, where the flow's own script already places every pin. The pin placer then aborted on an assertion with no free pin to place. The rule now applies to the slice block alone.

Interconnect across a module port
   With the routed logic kept as a top level and its slice block, Icarus refused every SDF interconnect delay that crosses into a copy ("Could not find intermodpath"), first from RST_N to the registers. The flow now flattens both final netlists with Yosys into one module, with the copies' cells prefixed slice_0_ to slice_4_, and gives the SDF files the same names. The flattening first left each copy's port nets as aliases joined by assignments, which Icarus refused the same way. The aliases are now removed after every cell is marked to be kept, since the same clean-up had also removed the clock tree's four dummy loads, whose outputs drive nothing.

Reset turned every pair off
   The slice registers reset to zero, so both rails of every bit were low until each counter had seen its first edge, and every switch pair was off. Started from that state, the tt transient kicked VBN and VBC 54 and 55 mV high when the rails became valid and left the output 1.8 % of full scale off at 0.5 us, where the spectrum window begins. The benches had hidden it by starting each rail at the level of its first edge. Every register is now the kit's flip-flop with both a set and a reset pin, set or reset to its predicate of the counters' first state, so every bit has complementary rails from reset.

Reset levels differ between the copies
   One set or reset pin chosen for each register cannot serve five identical copies of the slice block, since each slice reads another phase of the counters' first state, and counter B's phase also follows MODE. The block takes one active-low START line a level for each counter, decoded by the top level for each slice, and forms each register's set and reset from them with shared gates, off the clocked path.

Close launches of both clocks outside the STA window
   With every register an sg13g2_sdfbbp_1, the model bench's 1 ms record at slow_cold held three edges 0.018 to 0.031 ns outside the STA window of either clock, each where a CK1 and a CK2 edge came 0.18 ns apart. Registers of both clocks then switch inputs of the same AND-OR-invert gate at once, and the gate's delay follows neither single-input arc that STA times. The record check now passes such an edge when it lies between the earliest minimum and the latest maximum of the two launches, counts it, and still fails it after a lone clock edge.

Whole-circuit bench
-------------------

Behavioural rails ran away after their last edge
   A behavioural source's pwl() continues the slope of its last segment past its last point, where a voltage source's PWL holds its last value. Rails whose last edge fell before the end of the transient ramped on to tens of volts, and the output diverged after 8.3 us. Every rail now ends with a point at 1 s at its last level.

Floor references stopped by the bench time-out
   The floor run's reference transients, at reltol 1e-4 with a breakpoint at every rail corner, need about 44 minutes each, and signoff stopped them at the tran bench's 30 minutes. The tran bench now allows 90 minutes, which no sign-off run comes near.

Floor run waited on its oldest run
   The floor run started its next transient only when the first of the running ones had ended, so the short candidate runs sat finished behind a reference run for half an hour. It now reads every run's output as it comes and starts the next one as soon as any run ends.

Glitches on one rail
   The mirrored networks cover some level pairs with two products where the true network's neighbours are covered by one, and the routed logic's record at tt shows 15 pulses of about 0.1 ns on one rail in 8.5 us, where the other rail stays. The whole-circuit transient takes them as recorded. The model sees only transitions of both rails, and the record counts and prints the glitches. With the slice block hardened once and placed five times, the records of the sign-off run of 0f1bb7a hold none.
-------------------

Wide output port stalled ngspice
   A 40-bit output port made ngspice spin at full load, because the Icarus side of d_cosim reads 32 bits of a port at most. The wrapper now leaves through five 8-bit ports, and the output list still reads D39 down to D0.

Simulation file not found
   ngspice lowers the case of the d_cosim simulation arguments, so a path with capitals was not found, and d_cosim then waited for ever at no load. The deck now builds the logic in its own run folder under a lowercase name, and quits when the file is missing.

Time reversal with the routed logic
   With the routed netlist and its SDF in d_cosim, ngspice sometimes rejects a step after Icarus has already run to a delayed output, and the Icarus shim cannot step back. At slow_cold it reported 1983 time reversals of up to 168 ps, and an input that changes in such a gap reaches the logic up to that much late. The routed bench refuses such a run, and the sign-off's tran keeps the RTL without delays.

Redirection on a shell line
   ngspice takes ``>`` on a ``shell`` line as its own redirection, so a shell command that wrote a file by redirection wrote nothing. The decks use commands that write their files themselves.

Spectrum tool
-------------

Sum-mode residual bar
   The first bar of 0.05 dB on a -30 dBc difference tone in sum mode failed at -30.23 dBc, because the delay fit turned the sampled ideal's own -58.8 dBc line in that bin against the injected tone. With the delays measured instead of fitted the case reads -30.001 dBc, and the bar is back at 0.05 dB.

Fit optimiser stalled
   Plain Gauss-Newton oscillated along the common-delay direction, so one call took 35 s. Damped Levenberg-Marquardt brought it to about 12 s. The delay fit has since been removed (see below).

Fitted delays hid spurs
   With one delay fitted for each clock path, the fit traded ideal lines against real spurs. The exact ideal delayed by 1 and 2 ns with a -50 dBc tone added read as low as -57.3 dBc (7.25 MHz), -54.5 (19.75), -53.8 (15.25), -52.1 (2.75) and -51.2 dBc (12.25) over eight phases. The tool now measures both delays in the record, from each clock's threshold crossing to the midpoint crossing of the output step that it causes, and fits only the gain. The forty cases read -50.00 to -50.01 dBc.

NaN full scale accepted
   Tcl takes "NaN" as a double, and a NaN compares false with zero, so a NaN full scale and NaN samples passed the argument checks. Samples and numeric options now go through an explicit finite-number check.

Range windows short by a step
   tools/range_post.tcl integrated only over the simulator's own points inside each window, so each window could be up to one step short at either end. Both window ends are now interpolated.

Model and its benches
---------------------

String parameters in Icarus
   Icarus 13 would not take a string for a module parameter declared with the type string, so the model could not be given its parameter file and plusarg names. The model's file parameters are now untyped.

Cells bench too slow for the model
   The cells bench solved one operating point for each of the 40 bits in turn, which was too slow for 12 seeds at every corner inside the CI time. It now sweeps one source that selects the bit and runs with KLU and a relative tolerance of 1e-5, which takes about 26 s for all 80 currents.

One AC point for the load
   ``ac lin 2`` at one frequency gives a single point in ngspice, so the load's capacitance read nothing. The cells bench now sweeps one point a decade and reads the load at 1 MHz.

Deck named like signoff's netlist
   The command benches first wrote their decks into the run folder as cells.spice, the name that signoff gives its own netlist of the listed cells, and the deck overwrote it. The decks now carry the prefix deck\_.

Faulty W3 refused by the current reader
   With the OUTP-side drain of the W3 pair tied to OUTN, the cells bench reads W3 at about zero on either side, and the reader refused every current at or below zero, so the fault stopped the evenorder bench instead of moving even_order. A first fix let through backward currents below 1 nA, but in the sign-off five of twelve seeds at tt read W3 between 1.2 and 3.3 nA backward at OUTN. The model's parameter writer now takes a current of either sign, while the mismatch spur tool still refuses one at or below zero.

Analog blocks
-------------

Probe on a nested instance ignored
   ``.probe i(xcore.xload:1)`` was dropped, because ngspice's .probe reaches only the pins of top-level instances. The benches read the load current that the kit's rppd model reports itself (``ibody`` of the r3_cmc element).

Range copies switched in their drains
   A series switch in the drains of the low-range copies left their cascodes at a lower drain voltage than the diode's cascode, and the low-range ratio was off. The copies are now switched at their gates, where no current flows.

VBN recovery at unequal supplies
   At ff, 105 C, VDDA 1.08 V and VDDD 1.32 V the switch gates rose to VDDD, the switches ran in triode, the tails followed the outputs and the unit drains coupled into VBN, which recovered with about 85 ns. With 100 ns steps the dc bench (schematic, run with signoff sim at that crossing) read 0.105 % level error and 0.136 % spread, and the whole-circuit tran read -55.43 dBc. The last driver stage now runs from VDDA, so the gates never rise above the outputs' supply, and VBN and VBC carry a MIM capacitor at each slice. The dc bench holds each code for 200 ns and now reads 0.021 % at that crossing (extracted slice).

Whole-circuit transient too slow
   The first whole-circuit run (tran bench at tt, schematic), at a relative tolerance of 1e-4 and a 0.5 ns print step, needed about 13,000 time points a microsecond and 10 ms of model evaluation for each Newton iteration, and a later run at 1e-3 still took about 24 CPU min. Half of the time went to the 510 separate unit sources and a quarter to the 40 kit buffers, and a higher truncation tolerance changed nothing, because XSPICE holds trtol at 1. Each weight and cascode is now one kit device with m equal to its count, the tran deck uses KLU with abstol 1e-10, vntol 1e-5 and a 10 ns step limit, and the clocks are PWL sources whose edges are breakpoints. The run time that results is in the README.

Break before make on a rising bit
   The switch block drove the OUTN-side gate straight from the bit and the OUTP-side gate through one more inverter, so on a rising bit both switches of a pair were off for an inverter delay. In a transient of one bias block, one slice and one switch block with 1 pF loads (schematic, outside CI) the tail fell by 88 mV at tt and 121 mV at ss, -40 C, 1.08 V. The gate feedthrough of the 1.2 V swings then showed at the output as a dip that, summed over weights of unequal driver strength, looked like ringing. The OUTN-side driver now takes its input through an always-on pass gate matched to the OUTP-side inverter, so both gates start together and the dip falls to about 25 mV at every corner.

Dummy gates heavier than real ones
   The first identical driver chains tied the dummy gate load of the smaller pairs to VSS. In the drivers bench at tt (signoff sim, extracted slice with the switch block as a schematic), the 1-unit pairs then steered 18 ps after the 38-unit pairs on a rising bit, because a dummy with its channel at ground takes the whole inversion charge while a switch that turns on sits with its drain in saturation. The dummies now sit on their own pair's tail and are 0.75 um wide a unit, which brings the weights within 9 ps of each other at tt.

Rising bits steered late
   With the GP inverter balanced for equal rise and fall, a rising bit steered 29 ps after a falling one in the drivers bench at tt (signoff sim, extracted slice with the switch block as a schematic), because the GP side of a rising bit waits for that inverter to pull down while the GN side of a falling bit only follows the kit buffer through the pass gate. The inverter's NMOS is now 1.2 um wide, which leaves 1 ps at tt and 12 ps at fast_hot. A bit that steers late on one edge only lengthens or shortens every pulse of that bit, which leaves a DC offset, about -90 dBc for each picosecond by an estimate from the bit pattern. The largest residual of the first cut's tran at tt sat at DC at -67 dBc, and with the new drivers the DC bin reads -99 dBc (tt tran of the sign-off run, extracted slice).

Dummy gates on the tail kicked the small pairs
   Driving each gate from its own rail through identical chains needs slow, weakly driven gate edges, so that 0.2 ns of skew between the rails moves the crossing little. With its dummy gates on the tail, a rising GP0 pushed the 1-unit pair's floating tail up, which kicked GN0 to 1.48 V. With dummies to VSS filling each gate to 38 units, the dummy-filled pairs and the real 38-unit pairs steered 50 ps apart at fast_hot and 40 ps the other way at slow_cold. Each gate now carries 114 units, its pair's units and dummies to VSS, with three times the drive, which leaves about 15 ps. The pairs cross lower than before, and the tail dip of the 38-unit pairs grew from about 30 mV to 112 to 184 mV, the same after rising and falling bits.

Wide-swing bias out of reach at ff, 105 C
   A cascode bias from a branch of its own, with the reference cascode's gate on it, needs the unit's Vgs to exceed the unit's saturation voltage plus the cascode's by 50 mV. At ff, 105 C and low range the unit (5 um by 10 um) has a Vgs of 0.155 V, only about 0.1 V (its threshold) above its own saturation voltage, while the cascode alone needs 0.14 V plus 50 mV. Such a bias also cannot start by itself, because its own cascode takes its gate from a branch that draws its current from VBN. The reference is now a stack of two diode-connected devices at slice density, so its cascode is saturated by its own gate voltage and its unit drain sits at VBN, where the slice cascodes put the slice unit drains.

Reference cascode at the edge of saturation
   With the cascode at 1 um by 0.5 um a unit, the dc bench at fast_hot and low range (schematic) read a diode cascode margin of 40.7 mV against the 50 mV rule, because the diode-connected cascode ran in weak inversion where its Vgs hardly exceeds its saturation voltage. The cascode is now 0.5 um by 0.3 um a unit, which runs in moderate inversion and leaves 79 mV in a stand-alone operating point at the same corner.

Off range copies leaked the reference
   With only the gates of the 165 copy units and cascodes at VSS, the copies still drew 0.83 uA of the reference at ff, 105 C and high range (stand-alone operating point of the bias block and one slice), so full scale read 0.65 % low. A transmission gate now opens the copies' drain at high range, and the leak falls to 12 nA. The switch drops under 10 mV at low range, which the copy cascodes absorb because they keep their saturation margin.

Short cascodes shift the slice drains
   A slice cascode sees 0.5 to 0.6 V from drain to source, the reference's diode-connected cascode only its own Vgs, so drain-induced barrier lowering puts the slice unit drains up to 19 mV above VBN at ff, 105 C and low range. The units there sit only 15 mV above their saturation voltage, so the slices carry 1.2 % more than their share, and the range bench of the sign-off run (extracted slice) reads range_ratio 0.2538 at fast_hot, 1.5 % above 0.25, against 0.2519 at tt. Longer cascodes shift less but lose the 50 mV margin at ss, -40 C, 1.08 V, high range, so the 0.3 um cascode stays. The row's window of 5 % holds, and the 1 % aim of the plan stays open.

Octal codes in the stimulus generator
   tools/dc_stimulus.tcl first picked a code nibble with expr's conditional operator, which turned "0111" into the octal number 73 and "0000" into 0, so the bit sources read garbage. The nibble is now selected with if, which keeps it a string.

Cell currents lost between operating points
   In the cells bench every op command opens a new plot, so vectors built in the control section before an op were gone after it and the loop stopped with "vector bit is not available". The results now carry over in control variables, and each weight's current is printed as soon as it is measured.

Layout
------

Substrate ties for latch-up
   The kit's DRC rule LU.b wants a substrate tie within 20 um of every n+ diffusion, and the first slice had ties in the guard ring alone, which the middle rows of units are too far from. A tie strip in every gap between unit rows keeps every row alike and meets the rule.

Via2 landing across the tracks
   The kit's via2 procedure puts the Metal2 ends of the cut north and south, across the east-west Metal2 tracks of the slice, which failed the Metal2 rule M2.b against the next track. The script paints the cut itself, with its Metal2 ends along the track and its Metal3 ends along the strap.

VSS label off the ring
   A VSS label placed beside the guard ring instead of on its metal left the substrate ties on a net of their own, and LVS saw an untied substrate. The label now sits on the ring's metal.

V and W partners wired unlike
   With the W tracks laid in the same order as the V tracks, each V source net and its W partner carried different wire capacitance in the extraction. The W tracks now mirror the V tracks about the middle of each row, with a ground track at each end, so both partners have the same neighbours.

Via procedures in internal units
   The kit's via1 procedure reads the current box in Magic's internal units, while the script works in microns. The script now switches to internal units around each call.

Guard ring erased the n-wells
   The first switch block drew its n-wells and then the outer guard ring, and the extraction found every p-device in a well of its own with its source on VSS. The kit's ring procedure fills its inside with substrate, which took out every well painted before it. The ring is now drawn first.

Switch gates spread by their wiring
   The first switch block gave each pair a gate stub for each finger and ran every weight's gate track only along its own pair, so the 38-unit gates carried 15 fF more wire than the 1-unit gates and about twice their coupling between GP and GN. gate_spread_ns read 0.081 ns at tt and 0.129 ns at slow_cold on the extraction, with the 38-unit pairs about 50 ps late. Every weight's pair now sits on the grid of the largest pair, where a gate of poly alone with the generator's contact head stands in for each finger that a smaller pair lacks, and every gate track spans the whole grid. The figure then reads 0.031 to 0.036 ns.

Merged fingers kept one finger's junctions
   Magic's own merge of parallel fingers writes the drain and source areas of one finger, and which one differs from device to device, so two drivers of the same size in different rows differed by 80 % in drain area. The merged extraction now reads every finger apart and sums their junctions.

Extracted switch block slowed the dc sweeps
   With the switch block as its merged extraction, the cells bench's dc sweep over the 42 codes took 440 to 520 s a run against 26 s with the schematic, and three of 12 mismatch seeds failed their operating point. The devices were the same. The extraction listed them by name, and ngspice's matrix order follows the netlist, so the sweep converged along another path. The extraction now keeps the schematic's device order, and the sweep takes 25 s.

Gate feedthrough misled the delay search
   At fast_hot and low range the spectrum tool's first search for each clock path's delay picked 0.75 ns, the moment the gates swing, over the true 2.5 ns, and too few edges then qualified for the delay measurement. The search compared the record 0.25 ns before and after each trial, where a short feedthrough spike of the drawn switch block outgrew the low-range step. It now compares the mean levels over 1 ns on either side.

Output loads
------------

Parallel halves read half the output current
   The first plan split each load into two equal halves in parallel. In a trial operating point of the kit's rppd with m=2 at 0.5 mA, the device reported an ibody of 0.25 mA, the current of one unit, and two separate halves would each report half as well. Every bench of the core reads the output current as the ibody of XRP and XRN, so each would have read half the tone. Each load is now two halves in series, 4 um by 1.66 um each, and XRP and XRN still carry the whole output current.

Port label beside the ring's metal
   The VSS label's 0.2 um box was taller than the 0.16 um Metal1 of the guard ring, and Magic shrank the label to a sliver at the edge of the metal, which the kit's rule Pin.e (Metal1 enclosure of its pin) refused. Every label box of the load script is now 0.1 um.

Resistors missing from the merged extraction
   The project's merged extraction read the drawn loads with the kit's resistor cells as subcells, and Magic found no rppd at all, since each cell's poly lacks the EXTBlock that lies in the top cell alone. layout/flatten.py now writes a flat copy without the generated cells' own labels, and Magic reads that. The series joins carry labels, so the extraction keeps the schematic's names MIDP and MIDN.
