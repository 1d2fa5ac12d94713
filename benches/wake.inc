* Whole receiver with source, supply and flag load

* supply
* Flat during the trim search and for the testbenches that start their transient from the
* operating point. wake_idle and idd set ramp=1 for a 1 us ramp from zero, which proves power-up.
* Keep the search on the flat supply, because a transient fallback of its operating points reads
* the source at time zero.
.param vsup={vdd} trim=8 tramp=1u ramp=0
vdd vdd 0 dc {vsup} pwl(0 {vsup*(1-ramp)} {tramp} {vsup})

* trim pins follow the supply
et3 trim3 0 vdd 0 {floor(trim/8)}
et2 trim2 0 vdd 0 {floor(trim/4) - 2*floor(trim/8)}
et1 trim1 0 vdd 0 {floor(trim/2) - 2*floor(trim/4)}
et0 trim0 0 vdd 0 {trim - 2*floor(trim/2)}

* differential source, 1 kOhm a pin, at a common mode of its own
* sig carries the tone from the deck's bsig and the AC drive of the trim search
vsig sig sig1 dc 0 ac 1
esp sp srccm sig 0 0.5
esn sn srccm sig 0 -0.5
vsrccm srccm 0 0.6
rsp sp inp 1k
rsn sn inn 1k

* receiver and the data path's input
xdut vdd 0 inp inn trim3 trim2 trim1 trim0 clr_n wake wakerx
xload wake_b wake vdd 0 sg13g2_inv_1
.include ../ip/wakerx.sp

* running state of the bias and the core, so the trim search needs no source stepping
.nodeset v(xdut.xbias.kick)=0 v(xdut.xbias.run)=1.2 v(xdut.xbias.sense)=1.2
* Both bias cores' own nodes too, at their typical values: at ss_cold one mismatch sample found
* no operating point at code 14 from the mirror gates alone.
.nodeset v(xdut.xbias.pg_f)={vsup-0.56} v(xdut.xbias.foot_f)=0.34 v(xdut.xbias.sel_f)=0.44
+ v(xdut.xbias.d2_f)=0.29 v(xdut.xbias.vbc_f)=0.67 v(xdut.xbias.sb_f)=0.29
.nodeset v(xdut.xbias.pg_u)={vsup-0.56} v(xdut.xbias.top_u)=0.51 v(xdut.xbias.foot_u)=0.27
+ v(xdut.xbias.d2_u)=0.24 v(xdut.xbias.vbc_u)=0.54 v(xdut.xbias.sb_u)=0.24
.nodeset v(xdut.out1p)={0.64*vsup} v(xdut.out1n)={0.64*vsup} v(xdut.out2p)={0.64*vsup}
+ v(xdut.out2n)={0.64*vsup} v(xdut.xbq.n3p)={0.64*vsup} v(xdut.xbq.n3n)={0.64*vsup}
+ v(xdut.n4p)={0.64*vsup} v(xdut.n4n)={0.64*vsup} v(xdut.cm1)={vsup-0.69}
+ v(xdut.cm2)={vsup-0.69} v(xdut.cm3)={vsup-0.69} v(xdut.cm4)={vsup-0.69}
