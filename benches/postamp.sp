* post-amplifier gain, band, node 1 load and threshold divider
.param vsup={vdd}
.param vcmv={0.64*vsup}

* supplies
vdd vdd 0 {vsup}
vpa vdda 0 {vsup}

* bias block at the mid-scale code
xbias vdd 0 vdd 0 0 0 vbn_f vbn vcm vcn vbp_u bias
.nodeset v(xbias.kick)=0 v(xbias.run)=1.2 v(xbias.sense)=1.2

* node 1 through the biquad's output impedance at f0
* 3.2 kOhm and 10 pF in series a side, 1/g3 and C1, with a 1 MOhm path for the node's DC
vsp sp 0 dc {vcmv} ac 0.5
vsn sn 0 dc {vcmv} ac -0.5
xrsp sp sp1 0 rppd w=1u l=12u
xrsn sn sn1 0 rppd w=1u l=12u
xcsp sp1 n1p cap_cmim w=81.6u l=81.6u
xcsn sn1 n1n cap_cmim w=81.6u l=81.6u
xrdp n1p sp 0 rhigh w=0.5u l=368u
xrdn n1n sn 0 rhigh w=0.5u l=368u

* post-amplifier, the p input through a probe for its admittance
vprobe n1p inp 0
xdut vdda 0 inp n1n outp outn vbp_u refp refn postamp

* main and replica detectors, each into a comparator gate
xdet vdd 0 outp outn det vbn detector
xrep vdd 0 refp refn rep vbn detector
xgd 0 det 0 0 sg13_lv_nmos w=20u l=2u ng=4
xgr 0 rep 0 0 sg13_lv_nmos w=20u l=2u ng=4

.control
set num_threads=1
save vdda n1p n1n inp outp outn refp refn vpa#branch vprobe#branch xdut.d1p xdut.d1n xdut.d2p xdut.d2n
+ xdut.c1p xdut.c2p xdut.s1 xdut.s2 xdut.vb

* measure supply current and the divider
op
let idd = -i(vpa)*1e6
echo "idd_ua = $&idd"
let vth = (v(refp)-v(refn))*1e3
let vth_ratio = (v(refp)-v(refn))/v(vdda)
let cm_error = ((v(refp)+v(refn))/2 - (v(outp)+v(outn))/2)*1e3
let cm1 = (v(xdut.d1p)+v(xdut.d1n))/2
let cm2 = (v(xdut.d2p)+v(xdut.d2n))/2
echo "stage1_cm_v = $&cm1"
echo "stage2_cm_v = $&cm2"
echo "tail1_v = $&v(xdut.s1)"
echo "tail2_v = $&v(xdut.s2)"
echo "cascode1_source_v = $&v(xdut.c1p)"
echo "cascode2_source_v = $&v(xdut.c2p)"
echo "ref_cm_error_mv = $&cm_error"
echo "vth_mv = $&vth"
echo "vth_ratio = $&vth_ratio"

* measure gain from node 1 to the detector inputs
ac dec 50 10k 1g
let gain = db((v(outp)-v(outn))/(v(n1p)-v(n1n)))
let yin = i(vprobe)/v(inp)
let cin = imag(yin)/(2*pi*frequency)*1e15
let gin = real(yin)*1e6
meas ac gain_10m_db find gain at=10meg
meas ac gain_2m5_db find gain at=2.5meg
meas ac gain_40m_db find gain at=40meg
meas ac gain_max max gain from=100k to=100meg
meas ac node1_load_ff find cin at=10meg
meas ac node1_load_us find gin at=10meg
let hp_level = gain_max - 3
meas ac hp_corner when gain=hp_level rise=1
meas ac lp_corner when gain=hp_level fall=1
let rejection_40m_db = gain_10m_db - gain_40m_db
let rejection_2m5_db = gain_10m_db - gain_2m5_db
let hp_corner_mhz = hp_corner/1e6
let lp_corner_mhz = lp_corner/1e6
echo "gain_10m_db = $&gain_10m_db"
echo "gain_max_db = $&gain_max"
echo "rejection_2m5_db = $&rejection_2m5_db"
echo "rejection_40m_db = $&rejection_40m_db"
echo "hp_corner_mhz = $&hp_corner_mhz"
echo "lp_corner_mhz = $&lp_corner_mhz"
echo "node1_load_ff = $&node1_load_ff"
echo "node1_load_us = $&node1_load_us"
.endc
.end
