# ==============================================================================
# test_delay.py : buffer delay against a finer step and 0.69 R C
# ==============================================================================
from concurrent.futures import ThreadPoolExecutor

import pytest

from tailcheck import ROOT
from tailcheck.char import hand, runner

BENCHES   = ROOT / "benches"
DELAY     = BENCHES / "delay_fo1.sp"
CAP       = BENCHES / "cap_y.sp"
NETLIST   = ROOT / "build" / "extracted" / "cml_buf_1.spice"
FIGURES   = ["delay_rise_ps", "delay_fall_ps", "delay_ps"]

FINER     = 4                   # second run's step, a quarter of the bench's
STEP_TOL  = 1.0                 # ps
COARSE    = 15e-12              # s; the maximum step that moved the delay most, by 0.55 ps
RC_TOL    = 0.20                # of the transient delay
FLAT_TOL  = 0.05                # C at 1 GHz against 100 MHz
CROSSING  = 0.001               # V, Y against Y_N at the bias point
WORKERS   = 2
CIRCUIT   = ("vdd", "vss", "ir", "x", "cw")   # lines both decks must share


# ------------------------------------------------------------------------------
# Runs shared by the tests
# ------------------------------------------------------------------------------
def with_step(run_dir, step):
    """The delay bench with its step and maximum step set to step (s)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / DELAY.name
    deck.write_text(hand.set_step(DELAY.read_text(), DELAY.name, step))
    return deck


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Delay at the bench's step and a quarter of it, and C on Y; tt."""
    base  = tmp_path_factory.mktemp("delay")
    tt    = runner.corners()["tt"]
    step  = hand.tran_step(DELAY.read_text(), DELAY.name)
    finer = with_step(base / "finer", step / FINER)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        yield {"finer": pool.submit(runner.run, finer, [NETLIST], tt, base / "finer" / "run", expect=FIGURES),
               "bench": pool.submit(runner.run, DELAY, [NETLIST], tt, base / "bench", expect=FIGURES),
               "cap":   pool.submit(runner.run, CAP, [NETLIST], tt, base / "cap",
                                    expect=["y_v", "yn_v", "c_y_ff", "c_y1g_ff"])}


# ------------------------------------------------------------------------------
# Finer time step
# ------------------------------------------------------------------------------
def test_bench_step_is_explicit():
    assert hand.tran_step(DELAY.read_text(), DELAY.name) == pytest.approx(0.2e-12)


@pytest.mark.parametrize("name", FIGURES)
def test_finer_step_agrees(runs, name):
    bench, finer = runs["bench"].result(), runs["finer"].result()
    check = hand.absolute(f"{name} at tt, step against a quarter step", bench[name], finer[name], STEP_TOL, "ps")
    print(check)
    assert check.passed, str(check)


def test_coarse_step_fails(runs, tmp_path):
    finer  = runs["finer"].result()
    coarse = runner.run(with_step(tmp_path, COARSE), [NETLIST], runner.corners()["tt"], tmp_path / "run",
                        expect=FIGURES)
    check  = hand.absolute(f"delay_ps at tt, {COARSE * 1e12:g} ps step", coarse["delay_ps"], finer["delay_ps"],
                           STEP_TOL, "ps")
    print(check)
    assert not check.passed, str(check)


def test_delay_moved_past_limit_fails(runs):
    finer = runs["finer"].result()["delay_ps"]
    assert not hand.absolute("delay_ps", finer + 1.01 * STEP_TOL, finer, STEP_TOL, "ps").passed
    assert not hand.absolute("delay_ps", finer - 1.01 * STEP_TOL, finer, STEP_TOL, "ps").passed


# ------------------------------------------------------------------------------
# Delay against 0.69 R C
# ------------------------------------------------------------------------------
def circuit(deck):
    """The supply, bias, cell and wiring lines of a deck."""
    return sorted(" ".join(line.split()) for line in deck.read_text().splitlines()
                  if line.split() and line.split()[0].lower().startswith(CIRCUIT))


def rc_check(rules, runs, factor=1.0):
    cap    = runs["cap"].result()
    delay  = runs["bench"].result()["delay_ps"]
    r_load = hand.load_on(rules, "cml_buf_1", "Y")
    c_y    = factor * cap["c_y_ff"] * 1e-15
    bench  = sum(hand.spice_number(line.split()[3], DELAY.name) for line in circuit(DELAY)
                 if line.startswith("cw") and line.split()[1] == "c")
    wiring = hand.wiring_capacitance(NETLIST, "Y") + hand.wiring_capacitance(NETLIST, "A")
    name   = (f"0.69 R C at tt (R_load {r_load:.1f} ohm, C on Y {c_y * 1e15:.3f} fF: bench {bench * 1e15:g} fF, "
              f"extracted wiring on Y and the next A {wiring * 1e15:.3f} fF, devices and coupling the rest)")
    return hand.relative(name, hand.rc_delay(r_load, c_y) * 1e12, delay, RC_TOL, "ps")


def test_capacitance_bench_has_delay_circuit():
    assert circuit(CAP) == circuit(DELAY)
    assert len(circuit(DELAY)) == 10


def test_capacitance_bias_point(runs):
    cap = runs["cap"].result()
    assert abs(cap["y_v"] - cap["yn_v"]) <= CROSSING, f"Y {cap['y_v']:.4f} V, Y_N {cap['yn_v']:.4f} V"
    assert abs(cap["c_y1g_ff"] / cap["c_y_ff"] - 1) <= FLAT_TOL, \
        f"C on Y {cap['c_y_ff']:.3f} fF at 100 MHz, {cap['c_y1g_ff']:.3f} fF at 1 GHz"


def test_delay_against_rc(rules, runs):
    check = rc_check(rules, runs)
    print(check)
    assert check.passed, str(check)


def test_doubled_capacitance_fails(rules, runs):
    assert not rc_check(rules, runs, factor=2.0).passed


# ------------------------------------------------------------------------------
# Benches that cannot run fail
# ------------------------------------------------------------------------------
BROKEN = {
    DELAY: ("v(c) - v(cn)", "v(c) - v(nosuchnode)", "delay_ps"),
    CAP:   ("1 / v(c)", "1 / v(nosuchnode)", "c_y_ff"),
}


@pytest.mark.parametrize("bench", list(BROKEN), ids=lambda bench: bench.stem)
def test_missing_netlist_fails(tmp_path, bench):
    with pytest.raises(runner.RunError, match="not found"):
        runner.run(bench, [tmp_path / "none.spice"], runner.corners()["tt"], tmp_path / "run")


@pytest.mark.parametrize("bench", list(BROKEN), ids=lambda bench: bench.stem)
def test_broken_measure_fails(tmp_path, bench):
    old, new, figure = BROKEN[bench]
    assert NETLIST.is_file(), "run make extract first"
    text = bench.read_text()
    assert old in text, f"{bench.name} has no '{old}'"
    deck = tmp_path / bench.name
    deck.write_text(text.replace(old, new, 1))
    with pytest.raises(runner.RunError) as failed:
        runner.run(deck, [NETLIST], runner.corners()["tt"], tmp_path / "run", expect=[figure])
    assert "not found" not in str(failed.value), str(failed.value)
