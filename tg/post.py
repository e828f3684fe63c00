"""Post-processing of the benches dnl, thd and function: reads what the deck wrote in $SIGNOFF_DIR and
prints the figures that the locked rows name, as `name = number` lines.

    python3 -m tg.post dnl        dnl_gain.txt  -> dnl_abs_lsb, inl_lsb, dnl_worst_code
    python3 -m tg.post thd        thd_t8.txt, thd_t0.txt -> thd_dbc (the worse), thd_t8_dbc, thd_t0_dbc,
                                  vout_mvpp (at the worse trim)
    python3 -m tg.post swing      swing_400.txt, swing_600.txt -> thd400_dbc, thd600_dbc, vout400_mvpp,
                                  vout600_mvpp
    python3 -m tg.post modechange modechange_up.txt, modechange_down.txt -> settle_us (the slower),
                                  settle_up_us, settle_down_us, vout_up_mvpp, vout_down_mvpp
    python3 -m tg.post function   function.txt -> gain63_db, law_err_db, wake_us, gain_CODE_db
    python3 -m tg.post array      array_itail.txt (code, tail current) -> dnl_lsb, lsb_ua, itail63_ua
    python3 -m tg.post codestep   codestep.txt -> settle_us, glitch_x, glitch_mv, cm_move_mv, and each
                                  step's settle, glitch and common-mode move
    python3 -m tg.post source     run.log -> no figures; fails unless the corner run's supply and
                                  temperature are the corner's

A missing or garbled file, a wrong number of points or a measure that can't be taken ends the command
with a message on stderr and exit status 1; nothing is printed before every figure is computed.
"""

import math
import os
import re
import sys

import numpy as np

from tg import measure

THD_FREQ = 100e3          # thd bench: 100 kHz
MODE_EDGE = 10e-6         # modechange bench: lin changes at 10 us
MODE_FREQ = 500e3
MODE_STEP = 0.1e-6        # the sliding fit's step
MODE_TOL = 0.01           # settled within 1 % of the final amplitude
THD_PERIODS = 2           # the last 2 whole periods of the transient are analysed

# function bench timeline (benches/function.sp): seconds
WAKE_PD_FALL = 2e-6       # pd falls
WAKE_END = 25e-6          # end of the wake window: the settled value is taken here
WAKE_TOL = 0.01           # within 1 % of the settled value
FUNC_FREQ = 100e3
FUNC_WINDOWS = ((0, 30e-6, 50e-6), (21, 60e-6, 80e-6), (42, 90e-6, 110e-6), (63, 120e-6, 140e-6))

# codestep bench timeline (benches/codestep.sp): (code before, code after, edge in s), 2 us a step;
# the step 31 -> 62 only sets up 62 -> 63
CODESTEP_EDGES = ((31, 32, 1e-6), (32, 31, 3e-6), (31, 62, 5e-6), (62, 63, 7e-6), (63, 0, 9e-6),
                  (0, 63, 11e-6))
CODESTEP_WINDOW = 2e-6
CODESTEP_SETUP = ((31, 62),)
CODESTEP_TOL = 1e-3       # settled within 0.1 % of the code-63 output

# startup bench timeline (benches/startup.sp): both runs start at 1 us (supply ramp end, pd edge)
STARTUP_BEGIN = 1e-6
STARTUP_END = 15e-6
STARTUP_TOL = 0.01        # tail current within 1 % of the operating point's
CODESTEP_TAIL = 0.25      # the last quarter of a window must already lie within half the band


class PostError(RuntimeError):
    """A bench's output can't give its figures."""


def read_columns(path, vectors):
    """The columns of an ngspice `wrdata` file holding `vectors` vectors: (scale, v1, ..., vn).

    wrdata writes a scale column before each vector; all scale columns must agree."""
    if not os.path.isfile(path):
        raise PostError("missing file %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise PostError("garbled file %s: %s" % (path, e))
    if data.shape[0] == 0 or data.shape[1] != 2 * vectors:
        raise PostError("%s: expected %d columns, found %d" % (path, 2 * vectors, data.shape[1]))
    if not np.all(np.isfinite(data)):
        raise PostError("%s holds NaN or non-finite values" % path)
    scale = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(scale, data[:, 2 * k]):
            raise PostError("%s: scale columns differ" % path)
    return (scale,) + tuple(data[:, 2 * k + 1] for k in range(vectors))


def settle_time(t, y, t_start, t_end, tol):
    """Time from t_start until y stays within tol*|y(t_end)| of y(t_end), in the same unit as t.

    The settled value is y at t_end (interpolated); the answer is the last sample in (t_start, t_end]
    outside the band, minus t_start (0 if none). A settled value of zero has no band: PostError."""
    t, y = _window(t, y, t_start, t_end)
    return settle_within(t, y, t_start, t_end, tol * abs(float(np.interp(t_end, t, y))))


def _window(t, y, t_start, t_end):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.size != y.size or not (t[0] <= t_start < t_end <= t[-1]):
        raise PostError("settling window %g..%g not inside the record" % (t_start, t_end))
    return t, y


def settle_within(t, y, t_start, t_end, band):
    """Time from t_start until y stays within band (absolute) of y(t_end); as settle_time."""
    t, y = _window(t, y, t_start, t_end)
    final = float(np.interp(t_end, t, y))
    if not band > 0:
        raise PostError("settled value is zero: no band to settle into")
    inside = (t > t_start) & (t <= t_end)
    out = inside & (np.abs(y - final) > band)
    if not np.any(out):
        return 0.0
    return float(t[np.nonzero(out)[0][-1]] - t_start)


def window_gain(t, out, inp, t0, t1, freq):
    """|out|/|inp| of the fundamental at freq, each fitted over t0 <= t <= t1."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 50:
        raise PostError("too few samples between %g and %g" % (t0, t1))
    a_out = measure.sine_fit(t[sel], out[sel], freq).amplitude
    a_in = measure.sine_fit(t[sel], inp[sel], freq).amplitude
    return a_out / a_in


def law_error_db(gains_by_code):
    """Worst |gain(code) / ((code + 4)/67 * gain(63))| in dB over the given codes; needs code 63."""
    if 63 not in gains_by_code:
        raise PostError("no gain at code 63")
    g63 = gains_by_code[63]
    worst = 0.0
    for code, g in gains_by_code.items():
        if not (g > 0 and g63 > 0):
            raise PostError("gain at code %d is not positive" % code)
        ideal = (code + measure.LAW_OFFSET) / (63 + measure.LAW_OFFSET) * g63
        worst = max(worst, abs(20 * math.log10(g / ideal)))
    return worst


def post_dnl(folder):
    scale, gains = read_columns(os.path.join(folder, "dnl_gain.txt"), 1)
    if gains.size != measure.N_CODES:
        raise PostError("dnl_gain.txt holds %d gains, not %d" % (gains.size, measure.N_CODES))
    dnl = measure.dnl_lsb(gains)
    inl = measure.inl_lsb(gains)
    worst = int(np.argmax(np.abs(dnl))) + 1
    return [("dnl_abs_lsb", float(np.max(np.abs(dnl)))), ("dnl_worst_code", worst),
            ("inl_lsb", float(np.max(np.abs(inl)))), ("gain0_lin", float(gains[0])),
            ("gain63_lin", float(gains[-1]))]


def post_array(folder):
    _scale, codes, current = read_columns(os.path.join(folder, "array_itail.txt"), 2)
    if current.size != measure.N_CODES or not np.allclose(codes, np.arange(measure.N_CODES)):
        raise PostError("array_itail.txt holds %d points, not codes 0 to 63" % current.size)
    dnl = measure.dnl_lsb(current)
    return [("dnl_lsb", float(np.max(np.abs(dnl)))),
            ("dnl_worst_code", int(np.argmax(np.abs(dnl))) + 1),
            ("lsb_ua", 1e6 * measure.lsb(current)), ("itail63_ua", 1e6 * float(current[-1]))]


def thd_of(path, periods=THD_PERIODS):
    t, out, _inp = read_columns(path, 2)
    t_last = t[-1] - periods / THD_FREQ
    sel = t >= t_last - 1e-12
    if t_last < t[0] - 1e-12 or np.count_nonzero(sel) < 40 * periods:
        raise PostError("%s: too few samples in the last %d periods" % (path, periods))
    fit = measure.sine_fit(t[sel], out[sel], THD_FREQ)
    return fit.thd_dbc, 2e3 * fit.amplitude


def post_thd(folder):
    thd8, vpp8 = thd_of(os.path.join(folder, "thd_t8.txt"))
    thd0, vpp0 = thd_of(os.path.join(folder, "thd_t0.txt"))
    worse_vpp = vpp8 if thd8 >= thd0 else vpp0
    return [("thd_dbc", max(thd8, thd0)), ("thd_t8_dbc", thd8), ("thd_t0_dbc", thd0),
            ("vout_mvpp", worse_vpp), ("vout_t8_mvpp", vpp8), ("vout_t0_mvpp", vpp0)]


def sliding_sine(t, y, freq, t_from, step):
    """(window ends, amplitudes, offsets) of a least-squares sine fit over each whole period that
    starts at t_from, t_from + step, ... and ends inside the record."""
    period = 1 / freq
    ends, amps, offsets = [], [], []
    start = t_from
    while start + period <= t[-1] + 1e-12:
        sel = (t >= start - 1e-12) & (t <= start + period + 1e-12)
        if np.count_nonzero(sel) < 20:
            raise PostError("too few samples in the period from %g s" % start)
        ph = 2 * np.pi * freq * t[sel]
        m = np.column_stack([np.sin(ph), np.cos(ph), np.ones(ph.size)])
        (a, b, c), *_ = np.linalg.lstsq(m, y[sel], rcond=None)
        ends.append(start + period)
        amps.append(math.hypot(a, b))
        offsets.append(c)
        start += step
    return np.array(ends), np.array(amps), np.array(offsets)


def mode_settle(t, y, edge, freq, tol):
    """Time from the edge until the output's amplitude and offset over each later whole period stay
    within tol of the final period's amplitude; the final two periods must agree within tol/2."""
    ends, amps, offsets = sliding_sine(t, y, freq, edge, MODE_STEP)
    if ends.size < 4:
        raise PostError("the record after the edge holds too few periods")
    final_amp, final_off = amps[-1], offsets[-1]
    band = tol * final_amp
    last_periods = ends >= ends[-1] - 1 / freq - 1e-12
    if (np.max(np.abs(amps[last_periods] - final_amp)) > band / 2
            or np.max(np.abs(offsets[last_periods] - final_off)) > band / 2):
        raise PostError("the output still moves in the record's last two periods")
    out = (np.abs(amps - final_amp) > band) | (np.abs(offsets - final_off) > band)
    if not np.any(out):
        return 0.0, final_amp
    return float(ends[np.nonzero(out)[0][-1]] - edge), final_amp


def post_modechange(folder):
    figures = []
    settle = []
    for run in ("up", "down"):
        t, vout, lin = read_columns(os.path.join(folder, "modechange_%s.txt" % run), 2)
        rising = run == "up"
        if (lin[0] > lin[-1]) == rising or abs(lin[0] - lin[-1]) < 0.5 * max(abs(lin[0]), abs(lin[-1])):
            raise PostError("modechange_%s.txt: lin does not change as the run says" % run)
        s, amp = mode_settle(t, vout, MODE_EDGE, MODE_FREQ, MODE_TOL)
        settle.append(s)
        figures += [("settle_%s_us" % run, 1e6 * s), ("vout_%s_mvpp" % run, 2e3 * amp)]
    return [("settle_us", 1e6 * max(settle))] + figures


def post_swing(folder):
    figures = []
    for vpp in (400, 600):
        thd, amp = thd_of(os.path.join(folder, "swing_%d.txt" % vpp))
        figures += [("thd%d_dbc" % vpp, thd), ("vout%d_mvpp" % vpp, amp)]
    return figures


def reach_time(t, y, target, t_start, tol):
    """Time from t_start until y stays within tol*|target| of target to the record's end; the whole
    record after t_start when its last sample is still outside."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.size != y.size or not (t[0] <= t_start < t[-1]):
        raise PostError("start %g not inside the record" % t_start)
    if not (math.isfinite(target) and target != 0):
        raise PostError("target %r has no band" % target)
    out = (t > t_start) & (np.abs(y - target) > tol * abs(target))
    if not np.any(out):
        return 0.0
    return float(t[np.nonzero(out)[0][-1]] - t_start)


def post_startup(folder):
    figures = []
    for run in ("powerup", "wake"):
        t, itail, vpin, iop = read_columns(os.path.join(folder, "startup_%s.txt" % run), 3)
        target = float(iop[-1])
        figures += [("%s_us" % run, 1e6 * reach_time(t, itail, target, STARTUP_BEGIN, STARTUP_TOL)),
                    ("%s_ratio" % run, float(itail[-1]) / target),
                    ("%s_vpin_v" % run, float(vpin[-1]))]
    return figures


def post_function(folder):
    t, out, inp = read_columns(os.path.join(folder, "function.txt"), 2)
    wake = settle_time(t, out, WAKE_PD_FALL, WAKE_END, WAKE_TOL)
    gains = {}
    for code, t0, t1 in FUNC_WINDOWS:
        gains[code] = window_gain(t, out, inp, t0, t1, FUNC_FREQ)
    figures = [("gain63_db", 20 * math.log10(gains[63])), ("law_err_db", law_error_db(gains)),
               ("wake_us", wake * 1e6)]
    figures += [("gain%d_db" % code, 20 * math.log10(gains[code])) for code, _, _ in FUNC_WINDOWS[:-1]]
    return figures


def step_values(t, y, edge):
    """(final, initial, peak) of y over the step at `edge`: y at the window's end, y at the edge, and
    the largest |y - final| after the edge."""
    end = edge + CODESTEP_WINDOW
    t, y = _window(t, y, edge, end)
    final = float(np.interp(end, t, y))
    after = (t > edge) & (t <= end)
    return final, float(np.interp(edge, t, y)), float(np.max(np.abs(y[after] - final)))


def code_step(t, y, edge, band):
    """(final, initial, glitch, settle) of one code step at `edge`; settle as settle_within. A window
    whose last quarter strays beyond half the band has no final value yet: PostError."""
    final, initial, glitch = step_values(t, y, edge)
    end = edge + CODESTEP_WINDOW
    tail = (t > edge) & (t <= end) & (t >= end - CODESTEP_TAIL * CODESTEP_WINDOW)
    if np.count_nonzero(tail) < 2:
        raise PostError("too few samples at the end of the step at %g s" % edge)
    if np.max(np.abs(y[tail] - final)) > band / 2:
        raise PostError("the step at %g s is still moving at the end of its window" % edge)
    return final, initial, glitch, settle_within(t, y, edge, end, band)


def post_codestep(folder):
    t, vout, vcm = read_columns(os.path.join(folder, "codestep.txt"), 2)
    finals = {}
    for before, after, edge in CODESTEP_EDGES:
        end = edge + CODESTEP_WINDOW
        finals[(before, after)] = float(np.interp(end, t, vout)) if t[-1] >= end else None
    v63 = finals.get((62, 63))
    if v63 is None:
        raise PostError("the record ends before code 63 has settled")
    band = CODESTEP_TOL * abs(v63)
    figures = []
    worst = {"settle_us": 0.0, "glitch_x": 0.0, "glitch_mv": 0.0, "cm_move_mv": 0.0}
    for before, after, edge in CODESTEP_EDGES:
        final, initial, glitch, settle = code_step(t, vout, edge, band)
        cm_final, cm_initial, cm_peak = step_values(t, vcm, edge)
        if (before, after) in CODESTEP_SETUP:
            continue
        step = abs(final - initial)
        if not step > 0:
            raise PostError("code %d to %d does not move the output" % (before, after))
        label = "%d_%d" % (before, after)
        step_figures = [("step_%s_mv" % label, 1e3 * (final - initial)),
                        ("glitch_%s_mv" % label, 1e3 * glitch), ("glitch_%s_x" % label, glitch / step),
                        ("settle_%s_us" % label, 1e6 * settle),
                        ("cm_%s_mv" % label, 1e3 * (cm_final - cm_initial)),
                        ("cm_peak_%s_mv" % label, 1e3 * cm_peak)]
        figures += step_figures
        worst["settle_us"] = max(worst["settle_us"], 1e6 * settle)
        worst["glitch_x"] = max(worst["glitch_x"], glitch / step)
        worst["glitch_mv"] = max(worst["glitch_mv"], 1e3 * glitch)
        worst["cm_move_mv"] = max(worst["cm_move_mv"], 1e3 * abs(cm_final - cm_initial))
    figures += [(name, worst[name]) for name in ("settle_us", "glitch_x", "glitch_mv", "cm_move_mv")]
    figures += [("v63_mv", 1e3 * v63), ("band_uv", 1e6 * band)]
    return figures


SOURCE_TOL = 1e-6         # the corner run's supply (V) and temperature (C) against the corner's


def post_source(folder, env=None):
    """No figures: refuses a source run whose corner run was not at the corner's supply and
    temperature (SIGNOFF_VDD, SIGNOFF_TEMP), as the deck printed them in run.log."""
    env = os.environ if env is None else env
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise PostError("missing file %s" % path)
    with open(path) as f:
        text = f.read()
    try:
        asked = {"corner_vdd_v": float(env["SIGNOFF_VDD"]), "corner_temp_c": float(env["SIGNOFF_TEMP"])}
    except KeyError as e:
        raise PostError("environment variable %s is not set" % e) from None
    for name, want in asked.items():
        found = re.findall(r"^%s = (\S+)\s*$" % name, text, re.M)
        if len(found) != 1:
            raise PostError("run.log holds %d lines of %s, not one" % (len(found), name))
        try:
            value = float(found[0])
        except ValueError:
            raise PostError("%s: %r is not a number" % (name, found[0])) from None
        if not abs(value - want) <= SOURCE_TOL:
            raise PostError("the corner run gave %s = %g, the corner asks %g" % (name, value, want))
    return []


POSTS = {"source": post_source, "startup": post_startup, "array": post_array, "dnl": post_dnl, "thd": post_thd, "swing": post_swing, "modechange": post_modechange, "function": post_function,
         "codestep": post_codestep}


def run_post(prog, posts, argv, write=None):
    """Run posts[argv[0]] on $SIGNOFF_DIR and print its figures; return the exit status.

    A post returns its figures [(name, value)], or, with `write`, (figures, files), which
    write(folder, files) stores once every figure is finite."""
    if len(argv) != 1 or argv[0] not in posts:
        print("usage: python3 -m %s {%s}" % (prog, "|".join(sorted(posts))), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("%s: SIGNOFF_DIR is not set" % prog, file=sys.stderr)
        return 1
    try:
        result = posts[argv[0]](folder)
    except (PostError, ValueError) as e:
        print("%s %s: %s" % (prog, argv[0], e), file=sys.stderr)
        return 1
    figures, files = result if write else (result, None)
    for name, value in figures:
        if not math.isfinite(value):
            print("%s %s: %s is not finite" % (prog, argv[0], name), file=sys.stderr)
            return 1
    if write:
        write(folder, files)
    for name, value in figures:
        print("%s = %.6g" % (name, value))
    return 0


def main(argv=None):
    return run_post("tg.post", POSTS, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
