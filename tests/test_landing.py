# ==============================================================================
# test_landing.py : Via1 landings on the signal pins of LEF abstracts
# ==============================================================================
from pathlib import Path

import pytest

from tailcheck import ROOT
from tailcheck import catalog as catalog_module
from tailcheck.views import landing
from tailcheck.views.landing import LandingError

CASES     = Path(__file__).parent / "cases" / "landing"
LEFS      = ROOT / "build" / "lef"
ROW_CELLS = list(catalog_module.load())


@pytest.fixture(scope="module")
def tech():
    return landing.kit_tech()


def judged(path, tech):
    """Results of the one macro in a LEF, by pin name."""
    macros = landing.read_lef(path)
    assert len(macros) == 1
    return {result.name: result for result in landing.judge(macros[0], tech)}


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Kit rules
# ------------------------------------------------------------------------------
def test_kit_tech(tech):
    assert (tech.grid, tech.x_pitch, tech.cut_space) == (5, 480, 220)
    vias = {via.name: via for via in tech.vias}
    assert vias["Via1_XX"].lower == (-145, -105, 145, 105)
    assert vias["Via1_YX"].lower == (-105, -145, 105, 145)
    assert vias["Via1_XY"].upper == (-100, -145, 100, 145)
    assert vias["Via1_XX"].cut == (-95, -95, 95, 95)
    assert not [name for name in vias if name.startswith("Via1_DC")]
    assert tech.vias[0].name == "Via1_XX"


def test_wide_spacing(tech):
    # past 0.30 um width and 1 um run, Metal1 needs 0.22 um
    wide = (0, 0, 305, 1005)
    assert tech.lower.between(wide, (485, 0, 685, 1005)) == 220
    assert tech.lower.between((485, 0, 685, 1005), wide) == 220
    assert tech.lower.between((0, 0, 300, 1005), (480, 0, 680, 1005)) == 180
    assert tech.lower.between((0, 0, 305, 1000), (485, 0, 685, 1000)) == 180

    # a Metal2 pad beside a wide strap runs only its own length
    strap = (410, -1000, 1410, 2000)
    assert tech.upper.between((0, 0, 200, 290), strap) == 210
    assert tech.upper.between(strap, (0, 0, 200, 1005)) == 240


def test_covered():
    pad    = (100, 0, 300, 100)
    halves = [(0, 0, 200, 100), (200, 0, 400, 100)]
    assert landing.covered(pad, halves) and landing.covered(pad, halves[::-1])
    split  = [(0, 0, 195, 100), (200, 0, 400, 100)]
    assert not landing.covered(pad, split) and not landing.covered(pad, split[::-1])
    assert not landing.covered(pad, [(100, 5, 300, 100)])


def test_spaced_corners():
    cut = (0, 0, 190, 190)
    assert not landing.spaced(cut, (345, 345, 535, 535), 220)         # 219.2 nm apart
    assert landing.spaced(cut, (346, 346, 536, 536), 220)             # 220.6 nm apart
    assert not landing.spaced(cut, (190, 0, 380, 190), 0)             # touching


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, counts", [
    ("two",            {"A": 2}),
    ("one",            {"A": 1}),
    ("stacked",        {"A": 2}),
    ("stacked_short",  {"A": 1}),
    ("metal2_inside",  {"A": 1}),
    ("metal2_outside", {"A": 2}),
    ("metal1_inside",  {"A": 1, "B": 4}),
    ("metal1_outside", {"A": 2, "B": 4}),
    ("obs_metal1",     {"A": 1}),
    ("via1_inside",    {"A": 1}),
    ("via1_outside",   {"A": 1}),
    ("via1_past",      {"A": 2}),
    ("boundary",       {"A": 1}),
])
def test_case(case, counts, tech):
    results = judged(CASES / f"{case}.lef", tech)
    found   = {name: len(r.landings) for name, r in results.items() if r.kind == "signal"}
    assert found == counts
    assert {name for name, r in results.items() if r.fails} == {n for n, c in counts.items() if c < 2}


# a cut as drawn at the spacing: Magic fuses the two, and the LEF leaves the landing open
def test_drawn_cut_at_spacing_is_open(tech):
    pin = judged(CASES / "via1_outside.lef", tech)["A"]
    assert {x for x, _ in pin.opened} == {960}
    assert not judged(CASES / "via1_past.lef", tech)["A"].opened


def test_landing_places(tech):
    two = judged(CASES / "two.lef", tech)["A"]
    assert [(k.x, k.y, k.via) for k in two.landings] == [(480, 1680, "Via1_XX"), (960, 1680, "Via1_XX")]
    stacked = judged(CASES / "stacked.lef", tech)["A"]
    assert [(k.x, k.y, k.via) for k in stacked.landings] == [(480, 1145, "Via1_YX"), (480, 1555, "Via1_YX")]
    outside = judged(CASES / "metal2_outside.lef", tech)["A"]
    assert [k.via for k in outside.landings] == ["Via1_XX", "Via1_XY"]


def test_blocking_condition(tech):
    assert judged(CASES / "metal2_inside.lef", tech)["A"].blocked == (("Metal2 spacing", 960),)
    assert judged(CASES / "metal1_inside.lef", tech)["A"].blocked == (("Metal1 spacing", 960),)
    assert judged(CASES / "obs_metal1.lef", tech)["A"].blocked == (("Metal1 spacing", 480),)
    assert judged(CASES / "via1_inside.lef", tech)["A"].blocked == (("Via1 spacing", 960),)
    assert judged(CASES / "boundary.lef", tech)["A"].blocked == (("inside the cell", 0),)
    assert judged(CASES / "one.lef", tech)["A"].blocked == (("inside the pin", 960),)


# the sign-off's Magic input fuses Via1 cuts 0.22 um apart
@pytest.mark.parametrize("gap, places, blocked, code", [
    (220, [480],      (("Via1 spacing", 960),), 1),
    (225, [480, 960], (),                       0),
])
def test_drawn_via1(gap, places, blocked, code, via1_beside, tech):
    path = via1_beside(gap)
    pin  = judged(path, tech)["A"]
    assert [(k.x, k.y) for k in pin.landings] == [(x, 1680) for x in places]
    assert pin.blocked == blocked
    assert pin.fails == (len(places) < landing.NEEDED)
    assert landing.main([str(path)]) == code


def drawn_cuts(path):
    """The LEF with its Via1 obstructions shrunk back to the drawn cut, as a writer that does not grow them."""
    lines, cut = path.read_text().splitlines(keepends=True), False
    for k, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["LAYER"]:
            cut = words[1] == "Via1"
        elif cut and words[:1] == ["RECT"]:
            x0, y0, x1, y1 = (float(v) for v in words[1:5])
            lines[k] = f"      RECT {x0 + 0.005:.3f} {y0 + 0.005:.3f} {x1 - 0.005:.3f} {y1 - 0.005:.3f} ;\n"
    shrunk = path.with_name("drawn_" + path.name)
    shrunk.write_text("".join(lines))
    return shrunk


# a LEF whose cuts are as drawn: the check grows them, and fails the pin when the
# router could land its cut 0.22 um from the cell's
@pytest.mark.parametrize("gap, places, opened, code", [
    (220, [480],      True,  1),
    (225, [480, 960], False, 0),
])
def test_cuts_as_drawn(gap, places, opened, code, via1_beside, tech, capsys):
    path = drawn_cuts(via1_beside(gap))
    assert "RECT 0.865 " in path.read_text()
    pin  = judged(path, tech)["A"]
    assert [(k.x, k.y) for k in pin.landings] == [(x, 1680) for x in places]
    assert {x for x, _ in pin.opened} == ({960} if opened else set())
    assert pin.fails is opened
    assert landing.main([str(path)]) == code
    assert ("open at x = 0.96" in capsys.readouterr().out) is opened


@pytest.mark.parametrize("case", ["order_ac", "order_ca"])
def test_pin_order(case, tech):
    results = judged(CASES / f"{case}.lef", tech)
    assert {name: len(r.landings) for name, r in results.items() if r.kind == "signal"} == {"A": 2, "C": 1}
    assert [name for name, r in results.items() if r.fails] == ["C"]


def test_bias_and_supplies(tech):
    results = judged(CASES / "bias.lef", tech)
    assert {name: r.kind for name, r in results.items()} == \
        {"A": "signal", "IREF": "bias", "VDD": "supply", "VSS": "supply"}
    assert not [name for name, r in results.items() if r.fails]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("absent",     r"absent\.lef: file not found"),
    ("truncated",  r"truncated\.lef line 20: file ends inside PIN A"),
    ("bad_number", r"bad_number\.lef line 20: .*'abc' is not a number"),
    ("no_site",    r"land_no_site: no SITE"),
    ("no_size",    r"land_no_size: no SIZE"),
    ("no_metal1",  r"PIN A has no Metal1 shape \(layers: Metal2\)"),
])
def test_bad_lef(case, message, tech):
    with pytest.raises(LandingError, match=message):
        for macro in landing.read_lef(CASES / f"{case}.lef"):
            landing.judge(macro, tech)


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 1.92 BY", "SIZE 1.9 BY", r"width 1900 nm is not a multiple of the Metal2 pitch"),
    ("RECT 0.335 1.575", "RECT 0.3355 1.575", r"'0.3355' is not a whole number of nm"),
    ("MACRO land_two", "MACRO land_two\n  DENSITY", r"unexpected 'DENSITY'"),
    ("END A\n", "END B\n", r"END B closes PIN A"),
    ('DIVIDERCHAR "/" ;', 'DIVIDERCHAR "/ ;', r"unreadable text"),
])
def test_garbled_lef(old, new, message, tech, tmp_path):
    text = (CASES / "two.lef").read_text()
    assert old in text
    path = write(tmp_path, "two.lef", text.replace(old, new, 1))
    with pytest.raises(LandingError, match=message):
        for macro in landing.read_lef(path):
            landing.judge(macro, tech)


@pytest.mark.parametrize("new, message", [
    ("RECT 1.27 1.585 1.46 ;",       r"line 43: OBS of land_via1_inside: RECT needs four numbers"),
    ("RECT 1.27 1.585 1.46 1.7o5 ;", r"line 43: .*'1.7o5' is not a number"),
    ("RECT 1.27 1.585 1.27 1.775 ;", r"line 43: .*RECT 1.27 1.585 1.27 1.775 has no area"),
    ("RECT 1.27 1.585 1.46 1.775",   r"line 47: file ends inside OBS of land_via1_inside"),
])
def test_garbled_via1_obs(new, message, tech, tmp_path):
    text = (CASES / "via1_inside.lef").read_text()
    old  = "RECT 1.27 1.585 1.46 1.775 ;"
    assert old in text
    path = write(tmp_path, "via1_inside.lef", text.replace(old, new, 1))
    with pytest.raises(LandingError, match=message):
        for macro in landing.read_lef(path):
            landing.judge(macro, tech)


def test_empty_lef(tmp_path):
    with pytest.raises(LandingError, match="no MACRO"):
        landing.read_lef(write(tmp_path, "empty.lef", "VERSION 5.8 ;\n"))


def test_missing_tech(tmp_path, monkeypatch):
    with pytest.raises(LandingError, match="none.lef: file not found"):
        landing.read_tech(tmp_path / "none.lef")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LandingError, match="PDK_ROOT is not set"):
        landing.kit_tech()


def test_tech_without_via(tmp_path):
    text = ("MANUFACTURINGGRID 0.005 ;\n"
            "LAYER Metal1\n  SPACING 0.18 ;\nEND Metal1\n"
            "LAYER Metal2\n  DIRECTION VERTICAL ;\n  PITCH 0.48 ;\n  SPACING 0.21 ;\nEND Metal2\n"
            "LAYER Via1\n  SPACING 0.22 ;\nEND Via1\n")
    with pytest.raises(LandingError, match="no single-cut DEFAULT Via1 via"):
        landing.read_tech(write(tmp_path, "tech.lef", text))
    with pytest.raises(LandingError, match="LAYER Metal2: expected one PITCH"):
        landing.read_tech(write(tmp_path, "tech.lef", text.replace("  PITCH 0.48 ;\n", "")))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_main(capsys):
    assert landing.main([str(CASES / "two.lef")]) == 0
    assert "  A        2  ok  (0.48, 1.68) (0.96, 1.68)" in capsys.readouterr().out

    assert landing.main([str(CASES / "two.lef"), str(CASES / "one.lef")]) == 1
    out = capsys.readouterr().out
    assert "landing: land_two ok" in out and "landing: land_one fails: A with fewer than 2" in out


def test_main_bad_input(capsys, tmp_path):
    assert landing.main([str(CASES / "absent.lef"), str(CASES / "two.lef")]) == 2
    captured = capsys.readouterr()
    assert "absent.lef: file not found" in captured.err
    assert "landing: land_two ok" in captured.out

    assert landing.main(["--tech", str(tmp_path / "none.lef"), str(CASES / "two.lef")]) == 2
    assert "none.lef: file not found" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Row cells
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ROW_CELLS)
def test_row_cell(cell, tech, catalog):
    macros = landing.read_lef(LEFS / f"{cell}.lef")
    assert [macro.name for macro in macros] == [cell]
    results = landing.judge(macros[0], tech)
    entry   = catalog.entry(cell)
    kinds   = {r.name: r.kind for r in results}
    assert {n for n, k in kinds.items() if k == "signal"} == set(entry.inputs + entry.outputs)
    assert {n for n, k in kinds.items() if k == "bias"} == set(entry.bias_inputs + entry.current_outputs)
    lines, _ = landing.report(macros[0], results)
    assert not [r.name for r in results if r.fails], "\n".join(lines)


# ------------------------------------------------------------------------------
# Pins of a pair
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1], ids=["as_listed", "reversed"])
@pytest.mark.parametrize("cell", ROW_CELLS)
def test_pair_pins_side_by_side(cell, order, catalog):
    entry  = catalog.entry(cell)
    macros = landing.read_lef(LEFS / f"{cell}.lef")
    pairs  = [tuple(pair)[::order] for pair in entry.pairs]
    assert landing.pair_faults(macros[0], pairs, entry.inputs, entry.outputs) == []


def macro(places):
    """A macro of Metal1 pins, each a 290 x 210 nm pad centred at its (x, y) in nm."""
    pins = {name: landing.Pin(name, "SIGNAL", {"Metal1": [(x - 145, y - 105, x + 145, y + 105)]})
            for name, (x, y) in places.items()}
    return landing.Macro("case", Path("case.lef"), (9600, 3780), "CoreSite", pins, {})


@pytest.mark.parametrize("apart, faulted", [(1440, False), (1445, True)])
@pytest.mark.parametrize("order", [1, -1], ids=["a_left", "a_right"])
def test_pair_span_just_past_limit(apart, faulted, order):
    case = macro({"A": (4800, 1000), "A_N": (4800 + order * apart, 1000)})
    assert bool(landing.pair_faults(case, [("A", "A_N")], ["A", "A_N"], [])) is faulted


def test_pair_apart_across_rows_counts_both_axes():
    case = macro({"A": (4800, 1000), "A_N": (5664, 2153)})
    assert landing.pair_faults(case, [("A", "A_N")], [], [])


@pytest.mark.parametrize("shift, faulted", [(0, False), (-5, False), (5, True)])
def test_inputs_right_of_outputs(shift, faulted):
    case = macro({"A": (4560 + shift, 500), "A_N": (5040 + shift, 500), "Y": (4560, 1500), "Y_N": (5040, 1500)})
    faults = landing.pair_faults(case, [("A", "A_N"), ("Y", "Y_N")], ["A", "A_N"], ["Y", "Y_N"])
    assert bool(faults) is faulted


def test_pair_pin_missing_fails():
    with pytest.raises(LandingError, match="no Metal1 PIN A_N"):
        landing.pair_faults(macro({"A": (4800, 1000)}), [("A", "A_N")], ["A"], [])
