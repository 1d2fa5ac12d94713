Shared vcm and vcn leg at 1.08 V and 105 C
==========================================

vcn first sat on top of the vcm leg, a resistor above the diode that sets vcm. At ss, 105 C and
1.08 V vcn is about 0.9 V, so the leg's pmos source had 0.18 V against a Vdsat of 0.25 V and lost
current. vcm, and with it every tail's Vds, fell by the resistor's share: the filter's tails sat
at 0.168 V against a Vdsat of 0.177 V and g7's at 0.124 V (headroom testbench, schematic).

vcn now has a leg of its own, a copy of the vcm leg with the resistor on top. Its source still
leaves triode at that point, so vcn loses about 10 mV there, but vcm keeps its leg's full
current and the tails keep their Vds. The same run showed g7's tails 44 mV under the others,
because four units at 1.5 times the unit current put its pair's Vgs above the reference's. g7
and g8 are now six units at the reference density.
