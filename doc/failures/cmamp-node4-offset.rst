Node 4 common-mode offset
=========================

Node 4's common-mode amplifier takes 0.35 um pairs to keep its gates within node 4's capacitance
budget. With the sense side of each pair on the supply and the reference side on the output
diode, the two devices of a pair differed by 0.55 V in Vds, and the short devices' output
conductance held node 4 34 to 38 mV under vcm at tt, with the integrator railed.

Each amplifier now has a copy of its output diode on the sense side, so both devices of a pair
see the same Vds. Node 4 then sits 18 mV under vcm at tt after a supply ramp. The integrating
pairs keep a smaller offset of the same kind, because the integrator's output rests wherever the
integral source needs it.
