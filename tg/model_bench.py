"""The model bench (`python3 -m tg.model_bench`): the block simulations that tg.model reads at the corner
and at the trim point in both modes, the block mismatch runs of tg.draws, the whole macro at ten codes and
three trims in both modes to compare with, and the model's figures. The blocks' figures stay in
model_blocks.json in the run folder, from which the yield can be drawn again:

    python3 -m tg.model_bench yield --dies 100000 FOLDER...

The law bench (`python3 -m tg.model_bench law`) runs only what the model's gain of every code at the
corner needs, about a sixth of the model bench, and prints the model's DNL and INL from it.
"""

import argparse
import copy
import json
import math
import os
import sys

import numpy as np

from tg import draws, model
from tg.post import PostError, read_columns
from tg.spice import (SimulationError, figure_lines, header_params, read_values, run_ngspice,
                      write_spiceinit)
from tg.trim import (FULL_CODE, GAIN_BITS, GAIN_FREQ_HZ, I_TAIL_PROBE, N_TRIM, TRIM_BITS,
                     TRIM_DEFAULT, TRIM_GAIN_CODE, TRIM_TEMP, TRIM_VDD, VTH_PROBE, VTH_TEMP, bits,
                     check_conditions, g32_target_db, same_draws, LIN_GAIN63_TARGET_DB)

YIELD_DIES = 100000         # dies a run draws in each mode
YIELD_SEED = 1
GRID_MARGIN = 0.15          # the stage-2 sweep reaches 15 % beyond the array's currents, for drawn dies
NOISE_SWEEP = "dec 20 1k 1meg"
MODES = ("normal", "lin")
# lin mode's trimmed gain is judged against its own target with the specification's +-0.4 dB
LIN_WINDOW_DB = 0.4

# the array's currents: codes with one bit set, code 0, 31 and 63 at the default trim (the other codes
# are sums, which codes 31, 48 and 63 check), and code 63 at every trim
ARRAY_CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63)
# the macro against the model
AGREE_CODES = (63, 0, 1, 2, 4, 8, 16, 31, 32, 48)
AGREE_TRIMS = (8, 0, 15)
# the macro's first point alone (trims, codes): where the tail's potential is all that is needed, and in a
# mismatch sample, whose blocks draw apart from its macro, so that the other points compare nothing
FIRST_POINT = ((TRIM_DEFAULT,), (FULL_CODE,))

# the pair's halves: (pair device, its cascode, the cascode's drain)
HALVES = (("xm1", "xm3", "o2n"), ("xm2", "xm4", "o2p"))
DEVICE = "@m.xs2.%s.msky130_fd_pr__nfet_01v8[%s]"
S1_DEVICE = "@m.%s.msky130_fd_pr__nfet_01v8[%s]"
PARAMETERS = model.Stage2.KEYS
ADC_LOAD = ("Xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47",
            "Xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47")

# per mode; the lin mode's names end in _lin
MODE_FIGURES = ("gain63_err_db", "gain63_model_db", "gain63_macro_db", "gain_err_worst_db",
                "gain_err_code", "gain_err_trim", "dnl_lsb", "dnl_code", "inl_lsb", "inl_code",
                "range_db", "a1_db", "a2_63_db", "abuf_63_db", "alpha_63", "gout_rl2_63",
                "a2_eq_err_db", "vtail_err_mv", "trim_code", "gain63_trimmed_db", "vin_uvrms",
                "vn1k_nv", "vn100k_nv", "yield_pct", "yield_gain_pct", "yield_dnl_pct",
                "yield_step_pct", "trimmed_sigma_db")
MODE_INTEGERS = ("gain_err_code", "gain_err_trim", "dnl_code", "inl_code", "trim_code")
SIGMAS = ("u", "leg", "ref", "seg", "rl1_rs", "rl2", "rl2_ratio", "n", "gd", "share")


def lin_name(name):
    """A mode figure's name in lin mode."""
    if name.endswith("_db"):
        return name[:-3] + "_lin_db"
    if name.endswith("_pct"):
        return name[:-4] + "_lin_pct"
    return name + "_lin"


FIGURES = (MODE_FIGURES + tuple(lin_name(f) for f in MODE_FIGURES)
           + ("gain_err_codes_db", "lin_share", "group_fit_pct", "units_g5", "yield_dies", "draws")
           + tuple("sigma_%s_%s" % (k, q) for k in SIGMAS for q in ("pct", "lo_pct", "hi_pct"))
           + ("sigma_vos_mv", "sigma_vos_lo_mv", "sigma_vos_hi_mv"))
INTEGERS = (MODE_INTEGERS + tuple(lin_name(f) for f in MODE_INTEGERS)
            + ("units_g5", "yield_dies", "draws"))
# the figures of the macro's other points, which a mismatch sample does not run
SAMPLE_SKIPS = ("gain_err_worst_db", "gain_err_code", "gain_err_trim")
SAMPLE_FIGURES = tuple(f for f in FIGURES if f not in SAMPLE_SKIPS + tuple(lin_name(k) for k in SAMPLE_SKIPS)
                       + ("gain_err_codes_db",))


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


def macro_deck(header, netlist, lin, v_high, trims=AGREE_TRIMS, codes=AGREE_CODES):
    """The whole macro in one mode at each code and trim of codes x trims (first code 63, default
    trim): g_cCC_tTT; it63 (the pair's tail current) and vtail63 at code 63, default trim."""
    lines = _preamble("the macro at ten codes and three trims", header, netlist, None, klu=True)
    lines += [".include benches/harness.inc"] + header_params(header)
    lines += ["* the mode, after the harness's default", ".param lin=%d" % lin, "Vlpd lpd 0 0"]
    lines += ["Vl%s l%s 0 0" % (b, b) for b in GAIN_BITS + TRIM_BITS]
    lines += ["Vsp sp 0 dc 0.9 ac 0.5", "Vsn sn 0 dc 0.9 ac -0.5"]
    lines += _check_lines()
    gain = "mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))"
    first = True
    if (trims[0], codes[0]) != (TRIM_DEFAULT, FULL_CODE):
        raise ValueError("the macro deck starts at code 63, default trim")
    for trim in trims:
        for code in codes:
            levels = dict(bits(code, GAIN_BITS), **bits(trim, TRIM_BITS))
            lines += ["alter vl%s dc = %.6g" % (b, v_high * levels[b]) for b in GAIN_BITS + TRIM_BITS]
            lines += ["ac lin 1 %g %g" % (GAIN_FREQ_HZ, GAIN_FREQ_HZ)]
            lines += _print("g_c%02d_t%02d" % (code, trim), gain)
            if first:
                lines += ["setplot op1"] + _check_prints()
                lines += _print("it63", I_TAIL_PROBE) + _print("vtail63", "v(xdut.tail)")
                first = False
            lines += ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def macro_names(trims=AGREE_TRIMS, codes=AGREE_CODES):
    return ["g_c%02d_t%02d" % (c, t) for t in trims for c in codes] + ["it63", "vtail63"]


def array_deck(header, netlist, override, v_high, vtail):
    """tg_dac on tg_trim, tail at vtail: i_cNN for the codes of ARRAY_CODES (trim 8), i_tNN for trims
    0..15 (code 63), then vth_probe as tg.trim reads it. The trim point keeps the corner macro's vtail:
    the array's current moves 0.01 % for 0.1 V."""
    lines = _preamble("the drawn array on tg_trim, tail held at the macro's code-63 voltage",
                      header, netlist, override, klu=True)
    lines += _bias_lines(header)
    lines += ["xt vdd 0 idac pd t3 t2 t1 t0 vgn vgc tg_trim",
              "xd vdd 0 vgn vgc tail g5 g4 g3 g2 g1 g0 tg_dac",
              "Vsense tail tailv 0", "Vtail tailv 0 %.6f" % vtail]
    lines += ["V%s %s 0 0" % (b, b) for b in GAIN_BITS + TRIM_BITS]
    lines += _check_lines()
    for k, (label, code, trim) in enumerate(array_points()):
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


def array_points():
    """(label, code, trim) of the array deck, code 63 at the default trim once."""
    points = [("c%02d" % c, c, TRIM_DEFAULT) for c in ARRAY_CODES]
    return points + [("t%02d" % t, FULL_CODE, t) for t in range(N_TRIM)]


def stage1_deck(header, netlist, override, name, itail, lin):
    """Stage 1 in one mode through the 50 ohm sources, with tg_lin, loaded by stage 2 at tail current
    itail: o1p_v, o1n_v, vcas_v, a1, and G_L' (g_l) and a diode's gm + gds (g_d) a side; NAME_gain.txt
    and NAME_noise.txt over the noise sweep."""
    lines = _preamble("stage 1 alone with the linearizer, loaded by stage 2", header, netlist, override)
    lines += _bias_lines(header)
    lines += ["Vsp sp 0 dc 0.9 ac 1", "Vsn sn 0 dc 0.9", "Rsp sp inp 50", "Rsn sn inn 50",
              "Vlin lin 0 %s" % ("{vdd}" if lin else "0"),
              "xs1 vdd 0 inp inn o1p o1n vbn vcas lin tg_stage1",
              "xl vdd 0 o1p o1n vbn vbc lin tg_lin",
              "* the next stage, on an ideal tail at the array's code-63 current",
              "xs2 vdd 0 o1p o1n tail vcas o2p o2n tg_stage2",
              "Itail tail 0 dc %.9g" % itail]
    lines += _check_lines()
    gain = "mag(v(o1p) - v(o1n)) / mag(v(inp) - v(inn))"
    i_load = "%s + %s" % (S1_DEVICE % ("xs1.xm2", "id"), S1_DEVICE % ("xl.xmd1", "id"))
    lines += ["ac lin 1 %g %g" % (GAIN_FREQ_HZ, GAIN_FREQ_HZ)] + _print("a1", gain)
    lines += ["setplot op1"] + _check_prints() + _print("o1p_v", "v(o1p)") + _print("o1n_v", "v(o1n)")
    lines += _print("vcas_v", "v(vcas)") + _print("g_l", "(%s)/(v(vdd) - v(o1p))" % i_load)
    lines += _print("g_d", "%s + %s" % (S1_DEVICE % ("xl.xmd1", "gm"), S1_DEVICE % ("xl.xmd1", "gds")))
    lines += ["destroy all"] + _noise_lines(name, "v(o1p,o1n)", "vsp", gain)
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
    at every trim as the trim scales it, and a margin beyond code 0 at the lowest trim and code 63 at the
    highest; rising, none repeated."""
    codes = np.asarray(code_currents, dtype=float)
    trims = np.asarray(trim_currents, dtype=float)
    scale = trims / trims[TRIM_DEFAULT]
    points = np.concatenate([codes, trims, codes[TRIM_GAIN_CODE] * scale])
    low = min(points.min(), codes.min() * scale.min()) * (1 - GRID_MARGIN)
    high = max(points.max(), codes.max() * scale.max()) * (1 + GRID_MARGIN)
    points = np.sort(np.concatenate([points, [low, high]]))
    keep = np.concatenate([[True], np.diff(points) > 1e-6 * points[1:]])
    return points[keep]


def run_array(which, env, runner, vtail):
    """The array's currents at the corner or at the trim point: every code's from the groups."""
    header, netlist, folder = env["header"], env["netlist"], env["folder"]
    override, vdd, temp = _condition(which, env)
    points = array_points()
    v = _run(runner, folder, which + "_array", array_deck(header, netlist, override, vdd, vtail),
             ["i_" + label for label, _, _ in points] + ["vth_probe"], vdd, temp)
    measured = [v["i_c%02d" % c] for c in ARRAY_CODES]
    groups, residual = model.group_currents(ARRAY_CODES, measured)
    return {"vdd": vdd, "temp": temp, "array_codes": list(ARRAY_CODES), "array_currents": measured,
            "groups": groups.tolist(), "group_fit": residual,
            "code_currents": (model.code_bits() @ groups).tolist(),
            "trim_currents": [v["i_t%02d" % t] for t in range(N_TRIM)], "vth_probe": v["vth_probe"]}


def _condition(which, env):
    if which == "corner":
        return None, env["vdd"], env["temp"]
    return (TRIM_TEMP, TRIM_VDD), TRIM_VDD, TRIM_TEMP


def run_blocks(which, mode, env, runner, array):
    """Stage 1, stage 2 and the buffer in one mode at the corner or at the trim point, as a dict that
    holds the array's figures too."""
    header, netlist, folder = env["header"], env["netlist"], env["folder"]
    override, vdd, temp = _condition(which, env)
    block = copy.deepcopy(array)
    codes, trims = block["code_currents"], block["trim_currents"]
    tag = which + ("_lin" if mode == "lin" else "")

    name = tag + "_stage1"
    v = _run(runner, folder, name,
             stage1_deck(header, netlist, override, name, codes[FULL_CODE], mode == "lin"),
             ["o1p_v", "o1n_v", "vcas_v", "a1", "g_l", "g_d"], vdd, temp)
    block.update(a1=v["a1"], o1p=v["o1p_v"], o1n=v["o1n_v"], vcas=v["vcas_v"], g_l=v["g_l"],
                 g_d=v["g_d"], stage1_noise=_spectrum(folder, name))

    grid = grid_currents(codes, trims)
    k63 = int(np.argmin(np.abs(grid - codes[FULL_CODE])))
    half_keys = ["%s_%d" % (key, h) for h in range(len(HALVES)) for key in PARAMETERS]
    keys = half_keys + ["vtail", "o2p", "o2n", "a2"]
    name = tag + "_stage2"
    v = _run(runner, folder, name,
             stage2_deck(header, netlist, override, name, block["o1p"], block["o1n"], block["vcas"],
                         grid, grid[k63]),
             ["%s_p%03d" % (key, k) for k in range(grid.size) for key in keys], vdd, temp)
    block["stage2"] = {key: [v["%s_p%03d" % (key, k)] for k in range(grid.size)] for key in keys}
    block["stage2"]["current"] = grid.tolist()
    block["stage2_noise"] = _spectrum(folder, name)
    block["k63"] = k63

    name = tag + "_buffer"
    o2p, o2n = block["stage2"]["o2p"], block["stage2"]["o2n"]
    v = _run(runner, folder, name, buffer_deck(header, netlist, override, name, o2p, o2n, k63),
             ["abuf_p%03d" % k for k in range(grid.size)], vdd, temp)
    block["abuf"] = [v["abuf_p%03d" % k] for k in range(grid.size)]
    block["buffer_noise"] = _spectrum(folder, name)
    return block


def run_draws(env, runner, root, blocks):
    """The block mismatch runs at the corner and the trim point: {block: {parameter: [corner draws,
    trim-point draws]}} and the mean segment."""
    header, netlist, folder = env["header"], env["netlist"], env["folder"]
    c, t = blocks["corner"], blocks["trim"]
    cl, tl = blocks["corner_lin"], blocks["trim_lin"]
    cm = lambda b: 0.5 * (b["o1p"] + b["o1n"])
    o2 = lambda b: 0.5 * (b["stage2"]["o2p"][b["k63"]] + b["stage2"]["o2n"][b["k63"]])
    out = {}

    def run(block, text):
        name = "draws_" + block
        values = read_values(runner(text, folder, name), draws.names(block))
        draws.check_conditions(values, (env["vdd"], env["temp"]), block)
        out[block] = {k: [a.tolist(), b.tolist()] for k, (a, b) in draws.errors(block, values).items()}
        return values

    held = draws.held(run("unit", draws.unit_deck(header, netlist, root, blocks["macro"]["vtail63"])))
    run("leg", draws.leg_deck(header, netlist, root, held["vgl"], held["vgo"]))
    out["segment_ohm"] = list(draws.nominal_segment(run("segment", draws.segment_deck(header, netlist,
                                                                                       root))))
    run("pair", draws.pair_deck(header, netlist, root, (cm(c), cm(t)), (c["vcas"], t["vcas"]),
                                (o2(c), o2(t)),
                                (c["code_currents"][FULL_CODE], t["code_currents"][FULL_CODE])))
    run("diodes", draws.diode_deck(header, netlist, root, (cm(cl), cm(tl))))
    run("reference", draws.reference_deck(header, netlist, root, held["idac"]))
    return out


def mismatch_sample(header):
    """True when the run's header switches the kit's mismatch on (MC_MM_SWITCH)."""
    lines = header_params(header, ("mc_mm_switch",))
    return bool(lines) and float(lines[-1].split("=", 1)[1]) != 0


def _environment(env, root):
    try:
        e = {"header": os.path.abspath(env["SIGNOFF_HEADER"]),
             "netlist": os.path.abspath(env["SIGNOFF_NETLIST"]), "folder": env["SIGNOFF_DIR"],
             "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"])}
    except KeyError as err:
        raise SimulationError("environment variable %s is not set" % err) from None
    write_spiceinit(e["folder"], root)
    return e


def simulate(env, runner=run_ngspice, root=None):
    """Every block run of the bench, as the dict that model_blocks.json keeps."""
    root = os.getcwd() if root is None else root
    e = _environment(env, root)
    agreement = not mismatch_sample(e["header"])
    points = (AGREE_TRIMS, AGREE_CODES) if agreement else FIRST_POINT
    blocks = {"corner_name": env.get("SIGNOFF_CORNER", "?"), "agreement": agreement}
    for mode in MODES:
        tag = "macro" + ("_lin" if mode == "lin" else "")
        blocks[tag] = _run(runner, e["folder"], tag, macro_deck(e["header"], e["netlist"],
                                                                mode == "lin", e["vdd"], *points),
                           macro_names(*points), e["vdd"], e["temp"])
    # a corner at the trim point would run the same decks again
    at_trim_point = e["vdd"] == TRIM_VDD and e["temp"] == TRIM_TEMP
    arrays = {"corner": run_array("corner", e, runner, blocks["macro"]["vtail63"])}
    arrays["trim"] = (copy.deepcopy(arrays["corner"]) if at_trim_point
                      else run_array("trim", e, runner, blocks["macro"]["vtail63"]))
    same_draws(arrays["trim"]["vth_probe"], arrays["corner"]["vth_probe"])
    for mode in MODES:
        suffix = "_lin" if mode == "lin" else ""
        blocks["corner" + suffix] = run_blocks("corner", mode, e, runner, arrays["corner"])
        blocks["trim" + suffix] = (copy.deepcopy(blocks["corner" + suffix]) if at_trim_point
                                   else run_blocks("trim", mode, e, runner, arrays["trim"]))
    blocks["draws"] = run_draws(e, runner, root, blocks)
    return blocks


def simulate_law(env, runner=run_ngspice, root=None):
    """The runs of the gain law alone: the macro's first point for the tail's potential, the array and
    the blocks in normal mode at the corner. Each deck is the full bench's own, so each figure equals
    the full bench's."""
    root = os.getcwd() if root is None else root
    e = _environment(env, root)
    macro = _run(runner, e["folder"], "macro", macro_deck(e["header"], e["netlist"], False, e["vdd"],
                                                         *FIRST_POINT),
                 macro_names(*FIRST_POINT), e["vdd"], e["temp"])
    array = run_array("corner", e, runner, macro["vtail63"])
    return {"corner_name": env.get("SIGNOFF_CORNER", "?"), "macro": macro,
            "corner": run_blocks("corner", "normal", e, runner, array)}


LAW_FIGURES = ("dnl_lsb", "dnl_code", "inl_lsb", "inl_code", "range_db", "units_g5")
LAW_INTEGERS = ("dnl_code", "inl_code", "units_g5")


def law_figures(blocks):
    """The figures of LAW_FIGURES: the model's gain of every code at the corner, default trim."""
    b = blocks["corner"]
    gains = corner_model(b).gains()
    dnl, dnl_code = model.dnl_abs_lsb(gains)
    inl, inl_code = model.inl_abs_lsb(gains)
    counts, _ = model.unit_counts(b["groups"])
    return {"dnl_lsb": dnl, "dnl_code": dnl_code, "inl_lsb": inl, "inl_code": inl_code,
            "range_db": 20 * math.log10(gains[FULL_CODE] / gains[0]), "units_g5": int(counts[-1])}, gains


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


def stage1_model(block, r_seg, lin):
    return model.Stage1(block["a1"], r_seg, lin=lin, g_l=block["g_l"], g_d=block["g_d"])


BLOCK_KEYS = ("a1", "g_l", "g_d", "code_currents", "trim_currents", "groups", "stage2", "abuf", "k63",
              "stage1_noise", "stage2_noise", "buffer_noise")


def _require(blocks):
    try:
        for which in ("corner", "trim", "corner_lin", "trim_lin"):
            for key in BLOCK_KEYS:
                blocks[which][key]
            for key in ["%s_%d" % (p, h) for h in range(len(HALVES)) for p in PARAMETERS] + [
                    "current", "vtail", "o2p", "o2n", "a2"]:
                blocks[which]["stage2"][key]
        points = (AGREE_TRIMS, AGREE_CODES) if blocks.get("agreement", True) else FIRST_POINT
        for tag in ("macro", "macro_lin"):
            for key in macro_names(*points):
                blocks[tag][key]
        d = blocks["draws"]
        for block, params in DRAW_PARAMS.items():
            for p in params:
                if len(d[block][p]) != 2:
                    raise KeyError("draws of " + p)
        d["segment_ohm"][1]
    except (KeyError, TypeError, IndexError) as e:
        raise ValueError("model blocks lack %s" % e) from None


# the parameters of each block's draws, and the name that the yield draws each by
DRAW_PARAMS = {"unit": ("unit",), "leg": ("leg",), "segment": ("segment",), "reference": ("reference",),
               "pair": ("vos", "gm_id"), "diodes": ("gd",)}


def spreads(d):
    """{parameter: stats} of every drawn parameter (tg.draws.stats)."""
    out = {}
    for block, params in DRAW_PARAMS.items():
        for p in params:
            out[p] = draws.stats(*d[block][p])
    return out


def yield_spreads(st, lin):
    """The (sigma at the corner, at the trim point, correlation) that tg.model.yield_dies draws."""
    out = {k: (st[k]["sigma"], st[k]["sigma_t"], st[k]["rho"]) for k in model.DRAWN if k in st}
    if not lin:
        out["gd"] = (0.0, 0.0, 1.0)
    return out


def mode_figures(blocks, mode, st, dies, seed):
    """Every figure of MODE_FIGURES in one mode, its gains at every code (default trim) and its worst
    error against the macro."""
    suffix = "_lin" if mode == "lin" else ""
    b, bt = blocks["corner" + suffix], blocks["trim" + suffix]
    macro = blocks["macro" + suffix]
    corner, trim_point = corner_model(b), corner_model(bt)
    seg_c, seg_t = blocks["draws"]["segment_ohm"]
    lin = mode == "lin"
    s1c, s1t = stage1_model(b, seg_c, lin), stage1_model(bt, seg_t, lin)

    gains = corner.gains()
    g63_model = 20 * math.log10(gains[FULL_CODE])
    g63_macro = 20 * math.log10(macro["g_c63_t%02d" % TRIM_DEFAULT])
    worst, worst_code, worst_trim = -1.0, 0, 0
    for t in AGREE_TRIMS if blocks.get("agreement", True) else ():
        g_model = corner.gains(t)
        for c in AGREE_CODES:
            err = abs(20 * math.log10(g_model[c] / macro["g_c%02d_t%02d" % (c, t)]))
            if err > worst:
                worst, worst_code, worst_trim = err, c, t
    dnl, dnl_code = model.dnl_abs_lsb(gains)
    inl, inl_code = model.inl_abs_lsb(gains)

    s2 = b["stage2"]
    k = b["k63"]
    i63 = b["code_currents"][FULL_CODE]
    a2_eq = np.mean([model.a2(*(np.asarray(s2["%s_%d" % (key, h)]) for key in PARAMETERS))
                     for h in range(len(HALVES))], axis=0)
    a2_err = np.max(np.abs(20 * np.log10(a2_eq / np.asarray(s2["a2"]))))

    target = g32_target_db(lin=lin)
    g32 = trim_point.gain(trim_point.trim_scale * trim_point.code_currents[TRIM_GAIN_CODE])
    trim_code = int(model.pick_trim(20 * np.log10(g32), target))
    g63_trimmed = float(20 * math.log10(corner.gains(trim_code)[FULL_CODE]))

    counts, _ = model.unit_counts(b["groups"])
    die_c = model.Die(corner, s1c, b["groups"], counts)
    die_t = model.Die(trim_point, s1t, bt["groups"], counts)
    if lin:
        window = (LIN_GAIN63_TARGET_DB - LIN_WINDOW_DB, LIN_GAIN63_TARGET_DB + LIN_WINDOW_DB)
    else:
        window = (model.GAIN63_MIN_DB, model.GAIN63_MAX_DB)
    y = model.yield_dies(die_c, die_t, yield_spreads(st, lin), dies, seed, target, window)

    f, a1f, s1 = b["stage1_noise"]
    f2, a2f, s2n = b["stage2_noise"]
    f3, abf, s3 = b["buffer_noise"]
    if not (np.allclose(f, f2, rtol=1e-9) and np.allclose(f, f3, rtol=1e-9)):
        raise ValueError("the blocks' noise sweeps have different frequencies")
    density, vin = model.input_noise(f, s1, a1f, s2n, a2f, s3, abf)
    fa = np.asarray(f)
    pct = lambda key: 100.0 * y[key] / y["dies"]
    out = {"gain63_err_db": abs(g63_model - g63_macro), "gain63_model_db": g63_model,
           "gain63_macro_db": g63_macro, "gain_err_worst_db": worst, "gain_err_code": worst_code,
           "gain_err_trim": worst_trim, "dnl_lsb": dnl, "dnl_code": dnl_code, "inl_lsb": inl,
           "inl_code": inl_code, "range_db": 20 * math.log10(gains[FULL_CODE] / gains[0]),
           "a1_db": 20 * math.log10(b["a1"]), "a2_63_db": 20 * math.log10(corner.stage2(i63)),
           "abuf_63_db": 20 * math.log10(corner.abuf(i63)),
           "alpha_63": float(corner.stage2.alpha(i63)),
           "gout_rl2_63": float(corner.stage2.gout_rl2(i63)), "a2_eq_err_db": float(a2_err),
           "vtail_err_mv": 1e3 * (s2["vtail"][k] - macro["vtail63"]),
           "trim_code": trim_code, "gain63_trimmed_db": g63_trimmed,
           "vin_uvrms": 1e6 * vin, "vn1k_nv": 1e9 * float(np.interp(1e3, fa, density)),
           "vn100k_nv": 1e9 * float(np.interp(1e5, fa, density)),
           "yield_pct": pct("all"), "yield_gain_pct": pct("gain"), "yield_dnl_pct": pct("dnl"),
           "yield_step_pct": pct("step"), "trimmed_sigma_db": y["gain_sigma_db"]}
    if not blocks.get("agreement", True):
        out = {key: value for key, value in out.items() if key not in SAMPLE_SKIPS}
    if lin:
        out = {lin_name(key): value for key, value in out.items()}
    return out, gains


def sigma_figures(st, share):
    """The sigma of every drawn parameter at the corner with its 95 % interval, in % (the offset in mV).
    R_L1/R_s, R_L2's mean and the R_L2 pair's ratio follow from the segment's: R_L1 is 84 segments in
    all (two sides of three chains of 14), R_s 18, R_L2 8 a side; the diodes' share (relative) from g_d's
    and the segment's."""
    out = {}
    names = {"u": "unit", "leg": "leg", "ref": "reference", "seg": "segment", "n": "gm_id", "gd": "gd"}
    for short, key in names.items():
        x = st[key]
        out.update({"sigma_%s_pct" % short: 100 * x["sigma"], "sigma_%s_lo_pct" % short: 100 * x["low"],
                    "sigma_%s_hi_pct" % short: 100 * x["high"]})
    n1 = 2 * model.R_L1_CHAINS * model.R_L1_SEGMENTS
    ns = model.R_S_CHAINS * model.R_S_SEGMENTS
    n2 = model.R_L2_SEGMENTS
    for short, k in (("rl1_rs", math.sqrt(1 / n1 + 1 / ns)), ("rl2", math.sqrt(1 / (2 * n2))),
                     ("rl2_ratio", math.sqrt(2 / n2))):
        for q in ("", "lo_", "hi_"):
            out["sigma_%s_%spct" % (short, q)] = k * out["sigma_seg_%spct" % q]
    # the diodes' share s = g_d/(g_d + G_L') a side moves by (1 - s) of g_d's and R_L1''s errors; R_L1' is
    # 54 segments in all
    n1s = 2 * model.R_L1_CHAINS * (model.R_L1_SEGMENTS - model.R_L1_SHORTED)
    for q in ("", "lo_", "hi_"):
        out["sigma_share_%spct" % q] = (1 - share) * math.hypot(out["sigma_gd_%spct" % q],
                                                                out["sigma_seg_%spct" % q] / math.sqrt(n1s))
    x = st["vos"]
    out.update(sigma_vos_mv=1e3 * x["sigma"], sigma_vos_lo_mv=1e3 * x["low"],
               sigma_vos_hi_mv=1e3 * x["high"])
    return out


def figures(blocks, dies=YIELD_DIES, seed=YIELD_SEED):
    """Every figure of FIGURES from the block runs, and the model's gain of every code in normal mode
    (default trim)."""
    _require(blocks)
    st = spreads(blocks["draws"])
    out, gains = mode_figures(blocks, "normal", st, dies, seed)
    lin, _ = mode_figures(blocks, "lin", st, dies, seed)
    out.update(lin)
    b = blocks["corner"]
    counts, _ = model.unit_counts(b["groups"])
    bl = blocks["corner_lin"]
    share = float(model.diode_share(bl["g_d"], bl["g_l"]))
    if blocks.get("agreement", True):
        out["gain_err_codes_db"] = max(out["gain_err_worst_db"], out["gain_err_worst_lin_db"])
    out.update(lin_share=share,
               group_fit_pct=100 * b["group_fit"], units_g5=int(counts[-1]), yield_dies=dies,
               draws=len(blocks["draws"]["unit"]["unit"][0]))
    out.update(sigma_figures(st, share))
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
    if argv not in ([], ["law"]):
        print("usage: python3 -m tg.model_bench [law | yield --dies N FOLDER...]", file=sys.stderr)
        return 2
    try:
        if argv:
            blocks = simulate_law(env, runner, root)
            values, gains = law_figures(blocks)
            text = figure_lines(values, LAW_FIGURES, LAW_INTEGERS)
        else:
            blocks = simulate(env, runner, root)
            values, gains = figures(blocks)
            text = figure_lines(values, FIGURES if blocks["agreement"] else SAMPLE_FIGURES, INTEGERS)
        write_outputs(env["SIGNOFF_DIR"], blocks, gains)
    except (SimulationError, ValueError, OSError) as e:
        print("model bench (%s): %s" % (env.get("SIGNOFF_CORNER", "?"), e), file=sys.stderr)
        return 1
    print(text)
    return 0


# one line of `yield` per folder and mode (doc/datasheet.py reads it)
YIELD_FORMAT = ("%s: %s mode, %d dies: yield %.3f %%, gain %.3f %%, DNL %.3f %%, trim step %.3f %%, "
                "trimmed gain sigma %.4f dB; sigma_u %.3f %%, leg %.3f %%, reference %.3f %%, segment %.3f %%, "
                "V_os %.3f mV, n %.4f %%, g_d %.3f %%")


def _yield_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tg.model_bench yield")
    parser.add_argument("--dies", type=int, required=True)
    parser.add_argument("--seed", type=int, default=YIELD_SEED)
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for folder in args.folders:
        try:
            v, _ = figures(read_blocks(folder), dies=args.dies, seed=args.seed)
        except ValueError as e:
            print("%s: %s" % (folder, e), file=sys.stderr)
            status = 1
            continue
        for mode, q in (("normal", lambda n: n), ("lin", lin_name)):
            print(YIELD_FORMAT % (folder, mode, v["yield_dies"], v[q("yield_pct")], v[q("yield_gain_pct")],
                                  v[q("yield_dnl_pct")], v[q("yield_step_pct")], v[q("trimmed_sigma_db")],
                                  v["sigma_u_pct"], v["sigma_leg_pct"], v["sigma_ref_pct"],
                                  v["sigma_seg_pct"], v["sigma_vos_mv"], v["sigma_n_pct"],
                                  v["sigma_gd_pct"] if mode == "lin" else 0.0))
    return status


if __name__ == "__main__":
    sys.exit(main())
