# ==============================================================================
# test_block_script.py : any netlist through the block script
# ==============================================================================
import os
import shutil
import subprocess
import sys

import pytest

from tailcheck import ROOT, block

CASES   = ROOT / "tests" / "cases" / "block"
DIVIDER = CASES / "divider.v"
LIMIT   = 600                   # s, a run that hangs fails


def netlist(tmp_path, old=None, new=None, table=True, name="divider"):
    """The divider case edited once, with its bias table unless table is False or text."""
    text = DIVIDER.read_text()
    if old is not None:
        assert old in text, f"pattern not in divider.v: {old}"
        text = text.replace(old, new, 1)
    path = tmp_path / f"{name}.v"
    path.write_text(text)
    if table is True:
        shutil.copy(CASES / "divider.bias.toml", tmp_path / f"{name}.bias.toml")
    elif table:
        (tmp_path / f"{name}.bias.toml").write_text(table)
    return path


def cli(*args):
    done = subprocess.run([sys.executable, "-m", "tailcheck.block", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=LIMIT)
    return done.returncode, done.stdout + done.stderr


# ------------------------------------------------------------------------------
# A second netlist, routed
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    out = tmp_path_factory.mktemp("divider")
    code, said = cli("route", "--netlist", str(DIVIDER), "--design", "divider", "--out", str(out), "--threads", "1")
    assert code == 0, said
    return out, said


def test_divider_routes_clean(divider):
    out, said = divider
    assert "place_route: violations 0 unrouted 0 no_access 0 errors 0" in said
    faults, lines = block.check(out, "divider", DIVIDER)
    assert faults == []
    assert "block: instances cml_dlat_1 2" in lines and "block: instances cml_buf_1 2" in lines


def test_divider_merges(divider):
    out, _ = divider
    block.merge(out, "divider")
    assert (out / "divider.gds").stat().st_size > 0


def test_divider_orientations(divider):
    out, said = divider
    found   = block.read_def(out / "divider.def")
    latches = {block.DEF_ORIENTS[found.orients[name]] for name in ("u_master", "u_slave")}
    assert found.design == "divider"
    assert len(latches) == 2
    assert f"place_route: orientations cml_dlat_1 {' '.join(sorted(latches))}" in said


# ------------------------------------------------------------------------------
# Netlists that stop before OpenROAD starts
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, table, expected", [
    (None, None, True, None),
    ("cml_buf_1 u_buf1", "cml_buf_9 u_buf1", True, "u_buf1 is of cell cml_buf_9, which is neither catalogued"),
    ("cml_buf_1 u_buf1", "sg13g2_nokit_1 u_buf1", True,
     "u_buf1 is of sg13g2_nokit_1, which neither the library nor the kit's sg13g2_stdcell LEF defines"),
    (None, None, False, "divider.bias.toml: file not found"),
    (None, None, "[ports\nIREF = sink\n", "not valid TOML"),
    (None, None, '[ports]\nIREF = "drain"\n', "'IREF' is 'drain', not sink or source"),
    (".IREF(bias_buf1), ", "", True, "bias input u_buf1.IREF is unconnected, so it has no supply"),
    (".IREF(bias_slave)", ".IREF()", True, "bias input u_slave.IREF is unconnected, so it has no supply"),
    ("module divider ", "module other ", True, "holds module other, not the design divider"),
    ("cml_buf_1 u_buf1 (", "cml_buf_1 u_buf1 (.B(Y), ", True, "joins B, not port(s) of the cell"),
    (".Y(mid), .Y_N(mid_n)", ".Y(y), .Y_N(mid_n)", True, "nets Y and y differ only in case"),
    ("cml_buf_1 u_buf1", "cml_buf_1 U_BUF0", True, "instances U_BUF0 and u_buf0 differ only in case"),
])
def test_validate(tmp_path, old, new, table, expected):
    path = netlist(tmp_path, old, new, table)
    if expected is None:
        assert len(block.validate(path, "divider").instances) == 5
        return
    with pytest.raises(block.BlockError, match=expected.replace("(", r"\(").replace(")", r"\)")):
        block.validate(path, "divider")


def test_missing_netlist_stops(tmp_path):
    with pytest.raises(block.BlockError, match="no netlist"):
        block.validate(tmp_path / "none.v", "none")


def test_bad_netlist_starts_no_run(tmp_path):
    path = netlist(tmp_path, ".IREF(bias_buf1), ", "")
    out  = tmp_path / "out"
    code, said = cli("route", "--netlist", str(path), "--design", "divider", "--out", str(out))
    assert code == 1
    assert "block: error:" in said and "u_buf1.IREF is unconnected" in said
    assert not out.exists()


def test_project_netlists_valid():
    for path in (block.NETLIST, ROOT / "block" / "cml_scale32.v"):
        assert block.validate(path, path.stem).instances


# ------------------------------------------------------------------------------
# Settings of the script
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, value", [("BLOCK_ROWS", "four"), ("BLOCK_ROWS", "0"), ("BLOCK_THREADS", "-1"),
                                         ("BLOCK_DESIGN", "a b")])
def test_bad_setting_fails(tmp_path, name, value):
    env  = dict(os.environ, BLOCK_OUT=str(tmp_path / "out"), **{name: value})
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(block.SCRIPT)], env=env,
                          capture_output=True, text=True, timeout=LIMIT, stdin=subprocess.DEVNULL)
    assert done.returncode == 1
    assert "place_route: error:" in done.stdout
    assert not (tmp_path / "out").exists()
