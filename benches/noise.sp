* Biquad output noise, 5 to 20 MHz
* figures: vout_uvrms
.include frontend.inc

* source, 1 kOhm a pin at the core's common mode
vsp sp vcore dc 0 ac 0.5
vsn sn vcore dc 0 ac -0.5
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1
* @trim-bisect (v(out1p)-v(out1n))/(v(in3p)-v(in3n))

* integrate over the band only
noise v(out1p,out1n) vsp dec 100 5meg 20meg
setplot noise2
let vout_uvrms = 1e6*onoise_total
echo "figure vout_uvrms = $&vout_uvrms"
.endc
.end
