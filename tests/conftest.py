# ==============================================================================
# conftest.py : shared fixtures and the listed misses
# ==============================================================================
import klayout.db as kdb
import pytest

from tailcheck import ROOT
from tailcheck import catalog as catalog_module
from tailcheck import rules as rules_module
from tailcheck.draw import Canvas


@pytest.fixture(scope="session")
def rules():
    return rules_module.load()


@pytest.fixture(scope="session")
def catalog():
    return catalog_module.load()


@pytest.fixture
def canvas(rules):
    return Canvas(rules, "probe")


class Measured:
    """A written cell read back with klayout.db, in nm."""

    def __init__(self, path, name, rules):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        assert self.layout.dbu == pytest.approx(0.001)
        self.cell  = self.layout.cell(name)
        self.rules = rules

    def region(self, name):
        index = self.layout.find_layer(*self.rules.layer(name))
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index)).merged()

    def boxes(self, name, region=None):
        region = self.region(name) if region is None else region
        return sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in region.each())


@pytest.fixture
def measure(tmp_path, rules):
    def read(canvas):
        path = canvas.write(tmp_path / f"{canvas.name}.gds")
        return Measured(path, canvas.name, rules)
    return read


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------
PENDING = ROOT / "signoff" / "pending"
MISS    = "test:"


def listed_misses(path=PENDING):
    """Test ids named by test: rows of the pending list, with their reasons."""
    misses = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(MISS):
            misses[words[0][len(MISS):]] = words[1] if len(words) > 1 else ""
    return misses


def pytest_collection_modifyitems(config, items):
    """A listed miss must still fail; one that passes fails, so its row goes."""
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[item.nodeid]}"))
