# ==============================================================================
# make_cases.py : generates r1_cases, r2_output, placed, flat and unresolved GDS
# ==============================================================================
# Run from the project root with the project's venv:
#   .venv/bin/python tests/cases/qa/make_cases.py OUT_DIR
# It writes into OUT_DIR:
#   r1_cases.gds   tails gated from a supply or left with no source, cells of gates and no device
#   r2_output.gds  bias outputs wired to a gate, and their clean twins
#   placed_*.gds   cml_buf_1 clean and faulted, placed in all eight orientations
#   flat_*.gds     the same rows flattened
#   unresolved.gds top cells the decks cannot resolve into cells and devices
# The cells it draws are entered in catalog.toml beside it. cml_buf_1 is drawn by the library's
# own generator, so the placed and flat cases follow a redraw of the cell.
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from tailcheck import cells  # noqa: E402
from tailcheck import rules as rules_module  # noqa: E402
from tailcheck.qa import extract  # noqa: E402
from tailcheck.qa import graph as net_graph  # noqa: E402

RULES   = rules_module.load()
SD      = 400                           # S/D strip pitch beside a finger, nm
TRACK   = 600                           # net track pitch, nm
SHIFT   = 5                             # IREF pin moved off its track, nm
THICK   = 300                           # ThickGateOx beyond the replica's gates, nm
GAP     = 10000                         # between placed copies, nm
CASES   = ("r1_cases", "r2_output", "placed_clean", "placed_fault", "flat_clean", "flat_fault", "unresolved")


# ------------------------------------------------------------------------------
# Sketch: devices in a row, each terminal taken up on Metal2 to a Metal3 net track
# ------------------------------------------------------------------------------
class Sketch:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell   = layout.create_cell(name)
        self.taps   = {}                # net -> [(x, y)] Metal2 feet
        self.top    = 0

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*RULES.layer(layer))).insert(
            kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def device(self, x, w, l, gate, columns, kind="nmos", thick=False, gate_shape=True):
        """Fingers of w nm between S/D strips whose nets are listed left to right."""
        nf    = len(columns) - 1
        total = nf * l + (nf + 1) * SD
        if kind == "pmos":
            self.box("NWell", x - 1600, -600, x + total + 600, w + 1200)
            self.box("pSD", x - 300, -300, x + total + 300, w + 300)
        if thick:
            self.box("ThickGateOx", x - 1600, -600, x + total + 600, w + 1200)
        self.box("Activ", x, 0, x + total, w)
        for k in range(nf):
            x0 = x + SD + k * (l + SD)
            if gate_shape:
                self.box("GatPoly", x0, -200, x0 + l, w + 300)
        self.box("GatPoly", x - 1000, w + 300, x + total, w + 700)

        # gate pad left of the Activ
        self.square("Cont", x - 700, w + 500, 80)
        self.square("Metal1", x - 700, w + 500, 150)
        self.square("Via1", x - 700, w + 500, 95)
        self.taps.setdefault(gate, []).append((x - 700, w + 500))

        # S/D strips
        for j, net in enumerate(columns):
            sx = x + j * (l + SD) + SD // 2
            self.square("Cont", sx, w // 2, 80)
            self.box("Metal1", sx - 150, 0, sx + 150, w)
            self.square("Via1", sx, w // 2, 95)
            self.taps.setdefault(net, []).append((sx, w // 2))
        self.top = max(self.top, w + 1200)

    def finish(self, pins=()):
        """Net tracks above the devices, labelled unless anonymous; pins on the named ones."""
        y = self.top + 1500
        for net, feet in self.taps.items():
            left, right = min(x for x, _ in feet) - 300, max(x for x, _ in feet) + 300
            self.box("Metal3", left, y - 150, right, y + 150)
            for x, foot in feet:
                self.box("Metal2", x - 100, foot - 100, x + 100, y + 100)
                self.square("Via2", x, y, 95)
            if not net.startswith("$"):
                self.cell.shapes(self.layout.layer(*RULES.layer("Metal3_txt"))).insert(kdb.Text(net, left + 150, y))
            if net in pins:
                self.box("Metal3_pin", left, y - 150, right, y + 150)
            y += TRACK
        return self.cell


# ------------------------------------------------------------------------------
# R1 cases
# ------------------------------------------------------------------------------
def pair_cell(layout, name, tail_gate="IREF", replica_source="VSS"):
    """Input pair A/A_N on TAIL, a tail to VSS and a diode replica on IREF."""
    s = Sketch(layout, name)
    s.device(0,     1000, 130, "A",       ["Y_N", "TAIL"])
    s.device(4000,  1000, 130, "A_N",     ["TAIL", "Y"])
    s.device(8000,  2000, 500, tail_gate, ["VSS", "TAIL", "VSS"])
    s.device(13000, 2000, 500, "IREF",    [replica_source, "IREF", replica_source])
    return s.finish()


def no_device(layout, name):
    """Gates in NWell with no pSD: Activ under GatPoly that no MOS device is made of."""
    s = Sketch(layout, name)
    s.box("NWell", -2000, -1000, 6000, 3000)
    s.device(0, 1000, 500, "G", ["VSS", "D"])
    s.box("Metal1", -500, -1200, 3000, -900)
    return s.cell


def loose_gate(layout, name):
    """One good mirror and one gate that forms no device."""
    s = Sketch(layout, name)
    s.device(0,    1000, 500, "G", ["VSS", "G"])
    s.device(4000, 1000, 500, "G", ["VSS", "OUT"])
    s.box("NWell", 9000, -1000, 13000, 3000)
    s.box("Activ", 10000, 0, 11000, 1000)
    s.box("GatPoly", 10400, -200, 10600, 1200)
    return s.finish()


def r1_cases(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    pair_cell(layout, "qa_tail_gated", tail_gate="VDD")
    pair_cell(layout, "qa_tail_gated_twin")
    pair_cell(layout, "qa_source_cut", replica_source="$cut")
    pair_cell(layout, "qa_source_cut_twin")
    no_device(layout, "qa_no_device")
    loose_gate(layout, "qa_loose_gate")
    layout.write(str(path))


# ------------------------------------------------------------------------------
# R2 bias output cases
# ------------------------------------------------------------------------------
def output_cell(layout, name, fault=None):
    """PMOS replica on IREF and one copy sourcing IOUT; fault wires IOUT to a gate."""
    s = Sketch(layout, name)
    s.device(0,    2000, 500, "IREF", ["VDD", "IREF", "VDD"], kind="pmos")
    s.device(5000, 2000, 500, "IREF", ["VDD", "IOUT" if fault != "diode" else "IREF", "VDD"], kind="pmos")
    if fault == "gate":
        s.device(10000, 1000, 500, "IOUT", ["VSS", "$sink"])
    cell = s.finish(pins=("IOUT",))
    if fault == "diode":
        # the IOUT pin drawn on the IREF track
        texts = cell.shapes(layout.layer(*RULES.layer("Metal3_txt")))
        (iref,) = [sh.text.position() for sh in texts.each() if sh.text.string == "IREF"]
        track = next(sh.box for sh in cell.shapes(layout.layer(*RULES.layer("Metal3"))).each() if sh.box.contains(iref))
        cell.shapes(layout.layer(*RULES.layer("Metal3_pin"))).insert(track)
        label = kdb.Text("IOUT", track.center().x, track.center().y)
        cell.shapes(layout.layer(*RULES.layer("Metal3_txt"))).insert(label)
    return cell


def r2_output(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    output_cell(layout, "qa_output_gate", fault="gate")
    output_cell(layout, "qa_output_diode", fault="diode")
    output_cell(layout, "qa_output_twin")
    layout.write(str(path))


# ------------------------------------------------------------------------------
# cml_buf_1 placed and flattened
# ------------------------------------------------------------------------------
def faulted(layout, rules):
    """cml_buf_1 with its replica on thick oxide and its IREF pin 5 nm off the track."""
    cell   = layout.cell("cml_buf_1")
    found  = extract.extract(layout, "cml_buf_1", rules)
    graph  = net_graph.build(found)
    (replica,) = [d for d in found.devices if net_graph.diode(graph, d)]
    boxes  = kdb.Region()
    for box in replica.boxes:
        boxes.insert(box)
    cell.shapes(layout.layer(*rules.layer("ThickGateOx"))).insert(boxes.bbox().enlarged(THICK, THICK))
    pins = cell.shapes(layout.layer(*rules.layer("Metal3_pin")))
    for shape in list(pins.each()):
        pins.transform(shape, kdb.Trans(0, SHIFT))


def placed(source, path, top, fault=False, flat=False):
    """Eight placements of cml_buf_1, one an orientation, under one top."""
    layout = kdb.Layout()
    layout.read(str(source))
    if fault:
        faulted(layout, RULES)
    master = layout.cell("cml_buf_1")
    frame  = kdb.Region(master.begin_shapes_rec(layout.layer(*RULES.layer("prBoundary")))).bbox()
    cell   = layout.create_cell(top)
    pitch  = max(frame.width(), frame.height()) + GAP
    for k in range(8):
        turn  = kdb.Trans(k % 4, k >= 4, 0, 0)
        moved = frame.transformed(turn)
        x, y  = pitch * (k % 4), pitch * (k // 4)
        shift = kdb.Trans(kdb.Vector(x - moved.left, y - moved.bottom))
        cell.insert(kdb.CellInstArray(master.cell_index(), shift * turn))
    if flat:
        cell.flatten(True)
    layout.write(str(path))


# ------------------------------------------------------------------------------
# Top cells that cannot be resolved
# ------------------------------------------------------------------------------
def unresolved(source, path):
    layout = kdb.Layout()
    layout.read(str(source))
    master = layout.cell("cml_buf_1")
    frame  = kdb.Region(master.begin_shapes_rec(layout.layer(*RULES.layer("prBoundary")))).bbox()

    # a mirror drawn flat in a top with no prBoundary
    loose = Sketch(layout, "loose_gates")
    loose.device(0,    1000, 500, "G", ["VSS", "G"])
    loose.device(4000, 1000, 500, "G", ["VSS", "OUT"])
    loose.finish()

    # a flat cell whose labels fit no catalogue entry
    other = layout.create_cell("unknown_region")
    other.insert(kdb.CellInstArray(master.cell_index(), kdb.Trans()))
    other.flatten(False)
    texts = other.shapes(layout.layer(*RULES.layer("Metal1_txt")))
    for shape in list(texts.each()):
        if shape.text.string == "A":
            shape.text = kdb.Text("B", shape.text.trans)

    # placed off the 90 degree grid
    turned = layout.create_cell("odd_angle")
    turned.insert(kdb.CellInstArray(master.cell_index(), kdb.ICplxTrans(1.0, 45.0, False, 0, 0)))

    # a flat cml_buf_1 without its VSS rail
    bare = layout.create_cell("no_rail")
    bare.insert(kdb.CellInstArray(master.cell_index(), kdb.Trans()))
    bare.flatten(False)
    metal1 = bare.shapes(layout.layer(*RULES.layer("Metal1")))
    for shape in list(metal1.each()):
        if shape.bbox().bottom <= frame.bottom < shape.bbox().top and shape.bbox().width() >= frame.width():
            metal1.erase(shape)
    layout.write(str(path))


def main(argv):
    if len(argv) != 2:
        print("make_cases: give the folder to write the cases into", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    r1_cases(out / "r1_cases.gds")
    r2_output(out / "r2_output.gds")

    # cml_buf_1 as the library draws it now
    with tempfile.TemporaryDirectory() as folder:
        source = cells.build("cml_buf_1", RULES).write(Path(folder) / "cml_buf_1.gds")
        placed(source, out / "placed_clean.gds", "placed_clean")
        placed(source, out / "placed_fault.gds", "placed_fault", fault=True)
        placed(source, out / "flat_clean.gds", "flat_clean", flat=True)
        placed(source, out / "flat_fault.gds", "flat_fault", fault=True, flat=True)
        unresolved(source, out / "unresolved.gds")
    for name in CASES:
        print(f"make_cases: wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
