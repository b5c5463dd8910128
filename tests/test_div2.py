# ==============================================================================
# test_div2.py : divider bisection against single-frequency runs
# ==============================================================================
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from tailcheck import ROOT
from tailcheck.char import hand, runner

DIV2      = ROOT / "benches" / "div2.sp"
NETLIST   = ROOT / "build" / "extracted" / "cml_dlat_1.spice"
SIGNOFF   = ROOT / "build" / "signoff" / "tailcheck" / "spec" / "div2" / "tt" / "run.log"
SINGLE    = ["ghz_single", "rising_single", "spacing_single", "swing_single", "pass_single"]

BELOW     = 0.9                 # of fmax, must pass
ABOVE     = 1.1                 # of fmax, must fail
STEPS     = 9                   # 1 GHz, then eight bisection steps
F_LOW     = 1.0                 # GHz
F_HIGH    = 40.0                # GHz
WORKERS   = 2


# ------------------------------------------------------------------------------
# Runs shared by the tests
# ------------------------------------------------------------------------------
def single(run_dir, f_hz, text=None, netlists=(NETLIST,)):
    """The bench at one clock frequency, tt."""
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / DIV2.name
    deck.write_text(hand.set_params(text or DIV2.read_text(), DIV2.name, f_single=f"{f_hz:.6g}"))
    return runner.run(deck, list(netlists), runner.corners()["tt"], run_dir / "run", expect=SINGLE)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The sign-off's bisection at tt, then single runs at 0.9 and 1.1 x its fmax."""
    base  = tmp_path_factory.mktemp("div2")
    found = runner.read_log(SIGNOFF, "the sign-off's div2 run at tt (make signoff writes it)",
                            expect=["fmax_ghz", "fmax_fail_ghz"])
    fmax  = found["fmax_ghz"] * 1e9
    if fmax <= 0:
        return {"bisect": found, "below": None, "above": None}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        below = pool.submit(single, base / "below", BELOW * fmax)
        above = pool.submit(single, base / "above", ABOVE * fmax)
        return {"bisect": found, "below": below.result(), "above": above.result()}


def steps(figures):
    """(GHz, passed) of each bisection step, in order."""
    found = []
    while f"ghz_step{len(found)}" in figures:
        k = len(found)
        found.append((figures[f"ghz_step{k}"], figures[f"pass_step{k}"] > 0.5))
    return found


# ------------------------------------------------------------------------------
# Bisection against single runs
# ------------------------------------------------------------------------------
def test_bisection_steps(runs):
    found = runs["bisect"]
    taken = steps(found)
    print(f"fmax {found['fmax_ghz']:.4f} GHz, first failing {found['fmax_fail_ghz']:.4f} GHz, steps {taken}")
    assert len(taken) == STEPS
    assert taken[0][0] == pytest.approx(F_LOW)
    assert taken[0][1], "the divider fails at 1 GHz"
    passed = [ghz for ghz, ok in taken if ok]
    failed = [ghz for ghz, ok in taken if not ok] or [F_HIGH]
    assert max(passed) < min(failed)
    assert found["fmax_ghz"] == pytest.approx(max(passed))
    assert found["fmax_fail_ghz"] == pytest.approx(min(failed))
    assert found["fmax_fail_ghz"] / found["fmax_ghz"] <= (F_HIGH / F_LOW) ** (1 / 2 ** (STEPS - 1)) * 1.0001


def test_below_fmax_passes(runs):
    assert runs["below"] is not None, "the divider fails at 1 GHz, so it has no fmax"
    below = runs["below"]
    print(f"{below['ghz_single']:.4f} GHz: {below['rising_single']:g} rising crossings, "
          f"spacing {below['spacing_single']:.3g}, swing {below['swing_single']:.4f} V")
    assert below["pass_single"] == 1


def test_above_fmax_fails(runs):
    assert runs["above"] is not None, "the divider fails at 1 GHz, so it has no fmax"
    above = runs["above"]
    print(f"{above['ghz_single']:.4f} GHz: {above['rising_single']:g} rising crossings, "
          f"spacing {above['spacing_single']:.3g}, swing {above['swing_single']:.4f} V")
    assert above["pass_single"] == 0


@pytest.mark.parametrize("text, expected", [
    (None, "file not found"),
    ("ghz_step0 = 1\npass_step0 = 1\nfmax_fail_ghz = 2\n", "no figure fmax_ghz"),
    ("fmax_ghz = 1\nfmax_fail_ghz = 2\nError: no such vector sq\n", "no such vector"),
    ("", "no figure fmax_ghz, fmax_fail_ghz"),
])
def test_bad_signoff_log_fails(tmp_path, text, expected):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(runner.RunError, match=expected):
        runner.read_log(log, "div2", expect=["fmax_ghz", "fmax_fail_ghz"])


def test_dead_divider_reports_zero(tmp_path):
    assert NETLIST.is_file(), "run make extract first"
    text = DIV2.read_text()
    for source in ("ir1 vdd ir1 50u", "ir2 vdd ir2 50u"):
        assert text.count(source) == 1, f"{DIV2.name} has no '{source}'"
        text = text.replace(source, source.replace("50u", "0"))
    deck = tmp_path / DIV2.name
    deck.write_text(text)
    found = runner.run(deck, [NETLIST], runner.corners()["tt"], tmp_path / "run", expect=["fmax_ghz"])
    assert found["pass_step0"] == 0
    assert found["fmax_ghz"] == 0
    assert "ghz_step1" not in found


# ------------------------------------------------------------------------------
# Clock levels
# ------------------------------------------------------------------------------
def test_clock_levels():
    text   = DIV2.read_text()
    clocks = re.findall(r"^(vck|vckn)\s+\S+\s+0\s+sin\(\{vdd - ([0-9.]+)\}\s+(-?[0-9.]+)\s", text, re.MULTILINE)
    levels = {name: (-float(drop) + abs(float(amp)), -float(drop) - abs(float(amp))) for name, drop, amp in clocks}
    assert sorted(levels) == ["vck", "vckn"]
    for name, (high, low) in levels.items():
        assert high == pytest.approx(-0.03), name
        assert low == pytest.approx(-0.28), name
    assert float(clocks[0][2]) == -float(clocks[1][2])


# ------------------------------------------------------------------------------
# Pass test on ideal outputs
# ------------------------------------------------------------------------------
# The latches are replaced by sources with known crossings and swings, so the
# deck's own verdict (count, spacing and least swing, all inside ngspice) is
# judged at each limit. Times are in clock periods, the window is 24 to 40.
F_FAKE   = 2e9
COMMON   = 1.05                 # V, at tt
RAMP     = 0.2                  # periods, a crossing's ramp
DIVIDER  = ("xm ", "xs ", ".ic ")


def crossings(first, interval, shift=None):
    """Rising and falling crossing times, one shifted by (index, periods)."""
    rising = [first + k * interval for k in range(-14, 14)]
    if shift:
        rising[14 + shift[0]] += shift[1]
    falling = [(a + b) / 2 for a, b in zip(rising, rising[1:])]
    return [t for t in rising if 0.5 < t < 41], [t for t in falling if 0.5 < t < 41]


def pwl(name, node, rising, falling, amplitude, sense):
    """A source that ramps between +-amplitude / 2 at each crossing."""
    per    = 1 / F_FAKE
    edges  = sorted([(t, 1) for t in rising] + [(t, -1) for t in falling])
    level  = -edges[0][1]
    points = [(0.0, level)]
    for t, to in edges:
        points += [(t - RAMP / 2, level), (t + RAMP / 2, to)]
        level = to
    points = [(max(t, 0.0) * per, COMMON + sense * amplitude / 2 * v) for t, v in points]
    assert all(b[0] > a[0] for a, b in zip(points, points[1:])), "crossings closer than the ramp"
    body = "\n".join(f"+ {t:.6e} {v:.6f}" for t, v in points)
    return f"{name} {node} 0 pwl(\n{body} )"


def ideal(tmp_path, rising, falling, swing_q=0.30, swing_qn=0.30):
    """The bench's verdict with sources in place of the latches."""
    lines   = DIV2.read_text().splitlines()
    removed = [line for line in lines if line.startswith(DIVIDER)]
    assert len(removed) == len(DIVIDER), f"{DIV2.name}: divider lines {removed}"
    kept = []
    for line in lines:
        if line == ".control":
            kept += [pwl("vsq", "sq", rising, falling, swing_q, 1), pwl("vsqn", "sqn", rising, falling, swing_qn, -1)]
        if line not in removed:
            kept.append(line)
    return single(tmp_path, F_FAKE, "\n".join(kept) + "\n", netlists=())


REGULAR = crossings(24.3037, 2.0)
CASES = {
    "regular":             (REGULAR, 0.30, 0.30, 1),
    "swing_just_above":    (REGULAR, 0.252, 0.252, 1),
    "swing_just_below":    (REGULAR, 0.248, 0.248, 0),
    "q_swing_below":       (REGULAR, 0.248, 0.30, 0),
    "q_n_swing_below":     (REGULAR, 0.30, 0.248, 0),
    "nine_crossings":      (crossings(24.0537, 1.85), 0.30, 0.30, 0),
    "seven_crossings":     (crossings(25.5037, 2.15), 0.30, 0.30, 0),
    "interval_9pc_first":  (crossings(24.3037, 2.0, (1, 0.18)), 0.30, 0.30, 1),
    "interval_11pc_first": (crossings(24.3037, 2.0, (1, 0.22)), 0.30, 0.30, 0),
    "interval_9pc_last":   (crossings(24.3037, 2.0, (6, -0.18)), 0.30, 0.30, 1),
    "interval_11pc_last":  (crossings(24.3037, 2.0, (6, -0.22)), 0.30, 0.30, 0),
}
RISING = {"regular": 8, "nine_crossings": 9, "seven_crossings": 7, "interval_11pc_first": 8, "interval_11pc_last": 8}


@pytest.mark.parametrize("case", list(CASES))
def test_verdict_on_ideal_outputs(tmp_path, case):
    (rising, falling), swing_q, swing_qn, verdict = CASES[case]
    found = ideal(tmp_path, rising, falling, swing_q, swing_qn)
    print(case, {name: found[name] for name in SINGLE})
    if case in RISING:
        assert found["rising_single"] == RISING[case]
    assert found["swing_single"] == pytest.approx(min(swing_q, swing_qn), abs=1e-4)
    assert found["pass_single"] == verdict


# ------------------------------------------------------------------------------
# Benches that cannot run fail
# ------------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(runner.RunError, match="not found"):
        runner.run(DIV2, [tmp_path / "none.spice"], runner.corners()["tt"], tmp_path / "run")


def test_broken_measure_fails(tmp_path):
    assert NETLIST.is_file(), "run make extract first"
    old  = "let vd     = v(sq) - v(sqn)"
    text = DIV2.read_text()
    assert text.count(old) == 1, f"{DIV2.name} has no '{old}'"
    with pytest.raises(runner.RunError) as failed:
        single(tmp_path, 1e9, text.replace(old, "let vd     = v(sq) - v(nosuchnode)"))
    assert "not found" not in str(failed.value), str(failed.value)
