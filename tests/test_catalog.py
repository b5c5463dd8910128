# ==============================================================================
# test_catalog.py : cell catalogue loader, good and bad files
# ==============================================================================
import shutil

import pytest

from tailcheck import catalog as catalog_module
from tailcheck import cells
from tailcheck.catalog import DEFAULT_CATALOG, CatalogError


def edited(tmp_path, old, new):
    """A copy of the real catalogue with the first such text replaced."""
    path = tmp_path / "catalog.toml"
    shutil.copy(DEFAULT_CATALOG, path)
    text = path.read_text()
    assert old in text, f"pattern not in the catalogue: {old}"
    path.write_text(text.replace(old, new, 1))
    return path


def fails(path, *words):
    with pytest.raises(CatalogError) as caught:
        catalog_module.load(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message


# ------------------------------------------------------------------------------
# real catalogue
# ------------------------------------------------------------------------------
def test_real_entries(catalog):
    assert set(catalog) == {"cml_buf_1", "cml_dlat_1", "cml_ibias_4", "cml_tap"}
    buf = catalog.entry("cml_buf_1")
    assert buf.ports == ("A", "A_N", "Y", "Y_N", "IREF", "VDD", "VSS")
    assert buf.pairs == (("A", "A_N"), ("Y", "Y_N"))
    assert buf.tail_na == buf.n * buf.i_ref_na == 100000
    assert catalog.entry("cml_tap").ports == ("VDD", "VSS")
    latch = catalog.entry("cml_dlat_1")
    assert latch.pairs == (("D", "D_N"), ("CK", "CK_N"), ("Q", "Q_N"))
    assert latch.tail_na == latch.n * latch.i_ref_na == 100000
    ibias = catalog.entry("cml_ibias_4")
    assert ibias.bias_inputs == ("IREF",)
    assert ibias.current_outputs == ("IOUT0", "IOUT1", "IOUT2", "IOUT3")
    assert ibias.n == 4 and ibias.tail_na == ibias.n * ibias.i_ref_na


def test_bias_directions(catalog):
    assert catalog.entry("cml_buf_1").direction("IREF") == "sink"
    assert catalog.entry("cml_dlat_1").direction("IREF") == "sink"
    ibias = catalog.entry("cml_ibias_4")
    assert [ibias.direction(pin) for pin in ibias.bias_inputs + ibias.current_outputs] == ["source"] * 5
    assert ibias.direction("VDD") is None
    assert catalog.entry("cml_tap").bias_current == ()


def test_missing_cell(catalog):
    with pytest.raises(CatalogError, match="nosuchcell"):
        catalog.entry("nosuchcell")


def test_build_unknown_cell():
    with pytest.raises(CatalogError, match="nosuchcell"):
        cells.build("nosuchcell")


# ------------------------------------------------------------------------------
# bad files
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    fails(tmp_path / "absent.toml", "not found")


def test_garbled_text(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[cml_buf_1\nports = \n")
    fails(path, "TOML")


def test_garbled_bytes(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_bytes(b"\xff\xfe\x00\x9c ports \x80\x81")
    fails(path)


# ------------------------------------------------------------------------------
# bad entries
# ------------------------------------------------------------------------------
def test_unknown_key(tmp_path):
    path = edited(tmp_path, "i_ref_na        = 50000\n\n[cml_tap]", "i_ref_na        = 50000\ncolour = \"red\"\n\n[cml_tap]")
    fails(path, "[cml_buf_1]", "colour")


def test_unknown_top_level_key(tmp_path):
    path = edited(tmp_path, "[cml_buf_1]", "colour = \"red\"\n\n[cml_buf_1]")
    fails(path, "colour")


def test_tail_not_n_times_iref(tmp_path):
    fails(edited(tmp_path, "tail_na         = 100000\nn               = 2\ni_ref_na        = 50000\n\n[cml_tap]",
                 "tail_na         = 90000\nn               = 2\ni_ref_na        = 50000\n\n[cml_tap]"),
          "[cml_buf_1]", "tail_na", "n x i_ref_na")


@pytest.mark.parametrize("old, new, words", [
    ('bias_current    = { IREF = "sink" }\ntail_na         = 100000\nn               = 2\n'
     'i_ref_na        = 50000\n\n[cml_tap]',
     'bias_current    = {}\ntail_na         = 100000\nn               = 2\ni_ref_na        = 50000\n\n[cml_tap]',
     ("[cml_buf_1]", "bias_current lacks IREF")),
    ('bias_current    = { IREF = "sink" }', 'bias_current    = { IREF = "sunk" }', ("'sunk', not sink or source",)),
    ('bias_current    = { IREF = "sink" }', 'bias_current    = { IREF = "sink", A = "sink" }',
     ("names 'A', which is no bias input or current output",)),
    ('bias_current    = { IREF = "sink" }', 'bias_current    = ["IREF"]', ("'bias_current' must be a dict",)),
    ('bias_current    = { IREF = "sink" }\n', '', ("lacks bias_current",)),
    ('current_outputs = ["IOUT0", "IOUT1", "IOUT2", "IOUT3"]', 'current_outputs = ["IOUT0", "IOUT1", "IOUT2", "IREF"]',
     ("both a bias input and a current output",))])
def test_bad_bias_current(tmp_path, old, new, words):
    fails(edited(tmp_path, old, new), *words)
