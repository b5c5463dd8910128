# ==============================================================================
# test_qa_bench.py : run_drc.py exit, report and gathered row
# ==============================================================================
import sys

import gdstk
import klayout.db as kdb
import pytest

from tailcheck.qa import bench

HEAD = "<?xml version='1.0' encoding='utf-8'?>\n<report-database><top-cell>top</top-cell>" \
       "<categories><category><name>M2.b</name></category><category><name>V1.c</name></category></categories>"
CLEAN = HEAD + "<items></items></report-database>"


def item(rule):
    return f"<item><category>'{rule}'</category><cell>top</cell><values/></item>"


def fake(run_dir, code, *reports):
    """A stand-in for run_drc.py that writes the given reports and exits with code."""
    script = (f"import pathlib, sys\nfolder = pathlib.Path({str(run_dir)!r})\nfolder.mkdir(parents=True)\n"
              + "".join(f"(folder / 'r{k}.lyrdb').write_text({text!r})\n" for k, text in enumerate(reports))
              + f"sys.exit({code})\n")
    return [sys.executable, "-c", script]


# ------------------------------------------------------------------------------
# Exit and report of a run
# ------------------------------------------------------------------------------
def test_clean_run_is_timed(tmp_path):
    seconds = bench.kit_drc("probe", fake(tmp_path / "drc", 0, CLEAN), tmp_path / "drc", tmp_path / "drc.log")
    assert seconds >= 0


def test_exit_one_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="run_drc.py exit 1"):
        bench.kit_drc("probe", fake(tmp_path / "drc", 1, CLEAN), tmp_path / "drc", tmp_path / "drc.log")


def test_exit_two_fails_without_report(tmp_path):
    with pytest.raises(bench.BenchError, match="run_drc.py exit 2"):
        bench.kit_drc("probe", fake(tmp_path / "drc", 2), tmp_path / "drc", tmp_path / "drc.log")


def test_violation_fails_on_exit_zero(tmp_path):
    report = HEAD + "<items>" + item("M2.b") + "</items></report-database>"
    with pytest.raises(bench.BenchError, match="lists M2.b x1"):
        bench.kit_drc("probe", fake(tmp_path / "drc", 0, report), tmp_path / "drc", tmp_path / "drc.log")


def test_no_report_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="0 reports"):
        bench.kit_drc("probe", fake(tmp_path / "drc", 0), tmp_path / "drc", tmp_path / "drc.log")


def test_two_reports_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="2 reports"):
        bench.kit_drc("probe", fake(tmp_path / "drc", 0, CLEAN, CLEAN), tmp_path / "drc", tmp_path / "drc.log")


def test_garbled_report_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.kit_drc("probe", fake(tmp_path / "drc", 0, HEAD + "<items>"), tmp_path / "drc", tmp_path / "drc.log")


def test_missing_command_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot start"):
        bench.kit_drc("probe", [str(tmp_path / "none")], tmp_path / "drc", tmp_path / "drc.log")


# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------
def test_violations_counted_by_rule(tmp_path):
    report = tmp_path / "dirty.lyrdb"
    report.write_text(HEAD + "<items>" + item("V1.c") + item("M2.b") + item("V1.c") + "</items></report-database>")
    assert bench.violations(report) == [("M2.b", 1), ("V1.c", 2)]


def test_clean_report(tmp_path):
    report = tmp_path / "clean.lyrdb"
    report.write_text(CLEAN)
    assert bench.violations(report) == []


def test_missing_report(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.violations(tmp_path / "none.lyrdb")


def test_report_without_items(tmp_path):
    report = tmp_path / "bare.lyrdb"
    report.write_text(HEAD + "</report-database>")
    with pytest.raises(bench.BenchError, match="item list"):
        bench.violations(report)


def test_report_without_categories(tmp_path):
    report = tmp_path / "empty.lyrdb"
    report.write_text("<report-database><categories/><items/></report-database>")
    with pytest.raises(bench.BenchError, match="rule categories"):
        bench.violations(report)


def test_item_without_rule(tmp_path):
    report = tmp_path / "nameless.lyrdb"
    report.write_text(HEAD + "<items><item><cell>top</cell></item></items></report-database>")
    with pytest.raises(bench.BenchError, match="names no rule"):
        bench.violations(report)


# ------------------------------------------------------------------------------
# Gathered row
# ------------------------------------------------------------------------------
def cell_file(path, name, width, boundary=True):
    """One cell of the given width in nm, its Metal1 reaching 100 nm past its left side."""
    cell = gdstk.Cell(name)
    if boundary:
        cell.add(gdstk.rectangle((0, 0), (width / 1000, 3.78), layer=189, datatype=4))
    cell.add(gdstk.rectangle((-0.1, 0), (width / 1000, 0.2), layer=8, datatype=0))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_cells_abut_by_boundary(tmp_path):
    files = [cell_file(tmp_path / "a.gds", "a", 480), cell_file(tmp_path / "b.gds", "b", 960)]
    out = bench.gathered(files, tmp_path / "row.gds", "row")
    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.cell("row")
    placed = {inst.cell.name: inst.trans.disp.x for inst in top.each_inst()}
    assert placed == {"a": 0, "b": 480}


def test_cell_without_boundary_fails(tmp_path):
    files = [cell_file(tmp_path / "a.gds", "a", 480), cell_file(tmp_path / "b.gds", "b", 960, boundary=False)]
    with pytest.raises(bench.BenchError, match="cell b has no prBoundary"):
        bench.gathered(files, tmp_path / "row.gds", "row")
