Threshold reference off the output common mode
==============================================

The first threshold string sat 40 to 80 mV away from the post-amplifier's output common mode,
because its current sink saw a different Vds from the stage tails. A half-size copy of an input
device, gate at the stage bias, now sits above the sink so it sees the tails' Vds. The error is
0.1 to 8.6 mV over the corners (``make postamp``).
