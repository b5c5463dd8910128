# ==============================================================================
# test_access.py : router access to the pins of each row cell
# ==============================================================================
import os
import re
from pathlib import Path

import pytest

from tailcheck import access
from tailcheck import catalog as catalog_module
from tailcheck.catalog import SUPPLIES

CASES     = Path(__file__).parent / "cases" / "access"
ROW_CELLS = list(catalog_module.load())
TECH_LEF  = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


# ------------------------------------------------------------------------------
# Row cells
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ROW_CELLS)
def test_router_access(cell, tmp_path, catalog):
    outcome = access.run(cell, runs=tmp_path)
    assert not outcome.faults, outcome.line()
    assert set(outcome.pins) == set(catalog.entry(cell).ports) - set(SUPPLIES), outcome.line()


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
