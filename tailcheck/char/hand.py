# ==============================================================================
# hand.py : hand values the bench figures are held against
# ==============================================================================
import math
import re
from dataclasses import dataclass
from pathlib import Path

from tailcheck import ROOT, read_text

CELLS   = ROOT / "cells"
LOAD    = "rppd"
TAIL    = "MT1"
NUMBER  = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NODES   = {"M": (4,), "R": (2, 3)}      # terminals a device line may name
LN2     = math.log(2)                   # 50 % point of a single pole
MIN_FIT = 8                             # points a straight-line fit needs


class HandError(Exception):
    """A schematic, deck or figure a hand value cannot be built from."""


# ------------------------------------------------------------------------------
# Numbers and device lines
# ------------------------------------------------------------------------------
def spice_number(text, where):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise HandError(f"{where}: '{text}' is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass(frozen=True)
class Device:
    name:   str
    nodes:  tuple
    model:  str
    params: dict                        # SI units


def _device(line, where):
    tokens = line.split()
    first  = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    places = tokens[:first]
    params = {}
    for token in tokens[first:]:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise HandError(f"{where}: cannot read '{token}' as name=value")
        params[key.lower()] = spice_number(value, f"{where}, {key}")
    kind = places[0][0].upper() if places else ""
    if kind not in NODES or len(places) - 2 not in NODES[kind]:
        raise HandError(f"{where}: cannot read '{line.strip()}' as a MOS or resistor line")
    return Device(name=places[0], nodes=tuple(places[1:-1]), model=places[-1], params=params)


def read_cdl(path, cell):
    """The devices of one subcircuit of a CDL schematic, by instance name."""
    path = Path(path)
    text = read_text(path, HandError, "schematic")

    # continuation lines joined
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise HandError(f"schematic {path} line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))

    devices, inside, closed = {}, False, False
    for number, line in lines:
        where = f"schematic {path} line {number}"
        head  = line.split()[0].lower()
        if head == ".subckt":
            if len(line.split()) < 2 or line.split()[1] != cell or inside or closed:
                raise HandError(f"{where}: expected one .SUBCKT {cell}, found '{line}'")
            inside = True
        elif head == ".ends":
            if not inside:
                raise HandError(f"{where}: .ENDS outside .SUBCKT {cell}")
            inside, closed = False, True
        elif inside:
            device = _device(line, where)
            if device.name in devices:
                raise HandError(f"{where}: device {device.name} named twice")
            devices[device.name] = device
        else:
            raise HandError(f"{where}: cannot read '{line}' outside .SUBCKT {cell}")
    if not closed:
        raise HandError(f"schematic {path}: no complete .SUBCKT {cell} ... .ENDS")
    return devices


def cell_devices(cell, cells=CELLS):
    return read_cdl(Path(cells) / f"{cell}.cdl", cell)


def sizes(device, where):
    """W and L in metres and the finger count of a MOS device."""
    missing = [key for key in ("w", "l", "ng") if key not in device.params]
    if missing:
        raise HandError(f"{where}: {device.name} has no {', '.join(missing)}")
    ng = device.params["ng"]
    if ng != int(ng) or ng < 1:
        raise HandError(f"{where}: {device.name} has ng={ng:g}")
    return device.params["w"], device.params["l"], int(ng)


def tail_device(cell, cells=CELLS):
    """W, L (m) and ng of the tail device MT1 of a cell's schematic."""
    devices = cell_devices(cell, cells)
    if TAIL not in devices:
        raise HandError(f"schematic of {cell}: no tail device {TAIL}")
    return sizes(devices[TAIL], f"schematic of {cell}")


# ------------------------------------------------------------------------------
# Load resistors and swing
# ------------------------------------------------------------------------------
def rppd_ohm(rules, w, l):
    """One rppd resistor of drawn W and L (m) from the rule table."""
    w_um, l_um = w * 1e6, l * 1e6
    if w_um <= 0 or l_um <= 0:
        raise HandError(f"rppd w={w_um:g} um l={l_um:g} um: not a resistor")
    sheet = rules.devices["rppd_sheet_ohm"]
    delta = rules.devices["rppd_width_delta_nm"] * 1e-3
    head  = rules.devices["rppd_head_ohm_um"]
    return sheet * l_um / (w_um + delta) + 2 * head / w_um


def load_ohms(rules, cell, cells=CELLS):
    """Each rppd load of a cell's schematic in ohm, by instance name."""
    devices = cell_devices(cell, cells)
    loads   = {}
    for device in devices.values():
        if device.model != LOAD:
            continue
        missing = [key for key in ("w", "l") if key not in device.params]
        if missing:
            raise HandError(f"schematic of {cell}: load {device.name} has no {', '.join(missing)}")
        loads[device.name] = rppd_ohm(rules, device.params["w"], device.params["l"])
    if not loads:
        raise HandError(f"schematic of {cell}: no {LOAD} load")
    return loads


def load_on(rules, cell, net, cells=CELLS):
    """The rppd load of a cell that ends on the given net, in ohm."""
    devices = cell_devices(cell, cells)
    found   = [d for d in devices.values() if d.model == LOAD and net in d.nodes[:2]]
    if len(found) != 1:
        raise HandError(f"schematic of {cell}: {len(found)} {LOAD} loads on {net}, expected one")
    return load_ohms(rules, cell, cells)[found[0].name]


def tail_current(entry):
    """n x I_ref of the catalogue, in A."""
    if entry.n <= 0 or entry.i_ref_na <= 0:
        raise HandError(f"catalogue entry {entry.name}: no tail (n={entry.n}, i_ref_na={entry.i_ref_na})")
    return entry.n * entry.i_ref_na * 1e-9


def hand_swing(rules, entry, cells=CELLS):
    """Least and greatest I_tail x R_load over the cell's loads, in V."""
    loads = load_ohms(rules, entry.name, cells)
    i_tail = tail_current(entry)
    return i_tail * min(loads.values()), i_tail * max(loads.values())


# ------------------------------------------------------------------------------
# Mirror error
# ------------------------------------------------------------------------------
def sweep_points(figures, x, y, where):
    """Numbered (x_k, y_k) figures of a sweep deck, k from 1."""
    points, k = [], 1
    while f"{x}_{k}" in figures and f"{y}_{k}" in figures:
        points.append((figures[f"{x}_{k}"], figures[f"{y}_{k}"]))
        k += 1
    if not points:
        raise HandError(f"{where}: no {x}_1 and {y}_1 figures")
    return points


def fit_lambda(points, vdsat, vsup, low=0.1):
    """lambda of a straight line I_D(V_DS) from |V_dsat| + low to vsup."""
    start = abs(vdsat) + low
    used  = [(v, i) for v, i in points if start - 1e-9 <= v <= vsup + 1e-9]
    if len(used) < MIN_FIT:
        raise HandError(f"lambda fit: {len(used)} points from {start:.3f} V to {vsup:.3f} V, "
                        f"at least {MIN_FIT} needed")
    n      = len(used)
    mean_v = sum(v for v, _ in used) / n
    mean_i = sum(i for _, i in used) / n
    spread = sum((v - mean_v) ** 2 for v, _ in used)
    slope  = sum((v - mean_v) * (i - mean_i) for v, i in used) / spread
    cross  = mean_i - slope * mean_v
    if cross <= 0:
        raise HandError(f"lambda fit: line crosses zero current at {cross:.3e} A")
    return slope / cross


def mirror_error(lam, v_out, v_ref):
    """Equation 3: I_out / I_ref - 1 for an output at v_out, replica at v_ref."""
    return (1 + lam * v_out) / (1 + lam * v_ref) - 1


# ------------------------------------------------------------------------------
# Threshold voltage
# ------------------------------------------------------------------------------
def vth_gm_over_id(points):
    """V_GS where gm/I_D falls to 1/(2 ln 2) of its weak-inversion peak."""
    points = sorted(points)
    if len(points) < 3 or any(i <= 0 for _, i in points):
        raise HandError(f"V_th extraction: {len(points)} points, a current at or below zero")
    ratio = []
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if v1 <= v0:
            raise HandError(f"V_th extraction: V_GS {v1:.4f} V repeated")
        ratio.append(((v0 + v1) / 2, math.log(i1 / i0) / (v1 - v0)))
    peak   = max(range(len(ratio)), key=lambda k: ratio[k][1])
    target = ratio[peak][1] / (2 * LN2)
    for (va, ga), (vb, gb) in zip(ratio[peak:], ratio[peak + 1:]):
        if ga >= target > gb:
            return va + (ga - target) * (vb - va) / (ga - gb)
    raise HandError(f"V_th extraction: gm/I_D never falls to {target:.2f} /V above {ratio[peak][0]:.3f} V")


# ------------------------------------------------------------------------------
# Delay and wiring
# ------------------------------------------------------------------------------
def rc_delay(r, c):
    """50 % delay of a single pole, ln 2 x R x C."""
    return pole_delay(r, c, 0.5)


def pole_delay(r, c, share):
    """Time a single pole takes to cover a share of its step, -ln(1 - share) x R x C."""
    if not 0 < share < 1:
        raise HandError(f"single pole: share {share:.4f} of the step is not between 0 and 1")
    return -math.log(1 - share) * r * c


def wiring_capacitance(netlist, net):
    """Sum of the capacitors with one terminal on a net, in F."""
    path = Path(netlist)
    text = read_text(path, HandError, "netlist")

    # an "rc" extraction names the net's other pieces NET__*
    def on_net(node):
        return node == net or node.startswith(f"{net}__")

    total, found, after_capacitor = 0.0, False, False
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        where  = f"netlist {path} line {number}"
        if not tokens:
            continue
        if tokens[0].startswith("+"):
            if after_capacitor:
                raise HandError(f"{where}: cannot read a continued capacitor line")
            continue
        after_capacitor = tokens[0][0].upper() == "C"
        if not after_capacitor:
            continue
        if len(tokens) != 4:
            raise HandError(f"{where}: cannot read '{line.strip()}' as a capacitor")
        value = spice_number(tokens[3], where)
        if value < 0:
            raise HandError(f"{where}: negative capacitor '{line.strip()}'")
        if on_net(tokens[1]) != on_net(tokens[2]):
            total += value
            found = True
    if not found:
        raise HandError(f"netlist {path}: no capacitor on {net}")
    return total


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def set_params(text, deck, **values):
    """A deck with its one '.param name=...' line set to the given values."""
    line    = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
    pattern = rf"^\.param\s+{re.escape(next(iter(values)))}=.*$"
    text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
    if count != 1:
        raise HandError(f"bench {deck}: {count} '.param {next(iter(values))}=' lines, expected one")
    return text


TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.MULTILINE)


def tran_step(text, deck):
    """The step of a deck's one 'tran step stop 0 step' line, in s."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise HandError(f"bench {deck}: {len(found)} 'tran step stop 0 step' lines, expected one")
    step, _, most = found[0]
    if spice_number(step, deck) != spice_number(most, deck):
        raise HandError(f"bench {deck}: tran step {step} and maximum step {most} differ")
    return spice_number(step, deck)


def set_step(text, deck, step):
    """A deck with its tran step and maximum step set to step (s)."""
    tran_step(text, deck)
    return TRAN.sub(lambda m: f"tran {step:.6g} {m.group(2)} 0 {step:.6g}", text)


def sense_devices(text, deck):
    """Each sense device of the tail bench with its cell and W, L, ng."""
    instances, copies = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        where = f"bench {deck} line {number}"
        if tokens[0][0].lower() == "x":
            places = [t for t in tokens if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            instances[tokens[0].lower()] = (places, params, where)
        elif tokens[0][0].lower() == "e":
            if len(tokens) != 6:
                raise HandError(f"{where}: cannot read '{line.strip()}' as a voltage copy")
            copies[tokens[1].lower()] = tokens[3].lower()
    found = {}
    for name, (places, params, where) in instances.items():
        if not name.startswith("xsense"):
            continue
        drain  = places[1].lower()
        source = copies.get(drain, "")
        owner  = source.split(".")[0]
        if not source.endswith(".tail") or owner not in instances:
            raise HandError(f"{where}: drain {drain} of {name} copies no cell's tail node")
        for key in ("w", "l", "ng"):
            if key not in params:
                raise HandError(f"{where}: {name} has no {key}")
        w  = spice_number(params["w"], where)
        l  = spice_number(params["l"], where)
        ng = spice_number(params["ng"], where)
        found[name] = (instances[owner][0][-1], w, l, int(ng))
    if not found:
        raise HandError(f"bench {deck}: no xsense device")
    return found


def sense_mismatches(text, deck, cells=CELLS):
    """Sense devices whose W, L or ng differ from their cell's MT1."""
    differ = []
    for name, (cell, w, l, ng) in sorted(sense_devices(text, deck).items()):
        tail = tail_device(cell, cells)
        if not (math.isclose(w, tail[0], rel_tol=1e-9) and math.isclose(l, tail[1], rel_tol=1e-9) and ng == tail[2]):
            differ.append(f"{deck} {name}: w={w * 1e6:g}u l={l * 1e6:g}u ng={ng}, {cell} {TAIL}: "
                          f"w={tail[0] * 1e6:g}u l={tail[1] * 1e6:g}u ng={tail[2]}")
    return differ


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Comparison:
    name:  str
    value: float                        # simulated
    hand:  float                        # hand value or second run
    limit: float                        # largest allowed |value - hand|
    unit:  str

    @property
    def passed(self):
        return math.isfinite(self.value) and math.isfinite(self.hand) and abs(self.value - self.hand) <= self.limit

    def __str__(self):
        verdict = "within" if self.passed else "outside"
        return (f"{self.name}: {self.value:.5g} {self.unit} against {self.hand:.5g} {self.unit}, "
                f"difference {self.value - self.hand:+.4g} {self.unit}, {verdict} {self.limit:.4g} {self.unit}")


def relative(name, value, hand, tolerance, unit):
    """value within tolerance x |hand| of hand."""
    return Comparison(name, value, hand, tolerance * abs(hand), unit)


def absolute(name, value, hand, limit, unit):
    """value within limit of hand."""
    return Comparison(name, value, hand, limit, unit)
