* Devrez gyrator core

* g6 senses in3 - node 3 and drives node 4, g7 senses node 4 and drives node 3 across C3,
* g8 senses node 4 and drives node 2 of the biquad. Node 4 carries no capacitor of its own.
* The common-mode amplifiers of nodes 3 and 4 sit in the biquad and drive cm3g and cm4g.
.subckt gyrator vdd vss in3p in3n n4p n4n n3p n3n o2p o2n vbn vcn cm2g cm3g cm4g

* g6 pair on in3
* four units of the gm cell's pair and tail
xg6a1 g6dp in3p g6ta vss sg13_lv_nmos w=9.6u l=0.4u ng=4
xg6a2 g6dn in3n g6ta vss sg13_lv_nmos w=9.6u l=0.4u ng=4
xg6ta g6ta vbn vss vss sg13_lv_nmos w=192u l=2u ng=32

* g6 pair on node 3
* crossed, so node 4 integrates in3 - node 3
xg6b1 g6dp n3n g6tb vss sg13_lv_nmos w=9.6u l=0.4u ng=4
xg6b2 g6dn n3p g6tb vss sg13_lv_nmos w=9.6u l=0.4u ng=4
xg6tb g6tb vbn vss vss sg13_lv_nmos w=192u l=2u ng=32

* g6 cascodes and loads
* Both pairs sum below one cascode, so node 4 sees one cell's drains (eight units). The cascode
* keeps node 4's conductance under a tenth of the uncascoded 54 uS, and its width holds its drains
* on node 4 near the first cut's.
xg6c1 n4n vcn g6dp vss sg13_lv_nmos w=48u l=0.4u ng=8
xg6c2 n4p vcn g6dn vss sg13_lv_nmos w=48u l=0.4u ng=8
* loads
* Three quarters of each load on a fixed bias, one quarter on the common-mode loop. The gm cell's
* 24u/2u a unit would put three times the drains on node 4, so g6 keeps 64u a side at L=1u.
* At ss, 105 C, 1.08 V that leaves the fixed loads 19 mV over their Vdsat and the signal allowance.
xg6l1 n4n g6pa vdd vdd sg13_lv_pmos w=24u l=1u ng=3
xg6l2 n4p g6pa vdd vdd sg13_lv_pmos w=24u l=1u ng=3
xg6l3 n4n g6pb vdd vdd sg13_lv_pmos w=24u l=1u ng=3
xg6l4 n4p g6pb vdd vdd sg13_lv_pmos w=24u l=1u ng=3
xg6u1 n4n cm4g vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xg6u2 n4p cm4g vdd vdd sg13_lv_pmos w=16u l=1u ng=2
* fixed load bias
* Half cells as in the gm cell, one for each pair, each on its own pair's inputs and each biasing
* the half of the fixed loads that its pair's current flows through. With one half cell for both
* pairs a low node 3 starved the second pair's tail while its share of the loads stayed on, and
* node 4 rose and held node 3 down through g7.
xg6pda g6pa g6pa vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xg6ra1 g6pa in3p g6pta vss sg13_lv_nmos w=1.2u l=0.4u ng=1
xg6ra2 g6pa in3n g6pta vss sg13_lv_nmos w=1.2u l=0.4u ng=1
xg6psa g6pta vbn vss vss sg13_lv_nmos w=24u l=2u ng=4
xg6pdb g6pb g6pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xg6rb1 g6pb n3n g6ptb vss sg13_lv_nmos w=1.2u l=0.4u ng=1
xg6rb2 g6pb n3p g6ptb vss sg13_lv_nmos w=1.2u l=0.4u ng=1
xg6psb g6ptb vbn vss vss sg13_lv_nmos w=24u l=2u ng=4

* g7 and g8
* Six units, so each tail carries the 45 uA that C3 takes at 40 MHz with margin, at the
* reference density, whose tails keep their Vds. Four units at 1.5 times the current put their
* tails 44 mV lower, into triode at ss, 105 C, 1.08 V. L=0.35u keeps their gates on node 4 small.
xg7 vdd vss n4p n4n n3p n3n vbn vcn cm3g gmcell units=6 lin=0.35u
xg8 vdd vss n4p n4n o2p o2n vbn vcn cm2g gmcell units=6 lin=0.35u

* C3
* 5 pF a side to ground, 57.7 um square at 1.5 fF/um2
xc3p n3p vss cap_cmim w=57.7u l=57.7u
xc3n n3n vss cap_cmim w=57.7u l=57.7u
.ends gyrator
