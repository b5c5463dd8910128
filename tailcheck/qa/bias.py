# ==============================================================================
# bias.py : rule R2, bias pins on diodes, mirrors and tracks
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
    """Metal3 of other nets that overlaps or touches the pin's y range."""
    left  = min(extraction.bbox.left, box.left)
    right = max(extraction.bbox.right, box.right)
    band  = kdb.Region(kdb.Box(left, box.bottom, right, box.top))
    found = []
    for other, metal in sorted(extraction.metal3.items()):
        if other == net:
            continue
        near = metal.interacting(band)
        if near.is_empty():
            continue
        how = "on" if not (metal & band).is_empty() else "touching"
        found.append((f"net {extraction.net_name(other)} has Metal3 {how} the track of bias input {name} "
                      f"(y {box.bottom} to {box.top} nm)", tuple(p.bbox() for p in near.each())))
    return found


def _output(extraction, graph, name, net, outputs):
    """A bias output must be the drain of a mirror output and reach no gate."""
    findings = []
    for supply in SUPPLIES:
        if supply in extraction.nets[net].labels:
            findings.append(f"bias output {name} is on supply {supply}")
    drains = [d for d in net_graph.on_net(graph, net, net_graph.SD) if d.name in outputs]
    if not drains:
        sd = sorted(d.name for d in net_graph.on_net(graph, net, net_graph.SD))
        findings.append(f"bias output {name} is the drain of no mirror output (S/D on it: "
                        f"{', '.join(sd) or 'none'})")
    gates = sorted(d.name for d in net_graph.on_net(graph, net, (net_graph.GATE,)))
    if gates:
        findings.append(f"bias output {name} reaches the gate of {', '.join(gates)}")
    return findings


# ------------------------------------------------------------------------------
# Pins of a port
# ------------------------------------------------------------------------------
def _labels(extraction, name):
    """Metal3 labels of a port, each with its pin shape or None."""
    found = []
    for label in extraction.labels:
        if label.layer == TEXT and label.text == name:
            point = kdb.Point(label.x, label.y)
            spot  = (kdb.Box(label.x - SPOT, label.y - SPOT, label.x + SPOT, label.y + SPOT),)
            found.append((label, spot, next((p for p in extraction.pins if p.inside(point)), None)))
    return found


def _placed(extraction, kind, name):
    """Labels of one bias pin with the findings of their placement: label, spot, pin shape, findings."""
    labels = _labels(extraction, name)
    if not labels:
        yield None, None, None, [Finding(RULE, f"{kind} {name} has no Metal3 pin label")]
    for label, spot, pin in labels:
        findings = []
        where    = f"{kind} {name} label at ({label.x}, {label.y}) nm lies on"
        if pin is None:
            findings.append(Finding(RULE, f"{where} no Metal3 pin shape", spot))
        if label.net is None:
            findings.append(Finding(RULE, f"{where} no Metal3 shape", spot))
        yield label, spot, pin, findings


def _outputs(extraction, graph, current_outputs, outputs):
    findings, pins = [], 0
    for name in current_outputs:
        for label, spot, pin, found in _placed(extraction, "bias output", name):
            findings += found
            if label is None:
                continue
            pins += pin is not None
            if label.net is not None:
                for message in _output(extraction, graph, name, label.net, outputs):
                    findings.append(Finding(RULE, message, spot))
    return findings, pins


def _inputs(extraction, graph, rules, bias_inputs):
    findings, pins = [], 0
    for name in bias_inputs:
        for label, spot, pin, found in _placed(extraction, "bias input", name):
            findings += found
            if label is None:
                continue
            if label.net is not None:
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
    return findings, pins


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------
def check(extraction, graph, rules, bias_inputs, current_outputs=(), outputs=()):
    """R2 findings and the counts of bias pins; outputs names the cell's mirror outputs."""
    found_in, pins_in   = _inputs(extraction, graph, rules, bias_inputs)
    found_out, pins_out = _outputs(extraction, graph, current_outputs, outputs)
    counts = {"bias_inputs": len(bias_inputs), "bias_pins": pins_in, "bias_outputs": len(current_outputs),
              "bias_output_pins": pins_out}
    return found_in + found_out, counts
