"""Post-processing of the characterisation benches (characterise/texel_gain.toml): reads what a deck
wrote in $SIGNOFF_DIR, writes the bench's data file there for the datasheet, and prints its figures as
`name = number` lines.

    python3 -m tg.characterise response        response.txt: frequency_hz, gain_db_code0, gain_db_code32,
                                               gain_db_code63
    python3 -m tg.characterise thd_amplitude   thd_amplitude.txt: vout_mvpp, thd_dbc
    python3 -m tg.characterise common_mode     common_mode.txt: vdd_v, code, vocm_v
    python3 -m tg.characterise input_cm        input_cm.txt: vicm_v, gain_db
    python3 -m tg.characterise noise_density   noise_density.txt: frequency_hz, density_nv_rthz
    python3 -m tg.characterise thd_codes_low   thd_codes.txt: code, thd_dbc (codes 0 to 31)
    python3 -m tg.characterise thd_codes_high  thd_codes.txt: code, thd_dbc (codes 32 to 63)
    python3 -m tg.characterise noise_codes     noise_codes.txt: code, vin_uvrms

Data files are whitespace-separated columns with no header. The response's gains are taken at the
pins and its bandwidths from the source, as in benches/ac.sp. vout_mvpp is the fitted amplitude of the
output's fundamental, not the amplitude that was set: at low codes and large amplitudes the output
compresses, and thd_codes prints the smallest amplitude reached (vout_min_mvpp).

A missing or garbled file, a wrong number of points or a measure that can't be taken ends the command
with a message on stderr and exit status 1; nothing is printed and no data file is written before every
figure is computed.
"""

import math
import os
import sys

import numpy as np

from tg import measure
from tg.post import PostError, read_columns, run_post, thd_of

RESPONSE_CODES = (0, 32, 63)
REFERENCE_FREQ = 10e3             # the gain that the bandwidth falls 3 dB from

THD_AMPLITUDES_MVPP = (50, 100, 200, 300, 400, 500, 600)
THD_LIMIT_DBC = -40.0
AMPLITUDE_TOLERANCE = 0.1         # fitted against set output amplitude

SUPPLIES_V = (1.62, 1.8, 1.98)

INPUT_CM_V = tuple(0.5 + 0.05 * k for k in range(21))
INPUT_CM_CENTRE_V = 0.9
INPUT_CM_TOLERANCE_DB = 0.1

THD_CODE_HALVES = {"thd_codes_low": range(0, 32), "thd_codes_high": range(32, 64)}


def on_grid(values, expected, what, rel=1e-6):
    """Refuse `values` unless it holds exactly the points of `expected`, in order."""
    values = np.asarray(values, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if values.size != expected.size:
        raise PostError("%s: %d points, not %d" % (what, values.size, expected.size))
    scale = np.maximum(np.abs(expected), 1e-12)
    if np.any(np.abs(values - expected) > rel * scale):
        k = int(np.argmax(np.abs(values - expected) / scale))
        raise PostError("%s: point %d is %g, not %g" % (what, k, values[k], expected[k]))
    return values


def decade_grid(start, stop, per_decade):
    decades = math.log10(stop / start)
    n = int(round(decades * per_decade)) + 1
    return start * 10 ** (np.arange(n) / per_decade)


def index_of(values, target, what):
    """Index of the point equal to target (relative 1e-6); PostError if the grid lacks it."""
    values = np.asarray(values, dtype=float)
    hits = np.nonzero(np.abs(values - target) <= 1e-6 * abs(target))[0]
    if hits.size != 1:
        raise PostError("%s: no point at %g" % (what, target))
    return int(hits[0])


def bandwidth_hz(freq, gain_db, reference=REFERENCE_FREQ):
    """-3 dB frequency: the first fall of gain_db 3 dB under its value at `reference`, above it,
    interpolated linearly in dB against log frequency. PostError if the gain never falls that far."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    start = index_of(freq, reference, "bandwidth")
    level = gain[start] - 3.0
    below = np.nonzero(gain[start:] < level)[0]
    if below.size == 0:
        raise PostError("gain never falls 3 dB under its value at %g Hz" % reference)
    k = start + int(below[0])
    f1, f2 = math.log10(freq[k - 1]), math.log10(freq[k])
    g1, g2 = gain[k - 1], gain[k]
    return 10 ** (f1 + (level - g1) / (g2 - g1) * (f2 - f1))


def flat_range(x, y, centre, tolerance):
    """Ends (low, high) of the run of points around x = centre where |y - y(centre)| <= tolerance.

    Each end is interpolated linearly to where the deviation reaches the tolerance; where the run
    reaches the end of the sweep, that end is returned."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    c = index_of(x, centre, "flat range")
    deviation = y - y[c]
    ends = []
    for step in (-1, 1):
        k = c
        while 0 <= k + step < x.size and abs(deviation[k + step]) <= tolerance:
            k += step
        if not 0 <= k + step < x.size:
            ends.append(float(x[k]))
            continue
        d1, d2 = deviation[k], deviation[k + step]
        target = math.copysign(tolerance, d2)
        ends.append(float(x[k] + (target - d1) / (d2 - d1) * (x[k + step] - x[k])))
    return ends[0], ends[1]


def largest_passing(amplitudes, thd_dbc, limit=THD_LIMIT_DBC):
    """The largest amplitude of the run from the smallest in which every THD is at most limit."""
    order = np.argsort(amplitudes)
    best = None
    for k in order:
        if thd_dbc[k] > limit:
            break
        best = float(amplitudes[k])
    if best is None:
        raise PostError("THD is above %g dBc at the smallest amplitude" % limit)
    return best


def write_columns(path, columns, formats):
    """Whitespace-separated columns, no header."""
    rows = zip(*columns)
    with open(path, "w") as f:
        for row in rows:
            f.write(" ".join(fmt % value for fmt, value in zip(formats, row)) + "\n")


def thd_point(path, set_mvpp, small_signal=False):
    """THD and fitted output amplitude of one transient. The amplitude may fall short of the set one
    where the output compresses, never exceed it; a small-signal point must meet it."""
    thd, vpp = thd_of(path)
    if vpp > (1 + AMPLITUDE_TOLERANCE) * set_mvpp:
        raise PostError("%s: output is %.1f mVpp, set for %g" % (path, vpp, set_mvpp))
    if small_signal and vpp < (1 - AMPLITUDE_TOLERANCE) * set_mvpp:
        raise PostError("%s: output is %.1f mVpp, set for %g" % (path, vpp, set_mvpp))
    return thd, vpp


def post_response(folder):
    freq = None
    gains, from_source = [], []
    for code in RESPONSE_CODES:
        f, g, s = read_columns(os.path.join(folder, "response_code%d.txt" % code), 2)
        on_grid(f, decade_grid(1e3, 1e9, 20), "response_code%d.txt" % code)
        if freq is None:
            freq = f
        gains.append(g)
        from_source.append(s)
    at_reference = index_of(freq, REFERENCE_FREQ, "response")
    figures = []
    for code, s in zip(RESPONSE_CODES, from_source):
        figures.append(("bw_code%d_mhz" % code, bandwidth_hz(freq, s) / 1e6))
    for code, g in zip(RESPONSE_CODES, gains):
        figures.append(("gain_code%d_db" % code, float(g[at_reference])))
    data = ("response.txt", [freq] + gains, ["%.6e"] + ["%.6f"] * 3)
    return figures, [data]


def post_thd_amplitude(folder):
    vout, thd = [], []
    for mvpp in THD_AMPLITUDES_MVPP:
        path = os.path.join(folder, "thd_amplitude_%d.txt" % mvpp)
        t, v = thd_point(path, mvpp, small_signal=(mvpp == min(THD_AMPLITUDES_MVPP)))
        thd.append(t)
        vout.append(v)
    vout, thd = np.array(vout), np.array(thd)
    figures = [("thd_200mvpp_dbc", float(thd[THD_AMPLITUDES_MVPP.index(200)])),
               ("vout_max_mvpp", largest_passing(vout, thd))]
    data = ("thd_amplitude.txt", [vout, thd], ["%.2f", "%.3f"])
    return figures, [data]


def post_common_mode(folder):
    _, vdd, code, vocm = read_columns(os.path.join(folder, "common_mode_raw.txt"), 3)
    n = measure.N_CODES
    on_grid(vdd, np.repeat(SUPPLIES_V, n), "common_mode_raw.txt supplies")
    on_grid(code, np.tile(np.arange(n), len(SUPPLIES_V)), "common_mode_raw.txt codes")
    figures = [("vocm_min_v", float(np.min(vocm))), ("vocm_max_v", float(np.max(vocm)))]
    data = ("common_mode.txt", [vdd, code.astype(int), vocm], ["%.2f", "%d", "%.6f"])
    return figures, [data]


def post_input_cm(folder):
    _, vicm, gain = read_columns(os.path.join(folder, "input_cm_raw.txt"), 2)
    on_grid(vicm, INPUT_CM_V, "input_cm_raw.txt")
    low, high = flat_range(vicm, gain, INPUT_CM_CENTRE_V, INPUT_CM_TOLERANCE_DB)
    centre = index_of(vicm, INPUT_CM_CENTRE_V, "input_cm")
    figures = [("icm_low_v", low), ("icm_high_v", high), ("gain_0v9_db", float(gain[centre]))]
    data = ("input_cm.txt", [vicm, gain], ["%.3f", "%.6f"])
    return figures, [data]


def post_noise_density(folder):
    freq, density = read_columns(os.path.join(folder, "noise_density_raw.txt"), 1)
    on_grid(freq, decade_grid(1e3, 1e7, 20), "noise_density_raw.txt")
    density_nv = density * 1e9
    if np.any(density_nv <= 0):
        raise PostError("noise_density_raw.txt: a density is not positive")
    figures = [("vn1k_nv", float(density_nv[index_of(freq, 1e3, "noise density")])),
               ("vn100k_nv", float(density_nv[index_of(freq, 1e5, "noise density")]))]
    data = ("noise_density.txt", [freq, density_nv], ["%.6e", "%.4f"])
    return figures, [data]


def post_thd_codes(folder, codes):
    points = [thd_point(os.path.join(folder, "thd_code_%d.txt" % code), 200) for code in codes]
    thd = [t for t, _ in points]
    vout = [v for _, v in points]
    worst = int(np.argmax(thd))
    least = int(np.argmin(vout))
    figures = [("thd_worst_dbc", float(thd[worst])), ("thd_worst_code", codes[worst]),
               ("vout_min_mvpp", float(vout[least])), ("vout_min_code", codes[least])]
    data = ("thd_codes.txt", [list(codes), thd], ["%d", "%.3f"])
    return figures, [data]


def post_noise_codes(folder):
    _, code, vin = read_columns(os.path.join(folder, "noise_codes_raw.txt"), 2)
    on_grid(code, np.arange(measure.N_CODES), "noise_codes_raw.txt codes")
    if np.any(vin <= 0):
        raise PostError("noise_codes_raw.txt: a noise figure is not positive")
    worst = int(np.argmax(vin))
    figures = [("vin_worst_uvrms", float(vin[worst])), ("vin_worst_code", worst),
               ("vin_code63_uvrms", float(vin[-1]))]
    data = ("noise_codes.txt", [code.astype(int), vin], ["%d", "%.4f"])
    return figures, [data]


POSTS = {"response": post_response, "thd_amplitude": post_thd_amplitude,
         "common_mode": post_common_mode, "input_cm": post_input_cm,
         "noise_density": post_noise_density, "noise_codes": post_noise_codes}
for _name, _codes in THD_CODE_HALVES.items():
    POSTS[_name] = lambda folder, codes=_codes: post_thd_codes(folder, codes)


def write_files(folder, files):
    for name, columns, formats in files:
        write_columns(os.path.join(folder, name), columns, formats)


def main(argv=None):
    return run_post("tg.characterise", POSTS, sys.argv[1:] if argv is None else argv, write=write_files)


if __name__ == "__main__":
    sys.exit(main())
