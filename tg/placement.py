"""Placement figures of the tail DAC array: each group's centroid error and the DNL that threshold
gradients and the drawn vss drop cause through the placement.

    python3 -m tg.placement layout/tg_dac_placement.txt [--gds GDS --sources SOURCES]

The table (layout/tg_dac_placement.txt, read by layout/tg_dac.tcl too) holds `#` comment lines, one line
`pitch X Y` (unit-cell pitch in um) before the rows, then R rows of C tokens, R and C odd, each token one
of g5 g4 g3 g2 g1 g0 on d. The first row is the top of the array. The outer ring holds only d.

The table is refused (PlacementError) when it is missing, lacks a valid pitch line, has rows of unequal
length, even dimensions, an unknown token, a ring site that is not d, or a group with no unit, since a
group with no unit has no centroid and no current. Group sizes other than 32/16/8/4/2/1/4 are read
as drawn: the DNL then shows the missing or extra units, and units_nominal prints 0.

Unit current: I_i = I_u*(1 - GM_ID*dVth_i), dVth_i = GRADIENT*(x_i*cos(a) + y_i*sin(a)) about the
array's centre, first order. I_tail(code) = the on units plus the groups selected by the code's bits;
DNL is tg.measure.dnl_lsb of I_tail over codes 0 to 63, worst over the gradient's direction a.

The quadratic gradients use the same first-order current with x, y in um about the array's centre:
dVth_i = QUADRATIC_V*(x_i/R)^2 (x2), QUADRATIC_V*(y_i/R)^2 (y2) and QUADRATIC_V*x_i*y_i/R^2 (xy),
with QUADRATIC_V 1 mV at R = 100 um, so a unit 100 um from the centre along x (x2) or along the diagonal
(xy, at x = y = 100 um) is shifted by 1 mV. Each gives its worst |DNL| and the code where it falls.

The vss figure takes each unit's source rise above the vss pin from tg.ir_drop on the drawn GDS and its
sources file, at --unit-ua per unit (2.8 uA by default, the ff_hot current). A rise dV at a unit's
source lowers its current by the factor GM_ID*dV, as a threshold shift of dV would. Each source point
is mapped to its site by position: column floor(X/pitch_x), row from the bottom floor(Y/pitch_y). A
point off the grid, on a dummy site, on a site of another group or on a site taken twice, and a unit
site without a point, are refused (PlacementError).
"""

import argparse
import math
import os
import sys

import numpy as np

from tg import ir_drop, measure

GROUPS = ("g5", "g4", "g3", "g2", "g1", "g0")     # bit 5 .. bit 0 of the gain code
ALWAYS_ON = "on"
DUMMY = "d"
TOKENS = GROUPS + (ALWAYS_ON, DUMMY)
NOMINAL_UNITS = {"g5": 32, "g4": 16, "g3": 8, "g2": 4, "g1": 2, "g0": 1, "on": 4}

GRADIENT_V_PER_UM = 1e-3 / 100.0     # 1 mV of threshold per 100 um
ANGLE_STEPS = 1440                   # gradient direction scanned in 0.25 degree steps
QUADRATIC_V = 1e-3                   # at QUADRATIC_UM from the centre
QUADRATIC_UM = 100.0
QUADRATIC = {
    "x2": lambda x, y: x * x,
    "y2": lambda x, y: y * y,
    "xy": lambda x, y: x * y,
}

# unit source gm/ID at 2.01 uA, tt (doc/design_notes.rst)
GM_ID = 8.356


class PlacementError(ValueError):
    """A placement table that can't be read."""


class Placement:
    """A parsed table: pitch (x, y) in um and the grid of tokens, row 0 at the top."""

    def __init__(self, pitch, grid):
        self.pitch = pitch
        self.grid = grid
        self.rows = len(grid)
        self.cols = len(grid[0])

    def sites(self, token):
        """(x, y) in pitches about the centre of every site holding token; y grows upward."""
        rc, cc = self.rows // 2, self.cols // 2
        return np.array([(c - cc, rc - r) for r, row in enumerate(self.grid)
                         for c, t in enumerate(row) if t == token], dtype=float).reshape(-1, 2)

    def units(self, token):
        return sum(row.count(token) for row in self.grid)

    def offsets(self):
        """(x, y) in um of every site about the array's centre, each rows x cols; y grows upward."""
        cols, rows = np.meshgrid(np.arange(self.cols), np.arange(self.rows))
        return (cols - self.cols // 2) * self.pitch[0], (self.rows // 2 - rows) * self.pitch[1]


def parse(text, name="placement"):
    """A Placement from the table's text, or PlacementError."""
    pitch = None
    grid = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = "%s line %d" % (name, number)
        if words[0] == "pitch":
            if pitch is not None:
                raise PlacementError("%s: a second pitch line" % where)
            if grid:
                raise PlacementError("%s: the pitch line must come before the rows" % where)
            if len(words) != 3:
                raise PlacementError("%s: pitch needs two numbers, X and Y in um" % where)
            try:
                pitch = (float(words[1]), float(words[2]))
            except ValueError:
                raise PlacementError("%s: pitch %s %s is not two numbers" % (where, words[1], words[2]))
            if not all(math.isfinite(p) and p > 0 for p in pitch):
                raise PlacementError("%s: pitch must be finite and positive" % where)
            continue
        unknown = [w for w in words if w not in TOKENS]
        if unknown:
            raise PlacementError("%s: unknown token %r (allowed: %s)" % (where, unknown[0], " ".join(TOKENS)))
        if grid and len(words) != len(grid[0]):
            raise PlacementError("%s: %d sites, the first row has %d" % (where, len(words), len(grid[0])))
        grid.append(words)

    if pitch is None:
        raise PlacementError("%s: no pitch line" % name)
    if not grid:
        raise PlacementError("%s: no rows" % name)
    rows, cols = len(grid), len(grid[0])
    if rows % 2 == 0 or cols % 2 == 0:
        raise PlacementError("%s: %d x %d sites; both must be odd so that a site sits at the centre"
                             % (name, rows, cols))
    if rows < 3 or cols < 3:
        raise PlacementError("%s: %d x %d sites leave no core inside the ring" % (name, rows, cols))
    for r in range(rows):
        for c in range(cols):
            ring = r in (0, rows - 1) or c in (0, cols - 1)
            if ring and grid[r][c] != DUMMY:
                raise PlacementError("%s: ring site row %d column %d holds %s, not d"
                                     % (name, r + 1, c + 1, grid[r][c]))
    placement = Placement(pitch, grid)
    for token in GROUPS + (ALWAYS_ON,):
        if placement.units(token) == 0:
            raise PlacementError("%s: group %s has no unit" % (name, token))
    return placement


def read(path):
    if not os.path.isfile(path):
        raise PlacementError("missing placement table %s" % path)
    with open(path) as f:
        return parse(f.read(), path)


def centroid_error(placement, token):
    """(x, y) of the group's centroid from the array's centre, in pitches."""
    return tuple(float(v) for v in placement.sites(token).mean(axis=0))


def shifted_currents(placement, dvth, gm_id=GM_ID):
    """I_tail/I_u for codes 0..63 with a threshold shift dvth (V) per site, an array rows x cols."""
    dvth = np.asarray(dvth, dtype=float)
    tokens = np.array(placement.grid)

    def group_current(token):
        return float(np.sum(1.0 - gm_id * dvth[tokens == token]))

    base = group_current(ALWAYS_ON)
    weights = [group_current(g) for g in GROUPS]
    codes = np.arange(measure.N_CODES)
    bits = (codes[:, None] >> np.arange(len(GROUPS) - 1, -1, -1)) & 1
    return base + bits @ np.array(weights)


def tail_currents(placement, angle, gradient=GRADIENT_V_PER_UM, gm_id=GM_ID):
    """I_tail/I_u for codes 0..63 under a threshold gradient (V/um) pointing at angle (rad)."""
    x, y = placement.offsets()
    return shifted_currents(placement, gradient * (x * math.cos(angle) + y * math.sin(angle)), gm_id)


def quadratic_currents(placement, kind, size=QUADRATIC_V, gm_id=GM_ID):
    """I_tail/I_u for codes 0..63 under the quadratic gradient kind (x2, y2, xy) of size V at 100 um."""
    x, y = placement.offsets()
    return shifted_currents(placement, size * QUADRATIC[kind](x / QUADRATIC_UM, y / QUADRATIC_UM), gm_id)


def worst_code(currents):
    """(worst |DNL| in LSB, its code) of I_tail over codes 0..63."""
    # rounding keeps float noise of an exact centroid from naming a worst code
    dnl = np.round(measure.dnl_lsb(currents), 12)
    i = int(np.argmax(np.abs(dnl)))
    return float(abs(dnl[i])), i + 1


def worst_dnl(placement, gradient=GRADIENT_V_PER_UM, gm_id=GM_ID, steps=ANGLE_STEPS):
    """(worst |DNL| in LSB, its angle in degrees, its code) over the gradient's direction."""
    worst = (-1.0, 0.0, 0)
    for k in range(steps):
        angle = 2 * math.pi * k / steps
        dnl, code = worst_code(tail_currents(placement, angle, gradient, gm_id))
        if dnl > worst[0]:
            worst = (dnl, math.degrees(angle), code)
    return worst


def site_rises(placement, units, rises):
    """Each unit's rise (V) placed on its site by position, an array rows x cols (0 on dummies)."""
    px, py = placement.pitch
    out = np.zeros((placement.rows, placement.cols))
    taken = np.zeros(out.shape, dtype=bool)
    if len(units) != len(rises):
        raise PlacementError("%d source points but %d rises" % (len(units), len(rises)))
    for number, (unit, rise) in enumerate(zip(units, rises), 1):
        where = "source point %d (%s at %.3f, %.3f um)" % (number, unit.group, unit.x, unit.y)
        c = math.floor(unit.x / px)
        r = placement.rows - 1 - math.floor(unit.y / py)
        if not (0 <= r < placement.rows and 0 <= c < placement.cols):
            raise PlacementError("%s lies off the %d x %d grid" % (where, placement.rows, placement.cols))
        site = placement.grid[r][c]
        if site != unit.group:
            raise PlacementError("%s falls on row %d column %d, which holds %s" % (where, r + 1, c + 1, site))
        if taken[r, c]:
            raise PlacementError("%s falls on row %d column %d, taken already" % (where, r + 1, c + 1))
        taken[r, c] = True
        out[r, c] = rise
    missing = (np.array(placement.grid) != DUMMY) & ~taken
    if missing.any():
        r, c = (int(v) for v in np.argwhere(missing)[0])
        raise PlacementError("no source point on row %d column %d (%s)"
                             % (r + 1, c + 1, placement.grid[r][c]))
    return out


def figures(placement, vss=None):
    """The module's figures as (name, value) pairs; vss is a tg.ir_drop result on the drawing, or None."""
    out = [("rows", placement.rows), ("cols", placement.cols),
           ("pitch_x_um", placement.pitch[0]), ("pitch_y_um", placement.pitch[1])]
    for token in GROUPS + (ALWAYS_ON,):
        out.append(("units_%s" % token, placement.units(token)))
    nominal = all(placement.units(t) == n for t, n in NOMINAL_UNITS.items())
    out.append(("units_nominal", int(nominal)))
    worst_centroid = 0.0
    for token in GROUPS + (ALWAYS_ON,):
        x, y = centroid_error(placement, token)
        worst_centroid = max(worst_centroid, abs(x), abs(y))
        out += [("centroid_%s_x_pitch" % token, x), ("centroid_%s_y_pitch" % token, y)]
    out.append(("centroid_max_pitch", worst_centroid))
    dnl, angle, code = worst_dnl(placement)
    no_gradient = float(np.max(np.abs(measure.dnl_lsb(tail_currents(placement, 0.0, gradient=0.0)))))
    out += [("gm_id", GM_ID), ("gradient_mv_per_100um", GRADIENT_V_PER_UM * 1e5),
            ("dnl_gradient_lsb", dnl), ("dnl_gradient_angle_deg", angle),
            ("dnl_gradient_code", code), ("dnl_no_gradient_lsb", no_gradient)]
    out.append(("quadratic_mv_at_100um", QUADRATIC_V * 1e3))
    for kind in QUADRATIC:
        dnl, code = worst_code(quadratic_currents(placement, kind))
        out += [("dnl_%s_lsb" % kind, dnl), ("dnl_%s_code" % kind, code)]
    if vss is not None:
        dnl, code = worst_code(shifted_currents(placement, site_rises(placement, vss.units, vss.rises)))
        out += [("vss_unit_ua", vss.unit_current * 1e6), ("vss_rise_max_mv", float(np.max(vss.rises)) * 1e3),
                ("dnl_vss_lsb", dnl), ("dnl_vss_code", code)]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tg.placement")
    parser.add_argument("table")
    parser.add_argument("--gds")
    parser.add_argument("--sources")
    parser.add_argument("--unit-ua", type=float, default=ir_drop.UNIT_CURRENT_UA)
    args = parser.parse_args(argv)
    if (args.gds is None) != (args.sources is None):
        print("tg.placement: --gds and --sources go together", file=sys.stderr)
        return 2
    if not (math.isfinite(args.unit_ua) and args.unit_ua > 0):
        print("tg.placement: --unit-ua must be finite and positive", file=sys.stderr)
        return 2
    try:
        table = read(args.table)
        vss = None
        if args.gds is not None:
            vss = ir_drop.solve(args.gds, ir_drop.read_sources(args.sources), args.unit_ua * 1e-6)
        result = figures(table, vss)
    except (PlacementError, ir_drop.IrDropError) as e:
        print("tg.placement: %s" % e, file=sys.stderr)
        return 1
    for name, value in result:
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
