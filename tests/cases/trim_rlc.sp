* Trim search test circuit: a parallel RLC whose f0 is f0base*1.04^trim
* The impedance's imaginary part crosses zero at f0, as the filter's response does at its centre.
* At code failcode a node with no DC solution makes the operating point, and so the sweep, fail.
.param vsup=1.2 trim=0 f0base=8e6 failcode=-1
.param lval=1u cval={1/(pow(2*3.14159265358979*f0base*pow(1.04, trim), 2)*lval)}
iin 0 a dc 0 ac 1
rp a 0 1k
lp a 0 {lval}
cp a 0 {cval}
.param broken={trim == failcode}
bbroken x 0 i = {broken} * (1 + v(x)*v(x))
rx x 0 1meg
.control
