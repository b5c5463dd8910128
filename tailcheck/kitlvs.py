# ==============================================================================
# kitlvs.py : the kit's LVS deck on each drawn cell
# ==============================================================================
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tailcheck import ROOT

DECK      = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
LAYOUTS   = ROOT / "build" / "gds"
SCHEMATIC = ROOT / "cells"
RUNS      = ROOT / "build" / "kitlvs"
TIMEOUT   = 600                 # hang guard only
CELL_NAME = re.compile(r"^[A-Za-z0-9_]+$")

# verdict lines the deck writes to its layout log
MATCH_LINE    = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

MATCH    = "match"
MISMATCH = "mismatch"
CANNOT   = "cannot run"


@dataclass(frozen=True)
class Result:
    cell:    str
    verdict: str
    detail:  str
    seconds: float
    run_dir: Path

    def line(self):
        text = f"kitlvs: {self.cell:<12} {self.verdict}"
        if self.detail:
            text += f": {self.detail}"
        return text + f" ({self.seconds:.1f} s)"


def _deck():
    """The kit's run_lvs.py and the Python to run it with."""
    root   = os.environ.get("PDK_ROOT")
    python = os.environ.get("PYTHON_EXE")
    if not root:
        return None, None, "PDK_ROOT is not set"
    if not python:
        return None, None, "PYTHON_EXE is not set"
    deck = Path(root) / DECK
    if not deck.is_file():
        return None, None, f"no kit deck {deck}"
    if not (Path(python).is_file() and os.access(python, os.X_OK)):
        return None, None, f"PYTHON_EXE {python} is not an executable file"
    return deck, python, ""


def _run(command, console):
    """Run in its own process group; the deck starts klayout through a shell."""
    with open(console, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            return process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def _verdict(log):
    """Match or mismatch from the deck's layout log, or None."""
    try:
        lines = [line.rstrip() for line in log.read_text(errors="replace").splitlines()]
    except OSError:
        return None
    matched    = any(line.endswith(MATCH_LINE) for line in lines)
    mismatched = any(line.endswith(MISMATCH_LINE) for line in lines)
    if matched == mismatched:
        return None
    return MATCH if matched else MISMATCH


def check(cell, layouts=LAYOUTS, schematics=SCHEMATIC, runs=RUNS):
    """Run the kit deck on one cell; match, mismatch or cannot run."""
    start = time.monotonic()

    def result(verdict, detail, run_dir=None):
        return Result(cell, verdict, detail, time.monotonic() - start, run_dir)

    if not CELL_NAME.match(cell):
        return result(CANNOT, "cell name is not a plain name")
    run_dir = Path(runs) / cell
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    gds = Path(layouts) / f"{cell}.gds"
    cdl = Path(schematics) / f"{cell}.cdl"
    if not gds.is_file():
        return result(CANNOT, f"no layout {gds}", run_dir)
    if not cdl.is_file():
        return result(CANNOT, f"no schematic {cdl}", run_dir)
    deck, python, problem = _deck()
    if problem:
        return result(CANNOT, problem, run_dir)

    command = [python, str(deck),
               f"--layout={gds.resolve()}",
               f"--netlist={cdl.resolve()}",
               f"--topcell={cell}",
               f"--run_dir={run_dir.resolve()}",
               "--run_mode=deep"]
    console = run_dir / "console.log"
    try:
        code = _run(command, console)
    except OSError as error:
        return result(CANNOT, f"cannot start the deck ({error})", run_dir)
    if code is None:
        return result(CANNOT, f"no end after {TIMEOUT} s, see {console}", run_dir)

    # the deck names its layout log after the GDS file
    verdict = _verdict(run_dir / f"{gds.stem}.log")
    if verdict is None:
        return result(CANNOT, f"exit {code} and no verdict, see {console}", run_dir)
    if verdict == MATCH and code != 0:
        return result(CANNOT, f"match logged but exit {code}, see {console}", run_dir)
    if verdict == MISMATCH:
        return result(MISMATCH, f"see {run_dir / (gds.stem + '.lvsdb')}", run_dir)
    return result(MATCH, "", run_dir)


def listed(path):
    """Cells whose kit LVS miss is a row kitlvs:CELL of the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"kitlvs: cannot read pending list {path} ({error.strerror})")
    cells = set()
    for line in lines:
        key = line.split("#", 1)[0].split(None, 1)[0] if line.split("#", 1)[0].strip() else ""
        if key.startswith("kitlvs:"):
            cells.add(key.split(":", 1)[1])
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tailcheck.kitlvs",
                                     description="the kit's KLayout LVS deck on each drawn cell")
    parser.add_argument("names", nargs="*", metavar="CELL")
    parser.add_argument("--cells", nargs="+", default=[], metavar="CELL")
    parser.add_argument("--layouts", default=str(LAYOUTS), help="folder of CELL.gds")
    parser.add_argument("--schematics", default=str(SCHEMATIC), help="folder of CELL.cdl")
    parser.add_argument("--runs", default=str(RUNS), help="folder of run folders")
    parser.add_argument("--pending", default=None, help="pending list whose kitlvs:CELL rows are listed misses")
    args  = parser.parse_args(argv)
    cells = args.names + args.cells
    if not cells:
        parser.print_usage(sys.stderr)
        print("kitlvs: no cells given", file=sys.stderr)
        return 2

    try:
        misses = listed(args.pending) if args.pending else set()
    except SystemExit as error:
        print(error, file=sys.stderr)
        return 2

    results, stale = [], []
    for cell in cells:
        outcome = check(cell, args.layouts, args.schematics, args.runs)
        line = outcome.line()
        if cell in misses and outcome.verdict == MISMATCH:
            line += " [listed miss, pending row kitlvs:" + cell + "]"
        elif cell in misses and outcome.verdict == MATCH:
            stale.append(cell)
            line += " [pending row kitlvs:" + cell + " lists a miss that no longer happens]"
        print(line, flush=True)
        results.append(outcome)

    verdicts = {outcome.verdict for outcome in results}
    if CANNOT in verdicts:
        return 2
    if any(o.verdict == MISMATCH and o.cell not in misses for o in results) or stale:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
