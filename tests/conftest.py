# ==============================================================================
# conftest.py : shared fixtures and the listed misses
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from tailcheck import ROOT
from tailcheck import catalog as catalog_module
from tailcheck import rules as rules_module
from tailcheck.draw import Canvas, frame, via1
from tailcheck.views import lef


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
# A signal pin beside a Via1 of another net
# ------------------------------------------------------------------------------
LANDING_CASES = ROOT / "tests" / "cases" / "landing"


@pytest.fixture
def via1_beside(tmp_path, rules):
    """LEF of land_via1: pin A with two landings, a Via1 of another net gap nm above the one at x = 0.96 um."""
    def draw(gap):
        canvas = Canvas(rules, "land_via1")
        frame(canvas, 4)
        pin = canvas.rect("Metal1", 335, 1575, 1105, 1785)
        canvas.pin("Metal1", "A", pin)

        # landings at x = 0.48 and 0.96 um, cut centres at y = 1.68 um
        y = 1680 + rules.nm("via1_size") + gap
        via1(canvas, 960, y)
        canvas.rect("Metal1", 710, y - 105, 1210, y + 105)
        canvas.rect("Metal2", 600, y - 100, 1320, y + 100)
        folder  = tmp_path / f"gap_{gap}"
        gds     = canvas.write(folder / "land_via1.gds")
        catalog = catalog_module.load(LANDING_CASES / "catalog.toml")
        return lef.write(gds, folder, rules, catalog)
    return draw


# ------------------------------------------------------------------------------
# QA cases made by their generators, once a run
# ------------------------------------------------------------------------------
QA_CASES = ROOT / "tests" / "cases" / "qa"


class Generated:
    """GDS files one generator run writes into a folder."""

    def __init__(self, script, folder, command, env=None, error=None):
        self.script  = script
        self.folder  = folder
        self.error   = error
        self.process = None
        if error is None:
            try:
                self.process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                                stderr=subprocess.PIPE, text=True)
            except OSError as caught:
                self.error = f"{type(caught).__name__}: {caught}"

    def wait(self):
        """The finished run; a failure is kept for every case of it."""
        if self.process is not None:
            process, self.process = self.process, None
            try:
                _, stderr = process.communicate(timeout=600)
            except subprocess.TimeoutExpired:
                process.kill()
                process.communicate()
                self.error = "no exit within 600 s"
            else:
                if process.returncode:
                    self.error = f"exit {process.returncode}: {stderr.strip()}"
        return self

    def stop(self):
        """A run no test waited for is ended, not awaited."""
        if self.process is not None:
            self.process.kill()
            self.process.communicate()
            self.process = None

    def __call__(self, name):
        """Path of one case; the test fails if the generator failed or did not write it."""
        path = self.wait().folder / f"{name}.gds"
        if self.error:
            pytest.fail(f"{self.script.name} failed, so {path.name} is missing ({self.error})", pytrace=False)
        if not path.is_file():
            pytest.fail(f"{self.script.name} ran but wrote no {path.name} into {self.folder}", pytrace=False)
        return path


@pytest.fixture(scope="session")
def generators(request, tmp_path_factory):
    """Generators the selected tests need, started together so that the KLayout run overlaps the tests."""
    wanted = {name for item in request.session.items for name in getattr(item, "fixturenames", ())}
    made   = {}
    if "qa_cases" in wanted:
        script = QA_CASES / "make_cases.py"
        folder = tmp_path_factory.mktemp("qa_cases")
        made["make_cases"] = Generated(script, folder, [sys.executable, str(script), str(folder)])

    # the kit's PCells need its klayout folder
    if "pcell_cases" in wanted:
        script = QA_CASES / "pcell_mirror.py"
        folder = tmp_path_factory.mktemp("pcell_cases")
        root   = Path(os.environ.get("PDK_ROOT", ""))
        env    = dict(os.environ, KLAYOUT_PATH=str(root / "ihp-sg13g2" / "libs.tech" / "klayout"))
        run    = ["klayout", "-zz", "-r", str(script), "-rd", f"out={folder / 'pcell_mirror.gds'}"]
        unset  = None if os.environ.get("PDK_ROOT") else "PDK_ROOT is not set"
        made["pcell_mirror"] = Generated(script, folder, run, env, unset)
    yield made
    for generated in made.values():
        generated.stop()


@pytest.fixture(scope="session")
def qa_cases(generators):
    return generators["make_cases"].wait()


@pytest.fixture(scope="session")
def pcell_cases(generators):
    return generators["pcell_mirror"].wait()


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
