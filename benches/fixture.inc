* Schematic fixture around the drawn gyrator core

* bias, the biquad's other cells and the loads
.include ../ip/bias.sp
.include ../ip/gmcell.sp
.include ../ip/cmamp.sp
.include ../ip/postamp.sp
.include ../ip/detector.sp
