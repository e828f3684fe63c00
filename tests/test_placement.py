"""tg.placement on the committed table, on hand-made tables with known answers (tests/cases/), and on
missing or garbled tables."""

import math
import os
import re

import klayout.db as db
import numpy as np
import pytest

from tg import ir_drop, measure, placement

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


def test_g1_at_the_corners_gives_a_large_quadratic_figure():
    corners = figures(case("placement_g1_corners.txt"))
    committed = figures(COMMITTED)
    assert corners["units_nominal"] == 1
    assert corners["centroid_max_pitch"] == committed["centroid_max_pitch"]
    assert corners["dnl_gradient_lsb"] == 0
    # x^2 alone can't tell the corners (x = -4, 4) from the committed sites (4, -4); y^2 and xy can
    assert corners["dnl_x2_lsb"] == pytest.approx(committed["dnl_x2_lsb"])
    assert corners["dnl_y2_code"] == 2 and corners["dnl_xy_code"] == 4
    assert corners["dnl_y2_lsb"] > 1.5 * committed["dnl_y2_lsb"]
    assert corners["dnl_xy_lsb"] > 3 * committed["dnl_xy_lsb"]


# gm/ID 1 /V, 1 V at 100 um; x = 10 um per pitch, y = 16 um per pitch
SMALL_QUADRATIC = {
    "x2": {"g5": 2.94, "g4": 1.99, "g3": 0.96, "g2": 0.99, "g1": 0.99, "g0": 1.0, "on": 1.92},
    "y2": {"g5": 2.9232, "g4": 1.9488, "g3": 1.0, "g2": 1.0, "g1": 1.0, "g0": 1.0, "on": 1.9744},
    "xy": {"g5": 3.032, "g4": 1.984, "g3": 1.0, "g2": 1.0, "g1": 1.0, "g0": 1.0, "on": 1.968},
}


@pytest.mark.parametrize("kind", sorted(SMALL_QUADRATIC))
def test_small_case_quadratic_currents(kind):
    table = placement.read(case("placement_small.txt"))
    groups = SMALL_QUADRATIC[kind]
    currents = placement.quadratic_currents(table, kind, size=1.0, gm_id=1.0)
    assert currents[0] == pytest.approx(groups["on"])
    for bit, token in enumerate(placement.GROUPS):
        assert currents[1 << (5 - bit)] == pytest.approx(groups["on"] + groups[token]), token
    assert currents[63] == pytest.approx(sum(groups.values()))
    lsb = (currents[63] - currents[0]) / 63
    dnl_32 = (groups["g5"] - sum(groups[t] for t in placement.GROUPS[1:])) / lsb - 1
    assert measure.dnl_lsb(currents)[31] == pytest.approx(dnl_32)


def test_quadratic_figure_scales_with_its_size():
    table = placement.read(COMMITTED)
    for kind in placement.QUADRATIC:
        small = placement.worst_code(placement.quadratic_currents(table, kind))
        double = placement.quadratic_currents(table, kind, size=2 * placement.QUADRATIC_V)
        large = placement.worst_code(double)
        assert large[1] == small[1]
        assert large[0] == pytest.approx(2 * small[0], rel=0.01)


def _units(table):
    """One source point per unit site of table, at the drawn vss pad's offset in the cell."""
    px, py = table.pitch
    return [ir_drop.Unit(token, c * px + 7.95, (table.rows - 1 - r) * py + 3.0)
            for r, row in enumerate(table.grid) for c, token in enumerate(row) if token != placement.DUMMY]


@pytest.mark.parametrize("lifted", ["g5", "others"])
def test_vss_rise_on_one_group_gives_a_known_dnl(lifted):
    table = placement.read(COMMITTED)
    units = _units(table)
    rises = [1e-3 if (u.group == "g5") == (lifted == "g5") else 0.0 for u in units]
    result = ir_drop.Result(units, 2.8e-6, np.array(rises), 0.0, 1, 0)
    f = dict(placement.figures(table, result))
    eps = placement.GM_ID * 1e-3
    if lifted == "g5":
        # g5 loses 32*eps, code 32 steps 1 - 32*eps over a full scale of 63 - 32*eps
        expected = (1 - 32 * eps) * 63 / (63 - 32 * eps) - 1
    else:
        # g4..g0 and on lose eps each unit: code 32 steps 1 + 31*eps over 63 - 31*eps
        expected = (1 + 31 * eps) * 63 / (63 - 31 * eps) - 1
    assert f["dnl_vss_code"] == 32
    assert f["dnl_vss_lsb"] == pytest.approx(abs(expected), rel=1e-9)
    assert f["vss_rise_max_mv"] == pytest.approx(1.0)


def _moved(units, number, **change):
    units = list(units)
    unit = units[number]
    units[number] = ir_drop.Unit(change.get("group", unit.group), change.get("x", unit.x),
                                 change.get("y", unit.y))
    return units


MISMAPPED = {
    "other_group": lambda units: _moved(units, 0, group="g4" if units[0].group != "g4" else "g5"),
    "off_grid": lambda units: _moved(units, 0, x=-5.0),
    "dummy_site": lambda units: _moved(units, 0, x=3.0),
    "site_twice": lambda units: units + units[:1],
    "site_missing": lambda units: units[1:],
}


@pytest.mark.parametrize("fault", sorted(MISMAPPED))
def test_source_points_that_miss_their_sites_are_refused(fault):
    table = placement.read(COMMITTED)
    units = MISMAPPED[fault](_units(table))
    with pytest.raises(placement.PlacementError):
        placement.site_rises(table, units, np.zeros(len(units)))


def test_command_takes_the_vss_profile_from_a_drawing(tmp_path, capsys):
    table = placement.read(case("placement_small.txt"))
    layout = db.Layout()
    top = layout.create_cell("top")
    metal1 = layout.layer(68, 20)
    top.shapes(metal1).insert(db.DBox(0, -2, table.cols * table.pitch[0], table.rows * table.pitch[1]))
    top.shapes(layout.layer(68, 16)).insert(db.DBox(0, -2, 1, -1))
    top.shapes(layout.layer(68, 5)).insert(db.DText("vss", 0.5, -1.5))
    gds = str(tmp_path / "plate.gds")
    layout.write(gds)
    sources = tmp_path / "plate.sources"
    points = ["%s %.3f %.3f\n" % (u.group, u.x, u.y) for u in _units(table)]
    sources.write_text("# group x_um y_um\n" + "".join(points))
    assert placement.main([case("placement_small.txt"), "--gds", gds, "--sources", str(sources)]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert float(values["vss_rise_max_mv"]) > 0
    assert float(values["dnl_vss_lsb"]) > 0
    assert placement.main([case("placement_small.txt"), "--gds", gds]) == 2
    sources.write_text("# group x_um y_um\n")
    assert placement.main([case("placement_small.txt"), "--gds", gds, "--sources", str(sources)]) == 1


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
    for kind in placement.QUADRATIC:
        assert any(line.startswith("dnl_%s_lsb = " % kind) for line in lines)
        assert any(line.startswith("dnl_%s_code = " % kind) for line in lines)
    assert not any(line.startswith("dnl_vss") for line in lines)
