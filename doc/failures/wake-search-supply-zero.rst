Trim search in the wake testbenches at zero supply
==================================================

At ss_cold every wake testbench's trim search measured f0 for codes 0 and 1 and then lost every
later code, and wake_tone picked code 1 (schematic). The operating point at 1.2 V and 27 C on the
ss process needs ngspice's transient fallback for some codes, and that fallback reads each source
at time zero. The supply was a ramp from zero, so the fallback solved the receiver at 0 V.

The supply source now stays flat at the search's supply until the testbench switches on the ramp
for its own transient (``ramp`` in ``benches/wake.inc``).
