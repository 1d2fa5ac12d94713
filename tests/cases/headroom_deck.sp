* Headroom case deck
* figures: f0_mhz

* @headroom xbq.xg2.xin1
* @headroom xbq.xg2.xload1
* @headroom xbias.xm1f

.control
* @headroom-op
.endc
.end
