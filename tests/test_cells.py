"""The committed tg_dac and tg_trim netlists are their generators' output; every unit and trim leg is its own
instance; the array's select drivers follow their bits with equal drivers and loads; the trim decoder,
read at switch level, is a thermometer of the trim code."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_tg_dac_is_its_generators_output():
    out = subprocess.run([sys.executable, str(ROOT / "cells" / "gen_tg_dac.py")], check=True,
                         capture_output=True, text=True).stdout
    assert out == (ROOT / "cells" / "tg_dac.spice").read_text()


def test_tg_dac_has_67_separate_units():
    text = (ROOT / "cells" / "tg_dac.spice").read_text()
    sources = re.findall(r"^xu(\d+)s\s+\S+\s+vgn\s", text, re.M)
    assert sorted(int(k) for k in sources) == list(range(67))
    # no unit device carries a multiplier (copies made with m share one mismatch draw)
    for line in text.splitlines():
        if re.match(r"^xu\d+[stcd]\s", line):
            assert " m=" not in line and "mult=" not in line, line


def _size(line):
    return tuple(float(re.search(r"\b%s=(\S+)" % key, line).group(1)) for key in ("w", "l"))


def test_tg_dac_select_lines_follow_their_bits():
    text = (ROOT / "cells" / "tg_dac.spice").read_text()
    bits = ("g5", "g4", "g3", "g2", "g1", "g0")
    drivers = [d for d in _devices(text) if re.fullmatch(r"x(%s)[ids][np]" % "|".join(bits), d[0])]
    assert len(drivers) == 6 * len(bits)
    for code in range(64):
        inputs = {bit: code >> (5 - k) & 1 for k, bit in enumerate(bits)}
        levels = _switch_level(drivers, inputs)
        for bit, level in inputs.items():
            assert levels.get(bit + "_select") == level, (code, bit)
            assert levels.get(bit + "_dump") == 1 - level, (code, bit)


def test_tg_dac_select_and_dump_lines_are_driven_and_loaded_alike():
    text = (ROOT / "cells" / "tg_dac.spice").read_text()
    devices = {d[0]: d for d in _devices(text)}
    gates = {}
    for name, d, g, s, kind, line in devices.values():
        gates.setdefault(g, []).append(_size(line))
    for bit, units in (("g5", 32), ("g4", 16), ("g3", 8), ("g2", 4), ("g1", 2), ("g0", 1)):
        for side in "np":
            assert _size(devices["x%ss%s" % (bit, side)][5]) == _size(devices["x%sd%s" % (bit, side)][5])
        assert devices["x%ssn" % bit][1] == bit + "_select" and devices["x%sdn" % bit][1] == bit + "_dump"
        assert len(gates[bit + "_select"]) == len(gates[bit + "_dump"]) == units
        assert sorted(gates[bit + "_select"]) == sorted(gates[bit + "_dump"])


def test_tg_trim_is_its_generators_output():
    out = subprocess.run([sys.executable, str(ROOT / "cells" / "gen_tg_trim.py")], check=True,
                         capture_output=True, text=True).stdout
    assert out == (ROOT / "cells" / "tg_trim.spice").read_text()


def _devices(text):
    """(name, drain, gate, source, kind, line) of each kit MOS line of a netlist."""
    found = []
    for line in text.splitlines():
        m = re.match(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__([np])fet_01v8\s", line)
        if m:
            found.append(m.groups() + (line,))
    return found


def test_tg_trim_has_15_separate_legs_each_with_its_switch_pair():
    devices = {d[0]: d for d in _devices((ROOT / "cells" / "tg_trim.spice").read_text())}
    for k in range(1, 16):
        stack = [d for name, d in devices.items() if re.fullmatch(r"xl%ds\d+" % k, name)]
        assert len(stack) == 3
        for d in stack:
            assert d[2] == "vgl"
            assert " m=" not in d[5] and "mult=" not in d[5], d[5]
        assert devices["xl%do" % k][1:4] == ("vgo", "th%d" % k, "l%d" % k)
        assert devices["xl%dd" % k][1:4] == ("vdi", "th%db" % k, "l%d" % k)
    assert not [n for n in devices if re.fullmatch(r"xl(0|1[6-9]|[2-9]\d)\D.*", n)]


def _switch_level(devices, inputs):
    """Logic levels of every node of static CMOS made of the given devices, by switch level: an nfet
    conducts with its gate at 1, a pfet with its gate at 0; a node is 1 when it reaches vdd, 0 when it
    reaches vss, through conducting devices. Raises on a node that reaches both or neither."""
    levels = dict(inputs, vdd=1, vss=0)
    for _ in range(len(devices)):
        edges = {}
        for name, d, g, s, kind, _ in devices:
            if g in levels and levels[g] == (1 if kind == "n" else 0):
                edges.setdefault(d, set()).add(s)
                edges.setdefault(s, set()).add(d)

        def reach(rail):
            seen, todo = {rail}, [rail]
            while todo:
                for nxt in edges.get(todo.pop(), ()):
                    if nxt not in seen and nxt not in inputs and nxt not in ("vdd", "vss"):
                        seen.add(nxt)
                        todo.append(nxt)
            return seen
        high, low = reach("vdd"), reach("vss")
        both = (high & low) - {"vdd", "vss"}
        assert not both, "a path from vdd to vss through %s" % sorted(both)
        new = dict(levels)
        new.update({n: 1 for n in high if n not in inputs})
        new.update({n: 0 for n in low if n not in inputs})
        if new == levels:
            break
        levels = new
    return levels


def _thermometer_misses(text):
    """(code, line) for each decoder line th<k>, th<k>b of a netlist that is not (code >= k) and
    its complement."""
    logic = [d for d in _devices(text) if d[0].startswith("xd")]
    misses = []
    for code in range(16):
        bits = {"t3": code >> 3 & 1, "t2": code >> 2 & 1, "t1": code >> 1 & 1, "t0": code & 1}
        levels = _switch_level(logic, bits)
        for k in range(1, 16):
            if levels.get("th%d" % k) != (1 if code >= k else 0):
                misses.append((code, "th%d" % k))
            if levels.get("th%db" % k) != (0 if code >= k else 1):
                misses.append((code, "th%db" % k))
    return misses


def test_tg_trim_decoder_is_a_thermometer_of_the_trim_code():
    text = (ROOT / "cells" / "tg_trim.spice").read_text()
    assert len([d for d in _devices(text) if d[0].startswith("xd")]) > 60
    assert _thermometer_misses(text) == []


def test_thermometer_check_sees_a_miswired_gate():
    text = (ROOT / "cells" / "tg_trim.spice").read_text()
    # gate 6 fed from t0 in place of t1: codes 5 and 6 come out wrong
    wrong = text.replace("xd6nc th6b t1 ", "xd6nc th6b t0 ").replace("xd6pc th6b t1 ", "xd6pc th6b t0 ")
    assert wrong != text
    misses = _thermometer_misses(wrong)
    assert (5, "th6") in misses and (6, "th6") in misses


def test_switch_level_leaves_an_undriven_node_open():
    # an inverter whose nfet gate is on the wrong input: with a = 1, b = 0 neither device conducts
    devices = [("xa", "y", "b", "vss", "n", ""), ("xb", "y", "a", "vdd", "p", "")]
    assert "y" not in _switch_level(devices, {"a": 1, "b": 0})
    assert _switch_level(devices, {"a": 0, "b": 0})["y"] == 1
    assert _switch_level(devices, {"a": 1, "b": 1})["y"] == 0
    with pytest.raises(AssertionError):
        _switch_level(devices, {"a": 0, "b": 1})     # both conduct: vdd to vss
