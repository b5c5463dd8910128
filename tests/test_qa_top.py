# ==============================================================================
# test_qa_top.py : R2 on a routed top's own Metal3
# ==============================================================================
import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from tailcheck import cells, cli
from tailcheck.qa import tracks

MASTERS = ("cml_buf_1", "cml_dlat_1", "cml_ibias_4")
CUT     = 95                            # half a Via2 cut, nm


def qa(tmp_path, gds):
    """Exit code, R2 findings of the top and every summary line of one run."""
    run_dir = tmp_path / "qa"
    code    = cli.main(["qa", str(gds), "--cell", "block", "--run_dir", str(run_dir)])
    summary = run_dir / "summary.txt"
    lines   = summary.read_text().splitlines() if summary.exists() else []
    return code, [line for line in lines if line.startswith("block R")], lines


@pytest.fixture(scope="module")
def masters(tmp_path_factory, rules, catalog):
    folder = tmp_path_factory.mktemp("masters")
    return {name: cells.build(name, rules, catalog).write(folder / f"{name}.gds") for name in MASTERS}


def geometry(path, name, rules):
    """prBoundary and IREF pin box of a master in a GDS, in nm."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell   = layout.cell(name)
    frame  = kdb.Region(cell.shapes(layout.layer(*rules.layer("prBoundary")))).bbox()
    texts  = cell.shapes(layout.layer(*rules.layer("Metal3_txt")))
    (label,) = [s.text.position() for s in texts.each() if s.text.string == "IREF"]
    pins   = cell.shapes(layout.layer(*rules.layer("Metal3_pin")))
    (pin,) = [s.box for s in pins.each() if s.box.contains(label)]
    return frame, pin


def spur(frame, pin, where):
    """A bare Metal3 spur left of the IREF pin metal, in the master frame."""
    left, right = frame.left - 2000, pin.left - 60
    return {"on":           kdb.Box(left, pin.bottom + 20, right, pin.top - 20),
            "clear_above":  kdb.Box(left, pin.top + 5, right, pin.top + 205),
            "touch_above":  kdb.Box(left, pin.top, right, pin.top + 200),
            "clear_below":  kdb.Box(left, pin.bottom - 205, right, pin.bottom - 5),
            "touch_below":  kdb.Box(left, pin.bottom - 200, right, pin.bottom),
            "own_net":      kdb.Box(left, pin.bottom + 20, pin.left + 200, pin.top - 20)}[where]


def block(masters, rules, tmp_path, master, trans=kdb.Trans(), shapes=(), child=()):
    """A top placing one master, with Metal3 or other shapes of its own and of a via cell."""
    layout = kdb.Layout()
    layout.read(str(masters[master]))
    top    = layout.create_cell("block")
    top.insert(kdb.CellInstArray(layout.cell(master).cell_index(), trans))
    for layer, box in shapes:
        top.shapes(layout.layer(*rules.layer(layer))).insert(box)
    if child:
        via = layout.create_cell("via_spur")
        for layer, box in child:
            via.shapes(layout.layer(*rules.layer(layer))).insert(box)
        top.insert(kdb.CellInstArray(via.cell_index(), kdb.Trans()))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return path


def corners(box):
    return f"({box.left}, {box.bottom}; {box.right}, {box.top}) nm"


def finding(master, trans, piece, band, how="on"):
    orient = ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")[trans.rot]
    return (f"block R2 {master} placed block instance at ({trans.disp.x}, {trans.disp.y}) nm {orient}: Metal3 of "
            f"another net at {corners(piece)} is {how} the track of bias input IREF, band {corners(band)}")


def items(path):
    """Text and boxes of each marker, in um."""
    database = rdb.ReportDatabase("")
    database.load(str(path))
    return [[v.string() if v.is_string() else v.box() for v in item.each_value()] for item in database.each_item()]


# ------------------------------------------------------------------------------
# Spurs on, touching and clear of the band
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("master", MASTERS)
@pytest.mark.parametrize("where, how", [
    ("on", "on"), ("clear_above", None), ("touch_above", "touching"), ("clear_below", None),
    ("touch_below", "touching"), ("own_net", None)])
def test_spur(masters, rules, tmp_path, master, where, how):
    frame, pin = geometry(masters[master], master, rules)
    piece = spur(frame, pin, where)
    path = block(masters, rules, tmp_path, master, shapes=[("Metal3", piece)])
    code, findings, lines = qa(tmp_path, path)
    band = kdb.Box(frame.left, pin.bottom, frame.right, pin.top)
    assert (code, findings) == ((1, [finding(master, kdb.Trans(), piece, band, how)]) if how else (0, []))


def test_layers_left_out_noted(masters, rules, tmp_path):
    path = block(masters, rules, tmp_path, "cml_buf_1")
    code, findings, lines = qa(tmp_path, path)
    absent = [name for name in tracks.STACK if name not in rules.layers]
    notes  = [line for line in lines if line.startswith("block note metal nets of the top joined through")]
    assert (code, findings) == (0, [])
    assert len(notes) == (1 if absent else 0)
    assert not absent or f"the rule table names no {', '.join(absent)}," in notes[0]


def test_spur_markers(masters, rules, tmp_path):
    frame, pin = geometry(masters["cml_buf_1"], "cml_buf_1", rules)
    piece = spur(frame, pin, "on")
    path = block(masters, rules, tmp_path, "cml_buf_1", shapes=[("Metal3", piece)])
    assert qa(tmp_path, path)[0] == 1
    (mark,) = items(tmp_path / "qa" / "block.lyrdb")
    band = kdb.Box(frame.left, pin.bottom, frame.right, pin.top)
    assert mark[0] == finding("cml_buf_1", kdb.Trans(), piece, band).split(" ", 2)[2]
    assert mark[1:] == [kdb.DBox(box) * 0.001 for box in (band, piece)]


def test_spur_in_via_cell(masters, rules, tmp_path):
    frame, pin = geometry(masters["cml_buf_1"], "cml_buf_1", rules)
    piece = spur(frame, pin, "on")
    path = block(masters, rules, tmp_path, "cml_buf_1", child=[("Metal3", piece)])
    code, findings, lines = qa(tmp_path, path)
    band = kdb.Box(frame.left, pin.bottom, frame.right, pin.top)
    assert code == 1 and findings == [finding("cml_buf_1", kdb.Trans(), piece, band)]
    assert "via_spur listed holds no gate (filler or via cell), placed 1 time(s) in block" in lines


# ------------------------------------------------------------------------------
# Net identity through Metal2
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("joined", [True, False])
def test_spur_joined_through_metal2(masters, rules, tmp_path, joined):
    frame, pin = geometry(masters["cml_buf_1"], "cml_buf_1", rules)
    piece  = spur(frame, pin, "on")
    y      = pin.center().y
    shapes = [("Metal3", piece), ("Via2", kdb.Box(-1000 - CUT, y - CUT, -1000 + CUT, y + CUT)),
              ("Metal2", kdb.Box(-1200, pin.bottom, pin.left + 480, pin.top))]
    if joined:
        shapes.append(("Via2", kdb.Box(pin.left + 280 - CUT, y - CUT, pin.left + 280 + CUT, y + CUT)))
    path = block(masters, rules, tmp_path, "cml_buf_1", shapes=shapes)
    code, findings, _ = qa(tmp_path, path)
    band = kdb.Box(frame.left, pin.bottom, frame.right, pin.top)
    assert (code, findings) == ((0, []) if joined else (1, [finding("cml_buf_1", kdb.Trans(), piece, band)]))


# ------------------------------------------------------------------------------
# Placements turned and mirrored
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rot", range(1, 8))
@pytest.mark.parametrize("where", ["on", "clear_above", "touch_below"])
def test_spur_placed_turned(masters, rules, tmp_path, rot, where):
    frame, pin = geometry(masters["cml_buf_1"], "cml_buf_1", rules)
    trans = kdb.Trans(rot, False, 50000, 40000) if rot < 4 else kdb.Trans(rot - 4, True, 50000, 40000)
    piece = spur(frame, pin, where).transformed(trans)
    path = block(masters, rules, tmp_path, "cml_buf_1", trans, shapes=[("Metal3", piece)])
    code, findings, _ = qa(tmp_path, path)
    band = kdb.Box(frame.left, pin.bottom, frame.right, pin.top).transformed(trans)
    how  = {"on": "on", "clear_above": None, "touch_below": "touching"}[where]
    assert (code, findings) == ((1, [finding("cml_buf_1", trans, piece, band, how)]) if how else (0, []))


def test_spur_where_the_unmirrored_band_lies(masters, rules, tmp_path):
    frame, pin = geometry(masters["cml_buf_1"], "cml_buf_1", rules)
    trans = kdb.Trans(kdb.Trans.M0, 0, frame.top)
    assert pin.bottom + pin.top != frame.top
    path = block(masters, rules, tmp_path, "cml_buf_1", trans, shapes=[("Metal3", spur(frame, pin, "on"))])
    assert qa(tmp_path, path)[:2] == (0, [])


# ------------------------------------------------------------------------------
# Masters whose band cannot be placed
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("layer, why", [
    ("prBoundary", "cml_buf_1 has no prBoundary"),
    ("Metal3_pin", "cml_buf_1 has no Metal3 pin shape labelled IREF")])
def test_band_cannot_be_placed(masters, rules, tmp_path, layer, why):
    layout = kdb.Layout()
    layout.read(str(masters["cml_buf_1"]))
    layout.clear_layer(layout.layer(*rules.layer(layer)))
    source = tmp_path / "cml_buf_1.gds"
    layout.write(str(source))
    trans  = kdb.Trans(kdb.Trans.R90, 50000, 0)
    path   = block({"cml_buf_1": source}, rules, tmp_path, "cml_buf_1", trans)
    code, findings, _ = qa(tmp_path, path)
    assert code == 1 and findings == [
        f"block R2 cml_buf_1 placed block instance at (50000, 0) nm r90: {why}, so the track of bias input IREF "
        f"cannot be judged on the top"]
