# ==============================================================================
# cli.py : tailcheck command line
# ==============================================================================
import argparse
import sys
from pathlib import Path

from tailcheck import catalog as catalog_module
from tailcheck import rules as rules_module
from tailcheck.catalog import CatalogError
from tailcheck.cells import GENERATORS, CellError, build
from tailcheck.char.runner import RunError
from tailcheck.draw import DrawError
from tailcheck.qa import run as qa_run
from tailcheck.rules import RuleError
from tailcheck.views.lef import LefError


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

    qa = sub.add_parser("qa", help="run the QA rules R1 and R2 on GDS cells")
    qa_run.add_arguments(qa)
    qa.set_defaults(run=qa_run.main)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (RuleError, CatalogError, DrawError, RunError, CellError, LefError) as error:
        print(f"tailcheck: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
