import argparse
import collections
import dataclasses
import re
import sys
from pathlib import Path

import gdstk

from . import devices
from .draw import Canvas, snap

BIAS = "vco_bias"
TUNING = "vco_tuning"
PORTS = {BIAS: ("vcc", "vcb", "sref", "tb", "gnd"), TUNING: ("vcc", "gate_bias", "vtune", "well", "gnd")}
GROUND = "gnd"
SUPPLIES = ("vcc", "gnd")

# Instances that each cell draws, with their PCell
BIAS_PARTS = {"xpa": "pmosHV", "xpb": "pmosHV", "xpc": "pmosHV", "xnb": "nmosHV", "xqa": "npn13G2",
              "xqb": "npn13G2", "xqm": "npn13G2", "xrptat": "rppd", "xrstart": "rppd", "xrm": "rppd",
              "xra": "rppd", "xrb": "rppd", "xrc": "rppd", "xctb": "cmim", "xccb": "cmim", "xcsr": "cmim"}
TUNING_PARTS = {"xrg1": "rppd", "xrg2": "rppd", "xcg": "cmim", "xrw1": "rppd", "xrw2": "rppd", "xcw": "cmim"}
TUNING_SOURCE = "vco"  # the subcircuit that holds the varactor bias devices

PAD = 0.6            # side of a terminal's via stack to Metal3
RISER_PITCH = 1.0    # least distance between the via stacks of two nets
TRACK = 0.6          # Metal4 track of a signal net
SUPPLY_TRACK = 1.2   # Metal4 track of vcc and gnd
TRACK_SPACE = 0.6
SIGNAL_PORT = 2.0
SUPPLY_PORT = 6.0
PORT_SPACE = 4.0
CLEAR = 3.0          # Metal4 and above stay this far below the top edge
PIN = 1.0            # height of a pin box
JOIN = 0.8           # a port strip this close to its stack joins it on Metal3 rather than through a jog
GAP = 1.5            # between device outlines in a row
CAP_SPACE = 1.4      # between the bottom plates of two capacitors
TAP_RISERS = 25.0    # a ground riser from the substrate tie row about this often


class BiasError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Part:
    device: devices.Device
    nodes: tuple


# SCHEMATIC

def instances(schematic, subcircuit):
    """{instance: Part} of the kit devices of one subcircuit."""
    path = Path(schematic)
    if not path.is_file():
        raise BiasError(f"no schematic at {path}")
    match = re.search(rf"^\.subckt\s+{re.escape(subcircuit)}\s(.*?)$(.*?)^\.ends", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise BiasError(f"{path} has no subcircuit {subcircuit}")
    found = {}
    for line in match.group(2).splitlines():
        try:
            device = devices.from_line(line)
        except devices.DeviceError as error:
            raise BiasError(f"{path}: {error}") from None
        if device is not None:
            words = line.split()
            found[words[0].lower()] = Part(device, tuple(word for word in words[1:] if "=" not in word)[:-1])
    return found


def pick(found, wanted, where):
    """The wanted instances, each of its PCell; a missing or different one is an error."""
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise BiasError(f"{where} lacks {', '.join(missing)}")
    for name, pcell in wanted.items():
        if found[name].device.pcell != pcell:
            raise BiasError(f"{where}: {name} is a {found[name].device.pcell}, not a {pcell}")
    return {name: found[name] for name in wanted}


# GEOMETRY

def turn(box, rotation, x, y):
    """A box of a cell placed at (x, y) and turned by a multiple of 90 degrees."""
    x0, y0, x1, y1 = box
    corners = [(x0, y0), (x1, y1)]
    for _ in range((rotation // 90) % 4):
        corners = [(-b, a) for a, b in corners]
    (a0, b0), (a1, b1) = corners
    return (min(a0, a1) + x, min(b0, b1) + y, max(a0, a1) + x, max(b0, b1) + y)


class Library:
    def __init__(self, path):
        self.layout = devices.read(path)
        self.cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
        self.pins = {}

    def cell(self, device):
        if device.name not in self.cells:
            raise BiasError(f"the device library has no cell {device.name}")
        return self.cells[device.name]

    def terminals(self, device):
        if device.name not in self.pins:
            self.cell(device)
            self.pins[device.name] = devices.terminals(self.layout, self.layout.cell(device.name))
        return self.pins[device.name]


@dataclasses.dataclass
class Capacitor:
    name: str
    left: float
    strap: float   # top plate's landing, from the left edge
    tab: float     # bottom plate's tab, from the left edge


class Sheet:
    """One cell: devices in a row, a via stack to Metal3 on every terminal, Metal4 tracks joining the stacks of a net,
    capacitors above the tracks and the ports rising to the top edge on Metal3."""

    def __init__(self, name, parts, library):
        self.name = name
        self.parts = parts
        self.library = library
        self.canvas = Canvas(name)
        self.pads = []        # (net, x, y) of every via stack
        self.drops = []       # (net, x, top, width) of the Metal5 leads of the capacitors
        self.capacitors = []
        self.outline = []     # device outlines, for the tie risers and the cell's extent

    def nodes(self, name):
        return self.parts[name].nodes

    def extent(self, name, rotation=0):
        (x0, y0), (x1, y1) = self.library.cell(self.parts[name].device).bounding_box()
        return turn((x0, y0, x1, y1), rotation, 0.0, 0.0)

    def put(self, name, left, bottom, rotation=0):
        """Place a device with its outline's lower left corner at (left, bottom); return its terminals there."""
        device = self.parts[name].device
        x0, y0, _, _ = self.extent(name, rotation)
        x, y = snap(left - x0), snap(bottom - y0)
        self.canvas.place(self.library.cell(device), x, y, rotation)
        self.outline.append(tuple(snap(a + b) for a, b in zip(self.extent(name, rotation), (x, y, x, y))))
        return {key: [turn(box, rotation, x, y) for box in boxes]
                for key, boxes in self.library.terminals(device).items()}, (x, y)

    def pad(self, net, lower, x, y):
        """A via stack from lower to Metal3 centred on (x, y)."""
        x, y = snap(x), snap(y)
        self.canvas.stack(lower, "metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.pads.append((net, x, y))

    # DEVICES

    def hbt(self, name, left, bottom):
        collector, base, emitter, substrate = self.nodes(name)
        if substrate != GROUND:
            raise BiasError(f"{name}: substrate on {substrate}, not {GROUND}")
        pins, _ = self.put(name, left, bottom)
        (cx0, cy0, _, cy1), = pins["c"]
        (_, by0, bx1, by1), = pins["b"]
        (ex0, ey0, ex1, ey1), = pins["e"]
        c = self.canvas
        c.box("metal1", cx0 - 1.0, cy0, cx0 + 0.1, cy1)
        self.pad(collector, "metal1", cx0 - 0.7, cy0 + 0.3)
        c.box("metal1", bx1 - 0.1, by0, bx1 + 1.0, by1)
        self.pad(base, "metal1", bx1 + 0.7, by1 - 0.3)
        self.pad(emitter, "metal2", (ex0 + ex1) / 2, (ey0 + ey1) / 2)

    def mos(self, names, left, bottom, well=None):
        """MOS side by side on one gate bar, origins at y = bottom. A PMOS row sits in one n-well with its tie along
        the top, and its sources run up into the tie."""
        placed, x = [], left
        for name in names:
            x0, _, x1, _ = self.extent(name)
            pins, _ = self.put(name, x, bottom + self.extent(name)[1])
            placed.append((name, pins))
            x += x1 - x0 + GAP
        gates = {self.nodes(name)[1] for name in names}
        if len(gates) != 1:
            raise BiasError(f"{', '.join(names)} do not share one gate")
        gate, = gates
        c = self.canvas
        fingers = [box for _, pins in placed for box in pins["g"]]
        strips = [box for _, pins in placed for box in pins["s"] + pins["d"]]
        gx0, gx1, gy0 = min(b[0] for b in fingers), max(b[2] for b in fingers), min(b[1] for b in fingers)
        top = max(b[3] for b in strips)

        # GATE BAR, CONTACTED OUTSIDE THE CHANNEL
        c.box("gatpoly", gx0, gy0 - 0.62, gx1, gy0)
        c.cuts("cont", 0.16, 0.2, gx0 + 0.07, gy0 - 0.55, gx1 - 0.07, gy0 - 0.25)
        c.box("metal1", gx0 - 1.0, gy0 - 0.53, gx1, gy0 - 0.27)
        self.pad(gate, "metal1", gx0 - 0.7, gy0 - 0.7)

        # DRAINS TO METAL2
        for name, pins in placed:
            drain = self.nodes(name)[0]
            centres = [(a + b) / 2 for a, _, b, _ in pins["d"]]
            for xc in centres:
                c.box("metal1", xc - 0.145, top - 0.1, xc + 0.145, top + 0.49)
                c.box("via1", xc - 0.095, top + 0.225, xc + 0.095, top + 0.415)
            c.box("metal2", centres[0] - 0.145, top + 0.15, centres[-1] + 0.145, top + 0.49)
            middle = centres[len(centres) // 2]
            c.stack("metal2", "metal3", middle - PAD / 2, top + 0.15, middle + PAD / 2, top + 0.15 + PAD)
            self.pads.append((drain, snap(middle), snap(top + 0.45)))

        # SOURCES
        if well is None:
            for name, pins in placed:
                source, body = self.nodes(name)[2:]
                if body != GROUND:
                    raise BiasError(f"{name}: body on {body}, not {GROUND}")
                sx0, sx1 = min(b[0] for b in pins["s"]), max(b[2] for b in pins["s"])
                for a, _, b, _ in pins["s"]:
                    c.box("metal1", a, top - 0.1, b, top + 1.2)
                c.box("metal1", sx0, top + 0.8, sx1 + 1.0, top + 1.2)
                self.pad(source, "metal1", sx1 + 0.7, top + 1.0)
            return
        for name, _ in placed:
            source, body = self.nodes(name)[2:]
            if source != well or body != well:
                raise BiasError(f"{name}: source and body on {source} and {body}, not on the well's {well}")
        for _, pins in placed:
            for a, _, b, _ in pins["s"]:
                c.box("metal1", a, top - 0.1, b, top + 1.4)
        x0, x1 = min(b[0] for b in strips), max(b[2] for b in strips)
        c.tap(x0, top + 1.3, x1, top + 2.3, kind="n")
        if len(placed) > 1:
            (_, first), (_, second) = placed[0], placed[1]
            between = (max(b[2] for b in first["s"] + first["d"]) + min(b[0] for b in second["s"] + second["d"])) / 2
        else:
            between = x1 - PAD / 2
        self.pad(well, "metal1", between, top + 1.8)
        outlines = self.outline[-len(names):]
        well_box = (min(b[0] for b in outlines), gy0 - 0.92, max(b[2] for b in outlines), top + 2.3 + 0.62)
        c.box("nwell", *well_box)
        self.outline.append(well_box)

    def resistor(self, name, left, bottom, rotation=0, reverse=False):
        """An rppd with a via stack beyond each head, its first node on the lower or left head unless reversed;
        returns its outline."""
        first, second, substrate = self.nodes(name)
        if substrate != GROUND:
            raise BiasError(f"{name}: body on {substrate}, not {GROUND}")
        pins, _ = self.put(name, left, bottom, rotation)
        low, high = sorted(pins["a"] + pins["b"], key=lambda box: box[0] + box[1])
        low_net, high_net = (second, first) if reverse else (first, second)
        if rotation % 180 == 0:
            if high[2] - high[0] < 2 * PAD + RISER_PITCH:
                raise BiasError(f"{name}: heads too narrow to draw it upright")
            self.pad(low_net, "metal1", low[0] + 0.5, low[3] - PAD / 2)
            self.pad(high_net, "metal1", high[2] - 0.5, high[1] + PAD / 2)
        else:
            middle = (low[1] + low[3]) / 2
            self.pad(low_net, "metal1", low[2] - PAD / 2, middle)
            self.pad(high_net, "metal1", high[0] + PAD / 2, middle)
        return self.outline[-1]

    def capacitors_from(self, names, left=None, right=None):
        """Capacitors side by side from left, or ending at right, each with its top plate's lead near its left edge
        and its bottom plate's near its right edge."""
        widths = [self.extent(name)[2] - self.extent(name)[0] for name in names]
        x = left if left is not None else right - sum(widths) - CAP_SPACE * (len(names) - 1)
        for name, width in zip(names, widths):
            self.capacitors.append(Capacitor(name, x, 3.0, width - 3.0))
            x += width + CAP_SPACE

    def tie_row(self, x0, x1, y0, y1):
        """A substrate tie row on gnd with a riser wherever no other stack is near."""
        self.canvas.tap(x0, y0, x1, y1)
        taken = [x for _, x, _ in self.pads]
        x, last = x0 + 0.5, None
        while x <= x1 - 0.5:
            if all(abs(x - other) >= RISER_PITCH + 0.2 for other in taken) and (last is None or x - last >= TAP_RISERS):
                self.pad(GROUND, "metal1", x, (y0 + y1) / 2)
                taken.append(x)
                last = x
            x = snap(x + 0.1)
        if last is None:
            raise BiasError(f"{self.name}: no room for a riser on the substrate tie row")

    # ROUTING

    def check_pads(self):
        ordered = sorted(self.pads, key=lambda pad: pad[1])
        for (net, x, y), (other, ox, oy) in zip(ordered, ordered[1:]):
            if net != other and ox - x < RISER_PITCH - 1e-6:
                raise BiasError(f"{self.name}: the stacks of {net} at ({x}, {y}) and {other} at ({ox}, {oy}) "
                                f"are {ox - x:.2f} um apart")

    def tracks(self, bottom):
        """{net: (y0, y1, x0, x1)} of the Metal4 tracks; nets whose spans do not overlap share a track."""
        points = collections.defaultdict(list)
        for net, x, _ in self.pads:
            points[net].append(x)
        for capacitor in self.capacitors:
            top, bottom_net = self.nodes(capacitor.name)
            points[top].append(snap(capacitor.left + capacitor.strap))
            points[bottom_net].append(snap(capacitor.left + capacitor.tab))
        spans = {net: (min(xs) - SUPPLY_TRACK, max(xs) + SUPPLY_TRACK) for net, xs in points.items() if len(xs) > 1}
        rows = []
        for net in sorted(spans, key=lambda n: (n not in SUPPLIES, spans[n][0], n)):
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            for row in rows:
                if row[0] == width and net not in SUPPLIES and not row[1][0] in SUPPLIES and all(
                        spans[net][0] > spans[o][1] + TRACK_SPACE or spans[net][1] < spans[o][0] - TRACK_SPACE
                        for o in row[1]):
                    row[1].append(net)
                    break
            else:
                rows.append((width, [net]))
        found, y = {}, bottom
        for width, nets in rows:
            for net in nets:
                found[net] = (snap(y), snap(y + width), *spans[net])
            y += width + TRACK_SPACE
        return found

    def finish(self, ports, bottom):
        """Tracks, capacitors and ports; returns the cell moved to put its lower left corner at the origin."""
        self.check_pads()
        c = self.canvas
        tracks = self.tracks(bottom)
        for net in {net for net, _, _ in self.pads}:
            if net not in tracks and net not in ports:
                raise BiasError(f"{self.name}: net {net} has one connection")
        for net in ports:
            if net not in {n for n, _, _ in self.pads}:
                raise BiasError(f"{self.name}: port {net} reaches no device")
        band = max([track[1] for track in tracks.values()] + [outline[3] for outline in self.outline]
                   + [y + PAD / 2 for _, _, y in self.pads])

        # CAPACITORS ABOVE THE TRACKS
        cap_bottom = snap(band + 0.6)
        cap_top = cap_bottom
        for capacitor in self.capacitors:
            top_net, bottom_net = self.nodes(capacitor.name)
            pins, _ = self.put(capacitor.name, capacitor.left, cap_bottom)
            (tx0, ty0, tx1, ty1), = pins["top"]
            (px0, py0, px1, py1), = pins["bottom"]
            cap_top = max(cap_top, py1, self.outline[-1][3])
            strap, tab = capacitor.left + capacitor.strap, capacitor.left + capacitor.tab
            if not (tx0 + 1.0 <= strap <= tx1 - 1.0 and px0 + 0.6 <= tab <= px1 - 0.6 and abs(strap - tab) > 3.0):
                raise BiasError(f"{capacitor.name}: its leads do not fit under it")
            landing = (strap - 1.0, py0 - 2.6, strap + 1.0, py0 - 0.6)
            c.box("topmetal1", landing[0], landing[1], landing[2], ty0 + 1.0)
            c.box("metal5", *landing)
            c.cuts("topvia1", 0.42, 0.42, landing[0] + 0.42, landing[1] + 0.42, landing[2] - 0.42, landing[3] - 0.42)
            self.drops.append((top_net, snap(strap), landing[1] + 0.1, TRACK))
            c.box("metal5", tab - 0.6, py0 - 0.1, tab + 0.6, py0 + 0.6)
            self.drops.append((bottom_net, snap(tab), py0, SUPPLY_TRACK))

        # TRACKS, RISERS AND DROPS
        for net, (y0, y1, x0, x1) in tracks.items():
            c.box("metal4", x0, y0, x1, y1)
        port_pads = {}
        for net in ports:
            candidates = [(x, y) for n, x, y in self.pads if n == net]
            if net in tracks:
                centre = (tracks[net][2] + tracks[net][3]) / 2
                candidates.sort(key=lambda p: abs(p[0] - centre))
            port_pads[net] = candidates[0]
        for net, x, y in self.pads:
            if net not in tracks:
                continue
            y0, y1 = tracks[net][:2]
            c.box("metal3", x - PAD / 2, min(y - PAD / 2, y0), x + PAD / 2, max(y + PAD / 2, y1))
            c.cuts("via3", 0.19, 0.29, x - PAD / 2 + 0.06, y0 + 0.06, x + PAD / 2 - 0.06, y1 - 0.06)
        for net, x, top, width in self.drops:
            if net not in tracks:
                raise BiasError(f"{self.name}: capacitor net {net} reaches no track")
            y0, y1 = tracks[net][:2]
            c.box("metal5", x - width / 2, y0, x + width / 2, top)
            c.cuts("via4", 0.19, 0.29, x - width / 2 + 0.06, y0 + 0.06, x + width / 2 - 0.06, y1 - 0.06)

        # PORTS
        top_edge = snap(cap_top + CLEAR + 0.2)
        self.ports(port_pads, band, cap_top, top_edge)
        return self.moved()

    def ports(self, port_pads, band, cap_top, top_edge):
        """Each port rises from its stack on Metal3, jogs on Metal4 above the tracks to its place on the top edge,
        and rises on to the edge as a wide Metal3 strip."""
        c = self.canvas
        left = min(o[0] for o in self.outline)
        right = max(o[2] for o in self.outline)
        widths = {net: SUPPLY_PORT if net in SUPPLIES else SIGNAL_PORT for net in port_pads}
        order = sorted(port_pads, key=lambda net: port_pads[net][0])
        places = {}
        for net in order:
            place = max(port_pads[net][0], left + widths[net] / 2)
            if places:
                previous = order[order.index(net) - 1]
                place = max(place, places[previous] + widths[previous] / 2 + PORT_SPACE + widths[net] / 2)
            places[net] = place
        for net in reversed(order):
            limit = right - widths[net] / 2
            following = order.index(net) + 1
            if following < len(order):
                after = order[following]
                limit = min(limit, places[after] - widths[after] / 2 - PORT_SPACE - widths[net] / 2)
            places[net] = snap(min(places[net], limit))
        if any(places[a] + widths[a] / 2 + PORT_SPACE > places[b] - widths[b] / 2 + 1e-6
               for a, b in zip(order, order[1:])):
            raise BiasError(f"{self.name}: the ports do not fit along the top edge")

        # A port whose strip covers another port's stack jogs below that port.
        below = {net: set() for net in order}
        for net in order:
            for other in order:
                if other != net and abs(port_pads[other][0] - places[net]) < widths[net] / 2 + PAD + JOIN + 0.3:
                    below[net].add(other)
        levels, placed = {}, set()
        while len(placed) < len(order):
            ready = [net for net in order if net not in placed and below[net] <= placed]
            if not ready:
                raise BiasError(f"{self.name}: the ports' jogs cross")
            for net in ready:
                levels[net] = snap(band + 0.8 + len(placed) * (TRACK + TRACK_SPACE))
                placed.add(net)
        if max(levels.values()) + TRACK > cap_top - CLEAR:
            raise BiasError(f"{self.name}: no room for the ports' jogs")
        for net in order:
            x, y = port_pads[net]
            place, level, width = places[net], levels[net], widths[net]
            c.box("metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, level + TRACK)
            c.box("metal3", place - width / 2, level, place + width / 2, top_edge)
            if place - width / 2 - JOIN <= x <= place + width / 2 + JOIN:
                c.box("metal3", min(place - width / 2, x - PAD / 2), level, max(place + width / 2, x + PAD / 2),
                      level + TRACK)
            else:
                c.box("metal4", min(x, place) - PAD / 2, level, max(x, place) + PAD / 2, level + TRACK)
                for at in (x, place):
                    c.cuts("via3", 0.19, 0.29, at - PAD / 2 + 0.06, level + 0.06, at + PAD / 2 - 0.06,
                           level + TRACK - 0.06)
            c.box("metal3_pin", place - width / 2, top_edge - PIN, place + width / 2, top_edge)
            c.label("metal3_text", net, place, top_edge - PIN / 2)

    def moved(self):
        """The cell with its lower left corner at the origin."""
        cell = self.canvas.cell
        (x0, y0), _ = cell.bounding_box()
        dx, dy = -x0, -y0
        for polygon in cell.polygons:
            polygon.translate(dx, dy)
        for reference in cell.references:
            reference.origin = (snap(reference.origin[0] + dx), snap(reference.origin[1] + dy))
        for label in cell.labels:
            label.origin = (snap(label.origin[0] + dx), snap(label.origin[1] + dy))
        return cell


# CELLS

def draw_bias(parts, library):
    sheet = Sheet(BIAS, parts, library)

    # START-UP RESISTOR ALONG THE BOTTOM EDGE
    # The tie row's pSD keeps 0.5 um from the resistor's EXTBlock, which the kit wants 0.31 um from any pSD.
    start = sheet.extent("xrstart", 90)
    sheet.resistor("xrstart", 0.6, 0.0, rotation=90, reverse=True)
    tie = (start[3] - start[1] + 0.7, start[3] - start[1] + 1.5)
    row = tie[1] + 0.8

    # DEVICE ROW
    x = 3.0
    for name in ("xqa", "xqb"):
        sheet.hbt(name, x, row)
        x = sheet.outline[-1][2] + GAP
    # The MOS stacks reach past the PCell outlines: the gate bar's below and left, the NMOS source's right.
    x = sheet.resistor("xrptat", x, row)[2] + GAP + 0.6
    lift = 1.4
    sheet.mos(["xnb"], x, row + lift)
    x = sheet.outline[-1][2] + GAP + 1.2
    sheet.mos(["xpb", "xpa", "xpc"], x, row + lift, well="vcc")
    x = max(o[2] for o in sheet.outline[1:]) + GAP
    sheet.hbt("xqm", x, row)
    x = sheet.outline[-1][2] + GAP
    tallest = max(o[3] for o in sheet.outline[1:])
    for name in ("xrm", "xrc", "xrb", "xra"):
        x0, y0, x1, y1 = sheet.extent(name)
        lying = 90 if row + y1 - y0 > tallest else 0
        x = sheet.resistor(name, x, row, rotation=lying)[2] + GAP
    right = max(o[2] for o in sheet.outline)
    sheet.tie_row(1.8, right - 1.2, *tie)

    # DECOUPLING CAPACITORS ALONG THE RIGHT
    sheet.capacitors_from(("xctb", "xcsr", "xccb"), right=right)
    return sheet.finish(PORTS[BIAS], row + 0.6)


def draw_tuning(parts, library):
    sheet = Sheet(TUNING, parts, library)
    tie = (0.4, 1.2)

    # DIVIDERS, ONE A LINE
    # The well divider starts one stack pitch to the right, so that no two of its stacks line up with the gate
    # divider's, whose risers pass it.
    first = tie[1] + 0.8
    x = 1.0
    for name in ("xrg1", "xrg2"):
        x = sheet.resistor(name, x, first, rotation=90)[2] + 1.0
    second = sheet.outline[-1][3] + 0.6
    x = 1.0 + RISER_PITCH + 0.2
    for name in ("xrw2", "xrw1"):
        x = sheet.resistor(name, x, second, rotation=90, reverse=True)[2] + 1.0
    right = max(o[2] for o in sheet.outline)
    sheet.tie_row(0.4, right, *tie)

    # DECOUPLING CAPACITORS
    sheet.capacitors_from(("xcg", "xcw"), left=1.0)
    return sheet.finish(PORTS[TUNING], first)


def draw(schematic, devices_gds):
    """{name: gdstk.Cell} of vco_bias and vco_tuning, drawn from the schematic's sizes on the device library's cells."""
    bias = pick(instances(schematic, BIAS), BIAS_PARTS, f"the subcircuit {BIAS}")
    tuning = pick(instances(schematic, TUNING_SOURCE), TUNING_PARTS, f"the subcircuit {TUNING_SOURCE}")
    library = Library(devices_gds)
    return {BIAS: draw_bias(bias, library), TUNING: draw_tuning(tuning, library)}


def write(cells, path):
    library = gdstk.Library("ondloopsizer", unit=1e-6, precision=1e-9)
    seen = set()
    for cell in cells:
        for dependency in cell.dependencies(True):
            if dependency.name not in seen:
                library.add(dependency)
                seen.add(dependency.name)
        library.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondloopsizer.layout.bias",
                                     description="Draw the VCO's bias generator and varactor bias cells")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--devices", required=True)
    parser.add_argument("--gds", required=True)
    arguments = parser.parse_args(argv)
    try:
        cells = draw(arguments.schematic, arguments.devices)
    except (BiasError, devices.DeviceError, ValueError) as error:
        print(f"bias cells failed: {error}", file=sys.stderr)
        return 2
    write(cells.values(), arguments.gds)
    for name, cell in cells.items():
        (_, _), (x1, y1) = cell.bounding_box()
        print(f"{arguments.gds}: {name}, {x1:.2f} um by {y1:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
