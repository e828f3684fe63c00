#!/usr/bin/env python3
"""Writes cells/tg_trim.spice: the trim ratio mirror with 15 unary legs, its 4-to-15 thermometer
decoder, the PMOS turn, the reference diode and the cascode bias.

    python3 cells/gen_tg_trim.py > cells/tg_trim.spice

The mirror's ratio is (A + t)/(A + 15 - t): trim code t puts legs 1..t on the output side (vgp) and
the others on the diode side (idac). Each leg device is its own instance, so that each draws its own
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
        lines.append(device(f"xl{k}s{j}", nodes[LEG_STACK - 1 - j], "idac", nodes[LEG_STACK - j],
                            "vss", "nfet", LEG, note))
    lines.append(device(f"xl{k}o", "vgp", f"th{k}", f"l{k}", "vss", "nfet", SWITCH,
                        "minimum switch: 83 nA, V_DS of mV" if k == 1 else ""))
    lines.append(device(f"xl{k}d", "idac", f"th{k}b", f"l{k}", "vss", "nfet", SWITCH))
    return lines


def fixed(name, drain):
    """A fixed units of the leg device, stacked like a leg."""
    nodes = [drain] + [f"{name}_{j}" for j in range(LEG_STACK - 1, 0, -1)] + ["vss"]
    lines = []
    for j in range(LEG_STACK):
        note = f"A = {A}: 0.144 dB a step" if name == "f" and j == 0 else ""
        lines.append(device(f"x{name}s{j}", nodes[LEG_STACK - 1 - j], "idac", nodes[LEG_STACK - j],
                            "vss", "nfet", LEG, note, mult=A))
    return lines


def netlist():
    out = ["* generated by cells/gen_tg_trim.py; edit the generator, then regenerate",
           ".subckt tg_trim vdd vss idac pd t3 t2 t1 t0 vgn vgc", "", "* power-down"]
    out += inverter("xipd", "pdb", "pd")
    out += [
        device("xpdt", "idac", "pd", "vss", "vss", "nfet", (0.42, 0.15), "minimum: holds nodes only"),
        device("xpdn", "vgn", "pd", "vss", "vss", "nfet", (0.42, 0.15)),
        device("xpdc", "vgc", "pd", "vss", "vss", "nfet", (0.42, 0.15)),
        device("xpdp", "vgp", "pdb", "vdd", "vdd", "pfet", (0.42, 0.15)),
    ]
    out += ["", "* thermometer decoder, th k = (t >= k)"] + decoder()
    out += ["", "* ratio mirror (A + t)/(A + 15 - t), fixed units"]
    out += fixed("f", "idac") + fixed("g", "vgp")
    for k in range(1, LEGS + 1):
        out += ["", f"* leg {k}"] + leg(k)
    out += [
        "", "* mirror turn",
        "xpd vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "mult=5 m=5  $ L 4 for output conductance",
        "xpr vgn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "mult=5 m=5",
        "xpb vgc vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "mult=4 m=4  $ four unit currents: vgc recovers from a code step in 25 ns",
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
