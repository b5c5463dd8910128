# ==============================================================================
# cml_buf.py : CML buffer with rppd loads and replica tail
# ==============================================================================
from dataclasses import dataclass

from tailcheck.draw import Canvas, finger_row, frame, gate_bar, iref_track, rppd, via1


@dataclass(frozen=True)
class Sizes:
    sites:    int
    pair_w:   int               # per device, nm
    pair_l:   int
    pair_nf:  int
    tail_w:   int               # per tail device and the replica
    tail_l:   int
    tail_nf:  int
    load_w:   int


BUF_1 = Sizes(sites=35, pair_w=3600, pair_l=130, pair_nf=4, tail_w=3600, tail_l=500, tail_nf=4, load_w=500)

ACTIV_Y0 = 480                  # pSD.j from the ptap implant
ISLAND_X = 230                  # left island from the cell side
RES_Y0   = 2300                 # rppd body bottom
TAIL_Y   = 700                  # Metal2 tail line centre
OUT_Y    = 2180                 # Metal2 output line centre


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
# Cell
# ------------------------------------------------------------------------------
def build_1(rules, entry):
    return build(rules, entry, BUF_1)


def build(rules, entry, sizes):
    cv    = Canvas(rules, entry.name)
    fr    = frame(cv, sizes.sites)
    width = fr.width
    xc    = width // 2
    grid  = rules.grid
    wf    = sizes.pair_w // sizes.pair_nf
    assert wf == sizes.tail_w // sizes.tail_nf, "pair and tail share one finger width"

    # devices
    tail  = [sizes.tail_l] * sizes.tail_nf
    pair  = [sizes.pair_l] * sizes.pair_nf
    left  = finger_row(cv, ISLAND_X, ACTIV_Y0, wf, tail + pair)
    span  = left.activ[2] - left.activ[0]
    right = finger_row(cv, width - ISLAND_X - span, ACTIV_Y0, wf, pair + tail)
    rep_w = 2 * (rules.nm("cont_activ_enclose") + rules.nm("cont_size") + rules.nm("cont_activ_space_poly")) \
        + sizes.tail_nf * sizes.tail_l + (sizes.tail_nf - 1) * (2 * rules.nm("cont_activ_space_poly") + rules.nm("cont_size"))
    rep_x = (xc - rep_w // 2) // grid * grid
    repl  = finger_row(cv, rep_x, ACTIV_Y0, wf, tail)

    nt, np_ = sizes.tail_nf, sizes.pair_nf
    bar_t1 = gate_bar(cv, left, 0, nt - 1)
    bar_a  = gate_bar(cv, left, nt, nt + np_ - 1)
    bar_an = gate_bar(cv, right, 0, np_ - 1)
    bar_t2 = gate_bar(cv, right, np_, np_ + nt - 1)
    bar_r  = gate_bar(cv, repl, 0, nt - 1)

    # S/D nets: tails drain at both ends, pair sources shared with them
    left_nets  = ["VSS" if k % 2 else "TAIL" for k in range(nt + 1)] + \
                 ["Y_N" if k % 2 else "TAIL" for k in range(1, np_ + 1)]
    right_nets = ["Y" if k % 2 else "TAIL" for k in range(np_ + 1)] + \
                 ["VSS" if k % 2 else "TAIL" for k in range(1, nt + 1)]
    repl_nets  = ["IREF" if k % 2 else "VSS" for k in range(nt + 1)]

    size1 = rules.nm("via1_size")
    enc2  = rules.nm("metal2_enclose_via1")
    cap2  = rules.nm("metal2_endcap_via1")
    m2_w  = size1 + 2 * enc2

    # VSS strips to the rail, IREF strips to the replica gate bar
    for row, nets in ((left, left_nets), (right, right_nets), (repl, repl_nets)):
        for strip, net in zip(row.strips, nets):
            if net == "VSS":
                cv.rect("Metal1", strip[0], fr.vss[3] - 10 * grid, strip[2], strip[1])
            elif net == "IREF":
                cv.rect("Metal1", strip[0], strip[3], strip[2], bar_r[1])

    # tail line on Metal2
    tails = [row.strip_x(k) for row, nets in ((left, left_nets), (right, right_nets))
             for k, net in enumerate(nets) if net == "TAIL"]
    for x in tails:
        via1(cv, x, TAIL_Y)
    cv.rect("Metal2", min(tails) - size1 // 2 - cap2, TAIL_Y - m2_w // 2,
            max(tails) + size1 - size1 // 2 + cap2, TAIL_Y + m2_w - m2_w // 2)

    # loads
    length = load_length(rules, rules.template["swing_mv"], entry.tail_na, sizes.load_w)
    head   = rules.nm("rppd_salblock_cont") + rules.nm("cont_size") + rules.nm("cont_poly_enclose")
    gap    = 150
    r1 = rppd(cv, xc - gap - head - length, RES_Y0, sizes.load_w, length)
    r2 = rppd(cv, xc + gap + head, RES_Y0, sizes.load_w, length)

    # VDD heads to the rail
    for pad in (r1.heads[0], r2.heads[1]):
        cv.rect("Metal1", pad[0], pad[1], pad[2], fr.vdd[1] + 10 * grid)

    # outputs: Metal1 pin bars at the inner heads, Metal2 down to the drains
    cap1 = rules.nm("via1_metal1_endcap")
    for pad, row, nets, name in ((r1.heads[1], left, left_nets, "Y_N"), (r2.heads[0], right, right_nets, "Y")):
        px   = (pad[0] + pad[2]) // 2
        bar  = cv.rect("Metal1", pad[0], OUT_Y - size1 // 2 - cap1, pad[2], pad[3])
        via1(cv, px, OUT_Y)
        cv.pin("Metal1", name, bar)
        drains = [row.strips[k] for k, net in enumerate(nets) if net == name]
        xs = [(s[0] + s[2]) // 2 for s in drains] + [px]
        cv.rect("Metal2", min(xs) - m2_w // 2 if min(xs) != px else px - size1 // 2 - cap2,
                OUT_Y - m2_w // 2,
                max(xs) + m2_w // 2 if max(xs) != px else px + size1 - size1 // 2 + cap2,
                OUT_Y + m2_w - m2_w // 2)
        for strip in drains:
            sx = (strip[0] + strip[2]) // 2
            vy = strip[3] - cap1 - (size1 - size1 // 2)
            via1(cv, sx, vy)
            cv.rect("Metal2", sx - m2_w // 2, vy - size1 // 2 - cap2, sx + m2_w - m2_w // 2, OUT_Y)

    # inputs on the pair gate bars
    cv.pin("Metal1", "A", bar_a)
    cv.pin("Metal1", "A_N", bar_an)

    # IREF: stacks on the three gate bars, Metal3 pin along its track
    iref = iref_track(cv, width, (bar_t1, bar_r, bar_t2))
    cv.pin("Metal3", "IREF", iref)
    return cv
