Testbench speed
===============

The sign-off runs the whole receiver in 73 transients (four corners and the mismatch samples of
wake_tone, wake_2m5 and wake_idle, the four corners of wake_40m, and idd), the trim testbench at
16 points, and the rest of the testbenches at four corners. CI must stay within 150 CPU-minutes.
A whole-receiver transient costs 9 to 14 ms a time step, depending on the machine's load, so a
wake testbench costs its time steps plus the operating points of its trim search.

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
commit RUNCOMMIT at the same corners. Both are the schematic around the extracted gyrator core.
Times are ngspice's wall time as the runner prints it, on differently loaded machines, so they are
a guide only.

TABLE_BEFORE_AFTER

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
