# ==============================================================================
# template.py : CoreSite frame with rails, taps and well
# ==============================================================================
from dataclasses import dataclass

from tailcheck.draw.canvas import DrawError
from tailcheck.draw.devices import ntap1, ptap1


@dataclass
class Frame:
    width:  int
    height: int
    vss:    tuple
    vdd:    tuple


def frame(cv, sites):
    """Boundary, VDD and VSS rails with their taps, and the NWell of the template."""
    rules = cv.rules
    if not isinstance(sites, int) or sites < 1:
        raise DrawError(f"{cv.name}: a cell is a whole number of sites, not {sites}")
    width, height = sites * rules.nm("site_width"), rules.nm("height")
    half = rules.nm("rail_width") // 2

    cv.rect("prBoundary", 0, 0, width, height)
    over = rules.nm("nwell_overhang")
    cv.rect("NWell", -over, rules.nm("nwell_bottom"), width + over, rules.nm("nwell_top"))
    ptap1(cv, 0, width, 0)
    ntap1(cv, 0, width, height)

    vss = cv.rect("Metal1", 0, -half, width, half)
    vdd = cv.rect("Metal1", 0, height - half, width, height + half)
    cv.pin("Metal1", "VSS", vss)
    cv.pin("Metal1", "VDD", vdd)
    return Frame(width=width, height=height, vss=vss, vdd=vdd)
