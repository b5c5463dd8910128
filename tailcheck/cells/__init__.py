# ==============================================================================
# cells : one generator a cell
# ==============================================================================
from tailcheck import catalog as catalog_module
from tailcheck import rules as rules_module
from tailcheck.cells import cml_buf, cml_dlat, cml_ibias, cml_tap

GENERATORS = {
    "cml_buf_1":   cml_buf.build_1,
    "cml_dlat_1":  cml_dlat.build_1,
    "cml_ibias_4": cml_ibias.build_4,
    "cml_tap":     cml_tap.build,
}


class CellError(Exception):
    """A cell that has no generator."""


def build(name, rules=None, catalog=None):
    """Draw one cell; its catalogue entry must exist."""
    rules   = rules or rules_module.load()
    catalog = catalog or catalog_module.load()
    entry   = catalog.entry(name)
    if name not in GENERATORS:
        raise CellError(f"cell '{name}' has no generator")
    return GENERATORS[name](rules, entry)
