* comparator trip points, delay and edges
.param vsup={vdd}
.param vref=0.4
.param ramp=15m
.param steplow=0
.param stephigh=0
.param stepback=0

* supply and the bias block at the mid-scale code
vdd vdd 0 {vsup}
vdut vdd dutvdd 0
xbias vdd 0 vdd 0 0 0 vbn_f vbn vcm vcn vbp_u bias
.nodeset v(xbias.kick)=0 v(xbias.run)=1.2 v(xbias.sense)=1.2

* drive the inputs through the detector source resistance
* inp is a slow triangle around inn plus a step source, one of the two held flat
vinn srcn 0 {vref}
rinn srcn inn 10k
vramp triangle 0 pwl(0 {vref-ramp} 5u {vref-ramp} 35u {vref+ramp} 40u {vref+ramp} 70u {vref-ramp} 75u {vref-ramp})
vstep srcp triangle pwl(0 {steplow} 2u {steplow} 2.001u {stephigh} 4u {stephigh} 4.001u {stepback} 6u {stepback})
rinp srcp inp 10k

xdut dutvdd 0 inp inn out vbn comparator

* load with the flag latch gate and its wire
xlatch flag vdd out vdd vdd 0 sg13g2_dlhrq_1
cwire out 0 10f

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vdut)
let levels = vector(2)
let levels[0] = 0.4
let levels[1] = 0.8
let k = 0
while k < 2
  let level = levels[k]
  echo "inn_v = $&level"

  * ramp inp through both trip points at 1 mV/us
  alterparam vref = $&level
  alterparam ramp = 15m
  alterparam steplow = 0
  alterparam stephigh = 0
  alterparam stepback = 0
  reset
  tran 20n 75u
  let half = v(vdd)[0] / 2
  let diff = v(inp) - v(inn)
  meas tran tripup find diff when v(out)=$&half rise=1
  meas tran tripdown find diff when v(out)=$&half fall=1
  let trip_up_mv = tripup * 1000
  let trip_down_mv = tripdown * 1000
  let hyst_mv = trip_up_mv - trip_down_mv
  let offset_mv = (trip_up_mv + trip_down_mv) / 2
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "offset_mv = $&offset_mv"

  * step 10 mV beyond each measured trip point
  let stephigh = tripup + 10m
  let stepback = tripdown - 10m
  let steplow = tripdown - 20m
  alterparam ramp = 0
  alterparam steplow = $&steplow
  alterparam stephigh = $&stephigh
  alterparam stepback = $&stepback
  reset
  tran 50p 6u 0 1n
  let half = v(vdd)[0] / 2
  let low10 = v(vdd)[0] * 0.1
  let high90 = v(vdd)[0] * 0.9
  meas tran delayup trig at=2.0005u targ v(out) val=$&half rise=1
  meas tran delaydown trig at=4.0005u targ v(out) val=$&half fall=1
  meas tran rise trig v(out) val=$&low10 rise=1 targ v(out) val=$&high90 rise=1
  meas tran fall trig v(out) val=$&high90 fall=1 targ v(out) val=$&low10 fall=1
  meas tran outlow max v(out) from=1u to=1.95u
  meas tran outhigh min v(out) from=3u to=3.95u
  meas tran iddlow avg i(vdut) from=1u to=1.95u
  meas tran iddhigh avg i(vdut) from=3u to=3.95u
    let delay_up_ns = delayup * 1e9
  let delay_down_ns = delaydown * 1e9
  let rise_ns = rise * 1e9
  let fall_ns = fall * 1e9
  let out_low_pct = 100 * outlow / v(vdd)[0]
  let out_high_pct = 100 * outhigh / v(vdd)[0]
  let idd_ua = iddlow * 1e6
  if iddhigh > iddlow
    let idd_ua = iddhigh * 1e6
  end
  let delay_ns = delay_up_ns
  if delay_down_ns > delay_up_ns
    let delay_ns = delay_down_ns
  end
  echo "delay_ns = $&delay_ns"
  echo "delay_up_ns = $&delay_up_ns"
  echo "delay_down_ns = $&delay_down_ns"
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "out_low_pct = $&out_low_pct"
  echo "out_high_pct = $&out_high_pct"
  echo "idd_ua = $&idd_ua"
  let k = k + 1
end
.endc
.end
