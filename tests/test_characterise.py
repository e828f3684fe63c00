"""Tests of tg.characterise: the characterisation benches' figures and data files from written data."""

import math

import numpy as np
import pytest

from tg import characterise as ch
from tg.post import PostError


def write_wrdata(path, scale, *vectors):
    # ngspice's wrdata layout: the scale before each vector
    with open(path, "w") as f:
        for k in range(len(scale)):
            f.write(" ".join("%.10e %.10e" % (scale[k], v[k]) for v in vectors) + "\n")


def one_pole_db(freq, dc_db, pole_hz):
    return dc_db - 10 * np.log10(1 + (freq / pole_hz) ** 2)


def write_sine(path, vpp, second_dbc, freq=100e3):
    # 12 periods from 20 us at 10 ns, as the decks write them: output and input
    t = 20e-6 + np.arange(0, 100e-6 + 1e-12, 10e-9)
    w = 2 * np.pi * freq * t
    peak = vpp / 2e3
    vout = peak * np.sin(w) + peak * 10 ** (second_dbc / 20) * np.sin(2 * w + 0.4)
    write_wrdata(path, t, vout, vout / 16)


def test_bandwidth_one_pole_known_answer():
    freq = ch.decade_grid(1e3, 1e9, 20)
    assert ch.bandwidth_hz(freq, one_pole_db(freq, 24.0, 12.6e6)) == pytest.approx(12.6e6, rel=0.005)


def test_bandwidth_never_falls_fails():
    freq = ch.decade_grid(1e3, 1e9, 20)
    with pytest.raises(PostError):
        ch.bandwidth_hz(freq, np.full(freq.size, 24.0))


def test_bandwidth_reference_off_grid_fails():
    freq = ch.decade_grid(1.5e3, 1e9, 20)
    with pytest.raises(PostError):
        ch.bandwidth_hz(freq, one_pole_db(freq, 24.0, 12.6e6))


def test_flat_range_parabola_known_answer():
    # 0.1 dB off the centre at 0.9 -+ sqrt(0.05) V; linear interpolation between 0.05 V points
    x = np.array(ch.INPUT_CM_V)
    y = 24.0 - 2.0 * (x - 0.9) ** 2
    low, high = ch.flat_range(x, y, 0.9, 0.1)
    assert 0.9 - low == pytest.approx(math.sqrt(0.05), abs=0.005)
    assert high - 0.9 == pytest.approx(math.sqrt(0.05), abs=0.005)
    # the same deviation upwards
    assert ch.flat_range(x, 48.0 - y, 0.9, 0.1) == pytest.approx((low, high))


def test_flat_range_reaching_the_sweep_end():
    x = np.array(ch.INPUT_CM_V)
    y = np.where(x < 0.775, 20.0, 24.0)
    assert ch.flat_range(x, y, 0.9, 0.1) == pytest.approx((0.8 - 0.05 * 0.1 / 4, 1.5))


def test_largest_passing_stops_at_first_failure():
    assert ch.largest_passing([50, 100, 200, 300], [-60, -50, -39, -45]) == 100
    with pytest.raises(PostError):
        ch.largest_passing([50, 100], [-30, -50])


def test_response_writes_four_columns(tmp_path):
    freq = ch.decade_grid(1e3, 1e9, 20)
    for code, pole in ((0, 8e6), (32, 12.7e6), (63, 12.6e6)):
        g = one_pole_db(freq, 0.3 + 0.38 * code, pole)
        write_wrdata(tmp_path / ("response_code%d.txt" % code), freq, g, g - 0.01)
    figures, files = ch.post_response(str(tmp_path))
    figures = dict(figures)
    assert figures["bw_code63_mhz"] == pytest.approx(12.6, rel=0.005)
    assert figures["gain_code63_db"] == pytest.approx(0.3 + 0.38 * 63, abs=1e-3)
    name, columns, formats = files[0]
    assert name == "response.txt" and len(columns) == 4


def test_response_wrong_grid_fails(tmp_path):
    freq = ch.decade_grid(1e3, 1e9, 10)
    for code in ch.RESPONSE_CODES:
        write_wrdata(tmp_path / ("response_code%d.txt" % code), freq, one_pole_db(freq, 24, 1e7),
                     one_pole_db(freq, 24, 1e7))
    with pytest.raises(PostError):
        ch.post_response(str(tmp_path))


def test_thd_amplitude_known_harmonic(tmp_path):
    second = {50: -70, 100: -60, 200: -45, 300: -41, 400: -39, 500: -36, 600: -33}
    for vpp, dbc in second.items():
        write_sine(tmp_path / ("thd_amplitude_%d.txt" % vpp), vpp, dbc)
    figures = dict(ch.post_thd_amplitude(str(tmp_path))[0])
    assert figures["thd_200mvpp_dbc"] == pytest.approx(-45, abs=0.01)
    assert figures["vout_max_mvpp"] == pytest.approx(300, rel=1e-3)


def test_thd_amplitude_wrong_level_fails(tmp_path):
    for vpp in ch.THD_AMPLITUDES_MVPP:
        write_sine(tmp_path / ("thd_amplitude_%d.txt" % vpp), 2 * vpp, -60)
    with pytest.raises(PostError):
        ch.post_thd_amplitude(str(tmp_path))


def test_thd_amplitude_small_signal_short_fails(tmp_path):
    # compression at the top is allowed, a short output at 50 mVpp is not
    for vpp in ch.THD_AMPLITUDES_MVPP:
        write_sine(tmp_path / ("thd_amplitude_%d.txt" % vpp), 0.8 * vpp if vpp == 600 else vpp, -60)
    assert dict(ch.post_thd_amplitude(str(tmp_path))[0])["vout_max_mvpp"] == pytest.approx(500, rel=1e-3)
    write_sine(tmp_path / "thd_amplitude_50.txt", 25, -60)
    with pytest.raises(PostError):
        ch.post_thd_amplitude(str(tmp_path))


def test_thd_codes_worst_and_compressed_code(tmp_path):
    for code in range(32):
        write_sine(tmp_path / ("thd_code_%d.txt" % code), 80 if code == 0 else 200, -12 if code == 0 else -45)
    figures = dict(ch.post_thd_codes(str(tmp_path), range(32))[0])
    assert figures["thd_worst_dbc"] == pytest.approx(-12, abs=0.01)
    assert figures["thd_worst_code"] == 0
    assert figures["vout_min_mvpp"] == pytest.approx(80, rel=1e-3)
    (tmp_path / "thd_code_31.txt").unlink()
    with pytest.raises(PostError):
        ch.post_thd_codes(str(tmp_path), range(32))


def test_main_end_to_end_and_missing_file(tmp_path, monkeypatch, capsys):
    x = np.array(ch.INPUT_CM_V)
    write_wrdata(tmp_path / "input_cm_raw.txt", x, x, 24.0 - 2.0 * (x - 0.9) ** 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ch.main(["input_cm"]) == 0
    assert "icm_low_v = 0.677" in capsys.readouterr().out
    data = np.loadtxt(tmp_path / "input_cm.txt")
    assert data.shape == (21, 2)
    assert ch.main(["noise_density"]) == 1
    assert not (tmp_path / "noise_density.txt").exists()
    assert "missing file" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["0 1 0 2\n0 nan 0 2\n", "0 1 0\n", "0 1 0 x\n", ""])
def test_garbled_raw_file_fails(tmp_path, monkeypatch, text):
    (tmp_path / "noise_codes_raw.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ch.main(["noise_codes"]) == 1
    assert not (tmp_path / "noise_codes.txt").exists()


def test_noise_codes_missing_code_fails(tmp_path):
    codes = np.delete(np.arange(64), 17)
    write_wrdata(tmp_path / "noise_codes_raw.txt", codes, codes, 14 + 0 * codes)
    with pytest.raises(PostError):
        ch.post_noise_codes(str(tmp_path))


def test_common_mode_wrong_supply_fails(tmp_path):
    vdd = np.repeat([1.62, 1.8, 1.8], 64)
    code = np.tile(np.arange(64), 3)
    write_wrdata(tmp_path / "common_mode_raw.txt", vdd, vdd, code, 0.9 + 0 * vdd)
    with pytest.raises(PostError):
        ch.post_common_mode(str(tmp_path))


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ch.main(["response"]) == 1
