Devrez 10 MHz tone wake-up receiver
===================================

Devrez is an analog front end for IHP SG13G2 that watches the received-signal path of an
optical-link transceiver while the data path sleeps. When a 10 MHz management pilot tone of 25 mV
peak or more appears at its input, it raises a sticky wake flag within 2 us. Interferers of 60 mV
at 2.5 MHz and 40 MHz, and silence, leave the flag low. It runs from 1.08 to 1.32 V over -40 to
105 C on sg13_lv devices, draws 1.73 mA at typical, and needs no clock.

The signal path is a Neag 2 universal gm-C biquad (Analysis and Comparison of Universal gm-C
Biquad Structures, section II.4) in band-pass, built from fully differential sg13_lv
transconductors whose gm tracks an rppd resistor through a constant-gm bias. A 4-bit trim sets its
centre frequency once, at test. A two-stage post-amplifier with rppd loads and a gain of 26 dB
feeds an envelope detector, which a hysteretic comparator compares with a replica detector held
at the threshold. The comparator sets a reset-dominant latch, the wake flag, which the data path
clears.

.. code-block:: text

    inp ──1k──┐  5 pF, 2 kOhm                                 ┌─► detector ─┐
    inn ──1k──┴► input network ─► biquad ─► post-amplifier ───┤             ├─► comparator ─► latch ─► wake
                 (0.32 to 30 MHz)   ▲ in3 to node 1  (26 dB)  └ CM ± Vth/2 ─► replica ─┘        ▲ clr_n
    trim[3:0] ─► bias ─ vbn_f ──────┘ gm ∝ 1/R    vbp_u, vbn_u ─► post-amplifier, detectors, comparator

Ports
-----

=================  =========  ===================================================================
Pin                Direction  Function
=================  =========  ===================================================================
vdd, vss           supply     1.08 to 1.32 V
inp, inn           input      differential receive tap, AC-coupled on chip, any common mode
trim3 to trim0     input      f0 trim code, CMOS levels on vdd, code 8 at mid-scale. A higher
                              code raises f0
clr_n              input      clears the wake flag while low
wake               output     sticky wake flag, CMOS, from the flag logic's standard cells
=================  =========  ===================================================================

Operating conditions
--------------------

=============================  ===========================================================
Condition                      Range
=============================  ===========================================================
Supply                         1.08 to 1.32 V
Temperature                    -40 to 105 C
Source                         about 1 kOhm a pin, any common mode
Tone                           10 MHz, 25 mV peak differential or more
Largest interferer             60 mV peak at 2.5 MHz or 40 MHz
Load on wake                   one standard-cell input (sg13g2_inv_1 in every testbench)
Clear after power-up           clr_n low for at least 3 us after the supply is valid
Clear after a tone             clr_n low for at least 2 us after the tone ends
=============================  ===========================================================

Using the receiver
------------------

Power-up and clear
~~~~~~~~~~~~~~~~~~

After power-up you must hold clr_n low for at least 3 us after the supply is valid, so the bias
and the input coupling settle. While clr_n is low, switches hold the input coupling capacitors at
their bias. The flag then rises within about 0.6 us of a 25 mV tone at typical and stays high
while clr_n is high, whether or not the tone goes on.

The flag is a set latch whose clear wins. If you clear the flag while the tone is still present,
the flag returns after clr_n rises. While clr_n is low the switches that hold the input coupling
capacitors at their bias also cut the tone off, so after a long clear the detector has fallen and
the flag returns as it does for a new tone, within its wake delay. After the tone ends, hold clr_n
low for at least 2 us, so the detector falls under the comparator's lower trip before the latch is
released. Every whole-circuit testbench uses exactly these times.

Trim
~~~~

The trim code is found once per die, at 1.2 V and 27 C. Drive the tone into inp and inn, measure
the band-pass centre from in3 to node 1 (the biquad's output), and keep the code whose centre lies
nearest 10 MHz. Because f0 rises with the code at every corner, a bisection on the phase at
10 MHz (inverting at f0) finds the two codes around 10 MHz in three or four steps, and the nearer
of the two is kept. The code then holds over supply and temperature within the drift given below.
The testbenches run the same procedure (``benches/trim.tcl``) in the ngspice session that measures
the corner, so a mismatch sample keeps its draw.

Typical curves
--------------

.. image:: bandpass.png

The band-pass response from in3 to node 1 at the trimmed code, at tt, ss_cold and ff_hot
(``make bandpass-plot`` on commit 12310c4, extracted gyrator core, schematic elsewhere; not run
again since, and without ss_hot).

.. image:: selectivity.png

The wake threshold against tone frequency, from the Verilog-A model with its parameters fitted at
typical (``make selectivity``, then ``make selectivity-plot``).

.. image:: wake_delay.png

The wake delay against tone amplitude at 10 MHz, from the Verilog-A model at typical
(``make delay-sweep``, then ``make wake-delay-plot``).

.. image:: gyrator.png

The drawn gyrator core (``make plots``).

Electrical characteristics
--------------------------

The corners are tt (typical devices, 1.2 V, 27 C), ss_cold (slow devices, rppd and MIM at their
high ends, 1.08 V, -40 C), ss_hot (the same devices and passives at 1.08 V and 105 C) and ff_hot
(fast devices, rppd and MIM at their low ends, 1.32 V, 105 C). Every figure below comes from the
sign-off runs of the fresh-clone ``.ci/run`` of commit 0217f42 named in `Runs`_, with the gyrator
core extracted from its drawn layout (capacitance only) and every other block as schematic. The
tables are printed by ``make results FORMAT=rst`` from those runs. A range is the least and the greatest figure over the eight
fixed-seed mismatch samples, or over the supply and temperature points of a corner.

Receiver
~~~~~~~~

Every row of this table is the specification's, judged by ``signoff run signoff/devrez.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Status
   * - f0_untrimmed
     - reported MHz
     - 9.69
     - 7.8
     - 7.82
     - 12.3
     - stretch, gates nothing
   * - f0_shift_100f
     - at most 2 %
     - 0.00229
     - 0.00217
     - 0.0078
     - 0.00469
     - met
   * - thd
     - at most -40 dB
     - -54.3
     - -50.2
     - -63.6
     - -61.3
     - met
   * - thd_stretch
     - stretch, at most -46 dB
     - -54.3
     - -50.2
     - -63.6
     - -61.3
     - stretch, gates nothing
   * - noise
     - stretch, at most 120 uVrms
     - 146.1
     - 123.9
     - 151
     - 166.9
     - stretch, gates nothing
   * - wake_assert_typ
     - at most 2 us
     - 0.617
     - 
     - 
     - 
     - met
   * - wake_assert
     - at most 2 us
     - 0.617
     - 0.726
     - 0.752
     - 0.534
     - met
   * - wake_assert_mc
     - at most 2 us
     - 0.594 to 0.64
     - 
     - 
     - 
     - met
   * - wake_assert_mc_ends
     - at most 2 us
     - 
     - 0.685 to 0.759
     - 
     - 0.524 to 0.56
     - met
   * - quiet_2m5
     - at most 0.1
     - 6.43e-8
     - 4e-9
     - 2.33e-7
     - 6.94e-6
     - met
   * - quiet_2m5_mc
     - at most 0.1
     - 5.39e-8 to 7.44e-8
     - 
     - 
     - 
     - met
   * - quiet_2m5_mc_ends
     - at most 0.1
     - 
     - 3.85e-9 to 4.35e-9
     - 
     - 5.57e-6 to 8.06e-6
     - met
   * - quiet_40m
     - at most 0.1
     - 6.43e-8
     - 3.99e-9
     - 2.33e-7
     - 6.94e-6
     - met
   * - quiet_idle
     - at most 0.1
     - 6.43e-8
     - 3.98e-9
     - 2.33e-7
     - 6.94e-6
     - met
   * - quiet_idle_mc
     - at most 0.1
     - 5.39e-8 to 7.44e-8
     - 
     - 
     - 
     - met
   * - idd
     - at most 2.2 mA
     - 1.73
     - 
     - 
     - 
     - met
   * - cmfb_pm
     - at least 45 deg
     - 45.7
     - 48.1
     - 61.8
     - 46
     - met
   * - bias_startup
     - at least 2 uA
     - 5.71
     - 4.25
     - 5.96
     - 8.3
     - met
   * - model_f0
     - at most 2 %
     - 
     - 
     - 
     - 
     - no value
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - 
     - met
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - 
     - met
   * - flow_slack_slow
     - at least 0 ns
     - 0.536
     - 
     - 
     - 
     - met
   * - flow_slack_fast
     - at least 0 ns
     - 0.241
     - 
     - 
     - 
     - met
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - 
     - met

The THD, noise and f0 rows measure the biquad from in3 to node 1. The wake rows run the whole
receiver on transistors from a supply ramp, with the flag logic's gate-level netlist and an
sg13g2_inv_1 load on wake, and the threshold untrimmed. A flag figure is the highest level of wake
over the 5 us window as a share of the supply, so a figure near zero means the flag stayed low. A
wake delay of 4 us means that the flag did not rise within the 4 us tone. The sign-off voids a
row at every corner when one of its runs gives no value: model_f0 lost ss_cold, where the model
testbench's cell runs found no operating point. It stands in ``signoff/pending``.

The receiver wakes for the 25 mV tone and stays quiet for the interferers at every corner,
ss_hot included, where the first cut of the core collapsed.

f0 and Qp hold over the supply and temperature range at each process with one code, found at
1.2 V and 27 C. The project's trim rows run at the same points:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Supply (V)
     - f0 (9.5 to 10.5 MHz)
     - qp (1.7 to 2.3)
     - gain_f0 (0.85 to 1.15)
     - trim_drift (-2.8 to 2.8 %)
     - node1_cm (-25 to 25 mV)
     - node2_cm (-25 to 25 mV)
     - node3_cm (-25 to 25 mV)
     - node4_cm (-25 to 25 mV)
   * - tt
     - -40
     - 1.08
     - 9.9
     - 2
     - 1.04
     - -1.61
     - 1.07
     - 0.729
     - 1.5
     - 2.75
   * - tt
     - -40
     - 1.32
     - 10.1
     - 2.05
     - 1.06
     - 0.475
     - 1.27
     - 1.03
     - 1.58
     - 2.66
   * - tt
     - 105
     - 1.08
     - 9.92
     - 1.81
     - 0.953
     - -1.39
     - 1.4
     - -0.367
     - 3.65
     - 8.54
   * - tt
     - 105
     - 1.32
     - 10.2
     - 1.94
     - 1.01
     - 1.25
     - 2.2
     - 1.28
     - 3.05
     - 7.42
   * - ss_cold
     - -40
     - 1.08
     - 9.81
     - 1.98
     - 1.03
     - -1.7
     - 0.939
     - 0.477
     - 1.49
     - 2.79
   * - ss_cold
     - -40
     - 1.32
     - 10.1
     - 2.04
     - 1.05
     - 0.772
     - 1.29
     - 0.963
     - 1.68
     - 2.83
   * - ss_cold
     - 105
     - 1.08
     - 9.63
     - 1.73
     - 0.919
     - -3.49
     - 1.14
     - -2.74
     - 6.82
     - 10.7
   * - ss_cold
     - 105
     - 1.32
     - 9.99
     - 1.94
     - 1.01
     - 0.0822
     - 2.05
     - 0.785
     - 3.1
     - 7.76
   * - ff_hot
     - -40
     - 1.08
     - 9.72
     - 2.02
     - 1.05
     - -2.67
     - 1.13
     - 0.895
     - 1.45
     - 2.55
   * - ff_hot
     - -40
     - 1.32
     - 9.89
     - 2.05
     - 1.07
     - -0.964
     - 1.2
     - 1.04
     - 1.43
     - 2.36
   * - ff_hot
     - 105
     - 1.08
     - 10
     - 1.79
     - 0.946
     - 0.535
     - 1.53
     - 0.464
     - 2.69
     - 7.34
   * - ff_hot
     - 105
     - 1.32
     - 10.2
     - 1.84
     - 0.969
     - 2.62
     - 2.28
     - 1.59
     - 2.95
     - 6.9

The project adds rows of its own, from the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Status
   * - trim_step
     - at most 4 %
     - 3.87
     - 3.94
     - 3.94
     - 3.82
     - met
   * - trim_rising
     - at least 0.5 %
     - 3.79
     - 3.81
     - 3.81
     - 3.77
     - met
   * - trip_high
     - at most 17.4 mV
     - 13.9
     - 12.8
     - 12.2
     - 14
     - met
   * - trip_low
     - at least 8.8 mV
     - 12.3
     - 11.5
     - 10.5
     - 12.3
     - met
   * - trip_low_over_interferer
     - at least 1 dB
     - 5.28
     - 4.14
     - 3.31
     - 5.89
     - met
   * - wake_tone_margin
     - at least 10 mV
     - 39.8
     - 39
     - 34.2
     - 35.6
     - met
   * - wake_2m5_margin
     - at least 10 mV
     - 31.1
     - 25
     - 17.2
     - 29.3
     - met
   * - wake_40m_margin
     - at least 10 mV
     - 38.1
     - 38.8
     - 26.7
     - 33.5
     - met
   * - wake_idle_margin
     - at least 10 mV
     - 44.6
     - 45.9
     - 29.9
     - 40
     - met
   * - flag_return
     - at least 0.9
     - 0.999
     - 0.999
     - 0.999
     - 0.999
     - met
   * - quiet_after_clear
     - at most 0.1
     - 6.43e-8
     - 3.98e-9
     - 2.33e-7
     - 6.94e-6
     - met
   * - core_start_cm1_fast
     - -25 to 25 mV
     - 1.54
     - 0.49
     - 0.924
     - 2.35
     - met
   * - core_start_cm2_fast
     - -25 to 25 mV
     - 0.927
     - -0.946
     - -1.06
     - 1.49
     - met
   * - core_start_cm3_fast
     - -25 to 25 mV
     - 2.15
     - 1.18
     - 3.24
     - 3.14
     - met
   * - core_start_cm4_fast
     - -25 to 25 mV
     - 4.35
     - 1.89
     - 6.86
     - 7.77
     - met
   * - core_start_cm1_slow
     - -25 to 25 mV
     - 1.58
     - 0.876
     - 1.1
     - 2.35
     - met
   * - core_start_cm2_slow
     - -25 to 25 mV
     - 1.06
     - 0.532
     - -0.76
     - 1.49
     - met
   * - core_start_cm3_slow
     - -25 to 25 mV
     - 2.15
     - 1.32
     - 3.65
     - 3.14
     - met
   * - core_start_cm4_slow
     - -25 to 25 mV
     - 4.39
     - 2.33
     - 7.05
     - 7.78
     - met
   * - wake_idle_cm1
     - -25 to 25 mV
     - 1.58
     - 0.577
     - 1.06
     - 2.28
     - met
   * - wake_idle_cm2
     - -25 to 25 mV
     - 1.01
     - -0.151
     - -2.42
     - 1.59
     - met
   * - wake_idle_cm3
     - -25 to 25 mV
     - 2.18
     - 1.39
     - 6.3
     - 2.95
     - met
   * - wake_idle_cm4
     - -25 to 25 mV
     - 4.49
     - 2.29
     - 10.4
     - 6.89
     - met

Drawn gyrator core
~~~~~~~~~~~~~~~~~~

``signoff run signoff/gyrator.toml`` judges the drawn core alone. The kit's DRC finds no error,
LVS matches, and the core is extracted with its capacitance only. The testbench places the
extracted core in a schematic fixture: the bias block at the corner's trim code, the biquad's other
gm cells and common-mode amplifiers, and the post-amplifier and detectors as loads. This table
gives the run of commit 0217f42.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Status
   * - node4_resonance
     - at least 100 MHz
     - 123.9
     - 125.9
     - 119
     - 115.5
     - met
   * - node4_cap
     - stretch, at most 175 fF
     - 197.5
     - 199.2
     - 222.1
     - 216.3
     - stretch, gates nothing

The resonance holds at every corner on the redrawn core. Node 4 now carries 198 to 222 fF a side,
over the plan's 175 fF, because g7's and g8's input pairs grew to six units at the reference
density (``signoff/pending``). The resonance still sits 15 % or more over its 100 MHz.

Behavioural model
~~~~~~~~~~~~~~~~~

``model/devrez.va`` is a Verilog-A model, compiled by OpenVAF, of the input network, the biquad
with each node's output conductance and capacitance, the post-amplifier, the detector with its
replica and the hysteretic comparator. It has no events. ``model/rxmodel.sp`` chains it as
``.subckt rxmodel inp inn cmp vdd vss``, with the typical fit as its defaults.

The model testbench refits every parameter at each corner from block runs at the corner's trim
code. These are the unit cell's gm and output conductance, the cells' and capacitors' own
capacitance, node 4's capacitance from the extracted core, the post-amplifier's response, the
detector's DC law and the comparator's trips. It then runs the model and the transistor biquad
at the same code.

=======================================================  =============  =============  =============
Figure                                                   tt             ss_hot         ff_hot
=======================================================  =============  =============  =============
f0, transistors and model (MHz)                          10.06, 9.95    9.63, 9.46     10.24, 10.11
Qp, transistors and model                                1.99, 1.95     1.73, 1.72     1.84, 1.81
Gain at f0, transistors and model                        1.04, 0.99     0.92, 0.88     0.97, 0.92
Unit cell gm (uS)                                        164.4          175.7          152.4
C1, C2 a side (pF)                                       10.41, 10.55   11.53, 11.74   9.43, 9.59
Node 4 capacitance a side (fF)                           195            219            214
=======================================================  =============  =============  =============

These figures come from the sign-off run of commit 0217f42. At ss_cold the model testbench's cell
runs found no operating point, so it gave no figures there (``signoff/pending``). The model's f0
sits 1.1 to 1.8 % under the transistors' and its Qp and gain at f0 up to 5 % under, because the
model leaves out the cells' excess phase. Only f0 is held to a limit, of 2 %.

The sweeps below are too long for CI. They run on the model with its parameters fitted at tt
(the trip sweep refits at each point), by ``make selectivity``, ``make trip-sweep`` and
``make delay-sweep`` on commit ad9dd4d, and were not run again after node 2's common-mode
amplifier, node 4's devices and the untrimmed bias twin changed (commits 59649c0, a81d2a8 and
5cbf128), nor after the post-amplifier went to two stages (commit 91cce1f), which changed its
response at 2.5 MHz and 40 MHz. The amplitudes are differential peaks of the source behind 1 kOhm
a pin, and the delay runs from the tone's start to the comparator's edge. The flag
follows that edge within about 0.6 ns at the slow library corner, from the flow's setup slack.

=======================================================  ====================================
Figure (model, tt)                                       Value
=======================================================  ====================================
Wake threshold at the pins, 10 MHz                       14.3 mV
Wake threshold at the pins, 2.5 MHz and 40 MHz           151 mV and 449 mV
Wake threshold at the pins, 1 MHz and 50 MHz             959 mV and 839 mV
Upper trip at node 1, 1.08 to 1.32 V, -40 to 105 C       11.7 to 15.2 mV
Lower trip at node 1, same range                         10.6 to 13.3 mV
Delay to the comparator edge, 20, 25 and 60 mV           0.70, 0.58 and 0.37 us
=======================================================  ====================================

Flag logic
~~~~~~~~~~

``rtl/wake_flag.sv`` holds the flag in SystemVerilog. It places the kit's reset latch
(sg13g2_dlhrq_1) with D tied high, GATE on the comparator and RESET_B on clr_n, because Yosys
turns a behavioural latch with a clear into a plain latch whose data and gate both follow clr_n,
a race that static timing does not check (``doc/failures/flag-latch-lowering.rst``). The stock
OpenROAD flow (platform ihp-sg13g2) places and routes it with the slow and fast libraries loaded
and a 5 % derate. Its constraints time the comparator as a 25 ns clock, the period of the 40 MHz
interferer, with the clear's recovery and removal against the gate and the set path to wake.
``make logic`` turns the flow's netlist (the latch, a tie cell and two buffers) into the SPICE
subcircuit that the receiver includes.

=======================================================  ====================  ===========
Figure                                                   Limit                 Value
=======================================================  ====================  ===========
Failed checks, logic testbench around the model          0                     0 of 15
Unknown outputs after reset, Icarus                      0                     0
Worst slack, slow library (ns)                           at least 0            0.536 (hold)
Worst slack, fast library (ns)                           at least 0            0.241 (hold)
Routing, DRC and antenna violations                      0                     0
=======================================================  ====================  ===========

The logic testbench runs the model in ngspice with the RTL in d_cosim (Icarus). It checks the flag
through a tone with the clear released after 3 us, a 0.2 us clear while the tone is on, a 2 us
clear after it ends, and a run with no input. The reset test drives clr_n low with cmp at 0, 1, x
and z, on the RTL and on the flow's netlist. At the slow library corner the recovery slack is
2.47 ns and the setup slack 14.4 ns.

Runs
----

=================================================  ============================================
Run                                                Figures
=================================================  ============================================
``signoff run signoff/devrez.toml`` in the         every row of the receiver at four corners and
fresh-clone ``.ci/run`` of commit 0217f42          the twelve supply and temperature points, the
                                                   model's fitted figures and f0, the flag logic,
                                                   its flow and testbench
``signoff run signoff/gyrator.toml`` in the same   the drawn core's rows, DRC, LVS and extraction
run
``make threshold-mc``, commit b8e4129              the post-amplifier's gain under mismatch, on
                                                   the first cut of the core and the three-stage
                                                   post-amplifier
``make selectivity``, ``make trip-sweep`` and      the model's sweeps and their curves, on the
``make delay-sweep``, commit ad9dd4d               first cut of the core
``make bandpass-plot``, commit 12310c4             the band-pass curves, on the first cut
``make crossings``, commit 3036e2c                 the crossings of the ranges
                                                   (``doc/crossings.rst``), on the first cut
``signoff sim benches/crossings.toml``, commits    the post-amplifier at the passive crossings
6a21142, 91cce1f and 21b2c35                       and the mismatch rows at ss_passive_low_hot
                                                   (``doc/crossings.rst``)
=================================================  ============================================

Both sign-off runs simulate the gyrator core as extracted from its drawn layout, with junction
areas, and every other block as schematic with estimated wire loads. The gyrator configuration's
testbench lists the drawn core alone and includes the blocks around it from their schematics.

Limitations
-----------

The rows below are not met, and each stands in ``signoff/pending`` with its reason.

* With one code a process, found at 1.2 V and 27 C, the trimmed f0 drifts by -3.49 % from its trim
  point on ss at 105 C and 1.08 V, against 2.8 %, a supply term of the bias core. f0 itself stays
  within 9.5 to 10.5 MHz at every point.
* At ss_cold the model testbench's cell runs find no operating point, so model_f0 has no value
  there, and the planted capacitor fault of the model cannot be judged.
* The two-stage post-amplifier's gain lies within 26 dB and 0.5 dB at the four corners and the
  twelve supply and temperature points, but not at the crossings of the passives against the
  transistors: 25.4 dB at ss with low-resistance passives, 105 C, 1.08 V, and 26.8 dB at ff with
  high-resistance passives, 105 C, 1.32 V (postamp testbench, ``doc/crossings.rst``).
* The noise stretch goal of 120 uVrms is missed at every corner but ss_cold (124 to 167 uVrms).
* Node 4 carries 198 to 222 fF a side against the plan's 175 fF.
* The start-up calibration and the adjacent-channel notch are not built.
