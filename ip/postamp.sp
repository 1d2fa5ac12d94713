* Devrez post-amplifier

* Two AC-coupled differential stages with rppd loads. Each pair runs at the current density of
* the bias block's reference device, so its gm tracks 1/R there and the stage gain is a ratio of
* rppd resistors. The coupling corners sit below 1 MHz, so neither the biquad's offset nor the
* first stage's reaches the detector.
* refp and refn are a DC replica of the output load for the replica detector. One mirrored unit
* runs down an rppd string whose total matches the output common mode, so the pair sits at that
* common mode plus and minus Vth/2, with Vth = 2*rhalf*13 uA near 150 mV at typical.
* refp also biases the gates of both stages, Vth/2 above the output common mode, which splits
* the headroom between the input devices and the tails at every corner.
.subckt postamp vdd vss inp inn outp outn vbn refp refn
.param rload=97u rhalf=23.2u rtop=171u

* input coupling
* PLUS faces node 1 to keep the bottom-plate parasitic off the filter. 2 MOhm sets a corner
* near 0.2 MHz and adds under 0.5 uS to node 1.
xcin1 inp g1p cap_cmim w=18u l=18u
xcin2 inn g1n cap_cmim w=18u l=18u
xrin1 g1p refp vss rhigh w=0.5u l=676u
xrin2 g1n refp vss rhigh w=0.5u l=676u

* first stage
* two reference devices a side at twice the reference current, so gm is twice the reference gm
xa1 d1n g1p s1 vss sg13_lv_nmos w=4u l=0.5u ng=2
xa2 d1p g1n s1 vss sg13_lv_nmos w=4u l=0.5u ng=2
xta s1 vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
xla1 vdd d1n vss rppd w=1u l={rload}
xla2 vdd d1p vss rppd w=1u l={rload}
* pole near 25 MHz with the loads
xca d1p d1n cap_cmim w=10u l=10u

* interstage coupling
xcmid1 d1p g2p cap_cmim w=20u l=20u
xcmid2 d1n g2n cap_cmim w=20u l=20u
xrmid1 g2p refp vss rhigh w=0.5u l=169u
xrmid2 g2n refp vss rhigh w=0.5u l=169u

* second stage
xb1 outn g2p s2 vss sg13_lv_nmos w=4u l=0.5u ng=2
xb2 outp g2n s2 vss sg13_lv_nmos w=4u l=0.5u ng=2
xtb s2 vbn vss vss sg13_lv_nmos w=16u l=1u ng=4
xlb1 vdd outn vss rppd w=1u l={rload}
xlb2 vdd outp vss rppd w=1u l={rload}
xcb outp outn cap_cmim w=10u l=10u

* threshold reference string
* One unit at half the load current, so the string totals twice the load resistance.
xrt vdd refp vss rppd w=1u l={rtop}
xrh1 refp cmo vss rppd w=1u l={rhalf}
xrh2 cmo refn vss rppd w=1u l={rhalf}
* half-scale copy of one input device, gate at the pairs' bias, so the sink sees the tails' Vds
xtd refn refp sink vss sg13_lv_nmos w=2u l=0.5u ng=1
xts sink vbn vss vss sg13_lv_nmos w=4u l=1u ng=1

* estimated wire loads
cw1 d1p vss 5f
cw2 d1n vss 5f
cw3 outp vss 5f
cw4 outn vss 5f
.ends postamp
