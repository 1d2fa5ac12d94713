* Wake flag delay, 25 mV tone at 10 MHz
* figures: t_assert_us margin_mv flag_return_frac flag_after_tone_frac start_idd_ma start_cm_mv
* start: op
.include wake.inc

* tone from 0.2 to 4.2 us
.param amp=25m fsig=10meg ton=0.2u toff=4.2u
bsig sig1 0 v = {amp}*sin(2*pi*{fsig}*(time-{ton}))*u(time-{ton})*u({toff}-time)

* clear
* low from the operating point, 0.2 us while the tone is on, 2 us after the tone ends
vclr clr_n 0 dc 0 pwl(0 0 0.2u 0 0.21u {vsup} 2.7u {vsup} 2.71u 0 2.9u 0 2.91u {vsup}
+ 4.2u {vsup} 4.21u 0 6.2u 0 6.21u {vsup})

.control
set num_threads=1
* @trim-bisect (v(xdut.out1p)-v(xdut.out1n))/(v(xdut.in3p)-v(xdut.in3n))

* transient from the operating point at the corner's supply
* Gmin stepping is skipped, because it failed on this operating point at every corner tried
* and cost about 10 s before source stepping converged.
option gminsteps=0
save wake vdd vdd#branch xdut.det xdut.rep xdut.vcm xdut.out1p xdut.out1n xdut.out2p xdut.out2n
+ xdut.xbq.n3p xdut.xbq.n3n xdut.n4p xdut.n4n
tran 2n 11.2u
let flag = v(wake)/(v(vdd) + 1e-3)
let detmargin = 1000*(v(xdut.det) - v(xdut.rep))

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

* delay from the tone's start
meas tran tflag when flag=0.5 rise=1 from=0.2u
let t_assert_us = (tflag - 0.2e-6)*1e6
echo "figure t_assert_us = $&t_assert_us"

* detector above replica, settled
* The window starts 3 us into the tone, past the slowest corner's detector settling.
meas tran margin avg detmargin from=3.2u to=4.1u
echo "figure margin_mv = $&margin"

* flag back after a clear while the tone is on
meas tran freturn find flag at=4u
echo "figure flag_return_frac = $&freturn"

* flag stays low after the tone ends and a 2 us clear
meas tran fafter max flag from=6.21u to=11.2u
echo "figure flag_after_tone_frac = $&fafter"
.endc
.end
