Filter latched at ss_cold
=========================

At ss_cold the first cut settled with node 1 120 mV under vcm and node 3 260 mV over it, the tails
of g2 and g7 in triode (45 to 60 mV of Vds), Qp at 1.62 and a gain of 1.98 at f0. With vcm at
0.62 vdd (0.67 V at 1.08 V) the tails kept only 0.15 V under the input devices' 0.52 V of Vgs, and
the common-mode path between nodes 3 and 4 (see the note on the node 3 plant) locked the core into
that state.

vcm moved to 0.64 vdd and vcn to 0.80 vdd, which gives the tails about 20 mV more at ss_cold and
still leaves the pmos loads 0.39 V. Qp at ss_cold became 1.92 and the gain at f0 1.23 (trim
testbench, schematic). Halving the tails' current density as well was tried and dropped, because
it moved the split load's fixed share off 75 % and left the outputs 90 mV from vcm.

The trimmed f0 at ss_cold is still 9.1 MHz at the top code. The trim compresses above code 12 on
the ss process, and f0 falls about 6 % from 27 C to -40 C. Both stay open.
