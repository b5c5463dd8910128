# ==============================================================================
# template.py : CoreSite frame with rails, taps and well
# ==============================================================================
from dataclasses import dataclass

from tailcheck.draw.canvas import DrawError
from tailcheck.draw.devices import ntap1, ptap1, via_stack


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


def iref_track(cv, width, bars):
    """Stacks from the gate bars up to the IREF track, and the Metal3 line along it."""
    rules = cv.rules
    grid  = rules.grid
    size1 = rules.nm("via1_size")
    cap1  = rules.nm("via1_metal1_endcap")
    track = rules.template["iref_track"]
    m3_w  = rules.nm("metal3_width")
    for bar in bars:
        x = ((bar[0] + bar[2]) // 2) // grid * grid
        cv.rect("Metal1", x - size1 // 2 - cap1, bar[1], x + size1 - size1 // 2 + cap1,
                track + size1 - size1 // 2 + cap1)
        via_stack(cv, x, track)
    side = rules.template["bias_pin_side"]
    return cv.rect("Metal3", side, track - m3_w // 2, width - side, track + m3_w - m3_w // 2)
