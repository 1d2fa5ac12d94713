* Bias start-up from supply ramps
.param vsup={vdd}

* mid-scale code, trim3 strapped to the supply

* fast ramp, 100 ns
vdd1 vdd1 0 pwl 0 0 10n 0 110n {vsup}
xdut1 vdd1 0 vdd1 0 0 0 vbn_f1 vbn_u1 vcm1 vcn1 vbp_u1 bias

* slow ramp, 100 us
vdd2 vdd2 0 pwl 0 0 10n 0 100.01u {vsup}
xdut2 vdd2 0 vdd2 0 0 0 vbn_f2 vbn_u2 vcm2 vcn2 vbp_u2 bias

* tail and cascode loads
xlf1a 0 vbn_f1 0 0 sg13_lv_nmos w=560u l=2u ng=70
xlf1b 0 vbn_f1 0 0 sg13_lv_nmos w=72u l=2u ng=18
xlu1 0 vbn_u1 0 0 sg13_lv_nmos w=200u l=2u ng=25
xlm1 0 vcm1 0 0 sg13_lv_nmos w=50u l=2u ng=25
xln1 0 vcn1 0 0 sg13_lv_nmos w=100u l=0.5u ng=25
xlf2a 0 vbn_f2 0 0 sg13_lv_nmos w=560u l=2u ng=70
xlf2b 0 vbn_f2 0 0 sg13_lv_nmos w=72u l=2u ng=18
xlu2 0 vbn_u2 0 0 sg13_lv_nmos w=200u l=2u ng=25
xlm2 0 vcm2 0 0 sg13_lv_nmos w=50u l=2u ng=25
xln2 0 vcn2 0 0 sg13_lv_nmos w=100u l=0.5u ng=25

* current probes at half supply
ehalf1 half1 0 vdd1 0 0.5
ehalf2 half2 0 vdd2 0 0.5
vpf1 half1 pf1 0
vpu1 half1 pu1 0
vpf2 half2 pf2 0
vpu2 half2 pu2 0
xpf1 pf1 vbn_f1 0 0 sg13_lv_nmos w=8u l=2u ng=1
xpu1 pu1 vbn_u1 0 0 sg13_lv_nmos w=4u l=1u ng=1
xpf2 pf2 vbn_f2 0 0 sg13_lv_nmos w=8u l=2u ng=1
xpu2 pu2 vbn_u2 0 0 sg13_lv_nmos w=4u l=1u ng=1

.control
set num_threads=1
save vdd1 vdd1#branch vpf1#branch vpu1#branch vpf2#branch vpu2#branch vbn_f1 vbn_f2 vcm1 vcn1
tran 20n 120u 0 200n

* settled values, 2 us and 20 us after each ramp
meas tran if1 find vpf1#branch at=2.11u
meas tran iu1 find vpu1#branch at=2.11u
meas tran if2 find vpf2#branch at=120u
meas tran iu2 find vpu2#branch at=120u
meas tran vbn_f_fast_v find v(vbn_f1) at=2.11u
meas tran vbn_f_slow_v find v(vbn_f2) at=120u
meas tran vcm_v find v(vcm1) at=2.11u
meas tran vcn_v find v(vcn1) at=2.11u
meas tran idd1 find vdd1#branch at=2.11u
meas tran supply find v(vdd1) at=2.11u

* report the lesser of the two cores
let fast_ua = 0.5e6*(if1 + iu1 - abs(if1 - iu1))
let slow_ua = 0.5e6*(if2 + iu2 - abs(if2 - iu2))
let iref_min_ua = 0.5*(fast_ua + slow_ua - abs(fast_ua - slow_ua))
let idd_ua = -1e6*idd1
let vcm_ratio = vcm_v/supply
let vcn_ratio = vcn_v/supply
echo "iref_fast_ua = $&fast_ua"
echo "iref_slow_ua = $&slow_ua"
echo "iref_min_ua = $&iref_min_ua"
echo "idd_ua = $&idd_ua"
echo "vcm_ratio = $&vcm_ratio"
echo "vcn_ratio = $&vcn_ratio"
.endc
.end
