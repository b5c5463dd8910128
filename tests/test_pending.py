# ==============================================================================
# test_pending.py : rows of the pending list name real items
# ==============================================================================
import re

from conftest import MISS, PENDING, listed_misses
from tailcheck import ROOT

KEY = re.compile(r"^[A-Za-z0-9_]+:\S+$")


def test_rows_have_key_and_reason():
    for number, line in enumerate(PENDING.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        assert KEY.match(words[0]), f"pending line {number}: key '{words[0]}' is not NAME:ITEM"
        assert len(words) == 2 and words[1].strip(), f"pending line {number}: row {words[0]} has no reason"


def test_listed_misses_name_tests():
    for nodeid in listed_misses():
        path, _, name = nodeid.partition("::")
        test = name.split("[")[0]
        source = ROOT / path
        assert source.is_file(), f"pending row {MISS}{nodeid}: no file {path}"
        assert re.search(rf"^def {re.escape(test)}\(", source.read_text(), re.MULTILINE), \
            f"pending row {MISS}{nodeid}: no test {test} in {path}"


def test_listed_misses_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\ntest:tests/test_x.py::test_y   a reason\nrow:z   other\n")
    assert listed_misses(pending) == {"tests/test_x.py::test_y": "a reason"}
