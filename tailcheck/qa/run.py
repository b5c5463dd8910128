# ==============================================================================
# run.py : QA run over the cells of GDS files
# ==============================================================================
import argparse
import fnmatch
import sys
import tomllib
from pathlib import Path

from tailcheck import catalog as catalog_module
from tailcheck import rules as rules_module
from tailcheck.catalog import CatalogError
from tailcheck.qa import QaError, bias, extract, replica, report
from tailcheck.qa import graph as net_graph
from tailcheck.rules import RuleError

RUN_DIR = "build/qa"


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("gds", nargs="*", help="GDS files to check")
    parser.add_argument("--path", action="append", default=[], help="a GDS file, as run_drc.py takes it")
    parser.add_argument("--cell", "--topcell", dest="cell", default=None, help="check this cell only")
    parser.add_argument("--run_dir", default=RUN_DIR, help=f"run folder (default {RUN_DIR})")
    parser.add_argument("--any", action="store_true",
                        help="list top cells without an entry as skipped instead of failing")
    parser.add_argument("--bias_table", default=None,
                        help="TOML table of bias inputs for cells outside the catalogue")


def parser():
    top = argparse.ArgumentParser(prog="tailcheck qa", description="QA rules R1 and R2 on GDS cells")
    top.add_argument("--rules", default=None, help="rule table (default rules/sg13g2.toml)")
    top.add_argument("--catalog", default=None, help="cell catalogue (default cells/catalog.toml)")
    add_arguments(top)
    return top


# ------------------------------------------------------------------------------
# Bias table of other libraries
# ------------------------------------------------------------------------------
def load_table(path):
    """Bias inputs by cell name pattern, for cells outside the catalogue."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise QaError(f"bias table {path}: file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise QaError(f"bias table {path}: not valid TOML ({error})") from None
    if set(data) != {"bias_inputs"} or not isinstance(data["bias_inputs"], dict):
        raise QaError(f"bias table {path}: expected one table [bias_inputs] of cell name patterns")
    for pattern, ports in data["bias_inputs"].items():
        if not (isinstance(ports, list) and all(isinstance(p, str) and p for p in ports)):
            raise QaError(f"bias table {path}: '{pattern}' must list port names")
    return {pattern: tuple(ports) for pattern, ports in data["bias_inputs"].items()}


def bias_inputs(name, catalog, table):
    """Bias inputs of a cell from the catalogue or the bias table; None without an entry."""
    if name in catalog:
        return catalog.entry(name).bias_inputs
    matches = [pattern for pattern in table if fnmatch.fnmatchcase(name, pattern)]
    if len(matches) > 1:
        raise QaError(f"cell '{name}' matches more than one bias table pattern: {', '.join(matches)}")
    return table[matches[0]] if matches else None


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def plan(args, catalog, table):
    """Every cell to check with its GDS, the cells skipped, and the GDS files."""
    paths = [Path(p) for p in list(args.gds) + list(args.path)]
    if not paths:
        raise QaError("no GDS given")
    if args.cell and len(paths) > 1:
        raise QaError("--cell takes one GDS")
    jobs, skipped, seen = [], [], {}
    for path in paths:
        if not path.is_file():
            raise QaError(f"GDS {path}: file not found")
        layout = extract.read(path)
        if args.cell:
            if layout.cell(args.cell) is None:
                raise QaError(f"GDS {path}: no cell '{args.cell}'")
            names = [args.cell]
        else:
            names = sorted(cell.name for cell in layout.top_cells())
            if not names:
                raise QaError(f"GDS {path}: no cells")
        for name in names:
            if name in seen:
                raise QaError(f"cell '{name}' is in both {seen[name]} and {path}")
            seen[name] = path
            ports = bias_inputs(name, catalog, table)
            if ports is None:
                if args.any and not args.cell:
                    skipped.append(name)
                    continue
                hint = "" if args.cell else "; --any skips cells of other libraries"
                raise QaError(f"cell '{name}' of {path} has no catalogue entry{hint}")
            jobs.append((path, layout, name, ports))
    return jobs, skipped, paths


def check(layout, name, rules, ports):
    """Both rules on one cell."""
    extraction = extract.extract(layout, name, rules)
    graph      = net_graph.build(extraction)
    found1, counts1 = replica.check(extraction, graph, rules)
    found2, counts2 = bias.check(extraction, graph, rules, ports)
    findings = found1 + found2
    counts   = {"cell": name, **counts1, **counts2, "R1": len(found1), "R2": len(found2)}
    return {"cell": name, "findings": findings, "counts": counts, "notes": extraction.notes}


def execute(args):
    # results of an earlier run
    run_dir = Path(args.run_dir)
    for stale in ("summary.txt", "cells.txt"):
        if (run_dir / stale).is_file():
            (run_dir / stale).unlink()

    # inputs
    rules   = rules_module.load(args.rules)
    catalog = catalog_module.load(args.catalog)
    table   = load_table(args.bias_table) if args.bias_table else {}
    jobs, skipped, paths = plan(args, catalog, table)

    # rules a cell
    run_dir.mkdir(parents=True, exist_ok=True)
    if not jobs:
        report.summary(run_dir / "summary.txt", [], skipped)
        raise QaError(f"no cell of {', '.join(str(p) for p in paths)} has an entry; nothing was checked")
    results = []
    for path, layout, name, ports in jobs:
        result = check(layout, name, rules, ports)
        report.markers(run_dir / f"{name}.lyrdb", path, name, result["findings"])
        results.append(result)
        counts = result["counts"]
        print(f"qa: {name:<24} R1 {counts['R1']:>2}  R2 {counts['R2']:>2}  references {counts['references']}  "
              f"mirror outputs {counts['mirror_outputs']}  bias pins {counts['bias_pins']}"
              f"/{counts['bias_inputs']}")
        for finding in result["findings"]:
            print(f"qa: {name} {finding.rule} {finding.message}")
    report.summary(run_dir / "summary.txt", results, skipped)
    report.table(run_dir / "cells.txt", results)

    total = sum(len(result["findings"]) for result in results)
    print(f"qa: {len(results)} cell(s) checked, {len(skipped)} skipped, {total} finding(s) -> "
          f"{run_dir / 'summary.txt'}")
    return 1 if total else 0


def main(args):
    """Exit code: 0 clean, 1 on any finding, 2 when the deck cannot run."""
    try:
        return execute(args)
    except (QaError, RuleError, CatalogError) as error:
        print(f"tailcheck qa: {error}", file=sys.stderr)
        return 2
    except Exception as error:                      # a crash is never a pass
        print(f"tailcheck qa: cannot run ({type(error).__name__}: {error})", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(parser().parse_args()))
