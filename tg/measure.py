"""Measurements on simulated gain data: sine fit with THD, the gain-law fit, DNL and INL.

Product code: the trim bench and the benches' post-processing use it. Every function refuses an
empty input, a wrong length, and any NaN or non-finite value with ValueError.

Definitions:
  gain law   gain_lin(code) ~ a * (code + 4), linear in magnitude, fitted by least squares
  LSB        (G(63) - G(0)) / 63, the mean step from code 0 to 63, linear magnitude
  DNL(k)     (G(k) - G(k-1)) / LSB - 1, for k = 1 .. 63
  INL(k)     (G(k) - line(k)) / LSB, line = the least-squares straight line of G over the codes
"""

from collections import namedtuple

import numpy as np

N_CODES = 64        # 6-bit gain code: 0 .. 63
LAW_OFFSET = 4      # four fixed minimum units: I_tail = (code + 4) * I_u
N_HARMONICS = 5     # the sine fit carries harmonics 2 .. 5 for THD

SineFit = namedtuple("SineFit", "amplitude phase offset harmonics thd_dbc")
SineFit.__doc__ = """y ~ offset + amplitude*sin(2 pi f t + phase) + sum_k h_k*sin(2 pi k f t + phi_k).

harmonics holds the amplitudes h_2 .. h_5; thd_dbc = 10*log10(sum h_k^2 / amplitude^2)."""


def _finite_vector(x, name, length=None, min_length=1):
    """x as a 1-D float array, or ValueError."""
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError("%s must be one-dimensional" % name)
    if length is not None and a.size != length:
        raise ValueError("%s must hold %d values, not %d" % (name, length, a.size))
    if a.size < min_length:
        raise ValueError("%s must hold at least %d values, not %d" % (name, min_length, a.size))
    if not np.all(np.isfinite(a)):
        raise ValueError("%s holds NaN or non-finite values" % name)
    return a


def sine_fit(t, y, freq):
    """Least-squares fit of a sine of known frequency freq (Hz) and its harmonics 2..5 to y(t)."""
    t = _finite_vector(t, "t", min_length=2 * N_HARMONICS + 2)
    y = _finite_vector(y, "y", length=t.size)
    if not (np.isfinite(freq) and freq > 0):
        raise ValueError("freq must be finite and positive")
    w = 2 * np.pi * freq * (t - t[0])
    cols = [np.ones_like(t)]
    for k in range(1, N_HARMONICS + 1):
        cols += [np.sin(k * w), np.cos(k * w)]
    basis = np.column_stack(cols)
    coef, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("samples do not resolve the sine and its harmonics (rank %d)" % rank)
    s, c = coef[1::2], coef[2::2]        # sine and cosine parts of harmonics 1..5
    amps = np.hypot(s, c)
    if amps[0] == 0:
        raise ValueError("no fundamental in y")
    # phase of the fundamental at the first sample: s*sin(w) + c*cos(w) = A*sin(w + phase)
    phase = float(np.arctan2(c[0], s[0]))
    thd = 10 * np.log10(np.sum(amps[1:] ** 2) / amps[0] ** 2)
    return SineFit(float(amps[0]), phase, float(coef[0]), amps[1:].copy(), float(thd))


def law_fit(codes, gains_lin):
    """The slope a of gain_lin ~ a*(code + 4), least squares over the given codes (any order)."""
    codes = _finite_vector(codes, "codes")
    gains = _finite_vector(gains_lin, "gains_lin", length=codes.size)
    x = codes + LAW_OFFSET
    if np.any(x <= 0):
        raise ValueError("codes must be 0 or more")
    return float(np.dot(x, gains) / np.dot(x, x))


def lsb(gains_lin):
    """LSB = (G(63) - G(0))/63 from the gains of codes 0..63 in order, linear magnitude."""
    g = _finite_vector(gains_lin, "gains_lin", length=N_CODES)
    step = (g[-1] - g[0]) / (N_CODES - 1)
    if step <= 0:
        raise ValueError("gain at code 63 is not above gain at code 0")
    return float(step)


def dnl_lsb(gains_lin):
    """DNL in LSB of codes 1..63: element k-1 is DNL(k) = (G(k) - G(k-1))/LSB - 1."""
    g = np.asarray(gains_lin, dtype=float)
    return np.diff(g) / lsb(g) - 1.0


def inl_lsb(gains_lin):
    """INL in LSB of codes 0..63 against the least-squares straight line of G over the codes."""
    g = np.asarray(gains_lin, dtype=float)
    step = lsb(g)
    codes = np.arange(N_CODES, dtype=float)
    slope, intercept = np.polyfit(codes, g, 1)
    return (g - (intercept + slope * codes)) / step
