# ==============================================================================
# bench.py : QA decks timed against the kit's run_drc.py
# ==============================================================================
import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb

from tailcheck import ROOT
from tailcheck import rules as rules_module
from tailcheck.rules import RuleError

CELLS   = ("cml_buf_1", "cml_dlat_1", "cml_ibias_4", "cml_tap")
KIT     = Path("ihp-sg13g2")
DRC     = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


class BenchError(Exception):
    """A timed run could not be made."""


# ------------------------------------------------------------------------------
# Layout and deck
# ------------------------------------------------------------------------------
def gathered(paths, out, name):
    """Every top cell of the GDS files abutted in a row under one top cell, for run_drc.py."""
    # abutted by prBoundary as placed, because sg13g2_fill_1 alone fails pSD.k; its pSD strip joins its
    # neighbours' in a row
    boundary = rules_module.load().layer("prBoundary")
    layout   = kdb.Layout()
    layout.dbu = 0.001
    top      = layout.create_cell(name)
    x        = 0
    for path in paths:
        source = kdb.Layout()
        source.read(str(path))
        for cell in source.top_cells():
            target = layout.create_cell(cell.name)
            target.copy_tree(cell)
            layer = layout.find_layer(*boundary)
            box   = kdb.Region(target.begin_shapes_rec(layer)).bbox() if layer is not None else kdb.Box()
            if box.empty():
                raise BenchError(f"{path}: cell {cell.name} has no prBoundary to abut by")
            top.insert(kdb.CellInstArray(target.cell_index(), kdb.Trans(x - box.left, -box.bottom)))
            x += box.width()
    layout.write(str(out))
    return out


def drc_command(gds, run_dir, topcell):
    """The kit's run_drc.py on one top cell, one process, without the density rules."""
    # density rules judge a whole chip, so a cell or a row of cells fails them (M1.j, AFil.g) whatever it holds
    return [os.environ["PYTHON_EXE"], str(Path(os.environ["PDK_ROOT"]) / DRC), f"--path={gds}",
            f"--topcell={topcell}", f"--run_dir={run_dir}", "--mp=1", "--no_density"]


def violations(report):
    """(rule, count) of each rule a run_drc.py report lists, by rule."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"{report}: cannot read the report ({error})") from error
    items, categories = root.find("items"), root.find("categories")
    if root.tag != "report-database" or items is None or categories is None or not len(categories):
        raise BenchError(f"{report}: no report database with rule categories and an item list")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise BenchError(f"{report}: an item names no rule")
        counts[rule] = counts.get(rule, 0) + 1
    return sorted(counts.items())


# ------------------------------------------------------------------------------
# Timed runs
# ------------------------------------------------------------------------------
def tops(paths):
    names = []
    for path in paths:
        layout = kdb.Layout()
        layout.read(str(path))
        names += [cell.name for cell in layout.top_cells()]
    return names


def timed(command, log):
    """Wall time of one run and its exit code."""
    start = time.perf_counter()
    with open(log, "w") as handle:
        try:
            code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT).returncode
        except OSError as error:
            raise BenchError(f"cannot start {command[0]} ({error.strerror})") from error
    return time.perf_counter() - start, code


def kit_drc(name, command, run_dir, log):
    """Wall time of a run_drc.py run that ends with exit 0 and one report free of violations."""
    seconds, code = timed(command, log)
    if code != 0:
        raise BenchError(f"{name}: run_drc.py exit {code}, see {log}")
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    if len(reports) != 1:
        raise BenchError(f"{name}: run_drc.py exit 0 with {len(reports)} reports in {run_dir}, not one")
    found = violations(reports[0])
    if found:
        listed = ", ".join(f"{rule} x{count}" for rule, count in found)
        raise BenchError(f"{name}: run_drc.py exit 0 but its report lists {listed}, see {reports[0]}")
    return seconds


def bench(name, gds, top, out, extra):
    """Wall times of the QA decks on the GDS files and of run_drc.py on them gathered under top."""
    whole = gathered(gds, out / f"{name}.gds", top)
    qa_dir, drc_dir = out / f"qa_{name}", out / f"drc_{name}"
    qa_time, qa_code = timed([sys.executable, "-m", "tailcheck.cli", "qa", *map(str, gds),
                              "--run_dir", str(qa_dir), *extra], out / f"qa_{name}.log")
    if qa_code not in (0, 1) or not (qa_dir / "summary.txt").exists():
        raise BenchError(f"{name}: tailcheck qa exit {qa_code}, see {out / f'qa_{name}.log'}")
    drc_time = kit_drc(name, drc_command(whole, drc_dir, top), drc_dir, out / f"drc_{name}.log")
    return qa_time, drc_time


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tailcheck.qa.bench",
                                     description="time the QA decks against the kit's run_drc.py")
    parser.add_argument("--out", default="build/bench/qa")
    args = parser.parse_args(argv)
    for variable in ("PDK_ROOT", "PYTHON_EXE"):
        if not os.environ.get(variable):
            print(f"bench: {variable} is not set", file=sys.stderr)
            return 2
    kit     = Path(os.environ["PDK_ROOT"])
    library = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]
    missing = [str(p) for p in library + [kit / STDCELL, kit / DRC] if not p.is_file()]
    if missing:
        print(f"bench: missing {', '.join(missing)} (run make gds)", file=sys.stderr)
        return 2

    out = ROOT / args.out
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    table = ["--any", "--bias_table", str(ROOT / "cells" / "sg13g2_stdcell.toml")]
    runs  = (("library", library, "qa_bench_library", []),
             ("sg13g2_stdcell", [kit / STDCELL], "qa_bench_stdcell", table))
    print(f"{'run':<16}{'cells':>6}{'qa (s)':>10}{'run_drc.py (s)':>16}{'ratio':>8}")
    try:
        for name, gds, top, extra in runs:
            qa_time, drc_time = bench(name, gds, top, out, extra)
            cells = len(tops(gds))
            print(f"{name:<16}{cells:>6}{qa_time:>10.2f}{drc_time:>16.2f}{drc_time / qa_time:>8.1f}")
    except (BenchError, RuleError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
