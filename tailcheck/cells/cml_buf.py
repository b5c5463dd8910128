# ==============================================================================
# cml_buf.py : CML buffer with rppd loads and replica tail
# ==============================================================================
from dataclasses import dataclass

from tailcheck.draw import Canvas, DrawError, finger_row, frame, gate_bar, iref_track, row_width, rppd, via1
from tailcheck.draw.wiring import metal2_line, pad_width, poly_strap, via1_pad


@dataclass(frozen=True)
class Sizes:
    pair_width:   int           # per device, nm
    pair_length:  int
    pair_fingers: int           # even, so each drain is shared by two fingers
    tail_width:   int           # each tail device and the replica
    tail_length:  int
    tail_fingers: int
    load_width:   int
    swing_mv:     int           # I_tail x R_load, sets the load length


# The loads are sized for 0.305 V rather than the 0.30 V nominal, so that the swing
# with the worst legal input (0.25 V, high at vdd - 0.03 V) stays above 0.25 V at ss.
BUF_1 = Sizes(pair_width=2100, pair_length=130, pair_fingers=4,
              tail_width=9000, tail_length=500, tail_fingers=10, load_width=500, swing_mv=305)

EDGE_X    = 150                 # outer islands from the cell sides, least
IN_Y      = (430, 640)          # input pin pads, M1.b above VSS
IN_CONT   = 400                 # input contacts from the middle, Gat.b between their poly pads
STRAP_Y   = (645, 775)          # poly straps below the pair, Gat.d under its Activ
TAIL_Y    = 1000                # tail line, under the pair's drains
OUT_Y     = (1375, 1585)        # output bars, M1.b above the pair's sources
LOAD_Y0   = 2170                # rppd bodies, Sal.d above the tail gate bars
HEAD_GAP  = 2000                # between the two loads' bodies; output heads and risers over the outer landing tracks


# ------------------------------------------------------------------------------
# Load resistor
# ------------------------------------------------------------------------------
def load_length(rules, swing_mv, tail_na, w):
    """Body length for R = swing / I_tail from the rule table's rppd data."""
    target = swing_mv * 1e-3 / (tail_na * 1e-9)
    sheet  = rules.devices["rppd_sheet_ohm"]
    w_eff  = (w + rules.devices["rppd_width_delta_nm"]) * 1e-3
    heads  = 2 * rules.devices["rppd_head_ohm_um"] / (w * 1e-3)
    length = (target - heads) * w_eff / sheet * 1000
    return int(round(length / rules.grid)) * rules.grid


def load_ohm(rules, w, l):
    """Hand value of one load from the rule table."""
    sheet = rules.devices["rppd_sheet_ohm"]
    w_eff = (w + rules.devices["rppd_width_delta_nm"]) * 1e-3
    return sheet * (l * 1e-3) / w_eff + 2 * rules.devices["rppd_head_ohm_um"] / (w * 1e-3)


# ------------------------------------------------------------------------------
# Pins of a pair
# ------------------------------------------------------------------------------
def pin_pads(rules, middle):
    """Metal1 spans of the two pins of a pair, each over two Metal2 tracks, either side of middle.

    middle lies halfway between two tracks; each span holds the end caps of a Via1 at both of its
    tracks, so the two spans keep M1.b between them."""
    pitch = rules.nm("site_width")
    half  = rules.nm("via1_size") // 2 + rules.nm("via1_metal1_endcap")
    if (middle - pitch // 2) % pitch:
        raise DrawError(f"pair pins about x = {middle} nm: not halfway between two Metal2 tracks")
    left  = (middle - pitch // 2 - pitch - half, middle - pitch // 2 + half)
    right = (middle + pitch // 2 - half, middle + pitch // 2 + pitch + half)
    if right[0] - left[1] < rules.nm("metal1_space"):
        raise DrawError(f"pair pins about x = {middle} nm come closer than M1.b")
    return left, right


def output_pin(cv, name, drains, span, sign, head, bar_y):
    """Drains up to a bar, a riser from the bar to the load's output head. The pin is the bar's inner
    span, with the inner drains and the riser, and keeps M1.b of the rest clear of each landing; sign
    is -1 for the left pin of the pair. Returns the riser's x."""
    rules  = cv.rules
    grid   = rules.grid
    space1 = rules.nm("metal1_space")
    half1  = rules.nm("via1_size") // 2 + rules.nm("via1_metal1_enclose")
    for strip in drains:
        if strip[3] < bar_y[0]:
            cv.rect("Metal1", strip[0], strip[3], strip[2], bar_y[0])
    cv.rect("Metal1", min(drains[0][0], span[0]), bar_y[0], max(drains[-1][2], span[1]), bar_y[1])
    x     = (head[0] + head[2]) // 2 // grid * grid
    riser = cv.rect("Metal1", x - half1, bar_y[1], x + half1, head[1])
    pin   = (span[0] - space1, bar_y[0], span[1], bar_y[1]) if sign < 0 else \
            (span[0], bar_y[0], span[1] + space1, bar_y[1])
    for strip in drains:
        if pin[0] <= strip[0] and strip[2] <= pin[2]:
            cv.rect("Metal1_pin", strip[0], strip[1], strip[2], bar_y[0])
    cv.rect("Metal1_pin", *riser)
    cv.pin("Metal1", name, pin)
    return x


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build_1(rules, entry):
    return build(rules, entry, BUF_1)


def build(rules, entry, sizes):
    grid  = rules.grid
    site  = rules.nm("site_width")
    if sizes.pair_fingers % 2:
        raise DrawError(f"{entry.name}: pair_fingers {sizes.pair_fingers} is odd, so a drain would be unshared")
    pair_finger = sizes.pair_width // sizes.pair_fingers
    tail_finger = sizes.tail_width // sizes.tail_fingers
    pair = [sizes.pair_length] * sizes.pair_fingers
    tail = [sizes.tail_length] * sizes.tail_fingers
    last = len(tail) - 1
    cont = rules.nm("cont_size")

    # x plan: the pair | MT1 | MR | MT2. The pair is one island, MM1's fingers then MM2's about a
    # shared source, which lies halfway between two Metal2 tracks; the pins of both pairs sit about
    # it and the loads' output heads over it. The Y_N load reaches left over an empty band, as far
    # as pSD.b from the cell side.
    length    = load_length(rules, sizes.swing_mv, entry.tail_na, sizes.load_width)
    head      = rules.nm("rppd_salblock_cont") + cont + rules.nm("cont_poly_enclose")
    implant   = max(rules.nm("rppd_psd_enclose"), rules.nm("rppd_extblock_enclose"))
    reach     = HEAD_GAP // 2 + length + head + implant + rules.nm("psd_space")
    gap       = rules.nm("activ_space")
    pair_span = row_width(rules, pair + pair)
    tail_span = row_width(rules, tail)
    middle    = max(reach, EDGE_X + pair_span // 2)
    middle    = -(-(middle - site // 2) // site) * site + site // 2
    x_pair    = middle - pair_span // 2
    x_mt1     = x_pair + pair_span + gap
    x_mr      = x_mt1 + tail_span + gap
    x_mt2     = x_mr + tail_span + gap
    sites     = -(-(x_mt2 + tail_span + EDGE_X) // site)

    # y plan: tails on the ptap side, the pair against the NWell
    core_y0 = rules.nm("tap_half_height") + rules.nm("psd_enclose_pactiv") + rules.nm("psd_space_nfet_gate")
    core_y1 = rules.nm("nwell_bottom") - rules.nm("nwell_space_nactiv")
    pair_y0 = core_y1 - pair_finger

    cv    = Canvas(rules, entry.name)
    fr    = frame(cv, sites)
    width = fr.width

    # S/D nets: sources at both ends and in the middle, MM1's drains then MM2's
    fingers    = len(pair)
    pair_nets  = ["TAIL" if k % 2 == 0 else ("Y_N" if k < fingers else "Y") for k in range(2 * fingers + 1)]
    tail_nets  = ["TAIL" if k % 2 else "VSS" for k in range(len(tail) + 1)]
    repl_nets  = ["IREF" if k % 2 else "VSS" for k in range(len(tail) + 1)]

    # devices; pair drains contacted high towards the output bars, sources low towards the tail line
    packs = ["bottom" if net == "TAIL" else "top" for net in pair_nets]
    mm  = finger_row(cv, x_pair, pair_y0, pair_finger, pair + pair, pack=packs)
    mt1 = finger_row(cv, x_mt1, core_y0, tail_finger, tail)
    mr  = finger_row(cv, x_mr, core_y0, tail_finger, tail)
    mt2 = finger_row(cv, x_mt2, core_y0, tail_finger, tail)

    bar_t1 = gate_bar(cv, mt1, 0, last)
    bar_r  = gate_bar(cv, mr, 0, last)
    bar_t2 = gate_bar(cv, mt2, 0, last)

    size1  = rules.nm("via1_size")
    cap1   = rules.nm("via1_metal1_endcap")
    space1 = rules.nm("metal1_space")
    enclose1 = rules.nm("via1_metal1_enclose")
    area1  = rules.nm("metal1_area")

    # VSS strips to the rail, replica drains to its gate bar
    for row, nets in ((mt1, tail_nets), (mr, repl_nets), (mt2, tail_nets)):
        for strip, net in zip(row.strips, nets):
            if net == "VSS":
                cv.rect("Metal1", strip[0], fr.vss[3] - 10 * grid, strip[2], strip[1])
            elif net == "IREF":
                cv.rect("Metal1", strip[0], strip[3], strip[2], bar_r[1])

    # tail gates and replica gate on one Metal1 line
    cv.rect("Metal1", bar_t1[0], bar_t1[1], bar_t2[2], bar_t1[3])

    # tail line on Metal2, one straight line over the tails and the pair sources
    tail_y = TAIL_Y
    ends   = []
    for row, nets in ((mm, pair_nets), (mt1, tail_nets), (mt2, tail_nets)):
        for k, (strip, net) in enumerate(zip(row.strips, nets)):
            if net != "TAIL":
                continue
            x = row.strip_x(k)
            if row is mm:
                pad = via1_pad(cv, x, tail_y, -(-area1 // (2 * grid * (size1 + 2 * enclose1))) * 2 * grid)
                cv.rect("Metal1", strip[0], min(strip[1], pad[1]), strip[2], max(strip[3], pad[3]))
            else:
                via1(cv, x, tail_y)
            ends.append(x)
    half_pad = pad_width(rules) // 2
    metal2_line(cv, tail_y, min(ends) - half_pad, max(ends) + half_pad)

    # inputs: poly straps below the pair, one contact under each pin pad
    pads_in = pin_pads(rules, middle)
    contact = IN_Y[0] + (IN_Y[1] - IN_Y[0] - cont) // 2 // grid * grid
    for first, span, sign, name in ((0, pads_in[0], -1, "A"), (fingers, pads_in[1], 1, "A_N")):
        poly_strap(cv, mm, *STRAP_Y, middle + sign * IN_CONT, contact, first, first + fingers - 1)
        box = cv.rect("Metal1", span[0], IN_Y[0], span[1], IN_Y[1])
        cv.pin("Metal1", name, box)

    # loads in one row, their output heads over the middle, Y_N to the left and Y to the right
    to_body = rules.nm("rppd_salblock_cont") + cont - cont // 2
    r_yn    = rppd(cv, middle - HEAD_GAP // 2 - length, LOAD_Y0, sizes.load_width, length)
    r_y     = rppd(cv, middle + HEAD_GAP // 2, LOAD_Y0, sizes.load_width, length)
    if r_yn.heads[1][2] + space1 > r_y.heads[0][0]:
        raise DrawError(f"{entry.name}: the loads' output heads come closer than M1.b")

    # VDD heads to the rail
    for pad in (r_yn.heads[0], r_y.heads[1]):
        cv.rect("Metal1", pad[0], pad[1], pad[2], fr.vdd[1] + 10 * grid)

    # outputs: a bar over the drains, a riser to each output head
    pads_out = pin_pads(rules, middle)
    for pad, span, sign, name in ((r_yn.heads[1], pads_out[0], -1, "Y_N"), (r_y.heads[0], pads_out[1], 1, "Y")):
        drains = [strip for strip, net in zip(mm.strips, pair_nets) if net == name]
        output_pin(cv, name, drains, span, sign, pad, OUT_Y)

    # IREF: stacks on the three gate bars, Metal3 pin along its track
    iref = iref_track(cv, width, (bar_t1, bar_r, bar_t2))
    cv.pin("Metal3", "IREF", iref)
    return cv
