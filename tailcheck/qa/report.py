# ==============================================================================
# report.py : marker databases and summary of a QA run
# ==============================================================================
import klayout.db as kdb
import klayout.rdb as rdb

from tailcheck.qa.extract import DBU

GENERATOR = "tailcheck qa"
RULES     = {
    "R1": "replica: every mirror output has a replica of equal W, L, nf, gate direction and oxide within "
          "d_replica",
    "R2": "bias port: every bias input is the drain of a diode-connected device, on its own bias track",
}
COLUMNS   = ("cell", "references", "mirror_outputs", "bias_inputs", "bias_pins", "R1", "R2")


def _um(value):
    return float(value) * DBU


# ------------------------------------------------------------------------------
# Marker database
# ------------------------------------------------------------------------------
def markers(path, gds, cell, findings):
    """One report database a cell, one category a rule."""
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
    for finding in findings:
        item = database.create_item(target.rdb_id(), categories[finding.rule].rdb_id())
        item.add_value(finding.message)
        for box in finding.boxes:
            item.add_value(kdb.DBox(_um(box.left), _um(box.bottom), _um(box.right), _um(box.top)))
        if finding.line:
            (x1, y1), (x2, y2) = finding.line
            item.add_value(kdb.DEdge(_um(x1), _um(y1), _um(x2), _um(y2)))
    database.save(str(path))
    return path


# ------------------------------------------------------------------------------
# Summary and cell table
# ------------------------------------------------------------------------------
def summary(path, results, skipped):
    """One line a finding, then notes and skipped cells."""
    lines = []
    for result in results:
        lines += [f"{result['cell']} {f.rule} {f.message}" for f in result["findings"]]
    for result in results:
        lines += [f"{result['cell']} note {note}" for note in result["notes"]]
    lines += [f"{name} skipped no catalogue or bias table entry" for name in skipped]
    path.write_text("".join(line + "\n" for line in lines))
    return path


def table(path, results):
    """Counts a cell and rule, aligned."""
    rows   = [COLUMNS] + [tuple(str(result["counts"][column]) for column in COLUMNS) for result in results]
    widths = [max(len(row[k]) for row in rows) for k in range(len(COLUMNS))]
    path.write_text("".join("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() + "\n"
                            for row in rows))
    return path
