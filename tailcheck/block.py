# ==============================================================================
# block.py : GDS merge, DEF checks and pair figures of the block
# ==============================================================================
import argparse
import os
import re
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from tailcheck import ROOT, read_text
from tailcheck import catalog as catalog_module
from tailcheck.catalog import CatalogError
from tailcheck.qa import QaError
from tailcheck.qa import block as qa_block
from tailcheck.qa import run as qa_run

DESIGN    = "cml_block"
NETLIST   = ROOT / "block" / f"{DESIGN}.v"
OUT       = ROOT / "build" / "block"           # a folder a design
SCRIPT    = ROOT / "block" / "place_route.tcl"
LEFS      = ROOT / "lef"
LAYOUTS   = ROOT / "build" / "gds"
KIT       = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
PLATFORM  = "platforms/ihp-sg13g2"
MERGE     = "util/def2stream.py"
TIMEOUT   = 600                 # hang guard only
ROUTE_LOG = "place_route.log"
ROUTE_END = 3600                # hang guard of place and route only

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
EXTRACTION        = ROOT / "block" / "parasitics.tcl"
EXTRACTION_LOG    = "parasitics.log"
EXTRACTION_ERRORS = ("parasitics: error", "Error:", "[ERROR", "Signal")     # log lines of a failed run
CAPACITANCE_UNITS = {"FF": 1.0, "PF": 1000.0}                              # SPEF unit in fF
CAP_SUM_TOLERANCE = 1e-3                                                   # SPEF values carry six digits
SPEF_KEYWORD      = re.compile(r"\*[A-Z][A-Z_]+")
SPEF_ESCAPE       = re.compile(r"\\(.)")
NUMBER            = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
# the platform's config.mk names rcx_patterns.rules, a link to this file
RCX_RULES         = f"{PLATFORM}/IHP_rcx_patterns.rules"

# ------------------------------------------------------------------------------
# Rules of the block
# ------------------------------------------------------------------------------
FILLER     = re.compile(r"^sg13g2_fill_\d+$")
KIT_CELL   = re.compile(r"^sg13g2_")
ENDCAP     = "cml_tap"
ENDCAP_TAG = re.compile(r"^ENDCAP_\w+$")    # tapcell -endcap_prefix ENDCAP_
DEF_ORIENTS = {"N": "R0", "S": "R180", "FN": "MY", "FS": "MX", "W": "R90", "E": "R270", "FW": "MX90",
               "FE": "MY90"}
STRAP      = "TopMetal1"
RAIL       = "Metal1"
STACK      = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
CUT_LAYERS = ("Cont", *STACK, "TopVia2")
MIN_CUTS   = 3
MAX_PITCH  = 14000              # nm between straps of one net
MAX_END    = 7000               # nm from a row end to the nearest strap centre


class BlockError(Exception):
    """A block file that is missing, cut off or not understood."""


# ------------------------------------------------------------------------------
# DEF
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Via:
    name:  str
    cut:   str                  # cut layer
    cuts:  int


@dataclass(frozen=True)
class Wire:
    net:    str
    layer:  str
    width:  int
    shape:  str                 # SHAPE of the path, "" when none
    points: tuple               # (x, y) in DEF units
    via:    str                 # via at the last point, "" when none


@dataclass
class Def:
    path:       Path
    design:     str
    units:      int
    die:        tuple                                   # (x0, y0, x1, y1)
    rows:       list = field(default_factory=list)      # (x0, x1, y)
    components: dict = field(default_factory=dict)      # instance: master
    orients:    dict = field(default_factory=dict)      # placed instance: DEF orientation
    vias:       dict = field(default_factory=dict)      # name: Via
    special:    list = field(default_factory=list)      # Wire
    lengths:    dict = field(default_factory=dict)      # signal wire length by layer, DEF units
    signal_vias: dict = field(default_factory=dict)     # signal via name: count
    routes:     dict = field(default_factory=dict)      # signal net: [(layer, start, end)], DEF units
    connections: dict = field(default_factory=dict)     # signal net: [(instance or PIN, pin)]


def _sections(text):
    """Body of each named DEF section."""
    found = {}
    for match in re.finditer(r"^\s*(\w+) \d+ ;(.*?)^\s*END \1\b", text, re.M | re.S):
        found[match.group(1)] = match.group(2)
    return found


def _statements(body):
    """Statements of a section, each as its tokens without the leading dash."""
    statements = []
    for entry in body.split(";"):
        tokens = entry.split()
        if not tokens:
            continue
        if tokens[0] != "-":
            raise BlockError(f"statement '{' '.join(tokens[:4])}' does not start with a dash")
        statements.append(tokens[1:])
    return statements


def _via(tokens, path):
    """One VIAS statement: a generated via array or one with fixed shapes."""
    name, rest = tokens[0], tokens[1:]
    text = " ".join(rest)
    for unread in ("PATTERN", "POLYGON"):
        if f"+ {unread}" in text:
            raise BlockError(f"{path}: via {name} has a {unread} statement, which is not read")
    layers = re.search(r"\+ LAYERS (\S+) (\S+) (\S+)", text)
    rowcol = re.search(r"\+ ROWCOL (\d+) (\d+)", text)
    if "+ VIARULE" in text:
        if not layers:
            raise BlockError(f"{path}: via {name} names no LAYERS")
        rows, columns = (int(rowcol.group(1)), int(rowcol.group(2))) if rowcol else (1, 1)
        return Via(name, layers.group(2), rows * columns)
    rects = re.findall(r"\+ RECT (\S+)", text)
    cuts  = [layer for layer in rects if layer in CUT_LAYERS]
    if not rects or len(set(cuts)) != 1:
        raise BlockError(f"{path}: via {name} has no single cut layer")
    return Via(name, cuts[0], len(cuts))


def _wires(net, tokens, path):
    """The paths of one special net's routing."""
    wires = []
    text  = " ".join(tokens)
    parts = [part for routing in re.finditer(r"\+ (?:ROUTED|FIXED|COVER) (.*?)(?=\+ (?!SHAPE|STYLE|MASK)\w|$)", text)
             for part in re.split(r"\bNEW\b", routing.group(1))]
    for part in parts:
        words = part.split()
        if len(words) < 2:
            raise BlockError(f"{path}: net {net} has a path without layer and width")
        layer, width, shape, points, via = words[0], words[1], "", [], ""
        if not width.isdigit():
            raise BlockError(f"{path}: net {net} has a path of width '{width}'")
        index = 2
        while index < len(words):
            word = words[index]
            if word == "+" and index + 2 < len(words) and words[index + 1] in ("SHAPE", "STYLE", "MASK"):
                if words[index + 1] == "SHAPE":
                    shape = words[index + 2]
                index += 3
            elif word == "(" and via:
                raise BlockError(f"{path}: net {net} continues a path after via {via}, which is not read")
            elif word == "(":
                close = words.index(")", index) if ")" in words[index:] else -1
                pair  = words[index + 1:index + 3] if close > index + 2 else []
                if len(pair) != 2 or not all(re.fullmatch(r"-?\d+|\*", value) for value in pair):
                    raise BlockError(f"{path}: net {net} has an unparsed point '{' '.join(words[index:index + 4])}'")
                last  = points[-1] if points else (None, None)
                point = tuple(last[axis] if value == "*" else int(value) for axis, value in enumerate(pair))
                if None in point:
                    raise BlockError(f"{path}: net {net} repeats a coordinate before the first point")
                points.append(point)
                index = close + 1
            elif re.fullmatch(r"[A-Za-z_][\w\[\]$./-]*", word) and points and not via:
                via = word
                index += 1
            else:
                raise BlockError(f"{path}: net {net} has an unparsed word '{word}' in its routing")
        if not points:
            raise BlockError(f"{path}: net {net} has a path with no point")
        wires.append(Wire(net, layer, int(width), shape, tuple(points), via))
    return wires


def _signal(net, tokens, block, path):
    """Wire length by layer, segments and vias of one signal net's routing."""
    text = " ".join(tokens)
    if net in block.routes:
        raise BlockError(f"{path}: net {net} is listed twice")
    block.routes[net] = []
    head = text.split("+", 1)[0]
    block.connections[net] = [tuple(pair) for pair in re.findall(r"\( (\S+) (\S+) \)", head)]
    if "+ ROUTED" not in text:
        return
    routing = re.search(r"\+ ROUTED (.*?)(?=\+ (?!MASK)[A-Z]+\b|$)", text).group(1)
    for part in re.split(r"\bNEW\b", routing):
        words = part.replace("(", " ( ").replace(")", " ) ").split()
        if not words:
            raise BlockError(f"{path}: net {net} has an empty path")
        layer, index, points = words[0], 1, []
        while index < len(words):
            word = words[index]
            if word == "(":
                close = words.index(")", index) if ")" in words[index:] else -1
                values = words[index + 1:close] if close > index else []
                if len(values) not in (2, 3) or not all(re.fullmatch(r"-?\d+|\*", v) for v in values[:2]):
                    raise BlockError(f"{path}: net {net} has an unparsed point '{' '.join(words[index:index + 4])}'")
                last = points[-1] if points else (None, None)
                point = tuple(last[axis] if value == "*" else int(value) for axis, value in enumerate(values[:2]))
                if None in point:
                    raise BlockError(f"{path}: net {net} repeats a coordinate before the first point")
                points.append(point)
                index = close + 1
            elif word == "RECT":
                break                                    # a patch, no length
            elif re.fullmatch(r"[A-Za-z_][\w\[\]$./-]*", word) and points:
                block.signal_vias[word] = block.signal_vias.get(word, 0) + 1
                index += 1
            else:
                raise BlockError(f"{path}: net {net} has an unparsed word '{word}' in its routing")
        segments = [(layer, a, b) for a, b in zip(points, points[1:]) if a != b]
        length   = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for _, a, b in segments)
        if length:
            block.lengths[layer] = block.lengths.get(layer, 0) + length
        block.routes[net] += segments


def read_def(path):
    """Rows, components, vias, special routing and signal routing of a DEF file."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"cannot read DEF {path} ({error.strerror})") from None
    design = re.search(r"^\s*DESIGN (\S+) ;", text, re.M)
    units  = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die    = re.search(r"^\s*DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not design or not units or not re.search(r"^\s*END DESIGN\b", text, re.M):
        raise BlockError(f"{path} is cut off or is not DEF")
    if not die:
        raise BlockError(f"{path} has no rectangular DIEAREA")
    block    = Def(path, design.group(1), int(units.group(1)), tuple(int(value) for value in die.groups()))
    sections = _sections(text)
    if "COMPONENTS" not in sections:
        raise BlockError(f"{path} has no COMPONENTS section")

    # rows
    for match in re.finditer(r"^\s*ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY (\d+) STEP (\d+) (\d+) ;",
                             text, re.M):
        x, y, count, step = int(match.group(3)), int(match.group(4)), int(match.group(6)), int(match.group(8))
        if match.group(7) != "1":
            raise BlockError(f"{path}: row {match.group(1)} is not one site tall")
        block.rows.append((x, x + count * step, y))

    # components
    for tokens in _statements(sections["COMPONENTS"]):
        if len(tokens) < 2:
            raise BlockError(f"{path}: component '{' '.join(tokens)}' names no master")
        if tokens[0] in block.components:
            raise BlockError(f"{path}: component {tokens[0]} is listed twice")
        block.components[tokens[0]] = tokens[1]
        for status in ("PLACED", "FIXED", "COVER"):
            if status in tokens:
                where = tokens[tokens.index(status) + 1:tokens.index(status) + 6]
                if len(where) != 5 or where[0] != "(" or where[3] != ")" or where[4] not in DEF_ORIENTS:
                    raise BlockError(f"{path}: component {tokens[0]} has an unparsed location '{' '.join(where)}'")
                block.orients[tokens[0]] = where[4]

    # vias and special routing
    for tokens in _statements(sections.get("VIAS", "")):
        via = _via(tokens, path)
        block.vias[via.name] = via
    for tokens in _statements(sections.get("SPECIALNETS", "")):
        block.special += _wires(tokens[0], tokens[1:], path)
    for tokens in _statements(sections.get("NETS", "")):
        _signal(tokens[0], tokens[1:], block, path)
    return block


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def read_instances(path, module=DESIGN):
    """Instances of the block's structural Verilog module with their pins' nets, read by the QA decks' parser."""
    text = read_text(path, BlockError, "netlist")
    try:
        found = qa_block.parse(text, path)
    except QaError as error:
        raise BlockError(str(error)) from None
    if found.module != module:
        raise BlockError(f"{path} has no module {module}")
    if not found.instances:
        raise BlockError(f"{path}: module {module} has no instance")
    return found.instances


def read_netlist(path, module=DESIGN):
    """Instances of the block's structural Verilog module, instance: master."""
    return {instance.name: instance.cell for instance in read_instances(path, module)}


def kit_masters():
    """Names of the macros of the kit's sg13g2_stdcell LEF."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BlockError("PDK_ROOT is not set")
    path = Path(pdk) / KIT / "lef" / "sg13g2_stdcell.lef"
    masters = set(re.findall(r"^MACRO (\S+)", read_text(path, BlockError, "kit LEF"), re.M))
    if not masters:
        raise BlockError(f"kit LEF {path} defines no MACRO")
    return masters


def validate(netlist=NETLIST, design=DESIGN, lefs=LEFS, catalog=None):
    """A netlist to place, judged before OpenROAD starts: its masters, bias table and bias nets."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockError(f"no netlist {path}")
    try:
        entries = catalog_module.load(catalog)
        found   = qa_block.load(path, None, entries, qa_run.load_table(qa_run.KIT_TABLE))
    except (QaError, CatalogError) as error:
        raise BlockError(str(error)) from None
    if found.module != design:
        raise BlockError(f"{path} holds module {found.module}, not the design {design}")
    if not found.instances:
        raise BlockError(f"{path}: module {design} has no instance")
    kit = None
    for instance in found.instances:
        if instance.cell in entries:
            if not (Path(lefs) / f"{instance.cell}.lef").is_file():
                raise BlockError(f"{path}:{instance.line}: instance {instance.name} is of {instance.cell}, which "
                                 f"has no LEF in {lefs}")
            continue
        kit = kit_masters() if kit is None else kit
        if instance.cell not in kit:
            raise BlockError(f"{path}:{instance.line}: instance {instance.name} is of {instance.cell}, which "
                             f"neither the library nor the kit's sg13g2_stdcell LEF defines")
    # Magic and netgen read names without case
    for kind, names in (("nets", {*found.ports, *(net for i in found.instances for net in i.pins.values() if net)}),
                        ("instances", {instance.name for instance in found.instances})):
        folded = {}
        for name in sorted(names):
            folded.setdefault(name.lower(), []).append(name)
        same = [" and ".join(group) for group in folded.values() if len(group) > 1]
        if same:
            raise BlockError(f"{path}: {kind} {'; '.join(same)} differ only in case, which the routed LVS "
                             f"reads as one name")
    judged = qa_block.check(found)
    if judged["findings"]:
        raise BlockError(f"{path}: the bias nets fail R2: "
                         f"{'; '.join(finding.message for finding in judged['findings'])}")
    return found


# ------------------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------------------
def route(netlist=NETLIST, design=DESIGN, out=None, rows=None, threads=1):
    """block/place_route.tcl on a judged netlist; returns the log's summary lines."""
    validate(netlist, design)
    out = Path(out) if out else OUT / design
    out.mkdir(parents=True, exist_ok=True)
    log = out / ROUTE_LOG
    env = dict(os.environ, BLOCK_NETLIST=str(Path(netlist).resolve()), BLOCK_DESIGN=design,
               BLOCK_OUT=str(out.resolve()), BLOCK_ROWS="" if rows is None else str(rows),
               BLOCK_THREADS=str(threads))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    try:
        with open(log, "w") as console:
            run = subprocess.run(command, stdout=console, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                 env=env, timeout=ROUTE_END)
    except FileNotFoundError:
        raise BlockError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"place and route did not end within {ROUTE_END} s (log {log})") from None
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("place_route:")]
    if run.returncode != 0:
        said = [line for line in lines if "error" in line] or lines[-3:]
        raise BlockError(f"place and route exit {run.returncode}: {'; '.join(said) or 'no output'} (log {log})")
    return lines


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def instance_faults(block, netlist):
    """Instances the netlist does not name, and kit cells other than fillers."""
    faults = []
    for name, master in sorted(block.components.items()):
        if FILLER.match(master):
            continue
        if KIT_CELL.match(master):
            faults.append(f"instance {name} is the kit cell {master}, and only fillers may be added")
        elif master == ENDCAP and ENDCAP_TAG.match(name):
            continue
        elif name not in netlist:
            faults.append(f"instance {name} ({master}) is not in the netlist")
        elif netlist[name] != master:
            faults.append(f"instance {name} is {master}, where the netlist has {netlist[name]}")
    for name, master in sorted(netlist.items()):
        if name not in block.components:
            faults.append(f"netlist instance {name} ({master}) is not in the block")
    return faults


@dataclass(frozen=True)
class Crossing:
    net:  str
    x:    int                   # strap centre
    y:    int                   # rail centre
    cuts: dict                  # cut layer: cuts


def _straps(block):
    return [wire for wire in block.special
            if wire.layer == STRAP and not wire.via and len(wire.points) == 2 and wire.points[0][0] == wire.points[1][0]]


def _rails(block):
    return [wire for wire in block.special
            if wire.layer == RAIL and not wire.via and wire.shape == "FOLLOWPIN" and len(wire.points) == 2
            and wire.points[0][1] == wire.points[1][1]]


def crossings(block):
    """Every crossing of a strap with a rail of its net, with the cuts of each via level there."""
    vias = []
    for wire in block.special:
        if wire.via:
            if wire.via not in block.vias:
                raise BlockError(f"{block.path}: via {wire.via} of net {wire.net} is not defined in the DEF")
            vias.append((wire.net, wire.points[-1], block.vias[wire.via]))
    found = []
    for strap in _straps(block):
        x = strap.points[0][0]
        y_low, y_high = sorted(point[1] for point in strap.points)
        for rail in (r for r in _rails(block) if r.net == strap.net):
            y = rail.points[0][1]
            x_low, x_high = sorted(point[0] for point in rail.points)
            if not (x_low <= x <= x_high and y_low <= y <= y_high):
                continue
            box  = (x - strap.width // 2, y - rail.width // 2, x + strap.width // 2, y + rail.width // 2)
            cuts = Counter()
            for net, (vx, vy), via in vias:
                if net == strap.net and box[0] <= vx <= box[2] and box[1] <= vy <= box[3]:
                    cuts[via.cut] += via.cuts
            found.append(Crossing(strap.net, x, y, {layer: cuts[layer] for layer in STACK}))
    return found


def cut_faults(block, minimum=MIN_CUTS):
    """Via levels with too few cuts at a strap crossing, least count first."""
    found = crossings(block)
    if not found:
        return [f"{block.path}: no {STRAP} strap crosses a {RAIL} rail of its net"]
    faults = []
    for crossing in sorted(found, key=lambda c: (min(c.cuts.values()), c.net, c.x, c.y)):
        for layer, cuts in crossing.cuts.items():
            if cuts < minimum:
                faults.append(f"{crossing.net} strap at x = {crossing.x / block.units:.3f} um, rail at "
                              f"y = {crossing.y / block.units:.3f} um: {cuts} {layer} cuts, fewer than {minimum}")
    return faults


def strap_faults(block, max_pitch=MAX_PITCH, max_end=MAX_END):
    """Straps of each supply net too far apart or too far from a row end."""
    scale  = block.units / 1000
    faults = []
    if not block.rows:
        return [f"{block.path} has no rows"]
    nets = sorted({rail.net for rail in _rails(block)})
    if not nets:
        return [f"{block.path} has no {RAIL} rails"]
    left, right = min(row[0] for row in block.rows), max(row[1] for row in block.rows)
    for net in nets:
        centres = sorted({strap.points[0][0] for strap in _straps(block) if strap.net == net})
        if not centres:
            faults.append(f"net {net} has no {STRAP} strap")
            continue
        ends = {"left": centres[0] - left, "right": right - centres[-1]}
        for side, distance in ends.items():
            if distance > max_end * scale:
                faults.append(f"net {net}: the {side} row end is {distance / block.units:.3f} um from a strap, "
                              f"more than {max_end / 1000:g} um")
        gaps = [later - earlier for earlier, later in zip(centres, centres[1:])]
        if gaps and max(gaps) > max_pitch * scale:
            faults.append(f"net {net}: straps {max(gaps) / block.units:.3f} um apart, more than {max_pitch / 1000:g} um")
    return faults


def files_faults(out=OUT / DESIGN, design=DESIGN):
    """The block's ODB and DEF, each present and not empty."""
    faults = []
    for suffix in ("odb", "def"):
        path = Path(out) / f"{design}.{suffix}"
        if not path.is_file():
            faults.append(f"no {suffix.upper()} {path}: run make block")
        elif path.stat().st_size == 0:
            faults.append(f"{suffix.upper()} {path} is empty")
    return faults


# ------------------------------------------------------------------------------
# GDS merge
# ------------------------------------------------------------------------------
def _kit_paths():
    pdk, flow = os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME")
    if not pdk:
        raise BlockError("PDK_ROOT is not set")
    if not flow:
        raise BlockError("FLOW_HOME is not set")
    paths = {"tech_lef": Path(pdk) / KIT / "lef" / "sg13g2_tech.lef",
             "cell_lef": Path(pdk) / KIT / "lef" / "sg13g2_stdcell.lef",
             "cell_gds": Path(pdk) / KIT / "gds" / "sg13g2_stdcell.gds",
             "lyt":      Path(flow) / PLATFORM / "sg13g2.lyt",
             "map":      Path(flow) / PLATFORM / "sg13g2.map",
             "merge":    Path(flow) / MERGE}
    for name, path in paths.items():
        if not path.is_file():
            raise BlockError(f"no {name.replace('_', ' ')} {path}")
    return paths


def technology_text(text, source, lefs, layer_map):
    """A KLayout technology with the LEF files and layer map named in full."""
    if text.count("<lef-files>") != 1 or not re.search(r"<map-file>.*?</map-file>|<map-file/>", text):
        raise BlockError(f"{source} has no single <lef-files> element or no <map-file>")
    text = re.sub(r"<lef-files>.*?</lef-files>", "".join(f"<lef-files>{lef}</lef-files>" for lef in lefs), text)
    return re.sub(r"<map-file>.*?</map-file>|<map-file/>", f"<map-file>{layer_map}</map-file>", text)


def merge(out=OUT / DESIGN, design=DESIGN, lefs=LEFS, layouts=LAYOUTS):
    """The block's GDS from its DEF, the cells' GDS and the kit's fillers; returns the log lines."""
    out, kit = Path(out), _kit_paths()
    block_def = out / f"{design}.def"
    if not block_def.is_file():
        raise BlockError(f"no DEF {block_def}: run block/place_route.tcl first")
    own_lefs = sorted(Path(lefs).glob("*.lef"))
    own_gds  = sorted(Path(layouts).glob("*.gds"))
    if not own_lefs or not own_gds:
        raise BlockError(f"no LEF in {lefs} or no GDS in {layouts}")

    lyt = out / "klayout.lyt"
    lefs = [kit["tech_lef"], kit["cell_lef"], *(path.resolve() for path in own_lefs)]
    lyt.write_text(technology_text(kit["lyt"].read_text(), kit["lyt"], lefs, kit["map"]))
    final, partial = out / f"{design}.gds", out / f"{design}.partial.gds"
    final.unlink(missing_ok=True)
    partial.unlink(missing_ok=True)
    layouts = " ".join(str(path.resolve()) for path in [*own_gds, kit["cell_gds"]])
    command = ["klayout", "-zz", "-rd", f"design_name={design}", "-rd", f"in_def={block_def.resolve()}",
               "-rd", f"in_files={layouts}", "-rd", "seal_file=", "-rd", f"out_file={partial.resolve()}",
               "-rd", f"tech_file={lyt.resolve()}", "-rd", f"layer_map={kit['map']}", "-r", str(kit["merge"])]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BlockError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"def2stream.py did not end within {TIMEOUT} s") from None
    lines  = (run.stdout + run.stderr).splitlines()
    errors = [line for line in lines if "ERROR" in line]
    if run.returncode != 0 or errors or not partial.is_file():
        partial.unlink(missing_ok=True)
        raise BlockError(f"def2stream.py exit {run.returncode}: {'; '.join(errors[:4]) or 'no GDS written'}")
    partial.rename(final)
    return lines


# ------------------------------------------------------------------------------
# Differential pairs
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Pair:
    nets: tuple                 # (first, second), as a driver's pins order them, else as first seen
    seen: tuple                 # instance.PIN/PIN of every pin pair on the two nets


def find_pairs(instances, catalog):
    """The net pairs on the catalogued pin pairs of the instances, each once, in netlist order."""
    found = {}                  # set of the two nets: [nets, named by a driver, seen]
    for instance in instances:
        if instance.cell not in catalog:
            if KIT_CELL.match(instance.cell):
                continue
            raise BlockError(f"instance {instance.name} is of {instance.cell}, which the catalogue does not list, "
                             f"so its pairs are unknown")
        entry = catalog.entry(instance.cell)
        for pins in entry.pairs:
            where = f"{instance.name}.{pins[0]}/{pins[1]}"
            nets  = tuple(instance.pins.get(pin) for pin in pins)
            if None in nets:
                raise BlockError(f"pin pair {where} has an open pin, so it has no net pair")
            if any("'" in net for net in nets):
                raise BlockError(f"pin pair {where} is tied to a constant ({nets[0]}, {nets[1]})")
            if nets[0] == nets[1]:
                raise BlockError(f"pin pair {where} joins both pins to net {nets[0]}")
            driver = all(pin in entry.outputs for pin in pins)
            record = found.setdefault(frozenset(nets), [nets, driver, []])
            if driver and not record[1]:
                record[0], record[1] = nets, True
            record[2].append(where)
    if not found:
        raise BlockError("the netlist has no catalogued pin pair")
    return [Pair(nets, tuple(seen)) for nets, _, seen in found.values()]


def net_lengths(block, net):
    """Routed wire length of one signal net by layer, in um."""
    if net not in block.routes:
        raise BlockError(f"{block.path}: net {net} is not in the NETS section")
    lengths = {}
    for layer, start, end in block.routes[net]:
        lengths[layer] = lengths.get(layer, 0) + abs(end[0] - start[0]) + abs(end[1] - start[1])
    if not lengths:
        raise BlockError(f"{block.path}: net {net} has no routed wire")
    return {layer: length / block.units for layer, length in lengths.items()}


# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
def rules_file():
    """The platform's OpenRCX rules, which its flow names RCX_RULES."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BlockError("FLOW_HOME is not set, so the OpenRCX rules are not found")
    path = Path(flow) / RCX_RULES
    if not path.is_file():
        raise BlockError(f"no OpenRCX rules {path}")
    return path


def extract(odb, spef):
    """OpenRCX on the routed ODB, one thread, writing the SPEF and its log beside it; returns the seconds taken."""
    odb, spef = Path(odb), Path(spef)
    if not odb.is_file():
        raise BlockError(f"no ODB {odb}: run make block")
    spef.unlink(missing_ok=True)
    log     = spef.parent / EXTRACTION_LOG
    env     = dict(os.environ, PARASITICS_ODB=str(odb.resolve()), PARASITICS_SPEF=str(spef.resolve()),
                   RCX_RULES=str(rules_file()))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(EXTRACTION)]
    start   = time.monotonic()
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL,
                             env=env)
    except FileNotFoundError:
        raise BlockError("openroad is not on PATH, so OpenRCX cannot run") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"OpenRCX did not end within {TIMEOUT} s") from None
    seconds = time.monotonic() - start
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not spef.is_file():
        said   = [line for line in (run.stdout + run.stderr).splitlines() if line.startswith(EXTRACTION_ERRORS)]
        status = f"exit {run.returncode}" if run.returncode >= 0 else f"signal {-run.returncode}"
        raise BlockError(f"OpenRCX {status}: {'; '.join(said[:4]) or 'no SPEF written'} (log {log})")
    return seconds


def _spef_name(word, names, where):
    """A SPEF net name, through the name map when it is an index, with its escapes removed."""
    if word.startswith("*"):
        if word not in names:
            raise BlockError(f"{where}: {word} is not in the *NAME_MAP")
        return names[word]
    return SPEF_ESCAPE.sub(r"\1", word)


def read_spef(path):
    """Total capacitance of every net of a SPEF file in fF, each the sum of its *CAP lines."""
    text = read_text(path, BlockError, "SPEF")
    names, totals, unit, net, section = {}, {}, None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"SPEF {path}:{number}"
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0] if SPEF_KEYWORD.fullmatch(words[0]) else None
        section = keyword or section
        if keyword == "*C_UNIT":
            if len(words) != 3 or not NUMBER.fullmatch(words[1]) or words[2].upper() not in CAPACITANCE_UNITS:
                raise BlockError(f"{where}: unparsed unit line '{line.strip()}'")
            unit = float(words[1]) * CAPACITANCE_UNITS[words[2].upper()]
        elif keyword == "*D_NET":
            if net is not None:
                raise BlockError(f"{where}: *D_NET before the *END of net {net[0]}")
            if unit is None:
                raise BlockError(f"{where}: *D_NET before the *C_UNIT line")
            if len(words) != 3 or not NUMBER.fullmatch(words[2]):
                raise BlockError(f"{where}: unparsed net line '{line.strip()}'")
            name = _spef_name(words[1], names, where)
            if name in totals:
                raise BlockError(f"{where}: net {name} is listed twice")
            net = [name, float(words[2]) * unit, 0.0]
        elif keyword == "*CAP" and net is None:
            raise BlockError(f"{where}: *CAP outside a *D_NET")
        elif keyword == "*END":
            if net is None:
                raise BlockError(f"{where}: *END outside a *D_NET")
            name, total, summed = net
            if abs(total - summed) > CAP_SUM_TOLERANCE * max(total, summed):
                raise BlockError(f"{where}: net {name} totals {total:.6g} fF, but its *CAP lines sum to "
                                 f"{summed:.6g} fF")
            totals[name], net = total, None
        elif keyword is None and section == "*NAME_MAP":
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                raise BlockError(f"{where}: unparsed name map line '{line.strip()}'")
            names[words[0]] = SPEF_ESCAPE.sub(r"\1", words[1])
        elif keyword is None and section == "*CAP":
            if len(words) not in (3, 4) or not words[0].isdigit() or not NUMBER.fullmatch(words[-1]):
                raise BlockError(f"{where}: unparsed capacitance line '{line.strip()}'")
            net[2] += float(words[-1]) * unit
    if net is not None:
        raise BlockError(f"SPEF {path} ends inside net {net[0]}, so it is cut off")
    if not totals:
        raise BlockError(f"SPEF {path} has no *D_NET")
    return totals


# ------------------------------------------------------------------------------
# Pair figures
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class NetFigures:
    name:        str
    lengths:     dict           # layer: routed length, um
    capacitance: float          # fF, OpenRCX total with coupling

    @property
    def length(self):
        return sum(self.lengths.values())


@dataclass(frozen=True)
class PairFigures:
    pair:   Pair
    first:  NetFigures
    second: NetFigures

    @property
    def length_difference(self):
        return difference(self.first.length, self.second.length)

    @property
    def capacitance_difference(self):
        return difference(self.first.capacitance, self.second.capacitance)


def difference(a, b):
    """|a - b| over the greater of the two, in %."""
    return abs(a - b) / max(a, b) * 100


def net_figures(block, capacitances, net):
    """Lengths and capacitance of one net, each found and above zero."""
    lengths = net_lengths(block, net)
    if net not in capacitances:
        raise BlockError(f"net {net} has no *D_NET in the SPEF")
    if capacitances[net] <= 0:
        raise BlockError(f"net {net} has a total capacitance of {capacitances[net]:g} fF in the SPEF")
    return NetFigures(net, lengths, capacitances[net])


def pair_figures(block, capacitances, pairs):
    """Figures of the two nets of every pair."""
    return [PairFigures(pair, *(net_figures(block, capacitances, net) for net in pair.nets)) for pair in pairs]


def pair_lines(figures):
    """One line a pair, then the worst pairs."""
    lines = []
    for found in figures:
        a, b   = found.first, found.second
        layers = ", ".join(f"{layer} {a.lengths.get(layer, 0):.3f} / {b.lengths.get(layer, 0):.3f}"
                           for layer in sorted(set(a.lengths) | set(b.lengths)))
        lines.append(f"block: pair {a.name} / {b.name}: length {a.length:.3f} / {b.length:.3f} um "
                     f"({found.length_difference:.1f} %), capacitance {a.capacitance:.3f} / "
                     f"{b.capacitance:.3f} fF ({found.capacitance_difference:.1f} %); {layers} um; "
                     f"at {', '.join(found.pair.seen)}")
    by_length      = max(figures, key=lambda found: found.length_difference)
    by_capacitance = max(figures, key=lambda found: found.capacitance_difference)
    lines.append(f"block: worst pair by length {' / '.join(by_length.pair.nets)} "
                 f"{by_length.length_difference:.1f} %, by capacitance {' / '.join(by_capacitance.pair.nets)} "
                 f"{by_capacitance.capacitance_difference:.1f} %")
    return lines


def pairs(out=OUT / DESIGN, design=DESIGN, netlist=NETLIST, catalog=None):
    """Figures of every differential pair of the routed block, and the seconds OpenRCX took."""
    out    = Path(out)
    faults = files_faults(out, design)
    if faults:
        raise BlockError("; ".join(faults))
    block = read_def(out / f"{design}.def")
    if block.design != design:
        raise BlockError(f"{block.path} holds design {block.design}, not {design}")
    try:
        entries = catalog_module.load(catalog)
    except catalog_module.CatalogError as error:
        raise BlockError(str(error)) from None
    found   = find_pairs(read_instances(netlist, design), entries)
    spef    = out / f"{design}.spef"
    seconds = extract(out / f"{design}.odb", spef)
    return pair_figures(block, read_spef(spef), found), seconds


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def summary(block):
    """Lines of figures: die, instances, signal wiring, cuts per level at the straps."""
    x0, y0, x1, y1 = (value / block.units for value in block.die)
    lines  = [f"block: {block.design} die {x1 - x0:.3f} x {y1 - y0:.3f} um, {len(block.rows)} rows"]
    counts = Counter(block.components.values())
    lines += [f"block: instances {master} {count}" for master, count in sorted(counts.items())]
    for layer, length in sorted(block.lengths.items()):
        lines.append(f"block: signal wire {layer} {length / block.units:.2f} um")
    for name, count in sorted(block.signal_vias.items()):
        lines.append(f"block: signal via {name} {count}")
    found  = crossings(block)
    for layer in STACK:
        cuts = sorted({crossing.cuts[layer] for crossing in found})
        lines.append(f"block: {layer} cuts at {len(found)} crossings: {' '.join(map(str, cuts)) or 'none'}")
    return lines


def check(out=OUT / DESIGN, design=DESIGN, netlist=NETLIST):
    """Faults of the block's files, instances, straps and via stacks."""
    faults = files_faults(out, design)
    if faults:
        return faults, []
    block = read_def(Path(out) / f"{design}.def")
    if block.design != design:
        return [f"{block.path} holds design {block.design}, not {design}"], []
    faults = instance_faults(block, read_netlist(netlist, design)) + strap_faults(block) + cut_faults(block)
    return faults, summary(block)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tailcheck.block",
                                     description="place and route, GDS merge, checks and pairs of a block")
    parser.add_argument("step", choices=["validate", "route", "merge", "check", "pairs"])
    parser.add_argument("--netlist", default=str(NETLIST), help="structural Verilog of the library's cells")
    parser.add_argument("--design", default=None, help="module and run name (default: the netlist's file name)")
    parser.add_argument("--rows", type=int, default=None, help="rows of the core (default: a square core)")
    parser.add_argument("--threads", type=int, default=len(os.sched_getaffinity(0)),
                        help="router threads (default: one a core)")
    parser.add_argument("--out", default=None, help="folder of the block's ODB, DEF and GDS (default build/block/DESIGN)")
    args    = parser.parse_args(argv)
    design  = args.design or Path(args.netlist).stem
    out     = Path(args.out) if args.out else OUT / design
    netlist = Path(args.netlist)
    try:
        if args.step == "validate":
            found = validate(netlist, design)
            print(f"block: {netlist} holds {len(found.instances)} instances of the library and the kit")
            return 0
        if args.step == "route":
            for line in route(netlist, design, out, args.rows, args.threads):
                print(line)
            return 0
        if args.step == "merge":
            merge(out, design)
            print(f"block: merged {out / (design + '.gds')}")
            return 0
        if args.step == "pairs":
            figures, seconds = pairs(out, design, netlist)
            print(f"block: OpenRCX wrote {out / (design + '.spef')} in {seconds:.1f} s")
            for line in pair_lines(figures):
                print(line)
            return 0
        faults, lines = check(out, design, netlist)
    except BlockError as error:
        print(f"block: error: {error}")
        return 1
    for line in lines:
        print(line)
    for fault in faults:
        print(f"block: fault: {fault}")
    print("block: clean" if not faults else f"block: {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
