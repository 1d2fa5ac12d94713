Node 4 wiring in the first drawn core
=====================================

The first layout of the gyrator core ran every Metal4 spine over the full height of its cell at
1 um pitch, with Metal3 tracks at 0.6 um pitch and the rows aligned to the left. The extracted
netlist then put 133 fF of wiring on n4p and 118 fF on n4n, 32 fF of it between the two sides,
against the 8 fF a side that the schematic estimates and the 175 fF budget for the whole node.
Node 4 sets f_res with the gyrator's inductance, so this wiring lowers the resonance directly.

Each spine now runs only between its own tracks and the bus it meets, spines sit at 2 um pitch
with node 4's two sides apart, tracks sit at 1 um pitch, and every row is aligned to the right
next to the spines. The same extraction gives 54.0 fF on n4p and 52.4 fF on n4n (5.7 fF between
them).
