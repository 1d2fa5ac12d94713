Nodes 1 and 2 still swinging after a fast ramp at ss_cold
==========================================================

From a 100 ns supply ramp at ss_cold the biquad with its bias did not settle within the 3 us clear
(core start-up testbench, code 8, schematic around the extracted core). At the end of the clear node
1 sat 182 mV under vcm and node 2 123 mV over it. vcm itself reached its value about 0.7 us after
the ramp. Nodes 1 and 2 then held about 350 mV over and 390 mV under vcm, flipped to the opposite
state 1 us after the ramp and swung between the two with a period of 0.5 to 1 us. They came within 5
mV of vcm about 4 us after the ramp (3.4 us at code 14). Nodes 3 and 4 settled within 3 us. The 100
us ramp at ss_cold and both ramps at tt and ff_hot landed within 9 mV of vcm, and so did the whole
receiver after its 1 us ramp at ss_cold (quiet testbench, code 14).

Cause
-----

The cells whose inputs sit at vcm keep about 0.19 V across their tails at ss_cold. A node that falls
200 mV under vcm crushes the tails of the cells that read it to below 30 mV. With node 2 low, g5 and
g3 carry almost no current, so the fixed three quarters of node 1's loads lift node 1 while its
amplifier, railed at the supply, can only turn off the steered quarter. Node 1 high gives g2's tail
0.23 to 0.37 V, and g2 holds node 2 down. The state ends only when node 2's integrator has pulled
its loads' gate far enough (from 1.05 to 0.94 V in the first state, to 0.53 V in later ones), and
the core then falls into the mirror state, in which node 1 low crushes g2's tail. This is the
large-signal form of the cross path between nodes 3 and 4, here between nodes 1 and 2 through g2 and
g5. The cmfb testbench does not see it, because its small-signal loops have neither crushed tails
nor railed amplifiers.

Fix
---

The redesigned cell biases its fixed loads from a half cell on its own inputs, so a crushed tail
turns its own fixed loads down with it and cannot lift the node it drives (the note on the node 1
and node 2 limit cycle). On the redesigned core every node sits within 8 mV of vcm at the end of
the clear after both ramps at all four corners (sign-off run of commit d9fa5e5, schematic around
the extracted core), and the rows are no longer pending.
