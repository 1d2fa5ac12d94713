* envelope detector law, ripple and time constant
.param vsup={vdd}
.param vth=0.15 freq=10meg

* supplies
vdd vdd 0 {vsup}

* bias block at the mid-scale code
xbias vdd 0 vdd 0 0 0 vbn_f vbn vcm vcn vbp_u bias
.nodeset v(xbias.kick)=0 v(xbias.run)=1.2 v(xbias.sense)=1.2

* post-amplifier, idle, for the output common mode and refp/refn
xamp vdd 0 vcm vcm outp outn vbp_u refp refn postamp

* sine on the output common mode
* The envelope is a staircase in units of the replica's Vth: zero to 3 us, a step to pi/2 at
* 3 us held to 8 us, then 1.3, 1.45, 1.6 and 1.75 for 2 us each. Each side sees 20 kOhm, the load's own.
vk k 0 pwl(0 0 3u 0 3.01u 1.5708 8u 1.5708 8.01u 1.3 10u 1.3 10.01u 1.45 12u 1.45 12.01u 1.6 14u 1.6 14.01u 1.75 16u 1.75)
bsp sp 0 v = (v(outp)+v(outn))/2 + v(k)*{vth}/2*sin(6.283185307*{freq}*time)
bsn sn 0 v = (v(outp)+v(outn))/2 - v(k)*{vth}/2*sin(6.283185307*{freq}*time)
rsp sp inp 20k
rsn sn inn 20k
cip inp 0 20f
cin inn 0 20f

* main and replica detectors, each into a comparator gate
xdet vdd 0 inp inn det vbn detector
xrep vdd 0 refp refn rep vbn detector
xgd 0 det 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xgr 0 rep 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

.control
set num_threads=1
save det rep refp refn

* read Vth from the reference pair
op
let vth_dc = v(refp)-v(refn)
let vth_dc_mv = vth_dc*1e3
echo "vth_dc_mv = $&vth_dc_mv"
alterparam vth = $&vth_dc
reset

* step and staircase at 10 MHz
tran 1n 16u 0 1n
let margin = (v(det)-v(rep))*1e3
meas tran idle avg margin from=2.5u to=3u
meas tran final avg margin from=7u to=8u
meas tran ripple_hi max margin from=7u to=8u
meas tran ripple_lo min margin from=7u to=8u
let target = idle + 0.632*(final-idle)
meas tran t63 when margin=target rise=1 td=3u
meas tran m1 avg margin from=9.5u to=10u
meas tran m2 avg margin from=11.5u to=12u
meas tran m3 avg margin from=13.5u to=14u
meas tran m4 avg margin from=15.5u to=16u

* interpolate the match between the two steps that straddle zero
let ks = vector(4)
let ms = vector(4)
let ks[0] = 1.3
let ks[1] = 1.45
let ks[2] = 1.6
let ks[3] = 1.75
let ms[0] = m1
let ms[1] = m2
let ms[2] = m3
let ms[3] = m4
let law = -1
let i = 0
while i < 3
  if ms[i] <= 0 & ms[i+1] > 0
    let law = ks[i] + (ks[i+1]-ks[i])*(0-ms[i])/(ms[i+1]-ms[i])
  end
  let i = i + 1
end
if law < 0
  echo "match outside the staircase: margins $&m1 $&m2 $&m3 $&m4 mV"
  quit 1
end
let law_ratio = law
let vsine_match_mv = law*op1.vth_dc_mv
let tau_us = (t63-3u)*1e6
let ripple_10m_mv = ripple_hi-ripple_lo
echo "vsine_match_mv = $&vsine_match_mv"
echo "law_ratio = $&law_ratio"
echo "idle_margin_mv = $&idle"
echo "tau_us = $&tau_us"
echo "ripple_10m_mv = $&ripple_10m_mv"

* ripple at 2.5 MHz, same envelope
alterparam freq = 2.5meg
reset
tran 1n 8u 0 1n
let margin = (v(det)-v(rep))*1e3
meas tran ripple_hi max margin from=7u to=8u
meas tran ripple_lo min margin from=7u to=8u
let ripple_2m5_mv = ripple_hi-ripple_lo
echo "ripple_2m5_mv = $&ripple_2m5_mv"
.endc
.end
