"""tg.measure against signals with known answers, and against bad inputs."""

import numpy as np
import pytest

from tg import measure


def _sine(amp=0.1, phase=0.3, offset=0.9, harmonics=(), freq=1e3, n=400, fs=64e3):
    """offset + amp*sin(w t + phase) + sum(rel * amp * sin(k w t + ph)) for (k, rel_dbc, ph)."""
    t = np.arange(n) / fs                    # 6.25 periods: not a whole number on purpose
    w = 2 * np.pi * freq * t
    y = offset + amp * np.sin(w + phase)
    for k, dbc, ph in harmonics:
        y += amp * 10 ** (dbc / 20) * np.sin(k * w + ph)
    return t, y


def test_sine_fit_amplitude_phase_offset():
    t, y = _sine(amp=0.1, phase=0.3, offset=0.9)
    fit = measure.sine_fit(t, y, 1e3)
    assert fit.amplitude == pytest.approx(0.1, rel=1e-9)
    assert fit.phase == pytest.approx(0.3, abs=1e-9)
    assert fit.offset == pytest.approx(0.9, abs=1e-9)


def test_sine_fit_negative_phase_keeps_its_sign():
    t, y = _sine(phase=-0.7)
    assert measure.sine_fit(t, y, 1e3).phase == pytest.approx(-0.7, abs=1e-9)


def test_thd_of_a_third_harmonic_at_minus_40_dbc():
    t, y = _sine(harmonics=[(3, -40.0, 1.1)])
    fit = measure.sine_fit(t, y, 1e3)
    assert fit.thd_dbc == pytest.approx(-40.0, abs=0.1)
    assert fit.harmonics[1] == pytest.approx(1e-3, rel=1e-6)     # h3, amplitude 0.1 * 0.01
    assert fit.amplitude == pytest.approx(0.1, rel=1e-9)


def test_thd_sums_the_powers_of_harmonics_2_and_5():
    t, y = _sine(harmonics=[(2, -46.0, 0.2), (5, -50.0, -2.0)])
    expected = 10 * np.log10(10 ** (-4.6) + 10 ** (-5.0))       # -44.54 dBc
    assert measure.sine_fit(t, y, 1e3).thd_dbc == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("bad", ["nan", "inf", "short", "empty"])
def test_sine_fit_rejects_bad_input(bad):
    t, y = _sine()
    if bad == "nan":
        y[10] = np.nan
    elif bad == "inf":
        y[10] = np.inf
    elif bad == "short":
        y = y[:-1]
    else:
        t, y = [], []
    with pytest.raises(ValueError):
        measure.sine_fit(t, y, 1e3)


def test_sine_fit_rejects_a_zero_frequency():
    t, y = _sine()
    with pytest.raises(ValueError):
        measure.sine_fit(t, y, 0.0)


def test_law_fit_slope_with_codes_in_any_order():
    codes = np.array([63, 0, 42, 21])
    assert measure.law_fit(codes, 0.25 * (codes + 4)) == pytest.approx(0.25, rel=1e-12)


def test_law_fit_is_least_squares_through_minus_4():
    # codes 0 and 63 with gains 4.0 and 73.7: a = (4*4 + 67*73.7)/(4^2 + 67^2) = 4953.9/4505
    assert measure.law_fit([0, 63], [4.0, 73.7]) == pytest.approx(4953.9 / 4505, rel=1e-12)


@pytest.mark.parametrize("codes, gains", [([0, 1], [1.0]), ([], []), ([0, 1], [1.0, np.nan])])
def test_law_fit_rejects_bad_input(codes, gains):
    with pytest.raises(ValueError):
        measure.law_fit(codes, gains)


def _ramp(step_at=None, step=1.0):
    """G(k) = 10 + k, the step into code step_at being `step` instead of 1."""
    g = 10.0 + np.arange(64)
    if step_at is not None:
        g[step_at:] += step - 1.0
    return g


def test_dnl_of_a_straight_ramp_is_zero():
    assert np.max(np.abs(measure.dnl_lsb(_ramp()))) < 1e-12


def test_dnl_of_a_wide_step_sits_at_its_code():
    d = measure.dnl_lsb(_ramp(step_at=32, step=1.5))
    lsb = 63.5 / 63
    assert d.size == 63
    assert int(np.argmax(d)) + 1 == 32                  # element k-1 is DNL(k)
    assert d[31] == pytest.approx(1.5 / lsb - 1, abs=1e-12)    # +0.488
    assert d[0] == pytest.approx(1 / lsb - 1, abs=1e-12)       # -0.008


def test_dnl_of_a_narrow_step_is_negative():
    d = measure.dnl_lsb(_ramp(step_at=1, step=0.25))
    lsb = 62.25 / 63
    assert int(np.argmin(d)) == 0
    assert d[0] == pytest.approx(0.25 / lsb - 1, abs=1e-12)    # -0.747


def test_inl_against_the_best_line():
    # +-0.3 at codes 10, 53 and 20, 43: sums and first moments are zero, so the least-squares line
    # stays G = 10 + k and the LSB (ends untouched) stays 1.
    g = _ramp()
    g[[10, 53]] += 0.3
    g[[20, 43]] -= 0.3
    inl = measure.inl_lsb(g)
    assert inl[10] == pytest.approx(0.3, abs=1e-9)
    assert inl[53] == pytest.approx(0.3, abs=1e-9)
    assert inl[20] == pytest.approx(-0.3, abs=1e-9)
    assert abs(inl[30]) < 1e-9


@pytest.mark.parametrize("func", [measure.dnl_lsb, measure.inl_lsb])
def test_dnl_and_inl_reject_bad_input(func):
    with pytest.raises(ValueError):
        func(_ramp()[:63])                   # wrong length
    g = _ramp()
    g[5] = np.nan
    with pytest.raises(ValueError):
        func(g)
    with pytest.raises(ValueError):
        func(_ramp()[::-1])                  # G(63) below G(0): no LSB
    with pytest.raises(ValueError):
        func([])
