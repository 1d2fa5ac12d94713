* Running state of the bias cores and the filter's nodes

* The subcircuit reaches the receiver's inner nodes through its ports, so a testbench connects
* it by hierarchical names (v(xbias.kick) or v(xdut.xbias.kick)) and one set of nodesets serves
* every hierarchy. The values are typical. With the mirror gates alone, one mismatch sample at
* ss_cold and code 15 at the slow, low-supply crossing found no operating point.
.subckt state kick run sense pg_f foot_f sel_f d2_f vbc_f sb_f pg_u top_u foot_u d2_u vbc_u sb_u
+ out1p out1n out2p out2n n3p n3n n4p n4n cm1 cm2 cm3 cm4

* bias cores
xbias_state kick run sense pg_f foot_f sel_f d2_f vbc_f sb_f pg_u top_u foot_u d2_u vbc_u sb_u
+ bias_state

* filter nodes at vcm, which follows the devices, common-mode gates a diode below the supply
.nodeset v(out1p)=0.63 v(out1n)=0.63 v(out2p)=0.63 v(out2n)=0.63
+ v(n3p)=0.63 v(n3n)=0.63 v(n4p)=0.63 v(n4n)=0.63
.nodeset v(cm1)={vsup-0.49} v(cm2)={vsup-0.49} v(cm3)={vsup-0.49} v(cm4)={vsup-0.49}
.ends state

* Running state of the bias cores alone

.subckt bias_state kick run sense pg_f foot_f sel_f d2_f vbc_f sb_f pg_u top_u foot_u d2_u vbc_u
+ sb_u
.nodeset v(kick)=0 v(run)={vsup} v(sense)={vsup}
.nodeset v(pg_f)={vsup-0.53} v(foot_f)=0.32 v(sel_f)=0.40 v(d2_f)=0.29 v(vbc_f)=0.64 v(sb_f)=0.29
.nodeset v(pg_u)={vsup-0.55} v(top_u)=0.50 v(foot_u)=0.27 v(d2_u)=0.24 v(vbc_u)=0.54 v(sb_u)=0.24
.ends bias_state

* Running state of the post-amplifier and the detectors

* From these and the core's set the trim search's operating points converge in Newton's first
* steps (0.3 s against 3.4 s by source stepping at tt). Only testbenches whose analyses all run at
* the trim point, or start from a supply ramp, use it: with it, the core's analyses at ss, 105 C
* and 1.08 V found no operating point.
.subckt chain_state vg vc vbt vt g1p g1n g2p g2n s1 s2 c1p c1n c2p c2n d1p d1n d2p d2n vb pap pan
+ refp refn det det_a1 det_a2 det_src det_tail rep rep_a1 rep_a2 rep_src rep_tail

* post-amplifier, its loads following the supply
.nodeset v(vg)=0.55 v(vc)=0.68 v(vbt)=0.35 v(vt)=0.20 v(g1p)=0.55 v(g1n)=0.55 v(g2p)=0.55
+ v(g2n)=0.55 v(s1)=0.20 v(s2)=0.20 v(c1p)=0.36 v(c1n)=0.36 v(c2p)=0.36 v(c2n)=0.36
.nodeset v(d1p)={vsup-0.30} v(d1n)={vsup-0.30} v(d2p)={vsup-0.30} v(d2n)={vsup-0.30}
.nodeset v(vb)={0.75*vsup} v(pap)={0.75*vsup} v(pan)={0.75*vsup} v(refp)={0.82*vsup}
+ v(refn)={0.68*vsup}

* detector and replica
.nodeset v(det)=0.59 v(det_a1)=0.59 v(det_a2)=0.59 v(det_src)=0.59 v(det_tail)=0.05
.nodeset v(rep)=0.63 v(rep_a1)=0.63 v(rep_a2)=0.63 v(rep_src)=0.63 v(rep_tail)=0.05
.ends chain_state

* Running state of the input coupling, the comparator and the flag, which is clear

.subckt flag_state in3p in3n vcm3 sidea sideb swing drive cmp qint qint_b wake
.nodeset v(in3p)=0.63 v(in3n)=0.63 v(vcm3)=0.63
.nodeset v(sidea)={vsup-0.05} v(sideb)=0.66 v(swing)=0 v(drive)={vsup} v(cmp)=0
.nodeset v(qint)=0 v(qint_b)={vsup} v(wake)=0
.ends flag_state
