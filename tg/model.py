"""The model of errors and noise: gain, DNL and INL for every code, the production trim, input noise and
a Monte Carlo yield, from block simulations at one corner (tg.model_bench makes them).

    gain(code, t) = A1 * A2(I) * A_buf(I),      I = s(t) * I_tail(code)
    A2(I)         = gm1 * R_L2 * alpha / (1 + g_out * R_L2),   the mean of the pair's two halves
    alpha         = (gm3 + gmb3 + gds3) / (gm3 + gmb3 + gds3 + gds1)
    g_out         = gds1 * gds3 / (gm3 + gmb3 + gds3 + gds1)
    I_tail(code)  = I_min + sum_b bit_b(code) * I_b,      b = 0 .. 5

A2 is the exact half circuit of the cascoded pair (M1 under M3) into R_L2 with its source at signal
ground; gds3 << gm3 gives the familiar alpha = (gm3 + gmb3)/(gm3 + gmb3 + gds1), the current division at
the cascode's source, and g_out the output conductance of the cascode. gm1 and the conductances are one
pair device's at the half current I/2, read from a sweep of the pair over the tail current with its gates
at stage 1's output and its source where the tail current puts it, so that n carries the body effect.
Between the swept currents each parameter is interpolated in log-log (monotone cubic).

I_min is the four fixed units, I_b the binary groups; s(t) = I_tail(63, t)/I_tail(63, 8) is the trim's
scale of every unit. LSB, DNL and INL are tg.measure's. Input noise is

    S_in(f) = S_1(f)/|A1(f)|^2 + S_2(f)/|A1 A2(f)|^2 + S_buf(f)/|A1 A2 A_buf(f)|^2

with S_k each block's own output noise density, integrated from 1 kHz to 1 MHz.

The yield draws dies with unit currents I_u*(1 + d), d ~ N(0, sigma_u) for every unit of every group,
where the groups' unit counts and sigma_u come from the simulated array's seven group currents, then picks each die's trim at the trim point as production does (nearest to tg.trim's G32 target, at code 32)
and passes a die whose largest |DNL| at the corner is within 0.5 LSB and whose trimmed gain at code 63 is
24 dB within 0.4 dB. Only the units' mismatch is drawn: A1, A2 and A_buf are the corner's own.
"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from tg import measure
from tg.trim import FULL_CODE, N_TRIM, TRIM_DEFAULT, TRIM_GAIN_CODE, g32_target_db

N_CODES = measure.N_CODES
GROUP_UNITS = (4, 1, 2, 4, 8, 16, 32)     # fixed units, then g0 .. g5
DNL_LIMIT_LSB = 0.5                       # specification: DNL within 0.5 LSB, monotonic
GAIN63_MIN_DB = 23.6                      # specification: 24 dB within 0.4 dB after trim
GAIN63_MAX_DB = 24.4
NOISE_BAND_HZ = (1e3, 1e6)


def _vector(x, name, length=None, positive=False):
    a = measure._finite_vector(x, name, length=length)
    if positive and np.any(a <= 0):
        raise ValueError("%s must be positive" % name)
    return a


# ---- stage 2 ------------------------------------------------------------------------------------
def alpha(gm3, gmb3, gds3, gds1):
    """The cascode's current division: share of M1's signal current that reaches the load."""
    g = gm3 + gmb3 + gds3
    return g / (g + gds1)


def g_out(gm3, gmb3, gds3, gds1):
    """Output conductance of the cascoded device, seen from the load."""
    return gds1 * gds3 / (gm3 + gmb3 + gds3 + gds1)


def a2(gm1, gds1, gm3, gmb3, gds3, r_l2):
    """A2 = gm1 * R_L2 * alpha / (1 + g_out * R_L2), differential, linear."""
    return (gm1 * r_l2 * alpha(gm3, gmb3, gds3, gds1)
            / (1 + g_out(gm3, gmb3, gds3, gds1) * r_l2))


class Curve:
    """A positive quantity against the tail current, interpolated in log-log between the swept points."""

    def __init__(self, currents, values, name):
        i = _vector(currents, name + " currents", positive=True)
        v = _vector(values, name, length=i.size, positive=True)
        if i.size < 2:
            raise ValueError("%s needs two or more points" % name)
        order = np.argsort(i)
        i, v = i[order], v[order]
        if np.any(np.diff(i) <= 0):
            raise ValueError("%s: a current repeats" % name)
        self.name, self.low, self.high = name, i[0], i[-1]
        self._f = PchipInterpolator(np.log(i), np.log(v))

    def __call__(self, current):
        i = np.asarray(current, dtype=float)
        if np.any(~np.isfinite(i)) or np.any(i < self.low * (1 - 1e-9)) or np.any(i > self.high * (1 + 1e-9)):
            raise ValueError("%s: current outside the swept %.4g .. %.4g A" % (self.name, self.low, self.high))
        return np.exp(self._f(np.log(i)))


class Stage2:
    """A2(I) of the pair, the mean of its two halves' A2, each from that half's swept small-signal
    parameters (dicts of arrays gm1, gds1, gm3, gmb3, gds3, r_l2 over the swept tail currents)."""

    KEYS = ("gm1", "gds1", "gm3", "gmb3", "gds3", "r_l2")

    def __init__(self, currents, halves):
        if len(halves) != 2:
            raise ValueError("stage 2 has two halves")
        self.halves = [{key: Curve(currents, half[key], key) for key in self.KEYS} for half in halves]

    def _mean(self, fn, current):
        values = []
        for half in self.halves:
            p = {key: curve(current) for key, curve in half.items()}
            values.append(fn(p))
        return 0.5 * (values[0] + values[1])

    def __call__(self, current):
        return self._mean(lambda p: a2(p["gm1"], p["gds1"], p["gm3"], p["gmb3"], p["gds3"],
                                       p["r_l2"]), current)

    def alpha(self, current):
        return self._mean(lambda p: alpha(p["gm3"], p["gmb3"], p["gds3"], p["gds1"]), current)

    def gout_rl2(self, current):
        return self._mean(lambda p: g_out(p["gm3"], p["gmb3"], p["gds3"], p["gds1"]) * p["r_l2"],
                          current)


class Corner:
    """The model at one corner: A1, A2(I), A_buf(I), the trim scale s(t) and the array's currents."""

    def __init__(self, a1, stage2, abuf, trim_scale, code_currents):
        if not (math.isfinite(a1) and a1 > 0):
            raise ValueError("A1 must be positive")
        self.a1, self.stage2, self.abuf = a1, stage2, abuf
        self.trim_scale = _vector(trim_scale, "trim scale", length=N_TRIM, positive=True)
        if abs(self.trim_scale[TRIM_DEFAULT] - 1) > 1e-9:
            raise ValueError("the trim scale must be 1 at the default trim code")
        self.code_currents = _vector(code_currents, "code currents", length=N_CODES, positive=True)

    def gain(self, current):
        """gain = A1 * A2(I) * A_buf(I), linear, for tail currents I (any shape)."""
        return self.a1 * self.stage2(current) * self.abuf(current)

    def gains(self, trim=TRIM_DEFAULT):
        """The gain of every code 0..63 at trim code `trim`, from the array's own currents."""
        return self.gain(self.trim_scale[trim] * self.code_currents)


# ---- the array ----------------------------------------------------------------------------------
def code_bits():
    """64 x 7 matrix: 1 for the fixed units, then the bits g0 .. g5 of each code."""
    codes = np.arange(N_CODES)
    return np.column_stack([np.ones(N_CODES)] + [(codes >> b) & 1 for b in range(6)]).astype(float)


def group_currents(code_currents):
    """(I_min, I_g0 .. I_g5) and the largest fit residual over I(63), by least squares over the 64 codes."""
    i = _vector(code_currents, "code currents", length=N_CODES, positive=True)
    bits = code_bits()
    groups, *_ = np.linalg.lstsq(bits, i, rcond=None)
    residual = float(np.max(np.abs(bits @ groups - i)) / i[-1])
    return groups, residual


def unit_counts(groups):
    """Units in each group, the group's current over the mean unit current, rounded; and that mean."""
    g = _vector(groups, "group currents", length=len(GROUP_UNITS), positive=True)
    i_unit = g.sum() / sum(GROUP_UNITS)
    counts = np.rint(g / i_unit).astype(int)
    if np.any(counts < 1):
        raise ValueError("a group holds no unit")
    return counts, float(g.sum() / counts.sum())


def sigma_unit(groups, counts):
    """Relative sigma of one unit's current from the groups' departures from their unit counts.

    e_g = (I_g - N_g I_u)/(I_u sqrt(N_g)) has variance sigma_u^2 (1 - N_g/N) about the mean unit current
    I_u = sum I_g / N; the sum over the groups has expectation sigma_u^2 (groups - 1)."""
    g = _vector(groups, "group currents", length=len(GROUP_UNITS), positive=True)
    n = np.asarray(counts, dtype=float)
    i_unit = g.sum() / n.sum()
    e = (g - n * i_unit) / (i_unit * np.sqrt(n))
    return float(math.sqrt(np.sum(e ** 2) / (g.size - 1)))


# ---- figures of one die -------------------------------------------------------------------------
def dnl_abs_lsb(gains_lin):
    """Largest |DNL| over codes 1..63 and the code where it is."""
    d = measure.dnl_lsb(gains_lin)
    k = int(np.argmax(np.abs(d)))
    return float(abs(d[k])), k + 1


def inl_abs_lsb(gains_lin):
    """Largest |INL| against the best straight line in magnitude, and its code."""
    d = measure.inl_lsb(gains_lin)
    k = int(np.argmax(np.abs(d)))
    return float(abs(d[k])), k


def pick_trim(gains32_db, target_db=None):
    """Trim codes of one or many dies: the nearest to the target at code 32; ties go to the lower code.

    gains32_db: (16,) or (dies, 16), the gain at code 32 for trim codes 0..15 in dB."""
    g = np.asarray(gains32_db, dtype=float)
    if g.shape[-1] != N_TRIM or not np.all(np.isfinite(g)):
        raise ValueError("need finite gains for trim codes 0..%d" % (N_TRIM - 1))
    target = g32_target_db() if target_db is None else target_db
    return np.argmin(np.abs(g - target), axis=-1)


def trimmed(corner, trim_point):
    """(trim code, gain at code 63 in dB at the corner) of the array as simulated."""
    g32 = trim_point.gain(trim_point.trim_scale * trim_point.code_currents[TRIM_GAIN_CODE])
    t = int(pick_trim(20 * np.log10(g32)))
    return t, float(20 * math.log10(corner.gains(t)[FULL_CODE]))


# ---- input noise --------------------------------------------------------------------------------
def input_noise(freq, s1, a1f, s2, a2f, s3, abuf_f, band=NOISE_BAND_HZ):
    """(input density in V/rtHz at each frequency, rms over the band in V).

    s1, s2, s3: output noise densities (V/rtHz) of stage 1, stage 2 and the buffer; a1f, a2f, abuf_f:
    their gains' magnitudes at the same frequencies."""
    f = _vector(freq, "frequency", positive=True)
    parts = [_vector(x, name, length=f.size, positive=True) for x, name in
             ((s1, "s1"), (a1f, "a1f"), (s2, "s2"), (a2f, "a2f"), (s3, "s3"), (abuf_f, "abuf_f"))]
    s1, a1f, s2, a2f, s3, abuf_f = parts
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError("the noise sweep does not span %g .. %g Hz" % band)
    density = np.sqrt((s1 / a1f) ** 2 + (s2 / (a1f * a2f)) ** 2 + (s3 / (a1f * a2f * abuf_f)) ** 2)
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    return density, float(math.sqrt(np.trapezoid(density[inside] ** 2, f[inside])))


# ---- yield --------------------------------------------------------------------------------------
def draw_units(counts, sigma_u, dies, rng):
    """(dies, 7): each group's current in nominal units, every unit drawn as 1 + N(0, sigma_u)."""
    n = np.asarray(counts, dtype=int)
    total = int(n.sum())
    d = 1 + sigma_u * rng.standard_normal((dies, total))
    edges = np.concatenate([[0], np.cumsum(n)])
    return np.column_stack([d[:, edges[k]:edges[k + 1]].sum(axis=1) for k in range(n.size)])


def die_gains(model, groups_units, i_unit, trims):
    """(dies, 64) linear gains at the given trim code of each die."""
    units = groups_units @ code_bits().T                      # (dies, 64) in nominal units
    scale = model.trim_scale[np.asarray(trims)][:, None]
    return model.gain(scale * i_unit * units)


def yield_mc(corner, trim_point, counts, sigma_u, dies, seed,
             dnl_limit=DNL_LIMIT_LSB, gain_window=(GAIN63_MIN_DB, GAIN63_MAX_DB)):
    """(dies passed, dies drawn), and the pass flags, of a seeded Monte Carlo over `dies` dies.

    The mean unit current of each model is its own array's I_tail(63)/N at the default trim."""
    if dies < 1 or not (math.isfinite(sigma_u) and sigma_u >= 0):
        raise ValueError("need one or more dies and a sigma of 0 or more")
    rng = np.random.default_rng(seed)
    units = draw_units(counts, sigma_u, dies, rng)
    n = float(np.sum(counts))
    iu_corner = corner.code_currents[FULL_CODE] / n
    iu_trim = trim_point.code_currents[FULL_CODE] / n

    unit32 = units @ code_bits()[TRIM_GAIN_CODE]              # (dies,)
    g32 = trim_point.gain(trim_point.trim_scale[None, :] * iu_trim * unit32[:, None])
    trims = pick_trim(20 * np.log10(g32))

    g = die_gains(corner, units, iu_corner, trims)
    step = (g[:, -1] - g[:, 0]) / (N_CODES - 1)
    if np.any(step <= 0):
        raise ValueError("a die's gain at code 63 is not above its gain at code 0")
    dnl = np.diff(g, axis=1) / step[:, None] - 1
    gain63_db = 20 * np.log10(g[:, FULL_CODE])
    ok = ((np.max(np.abs(dnl), axis=1) <= dnl_limit)
          & (gain63_db >= gain_window[0]) & (gain63_db <= gain_window[1]))
    return int(np.sum(ok)), dies, ok
