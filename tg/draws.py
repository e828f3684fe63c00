"""The model's mismatch from block runs: many instances of one small block in one deck, each drawing its
own mismatch (copies made with m share one draw), solved at the corner and then, in the same deck and so
with the same draws, at the trim point. Each block gives one figure per instance and condition:

    unit       a DAC unit of tg_dac (source, switch, cascode) on tg_trim's vgn and vgc    e = I/mean - 1
    leg        a trim leg of tg_trim (three stacked devices, its switch) on tg_trim's vgl  e = I/mean - 1
    segment    one load segment, res_high_po 1.41 x 1 um, of which R_L1, R_s and R_L2 are built
    pair       tg_stage2's pair under its cascodes on an ideal tail, drains held where R_L2 puts them:
               the offset (I1 - I2)/gm and gm/I_D (n)
    diodes     tg_lin's diode pair and cascoded tail in lin mode: g_d = gm + gds of each diode
    reference  tg_bias's two mirrors on the way to idac (iref's NMOS diode and its copy, the PMOS diode
               and its copy, without their cascodes), fed with the PTAT model's current:
               e = (idac/iref)/mean - 1

Every block runs on one shared bias (the PTAT model, tg_bias, tg_trim at the default trim); the unit deck
prints the potentials at which the leg and reference decks hold their outputs. Mismatch is switched on
in these decks at every corner: their spread is the process's, whatever the run. Each deck saves only
what it prints, which keeps ngspice's lookups short.

The sigma of N draws is stated with its 95 % interval from the chi-square law of (N - 1) s^2/sigma^2.
"""

import math
import os

import numpy as np
from scipy.stats import chi2

from tg.spice import header_params
from tg.trim import TRIM_TEMP, TRIM_VDD

N_DRAWS = 300               # the 95 % interval of a sigma within -7 % and +9 %
CONFIDENCE = 0.95
CONDITIONS = ("c", "t")     # the corner, then the trim point

UNIT_LINES = ("xu0s", "xu0t", "xu0c")                # tg_dac: one unit of g5
LEG_LINES = ("xl1s0", "xl1s1", "xl1s2", "xl1o")      # tg_trim: leg 1 and its output switch
SEGMENT_LINES = ("XRLP1",)                           # tg_stage2: one segment of R_L2
DIODE_LINES = ("XMd1", "XMd2", "XMc", "XMt")         # tg_lin: the diodes and their tail
REFERENCE_LINES = ("XMn0", "XMn1", "XMp0", "XMp1")   # tg_bias: the mirror devices
PAIR_LINES = ("XM1", "XM2", "XM3", "XM4")             # tg_stage2: the pair and its cascodes
HELD = ("vgl", "vgo", "idac")                         # the unit deck's potentials for the others
SEGMENT_V = 0.2             # about a segment's drop in R_L1 and R_L2
NFET = "msky130_fd_pr__nfet_01v8"


class DrawError(ValueError):
    """A block's cell lines or its runs' figures can't give its draws."""


# ---- statistics ---------------------------------------------------------------------------------
def sigma_ci(x, confidence=CONFIDENCE):
    """(s, low, high): the sample standard deviation of x and its two-sided interval."""
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < 3 or not np.all(np.isfinite(a)):
        raise DrawError("a sigma needs three or more finite draws")
    n = a.size
    s = float(np.std(a, ddof=1))
    tail = (1 - confidence) / 2
    low = s * math.sqrt((n - 1) / chi2.ppf(1 - tail, n - 1))
    high = s * math.sqrt((n - 1) / chi2.ppf(tail, n - 1))
    return s, low, high


def relative(x):
    """x over its mean, less 1."""
    a = np.asarray(x, dtype=float)
    m = float(np.mean(a))
    if not (math.isfinite(m) and m != 0):
        raise DrawError("a relative error needs a finite, non-zero mean")
    return a / m - 1


def stats(corner, trim):
    """Sigma and interval at the corner, sigma at the trim point and the two's correlation."""
    c, t = np.asarray(corner, dtype=float), np.asarray(trim, dtype=float)
    s, low, high = sigma_ci(c)
    st = sigma_ci(t)[0]
    rho = float(np.corrcoef(c, t)[0, 1]) if s > 0 and st > 0 else 1.0
    return {"sigma": s, "low": low, "high": high, "sigma_t": st, "rho": rho}


# ---- cell lines ---------------------------------------------------------------------------------
def cell_lines(path, names):
    """The device lines of the cell file named by their instance names (any case), comments cut, in
    the order asked; DrawError for a name that is missing or repeated."""
    found = {}
    with open(path) as f:
        for line in f:
            text = line.split("$", 1)[0].strip()
            if not text or text[0] in "*.+":
                continue
            key = text.split()[0].lower()
            if key in found:
                raise DrawError("%s: %s appears twice" % (path, key))
            found[key] = text
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise DrawError("%s lacks %s" % (path, ", ".join(missing)))
    return [found[n.lower()] for n in names]


def block_subckt(name, ports, lines):
    return [".subckt %s %s" % (name, " ".join(ports))] + list(lines) + [".ends %s" % name]


# ---- the decks ----------------------------------------------------------------------------------
def _head(title, header, netlist):
    return ["* Texel-Gain model bench, block draws: " + title, ".include %s" % header,
            "* mismatch on at every corner: these decks state the process's spread",
            ".param MC_MM_SWITCH=1", ".option klu", ".include %s" % netlist,
            ".include benches/ptat.inc"] + header_params(header) + [
            "Vdd vdd 0 {vdd}", "Vsup vsup 0 {vdd + ptat_dsup}", "Vpd pd 0 0", "Vhi hi 0 {vdd}",
            "xptat vsup 0 irefs 0 tg_ptat", "Viref irefs iref 0",
            "xb vdd 0 iref pd vbn vbc vbnb vbcb idac tg_bias",
            "* default trim 1000",
            "xt vdd 0 idac pd hi pd pd pd vgn vgc tg_trim",
            "Btchk tchk 0 V=temper", "Rtchk tchk 0 1meg"]


def _print(name, expr):
    return ["let %s = %s" % (name, expr), "print %s" % name]


def _checks(cond):
    return _print("vdd_chk_" + cond, "v(vdd)") + _print("temp_chk_" + cond, "v(tchk)")


def _to_trim_point():
    """Control lines that move the deck from the corner to the trim point, vsup keeping its offset."""
    return ["let vsup_t = v(vsup) - v(vdd) + %g" % TRIM_VDD, "set vsup_t = \"$&vsup_t\"",
            "option temp=%g" % TRIM_TEMP, "alter vdd dc = %g" % TRIM_VDD, "alter vhi dc = %g" % TRIM_VDD,
            "alter vsup dc = $vsup_t"]


def _deck(title, header, netlist, body, saves, per_condition, n, trim_alters=()):
    """A deck: the shared bias, the block's lines, and for each condition an operating point whose
    per-instance prints per_condition(cond, k) gives; only `saves` and the checks are kept."""
    lines = _head(title, header, netlist) + list(body)
    lines += [".save v(vdd) v(vsup) v(tchk) " + " ".join(saves), ".control"]
    for cond in CONDITIONS:
        if cond == "t":
            lines += _to_trim_point() + list(trim_alters) + ["destroy all"]
        lines += ["op"] + _checks(cond)
        for k in range(n):
            lines += per_condition(cond, k)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def unit_deck(header, netlist, root, vtail, n=N_DRAWS):
    """n units of tg_dac, select on, each into its own sense source at the tail potential; and the
    potentials of HELD."""
    sub = block_subckt("draw_unit", ("tail", "vgn", "vgc", "g5_select", "vss"),
                       cell_lines(os.path.join(root, "cells/tg_dac.spice"), UNIT_LINES))
    body = sub + ["Vtail tailv 0 %.6f" % vtail]
    for k in range(n):
        body += ["xu%03d d%03d vgn vgc vdd 0 draw_unit" % (k, k), "Vu%03d tailv d%03d 0" % (k, k)]
    saves = ["v(xt.vgl)", "v(xt.vgo)", "v(idac)"] + ["i(vu%03d)" % k for k in range(n)]

    def prints(cond, k):
        out = _print("unit_%s_%03d" % (cond, k), "i(vu%03d)" % k)
        if k == 0:
            for name, node in zip(HELD, ("xt.vgl", "xt.vgo", "idac")):
                out += _print("%s_%s" % (name, cond), "v(%s)" % node)
        return out
    return _deck("DAC units", header, netlist, body, saves, prints, n)


def leg_deck(header, netlist, root, vgl, vgo, n=N_DRAWS):
    """n trim legs, switch on, gates and drains held where tg_trim's own legs sit (corner, trim point)."""
    sub = block_subckt("draw_leg", ("vgo", "vgl", "th1", "vss"),
                       cell_lines(os.path.join(root, "cells/tg_trim.spice"), LEG_LINES))
    body = sub + ["Vgl vglh 0 %.6f" % vgl[0], "Vgo vgoh 0 %.6f" % vgo[0]]
    for k in range(n):
        body += ["xl%03d d%03d vglh hi 0 draw_leg" % (k, k), "Vl%03d vgoh d%03d 0" % (k, k)]
    alters = ["alter vgl dc = %.6f" % vgl[1], "alter vgo dc = %.6f" % vgo[1]]
    return _deck("trim legs", header, netlist, body, ["i(vl%03d)" % k for k in range(n)],
                 lambda cond, k: _print("leg_%s_%03d" % (cond, k), "i(vl%03d)" % k), n,
                 trim_alters=alters)


def segment_deck(header, netlist, root, n=N_DRAWS):
    """n load segments, each at SEGMENT_V: prints its resistance."""
    sub = block_subckt("draw_segment", ("vdd", "rp1", "vss"),
                       cell_lines(os.path.join(root, "cells/tg_stage2.spice"), SEGMENT_LINES))
    body = list(sub)
    for k in range(n):
        body += ["xg%03d a%03d 0 0 draw_segment" % (k, k), "Vg%03d a%03d 0 %g" % (k, k, SEGMENT_V)]
    return _deck("load segments", header, netlist, body, ["i(vg%03d)" % k for k in range(n)],
                 lambda cond, k: _print("seg_%s_%03d" % (cond, k), "%g/(-i(vg%03d))" % (SEGMENT_V, k)),
                 n)


def _dev(inst, dev, param):
    return "@m.%s.%s.%s[%s]" % (inst, dev, NFET, param)


def pair_deck(header, netlist, root, o1, vcas, o2, itail, n=N_DRAWS):
    """n stage-2 pairs under their cascodes on their own ideal tails, both gates at o1, drains at o2
    (each a pair (corner, trim point)): per instance the pair's currents and gm."""
    sub = block_subckt("draw_pair", ("o1p", "o1n", "tail", "vcas", "o2p", "o2n", "vss"),
                       cell_lines(os.path.join(root, "cells/tg_stage2.spice"), PAIR_LINES))
    body = sub + ["Vo1 o1 0 %.6f" % o1[0], "Vcas vcas 0 %.6f" % vcas[0], "Vo2 o2 0 %.6f" % o2[0]]
    for k in range(n):
        body += ["xp%03d o1 o1 t%03d vcas o2 o2 0 draw_pair" % (k, k),
                 "It%03d t%03d 0 %.9g" % (k, k, itail[0])]
    alters = ["alter vo1 dc = %.6f" % o1[1], "alter vcas dc = %.6f" % vcas[1],
              "alter vo2 dc = %.6f" % o2[1]]
    alters += ["alter it%03d dc = %.9g" % (k, itail[1]) for k in range(n)]
    saves = [_dev("xp%03d" % k, dev, q) for k in range(n) for dev in ("xm1", "xm2") for q in ("id", "gm")]

    def prints(cond, k):
        x, q = "xp%03d" % k, "%s_%03d" % (cond, k)
        out = []
        for side, dev in (("1", "xm1"), ("2", "xm2")):
            out += _print("pid%s_%s" % (side, q), _dev(x, dev, "id"))
            out += _print("pgm%s_%s" % (side, q), _dev(x, dev, "gm"))
        return out
    return _deck("stage-2 pairs on ideal tails", header, netlist, body, saves, prints, n,
                 trim_alters=alters)


def diode_deck(header, netlist, root, o1, n=N_DRAWS):
    """n diode pairs of tg_lin with their tails in lin mode (cascode gate on vbc), o1 held at lin mode's
    common mode (corner, trim point): per instance gm + gds of each diode."""
    sub = block_subckt("draw_diodes", ("o1p", "o1n", "lc", "vbn", "vss"),
                       cell_lines(os.path.join(root, "cells/tg_lin.spice"), DIODE_LINES))
    body = sub + ["Vo1 o1 0 %.6f" % o1[0]]
    for k in range(n):
        body += ["xd%03d o1 o1 vbc vbn 0 draw_diodes" % k]
    saves = [_dev("xd%03d" % k, dev, q) for k in range(n) for dev in ("xmd1", "xmd2") for q in ("gm", "gds")]

    def prints(cond, k):
        x, q = "xd%03d" % k, "%s_%03d" % (cond, k)
        return (_print("gd1_%s" % q, "%s + %s" % (_dev(x, "xmd1", "gm"), _dev(x, "xmd1", "gds")))
                + _print("gd2_%s" % q, "%s + %s" % (_dev(x, "xmd2", "gm"), _dev(x, "xmd2", "gds"))))
    return _deck("lin mode's diode pairs", header, netlist, body, saves, prints, n,
                 trim_alters=["alter vo1 dc = %.6f" % o1[1]])


def reference_deck(header, netlist, root, vidac, n=N_DRAWS):
    """n copies of tg_bias's two mirrors, each fed a copy of the PTAT model's current into its NMOS
    diode; the NMOS copy feeds the PMOS diode, whose copy goes to idac, held where the shared tg_bias's
    sits (corner, trim point): per instance idac/iref."""
    lines = cell_lines(os.path.join(root, "cells/tg_bias.spice"), REFERENCE_LINES)
    sub = block_subckt("draw_reference", ("vdd", "vss", "vbn", "vpg", "idac"),
                       [_rewire(line, {"nx0": "vbn", "nx1": "vpg", "xp0": "vpg", "xp1": "idac"})
                        for line in lines])
    body = sub + ["Vidac idach 0 %.6f" % vidac[0]]
    for k in range(n):
        body += ["Fr%03d 0 vbn%03d viref 1" % (k, k),
                 "xr%03d vdd 0 vbn%03d vpg%03d idac%03d draw_reference" % (k, k, k, k),
                 "Vr%03d idac%03d idach 0" % (k, k)]
    saves = ["i(viref)"] + ["i(vr%03d)" % k for k in range(n)]
    return _deck("tg_bias's mirrors", header, netlist, body, saves,
                 lambda cond, k: _print("ref_%s_%03d" % (cond, k), "i(vr%03d)/i(viref)" % k), n,
                 trim_alters=["alter vidac dc = %.6f" % vidac[1]])


def _rewire(line, nodes):
    """A device line with its drain and source renamed by `nodes` (name: new name)."""
    t = line.split()
    t[1:4] = [nodes.get(x, x) for x in t[1:4]]
    return " ".join(t)


# ---- the figures of the runs --------------------------------------------------------------------
def names(block, n=N_DRAWS):
    """Every name that the block's deck prints."""
    keys = {"unit": ("unit",), "leg": ("leg",), "segment": ("seg",), "reference": ("ref",),
            "pair": ("pid1", "pgm1", "pid2", "pgm2"), "diodes": ("gd1", "gd2")}[block]
    out = ["%s_chk_%s" % (q, c) for c in CONDITIONS for q in ("vdd", "temp")]
    if block == "unit":
        out += ["%s_%s" % (h, c) for c in CONDITIONS for h in HELD]
    return out + ["%s_%s_%03d" % (key, c, k) for c in CONDITIONS for k in range(n) for key in keys]


def check_conditions(values, corner, block):
    """DrawError unless the corner's and the trim point's supply and temperature are the asked ones."""
    for cond, (vdd, temp) in zip(CONDITIONS, (corner, (TRIM_VDD, TRIM_TEMP))):
        if abs(values["vdd_chk_" + cond] - vdd) > 1e-6 or abs(values["temp_chk_" + cond] - temp) > 1e-6:
            raise DrawError("%s draws: ran at %g V, %g C where %g V, %g C was asked"
                            % (block, values["vdd_chk_" + cond], values["temp_chk_" + cond], vdd, temp))


def series(values, key, cond, n=N_DRAWS):
    return np.array([values["%s_%s_%03d" % (key, cond, k)] for k in range(n)])


def errors(block, values, n=N_DRAWS):
    """{parameter: (corner draws, trim-point draws)} of one block's run: relative errors, or the pair's
    offset in volts."""
    both = {}
    for cond in CONDITIONS:
        s = lambda key: series(values, key, cond, n)
        if block == "pair":
            i1, i2, g1, g2 = s("pid1"), s("pid2"), s("pgm1"), s("pgm2")
            if np.any(i1 <= 0) or np.any(i2 <= 0) or np.any(g1 <= 0) or np.any(g2 <= 0):
                raise DrawError("pair draws: a device carries no current")
            out = {"vos": (i1 - i2) / (0.5 * (g1 + g2)),
                   "gm_id": relative(0.5 * (g1 / i1 + g2 / i2))}
        elif block == "diodes":
            out = {"gd": relative(0.5 * (s("gd1") + s("gd2")))}
        else:
            key = {"unit": "unit", "leg": "leg", "segment": "seg", "reference": "ref"}[block]
            x = s(key)
            if np.any(x <= 0):
                raise DrawError("%s draws: a value is not positive" % block)
            out = {block: relative(x)}
        for param, e in out.items():
            both.setdefault(param, []).append(e)
    return {param: (v[0], v[1]) for param, v in both.items()}


def nominal_segment(values, n=N_DRAWS):
    """The mean segment resistance at the corner and at the trim point, ohms."""
    return tuple(float(np.mean(series(values, "seg", c, n))) for c in CONDITIONS)


def held(values):
    """{name: (corner, trim point)} of the potentials that the unit deck prints for the others."""
    return {h: (values[h + "_c"], values[h + "_t"]) for h in HELD}
