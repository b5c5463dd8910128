# ==============================================================================
# chain.py : ten cml_buf_1 in a row in ngspice
# ==============================================================================
from pathlib import Path

from tailcheck.char import arcs, edges, plan, runner, waves

CELL     = "cml_buf_1"
BIAS     = "cml_ibias_4"
STAGES   = 10                           # timed; an eleventh buffer is their load
OUTPUTS  = 4                            # of each cml_ibias_4
IREF     = 50e-6                        # A, sunk from each cml_ibias_4
SLEW     = 30e-12                       # s, the input edge
RISE_AT  = 200e-12                      # s, crossing of the rising input pair
FALL_AT  = 700e-12                      # s, and of the falling one
STOP     = 1200e-12
STEP     = 0.5e-12
SETTLED  = 50e-12                       # before the next edge, where levels are read
WAVES    = "chain.txt"


class ChainError(Exception):
    """A chain run that cannot be made or measured."""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def nets(stage):
    """True and complement net of stage 0 (the input) to STAGES + 1."""
    return f"y{stage}", f"yn{stage}"


def deck(setting, corner, slew=SLEW, limits=None):
    """Supplies, bias cells, the input pair and the buffers, x1 to x11."""
    limits = edges.thresholds() if limits is None else limits
    count  = STAGES + 1
    banks  = -(-count // OUTPUTS)
    lines  = ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for bank in range(banks):
        outputs = " ".join(f"ir{OUTPUTS * bank + k + 1}" for k in range(OUTPUTS))
        lines  += [f"ib{bank} ib{bank} 0 {IREF:g}", f"xb{bank} ib{bank} {outputs} vdd vss {BIAS}"]
    for spare in range(count + 1, banks * OUTPUTS + 1):
        lines.append(f"vspare{spare} ir{spare} vdd 0")

    # straight mirrored ramps at the library's levels
    true, _    = next(iter(setting.pairs.items()))
    low, high  = setting.level(true, corner.vdd)
    found      = [edges.Edge(true, True, RISE_AT, slew), edges.Edge(true, False, FALL_AT, slew)]
    a, a_n     = edges.waveforms(found, 0, low, high, limits, edges.STRAIGHT)
    lines     += [f"va {nets(0)[0]} 0 {edges.pwl(a)}", f"van {nets(0)[1]} 0 {edges.pwl(a_n)}"]

    for stage in range(1, count + 1):
        (y, y_n), (a, a_n) = nets(stage), nets(stage - 1)
        lines.append(f"x{stage} {a} {a_n} {y} {y_n} ir{stage} vdd vss {CELL}")
    return lines


def vectors():
    return [f"v({net})" for stage in range(STAGES + 1) for net in nets(stage)]


def run(corner, run_dir, slew=SLEW, setting=None, folder=None):
    """The chain's waveforms at one corner, by vector name."""
    setting = plan.setting(CELL) if setting is None else setting
    names   = vectors()
    body    = deck(setting, corner, slew) + [
        arcs.OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {STEP:.6g} {STOP:.6g} 0 {STEP:.6g}", f"wrdata {WAVES} {' '.join(names)}", ".endc", ".end"]
    netlists = [arcs.netlist(CELL, folder), arcs.netlist(BIAS, folder)]
    runner.simulate(f"* chain of {STAGES + 1} {CELL} at {corner.name}", body, netlists, corner, run_dir,
                    name="chain")
    try:
        return waves.read(Path(run_dir) / WAVES, names)
    except waves.MeasureError as error:
        raise ChainError(f"chain at {corner.name}: {error}") from None


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def levels(trace, net, start, stop):
    """Settled levels of a net before the edge at start and before the one at stop, low first."""
    time, values = trace["time"], trace[f"v({net})"]
    first = waves.value_at(time, values, start - SETTLED)
    last  = waves.value_at(time, values, stop - SETTLED)
    if first == last:
        raise ChainError(f"{net} does not move between {start * 1e12:g} and {stop * 1e12:g} ps")
    return min(first, last), max(first, last)


def edge_at(trace, net, rising, share, start, stop):
    """Time a net passes a share of its own levels in the edge after start, in s."""
    low, high = levels(trace, net, start, stop)
    try:
        return waves.crossing(trace["time"], trace[f"v({net})"], low + share * (high - low), rising,
                              after=start - SETTLED, what=net)
    except waves.MeasureError as error:
        raise ChainError(str(error)) from None


def arrivals(trace, limits, rising):
    """Arrival at Y of x1 to x10 from the input's threshold, and each Y's slew, in s."""
    start, stop = (RISE_AT, FALL_AT) if rising else (FALL_AT, STOP + SETTLED)
    reference   = edge_at(trace, nets(0)[0], rising, limits.input, start, stop)
    found = []
    for stage in range(1, STAGES + 1):
        net    = nets(stage)[0]
        first, second = (limits.lower, limits.upper) if rising else (limits.upper, limits.lower)
        begin  = edge_at(trace, net, rising, first, start, stop)
        end    = edge_at(trace, net, rising, second, start, stop)
        found.append((edge_at(trace, net, rising, limits.output, start, stop) - reference, end - begin))
    return found


def crossing_share(trace, stage, rising):
    """Share of the true output's own levels at which it meets its complement, in the edge."""
    start, stop = (RISE_AT, FALL_AT) if rising else (FALL_AT, STOP + SETTLED)
    true, comp  = nets(stage)
    time        = trace["time"]
    difference  = [a - b for a, b in zip(trace[f"v({true})"], trace[f"v({comp})"])]
    try:
        when = waves.crossing(time, difference, 0.0, rising, after=start - SETTLED, what=f"{true} - {comp}")
    except waves.MeasureError as error:
        raise ChainError(str(error)) from None
    low, high = levels(trace, true, start, stop)
    return (waves.value_at(time, trace[f"v({true})"], when) - low) / (high - low)
