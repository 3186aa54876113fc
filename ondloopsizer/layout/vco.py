import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

from .. import post
from ..waveform import MeasureError
from . import bias, coil, coilrules, devices, quarter
from .draw import Canvas, snap

NAME = "vco"
PORTS = ("out0", "out90", "out180", "out270", "out160p", "out160n", "vtune", "vcc", "gnd")
TRANSFER = (74.0, 78.0)  # layer changes between the quarter's side and the rings

# RINGS
# (net, metal, inner, outer): square rings about S, crossed on TopMetal2 by the outputs.
RINGS = [("vcb", "metal2", 80.0, 82.0),
         ("tb", "metal3", 83.5, 85.5),
         ("gate_bias", "metal4", 87.0, 89.0),
         ("well", "metal5", 90.5, 92.5),
         ("gnd", "topmetal1", 95.0, 101.0),
         ("vcc", "topmetal1", 104.0, 110.0)]
RING = {net: (metal, inner, outer) for net, metal, inner, outer in RINGS}

# BANDS
# Each quarter's bottom band (its own frame) runs from S to its outer side on the lower metals.
GROUND_BAND = (3.2, 4.4)   # Metal5 return of the S capacitor
ARM = (5.3, 6.3)           # pair node (Metal4), 160 GHz node (Metal2), and one exit (Metal3)
BAR = 0.5                  # half width of the crossing bars at S
EXIT_TM2 = (6.2, 8.2)
OUT_TM2 = (10.3, 12.3)
SUPPORT_GAP = 14.0         # from the outer ring to the bias and tuning cells
EXIT_BOTTOM = -5.6         # lowest edge of the bias cell, above quarter 2's TopMetal2 exit


class VcoError(RuntimeError):
    pass


def turn(points, k):
    """Points turned by k quarter turns about S."""
    c, s = round(math.cos(k * math.pi / 2)), round(math.sin(k * math.pi / 2))
    return [(snap(c * x - s * y), snap(s * x + c * y)) for x, y in points]


def pins(cell):
    """{port: (x0, y0, x1, y1)} of a cell's labelled pin boxes, in its own frame."""
    boxes = [polygon for polygon in cell.get_polygons(depth=0) if polygon.datatype == 2]
    found = {}
    for label in cell.get_labels(depth=0):
        x, y = label.origin
        for polygon in boxes:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if polygon.layer == label.layer and x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6:
                found[label.text] = (x0, y0, x1, y1)
    return found


class Vco:
    def __init__(self, schematic, library_path):
        self.parts = _instances(schematic)
        self.kinds = _quarters(schematic)
        drawn = {}
        for name in sorted(set(self.kinds)):
            part = quarter.Quarter(schematic, library_path, name)
            cell = part.draw()
            found = pins(cell)
            missing = set(quarter.PORTS) - set(found) - {"base"}
            if missing:
                raise VcoError(f"{name} has no pin for {', '.join(sorted(missing))}")
            drawn[name] = (part, cell, found)
        self.quarters = [drawn[name] for name in self.kinds]
        first = self.quarters[0][0]
        self.layout, self.cells = first.layout, first.cells
        self.canvas = Canvas(NAME)
        coils = {device.name: device for device in coilrules.read_schematic(schematic, top=NAME)}
        if "xl160a" not in coils or "xl160b" not in coils:
            raise VcoError("the VCO's schematic has no feed coils xl160a and xl160b")
        self.feed = coil.CoilShape(w=coils["xl160a"].w, s=coils["xl160a"].s, d=coils["xl160a"].d)
        try:
            self.support = bias.draw(schematic, library_path)
        except bias.BiasError as error:
            raise VcoError(str(error)) from None

    # DRAWING IN A QUARTER'S FRAME

    def frame(self):
        return Canvas("frame")

    def copy(self, frame, turns):
        for polygon in frame.cell.polygons:
            for k in turns:
                self.canvas.cell.add(gdstk.Polygon(turn(polygon.points, k), polygon.layer, polygon.datatype))
        for reference in frame.cell.references:
            for k in turns:
                (x, y), = turn([reference.origin], k)
                self.canvas.place(reference.cell, x, y, rotation=math.degrees(reference.rotation or 0) + 90 * k,
                                  mirror=reference.x_reflection)
        for label in frame.cell.labels:
            for k in turns:
                (x, y), = turn([label.origin], k)
                self.canvas.cell.add(gdstk.Label(label.text, (x, y), layer=label.layer, texttype=label.texttype))

    def device(self, instance, frame, x, y):
        device, _ = self.parts[instance]
        if device.name not in self.cells:
            raise VcoError(f"the device library has no cell {device.name}")
        cell = self.cells[device.name]
        frame.place(cell, x, y)
        boxes = devices.terminals(self.layout, self.layout.cell(device.name))
        return cell, {name: [(a + x, b + y, c + x, d + y) for a, b, c, d in found] for name, found in boxes.items()}

    # CORE

    def core(self):
        """Half the side of the square about S that holds the four quarters, in um."""
        extent = 0.0
        for _, cell, _ in self.quarters:
            (x0, y0), (x1, y1) = cell.bounding_box()
            extent = max(extent, abs(x0), abs(y0), abs(x1), abs(y1))
        return math.ceil(extent + 0.5)

    def draw_core(self):
        for k, (_, cell, _) in enumerate(self.quarters):
            self.canvas.place(cell, 0.0, 0.0, rotation=90 * k)

    # BANDS, IN EVERY QUARTER

    def draw_bands(self):
        for k, (_, cell, found) in enumerate(self.quarters):
            self.draw_band(k, cell, found)

    def draw_band(self, k, cell, found):
        f = self.frame()
        x_pin, p160 = found["x"], found["p160"]

        # S CAPACITOR RETURN
        f.box("metal5", 4.0, GROUND_BAND[0], TRANSFER[1], GROUND_BAND[1])
        f.cuts("topvia1", 0.42, 0.42, TRANSFER[0] + 0.42, GROUND_BAND[0] + 0.1, TRANSFER[1] - 0.1, GROUND_BAND[0] + 0.52)
        f.box("topmetal1", TRANSFER[0], 2.6, RING["gnd"][2], 4.5)

        # PAIR NODE ARM
        pad = (x_pin[0] + 0.3, 5.2, x_pin[2] - 0.3, 6.6)
        f.box("metal5", *pad)
        f.cuts("topvia1", 0.42, 0.42, x_pin[0] + 0.42, 5.62, x_pin[2] - 0.42, 6.5)
        f.cuts("via4", 0.19, 0.29, pad[0] + 0.06, ARM[0] + 0.06, pad[2] - 0.06, ARM[1] - 0.06)
        f.box("metal4", -BAR, ARM[0], pad[2], ARM[1])

        # 160 GHZ ARM
        head = (p160[0] - 5.5, 5.2, p160[2] + 5.5, 6.2)
        f.cuts("via1", 0.19, 0.29, head[0] + 0.06, ARM[0] + 0.06, head[2] - 0.06, ARM[1] - 0.06)
        f.box("metal2", -BAR, ARM[0], head[2], ARM[1])

        # BIAS STUBS TO THE RINGS
        vcb = found["vcb"]
        f.box("metal2", vcb[0], vcb[1], RING["vcb"][2], vcb[3])
        tb = found["tb"]
        f.cuts("via2", 0.19, 0.29, tb[0] + 0.06, tb[1] + 0.06, tb[2] - 0.06, tb[3] - 0.06)
        f.box("metal3", tb[0], tb[1], 43.0, tb[3])
        f.box("metal3", 42.0, 16.2, 43.0, tb[3])
        f.box("metal3", 42.0, 16.2, RING["tb"][2], 17.2)
        for net, level in (("gate_bias", "metal4"), ("well", "metal5")):
            x0, y0, x1, y1 = found[net]
            y = (y0 + y1) / 2
            f.box("metal1", x0, y - 0.4, x1 + 1.2, y + 0.4)
            f.cuts("via1", 0.19, 0.29, x1 + 0.2, y - 0.34, x1 + 1.14, y + 0.34)
            f.box("metal2", x1 + 0.1, y - 0.4, TRANSFER[1], y + 0.4)
            f.stack("metal2", level, TRANSFER[0], y - 0.6, TRANSFER[1], y + 0.6)
            f.box(level, TRANSFER[0], y - 0.6, RING[net][2], y + 0.6)

        # GROUND, FROM THE QUARTER'S METAL5 STRAP
        x0, y0, x1, y1 = ground_strap(cell, found["gnd"])
        middle = (y0 + y1) / 2
        f.box("topmetal1", x0, middle - 5.0, RING["gnd"][2], middle + 5.0)
        f.cuts("topvia1", 0.42, 0.42, x0 + 0.42, middle - 4.58, x1 - 0.1, middle + 4.58)

        # OUTPUT
        centre = (p160[0] + p160[2]) / 2
        out = (centre + 1.4, found["out"][1] + 0.045, centre + 6.9, found["out"][1] + 1.5)
        f.stack("metal1", "metal3", *out)
        f.box("metal3", out[0], out[1], TRANSFER[1], out[3])
        f.stack("metal3", "topmetal2", TRANSFER[0], OUT_TM2[0], TRANSFER[1], OUT_TM2[1])
        self.copy(f, [k])

    # CROSSINGS AT S
    # Pair A runs through S on Metal4 (XA) and Metal2 (P160A), pair B on Metal3 (XB) and Metal1 (P160B).

    def draw_centre(self):
        c = self.canvas
        reach = ARM[1]
        c.box("metal4", -BAR, -reach, BAR, reach)
        c.box("metal2", -BAR, -reach, BAR, reach)
        c.box("metal3", -reach, -BAR, reach, BAR)
        c.box("metal1", -reach, -BAR, reach, BAR)
        f = self.frame()
        f.cuts("via3", 0.19, 0.29, -BAR + 0.06, ARM[0] + 0.06, BAR - 0.06, ARM[1] - 0.06)
        f.cuts("via1", 0.19, 0.29, -BAR + 0.06, ARM[0] + 0.06, BAR - 0.06, ARM[1] - 0.06)
        self.copy(f, [1, 3])

        # S CAPACITOR UNDER THE HUB
        device, _ = self.parts["xcs"]
        (x0, y0, x1, y1), = devices.terminals(self.layout, self.layout.cell(device.name))["top"]
        side = x1 - x0
        self.device("xcs", self.canvas, -side / 2 - x0, -side / 2 - y0)
        c.cuts("topvia2", 0.9, 1.06, -side / 2 + 0.5, -side / 2 + 0.5, side / 2 - 0.5, side / 2 - 0.5)

    # CORNERS
    # The pair-node feeds sit in the free corners of quarters 0 and 1 and the S feed in that of quarter 2.

    def corner_resistor(self, instance):
        f = self.frame()
        _, heads = self.device(instance, f, -2.0, 7.9)
        return f, heads["a"][0], heads["b"][0]

    def draw_corners(self):
        for k, instance in ((0, "xrxa"), (1, "xrxb")):
            f, a, b = self.corner_resistor(instance)
            # Head a reaches the pair node arm on Metal5, head b the next quarter's ground band.
            side = (-BAR, a[1] - 0.45, 0.7, a[3] + 0.45)
            f.box("metal1", a[0], a[1], side[2], a[3])
            f.stack("metal1", "metal5", *side)
            f.box("metal5", -BAR, ARM[0], BAR, side[3])
            f.cuts("via4", 0.19, 0.29, -BAR + 0.06, ARM[0] + 0.06, BAR - 0.06, ARM[1] - 0.06)
            ground = (-3.4, b[1] - 0.45, -2.2, b[3] + 0.45)
            f.box("metal1", ground[0], b[1], b[2], b[3])
            f.stack("metal1", "metal5", *ground)
            self.copy(f, [k])

        f, a, b = self.corner_resistor("xrs")
        # Head a reaches the S reference exit on Metal3, head b the star lead.
        side = (-BAR, a[1] - 0.45, 0.7, a[3] + 0.45)
        f.box("metal1", a[0], a[1], side[2], a[3])
        f.stack("metal1", "metal3", *side)
        f.box("metal3", -BAR, ARM[0], 0.7, side[3])
        lead = self.quarter_lead()
        f.box("metal1", b[0], b[1], lead[2], b[3])
        f.stack("metal1", "topmetal2", lead[0], b[1] - 1.0, lead[2], b[1] + 2.5)
        self.copy(f, [2])

    def quarter_lead(self):
        """The star lead's TopMetal2 box in the quarter's frame."""
        for polygon in self.quarters[2][1].get_polygons(depth=0, layer=134, datatype=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if y0 == 0.0 and x1 - x0 < 5.0 and y1 > 10.0:
                return (x0, y0, x1, y1)
        raise VcoError("the quarter has no star lead")

    # EXITS

    def draw_exits(self):
        """Metal3 from the band to a TopMetal2 riser: the 160 GHz nodes of quarters 0 and 1, S's reference of 2."""
        for k in range(3):
            f = self.frame()
            if k < 2:
                f.cuts("via2", 0.19, 0.29, 2.06, ARM[0] + 0.06, 2.94, ARM[1] - 0.06)
                start = 2.0
            else:
                start = -2.6
            f.box("metal3", start, ARM[0], TRANSFER[1], ARM[1])
            f.box("metal3", TRANSFER[0], ARM[0], TRANSFER[1], EXIT_TM2[1])
            f.stack("metal3", "topmetal2", TRANSFER[0], EXIT_TM2[0], TRANSFER[1], EXIT_TM2[1])
            self.copy(f, [k])

    # RINGS

    def draw_rings(self):
        for net, metal, inner, outer in RINGS:
            f = self.frame()
            f.box(metal, inner, -outer, outer, inner)
            self.copy(f, range(4))


    # FEED COILS
    # Each pair's feed coil lies beyond the rings on the side of its first quarter, feeds up.

    def draw_feed_coils(self):
        shape = self.feed
        half = shape.outer / 2
        top = 0.0
        cx = RING["vcc"][2] + 10.0 + half
        cy = top - half - shape.lead_in
        self.coil_centres = []
        for k, port in ((0, "out160p"), (1, "out160n")):
            f = self.frame()
            flip = lambda points: [(cx - x, cy - y) for x, y in points]
            f.polygon("topmetal2", flip(coil.ring(shape)))
            for layer in ("ind", "activ_nofill", "gatpoly_nofill", "metal1_nofill", "metal2_nofill", "metal3_nofill",
                          "metal4_nofill", "metal5_nofill", "topmetal1_nofill", "topmetal2_nofill"):
                f.polygon(layer, flip(coil.marker(shape)))
            f.label("text", "inductor2", cx, cy)
            (_, left_a), (_, left_b) = coil.feeds(shape)
            supply = (cx - left_a - shape.w, cx - left_a)    # first terminal, LB
            node = (cx - left_b - shape.w, cx - left_b)
            for text, (x0, x1) in (("LB", supply), ("LA", node)):
                f.box("ind_pin", x0, top - shape.pin, x1, top)
                f.label("ind_text", text, (x0 + x1) / 2, top - shape.pin / 2)

            # NODE TO THE EXIT AND THE PORT
            f.box("topmetal2", TRANSFER[0], EXIT_TM2[0], self.edge, EXIT_TM2[1])
            f.box("topmetal2", node[0], top, node[1], EXIT_TM2[1])
            f.box("topmetal2_pin", self.edge - 2.0, EXIT_TM2[0], self.edge, EXIT_TM2[1])
            f.label("topmetal2_text", port, self.edge - 1.0, (EXIT_TM2[0] + EXIT_TM2[1]) / 2)

            # SUPPLY TO THE VCC RING
            # TopMetal1 that touches the IND marker joins the coil's core in the kit's deck, so it keeps 1 um off.
            f.box("topmetal2", supply[0], top, supply[1], top + 3.0)
            f.box("topmetal1", RING["vcc"][1], top + 1.0, supply[1], top + 3.0)
            f.cuts("topvia2", 0.9, 1.06, supply[0] + 0.5, top + 1.5, supply[1] - 0.5, top + 2.5)
            self.copy(f, [k])
            self.coil_centres.append(turn([(cx, cy)], k)[0])

    # OUTPUTS

    def draw_outputs(self):
        for k in range(4):
            f = self.frame()
            f.box("topmetal2", TRANSFER[0], OUT_TM2[0], self.edge, OUT_TM2[1])
            f.box("topmetal2_pin", self.edge - 2.0, OUT_TM2[0], self.edge, OUT_TM2[1])
            f.label("topmetal2_text", f"out{90 * k}", self.edge - 1.0, (OUT_TM2[0] + OUT_TM2[1]) / 2)
            self.copy(f, [k])

    # BIAS AND TUNING CELLS
    # Both lie beyond the rings on the left, turned so that their ports face the rings: the bias generator above
    # the S reference exit of quarter 2, the tuning network below the output of quarter 2.

    def place_support(self):
        self.supports = {}
        edge = -(RING["vcc"][2] + SUPPORT_GAP)
        (_, _), (width, depth) = self.support[bias.BIAS].bounding_box()
        self.supports[bias.BIAS] = (edge - depth, EXIT_BOTTOM + width)
        (_, _), (_, tuning_depth) = self.support[bias.TUNING].bounding_box()
        self.supports[bias.TUNING] = (edge - tuning_depth, -(OUT_TM2[1] + SUPPORT_GAP / 3))
        return max(-(edge - depth), EXIT_BOTTOM + width)

    def support_pins(self, name):
        """{port: box} of a support cell in the VCO's frame."""
        x, y = self.supports[name]
        return {port: (x + b0, y - a1, x + b1, y - a0) for port, (a0, b0, a1, b1) in pins(self.support[name]).items()}

    def draw_support(self):
        c = self.canvas
        edge = -(RING["vcc"][2] + SUPPORT_GAP)
        jog = edge + 8.0
        for name, cell in self.support.items():
            x, y = self.supports[name]
            c.place(cell, x, y, rotation=270)
            found = self.support_pins(name)
            for port, (x0, y0, x1, y1) in found.items():
                if port in RING:
                    metal, inner, outer = RING[port]
                    reach = inner - 1.0 - (y1 - y0)
                    if abs(y0) > reach or abs(y1) > reach:
                        # A port beyond the ring's side jogs on Metal2 to reach it, clear of the other stubs.
                        height = y1 - y0
                        t0 = reach if y0 > 0 else -inner + 1.0
                        others = sorted((b0, b1) for other, (_, b0, _, b1) in found.items() if other != port)
                        for b0, b1 in (others[::-1] if y0 > 0 else others):
                            if t0 < b1 + 0.4 and t0 + height > b0 - 0.4:
                                t0 = b0 - 0.4 - height if y0 > 0 else b1 + 0.4
                        t1 = t0 + height
                        c.box("metal3", x1 - 0.5, y0, jog, y1)
                        c.stack("metal2", "metal3", jog - 1.2, y0, jog, y1)
                        c.box("metal2", jog - 1.2, min(y0, t0), jog, max(y1, t1))
                        c.stack("metal2", "metal3", jog - 1.2, t0, jog, t1)
                        x1, y0, y1 = jog - 0.7, t0, t1
                    self.ring_stub(port, x1 - 0.5, y0, y1)
            if name == bias.BIAS:
                self.draw_reference(*self.support_pins(name)["sref"])
            else:
                self.draw_tune_port(*self.support_pins(name)["vtune"])

    def ring_stub(self, net, x, y0, y1):
        c = self.canvas
        metal, inner, outer = RING[net]
        if net == "vcb":
            _, tb_inner, tb_outer = RING["tb"]
            c.box("metal3", x, y0, -tb_outer - 0.3, y1)
            c.cuts("via2", 0.19, 0.29, -tb_outer - 1.3, y0 + 0.06, -tb_outer - 0.36, y1 - 0.06)
            c.box("metal2", -tb_outer - 1.4, y0, -inner, y1)
        elif metal == "metal3":
            c.box("metal3", x, y0, -inner, y1)
        else:
            c.box("metal3", x, y0, -inner, y1)
            c.stack("metal3", metal, -outer, y0, -inner, y1)

    def draw_reference(self, x0, y0, x1, y1):
        """The S reference from the bias generator to the TopMetal2 exit of quarter 2."""
        c = self.canvas
        riser = (x1 + 2.0, x1 + 4.0)
        c.box("metal3", x1 - 0.5, y0, riser[1], y1)
        c.stack("metal3", "topmetal2", riser[0], y0, riser[1], y1)
        c.box("topmetal2", riser[0], -EXIT_TM2[1], riser[1], y1)
        c.box("topmetal2", riser[0], -EXIT_TM2[1], -TRANSFER[1], -EXIT_TM2[0])

    def draw_tune_port(self, x0, y0, x1, y1):
        """The tuning input, from the tuning network's port under the cell to the block's edge."""
        c = self.canvas
        below = self.supports[bias.TUNING][1] - self.support[bias.TUNING].bounding_box()[1][0] - 5.0
        c.box("metal3", x1 - 0.5, y0, x1 + 6.0, y1)
        c.box("metal3", x1 + 4.0, below, x1 + 6.0, y1)
        c.box("metal3", -self.edge, below, x1 + 6.0, below + 2.0)
        c.box("metal3_pin", -self.edge, below, -self.edge + 2.0, below + 2.0)
        c.label("metal3_text", "vtune", -self.edge + 1.0, below + 1.0)

    def draw_supply_ports(self):
        """vcc and gnd from their rings to the bottom edge, on TopMetal1 and Metal5."""
        c = self.canvas
        metal, inner, outer = RING["vcc"]
        c.box("topmetal1", -70.0, -self.edge, -64.0, -inner)
        c.box("topmetal1_pin", -70.0, -self.edge, -64.0, -self.edge + 2.0)
        c.label("topmetal1_text", "vcc", -67.0, -self.edge + 1.0)
        metal, inner, outer = RING["gnd"]
        c.stack("metal5", "topmetal1", -56.0, -outer, -50.0, -inner)
        c.box("metal5", -56.0, -self.edge, -50.0, -inner)
        c.box("metal5_pin", -56.0, -self.edge, -50.0, -self.edge + 2.0)
        c.label("metal5_text", "gnd", -53.0, -self.edge + 1.0)

    def draw(self):
        coils = RING["vcc"][2] + 10.0 + self.feed.outer + 6.0
        self.edge = max(coils, self.place_support())
        self.draw_core()
        self.draw_bands()
        self.draw_centre()
        self.draw_corners()
        self.draw_exits()
        self.draw_rings()
        self.draw_feed_coils()
        self.draw_outputs()
        self.draw_support()
        self.draw_supply_ports()
        return self.canvas.cell


def ground_strap(cell, pin):
    """The quarter's tallest Metal5 box beside its ground pin."""
    straps = []
    for polygon in cell.get_polygons(depth=0, layer=67, datatype=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y0 <= pin[3] and y1 > pin[3] + 10.0 and x0 > pin[0] - 20.0:
            straps.append((y1 - y0, (x0, y0, x1, y1)))
    if not straps:
        raise VcoError("the quarter has no Metal5 ground strap beside its ground pin")
    return max(straps)[1]


def _quarters(schematic):
    """The subcircuit of each quarter instance xq0 to xq3 of the VCO, in order."""
    try:
        cells, _ = post.parse(Path(schematic).read_text())
    except (OSError, MeasureError) as error:
        raise VcoError(f"cannot read {schematic}: {error}") from None
    if NAME not in cells:
        raise VcoError(f"{schematic} has no subcircuit {NAME}")
    found = {int(items[0][2]): items[-1] for items in cells[NAME][1] if re.fullmatch(r"xq[0-3]", items[0])}
    if sorted(found) != [0, 1, 2, 3]:
        raise VcoError("the VCO's schematic does not hold the quarters xq0 to xq3")
    return [found[k] for k in range(4)]


def _instances(schematic):
    try:
        return quarter._instances(schematic, NAME)
    except quarter.QuarterError as error:
        raise VcoError(str(error)) from None


def write(cell, path):
    return quarter.write(cell, path)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondloopsizer.layout.vco", description="Draw the VCO from four quarters")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--devices", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--core", help="write the box of the four quarters here, in um, for the extraction")
    arguments = parser.parse_args(argv)
    try:
        drawing = Vco(arguments.schematic, arguments.devices)
        cell = drawing.draw()
    except (VcoError, quarter.QuarterError, devices.DeviceError, coilrules.CoilRulesError, ValueError) as error:
        print(f"vco failed: {error}", file=sys.stderr)
        return 2
    write(cell, arguments.gds)
    if arguments.core:
        half = drawing.core()
        Path(arguments.core).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.core).write_text(f"{-half:g} {-half:g} {half:g} {half:g}\n")
    print(f"{arguments.gds}: {NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
