import dataclasses
import math

import gdstk

from . import grid, load


class CoilError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class CoilShape:
    """A one-turn square coil on TopMetal2, in um. d is the inner diameter, as the kit's LVS deck measures it."""

    w: float
    s: float
    d: float
    turns: int = 1
    lead_in: float = 2.0   # feed length inside the IND marker
    lead_out: float = 4.0  # feed length from the marker to the port labels
    pin: float = 1.0       # height of the IND pin rectangles

    @property
    def outer(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    def check(self, step):
        if self.turns != 1:
            raise CoilError(f"only one-turn coils are drawn, not {self.turns}")
        for name in ("w", "s", "d", "lead_in", "lead_out", "pin"):
            value = getattr(self, name)
            if value <= 0:
                raise CoilError(f"{name} must be positive, not {value}")
            # d and s are split about the coil's axis, so their halves must lie on the grid too.
            unit = 2 * step if name in ("d", "s") else step
            if abs(value / unit - round(value / unit)) > 1e-6:
                raise CoilError(f"{name} = {value} um is off the {unit:g} um grid")
        if self.w < 2.0 or self.s < 2.0:
            raise CoilError("TopMetal2 needs w and s of at least 2 um (TM2.a, TM2.b)")
        if self.d < self.s + 2 * self.w:
            raise CoilError(f"d = {self.d} um leaves no room for the feed lines")
        if self.pin >= self.lead_in:
            raise CoilError("the IND pin must lie on the feed inside the marker")


def ring(shape):
    """The TopMetal2 inside the marker: the ring with its gap and the two feeds down to the marker's edge."""
    half, inner, gap = shape.outer / 2, shape.d / 2, shape.s / 2
    bottom = -half - shape.lead_in
    points = [(-gap, -inner), (-inner, -inner), (-inner, inner), (inner, inner), (inner, -inner), (gap, -inner),
              (gap, bottom), (gap + shape.w, bottom), (gap + shape.w, -half), (half, -half), (half, half),
              (-half, half), (-half, -half), (-gap - shape.w, -half), (-gap - shape.w, bottom), (-gap, bottom)]
    return points


def marker(shape):
    half, feed = shape.outer / 2, shape.s / 2 + shape.w
    bottom = -half - shape.lead_in
    return [(-half, -half), (-feed, -half), (-feed, bottom), (feed, bottom), (feed, -half), (half, -half),
            (half, half), (-half, half)]


def feeds(shape):
    """(name, x of the feed's left edge) for LA and LB, looking at the coil with its feeds at the bottom."""
    return [("LA", -shape.s / 2 - shape.w), ("LB", shape.s / 2)]


def substrate_tap(x, y):
    """A 1.0 x 1.0 um p+ tap with four contacts, centred at (x, y)."""
    shapes = {"activ": [(x - 0.5, y - 0.5, x + 0.5, y + 0.5)],
              "psd": [(x - 0.7, y - 0.7, x + 0.7, y + 0.7)],
              "metal1": [(x - 0.5, y - 0.5, x + 0.5, y + 0.5)],
              "cont": []}
    for dx in (-0.17, 0.17):
        for dy in (-0.17, 0.17):
            shapes["cont"].append((x + dx - 0.08, y + dy - 0.08, x + dx + 0.08, y + dy + 0.08))
    return shapes


def snap(value, step):
    return round(value / step) * step


def tank_coil(shape, name="tank_coil", ports=("la", "lb", "sub")):
    """The cell of one tank coil with its feeds brought out to labelled TopMetal2 ports and a labelled substrate tap."""
    layers, step = load(), grid()
    shape.check(step)
    cell = gdstk.Cell(name)

    def put(layer, points):
        cell.add(gdstk.Polygon(points, *layers[layer]))

    def box(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), *layers[layer]))

    def label(layer, text, x, y):
        cell.add(gdstk.Label(text, (x, y), layer=layers[layer][0], texttype=layers[layer][1]))

    # COIL AND RECOGNITION
    put("topmetal2", ring(shape))
    outline = marker(shape)
    for layer in ("ind", "activ_nofill", "gatpoly_nofill", "metal1_nofill", "metal2_nofill", "metal3_nofill",
                  "metal4_nofill", "metal5_nofill", "topmetal1_nofill", "topmetal2_nofill"):
        put(layer, outline)
    label("text", "inductor2", 0.0, 0.0)
    bottom = -shape.outer / 2 - shape.lead_in
    for text, left in feeds(shape):
        box("ind_pin", left, bottom, left + shape.w, bottom + shape.pin)
        label("ind_text", text, left + shape.w / 2, bottom + shape.pin / 2)

    # FEEDS TO THE PORTS
    end = bottom - shape.lead_out
    for port, (_, left) in zip(ports[:2], feeds(shape)):
        box("topmetal2", left, end, left + shape.w, bottom)
        box("topmetal2_pin", left, end, left + shape.w, end + shape.pin)
        label("topmetal2_text", port, left + shape.w / 2, end + shape.pin / 2)

    # SUBSTRATE
    tap_x = snap(shape.outer / 2 - 1.0, step)
    tap_y = snap(end + 1.0, step)
    for layer, boxes in substrate_tap(tap_x, tap_y).items():
        for x0, y0, x1, y1 in boxes:
            box(layer, x0, y0, x1, y1)
    box("metal1_pin", tap_x - 0.5, tap_y - 0.5, tap_x + 0.5, tap_y + 0.5)
    label("metal1_text", ports[2], tap_x, tap_y)
    return cell


def write(cell, path):
    library = gdstk.Library("ondloopsizer", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def ring_area(shape):
    """The TopMetal2 area inside the marker in um2, for the layout rule script."""
    return abs(gdstk.Polygon(ring(shape)).area())


def schematic(shape, name="tank_coil", ports=("la", "lb", "sub")):
    """The cell's netlist, with sizes as the kit's LVS deck reports them."""
    sizes = f"w={shape.w:g}u s={shape.s:g}u d={shape.d:g}u nr_r={shape.turns} lead={2 * shape.lead_out:g}u"
    lines = [f".subckt {name} {' '.join(ports)}", f"L1 {ports[0]} {ports[1]} {ports[2]} inductor2 {sizes}", f".ends {name}"]
    return "\n".join(lines) + "\n"
