# ==============================================================================
# conftest.py : shared rule table and GDS measurement fixtures
# ==============================================================================
import klayout.db as kdb
import pytest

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
