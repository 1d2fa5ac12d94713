* Devrez post-amplifier

* Two cascoded stages with rppd loads. Each side of a pair carries one unit of the untrimmed core's
* current at a quarter of its reference device's density (10u/0.5u against 2u/0.5u), so gm
* follows 1/R and each stage's gain is a ratio of rppd resistors. The lower density also leaves
* each load 0.3 to 0.45 V, so the stack fits under 1.08 V at 105 C. The stages are AC-coupled:
* their gates rest on a bias set from the devices, not on the stage before, so neither an offset
* nor the supply reaches the next stage's tail. The threshold divider gives the replica's refp
* and refn around the detector inputs' bias vb, so Vth = refp - refn is a fixed share of vdd.
.subckt postamp vdd vss inp inn outp outn vbp refp refn
.param rload=40u rgate=306u rcouple=612u

* gate and cascode bias
* One unit from the core's pmos mirror through rc, a pair replica and rs: vg sits a pair's Vgs
* over the tails' Vds, and vc a further 0.2 V over it for the pairs' Vds.
xbq vc vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=2
xbc vc vg vss rppd w=0.5u l=17u
xbr vg vg vgs vss sg13_lv_nmos w=10u l=0.5u ng=5
xbs vgs vss vss rppd w=0.5u l=28u
xcvg vg vss cap_cmim w=20u l=20u
xcvc vc vss cap_cmim w=20u l=20u

* tail reference
* The reference sits under a pair replica, at the tails' own Vds. The kit's nmos loses 4 to 7 %
* of its current per 0.1 V of Vds at these lengths, so a plain diode would set the tails by
* its Vgs, not by the core's current.
xbt vbt vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=2
xtr vbt vg vt vss sg13_lv_nmos w=10u l=0.5u ng=5
xtt vt vbt vss vss sg13_lv_nmos w=16u l=4u ng=4
xcvbt vbt vss cap_cmim w=20u l=20u

* input coupling
* 0.5 pF and 160 kOhm put the corner near 2 MHz, which takes the 2.5 MHz interferer down against
* the tone. PLUS faces node 1 to keep the bottom-plate parasitic off the filter.
xcin1 inp g1p cap_cmim w=18u l=18u
xcin2 inn g1n cap_cmim w=18u l=18u
xrin1 g1p vg vss rppd w=0.5u l={rgate}
xrin2 g1n vg vss rppd w=0.5u l={rgate}

* first stage
xa1 c1n g1p s1 vss sg13_lv_nmos w=10u l=0.5u ng=5
xa2 c1p g1n s1 vss sg13_lv_nmos w=10u l=0.5u ng=5
xac1 d1n vc c1n vss sg13_lv_nmos w=16u l=0.5u ng=4
xac2 d1p vc c1p vss sg13_lv_nmos w=16u l=0.5u ng=4
xta s1 vbt vss vss sg13_lv_nmos w=32u l=4u ng=8
xla1 vdd d1n vss rppd w=0.5u l={rload}
xla2 vdd d1p vss rppd w=0.5u l={rload}

* interstage coupling
* 1.5 pF and 320 kOhm, so the bias resistors load the stage by 7 % and the corner sits near
* 0.3 MHz. The bottom plate faces the driving stage.
xck1 g2p d1n cap_cmim w=32u l=32u
xck2 g2n d1p cap_cmim w=32u l=32u
xrk1 g2p vg vss rppd w=0.5u l={rcouple}
xrk2 g2n vg vss rppd w=0.5u l={rcouple}

* second stage
xb1 c2n g2p s2 vss sg13_lv_nmos w=10u l=0.5u ng=5
xb2 c2p g2n s2 vss sg13_lv_nmos w=10u l=0.5u ng=5
xbc1 d2n vc c2n vss sg13_lv_nmos w=16u l=0.5u ng=4
xbc2 d2p vc c2p vss sg13_lv_nmos w=16u l=0.5u ng=4
xtb s2 vbt vss vss sg13_lv_nmos w=32u l=4u ng=8
xlb1 vdd d2n vss rppd w=0.5u l={rload}
xlb2 vdd d2p vss rppd w=0.5u l={rload}

* output coupling
* as the interstage, onto the detector inputs' bias
xco1 outp d2p cap_cmim w=32u l=32u
xco2 outn d2n cap_cmim w=32u l=32u
xrb1 outp vb vss rppd w=0.5u l={rcouple}
xrb2 outn vb vss rppd w=0.5u l={rcouple}

* threshold divider
* vb = 0.75 vdd and refp - refn = 0.141 vdd, about 4 uA
xrtop vdd refp vss rppd w=0.5u l=106.4u
xrth1 refp vb vss rppd w=0.5u l=41.6u
xrth2 vb refn vss rppd w=0.5u l=41.6u
xrbot refn vss vss rppd w=0.5u l=403.2u
xcvb vb vss cap_cmim w=26u l=26u

* estimated wire loads
cw1 d1p vss 5f
cw2 d1n vss 5f
cw3 d2p vss 5f
cw4 d2n vss 5f
cw5 g2p vss 5f
cw6 g2n vss 5f
cw7 outp vss 5f
cw8 outn vss 5f
.ends postamp
