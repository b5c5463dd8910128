# ==============================================================================
# test_rules.py : rule table loader, good and bad tables
# ==============================================================================
import shutil

import pytest

from tailcheck import rules as rules_module
from tailcheck.rules import DEFAULT_TABLE, RuleError

POLY_WIDTH = 'poly_width           = { nm = 130, source = "SG13G2 Layout Rules Rev. 0.4, section 5.8, rule Gat.a" }'
HEIGHT     = 'height          = { nm = 3780, source = "ignis-tailcheck architecture, section 2, height" }'


def edited(tmp_path, old, new):
    """A copy of the real table with one text replaced."""
    path = tmp_path / "sg13g2.toml"
    shutil.copy(DEFAULT_TABLE, path)
    text = path.read_text()
    assert text.count(old) == 1, f"pattern not unique in the table: {old}"
    path.write_text(text.replace(old, new))
    return path


def fails(path, *words):
    with pytest.raises(RuleError) as caught:
        rules_module.load(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message
    return message


# ------------------------------------------------------------------------------
# real table
# ------------------------------------------------------------------------------
def test_real_table_values(rules):
    assert rules.kit == "ihp-sg13g2"
    assert rules.grid == 5
    assert rules.nm("poly_width") == 130
    assert rules.nm("cont_size") == 160
    assert rules.nm("rppd_salblock_cont") == 200
    assert rules.nm("height") == 3780
    assert rules.layer("Activ") == (1, 0)
    assert rules.layer("prBoundary") == (189, 4)
    assert rules.layer("ThickGateOx") == (44, 0)
    assert rules.template["site_name"] == "CoreSite"
    assert rules.devices["rppd_sheet_ohm"] == 260
    assert rules.current["Via1"] == {"ua_per_cut": 400}
    assert rules.sources["rules.poly_width"].endswith("rule Gat.a")


def test_unknown_rule_name(rules):
    with pytest.raises(RuleError, match="no_such_rule"):
        rules.nm("no_such_rule")


def test_copy_loads_like_real(tmp_path):
    path = tmp_path / "copy.toml"
    shutil.copy(DEFAULT_TABLE, path)
    assert rules_module.load(path).rules == rules_module.load().rules


# ------------------------------------------------------------------------------
# bad files
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    fails(tmp_path / "absent.toml", "not found")


def test_garbled_text(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("kit = [[[ not toml\n")
    fails(path, "TOML")


def test_garbled_bytes(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_bytes(b"\xff\xfe\x00\x9c kit \x80\x81")
    fails(path)


# ------------------------------------------------------------------------------
# bad entries
# ------------------------------------------------------------------------------
def test_rule_without_source(tmp_path):
    fails(edited(tmp_path, POLY_WIDTH, "poly_width = { nm = 130 }"), "poly_width", "source")


def test_current_without_source(tmp_path):
    old = 'Cont   = { ua_per_cut = 300, source = "SG13G2 Process Specification Rev. 1.2, section 2.15, rule JMAXCNT" }'
    fails(edited(tmp_path, old, "Cont = { ua_per_cut = 300 }"), "Cont", "source")


def test_unknown_top_level_key(tmp_path):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "ihp-sg13g2"\ncolour = "red"')
    fails(path, "colour")


def test_unknown_section_key(tmp_path):
    extra = POLY_WIDTH.replace("poly_width ", "poly_girth ")
    path = edited(tmp_path, POLY_WIDTH, POLY_WIDTH + "\n" + extra)
    fails(path, "[rules]", "poly_girth")


def test_wrong_kit(tmp_path):
    fails(edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'), "nokit", "kit")


def test_rule_off_grid(tmp_path):
    path = edited(tmp_path, POLY_WIDTH, POLY_WIDTH.replace("nm = 130", "nm = 133"))
    fails(path, "poly_width", "grid")


def test_template_length_off_grid(tmp_path):
    path = edited(tmp_path, HEIGHT, HEIGHT.replace("nm = 3780", "nm = 3783"))
    fails(path, "height", "grid")


# ------------------------------------------------------------------------------
# QA limits, set by the specification
# ------------------------------------------------------------------------------
D_SOURCE = 'source = "ignis-tailcheck architecture, section 5, d_replica"'
D_REASON = ('reason = "Design considerations for integrated modulator drivers in silicon germanium technology, '
            'section 4, local Vtail generation"')


def test_qa_limits_cite_the_specification(rules):
    for key in ("qa.d_replica", "qa.f_cap"):
        assert rules.sources[key].startswith("ignis-tailcheck architecture, section 5, ")
        assert rules.reasons[key].startswith("Design considerations for integrated modulator drivers")


def test_qa_limit_sourced_to_the_paper(tmp_path):
    paper = D_REASON.replace("reason = ", "source = ")
    fails(edited(tmp_path, D_SOURCE, paper), "d_replica", "source")


def test_qa_limit_without_reason(tmp_path):
    fails(edited(tmp_path, D_REASON, ""), "d_replica", "reason")


def test_reason_outside_qa(tmp_path):
    path = edited(tmp_path, POLY_WIDTH, POLY_WIDTH.replace(" }", ', reason = "Design considerations for integrated '
                                                                      'modulator drivers in silicon germanium '
                                                                      'technology, section 4, x" }'))
    fails(path, "poly_width", "expected keys")
