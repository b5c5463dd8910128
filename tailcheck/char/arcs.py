# ==============================================================================
# arcs.py : transient and operating-point runs of the characterisation
# ==============================================================================
from dataclasses import dataclass
from pathlib import Path

from tailcheck import ROOT
from tailcheck.char import edges, runner, waves
from tailcheck.char.plan import COMBINATIONAL, RISING_EDGE, PlanError

NETLISTS = ROOT / "build" / "extracted"
WAVES    = "waves.txt"
STEPS    = 500                          # time steps of every transient
LEAD     = 20e-12                       # before the first edge
SETTLE   = 1.2e-9                       # after the last edge
OPTIONS  = ".option method=gear reltol=1e-4"

# constraint search
SEARCH_LOW  = -400e-12
SEARCH_HIGH = 400e-12
SEARCH_CUTS = 12                        # bisection steps, 0.2 ps at the end
PUSH_OUT    = 0.10                      # setup: growth of the data-to-output delay
DISTURB     = 0.10                      # hold: share of the swing a stored output may move


class CharError(Exception):
    """A run that cannot be made or measured."""


@dataclass(frozen=True)
class Job:
    setting: object                     # plan.Setting
    corner:  object                     # runner.Corner
    limits:  object                     # edges.Thresholds
    run_dir: Path


def netlist(cell, folder=None):
    path = Path(NETLISTS if folder is None else folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharError(f"netlist {path} not found; run make extract")
    return path


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def circuit(setting, load, alone=False):
    """Cell, supplies, fixture and output loads; alone loads the true output only."""
    lines = [f"xdut {' '.join(setting.ports)} {setting.name}",
             "vvdd VDD 0 {vdd}",
             "vvss VSS 0 0",
             *setting.fixture]
    for pin in setting.outputs:
        value = 0.0 if alone and pin != setting.outputs[0] else load
        lines.append(f"cload_{pin} {pin} 0 {value:.6e}")
    return lines


def drive(setting, corner, limits, values, edges_by_pin):
    """Sources of every input pair: a level, or edges from a start value."""
    lines = []
    for pin, comp in setting.pairs.items():
        if pin not in values:
            raise PlanError(f"{setting.name}: no value for input {pin}")
        low, high = setting.level(pin, corner.vdd)
        true, other = edges.waveforms(edges_by_pin.get(pin, []), values[pin], low, high, limits, setting.driver)
        lines += [f"v{pin} {pin} 0 {edges.pwl(true)}", f"v{comp} {comp} 0 {edges.pwl(other)}"]
    return lines


def preset(setting, corner, value):
    """A nodeset that starts a held output pair in the given state."""
    true, comp = setting.outputs
    low, high  = setting.level(true, corner.vdd)
    first, second = (high, low) if value else (low, high)
    return [f".nodeset v({true})={first:.4f} v({comp})={second:.4f}"]


def vectors(setting):
    pins = [p for pair in setting.pairs.items() for p in pair]
    return ([f"v({p})" for p in pins] + [f"v({p})" for p in setting.outputs] + ["i(vvdd)"]
            + [f"i(v{p})" for p in pins])


def transient(job, title, values, edges_by_pin, load, stop, steps=STEPS, state=None, alone=False):
    """Run one transient and return its waveforms by vector name."""
    setting, corner = job.setting, job.corner
    step = stop / steps
    body = circuit(setting, load, alone) + drive(setting, corner, job.limits, values, edges_by_pin)
    if state is not None:
        body += preset(setting, corner, state)
    names = vectors(setting)
    body += [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata {WAVES} {' '.join(names)}", ".endc", ".end"]
    runner.simulate(f"* {title}", body, [netlist(setting.name)], corner, job.run_dir, name=title)
    try:
        return waves.read(Path(job.run_dir) / WAVES, names)
    except waves.MeasureError as error:
        raise CharError(f"{title}: {error}") from None


def placed(edge_list, limits, driver):
    """Edges moved so that the first one starts at LEAD; and the time the last one ends."""
    shift = LEAD - edges.first_start(edge_list, limits, driver)
    moved = [edges.Edge(e.pin, e.rising, e.cross + shift, e.slew) for e in edge_list]
    return moved, edges.last_end(moved, limits, driver)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def output_edge(trace, pin, rising, reference, limits, title):
    """Delay from the reference and slew of one output edge, in s, at shares of the output's own levels,
    its first and last value in the run."""
    time, values = trace["time"], trace[f"v({pin.lower()})"]
    what = f"{title}: {pin}"
    low, high = sorted((values[0], values[-1]))
    if (values[-1] > values[0]) != rising or high == low:
        raise CharError(f"{what} settles from {values[0]:.4f} V to {values[-1]:.4f} V, "
                        f"not {'up' if rising else 'down'}")
    at    = lambda share: low + share * (high - low)
    delay = waves.crossing(time, values, at(limits.output), rising, what=what) - reference
    first, second = (limits.lower, limits.upper) if rising else (limits.upper, limits.lower)
    start = waves.crossing(time, values, at(first), rising, what=what)
    end   = waves.crossing(time, values, at(second), rising, after=start, what=what)
    return delay, end - start


def supply_energy(trace, vdd, switch):
    """Energy the supply gives beyond its static current, that of the first state before switch
    and that of the last state after it, in J."""
    time, current = trace["time"], trace["i(vvdd)"]
    before = waves.integral(time, [-(i - current[0]) for i in current], stop=switch)
    after  = waves.integral(time, [-(i - current[-1]) for i in current], start=switch)
    return vdd * (before + after)


def pin_capacitance(trace, pin, swing):
    """Charge into a pin over its swing, in F."""
    current = trace[f"i(v{pin.lower()})"]
    charge  = -waves.integral(trace["time"], [i - current[0] for i in current])
    return abs(charge) / swing


def final_state(trace, setting, title):
    """Logic value of the true output at the end of a run."""
    true, comp = setting.outputs
    difference = trace[f"v({true.lower()})"][-1] - trace[f"v({comp.lower()})"][-1]
    if difference == 0:
        raise CharError(f"{title}: {true} and {comp} end equal")
    return int(difference > 0)


def start_state(trace, setting):
    true, comp = setting.outputs
    return int(trace[f"v({true.lower()})"][0] > trace[f"v({comp.lower()})"][0])


# ------------------------------------------------------------------------------
# Arc runs
# ------------------------------------------------------------------------------
def arc_run(job, arc, value, slew, load, steps=STEPS, alone=False):
    """One switching of an arc's related pair that takes the true output to value.

    Returns each output's delay, slew, first and last level, the supply energy and each switching pin's
    capacitance. Both outputs carry the load, or the true one alone."""
    setting, corner, limits = job.setting, job.corner, job.limits
    values = dict(arc.held)
    if arc.kind == COMBINATIONAL:
        values[arc.related] = 1 - value
        rising, state = bool(value), None
    elif arc.kind == RISING_EDGE:
        values[arc.related] = 0
        values[arc.data] = value
        rising, state = True, 1 - value
    else:
        raise PlanError(f"{setting.name}: arc kind {arc.kind}")
    for pin in setting.pairs:
        values.setdefault(pin, 0)

    title = (f"{setting.name} {arc.related} to {value}, slew {slew * 1e12:g} ps, load {load * 1e15:g} fF, "
             f"{corner.name}")
    edge  = edges.Edge(arc.related, rising, 0.0, slew)
    (edge,), end = placed([edge], limits, setting.driver)
    trace = transient(job, title, values, {arc.related: [edge]}, load, end + SETTLE, steps, state, alone)

    if state is not None and start_state(trace, setting) != state:
        raise CharError(f"{title}: the outputs do not start in state {state}")
    if final_state(trace, setting, title) != value:
        raise CharError(f"{title}: {setting.outputs[0]} does not end at {value}")

    true, comp = setting.outputs
    result = {"outputs": {}, "energy": supply_energy(trace, corner.vdd, edge.cross), "capacitance": {}}
    for pin, goes_up in ((true, bool(value)), (comp, not value)):
        delay, slew_out = output_edge(trace, pin, goes_up, edge.cross, limits, title)
        trail = trace[f"v({pin.lower()})"]
        result["outputs"][pin] = {"rising": goes_up, "delay": delay, "slew": slew_out,
                                  "first": trail[0], "last": trail[-1]}
    low, high = setting.level(arc.related, corner.vdd)
    for pin in (arc.related, setting.complement(arc.related)):
        result["capacitance"][pin] = pin_capacitance(trace, pin, high - low)
    return result


# ------------------------------------------------------------------------------
# Setup and hold
# ------------------------------------------------------------------------------
def output_cross(trace, outputs, rising, after=0.0, what="outputs"):
    """Time at which the true output passes its complement in the given sense."""
    true, comp = (trace[f"v({pin.lower()})"] for pin in outputs)
    return waves.crossing(trace["time"], [a - b for a, b in zip(true, comp)], 0.0, rising, after, what)


def data_to_output(job, constraint, value, offset, slew, steps=STEPS, *, load):
    """Delay from a data edge to value, offset before the closing clock edge, to the outputs' crossing,
    in s, load on each output; None when the latch does not store value."""
    setting, corner, limits = job.setting, job.corner, job.limits
    values = {pin: 0 for pin in setting.pairs}
    values.update({constraint.related: 1, constraint.pin: 1 - value})
    clock = edges.Edge(constraint.related, False, 0.0, slew)
    data  = edges.Edge(constraint.pin, bool(value), -offset, slew)
    (clock, data), end = placed([clock, data], limits, setting.driver)
    title = (f"{setting.name} setup {constraint.pin} {'rise' if value else 'fall'} at {offset * 1e12:.3f} ps, "
             f"slew {slew * 1e12:g} ps, load {load * 1e15:g} fF, {corner.name}")
    trace = transient(job, title, values, {clock.pin: [clock], data.pin: [data]}, load, end + SETTLE, steps)

    if start_state(trace, setting) != 1 - value:
        raise CharError(f"{title}: the outputs do not start in state {1 - value}")
    if final_state(trace, setting, title) != value:
        return None
    return output_cross(trace, setting.outputs, bool(value), what=title) - data.cross


def setup_search(job, constraint, value, slew, low=SEARCH_LOW, high=SEARCH_HIGH, cuts=SEARCH_CUTS,
                 steps=STEPS, *, load):
    """Least offset of a data edge before the closing clock edge at which value is stored and the
    data-to-output delay has grown at most PUSH_OUT over its value with the edge SEARCH_HIGH early, in s."""
    what = f"{job.setting.name} setup of {constraint.pin} {'rise' if value else 'fall'} at {job.corner.name}"
    far  = data_to_output(job, constraint, value, SEARCH_HIGH, slew, steps, load=load)
    if far is None:
        raise CharError(f"{what}: {value} is not stored with the data edge {SEARCH_HIGH * 1e12:g} ps early")

    def works(offset):
        delay = data_to_output(job, constraint, value, offset, slew, steps, load=load)
        return delay is not None and delay <= (1 + PUSH_OUT) * far
    return bisect(works, low, high, cuts, what)


def stored_run(job, constraint, value, offset, slew, steps=STEPS, *, load):
    """Waveforms of the outputs storing value through the closing clock edge, the data leaving value offset
    after that edge (offset None: no data change), load on each output."""
    setting, corner, limits = job.setting, job.corner, job.limits
    values = {pin: 0 for pin in setting.pairs}
    values.update({constraint.related: 1, constraint.pin: value})

    # clock at a fixed time, so that every run of a search shares one time base
    lead   = setting.driver.lead(slew, limits)
    length = setting.driver.length(slew, limits)
    clock  = edges.Edge(constraint.related, False, LEAD + lead - SEARCH_LOW, slew)
    found  = {clock.pin: [clock]}
    if offset is not None:
        if not SEARCH_LOW <= offset <= SEARCH_HIGH:
            raise PlanError(f"{setting.name}: hold offset {offset * 1e12:g} ps is outside the search")
        found[constraint.pin] = [edges.Edge(constraint.pin, not value, clock.cross + offset, slew)]
    stop  = clock.cross + SEARCH_HIGH + length + SETTLE
    title = (f"{setting.name} hold {constraint.pin} {'fall' if value else 'rise'} at "
             f"{'none' if offset is None else f'{offset * 1e12:.3f} ps'}, slew {slew * 1e12:g} ps, "
             f"load {load * 1e15:g} fF, {corner.name}")
    trace = transient(job, title, values, found, load, stop, steps)
    if start_state(trace, setting) != value:
        raise CharError(f"{title}: the outputs do not start in state {value}")
    return trace


def disturbance(trace, reference, outputs):
    """Greatest distance of either output from the reference run at any time of the run, in V."""
    time  = reference["time"]
    worst = 0.0
    for pin in outputs:
        key   = f"v({pin.lower()})"
        worst = max(worst, max(abs(v - waves.value_at(time, reference[key], t))
                               for t, v in zip(trace["time"], trace[key])))
    return worst


def shift(trace, reference, outputs):
    """Greatest distance of either stored output from the reference run at the end of the run, in V."""
    return max(abs(trace[f"v({pin.lower()})"][-1] - reference[f"v({pin.lower()})"][-1]) for pin in outputs)


def swing_of(trace, outputs):
    """Distance between the outputs at the end of a run, in V."""
    true, comp = (trace[f"v({pin.lower()})"][-1] for pin in outputs)
    if true == comp:
        raise CharError(f"{' and '.join(outputs)} end equal")
    return abs(true - comp)


def hold_search(job, constraint, value, slew, low=SEARCH_LOW, high=SEARCH_HIGH, cuts=SEARCH_CUTS, steps=STEPS,
                measure=shift, *, load):
    """Least offset of a data change after the closing clock edge that leaves both stored outputs within
    DISTURB of their swing of a run with no data change, in s; value is the stored value. The outputs are
    judged where they settle (shift), or at every moment of the run (disturbance)."""
    what      = f"{job.setting.name} hold of {constraint.pin} {'fall' if value else 'rise'} at {job.corner.name}"
    reference = stored_run(job, constraint, value, None, slew, steps, load=load)
    allowed   = DISTURB * swing_of(reference, job.setting.outputs)
    return bisect(lambda offset: measure(stored_run(job, constraint, value, offset, slew, steps, load=load), reference,
                                         job.setting.outputs) <= allowed, low, high, cuts, what)


def bisect(works, low=SEARCH_LOW, high=SEARCH_HIGH, cuts=SEARCH_CUTS, what="constraint"):
    """Least offset at which works() holds, to within (high - low) / 2**cuts; works must fail at low."""
    if not works(high):
        raise CharError(f"{what}: fails even at {high * 1e12:g} ps")
    if works(low):
        raise CharError(f"{what}: works even at {low * 1e12:g} ps")
    for _ in range(cuts):
        middle = 0.5 * (low + high)
        if works(middle):
            high = middle
        else:
            low = middle
    return high


def constraint_search(job, constraint, kind, value, slew, load):
    """Setup or hold of a data edge to value at the closing clock edge, load on each output, in s."""
    if kind == "setup":
        return setup_search(job, constraint, value, slew, load=load)
    if kind == "hold":
        return hold_search(job, constraint, 1 - value, slew, load=load)
    raise PlanError(f"{job.setting.name}: constraint kind {kind}")


# ------------------------------------------------------------------------------
# Static current
# ------------------------------------------------------------------------------
def static_power(job, state):
    """Supply power in one state of inputs (and stored output), in W."""
    setting, corner = job.setting, job.corner
    title  = f"{setting.name} static {' '.join(f'{pin}={value}' for pin, value in state)} {corner.name}"
    state  = dict(state)
    stored = state.pop(setting.outputs[0], None)
    values = {pin: state.get(pin, 0) for pin in setting.pairs}
    body   = circuit(setting, 0.0) + drive(setting, corner, job.limits, values, {})
    if stored is not None:
        body += preset(setting, corner, stored)
    true, comp = setting.outputs
    body += [".control", "set num_threads=1", "op",
             "let static_w = -v(VDD) * i(vvdd)",
             f"let out_v = v({true}) - v({comp})",
             "print static_w out_v", ".endc", ".end"]
    stdout  = runner.simulate(f"* {title}", body, [netlist(setting.name)], corner, job.run_dir, name=title)
    figures = runner.figures(stdout, ["static_w", "out_v"], title)
    if stored is not None and int(figures["out_v"] > 0) != stored:
        raise CharError(f"{title}: the outputs do not hold {stored}")
    return figures["static_w"]


# ------------------------------------------------------------------------------
# Small-signal capacitance
# ------------------------------------------------------------------------------
def small_signal(job, pin, values, load=0.0, share=0.5, frequency=100e6):
    """Capacitance at a pin from an AC run at its operating point, in F.

    An input pair is driven in antiphase with the true pin at a share of its swing and the complement
    opposite, the other pairs held at values; an output takes a test current with every input held."""
    setting, corner = job.setting, job.corner
    body = circuit(setting, load)
    if pin in setting.pairs:
        held  = {other: values.get(other, 0) for other in setting.pairs}
        lines = drive(setting, corner, job.limits, held, {})
        body += [line for line in lines if line.split()[1] not in (pin, setting.complement(pin))]
        low, high = setting.level(pin, corner.vdd)
        true, comp = low + share * (high - low), high - share * (high - low)
        body += [f"v{pin} {pin} 0 dc {true:.6f} ac 1",
                 f"v{setting.complement(pin)} {setting.complement(pin)} 0 dc {comp:.6f} ac 1 180"]
        measure = f"let c_f = -imag(i(v{pin})) / (2 * pi * frequency)"
    elif pin in setting.outputs:
        body += drive(setting, corner, job.limits, values, {})
        body += [f"itest 0 {pin} dc 0 ac 1"]
        measure = f"let c_f = imag(1 / v({pin})) / (2 * pi * frequency)"
    else:
        raise PlanError(f"{setting.name}: {pin} is neither a true input nor an output")
    # 'ac lin 2' returns a single point in ngspice, so ten are taken and the first is read
    body += [".control", "set num_threads=1", "op", f"ac lin 10 {frequency:.6g} {10 * frequency:.6g}", measure,
             "let small_signal_f = real(c_f[0])", "print small_signal_f", ".endc", ".end"]
    title  = f"{setting.name} small-signal capacitance on {pin}, {corner.name}"
    stdout = runner.simulate(f"* {title}", body, [netlist(setting.name)], corner, job.run_dir, name=title)
    return runner.figures(stdout, ["small_signal_f"], title)["small_signal_f"]
