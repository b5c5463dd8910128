# ==============================================================================
# test_swing.py : swing bench against I_tail x R_load by hand
# ==============================================================================
from pathlib import Path

import pytest

from tailcheck import ROOT
from tailcheck.cells.cml_buf import BUF_1, load_length, load_ohm
from tailcheck.char import runner

BENCH     = ROOT / "benches" / "swing.sp"
EXTRACTED = ROOT / "build" / "extracted" / "cml_buf_1.spice"
TOLERANCE = 0.15                # a factor of 2 or a lost tail device falls far outside


def hand_swing(rules, catalog):
    entry  = catalog.entry("cml_buf_1")
    length = load_length(rules, rules.template["swing_mv"], entry.tail_na, BUF_1.load_w)
    return entry.tail_na * 1e-9 * load_ohm(rules, BUF_1.load_w, length)


def test_hand_value_is_nominal(rules, catalog):
    assert hand_swing(rules, catalog) == pytest.approx(0.300, abs=0.002)


def test_extracted_swing_against_hand(rules, catalog, tmp_path):
    assert EXTRACTED.is_file(), "run make extract first"
    tt = runner.corners()["tt"]
    figures = runner.run(BENCH, [EXTRACTED], tt, tmp_path / "tt", expect=["swing_min", "swing_max"])
    hand = hand_swing(rules, catalog)
    for name in ("swing_min", "swing_max"):
        assert figures[name] > 0, f"{name} has the wrong sense"
        assert abs(figures[name] - hand) <= TOLERANCE * hand, f"{name} {figures[name]:.4f} V against {hand:.4f} V"


def test_missing_netlist_fails(tmp_path):
    tt = runner.corners()["tt"]
    with pytest.raises(runner.RunError, match="not found"):
        runner.run(BENCH, [tmp_path / "none.spice"], tt, tmp_path / "run")


def test_failed_measure_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(BENCH.read_text().replace("print high_drop", "print v(nosuchnode) high_drop"))
    tt = runner.corners()["tt"]
    with pytest.raises(runner.RunError):
        runner.run(deck, [EXTRACTED], tt, tmp_path / "run", expect=["swing_min"])


def test_missing_figure_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text(BENCH.read_text().replace("print high_drop low_drop swing_min swing_max", "print high_drop"))
    tt = runner.corners()["tt"]
    with pytest.raises(runner.RunError, match="swing_min"):
        runner.run(deck, [EXTRACTED], tt, tmp_path / "run", expect=["swing_min"])


def test_garbled_corners(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]\nname = ")
    with pytest.raises(runner.RunError, match="cannot read"):
        runner.corners(bad)
