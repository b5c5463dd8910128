# ==============================================================================
# test_constraints.py : latch setup and hold against second searches
# ==============================================================================
from concurrent.futures import ThreadPoolExecutor

import pytest

from tailcheck import ROOT
from tailcheck.char import arcs, edges, hand, library, plan, runner
from tailcheck.views import liberty

TABLES  = ROOT / "build" / "tables"
CELL    = "cml_dlat_1"
FINER   = 4                             # second search's time steps, four times the first's
BRACKET = 10e-12                        # second search, either side of the table's value
CUTS    = 9                             # 0.04 ps at the end
TOL     = 1.0e-12                       # s
MARGIN  = 2e-12                         # works this far inside the table's value
SHORT   = 0.3                           # disturbed this share short of it
LIBS    = ROOT / "lib"
LOADED  = plan.SETUP_LOAD               # F on each of Q and Q_N
SHARE   = 0.05                          # of the loaded setup, by which the Liberty's may fall short
FLOOR   = 2e-12                         # s


def job(corner, folder):
    return arcs.Job(plan.setting(CELL), runner.corners()[corner], edges.thresholds(), folder)


def constraint():
    return plan.plan(CELL).constraints[0]


def table_value(corner, kind, value):
    path = TABLES / f"cml_{corner}.json"
    assert path.is_file(), f"{path} not found: run make char first"
    found = [c for c in library.read_tables(path)["cells"][CELL]["constraints"] if c["type"] == f"{kind}_falling"]
    assert len(found) == 1
    return found[0]["rise" if value else "fall"]


def slew():
    return plan.middle(plan.SLEWS)


# ------------------------------------------------------------------------------
# Runs shared by the tests, at tt for a rising data edge
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """Setup and hold of a rising D at tt: the table's values, second searches with four times the steps
    around them, and the runs at each value plus MARGIN and SHORT short of it."""
    base  = tmp_path_factory.mktemp("constraints")
    setup = table_value("tt", "setup", 1)
    hold  = table_value("tt", "hold", 1)
    steps = arcs.STEPS * FINER
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = {
            "setup": setup, "hold": hold,
            "setup_finer": pool.submit(arcs.setup_search, job("tt", base / "setup"), constraint(), 1, slew(),
                                       setup - BRACKET, setup + BRACKET, CUTS, steps, load=LOADED),
            "hold_finer":  pool.submit(arcs.hold_search, job("tt", base / "hold"), constraint(), 0, slew(),
                                       hold - BRACKET, hold + BRACKET, CUTS, steps, load=plan.HOLD_LOAD),
        }
        yield found


def setup_works(folder, offset):
    """Whether a rising D offset before the closing edge is stored within the push-out."""
    found = job("tt", folder)
    far   = arcs.data_to_output(found, constraint(), 1, arcs.SEARCH_HIGH, slew(), load=LOADED)
    delay = arcs.data_to_output(found, constraint(), 1, offset, slew(), load=LOADED)
    return delay is not None and delay <= (1 + arcs.PUSH_OUT) * far


def hold_works(folder, offset):
    """Whether a stored 0 stays within the disturbance band with D rising offset after the closing edge."""
    found     = job("tt", folder)
    reference = arcs.stored_run(found, constraint(), 0, None, slew(), load=plan.HOLD_LOAD)
    moved     = arcs.stored_run(found, constraint(), 0, offset, slew(), load=plan.HOLD_LOAD)
    return arcs.shift(moved, reference, found.setting.outputs) <= \
        arcs.DISTURB * arcs.swing_of(reference, found.setting.outputs)


# ------------------------------------------------------------------------------
# Second searches
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_against_finer_search(searches, kind):
    second = searches[f"{kind}_finer"].result()
    check  = hand.absolute(f"{CELL} {kind} of D rise at tt, table against a search with {FINER}x steps",
                           searches[kind] * 1e12, second * 1e12, TOL * 1e12, "ps")
    print(check)
    assert check.passed, str(check)


@pytest.mark.parametrize("sign", [1, -1])
def test_constraint_comparison_rejects_just_past_limit(sign):
    assert not hand.absolute("setup", 33 + sign * 1.01, 33, TOL * 1e12, "ps").passed
    assert hand.absolute("setup", 33 + sign * 0.99, 33, TOL * 1e12, "ps").passed


@pytest.mark.parametrize("kind, works", [("setup", setup_works), ("hold", hold_works)])
def test_latch_works_inside_and_is_disturbed_short(searches, tmp_path, kind, works):
    value = searches[kind]
    short = value - SHORT * abs(value)
    assert works(tmp_path / "inside", value + MARGIN), f"{kind} fails at {(value + MARGIN) * 1e12:.2f} ps"
    assert not works(tmp_path / "short", short), f"{kind} still works at {short * 1e12:.2f} ps"


def test_setup_reference_is_far_from_the_edge(tmp_path):
    found  = job("tt", tmp_path)
    far    = arcs.data_to_output(found, constraint(), 1, arcs.SEARCH_HIGH, slew(), load=LOADED)
    farther = arcs.data_to_output(found, constraint(), 1, 2 * arcs.SEARCH_HIGH, slew(), load=LOADED)
    assert farther == pytest.approx(far, rel=0.01)


# ------------------------------------------------------------------------------
# Hold judged at every moment of the run
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_hold_by_disturbance_at_every_moment(tmp_path, corner):
    try:
        found = arcs.hold_search(job(corner, tmp_path), constraint(), 0, slew(), measure=arcs.disturbance,
                                 load=plan.HOLD_LOAD)
    except arcs.CharError as error:
        # the held outputs move with D by most of the band
        assert f"fails even at {arcs.SEARCH_HIGH * 1e12:g} ps" in str(error), str(error)
        print(f"{CELL} hold of D rise at {corner}, outputs judged at every moment: not met within "
              f"{arcs.SEARCH_HIGH * 1e12:g} ps")
        return
    print(f"{CELL} hold of D rise at {corner}, outputs judged at every moment: {found * 1e12:.2f} ps")


# ------------------------------------------------------------------------------
# Setup with the tables' middle load on Q and Q_N, against the Liberty
# ------------------------------------------------------------------------------
def liberty_constraint(lib, kind, value):
    """A constraint of D at the closing CK edge in a Liberty file, in s."""
    found = [t for t in liberty.read(lib).child("cell", CELL).child("pin", constraint().pin).children("timing")
             if t.attributes.get("related_pin") == constraint().related
             and t.attributes.get("timing_type") == f"{kind}_falling"]
    if len(found) != 1:
        raise ValueError(f"{lib}: {len(found)} {kind}_falling groups of {constraint().pin}")
    group = found[0].children(f"{'rise' if value else 'fall'}_constraint")
    if len(group) != 1:
        raise ValueError(f"{lib}: no single {'rise' if value else 'fall'}_constraint in {kind}_falling")
    rows = liberty.numbers(group[0].attributes.get("values", []))
    try:
        return float(rows[0][0]) * 1e-9
    except (IndexError, ValueError):
        raise ValueError(f"{lib}: {kind}_falling values {rows} are not a number") from None


def setup_fault(listed, loaded):
    """What is wrong with a Liberty setup against the loaded search, or None; only a shorter one fails."""
    allowed = max(SHARE * abs(loaded), FLOOR)
    if listed >= loaded - allowed:
        return None
    return (f"Liberty setup {listed * 1e12:.2f} ps against {loaded * 1e12:.2f} ps with "
            f"{LOADED * 1e15:g} fF on Q and Q_N, {(listed - loaded) * 1e12:+.2f} ps, allowed {allowed * 1e12:.2f} ps")


@pytest.mark.parametrize("value", [1, 0], ids=["rise", "fall"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_loaded_setup_against_liberty(tmp_path, corner, value):
    listed = liberty_constraint(LIBS / f"cml_{corner}.lib", "setup", value)
    loaded = arcs.setup_search(job(corner, tmp_path), constraint(), value, slew(), load=LOADED)
    print(f"{CELL} setup of D {'rise' if value else 'fall'} at {corner}: Liberty {listed * 1e12:.2f} ps, "
          f"{LOADED * 1e15:g} fF on Q and Q_N {loaded * 1e12:.2f} ps")
    assert setup_fault(listed, loaded) is None, setup_fault(listed, loaded)


@pytest.mark.parametrize("listed, loaded", [(52.24e-12, 55e-12), (37.9e-12, 40e-12)],
                         ids=["past_share", "past_floor"])
def test_setup_just_short_of_limit_fails(listed, loaded):
    assert setup_fault(listed, loaded)


@pytest.mark.parametrize("listed, loaded", [(52.26e-12, 55e-12), (38.1e-12, 40e-12), (80e-12, 55e-12)],
                         ids=["inside_share", "inside_floor", "longer"])
def test_setup_inside_limit_or_longer_passes(listed, loaded):
    assert setup_fault(listed, loaded) is None


@pytest.mark.parametrize("text, message", [
    (None, None), ("values (\"early\");", "not a number"),
    ("", "not a number")], ids=["intact", "garbled", "missing"])
def test_liberty_setup_read(tmp_path, text, message):
    source = (LIBS / "cml_tt.lib").read_text()
    head, tail = source.split("timing_type : setup_falling;", 1)
    rise, rest = tail.split("rise_constraint (constraint_1x1) {", 1)
    entry, rest = rest.split("}", 1)
    path = tmp_path / "cml_tt.lib"
    text  = entry.strip() if text is None else text
    path.write_text(head + "timing_type : setup_falling;" + rise + "rise_constraint (constraint_1x1) {\n"
                    + "          " + text + "\n        }" + rest)
    if message is None:
        assert liberty_constraint(path, "setup", 1) == pytest.approx(liberty_constraint(LIBS / "cml_tt.lib",
                                                                                       "setup", 1))
    else:
        with pytest.raises(ValueError, match=message):
            liberty_constraint(path, "setup", 1)
