"""tg.taps on the built array against the placement table, on copies of it with planted faults, and on
refused inputs."""

import importlib.util
import os

import klayout.db as db
import pytest

from tg import placement, taps

ROOT = os.path.dirname(os.path.dirname(__file__))
BUILT_GDS = os.path.join(ROOT, "build", "layout", "tg_dac.gds")
TABLE = os.path.join(ROOT, "layout", "tg_dac_placement.txt")
METAL2 = (69, 20)
VIA2 = (69, 44)


@pytest.fixture(scope="module")
def built():
    return taps.read(BUILT_GDS)


def site_box(layout, drawing, site):
    px, py = drawing.pitch
    return db.Region(db.DBox(site.x, site.y, site.x + px, site.y + py).to_itype(layout.dbu))


def built_copy():
    layout = db.Layout()
    layout.read(BUILT_GDS)
    return layout, layout.top_cell()


def test_built_drawing_matches_the_table(built):
    table = placement.read(TABLE)
    assert (built.rows, built.cols) == (11, 11)
    assert taps.compare(built, table) == []
    for token in placement.TOKENS:
        assert sum(row.count(token) for row in built.groups()) == table.units(token)


def swapped_copy(path, drawing, first, second):
    """Deliberate test bug (a planted fault): a copy of the built GDS in which two units exchange their
    taps, the metal2 stubs and via2 cuts drawn in the top cell over each site."""
    layout, top = built_copy()
    boxes = [site_box(layout, drawing, site) for site in (first, second)]
    shift = boxes[1].bbox().p1 - boxes[0].bbox().p1
    for gds in (METAL2, VIA2):
        shapes = top.shapes(layout.find_layer(*gds))
        region = db.Region(shapes)
        pieces = [region & box for box in boxes]
        assert not pieces[0].is_empty() and not pieces[1].is_empty()
        rest = region - boxes[0] - boxes[1]
        shapes.clear()
        shapes.insert(rest)
        shapes.insert(pieces[0].moved(shift))
        shapes.insert(pieces[1].moved(-shift))
    layout.write(str(path))
    return str(path)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory, built):
    sites = [site for row in built.sites for site in row]
    first = next(site for site in sites if site.group == "g5")
    second = next(site for site in sites if site.group == "g1")
    path = swapped_copy(tmp_path_factory.mktemp("swapped") / "swapped.gds", built, first, second)
    return taps.read(path), first, second


def test_swapped_taps_are_caught(swapped):
    drawing, first, second = swapped
    mismatches = taps.compare(drawing, placement.read(TABLE))
    assert sorted(m.site.name for m in mismatches) == sorted([first.name, second.name])
    read = {m.site.name: m.site.group for m in mismatches}
    assert read[first.name] == "g1" and read[second.name] == "g5"
    assert all(m.site.name in str(m) for m in mismatches)


def test_layout_map_states_the_disagreement(built, swapped):
    spec = importlib.util.spec_from_file_location("render_png", os.path.join(ROOT, "layout", "render_png.py"))
    render_png = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(render_png)
    table = placement.read(TABLE)
    agreed = "GDS taps match %s at every site" % render_png.PLACEMENT
    assert render_png.disagreements(built, table) == ([], [agreed])
    drawing, first, second = swapped
    crossed, lines = render_png.disagreements(drawing, table)
    assert sorted(site.name for site in crossed) == sorted([first.name, second.name])
    assert "at 2 sites" in lines[0]
    assert any(line.startswith(first.name + ": GDS g1, table g5") for line in lines)
    assert any(line.startswith(second.name + ": GDS g5, table g1") for line in lines)


def test_command_compares_with_the_table(capsys):
    assert taps.main([BUILT_GDS, "--placement", TABLE]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "mismatches = 0"
    assert [line.split() for line in lines[:-1]] == placement.read(TABLE).grid


def refused(path, words):
    with pytest.raises(taps.TapError) as error:
        taps.read(str(path))
    for word in words:
        assert word in str(error.value)
    assert taps.main([str(path)]) == 1


def test_missing_or_garbage_gds_is_refused(tmp_path):
    refused(tmp_path / "none.gds", ["missing GDS"])
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    refused(garbage, ["unreadable GDS"])


def test_gds_without_units_is_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("tg_dac").shapes(layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "bare.gds"))
    refused(tmp_path / "bare.gds", ["no cell tg_dac_unit"])


def test_unit_with_one_switch_is_refused(tmp_path):
    # deliberate test bug (a planted fault): one switch taken out of the unit cell
    layout, _ = built_copy()
    unit = layout.cell(taps.UNIT_CELL)
    next(inst for inst in unit.each_inst() if inst.cell.name == taps.SWITCH_CELL).delete()
    layout.write(str(tmp_path / "one_switch.gds"))
    refused(tmp_path / "one_switch.gds", ["two instances of tg_dac_sw, not 1"])


def test_tap_on_no_track_is_refused(tmp_path, built):
    # deliberate test bug (a planted fault): the via2 cuts of one g3 site removed, so its taps float
    site = next(site for row in built.sites for site in row if site.group == "g3")
    layout, top = built_copy()
    shapes = top.shapes(layout.find_layer(*VIA2))
    kept = db.Region(shapes) - site_box(layout, built, site)
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(tmp_path / "no_via2.gds"))
    refused(tmp_path / "no_via2.gds", [site.name, "no known track", "no metal3"])


def test_tracks_cut_from_their_spines_are_refused(tmp_path, built):
    # deliberate test bug (a planted fault): every row track cut just right of the array
    px, py = built.pitch
    right = built.sites[0][-1].x + px
    slit = db.DBox(right + 0.2, built.sites[-1][0].y, right + 0.8, built.sites[0][0].y + py)
    layout, top = built_copy()
    shapes = top.shapes(layout.find_layer(70, 20))
    kept = db.Region(shapes) - db.Region(slit.to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(tmp_path / "cut.gds"))
    refused(tmp_path / "cut.gds", ["no known track", "no inverter drives"])


def test_tap_on_a_line_of_no_bit_is_refused(tmp_path):
    # deliberate test bug (a planted fault): pin g3 labelled vgn
    layout, top = built_copy()
    labels = top.shapes(layout.find_layer(69, 5))
    g3 = next(shape for shape in labels.each(db.Shapes.STexts) if shape.text_string == "g3")
    g3.text_string = "vgn"
    layout.write(str(tmp_path / "g3_as_vgn.gds"))
    refused(tmp_path / "g3_as_vgn.gds", ["inversions from vgn"])


def test_table_of_another_size_is_refused(built):
    rows = ["d d d d d", "d g5 g4 g3 d", "d g2 g0 g1 d", "d on g5 g4 d", "d d d d d"]
    table = placement.parse("\n".join(["pitch 9.4 13.0"] + rows))
    with pytest.raises(taps.TapError) as error:
        taps.compare(built, table)
    assert "11 x 11" in str(error.value) and "5 x 5" in str(error.value)
