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
resonance clears its 100 MHz by 1 MHz there. Open, listed in
``signoff/pending``.
