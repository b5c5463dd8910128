# ==============================================================================
# tracks.py : rule R2 on a top's own Metal3
# ==============================================================================
from dataclasses import dataclass
from itertools import takewhile

import klayout.db as kdb

from tailcheck.qa import Finding, QaError
from tailcheck.qa import extract

RULE  = "R2"
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
METAL = "Metal3"
TEXT  = "Metal3_txt"
PIN   = "Metal3_pin"
FRAME = "prBoundary"
SPOT  = 50                              # half size of a label marker, nm


# ------------------------------------------------------------------------------
# Bands of a master
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Band:
    name:  str                          # bias input
    box:   kdb.Box                      # frame width by the pin's y range, master frame
    label: kdb.Point                    # on the pin, master frame


def _region(layout, cell, rules, name, stops=()):
    index = layout.find_layer(*rules.layer(name))
    if index is None:
        return kdb.Region()
    shapes = cell.begin_shapes_rec(index)
    if stops:
        shapes.unselect_cells(list(stops))
    return kdb.Region(shapes)


def bands(layout, master, rules, bias_inputs):
    """Bands of a master's bias inputs, and why an input has none."""
    cell  = layout.cell(master)
    frame = _region(layout, cell, rules, FRAME)
    pins  = list(_region(layout, cell, rules, PIN).merged().each())
    index = layout.find_layer(*rules.layer(TEXT))
    texts = [] if index is None else list(kdb.Texts(cell.begin_shapes_rec(index)).each())
    found, missing = [], []
    for name in bias_inputs:
        if frame.is_empty():
            missing.append((name, f"{master} has no prBoundary"))
            continue
        box   = frame.bbox()
        shown = {}
        for text in texts:
            for pin in pins:
                if text.string == name and pin.inside(text.position()):
                    shown.setdefault(pin.bbox(), text.position())
        if not shown:
            missing.append((name, f"{master} has no Metal3 pin shape labelled {name}"))
        for pin, label in sorted(shown.items(), key=lambda item: (item[0].bottom, item[0].left)):
            found.append(Band(name, kdb.Box(box.left, pin.bottom, box.right, pin.top), label))
    return found, missing


# ------------------------------------------------------------------------------
# Metal connectivity of the whole top
# ------------------------------------------------------------------------------
class Nets:
    """Metal nets of a top flattened, with the Metal3 of each."""

    def __init__(self, layout, cell, rules):
        self.stack  = list(takewhile(lambda name: name in rules.layers, STACK))
        self.absent = [name for name in STACK if name not in self.stack]
        if METAL not in self.stack:
            raise QaError(f"rule table {rules.path}: no layers up to {METAL}, so the top's nets cannot be formed")
        flat = kdb.Layout()
        flat.dbu = layout.dbu
        out  = flat.create_cell(cell.name)
        for name in self.stack:
            out.shapes(flat.layer(*rules.layer(name))).insert(_region(layout, cell, rules, name))
        self.l2n    = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, out, []))
        self.layers = {name: self.l2n.make_polygon_layer(flat.layer(*rules.layer(name)), name)
                       for name in self.stack}
        for name in self.stack:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(self.stack, self.stack[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)
        if self.circuit is None:
            raise QaError(f"top '{cell.name}': metal extraction gave no circuit")
        self.metal3 = {}

    def of(self, point):
        """Metal3 of the net under a point; empty when the point is on no Metal3."""
        cluster = extract._probe(self.l2n, self.layers[METAL], point.x, point.y)
        if cluster is None:
            return kdb.Region()
        if cluster not in self.metal3:
            net = self.circuit.net_by_cluster_id(cluster)
            self.metal3[cluster] = self.l2n.shapes_of_net(net, self.layers[METAL], True).merged()
        return self.metal3[cluster]


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------
def _corners(box):
    return f"({box.left}, {box.bottom}; {box.right}, {box.top}) nm"


def check(layout, top, rules, stop, placed):
    """R2 on a top's own Metal3; stop tests a master name, placed lists (master, bias inputs, placement)."""
    cell  = layout.cell(top)
    stops = [c.cell_index() for c in layout.each_cell() if stop(c.name)]
    own   = _region(layout, cell, rules, METAL, stops).merged()
    nets  = Nets(layout, cell, rules)
    found, count, known = [], 0, {}
    for master, bias_inputs, placement in placed:
        if master not in known:
            known[master] = bands(layout, master, rules, bias_inputs)
        where = f"{master} placed {placement.text()}"
        drawn, missing = known[master]
        for name, why in missing:
            spot = kdb.Box(-SPOT, -SPOT, SPOT, SPOT).transformed(placement.trans)
            found.append(Finding(RULE, f"{where}: {why}, so the track of bias input {name} cannot be judged "
                                       f"on the top", (spot,)))
        for band in drawn:
            count += 1
            box  = band.box.transformed(placement.trans)
            area = kdb.Region(box)
            mine = nets.of(placement.trans * band.label)
            for piece in own.interacting(area).each():
                shape = kdb.Region(piece)
                if not (shape & mine).is_empty():
                    continue
                how = "on" if not (shape & area).is_empty() else "touching"
                found.append(Finding(RULE, f"{where}: Metal3 of another net at {_corners(piece.bbox())} is {how} "
                                           f"the track of bias input {band.name}, band {_corners(box)}",
                                     (box, piece.bbox())))
    notes = []
    if nets.absent:
        notes.append(f"metal nets of the top joined through {', '.join(nets.stack)} only; the rule table names "
                     f"no {', '.join(nets.absent)}, so Metal3 joined to a bias pin above them counts as another net")
    return {"cell": top, "findings": found, "counts": {"cell": top, "bias_bands": count, "R2": len(found)},
            "notes": notes, "placements": []}
