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

The band-pass response from in3 to node 1 at the trimmed code, at the three sign-off corners
(``make bandpass-plot``, extracted gyrator core, schematic elsewhere).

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
high ends, 1.08 V, -40 C) and ff_hot (fast devices, rppd and MIM at their low ends, 1.32 V,
105 C). Every figure below comes from the sign-off run named in `Runs`_, with the gyrator core
extracted from its drawn layout (capacitance only) and every other block as schematic, unless the
source column says otherwise. Mismatch rows use eight fixed-seed samples.

Receiver
~~~~~~~~

Every row of this table is the specification's, judged by ``signoff run signoff/devrez.toml``.

=======================================================  ====================  ===========  ===========  ===========
Figure                                                   Limit                 tt           ss_cold      ff_hot
=======================================================  ====================  ===========  ===========  ===========
f0 after trim (MHz)                                      9.5 to 10.5           9.86         9.98         9.89
Trim code in use                                         one per corner        8            14           3
f0 at the mid-scale code, untrimmed (MHz)                reported              9.86         7.85         11.75
Qp                                                       1.7 to 2.3            1.95         2.00         1.73
f0 shift with 100 fF on each side of node 4 (%)          at most 2             0.004        0.003        0.010
THD at node 1, 60 mV peak at 10 MHz (dB)                 at most -40           -58.1        -54.7        -65.0
THD, stretch goal (dB)                                   at most -46           -58.1        -54.7        -65.0
Noise at node 1, 5 to 20 MHz, from .noise (uVrms)        stretch, 120          134          113          151
Wake delay, 25 mV tone (us)                              at most 2             0.56         0.68         0.60
Wake delay, eight mismatch samples (us)                  at most 2             0.53 to 0.61 0.62 to 0.78 0.56 to 0.66
Flag with 60 mV at 2.5 MHz (share of vdd)                at most 0.1           6e-8         4e-9         7e-6
Flag with 60 mV at 2.5 MHz, mismatch (share of vdd)      at most 0.1           under 8e-8   under 5e-9   under 9e-6
Flag with 60 mV at 40 MHz (share of vdd)                 at most 0.1           6e-8         4e-9         7e-6
Flag with no input (share of vdd)                        at most 0.1           6e-8         4e-9         7e-6
Flag with no input, mismatch (share of vdd)              at most 0.1           under 8e-8
Supply current, idle (mA)                                at most 2.2           1.87
Least common-mode phase margin, nodes 1 to 4 (deg)       at least 45           57.8         53.1         70.7
Bias current after slow and fast supply ramps (uA)       at least 2            16.9         11.1         26.7
Model f0 against the transistors' (%)                    at most 2             0.05         0.08         0.05
=======================================================  ====================  ===========  ===========  ===========

The THD, noise and f0 rows measure the biquad from in3 to node 1. The wake rows run the whole
receiver on transistors from a supply ramp, with the flag logic's gate-level netlist and an
sg13g2_inv_1 load on wake, and the threshold untrimmed. A flag figure is the highest level of wake
over the 5 us window as a share of the supply, so a figure near zero means the flag stayed low.

The project adds rows of its own, from the same run:

=======================================================  ====================  ===========  ===========  ===========
Figure                                                   Limit                 tt           ss_cold      ff_hot
=======================================================  ====================  ===========  ===========  ===========
Node common modes against vcm, nodes 1 to 4 (mV)         within 25             0.0 to 2.5   0.2 to 5.1   -1.6 to 2.1
Gain from in3 to node 1 at f0                            0.85 to 1.15          1.04         1.05         0.94
Largest trim step (%)                                    under 4               3.88         3.94         3.81
Least trim step, f0 rising with the code (%)             at least 0.5          3.70         3.74         3.54
Drift of the trimmed f0 from the trim point (%)          within 2.8            0.00         -1.27        -2.59
Upper trip at node 1, the wake threshold (mV)            at most 17.4          12.95        12.49        14.75
Lower trip at node 1 (mV)                                at least 8.8          11.48        11.16        12.97
Lower trip over the 2.5 MHz interferer (dB)              at least 1            6.52         4.82         9.13
Detector over replica, 25 mV tone (mV)                   at least 10           46.2         42.7         25.8
Replica over detector, 2.5 MHz (mV)                      at least 10           30.7         28.2         30.1
Replica over detector, 40 MHz (mV)                       at least 10           42.7         43.2         37.9
Replica over detector, no input (mV)                     at least 10           44.1         45.5         39.3
Flag back after a 0.2 us clear during the tone           at least 0.9          0.999        0.999        0.999
Flag after the tone ends and a 2 us clear                at most 0.1           6e-8         4e-9         7e-6
=======================================================  ====================  ===========  ===========  ===========

Drawn gyrator core
~~~~~~~~~~~~~~~~~~

``signoff run signoff/gyrator.toml`` judges the drawn core alone. The kit's DRC finds no error,
LVS matches, and the core is extracted with its capacitance only. The testbench places the
extracted core in a schematic fixture: the bias block at the corner's trim code, the biquad's other
gm cells and common-mode amplifiers, and the post-amplifier and detectors as loads. This table
also gives ss_hot (slow devices, rppd and MIM at their high ends, 1.08 V, 105 C).

=======================================================  ====================  ===========  ===========  ===========  ===========
Figure                                                   Limit                 tt           ss_cold      ss_hot       ff_hot
=======================================================  ====================  ===========  ===========  ===========  ===========
Node 4 resonance (MHz)                                   at least 100          133.4        140.5        76.1         118.7
Node 4 capacitance a side (fF)                           stretch, 175          127          124          173          144
=======================================================  ====================  ===========  ===========  ===========  ===========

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
``signoff run signoff/devrez.toml``, commit        every row of the receiver, the model's f0 and
243f888, 2026-12-24                                fits, the flag logic, its flow and testbench
wake_tone and wake_2m5 at ss_cold, sample 8,       that sample's wake delay and 2.5 MHz flag
from the sign-off's decks with commit 4323af9
``signoff run signoff/gyrator.toml``, commit       the drawn core's rows, DRC, LVS and extraction
d1d19b4, SIGNOFF OPEN
``make selectivity``, ``make trip-sweep`` and      the model's sweeps and their curves
``make delay-sweep``, commit ad9dd4d
``make bandpass-plot``, commit 12310c4             the band-pass curves
``make crossings``, commits ab90660 and 243f888    the crossings of the ranges (``doc/crossings.rst``)
=================================================  ============================================

The receiver's sign-off run of commit 243f888 met every row but the two mismatch rows at the ends
of the range, where sample 8 at ss_cold found no operating point at code 14 in its trim search
and gave no value. Commit 4323af9 starts the wake testbenches from the bias cores' running
state, and that sample then meets both rows (0.69 us, 4e-9 of the supply). Both sign-off runs
simulate the gyrator core as extracted from its drawn layout and every other block as schematic,
with junction areas and estimated wire loads. The sign-off labels these figures as schematic,
because the blocks around the core have no layout.

Limitations
-----------

The rows below are not met, and each stands in ``signoff/pending`` with its reason.

* The noise stretch goal of 120 uVrms is missed at tt and ff_hot.
* At the crossings of the ranges, outside the sign-off corners, the trimmed f0 misses by 0.07 MHz
  (ss, -40 C, 1.32 V) and 0.15 MHz (ff, 105 C, 1.08 V), and Qp falls to 1.63 and 1.66 where the
  gm cell's gain falls to 22 and 42.
* The post-amplifier's gain spans 25.83 to 26.45 dB over eight mismatch samples at tt, a sigma
  of 0.25 dB, inside 26 dB within 0.5 dB (``make threshold-mc``, commit b8e4129, schematic).
* The node 4 resonance of the extracted core misses at ss_hot (76.1 MHz against at least
  100 MHz), although it is met at tt, ss_cold and ff_hot.
