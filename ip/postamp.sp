* Devrez post-amplifier

* Each input device equals the bias block's reference device at its current, so gm tracks 1/R
* there and each stage's gain is a ratio of rppd resistors. Three stages of 9 dB keep every load
* drop near 0.3 V. Two stages of 13 dB left the second tail no headroom at 1.08 V.
* The detector inputs and the replica's refp and refn hang off one rppd divider of the supply,
* so the replica sits on the detector's input common mode and Vth = refp - refn is a fixed share
* of vdd. The output coupling also keeps every stage's offset away from the detector.
.subckt postamp vdd vss inp inn outp outn vbn refp refn
.param rload=44.2u rin=306u rout=306u

* stage gate bias
* a quarter-stage dummy, so the gates sit at the stages' own output common mode
xrg vdd vg vss rppd w=1u l={2*rload}
xtg vg vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
xcg vg vss cap_cmim w=20u l=20u

* input coupling
* PLUS faces node 1 to keep the bottom-plate parasitic off the filter
xcin1 inp g1p cap_cmim w=16u l=16u
xcin2 inn g1n cap_cmim w=16u l=16u
xrin1 g1p vg vss rppd w=0.5u l={rin}
xrin2 g1n vg vss rppd w=0.5u l={rin}

* first stage
* Two reference devices a side at twice the reference current. The stage gains multiply, so
* the pairs and tails are sized for matching, with 4 um2 and 16 um2 of gate.
xa1 d1n g1p s1 vss sg13_lv_nmos w=4u l=0.5u ng=2
xa2 d1p g1n s1 vss sg13_lv_nmos w=4u l=0.5u ng=2
xta s1 vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
xla1 vdd d1n vss rppd w=1u l={rload}
xla2 vdd d1p vss rppd w=1u l={rload}
xca d1p d1n cap_cmim w=12u l=12u

* second stage
xb1 d2p d1n s2 vss sg13_lv_nmos w=4u l=0.5u ng=2
xb2 d2n d1p s2 vss sg13_lv_nmos w=4u l=0.5u ng=2
xtb s2 vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
xlb1 vdd d2p vss rppd w=1u l={rload}
xlb2 vdd d2n vss rppd w=1u l={rload}
xcb d2p d2n cap_cmim w=12u l=12u

* third stage
xc1 d3n d2p s3 vss sg13_lv_nmos w=4u l=0.5u ng=2
xc2 d3p d2n s3 vss sg13_lv_nmos w=4u l=0.5u ng=2
xtc s3 vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
xlc1 vdd d3n vss rppd w=1u l={rload}
xlc2 vdd d3p vss rppd w=1u l={rload}
xcc d3p d3n cap_cmim w=12u l=12u

* output coupling
* PLUS on the stage side
xco1 d3p outp cap_cmim w=16u l=16u
xco2 d3n outn cap_cmim w=16u l=16u
xrb1 outp vb vss rppd w=0.5u l={rout}
xrb2 outn vb vss rppd w=0.5u l={rout}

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
cw5 d3p vss 5f
cw6 d3n vss 5f
cw7 outp vss 5f
cw8 outn vss 5f
.ends postamp
