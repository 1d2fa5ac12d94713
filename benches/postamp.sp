* post-amplifier gain, band and threshold swing
.param vsup={vdd}
.param vcmv={0.64*vsup}
.param amp=0

* supplies and references
vdd vdd 0 {vsup}
vpa vdda 0 {vsup}

* bias block at the mid-scale code
xbias vdd 0 vdd 0 0 0 vbn_f vbn vcm vcn bias
.nodeset v(xbias.kick)=0 v(xbias.run)=1.2 v(xbias.sense)=1.2

* drive through a four-unit gm cell into node 1
* 5 pF across node 1 stands in for C1, 10 pF a side as in the biquad
vsp sp 0 dc {vcmv} ac 0.5 sin({vcmv} {amp/2} 10meg)
vsn sn 0 dc {vcmv} ac -0.5 sin({vcmv} {-amp/2} 10meg)
rsp sp gp 1k
rsn sn gn 1k
xsrc vdd 0 gp gn n1n n1p vbn_f vcm vcn cmc cmc gmcell units=4 strong=0
cn1 n1p n1n 5p

* post-amplifier
xdut vdda 0 n1p n1n outp outn vbn refp refn postamp

* main and replica detectors, each into a comparator gate
xdet vdd 0 outp outn det vbn detector
xrep vdd 0 refp refn rep vbn detector
xgd 0 det 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xgr 0 rep 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

.control
set num_threads=1
save n1p n1n outp outn refp refn vpa#branch

* measure supply current
op
let idd = -i(vpa)*1e6
echo "idd_ua = $&idd"
let cmo = (v(outp)+v(outn))/2
let vth = (v(refp)-v(refn))*1e3
let cm_error = ((v(refp)+v(refn))/2 - cmo)*1e3
echo "out_cm_v = $&cmo"
echo "ref_cm_error_mv = $&cm_error"
echo "vth_mv = $&vth"

* measure gain from node 1 to the output
ac dec 50 10k 1g
let gain = db((v(outp)-v(outn))/(v(n1p)-v(n1n)))
let node1 = abs(v(n1p)-v(n1n))
meas ac gain_10m_db find gain at=10meg
meas ac gain_40m_db find gain at=40meg
meas ac node1_10m find node1 at=10meg
meas ac gain_max max gain from=100k to=100meg
let hp_level = gain_max - 3
meas ac hp_corner when gain=hp_level rise=1
let rejection_40m_db = gain_10m_db - gain_40m_db
let hp_corner_mhz = hp_corner/1e6
echo "gain_10m_db = $&gain_10m_db"
echo "gain_40m_db = $&gain_40m_db"
echo "rejection_40m_db = $&rejection_40m_db"
echo "hp_corner_mhz = $&hp_corner_mhz"

* drive node 1 with 12.5 mV peak at 10 MHz
* The second run corrects the drive for the source's large-signal gain.
let drive = 12.5m/node1_10m
alterparam amp = $&drive
reset
tran 0.5n 6u 0 0.5n
let node1 = v(n1p)-v(n1n)
let out = v(outp)-v(outn)
meas tran in_pk max node1 from=5u to=6u
meas tran out_pk max out from=5u to=6u
meas tran out_min min out from=5u to=6u
let drive = ac1.drive*12.5m/in_pk
alterparam amp = $&drive
reset
tran 0.5n 6u 0 0.5n
let node1 = v(n1p)-v(n1n)
let out = v(outp)-v(outn)
meas tran in_pk max node1 from=5u to=6u
meas tran out_pk max out from=5u to=6u
meas tran out_min min out from=5u to=6u
let in_pk_mv = in_pk*1e3
let out_pk_mv = (out_pk-out_min)/2*1e3
echo "in_pk_mv = $&in_pk_mv"
echo "out_pk_mv = $&out_pk_mv"
.endc
.end
