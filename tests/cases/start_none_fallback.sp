* Diode string with the fallback and no start marker
* figures: vb_v
* no start marker
v1 a 0 dc 5
r1 a b 1k
d1 b c dstring
d2 c 0 dstring
c1 b 0 1p
.model dstring d is=1e-14 n=1

* skip Newton and every stepping method, so ngspice 45 solves by its transient fallback
.option noopiter gminsteps=0 srcsteps=0

.control
tran 1n 10n
let vb_v = v(b)[0]
echo "figure vb_v = $&vb_v"
.endc
.end
