# ==============================================================================
# test_char_runs.py : characterisation tables against second runs and hand values
# ==============================================================================
import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from tailcheck import ROOT
from tailcheck.char import arcs, edges, hand, library, plan, runner

TABLES   = ROOT / "build" / "tables" / "cml_tt.json"
NETLISTS = ROOT / "build" / "extracted"
CELLS    = ["cml_buf_1", "cml_dlat_1"]
CORNER   = "tt"
FINER    = 4                            # second run's steps, four times the bench's
STEP_TOL = 1.0e-12                      # s
RC_TOL   = 0.20
CAP_TOL  = 0.30
E_TOL    = 0.20
WORKERS  = 2
SHARES   = (0.0, 0.5, 1.0)              # Simpson points over an input's swing


# ------------------------------------------------------------------------------
# Runs shared by the tests
# ------------------------------------------------------------------------------
def job(cell, folder):
    corner = runner.corners()[CORNER]
    return arcs.Job(plan.setting(cell), corner, edges.thresholds(), folder)


def end_state(arc, value=1):
    """Inputs after an arc's run to value, the state its rising output settles in."""
    values = dict(arc.held)
    if arc.kind == plan.RISING_EDGE:
        values.update({arc.related: 1, arc.data: value})
    else:
        values[arc.related] = value
    return values


@pytest.fixture(scope="module")
def tables():
    assert TABLES.is_file(), f"{TABLES} not found: run make char first"
    return library.read_tables(TABLES)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Per cell: the first arc at the first slew and middle load with four times the steps, the small-signal
    capacitances, a run with the largest load on the true output alone, and both edges at the middle slew
    and load."""
    base  = tmp_path_factory.mktemp("char")
    slew  = plan.SLEWS[0]
    found = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for cell in CELLS:
            arc  = plan.plan(cell).arcs[0]
            jobs = lambda name: job(cell, base / cell / name)
            true = plan.setting(cell).outputs[0]
            found[cell] = {
                "finer": {value: pool.submit(arcs.arc_run, jobs(f"finer{value}"), arc, value, slew,
                                             plan.middle(plan.LOADS), arcs.STEPS * FINER) for value in (1, 0)},
                "node":  {load: pool.submit(arcs.small_signal, jobs(f"node{k}"), true, end_state(arc), load)
                          for k, load in enumerate(plan.LOADS)},
                "pins":  {(pin, share): pool.submit(arcs.small_signal, jobs(f"pin_{pin}_{share}"), pin,
                                                    end_state(a), plan.middle(plan.LOADS), share)
                          for a in plan.plan(cell).arcs for pin in [a.related] for share in SHARES},
                "alone": pool.submit(arcs.arc_run, jobs("alone"), arc, 1, slew, plan.LOADS[-1], alone=True),
                "cycle": {value: pool.submit(arcs.arc_run, jobs(f"cycle{value}"), arc, value, plan.middle(plan.SLEWS),
                                             plan.middle(plan.LOADS)) for value in (1, 0)},
            }
        yield found


def table(tables, cell, pin, related, kind):
    arcs_found = [t for t in tables["cells"][cell]["timing"] if t["pin"] == pin and t["related"] == related]
    assert len(arcs_found) == 1
    return arcs_found[0][kind]


# ------------------------------------------------------------------------------
# Finer time step
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_table_entry_against_finer_step(tables, runs, cell):
    arc = plan.plan(cell).arcs[0]
    checks = []
    for value in (1, 0):
        finer = runs[cell]["finer"][value].result()
        for pin, edge in finer["outputs"].items():
            sense = "rise" if edge["rising"] else "fall"
            for kind, measured in ((f"cell_{sense}", edge["delay"]), (f"{sense}_transition", edge["slew"])):
                entry = table(tables, cell, pin, arc.related, kind)[0][len(plan.LOADS) // 2]
                checks.append(hand.absolute(f"{cell} {arc.related} to {pin} {kind}, table against {FINER}x steps",
                                            entry * 1e12, measured * 1e12, STEP_TOL * 1e12, "ps"))
    for check in checks:
        print(check)
    assert all(check.passed for check in checks), "\n".join(str(c) for c in checks if not c.passed)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_comparison_rejects_just_past_limit(sign):
    assert not hand.absolute("delay", 50 + sign * 1.01, 50, STEP_TOL * 1e12, "ps").passed
    assert hand.absolute("delay", 50 + sign * 0.99, 50, STEP_TOL * 1e12, "ps").passed


# ------------------------------------------------------------------------------
# Delay against a single pole
# ------------------------------------------------------------------------------
def pole_check(tables, runs, cell, rules, factor=1.0):
    """Delay added by the largest load over the middle one, against the single pole of R_load and the
    added small-signal capacitance of the extracted netlist, at the first slew."""
    arc   = plan.plan(cell).arcs[0]
    true  = plan.setting(cell).outputs[0]
    rises = table(tables, cell, true, arc.related, "cell_rise")[0]
    share = tables["thresholds"]["output"]
    r_load = hand.load_on(rules, cell, true)
    nodes  = [runs[cell]["node"][load].result() for load in plan.LOADS]
    added  = factor * (nodes[-1] - nodes[len(nodes) // 2])
    hand_ps = hand.pole_delay(r_load, added, share) * 1e12
    delay_ps = (rises[-1] - rises[len(rises) // 2]) * 1e12
    name = (f"{cell} {true} rise, delay from {plan.middle(plan.LOADS) * 1e15:g} to {plan.LOADS[-1] * 1e15:g} fF "
            f"(R_load {r_load:.1f} ohm, C on {true} {nodes[len(nodes) // 2] * 1e15:.2f} to {nodes[-1] * 1e15:.2f} fF, "
            f"threshold at {share:.3f} of the swing, -ln(1 - share) = {-math.log(1 - share):.3f})")
    return hand.relative(name, delay_ps, hand_ps, RC_TOL, "ps")


@pytest.mark.parametrize("cell", CELLS)
def test_delay_against_single_pole(tables, runs, rules, cell):
    check = pole_check(tables, runs, cell, rules)
    print(check)
    assert check.passed, str(check)


@pytest.mark.parametrize("cell", CELLS)
def test_doubled_capacitance_fails(tables, runs, rules, cell):
    assert not pole_check(tables, runs, cell, rules, factor=2.0).passed
    assert not pole_check(tables, runs, cell, rules, factor=0.5).passed


def rc_check(tables, runs, cell, rules, factor=1.0):
    """The whole table delay at the first slew and middle load against -ln(1 - share) x R_load x C, C
    the small-signal capacitance of the extracted netlist on the output with that load."""
    arc   = plan.plan(cell).arcs[0]
    true  = plan.setting(cell).outputs[0]
    entry = table(tables, cell, true, arc.related, "cell_rise")[0][len(plan.LOADS) // 2]
    r_load = hand.load_on(rules, cell, true)
    c_node = factor * runs[cell]["node"][plan.middle(plan.LOADS)].result()
    share  = tables["thresholds"]["output"]
    name = (f"{cell} {arc.related} to {true} rise, whole delay (R_load {r_load:.1f} ohm, "
            f"C on {true} {c_node * 1e15:.2f} fF, -ln(1 - share) = {-math.log(1 - share):.3f})")
    return hand.relative(name, entry * 1e12, hand.pole_delay(r_load, c_node, share) * 1e12, RC_TOL, "ps")


@pytest.mark.parametrize("cell", CELLS)
def test_delay_against_rc(tables, runs, rules, cell):
    check = rc_check(tables, runs, cell, rules)
    print(check)
    assert check.passed, str(check)


# ------------------------------------------------------------------------------
# Input capacitance
# ------------------------------------------------------------------------------
def cap_check(tables, runs, cell, pin, factor=1.0):
    """Charge over swing against the small-signal capacitance of the extracted netlist on the pin,
    averaged over the swing by Simpson's rule."""
    low, mid, high = (runs[cell]["pins"][(pin, share)].result() for share in SHARES)
    simpson = factor * (low + 4 * mid + high) / 6
    wiring  = hand.wiring_capacitance(NETLISTS / f"{cell}.spice", pin)
    name = (f"{cell} {pin} capacitance (small-signal {low * 1e15:.2f}, {mid * 1e15:.2f}, {high * 1e15:.2f} fF "
            f"over the swing, extracted wiring {wiring * 1e15:.2f} fF of it)")
    return hand.relative(name, tables["cells"][cell]["capacitance"][pin] * 1e15, simpson * 1e15, CAP_TOL, "fF")


@pytest.mark.parametrize("cell, pin", [("cml_buf_1", "A"), ("cml_dlat_1", "D"), ("cml_dlat_1", "CK")])
def test_pin_capacitance_against_netlist(tables, runs, cell, pin):
    check = cap_check(tables, runs, cell, pin)
    print(check)
    assert check.passed, str(check)


@pytest.mark.parametrize("sign", [1, -1])
def test_pin_capacitance_past_limit_fails(tables, runs, sign):
    hand_ff = cap_check(tables, runs, "cml_buf_1", "A").hand
    assert not hand.relative("A", hand_ff * (1 + sign * 1.01 * CAP_TOL), hand_ff, CAP_TOL, "fF").passed
    assert hand.relative("A", hand_ff * (1 + sign * 0.99 * CAP_TOL), hand_ff, CAP_TOL, "fF").passed


def test_complement_pins_have_capacitance(tables):
    for cell in CELLS:
        setting = plan.setting(cell)
        for pin, comp in setting.pairs.items():
            found = tables["cells"][cell]["capacitance"]
            assert found[comp] == pytest.approx(found[pin], rel=0.3), f"{cell} {pin} and {comp}"


# ------------------------------------------------------------------------------
# Energy of one transition
# ------------------------------------------------------------------------------
def energy_check(runs, cell, factor=1.0):
    """Supply energy of the true output's rise with the largest load on it alone, against
    C x V_swing x vdd."""
    true  = plan.setting(cell).outputs[0]
    vdd   = runner.corners()[CORNER].vdd
    found = runs[cell]["alone"].result()
    edge  = found["outputs"][true]
    swing = edge["last"] - edge["first"]
    hand_fj = factor * plan.LOADS[-1] * swing * vdd * 1e15
    name = (f"{cell} {true} rise with {plan.LOADS[-1] * 1e15:g} fF on it alone, supply energy against "
            f"C x {swing:.3f} V x {vdd:g} V")
    return hand.relative(name, found["energy"] * 1e15, hand_fj, E_TOL, "fJ")


@pytest.mark.parametrize("cell", CELLS)
def test_transition_energy_against_charge(runs, cell):
    check = energy_check(runs, cell)
    print(check)
    assert check.passed, str(check)


@pytest.mark.parametrize("cell", CELLS)
def test_transition_energy_factor_two_fails(runs, cell):
    assert not energy_check(runs, cell, 2.0).passed
    assert not energy_check(runs, cell, 0.5).passed


# ------------------------------------------------------------------------------
# Runs that cannot be measured fail
# ------------------------------------------------------------------------------
def test_outputs_at_the_wrong_value_fail_the_run(tmp_path):
    found = job("cml_buf_1", tmp_path / "run")
    swapped = dataclasses.replace(found.setting, outputs=found.setting.outputs[::-1])
    with pytest.raises(arcs.CharError, match="Y_N does not end at 1"):
        arcs.arc_run(dataclasses.replace(found, setting=swapped), plan.plan("cml_buf_1").arcs[0], 1,
                     plan.SLEWS[0], plan.LOADS[0])


def test_missing_netlist_fails_the_characterisation(monkeypatch, tmp_path):
    monkeypatch.setattr(arcs, "NETLISTS", tmp_path)
    with pytest.raises(arcs.CharError, match="not found"):
        library.characterise(["cml_buf_1"], [CORNER], 1, runs=tmp_path / "runs")


def test_failed_task_fails_the_characterisation(monkeypatch, tmp_path):
    def fails(*args, **kwargs):
        raise arcs.waves.MeasureError("Y never rises through 1.0500 V")
    monkeypatch.setattr(arcs, "arc_run", fails)
    with pytest.raises(arcs.waves.MeasureError, match="never rises"):
        library.characterise(["cml_buf_1"], [CORNER], WORKERS, runs=tmp_path / "runs")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(plan.PlanError, match="not found"):
        library.read_tables(tmp_path / "cml_tt.json")


def test_garbled_tables_fail(tmp_path):
    path = tmp_path / "cml_tt.json"
    path.write_text('{"cells": ')
    with pytest.raises(plan.PlanError, match="cannot read"):
        library.read_tables(path)


# ------------------------------------------------------------------------------
# Use of the tables
# ------------------------------------------------------------------------------
def test_slew_at_top_of_table_does_not_grow(tables):
    arc = table(tables, "cml_buf_1", "Y", "A", "rise_transition")
    top = tables["slews"][-1]
    out = arc[-1][len(plan.LOADS) // 2]
    assert out <= top, (f"a {top * 1e12:g} ps input slew gives {out * 1e12:.1f} ps at "
                        f"{plan.middle(plan.LOADS) * 1e15:g} fF, so a chain of buffers leaves the table")


def cycle_check(tables, runs, cell, factor=1.0):
    """Internal energy of both output pins over a rise and a fall at the middle slew and load, plus the
    switching energy a power run adds (0.5 C_L vdd^2 a net and transition), against the supply energy of
    the two transitions in a second run; factor scales the pins' internal energy."""
    vdd   = tables["corner"]["vdd"]
    load  = plan.middle(plan.LOADS)
    true, comp = plan.setting(cell).outputs
    found = {t["pin"]: t for t in tables["cells"][cell]["timing"] if t["type"] == plan.COMBINATIONAL}
    entry = lambda pin, kind: found[pin][kind][len(plan.SLEWS) // 2][len(plan.LOADS) // 2]
    internal  = factor * sum(entry(pin, kind) for pin in (true, comp) for kind in ("rise_power", "fall_power"))
    switching = 2 * 2 * 0.5 * load * vdd ** 2
    supply    = sum(runs[cell]["cycle"][value].result()["energy"] for value in (1, 0))
    name = (f"{cell} rise and fall at {plan.middle(plan.SLEWS) * 1e12:g} ps and {load * 1e15:g} fF, internal energy "
            f"of {true} and {comp} {internal * 1e15:.2f} fJ plus switching {switching * 1e15:.2f} fJ, against the "
            f"supply energy")
    return hand.relative(name, (internal + switching) * 1e15, supply * 1e15, E_TOL, "fJ")


@pytest.mark.parametrize("cell", CELLS)
def test_energy_of_a_cycle_with_both_pins(tables, runs, cell):
    check = cycle_check(tables, runs, cell)
    print(check)
    assert check.passed, str(check)


@pytest.mark.parametrize("cell", CELLS)
def test_energy_counted_twice_fails(tables, runs, cell):
    assert not cycle_check(tables, runs, cell, factor=2.0).passed
