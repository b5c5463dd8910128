# ==============================================================================
# test_kitlvs.py : the kit's LVS deck, match, mismatch, cannot run
# ==============================================================================
from pathlib import Path

from tailcheck import kitlvs

CASES = Path(__file__).parent / "cases" / "kitlvs"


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
