"""The model of errors and noise: gain, DNL and INL for every code and trim in both modes, the production
trim, input noise and a Monte Carlo yield, from block simulations at one corner (tg.model_bench makes
them, tg.draws their mismatch).

    gain(code, t) = A1 * A2(I) * A_buf(I),      I = s(t) * I_tail(code)
    A2(I)         = gm1 * R_L2 * alpha / (1 + g_out * R_L2),   the mean of the pair's two halves
    alpha         = (gm3 + gmb3 + gds3) / (gm3 + gmb3 + gds3 + gds1)
    g_out         = gds1 * gds3 / (gm3 + gmb3 + gds3 + gds1)
    I_tail(code)  = I_min + sum_b bit_b(code) * I_b,      b = 0 .. 5
    A1            = 2 R_L1 / (R_s + 2/gm1)                          normal mode
    A1            = 2 / ((G_L' + g_d) (R_s + 2/gm1'))               lin mode, diodes' share g_d/(G_L' + g_d)

A2 is the exact half circuit of the cascoded pair (M1 under M3) into R_L2 with its source at signal
ground; gds3 << gm3 gives the familiar alpha = (gm3 + gmb3)/(gm3 + gmb3 + gds1), the current division at
the cascode's source, and g_out the output conductance of the cascode. gm1 and the conductances are one
pair device's at the half current I/2, read from a sweep of the pair over the tail current with its gates
at stage 1's output in that mode and its source where the tail current puts it, so that n carries the
body effect. Between the swept currents each parameter is interpolated in log-log (monotone cubic).

I_min is the four fixed units, I_b the binary groups; s(t) = I_tail(63, t)/I_tail(63, 8) is the trim's
scale of every unit. A1 is stage 1's own at 10 kHz; R_L1 and R_s are 14/3 and 2 load segments (three chains
of 14 and of 6), G_L' and g_d stage 1's in lin mode, and 2/gm1 the rest of A1. LSB, DNL and INL are
tg.measure's. Input noise is

    S_in(f) = S_1(f)/|A1(f)|^2 + S_2(f)/|A1 A2(f)|^2 + S_buf(f)/|A1 A2 A_buf(f)|^2

with S_k each block's own output noise density, integrated from 1 kHz to 1 MHz.

The yield draws each die's mismatch at the corner and at the trim point, correlated as the block runs
show: every unit of the array (I_b moves by its units' mean), every trim leg and the two fixed stacks
(109 units each, one draw), the reference's error on every unit, each of the 118 load segments of R_L1,
R_s and R_L2 (so R_L1, R_L1' and R_s move together as drawn), the stage-2 pair's offset (A2 times
sech^2(V_os gm1/I)) and its gm/I_D (n), and in lin mode the diodes' g_d. Stage 1's devices, the buffer
and tg_trim's turn and replica devices are not drawn. Each die's trim is picked at the trim point as
production does (nearest to tg.trim's G32 target of the mode, at code 32); a die passes when its largest
trim step there is at most 0.15 dB, its largest |DNL| at the corner within 0.5 LSB and its trimmed gain
at code 63 in the window.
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

    def parameters(self, current):
        """Each half's swept parameters at the current(s): a list of two dicts."""
        return [{key: curve(current) for key, curve in half.items()} for half in self.halves]

    def _mean(self, fn, current, parameters=None):
        if parameters is None:
            parameters = self.parameters(current)
        values = [fn(p) for p in parameters]
        return 0.5 * (values[0] + values[1])

    def __call__(self, current, parameters=None):
        return self._mean(lambda p: a2(p["gm1"], p["gds1"], p["gm3"], p["gmb3"], p["gds3"],
                                       p["r_l2"]), current, parameters)

    def alpha(self, current, parameters=None):
        return self._mean(lambda p: alpha(p["gm3"], p["gmb3"], p["gds3"], p["gds1"]), current,
                          parameters)

    def gout_rl2(self, current, parameters=None):
        return self._mean(lambda p: g_out(p["gm3"], p["gmb3"], p["gds3"], p["gds1"]) * p["r_l2"],
                          current, parameters)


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


def group_currents(codes, currents):
    """(I_min, I_g0 .. I_g5) by least squares over the given codes' currents, and the largest fit
    residual over the largest current."""
    codes = np.asarray(codes, dtype=int)
    i = _vector(currents, "code currents", length=codes.size, positive=True)
    if codes.size < 7 or np.any((codes < 0) | (codes >= N_CODES)):
        raise ValueError("the groups need seven or more codes of 0 .. %d" % (N_CODES - 1))
    bits = code_bits()[codes]
    if np.linalg.matrix_rank(bits) < 7:
        raise ValueError("the codes do not set every group")
    groups, *_ = np.linalg.lstsq(bits, i, rcond=None)
    residual = float(np.max(np.abs(bits @ groups - i)) / np.max(i))
    return groups, residual


def unit_counts(groups):
    """Units in each group, the group's current over the mean unit current, rounded; and that mean."""
    g = _vector(groups, "group currents", length=len(GROUP_UNITS), positive=True)
    i_unit = g.sum() / sum(GROUP_UNITS)
    counts = np.rint(g / i_unit).astype(int)
    if np.any(counts < 1):
        raise ValueError("a group holds no unit")
    return counts, float(g.sum() / counts.sum())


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


# ---- stage 1 ------------------------------------------------------------------------------------
# R_L1 is three chains of 14 segments a side, lin mode shorts the top 5 of each; R_s is three chains of 6
# (cells/tg_stage1.spice); R_L2 is one chain of 8 a side (cells/tg_stage2.spice). tests/test_model.py
# reads the counts in the cells.
R_L1_SEGMENTS = 14
R_L1_CHAINS = 3
R_L1_SHORTED = 5
R_S_SEGMENTS = 6
R_S_CHAINS = 3
R_L2_SEGMENTS = 8
LOAD_SEGMENTS = 2 * R_L1_CHAINS * R_L1_SEGMENTS + R_S_CHAINS * R_S_SEGMENTS + 2 * R_L2_SEGMENTS


def a1_normal(r_l1, r_s, inv_gm):
    """A1 = 2 R_L1/(R_s + 2/gm1): the degenerated pair into R_L1 a side, R_s between its sources."""
    return 2 * r_l1 / (r_s + inv_gm)


def a1_lin(g_l, g_d, r_s, inv_gm):
    """Lin mode: each side's load is R_L1' in parallel with its diode, 1/(G_L' + g_d)."""
    return 2 / (g_l + g_d) / (r_s + inv_gm)


def diode_share(g_d, g_l):
    """The diodes' share of stage 1's signal current, g_d/(g_d + G_L')."""
    return g_d / (g_d + g_l)


class Stage1:
    """A1 of one mode with its loads: r_seg the load segment (ohms); in lin mode g_l = G_L' and g_d the
    diode's conductance a side, from the block run. 2/gm1 is what makes A1 of the nominal loads."""

    def __init__(self, a1, r_seg, lin=False, g_l=None, g_d=None):
        if not all(math.isfinite(x) and x > 0 for x in (a1, r_seg)):
            raise ValueError("A1 and the segment must be positive")
        self.a1, self.lin = a1, lin
        self.r_l1 = r_seg * R_L1_SEGMENTS / R_L1_CHAINS
        self.r_s = r_seg * R_S_SEGMENTS / R_S_CHAINS
        if lin:
            if not all(x is not None and math.isfinite(x) and x > 0 for x in (g_l, g_d)):
                raise ValueError("lin mode needs G_L' and g_d")
            self.g_l, self.g_d = g_l, g_d
            self.inv_gm = 2 / (g_l + g_d) / a1 - self.r_s
        else:
            self.inv_gm = 2 * self.r_l1 / a1 - self.r_s
        if self.inv_gm <= 0:
            raise ValueError("A1 exceeds what its loads allow: 2/gm1 would be %.4g ohm" % self.inv_gm)

    def factor(self, e_l1, e_l1s, e_s, e_gd):
        """A1 of a die over the nominal A1, from the relative errors of R_L1, R_L1', R_s and g_d."""
        r_s = self.r_s * (1 + e_s)
        if self.lin:
            return a1_lin(self.g_l / (1 + e_l1s), self.g_d * (1 + e_gd), r_s, self.inv_gm) / self.a1
        return a1_normal(self.r_l1 * (1 + e_l1), r_s, self.inv_gm) / self.a1


def load_errors(segments):
    """(e_L1, e_L1', e_s, e_L2) of dies from their drawn segments' relative errors, (dies, LOAD_SEGMENTS):
    R_L1's chains of side p (pa, pb, pc, each from vdd down), then side n's, R_s's chains, then R_L2's
    two sides; e_L1, e_L1' and e_L2 are of the two sides' mean."""
    d = 1 + np.asarray(segments, dtype=float)
    n1, c1, k, ns, cs, n2 = (R_L1_SEGMENTS, R_L1_CHAINS, R_L1_SHORTED, R_S_SEGMENTS, R_S_CHAINS,
                             R_L2_SEGMENTS)
    par = lambda rs: 1 / sum(1 / r for r in rs)
    chain = lambda j, start=0: d[:, j * n1 + start:(j + 1) * n1].sum(axis=1)
    full = [par([chain(side * c1 + j) for j in range(c1)]) for side in (0, 1)]
    low = [par([chain(side * c1 + j, k) for j in range(c1)]) for side in (0, 1)]
    s = d[:, 2 * c1 * n1:2 * c1 * n1 + cs * ns]
    r2 = d[:, 2 * c1 * n1 + cs * ns:]
    r_s = par([s[:, j * ns:(j + 1) * ns].sum(axis=1) for j in range(cs)])
    e_l1 = 0.5 * (full[0] + full[1]) / (n1 / c1) - 1
    e_l1s = 0.5 * (low[0] + low[1]) / ((n1 - k) / c1) - 1
    e_l2 = 0.5 * (r2[:, :n2].sum(axis=1) + r2[:, n2:].sum(axis=1)) / n2 - 1
    return e_l1, e_l1s, r_s / (ns / cs) - 1, e_l2


# ---- the trim ratio -----------------------------------------------------------------------------
TRIM_A = 109                # tg_trim's fixed units a side (cells/gen_tg_trim.py)
TRIM_LEGS = 15


def trim_ratio(legs, fixed_out, fixed_in):
    """(dies, 16): (A_out + legs 1..t)/(A_in + legs t+1..15) for trim codes t = 0..15, every current
    in leg units; legs (dies, 15), fixed_out and fixed_in (dies,)."""
    legs = np.asarray(legs, dtype=float)
    csum = np.concatenate([np.zeros((legs.shape[0], 1)), np.cumsum(legs, axis=1)], axis=1)
    total = csum[:, -1:]
    return (np.asarray(fixed_out)[:, None] + csum) / (np.asarray(fixed_in)[:, None] + total - csum)


# ---- yield --------------------------------------------------------------------------------------
# the draws, each (sigma at the corner, sigma at the trim point, correlation): relative errors, and
# the pair's offset in volts
DRAWN = ("unit", "leg", "reference", "segment", "vos", "gm_id", "gd")


def draw(rng, shape, spread):
    """(at the corner, at the trim point) of one drawn parameter, the two correlated as measured."""
    sc, st, rho = spread
    z1 = rng.standard_normal(shape)
    z2 = rng.standard_normal(shape)
    rho = min(max(rho, -1.0), 1.0)
    return sc * (rho * z1 + math.sqrt(1 - rho * rho) * z2), st * z1


class Die:
    """A model of one mode at one condition with the die's draws: the gain of any code and trim."""

    def __init__(self, corner, stage1, groups, counts):
        self.corner, self.stage1 = corner, stage1
        self.groups = _vector(groups, "group currents", length=len(GROUP_UNITS), positive=True)
        self.counts = np.asarray(counts, dtype=int)
        self.ratio_ideal = trim_ratio(np.ones((1, TRIM_LEGS)), [TRIM_A], [TRIM_A])[0]

    def gains(self, d, codes, trims):
        """(dies, len(codes)) linear gains, each die at its trims (dies,) or one trim for all.

        d: the die's draws at this condition (dict of arrays, see draw_dies)."""
        codes = np.asarray(codes)
        bits = code_bits()[codes]                                   # (codes, 7)
        edges = np.concatenate([[0], np.cumsum(self.counts)])
        u = np.column_stack([d["unit"][:, edges[k]:edges[k + 1]].mean(axis=1) + 1
                             for k in range(self.counts.size)])     # (dies, 7)
        i_code = (u * self.groups) @ bits.T                         # (dies, codes)
        rho = trim_ratio(1 + d["leg"], TRIM_A * (1 + d["fixed_out"]), TRIM_A * (1 + d["fixed_in"]))
        rho = rho / self.ratio_ideal
        t = np.broadcast_to(np.asarray(trims), (i_code.shape[0],))
        rows = np.arange(i_code.shape[0])
        s = self.corner.trim_scale[t] * rho[rows, t] / rho[:, TRIM_DEFAULT]
        i = i_code * (s * (1 + d["reference"]))[:, None]
        st2 = self.corner.stage2
        halves = st2.parameters(i)                                  # each curve once
        gr = st2.gout_rl2(i, halves)
        e2 = d["e_l2"][:, None]
        f_l2 = (1 + e2) * (1 + gr) / (1 + gr * (1 + e2))
        gm1 = np.mean([p["gm1"] for p in halves], axis=0)
        f_os = 1 / np.cosh(d["vos"][:, None] * gm1 / i) ** 2
        a1 = self.corner.a1 * self.stage1.factor(d["e_l1"], d["e_l1s"], d["e_s"], d["gd"])
        return (a1 * (1 + d["gm_id"]))[:, None] * st2(i, halves) * self.corner.abuf(i) * f_l2 * f_os


def draw_dies(rng, dies, spreads, counts):
    """The draws of `dies` dies: ({parameter: array} at the corner, the same at the trim point)."""
    n_units = int(np.sum(counts))
    shapes = {"unit": (dies, n_units), "leg": (dies, TRIM_LEGS), "reference": (dies,),
              "vos": (dies,), "gm_id": (dies,), "gd": (dies,)}
    corner, trim = {}, {}
    for key, shape in shapes.items():
        corner[key], trim[key] = draw(rng, shape, spreads[key])
    for key in ("fixed_out", "fixed_in"):
        sc, st, rho = spreads["leg"]
        corner[key], trim[key] = draw(rng, (dies,), (sc / math.sqrt(TRIM_A), st / math.sqrt(TRIM_A), rho))
    seg_c, seg_t = draw(rng, (dies, LOAD_SEGMENTS), spreads["segment"])
    for d, seg in ((corner, seg_c), (trim, seg_t)):
        d["e_l1"], d["e_l1s"], d["e_s"], d["e_l2"] = load_errors(seg)
    return corner, trim


def trim_step_db(g32):
    """Largest step between adjacent trim codes, dB, of (dies, 16) gains at code 32."""
    return np.max(np.abs(np.diff(20 * np.log10(g32), axis=1)), axis=1)


def yield_dies(corner_die, trim_die, spreads, dies, seed, target_db, window_db,
               dnl_limit=DNL_LIMIT_LSB, step_limit_db=0.15, chunk=20000):
    """Seeded Monte Carlo over dies: each die's trim picked at the trim point (nearest to target_db at
    code 32), its trim step there, its DNL and gain at code 63 at the corner. Returns a dict of pass
    counts ('all', 'gain', 'dnl', 'step'), 'dies', and the trimmed gains' mean and sigma in dB."""
    if dies < 1:
        raise ValueError("need one or more dies")
    for key in DRAWN:
        sc, st, rho = spreads[key]
        if not all(math.isfinite(x) for x in (sc, st, rho)) or sc < 0 or st < 0:
            raise ValueError("the spread of %s is not a sigma" % key)
    rng = np.random.default_rng(seed)
    count = {"all": 0, "gain": 0, "dnl": 0, "step": 0}
    g63_all = []
    done = 0
    while done < dies:
        n = min(chunk, dies - done)
        d_c, d_t = draw_dies(rng, n, spreads, corner_die.counts)
        g32 = np.column_stack([trim_die.gains(d_t, [TRIM_GAIN_CODE], t)[:, 0] for t in range(N_TRIM)])
        trims = pick_trim(20 * np.log10(g32), target_db)
        ok_step = trim_step_db(g32) <= step_limit_db
        g = corner_die.gains(d_c, np.arange(N_CODES), trims)
        step = (g[:, -1] - g[:, 0]) / (N_CODES - 1)
        dnl = np.max(np.abs(np.diff(g, axis=1) / step[:, None] - 1), axis=1)
        ok_dnl = (step > 0) & (dnl <= dnl_limit)
        g63 = 20 * np.log10(g[:, FULL_CODE])
        ok_gain = (g63 >= window_db[0]) & (g63 <= window_db[1])
        for key, ok in (("gain", ok_gain), ("dnl", ok_dnl), ("step", ok_step),
                        ("all", ok_gain & ok_dnl & ok_step)):
            count[key] += int(np.sum(ok))
        g63_all.append(g63)
        done += n
    g63 = np.concatenate(g63_all)
    return dict(count, dies=dies, gain_mean_db=float(np.mean(g63)), gain_sigma_db=float(np.std(g63)))
