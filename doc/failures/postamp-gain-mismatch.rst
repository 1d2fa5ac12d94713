Post-amplifier gain under mismatch
==================================

Over the eight fixed-seed mismatch samples at tt, the three-stage post-amplifier's gain at 10 MHz
spans 25.98 to 27.59 dB (nominal 26.70 dB, sigma 0.61 dB), and the threshold testbench's upper
trip at node 1 follows it (11.01 to 13.70 mV, sigma 0.63 dB). The operating points of the
samples show the cause. The untrimmed twin of the bias block sets 14.9 to 17.6 uA per unit
against 16.1 uA nominal, and that one current sets the gm of all three stages together.

Once the gain is taken out, the trip moves by 0.17 dB (sigma), which is what the detector and
replica followers, the threshold divider and the comparator add. The gain spread needs a better
matched untrimmed bias core (larger core devices, or more voltage across its resistor), which
the attempts below add.

Attempts
--------

You can reproduce the spread with ``make threshold-mc``. On commit a6260cf it gives 24.85 to
27.07 dB at tt, a sigma of 0.766 dB (schematic), and takes 15 min 20 s with two simulations at a
time. The gain is 26.35 dB at tt, 25.96 dB at ss_cold and 25.62 dB at ff_hot without mismatch.

The samples' operating points were read from a short deck that keeps the threshold testbench's
netlist and seeds but runs only the operating point and the AC analysis. It reproduces the
testbench's gain to the last digit (26.138 dB for sample 1, 26.349 dB at tt) in about 15 s a run,
and every attempt below was screened with it before the testbenches were run.

.. list-table::
   :header-rows: 1

   * - Source
     - Over the eight samples
     - Gain sigma
   * - Current of the untrimmed twin (m1 at 1 um2 and m2 at 4 um2 of gate)
     - 13.71 to 16.55 uA, 6.0 % sigma, 15.62 uA at tt
     - 0.73 dB
   * - Tails against the twin's output diode, offset of the directly coupled stages, loads
     - tails at 3.87 to 4.14 times the twin's current, third pair split as far as 36 % to 64 %
     - 0.23 dB

The gain goes as the twin current to the power 1.41 (12.2 dB per unit of ln I), so each stage's
gm goes as I^0.47. The core holds I*R = Vgs(m1) - Vgs(m2) across 99 mV of string, so a threshold
offset between m1 and m2 moves the current by once (weak inversion) to twice (square law) its
share of those 99 mV. With the kit's 3.9 mV um for the NMOS the offset has a sigma of 4.4 mV,
which predicts 4.4 to 8.8 %, and 6.0 % is seen. The PMOS mirror, at 128 um2 a device, adds
under 0.3 %. The twin current is therefore the term to shrink, by Pelgrom, with the rest left
at 0.23 dB.

Note that a device's finger count selects another branch of the kit's model subcircuit, and that
branch gives the device a new draw for the same seed. A first try at attempt 2 with more fingers
changed the sign of m1's offset in some samples. The attempts below keep every finger count and
add area with W, L or the multiplier m, so every device keeps its own draw, scaled by the square
root of its area, and the samples compare one to one with the base.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Twin current sigma
     - Gain over the samples, dB
     - Gain sigma, dB
     - tt, dB
     - ss_cold, dB
     - ff_hot, dB
   * - none (commit a6260cf)
     - 6.0 %
     - 24.85 to 27.07
     - 0.77
     - 26.35
     - 25.96
     - 25.62
   * - 1, m1 and m2 at twice W and L
     - 3.0 %
     - 25.34 to 26.50
     - 0.45
     - 26.10
     - 25.43
     - 25.67
   * - 2, the whole twin four units wide
     - 2.9 %
     - 25.49 to 26.64
     - 0.41
     - 26.31
     - 25.92
     - 25.58
   * - 3, as 2 with m2 at sixteen units
     - 1.35 %
     - 25.83 to 26.45
     - 0.25
     - 26.32
     - 26.06
     - 25.78

The spreads of attempts 1 and 2 come from the short deck, each on its uncommitted change on top of
a6260cf (schematic). Their corner gains come from the threshold testbench on the same changes,
which the short deck matched to 0.001 dB. The testbench runs of attempt 3 follow below.

1. m1 at 4u/1u and m2 at 16u/1u, four times the area at the same current. Pelgrom halves the
   offset, and the twin current's sigma falls from 6.0 % to 3.0 % as predicted. The reference
   device is then no longer the stage device, so gm*R stops tracking over the corners. The stage
   gains at ss_cold fall 0.3 dB further against tt than before, and ss_cold reads 25.43 dB,
   under the window. Not kept.
2. Every twin device as four of its present units in parallel (m=4) at the same density, with the
   tap string at 16u instead of 4u for a quarter of the resistance. The current rises four times
   and the offset halves, so the twin current's sigma falls to 2.9 % and the corners stay within
   0.04 dB of the base. A sigma of 0.41 dB is still too wide, and the samples reach 25.49 and
   26.64 dB. Not kept.
3. Attempt 2 with m2, its cascode and the cascode's bias leg at sixteen units against m1's four,
   so that m2's density is a sixteenth of m1's rather than a quarter. In the square law I*R rises
   from Vov/2 to 3Vov/4 of m1, and m2's share of the offset halves, which predicts 1.6 times less
   spread than attempt 2, or 1.8 %. The string at 9.5u restores the unit current (15.59 uA at
   tt against 15.62 uA), so the detectors, the replica and the comparator mirror what they did
   before. The twin current's sigma falls to 1.35 %. Kept.

The testbench runs of attempt 3 are on the uncommitted change on top of a6260cf (schematic). The
base figures are those of the sign-off run of commit 52a6254, and the supply current's base is a
schematic run of a6260cf.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Base, tt / ss_cold / ff_hot
   * - Gain at 10 MHz, dB (threshold)
     - 25.5 to 26.5
     - 26.32
     - 26.06
     - 25.78
     - 26.35 / 25.96 / 25.62
   * - Upper trip at node 1, mV (threshold)
     - at most 17.4
     - 12.95
     - 12.49
     - 14.75
     - 12.90 / 12.63 / 15.04
   * - Lower trip at node 1, mV (threshold)
     - at least 8.8
     - 11.48
     - 11.16
     - 12.97
     - 11.43 / 11.29 / 13.23
   * - Lower trip over the interferer, dB (threshold)
     - at least 1
     - 6.52
     - 4.82
     - 9.13
     - 6.49 / 4.92 / 9.31
   * - Bias start-up current, uA (startup)
     - at least 2
     - 16.9
     - 11.1
     - 26.7
     - 16.9 / 11.0 / 26.7
   * - Untrimmed gm at the reference device, uS (bias_trim)
     - none
     - 211.7
     - 213.1
     - 214.0
     - 211.9 / 212.3 / 212.3
   * - Supply current, idle, mA (idd, gyrator schematic)
     - at most 2.2
     - 1.88
     -
     -
     - 1.73 at tt

The trimmed core's own figures in the bias testbench do not move. The bias block draws 257 uA
at tt against 105 uA before (start-up testbench), which is the whole rise in supply current.

Under mismatch (``make threshold-mc``, same change) the gain spans 25.83 to 26.45 dB over the
eight samples, a sigma of 0.25 dB, inside 26 dB within 0.5 dB. Over the first seven samples the
upper trip spans 12.79 to 13.67 mV and the lower trip 11.28 to 12.16 mV, against 11.9 to 15.5 mV
and 10.5 to 13.8 mV before. Sample 8 printed its gain (25.88 dB) and then stopped in the 2000 V/s
ramp with "timestep too small" at vbn_u, as the comparator switched. The cause and the fix are
given in `Sample 8's trip ramp`_. The core's loop gain is -1.8 at tt against -0.1 before,
because m2 is four times sparser, but the loop does not ring. A current kick of 2 uA for 20 ns
into the twin's foot moves vbn_u by 2.4 mV, which is back within 0.1 mV 40 ns after the kick at
every corner, against 130 to 140 ns before (short deck, corner models without mismatch).

One point stays open with attempt 3:

* At ff_hot m1 sits at 0.19 V of Vds with 0.25 V of Vov, at the edge of saturation, because m2's
  lower density drops the foot by 90 mV. The sign-off corners hold, but the crossings of the
  ranges were not run.

The remaining 0.25 dB comes mostly from the tails against the twin's output diode and from the
offset of the directly coupled stages, which compresses the third stage. Larger stage pairs would
shrink the second term but move the stage poles and the reference device's match, and were not
tried. Attempts 1 and 2 were not run through ``make threshold-mc``, nor through the start-up
and bias testbenches. Their trips in the threshold testbench stay within the limits at all three
corners (upper 12.71 to 15.11 mV, lower 11.36 to 13.30 mV).

Sample 8's trip ramp
--------------------

The threshold testbench loads the comparator with the flag latch, whose reset is held high. The
operating point fails both gmin steppings and is found by source stepping, which can leave the
latch balanced between its states. In sample 8 the latch's inner nodes sit at 0.61 V and 0.57 V
with its output at 1.05 V. The comparator's rising edge in the 2000 V/s ramp opens the latch, and
at 9.18 us the step falls to 2.5e-21 s. ngspice then names vbn_u, because at such steps the
charge currents of the many gates on that node no longer converge. The same run finishes with
the latch taken out, and also with the latch started from a defined state. A run by hand with a
1 ns step limit on the ramps had finished too (13.64 mV and 12.14 mV).

The testbench therefore starts the latch cleared, with an initial condition on its inner node
(``.ic v(xflag.qint)=0``). The AC analysis and the circuit are unchanged, and the 2 ns step
limit of the ramps stays. The figures below come from ``signoff sim benches/threshold_mc.toml
threshold -j 2``, on commit 4b88951 before the change and on commit b8e4129 after it
(schematic, tt).

===========  ==============  =============  =============  ===============  ===============
Sample       Gain, 10 MHz,   Upper trip,    Lower trip,    Upper trip,      Lower trip,
             dB              mV, before     mV, before     mV, after        mV, after
===========  ==============  =============  =============  ===============  ===============
1            26.128          13.483         11.995         13.483           11.995
2            25.852          13.671         12.160         13.671           12.161
3            26.272          12.903         11.406         12.903           11.406
4            26.369          12.992         11.447         12.992           11.447
5            26.454          12.953         11.425         12.953           11.425
6            25.827          13.511         12.012         13.511           12.012
7            26.271          12.790         11.276         12.790           11.276
8            25.881          stopped        stopped        13.663           12.157
===========  ==============  =============  =============  ===============  ===============

The gain is the same to the last printed digit before and after, because it comes from the AC
analysis. The eight samples span 25.83 to 26.45 dB, 0.63 dB, with a mean of 26.13 dB and a
sigma of 0.249 dB. The ramps' readings of samples 1 to 7 move by 0.0002 mV at most, and the
extrapolated lower trip of sample 2 by one digit. The step delays and release times move by
9 ps at most, and the ripple by 0.0001 mV.

The two-stage post-amplifier of commit 91cce1f replaced this design
(``doc/failures/postamp-gain-passive-crossing.rst``).
