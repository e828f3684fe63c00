"""tg.model and tg.model_bench against known answers: an ideal weak-inversion pair gives the (code + 4)
law exactly, a 31-unit group gives DNL -1 LSB at code 32, the yield of a case with a known pass
probability is binomial, and the bench run on made-up ngspice output gives its figures and refuses
missing or garbled values. No simulator is needed."""

import json
import math
import os
import re

import numpy as np
import pytest
from scipy.stats import norm

from tg import measure, model, model_bench, trim
from tg.spice import SimulationError

N_UT = 0.035            # n * U_T of the ideal pair, V
I_UNIT = 2e-6
R_L2 = 20e3
A1 = 2.4
A_BUF = 0.99
TINY = 1e-30            # an output conductance that leaves alpha = 1 and g_out = 0 in floating point
IDEAL_UNITS = (4, 1, 2, 4, 8, 16, 32)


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
    groups, residual = model.group_currents(currents_of(units))
    assert groups / I_UNIT == pytest.approx(units, rel=1e-9)
    assert residual < 1e-12
    counts, i_unit = model.unit_counts(groups)
    assert counts.tolist() == list(units)
    assert i_unit == pytest.approx(I_UNIT, rel=1e-12)
    assert model.sigma_unit(groups, counts) == pytest.approx(0, abs=1e-9)


def test_sigma_unit_is_unbiased_on_drawn_arrays():
    rng = np.random.default_rng(7)
    sigma = 0.01
    estimates = []
    for _ in range(4000):
        groups = model.draw_units(IDEAL_UNITS, sigma, 1, rng)[0] * I_UNIT
        counts, _ = model.unit_counts(groups)
        estimates.append(model.sigma_unit(groups, counts) ** 2)
    # sigma^2 estimate with 6 degrees of freedom: its mean is sigma^2 within 4 % here (4 of its sigmas)
    assert np.mean(estimates) == pytest.approx(sigma ** 2, rel=0.04)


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


def test_known_binomial_yield():
    # only the trimmed gain decides; with A2 linear in I it is 20 log10(G0 * (67 + sum d)/67)
    corner = ideal_corner(scale=np.ones(model.N_TRIM))
    g63 = corner.gains()[63]
    corner.a1 *= 10 ** (24 / 20) / g63                           # nominal 24 dB at code 63
    sigma = 0.4
    total = math.sqrt(67) * sigma
    p = (norm.cdf(67 * (10 ** (0.4 / 20) - 1) / total) - norm.cdf(67 * (10 ** (-0.4 / 20) - 1) / total))
    dies = 20000
    passed, drawn, _ = model.yield_mc(corner, corner, IDEAL_UNITS, sigma, dies, seed=3,
                                      dnl_limit=math.inf)
    assert drawn == dies
    assert abs(passed - p * dies) < 4 * math.sqrt(dies * p * (1 - p))
    assert model.yield_mc(corner, corner, IDEAL_UNITS, sigma, dies, seed=3,
                          dnl_limit=math.inf)[0] == passed            # seeded


def test_yield_of_exact_arrays():
    corner = ideal_corner(scale=np.ones(model.N_TRIM))
    corner.a1 *= 10 ** (24 / 20) / corner.gains()[63]
    assert model.yield_mc(corner, corner, IDEAL_UNITS, 0.0, 50, seed=1)[0] == 50
    units = IDEAL_UNITS[:-1] + (31,)
    assert model.yield_mc(corner, corner, units, 0.0, 50, seed=1)[0] == 0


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
        model.group_currents(np.ones(63))
    with pytest.raises(ValueError):
        model.Corner(A1, *ideal_stage2(), np.full(model.N_TRIM, 1.1), currents_of(IDEAL_UNITS))


# ---- the bench on made-up ngspice output ----------------------------------------------------------
CORNER_ENV = {"SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40", "SIGNOFF_CORNER": "ss_cold"}
TRIM_STEP = 0.015       # per trim code
MACRO_OFFSET_DB = 0.1


def ideal_current(code, trim_code):
    return (code + 4) * I_UNIT * (1 + TRIM_STEP * (trim_code - 8))


def ideal_a2(i):
    return i / 2 / N_UT * R_L2


class IdealRunner:
    """Stands for ngspice: answers each deck of the bench with the ideal circuit's figures."""

    def __init__(self, garble=None, drop=None, temp_shift=0.0):
        self.garble, self.drop, self.temp_shift = garble, drop, temp_shift

    def __call__(self, text, folder, name):
        if name == "macro":
            vdd, temp = 1.62, -40.0
        else:
            vdd, temp = (1.62, -40.0) if name.startswith("corner") else (1.8, 27.0)
        values = {"vdd_chk": vdd, "temp_chk": temp + self.temp_shift}
        if name == "macro":
            i63 = ideal_current(63, 8)
            values.update(it63=i63, vtail63=0.7,
                          g63=A1 * ideal_a2(i63) * A_BUF * 10 ** (MACRO_OFFSET_DB / 20))
        elif name.endswith("_array"):
            values.update({"i_c%02d" % c: ideal_current(c, 8) for c in range(64)})
            values.update({"i_t%02d" % t: ideal_current(63, t) for t in range(16)})
            values["vth_probe"] = 0.5
        elif name.endswith("_stage1"):
            values.update(o1p_v=1.0, o1n_v=1.0, vcas_v=1.3, a1=A1)
            self._spectrum(folder, name, A1, 10e-9 * A1)
        elif name.endswith("_stage2"):
            currents = [float(x) for x in re.findall(r"alter itail dc = (\S+)", text)][:-1]
            for k, i in enumerate(currents):
                p = "_p%03d" % k
                for h in (0, 1):
                    q = "_%d%s" % (h, p)
                    values.update({"gm1" + q: i / 2 / N_UT, "gds1" + q: TINY, "gm3" + q: i / 2 / N_UT,
                                   "gmb3" + q: 0.1 * i / N_UT, "gds3" + q: TINY, "r_l2" + q: R_L2})
                values.update({"vtail" + p: 0.7, "o2p" + p: 1.8 - i * R_L2 / 2,
                               "o2n" + p: 1.8 - i * R_L2 / 2, "a2" + p: ideal_a2(i)})
            a2 = ideal_a2(ideal_current(63, 8))
            self._spectrum(folder, name, a2, 10e-9 * A1 * a2)
        elif name.endswith("_buffer"):
            points = len(re.findall(r"alter vo2p dc", text)) - 1
            values.update({"abuf_p%03d" % k: A_BUF for k in range(points)})
            a2 = ideal_a2(ideal_current(63, 8))
            self._spectrum(folder, name, A_BUF, 10e-9 * A1 * a2 * A_BUF)
        if self.drop in values:
            del values[self.drop]
        lines = []
        for key, value in values.items():
            text_value = "%.10e" % value
            if key == self.garble:
                text_value = "nan"
            lines.append("%s = %s" % (key, text_value))
        return "\n".join(lines) + "\n"

    @staticmethod
    def _spectrum(folder, name, gain, noise):
        f = np.geomspace(1e3, 1e6, 61)
        for suffix, value in (("_gain.txt", gain), ("_noise.txt", noise)):
            with open(os.path.join(folder, name + suffix), "w") as out:
                for x in f:
                    out.write(" %.10e  %.10e \n" % (x, value))


def bench_env(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    env = dict(CORNER_ENV, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path))
    return env


def figures_of(output):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


def test_bench_figures_of_the_ideal_circuit(tmp_path, capsys):
    assert model_bench.main([], bench_env(tmp_path), IdealRunner(), root=str(tmp_path)) == 0
    got = figures_of(capsys.readouterr().out)
    assert set(got) == set(model_bench.FIGURES)
    g63 = 20 * math.log10(A1 * ideal_a2(ideal_current(63, 8)) * A_BUF)
    assert got["gain63_model_db"] == pytest.approx(g63, abs=2e-6)
    assert got["gain63_err_db"] == pytest.approx(MACRO_OFFSET_DB, abs=2e-6)
    assert got["dnl_lsb"] < 1e-5 and got["inl_lsb"] < 1e-5
    assert got["range_db"] == pytest.approx(20 * math.log10(67 / 4), abs=2e-6)
    assert got["alpha_63"] == pytest.approx(1, abs=1e-6)
    assert got["units_g5"] == 32 and got["sigma_u_pct"] < 1e-6 and got["yield_dies"] == 2000
    g32 = [20 * math.log10(A1 * ideal_a2(ideal_current(32, t)) * A_BUF) for t in range(16)]
    pick = trim.pick_trim(range(16), g32, trim.g32_target_db())
    assert got["trim_code"] == pick
    assert got["gain63_trimmed_db"] == pytest.approx(
        20 * math.log10(A1 * ideal_a2(ideal_current(63, pick)) * A_BUF), abs=2e-6)
    assert got["vin_uvrms"] == pytest.approx(1e6 * math.sqrt(3) * 10e-9 * math.sqrt(1e6 - 1e3),
                                             rel=1e-5)
    gains = np.loadtxt(tmp_path / "model_gain.txt")
    assert gains.shape == (64, 2)
    assert gains[:, 1] / gains[0, 1] * 4 == pytest.approx(np.arange(64) + 4, rel=1e-8)
    blocks = json.loads((tmp_path / "model_blocks.json").read_text())
    assert set(blocks) >= {"macro", "corner", "trim"}


def test_a_corner_at_the_trim_point_runs_its_blocks_once(tmp_path, capsys):
    class TrimPointRunner(IdealRunner):
        def __init__(self):
            super().__init__()
            self.names = []

        def __call__(self, text, folder, name):
            self.names.append(name)
            out = super().__call__(text, folder, name)
            return out.replace("vdd_chk = 1.6200000000e+00", "vdd_chk = 1.8000000000e+00").replace(
                "temp_chk = -4.0000000000e+01", "temp_chk = 2.7000000000e+01")

    env = dict(bench_env(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    runner = TrimPointRunner()
    assert model_bench.main([], env, runner, root=str(tmp_path)) == 0
    assert not any(name.startswith("trim") for name in runner.names)
    blocks = json.loads((tmp_path / "model_blocks.json").read_text())
    assert blocks["trim"] == blocks["corner"]


@pytest.mark.parametrize("runner", [IdealRunner(garble="a1"), IdealRunner(drop="i_c17"),
                                    IdealRunner(garble="gm1_1_p004"), IdealRunner(temp_shift=5.0),
                                    IdealRunner(drop="vth_probe")])
def test_bench_refuses_missing_or_garbled_output(tmp_path, capsys, runner):
    assert model_bench.main([], bench_env(tmp_path), runner, root=str(tmp_path)) == 1
    assert capsys.readouterr().out == ""


def test_a_stale_noise_file_does_not_stand_for_a_run(tmp_path, capsys):
    runner = IdealRunner()
    assert model_bench.main([], bench_env(tmp_path), runner, root=str(tmp_path)) == 0
    capsys.readouterr()
    runner._spectrum = lambda folder, name, gain, noise: None     # this run writes none
    assert model_bench.main([], bench_env(tmp_path), runner, root=str(tmp_path)) == 1
    assert "missing file" in capsys.readouterr().err


def test_bench_fails_when_a_simulation_fails(tmp_path, capsys):
    def failing(text, folder, name):
        raise SimulationError("%s: ngspice exited with 1" % name)
    assert model_bench.main([], bench_env(tmp_path), failing, root=str(tmp_path)) == 1
    assert "ngspice exited" in capsys.readouterr().err


def test_bench_needs_its_environment(tmp_path, capsys):
    env = bench_env(tmp_path)
    del env["SIGNOFF_NETLIST"]
    assert model_bench.main([], env, IdealRunner(), root=str(tmp_path)) == 1


def test_yield_again_from_saved_blocks(tmp_path, capsys):
    assert model_bench.main([], bench_env(tmp_path), IdealRunner(), root=str(tmp_path)) == 0
    capsys.readouterr()
    assert model_bench.main(["yield", "--dies", "500", str(tmp_path)]) == 0
    assert "of 500 dies" in capsys.readouterr().out
    (tmp_path / "model_blocks.json").write_text("{\"macro\": ")
    assert model_bench.main(["yield", "--dies", "500", str(tmp_path)]) == 1
    blocks_dir = tmp_path / "other"
    blocks_dir.mkdir()
    (blocks_dir / "model_blocks.json").write_text(json.dumps({"macro": {"g63": 1.0}}))
    assert model_bench.main(["yield", "--dies", "500", str(blocks_dir)]) == 1
    assert model_bench.main(["yield", "--dies", "500", str(tmp_path / "missing")]) == 1
