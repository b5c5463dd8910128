# ==============================================================================
# test_kitlvs.py : the kit's LVS deck, match, mismatch, cannot run
# ==============================================================================
import os
import re
from pathlib import Path

import klayout.db as kdb

from tailcheck import kitlvs

CASES   = Path(__file__).parent / "cases" / "kitlvs"
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")


# ------------------------------------------------------------------------------
# Match and mismatch
# ------------------------------------------------------------------------------
def test_drawn_buffer_matches(tmp_path):
    assert (kitlvs.LAYOUTS / "cml_buf_1.gds").is_file(), "run make gds first"
    outcome = kitlvs.check("cml_buf_1", runs=tmp_path)
    assert outcome.verdict == kitlvs.MATCH, outcome.line()
    assert kitlvs.main(["--runs", str(tmp_path), "cml_buf_1"]) == 0


def test_wider_tail_mismatches(tmp_path):
    assert (kitlvs.LAYOUTS / "cml_buf_1.gds").is_file(), "run make gds first"
    outcome = kitlvs.check("cml_buf_1", schematics=CASES, runs=tmp_path)
    assert outcome.verdict == kitlvs.MISMATCH, outcome.line()
    assert kitlvs.main(["--schematics", str(CASES), "--runs", str(tmp_path), "cml_buf_1"]) == 1


# ------------------------------------------------------------------------------
# Cells with no device
# ------------------------------------------------------------------------------
def kit_cell(cell, folder):
    """One cell of the kit's sg13g2_stdcell, its layout and subcircuit read in place and written to folder."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"]) / STDCELL
    source  = kdb.Layout()
    source.read(str(library / "gds" / "sg13g2_stdcell.gds"))
    assert source.cell(cell) is not None, f"no cell {cell} in the kit's sg13g2_stdcell.gds"
    layout = kdb.Layout()
    layout.dbu = source.dbu
    layout.create_cell(cell).copy_tree(source.cell(cell))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))

    text  = (library / "cdl" / "sg13g2_stdcell.cdl").read_text()
    found = re.findall(rf"^\.SUBCKT {cell} .*?^\.ENDS\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert len(found) == 1, f"{len(found)} subcircuits {cell} in the kit's sg13g2_stdcell.cdl"
    (folder / f"{cell}.cdl").write_text(found[0] + "\n")
    return found[0]


def test_kit_fill_cell_mismatches(tmp_path):
    subcircuit = kit_cell("sg13g2_fill_1", tmp_path / "kit")
    body = [line for line in subcircuit.splitlines()[1:-1] if line.strip() and not line.startswith("*")]
    assert body == [], f"sg13g2_fill_1 holds {body}"
    outcome = kitlvs.check("sg13g2_fill_1", layouts=tmp_path / "kit", schematics=tmp_path / "kit",
                           runs=tmp_path / "runs")
    assert outcome.verdict == kitlvs.MISMATCH, outcome.line()


def test_tap_cell_mismatches(tmp_path):
    assert (kitlvs.LAYOUTS / "cml_tap.gds").is_file(), "run make gds first"
    outcome = kitlvs.check("cml_tap", runs=tmp_path)
    assert outcome.verdict == kitlvs.MISMATCH, outcome.line()


# ------------------------------------------------------------------------------
# Cannot run
# ------------------------------------------------------------------------------
def test_missing_layout(tmp_path, capsys):
    code = kitlvs.main(["--layouts", str(tmp_path / "empty"), "--runs", str(tmp_path), "cml_buf_1"])
    assert code == 2
    assert "cannot run: no layout" in capsys.readouterr().out


def test_missing_schematic(tmp_path, capsys):
    code = kitlvs.main(["--schematics", str(tmp_path / "empty"), "--runs", str(tmp_path), "cml_buf_1"])
    assert code == 2
    assert "cannot run: no schematic" in capsys.readouterr().out


def test_no_cells_given(capsys):
    assert kitlvs.main([]) == 2
    assert "no cells given" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------
def test_listed_mismatch_does_not_fail(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("kitlvs:cml_buf_1   wider tail case\n")
    code = kitlvs.main(["--schematics", str(CASES), "--runs", str(tmp_path), "--pending", str(pending), "cml_buf_1"])
    assert code == 0


def test_listed_match_is_stale(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("kitlvs:cml_buf_1   no longer a miss\n")
    assert kitlvs.main(["--runs", str(tmp_path), "--pending", str(pending), "cml_buf_1"]) == 1
    assert "no longer happens" in capsys.readouterr().out


def test_missing_pending_list(tmp_path, capsys):
    assert kitlvs.main(["--runs", str(tmp_path), "--pending", str(tmp_path / "none"), "cml_buf_1"]) == 2
    assert "cannot read pending list" in capsys.readouterr().err
