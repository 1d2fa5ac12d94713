* Devrez wake-up receiver

* The flag is a reset-dominant set latch. GATE follows the comparator and D is tied high, so the
* flag rises whenever the comparator is high with clr_n released, and holds until clr_n falls.
.subckt wakerx vdd vss inp inn trim3 trim2 trim1 trim0 clr_n wake

* bias
xbias vdd vss trim3 trim2 trim1 trim0 vbn_f vbn_u vcm vcn bias

* input coupling
* 5 pF and 100 kOhm to vcm put the high-pass corner near 0.32 MHz, so the source may sit at any
* common mode
xcinp inp inap cap_cmim w=57.7u l=57.7u
xcinn inn inan cap_cmim w=57.7u l=57.7u
xrbp in3p vcm vss rhigh w=0.5u l=36u
xrbn in3n vcm vss rhigh w=0.5u l=36u

* input pole
* 2 kOhm a side and 0.89 pF across in3 give 30 MHz with the 1 kOhm source, which holds node 4
* under 100 mV for the 40 MHz interferer
xrlp inap in3p vss rppd w=1u l=7.5u
xrln inan in3n vss rppd w=1u l=7.5u
xclp in3p in3n cap_cmim w=24.3u l=24.3u

* filter
* receiver mode: in1 and in2 at vcm, band-pass from node 1
xbq vdd vss vcm vcm vcm vcm in3p in3n out1p out1n out2p out2n n4p n4n vbn_f vcm vcn
+ cm1 cm1 cm2 cm2 cm3 cm3 cm4 cm4 biquad

* post-amplifier, detector and replica
xpa vdd vss out1p out1n pap pan vbn_u refp refn postamp
xdet vdd vss pap pan det vbn_u detector
xrep vdd vss refp refn rep vbn_u detector

* comparator and flag latch
xcmp vdd vss det rep cmp vbn_u comparator
xflag wake vdd cmp clr_n vdd vss sg13g2_dlhrq_1

* estimated wire loads
cwin3p in3p vss 10f
cwin3n in3n vss 10f
cwcmp cmp vss 10f
cwwake wake vss 20f
.ends wakerx

.include biquad.sp
