# ==============================================================================
# cml_dlat.py : CML D-latch with clock pair and replica tail
# ==============================================================================
from dataclasses import dataclass

from tailcheck.cells.cml_buf import load_length, output_pin, pin_pads
from tailcheck.draw import Canvas, DrawError, finger_row, frame, gate_bar, iref_track, row_width, rppd, via1
from tailcheck.draw.wiring import metal2_line, metal2_riser, pad_width, poly_strap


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
# One NMOS band, left to right: tails MT2 | MR | MT1, the clock row (MC2 then MC1),
# MH1, the track row (MD1 then MD2) and MH2. Q_N collects over MH1 and MD1, Q over
# MD2 and MH2, and the pins of D, Q and the clock sit about the middles of their rows.
# NT and NH run on Metal1 along the row bottoms; NT reaches MC1 on Metal2 low over
# MH1, NH runs on Metal2 from MC2 to MH2 between the landings of the rows' pins. The hold pair is cross-coupled by two poly lines above the
# output bars, each from a contact beside the middle, reached from its output's riser
# by a Metal1 stub, to the far hold device's gates.
TRACK_Y0    = 840               # track and clock rows, 0.6 um fingers
HOLD_Y0     = 540               # hold rows, 0.9 um fingers
TAIL_Y0     = 480               # tail rows, pSD.j from the ptap implant
IN_Y        = (430, 640)        # input pin pads, M1.b above VSS
STRAP_Y     = (640, 770)        # input poly straps, Gat.d under the rows
IN_CONT     = 400               # input contacts from a row's middle, Gat.b between their poly pads
SOURCE_Y    = (820, 980)        # NT and NH along the track and clock rows' bottoms by their pin pads, M1.b above them
SOURCE_LOW  = (700, 860)        # the same lines beyond the pads, further from the drains
HOLD_LINE   = (440, 600)        # NH under the hold rows, M1.e above VSS and clear of their drains
TAIL_LINE   = (1300, 1460)      # TAIL along the clock row's top, M1.b above its drains
NT_Y        = 510               # NT on Metal2 over MH1, its Metal1 M1.b above VSS
MID_Y       = 945               # NH on Metal2, Mn.b from the landings above and below the rows,
                                # and its vias on the NH lines
OUT_Y       = (1375, 1585)      # output bars, M1.b above the track sources
CROSS_CONT  = (1940, 2470)      # contacts of the poly from Q to MH1's gates and from Q_N to MH2's gates,
                                # M1.b between the two stubs that reach them; the upper stub meets the
                                # Q_N load's output head
CROSS_Y     = (2000, 2130)      # both poly lines, high over the output bars to keep Q and Q_N apart
LOAD_Y0     = 2530              # rppd bodies, Sal.d above the poly lines
TAIL_Y      = 735               # TAIL on Metal2 over the tails
STRIP_W     = 160               # S/D strips of the track, hold and clock rows, no wider than a contact

EDGE_X      = 230               # least island distance from a cell side
REPL_GAP    = 250               # tail islands to the replica
TAIL_GAP    = 400               # last tail to the clock row
CLOCK_GAP   = 300               # clock row to MH1
HOLD_GAP    = 240               # MH1 and MH2 to the track row
HEAD_GAP    = 2000              # between the two loads' bodies; output heads over the outer landing tracks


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


def via_up(cv, x, y):
    """Via1 at (x, y) on a Metal1 pad long across x; the Metal2 above is the caller's."""
    rules = cv.rules
    half  = pad_width(rules) // 2
    enclose = rules.nm("via1_size") // 2 + rules.nm("via1_metal1_enclose")
    via1(cv, x, y)
    return cv.rect("Metal1", x - half, y - enclose, x + half, y + enclose)


def halfway(x, site):
    """The least x at or above x that lies halfway between two Metal2 tracks."""
    return -(-(x - site // 2) // site) * site + site // 2


def build(rules, entry, sizes):
    grid     = rules.grid
    site     = rules.nm("site_width")
    cont     = rules.nm("cont_size")
    size1    = rules.nm("via1_size")
    half1    = size1 // 2 + rules.nm("via1_metal1_enclose")
    space1   = rules.nm("metal1_space")
    width2   = rules.nm("metal2_width")
    half_pad = pad_width(rules) // 2
    end2     = size1 // 2 + rules.nm("metal2_endcap_via1")
    cap_cont = rules.nm("metal1_endcap_cont")
    track    = [sizes.track_length] * (2 * sizes.track_fingers)
    hold     = [sizes.hold_length] * sizes.hold_fingers
    clock    = [sizes.clock_length] * (2 * sizes.clock_fingers)
    tail     = [sizes.tail_length] * sizes.tail_fingers
    tracks, clocks, tails = sizes.track_fingers, sizes.clock_fingers, sizes.tail_fingers

    # x plan: the clock row's middle and the track row's middle halfway between two Metal2 tracks
    length     = load_length(rules, sizes.swing_mv, entry.tail_na, sizes.load_width)
    head       = rules.nm("rppd_salblock_cont") + cont + rules.nm("cont_poly_enclose")
    implant    = max(rules.nm("rppd_psd_enclose"), rules.nm("rppd_extblock_enclose"))
    reach      = HEAD_GAP // 2 + length + head + implant + rules.nm("psd_space")
    tail_span  = row_width(rules, tail)
    clock_span = row_width(rules, clock)
    hold_span  = row_width(rules, hold)
    track_span = row_width(rules, track)
    tails_span = 3 * tail_span + 2 * REPL_GAP
    clock_mid  = halfway(EDGE_X + tails_span + TAIL_GAP + clock_span // 2, site)
    x_clk      = clock_mid - clock_span // 2
    x_mh1      = x_clk + clock_span + CLOCK_GAP
    x_md       = x_mh1 + hold_span + HOLD_GAP
    middle     = x_md + track_span // 2
    if (middle - clock_mid) % site:
        raise DrawError(f"{entry.name}: the track row's middle at {middle} nm is off the clock row's track grid")
    x_mh2      = x_md + track_span + HOLD_GAP
    x_mt1      = x_clk - TAIL_GAP - tail_span
    x_mr       = x_mt1 - REPL_GAP - tail_span
    x_mt2      = x_mr - REPL_GAP - tail_span
    sites      = -(-max(x_mh2 + hold_span + EDGE_X, middle + reach) // site)

    cv = Canvas(rules, entry.name)
    fr = frame(cv, sites)

    # S/D nets, sources at the island ends and the rows' middles
    nets = {
        "clk": ["TAIL" if k % 2 == 0 else ("NH" if k < clocks else "NT") for k in range(2 * clocks + 1)],
        "mh1": alternate(sizes.hold_fingers, "NH", "Q_N"),
        "md":  ["NT" if k % 2 == 0 else ("Q_N" if k < tracks else "Q") for k in range(2 * tracks + 1)],
        "mh2": alternate(sizes.hold_fingers, "NH", "Q"),
        "mt2": alternate(tails, "TAIL", "VSS"),
        "mr":  alternate(tails, "VSS", "IREF"),
        "mt1": alternate(tails, "TAIL", "VSS"),
    }

    # NT and NH contacted low towards their lines, drains and the clock's TAIL high
    def packs(name):
        return ["bottom" if net in ("NT", "NH") else "top" for net in nets[name]]

    w_track = finger_width(sizes.track_width, tracks, "track")
    w_hold  = finger_width(sizes.hold_width, sizes.hold_fingers, "hold")
    w_clock = finger_width(sizes.clock_width, clocks, "clock")
    w_tail  = finger_width(sizes.tail_width, tails, "tail")
    small   = dict(contacts=1, strip_width=STRIP_W)
    rows = {
        "clk": finger_row(cv, x_clk, TRACK_Y0, w_clock, clock, pack=packs("clk"), **small),
        "mh1": finger_row(cv, x_mh1, HOLD_Y0, w_hold, hold, pack=packs("mh1"), **small),
        "md":  finger_row(cv, x_md, TRACK_Y0, w_track, track, pack=packs("md"), **small),
        "mh2": finger_row(cv, x_mh2, HOLD_Y0, w_hold, hold, pack=packs("mh2"), **small),
        "mt2": finger_row(cv, x_mt2, TAIL_Y0, w_tail, tail),
        "mr":  finger_row(cv, x_mr, TAIL_Y0, w_tail, tail),
        "mt1": finger_row(cv, x_mt1, TAIL_Y0, w_tail, tail),
    }
    clk, md = rows["clk"], rows["md"]

    def strips(name, net):
        return [(rows[name].strip_x(k), strip) for k, (strip, found) in enumerate(zip(rows[name].strips, nets[name]))
                if found == net]

    # ------------------------------------------------------------------------------
    # Tails: VSS down, IREF up to the replica bar, TAIL on Metal2
    # ------------------------------------------------------------------------------
    bar_t2 = gate_bar(cv, rows["mt2"], 0, tails - 1)
    bar_r  = gate_bar(cv, rows["mr"], 0, tails - 1)
    bar_t1 = gate_bar(cv, rows["mt1"], 0, tails - 1)
    tail_x = []
    for name in ("mt2", "mr", "mt1"):
        row = rows[name]
        for k, (strip, net) in enumerate(zip(row.strips, nets[name])):
            if net == "VSS":
                cv.rect("Metal1", strip[0], fr.vss[3] - 10 * grid, strip[2], strip[1])
            elif net == "IREF":
                cv.rect("Metal1", strip[0], strip[3], strip[2], bar_r[1])
            else:
                via1(cv, row.strip_x(k), TAIL_Y)
                tail_x.append(row.strip_x(k))

    # clock sources on a line along the row's top, down on Metal2 at its first strip to the tails' line
    sources = strips("clk", "TAIL")
    cv.rect("Metal1", sources[0][1][0], TAIL_LINE[0], sources[-1][1][2], TAIL_LINE[1])
    for _, strip in sources:
        if strip[3] < TAIL_LINE[0]:
            cv.rect("Metal1", strip[0], strip[3], strip[2], TAIL_LINE[0])
    link   = sources[0][0]
    link_y = (TAIL_LINE[0] + TAIL_LINE[1]) // 2 // grid * grid
    via_up(cv, link, link_y)
    metal2_riser(cv, link, TAIL_Y - width2 // 2, link_y + end2)
    metal2_line(cv, TAIL_Y, min(tail_x) - half_pad, link + width2 - width2 // 2)

    # ------------------------------------------------------------------------------
    # NT and NH along the row bottoms
    # ------------------------------------------------------------------------------
    def bottom_line(pieces, line, zone=None):
        """A line along the bottoms of the strips; by the pin pads of zone (low, high) it runs at
        SOURCE_Y, as far as the first strip beyond them on each side."""
        xs = [strip for _, strip in pieces]
        for strip in xs:
            if strip[3] < line[0]:
                cv.rect("Metal1", strip[0], strip[3], strip[2], line[0])
            if strip[1] > line[1]:
                cv.rect("Metal1", strip[0], line[1], strip[2], strip[1])
        if zone is None:
            return cv.rect("Metal1", xs[0][0], line[0], xs[-1][2], line[1])
        inner = [k for k, strip in enumerate(xs) if strip[2] > zone[0] and strip[0] < zone[1]]
        if not inner:
            return cv.rect("Metal1", xs[0][0], line[0], xs[-1][2], line[1])
        first, last = max(inner[0] - 1, 0), min(inner[-1] + 1, len(xs) - 1)
        cv.rect("Metal1", xs[first][0], SOURCE_Y[0], xs[last][2], SOURCE_Y[1])
        if xs[0][0] < zone[0]:
            cv.rect("Metal1", xs[0][0], line[0], min(xs[first][2], zone[0]), line[1])
        if xs[-1][2] > zone[1]:
            cv.rect("Metal1", max(xs[last][0], zone[1]), line[0], xs[-1][2], line[1])

    def pad_zone(mid):
        """Where a line below the rows keeps M1.b from the pin pads about mid."""
        left, right = pin_pads(rules, mid)
        return left[0] - space1, right[1] + space1

    bottom_line(strips("clk", "NH"), SOURCE_LOW, pad_zone(clock_mid))
    bottom_line(strips("clk", "NT"), SOURCE_LOW, pad_zone(clock_mid))
    bottom_line(strips("md", "NT"), SOURCE_LOW, pad_zone(middle))
    bottom_line(strips("mh1", "NH"), HOLD_LINE)
    bottom_line(strips("mh2", "NH"), HOLD_LINE)

    # NT: down at the track row's first source and at MC1's last drain, Metal2 low over MH1
    x_nt = (strips("md", "NT")[0][0], strips("clk", "NT")[-1][0])
    for x in x_nt:
        cv.rect("Metal1", x - half_pad, NT_Y - half1, x + half_pad, SOURCE_LOW[0])
        via1(cv, x, NT_Y)
    metal2_line(cv, NT_Y, x_nt[1] - half_pad, x_nt[0] + half_pad)

    # NH: Metal2 from MC2's first drain over MC1 and MH1, across the track row between the
    # landings of its pins, to MH2's first source
    x_nh  = strips("clk", "NH")[0][0]
    x_mh1 = strips("mh1", "NH")[-1]
    x_end = strips("mh2", "NH")[0]
    via_up(cv, x_nh, MID_Y)
    for x, strip in (x_mh1, x_end):
        pad = via_up(cv, x, MID_Y)
        cv.rect("Metal1", strip[0], strip[3], strip[2], pad[1])
    x_mh1, x_end = x_mh1[0], x_end[0]
    metal2_line(cv, MID_Y, x_nh - end2, x_end + end2)

    # ------------------------------------------------------------------------------
    # Inputs: poly straps below the rows, pads about their middles
    # ------------------------------------------------------------------------------
    contact = IN_Y[0] + (IN_Y[1] - IN_Y[0] - cont) // 2 // grid * grid
    for row, mid, count, names in ((clk, clock_mid, clocks, ("CK_N", "CK")), (md, middle, tracks, ("D", "D_N"))):
        for first, span, sign, name in ((0, pin_pads(rules, mid)[0], -1, names[0]),
                                        (count, pin_pads(rules, mid)[1], 1, names[1])):
            poly_strap(cv, row, *STRAP_Y, mid + sign * IN_CONT, contact, first, first + count - 1)
            box = cv.rect("Metal1", span[0], IN_Y[0], span[1], IN_Y[1])
            cv.pin("Metal1", name, box)

    # ------------------------------------------------------------------------------
    # Outputs: drains up to a bar on each side, risers to the loads' output heads
    # ------------------------------------------------------------------------------
    r_qn = rppd(cv, middle - HEAD_GAP // 2 - length, LOAD_Y0, sizes.load_width, length)
    r_q  = rppd(cv, middle + HEAD_GAP // 2, LOAD_Y0, sizes.load_width, length)
    for pad in (r_qn.heads[0], r_q.heads[1]):
        cv.rect("Metal1", pad[0], pad[1], pad[2], fr.vdd[1] + 10 * grid)

    pads_out = pin_pads(rules, middle)
    risers   = {}
    for rows_of, pad, span, sign, name in ((("mh1", "md"), r_qn.heads[1], pads_out[0], -1, "Q_N"),
                                           (("md", "mh2"), r_q.heads[0], pads_out[1], 1, "Q")):
        drains = [strip for row in rows_of for _, strip in strips(row, name)]
        risers[name] = output_pin(cv, name, drains, span, sign, pad, OUT_Y)

    # cross-coupling: Q from its riser on a stub to a contact left of the middle, poly from there to
    # MH1's gates; Q_N likewise to a contact right of the middle and poly to MH2's gates
    enclose = rules.nm("cont_poly_enclose")
    pad_poly = cont // 2 + enclose
    if CROSS_CONT[1] + cont != r_qn.heads[1][1]:
        raise DrawError(f"{entry.name}: the Q_N stub at {CROSS_CONT[1]} nm does not meet its load's head")
    for net, sign, cy, row in (("Q", -1, CROSS_CONT[0], rows["mh1"]), ("Q_N", 1, CROSS_CONT[1], rows["mh2"])):
        x = middle + sign * (site // 2)
        riser = risers[net]
        cv.rect("Metal1", min(x - cont // 2 - cap_cont, riser - half1), cy, max(x + cont // 2 + cap_cont, riser + half1),
                cy + cont)
        cv.rect("Cont", x - cont // 2, cy, x + cont // 2, cy + cont)
        pad = cv.rect("GatPoly", x - pad_poly, cy - enclose, x + pad_poly, cy + cont + enclose)
        if pad[1] > CROSS_Y[0]:
            half = rules.nm("poly_width") // 2
            pad = cv.rect("GatPoly", x - half, CROSS_Y[0], x + half, pad[1])
        line = CROSS_Y
        if sign < 0:
            cv.rect("GatPoly", row.gates[0][0], line[0], pad[2], line[1])
        else:
            cv.rect("GatPoly", pad[0], line[0], row.gates[-1][1], line[1])
        for gx0, gx1 in row.gates:
            cv.rect("GatPoly", gx0, row.activ[3], gx1, line[0])

    # ------------------------------------------------------------------------------
    # IREF: stacks on the three tail bars, Metal3 pin along its track
    # ------------------------------------------------------------------------------
    iref = iref_track(cv, fr.width, (bar_t2, bar_r, bar_t1))
    cv.pin("Metal3", "IREF", iref)
    return cv
