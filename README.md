# Texel-Gain

Texel-Gain is a 6-bit programmable-gain amplifier macro for the ADC input of a mixed-signal microcontroller,
on SKY130 (sky130A, 1.8 V devices). Its differential gain is linear in magnitude with the code,
(code + 4)/67 of the gain at code 63, which is 24 dB after a production trim, and its input noise is about
14 uVrms from 1 kHz to 1 MHz. The gain law comes from a weak-inversion pair whose tail current is set by a
current-steering DAC, I_tail = (code + 4)·I_u, with I_u derived from the chip's PTAT reference. In weak
inversion gm = I/(n·U_T), and the loads are the same resistor as the PTAT generator's, so U_T and the sheet
resistance cancel and a 4-bit geometric trim takes out n's spread and the die's mismatch.

The specification's limits are the locked files `signoff/texel_gain.limits.toml` (the macro) and
`signoff/tg_dac.limits.toml` (the drawn array alone). The cells are SPICE in `cells/`, one subcircuit a
file with the reason for each size beside the device. `tg_dac` and `tg_trim` are written by
`cells/gen_tg_dac.py` and `cells/gen_tg_trim.py`, and a test holds each committed netlist to its
generator's output. The array is drawn by `layout/tg_dac.tcl` (Magic, the kit's device generators) from
the placement table `layout/tg_dac_placement.txt`. The benches are plain ngspice decks in `benches/`, and
the production trim, the measurements, the placement figure and the model of errors and noise are Python
in `tg/`. The datasheet is `doc/datasheet.rst`.

## Block diagram

    inp/inn --50R-->[tg_stage1]--o1p/o1n-->[tg_stage2]--o2p/o2n-->[tg_buffer]--> outp/outn (2 pF each)
                     degenerated  --vcas-->  WI pair + cascode,        source followers,
                     NMOS pair, res loads    res loads                 body at source
                            ^ vbn               ^ tail
                            |                   |
    iref (PTAT, 10 uA) -->[tg_bias]--idac-->[tg_trim]--vgn/vgc-->[tg_dac]<-- g5..g0
                          cascoded mirror,   unary ratio mirror,  67 unit cells, common
                          distribution, pd   reference, pd        centroid (drawn), inverters
                                               ^ t3..t0
    pd ---> tg_bias, tg_trim (every gate line off)

The macro has no feedback amplifier and no self-biased block: tg_bias is driven by iref, and every other
bias follows from it. The specification's stability and start-up rows therefore do not apply. Start-up from
power-down is the wake row.

## Pins

| pin | type | direction | allowed range |
|---|---|---|---|
| vdd, vss | supply | - | 1.62 to 1.98 V |
| inp, inn | analog | input | common mode 0.9 V, through 50 ohm a side |
| outp, outn | analog | output | 2 pF a side; common mode 0.70 to 1.39 V, with code and supply |
| iref | analog | input, sunk | 10 uA PTAT at 27 C, V(iref) at least 0.3 V under vdd |
| pd | digital | input | static CMOS level; 1 powers down |
| g5 .. g0 | digital | input | static CMOS levels, gain code (g5 MSB) |
| t3 .. t0 | digital | input | static CMOS levels, trim code, default 8 (1000) |

The ports of `texel_gain` (`cells/texel_gain.spice`) are `vdd vss inp inn outp outn iref pd g5 g4 g3 g2
g1 g0 t3 t2 t1 t0`.

## Layout

tg_dac is drawn: 67 unit cells and 54 dummies on an 11 × 11 grid (a 9 × 9 core inside a ring of dummies)
at a pitch of 9.4 × 11.9 um, g0 at the centre and every group's centroid on it, with the six code
inverters below the array. The cell is 120.6 × 147.2 um, 17,752 um². `make layout-png` renders
`doc/tg_dac_layout.png`. The other blocks are not drawn yet, and the top keeps estimated wire capacitance
for their connections.

## Results

Every figure comes from run D2: `make check` at commit 1a53649 on 2026-12-23 (`signoff run` on
`signoff/tg_dac.toml`, then on `signoff/texel_gain.toml`; both end SIGNOFF PASS). In the macro,
tg_dac is simulated from its extracted layout (C only) and every other block from its schematic
(transistors with junction areas and estimated wire capacitance). Corners: tt (1.8 V, 27 C), ss_cold (ss,
resistors and capacitors high, 1.62 V, -40 C), ff_hot (ff, low, 1.98 V, 85 C), and the project's
ss_hot_low and ff_hot_low (ss or ff, low, 1.62 V, 85 C). The trim is picked at 1.8 V and 27 C on each
corner's process, then the gain is measured at the corner.

| row | limit | tt | ss_cold | ff_hot | ss_hot_low | ff_hot_low | bench |
|---|---|---|---|---|---|---|---|
| gain at code 63 after trim | 23.6 to 24.4 dB | 24.15 | 23.84 | 24.17 | 23.84 | 23.83 | trim |
| gain at code 63 before trim (reported) | - | 24.15 | 23.84 | 24.17 | 23.84 | 23.83 | trim |
| gain range, code 0 to 63 | >= 22 dB | 23.87 | 23.73 | 23.89 | 23.87 | 23.87 | ac |
| DNL | <= 0.5 LSB | 0.063 | 0.077 | 0.062 | 0.063 | 0.063 | dnl |
| input noise, 1 kHz to 1 MHz, code 63 | <= 20 uVrms | 13.77 | 12.76 | 14.19 | 14.07 | 14.24 | noise |
| THD, code 63, 200 mVpp, 100 kHz (worse of trim 8 and 0) | <= -40 dBc | -49.02 | -44.75 | -52.07 | -51.71 | -51.83 | thd |
| -3 dB bandwidth, code 63, 2 pF | >= 5 MHz | 12.60 | 11.14 | 14.43 | 14.20 | 14.19 | ac |
| supply power, code 63 | <= 1.6 mW (tt) | 0.780 | | | | | power |
| gm/ID at code 63 over code 0 | >= 0.9 | 0.941 | 0.927 | 0.944 | 0.940 | 0.944 | ac |
| the same at trim 15 (project row) | >= 0.9 | 0.939 | 0.923 | 0.942 | 0.938 | 0.941 | ac |
| largest trim step at code 32 | <= 0.15 dB | 0.1444 | 0.1444 | 0.1442 | 0.1439 | 0.1442 | trim |
| trim down, code 0 against 8 | >= 12 % | 12.41 | 12.42 | 12.40 | 12.36 | 12.40 | trim |
| trim up, code 15 against 8 | >= 12 % | 12.26 | 12.27 | 12.24 | 12.20 | 12.24 | trim |
| whole macro, gain at code 63 (transient) | 23 to 25 dB (tt) | 24.08 | | | | | function |
| whole macro, worst law error, codes 0/21/42/63 | <= 1.0 dB | 0.59 | 0.72 | 0.58 | 0.60 | 0.60 | function |
| wake from power-down | <= 10 us | 5.33 | 6.68 | 4.49 | 5.10 | 4.60 | function |
| power-down current (stretch) | <= 1 uA (ff_hot) | | | 0.032 | | | power |
| least V_DS - V_dsat of sinks and cascodes (project row) | >= 50 mV | 81.2 | 66.3 | 89.2 | 81.6 | 86.3 | ac |
| V_DS of a stage-2 pair device, code 63 (project row) | >= 0.12 V | 0.203 | 0.165 | 0.237 | 0.230 | 0.232 | ac |
| model against transistors, gain at code 63 | <= 0.25 dB | 0.0007 | 0.0006 | 0.0008 | 0.0008 | 0.0008 | model |
| model's DNL (project row) | <= 0.5 LSB | 0.063 | 0.077 | 0.062 | 0.062 | 0.063 | model |
| INL against the best line (stretch, model) | <= 1 LSB | 0.571 | 0.692 | 0.572 | 0.558 | 0.579 | model |

Fixed-seed mismatch runs at tt, same run:

| row | limit | samples | figure | bench |
|---|---|---|---|---|
| array_dnl, extracted array alone (tg_dac.toml) | <= 0.5 LSB | 30 | worst 0.177 | array |
| DNL of the macro (dnl_mismatch) | <= 0.5 LSB | 30 | worst 0.142 | dnl |
| largest trim step (trim_step_mismatch, project row) | <= 0.15 dB | 30 | 0.14419 to 0.14708 dB, mean + 3σ 0.14787 | trim |
| gain at code 63 after trim (gain63_trimmed_mismatch, project row) | 23.6 to 24.4 dB | 30 | 24.13 to 24.27 dB (σ 0.045) | trim |
| gain at code 63 before trim (reported) | - | 30 | 23.84 to 24.53 dB (σ 0.17); trim codes 6 to 11 | trim |
| THD at code 63 (thd_mismatch, project row) | <= -40 dBc | 10 | worst -43.51 dBc | thd |
| input-referred offset at code 63 (offset_mismatch, reported) | - | 30 | σ 0.77 mV; mean ± 3σ -2.34 to +2.29 mV | offset |
| model yield on DNL and trimmed gain, 2000 dies a sample (model_yield, stretch) | - | 2 at each of tt, ss_cold, ff_hot | 99.95 to 100 % | model |

With tg_dac simulated from its schematic instead (`signoff sim signoff/texel_gain.toml ac dnl --corner
tt,ss_cold,ff_hot,ss_hot_low,ff_hot_low --schematic` at the same commit), the bandwidth and the DNL at the
five corners equal the figures above within 0.001 MHz and 1e-6 LSB. The C-only extraction adds capacitance
inside the array, whose only node on the signal path is tail, which carries no differential signal, and
the DNL comes from a DC operating point at each
code. The mismatch runs draw differently on the two netlists: the worst DNL of 30 samples at tt is
0.174 LSB with the schematic array and 0.142 LSB with the extracted one.

The placement figure (`make placement`, from the committed table) gives every group's centroid at the
centre (error 0 pitches) and no DNL from a linear threshold gradient of 1 mV per 100 um in any direction,
against 0.120 LSB for a table with every g5 unit on one side (tests/cases). The crossings of the
specification's ranges are recorded in `doc/crossings.rst` (every row met there). `doc/design_review.rst`
holds the review table and `doc/design_notes.rst` each design failure met, with its cause and fix.

Four planted faults are caught in run D2: the stage-2 pair's W and L exchanged (fails weak_inversion), the
32-unit group built from 31 units (two entries: it fails dnl on the transistors and model_dnl_lsb in the
model), and one unit's switch gate tapped from the neighbouring select line (fails lvs of tg_dac).

## Model

`tg/model.py` gives the gain of every code as A1·A2(I)·A_buf(I), where I is the tail current that the
drawn array gives at that code and trim, and A2(I) = gm1·R_L2·α/(1 + g_out·R_L2) is read from a sweep of
the cascoded stage-2 pair over the tail current (α the cascode's current division, 0.950 to 0.956, and
g_out·R_L2 0.012 to 0.018 over the corners, from the schematic's sweep in run D2). Its command bench
`model` (`tg/model_bench.py`) simulates stage 1 alone, the stage-2 pair, the buffer alone and the
extracted tg_dac on tg_trim at the corner and at the trim point, and the whole macro at code 63 for the
comparison. In run D2 the model agrees with the transistors (tg_dac extracted, the rest schematic) within
0.0008 dB at code 63 at every corner, and its DNL equals the dnl bench's within 0.0002 LSB. It also gives
the input noise (model 13.77 uVrms at tt, against 13.77 from the noise bench), the trimmed gain and a
seeded Monte Carlo yield whose unit sigma is estimated from each sample's simulated array.
`make model-yield` draws 100000 dies on each of 10 mismatch samples at tt, ss_cold and ff_hot (run M1, commit
3eefa01, model on the samples' extracted arrays): least yield 99.999, 99.904 and 100.000 %.

The datasheet records the long sweeps too (run E2, `make long` at commit ba7b73b, tt, extracted): with the
output set for 200 mVpp, THD is above -40 dBc at codes 0 to 30, and the input noise is above 20 uVrms at
codes 0 to 3. The specification sets both at code 63.

Not built, and listed in `signoff/pending`: the specification's later work (a shunt-diode linearizer and
a second channel).

## Commands

    make check      # the test command: the layout, Python tests, signoff run on tg_dac.toml and texel_gain.toml, the pending list
    make layout     # build/layout/tg_dac.gds from layout/tg_dac.tcl and the placement table
    make layout-png # doc/tg_dac_layout.png from the built GDS
    make placement  # centroid errors and gradient DNL of the array's placement table
    make crossings  # the benches once at each crossing of crossings/texel_gain.toml (outside CI)
    make characterise  # the datasheet's curves at tt, ss_cold and ff_hot (outside CI)
    make long       # THD and input noise at every code at tt (outside CI, about 35 minutes)
    make model-yield   # the model's yield on 100000 dies a sample (outside CI)
    make datasheet RUN_NAME=... CHAR_NAME=... LONG_NAME=... YIELD_NAME=...  # doc/ds_*.png and doc/datasheet_tables.rst
    make demo       # the whole macro at tt: gain for every code as a table

`make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner while designing. `.ci/run` installs what the
checks use and calls `make check`.

## Tools

The project needs `signoff`, the sign-off command of this workplace. `signoff run signoff/tg_dac.toml` checks
the drawn array (DRC in Magic and KLayout, LVS with netgen, extraction, its mismatch row and its layout
fault), and `signoff run signoff/texel_gain.toml` runs every bench at every corner and the fixed-seed
mismatch runs, holds each figure to the specification and plants the circuit faults of `tests/faults/`. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed is
on the pending list. The project also needs ngspice (45), Magic, netgen, KLayout, the sky130A kit under
`$PDK_ROOT`, GNU make, and Python 3 with numpy, scipy, matplotlib (the datasheet's plots) and pytest.
