Supply term of the trimmed bias core
====================================

On the redesigned core the trimmed f0 stays within 2.8 % of its trim point at eleven of the
twelve supply and temperature ends, and moves by -3.5 % on ss at 105 C and 1.08 V (sign-off run
of commit d9fa5e5). The temperature term is within its 2.0 %. What is left is a supply term of 2
to 3.6 % from 1.08 to 1.32 V at the same temperature, against the 0.8 % that the plan gives
supply and output conductance together.

A lone gm cell on the bias block shows where it comes from: its tail current and gm rise 1.2 to
1.5 % from 1.08 to 1.32 V on every process, and so does the core's own current. m1 and m2 of the
constant-gm core differ in Vgs by only about 40 mV, so a millivolt of m2's threshold, through its
Vds and the 0.4 um device's drain-induced barrier lowering, is a few per cent of the current.
m2's cascode holds its drain only to 9 mV over the supply range, because at 1.08 V the cascode is
near the edge of saturation under the p2 diode.

Attempts, each run with the gm cell on the bias at tt, -40 C and at ss, 105 C, 1.08 and 1.32 V:

1. The core's pmos mirror at 8 um instead of 4 um. The core current's supply term fell from
   1.5 % to 1.4 %.
2. pmos cascodes on p1, p2 and p3, with p2's inside its diode, so the three carry exactly one
   current. The term stayed at 1.2 %, so the mirror's ratio is not its cause, and the cascodes
   left triode at ss, 105 C, 1.08 V.
3. m2's cascode at 1 um, and its gate lowered by wider bias diodes so that it keeps more Vds at
   1.08 V. The longer cascode did not hold m2's drain better (still 9 mV), and the lower gate
   left the core without a running state at ss, 105 C, 1.08 V (core current 0.2 uA).

None was kept. The fix is likely a core whose m2 keeps a constant Vds from a reference that does
not follow the supply, or a longer m1 and m2 with the cells' pairs to match, and the row stays
in ``signoff/pending`` with its figure.
