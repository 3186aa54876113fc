import argparse
import dataclasses
import json
import math
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
import numpy as np
from scipy import sparse
import scipy.sparse.linalg

from . import itf, kit, post
from .waveform import MeasureError
from .layout import load, read_gds

# Wiring layers: the layer map's name and the ITF conductor
CONDUCTORS = {"gatpoly": "GatPoly", "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
              "metal5": "Metal5", "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}
VIAS = {"cont": ("gatpoly", "metal1", "Cont"), "via1": ("metal1", "metal2", "Via1"), "via2": ("metal2", "metal3", "Via2"),
        "via3": ("metal3", "metal4", "Via3"), "via4": ("metal4", "metal5", "Via4"),
        "topvia1": ("metal5", "topmetal1", "TopVia1"), "topvia2": ("topmetal1", "topmetal2", "TopVia2")}
LABELS = {name: f"{name}_text" for name in CONDUCTORS if name != "gatpoly"}

# The kit's device classes in lower case, as its deck names them, with our model names
INDUCTOR_CLASSES = {"inductor": "inductor2"}
NPN_CLASSES = {"npn13g2": "npn13G2", "npn13g2l": "npn13G2L", "npn13g2v": "npn13G2V"}
MOS_CLASSES = {name: name for name in ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")}
RESISTOR_CLASSES = {name: name for name in ("rppd", "rsil", "rhigh")}
CAPACITOR_CLASSES = {"cap_cmim": "cap_cmim"}
TAP_CLASSES = ("ptap1", "ntap1")

# Schematic models and the element letter and class name that the kit's reader wants
KIT_ELEMENTS = {"inductor2": ("L", "inductor"), "cap_cmim": ("C", "cap_cmim"),
                **{model.lower(): ("Q", model) for model in NPN_CLASSES.values()},
                **{model: ("M", model) for model in MOS_CLASSES},
                **{model: ("R", model) for model in RESISTOR_CLASSES}}
NPN13G2_EMITTER = "we=0.07u le=0.9u"  # the deck only finds this fixed emitter

MERGE_OHMS = 1e-3        # terminals closer than this share a node
COUPLING_REACH = 4       # times the layer's minimum spacing
TOUCH = 0.01             # um, reach of a contact to shapes that only touch it
OPEN_SIEMENS = 1e-12
MESH_MIN_B = 1.0         # shortest edge over circumradius of each triangle, 30 degrees at least
MESH_RETRY_MIN_B = 0.5   # taken when KLayout's refinement fails at MESH_MIN_B
HEAD_UM = 1.0            # reach from a resistor's body to the Metal1 of its heads


class ExtractionError(RuntimeError):
    pass


# KIT LVS RUN

def statements(text):
    """The lines of a SPICE text with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_schematic(source, target):
    """The schematic as the kit's deck reads it: device lines start with the kit's element letter and name its class.

    The whole instance name follows the letter (xcore becomes Qxcore), because the kit's reader drops the letter.
    """
    lines = []
    for line in statements(Path(source).read_text()):
        words = line.split()
        models = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
        if words and words[0][0] in "xXlL" and len(models) >= 2:
            model = words[models[-1]].lower()
            letter, kit_class = KIT_ELEMENTS.get(model, (None, None))
            if letter and words[0][0].upper() in ("X", letter):
                words = [letter + words[0], *words[1:models[-1]], kit_class, *words[models[-1] + 1:]]
                if model == "npn13g2" and not any(word.lower().startswith(("we=", "le=")) for word in words):
                    words.append(NPN13G2_EMITTER)
                line = " ".join(words)
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")
    return target


def top_labels(gds, top, out):
    """A copy of the layout whose metal labels are those of the top cell only.

    The kit's deck takes every metal label of the flattened layout as a pin of the top circuit, so the labels of
    placed cells (a quarter's base, x and tb) failed the comparison of the whole VCO. The coil's recognition texts stay.
    """
    layout, cell = read_gds(gds, top, ExtractionError)
    kept = {load()[name] for name in ("ind_text", "text")}
    for other in layout.each_cell():
        if other.cell_index() == cell.cell_index():
            continue
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) in kept:
                continue
            texts = [shape for shape in other.shapes(index).each() if shape.is_text()]
            for shape in texts:
                other.shapes(index).erase(shape)
    layout.write(str(out))
    return Path(out)


def run_kit_lvs(gds, schematic, top, folder, timeout=900):
    """Run the kit's KLayout LVS deck and return its database. The comparison verdict is signoff's, not ours."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(gds).is_file():
        raise ExtractionError(f"no layout at {gds}")
    if not Path(schematic).is_file():
        raise ExtractionError(f"no schematic at {schematic}")
    netlist = kit_schematic(schematic, folder / f"{top}.kit.spice")
    layout = top_labels(gds, top, folder / f"{top}.gds")
    command = [sys.executable, str(kit.lvs_deck()), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={top}", "--ignore_top_ports_mismatch"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"the kit's LVS ran past {timeout} s") from None
    (folder / "kit_lvs.out").write_text(done.stdout + done.stderr)
    database = folder / f"{top}.lvsdb"
    if not database.is_file():
        raise ExtractionError(f"the kit's LVS wrote no database, see {folder / 'kit_lvs.out'}")
    return database


def read_database(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no LVS database at {path}")
    database = db.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    return database


def spellings(schematic):
    """{lower case: as written} of the words of a schematic, to give names back the case that the kit's reader drops."""
    if schematic is None:
        return {}
    if not Path(schematic).is_file():
        raise ExtractionError(f"no schematic at {schematic}")
    return {word.lower(): word for word in re.findall(r"[^\s=()]+", Path(schematic).read_text())}


def cross_reference(database, circuit):
    """({net cluster id: schematic net}, {device id: schematic device}) of what the kit's comparison paired."""
    nets, devices = {}, {}
    xref = database.xref()
    if xref is None:
        return nets, devices
    # A pair that differs in a parameter or a connection is still the comparison's pairing, so its name is kept.
    paired = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning,
              db.NetlistCrossReference.Mismatch)
    for pair in xref.each_circuit_pair():
        if pair.first() is None or pair.first().name != circuit.name:
            continue
        for net_pair in xref.each_net_pair(pair):
            if net_pair.first() is not None and net_pair.second() is not None and net_pair.status() in paired:
                nets[net_pair.first().cluster_id] = net_pair.second()
        for device_pair in xref.each_device_pair(pair):
            if device_pair.first() is not None and device_pair.second() is not None and device_pair.status() in paired:
                devices[device_pair.first().id()] = device_pair.second()
    return nets, devices


def paired_by_turns(database, circuit, paired, paired_nets, instances=None):
    """{device id: schematic device} for devices of turned copies of a cell that the comparison left unpaired.

    The kit's deck orders a coil's terminals by place, so in the quarters turned by 90 and 270 degrees about the
    origin the coil and its neighbours stay unpaired. A device there that is a paired device of instance n (a
    schematic path such as XQ0.XCORE) turned by k quarter turns takes the same device of instance n + k.
    """
    schematic = {}
    for pair in database.xref().each_circuit_pair() if database.xref() else []:
        if pair.first() is not None and pair.first().name == circuit.name and pair.second() is not None:
            schematic = {device.expanded_name().upper(): device for device in pair.second().each_device()}
    places = {}
    for device in circuit.each_device():
        centre = footprint(database, device, 0).bbox().center()
        places[device.id()] = (device, centre)
    found, names = {}, {}
    instances = {name.lower(): ports for name, ports in (instances or {}).items()}
    taken = {other.expanded_name().upper() for other in paired.values()}
    known = [(places[key][1], places[key][0], partner) for key, partner in paired.items() if key in places]
    for key, (device, centre) in places.items():
        if key in paired:
            continue
        for k in (1, 2, 3):
            back = db.Trans(4 - k, False, 0, 0) * centre
            for spot, other, partner in known:
                match = re.fullmatch(r"(.*?)(\d+)\.(.*)", partner.expanded_name().upper())
                if spot.distance(back) > 2 or other.device_class().name != device.device_class().name or not match:
                    continue
                prefix, number, rest = match.groups()
                turned = (int(number) + k) % 4
                target = schematic.get(f"{prefix}{turned}.{rest}")
                if target is None or target.expanded_name().upper() in taken:
                    continue
                found[key] = target
                taken.add(target.expanded_name().upper())
                source, destination = f"{prefix}{number}".lower(), f"{prefix}{turned}".lower()
                # A resistor's or a coil's terminals are ordered by place in the kit's deck, so only the HBTs and
                # capacitors, whose terminals differ, pass their nets' names on.
                kind = device.device_class().name.lower()
                named = kind in NPN_CLASSES or kind in CAPACITOR_CLASSES
                for definition in device.device_class().terminal_definitions() if named else []:
                    net, model = device.net_for_terminal(definition.id()), other.net_for_terminal(definition.id())
                    known_net = paired_nets.get(model.cluster_id) if model is not None else None
                    if net is None or known_net is None or net.cluster_id in paired_nets:
                        continue
                    name = known_net.expanded_name().lower()
                    if name.startswith(source + "."):
                        names[net.cluster_id] = destination + name[len(source):]
                    else:
                        # The kit's reader drops the X of a subcircuit instance (XQ0 reads as Q0).
                        start = instances.get(source, instances.get("x" + source, {}))
                        end = instances.get(destination, instances.get("x" + destination, {}))
                        port = next((port for port, wired in start.items() if wired == name), None)
                        if port in end:
                            names[net.cluster_id] = end[port]
                break
            if key in found:
                break
    return found, names


def paired_by_sizes(database, circuit, paired):
    """{device id: schematic device} for unpaired devices whose class and sizes only one unpaired schematic device
    shares, such as a bias generator's diode-connected HBT beside a paired one of another size."""
    schematic = []
    for pair in database.xref().each_circuit_pair() if database.xref() else []:
        if pair.first() is not None and pair.first().name == circuit.name and pair.second() is not None:
            schematic = list(pair.second().each_device())
    taken = {other.expanded_name().upper() for other in paired.values()}

    def key(device):
        # The deck's HBT has we and le the other way round from the schematic's, so they are left out.
        definitions = [definition.name for definition in device.device_class().parameter_definitions()
                       if definition.name.lower() not in ("we", "le")]
        return device.device_class().name.lower(), tuple(round(device.parameter(name), 9) for name in definitions)

    free = defaultdict(list)
    for device in schematic:
        if device.expanded_name().upper() not in taken:
            free[key(device)].append(device)
    waiting = defaultdict(list)
    for device in circuit.each_device():
        if device.id() not in paired:
            waiting[key(device)].append(device)
    return {devices[0].id(): free[size][0] for size, devices in waiting.items()
            if len(devices) == 1 and len(free.get(size, [])) == 1}


def top_coils(schematic, top):
    """[(instance path, [its nets in the top cell])] of the inductor2 instances of a schematic's top cell and of
    the subcircuits that it places."""
    cells = schematic_cells(schematic)
    if top not in cells:
        return []
    found = [(items[0], items[1:-1]) for items in cells[top][1] if items[-1] == "inductor2"]
    for instance, ports in instance_ports(schematic, top).items():
        model = next(items[-1] for items in cells[top][1] if items[0] == instance)
        found += [(f"{instance}.{items[0]}", [ports.get(net, f"{instance}.{net}") for net in items[1:-1]])
                  for items in cells[model][1] if items[-1] == "inductor2"]
    return found


def instance_ports(schematic, top):
    """{instance: {port of its subcircuit: net}} of the subcircuit instances of the top cell of a schematic."""
    cells = schematic_cells(schematic)
    if top not in cells:
        return {}
    return {items[0]: dict(zip(cells[items[-1]][0], items[1:-1])) for items in cells[top][1] if items[-1] in cells}


def schematic_cells(schematic):
    """post.parse of a schematic, or nothing where there is no schematic."""
    if schematic is None or not Path(schematic).is_file():
        return {}
    try:
        return post.parse(Path(schematic).read_text())[0]
    except MeasureError as error:
        raise ExtractionError(f"cannot read {schematic}: {error}") from None


# GEOMETRY

def gds_regions(gds, top, dbu):
    """{layer name: flat Region} of the layer map's layers, scaled to dbu."""
    layout, cell = read_gds(gds, top, ExtractionError)
    scale = layout.dbu / dbu
    regions, labels = {}, []
    for name, (number, datatype) in load().items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region()
        region.insert(cell.begin_shapes_rec(index))
        region.merge()
        regions[name] = region.transformed(db.ICplxTrans(scale)) if abs(scale - 1) > 1e-12 else region
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text.transformed(db.ICplxTrans(scale))
                labels.append((name, text.string, text.x, text.y))
    return regions, labels


def matched_layers(database, regions, circuit):
    """{conductor or via: lvsdb layer name}, the connectivity layer that lies on each drawn layer.

    A device layer can lie on a drawn one as well (the body of a poly resistor), so the layer chosen is the
    one that carries the most net geometry.
    """
    markers = regions.get("ind", db.Region())
    nets = list(circuit.each_net())
    layers = {layer: database.layer_by_name(layer) for layer in database.layer_names()}
    found = {}
    for name in [*CONDUCTORS, *VIAS]:
        drawn = regions.get(name)
        if drawn is None or drawn.is_empty():
            continue
        best, best_area = None, 0
        for layer, region in layers.items():
            if region.is_empty() or not (region - drawn).is_empty() or not (region & markers).is_empty():
                continue
            wired = sum(database.shapes_of_net(net, region, True).area() for net in nets)
            if wired > best_area:
                best, best_area = layer, wired
        outside = drawn - markers
        if best is None and not outside.is_empty():
            raise ExtractionError(f"the kit's LVS database has no connectivity layer for {name}")
        if best is not None:
            found[name] = best
    return found


def substrate_net(areas):
    """The net with the most area on the layer that covers the chip, {net: area}. A local p-well under an isolated
    device lies on that layer too, but only the substrate spans the chip."""
    if not areas or max(areas.values()) <= 0:
        return None
    return max(areas, key=lambda cluster: areas[cluster])


def perimeter(region):
    return sum(polygon.perimeter() for polygon in region.merged().each())


def centre(box):
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def label_port(regions, conductor, x, y, metal, stack, dbu):
    """The port polygon of a label: its pin shape on the conductor, else a square of the layer's minimum width.

    A point port would carry a spreading resistance that grows as the mesh gets finer.
    """
    point = db.Point(x, y)
    pins = [polygon for polygon in regions.get(f"{conductor}_pin", db.Region()).each() if polygon.inside(point)]
    if pins:
        port = db.Region(pins) & metal
    else:
        half = max(1, round(stack.conductor(CONDUCTORS[conductor]).wmin / 2 / dbu))
        port = db.Region(db.Box(x - half, y - half, x + half, y + half)) & metal
    pieces = [polygon for polygon in port.each() if polygon.inside(point)]
    return db.Region(pieces) if pieces else port


def footprint(database, device, halo):
    """Region of a device's abstracts, those it was combined from included, grown by halo (dbu)."""
    layout = database.internal_layout()
    to_dbu = db.CplxTrans(layout.dbu).inverted()
    boxes = db.Region()
    placements = [(device.device_abstract, db.DCplxTrans())]
    placements += [(ref.device_abstract, ref.trans) for ref in device.each_combined_abstract()]
    for abstract, offset in placements:
        box = layout.cell(abstract.cell_index()).dbbox().transformed(device.trans * offset)
        boxes.insert(box.transformed(to_dbu))
    return boxes.sized(halo)


# CAPACITANCE

def lateral_permittivity(stack, name):
    """Relative permittivity beside a conductor: the dielectrics over its thickness, taken in parallel."""
    bottom, top = stack.height(name)
    weighted = covered = 0.0
    for layer in stack.dielectrics:
        overlap = min(top, layer.bottom + layer.thickness) - max(bottom, layer.bottom)
        if overlap > 0:
            weighted += overlap * layer.er
            covered += overlap
    if covered < (top - bottom) - 1e-9:
        raise ExtractionError(f"{name} is not embedded in the stack's dielectrics")
    return weighted / covered


def coupling_cap_per_um(stack, name, spacing):
    """Sidewall capacitance in F per um of two facing edges of one conductor layer at spacing um."""
    if spacing <= 0:
        raise ExtractionError(f"{name}: spacing must be positive, not {spacing}")
    thickness = stack.conductor(name).thickness
    return itf.EPSILON_0 * lateral_permittivity(stack, name) * thickness / spacing * 1e-6


def coupling_reach(stack, name):
    """The spacing in um below which two wires of a layer couple."""
    return COUPLING_REACH * stack.conductor(name).smin


def rising(stack, layers):
    """The conductor layers given, from the substrate up by their height in the stack."""
    heights = {}
    for layer in layers:
        try:
            heights[layer] = stack.height(CONDUCTORS[layer])[0]
        except itf.ItfError as error:
            raise ExtractionError(f"the stack cannot place {layer}: {error}") from None
    return sorted(layers, key=lambda layer: heights[layer])


def plate_cap_per_um2(stack, lower, upper):
    """Parallel-plate capacitance in F per um2 from the top of a lower conductor to the bottom of an upper one,
    the dielectrics between them taken in series."""
    try:
        top = stack.height(lower)[1]
        bottom = stack.height(upper)[0]
    except itf.ItfError as error:
        raise ExtractionError(str(error)) from None
    if bottom <= top + 1e-9:
        raise ExtractionError(f"{upper} does not lie above {lower} in the stack")
    covered = series = 0.0
    for layer in stack.dielectrics:
        overlap = min(bottom, layer.bottom + layer.thickness) - max(top, layer.bottom)
        if overlap > 0:
            covered += overlap
            series += overlap / layer.er
    if covered < (bottom - top) - 1e-9:
        raise ExtractionError(f"the stack has no dielectric over part of the gap from {lower} to {upper}")
    return itf.EPSILON_0 / (series * 1e-6) * 1e-12


def shielded(metal, below):
    """(open part, [(net, lower layer, Region)]) of a conductor's metal, split by the metal under it.

    below holds (layer, {net: Region}) from the nearest lower layer down. The nearest layer under a spot takes
    that spot, and only the open part still sees the substrate.
    """
    uncovered = metal.dup()
    pieces = []
    for layer, wires in below:
        if uncovered.is_empty():
            break
        for net, region in wires.items():
            piece = uncovered & region
            if not piece.is_empty():
                pieces.append((net, layer, piece))
        for region in wires.values():
            uncovered -= region
    return uncovered, pieces


def facing_edges(first, second, reach):
    """(distance, length, (x, y)) in dbu of each stretch where an edge of first faces one of second closer than reach."""
    if first.is_empty() or second.is_empty() or not first.bbox().enlarged(reach, reach).overlaps(second.bbox()):
        return []
    pairs = first.separation_check(second, reach, False, db.Region.Projection)
    found = []
    for pair in pairs.each():
        length = (pair.first.length() + pair.second.length()) / 2
        if length > 0:
            found.append((pair.distance(), length, centre(pair.bbox())))
    return found


# RESISTANCE

def resistor_tech(stack, min_b=MESH_MIN_B, squares=False):
    ids = {name: n for n, name in enumerate([*CONDUCTORS, *VIAS])}
    tech = pex.RExtractorTech()
    for name, itf_name in CONDUCTORS.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer, conductor.resistance = ids[name], stack.sheet_resistance(itf_name)
        # Square counting gives 0 ohm for a piece that is no longer than it is wide, such as a short wide feed.
        # The plain mesh of a wide plate gave a 3 um feed a tenth of its resistance, so its angles are bounded.
        conductor.algorithm = pex.RExtractorTechConductor.SquareCounting if squares \
            else pex.RExtractorTechConductor.Tesselation
        conductor.triangulation_min_b = min_b
        tech.add_conductor(conductor)
    for name, (lower, upper, itf_name) in VIAS.items():
        via = stack.via(itf_name)
        cut = pex.RExtractorTechVia()
        cut.cut_layer, cut.bottom_conductor, cut.top_conductor = ids[name], ids[lower], ids[upper]
        cut.resistance = via.rpv * via.area  # ohm um2
        tech.add_via(cut)
    return tech, ids


def lumped(cuts, dbu, reach_um=0.6):
    """Each array of via cuts as one square cut of the array's total area, centred on the array."""
    reach = round(reach_um / dbu)
    grid = round(0.005 / dbu)
    found = db.Region()
    for cluster in cuts.sized(reach).merged().each():
        area = (cuts & db.Region(cluster)).area()
        side = max(grid, int(math.sqrt(area) / grid) * grid)
        middle = cluster.bbox().center()
        found.insert(db.Box(middle.x - side // 2, middle.y - side // 2, middle.x - side // 2 + side,
                            middle.y - side // 2 + side))
    return found


def r_network(geometry, ports, attempts, dbu):
    """(KLayout's resistor network of a net, the attempt that gave it).

    attempts holds (tech, lumped) pairs, tried in order. KLayout's mesh refinement stops with an internal error on
    some shapes, such as a via array on a plate under a star of TopMetal2, where the array taken as one cut of the
    same area passes. Every attempt gets regions built afresh from the net's polygons, because the net's own
    regions failed where copies built from their polygons did not. The last failure is raised.
    """
    failure = None
    for attempt, (tech, lump) in enumerate(attempts):
        shaped = {layer: lumped(region, dbu) if lump and layer >= len(CONDUCTORS) else db.Region(list(region.each()))
                  for layer, region in geometry.items()}
        try:
            return pex.RNetExtractor(dbu).extract(tech, shaped, {}, ports), attempt
        except RuntimeError as error:
            failure = error
    raise failure


def union_find(count):
    parent = list(range(count))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    return parent, find


def reduce_network(edges, named, net):
    """Groups of named nodes and the resistors between groups, for a resistor network.

    edges holds (a, b, ohms) with a and b keys; named lists the keys to keep. Inner nodes are eliminated, floating
    pieces with no named node dropped, and named nodes joined while a resistor between them is below MERGE_OHMS.
    """
    keys = list(dict.fromkeys([*named, *(key for a, b, _ in edges for key in (a, b))]))
    index = {key: i for i, key in enumerate(keys)}
    parent, find = union_find(len(keys))
    for a, b, _ in edges:
        parent[find(index[a])] = find(index[b])
    roots = {find(index[key]) for key in named}
    if len(roots) != 1:
        raise ExtractionError(f"the R extraction left {net} in pieces")
    keep = [i for i in range(len(keys)) if find(i) in roots]
    position = {i: n for n, i in enumerate(keep)}
    rows, columns, values = [], [], []
    for a, b, ohms in edges:
        i, j = position.get(index[a]), position.get(index[b])
        if i is None or i == j:
            continue
        # A tesselated sheet can give a negative resistor where a triangle is obtuse, so only zero is refused.
        if ohms == 0:
            raise ExtractionError(f"the R extraction of {net} gave a resistor of 0 ohm")
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    # The mesh of a ring or a long rail has thousands of inner nodes, so the inner nodes are eliminated sparsely.
    matrix = sparse.csc_matrix((values, (rows, columns)), shape=(len(keep), len(keep)))
    ports = len(named)
    reduced = matrix[:ports, :ports].toarray()
    if len(keep) > ports:
        inner = sparse.linalg.splu(matrix[ports:, ports:].tocsc())
        reduced = reduced - matrix[:ports, ports:] @ inner.solve(matrix[ports:, :ports].toarray())

    groups = [[key] for key in named]
    while True:
        conductance = -reduced.copy()
        np.fill_diagonal(conductance, 0)
        i, j = np.unravel_index(np.argmax(conductance), conductance.shape)
        if len(groups) < 2 or conductance[i, j] <= 1 / MERGE_OHMS:
            break
        i, j = min(i, j), max(i, j)
        groups[i] += groups.pop(j)
        reduced[i, :] += reduced[j, :]
        reduced[:, i] += reduced[:, j]
        reduced = np.delete(np.delete(reduced, j, axis=0), j, axis=1)
    resistors = [(i, j, 1 / -reduced[i, j]) for i in range(len(groups)) for j in range(i + 1, len(groups))
                 if -reduced[i, j] > OPEN_SIEMENS]
    return groups, resistors


def group_names(groups, net):
    """The node name of each group of a net. Every net keeps its own name on one node, so that benches and probes
    can name it: the labelled group's, else the group with the most terminals."""
    titles = [net if net in group else group[0] if len(group) == 1 else sorted(group)[0] for group in groups]
    if net not in titles:
        main = max(range(len(groups)), key=lambda n: (len(groups[n]), -n))
        titles[main] = net
    return titles


def nearest(places, point):
    """The node of [(node, [(x, y)])] with a spot closest to point; a node without spots is taken last."""
    if not places:
        raise ExtractionError("a net has no node")
    return min(places, key=lambda item: min((math.dist(point, spot) for spot in item[1]), default=math.inf))[0]


# DEVICES

def number(value):
    return format(round(value + 0.0, 4), ".10g")


def written(device):
    """(model, {terminal, in our order: the conductors that it meets by preference, or None}, parameters)."""
    kind = device.device_class().name.lower()
    value = device.parameter
    counted = device.device_class().has_parameter("m") and abs(value("m") - 1) > 1e-9
    multiplier = {"m": number(value("m"))} if counted else {}
    if kind in NPN_CLASSES:
        parameters = {"Nx": number(value("Nx"))}
        if kind != "npn13g2":
            parameters.update(we=f"{number(value('we'))}u", le=f"{number(value('le'))}u")
        terminals = {"C": ("metal1",), "B": ("metal1",), "E": ("metal1",), "S": None}
        return NPN_CLASSES[kind], terminals, {**parameters, **multiplier}
    if kind in MOS_CLASSES:
        fingers = 1 + len(list(device.each_combined_abstract()))
        parameters = {"w": f"{number(value('W'))}u", "l": f"{number(value('L'))}u", "ng": str(fingers)}
        terminals = {"D": ("metal1",), "G": ("gatpoly", "metal1"), "S": ("metal1",), "B": None}
        return MOS_CLASSES[kind], terminals, parameters
    if kind in CAPACITOR_CLASSES:
        parameters = {"w": f"{number(value('w'))}u", "l": f"{number(value('l'))}u"}
        terminals = {"mim_top": ("topmetal1",), "mim_btm": ("metal5",)}
        return CAPACITOR_CLASSES[kind], terminals, {**parameters, **multiplier}
    if kind in RESISTOR_CLASSES:
        parameters = {"w": f"{number(value('w'))}u", "l": f"{number(value('l'))}u"}
        if value("b") > 0:
            parameters.update(b=number(value("b")), ps=f"{number(value('ps'))}u")
        terminals = {f"{kind}_1": ("metal1", "gatpoly"), f"{kind}_2": ("metal1", "gatpoly"), f"{kind}_sub": None}
        return RESISTOR_CLASSES[kind], terminals, {**parameters, **multiplier}
    if kind in INDUCTOR_CLASSES:
        parameters = {"w": f"{number(value('w'))}u", "s": f"{number(value('s'))}u", "d": f"{number(value('d'))}u",
                      "nr_r": number(value("nr_r")), "shunts": "0"}
        definitions = device.device_class().terminal_definitions()
        terminals = {definition.name: "coil" if n < 2 else None for n, definition in enumerate(definitions)}
        return INDUCTOR_CLASSES[kind], terminals, parameters
    raise ExtractionError(f"device class {device.device_class().name} is not extracted yet")


def oriented(order, connected, partner, names, kind):
    """The terminal order turned, for the ends that a device can swap (MOS source and drain, resistor ends),
    where the schematic's device has them the other way round."""
    pairs = {**{name: ("D", "S") for name in MOS_CLASSES}, **{name: (f"{name}_1", f"{name}_2") for name in RESISTOR_CLASSES},
             **{name: (f"{name}_1", f"{name}_2") for name in INDUCTOR_CLASSES}}
    if kind not in pairs:
        return order
    first, second = pairs[kind]
    definitions = {definition.name.lower(): definition for definition in partner.device_class().terminal_definitions()}
    if first.lower() not in definitions:
        return order
    net = partner.net_for_terminal(definitions[first.lower()].id())
    if net is None or net.expanded_name().lower() != names[connected[second].cluster_id].lower():
        return order
    swapped = {first: second, second: first}
    return [swapped.get(terminal, terminal) for terminal in order]


def prefix(kind):
    for letter, classes in (("L", INDUCTOR_CLASSES), ("Q", NPN_CLASSES), ("M", MOS_CLASSES), ("R", RESISTOR_CLASSES),
                            ("C", CAPACITOR_CLASSES)):
        if kind in classes:
            return letter
    return "D"


def coil_lead(feeds, width, sharing, dbu):
    """Length in um of a coil's TopMetal2 feed lines outside its IND marker.

    feeds holds the TopMetal2 Region of each feed net outside the markers, sharing the number of coils on that net.
    Each net's area over the coil width is divided among the coils that it feeds.
    """
    if width <= 0:
        raise ExtractionError(f"coil width must be positive, not {width}")
    return sum(region.area() * dbu ** 2 / width / count for region, count in zip(feeds, sharing))


# EXTRACTION

@dataclasses.dataclass
class Extraction:
    name: str
    ports: list
    devices: list = dataclasses.field(default_factory=list)      # (name, nodes, model, parameters)
    resistors: list = dataclasses.field(default_factory=list)    # (a, b, ohms)
    capacitors: list = dataclasses.field(default_factory=list)   # (a, b, farads)
    summary: dict = dataclasses.field(default_factory=dict)

    def nodes(self):
        found = set(self.ports)
        found.update(node for _, nodes, _, _ in self.devices for node in nodes)
        found.update(node for a, b, _ in [*self.resistors, *self.capacitors] for node in (a, b))
        return found

    def text(self, title):
        lines = [f"* {title}", f".subckt {self.name} {' '.join(self.ports)}"]
        for name, nodes, model, parameters in self.devices:
            words = " ".join(f"{key}={value}" for key, value in parameters.items())
            instance = name if name[:1].lower() == "x" else f"X{name}"
            lines.append(f"{instance} {' '.join(nodes)} {model} {words}".rstrip())
        lines += [f"Rw{n} {a} {b} {ohms:.6g}" for n, (a, b, ohms) in enumerate(self.resistors)]
        lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(self.capacitors)]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def plain(text):
    return re.sub(r"\W+", "_", text).strip("_").lower()


def net_name(net, ports):
    """The port that a net's labels name, else a plain name of the net."""
    words = [word for word in re.split(r"[,|]", net.expanded_name()) if word]
    for word in words:
        for port in ports:
            if word.lower() == port.lower():
                return port
    return plain(words[0] if words else "") or f"n{net.cluster_id}"


def extract(database_path, gds, top, ports, stack=None, schematic=None, meshed=None):
    """Our extraction: the kit's devices and nets, with wire resistance, and area, fringe and coupling capacitance
    from the ITF stack. Metal over lower metal couples by its area to that metal instead of the substrate, except
    in device footprints. With the schematic, names that the kit's reader put in upper case get their own case back.

    With meshed, a box (x0, y0, x1, y1) in um, only the nets that lie wholly inside it get the meshed resistance;
    the others are cut into squares, which counts a short wide piece as 0 ohm."""
    stack = stack or itf.kit_stack()
    database = read_database(database_path)
    dbu = database.internal_layout().dbu
    circuit = database.netlist().circuit_by_name(top)
    if circuit is None:
        raise ExtractionError(f"the kit's LVS database has no circuit {top}")
    spelt = spellings(schematic)
    regions, labels = gds_regions(gds, top, dbu)
    layers = matched_layers(database, regions, circuit)
    paired_nets, paired_devices = cross_reference(database, circuit)
    turned, turned_names = paired_by_turns(database, circuit, paired_devices, paired_nets, instance_ports(schematic, top))
    paired_devices.update(turned)
    paired_devices.update(paired_by_sizes(database, circuit, paired_devices))
    nets = {net.cluster_id: net for net in circuit.each_net()}

    # NAMES
    names, taken = {}, set()
    lowered = {port.lower(): port for port in ports}
    for cluster, net in nets.items():
        labelled_port = net_name(net, ports) in ports
        if cluster in paired_nets or (cluster in turned_names and not labelled_port):
            name = paired_nets[cluster].expanded_name().lower() if cluster in paired_nets else turned_names[cluster]
            name = lowered.get(name, spelt.get(name, name))
        else:
            name = net_name(net, ports)
        if name in taken:
            name = f"{name}_{cluster}"
        names[cluster] = name
        taken.add(name)

    # SUBSTRATE AND TAPS
    chip = database.layer_by_name(max(database.layer_names(), key=lambda layer: database.layer_by_name(layer).area()))
    bulk = substrate_net({cluster: database.shapes_of_net(net, chip, True).area() for cluster, net in nets.items()})
    substrate_ids = [] if bulk is None else [bulk]
    for device in circuit.each_device():
        if device.device_class().name.lower() in TAP_CLASSES:
            tie, well = (device.net_for_terminal(definition.id()) for definition in device.device_class().terminal_definitions())
            if tie is None or well is None:
                raise ExtractionError(f"tap {device.expanded_name()} has an open terminal")
            # A tap is a wire: both its nets take one name, a port's if either has one.
            joined = [names[net.cluster_id] for net in (tie, well)]
            joined = next((name for name in joined if name in ports), joined[0])
            names[tie.cluster_id] = names[well.cluster_id] = joined
    missing = [port for port in ports if port not in names.values()]
    if missing:
        raise ExtractionError(f"no net carries the port {', '.join(missing)}")
    substrate = names[substrate_ids[0]] if substrate_ids else "0"

    def shapes(net, layer):
        return database.shapes_of_net(net, database.layer_by_name(layers[layer]), True).merged() \
            if layer in layers else db.Region()

    result = Extraction(top, list(ports))
    terminals = defaultdict(list)  # net: [(node, layer, Region)]
    floating = defaultdict(list)   # net: [node], terminals that no modelled metal reaches
    shunts = defaultdict(float)    # node: farads to the substrate
    markers = regions.get("ind", db.Region())
    pins = regions.get("ind_pin", db.Region())
    halo = round(TOUCH / dbu)

    # DEVICES
    coils = []
    schematic_coils = [(name, ports[0], ports[1]) for name, ports in top_coils(schematic, top)]
    named_coils = {label.lower() for label in (partner.expanded_name() for partner in paired_devices.values())}
    owned = db.Region()  # device footprints, where metal keeps its area to the substrate
    for device in circuit.each_device():
        kind = device.device_class().name.lower()
        if kind in TAP_CLASSES:
            continue
        model, wanted, parameters = written(device)
        partner = paired_devices.get(device.id())
        if partner is not None:
            label = spelt.get(partner.expanded_name().lower(), partner.expanded_name().lower())
        else:
            label = f"{prefix(kind)}{device.id()}"
        definitions = {definition.name: definition for definition in device.device_class().terminal_definitions()}
        if set(wanted) != set(definitions):
            raise ExtractionError(f"{label} has terminals {', '.join(definitions)}, not {', '.join(wanted)}")
        order = list(wanted)
        connected = {terminal: device.net_for_terminal(definitions[terminal].id()) for terminal in order}
        if any(net is None for net in connected.values()):
            raise ExtractionError(f"{label} has an open terminal")
        if partner is not None:
            order = oriented(order, connected, partner, names, kind)
        if kind in INDUCTOR_CLASSES:
            # The kit's deck orders a coil's terminals by place, so every coil takes the order of the schematic
            # coil between the same two nets, and an unpaired one its name too.
            ends = [names[connected[terminal].cluster_id].lower() for terminal in order[:2]]
            for instance, first, second in schematic_coils:
                if sorted(ends) != sorted((first, second)):
                    continue
                if partner is None and instance in named_coils:
                    continue
                if partner is None:
                    named_coils.add(instance)
                    label = instance
                if ends != [first, second]:
                    order = [order[1], order[0], *order[2:]]
                break

        nodes = []
        area = footprint(database, device, halo) if kind not in INDUCTOR_CLASSES else None
        if area is not None:
            owned += area
        for terminal in order:
            net = connected[terminal]
            if net.cluster_id in substrate_ids:
                nodes.append(names[net.cluster_id])
                continue
            node = f"{names[net.cluster_id]}__{label}"
            if wanted[terminal] is None:
                floating[net.cluster_id].append(node)
            elif wanted[terminal] != "coil":
                choices = [*wanted[terminal], *(layer for layer in CONDUCTORS if layer not in wanted[terminal])]
                for layer in choices:
                    contact = shapes(net, layer) & area
                    if contact.is_empty() and kind in RESISTOR_CLASSES and layer == "metal1":
                        # A resistor's footprint is its body. Its heads' Metal1 lies just beyond it, and the model
                        # holds the heads' resistance, so the head meets its net there and not in the poly.
                        contact = shapes(net, layer) & area.sized(round(HEAD_UM / dbu))
                    if not contact.is_empty():
                        terminals[net.cluster_id].append((node, layer, contact))
                        break
                else:
                    floating[net.cluster_id].append(node)
            nodes.append(node)
        if kind in INDUCTOR_CLASSES:
            coils.append((label, device, [connected[terminal] for terminal in order], nodes, parameters))
        result.devices.append((label, nodes, model, parameters))
        result.summary.setdefault("devices", {})[label] = model

    # COILS
    for label, device, coil_nets, nodes, parameters in coils:
        coil = None
        for marker in markers.each():
            touching = db.Region(marker)
            metal = regions.get("topmetal2", db.Region()) & touching
            feeds = [shapes(net, "topmetal2") for net in coil_nets[:2]] if "topmetal2" in layers else []
            if feeds and all(not (feed & touching.sized(1)).is_empty() for feed in feeds):
                coil = (touching, metal)
        if coil is None:
            raise ExtractionError(f"{label} has no IND marker with its feeds on TopMetal2")
        marker, ring = coil
        farads = ring.area() * dbu ** 2 * stack.area_cap_per_um2("TopMetal2")
        farads += perimeter(ring) * dbu * stack.fringe_cap_per_um("TopMetal2")
        for net, node in zip(coil_nets[:2], nodes[:2]):
            feed = shapes(net, "topmetal2")
            contact = (pins & marker).sized(halo) & feed
            if contact.is_empty():
                raise ExtractionError(f"{label}: the IND pin of {names[net.cluster_id]} does not meet its feed")
            terminals[net.cluster_id].append((node, "topmetal2", contact))
            shunts[node] += farads / 2
        sharing = [sum(net.cluster_id in (other.cluster_id for other in others[:2]) for _, _, others, _, _ in coils)
                   for net in coil_nets[:2]]
        lead = coil_lead([shapes(net, "topmetal2") for net in coil_nets[:2]], device.parameter("w"), sharing, dbu)
        parameters["lead"] = f"{number(lead)}u"
        result.summary.setdefault("coils", {})[label] = {"ring_um2": ring.area() * dbu ** 2, "ring_fF": farads * 1e15,
                                                          "lead_um": lead}

    # NETS
    order = rising(stack, [layer for layer in CONDUCTORS if layer in layers])
    tech, ids = resistor_tech(stack)
    coarse, _ = resistor_tech(stack, MESH_RETRY_MIN_B)
    squares, _ = resistor_tech(stack, squares=True)
    mesh_box = None if meshed is None else db.Box(*(round(value / dbu) for value in meshed))
    rename, labelled = {}, set()
    places = {}  # net: [(node, [(x, y)])]
    overlaps = []  # (upper net, lower net, farads, (x, y))
    wiring = {layer: {cluster: metal for cluster, metal in ((cluster, shapes(net, layer)) for cluster, net in nets.items())
                      if not metal.is_empty()} for layer in order}
    for cluster, net in nets.items():
        name = names[cluster]
        if cluster in substrate_ids:
            continue
        geometry, farads = {}, 0.0
        for level, layer in enumerate(order):
            metal = shapes(net, layer)
            if metal.is_empty():
                continue
            geometry[ids[layer]] = metal
            edge = perimeter(metal)
            for marker in markers.each():
                inside = db.Region(marker) & regions.get(layer, db.Region())
                edge -= (perimeter(metal) + perimeter(inside) - perimeter(metal + inside)) / 2

            # SHIELDING BY LOWER METAL
            below = [(lower, wiring[lower]) for lower in reversed(order[:level])]
            uncovered, pieces = shielded(metal - owned, below)
            uncovered += metal & owned
            farads += uncovered.area() * dbu ** 2 * stack.area_cap_per_um2(CONDUCTORS[layer])
            for other, lower, piece in pieces:
                if names[other] == name:
                    continue
                per_um2 = plate_cap_per_um2(stack, CONDUCTORS[lower], CONDUCTORS[layer])
                for polygon in piece.each():
                    overlaps.append((cluster, other, polygon.area() * dbu ** 2 * per_um2, centre(polygon.bbox())))
            farads += edge * dbu * stack.fringe_cap_per_um(CONDUCTORS[layer])
        for via, (lower, upper, _) in VIAS.items():
            cuts = shapes(net, via) & shapes(net, lower) & shapes(net, upper)
            if not cuts.is_empty():
                geometry[ids[via]] = cuts
        grounded = result.summary.setdefault("nets_fF", {})
        grounded[name] = grounded.get(name, 0.0) + farads * 1e15

        words = {word.lower() for word in re.split(r"[,|]", net.expanded_name()) if word} | {name.lower()}
        contacts = []
        for layer_name, text, x, y in labels:
            conductor = next((layer for layer, text_layer in LABELS.items() if text_layer == layer_name), None)
            if conductor in layers and text.lower() in words:
                metal = geometry.get(ids[conductor], db.Region())
                if not any(polygon.inside(db.Point(x, y)) for polygon in metal.each()):
                    continue
                contacts.append((name, conductor, label_port(regions, conductor, x, y, metal, stack, dbu)))
        contacts += terminals[cluster]
        # Terminals whose contacts overlap (a diode-connected HBT's base and collector, a label on a resistor's
        # head) are one node: KLayout's extractor did not return on a net with two equal port polygons.
        polygon_ports, port_nodes, aliases = defaultdict(list), [], {}
        for node, layer, contact in contacts:
            for polygon in contact.each():
                owner = next((other for _, level, index, other, _ in port_nodes
                              if level == ids[layer] and polygon.bbox().overlaps(polygon_ports[level][index].bbox())
                              and not (db.Region(polygon) & db.Region(polygon_ports[level][index])).is_empty()), None)
                if owner is not None:
                    if owner != node:
                        aliases.setdefault(node, owner)
                    continue
                polygon_ports[ids[layer]].append(polygon)
                port_nodes.append(("polygon", ids[layer], len(polygon_ports[ids[layer]]) - 1, node,
                                   centre(polygon.bbox())))
        named = list(dict.fromkeys(node for *_, node, _ in port_nodes))
        aliases = {node: first for node, first in aliases.items() if node not in named}
        if name in named:
            labelled.add(name)

        if len(named) > 1:
            # The mesh did not finish in 20 minutes on a ring with a plate on it and on a bias line, so the nets
            # that leave the meshed box are cut into squares.
            extent = db.Box()
            for region in geometry.values():
                extent += region.bbox()
            wide = mesh_box is not None and (mesh_box & extent) != extent
            attempts = [(squares, False)] if wide else [(tech, False), (tech, True), (coarse, True), (squares, False)]
            try:
                network, attempt = r_network(geometry, dict(polygon_ports), attempts, dbu)
            except RuntimeError as error:
                raise ExtractionError(f"the R extraction of {name} failed: {error}") from None
            if wide:
                result.summary.setdefault("squares", []).append(name)
            elif attempt == len(attempts) - 1:
                result.summary.setdefault("squares_after_mesh_failed", []).append(name)
            elif attempt:
                result.summary.setdefault("lumped_vias", []).append(name)

            owners = {(layer, index): node for _, layer, index, node, _ in port_nodes}

            def key_of(rnode):
                if rnode.type() != pex.RNode.PolygonPort:
                    return ("inner", rnode.object_id())
                if (rnode.layer(), rnode.port_index()) not in owners:
                    raise ExtractionError(f"the R extraction of {name} gave a node with no port")
                return owners[(rnode.layer(), rnode.port_index())]

            edges = [(key_of(element.a()), key_of(element.b()), element.resistance()) for element in network.each_element()]
            groups, resistors = reduce_network(edges, named, name)
        else:
            groups, resistors = [named or [name]], []

        titles = group_names(groups, name)
        for group, title in zip(groups, titles):
            for node in group:
                rename[node] = title
        for node, first in aliases.items():
            rename[node] = rename[first]
        for node in floating[cluster]:
            rename[node] = name
        result.resistors += [(titles[i], titles[j], ohms) for i, j, ohms in resistors]
        for title in titles:
            shunts[title] += farads / len(titles)
        where = defaultdict(list)
        for *_, node, point in port_nodes:
            where[rename[node]].append(point)
        places[cluster] = [(title, where.get(title, [])) for title in dict.fromkeys(titles)]

    unlabelled = [port for port in ports if port != substrate and port not in labelled]
    if unlabelled:
        raise ExtractionError(f"the port {', '.join(unlabelled)} has no label on its metal")
    for cluster in substrate_ids:
        places[cluster] = [(names[cluster], [])]
    result.devices = [(label, [rename.get(node, node) for node in nodes], model, parameters)
                      for label, nodes, model, parameters in result.devices]
    merged = defaultdict(float)
    for node, farads in shunts.items():
        merged[rename.get(node, node)] += farads
    shunts = merged

    # COUPLING
    couplings = defaultdict(float)
    coupled = defaultdict(float)
    for layer, itf_name in CONDUCTORS.items():
        if layer not in layers:
            continue
        reach = round(coupling_reach(stack, itf_name) / dbu)
        wires = [(cluster, shapes(net, layer)) for cluster, net in nets.items()]
        wires = [(cluster, metal) for cluster, metal in wires if not metal.is_empty()]
        for n, (first, first_metal) in enumerate(wires):
            for second, second_metal in wires[n + 1:]:
                if names[first] == names[second]:
                    continue
                for distance, length, point in facing_edges(first_metal, second_metal, reach):
                    farads = coupling_cap_per_um(stack, itf_name, distance * dbu) * length * dbu
                    a, b = sorted((nearest(places[first], point), nearest(places[second], point)))
                    couplings[(a, b)] += farads
                    coupled["|".join(sorted((names[first], names[second])))] += farads * 1e15

    overlapped = defaultdict(float)
    for upper, lower, farads, point in overlaps:
        a, b = sorted((nearest(places[upper], point), nearest(places[lower], point)))
        couplings[(a, b)] += farads
        pair = "|".join(sorted((names[upper], names[lower])))
        coupled[pair] += farads * 1e15
        overlapped[pair] += farads * 1e15

    for (a, b), farads in couplings.items():
        if substrate in (a, b):
            shunts[b if a == substrate else a] = shunts.get(b if a == substrate else a, 0.0) + farads
    result.capacitors = [(node, substrate, farads) for node, farads in sorted(shunts.items())
                         if farads > 0 and node != substrate]
    result.capacitors += [(a, b, farads) for (a, b), farads in sorted(couplings.items()) if substrate not in (a, b)]
    result.summary["substrate"] = substrate
    result.summary["coupling_fF"] = dict(sorted(coupled.items()))
    result.summary["overlap_fF"] = dict(sorted(overlapped.items()))
    result.summary["wiring_fF"] = sum(farads for *_, farads in result.capacitors) * 1e15
    result.summary["nodes"] = len(result.nodes())
    return result


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondloopsizer.extract", description="Extract a cell from the kit's LVS database")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", help="the schematic to compare with and to take names from")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="the cell's ports in order, space-separated")
    parser.add_argument("--out", required=True, help="the extracted netlist to write")
    parser.add_argument("--work", help="folder for the kit's LVS run")
    parser.add_argument("--database", help="an LVS database of the kit's deck to read instead of running it")
    parser.add_argument("--meshed", nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"),
                        help="mesh only the nets inside this box (um); cut the others into squares")
    arguments = parser.parse_args(argv)
    if arguments.database is None and (arguments.schematic is None or arguments.work is None):
        parser.error("--schematic and --work are needed unless --database is given")
    try:
        database = arguments.database or run_kit_lvs(arguments.gds, arguments.schematic, arguments.top, arguments.work)
        result = extract(database, arguments.gds, arguments.top, arguments.ports.split(), schematic=arguments.schematic,
                         meshed=arguments.meshed)
    except (ExtractionError, itf.ItfError, kit.KitError) as error:
        print(f"extraction failed: {error}", file=sys.stderr)
        return 2
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.text(f"{arguments.top}, extracted by ondloopsizer.extract from the kit's LVS database"))
    out.with_suffix(".json").write_text(json.dumps(result.summary, indent=1, sort_keys=True) + "\n")
    print(f"{arguments.top}: {len(result.devices)} devices, {len(result.resistors)} resistors, "
          f"{result.summary['nodes']} nodes, {result.summary['wiring_fF']:.3f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
