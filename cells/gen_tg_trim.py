#!/usr/bin/env python3
"""Writes cells/tg_trim.spice: the trim ratio mirror with 15 unary legs, its 4-to-15 thermometer
decoder, the PMOS turn, the reference diode and the cascode bias.

    python3 cells/gen_tg_trim.py > cells/tg_trim.spice

The mirror's ratio is (A + t)/(A + 15 - t): trim code t puts legs 1..t on the output side (vgo) and
the others on the diode side (vdi). The legs' gates (vgl) sit 0.15 V under idac, and a cascode on each
side, gate on idac, holds vdi and vgo at one potential whatever the supply. Each leg device is its own instance, so that each draws its own
mismatch; only the fixed A units carry m with mult.
"""
import sys

A = 109
LEGS = 15
LEG_STACK = 3
LEG = (0.5, 20.0)
SWITCH = (0.42, 0.15)
LOGIC = (0.42, 0.5)


def junctions(w):
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def device(name, d, g, s, b, kind, size, note="", mult=1):
    w, l = size
    line = f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w:g} l={l:g} nf=1 {junctions(w)}"
    if mult > 1:
        line += f" mult={mult} m={mult}"
    return line + (f"  $ {note}" if note else "")


def nfet(name, d, g, s, note=""):
    return device(name, d, g, s, "vss", "nfet", LOGIC, note)


def pfet(name, d, g, s, note=""):
    return device(name, d, g, s, "vdd", "pfet", LOGIC, note)


def inverter(name, out, a, note=""):
    return [nfet(name + "n", out, a, "vss", note), pfet(name + "p", out, a, "vdd")]


def nor2(name, out, a, b):
    return [nfet(name + "na", out, a, "vss"), nfet(name + "nb", out, b, "vss"),
            pfet(name + "pa", name + "_m", a, "vdd"), pfet(name + "pb", out, b, name + "_m")]


def nand2(name, out, a, b):
    return [nfet(name + "na", name + "_m", a, "vss"), nfet(name + "nb", out, b, name + "_m"),
            pfet(name + "pa", out, a, "vdd"), pfet(name + "pb", out, b, "vdd")]


def aoi21(name, out, a, b, c):
    """out = not (a or (b and c))"""
    return [nfet(name + "na", out, a, "vss"), nfet(name + "nb", name + "_n", b, "vss"),
            nfet(name + "nc", out, c, name + "_n"), pfet(name + "pa", name + "_p", a, "vdd"),
            pfet(name + "pb", out, b, name + "_p"), pfet(name + "pc", out, c, name + "_p")]


def decoder_gates():
    """(k, kind, inputs) for each thermometer line T_k = (t >= k), in an order that uses only lines
    made before. Each gate gives the complement th<k>b, and an inverter after it gives th<k>."""
    return [
        (8, "inv", ("t3",)),
        (4, "nor2", ("t3", "t2")),
        (12, "nand2", ("t3", "t2")),
        (2, "nor2", ("th4", "t1")),
        (6, "aoi21", ("th8", "th4", "t1")),
        (10, "aoi21", ("th12", "th8", "t1")),
        (14, "nand2", ("th12", "t1")),
        (1, "nor2", ("th2", "t0")),
        (3, "aoi21", ("th4", "th2", "t0")),
        (5, "aoi21", ("th6", "th4", "t0")),
        (7, "aoi21", ("th8", "th6", "t0")),
        (9, "aoi21", ("th10", "th8", "t0")),
        (11, "aoi21", ("th12", "th10", "t0")),
        (13, "aoi21", ("th14", "th12", "t0")),
        (15, "nand2", ("th14", "t0")),
    ]


def thermometer(code):
    """The levels of T_1..T_15 that decoder_gates() gives for a trim code, evaluated as logic."""
    bits = {"t3": (code >> 3) & 1, "t2": (code >> 2) & 1, "t1": (code >> 1) & 1, "t0": code & 1}
    lines = dict(bits)
    for k, kind, inputs in decoder_gates():
        x = [lines[i] for i in inputs]
        if kind == "inv":
            level = x[0]
        elif kind == "nor2":
            level = x[0] | x[1]
        elif kind == "nand2":
            level = x[0] & x[1]
        else:
            level = x[0] | (x[1] & x[2])
        lines[f"th{k}"] = level
    return [lines[f"th{k}"] for k in range(1, LEGS + 1)]


def decoder():
    lines = []
    for k, kind, inputs in decoder_gates():
        name, out = f"xd{k}", f"th{k}b"
        if kind == "inv":
            lines += inverter(name, out, *inputs, note="L 0.5 for low leakage")
        else:
            lines += {"nor2": nor2, "nand2": nand2, "aoi21": aoi21}[kind](name, out, *inputs)
        lines += inverter(name + "i", f"th{k}", out)
    return lines


def leg(k):
    """Leg k: LEG_STACK devices in series from node lk to vss, and its switch pair."""
    nodes = [f"l{k}"] + [f"l{k}_{j}" for j in range(LEG_STACK - 1, 0, -1)] + ["vss"]
    lines = []
    for j in range(LEG_STACK):
        note = "3 x 0.5/20 in series: sigma(I) 0.6 %" if k == 1 and j == 0 else ""
        lines.append(device(f"xl{k}s{j}", nodes[LEG_STACK - 1 - j], "vgl", nodes[LEG_STACK - j],
                            "vss", "nfet", LEG, note))
    lines.append(device(f"xl{k}o", "vgo", f"th{k}", f"l{k}", "vss", "nfet", SWITCH,
                        "minimum switch: 83 nA, V_DS of mV" if k == 1 else ""))
    lines.append(device(f"xl{k}d", "vdi", f"th{k}b", f"l{k}", "vss", "nfet", SWITCH))
    return lines


def fixed(name, drain, units=A, note=""):
    """units of the leg device in parallel, stacked like a leg."""
    nodes = [drain] + [f"{name}_{j}" for j in range(LEG_STACK - 1, 0, -1)] + ["vss"]
    lines = []
    for j in range(LEG_STACK):
        lines.append(device(f"x{name}s{j}", nodes[LEG_STACK - 1 - j], "vgl", nodes[LEG_STACK - j],
                            "vss", "nfet", LEG, note if j == 0 else "", mult=units))
    return lines


def netlist():
    out = ["* generated by cells/gen_tg_trim.py; edit the generator, then regenerate",
           ".subckt tg_trim vdd vss idac pd t3 t2 t1 t0 vgn vgc", "", "* power-down"]
    out += inverter("xipd", "pdb", "pd")
    out += [
        device("xpdt", "idac", "pd", "vss", "vss", "nfet", (0.42, 0.15), "minimum: holds nodes only"),
        device("xpdi", "vdi", "pd", "vss", "vss", "nfet", (0.42, 0.15), "the legs' buses, else afloat"),
        device("xpdo", "vgo", "pd", "vss", "vss", "nfet", (0.42, 0.15)),
        device("xpdn", "vgn", "pd", "vss", "vss", "nfet", (0.42, 0.15)),
        device("xpdc", "vgc", "pd", "vss", "vss", "nfet", (0.42, 0.15)),
        device("xpdp", "vgp", "pdb", "vdd", "vdd", "pfet", (0.42, 0.15)),
    ]
    out += ["", "* thermometer decoder, th k = (t >= k)"] + decoder()
    out += ["", "* ratio mirror (A + t)/(A + 15 - t), fixed units"]
    out += fixed("f", "vdi", note=f"A = {A}: 0.144 dB a step") + fixed("g", "vgo")
    for k in range(1, LEGS + 1):
        out += ["", f"* leg {k}"] + leg(k)
    out += [
        "", "* cascodes of the two sides, gates on idac: vdi and vgo sit V_GS below it at any supply",
        "xri idac vgl vss sky130_fd_pr__res_high_po_1p41 l=43  $ 0.1 V at 10 uA: the legs keep 0.1 V over vdsat",
        "xtd vgl idac vdi vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74"
        "  $ low threshold, W/L 20",
        "xto vpt idac vgo vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74"
        "  $ L 2: vgo holds while vpt follows vdd",
        "", "* mirror turn, cascoded from vpt = vgp - 0.18 V: the reference's copy keeps its V_DS at any supply",
        "xrv vgp vpt vss sky130_fd_pr__res_high_po_1p41 l=77  $ 0.18 V at 10 uA: xcd keeps 50 mV at ff_hot",
        "xpd xpd_d vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 "
        "mult=5 m=5  $ low threshold, W/L 20: vpt leaves xto room at 1.62 V",
        "xcd vgp vpt xpd_d vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=16 ad=23.2 as=25.52 pd=164.64 ps=181.104"
        "  $ W/L 80: xpd keeps V_DS over vdsat; L 2 for output resistance",
        "xpr xpr_d vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 "
        "mult=5 m=5",
        "xcr vgn vpt xpr_d vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=16 ad=23.2 as=25.52 pd=164.64 ps=181.104",
        "xpb vgc vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 "
        "mult=4 m=4  $ four unit currents: vgc recovers from a code step in 25 ns; a cascode gate, no cascode",
        "", "* reference: five units as cascoded diode, cascode bias",
        "xrs rsn vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        "mult=5 m=5  $ same unit as the array",
        "xrt rcs vdd rsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 "
        "ps=1.42 mult=5 m=5  $ on-switch copy",
        "xrc vgn vgc rcs vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        "mult=5 m=5",
        "xcb vgc vgc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 "
        "mult=4 m=4  $ W/L 1/12 a unit current: units' sources at 0.31 V",
        ".ends tg_trim",
    ]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    sys.stdout.write(netlist())
