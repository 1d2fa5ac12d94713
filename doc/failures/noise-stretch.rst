Output noise over the stretch goal
==================================

The noise testbench integrates the differential noise at node 1 from 5 to 20 MHz. The sign-off run
gives 132 uVrms at tt and 149 uVrms at ff_hot, against the stretch goal of 120 uVrms, and 112 uVrms
at ss_cold. The noise comes from the transconductors. Ranked by the per-device figures ngspice
prints for the trimmed core at tt (extracted gyrator core, code 8), the gyrator section carries
47 % of the sum of their squares, g5 17 %, g2 14 %, g1 9 %, g4 7 % and g3 6 %. The post-amplifier,
the common-mode amplifiers and the bias blocks add under 1 %. Inside the cells the input pairs and
the PMOS loads contribute about equally, although a load's gm is half an input device's (gm/Id
near 6 against 11 at tt).

Attempts
--------

Every run below is a noise analysis of the trim testbench's circuit at the corner's sign-off code
(tt code 8, ff_hot code 3), schematic throughout with the gyrator core as schematic too, built on
commit ef2186d. The baseline there is 131.9 uVrms at tt (f0 9.87 MHz, Qp 1.95) and 148.4 uVrms at
ff_hot (f0 9.91 MHz, Qp 1.73).

=====================================================  ==========  ==========  ======  ========
Change to every gm cell and the gyrator section        noise, tt   noise,      Qp, tt  Qp,
                                                       (uVrms)     ff_hot              ff_hot
=====================================================  ==========  ==========  ======  ========
1. fixed loads and their bias diodes at a quarter of   101.8       not run     1.41    not run
   the width, L=2u
2. fixed loads and diodes at a quarter of W/L, L=4u    100.4       not run     1.41    not run
3. every cell 1.21 times wider, C1, C2 and C3 1.21     117.8       133.5       1.88    1.69
   times larger
=====================================================  ==========  ==========  ======  ========

Attempts 1 and 2 lower the loads' gm and their noise, but the loads leave saturation. At 1.2 V a
load has 0.44 V across it, and at a quarter of W/L its Vdsat rises to 0.48 V, so its gds grows
from 2.1 uS to 13 uS, the cell's gain collapses, and Qp falls to 1.41 with the gain at f0 at 0.77.
Quartering the common-mode share of the loads as well made the common-mode loops lose the nodes
(node 1 settled at 0.22 V). Degenerating the loads with rppd instead needs 0.17 V or more across
the resistor for a useful gain, which the node's common mode at 0.64 of the supply does not leave
at 1.08 V.

Attempt 3 scales the filter's admittance level, which lowers the kT/C noise as the square root of
the scale. It meets the goal at tt, but ff_hot stays at 133.5 uVrms and Qp there falls to 1.69,
under its row's 1.7. The testbench's supply current rises from 1.65 mA to 1.88 mA at tt. Meeting
120 uVrms at ff_hot this way needs a scale near (148.4/120)^2 = 1.53, which adds about 0.6 mA and
takes the receiver's idle current to about 2.3 mA, over its 2.2 mA row, and it also needs the
gyrator core redrawn. No attempt is kept, and the stretch row stays listed.
