gm cell DC gain at the fast, hot corner
=======================================

The gm cell is an NMOS pair (2u/0.5u a unit) on a 2 um tail, with 4u/0.5u NMOS cascodes whose
gates sit on vcn, into PMOS loads of 2 um length. Three quarters of each load hang on the fixed
bias pb and one quarter on cmg, which the node's common-mode amplifier drives. The inputs and the
outputs of every cell rest at vcm, 0.64 of vdd, and vcn sits at 0.84 of vdd. The DC gain is

    A0 = gm / (gds,load + gds,tune + gds,in gds,cas / gm,cas)

and the *Porting note* assumes at least 50, because Qp falls as the 1/A0 terms grow. The gm cell
testbench gives 34.6 at ff_hot and 22.3 at ff_hot_low, the crossing at ff, 105 C and 1.08 V, and
Qp at ff_hot is 1.73 (the rows "as is" in the tables below).

Cause
-----

The operating points below are one unit of the testbench's cell, read from an operating-point run
of each corner's testbench deck, which is not committed (schematic, commit a6260cf). At ff_hot the
constant-gm bias runs each input device at 25 uA, against 15 uA at tt, so every overdrive is
larger.

=========  ===============  ============  ============  ============
Device     Figure           tt            ff_hot        ff_hot_low
=========  ===============  ============  ============  ============
input      Vds, Vdsat (V)   0.274, 0.179  0.307, 0.249  0.265, 0.245
cascode    Vds, Vdsat (V)   0.203, 0.152  0.159, 0.212  0.167, 0.207
cascode    gm/gds           14.3          4.4           5.5
load       Vsd, Vdsat (V)   0.431, 0.277  0.477, 0.378  0.404, 0.368
load       gds (uS)         1.08          2.44          4.57
=========  ===============  ============  ============  ============

Two headroom limits set the output conductance:

1. Because inputs and outputs share vcm, the input device and its cascode must share exactly the
   input's Vgs (0.47 V at ff_hot). The cascode gets Vgs,cas less (vcn - vcm), that is Vgs,cas less
   0.2 vdd. At ff and 105 C its Vth is 0.25 V and 0.2 vdd is 0.26 V at 1.32 V, so the cascode sits
   at 0.16 V against a 0.21 V Vdsat and multiplies the pair's output resistance by about 4 rather
   than 14. The cascoded side gives 2.5 uS at ff_hot.
2. The load has vdd - vcm, 0.36 vdd, which is 0.39 V at 1.08 V, against a 0.37 V Vdsat at 19 uA.
   Its gds doubles from ff_hot to ff_hot_low (2.44 to 4.57 uS) and then carries two thirds of the
   cell's 7.6 uS.

At ff_hot the two sides take about half each (2.8 uS load, 2.5 uS cascoded side, A0 = 35). At
ff_hot_low the load leaves saturation, which is why A0 collapses to 22 there.

The cascode in triode also couples the pair's drain capacitance to the output. The output
capacitance of an 8-unit cell, as g6 presents to node 4, is 72 fF a side at tt and 111 fF at
ff_hot. That is the rise of node 4 from 177 fF to 216 fF at ff_hot that the note *Node 4
capacitance of the drawn core against its budget* left open. The gyrator testbench with vcn at
0.80 of vdd (attempt 1 below) confirms it.

Attempts
--------

Each attempt was made on the worktree's copy of the cell and of the bias block and then taken
back. Every figure comes from uncommitted changes on top of commit a6260cf, schematic except where
the drawn core is named as extracted, with ``signoff sim`` at one thread and no mismatch samples.
The gm cell testbench ran from the block configuration (tt, ss_cold, ff_hot) and the crossings
configuration (ff_hot_low). The trim testbench (ff_hot and tt, and ff_hot_low for attempt 3) and
the common-mode testbench (ss_cold) ran from the receiver and crossings configurations with the
drawn core extracted. The drawn core keeps its own g6, g7 and g8 there, so only g1 to g5 carry
the change, except for vcn, which reaches every cell.

The capacitance columns come from an AC deck made for this note, which is not committed: one cell
with its inputs at vcm and its outputs held at vcm by sources of 0.5 V each side at 10 MHz, its
load gates set by a common-mode amplifier that senses a quiet copy of vcm, and the capacitance
taken from the imaginary part of the output current. It uses each testbench run's corner and cells.
A figure in bold misses its limit.

1. Lower cascode gate. The divider tap of vcn moves back from 0.84 to 0.80 of vdd, which gives the
   cascode 53 mV more Vds at 1.32 V and takes it from the input device. No gm cell device changes,
   so no redraw.
2. Wider loads. Load, tuned quarter and the pb diode go to twice the width at L = 2 um. The load's
   overdrive falls from 0.43 V to 0.30 V at ff_hot, which leaves 0.09 V of margin at 1.08 V.
3. Wider loads as in attempt 2, cascodes 8u/0.5u and vcn at 0.76 of vdd. The wider cascode's lower
   Vdsat gives the pair and cascode together about 0.03 V back, and the lower vcn hands it to the
   cascode.

gm cell testbench, A0:

==========  =====  =======  ======  ==========
Attempt     tt     ss_cold  ff_hot  ff_hot_low
==========  =====  =======  ======  ==========
as is       88.0   117.1    34.6    22.3
1           86.6   116.2    38.6    22.3
2           96.2   115.5    50.1    37.8
3           96.3   116.3    61.7    42.3
==========  =====  =======  ======  ==========

gm cell testbench, gm (uS) and output common mode (mV):

==========  ============  ============  ============  ============
Attempt     tt            ss_cold       ff_hot        ff_hot_low
==========  ============  ============  ============  ============
as is       159.7, +1.6   139.2, +2.2   175.1, -1.0   165.1, -14.8
1           158.1, +1.6   138.5, +2.2   169.8, -0.9   157.8, -14.6
2           159.7, +7.1   139.2, +3.7   175.1, +18.6  165.1, +10.1
3           160.0, +7.1   139.6, +3.7   175.0, +18.7  166.2, +10.2
==========  ============  ============  ============  ============

In attempts 2 and 3 part of the gain at ff_hot comes from that common-mode offset, which gives
the cascode more Vds. With the outputs held at vcm the AC deck below gives 42.6 and 56.1.

Trim testbench:

==========  ======================================  ======================================
Attempt     tt: f0 (MHz), Qp, code, drift (%)       ff_hot: f0 (MHz), Qp, code, drift (%)
==========  ======================================  ======================================
as is       9.86, 1.95, 8, 0.00                     9.90, 1.73, 3, -2.56
1           10.12, 1.94, 9, -0.02                   9.72, 1.80, 3, **-3.37**
2           9.82, 1.97, 8, -0.01                    9.84, 1.77, 3, -2.73
3           10.18, 1.96, 9, -0.02                   9.83, 1.86, 3, -2.68
==========  ======================================  ======================================

The untrimmed f0 at tt is 9.86 MHz as is, 9.75 with attempt 1, 9.82 with attempt 2 and 9.80 with
attempt 3, so attempts 1 and 3 move the tt code from 8 to 9. The ff_hot code stays at 3, the foot
of the range. The worst node common mode of the trim testbench is 1.9 mV as is, and 8.7 mV on
node 1 with attempts 2 and 3 (limit 25 mV).

Capacitance, a side:

==========  ==========================  ==========================  ============================
Attempt     one unit, tt and ff_hot     g6 size (8 units), node 4   g7 size (4 units, strong), C3
==========  ==========================  ==========================  ============================
as is       10.7, 15.7 fF               72.4, 111.4 fF              48.1, 68.6 fF
1           10.5, 13.4 fF               71.0, 93.8 fF               47.4, 61.4 fF
2           15.8, 19.7 fF               110.3, 140.2 fF             76.9, 90.8 fF
3           19.8, 21.9 fF               131.9, 148.1 fF             88.4, 97.0 fF
==========  ==========================  ==========================  ============================

Node 4 and its resonance with the gyrator, C3/(g6 g7), for the drawn core. Attempt 1 is measured
with the gyrator testbench at ff_hot (extracted core). For attempts 2 and 3 the core would have to
be redrawn, so their figures are estimates: the extracted figures as is, plus the change of the
8-unit cell's output capacitance, and the resonance scaled by the square root of the capacitance
ratio of node 4 and of C3. The same estimate gives 198.8 fF and 105.5 MHz for attempt 1, against
195.7 fF and 103.4 MHz measured, because attempt 1 also lowers gm by 3 %.

==========  =================================  =================================
Attempt     tt: node 4 (fF), resonance (MHz)   ff_hot: node 4 (fF), resonance (MHz)
==========  =================================  =================================
as is       176.9, 117.2 (extracted)           216.3, 101.0 (extracted)
1           not run                            195.7, 103.4 (extracted)
2           215, 106 (estimate)                245, **95** (estimate)
3           236, 101 (estimate)                253, **93** (estimate)
==========  =================================  =================================

C3 takes 22 to 40 fF more in attempts 2 and 3, under 1 % of its 5 pF.

Attempt 3 meets A0 = 50 at ff_hot and keeps the gm cell and trim figures within their limits at
tt and ff_hot. At the ff_hot_low crossing its trim testbench gives Qp = 1.80 against 1.62 as is,
f0 = 9.31 MHz (code 3, drift -7.9 %), and node common modes of 18.0 mV on node 1 and 19.5 mV on
node 3. The common-mode loops of attempts 2 and 3 do not hold, though. The common-mode testbench
at ss_cold gives the phase margins below, in degrees.

==========  ========  ========  ========  ========
Attempt     node 1    node 2    node 3    node 4
==========  ========  ========  ========  ========
as is       52.7      51.1      64.2      51.6
2           **25.5**  **40.2**  64.3      51.7
3           **25.6**  **40.3**  63.8      51.7
==========  ========  ========  ========  ========

The tuned quarter of every load on nodes 1 and 2 has twice the gate area, so the pole at cmg falls
toward the loop's crossover, which the split of the load is there to prevent. The trim testbench
at ss_cold and the common-mode testbench at tt and ff_hot were not run for any attempt.

None of the attempts is kept. Attempt 1 misses the trim drift at ff_hot, as the note *Trimmed f0
follows the supply and the temperature* found when vcn sat at 0.80. Attempts 2 and 3 change the gm
cell's devices, which the drawn core repeats. Attempt 3 misses the common-mode phase margin of 45
degrees at ss_cold, as attempt 2 does, and by the estimate above both take node 4's resonance
under 100 MHz at ff_hot.

What it would take
------------------

Attempt 3 reaches the A0 that the biquad needs at ff_hot, and its cost to node 4 comes from g6
alone. g6 is written apart from the gm cell, so the core could keep g6's loads and cascodes as they
are and take attempt 3 in g1 to g5, g7 and g8 only. Node 4 would then see only the lower vcn.
Attempt 1 shows that a lower vcn lowers node 4's capacitance at ff_hot, but vcn at 0.76 of vdd has
not been run on the drawn core. That needs the core redrawn for g7 and g8 and run again through
DRC, LVS and extraction, and the gyrator, trim and common-mode testbenches on the new extraction
at all three corners, node 3's loop included.

The doubled load also moves the output common mode up by 19 mV in the gm cell testbench at ff_hot,
because the common-mode amplifier's diode still matches the old load density, and it doubles the
gate area on cmg. The amplifier's 6u diode would have to follow the load to 12u, and its
compensation would have to be found again for nodes 1 and 2 before the common-mode testbench can
pass at ss_cold.

At 1.08 V and 105 C on ff no attempt reaches 50, because the load has only 0.36 vdd (0.39 V). A
cascoded load does not fit there, because even the doubled load of attempt 2 needs 0.29 V of Vdsat
at 20 uA, which leaves a second PMOS in series 0.1 V. A0 of 50 at that crossing would take a lower
output common mode, at the expense of the tail and input pair, or a cell current that does not rise
by a factor of 1.6 from tt to ff_hot, as the constant-gm bias now makes it.
