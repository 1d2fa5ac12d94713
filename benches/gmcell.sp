* gm cell unit gain and transconductance
* bias block at the mid-scale code
.param vsup={vdd}
vdd vdd 0 {vsup}
xbias vdd 0 vdd 0 0 0 vbn vbn_u vcm vcn vbp_u bias
.nodeset v(xbias.kick)=0 v(xbias.run)=1.2 v(xbias.sense)=1.2

* open outputs for A0, held outputs for gm
ecm vcore 0 vcm 0 1
vip inp vcore dc 0 ac 0.5
vin inn vcore dc 0 ac -0.5
x1 vdd 0 inp inn outp outn vbn vcn cmg gmcell units=1
xcm1 vdd 0 outp outn vcm cmg vbn cmamp ciw=65u
x2 vdd 0 inp inn op2 on2 vbn vcn cmg2 gmcell units=1
xcm2 vdd 0 op2 on2 vcm cmg2 vbn cmamp ciw=65u
vo2p op2 vcore 0
vo2n on2 vcore 0

.control
set num_threads=1
ac dec 20 1k 1g
let a0 = abs(v(outp)-v(outn))
let gunit = abs(i(vo2p)-i(vo2n))
meas ac a0 find a0 at=10k
meas ac gm find gunit at=10meg
let gm_us = gm*1e6
echo "gm_us = $&gm_us"
op
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
