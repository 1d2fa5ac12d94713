* Devrez gm cell

* One fully differential transconductor of `units` unit cells (157 uS each at typical).
* strong=0 runs the input pair at 13 uA a device a unit, gm/Id near 12. strong=1 runs the same
* pair at 19.5 uA for the cells that must drive node 3 and node 4 at 40 MHz. Its gm is then about
* 1.3 units, and its tail keeps 0.1 V beyond saturation, which a narrower pair at gm/Id 8 did not.
* A quarter of each load hangs on cmg, which the node's common-mode amplifier drives. Every cell
* on a node shares that cmg, so a node has one common-mode loop however many cells drive it.
.subckt gmcell vdd vss inp inn outp outn vbn vcn cmg units=1 strong=0 lin=0.5u
.param share={2 + strong}
.param fingers={max(1, floor(units + 0.5))}

* input pair
* W/L=4 sets gm/Id 12 at 13 uA. L=0.5u keeps the offset low. The cells on node 4 use lin=0.35u,
* which halves their gate area and node 4's load at the same gm.
xin1 dp inp tail vss sg13_lv_nmos w={4*lin*units} l={lin} ng={fingers}
xin2 dn inn tail vss sg13_lv_nmos w={4*lin*units} l={lin} ng={fingers}

* tail
* One 8u/2u device per 13 uA, the mirror unit that vbn is generated for. L=2u keeps the tail's
* gds low, because node 3 and node 4 couple through their tails' common-mode conductance.
xtail tail vbn vss vss sg13_lv_nmos w={8u*share*units} l=2u ng={max(1, floor(share*units + 0.5))}

* cascodes
* wide so Vgs stays under the input Vgs and the pair keeps 0.2 V of Vds
xcas1 outn vcn dp vss sg13_lv_nmos w={4u*units} l=0.5u ng={fingers}
xcas2 outp vcn dn vss sg13_lv_nmos w={4u*units} l=0.5u ng={fingers}

* loads
* Three quarters of each load sits on the fixed bias pb and one quarter on cmg. The common-mode
* loop then sees a quarter of the gate area, which keeps the pole at cmg above its crossover.
* L=2u gives gds/Id near 0.05 /V and A0 near 88 at tt. At ff_hot the cascodes lose their Vds
* and A0 falls to about 35.
xload1 outn pb vdd vdd sg13_lv_pmos w={3u*share*units} l=2u ng={max(1, floor(share*units + 0.5))}
xload2 outp pb vdd vdd sg13_lv_pmos w={3u*share*units} l=2u ng={max(1, floor(share*units + 0.5))}
xtune1 outn cmg vdd vdd sg13_lv_pmos w={1u*share*units} l=2u ng=1
xtune2 outp cmg vdd vdd sg13_lv_pmos w={1u*share*units} l=2u ng=1

* fixed load bias
* 13 uA into a diode of the loads' density, 9.75 uA a side a unit. The sink has the tail's
* 8u finger, because a 4u finger carried 17 % less than the tail at ss_cold and starved the
* fixed share.
xpbd pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xpbs pb vbn vss vss sg13_lv_nmos w=8u l=2u ng=1
.ends gmcell
