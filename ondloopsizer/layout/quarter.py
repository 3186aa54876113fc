import argparse
import dataclasses
import re
import sys
from pathlib import Path

import gdstk

from . import coil, coilrules, devices
from .draw import STACK, VIAS, Canvas, snap

NAME = "vco_quarter"
PORTS = ("base", "s", "x", "vcb", "tb", "gate_bias", "well", "p160", "out", "gnd")
HUB = 4.0      # TopMetal2 of the star hub that each quarter draws from S outwards
LEFT = -3.0    # the coil's outer left edge, so that the copy turned by 90 degrees keeps 2 um off
MARKER_Y = 13.0  # bottom of the coil's IND marker
PAD = (7.5, 11.5)  # base via stack under the LA feed


class QuarterError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Leads:
    """The TopMetal2 of the tank outside the coil's marker, as its area over the coil width in um: the LB run to S
    with this quarter's part of the hub, and the LA run down to the base via stack."""

    star_um: float
    base_um: float
    width_um: float

    @property
    def total_um(self):
        return self.star_um + self.base_um


def coil_centre(shape):
    return snap(LEFT + shape.outer / 2), snap(MARKER_Y + shape.lead_in + shape.outer / 2)


def leads(shape):
    """The feed lengths that the drawing gives a coil of this shape."""
    if shape.w != HUB:
        raise QuarterError(f"the hub is drawn for {HUB:g} um leads, not {shape.w:g} um")
    cx, _ = coil_centre(shape)
    star_x = cx - shape.s / 2 - shape.w
    return Leads(round(MARKER_Y + star_x, 3), round(MARKER_Y - PAD[0], 3), shape.w)


# DEVICES

def _instances(schematic, name=NAME):
    """{instance: (device, nodes)} of the kit devices of one subcircuit."""
    text = Path(schematic).read_text()
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise QuarterError(f"{schematic} has no subcircuit {name}")
    found = {}
    for line in match.group(2).splitlines():
        device = devices.from_line(line)
        words = line.split()
        if device is not None:
            found[words[0].lower()] = (device, [word for word in words[1:] if "=" not in word][:-1])
    return found


class Quarter:
    def __init__(self, schematic, library_path, name=NAME):
        self.parts = _instances(schematic, name)
        missing = {"xcore", "xcasc", "xtail", "xrdeg", "xc2", "xcc", "xvar", "xrgate", "xrwell", "xcwell",
                   "xrload"} - set(self.parts)
        if missing:
            raise QuarterError(f"the quarter's schematic lacks {', '.join(sorted(missing))}")
        try:
            tank = [device for device in coilrules.read_schematic(schematic, top=name) if device.name == "xcoil"]
        except coilrules.CoilRulesError as error:
            raise QuarterError(str(error)) from None
        if len(tank) != 1:
            raise QuarterError("the quarter's schematic has no tank coil xcoil")
        self.library = gdstk.read_gds(str(library_path))
        self.cells = {cell.name: cell for cell in self.library.cells}
        self.layout = devices.read(library_path)
        self.shape = coil.CoilShape(w=tank[0].w, s=tank[0].s, d=tank[0].d)
        self.canvas = Canvas(name)

    def device(self, instance):
        device, _ = self.parts[instance]
        if device.name not in self.cells:
            raise QuarterError(f"the device library has no cell {device.name}")
        return self.cells[device.name], devices.terminals(self.layout, self.layout.cell(device.name))

    def put(self, instance, x, y):
        """Place a device with its own origin at (x, y); return its terminals moved there."""
        cell, pins = self.device(instance)
        self.canvas.place(cell, x, y)
        return {name: [(a + x, b + y, c + x, d + y) for a, b, c, d in boxes] for name, boxes in pins.items()}

    # TANK COIL AND LEADS

    def draw_coil(self):
        shape, c = self.shape, self.canvas
        cx, cy = coil_centre(shape)
        moved = lambda points: [(x + cx, y + cy) for x, y in points]
        c.polygon("topmetal2", moved(coil.ring(shape)))
        for layer in ("ind", "activ_nofill", "gatpoly_nofill", "metal1_nofill", "metal2_nofill", "metal3_nofill",
                      "metal4_nofill", "metal5_nofill", "topmetal1_nofill", "topmetal2_nofill"):
            c.polygon(layer, moved(coil.marker(shape)))
        c.label("text", "inductor2", cx, cy)
        bottom = cy - shape.outer / 2 - shape.lead_in
        if abs(bottom - MARKER_Y) > 1e-6:
            raise QuarterError("the coil's marker is off its row")
        (_, left_a), (_, left_b) = coil.feeds(shape)
        # The kit's deck finds the coil's pins by these texts but orders its terminals by place, so the schematic
        # names S, on the left feed, first.
        for text, left in (("LB", left_a), ("LA", left_b)):
            c.box("ind_pin", cx + left, bottom, cx + left + shape.w, bottom + shape.pin)
            c.label("ind_text", text, cx + left + shape.w / 2, bottom + shape.pin / 2)
        star_x, base_x = cx + left_a, cx + left_b
        c.box("topmetal2", star_x, 0.0, star_x + shape.w, bottom)
        c.box("topmetal2", 0.0, 0.0, star_x + shape.w, HUB)
        c.box("topmetal2_pin", 0.0, 0.0, HUB, HUB)
        c.label("topmetal2_text", "s", HUB / 2, HUB / 2)
        c.box("topmetal2", base_x, PAD[0], base_x + shape.w, bottom)
        c.label("topmetal2_text", "base", base_x + shape.w / 2, bottom - 1.0)
        c.stack("metal1", "topmetal2", base_x, PAD[0], base_x + shape.w, PAD[1])
        return base_x + shape.w

    # DRAWING

    def draw(self):
        c = self.canvas
        pad_right = self.draw_coil()
        row = 10.64  # HBT origin height of the first row, base rail level with the base pad

        # CORE
        core = self.put("xcore", pad_right + 3.7, row)
        (bx0, by0, bx1, by1), = core["b"]
        c.box("metal1", pad_right - 0.5, by0 - 1.2, bx1, by1)  # base pad to the base rail, widened below it
        (ex0, ey0, ex1, ey1), = core["e"]
        (cx0, cy0, cx1, cy1), = core["c"]
        emit_stack = (ex1 + 0.7, ey0 - 0.55, ex1 + 3.7, ey1 + 0.55)
        c.box("metal2", ex1 - 0.5, ey0, emit_stack[0] + 0.5, ey1)
        c.stack("metal2", "metal5", *emit_stack)
        coll_stack = (cx1 - 1.2, cy1 + 0.5, cx1 + 0.2, cy1 + 1.9)
        c.box("metal1", cx1 - 1.2, cy0, cx1, coll_stack[3])
        c.stack("metal1", "metal3", *coll_stack)

        # C2, TOP PLATE ON THE PAIR NODE
        c2_x = emit_stack[2] + 1.8
        c2 = self.put("xc2", c2_x, 7.6)
        (tx0, ty0, tx1, ty1), = c2["top"]
        (px0, py0, px1, py1), = c2["bottom"]
        c.box("metal5", emit_stack[0], emit_stack[1], px0 + 0.5, emit_stack[3])
        c.box("topmetal1", tx0 + 1.0, 5.2, tx1 - 1.0, ty0 + 0.5)
        c.box("topmetal1_pin", tx0 + 1.0, 5.2, tx1 - 1.0, 6.2)
        c.label("topmetal1_text", "x", (tx0 + tx1) / 2, 5.7)

        # CASCODE
        casc_x = px1 + 3.0 + 3.35
        casc = self.put("xcasc", casc_x, row)
        (qx0, qy0, qx1, qy1), = casc["e"]
        drop = (qx0 - 1.4, qy0, qx0 + 0.2, coll_stack[3])
        c.box("metal3", coll_stack[0], coll_stack[1], drop[2], coll_stack[3])
        c.stack("metal2", "metal3", drop[0], qy0, drop[2], qy1)
        c.box("metal3", *drop)
        (vx0, vy0, vx1, vy1), = casc["b"]
        (ox0, oy0, ox1, oy1), = casc["c"]

        # LOAD
        load_x = ox1 + 3.6
        load = self.put("xrload", load_x, 8.0)
        (la0, la1, la2, la3), = load["a"]
        (lb0, lb1, lb2, lb3), = load["b"]
        c.box("metal1", ox1 - 0.5, oy0, lb0 + 1.0, oy1)
        c.box("metal1", lb0, lb1, lb2, oy1)
        c.box("metal1", la0, 5.2, la2, la3)
        c.box("metal1_pin", (la0 + la2) / 2 - 1.0, 5.2, (la0 + la2) / 2 + 1.0, 6.2)
        c.label("metal1_text", "p160", (la0 + la2) / 2, 5.7)
        c.box("metal1_pin", lb0, lb1, lb0 + 1.0, lb3)
        c.label("metal1_text", "out", lb0 + 0.5, (lb1 + lb3) / 2)
        right = la2 + 2.0
        vcb_stack = (vx1 + 0.6, vy0 - 0.45, vx1 + 1.8, vy1 + 0.45)
        c.box("metal1", vx1 - 0.5, vy0, vcb_stack[2], vy1)
        c.stack("metal1", "metal2", *vcb_stack)
        c.box("metal2", vcb_stack[0], vcb_stack[1], right, vcb_stack[3])
        c.box("metal2_pin", right - 1.0, vcb_stack[1], right, vcb_stack[3])
        c.label("metal2_text", "vcb", right - 0.5, (vcb_stack[1] + vcb_stack[3]) / 2)

        # SUBSTRATE TIES OF THE FIRST ROW
        c.tap(pad_right + 1.0, 5.4, la0 - 1.0, 6.2)
        c.box("metal1", pad_right + 1.0, 5.4, pad_right + 2.0, 6.2)

        # COUPLING CAPACITOR
        # The base reaches its top plate on TopMetal1 from the base via stack, over the core and the emitter stack.
        cc_x = emit_stack[0] + 0.6
        cc = self.put("xcc", cc_x, 16.6)
        (gx0, gy0, gx1, gy1), = cc["bottom"]
        (hx0, hy0, hx1, hy1), = cc["top"]
        c.box("topmetal1", pad_right - 1.0, PAD[0], emit_stack[2], PAD[1])
        c.box("topmetal1", emit_stack[0], PAD[0], emit_stack[2], hy0 + 1.0)

        # TAIL
        tail_x = gx1 + 1.0 + 3.35
        tail = self.put("xtail", tail_x, 19.5)
        (ux0, uy0, ux1, uy1), = tail["c"]
        (wx0, wy0, wx1, wy1), = tail["e"]
        (tbx0, tby0, tbx1, tby1), = tail["b"]
        lane = (c2_x + 6.9, c2_x + 8.1)  # emit riser on Metal4, under C2 and the coupling capacitor
        c.box("metal4", emit_stack[0], emit_stack[1], lane[1], emit_stack[1] + 1.2)
        c.box("metal4", lane[0], emit_stack[1], lane[1], uy1 + 0.5)
        tail_stack = (ux0 - 2.0, uy0 - 0.5, ux0 - 0.3, uy1 + 0.5)
        c.box("metal4", lane[0], tail_stack[1], tail_stack[2], tail_stack[3])
        c.stack("metal1", "metal4", *tail_stack)
        c.box("metal1", tail_stack[2] - 0.2, uy0, ux0 + 0.5, uy1)

        # DEGENERATION, BESIDE THE TAIL
        deg = self.put("xrdeg", tail_x + 8.9 + 1.4, 16.6)
        (da0, da1, da2, da3), = deg["a"]
        (db0, db1, db2, db3), = deg["b"]
        c.box("metal2", wx1 - 0.5, wy0, da0 + 1.0, wy1)
        c.box("metal2", da0, da1, da0 + 1.0, wy1)
        c.box("metal2", da0, da1, da2, da3)
        c.cuts("via1", 0.19, 0.29, da0 + 0.06, da1 + 0.05, da2 - 0.06, da3 - 0.05)
        tie = (db3 + 0.8, db3 + 1.6)
        c.tap(db0, tie[0], db2, tie[1])
        c.box("metal1", db0, db1, db2, tie[1])
        c.box("metal1_pin", db2 - 1.0, tie[0], db2, tie[1])
        c.label("metal1_text", "gnd", db2 - 0.5, (tie[0] + tie[1]) / 2)
        tb_stack = (tbx0 - 2.0, tby0 - 0.45, tbx0 - 0.6, tby1 + 0.45)
        c.box("metal1", tb_stack[0], tb_stack[1], tbx0 + 0.5, tby1)
        c.stack("metal1", "metal2", *tb_stack)
        c.box("metal2", tb_stack[0] - 2.0, tb_stack[1], tb_stack[2], tb_stack[3])
        c.box("metal2_pin", tb_stack[0] - 2.0, tb_stack[1], tb_stack[0] - 1.0, tb_stack[3])
        c.label("metal2_text", "tb", tb_stack[0] - 1.5, (tb_stack[1] + tb_stack[3]) / 2)

        # VARACTOR, ITS GATE STRAP UNDER THE COUPLING CAPACITOR'S BOTTOM PLATE
        block_x, block_y = gx0 + 0.6, gy1 - 1.8
        strap = self.draw_varactor(block_x, block_y)
        self.line_stack(strap, "metal2", "metal5")
        c.box("metal5", strap[0] - 0.1, strap[1] - 0.1, strap[2] + 0.1, gy1)

        # GATE FEED, RIGHT OF THE WELL, CLEAR OF THE COIL'S MARKER
        width, height = self.block
        rgate = self.put("xrgate", block_x + width + 3.6, block_y + 0.4)
        (ra0, ra1, ra2, ra3), = rgate["a"]
        (rb0, rb1, rb2, rb3), = rgate["b"]
        c.box("metal2", strap[2] - 1.0, ra1, ra2 + 0.3, ra3)
        c.box("metal2", strap[2] - 1.0, ra1, strap[2], strap[3])
        c.cuts("via1", 0.19, 0.29, ra0 + 0.05, ra1 + 0.05, ra2 - 0.05, ra3 - 0.05)
        c.box("metal1_pin", rb0, rb1, rb2, rb3)
        c.label("metal1_text", "gate_bias", (rb0 + rb2) / 2, (rb1 + rb3) / 2)

        # WELL FEED AND DECOUPLING
        rwell = self.put("xrwell", block_x + width + 1.6, block_y + 0.4)
        (wa0, wa1, wa2, wa3), = rwell["a"]
        (wb0, wb1, wb2, wb3), = rwell["b"]
        c.box("metal1", block_x + width + 0.4, wa1, wa2, wa3 + 0.4)
        c.box("metal1_pin", wb0, wb1, wb2, wb3)
        c.label("metal1_text", "well", (wb0 + wb2) / 2, (wb1 + wb3) / 2)
        cap_y = block_y + height + 10.0
        well_stack = (block_x + 1.0, block_y + height + 0.4, block_x + width - 1.0, cap_y - 1.4)
        c.stack("metal1", "topmetal1", *well_stack)
        cwell = self.put("xcwell", block_x - 1.0, cap_y)
        (kx0, ky0, kx1, ky1), = cwell["top"]
        (mx0, my0, mx1, my1), = cwell["bottom"]
        c.box("topmetal1", well_stack[0], well_stack[1], well_stack[2], ky0 + 1.0)

        # The decoupling capacitor's return reaches the degeneration's ground tie in metal, not through the substrate.
        ground_strap = (max(rb2 + 1.5, db0 + 3.0), max(rb2 + 1.5, db0 + 3.0) + 4.0)
        c.stack("metal1", "metal5", ground_strap[0], db1, ground_strap[1], tie[1])
        c.box("metal5", ground_strap[0], db1, ground_strap[1], my0 + 1.0)
        return c.cell

    def line_stack(self, box, lower, upper):
        """A line of via rows from lower to upper along a narrow horizontal box, with the metal of every level."""
        c = self.canvas
        first, last = STACK.index(lower), STACK.index(upper)
        for metal in STACK[first:last + 1]:
            c.box(metal, *box)
        for below, above in zip(STACK[first:last], STACK[first + 1:last + 1]):
            via, size, space, inner, outer = VIAS[(below, above)]
            margin = max(inner, outer)
            c.cuts(via, size, space, box[0] + margin, box[1], box[2] - margin, box[3])

    def draw_varactor(self, x, y):
        """The varactor in its isolated p-well, with the hole's corner at (x, y); returns its gate strap on Metal2."""
        c = self.canvas
        cell, pins = self.device("xvar")
        (sx0, _, _, _) = pins["s"][0]
        (_, _, gx1, _) = pins["g"][-1]
        width, height = snap(gx1 + 1.34 + 0.66), 4.9
        self.block = (width, height)

        # ISOLATION
        c.box("nbulay", x - 0.65, y - 0.65, x + width + 0.65, y + height + 0.65)
        for inner, outer, layer in ((0.0, 1.05, "nwell"), (0.24, 0.81, "activ"), (0.4, 0.68, "metal1")):
            c.box(layer, x - outer, y - outer, x + width + outer, y - inner)
            c.box(layer, x - outer, y + height + inner, x + width + outer, y + height + outer)
            c.box(layer, x - outer, y - inner, x - inner, y + height + inner)
            c.box(layer, x + width + inner, y - inner, x + width + outer, y + height + inner)
        for x0, y0, x1, y1 in ((x - 0.62, y - 0.62, x + width + 0.62, y - 0.46),
                               (x - 0.62, y + height + 0.46, x + width + 0.62, y + height + 0.62),
                               (x - 0.62, y - 0.3, x - 0.46, y + height + 0.3),
                               (x + width + 0.46, y - 0.3, x + width + 0.62, y + height + 0.3)):
            c.cuts("cont", 0.16, 0.2, x0, y0, x1, y1)

        # TRANSISTOR
        origin = (x + 1.0, y + 2.6)
        c.place(cell, origin[0], origin[1], mirror=True)
        fingers = [(a + origin[0], origin[1] - d, cc + origin[0], origin[1] - b) for a, b, cc, d in pins["g"]]
        strips = [(a + origin[0], origin[1] - d, cc + origin[0], origin[1] - b) for a, b, cc, d in pins["s"] + pins["d"]]
        left, right = fingers[0][0], fingers[-1][2]
        c.box("gatpoly", left, y + 1.04, right, fingers[0][1] + 0.01)
        c.cuts("cont", 0.16, 0.2, left + 0.1, y + 1.11, right - 0.1, y + 1.35)
        c.box("metal1", left - 0.04, y + 1.04, right + 0.04, y + 1.39)
        c.cuts("via1", 0.19, 0.29, left + 0.05, y + 1.1, right - 0.05, y + 1.34)
        strap = (left - 0.04, y + 1.04, right + 0.04, y + 1.39)
        c.box("metal2", *strap)

        # BODY TIE AND CHANNEL
        for a, b, cc, d in strips:
            c.box("metal1", a, b, cc, y + 3.4)
        c.box("metal1", strips[0][0], y + 3.0, strips[-1][2], y + 3.4)
        c.tap(x + 0.7, y + 3.4, x + width - 0.7, y + 4.2)
        c.box("metal1", x + 0.7, y + 4.2, x + width - 0.7, y + height + 0.4)
        c.box("metal1", x + width - 0.7, y + 3.4, x + width + 0.4, y + 4.2)
        return strap


def write(cell, path):
    library = gdstk.Library("ondloopsizer", unit=1e-6, precision=1e-9)
    for dependency in cell.dependencies(True):
        library.add(dependency)
    library.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondloopsizer.layout.quarter", description="Draw the VCO quarter cell")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--devices", required=True)
    parser.add_argument("--gds", required=True)
    arguments = parser.parse_args(argv)
    try:
        quarter = Quarter(arguments.schematic, arguments.devices)
        cell = quarter.draw()
    except (QuarterError, devices.DeviceError, ValueError) as error:
        print(f"quarter failed: {error}", file=sys.stderr)
        return 2
    write(cell, arguments.gds)
    print(f"{arguments.gds}: {NAME}, leads {leads(quarter.shape)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
