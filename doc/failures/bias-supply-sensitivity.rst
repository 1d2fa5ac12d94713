Trimmed f0 follows the supply and the temperature
=================================================

A sweep of the trim testbench at tt, with the code found at 1.2 V and 27 C, gave a drift of
-6.7 % at 1.08 V and +5.9 % at 1.32 V, against 0.8 % for supply and output conductance together.
Temperature alone gave +4.1 % at -40 C and -8.7 % at 105 C, against 2.0 % (schematic). At the
sign-off corners the two partly cancelled, which is why f0 was met at ss_cold and ff_hot while the
drift there read -3.3 % and -2.6 % (extracted core).

Cause
-----

Three terms, found one at a time with the bias block testbench (the gm of a device matched to the
gm cell's input, at the mirrored current) and the lone gm cell testbench, both at tt:

1. The drain of m2 in the constant-gm core sat on the PMOS diode's gate and so followed the
   supply. At L = 0.5 um its output conductance moved the current ratio that sets gm: the matched
   gm moved -5.4 % to +4.8 % over 1.08 to 1.32 V and +3.1 % to -4.7 % over -40 to 105 C.
2. The gm cells' tails run at vcm less an input Vgs, and vcm is a share of the supply, so the
   tails' current follows the supply a little (about 1 % of gm each way).
3. The input pairs ran at 0.23 V of Vds, under a 0.18 V Vdsat at 27 C. Their gds takes a share of
   the signal current from the cascodes, and that share grows at 105 C: a lone cell's gm fell
   5.5 % from 27 C to 105 C against 2.1 % for the matched device.

Attempts
--------

1. m2 at the same W/L with L = 2 um: half the supply slope, twice the current, and a trim range
   that moved. Not kept.
2. A 6 um long PMOS mirror: no change, because term 1 came from m2, not from the mirror.
3. Kept. m2 gets a cascode whose gate comes from a quarter-current leg of two diodes at m2's
   density, so m2's drain sits near its own Vgs, as m1's does; the PMOS mirror grows to 32u/4u so
   that Vsg stays near 0.55 V and the cascode fits under it at 1.08 V on ss at -40 C. The
   common-mode divider's upper tap moves from 0.80 to 0.84 of vdd, which gives the input pairs
   0.27 V of Vds (term 3: a lone cell's gm falls 3.9 % to 105 C). m1 now follows R^-0.9, so the
   tap ratio drops from 1.0485 to 1.045 to keep every step under 4 %, and rmid from 6.56k to
   6.33k to keep the mid code near 10 MHz.

Result of attempt 3 (signoff sim of the trim testbench, schematic, build/work runs of this
change): drift 0.0 % at tt, -1.30 % at ss_cold and -2.56 % at ff_hot, against 2.8 %. At tt the
supply alone gives -3.0 % at 1.08 V and +2.5 % at 1.32 V, and the temperature +2.3 % at -40 C and
-6.8 % at 105 C (attempt 3 before the divider change). Term 2 and the rest of term 3 remain; they
cancel in part at the sign-off corners, where the cold corner has the low supply, and add at the
crossings, which doc/crossings.rst records.
