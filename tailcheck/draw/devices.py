# ==============================================================================
# devices.py : MOS fingers, taps, rppd and vias
# ==============================================================================
from dataclasses import dataclass, field

from tailcheck.draw.canvas import DrawError


# ------------------------------------------------------------------------------
# MOS finger rows
# ------------------------------------------------------------------------------
@dataclass
class FingerRow:
    """An Activ island with gates; S/D regions numbered left to right."""
    activ:   tuple
    gates:   list                       # (x0, x1) of each finger
    strips:  list                       # Metal1 box over each S/D region
    conts:   list = field(default_factory=list)
    kind:    str = "nmos"

    @property
    def w_finger(self):
        return self.activ[3] - self.activ[1]

    def strip_x(self, index):
        box = self.strips[index]
        return (box[0] + box[2]) // 2


def row_width(rules, lengths):
    """Activ length of a finger row with the given gate lengths."""
    end_sd   = rules.nm("cont_activ_enclose") + rules.nm("cont_size") + rules.nm("cont_activ_space_poly")
    inner_sd = 2 * rules.nm("cont_activ_space_poly") + rules.nm("cont_size")
    return 2 * end_sd + sum(lengths) + (len(lengths) - 1) * inner_sd


def _column(rules, y0, y1, pack=None, limit=None):
    """Contact rows that fit between y0 and y1 (contact edges), spread to the ends or packed at one."""
    size, space = rules.nm("cont_size"), rules.nm("cont_space")
    count = (y1 - y0 + space) // (size + space)
    if limit is not None:
        count = min(count, limit)
    if count < 1:
        return []
    if pack == "top":
        return [y1 - size - k * (size + space) for k in reversed(range(count))]
    if pack == "bottom":
        return [y0 + k * (size + space) for k in range(count)]
    if count == 1:
        grid = rules.grid
        mid = (y0 + y1 - size) // 2 // grid * grid
        return [mid]
    step = (y1 - y0 - size) // (count - 1) // rules.grid * rules.grid
    return [y0 + k * step for k in range(count)]


def finger_row(cv, x0, y0, w_finger, lengths, kind="nmos", strip_width=None, pack=None, contacts=None):
    """Gates of the given lengths on one Activ island, contacted S/D between them.

    The S/D contacts spread over the finger width, or pack at its "top" or "bottom" edge; pack may
    also list one edge a S/D region, and contacts caps the contacts of each region. Packing drains
    and sources at opposite edges keeps their Metal1 strips from facing each other.
    """
    rules = cv.rules
    cv.on_grid(x0, y0, w_finger, *lengths)
    if not lengths:
        raise DrawError(f"{cv.name}: a finger row needs at least one gate")
    packs = list(pack) if isinstance(pack, (list, tuple)) else [pack] * (len(lengths) + 1)
    if len(packs) != len(lengths) + 1:
        raise DrawError(f"{cv.name}: {len(lengths)} gates need {len(lengths) + 1} contact packs, not {len(packs)}")
    if any(one not in (None, "top", "bottom") for one in packs):
        raise DrawError(f"{cv.name}: contacts pack at the top or bottom, not {pack}")
    for length in lengths:
        cv.at_least("gate length", length, "poly_width")
    cv.at_least("finger width", w_finger, "activ_width")

    enclose  = rules.nm("cont_activ_enclose")
    cont     = rules.nm("cont_size")
    to_gate  = rules.nm("cont_activ_space_poly")
    endcap   = rules.nm("poly_endcap")
    m1_cap   = rules.nm("metal1_endcap_cont")
    strip_w  = strip_width if strip_width is not None else rules.nm("via1_size") + 2 * rules.nm("via1_metal1_enclose")
    end_sd   = enclose + cont + to_gate
    inner_sd = to_gate + cont + to_gate
    cv.at_least("S/D extension", end_sd, "activ_sd_extension")

    columns = [_column(rules, y0 + enclose, y0 + w_finger - enclose, one, contacts) for one in packs]
    if not all(columns):
        raise DrawError(f"{cv.name}: finger width {w_finger} nm holds no contact")

    # gates
    gates, x = [], x0 + end_sd
    for length in lengths:
        gates.append((x, x + length))
        x += length + inner_sd
    x1 = gates[-1][1] + end_sd
    activ = cv.rect("Activ", x0, y0, x1, y0 + w_finger)
    for gx0, gx1 in gates:
        cv.rect("GatPoly", gx0, y0 - endcap, gx1, y0 + w_finger + endcap)

    # S/D contacts and strips
    centres = [x0 + enclose + cont // 2] + [gx1 + to_gate + cont // 2 for _, gx1 in gates[:-1]] + \
              [gates[-1][1] + to_gate + cont // 2]
    strips, conts = [], []
    for xc, rows in zip(centres, columns):
        for yc in rows:
            conts.append(cv.rect("Cont", xc - cont // 2, yc, xc + cont // 2, yc + cont))
        strips.append(cv.rect("Metal1", xc - strip_w // 2, rows[0] - m1_cap,
                              xc + strip_w // 2, rows[-1] + cont + m1_cap))

    if kind == "pmos":
        grow = rules.nm("psd_enclose_pfet_gate")
        cv.rect("pSD", x0 - grow, y0 - grow, x1 + grow, y0 + w_finger + grow)
    elif kind != "nmos":
        raise DrawError(f"{cv.name}: unknown device kind '{kind}'")
    return FingerRow(activ=activ, gates=gates, strips=strips, conts=conts, kind=kind)


def mosfet(cv, x0, y0, w, l, nf, kind="nmos"):
    """sg13_lv_nmos or sg13_lv_pmos of total width w in nf equal fingers."""
    cv.on_grid(w, l)
    if nf < 1 or w % nf:
        raise DrawError(f"{cv.name}: width {w} nm does not split into {nf} fingers")
    return finger_row(cv, x0, y0, w // nf, [l] * nf, kind=kind)


def gate_bar(cv, row, first, last, below=False):
    """Poly bar over gates first..last with contacts and a Metal1 bar; returns the bar."""
    rules = cv.rules
    cont, pad = rules.nm("cont_size"), rules.nm("cont_poly_enclose")
    to_activ  = max(rules.nm("cont_poly_space_activ"),
                    rules.nm("metal1_space") - rules.nm("cont_activ_enclose") + rules.nm("metal1_endcap_cont"))
    bx0, bx1  = row.gates[first][0], row.gates[last][1]
    if below:
        edge = row.activ[1]
        cy0  = edge - to_activ - cont
    else:
        edge = row.activ[3]
        cy0  = edge + to_activ

    # a short gate gets a pad wide enough for one contact
    short = cont + 2 * pad - (bx1 - bx0)
    if short > 0:
        grow = -(-short // (2 * rules.grid)) * rules.grid
        bx0, bx1 = bx0 - grow, bx1 + grow
    cv.rect("GatPoly", bx0, cy0 - pad, bx1, cy0 + cont + pad)
    for gx0, gx1 in row.gates[first:last + 1]:
        if below:
            cv.rect("GatPoly", gx0, cy0 + cont + pad, gx1, edge)
        else:
            cv.rect("GatPoly", gx0, edge, gx1, cy0 - pad)

    # contacts along the bar
    space = rules.nm("cont_space")
    span  = bx1 - bx0 - 2 * pad
    count = max(1, (span + space) // (cont + space))
    step  = 0 if count == 1 else (span - cont) // (count - 1) // rules.grid * rules.grid
    start = bx0 + pad if count > 1 else (bx0 + bx1 - cont) // 2 // rules.grid * rules.grid
    xs    = [start + k * step for k in range(count)]
    for x in xs:
        cv.rect("Cont", x, cy0, x + cont, cy0 + cont)
    cap = rules.nm("metal1_endcap_cont")
    return cv.rect("Metal1", xs[0] - cap, cy0, xs[-1] + cont + cap, cy0 + cont)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
def _tap_contacts(cv, x0, x1, yc):
    cont  = cv.rules.nm("cont_size")
    pitch = cv.rules.nm("site_width")
    xs, x = [], x0 + (pitch - cont) // 2
    while x + cont <= x1 - cv.rules.nm("cont_activ_enclose"):
        cv.rect("Cont", x, yc - cont // 2, x + cont, yc + cont // 2)
        xs.append(x)
        x += pitch
    return xs


def ptap1(cv, x0, x1, yc):
    """Substrate tie strip under VSS: Activ, pSD and one contact a site."""
    half = cv.rules.nm("tap_half_height")
    cv.rect("Activ", x0, yc - half, x1, yc + half)
    grow = cv.rules.nm("psd_enclose_pactiv")
    cv.rect("pSD", x0 - grow, yc - half - grow, x1 + grow, yc + half + grow)
    return _tap_contacts(cv, x0, x1, yc)


def ntap1(cv, x0, x1, yc):
    """NWell tie strip under VDD: Activ and one contact a site."""
    half = cv.rules.nm("tap_half_height")
    cv.rect("Activ", x0, yc - half, x1, yc + half)
    return _tap_contacts(cv, x0, x1, yc)


# ------------------------------------------------------------------------------
# rppd
# ------------------------------------------------------------------------------
@dataclass
class Resistor:
    body:  tuple
    heads: tuple                        # Metal1 pads (left, right)
    w:     int
    l:     int


def rppd(cv, x0, y0, w, l):
    """Horizontal rppd body from x0, contacted heads at both ends."""
    rules = cv.rules
    cv.on_grid(x0, y0, w, l)
    cv.at_least("rppd width", w, "rppd_width")
    cv.at_least("rppd length", l, "rppd_salblock_length")
    cont, pad    = rules.nm("cont_size"), rules.nm("cont_poly_enclose")
    to_salblock  = rules.nm("rppd_salblock_cont")
    head         = to_salblock + cont + pad
    x1, y1       = x0 + l, y0 + w
    poly         = (x0 - head, y0, x1 + head, y1)
    cv.rect("GatPoly", *poly)
    cv.rect("PolyRes", x0, y0, x1, y1)
    sal = rules.nm("salblock_extension")
    cv.rect("SalBlock", x0, y0 - sal, x1, y1 + sal)
    grow_x = max(rules.nm("rppd_psd_enclose"), rules.nm("rppd_extblock_enclose"))
    grow_y = max(grow_x, sal)
    implant = (poly[0] - grow_x, y0 - grow_y, poly[2] + grow_x, y1 + grow_y)
    cv.rect("pSD", *implant)
    cv.rect("EXTBlock", *implant)

    # heads
    grid  = rules.grid
    cy0   = (y0 + y1 - cont) // 2 // grid * grid
    side  = max(cont + 2 * rules.nm("metal1_endcap_cont"), _square(rules.nm("metal1_area"), grid))
    pads  = []
    for cx0 in (x0 - to_salblock - cont, x1 + to_salblock):
        cv.rect("Cont", cx0, cy0, cx0 + cont, cy0 + cont)
        mx = cx0 + cont // 2 - side // 2
        my = cy0 + cont // 2 - side // 2
        mx, my = mx // grid * grid, my // grid * grid
        pads.append(cv.rect("Metal1", mx, my, mx + side, my + side))
    return Resistor(body=(x0, y0, x1, y1), heads=tuple(pads), w=w, l=l)


def _square(area, grid):
    side = grid
    while side * side < area:
        side += grid
    return side


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
def via1(cv, xc, yc):
    """One Via1 cut centred at (xc, yc); the metals around it are the caller's."""
    size = cv.rules.nm("via1_size")
    return cv.rect("Via1", xc - size // 2, yc - size // 2, xc + size - size // 2, yc + size - size // 2)


def via2(cv, xc, yc):
    """One Via2 cut centred at (xc, yc); the metals around it are the caller's."""
    size = cv.rules.nm("via2_size")
    return cv.rect("Via2", xc - size // 2, yc - size // 2, xc + size - size // 2, yc + size - size // 2)


def via_stack(cv, xc, yc):
    """Via1 and Via2 at (xc, yc) with a Metal2 pad long enough for its area rule."""
    rules  = cv.rules
    size   = rules.nm("via2_size")
    enc    = rules.nm("via2_metal2_enclose")
    height = size + 2 * enc
    length = -(-rules.nm("metal2_area") // height)
    length = -(-length // (2 * rules.grid)) * 2 * rules.grid
    via1(cv, xc, yc)
    via2(cv, xc, yc)
    return cv.rect("Metal2", xc - length // 2, yc - size // 2 - enc, xc + length // 2, yc + size - size // 2 + enc)
