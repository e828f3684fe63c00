"""tg.trim: the pick and its figures against known answers, and the command bench run on saved
ngspice output (tests/cases/), whole and garbled. No simulator is needed."""

import math
import os

import numpy as np
import pytest

from tg import spice, trim
from tg.spice import SimulationError, failure_lines, read_values

CASES = os.path.join(os.path.dirname(__file__), "cases")



@pytest.fixture(autouse=True)
def c_zero(monkeypatch):
    """The saved ngspice outputs in tests/cases were made for c = 0 dB and no centre offset: the known
    answers assume both."""
    monkeypatch.setattr(trim, "C_DB", 0.0)
    monkeypatch.setattr(trim, "TRIM_CENTRE_DB", 0.0)


def test_centre_offset_raises_the_target_by_itself():
    assert trim.g32_target_db(0.0, 0.19) - trim.g32_target_db(0.0, 0.0) == pytest.approx(0.19, abs=1e-12)
    # and c lowers it: a compressing design (c < 0) needs a higher code-32 gain
    assert trim.g32_target_db(-0.2, 0.0) - trim.g32_target_db(0.0, 0.0) == pytest.approx(0.2, abs=1e-12)


def _case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---- the arithmetic -------------------------------------------------------------------------------
def test_target_with_no_compression():
    assert trim.g32_target_db(0.0, 0.0) == pytest.approx(24 + 20 * math.log10(36 / 67), abs=1e-12)
    assert trim.g32_target_db(0.0, 0.0) == pytest.approx(18.6046, abs=1e-4)


def test_target_puts_code_63_at_24_db_for_a_compressed_law():
    g32_db = 18.0
    g63_db = g32_db + 20 * math.log10(67 / 36) - 0.3      # the top compresses by 0.3 dB
    c = trim.c_from_run_db(g63_db, g32_db)
    assert c == pytest.approx(-0.3, abs=1e-12)
    assert trim.g32_target_db(c) + (g63_db - g32_db) == pytest.approx(24.0, abs=1e-12)


@pytest.mark.parametrize("codes", [[4, 5], [5, 4]])
def test_pick_nearest_above(codes):
    gains = {4: 23.90, 5: 24.05}                           # 0.10 below, 0.05 above
    assert trim.pick_trim(codes, [gains[c] for c in codes], 24.0) == 5


@pytest.mark.parametrize("codes", [[4, 5], [5, 4]])
def test_pick_nearest_below(codes):
    gains = {4: 23.96, 5: 24.10}                           # 0.04 below, 0.10 above
    assert trim.pick_trim(codes, [gains[c] for c in codes], 24.0) == 4


def test_pick_among_sixteen_codes_in_reverse_order():
    codes = list(range(15, -1, -1))
    gains = [18.75 + 0.14 * (c - 8) for c in codes]
    assert trim.pick_trim(codes, gains, 18.6046) == 7


def test_pick_rejects_nan():
    with pytest.raises(ValueError):
        trim.pick_trim([0, 1], [1.0, float("nan")], 1.0)


def _steps_db(steps):
    return np.concatenate([[20.0], 20.0 + np.cumsum(steps)])


def test_step_max_largest_step_first():
    g = _steps_db([0.149] + [0.13] * 14)
    assert trim.step_max_db(range(16), g) == pytest.approx(0.149, abs=1e-12)


def test_step_max_largest_step_last_with_codes_shuffled():
    g = _steps_db([0.13] * 14 + [0.151])
    order = np.random.default_rng(1).permutation(16)
    assert trim.step_max_db(order, g[order]) == pytest.approx(0.151, abs=1e-12)


def test_step_max_sees_a_falling_step():
    g = _steps_db([0.13] * 7 + [-0.2] + [0.13] * 7)
    assert trim.step_max_db(range(16), g) == pytest.approx(0.2, abs=1e-12)


def test_step_max_needs_all_sixteen_codes():
    with pytest.raises(ValueError):
        trim.step_max_db(range(15), np.zeros(15))
    with pytest.raises(ValueError):
        trim.step_max_db([0] * 16, np.zeros(16))


def test_trim_range_down_and_up_not_swapped():
    g = np.linspace(0.87, 1.11, 16)
    g[8] = 1.0
    down, up = trim.trim_range_pct(range(16), g)
    assert down == pytest.approx(13.0, abs=1e-9)
    assert up == pytest.approx(11.0, abs=1e-9)


def test_sensitivity_of_a_power_law():
    i = 80e-6 * 1.01 ** np.arange(16)
    assert trim.sensitivity(i, 3.0 * i ** 0.95) == pytest.approx(0.95, abs=1e-9)


def test_sensitivity_rejects_a_fixed_current():
    with pytest.raises(ValueError):
        trim.sensitivity(np.full(16, 1e-4), np.linspace(1, 2, 16))


# ---- parsing saved ngspice output -----------------------------------------------------------------
def test_read_values_of_a_saved_run():
    v = read_values(_case("corner_tt.log"), ["g_pick", "temp_chk"])
    assert 20 * math.log10(v["g_pick"]) == pytest.approx(24.05, abs=1e-9)
    assert v["temp_chk"] == 27.0


@pytest.mark.parametrize("line", ["g_pick = nan", "g_pick = ", "g_pick = 1.5940428807e+",
                                  "g_pick = 1.59404", "g_pick = inf"])
def test_read_values_refuses_garbled_values(line):
    text = _case("corner_tt.log").replace("g_pick = 1.5940428807e+01", line)
    with pytest.raises(SimulationError):
        read_values(text, ["g_pick"])


def test_read_values_refuses_a_repeated_value():
    text = _case("corner_tt.log") + "g_pick = 1.0000000000e+00\n"
    with pytest.raises(SimulationError):
        read_values(text, ["g_pick"])


def test_error_lines_of_ngspice_are_found():
    assert len(failure_lines(_case("ngspice_error.log"))) == 2
    assert failure_lines(_case("trim_tt.log")) == []


# ---- the command bench on saved output -----------------------------------------------------------
def _env(tmp_path):
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_HEADER": os.path.join(CASES, "header.spice"),
            "SIGNOFF_NETLIST": os.path.join(CASES, "netlist.spice"),
            "SIGNOFF_DIR": str(tmp_path)}


def _runner(outputs, decks):
    def run(text, folder, name):
        decks[name] = text
        if isinstance(outputs[name], Exception):
            raise outputs[name]
        return outputs[name]
    return run


def _main(tmp_path, trim_text=None, corner_text=None):
    outputs = {"trim": _case("trim_tt.log") if trim_text is None else trim_text,
               "corner": _case("corner_tt.log") if corner_text is None else corner_text}
    decks = {}
    status = trim.main(_env(tmp_path), _runner(outputs, decks), root=str(tmp_path))
    return status, decks


def _figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_main_prints_every_figure(tmp_path, capsys):
    status, decks = _main(tmp_path)
    f = _figures(capsys.readouterr().out)
    assert status == 0
    assert sorted(f) == sorted(trim.FIGURES)
    assert f["trim_code"] == 7
    assert f["g32_target_db"] == pytest.approx(18.604554, abs=1e-6)
    assert f["step_max_db"] == pytest.approx(0.14, abs=1e-6)
    assert f["down_pct"] == pytest.approx(12.097748, abs=1e-5)
    assert f["up_pct"] == pytest.approx(11.943788, abs=1e-5)
    assert f["sensitivity_s"] == pytest.approx(0.95, abs=1e-6)
    assert f["gain63_db"] == pytest.approx(24.05, abs=1e-6)
    assert f["gain63_untrimmed_db"] == pytest.approx(23.91, abs=1e-6)
    assert f["probe_vth_v"] == pytest.approx(0.528739, abs=1e-6)
    assert (tmp_path / ".spiceinit").read_text().count("set numdgt=10") == 1


def test_trim_deck_sets_the_runs_ptat_parameters_after_the_harness(tmp_path):
    # tests/cases/header.spice sets ptat_segments = 1, which benches/ptat.inc's default must not undo
    header = os.path.join(CASES, "header.spice")
    lines = trim.deck_text("t", header, "n.spice", 1.8, [("a", 32, 8)]).splitlines()
    assert lines.index(".param ptat_segments=1.0") > lines.index(".include benches/harness.inc")


def test_header_params_refuses_a_missing_header(tmp_path):
    with pytest.raises(OSError):
        spice.header_params(str(tmp_path / "none.spice"))


def test_trim_deck_overrides_after_the_header(tmp_path, capsys):
    _, decks = _main(tmp_path)
    lines = decks["trim"].splitlines()
    header = lines.index(".include " + os.path.join(CASES, "header.spice"))
    assert lines.index(".temp 27") > header
    assert lines.index(".param vdd=1.8") > header
    assert "alter vlg5 dc = 1.8" in lines and "alter vlt3 dc = 1.8" in lines
    assert ".temp 27" not in decks["corner"] and ".param vdd" not in decks["corner"]
    # the corner run sets trim 7 (0111) for the pick, then 8 (1000)
    corner = decks["corner"]
    assert corner.index("alter vlt2 dc = 1.8") < corner.index("alter vlt3 dc = 1.8")


def _expect_failure(tmp_path, capsys, **texts):
    status, _ = _main(tmp_path, **texts)
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""                 # nothing stale
    assert "trim bench" in captured.err
    return captured.err


def test_main_fails_on_a_missing_value(tmp_path, capsys):
    text = _case("trim_tt.log").replace("g_t09 = ", "x_t09 = ")
    assert "g_t09" in _expect_failure(tmp_path, capsys, trim_text=text)


def test_main_fails_on_nan(tmp_path, capsys):
    text = _case("trim_tt.log")
    start = text.index("g_t09 = ")
    text = text[:start] + "g_t09 = nan" + text[text.index("\n", start):]
    assert "g_t09" in _expect_failure(tmp_path, capsys, trim_text=text)


def test_main_fails_on_a_truncated_output(tmp_path, capsys):
    text = _case("corner_tt.log")
    text = text[:text.index("g_default = ") + len("g_default = 1.56")]
    assert "g_default" in _expect_failure(tmp_path, capsys, corner_text=text)


def test_main_fails_when_the_trim_run_is_not_at_27_c(tmp_path, capsys):
    text = _case("trim_tt.log").replace("temp_chk = 2.7000000000e+01", "temp_chk = -4.0000000000e+01")
    assert "-40" in _expect_failure(tmp_path, capsys, trim_text=text)


def test_main_fails_when_a_simulation_fails(tmp_path, capsys):
    err = SimulationError("corner: ngspice exited with 1")
    assert "exited" in _expect_failure(tmp_path, capsys, corner_text=err)


def test_main_fails_without_its_environment(tmp_path, capsys):
    env = _env(tmp_path)
    del env["SIGNOFF_HEADER"]
    assert trim.main(env, _runner({}, {}), root=str(tmp_path)) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_HEADER" in captured.err


# ---- both runs of a sample see the same draws ----------------------------------------------------
def test_same_draws_accepts_equal_thresholds():
    trim.same_draws(0.5287, 0.5287)
    trim.same_draws(0.5287, 0.5287 + 0.5e-6)


@pytest.mark.parametrize("pair", [(0.5287, 0.5287 + 2e-6), (0.5287 + 2e-6, 0.5287),
                                  (0.5287, 0.5302), (0.5302, 0.5287)])
def test_same_draws_refuses_different_thresholds(pair):
    with pytest.raises(SimulationError):
        trim.same_draws(*pair)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -0.53, 5.3])
def test_same_draws_refuses_what_is_not_a_threshold(value):
    with pytest.raises(SimulationError):
        trim.same_draws(value, value)


def _with_vth(text, value):
    return text.replace("vth_probe = 5.2873936802e-01", "vth_probe = " + value)


def test_main_fails_when_the_runs_drew_different_mismatch(tmp_path, capsys):
    err = _expect_failure(tmp_path, capsys,
                          corner_text=_with_vth(_case("corner_tt.log"), "5.3021000000e-01"))
    assert "different mismatch" in err


def test_main_fails_without_the_corner_runs_threshold(tmp_path, capsys):
    text = _case("corner_tt.log").replace("vth_probe = ", "x_leg = ")
    assert "vth_probe" in _expect_failure(tmp_path, capsys, corner_text=text)


def test_main_fails_on_a_garbled_threshold(tmp_path, capsys):
    assert "vth_probe" in _expect_failure(tmp_path, capsys,
                                        trim_text=_with_vth(_case("trim_tt.log"), "5.28739e"))


def test_both_decks_read_the_leg_threshold_at_27_c_with_pd_high(tmp_path, capsys):
    _, decks = _main(tmp_path)
    for name in ("trim", "corner"):
        lines = decks[name].splitlines()
        at = lines.index("option temp=27")
        assert at > max(i for i, line in enumerate(lines) if line.startswith("ac "))
        tail = lines[at:]
        assert "alter vlpd dc = 1.8" in tail and "alter vlt3 dc = 0" in tail
        assert "let vth_probe = " + trim.VTH_PROBE in tail


def test_lin_mode_target_is_its_own(tmp_path):
    # lin mode aims at its own code-63 gain with its own constants
    assert trim.g32_target_db(lin=True) == pytest.approx(
        trim.LIN_GAIN63_TARGET_DB + trim.LIN_TRIM_CENTRE_DB + 20 * math.log10(36 / 67) - trim.LIN_C_DB, abs=1e-12)
    assert trim.g32_target_db(lin=True) != pytest.approx(trim.g32_target_db())


@pytest.mark.parametrize("text, expected", [("", False), (".param lin=0\n", False), (".param lin=1\n", True),
                                            (".param lin=0\n.param lin=1\n", True)])
def test_lin_mode_read_from_the_header(tmp_path, text, expected):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n" + text)
    assert trim.lin_mode(str(header)) is expected


def test_lin_mode_refuses_another_level(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param lin=0.5\n")
    with pytest.raises(ValueError):
        trim.lin_mode(str(header))
