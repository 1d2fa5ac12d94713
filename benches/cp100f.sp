* Node 4 loading, f0 shift with 100 fF
* figures: f0_mhz f0_loaded_mhz f0_shift_pct
.include frontend.inc

* added load on node 4
.param cadd=0
c4p n4p 0 {cadd}
c4n n4n 0 {cadd}

* source, 1 kOhm a pin at the core's common mode
vsp sp vcore dc 0 ac 0.5
vsn sn vcore dc 0 ac -0.5
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1
* @trim-bisect (v(out1p)-v(out1n))/(v(in3p)-v(in3n))

* trimmed f0 as drawn
ac dec 400 3meg 30meg
let h = (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
let him = imag(h)
meas ac f0 when him=0 from=3meg to=30meg
let f0_mhz = f0/1e6
echo "figure f0_mhz = $&f0_mhz"
set f0bare = "$&f0"

* same code with 100 fF a side
alterparam cadd=100f
reset
option temp=@TEMP
ac dec 400 3meg 30meg
let hl = (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
let hlim = imag(hl)
meas ac f0l when hlim=0 from=3meg to=30meg
let f0l_mhz = f0l/1e6
let shift = 100*abs(f0l - $f0bare)/$f0bare
echo "figure f0_loaded_mhz = $&f0l_mhz"
echo "figure f0_shift_pct = $&shift"
.endc
.end
