# ==============================================================================
# test_stdcell.py : deck devices against the kit's sg13g2_stdcell CDL
# ==============================================================================
import os
import re
from decimal import Decimal
from pathlib import Path

import pytest

from tailcheck.qa import QaError, extract

LIBRARY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
GDS     = LIBRARY / "gds" / "sg13g2_stdcell.gds"
CDL     = LIBRARY / "cdl" / "sg13g2_stdcell.cdl"
MOS     = (extract.NMOS, extract.PMOS, extract.HV_NMOS, extract.HV_PMOS)
LENGTH  = re.compile(r"([0-9]+(?:\.[0-9]*)?)([un])")
SCALE   = {"u": 1000, "n": 1}
COUNT   = re.compile(r"[1-9][0-9]*")


class CdlError(Exception):
    """A CDL file the comparison cannot read."""


# ------------------------------------------------------------------------------
# CDL reader
# ------------------------------------------------------------------------------
def _lines(text, source):
    """Logical lines with their numbers, continuations joined, comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CdlError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def _nm(value, where):
    """A length such as 740.00n or 1.12u in whole nm."""
    match = LENGTH.fullmatch(value)
    if not match:
        raise CdlError(f"{where}: length '{value}' is not a number in u or n")
    length = Decimal(match[1]) * SCALE[match[2]]
    if length != length.to_integral_value() or length <= 0:
        raise CdlError(f"{where}: length '{value}' is not a positive whole number of nm")
    return int(length)


def _parameters(words, where):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not (equals and key and value) or key.lower() in values:
            raise CdlError(f"{where}: parameter '{word}' is not one key=value")
        values[key.lower()] = value
    return values


def _mos(words, where):
    """(model, gate, S/D pair, bulk, W, L, nf) of one M line; W spans all ng fingers of m copies."""
    if len(words) < 6 or words[5] not in MOS:
        raise CdlError(f"{where}: expected name, drain, gate, source, bulk and one of {', '.join(MOS)}")
    values = _parameters(words[6:], where)
    for key in ("w", "l"):
        if key not in values:
            raise CdlError(f"{where}: no {key}=")
    for key in ("m", "ng"):
        if not COUNT.fullmatch(values.setdefault(key, "1")):
            raise CdlError(f"{where}: {key}={values[key]} is not a positive whole number")
    copies, fingers = int(values["m"]), int(values["ng"])
    drain, gate, source, bulk, model = words[1:6]
    return (model, gate, tuple(sorted((drain, source))), bulk, copies * _nm(values["w"], where),
            _nm(values["l"], where), copies * fingers)


def parse(text, source):
    """MOS lines of every subcircuit, and its diode count."""
    cells, diodes, current = {}, {}, None
    for number, line in _lines(text, source):
        where = f"{source}:{number}"
        words = line.split()
        head  = words[0].upper()
        if head == ".SUBCKT":
            if current is not None:
                raise CdlError(f"{where}: .SUBCKT inside subcircuit {current}")
            if len(words) < 2 or words[1] in cells:
                raise CdlError(f"{where}: .SUBCKT without a new name")
            current = words[1]
            cells[current], diodes[current] = [], 0
        elif head == ".ENDS":
            if current is None:
                raise CdlError(f"{where}: .ENDS outside a subcircuit")
            current = None
        elif current is None:
            raise CdlError(f"{where}: line outside a subcircuit")
        elif head.startswith("M"):
            cells[current].append(_mos(words, where))
        elif head.startswith("D") and len(words) >= 4:
            diodes[current] += 1
        else:
            raise CdlError(f"{where}: cannot parse '{line.strip()}'")
    if current is not None:
        raise CdlError(f"{source}: subcircuit {current} has no .ENDS")
    return cells, diodes


def read(path):
    """One CDL file, read in place."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CdlError(f"CDL {path}: file not found") from None
    except UnicodeDecodeError as error:
        raise CdlError(f"CDL {path}: not text ({error})") from None
    return parse(text, path)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def merged(lines):
    """Sorted (type, W, L, nf); parallel lines of one model and length merge as the deck merges fingers."""
    groups = {}
    for model, gate, pair, bulk, w, l, nf in lines:
        total = groups.setdefault((model, gate, pair, bulk, l), [0, 0])
        total[0] += w
        total[1] += nf
    return sorted((model, w, l, nf) for (model, _, _, _, l), (w, nf) in groups.items())


def deck_devices(layout, name, rules):
    return sorted((d.kind, d.w, d.l, d.nf) for d in extract.extract(layout, name, rules).devices)


def compare(deck, kit):
    """One line for each cell whose lists differ or that one side lacks."""
    lines = []
    for name in sorted(set(deck) | set(kit)):
        if name not in kit:
            lines.append(f"{name}: in the GDS, not in the CDL")
        elif name not in deck:
            lines.append(f"{name}: in the CDL, not in the GDS")
        elif deck[name] != kit[name]:
            lines.append(f"{name}: deck {deck[name]} against CDL {kit[name]}")
    return lines


# ------------------------------------------------------------------------------
# Every kit cell
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


def test_kit_cells_match_cdl(kit, rules):
    layout = extract.read(kit / GDS)
    cells, _ = read(kit / CDL)
    deck     = {cell.name: deck_devices(layout, cell.name, rules) for cell in layout.top_cells()}
    expected = {name: merged(lines) for name, lines in cells.items()}
    assert deck and sum(len(devices) for devices in expected.values()), "no cells or no devices read"
    assert compare(deck, expected) == []


# ------------------------------------------------------------------------------
# Reader and comparison
# ------------------------------------------------------------------------------
CELL = """.SUBCKT probe_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 X A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 X A VDD VDD sg13_lv_pmos m=1 w=1.12u
+ l=130.00n ng=1
.ENDS
"""


def test_parse_conventions():
    cells, diodes = parse(CELL, "probe.cdl")
    assert merged(cells["probe_1"]) == [("sg13_lv_nmos", 1480, 130, 2), ("sg13_lv_pmos", 1120, 130, 1)]
    assert diodes == {"probe_1": 0}


@pytest.mark.parametrize("line, merge", [
    ("MN1 X A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1", ("sg13_lv_nmos", 2220, 130, 3)),
    ("MN1 VSS A X VSS sg13_lv_nmos m=2 w=740.00n l=130.00n ng=1", ("sg13_lv_nmos", 2960, 130, 4)),
    ("MN1 X B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1", None)])
def test_parallel_lines_merge(line, merge):
    cells, _ = parse(CELL.replace(".ENDS", line + "\n.ENDS"), "probe.cdl")
    devices  = merged(cells["probe_1"])
    if merge:
        assert merge in devices and len(devices) == 2
    else:
        assert ("sg13_lv_nmos", 740, 130, 1) in devices and len(devices) == 3


def test_diode_lines_counted():
    text = CELL.replace(".ENDS", "DD0 A VDD dpantenna m=1 w=1.05u l=1.34u\n.ENDS")
    cells, diodes = parse(text, "probe.cdl")
    assert diodes == {"probe_1": 1} and len(cells["probe_1"]) == 2


@pytest.mark.parametrize("old, new", [
    ("w=1.48u", "w=1.48"),
    ("w=1.48u", "w=abc"),
    ("w=1.48u", "w=1.4805n"),
    ("w=1.48u", ""),
    ("ng=2", "ng=0"),
    ("ng=2", "ng=two"),
    ("m=1 w=1.48u", "m=1 m=2 w=1.48u"),
    ("sg13_lv_nmos", "sg13_nokit_nmos"),
    ("MN0 X A VSS VSS", "MN0 X A VSS"),
    (".ENDS", "RR0 X A rppd\n.ENDS"),
    (".ENDS", "XI0 X A VDD VSS probe_2\n.ENDS"),
    (".ENDS", ".PARAM w=1u\n.ENDS"),
    (".ENDS", ""),
    (".SUBCKT probe_1", "MN9 X A VSS VSS sg13_lv_nmos w=1u l=130n\n.SUBCKT probe_1"),
    (".SUBCKT probe_1", "+ w=1u\n.SUBCKT probe_1")])
def test_garbled_line_fails(old, new):
    assert old in CELL
    with pytest.raises(CdlError):
        parse(CELL.replace(old, new, 1), "probe.cdl")


def test_repeated_cell_fails():
    with pytest.raises(CdlError):
        parse(CELL + CELL, "probe.cdl")


def test_missing_files_fail(tmp_path):
    with pytest.raises(CdlError):
        read(tmp_path / "none.cdl")
    with pytest.raises(QaError):
        extract.read(tmp_path / "none.gds")


@pytest.mark.parametrize("deck, kit", [
    ([("sg13_lv_nmos", 740, 130, 1)], [("sg13_lv_nmos", 745, 130, 1)]),
    ([("sg13_lv_nmos", 745, 130, 1)], [("sg13_lv_nmos", 740, 130, 1)]),
    ([("sg13_lv_nmos", 740, 130, 1)], [("sg13_hv_nmos", 740, 130, 1)]),
    ([("sg13_hv_nmos", 740, 130, 1)], [("sg13_lv_nmos", 740, 130, 1)]),
    ([("sg13_lv_nmos", 1480, 130, 2)], [("sg13_lv_nmos", 1480, 130, 1)]),
    ([("sg13_lv_nmos", 1480, 130, 1)], [("sg13_lv_nmos", 1480, 130, 2)]),
    ([("sg13_lv_nmos", 740, 130, 1)], []),
    ([], [("sg13_lv_nmos", 740, 130, 1)])])
def test_unequal_lists_fail(deck, kit):
    assert compare({"probe_1": deck}, {"probe_1": kit}) == [f"probe_1: deck {deck} against CDL {kit}"]
    assert compare({"probe_1": deck}, {"probe_1": deck}) == []


def test_cell_on_one_side_fails():
    assert compare({"probe_1": []}, {}) == ["probe_1: in the GDS, not in the CDL"]
    assert compare({}, {"probe_1": []}) == ["probe_1: in the CDL, not in the GDS"]
