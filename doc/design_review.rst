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
     - Node 4 is kept small, the post-amplifier's poles near 25 MHz take 9 dB more from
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
     - ``trim.trim_step_pct`` and the rows f0 and f0_untrimmed at every corner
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
     - Each testbench saves only the nets it measures and searches with one AC analysis a code.
     - ``.ci/run`` prints each testbench's wall time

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
     - The comparator's hysteresis is bounded by a device ratio. ``wake_2m5`` and ``wake_40m``
       run the interferer from silence, then add the wake tone, clear the flag 2 us after the
       tone ends, and watch a second 5 us window.
     - ``flag_max_frac`` of ``wake_2m5`` and ``wake_40m`` over both windows. The bound on the
       lower trip after every error is still open (see ``signoff/pending``).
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
       ``wake_2m5`` and ``wake_40m``
   * - Independent check of two layout rules
     - The plan left LU.b and the wide-metal spacing to the kit's deck alone.
     - serious
     - The layout script will measure both rules itself, with one planted violation of each.
     - not built yet: waits for the drawn core (``signoff/pending``)
