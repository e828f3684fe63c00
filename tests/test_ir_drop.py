"""tg.ir_drop on straps drawn here with known resistances, on refused inputs, on the built array and on
the built array with its metal4 straps removed."""

import os

import klayout.db as db
import pytest

from tg import ir_drop

ROOT = os.path.dirname(os.path.dirname(__file__))
BUILT_GDS = os.path.join(ROOT, "build", "layout", "tg_dac.gds")
BUILT_SOURCES = os.path.join(ROOT, "build", "layout", "tg_dac.sources")

LAYERS = {"metal1": 68, "metal2": 69, "metal3": 70, "metal4": 71, "metal5": 72,
          "via1": 68, "via2": 69, "via3": 70, "via4": 71}
R_SHEET = {"metal1": 0.125, "metal5": 0.0285}
R_VIA = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


def write_gds(path, boxes, pins=(), label="vss"):
    """boxes: (layer name, x1, y1, x2, y2) in um; pins: (metal name, x1, y1, x2, y2), each a label and pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, *box in boxes:
        datatype = 44 if name.startswith("via") else 20
        top.shapes(layout.layer(LAYERS[name], datatype)).insert(db.DBox(*box))
    for name, x1, y1, x2, y2 in pins:
        top.shapes(layout.layer(LAYERS[name], 16)).insert(db.DBox(x1, y1, x2, y2))
        top.shapes(layout.layer(LAYERS[name], 5)).insert(db.DText(label, (x1 + x2) / 2, (y1 + y2) / 2))
    layout.write(str(path))
    return str(path)


def write_sources(path, points):
    with open(path, "w") as f:
        f.write("# group x_um y_um\n")
        for group, x, y in points:
            f.write("%s %.3f %.3f\n" % (group, x, y))
    return str(path)


def figures(tmp_path, boxes, pins, points, unit_ua=2.8):
    gds = write_gds(tmp_path / "test.gds", boxes, pins)
    sources = write_sources(tmp_path / "test.sources", points)
    return dict(ir_drop.figures(ir_drop.solve(gds, ir_drop.read_sources(sources), unit_ua * 1e-6)))


def strap(length, width, layer="metal1"):
    """A strap from x = 0 to 1 + length + 1 um, the pin on its first um."""
    return [(layer, 0, 0, length + 2, width)], [(layer, 0, 0, 1, width)]


@pytest.mark.parametrize("width", [1.0, 2.0])
def test_strap_is_sheet_resistance_times_squares(tmp_path, width):
    boxes, pins = strap(200, width)
    f = figures(tmp_path, boxes, pins, [("g0", 201, width / 2)])
    expected = R_SHEET["metal1"] * 200 / width
    assert f["r_worst_ohm"] == pytest.approx(expected, rel=0.02)
    assert f["rise_max_mv"] == pytest.approx(expected * 2.8e-3, rel=0.02)
    assert f["rise_min_mv"] == f["rise_max_mv"]


def test_two_parallel_straps_halve_it(tmp_path):
    boxes = [("metal1", 0, 0, 1, 3), ("metal1", 1, 0, 201, 1), ("metal1", 1, 2, 201, 3),
             ("metal1", 201, 0, 203, 3)]
    pins = [("metal1", 0, 0, 1, 3)]
    f = figures(tmp_path, boxes, pins, [("g0", 202, 1.5)])
    assert f["r_worst_ohm"] == pytest.approx(R_SHEET["metal1"] * 200 / 2, rel=0.03)


def test_strap_fed_from_both_ends(tmp_path):
    boxes = [("metal1", 0, 0, 202, 1)]
    middle = [("g0", 101, 0.5)]
    one_end = figures(tmp_path, boxes, [("metal1", 0, 0, 1, 1)], middle)
    both_ends = figures(tmp_path, boxes, [("metal1", 0, 0, 1, 1), ("metal1", 201, 0, 202, 1)], middle)
    assert one_end["pins"] == 1 and both_ends["pins"] == 2
    assert one_end["r_worst_ohm"] == pytest.approx(R_SHEET["metal1"] * 100, rel=0.02)
    assert both_ends["r_worst_ohm"] == pytest.approx(R_SHEET["metal1"] * 50, rel=0.02)


def test_via_stack_adds_its_cuts(tmp_path):
    boxes, pins = strap(200, 2, "metal5")
    x, y = 201.0, 1.0
    for metal, half in (("metal1", 0.2), ("metal2", 0.2), ("metal3", 0.3), ("metal4", 0.6)):
        boxes.append((metal, x - half, y - half, x + half, y + half))
    for via, half in (("via1", 0.075), ("via2", 0.1), ("via3", 0.1), ("via4", 0.4)):
        boxes.append((via, x - half, y - half, x + half, y + half))
    f = figures(tmp_path, boxes, pins, [("g0", x, y)])
    expected = R_SHEET["metal5"] * 200 / 2 + sum(R_VIA.values())
    assert f["r_worst_ohm"] == pytest.approx(expected, rel=0.02)

    # a second via1 cut beside the first halves via1's share
    boxes += [("metal1", x - 0.2, y - 0.6, x + 0.2, y), ("metal2", x - 0.2, y - 0.6, x + 0.2, y),
              ("via1", x - 0.075, y - 0.475, x + 0.075, y - 0.325)]
    f = figures(tmp_path, boxes, pins, [("g0", x, y)])
    assert f["r_worst_ohm"] == pytest.approx(expected - R_VIA["via1"] / 2, rel=0.03)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_and_least_unit_in_either_order(tmp_path, order):
    boxes, pins = strap(200, 1)
    near, far = ("g1", 101, 0.5), ("g1", 201, 0.5)
    points = [(near, far)[i] for i in order]
    f = figures(tmp_path, boxes, pins, points)
    # 0.125 ohm/um: the first 100 um carry both currents, the next 100 um the far one's
    step = 0.125 * 100 * 2.8e-3
    assert f["rise_max_mv"] == pytest.approx(3 * step, rel=0.02)
    assert f["rise_min_mv"] == pytest.approx(2 * step, rel=0.02)
    assert f["worst_x_um"] == 201 and f["least_x_um"] == 101
    assert f["worst_unit"] == 1 + order.index(1)
    assert f["unit_%d_rise_mv" % (1 + order.index(0))] == f["rise_min_mv"]
    assert f["r_worst_ohm"] == pytest.approx(0.125 * 200, rel=0.02)


def _refused(tmp_path, gds, sources, words):
    with pytest.raises(ir_drop.IrDropError) as error:
        ir_drop.solve(gds, ir_drop.read_sources(sources))
    for word in words:
        assert word in str(error.value)
    assert ir_drop.main([gds, sources]) == 1


def test_missing_or_garbage_gds_is_refused(tmp_path):
    sources = write_sources(tmp_path / "s.sources", [("g0", 1, 1)])
    _refused(tmp_path, str(tmp_path / "none.gds"), sources, ["missing GDS"])
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    _refused(tmp_path, str(garbage), sources, ["unreadable GDS"])


def test_no_pin_is_refused(tmp_path):
    boxes, pins = strap(20, 1)
    sources = write_sources(tmp_path / "s.sources", [("g0", 21, 0.5)])
    gds = write_gds(tmp_path / "vdd.gds", boxes, pins, label="vdd")
    _refused(tmp_path, gds, sources, ["no vss pin"])
    gds = write_gds(tmp_path / "bare.gds", boxes[:0], pins)
    _refused(tmp_path, gds, sources, ["no metal1 under it"])


def test_source_off_the_metal_is_refused(tmp_path):
    boxes, pins = strap(20, 1)
    gds = write_gds(tmp_path / "strap.gds", boxes, pins)
    sources = write_sources(tmp_path / "s.sources", [("g0", 21, 0.5), ("g1", 10, 5)])
    _refused(tmp_path, gds, sources, ["unit 2", "not on metal1"])


def test_net_in_pieces_is_refused(tmp_path):
    boxes, pins = strap(20, 1)
    boxes.append(("metal1", 0, 3, 22, 4))
    gds = write_gds(tmp_path / "pieces.gds", boxes, pins)
    sources = write_sources(tmp_path / "s.sources", [("g0", 21, 0.5), ("g1", 21, 3.5)])
    _refused(tmp_path, gds, sources, ["unit 2", "pieces"])


GARBLED_SOURCES = {
    "empty": "",
    "comment_only": "# group x_um y_um\n",
    "two_words": "# group x_um y_um\ng5 1.0\n",
    "four_words": "# group x_um y_um\ng5 1.0 2.0 3.0\n",
    "not_a_number": "# group x_um y_um\ng5 one 2.0\n",
    "nan": "# group x_um y_um\ng5 nan 2.0\n",
}


@pytest.mark.parametrize("garble", sorted(GARBLED_SOURCES))
def test_garbled_sources_are_refused(tmp_path, garble):
    boxes, pins = strap(20, 1)
    gds = write_gds(tmp_path / "strap.gds", boxes, pins)
    path = tmp_path / "s.sources"
    path.write_text(GARBLED_SOURCES[garble])
    with pytest.raises(ir_drop.IrDropError):
        ir_drop.read_sources(str(path))
    assert ir_drop.main([gds, str(path)]) == 1


def test_missing_sources_are_refused(tmp_path, capsys):
    boxes, pins = strap(20, 1)
    gds = write_gds(tmp_path / "strap.gds", boxes, pins)
    assert ir_drop.main([gds, str(tmp_path / "none.sources")]) == 1
    assert "missing sources" in capsys.readouterr().err


def test_command_prints_name_number_lines(tmp_path, capsys):
    boxes, pins = strap(200, 1)
    gds = write_gds(tmp_path / "strap.gds", boxes, pins)
    sources = write_sources(tmp_path / "s.sources", [("g0", 201, 0.5)])
    assert ir_drop.main([gds, sources, "--unit-ua", "2.0"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "units = 1" in lines and "unit_ua = 2" in lines
    assert all(len(line.split(" = ")) == 2 for line in lines)
    f = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert f["rise_max_mv"] == pytest.approx(0.125 * 200 * 2.0e-3, rel=0.02)
    assert f["unit_1_rise_mv"] == f["rise_max_mv"]


# strap width (um), unit points along a 200 um strap, the bounds broken; one unit at the far end of a
# 1 um strap sits 0.07 mV up
BOUND_CASES = {
    "one_unit_within": (1.0, [201], []),
    "one_unit_too_high": (0.5, [201], ["worst unit"]),
    "two_units_within": (2.0, [101, 201], []),
    "two_units_spread": (1.0, [101, 201], ["worst unit", "spread"]),
}


@pytest.mark.parametrize("case", sorted(BOUND_CASES))
def test_check_names_each_bound_broken(tmp_path, case):
    width, xs, broken = BOUND_CASES[case]
    boxes, pins = strap(200, width)
    gds = write_gds(tmp_path / "strap.gds", boxes, pins)
    sources = write_sources(tmp_path / "s.sources", [("g0", x, width / 2) for x in xs])
    failures = ir_drop.check(ir_drop.solve(gds, ir_drop.read_sources(sources), 2.8e-6))
    assert len(failures) == len(broken)
    for failure, word in zip(failures, broken):
        assert word in failure


def test_check_refuses_another_unit_current(tmp_path):
    boxes, pins = strap(200, 1)
    gds = write_gds(tmp_path / "strap.gds", boxes, pins)
    sources = write_sources(tmp_path / "s.sources", [("g0", 201, 0.5)])
    with pytest.raises(ir_drop.IrDropError):
        ir_drop.check(ir_drop.solve(gds, ir_drop.read_sources(sources), 2.0e-6))


def test_built_array_meets_its_bounds():
    result = ir_drop.solve(BUILT_GDS, ir_drop.read_sources(BUILT_SOURCES), 2.8e-6)
    assert len(result.units) == 67
    assert result.rises.min() > 0
    assert ir_drop.check(result) == []


def strapless_copy(path):
    """Deliberate test bug (a planted fault): a copy of the built GDS without the metal4 vss straps over
    the columns, but for the one that joins the pin's strap, and the number of straps removed."""
    layout = db.Layout()
    layout.read(BUILT_GDS)
    top = layout.top_cell()
    metal4 = layout.find_layer(71, 20)
    shapes = top.shapes(metal4)
    boxes = [shape.box for shape in shapes.each() if shape.is_box()]
    assert len(boxes) == shapes.size()
    pin = next(iter(top.shapes(layout.find_layer(71, 16)).each())).box

    # the straps run between the buses, the metal4 boxes as wide as the mesh
    mesh = db.Region(shapes).bbox()
    buses = sorted((box for box in boxes if box.width() > 0.9 * mesh.width()), key=lambda box: box.bottom)
    band = db.Box(mesh.left, buses[0].top, mesh.right, buses[-1].bottom)
    pin_strap = next(box for box in boxes if box.contains(pin.center()))
    pin_column = db.Region(db.Box(pin_strap.left, band.bottom, pin_strap.right, band.top))
    pieces = (db.Region(shapes) & db.Region(band)).merged()
    straps = pieces.not_interacting(pin_column)
    kept = db.Region(shapes) - straps
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(path))
    return str(path), straps.count(), pieces.count()


def test_array_without_its_straps_breaks_the_bounds(tmp_path):
    gds, removed, pieces = strapless_copy(tmp_path / "strapless.gds")
    assert removed == pieces - 1 and removed > 0
    result = ir_drop.solve(gds, ir_drop.read_sources(BUILT_SOURCES), 2.8e-6)
    assert ir_drop.check(result) != []
