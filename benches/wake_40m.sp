* Flag stays low, 60 mV at 40 MHz
* figures: flag_max_frac margin_mv n4_pk_mv
.include wake.inc

* interferer switched on at its peak at 4 us
* No wake tone and second window as in wake_2m5: at 40 MHz the replica sits about 40 mV over the
* detector, several hysteresis widths, so the interferer cannot hold the comparator after a tone.
.param aint=60m fint=40meg tint=4u
bsig sig1 0 v = {aint}*cos(2*pi*{fint}*(time-{tint}))*u(time-{tint})

* clear low through power-up
vclr clr_n 0 dc 0 pwl(0 0 4u 0 4.01u {vsup})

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
tran 2n 9u 0 10n
let flag = v(wake)/(v(vdd) + 1e-3)
let quietmargin = 1000*(v(xdut.rep) - v(xdut.det))

* interferer from silence
meas tran flag_max max flag from=4.01u to=9u
echo "figure flag_max_frac = $&flag_max"

* least replica-over-detector margin
meas tran margin min quietmargin from=4.01u to=9u
echo "figure margin_mv = $&margin"

* node 4 swing
let n4 = abs(v(xdut.n4p) - v(xdut.n4n))
meas tran n4pk max n4 from=5u to=9u
let n4_pk_mv = 1000*n4pk
echo "figure n4_pk_mv = $&n4_pk_mv"
.endc
.end
