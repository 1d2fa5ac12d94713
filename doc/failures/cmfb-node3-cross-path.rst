Node 3 common-mode plant inverted
=================================

With the common-mode loop of node 3 broken, its loop gain reads about -100 at DC and its phase
rises towards -90 degrees, which is the signature of a plant with a right-half-plane pole. A DC
step of the break source moves the control against the step, so the path is real. With g6's pair
on node 3 given an ideal tail in a scratch copy, the loop turns negative again (gain near 19).

Node 3's common mode moves the source of g6's second pair, whose tail conductance turns it into a
common-mode current on node 4. Node 4's common mode then moves the tail of g7, which feeds node 3.
Moving every vbn_f tail to L = 2 um and running g7 and g8 at the unit width did not break the path,
and a 4 um tail cannot be mirrored from the 2 um reference without a large current error.

Each node now has a common-mode amplifier of its own with an integrating path, and its loop
transconductance is far above the tails' conductance. With every loop of a node broken together
and the others closed, the DC loop gains read 60 to 550 and the least phase margin 49 degrees over
tt, ss_cold and ff_hot (cmfb testbench, schematic), so the cross path no longer inverts the plant.
