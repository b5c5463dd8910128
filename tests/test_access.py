# ==============================================================================
# test_access.py : router access to the pins of each row cell
# ==============================================================================
import copy
import os
import re
from pathlib import Path

import pytest

from tailcheck import access, block
from tailcheck import catalog as catalog_module
from tailcheck.catalog import SUPPLIES

CASES     = Path(__file__).parent / "cases" / "access"
ROW_CELLS = list(catalog_module.load())
TECH_LEF  = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


# ------------------------------------------------------------------------------
# Row cells, from the block run of make block
# ------------------------------------------------------------------------------
BLOCK_RUN = block.OUT / block.DESIGN


@pytest.fixture(scope="module")
def block_run():
    """The routed block's DEF and place and route log."""
    faults = block.files_faults(BLOCK_RUN)
    assert not faults, "; ".join(faults)
    log = BLOCK_RUN / block.ROUTE_LOG
    assert log.is_file(), f"no log {log}: run make block"
    return block.read_def(BLOCK_RUN / f"{block.DESIGN}.def"), log.read_text()


def signal_pins(catalog, cell):
    return [pin for pin in catalog.entry(cell).ports if pin not in SUPPLIES]


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_router_access(cell, block_run, catalog):
    routed, log = block_run
    assert access.block_faults(routed, log, cell, signal_pins(catalog, cell)) == []


def changed(block_run, **edits):
    """The block run with its log or DEF changed: log lines added, instances turned or unwired."""
    routed, log = block_run
    routed = copy.deepcopy(routed)
    for name, orient in edits.get("orients", {}).items():
        routed.orients[name] = orient
    for instance, pin in edits.get("open", ()):
        for found in routed.connections.values():
            if (instance, pin) in found:
                found.remove((instance, pin))
    return routed, log.replace("place_route: step done", "\n".join(edits.get("lines", [])) + "\nplace_route: step done")


def orient_of(routed, cell, orient):
    return [name for name, master in sorted(routed.components.items())
            if master == cell and block.DEF_ORIENTS[routed.orients[name]] == orient]


@pytest.mark.parametrize("orient", ["R0", "MX", "MY", "R180"])
def test_missing_orientation_fails(block_run, catalog, orient):
    routed, _ = block_run
    turned = {name: {"R0": "FN", "MY": "N", "MX": "S", "R180": "FS"}[orient]
              for name in orient_of(routed, "cml_buf_1", orient)}
    found = access.block_faults(*changed(block_run, orients=turned), "cml_buf_1", signal_pins(catalog, "cml_buf_1"))
    assert found == [f"cml_buf_1 is not placed in {orient}"]


def test_no_access_point_in_block_fails(block_run, catalog):
    routed, _ = block_run
    name  = orient_of(routed, "cml_dlat_1", "MY")[0]
    lines = [f"[WARNING DRT-0073] No access point for {name}/CK_N.",
             "place_route: violations 0 unrouted 0 no_access 1 errors 0"]
    found = access.block_faults(*changed(block_run, lines=lines), "cml_dlat_1", signal_pins(catalog, "cml_dlat_1"))
    assert f"no access point for CK_N ({name})" in found
    assert "the block is not clean: violations 0 unrouted 0 no_access 1 errors 0" in found


def test_pin_routed_nowhere_fails(block_run, catalog):
    routed, _ = block_run
    opened = [(name, "A_N") for name in orient_of(routed, "cml_buf_1", "R180")]
    found  = access.block_faults(*changed(block_run, open=opened), "cml_buf_1", signal_pins(catalog, "cml_buf_1"))
    assert found == ["pin A_N is routed on no instance placed R180"]


@pytest.mark.parametrize("lines, expected", [
    (["[WARNING DRT-0073] access point lost"], "unparsed line"),
    (["place_route: violations many unrouted 0 no_access 0 errors 0"], "unparsed line"),
    (["[WARNING DRT-0073] No access point for u_none/A."], "an instance the DEF lacks"),
])
def test_bad_block_log_fails(block_run, catalog, lines, expected):
    found = access.block_faults(*changed(block_run, lines=lines), "cml_buf_1", signal_pins(catalog, "cml_buf_1"))
    assert any(expected in fault for fault in found), found


@pytest.mark.parametrize("cut, expected", [("place_route: violations", "no violation count"),
                                           ("place_route: step done", "no end line")])
def test_cut_block_log_fails(block_run, catalog, cut, expected):
    routed, log = block_run
    text  = "\n".join(line for line in log.splitlines() if not line.startswith(cut))
    assert expected in access.block_faults(routed, text, "cml_tap", [])


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
def kit_pitch(layer):
    """PITCH and OFFSET of one layer of the kit's technology LEF, in nm."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    text  = (Path(os.environ["PDK_ROOT"]) / TECH_LEF).read_text()
    block = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}$", text, re.M | re.S).group(1)
    pitch  = float(re.search(r"^\s*PITCH\s+(\S+) ;", block, re.M).group(1))
    offset = float(re.search(r"^\s*OFFSET\s+(\S+) ;", block, re.M).group(1))
    return round(pitch * 1000), round(offset * 1000)


def test_tracks(tmp_path, rules):
    outcome = access.run("cml_tap", runs=tmp_path)
    assert not outcome.faults, outcome.line()
    text   = (outcome.run_dir / "access.def").read_text()
    tracks = {(layer, axis): (int(start), int(step))
              for axis, start, step, layer in re.findall(r"^TRACKS ([XY]) (\d+) DO \d+ STEP (\d+) LAYER (\S+) ;",
                                                         text, re.M)}
    rows   = [(int(x), int(y)) for x, y in re.findall(r"^ROW \S+ CoreSite (\d+) (\d+) ", text, re.M)]
    assert len(rows) == 2
    row_x, row_y = rows[0]
    site, pitch  = rules.nm("site_width"), rules.nm("track_pitch")

    # lower metals on the site grid and the row grid
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        start, step = tracks[(layer, "X")]
        assert step == site and (start - row_x) % site == 0, layer
        start, step = tracks[(layer, "Y")]
        assert step == pitch and (start - row_y) % pitch == 0, layer

    # bias tracks on Metal3 tracks in plain and flipped rows
    start = tracks[("Metal3", "Y")][0]
    for _, y in rows:
        for bias in rules.nm("bias_tracks"):
            assert (y + bias - start) % pitch == 0
            assert (y + rules.nm("height") - bias - start) % pitch == 0

    # top metals as the technology LEF gives them
    for layer in ("TopMetal1", "TopMetal2"):
        for axis in ("X", "Y"):
            assert tracks[(layer, axis)] == (kit_pitch(layer)[1], kit_pitch(layer)[0]), layer


# ------------------------------------------------------------------------------
# Cannot run
# ------------------------------------------------------------------------------
def test_missing_lef(tmp_path, capsys):
    outcome = access.run("cml_buf_1", lefs=tmp_path / "empty", runs=tmp_path)
    assert outcome.faults and outcome.faults[0].startswith("no LEF"), outcome.line()
    assert access.main(["--lefs", str(tmp_path / "empty"), "--runs", str(tmp_path), "cml_buf_1"]) == 1
    assert "failed: no LEF" in capsys.readouterr().out


def test_openroad_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    outcome = access.run("cml_tap", runs=tmp_path)
    assert outcome.faults == ("openroad is not on PATH",), outcome.line()


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    outcome = access.run("cml_tap", runs=tmp_path)
    assert outcome.faults == ("PDK_ROOT is not set",), outcome.line()


def test_nonzero_exit(tmp_path):
    outcome = access.run("cml_buf_1", lefs=CASES, runs=tmp_path)
    assert outcome.faults[0].startswith("openroad exit 1"), outcome.line()
    assert any("defines no macro cml_buf_1" in fault for fault in outcome.faults), outcome.line()


def test_unknown_pin(tmp_path):
    outcome = access.run("cml_tap", runs=tmp_path, pins=("A",))
    assert any("cml_tap has no signal pin A" in fault for fault in outcome.faults), outcome.line()


@pytest.mark.parametrize("name", ["none.log", "folder"])
def test_unreadable_log(tmp_path, name):
    (tmp_path / "folder").mkdir()
    faults = access.read(tmp_path / name, "cml_buf_1").faults()
    assert faults and faults[0].startswith("cannot read log"), faults


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------
PINS   = "access: cml_buf_1 pins A A_N Y Y_N IREF"
FIRST  = "[INFO DRT-0199]   Number of violations = 12."
LAST   = "[INFO DRT-0199]   Number of violations = 0."
COUNTS = "access: cml_buf_1 violations 0 unrouted 0"
DONE   = "access: cml_buf_1 done"
CLEAN  = [PINS, FIRST, LAST, COUNTS, DONE]


def faults(lines, cell="cml_buf_1"):
    return access.parse("\n".join(lines) + "\n", cell).faults()


def test_clean_log_passes():
    assert faults(CLEAN) == []


def test_clean_cell_without_pins_passes():
    assert faults(["access: cml_tap pins ", "access: cml_tap violations 0 unrouted 0", "access: cml_tap done"],
                  "cml_tap") == []


@pytest.mark.parametrize("line", [
    "[ERROR DRT-0073] No access point for u_MY/A (cml_buf_1).",
    "[WARNING DRT-0073] No access point for u_R180/A_N.",
])
def test_no_access_point_fails(line):
    found = faults(CLEAN[:1] + [line] + CLEAN[1:])
    assert any(f.startswith("no access point for A") for f in found), found


def test_no_access_orientations_named():
    lines = [f"[ERROR DRT-0073] No access point for u_{o}/CK (cml_dlat_1)." for o in ("R180", "R0")]
    log   = access.parse("\n".join(lines), "cml_dlat_1")
    assert log.no_access == (("R180", "CK"), ("R0", "CK"))
    assert "no access point for CK (R0 R180)" in log.faults()


def test_unparsed_drt_0073_fails():
    found = faults(CLEAN + ["[ERROR DRT-0073] access point lost"])
    assert any(f.startswith("unparsed line") for f in found), found


@pytest.mark.parametrize("counts, expected", [
    ("access: cml_buf_1 violations 1 unrouted 0", "1 routing violations"),
    ("access: cml_buf_1 violations 0 unrouted 1", "1 unrouted nets"),
])
def test_count_past_zero_fails(counts, expected):
    assert expected in faults([PINS, FIRST, LAST, counts, DONE])


def test_last_iteration_decides():
    assert faults([PINS, FIRST, LAST, COUNTS, DONE]) == []
    assert "12 violations after the last routing iteration" in faults([PINS, LAST, FIRST, COUNTS, DONE])


@pytest.mark.parametrize("lines, expected", [
    ([], "empty log"),
    (["\x00\x17 \ufffd\ufffd"], "no end line"),
    ([PINS, FIRST, LAST, "access: cml_buf_1 violations many unrouted 0", DONE], "unparsed line"),
    ([PINS, FIRST, "[INFO DRT-0199]   Number of violations = some.", LAST, COUNTS, DONE], "unparsed line"),
    ([PINS, FIRST, LAST, COUNTS], "no end line"),
    ([FIRST, LAST, COUNTS, DONE], "no pin list"),
    ([PINS, FIRST, LAST, DONE], "no violation count"),
    ([PINS, COUNTS, DONE], "no detailed routing iteration"),
    ([PINS, FIRST, LAST, COUNTS, "access: cml_dlat_1 done"], "line of another cell"),
    (CLEAN[:1] + ["access: error: no LEF /tmp/cml_buf_1.lef"] + CLEAN[1:], "no LEF"),
    (CLEAN[:2] + ["[ERROR GRT-0118] Routing congestion too high."] + CLEAN[2:], "[ERROR GRT-0118]"),
    (CLEAN[:2] + ["Error: access.tcl, 165 DRT-0073"] + CLEAN[2:], "Error: access.tcl"),
])
def test_bad_log_fails(lines, expected):
    found = faults(lines)
    assert any(expected in f for f in found), found


# ------------------------------------------------------------------------------
# Crowded pins
# ------------------------------------------------------------------------------
def test_crowded_buffer_fails(tmp_path):
    """The cml_buf_1 abstract of commit 1b4f7e9; OpenROAD stops at the first pin it cannot reach."""
    outcome = access.run("cml_buf_1", lefs=CASES / "crowded", runs=tmp_path)
    assert "no access point for A (MX MY R0 R180)" in outcome.faults, outcome.line()
