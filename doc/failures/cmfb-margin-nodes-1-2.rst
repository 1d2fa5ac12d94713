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

Node 2 at the slow, cold, high-supply crossing
----------------------------------------------

The crossings run of commit 52a6254 gave node 2's loop 44.0 degrees at ss_cold_high (ss, -40 C,
1.32 V, rppd and MIM wcs), under the 45 degrees that the sign-off corners must meet. The cmfb
testbench at that crossing gives the same on commit a6260cf (``signoff sim
benches/crossings.toml cmfb``, schematic):

====  ============  ===============  ============
Node  DC loop gain  Crossover (MHz)  Margin (deg)
====  ============  ===============  ============
1     770           11.8             50.0
2     422           11.1             44.0
3     789           4.1              62.2
4     609           41.9             48.3
====  ============  ===============  ============

Node 2's loop gain was also written out over frequency from the same deck, run by ngspice outside
signoff. A fit of one zero and four poles to it puts the integrator's leak near 16 kHz, its zero
at 0.58 MHz, the node's own pole at 1.3 MHz and a further pole at 11.4 MHz. That last pole sits on
the crossover and takes about 44 degrees there. The amplifier's output carries the steered load
gates of every cell on node 2 (27.7 um a side, against 12 um on node 1), so it is most likely that
node's pole, and it is lowest on node 2.

Every attempt changes node 2 alone and keeps 10 pF a side for the differential signal, so f0 and
Qp stay. You can confirm that with the trim testbench at tt, which gave f0 9.86 MHz and Qp 1.95
at code 8 before.

Attempts
~~~~~~~~

1. More of C2 to ground. Its plates to ground go from 0.5 to 1.0 pF a side (18.3 to 25.8 um square)
   and its halves across from 39.8 to 38.75 um, so 2 x 4.52 pF + 1.0 pF still gives 10.04 pF a
   side. Above the node's pole the loop gain falls as the node's capacitance rises. From node 2's
   admittance with the loop closed and the loop gain at 5 and 10 MHz, the node carries about 1.0 pF
   a side at this crossing. 0.55 pF more (MIM at wcs) should then take the crossover to about 8
   MHz, where the unchanged loop has -124 degrees, for about 55 degrees. The crossover fell to 8.5
   MHz as expected, but the margin rose only to 45.6 degrees, because the phase at 8.5 MHz fell 8
   degrees below the unchanged loop's. The added capacitance costs phase that the fit does not
   hold, and its source was not traced. Not kept, because it meets the row by 0.6 degree.
2. Narrower proportional pairs. Node 2's pairs go from 1 to 0.5 um wide (L = 4 um). They run in
   strong inversion, so their gm falls by the square root of two, and with it the loop gain above
   the integrator's zero, while nothing on the node or the output changes. The unchanged loop has a
   gain of 1.41 near 8.8 MHz and -127 degrees there. The integrator's zero moves up by the same
   1.41 and costs about 2 degrees, so about 51 degrees was expected, and the crossing gave 51.9 at
   8.1 MHz. At ff_hot, though, the cmfb testbench failed with a DC loop gain of 0.52 on node 2. An
   operating point of the same deck there, run by ngspice outside signoff, showed the cause. The
   narrower pairs need more Vgs, their tail fell to 59 mV (126 mV with 1 um pairs), the integrator
   ran into the supply (int at 1.18 V) and node 2 sat 93 mV under vcm. Not kept.
3. Kept. Pairs of 0.75 um, and an integrating capacitor of 92 um square instead of 65 um, which
   halves the integrator's gain. The pairs lower the loop gain by 1.15, so the crossover moves to
   10 MHz, where the unchanged loop has 4 degrees more phase. The larger capacitor moves the
   integrator's zero from 0.58 MHz to about 0.3 MHz, which is worth 1.5 to 2 degrees at 10 MHz. At
   ff_hot the pairs' tail keeps 96 mV and node 2 sits 8.4 mV under vcm (operating point as in
   attempt 2, against -4.6 mV with 1 um pairs). The capacitor adds about 4200 um2 of MIM to node
   2's amplifier.

Before the third attempt, each part was screened on node 2's loop alone at ss_cold_high. These
runs use the testbench's deck with node 2's break only, run by ngspice outside signoff, with
uncommitted changes on top of commit a6260cf (schematic):

==========================================  ===============  ============
Node 2's amplifier                          Crossover (MHz)  Margin (deg)
==========================================  ===============  ============
as committed (ws 1 um, ciw 65 um)           11.1             44.0
ws 0.75 um                                  10.0             47.1
ciw 92 um                                   11.1             46.1
integrating pairs 0.5 um wide               11.2             44.7
ws 0.75 um, ciw 92 um                       10.0             49.8
ws 0.75 um, ciw 92 um, C2 as in attempt 1   7.6              51.9
==========================================  ===============  ============

Results
~~~~~~~

Every figure below comes from ``signoff sim`` of the cmfb and trim testbenches with ``-j 1`` and
no mismatch samples, each attempt as an uncommitted change on top of commit a6260cf. The crossing
runs are schematic. At tt, ss_cold and ff_hot the gyrator core is extracted from its layout and the
rest is schematic.

=============================================  ========  =========  =========  =========
Figure                                         Before    Attempt 1  Attempt 2  Attempt 3
=============================================  ========  =========  =========  =========
ss_cold_high: node 2 margin (deg)              44.0      45.6       51.9       49.8
ss_cold_high: node 2 crossover (MHz)           11.1      8.5        8.1        10.0
ss_cold_high: least margin (deg), node         44.0, 2   45.6, 2    48.4, 4    48.4, 4
tt: node 2 margin (deg)                        62.3      61.8       71.8       81.9
tt: least margin (deg), node                   54.4, 4   55.5, 4    54.7, 4    54.5, 4
ss_cold: node 2 margin (deg)                   51.1      52.3       64.5       66.5
ss_cold: least margin (deg), node              51.1, 2   52.3, 2    51.7, 4    51.5, 4
ff_hot: node 2 margin (deg)                    94.8      88.6       failed     112.0
ff_hot: node 2 DC loop gain                    86        86         0.52       53
ff_hot: least margin (deg), node               71.0, 4   71.5, 3    failed     71.1, 4
trim at tt: f0 (MHz)                           9.86      9.856      9.860      9.858
trim at tt: Qp                                 1.95      1.953      1.954      1.953
trim at tt: code                               8         8          8          8
trim at tt: node 2 common mode (mV)                      0.87       -2.85      -0.30
trim at tt: least step (%)                     3.71      3.71       2.24       3.72
=============================================  ========  =========  =========  =========

The trim figures before the attempts are the datasheet's, from the sign-off run of commit cba5742,
which gives the node common modes only together (0.9 to 1.9 mV over nodes 1 to 4). Every other
figure before the attempts comes from ``signoff sim`` runs of a6260cf unchanged. Attempt 2 also
lowered the least trim step at tt from 3.71 to 2.24 %, which was not looked into. At ff_hot,
attempt 3 leaves node 2's loop a DC gain of 53 and a crossover of 1.4 MHz, most likely because its
pairs' tail is near the edge there. The margin is large, but the loop is weaker than before (86 and
4.2 MHz).

The third attempt is committed on top of a6260cf. Its sizes are node 2's amplifier in the biquad,
xcm2, with ws = 0.75 um (was 1 um) and ciw = 92 um (was 65 um). The common-mode amplifiers that the
model testbench places for node 2 follow it. C1, C2 and every other cell are unchanged.

Later runs
~~~~~~~~~~

With the third attempt merged, the crossings run (commit ab90660, schematic) gives least margins
of 49.1, 72.5, 52.7 and 63.7 degrees at ss_cold_high, ff_hot_low, ss_passive_low and
ff_passive_high, and the sign-off run of commit 243f888 gives 57.8, 53.1 and 70.7 degrees at tt,
ss_cold and ff_hot, with node 2's common mode at -0.05, 0.19 and -1.58 mV and the wake, THD,
noise, supply and model rows met (noise is a stretch row and stays over its goal). The 0.75 um
pairs ran in the eight mismatch samples of the wake rows, which all meet their limits.
