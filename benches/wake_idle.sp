* Flag stays low with no input
* figures: flag_max_frac margin_mv cm1_idle_mv cm2_idle_mv cm3_idle_mv cm4_idle_mv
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
save wake vdd xdut.det xdut.rep xdut.vcm xdut.out1p xdut.out1n xdut.out2p xdut.out2n
+ xdut.xbq.n3p xdut.xbq.n3n xdut.n4p xdut.n4n
tran 2n 9u 0 10n
let flag = v(wake)/(v(vdd) + 1e-3)
let quietmargin = 1000*(v(xdut.rep) - v(xdut.det))
meas tran flag_max max flag from=4.01u to=9u
echo "figure flag_max_frac = $&flag_max"
meas tran margin min quietmargin from=4.01u to=9u
echo "figure margin_mv = $&margin"

* node common modes over the clear's last 100 ns
* Each measure starts from 1e9, because a failed one keeps the value it had.
let cm1 = 500*(v(xdut.out1p) + v(xdut.out1n)) - 1000*v(xdut.vcm)
let cm2 = 500*(v(xdut.out2p) + v(xdut.out2n)) - 1000*v(xdut.vcm)
let cm3 = 500*(v(xdut.xbq.n3p) + v(xdut.xbq.n3n)) - 1000*v(xdut.vcm)
let cm4 = 500*(v(xdut.n4p) + v(xdut.n4n)) - 1000*v(xdut.vcm)
foreach node 1 2 3 4
  let cm{$node}_idle = 1e9
  meas tran cm{$node}_idle avg cm$node from=3.9u to=4u
  let result = cm{$node}_idle
  if result > 1e8
    echo "wake_idle: no common mode for node $node at the end of the clear"
    quit 1
  end
  echo "figure cm{$node}_idle_mv = $&result"
end
.endc
.end
