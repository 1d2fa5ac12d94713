* Trim search, trimmed f0 and Qp
* figures: f0_mhz qp gain_f0 f0_untrimmed_mhz drift_pct cm1_err_mv cm2_err_mv cm3_err_mv cm4_err_mv
.include frontend.inc

* source, 1 kOhm a pin at the core's common mode
vsp sp vcore dc 0 ac 0.5
vsn sn vcore dc 0 ac -0.5
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1
* @trim-bisect (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
* @operating-point v(out1p)

* trimmed response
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

* drift from the trim point, same code
let drift_pct = 100*(f0 - $trimf0best)/$trimf0best
echo "figure drift_pct = $&drift_pct"

* node common modes at the trimmed code
op
let cm1_err_mv = 1000*((v(out1p) + v(out1n))/2 - v(vcm))
let cm2_err_mv = 1000*((v(out2p) + v(out2n))/2 - v(vcm))
let cm3_err_mv = 1000*((v(xbq.n3p) + v(xbq.n3n))/2 - v(vcm))
let cm4_err_mv = 1000*((v(n4p) + v(n4n))/2 - v(vcm))
echo "figure cm1_err_mv = $&cm1_err_mv"
echo "figure cm2_err_mv = $&cm2_err_mv"
echo "figure cm3_err_mv = $&cm3_err_mv"
echo "figure cm4_err_mv = $&cm4_err_mv"

* mid-scale code at the corner
alterparam trim=8
reset
option temp=@TEMP
ac dec 400 3meg 30meg
let hu = (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
let huim = imag(hu)
meas ac f0u when huim=0 from=3meg to=30meg
let f0u_mhz = f0u/1e6
echo "figure f0_untrimmed_mhz = $&f0u_mhz"
.endc
.end
