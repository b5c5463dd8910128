# ==============================================================================
# test_kitdrc.py : the kit's run_drc.py passes every twin and fault
# ==============================================================================
import os
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from tailcheck.qa.bench import drc_command, violations
from test_twins import CELL_TWINS, FAULTS, on_block, project_copy

CELL    = "cml_buf_1"
JOBS    = 2                     # two patches at a time, one core each
TIMEOUT = 900                   # hang guard only
PATCHES = [("twin", p) for p in CELL_TWINS] + [("fault", p) for p in FAULTS if not on_block(p)]


@dataclass(frozen=True)
class Run:
    problem: str                # why no DRC run was made, or empty
    code:    int | None         # exit of run_drc.py, None after the hang guard
    report:  Path
    log:     Path


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def kit_drc(gds, run_dir, log):
    """Exit of run_drc.py on one layout; its own process group, as it starts klayout through a shell."""
    with open(log, "w") as out:
        process = subprocess.Popen(drc_command(gds, run_dir, CELL), stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            return process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def patched(patch, folder):
    """Patch a project copy, draw the cell and run the kit's DRC on it."""
    copy   = project_copy(folder / "copy")
    report = folder / "drc" / f"{CELL}_{CELL}_full.lyrdb"
    log    = folder / "drc.log"
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    if applied.returncode:
        return Run(f"{patch.name} does not apply: {applied.stdout}{applied.stderr}", None, report, log)
    drawn = subprocess.run([sys.executable, "-m", "tailcheck.cli", "draw", "--out", "build/gds", CELL], cwd=copy,
                           capture_output=True, text=True, timeout=300)
    if drawn.returncode:
        return Run(f"{patch.name}: draw exit {drawn.returncode}: {drawn.stderr}", None, report, log)
    code = kit_drc(copy / "build" / "gds" / f"{CELL}.gds", folder / "drc", log)
    return Run("", code, report, log)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for variable in ("PDK_ROOT", "PYTHON_EXE"):
        assert os.environ.get(variable), f"{variable} is not set"
    root = tmp_path_factory.mktemp("kitdrc")
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {(kind, p.stem): pool.submit(patched, p, root / f"{kind}_{p.stem}") for kind, p in PATCHES}
    return {key: future.result() for key, future in futures.items()}


# ------------------------------------------------------------------------------
# Every twin and fault
# ------------------------------------------------------------------------------
def test_every_patch_is_checked():
    assert len(PATCHES) == 2 * len(CELL_TWINS) and CELL_TWINS


@pytest.mark.parametrize("kind, patch", PATCHES, ids=[f"{kind}-{p.stem}" for kind, p in PATCHES])
def test_kit_drc_passes(runs, kind, patch):
    run = runs[(kind, patch.stem)]
    assert not run.problem, run.problem
    assert run.code is not None, f"{kind} {patch.stem}: run_drc.py did not end, see {run.log}"
    found = violations(run.report)
    assert found == [], f"{kind} {patch.stem}: kit DRC violations {found}, see {run.report}"
    assert run.code == 0, f"{kind} {patch.stem}: run_drc.py exit {run.code}, see {run.log}"
