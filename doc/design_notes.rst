========================
Texel-Gain: design notes
========================

Each design failure met while building the macro: symptom, cause, fix. Figures name the run that gave them.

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
sigma 1.30 to 1.54 mV exceeds in 2 to 6 % of dies. Not fixed yet. Stage 1's offset must fall by about a half
for the row to hold with margin; its pair is 700 um² a side, so the load and source resistors (1.41 x 1 um
segments) are the first suspects, still to be confirmed by a run.
