Common-mode limit cycle at ss_cold
==================================

The first common-mode amplifier of a node was a two-pair transconductor into a current mirror,
with a series rppd and MIM from its output to vdd. Its small-signal loops met 45 degrees at tt
and ff_hot with DC loop gains of 200 to 900. From a supply ramp at ss_cold, though, the node common
modes swung by up to 0.5 V with a period near 0.8 us and never settled (schematic, start-up deck
built on the cmfb testbench, code 8). The transient operating point that ngspice falls back to at
ss_cold landed anywhere on that cycle, so the cmfb testbench read garbage there.

The cause is conditional stability. The amplifier's output integrates, and so does the node
itself above its own common-mode pole, near 1 MHz for nodes 1 and 2. Between that pole and the
compensation zero the loop phase sits at -180 degrees with a gain well above one. When the tails
of the cells crush during start-up the gain falls into that band and the loop oscillates.

The fix splits the amplifier in two paths into one diode: a proportional pair whose gain sets
the crossover, and a small integrating pair on a MIM capacitor that adds current into the diode.
The integrator's zero is placed low, against the node's common-mode pole rather than above it,
so the band where the phase sits near -180 degrees shrinks. The phase curve at every gain was
not swept; the start-up runs are the evidence. From the same supply ramp every node settles within 3 us at tt, ss_cold and
ff_hot.
