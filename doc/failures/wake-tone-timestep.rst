wake_tone stopped at the comparator's edge at ff_hot
====================================================

After the bias core gained its cascode, the wake_tone testbench at ff_hot stopped 0.6 us after
the tone began with "timestep too small; trouble with node xdut.xcmp.swing", the comparator's
single-ended node, just as it switched. tt and ss_cold ran (signoff sim, schematic, no samples).

Cause: numerical. The same deck ran to the end with the time step held to 1 ns (gear, as in the
configuration) and with the trapezoidal method, and both gave the same figures (t_assert 0.609
us, margin 24.6 mV). Nothing in the comparator changed in this step; the bias moved its
currents, and with them the instant of the edge against ngspice's steps.

Fix: the transient of wake_tone holds its step to 1 ns at most, which costs about a fifth more
run time in that testbench. The other wake testbenches keep the 2 ns default, because their
comparator does not switch.
