# ==============================================================================
# wiring.py : straps, via pads and Metal2 lines
# ==============================================================================
from tailcheck.draw.canvas import DrawError
from tailcheck.draw.devices import via1


# ------------------------------------------------------------------------------
# Gate strap below a finger row
# ------------------------------------------------------------------------------
def gate_strap(cv, row, first, last, y0, y1):
    """Poly bar with contacts under gates first..last and a Metal1 strap from y0 to y1; returns the strap."""
    rules = cv.rules
    grid  = rules.grid
    cont, pad = rules.nm("cont_size"), rules.nm("cont_poly_enclose")
    edge  = row.activ[1]
    cv.at_least("strap height", y1 - y0, "cont_size")
    cy0 = (y0 + y1 - cont) // 2 // grid * grid
    if edge - (cy0 + cont) < rules.nm("cont_poly_space_activ"):
        raise DrawError(f"{cv.name}: strap contacts at {cy0} nm come too close to the Activ at {edge} nm")

    # poly bar and gate extensions down to it
    bx0, bx1 = row.gates[first][0], row.gates[last][1]
    short = cont + 2 * pad - (bx1 - bx0)
    if short > 0:
        grow = -(-short // (2 * grid)) * grid
        bx0, bx1 = bx0 - grow, bx1 + grow
    cv.rect("GatPoly", bx0, cy0 - pad, bx1, cy0 + cont + pad)
    for gx0, gx1 in row.gates[first:last + 1]:
        cv.rect("GatPoly", gx0, cy0 + cont + pad, gx1, edge)

    # contacts spread along the bar
    space = rules.nm("cont_space")
    span  = bx1 - bx0 - 2 * pad
    count = max(1, (span + space) // (cont + space))
    step  = 0 if count == 1 else (span - cont) // (count - 1) // grid * grid
    start = bx0 + pad if count > 1 else (bx0 + bx1 - cont) // 2 // grid * grid
    xs    = [start + k * step for k in range(count)]
    for x in xs:
        cv.rect("Cont", x, cy0, x + cont, cy0 + cont)
    cap = rules.nm("metal1_endcap_cont")
    return cv.rect("Metal1", xs[0] - cap, y0, xs[-1] + cont + cap, y1)


def poly_strap(cv, row, y0, y1, contact_x, contact_y, first=0, last=None):
    """Poly bar from y0 to y1 above or below gates first..last of the row (all by default), with one
    contact at (contact_x, contact_y) on a pad joined to the bar; returns the contact."""
    rules = cv.rules
    cont, pad = rules.nm("cont_size"), rules.nm("cont_poly_enclose")
    bottom, top = row.activ[1], row.activ[3]
    cv.at_least("poly strap", y1 - y0, "poly_width")
    above = y0 >= top
    gap   = y0 - top if above else bottom - y1
    reach = y1 - top if above else bottom - y0
    if gap < rules.nm("poly_space_activ"):
        raise DrawError(f"{cv.name}: poly strap {y0}..{y1} nm comes closer than Gat.d to the Activ")
    if reach < rules.nm("poly_endcap"):
        raise DrawError(f"{cv.name}: poly strap {y0}..{y1} nm leaves the gates short of their end cap")
    gates = row.gates[first:len(row.gates) if last is None else last + 1]
    if not gates:
        raise DrawError(f"{cv.name}: poly strap over gates {first}..{last} of a row of {len(row.gates)}")
    half = cont // 2 + pad
    cv.rect("GatPoly", min(gates[0][0], contact_x - half), y0, max(gates[-1][1], contact_x + half), y1)
    for gx0, gx1 in gates:
        if above:
            cv.rect("GatPoly", gx0, top, gx1, y0)
        else:
            cv.rect("GatPoly", gx0, y1, gx1, bottom)
    cv.rect("GatPoly", contact_x - half, min(contact_y - pad, y0), contact_x + half, max(contact_y + cont + pad, y1))
    return cv.rect("Cont", contact_x - cont // 2, contact_y, contact_x + cont // 2, contact_y + cont)


# ------------------------------------------------------------------------------
# Vias and lines
# ------------------------------------------------------------------------------
def pad_width(rules):
    """Long side of a Via1 pad that takes the end cap across x."""
    return rules.nm("via1_size") + 2 * rules.nm("via1_metal1_endcap")


def via1_pad(cv, xc, yc, metal1_long=None):
    """Via1 at (xc, yc) with Metal1 and Metal2 pads long across x; returns the Metal1 pad.

    metal1_long widens the Metal1 pad, for a strip that needs the area (M1.d).
    """
    rules = cv.rules
    size  = rules.nm("via1_size")
    long  = pad_width(rules)
    long1 = max(long, metal1_long or 0)
    enc1  = rules.nm("via1_metal1_enclose")
    enc2  = rules.nm("metal2_enclose_via1")
    via1(cv, xc, yc)
    y0 = yc - size // 2
    cv.rect("Metal2", xc - long // 2, y0 - enc2, xc - long // 2 + long, y0 + size + enc2)
    return cv.rect("Metal1", xc - long1 // 2, y0 - enc1, xc - long1 // 2 + long1, y0 + size + enc1)


def metal2_line(cv, y, x0, x1):
    """Horizontal Metal2 line of the minimum width centred on y."""
    width = cv.rules.nm("metal2_width")
    return cv.rect("Metal2", x0, y - width // 2, x1, y + width - width // 2)


def metal2_riser(cv, x, y0, y1):
    """Vertical Metal2 line of the minimum width centred on x."""
    width = cv.rules.nm("metal2_width")
    return cv.rect("Metal2", x - width // 2, y0, x + width - width // 2, y1)
