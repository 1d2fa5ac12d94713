Post-amplifier gain low at ss_cold
==================================

Each stage's gain is gm times an rppd load, with gm tied to the bias block's rppd. The three-stage
post-amplifier gives 26.70 dB at 10 MHz at tt, 26.23 dB at ff_hot and 25.24 dB at ss_cold
(threshold testbench), so ss_cold misses the +/-0.5 dB window about 26 dB by 0.26 dB. The
operating points and the post-amplifier testbench give these terms, which leave the coupling
corners and the input divider to make up the rest of the 1.46 dB:

.. list-table::
   :header-rows: 1

   * - Cause
     - ss_cold against tt
   * - gm*R of the bias block's reference device (149 uS against 172 uS, rppd 8.8 % higher)
     - -6 % a stage
   * - the stage device against the reference device at the same current (its source sits
       0.3 V above the substrate)
     - -2.8 % a stage
   * - output resistance of the stage devices (higher at -40 C)
     - +2.9 % a stage
   * - stage poles lower with rppd and MIM both 10 % high (loss at 10 MHz against the band's
       peak, 0.46 dB at ss_cold and 0.14 dB at tt)
     - -0.3 dB

At node 1 the error partly cancels the supply ratio that sets Vth, which falls 0.9 dB at 1.08 V,
so the upper trip moves only from 12.35 mV at tt to 13.84 mV at ss_cold. The gain itself needs a
constant-gm reference that holds gm*R at ss_cold. A load partly of rhigh (TC1 of -2300 ppm/K)
would move part of the error to ff_hot and tie the gain to the bias block's present error, so it
is not used.

The two-stage post-amplifier of commit 91cce1f replaced this design
(``doc/failures/postamp-gain-passive-crossing.rst``).
