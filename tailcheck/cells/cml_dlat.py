# ==============================================================================
# cml_dlat.py : CML D-latch with clock pair and replica tail
# ==============================================================================
from dataclasses import dataclass

from tailcheck.cells.cml_buf import load_length
from tailcheck.draw import Canvas, finger_row, frame, gate_bar, iref_track, rppd, via1


@dataclass(frozen=True)
class Sizes:
    pair_w:   int               # track and hold devices, nm
    pair_l:   int
    pair_nf:  int
    clock_w:  int
    clock_l:  int
    clock_nf: int
    tail_w:   int               # each tail device and the replica
    tail_l:   int
    tail_nf:  int
    load_w:   int


DLAT_1 = Sizes(pair_w=7200, pair_l=130, pair_nf=12, clock_w=9000, clock_l=130, clock_nf=10,
               tail_w=10800, tail_l=300, tail_nf=12, load_w=500)

PAIR_Y0  = 840                  # NWell space above, bar room below
CORE_Y0  = 480                  # pSD.j from the ptap implant
EDGE_X   = 230                  # left island from the cell side
GAP_X    = 400                  # pair island to clock island
REPL_GAP = 250                  # tail islands to the replica
TAIL_Y   = 700                  # Metal2 line centres
SRC_Y    = 1930
QN_Y     = 2340
Q_Y      = 2760
RES_Y0   = 2300                 # rppd body bottom


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
def _span(rules, lengths):
    """Activ length of a finger row with the given gate lengths."""
    end_sd   = rules.nm("cont_activ_enclose") + rules.nm("cont_size") + rules.nm("cont_activ_space_poly")
    inner_sd = 2 * rules.nm("cont_activ_space_poly") + rules.nm("cont_size")
    return 2 * end_sd + sum(lengths) + (len(lengths) - 1) * inner_sd


def _riser_room(rules):
    """Activ edge to riser edge, and riser width."""
    size1   = rules.nm("via1_size")
    width   = size1 + 2 * rules.nm("via1_metal1_enclose")
    overlap = (rules.nm("cont_activ_enclose") + rules.nm("cont_size") // 2) - width // 2
    return rules.nm("metal1_space") - overlap, width


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build_1(rules, entry):
    return build(rules, entry, DLAT_1)


def build(rules, entry, sizes):
    grid  = rules.grid
    pair  = [sizes.pair_l] * sizes.pair_nf
    clock = [sizes.clock_l] * sizes.clock_nf
    tail  = [sizes.tail_l] * sizes.tail_nf
    room, riser_w = _riser_room(rules)

    # x plan
    x_track = EDGE_X
    x_left  = x_track + _span(rules, pair + pair) + GAP_X
    x_repl  = x_left + _span(rules, clock + tail) + REPL_GAP
    x_right = x_repl + _span(rules, tail) + REPL_GAP
    x_riser = x_right + _span(rules, tail + clock) + room
    x_hold  = x_riser + riser_w + room
    x_outer = x_hold + _span(rules, pair + pair) + room
    sites   = -(-(x_outer + riser_w + EDGE_X) // rules.nm("site_width"))

    cv    = Canvas(rules, entry.name)
    fr    = frame(cv, sites)
    width = fr.width
    xc    = (x_repl + _span(rules, tail) // 2) // grid * grid

    # devices
    wf_p   = sizes.pair_w // sizes.pair_nf
    wf_c   = sizes.clock_w // sizes.clock_nf
    assert wf_c == sizes.tail_w // sizes.tail_nf, "clock and tail share one finger width"
    track  = finger_row(cv, x_track, PAIR_Y0, wf_p, pair + pair)
    left   = finger_row(cv, x_left, CORE_Y0, wf_c, clock + tail)
    repl   = finger_row(cv, x_repl, CORE_Y0, wf_c, tail)
    right  = finger_row(cv, x_right, CORE_Y0, wf_c, tail + clock)
    hold   = finger_row(cv, x_hold, PAIR_Y0, wf_p, pair + pair)

    npr, nc, nt = sizes.pair_nf, sizes.clock_nf, sizes.tail_nf
    bar_d   = gate_bar(cv, track, 0, npr - 1, below=True)
    bar_dn  = gate_bar(cv, track, npr, 2 * npr - 1, below=True)
    bar_c1  = gate_bar(cv, left, 0, nc - 1)
    bar_t1  = gate_bar(cv, left, nc, nc + nt - 1)
    bar_r   = gate_bar(cv, repl, 0, nt - 1)
    bar_t2  = gate_bar(cv, right, 0, nt - 1)
    bar_c2  = gate_bar(cv, right, nt, nt + nc - 1)
    bar_h1  = gate_bar(cv, hold, 0, npr - 1, below=True)
    bar_h2  = gate_bar(cv, hold, npr, 2 * npr - 1, below=True)

    # S/D nets
    track_nets = ["Q_N" if k % 2 else "NT" for k in range(npr + 1)] + \
                 ["Q" if k % 2 else "NT" for k in range(1, npr + 1)]
    hold_nets  = ["Q_N" if k % 2 else "NH" for k in range(npr + 1)] + \
                 ["Q" if k % 2 else "NH" for k in range(1, npr + 1)]
    left_nets  = ["NT" if k % 2 else "TAIL" for k in range(nc + 1)] + \
                 ["VSS" if k % 2 else "TAIL" for k in range(1, nt + 1)]
    right_nets = ["VSS" if k % 2 else "TAIL" for k in range(nt + 1)] + \
                 ["NH" if k % 2 else "TAIL" for k in range(1, nc + 1)]
    repl_nets  = ["IREF" if k % 2 else "VSS" for k in range(nt + 1)]

    size1 = rules.nm("via1_size")
    cap1  = rules.nm("via1_metal1_endcap")
    cap2  = rules.nm("metal2_endcap_via1")
    m2_w  = size1 + 2 * rules.nm("metal2_enclose_via1")
    lines = {"TAIL": [], "NT": [], "NH": [], "Q_N": [], "Q": []}
    line_y = {"TAIL": TAIL_Y, "NT": SRC_Y, "NH": SRC_Y, "Q_N": QN_Y, "Q": Q_Y}

    # core strips: VSS down, IREF up, TAIL on its line, sources dropped on Metal2
    for row, nets in ((left, left_nets), (right, right_nets), (repl, repl_nets)):
        for strip, net in zip(row.strips, nets):
            sx = (strip[0] + strip[2]) // 2
            if net == "VSS":
                cv.rect("Metal1", strip[0], fr.vss[3] - 10 * grid, strip[2], strip[1])
            elif net == "IREF":
                cv.rect("Metal1", strip[0], strip[3], strip[2], bar_r[1])
            elif net == "TAIL":
                via1(cv, sx, TAIL_Y)
                lines["TAIL"].append(sx)
            else:
                vy = strip[3] - cap1 - (size1 - size1 // 2)
                via1(cv, sx, vy)
                cv.rect("Metal2", sx - m2_w // 2, vy - size1 // 2 - cap2, sx + m2_w - m2_w // 2, SRC_Y)
                lines[net].append(sx)

    # pair strips: Metal1 up to their lines
    for row, nets in ((track, track_nets), (hold, hold_nets)):
        for strip, net in zip(row.strips, nets):
            sx = (strip[0] + strip[2]) // 2
            y  = line_y[net]
            cv.rect("Metal1", strip[0], strip[1], strip[2], y + size1 - size1 // 2 + cap1)
            via1(cv, sx, y)
            lines[net].append(sx)

    # cross-coupled gates: risers beside the hold island
    risers = {"Q": (x_riser, bar_h1), "Q_N": (x_outer, bar_h2)}
    for net, (x0, bar) in risers.items():
        y = line_y[net]
        cv.rect("Metal1", min(x0, bar[0]), bar[1], max(x0 + riser_w, bar[2]), bar[3])
        cv.rect("Metal1", x0, bar[1], x0 + riser_w, y + size1 - size1 // 2 + cap1)
        via1(cv, x0 + riser_w // 2, y)
        lines[net].append(x0 + riser_w // 2)

    # loads
    length = load_length(rules, rules.template["swing_mv"], entry.tail_na, sizes.load_w)
    head   = rules.nm("rppd_salblock_cont") + rules.nm("cont_size") + rules.nm("cont_poly_enclose")
    gap    = 150
    r1 = rppd(cv, xc - gap - head - length, RES_Y0, sizes.load_w, length)
    r2 = rppd(cv, xc + gap + head, RES_Y0, sizes.load_w, length)
    for pad in (r1.heads[0], r2.heads[1]):
        cv.rect("Metal1", pad[0], pad[1], pad[2], fr.vdd[1] + 10 * grid)
    for pad, net in ((r1.heads[1], "Q_N"), (r2.heads[0], "Q")):
        px = (pad[0] + pad[2]) // 2
        y  = line_y[net]
        bar = cv.rect("Metal1", pad[0], min(pad[1], y - size1 // 2 - cap1),
                      pad[2], max(pad[3], y + size1 - size1 // 2 + cap1))
        via1(cv, px, y)
        lines[net].append(px)
        cv.pin("Metal1", net, bar)

    # Metal2 lines
    for net, xs in lines.items():
        if len(xs) < 2:
            continue
        y = line_y[net]
        cv.rect("Metal2", min(xs) - size1 // 2 - cap2, y - m2_w // 2,
                max(xs) + size1 - size1 // 2 + cap2, y + m2_w - m2_w // 2)

    # inputs on the gate bars
    cv.pin("Metal1", "D", bar_d)
    cv.pin("Metal1", "D_N", bar_dn)
    cv.pin("Metal1", "CK", bar_c1)
    cv.pin("Metal1", "CK_N", bar_c2)

    # IREF: stacks on the three gate bars, Metal3 pin along its track
    iref = iref_track(cv, width, (bar_t1, bar_r, bar_t2))
    cv.pin("Metal3", "IREF", iref)
    return cv
