Bias core oscillation at ss_cold
================================

With half-width tap switches and 1 pF at the string foot, the trimmed core oscillated at ss_cold
near 60 MHz at code 15, and after a first fix in a 0.45 us cycle. The switch resistance sits inside
m1's own loop, and the foot node closes a positive path through m2 and the mirror. The switches
were widened to 2/4 um and the foot carries 2 pF of cap_cmim, which keeps that path slower than the
switch path at every code.

During a 100 us supply ramp the leakage of the start-up's sense pair lifted its run node before
the supply reached a threshold, and both cores stayed off. Two 0.6 pF capacitors now set the
start-up latch to kick while the supply rises. ``startup.iref_min_ua`` is 8.6 uA or more at every
corner.
