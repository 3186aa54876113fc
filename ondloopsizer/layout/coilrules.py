import argparse
import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db

from . import LayerError, coil, grid, load, read_gds

AREA_TOLERANCE = 0.1  # grid steps times the ring's perimeter
MODEL = "inductor2"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
          "mil": 25.4e-6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?([a-z]*)", re.IGNORECASE)


class CoilRulesError(RuntimeError):
    pass


def _um(value):
    return f"{value + 0.0:.4f}".rstrip("0").rstrip(".")


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    w: float  # um
    s: float  # um
    d: float  # um
    turns: float  # nr_r
    holder: str = None  # subcircuit that holds the device, None in the top

    @property
    def key(self):
        return (self.w, self.s, self.d)

    def describe(self):
        return f"{self.name} (w={_um(self.w)} s={_um(self.s)} d={_um(self.d)} nr_r={self.turns:g})"


@dataclasses.dataclass
class Coil:
    place: tuple
    measured: tuple  # w, s, d in um and turns, or None
    device: str = None
    reasons: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return self.device is not None and not self.reasons

    def line(self):
        x, y = self.place
        if self.measured:
            w, s, d, turns = self.measured
            figures = f"w={_um(w)} s={_um(s)} d={_um(d)} turns={turns}"
        else:
            figures = "w=? s=? d=? turns=?"
        device = self.device or "no device"
        verdict = "pass" if self.passed else "FAIL " + "; ".join(self.reasons)
        return f"marker at ({_um(x)}, {_um(y)}) um  {figures}  {device}  {verdict}"


@dataclasses.dataclass
class Result:
    coils: list
    device_lines: list  # devices that failed on their own
    extra: list = dataclasses.field(default_factory=list)  # (text, passed) of further checks

    @property
    def passed(self):
        return bool(self.coils) and all(c.passed for c in self.coils) and not self.device_lines \
            and all(ok for _, ok in self.extra)

    def lines(self):
        lines = [c.line() for c in self.coils] + self.device_lines
        lines += [text + ("  pass" if ok else "  FAIL") for text, ok in self.extra]
        return lines + ["PASS" if self.passed else "FAIL"]

    def text(self):
        return "\n".join(self.lines()) + "\n"


# SCHEMATIC

def parse_value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise CoilRulesError(f"'{text}' is not a SPICE number")
    number, scale, _ = found.groups()
    return float(number) * SCALES[scale.lower()] if scale else float(number)


def _statements(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise CoilRulesError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def _split(statement):
    tokens = statement.split()
    position = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    words = [t for t in tokens[:position] if t.lower() != "params:"]
    parameters = {}
    for token in tokens[position:]:
        if token.lower() == "params:":
            continue
        name, _, value = token.partition("=")
        if not name or not value:
            raise CoilRulesError(f"parameter '{token}' has no name or no value: {statement}")
        parameters[name.lower()] = value
    return words, parameters


def _device(name, parameters, statement, holder):
    values = {}
    for key in ("w", "s", "d", "nr_r"):
        if key not in parameters:
            raise CoilRulesError(f"{MODEL} line without {key}: {statement}")
        values[key] = parse_value(parameters[key])
    return Device(name, round(values["w"] * 1e6, 6), round(values["s"] * 1e6, 6), round(values["d"] * 1e6, 6),
                  values["nr_r"], holder)


def read_schematic(path, top=None):
    """The inductor2 devices of a netlist, flattened through its own subcircuits."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CoilRulesError(f"cannot read the schematic {path}: {error}") from None

    # SUBCIRCUITS
    subcircuits, body, current = {}, [], None
    for statement in _statements(text):
        words, _ = _split(statement)
        if not words:
            raise CoilRulesError(f"{path}: cannot read '{statement}'")
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CoilRulesError(f"{path}: unexpected '{statement}'")
            current = words[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise CoilRulesError(f"{path}: .ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        else:
            (body if current is None else subcircuits[current]).append(statement)
    if current is not None:
        raise CoilRulesError(f"{path}: subcircuit {current} has no .ends")

    # TOP
    used = {_split(s)[0][-1].lower() for lines in subcircuits.values() for s in lines if s[0] in "xX"}
    roots = [name for name in subcircuits if name not in used and name != MODEL]
    if top and top.lower() in subcircuits:
        start = subcircuits[top.lower()]
    elif body:
        start = body
    elif len(roots) == 1:
        start = subcircuits[roots[0]]
    else:
        raise CoilRulesError(f"{path}: cannot tell the top subcircuit among {', '.join(roots) or 'none'}")

    # FLATTEN
    devices = []

    def walk(lines, prefix, stack):
        for statement in lines:
            words, parameters = _split(statement)
            name = words[0]
            if name[0] not in "lLxX" or len(words) < 3:
                continue
            model = words[-1].lower()
            if model == MODEL:
                devices.append(_device(prefix + name, parameters, statement, stack[-1] if stack else None))
            elif name[0] in "xX" and model in subcircuits:
                if model in stack:
                    raise CoilRulesError(f"{path}: subcircuit {model} contains itself")
                walk(subcircuits[model], prefix + name + ".", stack + (model,))

    walk(start, "", ())
    if not devices:
        raise CoilRulesError(f"{path} has no {MODEL} device")
    return devices


# LAYOUT

def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _texts(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))


@dataclasses.dataclass
class _Geometry:
    outline: db.Region
    metal: db.Region
    opening: db.Region
    pins: db.Region  # IND pin boxes
    texts: tuple  # (string, x, y) of the IND texts, in database units
    dbu: float

    @property
    def place(self):
        centre = self.outline.bbox().center()
        return (round(centre.x * self.dbu, 4), round(centre.y * self.dbu, 4))


def _geometries(gds, top):
    layout, cell = read_gds(gds, top, CoilRulesError)
    layers = load()
    markers = _region(layout, cell, layers["ind"])
    if markers.is_empty():
        raise CoilRulesError(f"{gds} has no IND marker in {cell.name}")
    metal = _region(layout, cell, layers["topmetal2"])
    pins = _region(layout, cell, layers["ind_pin"])
    texts = _texts(layout, cell, layers["ind_text"])
    found = []
    for polygon in markers.each():
        outline = db.Region(polygon)
        inside = (metal & outline).merged()
        labels = tuple(sorted((text.string, text.x, text.y) for text in texts.interacting(outline).each()))
        found.append(_Geometry(outline, inside, (outline - inside).merged(), (pins & outline).merged(), labels,
                               layout.dbu))
    found.sort(key=lambda g: (g.place[1], g.place[0]))
    return cell.name, found


# MEASUREMENT

def _feed_side(geometry):
    metal, opening = geometry.metal.bbox(), geometry.opening.bbox()
    touches = (opening.bottom == metal.bottom, opening.right == metal.right, opening.top == metal.top,
               opening.left == metal.left)
    sides = [k for k, touch in enumerate(touches) if touch]
    return sides[0] if len(sides) == 1 else None


def _measure(geometry):
    """(w, s, d, turns) of one marker's metal, read with its feeds turned to the bottom, or None."""
    if geometry.metal.is_empty() or geometry.opening.is_empty():
        return None
    side = _feed_side(geometry)
    if side is None:
        return None
    back = db.Trans((4 - side) % 4, False, 0, 0)
    metal, opening = geometry.metal.transformed(back), geometry.opening.transformed(back)
    outer, hole = metal.bbox(), opening.bbox()
    d = hole.width()
    bottom_of_inside = hole.top - d
    channel = opening & db.Region(db.Box(outer.left, outer.bottom, outer.right, bottom_of_inside))
    s = 0 if channel.is_empty() else channel.bbox().width()
    centre_y = hole.top - d // 2
    ray = metal & db.Region(db.Box(hole.center().x, centre_y, outer.right, centre_y + 1))
    dbu = geometry.dbu
    return (round((outer.width() - d) / 2 * dbu, 4), round(s * dbu, 4), round(d * dbu, 4), ray.merged().count())


# MATCHING

def area_matches(area, model_area, perimeter, step):
    """True when two areas in um2 agree within AREA_TOLERANCE grid steps times the perimeter in um."""
    return abs(area - model_area) <= AREA_TOLERANCE * step * perimeter


def _model(device, rotation, marker_box, dbu):
    outer = device.d + 2 * device.w
    along = (marker_box.height() if rotation % 2 == 0 else marker_box.width()) * dbu
    lead = round(along - outer, 6)
    shape = coil.CoilShape(device.w, device.s, device.d, lead_in=lead if lead > 0 else coil.CoilShape.lead_in)
    half = outer / 2

    def polygon(points):
        return db.Polygon([db.Point(round((x + half) / dbu), round((y + half + shape.lead_in) / dbu))
                           for x, y in points])

    ring, outline = polygon(coil.ring(shape)), polygon(coil.marker(shape))
    turn = db.Trans(rotation, False, 0, 0)
    move = db.Trans(marker_box.p1 - ring.transformed(turn).bbox().p1) * turn
    return shape, ring.transformed(move), outline.transformed(move)


def _compare(geometry, device, step):
    """(reasons, misfit in um2) of one marker against one device, over the four rotations."""
    dbu = geometry.dbu
    box = geometry.outline.bbox()
    area = geometry.metal.area() * dbu ** 2
    best = None
    for rotation in range(4):
        shape, ring, outline = _model(device, rotation, box, dbu)
        model_area = coil.ring_area(shape)
        misfit = (geometry.metal ^ db.Region(ring)).area() * dbu ** 2
        reasons = []
        if not area_matches(area, model_area, ring.perimeter() * dbu, step):
            reasons.append(f"TopMetal2 area {area:.3f} um2 where {device.name} models {model_area:.3f} um2")
        if misfit > 0:
            reasons.append(f"TopMetal2 differs from the ring of {device.name} by {misfit:.4g} um2")
        if not (geometry.outline ^ db.Region(outline)).is_empty():
            reasons.append(f"marker is not the outline of {device.name}")
        if best is None or (len(reasons), misfit) < (len(best[0]), best[1]):
            best = (reasons, misfit)
    return best


def _topology(geometry):
    reasons = []
    pieces = geometry.metal.count()
    if pieces != 1:
        reasons.append(f"TopMetal2 inside the marker in {pieces} pieces" if pieces
                       else "no TopMetal2 inside the marker")
    holes = sum(polygon.holes() for polygon in geometry.metal.each())
    if holes:
        reasons.append(f"TopMetal2 closes {holes} loop{'s' if holes > 1 else ''} inside the marker")
    openings = geometry.opening.count()
    if openings != 1:
        reasons.append(f"opening inside the marker in {openings} pieces" if openings
                       else "no opening inside the marker")
    return reasons


def check(gds, schematic, top=None, congruent=False, centre=None):
    """Rules 1 to 3 of the coil layout: each IND marker holds exactly the modelled ring of one schematic device.

    With congruent, the coils of equal devices must also be turns of each other, about centre (x, y) in um if given.
    """
    step = grid()
    name, geometries = _geometries(gds, top)
    devices = read_schematic(schematic, top=name)

    # ONE-TURN DEVICES
    lines, candidates = [], []
    for device in sorted(devices, key=lambda d: d.name):
        if device.turns != 1:
            lines.append(f"device {device.describe()}  FAIL only one-turn square coils are modelled, "
                         f"not nr_r={device.turns:g}")
        else:
            candidates.append(device)

    # COMPARE
    coils, fits = [], []
    for geometry in geometries:
        coils.append(Coil(geometry.place, _measure(geometry), reasons=_topology(geometry)))
        fits.append({device.key: _compare(geometry, device, step) for device in candidates})

    # PAIR MATCHES
    free = {}
    for device in candidates:
        free.setdefault(device.key, []).append(device.name)
    taken = {}
    for found, fit in zip(coils, fits):
        matches = [key for key, (reasons, _) in fit.items() if not reasons]
        if found.reasons or not matches:
            continue
        key = matches[0]
        if free[key]:
            found.device = free[key].pop(0)
            taken[key] = found.device
        else:
            found.reasons.append(f"no device left, {taken[key]} already has a marker like this one")

    # CLOSEST FREE DEVICE OF EVERY FAILING MARKER
    for found, fit in zip(coils, fits):
        if found.device is not None:
            continue
        remaining = [key for key in fit if free[key]]
        if not remaining:
            if not found.reasons:
                found.reasons.append(f"no one-turn {MODEL} device left for this marker")
            continue
        key = min(remaining, key=lambda k: (len(fit[k][0]), fit[k][1]))
        found.device = free[key].pop(0)
        found.reasons += fit[key][0]

    for leftover in free.values():
        for name in leftover:
            device = next(d for d in candidates if d.name == name)
            lines.append(f"device {device.describe()}  FAIL no marker")
    extra = _congruence(coils, geometries, devices, centre) if congruent else []
    return Result(coils, lines, extra)


# CONGRUENCE

def _same(first, other, move):
    points = [(string, move * db.Point(x, y)) for string, x, y in first.texts]
    if tuple(sorted((string, point.x, point.y) for string, point in points)) != other.texts:
        return False
    return all((getattr(first, name).transformed(move) ^ getattr(other, name)).is_empty()
               for name in ("outline", "metal", "pins"))


def _turn(first, other, centre):
    """The turn in degrees that carries the first coil onto the other, about centre (x, y) in um if given, or None."""
    dbu = first.dbu
    for rotation in range(4):
        turn = db.Trans(rotation, False, 0, 0)
        if centre is None:
            move = db.Trans(other.outline.bbox().p1 - first.outline.transformed(turn).bbox().p1) * turn
        else:
            pivot = db.Point(round(centre[0] / dbu), round(centre[1] / dbu))
            move = db.Trans(pivot - db.Point(0, 0)) * turn * db.Trans(db.Point(0, 0) - pivot)
        if _same(first, other, move):
            return rotation * 90
    return None


def congruent_by_rotation(gds, top=None, centre=None):
    """True when every coil's marker, metal and IND pins are the first coil's turned by a multiple of 90 degrees.

    With centre (x, y) in um, the turn must be about that point.
    """
    _, geometries = _geometries(gds, top)
    return all(_turn(geometries[0], other, centre) is not None for other in geometries[1:])


def _figures(key):
    w, s, d = key
    return f"w={_um(w)} s={_um(s)} d={_um(d)}"


def _congruence(coils, geometries, devices, centre):
    """(text, passed) of every coil against the others of its group, and of every group of tank coils."""
    about = "" if centre is None else " about ({}, {}) um".format(*map(_um, centre))
    keys = {device.name: device.key for device in devices}
    findings, groups = [], {}
    for found, geometry in zip(coils, geometries):
        if found.device is None:
            x, y = found.place
            findings.append((f"congruence at ({_um(x)}, {_um(y)}) um  no device to group by", False))
        else:
            groups.setdefault(keys[found.device], []).append((found, geometry))

    # GROUPS OF EQUAL DEVICES
    # The reference is the coil that most others are turns of, and of those the first that passed on its own, so
    # that one odd coil fails on its own line.
    turns = {}
    for key, members in groups.items():
        table = [[0 if a is b else _turn(a, b, centre) for _, b in members] for _, a in members]
        reference = max(range(len(members)),
                        key=lambda i: (sum(t is not None for t in table[i]), members[i][0].passed, -i))
        rx, ry = members[reference][0].place
        for (found, _), rotation in zip(members, table[reference]):
            x, y = found.place
            turned = f"no turn of the coil at ({_um(rx)}, {_um(ry)}) um" if rotation is None \
                else f"coil at ({_um(rx)}, {_um(ry)}) um turned by {rotation}"
            findings.append((f"congruence at ({_um(x)}, {_um(y)}) um  {found.device}  {turned}{about}",
                             rotation is not None))
        turns[key] = table[reference]

    # TANK COILS, ONE AT EACH QUARTER TURN
    for key in sorted({device.key for device in devices if device.holder}):
        rotations = turns.get(key, [])
        placed = sorted(r for r in rotations if r is not None)
        reasons = []
        if len(rotations) != 4:
            reasons.append(f"{len(rotations)} coils where exactly 4 are required")
        if None in rotations:
            reasons.append(f"{rotations.count(None)} at no turn of the others")
        if len(set(placed)) != len(placed):
            reasons.append("two at the same turn")
        missing = [str(r) for r in (0, 90, 180, 270) if r not in placed]
        if missing:
            reasons.append(f"none at {', '.join(missing)}")
        text = f"tank coils {_figures(key)} at turns {', '.join(map(str, placed)) or 'none'}{about}"
        findings.append((text + "".join(", " + reason for reason in reasons), not reasons))
    return findings


# REPORT

def write_report(lines, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondloopsizer.layout.coilrules",
                                     description="Check that the TopMetal2 in every IND marker is the modelled coil.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--top")
    parser.add_argument("--report", required=True)
    parser.add_argument("--congruent", action="store_true",
                        help="also require the coils of equal devices congruent under 90-degree turns, and the "
                             "tank coils of the subcircuits at the four turns")
    parser.add_argument("--centre", nargs=2, type=float, metavar=("X", "Y"), help="the turns are about this point (um)")
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.gds, arguments.schematic, arguments.top,
                       congruent=arguments.congruent or arguments.centre is not None, centre=arguments.centre)
    except (CoilRulesError, LayerError) as error:
        write_report([f"cannot check: {error}", "FAIL"], arguments.report)
        print(f"coilrules: {error}", file=sys.stderr)
        return 2
    write_report(result.lines(), arguments.report)
    print(result.lines()[-1])
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
