# ==============================================================================
# cli.py : tailcheck command line
# ==============================================================================
import argparse
import sys
import time
from pathlib import Path

from tailcheck import catalog as catalog_module
from tailcheck import rules as rules_module
from tailcheck.catalog import CatalogError
from tailcheck.cells import GENERATORS, CellError, build
from tailcheck.char.arcs import CharError
from tailcheck.char.edges import EdgeError
from tailcheck.char.plan import PlanError
from tailcheck.char.runner import RunError
from tailcheck.char.waves import MeasureError
from tailcheck.draw import DrawError
from tailcheck.qa import run as qa_run
from tailcheck.rules import RuleError
from tailcheck.views.lef import LefError
from tailcheck.views.liberty import LibertyError


def _draw(args):
    rules   = rules_module.load(args.rules)
    catalog = catalog_module.load(args.catalog)
    names   = args.cells or sorted(GENERATORS)
    for name in names:
        cv = build(name, rules, catalog)
        path = cv.write(Path(args.out) / f"{name}.gds")
        print(f"draw: {name} -> {path}")
    return 0


def _lef(args):
    from tailcheck.views import lef
    rules   = rules_module.load(args.rules)
    catalog = catalog_module.load(args.catalog)
    for gds in args.gds:
        path = lef.write(Path(gds), Path(args.out), rules, catalog)
        print(f"lef: {gds} -> {path}")
    return 0


def _bench(args):
    from tailcheck.char import runner
    corners = runner.corners()
    if args.corner not in corners:
        raise runner.RunError(f"no corner '{args.corner}' in {runner.LIMITS}")
    figures = runner.run(args.deck, args.netlist, corners[args.corner],
                         Path(args.run_dir) / Path(args.deck).stem / args.corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _char(args):
    from tailcheck.char import library, plan, runner
    from tailcheck.views import liberty
    config  = plan.read_config()
    catalog = catalog_module.load(args.catalog)
    listed  = config.get("library", {}).get("cells", [])
    cells   = args.cells or [cell for cell in listed if cell in plan.PLANS]
    corners = args.corners or list(runner.corners())
    workers = args.workers or library.default_workers()

    start  = time.monotonic()
    tables = library.characterise(cells, corners, workers)
    for path in library.write_tables(tables, args.tables):
        print(f"char: tables -> {path}")
    for name, table in tables.items():
        path = liberty.write(table, f"cml_{name}", listed, catalog, args.lef, args.lib)
        print(f"char: liberty -> {path}")
    print(f"char: {', '.join(cells)} at {', '.join(corners)} on {workers} workers in "
          f"{time.monotonic() - start:.1f} s")
    return 0


def _verilog(args):
    from tailcheck.char import plan
    from tailcheck.views import verilog
    cells = args.cells or plan.read_config().get("library", {}).get("cells", [])
    for path in verilog.write(cells, args.lib, args.out):
        print(f"verilog: {args.lib} -> {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tailcheck", description="CML cells and QA decks for SG13G2")
    parser.add_argument("--rules", default=None, help="rule table (default rules/sg13g2.toml)")
    parser.add_argument("--catalog", default=None, help="cell catalogue (default cells/catalog.toml)")
    sub = parser.add_subparsers(dest="command", required=True)

    draw = sub.add_parser("draw", help="draw cells into GDS")
    draw.add_argument("cells", nargs="*")
    draw.add_argument("--out", default="build/gds")
    draw.set_defaults(run=_draw)

    lef = sub.add_parser("lef", help="write LEF abstracts from drawn GDS")
    lef.add_argument("gds", nargs="+")
    lef.add_argument("--out", default="build/lef")
    lef.set_defaults(run=_lef)

    bench = sub.add_parser("bench", help="run one of the library's own benches")
    bench.add_argument("deck")
    bench.add_argument("--corner", default="tt")
    bench.add_argument("--netlist", nargs="*", default=["build/extracted/cml_buf_1.spice"])
    bench.add_argument("--run_dir", default="build/bench")
    bench.set_defaults(run=_bench)

    char = sub.add_parser("char", help="characterise cells and write their Liberty files")
    char.add_argument("cells", nargs="*")
    char.add_argument("--corners", nargs="*", default=None)
    char.add_argument("--workers", type=int, default=0, help="parallel runs (default: one a core)")
    char.add_argument("--tables", default="build/tables")
    char.add_argument("--lib", default="build/lib")
    char.add_argument("--lef", default="build/lef")
    char.set_defaults(run=_char)

    models = sub.add_parser("verilog", help="write Verilog models with specify delays from Liberty")
    models.add_argument("cells", nargs="*")
    models.add_argument("--lib", default="build/lib/cml_tt.lib")
    models.add_argument("--out", default="build/verilog")
    models.set_defaults(run=_verilog)

    qa = sub.add_parser("qa", help="run the QA rules R1 and R2 on GDS cells")
    qa_run.add_arguments(qa)
    qa.set_defaults(run=qa_run.main)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (RuleError, CatalogError, DrawError, RunError, CellError, LefError, PlanError, CharError, EdgeError,
            MeasureError, LibertyError) as error:
        print(f"tailcheck: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
