# Test inputs written by the project

Saved ngspice output in the form that `tg.trim`'s decks produce (`print` of one-point vectors under
numdgt=10), with values typed in so that each figure has a known answer. No simulator is needed.

- `trim_tt.log`: the trim run (code 32, trim codes 0..15, 1.8 V, 27 C). G32(t) = 18.75 + 0.14*(t - 8) dB,
  I_tail(t) = 80 uA * 10^(0.14*(t - 8)/(20*0.95)). Known answers: trim_code 7 (18.61 dB, nearest to
  G32* = 18.6046 dB with c = 0), step_max_db 0.14, down_pct 100*(1 - 10^(-1.12/20)) = 12.098,
  up_pct 100*(10^(0.98/20) - 1) = 11.943, sensitivity_s 0.95.
- `corner_tt.log`: the corner run at tt (1.8 V, 27 C): g_pick 24.05 dB, g_default 23.91 dB.
- Both runs end with a probe device's threshold at zero bias, vth_probe = 0.52873936802 V (recorded when
  the probe was trim leg 1's device), the same in both (one sample's draws). Known answer: probe_vth_v 0.528739.
- `ngspice_error.log`: the error lines ngspice printed when a probe named a device that does not
  exist (taken from a run of the trim deck with a wrong device name).

The tests derive the garbled cases (a missing value, "nan", a line cut short, a repeated value, a run
at the wrong temperature) from these files in code.

Placement tables for `tg.placement`, in the format of `layout/tg_dac_placement.txt`:

- `placement_small.txt`: a 3 x 5 core whose centroids are given in its comment (g5 at (-4/3, 1/3) pitches,
  g3 at (-2, 0), the largest error 2 pitches). At gm/ID 1 /V and 0.01 V/um along x, the group currents are
  g5 3.4, g4 1.9, g3 1.2, g2 1.1, g1 0.9, g0 1.0, on 2.0 units. At gm/ID 1 /V and 1 V at 100 um, the
  x^2 gradient gives g5 2.94, g4 1.99, g3 0.96, g2 0.99, g1 0.99 and on 1.92 units, the y^2 gradient
  g5 2.9232, g4 1.9488 and on 1.9744, and the xy gradient g5 3.032, g4 1.984 and on 1.968 (a group not
  listed carries 1.0).
- `placement_g5_one_side.txt`: every g5 unit in the left half of the core (g5 centroid at -2.5 pitches).
- `placement_g5_31_units.txt`: the committed table with one g5 site drawn as a dummy, as the 31-unit
  fault leaves it: DNL -1 LSB at code 32 with no gradient.
- `placement_g1_corners.txt`: the committed table with g1 moved to the core's corners (-4, 4) and (4, -4)
  pitches. Every centroid stays exact and the x^2 figure stays the committed table's, while the y^2 figure
  (code 2) rises to about 1.8 times and the xy figure (code 4) to about 4 times the committed table's.

Small made-up inputs of `doc/datasheet.py` in the formats that the benches write (`ds_*.txt`; the first
line of each says what it stands for): the characterisation files (`response.txt`, `thd_amplitude.txt`,
`common_mode.txt`, `input_cm.txt`, `noise_density.txt`), the long records (`thd_codes` in two halves,
`noise_codes.txt`) and the model bench's `model_gain.txt`. tests/test_datasheet.py builds run folders
from them and derives the missing and garbled cases in code.

- `ds_codestep.txt`: the codestep bench's `codestep.txt` (time, vout, time, vcm) on the bench's timeline,
  with vout 50 mV*(code + 4)/67, so the settling band is 50 uV. After each edge the error halves every
  20 ns from 1.5*2^N times the band, so each step settles at exactly N*20 ns: 31 to 32 at 0.08 us,
  32 to 31 at 0.12 us, 62 to 63 at 0.06 us, 63 to 0 at 0.24 us (the worst), 0 to 63 at 0.18 us, and
  the set-up step 31 to 62 at 0.04 us.

`header.spice` stands for the header that signoff writes for a run of a command bench with
`--at ptat_segments=1`: the trim and model decks must set that parameter again after benches/ptat.inc.
