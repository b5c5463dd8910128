# ==============================================================================
# test_qa_block.py : block form of R2 on structural netlists
# ==============================================================================
import shutil

import pytest

from tailcheck import ROOT, cli
from tailcheck.qa import QaError, block

CASES = ROOT / "tests" / "cases" / "qa" / "block"


def qa(tmp_path, netlist, *flags):
    """Exit code and R2 findings of one block run."""
    run_dir = tmp_path / "qa"
    code    = cli.main(["qa", "--netlist", str(netlist), "--run_dir", str(run_dir), *flags])
    summary = run_dir / "summary.txt"
    lines   = summary.read_text().splitlines() if summary.exists() else []
    return code, [line.split(" ", 2)[2] for line in lines if line.split()[1] == "R2"], lines


def copy(tmp_path, name, old=None, new=None, ports=None):
    """A case netlist and its port file, the netlist edited once."""
    netlist = tmp_path / f"{name}.v"
    text    = (CASES / f"{name}.v").read_text()
    if old is not None:
        assert old in text, f"pattern not in {name}.v: {old}"
        text = text.replace(old, new, 1)
    netlist.write_text(text)
    target = tmp_path / f"{name}.bias.toml"
    if ports is None:
        shutil.copy(CASES / f"{name}.bias.toml", target)
    else:
        target.write_text(ports)
    return netlist


# ------------------------------------------------------------------------------
# Faults and their twins
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, findings", [
    ("clean", []),
    ("facing", ["bias net ib3: bias input u_bias2.IREF (source) faces u_bias.IOUT3 (source): both drive current "
                "onto the net"]),
    ("facing_twin", []),
    ("shared", ["bias net ib1: joins 2 bias inputs (u_buf0.IREF, u_buf1.IREF)"]),
    ("no_supply", ["bias net ib9: has no supply (no current output and no block port declared as a bias port)"]),
    ("port_source", []),
    ("port_sink", ["bias net IREF_IN: bias input u_lat.IREF (sink) faces block port IREF_IN (sink): both take "
                   "current from the net"]),
    ("port_undeclared", ["bias net IREF_IN: has no supply (no current output and no block port declared as a "
                         "bias port)", "bias net IREF_IN: also reaches block port IREF_IN"]),
    ("two_supplies", ["bias net IREF_IN: joins 2 supplies (u_bias.IOUT0 source, block port IREF_IN source)"]),
    ("kit_pin", ["bias net ib2: also reaches u_inv.A"]),
    ("on_supply", ["bias net VDD: is the supply VDD; a bias pin must not be tied to it (u_buf1.IREF)"]),
    ("open_iref", ["bias input u_buf1.IREF is unconnected, so it has no supply"])])
def test_block_cases(tmp_path, name, findings):
    code, found, lines = qa(tmp_path, CASES / f"{name}.v")
    assert code == (1 if findings else 0)
    assert found == findings
    assert lines[:len(found)] == [f"{name} R2 {f}" for f in findings]


def test_open_current_output_noted(tmp_path):
    code, found, lines = qa(tmp_path, CASES / "clean.v")
    assert "clean note current output u_bias.IOUT3 is unconnected" in lines


def test_left_out_bias_input_is_open(tmp_path):
    netlist = copy(tmp_path, "clean", ".IREF(ib2), ", "")
    assert qa(tmp_path, netlist)[1] == ["bias input u_buf1.IREF is unconnected, so it has no supply",
                                        "bias net ib2: joins no bias input"]


def test_constant_on_bias_input(tmp_path):
    netlist = copy(tmp_path, "clean", ".IREF(ib2)", ".IREF(1'b0)")
    code, found, _ = qa(tmp_path, netlist)
    assert code == 1 and "bias net 1'b0: is the constant 1'b0; a bias pin must not be tied to it (u_buf1.IREF)" \
        in found


# ------------------------------------------------------------------------------
# Netlist forms the reader takes
# ------------------------------------------------------------------------------
def test_comments_escaped_names_and_buses(tmp_path):
    text = """/* a block comment
    over two lines */
module probe (input [1:0] D, output Y, inout \\IREF_SINK , inout VDD, inout VSS);  // ANSI ports
  wire [3:0] ib;
  supply1 VDDA;
  cml_ibias_4 u_bias (.IREF(\\IREF_SINK ), .IOUT0(ib[0]), .IOUT1(), .IOUT2(), .IOUT3(), .VDD(VDD), .VSS(VSS));
  cml_buf_1 u_buf (.A(D[0]), .A_N(D[1]), .Y(Y), .Y_N(), .IREF(ib[0]), .VDD(VDD), .VSS(VSS));
endmodule
"""
    netlist = block.parse(text, "probe.v")
    assert netlist.ports == ["D", "Y", "IREF_SINK", "VDD", "VSS"]
    assert netlist.instances[1].pins["IREF"] == "ib[0]"
    assert netlist.instances[0].pins["IREF"] == "IREF_SINK"
    assert {"VDDA", "VDD", "VSS"} <= netlist.supplies
    path = tmp_path / "probe.v"
    path.write_text(text)
    (tmp_path / "probe.bias.toml").write_text('[ports]\nIREF_SINK = "sink"\n')
    assert qa(tmp_path, path)[:2] == (0, [])


def test_ports_file_given(tmp_path):
    netlist = copy(tmp_path, "port_sink")
    other   = tmp_path / "other.toml"
    other.write_text('[ports]\nIREF_SINK = "sink"\nIREF_IN = "source"\n')
    assert qa(tmp_path, netlist)[0] == 1
    assert qa(tmp_path, netlist, "--bias_ports", str(other))[:2] == (0, [])


# ------------------------------------------------------------------------------
# Inputs the block check cannot use
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, text", [
    ("cml_buf_1   u_buf1", "cml_nobuf_1 u_buf1", "neither catalogued nor a kit cell"),
    (".IREF(ib2)", ".IREF(ib2), .B(x)", "joins B, not port(s) of the cell"),
    ("u_buf1 (.A(y0), .A_N(y0_n)", "u_buf1 (y0, y0_n", "positional connections are not read"),
    ("endmodule", "  assign Y = y0;\nendmodule", "'assign' is not read"),
    ("endmodule", "endmodule\nmodule other (); endmodule", "the block netlist holds one module"),
    ("endmodule", "/* never closed\nendmodule", "a /* comment is never closed"),
    ("endmodule", "  cml_buf_1 u_x (.IREF({ib0, ib1}));\nendmodule", "concatenations and expressions are not read"),
    ("wire   ib0, ib1, ib2;", "wire   ib0, ib1, ib2;\n  wire [3:0] bus;", None),
    ("u_buf1", "u_buf0", "instance name(s) u_buf0 used twice"),
    (".IREF(ib2)", ".IREF(ib2), .IREF(ib1)", "joins pin IREF twice"),
    ("  inout  IREF_SINK;\n", "", "port IREF_SINK of clean has no input, output or inout declaration"),
    ("module clean", "modul clean", "expected 'module'"),
    ("endmodule", "  cml_buf_1 u_x (.IREF(ib0)) \nendmodule", "expected ';'"),
    ("endmodule", "  cml_buf_1 #(1) u_x ();\nendmodule", "parameters are not read"),
    ("endmodule", "  cml_buf_1 u_x (.IREF(ib0@));\nendmodule", "cannot read '@"),
    ("endmodule", "", "expected 'endmodule'")])
def test_garbled_netlist(tmp_path, capsys, old, new, text):
    netlist = copy(tmp_path, "clean", old, new)
    if text is None:
        assert qa(tmp_path, netlist)[0] == 0
        bus = copy(tmp_path, "clean", "wire   ib0, ib1, ib2;", "wire   ib0, ib1, ib2;\n  wire [3:0] bus;")
        bus.write_text(bus.read_text().replace(".IREF(ib2)", ".IREF(bus)"))
        assert qa(tmp_path, bus)[0] == 2
        assert "the whole bus 'bus' is joined to one pin" in capsys.readouterr().err
        return
    assert qa(tmp_path, netlist)[0] == 2
    assert text in capsys.readouterr().err


@pytest.mark.parametrize("ports, text", [
    (None, "file not found"),
    ('[ports]\nIREF_SINK = "sunk"\n', "'IREF_SINK' is 'sunk', not sink or source"),
    ('[ports]\nIREF_OUT = "sink"\n', "'IREF_OUT' is not a port of module clean"),
    ('[port]\nIREF_SINK = "sink"\n', "expected one table [ports]"),
    ('[ports\nIREF_SINK = "sink"\n', "not valid TOML"),
    ("IREF_SINK = 'sink'\n", "expected one table [ports]")])
def test_garbled_ports_file(tmp_path, capsys, ports, text):
    netlist = copy(tmp_path, "clean", ports="")
    path    = tmp_path / "clean.bias.toml"
    if ports is None:
        path.unlink()
    else:
        path.write_text(ports)
    assert qa(tmp_path, netlist)[0] == 2
    assert text in capsys.readouterr().err


def test_missing_and_garbled_netlist_files(tmp_path, capsys):
    assert qa(tmp_path, tmp_path / "none.v")[0] == 2
    assert "file not found" in capsys.readouterr().err
    path = tmp_path / "bytes.v"
    path.write_bytes(b"\xff\xfe module \x80")
    assert qa(tmp_path, path)[0] == 2
    with pytest.raises(QaError):
        block.parse("", "empty.v")


# ------------------------------------------------------------------------------
# Block and cells in one run
# ------------------------------------------------------------------------------
def test_block_beside_gds(qa_cases, catalog, tmp_path):
    gds   = qa_cases("placed_fault")
    code  = cli.main(["qa", str(gds), "--netlist", str(CASES / "shared.v"), "--run_dir", str(tmp_path / "qa")])
    lines = (tmp_path / "qa" / "summary.txt").read_text().splitlines()
    assert code == 1
    assert sum(line.startswith("cml_buf_1 R") for line in lines) == catalog.entry("cml_buf_1").n + 1
    assert sum(line.startswith("shared R2 ") for line in lines) == 1
