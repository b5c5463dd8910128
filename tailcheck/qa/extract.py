# ==============================================================================
# extract.py : MOS devices, nets and pins of one cell
# ==============================================================================
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from tailcheck.qa import QaError

NMOS       = "sg13_lv_nmos"
PMOS       = "sg13_lv_pmos"
HV_NMOS    = "sg13_hv_nmos"            # gate under ThickGateOx
HV_PMOS    = "sg13_hv_pmos"
PREFIX     = {NMOS: "MN", PMOS: "MP", HV_NMOS: "MNH", HV_PMOS: "MPH"}
POLARITY   = {NMOS: "nmos", PMOS: "pmos", HV_NMOS: "nmos", HV_PMOS: "pmos"}
OXIDE      = {NMOS: "thin", PMOS: "thin", HV_NMOS: "thick", HV_PMOS: "thick"}
DBU        = 0.001                      # um, so one unit is one nm
VERTICAL   = "vertical"
HORIZONTAL = "horizontal"
MIXED      = "mixed"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Net:
    id:     int
    name:   str
    labels: frozenset


@dataclass(frozen=True)
class Label:
    text:  str
    layer: str
    x:     int
    y:     int
    net:   int | None                   # None when on no metal


@dataclass
class Device:
    name:      str
    kind:      str
    gate:      int                      # net ids
    sd:        tuple                    # both S/D nets, sorted
    bulk:      int
    w:         int                      # nm, all fingers
    l:         int
    nf:        int
    direction: str                      # of the gate poly
    centre:    tuple                    # exact mean of finger centres, nm
    boxes:     tuple                    # finger gate boxes
    island:    int


@dataclass
class Extraction:
    cell:     str
    bbox:     kdb.Box
    boundary: kdb.Box | None
    devices:  list
    nets:     dict
    labels:   list
    pins:     list                      # Metal3 pin polygons
    metal3:   dict                      # net id -> Region
    notes:    list = field(default_factory=list)

    def net_name(self, net_id):
        return self.nets[net_id].name if net_id in self.nets else f"${net_id}"


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def read(path):
    """Read a GDS; raise QaError when it is missing, unreadable or not in nm."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except FileNotFoundError:
        raise QaError(f"GDS {path}: file not found") from None
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else "unreadable"
        raise QaError(f"GDS {path}: cannot read ({first})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise QaError(f"GDS {path}: database unit {layout.dbu} um, the deck needs {DBU} um")
    return layout


def _direction(edges):
    """Gate poly direction from the gate edges that face S/D."""
    vertical = horizontal = False
    for edge in edges.each():
        if edge.dx() == 0:
            vertical = True
        elif edge.dy() == 0:
            horizontal = True
        else:
            return MIXED
    if vertical and not horizontal:
        return VERTICAL
    if horizontal and not vertical:
        return HORIZONTAL
    return MIXED


# ------------------------------------------------------------------------------
# Layers and connectivity
# ------------------------------------------------------------------------------
def _layers(l2n, layout, cell, rules):
    """Drawn and derived layers as the kit's LVS deck forms them, connected."""
    def polygons(layer):
        return l2n.make_polygon_layer(layout.layer(*rules.layer(layer)), layer)

    def texts(layer):
        return l2n.make_text_layer(layout.layer(*rules.layer(layer)), layer)

    # drawn
    activ, poly, cont, psd, nwell = (polygons(n) for n in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))
    polyres, thick = polygons("PolyRes"), polygons("ThickGateOx")
    m1, v1, m2, v2, m3 = (polygons(n) for n in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"))
    t1, t3 = texts("Metal1_txt"), texts("Metal3_txt")

    # derived
    poly_con = poly - polyres
    nactiv   = activ - psd
    pactiv   = activ & psd
    tgate    = activ & poly_con
    ngate    = (nactiv & poly_con) - nwell
    pgate    = pactiv & poly_con & nwell
    ngate_lv = ngate - thick
    pgate_lv = pgate - thick
    ngate_hv = ngate & thick
    pgate_hv = pgate & thick
    nsd      = (nactiv - nwell) - poly
    psd_fet  = (pactiv & nwell) - poly
    ntap     = (nactiv & nwell) - poly
    ptap     = (pactiv - nwell) - poly
    pwell    = kdb.Region(cell.bbox()) - nwell
    for region, label in ((poly_con, "poly_con"), (ngate_lv, "ngate_lv"), (pgate_lv, "pgate_lv"),
                          (ngate_hv, "ngate_hv"), (pgate_hv, "pgate_hv"), (nsd, "nsd"), (psd_fet, "psd_fet"),
                          (ntap, "ntap"), (ptap, "ptap"), (pwell, "pwell")):
        l2n.register(region, label)

    # devices, thin and thick oxide
    for kind, sd, gate, well in ((NMOS, nsd, ngate_lv, pwell), (PMOS, psd_fet, pgate_lv, nwell),
                                 (HV_NMOS, nsd, ngate_hv, pwell), (HV_PMOS, psd_fet, pgate_hv, nwell)):
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(kind),
                            {"SD": sd, "G": gate, "P": poly_con, "W": well})

    # connectivity, butted taps included
    for layer in (pwell, nwell, poly_con, nsd, psd_fet, ntap, ptap, cont, m1, v1, m2, v2, m3):
        l2n.connect(layer)
    for lower, upper in ((pwell, ptap), (nwell, ntap), (ntap, cont), (ptap, cont), (poly_con, cont),
                         (nsd, cont), (psd_fet, cont), (nsd, ptap), (psd_fet, ntap), (cont, m1),
                         (m1, v1), (v1, m2), (m2, v2), (v2, m3), (m1, t1), (m3, t3)):
        l2n.connect(lower, upper)
    return {"activ": activ, "tgate": tgate, "sd": nsd + psd_fet, "m3": m3,
            "Metal1_txt": m1, "Metal3_txt": m3}


# ------------------------------------------------------------------------------
# Labels, nets and devices
# ------------------------------------------------------------------------------
def _probe(l2n, layer, x, y):
    """Net under a label; a label on the edge of its metal takes the one net beside it."""
    net = l2n.probe_net(layer, kdb.Point(x, y))
    if net is not None:
        return net.cluster_id
    beside = {net.cluster_id for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1))
              for net in [l2n.probe_net(layer, kdb.Point(x + dx, y + dy))] if net is not None}
    return beside.pop() if len(beside) == 1 else None


def _labels(l2n, layout, cell, rules, layers):
    """Every Metal1 and Metal3 label with the net under it."""
    labels = []
    for layer in ("Metal1_txt", "Metal3_txt"):
        for text in kdb.Texts(cell.begin_shapes_rec(layout.layer(*rules.layer(layer)))).each():
            labels.append(Label(text.string, layer, text.x, text.y, _probe(l2n, layers[layer], text.x, text.y)))
    return labels


def _nets(l2n, circuit, labels, layers):
    """Nets named by all their labels, and the Metal3 of each."""
    named = {}
    for label in labels:
        if label.net is not None:
            named.setdefault(label.net, set()).add(label.text)
    nets, metal3 = {}, {}
    for net in circuit.each_net():
        key       = net.cluster_id
        on_net    = frozenset(named.get(key, ()))
        nets[key] = Net(key, ",".join(sorted(on_net)) if on_net else net.expanded_name(), on_net)
        shapes    = l2n.shapes_of_net(net, layers["m3"], True)
        if not shapes.is_empty():
            metal3[key] = shapes.merged()
    return nets, metal3


def _fingers(l2n, circuit, name, layers):
    """Each extracted gate with its island, nets, size and direction, and all gate shapes."""
    islands = list(layers["activ"].merged().each())
    sd      = layers["sd"].edges()
    groups  = {}
    covered = kdb.Region()
    for device in circuit.each_device():
        kind  = device.device_class().name
        terms = {t.name: t.id() for t in device.device_class().terminal_definitions()}
        nets  = {n: device.net_for_terminal(i) for n, i in terms.items()}
        if any(net is None for net in nets.values()):
            raise QaError(f"cell '{name}': a {kind} finger has an open terminal")
        gate_ref = next(ref for ref in nets["G"].each_terminal()
                        if ref.device().id() == device.id() and ref.terminal_id() == terms["G"])
        shape = kdb.Region()
        for region in l2n.shapes_of_terminal(gate_ref).values():
            shape += region
        shape = shape.merged() & layers["tgate"]
        if shape.is_empty():
            raise QaError(f"cell '{name}': a {kind} finger has no gate shape")
        covered  += shape
        box       = shape.bbox()
        island    = next((k for k, polygon in enumerate(islands) if polygon.inside(box.center())), -1)
        direction = _direction(shape.edges() & sd)
        pair      = tuple(sorted((nets["S"].cluster_id, nets["D"].cluster_id)))
        l         = round(device.parameter("L") / DBU)
        key       = (kind, island, nets["G"].cluster_id, pair, nets["B"].cluster_id, l, direction)
        groups.setdefault(key, []).append((round(device.parameter("W") / DBU), box))
    return groups, covered


def _devices(groups):
    """Parallel fingers on one island merged, named by kind and place."""
    devices = []
    for (kind, island, gate, sd, bulk, l, direction), fingers in groups.items():
        boxes = tuple(sorted(box for _, box in fingers))
        nf    = len(fingers)
        cx    = Fraction(sum(b.left + b.right for b in boxes), 2 * nf)
        cy    = Fraction(sum(b.bottom + b.top for b in boxes), 2 * nf)
        devices.append(Device("", kind, gate, sd, bulk, sum(w for w, _ in fingers), l, nf, direction,
                              (cx, cy), boxes, island))
    devices.sort(key=lambda d: (d.kind, d.centre[1], d.centre[0]))
    count = {}
    for device in devices:
        count[device.kind] = count.get(device.kind, 0) + 1
        device.name = f"{PREFIX[device.kind]}{count[device.kind]}"
    return devices


# ------------------------------------------------------------------------------
# Flat copies
# ------------------------------------------------------------------------------
def flatten(layout, name, clip=None, trans=None):
    """One cell with the shapes of its whole hierarchy, optionally clipped, in a layout of its own."""
    cell = layout.cell(name)
    if cell is None:
        raise QaError(f"GDS has no cell '{name}'")
    trans  = trans or kdb.Trans()
    target = kdb.Layout()
    target.dbu = layout.dbu
    out    = target.create_cell(name)
    window = kdb.Region(clip) if clip is not None else None
    for index in layout.layer_indexes():
        if clip is None:
            shapes = cell.begin_shapes_rec(index)
        else:
            shapes = cell.begin_shapes_rec_touching(index, clip)
        polygons = kdb.Region(shapes)
        texts    = kdb.Texts(shapes)
        if window is not None:
            polygons = polygons & window
            texts    = kdb.Texts([text for text in texts.each() if clip.contains(text.position())])
        layer = target.layer(layout.get_info(index))
        out.shapes(layer).insert(polygons.transformed(trans))
        out.shapes(layer).insert(texts.transformed(trans))
    return target


def gates(layout, cell, rules):
    """Gate area (Activ under GatPoly outside PolyRes) of a cell's whole hierarchy."""
    def region(name):
        index = layout.find_layer(*rules.layer(name))
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    return region("Activ") & (region("GatPoly") - region("PolyRes"))


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
def extract(layout, name, rules, clip=None, trans=None, label=None):
    """Devices, nets, labels and pins of one cell, flattened into its own frame."""
    label   = label or name
    flat    = flatten(layout, name, clip, trans)
    cell    = flat.cell(name)
    l2n     = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, cell, []))
    layers  = _layers(l2n, flat, cell, rules)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(name)
    if circuit is None:
        raise QaError(f"cell '{label}': extraction gave no circuit")

    labels        = _labels(l2n, flat, cell, rules, layers)
    nets, metal3  = _nets(l2n, circuit, labels, layers)
    groups, shape = _fingers(l2n, circuit, label, layers)
    devices       = _devices(groups)
    _covered(label, gates(flat, cell, rules), shape, devices)
    pins  = list(kdb.Region(cell.begin_shapes_rec(flat.layer(*rules.layer("Metal3_pin")))).merged().each())
    frame = kdb.Region(cell.begin_shapes_rec(flat.layer(*rules.layer("prBoundary"))))
    return Extraction(cell=label, bbox=cell.bbox(), boundary=None if frame.is_empty() else frame.bbox(),
                      devices=devices, nets=nets, labels=labels, pins=pins, metal3=metal3)


def _covered(label, drawn, fingers, devices):
    """Every drawn gate must be a device; a cell of gates and no device cannot be judged."""
    if drawn.is_empty():
        return
    if not devices:
        box = drawn.bbox()
        raise QaError(f"cell '{label}': the layout holds {drawn.merged().count()} gate area(s) within "
                      f"({box.left}, {box.bottom}; {box.right}, {box.top}) nm but no MOS device was extracted")
    loose = drawn - fingers
    if not loose.is_empty():
        box = loose.bbox()
        raise QaError(f"cell '{label}': {loose.merged().count()} gate area(s) form no MOS device (within "
                      f"({box.left}, {box.bottom}; {box.right}, {box.top}) nm), so the device list is incomplete")


def describe(device):
    """One device as the reports name it."""
    return (f"{device.name} ({device.kind} W {device.w} L {device.l} nf {device.nf} {device.direction}) "
            f"at ({nm(device.centre[0])}, {nm(device.centre[1])}) nm")


def nm(value):
    """An exact length in nm, as short as it is exact."""
    value = Fraction(value)
    if value.denominator == 1:
        return str(value.numerator)
    return f"{float(value):.2f}"
