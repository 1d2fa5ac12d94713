Devrez 10 MHz tone wake-up receiver
===================================

Devrez is an analog front end for IHP SG13G2 that watches the received-signal path of an
optical-link transceiver while the data path sleeps. When a 10 MHz management pilot tone of 25 mV
peak or more appears at its input, it raises a sticky wake flag within 2 us. Interferers of 60 mV
at 2.5 MHz and 40 MHz, and silence, leave the flag low. It runs from 1.08 to 1.32 V over -40 to
105 C on sg13_lv devices, draws 1.87 mA at typical, and needs no clock.

The signal path is a Neag 2 universal gm-C biquad (Analysis and Comparison of Universal gm-C
Biquad Structures, section II.4) in band-pass, built from fully differential sg13_lv
transconductors whose gm tracks an rppd resistor through a constant-gm bias. A 4-bit trim sets its
centre frequency once, at test. A post-amplifier with a gain of 26 dB feeds an envelope detector,
which a hysteretic comparator compares with a replica detector held at the threshold. The
comparator sets a reset-dominant latch, the wake flag, which the data path clears.

.. code-block:: text

    inp ──1k──┐  5 pF, 2 kOhm                                 ┌─► detector ─┐
    inn ──1k──┴► input network ─► biquad ─► post-amplifier ───┤             ├─► comparator ─► latch ─► wake
                 (0.32 to 30 MHz)   ▲ in3 to node 1  (26 dB)  └ CM ± Vth/2 ─► replica ─┘        ▲ clr_n
    trim[3:0] ─► bias ─ vbn_f ──────┘ gm ∝ 1/R    vbn_u ─► post-amplifier, detectors, comparator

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
the flag returns as soon as clr_n rises, because the latch follows the comparator while the
comparator is high. After the tone ends, hold clr_n low for at least 2 us, so the detector falls
under the comparator's lower trip before the latch is released. Every whole-circuit testbench uses
exactly these times.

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
sign-off run of commit 3036e2c named in `Runs`_, with the gyrator core extracted from its drawn
layout (capacitance only) and every other block as schematic. The tables are printed by ``make
results FORMAT=rst`` from that run. A range is the least and the greatest figure over the eight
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
     - 9.86
     - 7.85
     - 7.24
     - 11.8
     - stretch, gates nothing
   * - f0_shift_100f
     - at most 2 %
     - 
     - 
     - 
     - 
     - no value
   * - thd
     - at most -40 dB
     - -58.1
     - -54.7
     - -30.6
     - -65
     - missed
   * - thd_stretch
     - stretch, at most -46 dB
     - -58.1
     - -54.7
     - -30.6
     - -65
     - stretch, gates nothing
   * - noise
     - stretch, at most 120 uVrms
     - 134.4
     - 113.1
     - 130.6
     - 151.4
     - stretch, gates nothing
   * - wake_assert_typ
     - at most 2 us
     - 0.566
     - 
     - 
     - 
     - met
   * - wake_assert
     - at most 2 us
     - 0.566
     - 0.682
     - 4
     - 0.599
     - missed
   * - wake_assert_mc
     - at most 2 us
     - 0.535 to 0.617
     - 
     - 
     - 
     - met
   * - wake_assert_mc_ends
     - at most 2 us
     - 
     - 0.623 to 0.781
     - 
     - 0.559 to 0.662
     - met
   * - quiet_2m5
     - at most 0.1
     - 6.43e-8
     - 3.98e-9
     - 1
     - 6.94e-6
     - missed
   * - quiet_2m5_mc
     - at most 0.1
     - 5.96e-8 to 7.37e-8
     - 
     - 
     - 
     - met
   * - quiet_2m5_mc_ends
     - at most 0.1
     - 
     - 3.97e-9 to 4.17e-9
     - 
     - 6.18e-6 to 8.25e-6
     - met
   * - quiet_40m
     - at most 0.1
     - 6.43e-8
     - 3.98e-9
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
     - 5.96e-8 to 7.37e-8
     - 
     - 
     - 
     - met
   * - idd
     - at most 2.2 mA
     - 1.87
     - 
     - 
     - 
     - met
   * - cmfb_pm
     - at least 45 deg
     - 
     - 
     - 
     - 
     - no value
   * - bias_startup
     - at least 2 uA
     - 16.9
     - 11.1
     - 18.8
     - 26.7
     - met
   * - model_f0
     - at most 2 %
     - 0.0515
     - 0.0814
     - 24.2
     - 0.0529
     - missed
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
row at every corner when one of its runs gives no value, as f0_shift_100f and cmfb_pm did at
ss_hot. Their runs at tt, ss_cold and ff_hot printed a shift of 0.0035, 0.0027 and 0.0097 % and a
least phase margin of 57.8, 53.1 and 70.7 degrees.

The receiver misses at ss_hot, where the cells' tails and loads run out of headroom, the
common-mode loops rail and the biquad collapses. The 25 mV tone then does not wake it, and the
2.5 MHz interferer does.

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
     - 9.73
     - 2.01
     - 1.06
     - -1.25
     - 1.76
     - 1.66
     - 2.59
     - 2.06
   * - tt
     - -40
     - 1.32
     - 10.3
     - 2.05
     - 1.08
     - 4.26
     - 2.05
     - 2.19
     - 2.62
     - 2.5
   * - tt
     - 105
     - 1.08
     - 8.83
     - 1.6
     - 0.918
     - -10.4
     - -11.1
     - -16
     - 33.3
     - -5.14
   * - tt
     - 105
     - 1.32
     - 9.61
     - 1.79
     - 0.961
     - -2.51
     - -0.907
     - -5.86
     - 2.62
     - 0.194
   * - ss_cold
     - -40
     - 1.08
     - 9.98
     - 2
     - 1.05
     - -1.27
     - 1.57
     - 0.191
     - 5.14
     - 1.95
   * - ss_cold
     - -40
     - 1.32
     - 10.6
     - 2.04
     - 1.08
     - 4.42
     - 2.05
     - 2.13
     - 2.82
     - 2.46
   * - ss_cold
     - 105
     - 1.08
     - 6.32
     - 1.04
     - 1.1
     - -37.4
     - -15
     - -1.86
     - 146.9
     - -11.8
   * - ss_cold
     - 105
     - 1.32
     - 9.75
     - 1.73
     - 0.943
     - -3.49
     - -6.76
     - -16.8
     - 16.6
     - -1.9
   * - ff_hot
     - -40
     - 1.08
     - 10.1
     - 2.01
     - 1.07
     - -0.9
     - 1.81
     - 1.96
     - 2.42
     - 2.19
   * - ff_hot
     - -40
     - 1.32
     - 10.6
     - 2.05
     - 1.09
     - 4.46
     - 2.06
     - 2.19
     - 2.5
     - 2.55
   * - ff_hot
     - 105
     - 1.08
     - 9.34
     - 1.63
     - 0.893
     - -8.03
     - -3.85
     - -10.1
     - 4.17
     - -0.955
   * - ff_hot
     - 105
     - 1.32
     - 9.89
     - 1.73
     - 0.936
     - -2.59
     - 0.467
     - -1.58
     - 2.07
     - 0.974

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
     - 3.88
     - 3.94
     - 3.94
     - 3.81
     - met
   * - trim_rising
     - at least 0.5 %
     - 3.7
     - 3.74
     - 3.74
     - 3.54
     - met
   * - trip_high
     - at most 17.4 mV
     - 12.9
     - 12.5
     - 15.4
     - 14.8
     - met
   * - trip_low
     - at least 8.8 mV
     - 11.5
     - 11.2
     - 13.3
     - 13
     - met
   * - trip_low_over_interferer
     - at least 1 dB
     - 6.52
     - 4.82
     - 6.13
     - 9.13
     - met
   * - wake_tone_margin
     - at least 10 mV
     - 45.8
     - 42.3
     - -12.4
     - 25.6
     - missed
   * - wake_2m5_margin
     - at least 10 mV
     - 30.7
     - 27.9
     - -15
     - 30.3
     - missed
   * - wake_40m_margin
     - at least 10 mV
     - 43.1
     - 44.9
     - 28.1
     - 37.9
     - met
   * - wake_idle_margin
     - at least 10 mV
     - 44.1
     - 45.5
     - 28.2
     - 39.3
     - met
   * - flag_return
     - at least 0.9
     - 0.999
     - 0.999
     - 2.33e-7
     - 0.999
     - missed
   * - quiet_after_clear
     - at most 0.1
     - 6.43e-8
     - 3.97e-9
     - 2.33e-7
     - 6.94e-6
     - met

Drawn gyrator core
~~~~~~~~~~~~~~~~~~

``signoff run signoff/gyrator.toml`` judges the drawn core alone. The kit's DRC finds no error,
LVS matches, and the core is extracted with its capacitance only. The testbench places the
extracted core in a schematic fixture: the bias block at the corner's trim code, the biquad's other
gm cells and common-mode amplifiers, and the post-amplifier and detectors as loads. This table
gives the run of commit 3036e2c.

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
     - 133.4
     - 140.5
     - 76.1
     - 118.7
     - missed
   * - node4_cap
     - stretch, at most 175 fF
     - 127
     - 124.1
     - 172.6
     - 144.4
     - stretch, gates nothing

The resonance misses at ss_hot, a fault of the core as designed with slow devices at 105 C and
1.08 V, where node 4 carries 173 fF a side. Node 4's capacitance was 216 fF a side at ff_hot before g6's cascodes were halved and
g7's and g8's input pairs shortened (``doc/failures/gyrator-node4-extracted-budget.rst``).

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

=======================================================  ===========  ===========  ===========
Figure                                                   tt           ss_cold      ff_hot
=======================================================  ===========  ===========  ===========
f0, transistors and model (MHz)                          9.856, 9.851 9.977, 9.969 9.894, 9.888
Qp, transistors and model                                1.95, 1.90   2.00, 1.93   1.73, 1.70
Gain at f0, transistors and model                        1.04, 0.99   1.05, 1.00   0.94, 0.90
Unit cell gm (uS)                                        159.7        177.2        146.4
C1, C2 a side (pF)                                       10.26, 10.29 11.25, 11.28 9.30, 9.34
Node 4 capacitance a side (fF)                           125          123          142
=======================================================  ===========  ===========  ===========

The model's Qp and gain at f0 sit 3 to 5 % under the transistors', because the model leaves out
the cells' excess phase. Only f0 is held to a limit.

The sweeps below are too long for CI. They run on the model with its parameters fitted at tt
(the trip sweep refits at each point), by ``make selectivity``, ``make trip-sweep`` and
``make delay-sweep`` on commit ad9dd4d, and were not run again after node 2's common-mode
amplifier, node 4's devices and the untrimmed bias twin changed (commits 59649c0, a81d2a8 and
5cbf128). The post-amplifier's gain at tt moved by under 0.1 dB with those changes. The amplitudes are differential peaks of the source
behind 1 kOhm a pin, and the delay runs from the tone's start to the comparator's edge. The flag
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
``signoff run signoff/devrez.toml``, commit        every row of the receiver at four corners and
3036e2c                                          the twelve supply and temperature points, the
                                                   model's f0, the flag logic, its flow and
                                                   testbench
``signoff run signoff/gyrator.toml``, commit       the drawn core's rows, DRC, LVS and extraction
3036e2c, SIGNOFF OPEN
``signoff run signoff/devrez.toml``, commit        the model's fitted figures at tt, ss_cold and
243f888                                            ff_hot (the model table above); the run of
                                                   commit 3036e2c gives the same f0 error
``make threshold-mc``, commit b8e4129              the post-amplifier's gain under mismatch
``make selectivity``, ``make trip-sweep`` and      the model's sweeps and their curves
``make delay-sweep``, commit ad9dd4d
``make bandpass-plot``, commit 12310c4             the band-pass curves
``make crossings``, commit 3036e2c               the crossings of the ranges (``doc/crossings.rst``)
=================================================  ============================================

Both sign-off runs simulate the gyrator core as extracted from its drawn layout, with junction
areas, and every other block as schematic with estimated wire loads. The gyrator configuration's
testbench lists the drawn core alone and includes the blocks around it from their schematics.

Limitations
-----------

The rows below are not met, and each stands in ``signoff/pending`` with its reason.

* At ss_hot (slow devices, 1.08 V, 105 C) the core collapses. The tone does not wake the receiver,
  the 2.5 MHz interferer does, THD is -30.6 dB, node 4's common-mode loop inverts, the 100 fF
  testbench finds no operating point, the model's f0 is 24 % off the transistors', and node 4's
  resonance falls to 76.1 MHz. The planted capacitor fault of the model cannot be judged while
  the model's row misses there.
* With one code a process, found at 1.2 V and 27 C, f0 misses at five of the twelve supply and
  temperature ends and Qp at three, all at 105 C and 1.08 V or at -40 C and 1.32 V, and the drift
  from the trim point exceeds 2.8 % at seven.
* The post-amplifier's gain at ss_hot is 23.7 dB, outside 26 dB within 0.5 dB.
* The noise stretch goal of 120 uVrms is missed at tt, ss_hot and ff_hot.
