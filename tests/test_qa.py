# ==============================================================================
# test_qa.py : QA rules R1 and R2 on library and probe cells
# ==============================================================================
import re
import shutil
import subprocess

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from tailcheck import ROOT, cells, cli
from tailcheck.cells import cml_buf
from tailcheck import rules as rules_module
from tailcheck.qa import extract
from tailcheck.rules import DEFAULT_TABLE

LIBRARY = ("cml_buf_1", "cml_dlat_1", "cml_ibias_4", "cml_tap")
LIMIT   = rules_module.load().qa["d_replica"]
SD      = 400                           # probe S/D length, nm
RAIL    = 300                           # probe rail and strap width, nm


@pytest.fixture(scope="module")
def library(tmp_path_factory, rules, catalog):
    folder = tmp_path_factory.mktemp("library")
    return {name: cells.build(name, rules, catalog).write(folder / f"{name}.gds") for name in LIBRARY}


def qa(tmp_path, gds, *flags):
    """Exit code and findings of one run."""
    run_dir = tmp_path / "qa"
    code    = cli.main(["qa", str(gds), "--run_dir", str(run_dir), *flags])
    summary = run_dir / "summary.txt"
    lines   = summary.read_text().splitlines() if summary.exists() else []
    return code, [line for line in lines if line.split()[1] in ("R1", "R2")]


# ------------------------------------------------------------------------------
# Probe cells drawn here
# ------------------------------------------------------------------------------
class Probe:
    """NMOS devices on one gate net G and source net VSS, routed to rails."""

    def __init__(self, rules):
        self.rules  = rules
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell   = self.layout.create_cell("probe")
        self.gates, self.sources = [], []

    def box(self, layer, x0, y0, x1, y1, trans=kdb.Trans()):
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).transformed(trans)
        self.cell.shapes(self.layout.layer(*self.rules.layer(layer))).insert(box)

    def square(self, layer, x, y, half, trans=kdb.Trans()):
        self.box(layer, x - half, y - half, x + half, y + half, trans)

    def device(self, x, y, w, l, nf, diode, trans=kdb.Trans.R0, thick=False):
        """Fingers of w nm each at (x, y); the drain joins the gate when diode."""
        t     = kdb.Trans(x, y) * trans
        total = nf * l + (nf + 1) * SD
        gx, gy, mid = total // 2, w + 500, w // 2
        if thick:
            self.box("ThickGateOx", -500, -1500, total + 800, w + 1500, t)

        # fingers and gate stack
        self.box("Activ", 0, 0, total, w, t)
        for k in range(nf):
            x0 = SD + k * (l + SD)
            self.box("GatPoly", x0, -200, x0 + l, w + 300, t)
        self.box("GatPoly", 0, w + 300, total, w + 700, t)
        for layer, half in (("Cont", 80), ("Metal1", 150), ("Via1", 95), ("Metal2", 200), ("Via2", 95),
                            ("Metal3", 200)):
            self.square(layer, gx, gy, half, t)

        # sources down to a bus, drains on Metal2
        drains = [j * (l + SD) + SD // 2 for j in range(1, nf + 1, 2)]
        for j in range(nf + 1):
            sx = j * (l + SD) + SD // 2
            self.square("Cont", sx, mid, 80, t)
            self.box("Metal1", sx - 150, -900 if j % 2 == 0 else 0, sx + 150, w, t)
            if j % 2:
                self.square("Via1", sx, mid, 95, t)
        self.box("Metal1", 0, -1200, total, -900, t)
        self.box("Metal2", min(drains[0], gx) - 150, mid - 150, max(drains[-1], gx) + 150, mid + 150, t)
        if diode:
            self.box("Metal2", gx - 100, mid, gx + 100, gy, t)
        else:
            label = kdb.Text("OUT", kdb.Trans(drains[0], mid)).transformed(t)
            self.cell.shapes(self.layout.layer(*self.rules.layer("Metal1_txt"))).insert(label)
        self.gates.append(t * kdb.Point(gx, gy))
        self.sources.append(t * kdb.Point(gx, -1050))

    def write(self, path):
        """Gate net on a Metal3 rail above, sources on a Metal1 rail below."""
        box   = self.cell.bbox()
        low, high = box.bottom - 2000, box.top + 2000
        for point in self.gates:
            self.box("Metal3", point.x - 150, point.y, point.x + 150, high)
        for point in self.sources:
            self.box("Metal1", point.x - 150, low, point.x + 150, point.y)
        self.box("Metal3", box.left - 1000, high, box.right + 1000, high + RAIL)
        self.box("Metal1", box.left - 1000, low - RAIL, box.right + 1000, low)
        for layer, name, y in (("Metal3_txt", "G", high + RAIL // 2), ("Metal1_txt", "VSS", low - RAIL // 2)):
            self.cell.shapes(self.layout.layer(*self.rules.layer(layer))).insert(kdb.Text(name, box.left, y))
        self.layout.write(str(path))
        return path


@pytest.fixture
def probe(rules, tmp_path):
    table = tmp_path / "probe.toml"
    table.write_text('[bias_inputs]\n"probe" = []\n\n[n]\n"probe" = 1\n')

    def run(build):
        cell = Probe(rules)
        build(cell)
        return qa(tmp_path, cell.write(tmp_path / "probe.gds"), "--bias_table", str(table))
    return run


# ------------------------------------------------------------------------------
# R1 replica
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("dx, dy, code", [(LIMIT, 0, 0), (LIMIT + 5, 0, 1), (6000, 8000, 0), (6000, 8005, 1)])
def test_r1_distance(probe, dx, dy, code):
    def build(cell):
        cell.device(0, 0, 1000, 500, 2, diode=True)
        cell.device(dx, dy, 1000, 500, 2, diode=False)
    found, findings = probe(build)
    assert found == code, findings
    assert len(findings) == code and all(f"over d_replica {LIMIT} nm" in f for f in findings)


@pytest.mark.parametrize("near, far", [(-LIMIT - 10, LIMIT + 50), (LIMIT + 10, -LIMIT - 50),
                                       (-9000, LIMIT + 50), (9000, -LIMIT - 50)])
def test_r1_nearest_replica(probe, near, far):
    def build(cell):
        cell.device(0, 0, 1000, 500, 2, diode=False)
        cell.device(near, 0, 1000, 500, 2, diode=True)
        cell.device(far, 0, 1000, 500, 2, diode=True)
    code, findings = probe(build)
    if abs(near) <= LIMIT:
        assert (code, findings) == (0, [])
    else:
        assert code == 1 and len(findings) == 1
        assert f"is {abs(near)}.0 nm away" in findings[0]


@pytest.mark.parametrize("replica, differ", [((1005, 500, 1), "W 1000 against 1005"),
                                             ((1000, 505, 1), "L 500 against 505"),
                                             ((2000, 500, 1), "nf 2 against 1")])
def test_r1_replica_size(probe, replica, differ):
    mirror = (1000, 500, 2) if differ.startswith("nf") else (1000, 500, 1)

    def build(cell):
        cell.device(0, 0, *replica, diode=True)
        cell.device(5000, 0, *mirror, diode=False)
    code, findings = probe(build)
    assert code == 1 and len(findings) == 1
    assert differ in findings[0] and "no replica of equal W, L, nf" in findings[0]


@pytest.mark.parametrize("trans, code", [(kdb.Trans.R90, 1), (kdb.Trans.M90, 0)])
def test_r1_rotated_replica(probe, trans, code):
    def build(cell):
        cell.device(0, 0, 1000, 500, 2, diode=True, trans=trans)
        cell.device(5000, 0, 1000, 500, 2, diode=False)
    found, findings = probe(build)
    assert found == code
    assert all("gate vertical against horizontal" in f for f in findings)


# ------------------------------------------------------------------------------
# R1 on thick oxide
# ------------------------------------------------------------------------------
NO_EQUAL           = "no replica of equal W, L, nf, gate direction and oxide"
THIN_AGAINST_THICK = "oxide thin (sg13_lv_nmos) against thick (sg13_hv_nmos)"
THICK_AGAINST_THIN = "oxide thick (sg13_hv_nmos) against thin (sg13_lv_nmos)"


@pytest.mark.parametrize("reference, mirror, dx, code, texts", [
    (False, True,  LIMIT + 5, 1, (NO_EQUAL, THICK_AGAINST_THIN, "MNH1 (sg13_hv_nmos")),
    (False, True,  5000,      1, (NO_EQUAL, THICK_AGAINST_THIN)),
    (True,  True,  LIMIT,     0, ()),
    (True,  True,  LIMIT + 5, 1, (f"is {LIMIT + 5}.0 nm away, over d_replica {LIMIT} nm",)),
    (True,  False, 5000,      1, (NO_EQUAL, THIN_AGAINST_THICK, "nearest replica MNH1")),
    (True,  False, LIMIT,     1, (NO_EQUAL, THIN_AGAINST_THICK))])
def test_r1_thick_oxide(probe, reference, mirror, dx, code, texts):
    def build(cell):
        cell.device(0, 0, 1000, 500, 2, diode=True, thick=reference)
        cell.device(dx, 0, 1000, 500, 2, diode=False, thick=mirror)
    found, findings = probe(build)
    assert found == code and len(findings) == code, findings
    for text in texts:
        assert text in findings[0]


@pytest.mark.parametrize("near_thick, code", [(True, 1), (False, 0)])
def test_r1_replica_of_other_oxide_nearer(probe, near_thick, code):
    def build(cell):
        cell.device(0, 0, 1000, 500, 2, diode=False)
        cell.device(5000, 0, 1000, 500, 2, diode=True, thick=near_thick)
        cell.device(-LIMIT - 50, 0, 1000, 500, 2, diode=True, thick=not near_thick)
    found, findings = probe(build)
    assert found == code and len(findings) == code, findings
    assert all(f"is {LIMIT + 50}.0 nm away, over d_replica {LIMIT} nm" in f for f in findings)


def test_thick_devices_named_apart(rules, tmp_path):
    cell = Probe(rules)
    cell.device(0, 0, 1000, 500, 2, diode=True)
    cell.device(5000, 0, 1000, 500, 2, diode=False, thick=True)
    layout  = extract.read(cell.write(tmp_path / "probe.gds"))
    devices = extract.extract(layout, "probe", rules).devices
    assert sorted((d.name, d.kind) for d in devices) == [("MN1", "sg13_lv_nmos"), ("MNH1", "sg13_hv_nmos")]
    assert set(extract.PREFIX) == set(extract.POLARITY) == set(extract.OXIDE)
    assert len(set(extract.PREFIX.values())) == len(extract.PREFIX)


# ------------------------------------------------------------------------------
# R2 bias port, on edited copies of cml_buf_1
# ------------------------------------------------------------------------------
def edited(path, rules, tmp_path, edit):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    edit(layout, cell, lambda name: layout.layer(*rules.layer(name)))
    out = tmp_path / "edited.gds"
    layout.write(str(out))
    return out


def strap(layout, cell, layer, x, y_rail, track):
    """Metal3 from the track to a rail, with Via2 and Via1 down to Metal1."""
    cell.shapes(layer("Metal3")).insert(kdb.Box(x - 150, min(track, y_rail), x + 150, max(track, y_rail)))
    for name, half in (("Via2", 95), ("Metal2", 200), ("Via1", 95)):
        cell.shapes(layer(name)).insert(kdb.Box(x - half, y_rail - half, x + half, y_rail + half))


def shift(layout, cell, layer, names, trans):
    for name in names:
        shapes = cell.shapes(layer(name))
        for shape in list(shapes.each()):
            shapes.transform(shape, trans)


@pytest.mark.parametrize("rail, supply", [(3780, "VDD"), (0, "VSS")])
def test_r2_on_supply(library, rules, tmp_path, rail, supply):
    gds = edited(library["cml_buf_1"], rules, tmp_path,
                 lambda ly, cell, layer: strap(ly, cell, layer, 600, rail, rules.template["iref_track"]))
    code, findings = qa(tmp_path, gds)
    assert code == 1
    assert f"cml_buf_1 R2 bias input IREF is on supply {supply}" in findings


@pytest.mark.parametrize("dy, dx0, code", [(5, 0, 1), (-5, 0, 1), (0, -5, 1), (0, 0, 0)])
def test_r2_off_track(library, rules, tmp_path, dy, dx0, code):
    def edit(ly, cell, layer):
        shift(ly, cell, layer, ("Metal3", "Metal3_pin", "Metal3_txt"), kdb.Trans(0, dy))
        for name in ("Metal3", "Metal3_pin"):
            for shape in cell.shapes(layer(name)).each():
                shape.box = kdb.Box(shape.box.left + dx0, shape.box.bottom, shape.box.right, shape.box.top)
    found, findings = qa(tmp_path, edited(library["cml_buf_1"], rules, tmp_path, edit))
    assert found == code and len(findings) == code
    if dy:
        assert f"pin centre y {rules.template['iref_track'] + dy} nm is off the bias tracks" in findings[0]
    elif dx0:
        assert "pin is 115 nm from the left side, under bias_pin_side 120 nm" in findings[0]


@pytest.mark.parametrize("dy, text", [(0, "on"), (100, "on"), (200, "touching"), (205, None),
                                      (-200, "touching"), (-205, None)])
def test_r2_shared_track(library, rules, tmp_path, dy, text):
    track = rules.template["iref_track"]

    # another net's Metal3 left of the IREF line, from just off the band to on it
    def edit(ly, cell, layer):
        line = min((s.box for s in cell.shapes(layer("Metal3")).each()
                    if s.box.bottom < track < s.box.top), key=lambda box: box.left)
        left = cell.bbox().left
        assert line.left - left > 300, "no room beside the IREF line"
        cell.shapes(layer("Metal3")).insert(kdb.Box(left, track - 100 + dy, line.left - 210, track + 100 + dy))
    code, findings = qa(tmp_path, edited(library["cml_buf_1"], rules, tmp_path, edit))
    assert code == (1 if text else 0) and len(findings) == (1 if text else 0), findings
    assert all(f"Metal3 {text} the track of bias input IREF (y 1580 to 1780 nm)" in f for f in findings)


def replica_box(gds, rules):
    """Bounding box of the replica of cml_buf_1, the middle one of its three tail islands, in nm."""
    devices = extract.extract(extract.read(gds), "cml_buf_1", rules).devices
    tails   = sorted((d for d in devices if d.l == cml_buf.BUF_1.tail_length), key=lambda d: d.centre[0])
    assert len(tails) == 3
    boxes = tails[1].boxes
    return (min(b.left for b in boxes), min(b.bottom for b in boxes), max(b.right for b in boxes),
            max(b.top for b in boxes))


@pytest.mark.parametrize("cut, code", [(True, 1), (False, 0)])
def test_r2_bias_on_gates_only(library, rules, tmp_path, cut, code):
    replica = replica_box(library["cml_buf_1"], rules)

    def edit(ly, cell, layer):
        shapes = cell.shapes(layer("Metal1"))
        point  = kdb.Point((replica[0] + replica[2]) // 2, 1600)
        inside = [s.box for s in shapes.each() if s.box.contains(point)]
        bar    = max(inside, key=lambda box: box.width())
        for shape in list(shapes.each()):
            box = shape.box
            if cut and box.top == bar.bottom and bar.left <= box.left and box.right <= bar.right:
                shapes.erase(shape)
    found, findings = qa(tmp_path, edited(library["cml_buf_1"], rules, tmp_path, edit))
    r1 = [f for f in findings if f.split()[1] == "R1"]
    r2 = [f for f in findings if f.split()[1] == "R2"]
    assert found == code and len(r2) == code
    assert all("bias input IREF is the drain of no diode-connected device" in f for f in r2)

    # the tails are then left with no reference
    assert len(r1) == 2 * code
    assert all("tail" in f and "no reference (a diode-connected NMOS device) on its gate net IREF" in f for f in r1)


# ------------------------------------------------------------------------------
# Thick oxide on edited copies of library cells
# ------------------------------------------------------------------------------
THIN_N, THICK_N, THIN_P, THICK_P = "sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"


@pytest.mark.parametrize("name, box, kinds, r1, text", [
    ("cml_buf_1",   "replica",                {THIN_N, THICK_N}, 2, THIN_AGAINST_THICK),
    ("cml_buf_1",   None,                     {THICK_N},         0, None),
    ("cml_ibias_4", (1100, 1000, 4500, 3400), {THIN_P, THICK_P}, 1, "MPH1 (sg13_hv_pmos"),
    ("cml_ibias_4", None,                     {THICK_P},         0, None)])
def test_thick_oxide_library(library, rules, tmp_path, name, box, kinds, r1, text):
    # the replica's island and 300 nm round it, so that only the two tails stay thin
    if box == "replica":
        found = replica_box(library[name], rules)
        box   = (found[0] - 300, found[1] - 300, found[2] + 300, found[3] + 300)

    def edit(ly, cell, layer):
        cell.shapes(layer("ThickGateOx")).insert(kdb.Box(*box) if box else cell.bbox())
    gds = edited(library[name], rules, tmp_path, edit)
    assert {d.kind for d in extract.extract(extract.read(gds), name, rules).devices} == kinds

    # findings on the oxide, R2 clean
    code, findings = qa(tmp_path, gds)
    assert code == (1 if r1 else 0), findings
    assert [f.split()[1] for f in findings] == ["R1"] * r1
    assert all(text in f for f in findings)


# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------
def cdl_devices(name):
    """(type, W, L, nf) of every MOS line of a cell's CDL, in nm."""
    scale   = {"u": 1000, "n": 1}
    devices = []
    for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
        if not line.startswith("M"):
            continue
        words = line.split()
        value = dict(word.split("=") for word in words[6:])
        w, l  = (re.fullmatch(r"([0-9.]+)([un])", value[key]).groups() for key in ("w", "l"))
        devices.append((words[5], round(float(w[0]) * scale[w[1]]), round(float(l[0]) * scale[l[1]]),
                        int(value.get("ng", "1"))))
    return sorted(devices)


@pytest.mark.parametrize("name", LIBRARY)
def test_library_devices_match_cdl(library, rules, name):
    layout  = extract.read(library[name])
    devices = extract.extract(layout, name, rules).devices
    assert sorted((d.kind, d.w, d.l, d.nf) for d in devices) == cdl_devices(name)
    assert {d.direction for d in devices} <= {"vertical"}


@pytest.mark.parametrize("name", LIBRARY)
def test_library_clean(library, tmp_path, name):
    assert qa(tmp_path, library[name]) == (0, [])
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "qa" / f"{name}.lyrdb"))
    assert database.num_items() == 0
    assert {c.name() for c in database.each_category()} == {"R1", "R2"}


def test_findings_in_marker_database(library, rules, tmp_path):
    gds = edited(library["cml_buf_1"], rules, tmp_path,
                 lambda ly, cell, layer: shift(ly, cell, layer, ("Metal3_pin",), kdb.Trans(0, 5)))
    code, findings = qa(tmp_path, gds)
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "qa" / "cml_buf_1.lyrdb"))
    assert code == 1 and database.num_items() == len(findings) == 1


# ------------------------------------------------------------------------------
# Inputs the deck cannot use
# ------------------------------------------------------------------------------
def test_missing_gds(library, tmp_path):
    assert qa(tmp_path, library["cml_buf_1"]) == (0, [])
    assert qa(tmp_path, tmp_path / "none.gds")[0] == 2
    assert not (tmp_path / "qa" / "summary.txt").exists()


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    assert qa(tmp_path, path)[0] == 2


def test_unknown_cell(library, tmp_path):
    assert qa(tmp_path, library["cml_buf_1"], "--cell", "cml_nothing")[0] == 2


def test_garbled_rule_table(library, tmp_path):
    table = tmp_path / "sg13g2.toml"
    text  = DEFAULT_TABLE.read_text()
    start = text.index("d_replica")
    value = text.index(str(LIMIT), start)
    table.write_text(text[:value] + text[value + len(str(LIMIT)):])
    code = cli.main(["--rules", str(table), "qa", str(library["cml_buf_1"]), "--run_dir", str(tmp_path)])
    assert code == 2


@pytest.mark.parametrize("text", [
    '[bias_inputs]\n"sg13g2_*" = "IREF"\n\n[n]\n"sg13g2_*" = 0\n',
    '[bias_inputs]\n"sg13g2_*" = []\n',
    '[bias_inputs]\n"sg13g2_*" = []\n\n[n]\n"sg13g2_x*" = 0\n',
    '[bias_inputs]\n"sg13g2_*" = []\n\n[n]\n"sg13g2_*" = -1\n',
    '[bias_inputs]\n"sg13g2_*" = []\n\n[n]\n"sg13g2_*" = "0"\n',
    '[bias_inputs]\n"sg13g2_*" = []\n\n[n]\n"sg13g2_*" = true\n',
    '[bias_inputs]\n"sg13g2_*" = []\n\n[n]\n"sg13g2_*" = 0\n\n[other]\n'])
def test_garbled_bias_table(library, tmp_path, text):
    table = tmp_path / "bias.toml"
    table.write_text(text)
    assert qa(tmp_path, library["cml_buf_1"], "--bias_table", str(table))[0] == 2


def test_bias_table_n_judged(rules, tmp_path):
    cell = Probe(rules)
    cell.device(0, 0, 1000, 500, 2, diode=True)
    cell.device(5000, 0, 1000, 500, 2, diode=False)
    gds = cell.write(tmp_path / "probe.gds")
    for n, code in ((0, 1), (1, 0), (2, 1)):
        table = tmp_path / "probe.toml"
        table.write_text(f'[bias_inputs]\n"probe" = []\n\n[n]\n"probe" = {n}\n')
        found, findings = qa(tmp_path, gds, "--bias_table", str(table))
        assert found == code and len(findings) == code
        assert all(f"1 device(s) judged against a replica, but the catalogue's n is {n}" in f for f in findings)


def test_cell_without_entry(rules, tmp_path, library):
    layout = kdb.Layout()
    layout.read(str(library["cml_tap"]))
    foreign = layout.create_cell("foreign_1")
    foreign.shapes(layout.layer(*rules.layer("Metal1"))).insert(kdb.Box(0, 0, 500, 500))
    path = tmp_path / "mixed.gds"
    layout.write(str(path))
    assert qa(tmp_path, path)[0] == 2
    assert qa(tmp_path, path, "--cell", "foreign_1", "--any")[0] == 2
    assert qa(tmp_path, path, "--any") == (0, [])
    assert "foreign_1 skipped no catalogue or bias table entry" in (tmp_path / "qa" / "summary.txt").read_text()
    assert qa(tmp_path, path, "--any") == (0, [])
    assert "foreign_1 skipped" in (tmp_path / "qa" / "summary.txt").read_text()


def test_cli_errors(tmp_path, capsys, monkeypatch):
    catalog = tmp_path / "catalog.toml"
    entry   = ('\n[cml_nogen_1]\nports = ["VDD", "VSS"]\ninputs = []\noutputs = []\npairs = []\n'
               'bias_inputs = []\ncurrent_outputs = []\nbias_current = {}\ntail_na = 0\nn = 0\ni_ref_na = 0\n')
    catalog.write_text((ROOT / "cells" / "catalog.toml").read_text() + entry)

    # cell and view errors end with exit 2
    assert cli.main(["--catalog", str(catalog), "draw", "--out", str(tmp_path), "cml_nogen_1"]) == 2
    assert "cell 'cml_nogen_1' has no generator" in capsys.readouterr().err
    assert cli.main(["lef", "--out", str(tmp_path), str(tmp_path / "none.gds")]) == 2
    assert "none.gds: cannot read" in capsys.readouterr().err

    # any other error is raised
    def crash(args):
        raise ValueError("deliberate test crash")
    monkeypatch.setattr(cli.qa_run, "main", crash)
    with pytest.raises(ValueError, match="deliberate test crash"):
        cli.main(["qa", str(tmp_path / "none.gds")])


def test_klayout_entry(library, tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    run = subprocess.run([klayout, "-b", "-r", str(ROOT / "decks" / "run_qa.py"), "-rd",
                          f"path={library['cml_buf_1']}", "-rd", f"run_dir={tmp_path}"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "cml_buf_1.lyrdb").exists()

    # the block form through the same entry
    netlist = ROOT / "tests" / "cases" / "qa" / "block" / "shared.v"
    run = subprocess.run([klayout, "-b", "-r", str(ROOT / "decks" / "run_qa.py"), "-rd", f"netlist={netlist}",
                          "-rd", f"run_dir={tmp_path / 'block'}"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 1, run.stderr
    assert "bias net ib1: joins 2 bias inputs" in (tmp_path / "block" / "summary.txt").read_text()
