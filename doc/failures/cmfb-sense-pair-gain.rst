Common-mode loops with the wider sense pairs
============================================

With vcm set from the devices near 0.63 V, the common-mode amplifiers' 1.5 um by 4 um sense pairs
left their tails no Vds, so they became W/L 8 pairs. Their gm rose about four times and the
loops of nodes 1 and 2 crossed near 25 MHz with 25 and 31 degrees of margin at tt (cmfb
testbench, schematic). The pole at the amplifier's output, where the steered quarter of every
load gate hangs, sat near 30 MHz, because the redesigned loads are three times wider.

Nodes 1 and 2 now sense with W/L 4 and 2 pairs and run two units of current in the proportional
path, with the output diode twice as wide, which doubles the output pole's frequency at the same
loop gain. Node 3 takes the same two units. The margins are 47 to 67 degrees at the four
corners.
