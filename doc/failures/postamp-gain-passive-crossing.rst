Post-amplifier gain at slow devices with low-resistance passives
==================================================================

The three-stage post-amplifier gave 21.5 dB at 10 MHz at ss with rppd and MIM at their low end,
105 C and 1.08 V, against 25.6 dB at tt. The threshold at node 1 is a share of vdd over that
gain, so there the 25 mV tone cleared the comparator's upper trip by a few mV, and mismatch
decided whether the flag rose. The crossing rows of ``benches/crossings.toml`` at
ss_passive_low_hot show it on commit 6a21142 (``signoff sim benches/crossings.toml wake_tone
--corner ss_passive_low_hot``, eight samples, schematic around the extracted core): delays of
1.14 to 2.44 us, two samples over 2 us, and the detector 0.74 to 3.42 mV over the replica in
every sample, against 10 mV.

Cause
-----

The postamp testbench and the operating points of scratch copies of the block gave four terms:

* The stage gates sat on the stage before, so each tail's Vds followed the supply, and the
  kit's nmos loses 4 to 7 % of its current per 0.1 V of Vds. At the crossing the tails sat at
  0.12 V and the gain moved 1.1 to 1.4 dB over 1.08 to 1.32 V at every process.
* The pairs' own output resistance (gm/gds of 16 at 105 C and 33 to 43 at -40 C for L = 0.5u)
  sat beside the loads and took 1 dB a stage more at 105 C than at -40 C.
* The untrimmed core's reference device m1 drops to the edge of triode at 105 C (Vds 0.19 to
  0.27 V against the model's Vdsat of 0.22 to 0.25 V), so the core's current rises faster than
  its gm there. A stage device at m1's density follows m1 and loses 0.5 to 1 dB a stage from
  -40 to 105 C.
* Low-resistance passives raise the core's current as 1/R^2, which moves the same terms
  further.

Fix
---

The post-amplifier has two stages, each a pair, a cascode, a tail and rppd loads, AC-coupled
at its input, between the stages and at its output. The gates rest on a bias a pair's Vgs over
the tails' Vds, set from the devices. The tails copy a reference that sits under a pair
replica at their own Vds, fed by pmos copies of the untrimmed core's unit current. Each pair
runs at a quarter of m1's density, which lifts its gm over m1's at 105 C by about what m1
loses there. The cascodes take the pairs' output resistance out of the gain.

At the crossing the gain is now 25.41 dB and the crossing rows hold (commit 91cce1f, same
command): delays 0.53 to 0.57 us, margins 26.8 to 30.7 mV, 25.0 mV three sigma under the mean.

Gain over the whole range
-------------------------

The gain lies within 26 dB and 0.5 dB at the four corners (25.88 to 26.38 dB) and at the
twelve supply and temperature ends (25.70 to 26.38 dB), but not at the crossings of the passives
against the transistors: 25.41 dB at ss with low-resistance passives, 105 C and 1.08 V, and
26.78 dB at ff with high-resistance passives, 105 C and 1.32 V (postamp testbench on commit
91cce1f, schematic). The attempts below were made on scratch copies of the block, each run with
the postamp testbench at the twelve ends and at seven crossings of the passives.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain at 10 MHz over the 19 points
     - Kept
   * - Cascoded stages, the tails on the untrimmed core's diode, rhigh bias resistors
     - 24.7 to 27.1 dB. The bias resistors load each stage by a ratio of unlike resistors.
     - no
   * - Pairs from 3u to 16u a side for one unit
     - The rise of gm times the load from -40 to 105 C on ff stays 0.40 to 0.67 dB a stage,
       and a narrower pair needs more load drop for the same gain.
     - 10u
   * - 10 % and 20 % of each load in rhigh (-2300 ppm/K) to cancel the rise at 105 C
     - rhigh's own process spread lifted ss by 0.47 dB a stage at 10 %: 25.45 to 27.56 dB
     - no
   * - Tails copied at their own Vds, reference at three densities (32u/2u, 16u/2u, 8u/2u a unit)
     - 25.61 to 27.23 dB at 32u/2u, where the replica above the reference falls into triode at
       105 C; 25.43 to 26.65 dB at 8u/2u on ten points
     - 16u/4u, the density of 8u/2u with four times the area

The rest is the untrimmed core's own gm against its current at 105 C, which differs by
process, and the input coupling's divider, whose MIM follows its own corner while the gate
capacitance does not. Mending the core would move vcm, vcn and every bias of the filter, so the
window stays open over the crossings in ``signoff/pending``.

At 1.08 V and 105 C on ff the cascodes sit about 8 mV under the model's Vdsat, which costs 0.4 dB
against 1.32 V there, and the pair replica above the tail reference is in triode, so the tails
carry about 1 % more than the reference.
