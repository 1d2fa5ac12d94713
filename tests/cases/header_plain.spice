* ideal elements only
.temp 27
