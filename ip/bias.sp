* Devrez bias

* The reference device m1 is diode-connected through the tap string: the string carries the core
* current from top to foot, m1's gate sits on the selected tap and m2's gate on the foot, so
* Vgs(m1) - Vgs(m2) = I*R(tap). The tap switches only reach m1's gate and carry no bias current.
* Tap k lies rmid*ratio^(8-k) above the foot. With m2 cascoded the gm of m1 follows R^-0.9, so
* a resistance ratio of 1.045 gives f0 steps of 3.5 to 3.9 % and the range reaches from code 14
* at ss to code 3 at ff. rmid puts the filter's mid-scale f0 near 10 MHz at typical.
.subckt bias vdd vss trim3 trim2 trim1 trim0 vbn_f vbn_u vcm vcn vbp_u
+ rmid=6.63k ratio=1.045 rs=15.5k rc=9.2k
* rppd w=4u segments, lengths from R = 64.8 ohm/um * l + 17.5 ohm at typical
* W=4u keeps the head resistance of the 16 segments near 4 % of the mid tap.
.param sheet=64.806 head=17.5
.param step={rmid*(ratio-1)*pow(ratio,-8)}
.param lbase={(rmid*pow(ratio,-7)-head)/sheet*1u}

* trimmed core mirror
* L=4u for low gds, so the 1:1 ratio holds while p1's Vsd follows the supply and p2's does not.
* W=32u keeps Vsg near 0.55 V, so m2 and its cascode fit under pg_f at 1.08 V.
xp1f f0 pg_f vdd vdd sg13_lv_pmos w=32u l=4u ng=2
xp2f pg_f pg_f vdd vdd sg13_lv_pmos w=32u l=4u ng=2
xp3f vbn_f pg_f vdd vdd sg13_lv_pmos w=32u l=4u ng=2

* trimmed core pair
* m1 equals the gm cell input device and m2 is four of them. With the tap on m1's gate the
* loop gain around the mirror stays negative (-0.05 to -0.45), so the core settles without ringing.
xm1f foot_f sel_f vss vss sg13_lv_nmos w=2.4u l=0.4u ng=1
xm2f d2_f foot_f vss vss sg13_lv_nmos w=9.6u l=0.4u ng=4

* trimmed core cascode
* m2's drain followed the supply through pg_f, and at L=0.5u its output conductance moved the
* current ratio that sets gm (f0 -6.7 % to +5.9 % over 1.08 to 1.32 V). mc holds m2's drain one
* Vgs up, near m1's own Vds. Its gate comes from a quarter-current leg of two diodes at m2's
* density, the lower one twice as wide so that m2's drain sits a little under Vgs for headroom.
xmcf pg_f vbc_f d2_f vss sg13_lv_nmos w=9.6u l=0.4u ng=4
xp4f vbc_f pg_f vdd vdd sg13_lv_pmos w=8u l=4u ng=1
xb1f vbc_f vbc_f sb_f vss sg13_lv_nmos w=2.4u l=0.4u ng=1
xb2f sb_f sb_f vss vss sg13_lv_nmos w=4.8u l=0.4u ng=2

* trimmed core compensation
* m1 is closed around its own gate through the string and four series switches. The foot sees
* positive feedback through m2 and the mirror at a rate gm2/C, so the cap keeps that slower than
* the switch path. With 1 pF and half-width switches code 15 oscillated at ss_cold.
xcfootf foot_f vss cap_cmim w=37u l=37u

* trimmed tail bias
* 24u/2u per unit current, the unit every tail of the filter mirrors. Its drain sits under a pair
* device at vcm, at the tails' own Vds, because the mirrors lose about 0.45 of their current per
* volt of Vds and the tails' Vds is far under a diode's.
xn_f vbn_t vbn_f vss vss sg13_lv_nmos w=24u l=2u ng=4
xnr_f vbn_f vcm vbn_t vss sg13_lv_nmos w=2.4u l=0.4u ng=1

* trimmed tap string, foot to top
xr15f foot_f f15 vss rppd w=4u l={lbase}
xr14f f15 f14 vss rppd w=4u l={(step*pow(ratio,1)-head)/sheet*1u}
xr13f f14 f13 vss rppd w=4u l={(step*pow(ratio,2)-head)/sheet*1u}
xr12f f13 f12 vss rppd w=4u l={(step*pow(ratio,3)-head)/sheet*1u}
xr11f f12 f11 vss rppd w=4u l={(step*pow(ratio,4)-head)/sheet*1u}
xr10f f11 f10 vss rppd w=4u l={(step*pow(ratio,5)-head)/sheet*1u}
xr9f f10 f9 vss rppd w=4u l={(step*pow(ratio,6)-head)/sheet*1u}
xr8f f9 f8 vss rppd w=4u l={(step*pow(ratio,7)-head)/sheet*1u}
xr7f f8 f7 vss rppd w=4u l={(step*pow(ratio,8)-head)/sheet*1u}
xr6f f7 f6 vss rppd w=4u l={(step*pow(ratio,9)-head)/sheet*1u}
xr5f f6 f5 vss rppd w=4u l={(step*pow(ratio,10)-head)/sheet*1u}
xr4f f5 f4 vss rppd w=4u l={(step*pow(ratio,11)-head)/sheet*1u}
xr3f f4 f3 vss rppd w=4u l={(step*pow(ratio,12)-head)/sheet*1u}
xr2f f3 f2 vss rppd w=4u l={(step*pow(ratio,13)-head)/sheet*1u}
xr1f f2 f1 vss rppd w=4u l={(step*pow(ratio,14)-head)/sheet*1u}
xr0f f1 f0 vss rppd w=4u l={(step*pow(ratio,15)-head)/sheet*1u}

* trim inverters
* minimum logic, they switch only when the code changes
xi0n trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi0p trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi1n trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi2n trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi3n trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* tap mux, trim0 level
* Transmission gates, because the taps sit near mid-rail where either device alone is weak at
* ss_cold. The path carries no DC, but its resistance sits inside m1's loop, hence the width.
xa0n f0 trim0_b a0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa0p f0 trim0 a0 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa1n f1 trim0 a0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa1p f1 trim0_b a0 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa2n f2 trim0_b a1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa2p f2 trim0 a1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa3n f3 trim0 a1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa3p f3 trim0_b a1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa4n f4 trim0_b a2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa4p f4 trim0 a2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa5n f5 trim0 a2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa5p f5 trim0_b a2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa6n f6 trim0_b a3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa6p f6 trim0 a3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa7n f7 trim0 a3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa7p f7 trim0_b a3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa8n f8 trim0_b a4 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa8p f8 trim0 a4 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa9n f9 trim0 a4 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa9p f9 trim0_b a4 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa10n f10 trim0_b a5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa10p f10 trim0 a5 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa11n f11 trim0 a5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa11p f11 trim0_b a5 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa12n f12 trim0_b a6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa12p f12 trim0 a6 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa13n f13 trim0 a6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa13p f13 trim0_b a6 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa14n f14 trim0_b a7 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa14p f14 trim0 a7 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xa15n f15 trim0 a7 vss sg13_lv_nmos w=2u l=0.13u ng=1
xa15p f15 trim0_b a7 vdd sg13_lv_pmos w=4u l=0.13u ng=1

* tap mux, trim1 level
xb0n a0 trim1_b b0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xb0p a0 trim1 b0 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb1n a1 trim1 b0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xb1p a1 trim1_b b0 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb2n a2 trim1_b b1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xb2p a2 trim1 b1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb3n a3 trim1 b1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xb3p a3 trim1_b b1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb4n a4 trim1_b b2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xb4p a4 trim1 b2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb5n a5 trim1 b2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xb5p a5 trim1_b b2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb6n a6 trim1_b b3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xb6p a6 trim1 b3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xb7n a7 trim1 b3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xb7p a7 trim1_b b3 vdd sg13_lv_pmos w=4u l=0.13u ng=1

* tap mux, trim2 level
xc0n b0 trim2_b c0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xc0p b0 trim2 c0 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xc1n b1 trim2 c0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xc1p b1 trim2_b c0 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xc2n b2 trim2_b c1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xc2p b2 trim2 c1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xc3n b3 trim2 c1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xc3p b3 trim2_b c1 vdd sg13_lv_pmos w=4u l=0.13u ng=1

* tap mux, trim3 level
xd0n c0 trim3_b sel_f vss sg13_lv_nmos w=2u l=0.13u ng=1
xd0p c0 trim3 sel_f vdd sg13_lv_pmos w=4u l=0.13u ng=1
xd1n c1 trim3 sel_f vss sg13_lv_nmos w=2u l=0.13u ng=1
xd1p c1 trim3_b sel_f vdd sg13_lv_pmos w=4u l=0.13u ng=1

* untrimmed core
* The twin sets the gm of both post-amplifier stages at once, so its own mismatch moves the gain
* twice over. Each device is four trimmed-core units in parallel, at the units' own density, and
* m2 is sixteen units against four, which puts more of Vov across the string. On the earlier
* three-stage post-amplifier this brought the gain to 0.25 dB sigma, against 0.77 dB for one unit.
* The units are added with m rather than fingers, because a new finger count gives the device
* another draw for the same mismatch seed. vbp_u, the mirror's gate, feeds the post-amplifier's
* pmos copies of the unit current.
xp1u top_u vbp_u vdd vdd sg13_lv_pmos w=32u l=4u ng=2 m=4
xp2u vbp_u vbp_u vdd vdd sg13_lv_pmos w=32u l=4u ng=2 m=4
xp3u vbn_u vbp_u vdd vdd sg13_lv_pmos w=32u l=4u ng=2 m=4
xm1u foot_u u8 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4
xm2u d2_u foot_u vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=16
xmcu vbp_u vbc_u d2_u vss sg13_lv_nmos w=8u l=0.5u ng=4 m=16
xp4u vbc_u vbp_u vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=4
xb1u vbc_u vbc_u sb_u vss sg13_lv_nmos w=2u l=0.5u ng=1 m=16
xb2u sb_u sb_u vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=16
* 4u/1u per unit current, the unit the detectors and comparator mirror, four in parallel
xn_u vbn_u vbn_u vss vss sg13_lv_nmos w=4u l=1u ng=1 m=4
xcfootu foot_u vss cap_cmim w=37u l=37u

* untrimmed tap string
* The trimmed core's segments at 9.5u rather than 4u, which holds the unit current of the
* larger core at its old 15.6 uA at typical.
xr15u foot_u u15 vss rppd w=9.5u l={lbase}
xr14u u15 u14 vss rppd w=9.5u l={(step*pow(ratio,1)-head)/sheet*1u}
xr13u u14 u13 vss rppd w=9.5u l={(step*pow(ratio,2)-head)/sheet*1u}
xr12u u13 u12 vss rppd w=9.5u l={(step*pow(ratio,3)-head)/sheet*1u}
xr11u u12 u11 vss rppd w=9.5u l={(step*pow(ratio,4)-head)/sheet*1u}
xr10u u11 u10 vss rppd w=9.5u l={(step*pow(ratio,5)-head)/sheet*1u}
xr9u u10 u9 vss rppd w=9.5u l={(step*pow(ratio,6)-head)/sheet*1u}
xr8u u9 u8 vss rppd w=9.5u l={(step*pow(ratio,7)-head)/sheet*1u}
xr7u u8 u7 vss rppd w=9.5u l={(step*pow(ratio,8)-head)/sheet*1u}
xr6u u7 u6 vss rppd w=9.5u l={(step*pow(ratio,9)-head)/sheet*1u}
xr5u u6 u5 vss rppd w=9.5u l={(step*pow(ratio,10)-head)/sheet*1u}
xr4u u5 u4 vss rppd w=9.5u l={(step*pow(ratio,11)-head)/sheet*1u}
xr3u u4 u3 vss rppd w=9.5u l={(step*pow(ratio,12)-head)/sheet*1u}
xr2u u3 u2 vss rppd w=9.5u l={(step*pow(ratio,13)-head)/sheet*1u}
xr1u u2 u1 vss rppd w=9.5u l={(step*pow(ratio,14)-head)/sheet*1u}
xr0u u1 top_u vss rppd w=9.5u l={(step*pow(ratio,15)-head)/sheet*1u}

* start-up
* kick pulls both mirror gates low while either core is off. The sense pair turns on only when
* both cores carry current and then lifts run, which shuts the kick pull-up off. Once run is high
* and kick low, no device of the start-up conducts.
xkf pg_f kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xku vbp_u kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xkup kick run vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xkdf kick vbn_f kstack vss sg13_lv_nmos w=1u l=1u ng=1
xkdu kstack vbn_u vss vss sg13_lv_nmos w=1u l=1u ng=1
xsf sense pg_f vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xsu run vbp_u sense vdd sg13_lv_pmos w=4u l=2u ng=1
* long and narrow so the sense pair overrides it at a few uA
xrn run kick vss vss sg13_lv_nmos w=0.15u l=8u ng=1

* start-up power-on state
* The caps set the latch to kick while the supply rises, because the leakage of the sense pair
* would otherwise lift run before vdd reaches a threshold and leave both cores off.
xckick vdd kick cap_cmim w=20u l=20u
xcrun run vss cap_cmim w=20u l=20u

* common-mode references
* A pair device at the twin's unit current sits on rs, so vcm is a pair's Vgs over the tails'
* Vds and follows the devices, not the supply. The tails then keep about 0.2 V at typical and the
* loads keep the rest. A second copy of the leg carries rc on top, so vcn sits over vcm by the
* pair's Vdsat and 50 mV. vcn has its own leg, because its source has under 0.2 V at 1.08 V and
* 105 C: in one leg with vcm it lost current there and starved every tail. The source is a wide
* pmos of a local mirror at a tenth of the twin's density, which keeps it saturated there. Its
* sink is cascoded from vcm, because at the supply's Vds it carried 15 % more at 1.32 V and put
* the cascodes into triode at ff, 105 C. The legs run from the twin, whose current does not move
* with the code.
xp5u vcm vbp_u vdd vdd sg13_lv_pmos w=32u l=4u ng=2
xrep vcm vcm vst vss sg13_lv_nmos w=2.4u l=0.4u ng=1
xrs vst vss vss rppd w=1u l={(rs/4-head)/sheet*1u}
xvsk vsk vbn_u vss vss sg13_lv_nmos w=4u l=1u ng=1
xvsc vpd vcm vsk vss sg13_lv_nmos w=4u l=0.5u ng=1
xvpd vpd vpd vdd vdd sg13_lv_pmos w=128u l=1u ng=8
xp6u vcn vpd vdd vdd sg13_lv_pmos w=128u l=1u ng=8
xrc vcn vcmc vss rppd w=1u l={(rc/4-head)/sheet*1u}
xrepc vcmc vcmc vstc vss sg13_lv_nmos w=2.4u l=0.4u ng=1
xrsc vstc vss vss rppd w=1u l={(rs/4-head)/sheet*1u}

* reference decoupling
xcvcm vcm vss cap_cmim w=30u l=30u
xcvcn vcn vss cap_cmim w=25u l=25u
.ends bias
