# ==============================================================================
# test_benches.py : latch, tail and bias benches against hand values
# ==============================================================================
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from tailcheck import ROOT
from tailcheck.char import hand, runner

BENCHES   = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
DLAT      = BENCHES / "dlat_levels.sp"
TAIL      = BENCHES / "tail.sp"
TAIL_OP   = BENCHES / "tail_op.sp"
IBIAS     = BENCHES / "ibias.sp"
LAMBDA    = BENCHES / "lambda_fit.sp"
LAMBDA_P  = BENCHES / "lambda_fit_pmos.sp"
VTH       = BENCHES / "vth_sweep.sp"

SWING_TOL  = 0.15               # of I_tail x R_load; a factor of 2 falls far outside
HELD_TOL   = 0.15               # of I_tail x R_load for the holding latch
EQ3_FLOOR  = 2.0                # percent; smaller simulated tail errors are not judged
EQ3_TOL    = 0.30               # of the simulated error; a factor of 2 or a sign is 50 % or more
BIAS_TOL   = 0.30               # of the simulated output error; a swapped sign is 200 %
LAMBDA_LOW = 0.1                # fit from |V_dsat| + 0.1 V up to vdd
VDS_TOL    = 0.002              # V; reltol 1e-3 leaves each solution within 0.5 mV here
VTH_TOL    = 0.015              # V; a factor of 2 in the overdrive moves V_th 0.038 V or more
OUT_TOL    = 0.10               # of I_ref, guard on each reference itself
TAIL_TOL   = 0.25               # of n x I_ref, guard on each tail itself
HELD_MIN   = 0.2                # V; below this the latch lost its state
WORKERS    = 2                  # ngspice runs at once, one a core
CORNERS    = ("tt", "ss")
OUTPUTS    = range(4)
TAILS      = {"buf1": "cml_buf_1", "buf2": "cml_buf_1", "dlat1": "cml_dlat_1", "dlat2": "cml_dlat_1"}
FED        = ("cml_buf_1", "cml_dlat_1", "cml_ibias_4")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def netlists(*cells):
    return [EXTRACTED / f"{cell}.spice" for cell in cells]


def sweep(deck, params, corner, run_dir, expect):
    """A device sweep deck run with its .param line set."""
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / deck.name
    path.write_text(hand.set_params(deck.read_text(), deck.name, **params))
    return runner.run(path, [], corner, run_dir / "run", expect=expect)


def sized(w, l, ng):
    return {"w_fit": f"{w:.6g}", "l_fit": f"{l:.6g}", "ng_fit": ng}


def nmos_lambda(cell, vgs, corner, run_dir):
    """lambda of the cell's tail device at the replica's V_GS."""
    params  = sized(*hand.tail_device(cell)) | {"vgs_fit": f"{vgs:.6f}"}
    figures = sweep(LAMBDA, params, corner, run_dir, ["vsup", "vdsat", "id_40"])
    points  = hand.sweep_points(figures, "vds", "id", LAMBDA.name)
    return hand.fit_lambda(points, figures["vdsat"], figures["vsup"], LAMBDA_LOW)


def pmos_lambda(vsg, corner, run_dir):
    """lambda of the bias cell's replica device at its own V_SG."""
    device  = hand.cell_devices("cml_ibias_4")["MR"]
    params  = sized(*hand.sizes(device, "cml_ibias_4")) | {"vsg_fit": f"{vsg:.6f}"}
    figures = sweep(LAMBDA_P, params, corner, run_dir, ["vsup", "vdsat", "id_40"])
    points  = hand.sweep_points(figures, "vsd", "id", LAMBDA_P.name)
    return hand.fit_lambda(points, figures["vdsat"], figures["vsup"], LAMBDA_LOW)


def lazy(make):
    """A per-corner result made on first use, so its failure fails the test."""
    found = {}

    def get(corner):
        if corner not in found:
            found[corner] = make(corner)
        return found[corner]
    return get


# ------------------------------------------------------------------------------
# Runs shared by the tests
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Bench runs started two at a time; a test waits on its own with result()."""
    base    = tmp_path_factory.mktemp("benches")
    corners = runner.corners()
    jobs    = {("dlat", "tt"): (DLAT, ("cml_dlat_1",), ["t_swing_min", "h_swing_min"])}
    for corner in CORNERS:
        jobs[("tail", corner)]    = (TAIL, FED, ["buf_error_min", "dlat_tail_vov", "dlat2_held_v"])
        jobs[("tail_op", corner)] = (TAIL_OP, FED, ["op_dlat2_tail_vds", "op_dlat2_held_v"])
        jobs[("ibias", corner)]   = (IBIAS, ("cml_buf_1", "cml_ibias_4"), ["iref_v", "out_error_max"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        yield {key: pool.submit(runner.run, deck, netlists(*cells), corners[key[1]],
                                base / f"{key[0]}_{key[1]}", expect=expect)
               for key, (deck, cells, expect) in jobs.items()}


@pytest.fixture(scope="module")
def thresholds(runs, tmp_path_factory):
    """Per latch tail: V_GS, the model's V_th and the extracted V_th."""
    base = tmp_path_factory.mktemp("vth")

    def make(corner):
        figures = runs[("tail", corner)].result()
        params  = sized(*hand.tail_device("cml_dlat_1"))
        found   = {}
        for inst in ("dlat1", "dlat2"):
            vgs, vds = figures[f"{inst}_iref_v"], figures[f"{inst}_tail_vds"]
            sweep_figures = sweep(VTH, params | {"vds_fit": f"{vds:.6f}"}, runner.corners()[corner],
                                  base / f"{corner}_{inst}", ["vsup", "vds"])
            extracted = hand.vth_gm_over_id(hand.sweep_points(sweep_figures, "vgs", "id", VTH.name))
            found[inst] = (vgs, vgs - figures[f"{inst}_tail_vgt"], extracted)
        return found
    return lazy(make)


@pytest.fixture(scope="module")
def bias_errors(runs, catalog, tmp_path_factory):
    """Per bias output: simulated and equation 3 error in percent, and a note."""
    base = tmp_path_factory.mktemp("bias")

    def make(corner):
        figures = runs[("ibias", corner)].result()
        vdd     = runner.corners()[corner].vdd
        i_ref   = catalog.entry("cml_ibias_4").i_ref_na * 1e-3
        v_sg    = vdd - figures["iref_v"]
        lam     = pmos_lambda(v_sg, runner.corners()[corner], base / corner)
        found   = {}
        for k in OUTPUTS:
            v_sd = vdd - figures[f"buf{k}_iref_v"]
            sim  = (figures[f"out{k}_ua"] / i_ref - 1) * 100
            pred = hand.mirror_error(lam, v_sd, v_sg) * 100
            found[k] = (sim, pred, f"lambda {lam:.4f} /V, V_SD {v_sd:.4f} V, replica V_SG {v_sg:.4f} V")
        return found
    return lazy(make)


# ------------------------------------------------------------------------------
# Latch swing against I_tail x R_load
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["t_swing_min", "t_swing_max", "h_swing_min", "h_swing_max"])
def test_latch_swing_against_hand(rules, catalog, runs, name):
    figures     = runs[("dlat", "tt")].result()
    least, most = hand.hand_swing(rules, catalog.entry("cml_dlat_1"))
    assert figures[name] > 0, f"{name} {figures[name]:.4f} V: the latch does not hold its value"
    check = hand.relative(f"cml_dlat_1 {name} at tt", figures[name], least if name.endswith("min") else most,
                          SWING_TOL, "V")
    print(check)
    assert check.passed, str(check)


def test_latch_swing_with_doubled_load_fails(rules, catalog, runs):
    figures  = runs[("dlat", "tt")].result()
    least, _ = hand.hand_swing(rules, catalog.entry("cml_dlat_1"))
    for name in ("t_swing_min", "h_swing_min"):
        assert not hand.relative(name, figures[name], 2 * least, SWING_TOL, "V").passed


# ------------------------------------------------------------------------------
# Held latch against I_tail x R_load
# ------------------------------------------------------------------------------
def held_check(rules, figures, corner, factor=1.0):
    r_load = factor * hand.load_on(rules, "cml_dlat_1", "Q_N")
    i_tail = figures["dlat2_tail_ua"] * 1e-6
    return hand.relative(f"dlat2_held_v at {corner} (I_tail {i_tail * 1e6:.2f} uA, R_load {r_load:.1f} ohm)",
                         figures["dlat2_held_v"], i_tail * r_load, HELD_TOL, "V")


@pytest.mark.parametrize("corner", CORNERS)
def test_held_state_against_hand(rules, runs, corner):
    check = held_check(rules, runs[("tail", corner)].result(), corner)
    print(check)
    assert check.passed, str(check)


@pytest.mark.parametrize("corner", CORNERS)
def test_held_state_with_doubled_load_fails(rules, runs, corner):
    assert not held_check(rules, runs[("tail", corner)].result(), corner, factor=2.0).passed


# ------------------------------------------------------------------------------
# Tail V_DS against a separate operating point
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_tail_vds_against_operating_point(runs, corner):
    tran, op = runs[("tail", corner)].result(), runs[("tail_op", corner)].result()
    assert op["op_dlat2_held_v"] > HELD_MIN, f"tail_op.sp at {corner}: x4 settled off its held state"
    for inst in TAILS:
        check = hand.absolute(f"{inst}_tail_vds at {corner}", tran[f"{inst}_tail_vds"],
                              op[f"op_{inst}_tail_vds"], VDS_TOL, "V")
        print(check)
        assert check.passed, str(check)


@pytest.mark.parametrize("corner", CORNERS)
def test_replica_vgs_for_tail_vds_fails(runs, corner):
    tran, op = runs[("tail", corner)].result(), runs[("tail_op", corner)].result()
    for inst in TAILS:
        assert not hand.absolute(inst, tran[f"{inst}_iref_v"], op[f"op_{inst}_tail_vds"], VDS_TOL, "V").passed


# ------------------------------------------------------------------------------
# Overdrive against an extracted V_th
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_overdrive_against_extracted_threshold(runs, thresholds, corner):
    figures = runs[("tail", corner)].result()
    assert figures["dlat_tail_vov"] == pytest.approx(max(figures["dlat1_tail_vgt"], figures["dlat2_tail_vgt"]),
                                                     abs=1e-7)
    for inst, (vgs, model, extracted) in thresholds(corner).items():
        check = hand.absolute(f"{inst} V_th at {corner} (overdrive {vgs - model:.4f} V model, "
                              f"{vgs - extracted:.4f} V extracted)", model, extracted, VTH_TOL, "V")
        print(check)
        assert check.passed, str(check)


@pytest.mark.parametrize("corner", CORNERS)
def test_doubled_or_halved_overdrive_fails(thresholds, corner):
    for inst, (vgs, model, extracted) in thresholds(corner).items():
        for factor in (2.0, 0.5):
            wrong = vgs - factor * (vgs - model)
            assert not hand.absolute(inst, wrong, extracted, VTH_TOL, "V").passed, f"{inst} x {factor}"


# ------------------------------------------------------------------------------
# Tail current against equation 3
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, prefix", [("cml_buf_1", "buf"), ("cml_dlat_1", "dlat")])
def test_tail_error_against_equation3(catalog, runs, tmp_path, cell, prefix):
    figures = runs[("tail", "ss")].result()
    ss      = runner.corners()["ss"]
    entry   = catalog.entry(cell)
    judged  = []
    if prefix == "dlat":
        assert figures["dlat2_held_v"] > HELD_MIN, "the holding latch lost its state"
    for k in (1, 2):
        inst  = f"{prefix}{k}"
        i_ref = figures[f"{inst}_iref_ua"]
        i_t   = figures[f"{inst}_tail_ua"]
        v_rep = figures[f"{inst}_iref_v"]
        v_t   = figures[f"{inst}_tail_vds"]
        assert abs(i_ref / (entry.i_ref_na * 1e-3) - 1) <= OUT_TOL, f"{inst}: reference {i_ref:.3f} uA"
        assert abs(i_t / (entry.tail_na * 1e-3) - 1) <= TAIL_TOL, f"{inst}: tail {i_t:.3f} uA"
        lam   = nmos_lambda(cell, v_rep, ss, tmp_path / inst)
        sim   = (i_t / (entry.n * i_ref) - 1) * 100
        pred  = hand.mirror_error(lam, v_t, v_rep) * 100
        text  = (f"{inst} at ss: simulated {sim:+.2f} %, equation 3 {pred:+.2f} % (lambda {lam:.4f} /V, "
                 f"V_DS tail {v_t:.4f} V, replica V_GS {v_rep:.4f} V, I_ref {i_ref:.3f} uA)")
        print(text)
        if figures[f"{inst}_sat_margin"] <= 0 or abs(sim) < EQ3_FLOOR:
            continue
        judged.append(inst)
        assert abs(pred - sim) <= EQ3_TOL * abs(sim), text
    assert judged, f"no saturated {cell} tail with at least {EQ3_FLOOR} % error at ss: nothing was compared"


# ------------------------------------------------------------------------------
# Bias outputs against equation 3
# ------------------------------------------------------------------------------
def test_bias_copies_match_replica():
    devices = hand.cell_devices("cml_ibias_4")
    replica = hand.sizes(devices["MR"], "cml_ibias_4")
    for k in OUTPUTS:
        assert hand.sizes(devices[f"MO{k}"], "cml_ibias_4") == replica, f"MO{k} differs from MR"


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_outputs_guard(catalog, runs, corner):
    figures = runs[("ibias", corner)].result()
    vdd     = runner.corners()[corner].vdd
    i_ref   = catalog.entry("cml_ibias_4").i_ref_na * 1e-3
    outputs = [figures[f"out{k}_ua"] for k in OUTPUTS]
    assert 0 < figures["iref_v"] < vdd, f"IREF at {figures['iref_v']:.4f} V"
    for k, out in enumerate(outputs):
        assert abs(out / i_ref - 1) <= OUT_TOL, f"out{k}_ua {out:.3f} uA against {i_ref:g} uA"
    assert figures["out_error_min"] == pytest.approx((min(outputs) / i_ref - 1) * 100, abs=1e-3)
    assert figures["out_error_max"] == pytest.approx((max(outputs) / i_ref - 1) * 100, abs=1e-3)


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_outputs_against_equation3(bias_errors, corner):
    for k, (sim, pred, note) in bias_errors(corner).items():
        check = hand.Comparison(f"out{k} error at {corner} ({note})", sim, pred, BIAS_TOL * abs(sim), "%")
        print(check)
        assert check.passed, str(check)


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_swapped_sign_fails(bias_errors, corner):
    for k, (sim, pred, _) in bias_errors(corner).items():
        assert not hand.Comparison(f"out{k}", sim, -pred, BIAS_TOL * abs(sim), "%").passed


# ------------------------------------------------------------------------------
# Sense devices against the schematics
# ------------------------------------------------------------------------------
def test_sense_devices_match_tail_devices():
    assert hand.sense_mismatches(TAIL.read_text(), TAIL.name) == []


def test_resized_tail_is_caught(tmp_path):
    for cell in ("cml_buf_1", "cml_dlat_1"):
        text = (ROOT / "cells" / f"{cell}.cdl").read_text()
        grown = re.sub(r"^(MT1 .* w=)([0-9.]+)u", lambda m: f"{m.group(1)}{2 * float(m.group(2)):g}u", text,
                       count=1, flags=re.MULTILINE)
        assert grown != text
        (tmp_path / f"{cell}.cdl").write_text(grown if cell == "cml_dlat_1" else text)
    differ = hand.sense_mismatches(TAIL.read_text(), TAIL.name, tmp_path)
    assert [line.split()[1] for line in differ] == ["xsense3:", "xsense4:"], differ


def test_resized_sense_device_is_caught():
    text  = TAIL.read_text()
    line  = re.search(r"^xsense2 .*$", text, re.MULTILINE).group(0)
    grown = re.sub(r"ng=(\d+)", lambda m: f"ng={2 * int(m.group(1))}", line)
    assert grown != line
    assert len(hand.sense_mismatches(text.replace(line, grown), TAIL.name)) == 1


# ------------------------------------------------------------------------------
# Benches that cannot run fail
# ------------------------------------------------------------------------------
BROKEN = {
    DLAT:     (["cml_dlat_1"], "avg v(q3)", "avg v(nosuchnode)", "h_swing_min"),
    TAIL:     (list(FED), "v(x1.tail)", "v(x1.nosuchnode)", "buf_sat_margin"),
    TAIL_OP:  (list(FED), "v(x1.tail)", "v(x1.nosuchnode)", "op_buf1_tail_vds"),
    IBIAS:    (["cml_buf_1", "cml_ibias_4"], "i(vm0)", "i(vnosuch)", "out_error_min"),
    LAMBDA:   ([], "-i(vd)", "-i(vnosuch)", "id_40"),
    LAMBDA_P: ([], "i(vd)", "i(vnosuch)", "id_40"),
    VTH:      ([], "-i(vd)", "-i(vnosuch)", "id_40"),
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
    for path in paths:
        assert path.is_file(), f"{path.name} missing: run make extract first"
    text  = bench.read_text()
    assert old in text, f"{bench.name} has no '{old}'"
    deck  = tmp_path / bench.name
    deck.write_text(text.replace(old, new, 1))
    tt = runner.corners()["tt"]
    with pytest.raises(runner.RunError) as failed:
        runner.run(deck, paths, tt, tmp_path / "run", expect=[figure])
    assert "not found" not in str(failed.value), str(failed.value)
