"""tg.placement on the committed table, on hand-made tables with known answers (tests/cases/), and on
missing or garbled tables."""

import math
import os
import re

import numpy as np
import pytest

from tg import measure, placement

ROOT = os.path.dirname(os.path.dirname(__file__))
CASES = os.path.join(os.path.dirname(__file__), "cases")
COMMITTED = os.path.join(ROOT, "layout", "tg_dac_placement.txt")


def case(name):
    return os.path.join(CASES, name)


def figures(path):
    return dict(placement.figures(placement.read(path)))


def test_committed_table_is_common_centroid():
    f = figures(COMMITTED)
    assert (f["rows"], f["cols"]) == (11, 11)
    assert f["units_nominal"] == 1
    assert f["centroid_max_pitch"] < 0.25
    assert f["dnl_gradient_lsb"] < 0.01


def test_g5_on_one_side_gives_a_large_dnl():
    one_side = figures(case("placement_g5_one_side.txt"))
    committed = figures(COMMITTED)
    assert one_side["centroid_g5_x_pitch"] == pytest.approx(-2.5)
    assert one_side["dnl_gradient_code"] == 32
    assert one_side["dnl_gradient_lsb"] > 0.1
    assert one_side["dnl_gradient_lsb"] > 100 * max(committed["dnl_gradient_lsb"], 1e-6)


def test_mirrored_table_gives_the_same_worst():
    table = placement.read(case("placement_g5_one_side.txt"))
    mirrored = placement.Placement(table.pitch, [row[::-1] for row in table.grid])
    assert placement.centroid_error(mirrored, "g5") == pytest.approx((2.5, 0.5))
    assert placement.worst_dnl(mirrored)[0] == pytest.approx(placement.worst_dnl(table)[0], rel=1e-4)


def test_small_case_centroids():
    table = placement.read(case("placement_small.txt"))
    expected = {"g5": (-4 / 3, 1 / 3), "g4": (0.5, 1.0), "g3": (-2.0, 0.0), "g2": (-1.0, 0.0),
                "g1": (1.0, 0.0), "g0": (0.0, 0.0), "on": (0.0, -0.5)}
    for token, xy in expected.items():
        assert placement.centroid_error(table, token) == pytest.approx(xy, abs=1e-12), token
    assert dict(placement.figures(table))["centroid_max_pitch"] == pytest.approx(2.0)


def test_small_case_tail_currents_along_x_and_y():
    table = placement.read(case("placement_small.txt"))
    # gm/ID 1 /V and 0.01 V/um: a unit one x pitch (10 um) right loses 0.1, one y pitch (16 um) up 0.16
    along_x = placement.tail_currents(table, 0.0, gradient=0.01, gm_id=1.0)
    groups_x = {"g5": 3.4, "g4": 1.9, "g3": 1.2, "g2": 1.1, "g1": 0.9, "g0": 1.0}
    assert along_x[0] == pytest.approx(2.0)
    assert along_x[1] == pytest.approx(2.0 + groups_x["g0"])
    assert along_x[32] == pytest.approx(2.0 + groups_x["g5"])
    assert along_x[63] == pytest.approx(2.0 + sum(groups_x.values()))
    assert measure.dnl_lsb(along_x)[0] == pytest.approx(1.0 / (9.5 / 63) - 1)
    along_y = placement.tail_currents(table, math.pi / 2, gradient=0.01, gm_id=1.0)
    assert along_y[0] == pytest.approx(2.0 + 0.16)                    # on: y = 0 and -1
    assert along_y[32] == pytest.approx(2.0 + 0.16 + 3 - 0.16)        # g5: y sum 1
    assert along_y[16] == pytest.approx(2.0 + 0.16 + 2 - 0.32)        # g4: y sum 2


def test_no_gradient_gives_no_dnl():
    currents = placement.tail_currents(placement.read(COMMITTED), 0.3, gradient=0.0)
    assert np.allclose(currents, np.arange(64) + 4)


def test_31_unit_msb_is_read_and_shows_its_dnl():
    f = figures(case("placement_g5_31_units.txt"))
    assert f["units_g5"] == 31
    assert f["units_nominal"] == 0
    assert f["dnl_no_gradient_lsb"] == pytest.approx(1.0)
    assert f["dnl_gradient_code"] == 32


def _committed_text():
    with open(COMMITTED) as fh:
        return fh.read()


def _edit_rows(text, edit):
    """text with its grid rows (lists of tokens) passed through edit; comments dropped."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    pitch = [line for line in lines if line.startswith("pitch")]
    rows = [line.split() for line in lines if not line.startswith("pitch")]
    rows = edit(rows)
    return "\n".join(pitch + [" ".join(row) for row in rows]) + "\n"


def _set_site(r, c, token):
    def edit(rows):
        rows[r][c] = token
        return rows
    return edit


def _set_pitch(text, line):
    return re.sub(r"^pitch .*$", line, text, count=1, flags=re.M)


def _centre_site(token):
    return lambda t: _edit_rows(t, lambda rows: _set_site(len(rows) // 2, len(rows[0]) // 2, token)(rows))


GARBLED = {
    "no_pitch": lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("pitch")),
    "pitch_one_number": lambda t: _set_pitch(t, "pitch 10"),
    "pitch_not_a_number": lambda t: _set_pitch(t, "pitch ten 16"),
    "pitch_zero": lambda t: _set_pitch(t, "pitch 10 0"),
    "pitch_negative": lambda t: _set_pitch(t, "pitch -10 16"),
    "pitch_twice": lambda t: t + "pitch 10 16\n",
    "pitch_after_rows": lambda t: _edit_rows(t, lambda rows: rows).split("\n", 1)[1] + "pitch 10 16\n",
    "short_row": lambda t: _edit_rows(t, lambda rows: rows[:3] + [rows[3][:-1]] + rows[4:]),
    "even_rows": lambda t: _edit_rows(t, lambda rows: rows[:1] + rows[2:]),
    "even_columns": lambda t: _edit_rows(t, lambda rows: [row[1:] for row in rows]),
    "unknown_token": _centre_site("g6"),
    "ring_not_dummy": lambda t: _edit_rows(t, _set_site(0, 3, "g5")),
    "group_missing": _centre_site("d"),
    "no_rows": lambda t: "pitch 10 16\n",
    "empty": lambda t: "",
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_garbled_table_is_refused(garble, tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(GARBLED[garble](_committed_text()))
    with pytest.raises(placement.PlacementError):
        placement.read(str(path))
    assert placement.main([str(path)]) == 1


def test_missing_table_is_refused(tmp_path, capsys):
    assert placement.main([str(tmp_path / "none.txt")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_prints_name_number_lines(capsys):
    assert placement.main([COMMITTED]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "units_g5 = 32" in lines
    assert all(len(line.split(" = ")) == 2 for line in lines)
    assert any(line.startswith("dnl_gradient_lsb = ") for line in lines)
