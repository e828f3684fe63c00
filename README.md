# Texel-Gain

Texel-Gain is a 6-bit programmable-gain amplifier macro for the ADC input of a mixed-signal microcontroller,
on SKY130 (sky130A, 1.8 V devices). Its differential gain is linear in magnitude with the code,
(code + 4)/67 of the gain at code 63, which is 24 dB after a production trim, and its input noise is about
11.5 uVrms from 1 kHz to 1 MHz (run D12, schematic with tg_dac extracted). The gain law comes from a weak-inversion pair whose tail current is set by a
current-steering DAC, I_tail = (code + 4)·I_u, with I_u derived from the chip's PTAT reference. In weak
inversion gm = I/(n·U_T), and the loads are the same resistor as the PTAT generator's, so U_T and the sheet
resistance cancel and a 4-bit geometric trim takes out n's spread and the die's mismatch.

The specification's limits are the locked files `signoff/texel_gain.limits.toml` (the macro) and
`signoff/tg_dac.limits.toml` (the drawn array alone). The cells are SPICE in `cells/`, one subcircuit a
file with the reason for each size beside the device. `tg_dac` and `tg_trim` are written by
`cells/gen_tg_dac.py` and `cells/gen_tg_trim.py`, and a test holds each committed netlist to its
generator's output. The array is drawn by `layout/tg_dac.tcl` (Magic, the kit's device generators) from
the placement table `layout/tg_dac_placement.txt`. The benches are plain ngspice decks in `benches/`, and
the production trim, the measurements, the placement figure, the drawing's own checks and the model of
errors and noise are Python in `tg/`. The datasheet is `doc/datasheet.rst`.

## Block diagram

    inp/inn --50R-->[tg_stage1]--o1p/o1n-->[tg_stage2]--o2p/o2n-->[tg_buffer]--> outp/outn (2 pF each)
                     degenerated  |  --vcas-->  WI pair + cascode,     source followers,
                     NMOS pair,   |             res loads              body at source
                     res loads [tg_lin] diode pair on 2·I_d (lin = 1)
                            ^ vbn               ^ tail
                            |                   |
    iref (PTAT, 10 uA) -->[tg_bias]--idac-->[tg_trim]--vgn/vgc-->[tg_dac]<-- g5..g0
                          low-voltage input, unary ratio mirror,  67 unit cells, common
                          cascoded copies    cascoded, reference  centroid (drawn), inverters
                                               ^ t3..t0
    pd ---> tg_bias, tg_trim (every gate line off)

The macro has no feedback amplifier and no self-biased block: tg_bias is driven by iref, and every other
bias follows from it. The specification's stability rows therefore do not apply. Start-up from power-down
is the wake row, and the startup bench shows power-up and wake with no state left without current.

## Pins

| pin | type | direction | allowed range |
|---|---|---|---|
| vdd, vss | supply | - | 1.62 to 1.98 V |
| inp, inn | analog | input | common mode 0.9 V, through 50 ohm a side |
| outp, outn | analog | output | 2 pF a side; common mode 0.70 to 1.39 V, with code and supply |
| iref | analog | input, sunk | 10 uA PTAT at 27 C; the pin sits at 0.69 to 0.74 V, at least 0.88 V under vdd; see below |
| pd | digital | input | static CMOS level; 1 powers down and opens the iref path |
| g5 .. g0 | digital | input | static CMOS levels, gain code (g5 MSB) |
| t3 .. t0 | digital | input | static CMOS levels, trim code, default 8 (1000) |
| lin | digital | input | static CMOS level; 1 selects the linearizer mode |

The ports of `texel_gain` (`cells/texel_gain.spice`) are `vdd vss inp inn outp outn iref pd g5 g4 g3 g2
g1 g0 t3 t2 t1 t0 lin`.

## Modes

With lin = 0 the macro is the amplifier described above. With lin = 1, tg_lin puts a diode-connected NMOS
pair on stage 1's outputs o1p and o1n, their sources joined on a cascoded copy of 10.5 units (2·I_d, 52.5 uA at
27 C) of tg_bias's untrimmed PTAT reference. The pair is drawn like the stage-2 pair (L 0.18, body at vss,
weak inversion), so its 2·n·U_T·atanh predistorts the pair's tanh: stage 2's output follows the diodes'
current, and the resistor's share of stage 1's signal current keeps part of the third order. To hold o1's
common mode, and with it the tail's and the DAC's headroom, lin mode shorts 5 of the 14 segments of each
of R_L1's chains, and stage 1 runs on 30 units instead of 22.5 for its own linear range: (I1' + I_d)·R_L1' =
I1·R_L1 within 1 %. In run D12 (the Results below; schematic with tg_dac extracted) the gain at code 63
after lin mode's own trim is lower, 14.66 to 14.96 dB over the corners. Lin mode has its own production trim code, picked as normal
mode's is: code 63 is aimed at 14.92 dB at 1.8 V and 27 C, 0.12 dB above the mode's target of 14.8 dB, the
centre of its drift from the trim point to the corners (-0.26 to +0.01 dB, design notes). The
microcontroller stores one code per mode. The gain law, (code + 4)/67, is the same. A mode change settles
to 1 % within 2.8 to 3.4 us, and lin mode draws 1.22 mW at tt against 0.99 mW (same run).


iref enters through a low-drop switch (20 mV at ss_cold) into a wide-swing cascoded diode, so the pin sits
at V_GS of the L 6 mirror device: 0.69 to 0.74 V, which leaves 0.886 to 1.29 V under vdd over the corners
(row iref_margin, at least 0.8 V). The cascode gates come from their own branch, fed by an uncascoded copy
of the input device, so that the bias has no state without current. The generator that feeds iref must:

| requirement | value |
|---|---|
| current | 10 uA at 27 C, PTAT (ΔVBE across res_high_po, see below) |
| compliance | full current with its output at vdd - 0.88 V (at 0.74 V when vdd is 1.62 V) |
| stability against the PTAT law | within ±0.85 % of its 1.8 V, 27 C value from 1.62 to 1.98 V and -40 to 85 C, at the pin's voltage (0.69 to 0.74 V); its output resistance over that swing counts in the same allowance |
| supply | within 50 mV of vdd; with pd high it may stay on |

The gain at code 63 moves by 0.1115 to 0.1119 dB for each per cent of iref in normal mode and by 0.0630 to
0.0636 dB in lin mode, where the diodes' current follows iref too (run S1: the ac bench with the PTAT current
1 % low and high in both modes at the five corners, `signoff sim signoff/texel_gain.toml ac --corner
tt,ss_cold,ff_hot,ss_hot_low,ff_hot_low --at ptat_scale=0.99,1.01 --at lin=0,1` on commit 823b875, schematic
with the extracted array). The allowance is what the trimmed gain has left over 30 dies. The bench model's
own distribution (`benches/ptat.inc`: an NMOS diode and cascoded copy, then a PMOS diode and copy of L 2)
moves the gain by -0.0625 dB at ss_cold and +0.0464 dB at ff_hot against an ideal source (row
iref_source_shift), 0.56 % and 0.42 % of iref. With it two 30-die trim runs of the same circuit leave at
least 0.053 dB at ss_cold and 0.061 dB at ff_hot (runs T5 and T7 below, 60 dies a corner: the wake's
devices, added between them, draw their own mismatch, so T7's dies differ from T5's), another 0.47 % and
0.55 %. A generator may therefore move by 1.03 % and 0.96 % in all, and the table gives 0.85 %, which is
0.095 dB of gain in normal mode and 0.054 dB in lin mode. An output resistance alone would use the whole allowance at 25 V / I_ref (3.5 MΩ at 7 uA, 1.8 MΩ at
13.5 uA), because the pin moves by at most 0.21 V from its trim point (source bench, run D4).

The trim's mismatch run repeated with the generator model moved to the allowance shows it: with
`ptat_move = 0.0045` the model's current leaves the PTAT law by a further 0.45 % at 85 C and -0.45 % at -40
C, 0.87 % at ff_hot and 1.01 % at ss_cold in all, each at least the allowance. Every die stays in the
window (`make trim-mismatch PTAT_MOVE=0.0045`, schematic with the extracted array, 30 dies a corner):

| run | commit | generator model | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|---|
| T5 | 823b875 | as built | 23.653 to 23.982 | 24.087 to 24.339 |
| T6 | 823b875 | moved 0.45 % | 23.601 to 23.932 | 24.136 to 24.389 |
| T7 | 25512da (with the wake path) | as built | 23.674 to 24.047 | 24.094 to 24.310 |
| T8 | 25512da | moved 0.45 % | 23.623 to 23.998 | 24.144 to 24.360 |
| T9 | 3f54a66 (stage 1 at 1.5 times the current) | as built | 23.682 to 24.011 | 24.151 to 24.323 |

The largest trim step in T7 and T8 is 0.1433 to 0.1467 dB; at the corners themselves the two commits give
the same trimmed gain within 1e-6 dB. Run T9 is T7's command on stage 1 at 1.5 times the current, with the
same largest step; the moved model was not run on it.

The gain's temperature behaviour assumes that the chip's generator makes its PTAT current as ΔVBE across a
res_high_po resistor 1.41 um wide drawn as one segment of 22.13 um, as the bench model does. The loads are
chains of 1 um segments, whose contacts carry about half of each segment's resistance with a smaller
temperature coefficient, and that difference offsets the weak-inversion pair's loss of gain at cold. The
trim removes an error that holds at 27 C and 1.8 V. A generator whose resistor is itself built from 1 um
segments (two parallel chains of 21, 10.07 uA at 27 C) loses the offset:

| corner | tt | ss_cold | ff_hot | ss_hot_low | ff_hot_low |
|---|---|---|---|---|---|
| one segment of 22.13 um (dB) | 24.23 | 23.91 | 24.28 | 23.96 | 24.00 |
| 1 um segments (dB) | 24.17 | 23.77 | 24.40 | 24.07 | 24.12 |

(trim bench, run P2 for the segments and run D4 for one segment; the row's limits are 23.6 to 24.4 dB, so a
generator of 1 um segments leaves no margin at ff_hot).

With pd high the iref path opens and the macro draws no current from iref: a generator that stays on rises
to its own supply. With the generator's supply 50 mV below and above vdd, 0.86 and 0.94 nA flow into the
pin at ff_hot (row iref_powerdown, at most 1 uA; run D4).

## Layout

tg_dac is drawn: 67 unit cells and 54 dummies on an 11 × 11 grid (a 9 × 9 core inside a ring of dummies)
at a pitch of 9.4 × 13.0 um, g0 at the centre and every group's centroid on it. Each row carries 20 tracks
with vss shields beside vgn, tail and vgc. Below the array, each code bit has an input inverter and two
equal drivers, one for the select line and one for the dump line, so that their couplings cancel. The
array's return current runs in a metal4 mesh of 3 um straps over the columns, fed from both ends, inside a
p+ guard ring; the drivers have their own vss rail, which meets the array's only at the vss pin (metal4,
bottom right). The cell is 121.1 × 165.4 um, 20,037 um². `make layout-png` renders
`doc/tg_dac_layout.png`, a map of the sites by group with the DRC and LVS results of a signoff run. The
other blocks are not drawn yet, and the top keeps estimated wire capacitance for their connections.

The C-only extraction cannot see the return path's resistance, so `tg/ir_drop.py` builds a resistor
network of the drawn vss metal (metal1 to metal5 and their vias, the kit's typical sheet and via
resistances) from the GDS and injects each unit's current where its source meets the vss wiring. At
2.8 uA a unit (ff_hot) the unit sources sit 0.059 to 0.072 mV above the vss pin (`make ir-drop` on the
drawing of commit 5174f8e, unchanged since; arithmetic on the drawn metal, no simulation). A test holds
the worst rise to 0.1 mV and the spread of the rises to 0.02 mV, and sees both fail on a copy of the GDS
with 10 of the 11 metal4 straps removed (0.107 to 0.264 mV); the drawing before the mesh gave 1.75 to
4.61 mV.

LVS does not see where a unit sits, so `tg/taps.py` reads each site's select and dump taps from the GDS
alone (its switch gates followed through the drawn metal to the row tracks and back through the drivers to
the pins g5..g0). A test compares every site with the placement table and sees the comparison fail, naming
both sites, on a copy of the GDS in which a g5 and a g1 unit exchange their taps. The layout map is
coloured from what the GDS holds, and marks any site where it differs from the table.

## Results

Every figure comes from run D12: `bash .ci/run` (which calls `make check`) in a fresh clone of commit
6c3e5d6 on 2026-12-24, unless a line names another run. Against run D11 (the same of commit 1543458),
stage 1 and tg_lin at 1.5 times the current on two thirds of the impedance lowered the input noise, raised
the bandwidth, the power and the times of wake, power-up and mode change, and gave stage 1's and tg_lin's
devices new draws in the mismatch samples; the gains moved by at most 0.01 dB (design notes). tg_dac.toml ends SIGNOFF PASS; texel_gain.toml ends SIGNOFF OPEN, its only
failures the lin-mode rows thd400_lin and thd600_lin, which stand in `signoff/pending` with their attempts
(as do the stretch rows codestep_glitch and wake_aim). In the macro, tg_dac is simulated from its extracted layout (C only)
and every other block from its schematic (transistors with junction areas and estimated wire capacitance).
iref comes from the transistor generator model. Corners: tt (1.8 V, 27 C), ss_cold (ss, resistors and
capacitors high, 1.62 V, -40 C), ff_hot (ff, low, 1.98 V, 85 C), and the project's ss_hot_low and
ff_hot_low (ss or ff, low, 1.62 V, 85 C). The trim is picked at 1.8 V and 27 C on each corner's process,
then the gain is measured at the corner.

| row | limit | tt | ss_cold | ff_hot | ss_hot_low | ff_hot_low | bench |
|---|---|---|---|---|---|---|---|
| gain at code 63 after trim | 23.6 to 24.4 dB | 24.23 | 23.92 | 24.28 | 23.97 | 24.00 | trim |
| gain at code 63 before trim (reported) | - | 24.23 | 23.92 | 24.28 | 24.11 | 24.00 | trim |
| gain range, code 0 to 63 | >= 22 dB | 23.87 | 23.73 | 23.89 | 23.86 | 23.87 | ac |
| DNL | <= 0.5 LSB | 0.063 | 0.078 | 0.063 | 0.064 | 0.064 | dnl |
| input noise, 1 kHz to 1 MHz, code 63 | <= 20 uVrms | 11.45 | 10.62 | 11.80 | 11.71 | 11.85 | noise |
| the same at 1.62 V and 85 C, tt and ss with high resistors (project row input_noise_hot) | <= 20 uVrms | 12.60 | 13.28 | | | | noise |
| THD, code 63, 200 mVpp, 100 kHz (worse of trim 8 and 0) | <= -40 dBc | -49.18 | -44.92 | -52.29 | -52.09 | -52.15 | thd |
| -3 dB bandwidth, code 63, 2 pF | >= 5 MHz | 9.98 | 8.72 | 11.63 | 11.00 | 11.27 | ac |
| supply power, code 63 | <= 1.6 mW (tt) | 0.991 | | | | | power |
| gm/ID at code 63 over code 0 | >= 0.9 | 0.941 | 0.926 | 0.944 | 0.939 | 0.943 | ac |
| the same at trim 15 (project row) | >= 0.9 | 0.938 | 0.923 | 0.942 | 0.937 | 0.941 | ac |
| largest trim step at code 32 | <= 0.15 dB | 0.1442 | 0.1443 | 0.1439 | 0.1439 | 0.1439 | trim |
| trim down, code 0 against 8 | >= 12 % | 12.40 | 12.41 | 12.38 | 12.37 | 12.38 | trim |
| trim up, code 15 against 8 | >= 12 % | 12.26 | 12.27 | 12.23 | 12.23 | 12.23 | trim |
| whole macro, gain at code 63 (transient) | 23 to 25 dB (tt) | 24.16 | | | | | function |
| whole macro, worst law error, codes 0/21/42/63 | <= 1.0 dB | 0.59 | 0.72 | 0.59 | 0.61 | 0.60 | function |
| wake from power-down | <= 10 us | 4.39 | 5.30 | 3.69 | 3.95 | 3.79 | function |
| power-down current, settled (stretch) | <= 1 uA (ff_hot) | | | 0.042 | | | power |
| least V_DS - V_dsat of sinks and cascodes (project row) | >= 50 mV | 81.4 | 65.7 | 67.7 | 73.4 | 68.7 | ac |
| V_DS of a stage-2 pair device, code 63 (project row) | >= 0.12 V | 0.203 | 0.164 | 0.237 | 0.230 | 0.230 | ac |
| vdd - V(iref) (project row iref_margin) | >= 0.8 V | 1.103 | 0.895 | 1.289 | 0.886 | 0.926 | ac |
| the generator's share of the gain's drift from the trim point (project row iref_source_shift) | -0.1 to 0.1 dB | 0 | -0.062 | 0.047 | -0.019 | -0.017 | source |
| tail current at code 63, 1.62 V against 1.8 V (project row) | -0.2 to 0.2 % (tt) | -0.139 | | | | | source |
| tail current at code 63, 1.98 V against 1.8 V (project row) | -0.2 to 0.2 % (tt) | 0.123 | | | | | source |
| worst settling of five code steps to 0.1 % (project row) | <= 0.5 us | 0.194 | 0.233 | 0.192 | 0.171 | 0.172 | codestep |
| worst error during a code step over the step (stretch, aim 3) | - | 8.9 | 6.3 | 9.5 | 4.5 | 6.6 | codestep |
| model against transistors, gain at code 63 | <= 0.25 dB | 0.0007 | 0.0006 | 0.0008 | 0.0008 | 0.0008 | model |
| the same in lin mode (project row) | <= 0.25 dB | 0.0007 | 0.0006 | 0.0008 | 0.0009 | 0.0008 | model |
| model against transistors, worst of ten codes and trims 0, 8, 15, both modes (project row; aim 0.1 dB) | <= 0.25 dB | 0.0008 | 0.0007 | 0.0009 | 0.0011 | 0.0010 | model |
| model's DNL (project row) | <= 0.5 LSB | 0.063 | 0.078 | 0.062 | 0.064 | 0.064 | model |
| INL against the best line (stretch, model) | <= 1 LSB | 0.574 | 0.696 | 0.577 | 0.568 | 0.588 | model |
| model yield, 100000 dies, normal mode (reported) | - | 100 | 100 | 100 | 100 | 100 | model |
| model yield, 100000 dies, lin mode (reported) | - | 100 | 100 | 100 | 100 | 100 | model |

Rows judged with the generator's supply 50 mV below and above vdd (ptat_dsup -0.05 and +0.05 V):

| row | limit | corner | -50 mV | +50 mV | bench |
|---|---|---|---|---|---|
| current into iref with pd high (iref_powerdown) | <= 1 uA | ff_hot | 0.00086 | 0.00094 | power |
| power-up: tail current within 1 % of its operating point after a 1 us supply ramp (powerup) | <= 10 us | ss_cold | 5.05 | 5.00 | startup |
| wake: the same after pd falls (wake_generator) | <= 10 us | ss_cold | 5.37 | 5.32 | startup |
| the same against its aim (wake_aim, stretch) | <= 3 us | ss_cold | 5.37 | 5.32 | startup |

The power-down current is averaged over 40 us from the power-down operating point, which the transient
after a pd edge reaches within about 0.3 ms (at ff_hot 36.4 nA averaged over 300 to 400 us after the edge
against 36.1 nA at the operating point, design notes, before the linearizer); it reads 42 nA at ff_hot in
run D12 (38 nA before the wake path, whose comparator and switch leak the rest) and moved by less than
0.01 % over the window in run D7.

The supply term of the DAC current is -0.139 % at 1.62 V and +0.123 % at 1.98 V at tt (-0.13 to -0.20 %
and +0.10 to +0.18 % at the other corners' processes and temperatures), against -0.85 % and +0.48 % before
the copies were cascoded.

The code steps are 31 to 32, 32 to 31, 62 to 63, 63 to 0 and 0 to 63 with 3 mV DC at the input. The large
steps settle without overshoot; the steps of one LSB at the major carry first err by 4.5 to 9.5 times
their size, above the aim of 3 (listed in `signoff/pending`), because each bit's dump line switches one
inverter delay after its select line and a unit's internal node swings about 0.8 V between the two states. Before the array was redrawn (run K1 in `doc/design_notes.rst`) the worst settling was 0.41 to
0.64 us and the worst error 25.7 to 28.9 times the step.

Lin mode (lin = 1), same run. Its gain law rows use the same benches as normal mode; THD at 400 and 600
mVpp comes from the swing bench, which corrects its input by the fundamental of a first transient and
prints the output's level (399.7 and 596.5 mVpp at ss_cold). The normal-mode figures at 400 and 600 mVpp are
reported beside them.

| row (lin mode unless named) | limit | tt | ss_cold | ff_hot | ss_hot_low | ff_hot_low | bench |
|---|---|---|---|---|---|---|---|
| gain at code 63 after lin mode's trim (reported) | - | 14.93 | 14.66 | 14.96 | 14.87 | 14.81 | trim |
| gain range, code 0 to 63 | >= 22 dB | 23.87 | 23.73 | 23.89 | 23.86 | 23.87 | ac |
| DNL | <= 0.5 LSB | 0.063 | 0.078 | 0.062 | 0.063 | 0.064 | dnl |
| input noise, 1 kHz to 1 MHz, code 63 | <= 20 uVrms | 16.55 | 15.43 | 17.11 | 17.11 | 17.16 | noise |
| the same at 1.62 V and 85 C, tt and ss with high resistors (project row input_noise_lin_hot) | <= 20 uVrms | 18.12 | 18.99 | | | | noise |
| THD, code 63, 200 mVpp (worse of trim 8 and 0) | <= -40 dBc | -58.17 | -54.00 | -61.69 | -61.31 | -61.48 | thd |
| THD, code 63, 400 mVpp | <= -45 dBc | -48.01 | -43.29 | -51.77 | -51.35 | -51.53 | swing |
| THD, code 63, 400 mVpp, normal mode (reported) | - | -39.19 | -34.71 | -42.39 | -42.19 | -42.25 | swing |
| THD, code 63, 600 mVpp | <= -40 dBc | -39.61 | -33.86 | -43.74 | -43.34 | -43.49 | swing |
| THD, code 63, 600 mVpp, normal mode (reported) | - | -31.85 | -27.25 | -35.13 | -34.92 | -34.98 | swing |
| -3 dB bandwidth, code 63, 2 pF | >= 5 MHz | 21.80 | 18.55 | 25.93 | 23.78 | 24.91 | ac |
| least V_DS - V_dsat of sinks and cascodes | >= 50 mV | 81.4 | 65.7 | 67.7 | 67.6 | 68.7 | ac |
| supply power, code 63 | <= 1.6 mW (tt) | 1.222 | | | | | power |
| largest trim step at code 32 | <= 0.15 dB | 0.1442 | 0.1443 | 0.1439 | 0.1439 | 0.1439 | trim |
| trim down, code 0 against 8 | >= 12 % | 12.40 | 12.41 | 12.38 | 12.38 | 12.38 | trim |
| trim up, code 15 against 8 | >= 12 % | 12.26 | 12.27 | 12.23 | 12.23 | 12.23 | trim |
| mode change settled to 1 % (both directions, lin = 0 and 1) | <= 10 us | 3.3 | 3.4 | 2.8 | 3.1 | 2.8 | modechange |

Lin mode misses -45 dBc at 400 mVpp at ss_cold and -40 dBc at 600 mVpp at tt and ss_cold; both rows stand in
`signoff/pending` with three attempts and the reason (`doc/design_notes.rst`): with o1's common mode held,
the resistor's share of stage 1's current and stage 1's own swing cannot both be small at ss_cold, and the
noise row bounds the diodes' current. Against normal mode, lin mode gains 8.6 to 9.4 dB of THD at 400 mVpp
and 6.6 to 8.6 dB at 600 mVpp.

The 30-sample trim in lin mode with its earlier target (code 63 aimed at 14.8 dB at the trim point; run T4:
the command of `make trim-mismatch-lin` on commit 5ab2e70, schematic with tg_dac extracted; not run again
with the centred target, which moves every die up by one trim step of about 0.144 dB or none): trimmed gain at code 63 14.404 to 14.681 dB at ss_cold
(σ 0.072) and 14.773 to 14.899 dB at ff_hot (σ 0.036), from 13.986 to 15.129 and 14.491 to 15.213 dB
untrimmed; trim codes 4 to 11 and 5 to 10; largest step 0.1428 to 0.1472 dB; down 12.24 to 12.51 %, up
12.10 to 12.39 %.

Fixed-seed mismatch runs at tt, same run:

| row | limit | samples | figure | bench |
|---|---|---|---|---|
| array_dnl, extracted array alone (tg_dac.toml) | <= 0.5 LSB | 30 | worst 0.168 | array |
| DNL of the macro (dnl_mismatch) | <= 0.5 LSB | 30 | worst 0.151 | dnl |
| largest trim step (trim_step_mismatch, project row) | <= 0.15 dB | 30 | 0.14358 to 0.14650 dB | trim |
| gain at code 63 after trim (gain63_trimmed_mismatch, project row) | 23.6 to 24.4 dB | 30 | 24.11 to 24.26 dB (σ 0.046) | trim |
| gain at code 63 before trim (reported) | - | 30 | 23.75 to 24.93 dB (σ 0.26); trim codes 3 to 11 | trim |
| THD at code 63 (thd_mismatch, project row) | <= -40 dBc | 10 | worst -45.43 dBc | thd |
| input-referred offset at code 63 (offset_mismatch, reported) | - | 30 | σ 0.65 mV; mean ± 3σ -2.02 to +1.88 mV | dnl |
| model yield on trimmed gain, DNL and trim step, 100000 dies a sample (model_yield, stretch) | - | 2 at each of tt, ss_cold, ff_hot | 99.998 to 100 % | model |

Stage 1's and tg_lin's devices changed, so their draws differ from run D11's in every sample (there: THD
worst -44.73 dBc, offset σ 0.70 mV, untrimmed gain 23.73 to 24.86 dB), while the worst DNL, the trim steps and the trimmed range came out as in
run D11. The mismatch samples draw the generator model's transistors too, so the untrimmed spread includes the
generator's own mismatch (σ 0.26 dB against 0.18 dB with the ideal source in run D3). The trim's mismatch run at ss_cold and ff_hot (run T9 in the table of the generator's requirement above, 30
samples each) gives a trimmed gain of 23.682 to 24.011 dB at ss_cold and 24.151 to 24.323 dB at ff_hot,
with the largest step 0.1433 to 0.1467 dB (runs T5 and T7, before stage 1 at 1.5 times the current: 23.653
to 24.047 dB and 24.087 to 24.339 dB). Every die meets the row, but not the aim of 0.2 dB inside the band
(least margin 0.077 dB, 0.053 dB in runs T5 and T7, listed in `signoff/pending` with its attempts and cause).

With tg_dac simulated from its schematic instead, the bandwidth and the DNL at the five corners equalled
the extracted figures within 0.001 MHz and 1e-6 LSB in run D2 (`signoff sim signoff/texel_gain.toml ac
dnl --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_low --schematic` at commit 1a53649, the drawing before
the redraw); this was not rerun on the new drawing. The C-only extraction adds capacitance inside the
array, whose only node on the signal path is tail, and the DNL comes from a DC operating point at each
code; the code steps are the figures that the extraction moves.

The placement figure (`make placement`, from the committed table and the built GDS) gives every group's
centroid at the centre (error 0 pitches) and no DNL from a linear threshold gradient of 1 mV per 100 um in
any direction, against 0.120 LSB for a table with every g5 unit on one side (tests/cases). Quadratic
gradients of 1 mV at 100 um from the centre give 0.0020 LSB (x², code 2), 0.0021 LSB (y², code 8) and
0.0008 LSB (xy, code 4), and the drawn vss drop 0.00004 LSB. The crossings of the specification's ranges
are recorded in `doc/crossings.rst` (run X3, every row judged there met). Run X3 is of commit 820f7ac, before
the bias input, the linearizer and stage 1 at 1.5 times the current, and ran normal mode only, so lin mode
has not been run at the crossings. `doc/design_review.rst` holds the review
table and `doc/design_notes.rst` each design failure met, with its cause and fix.

Seven planted faults are caught in run D12: the stage-2 pair's W and L exchanged (fails weak_inversion), the
32-unit group built from 31 units (two entries: it fails dnl on the transistors and model_dnl_lsb in the
model), the iref switch's gate tied to vdd so that it never opens (fails iref_powerdown: 13.6 uA), the
cascode-bias branch fed from a copy that its own line cascodes (fails wake_generator: the bias rests
without current for the whole 14 us record), lin mode's load switches tied off so that R_L1 is never
shortened (fails headroom_lin: -75.1 mV at ss_hot_low; normal mode is unchanged), and one unit's switch gate tapped from the
neighbouring select line (fails lvs of tg_dac).

## Model

`tg/model.py` gives the gain of every code and trim as A1·A2(I)·A_buf(I) in both modes, where I is the
tail current that the drawn array gives at that code and trim, and A2(I) = gm1·R_L2·α/(1 + g_out·R_L2) is
read from a sweep of the cascoded stage-2 pair over the tail current (α the cascode's current division,
0.950 to 0.956, and g_out·R_L2 0.013 to 0.019 over the corners). A1 is stage 1's own, 2·R_L1/(R_s + 2/gm1)
in normal mode and 2/((G_L' + g_d)(R_s + 2/gm1')) in lin mode, where the diodes carry g_d/(G_L' + g_d) of
stage 1's signal current (0.530 to 0.535 over the corners in run D12). Its command bench `model`
(`tg/model_bench.py`) simulates the extracted tg_dac on tg_trim at nine codes and every trim, stage 1 with
tg_lin, the stage-2 pair and the buffer alone in each mode, at the corner and at the trim point, and the
whole macro at codes 0, 1, 2, 4, 8, 16, 31, 32, 48 and 63 and trims 0, 8 and 15 in each mode. In run D12
the model agrees with the transistors (tg_dac extracted, the rest schematic) within 0.00115 dB at every
one of these points, in both modes and at every corner. In a mismatch sample the macro runs only its first
point (code 63, default trim), because there the blocks draw other devices than the macro.

The model's DNL (row model_dnl_lsb) comes from the law bench (`python3 -m tg.model_bench law`), which runs
the model bench's own decks for the gain of every code at the corner and nothing else: the macro's first
point for the tail's potential, the array and the three stages in normal mode, 37 s a run at ss_cold
against about 3 minutes for the model bench. Its figures equal the model bench's (0.077779 LSB at ss_cold in both in run D12), and the planted 31-unit fault reruns it instead of the model bench at every corner.

The yield draws every die's mismatch from block runs of the bench (`tg/draws.py`): 300 instances of a
small block in one deck, each drawing its own mismatch, solved at the corner and then at the trim point
with the same draws. Every block is built from its cell's schematic device lines (tg_dac's unit too, not
its extraction). Each sigma is printed with its 95 % interval; in run D12 at tt (tg_lin's diodes and tail are 1.5 times as wide
as in run D11, so g_d's sigma and the diode share's fell, and R_L1/R_s follows from 84 and 18 segments):

| drawn | block (300 instances) | sigma at tt | 95 % interval | over the corners |
|---|---|---|---|---|
| DAC unit current | tg_dac's unit (source, switch, cascode) | 0.865 % | 0.800 to 0.940 % | 0.652 to 1.179 % |
| trim leg current | tg_trim's leg and its switch | 0.564 % | 0.523 to 0.614 % | 0.417 to 0.729 % |
| reference, idac/iref | tg_bias's two mirrors | 1.706 % | 1.580 to 1.855 % | 1.323 to 2.374 % |
| load segment | res_high_po 1.41 x 1 um | 2.473 % | 2.290 to 2.689 % | 2.466 to 2.491 % |
| R_L1/R_s (from the segment) | 84 over 18 segments | 0.642 % | 0.595 to 0.698 % | 0.640 to 0.647 % |
| R_L2 pair's ratio (from the segment) | 8 segments a side | 1.237 % | 1.145 to 1.344 % | 1.233 to 1.246 % |
| stage-2 pair's offset | tg_stage2's pair and cascodes | 0.330 mV | 0.306 to 0.359 mV | 0.330 to 0.331 mV |
| stage-2 pair's n (gm/I_D) | the same | 0.0014 % | 0.0013 to 0.0015 % | 0.0010 to 0.0017 % |
| lin mode's diode g_d | tg_lin's diodes and tail | 0.157 % | 0.145 to 0.171 % | 0.121 to 0.210 % |
| lin mode's diode share (from g_d and the segment) | - | 0.173 % | 0.160 to 0.188 % | 0.166 to 0.187 % |

The kit draws only the threshold of nfet_01v8, so n hardly moves. Each die then takes its trim code at
the trim point as production does, and passes when its largest trim step there is at most 0.15 dB, its
DNL at the corner within 0.5 LSB and its trimmed gain at code 63 within 23.6 to 24.4 dB (lin mode: 14.8
dB, its own target, within 0.4 dB). Over 100000 dies a mode in run D12 (model) the yield is 100 % at every
corner in both modes (in run D11 one lin-mode die in 100000 missed the gain window at ss_cold, where the
nominal trimmed gain sits 0.26 dB inside it; 0.82 % missed in run D7, when lin mode's trim aimed at its
target at the trim point and the nominal gain sat 0.13 dB from the edge); no die misses on DNL or trim step. The
trimmed gain's sigma is 0.042 to 0.060 dB, most of it the trim's quantisation. Stage 1's devices, the
buffer and tg_trim's turn and replica devices are not drawn. In a mismatch sample each block deck draws
its own devices, so the model there describes a different die from the macro of that sample (0.27 to 0.79 dB apart at code 63 in run D12's samples); the agreement rows are judged at the corners, where nothing is
drawn, and in a sample the macro runs its first point alone.
`make model-yield` draws the yield again, with any number of dies, from the blocks that the sign-off run
keeps in each corner's folder.

The datasheet records the long sweeps too (run E6, `make long` at commit fc5afda, tt, extracted): with the
output set for 200 mVpp, THD is above -40 dBc at codes 0 to 30, and the input noise is above 20 uVrms at
codes 0 to 3. The specification sets both at code 63.

Not built, and listed in `signoff/pending`: the second channel and the later parts of the third review
(the datasheet's signal range and PGA characteristics, one self-contained datasheet, lin mode and the
new model in the generated datasheet).

## Commands

    make venv       # build/venv with the project's Python packages (numpy, scipy, matplotlib, klayout, pytest)
    make demo       # the whole macro at tt: gain for every code as a table (about 45 s)
    make sim BENCH=ac CORNER=ss_cold   # one bench at one corner while designing (10 to 40 s)
    make check      # the test command: the layout, Python tests, signoff run on tg_dac.toml and texel_gain.toml, the pending list
    make test       # the Python tests (about 1.5 minutes)
    make layout     # build/layout/tg_dac.gds and its unit source points from layout/tg_dac.tcl and the placement table
    make layout-png # doc/tg_dac_layout.png from the built GDS and the last signoff run of tg_dac.toml
    make placement  # centroid errors and the DNL of linear, quadratic and vss-drop gradients through the placement
    make ir-drop    # each unit source's rise above the vss pin in the built GDS
    make crossings  # the benches once at each crossing of crossings/texel_gain.toml (outside CI)
    make trim-mismatch # the trim bench on 30 mismatch samples at ss_cold and at ff_hot (outside CI; PTAT_MOVE=0.0045 moves the generator model to its allowance, JOBS=N runs N at once)
    make trim-mismatch-lin # the same in lin mode, with its own trim (outside CI)
    make ptat       # trimmed gain with R_ptat of 1 um segments, and the gain with iref 1 % off (outside CI)
    make characterise  # the datasheet's curves at tt, ss_cold and ff_hot (outside CI)
    make long       # THD and input noise at every code at tt (outside CI)
    make model-yield   # the model's yield drawn again from the sign-off run's blocks (outside CI)
    make datasheet RUN_NAME=... CHAR_NAME=... LONG_NAME=... YIELD_NAME=...  # doc/ds_*.png and doc/datasheet_tables.rst

Every target that runs Python makes `build/venv` first and puts it ahead on PATH, so the benches' scripts
and the tests never use the system's python, which may lack numpy. `make demo` and `make sim` run their
one corner without mismatch samples; `SAMPLES=30` adds a fixed-seed mismatch run. `.ci/run` installs what
the checks use (make and python3-venv from Debian where missing) and calls `make venv` and `make check`.

## Tools

The project needs `signoff`, the sign-off command of this workplace. `signoff run signoff/tg_dac.toml` checks
the drawn array (DRC in Magic and KLayout, LVS with netgen, extraction, its mismatch row and its layout
fault), and `signoff run signoff/texel_gain.toml` runs every bench at every corner and the fixed-seed
mismatch runs, holds each figure to the specification and plants the circuit faults of `tests/faults/`. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed is
on the pending list. The project also needs ngspice (45), Magic, netgen, KLayout, the sky130A kit under
`$PDK_ROOT`, GNU make, and Python 3 with its venv module; `make venv` installs numpy, scipy, matplotlib
(the datasheet's plots), klayout (the return-path and tap checks read the GDS) and pytest.
