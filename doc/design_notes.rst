========================
Texel-Gain: design notes
========================

Each design failure met while building the macro: symptom, cause, fix. Figures name the run that gave them.

Runs named here: C1 is ``make check`` in a fresh clone of commit 6163920 on 2026-12-22, on the schematic
with estimated wire capacitance. D4 is ``signoff run`` on both configurations at commit fc5afda on
2026-12-23. B0 is the trim bench at the five corners on the circuit of commit 70f9bcd with the first
transistor generator model (below); B1 is the trim, source and power benches at the five corners on the
circuit of commit 70f9bcd with the generator model and benches of commit fc5afda. T3 is the command of
``make trim-mismatch`` (30 samples at ss_cold and ff_hot) on the cells and benches of commit fc5afda. L1 is
the set of design runs of the linearizer mode on 2026-12-23: plain ngspice decks around the benches'
harness at tt, ss_cold and ff_hot (.noise from 1 kHz to 1 MHz with each device's share, and a transient at
code 63 whose input is set from the ac gain alone, so its output falls 2 to 5 % short of 400 and 600 mVpp),
one per cell variant named below. D5 is ``make check`` in a fresh clone of commit 5ab2e70. T4 is the command
of ``make trim-mismatch-lin`` on the cells and benches of commit 5ab2e70. M4 is the set of design runs of
the model's draw decks on 2026-12-24: the decks that ``tg/draws.py`` writes, and first cuts of them, run
with plain ngspice at ff_hot under the header of ``signoff sim signoff/texel_gain.toml model --corner
ff_hot --samples 0``. D7 is ``make check`` in a fresh clone of commit 8ac1ac3. W1 is ``signoff sim`` of the
startup bench at ss_cold (generator supply 50 mV under, at and over vdd), the function bench at the five
corners, the power bench at ff_hot and the ac, trim and modechange benches at tt, ss_cold and ff_hot, on
commit 926ea14 and, for reference, on commit 2758acc, and the power bench at tt on commit 926ea14. W2 is the set of design decks of the wake: the
startup bench's wake transient alone with internal nodes saved and the macro's operating points, under the
headers of W1's runs (wake at ss_cold, generator supply 50 mV under vdd), and DC sweeps of a replica of the
wake detector in tg_bias alone with idac held at the macro's settled value, at the five corners, with the
kit's mismatch where a note says so. G0 and G1 are ``bash .ci/run`` in fresh clones of commit 2758acc on
2026-12-24 on one machine of 8 cores (G0 with design runs of one or two cores beside it, G1 with nothing
else running), D10 and D11 the same of commits 346368c and 1543458 (nothing else running). P1 is ``signoff
run`` on both configurations at commit dfc22f2, with other runs beside it. S1 is the ac bench with the PTAT
current 1 % low and high in both modes at the five corners, and T5 to T8 ``make trim-mismatch`` (T6 and T8
with ``PTAT_MOVE=0.0045``), as the README describes them. All of them simulate tg_dac from its extraction and
the other blocks from their schematics.

Block figures of the first cut
------------------------------

Operating points that used to stand beside the devices, from plain ngspice runs of the blocks with
``benches/ptat.inc`` during the first cut (schematic). They were not rerun after the trim and the array
changed.

============================================== ==================================================
figure                                         value
============================================== ==================================================
V(iref), tt and ss_cold                        0.90 V and 1.05 V (limit vdd - 0.3 V = 1.32 V at ss_cold)
iref switch drop at 10 uA, tt                  8 mV
bias sinks' V_DS - V_dsat with Rb = 86 um      65 to 90 mV (ss_cold, tt, ff_hot, ss_hot_low)
idac into 0.8 V against iref                   9.98, 7.03, 13.45 uA against 10.0, 7.08, 13.45 uA (tt, ss_cold, ff_hot)
stage-1 sink current                           75.7, 54.0, 101.3 uA (tt, ss_cold, ff_hot)
I1 R_L1                                        0.263, 0.206, 0.312 V (tt, ss_cold, ff_hot)
vdd - vcas                                     55, 44, 65 mV (tt, ss_cold, ff_hot): k = 0.21
follower gm/ID                                 20.9 /V tt, 25.1 /V ss_cold; gain -0.07 dB
follower -3 dB with 2 pF                       90, 67, 117 MHz (tt, ss_cold, ff_hot)
buffer sink V_DS - V_dsat, bottom / cascode    0.081 / 0.59 V tt, 0.065 / 0.45 V ss_cold, 0.090 / 0.74 V ff_hot
DAC unit source, vdsat at 2.01 uA, tt          0.21 V (Vov 0.23 V)
DAC tail-side switch V_DS                      5 mV tt, 21 mV ss_hot_low
DAC current 1 % low at tail voltage            0.40 V (ss_hot_low), 0.38 V (ff_hot_low)
DAC current against vdd, code 32, tt           -0.69 % at 1.62 V, +0.58 % at 1.98 V
DAC unit source gm/ID, tt, code 63, trim 8     8.356 /V at 2.010 uA (op of the whole macro, commits 67ca439
                                               and b8a9ab5): the gm/ID of tg/placement.py
============================================== ==================================================

Kit and simulator
-----------------

**The follower lost 9 uA of its 50 uA through the deep n-well diode.**
Symptom: with the p-well/deep-n-well junction drawn as the kit subcircuit
``sky130_fd_pr__model__parasitic__diode_pw2dn`` (area 240 um², perimeter 62 um) from each follower's source to
vdd, the follower carried 40.9 uA while its sink carried 50.0 uA, and the buffer's gain read +0.03 dB, above
unity (ac bench at tt, first macro run). A lone such diode at 0.9 V reverse showed 0 A at its anode and
0.9 pA at its cathode (plain ngspice op at tt); the N+/p-well diode ``pw2nd_05v5`` lost 3.5 uA the same way.
Cause: both diode models carry a series resistance of 9e-10 Ohm (rs = 900e-12, scaled by area); the node
behind it has a conductance of order 1e9 S, and ngspice's convergence test then lets microamperes vanish.
Fix: the junction is not a device in tg_buffer; its capacitance (85 fF each at 0.9 V reverse, the kit diode's
cd at tt) stands with the top's wire-capacitance estimates until the buffer is drawn and extracted.

**The stage-2 pair's W and L could not simply be exchanged for the planted fault.**
Symptom: the pair is 60 fingers of 15 um at L = 0.18 um; exchanged, a finger is 0.18 um wide, and ngspice
stops with "could not find a valid modelname" (nfet_01v8 has no bin under W = 0.42 um; plain ngspice op).
Cause: weak inversion at code 63 needs the 0.18 um length bin (gm/ID ratio 0.934 at ss_cold for W/L = 5000,
against 0.894 at L = 0.42 um and 0.893 at 0.5 um; one-device dc sweeps with V_SB = 0.8 V), and no kit width
is that small. A crash would not count as a caught fault.
Fix: the planted fault exchanges W and L per finger and takes the width at the kit's minimum, 0.42 um
(``tests/faults/stage2_w_l_exchanged.patch`` says so in its first lines).

**Floating nodes of the trim mirror's stacks rose to 4 to 6 V while vgl rose.**
Symptom: in every wake at ss_cold the inner nodes of the fixed units' stacks, then vdi and vgo, climbed to
4 to 6 V with vdd at 1.62 V when vgl passed about 0.5 to 0.8 V, and fell back within 0.3 to 0.5 us; the turn
(vgp) only started once vgo had come back (run W2, on commit 2758acc as on 926ea14). A lone stack of three
0.5/20 devices under the cascode, its gate driven through the 10 kOhm resistor, did the same: its lower
inner node reached 3.9 V at a gate of 0.6 V, with trapezoidal or Gear integration and 1 ns steps.
Cause: the kit model's charges. In weak inversion the lower device reports a gate-to-drain transcapacitance
of 12 fF and a drain self-capacitance near 1e-19 F, while its current is a few pA, so the rising gate pumps
charge into a node that nothing restores.
Fix: none in the circuit; the wake figures carry this delay of about 0.3 us, in the baseline as after the
wake charge path (next section).

Benches
-------

**Code 32 measured the same gain as code 63.** Symptom: gain32_db equal to gain63_db (ac bench, first run).
Cause: ``alterparam`` takes one parameter a line; the rest of the line was ignored. Fix: one alterparam a line.

**``meas ac ... find vdb(outp,outn)`` failed: "no such vector".** Cause: meas does not evaluate that form.
Fix: the difference is made a vector with ``let`` and meas reads that vector.

**The dnl bench wrote one gain instead of 64.** Cause: a vector indexed inside the loop lived in the plot of
the first analysis, and each ``op`` opened a new plot. Fix: each code's gain is appended to the file with
``wrdata`` under ``set appendwrite``; the code counter is a control variable, which is global.

**The thd bench set 400 mVpp, not 200.** Cause: the input amplitude was 0.2 V over the gain, but each side's
sine carries half of it, so the differential peak was 0.2 V. Fix: 0.1 V peak over the gain; tg.post prints
the fitted output amplitude (vout_mvpp) so that the level is seen in every run.

**The noise_codes bench wrote no noise data.** Symptom: the first ``make long`` (commit 8f5873e) failed in
its noise_codes bench, whose ``.noise`` runs left no spectrum to write. Cause: a ``.save`` line in the deck
limited what was kept, and ``.noise`` then had no data to keep. Fix: the deck has no ``.save`` (commit
ba7b73b); the whole target ran again and its figures are those of run E2.

**The thd_codes post would have refused the low codes.** Symptom: the first post-processing of the
characterisation benches (commit 8f5873e) refused any point whose fitted output amplitude fell more than
10 % short of the set one, while at code 0 the output set for 200 mVpp reaches only 78 mVpp (run E2).
Cause: at low codes the weak-inversion pair sees 67/(code + 4) times the code-63 signal and compresses,
which is a result, not a broken run. Fix: ``tg/characterise.py`` refuses only an output above its set
level or a short point at the smallest amplitude, and prints the smallest amplitude reached (commit
5f9e5e5). The datasheet records the codes above -40 dBc.

**The thd and dnl benches took most of CI's time.** Symptom: a fresh clone's CI took 45 min 50 s on 8 cores
(290 CPU-minutes) on a slower machine, the 15 thd runs 390 to 440 s each and the 35 dnl runs up to 280 s.
Here one thd run took 128 s and one dnl run 32 s at tt and 60 s at ss_cold and ff_hot (``signoff sim
... --corner C --samples 0``, extracted array, commit 31595af). Cause: the thd bench ran 12 periods at a
10 ns step for each trim. Each code of the dnl bench takes a fresh operating point for its ``ac``, and at
ss_cold and ff_hot 43 and 65 of its 65 operating points fell back to gmin stepping once the default 100
iterations ran out. Fix: thd runs 3 periods at a 50 ns step and fits the last 2 whole periods. At an
output set for -61 dBc (100 mVpp, trim 0, tt) the new deck reads -60.979 dBc against -61.003 dBc from the
old one, and at 200 mVpp -49.021 against -49.023 dBc, so the coarser step costs 0.03 dB where the old deck
resolved -60 dBc. Every deck without ``.noise`` solves with KLU (dnl at tt 25 % faster, gains within 2e-7
of the default solver's). The function bench
fits 2 periods 5 us after each code change instead of 4 periods 5 us after, 140 us in all instead of 205:
27 s instead of 77, wake 5.32 against 5.33 us and law error 0.592 against 0.592 dB at tt. Tried and
dropped: DC sweeps of the code (with the input at two levels, or in the model bench's array deck), which
fell into gmin stepping at 41 of 64 code changes and took 84 s and 24 s against 27 s and 11 s.

**In mismatch samples every operating point fell back to gmin stepping.** Symptom: a dnl run took 105 s in a
mismatch sample of run D3 against about 20 s at tt, and its 65 operating points all needed gmin stepping
(run log). Allowing 500 direct iterations (``itl1``), which had helped at ss_cold, made it worse: 77 s a
sample and 87 s at ff_hot, where direct Newton also failed every time (one ngspice thread, the run's own
deck). Cause: with the kit's mismatch models, and at ff_hot, direct Newton does not converge in 3000
iterations; replacing the harness's pd buffer, or the other buffers and the PTAT model's B-source, by
plain connections lets it converge, but neither alone does at ff_hot. Fix: the harness starts every
operating point at gmin stepping (``.option noopiter``): 20 to 27 s a dnl run at tt, ss_cold, ff_hot and in
a sample, with the same gains to the last digit. The model bench's block decks, which have no harness,
keep direct Newton (10 s against 30 s for its array deck). The array bench of ``signoff/tg_dac.toml`` swept
the code as a DC source and fell back to gmin stepping at 36 of its 64 points in a mismatch sample (11.2 s);
it now takes an operating point a code, as the model's array deck does: 6.1 s, the same currents within
1e-10.

**The 31-unit fault reran the whole model bench at every corner.** Symptom: in a fresh clone of commit
2758acc here (run G0: ``bash .ci/run``, 8 cores) the faults took 885 s, most of it the five model runs of
fault dac_msb_31_units_model one after the other, 313 s each. Cause: a fault reruns its row at every corner,
and model_dnl_lsb was a figure of the model bench, which also runs the macro at 60 points, the trim point's
blocks, the block mismatch decks and 200000 drawn dies. Fix: the law bench (``python3 -m tg.model_bench law``)
runs the model bench's own decks for the gain law at the corner alone (the macro's first point for the
tail's potential, the corner's array, stage 1, stage 2 and the buffer in normal mode), 37 s a run at
ss_cold, and row model_dnl_lsb reads its dnl_lsb, equal to the model bench's (0.077827 LSB at ss_cold). The
faults then took 234 s (run P1 below).

**A model bench in a mismatch sample compared the macro with blocks of another die.** Symptom: 60 of the
macro's operating points a sample, 55 s, for agreement figures that no row judges there (0.016 to 0.74 dB at
code 63). Cause: each block deck draws its own devices, so in a sample the model describes another die.
Fix: in a mismatch sample the macro runs its first point alone (code 63, default trim, for the tail's
potential and gain63_err_db); the worst over codes and trims is not printed there. The yield's figures are
unchanged (99.997 and 99.873 % in the ss_cold samples).

**The model's yield took 25 s a run.** Cause: every stage-2 curve was evaluated three times for each of the
100000 drawn dies' 64 codes, and numpy's BLAS spread its threads over the cores (30.6 CPU-s for 25 s).
Fix: the curves are evaluated once a call, and the model and law benches run with one BLAS thread: 12.6
CPU-s, every figure equal to the last digit (``figures()`` on run G0's saved blocks at ss_cold).

**An operating point of the macro takes about 450 Newton iterations.** Symptom: the dnl bench's 64 points
took 30001 iterations at tt (``rusage``, the run's own deck, commit 2758acc). Cause, in part: tg_bias alone on
an ideal 10 uA source fails direct Newton after 2000 iterations, and a DC sweep of that source by 1 % falls
back to gmin stepping at every point, as soon as its power-down pull-down on vbn (XMqn) or the pull-up on
vps (XMqs) is present; without them it converges in 12 iterations. Longer pull-downs converge at L 0.5 and
fail again at L 1, and the whole macro still fails direct Newton with them, so the cause in the device
model was not found. Fix: the dynamic gmin stepping takes steps of up to 20 (``gminfactor=20``) with at most
35 iterations each (``itl2=35``): over nine dnl runs (five corners, three samples, tt) 25 % fewer
iterations (239439 against 321589), from -60 % in sample 29 to +28 % at ss_hot_low, and gains within 1e-9 of
the old path's. The macro's figures of run P1 equal run G0's row for row except 16 of 334, in their last
digits, and the transients' settling times, which start from the moved operating points (wake up to
0.014 us, law error 0.00015 dB). In a sample the array bench took 30 % fewer iterations (26742 to 18806),
but over its 30 samples of run D10 it ran 16 % longer than in run G1, so it keeps the default steps. Tried and dropped: nodesets
on the bias nodes, gminfactor 3 to 50 alone, itl2 15 to 200 alone, abstol up to 1e-9, vntol 1e-5 (no
change), the pin buffers replaced by sources (10 % fewer iterations over 64 codes, the same time), and a
DC sweep of the code through 8 steps a code (gmin stepping at every point, 356 s).

**The source bench printed the corner run's supply and temperature without checking them.** Symptom: the
bench compared its supply sweep and trim-point runs with their settings, but the corner run's own supply
and temperature were read and never compared, so a deck that ran the corner at another condition would
still print a shift. Fix: the bench prints them (corner_vdd_v, corner_temp_c) and its post refuses a run
whose values differ from SIGNOFF_VDD and SIGNOFF_TEMP by more than 1e-6; the corner's operating points now
come from its ac analyses, the same solutions as the separate ``op`` gave (every printed figure equal at
ss_cold and ff_hot). The power bench's ipd_ua is taken as printed, as iref_pd_ua was, so that a
power-down current under 0.001 uA is judged as the number it is.

**CI's time against commit 2758acc depends on the machine's load more than on the change.** Symptom: run
G1 (2758acc) took 27 min 30 s and 129.0 CPU-minutes, run D10 18 min 7 s and 107.3 CPU-minutes (0.83
times), and run D11, whose work differs from D10's only in the array bench's gmin steps, 21 min 56 s and
127.7 CPU-minutes: its array bench, the same deck as G1's, took 975 s of run time against 647 s, and its
Python tests 100 s against 71 s. Run G0 (2758acc, with one or two design runs beside it) took 35 min 28 s
and 170.4 CPU-minutes. Cause: with eight simulations at once the machine's speed moves by a fifth or more
between runs; a lone dnl run took 50.5 and 52.3 CPU-s at two times of the day. Fix: none; the two commits'
times are compared from runs made back to back, and the aim of 0.8 times the CPU time of 2758acc is not
shown met (the faults' phase fell from 708 s to 226 to 267 s, the spec phase from 749 s to 649 to 761 s).

Circuits
--------

**The trimmed gain fell to 23.26 dB at ss_cold (row gain63_trimmed: 23.6 to 24.4 dB).**
Symptom: with the trim picked at 1.8 V and 27 C, the gain at code 63 dropped 0.68 dB from there to -40 C and
1.62 V on the slow corner, and rose 0.25 dB to 85 C and 1.98 V on the fast one: 1.0 dB of spread against a
0.8 dB window (trim bench and a breakdown of the ac bench by stage at the trim point and the corner, first
macro run, schematic). Cause, from the breakdown at ss: the supply took 0.17 dB (the DAC's tail current fell
1.0 % from 1.8 to 1.62 V, and the stage-2 pair's n rose 1.3 % as its source fell 0.16 V with vdd, body
effect); temperature took 0.49 dB (gm/ID*T of the stage-2 pair at code 63 fell 3.1 % at -40 C, part n and
part the compression at the top code; A1 fell 0.19 dB because 1/gm1 of the stage-1 pair at IC ~0.2 grew).
Fix, in three steps, each measured by the ac bench at the trim point and at the corners (schematic):

1. Stage-2 pair W/L from 5000 to 10000: drift to ss_cold -0.60 dB (gmid_ratio 0.906 to 0.927 there).
   Tried and dropped: the pair in a deep n-well with its body on the tail (no body effect): -0.67 dB, and
   1.9 dB less gain (n at V_SB = 0 is larger).
2. Stage-1 pair W from 700 to 1400 um: -0.62 dB alone; with step 1, and the resistors built from 1 um
   segments (next note), -0.43 dB to ss_cold and +0.06 dB to ff_hot.
3. The trim aims code 63 at 24.19 dB at the trim point, the centre of that drift (tg/trim.py,
   TRIM_CENTRE_DB): trimmed gain 23.76 dB at ss_cold, 24.22 dB at ff_hot, 24.17 dB at tt
   (signoff run --only spec, second run of the day, schematic).

With the unary trim (A = 109) the drift from the trim point, code 63 at default trim against
G32(8) + 20 log10(67/36) + c at 1.8 V and 27 C, is -0.39 dB to ss_hot_low, -0.34 dB to ss_cold, -0.32 dB to
ff_hot_low and +0.01 dB to ff_hot, so TRIM_CENTRE_DB stays (0.39 - 0.01)/2 = 0.19 dB. C_DB = -0.218 dB comes
from gain63_db = 24.155 dB and G32(8) = 18.977 dB at tt, the gm/ID of the stage-2 pair falling 5.9 % from
code 0 to 63 (trim bench at each corner, schematic with the extracted array, commit 36bbc04).

**res_high_po's temperature coefficient depends on the segment's length.**
Symptom: R(-40 C)/R(27 C) = 0.984 for a 1 um segment, 0.977 at 4 um, 0.975 at 8 um, 0.973 at 22.13 um (R_ptat)
(plain ngspice op of lone segments at tt). Cause: the contact resistance, 55 % of a 1 um segment, has a smaller
coefficient than the body. Use: the loads R_L2 (and R_L1, R_s) are series chains of 1 um segments, so that
R_L2/R_ptat rises 1.1 % at -40 C and falls 1.3 % at 85 C, against the pair's gm/ID*T loss at cold.

**Stage 2's common source sits at 0.66 V at ss_cold, not the plan's 0.85 V.**
Symptom: V(tail) = 0.656 V at ss_cold, 0.82 V at tt, 0.97 V at ff_hot (stage 2 alone with o1 at
vdd - 0.28 V x PTAT and an ideal 134 uA x PTAT tail; plain ngspice op). Cause: the pair's bulk is on vss
(the plan's tg_stage2 row), and with its source near 0.8 V the body effect lifts its V_GS to 0.79 V at ss_cold;
the plan's hand figure took V_T without body effect. Fix: the DAC cells are sized for the tail that is there
(the ac bench prints vtail63_v at each corner, and every unit's margin).

**The DAC's tail-side switch stayed near cut-off.** Symptom: with the switch pair between the cascode and
tail, a unit's switch had V_DS = 0.13 V at 2 uA (tt op, tail at 1.0 V, first cut of tg_dac). Cause: its
source sits near V(tail), its gate reaches only vdd, and body effect raised its threshold to 0.91 V. Fix: the
switch pair sits between the unit source and its cascode; there its V_DS is 5 mV at tt and 21 mV at
ss_hot_low with 1.36x current (plain ngspice op, tg_dac alone).

**Power-down current: minimum-length inverters leaked.** Symptom: with pd high at ff_hot, tg_dac's inverters
drew 299 nA and tg_bias's pd inverter 97 nA (plain ngspice op, blocks alone), against the 1 uA stretch row for
the whole macro. Cause: sub-threshold leakage of the off PMOS at L = 0.15 um, hot and fast. Fix: L = 0.5 um in
tg_dac's inverters and 1 um in tg_bias's: 1.0 to 1.5 nA and 1.1 nA; the macro draws 0.024 uA (power bench,
ff_hot, run C1).

**Grouped devices with m= carried one unit's mismatch.** Symptom: I_u moved by up to 11 % between mismatch
seeds (tg_dac alone, tt, 5 seeds). Cause: the fixed trim parts, the reference and the PMOS mirror were one
instance with m = N, and the kit scaled the mismatch draw by one unit's area. Fix: ``mult = N`` beside ``m = N``
gives the draw the group's area; I_u then spread 2.021 to 2.049 uA over the seeds. Every unit cell and trim
leg stays its own instance (tests/test_cells.py). One wide fixed trim device instead of unit-width ones moved
the trim step by 6 % between corners, so the fixed parts use the legs' unit device.

**Stage 1's sinks ran out of headroom at 1.62 V, 85 C.** Symptom: V_DS - V_dsat of a stage-1 sink 0.037 V at
ss_hot_low with l = 8 um (plain ngspice op, bias and stage 1). Cause: w/l = 13 set too high a V_dsat for the
0.25 to 0.34 V at the pair's sources. Fix: l = 6 um, w/l = 22.5 at the same W*L: 0.102 V there in the block
run, 0.130 V in the macro (ac bench, run C1).

**The 2 pF loads were 1.98 pF.** Cause: a 31.3 um kit MIM square gives 1.98 pF at tt (plain ngspice ac at
1 MHz). Fix: 31.47 um: 2.00 pF at tt, 2.24 pF cap high, 1.77 pF cap low.

**THD missed -40 dBc in one of ten mismatch samples.** Symptom: thd_dbc from -49.4 to -39.7 dBc over 10
samples at tt, the worst at trim 0, against -49.0 dBc without mismatch (``signoff sim signoff/texel_gain.toml
thd --corner tt --samples 10``, schematic, commits 6b4f77e and 7133c9c alike). Cause: second harmonic. HD2
reads -214 dBc without mismatch and -40.3 dBc in the worst sample, and it follows the input-referred offset of
the same seed (offset bench, commit 6b4f77e): -69 to -64 dBc at \|V_os\| below 0.21 mV, -55 to -53 dBc near
0.45 mV, -42 to -40 dBc near 3 mV. An offset at the stage-2 pair's input moves the tanh off its symmetric
point. The offset comes from stage 1: over 30 samples its output offset has sigma 3.78 mV and the stage-2
output 24.7 mV, of which 4.9 mV is stage 2's own (a fit of o2 against o1, scratch copy of the offset bench
that also prints both nodes). With the extracted array in the macro (commit 2803a60) the samples draw
differently and all ten hold: worst -42.5 dBc, offset sigma 1.30 mV over 30 samples, and HD2 again follows the
offset (-43.8 dBc at 2.13 mV). With the unary trim (commit 302c91a) the worst of ten is -41.1 dBc and the
offset sigma 1.38 mV. THD stays within -40 dBc while \|V_os\| is below about 2.95 mV, which a normal offset of
sigma 1.30 to 1.54 mV exceeds in 2 to 6 % of dies. Fix: the resistors dominate stage 1's offset. With R_L1
and R_s each built as two parallel chains of twice as many 1 um segments (four times the area, the same
resistance and contact share), the offset sigma fell from 1.38 to 0.77 mV over 30 samples, and the worst of
ten THD samples is -43.3 dBc (offset and thd benches with ``--samples``, tt, before and after commit 2df8c5b).
Gain, range and bandwidth moved by less than 0.01 dB and 0.1 MHz at tt and ss_cold (ac bench).

**The trim's largest step exceeded 0.15 dB on most dies.** Symptom: in 16 mismatch samples at tt the
largest step was 0.149 to 0.178 dB, 14 of 16 over the limit (trim bench, binary ratio mirror). Cause: the
7 to 8 carry moves 15 unit devices at once, and with sigma 3 % a unit that step has sigma 0.017 dB in a
window only 6 % wide. Fix: 15 unary legs with a 4-to-15 thermometer decoder, one leg moving per step, so a
step's error is one leg's current error times the step. Leg current sigma at 83 nA, tt, from 40 to 150
separate instances per size (scratch decks): 0.5/8 gave 3.05 %, 0.42/20 2.2 %, 1/20 1.4 %, two 0.5/20 in
series 0.93 %, three 0.5/20 in series 0.62 %. The kit varies the threshold only, so both area and overdrive
count. Three 0.5/20 in series, A = 109: over 30 samples the largest step is 0.14405 to 0.14693 dB (mean
0.14545, sigma 0.00086, mean + 3 sigma 0.14804 dB) and the trimmed gain 24.127 to 24.251 dB (trim bench,
``--samples 30``, tt, schematic with the extracted array, commit 36bbc04).

**No operating point at ss with four 0.42/20 devices a leg.** Symptom: gmin and source stepping failed with
NaN node voltages in the trim runs at ss_cold and ss_hot_low, and the fallback ran for more than ten CPU
minutes. The 0.42/20 size alone converged, and 0.42/15, 0.42/8 and 0.5/20 converged in the circuit. The
cause was not found. Fix: three 0.5/20 devices a leg, which converge at every corner.

**Wake from power-down slowed with the unary trim.** Symptom: wake 4.5 to 6.7 us (ss_cold worst) against
1.4 to 2.1 us with the binary trim, limit 10 us (function bench, five corners). Cause: the trim mirror's
gate area, about 7000 um², loads idac, which the 10 uA bias current charges after pd falls. Not changed:
the row holds with 3.3 us to spare.

**The array's unit probes disappear in the extraction.** Symptom: once tg_dac had its layout key, the ac
bench's probes of a unit source and cascode (``@m.xdut.xd.xu0s...``) named devices that the extracted
netlist renumbers. Fix: the ac bench reads the units' margins from the reference in tg_trim, a cascoded
diode of the same unit devices at the same bias and current: 103.5 mV and 436.6 mV at tt against 104.3 mV
and 435.9 mV read from unit 0 (``signoff sim signoff/texel_gain.toml ac --corner tt``, both on the
schematic array, before the layout key was set).

**The dnl bench took 85 s a run with the extracted array.** Cause: each of the 64 codes was set with
``alterparam`` and ``reset``, which parses the netlist again, and an ``op`` ran before each ``ac``, which
takes its own. Fix: the codes are set with ``alter`` on the level sources and the ``op`` went: 25 s, with
the same figures to the last digit printed at tt, ss_cold and ff_hot (``signoff sim
signoff/texel_gain.toml dnl --corner X --samples 0``, extracted array, before and after commit 51be4e2).

**Power-down sank a live iref.** Symptom: with the chip's PTAT generator left on in power-down, 13.454 uA
flowed into iref at ff_hot with iref at 5.1 mV (power bench with the bench model on in pd, commit bc513b1,
``iref_pd_ua``). Cause: tg_bias parked iref with an NMOS to vss. Fix: a PMOS parks iref at vdd, where a
source from the supply gives no current. That left 0.625 uA, which the NMOS half of the iref switch
(8/0.15) leaked at ff_hot from iref at vdd to vbc, parked at vss. The switch is now a PMOS alone, 40/0.3
(an NMOS stays off at ss_cold anyway): 9.5e-5 uA at ff_hot, and iref sits 0.46 V under vdd at ss_cold
(0.57 V before, at least 0.3 V needed). Wake moved from 4.49 to 6.68 us to 4.26 to 6.24 us.

**Code changes glitched the output by 13 to 29 times the step.** Symptom: with 3 mV DC in, 31 to 32 stepped
the output by 0.69 to 0.72 mV but erred first by 17.7 to 19.8 mV, and 0 to 63 settled to 0.1 % of the
code-63 output in 0.41 to 0.63 us (run K1, ``signoff sim signoff/texel_gain.toml codestep --corner <five
corners> --samples 0`` at commit bc513b1, the drawing of commit 31595af, extracted):

============ ========================= ========================= ==========================
corner       31 to 32: error, x step   32 to 31: error, x step   worst settling (step)
============ ========================= ========================= ==========================
tt           19.13 mV, 26.8            9.87 mV, 13.8             0.449 us (0 to 63)
ss_cold      19.84 mV, 28.9            9.75 mV, 14.2             0.514 us (0 to 63)
ff_hot       18.45 mV, 25.7            10.64 mV, 14.8            0.635 us (0 to 63)
ss_hot_low   18.27 mV, 26.5            11.17 mV, 16.2            0.410 us (0 to 63)
ff_hot_low   17.71 mV, 25.7            10.99 mV, 15.9            0.413 us (0 to 63)
============ ========================= ========================= ==========================

Cause: the select lines ran beside vgn (g0 to vgn 133 fF in the extraction), and the true lines came
straight from the pins while the complements came from a weak 0.42/0.5 inverter, so the two couplings never
cancelled: vgn moved 79 mV at 31 to 32. Fix: vss tracks and spines beside vgn, tail and vgc, and per bit an
input inverter with two equal drivers, one for the select line and one for the dump line. No select line
now couples more than 4.0 fF into vgn, a line and its complement differ by at most 1 fF, and vgn moves
4.3 mV at 31 to 32 (C-only extraction of the drawing of commit 5ee9e70; ``signoff sim
signoff/texel_gain.toml codestep --corner tt --samples 0`` there).

**After the shields, tail and vgc coupled into vgn over the source gates.** Symptom: tail to vgn 28 fF and
vgc to vgn 25 fF in the extraction. Cause: in the new track order those tracks ran over the 2/6 source
gates. Fix: a metal1 vss plate over each source gate: 9.8 and 10.6 fF. vgc's stub also ended between the
two g4 tracks, which coupled 5.3 and 2.4 fF into it; the stub now runs under both (5.3 and 4.3 fF).

**Decoupling vgn slowed the large step.** Symptom: with the 54 dummy source gates on vgn, 0 to 63 settled in
0.493 us at tt and 0.597 us at ss_cold, against 0.424 and 0.505 us without them, and the glitches did not
shrink (codestep bench at tt and ss_cold on the drawings of commits 45cd3cc, dummies on vgn, and
5ee9e70, without). Cause: once the select couplings cancel, vgn's remaining disturbance comes from the
units' own capacitances; the extra capacitance halves that bump but doubles vgn's recovery time (about 63
to 130 ns with 84 uS of drive). Fix: the dummy sources stay on vss. Tried and dropped: the dummy cascode
gates on vgc (0.415 and 0.567 us).

**0 to 63 still settled in 0.505 us at ss_cold.** Symptom: codestep_settle above 0.5 us at ss_cold on the
drawing of commit 5ee9e70. Cause, from scratch copies of that run's codestep deck at ss_cold that saved the
bias nodes: vgc fell 89 mV as the
63 cascodes turned on and came back with about 100 ns, since one unit current drove it, and it pulled vgn
1.9 mV high through the reference's cascode. With four unit currents on vgc that went, but the step then
settled in 0.77 us: a tail of 60 uV at 0.4 us that faded over a microsecond. The output common mode steps
0.2 to 0.3 V with the code; the buffer sinks' cascode gates coupled it into vbc (3 mV), and through Rb into
vbn (0.5 mV, about 140 ns), whose copy feeds idac, and idac's time constant (the trim mirror's gate area,
0.5 to 1 us) spread it over the microsecond. A scratch run with the buffer cascodes' gates on a held copy of
vbc lost the tail. Fix: the buffer has its own cascoded diode on a third PMOS copy in tg_bias (vbnb, vbcb),
so the outputs' steps stay out of vbn and idac, and vgc comes from four copies of its 0.5/6 diode at four
unit currents. A wider diode (2/6 at four units) had lowered vgc by 28 mV and left the array's cascode 1 mV
under vdsat at ss_hot_low; four copies of the old device keep every headroom figure where it was. The worst
step now settles in 0.233 us (63 to 0 at ss_cold); the supply power at tt rose from 0.780 to 0.809 mW
(codestep, ac and power benches at the five corners, commit 838d278).

Bias input and supply term
--------------------------

**A generator built of transistors took the trimmed gain out of the band.**
Symptom: with the bench's generator ending in kit transistors (first model: an NMOS diode and copy W/L
10/2 and a PMOS diode and copy 20/2, none cascoded), the trimmed gain at code 63 on the earlier circuit read
24.17, 23.40, 24.43, 23.72 and 23.76 dB at tt, ss_cold, ff_hot, ss_hot_low and ff_hot_low (run B0) against
24.15, 23.84, 24.17, 23.84 and 23.83 dB with the ideal source (run D3): two corners outside 23.6 to 24.4 dB.
Cause: two parts. The pin sat at 1.156 V at ss_cold, 0.46 V under vdd, so the generator's PMOS copy had
little V_DS to spare. And the generator's own NMOS copy, whose drain sits at its PMOS diode (0.36 V at
ss_cold against 0.61 V at the trim point), lost 3.3 % by itself: an L 2 NMOS gains 4.0 % from 0.36 to 0.7 V
of V_DS at ss_cold (one-device sweep). With the new input alone that model still gave iref 4.2 % under the
ideal source at ss_cold and moved the gain 0.41 dB from its trim point (source bench).
Fix: the macro's input was lowered (next note), and the model's NMOS copy is cascoded, as a reference
distribution that has to hold its current over the supply would be drawn; the PMOS diode and copy of L 2
keep the output resistance, compliance and reverse conduction that the pin sees. The README states what a
generator must hold. With the final model (NMOS 40/2 with a cascode, PMOS 80/2) the earlier circuit reads
24.24, 23.68, 24.32, 23.77 and 23.91 dB, iref 0.52 % to 1.41 % under the ideal source, and the generator's
share of the drift is -0.095 dB at ss_cold and +0.063 dB at ff_hot (run B1).

**iref's pin sat 0.46 V under vdd at ss_cold.**
Cause: iref entered at vbc = vbn + 0.2 V through a PMOS-only switch that dropped 286 mV at ss_cold.
Fix: iref enters an NMOS switch (10/0.15, gate on pdb) into a wide-swing cascoded diode, so the pin sits at
V_GS of the L 6 mirror device; the switch drops 20 mV at ss_cold with 8 uA and leaks 27 pA off at ff_hot
(one-device operating points). The cascode gate vbc comes from its own branch, fed by an uncascoded copy of
the input device. vdd - V(iref) went from 0.727, 0.464, 0.965, 0.608 and 0.645 V (run B1) to 1.103, 0.895,
1.289, 0.886 and 0.926 V (run D4) at the five corners. A switch in the gate line instead of the current path
would carry no current, but with vbn's 13 pF of sink gates behind it its resistance puts a second pole in
the diode's loop; it was not used.

**Fed from a copy that its own line cascodes, the bias rested without current.**
Symptom: with the cascode-bias branch fed from a copy cascoded by vbc, the tail current stayed at zero for
the whole 14 us after a supply ramp and after pd fell at ss_cold, the generator's supply 50 mV above or
below vdd, while an operating point of the same circuit found the normal state (startup bench, the planted
fault bias_branch_cascoded, run D4). Cause: with vbc at vss the input cascode and the branch's copy are
both off, and iref only rises to the generator's supply. Fix: the branch is fed by an uncascoded copy of
the input device; power-up and wake take 6.2 and 6.5 us at ss_cold (run D4).

**With the generator's supply off vdd by 50 mV, iref carried 2.3 uA in power-down.**
Symptom: iref parked at vdd by a PMOS took +2.30 uA from a generator 50 mV above vdd and gave -2.31 uA to
one 50 mV below, at ff_hot (power bench, run B1). Fix: in power-down the iref switch opens and nothing holds
the pin; 0.86 and 0.94 nA flow at ff_hot (run D4).

**The DAC current moved -0.85 % and +0.48 % with the supply.**
Symptom: the tail current at code 63 moved -0.854 % from 1.8 to 1.62 V and +0.480 % to 1.98 V at tt (source
bench, run B1). Cause: copies whose drains follow vdd: tg_bias's PMOS copy (-0.31 %), the trim mirror's
output legs, whose drains sat on the mirror turn's diode (0.36 V at 1.62 V) at the edge of saturation
(-0.40 %), and the mirror turn (-0.13 %; scratch supply scans of the macro at tt, ideal source).
Fix, in steps measured by the same scans at five corners:

- A regular PMOS of W/L 10 needs V_SG = 1.29 V at 10 uA at ss_cold and leaves 0.33 V for the NMOS stack
  under it, so no cascode fits; the low-threshold PMOS needs 0.85 V. tg_bias's distribution and the mirror
  turn are low-threshold devices with cascodes whose gates sit a resistor's drop under the diode's.
- The turn uncascoded moved the current -0.37 %: the low-threshold device's output conductance.
- With the trim mirror's cascode gates on idac the legs' top devices kept 2 to 31 mV over V_dsat hot and at
  tt. The legs' gates now sit 0.1 V under idac (xri), which lifts their drains to 0.34 to 0.52 V, 106 to
  122 mV over V_dsat.
- A wide-swing turn whose cascode gate came from a weak diode left its cascode 190 mV under V_dsat at
  ff_hot: a low-threshold V_SG of 0.45 V cannot hold a diode and its cascode. The turn's cascode gate sits
  0.18 V under the diode's instead, which keeps both at least 68 mV over V_dsat.
- With idac 0.1 V higher, tg_bias's output cascode fell 6 mV under V_dsat at ss_hot_low; the copies are
  W/L 20 and their cascodes W/L 40 with a 0.25 V offset.

The tail current now moves -0.139 % and +0.123 % at tt (run D4), and every headroom item keeps at least
65.7 mV.

**The trim bench's probe device read two thresholds in one sample.**
Symptom: in 2 of 30 samples at ss_cold the probe's threshold differed by 5.2 mV between the bench's two runs
(by 1.1 uV in one sample with the ideal source), and the bench stopped. Cause: in power-down the legs'
buses and inner nodes floated; the operating point fell back to a transient one and left millivolts on
them, which moved the probe's threshold through DIBL. Fix: vdi and vgo are pulled to vss in power-down, and
the probe is the power-down device on idac, whose terminals all sit at vss.

**The generator's own mismatch widened the trimmed spread.**
Symptom: over 30 samples at ss_cold the trimmed gain read 23.615 to 24.047 dB with the generator's devices
of 10/2 and 20/2 (untrimmed sigma 0.41 dB), against 23.807 to 24.060 dB (0.22 dB) with the ideal source.
Cause: the copies' mismatch is a ratio error in proportion to gm/ID, which grows at cold, so the trim at
27 C leaves part of it. Fix: the model's devices are 40/2 and 80/2 (80 and 160 um²), which keep each copy
near 1 %: 23.683 to 24.010 dB at ss_cold and 24.130 to 24.346 dB at ff_hot (untrimmed sigma 0.33 and
0.21 dB, run T3). The aim of 0.2 dB inside the band is not met (``signoff/pending``, trim_margin).

**The power-down current read 1.1 uA at single points and 36 nA as an average.**
Symptom: i(Vdd) found at single points after pd at ff_hot read 1.0 to 1.1 uA from 25 us to 2.5 ms, while the
power-down operating point gave 36 nA. Cause: single points of the supply current in a quiet transient
with long steps; averaged over 300 to 400 us it read 36.4 nA. At tt the average falls slowly: 45, 11, 4.3
and 3.0 nA over 30 to 40, 60 to 80, 120 to 170 and 170 to 220 us, against 0.52 nA at the operating point.
Fix: the power bench averages 40 us from the power-down operating point and prints the change between the
window's halves. The low-threshold copies leak 6.7 to 10 nA each at ff_hot, so the macro draws 36 nA there
against 5.1 nA before (runs D4, B1).

**The generator's requirement allowed more than the trimmed gain had left.** Symptom: the README let a
generator move its current by 0.9 % against the PTAT law and, besides, have an output resistance down to
23 V / I_ref, each worth about 0.1 dB, while the 30-die trim run left 0.054 dB at ff_hot (run T3). Cause: the
two terms act on the same pin current and were given separate budgets. Fix: one allowance for both
together. The bench model itself moves the gain by -0.0625 dB at ss_cold and +0.0464 dB at ff_hot (0.56 % and
0.42 % of iref at 0.1115 to 0.1119 dB per per cent, run S1), and runs T5 and T7 (60 dies a corner) leave at
least 0.053 and 0.061 dB beyond it, 0.47 % and 0.55 %; the requirement is ±0.85 %, below the 0.96 % that
ff_hot allows. The model's ptat_move parameter adds 0.45 % at 85 C and -0.45 % at -40 C to its own move,
0.87 % and 1.01 % in all, and the 30-die runs keep every die in the window: 23.623 to 23.998 dB at ss_cold
and 24.144 to 24.360 dB at ff_hot (run T8), 23.601 to 23.932 and 24.136 to 24.389 dB before the wake path
(run T6).

**The DAC's gate lines left 0 V only 4 us after pd fell at ss_cold.**
Symptom: after pd fell, iref, vbn and tg_bias's copies had settled within 1.2 us, but idac then rose at
0.38 V/us and the tail current at code 63 was within 1 % only 6.84 us after the edge (startup bench at
ss_cold, generator supply 50 mV under vdd; 6.82 and 6.83 us at and over vdd; run W1 on commit 2758acc).
Cause: tg_bias's idac copy, 7.0 uA at ss_cold, charges the trim legs' gates on vgl, about 18 pF while the
legs are off and 45 to 53 pF once they conduct, through xri. Once the legs conduct, vgl settles with
C/gm of about 0.6 us (the legs' gm is 80 uS at 7 uA), and the tail current needs vgl within 0.9 mV of its
value (run W2).
Fix: at the idac copy's output, a copy of about four units (XMwc, 27 uA at ss_cold) charges idac through a
switch (XMws). The switch is driven from a current comparator: a finger of XMp0 (XMwr) against seven trim-leg
devices (XMwd) on idac, so the trip follows idac's settled value over process and temperature. The switch
opens when idac comes within the trip's margin of its settled value, stays open in the settled state
(10 fA through it at ff_hot) and in power-down (XMwq holds the comparator), and without bias current the
copies carry nothing, so the planted fault bias_branch_cascoded still rests without current (14 us, wake and
powerup rows missed). The wake at ss_cold is 4.89, 4.90 and 4.93 us and power-up 4.62, 4.60 and 4.58 us
(generator supply under, at and over vdd); the function bench's wake is 4.03, 4.78, 3.41, 3.67 and 3.46 us
at tt, ss_cold, ff_hot, ss_hot_low and ff_hot_low, against 5.45, 6.80, 4.60, 5.03 and 4.60 us. The gains of
the ac and trim benches at tt, ss_cold and ff_hot move by at most 1e-6 dB (1e-5 dB, the last digit
printed, for the ac bench's code 0 in lin mode), the mode change is unchanged, the comparator's current
(2.3 uA at tt) raises supply power at tt from 0.850 mW (run D7) to 0.855 mW, and the power-down current at
ff_hot goes from 0.038 to 0.041 uA (run W1).

**The first comparator tripped above idac's settled value.**
Symptom: with a reference of one short lvt PMOS (2/4) against a stack of three 1/20 devices, the macro's
operating point at ss_cold itself held the path on: the tail current read 110 uA against 95 uA and the
switch chattered in the settled state (run W2). Cause: a narrow, long reference does not keep a fixed ratio
to XMp0's 10 um fingers of L 2 over the corners (with a 5 um finger the trip sat 34 mV higher against idac
at ss_cold than at ff_hot), and wide sensing devices do not follow the 0.5 um trim legs. Fix: the
reference has XMp0's finger length and nearly its width, and the sensing devices are trim-leg units; the trip, from DC sweeps of a
replica at each corner, sits 32.0, 43.2, 50.2, 46.3 and 54.4 mV under idac's settled value at trim 0 at
ss_cold, tt, ff_hot, ss_hot_low and ff_hot_low, and 8 to 15 mV further at trim 8 (run W2).

**With a full finger the comparator's margin was 2.8 sigma at trim 0.**
Symptom: with a 10 um reference the trip sat 18.8 mV under idac at ss_cold, trim 0, and with the kit's
mismatch its margin read 18.5 mV mean, 6.7 mV sigma and 1.7 mV least over 30 samples (19.6, 7.6 and 1.8 mV
over 20 samples at ss_hot_low). A die whose margin falls below zero keeps the path on in the settled state.
Cause: the reference and the idac copy are separate devices, and the legs run in strong inversion, where a
1 % current error moves the trip by 1.4 to 2.6 mV. Fix: the reference finger is 9.2 um wide, which puts the
least margin at 32 mV (4.4 sigma); the mismatch run was not repeated on the final size.

**A comparator with hysteresis woke faster but could rest with the path on.**
Symptom: a PMOS from vdd into the comparator node, on while the switch conducts, woke the macro in 4.25 us
(0.42/2) at ss_cold, but at 1/1 the macro's operating point settled with the path on and a tail current of
320 uA (run W2). Cause: the charge current raises idac by its drop across xri, so any hysteresis large
enough to help makes a state with the path on self-consistent somewhere. Fix: no hysteresis; the switch
chatters at the trip while vgl follows, and no state with the path on exists because any charge raises
idac above the trip.

**The wake does not reach the aim of 3 us.**
With the detector on idac, the charge current itself lifts idac by its drop across xri, so near the trip the
path can only deliver (trip - vgl)/R, and vgl approaches with about C/(gm + 1/R); after the path opens, vgl
settles alone from the trip's margin with C/gm, about 0.6 us, which takes 2.2 to 2.4 us from 30 to 40 mV.
Decks with an ideal switch behind the same four-unit copy gave 4.34, 4.65, 4.82 and 4.93 us with the
switch opening 10, 20, 28 and 35 mV under idac's settled value; the same switch on vgl (beyond tg_bias's
reach, and without a current reference inside tg_trim) gave 3.57 and 4.06 us at 10 and 20 mV under vgl's
value, and an ideal source that held vgl 5, 10, 20 and 50 mV under its value before the bias woke gave
2.39, 2.84, 3.23 and 3.78 us (run W2). A path near 3 us needs a detector on vgl with a reference current
from tg_bias, that is a line between the two cells, and a latch so that the trip may sit at the settled
value.

Linearizer mode
---------------

**Lin mode's trim aimed at its target at the trim point, not at the centre of its drift.** Symptom: lin
mode trimmed to 14.8 dB at 1.8 V and 27 C gave 14.53 dB at ss_cold and 14.82 dB at ff_hot, and the model's
yield of lin mode at ss_cold was 99.18 % (run G1). Cause: LIN_TRIM_CENTRE_DB was 0, while lin mode's gain at
code 63 and default trim drifts from the trim point by -0.256 dB to ss_cold, -0.140 to ff_hot_low, -0.093 to
ss_hot_low, 0 at tt and +0.015 dB to ff_hot (trim bench of run G1: the corner's code 63 against G32(8) +
20 log10(67/36) + c at the trim point, with c = -0.218 dB, which lin mode's own tt run also gives). Fix:
LIN_TRIM_CENTRE_DB = 0.12 dB, the centre of that drift: 14.93, 14.67, 14.96, 14.87 and 14.81 dB at tt,
ss_cold, ff_hot, ss_hot_low and ff_hot_low, and a lin-mode yield of 99.999 % at ss_cold (run D11).

**The first linearizer missed the noise row in lin mode.** Symptom: 23.5, 21.8 and 24.3 uVrms at tt,
ss_cold and ff_hot (run L1, limit 20) with diodes of 810/0.18 on a tail of 12 units (30 uA a diode), R_L1'
8 of 14 segments and stage 1 at 20 units. Cause: the diodes' share costs A1 about 12 dB, so the stage-2
pair's noise (9.4 uV a device at tt, 7.1 of it flicker of its L 0.18) and the followers' (3.7 uV, mostly
flicker) weigh four times more at the input, and the diodes add their own (8.2 uV each, 6.1 of it flicker).
Fix: a diode current of 17.5 uA (a tail of 7 units), R_L1' 9 of 14 segments, diodes of 2430/0.18 (W·L 437
um² for flicker): 18.85, 17.55 and 19.47 uVrms, 19.41 and 19.51 at ss_hot_low and ff_hot_low (run D5).
Doubling the diodes' width alone gave 22.9 to 23.7 uVrms (run L1).

**Lin mode's input noise exceeded 20 uVrms at 85 C with typical or high resistors.** Symptom: 20.65
uVrms at tt and 21.70 uVrms at ss with resistors and capacitors high, both at 1.62 V and 85 C, against
19.50 uVrms at ff_hot_low; normal mode gave 15.16 and 15.99 uVrms there (run N1: ``signoff sim
signoff/texel_gain.toml noise --corner tt,ss_cold --at temp=85 --at vdd=1.62 --at lin=0,1`` on commit
8de8921, schematic with tg_dac extracted). Cause: every current is the PTAT voltage across res_high_po, so
at a given temperature higher resistors lower the currents and gm while the loads' and R_s's thermal noise
rises, and stage 1's input noise goes as the square root of the resistance. Every hot corner of the
sign-off paired 85 C with low resistors. In lin mode at tt, 85 C and 1.62 V, stage 1 gave 69 % of the
noise power (R_L1' 29 %, R_s 20 %, the sinks 13 %, the pair 6 %), the diodes 7 %, stage 2 17 % and the
buffer 5 % (run N1's tt deck with ngspice's noise contributions). Fix: stage 1 and tg_lin run at 1.5 times
the current on two thirds of the impedance. R_L1 and R_s are three chains instead of two, and the pair,
the sinks, the lin-mode sinks, the diodes and their tail are 1.5 times as wide, which keeps A1, o1's common
mode and the diodes' share and takes a third off stage 1's noise power. Run N2 (the same command on
commit 3f54a66) gives 18.12 and 18.99 uVrms in lin mode and 12.60 and 13.28 uVrms in normal mode. The
sinks' fingers are 13.44 um wide because at 13.5 um the narrow-width effect gave them 0.45 % more current,
which raised the gain at code 63 by 0.02 dB and moved the nominal trim code at ss_cold from 8 to 7. Four chains (twice the current) gave 16.25 uVrms at ss with high resistors, but lin mode's gain there rose
by 1.2 dB, which was not examined further; three chains cost less power. The change costs 0.14 mW in normal
mode and 0.22 mW in lin mode at tt (run D12 against run D11, schematic with tg_dac extracted). It also adds
1270 um² of gate on vbn, which iref charges at a wake, so the startup bench's wake at ss_cold rose from 4.89
us (run W1) to 5.37 us (run D12). Not fixed: a diode tail of L 3 instead of 6 took 400 um² off vbn and gave
5.11 us, but it tracks the L 6 reference poorly, and lin mode's gain at code 63 at ss_cold rose by 0.30 dB
(design decks of the ac and startup benches, schematic with tg_dac extracted), so the tail stays at L 6.

**Lin mode misses -40 dBc at 600 mVpp at ss_cold, and -45 dBc at 400 mVpp there.** Symptom: -33.84 and
-43.27 dBc at ss_cold, -39.61 dBc at 600 mVpp at tt (run D5); the hot corners give -43.3 to -43.8 and -51.3
to -51.8 dBc. Cause: holding o1's common mode fixes (I1' + I_d)·R_L1' = I1·R_L1 = V1, 0.21 V at ss_cold. The
resistor's share s = 1/(1 + gm_d·R_L1') and stage 1's relative current swing x = v_o1/(s·R_L1'·I1') then
obey s·x >= v_o1/V1, 0.11 at 600 mVpp out; stage 2's residual third order goes as s and stage 1's as x², and
the noise row bounds gm_d. The variants of run L1 at ss_cold (400 / 600 mVpp, noise at ff_hot): a tail of
12 units and diodes 810/0.18, -43.8 / -35.3 dBc, 24.3 uVrms; the same with 1620/0.18, -44.9 / -36.0 dBc,
23.7 uVrms; a tail of 8 units, R_L1' 9 of 14, 1620/0.18, -44.0 / -35.3 dBc, 20.2 uVrms; a tail of 6 units
with stage 1 at 23 units and diodes 2430/0.18, -42.9 / -34.4 dBc, 18.7 uVrms. Raising stage 1's current helps both figures a
little; the resistor's share decides. Not fixed: both rows stand in ``signoff/pending`` with these
attempts. A larger o1 drop in lin mode would buy linearity with the DAC cascodes' headroom, which is 67.9 mV
at ss_hot_low in lin mode (row headroom_lin, at least 50).

**The diodes load o1 in normal mode.** Symptom: normal mode's bandwidth fell from 12.60 MHz at tt and 11.13
MHz at ss_cold (run D4) to 8.51 and 7.49 MHz (run D5); with the first diodes of 810/0.18 it was 10.89 and
9.61 MHz (run L1). Cause: the off diodes' gate and junction capacitance on o1, three times larger once their
width was set for flicker. Not fixed: the row's limit is 5 MHz.

**A floating joined source left the operating point to ngspice's transient fallback.** Symptom: signoff
noted that an operating point of the source and startup benches at ss_cold converged only by the transient
fallback, after dynamic and true gmin stepping and source stepping failed. Cause: in normal mode the diodes'
joined source was held only by leakage; the fallback stopped when the diodes were left out. Fix: a PMOS
switch (20/0.15, gate on lin) holds the joined source at vdd in normal mode, so the diodes rest at V_GS = 0;
a 1/0.15 switch still left two fallbacks in the source bench.

**The trim's threshold probe did not converge in lin mode.** Symptom: one of 30 mismatch samples at ss_cold
(sample 26) failed the trim bench in lin mode. Cause: the probe's operating point, with pd high and every
code bit low, failed every continuation with lin high. Fix: the probe runs with lin low in both of the
bench's runs; its threshold depends only on temperature and its own draw.

**The swing bench first drove twice the input.** Symptom: 431 and 715 mVpp out for 400 and 600. Cause: the
sine's parameter is the differential peak, and the deck divided the peak-to-peak level by the gain. Fix:
half the level; the bench corrects the input by the fundamental of a short first transient, and prints
the output's level beside each THD (399.7 and 596.5 mVpp at ss_cold in lin mode).

Model
-----

**In mismatch runs the model's A2 missed the pair's own A2 by up to 0.19 dB.**
Symptom: a2_eq_err_db, the largest gap over the swept currents between A2 from the equation (model) and A2
from the same sweep's ac point (stage 2 from its schematic), was 0.001 dB at the five corners but 0.020 to 0.189 dB in the mismatch samples
(``signoff sim signoff/texel_gain.toml model --corner tt,ss_cold,ff_hot,ss_hot_low,ff_hot_low -j 4``,
two samples a corner, before commit 3eefa01).
Cause: the equation took gm1, gds1, gm3, gmb3, gds3 and R_L2 of one half (xm1 under xm3) as the whole
pair's, but with mismatch the two halves differ, and a differential output carries the mean of the two.
Fix: the bench reads both halves and the model's A2 is the mean of the halves' A2. The gap fell to 0.001
to 0.004 dB in the mismatch samples (same command at tt).

**Two hundred copies of tg_bias and tg_trim in one deck ran out of memory.**
Symptom: a draw deck of 200 tg_bias and 200 tg_trim (47,000 transistors) grew past 24 GB and was stopped
after 392 s; 200 tg_bias alone (5,800 transistors) took 20 s and 3.6 GB, with mismatch switched off as
well as on (run M4).
Cause: the kit's transistor is a subcircuit holding its own binned models, so every instance costs about
0.6 MB and its set-up time whether it draws or not.
Fix: each draw deck holds only the devices whose mismatch its parameter needs, copied from the cell's own
lines (a unit of three devices, a trim leg of four, the stage-2 pair with its cascodes, lin mode's diodes
with their tail, tg_bias's two mirrors), and the loads are drawn as their one segment, from which the model
builds R_L1, R_L1', R_s and R_L2. With 300 copies the largest deck, the pair's, takes 9 CPU-s and 1.1 GB.

**Printing a draw deck's figures took longer than solving it.**
Symptom: the pair's deck of 300 copies took 47 s, of which 14.5 s without its 3,600 prints (run M4).
Cause: each ``let`` and ``print`` searches the operating point's plot, which holds every node and device
vector of the deck; each took about 10 ms.
Fix: each draw deck saves only what it prints (``.save``). The same prints then cost nothing measurable.

**A deck of whole load networks spent 17 s reading its resistors.**
Symptom: 200 copies of stage 1's R_L1 and R_s (13,600 segments) took 17 s before the first operating
point, 1.4 s for 50 copies and 4.2 s for 100 (run M4).
Cause: ngspice expands each segment's subcircuit with its parameters, at a cost that grows faster than
the count.
Fix: the segment deck holds 300 single segments (1.1 CPU-s), and the model draws every segment of R_L1,
R_s and R_L2 by the cells' counts, which tests/test_model.py reads in the cells.

**The draw decks could not move to the trim point.**
Symptom: the first unit deck stopped with "&vsup_t: no such variable" before its second operating point
(``signoff sim signoff/texel_gain.toml model --corner ff_hot --samples 0``, first cut).
Cause: the deck destroyed the corner's vectors before it read v(vsup) to set the trim point's vsup.
Fix: the move to the trim point reads the corner's vectors first and destroys them after.

**The stage-2 sweep stopped short of the lowest current that a drawn die can take.**
Symptom: in tests/test_model.py's made-up bench, a die trimmed to code 0 and drawn 3.4 % low stopped the
bench with "gm1: current outside the swept" range.
Cause: the sweep's 15 % margin was taken below code 0 at the default trim, while trim 0 lowers every
current by 12 %, which left 3.4 % below code 0 at trim 0.
Fix: the sweep reaches 15 % below code 0 at the lowest trim and 15 % above code 63 at the highest.

Layout
------

**Metal 1 under minimum area.** Symptom: 726 Magic met1.6 errors and 242 KLayout m1.6 errors in the first
drawing (``signoff run signoff/tg_dac.toml --only drc,lvs``). Cause: the
kit's generator draws a gate contact at both ends of the gate, and the unused one on each 0.42/0.15 switch
has only 0.067 um² of metal 1. Fix: those pads are grown to 0.29 x 0.35 um in the unit cell.

**A generator device with one gate contact turned off came out misshapen.** Symptom: a 0.42/0.5 pfet drawn
with ``botc 0`` had a gate region 0.6 um tall, and a source device with ``topc 0`` was lopsided. The cause was
not investigated. Fix: every device keeps both gate contacts and the wiring goes round them.

**Magic exits 0 after a Tcl error in a batch script.** Symptom: a bad placement table left ``make layout``
passing, with an older GDS in place. Fix: the target deletes the GDS first, gives Magic no input, and fails
unless a new GDS and the script's summary line both appear.

**The 31-unit fault stopped applying once the array was split and drawn.** Symptom: its patch failed on the
split netlist, and a patch of the netlist alone would leave the drawn array, which every bench simulates,
unchanged. Fix: the patch changes the generator and the placement table (one g5 site drawn as a dummy), and
its build entry writes the netlist and redraws the array. The patched copy still matches in LVS
(``signoff run signoff/tg_dac.toml --only lvs`` on a patched copy).

**Input pfet drain via 0.5 um low.** Symptom: metal1 spacing errors at each of the new input inverters.
Cause: Tcl integer division, ``$wp / 2`` with ``wp`` = 1. Fix: divide by 2.0.

**metal3 errors in the via stacks.** Symptom: metal3 spacing and minimum-area errors. Cause: via2 and via3 sat
side by side with no metal3 joining them. Fix: a metal3 bridge between them.

**The array's return current crossed one 0.4 um strap.** Symptom: at 2.8 uA a unit (ff_hot, the largest
unit current) the unit sources sat 1.75 to 4.61 mV above the vss pin, 1.25 to 3.30 mV at 2.0 uA
(``python3 -m tg.ir_drop`` on the drawing of commit 31595af), a 2 % current error against the reference in
tg_trim that moves with temperature. The C-only extraction does not see it. Cause: all 134.7 uA returned
through one metal2 spine, 58 ohm from the pin to the worst unit. Fix: a metal4 mesh of 3 um straps over the
columns, joined by buses over the top and bottom dummy rows and over the spines, fed from both ends; a p+
guard ring tied to it; the select drivers on their own vss rail, which meets the array's only at the vss pin
on metal4: 0.059 to 0.072 mV at 2.8 uA (``make ir-drop`` on the drawing of commit 5174f8e, unchanged since).
