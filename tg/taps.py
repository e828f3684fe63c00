"""Select and dump taps of the DAC array's units, read from the drawn GDS alone.

    python3 -m tg.taps GDS [--placement TABLE]

A site is an instance of the unit cell (tg_dac_unit) in the top cell, and the instances must fill a grid,
row 1 at the top and column 1 at the left. A unit holds two switches (tg_dac_sw). The dump switch is the
one with a drain or source on vdd and the other is the select switch. When neither touches vdd (a dummy)
or both do, the two gates must be on one net. Each gate is followed through the drawn conductors (poly,
diffusion, li, metal1 to metal5 and their contacts and vias) to its net, which must reach metal3, where
the row tracks run. A net labelled vdd or vss is that rail. The row tracks carry no labels, so an
unlabelled net is followed back through the inverter that drives it (an nfet to vss and a pfet to vdd
with one gate net) until a pin label g0..g5. The net one inversion from pin gN is the line gN_dump, and
the net two inversions from it is gN_select.

A site's group is gN for select gN_select and dump gN_dump, on for select vdd and dump vss, and d for
vss on both. Any other pair reads as "?", which matches no entry of the placement table.

A missing or unreadable GDS, a label over no metal, a GDS without the unit cell, units that do not fill a
grid, a unit without exactly two switches, a switch without one gate between two diffusions, a gate that
reaches no net, and a gate on a net that is neither a rail nor a select or dump line are refused
(TapError).
"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from tg import ir_drop, placement

UNIT_CELL = "tg_dac_unit"
SWITCH_CELL = "tg_dac_sw"
RAILS = ("vdd", "vss")
BITS = ("g0", "g1", "g2", "g3", "g4", "g5")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20),
    "via2": (69, 44), "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20), "via4": (71, 44),
    "metal5": (72, 20),
}
STACK = ("li", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5")
TRACK_LAYER = "metal3"
LABEL_LAYERS = {67: "li", 68: "metal1", 69: "metal2", 70: "metal3", 71: "metal4", 72: "metal5"}
LABEL_DATATYPES = (5, 16, 20)      # label, pin and drawing purposes


class TapError(ValueError):
    """A drawing whose taps can't be read."""


@dataclass
class Site:
    row: int                       # 1 at the top
    column: int                    # 1 at the left
    x: float                       # unit origin, um
    y: float
    select: str
    dump: str

    @property
    def group(self):
        if self.select == "vdd" and self.dump == "vss":
            return placement.ALWAYS_ON
        if self.select == "vss" and self.dump == "vss":
            return placement.DUMMY
        for bit in BITS:
            if (self.select, self.dump) == (bit + "_select", bit + "_dump"):
                return bit
        return "?"

    @property
    def name(self):
        return "row %d column %d" % (self.row, self.column)


@dataclass
class Drawing:
    sites: list                    # rows of Site, row 1 first
    pitch: tuple                   # um

    @property
    def rows(self):
        return len(self.sites)

    @property
    def cols(self):
        return len(self.sites[0])

    def groups(self):
        return [[site.group for site in row] for row in self.sites]


@dataclass
class Mismatch:
    site: Site
    table: str

    def __str__(self):
        return "%s: GDS %s (select %s, dump %s), table %s" % (
            self.site.name, self.site.group, self.site.select, self.site.dump, self.table)


def read_layout(path):
    """(layout, top cell) of a GDS file with one top cell, as tg.ir_drop reads it."""
    try:
        return ir_drop.read_layout(path)
    except ir_drop.IrDropError as e:
        raise TapError(str(e)) from None


class _Nets:
    """The connectivity of a flattened copy of the drawing, with its devices and labelled nets."""

    def __init__(self, path):
        layout, top = read_layout(path)
        texts = []
        for number, metal in LABEL_LAYERS.items():
            for datatype in LABEL_DATATYPES:
                index = layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in top.shapes(index).each(db.Shapes.STexts):
                    texts.append((shape.text_string, metal, shape.dtext.position()))
        flat = db.Layout()
        flat.read(path)
        flat_top = flat.top_cells()[0]
        flat_top.flatten(-1, True)

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
        layer = {name: l2n.make_layer(flat.layer(*gds), name) for name, gds in LAYERS.items()}
        pdiff = layer["diff"] & layer["nwell"]
        ndiff = layer["diff"] - layer["nwell"]
        layer["ngate"] = ndiff & layer["poly"]
        layer["pgate"] = pdiff & layer["poly"]
        layer["nsd"] = ndiff - layer["poly"]
        layer["psd"] = pdiff - layer["poly"]
        for name in ("ngate", "pgate", "nsd", "psd"):
            l2n.register(layer[name], name)
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                            {"SD": layer["nsd"], "G": layer["ngate"], "P": layer["poly"]})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                            {"SD": layer["psd"], "G": layer["pgate"], "P": layer["poly"]})
        conductors = ("poly", "nsd", "psd", "tap") + STACK
        for name in conductors:
            l2n.connect(layer[name])
        for name in ("poly", "nsd", "psd", "tap"):
            l2n.connect(layer[name], layer["licon"])
        l2n.connect(layer["licon"], layer["li"])
        for lower, upper in zip(STACK[:-1], STACK[1:]):
            l2n.connect(layer[lower], layer[upper])
        l2n.extract_netlist()
        self.l2n = l2n
        self.layer = layer

        self.tracked = {}
        self.labels = {}
        for text, metal, point in texts:
            net = l2n.probe_net(layer[metal], point)
            if net is None:
                raise TapError("label %s at (%.3f, %.3f) um has no %s under it"
                               % (text, point.x, point.y, metal))
            self.labels.setdefault(net.cluster_id, set()).add(text)

    def probe(self, names, point):
        for name in names:
            net = self.l2n.probe_net(self.layer[name], point)
            if net is not None:
                return net
        return None

    def label(self, net):
        labels = self.labels.get(net.cluster_id, set())
        if len(labels) > 1:
            raise TapError("one net carries the labels %s" % " and ".join(sorted(labels)))
        return next(iter(labels), None)

    def driver(self, net):
        """The gate net of the inverter that drives net, or None."""
        gates, kinds = {}, set()
        for ref in net.each_terminal():
            device = ref.device()
            terminal = ref.terminal_def().name
            if terminal not in ("S", "D"):
                continue
            kind = device.device_class()
            other = device.net_for_terminal(kind.terminal_id("D" if terminal == "S" else "S"))
            rail = "vss" if kind.name == "NMOS" else "vdd"
            if other is None or self.label(other) != rail:
                return None
            gate = device.net_for_terminal(kind.terminal_id("G"))
            if gate is None:
                return None
            gates[gate.cluster_id] = gate
            kinds.add(kind.name)
        if kinds != {"NMOS", "PMOS"} or len(gates) != 1:
            return None
        return next(iter(gates.values()))

    def on_track(self, net):
        if net.cluster_id not in self.tracked:
            tracks = self.l2n.shapes_of_net(net, self.layer[TRACK_LAYER], True)
            self.tracked[net.cluster_id] = not tracks.is_empty()
        return self.tracked[net.cluster_id]

    def line(self, net):
        """vdd, vss, gN_select or gN_dump for the net at a switch gate."""
        if not self.on_track(net):
            raise TapError("lands on no known track (its net has no %s)" % TRACK_LAYER)
        label = self.label(net)
        if label in RAILS:
            return label
        inversions = 0
        while label is None:
            if inversions == 2:
                raise TapError("lands on a net more than two inversions from any pin")
            net = self.driver(net)
            if net is None:
                raise TapError("lands on no known track (an unlabelled net that no inverter drives)")
            inversions += 1
            label = self.label(net)
        if label not in BITS or inversions not in (1, 2):
            raise TapError("lands on a net %d inversions from %s, not a select or dump line"
                           % (inversions, label))
        return label + ("_dump" if inversions == 1 else "_select")


def _switch_points(layout, cell):
    """(gate point, [diffusion points]) of a switch cell in its own coordinates, um."""
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    diff, poly = region("diff"), region("poly")
    gates = (diff & poly).merged()
    diffusions = (diff - poly).merged()
    if gates.count() != 1 or diffusions.count() != 2:
        raise TapError("switch cell %s has %d gates and %d diffusions, one gate between two expected"
                       % (cell.name, gates.count(), diffusions.count()))

    def inside(polygon):
        box = polygon.bbox() if polygon.is_box() else polygon.decompose_trapezoids(
            db.Polygon.TD_htrapezoids)[0].bbox()
        return db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)

    return inside(next(iter(gates.each()))), [inside(p) for p in diffusions.each()]


def _grid(units):
    """(rows of the unit transformations, row 1 at the top, xs, ys); refused unless they fill a grid."""
    xs = sorted({round(t.disp.x, 3) for t in units})
    ys = sorted({round(t.disp.y, 3) for t in units}, reverse=True)
    place = {}
    for trans in units:
        key = (ys.index(round(trans.disp.y, 3)), xs.index(round(trans.disp.x, 3)))
        if key in place:
            raise TapError("two units at (%.3f, %.3f) um" % (trans.disp.x, trans.disp.y))
        place[key] = trans
    if len(place) != len(xs) * len(ys):
        missing = next((r, c) for r in range(len(ys)) for c in range(len(xs)) if (r, c) not in place)
        raise TapError("%d units do not fill a grid of %d rows and %d columns: none at row %d column %d"
                       % (len(place), len(ys), len(xs), missing[0] + 1, missing[1] + 1))
    return [[place[(r, c)] for c in range(len(xs))] for r in range(len(ys))], xs, ys


def read(path):
    """The Drawing in the GDS at path."""
    layout, top = read_layout(path)
    unit_cell = layout.cell(UNIT_CELL)
    switch_cell = layout.cell(SWITCH_CELL)
    if unit_cell is None or switch_cell is None:
        raise TapError("%s: no cell %s" % (path, UNIT_CELL if unit_cell is None else SWITCH_CELL))
    units = [trans for inst in top.each_inst() if inst.cell_index == unit_cell.cell_index()
             for trans in inst.dcell_inst.each_cplx_trans()]
    if not units:
        raise TapError("%s: no instance of %s in top cell %s" % (path, UNIT_CELL, top.name))
    switches = [trans for inst in unit_cell.each_inst() if inst.cell_index == switch_cell.cell_index()
                for trans in inst.dcell_inst.each_cplx_trans()]
    if len(switches) != 2:
        raise TapError("%s: unit cell %s must hold two instances of %s, not %d"
                       % (path, UNIT_CELL, SWITCH_CELL, len(switches)))
    gate_point, diffusion_points = _switch_points(layout, switch_cell)
    grid, xs, ys = _grid(units)
    pitch = (xs[1] - xs[0] if len(xs) > 1 else unit_cell.dbbox().width(),
             ys[0] - ys[1] if len(ys) > 1 else unit_cell.dbbox().height())

    nets = _Nets(path)
    sites = []
    for r, row in enumerate(grid, 1):
        sites.append([])
        for c, unit in enumerate(row, 1):
            where = "row %d column %d" % (r, c)
            gates, on_vdd = [], []
            for switch in switches:
                trans = unit * switch
                gate = nets.probe(("poly",), trans * gate_point)
                diffusions = [nets.probe(("nsd", "psd"), trans * p) for p in diffusion_points]
                if gate is None or None in diffusions:
                    raise TapError("%s: a switch's gate or diffusion reaches no net" % where)
                try:
                    gates.append(nets.line(gate))
                    on_vdd.append(any(nets.label(d) == "vdd" for d in diffusions))
                except TapError as e:
                    raise TapError("%s: the switch gate at (%.3f, %.3f) um %s"
                                   % (where, (trans * gate_point).x, (trans * gate_point).y, e))
            if on_vdd.count(True) == 1:
                dump = gates[on_vdd.index(True)]
                select = gates[on_vdd.index(False)]
            elif gates[0] == gates[1]:
                select = dump = gates[0]
            else:
                raise TapError("%s: %s switches touch vdd and the gates differ (%s, %s), so the select "
                               "switch can't be told from the dump switch"
                               % (where, "both" if on_vdd[0] else "neither", gates[0], gates[1]))
            sites[-1].append(Site(r, c, unit.disp.x, unit.disp.y, select, dump))
    return Drawing(sites, pitch)


def compare(drawing, table):
    """Mismatches of a Drawing against a tg.placement.Placement, in reading order."""
    if (drawing.rows, drawing.cols) != (table.rows, table.cols):
        raise TapError("the GDS holds %d x %d sites, the table %d x %d"
                       % (drawing.rows, drawing.cols, table.rows, table.cols))
    sites = [site for row in drawing.sites for site in row]
    return [Mismatch(site, table.grid[site.row - 1][site.column - 1]) for site in sites
            if site.group != table.grid[site.row - 1][site.column - 1]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tg.taps")
    parser.add_argument("gds")
    parser.add_argument("--placement", help="placement table to compare with")
    args = parser.parse_args(argv)
    try:
        drawing = read(args.gds)
        mismatches = compare(drawing, placement.read(args.placement)) if args.placement else []
    except (TapError, placement.PlacementError) as e:
        print("tg.taps: %s" % e, file=sys.stderr)
        return 1
    for row in drawing.groups():
        print(" ".join(row))
    for mismatch in mismatches:
        print(mismatch)
    if args.placement:
        print("mismatches = %d" % len(mismatches))
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
