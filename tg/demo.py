"""Print the gain of every code as a table, from the dnl bench's dnl_gain.txt (make demo).

    python3 -m tg.demo build/signoff/texel_gain.sim.dnl/spec/dnl/tt/dnl_gain.txt
"""

import math
import sys

from tg import measure, post


def table(gains):
    """Lines of the table: code, gain (V/V), gain (dB), the law (code + 4)/67 * G(63) in dB, DNL (LSB)."""
    if len(gains) != measure.N_CODES:
        raise post.PostError("expected %d gains, found %d" % (measure.N_CODES, len(gains)))
    dnl = measure.dnl_lsb(gains)
    g63 = gains[-1]
    lines = ["code  gain(V/V)  gain(dB)  law(dB)  DNL(LSB)"]
    for code, g in enumerate(gains):
        law = 20 * math.log10((code + measure.LAW_OFFSET) / (63 + measure.LAW_OFFSET) * g63)
        d = "%+8.3f" % dnl[code - 1] if code else "       -"
        lines.append("%4d  %9.4f  %8.3f  %7.3f  %s" % (code, g, 20 * math.log10(g), law, d))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m tg.demo DNL_GAIN_TXT", file=sys.stderr)
        return 2
    try:
        _, gains = post.read_columns(argv[0], 1)
        lines = table(list(gains))
    except (post.PostError, ValueError) as e:
        print("tg.demo: %s" % e, file=sys.stderr)
        return 1
    print("Texel-Gain at tt, 1.8 V, 27 C, default trim (schematic, dnl bench, gain at 10 kHz)")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
