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

The figures below come from the run `signoff run signoff/devrez.toml` of commit 243f888 on
2026-12-24, with the gyrator core extracted from its drawn layout (C only) and every other block
as schematic, unless a row says otherwise. That run passed every row but two mismatch rows at
ss_cold, where sample 8's trim search found no operating point at code 14. The wake testbenches
now start from the bias cores' running state, and sample 8 of wake_tone and wake_2m5 at ss_cold,
run again from the sign-off's decks with that change (commit 4323af9), gives a delay of 0.69 us and
a flag of 4e-9 at code 14. The same change left wake_tone at tt exactly as in the sign-off run.
The gyrator configuration's two rows come from `signoff run signoff/gyrator.toml` on the same
design, on the extracted core, where DRC shows zero errors and LVS matches. Rows that are not met
stand in `signoff/pending` with their reasons. Mismatch rows use eight fixed-seed samples.
`doc/datasheet.rst` carries the same figures with the model's sweeps and the curves.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 after trim | 9.5 to 10.5 MHz | 9.86 (code 8) | 9.98 (code 14) | 9.89 (code 3) | met |
| f0 at mid-scale code | reported | 9.86 | 7.85 | 11.75 | reported |
| Qp | 1.7 to 2.3 | 1.95 | 2.00 | 1.73 | met |
| f0 shift with 100 fF on node 4 | at most 2 % | 0.004 | 0.003 | 0.010 | met |
| THD, 60 mV at 10 MHz | at most -40 dB | -58.1 | -54.7 | -65.0 | met |
| THD stretch | at most -46 dB | -58.1 | -54.7 | -65.0 | met |
| Output noise, 5 to 20 MHz (from .noise) | stretch, 120 uVrms | 134 | 113 | 151 | missed at tt and ff_hot |
| Wake delay, 25 mV tone | at most 2 us | 0.56 | 0.68 | 0.60 | met |
| Wake delay under mismatch | at most 2 us | 0.53 to 0.61 | 0.62 to 0.78 | 0.56 to 0.66 | met |
| Flag, 60 mV at 2.5 MHz | at most 0.1 of vdd | 6e-8 | 4e-9 | 7e-6 | met |
| Flag, 2.5 MHz, mismatch | at most 0.1 of vdd | under 8e-8 | under 5e-9 | under 9e-6 | met |
| Flag, 60 mV at 40 MHz | at most 0.1 of vdd | 6e-8 | 4e-9 | 7e-6 | met |
| Flag, no input | at most 0.1 of vdd | 6e-8 | 4e-9 | 7e-6 | met |
| Flag, no input, mismatch | at most 0.1 of vdd | under 8e-8 | | | met |
| Supply current, idle | at most 2.2 mA | 1.87 | | | met |
| Common-mode phase margin | at least 45 deg | 57.8 | 53.1 | 70.7 | met |
| Bias start-up current | at least 2 uA | 16.9 | 11.1 | 26.7 | met |
| Model f0 against transistors | at most 2 % | 0.05 | 0.08 | 0.05 | met |
| Logic testbench failures, unknowns after reset | 0 | 0, 0 | | | met |
| Flow worst slack, slow and fast libraries | at least 0 ns | 0.536, 0.241 | | | met |
| Flow routing, DRC and antenna violations | 0 | 0 | | | met |
| Node 4 resonance (gyrator) | at least 100 MHz | 133.4 | 140.5 | 118.7 | met on the extracted core, listed in pending because the blocks around it are schematic |
| Node 4 capacitance a side (gyrator) | stretch, 175 fF | 127 | 124 | 144 | met |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Node common modes against vcm, nodes 1 to 4 | within 25 mV | 0.0 to 2.5 | 0.2 to 5.1 | -1.6 to 2.1 | met |
| Gain from in3 to node 1 at f0 | 0.85 to 1.15 | 1.04 | 1.05 | 0.94 | met |
| Largest trim step | under 4 % | 3.88 | 3.94 | 3.81 | met |
| Least trim step (f0 rises with the code) | at least 0.5 % | 3.70 | 3.74 | 3.54 | met |
| Drift from the trim point | within 2.8 % | 0.00 | -1.27 | -2.59 | met |
| Upper trip at node 1 | at most 17.4 mV | 12.95 | 12.49 | 14.75 | met |
| Lower trip at node 1 | at least 8.8 mV | 11.48 | 11.16 | 12.97 | met |
| Lower trip over the interferer | at least 1 dB | 6.52 | 4.82 | 9.13 | met |
| Detector over replica, 25 mV tone | at least 10 mV | 46.2 | 42.7 | 25.8 | met |
| Replica over detector, 2.5 MHz, 40 MHz, idle | at least 10 mV | 30.7, 42.7, 44.1 | 28.2, 43.2, 45.5 | 30.1, 37.9, 39.3 | met |
| Flag back after a clear during the tone | at least 0.9 | 0.999 | 0.999 | 0.999 | met |
| Flag after the tone ends and a 2 us clear | at most 0.1 | 6e-8 | 4e-9 | 7e-6 | met |

The model testbench fits the Verilog-A model at each corner from block runs and compares it with
the transistor biquad at the same trim code: f0 is 9.851, 9.969 and 9.888 MHz against the
transistors' 9.856, 9.977 and 9.894 MHz at tt, ss_cold and ff_hot. The three planted faults of
this configuration (a swapped trim select, a short C1 half that the model does not see, and an
edge-clocked flag) are each caught in that run, and so is the gyrator configuration's open g8
input in the layout.

Over the eight samples at tt, the detector-to-replica margin spans 28.6 to 33.6 mV with the
2.5 MHz interferer and 41.9 to 46.1 mV with no input. With the 25 mV tone it spans 36.3 to
50.1 mV, because the tone sits far above the threshold and its margin follows the post-amplifier's
gain. At the ends the tone's margin spans 29.6 to 46.8 mV at ss_cold and 18.4 to 28.5 mV at ff_hot,
and the 2.5 MHz margin 26.3 to 33.3 and 27.4 to 32.5 mV. The post-amplifier's gain at 10 MHz is
26.32 dB at tt, 26.06 dB at ss_cold and 25.78 dB at ff_hot (threshold testbench, same run). Over
eight mismatch samples at tt it spans 25.83 to 26.45 dB, a sigma of 0.25 dB (`make threshold-mc`,
where sample 8's trip ramp then stopped on a time step, see doc/failures/postamp-gain-mismatch.rst).
wake_40m prints the peak of node 4: 68 mV at tt, 63 mV at ss_cold and 75 mV at ff_hot. The
crossings of the ranges are recorded in `doc/crossings.rst`.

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

On a fresh machine, two commands do all the set-up and the work. `make sim` runs the four
whole-receiver testbenches side by side at typical, without mismatch samples, and prints each
result as it lands (about two minutes on 8 cores). `make test` runs the unit tests, draws the
gyrator core and then runs `signoff run` on every configuration in `signoff/`.

| Command | What it runs |
|---|---|
| `make sim` | wake_tone, wake_2m5, wake_40m and wake_idle at typical (`CORNER=ss_cold` for another) |
| `make sim-mc` | the same testbenches with their mismatch samples, about 15 minutes on 8 cores |
| `make test` | the sizing, testbench, threshold, rule-measure, model, logic and flow tests, then the core's layout, the flag logic's flow and the sign-off |
| `make layout` | draws the gyrator core into `build/layout/`, measures LU.b and the wide-metal spacing, plots it |
| `make plots` | renews `doc/gyrator.png` from the drawn core |
| `make blocks` | the block testbenches: gm cell, post-amplifier, detector, comparator, bias trim, porting |
| `make threshold-mc` | the threshold testbench with eight mismatch samples at typical, which prints each figure's sigma |
| `make crossings` | the block testbenches at the crossings of the ranges (`doc/crossings.rst`) |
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
| `benches/` | ngspice testbenches, the Tcl testbench runner, the trim procedure and the crossings' corners |
| `sizing/` | the Neag 2 sizing script |
| `signoff/` | the two sign-off configurations, the specification's limits and the pending list |
| `tests/` | tcltest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, the porting note, the drawn core, the crossings, the plot script and one note for each design failure |

## Open work

`signoff/pending` is the complete list, and each of its rows has three recorded attempts in
`doc/failures/`. The trimmed f0 holds its drift budget at the three sign-off corners but misses by
0.07 and 0.15 MHz at two crossings of the ranges, where the gm cells' own supply and temperature
terms add. The gm cell's A0 is under the porting note's 50 at ff_hot and at two crossings, where
Qp falls under 1.7, because its cascodes and loads run out of headroom there. The noise stretch
goal is missed at tt and ff_hot. The post-amplifier's gain spread under mismatch is now inside
its window, but `make threshold-mc` stops on a time step in one sample's trip ramp. The node 4
resonance row is met on the extracted core but held to the schematic, because the blocks around
the core have no layout.

The last whole CI run timed here took 2177 s (36 minutes) on 8 cores in a fresh clone, before
the model, logic and flow testbenches were added. `.ci/run` prints each testbench's wall time and
the whole run's.
