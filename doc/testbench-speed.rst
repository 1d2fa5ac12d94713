Testbench speed
===============

A whole-receiver transient costs about 9 ms a time step on this circuit, and 11 ms on a loaded
machine, so the cost of a wake testbench is its number of time steps plus its trim search. The
sign-off runs every wake testbench at four corners and on mismatch samples, and the whole CI must
stay within 150 CPU-minutes.

Wake testbenches
----------------

wake_tone, wake_2m5 and wake_40m start their transient from the operating point at the corner's
supply, with clr_n low at time zero. The latch is then clear and the coupling capacitors sit on
vcm3 from the start, so the 1 us supply ramp and the 3 us of clear that followed it are gone. Every
event and window moved 3.8 us earlier and kept its length: the tone starts 0.2 us after the
operating point, the quiet windows stay 5 us, the clears stay 0.2 us and 2 us, and the settled
margin is still averaged from 3 us into the tone. The step limit is the 2 ns of ``tran 2n``, with
no tmax.

wake_idle keeps its 1 us supply ramp and its clear to 4 us, because it is the testbench that
proves power-up.

=========  ================================  ===============================
Testbench  Events from the operating point   Windows
=========  ================================  ===============================
wake_tone  tone 0.2 to 4.2 us, clr_n low to  delay from 0.2 us, margin 3.2 to
           0.21 us, 2.71 to 2.91 us and      4.1 us, flag return at 4.0 us,
           4.21 to 6.21 us                   flag after tone 6.21 to 11.2 us
wake_2m5   interferer from 0.2 us, tone 5.2  0.21 to 5.2 us and 9.71 to
           to 7.7 us, clr_n low to 0.21 us   14.7 us
           and 7.71 to 9.71 us
wake_40m   as wake_2m5, 40 MHz interferer    as wake_2m5, node 4 peak 1.2 to
                                             5.2 us
=========  ================================  ===============================

Start from the operating point
------------------------------

When an operating point fails, ngspice 45 falls back to a transient of its own from zero without
an error. It prints ``Note: Transient op started`` and then ``Note: Transient op finished
successfully`` (or ``Error: Transient op failed``), after ``Warning: source stepping failed``. A
transient started from that point can leave latches metastable. A deck that starts from its
operating point therefore carries the line ``* start: op``, and ``benches/bench.tcl`` then marks
the log just before the deck's one ``tran`` line and fails the run if the lines between that mark
and the initial transient solution show the fallback, or if either is missing. ngspice runs with
its stdout line-buffered so that its notes on stderr stay in order. The trim search's own operating
points may still fall back (codes 7 and 11 do on the ss process), because an AC sweep does not
depend on the state of a latch.

Each testbench also prints two figures of its starting point, each with a row in the sign-off
configuration:

================  ===========================================  ==========
Figure            Meaning                                      Limit
================  ===========================================  ==========
start_idd_ma      supply current at time zero (mA)             at least 1
start_cm_mv       largest common-mode error of nodes 1 to 4    at most 25
                  against vcm at time zero, absolute (mV)
================  ===========================================  ==========

The current is 1.87 mA at tt and 2.41 mA at ss_hot. With both bias cores held off (their mirror
gates tied to vdd, vbn_f and vbn_u to ground, an operating point at tt) the receiver draws 0.16 mA,
the ties' own current included, so the floor of 1 mA separates the two.

Where the time goes
-------------------

The split below comes from ``rusage all`` after each analysis in a copy of wake_tone's control
block, at tt, ``signoff sim signoff/devrez.toml wake_tone --corner tt --samples 0 -j 1``, on a
machine shared with two other simulations. Before is commit faedddc. After is the deck of commit
81c64a8 and of commit efc11d6, which skips gmin stepping for the transient's operating point.

=====================================  ================  ===============  ===============
Part of the wake_tone run at tt        faedddc           81c64a8          efc11d6
=====================================  ================  ===============  ===============
netlist loading                        1.8 s             1.3 s            1.7 s
trim search, four codes by bisection   75.3 s            78.8 s           63.4 s
transient operating point              0.3 s             14.3 s           2.9 s
transient                              170.6 s, 15,254   66.5 s, 5,953    59.5 s, 5,953
                                       steps             steps            steps
whole ngspice run                      249.0 s           160.8 s          127.6 s
=====================================  ================  ===============  ===============

The trim search is the same in all three runs, so its spread of 63 to 79 s is the machine's load.

The transient operating point is now the full operating point at the corner's supply. As in the
trim search, Newton and gmin stepping fail on it and source stepping converges. Gmin stepping
alone took about 10 s of each such operating point, so the transient skips it (``option
gminsteps=0``). From a nodeset on every node the same point converges in four Newton iterations,
but a short nodeset that does so at tt sent the ss corner back to source stepping, so the include
keeps the bias cores' nodesets alone. The trim search still steps gmin first at every code.

Before and after
----------------

Every run is ``signoff sim signoff/devrez.toml BENCH --corner CORNER --samples 0 -j 1`` on the
schematic with the extracted gyrator core. Before is commit faedddc, run with other benches side by
side. After is commit efc11d6, two runs side by side. Steps are the transient's accepted time
points.

=========  ======  ====================  ==========  ==========
Testbench  Corner  Figure                Before      After
=========  ======  ====================  ==========  ==========
wake_tone  tt      t_assert_us           0.5641      0.5665
wake_tone  tt      margin_mv             46.245      45.840
wake_tone  tt      flag_return_frac      0.99917     0.99917
wake_tone  tt      flag_after_tone_frac  6.43e-8     6.43e-8
wake_tone  tt      start_idd_ma                      1.874
wake_tone  tt      start_cm_mv                       2.49
wake_tone  tt      steps                 15,254      5,953
wake_tone  tt      ngspice time (s)      353.3       111.6
wake_tone  ss_hot  t_assert_us           none        none
wake_tone  ss_hot  margin_mv             -12.24      -13.58
wake_tone  ss_hot  flag_return_frac      2.33e-7     2.33e-7
wake_tone  ss_hot  flag_after_tone_frac  2.33e-7     2.33e-7
wake_tone  ss_hot  start_idd_ma                      2.412
wake_tone  ss_hot  start_cm_mv                       146.7
wake_tone  ss_hot  steps                 15,105      5,714
wake_tone  ss_hot  ngspice time (s)      352.6       121.0
wake_2m5   tt      flag_max_frac         6.43e-8     6.43e-8
wake_2m5   tt      margin_mv             30.741      30.726
wake_2m5   tt      start_idd_ma                      1.874
wake_2m5   tt      start_cm_mv                       2.49
wake_2m5   tt      steps                 9,716       7,803
wake_2m5   tt      ngspice time (s)      274.6       134.9
wake_2m5   ss_hot  flag_max_frac         1.0002      1.0003
wake_2m5   ss_hot  margin_mv             -15.617     -15.585
wake_2m5   ss_hot  start_idd_ma                      2.412
wake_2m5   ss_hot  start_cm_mv                       146.7
wake_2m5   ss_hot  steps                 9,473       7,581
wake_2m5   ss_hot  ngspice time (s)      208.5       153.2
wake_40m   tt      flag_max_frac         6.43e-8     6.43e-8
wake_40m   tt      margin_mv             42.740      42.740
wake_40m   tt      n4_pk_mv              68.10       68.10
wake_40m   tt      start_idd_ma                      1.874
wake_40m   tt      start_cm_mv                       2.49
wake_40m   tt      steps                 18,832      16,918
wake_40m   tt      ngspice time (s)      384.5       261.4
wake_40m   ss_hot  flag_max_frac         2.33e-7     2.33e-7
wake_40m   ss_hot  margin_mv             27.904      27.897
wake_40m   ss_hot  n4_pk_mv              100.55      100.49
wake_40m   ss_hot  start_idd_ma                      2.412
wake_40m   ss_hot  start_cm_mv                       146.7
wake_40m   ss_hot  steps                 18,710      16,796
wake_40m   ss_hot  ngspice time (s)      410.0       325.7
=========  ======  ====================  ==========  ==========

The times of the two columns come from differently loaded machines, so the steps are the fairer
measure. Run beside one other simulation, wake_tone's before deck took 249.0 s at tt (with
``rusage`` lines, see above).

wake_tone gains most, because its 1 ns step limit is gone as well as 3.8 us of its run. wake_2m5
keeps its 2 ns steps and gains the 3.8 us alone. wake_40m gains least, because the 40 MHz
interferer holds its steps near 0.9 ns over the whole run, not the step limit. The trim search is
now the larger part of every wake run at tt.

At ss_cold the operating point does not converge, so the three testbenches stop there. The
starting point is the cause, as the failure note on the wake testbenches at ss_cold describes.

At tt every figure stays within its noise. The delay moves by 2.4 ns and the margin by 0.4 mV in
wake_tone, and the quiet margins by less than 0.02 mV.

At ss_hot the core does not settle. Node 1's and node 2's common modes swing by about 0.57 V
peak to peak at 0.8 MHz in both the ramp run and the run from the operating point, and the
operating point itself is an unstable balance with node 3 147 mV off vcm (start_cm_mv). The
detector's 0.9 us margin average then depends on where the window falls in that cycle: in the
ramp run the same average, moved in steps of 0.1 us from 6.0 to 7.0 us, spans -11.7 to -13.6 mV.
The margins at ss_hot therefore move with the start, and start_cm_mv fails there, as it should.
