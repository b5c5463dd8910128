# ==============================================================================
# block.py : rule R2 on a block's structural netlist
# ==============================================================================
import fnmatch
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tailcheck.catalog import DIRECTIONS, SINK, SUPPLIES
from tailcheck.qa import Finding, QaError

RULE         = "R2"
PORTS_SUFFIX = ".bias.toml"
DIRECTIONS_V = ("input", "output", "inout")
TOKEN        = re.compile(r"""
      (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<constant>[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
    | (?P<number>[0-9]+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<mark>[()\[\]{},;.:#=])
""", re.VERBOSE)


# ------------------------------------------------------------------------------
# Tokens
# ------------------------------------------------------------------------------
def _strip(text, path):
    """Comments blanked, line breaks kept so that tokens keep their line."""
    out, k = [], 0
    while k < len(text):
        if text.startswith("//", k):
            end = text.find("\n", k)
            k = len(text) if end < 0 else end
        elif text.startswith("/*", k):
            end = text.find("*/", k + 2)
            if end < 0:
                raise QaError(f"netlist {path}: a /* comment is never closed")
            out.append("\n" * text.count("\n", k, end + 2))
            k = end + 2
        else:
            out.append(text[k])
            k += 1
    return "".join(out)


def tokens(text, path):
    """(kind, text, line) of every token."""
    text, found, k, line = _strip(text, path), [], 0, 1
    while k < len(text):
        match = TOKEN.match(text, k)
        if not match:
            raise QaError(f"netlist {path}:{line}: cannot read '{text[k:k + 20].splitlines()[0]}'")
        kind = match.lastgroup
        if kind != "space":
            value = match.group()[1:] if kind == "escaped" else match.group()
            found.append((kind, value, line))
        line += match.group().count("\n")
        k = match.end()
    return found


class _Reader:
    def __init__(self, items, path):
        self.items = items
        self.path  = path
        self.k     = 0

    def peek(self):
        return self.items[self.k] if self.k < len(self.items) else ("end", "", self.items[-1][2] if self.items else 1)

    def fail(self, what):
        kind, value, line = self.peek()
        seen = "the end of the file" if kind == "end" else f"'{value}'"
        raise QaError(f"netlist {self.path}:{line}: expected {what}, found {seen}")

    def take(self, value=None, kinds=None):
        kind, text, _ = self.peek()
        if kind == "end" or (value is not None and text != value) or (kinds and kind not in kinds):
            self.fail(f"'{value}'" if value else " or ".join(kinds or ("a token",)))
        self.k += 1
        return text

    def name(self):
        return self.take(kinds=("name", "escaped"))

    def at(self, value):
        return self.peek()[1] == value and self.peek()[0] in ("name", "mark")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
@dataclass
class Instance:
    name: str
    cell: str
    line: int
    pins: dict = field(default_factory=dict)           # pin -> net, None when left open


@dataclass
class Netlist:
    path:      Path
    module:    str
    ports:     list
    instances: list
    supplies:  set
    vectors:   set
    bias:      dict = field(default_factory=dict)      # declared bias port -> direction
    entries:   dict = field(default_factory=dict)      # catalogued cell -> entry


def _range(reader):
    """Bits of a [msb:lsb] range."""
    reader.take("[")
    high = int(reader.take(kinds=("number",)))
    reader.take(":")
    low  = int(reader.take(kinds=("number",)))
    reader.take("]")
    return range(min(high, low), max(high, low) + 1)


def _names(reader):
    names = [reader.name()]
    while reader.at(","):
        reader.take(",")
        names.append(reader.name())
    return names


def _declare(reader, kind, vectors, declared):
    """One declaration statement, after its keyword."""
    if reader.at("wire") and kind in DIRECTIONS_V:
        reader.take("wire")
    bits = _range(reader) if reader.at("[") else None
    for name in _names(reader):
        if bits is not None:
            vectors.add(name)
        declared.setdefault(name, set()).add(kind)
    reader.take(";")


def _net(reader, vectors):
    """A connection: empty, a net, a bit of a bus or a constant."""
    if reader.at(")"):
        return None
    kind, value, line = reader.peek()
    if kind == "constant":
        reader.take()
        return value
    if kind in ("mark", "number"):
        reader.fail("a net name, a bit of a bus or a constant (concatenations and expressions are not read)")
    name = reader.name()
    if reader.at("["):
        reader.take("[")
        bit = reader.take(kinds=("number",))
        reader.take("]")
        return f"{name}[{bit}]"
    if name in vectors:
        raise QaError(f"netlist {reader.path}:{line}: the whole bus '{name}' is joined to one pin")
    return name


def _instance(reader, cell, vectors):
    line = reader.peek()[2]
    if reader.at("#"):
        reader.fail("an instance name (parameters are not read)")
    instance = Instance(reader.name(), cell, line)
    reader.take("(")
    while not reader.at(")"):
        if not reader.at("."):
            reader.fail("a named connection .PIN(NET) (positional connections are not read)")
        reader.take(".")
        pin = reader.name()
        if pin in instance.pins:
            raise QaError(f"netlist {reader.path}:{line}: instance {instance.name} joins pin {pin} twice")
        reader.take("(")
        instance.pins[pin] = _net(reader, vectors)
        reader.take(")")
        if not reader.at(")"):
            reader.take(",")
    reader.take(")")
    reader.take(";")
    return instance


def parse(text, path):
    """The one module of a structural netlist."""
    reader = _Reader(tokens(text, path), path)
    reader.take("module")
    module, ports, vectors, declared, instances = reader.name(), [], set(), {}, []

    # ports, plain or with their directions
    if reader.at("("):
        reader.take("(")
        while not reader.at(")"):
            if reader.peek()[1] in DIRECTIONS_V:
                kind = reader.take()
                if reader.at("wire"):
                    reader.take("wire")
                bits = _range(reader) if reader.at("[") else None
                name = reader.name()
                if bits is not None:
                    vectors.add(name)
                declared.setdefault(name, set()).add(kind)
            else:
                name = reader.name()
            ports.append(name)
            if not reader.at(")"):
                reader.take(",")
        reader.take(")")
    reader.take(";")

    # declarations and instances
    while not reader.at("endmodule"):
        kind, value, line = reader.peek()
        if kind == "end":
            reader.fail("'endmodule'")
        if value in DIRECTIONS_V + ("wire", "supply0", "supply1") and kind == "name":
            reader.take()
            _declare(reader, value, vectors, declared)
        elif value in ("assign", "module", "always", "initial", "generate", "parameter", "localparam", "reg"):
            raise QaError(f"netlist {path}:{line}: '{value}' is not read; the block netlist holds declarations "
                          f"and instances only")
        elif kind in ("name", "escaped"):
            cell = reader.name()
            instances.append(_instance(reader, cell, vectors))
        else:
            reader.fail("a declaration, an instance or 'endmodule'")
    reader.take("endmodule")
    if reader.peek()[0] != "end":
        raise QaError(f"netlist {path}:{reader.peek()[2]}: a second module or text after endmodule; the block "
                      f"netlist holds one module")

    # every port declared with a direction
    for port in ports:
        if not declared.get(port, set()) & set(DIRECTIONS_V):
            raise QaError(f"netlist {path}: port {port} of {module} has no input, output or inout declaration")
    names = [i.name for i in instances]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise QaError(f"netlist {path}: instance name(s) {', '.join(twice)} used twice")
    supplies = {n for n, kinds in declared.items() if kinds & {"supply0", "supply1"}} | set(SUPPLIES)
    return Netlist(Path(path), module, ports, instances, supplies, vectors)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def ports_file(netlist_path, given=None):
    path = Path(netlist_path)
    return Path(given) if given else path.with_name(path.stem + PORTS_SUFFIX)


def load_ports(path, netlist):
    """Directions of the block's bias ports."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise QaError(f"bias ports {path}: file not found; the block's bias port directions are read from it") \
            from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise QaError(f"bias ports {path}: not valid TOML ({error})") from None
    if set(data) != {"ports"} or not isinstance(data["ports"], dict):
        raise QaError(f"bias ports {path}: expected one table [ports] of port = \"sink\" or \"source\"")
    for port, direction in data["ports"].items():
        if port not in netlist.ports:
            raise QaError(f"bias ports {path}: '{port}' is not a port of module {netlist.module}")
        if direction not in DIRECTIONS:
            raise QaError(f"bias ports {path}: '{port}' is '{direction}', not {' or '.join(DIRECTIONS)}")
    return dict(data["ports"])


def load(path, bias_ports, catalog, kit):
    """Netlist, bias port directions and the catalogue entries of its cells."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise QaError(f"netlist {path}: file not found") from None
    except UnicodeDecodeError:
        raise QaError(f"netlist {path}: not text") from None
    netlist = parse(text, path)
    netlist.bias = load_ports(ports_file(path, bias_ports), netlist)
    for instance in netlist.instances:
        if instance.cell in catalog:
            entry = catalog.entry(instance.cell)
            odd   = [pin for pin in instance.pins if pin not in entry.ports]
            if odd:
                raise QaError(f"netlist {path}:{instance.line}: instance {instance.name} of {instance.cell} joins "
                              f"{', '.join(odd)}, not port(s) of the cell")
            netlist.entries[instance.cell] = entry
        elif not any(fnmatch.fnmatchcase(instance.cell, pattern) for pattern in kit):
            raise QaError(f"netlist {path}:{instance.line}: instance {instance.name} is of cell {instance.cell}, "
                          f"which is neither catalogued nor a kit cell")
    return netlist


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------
def _pins(netlist):
    """Bias inputs, supplies and other pins on each net; open bias pins."""
    inputs, supplies, others, open_inputs, open_outputs = {}, {}, {}, [], []
    for instance in netlist.instances:
        entry = netlist.entries.get(instance.cell)
        for pin, net in instance.pins.items():
            where = f"{instance.name}.{pin}"
            if entry is None or pin not in entry.bias_inputs + entry.current_outputs:
                if net is not None:
                    others.setdefault(net, []).append(where)
                continue
            if net is None:
                (open_inputs if pin in entry.bias_inputs else open_outputs).append(where)
                continue
            kind = inputs if pin in entry.bias_inputs else supplies
            kind.setdefault(net, []).append((where, entry.direction(pin)))
        if entry is not None:
            for pin in entry.bias_inputs + entry.current_outputs:
                if pin not in instance.pins:
                    (open_inputs if pin in entry.bias_inputs else open_outputs).append(f"{instance.name}.{pin}")
    for port in netlist.ports:
        if port in netlist.bias:
            supplies.setdefault(port, []).append((f"block port {port}", netlist.bias[port]))
        else:
            others.setdefault(port, []).append(f"block port {port}")
    return inputs, supplies, others, open_inputs, open_outputs


def _judge(netlist, net, ins, sups, others):
    """What is wrong with one bias net."""
    if net in netlist.supplies or "'" in net:
        pins = ", ".join(where for where, _ in ins + sups)
        return [f"is {'the supply' if net in netlist.supplies else 'the constant'} {net}; a bias pin must not be "
                f"tied to it ({pins})"]
    found = []
    if not ins:
        found.append("joins no bias input")
    elif len(ins) > 1:
        found.append(f"joins {len(ins)} bias inputs ({', '.join(w for w, _ in ins)})")
    if not sups:
        found.append("has no supply (no current output and no block port declared as a bias port)")
    elif len(sups) > 1:
        found.append(f"joins {len(sups)} supplies ({', '.join(f'{w} {d}' for w, d in sups)})")
    if len(ins) == 1 and len(sups) == 1 and ins[0][1] == sups[0][1]:
        both = "take current from the net" if ins[0][1] == SINK else "drive current onto the net"
        found.append(f"bias input {ins[0][0]} ({ins[0][1]}) faces {sups[0][0]} ({sups[0][1]}): both {both}")
    if others:
        found.append(f"also reaches {', '.join(others)}")
    return found


def check(netlist):
    """Block R2 findings: each bias net joins one bias input to one supply of the other direction."""
    inputs, supplies, others, open_inputs, open_outputs = _pins(netlist)
    findings = [Finding(RULE, f"bias input {where} is unconnected, so it has no supply") for where in open_inputs]
    nets = sorted(set(inputs) | set(supplies))
    for net in nets:
        for problem in _judge(netlist, net, inputs.get(net, []), supplies.get(net, []), others.get(net, [])):
            findings.append(Finding(RULE, f"bias net {net}: {problem}"))
    notes = [f"current output {where} is unconnected" for where in open_outputs]
    return {"cell": netlist.module, "findings": findings, "notes": notes, "placements": [],
            "counts": {"bias_nets": len(nets), "R2": len(findings)}}
