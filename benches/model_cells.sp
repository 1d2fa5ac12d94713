* Biquad parts for the model fit at the trimmed code
.param vsup=@VDD trim=@TRIM

* node 2's amplifier sizes, from the biquad
.include ../ip/biquad.sp

* supply, trim pins and the bias block
vdd vdd 0 {vsup}
vt3 trim3 0 {vsup*floor(trim/8)}
vt2 trim2 0 {vsup*(floor(trim/4) - 2*floor(trim/8))}
vt1 trim1 0 {vsup*(floor(trim/2) - 2*floor(trim/4))}
vt0 trim0 0 {vsup*(trim - 2*floor(trim/2))}
xbias vdd 0 trim3 trim2 trim1 trim0 vbn vbn_u vcm vcn vbp_u bias

* running state of the bias cores
.include state.inc
xbias_state xbias.kick xbias.run xbias.sense xbias.pg_f xbias.foot_f xbias.sel_f xbias.d2_f
+ xbias.vbc_f xbias.sb_f vbp_u xbias.top_u xbias.foot_u xbias.d2_u xbias.vbc_u xbias.sb_u
+ bias_state

* node common mode for the drives
evc vc 0 vcm 0 1

* running state of the loops, so the operating point needs no source stepping
.nodeset v(uop)=0.63 v(uon)=0.63 v(ubop)=0.63 v(ubon)=0.63
+ v(sop)=0.63 v(son)=0.63 v(sbop)=0.63 v(sbon)=0.63
+ v(x4p)=0.63 v(x4n)=0.63 v(x3p)=0.63 v(x3n)=0.63
+ v(x2p)=0.63 v(x2n)=0.63 v(y4p)=0.63 v(y4n)=0.63
+ v(y3p)=0.63 v(y3n)=0.63 v(y2p)=0.63 v(y2n)=0.63
+ v(z4p)=0.63 v(z4n)=0.63 v(z3p)=0.63 v(z3n)=0.63
+ v(z2p)=0.63 v(z2n)=0.63
.nodeset v(cmua)={vsup-0.575} v(cmub)={vsup-0.575} v(cmsa)={vsup-0.575} v(cmsb)={vsup-0.575}
+ v(k1o)={vsup-0.6} v(k2o)={vsup-0.6} v(k3o)={vsup-0.6} v(k4o)={vsup-0.6}
+ v(x2g)={vsup-0.575} v(x3g)={vsup-0.575} v(x4g)={vsup-0.575}
+ v(y2g)={vsup-0.575} v(y3g)={vsup-0.575} v(y4g)={vsup-0.575}
+ v(z2g)={vsup-0.575} v(z3g)={vsup-0.575} v(z4g)={vsup-0.575}
.nodeset v(xk1.int)={vsup-0.6} v(xk2.int)={vsup-0.6} v(xk3.int)={vsup-0.6} v(xk4.int)={vsup-0.6}

* Outputs that must be AC-shorted stay on their own common-mode loop: each goes through a
* 0 V probe into 1 F, which is open at the operating point and a short at 10 MHz.

* unit cell, inputs driven, outputs shorted
vuip uip vc dc 0 ac 0.5
vuin uin vc dc 0 ac -0.5
xua vdd 0 uip uin uop uon vbn vcn cmua gmcell units=1
xcmua vdd 0 uop uon vcm cmua vbn cmamp ws=8u ciw=65u
vuop uop usp 0
vuon uon usn 0
cusp usp 0 1
cusn usn 0 1

* unit cell, inputs held, current into the outputs
vubp ubp vc 0
vubn ubn vc 0
xub vdd 0 ubp ubn ubop ubon vbn vcn cmub gmcell units=1
xcmub vdd 0 ubop ubon vcm cmub vbn cmamp ws=8u ciw=65u
iubp 0 ubop dc 0 ac 0.5u
iubn 0 ubon dc 0 ac -0.5u

* cell of g7 and g8, inputs driven, outputs shorted
vsip sip vc dc 0 ac 0.5
vsin sin vc dc 0 ac -0.5
xsa vdd 0 sip sin sop son vbn vcn cmsa gmcell units=6 lin=0.35u
xcmsa vdd 0 sop son vcm cmsa vbn cmamp ws=8u ciw=65u
vsop sop ssp 0
vson son ssn 0
cssp ssp 0 1
cssn ssn 0 1

* cell of g7 and g8, inputs held, current into the outputs
vsbp sbp vc 0
vsbn sbn vc 0
xsb vdd 0 sbp sbn sbop sbon vbn vcn cmsb gmcell units=6 lin=0.35u
xcmsb vdd 0 sbop sbon vcm cmsb vbn cmamp ws=8u ciw=65u
isbp 0 sbop dc 0 ac 0.5u
isbn 0 sbon dc 0 ac -0.5u

* common-mode amplifiers as placed on nodes 1 to 4, and the one the cell runs use
vk1p k1p vc dc 0 ac 0.5
vk1n k1n vc dc 0 ac -0.5
xk1 vdd 0 k1p k1n vcm k1o vbn cmamp ws=4u ciw=65u np=2
vk2p k2p vc dc 0 ac 0.5
vk2n k2n vc dc 0 ac -0.5
xk2 vdd 0 k2p k2n vcm k2o vbn cmamp ws={node2_ws} ciw={node2_ciw} np=2
vk3p k3p vc dc 0 ac 0.5
vk3n k3n vc dc 0 ac -0.5
xk3 vdd 0 k3p k3n vcm k3o vbn cmamp ws=8u np=2
vk4p k4p vc dc 0 ac 0.5
vk4n k4n vc dc 0 ac -0.5
xk4 vdd 0 k4p k4n vcm k4o vbn cmamp ws=2.8u ls=0.35u wi=1.4u li=0.35u ciw=55u np=2 nd=1

* gyrator core, in3 driven, nodes 2 to 4 shorted
vxip xip vc dc 0 ac 0.5
vxin xin vc dc 0 ac -0.5
xgx vdd 0 xip xin x4p x4n x3p x3n x2p x2n vbn vcn x2g x3g x4g gyrator
xcx2 vdd 0 x2p x2n vcm x2g vbn cmamp ws={node2_ws} ciw={node2_ciw} np=2
xcx3 vdd 0 x3p x3n vcm x3g vbn cmamp ws=8u np=2
xcx4 vdd 0 x4p x4n vcm x4g vbn cmamp ws=2.8u ls=0.35u wi=1.4u li=0.35u ciw=55u np=2 nd=1
vx4p x4p xs4p 0
vx4n x4n xs4n 0
cx4p xs4p 0 1
cx4n xs4n 0 1
vx3p x3p xs3p 0
vx3n x3n xs3n 0
cx3p xs3p 0 1
cx3n xs3n 0 1
vx2p x2p xs2p 0
vx2n x2n xs2n 0
cx2p xs2p 0 1
cx2n xs2n 0 1

* gyrator core, current into node 4, in3 held, nodes 2 and 3 shorted
vyip yip vc 0
vyin yin vc 0
xgy vdd 0 yip yin y4p y4n y3p y3n y2p y2n vbn vcn y2g y3g y4g gyrator
xcy2 vdd 0 y2p y2n vcm y2g vbn cmamp ws={node2_ws} ciw={node2_ciw} np=2
xcy3 vdd 0 y3p y3n vcm y3g vbn cmamp ws=8u np=2
xcy4 vdd 0 y4p y4n vcm y4g vbn cmamp ws=2.8u ls=0.35u wi=1.4u li=0.35u ciw=55u np=2 nd=1
iy4p 0 y4p dc 0 ac 0.5u
iy4n 0 y4n dc 0 ac -0.5u
vy3p y3p ys3p 0
vy3n y3n ys3n 0
cy3p ys3p 0 1
cy3n ys3n 0 1
vy2p y2p ys2p 0
vy2n y2n ys2n 0
cy2p ys2p 0 1
cy2n ys2n 0 1

* gyrator core, current into node 3, in3 held, nodes 2 and 4 shorted
vzip zip vc 0
vzin zin vc 0
xgz vdd 0 zip zin z4p z4n z3p z3n z2p z2n vbn vcn z2g z3g z4g gyrator
xcz2 vdd 0 z2p z2n vcm z2g vbn cmamp ws={node2_ws} ciw={node2_ciw} np=2
xcz3 vdd 0 z3p z3n vcm z3g vbn cmamp ws=8u np=2
xcz4 vdd 0 z4p z4n vcm z4g vbn cmamp ws=2.8u ls=0.35u wi=1.4u li=0.35u ciw=55u np=2 nd=1
iz3p 0 z3p dc 0 ac 0.5u
iz3n 0 z3n dc 0 ac -0.5u
vz4p z4p zs4p 0
vz4n z4n zs4n 0
cz4p zs4p 0 1
cz4n zs4n 0 1
vz2p z2p zs2p 0
vz2n z2n zs2n 0
cz2p zs2p 0 1
cz2n zs2n 0 1

* capacitors at the biquad's intended sizes
* C1 and C2 halves, their plates to ground, and C3
vcha cha 0 dc 0 ac 1
xcha cha 0 cap_cmim w=39.8u l=39.8u
vcgn cgn 0 dc 0 ac 1
xcgn cgn 0 cap_cmim w=18.3u l=18.3u
vcc3 cc3 0 dc 0 ac 1
xcc3 cc3 0 cap_cmim w=57.7u l=57.7u

.control
set num_threads=1
option temp=@TEMP
save all

* admittances at 10 MHz, per side
ac lin 1 10meg 10meg
let w = 2*pi*10e6
let gu = i(vuop) - i(vuon)
let yu_in = -i(vuip)/0.5
let yu_out = 0.5u/v(ubop) - (-i(vk1p)/0.5)
let gs = i(vsop) - i(vson)
let ys_in = -i(vsip)/0.5
let ys_out = 0.5u/v(sbop) - (-i(vk1p)/0.5)
let yk1 = -i(vk1p)/0.5
let yk2 = -i(vk2p)/0.5
let yk3 = -i(vk3p)/0.5
let yk4 = -i(vk4p)/0.5
let g6 = i(vx4p) - i(vx4n)
let y_in3 = -i(vxip)/0.5
let y4 = 0.5u/v(y4p)
let g7 = (i(vy3p) - i(vy3n))/(v(y4p) - v(y4n))
let g8 = (i(vy2p) - i(vy2n))/(v(y4p) - v(y4n))
let g6b = -(i(vz4p) - i(vz4n))/(v(z3p) - v(z3n))
let y3 = 0.5u/v(z3p)
let ca = imag(-i(vcha))/w
let cg = imag(-i(vcgn))/w
let cc3 = imag(-i(vcc3))/w
foreach name gu gs g6 g6b g7 g8 yu_in yu_out ys_in ys_out yk1 yk2 yk3 yk4 y_in3 y4 y3
  let re = real($name)
  let im = imag($name)
  echo "cell $name re=$&re im=$&im"
end
echo "cell cap_half = $&ca"
echo "cell cap_plate = $&cg"
echo "cell cap_c3 = $&cc3"
.endc
.end
