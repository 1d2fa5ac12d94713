* Output conductance error of Qp and f0
* figures: unit_gm_us f0_ideal_mhz f0_uncorrected_mhz qp_uncorrected f0_corrected_mhz qp_corrected
.include frontend.inc

* source, 1 kOhm a pin at the core's common mode
vsp sp vcore dc 0 ac 0.5
vsn sn vcore dc 0 ac -0.5
rsp sp in3p 1k
rsn sn in3n 1k

* one unit cell on the trimmed bias with its outputs held, for gm
vgp gp vcore dc 0 ac 0.5
vgn gn vcore dc 0 ac -0.5
xunit vdd 0 gp gn gop gon vbn_f vcn cmu gmcell units=1
xcmu vdd 0 gop gon vcm cmu vbn_f cmamp
vgop gop vcore 0
vgon gon vcore 0

.control
set num_threads=1
* @trim-bisect (v(out1p)-v(out1n))/(v(in3p)-v(in3n))

* unit transconductance and the ideal f0 with 10 pF a side
ac dec 50 4meg 25meg
let gunit = abs(i(vgop) - i(vgon))
meas ac gm find gunit at=10meg
let unit_gm_us = gm*1e6
let f0_ideal_mhz = 4*gm/(2*pi*10e-12)/1e6
echo "figure unit_gm_us = $&unit_gm_us"
echo "figure f0_ideal_mhz = $&f0_ideal_mhz"

* corrected g3
ac dec 400 3meg 30meg
let h = (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
let hm = abs(h)
let him = imag(h)
meas ac f0c when him=0 from=3meg to=30meg
meas ac gpkc max hm from=3meg to=30meg
let thrc = gpkc/sqrt(2)
meas ac floc when hm=thrc rise=1 from=3meg to=30meg
meas ac fhic when hm=thrc fall=1 from=3meg to=30meg
let f0_corrected_mhz = f0c/1e6
let qp_corrected = f0c/(fhic - floc)
echo "figure f0_corrected_mhz = $&f0_corrected_mhz"
echo "figure qp_corrected = $&qp_corrected"

* g3 of two units, as the ideal equations size it
alterparam g3units=2
reset
option temp=@TEMP
ac dec 400 3meg 30meg
let hu = (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
let hum = abs(hu)
let huim = imag(hu)
meas ac f0u when huim=0 from=3meg to=30meg
meas ac gpku max hum from=3meg to=30meg
let thru = gpku/sqrt(2)
meas ac flou when hum=thru rise=1 from=3meg to=30meg
meas ac fhiu when hum=thru fall=1 from=3meg to=30meg
let f0_uncorrected_mhz = f0u/1e6
let qp_uncorrected = f0u/(fhiu - flou)
echo "figure f0_uncorrected_mhz = $&f0_uncorrected_mhz"
echo "figure qp_uncorrected = $&qp_uncorrected"
.endc
.end
