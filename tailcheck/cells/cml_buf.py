# ==============================================================================
# cml_buf.py : CML buffer with rppd loads and replica tail
# ==============================================================================
from dataclasses import dataclass

from tailcheck.draw import Canvas, DrawError, finger_row, frame, gate_bar, iref_track, row_width, rppd, via1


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

EDGE_X = 150                    # outer islands from the cell sides, least
RES_Y0 = 2300                   # rppd body bottom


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
# Input pin
# ------------------------------------------------------------------------------
def _input_pin(cv, bar, row, drains, width, name):
    """Gate bar with two tabs up to a Metal1 track under Metal2 tracks, over the drains as little as can be."""
    rules  = cv.rules
    half   = rules.nm("via1_size") // 2
    pad_x  = half + rules.nm("via1_metal1_endcap")
    pad_y  = half + rules.nm("via1_metal1_enclose")
    pitch  = rules.nm("track_pitch")
    space  = rules.nm("metal1_space")
    track  = -(-(bar[1] + pad_y) // pitch) * pitch
    others = [box for box in cv.boxes["Metal1"] if box != bar]

    # drain diffusion between the gates beside each drain strip; a tab over it adds Miller capacitance
    faced = [(row.gates[k - 1][1], row.gates[k][0]) for k, drain in enumerate(drains) if drain]

    def clear(box):
        return all(box[2] + space <= o[0] or o[2] + space <= box[0] or box[3] + space <= o[1] or o[3] + space <= box[1]
                   for o in others)

    found = []
    for x in range(rules.nm("site_width"), width, rules.nm("site_width")):
        tab = (x - pad_x, bar[1], x + pad_x, track + pad_y)
        if bar[0] <= tab[0] and tab[2] <= bar[2] and clear(tab):
            overlap = sum(max(0, min(tab[2], right) - max(tab[0], left)) for left, right in faced)
            found.append((overlap, x, tab))
    if len(found) < 2:
        raise DrawError(f"{cv.name}: pin {name} finds {len(found)} Via1 landings under the Metal2 tracks, not two")

    tabs = [tab for _, _, tab in sorted(found)[:2]]
    for tab in tabs:
        cv.rect("Metal1", *tab)
        cv.rect("Metal1_pin", *tab)
    cv.pin("Metal1", name, bar)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build_1(rules, entry):
    return build(rules, entry, BUF_1)


def build(rules, entry, sizes):
    grid = rules.grid
    site = rules.nm("site_width")
    if sizes.pair_fingers % 2:
        raise DrawError(f"{entry.name}: pair_fingers {sizes.pair_fingers} is odd, so a drain would be unshared")
    pair_finger = sizes.pair_width // sizes.pair_fingers
    tail_finger = sizes.tail_width // sizes.tail_fingers
    pair = [sizes.pair_length] * sizes.pair_fingers
    tail = [sizes.tail_length] * sizes.tail_fingers

    # x plan: MM1 | MT1 | MR | MT2 | MM2, one island each
    gap       = rules.nm("activ_space")
    pair_span = row_width(rules, pair)
    tail_span = row_width(rules, tail)
    x_mt1     = pair_span + gap
    x_mr      = x_mt1 + tail_span + gap
    x_mt2     = x_mr + tail_span + gap
    x_mm2     = x_mt2 + tail_span + gap
    total     = x_mm2 + pair_span
    sites     = -(-(total + 2 * EDGE_X) // site)
    offset    = (sites * site - total) // 2 // grid * grid

    # y plan: tails on the ptap side, the pair against the NWell
    core_y0 = rules.nm("tap_half_height") + rules.nm("psd_enclose_pactiv") + rules.nm("psd_space_nfet_gate")
    core_y1 = rules.nm("nwell_bottom") - rules.nm("nwell_space_nactiv")
    pair_y0 = core_y1 - pair_finger

    cv    = Canvas(rules, entry.name)
    fr    = frame(cv, sites)
    width = fr.width

    # devices; the pair contacts sit high so the input tabs below reach a Metal1 track
    mm1 = finger_row(cv, offset, pair_y0, pair_finger, pair, pack="top")
    mt1 = finger_row(cv, offset + x_mt1, core_y0, tail_finger, tail)
    mr  = finger_row(cv, offset + x_mr, core_y0, tail_finger, tail)
    mt2 = finger_row(cv, offset + x_mt2, core_y0, tail_finger, tail)
    mm2 = finger_row(cv, offset + x_mm2, pair_y0, pair_finger, pair, pack="top")

    last   = len(tail) - 1
    bar_a  = gate_bar(cv, mm1, 0, len(pair) - 1, below=True)
    bar_an = gate_bar(cv, mm2, 0, len(pair) - 1, below=True)
    bar_t1 = gate_bar(cv, mt1, 0, last)
    bar_r  = gate_bar(cv, mr, 0, last)
    bar_t2 = gate_bar(cv, mt2, 0, last)

    # S/D nets: pair sources at both ends, drains shared inside
    left_nets  = ["Y_N" if k % 2 else "TAIL" for k in range(len(pair) + 1)]
    right_nets = ["Y" if k % 2 else "TAIL" for k in range(len(pair) + 1)]
    tail_nets  = ["TAIL" if k % 2 else "VSS" for k in range(len(tail) + 1)]
    repl_nets  = ["IREF" if k % 2 else "VSS" for k in range(len(tail) + 1)]

    size1    = rules.nm("via1_size")
    cap1     = rules.nm("via1_metal1_endcap")
    cap2     = rules.nm("metal2_endcap_via1")
    space1   = rules.nm("metal1_space")
    area1    = rules.nm("metal1_area")
    line     = size1 + 2 * rules.nm("metal2_enclose_via1")

    # VSS strips to the rail, replica drains to its gate bar
    for row, nets in ((mt1, tail_nets), (mr, repl_nets), (mt2, tail_nets)):
        for strip, net in zip(row.strips, nets):
            if net == "VSS":
                cv.rect("Metal1", strip[0], fr.vss[3] - 10 * grid, strip[2], strip[1])
            elif net == "IREF":
                cv.rect("Metal1", strip[0], strip[3], strip[2], bar_r[1])

    # tail gates and replica gate on one Metal1 line
    cv.rect("Metal1", bar_t1[0], bar_t1[1], bar_t2[2], bar_t1[3])

    # tail line on Metal2: low over the tails, high over the pair sources
    tail_y = mt1.strips[1][3] - cap1 - (size1 - size1 // 2)
    pair_y = mm1.strips[0][1] + cap1 + size1 // 2
    tail_x = []
    for row in (mt1, mt2):
        for k, net in enumerate(tail_nets):
            if net == "TAIL":
                via1(cv, row.strip_x(k), tail_y)
                tail_x.append(row.strip_x(k))
    sources = []
    for row, nets in ((mm1, left_nets), (mm2, right_nets)):
        xs = []
        for k, (strip, net) in enumerate(zip(row.strips, nets)):
            if net == "TAIL":
                height = max(pair_y + size1 - size1 // 2 + cap1 - strip[1], -(-area1 // (strip[2] - strip[0])))
                cv.rect("Metal1", strip[0], strip[1], strip[2], strip[1] + -(-height // grid) * grid)
                via1(cv, row.strip_x(k), pair_y)
                xs.append(row.strip_x(k))
        sources.append(xs)
    # the steps sit over the tails, away from the input pins
    for x0, x1, y in ((sources[0][0], tail_x[0], pair_y), (tail_x[0], tail_x[-1], tail_y),
                      (tail_x[-1], sources[1][-1], pair_y)):
        cv.rect("Metal2", x0 - size1 // 2 - cap2, y - line // 2, x1 + size1 - size1 // 2 + cap2, y + line - line // 2)

    # loads over the well, inner heads over the inner drains
    length  = load_length(rules, sizes.swing_mv, entry.tail_na, sizes.load_width)
    to_body = rules.nm("rppd_salblock_cont") + rules.nm("cont_size") - rules.nm("cont_size") // 2
    r1 = rppd(cv, mm1.strip_x(len(pair) - 1) + to_body, RES_Y0, sizes.load_width, length)
    r2 = rppd(cv, mm2.strip_x(1) - to_body - length, RES_Y0, sizes.load_width, length)

    # VDD heads to the rail
    for pad in (r1.heads[1], r2.heads[0]):
        cv.rect("Metal1", pad[0], pad[1], pad[2], fr.vdd[1] + 10 * grid)

    # outputs: drains straight up to a bar through the inner head, all of it pin
    for row, nets, pad, name in ((mm1, left_nets, r1.heads[0], "Y_N"), (mm2, right_nets, r2.heads[1], "Y")):
        drains = [strip for strip, net in zip(row.strips, nets) if net == name]
        bar    = (min(pad[0], drains[0][0]), pad[1], max(pad[2], drains[-1][2]), pad[3])
        shapes = [(s[0], s[1], s[2], pad[1]) for s in drains] + [bar]
        for box in shapes:
            cv.rect("Metal1", *box)
        for box in shapes[:-1]:
            cv.rect("Metal1_pin", *box)
        cv.pin("Metal1", name, bar)

    # inputs: gate bars with tabs up to a Metal1 track
    for bar, row, nets, drain, name in ((bar_a, mm1, left_nets, "Y_N", "A"), (bar_an, mm2, right_nets, "Y", "A_N")):
        _input_pin(cv, bar, row, [net == drain for net in nets], width, name)

    # IREF: stacks on the three gate bars, Metal3 pin along its track
    iref = iref_track(cv, width, (bar_t1, bar_r, bar_t2))
    cv.pin("Metal3", "IREF", iref)
    return cv
