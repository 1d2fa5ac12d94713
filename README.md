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

The figures below come from the run `signoff run signoff/devrez.toml` of commit 4cea6b5 on
2026-12-24, with the gyrator core extracted from its drawn layout (C only) and every other block
as schematic, unless a row says otherwise. The gyrator configuration's two rows come from
`signoff sim signoff/gyrator.toml gyrator` of commit a9adf68, on the extracted core, where its DRC
shows zero errors and LVS matches. Rows that are not met stand in `signoff/pending` with their
reasons. Mismatch rows use eight fixed-seed samples.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 after trim | 9.5 to 10.5 MHz | 9.92 (code 8) | 9.70 (code 15) | 9.67 (code 1) | met |
| f0 at mid-scale code | reported | 9.92 | 7.54 | 11.78 | reported |
| Qp | 1.7 to 2.3 | 1.94 | 1.99 | 1.80 | met |
| f0 shift with 100 fF on node 4 | at most 2 % | 0.003 | 0.002 | 0.007 | met |
| THD, 60 mV at 10 MHz | at most -40 dB | -58.2 | -53.7 | -62.5 | met |
| THD stretch | at most -46 dB | -58.2 | -53.7 | -62.5 | met |
| Output noise, 5 to 20 MHz (from .noise) | stretch, 120 uVrms | 132 | 112 | 153 | missed at tt and ff_hot |
| Wake delay, 25 mV tone | at most 2 us | 0.54 | 0.75 | 0.54 | met |
| Wake delay under mismatch | at most 2 us | 0.47 to 0.60 | 0.59 to 0.95 | 0.48 to 0.60 | met |
| Flag, 60 mV at 2.5 MHz | at most 0.1 of vdd | 3e-7 | 4e-7 | 7e-6 | met |
| Flag, 2.5 MHz, mismatch | at most 0.1 of vdd | under 4e-7 | under 5e-7 | under 8e-6 | met |
| Flag, 60 mV at 40 MHz | at most 0.1 of vdd | 4e-7 | 4e-7 | 7e-6 | met |
| Flag, no input | at most 0.1 of vdd | 3e-7 | 2e-7 | 7e-6 | met |
| Flag, no input, mismatch | at most 0.1 of vdd | under 3e-7 | | | met |
| Supply current, idle | at most 2.2 mA | 1.77 | | | met |
| Common-mode phase margin | at least 45 deg | 54.9 | 49.5 | 72.9 | met |
| Bias start-up current | at least 2 uA | 17.4 | 10.4 | 28.3 | met |
| Node 4 resonance (gyrator) | at least 100 MHz | 117.3 | 122.1 | 103.0 | met on the extracted core, listed in pending because the blocks around it are schematic |
| Node 4 capacitance a side (gyrator) | stretch, 175 fF | 177 | 173 | 195 | missed at tt and ff_hot |
| Model f0 against transistors | at most 2 % | | | | pending: no model yet |
| Logic bench, reset, flow slack and violations | 0 | | | | pending: no flag logic yet |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Node common modes against vcm, nodes 1 to 4 | within 25 mV | 0.8 to 1.9 | 1.0 to 2.5 | 0.0 to 1.6 | met |
| Gain from in3 to node 1 at f0 | 0.85 to 1.15 | 1.04 | 1.05 | 0.97 | met |
| Largest trim step | under 4 % | 3.44 | 3.53 | 3.34 | met |
| Least trim step (f0 rises with the code) | at least 0.5 % | 3.11 | 3.21 | 2.93 | met |
| Drift from the trim point | within 2.8 % | 0.01 | -3.29 | -2.55 | pending at ss_cold |
| Upper trip at node 1 | at most 17.4 mV | 12.35 | 13.84 | 13.99 | met |
| Lower trip at node 1 | at least 8.8 mV | 10.94 | 12.38 | 12.27 | met |
| Lower trip over the interferer | at least 1 dB | 6.10 | 5.72 | 8.65 | met |
| Detector over replica, 25 mV tone | at least 10 mV | 50.5 | 33.5 | 33.2 | met |
| Replica over detector, 2.5 MHz, 40 MHz, idle | at least 10 mV | 29.8, 42.4, 43.8 | 30.2, 43.9, 45.9 | 28.4, 37.2, 38.8 | met |
| Flag back after a clear during the tone | at least 0.9 | 0.999 | 0.999 | 0.999 | met |
| Flag after the tone ends and a 2 us clear | at most 0.1 | 3e-7 | 2e-7 | 7e-6 | met |

Over the eight samples at tt, the detector-to-replica margin has a sigma of 2.9 mV with the
2.5 MHz interferer and 1.6 mV with no input. With the 25 mV tone it is 10.1 mV, because the tone
sits far above the threshold and its margin follows the post-amplifier's gain, whose sigma is
0.6 dB. wake_40m prints the peak of node 4: 67 mV at tt, 61 mV at ss_cold and 79 mV at
ff_hot. The crossings of the ranges are recorded in `doc/crossings.rst`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential receive tap, AC-coupled on chip, any common mode, from about 1 kOhm a pin |
| trim3 to trim0 | input | f0 trim code, CMOS levels on vdd. Code 8 is mid-scale, and a higher code raises f0 |
| clr_n | input | clears the wake flag while low, active low |
| wake | output | sticky wake flag, CMOS, from an sg13g2_dlhrq_1 |

## Operation

After power-up, you must hold clr_n low for at least 3 us after the supply is valid, so the bias
and the coupling networks settle. While clr_n is low, switches also hold the input coupling at its
bias. At typical the flag then rises within 0.6 us of a 25 mV tone at 10 MHz, and stays high while
clr_n is high. If you clear the flag while the tone is still present, it returns as soon as clr_n
rises, because the latch is transparent while the comparator is high. After the tone
ends, hold clr_n low for at least 2 us, so the detector falls below the comparator's lower trip
before the latch is released. The whole-circuit testbenches use exactly these times.

The trim code is found once, at 1.2 V and 27 C. The procedure steps all 16 codes, measures the
band-pass centre at node 1 against in3, and keeps the code nearest 10 MHz. The testbenches run
the same procedure (`benches/trim.tcl`) in the ngspice session that then measures the corner, so
a mismatch sample keeps its draw.

## Tools

The project needs:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is in `signoff/pending` |
| ngspice 45 | every simulation, with the kit's compiled models |
| Tcl 8.6 with tcltest | the testbench runner, the trim procedure, the sizing script and their tests |
| Magic 8.3 | draws the gyrator core from the kit's device generators |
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
| `make test` | the sizing, testbench, threshold and rule-measure tests, then the sign-off |
| `make layout` | draws the gyrator core into `build/layout/`, measures LU.b and the wide-metal spacing, plots it |
| `make plots` | renews `doc/gyrator.png` from the drawn core |
| `make blocks` | the block testbenches: gm cell, post-amplifier, detector, comparator, bias trim, porting |
| `make crossings` | the block testbenches at the crossings of the ranges (`doc/crossings.rst`) |
| `make sizing` | the Neag 2 sizing table of the receiver |

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: bias, gmcell, cmamp, gyrator, biquad, postamp, detector, comparator, wakerx |
| `layout/` | the gyrator core's layout script, the project's own kit-rule measure and the plot script |
| `benches/` | ngspice testbenches, the Tcl testbench runner, the trim procedure and the crossings' corners |
| `sizing/` | the Neag 2 sizing script |
| `signoff/` | the two sign-off configurations, the specification's limits and the pending list |
| `tests/` | tcltest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, the porting note, the drawn core, the crossings and one note for each design failure |

## Open work

`signoff/pending` is the complete list. In short, the trimmed f0 follows the supply by about 6 %
and temperature by several percent through the bias core, so the drift from the trim point is over
its budget at ss_cold and f0 misses at three of the four crossings, and the trim range ends at the
top code at ss_cold. The post-amplifier's gain moves 1.5 dB over the corners and 0.6 dB (one sigma)
under mismatch. Node 4 carries about 177 fF a side in the drawn core against 175 fF. The Verilog-A
model, the flag logic and the datasheet are not built yet.

The whole CI run takes about 55 minutes on 8 cores, over its 30-minute aim, because the wake rows
run mismatch samples at all three corners. `.ci/run` prints each testbench's wall time.
