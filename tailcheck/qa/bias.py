# ==============================================================================
# bias.py : rule R2, bias inputs on diode drains and own tracks
# ==============================================================================
from fractions import Fraction

import klayout.db as kdb

from tailcheck.catalog import SUPPLIES
from tailcheck.qa import Finding
from tailcheck.qa import graph as net_graph
from tailcheck.qa.extract import nm

RULE  = "R2"
TEXT  = "Metal3_txt"
SPOT  = 50                              # half size of a label marker, nm


# ------------------------------------------------------------------------------
# Checks of one pin
# ------------------------------------------------------------------------------
def _net(extraction, graph, name, net):
    findings = []
    for supply in SUPPLIES:
        if supply in extraction.nets[net].labels:
            findings.append(f"bias input {name} is on supply {supply}")
    diodes = [device for device in net_graph.on_net(graph, net, (net_graph.GATE,))
              if (net_graph.diode(graph, device) or (None,))[0] == net]
    if not diodes:
        gates  = sorted(d.name for d in net_graph.on_net(graph, net, (net_graph.GATE,)))
        drains = sorted(d.name for d in net_graph.on_net(graph, net, net_graph.SD))
        findings.append(f"bias input {name} is the drain of no diode-connected device (gates on it: "
                        f"{', '.join(gates) or 'none'}; S/D on it: {', '.join(drains) or 'none'})")
    return findings


def _track(extraction, rules, name, box):
    findings = []
    tracks = rules.template["bias_tracks"]
    side   = rules.template["bias_pin_side"]
    if box.bottom + box.top not in [2 * track for track in tracks]:
        centre = Fraction(box.bottom + box.top, 2)
        findings.append(f"bias input {name} pin centre y {nm(centre)} nm is off the bias tracks "
                        f"{', '.join(str(t) for t in tracks)} nm")
    frame = extraction.boundary
    if frame is None:
        findings.append(f"bias input {name}: the cell has no prBoundary, so its pin cannot be held "
                        f"{side} nm from the sides")
        return findings
    for label, gap in (("left", box.left - frame.left), ("right", frame.right - box.right)):
        if gap < side:
            findings.append(f"bias input {name} pin is {gap} nm from the {label} side, under "
                            f"bias_pin_side {side} nm")
    return findings


def _band(extraction, name, net, box):
    """Metal3 of other nets on the pin's y range."""
    left  = min(extraction.bbox.left, box.left)
    right = max(extraction.bbox.right, box.right)
    band  = kdb.Region(kdb.Box(left, box.bottom, right, box.top))
    found = []
    for other, metal in sorted(extraction.metal3.items()):
        if other == net:
            continue
        overlap = metal & band
        if not overlap.is_empty():
            found.append((f"net {extraction.net_name(other)} has Metal3 on the track of bias input {name} "
                          f"(y {box.bottom} to {box.top} nm)", tuple(p.bbox() for p in overlap.each())))
    return found


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------
def check(extraction, graph, rules, bias_inputs):
    """R2 findings and the counts of bias inputs and their pins."""
    findings, pins = [], 0
    for name in bias_inputs:
        labels = [label for label in extraction.labels if label.layer == TEXT and label.text == name]
        if not labels:
            findings.append(Finding(RULE, f"bias input {name} has no Metal3 pin label"))
            continue
        for label in labels:
            point = kdb.Point(label.x, label.y)
            spot  = (kdb.Box(label.x - SPOT, label.y - SPOT, label.x + SPOT, label.y + SPOT),)
            pin   = next((p for p in extraction.pins if p.inside(point)), None)
            if pin is None:
                findings.append(Finding(RULE, f"bias input {name} label at ({label.x}, {label.y}) nm lies on "
                                              f"no Metal3 pin shape", spot))
            if label.net is None:
                findings.append(Finding(RULE, f"bias input {name} label at ({label.x}, {label.y}) nm lies on "
                                              f"no Metal3 shape", spot))
            else:
                for message in _net(extraction, graph, name, label.net):
                    findings.append(Finding(RULE, message, spot))
            if pin is None:
                continue
            pins += 1
            box = pin.bbox()
            for message in _track(extraction, rules, name, box):
                findings.append(Finding(RULE, message, (box,)))
            if label.net is not None:
                for message, boxes in _band(extraction, name, label.net, box):
                    findings.append(Finding(RULE, message, boxes))
    counts = {"bias_inputs": len(bias_inputs), "bias_pins": pins}
    return findings, counts
