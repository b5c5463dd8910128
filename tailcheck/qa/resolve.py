# ==============================================================================
# resolve.py : cells and placements judged in a GDS top
# ==============================================================================
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb

from tailcheck import ROOT
from tailcheck.qa import QaError
from tailcheck.qa import extract
from tailcheck.views import landing

ROTATIONS = (0, 1, 2, 3)                # r0, r90, r180, r270
TEXTS     = ("Metal1_txt", "Metal3_txt")
GROUND    = "VSS"
POWER     = "VDD"
LEFS      = ROOT / "lef"                # NAME.lef, the library's committed abstracts


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
@dataclass
class Placement:
    top:   str
    trans: kdb.Trans                    # master frame to top
    how:   str                          # instance or flat

    def text(self):
        return f"{self.top} {self.how} at ({self.trans.disp.x}, {self.trans.disp.y}) nm {orientation(self.trans)}"


def orientation(trans):
    """KLayout's name of a placement's rotation and mirror."""
    return ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")[trans.rot]


@dataclass
class Unit:
    """One judged cell: a master in its own frame or a flat region brought into it."""
    name:       str                     # as reports name it
    master:     str                     # catalogue or bias table name
    layout:     kdb.Layout
    cell:       str                     # cell of the layout that holds it
    clip:       kdb.Box | None = None   # flat region in that cell
    trans:      kdb.Trans | None = None # top to master frame, flat regions only
    placements: list = field(default_factory=list)


@dataclass
class Listed:
    name:   str
    why:    str
    count:  int = 0
    tops:   set = field(default_factory=set)


# ------------------------------------------------------------------------------
# Master sizes from the library's LEF
# ------------------------------------------------------------------------------
def _um(value):
    """nm as um, as short as it is exact."""
    return f"{Decimal(value) / 1000:f}"


def lef_size(path, name):
    """Width and height in nm of one macro, from its LEF as the landing check reads it."""
    path = Path(path)
    if not path.is_file():
        raise QaError(f"LEF {path}: file not found, so the size of {name} is unknown")
    try:
        macros = landing.read_lef(path)
    except landing.LandingError as error:
        raise QaError(str(error)) from None
    if [macro.name for macro in macros] != [name]:
        raise QaError(f"LEF {path}: expected one MACRO {name}, found {', '.join(m.name for m in macros)}")
    size = macros[0].size
    if size is None:
        raise QaError(f"LEF {path}: MACRO {name} has no SIZE")
    if min(size) <= 0:
        raise QaError(f"LEF {path}: SIZE of {name}, {size[0]} x {size[1]} nm, has no area")
    return size


class Sizes:
    """Master sizes in nm by name, each LEF read once when first needed."""

    def __init__(self, folder=LEFS):
        self.folder = Path(folder)
        self.known  = {}

    def __call__(self, name):
        if name not in self.known:
            self.known[name] = lef_size(self.folder / f"{name}.lef", name)
        return self.known[name]


# ------------------------------------------------------------------------------
# Masters below a top
# ------------------------------------------------------------------------------
class _Walk:
    def __init__(self, layout, rules, judged, kit):
        self.layout   = layout
        self.rules    = rules
        self.judged   = judged              # name -> bool, catalogued or in the bias table
        self.kit      = kit                 # name -> bool, a kit cell
        self.holds    = {}
        self.gated    = {}
        self.units    = {}
        self.listed   = {}
        self.flat     = []                  # (cell index, trans, whole hierarchy)

    def holds_judged(self, cell):
        """Whether a catalogued master lies anywhere below a cell."""
        index = cell.cell_index()
        if index not in self.holds:
            self.holds[index] = any(self.judged(self.layout.cell(child).name)
                                    or self.holds_judged(self.layout.cell(child))
                                    for child in cell.each_child_cell())
        return self.holds[index]

    def has_gates(self, cell):
        index = cell.cell_index()
        if index not in self.gated:
            self.gated[index] = not extract.gates(self.layout, cell, self.rules).is_empty()
        return self.gated[index]

    def listing(self, name, why, top):
        entry = self.listed.setdefault(name, Listed(name, why))
        entry.count += 1
        entry.tops.add(top)

    def walk(self, top, cell, trans):
        self.flat.append((cell.cell_index(), trans, False))
        for instance in cell.each_inst():
            master = instance.cell
            for member in instance.cell_inst.each_cplx_trans():
                if member.is_mag() or not member.is_ortho():
                    raise QaError(f"top '{top}': {master.name} is placed at {member}, turned off the 90 degree "
                                  f"grid or magnified, so it cannot be brought into its own frame")
                placed = trans * kdb.Trans(kdb.ICplxTrans(member).s_trans())
                if self.judged(master.name):
                    unit = self.units.setdefault(master.name, Unit(master.name, master.name, self.layout,
                                                                   master.name))
                    unit.placements.append(Placement(top, placed, "instance"))
                elif self.kit(master.name):
                    self.listing(master.name, "kit cell", top)
                elif self.holds_judged(master):
                    self.walk(top, master, placed)
                elif not self.has_gates(master):
                    self.listing(master.name, "holds no gate (filler or via cell)", top)
                else:
                    self.flat.append((master.cell_index(), placed, True))


# ------------------------------------------------------------------------------
# Flat shapes split by prBoundary
# ------------------------------------------------------------------------------
def _remainder(layout, name, parts):
    """Shapes outside every judged or listed master, in one cell of a layout of their own."""
    target = kdb.Layout()
    target.dbu = layout.dbu
    out = target.create_cell(name)
    for index in layout.layer_indexes():
        layer = target.layer(layout.get_info(index))
        for cell_index, trans, whole in parts:
            cell   = layout.cell(cell_index)
            shapes = cell.begin_shapes_rec(index) if whole else cell.shapes(index)
            out.shapes(layer).insert(kdb.Region(shapes).transformed(trans))
            out.shapes(layer).insert(kdb.Texts(shapes).transformed(trans))
    return target


def _texts(layout, cell, rules, box):
    found = []
    for layer in TEXTS:
        index = layout.find_layer(*rules.layer(layer))
        if index is None:
            continue
        for text in kdb.Texts(cell.begin_shapes_rec(index)).each():
            if box.contains(text.position()):
                found.append(text)
    return found


def _edges(box):
    """Thin strips inside each side of a box, with the side's midpoint."""
    cx, cy = box.center().x, box.center().y
    return {"bottom": (kdb.Box(box.left, box.bottom, box.right, box.bottom + 1), kdb.Point(cx, box.bottom)),
            "top":    (kdb.Box(box.left, box.top - 1, box.right, box.top), kdb.Point(cx, box.top)),
            "left":   (kdb.Box(box.left, box.bottom, box.left + 1, box.top), kdb.Point(box.left, cy)),
            "right":  (kdb.Box(box.right - 1, box.bottom, box.right, box.top), kdb.Point(box.right, cy))}


def _rails(metal1, texts, box):
    """Sides of a box covered along their length by a Metal1 rail of VSS and of VDD."""
    sides = {GROUND: [], POWER: []}
    for side, (strip, _) in _edges(box).items():
        if not (kdb.Region(strip) - metal1).is_empty():
            continue
        rail = metal1.interacting(kdb.Region(strip))
        for text in texts:
            if text.string in sides and any(p.inside(text.position()) for p in rail.each()):
                sides[text.string].append(side)
    return {supply: sorted(set(found)) for supply, found in sides.items()}


def _orientation(where, box, sides):
    """Placement of the master frame (VSS rail at its bottom) onto a flat region."""
    if len(sides[GROUND]) != 1:
        found = ", ".join(sides[GROUND]) or "no side"
        raise QaError(f"{where}: a VSS rail along exactly one side is needed to find the cell's orientation; "
                      f"found {found}")
    opposite = {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}[sides[GROUND][0]]
    if sides[POWER] != [opposite]:
        found = ", ".join(sides[POWER]) or "no side"
        raise QaError(f"{where}: the VDD rail must face the VSS rail ({sides[GROUND][0]}) along the "
                      f"{opposite} side; found {found}")
    for rotation in ROTATIONS:
        turn   = kdb.Trans(rotation, False, 0, 0)
        w, h   = (box.width(), box.height()) if rotation in (0, 2) else \
                 (box.height(), box.width())
        moved  = kdb.Box(0, 0, w, h).transformed(turn)
        trans  = kdb.Trans(box.p1 - moved.p1) * turn
        bottom = trans * kdb.Point(w // 2, 0)
        if _edges(box)[sides[GROUND][0]][1] == bottom:
            return trans, (w, h)
    raise QaError(f"{where}: no rotation puts the VSS rail at the bottom")


def _unknown(listed, name, why, inside, where, any_cell):
    """A region that is not judged: listed, or the deck stops when it holds gates."""
    if inside.is_empty():
        listed.append((name, f"flat region without gates; {why}"))
    elif any_cell:
        listed.append((name, f"flat region with gates, not judged; {why}"))
    else:
        raise QaError(f"{where}: it holds gates, but its {why}, so it cannot be judged")


def _split(layout, top, rules, entries, sizes, any_cell):
    """Judged regions, listed regions and the gates of flat shapes outside every region."""
    cell   = layout.cell(top)
    index  = layout.find_layer(*rules.layer("prBoundary"))
    boxes  = [] if index is None else [item.shape().bbox().transformed(item.trans())
                                       for item in cell.begin_shapes_rec(index).each()]
    boxes  = sorted(set(boxes), key=lambda b: (b.bottom, b.left, b.top, b.right))
    inner  = [b for b in boxes if not any(o != b and b.contains(o.p1) and b.contains(o.p2) for o in boxes)]
    gates  = extract.gates(layout, cell, rules)
    metal1 = kdb.Region()
    m1     = layout.find_layer(*rules.layer("Metal1"))
    if m1 is not None:
        metal1 = kdb.Region(cell.begin_shapes_rec(m1)).merged()
    units, listed = [], []
    for box in inner:
        texts  = _texts(layout, cell, rules, box)
        names  = {text.string for text in texts}
        where  = f"top '{top}', flat cell in prBoundary ({box.left}, {box.bottom}; {box.right}, {box.top}) nm"
        region = f"{top}@{box.left},{box.bottom}"
        inside = gates & kdb.Region(box)
        match  = [name for name, ports in entries.items() if set(ports) == names]
        labels = ", ".join(sorted(names)) or "none"
        if len(match) > 1:
            raise QaError(f"{where}: labels {labels} fit more than one catalogue entry ({', '.join(match)})")
        if not match:
            _unknown(listed, region, f"labels {labels} fit no catalogue entry", inside, where, any_cell)
            continue

        # master size, turned as the rails give
        master = match[0]
        size   = sizes(master)
        drawn  = (box.width(), box.height())
        fits   = size in (drawn, drawn[::-1])
        if fits:
            trans, frame = _orientation(where, box, _rails(metal1 & kdb.Region(box), texts, box))
        if not fits or frame != size:
            how = "" if not fits else \
                  f", {_um(frame[0])} x {_um(frame[1])} um in the frame its rails give ({orientation(trans)}),"
            why = (f"labels {labels} fit {master} but its prBoundary {_um(drawn[0])} x {_um(drawn[1])} um"
                   f"{how} is not {master}'s {_um(size[0])} x {_um(size[1])} um")
            _unknown(listed, region, why, inside, where, any_cell)
            continue
        name = f"{master}@{top}_{box.left}_{box.bottom}"
        unit = Unit(name, master, layout, top, clip=box, trans=trans.inverted())
        unit.placements.append(Placement(top, trans, "flat"))
        units.append(unit)
    outside = gates - _union(inner)
    if not outside.is_empty():
        box = outside.bbox()
        raise QaError(f"top '{top}': {outside.merged().count()} gate area(s) within ({box.left}, {box.bottom}; "
                      f"{box.right}, {box.top}) nm lie in no placed cell and no prBoundary, so they cannot be "
                      f"resolved into cells")
    return units, listed


def _union(boxes):
    region = kdb.Region()
    for box in boxes:
        region.insert(box)
    return region


# ------------------------------------------------------------------------------
# A top
# ------------------------------------------------------------------------------
def resolve(layout, top, rules, judged, kit, entries, sizes, any_cell=False):
    """Units to judge and masters listed for one top; judged and kit are name tests, sizes gives a master's."""
    cell = layout.cell(top)
    if cell is None:
        raise QaError(f"GDS has no cell '{top}'")
    if judged(top):
        return [Unit(top, top, layout, top)], []

    # placed masters, then flat shapes
    walk = _Walk(layout, rules, judged, kit)
    walk.walk(top, cell, kdb.Trans())
    rest = _remainder(layout, top, walk.flat)
    units, regions = _split(rest, top, rules, entries, sizes, any_cell)
    units  = list(walk.units.values()) + units
    listed = [(entry.name, f"{entry.why}, placed {entry.count} time(s) in {', '.join(sorted(entry.tops))}")
              for entry in walk.listed.values()] + regions
    return units, listed
