Load bias and the node 1 and node 2 limit cycle
===============================================

The first cut of the range redesign biased each cell's fixed loads from a half cell whose pair
device sat at vcm. After a supply ramp at tt, nodes 1 and 2 swung 0.5 V in opposite directions
with a period near 2 us and never settled. A low node 1 starves the tail of g2, which reads it,
while g2's fixed loads stay on, so node 2 rises. A high node 2 gives g5 more tail current and
pulls node 1 lower. The common-mode amplifiers steer a quarter of the loads and could not hold
either node against the loop.

The half cell's pair device is now split in two halves on the cell's own inputs. Its sink then
sits at the tail's own Vds and follows it, so a starved tail turns its fixed loads down with it.
After the change the same ramp settles within 3 us of its end. g6 has two pairs on one output,
and it first took one half cell on both. A low node 3 then starved the second pair while its
share of the loads stayed on, and nodes 3 and 4 latched at -40 C and 1.32 V (node 4 330 mV over
vcm). g6 now has one half cell for each pair, each biasing the half of the fixed loads that its
own pair's current flows through.
