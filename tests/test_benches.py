# ==============================================================================
# test_benches.py : latch, tail and bias benches against hand values
# ==============================================================================
import re

import pytest

from tailcheck import ROOT
from tailcheck.cells.cml_buf import BUF_1, load_length, load_ohm
from tailcheck.char import runner

BENCHES   = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
DLAT      = BENCHES / "dlat_levels.sp"
TAIL      = BENCHES / "tail.sp"
IBIAS     = BENCHES / "ibias.sp"
LAMBDA    = BENCHES / "lambda_fit.sp"

SWING_TOL  = 0.15               # of I_tail x R_load; a factor of 2 falls far outside
EQ3_FLOOR  = 2.0                # percent; smaller simulated errors are not judged
EQ3_TOL    = 0.30               # of the simulated error; a factor of 2 or a sign is 50 % or more
LAMBDA_LOW = 0.1                # fit from V_dsat + 0.1 V up to vdd
MIRROR_TOL = 0.01               # bench against ideal V_GS source
OUT_TOL    = 0.10               # of I_ref, guard on each reference itself
TAIL_TOL   = 0.25               # of n x I_ref, guard on each tail itself
OUTPUTS    = range(4)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def netlists(*cells):
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]
    for path in paths:
        assert path.is_file(), f"{path.name} missing: run make extract first"
    return paths


def tail_device(cell):
    """W, L and ng of the tail device MT1 in the cell's schematic."""
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    line = re.search(r"^MT1\s.*$", text, re.MULTILINE)
    assert line, f"{cell}.cdl has no MT1"
    sizes = dict(re.findall(r"(\w+)=(\S+)", line.group(0)))
    return sizes["w"], sizes["l"], int(sizes["ng"])


def fit_lambda(cell, vgs, corner, run_dir):
    """lambda from a straight line through I_D(V_DS), V_dsat + 0.1 V to vdd."""
    w, l, ng = tail_device(cell)
    text, count = re.subn(r"^\.param w_fit=.*$", f".param w_fit={w} l_fit={l} ng_fit={ng} vgs_fit={vgs:.6f}",
                          LAMBDA.read_text(), flags=re.MULTILINE)
    assert count == 1, "lambda_fit.sp has no .param w_fit line"
    deck = run_dir / "lambda_fit.sp"
    run_dir.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    figures = runner.run(deck, [], corner, run_dir / "run", expect=["vsup", "vdsat", "id_40"])
    points  = [(figures[f"vds_{k}"], figures[f"id_{k}"]) for k in range(1, 41)]
    points  = [(v, i) for v, i in points if v >= figures["vdsat"] + LAMBDA_LOW - 1e-9]
    assert len(points) >= 8, f"only {len(points)} points above V_dsat + {LAMBDA_LOW} V"
    n      = len(points)
    mean_v = sum(v for v, _ in points) / n
    mean_i = sum(i for _, i in points) / n
    slope  = sum((v - mean_v) * (i - mean_i) for v, i in points) / sum((v - mean_v) ** 2 for v, _ in points)
    return slope / (mean_i - slope * mean_v)


def hand_swing(rules, catalog, cell):
    entry  = catalog.entry(cell)
    length = load_length(rules, rules.template["swing_mv"], entry.tail_na, BUF_1.load_w)
    return entry.tail_na * 1e-9 * load_ohm(rules, BUF_1.load_w, length)


# ------------------------------------------------------------------------------
# Runs shared by the tests
# ------------------------------------------------------------------------------
def once(run):
    """A run made on the first call of a test, so a missing netlist fails that test."""
    figures = {}

    def get():
        if not figures:
            figures.update(run())
        return figures
    return get


@pytest.fixture(scope="module")
def dlat_tt(tmp_path_factory):
    tt = runner.corners()["tt"]
    return once(lambda: runner.run(DLAT, netlists("cml_dlat_1"), tt, tmp_path_factory.mktemp("dlat") / "tt",
                                   expect=["t_swing_min", "h_swing_min"]))


@pytest.fixture(scope="module")
def tail_ss(tmp_path_factory):
    ss = runner.corners()["ss"]
    return once(lambda: runner.run(TAIL, netlists("cml_buf_1", "cml_dlat_1", "cml_ibias_4"), ss,
                                   tmp_path_factory.mktemp("tail") / "ss",
                                   expect=["buf_error_min", "dlat_tail_vov", "dlat2_held_v"]))


# ------------------------------------------------------------------------------
# a. latch swing against I_tail x R_load
# ------------------------------------------------------------------------------
def test_latch_hand_value_is_nominal(rules, catalog):
    assert hand_swing(rules, catalog, "cml_dlat_1") == pytest.approx(0.300, abs=0.002)


@pytest.mark.parametrize("name", ["t_swing_min", "h_swing_min"])
def test_latch_swing_against_hand(rules, catalog, dlat_tt, name):
    figures = dlat_tt()
    hand    = hand_swing(rules, catalog, "cml_dlat_1")
    assert figures[name] > 0, f"{name} {figures[name]:.4f} V: the latch does not hold its value"
    assert abs(figures[name] - hand) <= SWING_TOL * hand, f"{name} {figures[name]:.4f} V against {hand:.4f} V"


# ------------------------------------------------------------------------------
# b. tail current against equation 3
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, prefix", [("cml_buf_1", "buf"), ("cml_dlat_1", "dlat")])
def test_tail_error_against_equation3(catalog, tail_ss, tmp_path, cell, prefix):
    figures = tail_ss()
    ss      = runner.corners()["ss"]
    entry   = catalog.entry(cell)
    n       = entry.n
    judged  = []
    if prefix == "dlat":
        assert figures["dlat2_held_v"] > 0.2, "the holding latch lost its state"
    for k in (1, 2):
        inst  = f"{prefix}{k}"
        i_ref = figures[f"{inst}_iref_ua"]
        i_t   = figures[f"{inst}_tail_ua"]
        v_rep = figures[f"{inst}_iref_v"]
        v_t   = figures[f"{inst}_tail_vds"]
        assert abs(i_ref / (entry.i_ref_na * 1e-3) - 1) <= OUT_TOL, f"{inst}: reference {i_ref:.3f} uA"
        assert abs(i_t / (entry.tail_na * 1e-3) - 1) <= TAIL_TOL, f"{inst}: tail {i_t:.3f} uA"
        lam   = fit_lambda(cell, v_rep, ss, tmp_path / inst)
        sim   = (i_t / (n * i_ref) - 1) * 100
        pred  = ((1 + lam * v_t) / (1 + lam * v_rep) - 1) * 100
        text  = (f"{inst} at ss: simulated {sim:+.2f} %, equation 3 {pred:+.2f} % (lambda {lam:.4f} /V, "
                 f"V_DS tail {v_t:.4f} V, replica V_GS {v_rep:.4f} V, I_ref {i_ref:.3f} uA)")
        print(text)
        if figures[f"{inst}_sat_margin"] <= 0 or abs(sim) < EQ3_FLOOR:
            continue
        judged.append(inst)
        assert abs(pred - sim) <= EQ3_TOL * abs(sim), text
    assert judged, f"no saturated {cell} tail with at least {EQ3_FLOOR} % error at ss: nothing was compared"


# ------------------------------------------------------------------------------
# c. bias outputs against an ideal V_GS source
# ------------------------------------------------------------------------------
def test_ibias_against_ideal_load(catalog, tmp_path):
    ss      = runner.corners()["ss"]
    i_ref   = catalog.entry("cml_ibias_4").i_ref_na * 1e-3
    outputs = [f"out{k}_ua" for k in OUTPUTS]
    first   = runner.run(IBIAS, netlists("cml_buf_1", "cml_ibias_4"), ss, tmp_path / "buf",
                         expect=outputs + ["out_error_min", "out_error_max"])
    assert 0 < first["iref_v"] < ss.vdd, f"IREF at {first['iref_v']:.4f} V"
    for name in outputs:
        assert abs(first[name] / i_ref - 1) <= OUT_TOL, f"{name} {first[name]:.3f} uA against {i_ref:g} uA"
    least, most = min(first[n] for n in outputs), max(first[n] for n in outputs)
    assert first["out_error_min"] == pytest.approx((least / i_ref - 1) * 100, abs=1e-3)
    assert first["out_error_max"] == pytest.approx((most / i_ref - 1) * 100, abs=1e-3)

    # fed replicas replaced by their V_GS
    text = IBIAS.read_text()
    for k in OUTPUTS:
        line = f"x{k} hi lo y{k} yn{k} r{k} vdd vss cml_buf_1"
        assert line in text, f"ibias.sp has no line '{line}'"
        text = text.replace(line, f"vfix{k} r{k} 0 {first[f'buf{k}_iref_v']:.7f}")
    deck = tmp_path / "ibias_ideal.sp"
    deck.write_text(text)
    second = runner.run(deck, netlists("cml_ibias_4"), ss, tmp_path / "ideal", expect=outputs)
    for name in outputs:
        assert abs(second[name] / first[name] - 1) <= MIRROR_TOL, \
            f"{name}: {first[name]:.4f} uA into cml_buf_1, {second[name]:.4f} uA into its V_GS"


# ------------------------------------------------------------------------------
# d. benches that cannot run fail
# ------------------------------------------------------------------------------
BROKEN = {
    DLAT:   (["cml_dlat_1"], "avg v(q3)", "avg v(nosuchnode)", "h_swing_min"),
    TAIL:   (["cml_buf_1", "cml_dlat_1", "cml_ibias_4"], "v(x1.tail)", "v(x1.nosuchnode)", "buf_sat_margin"),
    IBIAS:  (["cml_buf_1", "cml_ibias_4"], "i(vm0)", "i(vnosuch)", "out_error_min"),
    LAMBDA: ([], "-i(vd)", "-i(vnosuch)", "id_40"),
}


@pytest.mark.parametrize("bench", list(BROKEN), ids=lambda bench: bench.stem)
def test_missing_netlist_fails(tmp_path, bench):
    tt = runner.corners()["tt"]
    with pytest.raises(runner.RunError, match="not found"):
        runner.run(bench, [tmp_path / "none.spice"], tt, tmp_path / "run")


@pytest.mark.parametrize("bench", list(BROKEN), ids=lambda bench: bench.stem)
def test_broken_measure_fails(tmp_path, bench):
    cells, old, new, figure = BROKEN[bench]
    paths = netlists(*cells)
    text  = bench.read_text()
    assert old in text, f"{bench.name} has no '{old}'"
    deck  = tmp_path / bench.name
    deck.write_text(text.replace(old, new, 1))
    tt = runner.corners()["tt"]
    with pytest.raises(runner.RunError) as failed:
        runner.run(deck, paths, tt, tmp_path / "run", expect=[figure])
    assert "not found" not in str(failed.value), str(failed.value)
