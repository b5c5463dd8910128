# ==============================================================================
# report.py : marker databases and summary of a QA run
# ==============================================================================
import klayout.db as kdb
import klayout.rdb as rdb

from tailcheck.qa import resolve
from tailcheck.qa.extract import DBU

GENERATOR = "tailcheck qa"
RULES     = {
    "R1": "replica: every mirror output and tail has a replica of equal W, L, nf, gate direction, oxide and "
          "source net within d_replica, and their count is the catalogue's n",
    "R2": "bias port: every bias input is the drain of a diode-connected device, on its own bias track; every "
          "bias output is the drain of a mirror output and reaches no gate",
}
COLUMNS   = ("cell", "references", "mirror_outputs", "tails", "judged", "bias_inputs", "bias_pins",
             "bias_outputs", "bias_output_pins", "R1", "R2")


def _um(value):
    return float(value) * DBU


# ------------------------------------------------------------------------------
# Marker database
# ------------------------------------------------------------------------------
def markers(path, gds, cell, findings, placements=None):
    """One report database a cell, one category a rule; with placements, one item a finding and placement."""
    database = rdb.ReportDatabase(f"{GENERATOR} {cell}")
    database.generator     = GENERATOR
    database.original_file = str(gds)
    database.top_cell_name = cell
    database.description   = f"QA rules {', '.join(RULES)} on {cell}"
    target     = database.create_cell(cell)
    categories = {}
    for rule, text in RULES.items():
        categories[rule] = database.create_category(rule)
        categories[rule].description = text
    for finding, unit, trans, where in placements or [(f, cell, kdb.Trans(), "") for f in findings]:
        item = database.create_item(target.rdb_id(), categories[finding.rule].rdb_id())
        item.add_value(f"{unit} {where}: {finding.message}" if where else finding.message)
        for box in finding.boxes:
            box = box.transformed(trans)
            item.add_value(kdb.DBox(_um(box.left), _um(box.bottom), _um(box.right), _um(box.top)))
        if finding.line:
            ends = [kdb.DTrans(trans) * kdb.DPoint(float(x), float(y)) for x, y in finding.line]
            item.add_value(kdb.DEdge(_um(ends[0].x), _um(ends[0].y), _um(ends[1].x), _um(ends[1].y)))
    database.save(str(path))
    return path


def placed(run_dir, results, units, tops=()):
    """A report database for each top that places judged cells, with markers at every placement and the
    findings on the top's own shapes; tops holds (GDS, result) of those."""
    by_top = {}
    for result, (gds, unit) in zip(results, units):
        for placement in result["placements"]:
            where = f"placed {placement.how} at ({placement.trans.disp.x}, {placement.trans.disp.y}) nm " \
                    f"{resolve.orientation(placement.trans)}"
            entry = by_top.setdefault(placement.top, (gds, []))
            entry[1].extend((f, unit.name, placement.trans, where) for f in result["findings"])
    for gds, result in tops:
        entry = by_top.setdefault(result["cell"], (gds, []))
        entry[1].extend((f, result["cell"], kdb.Trans(), "") for f in result["findings"])
    written = []
    for top, (gds, items) in sorted(by_top.items()):
        written.append((top, markers(run_dir / f"{top}.lyrdb", gds, top, [], items)))
    return written


# ------------------------------------------------------------------------------
# Summary and cell table
# ------------------------------------------------------------------------------
def summary(path, results, skipped, listed=()):
    """One line a finding, then placements, notes, and skipped and listed cells."""
    lines = []
    for result in results:
        lines += [f"{result['cell']} {f.rule} {f.message}" for f in result["findings"]]
    for result in results:
        lines += [f"{result['cell']} placed {p.text()}" for p in result.get("placements", ())]
    for result in results:
        lines += [f"{result['cell']} note {note}" for note in result["notes"]]
    lines += [f"{name} skipped no catalogue or bias table entry" for name in skipped]
    lines += [f"{name} listed {why}" for name, why in listed]
    path.write_text("".join(line + "\n" for line in lines))
    return path


def table(path, results):
    """Counts a cell and rule, aligned."""
    rows   = [COLUMNS] + [tuple(str(result["counts"][column]) for column in COLUMNS) for result in results]
    widths = [max(len(row[k]) for row in rows) for k in range(len(COLUMNS))]
    path.write_text("".join("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() + "\n"
                            for row in rows))
    return path
