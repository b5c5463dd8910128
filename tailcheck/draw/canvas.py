# ==============================================================================
# canvas.py : integer rectangles on the kit grid
# ==============================================================================
from collections import defaultdict

import gdstk

UNIT      = 1e-6
PRECISION = 1e-9


class DrawError(Exception):
    """A request off the grid or below a rule's minimum."""


class Canvas:
    """One cell under construction; every coordinate is in nm."""

    def __init__(self, rules, name):
        self.rules  = rules
        self.name   = name
        self.cell   = gdstk.Cell(name)
        self.boxes  = defaultdict(list)
        self.labels = []

    # --------------------------------------------------------------------------
    # checks
    # --------------------------------------------------------------------------
    def on_grid(self, *values):
        grid = self.rules.grid
        for value in values:
            if not isinstance(value, int) or value % grid:
                raise DrawError(f"{self.name}: {value} nm is off the {grid} nm grid")

    def at_least(self, what, value, rule):
        minimum = self.rules.nm(rule)
        if value < minimum:
            raise DrawError(f"{self.name}: {what} {value} nm is below {rule} = {minimum} nm")

    # --------------------------------------------------------------------------
    # shapes
    # --------------------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        self.on_grid(x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.name}: empty {layer} box ({x0}, {y0}; {x1}, {y1})")
        number, datatype = self.rules.layer(layer)
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=number, datatype=datatype))
        box = (x0, y0, x1, y1)
        self.boxes[layer].append(box)
        return box

    def label(self, layer, text, x, y):
        self.on_grid(x, y)
        number, datatype = self.rules.layer(layer)
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        self.labels.append((layer, text, x, y))

    def pin(self, layer, text, box):
        """A pin shape with its label at the centre (Metal1 or Metal3)."""
        self.rect(f"{layer}_pin", *box)
        cx = (box[0] + box[2]) // 2 // self.rules.grid * self.rules.grid
        cy = (box[1] + box[3]) // 2 // self.rules.grid * self.rules.grid
        self.label(f"{layer}_txt", text, cx, cy)

    # --------------------------------------------------------------------------
    # output
    # --------------------------------------------------------------------------
    def library(self):
        lib = gdstk.Library(name="tailcheck", unit=UNIT, precision=PRECISION)
        lib.add(self.cell)
        return lib

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library().write_gds(str(path))
        return path
