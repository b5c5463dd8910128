# ==============================================================================
# test_wiring.py : extracted output wiring figures and their failures
# ==============================================================================
import os
import subprocess
import sys

import pytest

from tailcheck import ROOT
from tailcheck.char import hand, runner, wiring

EXTRACTED = ROOT / "build" / "extracted"
BUFFER    = EXTRACTED / "cml_buf_1.spice"
LATCH     = EXTRACTED / "cml_dlat_1.spice"
EXTRA     = 1.0                 # fF added on one output
TOL       = 1e-4                # fF, as printed


def printed(capsys, *args):
    """Exit code and 'name = value' figures of one command run."""
    code = wiring.main(list(args))
    out  = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        match = runner.FIGURE.match(line)
        assert match, f"unparsed line '{line}'"
        figures[match.group(1)] = float(match.group(2))
    return code, figures


def with_lines(tmp_path, source, *lines):
    """A copy of an extracted netlist with lines added before .ends."""
    assert source.is_file(), "run make extract first"
    text = source.read_text()
    assert text.count("\n.ends") == 1, f"{source.name}: one .ends expected"
    copy = tmp_path / source.name
    copy.write_text(text.replace("\n.ends", "\n" + "".join(f"{line}\n" for line in lines) + ".ends"))
    return copy


# ------------------------------------------------------------------------------
# Figures of today's cells
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("netlist, nets", [(BUFFER, ["Y", "Y_N"]), (LATCH, ["Q", "Q_N"])], ids=["buffer", "latch"])
def test_today(capsys, netlist, nets):
    assert netlist.is_file(), "run make extract first"
    code, figures = printed(capsys, "--netlist", str(netlist), *nets)
    print(netlist.name, figures)
    assert code == 0
    names = [wiring.figure(net) for net in nets]
    assert list(figures) == names + ["wiring_max_ff"]
    for net, name in zip(nets, names):
        assert figures[name] == pytest.approx(hand.wiring_capacitance(netlist, net) / wiring.FF, abs=1e-4)
        assert figures[name] > 0
    assert figures["wiring_max_ff"] == max(figures[name] for name in names)


def test_module_reads_signoff_netlist():
    assert BUFFER.is_file(), "run make extract first"
    env    = dict(os.environ, SIGNOFF_NETLIST=str(BUFFER))
    result = subprocess.run([sys.executable, "-m", "tailcheck.char.wiring", "Y", "Y_N"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["y_wiring_ff", "y_n_wiring_ff", "wiring_max_ff"]


# ------------------------------------------------------------------------------
# Added capacitance and the greatest output
# ------------------------------------------------------------------------------
def test_extra_capacitor_on_y(capsys, tmp_path):
    _, before = printed(capsys, "--netlist", str(BUFFER), "Y", "Y_N")
    copy      = with_lines(tmp_path, BUFFER, f"Cextra Y VSS {EXTRA:g}f")
    code, after = printed(capsys, "--netlist", str(copy), "Y", "Y_N")
    assert code == 0
    assert after["y_wiring_ff"] == pytest.approx(before["y_wiring_ff"] + EXTRA, abs=TOL)
    assert after["y_n_wiring_ff"] == pytest.approx(before["y_n_wiring_ff"], abs=TOL)
    assert after["wiring_max_ff"] == after["y_wiring_ff"]
    added = hand.wiring_capacitance(copy, "Y") - hand.wiring_capacitance(BUFFER, "Y")
    assert added / wiring.FF == pytest.approx(EXTRA, abs=1e-9)


@pytest.mark.parametrize("net, other", [("Y", "Y_N"), ("Y_N", "Y")])
def test_greatest_output_either_order(capsys, tmp_path, net, other):
    copy = with_lines(tmp_path, BUFFER, f"Cextra {net} VSS {EXTRA:g}f")
    code, figures = printed(capsys, "--netlist", str(copy), "Y", "Y_N")
    assert code == 0
    assert figures[wiring.figure(net)] > figures[wiring.figure(other)]
    assert figures["wiring_max_ff"] == figures[wiring.figure(net)]


@pytest.mark.parametrize("values, net", [({"Y": 1.0, "Y_N": 2.0}, "Y_N"), ({"Y": 2.0, "Y_N": 1.0}, "Y")])
def test_greatest(values, net):
    assert wiring.greatest(values) == (net, 2.0)


def test_rc_pieces_count(tmp_path):
    netlist = tmp_path / "rc.spice"
    netlist.write_text("C1 Y VSS 1f\nC2 Y__1 VSS 2f\nC3 Y Y__1 5f\nC4 A Y__2 0.5f\nC5 YB VSS 7f\n")
    assert hand.wiring_capacitance(netlist, "Y") / wiring.FF == pytest.approx(3.5)


# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------
def test_missing_netlist_fails(capsys, tmp_path):
    assert wiring.main(["--netlist", str(tmp_path / "none.spice"), "Y"]) != 0
    assert "file not found" in capsys.readouterr().err


def test_no_netlist_given_fails(capsys, monkeypatch):
    monkeypatch.delenv(wiring.NETLIST, raising=False)
    assert wiring.main(["Y"]) != 0
    assert wiring.NETLIST in capsys.readouterr().err


def test_net_with_no_capacitor_fails(capsys):
    assert wiring.main(["--netlist", str(BUFFER), "Y", "Z"]) != 0
    assert "no capacitor on Z" in capsys.readouterr().err


@pytest.mark.parametrize("line, cause", [
    ("Cbad Y VSS", "cannot read"),
    ("Cbad Y VSS 1q", "is not a number"),
    ("Cbad Y VSS -1f", "negative capacitor"),
    ("Cbad A B 1f\n+ m=2", "continued capacitor"),
], ids=["three_fields", "bad_value", "negative", "continued"])
def test_garbled_capacitor_fails(capsys, tmp_path, line, cause):
    copy = with_lines(tmp_path, BUFFER, line)
    assert wiring.main(["--netlist", str(copy), "Y", "Y_N"]) != 0
    error = capsys.readouterr()
    assert cause in error.err and copy.name in error.err
    assert not error.out
