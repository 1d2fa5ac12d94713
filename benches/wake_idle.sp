* Flag stays low with no input
* figures: flag_max_frac margin_mv
.include wake.inc
bsig sig1 0 v = 0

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
save wake vdd xdut.det xdut.rep
tran 2n 9u 0 10n
let flag = v(wake)/(v(vdd) + 1e-3)
let quietmargin = 1000*(v(xdut.rep) - v(xdut.det))
meas tran flag_max max flag from=4.01u to=9u
echo "figure flag_max_frac = $&flag_max"
meas tran margin min quietmargin from=4.01u to=9u
echo "figure margin_mv = $&margin"
.endc
.end
