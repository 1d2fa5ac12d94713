* Two ideal loops of known phase margin
* figures:
.param isw=0 brk=0

* loop a: 1000, poles at 10 kHz and 10.0 MHz with the load, 51.9 degrees
ea1 a1 0 ya 0 -1000
ra1 a1 a2 1k
ca1 a2 0 15.915n
ea2 a3 0 a2 0 1
ra2 a3 xa 1k
ca2 xa 0 10p
vbrka ya xa dc 0 ac {(1-isw)*(brk==1)}
ibrka 0 ya dc 0 ac {isw*(brk==1)}
cla ya 0 5.9p

* loop b: the same with a 50 MHz second pole, 79.0 degrees
eb1 b1 0 yb 0 -1000
rb1 b1 b2 1k
cb1 b2 0 15.915n
eb2 b3 0 b2 0 1
rb2 b3 xb 200
cb2 xb 0 10p
vbrkb yb xb dc 0 ac {(1-isw)*(brk==2)}
ibrkb 0 yb dc 0 ac {isw*(brk==2)}
clb yb 0 5.9p

.control
* @loopgain a xa ya vbrka 1
* @loopgain b xb yb vbrkb 2
.endc
.end
