# Devrez

Devrez is a 10 MHz tone wake-up receiver front end for IHP SG13G2. It taps the received-signal
path of an optical-link transceiver while the data path sleeps, and raises a sticky wake flag when
the 10 MHz management pilot tone appears. It runs from 1.08 to 1.32 V over -40 to 105 C on sg13_lv
devices, with no clock.

The core is the Neag 2 universal gm-C biquad (Analysis and Comparison of Universal gm-C Biquad
Structures, section II.4), built from fully differential sg13_lv transconductors. Each node's
common mode is held by an amplifier of its own with a proportional and an integrating path. The
gyrator (g6 and g7 with C3) resonates out the capacitance of node 4, the only node without a
capacitor. A two-stage post-amplifier with rppd loads, an envelope detector compared with a replica
detector, and a hysteretic comparator set a reset-dominant flag latch.

```
 inp ──1k──┐  5 pF, 2 kOhm                                 ┌─► detector ─┐
 inn ──1k──┴► input network ─► biquad ─► post-amplifier ───┤             ├─► comparator ─► latch ─► wake
              (0.32 to 30 MHz)   ▲ in3 to node 1  (26 dB)  └ CM ± Vth/2 ─► replica ─┘        ▲ clr_n
 trim[3:0] ─► bias ─ vbn_f ──────┘ gm ∝ 1/R    vbp_u, vbn_u ─► post-amplifier, detectors, comparator
```

## Results

The tables are printed by `make results` (`doc/results.tcl`) from the runs `signoff run
signoff/devrez.toml` and `signoff run signoff/gyrator.toml` in the fresh-clone `.ci/run` of commit
0217f42, and pasted here. Every block is simulated from its schematic, except the gyrator core,
which is extracted from its drawn layout (capacitance only). A range is the least and the greatest
figure over the mismatch samples (eight fixed seeds) or the supply and temperature points of a
corner. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 105 C)
and ff_hot (ff, 1.32 V, 105 C), with rppd and MIM at their slow end at ss and their fast end at ff.
Every row that is missed stands in `signoff/pending` with its reason.

The specification's rows of the whole receiver:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| f0_untrimmed | reported MHz | 9.69 | 7.8 | 7.82 | 12.3 | stretch, gates nothing |
| f0_shift_100f | at most 2 % | 0.00229 | 0.00217 | 0.0078 | 0.00469 | met |
| thd | at most -40 dB | -54.3 | -50.2 | -63.6 | -61.3 | met |
| thd_stretch | stretch, at most -46 dB | -54.3 | -50.2 | -63.6 | -61.3 | stretch, gates nothing |
| noise | stretch, at most 120 uVrms | 146.1 | 123.9 | 151 | 166.9 | stretch, gates nothing |
| wake_assert_typ | at most 2 us | 0.617 |  |  |  | met |
| wake_assert | at most 2 us | 0.617 | 0.726 | 0.752 | 0.534 | met |
| wake_assert_mc | at most 2 us | 0.594 to 0.64 |  |  |  | met |
| wake_assert_mc_ends | at most 2 us |  | 0.685 to 0.759 |  | 0.524 to 0.56 | met |
| quiet_2m5 | at most 0.1 | 6.43e-8 | 4e-9 | 2.33e-7 | 6.94e-6 | met |
| quiet_2m5_mc | at most 0.1 | 5.39e-8 to 7.44e-8 |  |  |  | met |
| quiet_2m5_mc_ends | at most 0.1 |  | 3.85e-9 to 4.35e-9 |  | 5.57e-6 to 8.06e-6 | met |
| quiet_40m | at most 0.1 | 6.43e-8 | 3.99e-9 | 2.33e-7 | 6.94e-6 | met |
| quiet_idle | at most 0.1 | 6.43e-8 | 3.98e-9 | 2.33e-7 | 6.94e-6 | met |
| quiet_idle_mc | at most 0.1 | 5.39e-8 to 7.44e-8 |  |  |  | met |
| idd | at most 2.2 mA | 1.73 |  |  |  | met |
| cmfb_pm | at least 45 deg | 45.7 | 48.1 | 61.8 | 46 | met |
| bias_startup | at least 2 uA | 5.71 | 4.25 | 5.96 | 8.3 | met |
| model_f0 | at most 2 % |  |  |  |  | no value |
| logic_bench | at most 0 | 0 |  |  |  | met |
| logic_reset | at most 0 | 0 |  |  |  | met |
| flow_slack_slow | at least 0 ns | 0.536 |  |  |  | met |
| flow_slack_fast | at least 0 ns | 0.241 |  |  |  | met |
| flow_violations | at most 0 | 0 |  |  |  | met |

The sign-off voids a row at every corner when one of its runs gives no value. model_f0 lost
ss_cold, where the model testbench's cell runs found no operating point (`signoff/pending`).

f0, Qp and the project's trim rows run at the four supply and temperature ends of each process,
with the code found at 1.2 V and 27 C on that process (ss_hot has ss_cold's process and passives):

| Corner | Temperature (C) | Supply (V) | f0 (9.5 to 10.5 MHz) | qp (1.7 to 2.3) | gain_f0 (0.85 to 1.15) | trim_drift (-2.8 to 2.8 %) | node1_cm (-25 to 25 mV) | node2_cm (-25 to 25 mV) | node3_cm (-25 to 25 mV) | node4_cm (-25 to 25 mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.08 | 9.9 | 2 | 1.04 | -1.61 | 1.07 | 0.729 | 1.5 | 2.75 |
| tt | -40 | 1.32 | 10.1 | 2.05 | 1.06 | 0.475 | 1.27 | 1.03 | 1.58 | 2.66 |
| tt | 105 | 1.08 | 9.92 | 1.81 | 0.953 | -1.39 | 1.4 | -0.367 | 3.65 | 8.54 |
| tt | 105 | 1.32 | 10.2 | 1.94 | 1.01 | 1.25 | 2.2 | 1.28 | 3.05 | 7.42 |
| ss_cold | -40 | 1.08 | 9.81 | 1.98 | 1.03 | -1.7 | 0.939 | 0.477 | 1.49 | 2.79 |
| ss_cold | -40 | 1.32 | 10.1 | 2.04 | 1.05 | 0.772 | 1.29 | 0.963 | 1.68 | 2.83 |
| ss_cold | 105 | 1.08 | 9.63 | 1.73 | 0.919 | -3.49 | 1.14 | -2.74 | 6.82 | 10.7 |
| ss_cold | 105 | 1.32 | 9.99 | 1.94 | 1.01 | 0.0822 | 2.05 | 0.785 | 3.1 | 7.76 |
| ff_hot | -40 | 1.08 | 9.72 | 2.02 | 1.05 | -2.67 | 1.13 | 0.895 | 1.45 | 2.55 |
| ff_hot | -40 | 1.32 | 9.89 | 2.05 | 1.07 | -0.964 | 1.2 | 1.04 | 1.43 | 2.36 |
| ff_hot | 105 | 1.08 | 10 | 1.79 | 0.946 | 0.535 | 1.53 | 0.464 | 2.69 | 7.34 |
| ff_hot | 105 | 1.32 | 10.2 | 1.84 | 0.969 | 2.62 | 2.28 | 1.59 | 2.95 | 6.9 |

The project's own rows, with the core's start-up from supply ramps of 100 ns and 100 us and the
node common modes at the end of wake_idle's clear:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| trim_step | at most 4 % | 3.87 | 3.94 | 3.94 | 3.82 | met |
| trim_rising | at least 0.5 % | 3.79 | 3.81 | 3.81 | 3.77 | met |
| trip_high | at most 17.4 mV | 13.9 | 12.8 | 12.2 | 14 | met |
| trip_low | at least 8.8 mV | 12.3 | 11.5 | 10.5 | 12.3 | met |
| trip_low_over_interferer | at least 1 dB | 5.28 | 4.14 | 3.31 | 5.89 | met |
| wake_tone_margin | at least 10 mV | 39.8 | 39 | 34.2 | 35.6 | met |
| wake_2m5_margin | at least 10 mV | 31.1 | 25 | 17.2 | 29.3 | met |
| wake_40m_margin | at least 10 mV | 38.1 | 38.8 | 26.7 | 33.5 | met |
| wake_idle_margin | at least 10 mV | 44.6 | 45.9 | 29.9 | 40 | met |
| flag_return | at least 0.9 | 0.999 | 0.999 | 0.999 | 0.999 | met |
| quiet_after_clear | at most 0.1 | 6.43e-8 | 3.98e-9 | 2.33e-7 | 6.94e-6 | met |
| core_start_cm1_fast | -25 to 25 mV | 1.54 | 0.49 | 0.924 | 2.35 | met |
| core_start_cm2_fast | -25 to 25 mV | 0.927 | -0.946 | -1.06 | 1.49 | met |
| core_start_cm3_fast | -25 to 25 mV | 2.15 | 1.18 | 3.24 | 3.14 | met |
| core_start_cm4_fast | -25 to 25 mV | 4.35 | 1.89 | 6.86 | 7.77 | met |
| core_start_cm1_slow | -25 to 25 mV | 1.58 | 0.876 | 1.1 | 2.35 | met |
| core_start_cm2_slow | -25 to 25 mV | 1.06 | 0.532 | -0.76 | 1.49 | met |
| core_start_cm3_slow | -25 to 25 mV | 2.15 | 1.32 | 3.65 | 3.14 | met |
| core_start_cm4_slow | -25 to 25 mV | 4.39 | 2.33 | 7.05 | 7.78 | met |
| wake_idle_cm1 | -25 to 25 mV | 1.58 | 0.577 | 1.06 | 2.28 | met |
| wake_idle_cm2 | -25 to 25 mV | 1.01 | -0.151 | -2.42 | 1.59 | met |
| wake_idle_cm3 | -25 to 25 mV | 2.18 | 1.39 | 6.3 | 2.95 | met |
| wake_idle_cm4 | -25 to 25 mV | 4.49 | 2.29 | 10.4 | 6.89 | met |

The drawn gyrator core in its schematic fixture (DRC clean, LVS matched):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| node4_resonance | at least 100 MHz | 123.9 | 125.9 | 119 | 115.5 | met |
| node4_cap | stretch, at most 175 fF | 197.5 | 199.2 | 222.1 | 216.3 | stretch, gates nothing |

The core was redesigned for the whole range (the porting note and `doc/headroom.rst`), and the
post-amplifier has two cascoded stages. Every row of both configurations is met at the four
corners and the twelve points except trim_drift at ss, 105 C and 1.08 V (-3.49 % against 2.8 %),
a supply term of the bias core, and model_f0, which lost its run at ss_cold. `doc/datasheet.rst`
carries the model's sweeps and the curves, and `doc/crossings.rst` the crossings of the ranges,
which were last run as a whole on the first cut of the core; the post-amplifier's passive
crossings and the mismatch rows at ss with low-resistance passives, 105 C and 1.08 V were run on
the two-stage post-amplifier.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential receive tap, AC-coupled on chip, any common mode, from about 1 kOhm a pin |
| trim3 to trim0 | input | f0 trim code, CMOS levels on vdd. Code 8 is mid-scale, and a higher code raises f0 |
| clr_n | input | clears the wake flag while low, active low |
| wake | output | sticky wake flag, CMOS, from the flag logic's gate-level netlist (an sg13g2_dlhrq_1 reset latch) |

## Operation

After power-up, you must hold clr_n low for at least 3 us after the supply is valid, so the bias
and the coupling networks settle. While clr_n is low, switches also hold the input coupling at its
bias. At typical the flag then rises within 0.6 us of a 25 mV tone at 10 MHz, and stays high while
clr_n is high. If you clear the flag while the tone is still present, it returns after clr_n rises.
While clr_n is low the switches that hold the input coupling at its bias also cut the tone off, so
after a long clear the detector has fallen and the flag returns as it does for a new tone, within
its wake delay. After the tone ends, hold clr_n low for at least 2 us, so the detector falls below
the comparator's lower trip before the latch is released. The whole-circuit testbenches use exactly
these times.

The trim code is found once, at 1.2 V and 27 C. The procedure keeps the code whose band-pass
centre at node 1 against in3 lies nearest 10 MHz. Because f0 rises with the code, it bisects on the
sign of the response's phase at 10 MHz (three or four codes, one AC point each) and sweeps only the
two codes that bracket 10 MHz. The testbenches run the same procedure (`benches/trim.tcl`) in the
ngspice session that then measures the corner, so a mismatch sample keeps its draw. The steps
testbench sweeps all 16 codes and prints the largest and the least step.

## Tools

The project needs:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is in `signoff/pending` |
| ngspice 45 | every simulation, with the kit's compiled models |
| Tcl 8.6 with tcltest | the testbench runner, the trim procedure, the sizing script and their tests |
| Magic 8.3 | draws the gyrator core from the kit's device generators |
| OpenVAF | compiles the Verilog-A model (`model/devrez.va`) for ngspice |
| Icarus Verilog 13 | the flag logic's reset test, and the logic in ngspice's d_cosim in the logic testbench |
| OpenROAD flow scripts (`$FLOW_HOME`) with Yosys and OpenROAD | take the flag logic through the stock flow on the platform ihp-sg13g2 |
| gnuplot (Debian's gnuplot-nox) | the datasheet's curves, installed by the plot targets; CI does not use it |
| KLayout 0.30 Python module (`$PYTHON_EXE`) | the project's own LU.b and wide-metal measure, and the layout plot |
| IHP SG13G2 PDK under `$PDK_ROOT` | sg13_lv devices, rppd, rhigh, cap_cmim, the standard cells and the rule decks |

## Commands

On a fresh machine, two commands do all the set-up and the work. `make sim` draws the gyrator
core and builds the flag logic where they are missing, then runs the four whole-receiver
testbenches side by side at typical, without mismatch samples, and prints each result as it lands
(about three minutes on 8 cores). `make test` runs the unit tests, draws the gyrator core and then
runs `signoff run` on every configuration in `signoff/`.

| Command | What it runs |
|---|---|
| `make sim` | wake_tone, wake_2m5, wake_40m and wake_idle at typical (`CORNER=ss_cold` for another) |
| `make sim-mc` | the same testbenches with their mismatch samples, about 15 minutes on 8 cores |
| `make test` | the sizing, testbench, threshold, rule-measure, model, logic and flow tests, then the core's layout, the flag logic's flow and the sign-off |
| `make layout` | draws the gyrator core into `build/layout/`, measures LU.b and the wide-metal spacing, plots it |
| `make plots` | renews `doc/gyrator.png` from the drawn core |
| `make blocks` | the block testbenches: gm cell, post-amplifier, detector, comparator, bias trim, porting |
| `make threshold-mc` | the threshold testbench with eight mismatch samples at typical, which prints each figure's sigma |
| `make crossings` | the block testbenches at the passives against the transistors and at ff, -40 C, 1.32 V, wake_tone and wake_2m5 at the hot, low-supply and cold, high-supply ends of each process and at the passive crossings, and wake_tone with eight mismatch samples at ss with low-resistance passives, 105 C, 1.08 V (`doc/crossings.rst`) |
| `make results` | the tables of results from the last sign-off runs under `build/signoff/`, for this page (`FORMAT=rst` for the datasheet) |
| `make sizing` | the Neag 2 sizing table of the receiver |
| `make logic` | runs the flag logic through the stock flow into `build/logic/` and writes its gate-level subcircuit, which the receiver includes |
| `make selectivity` | the model's wake threshold against tone frequency, 1 to 50 MHz, at typical |
| `make trip-sweep` | the model's trip levels over supply and temperature, refitted at each point |
| `make delay-sweep` | the model's wake delay against tone amplitude, 20 to 60 mV |
| `make model-plots`, `make bandpass-plot` | the datasheet's curves from the sweeps, and the band-pass response at the three corners |

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: bias, gmcell, cmamp, gyrator, biquad, postamp, detector, comparator, wakerx |
| `model/` | the Verilog-A model of the receiver and its SPICE wrapper |
| `rtl/`, `flow/` | the flag logic in SystemVerilog, its stock-flow configuration, constraints and report readers, and the script that turns its netlist into SPICE |
| `layout/` | the gyrator core's layout script, the project's own kit-rule measure and the plot script |
| `benches/` | ngspice testbenches, the Tcl testbench runner, the trim procedure, the running state of the receiver's nodes and the crossings' corners |
| `sizing/` | the Neag 2 sizing script |
| `signoff/` | the two sign-off configurations, the specification's limits and the pending list |
| `tests/` | tcltest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, the porting note, the drawn core, the crossings, the testbench speed note, the results and plot scripts and one note for each design failure |

## Open work

`signoff/pending` is the complete list. The trimmed f0 drifts by -3.49 % at ss, 105 C, 1.08 V, a
supply term of the bias core (three recorded attempts in `doc/failures/bias-core-supply-term.rst`).
At ss_cold the model testbench's cell runs find no operating point. Node 4 carries more than the
plan's 175 fF a side, the post-amplifier's gain misses 26 dB within 0.5 dB at the crossings of
the passives against the transistors (25.4 to 26.8 dB, four recorded attempts in
`doc/failures/postamp-gain-passive-crossing.rst`), and the noise stretch goal is missed. The wake testbenches
still start from the supply ramp, and the start from an operating point was not tried again on the
redesigned core. The device headroom table (`doc/headroom.rst`, `make headroom`) names every
device still short of its 50 mV: the input pairs keep 0 to 45 mV over the allowance for the signal,
and the cascodes at ff, 105 C work in triode and are judged by the cell's gain. The start-up
calibration and the adjacent-channel notch are not built.

A fresh-clone `.ci/run` of commit 0217f42 with an empty HOME and ../shared beside it passed
(exit 0) in 3564 s (59 minutes) of wall time and 365.3 CPU-minutes on 8 cores, with the
receiver's configuration SIGNOFF OPEN, nothing failing outside `signoff/pending`, the lock
compared (PASS), and the gyrator's SIGNOFF PASS. That is over CI's budget of about 30 minutes and
150 CPU-minutes, and stands in `signoff/pending`.
`.ci/run` prints each testbench's wall time, the whole run's wall time and its CPU time. Where
the CPU time goes, and what each speed-up changed, is in `doc/testbench-speed.rst`.
