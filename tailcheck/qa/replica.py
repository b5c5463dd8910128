# ==============================================================================
# replica.py : rule R1, mirror outputs and tails near their replica
# ==============================================================================
from dataclasses import dataclass, field

from tailcheck.qa import Finding
from tailcheck.qa import graph as net_graph
from tailcheck.qa.extract import OXIDE, POLARITY, describe

RULE   = "R1"
EQUAL  = "W, L, nf, gate direction and oxide"
GROUND = "VSS"


def distance2(a, b):
    """Exact squared centre distance in nm2."""
    return (a.centre[0] - b.centre[0]) ** 2 + (a.centre[1] - b.centre[1]) ** 2


def size(device):
    """What a replica must equal; the kind carries the oxide."""
    return (device.w, device.l, device.nf, device.direction, device.kind)


# ------------------------------------------------------------------------------
# Roles of the devices
# ------------------------------------------------------------------------------
@dataclass
class Roles:
    references: dict                                    # name -> (device, gate net, source net)
    outputs:    dict                                    # name -> device, mirror outputs
    tails:      dict                                    # name -> (device, pair text)
    problems:   list = field(default_factory=list)      # why tails could not be sought

    def judged(self, devices):
        """Mirror outputs and tails, each once, in device order."""
        return [device for device in devices if device.name in self.outputs or device.name in self.tails]


def references(graph):
    """Diode-connected devices with their gate and source nets."""
    found = {}
    for device in net_graph.devices(graph):
        connected = net_graph.diode(graph, device)
        if connected:
            found[device.name] = (device, connected[0], connected[1])
    return found


def mirror_outputs(graph, refs):
    """Devices of a reference's polarity on its gate net, whatever their source."""
    outputs = {}
    for reference, gate, _ in refs.values():
        for device in net_graph.on_net(graph, gate, (net_graph.GATE,)):
            if device.name not in refs and POLARITY[device.kind] == POLARITY[reference.kind]:
                outputs[device.name] = device
    return outputs


def labelled(extraction, text):
    """Net ids that carry a label."""
    return sorted(net.id for net in extraction.nets.values() if text in net.labels)


def tails(extraction, graph, pairs):
    """NMOS devices from VSS to the common source of a catalogued pair, and why any pair was not read."""
    found, problems = {}, []
    if not pairs:
        return found, problems
    ground = labelled(extraction, GROUND)
    if not ground:
        return found, [f"the cell has no net labelled {GROUND}, so no tail of "
                       f"{', '.join('/'.join(pair) for pair in pairs)} can be found"]
    supplies = {net.id for net in extraction.nets.values() if net.labels & {"VDD", "VSS"}}
    nmos     = [d for d in net_graph.devices(graph) if POLARITY[d.kind] == "nmos"]
    for first, second in pairs:
        nets = [labelled(extraction, first), labelled(extraction, second)]
        missing = [port for port, ids in zip((first, second), nets) if not ids]
        if missing:
            problems.append(f"pair {first}/{second}: no net labelled {', '.join(missing)}, so its tail "
                            f"cannot be found")
            continue
        sides = [[d for d in nmos if d.gate in ids] for ids in nets]
        common = ({net for d in sides[0] for net in d.sd} & {net for d in sides[1] for net in d.sd}) - supplies
        members = {d.name for side in sides for d in side}
        for net in sorted(common):
            for device in nmos:
                if device.name in members:
                    continue
                for vss in ground:
                    if device.sd == tuple(sorted((vss, net))):
                        found.setdefault(device.name, (device, f"{first}/{second}"))
    return found, problems


def roles(extraction, graph, pairs):
    refs = references(graph)
    tail, problems = tails(extraction, graph, pairs)
    return Roles(refs, mirror_outputs(graph, refs), tail, problems)


# ------------------------------------------------------------------------------
# Judging one device
# ------------------------------------------------------------------------------
def _differ(extraction, device, replica, source, sources):
    """Each field in which a replica differs, in words."""
    found = [f"{name} {mine} against {theirs}"
             for name, mine, theirs in zip(("W", "L", "nf", "gate"), size(device), size(replica))
             if mine != theirs]
    if device.kind != replica.kind:
        found.append(f"oxide {OXIDE[device.kind]} ({device.kind}) against {OXIDE[replica.kind]} "
                     f"({replica.kind})")
    if source not in sources and len(sources) == 1:
        found.append(f"source net {extraction.net_name(source)} against {extraction.net_name(min(sources))}")
    elif source not in sources:
        nets = ", ".join(extraction.net_name(net) for net in sorted(sources))
        found.append(f"source net {extraction.net_name(source)}, on neither S/D net of {device.name} ({nets})")
    return found


def _judge(extraction, roles, device, limit):
    """Why a device has no replica within reach, else None."""
    ground  = set(labelled(extraction, GROUND))
    sources = (set(device.sd) & ground) if device.name in roles.tails else set(device.sd)
    candidates = [(reference, source) for reference, gate, source in roles.references.values()
                  if gate == device.gate and reference.name != device.name
                  and POLARITY[reference.kind] == POLARITY[device.kind]]
    if not candidates:
        return (f"no reference (a diode-connected {POLARITY[device.kind].upper()} device) on its gate net "
                f"{extraction.net_name(device.gate)}"), None
    equal = [(r, s) for r, s in candidates if size(r) == size(device) and s in sources]
    if any(distance2(device, r) <= limit * limit for r, _ in equal):
        return None, None
    pool            = equal or candidates
    nearest, source = min(pool, key=lambda pair: (distance2(device, pair[0]), pair[0].name))
    d               = float(distance2(device, nearest)) ** 0.5
    if equal:
        return (f"nearest replica {nearest.name} of equal {EQUAL} is {d:.1f} nm away, over d_replica {limit} nm",
                nearest)
    wanted = " or ".join(extraction.net_name(net) for net in sorted(sources)) or "none"
    differ = ", ".join(_differ(extraction, device, nearest, source, sources))
    return (f"no replica of equal {EQUAL} with source net {wanted}; nearest replica {nearest.name} at "
            f"{d:.1f} nm differs in {differ}"), nearest


def _role(roles, name):
    """What a judged device is, and the pair it feeds."""
    if name in roles.outputs and name in roles.tails:
        return "mirror output", f", tail of pair {roles.tails[name][1]},"
    if name in roles.outputs:
        return "mirror output", ""
    return "tail", f", under pair {roles.tails[name][1]},"


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------
def check(extraction, graph, rules, pairs=(), n=None, found=None):
    """R1 findings and the counts of references, mirror outputs and tails."""
    limit    = rules.qa["d_replica"]
    found    = found or roles(extraction, graph, pairs)
    findings = [Finding(RULE, problem) for problem in found.problems]
    judged   = found.judged(extraction.devices)
    for device in judged:
        name = device.name
        why, nearest = _judge(extraction, found, device, limit)
        if why is None:
            continue
        role, extra = _role(found, name)
        gate  = extraction.net_name(device.gate)
        boxes = device.boxes + (nearest.boxes if nearest else ())
        line  = (device.centre, nearest.centre) if nearest else None
        findings.append(Finding(RULE, f"{role} {describe(device)}{extra} on gate net {gate}: {why}", boxes, line))
    if n is not None and len(judged) != n:
        outputs = ", ".join(sorted(found.outputs)) or "none"
        tail    = ", ".join(sorted(found.tails)) or "none"
        findings.append(Finding(RULE, f"{len(judged)} device(s) judged against a replica, but the catalogue's n "
                                      f"is {n} (mirror outputs: {outputs}; tails: {tail})",
                                tuple(box for device in judged for box in device.boxes)))
    counts = {"references": len(found.references), "mirror_outputs": len(found.outputs),
              "tails": len(found.tails), "judged": len(judged)}
    return findings, counts
