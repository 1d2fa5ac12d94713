* Devrez gm cell

* One fully differential transconductor of `units` unit cells (157 uS each at typical), each
* input device at the bias core's current and the reference device's density. A quarter of each
* load hangs on cmg, which the node's common-mode amplifier drives. Every cell on a node shares
* that cmg, so a node has one common-mode loop.
.subckt gmcell vdd vss inp inn outp outn vbn vcn cmg units=1 lin=0.4u
.param fingers={max(1, floor(units + 0.5))}
.param tailw={48u*units}
.param loadw={18u*units}
.param tunew={6u*units}

* input pair
* W/L 6 equals the bias core's reference device, so gm follows 1/R. The pair's Vgs is set by
* its density alone, and vcm is a copy of it over the tails' Vds, so the tails keep their Vds
* at every corner. A denser pair would leave the cascode more of its Vgs at ff, 105 C, and a
* sparser one more room for the loads at ss, 105 C, 1.08 V.
xin1 dp inp tail vss sg13_lv_nmos w={6*lin*units} l={lin} ng={fingers}
xin2 dn inn tail vss sg13_lv_nmos w={6*lin*units} l={lin} ng={fingers}

* tail
* 24u/2u per unit current in 6 um fingers, like the bias core's vbn device. Every mirror here
* keeps 6 um fingers, because the kit's devices carry less current per um in wider fingers.
xtail tail vbn vss vss sg13_lv_nmos w={tailw} l=2u ng={max(1, floor(tailw/6u + 0.5))}

* cascodes
* The pair's Vds and the cascode's add up to the pair's Vgs, because inputs and outputs sit at
* vcm. vcn puts the pair's Vds about 20 to 65 mV over its Vdsat, and at ff, 105 C the cascode
* works in triode with a gm/gds of about 4, which keeps A0 near 50 (device headroom table).
xcas1 outn vcn dp vss sg13_lv_nmos w={6.4u*units} l=0.4u ng={fingers}
xcas2 outp vcn dn vss sg13_lv_nmos w={6.4u*units} l=0.4u ng={fingers}

* loads
* Three quarters of each load on the fixed bias pb, one quarter on cmg. 24u/2u a side per unit
* keeps them 67 mV or more over their Vdsat and the signal at every point of the device
* headroom table.
xload1 outn pb vdd vdd sg13_lv_pmos w={loadw} l=2u ng={max(1, floor(loadw/6u + 0.5))}
xload2 outp pb vdd vdd sg13_lv_pmos w={loadw} l=2u ng={max(1, floor(loadw/6u + 0.5))}
xtune1 outn cmg vdd vdd sg13_lv_pmos w={tunew} l=2u ng={max(1, floor(tunew/6u + 0.5))}
xtune2 outp cmg vdd vdd sg13_lv_pmos w={tunew} l=2u ng={max(1, floor(tunew/6u + 0.5))}

* fixed load bias
* A half cell: one tail unit under two half pair devices on the cell's own inputs, so the sink
* sits at the tail's own Vds and follows it when the input common mode moves. The mirrors lose
* about 0.45 of their current per volt of Vds. A sink at the diode's Vds carried 20 % more than
* the tails, and one under a device at vcm held the loads on while a low node 1 starved g2's
* tail, so nodes 1 and 2 swung 0.5 V in a limit cycle.
xpbd pb pb vdd vdd sg13_lv_pmos w=24u l=2u ng=4
xpbr1 pb inp pbt vss sg13_lv_nmos w={3*lin} l={lin} ng=1
xpbr2 pb inn pbt vss sg13_lv_nmos w={3*lin} l={lin} ng=1
xpbs pbt vbn vss vss sg13_lv_nmos w=24u l=2u ng=4
.ends gmcell
