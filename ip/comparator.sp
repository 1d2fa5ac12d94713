* Devrez hysteretic comparator

.subckt comparator vdd vss inp inn out vbn

* nmos pair tail
* one 4u/1u unit, 13 uA
xtailn tailn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1

* nmos input pair
* Wide, so the pair sits in weak inversion at 6.5 uA a side and its Vgs stays near 0.35 V
* at ss_cold. The hysteresis then scales with n*kT/q rather than with Vov. L=2u keeps its
* gds small against the load, which the positive feedback must overcome.
xinn1 sidea inp tailn vss sg13_lv_nmos w=20u l=2u ng=4
xinn2 sideb inn tailn vss sg13_lv_nmos w=20u l=2u ng=4

* pmos tail bias
* 6.5 uA reference mirrored up by two into the pmos tail
xbiasn pbias vbn vss vss sg13_lv_nmos w=2u l=1u ng=1
xbiasp pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xtailp tailp pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* pmos input pair
* Carries the low end of the input range, where the nmos pair runs out of Vgs.
* Weak inversion like the nmos pair. Drain gds does not matter here, because the
* fold diodes hold both drains.
xinp1 folda inn tailp vdd sg13_lv_pmos w=20u l=1u ng=4
xinp2 foldb inp tailp vdd sg13_lv_pmos w=20u l=1u ng=4

* fold into the load nodes
* The inn device of the pmos pair pulls on sidea, so both pairs steer the same way.
* L=2u for low gds, as in the nmos pair
xfolda folda folda vss vss sg13_lv_nmos w=8u l=2u ng=2
xfoldb foldb foldb vss vss sg13_lv_nmos w=8u l=2u ng=2
xpulla sidea folda vss vss sg13_lv_nmos w=8u l=2u ng=2
xpullb sideb foldb vss vss sg13_lv_nmos w=8u l=2u ng=2

* hysteretic load
* The cross-coupled devices have 13 fingers to the diodes' 11, which beats the gds on
* each side by about 8%. The high side stays off until its current exceeds about 1.08
* times the other, so the trip points sit near +/- n*kT/q*ln(1.08), 2 to 5 mV.
xdiodea sidea sidea vdd vdd sg13_lv_pmos w=11u l=1u ng=11
xdiodeb sideb sideb vdd vdd sg13_lv_pmos w=11u l=1u ng=11
xcrossa sidea sideb vdd vdd sg13_lv_pmos w=13u l=1u ng=13
xcrossb sideb sidea vdd vdd sg13_lv_pmos w=13u l=1u ng=13

* single-ended stage
* about half the load current, from half the diode width
xsensea swing sidea vdd vdd sg13_lv_pmos w=6u l=1u ng=6
xsenseb mirror sideb vdd vdd sg13_lv_pmos w=6u l=1u ng=6
xmirror mirror mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xpull swing mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* output buffer
* two inverters square up the edges for the latch gate
xbufn1 drive swing vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufp1 drive swing vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbufn2 out drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufp2 out drive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* estimated wire load
cwirea sidea vss 5f
cwireb sideb vss 5f
cwires swing vss 3f
cwireo out vss 5f
.ends comparator
