* Devrez Neag 2 biquad

* node 2's common-mode amplifier
* Global, because the model testbench places the same amplifier. Its 2 um wide pairs and 92 um
* capacitor keep the loop's crossover and its integrator's zero low. With 4 um wide pairs the
* loop had 43 degrees at tt.
.param node2_ws=2u node2_ciw=92u

* Receiver mode drives in3 and holds in1 and in2 at vcm. The band-pass is taken from node 1
* (out1) and the high-pass from node 2 (out2).
.subckt biquad vdd vss in1p in1n in2p in2n in3p in3n out1p out1n out2p out2n n4p n4n vbn vcm vcn
+ cm1c cm1g cm2c cm2g cm3c cm3g cm4c cm4g g3units=1.84

* node 1 cells
xg1 vdd vss in1p in1n out1p out1n vbn vcn cm1g gmcell units=2
xg5 vdd vss out2n out2p out1p out1n vbn vcn cm1g gmcell units=4

* node 2 cells
* g3 is two units less the output conductance of the 18 units on nodes 1 and 2 and the
* post-amp's input, measured at typical, so that Qp is 2 there
xg2 vdd vss out1p out1n out2p out2n vbn vcn cm2g gmcell units=4
xg3 vdd vss out2n out2p out2p out2n vbn vcn cm2g gmcell units={g3units}
xg4 vdd vss in2p in2n out2p out2n vbn vcn cm2g gmcell units=2

* gyrator with g8 into node 2
xgyr vdd vss in3p in3n n4p n4n n3p n3n out2p out2n vbn vcn cm2g cm3g cm4g gyrator

* common-mode amplifiers, one a node
* Each drives cmNc, and the level above ties cmNc to the load gates cmNg, so the cmfb testbench
* can break every loop of a node at one point.
xcm1 vdd vss out1p out1n vcm cm1c vbn cmamp ws=4u ciw=65u np=2
xcm2 vdd vss out2p out2n vcm cm2c vbn cmamp ws={node2_ws} ciw={node2_ciw} np=2
xcm3 vdd vss n3p n3n vcm cm3c vbn cmamp ws=8u np=2
xcm4 vdd vss n4p n4n vcm cm4c vbn cmamp ws=2.8u ls=0.35u wi=1.4u li=0.35u ciw=55u np=2 nd=1

* C1 and C2
* 2.375 pF halves with opposite plates, so both sides carry the same plate parasitic. Each side
* also has 0.5 pF to ground, which slows the common-mode loop of the node, and
* 2 x 4.75 pF + 0.5 pF keeps 10 pF a side for the differential signal.
xc1a out1p out1n cap_cmim w=39.8u l=39.8u
xc1b out1n out1p cap_cmim w=39.8u l=39.8u
xc1p out1p vss cap_cmim w=18.3u l=18.3u
xc1n out1n vss cap_cmim w=18.3u l=18.3u
xc2a out2p out2n cap_cmim w=39.8u l=39.8u
xc2b out2n out2p cap_cmim w=39.8u l=39.8u
xc2p out2p vss cap_cmim w=18.3u l=18.3u
xc2n out2n vss cap_cmim w=18.3u l=18.3u

* estimated wire loads
cw1p out1p vss 20f
cw1n out1n vss 20f
cw2p out2p vss 25f
cw2n out2n vss 25f
.ends biquad
