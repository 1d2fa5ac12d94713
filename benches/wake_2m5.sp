* Flag stays low, 60 mV at 2.5 MHz
* figures: flag_max_frac margin_mv
.include wake.inc

* interferer switched on at its peak at 4 us, wake tone added from 9 to 11.5 us
.param aint=60m fint=2.5meg tint=4u amp=25m fsig=10meg ton=9u toff=11.5u
bsig sig1 0 v = {aint}*cos(2*pi*{fint}*(time-{tint}))*u(time-{tint})
+ + {amp}*sin(2*pi*{fsig}*(time-{ton}))*u(time-{ton})*u({toff}-time)

* clear
* low through power-up, then 2 us after the wake tone ends
vclr clr_n 0 dc 0 pwl(0 0 4u 0 4.01u {vsup} 11.5u {vsup} 11.51u 0 13.5u 0 13.51u {vsup})

.control
set num_threads=1
* @trim-bisect (v(xdut.out1p)-v(xdut.out1n))/(v(xdut.in3p)-v(xdut.in3n))

* supply ramp for the transient
alterparam ramp=1
reset
option temp=@TEMP

* KLU runs the transient about a fifth faster than the default solver
option klu
save wake vdd xdut.det xdut.rep xdut.n4p xdut.n4n
tran 2n 18.5u 0 10n
let flag = v(wake)/(v(vdd) + 1e-3)
let quietmargin = 1000*(v(xdut.rep) - v(xdut.det))

* interferer from silence, then after a wake tone and a clear
meas tran flaga max flag from=4.01u to=9u
meas tran flagb max flag from=13.51u to=18.5u
let flag_max = (flaga + flagb + abs(flaga - flagb))/2
echo "figure flag_max_frac = $&flag_max"

* least replica-over-detector margin in both windows
meas tran margina min quietmargin from=4.01u to=9u
meas tran marginb min quietmargin from=13.51u to=18.5u
let margin = (margina + marginb - abs(margina - marginb))/2
echo "figure margin_mv = $&margin"
.endc
.end
