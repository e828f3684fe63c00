"""Draws the array as a map: render_png.py LAYOUT.gds OUT.png [--run TEXT] [--report REPORT.json]

Each site is coloured by the group that its taps select in the GDS (tg.taps), inside the cell's outline,
beside a scale bar and the DRC and LVS results of the signoff run whose report is given (by default
build/signoff/tg_dac/report.json, written by `signoff run signoff/tg_dac.toml`). A site whose group in the
GDS differs from the placement table's is crossed in red and listed below the results. A GDS whose taps
can't be read and a report whose netlist is not the committed one are refused.
"""
import argparse
import hashlib
import json
import os
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                       # noqa: E402
from matplotlib.patches import Rectangle              # noqa: E402

import klayout.db as db                               # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from tg import placement, taps                        # noqa: E402

PLACEMENT = "layout/tg_dac_placement.txt"
SCHEMATIC = "cells/tg_dac.spice"
COLOURS = {"g5": "#1f77b4", "g4": "#ff7f0e", "g3": "#2ca02c", "g2": "#d62728", "g1": "#9467bd",
           "g0": "#e377c2", "on": "#8c564b", "d": "#c7c7c7"}
UNREAD = "#ffffff"
MISMATCH = "#e00000"
LISTED = 8


def disagreements(drawing, table):
    """(sites to cross, lines of text) for the GDS against the table."""
    try:
        mismatches = taps.compare(drawing, table)
    except taps.TapError as e:
        return [], ["GDS not compared with %s: %s" % (PLACEMENT, e)]
    if not mismatches:
        return [], ["GDS taps match %s at every site" % PLACEMENT]
    lines = ["GDS taps differ from %s at %d sites:" % (PLACEMENT, len(mismatches))]
    lines += ["%s: GDS %s, table %s" % (m.site.name, m.site.group, m.table) for m in mismatches[:LISTED]]
    if len(mismatches) > LISTED:
        lines.append("and %d more" % (len(mismatches) - LISTED))
    return [m.site for m in mismatches], lines


def results(report_path, run):
    with open(report_path) as f:
        report = json.load(f)
    with open(SCHEMATIC, "rb") as f:
        netlist = hashlib.sha256(f.read()).hexdigest()
    if report["inputs"].get(SCHEMATIC) != netlist:
        sys.exit("render_png.py: %s was written for another %s; run signoff first" % (report_path, SCHEMATIC))
    gds = report["inputs"].get("build/layout/tg_dac.gds", "")
    lines = [run or "signoff %s, signoff run signoff/tg_dac.toml: %s, GDS %s" % (report["version"], report["verdict"],
                                                                               gds[:8])]
    for check in ("drc", "lvs"):
        entry = report["checks"].get(check)
        if entry is None:
            lines.append("%s: not run" % check.upper())
            continue
        texts = "; ".join(item["text"] for item in entry["items"])
        lines.append("%s: %s, %s" % (check.upper(), entry["status"], texts))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--run", help="the run's name, in place of the report's")
    parser.add_argument("--report", default="build/signoff/tg_dac/report.json")
    args = parser.parse_args(argv)

    try:
        drawing = taps.read(args.gds)
        table = placement.read(PLACEMENT)
    except (taps.TapError, placement.PlacementError) as e:
        sys.exit("render_png.py: %s" % e)
    layout = db.Layout()
    layout.read(args.gds)
    outline = layout.top_cell().dbbox()
    px, py = drawing.pitch
    crossed, notes = disagreements(drawing, table)
    text = results(args.report, args.run) + notes

    fig, ax = plt.subplots(figsize=(7.2, 5.4), dpi=100)
    ax.add_patch(Rectangle((outline.left, outline.bottom), outline.width(), outline.height(),
                           fill=False, lw=1.0, ec="black"))
    for site in (site for row in drawing.sites for site in row):
        colour = COLOURS.get(site.group, UNREAD)
        ax.add_patch(Rectangle((site.x + 0.2, site.y + 0.2), px - 0.4, py - 0.4, fc=colour, ec="black",
                               lw=0 if site.group in COLOURS else 0.5))
        if site.group not in COLOURS:
            ax.text(site.x + px / 2, site.y + py / 2, site.group, ha="center", va="center", fontsize=6)
    for site in crossed:
        ax.add_patch(Rectangle((site.x, site.y), px, py, fill=False, ec=MISMATCH, lw=1.5))
        ax.plot([site.x, site.x + px], [site.y, site.y + py], color=MISMATCH, lw=1.5)
        ax.plot([site.x, site.x + px], [site.y + py, site.y], color=MISMATCH, lw=1.5)
    ax.text(outline.left + 1, outline.bottom + 1, "select drivers", fontsize=7, va="bottom")
    ax.text(outline.right - 1, outline.bottom + 1, "spines, vss pin", fontsize=7, va="bottom", ha="right")
    bar_y = outline.bottom - 8
    ax.plot([outline.left, outline.left + 20], [bar_y, bar_y], color="black", lw=3)
    ax.text(outline.left + 10, bar_y - 2, "20 um", ha="center", va="top", fontsize=7)
    for group, colour in COLOURS.items():
        ax.plot([], [], "s", color=colour, label="dummy" if group == "d" else group)
    if crossed:
        ax.plot([], [], "x", color=MISMATCH, label="not as the table")
    ax.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False)
    size = "cell %.1f x %.1f um, %.0f um^2" % (outline.width(), outline.height(),
                                                  outline.width() * outline.height())
    block = "\n".join(textwrap.fill(line, 44, subsequent_indent="  ") for line in ["tg_dac", size] + text)
    fig.text(0.60, 0.08, block, fontsize=7, va="bottom")
    ax.set_xlim(outline.left - 4, outline.right + 4)
    ax.set_ylim(bar_y - 8, outline.top + 4)
    ax.set_aspect("equal")
    ax.axis("off")
    fig.subplots_adjust(left=0.02, right=0.58, top=0.98, bottom=0.02)
    fig.savefig(args.png)


if __name__ == "__main__":
    main()
