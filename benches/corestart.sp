* Core start-up from supply ramps
.param vsup={vdd} tramp=100n

* supply, flat at zero for 10 ns, then the ramp
vdd vdd 0 pwl 0 0 10n 0 {10n+tramp} {vsup}

* mid-scale code, trim3 strapped to the supply
* A plain deck cannot run the trim search, so every corner starts at code 8.
xbias vdd 0 vdd 0 0 0 vbn_f vbn_u vcm vcn vbp_u bias

* filter in receiver mode, in1 and in2 at vcm
xbq vdd 0 vcm vcm vcm vcm in3p in3n out1p out1n out2p out2n n4p n4n vbn_f vcm vcn
+ cm1 cm1 cm2 cm2 cm3 cm3 cm4 cm4 biquad
.include ../ip/biquad.sp

* source, 1 kOhm a pin at a common mode of its own
vsrccm srccm 0 0.6
rsp srccm inp 1k
rsn srccm inn 1k

* input pole and coupling as in the receiver
xrlp inp pinp 0 rppd w=1u l=7.5u
xrln inn pinn 0 rppd w=1u l=7.5u
xclp1 pinp pinn cap_cmim w=17.2u l=17.2u
xclp2 pinn pinp cap_cmim w=17.2u l=17.2u
xcinp in3p pinp cap_cmim w=57.7u l=57.7u
xcinn in3n pinn cap_cmim w=57.7u l=57.7u
xrbp in3p vcm3 0 rhigh w=0.5u l=36u
xrbn in3n vcm3 0 rhigh w=0.5u l=36u
cwin3p in3p 0 10f
cwin3n in3n 0 10f

* in3 bias from vcm as in the receiver
xr3 vcm vcm3 0 rppd w=1u l=77u
xcvcm3 vcm3 0 cap_cmim w=26u l=26u

* coupling precharge, clr_n held low through the window
xswp in3p 0 vcm3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xswn in3n 0 vcm3 vdd sg13_lv_pmos w=2u l=0.13u ng=1

.control
set num_threads=1
rusage cputime
save vdd vcm out1p out1n out2p out2n xbq.n3p xbq.n3n n4p n4n

* fast ramp, then 3 us of clear
tran 5n 3.11u
rusage cputime tranpoints
let tend = time[length(time)-1]
if tend < 3.11u - 1p
  echo "corestart: the fast ramp's transient stopped at $&tend s"
  quit 1
end
let cm1 = 500*(v(out1p) + v(out1n)) - 1000*v(vcm)
let cm2 = 500*(v(out2p) + v(out2n)) - 1000*v(vcm)
let cm3 = 500*(v(xbq.n3p) + v(xbq.n3n)) - 1000*v(vcm)
let cm4 = 500*(v(n4p) + v(n4n)) - 1000*v(vcm)

* node common modes over the clear's last 100 ns
* Each measure starts from 1e9, because a failed one keeps the value it had.
foreach node 1 2 3 4
  let cm{$node}_fast = 1e9
  meas tran cm{$node}_fast avg cm$node from=3.01u to=3.11u
  let result = cm{$node}_fast
  if result > 1e8
    echo "corestart: no common mode for node $node after the fast ramp"
    quit 1
  end
  echo "cm{$node}_fast_mv = $&result"
end

* slow ramp, then 3 us of clear
* Below about 0.95 V the core's common modes run a limit cycle, and with a 20 ns step limit
* ngspice stopped there with "timestep too small" (tt), so the slow ramp runs at 10 ns.
alterparam tramp=100u
reset
tran 10n 103.01u
rusage cputime tranpoints
let tend = time[length(time)-1]
if tend < 103.01u - 1p
  echo "corestart: the slow ramp's transient stopped at $&tend s"
  quit 1
end
let cm1 = 500*(v(out1p) + v(out1n)) - 1000*v(vcm)
let cm2 = 500*(v(out2p) + v(out2n)) - 1000*v(vcm)
let cm3 = 500*(v(xbq.n3p) + v(xbq.n3n)) - 1000*v(vcm)
let cm4 = 500*(v(n4p) + v(n4n)) - 1000*v(vcm)
foreach node 1 2 3 4
  let cm{$node}_slow = 1e9
  meas tran cm{$node}_slow avg cm$node from=102.91u to=103.01u
  let result = cm{$node}_slow
  if result > 1e8
    echo "corestart: no common mode for node $node after the slow ramp"
    quit 1
  end
  echo "cm{$node}_slow_mv = $&result"
end
.endc
.end
