# ==============================================================================
# bench.py : QA decks timed against the kit's run_drc.py
# ==============================================================================
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from tailcheck import ROOT

CELLS   = ("cml_buf_1", "cml_dlat_1", "cml_ibias_4", "cml_tap")
KIT     = Path("ihp-sg13g2")
DRC     = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
GAP     = 5000                          # between placed cells, nm


class BenchError(Exception):
    """A timed run could not be made."""


def gathered(paths, out, name):
    """Every top cell of the GDS files in a row under one top cell, for run_drc.py."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top    = layout.create_cell(name)
    x      = 0
    for path in paths:
        source = kdb.Layout()
        source.read(str(path))
        for cell in source.top_cells():
            target = layout.create_cell(cell.name)
            target.copy_tree(cell)
            box = target.bbox()
            top.insert(kdb.CellInstArray(target.cell_index(), kdb.Trans(x - box.left, -box.bottom)))
            x += box.width() + GAP
    layout.write(str(out))
    return out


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
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    return time.perf_counter() - start, code


def bench(name, gds, gathered_gds, out, extra):
    qa_dir, drc_dir = out / f"qa_{name}", out / f"drc_{name}"
    qa_time, qa_code = timed([sys.executable, "-m", "tailcheck.cli", "qa", *map(str, gds),
                              "--run_dir", str(qa_dir), *extra], out / f"qa_{name}.log")
    if qa_code not in (0, 1) or not (qa_dir / "summary.txt").exists():
        raise BenchError(f"{name}: tailcheck qa exit {qa_code}, see {out / f'qa_{name}.log'}")
    drc_time, drc_code = timed([os.environ["PYTHON_EXE"], str(Path(os.environ["PDK_ROOT"]) / DRC),
                                f"--path={gathered_gds}", "--mp", "1", f"--run_dir={drc_dir}"],
                               out / f"drc_{name}.log")
    if not list(drc_dir.glob("*.lyrdb")):
        raise BenchError(f"{name}: run_drc.py exit {drc_code} wrote no report, see {out / f'drc_{name}.log'}")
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
    runs  = (("library", library, gathered(library, out / "library.gds", "qa_bench_library"), []),
             ("sg13g2_stdcell", [kit / STDCELL],
              gathered([kit / STDCELL], out / "stdcell.gds", "qa_bench_stdcell"), table))
    print(f"{'run':<16}{'cells':>6}{'qa (s)':>10}{'run_drc.py (s)':>16}{'ratio':>8}")
    try:
        for name, gds, whole, extra in runs:
            qa_time, drc_time = bench(name, gds, whole, out, extra)
            cells = len(tops(gds))
            print(f"{name:<16}{cells:>6}{qa_time:>10.2f}{drc_time:>16.2f}{drc_time / qa_time:>8.1f}")
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
