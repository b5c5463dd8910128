# ==============================================================================
# test_qa_cases.py : R1 and R2 on the deck's own cases and twins
# ==============================================================================
import fnmatch
import importlib.util
import re
import shutil

import klayout.db as kdb
import pytest

from tailcheck import ROOT, cli
from tailcheck import rules as rules_module

CASES   = ROOT / "tests" / "cases" / "qa"
CATALOG = CASES / "catalog.toml"
LIMIT   = rules_module.load().qa["d_replica"]
NO_REF  = "no reference (a diode-connected NMOS device) on its gate net"


def qa(tmp_path, gds, *flags, catalog=CATALOG):
    """Exit code and R1 and R2 findings of one run."""
    run_dir = tmp_path / "qa"
    code    = cli.main(["--catalog", str(catalog), "qa", str(gds), "--run_dir", str(run_dir), *flags])
    summary = run_dir / "summary.txt"
    lines   = summary.read_text().splitlines() if summary.exists() else []
    return code, [line for line in lines if line.split()[1] in ("R1", "R2")]


def sketch_module():
    spec   = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Tails gated from a supply and replicas with their source cut
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, code, texts", [
    ("qa_tail_gated", 1, ("qa_tail_gated R1 tail MN3", "under pair A/A_N, on gate net VDD", f"{NO_REF} VDD")),
    ("qa_tail_gated_twin", 0, ()),
    ("qa_source_cut", 1, ("qa_source_cut R1 mirror output MN3", "tail of pair A/A_N",
                          "no replica of equal W, L, nf, gate direction and oxide with source net VSS",
                          "nearest replica MN4 at 5000.0 nm differs in source net")),
    ("qa_source_cut_twin", 0, ())])
def test_r1_cases(qa_cases, tmp_path, cell, code, texts):
    found, findings = qa(tmp_path, qa_cases("r1_cases"), "--cell", cell)
    assert found == code and len(findings) == code, findings
    for text in texts:
        assert text in findings[0]


@pytest.mark.parametrize("cell, text", [
    ("qa_no_device", "cell 'qa_no_device': the layout holds 1 gate area(s)"),
    ("qa_loose_gate", "cell 'qa_loose_gate': 1 gate area(s) form no MOS device")])
def test_gates_without_devices_stop_the_deck(qa_cases, tmp_path, capsys, cell, text):
    assert qa(tmp_path, qa_cases("r1_cases"), "--cell", cell)[0] == 2
    assert text in capsys.readouterr().err


# ------------------------------------------------------------------------------
# The catalogue's n
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("n, code", [(0, 1), (1, 0), (2, 1)])
def test_r1_count_against_n(qa_cases, tmp_path, n, code):
    text    = CATALOG.read_text()
    start   = text.index("[qa_tail_gated_twin]")
    end     = text.index("\n[", start) + 1
    entry   = text[start:end].replace("tail_na         = 50000\nn               = 1",
                                      f"tail_na         = {n * 50000}\nn               = {n}")
    catalog = tmp_path / "catalog.toml"
    catalog.write_text(text[:start] + entry + text[end:])
    found, findings = qa(tmp_path, qa_cases("r1_cases"), "--cell", "qa_tail_gated_twin", catalog=catalog)
    assert found == code and len(findings) == code, findings
    assert all(f"1 device(s) judged against a replica, but the catalogue's n is {n}" in f for f in findings)


# ------------------------------------------------------------------------------
# Nearest replica with unequal source nets, both orders
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def make_cases():
    return sketch_module()


def mirror(make_cases, path, near, far, near_source, far_source):
    """A tail of pair A/A_N on gate G and two diode references on G at near and far from it."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    s = make_cases.Sketch(layout, "qa_tail_gated_twin")
    s.device(-8000, 1000, 130, "A",   ["Y_N", "TAIL"])
    s.device(-4000, 1000, 130, "A_N", ["TAIL", "Y"])
    s.device(20000, 2000, 500, "IREF", ["VSS", "TAIL", "VSS"])
    s.device(20000 + near, 2000, 500, "IREF", [near_source, "IREF", near_source])
    s.device(20000 + far, 2000, 500, "IREF", [far_source, "IREF", far_source])
    s.finish()
    layout.write(str(path))
    return path


@pytest.mark.parametrize("near, far, code", [(4000, LIMIT, 0), (-4000, -LIMIT, 0), (4000, LIMIT + 5, 1),
                                             (-4000, -LIMIT - 5, 1), (-4000, LIMIT, 0), (4000, -LIMIT - 5, 1)])
def test_r1_nearer_replica_on_another_source(make_cases, tmp_path, near, far, code):
    gds = mirror(make_cases, tmp_path / "mirror.gds", near, far, "$cut", "VSS")
    found, findings = qa(tmp_path, gds, "--cell", "qa_tail_gated_twin")
    assert found == code and len(findings) == code, findings
    assert all(f"is {abs(far)}.0 nm away, over d_replica {LIMIT} nm" in f for f in findings)


@pytest.mark.parametrize("first, second", [(4000, 8000), (-4000, -8000), (8000, -4000), (-8000, 4000)])
def test_r1_nearest_of_wrong_sources_named(make_cases, tmp_path, first, second):
    gds = mirror(make_cases, tmp_path / "mirror.gds", first, second, "$cut", "$other")
    found, findings = qa(tmp_path, gds, "--cell", "qa_tail_gated_twin")
    nearest, farthest = sorted((abs(first), abs(second)))
    assert found == 1 and len(findings) == 1, findings
    assert f"at {nearest}.0 nm differs in source net" in findings[0]
    assert f"at {farthest}.0 nm" not in findings[0]


# ------------------------------------------------------------------------------
# Bias outputs wired to a gate
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, r1, r2", [
    ("qa_output_gate", [], ["bias output IOUT reaches the gate of MN1"]),
    ("qa_output_diode", ["0 device(s) judged against a replica, but the catalogue's n is 1"],
     ["bias output IOUT is the drain of no mirror output (S/D on it: MP1, MP2)",
      "bias output IOUT reaches the gate of MP1, MP2"]),
    ("qa_output_twin", [], [])])
def test_r2_bias_outputs(qa_cases, tmp_path, cell, r1, r2):
    code, findings = qa(tmp_path, qa_cases("r2_output"), "--cell", cell)
    found1 = [f for f in findings if f.split()[1] == "R1"]
    found2 = [f.split(" ", 2)[2] for f in findings if f.split()[1] == "R2"]
    assert code == (1 if r1 or r2 else 0)
    assert len(found1) == len(r1) and all(text in line for text, line in zip(r1, found1))
    assert found2 == r2


def test_r2_bias_output_without_pin(qa_cases, tmp_path):
    layout = kdb.Layout()
    layout.read(str(qa_cases("r2_output")))
    rules  = rules_module.load()
    cell   = layout.cell("qa_output_twin")
    cell.shapes(layout.layer(*rules.layer("Metal3_pin"))).clear()
    path   = tmp_path / "nopin.gds"
    layout.write(str(path))
    code, findings = qa(tmp_path, path, "--cell", "qa_output_twin")
    assert code == 1 and len(findings) == 1 and "label at" in findings[0] and "no Metal3 pin shape" in findings[0]


# ------------------------------------------------------------------------------
# A mirror of the kit's PCells
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, code", [("pcell_mirror_near", 0), ("pcell_mirror_far", 1)])
def test_pcell_mirror(pcell_cases, tmp_path, cell, code):
    found, findings = qa(tmp_path, pcell_cases("pcell_mirror"), "--cell", cell)
    assert found == code and len(findings) == code, findings
    assert all(f"mirror output MN2 (sg13_lv_nmos W 2000 L 500 nf 2 vertical)" in f and
               f"is {LIMIT + 5}.0 nm away, over d_replica {LIMIT} nm" in f for f in findings)
    counts = (tmp_path / "qa" / "cells.txt").read_text().splitlines()[1].split()
    assert counts[1:5] == ["1", "1", "0", "1"]


def test_pcell_devices_in_subcells(pcell_cases):
    layout = kdb.Layout()
    layout.read(str(pcell_cases("pcell_mirror")))
    top = layout.cell("pcell_mirror_far")
    assert top.child_cells() == 1
    assert all(layout.cell(i).name.startswith("nmos") for i in top.each_child_cell())


# ------------------------------------------------------------------------------
# Generators name what they write
# ------------------------------------------------------------------------------
def header(script):
    """Opening comment lines of a generator."""
    lines = (CASES / script).read_text().splitlines()
    return lines[:next(k for k, line in enumerate(lines) if not line.startswith("#"))]


def test_make_cases_says_what_it_writes(qa_cases, make_cases):
    lines   = header("make_cases.py")
    listed  = [line.split()[1] for line in lines if re.match(r"#   \S+\.gds ", line)]
    written = sorted(path.name for path in qa_cases.folder.glob("*.gds"))
    assert lines[1].startswith("# make_cases.py : generates ")
    assert sorted(qa_cases(name).name for name in make_cases.CASES) == written
    for name in written:
        assert any(fnmatch.fnmatch(name, pattern) for pattern in listed), name
        assert name[:-4].split("_")[0] in lines[1], name


def test_pcell_generator_says_so(pcell_cases):
    written = sorted(path.name for path in pcell_cases.folder.glob("*.gds"))
    assert [pcell_cases("pcell_mirror").name] == written
    assert "generates pcell_mirror.gds" in header("pcell_mirror.py")[1]
    assert "SG13_dev" in (CASES / "pcell_mirror.py").read_text() and shutil.which("klayout")
