# ==============================================================================
# access.py : router access to the pins of each row cell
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
from tailcheck.block import DEF_ORIENTS

SCRIPT    = ROOT / "block" / "access.tcl"
LEFS      = ROOT / "build" / "lef"
RUNS      = ROOT / "build" / "access"
TIMEOUT   = 1800                # hang guard only
CELL_NAME = re.compile(r"^[A-Za-z0-9_]+$")

# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
# lines of the run log; instances are named u_ and their orientation
NO_ACCESS  = re.compile(r"No access point for u_(\w+)/(\w+)\b")
ITERATION  = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
PINS       = re.compile(r"^access: (\w+) pins(?: (.*))?$")
COUNTS     = re.compile(r"^access: (\w+) violations (\d+) unrouted (\d+)$")
DONE       = re.compile(r"^access: (\w+) done$")
ERROR      = re.compile(r"^access: error: (.+)$")


@dataclass(frozen=True)
class Log:
    cell:       str
    pins:       tuple | None    # pins on top ports, None when not logged
    no_access:  tuple           # (orientation, pin) of each DRT-0073 message
    iterations: tuple           # violations after each detailed routing iteration
    violations: int | None
    unrouted:   int | None
    done:       bool
    problems:   tuple           # script errors and unparsed lines

    def faults(self):
        """Every reason the log fails; empty for a clean run."""
        faults = list(self.problems)
        orients = {}
        for orient, pin in self.no_access:
            orients.setdefault(pin, []).append(orient)
        for pin, found in orients.items():
            faults.append(f"no access point for {pin} ({' '.join(sorted(set(found)))})")
        if self.pins is None:
            faults.append("no pin list")
        elif self.pins and not self.iterations and not self.no_access:
            faults.append("no detailed routing iteration")
        if self.iterations and self.iterations[-1] != 0:
            faults.append(f"{self.iterations[-1]} violations after the last routing iteration")
        if self.violations is None or self.unrouted is None:
            faults.append("no violation count")
        else:
            if self.violations:
                faults.append(f"{self.violations} routing violations")
            if self.unrouted:
                faults.append(f"{self.unrouted} unrouted nets")
        if not self.done:
            faults.append("no end line")
        return faults


def parse(text, cell):
    """The summary of one run log of block/access.tcl."""
    pins, no_access, iterations, problems = None, [], [], []
    violations = unrouted = None
    done = False
    if not text.strip():
        problems.append("empty log")
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("Error:"):
            problems.append(line)
            continue
        if "DRT-0073" in line:
            found = NO_ACCESS.search(line)
            if found:
                no_access.append((found.group(1), found.group(2)))
            else:
                problems.append(f"unparsed line '{line}'")
            continue
        if line.startswith("[ERROR"):
            problems.append(line)
            continue
        if "DRT-0199" in line:
            found = ITERATION.search(line)
            if found:
                iterations.append(int(found.group(1)))
            else:
                problems.append(f"unparsed line '{line}'")
            continue
        if not line.startswith("access:"):
            continue
        error = ERROR.match(line)
        if error:
            problems.append(error.group(1))
            continue
        matched = [m for m in (PINS.match(line), COUNTS.match(line), DONE.match(line)) if m]
        if not matched:
            problems.append(f"unparsed line '{line}'")
            continue
        found = matched[0]
        if found.group(1) != cell:
            problems.append(f"line of another cell '{line}'")
        elif found.re is PINS:
            pins = tuple((found.group(2) or "").split())
        elif found.re is COUNTS:
            violations, unrouted = int(found.group(2)), int(found.group(3))
        else:
            done = True
    return Log(cell, pins, tuple(no_access), tuple(iterations), violations, unrouted, done, tuple(problems))


def read(path, cell):
    """The log at path, parsed; an unreadable log is a problem."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        return Log(cell, None, (), (), None, None, False, (f"cannot read log {path} ({error.strerror})",))
    return parse(text, cell)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Result:
    cell:    str
    alone:   tuple              # the pins routed alone, or none for all
    pins:    tuple | None       # pins the run put on top ports
    faults:  tuple
    seconds: float
    run_dir: Path | None

    def line(self):
        name    = f"{self.cell} ({' '.join(self.alone)} alone)" if self.alone else self.cell
        verdict = "clean" if not self.faults else "failed: " + "; ".join(self.faults)
        return f"access: {name} {verdict} ({self.seconds:.1f} s)"


def _openroad(command, environment, console):
    """Exit of OpenROAD in its own process group, or None after the hang guard."""
    with open(console, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=environment, start_new_session=True)
        try:
            return process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def run(cell, lefs=LEFS, runs=RUNS, pins=()):
    """Route one cell in four orientations; pins limits the ports to those named."""
    start = time.monotonic()

    def result(faults, log=None, run_dir=None):
        return Result(cell, tuple(pins), log.pins if log else None, tuple(faults), time.monotonic() - start,
                      run_dir)

    if not CELL_NAME.match(cell) or not all(CELL_NAME.match(pin) for pin in pins):
        return result(["cell or pin name is not a plain name"])
    lef = Path(lefs) / f"{cell}.lef"
    if not lef.is_file():
        return result([f"no LEF {lef}"])
    if not SCRIPT.is_file():
        return result([f"no script {SCRIPT}"])
    if not os.environ.get("PDK_ROOT"):
        return result(["PDK_ROOT is not set"])
    openroad = shutil.which("openroad")
    if openroad is None:
        return result(["openroad is not on PATH"])

    run_dir = Path(runs) / (cell if not pins else f"{cell}.{'.'.join(pins)}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    environment = dict(os.environ, ACCESS_CELL=cell, ACCESS_LEF=str(lef.resolve()),
                       ACCESS_RUN=str(run_dir.resolve()), ACCESS_PINS=" ".join(pins))
    console = run_dir / "access.log"
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    try:
        code = _openroad(command, environment, console)
    except OSError as error:
        return result([f"cannot start openroad ({error.strerror})"], run_dir=run_dir)

    log    = read(console, cell)
    faults = log.faults()
    if code is None:
        faults.insert(0, f"no end after {TIMEOUT} s")
    elif code != 0:
        faults.insert(0, f"openroad exit {code}, see {console}")
    elif log.done and faults:
        faults.insert(0, f"exit 0 with faults, see {console}")
    return result(faults, log, run_dir)


def each_pin(cell, lefs=LEFS, runs=RUNS):
    """One run for each pin alone, so every pin without access is named."""
    whole = run(cell, lefs, runs)
    if whole.pins is None:
        return [whole]
    return [whole] + [run(cell, lefs, runs, (pin,)) for pin in whole.pins]


# ------------------------------------------------------------------------------
# A routed block
# ------------------------------------------------------------------------------
# lines of block/place_route.tcl; the router names instances, which the DEF maps to masters
BLOCK_COUNTS    = re.compile(r"^place_route: violations (\d+) unrouted (\d+) no_access (\d+) errors (\d+)$")
BLOCK_DONE      = "place_route: step done"
BLOCK_NO_ACCESS = re.compile(r"No access point for (\S+)/(\w+)\b")
ORIENTS         = ("R0", "MX", "MY", "R180")


def block_faults(routed, text, cell, pins):
    """Why a routed block's DEF and log do not show router access to every signal pin of one master in
    four orientations; pins names the master's signal pins."""
    faults, counts, done = [], None, False
    named = {}
    for line in text.splitlines():
        line = line.rstrip()
        if "DRT-0073" in line:
            found = BLOCK_NO_ACCESS.search(line)
            if not found:
                faults.append(f"unparsed line '{line}'")
            elif found.group(1) not in routed.components:
                faults.append(f"no access point for {found.group(1)}/{found.group(2)}, an instance the DEF lacks")
            elif routed.components[found.group(1)] == cell:
                named.setdefault(found.group(2), set()).add(found.group(1))
        elif line.startswith("place_route: violations"):
            match = BLOCK_COUNTS.match(line)
            if not match:
                faults.append(f"unparsed line '{line}'")
            else:
                counts = tuple(int(value) for value in match.groups())
        elif line.startswith(BLOCK_DONE):
            done = True
    for pin, instances in sorted(named.items()):
        faults.append(f"no access point for {pin} ({' '.join(sorted(instances))})")
    if counts is None:
        faults.append("no violation count")
    elif any(counts):
        faults.append("the block is not clean: violations {} unrouted {} no_access {} errors {}".format(*counts))
    if not done:
        faults.append("no end line")

    # every orientation, every signal pin on a routed net
    instances = sorted(name for name, master in routed.components.items() if master == cell)
    placed    = {routed.orients.get(name) for name in instances}
    missing   = [orient for orient in ORIENTS if orient not in {DEF_ORIENTS.get(o) for o in placed}]
    if not instances:
        faults.append(f"the block places no {cell}")
    elif missing:
        faults.append(f"{cell} is not placed in {' '.join(missing)}")
    joined = {(instance, pin): net for net, found in routed.connections.items() for instance, pin in found}
    for orient in ORIENTS:
        chosen = [name for name in instances if DEF_ORIENTS.get(routed.orients.get(name)) == orient]
        for pin in pins:
            nets = [joined.get((name, pin)) for name in chosen]
            if chosen and not any(net and routed.routes.get(net) for net in nets):
                faults.append(f"pin {pin} is routed on no instance placed {orient}")
    return faults


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tailcheck.access",
                                     description="router access to every pin of each row cell")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lefs", default=str(LEFS), help="folder of CELL.lef")
    parser.add_argument("--runs", default=str(RUNS), help="folder of run folders")
    parser.add_argument("--each_pin", action="store_true", help="also route each pin alone")
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        results = each_pin(cell, args.lefs, args.runs) if args.each_pin else [run(cell, args.lefs, args.runs)]
        for outcome in results:
            print(outcome.line(), flush=True)
            failed = failed or bool(outcome.faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
