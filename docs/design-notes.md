# Texel-Gain: design notes

Each design failure met while building the macro: symptom, cause, fix. Figures name the run that gave them.

## Kit and simulator

**The follower lost 9 uA of its 50 uA through the deep n-well diode.**
Symptom: with the p-well/deep-n-well junction drawn as the kit subcircuit
`sky130_fd_pr__model__parasitic__diode_pw2dn` (area 240 um², perimeter 62 um) from each follower's source to
vdd, the follower carried 40.9 uA while its sink carried 50.0 uA, and the buffer's gain read +0.03 dB, above
unity (ac bench at tt, first macro run). A lone such diode at 0.9 V reverse showed 0 A at its anode and
0.9 pA at its cathode (plain ngspice op at tt); the N+/p-well diode `pw2nd_05v5` lost 3.5 uA the same way.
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
(`tests/faults/stage2_w_l_exchanged.patch` says so in its first lines).

## Benches

**Code 32 measured the same gain as code 63.** Symptom: gain32_db equal to gain63_db (ac bench, first run).
Cause: `alterparam` takes one parameter a line; the rest of the line was ignored. Fix: one alterparam a line.

**`meas ac ... find vdb(outp,outn)` failed: "no such vector".** Cause: meas does not evaluate that form.
Fix: the difference is made a vector with `let` and meas reads that vector.

**The dnl bench wrote one gain instead of 64.** Cause: a vector indexed inside the loop lived in the plot of
the first analysis, and each `op` opened a new plot. Fix: each code's gain is appended to the file with
`wrdata` under `set appendwrite`; the code counter is a control variable, which is global.

**The thd bench set 400 mVpp, not 200.** Cause: the input amplitude was 0.2 V over the gain, but each side's
sine carries half of it, so the differential peak was 0.2 V. Fix: 0.1 V peak over the gain; tg.post prints
the fitted output amplitude (vout_mvpp) so that the level is seen in every run.

## Circuits

**Stage 2's common source sits at 0.66 V at ss_cold, not the plan's 0.85 V.**
Symptom: V(tail) = 0.656 V at ss_cold, 0.82 V at tt, 0.97 V at ff_hot (stage 2 alone with o1 at
vdd - 0.28 V x PTAT and an ideal 134 uA x PTAT tail; plain ngspice op). Cause: the pair's bulk is on vss
(the plan's tg_stage2 row), and with its source near 0.8 V the body effect lifts its V_GS to 0.79 V at ss_cold;
the plan's hand figure took V_T without body effect. Fix: the DAC cells are sized for the tail that is there
(the ac bench prints vtail63_v at each corner, and every unit's margin).
