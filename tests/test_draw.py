# ==============================================================================
# test_draw.py : draw primitives measured back with klayout.db
# ==============================================================================
import klayout.db as kdb
import pytest

from tailcheck.draw import (DrawError, finger_row, frame, gate_bar, mosfet, ntap1, ptap1, rppd,
                            via1, via2)


def size(box):
    return box[2] - box[0], box[3] - box[1]


def region(*boxes):
    return kdb.Region([kdb.Box(*box) for box in boxes])


def inside(inner, outer, margin=0):
    return (outer[0] + margin <= inner[0] and outer[1] + margin <= inner[1]
            and inner[2] <= outer[2] - margin and inner[3] <= outer[3] - margin)


# ------------------------------------------------------------------------------
# MOS devices
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w, l, nf", [(3600, 500, 4), (900, 130, 1), (2000, 130, 2)])
def test_mosfet(canvas, measure, kind, w, l, nf):
    mosfet(canvas, 0, 0, w, l, nf, kind=kind)
    cell = measure(canvas)
    gates = cell.boxes("Activ", cell.region("Activ") & cell.region("GatPoly"))
    assert len(gates) == nf
    assert all(size(gate) == (l, w // nf) for gate in gates)
    assert sum(size(gate)[1] for gate in gates) == w
    psd = cell.boxes("pSD")
    if kind == "pmos":
        assert len(psd) == 1
        assert inside(cell.boxes("Activ")[0], psd[0], canvas.rules.nm("psd_enclose_pfet_gate"))
    else:
        assert psd == []


def test_finger_row_mixed_lengths(canvas, measure):
    lengths = [500, 500, 130, 130, 250]
    finger_row(canvas, 230, 480, 900, lengths)
    cell = measure(canvas)
    gates = cell.boxes("Activ", cell.region("Activ") & cell.region("GatPoly"))
    assert [size(gate) for gate in gates] == [(length, 900) for length in lengths]
    assert len(cell.boxes("Metal1")) == len(lengths) + 1
    assert (cell.region("Cont") & cell.region("GatPoly")).is_empty()
    assert (cell.region("Cont") - cell.region("Activ")).is_empty()


@pytest.mark.parametrize("pack", [None, "top", "bottom"])
@pytest.mark.parametrize("w", [525, 900, 2000])
def test_finger_row_pack(canvas, measure, pack, w):
    rules = canvas.rules
    row = finger_row(canvas, 0, 915, w, [130, 130], pack=pack)
    cell = measure(canvas)
    enclose, space = rules.nm("cont_activ_enclose"), rules.nm("cont_space")
    conts = cell.boxes("Cont")
    low, high = min(c[1] for c in conts), max(c[3] for c in conts)
    assert len(conts) % 3 == 0 and all(inside(c, row.activ, enclose) for c in conts)
    if pack == "top":
        assert high == row.activ[3] - enclose
    elif pack == "bottom":
        assert low == row.activ[1] + enclose
    column = sorted(c for c in conts if c[0] == conts[0][0])
    assert all(b[1] - a[3] >= space for a, b in zip(column, column[1:]))
    assert all(inside(c, strip) for c in conts for strip in row.strips if c[0] >= strip[0] and c[2] <= strip[2])


def test_finger_row_pack_by_region(canvas, measure):
    """Drains packed low, sources high, one contact each."""
    enclose = canvas.rules.nm("cont_activ_enclose")
    row   = finger_row(canvas, 0, 915, 900, [130, 130], pack=["top", "bottom", "top"], contacts=1)
    conts = sorted(measure(canvas).boxes("Cont"))
    assert len(conts) == 3
    assert [c[3] for c in conts[::2]] == [row.activ[3] - enclose] * 2
    assert conts[1][1] == row.activ[1] + enclose


@pytest.mark.parametrize("below", [False, True])
@pytest.mark.parametrize("w, l, nf", [(3600, 500, 4), (3600, 130, 4), (900, 130, 1)])
def test_gate_bar(canvas, measure, w, l, nf, below):
    row = mosfet(canvas, 0, 0, w, l, nf)
    gate_bar(canvas, row, 0, nf - 1, below=below)
    cell = measure(canvas)
    pad = canvas.rules.nm("cont_poly_enclose")
    (activ,) = cell.boxes("Activ")
    if below:
        conts = [cont for cont in cell.boxes("Cont") if cont[3] <= activ[1]]
        bars = [box for box in cell.boxes("Metal1") if box[3] <= activ[1]]
    else:
        conts = [cont for cont in cell.boxes("Cont") if cont[1] >= activ[3]]
        bars = [box for box in cell.boxes("Metal1") if box[1] >= activ[3]]
    assert conts and len(bars) == 1
    assert (region(*conts) & cell.region("Activ")).is_empty()
    gates = cell.boxes("Activ", cell.region("Activ") & cell.region("GatPoly"))
    assert len(gates) == nf, "the bar must not join the gates over the Activ"
    assert cell.region("GatPoly").count() == 1
    for cont in conts:
        assert (region(cont).sized(pad) - cell.region("GatPoly")).is_empty(), f"contact {cont} off poly"
        assert inside(cont, bars[0])


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("tap, sites", [(ptap1, 3), (ntap1, 3), (ptap1, 35), (ntap1, 1)])
def test_tap(canvas, measure, tap, sites):
    width = sites * canvas.rules.nm("site_width")
    tap(canvas, 0, width, 0)
    cell = measure(canvas)
    half = canvas.rules.nm("tap_half_height")
    assert cell.boxes("Activ") == [(0, -half, width, half)]
    conts = cell.boxes("Cont")
    assert len(conts) == sites
    assert all(inside(cont, (0, -half, width, half), canvas.rules.nm("cont_activ_enclose")) for cont in conts)
    assert (len(cell.boxes("pSD")) == 1) == (tap is ptap1)


# ------------------------------------------------------------------------------
# rppd
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("w, l", [(500, 500), (500, 7500), (1000, 2000)])
def test_rppd(canvas, measure, w, l):
    rppd(canvas, 1000, 1000, w, l)
    cell = measure(canvas)
    rules = canvas.rules
    (body,) = cell.boxes("PolyRes")
    assert size(body) == (l, w)
    (poly,) = cell.boxes("GatPoly")
    assert poly[3] - poly[1] == w
    assert inside(body, poly)
    (sal,) = cell.boxes("SalBlock")
    assert sal[2] - sal[0] == l
    conts = cell.boxes("Cont")
    assert len(conts) == 2
    gap = rules.nm("rppd_salblock_cont")
    assert sal[0] - conts[0][2] == gap
    assert conts[1][0] - sal[2] == gap
    assert all(inside(cont, poly, rules.nm("cont_poly_enclose")) for cont in conts)
    assert all(any(inside(cont, pad) for pad in cell.boxes("Metal1")) for cont in conts)


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("via, layer", [(via1, "Via1"), (via2, "Via2")])
def test_via(canvas, measure, via, layer):
    via(canvas, 1000, 700)
    via(canvas, 2005, 1680)
    cell = measure(canvas)
    cuts = cell.boxes(layer)
    assert [size(cut) for cut in cuts] == [(190, 190), (190, 190)]
    assert [((cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2) for cut in cuts] == [(1000, 700), (2005, 1680)]


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("sites", [1, 3, 35])
def test_frame(canvas, measure, sites):
    frame(canvas, sites)
    cell = measure(canvas)
    width = sites * 480
    assert cell.boxes("prBoundary") == [(0, 0, width, 3780)]
    assert cell.boxes("NWell") == [(-240, 1750, width + 240, 4170)]
    assert cell.boxes("Metal1") == [(0, -220, width, 220), (0, 3560, width, 4000)]
    assert cell.boxes("Metal1_pin") == cell.boxes("Metal1")
    texts = sorted(shape.text.string for shape in cell.cell.shapes(cell.layout.find_layer(*canvas.rules.layer("Metal1_txt"))).each())
    assert texts == ["VDD", "VSS"]
    assert len(cell.boxes("Cont")) == 2 * sites


def test_frame_no_sites(canvas):
    with pytest.raises(DrawError):
        frame(canvas, 0)


# ------------------------------------------------------------------------------
# Bad requests
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("draw, words", [
    (lambda canvas: mosfet(canvas, 3, 0, 3600, 500, 4), "grid"),
    (lambda canvas: mosfet(canvas, 0, 0, 3603, 500, 1), "grid"),
    (lambda canvas: mosfet(canvas, 0, 0, 3600, 502, 4), "grid"),
    (lambda canvas: mosfet(canvas, 0, 0, 3600, 120, 4), "poly_width"),
    (lambda canvas: mosfet(canvas, 0, 0, 3600, 500, 7), "7 fingers"),
    (lambda canvas: finger_row(canvas, 0, 0, 200, [130]), "no contact"),
    (lambda canvas: finger_row(canvas, 0, 0, 100, [130]), "activ_width"),
    (lambda canvas: finger_row(canvas, 0, 0, 900, [130, 121]), "grid"),
    (lambda canvas: finger_row(canvas, 0, 0, 900, [130], kind="bjt"), "bjt"),
    (lambda canvas: finger_row(canvas, 0, 0, 900, [130], pack="middle"), "middle"),
    (lambda canvas: finger_row(canvas, 0, 0, 900, [130], pack=["top"]), "need 2 contact packs"),
    (lambda canvas: rppd(canvas, 0, 0, 450, 2000), "rppd_width"),
    (lambda canvas: rppd(canvas, 0, 0, 500, 400), "rppd_salblock_length"),
    (lambda canvas: rppd(canvas, 3, 0, 500, 2000), "grid"),
    (lambda canvas: via1(canvas, 1002, 700), "grid"),
    (lambda canvas: via2(canvas, 1000, 703), "grid"),
])
def test_bad_request(canvas, draw, words):
    with pytest.raises(DrawError, match=words):
        draw(canvas)
