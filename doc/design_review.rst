========================
Texel-Gain: review table
========================

Each fault that the reviews of the plan found, with its failing case, its severity, the fix (or the reason
for none), the test or run that covers it and its latest figure. DR-1 to DR-10 come from the first review
of the plan, cases 1 and 2 from the second, DR-11 to DR-16 from the review of the changed plan (the trim
under mismatch, the array split out and drawn, the model), DR-17 to DR-31 from the review of the built
macro and of the plan's later parts, DR-32 to DR-44 from the fourth review (the bias input, the supply
term, the drawing's own checks) and from its reading of the later work, DR-45 to DR-51 and DR-54 from the
fifth review (the bias input, the linearizer mode and the model as built, and the generator's allowance), DR-57 from lin mode's noise hot
with typical and high resistors.
DR-24 to DR-26, DR-31, DR-44 and the fifth review's findings on the second channel (DR-52, DR-53, DR-55,
DR-56) concern parts not built yet; each stands in ``signoff/pending`` until it is. Severity: high where a
binding row or a check fails, medium where a figure is misread or a margin is gone, low where the fault is
one of form.

Figures come from run D4, ``signoff run`` on both configurations at commit fc5afda on 2026-12-23, unless a
row names another run (run D5 is ``make check`` in a fresh clone of commit 5ab2e70, the linearizer mode,
run D7 the same of commit 8ac1ac3, the model of both modes, runs G1, D10 and D11 ``bash .ci/run`` in fresh
clones of commits 2758acc, 346368c and 1543458 on one machine, runs G2 and D12 the same of commits 2758acc
and 6c3e5d6 on another; runs B1, K1, L1, N1, N2, P1, P2, S1, T2 to T9, W1 and W2 are described in ``doc/design_notes.rst`` and the README); rows DR-1 to DR-31 kept their run D3 figures where D4 does not judge them. The macro is simulated
with tg_dac extracted from its layout (C only), every other block from its schematic (transistors with
junction areas and estimated wire capacitance) and iref from the transistor generator model. Corners: tt,
ss_cold, ff_hot and the project's ss_hot_low and ff_hot_low (ss or ff, resistors low, 1.62 V, 85 C).
Figures that no row judges are read from that run's bench logs.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 24 18 21

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - latest figure
   * - DR-1
     - tt, codes 0 and 63: the pair's gds bends the law; range 21.3 to 22.7 dB, law error 1.3 to 3.1 dB
     - high
     - stage-2 pair cascoded, gate vcas from a replica of stage 1's load drop
     - ac (gds_rl2, range_db), function (law_err_db)
     - gds·R_L2 0.0124 to 0.0183; range 23.73 to 23.89 dB; law error 0.58 to 0.72 dB
   * - DR-2
     - trim bench, tt: gain moves as I^s, s ≈ 0.95, so ±12 % of current gave +11.7 % of gain
     - high
     - geometric ratio mirror (A + t)/(A + 15 - t), now with A = 109 and unary legs
     - trim (step_max_db, down_pct, up_pct, sensitivity_s)
     - steps 0.1439 to 0.1444 dB; down 12.36 to 12.42 %; up 12.20 to 12.27 %; s 0.9636 to 0.9664
   * - DR-3
     - gain split centred at 24.6 dB, no room for the buffer, drift from the trim point not budgeted
     - high
     - split 7.6 / 16.6 / -0.07 dB at tt; the trim aims code 63 at the centre of the drift (TRIM_CENTRE_DB)
     - trim (gain63_db, gain63_untrimmed_db) at every corner
     - trimmed 23.83 (ff_hot_low) to 24.17 dB (ff_hot); drift -0.39 to +0.01 dB (design notes)
   * - DR-4
     - ff_hot, resistors low, trim 15: IC at code 63 up to 0.135, gm/ID ratio 0.90 to 0.92
     - medium
     - stage-2 pair W/L = 10000 at L = 0.18 um
     - ac (gmid_ratio, gmid_ratio_t15), rows weak_inversion and weak_inversion_trim15
     - 0.927 to 0.944 at trim 8, 0.923 to 0.942 at trim 15
   * - DR-5
     - ss_cold, code 63: HD3 ≈ -40.3 dBc from stage 2 alone within the plan's gain bands
     - high
     - I_tail·R_L2·A_buf ≥ 0.46 V at 27 C; body-tied followers
     - thd at every corner (worse of trim 8 and 0)
     - -44.75 dBc at ss_cold (trim 0; trim 8 -47.12), -49.02 at tt, -52.06 at ff_hot
   * - DR-6
     - 0.9 V input, ss, -40 C: a single tail under R_s sits in triode with 0.2 V
     - high
     - one sink a side, R_s between the sources
     - ac (hm_*_mv), row headroom
     - least of all sinks and cascodes 65.5 mV (ss_cold, buffer sink)
   * - DR-7
     - ff_hot, code 63: flicker with ef ≈ 0.84 and the split-tail sinks' noise not budgeted
     - medium
     - stage-1 pair W·L 700 um², sinks 810 um²
     - noise at every corner (vin_uvrms, vn1k_nv, vn100k_nv)
     - 12.76 to 14.24 uVrms; 61 to 68 nV/√Hz at 1 kHz, 13.9 to 15.5 at 100 kHz
   * - DR-8
     - function bench: "within 1 % of final" undefined with the sine on and codes stepping
     - medium
     - wake at code 63, no sine, 2 mV DC input, within 1 % of the value at 25 us; a missing crossing fails
     - function (wake_us), tests/test_post.py
     - 4.26 to 6.24 us (ss_cold worst)
   * - DR-9
     - ff_hot, pd high: the bench's ideal source kept pushing 12 uA into iref; pd made a supply path
     - medium
     - PTAT model gated by pd on its own supply; pd parks iref inside the macro, pulls NMOS lines low and PMOS lines high
     - power (ipd_ua at ff_hot), ac (iref_margin_v)
     - 0.033 uA at ff_hot; vdd - V(iref) 0.46 V at ss_cold (at least 0.3 V)
   * - DR-10
     - any simulation: tg_stage2 had no vss port for its bulk and resistor bodies
     - high
     - ports vdd vss o1p o1n tail vcas o2p o2n
     - every bench
     - every bench runs at every corner
   * - case 1
     - 1.62 V at 85 C, resistors low: PTAT currents 1.36 times typical while the supply is lowest; no locked corner has it
     - medium
     - corners ss_hot_low and ff_hot_low added; project rows headroom (≥ 50 mV) and pair_vds (≥ 0.12 V)
     - every row at ss_hot_low and ff_hot_low
     - headroom 81.6 and 86.3 mV, pair V_DS 0.230 and 0.232 V, trimmed gain 23.84 and 23.83 dB
   * - case 2
     - THD taken at the default trim only, while trim 0 runs the pair at 0.87 times the tail current
     - medium
     - thd bench runs trim 8 and trim 0 and reports the worse
     - thd (thd_dbc, thd_t8_dbc, thd_t0_dbc)
     - trim 0 is 2.2 to 2.4 dB worse at every corner; worst -44.75 dBc (ss_cold)
   * - DR-11
     - trim bench, tt, 16 mismatch samples: largest step 0.149 to 0.178 dB, 14 of 16 over 0.15 dB
     - high
     - 15 unary legs of three 0.5/20 devices in series, 4-to-15 thermometer decoder, steps near 0.1445 dB
     - rows trim_step_mismatch and gain63_trimmed_mismatch (30 samples)
     - largest step 0.14391 to 0.14640 dB, mean + 3σ 0.14745 dB
   * - DR-12
     - first cut: trim code 8 at every corner, so gain before and after trim read the same
     - medium
     - the trim bench's mismatch run prints both, and the picked code
     - trim, 30 samples at tt
     - before trim 23.84 to 24.53 dB (σ 0.18), after 24.11 to 24.26 dB (σ 0.045); codes 6 to 11
   * - DR-13
     - with tg_dac's layout key set, the 31-unit patch of the netlist alone changes nothing that is simulated
     - high
     - the patch changes the generator and the placement table; its build writes the netlist and redraws
     - faults check (dac_msb_31_units, fails spec:dnl; dac_msb_31_units_model, fails spec:model_dnl_lsb)
     - both caught in run D3
   * - DR-14
     - a C-only extraction leaves a DC sweep as the schematic; a one-sided g5 passes LVS and prints the same
     - medium
     - array_dnl on a 30-sample mismatch run of the extraction; placement figure with its test
     - tg_dac.toml row array_dnl; ``make placement``; tests/test_placement.py
     - array_dnl worst 0.203 LSB; centroid errors 0; gradient DNL 0 against 0.120 LSB for g5 on one side
   * - DR-15
     - tt, code 63: the model as planned gives 24.70 dB against 24.17 dB measured
     - high
     - stage 2's factor from a sweep of the cascoded pair into R_L2 with its sources at the tail voltage
     - row model_agreement of the model bench at every corner
     - model against the macro 0.0006 to 0.0008 dB; α 0.950 to 0.956 and g_out·R_L2 0.012 to 0.018 over the corners (schematic sweep)
   * - DR-16
     - an 8 × 9 array puts the centre between two sites, g0 half a pitch off
     - low
     - 11 × 11 grid (9 × 9 core with 14 dummies in a dummy ring), g0 at the centre
     - tests/test_placement.py, the Tcl script's table checks
     - g0 centroid error 0
   * - DR-17
     - ff_hot, pd high, the PTAT generator left on: 13.45 uA flows into iref and through the park device to vss
     - high
     - the bench model stays on in pd; iref's path opens in pd (the park at vdd of run D3 gave way to it, see DR-33)
     - power (iref_pd_ua), row iref_powerdown at ff_hot with the generator's supply 50 mV below and above vdd, fault iref_switch_always_on
     - 0.86 and 0.94 nA at ff_hot (13.45 uA before the first repair); fault caught in run D4
   * - DR-18
     - the drift compensation needs R_ptat of one 22 um segment, and no pin requirement says so
     - medium
     - the iref pin requirement names the resistor and the gain's sensitivity to iref; R_ptat of 1 um segments recorded at every corner; 30-sample trim runs at ss_cold and ff_hot
     - ``make ptat`` (run P2), ``make trim-mismatch`` (run T3), README and datasheet
     - 0.1115 to 0.1119 dB per % of iref; trimmed gain with 1 um segments 23.77 (ss_cold) to 24.40 dB (ff_hot); 30 samples: 23.683 to 24.010 dB at ss_cold, 24.130 to 24.346 dB at ff_hot (aim of 0.2 dB inside the band not met: pending row trim_margin)
   * - DR-19
     - tt, extracted array, 3 mV in: 31 to 32 steps the output 0.72 mV and errs first by 19.1 mV; 0 to 63 settles in up to 0.64 us
     - high
     - vss shields beside vgn, tail and vgc; equal select and dump drivers per bit; vgc from four unit currents; the buffer biased from its own diode, so the outputs' common-mode steps stay out of vbn and idac; vgn not decoupled (it slowed the large step)
     - codestep bench, rows codestep_settle (at most 0.5 us) and codestep_glitch (reported, aim 3)
     - worst settling 0.173 to 0.233 us over the five corners (0.41 to 0.64 us on the old drawing, run K1); worst error 4.3 to 9.1 times the step (25.7 to 28.9 before), above the aim of 3 (DR-36)
   * - DR-20
     - the array's 134.7 uA returns through one 0.4 um metal2 spine: unit sources 1.25 to 3.30 mV above the pin
     - medium
     - metal4 mesh of 3 um straps fed from both ends, p+ guard ring, the drivers on their own vss joining at the pin
     - tests/test_ir_drop.py (worst rise at most 0.1 mV and spread at most 0.02 mV from the built GDS, DR-37), ``make ir-drop``
     - 0.059 to 0.072 mV at 2.8 uA a unit (1.75 to 4.61 mV on the old drawing)
   * - DR-21
     - a linear gradient gives 0 LSB for any exact-centroid table; g1's quadratic term unseen
     - low
     - x², y² and xy gradients and the drawn vss drop in the placement figure
     - tests/test_placement.py (g1 at the corners: quadratic figures 1.8 and 4 times larger), ``make placement``
     - linear 0, x² 0.0020 (code 2), y² 0.0021 (code 8), xy 0.0008 (code 4), vss drop 0.00004 LSB (code 2)
   * - DR-22
     - the model's yield draws no load spread, the pair's offset and n, or the reference error
     - medium-high
     - every DAC unit, trim leg, load segment, the stage-2 pair's offset and gm/I_D, lin mode's diodes and tg_bias's mirrors drawn from block runs of 300 instances at the corner and the trim point, each sigma printed with its 95 % interval; the yield of 100000 dies a mode draws them all
     - model bench (rows model_yield_corner, model_yield_lin, model_yield), tests/test_model.py (sigmas of known spreads, the diodes' share of a weak-inversion pair, the cells' segment counts)
     - run D7 (block draws from the cells' schematic lines; yield from the model): sigma_u 0.665 to 1.206 %, leg 0.420 to 0.731 %, reference 1.370 to 2.456 %, segment 2.44 to 2.46 %, offset 0.314 to 0.315 mV over the corners; yield 100 % but ss_cold (99.999 % normal, 99.18 % lin)
   * - DR-23
     - the model is compared with the transistors at one code and one trim
     - medium
     - the model against the macro at codes 0, 1, 2, 4, 8, 16, 31, 32, 48, 63 and trims 0, 8, 15 in both modes; rows model_agreement_codes (at most 0.25 dB, aim 0.1 dB) and model_agreement_lin
     - model bench at every corner
     - run D7: worst 0.00071 to 0.00114 dB over the corners, both modes
   * - DR-24
     - the datasheet gives no signal range by code
     - high
     - not built: a signal-range table at six codes and three corners (the linearizer mode is built: its THD at 400 and 600 mVpp are rows)
     - pending row datasheet_signal_range
     - not built
   * - DR-25
     - no PSRR, CMRR, gain table, kick-back, input capacitance or output impedance in the datasheet
     - medium
     - not built (gain-step settling is now the codestep figure)
     - pending row datasheet_pga_characteristics
     - not built
   * - DR-26
     - the datasheet's tables come through an include that a Git host does not render
     - low
     - not built: one generated, self-contained datasheet
     - pending row datasheet_self_contained
     - not built
   * - DR-27
     - a diode beside R_L1 on a forced total carries an exponential remainder
     - high
     - tg_lin: the diodes are a pair with joined sources on a forced 2·I_d (a cascoded mirror of 10.5 units on vbn); R_L1 carries I1' + I_d
     - rows headroom_lin, input_noise_lin, thd_lin and gain63_trimmed_lin (run D5)
     - lin mode's trimmed gain 14.53 to 14.82 dB over the corners; headroom 65.7 mV at least
   * - DR-28
     - diodes from vdd drop o1 and starve the DAC at ss_cold
     - high
     - the forced pair moves o1 by I_d·R_L1 only, and lin mode switches R_L1 so that o1 stays (next rows); headroom row in lin mode at every corner
     - row headroom_lin (run D5); fault lin_load_switch_open
     - 65.7 mV at ss_cold, 67.9 mV at ss_hot_low (at least 50)
   * - DR-29
     - lin mode cannot keep 24 dB within the trim's range
     - high
     - lin mode's gain is its own figure with its own trim code: target 14.8 dB at code 63 at the trim point
     - rows trim_step_lin, trim_down_lin, trim_up_lin, gain63_trimmed_lin (run D5); 30-sample lin trim (run T4)
     - steps 0.1439 to 0.1443 dB, down 12.38 to 12.41 %, up 12.23 to 12.27 %; trimmed 14.53 to 14.82 dB
   * - DR-30
     - a body-on-source diode does not have the pair's n
     - medium
     - the diodes are nfet_01v8 of the pair's L (0.18), body at vss, in weak inversion like the pair (gm/I_D 27.0 against 26.3 /V at tt); their current density is a fifth of the pair's, since W·L 437 um² is set for flicker
     - rows thd_lin, thd400_lin, thd600_lin (run D5)
     - thd_lin -53.98 dBc worst (ss_cold)
   * - DR-31
     - one channel's pd cannot turn it off on a shared bias
     - high
     - not built: each channel with its own bias diode and idac copy
     - pending row second_channel
     - not built
   * - DR-32
     - iref's pin 0.464 V under vdd at ss_cold; a transistor generator falls 5.7 % there and the trimmed gain leaves 23.6 dB
     - high
     - iref through a low-drop NMOS switch into a wide-swing cascoded diode (pin at V_GS of the L 6 device), cascode bias from its own branch; generator model ends in kit transistor copies; the README states the compliance and the least output resistance
     - ac (iref_margin_v, row iref_margin), source (shift_db, row iref_source_shift), trim (gain63_db with the transistor generator)
     - vdd - V(iref) 0.886 to 1.289 V (was 0.464 to 0.965, run B1); generator's share of the drift -0.062 to +0.047 dB (was -0.095 to +0.063 with the final model); trimmed gain 23.91 to 24.28 dB
   * - DR-33
     - iref_powerdown met by construction: the model gave no current at its supply and none backwards
     - medium
     - the iref path opens in pd; the row is judged with the generator's supply 50 mV below and above vdd
     - power (iref_pd_ua), row iref_powerdown at ptat_dsup -0.05 and +0.05 V; fault iref_switch_always_on
     - 0.86 and 0.94 nA at ff_hot (the earlier park gave -2.31 and +2.30 uA, run B1); the fault reads 13.6 uA
   * - DR-34
     - the power-down current was read while the outputs still settled
     - low
     - averaged over 40 us from the power-down operating point, which the transient reaches (36.4 nA at 300 to 400 us against 36.1 nA at ff_hot); the change over the window is printed
     - power (ipd_ua, ipd_change_pct), row powerdown_current
     - 0.52 nA at tt, 36 nA at ff_hot; change under 0.3 %
   * - DR-35
     - the DAC current moved -0.85 % from 1.8 to 1.62 V; trimmed gain 0.129 dB inside the band at best
     - medium
     - tg_bias's PMOS copies, the trim mirror (both sides) and the mirror turn cascoded; aim of 0.2 dB margin over 30 dies
     - source (itail_low_pct, itail_high_pct), rows itail_supply_low and itail_supply_high; run T3; pending row trim_margin
     - -0.139 % and +0.123 % at tt; 30 dies 23.683 to 24.010 dB (ss_cold) and 24.130 to 24.346 dB (ff_hot), least margin 0.054 dB: aim not met, pending with its attempts
   * - DR-36
     - a code change glitches 4.8 to 9.3 times the step and no pending row says so
     - low
     - not built: equal select and dump stages and a dump path that holds the unit's node, with the array's next redraw
     - codestep (glitch_x, stretch row codestep_glitch); pending row codestep_glitch_aim
     - 4.3 to 9.1 times the step
   * - DR-37
     - the IR-drop test passed with the mesh gone
     - medium
     - the test bounds the drawn figure (0.1 mV, spread 0.02 mV) and sees a copy of the GDS with 10 of 11 metal4 straps removed fail
     - tests/test_ir_drop.py
     - drawn 0.059 to 0.072 mV (spread 0.014 mV); planted 0.107 to 0.264 mV, both bounds broken
   * - DR-38
     - nothing checked the drawing against the placement table
     - medium
     - tg/taps.py reads each site's select and dump taps from the GDS; the layout map is coloured from it
     - tests/test_taps.py, layout/render_png.py
     - every site matches the table; a copy with a g5 and a g1 unit's taps exchanged fails at exactly those two sites
   * - DR-39
     - the README's main command needed a system numpy
     - low
     - make venv builds build/venv; demo, sim, check and every Python target use it; .ci/run calls it
     - make venv, .ci/run
     - the CI run of the closing note installs and uses build/venv
   * - DR-40
     - lin mode would run the DAC out of headroom when hot
     - high
     - lin mode shorts the top 5 of the 14 segments of each of R_L1's chains (PMOS 60/0.15 on linb): (I1' + I_d)·R_L1' = I1·R_L1 within 1 %; headroom in lin mode at every corner
     - row headroom_lin (run D5); fault lin_load_switch_open fails it
     - hm_dac_cas 67.9 mV at ss_hot_low in lin mode against 73.7 mV in normal mode
   * - DR-41
     - -40 dBc at 600 mVpp cannot close with the diodes' share alone
     - high
     - stage 1 raised by a third in lin mode (22.5 to 30 units, 7.5 switched units a side), no R_s win-back, sized in block transients at ss_cold, tt and ff_hot (run L1); the row is still missed at ss_cold and stands in signoff/pending with three attempts: with o1 held, s·x >= v_o1/V1, and the noise row keeps I_d down
     - rows thd400_lin, thd600_lin (run D5); pending rows texel_gain:spec:thd400_lin and thd600_lin
     - 600 mVpp: -33.84 dBc at ss_cold, -39.61 at tt, -43.33 to -43.77 hot (at most -40); 400 mVpp: -43.27 at ss_cold (at most -45)
   * - DR-42
     - a diode current that follows the trim cancels lin mode's trim
     - high
     - I_d from vbn, tg_bias's untrimmed PTAT reference, never from idac
     - rows trim_up_lin, trim_down_lin (run D5)
     - trim up 12.23 to 12.27 %, down 12.38 to 12.41 % in lin mode
   * - DR-43
     - a cascode bias fed through its own cascode has a zero-current state
     - high
     - the cascode-bias branch is fed by an uncascoded copy of the input device
     - startup (powerup_us, wake_us), rows powerup and wake_generator at ss_cold with the generator's supply 50 mV below and above vdd; fault bias_branch_cascoded
     - power-up 6.16 to 6.22 us, wake 6.47 to 6.48 us; the fault rests without current for the whole 14 us
   * - DR-44
     - the crosstalk row cannot fail on ideal supplies
     - high
     - not built: the second channel's crosstalk judged with stated supply impedance and in a mismatch run, with a planted shared-vbn fault
     - pending row second_channel
     - not built
   * - DR-45
     - ss_cold, lin mode: -33.84 dBc at 600 mVpp (row -40) and -43.27 dBc at 400 mVpp (row -45); with o1's common mode held by the resistor, s·x >= v_o1/V1, and the noise row bounds the diodes' gm
     - medium
     - none in this topology; both rows stand in signoff/pending with four attempts; the next attempt carries o1's DC in a current source so that R_L1' can grow, its noise shown first
     - rows thd400_lin, thd600_lin (run D10); pending rows texel_gain:spec:thd400_lin and thd600_lin
     - 600 mVpp: -33.86 dBc at ss_cold, -39.61 at tt; 400 mVpp: -43.29 dBc at ss_cold (run D12; -33.84 and -43.27 in run D10)
   * - DR-46
     - ss_cold: idac climbs at 0.38 V/us after pd falls, vgn and vgc leave 0 V only at 5.2 us, the tail is within 1 % at 6.8 us
     - medium
     - at tg_bias's idac copy a copy of about four units charges idac through a switch that a current comparator on idac (a finger of the copy's PMOS against seven trim-leg units) opens 32 mV or more under idac's settled value, and in power-down; the aim of 3 us is not reached and stands in signoff/pending (wake_aim) with its attempts
     - startup (rows powerup, wake_generator, stretch row wake_aim), function (row wake), power (ipd_ua); run D10
     - wake (startup) 5.37 us at ss_cold, 4.89 us in run D11 before stage 1 at 1.5 times the current, 6.82 to 6.84 us before the wake path (aim 3 us missed); row wake 3.69 to 5.30 us; power-up 5.00 to 5.05 us; power-down current 0.042 uA at ff_hot (run D12)
   * - DR-47
     - lin mode trimmed to 14.8 dB at 1.8 V, 27 C lands at 14.53 dB at ss_cold and 14.82 dB at ff_hot; the model's lin-mode yield at ss_cold is 99.18 %
     - medium
     - lin mode's trim aims code 63 0.12 dB above its target at the trim point (LIN_TRIM_CENTRE_DB), the centre of its drift, -0.26 to +0.01 dB
     - trim (row gain63_trimmed_lin), model (row model_yield_lin); run D10
     - lin mode's trimmed gain 14.93 / 14.66 / 14.96 / 14.87 / 14.81 dB at tt, ss_cold, ff_hot, ss_hot_low, ff_hot_low; model yield in lin mode 100 % at every corner (run D12)
   * - DR-48
     - normal mode at ss_cold: 7.49 MHz (11.13 before tg_lin), the off diodes' gates on o1
     - medium
     - decided with the signal path drawn: the extracted bandwidth must keep 1 MHz of margin, else the diodes shrink or leave o1 in normal mode; not built
     - row bandwidth (run D10)
     - 8.72 MHz at ss_cold in normal mode, schematic with tg_dac extracted (run D12; 7.49 MHz in run D11)
   * - DR-49
     - a plain two-mirror distribution loses 3.1 % of iref from 1.8 to 1.62 V; the requirement stated only compliance and output resistance
     - medium
     - the iref requirement states the current's stability against the PTAT law, ±0.85 % of its 1.8 V, 27 C value over supply and temperature with the output resistance included, and the gain's sensitivity to iref in each mode
     - run S1 (sensitivity), runs T5, T7 (margins), T6, T8 (the generator model moved to the allowance); README
     - 0.1115 to 0.1119 dB/% in normal mode, 0.0630 to 0.0636 dB/% in lin mode
   * - DR-50
     - the source bench computed the corner run's supply and temperature and never compared them; ipd_ua was not taken as printed
     - low
     - the source bench's post (``python3 -m tg.post source``) refuses a corner run off SIGNOFF_VDD or SIGNOFF_TEMP; the power bench lists ipd_ua in as_printed
     - source bench at every corner (run D10); tests/test_post.py (a wrong supply, a wrong temperature, a missing or repeated line, a missing log)
     - every corner run at its own supply and temperature in run D10
   * - DR-51
     - a fresh clone's CI took 36 min 27 s and 188 CPU-minutes on one machine, the 30-sample dnl run a quarter of it
     - medium
     - the law bench judges model_dnl_lsb, so the 31-unit fault reruns 37 s a corner instead of the model bench; a mismatch sample's model bench runs the macro's first point alone; the yield evaluates each curve once on one BLAS thread; the macro's operating points take gmin steps of up to 20 with 35 iterations each; the source bench's operating points come from its ac analyses
     - CI of commit 2758acc (run G1) and of the final commit (run D10) on the same machine; run P1 (values.csv against run G0 row for row)
     - G1 (2758acc): 27 min 30 s, 129.0 CPU-minutes; D10 (346368c): 18 min 7 s, 107.3 CPU-minutes (0.83 times); D11 (1543458, the same work): 21 min 56 s, 127.7 CPU-minutes, the machine slower under load; the aim of 0.8 times is not shown met; on another machine G2 (2758acc) 75 min 4 s, 378.9 CPU-minutes, and D12 (6c3e5d6) 50 min 14 s, 306.5 CPU-minutes (0.67 and 0.81 times)
   * - DR-54
     - DR-49's 0.9 % and the output-resistance limit together would put the 30-die trim run near 24.45 and 23.58 dB
     - high
     - one allowance for the generator's output resistance and own stability, ±0.85 %, from the least margin of 60 dies (runs T5 and T7) beyond the bench model's own move; the trim's mismatch run repeated with the model moved 0.45 % further at both temperature extremes
     - runs T5, T6, T7, T8 (make trim-mismatch, with PTAT_MOVE=0.0045 for T6 and T8)
     - with the model moved 0.45 %: 23.623 to 23.998 dB at ss_cold and 24.144 to 24.360 dB at ff_hot over 30 dies (run T8); 23.601 to 23.932 and 24.136 to 24.389 dB (run T6)
   * - DR-57
     - lin mode, 1.62 V, 85 C, tt and ss, high resistors: 20.65, 21.70 uVrms (run N1)
     - high
     - stage 1 and tg_lin at 1.5 times the current, two thirds the impedance
     - rows input_noise_hot, input_noise_lin_hot (run D12)
     - 18.12 and 18.99 uVrms
