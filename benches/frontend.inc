* Receiver core for the block testbenches

* supply and trim pins
.param vsup={vdd} trim=8 g3units=1.84

* the core's input common mode, a copy of the bias block's vcm
ecore vcore 0 vcm 0 1
vdd vdd 0 {vsup}
vt3 trim3 0 {vsup*floor(trim/8)}
vt2 trim2 0 {vsup*(floor(trim/4) - 2*floor(trim/8))}
vt1 trim1 0 {vsup*(floor(trim/2) - 2*floor(trim/4))}
vt0 trim0 0 {vsup*(trim - 2*floor(trim/2))}

* bias, biquad and its loads
* in1 and in2 sit at vcm in receiver mode
xbias vdd 0 trim3 trim2 trim1 trim0 vbn_f vbn_u vcm vcn vbp_u bias
xbq vdd 0 vcm vcm vcm vcm in3p in3n out1p out1n out2p out2n n4p n4n vbn_f vcm vcn
+ cm1c cm1g cm2c cm2g cm3c cm3g cm4c cm4g biquad g3units={g3units}
xpa vdd 0 out1p out1n pap pan vbp_u refp refn postamp
xdet vdd 0 pap pan det vbn_u detector
xrep vdd 0 refp refn rep vbn_u detector
.include ../ip/biquad.sp

* common-mode loop breaks
* 0 V with no AC unless the cmfb testbench selects a node with brk and isw
.param isw=0 brk=0
vbrk1 cm1g cm1c dc 0 ac {(1-isw)*(brk==1)}
ibrk1 0 cm1g dc 0 ac {isw*(brk==1)}
vbrk2 cm2g cm2c dc 0 ac {(1-isw)*(brk==2)}
ibrk2 0 cm2g dc 0 ac {isw*(brk==2)}
vbrk3 cm3g cm3c dc 0 ac {(1-isw)*(brk==3)}
ibrk3 0 cm3g dc 0 ac {isw*(brk==3)}
vbrk4 cm4g cm4c dc 0 ac {(1-isw)*(brk==4)}
ibrk4 0 cm4g dc 0 ac {isw*(brk==4)}

* running state of the bias and the core
.include state.inc
xstate xbias.kick xbias.run xbias.sense xbias.pg_f xbias.foot_f xbias.sel_f xbias.d2_f xbias.vbc_f
+ xbias.sb_f vbp_u xbias.top_u xbias.foot_u xbias.d2_u xbias.vbc_u xbias.sb_u
+ out1p out1n out2p out2n xbq.n3p xbq.n3n n4p n4n cm1c cm2c cm3c cm4c state
