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

Whole-circuit bench
-------------------

Wide output port stalled ngspice
   A 40-bit output port made ngspice spin at full load, because the Icarus side of d_cosim reads 32 bits of a port at most. The wrapper now leaves through five 8-bit ports, and the output list still reads D39 down to D0.

Simulation file not found
   ngspice lowers the case of the d_cosim simulation arguments, so a path with capitals was not found, and d_cosim then waited for ever at no load. The deck now builds the logic in its own run folder under a lowercase name, and quits when the file is missing.

Redirection on a shell line
   ngspice takes ``>`` on a ``shell`` line as its own redirection, so a shell command that wrote a file by redirection wrote nothing. The decks use commands that write their files themselves.

Spectrum tool
-------------

Sum-mode residual bar
   The first bar of 0.05 dB on a -30 dBc difference tone in sum mode failed at -30.23 dBc. The sampled ideal has its own -58.8 dBc line in that bin, and the delay fit can turn it against the injected tone. The bar is now the physical bound of 20 log10(1 + 2 x 10^(-28.8/20)), about 0.62 dB, and the case stays in.

Fit optimiser stalled
   Plain Gauss-Newton oscillated along the common-delay direction, so one call took 35 s. Damped Levenberg-Marquardt with a relative-improvement stop and a smaller start grid brings it to about 12 s.

Fitted delays ran away
   With a wrong ideal the unclamped refinement wandered to delays of about 11 us. The delays are now clamped to between minus half and one clock period.

Analog blocks
-------------

Probe on a nested instance ignored
   ``.probe i(xcore.xload:1)`` was dropped, because ngspice's .probe reaches only the pins of top-level instances. The benches read the load current that the kit's rppd model reports itself (``ibody`` of the r3_cmc element).

Range copies switched in their drains
   A series switch in the drains of the low-range copies left their cascodes at a lower drain voltage than the diode's cascode, and the low-range ratio was off. The copies are now switched at their gates, where no current flows.

Reference leak into the off copies
   In the dc bench at ff and 105 C (schematic) about 0.6 % of the reference leaks into the 165 off copy units at zero gate voltage, so full scale is 0.5 % low at high range. This is inside the tone rows and was accepted.

VBN recovery at unequal supplies
   At ff, 105 C, VDDA 1.08 V and VDDD 1.32 V the switches run in triode, the tails follow the outputs and the unit drains couple into VBN, which recovers with about 85 ns. With 100 ns steps the dc bench (schematic, run with signoff sim at that crossing) read 0.105 % level error and 0.136 % spread. The dc bench now holds each code for 200 ns, which reads 0.051 %. More capacitance on VBC or VBN and a larger cascode did not help. The whole-circuit bench at that crossing is still to be run.

Whole-circuit transient too slow
   The first whole-circuit run (tran bench at tt, schematic), at a relative tolerance of 1e-4 and a 0.5 ns print step, needed about 13,000 time points a microsecond and 10 ms of model evaluation for each Newton iteration, so 8.5 us would take well over an hour. Most points sit in the 2 ns after each clock edge, where the bits switch. The tran and range decks now run at a relative tolerance of 1e-3 with a 2 ns print step, which needs about half the iterations, and the dc bench keeps 1e-4. A run still takes about 48 min against the 15 min of the plan. Slower clock edges from kit buffers driven by sine sources added iterations instead, and a higher truncation tolerance changed nothing, because the steps follow the bit edges and not the truncation error. This stays open.

Break before make on a rising bit
   The switch block drove the OUTN-side gate straight from the bit and the OUTP-side gate through one more inverter, so on a rising bit both switches of a pair were off for an inverter delay. In a transient of one bias block, one slice and one switch block with 1 pF loads (schematic, outside CI) the tail fell by 88 mV at tt and 121 mV at ss, -40 C, 1.08 V. The gate feedthrough of the 1.2 V swings then showed at the output as a dip that, summed over weights of unequal driver strength, looked like ringing. The OUTN-side driver now takes its input through an always-on pass gate matched to the OUTP-side inverter, so both gates start together and the dip falls to about 25 mV at every corner.
