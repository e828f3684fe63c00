"""The model bench (`python3 -m tg.model_bench`): the block simulations that tg.model reads at the corner
and at the trim point, the whole macro at code 63 to compare with, and the model's figures. The blocks'
figures stay in model_blocks.json in the run folder, from which the yield can be drawn again:

    python3 -m tg.model_bench yield --dies 100000 FOLDER...
"""

import argparse
import copy
import json
import math
import os
import sys

import numpy as np

from tg import model
from tg.post import PostError, read_columns
from tg.spice import (SimulationError, figure_lines, header_params, read_values, run_ngspice,
                      write_spiceinit)
from tg.trim import (FULL_CODE, GAIN_BITS, GAIN_FREQ_HZ, I_TAIL_PROBE, N_TRIM, TRIM_BITS,
                     TRIM_DEFAULT, TRIM_GAIN_CODE, TRIM_TEMP, TRIM_VDD, VTH_PROBE, VTH_TEMP, bits,
                     check_conditions, same_draws)

YIELD_DIES = 2000           # dies a run draws; `yield --dies` draws more from the saved blocks
YIELD_SEED = 1
GRID_MARGIN = 0.15          # the stage-2 sweep reaches 15 % beyond the array's currents, for drawn dies
NOISE_SWEEP = "dec 20 1k 1meg"

# the pair's halves: (pair device, its cascode, the cascode's drain)
HALVES = (("xm1", "xm3", "o2n"), ("xm2", "xm4", "o2p"))
DEVICE = "@m.xs2.%s.msky130_fd_pr__nfet_01v8[%s]"
PARAMETERS = model.Stage2.KEYS
ADC_LOAD = ("Xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47",
            "Xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47")

FIGURES = ("gain63_err_db", "gain63_model_db", "gain63_macro_db", "dnl_lsb", "dnl_code", "inl_lsb",
           "inl_code", "range_db", "a1_db", "a2_63_db", "abuf_63_db", "alpha_63", "gout_rl2_63",
           "a2_eq_err_db", "vtail_err_mv", "sigma_u_pct", "group_fit_pct", "units_g5", "trim_code",
           "gain63_trimmed_db", "vin_uvrms", "vn1k_nv", "vn100k_nv", "yield_pct", "yield_dies")
INTEGERS = ("dnl_code", "inl_code", "units_g5", "trim_code", "yield_dies")


# ---- the decks ----------------------------------------------------------------------------------
def _preamble(title, header, netlist, override, klu=False):
    lines = ["* Texel-Gain model bench: " + title, ".include %s" % header,
             "* direct Newton fails at nearly every operating point of these decks after 100 iterations",
             ".option noopiter"]
    if klu:
        lines += ["* KLU solves faster; the noise decks keep the default, which .noise needs", ".option klu"]
    if override is not None:
        lines += ["* the trim point, after the corner's header: these lines win",
                  ".temp %g" % override[0], ".param vdd=%g" % override[1]]
    lines += [".include %s" % netlist]
    return lines


def _bias_lines(header):
    return [".include benches/ptat.inc"] + header_params(header) + [
            "Vdd vdd 0 {vdd}", "Vsup vsup 0 {vdd + ptat_dsup}", "Vpd pd 0 0",
            "xptat vsup 0 iref 0 tg_ptat",
            "xb vdd 0 iref pd vbn vbc vbnb vbcb idac tg_bias"]


def _check_lines():
    return ["* the run's own temperature, read back as a voltage",
            "Btchk tchk 0 V=temper", "Rtchk tchk 0 1meg",
            ".control", "* each ac keeps its operating point as a plot of its own, op1 after a destroy",
            "option keepopinfo"]


def _check_prints():
    return ["let vdd_chk = v(vdd)", "let temp_chk = v(tchk)", "print vdd_chk", "print temp_chk"]


def _print(name, expr):
    return ["let %s = %s" % (name, expr), "print %s" % name]


def macro_deck(header, netlist):
    """The whole macro at code 63, default trim: g63, it63 (the pair's tail current), vtail63."""
    lines = _preamble("the macro at code 63, default trim", header, netlist, None, klu=True)
    lines += [".include benches/harness.inc"] + header_params(header) + ["Vlpd lpd 0 0"]
    lines += ["Vl%s l%s 0 {vdd}" % (b, b) for b in GAIN_BITS]
    lines += ["Vl%s l%s 0 %s" % (b, b, "{vdd}" if b == "t3" else "0") for b in TRIM_BITS]
    lines += ["Vsp sp 0 dc 0.9 ac 0.5", "Vsn sn 0 dc 0.9 ac -0.5"]
    lines += _check_lines()
    lines += ["ac lin 1 %g %g" % (GAIN_FREQ_HZ, GAIN_FREQ_HZ)]
    lines += _print("g63", "mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))")
    lines += ["setplot op1"] + _check_prints()
    lines += _print("it63", I_TAIL_PROBE) + _print("vtail63", "v(xdut.tail)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def array_deck(header, netlist, override, v_high, vtail):
    """tg_dac on tg_trim, tail at vtail: i_cNN for codes 0..63 (trim 8), i_tNN for trims 0..15 (code 63),
    then vth_probe as tg.trim reads it. The trim point keeps the corner macro's vtail: the array's current
    moves 0.01 % for 0.1 V."""
    lines = _preamble("the drawn array on tg_trim, tail held at the macro's code-63 voltage",
                      header, netlist, override, klu=True)
    lines += _bias_lines(header)
    lines += ["xt vdd 0 idac pd t3 t2 t1 t0 vgn vgc tg_trim",
              "xd vdd 0 vgn vgc tail g5 g4 g3 g2 g1 g0 tg_dac",
              "Vsense tail tailv 0", "Vtail tailv 0 %.6f" % vtail]
    lines += ["V%s %s 0 0" % (b, b) for b in GAIN_BITS + TRIM_BITS]
    lines += _check_lines()
    points = [("c%02d" % c, c, TRIM_DEFAULT) for c in range(model.N_CODES)]
    points += [("t%02d" % t, FULL_CODE, t) for t in range(N_TRIM)]
    for k, (label, code, trim) in enumerate(points):
        levels = dict(bits(code, GAIN_BITS), **bits(trim, TRIM_BITS))
        lines += ["alter v%s dc = %.6g" % (b, v_high * levels[b]) for b in GAIN_BITS + TRIM_BITS]
        lines += ["op"] + _print("i_" + label, "-i(vsense)")
        lines += (_check_prints() if k == 0 else []) + ["destroy all"]
    lines += ["* probe threshold at zero bias, as the trim bench reads it",
              "option temp=%g" % VTH_TEMP, "alter vpd dc = %.6g" % v_high]
    lines += ["alter v%s dc = 0" % b for b in GAIN_BITS + TRIM_BITS]
    lines += ["op"] + _print("vth_probe", VTH_PROBE.replace("xdut.", ""))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stage1_deck(header, netlist, override, name, itail):
    """Stage 1 through the 50 ohm sources, loaded by stage 2 at tail current itail: o1p_v, o1n_v,
    vcas_v, a1; NAME_gain.txt and NAME_noise.txt over the noise sweep."""
    lines = _preamble("stage 1 alone, loaded by stage 2", header, netlist, override)
    lines += _bias_lines(header)
    lines += ["Vsp sp 0 dc 0.9 ac 1", "Vsn sn 0 dc 0.9", "Rsp sp inp 50", "Rsn sn inn 50",
              "xs1 vdd 0 inp inn o1p o1n vbn vcas 0 tg_stage1",
              "* the linearizer, off in normal mode, loads o1",
              "xl vdd 0 o1p o1n vbn vbc 0 tg_lin",
              "* the next stage, on an ideal tail at the array's code-63 current",
              "xs2 vdd 0 o1p o1n tail vcas o2p o2n tg_stage2",
              "Itail tail 0 dc %.9g" % itail]
    lines += _check_lines()
    gain = "mag(v(o1p) - v(o1n)) / mag(v(inp) - v(inn))"
    lines += ["ac lin 1 %g %g" % (GAIN_FREQ_HZ, GAIN_FREQ_HZ)] + _print("a1", gain)
    lines += ["setplot op1"] + _check_prints() + _print("o1p_v", "v(o1p)") + _print("o1n_v", "v(o1n)")
    lines += _print("vcas_v", "v(vcas)") + ["destroy all"]
    lines += _noise_lines(name, "v(o1p,o1n)", "vsp", gain)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _noise_lines(name, output, source, gain):
    return ["ac " + NOISE_SWEEP, "let gain_f = " + gain, "wrdata %s_gain.txt gain_f" % name,
            "destroy all",
            "noise %s %s %s" % (output, source, NOISE_SWEEP), "setplot noise1",
            "wrdata %s_noise.txt onoise_spectrum" % name, "destroy all"]


def stage2_deck(header, netlist, override, name, o1p, o1n, vcas, currents, i_noise):
    """The cascoded pair into R_L2 at each tail current (point pNNN): per half H (0: xm1 under xm3,
    1: xm2 under xm4) gm1_H, gds1_H, gm3_H, gmb3_H, gds3_H, r_l2_H; vtail, o2p, o2n, a2; noise at
    i_noise into NAME_gain.txt and NAME_noise.txt."""
    lines = _preamble("the cascoded stage-2 pair into R_L2 over the tail current", header, netlist,
                      override)
    lines += _bias_lines(header)
    lines += ["Vo1p o1p 0 dc %.9g ac 0.5" % o1p, "Vo1n o1n 0 dc %.9g ac -0.5" % o1n,
              "Vcas vcas 0 dc %.9g" % vcas, "Itail tail 0 dc %.9g" % currents[0],
              "xs2 vdd 0 o1p o1n tail vcas o2p o2n tg_stage2",
              "* the next stage",
              "xbuf vdd 0 o2p o2n outp outn vbnb vbcb tg_buffer"] + list(ADC_LOAD)
    lines += _check_lines()
    gain = "mag(v(o2p) - v(o2n)) / mag(v(o1p) - v(o1n))"
    for k, i in enumerate(currents):
        p = "_p%03d" % k
        lines += ["alter itail dc = %.9g" % i, "ac lin 1 %g %g" % (GAIN_FREQ_HZ, GAIN_FREQ_HZ)]
        lines += _print("a2" + p, gain) + ["setplot op1"] + (_check_prints() if k == 0 else [])
        for h, (pair, cascode, drain) in enumerate(HALVES):
            q = "%d%s" % (h, p)
            lines += _print("gm1_" + q, DEVICE % (pair, "gm")) + _print("gds1_" + q, DEVICE % (pair, "gds"))
            lines += _print("gm3_" + q, DEVICE % (cascode, "gm"))
            lines += _print("gmb3_" + q, DEVICE % (cascode, "gmbs"))
            lines += _print("gds3_" + q, DEVICE % (cascode, "gds"))
            lines += _print("r_l2_" + q, "(v(vdd) - v(%s)) / %s" % (drain, DEVICE % (cascode, "id")))
        lines += _print("vtail" + p, "v(tail)") + _print("o2p" + p, "v(o2p)")
        lines += _print("o2n" + p, "v(o2n)") + ["destroy all"]
    lines += ["alter itail dc = %.9g" % i_noise] + _noise_lines(name, "v(o2p,o2n)", "vo1p", gain)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def buffer_deck(header, netlist, override, name, o2p, o2n, k_noise):
    """The buffer alone with the ADC's load at each (o2p, o2n) common mode (point pNNN): abuf; noise at
    point k_noise into NAME_gain.txt and NAME_noise.txt."""
    lines = _preamble("the buffer alone at stage 2's output common mode", header, netlist, override)
    lines += _bias_lines(header)
    lines += ["Vo2p o2p 0 dc %.9g ac 0.5" % o2p[0], "Vo2n o2n 0 dc %.9g ac -0.5" % o2n[0],
              "xbuf vdd 0 o2p o2n outp outn vbnb vbcb tg_buffer"] + list(ADC_LOAD)
    lines += _check_lines()
    gain = "mag(v(outp) - v(outn)) / mag(v(o2p) - v(o2n))"
    for k, (vp, vn) in enumerate(zip(o2p, o2n)):
        lines += ["alter vo2p dc = %.9g" % vp, "alter vo2n dc = %.9g" % vn,
                  "ac lin 1 %g %g" % (GAIN_FREQ_HZ, GAIN_FREQ_HZ)]
        lines += _print("abuf_p%03d" % k, gain)
        lines += (["setplot op1"] + _check_prints() if k == 0 else []) + ["destroy all"]
    lines += ["alter vo2p dc = %.9g" % o2p[k_noise], "alter vo2n dc = %.9g" % o2n[k_noise]]
    lines += _noise_lines(name, "v(outp,outn)", "vo2p", gain)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- running the blocks -------------------------------------------------------------------------
def _run(runner, folder, name, text, names, vdd, temp):
    # a noise sweep's files from an earlier run must not stand for this one's
    for suffix in ("_gain.txt", "_noise.txt"):
        if os.path.exists(os.path.join(folder, name + suffix)):
            os.remove(os.path.join(folder, name + suffix))
    out = runner(text, folder, name)
    values = read_values(out, ["vdd_chk", "temp_chk"] + list(names))
    check_conditions(values, vdd, temp, name)
    return values


def _spectrum(folder, name):
    """(frequency, gain, output noise density) of a block's noise sweep, from its two wrdata files."""
    try:
        f, gain = read_columns(os.path.join(folder, name + "_gain.txt"), 1)
        fn, noise = read_columns(os.path.join(folder, name + "_noise.txt"), 1)
    except PostError as e:
        raise SimulationError(str(e)) from None
    if f.size != fn.size or np.max(np.abs(f / fn - 1)) > 1e-9:
        raise SimulationError("%s: the ac and noise sweeps have different frequencies" % name)
    return f.tolist(), gain.tolist(), noise.tolist()


def grid_currents(code_currents, trim_currents):
    """The stage-2 sweep: the array's currents at every code (trim 8), at code 63 (every trim), code 32
    at every trim as the trim scales it, and a margin at each end; rising, none repeated."""
    codes = np.asarray(code_currents, dtype=float)
    trims = np.asarray(trim_currents, dtype=float)
    scale = trims / trims[TRIM_DEFAULT]
    points = np.concatenate([codes, trims, codes[TRIM_GAIN_CODE] * scale])
    low, high = points.min() * (1 - GRID_MARGIN), points.max() * (1 + GRID_MARGIN)
    points = np.sort(np.concatenate([points, [low, high]]))
    keep = np.concatenate([[True], np.diff(points) > 1e-6 * points[1:]])
    return points[keep]


def run_blocks(which, env, runner, vtail):
    """The array, stage 1, stage 2 and the buffer at the corner or at the trim point, as a dict."""
    header, netlist, folder = env["header"], env["netlist"], env["folder"]
    if which == "corner":
        override, vdd, temp = None, env["vdd"], env["temp"]
    else:
        override, vdd, temp = (TRIM_TEMP, TRIM_VDD), TRIM_VDD, TRIM_TEMP
    labels = ["i_c%02d" % c for c in range(model.N_CODES)] + ["i_t%02d" % t for t in range(N_TRIM)]
    v = _run(runner, folder, which + "_array", array_deck(header, netlist, override, vdd, vtail),
             labels + ["vth_probe"], vdd, temp)
    codes = [v["i_c%02d" % c] for c in range(model.N_CODES)]
    trims = [v["i_t%02d" % t] for t in range(N_TRIM)]
    block = {"vdd": vdd, "temp": temp, "code_currents": codes, "trim_currents": trims,
             "vth_probe": v["vth_probe"]}

    name = which + "_stage1"
    v = _run(runner, folder, name, stage1_deck(header, netlist, override, name, codes[FULL_CODE]),
             ["o1p_v", "o1n_v", "vcas_v", "a1"], vdd, temp)
    block.update(a1=v["a1"], o1p=v["o1p_v"], o1n=v["o1n_v"], vcas=v["vcas_v"],
                 stage1_noise=_spectrum(folder, name))

    grid = grid_currents(codes, trims)
    k63 = int(np.argmin(np.abs(grid - codes[FULL_CODE])))
    half_keys = ["%s_%d" % (key, h) for h in range(len(HALVES)) for key in PARAMETERS]
    keys = half_keys + ["vtail", "o2p", "o2n", "a2"]
    name = which + "_stage2"
    v = _run(runner, folder, name,
             stage2_deck(header, netlist, override, name, block["o1p"], block["o1n"], block["vcas"],
                         grid, grid[k63]),
             ["%s_p%03d" % (key, k) for k in range(grid.size) for key in keys], vdd, temp)
    block["stage2"] = {key: [v["%s_p%03d" % (key, k)] for k in range(grid.size)] for key in keys}
    block["stage2"]["current"] = grid.tolist()
    block["stage2_noise"] = _spectrum(folder, name)
    block["k63"] = k63

    name = which + "_buffer"
    o2p, o2n = block["stage2"]["o2p"], block["stage2"]["o2n"]
    v = _run(runner, folder, name, buffer_deck(header, netlist, override, name, o2p, o2n, k63),
             ["abuf_p%03d" % k for k in range(grid.size)], vdd, temp)
    block["abuf"] = [v["abuf_p%03d" % k] for k in range(grid.size)]
    block["buffer_noise"] = _spectrum(folder, name)
    return block


def simulate(env, runner=run_ngspice, root=None):
    """Every block run of the bench, as the dict that model_blocks.json keeps."""
    try:
        e = {"header": os.path.abspath(env["SIGNOFF_HEADER"]),
             "netlist": os.path.abspath(env["SIGNOFF_NETLIST"]), "folder": env["SIGNOFF_DIR"],
             "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"])}
    except KeyError as err:
        raise SimulationError("environment variable %s is not set" % err) from None
    write_spiceinit(e["folder"], os.getcwd() if root is None else root)
    macro = _run(runner, e["folder"], "macro", macro_deck(e["header"], e["netlist"]),
                 ["it63", "vtail63", "g63"], e["vdd"], e["temp"])
    blocks = {"corner_name": env.get("SIGNOFF_CORNER", "?"), "macro": macro}
    blocks["corner"] = run_blocks("corner", e, runner, macro["vtail63"])
    # a corner at the trim point would run the same decks again
    if e["vdd"] == TRIM_VDD and e["temp"] == TRIM_TEMP:
        blocks["trim"] = copy.deepcopy(blocks["corner"])
    else:
        blocks["trim"] = run_blocks("trim", e, runner, macro["vtail63"])
    same_draws(blocks["trim"]["vth_probe"], blocks["corner"]["vth_probe"])
    return blocks


# ---- the model from the blocks ------------------------------------------------------------------
def _half(s2, h):
    """One half's swept parameters."""
    return {key: s2["%s_%d" % (key, h)] for key in PARAMETERS}


def corner_model(block):
    """tg.model.Corner of one block dict."""
    s2 = block["stage2"]
    stage2 = model.Stage2(s2["current"], [_half(s2, h) for h in range(len(HALVES))])
    abuf = model.Curve(s2["current"], block["abuf"], "A_buf")
    trims = np.asarray(block["trim_currents"], dtype=float)
    return model.Corner(block["a1"], stage2, abuf, trims / trims[TRIM_DEFAULT],
                        block["code_currents"])


def _require(blocks):
    try:
        for which in ("corner", "trim"):
            b = blocks[which]
            for key in ("a1", "code_currents", "trim_currents", "stage2", "abuf", "k63",
                        "stage1_noise", "stage2_noise", "buffer_noise"):
                b[key]
        blocks["macro"]["g63"]
    except (KeyError, TypeError) as e:
        raise ValueError("model blocks lack %s" % e) from None


def figures(blocks, dies=YIELD_DIES, seed=YIELD_SEED):
    """Every figure of FIGURES from the block runs, and the model's gain of every code (default trim)."""
    _require(blocks)
    corner, trim_point = corner_model(blocks["corner"]), corner_model(blocks["trim"])
    b = blocks["corner"]
    gains = corner.gains()
    g63_model = 20 * math.log10(gains[FULL_CODE])
    g63_macro = 20 * math.log10(blocks["macro"]["g63"])
    dnl, dnl_code = model.dnl_abs_lsb(gains)
    inl, inl_code = model.inl_abs_lsb(gains)

    s2 = b["stage2"]
    k = b["k63"]
    i63 = b["code_currents"][FULL_CODE]
    a2_eq = np.mean([model.a2(*(np.asarray(s2["%s_%d" % (key, h)]) for key in PARAMETERS))
                     for h in range(len(HALVES))], axis=0)
    a2_err = np.max(np.abs(20 * np.log10(a2_eq / np.asarray(s2["a2"]))))

    groups, residual = model.group_currents(b["code_currents"])
    counts, _ = model.unit_counts(groups)
    sigma_u = model.sigma_unit(groups, counts)
    trim_code, g63_trimmed = model.trimmed(corner, trim_point)
    passed, drawn, _ = model.yield_mc(corner, trim_point, counts, sigma_u, dies, seed)

    f, a1f, s1 = b["stage1_noise"]
    f2, a2f, s2n = b["stage2_noise"]
    f3, abf, s3 = b["buffer_noise"]
    if not (np.allclose(f, f2, rtol=1e-9) and np.allclose(f, f3, rtol=1e-9)):
        raise ValueError("the blocks' noise sweeps have different frequencies")
    density, vin = model.input_noise(f, s1, a1f, s2n, a2f, s3, abf)
    fa = np.asarray(f)

    out = {"gain63_err_db": abs(g63_model - g63_macro), "gain63_model_db": g63_model,
           "gain63_macro_db": g63_macro, "dnl_lsb": dnl, "dnl_code": dnl_code, "inl_lsb": inl,
           "inl_code": inl_code, "range_db": 20 * math.log10(gains[FULL_CODE] / gains[0]),
           "a1_db": 20 * math.log10(b["a1"]), "a2_63_db": 20 * math.log10(corner.stage2(i63)),
           "abuf_63_db": 20 * math.log10(corner.abuf(i63)),
           "alpha_63": float(corner.stage2.alpha(i63)),
           "gout_rl2_63": float(corner.stage2.gout_rl2(i63)), "a2_eq_err_db": float(a2_err),
           "vtail_err_mv": 1e3 * (s2["vtail"][k] - blocks["macro"]["vtail63"]),
           "sigma_u_pct": 100 * sigma_u, "group_fit_pct": 100 * residual,
           "units_g5": int(counts[-1]), "trim_code": trim_code, "gain63_trimmed_db": g63_trimmed,
           "vin_uvrms": 1e6 * vin, "vn1k_nv": 1e9 * float(np.interp(1e3, fa, density)),
           "vn100k_nv": 1e9 * float(np.interp(1e5, fa, density)),
           "yield_pct": 100.0 * passed / drawn, "yield_dies": drawn}
    return out, gains


def write_outputs(folder, blocks, gains):
    with open(os.path.join(folder, "model_blocks.json"), "w") as f:
        json.dump(blocks, f, indent=1)
    with open(os.path.join(folder, "model_gain.txt"), "w") as f:
        for code, g in enumerate(gains):
            f.write("%d %.10e\n" % (code, g))


def read_blocks(folder):
    path = os.path.join(folder, "model_blocks.json")
    try:
        with open(path) as f:
            blocks = json.load(f)
    except OSError as e:
        raise ValueError("can't read %s: %s" % (path, e)) from None
    except json.JSONDecodeError as e:
        raise ValueError("garbled %s: %s" % (path, e)) from None
    if not isinstance(blocks, dict):
        raise ValueError("garbled %s: not an object" % path)
    return blocks


def main(argv=None, env=None, runner=run_ngspice, root=None):
    """The command bench, or `yield`; returns the exit status (0 only when every figure was made)."""
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ if env is None else env
    if argv and argv[0] == "yield":
        return _yield_main(argv[1:])
    if argv:
        print("usage: python3 -m tg.model_bench [yield --dies N FOLDER...]", file=sys.stderr)
        return 2
    try:
        blocks = simulate(env, runner, root)
        values, gains = figures(blocks)
        text = figure_lines(values, FIGURES, INTEGERS)
        write_outputs(env["SIGNOFF_DIR"], blocks, gains)
    except (SimulationError, ValueError, OSError) as e:
        print("model bench (%s): %s" % (env.get("SIGNOFF_CORNER", "?"), e), file=sys.stderr)
        return 1
    print(text)
    return 0


def _yield_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tg.model_bench yield")
    parser.add_argument("--dies", type=int, required=True)
    parser.add_argument("--seed", type=int, default=YIELD_SEED)
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for folder in args.folders:
        try:
            values, _ = figures(read_blocks(folder), dies=args.dies, seed=args.seed)
        except ValueError as e:
            print("%s: %s" % (folder, e), file=sys.stderr)
            status = 1
            continue
        print("%s: yield %.3f %% of %d dies, sigma_u %.4f %%, dnl %.4f LSB, trimmed gain %.4f dB"
              % (folder, values["yield_pct"], values["yield_dies"], values["sigma_u_pct"],
                 values["dnl_lsb"], values["gain63_trimmed_db"]))
    return status


if __name__ == "__main__":
    sys.exit(main())
