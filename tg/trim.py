"""The production gain trim and its command bench (`python3 -m tg.trim`).

Production measures the gain at code 32 at 1.8 V and 27 C on the die's own process, for each of the 16
trim codes, and picks the code whose gain is nearest

    G32* = 24 dB + d - 20*log10(G63/G32)_design
         = 24 dB + d + 20*log10(36/67) - c,      c = 20*log10(G63/G32) - 20*log10(67/36)   (dB)

c is the design's departure from the ideal law (code + 4) between codes 32 and 63: negative when
the top codes compress. d centres the gain's drift from the trim point to the corners in the window
of the specification. Both are constants of the product (C_DB and TRIM_CENTRE_DB below), set from
simulations of the macro.

The bench makes two ngspice runs at the corner's process and seed: trim.sp at 1.8 V and 27 C (code 32,
the 16 trim codes) and corner.sp at the corner's own supply and temperature (code 63 at the picked and
at the default trim). It stops unless each run reports the supply and temperature asked for, and unless
both read the same threshold of one device, so that a mismatch sample sees one set of draws.
"""

import math
import os
import sys

import numpy as np

from tg.spice import (SimulationError, figure_lines, header_params, read_values, run_ngspice,
                      write_spiceinit)

# ---- constants of the product -------------------------------------------------------------------
GAIN63_TARGET_DB = 24.0     # specification: gain at code 63 after trim
# centre of the drift from the trim point to the corners, -0.39 to +0.01 dB (doc/design_notes.rst)
TRIM_CENTRE_DB = 0.19
# negative: the law compresses at the top codes (doc/design_notes.rst)
C_DB = -0.218
# lin mode (pin lin high) has its own gain at code 63 and its own trim code, from the same procedure;
# its drift from the trim point is -0.26 to +0.01 dB (doc/design_notes.rst)
LIN_GAIN63_TARGET_DB = 14.8
LIN_TRIM_CENTRE_DB = 0.12
LIN_C_DB = -0.218
N_TRIM = 16                 # 4-bit trim, codes 0 .. 15
TRIM_DEFAULT = 8            # trim code 1000 at reset
TRIM_GAIN_CODE = 32         # gain code at which the trim is measured
FULL_CODE = 63
TRIM_VDD = 1.8              # the trim point: typical supply, 27 C, the die's process
TRIM_TEMP = 27.0
GAIN_FREQ_HZ = 10e3         # gain is taken at 10 kHz (locked limits file, header comment)

# Stage-2 pair drain currents, whose sum is the tail current (device names of the schematic).
I_TAIL_PROBE = ("@m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id]"
                " + @m.xdut.xs2.xm2.msky130_fd_pr__nfet_01v8[id]")

# tg_trim's power-down device on idac. With pd high it conducts and holds idac at vss, so all its
# terminals sit at vss and its threshold depends only on the temperature and its own mismatch draw. (A
# leg device's inner nodes float in power-down, and their few millivolts moved its threshold by microvolts.)
VTH_PROBE = "@m.xdut.xt.xpdt.msky130_fd_pr__nfet_01v8[vth]"
VTH_TEMP = 27.0
VTH_TOL_V = 1e-6            # one draw's sigma is about 1.5 mV

GAIN_BITS = ("g5", "g4", "g3", "g2", "g1", "g0")
TRIM_BITS = ("t3", "t2", "t1", "t0")
FIGURES = ("gain63_db", "gain63_untrimmed_db", "step_max_db", "down_pct", "up_pct",
           "trim_code", "sensitivity_s", "g32_target_db", "probe_vth_v")


# ---- the trim arithmetic ------------------------------------------------------------------------
def g32_target_db(c_db=None, centre_db=None, lin=False):
    """G32* in dB: the code-32 gain that puts code 63 at its target + centre_db at the trim point, given
    the design's c (defaults: the mode's constants)."""
    if c_db is None:
        c_db = LIN_C_DB if lin else C_DB
    if centre_db is None:
        centre_db = LIN_TRIM_CENTRE_DB if lin else TRIM_CENTRE_DB
    target = LIN_GAIN63_TARGET_DB if lin else GAIN63_TARGET_DB
    return target + centre_db + 20 * math.log10(36 / 67) - c_db


def lin_mode(header):
    """True when the run's header sets lin = 1, False for 0 or no setting."""
    lines = header_params(header, ("lin",))
    if not lines:
        return False
    value = float(lines[-1].split("=", 1)[1])
    if value not in (0.0, 1.0):
        raise ValueError("lin = %g: the mode is 0 or 1" % value)
    return value == 1.0


def c_from_run_db(gain63_db, gain32_db):
    """c of one run: 20*log10(G63/G32) - 20*log10(67/36), both gains in dB at the same trim."""
    return gain63_db - gain32_db - 20 * math.log10(67 / 36)


def _codes_and_values(codes, values, full=False):
    """Codes as int array and values as float array of equal length, sorted by code."""
    c = np.asarray(codes)
    v = np.asarray(values, dtype=float)
    if c.ndim != 1 or v.ndim != 1 or c.size == 0 or c.size != v.size:
        raise ValueError("codes and values must be non-empty and of equal length")
    if not np.all(np.isfinite(v)):
        raise ValueError("values hold NaN or non-finite entries")
    if not np.all(np.equal(np.mod(c, 1), 0)):
        raise ValueError("codes must be integers")
    c = c.astype(int)
    if np.unique(c).size != c.size:
        raise ValueError("codes repeat")
    if full and sorted(c.tolist()) != list(range(N_TRIM)):
        raise ValueError("need every trim code 0..%d once" % (N_TRIM - 1))
    order = np.argsort(c)
    return c[order], v[order]


def pick_trim(codes, gains_db, target_db):
    """The trim code whose gain (dB) is nearest target_db; on an exact tie, the lower code."""
    c, g = _codes_and_values(codes, gains_db)
    if not math.isfinite(target_db):
        raise ValueError("target must be finite")
    return int(c[np.argmin(np.abs(g - target_db))])   # argmin keeps the first, lowest code


def step_max_db(codes, gains_db):
    """Largest |G(t+1) - G(t)| in dB over the 15 steps of trim codes 0..15."""
    _, g = _codes_and_values(codes, gains_db, full=True)
    return float(np.max(np.abs(np.diff(g))))


def trim_range_pct(codes, gains_lin):
    """(down_pct, up_pct): 100*(1 - G(0)/G(8)) and 100*(G(15)/G(8) - 1), linear gains."""
    _, g = _codes_and_values(codes, gains_lin, full=True)
    if np.any(g <= 0):
        raise ValueError("linear gains must be positive")
    g_def = g[TRIM_DEFAULT]
    return 100 * (1 - g[0] / g_def), 100 * (g[-1] / g_def - 1)


def sensitivity(i_tail, gains_lin):
    """s = d ln G / d ln I_tail, the least-squares slope of ln G against ln I_tail."""
    i = np.asarray(i_tail, dtype=float)
    g = np.asarray(gains_lin, dtype=float)
    if i.ndim != 1 or i.size < 2 or i.size != g.size:
        raise ValueError("need two or more pairs of current and gain of equal length")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(g))):
        raise ValueError("currents or gains hold NaN or non-finite entries")
    if np.any(i <= 0) or np.any(g <= 0):
        raise ValueError("currents and gains must be positive")
    x = np.log(i)
    if np.ptp(x) == 0:
        raise ValueError("the tail current does not move with the trim")
    return float(np.polyfit(x, np.log(g), 1)[0])


# ---- the decks ----------------------------------------------------------------------------------
def bits(value, names):
    n = len(names)
    return {name: (value >> (n - 1 - k)) & 1 for k, name in enumerate(names)}


def deck_text(title, header, netlist, v_high, points, override=None):
    """A plain ngspice deck around benches/harness.inc.

    points: (label, gain code, trim code) in run order; each gets one ac point at 10 kHz and prints
    g_LABEL (linear gain) and it_LABEL (stage-2 tail current, A). override: (temp, vdd) written
    after the header. v_high: the level of a 1 on the code pins (the supply the run is at).
    The first point's operating point, which its ac keeps as the plot op1, gives vdd_chk and
    temp_chk; after the points the run prints vth_probe (VTH_PROBE at VTH_TEMP, pd high, every code
    and trim bit 0).
    """
    lines = ["* Texel-Gain trim bench: " + title, ".include %s" % header, ".option klu"]
    if override is not None:
        lines += ["* the trim point, after the corner's header: these lines win",
                  ".temp %g" % override[0], ".param vdd=%g" % override[1]]
    lines += [".include %s" % netlist, ".include benches/harness.inc"] + header_params(header)
    lines += ["Vlpd lpd 0 0"]
    lines += ["Vl%s l%s 0 0" % (b, b) for b in GAIN_BITS + TRIM_BITS]
    lines += ["Vsp sp 0 dc 0.9 ac 0.5", "Vsn sn 0 dc 0.9 ac -0.5",
              "* the run's own temperature, read back as a voltage",
              "Btchk tchk 0 V=temper", "Rtchk tchk 0 1meg",
              ".control", "* each ac keeps its operating point as a plot of its own", "option keepopinfo"]
    for k, (label, code, trim) in enumerate(points):
        levels = dict(bits(code, GAIN_BITS), **bits(trim, TRIM_BITS))
        lines.append("* %s: code %d, trim %d" % (label, code, trim))
        lines += ["alter vl%s dc = %.6g" % (b, v_high * levels[b]) for b in GAIN_BITS + TRIM_BITS]
        lines += ["ac lin 1 %g %g" % (GAIN_FREQ_HZ, GAIN_FREQ_HZ),
                  "let g_%s = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))" % label,
                  "let it_%s = %s" % (label, I_TAIL_PROBE),
                  "print g_%s" % label, "print it_%s" % label]
        if k == 0:
            lines += ["setplot op1", "let vdd_chk = v(vdd)", "let temp_chk = v(tchk)",
                      "print vdd_chk", "print temp_chk"]
        lines.append("destroy all")
    lines.append("* probe threshold at zero bias, the same in both runs, in normal mode")
    lines.append("option temp=%g" % VTH_TEMP)
    lines.append("alter vlpd dc = %.6g" % v_high)
    lines.append("alter vllin dc = 0")
    lines += ["alter vl%s dc = 0" % b for b in GAIN_BITS + TRIM_BITS]
    lines += ["op", "let vth_probe = %s" % VTH_PROBE, "print vth_probe", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_conditions(values, vdd, temp, run):
    if abs(values["vdd_chk"] - vdd) > 1e-6 or abs(values["temp_chk"] - temp) > 1e-6:
        raise SimulationError("%s ran at %.4g V, %.4g C instead of %.4g V, %.4g C"
                              % (run, values["vdd_chk"], values["temp_chk"], vdd, temp))


def _run(runner, folder, name, text, labels, vdd, temp):
    out = runner(text, folder, name)
    names = (["vdd_chk", "temp_chk", "vth_probe"] + ["g_" + s for s in labels]
             + ["it_" + s for s in labels])
    values = read_values(out, names)
    check_conditions(values, vdd, temp, name)
    return values


def same_draws(vth_trim, vth_corner, tol=VTH_TOL_V):
    """Raises SimulationError unless the two runs' probe thresholds (V) agree within tol."""
    for value in (vth_trim, vth_corner):
        if not math.isfinite(value) or not 0.1 < value < 1.5:
            raise SimulationError("probe threshold %r V is not a threshold" % value)
    if abs(vth_trim - vth_corner) > tol:
        raise SimulationError("the two runs drew different mismatch: probe threshold %.7f V in the "
                              "trim run, %.7f V in the corner run" % (vth_trim, vth_corner))


def trim_bench(env, runner=run_ngspice, root=None):
    """Both runs and every figure, as a dict; raises on any failure."""
    try:
        header, netlist, folder = (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                   env["SIGNOFF_DIR"])
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except KeyError as e:
        raise SimulationError("environment variable %s is not set" % e) from None
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    write_spiceinit(folder, os.getcwd() if root is None else root)

    trims = list(range(N_TRIM))
    labels = ["t%02d" % t for t in trims]
    points = [(s, TRIM_GAIN_CODE, t) for s, t in zip(labels, trims)]
    text = deck_text("code 32, trim codes 0..15, at 1.8 V and 27 C", header, netlist,
                     TRIM_VDD, points, override=(TRIM_TEMP, TRIM_VDD))
    v = _run(runner, folder, "trim", text, labels, TRIM_VDD, TRIM_TEMP)
    vth_trim = v["vth_probe"]
    g32 = np.array([v["g_" + s] for s in labels])
    i_tail = np.array([v["it_" + s] for s in labels])
    if np.any(g32 <= 0):
        raise SimulationError("trim run: a gain at code 32 is not positive")
    g32_db = 20 * np.log10(g32)

    target = g32_target_db(lin=lin_mode(header))
    pick = pick_trim(trims, g32_db, target)
    down, up = trim_range_pct(trims, g32)
    figures = {"trim_code": pick, "g32_target_db": target,
               "step_max_db": step_max_db(trims, g32_db), "down_pct": down, "up_pct": up,
               "sensitivity_s": sensitivity(i_tail, g32)}

    points = [("pick", FULL_CODE, pick), ("default", FULL_CODE, TRIM_DEFAULT)]
    text = deck_text("code 63, picked and default trim, at the corner", header, netlist,
                     vdd, points)
    v = _run(runner, folder, "corner", text, ["pick", "default"], vdd, temp)
    same_draws(vth_trim, v["vth_probe"])
    figures["probe_vth_v"] = vth_trim
    for key in ("g_pick", "g_default"):
        if v[key] <= 0:
            raise SimulationError("corner run: %s is not positive" % key)
    figures["gain63_db"] = 20 * math.log10(v["g_pick"])
    figures["gain63_untrimmed_db"] = 20 * math.log10(v["g_default"])
    return figures


def main(env=None, runner=run_ngspice, root=None):
    """The command bench; returns the exit status (0 only when every figure was measured)."""
    env = os.environ if env is None else env
    try:
        text = figure_lines(trim_bench(env, runner, root), FIGURES, ("trim_code",))
    except (SimulationError, ValueError, OSError) as e:
        print("trim bench (%s): %s" % (env.get("SIGNOFF_CORNER", "?"), e), file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
