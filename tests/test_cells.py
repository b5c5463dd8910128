# ==============================================================================
# test_cells.py : drawn cells measured back with klayout.db
# ==============================================================================
from collections import defaultdict

import klayout.db as kdb
import pytest

from tailcheck import cells

IBIAS   = "cml_ibias_4"
DEVICES = {"IREF": "MR", "IOUT0": "MO0", "IOUT1": "MO1", "IOUT2": "MO2", "IOUT3": "MO3"}


@pytest.fixture(scope="module")
def ibias(tmp_path_factory, rules, catalog):
    canvas = cells.build(IBIAS, rules, catalog)
    path   = canvas.write(tmp_path_factory.mktemp("cells") / f"{IBIAS}.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(IBIAS)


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
