# ==============================================================================
# test_pairs.py : differential pairs of the block, lengths and capacitance
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

from tailcheck import block

CASES   = Path(__file__).parent / "cases" / "block"
NETLIST = CASES / "pairs.v"

# the DEF and SPEF cases are made by their generator, not committed
_spec = importlib.util.spec_from_file_location("block_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def found_pairs(tmp_path, catalog, text=None):
    path = written(tmp_path, "pairs.v", text) if text is not None else NETLIST
    return [(pair.nets, pair.seen) for pair in block.find_pairs(block.read_instances(path), catalog)]


def case_figures(tmp_path, catalog, spef=None, routes=None):
    found  = block.find_pairs(block.read_instances(NETLIST), catalog)
    routed = block.read_def(written(tmp_path, "case.def", routes or cases.CASES["pairs.def"]()))
    totals = block.read_spef(written(tmp_path, "case.spef", spef or cases.CASES["pairs.spef"]()))
    return block.pair_figures(routed, totals, found)


# ------------------------------------------------------------------------------
# Pair finder
# ------------------------------------------------------------------------------
CASE_PAIRS = [
    (("A", "A_N"),     ("u_buf0.A/A_N", "u_latch.D/D_N")),
    (("mid", "mid_n"), ("u_buf0.Y/Y_N", "u_buf1.A/A_N")),
    (("Y", "Y_N"),     ("u_buf1.Y/Y_N",)),
    (("CK", "CK_N"),   ("u_latch.CK/CK_N",)),
    (("Q", "Q_N"),     ("u_latch.Q/Q_N",)),
]


def test_case_pairs_once_each(tmp_path, catalog):
    assert found_pairs(tmp_path, catalog) == CASE_PAIRS


@pytest.mark.parametrize("old, new, nets", [
    (".A(mid_n), .A_N(mid)", ".A(mid), .A_N(mid_n)", ("mid", "mid_n")),
    (".Y(mid), .Y_N(mid_n)", ".Y(mid_n), .Y_N(mid)", ("mid_n", "mid")),
])
def test_either_order_is_one_pair(tmp_path, catalog, old, new, nets):
    found = found_pairs(tmp_path, catalog, NETLIST.read_text().replace(old, new))
    assert [pair for pair, _ in found] == [("A", "A_N"), nets, ("Y", "Y_N"), ("CK", "CK_N"), ("Q", "Q_N")]


def test_divider_pairs(catalog):
    found = block.find_pairs(block.read_instances(CASES / "divider.v", "divider"), catalog)
    assert [(pair.nets, pair.seen) for pair in found] == [
        (("A", "A_N"),               ("u_buf0.A/A_N",)),
        (("mid", "mid_n"),           ("u_buf0.Y/Y_N", "u_buf1.A/A_N")),
        (("Y", "Y_N"),               ("u_buf1.Y/Y_N",)),
        (("Q", "Q_N"),               ("u_master.D/D_N", "u_slave.Q/Q_N")),
        (("CK", "CK_N"),             ("u_master.CK/CK_N", "u_slave.CK/CK_N")),
        (("master_q", "master_q_n"), ("u_master.Q/Q_N", "u_slave.D/D_N")),
    ]


@pytest.mark.parametrize("old, new, expected", [
    (".Q_N(Q_N)", ".Q_N()", "pin pair u_latch.Q/Q_N has an open pin"),
    (".Q_N(Q_N)", ".Q_N(1'b0)", "pin pair u_latch.Q/Q_N is tied to a constant"),
    (".Q_N(Q_N)", ".Q_N(Q)", "pin pair u_latch.Q/Q_N joins both pins to net Q"),
    ("cml_dlat_1 u_latch", "cml_dlat_2 u_latch", "u_latch is of cml_dlat_2, which the catalogue does not list"),
])
def test_unmeasurable_pair_raises(tmp_path, catalog, old, new, expected):
    with pytest.raises(block.BlockError, match=re.escape(expected)):
        found_pairs(tmp_path, catalog, NETLIST.read_text().replace(old, new))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_case_figures(tmp_path, catalog):
    figures = {found.pair.nets: found for found in case_figures(tmp_path, catalog)}
    mid = figures[("mid", "mid_n")]
    assert mid.first.lengths == {"Metal3": 20.0}
    assert mid.second.lengths == {"Metal3": 16.0, "Metal4": 4.0}
    assert (mid.first.capacitance, mid.second.capacitance) == pytest.approx((2.0, 1.9))
    assert mid.length_difference == 0
    assert mid.capacitance_difference == pytest.approx(5.0)
    assert figures[("Y", "Y_N")].length_difference == pytest.approx(20.0)
    assert figures[("Y", "Y_N")].capacitance_difference == pytest.approx(20.0)


def test_case_lines(tmp_path, catalog):
    lines = block.pair_lines(case_figures(tmp_path, catalog))
    assert lines[1] == ("block: pair mid / mid_n: length 20.000 / 20.000 um (0.0 %), capacitance 2.000 / 1.900 fF "
                        "(5.0 %); Metal3 20.000 / 16.000, Metal4 0.000 / 4.000 um; at u_buf0.Y/Y_N, u_buf1.A/A_N")
    assert lines[-1] == "block: worst pair by length Y / Y_N 20.0 %, by capacitance Y / Y_N 20.0 %"


def figures_of(name, lengths, capacitances):
    """A pair's figures from the two nets' lengths on Metal3 and capacitances."""
    nets = [block.NetFigures(net, {"Metal3": length}, cap)
            for net, length, cap in zip((name, name + "_N"), lengths, capacitances)]
    return block.PairFigures(block.Pair((name, name + "_N"), (f"u.{name}",)), *nets)


# the worst pair by each figure, whichever comes first
@pytest.mark.parametrize("order", [1, -1], ids=["as_listed", "reversed"])
def test_worst_pair_in_either_order(order):
    found = [figures_of("P", (10.0, 9.0), (1.0, 0.8)), figures_of("R", (10.0, 8.0), (1.0, 0.9))][::order]
    assert block.pair_lines(found)[-1] == "block: worst pair by length R / R_N 20.0 %, by capacitance P / P_N 20.0 %"


def test_net_missing_from_def_raises(tmp_path, catalog):
    routes = re.sub(r"    - Y_N .*?;\n", "", cases.CASES["pairs.def"](), flags=re.S)
    with pytest.raises(block.BlockError, match="net Y_N is not in the NETS section"):
        case_figures(tmp_path, catalog, routes=routes)


def test_net_missing_from_spef_raises(tmp_path, catalog):
    spef = re.sub(r"\*D_NET \*6 .*?\*END\n", "", cases.CASES["pairs.spef"](), flags=re.S)
    with pytest.raises(block.BlockError, match=r"net Y_N has no \*D_NET in the SPEF"):
        case_figures(tmp_path, catalog, spef=spef)


@pytest.mark.parametrize("old, new, expected", [
    ("*D_NET *3 0.002", "*D_NET *3 0,002", "unparsed net line '*D_NET *3 0,002'"),
    ("*3 mid\n", "*3\n", "unparsed name map line '*3'"),
    ("2 *3:1 *4:1 0.0005", "2 *3:1 *4:1 5e-4 pF", "unparsed capacitance line"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 AF", "unparsed unit line"),
    ("*D_NET *3 0.002", "*D_NET *11 0.002", "*11 is not in the *NAME_MAP"),
    ("*D_NET *3 0.002", "*D_NET *3 0.003", "net mid totals 3 fF, but its *CAP lines sum to 2 fF"),
])
def test_garbled_spef_raises(tmp_path, old, new, expected):
    text = cases.CASES["pairs.spef"]()
    assert old in text
    with pytest.raises(block.BlockError, match=re.escape(expected)):
        block.read_spef(written(tmp_path, "case.spef", text.replace(old, new)))


def test_cut_off_spef_raises(tmp_path):
    text = cases.CASES["pairs.spef"]()
    with pytest.raises(block.BlockError, match="ends inside net Q_N, so it is cut off"):
        block.read_spef(written(tmp_path, "case.spef", text[:text.rindex("*END")]))


# ------------------------------------------------------------------------------
# OpenRCX
# ------------------------------------------------------------------------------
def test_extraction_without_openroad_raises(tmp_path, monkeypatch):
    odb = written(tmp_path, "case.odb", "x")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(block.BlockError, match="openroad is not on PATH"):
        block.extract(odb, tmp_path / "case.spef")


def test_extraction_without_rules_raises(tmp_path, monkeypatch):
    odb = written(tmp_path, "case.odb", "x")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(block.BlockError, match="FLOW_HOME is not set"):
        block.extract(odb, tmp_path / "case.spef")


def test_failed_extraction_raises(tmp_path):
    odb = written(tmp_path, "case.odb", "not a database")
    with pytest.raises(block.BlockError, match="OpenRCX exit 1: Error: .*not an OpenDB Database"):
        block.extract(odb, tmp_path / "case.spef")
    assert not (tmp_path / "case.spef").exists()


def test_pairs_without_block_fails(tmp_path, capsys):
    assert block.main(["pairs", "--out", str(tmp_path)]) == 1
    assert "block: error: no ODB" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Cross-check at one net
# ------------------------------------------------------------------------------
def rules_rows(text, level, context="OVER 0"):
    """Width, and (spacing, coupling, ground) rows in um and fF/um, of one table of OpenRCX rules."""
    table = re.search(rf"^Metal {level} {context}\nDIST count \d+ width (\S+)\n(.*?)^END DIST", text, re.M | re.S)
    assert table, f"the rules have no table Metal {level} {context}"
    # the rules give pF per um, the unit of the SPEF that OpenRCX writes
    rows = [[float(value) for value in line.split()[:3]] for line in table.group(2).splitlines()]
    return float(table.group(1)), [(spacing, coupling * 1000, ground * 1000) for spacing, coupling, ground in rows]


def parallel_run(block_def, net, other, layer, pitch):
    """Length, in um, over which two nets run side by side one pitch apart on a layer."""
    run = 0
    for _, a, b in (segment for segment in block_def.routes[net] if segment[0] == layer):
        for _, c, d in (segment for segment in block_def.routes[other] if segment[0] == layer):
            for along, across in ((0, 1), (1, 0)):
                if a[across] == b[across] and c[across] == d[across] and abs(a[across] - c[across]) == pitch:
                    low  = max(min(a[along], b[along]), min(c[along], d[along]))
                    high = min(max(a[along], b[along]), max(c[along], d[along]))
                    run += max(0, high - low)
    return run / block_def.units


PITCHES = {"Metal2": 480, "Metal3": 420, "Metal4": 480, "Metal5": 420}      # track pitches, DEF units


HAND_BAND = (0.7, 1.4)


def hand_capacitance(routed, text, net):
    """Capacitance of a routed net by hand, in fF: on each layer, both sides of a lone wire over Metal1
    at the rules' widest spacing over the layer's whole length, and the coupling at the least spacing
    over the length that any other net runs on the next track. Crossings with other layers' wires are
    left out, so the value reads low."""
    hand = 0.0
    for layer, length in block.net_lengths(routed, net).items():
        level       = int(layer[len("Metal"):])
        width, rows = rules_rows(text, level, "OVER 1" if level > 1 else "OVER 0")
        pitch       = PITCHES[layer]
        assert pitch / 1000 - width <= rows[1][0]       # the next track is at the coupling row
        beside = sum(parallel_run(routed, net, other, layer, pitch) for other in routed.routes if other != net)
        hand  += length * 2 * rows[-1][2] + beside * rows[0][1]
    return hand


@pytest.fixture(scope="module")
def routed_block(tmp_path_factory, catalog):
    """The routed block's DEF, its OpenRCX totals and its longest pair net."""
    faults = block.files_faults()
    assert not faults, "; ".join(faults)
    routed = block.read_def(block.OUT / block.DESIGN / f"{block.DESIGN}.def")
    spef   = tmp_path_factory.mktemp("rcx") / f"{block.DESIGN}.spef"
    block.extract(block.OUT / block.DESIGN / f"{block.DESIGN}.odb", spef)
    nets   = [net for pair in block.find_pairs(block.read_instances(block.NETLIST), catalog) for net in pair.nets]
    longest = max(nets, key=lambda net: sum(block.net_lengths(routed, net).values()))
    return routed, block.read_spef(spef), longest


def test_capacitance_against_hand_value(routed_block):
    """The longest net of a routed pair, OpenRCX against the hand value; the band rejects a factor of
    two either way."""
    routed, totals, net = routed_block
    hand  = hand_capacitance(routed, block.rules_file().read_text(), net)
    ratio = totals[net] / hand
    print(f"{net}: OpenRCX {totals[net]:.3f} fF, hand {hand:.3f} fF, ratio {ratio:.3f}")
    assert HAND_BAND[0] < ratio < HAND_BAND[1], f"{net}: OpenRCX {totals[net]:.3f} fF, hand {hand:.3f} fF"


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_capacitance_off_by_two_fails(routed_block, factor):
    routed, totals, net = routed_block
    hand = hand_capacitance(routed, block.rules_file().read_text(), net)
    assert not HAND_BAND[0] < factor * totals[net] / hand < HAND_BAND[1]
