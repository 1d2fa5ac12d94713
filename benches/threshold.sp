* Threshold chain trip levels at node 1
* figures: gain_10m_db gain_2m5_db node1_ratio step_delay_us release_us ripple_mv
.param vsup={vdd} vcmv={0.64*vsup}
.param rate=1k alo=5m ahi=20m thold=4u freq=10meg mode=0 astep=19.5m

* supply and the bias block as in the receiver
vdd vdd 0 {vsup}
xbias vdd 0 vdd 0 0 0 vbn_f vbn_u vcm vcn vbp_u bias

* running state of the bias cores
.include state.inc
xbias_state xbias.kick xbias.run xbias.sense xbias.pg_f xbias.foot_f xbias.sel_f xbias.d2_f
+ xbias.vbc_f xbias.sb_f vbp_u xbias.top_u xbias.foot_u xbias.d2_u xbias.vbc_u xbias.sb_u
+ bias_state

* tone envelopes, differential peak
* The ramp holds alo, rises to ahi and falls back at rate (V/s). The step switches the weakest
* tone at node 1 on at 3 us and off at 7 us, with 10 ns edges.
venvr envr 0 pwl(0 {alo} {thold} {alo} {thold+(ahi-alo)/rate} {ahi} {thold+2*(ahi-alo)/rate} {alo})
venvs envs 0 pwl(0 0 3u 0 3.01u {astep} 7u {astep} 7.01u 0)
eramp env envmid envr 0 {1-mode}
estep envmid 0 envs 0 {mode}

* bench source with the AC drive for the gain
bsp sp1 0 v = {vcmv} + 0.5*v(env)*sin(2*pi*{freq}*time)
bsn sn1 0 v = {vcmv} - 0.5*v(env)*sin(2*pi*{freq}*time)
vacp sp sp1 dc 0 ac 0.5
vacn sn sn1 dc 0 ac -0.5

* node 1 through the biquad's output impedance at f0
* 3.2 kOhm and 10 pF in series a side, 1/g3 and C1, with a 1 MOhm path for the node's DC
xrsp sp sp2 0 rppd w=1u l=12u
xrsn sn sn2 0 rppd w=1u l=12u
xcsp sp2 n1p cap_cmim w=81.6u l=81.6u
xcsn sn2 n1n cap_cmim w=81.6u l=81.6u
xrdp n1p sp 0 rhigh w=0.5u l=368u
xrdn n1n sn 0 rhigh w=0.5u l=368u

* threshold chain as in the receiver
xpa vdd 0 n1p n1n pap pan vbp_u refp refn postamp
xdet vdd 0 pap pan det vbn_u detector
xrep vdd 0 refp refn rep vbn_u detector
xcmp vdd 0 det rep cmp vbn_u comparator
xflag flag vdd cmp vdd vdd 0 sg13g2_dlhrq_1
* Start the latch cleared. The operating point can leave it balanced between its two states, and
* where the comparator then opened it, one mismatch sample stopped with 'timestep too small'.
.ic v(xflag.qint)=0
cwcmp cmp 0 10f

.control
set num_threads=1

* gain from node 1 to the detector inputs
ac dec 100 1meg 20meg
let gain = db((v(pap)-v(pan))/(v(n1p)-v(n1n)))
meas ac g10 find gain at=10meg
meas ac g2m5 find gain at=2.5meg
echo "figure gain_10m_db = $&g10"
echo "figure gain_2m5_db = $&g2m5"

* one ramp at each rate
* Each run prints the envelope at the comparator's rising and falling edges. A failed measure
* leaves the -1 set before it, which the script rejects.
let ratio = 0
save env n1p n1n pap pan cmp det rep vdd
foreach r 1000 2000
  let tstop = 4u + 2*15m/$r
  alterparam rate = $r
  reset
  tran 2n $&tstop 0 2n
  let tpeak = 4u + 15m/$r
  let tup = -1
  let tdown = -1
  let envup = -1
  let envdown = -1
  let half = v(vdd)[0]/2
  let node1 = v(n1p) - v(n1n)
  meas tran n1pk max node1 from=3u to=4u
  meas tran envhold find v(env) at=3.5u
  meas tran cmphold max v(cmp) from=3u to=4u
  let ratio = n1pk/envhold
  meas tran tup when v(cmp)=$&half rise=1 from=4u
  meas tran tdown when v(cmp)=$&half fall=1 from=4u
  meas tran envup find v(env) at=$&tup
  meas tran envdown find v(env) at=$&tdown
  let upmv = 1000*envup*ratio
  let downmv = 1000*envdown*ratio
  let holdfrac = cmphold/v(vdd)[0]
  echo "ramp $r hold $&holdfrac peak $&tpeak up $&tup $&upmv down $&tdown $&downmv"
end
echo "figure node1_ratio = $&ratio"

* weakest tone switched on and off
* 19.5 mV at node 1 must set the comparator within the detector's 1.2 us and the comparator's
* 0.1 us, and the comparator must fall back within the 2 us clear after the tone.
let astep = 19.5m/ratio
alterparam astep = $&astep
alterparam mode = 1
reset
* A 2 ns step limit stopped one mismatch sample at typical with 'timestep too small' where
* the comparator regenerates, so this run takes 1 ns.
tran 1n 10u 0 1n
let half = v(vdd)[0]/2
let stepup = -1
let stepdown = -1
let rhi = -1
let rlo = 0
meas tran stepup when v(cmp)=$&half rise=1 from=3u
meas tran stepdown when v(cmp)=$&half fall=1 from=7u
meas tran rhi max v(det) from=6u to=7u
meas tran rlo min v(det) from=6u to=7u
let step_delay_us = (stepup - 3u)*1e6
let release_us = (stepdown - 7u)*1e6
let ripple_mv = (rhi - rlo)*1e3
echo "figure step_delay_us = $&step_delay_us"
echo "figure release_us = $&release_us"
echo "figure ripple_mv = $&ripple_mv"
.endc
.end
