"""The committed tg_dac netlist is the output of its generator, and has every unit as its own instance."""

import re
import subprocess
import sys
from pathlib import Path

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
