* Node 4 resonance and capacitance of the gyrator core
* figures: f_res_mhz
* node4: y4

* extracted core from the sign-off's netlist, the fixture around it as schematic
.include frontend.inc
.include fixture.inc

* differential test current into node 4, off during the trim search
.param inj=0
iy4p 0 n4p dc 0 ac {0.5*inj}
iy4n 0 n4n dc 0 ac {-0.5*inj}

* source, 1 kOhm a pin at the core's common mode
vsp sp vcore dc 0 ac {0.5*(1-inj)}
vsn sn vcore dc 0 ac {-0.5*(1-inj)}
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1
* @trim-bisect (v(out1p)-v(out1n))/(v(in3p)-v(in3n))

* differential admittance of node 4 at the trimmed code
alterparam inj=1
reset
option temp=@TEMP
ac dec 200 10meg 2g
let y4 = 0.5/(v(n4p) - v(n4n))
let y4im = imag(y4)
meas ac fres when y4im=0 rise=1 from=10meg to=2g
let f_res_mhz = fres/1e6
echo "figure f_res_mhz = $&f_res_mhz"

* imaginary parts at two frequencies for the capacitance
meas ac y4im1 find y4im at=100meg
meas ac y4im2 find y4im at=200meg
echo "node4_y f=100e6 im=$&y4im1"
echo "node4_y f=200e6 im=$&y4im2"
.endc
.end
