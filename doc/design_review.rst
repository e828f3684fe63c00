========================
Texel-Gain: review table
========================

Each fault that the reviews of the plan found, with its failing case, its severity, the fix (or the reason
for none), the test or run that covers it and its latest figure. DR-1 to DR-10 come from the first review
of the plan, cases 1 and 2 from the second, DR-11 to DR-16 from the review of the changed plan (the trim
under mismatch, the array split out and drawn, the model). Severity: high where a binding row or a check
fails, medium where a figure is misread or a margin is gone, low where the fault is one of form.

Figures come from run D2, ``make check`` at commit 1a53649 on 2026-12-23, unless a row
names another run. The macro is simulated with tg_dac extracted from its layout (C only) and every other
block from its schematic (transistors with junction areas and estimated wire capacitance). Corners: tt,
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
     - -44.75 dBc at ss_cold (trim 0; trim 8 -47.12), -49.02 at tt, -52.07 at ff_hot
   * - DR-6
     - 0.9 V input, ss, -40 C: a single tail under R_s sits in triode with 0.2 V
     - high
     - one sink a side, R_s between the sources
     - ac (hm_*_mv), row headroom
     - stage-1 sinks 130 to 170 mV over V_dsat; least of all sinks and cascodes 66.3 mV (ss_cold, buffer sink)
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
     - 4.49 to 6.68 us (ss_cold worst)
   * - DR-9
     - ff_hot, pd high: the bench's ideal source kept pushing 12 uA into iref; pd made a supply path
     - medium
     - PTAT model gated by pd on its own supply; pd parks iref inside the macro, pulls NMOS lines low and PMOS lines high
     - power (ipd_ua at ff_hot), ac (iref_margin_v)
     - 0.032 uA at ff_hot; vdd - V(iref) 0.57 V at ss_cold (at least 0.3 V)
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
     - largest step 0.14419 to 0.14708 dB, mean + 3σ 0.14787 dB
   * - DR-12
     - first cut: trim code 8 at every corner, so gain before and after trim read the same
     - medium
     - the trim bench's mismatch run prints both, and the picked code
     - trim, 30 samples at tt
     - before trim 23.84 to 24.53 dB (σ 0.17), after 24.13 to 24.27 dB (σ 0.045); codes 6 to 11
   * - DR-13
     - with tg_dac's layout key set, the 31-unit patch of the netlist alone changes nothing that is simulated
     - high
     - the patch changes the generator and the placement table; its build writes the netlist and redraws
     - faults check (dac_msb_31_units, fails spec:dnl; dac_msb_31_units_model, fails spec:model_dnl_lsb)
     - both caught in run D2
   * - DR-14
     - a C-only extraction leaves a DC sweep as the schematic; a one-sided g5 passes LVS and prints the same
     - medium
     - array_dnl on a 30-sample mismatch run of the extraction; placement figure with its test
     - tg_dac.toml row array_dnl; ``make placement``; tests/test_placement.py
     - array_dnl worst 0.177 LSB; centroid errors 0; gradient DNL 0 against 0.120 LSB for g5 on one side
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
