# ==============================================================================
# landing.py : Via1 landings on the signal pins of LEF abstracts
# ==============================================================================
import argparse
import os
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from tailcheck import read_text

TECH_LEF    = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
NEEDED      = 2                 # landings a signal pin keeps
PAIR_SPAN   = 1440              # nm between the centres of a pair's pins, three Metal2 pitches
LOWER       = "Metal1"          # signal pin layer, tracks along the rows
CUT         = "Via1"
UPPER       = "Metal2"          # tracks across the rows
BIAS_LAYER  = "Metal3"          # bias pins and current outputs
SUPPLY_USES = ("POWER", "GROUND")


class LandingError(Exception):
    """A LEF that cannot be checked."""


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# rectangles are (left, bottom, right, top) in nm
def _shift(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def _gaps(a, b):
    return max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3])


def _inside(rect, box):
    return box[0] <= rect[0] and box[1] <= rect[1] and rect[2] <= box[2] and rect[3] <= box[3]


def covered(rect, rects):
    """True when rect lies inside the union of rects."""
    near = [r for r in rects if r[0] < rect[2] and rect[0] < r[2] and r[1] < rect[3] and rect[1] < r[3]]
    xs = sorted({rect[0], rect[2]} | {v for r in near for v in (r[0], r[2]) if rect[0] < v < rect[2]})
    ys = sorted({rect[1], rect[3]} | {v for r in near for v in (r[1], r[3]) if rect[1] < v < rect[3]})

    # each piece of the grid by its doubled centre
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            cx, cy = x0 + x1, y0 + y1
            if not any(2 * r[0] < cx < 2 * r[2] and 2 * r[1] < cy < 2 * r[3] for r in near):
                return False
    return True


def spaced(a, b, space):
    """True when rects a and b are at least space apart, corner to corner."""
    dx, dy = _gaps(a, b)
    return (dx > 0 or dy > 0) and dx * dx + dy * dy >= space * space


# ------------------------------------------------------------------------------
# Technology LEF
# ------------------------------------------------------------------------------
# Pads, spacings and the Metal2 pitch are read as the router reads them, not
# from the rule table.
@dataclass(frozen=True)
class Spacing:
    """A metal spacing table; a plain SPACING is one row and one column."""
    widths:  tuple              # nm, rows
    lengths: tuple              # nm, parallel run length columns
    table:   tuple              # nm, one tuple a row

    def between(self, a, b):
        """Spacing that rects a and b need, from the wider one and their run."""
        width = max(min(a[2] - a[0], a[3] - a[1]), min(b[2] - b[0], b[3] - b[1]))
        dx, dy = _gaps(a, b)
        if dx and not dy:
            run = min(a[3], b[3]) - max(a[1], b[1])
        elif dy and not dx:
            run = min(a[2], b[2]) - max(a[0], b[0])
        else:
            run = 0
        row    = max(i for i, w in enumerate(self.widths) if i == 0 or width > w)
        column = max(j for j, length in enumerate(self.lengths) if j == 0 or run > length)
        return self.table[row][column]

    def keeps(self, rect, others):
        return all(spaced(rect, other, self.between(rect, other)) for other in others)


@dataclass(frozen=True)
class Via:
    name:  str
    lower: tuple                # Metal1 pad about the cut centre
    cut:   tuple
    upper: tuple                # Metal2 pad


@dataclass(frozen=True)
class Tech:
    path:      Path
    grid:      int              # manufacturing grid, nm
    x_pitch:   int              # Metal2 tracks
    cut_space: int
    lower:     Spacing          # Metal1
    upper:     Spacing          # Metal2
    vias:      tuple            # single-cut DEFAULT Via1 definitions, smallest first

    @property
    def reach(self):
        """Farthest a via's pads and their spacing reach past the cut centre."""
        spacing = max(max(max(row) for row in rule.table) for rule in (self.lower, self.upper))
        extent  = max(abs(v) for via in self.vias for rect in (via.lower, via.upper, via.cut) for v in rect)
        return spacing + extent + self.cut_space


def _nm(token, where):
    try:
        value = Decimal(token) * 1000
    except InvalidOperation:
        raise LandingError(f"{where}: '{token}' is not a number") from None
    if not value.is_finite() or value != value.to_integral_value():
        raise LandingError(f"{where}: '{token}' is not a whole number of nm")
    return int(value)


def _block(text, keyword, name, path):
    found = re.search(rf"^\s*{keyword}\s+{re.escape(name)}\s*\n(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S | re.I)
    if not found:
        raise LandingError(f"technology LEF {path}: no {keyword} {name}")
    return found.group(1)


def _statement(block, keyword, where):
    found = re.findall(rf"^\s*{keyword}\s+([^;\n]*);", block, re.M)
    if len(found) != 1:
        raise LandingError(f"{where}: expected one {keyword} statement, found {len(found)}")
    return found[0].split()


def _spacing(block, where):
    table = re.search(r"^\s*SPACINGTABLE\s+PARALLELRUNLENGTH\s+([^;]*);", block, re.M)
    if table:
        lengths, *rows = table.group(1).split("WIDTH")
        lengths = tuple(_nm(w, where) for w in lengths.split())
        rows    = [tuple(_nm(w, where) for w in row.split()) for row in rows]
        if not lengths or not rows or any(len(row) != len(lengths) + 1 for row in rows):
            raise LandingError(f"{where}: spacing table rows do not match its run lengths")
        return Spacing(tuple(row[0] for row in rows), lengths, tuple(row[1:] for row in rows))
    plain = re.findall(r"^\s*SPACING\s+([0-9.]+)\s*;", block, re.M)
    if len(plain) != 1:
        raise LandingError(f"{where}: no SPACINGTABLE and no single SPACING")
    return Spacing((0,), (0,), ((_nm(plain[0], where),),))


def _rect(words, where):
    if len(words) != 4:
        raise LandingError(f"{where}: RECT needs four numbers")
    x0, y0, x1, y1 = (_nm(w, where) for w in words)
    rect = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    if rect[0] == rect[2] or rect[1] == rect[3]:
        raise LandingError(f"{where}: RECT {' '.join(words)} has no area")
    return rect


def _vias(text, path):
    vias = []
    for found in re.finditer(r"^\s*VIA\s+(\S+)\s+DEFAULT\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S | re.I):
        name, body = found.group(1), found.group(2)
        where  = f"technology LEF {path}: VIA {name}"
        layers, layer = {}, None
        for words in (statement.split() for statement in body.split(";")):
            if words[:1] == ["LAYER"] and len(words) == 2:
                layer = layers.setdefault(words[1], [])
            elif words[:1] == ["RECT"] and layer is not None:
                layer.append(_rect(words[1:], where))
        if set(layers) != {LOWER, CUT, UPPER} or any(len(r) != 1 for r in layers.values()):
            continue
        vias.append(Via(name, layers[LOWER][0], layers[CUT][0], layers[UPPER][0]))
    if not vias:
        raise LandingError(f"technology LEF {path}: no single-cut DEFAULT {CUT} via")
    return tuple(sorted(vias, key=lambda v: (_area(v.lower), _area(v.upper), v.name)))


def _area(rect):
    return (rect[2] - rect[0]) * (rect[3] - rect[1])


def read_tech(path):
    """Tracks, spacings and Via1 definitions of a technology LEF."""
    path = Path(path)
    text = read_text(path, LandingError, "technology LEF")

    # grid
    grid = re.findall(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", text, re.M)
    if len(grid) != 1:
        raise LandingError(f"technology LEF {path}: expected one MANUFACTURINGGRID")
    grid = _nm(grid[0], f"technology LEF {path}: MANUFACTURINGGRID")
    if grid <= 0:
        raise LandingError(f"technology LEF {path}: MANUFACTURINGGRID must be positive")

    # routing layers
    where = f"technology LEF {path}: LAYER {LOWER}"
    lower = _spacing(_block(text, "LAYER", LOWER, path), where)
    where = f"technology LEF {path}: LAYER {UPPER}"
    block = _block(text, "LAYER", UPPER, path)
    if _statement(block, "DIRECTION", where) != ["VERTICAL"]:
        raise LandingError(f"{where}: expected DIRECTION VERTICAL")
    pitch = _statement(block, "PITCH", where)
    if len(pitch) != 1 or _nm(pitch[0], where) <= 0:
        raise LandingError(f"{where}: expected one positive PITCH value")
    upper = _spacing(block, where)

    # cut layer
    where = f"technology LEF {path}: LAYER {CUT}"
    plain = re.findall(r"^\s*SPACING\s+([0-9.]+)\s*;", _block(text, "LAYER", CUT, path), re.M)
    if len(plain) != 1:
        raise LandingError(f"{where}: expected one plain SPACING")

    return Tech(path=path, grid=grid, x_pitch=_nm(pitch[0], where), cut_space=_nm(plain[0], where),
                lower=lower, upper=upper, vias=_vias(text, path))


def kit_tech():
    """The kit's technology LEF, read in place under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LandingError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    return read_tech(Path(root) / TECH_LEF)


# ------------------------------------------------------------------------------
# Cell LEF
# ------------------------------------------------------------------------------
@dataclass
class Pin:
    name:   str
    use:    str
    shapes: dict                # layer -> rects


@dataclass
class Macro:
    name: str
    path: Path
    size: tuple | None          # nm
    site: str | None
    pins: dict
    obs:  dict                  # layer -> rects


TOKEN       = re.compile(r'\s*(?:("[^"\n]*"|;|[^\s;"#]+)|#[^\n]*)')
HEADER      = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID",
               "CLEARANCEMEASURE", "USEMINSPACING"}
SKIPPED     = {"UNITS", "PROPERTYDEFINITIONS"}
MACRO_PLAIN = {"CLASS", "FOREIGN", "SYMMETRY", "SOURCE", "EEQ", "LEQ", "POWER", "PROPERTY", "FIXEDMASK"}
PIN_PLAIN   = {"DIRECTION", "SHAPE", "TAPERRULE", "MUSTJOIN", "NETEXPR", "SUPPLYSENSITIVITY",
               "GROUNDSENSITIVITY", "PROPERTY"}


class _Tokens:
    def __init__(self, path, text):
        self.path  = path
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            position = 0
            while line[position:].strip():
                found = TOKEN.match(line, position)
                if not found:
                    raise LandingError(f"LEF {path} line {number}: unreadable text '{line[position:].strip()}'")
                if found.group(1):
                    self.items.append((found.group(1), number))
                position = found.end()
        self.index = 0

    def where(self):
        """The file and line of the last token read."""
        line = self.items[max(0, min(self.index, len(self.items)) - 1)][1] if self.items else 1
        return f"LEF {self.path} line {line}"

    def fail(self, message):
        return LandingError(f"{self.where()}: {message}")

    def more(self):
        return self.index < len(self.items)

    def next(self, what):
        if not self.more():
            raise self.fail(f"file ends inside {what}")
        token = self.items[self.index][0]
        self.index += 1
        return token

    def statement(self, what):
        """The words up to the next semicolon."""
        words = []
        while (token := self.next(what)) != ";":
            words.append(token)
        return words

    def end(self, name, what):
        found = self.next(what)
        if found != name:
            raise self.fail(f"END {found} closes {what}")


def _geometry(tokens, shapes, where, port):
    """RECT shapes of a PORT or OBS block up to its END."""
    layer = None
    while True:
        word = tokens.next(where)
        if word == "END":
            return
        if word == "LAYER":
            words = tokens.statement(where)
            if len(words) != 1:
                raise tokens.fail(f"{where}: LAYER with options {' '.join(words[1:])} is not supported")
            layer = words[0]
        elif word == "RECT":
            words = tokens.statement(where)
            if layer is None:
                raise tokens.fail(f"{where}: RECT before any LAYER")
            shapes.setdefault(layer, []).append(_rect(words, f"{tokens.where()}: {where}"))
        elif word == "CLASS" and port:
            tokens.statement(where)
        elif word in ("POLYGON", "PATH", "VIA", "WIDTH"):
            raise tokens.fail(f"{where}: {word} shapes are not supported, only RECT")
        else:
            raise tokens.fail(f"{where}: unexpected '{word}'")


def _pin(tokens, macro, name):
    where = f"PIN {name} of {macro.name}"
    pin   = Pin(name, "SIGNAL", {})
    while True:
        word = tokens.next(where)
        if word == "END":
            tokens.end(name, where)
            return pin
        if word == "USE":
            words = tokens.statement(where)
            if len(words) != 1:
                raise tokens.fail(f"{where}: USE needs one value")
            pin.use = words[0].upper()
        elif word == "PORT":
            _geometry(tokens, pin.shapes, where, True)
        elif word in PIN_PLAIN or word.startswith("ANTENNA"):
            tokens.statement(where)
        else:
            raise tokens.fail(f"{where}: unexpected '{word}'")


def _macro(tokens, path, name):
    where  = f"MACRO {name}"
    macro  = Macro(name, path, None, None, {}, {})
    origin = (0, 0)
    while True:
        word = tokens.next(where)
        if word == "END":
            tokens.end(name, where)
            break
        if word == "SIZE":
            if macro.size is not None:
                raise tokens.fail(f"{where}: SIZE given twice")
            words = tokens.statement(where)
            if len(words) != 3 or words[1] != "BY":
                raise tokens.fail(f"{where}: SIZE must read 'SIZE width BY height'")
            macro.size = (_nm(words[0], tokens.where()), _nm(words[2], tokens.where()))
        elif word == "ORIGIN":
            words = tokens.statement(where)
            if len(words) != 2:
                raise tokens.fail(f"{where}: ORIGIN needs two numbers")
            origin = tuple(_nm(w, tokens.where()) for w in words)
        elif word == "SITE":
            words = tokens.statement(where)
            if not words:
                raise tokens.fail(f"{where}: SITE without a name")
            macro.site = words[0]
        elif word == "PIN":
            pin = _pin(tokens, macro, tokens.next(where))
            if pin.name in macro.pins:
                raise tokens.fail(f"{where}: PIN {pin.name} defined twice")
            macro.pins[pin.name] = pin
        elif word == "OBS":
            _geometry(tokens, macro.obs, f"OBS of {name}", False)
        elif word in MACRO_PLAIN:
            tokens.statement(where)
        else:
            raise tokens.fail(f"{where}: unexpected '{word}'")

    # geometry in the placed frame
    for shapes in [pin.shapes for pin in macro.pins.values()] + [macro.obs]:
        for layer, rects in shapes.items():
            shapes[layer] = [_shift(r, *origin) for r in rects]
    return macro


def read_lef(path):
    """The macros of one cell LEF, in nm."""
    path = Path(path)
    text = read_text(path, LandingError, "LEF")

    tokens, macros = _Tokens(path, text), []
    while tokens.more():
        word = tokens.next("the library")
        if word == "MACRO":
            macros.append(_macro(tokens, path, tokens.next("MACRO")))
        elif word == "END":
            tokens.end("LIBRARY", "the library")
            if tokens.more():
                raise tokens.fail("text after END LIBRARY")
        elif word in HEADER:
            tokens.statement(word)
        elif word in SKIPPED:
            while not (tokens.next(word) == "END" and tokens.next(word) == word):
                pass
        else:
            raise tokens.fail(f"unexpected '{word}'")
    if not macros:
        raise LandingError(f"LEF {path}: no MACRO")
    return macros


# ------------------------------------------------------------------------------
# Landings
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Landing:
    x:   int                    # cut centre, nm
    y:   int
    via: str                    # smallest via definition that fits


@dataclass(frozen=True)
class PinResult:
    name:     str
    kind:     str               # signal, bias or supply
    landings: tuple             # Landing, mutually spaced, signal pins only
    blocked:  tuple = ()        # (condition, track x) where the best via stopped
    crowded:  int = 0           # landings dropped for the Via1 spacing
    opened:   tuple = ()        # (x, y) the LEF leaves open within V1.b of a cell cut

    @property
    def fails(self):
        return self.kind == "signal" and (len(self.landings) < NEEDED or bool(self.opened))


CONDITIONS = ("inside the cell", "inside the pin", f"{LOWER} spacing", f"{UPPER} spacing", f"{CUT} spacing")


def _reached(via, x, y, pin, lower, upper, cuts, tech, boundary):
    """How many of CONDITIONS one via at (x, y) meets, in order."""
    pad = _shift(via.lower, x, y)
    top = _shift(via.upper, x, y)
    cut = _shift(via.cut, x, y)
    tests = (lambda: _inside(pad, boundary) and _inside(top, boundary),
             lambda: covered(pad, pin),
             lambda: tech.lower.keeps(pad, lower),
             lambda: tech.upper.keeps(top, upper),
             lambda: all(spaced(cut, other, tech.cut_space) for other in cuts))
    for count, test in enumerate(tests):
        if not test():
            return count
    return len(tests)


def _near(rects, box, margin):
    return [r for r in rects if r[0] < box[2] + margin and box[0] - margin < r[2]
            and r[1] < box[3] + margin and box[1] - margin < r[3]]


def fused(tech, cuts):
    """Cell cuts as the landings are judged. The sign-off's Magic input fuses cuts
    V1.b apart, so a cut of the kit's drawn size grows by one grid step; a LEF
    writer that grew it already is read as written."""
    drawn = {(via.cut[2] - via.cut[0], via.cut[3] - via.cut[1]) for via in tech.vias}
    grid  = tech.grid
    return [(r[0] - grid, r[1] - grid, r[2] + grid, r[3] + grid) if (r[2] - r[0], r[3] - r[1]) in drawn else r
            for r in cuts]


def _landings(tech, pin, lower, upper, cuts, boundary, written=None):
    """Mutually spaced landings of one pin, from the lowest x and y up, the blocked
    tracks, and the positions that only the cuts as written leave open."""
    box    = (min(r[0] for r in pin), min(r[1] for r in pin), max(r[2] for r in pin), max(r[3] for r in pin))
    written = cuts if written is None else written
    lower, upper, cuts, written = (_near(rects, box, tech.reach) for rects in (lower, upper, cuts, written))

    # A Metal2 track fixes x only, so y takes every grid step. The pad lies on
    # the pin, so the cut centre lies in the pin's box.
    found, stops, opened = [], {}, []
    for x in range(-(-box[0] // tech.x_pitch) * tech.x_pitch, box[2] + 1, tech.x_pitch):
        for y in range(-(-box[1] // tech.grid) * tech.grid, box[3] + 1, tech.grid):
            best = None
            for via in tech.vias:
                count = _reached(via, x, y, pin, lower, upper, cuts, tech, boundary)
                if count == len(CONDITIONS):
                    found.append((Landing(x, y, via.name), _shift(via.cut, x, y)))
                    break
                best = max(best or 0, count)
            else:
                stops[x] = max(stops.get(x, 0), best)

            # open to the router through the cuts as written
            if best == len(CONDITIONS) - 1 and any(
                    _reached(via, x, y, pin, lower, upper, written, tech, boundary) == len(CONDITIONS)
                    for via in tech.vias):
                opened.append((x, y))

    # landings whose cuts keep the Via1 spacing
    kept = []
    for landing, cut in found:
        if all(spaced(cut, other, tech.cut_space) for _, other in kept):
            kept.append((landing, cut))
    landed  = {landing.x for landing, _ in found}
    blocked = tuple((CONDITIONS[count], x) for x, count in sorted(stops.items()) if x not in landed)
    return tuple(landing for landing, _ in kept), blocked, len(found) - len(kept), tuple(opened)


def judge(macro, tech):
    """Via1 landings of each pin of one macro, in LEF order."""
    where = f"LEF {macro.path}: MACRO {macro.name}"
    if macro.size is None:
        raise LandingError(f"{where}: no SIZE")
    if macro.site is None:
        raise LandingError(f"{where}: no SITE")
    if not macro.pins:
        raise LandingError(f"{where}: no PIN")
    width, height = macro.size
    if width <= 0 or height <= 0:
        raise LandingError(f"{where}: SIZE {width} x {height} nm has no area")
    if width % tech.x_pitch:
        raise LandingError(f"{where}: width {width} nm is not a multiple of the {UPPER} pitch "
                           f"{tech.x_pitch} nm, so its {UPPER} tracks would move when it is flipped")

    results = []
    for pin in macro.pins.values():
        layers = set(pin.shapes)
        if pin.use in SUPPLY_USES:
            kind = "supply"
        elif layers == {BIAS_LAYER}:
            kind = "bias"
        else:
            kind = "signal"
        if LOWER not in layers and kind != "bias":
            found = ", ".join(sorted(layers)) or "none"
            raise LandingError(f"{where}: PIN {pin.name} has no {LOWER} shape (layers: {found})")
        if kind != "signal":
            results.append(PinResult(pin.name, kind, ()))
            continue

        # obstacles: OBS and the other pins
        others = [p for p in macro.pins.values() if p is not pin]
        lower  = macro.obs.get(LOWER, []) + [r for p in others for r in p.shapes.get(LOWER, [])]
        upper  = macro.obs.get(UPPER, []) + [r for p in others for r in p.shapes.get(UPPER, [])]
        cuts   = macro.obs.get(CUT, []) + [r for p in others for r in p.shapes.get(CUT, [])]
        boundary = (0, 0, width, height)
        landings, blocked, crowded, opened = _landings(tech, pin.shapes[LOWER], lower, upper, fused(tech, cuts),
                                                       boundary, written=cuts)
        results.append(PinResult(pin.name, kind, landings, blocked, crowded, opened))
    return results


# ------------------------------------------------------------------------------
# Pins of a pair
# ------------------------------------------------------------------------------
def centre(macro, name):
    """Centre of the bounding box of a pin's Metal1 shapes, in nm."""
    pin = macro.pins.get(name)
    if pin is None or not pin.shapes.get(LOWER):
        raise LandingError(f"LEF {macro.path}: MACRO {macro.name} has no {LOWER} PIN {name}")
    rects = pin.shapes[LOWER]
    return ((min(r[0] for r in rects) + max(r[2] for r in rects)) / 2,
            (min(r[1] for r in rects) + max(r[3] for r in rects)) / 2)


def pair_faults(macro, pairs, inputs, outputs, span=PAIR_SPAN):
    """Pairs whose pins lie more than span apart, centre to centre, and input pins that lie right of
    the output pins on average."""
    faults = []
    for first, second in pairs:
        (x0, y0), (x1, y1) = centre(macro, first), centre(macro, second)
        apart = ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5
        if apart > span:
            faults.append(f"{macro.name}: {first} and {second} lie {_um(apart)} um apart, more than {_um(span)} um")
    if inputs and outputs:
        mean = lambda names: sum(centre(macro, name)[0] for name in names) / len(names)
        if mean(inputs) > mean(outputs):
            faults.append(f"{macro.name}: the inputs lie right of the outputs, at x = {_um(mean(inputs))} "
                          f"against {_um(mean(outputs))} um on average")
    return faults


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def _um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _grouped(blocked):
    groups = {}
    for condition, x in blocked:
        groups.setdefault(condition, []).append(x)
    return sorted(groups.items(), key=lambda item: CONDITIONS.index(item[0]))


def report(macro, results):
    """Lines of one macro's report and whether it fails."""
    lines = [f"landing: {macro.name} ({macro.path}) {_um(macro.size[0])} x {_um(macro.size[1])} um"]
    for result in results:
        if result.kind == "supply":
            lines.append(f"  {result.name:<8} -  supply, not judged")
        elif result.kind == "bias":
            lines.append(f"  {result.name:<8} -  {BIAS_LAYER} pin, reached on {BIAS_LAYER}, not judged")
        else:
            verdict = "fails" if result.fails else "ok"
            where   = " ".join(f"({_um(k.x)}, {_um(k.y)})" for k in result.landings)
            lines.append(f"  {result.name:<8} {len(result.landings)}  {verdict}  {where}".rstrip())
            if result.fails:
                lines += [f"           no landing at x = {' '.join(_um(x) for x in xs)}: {condition} fails"
                          for condition, xs in _grouped(result.blocked)]
                if result.crowded:
                    lines.append(f"           {result.crowded} more positions lie within the {CUT} spacing of these")
                if not result.blocked and not result.landings:
                    lines.append(f"           the pin spans no {UPPER} track")
                tracks = {}
                for x, y in result.opened:
                    tracks.setdefault(x, []).append(y)
                for x, ys in sorted(tracks.items()):
                    lines.append(f"           open at x = {_um(x)}, y = {_um(min(ys))} to {_um(max(ys))}: the "
                                 f"{CUT} obstructions let a cut lie within one grid step of the {CUT} spacing "
                                 f"from one of the cell's")
    short = [r.name for r in results if r.fails and len(r.landings) < NEEDED]
    opened = [r.name for r in results if r.fails and r.opened]
    if short or opened:
        why = [f"{', '.join(short)} with fewer than {NEEDED} {CUT} landings"] if short else []
        why += [f"{', '.join(opened)} open to a cut the {CUT} spacing from the cell's own"] if opened else []
        lines.append(f"landing: {macro.name} fails: {'; '.join(why)}")
    elif not any(r.kind == "signal" for r in results):
        lines.append(f"landing: {macro.name} ok: no signal pin on {LOWER}")
    else:
        lines.append(f"landing: {macro.name} ok")
    return lines, bool(short or opened)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tailcheck.views.landing",
                                     description=f"{CUT} landings on each signal pin of cell LEFs")
    parser.add_argument("lefs", nargs="+", metavar="LEF")
    parser.add_argument("--tech", help="technology LEF, the kit's under PDK_ROOT by default")
    args = parser.parse_args(argv)

    try:
        tech = read_tech(args.tech) if args.tech else kit_tech()
    except LandingError as error:
        print(f"landing: error: {error}", file=sys.stderr)
        return 2

    broken = failed = False
    for path in args.lefs:
        try:
            checked = [(macro, judge(macro, tech)) for macro in read_lef(path)]
        except LandingError as error:
            print(f"landing: error: {error}", file=sys.stderr, flush=True)
            broken = True
            continue
        for macro, results in checked:
            lines, short = report(macro, results)
            print("\n".join(lines), flush=True)
            failed = failed or short
    return 2 if broken else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
