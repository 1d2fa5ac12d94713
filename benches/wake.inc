* Whole receiver with source, supply ramp and flag load

* supply
* Flat during the trim search, a 1 us ramp from zero for the transient. The search's
* operating points fall back to a transient one at ss, which reads the source at time zero.
.param vsup={vdd} trim=8 tramp=1u ramp=0
vdd vdd 0 dc {vsup} pwl(0 {vsup*(1-ramp)} {tramp} {vsup})

* trim pins follow the supply
et3 trim3 0 vdd 0 {floor(trim/8)}
et2 trim2 0 vdd 0 {floor(trim/4) - 2*floor(trim/8)}
et1 trim1 0 vdd 0 {floor(trim/2) - 2*floor(trim/4)}
et0 trim0 0 vdd 0 {trim - 2*floor(trim/2)}

* differential source, 1 kOhm a pin, at a common mode of its own
* sig carries the tone from the deck's bsig and the AC drive of the trim search
vsig sig sig1 dc 0 ac 1
esp sp srccm sig 0 0.5
esn sn srccm sig 0 -0.5
vsrccm srccm 0 0.6
rsp sp inp 1k
rsn sn inn 1k

* receiver and the data path's input
xdut vdd 0 inp inn trim3 trim2 trim1 trim0 clr_n wake wakerx
xload wake_b wake vdd 0 sg13g2_inv_1
.include ../ip/wakerx.sp

* running state of the bias, the core and the rest of the receiver
.include state.inc
xstate xdut.xbias.kick xdut.xbias.run xdut.xbias.sense xdut.xbias.pg_f xdut.xbias.foot_f
+ xdut.xbias.sel_f xdut.xbias.d2_f xdut.xbias.vbc_f xdut.xbias.sb_f xdut.vbp_u
+ xdut.xbias.top_u xdut.xbias.foot_u xdut.xbias.d2_u xdut.xbias.vbc_u xdut.xbias.sb_u
+ xdut.out1p xdut.out1n xdut.out2p xdut.out2n xdut.xbq.n3p xdut.xbq.n3n xdut.n4p xdut.n4n
+ xdut.cm1 xdut.cm2 xdut.cm3 xdut.cm4 state
xchain xdut.xpa.vg xdut.xpa.vc xdut.xpa.vbt xdut.xpa.vt xdut.xpa.g1p xdut.xpa.g1n xdut.xpa.g2p
+ xdut.xpa.g2n xdut.xpa.s1 xdut.xpa.s2 xdut.xpa.c1p xdut.xpa.c1n xdut.xpa.c2p xdut.xpa.c2n
+ xdut.xpa.d1p xdut.xpa.d1n xdut.xpa.d2p xdut.xpa.d2n xdut.xpa.vb xdut.pap xdut.pan
+ xdut.refp xdut.refn xdut.det xdut.xdet.a1 xdut.xdet.a2 xdut.xdet.src xdut.xdet.tailmid
+ xdut.rep xdut.xrep.a1 xdut.xrep.a2 xdut.xrep.src xdut.xrep.tailmid chain_state
xflagstate xdut.in3p xdut.in3n xdut.vcm3 xdut.xcmp.sidea xdut.xcmp.sideb xdut.xcmp.swing
+ xdut.xcmp.drive xdut.cmp xdut.xflag.xflag.qint xdut.xflag.xflag.qint_b wake flag_state
