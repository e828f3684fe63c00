"""IR drop of the DAC array's vss return: how far each unit's source sits above the vss pin.

    python3 -m tg.ir_drop GDS SOURCES [--unit-ua 2.8]

The vss net is the metal (metal1 to metal5, joined by via1 to via4) connected to any `vss` label on metal
in the top cell. A pin shape (datatype 16) under a label makes the whole pin shape the pin, otherwise the
label's point is the pin. Every pin is held at 0 V. Each metal is cut into a rectilinear grid at the edges
of its vss shapes, its vias, the pins and the source points, with no cell longer than CELL_MAX_UM.
Neighbouring cells are joined by R_sheet*(half lengths)/(shared edge), and the layers by each via cut's
resistance spread over the cut's area (only the part of a cut covered by both metals conducts).

SOURCES (build/layout/tg_dac.sources) holds `#` comment lines and one line `GROUP X_UM Y_UM` per unit,
the point on metal1 where that unit's source current enters the vss wiring. Every unit draws the same
current, since its source conducts at every code. The rise of a unit is its point's potential, and
r_worst_ohm is the resistance from the pins to the worst unit's point with the other units idle.

The array's bounds (check) apply at UNIT_CURRENT_UA. The worst unit may sit at most RISE_MAX_MV above the
pin, and the unit rises may spread (max - min) by at most SPREAD_MAX_MV. The drawing without its metal4
straps over the columns breaks both.

A missing or unreadable GDS, no vss pin, an empty or garbled sources file, a source point off vss metal
and a source with no metal path to a pin are refused (IrDropError).
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.sparse import csgraph
from scipy.sparse import linalg

import klayout.db as db

PORT = "vss"

# sheet resistance in ohm/sq, typical: rm1..rm5 in $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/
# res_typical__cap_typical.spice (libs.tech/magic/sky130A.tech gives the same under `resist`)
METALS = (
    ("metal1", (68, 20), 0.125),
    ("metal2", (69, 20), 0.125),
    ("metal3", (70, 20), 0.047),
    ("metal4", (71, 20), 0.047),
    ("metal5", (72, 20), 0.0285),
)

# via below metal k+1: GDS layer, the kit's cut side in um, ohm per cut (rcvia, rcvia2, rcvia3,
# rcvia4 in the same file); a cut drawn larger counts as its area in standard cuts
VIAS = (
    ("via1", (68, 44), 0.15, 4.5),
    ("via2", (69, 44), 0.20, 3.41),
    ("via3", (70, 44), 0.20, 3.41),
    ("via4", (71, 44), 0.80, 0.38),
)

LABEL_DATATYPES = (5, 16, 20)      # label, pin and drawing purposes
PIN_DATATYPE = 16

CELL_MAX_UM = 1.0
POINT_HALF_UM = 0.05               # a source or a bare label is a cell of 0.1 um about its point
UNIT_CURRENT_UA = 2.8              # ff_hot unit current, the worst corner
RISE_MAX_MV = 0.1
SPREAD_MAX_MV = 0.02


class IrDropError(ValueError):
    """An input that can't be judged."""


@dataclass
class Unit:
    group: str
    x: float
    y: float


@dataclass
class Result:
    units: list
    unit_current: float            # A
    rises: np.ndarray              # V, one per unit in the sources file's order
    r_worst: float                 # ohm
    pins: int
    nodes: int

    @property
    def worst(self):
        return int(np.argmax(self.rises))

    @property
    def least(self):
        return int(np.argmin(self.rises))


def read_sources(path):
    """The units of a sources file, in its order."""
    if not os.path.isfile(path):
        raise IrDropError("missing sources file %s" % path)
    try:
        with open(path) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise IrDropError("unreadable sources file %s: %s" % (path, e))
    units = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = "%s line %d" % (path, number)
        if len(words) != 3:
            raise IrDropError("%s: %d words, a unit line is GROUP X_UM Y_UM" % (where, len(words)))
        try:
            x, y = float(words[1]), float(words[2])
        except ValueError:
            raise IrDropError("%s: %s %s is not two numbers" % (where, words[1], words[2]))
        if not (math.isfinite(x) and math.isfinite(y)):
            raise IrDropError("%s: the point must be finite" % where)
        units.append(Unit(words[0], x, y))
    if not units:
        raise IrDropError("%s: no unit lines" % path)
    return units


def read_layout(path):
    """(layout, top cell) of a GDS file with one top cell."""
    if not os.path.isfile(path):
        raise IrDropError("missing GDS %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise IrDropError("unreadable GDS %s: %s" % (path, str(e).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise IrDropError("%s: %d top cells, one expected" % (path, len(tops)))
    return layout, tops[0]


def _region(layout, top, gds_layer):
    index = layout.find_layer(*gds_layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def find_pins(layout, top):
    """[(metal index, pin Region, label point)] for every vss label on metal in the top cell."""
    pins = []
    for k, (_, (number, _), _) in enumerate(METALS):
        pin_index = layout.find_layer(number, PIN_DATATYPE)
        pin_shapes = db.Region(top.shapes(pin_index)) if pin_index is not None else db.Region()
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string != PORT:
                    continue
                point = shape.text_pos
                mark = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                area = pin_shapes.interacting(mark)
                if area.is_empty():
                    half = round(POINT_HALF_UM / layout.dbu)
                    area = db.Region(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))
                pins.append((k, area.merged(), point))
    if not pins:
        raise IrDropError("no vss pin: no text %r on metal1..metal5 in top cell %s" % (PORT, top.name))
    return pins


def vss_net(layout, top, pins):
    """(every metal's Region, the net's metal Regions, the net's via cuts) of the net at the pins."""
    metals = [_region(layout, top, gds).merged() for _, gds, _ in METALS]
    vias = [_region(layout, top, gds) for _, gds, _, _ in VIAS]
    net = [db.Region() for _ in METALS]
    for k, area, point in pins:
        touched = metals[k].interacting(area)
        if touched.is_empty():
            raise IrDropError("vss pin at (%.3f, %.3f) um has no %s under it"
                              % (point.x * layout.dbu, point.y * layout.dbu, METALS[k][0]))
        net[k] += touched
        net[k].merge()

    # grow through the vias until nothing is added
    while True:
        grown = False
        for k in range(len(VIAS)):
            below = metals[k].overlapping(vias[k].overlapping(net[k + 1]))
            above = metals[k + 1].overlapping(vias[k].overlapping(net[k]))
            for j, found in ((k, below), (k + 1, above)):
                new = found - net[j]
                if not new.is_empty():
                    net[j] = (net[j] + found).merged()
                    grown = True
        if not grown:
            break
    cuts = [vias[k].overlapping(net[k]).overlapping(net[k + 1]) for k in range(len(VIAS))]
    return metals, net, cuts


class _Grid:
    """One metal's cells: edges xs, ys (dbu) and an index per inside cell, -1 outside."""

    def __init__(self, region, cut_x, cut_y, cell_max):
        self.pieces = [p for polygon in region.each()
                       for p in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        for piece in self.pieces:
            for point in piece.each_point():
                cut_x.add(point.x)
                cut_y.add(point.y)
        self.xs = _refine(sorted(cut_x), cell_max)
        self.ys = _refine(sorted(cut_y), cell_max)
        self.cx = 0.5 * (self.xs[1:] + self.xs[:-1])
        self.cy = 0.5 * (self.ys[1:] + self.ys[:-1])
        inside = np.zeros((len(self.cx), len(self.cy)), dtype=bool)
        for piece in self.pieces:
            box = piece.bbox()
            i0, i1 = np.searchsorted(self.cx, [box.left, box.right])
            j0, j1 = np.searchsorted(self.cy, [box.bottom, box.top])
            if piece.is_box():
                inside[i0:i1, j0:j1] = True
            else:
                inside[i0:i1, j0:j1] |= _in_trapezoid(piece, self.cx[i0:i1], self.cy[j0:j1])
        self.inside = inside
        self.index = np.full(inside.shape, -1, dtype=np.int64)
        self.count = int(inside.sum())

    def number(self, offset):
        self.index[self.inside] = offset + np.arange(self.count)

    def cell(self, x, y):
        """Node of a cell holding (x, y) in dbu, -1 off the grid or outside the metal."""
        # a point on a cell edge belongs to the cells on either side
        for side_x, side_y in (("right", "right"), ("left", "right"), ("right", "left"), ("left", "left")):
            i = int(np.searchsorted(self.xs, x, side=side_x)) - 1
            j = int(np.searchsorted(self.ys, y, side=side_y)) - 1
            if 0 <= i < len(self.cx) and 0 <= j < len(self.cy) and self.index[i, j] >= 0:
                return int(self.index[i, j])
        return -1

    def cells_in(self, region):
        """Nodes of the cells whose centres lie in region."""
        nodes = set()
        for polygon in region.each():
            box = polygon.bbox()
            i0, i1 = np.searchsorted(self.cx, [box.left, box.right])
            j0, j1 = np.searchsorted(self.cy, [box.bottom, box.top])
            block = self.index[i0:i1, j0:j1]
            if not polygon.is_box():
                block = np.where(_in_polygon(polygon, self.cx[i0:i1], self.cy[j0:j1]), block, -1)
            nodes.update(int(n) for n in block.ravel() if n >= 0)
        return nodes


def _refine(edges, cell_max):
    if len(edges) < 2:
        return np.array([0.0, 1.0])      # a metal without vss shapes: one empty cell
    out = [edges[0]]
    for a, b in zip(edges[:-1], edges[1:]):
        parts = max(1, math.ceil((b - a) / cell_max))
        out += [a + (b - a) * p / parts for p in range(1, parts)] + [b]
    return np.array(out, dtype=float)


def _in_trapezoid(piece, cx, cy):
    box = piece.bbox()
    points = [(p.x, p.y) for p in piece.each_point()]
    low = sorted(x for x, y in points if y == box.bottom)
    high = sorted(x for x, y in points if y == box.top)
    low, high = (low[0], low[-1]), (high[0], high[-1])
    t = (cy[None, :] - box.bottom) / box.height()
    left = low[0] + t * (high[0] - low[0])
    right = low[1] + t * (high[1] - low[1])
    return (cx[:, None] > left) & (cx[:, None] < right)


def _in_polygon(polygon, cx, cy):
    return np.array([[polygon.inside(db.Point(round(x), round(y))) for y in cy] for x in cx], dtype=bool)


def _edges(grid, sheet, grounded):
    """(a, b, g) of the lateral conductances of one metal."""
    dx, dy = np.diff(grid.xs), np.diff(grid.ys)
    half_x = np.broadcast_to(0.5 * dx[:, None], grid.inside.shape).copy()
    half_y = np.broadcast_to(0.5 * dy[None, :], grid.inside.shape).copy()
    # a pin cell is at 0 V all over, so its half length adds nothing
    pin = np.isin(grid.index, list(grounded)) & grid.inside
    half_x[pin] = 0.0
    half_y[pin] = 0.0
    out = []
    both = grid.inside[:-1, :] & grid.inside[1:, :]
    length = half_x[:-1, :] + half_x[1:, :]
    keep = both & (length > 0)
    g = np.broadcast_to(dy[None, :], both.shape)[keep] / (sheet * length[keep])
    out.append((grid.index[:-1, :][keep], grid.index[1:, :][keep], g))
    both = grid.inside[:, :-1] & grid.inside[:, 1:]
    length = half_y[:, :-1] + half_y[:, 1:]
    keep = both & (length > 0)
    g = np.broadcast_to(dx[:, None], both.shape)[keep] / (sheet * length[keep])
    out.append((grid.index[:, :-1][keep], grid.index[:, 1:][keep], g))
    return out


def _via_edges(lower, upper, cuts, side, resistance):
    """(a, b, g) of one via layer: each cut's conductance spread over the overlay of both grids."""
    a, b, g = [], [], []
    for cut in cuts.each():
        box = cut.bbox()
        conductance = box.area() / side ** 2 / resistance
        xs = np.unique(np.concatenate([[box.left, box.right],
                                       lower.xs[(lower.xs > box.left) & (lower.xs < box.right)],
                                       upper.xs[(upper.xs > box.left) & (upper.xs < box.right)]]))
        ys = np.unique(np.concatenate([[box.bottom, box.top],
                                       lower.ys[(lower.ys > box.bottom) & (lower.ys < box.top)],
                                       upper.ys[(upper.ys > box.bottom) & (upper.ys < box.top)]]))
        for x0, x1 in zip(xs[:-1], xs[1:]):
            for y0, y1 in zip(ys[:-1], ys[1:]):
                x, y = 0.5 * (x0 + x1), 0.5 * (y0 + y1)
                m, n = lower.cell(x, y), upper.cell(x, y)
                if m >= 0 and n >= 0:
                    a.append(m)
                    b.append(n)
                    g.append(conductance * (x1 - x0) * (y1 - y0) / box.area())
    return np.array(a, dtype=np.int64), np.array(b, dtype=np.int64), np.array(g)


def solve(gds, units, unit_current=UNIT_CURRENT_UA * 1e-6, cell_max_um=CELL_MAX_UM):
    """Result of the drawing at gds with the given units, each drawing unit_current (A)."""
    layout, top = read_layout(gds)
    dbu = layout.dbu
    pins = find_pins(layout, top)
    metals, net, cuts = vss_net(layout, top, pins)
    points = [(round(u.x / dbu), round(u.y / dbu)) for u in units]
    half = round(POINT_HALF_UM / dbu)

    # cut lines of each metal
    cut_x = [set() for _ in METALS]
    cut_y = [set() for _ in METALS]
    for k, region in enumerate(cuts):
        for polygon in region.each():
            box = polygon.bbox()
            for j in (k, k + 1):
                cut_x[j].update((box.left, box.right))
                cut_y[j].update((box.bottom, box.top))
    for k, area, _ in pins:
        for polygon in area.each():
            for point in polygon.each_point_hull():
                cut_x[k].add(point.x)
                cut_y[k].add(point.y)
    for x, y in points:
        cut_x[0].update((x - half, x + half))
        cut_y[0].update((y - half, y + half))
    grids = []
    offset = 0
    for k, region in enumerate(net):
        grid = _Grid(region, cut_x[k], cut_y[k], cell_max_um / dbu)
        grid.number(offset)
        offset += grid.count
        grids.append(grid)

    # source cells
    nodes = []
    for number, ((x, y), unit) in enumerate(zip(points, units), 1):
        node = grids[0].cell(x, y)
        if node < 0:
            mark = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            where = "unit %d (%s) at (%.3f, %.3f) um" % (number, unit.group, unit.x, unit.y)
            if metals[0].interacting(mark).is_empty():
                raise IrDropError("%s is not on metal1" % where)
            raise IrDropError("%s is on metal1 that has no path to the vss pin (the vss net is in pieces)"
                              % where)
        nodes.append(node)

    grounded = set()
    for k, area, point in pins:
        found = grids[k].cells_in(area)
        if not found:
            found = {grids[k].cell(point.x, point.y)} - {-1}
        grounded |= found
    if not grounded:
        raise IrDropError("no grid cell under the vss pins")

    # conductance matrix
    parts = []
    for k, grid in enumerate(grids):
        parts += _edges(grid, METALS[k][2], grounded)
    for k, (_, _, side, resistance) in enumerate(VIAS):
        parts.append(_via_edges(grids[k], grids[k + 1], cuts[k], side / dbu, resistance))
    a = np.concatenate([p[0] for p in parts])
    b = np.concatenate([p[1] for p in parts])
    g = np.concatenate([p[2] for p in parts])
    n = offset
    adjacency = sparse.coo_matrix((g, (a, b)), shape=(n, n)).tocsr()
    adjacency = adjacency + adjacency.T

    # keep the cells with a path to a pin
    _, label = csgraph.connected_components(adjacency, directed=False)
    live = np.isin(label, label[list(grounded)])
    for number, (node, unit) in enumerate(zip(nodes, units), 1):
        if not live[node]:
            raise IrDropError("unit %d (%s) at (%.3f, %.3f) um has no metal path to the vss pin"
                              " (the vss net is in pieces)" % (number, unit.group, unit.x, unit.y))
    ground = np.zeros(n, dtype=bool)
    ground[list(grounded)] = True
    free = np.flatnonzero(live & ~ground)
    position = np.full(n, -1, dtype=np.int64)
    position[free] = np.arange(len(free))
    if len(free) == 0:
        return Result(units, unit_current, np.zeros(len(units)), 0.0, len(pins), n)
    laplacian = sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency
    factor = linalg.splu(laplacian[free][:, free].tocsc())

    injected = np.zeros(len(free))
    for node in nodes:
        if position[node] >= 0:
            injected[position[node]] += unit_current
    potential = factor.solve(injected)
    rises = np.array([potential[position[node]] if position[node] >= 0 else 0.0 for node in nodes])

    worst = int(np.argmax(rises))
    r_worst = 0.0
    if position[nodes[worst]] >= 0:
        alone = np.zeros(len(free))
        alone[position[nodes[worst]]] = 1.0
        r_worst = float(factor.solve(alone)[position[nodes[worst]]])
    return Result(units, unit_current, rises, r_worst, len(pins), n)


def figures(result):
    """The module's figures as (name, value) pairs."""
    worst, least = result.worst, result.least
    return [("units", len(result.units)), ("unit_ua", result.unit_current * 1e6),
            ("current_ua", result.unit_current * 1e6 * len(result.units)),
            ("pins", result.pins), ("nodes", result.nodes),
            ("rise_max_mv", result.rises[worst] * 1e3), ("rise_min_mv", result.rises[least] * 1e3),
            ("rise_mean_mv", float(np.mean(result.rises)) * 1e3),
            ("rise_spread_mv", (result.rises[worst] - result.rises[least]) * 1e3),
            ("worst_unit", worst + 1), ("worst_x_um", result.units[worst].x),
            ("worst_y_um", result.units[worst].y),
            ("least_unit", least + 1), ("least_x_um", result.units[least].x),
            ("least_y_um", result.units[least].y),
            ("r_worst_ohm", result.r_worst)] + [
            ("unit_%d_rise_mv" % (i + 1), rise * 1e3) for i, rise in enumerate(result.rises)]


def check(result):
    """The array's bounds that result breaks, as sentences; empty when it meets both."""
    if not math.isclose(result.unit_current, UNIT_CURRENT_UA * 1e-6, rel_tol=1e-9):
        raise IrDropError("the bounds hold at %g uA a unit, not %g uA"
                          % (UNIT_CURRENT_UA, result.unit_current * 1e6))
    worst = float(result.rises[result.worst]) * 1e3
    spread = worst - float(result.rises[result.least]) * 1e3
    failures = []
    if not worst <= RISE_MAX_MV:
        failures.append("the worst unit sits %.4f mV above the vss pin, above %g mV" % (worst, RISE_MAX_MV))
    if not spread <= SPREAD_MAX_MV:
        failures.append("the unit rises spread by %.4f mV, above %g mV" % (spread, SPREAD_MAX_MV))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tg.ir_drop")
    parser.add_argument("gds")
    parser.add_argument("sources")
    parser.add_argument("--unit-ua", type=float, default=UNIT_CURRENT_UA)
    args = parser.parse_args(argv)
    if not (math.isfinite(args.unit_ua) and args.unit_ua > 0):
        print("tg.ir_drop: --unit-ua must be finite and positive", file=sys.stderr)
        return 2
    try:
        result = solve(args.gds, read_sources(args.sources), args.unit_ua * 1e-6)
    except IrDropError as e:
        print("tg.ir_drop: %s" % e, file=sys.stderr)
        return 1
    for name, value in figures(result):
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
