* Threshold chain parts for the model fit
.param vsup=@VDD

* supply and the bias block
* The chain runs from the untrimmed twin, so the code does not matter here.
vdd vdd 0 {vsup}
xbias vdd 0 vdd 0 0 0 vbn_f vbn vcm vcn vbp_u bias

* running state of the bias cores
.include state.inc
xbias_state xbias.kick xbias.run xbias.sense xbias.pg_f xbias.foot_f xbias.sel_f xbias.d2_f
+ xbias.vbc_f xbias.sb_f vbp_u xbias.top_u xbias.foot_u xbias.d2_u xbias.vbc_u xbias.sb_u
+ bias_state

* post-amplifier from node 1's common mode, loaded by the detector and its replica
evc vc 0 vcm 0 1
vpip pip vc dc 0 ac 0.5
vpin pin vc dc 0 ac -0.5
xpa vdd 0 pip pin pop pon vbp_u refp refn postamp
xpd vdd 0 pop pon pdet vbn detector
xrd vdd 0 refp refn rep vbn detector
xgp 0 pdet 0 0 sg13_lv_nmos w=20u l=2u ng=4

* detector on a differential input at the post-amplifier's output common mode
* vdiff is swept for the DC law and steps from 0 to 0.3 V at 0.5 us for the averaging time
vdiff vdiff 0 dc 0 pwl(0 0 0.5u 0 0.501u 0.3)
bdcm dcm 0 v = (v(pop) + v(pon))/2
bdp ddp 0 v = v(dcm) + 0.5*v(vdiff)
bdn ddn 0 v = v(dcm) - 0.5*v(vdiff)
xdd vdd 0 ddp ddn ddet vbn detector
xgd 0 ddet 0 0 sg13_lv_nmos w=20u l=2u ng=4

* comparator against the replica
* inp is the replica's level plus an offset through the detector's output resistance: steps
* from -20 to +13 mV at 2 us and to -13 mV at 5 us for the delays, then a triangle of
* +/-15 mV at 1 mV/us from 10 us for the trip levels.
voff off 0 pwl(0 -20m 2u -20m 2.001u 13m 5u 13m 5.001u -13m 10u -15m 15u -15m 45u 15m 50u 15m
+ 80u -15m 85u -15m)
bcs csrc 0 v = v(rep) + v(off)
rcs csrc cinp 10k
xcmp vdd 0 cinp rep cout vbn comparator
xgc 0 cout 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
ccw cout 0 10f

.control
set num_threads=1
option temp=@TEMP
save all

* post-amplifier response, node 1 load and threshold
let f = 0
ac dec 10 100k 200meg
let gain = (v(pop) - v(pon))/(v(pip) - v(pin))
let gm = abs(gain)
let yin = -i(vpip)/0.5
let k = 0
while k < length(gm)
  let x = frequency[k]
  let y = gm[k]
  echo "postamp f=$&x gain=$&y"
  let k = k + 1
end
let yinre = real(yin)
let yinim = imag(yin)
meas ac yre find yinre at=10meg
meas ac yim find yinim at=10meg
echo "node1_load re=$&yre im=$&yim"
op
let vth = v(refp) - v(refn)
let vdd_op = v(vdd)
echo "chain vth_v = $&vth"
echo "chain vdd_v = $&vdd_op"

* detector DC law
dc vdiff -0.5 0.5 0.02
let vin = v(vdiff)
let vout = v(ddet)
let k = 0
while k < length(vin)
  let x = vin[k]
  let y = vout[k]
  echo "law v=$&x out=$&y"
  let k = k + 1
end

* averaging time, comparator delays and trip levels
tran 5n 85u 0 20n
let half = v(vdd)[0]/2
let diff = v(cinp) - v(rep)
let t63 = -1
let dup = -1
let ddown = -1
let tripup = -1
let tripdown = 1
meas tran dfinal avg v(ddet) from=4u to=4.5u
meas tran dinit avg v(ddet) from=0.2u to=0.45u
let d63 = dinit + 0.632*(dfinal - dinit)
meas tran t63 when v(ddet)=$&d63 rise=1 from=0.5u
let tau63 = t63 - 0.5u
meas tran dup when v(cout)=$&half rise=1 from=2u to=5u
meas tran ddown when v(cout)=$&half fall=1 from=5u to=10u
let delay_up = dup - 2.001u
let delay_down = ddown - 5.001u
meas tran tripup find diff when v(cout)=$&half rise=1 from=15u to=50u
meas tran tripdown find diff when v(cout)=$&half fall=1 from=50u to=85u
echo "chain t63_s = $&tau63"
echo "chain delay_up_s = $&delay_up"
echo "chain delay_down_s = $&delay_down"
echo "chain trip_up_v = $&tripup"
echo "chain trip_down_v = $&tripdown"
.endc
.end
