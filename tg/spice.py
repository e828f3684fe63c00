"""Running ngspice in batch mode and reading the figures that a deck prints.

A deck prints each figure with ngspice's `print` of a one-point real vector, which under the
project's .spiceinit (numdgt=10) reads

    g_t05 = 7.6120213901e+00

read_values() takes only the names it is asked for, and refuses a missing name, a name printed
twice (a repeated print could hide a stale value), and any value that is not a whole number in that
exponent form: "nan", "inf", an empty value, or a line cut short.
"""

import math
import os
import re
import subprocess

# The same lines that signoff's own decks run under (`signoff help spec`, "Scripts"); the project
# root goes on ngspice's sourcepath so that `.include benches/harness.inc` resolves.
SPICEINIT_LINES = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

# A whole number as ngspice prints it: mantissa, "e", signed exponent of two or three digits.
_NUMBER = re.compile(r"[-+]?\d+(\.\d+)?[eE][-+]\d{2,3}")
_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")

# ngspice's own words for a failed analysis or a bad deck, on stdout or stderr.
_FAILURE_MARKS = (
    "error",
    "aborted",
    "singular matrix",
    "timestep too small",
    "no convergence",
    "iteration limit reached",
)


# the bench model's parameters (benches/ptat.inc) and the mode (benches/harness.inc), which a run may
# set with signoff's `at`
BENCH_PARAMS = ("ptat_scale", "ptat_segments", "ptat_ideal", "ptat_dsup", "ptat_move", "lin")
_PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)


class SimulationError(RuntimeError):
    """An ngspice run failed, or its output lacks a figure it must hold."""


def write_spiceinit(folder, project_root):
    """Write the .spiceinit that signoff's decks run under into folder."""
    lines = list(SPICEINIT_LINES)
    lines.append("setcs sourcepath = ( $sourcepath '%s' )" % os.path.abspath(project_root))
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def header_params(header, names=BENCH_PARAMS):
    """The `.param NAME=VALUE` lines of the header file for the given names, the last of each, to
    write after benches/ptat.inc, whose defaults would otherwise win."""
    found = {}
    with open(header) as f:
        for line in f:
            m = _PARAM.match(line)
            if m and m.group(1).lower() in names:
                found[m.group(1).lower()] = line.strip()
    return [found[n] for n in names if n in found]


def failure_lines(text):
    """Lines of ngspice output that report an error or a failed analysis."""
    bad = []
    for line in text.splitlines():
        low = line.lower()
        if any(mark in low for mark in _FAILURE_MARKS):
            bad.append(line.strip())
    return bad


def run_ngspice(deck_text, folder, name):
    """Write deck_text to folder/name.sp, run `ngspice -b` there, return its stdout.

    Both streams are kept in folder/name.log. A non-zero exit or any error line raises
    SimulationError.
    """
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                          capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(proc.stdout)
        f.write("\n---- stderr ----\n")
        f.write(proc.stderr)
    if proc.returncode != 0:
        raise SimulationError("%s: ngspice exited with %d (log %s.log)"
                              % (name, proc.returncode, name))
    bad = failure_lines(proc.stdout + "\n" + proc.stderr)
    if bad:
        raise SimulationError("%s: ngspice reported: %s" % (name, "; ".join(bad[:5])))
    return proc.stdout


def parse_number(text):
    """One value as ngspice prints it; ValueError for anything else (nan, inf, cut short)."""
    text = text.strip()
    if not _NUMBER.fullmatch(text):
        raise ValueError("not a whole number in ngspice form: %r" % text)
    value = float(text)
    if not math.isfinite(value):
        raise ValueError("not finite: %r" % text)
    return value


def read_values(text, names):
    """The values of `names` from printed lines `name = number`, as a dict.

    Raises SimulationError when a name is missing, printed more than once, or its value is not a
    finite number.
    """
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m or m.group(1) not in wanted:
            continue
        key, raw = m.group(1), m.group(2)
        if key in found:
            raise SimulationError("%s printed more than once" % key)
        try:
            found[key] = parse_number(raw)
        except ValueError as e:
            raise SimulationError("%s: %s" % (key, e)) from None
    missing = [n for n in names if n not in found]
    if missing:
        raise SimulationError("missing from ngspice output: %s" % ", ".join(missing))
    return found


def figure_lines(figures, names, integers=()):
    """The lines `name = number` that signoff reads, in the order of names; integers print as such.

    Raises ValueError for a value that is not finite."""
    lines = []
    for name in names:
        value = figures[name]
        if name in integers:
            lines.append("%s = %d" % (name, value))
        else:
            if not math.isfinite(value):
                raise ValueError("%s is not finite" % name)
            lines.append("%s = %.6f" % (name, value))
    return "\n".join(lines)
