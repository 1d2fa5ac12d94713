* Devrez envelope detector

* Two source followers share one tail, so their common source follows the larger input and
* rectifies the differential signal in full wave. Wide devices keep the pair in weak inversion,
* where the handover between the followers spans a few nUT. The sine that matches a DC input on
* the replica is then 1.47 to 1.53 times that input over the corners, against pi/2 for a linear
* law and 1.41 for a square law.
* Three rppd and MIM sections then average it. The source node itself must stay fast,
* because a capacitor there would turn the detector into a peak detector.
.subckt detector vdd vss inp inn out vbn
.param rsec=63u

* followers
* 16 um2 of gate each, three times the first cut's, for the match against the replica
xfp vdd inp src vss sg13_lv_nmos w=16u l=1u ng=4
xfn vdd inn src vss sg13_lv_nmos w=16u l=1u ng=4
* two 8u/1u in series act as one 4u/1u unit with four times its area
xtail src vbn tailmid vss sg13_lv_nmos w=8u l=1u ng=2
xtail2 tailmid vbn vss vss sg13_lv_nmos w=8u l=1u ng=2

* averaging ladder
* Three sections near 0.15 us each give a 63% step response near 0.45 us and take the ripple
* at 5 MHz down by about 40 dB. Each section has twice the impedance of the one before.
xr1 src a1 vss rppd w=0.5u l={rsec}
xc1 a1 vss cap_cmim w=45u l=45u
xr2 a1 a2 vss rppd w=0.5u l={2*rsec}
xc2 a2 vss cap_cmim w=32u l=32u
xr3 a2 out vss rppd w=0.5u l={4*rsec}
xc3 out vss cap_cmim w=22.5u l=22.5u

* estimated wire load
cw1 src vss 5f
.ends detector
