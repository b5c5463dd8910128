# ==============================================================================
# run_qa.py : QA rules R1 and R2 under klayout -b -r
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLAGS = ("cell", "run_dir", "bias_table", "rules", "catalog", "netlist", "bias_ports")


def _networkx():
    """networkx from the project's venv when KLayout's own Python lacks it."""
    try:
        import networkx  # noqa: F401
        return True
    except ImportError:
        pass
    # Appended, not prepended, so that KLayout's own klayout module stays first.
    for site in sorted((ROOT / ".venv" / "lib").glob("python3*/site-packages")):
        sys.path.append(str(site))
    try:
        import networkx  # noqa: F401
        return True
    except ImportError:
        return False


def _argv(values):
    argv = []
    if values.get("path"):
        argv.append(values["path"])
    for flag in FLAGS:
        if values.get(flag):
            argv += [f"--{flag}", values[flag]]
    if values.get("any") not in (None, "", "0", "false"):
        argv.append("--any")
    return argv


def _main():
    sys.path.insert(0, str(ROOT))
    if not _networkx():
        print("run_qa: networkx is missing; run make install", file=sys.stderr)
        return 2
    try:
        from tailcheck.qa import run
    except Exception as error:
        print(f"run_qa: cannot load the deck ({type(error).__name__}: {error})", file=sys.stderr)
        return 2
    values = {name: globals().get(name) for name in ("path", "any") + FLAGS}
    if not values["path"] and not values["netlist"]:
        print("run_qa: no GDS or netlist given; pass -rd path=GDS or -rd netlist=FILE", file=sys.stderr)
        return 2
    try:
        args = run.parser().parse_args(_argv(values))
    except SystemExit:
        return 2
    return run.main(args)


sys.exit(_main())
