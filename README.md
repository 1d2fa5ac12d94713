# Devrez

Devrez is a 10 MHz tone wake-up receiver front end for IHP SG13G2. It taps the received-signal
path of an optical-link transceiver while the data path sleeps, and raises a sticky wake flag when
the 10 MHz management pilot tone appears. It runs from 1.08 to 1.32 V over -40 to 105 C on sg13_lv
devices, with no clock.

The core is the Neag 2 universal gm-C biquad (Analysis and Comparison of Universal gm-C Biquad
Structures, section II.4), built from fully differential sg13_lv transconductors. Each node's
common mode is held by an amplifier of its own with a proportional and an integrating path. The
gyrator (g6 and g7 with C3) resonates out the capacitance of node 4, the only node without a
capacitor. A post-amplifier, an envelope detector compared with a replica
detector, and a hysteretic comparator set a reset-dominant flag latch.

```
 inp ──1k──┐  5 pF, 2 kOhm                                 ┌─► detector ─┐
 inn ──1k──┴► input network ─► biquad ─► post-amplifier ───┤             ├─► comparator ─► latch ─► wake
              (0.32 to 30 MHz)   ▲ in3 to node 1  (26 dB)  └ CM ± Vth/2 ─► replica ─┘        ▲ clr_n
 trim[3:0] ─► bias ─ vbn_f ──────┘ gm ∝ 1/R    vbn_u ─► post-amplifier, detectors, comparator
```

## Results

The tables are printed by `make results` (`doc/results.tcl`) from the run `signoff run
signoff/devrez.toml` of commit 3036e2c and the run `signoff run signoff/gyrator.toml` of commit
3036e2c, and pasted here. Every block is simulated from its schematic, except the gyrator core,
which is extracted from its drawn layout (capacitance only). A range is the least and the greatest
figure over the mismatch samples (eight fixed seeds) or the supply and temperature points of a
corner. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 105 C)
and ff_hot (ff, 1.32 V, 105 C), with rppd and MIM at their slow end at ss and their fast end at ff.
Every row that is missed stands in `signoff/pending` with its reason.

The specification's rows of the whole receiver:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| f0_untrimmed | reported MHz | 9.86 | 7.85 | 7.24 | 11.8 | stretch, gates nothing |
| f0_shift_100f | at most 2 % |  |  |  |  | no value |
| thd | at most -40 dB | -58.1 | -54.7 | -30.6 | -65 | missed |
| thd_stretch | stretch, at most -46 dB | -58.1 | -54.7 | -30.6 | -65 | stretch, gates nothing |
| noise | stretch, at most 120 uVrms | 134.4 | 113.1 | 130.6 | 151.4 | stretch, gates nothing |
| wake_assert_typ | at most 2 us | 0.566 |  |  |  | met |
| wake_assert | at most 2 us | 0.566 | 0.682 | 4 | 0.599 | missed |
| wake_assert_mc | at most 2 us | 0.535 to 0.617 |  |  |  | met |
| wake_assert_mc_ends | at most 2 us |  | 0.623 to 0.781 |  | 0.559 to 0.662 | met |
| quiet_2m5 | at most 0.1 | 6.43e-8 | 3.98e-9 | 1 | 6.94e-6 | missed |
| quiet_2m5_mc | at most 0.1 | 5.96e-8 to 7.37e-8 |  |  |  | met |
| quiet_2m5_mc_ends | at most 0.1 |  | 3.97e-9 to 4.17e-9 |  | 6.18e-6 to 8.25e-6 | met |
| quiet_40m | at most 0.1 | 6.43e-8 | 3.98e-9 | 2.33e-7 | 6.94e-6 | met |
| quiet_idle | at most 0.1 | 6.43e-8 | 3.98e-9 | 2.33e-7 | 6.94e-6 | met |
| quiet_idle_mc | at most 0.1 | 5.96e-8 to 7.37e-8 |  |  |  | met |
| idd | at most 2.2 mA | 1.87 |  |  |  | met |
| cmfb_pm | at least 45 deg |  |  |  |  | no value |
| bias_startup | at least 2 uA | 16.9 | 11.1 | 18.8 | 26.7 | met |
| model_f0 | at most 2 % | 0.0515 | 0.0814 | 24.2 | 0.0529 | missed |
| logic_bench | at most 0 | 0 |  |  |  | met |
| logic_reset | at most 0 | 0 |  |  |  | met |
| flow_slack_slow | at least 0 ns | 0.536 |  |  |  | met |
| flow_slack_fast | at least 0 ns | 0.241 |  |  |  | met |
| flow_violations | at most 0 | 0 |  |  |  | met |

The sign-off voids a row at every corner when one of its runs gives no value, as f0_shift_100f
and cmfb_pm did at ss_hot. Their runs at the other corners printed a shift of 0.0035, 0.0027 and
0.0097 % and a least phase margin of 57.8, 53.1 and 70.7 degrees at tt, ss_cold and ff_hot. A
wake delay of 4 us is the tone's whole length: the flag did not rise.

f0, Qp and the project's trim rows run at the four supply and temperature ends of each process,
with the code found at 1.2 V and 27 C on that process (ss_hot has ss_cold's process and passives):

| Corner | Temperature (C) | Supply (V) | f0 (9.5 to 10.5 MHz) | qp (1.7 to 2.3) | gain_f0 (0.85 to 1.15) | trim_drift (-2.8 to 2.8 %) | node1_cm (-25 to 25 mV) | node2_cm (-25 to 25 mV) | node3_cm (-25 to 25 mV) | node4_cm (-25 to 25 mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.08 | 9.73 | 2.01 | 1.06 | -1.25 | 1.76 | 1.66 | 2.59 | 2.06 |
| tt | -40 | 1.32 | 10.3 | 2.05 | 1.08 | 4.26 | 2.05 | 2.19 | 2.62 | 2.5 |
| tt | 105 | 1.08 | 8.83 | 1.6 | 0.918 | -10.4 | -11.1 | -16 | 33.3 | -5.14 |
| tt | 105 | 1.32 | 9.61 | 1.79 | 0.961 | -2.51 | -0.907 | -5.86 | 2.62 | 0.194 |
| ss_cold | -40 | 1.08 | 9.98 | 2 | 1.05 | -1.27 | 1.57 | 0.191 | 5.14 | 1.95 |
| ss_cold | -40 | 1.32 | 10.6 | 2.04 | 1.08 | 4.42 | 2.05 | 2.13 | 2.82 | 2.46 |
| ss_cold | 105 | 1.08 | 6.32 | 1.04 | 1.1 | -37.4 | -15 | -1.86 | 146.9 | -11.8 |
| ss_cold | 105 | 1.32 | 9.75 | 1.73 | 0.943 | -3.49 | -6.76 | -16.8 | 16.6 | -1.9 |
| ff_hot | -40 | 1.08 | 10.1 | 2.01 | 1.07 | -0.9 | 1.81 | 1.96 | 2.42 | 2.19 |
| ff_hot | -40 | 1.32 | 10.6 | 2.05 | 1.09 | 4.46 | 2.06 | 2.19 | 2.5 | 2.55 |
| ff_hot | 105 | 1.08 | 9.34 | 1.63 | 0.893 | -8.03 | -3.85 | -10.1 | 4.17 | -0.955 |
| ff_hot | 105 | 1.32 | 9.89 | 1.73 | 0.936 | -2.59 | 0.467 | -1.58 | 2.07 | 0.974 |

The project's own rows:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| trim_step | at most 4 % | 3.88 | 3.94 | 3.94 | 3.81 | met |
| trim_rising | at least 0.5 % | 3.7 | 3.74 | 3.74 | 3.54 | met |
| trip_high | at most 17.4 mV | 12.9 | 12.5 | 15.4 | 14.8 | met |
| trip_low | at least 8.8 mV | 11.5 | 11.2 | 13.3 | 13 | met |
| trip_low_over_interferer | at least 1 dB | 6.52 | 4.82 | 6.13 | 9.13 | met |
| wake_tone_margin | at least 10 mV | 45.8 | 42.3 | -12.4 | 25.6 | missed |
| wake_2m5_margin | at least 10 mV | 30.7 | 27.9 | -15 | 30.3 | missed |
| wake_40m_margin | at least 10 mV | 43.1 | 44.9 | 28.1 | 37.9 | met |
| wake_idle_margin | at least 10 mV | 44.1 | 45.5 | 28.2 | 39.3 | met |
| flag_return | at least 0.9 | 0.999 | 0.999 | 2.33e-7 | 0.999 | missed |
| quiet_after_clear | at most 0.1 | 6.43e-8 | 3.97e-9 | 2.33e-7 | 6.94e-6 | met |

The drawn gyrator core in its schematic fixture (DRC clean, LVS matched):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| node4_resonance | at least 100 MHz | 133.4 | 140.5 | 76.1 | 118.7 | missed |
| node4_cap | stretch, at most 175 fF | 127 | 124.1 | 172.6 | 144.4 | stretch, gates nothing |

The design misses at ss, 105 C and 1.08 V, where the cells' tails and loads run out of headroom and
the core collapses, and the trimmed f0 drifts at the hot, low-supply and cold, high-supply ends of
every process. Those rows wait for the core's redesign for the whole range. `doc/datasheet.rst`
carries the same figures with the model's sweeps and the curves, and `doc/crossings.rst` the
crossings of the ranges.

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
clr_n is high. If you clear the flag while the tone is still present, it returns as soon as clr_n
rises, because the latch is transparent while the comparator is high. After the tone
ends, hold clr_n low for at least 2 us, so the detector falls below the comparator's lower trip
before the latch is released. The whole-circuit testbenches use exactly these times.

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
| `make crossings` | the block testbenches at the passives against the transistors and at ff, -40 C, 1.32 V, and wake_tone and wake_2m5 at the hot, low-supply and cold, high-supply ends of each process (`doc/crossings.rst`) |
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

`signoff/pending` is the complete list. Every row that misses at ss_hot or at the twelve supply and
temperature ends comes from the core's headroom and from gm that follows 1/R only at the trim
point, and waits for the core's redesign for the whole range. The noise stretch goal is missed
(three recorded attempts in `doc/failures/noise-stretch.rst`). The wake testbenches still start
from the supply ramp, because the receiver's operating point does not converge at ss_cold
(`doc/failures/wake-start-ss-cold.rst`). The same kind of failure leaves the trim and cmfb
testbenches without a value at the ss_passive_low crossing (`doc/crossings.rst`). The
post-amplifier's gain falls to 23.7 dB at ss_hot.

A fresh-clone `.ci/run` of commit f48824f with an empty HOME passed in 1199 s (20 minutes) of wall
time and 124.6 CPU-minutes on 8 cores, with both configurations SIGNOFF OPEN and nothing failing
outside `signoff/pending`. Its sign-off figures equal those of the tables above, value for value.
`.ci/run` prints each testbench's wall time, the whole run's wall time and its CPU time. Where
the CPU time goes, and what each speed-up changed, is in `doc/testbench-speed.rst`.
