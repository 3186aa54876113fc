import math

import gdstk

from . import load

# METAL STACK
# (metal, via above it, via size, via space, enclosure below, enclosure above)
STACK = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = {("metal1", "metal2"): ("via1", 0.19, 0.29, 0.06, 0.06),
        ("metal2", "metal3"): ("via2", 0.19, 0.29, 0.06, 0.06),
        ("metal3", "metal4"): ("via3", 0.19, 0.29, 0.06, 0.06),
        ("metal4", "metal5"): ("via4", 0.19, 0.29, 0.06, 0.06),
        ("metal5", "topmetal1"): ("topvia1", 0.42, 0.42, 0.1, 0.42),
        ("topmetal1", "topmetal2"): ("topvia2", 0.9, 1.06, 0.5, 0.5)}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """A gdstk cell with the layer map's names."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.layers = load()

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *self.layers[layer]))

    def polygon(self, layer, points):
        self.cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in points], *self.layers[layer]))

    def label(self, layer, text, x, y):
        number, datatype = self.layers[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation), x_reflection=mirror))

    def cuts(self, via, size, space, x0, y0, x1, y1):
        """An array of square cuts centred in a box, at least one."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size + 1e-6) // pitch + 1))
        ny = max(1, int((y1 - y0 - size + 1e-6) // pitch + 1))
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"{via} does not fit in ({x0}, {y0}, {x1}, {y1})")
        left = snap((x0 + x1 - (nx * size + (nx - 1) * space)) / 2)
        bottom = snap((y0 + y1 - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(via, x, y, x + size, y + size)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Metal on every level from lower to upper over the box, and via arrays between them."""
        first, last = STACK.index(lower), STACK.index(upper)
        for metal in STACK[first:last + 1]:
            self.box(metal, x0, y0, x1, y1)
        for below, above in zip(STACK[first:last], STACK[first + 1:last + 1]):
            via, size, space, inner, outer = VIAS[(below, above)]
            margin = max(inner, outer)
            self.cuts(via, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def tap(self, x0, y0, x1, y1, kind="p"):
        """A substrate (p) or well (n) tie: Activ with contacts under Metal1, pSD for a p tie."""
        self.box("activ", x0, y0, x1, y1)
        if kind == "p":
            self.box("psd", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.box("metal1", x0, y0, x1, y1)
        self.cuts("cont", 0.16, 0.2, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
