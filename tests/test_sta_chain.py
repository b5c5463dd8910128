# ==============================================================================
# test_sta_chain.py : OpenSTA on ten cml_buf_1 in a row
# ==============================================================================
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from tailcheck import ROOT
from tailcheck.char import arcs, hand, runner
from tailcheck.views import liberty

LIBS    = ROOT / "lib"
CASES   = ROOT / "tests" / "cases" / "char"
BENCH   = ROOT / "benches" / "chain_power.sp"
STAGES  = 10                            # timed; an eleventh buffer is their load
SLEW    = 30e-12                        # s, the input edge
GROWTH  = 2.0                           # last stage's slew against the first's
P_TOL   = 0.35
TIMEOUT = 300
STAGE   = re.compile(r"^\s*([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+x(\d+)/Y \(cml_buf_1\)\s*$")
POWER   = re.compile(r"^\s*([-+0-9.e]+)\s+([-+0-9.e]+)\s+([-+0-9.e]+)\s+([-+0-9.e]+)\s+x(\d+)\s*$")


class ChainError(Exception):
    """A timing or power run of the chain that cannot be read."""


# ------------------------------------------------------------------------------
# Netlist and OpenSTA run
# ------------------------------------------------------------------------------
def netlist():
    """Structural Verilog of the chain, x1 to x10 timed, x11 their load."""
    count = STAGES + 1
    irefs = [f"IREF{k}" for k in range(1, count + 1)]
    nets  = [("A", "A_N")] + [(f"y{k}", f"yn{k}") for k in range(1, count)] + [("Y", "Y_N")]
    lines = [f"module chain (A, A_N, Y, Y_N, {', '.join(irefs)});",
             "    input A, A_N;", "    output Y, Y_N;", f"    input {', '.join(irefs)};",
             f"    wire {', '.join(f'{a}, {b}' for a, b in nets[1:-1])};"]
    for k in range(count):
        (a, a_n), (y, y_n) = nets[k], nets[k + 1]
        lines.append(f"    cml_buf_1 x{k + 1} (.A({a}), .A_N({a_n}), .Y({y}), .Y_N({y_n}), .IREF({irefs[k]}));")
    return "\n".join(lines + ["endmodule"]) + "\n"


def sta(lib, folder, bit=1e-9):
    """OpenSTA's rising and falling paths and the power of x1 to x10, toggling once a bit."""
    if shutil.which("sta") is None:
        raise ChainError("sta is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(netlist())
    cells  = " ".join(f"x{k}" for k in range(1, STAGES + 1))
    script = [f"read_liberty {lib}", "read_verilog chain.v", "link_design chain",
              f"create_clock -name clk -period {bit * 1e9:g}",
              "set_input_delay 0 -clock clk [get_ports {A A_N}]",
              f"set_input_transition {SLEW * 1e9:g} [get_ports {{A A_N}}]",
              "report_checks -unconstrained -rise_from [get_ports A] -fields {slew} -digits 5",
              "report_checks -unconstrained -fall_from [get_ports A] -fields {slew} -digits 5",
              "set_power_activity -input_ports [get_ports {A A_N}] -activity 1 -duty 0.5",
              f"report_power -instances [get_cells {{{cells}}}] -digits 8"]
    (folder / "chain.tcl").write_text("\n".join(script) + "\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "chain.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ChainError(f"sta did not finish in {TIMEOUT} s") from None
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|Warning)", result.stdout + result.stderr, re.M):
        raise ChainError(f"sta exit {result.returncode}: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def paths(text):
    """Per sense, the (slew, arrival) of x1/Y to x10/Y in s, from the two path reports."""
    found = {"^": {}, "v": {}}
    for line in text.splitlines():
        match = STAGE.match(line)
        if match and int(match.group(5)) <= STAGES:
            slew, _, time, sense, stage = match.groups()
            found[sense][int(stage)] = (float(slew) * 1e-9, float(time) * 1e-9)
    for sense, stages in found.items():
        if sorted(stages) != list(range(1, STAGES + 1)):
            raise ChainError(f"path {sense}: stages {sorted(stages)} of x1/Y to x{STAGES}/Y")
    return {sense: [stages[k] for k in range(1, STAGES + 1)] for sense, stages in found.items()}


def power(text):
    """Internal, switching and leakage power of x1 to x10 summed, in W."""
    rows = {}
    for line in text.splitlines():
        match = POWER.match(line)
        if match:
            rows[int(match.group(5))] = [float(v) for v in match.groups()[:3]]
    if sorted(rows) != list(range(1, STAGES + 1)):
        raise ChainError(f"power: instances {sorted(rows)} of x1 to x{STAGES}")
    return [sum(row[k] for row in rows.values()) for k in range(3)]


def table_range(lib):
    """Least and greatest input slew of cml_buf_1's delay template, in s."""
    group = liberty.read(lib).child("lu_table_template", "delay_3x3")
    slews = [float(v) * 1e-9 for v in group.attributes["index_1"][0].split(",")]
    return min(slews), max(slews)


def chain_faults(lib, text):
    """What is wrong with the timed chain: slews outside the table or growing, arrivals that fall."""
    low, high = table_range(lib)
    faults = []
    for sense, stages in paths(text).items():
        first, last = stages[0][0], stages[-1][0]
        if not low <= last <= high:
            faults.append(f"{sense}: last slew {last * 1e12:.4g} ps outside {low * 1e12:g} to {high * 1e12:g} ps")
        if last > GROWTH * first:
            faults.append(f"{sense}: last slew {last * 1e12:.4g} ps over {GROWTH:g} x the first, {first * 1e12:.4g} ps")
        times = [time for _, time in stages]
        if any(b <= a for a, b in zip(times, times[1:])) or times[0] <= 0:
            faults.append(f"{sense}: arrivals {[round(t * 1e12, 2) for t in times]} ps do not rise")
    return faults


# ------------------------------------------------------------------------------
# Timing of the chain
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_chain_slews_stay_in_table(tmp_path, corner):
    lib  = LIBS / f"cml_{corner}.lib"
    text = sta(lib, tmp_path)
    for sense, stages in paths(text).items():
        print(f"{corner} {sense}: " + ", ".join(f"x{k + 1} {s * 1e12:.1f}/{t * 1e12:.1f} ps"
                                                 for k, (s, t) in enumerate(stages)))
    assert chain_faults(lib, text) == []


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_chain_on_vdd_share_thresholds_fails(tmp_path, corner):
    lib = CASES / f"vdd_shares_{corner}.lib"
    assert chain_faults(lib, sta(lib, tmp_path))


def case(slews, times=None, sense_lines=("^", "v")):
    lines = []
    for sense in sense_lines:
        for k, slew in enumerate(slews):
            time = times[k] if times else (k + 1) * 10e-12
            lines.append(f"   {slew * 1e9:.5f}    0.01000    {time * 1e9:.5f} {sense} x{k + 1}/Y (cml_buf_1)")
    return "\n".join(lines)


@pytest.mark.parametrize("last, faulted", [(20.1e-12, True), (19.9e-12, False)])
def test_slew_just_past_twice_the_first(last, faulted):
    text = case([10e-12] * (STAGES - 1) + [last])
    assert bool(chain_faults(LIBS / "cml_tt.lib", text)) is faulted


@pytest.mark.parametrize("last, faulted", [(100.1e-12, True), (100e-12, False), (9.9e-12, True), (10e-12, False)])
def test_slew_just_past_the_table(last, faulted):
    text = case([last] * STAGES)
    assert bool(chain_faults(LIBS / "cml_tt.lib", text)) is faulted


@pytest.mark.parametrize("step, faulted", [(0.0, True), (-1e-12, True), (0.01e-12, False)])
def test_arrival_just_past_rising(step, faulted):
    times = [(k + 1) * 10e-12 for k in range(STAGES)]
    times[5] = times[4] + step
    assert bool(chain_faults(LIBS / "cml_tt.lib", case([20e-12] * STAGES, times))) is faulted


def test_missing_stage_fails():
    with pytest.raises(ChainError, match="stages"):
        paths(case([20e-12] * (STAGES - 1)))


def test_garbled_sta_output_fails():
    with pytest.raises(ChainError, match="stages"):
        paths("x1/Y (cml_buf_1) 0.02 ps\n")
    with pytest.raises(ChainError, match="instances"):
        power("-6.4e-06 6.3e-06 1.8e-04 x1\n")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ChainError):
        sta(tmp_path / "cml_tt.lib", tmp_path / "run")


# ------------------------------------------------------------------------------
# Power of the chain against ngspice
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def chain_power(tmp_path_factory):
    """The ngspice run of the chain at tt, with x1 to x10 on one supply."""
    folder = tmp_path_factory.mktemp("chain_power")
    return runner.run(BENCH, [arcs.netlist("cml_buf_1")], runner.corners()["tt"], folder,
                      expect=("supply_w", "static_w", "bit_ps", "slew_ps"))


def power_checks(lib, figures, folder):
    """The power run's total against the supply power, and its internal plus switching power against the
    supply power beyond static, within P_TOL of the switching power; both toggling once a bit."""
    bit = figures["bit_ps"] * 1e-12
    internal, switching, leakage = power(sta(lib, folder, bit))
    dynamic = figures["supply_w"] - figures["static_w"]
    return [hand.relative(f"chain at {1e-9 / bit:g} Gb/s, OpenSTA total power (leakage {leakage * 1e6:.1f} uW) "
                          f"against the ngspice supply", (internal + switching + leakage) * 1e6,
                          figures["supply_w"] * 1e6, P_TOL, "uW"),
            hand.absolute(f"chain at {1e-9 / bit:g} Gb/s, OpenSTA internal {internal * 1e6:.2f} uW plus switching "
                          f"{switching * 1e6:.2f} uW against the ngspice supply beyond static",
                          (internal + switching) * 1e6, dynamic * 1e6, P_TOL * switching * 1e6, "uW")]


def test_chain_power_against_ngspice(chain_power, tmp_path):
    assert chain_power["slew_ps"] == pytest.approx(SLEW * 1e12, rel=0.01)
    checks = power_checks(LIBS / "cml_tt.lib", chain_power, tmp_path)
    for check in checks:
        print(check)
    assert all(check.passed for check in checks), "\n".join(str(c) for c in checks if not c.passed)


def test_chain_power_with_energy_on_both_pins_fails(chain_power, tmp_path):
    checks = power_checks(CASES / "vdd_shares_tt.lib", chain_power, tmp_path)
    assert not checks[1].passed
