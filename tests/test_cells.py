# ==============================================================================
# test_cells.py : drawn cells measured back with klayout.db
# ==============================================================================
from collections import defaultdict

import klayout.db as kdb
import pytest

from tailcheck import cells
from tailcheck.cells import cml_buf
from tailcheck.char import hand
from tailcheck.qa import extract

IBIAS   = "cml_ibias_4"
DEVICES = {"IREF": "MR", "IOUT0": "MO0", "IOUT1": "MO1", "IOUT2": "MO2", "IOUT3": "MO3"}


def drawn(folder, name, rules, catalog):
    """One cell written and read back: its path, layout and cell."""
    path   = cells.build(name, rules, catalog).write(folder / f"{name}.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return path, layout, layout.cell(name)


@pytest.fixture(scope="module")
def ibias(tmp_path_factory, rules, catalog):
    return drawn(tmp_path_factory.mktemp("cells"), IBIAS, rules, catalog)[1:]


def fingers(layout, cell, rules):
    """PMOS fingers (Activ and GatPoly inside pSD) with their nets from the labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*rules.layer(name)), name)

    def texts(name):
        return l2n.make_text_layer(layout.layer(*rules.layer(name)), name)

    activ, poly, cont, psd, nwell = (polygons(n) for n in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))
    m1, v1, m2, v2, m3 = (polygons(n) for n in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"))
    t1, t3 = texts("Metal1_txt"), texts("Metal3_txt")
    pactiv = activ & psd
    gate   = pactiv & poly
    sd     = pactiv - poly
    ntap   = (activ & nwell) - psd
    for region, name in ((gate, "gate"), (sd, "sd"), (ntap, "ntap")):
        l2n.register(region, name)
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("PMOS"), {"SD": sd, "G": gate, "P": poly, "W": nwell})
    for layer in (poly, sd, ntap, nwell, cont, m1, v1, m2, v2, m3):
        l2n.connect(layer)
    for lower, upper in ((poly, cont), (sd, cont), (ntap, cont), (ntap, nwell), (cont, m1), (m1, v1),
                         (v1, m2), (m2, v2), (v2, m3), (m1, t1), (m3, t3)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(IBIAS)
    result  = []
    for device in circuit.each_device():
        nets = {t.name: device.net_for_terminal(t.id()).expanded_name()
                for t in device.device_class().terminal_definitions()}
        x    = round(device.trans.disp.x * 1000)
        result.append((nets, round(device.parameter("W") * 1000), round(device.parameter("L") * 1000), x))
    return result


# ------------------------------------------------------------------------------
# cml_ibias_4
# ------------------------------------------------------------------------------
def test_ibias_devices(ibias, rules):
    layout, cell = ibias
    found = fingers(layout, cell, rules)
    assert len(found) == 20
    devices = defaultdict(list)
    for nets, w, l, x in found:
        assert nets["G"] == "IREF" and nets["B"] == "VDD"
        (drain,) = {nets["S"], nets["D"]} - {"VDD"}
        devices[DEVICES[drain]].append((w, l, x))
    assert sorted(devices) == ["MO0", "MO1", "MO2", "MO3", "MR"]
    for name, parts in devices.items():
        assert len(parts) == 4, f"{name}: nf {len(parts)}"
        assert sum(w for w, _, _ in parts) == 8000, name
        assert {l for _, l, _ in parts} == {500}, name

    # each copy within d_replica of the replica
    centre = {name: sum(x for _, _, x in parts) / len(parts) for name, parts in devices.items()}
    for name in ("MO0", "MO1", "MO2", "MO3"):
        assert abs(centre[name] - centre["MR"]) <= rules.qa["d_replica"], name


def test_ibias_metal3_on_tracks(ibias, rules):
    layout, cell = ibias
    metal3 = kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("Metal3")))).merged()
    pins   = kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("Metal3_pin")))).merged()
    assert (metal3 ^ pins).is_empty(), "Metal3 carries only pins"
    width  = cell.bbox_per_layer(layout.layer(*rules.layer("prBoundary"))).width()
    assert width % rules.nm("site_width") == 0
    side   = rules.template["bias_pin_side"]
    half   = rules.nm("metal3_width") // 2
    tracks = rules.template["bias_tracks"]
    assert metal3.count() == 5
    for polygon in metal3.each():
        box = polygon.bbox()
        assert polygon.is_box()
        assert box.center().y in tracks and box.height() == 2 * half, f"{box} off the bias tracks"
        assert side <= box.left and box.right <= width - side, f"{box} too near a cell side"
    assert metal3.space_check(rules.nm("metal3_space")).is_empty()

    # IREF alone on its track
    labels = kdb.Texts(cell.begin_shapes_rec(layout.layer(*rules.layer("Metal3_txt"))))
    on_track = {text.string for text in labels.each() if text.y == rules.template["iref_track"]}
    assert on_track == {"IREF"}


# ------------------------------------------------------------------------------
# cml_buf_1
# ------------------------------------------------------------------------------
BUF     = "cml_buf_1"
OUTPUTS = ("Y_N", "Y")


def nm(value):
    return round(value * 1e9)


@pytest.fixture(scope="module")
def buffer(tmp_path_factory, rules, catalog):
    return drawn(tmp_path_factory.mktemp("buffer"), BUF, rules, catalog)


def region(layout, cell, rules, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(name)))).merged()


def test_buffer_sizes_match_cdl(rules, catalog):
    sizes   = cml_buf.BUF_1
    devices = hand.cell_devices(BUF)
    length  = cml_buf.load_length(rules, sizes.swing_mv, catalog.entry(BUF).tail_na, sizes.load_width)
    expected = {"MM1": (sizes.pair_width, sizes.pair_length, sizes.pair_fingers),
                "MM2": (sizes.pair_width, sizes.pair_length, sizes.pair_fingers),
                "MT1": (sizes.tail_width, sizes.tail_length, sizes.tail_fingers),
                "MT2": (sizes.tail_width, sizes.tail_length, sizes.tail_fingers),
                "MR":  (sizes.tail_width, sizes.tail_length, sizes.tail_fingers)}
    for name, (w, l, nf) in expected.items():
        found = hand.sizes(devices[name], BUF)
        assert (nm(found[0]), nm(found[1]), found[2]) == (w, l, nf), name
    for name in ("RR1", "RR2"):
        params = devices[name].params
        assert (nm(params["w"]), nm(params["l"])) == (sizes.load_width, length), name


def test_buffer_loads_match_cdl(buffer, rules):
    _, layout, cell = buffer
    devices = hand.cell_devices(BUF)
    drawn   = sorted((p.bbox().width(), p.bbox().height()) for p in region(layout, cell, rules, "PolyRes").each())
    listed  = sorted((nm(devices[name].params["l"]), nm(devices[name].params["w"])) for name in ("RR1", "RR2"))
    assert drawn == listed


def labelled(layout, cell, rules, layer, names):
    """Polygons of a layer that hold each named Metal1 label, by name."""
    shapes = region(layout, cell, rules, layer)
    labels = kdb.Texts(cell.begin_shapes_rec(layout.layer(*rules.layer("Metal1_txt"))))
    found  = {}
    for name in names:
        (label,) = [t for t in labels.each() if t.string == name]
        found[name] = shapes.interacting(kdb.Region(kdb.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    return found


def test_buffer_drains_shared(buffer, rules):
    """Each output's Metal1 contacts only inner S/D regions of its pair, one a finger pair."""
    _, layout, cell = buffer
    activ   = region(layout, cell, rules, "Activ")
    sd      = activ - region(layout, cell, rules, "GatPoly")
    conts   = region(layout, cell, rules, "Cont")
    fingers = cml_buf.BUF_1.pair_fingers
    for name, metal in labelled(layout, cell, rules, "Metal1", OUTPUTS).items():
        touched = sd.interacting(conts & metal)
        assert touched.count() == fingers // 2, name
        island  = activ.interacting(touched)
        ends    = [piece for piece in sd.interacting(island).each()
                   if piece.bbox().left == island.bbox().left or piece.bbox().right == island.bbox().right]
        assert (touched & kdb.Region(ends)).is_empty(), f"{name} drains an island end"


def test_buffer_pins_mirror(buffer, rules):
    """The pins of each pair, and the Metal1 of the two outputs, mirror each other about the pair's
    middle."""
    _, layout, cell = buffer
    pins   = labelled(layout, cell, rules, "Metal1_pin", ["A", "A_N", "Y", "Y_N"])
    metal  = labelled(layout, cell, rules, "Metal1", ["Y", "Y_N"])
    middle = (pins["A"].bbox().center().x + pins["A_N"].bbox().center().x)
    mirror = kdb.Trans(kdb.Trans.M90, middle, 0)
    for first, second, found in (("A", "A_N", pins), ("Y_N", "Y", pins), ("Y_N", "Y", metal)):
        assert not found[first].is_empty()
        assert (found[first].transformed(mirror) ^ found[second]).is_empty(), (first, second)


def test_buffer_tails_apart_and_near(buffer, rules):
    path, _, _ = buffer
    devices = extract.extract(extract.read(path), BUF, rules).devices
    tails   = [d for d in devices if d.l == cml_buf.BUF_1.tail_length]
    assert len(tails) == 3 and len({d.island for d in tails}) == 3
    limit   = rules.qa["d_replica"]
    replica = sorted(tails, key=lambda d: d.centre[0])[1]
    for device in tails:
        assert (device.centre[0] - replica.centre[0]) ** 2 + (device.centre[1] - replica.centre[1]) ** 2 <= limit ** 2


# ------------------------------------------------------------------------------
# Rail bands
# ------------------------------------------------------------------------------
# The block's grid drops Via1 to Via4 stacks on the rails under each strap.
# Their Metal2 pads take the Via1 end cap across the rail (Metal2 runs
# vertical), their Metal3 pads the Via2 side enclosure (Metal3 runs across).
def rail_bands(rules):
    """Band from each cell edge, in nm, that a via stack on the rail needs clear."""
    return {"Metal2": rules.nm("via1_size") // 2 + rules.nm("metal2_endcap_via1") + rules.nm("metal2_space"),
            "Metal3": rules.nm("via2_size") // 2 + rules.nm("metal3_enclose_via2") + rules.nm("metal3_space")}


def in_bands(layout, cell, rules):
    """Metal2 and Metal3 shapes reaching into a rail band."""
    height = rules.nm("height")
    found  = []
    for metal, band in rail_bands(rules).items():
        index = layout.find_layer(*rules.layer(metal))
        if index is None:
            continue
        shapes = kdb.Region(cell.begin_shapes_rec(index)).merged()
        width  = max(cell.bbox().width(), 1)
        bands  = kdb.Region(kdb.Box(0, -band, width, band)) + kdb.Region(kdb.Box(0, height - band, width, height + band))
        found += [(metal, str(p.bbox())) for p in (shapes & bands).each()]
    return found


@pytest.mark.parametrize("name", ["cml_buf_1", "cml_dlat_1", "cml_ibias_4", "cml_tap"])
def test_rail_bands_clear(tmp_path, rules, catalog, name):
    _, layout, cell = drawn(tmp_path, name, rules, catalog)
    assert in_bands(layout, cell, rules) == []


@pytest.mark.parametrize("metal, inset, clear", [("Metal2", 0, True), ("Metal2", 5, False),
                                                 ("Metal3", 0, True), ("Metal3", 5, False)])
def test_rail_band_edge(rules, metal, inset, clear):
    """A line at the band's edge is clear, 5 nm into it is not, at either rail."""
    band = rail_bands(rules)[metal]
    for bottom in (True, False):
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell   = layout.create_cell("probe")
        cell.shapes(layout.layer(*rules.layer("prBoundary"))).insert(kdb.Box(0, 0, 4800, rules.nm("height")))
        y      = band - inset if bottom else rules.nm("height") - band + inset - 200
        cell.shapes(layout.layer(*rules.layer(metal))).insert(kdb.Box(1000, y, 3000, y + 200))
        assert (in_bands(layout, cell, rules) == []) == clear, (metal, bottom)
