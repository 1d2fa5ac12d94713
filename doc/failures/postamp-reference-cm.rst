Threshold reference off the output common mode
==============================================

The first threshold string sat 40 to 80 mV away from the post-amplifier's output common mode,
because its current sink saw a different Vds from the stage tails. A half-size copy of an input
device, gate at the stage bias, then sat above the sink so it saw the tails' Vds. The error was
0.1 to 8.6 mV over the corners (``make postamp``).

The two-stage post-amplifier of commit 91cce1f replaced this design
(``doc/failures/postamp-gain-passive-crossing.rst``).
