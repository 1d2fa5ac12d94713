# Devrez

Devrez is a 10 MHz tone wake-up receiver front end for IHP SG13G2. It taps the received-signal
path of an optical-link transceiver while the data path sleeps, and raises a sticky wake flag when
the 10 MHz management pilot tone appears. It runs from 1.08 to 1.32 V over -40 to 105 C on sg13_lv
devices, with no clock.

The core is the Neag 2 universal gm-C biquad (Analysis and Comparison of Universal gm-C Biquad
Structures, section II.4), built from fully differential sg13_lv transconductors with one
common-mode loop per node. Its gyrator (g6 and g7 with C3) resonates out the capacitance of node 4,
the only node without a capacitor. A post-amplifier, an envelope detector compared with a replica
detector, and a hysteretic comparator set a reset-dominant flag latch.

```
 inp ──1k──┐  5 pF, 2 kOhm                                 ┌─► detector ─┐
 inn ──1k──┴► input network ─► biquad ─► post-amplifier ───┤             ├─► comparator ─► latch ─► wake
              (0.32 to 30 MHz)   ▲ in3 to node 1  (26 dB)  └ CM ± Vth/2 ─► replica ─┘        ▲ clr_n
 trim[3:0] ─► bias ─ vbn_f ──────┘ gm ∝ 1/R    vbn_u ─► post-amplifier, detectors, comparator
```

## Results

Every figure below comes from the schematic (no block is drawn yet), in the run
`signoff run signoff/devrez.toml` of commit 80dc191 on 2026-12-23. Rows that are not met stand in
`signoff/pending` with their reasons. Mismatch rows use eight fixed-seed samples at typical.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 after trim | 9.5 to 10.5 MHz | 9.95 (code 8) | 9.13 (code 15) | 9.80 (code 1) | pending at ss_cold |
| f0 at mid-scale code | reported | 9.95 | 7.40 | 12.09 | reported |
| Qp | 1.7 to 2.3 | 2.02 | 1.92 | 1.82 | met |
| f0 shift with 100 fF on node 4 | at most 2 % | 0.002 | 0.009 | 0.007 | met |
| THD, 60 mV at 10 MHz | at most -40 dB | -58.5 | -49.5 | -64.3 | met |
| THD stretch | at most -46 dB | -58.5 | -49.5 | -64.3 | met |
| Output noise, 5 to 20 MHz (from .noise) | stretch, 120 uVrms | 135 | 114 | 152 | missed at tt and ff_hot |
| Wake delay, 25 mV tone | at most 2 us | 0.63 | 0.54 | never asserts | pending at ff_hot |
| Wake delay under mismatch | at most 2 us | 0.46 to 0.74 | | | met |
| Flag, 60 mV at 2.5 MHz | at most 0.1 of vdd | 4e-7 | 1.0 | 7e-6 | pending at ss_cold |
| Flag, 2.5 MHz, mismatch | at most 0.1 of vdd | under 4e-7 | | | met |
| Flag, 60 mV at 40 MHz | at most 0.1 of vdd | 4e-7 | 3e-7 | 7e-6 | met |
| Flag, no input | at most 0.1 of vdd | 3e-7 | 2e-7 | 7e-6 | met |
| Flag, no input, mismatch | at most 0.1 of vdd | under 3e-7 | | | met |
| Supply current, idle | at most 2.2 mA | 1.51 | | | met |
| Common-mode phase margin | at least 45 deg | nodes 3, 4 undefined | nodes 3, 4 undefined | 70.5 | pending at tt and ss_cold |
| Bias start-up current | at least 2 uA | 17.4 | 10.4 | 28.3 | met |
| Model f0 against transistors | at most 2 % | | | | pending: no model yet |
| Logic bench, reset, flow slack and violations | 0 | | | | pending: no flag logic yet |

Each whole-circuit testbench also prints the detector-to-replica margin. It is 34 mV at typical
for the tone and 24 to 34 mV for the quiet cases. wake_40m prints the peak of node 4, 56 mV at
typical and 115 mV at ss_cold.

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
and the coupling networks settle. At typical the flag then rises within 0.7 us of a 25 mV tone at
10 MHz, and stays high while clr_n is high. If you clear the flag while the tone is still present, it returns as
soon as clr_n rises, because the latch is transparent while the comparator is high. After the tone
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
| IHP SG13G2 PDK under `$PDK_ROOT` | sg13_lv devices, rppd, rhigh, cap_cmim and the standard cells |

## Commands

On a fresh machine, two commands do all the set-up and the work. `make sim` runs the whole
receiver at typical (the wake delay for the 25 mV tone and the three quiet cases) and prints each
result as it goes. `make test` runs the unit tests and then `signoff run` on every configuration in
`signoff/`.

| Command | What it runs |
|---|---|
| `make sim` | wake_tone, wake_2m5, wake_40m and wake_idle at typical (`CORNER=ss_cold` for another) |
| `make test` | the sizing and testbench tests, then the sign-off |
| `make blocks` | the block testbenches: gm cell, post-amplifier, detector, comparator, bias trim, porting |
| `make sizing` | the Neag 2 sizing table of the receiver |

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: bias, gmcell, gyrator, biquad, postamp, detector, comparator, wakerx |
| `benches/` | ngspice testbenches, the Tcl testbench runner and the trim procedure |
| `sizing/` | the Neag 2 sizing script |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | tcltest cases, with their inputs in `tests/cases/` |
| `doc/` | the design review, the porting note and one note for each design failure |

## Open work

`signoff/pending` is the complete list. In short, the threshold of the replica moves about 3 dB
over the corners, which costs the wake delay at ff_hot and the 2.5 MHz case at ss_cold. The trim
does not reach 10 MHz at ss_cold. The common-mode plants of nodes 3 and 4 are inverted at typical
and ss_cold. The drawn gyrator core, the Verilog-A model, the flag logic, the planted faults and
the datasheet are not built yet.
