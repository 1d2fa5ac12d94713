Detector settling
=================

The envelope detector is two nmos source followers on one tail. Their common source follows the
larger of the post-amplifier's two outputs, which rectifies the tone in full wave, and three rppd
and MIM sections average the result. The replica is a second copy fed with DC, and the comparator
compares the two. The flag clear that follows a tone (2 us with clr_n low) and the margin that
each wake testbench reads both assume that the detector has settled by then.

Settling of the detector
------------------------

The detector's own time constants are set by the ladder alone, because the source node is driven
hard by whichever follower conducts. The detector testbench steps a 10 MHz sine on the
post-amplifier's output common mode and reads the time to 63 % of the final value. The threshold
testbench feeds node 1 through the biquad's output impedance and reads the comparator.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - ss_cold
     - ff_hot
   * - 63 % time, detector testbench (us)
     - 0.455
     - 0.546
     - 0.376
   * - comparator set by a 19.5 mV tone at node 1, threshold testbench (us)
     - 0.56
     - 0.83
     - 0.55
   * - comparator released after that tone ends, threshold testbench (us)
     - 0.52
     - 0.49
     - 0.43
   * - ripple at the detector output with that tone (mV)
     - 0.06
     - 0.10
     - 0.06

The set time stays inside the 1.2 us that the delay budget gives the detector and comparator
together, and the release leaves more than 1.4 us of the 2 us clear. The ripple is under a
twentieth of the comparator's hysteresis (3.75 to 9 mV, comparator testbench).

The first cut at ss_cold
------------------------

In wake_tone at ss_cold, the first cut's detector average rose 14 mV between the windows 5.5 to
6.5 us and 7.0 to 7.9 us, with the tone switched on at 4 us. The cause lies ahead of the detector.
The table gives averages over 0.25 us bins of a rerun of that testbench (schematic, commit
a96266d, trim code 15).

.. list-table::
   :header-rows: 1

   * - Bin start (us)
     - Node 1 common mode (V)
     - Node 1 peak (mV)
     - First-stage gate common mode (V)
     - Detector source (V)
     - Detector output (V)
   * - 3.75
     - 0.698
     - 0
     - 0.573
     - 0.252
     - 0.248
   * - 4.50
     - 0.654
     - 25.8
     - 0.571
     - 0.369
     - 0.309
   * - 4.75
     - 0.580
     - 21.2
     - 0.520
     - 0.329
     - 0.333
   * - 5.00
     - 0.551
     - 19.4
     - 0.515
     - 0.324
     - 0.334
   * - 5.50
     - 0.552
     - 25.5
     - 0.554
     - 0.376
     - 0.343
   * - 6.00
     - 0.557
     - 25.5
     - 0.586
     - 0.381
     - 0.368
   * - 6.50
     - 0.562
     - 24.9
     - 0.610
     - 0.378
     - 0.377
   * - 7.50
     - 0.569
     - 23.3
     - 0.642
     - 0.369
     - 0.374

Three things happen:

- Half a microsecond into the tone, the biquad's node 1 common mode falls by 140 mV and the tone
  at node 1 dips from 25.8 to 19.4 mV. The first cut's common-mode loops held node 1 about 110 mV
  from vcm at ss_cold already, and the tone moved it further.
- The common-mode step crosses the post-amplifier's input coupling capacitors onto the first
  stage's gates, which return to their bias only through 2 MOhm of rhigh, about 1.4 us with rhigh
  high and cold. The gates were also still 100 mV under their bias from power-up when the tone
  arrived. The first stage's operating point therefore moved for several microseconds.
- The detector source average dips from 0.369 to 0.324 V and recovers by 5.75 us, and the ladder
  carries that recovery on to about 6.5 us. After that, the detector output falls again as the
  tone at node 1 drifts down with the biquad.

The earlier window therefore caught the end of a recovery, while the detector itself had settled
within its usual 0.55 us.

The reworked chain
------------------

The post-amplifier's input and output coupling now return to low-impedance bias nodes through
157 kOhm of rppd, so a common-mode step at node 1 decays in about 0.07 us and reaches the detector
only through the stages' common-mode rejection. The stages sit on a dummy at their own output
common mode, and the detector inputs on the same divider as the replica.

A variant of the threshold testbench at ss_cold stepped node 1's common mode down by 140 mV half a
microsecond into a 25 mV tone. The first stage's gates were back within 0.5 us, and the detector
output stayed within 0.2 mV of the run without the step. In the same run the detector output came
within 3 mV of its final value 1.5 us after the tone started and within 0.3 mV after 2.5 us. The
wake_tone testbench therefore reads its margin from 7.0 to 7.9 us, 3 us into the tone.
