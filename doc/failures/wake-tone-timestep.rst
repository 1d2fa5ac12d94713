wake_tone stopped at the comparator's edge at ff_hot
====================================================

After the bias core gained its cascode (commit 52a6254, with the gyrator core extracted as drawn
then), the wake_tone testbench at ff_hot stopped 0.6 us after the tone began with "timestep too
small; trouble with node xdut.xcmp.swing", the comparator's single-ended node, just as it switched.
tt and ss_cold ran (signoff sim, schematic, no samples). The same deck ran to the end with the step
held to 1 ns, which wake_tone then kept for its whole transient.

Cause
-----

The stop did not come back with the 2 ns default step, so its cause is not known. wake_tone at
ff_hot ran to the end with ``tran 2n`` and no tmax in each of these runs (schematic, extracted
gyrator where the design has one):

======================================================  ============  =========  ===========
Design and deck                                         Code picked   t_assert   margin
======================================================  ============  =========  ===========
commit faedddc, supply ramp, its 1 ns tmax removed      3             0.5986 us  25.64 mV
commit 81c64a8, from the operating point                3             0.5986 us  25.64 mV
commit 52a6254's schematic, gyrator not extracted       3             0.6230 us  23.14 mV
======================================================  ============  =========  ===========

The layout extracted at commit 52a6254 is not kept, so the failing circuit itself can't be run
again.

The comparator's edge is not too fast for the step control. In a copy of the deck of commit
81c64a8 at ff_hot that saved the comparator's nodes, with code 3 set in place of the search, the
steps fall to 4 ps at the comparator's rising edge and at the clr_n edges, with 73 steps in the
40 ns around the edge, and 161 of 6,081 steps were rejected over the run. The output switches at
4.4 V/ns, the first inverter's output (drive) at 1.5 V/ns, and swing at 0.16 V/ns. ngspice reports "timestep too
small" only when the step falls under 1e-11 of tmax (2e-20 s at 2 ns), which takes a time point
whose Newton iteration fails again and again while the step is cut, not an edge that needs short
steps.

Fix
---

wake_tone runs with the 2 ns step limit of ``tran 2n`` again, and ip/comparator.sp is unchanged.
If the stop returns, look at the convergence of the time point that stops rather than at the step
limit, because a shorter tmax only moves the time points.
