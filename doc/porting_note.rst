Porting note
============

The core of Devrez is the Neag 2 universal biquad of Analysis and Comparison of Universal gm-C
Biquad Structures (section II.4). The paper sizes it with transconductors of 1 GOhm output
resistance and 10 pF capacitors (section III, Table 1). This note lists what changed on the way
to sg13_lv devices, and why.

Changes
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Every transconductor is an sg13_lv differential pair of W/L 6 (2.4 um by 0.4 um a unit)
       with nmos cascodes and 24 um by 2 um pmos loads a side a unit.
     - A plain pair at L = 0.4 um gives gm*ro near 12. The cascodes and the long loads give the
       A0 of the table below. The pair's density is the bias core's reference device's, so gm
       follows 1/R.
   * - vcm is set by a pair device over the tails' Vds, not by a share of the supply, and vcn
       sits a fixed offset over vcm.
     - The cell's inputs and outputs sit at vcm, so its tails get vcm less the pair's Vgs and
       its loads the supply less vcm. With vcm at 0.64 of the supply the tails and loads left
       saturation at ss, 105 C, 1.08 V and the biquad collapsed there.
   * - Three quarters of each load sit on a bias from a half cell on the cell's own inputs.
     - The half cell's sink sits at the tail's own Vds and follows it when the input common mode
       moves, so the fixed loads carry three quarters of the tail at every point and a starved
       tail turns its loads down with it (doc/failures, the node 1 and node 2 limit cycle).
   * - The circuit is fully differential, and each negative sign of the single-ended schematic
       is a crossed pair (g3, g5 and g6's pair on node 3).
     - A real transconductor has no inverting output that costs nothing.
   * - Every node has one common-mode amplifier (``cmamp``) that steers a quarter of the load of
       every cell on the node.
     - A differential node needs its common mode held, and parallel loops on one node can only be
       judged together. The amplifier's integrating path gives a loop gain of several hundred at
       DC on nodes 1 to 3 and 15 or more on node 4.
   * - C1 and C2 are two 2.375 pF cap_cmim halves across the node with opposite plates, plus
       0.5 pF a side to ground. C3 is 5 pF from each side of node 3 to ground.
     - Across the node, 4.75 pF counts twice, so each side sees the paper's 10 pF with half the
       area. The 0.5 pF to ground gives the common-mode loop a capacitance to work against. C3 at
       5 pF a side halves node 4's swing for the 40 MHz interferer.
   * - Unit cell of 157 uS, g1 = g4 = 2 units, g2 = g5 = g6 = 4 units, g3 = 1.84 units, g7 and g8
       six units at 0.35 um.
     - Equations (15) with f0 = fz = 10 MHz, Qp = 2, Qz = 1 and unity band-pass gain. g7 and g8
       carry the current that C3 takes at 40 MHz. Only their ratio sets the gain, so their extra
       gm cancels, and at the reference density their tails keep their Vds.
   * - g6 keeps its cascode and takes no cancelling conductance on node 4.
     - Without the cascode node 4's conductance would lag f0 by 2.5 to 5 degrees. A negative
       conductance on node 4 would make it oscillate near its resonance.
   * - gm follows 1/R of an rppd through a constant-gm bias, trimmed by a 4-bit code.
     - f0 is proportional to gm/C. The trim takes out the rppd and MIM spread once, at test.
   * - The receiver drives in3 and takes the band-pass from node 1.
     - In this mode the signal crosses the gyrator, so the drawn core bears on the response.
       The paper's band-pass from in2 to node 2 remains available.
   * - g3 is lowered from 2 to 1.84 units.
     - It takes out the output conductance of the 18 units on nodes 1 and 2 and the
       post-amplifier's input, measured at typical.

Cell gain over the range
------------------------

The gmcell testbench gives a lone unit cell's A0 at the mid-scale code, on the schematic of
commit d9fa5e5, run at each point with ``signoff sim benches/blocks.toml gmcell --corner
tt,ss_cold,ff_hot`` and ``--at`` (ss with the slow passives, ff with the fast ones). At ff, 105 C the cascodes work near the edge of triode,
because a cell's pair and cascode share the pair's Vgs, and A0 is lowest there.

.. list-table::
   :header-rows: 1

   * - Process
     - 1.2 V, 27 C
     - 1.08 V, -40 C
     - 1.32 V, -40 C
     - 1.08 V, 105 C
     - 1.32 V, 105 C
   * - tt
     - 114
     - 118
     - 154
     - 58
     - 89
   * - ss
     - 113
     - 115
     - 154
     - 58
     - 96
   * - ff
     - 115
     - 123
     - 157
     - 48
     - 63

Error before correction
-----------------------

The porting testbench (``make porting``) trims the receiver at typical, measures one unit's gm on
the trimmed bias and computes the ideal f0 of 4 gm / (2 pi 10 pF). It then measures f0 and Qp of
the band-pass at node 1 with g3 at two units and at 1.84 units. The figures come from the
schematic at tt, 1.2 V and 27 C (commit d9fa5e5, code 9).

.. list-table::
   :header-rows: 1

   * - Figure
     - Ideal
     - g3 = 2 units
     - g3 = 1.84 units
   * - f0
     - 10.47 MHz
     - 10.08 MHz (-3.7 %)
     - 10.08 MHz (-3.7 %)
   * - Qp
     - 2.00
     - 1.83 (-8.6 %)
     - 1.99 (-0.6 %)

The f0 error also holds the cells' own capacitance on nodes 1 and 2, which the testbench does not
separate from their output conductance. The trim takes it out with the process spread.
