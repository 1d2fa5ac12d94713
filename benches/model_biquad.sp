* Transistor biquad for the model comparison
* figures: f0_mhz qp gain_f0
.include frontend.inc

* source, 1 kOhm a pin at the core's common mode
vsp sp vcore dc 0 ac 0.5
vsn sn vcore dc 0 ac -0.5
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1
* @trim-bisect (v(out1p)-v(out1n))/(v(in3p)-v(in3n))

* response at the trimmed code
let f0 = 0
let gpk = 0
let flo = 0
let fhi = 0
ac dec 400 3meg 30meg
let h = (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
let hm = abs(h)
let him = imag(h)
meas ac f0 when him=0 from=3meg to=30meg
meas ac gpk max hm from=3meg to=30meg
let thr = gpk/sqrt(2)
meas ac flo when hm=thr rise=1 from=3meg to=30meg
meas ac fhi when hm=thr fall=1 from=3meg to=30meg
let f0_mhz = f0/1e6
let qp = f0/(fhi - flo)
echo "figure f0_mhz = $&f0_mhz"
echo "figure qp = $&qp"
echo "figure gain_f0 = $&gpk"
.endc
.end
