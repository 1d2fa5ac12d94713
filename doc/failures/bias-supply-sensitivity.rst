Trimmed f0 follows the supply
=============================

A sweep of the trim testbench at tt, with the code found at 1.2 V and 27 C, gives a drift of
-6.7 % at 1.08 V and +5.9 % at 1.32 V, against 0.8 % for supply and output conductance together.
Temperature alone gives +4.1 % at -40 C and -8.7 % at 105 C, against 2.0 % (schematic). At the
sign-off corners the two partly cancel, which is why f0 is met at ss_cold and ff_hot while the
drift there reads -3.3 % and -2.6 %.

The reference current of the constant-gm core moves from 14.9 to 17.2 uA over the supply range
at tt. The drain of m2 follows the supply through the PMOS diode, and at L = 0.5 um its output
conductance changes the current ratio that sets gm. Making the PMOS mirror 6 um long changed
nothing. Giving m2 the same W/L at L = 2 um halves the supply slope but doubles the current and
moves the trim range, and an NMOS cascode on m2 does not fit under 1.08 V with the diode above it.

Open. The drift rows stay listed in ``signoff/pending``. The next steps are a low-voltage cascode
on m2 from a separate bias leg and a temperature sweep to separate the rppd's own coefficient from
the cells' output conductance.
