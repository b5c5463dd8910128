# ==============================================================================
# test_block.py : instances, straps and via stacks of the block
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

from tailcheck import block

CASES = Path(__file__).parent / "cases" / "block"

# the DEF cases are made by their generator, not committed
_spec = importlib.util.spec_from_file_location("block_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def block_def():
    """The DEF that make block wrote, after its ODB and DEF are found."""
    faults = block.files_faults()
    assert not faults, "; ".join(faults)
    return block.read_def(block.OUT / block.DESIGN / f"{block.DESIGN}.def")


def case(name):
    return cases.CASES[name]()


def written(tmp_path, text, name="case.def"):
    path = tmp_path / name
    path.write_text(text)
    return block.read_def(path)


# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------
def test_block_instances():
    found   = block_def()
    netlist = block.read_netlist(block.NETLIST)
    assert found.design == block.DESIGN
    assert block.instance_faults(found, netlist) == []
    assert any(master == block.ENDCAP for master in found.components.values())


def test_block_strap_cuts():
    found = block_def()
    assert block.cut_faults(found) == []
    assert block.strap_faults(found) == []
    rails = {(crossing.net, crossing.y) for crossing in block.crossings(found)}
    assert len(rails) == len(found.rows) + 1


# ------------------------------------------------------------------------------
# Missing files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("present, missing", [((), "ODB"), (("odb",), "DEF"), (("def",), "ODB")])
def test_missing_file_fails(tmp_path, present, missing):
    for suffix in present:
        (tmp_path / f"{block.DESIGN}.{suffix}").write_text("x")
    faults = block.files_faults(tmp_path)
    assert any(fault.startswith(f"no {missing}") for fault in faults), faults


def test_empty_file_fails(tmp_path):
    (tmp_path / f"{block.DESIGN}.odb").write_text("")
    (tmp_path / f"{block.DESIGN}.def").write_text("x")
    assert block.files_faults(tmp_path) == [f"ODB {tmp_path / block.DESIGN}.odb is empty"]


def test_check_without_files_fails(tmp_path, capsys):
    assert block.main(["check", "--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "fault: no ODB" in out and "fault: no DEF" in out


def test_unreadable_def_raises(tmp_path):
    with pytest.raises(block.BlockError, match="cannot read DEF"):
        block.read_def(tmp_path / "none.def")


# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------
NETLIST = CASES / "netlist.v"
ENTRY   = "    - u_buf1 cml_buf_1 + SOURCE NETLIST + PLACED ( 37920 0 ) N ;\n"


def instance_faults(tmp_path, text):
    return block.instance_faults(written(tmp_path, text), block.read_netlist(NETLIST))


def test_case_instances_pass(tmp_path):
    assert instance_faults(tmp_path, case("instances.def")) == []


@pytest.mark.parametrize("entry, expected", [
    ("    - u_extra sg13g2_buf_1 + PLACED ( 0 0 ) N ;\n", "u_extra is the kit cell sg13g2_buf_1"),
    ("    - u_buf1 sg13g2_buf_1 + PLACED ( 0 0 ) N ;\n", "u_buf1 is the kit cell sg13g2_buf_1"),
    ("    - DECAP_1 sg13g2_decap_4 + PLACED ( 0 0 ) N ;\n", "DECAP_1 is the kit cell sg13g2_decap_4"),
    ("    - u_spare cml_buf_1 + PLACED ( 0 0 ) N ;\n", "u_spare (cml_buf_1) is not in the netlist"),
    ("    - u_buf1 cml_dlat_1 + PLACED ( 0 0 ) N ;\n", "u_buf1 is cml_dlat_1, where the netlist has cml_buf_1"),
    ("    - TAP_1 cml_tap + PLACED ( 0 0 ) N ;\n", "TAP_1 (cml_tap) is not in the netlist"),
    ("    - ENDCAP_2 cml_buf_1 + PLACED ( 0 0 ) N ;\n", "ENDCAP_2 (cml_buf_1) is not in the netlist"),
])
def test_foreign_instance_fails(tmp_path, entry, expected):
    text = case("instances.def").replace(ENTRY, entry if "u_buf1" in entry else ENTRY + entry)
    assert any(expected in fault for fault in instance_faults(tmp_path, text))


def test_any_filler_name_passes(tmp_path):
    text = case("instances.def").replace(ENTRY, ENTRY + "    - spare_fill sg13g2_fill_1 + PLACED ( 0 0 ) N ;\n")
    assert instance_faults(tmp_path, text) == []


def test_removed_instance_fails(tmp_path):
    faults = instance_faults(tmp_path, case("instances.def").replace(ENTRY, ""))
    assert faults == ["netlist instance u_buf1 (cml_buf_1) is not in the block"]


def test_twice_listed_instance_raises(tmp_path):
    with pytest.raises(block.BlockError, match="u_buf1 is listed twice"):
        written(tmp_path, case("instances.def").replace(ENTRY, ENTRY + ENTRY))


@pytest.mark.parametrize("text, expected", [
    ("module other (A);\n    input A;\nendmodule\n", "no module cml_block"),
    ("module cml_block (A);\n    input A;\nendmodule\n", "has no instance"),
    ("module cml_block (A);\n    input A;\n    cml_buf_1 = 3;\nendmodule\n", "bad.v:3"),
    ("module cml_block (A);\n    input A;\n    cml_buf_1 u_a (.A(A));\n    cml_buf_1 u_a (.A(A));\nendmodule\n",
     "u_a used twice"),
    ("module cml_block (A);\n    input A;\n    assign A = 1;\nendmodule\n", "'assign' is not read"),
])
def test_bad_netlist_raises(tmp_path, text, expected):
    (tmp_path / "bad.v").write_text(text)
    with pytest.raises(block.BlockError, match=expected):
        block.read_netlist(tmp_path / "bad.v")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(block.BlockError, match="netlist .*none.v: file not found"):
        block.read_netlist(tmp_path / "none.v")


# ------------------------------------------------------------------------------
# Via cuts at the straps
# ------------------------------------------------------------------------------
THREE = "_3100_440_1_3"


def with_two_cuts(text, layer, net, x):
    """The grid case with a two-cut via of one level at one strap crossing."""
    prefix = {"Via1": "via1_2", "Via2": "via2_3", "Via3": "via3_4", "Via4": "via4_5", "TopVia1": "via5_6"}[layer]
    rule   = re.search(rf"^    - {prefix}{THREE} (.*) ;$", text, re.M).group(1).replace("ROWCOL 1 3", "ROWCOL 1 2")
    text   = text.replace("VIAS 5 ;\n", f"VIAS 6 ;\n    - {prefix}_two {rule} ;\n")
    rail_y = {"VDD": 3780, "VSS": 0}[net]
    old    = f"+ SHAPE STRIPE ( {x} {rail_y} ) {prefix}{THREE}"
    assert old in text
    return text.replace(old, f"+ SHAPE STRIPE ( {x} {rail_y} ) {prefix}_two")


def test_case_three_cuts_pass(tmp_path):
    found = written(tmp_path, case("grid.def"))
    assert block.cut_faults(found) == []
    assert len(block.crossings(found)) == 4
    assert all(set(crossing.cuts.values()) == {3} for crossing in block.crossings(found))


def test_case_two_cuts_fails(tmp_path):
    faults = block.cut_faults(written(tmp_path, case("two_cuts.def")))
    assert faults == ["VSS strap at x = 12.850 um, rail at y = 0.000 um: 2 TopVia1 cuts, fewer than 3"]


@pytest.mark.parametrize("layer", block.STACK)
@pytest.mark.parametrize("net, x", [("VDD", 1550), ("VSS", 12850)])
def test_two_cuts_on_each_level_fail(tmp_path, layer, net, x):
    faults = block.cut_faults(written(tmp_path, with_two_cuts(case("grid.def"), layer, net, x)))
    assert len(faults) == 1 and f"2 {layer} cuts" in faults[0] and f"{x / 1000:.3f} um" in faults[0], faults


def test_least_crossing_listed_first(tmp_path):
    text = with_two_cuts(case("grid.def"), "Via1", "VDD", 9750)
    text = text.replace("      NEW Metal5 0 + SHAPE STRIPE ( 1550 3780 ) via5_6" + THREE + "\n", "")
    faults = block.cut_faults(written(tmp_path, text))
    assert faults[0].startswith("VDD strap at x = 1.550 um") and "0 TopVia1 cuts" in faults[0]
    assert faults[1].startswith("VDD strap at x = 9.750 um") and "2 Via1 cuts" in faults[1]


def test_fixed_via_cuts_counted(tmp_path):
    cuts  = " ".join(f"+ RECT TopVia1 ( {x} -210 ) ( {x + 420} 210 )" for x in (-1050, -210, 630))
    metal = "+ RECT Metal5 ( -1375 -310 ) ( 1375 310 ) + RECT TopMetal1 ( -1550 -630 ) ( 1550 630 )"
    text  = case("grid.def").replace("VIAS 5 ;\n", f"VIAS 6 ;\n    - fixed {metal} {cuts} ;\n")
    text  = text.replace("( 4650 0 ) via5_6" + THREE, "( 4650 0 ) fixed")
    assert block.cut_faults(written(tmp_path, text)) == []
    two   = text.replace(" + RECT TopVia1 ( 630 -210 ) ( 1050 210 )", "")
    assert block.cut_faults(written(tmp_path, two)) == [
        "VSS strap at x = 4.650 um, rail at y = 0.000 um: 2 TopVia1 cuts, fewer than 3"]


def test_via_of_another_net_not_counted(tmp_path):
    text = case("grid.def").replace("( 9750 3780 ) via2_3" + THREE, "( 4650 3780 ) via2_3" + THREE)
    faults = block.cut_faults(written(tmp_path, text))
    assert faults == ["VDD strap at x = 9.750 um, rail at y = 3.780 um: 0 Via2 cuts, fewer than 3"]


def test_no_crossing_fails(tmp_path):
    text = re.sub(r"\n +NEW Metal1 440 \+ SHAPE FOLLOWPIN [^\n]*", "", case("grid.def"))
    assert block.cut_faults(written(tmp_path, text))[0].endswith("no TopMetal1 strap crosses a Metal1 rail of its net")


def test_undefined_via_raises(tmp_path):
    found = written(tmp_path, case("grid.def").replace("( 1550 3780 ) via1_2" + THREE, "( 1550 3780 ) via1_lost"))
    with pytest.raises(block.BlockError, match="via via1_lost of net VDD is not defined"):
        block.crossings(found)


# ------------------------------------------------------------------------------
# Strap pitch and row ends
# ------------------------------------------------------------------------------
def strapped(vdd, vss, width=14400):
    """A one-row block with straps at the given centres, in nm."""
    found = block.Def(Path("case.def"), block.DESIGN, 1000, (0, 0, width, 3780), [(0, width, 0)])
    for net, centres, y in (("VDD", vdd, 3780), ("VSS", vss, 0)):
        found.special.append(block.Wire(net, "Metal1", 440, "FOLLOWPIN", ((0, y), (width, y)), ""))
        found.special += [block.Wire(net, "TopMetal1", 3100, "STRIPE", ((x, 0), (x, 3780)), "") for x in centres]
    return found


def test_case_straps_pass(tmp_path):
    assert block.strap_faults(written(tmp_path, case("grid.def"))) == []


@pytest.mark.parametrize("first, expected", [
    (7000, []),
    (7001, ["net VDD: the left row end is 7.001 um from a strap, more than 7 um"]),
])
def test_left_end_limit(first, expected):
    assert block.strap_faults(strapped([first, 13000], [4650, 12850])) == expected


@pytest.mark.parametrize("last, expected", [
    (7400, []),
    (7399, ["net VSS: the right row end is 7.001 um from a strap, more than 7 um"]),
])
def test_right_end_limit(last, expected):
    assert block.strap_faults(strapped([1550, 9750], [1550, last])) == expected


@pytest.mark.parametrize("gap, expected", [(14000, []), (14001, ["net VDD: straps 14.001 um apart, more than 14 um"])])
@pytest.mark.parametrize("wide_first", [True, False])
def test_pitch_limit(gap, expected, wide_first):
    gaps    = [gap, 10000] if wide_first else [10000, gap]
    centres = [1550, 1550 + gaps[0], 1550 + gaps[0] + gaps[1]]
    width   = centres[-1] + 1550
    assert block.strap_faults(strapped(centres, [1550, 13550, width - 1550], width)) == expected


def test_net_without_strap_fails():
    assert block.strap_faults(strapped([1550, 9750], [])) == ["net VSS has no TopMetal1 strap"]


def test_block_without_rows_fails():
    found = strapped([1550, 9750], [4650, 12850])
    found.rows.clear()
    assert block.strap_faults(found) == ["case.def has no rows"]


# ------------------------------------------------------------------------------
# Garbled DEF
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("edit, expected", [
    (lambda text: "", "is cut off or is not DEF"),
    (lambda text: text.replace("END DESIGN\n", ""), "is cut off or is not DEF"),
    (lambda text: text.replace("DIEAREA ( 0 0 ) ( 14400 3780 ) ;\n", ""), "no rectangular DIEAREA"),
    (lambda text: re.sub(r"COMPONENTS.*END COMPONENTS\n", "", text, flags=re.S), "no COMPONENTS section"),
    (lambda text: text.replace("STRIPE ( 1550 0 ) ( 1550 3780 )", "STRIPE ( 1550 0 ) ( 1550 3780 ) ( x"),
     "unparsed point '( x'"),
    (lambda text: text.replace("STRIPE ( 1550 0 ) ( 1550 3780 )", "STRIPE ( 1550 0 ) ( 1550 ) ( 1550 3780 )"),
     "unparsed point '( 1550 )"),
    (lambda text: text.replace("( 1550 3780 ) via1_2_3100_440_1_3", "( 1550 3780 ) via1_2_3100_440_1_3 DO 2"),
     "unparsed word 'DO'"),
    (lambda text: text.replace("NEW Metal1 440 ", "NEW Metal1 wide "), "path of width 'wide'"),
    (lambda text: text.replace("BY 1 STEP", "BY 2 STEP"), "is not one site tall"),
    (lambda text: text.replace("    - FILLER_0_0 ", "    FILLER_0_0 "), "does not start with a dash"),
    (lambda text: text.replace("PLACED ( 1440 0 ) N ;", "PLACED ( 1440 0 ) Q ;"), "unparsed location '( 1440 0 ) Q'"),
    (lambda text: text.replace("+ LAYERS Metal1 Via1 Metal2", ""), "names no LAYERS"),
    (lambda text: text.replace("+ ROWCOL 1 3  ;", "+ ROWCOL 1 3 + PATTERN 2_F ;", 1), "PATTERN statement"),
    (lambda text: text.replace("+ ROWCOL 1 3  ;", "+ POLYGON Via1 ( 0 0 ) ( 1 1 ) ( 0 1 ) ;", 1),
     "POLYGON statement"),
    (lambda text: text.replace("( 1550 3780 ) via1_2_3100_440_1_3", "( 1550 3780 ) via1_2_3100_440_1_3 ( 1550 0 )"),
     "continues a path after via via1_2_3100_440_1_3"),
])
def test_garbled_def_raises(tmp_path, edit, expected):
    with pytest.raises(block.BlockError, match=re.escape(expected)):
        written(tmp_path, edit(case("grid.def")))


def test_repeated_coordinate_read():
    assert block._wires("VDD", "+ ROUTED Metal1 440 ( 0 0 ) ( 100 * )".split(), "case")[0].points == ((0, 0), (100, 0))


# ------------------------------------------------------------------------------
# Signal wiring
# ------------------------------------------------------------------------------
NET = """NETS 1 ;
    - A ( PIN A ) ( u_buf0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 49440 420 0 ) ( * 1260 )
      NEW Metal3 ( 25920 1260 ) ( 49440 * )
      NEW Metal2 ( 49440 1260 ) Via2_YX
      NEW Metal3 ( 25920 9240 ) RECT ( -570 -100 0 100 )  ;
END NETS
"""


def with_net(text, net=NET):
    return text.replace("END DESIGN\n", net + "END DESIGN\n")


def test_signal_wiring_read(tmp_path):
    found = written(tmp_path, with_net(case("grid.def")))
    assert found.lengths == {"Metal2": 840, "Metal3": 23520}
    assert found.signal_vias == {"Via2_YX": 1}


@pytest.mark.parametrize("old, new, expected", [
    ("( * 1260 )", "( * 1260 ) ( x 1 )", "unparsed point '( x 1 )"),
    ("Via2_YX", "Via2_YX 7", "unparsed word '7'"),
    ("( 49440 420 0 ) ( * 1260 )", "( * 420 ) ( 1 1 )", "repeats a coordinate before the first point"),
])
def test_garbled_signal_wiring_raises(tmp_path, old, new, expected):
    with pytest.raises(block.BlockError, match=re.escape(expected)):
        written(tmp_path, with_net(case("grid.def"), NET.replace(old, new)))


# ------------------------------------------------------------------------------
# GDS merge
# ------------------------------------------------------------------------------
def test_technology_names_lefs_and_map():
    text = "<x><lef-files></lef-files><map-file>sg13g2.map</map-file></x>"
    assert block.technology_text(text, "t.lyt", ["/a.lef", "/b.lef"], "/m.map") == \
        "<x><lef-files>/a.lef</lef-files><lef-files>/b.lef</lef-files><map-file>/m.map</map-file></x>"


def test_technology_without_lef_element_raises():
    with pytest.raises(block.BlockError, match="t.lyt has no single <lef-files>"):
        block.technology_text("<x><map-file/></x>", "t.lyt", ["/a.lef"], "/m.map")


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_merge_without_kit_raises(tmp_path, monkeypatch, variable):
    monkeypatch.delenv(variable, raising=False)
    with pytest.raises(block.BlockError, match=f"{variable} is not set"):
        block.merge(tmp_path)


def test_merge_without_def_raises(tmp_path):
    with pytest.raises(block.BlockError, match="no DEF"):
        block.merge(tmp_path)


def test_failed_merge_leaves_no_gds(tmp_path):
    # the grid case places cml_tap, whose GDS is left out
    (tmp_path / f"{block.DESIGN}.def").write_text(case("grid.def"))
    layouts = tmp_path / "gds"
    layouts.mkdir()
    source = block.LAYOUTS / "cml_ibias_4.gds"
    assert source.is_file(), f"no {source}: run make all"
    (layouts / source.name).write_bytes(source.read_bytes())
    with pytest.raises(block.BlockError, match="LEF Cell 'cml_tap' has no matching GDS"):
        block.merge(tmp_path, layouts=layouts)
    assert not (tmp_path / f"{block.DESIGN}.gds").exists()
    assert not (tmp_path / f"{block.DESIGN}.partial.gds").exists()
