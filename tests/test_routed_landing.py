# ==============================================================================
# test_routed_landing.py : routed LVS with a cut beside a landing
# ==============================================================================
import shutil
import subprocess
import sys

import pytest

from test_twins import project_copy

from tailcheck import ROOT

CASES   = ROOT / "tests" / "cases" / "block"
BESIDE  = CASES / "q_cut_beside_q_n.patch"      # Q cut 0.22 um from a Q_N landing
DRAWN   = CASES / "via1_obs_drawn.patch"        # deliberate test bug: cuts in OBS as drawn
DIVIDER = "tests/cases/block/divider.v"         # in the copy
CELLS   = ["cml_buf_1", "cml_dlat_1", "cml_ibias_4", "cml_tap"]
LIMIT   = 600                                   # s, a step that hangs fails


def step(copy, *command):
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=LIMIT)
    return done.returncode, done.stdout + done.stderr


def routed(tmp_path, patches):
    """The divider routed on the patched cells' LEF; the landing report and the sign-off's routed output."""
    copy = project_copy(tmp_path / "copy")
    for patch in patches:
        code, out = step(copy, "patch", "-p1", "-s", "-i", str(patch))
        assert code == 0, out
    python = sys.executable
    for command in ([python, "-m", "tailcheck.cli", "draw", "--out", "build/gds", *CELLS],
                    [python, "-m", "tailcheck.cli", "lef", "--out", "build/lef",
                     *(f"build/gds/{cell}.gds" for cell in CELLS)]):
        code, out = step(copy, *command)
        assert code == 0, out
    for cell in CELLS:
        shutil.copy(copy / "build" / "lef" / f"{cell}.lef", copy / "lef" / f"{cell}.lef")
    _, landing = step(copy, python, "-m", "tailcheck.views.landing", "lef/cml_dlat_1.lef")

    # the divider case through the block script, and the sign-off's routed check on it
    for command in ("route", "merge", "check"):
        code, out = step(copy, python, "-m", "tailcheck.block", command, "--netlist", str(DIVIDER), "--design",
                         "divider", "--threads", "1")
        assert code == 0, out[-2000:]
    config = copy / "signoff" / "tailcheck.toml"
    config.write_text(config.read_text().replace("build/block/cml_block/cml_block.", "build/block/divider/divider."))
    code, signed = step(copy, "signoff", "run", "signoff/tailcheck.toml", "--only", "routed", "-v")
    return landing, code, signed


# the LEF keeps the router off the landing, and the routed LVS passes
def test_cut_beside_landing_routes_clean(tmp_path):
    landing, code, signed = routed(tmp_path, [BESIDE])
    assert "landing: cml_dlat_1 ok" in landing
    assert "Q_N      2  ok" in landing
    assert code == 0, signed
    assert "pass lvs:" in signed


# with the cuts as drawn the router lands beside the cell's cut, Magic fuses the two,
# and the routed LVS finds Q and Q_N shorted; the landing check fails the LEF
def test_cuts_as_drawn_short_the_pair(tmp_path):
    landing, code, signed = routed(tmp_path, [BESIDE, DRAWN])
    assert "open at x = 47.52" in landing
    assert "landing: cml_dlat_1 fails: Q_N open" in landing
    assert code != 0
    assert "fail lvs: the ports q and q_n are shorted" in signed


@pytest.mark.parametrize("patch", [BESIDE, DRAWN], ids=lambda p: p.stem)
def test_patch_says_so(patch):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug:" if patch == DRAWN else "Test case, not a product change:")
