Post-amplifier gain under mismatch
==================================

Over the eight fixed-seed mismatch samples at tt, the three-stage post-amplifier's gain at 10 MHz
spans 25.98 to 27.59 dB (nominal 26.70 dB, sigma 0.61 dB), and the threshold testbench's upper
trip at node 1 follows it (11.01 to 13.70 mV, sigma 0.63 dB). The operating points of the
samples show the cause. The untrimmed twin of the bias block sets 14.9 to 17.6 uA per unit
against 16.1 uA nominal, and that one current sets the gm of all three stages together.

Once the gain is taken out, the trip moves by 0.17 dB (sigma), which is what the detector and
replica followers, the threshold divider and the comparator add. The gain spread needs a better
matched untrimmed bias core (larger core devices, or more voltage across its resistor) and is
left open.
