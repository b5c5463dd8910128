# ==============================================================================
# cml_dlat.py : CML D-latch with clock pair and replica tail
# ==============================================================================
from dataclasses import dataclass

from tailcheck.cells.cml_buf import load_length
from tailcheck.draw import Canvas, DrawError, finger_row, frame, gate_bar, iref_track, row_width, rppd, via1
from tailcheck.draw.wiring import (gate_strap, metal2_line, metal2_riser, pad_width, poly_strap,
                                   via1_pad)


@dataclass(frozen=True)
class Sizes:
    track_width:   int          # MD1 and MD2 each, nm
    track_length:  int
    track_fingers: int
    hold_width:    int          # MH1 and MH2 each
    hold_length:   int
    hold_fingers:  int
    clock_width:   int          # MC1 and MC2 each
    clock_length:  int
    clock_fingers: int
    tail_width:    int          # MT1, MT2 and the replica MR each
    tail_length:   int
    tail_fingers:  int
    load_width:    int
    swing_mv:      int          # I_tail x R_load, sets the load length


DLAT_1 = Sizes(track_width=3600, track_length=130, track_fingers=6,
               hold_width=5400, hold_length=130, hold_fingers=6,
               clock_width=8400, clock_length=130, clock_fingers=14,
               tail_width=10800, tail_length=300, tail_fingers=12,
               load_width=500, swing_mv=360)

# ------------------------------------------------------------------------------
# Plan, nm
# ------------------------------------------------------------------------------
# One NMOS band: track and clock rows with input straps below, hold rows with
# poly straps above, tails at the foot with bars above. Q_N and Q collect on
# Metal1 lines over the rows. NH runs on Metal2 at HOLD_LOW_Y over the hold
# pair and at HIGH_Y beyond it; NT runs at LOW_Y beyond the hold pair and at
# UNDER_Y below it, so that the two never cross.
ROW_Y0      = 840               # track and clock rows, 0.6 um fingers
HOLD_Y0     = 540               # hold rows, 0.9 um fingers
TAIL_Y0     = 480               # tail rows, pSD.j from the ptap implant
PIN_STRAP   = (440, 650)        # D, D_N, CK, CK_N, M1.e from VSS
HOLD_STRAP  = (1510, 1640)      # poly over the hold rows, Gat.d above them
HOLD_CONT   = 1000              # its contact beside the row, under the riser
TOP_LINE    = (1860, 2020)      # Q_N, Q and the clock row's TAIL line
LOW_Y       = 955               # NT over the track and clock rows, M1.b over the input straps
HOLD_LOW_Y  = 865               # NH over the hold pair, M2.b above the NT line under it
HIGH_Y      = 1545              # NH beyond the hold pair; at 1575 the sign-off's Magic run hung
HOP_Y       = 1980              # Q over the Q_N line
RISE_Y      = 1565              # Q from its riser onto Metal2, M2.b under the hop
UNDER_Y     = 455               # NT under the hold pair, clear of the grid's via pads on VSS
TAIL_Y      = 735               # TAIL line over the tails
LOAD_Y0     = 2690              # rppd bodies, heads on the 2.94 um track
PIN_Y       = (2375, 2665)      # output pins on the 2.52 um track
STRIP_W     = 160               # S/D strips of the pair and clock rows, no wider than a contact
SOURCE_PAD  = 390               # Metal1 under the source vias, wide enough for M1.d
PIN_REACH   = 900               # output pin inward of its riser

EDGE_X      = 230               # least island distance from a cell side
PAIR_GAP    = 300               # track island to hold island
CROSS_X     = 400               # cross-coupling risers from the centre
CENTRE_GAP  = 1480              # between the hold islands
CLOCK_GAP   = 400               # track island to clock island
TAIL_GAP    = 400               # clock island to the first tail
REPL_GAP    = 250               # tail islands to the replica
LOAD_GAP    = 150               # each load's inner head from the centre
STUB_LENGTH = 1000              # Q_N stub, set so the extracted Q and Q_N agree within 1 %
STUB_GAP    = 800               # Q_N stub to the Q riser


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build_1(rules, entry):
    return build(rules, entry, DLAT_1)


def finger_width(width, count, what):
    """Width of one finger; the device width must split evenly."""
    if count < 1 or width % count:
        raise DrawError(f"cml_dlat: {what} width {width} nm does not split into {count} fingers")
    return width // count


def alternate(count, even, odd):
    """Nets of the S/D regions of a row of count gates, even regions first."""
    return [even if k % 2 == 0 else odd for k in range(count + 1)]


def build(rules, entry, sizes):
    grid     = rules.grid
    site     = rules.nm("site_width")
    track    = [sizes.track_length] * sizes.track_fingers
    hold     = [sizes.hold_length] * sizes.hold_fingers
    clock    = [sizes.clock_length] * (2 * sizes.clock_fingers)
    tail     = [sizes.tail_length] * sizes.tail_fingers
    width2   = rules.nm("metal2_width")
    space1   = rules.nm("metal1_space")
    half1    = rules.nm("via1_size") // 2 + rules.nm("via1_metal1_enclose")
    half_pad = pad_width(rules) // 2
    cap1     = rules.nm("metal1_endcap_cont")

    # x plan: track and hold islands mirrored about the centre, then clocks and tails
    # the loads' implant keeps pSD.b from any neighbour's pSD at the cell side
    length = load_length(rules, sizes.swing_mv, entry.tail_na, sizes.load_width)
    head   = rules.nm("rppd_salblock_cont") + rules.nm("cont_size") + rules.nm("cont_poly_enclose")
    reach  = LOAD_GAP + 2 * head + length + max(rules.nm("rppd_psd_enclose"), rules.nm("rppd_extblock_enclose"))
    half   = row_width(rules, track) + PAIR_GAP + row_width(rules, hold) + CENTRE_GAP // 2
    centre = max(EDGE_X + half, rules.nm("psd_space") + reach)
    centre = -(-centre // (site // 2)) * (site // 2)
    x_md1  = centre - half
    x_mh1  = x_md1 + row_width(rules, track) + PAIR_GAP
    x_mh2  = centre + CENTRE_GAP // 2
    x_md2  = x_mh2 + row_width(rules, hold) + PAIR_GAP
    x_clk  = x_md2 + row_width(rules, track) + CLOCK_GAP
    x_mt2  = x_clk + row_width(rules, clock) + TAIL_GAP
    x_mr   = x_mt2 + row_width(rules, tail) + REPL_GAP
    x_mt1  = x_mr + row_width(rules, tail) + REPL_GAP
    sites  = -(-(x_mt1 + row_width(rules, tail) + EDGE_X) // site)

    cv = Canvas(rules, entry.name)
    fr = frame(cv, sites)

    # S/D nets, sources at the island ends; contacts of the nets on LOW_Y packed low
    nets = {
        "md1": alternate(sizes.track_fingers, "NT", "Q_N"),
        "mh1": alternate(sizes.hold_fingers, "NH", "Q_N"),
        "mh2": alternate(sizes.hold_fingers, "NH", "Q"),
        "md2": alternate(sizes.track_fingers, "NT", "Q"),
        "clk": ["TAIL" if k % 2 == 0 else ("NH" if k < sizes.clock_fingers else "NT")
                for k in range(2 * sizes.clock_fingers + 1)],
        "mt2": alternate(sizes.tail_fingers, "TAIL", "VSS"),
        "mr":  alternate(sizes.tail_fingers, "VSS", "IREF"),
        "mt1": alternate(sizes.tail_fingers, "TAIL", "VSS"),
    }

    def packs(name):
        low = ("NH",) if name in ("mh1", "mh2") else ("NT",)
        return ["bottom" if net in low else "top" for net in nets[name]]

    # devices
    w_track = finger_width(sizes.track_width, sizes.track_fingers, "track")
    w_hold  = finger_width(sizes.hold_width, sizes.hold_fingers, "hold")
    w_clock = finger_width(sizes.clock_width, sizes.clock_fingers, "clock")
    w_tail  = finger_width(sizes.tail_width, sizes.tail_fingers, "tail")
    rows = {
        "md1": finger_row(cv, x_md1, ROW_Y0, w_track, track, pack=packs("md1"), contacts=1, strip_width=STRIP_W),
        "mh1": finger_row(cv, x_mh1, HOLD_Y0, w_hold, hold, pack=packs("mh1"), contacts=1, strip_width=STRIP_W),
        "mh2": finger_row(cv, x_mh2, HOLD_Y0, w_hold, hold, pack=packs("mh2"), contacts=1, strip_width=STRIP_W),
        "md2": finger_row(cv, x_md2, ROW_Y0, w_track, track, pack=packs("md2"), contacts=1, strip_width=STRIP_W),
        "clk": finger_row(cv, x_clk, ROW_Y0, w_clock, clock, pack=packs("clk"), contacts=1, strip_width=STRIP_W),
        "mt2": finger_row(cv, x_mt2, TAIL_Y0, w_tail, tail),
        "mr":  finger_row(cv, x_mr, TAIL_Y0, w_tail, tail),
        "mt1": finger_row(cv, x_mt1, TAIL_Y0, w_tail, tail),
    }
    clk = rows["clk"]

    # input straps below their rows, bars above the tails
    clocks, tails = sizes.clock_fingers, sizes.tail_fingers
    strap_d   = gate_strap(cv, rows["md1"], 0, sizes.track_fingers - 1, *PIN_STRAP)
    strap_dn  = gate_strap(cv, rows["md2"], 0, sizes.track_fingers - 1, *PIN_STRAP)
    strap_ckn = gate_strap(cv, clk, 0, clocks - 1, *PIN_STRAP)
    strap_ck  = gate_strap(cv, clk, clocks, 2 * clocks - 1, *PIN_STRAP)
    bar_t2    = gate_bar(cv, rows["mt2"], 0, tails - 1)
    bar_r     = gate_bar(cv, rows["mr"], 0, tails - 1)
    bar_t1    = gate_bar(cv, rows["mt1"], 0, tails - 1)

    # pair and clock strips: drains and TAIL up to the top lines, sources onto Metal2
    xs = {net: [] for net in ("Q_N", "Q", "NT_L", "NT_R", "NH", "NH_R", "TAIL_TOP", "TAIL")}
    for name in ("md1", "mh1", "mh2", "md2", "clk"):
        row = rows[name]
        for k, (strip, net) in enumerate(zip(row.strips, nets[name])):
            x = row.strip_x(k)
            if net in ("Q_N", "Q", "TAIL"):
                cv.rect("Metal1", strip[0], strip[3], strip[2], TOP_LINE[0])
                xs["TAIL_TOP" if net == "TAIL" else net].append(x)
            elif (net == "NH") == (name in ("mh1", "mh2")):
                pad = via1_pad(cv, x, HOLD_LOW_Y if net == "NH" else LOW_Y, SOURCE_PAD)
                cv.rect("Metal1", strip[0], min(strip[1], pad[1]), strip[2], max(strip[3], pad[3]))
                xs["NT_L" if name == "md1" else ("NT_R" if net == "NT" else "NH")].append(x)
            else:
                pad = via1_pad(cv, x, HIGH_Y, SOURCE_PAD)
                cv.rect("Metal1", strip[0], min(strip[1], pad[1]), strip[2], max(strip[3], pad[3]))
                xs["NH_R"].append(x)

    # tail rows: VSS down, IREF up to the replica bar, TAIL on its line
    for name in ("mt2", "mr", "mt1"):
        row = rows[name]
        for k, (strip, net) in enumerate(zip(row.strips, nets[name])):
            if net == "VSS":
                cv.rect("Metal1", strip[0], fr.vss[3] - 10 * grid, strip[2], strip[1])
            elif net == "IREF":
                cv.rect("Metal1", strip[0], strip[3], strip[2], bar_r[1])
            else:
                via1(cv, row.strip_x(k), TAIL_Y)
                xs["TAIL"].append(row.strip_x(k))

    # loads: VDD heads at the centre, outputs at the outer heads
    r_qn   = rppd(cv, centre - LOAD_GAP - head - length, LOAD_Y0, sizes.load_width, length)
    r_q    = rppd(cv, centre + LOAD_GAP + head, LOAD_Y0, sizes.load_width, length)
    for pad in (r_qn.heads[1], r_q.heads[0]):
        cv.rect("Metal1", pad[0], pad[1], pad[2], fr.vdd[1] + 10 * grid)

    # top lines: Q_N across the centre to its riser, Q from beyond it, both out to their load heads
    q_riser, qn_riser = centre - CROSS_X, centre + CROSS_X
    hop_x  = qn_riser + half1 + space1 + half_pad
    qn_top = cv.rect("Metal1", min(min(xs["Q_N"]) - half1, r_qn.heads[0][0]), TOP_LINE[0], qn_riser + half1,
                     TOP_LINE[1])
    q_top  = cv.rect("Metal1", hop_x - half_pad, TOP_LINE[0], max(max(xs["Q"]) + half1, r_q.heads[1][2]),
                     TOP_LINE[1])
    cv.rect("Metal1", min(xs["TAIL_TOP"]) - half1, TOP_LINE[0], max(xs["TAIL_TOP"]) + half1, TOP_LINE[1])

    # cross-coupling: Q_N down to the MH2 strap, Q over the Q_N line on Metal2 and down to the MH1 strap
    q_cont  = poly_strap(cv, rows["mh1"], *HOLD_STRAP, q_riser, HOLD_CONT)
    qn_cont = poly_strap(cv, rows["mh2"], *HOLD_STRAP, qn_riser, HOLD_CONT)
    cv.rect("Metal1", qn_riser - half1, qn_cont[1] - cap1, qn_riser + half1, TOP_LINE[1])
    cv.rect("Metal1", q_riser - half1, q_cont[1] - cap1, q_riser + half1, RISE_Y)
    via1_pad(cv, q_riser, RISE_Y)
    via1_pad(cv, hop_x, HOP_Y)
    metal2_riser(cv, q_riser, RISE_Y, HOP_Y)
    metal2_line(cv, HOP_Y, q_riser - width2 // 2, hop_x)

    # Q_N stub on HOP_Y, which balances the Metal2 of the Q hop
    stub_right = q_riser - width2 // 2 - STUB_GAP
    via1_pad(cv, stub_right - STUB_LENGTH + half_pad, HOP_Y)
    metal2_line(cv, HOP_Y, stub_right - STUB_LENGTH, stub_right)

    # NH: HOLD_LOW_Y over the hold pair, HIGH_Y over MD2 to MC2, and a mirror image of that over MD1
    nh_left, nh_right = min(xs["NH"]), max(xs["NH"])
    metal2_line(cv, HOLD_LOW_Y, nh_left - half_pad, nh_right + half_pad)
    metal2_riser(cv, nh_right, HOLD_LOW_Y, HIGH_Y)
    metal2_line(cv, HIGH_Y, nh_right - width2 // 2, max(xs["NH_R"]) + half_pad)
    metal2_riser(cv, nh_left, HOLD_LOW_Y, HIGH_Y)
    metal2_line(cv, HIGH_Y, 2 * centre - (x_md2 + row_width(rules, track)), nh_left + width2 // 2)

    # NT: LOW_Y over the track islands and MC1, UNDER_Y below the hold pair
    left, right = xs["NT_L"], xs["NT_R"]
    metal2_line(cv, LOW_Y, min(left) - half_pad, max(left) + half_pad)
    metal2_line(cv, LOW_Y, min(right) - half_pad, max(right) + half_pad)
    metal2_riser(cv, max(left), UNDER_Y - width2 // 2, LOW_Y)
    metal2_riser(cv, min(right), UNDER_Y - width2 // 2, LOW_Y)
    metal2_line(cv, UNDER_Y, max(left) - width2 // 2, min(right) + width2 // 2)

    # TAIL: the clock row's last strip down to the TAIL line over the tails
    # The via and its metals stand upright here, so that they keep M1.b from the last NT pad.
    link, strip = clk.strip_x(2 * clocks), clk.strips[-1]
    size1  = rules.nm("via1_size")
    end1   = size1 // 2 + rules.nm("via1_metal1_endcap")
    link_y = PIN_STRAP[1] + space1 + end1
    via1(cv, link, link_y)
    cv.rect("Metal1", link - half1, link_y - end1, link + half1, strip[1])
    metal2_riser(cv, link, TAIL_Y, link_y + size1 // 2 + rules.nm("metal2_endcap_via1"))
    metal2_line(cv, TAIL_Y, link - width2 // 2, max(xs["TAIL"]) + half_pad)

    # outputs: riser as wide as the outer head from the top line, pin bar on its inner side
    for pad, net, top, inward in ((r_qn.heads[0], "Q_N", qn_top, 1), (r_q.heads[1], "Q", q_top, -1)):
        riser = cv.rect("Metal1", pad[0], top[3], pad[2], pad[1])
        span  = (-PIN_REACH, 0) if inward < 0 else (0, PIN_REACH)
        bar   = cv.rect("Metal1", pad[0] + span[0], PIN_Y[0], pad[2] + span[1], PIN_Y[1])
        cv.rect("Metal1_pin", riser[0], riser[1], riser[2], pad[3])
        cv.pin("Metal1", net, bar)

    # inputs on their straps
    cv.pin("Metal1", "D", strap_d)
    cv.pin("Metal1", "D_N", strap_dn)
    cv.pin("Metal1", "CK", strap_ck)
    cv.pin("Metal1", "CK_N", strap_ckn)

    # IREF: stacks on the three tail bars, Metal3 pin along its track
    iref = iref_track(cv, fr.width, (bar_t2, bar_r, bar_t1))
    cv.pin("Metal3", "IREF", iref)
    return cv
