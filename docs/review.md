# Texel-Gain: the review table

Each finding of the plan's review (DR-1 to DR-10) with the bench or test that covers it and its latest figure.
Figures are from the schematic, from run C1: `make check` (`signoff run signoff/texel_gain.toml`) in a fresh
clone of commit 6163920, 2026-12-22; figures that no row judges are read from that run's bench logs. Corners: tt, ss_cold,
ff_hot, and the project's ss_hot_low and ff_hot_low (1.62 V, 85 C, resistors low). The second review of the
plan (cases 1 and 2) is kept in `doc/design_review.rst`.

| finding | fix in the design | covered by | latest figure |
|---|---|---|---|
| DR-1 the pair's gds bends the law | stage-2 pair cascoded, gate vcas from stage 1's replica | ac (gds_rl2, range_db), function (law_err_db) | gds·R_L2 at code 63: 0.0123 to 0.0185 (limit of the plan 0.02); range 23.74 to 23.89 dB; law error 0.58 to 0.72 dB |
| DR-2 trim sized in current, judged in gain | geometric ratio mirror (A + t)/(A + 15 - t), A = 106, in tg_dac | trim (step_max_db, down_pct, up_pct, sensitivity_s) | steps 0.147 to 0.148 dB; down 12.65 to 12.69 %; up 12.53 to 12.58 %; s = 0.966 at tt |
| DR-3 gain split, drift from the trim point | split 7.6 / 16.6 / -0.07 dB at tt; drift centred by the trim target (tg/trim.py) | trim (gain63_db, gain63_untrimmed_db), ac | trimmed 23.76 (ss_cold) to 24.22 dB (ff_hot); drift from the trim point -0.43 dB (ss_cold), +0.06 dB (ff_hot) (docs/design-notes.md) |
| DR-4 ff_hot currents 1.36x | stage-2 pair W/L = 10000 at L = 0.18 um | ac (gmid_ratio, gmid_ratio_t15), rows weak_inversion and weak_inversion_trim15 | gm/ID ratio 0.927 to 0.944 at trim 8, 0.924 to 0.942 at trim 15 |
| DR-5 THD at -40 C | I_tail·R_L2 set by the gain plan; body-tied followers | thd at every corner, worse of trim 8 and trim 0 | -44.5 dBc at ss_cold (trim 0; trim 8: -47.0), -49.0 at tt, -52.1 at ff_hot |
| DR-6 stage 1's tail headroom | one sink per side, R_s between the sources | ac (hm_*_mv, headroom_min_mv), row headroom | stage-1 sink V_DS - V_dsat 130 to 170 mV; least of all sinks and cascodes 66 mV (ss_cold, buffer sink) |
| DR-7 noise lines, flicker and tail | pair W·L = 700 um², sinks 810 um² | noise at every corner (vin_uvrms, vn1k_nv, vn100k_nv) | 12.8 to 14.2 uVrms; 61 to 68 nV/√Hz at 1 kHz, 13.9 to 15.5 at 100 kHz |
| DR-8 wake had no settled target | code 63, no sine, 2 mV DC input, 1 % of the value at 25 us; a missing window fails tg.post | function (wake_us), tests/test_post.py | 1.36 to 2.07 us |
| DR-9 power-down measured the bench | PTAT model gated by pd on its own supply; pd parks iref inside the macro | power (ipd_ua at ff_hot), ac (iref_margin_v) | 0.024 uA at ff_hot; vdd - V(iref) 0.57 V at ss_cold (at least 0.3) |
| DR-10 tg_stage2 had no vss port | ports vdd vss o1p o1n tail vcas o2p o2n | every bench | every bench runs at every corner |

Not yet covered: anything on an extracted layout (the DAC array is not drawn), and the model's figures
(`signoff/pending`).
