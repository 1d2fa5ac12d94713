Synthesis lowered the flag's clear into its data and gate
=========================================================

The flag was first written as a behavioural latch, cleared while clr_n is low and set while cmp
is high. Yosys (read_slang and read_verilog alike) turned it into a plain latch, sg13g2_dlhq_1,
with clr_n on its data pin and cmp | !clr_n from an sg13g2_nand2b_1 on its gate. The kit's reset
latch, sg13g2_dlhrq_1, was not used, because Yosys infers no latch with a clear from such a
description.

The lowered latch works only while its gate closes before the rising clr_n reaches its data. In
ngspice with the kit's cells (tt, ss and ff devices, clr_n edges from 0.1 to 20 ns) it held the
flag low at every release. The race starts and ends at the same pin, so static timing does not
check it, and a buffer that the flow adds on the gate net delays the closing edge against the
data.

Fix: the RTL places sg13g2_dlhrq_1 by hand, with D tied high, GATE on cmp and RESET_B on
clr_n. The clear then reaches only the reset pin, whose recovery and removal against the gate
are timed at both library corners of the stock flow.
