Trim search run time
====================

Every testbench that needs the f0 trim code finds it in its own ngspice session at 1.2 V and 27 C
on the corner's process, and then measures at the corner's supply and temperature. The search
(``benches/trim.tcl``, the line ``* @trim-bisect RESPONSE`` in a deck) bisects over the 16 codes on
the sign of the response's imaginary part at 10 MHz. The band-pass from in3 to node 1 inverts at
f0, so a negative imaginary part at 10 MHz means that f0 lies above 10 MHz and a positive one that
it lies below. Because f0 rises with the code, three or four codes of one AC point each close the
bracket. Only the two codes at the ends of the bracket get a sweep (4 to 25 MHz, 50 points a
decade), and the nearer f0 wins, a tie going to the lower code. A target beyond the range leaves the
bracket at that end, where the end code is the nearer one.

The runner checks each log against the procedure. It replays the bisection from the printed
phases, requires the two sweeps at the bracket's ends, requires each swept f0 to lie on the side
of 10 MHz that its phase gave (within 0.2 % for the sweep's interpolation), and requires the pick
to be the nearer end. A code whose analysis does not run prints a zero and ends the session with
an error, and the checker names that code from the log. After the search the code is applied at
the corner on an empty plot.

The full sweep of all 16 codes, which gives the largest and the least step between neighbouring
codes (the rows trim_step and trim_rising), is the steps testbench (``benches/steps.sp``, the line
``* @trim-steps RESPONSE``). It runs at the four corners, at 1.2 V and 27 C on each corner's
process.

Where the time goes
-------------------

The table below is one trim testbench run at tt with ``rusage`` after each analysis (the deck of
commit 78be12d, search without the option below, schematic cells with the extracted gyrator core,
on a machine shared with other runs). Every analysis recomputes the operating point, and at the
trim point each one failed in Newton's direct iteration, then in dynamic and in true gmin stepping,
before source stepping found it.

================================  ==========  =================  ==========
Analysis                          AC points   Analysis time (s)  Iterations
================================  ==========  =================  ==========
phase at code 7                   1           14.7               3553
phase at code 11                  1           13.6               3443
phase at code 9                   1           12.8               3359
phase at code 8                   1           13.6               3485
sweep of code 8                   40          13.1               3485
sweep of code 9                   40          12.8               3359
trimmed response at the corner    401         12.1               3485
operating point alone             0           14.1               3484
================================  ==========  =================  ==========

The operating points take all of it. A 401-point sweep costs no more than its operating point's
spread from run to run, and the reset and parse between codes add about 1 s each.

Operating-point starts
----------------------

An operating point alone at tt, code 8, 1.2 V and 27 C, from the same deck:

=========================================================  =================  ==========
Start                                                      Analysis time (s)  Iterations
=========================================================  =================  ==========
the testbenches' nodesets, ngspice's full sequence          14.2               3485
the same, gmin stepping skipped (``option gminsteps=0``)    2.7                806
every node at its converged value                           0.10               5
12 bias-core, 27 post-amplifier and detector nodes          0.18               30
=========================================================  =================  ==========

The last start sets the bias cores' twelve nodes at their typical values and the post-amplifier's
and the detectors' 27 nodes, the loaded ones following the supply.

The search now skips gmin stepping at each of its codes. Source stepping reaches the same node
voltages (seven digits on the five nodes compared at tt), and the testbenches below give the same
codes and figures as before. The option lasts until the next reset, so the corner's own analyses
still run ngspice's full sequence. On ss at the trim point the operating points converge without
stepping. On ff (trim testbench at ff_hot, code 3, 9.894 MHz, as in the sign-off results) gmin
stepping fails at codes 7, 3 and 2 as well, and at code 7 source stepping fails too, so ngspice
falls back to a transient operating point with or without gmin stepping, and the phase comes out
the same (-0.44514, f0 far above 10 MHz).

The last start in the table converges directly at the trim point on tt (codes 0, 8 and 15), and
on ss, ff and ss with bcs passives (codes 0 and 15). It was not adopted, because the testbenches'
nodesets also start the corner's own analyses. In the trim testbench at ss_hot (ss, 1.08 V, 105 C)
gmin and source stepping fail on the corner's operating point and ngspice falls back to a transient
operating point. From the new start that fallback ends elsewhere, and the trim testbench at ss_hot
gives no f0 at all, where it gives 6.32 MHz from the present nodesets. A start that serves the
corners too needs the core to hold at ss_hot first.

Before and after
----------------

The same design ran with the old decks (commit 507dc6e: the trim testbench stepping all 16 codes,
the others bisecting with a sweep a code) and the new ones (commit 2acf0ec), schematic cells with
the extracted gyrator core, no mismatch samples. The trim testbench ran with ``signoff sim
signoff/devrez.toml trim --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1`` and ``--corner
ss_hot --at vdd=1.08 --at temp=105``, the others with ``signoff sim signoff/devrez.toml cp100f thd
noise --corner tt,ss_hot --samples 0``, and the steps testbench with ``signoff sim
signoff/devrez.toml steps --corner tt --samples 0`` and ``--corner ss_hot``, and the model
testbench with ``signoff sim signoff/devrez.toml model --corner tt --samples 0``. idd is a
whole-receiver testbench (``signoff sim signoff/devrez.toml idd --corner tt,ss_hot --samples 0``).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Figure
     - Before
     - After
   * - trim
     - tt
     - trim_code
     - 8
     - 8
   * - trim
     - tt
     - f0_mhz
     - 9.8564
     - 9.8564
   * - trim
     - tt
     - qp
     - 1.95427
     - 1.95427
   * - trim
     - tt
     - gain_f0
     - 1.03854
     - 1.03854
   * - trim
     - tt
     - drift_pct
     - -0.000375
     - -0.000375
   * - trim
     - tt
     - cm1_err_mv, cm2_err_mv, cm3_err_mv, cm4_err_mv
     - 1.1709, -0.0487, 2.4933, 1.4908
     - 1.1709, -0.0487, 2.4933, 1.4908
   * - trim
     - tt
     - f0_untrimmed_mhz
     - 9.8564
     - 9.8564
   * - trim, steps
     - tt
     - trim_step_pct, trim_least_step_pct
     - 3.877, 3.699 (trim)
     - 3.877, 3.699 (steps)
   * - trim
     - ss_hot
     - trim_code
     - 14
     - 14
   * - trim
     - ss_hot
     - f0_mhz
     - 6.32306
     - 6.32306
   * - trim
     - ss_hot
     - qp
     - 1.04338
     - 1.04338
   * - trim
     - ss_hot
     - gain_f0
     - 1.09621
     - 1.09621
   * - trim
     - ss_hot
     - drift_pct
     - -37.4339
     - -37.4339
   * - trim
     - ss_hot
     - cm1_err_mv, cm2_err_mv, cm3_err_mv, cm4_err_mv
     - -294.35, 182.63, 155.56, -13.46
     - -294.35, 182.63, 155.56, -13.46
   * - trim
     - ss_hot
     - f0_untrimmed_mhz
     - 7.2386
     - 7.2386
   * - trim, steps
     - ss_hot
     - trim_step_pct, trim_least_step_pct
     - 3.943, 3.739 (trim)
     - 3.943, 3.739 (steps)
   * - cp100f
     - tt
     - trim_code, f0_mhz, f0_loaded_mhz, f0_shift_pct
     - 8, 9.8564, 9.85605, 0.00354
     - 8, 9.8564, 9.85605, 0.00354
   * - cp100f
     - ss_hot
     - f0_mhz, f0_loaded_mhz
     - 10.1062 (the search's last sweep), no value
     - no value, no value
   * - thd
     - tt
     - trim_code, out_pk_mv, thd_db
     - 8, 62.0391, -58.06
     - 8, 62.0391, -58.06
   * - thd
     - ss_hot
     - trim_code, out_pk_mv, thd_db
     - 14, 49.5434, -30.56
     - 14, 49.5434, -30.56
   * - noise
     - tt
     - trim_code, vout_uvrms
     - 8, 134.445
     - 8, 134.445
   * - noise
     - ss_hot
     - trim_code, vout_uvrms
     - 14, 130.641
     - 14, 130.641
   * - idd
     - tt
     - trim_code, idd_ma
     - 8, 1.87403
     - 8, 1.87403
   * - idd
     - ss_hot
     - trim_code, idd_ma
     - 14, 2.35891
     - 14, 2.35891
   * - model
     - tt
     - trim_code, f0_mhz, qp, model_f0_mhz, model_qp, f0_err_pct
     - 8, 9.8564, 1.95427, 9.85132, 1.8977, 0.0515
     - 8, 9.8564, 1.95427, 9.85132, 1.8977, 0.0515

In the whole receiver on ss at 1.2 V and 27 C, source stepping fails on code 7 and ngspice falls
back to a transient operating point, before and after alike (idd at ss_hot). Its phase puts f0
below 10 MHz, as the old search's sweep (7.75 MHz) did, far from the bracket at codes 13 and 14.

At ss_hot the core's common-mode loops rail (node 1 sits 294 mV under vcm), and the corner's
operating points come from ngspice's transient fallback. The search itself runs at 1.2 V and 27 C
on ss, where it converges, and picks code 14 as before. The cp100f testbench fails at ss_hot
before and after, because the operating point of its loaded sweep is not found. Before, its f0
figure read the search's last sweep (code 14 at 1.2 V and 27 C); now it fails visibly (see
*Trim search read a stale f0* in ``doc/failures``).

The planted fault trim_select_swapped (the select lines of taps 6 and 7 swapped) now aims at the
steps testbench. Applied to a copy of commit 78be12d and run with ``signoff sim
signoff/devrez.toml steps --corner tt --samples 0``, it gives a largest step of 7.858 % and a least
step of -3.708 %, so the rows trim_step and trim_rising both miss at tt.

Run times
---------

Wall time of ngspice as the runner prints it. Every run is one ngspice process on one thread, on a
machine of 8 cores that ran other simulations at the same time, so the figures are a guide only.
The before runs shared the machine with up to six other runs.

The middle column is the new search alone (commit 78be12d), before gmin stepping was skipped. The
model testbench's time is that of its block runs and fit, as it prints it, and every figure of it
(the fitted parameters too) came out the same at tt.

==========  ======  ==========  ===========  ==========
Testbench   Corner  Before (s)  Search (s)   After (s)
==========  ======  ==========  ===========  ==========
trim        tt      419.8       140.5        45.2
trim        ss_hot  336.5       63.7         44.0
steps       tt      (in trim)   200.5        65.7
steps       ss_hot  (in trim)   not run      47.8
cp100f      tt      106.7       116.2        47.9
cp100f      ss_hot  325.8       179.5        138.5
thd         tt      123.6       120.7        64.4
thd         ss_hot  72.7        61.9         57.4
noise       tt      122.7       80.3         33.5
noise       ss_hot  66.7        34.7         21.8
idd         tt      102.3       not run      46.6
idd         ss_hot  126.6       not run      63.4
model       tt      116.2       not run      61.4
==========  ======  ==========  ===========  ==========

The search alone, cut from the trim testbench's deck after the code is applied and run under
``/usr/bin/time``, takes 21.3 s of CPU time at tt and 12.5 s at ss_hot (commit 2acf0ec), netlist
loading included. At ss the operating points of the search converge without stepping.

Before the option, the new search ran six operating points where the old bisection ran four (its
sweeps already measured both ends of the bracket), so the testbenches that bisected got no faster
from the search alone. With gmin stepping skipped each of those six takes about 3 s at tt.
