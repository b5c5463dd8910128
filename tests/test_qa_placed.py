# ==============================================================================
# test_qa_placed.py : QA decks on placed, flattened and unresolvable cells
# ==============================================================================
import os
import shutil
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from tailcheck import cells, cli
from tailcheck.qa import bench, resolve

LIBRARY     = ("cml_buf_1", "cml_dlat_1", "cml_ibias_4", "cml_tap")
ORIENTS     = ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")
OXIDE       = "differs in oxide thin (sg13_lv_nmos) against thick (sg13_hv_nmos)"
STDCELL_GDS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
FILLER_ROW  = ("sg13g2_fill_1", "sg13g2_fill_2", "cml_tap", "sg13g2_fill_2")
TAP_SIZE    = "is not cml_tap's 1.44 x 3.78 um"


def qa(tmp_path, gds, *flags):
    """Exit code, R1 and R2 findings and every summary line of one run."""
    run_dir = tmp_path / "qa"
    code    = cli.main(["qa", str(gds), "--run_dir", str(run_dir), *flags])
    summary = run_dir / "summary.txt"
    lines   = summary.read_text().splitlines() if summary.exists() else []
    return code, [line for line in lines if line.split()[1] in ("R1", "R2")], lines


def items(path):
    database = rdb.ReportDatabase("")
    database.load(str(path))
    return [[str(v) for v in item.each_value()] for item in database.each_item()]


@pytest.fixture(scope="module")
def library(tmp_path_factory, rules, catalog):
    folder = tmp_path_factory.mktemp("library")
    return {name: cells.build(name, rules, catalog).write(folder / f"{name}.gds") for name in LIBRARY}


def frame(path, rules):
    """prBoundary of cml_buf_1 in a GDS, in nm."""
    layout = kdb.Layout()
    layout.read(str(path))
    shapes = layout.cell("cml_buf_1").shapes(layout.layer(*rules.layer("prBoundary")))
    return kdb.Region(shapes).bbox()


def iref_pin(path, rules):
    """Centre y of the IREF pin of cml_buf_1 in a GDS, in nm."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell   = layout.cell("cml_buf_1")
    texts  = cell.shapes(layout.layer(*rules.layer("Metal3_txt")))
    (label,) = [s.text.position() for s in texts.each() if s.text.string == "IREF"]
    pins   = cell.shapes(layout.layer(*rules.layer("Metal3_pin")))
    (pin,) = [s.box for s in pins.each() if s.box.contains(label)]
    return pin.center().y


def off_track(qa_cases, rules):
    """R2 finding on the faulted IREF pin, 5 nm above the clean one."""
    y = iref_pin(qa_cases("placed_fault"), rules)
    assert y - iref_pin(qa_cases("placed_clean"), rules) == 5
    return f"bias input IREF pin centre y {y} nm is off the bias tracks"


# ------------------------------------------------------------------------------
# cml_buf_1 placed as an instance in every orientation
# ------------------------------------------------------------------------------
def test_placed_clean(qa_cases, tmp_path):
    code, findings, lines = qa(tmp_path, qa_cases("placed_clean"))
    assert (code, findings) == (0, [])
    placed = [line for line in lines if line.startswith("cml_buf_1 placed placed_clean instance")]
    assert sorted(line.split()[-1] for line in placed) == sorted(ORIENTS)


def test_placed_fault_judged_once(qa_cases, rules, catalog, tmp_path):
    tails = catalog.entry("cml_buf_1").n
    pin   = off_track(qa_cases, rules)
    code, findings, lines = qa(tmp_path, qa_cases("placed_fault"))
    assert code == 1 and len(findings) == tails + 1, findings
    assert sum(OXIDE in f and "vertical" in f for f in findings) == tails
    assert sum(f.startswith(f"cml_buf_1 R2 {pin}") for f in findings) == 1

    # markers at every placement of the top
    marks = items(tmp_path / "qa" / "placed_fault.lyrdb")
    assert len(marks) == (tails + 1) * len(ORIENTS)
    for orient in ORIENTS:
        assert sum(f"nm {orient}: " in mark[0] for mark in marks) == tails + 1
    assert len(items(tmp_path / "qa" / "cml_buf_1.lyrdb")) == tails + 1


# ------------------------------------------------------------------------------
# The same placements flattened
# ------------------------------------------------------------------------------
def test_flat_clean(qa_cases, tmp_path):
    code, findings, lines = qa(tmp_path, qa_cases("flat_clean"))
    assert (code, findings) == (0, [])
    placed = [line for line in lines if " placed flat_clean flat at " in line]
    assert len(placed) == len(ORIENTS)
    assert {line.split()[-1] for line in placed} == {"r0", "r90", "r180", "r270"}


def test_flat_fault_each_region(qa_cases, rules, catalog, tmp_path):
    tails = catalog.entry("cml_buf_1").n
    pin   = off_track(qa_cases, rules)
    code, findings, lines = qa(tmp_path, qa_cases("flat_fault"))
    regions = {f.split()[0] for f in findings}
    assert code == 1 and len(regions) == len(ORIENTS) and len(findings) == (tails + 1) * len(ORIENTS)
    for region in regions:
        mine = [f for f in findings if f.split()[0] == region]
        assert sum(OXIDE in f and "vertical" in f for f in mine) == tails
        assert sum(pin in f for f in mine) == 1


# ------------------------------------------------------------------------------
# Library cells in a row, placed and flattened, plain and flipped
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("flip, flat", [(False, False), (True, False), (False, True), (True, True)])
def test_library_row(library, tmp_path, flip, flat):
    path   = bench.gathered([library[name] for name in LIBRARY], tmp_path / "row.gds", "row")
    layout = kdb.Layout()
    layout.read(str(path))
    top    = layout.cell("row")
    if flip:
        top.transform(kdb.Trans(kdb.Trans.M0))
    if flat:
        top.flatten(True)
    layout.write(str(path))
    code, findings, lines = qa(tmp_path, path)
    assert (code, findings) == (0, [])
    judged = [line.split()[0] for line in lines if " placed row " in line]
    assert len(judged) == len(LIBRARY)
    assert sorted(name.split("@")[0] for name in judged) == sorted(LIBRARY)


# ------------------------------------------------------------------------------
# Kit cells, fillers and via cells listed
# ------------------------------------------------------------------------------
def kit_layout():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    layout = kdb.Layout()
    layout.read(str(Path(root) / STDCELL_GDS))
    return layout


def test_other_masters_listed(library, rules, tmp_path):
    layout = kit_layout()
    layout.read(str(library["cml_buf_1"]))
    top    = layout.create_cell("block")
    via    = layout.create_cell("via1_2x1")
    for name, half in (("Metal1", 200), ("Via1", 95), ("Metal2", 200)):
        via.shapes(layout.layer(*rules.layer(name))).insert(kdb.Box(-half, -half, half, half))
    for k, name in enumerate(("sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_dfrbp_1", "cml_buf_1")):
        top.insert(kdb.CellInstArray(layout.cell(name).cell_index(), kdb.Trans(k * 40000, 0)))
    top.insert(kdb.CellInstArray(via.cell_index(), kdb.Trans(-5000, 0)))
    path = tmp_path / "block.gds"
    layout.write(str(path))

    code, findings, lines = qa(tmp_path, path, "--cell", "block")
    assert (code, findings) == (0, [])
    for name in ("sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_dfrbp_1"):
        assert f"{name} listed kit cell, placed 1 time(s) in block" in lines
    assert "via1_2x1 listed holds no gate (filler or via cell), placed 1 time(s) in block" in lines
    assert any(line.startswith("cml_buf_1 placed block instance") for line in lines)


def test_unknown_master_with_gates_is_resolved_flat(library, rules, tmp_path):
    box    = frame(library["cml_buf_1"], rules)
    layout = kdb.Layout()
    layout.read(str(library["cml_buf_1"]))
    wrap   = layout.create_cell("wrapper")
    wrap.insert(kdb.CellInstArray(layout.cell("cml_buf_1").cell_index(), kdb.Trans()))
    wrap.flatten(True)
    top    = layout.create_cell("block")
    top.insert(kdb.CellInstArray(wrap.cell_index(), kdb.Trans(kdb.Trans.M0, 0, box.bottom + box.top)))
    path = tmp_path / "wrapped.gds"
    layout.write(str(path))
    code, findings, lines = qa(tmp_path, path, "--cell", "block")
    assert (code, findings) == (0, [])

    # a mirror about x is found as r180, the same frame up to a mirror about y
    region = f"cml_buf_1@block_{box.left}_{box.bottom}"
    assert f"{region} placed block flat at ({box.right}, {box.top}) nm r180" in lines


# ------------------------------------------------------------------------------
# Top cells the decks cannot resolve
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("top, text", [
    ("loose_gates", "top 'loose_gates': 2 gate area(s) within"),
    ("unknown_region", "labels A_N, B, IREF, VDD, VSS, Y, Y_N fit no catalogue entry, so it cannot be judged"),
    ("odd_angle", "turned off the 90 degree grid or magnified"),
    ("no_rail", "a VSS rail along exactly one side is needed to find the cell's orientation; found no side")])
def test_unresolved_top(qa_cases, tmp_path, capsys, top, text):
    code, findings, lines = qa(tmp_path, qa_cases("unresolved"), "--cell", top)
    assert code == 2 and findings == []
    assert text in capsys.readouterr().err


def test_unresolved_region_listed_with_any(qa_cases, rules, tmp_path):
    box    = frame(qa_cases("unresolved"), rules)
    layout = kdb.Layout()
    layout.read(str(qa_cases("unresolved")))
    for name in ("loose_gates", "odd_angle", "no_rail"):
        layout.delete_cell(layout.cell(name).cell_index())
    path = tmp_path / "unknown.gds"
    layout.write(str(path))
    assert qa(tmp_path, path)[0] == 2
    code, findings, lines = qa(tmp_path, path, "--any")
    assert (code, findings) == (0, [])
    assert "unknown_region skipped no catalogue or bias table entry" in lines
    listed = f"unknown_region@{box.left},{box.bottom} listed flat region with gates, not judged; labels A_N, B,"
    assert any(line.startswith(listed) for line in lines)


# ------------------------------------------------------------------------------
# Flat regions named after a master only at the master's LEF size
# ------------------------------------------------------------------------------
def filler_row(library, tmp_path, turn=False):
    """Kit fillers and a cml_tap abutted in a row and flattened; x of each cell."""
    layout = kit_layout()
    layout.read(str(library["cml_tap"]))
    top    = layout.create_cell("row")
    starts, x = [], 0
    for name in FILLER_ROW:
        cell = layout.cell(name)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
        starts.append(x)
        x += kdb.Region(cell.shapes(layout.layer(189, 4))).bbox().width()
    if turn:
        top.transform(kdb.Trans(kdb.Trans.R90))
    top.flatten(True)
    path = tmp_path / "row.gds"
    layout.write(str(path))
    return path, starts


@pytest.mark.parametrize("turn", [False, True])
def test_flat_fillers_listed(library, tmp_path, turn):
    path, starts = filler_row(library, tmp_path, turn)
    code, findings, lines = qa(tmp_path, path, "--cell", "row")
    assert (code, findings) == (0, [])
    corner = (lambda x: f"-3780,{x}") if turn else (lambda x: f"{x},0")
    drawn  = "3.78 x 0.96" if turn else "0.96 x 3.78"
    fill_2 = f"listed flat region without gates; labels VDD, VSS fit cml_tap but its prBoundary {drawn} um {TAP_SIZE}"
    assert [line for line in lines if " listed " in line] == [

        # the kit's VDD label of sg13g2_fill_1 lies at y 3.785 um, above its prBoundary
        f"row@{corner(starts[0])} listed flat region without gates; labels VSS fit no catalogue entry",
        f"row@{corner(starts[1])} {fill_2}",
        f"row@{corner(starts[3])} {fill_2}"]
    judged = [line for line in lines if " placed row flat at " in line]
    assert len(judged) == 1 and judged[0].startswith("cml_tap@row_")
    assert judged[0].endswith(f"({0 if turn else starts[2]}, {starts[2] if turn else 0}) nm {'r90' if turn else 'r0'}")


def test_flat_tap_5nm_wide_listed(library, rules, tmp_path):
    layout = kdb.Layout()
    layout.read(str(library["cml_tap"]))
    top    = layout.create_cell("row")
    for x in (0, 10000):
        top.insert(kdb.CellInstArray(layout.cell("cml_tap").cell_index(), kdb.Trans(x, 0)))
    top.flatten(True)
    boundary = top.shapes(layout.layer(*rules.layer("prBoundary")))
    wide     = [shape for shape in boundary.each() if shape.box.left == 0]
    assert len(wide) == 1
    wide[0].box = kdb.Box(0, 0, 1445, 3780)
    path = tmp_path / "wide.gds"
    layout.write(str(path))
    code, findings, lines = qa(tmp_path, path, "--cell", "row")
    assert (code, findings) == (0, [])
    assert lines == ["cml_tap@row_10000_0 placed row flat at (10000, 0) nm r0",
                     f"row@0,0 listed flat region without gates; labels VDD, VSS fit cml_tap but its prBoundary "
                     f"1.445 x 3.78 um {TAP_SIZE}"]


def test_flat_region_turned_by_its_rails(library, rules, tmp_path):
    layout = kdb.Layout()
    layout.read(str(library["cml_tap"]))
    top    = layout.create_cell("row")
    top.insert(kdb.CellInstArray(layout.cell("cml_tap").cell_index(), kdb.Trans(10000, 0)))
    top.shapes(layout.layer(*rules.layer("prBoundary"))).insert(kdb.Box(0, 0, 1440, 3780))
    metal1 = top.shapes(layout.layer(*rules.layer("Metal1")))
    texts  = top.shapes(layout.layer(*rules.layer("Metal1_txt")))
    for supply, x in (("VSS", 0), ("VDD", 1440)):
        metal1.insert(kdb.Box(x - 220, 0, x + 220, 3780))
        texts.insert(kdb.Text(supply, kdb.Trans(x, 1890)))
    path = tmp_path / "turned.gds"
    layout.write(str(path))
    code, findings, lines = qa(tmp_path, path, "--cell", "row")
    assert (code, findings) == (0, [])
    assert lines == ["cml_tap placed row instance at (10000, 0) nm r0",
                     "row@0,0 listed flat region without gates; labels VDD, VSS fit cml_tap but its prBoundary "
                     f"1.44 x 3.78 um, 3.78 x 1.44 um in the frame its rails give (r270), {TAP_SIZE}"]


def test_lef_sizes_are_the_drawn_frames(library, rules):
    sizes = resolve.Sizes()
    for name in LIBRARY:
        layout = kdb.Layout()
        layout.read(str(library[name]))
        box = kdb.Region(layout.cell(name).shapes(layout.layer(*rules.layer("prBoundary")))).bbox()
        assert sizes(name) == (box.width(), box.height()), name


@pytest.mark.parametrize("old, new, text", [
    (None, None, "cml_tap.lef: file not found, so the size of cml_tap is unknown"),
    ("  SIZE 1.44 BY 3.78 ;\n", "", "MACRO cml_tap has no SIZE"),
    ("  SIZE 1.44 BY 3.78 ;\n", "  SIZE 1.44 BY 3.78 ;\n  SIZE 1.44 BY 3.78 ;\n",
     "MACRO cml_tap: SIZE given twice"),
    ("SIZE 1.44 BY 3.78 ;", "SIZE 1.44 3.78 ;", "SIZE must read 'SIZE width BY height'"),
    ("SIZE 1.44 BY 3.78 ;", "SIZE 1.44 BY 3.78", "SIZE must read 'SIZE width BY height'"),
    ("SIZE 1.44 BY", "SIZE 1,44 BY", "'1,44' is not a number"),
    ("SIZE 1.44 BY", "SIZE NaN BY", "'NaN' is not a whole number of nm"),
    ("SIZE 1.44 BY", "SIZE 1.4405 BY", "'1.4405' is not a whole number of nm"),
    ("BY 3.78 ;", "BY 0 ;", "SIZE of cml_tap, 1440 x 0 nm, has no area"),
    ("MACRO cml_tap\n", "MACRO cml_tab\n", "END cml_tap closes MACRO cml_tab"),
    ("END cml_tap", "END cml_tap\nMACRO cml_tab\n  SIZE 1 BY 1 ;\nEND cml_tab", "expected one MACRO cml_tap, found cml_tap, cml_tab")])
def test_garbled_lef_size(library, tmp_path, capsys, old, new, text):
    folder = tmp_path / "lef"
    shutil.copytree(resolve.LEFS, folder)
    lef = folder / "cml_tap.lef"
    if old is None:
        lef.unlink()
    else:
        assert old in lef.read_text(), f"pattern not in cml_tap.lef: {old}"
        lef.write_text(lef.read_text().replace(old, new, 1))
    path, _ = filler_row(library, tmp_path)
    code, findings, _ = qa(tmp_path, path, "--cell", "row", "--lef_dir", str(folder))
    assert (code, findings) == (2, [])
    assert text in capsys.readouterr().err
