* Receiver core for the block testbenches

* supply and trim pins
.param vsup={vdd} trim=8 g3units=1.84

* the core's input common mode, where the bias block puts vcm
.param vcore={0.64*vsup}
vdd vdd 0 {vsup}
vt3 trim3 0 {vsup*floor(trim/8)}
vt2 trim2 0 {vsup*(floor(trim/4) - 2*floor(trim/8))}
vt1 trim1 0 {vsup*(floor(trim/2) - 2*floor(trim/4))}
vt0 trim0 0 {vsup*(trim - 2*floor(trim/2))}

* bias, biquad and its loads
* in1 and in2 sit at vcm in receiver mode
xbias vdd 0 trim3 trim2 trim1 trim0 vbn_f vbn_u vcm vcn bias
xbq vdd 0 vcm vcm vcm vcm in3p in3n out1p out1n out2p out2n n4p n4n vbn_f vcm vcn
+ cm1c cm1g cm2c cm2g cm3c cm3g cm4c cm4g biquad g3units={g3units}
xpa vdd 0 out1p out1n pap pan vbn_u refp refn postamp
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

* running state of the bias and the core, so the operating point needs no source stepping
.nodeset v(xbias.kick)=0 v(xbias.run)=1.2 v(xbias.sense)=1.2
* The bias cores' own nodes too: at ss with bcs passives, code 15 found no operating point from
* the mirror gates alone.
.nodeset v(xbias.pg_f)={vsup-0.69} v(xbias.foot_f)=0.42 v(xbias.sel_f)=0.55 v(xbias.d2_f)=0.35
+ v(xbias.vbc_f)=0.83 v(xbias.sb_f)=0.37
.nodeset v(xbias.pg_u)={vsup-0.63} v(xbias.top_u)=0.55 v(xbias.foot_u)=0.40 v(xbias.d2_u)=0.34
+ v(xbias.vbc_u)=0.79 v(xbias.sb_u)=0.35
.nodeset v(out1p)={vcore} v(out1n)={vcore} v(out2p)={vcore} v(out2n)={vcore}
+ v(xbq.n3p)={vcore} v(xbq.n3n)={vcore} v(n4p)={vcore} v(n4n)={vcore}
+ v(cm1c)={vsup-0.69} v(cm2c)={vsup-0.69} v(cm3c)={vsup-0.69} v(cm4c)={vsup-0.69}
