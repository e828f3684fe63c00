"""Tests of tg.post: the figures of the dnl, thd, function, array, codestep and startup benches from their written data."""

import math
import os

import numpy as np
import pytest

from tg import post


def exp_settle(tau, t_start=2e-6, t_end=25e-6, final=0.03, n=20001):
    t = np.linspace(0, t_end + 1e-6, n)
    y = np.where(t < t_start, 0.0, final * (1 - np.exp(-(t - t_start) / tau)))
    return t, y


def test_settle_time_known_answer():
    # first-order step: within 1 % after tau*ln(100)
    tau = 1e-6
    t, y = exp_settle(tau)
    got = post.settle_time(t, y, 2e-6, 25e-6, 0.01)
    assert got == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_scales_with_tau():
    # a factor of 2 in tau shows as a factor of 2 in the answer
    t, y = exp_settle(2e-6)
    assert post.settle_time(t, y, 2e-6, 25e-6, 0.01) == pytest.approx(2e-6 * math.log(100), rel=0.01)


def test_settle_time_negative_final_value():
    # the band is around the settled value whatever its sign
    t, y = exp_settle(1e-6, final=-0.03)
    assert post.settle_time(t, y, 2e-6, 25e-6, 0.01) == pytest.approx(1e-6 * math.log(100), rel=0.01)


def test_settle_time_late_excursion_counts():
    # settled early, then a glitch at 20 us: the last excursion decides
    t, y = exp_settle(0.2e-6)
    y = y.copy()
    y[(t > 20e-6) & (t < 20.1e-6)] *= 1.5
    assert post.settle_time(t, y, 2e-6, 25e-6, 0.01) == pytest.approx(18.1e-6, abs=0.05e-6)


def test_settle_time_zero_final_fails():
    t = np.linspace(0, 30e-6, 1001)
    with pytest.raises(post.PostError):
        post.settle_time(t, np.zeros_like(t), 2e-6, 25e-6, 0.01)


def test_settle_time_window_outside_record_fails():
    t, y = exp_settle(1e-6)
    with pytest.raises(post.PostError):
        post.settle_time(t, y, 2e-6, 60e-6, 0.01)


def test_window_gain_known_ratio():
    t = np.linspace(0, 40e-6, 4001)
    inp = 0.9 + 2.5e-3 * np.sin(2 * np.pi * 1e5 * t)
    out = 0.1 + 40e-3 * np.sin(2 * np.pi * 1e5 * t + 0.3)
    assert post.window_gain(t, out, inp, 0, 40e-6, 1e5) == pytest.approx(16.0, rel=1e-6)
    # swapped arguments give the reciprocal
    assert post.window_gain(t, inp, out, 0, 40e-6, 1e5) == pytest.approx(1 / 16.0, rel=1e-6)


def test_law_error_exact_law_is_zero():
    g = {c: 0.25 * (c + 4) for c in (0, 21, 42, 63)}
    assert post.law_error_db(g) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("low", [0.8, 1.25])
def test_law_error_worst_code_either_sign(low):
    # code 0 off by a factor `low` (below or above the law): |20 log10 low| whatever the order of codes
    g = {63: 16.75, 42: 0.25 * 46, 21: 0.25 * 25, 0: 1.0 * low}
    assert post.law_error_db(g) == pytest.approx(abs(20 * math.log10(low)), rel=1e-9)
    g2 = dict(reversed(list(g.items())))
    assert post.law_error_db(g2) == pytest.approx(abs(20 * math.log10(low)), rel=1e-9)


def test_law_error_needs_code_63():
    with pytest.raises(post.PostError):
        post.law_error_db({0: 1.0, 21: 6.25})


def write(path, text):
    with open(path, "w") as f:
        f.write(text)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(post.PostError):
        post.read_columns(str(tmp_path / "none.txt"), 1)


def test_read_columns_garbled(tmp_path):
    p = tmp_path / "g.txt"
    write(p, "0 1\n1 nan\n")
    with pytest.raises(post.PostError):
        post.read_columns(str(p), 1)
    write(p, "0 1\n1 2 3\n")
    with pytest.raises(post.PostError):
        post.read_columns(str(p), 1)
    write(p, "0 1 0 2\n1 2 1.5 3\n")   # scale columns disagree
    with pytest.raises(post.PostError):
        post.read_columns(str(p), 2)


def test_post_dnl_known_answer(tmp_path):
    # a perfect law with code 32 one half LSB high: DNL(32) = +0.5, DNL(33) = -0.5
    codes = np.arange(64)
    g = 0.25 * (codes + 4.0)
    g[32] += 0.5 * 0.25
    write(tmp_path / "dnl_gain.txt", "".join("%d %.12e\n" % (c, v) for c, v in zip(codes, g)))
    figs = dict(post.post_dnl(str(tmp_path)))
    assert figs["dnl_abs_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figs["dnl_worst_code"] in (32, 33)


def test_post_dnl_wrong_count_fails(tmp_path):
    write(tmp_path / "dnl_gain.txt", "".join("%d %.6e\n" % (c, c + 4.0) for c in range(63)))
    with pytest.raises(post.PostError):
        post.post_dnl(str(tmp_path))


def test_post_thd_takes_the_worse_trim(tmp_path):
    t = np.linspace(20e-6, 120e-6, 20001)
    w = 2 * np.pi * 1e5 * t

    def save(name, hd3):
        out = 0.1 * np.sin(w) + hd3 * 0.1 * np.sin(3 * w)
        inp = 0.01 * np.sin(w)
        write(tmp_path / name, "".join("%.9e %.9e %.9e %.9e\n" % (a, b, a, c)
                                       for a, b, c in zip(t, out, inp)))

    save("thd_t8.txt", 10 ** (-45 / 20))
    save("thd_t0.txt", 10 ** (-41 / 20))
    figs = dict(post.post_thd(str(tmp_path)))
    assert figs["thd_dbc"] == pytest.approx(-41, abs=0.05)
    assert figs["thd_t8_dbc"] == pytest.approx(-45, abs=0.05)
    assert figs["vout_mvpp"] == pytest.approx(200, rel=1e-3)
    # and the other way round
    save("thd_t8.txt", 10 ** (-40.5 / 20))
    save("thd_t0.txt", 10 ** (-44 / 20))
    assert dict(post.post_thd(str(tmp_path)))["thd_dbc"] == pytest.approx(-40.5, abs=0.05)


def test_main_fails_without_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 1
    assert capsys.readouterr().out == ""


def test_main_rejects_unknown_bench(capsys):
    assert post.main(["nobench"]) == 2


def save_array(path, codes, current):
    # ngspice's wrdata of two vectors after an operating point: its scale before each vector
    scale = -current
    np.savetxt(path / "array_itail.txt", np.column_stack([scale, codes, scale, current]))


def test_post_array_known_answer(tmp_path):
    # 2 uA units, code 32 carries 1 uA too few: that step is half an LSB short
    codes = np.arange(64)
    current = 2e-6 * (codes + 4) - 1e-6 * (codes >= 32)
    save_array(tmp_path, codes, current)
    figures = dict(post.post_array(str(tmp_path)))
    lsb = (current[-1] - current[0]) / 63
    assert figures["lsb_ua"] == pytest.approx(1e6 * lsb)
    assert figures["dnl_lsb"] == pytest.approx(abs(1e-6 / lsb - 1))
    assert figures["dnl_worst_code"] == 32


def test_post_array_needs_64_codes(tmp_path):
    codes = np.arange(63)
    save_array(tmp_path, codes, 2e-6 * (codes + 4))
    with pytest.raises(post.PostError):
        post.post_array(str(tmp_path))


def test_post_array_needs_codes_in_order(tmp_path):
    codes = np.arange(64)
    codes[[3, 4]] = codes[[4, 3]]
    save_array(tmp_path, codes, 2e-6 * (np.arange(64) + 4))
    with pytest.raises(post.PostError):
        post.post_array(str(tmp_path))


def codestep_record(levels, taus, bumps=None, t_end=13e-6, n=26001):
    """vout and vcm of the codestep timeline: first-order steps to each level, a bump (height, width)
    that rises from zero at chosen edges and peaks at edge + width, the common mode at 1 V less 4 mV a
    step."""
    t = np.linspace(0, t_end, n)
    vout = np.full_like(t, levels[31])
    vcm = np.full_like(t, 1.0)
    for (before, after, edge), tau in zip(post.CODESTEP_EDGES, taus):
        on = t >= edge
        move = (levels[after] - levels[before]) * (1 - np.exp(-(t[on] - edge) / tau))
        vout[on] = levels[before] + move
        vcm[t > edge] = 1.0 - 0.004 * (len([e for e in post.CODESTEP_EDGES if e[2] <= edge]))
        if bumps and (before, after) in bumps:
            height, width = bumps[(before, after)]
            x = (t[on] - edge) / width
            vout[on] += height * x * np.exp(1 - x)
    return t, vout, vcm


LEVELS = {31: 0.0250, 32: 0.0257, 62: 0.0474, 63: 0.0480, 0: 0.0029}


def save_codestep(path, t, vout, vcm):
    write(path / "codestep.txt", "".join("%.12e %.12e %.12e %.12e\n" % (a, b, a, c)
                                         for a, b, c in zip(t, vout, vcm)))


def test_post_codestep_known_settling_and_glitch(tmp_path):
    # 0 -> 63 slowest (tau 60 ns): within 0.1 % of 48 mV after tau*ln(step/band); 31 -> 32 steps at
    # once and its bump alone is the glitch
    taus = (0.1e-9, 20e-9, 20e-9, 20e-9, 20e-9, 60e-9)
    bumps = {(31, 32): (3.5e-3, 5e-9)}
    save_codestep(tmp_path, *codestep_record(LEVELS, taus, bumps))
    f = dict(post.post_codestep(str(tmp_path)))
    band = 1e-3 * LEVELS[63]
    assert f["band_uv"] == pytest.approx(1e6 * band, rel=1e-6)
    assert f["settle_0_63_us"] == pytest.approx(1e6 * 60e-9 * math.log((LEVELS[63] - LEVELS[0]) / band),
                                                abs=0.002)
    assert f["settle_us"] == pytest.approx(f["settle_0_63_us"])
    assert f["step_31_32_mv"] == pytest.approx(0.7, rel=1e-6)
    assert f["glitch_31_32_mv"] == pytest.approx(3.5, rel=0.01)
    assert f["glitch_31_32_x"] == pytest.approx(5.0, rel=0.01)
    assert f["glitch_x"] == pytest.approx(5.0, rel=0.01)
    assert f["step_63_0_mv"] == pytest.approx(-45.1, rel=1e-6)
    assert f["cm_31_32_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert "glitch_31_62_mv" not in f


@pytest.mark.parametrize("slow", [0, 4])
def test_post_codestep_worst_step_either_order(tmp_path, slow):
    # the slow step is first or late in the timeline: the worst is found either way
    taus = [20e-9] * 6
    taus[slow] = 150e-9
    save_codestep(tmp_path, *codestep_record(LEVELS, taus))
    f = dict(post.post_codestep(str(tmp_path)))
    labels = {0: "31_32", 4: "63_0"}
    assert f["settle_us"] == pytest.approx(f["settle_%s_us" % labels[slow]])
    assert f["settle_us"] > 2 * max(v for k, v in f.items()
                                    if k.startswith("settle_") and k != "settle_us"
                                    and k != "settle_%s_us" % labels[slow])


def test_post_codestep_unsettled_window_fails(tmp_path):
    taus = (20e-9, 20e-9, 20e-9, 20e-9, 20e-9, 1e-6)
    save_codestep(tmp_path, *codestep_record(LEVELS, taus))
    with pytest.raises(post.PostError, match="still moving"):
        post.post_codestep(str(tmp_path))


def test_post_codestep_short_record_fails(tmp_path):
    save_codestep(tmp_path, *codestep_record(LEVELS, [20e-9] * 6, t_end=10e-6, n=20001))
    with pytest.raises(post.PostError):
        post.post_codestep(str(tmp_path))


def test_post_codestep_missing_file_fails(tmp_path):
    with pytest.raises(post.PostError, match="missing"):
        post.post_codestep(str(tmp_path))


def write_startup(folder, run, t, itail, target, vpin=0.7):
    n = t.size
    data = np.column_stack([t, itail, t, np.full(n, vpin), t, np.full(n, target)])
    np.savetxt(os.path.join(folder, "startup_%s.txt" % run), data)


def test_reach_time_known_answer():
    # first-order rise to the target from 1 us: within 1 % after tau*ln(100)
    tau = 0.5e-6
    t, y = exp_settle(tau, t_start=1e-6, t_end=15e-6, final=100e-6)
    assert post.reach_time(t, y, 100e-6, 1e-6, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)


def test_reach_time_stuck_at_zero_takes_the_whole_record():
    # a bias resting without current never reaches the operating point's value
    t = np.linspace(0, 15e-6, 1501)
    assert post.reach_time(t, np.zeros_like(t), 100e-6, 1e-6, 0.01) == pytest.approx(14e-6)


def test_reach_time_zero_target_fails():
    t = np.linspace(0, 15e-6, 1501)
    with pytest.raises(post.PostError):
        post.reach_time(t, np.zeros_like(t), 0.0, 1e-6, 0.01)


def test_post_startup_known_answer(tmp_path):
    t, rise = exp_settle(0.5e-6, t_start=1e-6, t_end=15e-6, final=95e-6)
    write_startup(tmp_path, "powerup", t, rise, 95e-6)
    write_startup(tmp_path, "wake", t, np.zeros_like(t), 95e-6, vpin=1.67)
    f = dict(post.post_startup(str(tmp_path)))
    assert f["powerup_us"] == pytest.approx(0.5 * math.log(100), rel=0.01)
    assert f["powerup_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert f["wake_us"] == pytest.approx(t[-1] * 1e6 - 1, rel=1e-6)
    assert f["wake_ratio"] == 0 and f["wake_vpin_v"] == pytest.approx(1.67)


def test_post_startup_missing_run_fails(tmp_path):
    t, rise = exp_settle(0.5e-6, t_start=1e-6, t_end=15e-6, final=95e-6)
    write_startup(tmp_path, "powerup", t, rise, 95e-6)
    with pytest.raises(post.PostError):
        post.post_startup(str(tmp_path))


def write_mode_run(folder, run, amp_before, amp_after, tau, offset_step=0.0, n=8001):
    # a 500 kHz sine whose amplitude and offset move exponentially after lin changes at 10 us
    t = np.linspace(5e-6, 35e-6, n)
    after = t > post.MODE_EDGE
    k = np.where(after, 1 - np.exp(-(t - post.MODE_EDGE) / tau), 0.0)
    amp = amp_before + (amp_after - amp_before) * k
    y = amp * np.sin(2 * np.pi * post.MODE_FREQ * t) + offset_step * k
    lin = np.where(after, 1.8, 0.0) if run == "up" else np.where(after, 0.0, 1.8)
    np.savetxt(os.path.join(folder, "modechange_%s.txt" % run), np.column_stack([t, y, t, lin]))


def test_post_modechange_known_settling(tmp_path):
    # amplitude from 0.1 to 0.034 V with tau 0.5 us: within 1 % of the final one about 4.3 tau later,
    # read at the end of the first whole period that stays inside, so up to one period (2 us) more
    write_mode_run(tmp_path, "up", 0.1, 0.034, 0.5e-6)
    write_mode_run(tmp_path, "down", 0.034, 0.1, 2e-6)
    f = dict(post.post_modechange(str(tmp_path)))
    assert 0.5e-6 * math.log(66 / 0.34) * 1e6 <= f["settle_up_us"] <= 0.5e-6 * math.log(66 / 0.34) * 1e6 + 2.05
    assert 2e-6 * math.log(66 / 1.0) * 1e6 <= f["settle_down_us"] <= 2e-6 * math.log(66 / 1.0) * 1e6 + 2.05
    assert f["settle_us"] == max(f["settle_up_us"], f["settle_down_us"])
    assert f["vout_up_mvpp"] == pytest.approx(68, rel=1e-3)


def test_post_modechange_offset_step_counts(tmp_path):
    # an amplitude that does not move, an offset of 10 % of it that settles with tau 2 us
    write_mode_run(tmp_path, "up", 0.05, 0.05, 2e-6, offset_step=0.005)
    write_mode_run(tmp_path, "down", 0.05, 0.05, 0.1e-6)
    f = dict(post.post_modechange(str(tmp_path)))
    assert f["settle_up_us"] >= 2e-6 * math.log(10) * 1e6


def test_post_modechange_unsettled_record_fails(tmp_path):
    write_mode_run(tmp_path, "up", 0.1, 0.034, 20e-6)
    write_mode_run(tmp_path, "down", 0.034, 0.1, 0.5e-6)
    with pytest.raises(post.PostError):
        post.post_modechange(str(tmp_path))


def test_post_modechange_lin_must_change_as_named(tmp_path):
    write_mode_run(tmp_path, "down", 0.1, 0.034, 0.5e-6)
    os.rename(os.path.join(tmp_path, "modechange_down.txt"), os.path.join(tmp_path, "modechange_up.txt"))
    write_mode_run(tmp_path, "down", 0.034, 0.1, 0.5e-6)
    with pytest.raises(post.PostError):
        post.post_modechange(str(tmp_path))


def write_swing(folder, vpp, h3):
    t = np.linspace(9.5e-6, 30e-6, 4101)
    w = 2 * np.pi * post.THD_FREQ * t
    a = vpp / 2e3
    y = a * np.sin(w) + h3 * a * np.sin(3 * w)
    np.savetxt(os.path.join(folder, "swing_%d.txt" % vpp), np.column_stack([t, y, t, 0.01 * np.sin(w)]))


def test_post_swing_known_third_harmonic(tmp_path):
    write_swing(tmp_path, 400, 0.01)
    write_swing(tmp_path, 600, 0.0316)
    f = dict(post.post_swing(str(tmp_path)))
    assert f["thd400_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert f["thd600_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert f["vout400_mvpp"] == pytest.approx(400, rel=1e-3)


def test_post_swing_needs_both_levels(tmp_path):
    write_swing(tmp_path, 400, 0.01)
    with pytest.raises(post.PostError):
        post.post_swing(str(tmp_path))


SOURCE_ENV = {"SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40"}


def source_log(folder, vdd="1.620000e+00", temp="-4.000000e+01", extra=""):
    (folder / "run.log").write_text("gain_t_db = 2.39e+01\ncorner_vdd_v = %s\ncorner_temp_c = %s\n%s"
                                    % (vdd, temp, extra))


def test_post_source_passes_the_corners_own_run(tmp_path):
    source_log(tmp_path)
    assert post.post_source(str(tmp_path), SOURCE_ENV) == []


@pytest.mark.parametrize("vdd, temp, word", [("1.8", "-40", "corner_vdd_v"), ("1.62", "27", "corner_temp_c"),
                                             ("1.62", "nan", "corner_temp_c"), ("1.62", "x", "not a number")])
def test_post_source_refuses_another_supply_or_temperature(tmp_path, vdd, temp, word):
    source_log(tmp_path, vdd, temp)
    with pytest.raises(post.PostError, match=word):
        post.post_source(str(tmp_path), SOURCE_ENV)


def test_post_source_refuses_missing_or_repeated_lines(tmp_path):
    with pytest.raises(post.PostError, match="missing file"):
        post.post_source(str(tmp_path), SOURCE_ENV)
    (tmp_path / "run.log").write_text("corner_vdd_v = 1.62\n")
    with pytest.raises(post.PostError, match="0 lines of corner_temp_c"):
        post.post_source(str(tmp_path), SOURCE_ENV)
    source_log(tmp_path, extra="corner_vdd_v = 1.62\n")
    with pytest.raises(post.PostError, match="2 lines of corner_vdd_v"):
        post.post_source(str(tmp_path), SOURCE_ENV)
    source_log(tmp_path)
    with pytest.raises(post.PostError, match="SIGNOFF_TEMP"):
        post.post_source(str(tmp_path), {"SIGNOFF_VDD": "1.62"})
