"""tg.model, tg.draws and tg.model_bench against known answers: an ideal weak-inversion pair gives the
(code + 4) law exactly, a 31-unit group gives DNL -1 LSB at code 32, stage 1's gain moves with its loads
and the diodes' share as the small-signal formulas say, the load segments and trim legs are counted as
the cells draw them, a sigma's interval covers the true sigma as often as it states, the yield of a case
with a known pass probability is binomial, and the bench run on made-up ngspice output gives its figures
and the sigmas of its draws and refuses missing or garbled values. No simulator is needed."""

import contextlib
import functools
import io
import json
import math
import os
import re
import shutil

import numpy as np
import pytest
from scipy.stats import norm

from tg import draws, measure, model, model_bench, trim
from tg.spice import SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N_UT = 0.035            # n * U_T of the ideal pair, V
I_UNIT = 2e-6
R_L2 = 20e3
A1 = 2.4
A_BUF = 0.99
TINY = 1e-30            # an output conductance that leaves alpha = 1 and g_out = 0 in floating point
IDEAL_UNITS = (4, 1, 2, 4, 8, 16, 32)
R_SEGMENT = 1000.0


def ideal_stage2(low=0.01 * I_UNIT, high=1000 * I_UNIT, points=40):
    i = np.geomspace(low, high, points)
    half = {"gm1": i / 2 / N_UT, "gds1": np.full(points, TINY), "gm3": i / 2 / N_UT,
            "gmb3": 0.2 * i / 2 / N_UT, "gds3": np.full(points, TINY), "r_l2": np.full(points, R_L2)}
    return model.Stage2(i, [half, half]), model.Curve(i, np.full(points, A_BUF), "A_buf")


def currents_of(units, i_unit=I_UNIT):
    return model.code_bits() @ (np.asarray(units, dtype=float) * i_unit)


def ideal_corner(units=IDEAL_UNITS, scale=None):
    stage2, abuf = ideal_stage2()
    if scale is None:
        scale = 1 + 0.015 * (np.arange(model.N_TRIM) - model.TRIM_DEFAULT)
    return model.Corner(A1, stage2, abuf, scale, currents_of(units))


# ---- equations ----------------------------------------------------------------------------------
def test_weak_inversion_law_is_code_plus_4_exactly():
    gains = ideal_corner().gains()
    codes = np.arange(64)
    assert gains / gains[0] * 4 == pytest.approx(codes + 4, rel=1e-12)
    assert gains[63] == pytest.approx(A1 * (67 * I_UNIT / 2 / N_UT) * R_L2 * A_BUF, rel=1e-12)
    assert model.dnl_abs_lsb(gains)[0] < 1e-9
    assert model.inl_abs_lsb(gains)[0] < 1e-9


def test_alpha_and_output_conductance_of_a_cascode():
    # gm3 + gmb3 = 1 mS, gds1 = 50 uS, gds3 = 20 uS: the half circuit solved by hand
    assert model.alpha(0.9e-3, 0.1e-3, 20e-6, 50e-6) == pytest.approx(1.02e-3 / 1.07e-3, rel=1e-12)
    assert model.g_out(0.9e-3, 0.1e-3, 20e-6, 50e-6) == pytest.approx(1e-9 / 1.07e-3, rel=1e-12)
    a2 = model.a2(0.5e-3, 50e-6, 0.9e-3, 0.1e-3, 20e-6, 20e3)
    assert a2 == pytest.approx(0.5e-3 * 20e3 * (1.02 / 1.07) / (1 + 20e3 * 1e-9 / 1.07e-3), rel=1e-12)
    # the loss against gm1 * R_L2 is the two factors alone
    assert 20 * math.log10(a2 / (0.5e-3 * 20e3)) == pytest.approx(
        20 * math.log10((1.02 / 1.07) / (1 + 0.02 / 1.07)), abs=1e-12)


def test_a_31_unit_group_gives_dnl_minus_1_at_code_32():
    units = IDEAL_UNITS[:-1] + (31,)
    gains = ideal_corner(units).gains()
    d = measure.dnl_lsb(gains)
    assert d[31] == pytest.approx(-1.0, abs=1e-12)
    assert model.dnl_abs_lsb(gains) == (pytest.approx(1.0, abs=1e-12), 32)
    codes = model_bench.ARRAY_CODES
    groups, residual = model.group_currents(codes, currents_of(units)[list(codes)])
    assert groups / I_UNIT == pytest.approx(units, rel=1e-9)
    assert residual < 1e-12
    counts, i_unit = model.unit_counts(groups)
    assert counts.tolist() == list(units)
    assert i_unit == pytest.approx(I_UNIT, rel=1e-12)


def test_groups_from_the_measured_codes_give_every_code():
    units = np.array(IDEAL_UNITS) * (1 + 0.01 * np.arange(7))
    codes = model_bench.ARRAY_CODES
    groups, residual = model.group_currents(codes, currents_of(units)[list(codes)])
    assert model.code_bits() @ groups == pytest.approx(currents_of(units), rel=1e-12)
    assert residual < 1e-12
    # code 31 off the sum of its groups by 1 %
    measured = currents_of(units)[list(codes)]
    measured[codes.index(31)] *= 1.01
    assert model.group_currents(codes, measured)[1] > 1e-3


@pytest.mark.parametrize("order", [1, -1])
def test_pick_nearest_and_lower_on_a_tie(order):
    target = trim.g32_target_db()
    g = target + 0.01 * (np.arange(16) - 5.4)[::order]          # nearest: 0.004 dB away
    expected = trim.pick_trim(range(16), g, target)
    assert model.pick_trim(g) == expected
    tie = np.full(16, target + 1.0)
    tie[[3, 9]] = target + 0.05
    assert model.pick_trim(tie) == 3


def test_input_noise_of_flat_densities():
    f = np.geomspace(1e3, 1e6, 61)
    ones = np.ones_like(f)
    a2 = 6.0
    density, vin = model.input_noise(f, 10e-9 * A1 * ones, A1 * ones, 10e-9 * A1 * a2 * ones,
                                     a2 * ones, 10e-9 * A1 * a2 * A_BUF * ones, A_BUF * ones)
    assert density == pytest.approx(math.sqrt(3) * 10e-9 * ones, rel=1e-12)
    assert vin == pytest.approx(math.sqrt(3) * 10e-9 * math.sqrt(1e6 - 1e3), rel=1e-9)


def test_input_noise_needs_the_whole_band():
    f = np.geomspace(1e3, 1e5, 41)
    ones = np.ones_like(f)
    with pytest.raises(ValueError):
        model.input_noise(f, ones, ones, ones, ones, ones, ones)


def test_curves_refuse_bad_input():
    with pytest.raises(ValueError):
        model.Curve([1e-6, 2e-6, float("nan")], [1, 2, 3], "x")
    with pytest.raises(ValueError):
        model.Curve([1e-6, 1e-6], [1, 2], "x")
    with pytest.raises(ValueError):
        model.Curve([1e-6, 2e-6], [1, -2], "x")
    curve = model.Curve([1e-6, 2e-6], [1, 2], "x")
    with pytest.raises(ValueError):
        curve(3e-6)
    with pytest.raises(ValueError):
        model.Corner(A1, *ideal_stage2(), np.full(model.N_TRIM, 1.1), currents_of(IDEAL_UNITS))


@pytest.mark.parametrize("codes", [(0, 1, 2, 4, 8, 16), (0, 1, 2, 3, 4, 5, 6, 7), (0, 1, 2, 4, 8, 16, 64)])
def test_groups_refuse_codes_that_do_not_set_them(codes):
    currents = (np.asarray(codes) + 4) * I_UNIT
    with pytest.raises(ValueError):
        model.group_currents(codes, currents)


# ---- stage 1 ------------------------------------------------------------------------------------
def test_stage1_follows_r_l1_and_r_s_in_normal_mode():
    stage1 = model.Stage1(A1, R_SEGMENT)
    r_s = 2 * R_SEGMENT                                    # three chains of 6
    inv_gm = 2 * 14 / 3 * R_SEGMENT / A1 - r_s
    assert stage1.inv_gm == pytest.approx(inv_gm, rel=1e-12)
    assert stage1.factor(0, 0, 0, 0) == pytest.approx(1, rel=1e-12)
    assert stage1.factor(0.01, 0, 0, 0) == pytest.approx(1.01, rel=1e-12)
    assert stage1.factor(0, 0, 0.01, 0) - 1 == pytest.approx(-0.01 * r_s / (r_s + inv_gm), rel=0.01)
    # R_L1' and the diodes carry no signal in normal mode
    assert stage1.factor(0, 0.05, 0, 0.05) == pytest.approx(1, rel=1e-12)


def test_diodes_share_of_a_weak_inversion_pair():
    i_d, n, u_t = 17.5e-6, 1.3, 25.85e-3
    g_d = i_d / (n * u_t)
    g_l = 1 / 6e3
    share = model.diode_share(g_d, g_l)
    assert share == pytest.approx(17.5 / (17.5 + 1.3 * 25.85 / 6), rel=1e-12)
    assert share == pytest.approx(0.7576, abs=1e-4)

    r_seg = 3 * 6e3 / 9                                    # R_L1' = 6 kohm: three chains of 9 a side
    r_s = 2 * r_seg
    inv_gm = 2 * n * u_t / 25e-6                           # stage 1's pair at 25 uA a side
    a1 = 2 / ((g_l + g_d) * (r_s + inv_gm))
    assert model.a1_lin(g_l, g_d, r_s, inv_gm) == pytest.approx(a1, rel=1e-12)
    stage1 = model.Stage1(a1, r_seg, lin=True, g_l=g_l, g_d=g_d)
    assert stage1.inv_gm == pytest.approx(inv_gm, rel=1e-9)
    assert stage1.factor(0, 0, 0, 0) == pytest.approx(1, rel=1e-12)
    assert stage1.factor(0, 0, 0, 0.01) - 1 == pytest.approx(-0.01 * share, rel=0.01)
    assert stage1.factor(0, 0.01, 0, 0) - 1 == pytest.approx(0.01 * (1 - share), rel=0.01)
    # lin mode shorts the top of R_L1, whose error no longer counts
    assert stage1.factor(0.05, 0, 0, 0) == pytest.approx(1, rel=1e-12)


def test_stage1_refuses_loads_that_cannot_give_its_gain():
    with pytest.raises(ValueError):
        model.Stage1(5.0, R_SEGMENT)                       # 2 R_L1 / A1 < R_s
    with pytest.raises(ValueError):
        model.Stage1(0.5, R_SEGMENT, lin=True, g_l=1e-4)
    with pytest.raises(ValueError):
        model.Stage1(float("nan"), R_SEGMENT)


# ---- loads and the trim ratio -------------------------------------------------------------------
def test_load_errors_of_known_segments():
    n = model.LOAD_SEGMENTS
    assert n == 118
    zero = model.load_errors(np.zeros((2, n)))
    for e in zero:
        assert e == pytest.approx([0, 0], abs=1e-15)
    for e in model.load_errors(np.full((2, n), 0.01)):
        assert e == pytest.approx([0.01, 0.01], rel=1e-12)

    par = lambda *r: 1 / sum(1 / x for x in r)
    r_l1, r_l1s = 14 / 3, 9 / 3                            # three chains of 14, of 9 in lin mode
    top = np.zeros((1, n))
    top[0, :5] = 0.1                                       # R_L1 chain pa, the 5 segments next to vdd
    e_l1, e_l1s, e_s, e_l2 = model.load_errors(top)
    assert e_l1[0] == pytest.approx(0.5 * (par(14.5, 14, 14) + r_l1) / r_l1 - 1, rel=1e-12)
    assert e_l1s[0] == 0 and e_s[0] == 0 and e_l2[0] == 0

    bottom = np.zeros((1, n))
    bottom[0, 13] = 0.1                                    # chain pa's segment at o1p
    e_l1, e_l1s, _, _ = model.load_errors(bottom)
    assert e_l1s[0] == pytest.approx(0.5 * (par(9.1, 9, 9) + r_l1s) / r_l1s - 1, rel=1e-12)
    assert e_l1[0] == pytest.approx(0.5 * (par(14.1, 14, 14) + r_l1) / r_l1 - 1, rel=1e-12)

    side_n = np.zeros((1, n))
    side_n[0, 3 * 14 + 2 * 14 + 13] = 0.1                  # chain nc's segment at o1n
    e_l1, e_l1s, _, _ = model.load_errors(side_n)
    assert e_l1[0] == pytest.approx(0.5 * (par(14.1, 14, 14) + r_l1) / r_l1 - 1, rel=1e-12)

    r_s = np.zeros((1, n))
    r_s[0, 84 + 6] = 0.1                                   # R_s, chain b
    e_l1, e_l1s, e_s, e_l2 = model.load_errors(r_s)
    assert e_s[0] == pytest.approx(par(6, 6.1, 6) / 2 - 1, rel=1e-12)
    assert e_l1[0] == 0 and e_l1s[0] == 0 and e_l2[0] == 0

    r_l2 = np.zeros((1, n))
    r_l2[0, n - 1] = 0.1                                   # R_L2, side n
    e_l1, e_l1s, e_s, e_l2 = model.load_errors(r_l2)
    assert e_l2[0] == pytest.approx(0.1 / 16, rel=1e-12)
    assert e_l1[0] == 0 and e_l1s[0] == 0 and e_s[0] == 0


def device_lines(path):
    """{instance: its nodes, model and parameters} of a cell file, comments cut."""
    with open(os.path.join(ROOT, path)) as f:
        tokens = [line.split("$", 1)[0].split() for line in f]
    return {t[0]: t[1:] for t in tokens if t and t[0][0] not in "*.+"}


def walk(segments, start, steps):
    """The node `steps` segments away from start along a chain {name: (node, node)}."""
    node, left = start, dict(segments)
    for _ in range(steps):
        [name] = [n for n, ends in left.items() if node in ends]
        a, b = left.pop(name)
        node = b if a == node else a
    return node


@pytest.mark.parametrize("cell, prefix, count, start, end, switch", [
    ("cells/tg_stage1.spice", "XRL1pa", model.R_L1_SEGMENTS, "vdd", "o1p", "XMlpa"),
    ("cells/tg_stage1.spice", "XRL1pb", model.R_L1_SEGMENTS, "vdd", "o1p", "XMlpb"),
    ("cells/tg_stage1.spice", "XRL1pc", model.R_L1_SEGMENTS, "vdd", "o1p", "XMlpc"),
    ("cells/tg_stage1.spice", "XRL1na", model.R_L1_SEGMENTS, "vdd", "o1n", "XMlna"),
    ("cells/tg_stage1.spice", "XRL1nb", model.R_L1_SEGMENTS, "vdd", "o1n", "XMlnb"),
    ("cells/tg_stage1.spice", "XRL1nc", model.R_L1_SEGMENTS, "vdd", "o1n", "XMlnc"),
    ("cells/tg_stage1.spice", "XRsa", model.R_S_SEGMENTS, "sp", "sn", None),
    ("cells/tg_stage1.spice", "XRsb", model.R_S_SEGMENTS, "sp", "sn", None),
    ("cells/tg_stage1.spice", "XRsc", model.R_S_SEGMENTS, "sp", "sn", None),
    ("cells/tg_stage2.spice", "XRLP", model.R_L2_SEGMENTS, "vdd", "o2p", None),
    ("cells/tg_stage2.spice", "XRLN", model.R_L2_SEGMENTS, "vdd", "o2n", None)])
def test_segment_counts_match_the_cells(cell, prefix, count, start, end, switch):
    devices = device_lines(cell)
    chain = {name: t for name, t in devices.items() if re.fullmatch(prefix + r"\d+", name)}
    assert len(chain) == count
    for t in chain.values():
        assert t[3] == "sky130_fd_pr__res_high_po_1p41" and t[4:] == ["l=1"]
    segments = {name: (t[0], t[1]) for name, t in chain.items()}
    assert walk(segments, start, count) == end
    if switch is not None:
        drain, _, source = devices[switch][:3]
        assert {drain, source} == {"vdd", walk(segments, "vdd", model.R_L1_SHORTED)}


def test_chain_counts_match_the_cells():
    devices = device_lines("cells/tg_stage1.spice")
    chains = lambda prefix: {re.fullmatch(prefix + r"([a-z])\d+", n).group(1) for n in devices
                             if re.fullmatch(prefix + r"[a-z]\d+", n)}
    assert len(chains("XRL1p")) == len(chains("XRL1n")) == model.R_L1_CHAINS
    assert len(chains("XRs")) == model.R_S_CHAINS


def test_trim_ratio_of_unit_legs():
    t = np.arange(model.N_TRIM)
    ratio = model.trim_ratio(np.ones((2, 15)), [109, 109], [109, 109])
    assert ratio.shape == (2, 16)
    assert ratio[1] == pytest.approx((109 + t) / (109 + 15 - t), rel=1e-12)
    legs = np.ones((1, 15))
    legs[0, 0] = 2                                         # leg 1 carries twice a unit
    ratio = model.trim_ratio(legs, [109], [109])[0]
    assert ratio[0] == pytest.approx(109 / 125, rel=1e-12)
    assert ratio[1] == pytest.approx(111 / 123, rel=1e-12)


def test_trim_counts_match_the_cell():
    devices = device_lines("cells/tg_trim.spice")
    legs = [name for name in devices if re.fullmatch(r"xl\d+o", name)]
    assert len(legs) == model.TRIM_LEGS
    for name in ("xfs0", "xgs0"):
        assert "m=%d" % model.TRIM_A in devices[name]


# ---- draws --------------------------------------------------------------------------------------
@pytest.mark.parametrize("n", [10, draws.N_DRAWS])
def test_sigma_interval_covers_the_true_sigma_at_its_confidence(n):
    rng = np.random.default_rng(5)
    sigma, trials = 0.02, 400
    covered = 0
    for _ in range(trials):
        _, low, high = draws.sigma_ci(sigma * rng.standard_normal(n))
        covered += low <= sigma <= high
    p = draws.CONFIDENCE
    assert abs(covered - p * trials) <= 4 * math.sqrt(trials * p * (1 - p))


def test_sigma_interval_width_for_300_draws():
    x = np.random.default_rng(6).standard_normal(300)
    s, low, high = draws.sigma_ci(x)
    assert s == pytest.approx(np.std(x, ddof=1), rel=1e-12)
    assert 0.9 * s <= low < s < high <= 1.1 * s


def test_stats_of_copies_and_of_independent_draws():
    rng = np.random.default_rng(8)
    x = 0.01 * rng.standard_normal(draws.N_DRAWS)
    st = draws.stats(x, 3 * x)
    assert st["rho"] == pytest.approx(1, abs=1e-12)
    assert st["sigma_t"] == pytest.approx(3 * st["sigma"], rel=1e-12)
    assert st["low"] < st["sigma"] < st["high"]
    y = 0.01 * rng.standard_normal(draws.N_DRAWS)
    assert abs(draws.stats(x, y)["rho"]) < 4 / math.sqrt(draws.N_DRAWS)


def test_cell_lines_refuse_missing_and_repeated_names(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt blk a b\n* pair\nXM1 a b 0 0 nfet w=1  $ note\nXM2 b a 0 0 nfet w=2\n"
                    ".ends blk\n")
    assert draws.cell_lines(str(cell), ("xm2", "XM1")) == ["XM2 b a 0 0 nfet w=2", "XM1 a b 0 0 nfet w=1"]
    with pytest.raises(draws.DrawError):
        draws.cell_lines(str(cell), ("XM1", "XM3"))
    cell.write_text(".subckt blk a b\nXM1 a b 0 0 nfet w=1\nxm1 b a 0 0 nfet w=2\n.ends blk\n")
    with pytest.raises(draws.DrawError):
        draws.cell_lines(str(cell), ("XM1",))


def test_check_conditions_refuses_a_wrong_temperature():
    values = {"vdd_chk_c": 1.62, "temp_chk_c": -40.0, "vdd_chk_t": 1.8, "temp_chk_t": 27.0}
    draws.check_conditions(values, (1.62, -40.0), "unit")
    for key, value in (("temp_chk_t", 30.0), ("temp_chk_c", -35.0), ("vdd_chk_t", 1.62)):
        with pytest.raises(draws.DrawError):
            draws.check_conditions(dict(values, **{key: value}), (1.62, -40.0), "unit")


def test_draw_correlates_the_corner_with_the_trim_point():
    corner, trim_point = model.draw(np.random.default_rng(9), (20000,), (0.02, 0.01, 0.6))
    assert np.std(corner) == pytest.approx(0.02, rel=0.03)
    assert np.std(trim_point) == pytest.approx(0.01, rel=0.03)
    assert np.corrcoef(corner, trim_point)[0, 1] == pytest.approx(0.6, abs=0.02)


ZERO_SPREADS = {key: (0.0, 0.0, 1.0) for key in model.DRAWN}


def ideal_die(units=IDEAL_UNITS, scale=None, gain63_db=24.0):
    """A die of the ideal corner whose code 63 at trim 8 is gain63_db."""
    corner = ideal_corner(units, scale)
    corner.a1 *= 10 ** (gain63_db / 20) / corner.gains()[63]
    groups = np.asarray(units, dtype=float) * I_UNIT
    counts, _ = model.unit_counts(groups)
    return model.Die(corner, model.Stage1(corner.a1, R_SEGMENT), groups, counts)


def test_drawn_units_move_each_code_by_their_mean():
    die = ideal_die()
    sigma = 0.01
    spreads = dict(ZERO_SPREADS, unit=(sigma, sigma, 1.0))
    d, _ = model.draw_dies(np.random.default_rng(10), 20000, spreads, die.counts)
    codes = [1, 32, 63]
    e = die.gains(d, codes, 8) / die.corner.gains(8)[codes] - 1
    for k, units in enumerate((5, 36, 67)):
        assert np.std(e[:, k]) == pytest.approx(sigma / math.sqrt(units), rel=0.03)


# ---- yield --------------------------------------------------------------------------------------
def test_yield_of_exact_arrays():
    die = ideal_die()
    d, _ = model.draw_dies(np.random.default_rng(1), 3, ZERO_SPREADS, die.counts)
    for t in (0, 8, 15):
        assert die.gains(d, np.arange(64), t) == pytest.approx(np.tile(die.corner.gains(t), (3, 1)),
                                                              rel=1e-12)
    target = 20 * math.log10(die.corner.gains(8)[32])
    y = model.yield_dies(die, die, ZERO_SPREADS, 50, 1, target, (23.6, 24.4))
    assert (y["all"], y["dies"]) == (50, 50)
    assert y["gain_mean_db"] == pytest.approx(24, abs=1e-9) and y["gain_sigma_db"] < 1e-9
    short = ideal_die(IDEAL_UNITS[:-1] + (31,))
    y = model.yield_dies(short, short, ZERO_SPREADS, 50, 1, target, (23.6, 24.4))
    assert y["all"] == 0 and y["dnl"] == 0 and y["gain"] == 50


def test_known_binomial_yield():
    # a trim that moves nothing: code 63 at 24 dB + 20 log10(1 + e), e the reference's error
    die = ideal_die(scale=np.ones(model.N_TRIM))
    sigma = 0.04
    spreads = dict(ZERO_SPREADS, reference=(sigma, sigma, 1.0))
    p = norm.cdf((10 ** (0.4 / 20) - 1) / sigma) - norm.cdf((10 ** (-0.4 / 20) - 1) / sigma)
    dies = 20000
    y = model.yield_dies(die, die, spreads, dies, 3, trim.g32_target_db(), (23.6, 24.4))
    assert y["dies"] == dies and y["dnl"] == dies and y["step"] == dies
    assert y["all"] == y["gain"]
    assert abs(y["all"] - p * dies) < 4 * math.sqrt(dies * p * (1 - p))
    assert y["gain_sigma_db"] == pytest.approx(20 / math.log(10) * sigma, rel=0.05)
    assert model.yield_dies(die, die, spreads, dies, 3, trim.g32_target_db(),
                            (23.6, 24.4))["all"] == y["all"]


def test_trim_takes_out_the_reference_error_that_the_corner_shares():
    die = ideal_die(scale=1 + 0.012 * (np.arange(model.N_TRIM) - model.TRIM_DEFAULT))
    target = 20 * math.log10(die.corner.gains(8)[32])
    sigma = 0.02
    quantization_db = 20 * math.log10(1.012) / math.sqrt(12)
    shared = model.yield_dies(die, die, dict(ZERO_SPREADS, reference=(sigma, sigma, 1.0)), 5000, 4,
                              target, (23.6, 24.4))
    assert shared["all"] == 5000
    assert shared["gain_sigma_db"] == pytest.approx(quantization_db, rel=0.1)
    apart = model.yield_dies(die, die, dict(ZERO_SPREADS, reference=(sigma, sigma, 0.0)), 5000, 4,
                             target, (23.6, 24.4))
    drift_db = 20 / math.log(10) * math.sqrt(2) * sigma
    assert apart["gain_sigma_db"] == pytest.approx(math.hypot(drift_db, quantization_db), rel=0.05)


# ---- the bench on made-up ngspice output ----------------------------------------------------------
CORNER = (1.62, -40.0)
TRIM_POINT = (trim.TRIM_VDD, trim.TRIM_TEMP)
TRIM_STEP = 0.012       # per trim code
MACRO_OFFSET_DB = 0.1
CORNER_DROP_DB = 0.4    # stage 1 at the corner against the trim point
G_L = 2 / (9 * R_SEGMENT)
G_D = 0.4 / R_SEGMENT
# the draws: relative spreads, the pair's offset in volts
SPREADS = {"unit": 0.01, "leg": 0.005, "segment": 0.02, "reference": 0.01, "vos": 0.3e-3,
           "gm_id": 1e-4, "gd": 0.002}
HELD = {"vgl": (0.61, 0.62), "vgo": (0.35, 0.34), "idac": (0.95, 0.93)}
O1 = {"normal": (1.0, 1.02), "lin": (1.1, 1.12)}
VCAS = (1.3, 1.32)
VTAIL63 = 0.7


def ideal_current(code, trim_code):
    return (code + 4) * I_UNIT * (1 + TRIM_STEP * (trim_code - 8))


def ideal_a2(i):
    return i / 2 / N_UT * R_L2


def bench_a1(lin, at_trim_point):
    """Stage 1 of the ideal circuit: code 32 at trim 8 lies 0.02 dB above the mode's G32 target at the
    trim point, and CORNER_DROP_DB lower at the corner."""
    gain32_db = trim.g32_target_db(lin=lin) + 0.02 - (0 if at_trim_point else CORNER_DROP_DB)
    return 10 ** (gain32_db / 20) / (ideal_a2(ideal_current(32, 8)) * A_BUF)


def standard_draws(parameter):
    """The ideal circuit's standard normal draws of one parameter, the same at both conditions."""
    return np.random.default_rng(list(SPREADS).index(parameter) + 1).standard_normal(draws.N_DRAWS)


def drawn(parameter):
    return 1 + SPREADS[parameter] * standard_draws(parameter)


class IdealRunner:
    """Stands for ngspice: answers every print of each deck of the bench with the ideal circuit's
    figures, and keeps each deck and the order of their runs. A fault (garble, drop, temp_shift) goes to the deck
    named `deck`, or to every deck."""

    def __init__(self, corner=CORNER, garble=None, drop=None, temp_shift=0.0, deck=None):
        self.corner, self.garble, self.drop, self.temp_shift, self.deck = (corner, garble, drop,
                                                                            temp_shift, deck)
        self.decks = {}
        self.names = []

    def __call__(self, text, folder, name):
        self.names.append(name)
        self.decks[name] = text
        if name.startswith("draws_"):
            values = self._draws(name[len("draws_"):])
        else:
            values = self._block(text, folder, name)
        faulty = self.deck in (None, name)
        lines = []
        for key in re.findall(r"^print (\w+)$", text, re.M):
            if faulty and key == self.drop:
                continue
            value = values[key]
            if faulty and key.startswith("temp_chk"):
                value += self.temp_shift
            lines.append("%s = %s" % (key, "nan" if faulty and key == self.garble else "%.10e" % value))
        return "\n".join(lines) + "\n"

    def _block(self, text, folder, name):
        at_trim_point = name.startswith("trim")
        lin = "_lin" in name
        vdd, temp = TRIM_POINT if at_trim_point else self.corner
        a1 = bench_a1(lin, at_trim_point)
        cond = 1 if at_trim_point else 0
        values = {"vdd_chk": vdd, "temp_chk": temp}
        printed = re.findall(r"^print (\w+)$", text, re.M)
        if name.startswith("macro"):
            for key in printed:
                m = re.fullmatch(r"g_c(\d\d)_t(\d\d)", key)
                if m:
                    i = ideal_current(int(m.group(1)), int(m.group(2)))
                    values[key] = a1 * ideal_a2(i) * A_BUF * 10 ** (MACRO_OFFSET_DB / 20)
            values.update(it63=ideal_current(63, 8), vtail63=VTAIL63)
        elif name.endswith("_array"):
            for key in printed:
                m = re.fullmatch(r"i_([ct])(\d\d)", key)
                if m:
                    k = int(m.group(2))
                    values[key] = ideal_current(k, 8) if m.group(1) == "c" else ideal_current(63, k)
            values["vth_probe"] = 0.5
        elif name.endswith("_stage1"):
            o1 = O1["lin" if lin else "normal"][cond]
            values.update(o1p_v=o1, o1n_v=o1, vcas_v=VCAS[cond], a1=a1,
                          g_l=G_L if lin else 1 / (7 * R_SEGMENT), g_d=G_D if lin else 1e-9)
            self._spectrum(folder, name, a1, 10e-9 * a1)
        elif name.endswith("_stage2"):
            currents = [float(x) for x in re.findall(r"alter itail dc = (\S+)", text)][:-1]
            for k, i in enumerate(currents):
                p = "_p%03d" % k
                for h in (0, 1):
                    q = "_%d%s" % (h, p)
                    values.update({"gm1" + q: i / 2 / N_UT, "gds1" + q: TINY, "gm3" + q: i / 2 / N_UT,
                                   "gmb3" + q: 0.1 * i / N_UT, "gds3" + q: TINY, "r_l2" + q: R_L2})
                values.update({"vtail" + p: VTAIL63, "o2p" + p: 1.8 - i * R_L2 / 2,
                               "o2n" + p: 1.8 - i * R_L2 / 2, "a2" + p: ideal_a2(i)})
            a2 = ideal_a2(ideal_current(63, 8))
            self._spectrum(folder, name, a2, 10e-9 * a1 * a2)
        elif name.endswith("_buffer"):
            points = len(re.findall(r"alter vo2p dc", text)) - 1
            values.update({"abuf_p%03d" % k: A_BUF for k in range(points)})
            a2 = ideal_a2(ideal_current(63, 8))
            self._spectrum(folder, name, A_BUF, 10e-9 * a1 * a2 * A_BUF)
        return values

    def _draws(self, block):
        values = {}
        for cond, (vdd, temp), scale in zip(draws.CONDITIONS, (self.corner, TRIM_POINT), (1.0, 1.05)):
            values.update({"vdd_chk_" + cond: vdd, "temp_chk_" + cond: temp})
            values.update({"%s_%s" % (h, cond): v[cond == "t"] for h, v in HELD.items()})
            series = {"unit": scale * I_UNIT * drawn("unit"), "leg": scale * 83e-9 * drawn("leg"),
                      "seg": scale * R_SEGMENT * drawn("segment"), "ref": drawn("reference"),
                      "gd1": G_D * drawn("gd"), "gd2": G_D * drawn("gd")}
            i = ideal_current(63, 8)
            ratio = drawn("gm_id") / N_UT
            vos = SPREADS["vos"] * standard_draws("vos")
            series.update(pid1=i / 2 + vos * ratio * i / 4, pid2=i / 2 - vos * ratio * i / 4)
            series.update(pgm1=ratio * series["pid1"], pgm2=ratio * series["pid2"])
            for key, x in series.items():
                values.update({"%s_%s_%03d" % (key, cond, k): v for k, v in enumerate(x)})
        return values

    @staticmethod
    def _spectrum(folder, name, gain, noise):
        f = np.geomspace(1e3, 1e6, 61)
        for suffix, value in (("_gain.txt", gain), ("_noise.txt", noise)):
            with open(os.path.join(folder, name + suffix), "w") as out:
                for x in f:
                    out.write(" %.10e  %.10e \n" % (x, value))


def bench_env(folder, corner=CORNER, name="ss_cold"):
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    return {"SIGNOFF_VDD": "%g" % corner[0], "SIGNOFF_TEMP": "%g" % corner[1], "SIGNOFF_CORNER": name,
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder)}


def figures_of(output):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


BENCH_DIES = 20000


def run_bench(folder, runner, corner=CORNER, name="ss_cold"):
    """The bench's exit status and output, its yield drawn from BENCH_DIES dies a mode."""
    out = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(out):
        patch.setattr(model_bench, "figures", functools.partial(model_bench.figures, dies=BENCH_DIES))
        status = model_bench.main([], bench_env(folder, corner, name), runner, root=ROOT)
    return status, out.getvalue()


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    runner = IdealRunner()
    status, out = run_bench(folder, runner)
    assert status == 0
    return figures_of(out), runner, folder


def db(x):
    return 20 * math.log10(x)


@pytest.mark.parametrize("mode", ["normal", "lin"])
def test_bench_figures_of_the_ideal_circuit(ideal_run, mode):
    got, _, folder = ideal_run
    assert set(got) == set(model_bench.FIGURES)
    lin = mode == "lin"
    named = model_bench.lin_name if lin else (lambda name: name)
    a1 = bench_a1(lin, False)
    g63 = db(a1 * ideal_a2(ideal_current(63, 8)) * A_BUF)
    assert got[named("gain63_model_db")] == pytest.approx(g63, abs=2e-6)
    assert got[named("gain63_err_db")] == pytest.approx(MACRO_OFFSET_DB, abs=2e-6)
    assert got[named("gain_err_worst_db")] == pytest.approx(MACRO_OFFSET_DB, abs=2e-6)
    assert got[named("dnl_lsb")] < 1e-5 and got[named("inl_lsb")] < 1e-5
    assert got[named("range_db")] == pytest.approx(db(67 / 4), abs=2e-6)
    assert got[named("a1_db")] == pytest.approx(db(a1), abs=2e-6)
    assert got[named("alpha_63")] == pytest.approx(1, abs=1e-6)
    g32 = [db(bench_a1(lin, True) * ideal_a2(ideal_current(32, t)) * A_BUF) for t in range(16)]
    pick = trim.pick_trim(range(16), g32, trim.g32_target_db(lin=lin))
    assert got[named("trim_code")] == pick == 8
    assert got[named("gain63_trimmed_db")] == pytest.approx(
        db(a1 * ideal_a2(ideal_current(63, pick)) * A_BUF), abs=2e-6)
    assert got[named("vin_uvrms")] == pytest.approx(1e6 * math.sqrt(3) * 10e-9 * math.sqrt(1e6 - 1e3), rel=1e-5)
    # the corner's gain 0.4 dB below the trim point's puts every drawn die's trimmed gain in the window
    for key in ("yield_pct", "yield_gain_pct", "yield_dnl_pct", "yield_step_pct"):
        assert got[named(key)] == 100
    assert got[named("trimmed_sigma_db")] < 0.05


def test_bench_figures_of_both_modes_and_its_files(ideal_run):
    got, _, folder = ideal_run
    assert got["gain_err_codes_db"] == pytest.approx(MACRO_OFFSET_DB, abs=2e-6)
    assert got["lin_share"] == pytest.approx(G_D / (G_L + G_D), abs=2e-6)
    assert got["units_g5"] == 32 and got["group_fit_pct"] < 1e-6
    assert got["yield_dies"] == BENCH_DIES and got["draws"] == draws.N_DRAWS
    gains = np.loadtxt(folder / "model_gain.txt")
    assert gains.shape == (64, 2)
    assert gains[:, 1] / gains[0, 1] * 4 == pytest.approx(np.arange(64) + 4, rel=1e-8)
    blocks = json.loads((folder / "model_blocks.json").read_text())
    assert set(blocks) >= {"macro", "macro_lin", "corner", "trim", "corner_lin", "trim_lin", "draws"}


@pytest.mark.parametrize("short, parameter, scale", [
    ("u", "unit", 1), ("leg", "leg", 1), ("ref", "reference", 1), ("seg", "segment", 1),
    ("rl1_rs", "segment", math.sqrt(1 / 84 + 1 / 18)), ("rl2", "segment", math.sqrt(1 / 16)),
    ("rl2_ratio", "segment", math.sqrt(2 / 8)), ("n", "gm_id", 1), ("gd", "gd", 1)])
def test_bench_sigmas_of_known_draws(ideal_run, short, parameter, scale):
    got = ideal_run[0]
    sigma, low, high = (got["sigma_%s_%spct" % (short, part)] for part in ("", "lo_", "hi_"))
    assert low <= 100 * scale * SPREADS[parameter] <= high
    assert low < sigma < high
    x = drawn(parameter)
    assert sigma == pytest.approx(100 * scale * np.std(x / np.mean(x), ddof=1), abs=2e-6)


def test_bench_offset_sigma_of_known_draws(ideal_run):
    got = ideal_run[0]
    sigma, low, high = got["sigma_vos_mv"], got["sigma_vos_lo_mv"], got["sigma_vos_hi_mv"]
    assert low <= 1e3 * SPREADS["vos"] <= high
    assert low < sigma < high
    assert sigma == pytest.approx(1e3 * SPREADS["vos"] * np.std(standard_draws("vos"), ddof=1), abs=2e-6)


def test_draw_decks_hold_the_blocks_potentials(ideal_run):
    _, runner, _ = ideal_run
    assert [name for name in runner.names if name.startswith("draws_")] == [
        "draws_unit", "draws_leg", "draws_segment", "draws_pair", "draws_diodes", "draws_reference"]

    def held(name, source, node):
        text = runner.decks[name]
        corner = re.search(r"^%s %s 0 (\S+)$" % (source, node), text, re.M).group(1)
        trim_point = re.search(r"^alter %s dc = (\S+)$" % source.lower(), text, re.M).group(1)
        return float(corner), float(trim_point)

    assert float(re.search(r"^Vtail tailv 0 (\S+)$", runner.decks["draws_unit"], re.M).group(1)) == VTAIL63
    assert held("draws_leg", "Vgl", "vglh") == HELD["vgl"]
    assert held("draws_leg", "Vgo", "vgoh") == HELD["vgo"]
    assert held("draws_reference", "Vidac", "idach") == HELD["idac"]
    assert held("draws_diodes", "Vo1", "o1") == O1["lin"]
    assert held("draws_pair", "Vo1", "o1") == O1["normal"]
    assert held("draws_pair", "Vcas", "vcas") == VCAS
    o2 = 1.8 - ideal_current(63, 8) * R_L2 / 2
    assert held("draws_pair", "Vo2", "o2") == pytest.approx((o2, o2), abs=1e-6)
    assert held("draws_pair", "It299", "t299") == pytest.approx((ideal_current(63, 8),) * 2, rel=1e-8)


def test_the_stage2_sweep_reaches_beyond_the_arrays_lowest_current():
    codes = currents_of(IDEAL_UNITS)
    trims = codes[63] * (1 + 0.015 * (np.arange(model.N_TRIM) - model.TRIM_DEFAULT))
    grid = model_bench.grid_currents(codes, trims)
    assert grid[-1] >= codes[63] * trims[-1] / trims[8] * (1 + model_bench.GRID_MARGIN) * (1 - 1e-9)
    assert grid[0] <= codes[0] * trims[0] / trims[8] * (1 - model_bench.GRID_MARGIN) * (1 + 1e-9)


def test_a_corner_at_the_trim_point_runs_its_blocks_once(tmp_path):
    runner = IdealRunner(corner=TRIM_POINT)
    assert run_bench(tmp_path, runner, TRIM_POINT, "tt")[0] == 0
    assert not any(name.startswith("trim") for name in runner.names)
    assert len(set(runner.names)) == len(runner.names) and "draws_reference" in runner.names
    blocks = json.loads((tmp_path / "model_blocks.json").read_text())
    assert blocks["trim"] == blocks["corner"]
    assert blocks["trim_lin"] == blocks["corner_lin"]


@pytest.mark.parametrize("runner", [
    IdealRunner(garble="g_c32_t00"), IdealRunner(garble="g_c48_t15", deck="macro_lin"),
    IdealRunner(drop="it63", deck="macro_lin"), IdealRunner(drop="i_c31"),
    IdealRunner(drop="vth_probe", deck="trim_array"), IdealRunner(garble="a1", deck="trim_stage1"),
    IdealRunner(garble="g_d", deck="corner_lin_stage1"), IdealRunner(garble="gm1_1_p004"),
    IdealRunner(drop="r_l2_0_p002", deck="trim_lin_stage2"),
    IdealRunner(drop="abuf_p002", deck="trim_lin_buffer"), IdealRunner(temp_shift=5.0),
    IdealRunner(temp_shift=5.0, deck="trim_buffer"), IdealRunner(garble="unit_t_017", deck="draws_unit"),
    IdealRunner(drop="vgo_t", deck="draws_unit"), IdealRunner(garble="leg_c_000", deck="draws_leg"),
    IdealRunner(drop="seg_t_299", deck="draws_segment"),
    IdealRunner(garble="pgm2_c_123", deck="draws_pair"), IdealRunner(drop="gd1_t_005", deck="draws_diodes"),
    IdealRunner(garble="ref_t_150", deck="draws_reference"), IdealRunner(temp_shift=5.0, deck="draws_leg")],
    ids=lambda r: "%s-%s" % (r.deck or "all", r.garble or r.drop or "temp"))
def test_bench_refuses_missing_or_garbled_output(tmp_path, capsys, runner):
    assert model_bench.main([], bench_env(tmp_path), runner, root=ROOT) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert (runner.garble or runner.drop or "ran at") in err


def test_a_stale_noise_file_does_not_stand_for_a_run(ideal_run, tmp_path, capsys):
    folder = tmp_path / "run"
    shutil.copytree(ideal_run[2], folder)
    assert (folder / "corner_stage1_noise.txt").exists()
    runner = IdealRunner()
    runner._spectrum = lambda folder, name, gain, noise: None     # this run writes none
    assert model_bench.main([], bench_env(folder), runner, root=ROOT) == 1
    assert "missing file" in capsys.readouterr().err


def test_bench_fails_when_a_simulation_fails(tmp_path, capsys):
    def failing(text, folder, name):
        raise SimulationError("%s: ngspice exited with 1" % name)
    assert model_bench.main([], bench_env(tmp_path), failing, root=ROOT) == 1
    assert "ngspice exited" in capsys.readouterr().err


def test_bench_needs_its_environment(tmp_path, capsys):
    env = bench_env(tmp_path)
    del env["SIGNOFF_NETLIST"]
    assert model_bench.main([], env, IdealRunner(), root=ROOT) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_yield_again_from_saved_blocks(ideal_run, tmp_path, capsys):
    shutil.copy(ideal_run[2] / "model_blocks.json", tmp_path)
    assert model_bench.main(["yield", "--dies", "500", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "normal mode, 500 dies: yield 100.000 %" in out
    assert "lin mode, 500 dies: yield 100.000 %" in out
    (tmp_path / "model_blocks.json").write_text("{\"macro\": ")
    assert model_bench.main(["yield", "--dies", "500", str(tmp_path)]) == 1
    blocks_dir = tmp_path / "other"
    blocks_dir.mkdir()
    (blocks_dir / "model_blocks.json").write_text(json.dumps({"macro": {"g_c63_t08": 1.0}}))
    assert model_bench.main(["yield", "--dies", "500", str(blocks_dir)]) == 1
    assert model_bench.main(["yield", "--dies", "500", str(tmp_path / "missing")]) == 1
    blocks = json.loads((ideal_run[2] / "model_blocks.json").read_text())
    del blocks["corner"]["stage2"]["gm1_0"]
    (blocks_dir / "model_blocks.json").write_text(json.dumps(blocks))
    assert model_bench.main(["yield", "--dies", "500", str(blocks_dir)]) == 1


def run_law(folder, runner, header=".param vdd=1.8\n"):
    env = bench_env(folder)
    (folder / "header.spice").write_text(header)
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = model_bench.main(["law"], env, runner, root=ROOT)
    return status, figures_of(out.getvalue())


def test_law_bench_runs_the_model_benchs_own_decks(ideal_run, tmp_path):
    got, model_runner, model_folder = ideal_run
    runner = IdealRunner()
    status, law = run_law(tmp_path, runner)
    assert status == 0
    assert set(law) == set(model_bench.LAW_FIGURES)
    for key in model_bench.LAW_FIGURES:
        assert law[key] == got[key]
    assert runner.names == ["macro", "corner_array", "corner_stage1", "corner_stage2", "corner_buffer"]
    deck = lambda r, folder, name: r.decks[name].replace(str(folder), "FOLDER")
    for name in runner.names[1:]:
        assert deck(runner, tmp_path, name) == deck(model_runner, model_folder, name)
    first = deck(runner, tmp_path, "macro").split("destroy all")[0]
    assert deck(model_runner, model_folder, "macro").startswith(first)
    assert runner.decks["macro"].count("ac lin") == 1


class ShortGroupRunner(IdealRunner):
    """The ideal circuit with its 32-unit group built from 31 units."""

    def _block(self, text, folder, name):
        values = super()._block(text, folder, name)
        if name.endswith("_array"):
            for key in values:
                m = re.fullmatch(r"i_([ct])(\d\d)", key)
                if m and (m.group(1) == "t" or int(m.group(2)) >= 32):
                    trim_code = int(m.group(2)) if m.group(1) == "t" else 8
                    values[key] -= ideal_current(0, trim_code) / 4
        return values


def test_law_bench_sees_a_short_group(tmp_path):
    status, law = run_law(tmp_path, ShortGroupRunner())
    assert status == 0
    assert law["units_g5"] == 31 and law["dnl_code"] == 32
    assert law["dnl_lsb"] == pytest.approx(1.0, abs=1e-6)     # code 32 adds nothing to code 31


@pytest.mark.parametrize("runner", [IdealRunner(garble="vtail63", deck="macro"),
                                    IdealRunner(drop="i_t15", deck="corner_array"),
                                    IdealRunner(garble="gds3_1_p003", deck="corner_stage2"),
                                    IdealRunner(temp_shift=5.0, deck="corner_buffer")],
                         ids=lambda r: "%s-%s" % (r.deck, r.garble or r.drop or "temp"))
def test_law_bench_refuses_missing_or_garbled_output(tmp_path, capsys, runner):
    assert run_law(tmp_path, runner) == (1, {})
    assert (runner.garble or runner.drop or "ran at") in capsys.readouterr().err


def test_bench_refuses_unknown_arguments(tmp_path, capsys):
    assert model_bench.main(["laws"], bench_env(tmp_path), IdealRunner(), root=ROOT) == 2
    assert "usage" in capsys.readouterr().err


def test_a_mismatch_sample_runs_the_macros_first_point_alone(tmp_path, capsys):
    env = bench_env(tmp_path)
    (tmp_path / "header.spice").write_text(".param MC_MM_SWITCH=1\n.param vdd=1.8\n")
    runner = IdealRunner()
    out = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(out):
        patch.setattr(model_bench, "figures", functools.partial(model_bench.figures, dies=BENCH_DIES))
        assert model_bench.main([], env, runner, root=ROOT) == 0
    got = figures_of(out.getvalue())
    assert list(got) == list(model_bench.SAMPLE_FIGURES)
    assert "gain_err_codes_db" not in got and "gain63_err_lin_db" in got
    assert got["gain63_err_db"] == pytest.approx(MACRO_OFFSET_DB, abs=2e-6)
    for tag in ("macro", "macro_lin"):
        assert runner.decks[tag].count("ac lin") == 1
    assert model_bench.main(["yield", "--dies", "500", str(tmp_path)]) == 0
    assert "lin mode, 500 dies: yield 100.000 %" in capsys.readouterr().out
