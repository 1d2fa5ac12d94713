* Devrez common-mode amplifier

* One amplifier holds one node of the biquad at vcm. It drives the steered quarter of every load
* on the node through out, a diode. A proportional path and an integrating path share that diode.
* The integrator is kept slow, with its zero placed low against the node's own common-mode pole,
* because an amplifier whose zero sat well above that pole held start-up in a limit cycle.
.subckt cmamp vdd vss inp inn vcm out vbn ws=8u ls=1u wi=4u li=1u ciw=40u np=1 nd=0

* proportional sense pairs
* Each side of the node faces vcm in a pair of its own, so the gates sense the common mode and
* never load the differential signal. W/L 8 keeps their Vgs near the cells' own, so their tails
* keep their Vds now that vcm sits a pair's Vgs over the cells' tails. ws sets the loop gain.
* Node 4 takes short pairs, because their gates count against its 175 fF a side.
xsp1 side inp tailp vss sg13_lv_nmos w={ws} l={ls} ng=1
xsr1 out vcm tailp vss sg13_lv_nmos w={ws} l={ls} ng=1
xsn1 side inn tailn vss sg13_lv_nmos w={ws} l={ls} ng=1
xsr2 out vcm tailn vss sg13_lv_nmos w={ws} l={ls} ng=1

* sense side diode
* A copy of the output diode, so both devices of each pair see the same Vds. With the node's
* side on the supply the short pairs of node 4 held it 37 mV under vcm.
xmdd side side vdd vdd sg13_lv_pmos w={18u*(np-nd)} l=2u ng={3*(np-nd)}

* proportional tails
* np mirror units each, so the diode's gm puts the pole at out, where every steered load gate of
* the node hangs, well above the loop's crossover
xtp tailp vbn vss vss sg13_lv_nmos w={24u*np} l=2u ng={4*np}
xtn tailn vbn vss vss sg13_lv_nmos w={24u*np} l=2u ng={4*np}

* integrating sense pairs
* A node above vcm pulls int down, and the source on out then lifts out. Their tails carry
* a quarter unit, which with ci puts the integrator's zero below the node's own common-mode pole.
xip1 int inp itailp vss sg13_lv_nmos w={wi} l={li} ng=1
xir1 isum vcm itailp vss sg13_lv_nmos w={wi} l={li} ng=1
xin1 int inn itailn vss sg13_lv_nmos w={wi} l={li} ng=1
xir2 isum vcm itailn vss sg13_lv_nmos w={wi} l={li} ng=1
xitp itailp vbn vss vss sg13_lv_nmos w=6u l=2u ng=1
xitn itailn vbn vss vss sg13_lv_nmos w=6u l=2u ng=1

* integrator mirror and capacitor
xmi isum isum vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmo int isum vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xci int vss cap_cmim w={ciw} l={ciw}

* integral source on out
* A pmos, so int rests near isum and the integrating pairs keep the same drain voltage on both
* sides. Wide, so int stays high enough that the integrating pairs stay saturated at ff_hot. An
* nmos sink held int near 0.4 V and left a 30 mV offset at tt.
xsource out int vdd vdd sg13_lv_pmos w=12u l=2u ng=2

* output diode
* A node above vcm takes current from the vcm side and the source adds to out, so out rises and
* turns the loads down. 18u carries the pairs' unit less the source's share near the density of
* the cells' fixed load bias, so out rests where the steered loads need it. nd units fewer make
* the diode denser, so out can pull the loads further (node 4 at 1.08 V and 105 C).
xmd out out vdd vdd sg13_lv_pmos w={18u*(np-nd)} l=2u ng={3*(np-nd)}

* estimated wire loads
cwo out vss 5f
cwi int vss 3f
.ends cmamp
