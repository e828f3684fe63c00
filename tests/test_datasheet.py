"""doc/datasheet.py on a run tree built here with known values, on the made-up characterisation, long and
code-step cases of tests/cases/ (ds_*.txt), on a vss plate drawn here, and on missing or garbled inputs,
which must fail."""

import importlib.util
import os
import shutil
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "doc", "datasheet.py")

_spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)

SAMPLES = 3
EXTRACTED_CELLS = "* tg_dac, extracted by Magic\n.subckt tg_dac vdd vss vgn vgc tail g5 g4 g3 g2 g1 g0\n.ends\n"
CHAR_BENCHES = ("response", "thd_amplitude", "common_mode", "input_cm", "noise_density")
# rows whose value is not the corner's place in the list
ROW_VALUES = {"iref_powerdown": 2.5e-05}
# the code-step case: each step's settle time (us) and the band, 0.1 % of 50 mV
CODESTEP_SETTLE_US = {(31, 32): 0.08, (32, 31): 0.12, (62, 63): 0.06, (63, 0): 0.24, (0, 63): 0.18}
CODESTEP_BAND_V = 50e-6


def case(name):
    return os.path.join(CASES, name)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def corner_value(corners, corner):
    """Every row's value at a corner is its place in the corner list, counted from 1: tt gives 1."""
    return float(corners.index(corner) + 1)


def make_run(base):
    """A whole run's folder: values.csv for every row of the configuration and the files each figure reads."""
    corner_specs, specs = datasheet.load_config()
    corners = [c["name"] for c in corner_specs]
    lines = ["row,where,value,unit,netlist"]
    folders = set()
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        if spec.get("statistic"):
            where = "tt, %s of %d samples" % (spec["statistic"], SAMPLES)
            lines += ['%s,"%s",%g,%s,schematic' % (spec["name"], where, v, unit) for v in (-3.0, 3.0)]
            folders |= {(bench, "tt_sample_%d" % k) for k in range(1, SAMPLES + 1)}
        elif spec.get("samples"):
            for corner in spec.get("corners", ["tt"]):
                for k in range(1, SAMPLES + 1):
                    lines.append("%s,%s sample %d,%g,%s,schematic" % (spec["name"], corner, k, float(k), unit))
                    folders.add((bench, "%s_sample_%d" % (corner, k)))
        else:
            for corner in spec.get("corners", corners):
                value = ROW_VALUES.get(spec["name"], corner_value(corners, corner))
                lines.append("%s,%s,%g,%s,schematic" % (spec["name"], corner, value, unit))
                folders.add((bench, corner))
    spec_dir = os.path.join(base, "spec")
    write(os.path.join(spec_dir, "values.csv"), "\n".join(lines) + "\n")
    for bench, folder in folders:
        write(os.path.join(spec_dir, bench, folder, "cells.spice"), EXTRACTED_CELLS)

    codes = np.arange(64)
    for folder in corners + ["tt_sample_%d" % k for k in range(1, SAMPLES + 1)]:
        bow = 1 - 0.01 * (codes / 63) ** 2
        gain = 16 * (codes + 4) / 67 * bow
        write(os.path.join(spec_dir, "dnl", folder, "dnl_gain.txt"),
              "".join(" 1.0000000000e+04  %.10e \n" % g for g in gain))
        trim_lines = ["g_t%02d = %.10e" % (t, 8 * 10 ** (0.144 * (t - 8) / 20)) for t in range(16)]
        write(os.path.join(spec_dir, "trim", folder, "trim.log"), "\n".join(trim_lines) + "\n---- stderr ----\n")
        write(os.path.join(spec_dir, "trim", folder, "command.log"),
              "gain63_db = 24.150000\ngain63_untrimmed_db = 23.900000\ntrim_code = 9\n")
    for corner in corners:
        write(os.path.join(spec_dir, "noise", corner, "run.log"),
              "vin_uvrms = 13.8\nvout_uvrms = 200\nvn1k_nv = 60.1\nvn100k_nv = 13.2\n")
        write(os.path.join(spec_dir, "thd", corner, "post.log"),
              "thd_dbc = -47\nthd_t8_dbc = -49\nthd_t0_dbc = -47\nvout_t8_mvpp = 199.5\n")
        write(os.path.join(spec_dir, "ac", corner, "run.log"),
              "gain63_db = 24.15\nbw_mhz = 12.6\nvocm63_v = 0.92\nvocm0_v = 1.17\n")
        write(os.path.join(spec_dir, "model", corner, "model_gain.txt"), open(case("ds_model_gain.txt")).read())
    for corner in ("tt", "ff_hot"):
        write(os.path.join(spec_dir, "power", corner, "run.log"),
              "p63_mw = 0.78\ni63_ua = 433\nipd_ua = 0.03\niref_ua = 10.0\niref_pd_ua = 2.5E-05\n")
    for corner in datasheet.THREE_CORNERS:
        shutil.copy(case("ds_codestep.txt"), os.path.join(spec_dir, "codestep", corner, "codestep.txt"))
    for k in range(1, SAMPLES + 1):
        write(os.path.join(spec_dir, "dnl", "tt_sample_%d" % k, "run.log"),
              "gain63_db = 24\nvod_mv = 1\nvos_uv = %g\n" % (100.0 * k))
    return base


def make_char(base):
    for bench in CHAR_BENCHES:
        for corner in datasheet.THREE_CORNERS:
            dest = os.path.join(base, "spec", bench, corner, bench + ".txt")
            os.makedirs(os.path.dirname(dest), exist_ok=True)
            shutil.copy(case("ds_%s.txt" % bench), dest)
    return base


def make_long(base):
    for bench in ("thd_codes_low", "thd_codes_high"):
        dest = os.path.join(base, "spec", bench, "tt", "thd_codes.txt")
        os.makedirs(os.path.dirname(dest), exist_ok=True)
        shutil.copy(case("ds_%s.txt" % bench), dest)
    dest = os.path.join(base, "spec", "noise_codes", "tt", "noise_codes.txt")
    os.makedirs(os.path.dirname(dest), exist_ok=True)
    shutil.copy(case("ds_noise_codes.txt"), dest)
    return base


def make_plate(base):
    """A metal1 plate over the committed placement with the vss pin at its lower left corner, and a source
    point at the same place in every unit site, as make layout writes them: (GDS, sources file)."""
    table = datasheet.placement.read(datasheet.PLACEMENT_TABLE)
    px, py = table.pitch
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(68, 20)).insert(db.DBox(0, -2, table.cols * px, table.rows * py))
    top.shapes(layout.layer(68, 16)).insert(db.DBox(0, -2, 1, -1))
    top.shapes(layout.layer(68, 5)).insert(db.DText("vss", 0.5, -1.5))
    os.makedirs(base, exist_ok=True)
    gds = os.path.join(base, "plate.gds")
    layout.write(gds)
    points = ["%s %.3f %.3f\n" % (token, c * px + 7.95, (table.rows - 1 - r) * py + 3.0)
              for r, row in enumerate(table.grid) for c, token in enumerate(row) if token != "d"]
    sources = os.path.join(base, "plate.sources")
    write(sources, "# group x_um y_um\n" + "".join(points))
    return gds, sources


@pytest.fixture
def tree(tmp_path):
    yield_file = str(tmp_path / "yield.txt")
    shutil.copy(case("ds_model_yield.txt"), yield_file)
    gds, sources = make_plate(str(tmp_path / "layout"))
    return dict(run=make_run(str(tmp_path / "run")), char=make_char(str(tmp_path / "char")),
                long=make_long(str(tmp_path / "long")), out=str(tmp_path / "out"), gds=gds, sources=sources,
                **{"yield": yield_file})


def argv(tree, *pending):
    args = ["--run", tree["run"], "--run-name", "run T1 (test tree)", "--char", tree["char"],
            "--char-name", "run T2 (test tree)", "--long", tree["long"], "--long-name", "run T3 (test tree)",
            "--yield", tree["yield"], "--yield-name", "run T4 (test tree)", "--out", tree["out"],
            "--gds", tree["gds"], "--sources", tree["sources"]]
    for p in pending:
        args += ["--pending", p]
    return args


def inputs(tree):
    return datasheet.Inputs(tree["run"], "run T1", tree["char"], "run T2", tree["long"], "run T3",
                            tree["yield"], "run T4", gds=tree["gds"], sources=tree["sources"])


def table_row(text, name):
    """The cells of the generated table row ``name``."""
    lines = text.splitlines()
    start = lines.index("   * - ``%s``" % name)
    cells = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def run_script(args):
    return subprocess.run([sys.executable, SCRIPT] + args, capture_output=True, text=True, cwd=ROOT)


def written(out):
    return sorted(os.listdir(out)) if os.path.isdir(out) else []


# the whole script
def test_every_figure_and_the_tables_are_written(tree):
    proc = run_script(argv(tree))
    assert proc.returncode == 0, proc.stderr
    names = [name for name, _ in datasheet.FIGURES]
    assert written(tree["out"]) == sorted(names + ["datasheet_tables.rst"])
    for name in names:
        path = os.path.join(tree["out"], name)
        assert os.path.getsize(path) < datasheet.MAX_PNG_BYTES, name
        with Image.open(path) as image:
            assert image.size == (800, 500), name
    with open(os.path.join(tree["out"], "datasheet_tables.rst")) as f:
        text = f.read()
    first = text.splitlines()[0]
    assert "make datasheet" in first and "doc/datasheet.py" in first and "--run-name" in first
    assert ".. |run| replace:: run T1 (test tree)" in text
    assert "Every input of this edition was supplied." in text
    assert "     - 9, 3 at each of tt, ss_cold, ff_hot\n" in text          # model_yield
    # the made-up long record: code 5 at -38.5 dBc is the worst and the only one over -40 dBc
    assert "worst -38.5 dBc at code 5; above -40 dBc (the limit at code 63) at codes 5" in text
    # the made-up noise record: 13.8*(67/(code + 4))**0.25 uVrms, above 20 uVrms up to code 9
    assert "the most at code 0; above 20 uVrms (the limit at code 63) at codes 0, 3, 6, 9" in text
    # the made-up yield record: both modes at tt and ss_cold
    assert "model yield on trimmed gain, DNL and trim step, 1000 dies, lin mode" in text
    assert ("99.200 % (gain 99.200 %, DNL 100.000 %, trim step 100.000 %); trimmed gain sigma 0.060 dB; "
            "drawn: sigma_u 0.89 %, trim leg 0.57 %, reference 1.77 %, load segment 2.45 %, pair offset "
            "0.32 mV, n 0.0013 %, g_d 0.19 %") in " ".join(text.split())
    # rows of the power and codestep benches: min, typ (tt), max over the corners, unit, limit, netlist, run
    assert table_row(text, "iref_powerdown")[2:] == ["2.5e-05", "\\-", "2.5e-05", "uA", "<= 1 (ff_hot)",
                                                     "extracted", "run T1"]
    assert table_row(text, "codestep_settle")[2:] == ["1", "1", "5", "us", "<= 0.5", "extracted", "run T1"]
    assert table_row(text, "codestep_glitch")[2:] == ["1", "1", "5", "\\ ", "<= 3, stretch", "extracted",
                                                      "run T1"]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1] + [lines[1].replace("dies:", "dies")] + lines[2:], "garbled line"),
    (lambda lines: lines[:1] + [lines[1].replace("1000 dies", "999 dies")] + lines[2:], "different numbers"),
    (lambda lines: lines[:1] + lines[2:], "lacks a mode"),
    (lambda lines: lines[:1] + [lines[0]] + lines[1:], "twice"),
    (lambda lines: [], "no yield lines"),
])
def test_a_garbled_yield_record_fails(tree, edit, message):
    with open(tree["yield"]) as f:
        lines = f.read().splitlines()
    with open(tree["yield"], "w") as f:
        f.write("\n".join(edit(lines)) + "\n")
    proc = run_script(argv(tree))
    assert proc.returncode == 1
    assert message in proc.stderr
    assert written(tree["out"]) == []


def test_pending_inputs_are_named_and_not_read(tree):
    shutil.rmtree(tree["char"])
    shutil.rmtree(tree["long"])
    shutil.rmtree(os.path.join(tree["run"], "spec", "model"))
    values = os.path.join(tree["run"], "spec", "values.csv")
    with open(values) as f:
        kept = [line for line in f if not line.startswith(("model_agreement", "inl,", "model_yield"))]
    with open(values, "w") as f:
        f.writelines(kept)
    os.remove(tree["yield"])
    proc = run_script(argv(tree, "model", "char", "long", "yield"))
    assert proc.returncode == 0, proc.stderr
    with open(os.path.join(tree["out"], "datasheet_tables.rst")) as f:
        text = f.read()
    assert "This edition was generated without:" in text
    assert "the model bench (rows ``model_agreement``, ``inl``, ``model_yield``" in text
    assert "the characterisation run" in text and "the long run" in text
    assert "the record of the model's yield" in text
    assert text.count("not run yet") >= 6      # three model rows, three long records


@pytest.mark.parametrize("remove, message", [
    (("run", "spec", "model", "ss_cold", "model_gain.txt"), "model_gain.txt"),
    (("char", "spec", "response", "ff_hot", "response.txt"), "response.txt"),
    (("long", "spec", "thd_codes_high", "tt", "thd_codes.txt"), "codes"),
    (("run", "spec", "dnl", "tt_sample_2"), "samples [1, 3] are not 1 .. 2"),
    (("run", "spec", "power", "ff_hot"), "for row powerdown_current"),
    (("yield",), "yield.txt"),
    (("run", "spec", "codestep", "ss_cold", "codestep.txt"), "codestep/ss_cold/codestep.txt"),
    (("gds",), "missing GDS"),
    (("sources",), "missing sources file"),
])
def test_a_missing_input_fails_and_writes_nothing(tree, remove, message):
    path = os.path.join(tree[remove[0]], *remove[1:])
    shutil.rmtree(path) if os.path.isdir(path) else os.remove(path)
    proc = run_script(argv(tree))
    assert proc.returncode == 1
    assert message in proc.stderr
    assert proc.stdout == ""
    assert written(tree["out"]) == []


@pytest.mark.parametrize("path, line, message", [
    (("char", "spec", "noise_density", "tt", "noise_density.txt"), "2e6 nan\n", "noise_density.txt line 9"),
    (("run", "spec", "codestep", "ff_hot", "codestep.txt"), "1.4e-05 0.05 1.4e-05\n", "codestep.txt line 149"),
])
def test_a_garbled_input_fails(tree, path, line, message):
    with open(os.path.join(tree[path[0]], *path[1:]), "a") as f:
        f.write(line)
    proc = run_script(argv(tree))
    assert proc.returncode == 1
    assert message in proc.stderr
    assert written(tree["out"]) == []


def test_a_row_missing_from_values_csv_fails(tree):
    values = os.path.join(tree["run"], "spec", "values.csv")
    with open(values) as f:
        kept = [line for line in f if not line.startswith("bandwidth,")]
    with open(values, "w") as f:
        f.writelines(kept)
    proc = run_script(argv(tree))
    assert proc.returncode == 1
    assert "no value of row bandwidth" in proc.stderr


def test_a_run_without_a_name_fails(tree):
    args = argv(tree)
    args[args.index("--char-name") + 1] = " "
    proc = run_script(args)
    assert proc.returncode == 1
    assert "the char run has no name" in proc.stderr


# the tables
def test_characteristics_min_typ_max_over_corners_and_samples(tree):
    inp = inputs(tree)
    corner_rows, sample_rows, stat_rows, absent = datasheet.characteristics(inp)
    by_name = {e["spec"]["name"]: e for e in corner_rows + sample_rows + stat_rows}
    assert absent == []
    gain_range = by_name["gain_range"]
    # tt 1, ss_cold 2, ff_hot 3, ss_hot_low 4, ff_hot_low 5, in both orders of the file
    assert (gain_range["values"].min(), gain_range["typ"], gain_range["values"].max()) == (1, 1, 5)
    assert gain_range["source"] == "extracted"
    assert by_name["powerdown_current"]["typ"] is None         # judged at ff_hot alone
    assert by_name["model_agreement"]["source"] == "model"
    dnl = by_name["dnl_mismatch"]["values"]
    assert (dnl.min(), dnl.mean(), np.std(dnl, ddof=1)) == (1, 2, 1)
    assert sorted(by_name["offset_mismatch"]["values"]) == [-3, 3]


def test_schematic_array_is_labelled_schematic(tree):
    for folder in ("tt", "ss_cold", "ff_hot", "ss_hot_low", "ff_hot_low"):
        write(os.path.join(tree["run"], "spec", "ac", folder, "cells.spice"),
              ".subckt tg_dac vdd vss vgn vgc tail g5 g4 g3 g2 g1 g0\n.ends\n")
    inp = inputs(tree)
    by_name = {e["spec"]["name"]: e for e in datasheet.characteristics(inp)[0]}
    assert by_name["bandwidth"]["source"] == "schematic"
    assert by_name["dnl"]["source"] == "extracted"


def test_power_figure_needs_the_iref_current(tree):
    path = os.path.join(tree["run"], "spec", "power", "tt", "run.log")
    with open(path) as f:
        kept = [line for line in f if not line.startswith("iref_pd_ua")]
    write(path, "".join(kept))
    with pytest.raises(datasheet.DatasheetError, match="no line for iref_pd_ua"):
        datasheet.figure_power(inputs(tree), os.path.join(tree["run"], "power.png"))


def test_limit_text():
    assert datasheet.limit_text({"min": 23.6, "max": 24.4}) == "23.6 to 24.4"
    assert datasheet.limit_text({"max": 0.5}) == "<= 0.5"
    assert datasheet.limit_text({"min": 22}) == ">= 22"
    assert datasheet.limit_text({"max": 1, "stretch": True, "corners": ["ff_hot"]}) == "<= 1 (ff_hot), stretch"
    assert datasheet.limit_text({"stretch": True}) == "reported, stretch"


def test_rst_escape_keeps_bars_out_of_substitutions():
    assert datasheet.rst_escape("largest |DNL| of g_t") == "largest \\|DNL\\| of g\\_t"


# readers
def test_read_columns_refuses_garbled_lines(tmp_path):
    path = tmp_path / "x.txt"
    for text, message in (("1 2\n3\n", "line 2: 1 columns"), ("1 2\n3 x\n", "not a number"),
                          ("1 inf\n", "NaN or infinite"), ("# only a comment\n", "0 rows")):
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.read_columns(str(path), 2)
    with pytest.raises(datasheet.DatasheetError, match="missing input file"):
        datasheet.read_columns(str(tmp_path / "none.txt"), 2)


def test_read_figures_refuses_missing_repeated_and_garbled(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("a = 1.5\nb = 2e-3\nnoise line\n")
    assert datasheet.read_figures(str(path), ["b", "a"]) == {"a": 1.5, "b": 2e-3}
    for text, message in (("a = 1\n", "no line for b"), ("a = 1\nb = 2\na = 1\n", "a printed a second time"),
                          ("a = 1\nb = nan\n", "b is not finite"), ("a = 1\nb = 2x\n", "not a number")):
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.read_figures(str(path), ["a", "b"])


def test_values_csv_header_and_where(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\ndnl,tt,0.06,LSB,schematic\n'
                    'dnl_mismatch,tt sample 12,0.1,LSB,schematic\n'
                    'offset_mismatch,"tt, 3sigma of 30 samples",-2338.4,uV,schematic\n')
    rows = datasheet.read_values_csv(str(path))
    assert [(r["kind"], r["corner"], r["sample"]) for r in rows] == [
        ("corner", "tt", None), ("sample", "tt", 12), ("statistic", "tt", None)]
    path.write_text("row,value\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values_csv(str(path))
    path.write_text("row,where,value,unit,netlist\ndnl,tt,?,LSB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values_csv(str(path))


def test_values_csv_row_at_values(tmp_path):
    # a row with at = {...} names its corner and values; the run folder carries them as a suffix
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'iref_powerdown,ff_hot ptat_dsup=-0.05,0.00086,uA,schematic\n'
                    'iref_powerdown,ff_hot ptat_dsup=0.05,0.00094,uA,schematic\n')
    rows = datasheet.read_values_csv(str(path))
    assert [(r["kind"], r["corner"], r["at"]) for r in rows] == [
        ("corner", "ff_hot", "_ptat_dsup_-0.05"), ("corner", "ff_hot", "_ptat_dsup_0.05")]
    path.write_text('row,where,value,unit,netlist\niref_powerdown,ff_hot ptat_dsup,0.1,uA,schematic\n')
    with pytest.raises(datasheet.DatasheetError, match="where"):
        datasheet.read_values_csv(str(path))


# measures
def test_input_cm_range_known_answer():
    d = datasheet.read_columns(case("ds_input_cm.txt"), 2)
    low, high, low_end, high_end = datasheet.vicm_range(d)
    # the case: 0.02 dB per 50 mV about 0.9 V, then 2.0 dB per 50 mV under 0.75 V and 1.5 over 1.05 V
    assert low == pytest.approx(0.75 - 0.05 * 0.04 / 2.02)
    assert high == pytest.approx(1.05 + 0.05 * 0.04 / 1.52)
    assert not low_end and not high_end
    # the same in the other order
    assert datasheet.vicm_range(d[::-1])[:2] == pytest.approx((low, high))


def test_input_cm_range_to_the_end_of_the_sweep_and_without_the_centre():
    d = np.array([[0.8, 24.0], [0.9, 24.0], [1.0, 23.5]])
    low, high, low_end, high_end = datasheet.vicm_range(d)
    assert (low, low_end, high_end) == (0.8, True, False)
    assert high == pytest.approx(0.9 + 0.1 * 0.1 / 0.5)
    with pytest.raises(datasheet.DatasheetError, match="0.90 V"):
        datasheet.vicm_range(np.array([[0.8, 24.0], [1.0, 24.0]]))


def test_thd_halves_make_one_record_and_a_gap_fails(tree):
    inp = inputs(tree)
    d = datasheet.long_thd_codes(inp)
    assert d[:, 0].tolist() == list(range(64))
    assert d[5, 1] == -38.5
    # a half written twice repeats codes
    shutil.copytree(os.path.join(tree["long"], "spec", "thd_codes_low"),
                    os.path.join(tree["long"], "spec", "thd_codes_low2"))
    with pytest.raises(datasheet.DatasheetError, match="not 0 .. 63 once each"):
        datasheet.long_thd_codes(inp)


def test_gain_reader_needs_64_positive_codes(tree):
    inp = inputs(tree)
    path = os.path.join(tree["run"], "spec", "dnl", "tt", "dnl_gain.txt")
    folder = inp.run_folder("dnl", "tt")
    assert len(inp.dnl_gain(folder)) == 64
    with open(path) as f:
        lines = f.readlines()
    write(path, "".join(lines[:-1]))
    with pytest.raises(datasheet.DatasheetError, match="63 codes"):
        inp.dnl_gain(folder)
    write(path, "".join(lines[:-1]) + " 1.0e+04 -1.0e+00\n")
    with pytest.raises(datasheet.DatasheetError, match="not positive"):
        inp.dnl_gain(folder)


def test_model_reader_needs_codes_in_order(tree):
    inp = inputs(tree)
    assert inp.model_gain("tt")[63] == pytest.approx(16.0 * 0.99)
    path = os.path.join(tree["run"], "spec", "model", "tt", "model_gain.txt")
    with open(path) as f:
        lines = f.readlines()
    lines[5], lines[6] = lines[6], lines[5]
    write(path, "".join(lines))
    with pytest.raises(datasheet.DatasheetError, match="0 .. 63 in order"):
        inp.model_gain("tt")


def test_code_steps_known_settling(tmp_path):
    steps, band = datasheet.codestep_steps(case("ds_codestep.txt"))
    assert band == pytest.approx(CODESTEP_BAND_V, rel=1e-9)
    assert [(before, after) for before, after, *_ in steps] == list(CODESTEP_SETTLE_US)
    for before, after, dt, error, settle in steps:
        assert 1e6 * settle == pytest.approx(CODESTEP_SETTLE_US[(before, after)], abs=1e-9)
        assert dt[0] == 0 and dt[-1] == pytest.approx(2e-6)
        assert error[-1] == 0
        # at the edge the output still holds the code before: 50 mV*(before - after)/67 from the final value
        assert error[0] == pytest.approx(50e-3 * (before - after) / 67, rel=1e-9)
    # the bench's own post-processing reads the same worst figure from the same file
    shutil.copy(case("ds_codestep.txt"), tmp_path / "codestep.txt")
    worst = dict(datasheet.post.post_codestep(str(tmp_path)))["settle_us"]
    assert worst == pytest.approx(max(CODESTEP_SETTLE_US.values()), abs=1e-9)


def _codestep_lines():
    with open(case("ds_codestep.txt")) as f:
        return f.read().splitlines()


def _cut_after(lines, time):
    return [line for line in lines if line.startswith("#") or float(line.split()[0]) <= time]


def _set_column(lines, number, column, word):
    words = lines[number].split()
    words[column] = word
    return lines[:number] + [" ".join(words)] + lines[number + 1:]


GARBLED_CODESTEPS = {
    "not_a_number": (lambda lines: _set_column(lines, 20, 1, "0.05x"), "line 21: not a number"),
    "nan": (lambda lines: _set_column(lines, 20, 3, "nan"), "line 21: NaN or infinite"),
    "three_columns": (lambda lines: lines[:20] + [" ".join(lines[20].split()[:3])] + lines[21:], "3 columns"),
    "time_columns_differ": (lambda lines: _set_column(lines, 20, 2, "1.234e-06"), "time columns differ"),
    "time_out_of_order": (lambda lines: lines[:20] + [lines[21], lines[20]] + lines[22:], "does not rise"),
    "cut_short": (lambda lines: _cut_after(lines, 12e-6), "not inside the record"),
    "still_moving": (lambda lines: _set_column(lines, len(lines) - 2, 1, "0.0501"), "still moving"),
    "no_rows": (lambda lines: lines[:1], "0 rows"),
}


@pytest.mark.parametrize("garble", sorted(GARBLED_CODESTEPS))
def test_a_garbled_code_step_record_fails(tmp_path, garble):
    edit, message = GARBLED_CODESTEPS[garble]
    path = tmp_path / "codestep.txt"
    path.write_text("\n".join(edit(_codestep_lines())) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.codestep_steps(str(path))


def test_config_includes_resolve_beside_the_configuration(tmp_path):
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    (project / "signoff" / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n'
                                                     'temp = 27\n[[spec]]\nname = "a"\nfigure = "ac.a"\n')
    (project / "signoff" / "x.toml").write_text('include = "signoff/limits.toml"\n[[spec]]\nname = "b"\n'
                                                'figure = "ac.b"\nmax = 1\n')
    corners, specs = datasheet.load_config(str(project / "signoff" / "x.toml"))
    assert [c["name"] for c in corners] == ["tt"]
    assert [s["name"] for s in specs] == ["a", "b"]
    (project / "signoff" / "x.toml").write_text('include = "signoff/none.toml"\n')
    with pytest.raises(datasheet.DatasheetError, match="missing input file"):
        datasheet.load_config(str(project / "signoff" / "x.toml"))


def test_code_list_joins_runs_of_three_or_more():
    assert datasheet.code_list([0, 1, 2, 3, 7, 9, 10]) == "0 to 3, 7, 9, 10"
    assert datasheet.code_list([5]) == "5"
    assert datasheet.code_list([0, 3, 6, 9]) == "0, 3, 6, 9"
