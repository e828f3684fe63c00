# Texel-Gain

Texel-Gain is a 6-bit programmable-gain amplifier macro for the ADC input of a mixed-signal microcontroller,
on SKY130 (sky130A, 1.8 V devices). Its differential gain is linear in magnitude with the code,
(code + 4)/67 of the gain at code 63, which is 24 dB after a production trim; the input noise is about
14 uVrms from 1 kHz to 1 MHz. The gain law comes from a weak-inversion pair whose tail current is set by a
current-steering DAC, I_tail = (code + 4)·I_u, with I_u derived from the chip's PTAT reference: gm = I/(n·U_T)
and loads of the same resistor as the PTAT generator's, so U_T and the sheet resistance cancel and a 4-bit
geometric trim takes out n's process spread.

Specification: the project's issues and the locked limits in `signoff/texel_gain.limits.toml`. The cells are
hand-written SPICE in `cells/` (one subcircuit a file, the reason for each size beside the device; `tg_dac`
and `tg_trim` are written by `cells/gen_tg_dac.py` and `cells/gen_tg_trim.py`), the benches are plain
ngspice decks in `benches/`, and the production trim and the benches' measurements are Python in `tg/`.

## Block diagram

    inp/inn --50R-->[tg_stage1]--o1p/o1n-->[tg_stage2]--o2p/o2n-->[tg_buffer]--> outp/outn (2 pF each)
                     degenerated  --vcas-->  WI pair + cascode,        source followers,
                     NMOS pair, res loads    res loads                 body at source
                            ^ vbn               ^ tail
                            |                   |
    iref (PTAT, 10 uA) -->[tg_bias]--idac-->[tg_dac]<-- g5..g0, t3..t0
                          cascoded mirror,   63 units in binary groups + 4 minimum units,
                          distribution, pd   cascoded sources with switch pairs, 4-bit trim
    pd -------------------^ (all sinks off)

Pins of `texel_gain` (`cells/texel_gain.spice`): `vdd vss inp inn outp outn iref pd g5 g4 g3 g2 g1 g0 t3 t2
t1 t0`. Input common mode 0.9 V; codes, trim (default 8 = 1000) and pd are static CMOS levels; iref is sunk,
10 uA at 27 C, PTAT. The output common mode follows vdd and the code: 0.92 V at code 63 and 1.17 V at code 0
(tt), 0.75 V to 0.95 V at ss_cold, 1.08 V to 1.39 V at ff_hot (ac bench, vocm63_v and vocm0_v).

## Results

Every figure is from the **schematic** (transistors with junction areas and estimated wire capacitance; no
layout is drawn yet) and comes from one run: `make check` (`signoff run signoff/texel_gain.toml`) in a fresh
clone of commit 6163920, 2026-12-22 ("run C1" in the docs), whose benches are named per row. Corners: tt (1.8 V, 27 C);
ss_cold (ss, resistors and capacitors high, 1.62 V, -40 C); ff_hot (ff, low, 1.98 V, 85 C); and two the
project adds, ss_hot_low and ff_hot_low (ss or ff, low, 1.62 V, 85 C). The trim is picked at 1.8 V and
27 C on each corner's process, then the gain is measured at the corner.

| row | limit | tt | ss_cold | ff_hot | ss_hot_low | ff_hot_low | bench |
|---|---|---|---|---|---|---|---|
| gain at code 63 after trim | 23.6 to 24.4 dB | 24.17 | 23.76 | 24.22 | 24.01 | 23.90 | trim |
| gain at code 63 before trim (reported) | - | 24.17 | 23.76 | 24.22 | 24.01 | 23.90 | trim |
| gain range, code 0 to 63 | >= 22 dB | 23.87 | 23.74 | 23.89 | 23.86 | 23.87 | ac |
| DNL | <= 0.5 LSB | 0.063 | 0.077 | 0.062 | 0.063 | 0.063 | dnl |
| DNL, 30 mismatch samples at tt | <= 0.5 LSB | worst 0.157 | | | | | dnl |
| input noise, 1 kHz to 1 MHz, code 63 | <= 20 uVrms | 13.77 | 12.77 | 14.19 | 14.07 | 14.23 | noise |
| THD, code 63, 200 mVpp, 100 kHz (worse of trim 8 and 0) | <= -40 dBc | -49.0 | -44.5 | -52.1 | -51.8 | -51.9 | thd |
| -3 dB bandwidth, code 63, 2 pF | >= 5 MHz | 12.6 | 11.2 | 14.4 | 14.2 | 14.2 | ac |
| supply power, code 63 | <= 1.6 mW (tt) | 0.781 | | | | | power |
| gm/ID at code 63 over code 0 | >= 0.9 | 0.941 | 0.927 | 0.944 | 0.940 | 0.943 | ac |
| largest trim step at code 32 | <= 0.15 dB | 0.148 | 0.148 | 0.148 | 0.147 | 0.148 | trim |
| trim down, code 0 against 8 | >= 12 % | 12.69 | 12.69 | 12.69 | 12.65 | 12.69 | trim |
| trim up, code 15 against 8 | >= 12 % | 12.58 | 12.58 | 12.57 | 12.53 | 12.57 | trim |
| whole macro, gain at code 63 (transient) | 23 to 25 dB (tt) | 24.09 | | | | | function |
| whole macro, worst law error, codes 0/21/42/63 | <= 1.0 dB | 0.59 | 0.72 | 0.58 | 0.61 | 0.60 | function |
| wake from power-down | <= 10 us | 1.63 | 2.07 | 1.36 | 1.40 | 1.37 | function |
| power-down current (stretch) | <= 1 uA (ff_hot) | | | 0.024 | | | power |
| headroom: least V_DS - V_dsat of sinks and cascodes (project's row) | >= 50 mV | 81 | 66 | 89 | 82 | 86 | ac |
| V_DS of a stage-2 pair device, code 63 (project's row) | >= 0.12 V | 0.203 | 0.165 | 0.237 | 0.230 | 0.231 | ac |
| model against transistors, gain at code 63 | <= 0.25 dB | not built | | | | | model |
| INL against the best line (stretch) | <= 1 LSB | not built | | | | | model |
| model yield (stretch) | - | not built | | | | | model |

Not built yet, and listed in `signoff/pending`: the Python model of errors and noise and its bench, the
common-centroid layout of tg_dac with its DRC, LVS and extracted runs, the layout fault, and the datasheet.
`docs/review.md` maps each finding of the plan's review to its bench; `doc/design_notes.rst` keeps each
design failure met, with its cause and fix.

Further runs give the figures below. The mismatch rows come from commit 302c91a, where the macro simulates
the extracted array and every other block from its schematic. The THD row under mismatch holds in this
draw, but an earlier draw on the schematic missed it in one sample of ten (-39.68 dBc), and
`doc/design_notes.rst` gives the cause, the input-referred offset.

| row | limit | figure | run |
|---|---|---|---|
| THD, 10 mismatch samples (thd_mismatch) | <= -40 dBc | worst -41.12 (sample 6) | `signoff sim signoff/texel_gain.toml thd --corner tt --samples 10` |
| input-referred offset at code 63, 30 samples (offset_mismatch, reported) | - | mean ± 3 sigma -4.18 to +4.11 mV (sigma 1.38 mV) | `signoff sim signoff/texel_gain.toml offset --corner tt --samples 30` |
| placement: largest group centroid error | < 0.25 pitch | 0 | `make placement` |
| placement: DNL from a 1 mV/100 um threshold gradient, worst direction | - | 0 (7e-15 LSB before rounding); g5 all on one side (tests/cases): 0.120 LSB | `make placement` |

The crossings of the specification's ranges (slow and cold, fast and hot at 1.62 V, passives against
transistors) are recorded in `doc/crossings.rst`: every locked row that was run is met there.

## Commands

    make demo     # the whole macro at tt (1.8 V, 27 C): gain for every code as a table (dnl bench)
    make check    # the test command: Python tests, then signoff run signoff/texel_gain.toml, then the pending list
    make placement  # centroid errors and gradient DNL of the array's placement table
    make crossings  # the short benches once at each crossing (outside CI), into build/crossings

`make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner while designing. `.ci/run` installs what the
checks use and calls `make check`.

## Tools

The project needs `signoff`, the sign-off command of this workplace: `signoff run signoff/texel_gain.toml`
runs every bench at every corner and the fixed-seed mismatch run, holds each figure to the specification,
and plants the faults of `tests/faults/`. Its last line is the verdict, and only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that all that failed is on the pending list, which is the state of this first cut.
It also needs ngspice (45), the sky130A kit under `$PDK_ROOT`, GNU make, and Python 3 with numpy, scipy and
pytest.
