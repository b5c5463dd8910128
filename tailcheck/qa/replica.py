# ==============================================================================
# replica.py : rule R1, every mirror output near its replica
# ==============================================================================
from tailcheck.qa import Finding
from tailcheck.qa import graph as net_graph
from tailcheck.qa.extract import OXIDE, POLARITY, describe

RULE  = "R1"
EQUAL = "W, L, nf, gate direction and oxide"


def distance2(a, b):
    """Exact squared centre distance in nm2."""
    return (a.centre[0] - b.centre[0]) ** 2 + (a.centre[1] - b.centre[1]) ** 2


def size(device):
    """What a replica must equal; the kind carries the oxide."""
    return (device.w, device.l, device.nf, device.direction, device.kind)


def _differ(device, replica):
    """Each field of size in which a replica differs, in words."""
    found = [f"{name} {mine} against {theirs}"
             for name, mine, theirs in zip(("W", "L", "nf", "gate"), size(device), size(replica))
             if mine != theirs]
    if device.kind != replica.kind:
        found.append(f"oxide {OXIDE[device.kind]} ({device.kind}) against {OXIDE[replica.kind]} "
                     f"({replica.kind})")
    return found


# ------------------------------------------------------------------------------
# References and mirror outputs
# ------------------------------------------------------------------------------
def references(graph):
    """Diode-connected devices with their gate and source nets."""
    found = {}
    for device in net_graph.devices(graph):
        connected = net_graph.diode(graph, device)
        if connected:
            found[device.name] = (device, connected[0], connected[1])
    return found


def mirror_outputs(graph, refs):
    """Each mirror output with the references it copies, of either oxide."""
    outputs = {}
    for reference, gate, source in refs.values():
        for device in net_graph.on_net(graph, gate, (net_graph.GATE,)):
            if device.name in refs or POLARITY[device.kind] != POLARITY[reference.kind]:
                continue
            if source in net_graph.sd_nets(graph, device):
                outputs.setdefault(device.name, (device, []))[1].append(reference)
    return outputs


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------
def check(extraction, graph, rules):
    """R1 findings and the counts of references and mirror outputs."""
    limit    = rules.qa["d_replica"]
    refs     = references(graph)
    outputs  = mirror_outputs(graph, refs)
    findings = []
    for device in extraction.devices:
        if device.name not in outputs:
            continue
        candidates = outputs[device.name][1]
        equal      = [r for r in candidates if size(r) == size(device)]
        if any(distance2(device, r) <= limit * limit for r in equal):
            continue
        pool    = equal or candidates
        nearest = min(pool, key=lambda r: (distance2(device, r), r.name))
        d       = float(distance2(device, nearest)) ** 0.5
        if equal:
            why = (f"nearest replica {nearest.name} of equal {EQUAL} is {d:.1f} nm away, "
                   f"over d_replica {limit} nm")
        else:
            why = (f"no replica of equal {EQUAL}; nearest replica {nearest.name} at {d:.1f} nm differs in "
                   f"{', '.join(_differ(device, nearest))}")
        gate = extraction.net_name(device.gate)
        findings.append(Finding(RULE, f"mirror output {describe(device)} on gate net {gate}: {why}",
                                device.boxes + nearest.boxes, (device.centre, nearest.centre)))
    counts = {"references": len(refs), "mirror_outputs": len(outputs)}
    return findings, counts
