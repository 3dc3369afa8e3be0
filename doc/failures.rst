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
