# ==============================================================================
# cml_ibias.py : local replica bias, PMOS copies of IREF
# ==============================================================================
from dataclasses import dataclass

from tailcheck.draw import Canvas, DrawError, finger_row, frame, gate_bar, row_width, via1, via2, via_stack


@dataclass(frozen=True)
class Sizes:
    sites:    int
    w:        int               # per device, nm
    l:        int
    nf:       int
    order:    tuple             # drains left to right; IREF is the replica


IBIAS_4 = Sizes(sites=41, w=8000, l=500, nf=4, order=("IOUT0", "IOUT1", "IREF", "IOUT2", "IOUT3"))

WELL_INSET = 500                # NWell from the cell side, at least
TRACKS     = {"IOUT0": 840, "IOUT1": 2520, "IOUT2": 2520, "IOUT3": 840}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def _heights(cv, wf):
    """NWell and Activ bottoms; the row below is flipped about the VSS rail."""
    rules  = cv.rules
    grid   = rules.grid
    well   = -(-rules.nm("nwell_space_other_net") // (2 * grid)) * grid
    activ  = well + rules.nm("nwell_enclose_pactiv")
    ntap   = rules.nm("height") - rules.nm("tap_half_height")
    ptap   = rules.nm("tap_half_height")
    psd_y1 = activ + wf + rules.nm("psd_enclose_pfet_gate")
    if psd_y1 + rules.nm("psd_space_nactiv_nwell") > ntap:
        raise DrawError(f"{cv.name}: pSD top {psd_y1} nm too near the ntap at {ntap} nm")
    if well - ptap < rules.nm("nwell_space_ptap"):
        raise DrawError(f"{cv.name}: NWell bottom {well} nm too near the ptap")
    return well, activ


def _centre(row, first, count):
    """Mean gate centre of fingers first..first+count-1."""
    return sum(row.gates[k][0] + row.gates[k][1] for k in range(first, first + count)) // (2 * count)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build_4(rules, entry):
    return build(rules, entry, IBIAS_4)


def build(rules, entry, sizes):
    cv    = Canvas(rules, entry.name)
    fr    = frame(cv, sizes.sites)
    width = fr.width
    grid  = rules.grid
    nf    = sizes.nf
    wf    = sizes.w // nf
    if wf * nf != sizes.w:
        raise DrawError(f"{cv.name}: width {sizes.w} nm does not split into {nf} fingers")

    # one island, centred
    well_y0, activ_y0 = _heights(cv, wf)
    count   = nf * len(sizes.order)
    span    = row_width(rules, [sizes.l] * count)
    x0      = (width - span) // 2 // grid * grid
    row     = finger_row(cv, x0, activ_y0, wf, [sizes.l] * count, kind="pmos")
    bar     = gate_bar(cv, row, 0, count - 1, below=True)

    # replica within reach of every copy
    replica = sizes.order.index("IREF")
    home    = _centre(row, replica * nf, nf)
    reach   = rules.qa["d_replica"]
    for k in range(len(sizes.order)):
        if abs(_centre(row, k * nf, nf) - home) > reach:
            raise DrawError(f"{cv.name}: {sizes.order[k]} lies over {reach} nm from its replica")

    # NWell down to the Activ, clear of a neighbour's nActiv
    inset = row.activ[0] - rules.nm("nwell_enclose_pactiv")
    if inset < WELL_INSET:
        raise DrawError(f"{cv.name}: NWell {inset} nm from the cell side, under {WELL_INSET} nm")
    cv.rect("NWell", inset, well_y0, width - inset, rules.nm("nwell_bottom"))

    # S/D nets: VDD between, two drains a device
    nets = ["VDD"]
    for name in sizes.order:
        nets += [name, "VDD"] * (nf // 2)

    # VDD strips to the rail, IREF strips to the gate bar
    for strip, net in zip(row.strips, nets):
        if net == "VDD":
            cv.rect("Metal1", strip[0], strip[3], strip[2], fr.vdd[1] + 10 * grid)
        elif net == "IREF":
            cv.rect("Metal1", strip[0], bar[1], strip[2], strip[1])

    size1 = rules.nm("via1_size")
    cap1  = rules.nm("via1_metal1_endcap")
    cap2  = rules.nm("metal2_endcap_via1")
    m2_w  = size1 + 2 * rules.nm("metal2_enclose_via1")
    m3_w  = rules.nm("metal3_width")
    side  = rules.template["bias_pin_side"]
    gap   = rules.nm("metal3_space")
    xc    = width // 2 // grid * grid

    # IREF: stacks on the replica drains, Metal3 pin along its track
    track = rules.template["iref_track"]
    for k, net in enumerate(nets):
        if net == "IREF":
            via_stack(cv, row.strip_x(k), track)
    iref = cv.rect("Metal3", side, track - m3_w // 2, width - side, track + m3_w - m3_w // 2)
    cv.pin("Metal3", "IREF", iref)

    # outputs: drains joined on Metal2, Via2 up to the pin
    for name in sizes.order:
        if name == "IREF":
            continue
        y      = TRACKS[name]
        if y not in rules.template["bias_tracks"] or y == track:
            raise DrawError(f"{cv.name}: {name} on {y} nm, not a free bias track")
        drains = [k for k, net in enumerate(nets) if net == name]
        xs     = [row.strip_x(k) for k in drains]
        lowest = row.strips[drains[0]][1] + cap1 + size1 // 2
        via_y  = max(y, lowest)
        for x in xs:
            via1(cv, x, via_y)
            if via_y != y:
                cv.rect("Metal2", x - m2_w // 2, y - m2_w // 2,
                        x + m2_w - m2_w // 2, via_y + size1 - size1 // 2 + cap2)
        end = m2_w // 2 if via_y != y else size1 // 2 + cap2
        cv.rect("Metal2", min(xs) - end, y - m2_w // 2, max(xs) + end, y + m2_w - m2_w // 2)
        xv = (min(xs) + max(xs)) // 2 // grid * grid
        via2(cv, xv, y)
        if xv < xc:
            pin = cv.rect("Metal3", side, y - m3_w // 2, xc - gap // 2, y + m3_w - m3_w // 2)
        else:
            pin = cv.rect("Metal3", xc + gap - gap // 2, y - m3_w // 2, width - side, y + m3_w - m3_w // 2)
        cv.pin("Metal3", name, pin)
    return cv
