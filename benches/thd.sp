* Biquad THD, 60 mV peak at 10 MHz
* figures: out_pk_mv
* thd: vout
.include frontend.inc

* source, 1 kOhm a pin, 60 mV peak differential
vsp sp vcore dc 0 ac 0.5 sin(0 30m 10meg)
vsn sn vcore dc 0 ac -0.5 sin(0 -30m 10meg)
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1
* @trim-bisect (v(out1p)-v(out1n))/(v(in3p)-v(in3n))

* settle 2 us, then ten periods for the Fourier analysis
save out1p out1n
tran 1n 3u 2u
let vout = v(out1p) - v(out1n)
meas tran vmax max vout from=2u to=3u
meas tran vmin min vout from=2u to=3u
let out_pk_mv = 1000*(vmax - vmin)/2
echo "figure out_pk_mv = $&out_pk_mv"
fourier 10meg vout
.endc
.end
