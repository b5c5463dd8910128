# ==============================================================================
# test_lef.py : LEF abstracts of drawn cells
# ==============================================================================
import re

import klayout.db as kdb
import pytest

from tailcheck import cells
from tailcheck.draw import Canvas, frame
from tailcheck.views import lef
from tailcheck.views.lef import LefError


def drawn(tmp_path, rules, catalog, name):
    """The LEF text and prBoundary width of one cell drawn into tmp_path."""
    gds = cells.build(name, rules, catalog).write(tmp_path / "gds" / f"{name}.gds")
    layout = kdb.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*rules.layer("prBoundary"))
    width = layout.cell(name).bbox_per_layer(index).width() * layout.dbu
    return lef.write(gds, tmp_path / "lef", rules, catalog).read_text(), width


def pins(text):
    """Each PIN with the layers of its shapes."""
    blocks = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S)
    return {name: set(re.findall(r"LAYER (\S+) ;", body)) for name, body in blocks}


# ------------------------------------------------------------------------------
# drawn cells
# ------------------------------------------------------------------------------
def test_cml_buf_1(tmp_path, rules, catalog):
    text, width = drawn(tmp_path, rules, catalog, "cml_buf_1")
    sites = width / (rules.nm("site_width") * 1e-3)
    assert sites == pytest.approx(round(sites)) and sites > 1
    assert "MACRO cml_buf_1" in text
    assert f"  SIZE {width:g} BY 3.78 ;" in text
    assert "  SITE CoreSite ;" in text
    expected = {port: {"Metal1"} for port in catalog.entry("cml_buf_1").ports}
    expected["IREF"] = {"Metal3"}
    assert pins(text) == expected


def test_cml_tap(tmp_path, rules, catalog):
    text, width = drawn(tmp_path, rules, catalog, "cml_tap")
    assert width > 0
    assert f"  SIZE {width:g} BY 3.78 ;" in text
    assert "  SITE CoreSite ;" in text
    assert pins(text) == {"VDD": {"Metal1"}, "VSS": {"Metal1"}}


# the cut grown by the 5 nm grid
@pytest.mark.parametrize("gap, rect", [(220, "0.86 1.99 1.06 2.19"), (225, "0.86 1.995 1.06 2.195")])
def test_via1_obstruction(via1_beside, gap, rect):
    text = via1_beside(gap).read_text()
    head, obs = text.split("  OBS\n")
    assert "Via1" not in head
    assert re.findall(r"^    LAYER Via1 ;\n((?:      RECT .*\n)+)", obs, re.M) == [f"      RECT {rect} ;\n"]


# ------------------------------------------------------------------------------
# bad layouts
# ------------------------------------------------------------------------------
def test_missing_gds(tmp_path, rules, catalog):
    gds = tmp_path / "cml_tap.gds"
    with pytest.raises(LefError, match="cml_tap.gds"):
        lef.write(gds, tmp_path / "lef", rules, catalog)


def test_gds_without_cell(tmp_path, rules, catalog):
    canvas = Canvas(rules, "other")
    frame(canvas, 3)
    gds = canvas.write(tmp_path / "cml_tap.gds")
    with pytest.raises(LefError, match="no cell named cml_tap"):
        lef.write(gds, tmp_path / "lef", rules, catalog)


def test_label_off_pin(tmp_path, rules, catalog):
    canvas = cells.build("cml_tap", rules, catalog)
    canvas.label("Metal1_txt", "VDD", 720, 1890)
    gds = canvas.write(tmp_path / "cml_tap.gds")
    with pytest.raises(LefError, match="VDD.*no pin shape"):
        lef.write(gds, tmp_path / "lef", rules, catalog)
