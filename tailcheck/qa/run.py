# ==============================================================================
# run.py : QA run over the cells of GDS files
# ==============================================================================
import argparse
import fnmatch
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tailcheck import ROOT
from tailcheck import catalog as catalog_module
from tailcheck import rules as rules_module
from tailcheck.catalog import CatalogError
from tailcheck.qa import QaError, bias, block, extract, replica, report, resolve, tracks
from tailcheck.qa import graph as net_graph
from tailcheck.rules import RuleError

RUN_DIR   = "build/qa"
KIT_TABLE = ROOT / "cells" / "sg13g2_stdcell.toml"     # names the kit cells a layout may place


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
def add_arguments(parser):
    parser.add_argument("gds", nargs="*", help="GDS files to check")
    parser.add_argument("--path", action="append", default=[], help="a GDS file, as run_drc.py takes it")
    parser.add_argument("--cell", "--topcell", dest="cell", default=None, help="check this cell only")
    parser.add_argument("--run_dir", default=RUN_DIR, help=f"run folder (default {RUN_DIR})")
    parser.add_argument("--any", action="store_true",
                        help="list top cells and flat regions without an entry as skipped instead of failing")
    parser.add_argument("--bias_table", default=None,
                        help="TOML table of bias inputs and n for cells outside the catalogue")
    parser.add_argument("--netlist", default=None,
                        help="structural Verilog netlist of a block, for the block form of R2")
    parser.add_argument("--bias_ports", default=None,
                        help=f"bias port directions of the block (default NETLIST with {block.PORTS_SUFFIX})")
    parser.add_argument("--lef_dir", default=str(resolve.LEFS),
                        help="folder of NAME.lef, whose SIZE a flat region must have to take a master's name")


def parser():
    top = argparse.ArgumentParser(prog="tailcheck qa", description="QA rules R1 and R2 on GDS cells and blocks")
    top.add_argument("--rules", default=None, help="rule table (default rules/sg13g2.toml)")
    top.add_argument("--catalog", default=None, help="cell catalogue (default cells/catalog.toml)")
    add_arguments(top)
    return top


# ------------------------------------------------------------------------------
# What a judged cell must hold
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Spec:
    bias_inputs:     tuple
    current_outputs: tuple = ()
    pairs:           tuple = ()
    n:               int = 0


def load_table(path):
    """Bias inputs and n by cell name pattern, for cells outside the catalogue."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise QaError(f"bias table {path}: file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise QaError(f"bias table {path}: not valid TOML ({error})") from None
    if set(data) != {"bias_inputs", "n"} or not all(isinstance(data[key], dict) for key in data):
        raise QaError(f"bias table {path}: expected two tables, [bias_inputs] and [n], of cell name patterns")
    if set(data["bias_inputs"]) != set(data["n"]):
        odd = sorted(set(data["bias_inputs"]) ^ set(data["n"]))
        raise QaError(f"bias table {path}: [bias_inputs] and [n] name other patterns ({', '.join(odd)})")
    table = {}
    for pattern, ports in data["bias_inputs"].items():
        if not (isinstance(ports, list) and all(isinstance(p, str) and p for p in ports)):
            raise QaError(f"bias table {path}: '{pattern}' must list port names")
        count = data["n"][pattern]
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise QaError(f"bias table {path}: n of '{pattern}' must be a whole number of at least 0")
        table[pattern] = Spec(tuple(ports), n=count)
    return table


def spec_of(name, catalog, table):
    """What a cell must hold, from the catalogue or the bias table; None without an entry."""
    if name in catalog:
        entry = catalog.entry(name)
        return Spec(entry.bias_inputs, entry.current_outputs, entry.pairs, entry.n)
    matches = [pattern for pattern in table if fnmatch.fnmatchcase(name, pattern)]
    if len(matches) > 1:
        raise QaError(f"cell '{name}' matches more than one bias table pattern: {', '.join(matches)}")
    return table[matches[0]] if matches else None


# ------------------------------------------------------------------------------
# Cells of the GDS files
# ------------------------------------------------------------------------------
def name_tests(catalog, table, kit):
    """Name tests: a judged cell (catalogued or in the bias table) and a kit cell."""
    def judged(name):
        return spec_of(name, catalog, table) is not None

    def kit_one(name):
        return spec_of(name, {}, kit) is not None

    return judged, kit_one


def plan(args, catalog, table, kit, rules):
    """Every unit to judge with its GDS, the cells skipped and listed, and the GDS files."""
    paths = [Path(p) for p in list(args.gds) + list(args.path)]
    if not paths and not args.netlist:
        raise QaError("no GDS or netlist given")
    if args.cell and len(paths) != 1:
        raise QaError("--cell takes one GDS")
    entries = {name: catalog.entry(name).ports for name in catalog}
    sizes   = resolve.Sizes(args.lef_dir)
    units, skipped, listed, seen = {}, [], [], {}
    judged, kit_one = name_tests(catalog, table, kit)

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
            # a kit cell given as a top is judged only with a bias table
            found, others = ([], []) if kit_one(name) and not judged(name) else \
                resolve.resolve(layout, name, rules, judged, kit_one, entries, sizes, args.any)
            listed += others
            if not found:
                if args.any and not args.cell:
                    skipped.append(name)
                    continue
                hint = "" if args.cell else "; --any skips cells of other libraries"
                raise QaError(f"cell '{name}' of {path} has no catalogue entry and places no catalogued "
                              f"cell{hint}")
            for unit in found:
                if unit.name in seen and seen[unit.name][0] != path:
                    raise QaError(f"cell '{unit.name}' is in both {seen[unit.name][0]} and {path}")
                if unit.name in seen:
                    seen[unit.name][1].placements += unit.placements
                    continue
                seen[unit.name] = (path, unit)
                units[unit.name] = (path, unit, spec_of(unit.master, catalog, table))
    return list(units.values()), skipped, listed, paths


def check(unit, rules, spec):
    """Both rules on one judged cell."""
    extraction = extract.extract(unit.layout, unit.cell, rules, unit.clip, unit.trans, label=unit.name)
    graph      = net_graph.build(extraction)
    roles      = replica.roles(extraction, graph, spec.pairs)
    found1, counts1 = replica.check(extraction, graph, rules, spec.pairs, spec.n, roles)
    found2, counts2 = bias.check(extraction, graph, rules, spec.bias_inputs, spec.current_outputs,
                                 set(roles.outputs))
    findings = found1 + found2
    counts   = {"cell": unit.name, **counts1, **counts2, "R1": len(found1), "R2": len(found2)}
    return {"cell": unit.name, "findings": findings, "counts": counts, "notes": extraction.notes,
            "placements": unit.placements}


def biased(units):
    """Instances of masters with bias inputs by GDS and top: layout and (master, bias inputs, placement)."""
    tops = {}
    for path, unit, spec in units:
        for placement in unit.placements:
            if placement.how == "instance" and spec.bias_inputs:
                entry = tops.setdefault((path, placement.top), (unit.layout, []))
                entry[1].append((unit.master, spec.bias_inputs, placement))
    return tops


def check_tops(units, rules, stop):
    """R2 on the own Metal3 of every top that places masters with bias inputs."""
    results = []
    for (path, top), (layout, instances) in biased(units).items():
        result = tracks.check(layout, top, rules, stop, instances)
        print(f"qa: {top:<24} R2 {result['counts']['R2']:>2}  bias tracks {result['counts']['bias_bands']} of "
              f"{len(instances)} placed instance(s), against the top's own Metal3")
        for finding in result["findings"]:
            print(f"qa: {top} {finding.rule} {finding.message}")
        results.append((path, result))
    return results


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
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
    kit     = load_table(KIT_TABLE)
    units, skipped, listed, paths = plan(args, catalog, table, kit, rules)
    netlist = block.load(args.netlist, args.bias_ports, catalog, kit) if args.netlist else None

    # rules a cell, then the block
    run_dir.mkdir(parents=True, exist_ok=True)
    if not units and netlist is None:
        report.summary(run_dir / "summary.txt", [], skipped, listed)
        raise QaError(f"no cell of {', '.join(str(p) for p in paths)} has an entry; nothing was checked")
    results = []
    for path, unit, spec in units:
        result = check(unit, rules, spec)
        report.markers(run_dir / f"{unit.name}.lyrdb", path, unit.name, result["findings"])
        results.append(result)
        counts = result["counts"]
        print(f"qa: {unit.name:<24} R1 {counts['R1']:>2}  R2 {counts['R2']:>2}  references {counts['references']}  "
              f"mirror outputs {counts['mirror_outputs']}  tails {counts['tails']}  bias pins "
              f"{counts['bias_pins']}/{counts['bias_inputs']}  bias outputs "
              f"{counts['bias_output_pins']}/{counts['bias_outputs']}")
        for finding in result["findings"]:
            print(f"qa: {unit.name} {finding.rule} {finding.message}")
    judged, kit_one = name_tests(catalog, table, kit)
    tops = check_tops(units, rules, lambda name: judged(name) or kit_one(name))
    for top, path in report.placed(run_dir, results, [(p, u) for p, u, _ in units], tops):
        print(f"qa: markers of {top} at every placement -> {path}")
    results += [result for _, result in tops]
    if netlist is not None:
        result = block.check(netlist)
        results.append(result)
        print(f"qa: {result['cell']:<24} R2 {len(result['findings']):>2}  bias nets {result['counts']['bias_nets']}")
        for finding in result["findings"]:
            print(f"qa: {result['cell']} {finding.rule} {finding.message}")
    report.summary(run_dir / "summary.txt", results, skipped, listed)
    report.table(run_dir / "cells.txt", [r for r in results if "references" in r["counts"]])

    total = sum(len(result["findings"]) for result in results)
    print(f"qa: {len(results)} cell(s) checked, {len(skipped)} skipped, {len(listed)} listed, {total} finding(s) "
          f"-> {run_dir / 'summary.txt'}")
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
