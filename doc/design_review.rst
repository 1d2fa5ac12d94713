Design review
=============

The plan was reviewed twice before the circuits were drawn, and each finding below was worked
through with the plan's own numbers. The first table holds the findings of the review of the
plan, the second the cases of a later review. A finding is covered by a row of the specification
where one exists, otherwise by a testbench figure that the sign-off prints. Rows still open stand
in ``signoff/pending`` with their measured figures.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 24 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Node 4 swing and g7 slewing
     - With C3 at 10 pF a side, node 4 needs 316 mV for 60 mV at 40 MHz and g7 must source
       99 uA a side from a 52 uA share of its tail.
     - serious
     - C3 is 5 pF a side to ground. g7 and g8 run at 1.5 times the unit current. The input
       network has a pole near 30 MHz.
     - ``wake_40m.n4_pk_mv`` and the row quiet_40m at every corner
   * - 40 MHz budget without the gyrator's peaking
     - The node 4 parasitic lifts the in3 path by 1.32 at 40 MHz, and at Qp = 1.7 the
       interferer reaches 1.1 dB under the threshold.
     - serious
     - Node 4 is kept small, the input network's pole near 30 MHz takes 4 dB more from
       40 MHz, and the threshold is set from the worst tone and interferer.
     - ``margin_mv`` of every wake testbench at every corner. The extracted node 4 capacitance
       waits for the drawn core.
   * - g6 as one pair
     - g6 senses two differential voltages. Two separate cells add current and drains on node 4.
     - serious
     - g6 is one cell with two input pairs summed below one cascode and one load.
     - the row idd, and the gyrator netlist
   * - Trim step and f0 budget
     - A code linear in R spreads 1.64:1 over 15 steps of up to 4.8 %, which with the drift
       allowance passes the 5 % row.
     - serious
     - Sixteen rppd taps in a constant ratio. The code is found once at 1.2 V and 27 C on the
       corner's process and kept at the corner.
     - ``steps.trim_step_pct`` and the rows f0 and f0_untrimmed at every corner
   * - Edge-clocked flag
     - A flip-flop misses a tone that is present when the clear ends, and can power up set.
     - serious
     - A reset-dominant set latch (sg13g2_dlhrq_1 with D high). Every whole-circuit testbench
       holds clr_n low through power-up.
     - ``wake_tone.flag_return_frac`` (a clear while the tone is on) and the row quiet_idle.
       The logic testbench waits for the flag logic.
   * - Replica threshold against a sine
     - A DC threshold equals a sine of pi/2 times it in a linear rectifier but sqrt(2) times it
       in a square-law one.
     - serious
     - The detector's followers run in weak inversion, where the rectifier stays linear near
       the threshold, and Vth is set from the measured sine amplitude.
     - ``detector.law_ratio`` and ``detector.vsine_match_mv`` (block testbench),
       ``margin_mv`` of every wake testbench
   * - Common-mode loop margin
     - Breaking one of several parallel loops measures a loop gain near 1/9.
     - serious
     - Every cell driving a node shares one common-mode control pair (cmc, cmg), and the
       testbench breaks that pair, so every loop of the node opens together.
     - the row cmfb_pm, nodes 1 to 4
   * - Sizing table against equation (15)
     - g1 of four units puts fz at 14.1 MHz.
     - minor
     - g1 is two units.
     - the sizing script's tests print the receiver table
   * - Cell HD3
     - A pair at gm/Id 12 gives about -44 dB of HD3 at 60 mV peak.
     - minor
     - THD is budgeted at node 1, which weights the cells' harmonics.
     - the rows thd and thd_stretch at every corner
   * - Detector time constant
     - A 0.2 us detector catches the filter's ring when a 2.5 MHz tone starts at its peak.
     - minor
     - A three-section averaging ladder of about 0.45 us.
     - ``wake_2m5`` starts its interferer at the peak and prints its margin,
       ``detector.tau_us`` (block testbench)
   * - CI time
     - About 37 whole-circuit transients and a trim search in each testbench that needs the code.
     - minor
     - Each testbench saves only the nets it measures. The trim search bisects on the phase at
       10 MHz (one AC point a code) and sweeps only the two codes of the final bracket. The steps
       testbench alone sweeps all 16 codes, at the four corners only.
     - ``.ci/run`` prints each testbench's wall time; ``tests/benches.test`` runs the search
       in ngspice on a resonator of known f0 and checks that it picks what the full sweep picks

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 24 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Hysteresis holds the flag with a 2.5 MHz interferer
     - A wake tone sets the comparator, then stops while 60 mV at 2.5 MHz remains. With the lower
       trip close to the interferer's level, the flag returns after every clear.
     - serious
     - The comparator's hysteresis is bounded by a device ratio. ``wake_2m5`` runs the
       interferer from silence, then adds the wake tone, clears the flag 2 us after the tone
       ends, and watches a second 5 us window. ``wake_40m`` ran the same sequence until the CI
       budget took its second window, because at 40 MHz the replica stays about 40 mV over the
       detector, several hysteresis widths.
     - ``flag_max_frac`` of ``wake_2m5`` over both windows, and ``margin_mv`` of ``wake_40m``
       from silence.
   * - No overdrive left in the threshold budget
     - With every error share at its limit, the threshold reaches 19.8 mV at node 1 and the
       detector needs about 2.1 us.
     - serious
     - Not fixed yet. The threshold of the first cut moves about 3 dB over the corners because it
       is a current times a resistor.
     - the rows wake_assert and wake_assert_mc. A mismatch run at the slow corner is not part
       of the sign-off, which draws mismatch at typical only (listed as open).
   * - No minimum clear time
     - A short clear right after a tone ends, or right after power-up, leaves the comparator high
       and sets a false flag.
     - serious
     - The user guide sets clr_n low for at least 3 us after the supply is valid and for at
       least 2 us after the tone ends, and every wake testbench uses exactly those times.
     - ``wake_tone.flag_after_tone_frac`` (tone off, clear, stay low), and the second window of
       ``wake_2m5``
   * - Independent check of two layout rules
     - The plan left LU.b and the wide-metal spacing to the kit's deck alone.
     - serious
     - ``layout/rules.py`` measures both rules on the drawn core, beside the kit's deck.
     - ``make layout`` on the core, and ``tests/rules.test`` with a planted violation of LU.b and
       of each spacing tier, two shapes in both orders and missing inputs

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 24 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Node common modes and the node 3 and node 4 cross path
     - Nodes sit 75 to 150 mV from vcm on ss, and node 3's loop gain reads -119 at tt.
     - serious
     - One common-mode amplifier a node, with a proportional and an integrating path into one
       diode. The fixed load bias takes the tail's finger width.
     - the row cmfb_pm at every corner, ``trim.cm1_err_mv`` to ``trim.cm4_err_mv`` as the
       project's own rows, and the start-up from a supply ramp at ss_cold (``doc/failures``)
   * - Threshold chain
     - The threshold, a current times an rppd, moves about 3 dB. Post-amp gain, replica common mode
       and the input divider add to it.
     - serious
     - An absolute threshold at node 1, the post-amp gain held, the replica on the post-amp's
       common mode and the input pole on the pin side.
     - the rows wake_assert, quiet_2m5 and their mismatch rows, the threshold testbench's trips and
       each wake testbench's ``margin_mv`` as the project's own rows
   * - Trim range and drift
     - Half a step, -40 C and 1.08 V stack to 5.1 % at ss_cold. The range reaches less than one step
       past the spread.
     - serious
     - Not fixed. The trimmed f0 follows the supply by about 6 % at tt through the bias core (see
       ``doc/failures``).
     - the row f0, ``trim.drift_pct``, ``steps.trim_step_pct`` and ``steps.trim_least_step_pct`` as
       the project's own rows
   * - node4_resonance without the trim code
     - At mid-code on ss the resonance falls to 87 MHz.
     - serious
     - The gyrator testbench trims the biquad around the extracted core first.
     - the rows node4_resonance and node4_cap of the gyrator configuration
   * - Interferer at the lower trip at the fast, hot, low-supply crossing
     - At 105 C and 1.08 V the interferer's 10 MHz equivalent reaches 9.2 mV.
     - serious
     - Post-amp coupling corners near 2 MHz, and the interferer compared as its 10 MHz equivalent.
     - ``threshold.trip_lo_over_int_db`` as the project's own row, quiet_2m5 and its mismatch rows,
       and ``wake_2m5`` in the crossings run (``doc/crossings.rst``)
   * - Ramped threshold testbench
     - A 10 us ramp reads 12.5 and 11.1 mV trips as 14.0 and 9.6 mV.
     - serious
     - The threshold testbench ramps at two rates and extrapolates to zero rate.
     - ``tests/threshold.test`` on the extrapolation arithmetic
   * - Detector time constant untrimmed
     - At 0.55 us a 1 dB crossing takes 1.21 us of a 1.2 us share.
     - minor
     - The delay and the ripple are checked at both ends of the corners.
     - the row wake_assert at every corner and its mismatch rows
   * - Planted wrong tap
     - A wrong tap away from the codes in use moves no f0 or Qp row.
     - minor
     - The least step between codes is a row of its own, and the planted circuit fault swaps the
       select lines of taps 6 and 7.
     - ``steps.trim_least_step_pct`` and the fault ``trim_select_swapped``
   * - Matching g6 with g7
     - V1/Vin3 holds g8/g7, not g6.
     - minor
     - g7 and g8 are drawn as one cell placed twice in one orientation. Every input pair is
       common-centroid.
     - the drawn core (``layout/gyrator.tcl``), LVS of the gyrator configuration
   * - One planted violation per rule
     - A script that reports the first shape, or checks Metal1 only, passes one case a rule.
     - minor
     - A case for each spacing tier, two shapes in both orders, and missing inputs.
     - ``tests/rules.test``
   * - Mismatch of the detector-to-replica margin
     - The margin's sigma is 8 mV over eight samples at tt, 0.8 dB at node 1.
     - serious
     - Detector and replica followers, threshold reference and comparator pair sized for matching.
     - the mismatch rows at tt, ss_cold and ff_hot, and the sigma of ``margin_mv`` in the README

Review of the operating range
-----------------------------

The plan was reviewed again once the closed design passed its three corners, with runs of the trim
testbench at the supply and temperature ends of each process.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 24 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Corners that hide the range
     - With each process's code found at 1.2 V and 27 C, f0 reaches 8.83 MHz (tt, 105 C,
       1.08 V), 10.55 and 10.61 MHz (ss and ff, -40 C, 1.32 V) and 6.32 MHz (ss, 105 C,
       1.08 V), and Qp falls to 1.60, 1.04 and 1.63 at the hot, low-supply ends. The sign-off
       corners pair slow with cold and fast with hot, where the terms cancel.
     - serious
     - A fourth corner, ss_hot, and the rows f0 and qp at the four supply and temperature ends of
       each process. The node common modes, the gain at f0 and the drift run at the same points.
     - the rows f0 and qp at the twelve points, the project's trim rows with the same points, and
       ``make crossings`` for the passives, ff at -40 C and the whole receiver at the ends
       (``doc/crossings.rst``). The misses stand in ``signoff/pending``.
   * - Headroom at slow, hot and low supply
     - On ss at 105 C and 1.08 V the cells' tails sit at 0.15 V, the load bias at 0.28 V, the
       common-mode amplifiers rail and the receiver does not wake for the 25 mV tone.
     - serious
     - The core was redesigned for the range: vcm set by a pair device over the tails' Vds,
       wider tails and loads, W/L 6 pairs. The devices still short of the 50 mV rule are named
       in the headroom table.
     - every row at ss_hot, and the start figures of the wake testbenches. The misses stand in
       ``signoff/pending``.
   * - gm against 1/R over temperature
     - On tt the trimmed f0 sits 10.4 % under its trim point at 105 C and 1.08 V, against about
       1.2 % from the rppd's own temperature coefficient.
     - serious
     - The cells' pairs run at the reference device's density, with their tails' Vds set by a
       half cell of their own and the reference's mirror at the tails' Vds. The supply term
       left (about 2 %) comes from the bias core's current.
     - the row f0 and ``trim.drift_pct`` at the twelve points
   * - CI cost
     - A clean-clone run took 217 CPU-minutes and 35 minutes on 8 cores, 85 % of it in 96
       whole-circuit transients at a 1 ns step limit. The fourth corner and the twelve points add
       about 60 CPU-minutes, which a 2-core machine cannot finish within 120 minutes.
     - serious
     - The trim search decides each code from the sign of the phase at 10 MHz and sweeps only
       the last two codes, and the 16-code sweep moved to the ``steps`` testbench, at the corners
       alone. Operating points skip gmin stepping, and the whole receiver's testbenches start
       them from its running state. wake_tone runs at a 2 ns step limit and the other wake
       testbenches under ngspice's own step control, with KLU. The start from a converged
       operating point was tried and dropped, because it finds none at ss_cold
       (``doc/failures/wake-start-ss-cold.rst``).
     - the CPU time and wall time that ``.ci/run`` prints, and the before-and-after figures in
       ``doc/testbench-speed.rst``
   * - The gyrator testbench's cells
     - The gyrator testbench listed the bias, gm cell, common-mode amplifier, post-amplifier and
       detector beside the core, so the sign-off held node4_resonance to the schematic.
     - serious
     - The testbench lists the drawn core alone, and its deck includes the fixture around the
       core from ``ip/`` as schematic.
     - the gyrator configuration's verdict at its four corners

Review of the range redesign
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 24 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Cascode and input pair at ff, 105 C
     - A cell's pair and cascode share exactly the pair's Vgs, 0.47 V at ff_hot, while the two
       need about 0.59 V. A deeper inversion level lowers that Vgs faster than the Vdsats.
     - serious
     - vcn gives the pair its Vdsat and 50 mV. At ff, 105 C the cascodes work near the edge of
       triode and are judged by their gain.
     - the headroom table (``make headroom``), A0 at the twelve points in the porting note, and
       the row qp at the twelve points
   * - Node 4's cells without a cascode
     - Without a cascode g6's eight units give node 4 54 to 110 uS, an f0 shift of 1.1 % to
       2.2 %. A canceller sized for ff_hot makes node 4 oscillate at tt.
     - serious
     - g6 keeps its cascode, wider than before, and node 4 carries no cancelling conductance.
       g7 and g8 needed no cancellation: their A0 comes from the same cascoded cell as the
       others.
     - trim_drift at the twelve points, node4_resonance, the cmfb and gyrator testbenches
   * - Post-amplifier gain
     - 21.5 dB at ss, low-resistance passives, 105 C, 1.08 V; two of eight mismatch samples
       over 2 us.
     - serious
     - Two cascoded AC-coupled stages, tails copied at their own Vds.
     - crossing rows at ss_passive_low_hot, threshold rows, postamp_gain pending
   * - Start-up of the core
     - The first cut latched at ss_cold from a supply ramp, and no testbench could see a second
       stable state.
     - serious
     - Each cell's load bias follows its own tail, and g6 has one half cell for each pair, so a
       starved tail cannot hold its node's neighbour off.
     - the corestart testbench's rows (100 ns and 100 us ramps, four corners) and wake_idle's
       four node common modes
   * - Supply shares
     - With vcm set from the devices, vcn at 0.84 of the supply reaches 1.11 V at 1.32 V, and
       in3 would rest 155 mV above node 3.
     - minor
     - vcn is a fixed offset over vcm from a leg of its own, and in3 rests on vcm through
       20 kOhm. The injection's bias belongs to the start-up calibration, not built yet.
     - node common modes at the twelve points, and the trim testbench's node 3 figure
   * - Temperature term
     - rppd's +170 ppm/K and the loop's inversion term were estimated at -2.2 % and +2.1 %.
     - minor
     - Measured first. On the redesigned core the temperature term is within the allowance on
       every process, and the remaining drift is a supply term, so no rhigh share was added.
     - trim_drift at the twelve points
   * - Injection phase
     - rhigh moves the injection's lead from 1.3 to 2.7 degrees.
     - minor
     - Not built: the start-up calibration is the next work.
     - the pending key ``start_up_calibration``
