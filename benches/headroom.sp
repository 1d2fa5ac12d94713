* Device headroom at the trimmed code
* figures: f0_mhz

* devices, one line each
* @headroom xbq.xg2.xtail
* @headroom xbq.xg2.xin1
* @headroom xbq.xg2.xcas1
* @headroom xbq.xg2.xload1
* @headroom xbq.xg2.xtune1
* @headroom xbq.xg2.xpbd
* @headroom xbq.xg2.xpbr1
* @headroom xbq.xg2.xpbs
* @headroom xbq.xgyr.xg6ta
* @headroom xbq.xgyr.xg6a1
* @headroom xbq.xgyr.xg6tb
* @headroom xbq.xgyr.xg6b1
* @headroom xbq.xgyr.xg6c1
* @headroom xbq.xgyr.xg6l1
* @headroom xbq.xgyr.xg6l3
* @headroom xbq.xgyr.xg6u1
* @headroom xbq.xgyr.xg6pda
* @headroom xbq.xgyr.xg6rb1
* @headroom xbq.xgyr.xg6psb
* @headroom xbq.xgyr.xg7.xtail
* @headroom xbq.xgyr.xg7.xin1
* @headroom xbq.xgyr.xg7.xcas1
* @headroom xbq.xgyr.xg7.xload1
* @headroom xbq.xgyr.xg7.xtune1
* @headroom xbq.xgyr.xg7.xpbd
* @headroom xbq.xgyr.xg7.xpbr1
* @headroom xbq.xgyr.xg7.xpbs
* @headroom xbq.xcm2.xtp
* @headroom xbq.xcm2.xsp1
* @headroom xbq.xcm2.xsr1
* @headroom xbq.xcm2.xitp
* @headroom xbq.xcm2.xip1
* @headroom xbq.xcm2.xir1
* @headroom xbq.xcm2.xmi
* @headroom xbq.xcm2.xmo
* @headroom xbq.xcm2.xsource
* @headroom xbq.xcm2.xmd
* @headroom xbq.xcm2.xmdd
* @headroom xbias.xp1f
* @headroom xbias.xp2f
* @headroom xbias.xp3f
* @headroom xbias.xm1f
* @headroom xbias.xm2f
* @headroom xbias.xmcf
* @headroom xbias.xp4f
* @headroom xbias.xb1f
* @headroom xbias.xb2f
* @headroom xbias.xn_f
* @headroom xbias.xnr_f
* @headroom xbias.xp5u
* @headroom xbias.xp6u
* @headroom xbias.xvsk
* @headroom xbias.xvsc
* @headroom xbias.xrep

.include frontend.inc

* source, 1 kOhm a pin at the core's common mode
vsp sp vcore dc 0 ac 0.5
vsn sn vcore dc 0 ac -0.5
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1
* @trim-bisect (v(out1p)-v(out1n))/(v(in3p)-v(in3n))

* trimmed f0
echo "headroom_ac"
ac dec 400 3meg 30meg
let h = (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
let him = imag(h)
let f0 = 0
meas ac f0 when him=0 from=3meg to=30meg
let f0_mhz = f0/1e6
echo "figure f0_mhz = $&f0_mhz"

* operating point and the listed devices
* @headroom-op
.endc
.end
