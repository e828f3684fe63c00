"""Every PNG of doc/datasheet.rst and its generated tables (doc/datasheet_tables.rst), from a whole
`signoff run signoff/texel_gain.toml` (RUN), a characterisation run (CHAR), a long run (LONG), the
last two laid out as `signoff sim` lays out (DIR/spec/BENCH/CORNER/FILE), the record of the model's
yield that `make model-yield` writes (YIELD) and the array that `make layout` draws (GDS, SOURCES).

    python3 doc/datasheet.py --run RUN --run-name NAME --char CHAR --char-name NAME \\
        --long LONG --long-name NAME --yield YIELD --yield-name NAME
        [--gds GDS --sources SOURCES] [--pending model|char|long|yield ...] [--out doc] [--config TOML]

A missing or garbled input ends the script with a message on stderr and exit status 1, before any file
is written. --pending names an input that has not been run yet: its files are not read, and the figures
and tables that need it say so in their own text.
"""

import argparse
import csv
import io
import math
import os
import re
import shlex
import sys
import tomllib

import numpy as np
from PIL import Image

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402
from matplotlib.patches import FancyBboxPatch, Rectangle   # noqa: E402
from matplotlib.ticker import NullLocator                  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from tg import characterise, ir_drop, measure, placement, post    # noqa: E402
from tg.post import PostError                                     # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "texel_gain.toml")
PLACEMENT_TABLE = os.path.join(ROOT, "layout", "tg_dac_placement.txt")
GDS = os.path.join(ROOT, "build", "layout", "tg_dac.gds")
SOURCES = os.path.join(ROOT, "build", "layout", "tg_dac.sources")

THREE_CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red",
                  "ss_hot_low": "tab:orange", "ff_hot_low": "tab:green"}
MISMATCH_CORNER = "tt"
N_TRIM = 16
TRIM_DEFAULT = 8
PENDING_CHOICES = ("model", "char", "long", "yield")
# one line of `python3 -m tg.model_bench yield` (tg.model_bench.YIELD_FORMAT)
_NUM = r"([0-9.]+)"
YIELD_LINE = re.compile(r"^(\S+): (normal|lin) mode, ([0-9]+) dies: yield %s %%, gain %s %%, DNL %s %%, "
                        r"trim step %s %%, trimmed gain sigma %s dB; sigma_u %s %%, leg %s %%, "
                        r"reference %s %%, segment %s %%, V_os %s mV, n %s %%, g_d %s %%$"
                        % ((_NUM,) * 12))
YIELD_KEYS = ("yield", "gain", "dnl", "step", "trimmed_sigma", "sigma_u", "leg", "reference", "segment",
              "vos", "n", "gd")

# the input common-mode range is where the gain stays within this of its value at 0.9 V
VICM_NOMINAL_V = characterise.INPUT_CM_CENTRE_V
VICM_TOLERANCE_DB = characterise.INPUT_CM_TOLERANCE_DB

SUPPLY_STYLES = (":", "-", "--")

FIG_SIZE = (8.0, 5.0)       # 800 x 500 px at FIG_DPI
FIG_DPI = 100
MAX_PNG_BYTES = 100_000
PNG_COLOURS = 96

GROUP_COLOURS = {"g5": "#1f77b4", "g4": "#ff7f0e", "g3": "#2ca02c", "g2": "#d62728",
                 "g1": "#9467bd", "g0": "#000000", "on": "#8c564b", "d": "#dddddd"}


class DatasheetError(Exception):
    """An input that is missing or can't be read."""


# readers
def _need_file(path):
    if not os.path.isfile(path):
        raise DatasheetError("missing input file %s" % path)


def read_columns(path, ncols, min_rows=1):
    """Whitespace-separated numeric columns, one row a line, `#` lines and blank lines skipped."""
    _need_file(path)
    rows = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != ncols:
                raise DatasheetError("%s line %d: %d columns, expected %d"
                                     % (path, number, len(words), ncols))
            try:
                values = [float(w) for w in words]
            except ValueError:
                raise DatasheetError("%s line %d: not a number in %r" % (path, number, line.strip()))
            if not all(math.isfinite(v) for v in values):
                raise DatasheetError("%s line %d: NaN or infinite value" % (path, number))
            rows.append(values)
    if len(rows) < min_rows:
        raise DatasheetError("%s: %d rows, at least %d needed" % (path, len(rows), min_rows))
    return np.array(rows)


_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """The values of `names` from lines `name = number` in a log; each must appear exactly once."""
    _need_file(path)
    wanted = set(names)
    found = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            m = _FIGURE_LINE.match(line)
            if not m or m.group(1) not in wanted:
                continue
            key = m.group(1)
            if key in found:
                raise DatasheetError("%s line %d: %s printed a second time" % (path, number, key))
            try:
                value = float(m.group(2))
            except ValueError:
                raise DatasheetError("%s line %d: %s = %r is not a number" % (path, number, key, m.group(2)))
            if not math.isfinite(value):
                raise DatasheetError("%s line %d: %s is not finite" % (path, number, key))
            found[key] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise DatasheetError("%s: no line for %s" % (path, ", ".join(missing)))
    return found


_WHERE_SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
_WHERE_AT = re.compile(r"^(\w+)((?: \w+=[-+\w.]+)+)$")      # a row's at values: "ff_hot ptat_dsup=-0.05"
_WHERE_STATISTIC = re.compile(r"^(\w+), (.+)$")


def read_values_csv(path):
    """Rows of spec/values.csv as dicts: row, where, kind (corner, sample or statistic), corner,
    sample, at (the run folder's suffix of a row's at values, or ""), value, unit, netlist."""
    _need_file(path)
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise DatasheetError("%s: first line is not the header row,where,value,unit,netlist" % path)
    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError("%s line %d: %d fields, expected 5" % (path, number, len(fields)))
        name, where, raw, unit, netlist = fields
        try:
            value = float(raw)
        except ValueError:
            raise DatasheetError("%s line %d: value %r is not a number" % (path, number, raw))
        if not math.isfinite(value):
            raise DatasheetError("%s line %d: value is not finite" % (path, number))
        m = _WHERE_SAMPLE.match(where)
        s = _WHERE_STATISTIC.match(where)
        a = _WHERE_AT.match(where)
        at = ""
        if a:
            kind, corner, sample = "corner", a.group(1), None
            at = "".join("_%s_%s" % tuple(pair.split("=")) for pair in a.group(2).split())
        elif m:
            kind, corner, sample = "sample", m.group(1), int(m.group(2))
        elif s:
            kind, corner, sample = "statistic", s.group(1), None
        elif re.fullmatch(r"\w+", where):
            kind, corner, sample = "corner", where, None
        else:
            raise DatasheetError("%s line %d: can't read where %r" % (path, number, where))
        rows.append(dict(row=name, where=where, kind=kind, corner=corner, sample=sample, at=at,
                         value=value, unit=unit, netlist=netlist))
    if not rows:
        raise DatasheetError("%s: no rows" % path)
    return rows


def load_config(path=CONFIG):
    """(corners, specs) of the configuration and the files it includes, in their order. Included paths
    are relative to the project that holds the configuration (the folder above signoff/)."""
    corners, specs = [], []
    project = os.path.dirname(os.path.dirname(os.path.abspath(path)))

    def load(p):
        _need_file(p)
        with open(p, "rb") as f:
            try:
                data = tomllib.load(f)
            except tomllib.TOMLDecodeError as e:
                raise DatasheetError("%s: %s" % (p, e))
        for inc in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            load(os.path.join(project, inc))
        corners.extend(data.get("corner", []))
        specs.extend(data.get("spec", []))

    load(path)
    return corners, specs


# the inputs
class Inputs:
    """Paths, run names and what is pending; readers that name the file they refuse."""

    def __init__(self, run, run_name, char, char_name, long, long_name, yield_file, yield_name, pending=(),
                 config=CONFIG, gds=GDS, sources=SOURCES):
        self.run, self.char, self.long, self.yield_file = run, char, long, yield_file
        self.names = {"run": run_name, "char": char_name, "long": long_name, "yield": yield_name}
        for key, name in self.names.items():
            if not name or not name.strip():
                raise DatasheetError("the %s run has no name: give its command, commit and date" % key)
        self.pending = set(pending)
        for p in self.pending:
            if p not in PENDING_CHOICES:
                raise DatasheetError("--pending %s: not one of %s" % (p, ", ".join(PENDING_CHOICES)))
        for label, folder in (("run", run), ("char", char), ("long", long)):
            if label != "run" and label in self.pending:
                continue
            if not os.path.isdir(folder):
                raise DatasheetError("missing %s folder %s" % (label, folder))
        for label, path in (("GDS", gds), ("sources file", sources)):
            if not os.path.isfile(path):
                raise DatasheetError("missing %s %s of the drawn array (make layout writes it)" % (label, path))
        self.gds, self.sources = gds, sources
        # the tables' inputs are read first, so that a bad one fails before any figure is drawn
        self.yield_records = model_yield(yield_file) if "yield" not in self.pending else None
        self.config = config
        self.corner_specs, self.specs = load_config(config)
        self.corners = [c["name"] for c in self.corner_specs]
        self.values = read_values_csv(os.path.join(run, "spec", "values.csv"))
        self.by_row = rows_by_name(self)

    def spec(self, row):
        """A row of the configuration, or DatasheetError."""
        for spec in self.specs:
            if spec["name"] == row:
                return spec
        raise DatasheetError("no row %s in %s" % (row, self.config))

    def limit(self, row, key):
        """The min or max of a row of the configuration, or DatasheetError."""
        spec = self.spec(row)
        if key not in spec:
            raise DatasheetError("row %s of %s has no %s" % (row, self.config, key))
        return float(spec[key])

    def short(self, key):
        """The run's name up to its first parenthesis: 'run D1' of 'run D1 (make check ...)'."""
        return self.names[key].split(" (")[0].strip()

    def run_file(self, bench, corner, name):
        return os.path.join(self.run, "spec", bench, corner, name)

    def char_file(self, bench, corner, name):
        return os.path.join(self.char, "spec", bench, corner, name)

    def long_file(self, bench, corner, name):
        return os.path.join(self.long, "spec", bench, corner, name)

    def samples(self, bench, corner=MISMATCH_CORNER):
        """Folders CORNER_sample_N of a bench in RUN, N = 1 .. count, or DatasheetError."""
        base = os.path.join(self.run, "spec", bench)
        if not os.path.isdir(base):
            raise DatasheetError("missing bench folder %s" % base)
        numbers = []
        for entry in os.listdir(base):
            m = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", entry)
            if m:
                numbers.append(int(m.group(1)))
        numbers.sort()
        if not numbers:
            raise DatasheetError("%s: no %s_sample_N folders" % (base, corner))
        if numbers != list(range(1, len(numbers) + 1)):
            raise DatasheetError("%s: samples %s are not 1 .. %d" % (base, numbers, len(numbers)))
        expected = self.sample_count(bench, corner)
        if expected is not None and expected != len(numbers):
            raise DatasheetError("%s: %d sample folders, values.csv has %d samples for this bench"
                                 % (base, len(numbers), expected))
        return [os.path.join(base, "%s_sample_%d" % (corner, n)) for n in numbers]

    def sample_count(self, bench, corner):
        """The most samples at corner that any row of this bench has in values.csv, or None."""
        rows = {s["name"] for s in self.specs if s["figure"].split(".")[0] == bench}
        counts = {}
        for v in self.values:
            if v["row"] in rows and v["kind"] == "sample" and v["corner"] == corner:
                counts[v["row"]] = counts.get(v["row"], 0) + 1
        return max(counts.values()) if counts else None

    def run_folder(self, bench, corner):
        return os.path.join(self.run, "spec", bench, corner)

    def dnl_gain(self, folder):
        """Gain (linear) of codes 0 .. 63 from the dnl bench's dnl_gain.txt in folder."""
        path = os.path.join(folder, "dnl_gain.txt")
        data = read_columns(path, 2)
        if len(data) != measure.N_CODES:
            raise DatasheetError("%s: %d codes, expected %d" % (path, len(data), measure.N_CODES))
        if np.any(data[:, 1] <= 0):
            raise DatasheetError("%s: a gain is not positive" % path)
        return data[:, 1]

    def model_gain(self, corner):
        path = os.path.join(self.run, "spec", "model", corner, "model_gain.txt")
        data = read_columns(path, 2)
        codes = data[:, 0]
        if len(data) != measure.N_CODES or not np.array_equal(codes, np.arange(measure.N_CODES)):
            raise DatasheetError("%s: codes must be 0 .. 63 in order" % path)
        if np.any(data[:, 1] <= 0):
            raise DatasheetError("%s: a gain is not positive" % path)
        return data[:, 1]

    def trim_gains(self, folder):
        """Gain at code 32 (linear) for trim codes 0 .. 15 from trim.log."""
        names = ["g_t%02d" % t for t in range(N_TRIM)]
        v = read_figures(os.path.join(folder, "trim.log"), names)
        g = np.array([v[n] for n in names])
        if np.any(g <= 0):
            raise DatasheetError("%s: a gain is not positive" % os.path.join(folder, "trim.log"))
        return g

    def char_table(self, bench, corner, ncols, min_rows=2):
        return read_columns(self.char_file(bench, corner, bench + ".txt"), ncols, min_rows)


# figures
def new_figure(ncols=1, nrows=1, **kw):
    fig, axes = plt.subplots(nrows, ncols, figsize=FIG_SIZE, dpi=FIG_DPI, **kw)
    return fig, axes


def finish(fig, path, source):
    """Footer naming the run and the netlist, then a small PNG."""
    fig.text(0.01, 0.01, source, fontsize=7, color="0.3", ha="left", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=FIG_DPI, format="png")
    plt.close(fig)
    # an adaptive palette of PNG_COLOURS keeps the file small
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=PNG_COLOURS).save(path, format="png", optimize=True)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise DatasheetError("%s is %d bytes, over %d" % (path, size, MAX_PNG_BYTES))
    return path


def style(ax, xlabel, ylabel, title=None):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    if title:
        ax.set_title(title, fontsize=10)
    ax.grid(True, color="0.9")
    ax.tick_params(labelsize=8)


def pending_note(ax, text):
    ax.text(0.5, 0.5, text, transform=ax.transAxes, ha="center", va="center", fontsize=9,
            color="0.35", wrap=True, bbox=dict(boxstyle="round", fc="0.96", ec="0.7"))


EXTRACTED = "transistors, tg_dac from its extracted layout, other blocks from their schematics"


def figure_block_diagram(inp, out):
    fig, ax = new_figure()
    ax.set_xlim(-3, 112)
    ax.set_ylim(0, 54)
    ax.axis("off")

    def box(x, y, text, colour="#eef3fb", w=16, h=10):
        ax.add_patch(FancyBboxPatch((x, y), w, h, boxstyle="round,pad=0.4", fc=colour, ec="0.25"))
        ax.text(x + w / 2, y + h / 2, text, ha="center", va="center", fontsize=8)

    def arrow(x0, y0, x1, y1, text=None, colour="0.2", ls="-", lw=1.1, where="above"):
        ax.annotate("", (x1, y1), (x0, y0),
                    arrowprops=dict(arrowstyle="-|>", color=colour, lw=lw, ls=ls, shrinkA=0, shrinkB=0))
        if text and where == "above":
            ax.text((x0 + x1) / 2, max(y0, y1) + 0.8, text, ha="center", va="bottom", fontsize=7.5, color=colour)
        elif text:
            ax.text(max(x0, x1) + 1.0, (y0 + y1) / 2, text, ha="left", va="center", fontsize=7.5, color=colour)

    # signal path
    box(20, 38, "tg_stage1\ndegenerated pair")
    box(50, 38, "tg_stage2\nweak-inversion\npair")
    box(80, 38, "tg_buffer\nsource followers\n(vbn, vbc)")
    ax.text(7, 43, "inp, inn\n50 ohm a side", ha="center", va="center", fontsize=8)
    arrow(13, 43, 19.5, 43)
    arrow(36.5, 45, 49.5, 45, "o1p, o1n")
    arrow(36.5, 40.5, 49.5, 40.5, "vcas", colour="0.45", ls="--", lw=0.8)
    arrow(66.5, 43, 79.5, 43, "o2p, o2n")
    arrow(96.5, 43, 111, 43, "outp, outn")
    ax.text(104, 41.5, "2 pF a side", ha="center", va="top", fontsize=7.5, color="0.2")

    # bias chain
    box(0, 10, "PTAT iref\n(chip bias)", "#f6f0e6", w=13)
    box(20, 10, "tg_bias\ncascoded mirror", w=14)
    box(37, 10, "tg_trim\nunary ratio", w=13)
    box(53, 10, "tg_dac\n67 unit sinks", w=13)
    arrow(13.5, 15, 19.5, 15, "iref")
    arrow(34.5, 15, 36.5, 15)
    ax.text(35.5, 21.5, "idac", ha="center", fontsize=7.5, color="0.2")
    arrow(50.5, 15, 52.5, 15)
    ax.text(51.5, 21.5, "vgn, vgc", ha="center", fontsize=7.5, color="0.2")
    arrow(27, 20.5, 27, 37.5, "vbn", where="right")
    arrow(59.5, 20.5, 59.5, 37.5, "tail = (code + 4) I_u", colour="tab:red", lw=1.5, where="right")

    # static inputs
    arrow(59.5, 3.5, 59.5, 9.5)
    ax.text(59.5, 2.5, "g5 .. g0", ha="center", va="top", fontsize=8)
    arrow(43.5, 3.5, 43.5, 9.5)
    ax.text(43.5, 2.5, "t3 .. t0, pd", ha="center", va="top", fontsize=8)
    arrow(27, 3.5, 27, 9.5)
    ax.text(27, 2.5, "pd", ha="center", va="top", fontsize=8)
    ax.text(80, 15, "vdd and vss reach every block;\npd high turns every sink off", fontsize=7.5,
            color="0.35", va="center")
    return finish(fig, out, "Block diagram of cells/texel_gain.spice, drawn from its instances and nets.")


def figure_gain(inp, out):
    fig, (ax, axd) = new_figure(2, gridspec_kw=dict(width_ratios=(3, 2)))
    codes = np.arange(measure.N_CODES)
    with_model = "model" not in inp.pending
    for corner in THREE_CORNERS:
        g = inp.dnl_gain(inp.run_folder("dnl", corner))
        c = CORNER_COLOURS[corner]
        ax.plot(codes, g, "o", ms=2.5, color=c, label="%s, transistors" % corner)
        if with_model:
            gm = inp.model_gain(corner)
            ax.plot(codes, gm, "-", lw=1.0, color=c, label="%s, model" % corner)
            axd.plot(codes, 20 * np.log10(gm / g), "-", color=c, label=corner)
    style(ax, "gain code", "gain at 10 kHz (V/V)", "gain against code, default trim")
    ax.legend(fontsize=7, ncol=1)
    style(axd, "gain code", "model - transistors (dB)", "model against transistors")
    if with_model:
        axd.legend(fontsize=7)
    else:
        pending_note(axd, "the model bench is not in\n%s" % inp.short("run"))
    source = "%s: dnl bench at tt, ss_cold, ff_hot (%s)" % (inp.names["run"], EXTRACTED)
    source += "; model bench (model)" if with_model else "; model bench not run yet"
    return finish(fig, out, source)


def figure_linearity(inp, out):
    fig, (ax, axi) = new_figure(2)
    codes = np.arange(measure.N_CODES)
    samples = inp.samples("dnl")
    for k, folder in enumerate(samples):
        g = inp.dnl_gain(folder)
        label = "%d mismatch samples, tt" % len(samples) if k == 0 else None
        ax.plot(codes[1:], measure.dnl_lsb(g), color="0.8", lw=0.6, label=label)
        axi.plot(codes, measure.inl_lsb(g), color="0.8", lw=0.6, label=label)
    for corner in THREE_CORNERS:
        g = inp.dnl_gain(inp.run_folder("dnl", corner))
        ax.plot(codes[1:], measure.dnl_lsb(g), "-", lw=1.1, color=CORNER_COLOURS[corner], label=corner)
        axi.plot(codes, measure.inl_lsb(g), "-", lw=1.1, color=CORNER_COLOURS[corner], label=corner)
    if "model" not in inp.pending:
        for corner in THREE_CORNERS:
            g = inp.model_gain(corner)
            label = "model" if corner == THREE_CORNERS[0] else None
            ax.plot(codes[1:], measure.dnl_lsb(g), "--", lw=0.9, color=CORNER_COLOURS[corner], label=label)
            axi.plot(codes, measure.inl_lsb(g), "--", lw=0.9, color=CORNER_COLOURS[corner], label=label)
    dnl_max = inp.limit("dnl", "max")
    ax.axhline(dnl_max, color="k", ls="--", lw=0.7)
    ax.axhline(-dnl_max, color="k", ls="--", lw=0.7)
    style(ax, "gain code", "DNL (LSB)", "DNL, limit %g LSB" % dnl_max)
    style(axi, "gain code", "INL against the best line (LSB)", "INL")
    ax.legend(fontsize=7)
    source = "%s: dnl bench, three corners and the mismatch run at tt (%s)" % (inp.names["run"], EXTRACTED)
    source += "; dashed: model bench (model)." if "model" not in inp.pending else "; model bench not run yet."
    return finish(fig, out, source)


def figure_trim_steps(inp, out):
    fig, (axg, ax) = new_figure(2)
    trims = np.arange(N_TRIM)
    samples = inp.samples("trim")
    for k, folder in enumerate(samples):
        g = 20 * np.log10(inp.trim_gains(folder))
        label = "%d mismatch samples, tt" % len(samples) if k == 0 else None
        axg.plot(trims, g - g[TRIM_DEFAULT], color="0.8", lw=0.6, label=label)
        ax.plot(trims[1:], np.diff(g), color="0.8", lw=0.6, label=label)
    for corner in inp.corners:
        g = 20 * np.log10(inp.trim_gains(inp.run_folder("trim", corner)))
        c = CORNER_COLOURS.get(corner, "k")
        axg.plot(trims, g - g[TRIM_DEFAULT], "o-", ms=2.5, lw=0.9, color=c, label=corner)
        ax.plot(trims[1:], np.diff(g), "o-", ms=2.5, lw=0.9, color=c, label=corner)
    step_max = inp.limit("trim_step", "max")
    ax.axhline(step_max, color="k", ls="--", lw=0.7)
    style(axg, "trim code", "gain at code 32 - gain at trim 8 (dB)", "trim range")
    style(ax, "trim code (step from the code below)", "trim step (dB)", "trim steps, limit %g dB" % step_max)
    axg.legend(fontsize=7)
    return finish(fig, out, "%s: trim bench at 1.8 V, 27 C on each corner's process, and its mismatch run "
                  "at tt (%s)." % (inp.names["run"], EXTRACTED))


def trim_figures(folder):
    return read_figures(os.path.join(folder, "command.log"),
                        ["gain63_db", "gain63_untrimmed_db", "trim_code"])


def figure_trim_mismatch(inp, out):
    fig, (ax, axc) = new_figure(2, gridspec_kw=dict(width_ratios=(3, 2)))
    rows = [trim_figures(f) for f in inp.samples("trim")]
    before = np.array([r["gain63_untrimmed_db"] for r in rows])
    after = np.array([r["gain63_db"] for r in rows])
    codes = np.array([r["trim_code"] for r in rows])
    order = np.argsort(before)
    x = np.arange(1, len(rows) + 1)
    low, high = inp.limit("gain63_trimmed", "min"), inp.limit("gain63_trimmed", "max")
    ax.axhspan(low, high, color="tab:green", alpha=0.08, label="%g to %g dB" % (low, high))
    ax.vlines(x, before[order], after[order], color="0.7", lw=0.8)
    ax.plot(x, before[order], "o", mfc="none", color="tab:gray", ms=4, label="default trim 8")
    ax.plot(x, after[order], "o", color="tab:blue", ms=4, label="after trim")
    style(ax, "sample, sorted by gain before trim", "gain at code 63 (dB)",
          "gain at code 63 over %d mismatch samples, tt" % len(rows))
    ax.legend(fontsize=7, loc="upper left")
    bins = np.arange(-0.5, N_TRIM, 1.0)
    axc.hist(codes, bins=bins, color="tab:blue", rwidth=0.8)
    style(axc, "trim code picked", "samples", "trim codes picked")
    axc.set_xticks(range(0, N_TRIM, 2))
    return finish(fig, out, "%s: trim bench, mismatch run at tt (%s)." % (inp.names["run"], EXTRACTED))


def figure_noise(inp, out):
    fig, (ax, axc) = new_figure(2)
    for corner in THREE_CORNERS:
        c = CORNER_COLOURS[corner]
        if "char" not in inp.pending:
            d = inp.char_table("noise_density", corner, 2)
            if np.any(d[:, 0] <= 0) or np.any(d[:, 1] <= 0):
                raise DatasheetError("%s: frequency and density must be positive"
                                     % inp.char_file("noise_density", corner, "noise_density.txt"))
            ax.loglog(d[:, 0], d[:, 1], "-", color=c, lw=1.0, label="%s (%s)" % (corner, inp.short("char")))
        v = read_figures(inp.run_file("noise", corner, "run.log"), ["vn1k_nv", "vn100k_nv"])
        ax.loglog([1e3, 1e5], [v["vn1k_nv"], v["vn100k_nv"]], "s", mfc="none", color=c, ms=5,
                  label="%s (%s)" % (corner, inp.short("run")))
    style(ax, "frequency (Hz)", "input noise density (nV/rtHz)", "input noise density, code 63")
    ax.legend(fontsize=7)
    if "char" in inp.pending:
        ax.text(0.03, 0.03, "density curves: characterisation run not supplied", transform=ax.transAxes,
                fontsize=7.5, color="0.35")
    if "long" not in inp.pending:
        d = read_columns(inp.long_file("noise_codes", "tt", "noise_codes.txt"), 2, 2)
        axc.plot(d[:, 0], d[:, 1], "o-", ms=2.5, lw=0.8, color="tab:blue", label="tt (%s)" % inp.short("long"))
    else:
        pending_note(axc, "noise at every code:\nthe long run is not supplied")
    v = read_figures(inp.run_file("noise", "tt", "run.log"), ["vin_uvrms"])
    axc.plot([63], [v["vin_uvrms"]], "s", mfc="none", color="k", ms=6, label="code 63 (%s)" % inp.short("run"))
    axc.axhline(inp.limit("input_noise", "max"), color="k", ls="--", lw=0.7)
    style(axc, "gain code", "input noise, 1 kHz to 1 MHz (uVrms)", "input noise against code, limit at 63")
    axc.legend(fontsize=7)
    return finish(fig, out, "noise bench (.noise) of %s; noise_density of %s; noise_codes of %s (%s)."
                  % (inp.short("run"), inp.short("char"), inp.short("long"), EXTRACTED))


def figure_thd(inp, out):
    fig, (ax, axc) = new_figure(2)
    for corner in THREE_CORNERS:
        c = CORNER_COLOURS[corner]
        if "char" not in inp.pending:
            d = inp.char_table("thd_amplitude", corner, 2)
            ax.plot(d[:, 0], d[:, 1], "-", color=c, lw=1.0, label="%s (%s)" % (corner, inp.short("char")))
        v = read_figures(inp.run_file("thd", corner, "post.log"), ["vout_t8_mvpp", "thd_t8_dbc"])
        ax.plot([v["vout_t8_mvpp"]], [v["thd_t8_dbc"]], "s", mfc="none", color=c, ms=6,
                label="%s, thd bench (%s)" % (corner, inp.short("run")))
    ax.axhline(inp.limit("thd", "max"), color="k", ls="--", lw=0.7)
    style(ax, "differential output (mVpp)", "THD (dBc)", "THD at code 63, 100 kHz, trim 8")
    ax.legend(fontsize=7)
    if "char" in inp.pending:
        ax.text(0.03, 0.03, "amplitude sweeps: characterisation run not supplied", transform=ax.transAxes,
                fontsize=7.5, color="0.35")
    if "long" not in inp.pending:
        d = long_thd_codes(inp)
        axc.plot(d[:, 0], d[:, 1], "o-", ms=2.5, lw=0.8, color="tab:blue", label="tt (%s)" % inp.short("long"))
        axc.legend(fontsize=7)
    else:
        pending_note(axc, "THD at every code:\nthe long run is not supplied")
    axc.axhline(inp.limit("thd", "max"), color="k", ls="--", lw=0.7)
    style(axc, "gain code", "THD (dBc)", "THD against code, output set for 200 mVpp, 100 kHz")
    return finish(fig, out, "thd bench (transient) of %s; thd_amplitude of %s; thd_codes of %s (%s)."
                  % (inp.short("run"), inp.short("char"), inp.short("long"), EXTRACTED))


def long_thd_codes(inp):
    """(code, thd_dbc) rows of thd_codes.txt, or of its halves in LONG/spec/thd_codes*/tt/, by code;
    every code 0 .. 63 exactly once."""
    base = os.path.join(inp.long, "spec")
    if not os.path.isdir(base):
        raise DatasheetError("missing folder %s" % base)
    paths = []
    for bench in sorted(os.listdir(base)):
        if not bench.startswith("thd_codes"):
            continue
        folder = os.path.join(base, bench, "tt")
        if os.path.isdir(folder):
            paths += [os.path.join(folder, f) for f in sorted(os.listdir(folder))
                      if re.fullmatch(r"thd_codes\w*\.txt", f)]
    if not paths:
        raise DatasheetError("missing input file %s" % os.path.join(base, "thd_codes", "tt", "thd_codes.txt"))
    d = np.vstack([read_columns(p, 2) for p in paths])
    codes = d[:, 0]
    if sorted(codes.tolist()) != list(range(measure.N_CODES)):
        raise DatasheetError("%s: codes %s are not 0 .. 63 once each"
                             % (", ".join(paths), sorted(set(codes.astype(int).tolist()))[:5] + ["..."]))
    return d[np.argsort(codes)]


def figure_response(inp, out):
    fig, ax = new_figure()
    styles = {1: "-", 2: "--", 3: ":"}
    for corner in THREE_CORNERS:
        c = CORNER_COLOURS[corner]
        if "char" not in inp.pending:
            d = inp.char_table("response", corner, 4)
            if np.any(d[:, 0] <= 0):
                raise DatasheetError("%s: a frequency is not positive"
                                     % inp.char_file("response", corner, "response.txt"))
            for col, code in ((1, 0), (2, 32), (3, 63)):
                ax.semilogx(d[:, 0], d[:, col], styles[col], color=c, lw=1.0,
                            label="%s, code %d" % (corner, code))
        v = read_figures(inp.run_file("ac", corner, "run.log"), ["bw_mhz", "gain63_db"])
        ax.semilogx([v["bw_mhz"] * 1e6], [v["gain63_db"] - 3], "s", mfc="none", ms=6, color=c,
                    label="%s, -3 dB at code 63 (%s)" % (corner, inp.short("run")))
    style(ax, "frequency (Hz)", "gain (dB)", "frequency response, 2 pF per output side")
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    if "char" in inp.pending:
        pending_note(ax, "response curves: the characterisation run is not supplied")
    return finish(fig, out, "response bench (ac) of %s; -3 dB points from the ac bench of %s (%s)."
                  % (inp.short("char"), inp.short("run"), EXTRACTED))


def figure_power(inp, out):
    fig, (ax, axp) = new_figure(2)
    names = [c for c in inp.corners if os.path.isdir(os.path.join(inp.run, "spec", "power", c))]
    for spec in inp.specs:
        if spec["figure"].split(".")[0] == "power":
            for c in spec.get("corners", inp.corners):
                if c not in names:
                    raise DatasheetError("missing folder %s for row %s"
                                         % (os.path.join(inp.run, "spec", "power", c), spec["name"]))
    v = [read_figures(inp.run_file("power", c, "run.log"), ["p63_mw", "ipd_ua", "iref_pd_ua"]) for c in names]
    x = np.arange(len(names))
    colours = [CORNER_COLOURS.get(c, "0.5") for c in names]
    ax.bar(x, [r["p63_mw"] for r in v], color=colours, width=0.5)
    power_max = inp.limit("power", "max")
    ax.axhline(power_max, color="k", ls="--", lw=0.7)
    ax.set_xticks(x, names, fontsize=8)
    style(ax, "corner", "supply power at code 63 (mW)", "power, limit %g mW at tt" % power_max)

    # the currents are tiny and may have either sign: bars of the magnitude, each labelled with its value
    rows = {"ipd_ua": "powerdown_current", "iref_pd_ua": "iref_powerdown"}
    limits = {key: inp.limit(row, "max") for key, row in rows.items()}
    pins = (("ipd_ua", "vdd pin", -0.17, None, "--"), ("iref_pd_ua", "iref pin", 0.17, "////", ":"))
    magnitudes = [abs(r[key]) for r in v for key in limits]
    positive = [m for m in magnitudes if m > 0]
    bottom = min(positive + list(limits.values())) / 10
    for key, label, shift, hatch, ls in pins:
        values = [r[key] for r in v]
        axp.bar(x + shift, [max(abs(value), bottom) for value in values], width=0.3, color=colours,
                hatch=hatch, edgecolor="w" if hatch else None, label=label)
        for xi, value in zip(x + shift, values):
            axp.text(xi, max(abs(value), bottom) * 1.3, "%.2g" % value, ha="center", va="bottom", fontsize=6.5)
        axp.axhline(limits[key], color="k", ls=ls, lw=0.8,
                    label="%s %s" % (rows[key], limit_text(inp.spec(rows[key]))))
    axp.set_yscale("log")
    axp.set_ylim(bottom, max(positive + list(limits.values())) * 30)
    axp.set_xticks(x, names, fontsize=8)
    style(axp, "corner", "current with pd high (uA)", "pd high: vdd pin and iref pin (hatched)")
    axp.legend(fontsize=7, loc="upper left")
    return finish(fig, out, "%s: power bench, transient, at the corners its rows name (%s). The iref pin's "
                  "current is what the chip's PTAT generator, left on, pushes into iref."
                  % (inp.names["run"], EXTRACTED))


def codestep_steps(path):
    """(steps, band) of the codestep bench's record at path, by tg.post's code-step measure: for each
    step drawn, (before, after, time after the edge (s), output minus its final value (V), settle time (s))
    over its window; band (V) is the settling band, a fraction of the code-63 output."""
    d = read_columns(path, 4, 2)
    t, vout = d[:, 0], d[:, 1]
    if not np.array_equal(t, d[:, 2]):
        raise DatasheetError("%s: the two time columns differ" % path)
    if np.any(np.diff(t) <= 0):
        raise DatasheetError("%s: time does not rise from line to line" % path)
    edges = {(before, after): edge for before, after, edge in post.CODESTEP_EDGES}
    steps = []
    try:
        v63 = post.step_values(t, vout, edges[(62, 63)])[0]
        band = post.CODESTEP_TOL * abs(v63)
        for before, after, edge in post.CODESTEP_EDGES:
            final, _, _, settle = post.code_step(t, vout, edge, band)
            if (before, after) in post.CODESTEP_SETUP:
                continue
            # the window's last sample is the next edge's first, which float sums can miss
            window = (t >= edge) & (t <= edge + post.CODESTEP_WINDOW * (1 + 1e-9))
            steps.append((before, after, t[window] - edge, vout[window] - final, settle))
    except PostError as e:
        raise DatasheetError("%s: %s" % (path, e)) from None
    return steps, band


def figure_codestep(inp, out):
    fig, axes = new_figure(3, 2)
    axes = axes.ravel()
    records = {c: codestep_steps(inp.run_file("codestep", c, "codestep.txt")) for c in THREE_CORNERS}
    settle_max = inp.limit("codestep_settle", "max")
    floor = min(band for _, band in records.values()) / 100
    top = max(np.max(np.abs(s[3])) for steps, _ in records.values() for s in steps)
    for k, ax in enumerate(axes[:-1]):
        for corner in THREE_CORNERS:
            steps, band = records[corner]
            before, after, dt, error, settle = steps[k]
            c = CORNER_COLOURS[corner]
            ax.semilogy(1e6 * dt, 1e3 * np.maximum(np.abs(error), floor), "-", color=c, lw=0.9, label=corner)
            ax.axhline(1e3 * band, color=c, ls="--", lw=0.6)
            ax.plot([1e6 * settle], [1e3 * band], "o", mfc="none", color=c, ms=5)
        ax.axvline(settle_max, color="k", ls=":", lw=0.8)
        ax.set_xlim(0, 1e6 * post.CODESTEP_WINDOW)
        ax.set_ylim(1e3 * floor, 1e3 * top * 2)
        ax.yaxis.set_minor_locator(NullLocator())
        style(ax, "time after the edge (us)" if k >= 2 else "", "|vout - final| (mV)" if k % 3 == 0 else "",
              "code %d to %d" % (before, after))
    axes[0].legend(fontsize=7, loc="upper right")
    table = axes[-1]
    table.axis("off")
    lines = ["settle time (us), limit %g" % settle_max,
             "%-9s" % "step" + "".join("%9s" % c for c in THREE_CORNERS)]
    for k, (before, after, *_) in enumerate(records[THREE_CORNERS[0]][0]):
        lines.append("%-9s" % ("%d-%d" % (before, after))
                     + "".join("%9.3f" % (1e6 * records[c][0][k][4]) for c in THREE_CORNERS))
    lines += ["", "band, %g %% of code 63 (uV)" % (100 * post.CODESTEP_TOL),
              "%-9s" % "" + "".join("%9.1f" % (1e6 * records[c][1]) for c in THREE_CORNERS)]
    table.text(0.0, 1.0, "\n".join(lines), transform=table.transAxes, ha="left", va="top", fontsize=7.5,
               family="monospace")
    return finish(fig, out, "%s: codestep bench at tt, ss_cold, ff_hot, 3 mV DC in, a step every 2 us (%s). "
                  "Dashed: %g %% of each corner's code-63 output; circles: settled; dotted: the limit."
                  % (inp.names["run"], EXTRACTED, 100 * post.CODESTEP_TOL))


def figure_offset(inp, out):
    fig, ax = new_figure()
    vos = np.array([read_figures(os.path.join(f, "run.log"), ["vos_uv"])["vos_uv"]
                    for f in inp.samples("dnl")]) / 1e3
    mean, sigma = float(np.mean(vos)), float(np.std(vos, ddof=1)) if len(vos) > 1 else 0.0
    ax.hist(vos, bins=max(5, len(vos) // 3), color="tab:blue", rwidth=0.9)
    for k, ls in ((-3, "--"), (0, "-"), (3, "--")):
        ax.axvline(mean + k * sigma, color="k", ls=ls, lw=0.8)
    ax.text(0.98, 0.95, "%d samples\nmean %.3f mV\nsigma %.3f mV" % (len(vos), mean, sigma),
            transform=ax.transAxes, ha="right", va="top", fontsize=8)
    style(ax, "input-referred offset at code 63, default trim (mV)", "samples",
          "offset over the mismatch run at tt, mean and mean +- 3 sigma")
    return finish(fig, out, "%s: dnl bench at code 63, mismatch run at tt (%s)." % (inp.names["run"], EXTRACTED))


def figure_common_mode(inp, out):
    fig, ax = new_figure()
    markers = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
    for corner in THREE_CORNERS:
        c = CORNER_COLOURS[corner]
        if "char" not in inp.pending:
            d = inp.char_table("common_mode", corner, 3)
            supplies = sorted(set(d[:, 0].tolist()))
            if len(supplies) > len(SUPPLY_STYLES):
                raise DatasheetError("%s: %d supplies, at most %d drawn"
                                     % (inp.char_file("common_mode", corner, "common_mode.txt"),
                                        len(supplies), len(SUPPLY_STYLES)))
            for vdd, ls in zip(supplies, SUPPLY_STYLES):
                sel = d[d[:, 0] == vdd]
                sel = sel[np.argsort(sel[:, 1])]
                ax.plot(sel[:, 1], sel[:, 2], ls, color=c, lw=1.0, label="%s, %.2f V" % (corner, vdd))
        v = read_figures(inp.run_file("ac", corner, "run.log"), ["vocm0_v", "vocm63_v"])
        ax.plot([0, 63], [v["vocm0_v"], v["vocm63_v"]], markers[corner], mfc="none", color=c, ms=7,
                label="%s, corner supply (%s)" % (corner, inp.short("run")))
    style(ax, "gain code", "output common mode (V)", "output common mode against code and supply")
    ax.legend(fontsize=7, ncol=2)
    if "char" in inp.pending:
        ax.text(0.03, 0.03, "sweeps over code and supply: characterisation run not supplied",
                transform=ax.transAxes, fontsize=7.5, color="0.35")
    return finish(fig, out, "common_mode bench of %s; codes 0 and 63 from the ac bench of %s (%s)."
                  % (inp.short("char"), inp.short("run"), EXTRACTED))


def vicm_range(d, tolerance_db=VICM_TOLERANCE_DB, nominal=VICM_NOMINAL_V):
    """(low, high, low at the sweep's end, high at the sweep's end) of the input common mode around
    nominal where |gain - gain(nominal)| <= tolerance_db, by tg.characterise.flat_range. d holds rows
    (vicm_v, gain_db) and must hold nominal once."""
    d = d[np.argsort(d[:, 0])]
    try:
        low, high = characterise.flat_range(d[:, 0], d[:, 1], nominal, tolerance_db)
    except PostError:
        raise DatasheetError("the input common-mode sweep does not hold %.2f V exactly once" % nominal) from None
    c = int(np.argmin(np.abs(d[:, 0] - nominal)))
    deviation = np.abs(d[:, 1] - d[c, 1])
    return (low, high, bool(low == d[0, 0] and deviation[0] <= tolerance_db),
            bool(high == d[-1, 0] and deviation[-1] <= tolerance_db))


def figure_input_cm(inp, out):
    if "char" in inp.pending:
        fig, ax = new_figure()
        pending_note(ax, "input common-mode range: the input_cm bench of the\ncharacterisation run is "
                     "not supplied, so this figure waits for it")
        ax.set_xticks([])
        ax.set_yticks([])
        return finish(fig, out, "input_cm bench: not run yet.")
    fig, (ax, axd) = new_figure(2)
    for corner in THREE_CORNERS:
        d = inp.char_table("input_cm", corner, 2, 3)
        d = d[np.argsort(d[:, 0])]
        lo, hi, _, _ = vicm_range(d)
        centre = d[np.argmin(np.abs(d[:, 0] - VICM_NOMINAL_V)), 1]
        c = CORNER_COLOURS[corner]
        ax.plot(d[:, 0], d[:, 1], "o-", ms=2.5, lw=0.9, color=c, label=corner)
        axd.plot(d[:, 0], d[:, 1] - centre, "o-", ms=2.5, lw=0.9, color=c,
                 label="%s, %.3f to %.3f V" % (corner, lo, hi))
    axd.axhspan(-VICM_TOLERANCE_DB, VICM_TOLERANCE_DB, color="tab:green", alpha=0.1)
    axd.set_ylim(-5 * VICM_TOLERANCE_DB, 5 * VICM_TOLERANCE_DB)
    for a in (ax, axd):
        a.axvline(VICM_NOMINAL_V, color="k", ls=":", lw=0.7)
    style(ax, "input common mode (V)", "gain at code 63 (dB)", "gain against input common mode")
    style(axd, "input common mode (V)", "gain - gain at %.1f V (dB)" % VICM_NOMINAL_V,
          "range: within %.1f dB (shaded)" % VICM_TOLERANCE_DB)
    ax.legend(fontsize=7)
    axd.legend(fontsize=7, loc="lower right")
    return finish(fig, out, "%s: input_cm bench at 10 kHz (%s)." % (inp.names["char"], EXTRACTED))


def dnl_words(name, dnl, code):
    """One line of the placement figure's DNL list; a DNL of zero has no worst code."""
    return "%-8s %8.3g %4s" % (name, dnl, code if dnl > 0 else "-")


def shown_path(path):
    """A path as the project's make targets write it, when it lies in the project."""
    relative = os.path.relpath(os.path.abspath(path), ROOT)
    return path if relative.startswith("..") else relative


def figure_placement(inp, out):
    table = placement.read(PLACEMENT_TABLE)
    vss = ir_drop.solve(inp.gds, ir_drop.read_sources(inp.sources))
    figs = dict(placement.figures(table, vss))
    rises = placement.site_rises(table, vss.units, vss.rises)
    fig, (ax, axr, axt) = new_figure(3, gridspec_kw=dict(width_ratios=(1, 1.12, 0.6)))
    px, py = table.pitch
    for r, row in enumerate(table.grid):
        for c, token in enumerate(row):
            x, y = c * px, (table.rows - 1 - r) * py
            ax.add_patch(Rectangle((x, y), px * 0.94, py * 0.94, fc=GROUP_COLOURS[token], ec="none",
                                   alpha=0.85 if token != "d" else 1.0))
            if token != "d":
                ax.text(x + px * 0.47, y + py * 0.47, token, ha="center", va="center", fontsize=6,
                        color="w")
    centre = ((table.cols - 1) / 2 * px + px * 0.47, (table.rows - 1) / 2 * py + py * 0.47)
    for token in placement.GROUPS + (placement.ALWAYS_ON,):
        ex, ey = placement.centroid_error(table, token)
        ax.plot(centre[0] + ex * px, centre[1] + ey * py, "+", color="w", ms=14, mew=1.5)
    extent = (-px * 0.2, table.cols * px, -py * 0.2, table.rows * py)
    ax.set_xlim(*extent[:2])
    ax.set_ylim(*extent[2:])
    ax.set_aspect("equal")
    units = sum(table.units(t) for t in placement.GROUPS + (placement.ALWAYS_ON,))
    style(ax, "x (um)", "y (um)", "%d x %d sites, %d units" % (table.rows, table.cols, units))
    ax.grid(False)

    dummy = np.array(table.grid) == placement.DUMMY
    image = axr.imshow(np.ma.masked_array(1e6 * rises, dummy), origin="upper", cmap="viridis",
                       extent=(0, table.cols * px, 0, table.rows * py), interpolation="nearest")
    image.cmap.set_bad("0.92")
    axr.set_xlim(*extent[:2])
    axr.set_ylim(*extent[2:])
    style(axr, "x (um)", "", "vss rise, %.3g uA a unit" % (vss.unit_current * 1e6))
    axr.grid(False)
    bar = fig.colorbar(image, ax=axr, fraction=0.1, pad=0.03, shrink=0.7)
    bar.set_label("rise above the vss pin (uV)", fontsize=8)
    bar.ax.tick_params(labelsize=7)

    axt.axis("off")
    lines = ["units a group", "  ".join("%s %d" % (t, table.units(t)) for t in placement.GROUPS[:3]),
             "  ".join("%s %d" % (t, table.units(t)) for t in placement.GROUPS[3:] + (placement.ALWAYS_ON,)),
             "", "largest centroid", "error %.3g pitch" % figs["centroid_max_pitch"], "",
             "worst DNL", "%-8s %8s %4s" % ("", "LSB", "code"),
             dnl_words("linear", figs["dnl_gradient_lsb"], figs["dnl_gradient_code"])]
    lines += [dnl_words(kind, figs["dnl_%s_lsb" % kind], figs["dnl_%s_code" % kind])
              for kind in placement.QUADRATIC]
    lines += [dnl_words("vss", figs["dnl_vss_lsb"], figs["dnl_vss_code"]), "",
              "linear: %g mV/100 um," % figs["gradient_mv_per_100um"], "worst direction",
              "x2, y2, xy: %g mV" % figs["quadratic_mv_at_100um"], "at 100 um from the",
              "centre", "vss: the drawn metal,", "%.3g uV at most" % (1e3 * figs["vss_rise_max_mv"])]
    axt.text(-0.05, 0.95, "\n".join(lines), transform=axt.transAxes, ha="left", va="top", fontsize=7,
             family="monospace")
    return finish(fig, out, "python3 -m tg.placement layout/tg_dac_placement.txt --gds %s --sources %s "
                  "(make placement): arithmetic on the committed placement table plus a resistor network of "
                  "the drawn vss metal, no simulation. + marks each group's centroid; dummies grey."
                  % (shown_path(inp.gds), shown_path(inp.sources)))


FIGURES = (
    ("ds_block_diagram.png", figure_block_diagram),
    ("ds_gain.png", figure_gain),
    ("ds_linearity.png", figure_linearity),
    ("ds_trim_steps.png", figure_trim_steps),
    ("ds_trim_mismatch.png", figure_trim_mismatch),
    ("ds_noise.png", figure_noise),
    ("ds_thd.png", figure_thd),
    ("ds_response.png", figure_response),
    ("ds_power.png", figure_power),
    ("ds_codestep.png", figure_codestep),
    ("ds_offset.png", figure_offset),
    ("ds_common_mode.png", figure_common_mode),
    ("ds_input_cm.png", figure_input_cm),
    ("ds_placement.png", figure_placement),
)


# the generated tables
def netlist_word(inp, bench, rows):
    """model, extracted or schematic: what the row's bench simulated. The cells.spice that signoff wrote
    in the bench's run folder tells whether tg_dac came from its extracted layout."""
    if bench == "model":
        return "model"
    words = set()
    for r in rows:
        folder = r["corner"] + r.get("at", "") if r["kind"] != "sample" else "%s_sample_%d" % (r["corner"], r["sample"])
        if r["kind"] == "statistic":
            folder = "%s_sample_1" % r["corner"]
        folder = os.path.join(inp.run, "spec", bench, folder)
        if not os.path.isdir(folder):
            raise DatasheetError("missing folder %s for row %s" % (folder, r["row"]))
        path = os.path.join(folder, "cells.spice")
        _need_file(path)
        with open(path) as f:
            text = f.read()
        if ".subckt tg_dac " not in text:
            raise DatasheetError("%s: no tg_dac subcircuit" % path)
        words.add("extracted" if "tg_dac, extracted by Magic" in text else "schematic")
    return ", ".join(sorted(words))


def fmt(value):
    if value is None:
        return "-"
    if value == 0:
        return "0"
    a = abs(value)
    if a >= 1000:
        return "%.0f" % value
    return "%.4g" % value


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        text = "%s to %s" % (fmt(lo), fmt(hi))
    elif lo is not None:
        text = ">= %s" % fmt(lo)
    elif hi is not None:
        text = "<= %s" % fmt(hi)
    else:
        text = "reported"
    if spec.get("corners"):
        text += " (%s)" % ", ".join(spec["corners"])
    if spec.get("stretch"):
        text += ", stretch"
    return text


def rst_escape(text):
    """Cell text with the characters that reST would read as markup escaped."""
    return re.sub(r"([|*`_\\])", r"\\\1", str(text))


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        for k, cell in enumerate(row):
            text = str(cell)
            if text in ("", "-"):
                text = "\\" + (text or " ")     # a bare - would start a bullet list
            lines.append(("   * - " if k == 0 else "     - ") + text)
    lines.append("")
    return lines


def rows_by_name(inp):
    """The rows of values.csv by row name; every row of the configuration must have a value, except the
    model bench's while it is pending, and no other row may appear."""
    by_row = {}
    for v in inp.values:
        by_row.setdefault(v["row"], []).append(v)
    known = {s["name"] for s in inp.specs}
    stray = sorted(set(by_row) - known)
    if stray:
        raise DatasheetError("values.csv: rows %s are not in %s" % (", ".join(stray), inp.config))
    for spec in inp.specs:
        pending = spec["figure"].split(".")[0] == "model" and "model" in inp.pending
        if spec["name"] not in by_row and not pending:
            raise DatasheetError("values.csv: no value of row %s (figure %s)" % (spec["name"], spec["figure"]))
    return by_row


def characteristics(inp):
    """(corner rows, sample rows, statistic rows, rows not in the run) for the tables."""
    corner_rows, sample_rows, stat_rows, absent = [], [], [], []
    for spec in inp.specs:
        rows = inp.by_row.get(spec["name"])
        bench = spec["figure"].split(".")[0]
        if not rows:
            absent.append(spec)
            continue
        kinds = {r["kind"] for r in rows}
        if len(kinds) != 1:
            raise DatasheetError("values.csv: row %s mixes corners and samples" % spec["name"])
        kind = kinds.pop()
        values = np.array([r["value"] for r in rows])
        units = {r["unit"] for r in rows}
        if len(units) != 1:
            raise DatasheetError("values.csv: row %s has units %s" % (spec["name"], sorted(units)))
        unit = units.pop()
        entry = dict(spec=spec, unit=unit, source=netlist_word(inp, bench, rows), values=values, rows=rows)
        if kind == "corner":
            tt = [r["value"] for r in rows if r["corner"] == "tt"]
            entry["typ"] = tt[0] if tt else None
            corner_rows.append(entry)
        elif kind == "sample":
            sample_rows.append(entry)
        else:
            entry["where"] = rows[0]["where"]
            stat_rows.append(entry)
    return corner_rows, sample_rows, stat_rows, absent


def tables_text(inp, command):
    out = [".. generated by `make datasheet` from doc/datasheet.py; do not edit. Command: " + command, ""]

    rows = [[c["name"], c["process"], fmt(c["vdd"]), fmt(c["temp"]), c.get("res", "typical"),
             c.get("cap", "typical")] for c in inp.corner_specs]
    out += [".. part: corners", ""]
    out += list_table(["corner", "process", "vdd (V)", "temperature (C)", "resistors", "capacitors"], rows)
    out += [".. end: corners", ""]

    out += [".. part: runs", ""]
    out += [".. |run| replace:: %s" % rst_escape(inp.names["run"]),
            ".. |char_run| replace:: %s" % rst_escape(inp.names["char"]),
            ".. |long_run| replace:: %s" % rst_escape(inp.names["long"]),
            ".. |yield_run| replace:: %s" % rst_escape(inp.names["yield"]), ""]
    contents = {"run": "``signoff run signoff/texel_gain.toml``: every bench at every corner and the mismatch runs",
                "char": "characterisation benches at tt, ss_cold, ff_hot",
                "long": "long sweeps at tt",
                "yield": "the model's yield in both modes at every corner"}
    missing = {"run": "not in this run: model bench" if "model" in inp.pending else "-",
               "char": "not supplied" if "char" in inp.pending else "-",
               "long": "not supplied" if "long" in inp.pending else "-",
               "yield": "not supplied" if "yield" in inp.pending else "-"}
    rows = [[rst_escape(inp.short(key)), rst_escape(inp.names[key]), contents[key], missing[key]]
            for key in ("run", "char", "long", "yield")]
    out += list_table(["run", "name", "content", "missing"], rows, (8, 40, 40, 12))
    out += [".. end: runs", ""]

    corner_rows, sample_rows, stat_rows, absent = characteristics(inp)
    short = rst_escape(inp.short("run"))
    out += [".. part: characteristics", ""]
    rows = []
    for e in corner_rows:
        s = e["spec"]
        rows.append(["``%s``" % s["name"], rst_escape(s.get("about", "")), fmt(float(np.min(e["values"]))),
                     fmt(e["typ"]), fmt(float(np.max(e["values"]))), e["unit"], limit_text(s),
                     e["source"], short])
    for s in absent:
        rows.append(["``%s``" % s["name"], rst_escape(s.get("about", "")), "-", "-", "-", s.get("unit", ""),
                     limit_text(s), "model", "not run yet"])
    out += list_table(["row", "condition", "min", "typ (tt)", "max", "unit", "limit", "netlist", "run"],
                      rows, (12, 36, 7, 7, 7, 6, 10, 8, 7))
    out += [".. end: characteristics", ""]

    out += [".. part: mismatch", ""]
    rows = []
    for e in sample_rows:
        s, v = e["spec"], e["values"]
        corners = []
        for r in e["rows"]:
            if r["corner"] not in corners:
                corners.append(r["corner"])
        count = (str(len(v)) if len(corners) == 1
                 else "%d, %d at each of %s" % (len(v), len(v) // len(corners), ", ".join(corners)))
        rows.append(["``%s``" % s["name"], rst_escape(s.get("about", "")), count, fmt(float(np.min(v))),
                     fmt(float(np.mean(v))), fmt(float(np.max(v))),
                     fmt(float(np.std(v, ddof=1))) if len(v) > 1 else "-", e["unit"], limit_text(s),
                     e["source"], short])
    for e in stat_rows:
        s, v = e["spec"], e["values"]
        rows.append(["``%s``" % s["name"], rst_escape(s.get("about", "")), e["where"], fmt(float(np.min(v))), "-",
                     fmt(float(np.max(v))), "-", e["unit"], limit_text(s), e["source"], short])
    out += list_table(["row", "condition", "samples", "min", "mean", "max", "sigma", "unit", "limit",
                       "netlist", "run"], rows, (12, 30, 7, 7, 7, 7, 7, 5, 8, 8, 6))
    out += [".. end: mismatch", ""]

    out += [".. part: input_cm", ""]
    if "char" in inp.pending:
        out += ["The input common-mode range waits for the input_cm bench of the characterisation run.", ""]
    else:
        rows = []
        for corner in THREE_CORNERS:
            d = inp.char_table("input_cm", corner, 2, 3)
            lo, hi, lo_end, hi_end = vicm_range(d)
            rows.append([corner, "%s%.3g" % ("<= " if lo_end else "", lo), "%s%.3g" % (">= " if hi_end else "", hi),
                         rst_escape(inp.short("char"))])
        out += ["Input common-mode range at code 63: where the gain stays within %.1f dB of its value at "
                "%.1f V (an end of the sweep is marked <= or >=)." % (VICM_TOLERANCE_DB, VICM_NOMINAL_V), ""]
        out += list_table(["corner", "low (V)", "high (V)", "run"], rows)
    out += [".. end: input_cm", ""]

    out += [".. part: long", ""]
    out += long_records(inp)
    out += [".. end: long", ""]

    out += [".. part: pending", ""]
    waiting = []
    if "model" in inp.pending:
        waiting.append("the model bench (rows %s, and the model curves of the gain figure)"
                       % ", ".join("``%s``" % s["name"] for s in absent))
    if "char" in inp.pending:
        waiting.append("the characterisation run (curves of the noise density, THD against amplitude, "
                       "frequency response and common-mode figures, and the input common-mode figure)")
    if "long" in inp.pending:
        waiting.append("the long run (noise and THD at every code)")
    if "yield" in inp.pending:
        waiting.append("the record of the model's yield")
    if waiting:
        out += ["This edition was generated without:", ""] + ["- %s" % w for w in waiting] + [""]
    else:
        out += ["Every input of this edition was supplied.", ""]
    out += [".. end: pending", ""]
    return "\n".join(out)


def above(d, limit, unit):
    """Words for the codes of rows (code, value) whose value is above the code-63 limit."""
    codes = d[d[:, 1] > limit, 0].astype(int).tolist()
    if not codes:
        return "no code above %g %s" % (limit, unit)
    return "above %g %s (the limit at code 63) at codes %s" % (limit, unit, code_list(codes))


def code_list(codes):
    """Rising codes as words, runs of three or more as 'a to b'."""
    parts, start = [], 0
    for k in range(1, len(codes) + 1):
        if k == len(codes) or codes[k] != codes[k - 1] + 1:
            run = codes[start:k]
            parts += (["%d to %d" % (run[0], run[-1])] if len(run) >= 3 else [str(c) for c in run])
            start = k
    return ", ".join(parts)


def long_records(inp):
    rows = []
    if "long" in inp.pending:
        rows.append(["THD at every code", "thd_codes, tt", "not run yet", "-"])
        rows.append(["input noise at every code", "noise_codes, tt", "not run yet", "-"])
    else:
        d = long_thd_codes(inp)
        thd_max = inp.limit("thd", "max")
        worst = int(np.argmax(d[:, 1]))
        rows.append(["THD at every code, output set for 200 mVpp, 100 kHz", "thd_codes, tt",
                     "worst %.1f dBc at code %d; %s" % (d[worst, 1], int(d[worst, 0]),
                                                        above(d, thd_max, "dBc")),
                     rst_escape(inp.short("long"))])
        n = read_columns(inp.long_file("noise_codes", "tt", "noise_codes.txt"), 2, 2)
        noise_max = inp.limit("input_noise", "max")
        i = int(np.argmax(n[:, 1]))
        rows.append(["input noise at every code, 1 kHz to 1 MHz", "noise_codes, tt",
                     "%.3g to %.3g uVrms, the most at code %d; %s" % (np.min(n[:, 1]), n[i, 1], int(n[i, 0]),
                                                                       above(n, noise_max, "uVrms")),
                     rst_escape(inp.short("long"))])
    if "yield" in inp.pending:
        rows.append(["model yield", "model", "not run yet", "-"])
    else:
        for corner, modes in inp.yield_records.items():
            for mode in ("normal", "lin"):
                r = modes[mode]
                drawn = ("sigma_u %.2f %%, trim leg %.2f %%, reference %.2f %%, load segment %.2f %%, "
                         "pair offset %.2f mV, n %.4f %%" % (r["sigma_u"], r["leg"], r["reference"],
                                                             r["segment"], r["vos"], r["n"]))
                if mode == "lin":
                    drawn += ", g_d %.2f %%" % r["gd"]
                rows.append(["model yield on trimmed gain, DNL and trim step, %d dies, %s mode"
                             % (r["dies"], mode), "model, %s" % corner,
                             "%.3f %% (gain %.3f %%, DNL %.3f %%, trim step %.3f %%); trimmed gain sigma "
                             "%.3f dB; drawn: %s" % (r["yield"], r["gain"], r["dnl"], r["step"],
                                                     r["trimmed_sigma"], drawn),
                             rst_escape(inp.short("yield"))])
    return list_table(["record", "bench, corner", "result", "run"], rows, (25, 15, 45, 10))


def model_yield(path):
    """{corner: {mode: record}} from the record of `python3 -m tg.model_bench yield` on the sign-off run's
    model folders, one line per corner and mode; every line must parse, every corner hold both modes and
    every line draw the same dies."""
    _need_file(path)
    with open(path) as f:
        lines = [line.rstrip("\n") for line in f if line.strip()]
    if not lines:
        raise DatasheetError("%s: no yield lines" % path)
    records = {}
    for line in lines:
        m = YIELD_LINE.match(line)
        if not m:
            raise DatasheetError("%s: garbled line %r" % (path, line))
        corner, mode = os.path.basename(m.group(1)), m.group(2)
        r = dict(zip(YIELD_KEYS, (float(x) for x in m.groups()[3:])), dies=int(m.group(3)))
        if mode in records.setdefault(corner, {}):
            raise DatasheetError("%s: %s mode at %s twice" % (path, mode, corner))
        records[corner][mode] = r
    dies = {r["dies"] for modes in records.values() for r in modes.values()}
    if len(dies) != 1:
        raise DatasheetError("%s: the lines drew different numbers of dies" % path)
    for corner, modes in records.items():
        if set(modes) != {"normal", "lin"}:
            raise DatasheetError("%s: %s lacks a mode" % (path, corner))
    return records


# main
def parse_args(argv):
    p = argparse.ArgumentParser(prog="doc/datasheet.py", description="datasheet plots and tables")
    p.add_argument("--run", required=True, help="folder of a whole signoff run of signoff/texel_gain.toml")
    p.add_argument("--run-name", required=True)
    p.add_argument("--char", required=True, help="folder of the characterisation run")
    p.add_argument("--char-name", required=True)
    p.add_argument("--long", required=True, help="folder of the long run")
    p.add_argument("--long-name", required=True)
    p.add_argument("--yield", dest="yield_file", required=True, help="record of make model-yield")
    p.add_argument("--yield-name", required=True)
    p.add_argument("--pending", action="append", default=[], choices=PENDING_CHOICES,
                   help="an input not run yet; may be given more than once")
    p.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs and the table file")
    p.add_argument("--config", default=CONFIG, help="the configuration that the run ran (default: the project's)")
    p.add_argument("--gds", default=GDS, help="the drawn array, for its vss drop (default: make layout's)")
    p.add_argument("--sources", default=SOURCES, help="the array's source points (default: make layout's)")
    return p.parse_args(argv)


def build(args, command):
    """Every PNG and the table file, written to a scratch name first and moved in at the end."""
    inp = Inputs(args.run, args.run_name, args.char, args.char_name, args.long, args.long_name,
                 args.yield_file, args.yield_name, args.pending,
                 args.config, args.gds, args.sources)
    os.makedirs(args.out, exist_ok=True)
    made = []
    try:
        for name, draw in FIGURES:
            tmp = os.path.join(args.out, ".tmp_" + name)
            made.append((draw(inp, tmp), os.path.join(args.out, name)))
        text = tables_text(inp, command)
        tmp = os.path.join(args.out, ".tmp_datasheet_tables.rst")
        with open(tmp, "w") as f:
            f.write(text)
        made.append((tmp, os.path.join(args.out, "datasheet_tables.rst")))
    except BaseException:
        for tmp, _ in made:
            if os.path.exists(tmp):
                os.remove(tmp)
        for name, _ in FIGURES:
            tmp = os.path.join(args.out, ".tmp_" + name)
            if os.path.exists(tmp):
                os.remove(tmp)
        raise
    for tmp, final in made:
        os.replace(tmp, final)
    return [final for _, final in made]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parse_args(argv)
    command = "python3 doc/datasheet.py " + " ".join(shlex.quote(a) for a in argv)
    try:
        written = build(args, command)
    except (DatasheetError, placement.PlacementError, ValueError) as e:
        print("doc/datasheet.py: %s" % e, file=sys.stderr)
        return 1
    for path in written:
        print("wrote %s" % os.path.relpath(path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
