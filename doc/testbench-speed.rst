Testbench speed
===============

The sign-off runs the whole receiver in 73 transients (four corners and the mismatch samples of
wake_tone, wake_2m5 and wake_idle, the four corners of wake_40m, and idd), the trim testbench at
16 points, and the rest of the testbenches at four corners. CI must stay within 150 CPU-minutes.
A whole-receiver transient costs 9 to 14 ms a time step, depending on the machine's load, so a
wake testbench costs its time steps plus the operating points of its trim search.

A fresh-clone ``.ci/run`` of commit f48824f took 124.6 CPU-minutes and 20 minutes on 8 cores,
with the fourth corner and the twelve points, against 217 CPU-minutes and 35 minutes for the
three corners before (commit 507dc6e). In that run each of the 73 whole-receiver runs took 64 to
118 s (wake_tone), 50 to 97 s (wake_2m5), 90 to 98 s (wake_40m), 19 to 45 s (wake_idle) and 20 s
(idd), and the trim testbench 20 to 60 s a point, ngspice's wall time with eight runs side by side.

What was changed
----------------

==========================================  ==============================================
Change                                      Testbenches
==========================================  ==============================================
Trim search on the sign of the phase at     every testbench that needs the code
10 MHz, one AC point a code, with a sweep
at the two codes that bracket 10 MHz
16-code sweep moved to its own testbench    trim, steps (the corners alone)
(``steps``)
Gmin stepping skipped (``gminsteps=0`` in   every configuration
the spice options)
Running state of the post-amplifier,        wake_*, idd, steps
detectors, comparator and flag as
nodesets (``benches/state.inc``)
Step limit 2 ns in place of 1 ns            wake_tone
ngspice's own step control, at most 10 ns   wake_2m5, wake_40m, wake_idle, idd
KLU solver for the transient                wake_*, idd
Last window 2 us in place of 5 us           wake_tone (quiet_after_clear)
Wake tone and second window dropped         wake_40m
==========================================  ==============================================

Each operating point at the trim point (1.2 V, 27 C) failed in Newton's direct iteration and then
in dynamic and true gmin stepping before source stepping found it, about 13 s at tt. Skipping gmin
stepping gives the same node voltages in about 3 s. With the running state of the post-amplifier,
detectors, comparator and flag added to the bias cores' and the filter's nodesets, the whole
receiver's operating point at the trim point converges in Newton's first steps (0.3 s). The core's
testbenches (trim, cp100f, thd, noise, cmfb) keep the shorter set, because with the longer one
their own analyses at ss, 105 C and 1.08 V found no operating point.

The wake testbenches still start from the 1 us supply ramp and the 3 us clear. A start from the
converged operating point with the flag held clear was built and dropped, because the receiver's
operating point does not converge at ss_cold (``doc/failures/wake-start-ss-cold.rst``). KLU
stays out of thd, because with it ngspice's transient fallback for the core's operating point at
ss_cold stopped on a time step.

wake_40m no longer adds a wake tone and watches a second window after the clear. The case it
repeated from wake_2m5 (an interferer holding the comparator after a tone) needs the interferer's
envelope within a hysteresis width of the trip, and at 40 MHz the replica stays about 40 mV over
the detector at every corner, against about 5 mV of hysteresis. wake_2m5 keeps both windows.
wake_40m's margin is now that of the first window alone (43.1 mV at tt against 42.7 mV over both),
because the detector's fall after the tone left the second window 0.4 mV lower.

Where the time went
-------------------

One wake_tone run at tt with ``rusage all`` after each analysis, before the changes (commit
faedddc, two simulations side by side):

=====================================  ==============================
Part                                   CPU time
=====================================  ==============================
netlist loading                        1.8 s
trim search, four codes by bisection   75.3 s
transient, 15,254 steps at 1 ns        170.6 s
whole ngspice run                      249.0 s
=====================================  ==============================

One trim testbench run at tt, search on the phase without the gmin change (commit 78be12d): the
four phase points took 12.8 to 14.7 s each, the two bracket sweeps 13.1 and 12.8 s, the trimmed
401-point response 12.1 s, and an operating point alone 14.1 s. The operating points take all of
it, and the AC points almost nothing.

Before and after
----------------

Before is commit 507dc6e with the present limits (``signoff sim signoff/devrez.toml BENCH --corner
tt,ss_hot --samples 0``, the trim testbench with ``--at`` at each corner's own supply and
temperature), run with up to six other simulations side by side. After is the sign-off run of
commit 3036e2c at the same corners. Both are the schematic around the extracted gyrator core.
Times are ngspice's wall time as the runner prints it, on differently loaded machines, so they are
a guide only.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Figure
     - Before
     - After
   * - trim
     - tt
     - cm1_err_mv
     - 1.171
     - 1.171
   * - trim
     - tt
     - cm2_err_mv
     - -0.04871
     - -0.04869
   * - trim
     - tt
     - cm3_err_mv
     - 2.493
     - 2.493
   * - trim
     - tt
     - cm4_err_mv
     - 1.491
     - 1.491
   * - trim
     - tt
     - drift_pct
     - -0.0003754
     - -0.0003754
   * - trim
     - tt
     - f0_mhz
     - 9.856
     - 9.856
   * - trim
     - tt
     - f0_untrimmed_mhz
     - 9.856
     - 9.856
   * - trim
     - tt
     - gain_f0
     - 1.039
     - 1.039
   * - trim
     - tt
     - qp
     - 1.954
     - 1.954
   * - trim
     - tt
     - trim_code
     - 8
     - 8
   * - trim
     - tt
     - trim_least_step_pct
     - 3.699
     - -
   * - trim
     - tt
     - trim_step_pct
     - 3.877
     - -
   * - trim
     - tt
     - ngspice time (s)
     - 419.8
     - 80.9
   * - trim
     - ss_hot
     - cm1_err_mv
     - -294.3
     - -15.05
   * - trim
     - ss_hot
     - cm2_err_mv
     - 182.6
     - -1.858
   * - trim
     - ss_hot
     - cm3_err_mv
     - 155.6
     - 146.9
   * - trim
     - ss_hot
     - cm4_err_mv
     - -13.46
     - -11.78
   * - trim
     - ss_hot
     - drift_pct
     - -37.43
     - -37.43
   * - trim
     - ss_hot
     - f0_mhz
     - 6.323
     - 6.323
   * - trim
     - ss_hot
     - f0_untrimmed_mhz
     - 7.239
     - 7.239
   * - trim
     - ss_hot
     - gain_f0
     - 1.096
     - 1.096
   * - trim
     - ss_hot
     - qp
     - 1.043
     - 1.043
   * - trim
     - ss_hot
     - trim_code
     - 14
     - 14
   * - trim
     - ss_hot
     - trim_least_step_pct
     - 3.739
     - -
   * - trim
     - ss_hot
     - trim_step_pct
     - 3.943
     - -
   * - trim
     - ss_hot
     - ngspice time (s)
     - 336.5
     - 66.8
   * - cp100f
     - tt
     - f0_loaded_mhz
     - 9.856
     - 9.856
   * - cp100f
     - tt
     - f0_mhz
     - 9.856
     - 9.856
   * - cp100f
     - tt
     - f0_shift_pct
     - 0.003541
     - 0.003541
   * - cp100f
     - tt
     - trim_code
     - 8
     - 8
   * - cp100f
     - tt
     - ngspice time (s)
     - 106.7
     - 64.9
   * - cp100f
     - ss_hot
     - ngspice time (s)
     - 325.8
     - -
   * - thd
     - tt
     - out_pk_mv
     - 62.04
     - 62.04
   * - thd
     - tt
     - thd_db
     - -58.06
     - -58.06
   * - thd
     - tt
     - trim_code
     - 8
     - 8
   * - thd
     - tt
     - ngspice time (s)
     - 123.6
     - 125.6
   * - thd
     - ss_hot
     - out_pk_mv
     - 49.54
     - 49.56
   * - thd
     - ss_hot
     - thd_db
     - -30.56
     - -30.56
   * - thd
     - ss_hot
     - trim_code
     - 14
     - 14
   * - thd
     - ss_hot
     - ngspice time (s)
     - 72.7
     - 117.2
   * - noise
     - tt
     - trim_code
     - 8
     - 8
   * - noise
     - tt
     - vout_uvrms
     - 134.4
     - 134.4
   * - noise
     - tt
     - ngspice time (s)
     - 122.7
     - 46.4
   * - noise
     - ss_hot
     - trim_code
     - 14
     - 14
   * - noise
     - ss_hot
     - vout_uvrms
     - 130.6
     - 130.6
   * - noise
     - ss_hot
     - ngspice time (s)
     - 66.7
     - 49.8
   * - model
     - tt
     - f0_mhz
     - 9.856
     - 9.856
   * - model
     - tt
     - model_f0_mhz
     - 9.851
     - 9.851
   * - model
     - tt
     - f0_err_pct
     - 0.0515
     - 0.0515
   * - model
     - tt
     - trim_code
     - 8
     - 8
   * - model
     - tt
     - block runs and fit (s)
     - 116.2
     - 54.2
   * - model
     - ss_hot
     - f0_mhz
     - 6.323
     - 6.323
   * - model
     - ss_hot
     - model_f0_mhz
     - 7.852
     - 7.852
   * - model
     - ss_hot
     - f0_err_pct
     - 24.18
     - 24.18
   * - model
     - ss_hot
     - trim_code
     - 14
     - 14
   * - model
     - ss_hot
     - block runs and fit (s)
     - 44
     - 48.4
   * - wake_tone
     - tt
     - flag_after_tone_frac
     - 6.433e-8
     - 6.433e-8
   * - wake_tone
     - tt
     - flag_return_frac
     - 0.9992
     - 0.9992
   * - wake_tone
     - tt
     - margin_mv
     - 46.25
     - 45.83
   * - wake_tone
     - tt
     - t_assert_us
     - 0.5641
     - 0.5665
   * - wake_tone
     - tt
     - trim_code
     - 8
     - 8
   * - wake_tone
     - tt
     - ngspice time (s)
     - 353.3
     - 132.7
   * - wake_tone
     - ss_hot
     - flag_after_tone_frac
     - no value
     - 2.334e-7
   * - wake_tone
     - ss_hot
     - flag_return_frac
     - no value
     - 2.334e-7
   * - wake_tone
     - ss_hot
     - margin_mv
     - no value
     - -12.42
   * - wake_tone
     - ss_hot
     - t_assert_us
     - no value
     - 4
   * - wake_tone
     - ss_hot
     - trim_code
     - no value
     - 14
   * - wake_tone
     - ss_hot
     - ngspice time (s)
     - 352.6
     - 125.8
   * - wake_2m5
     - tt
     - flag_max_frac
     - 6.434e-8
     - 6.434e-8
   * - wake_2m5
     - tt
     - margin_mv
     - 30.74
     - 30.74
   * - wake_2m5
     - tt
     - trim_code
     - 8
     - 8
   * - wake_2m5
     - tt
     - ngspice time (s)
     - 274.6
     - 78.7
   * - wake_2m5
     - ss_hot
     - flag_max_frac
     - 1
     - 1
   * - wake_2m5
     - ss_hot
     - margin_mv
     - -15.62
     - -14.97
   * - wake_2m5
     - ss_hot
     - trim_code
     - 14
     - 14
   * - wake_2m5
     - ss_hot
     - ngspice time (s)
     - 208.5
     - 76.8
   * - wake_40m
     - tt
     - flag_max_frac
     - 6.434e-8
     - 6.434e-8
   * - wake_40m
     - tt
     - margin_mv
     - 42.74
     - 43.11
   * - wake_40m
     - tt
     - n4_pk_mv
     - 68.1
     - 68.1
   * - wake_40m
     - tt
     - trim_code
     - 8
     - 8
   * - wake_40m
     - tt
     - ngspice time (s)
     - 384.5
     - 106
   * - wake_40m
     - ss_hot
     - flag_max_frac
     - 2.334e-7
     - 2.334e-7
   * - wake_40m
     - ss_hot
     - margin_mv
     - 27.9
     - 28.09
   * - wake_40m
     - ss_hot
     - n4_pk_mv
     - 100.6
     - 100.5
   * - wake_40m
     - ss_hot
     - trim_code
     - 14
     - 14
   * - wake_40m
     - ss_hot
     - ngspice time (s)
     - 410
     - 113.8
   * - wake_idle
     - tt
     - flag_max_frac
     - 6.433e-8
     - 6.433e-8
   * - wake_idle
     - tt
     - margin_mv
     - 44.11
     - 44.11
   * - wake_idle
     - tt
     - trim_code
     - 8
     - 8
   * - wake_idle
     - tt
     - ngspice time (s)
     - 106.2
     - 22.8
   * - wake_idle
     - ss_hot
     - flag_max_frac
     - 2.334e-7
     - 2.334e-7
   * - wake_idle
     - ss_hot
     - margin_mv
     - 28.2
     - 28.2
   * - wake_idle
     - ss_hot
     - trim_code
     - 14
     - 14
   * - wake_idle
     - ss_hot
     - ngspice time (s)
     - 140.1
     - 27.9
   * - idd
     - tt
     - idd_ma
     - 1.874
     - 1.874
   * - idd
     - tt
     - trim_code
     - 8
     - 8
   * - idd
     - tt
     - ngspice time (s)
     - 102.3
     - 25.3

At ss_hot the core collapses and its common-mode loops swing at about 0.8 MHz, so the figures
there depend on where a start lands. The trim testbench's node common modes at ss_hot came out
of another operating point than before (node 1 -15 mV against -294 mV, node 3 147 mV against
156 mV): the skipped gmin stepping and the one set of nodesets each lead ngspice to it, with f0,
Qp and the gain unchanged. Both miss the row. The cp100f testbench finds no operating point for
its loaded sweep at ss_hot, before and after. Before, wake_tone at ss_hot printed no delay and
the run was void; it now prints the tone's length, 4 us, as a bound that fails the row.

wake_tone's delay moved by 2.4 ns and its margin by 0.4 mV at tt, from the 1 ns to the 2 ns step
limit. Under ngspice's own step control the margin moved by 1.25 mV (45.00 mV, with a limit of
5 or 10 ns alike), so wake_tone keeps the 2 ns limit. The other wake testbenches gave the same
figures at 2 ns and under ngspice's control, within 0.01 mV, and wake_40m's figures come from its
one remaining window.

The comparator's edge did not stop ngspice at the 2 ns limit at ff_hot (0.599 us, 25.6 mV), and
the stop of ``doc/failures/wake-tone-timestep.rst`` did not come back.

Newton iterations on the redesigned core
----------------------------------------

The redesigned core's operating points seldom converge from the running state in ngspice's 100
Newton iterations, and a failed one falls back to a transient of the whole receiver, so every
configuration's options now allow 300 (``itl1=300``). The figures did not move: the fresh-clone
CI run of commit f842767 printed the same sign-off values, value for value, as the sign-off run of
commit d9fa5e5 without it. The time did not fall where it counts. wake_idle at tt and its eight
samples took 1840 s of ngspice time in the run of commit d9fa5e5 (49.8 to 498.9 s a run) and
2127 s in the CI run (69.5 to 607.3 s), both with the extracted core. A run of the same testbench
with every block as schematic and ``itl1=300`` took 510 s (37.9 to 97.3 s), so the extracted core,
not the operating point, makes samples 3, 5 and 7 slow: their transients take 500 to 600 s with
no transient fallback. Where their steps go was not found.
