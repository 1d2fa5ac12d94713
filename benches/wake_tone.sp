* Wake flag delay, 25 mV tone at 10 MHz
* figures: t_assert_us margin_mv flag_return_frac flag_after_tone_frac
.include wake.inc

* tone from 4 to 8 us
.param amp=25m fsig=10meg ton=4u toff=8u
bsig sig1 0 v = {amp}*sin(2*pi*{fsig}*(time-{ton}))*u(time-{ton})*u({toff}-time)

* clear
* low through power-up, 0.2 us while the tone is on, 2 us after the tone ends
vclr clr_n 0 dc 0 pwl(0 0 4u 0 4.01u {vsup} 6.5u {vsup} 6.51u 0 6.7u 0 6.71u {vsup}
+ 8u {vsup} 8.01u 0 10u 0 10.01u {vsup})

.control
set num_threads=1
* @trim-bisect (v(xdut.out1p)-v(xdut.out1n))/(v(xdut.in3p)-v(xdut.in3n))

* supply ramp for the transient
alterparam ramp=1
reset
option temp=@TEMP

* KLU runs the transient about a fifth faster than the default solver
option klu
save wake vdd xdut.det xdut.rep
tran 2n 12u
let flag = v(wake)/(v(vdd) + 1e-3)
let detmargin = 1000*(v(xdut.det) - v(xdut.rep))

* delay from the tone's start
* A flag that never rises within the tone reads as the tone's whole length, 4 us, a bound that
* fails the row, so the run's other figures are still printed.
let tflag = 8e-6
meas tran tflag when flag=0.5 rise=1 from=4u to=8u
let t_assert_us = (tflag - 4e-6)*1e6
echo "figure t_assert_us = $&t_assert_us"

* detector above replica, settled
* The window starts 3 us into the tone, past the slowest corner's detector settling.
meas tran margin avg detmargin from=7u to=7.9u
echo "figure margin_mv = $&margin"

* flag back after a clear while the tone is on
meas tran freturn find flag at=7.8u
echo "figure flag_return_frac = $&freturn"

* flag stays low after the tone ends and a 2 us clear
* About four detector time constants: a comparator still high at the release would set the
* flag at once, and with no signal nothing sets it later.
meas tran fafter max flag from=10.01u to=12u
echo "figure flag_after_tone_frac = $&fafter"
.endc
.end
