# ==============================================================================
# test_twins.py : clean twins of the faults pass the QA deck
# ==============================================================================
import shutil
import subprocess
import sys

import pytest

from tailcheck import ROOT

TWINS  = sorted((ROOT / "tests" / "cases" / "twins").glob("*.patch"))
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
BLOCK  = "block/cml_block.v"


def on_block(patch):
    """A patch of the block netlist, not of a cell."""
    return f"+++ b/{BLOCK}" in patch.read_text()


CELL_TWINS  = [p for p in TWINS if not on_block(p)]
BLOCK_TWINS = [p for p in TWINS if on_block(p)]


def project_copy(path):
    """The tracked files of the project, as CI checks them out."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        if name and (ROOT / name).is_file():
            target = path / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)
    return path


def run(copy, *args):
    return subprocess.run([sys.executable, "-m", "tailcheck.cli", *args], cwd=copy, capture_output=True,
                          text=True, timeout=300)


def test_every_fault_has_a_twin():
    assert [p.name for p in TWINS] == [p.name for p in FAULTS]
    assert len(FAULTS) == 4 and len(BLOCK_TWINS) == 1
    assert [on_block(p) for p in TWINS] == [on_block(p) for p in FAULTS]


def patched(tmp_path, patch):
    copy = project_copy(tmp_path / "copy")
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


@pytest.mark.parametrize("twin", CELL_TWINS, ids=lambda p: p.stem)
def test_twin_passes(tmp_path, twin):
    copy  = patched(tmp_path, twin)
    drawn = run(copy, "draw", "--out", "build/gds", "cml_buf_1")
    assert drawn.returncode == 0, drawn.stderr
    checked = run(copy, "qa", "--run_dir", "build/qa", "--cell", "cml_buf_1", "build/gds/cml_buf_1.gds")
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert "0 finding(s)" in checked.stdout


@pytest.mark.parametrize("twin", BLOCK_TWINS, ids=lambda p: p.stem)
def test_block_twin_passes(tmp_path, twin):
    copy    = patched(tmp_path, twin)
    checked = run(copy, "qa", "--run_dir", "build/qa", "--netlist", BLOCK)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert "0 finding(s)" in checked.stdout


@pytest.mark.parametrize("fault", FAULTS, ids=lambda p: p.stem)
def test_fault_patch_says_so(fault):
    first = fault.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug:")
