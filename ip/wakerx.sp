* Devrez wake-up receiver

* The flag is a reset-dominant set latch, the stock flow's gate-level netlist of the wake_flag
* logic. It rises whenever the comparator is high with clr_n released, and holds until clr_n falls.
.subckt wakerx vdd vss inp inn trim3 trim2 trim1 trim0 clr_n wake

* bias
xbias vdd vss trim3 trim2 trim1 trim0 vbn_f vbn_u vcm vcn vbp_u bias

* input pole
* 2 kOhm a side on the pin side of the coupling capacitors and 0.89 pF across give 30 MHz with
* the 1 kOhm source, which holds node 4 under 100 mV for the 40 MHz interferer. Behind the
* coupling capacitors the same capacitor formed a divider with them and took 2.6 dB from every
* tone. The two halves face opposite ways, so both sides carry the same plate parasitic.
xrlp inp pinp vss rppd w=1u l=7.5u
xrln inn pinn vss rppd w=1u l=7.5u
xclp1 pinp pinn cap_cmim w=17.2u l=17.2u
xclp2 pinn pinp cap_cmim w=17.2u l=17.2u

* input coupling
* 5 pF and 100 kOhm to vcm3 put the high-pass corner near 0.32 MHz, so the source may sit at any
* common mode. The top plate faces in3, where a plate parasitic would divide the signal.
xcinp in3p pinp cap_cmim w=57.7u l=57.7u
xcinn in3n pinn cap_cmim w=57.7u l=57.7u
xrbp in3p vcm3 vss rhigh w=0.5u l=36u
xrbn in3n vcm3 vss rhigh w=0.5u l=36u

* input bias
* in3 rests on vcm through 20 kOhm of its own with about 1 pF, so the precharge that charges the
* coupling capacitors after power-up does not pull vcm itself, which every common mode of the
* core is referred to. A divider of the supply put in3 155 mV over node 3 once vcm followed the
* devices.
xr3 vcm vcm3 vss rppd w=1u l=77u
xcvcm3 vcm3 vss cap_cmim w=26u l=26u

* coupling precharge
* While clr_n is low the pmos switches hold in3 on vcm3, so in3 settles within the clear that
* follows power-up instead of through 100 kOhm. The flag is held clear meanwhile.
xswp in3p clr_n vcm3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xswn in3n clr_n vcm3 vdd sg13_lv_pmos w=2u l=0.13u ng=1

* filter
* receiver mode: in1 and in2 at vcm, band-pass from node 1
xbq vdd vss vcm vcm vcm vcm in3p in3n out1p out1n out2p out2n n4p n4n vbn_f vcm vcn
+ cm1 cm1 cm2 cm2 cm3 cm3 cm4 cm4 biquad

* post-amplifier, detector and replica
xpa vdd vss out1p out1n pap pan vbp_u refp refn postamp
xdet vdd vss pap pan det vbn_u detector
xrep vdd vss refp refn rep vbn_u detector

* comparator and flag latch
xcmp vdd vss det rep cmp vbn_u comparator
xflag cmp clr_n wake vdd vss wake_flag

* estimated wire loads
cwin3p in3p vss 10f
cwin3n in3n vss 10f
cwcmp cmp vss 10f
cwwake wake vss 20f
.ends wakerx

.include biquad.sp

* written by make logic
.include ../build/logic/wake_flag.sp
