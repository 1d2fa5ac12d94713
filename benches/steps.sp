* Trim steps, f0 of every code at 1.2 V and 27 C
* figures:
.include frontend.inc

* source, 1 kOhm a pin at the core's common mode
vsp sp 0 dc {vcore} ac 0.5
vsn sn 0 dc {vcore} ac -0.5
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1
* @trim-steps (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
.endc
.end
