* Flag stays low, 60 mV at 2.5 MHz
* figures: flag_max_frac margin_mv start_idd_ma start_cm_mv
* start: op
.include wake.inc

* interferer switched on at its peak at 0.2 us, wake tone added from 5.2 to 7.7 us
.param aint=60m fint=2.5meg tint=0.2u amp=25m fsig=10meg ton=5.2u toff=7.7u
bsig sig1 0 v = {aint}*cos(2*pi*{fint}*(time-{tint}))*u(time-{tint})
+ + {amp}*sin(2*pi*{fsig}*(time-{ton}))*u(time-{ton})*u({toff}-time)

* clear
* low from the operating point, then 2 us after the wake tone ends
vclr clr_n 0 dc 0 pwl(0 0 0.2u 0 0.21u {vsup} 7.7u {vsup} 7.71u 0 9.7u 0 9.71u {vsup})

.control
set num_threads=1
* @trim-bisect (v(xdut.out1p)-v(xdut.out1n))/(v(xdut.in3p)-v(xdut.in3n))

* transient from the operating point at the corner's supply
* Gmin stepping is skipped, because it failed on this operating point at every corner tried
* and cost about 10 s before source stepping converged.
option gminsteps=0
save wake vdd vdd#branch xdut.det xdut.rep xdut.vcm xdut.out1p xdut.out1n xdut.out2p xdut.out2n
+ xdut.xbq.n3p xdut.xbq.n3n xdut.n4p xdut.n4n
tran 2n 14.7u
let flag = v(wake)/(v(vdd) + 1e-3)
let quietmargin = 1000*(v(xdut.rep) - v(xdut.det))

* start from a settled operating point
let start_idd_ma = -1000*i(vdd)[0]
echo "figure start_idd_ma = $&start_idd_ma"
let cmerr1 = abs((v(xdut.out1p)[0] + v(xdut.out1n)[0])/2 - v(xdut.vcm)[0])
let cmerr2 = abs((v(xdut.out2p)[0] + v(xdut.out2n)[0])/2 - v(xdut.vcm)[0])
let cmerr3 = abs((v(xdut.xbq.n3p)[0] + v(xdut.xbq.n3n)[0])/2 - v(xdut.vcm)[0])
let cmerr4 = abs((v(xdut.n4p)[0] + v(xdut.n4n)[0])/2 - v(xdut.vcm)[0])
let cmerr12 = (cmerr1 + cmerr2 + abs(cmerr1 - cmerr2))/2
let cmerr34 = (cmerr3 + cmerr4 + abs(cmerr3 - cmerr4))/2
let start_cm_mv = 500*(cmerr12 + cmerr34 + abs(cmerr12 - cmerr34))
echo "figure start_cm_mv = $&start_cm_mv"

* interferer from silence, then after a wake tone and a clear
meas tran flaga max flag from=0.21u to=5.2u
meas tran flagb max flag from=9.71u to=14.7u
let flag_max = (flaga + flagb + abs(flaga - flagb))/2
echo "figure flag_max_frac = $&flag_max"

* least replica-over-detector margin in both windows
meas tran margina min quietmargin from=0.21u to=5.2u
meas tran marginb min quietmargin from=9.71u to=14.7u
let margin = (margina + marginb - abs(margina - marginb))/2
echo "figure margin_mv = $&margin"
.endc
.end
