Post-amplifier stages without headroom
======================================

The first rework kept two stages of 13 dB and coupled the second to the first directly. A stage
at the reference device's current density runs at a gm/Id near 11 at typical, so 13 dB needs about
0.8 V across each load. The first stage's output then sat at 0.41 V, the second stage's tail at
46 mV, and the gain at 10 MHz was 2.5 dB at tt (``make postamp``).

The post-amplifier then got three stages of about 9 dB, each with a drop near 0.3 V. The stages
were coupled directly, and the gates of the first sat on a half-stage dummy at the same common
mode. The tails kept 0.34 to 0.42 V at the three corners of the time.

The two-stage post-amplifier of commit 91cce1f replaced this design
(``doc/failures/postamp-gain-passive-crossing.rst``).
