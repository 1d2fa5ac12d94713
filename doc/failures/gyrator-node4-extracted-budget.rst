Node 4 capacitance of the drawn core against its budget
=======================================================

The gyrator testbench on the extracted core gave c4_ff = 207 at tt and 224 at ff_hot with the
first drawn core, against 175 fF a side at every corner, and f_res_mhz = 96 at ff_hot against
at least 100. The extracted wiring was 54.0 fF on n4p and 52.4 fF on n4n.

Most of that wiring is fringe capacitance of line edges to the substrate and the N-wells, so it
follows the length of node 4's metal and hardly its spacing to other nets. The layout now keeps
node 4's tracks next to the devices and its spines next to g7 and g8, gives its drains the inner
contact columns with short contacts and a single Via1, sends the sources of those devices up so
drain and source stripes never run side by side, and lays node 4's buses on the input tracks of
g7 and g8. The extracted wiring is 23.4 fF on n4p and 25.3 fF on n4n.

With that layout the gyrator testbench gives the figures below (extracted core, and the
schematic for comparison).

======  =========  ======  ================
corner  f_res_mhz  c4_ff   c4_ff, schematic
======  =========  ======  ================
tt      117.31     177.41  150.04
ff_hot  103.02     195.43  167.53
======  =========  ======  ================

The resonance now holds at ff_hot, but c4_ff is still over 175 fF at both corners. At ff_hot the
schematic alone reaches 167.53 fF, which leaves 7.5 fF for the wiring and the drain junctions of
the drawn devices, against about 24 fF of wiring a side in this layout. The budget or the node 4
device sizes need another look.

After the bias change of commit 52a6254 (cascoded bias core, vcn at 0.84 of vdd), the gyrator
testbench on the same drawn core gives 117.15 MHz and 176.88 fF at tt, 125.75 MHz and 172.56 fF at
ss_cold, and 101.04 MHz and 216.32 fF at ff_hot (sign-off run of that commit, extracted). The
layout is unchanged, so the rise at ff_hot is in the devices' own capacitance at their new
operating points; which of the two bias changes moved it has not been separated yet. The
resonance clears its 100 MHz by 1 MHz there.

Smaller devices on node 4
-------------------------

Node 4 carries the drains of g6's cascodes and loads and the input gates of g7 and g8. Two changes
were tried on the schematic core in the gyrator testbench at ff_hot (commit ef2186d with the
change), where the unchanged core gives 186.2 fF a side and 109.8 MHz:

==================================================================  ======  =========
Change                                                              c4_ff   f_res_mhz
==================================================================  ======  =========
g6's cascodes at half width (16u, four fingers)                     153.9   117.5
g7 and g8 input pairs at L=0.35u and the same W/L (5.6u)            150.4   120.6
both                                                                118.1   132.4
==================================================================  ======  =========

The g6 cascodes carried both input pairs at under the gm cells' current density, so their drains
were twice as wide as node 4 needed. The shorter input pairs of g7 and g8 halve their gate area
at the same gm. Both changes together give 102.3 fF at tt and 99.4 fF at ss_cold on the
schematic core, and the trim testbench with them gives f0 9.99 MHz and Qp 2.00 at ss_cold and
9.90 MHz and 1.73 at ff_hot, as before.

The core is now drawn with both changes. On the extracted core the gyrator sign-off run gives
127.0, 124.1 and 144.4 fF a side and 133.4, 140.5 and 118.7 MHz at tt, ss_cold and ff_hot, with
DRC and LVS passing (``signoff run signoff/gyrator.toml``, the change on top of commit ef2186d).
The node 4 budget is met. The shorter pairs of g7 and g8 have about 1.4 times the offset of
0.5 um pairs, and the receiver's mismatch rows run with them.
