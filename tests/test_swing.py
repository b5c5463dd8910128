# ==============================================================================
# test_swing.py : swing bench against I_tail x R_load by hand
# ==============================================================================
import pytest

from tailcheck import ROOT
from tailcheck.cells import cml_buf
from tailcheck.char import hand, runner

BENCH     = ROOT / "benches" / "swing.sp"
EXTRACTED = ROOT / "build" / "extracted" / "cml_buf_1.spice"
TOLERANCE = 0.15                # a factor of 2 or a lost tail device falls far outside
FULL      = {"in_drop": 0, "in_swing": 0.30}   # inputs that switch the pair fully, as the hand value assumes


@pytest.fixture(scope="module")
def swing_tt(tmp_path_factory):
    """The swing bench at tt with fully switching inputs, run on the first test that reads it."""
    figures = {}

    def get():
        if not figures:
            folder = tmp_path_factory.mktemp("swing")
            deck   = folder / "swing_full.sp"
            deck.write_text(hand.set_params(BENCH.read_text(), BENCH.name, **FULL))
            figures.update(runner.run(deck, [EXTRACTED], runner.corners()["tt"], folder / "tt",
                                      expect=["swing_min", "swing_max"]))
        return figures
    return get


# ------------------------------------------------------------------------------
# Swing against I_tail x R_load
# ------------------------------------------------------------------------------
def test_hand_value_is_nominal(rules, catalog):
    least, most = hand.hand_swing(rules, catalog.entry("cml_buf_1"))
    nominal     = cml_buf.BUF_1.swing_mv * 1e-3
    assert least == pytest.approx(nominal, abs=0.002) and most == pytest.approx(nominal, abs=0.002)


@pytest.mark.parametrize("name", ["swing_min", "swing_max"])
def test_extracted_swing_against_hand(rules, catalog, swing_tt, name):
    figures     = swing_tt()
    least, most = hand.hand_swing(rules, catalog.entry("cml_buf_1"))
    assert figures[name] > 0, f"{name} has the wrong sense"
    check = hand.relative(f"cml_buf_1 {name} at tt", figures[name], least if name == "swing_min" else most,
                          TOLERANCE, "V")
    print(check)
    assert check.passed, str(check)


def test_doubled_load_fails(rules, catalog, swing_tt):
    least, _ = hand.hand_swing(rules, catalog.entry("cml_buf_1"))
    assert not hand.relative("swing_min", swing_tt()["swing_min"], 2 * least, TOLERANCE, "V").passed


# ------------------------------------------------------------------------------
# Benches that cannot run fail
# ------------------------------------------------------------------------------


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
