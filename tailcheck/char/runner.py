# ==============================================================================
# runner.py : one ngspice run of a bench on extracted cells
# ==============================================================================
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tailcheck import ROOT, read_text

LIMITS  = ROOT / "signoff" / "tailcheck.limits.toml"
MODELS  = "libs.tech/ngspice/models"
FIGURE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERRORS  = re.compile(r"(^|\s)(error|fatal|could not find|unknown subckt|no such vector)", re.IGNORECASE)
TIMEOUT = 900                   # hang guard only


class RunError(Exception):
    """A bench that cannot run or prints no usable figure."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str


def corners(path=LIMITS):
    """The sign-off corners of the locked specification."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"corners: cannot read {path} ({error})") from None
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                                      temp=float(entry["temp"]), res=entry.get("res", "typ"),
                                      cap=entry.get("cap", "typ"))
    if not found:
        raise RunError(f"corners: {path} names no corner")
    return found


def _pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / MODELS).is_dir():
        raise RunError(f"no ngspice models under {kit / MODELS}")
    return kit


def header(corner):
    models = _pdk() / MODELS
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".option seed=1",
    ])


def simulate(title, body, netlists, corner, run_dir, name="bench"):
    """Run a deck of a title and body lines on the netlists in a fresh folder; return ngspice's output."""
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise RunError(f"{name}: netlist {netlist} not found")
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")

    kit = _pdk()
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")

    deck = [title, header(corner)] + [f".include {Path(n).resolve()}" for n in netlists] + list(body)
    (run_dir / "run.sp").write_text("\n".join(deck) + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=env, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name} at {corner.name}: ngspice did not finish in {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (run_dir / "run.out").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{name} at {corner.name}: ngspice exit {result.returncode}")
    errors(log, f"{name} at {corner.name}")
    return result.stdout


def errors(log, where):
    """The first error line of an ngspice log, raised."""
    bad = [line for line in log.splitlines() if ERRORS.search(line)]
    if bad:
        raise RunError(f"{where}: {bad[0].strip()}")


def run(bench, netlists, corner, run_dir, expect=()):
    """Run a bench deck with the given subcircuit netlists; return its figures."""
    bench = Path(bench)
    if not bench.is_file():
        raise RunError(f"bench {bench}: file not found")
    lines  = bench.read_text().splitlines()
    stdout = simulate(lines[0], lines[1:], netlists, corner, run_dir, name=f"bench {bench.name}")
    return figures(stdout, expect, f"bench {bench.name} at {corner.name}")


def figures(stdout, expect, where):
    """The 'name = number' figures that ngspice printed, all of expect among them."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expect if name not in found]
    if missing or not found:
        raise RunError(f"{where}: no figure {', '.join(missing) or 'at all'}")
    return found


def read_log(path, what, expect=()):
    """Figures of a bench log written by another run, such as the sign-off's."""
    text = read_text(path, RunError, what)
    errors(text, what)
    return figures(text, expect, what)
