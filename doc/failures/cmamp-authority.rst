Common-mode amplifier without authority at ss_cold
==================================================

With one amplifier a node and a quarter of every load steered, the core powered up at ss_cold with
node 4 about 170 mV under vcm and nodes 2 and 3 at the supply (schematic, code 8). Node 4 low
crushed the tails of g7 and g8, so nothing pulled nodes 2 and 3 down, and their fixed load shares
held them high.

Two things left node 4's loop without the current to recover. The fixed-share bias sink of each
cell had a 4 um finger against the tail's 8 um, and at ss_cold it carried 17 % less per micron, so
the fixed share fell to about 64 % of the tail current instead of 75 %. The amplifier's output also
stopped near 0.44 V, one gate-source voltage over its tail, so the steered quarter could not be
driven much past its nominal current.

The fixed-share sinks now use the tail's 8 um finger, and the amplifier's output is a diode that
the integrating path can pull far from its rest. The core starts from a supply ramp at every corner.
