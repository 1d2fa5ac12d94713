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
   * - Every transconductor is an sg13_lv differential pair with nmos cascodes and pmos loads,
       A0 near 104 at typical and 64 at ff_hot.
     - A plain pair at L = 0.5 um gives gm*ro near 30. Longer input devices would load node 4
       beyond its 200 fF budget, so the gain comes from the cascodes and 2 um loads.
   * - The circuit is fully differential, and each negative sign of the single-ended schematic
       is a crossed pair (g3, g5 and g6's pair on node 3).
     - A real transconductor has no inverting output that costs nothing.
   * - Every node has one common-mode amplifier (``cmamp``) that steers a quarter of the load of
       every cell on the node. Three quarters of each load sit on a fixed bias.
     - A differential node needs its common mode held, and parallel loops on one node can only be
       judged together. The amplifier's integrating path gives a loop gain of 60 or more at DC,
       which overrides the cross path between nodes 3 and 4 through the tails. The split load
       keeps the pole at the load gates above the loop's crossover.
   * - C1 and C2 are two 2.375 pF cap_cmim halves across the node with opposite plates, plus
       0.5 pF a side to ground. C3 is 5 pF from each side of node 3 to ground.
     - Across the node, 4.75 pF counts twice, so each side sees the paper's 10 pF with half the
       area. The 0.5 pF to ground gives the common-mode loop a capacitance to work against. C3 at
       5 pF a side halves node 4's swing for the 40 MHz interferer.
   * - Unit cell of 157 uS, g1 = g4 = 2 units, g2 = g5 = g6 = 4 units, g3 = 1.84 units, g7 and g8
       four units at 1.5 times the unit current.
     - Equations (15) with f0 = fz = 10 MHz, Qp = 2, Qz = 1 and unity band-pass gain. g7 and g8
       carry the current that C3 takes at 40 MHz. Only their ratio sets the gain, so their extra
       gm cancels.
   * - gm follows 1/R of an rppd through a constant-gm bias, trimmed by a 4-bit code.
     - f0 is proportional to gm/C. The trim takes out the rppd and MIM spread once, at test.
   * - The receiver drives in3 and takes the band-pass from node 1.
     - In this mode the signal crosses the gyrator, so the drawn core bears on the response.
       The paper's band-pass from in2 to node 2 remains available.
   * - g3 is lowered from 2 to 1.84 units.
     - It takes out the output conductance of the 18 units on nodes 1 and 2 and the
       post-amplifier's input, measured at typical.

Error before correction
-----------------------

The porting testbench (``make porting``) trims the receiver at typical, measures one unit's gm on
the trimmed bias and computes the ideal f0 of 4 gm / (2 pi 10 pF). It then measures f0 and Qp of
the band-pass at node 1 with g3 at two units and at 1.84 units. The figures come from the
schematic at tt, 1.2 V and 27 C, code 8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Ideal
     - g3 = 2 units
     - g3 = 1.84 units
   * - f0
     - 10.19 MHz
     - 9.90 MHz (-2.9 %)
     - 9.90 MHz (-2.8 %)
   * - Qp
     - 2.00
     - 1.85 (-7.6 %)
     - 2.03 (+1.5 %)

The f0 error also holds the cells' own capacitance on nodes 1 and 2, which the testbench does not
separate from their output conductance. The trim takes it out with the process spread.
