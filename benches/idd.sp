* Supply current, idle, from a transient
* figures: idd_ma
.include wake.inc
bsig sig1 0 v = 0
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
save vdd#branch
tran 2n 6u 0 10n
meas tran iavg avg vdd#branch from=5u to=6u
let idd_ma = -1000*iavg
echo "figure idd_ma = $&idd_ma"
.endc
.end
