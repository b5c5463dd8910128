# ==============================================================================
# test_dlat.py : cml_dlat_1 devices measured back from its GDS
# ==============================================================================
import re
from collections import Counter

from tailcheck import ROOT
from tailcheck import cells

CDL = ROOT / "cells" / "cml_dlat_1.cdl"


def cdl_fingers():
    """Finger count by (finger width, length) in nm from the CDL."""
    counts = Counter()
    for line in CDL.read_text().splitlines():
        match = re.match(r"^M\S+ .* sg13_lv_nmos w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", line)
        if match:
            w, l, ng = round(float(match.group(1)) * 1000), round(float(match.group(2)) * 1000), int(match.group(3))
            counts[(w // ng, l)] += ng
    return counts


def gates(measure, rules, catalog):
    cell = measure(cells.build("cml_dlat_1", rules, catalog))
    return cell.boxes("Activ", cell.region("Activ") & cell.region("GatPoly"))


def test_fingers_as_cdl(measure, rules, catalog):
    drawn = Counter((box[3] - box[1], box[2] - box[0]) for box in gates(measure, rules, catalog))
    assert drawn == cdl_fingers()
    assert sum(drawn.values()) == 2 * 24 + 2 * 10 + 3 * 12


def test_tails_near_replica(measure, rules, catalog):
    tail_l = [box for box in gates(measure, rules, catalog) if box[2] - box[0] == 300]
    assert len(tail_l) == 36
    centres = []
    for k in range(3):
        group = tail_l[12 * k:12 * (k + 1)]
        centres.append((group[0][0] + group[-1][2]) // 2)
    limit = rules.qa["d_replica"]
    assert 0 < centres[1] - centres[0] <= limit
    assert 0 < centres[2] - centres[1] <= limit
