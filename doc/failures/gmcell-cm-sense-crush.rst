gm cell common mode stuck low
=============================

The first gm cell held its outputs 118 mV under vcm at typical, and its A0 was 76. The sense
pairs of the common-mode amplifier were 0.5/4 um devices, whose Vgs left their tail 0.12 V of
Vds, so the tail fell out of saturation and the amplifier could not steer enough current into the
diode. The load-to-diode ratio of 2 then left no margin even with a working sense.

The sense devices became 1/2 um, the diode was narrowed so the loads mirror 2.4 times its current
for 13 uA, the loads moved to L = 2 um and the cascodes to L = 0.5 um. The output common mode then
sits within 15 mV of vcm, and A0 is 107 at typical and 64 at ff_hot (``make gmcell``).
