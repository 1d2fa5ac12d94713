* Common-mode loops of nodes 1 to 4
* figures:
.include frontend.inc

* source at the core's common mode, 1 kOhm a pin
vsp sp vcore dc 0
vsn sn vcore dc 0
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1

* every loop of a node broken together
* @loopgain node1 cm1c cm1g vbrk1 1
* @loopgain node2 cm2c cm2g vbrk2 2
* @loopgain node3 cm3c cm3g vbrk3 3
* @loopgain node4 cm4c cm4g vbrk4 4
.endc
.end
