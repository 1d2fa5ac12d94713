* Running state of the bias cores and the filter's nodes

* The subcircuit reaches the receiver's inner nodes through its ports, so a testbench connects
* it by hierarchical names (v(xbias.kick) or v(xdut.xbias.kick)) and one set of nodesets serves
* every hierarchy. The values are typical. With the mirror gates alone, one mismatch sample at
* ss_cold and code 15 at the slow, low-supply crossing found no operating point.
.subckt state kick run sense pg_f foot_f sel_f d2_f vbc_f sb_f pg_u top_u foot_u d2_u vbc_u sb_u
+ out1p out1n out2p out2n n3p n3n n4p n4n cm1 cm2 cm3 cm4

* bias cores
.nodeset v(kick)=0 v(run)={vsup} v(sense)={vsup}
.nodeset v(pg_f)={vsup-0.56} v(foot_f)=0.34 v(sel_f)=0.44 v(d2_f)=0.29 v(vbc_f)=0.67 v(sb_f)=0.29
.nodeset v(pg_u)={vsup-0.56} v(top_u)=0.51 v(foot_u)=0.27 v(d2_u)=0.24 v(vbc_u)=0.54 v(sb_u)=0.24

* filter nodes at vcm, common-mode gates a diode below the supply
.nodeset v(out1p)={0.64*vsup} v(out1n)={0.64*vsup} v(out2p)={0.64*vsup} v(out2n)={0.64*vsup}
+ v(n3p)={0.64*vsup} v(n3n)={0.64*vsup} v(n4p)={0.64*vsup} v(n4n)={0.64*vsup}
.nodeset v(cm1)={vsup-0.58} v(cm2)={vsup-0.58} v(cm3)={vsup-0.58} v(cm4)={vsup-0.58}
.ends state
