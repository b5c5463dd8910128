# ==============================================================================
# test_dlat.py : cml_dlat_1 sizes in CDL, generator and GDS
# ==============================================================================
from collections import Counter

import pytest

from tailcheck import ROOT
from tailcheck import cells
from tailcheck.cells import cml_dlat
from tailcheck.cells.cml_buf import load_length, load_ohm
from tailcheck.char import hand

CDL    = ROOT / "cells" / "cml_dlat_1.cdl"
ROLES  = {"MD1": "track", "MD2": "track", "MH1": "hold", "MH2": "hold", "MC1": "clock", "MC2": "clock",
          "MT1": "tail", "MT2": "tail", "MR": "tail"}


# ------------------------------------------------------------------------------
# CDL reading
# ------------------------------------------------------------------------------
def nm(value):
    return round(value * 1e9)


def cdl_devices(folder=ROOT / "cells"):
    """Sizes in nm (and ng) of each device of the CDL, by instance name, through the hand reader."""
    found = {}
    for name, device in hand.cell_devices("cml_dlat_1", folder).items():
        other = sorted(set(device.params) - {"w", "l", "ng"})
        if other:
            raise ValueError(f"cml_dlat_1.cdl {name}: unknown parameter {', '.join(other)}")
        params = {key: nm(device.params[key]) for key in ("w", "l")}
        if device.model != hand.LOAD:
            params["ng"] = hand.sizes(device, "cml_dlat_1")[2]
        found[name] = params
    return found


def mismatches(devices, sizes, load_l):
    """Every device of the CDL whose size differs from the generator's."""
    wrong = []
    for name, role in ROLES.items():
        drawn = {"w": getattr(sizes, f"{role}_width"), "l": getattr(sizes, f"{role}_length"),
                 "ng": getattr(sizes, f"{role}_fingers")}
        if devices.get(name) != drawn:
            wrong.append(f"{name}: CDL {devices.get(name)}, generator {drawn}")
    for name in ("RR1", "RR2"):
        drawn = {"w": sizes.load_width, "l": load_l}
        if devices.get(name) != drawn:
            wrong.append(f"{name}: CDL {devices.get(name)}, generator {drawn}")
    return wrong


@pytest.fixture
def load_l(rules, catalog):
    return load_length(rules, cml_dlat.DLAT_1.swing_mv, catalog.entry("cml_dlat_1").tail_na,
                       cml_dlat.DLAT_1.load_width)


# ------------------------------------------------------------------------------
# CDL against the generator
# ------------------------------------------------------------------------------
def test_cdl_follows_generator(load_l):
    devices = cdl_devices()
    assert set(devices) == set(ROLES) | {"RR1", "RR2"}
    assert mismatches(devices, cml_dlat.DLAT_1, load_l) == []


@pytest.mark.parametrize("old, new", [
    ("MH2 Q Q_N NH VSS sg13_lv_nmos w=5.4u", "MH2 Q Q_N NH VSS sg13_lv_nmos w=5.45u"),
    ("MC1 NT CK TAIL VSS sg13_lv_nmos w=8.4u l=0.13u ng=14", "MC1 NT CK TAIL VSS sg13_lv_nmos w=8.4u l=0.13u ng=12"),
    ("RR2 Q VDD VDD rppd w=0.5u l=6.735u", "RR2 Q VDD VDD rppd w=0.5u l=6.74u"),
])
def test_changed_size_is_found(old, new, load_l, tmp_path):
    text = CDL.read_text()
    assert old in text
    (tmp_path / CDL.name).write_text(text.replace(old, new))
    wrong = mismatches(cdl_devices(tmp_path), cml_dlat.DLAT_1, load_l)
    assert len(wrong) == 1 and wrong[0].startswith(new.split()[0])


def test_unknown_parameter_fails(tmp_path):
    text = CDL.read_text().replace("MD1 Q_N D NT VSS sg13_lv_nmos w=3.6u l=0.13u ng=6",
                                   "MD1 Q_N D NT VSS sg13_lv_nmos w=3.6u l=0.13u ng=6 m=2")
    assert "m=2" in text
    (tmp_path / CDL.name).write_text(text)
    with pytest.raises(ValueError, match="MD1: unknown parameter m"):
        cdl_devices(tmp_path)


def test_load_gives_the_swing(rules, catalog, load_l):
    entry = catalog.entry("cml_dlat_1")
    swing = load_ohm(rules, cml_dlat.DLAT_1.load_width, load_l) * entry.tail_na * 1e-9
    assert swing == pytest.approx(cml_dlat.DLAT_1.swing_mv * 1e-3, abs=1e-3)


# ------------------------------------------------------------------------------
# GDS against the CDL
# ------------------------------------------------------------------------------
def cdl_fingers():
    """Finger count by (finger width, length) in nm from the CDL."""
    counts = Counter()
    for name, params in cdl_devices().items():
        if name.startswith("M"):
            counts[(params["w"] // params["ng"], params["l"])] += params["ng"]
    return counts


def gates(measure, rules, catalog):
    cell = measure(cells.build("cml_dlat_1", rules, catalog))
    return cell.boxes("Activ", cell.region("Activ") & cell.region("GatPoly"))


def test_fingers_as_cdl(measure, rules, catalog):
    drawn = Counter((box[3] - box[1], box[2] - box[0]) for box in gates(measure, rules, catalog))
    assert drawn == cdl_fingers()


def test_loads_as_cdl(measure, rules, catalog):
    cell   = measure(cells.build("cml_dlat_1", rules, catalog))
    bodies = sorted((box[3] - box[1], box[2] - box[0]) for box in cell.boxes("PolyRes"))
    loads  = cdl_devices()
    assert bodies == sorted((loads[name]["w"], loads[name]["l"]) for name in ("RR1", "RR2"))


def test_tails_near_replica(measure, rules, catalog):
    sizes  = cml_dlat.DLAT_1
    tail_l = [box for box in gates(measure, rules, catalog) if box[2] - box[0] == sizes.tail_length]
    count  = sizes.tail_fingers
    assert len(tail_l) == 3 * count
    centres = []
    for k in range(3):
        group = tail_l[count * k:count * (k + 1)]
        centres.append(sum((box[0] + box[2]) / 2 for box in group) / count)
    limit = rules.qa["d_replica"]
    assert 0 < centres[1] - centres[0] <= limit
    assert 0 < centres[2] - centres[1] <= limit
