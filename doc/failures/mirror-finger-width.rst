Mirror finger width
===================

A gm cell drawn with a 24 um single-finger load-bias diode against 9 um load fingers held its
output common mode 400 mV high, with every steered load off. The kit's sg13_lv_pmos carries
less current per um in a wide finger: at the same Vsg a 24 um finger carries 0.62 uA/um and a
9 um finger 0.89 uA/um (tt, 2 um long). The fixed loads then carried more than their three
quarters of the tail, beyond the common-mode loop's reach.

Every mirrored device of the core now uses the same finger: 6 um for the tails, the loads and
their bias devices, 16 um for the bias core's mirrors. The gm cell computes its finger counts
from the width.
