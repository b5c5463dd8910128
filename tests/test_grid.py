# ==============================================================================
# test_grid.py : strap plan of the supply grid over core widths
# ==============================================================================
import math
import os
import re
import subprocess

import pytest

from tailcheck import ROOT

PLAN      = ROOT / "block" / "grid_plan.tcl"
DBU       = 1000                # per um, so one unit is one nm
SITE      = 480                 # CoreSite width
STEP      = 5                   # manufacturing grid
HALF      = 1550                # half a strap
SHIFT     = 5100                # VDD centre to VSS centre
PAIR      = 8200                # VDD edge to VSS edge of one pair
MAX_PITCH = 14000
MAX_END   = 7000
ROOM      = 10200               # least pitch of one stripe, pdngen's check
APART     = 11485               # least pitch between pairs of two stripes
SWEEP     = [sites * SITE for sites in range(math.ceil(50000 / SITE), 2400000 // SITE + 1)]

# one plan a case line: the arguments of grid::plan as a Tcl list
DRIVER = r"""
source $env(GRID_PLAN)
set cases [open $env(GRID_CASES)]
set index 0
while {[gets $cases line] >= 0} {
    if {[catch {grid::plan {*}$line} plan]} {
        puts "case $index error [string map {"\n" " "} $plan]"
    } else {
        set stripes [lmap stripe [dict get $plan stripes] {join $stripe /}]
        puts "case $index vdd [join [dict get $plan vdd]] vss [join [dict get $plan vss]] stripes [join $stripes]"
    }
    incr index
}
close $cases
puts "cases $index"
"""

NUMBERS = r"\d+(?: \d+)*"
PLANNED = re.compile(rf"^case (\d+) vdd ({NUMBERS}) vss ({NUMBERS}) stripes (\d+/\d+/\d+(?: \d+/\d+/\d+)*)$")
FAILED  = re.compile(r"^case (\d+) error (.+)$")
COUNTED = re.compile(r"^cases (\d+)$")


# ------------------------------------------------------------------------------
# Plan runs
# ------------------------------------------------------------------------------
def read_plans(text, cases):
    """Plan or error message of each case from the driver's output; the test fails on anything else."""
    results, count = {}, None
    for line in text.splitlines():
        planned, failed, counted = PLANNED.match(line), FAILED.match(line), COUNTED.match(line)
        if planned:
            index  = int(planned.group(1))
            result = {"vdd": [int(x) for x in planned.group(2).split()],
                      "vss": [int(x) for x in planned.group(3).split()],
                      "stripes": [tuple(int(x) for x in stripe.split("/")) for stripe in planned.group(4).split()]}
        elif failed:
            index, result = int(failed.group(1)), failed.group(2)
        elif counted and count is None:
            count = int(counted.group(1))
            continue
        else:
            pytest.fail(f"unparsed line of the plan run: '{line}'", pytrace=False)
        if index >= len(cases) or cases[index] in results:
            pytest.fail(f"plan run gave case {index} twice or beyond the {len(cases)} cases", pytrace=False)
        results[cases[index]] = result
    if count != len(cases):
        pytest.fail(f"plan run read {count} cases of {len(cases)}", pytrace=False)
    missing = [case for case in cases if case not in results]
    if missing:
        pytest.fail(f"plan run gave no result for {len(missing)} cases, first '{missing[0]}'", pytrace=False)
    return results


def run_plans(cases, folder, plan_file=PLAN):
    """Every case in one openroad run, one thread."""
    driver = folder / "plans.tcl"
    listed = folder / "cases.txt"
    driver.write_text(DRIVER)
    listed.write_text("".join(f"{case}\n" for case in cases))
    env     = dict(os.environ, GRID_PLAN=str(plan_file), GRID_CASES=str(listed))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(driver)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, env=env)
    except FileNotFoundError:
        pytest.fail("openroad is not on PATH, so the grid plan cannot run", pytrace=False)
    if run.returncode != 0:
        pytest.fail(f"plan run exit {run.returncode}: {(run.stdout + run.stderr).strip()[-400:]}", pytrace=False)
    return read_plans(run.stdout, cases)


def width_case(width):
    return f"{width} {DBU}"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# four and a hundred pitches of 14 um, then 5 nm more
BOUNDARY  = [PAIR + 4 * MAX_PITCH, PAIR + 4 * MAX_PITCH + STEP, PAIR + 100 * MAX_PITCH,
             PAIR + 100 * MAX_PITCH + STEP]
NEXT_SITE = [63840, 64320]                  # 133 and 134 sites
NARROW    = [7680, 8200, 18240, 18400]      # 16 sites, one pair, 38 sites, two pairs at pdngen's least pitch
GARBLED   = {
    "abc 1000":   "grid: core width 'abc' is not a whole number of database units",
    "{} 1000":    "grid: core width '' is not a whole number of database units",
    "64.32 1000": "grid: core width '64.32' is not a whole number of database units",
    "-480 1000":  "grid: core width -480 is not a positive multiple of the 0.005 um grid",
    "64321 1000": "grid: core width 64321 is not a positive multiple of the 0.005 um grid",
    "64320 x":    "grid: 'x' is not a positive whole number of database units per micron",
    "64320":      'wrong # args: should be "grid::plan core_width dbu"',
    "":           'wrong # args: should be "grid::plan core_width dbu"',
}
CASES = [width_case(width) for width in SWEEP + BOUNDARY + NEXT_SITE + NARROW] + list(GARBLED)


@pytest.fixture(scope="module")
def plans(tmp_path_factory):
    return run_plans(list(dict.fromkeys(CASES)), tmp_path_factory.mktemp("grid"))


def plan(plans, width):
    result = plans[width_case(width)]
    assert isinstance(result, dict), f"core {width} nm: {result}"
    return result


def gaps(centres):
    return [later - earlier for earlier, later in zip(centres, centres[1:])]


def plan_faults(width, result):
    """Every rule one plan breaks."""
    vdd, vss, faults = result["vdd"], result["vss"], []
    if len(vdd) < 2 or len(vss) != len(vdd):
        return [f"{len(vdd)} VDD and {len(vss)} VSS straps"]
    if vss != [x + SHIFT for x in vdd]:
        faults.append("VSS straps not 5.1 um right of VDD")
    if vdd[0] != HALF or vss[-1] != width - HALF:
        faults.append(f"first VDD at {vdd[0]}, last VSS at {vss[-1]}")
    if any(x % STEP for x in vdd + vss):
        faults.append("strap off the 5 nm grid")
    if vdd[0] - HALF < 0 or vss[-1] + HALF > width:
        faults.append("strap outside the core")
    for net, centres in (("VDD", vdd), ("VSS", vss)):
        if max(centres[0], width - centres[-1]) > MAX_END:
            faults.append(f"{net} row end {max(centres[0], width - centres[-1])} from a strap")
        if max(gaps(centres)) > MAX_PITCH:
            faults.append(f"{net} straps {max(gaps(centres))} apart")
    if len(vdd) - 1 != max(1, math.ceil((width - PAIR) / MAX_PITCH)):
        faults.append(f"{len(vdd)} pairs, not the fewest")
    return faults


def stripe_faults(width, result):
    """Rules of pdngen the stripes of one plan break, and positions they do not give."""
    stripes, faults = result["stripes"], []
    made = [offset + index * pitch for offset, pitch, count in stripes for index in range(count)]
    if made != result["vdd"]:
        faults.append("stripes do not give the planned VDD straps")
    if any(pitch < ROOM for _, pitch, _ in stripes):
        faults.append("stripe pitch below pdngen's least")
    if any(offset + PAIR > width for offset, _, _ in stripes) or stripes[-1][2] < 2:
        faults.append("stripe past the right core edge")
    for (offset, pitch, count), (later, _, _) in zip(stripes, stripes[1:]):
        if later - (offset + (count - 1) * pitch) < APART:
            faults.append(f"stripes meet at {later}, closer than pdngen keeps both")
    return faults


# ------------------------------------------------------------------------------
# Sweep of core widths
# ------------------------------------------------------------------------------
def test_sweep_limits(plans):
    faults = [f"core {width} nm: {fault}" for width in SWEEP for fault in plan_faults(width, plan(plans, width))]
    assert faults == [], f"{len(faults)} faults, first {faults[:5]}"


def test_sweep_stripes(plans):
    faults = [f"core {width} nm: {fault}" for width in SWEEP for fault in stripe_faults(width, plan(plans, width))]
    assert faults == [], f"{len(faults)} faults, first {faults[:5]}"


def test_sweep_even(plans):
    # cores of five gaps or fewer may take one wider first gap
    faults = []
    for width in SWEEP:
        widths = gaps(plan(plans, width)["vdd"])
        rest   = widths if len(widths) > 5 else widths[1:] or widths
        spread = max(rest) - min(rest)
        if spread > STEP:
            faults.append(f"core {width} nm: gaps {min(widths)} to {max(widths)}")
    assert faults == [], f"{len(faults)} faults, first {faults[:5]}"



# ------------------------------------------------------------------------------
# One more strap
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("width, pairs", [(BOUNDARY[0], 5), (BOUNDARY[1], 6), (BOUNDARY[2], 101), (BOUNDARY[3], 102),
                                          (NEXT_SITE[0], 5), (NEXT_SITE[1], 6)])
def test_pitch_over_limit_takes_one_more_pair(plans, width, pairs):
    result = plan(plans, width)
    assert len(result["vdd"]) == pairs
    assert plan_faults(width, result) == [] and stripe_faults(width, result) == []


@pytest.mark.parametrize("width", [BOUNDARY[0], BOUNDARY[2]])
def test_pitch_at_limit(plans, width):
    assert set(gaps(plan(plans, width)["vdd"])) == {MAX_PITCH}



# ------------------------------------------------------------------------------
# Narrow cores
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("width, expected", [
    (7680, "grid: a core 7.680 um wide holds no strap pair, which is 8.200 um wide"),
    (8200, "grid: a core 8.200 um wide needs strap pairs 0.000 um apart, closer than the 10.200 um pdngen allows"),
    (18240, "grid: a core 18.240 um wide needs strap pairs 10.040 um apart, closer than the 10.200 um pdngen allows"),
])
def test_narrow_core_fails(plans, width, expected):
    assert plans[width_case(width)] == expected


def test_narrowest_core_passes(plans):
    result = plan(plans, 18400)
    assert result["vdd"] == [HALF, HALF + ROOM] and result["stripes"] == [(HALF, ROOM, 2)]
    assert plan_faults(18400, result) == [] and stripe_faults(18400, result) == []


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_width_fails(plans, case):
    assert plans[case] == GARBLED[case]


# ------------------------------------------------------------------------------
# Cannot run
# ------------------------------------------------------------------------------
def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="openroad is not on PATH"):
        run_plans([width_case(SWEEP[0])], tmp_path)


def test_missing_plan_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="plan run exit 1"):
        run_plans([width_case(SWEEP[0])], tmp_path, tmp_path / "none.tcl")


@pytest.mark.parametrize("text, expected", [
    ("case 0 vdd 1550 vss 6650 stripes 1550/10200/2\nnoise\ncases 1\n", "unparsed line of the plan run: 'noise'"),
    ("case 0 vdd 1550 x vss 6650 stripes 1550/10200/2\ncases 1\n", "unparsed line"),
    ("case 0 error boom\ncases 1\n", "read 1 cases of 2"),
    ("case 0 error boom\ncases 2\n", "no result for 1 cases, first '18400 1000'"),
    ("case 0 error boom\ncase 0 error boom\ncases 2\n", "gave case 0 twice"),
    ("case 0 error boom\ncase 2 error boom\ncases 2\n", "gave case 2 twice or beyond"),
    ("", "read None cases of 2"),
])
def test_broken_output_fails(text, expected):
    with pytest.raises(pytest.fail.Exception, match=re.escape(expected)):
        read_plans(text, [width_case(SWEEP[0]), width_case(18400)])
