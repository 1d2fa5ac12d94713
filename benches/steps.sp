* Trim steps, f0 of every code at 1.2 V and 27 C
* figures:
.include frontend.inc

* source, 1 kOhm a pin at the core's common mode
vsp sp vcore dc 0 ac 0.5
vsn sn vcore dc 0 ac -0.5
rsp sp in3p 1k
rsn sn in3n 1k

* running state of the post-amplifier and the detectors, all analyses at the trim point
xchain xpa.vg xpa.vc xpa.vbt xpa.vt xpa.g1p xpa.g1n xpa.g2p xpa.g2n xpa.s1 xpa.s2 xpa.c1p xpa.c1n
+ xpa.c2p xpa.c2n xpa.d1p xpa.d1n xpa.d2p xpa.d2n xpa.vb pap pan refp refn det xdet.a1 xdet.a2
+ xdet.src xdet.tailmid rep xrep.a1 xrep.a2 xrep.src xrep.tailmid chain_state

.control
set num_threads=1
* @trim-steps (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
.endc
.end
