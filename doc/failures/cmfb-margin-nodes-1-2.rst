Common-mode loops of nodes 1 and 2 near oscillation
===================================================

With every load of a cell on the common-mode control, the loops of nodes 1 and 2 crossed over
near 57 MHz with 3 to 4 degrees of margin at typical (cmfb testbench, stand-in bias). C1 and C2
sit across their nodes and give the common mode no capacitance, while the 2 um load gates put the
control node's pole near 30 MHz.

Three quarters of every load now hangs on a fixed bias mirrored from vbn and one quarter on the
control, which cuts both the loop's gain-bandwidth and the control node's capacitance by four. Part
of C1 and C2 also moved to ground (0.5 pF a side, with 2 x 4.75 pF across), which keeps 10 pF a
side for the signal and slows the common mode. The margins became 64 and 55 degrees at typical.
