* Trim search test circuit: a parallel RLC whose f0 is f0base*1.04^trim
* The current is drawn out of node a, so v(a) is real and negative at f0 and its imaginary part
* crosses zero from below to above, as the band-pass from node 3 to node 1 does at its centre.
* At code failcode, or at the supply failvdd, a node with no DC solution makes the operating
* point, and so the sweep, fail.
.param vsup=1.2 trim=0 f0base=8e6 failcode=-1 failvdd=0
.param lval=1u cval={1/(pow(2*3.14159265358979*f0base*pow(1.04, trim), 2)*lval)}
iin a 0 dc 0 ac 1
rp a 0 1k
lp a 0 {lval}
cp a 0 {cval}
.param broken={(trim == failcode) + (vsup == failvdd) > 0}
bbroken x 0 i = {broken} * (1 + v(x)*v(x))
rx x 0 1meg
.control
