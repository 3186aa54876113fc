import argparse
import dataclasses
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from .. import kit
from . import load

LIBRARY = "SG13_dev"

# Schematic model: (PCell, parameters passed on as strings in um)
PCELLS = {"npn13g2": ("npn13G2", ("Nx",)), "sg13_lv_nmos": ("nmos", ("w", "l", "ng")),
          "sg13_hv_nmos": ("nmosHV", ("w", "l", "ng")), "sg13_hv_pmos": ("pmosHV", ("w", "l", "ng")),
          "cap_cmim": ("cmim", ("w", "l")), "rppd": ("rppd", ("w", "l"))}
SCALES = {"u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9, "m": 1e3}  # to um; no suffix is metres
TERMINALS = {"npn13G2": 4, "nmos": 4, "nmosHV": 4, "pmosHV": 4, "cmim": 2, "rppd": 3}


class DeviceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    pcell: str
    parameters: tuple  # ((name, value as the PCell takes it), ...)

    @property
    def name(self):
        words = [self.pcell] + [f"{key}{value.rstrip('u')}" for key, value in self.parameters]
        return "_".join(words).replace(".", "p")


def _um(text):
    """A size in um. Unlike SPICE, a trailing word after the scale is refused rather than ignored."""
    match = re.fullmatch(r"([0-9.eE+-]+)([unpfm]?)", text)
    if not match:
        raise DeviceError(f"cannot read the size {text}")
    try:
        return float(match.group(1)) * SCALES.get(match.group(2), 1e6)
    except ValueError:
        raise DeviceError(f"cannot read the size {text}") from None


def from_line(line):
    """The device of one schematic instance line, or None for a line that names no kit PCell."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    values = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
    model = next((word for word in words[1:] if "=" not in word and word.lower() in PCELLS), None)
    if model is None:
        return None
    pcell, keys = PCELLS[model.lower()]
    parameters = []
    for key in keys:
        value = values.get(key.lower())
        if value is None:
            raise DeviceError(f"{words[0]}: {model} without {key}")
        if key in ("Nx", "ng"):
            parameters.append((key, str(int(value))))
        else:
            parameters.append((key, f"{_um(value):g}u"))
    nodes = len([word for word in words[1:] if "=" not in word]) - 1
    if nodes != TERMINALS[pcell]:
        raise DeviceError(f"{words[0]}: {model} has {nodes} nodes, not {TERMINALS[pcell]}")
    return Device(pcell, tuple(parameters))


def from_schematic(path):
    """Every distinct kit device of a netlist, in the order first met."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"no schematic at {path}")
    found = {}
    for line in path.read_text().splitlines():
        device = from_line(line.split("*")[0] if not line.startswith("*") else "")
        if device is not None:
            found.setdefault(device.name, device)
    if not found:
        raise DeviceError(f"{path} names no kit device")
    return list(found.values())


# PCELL RUN

SCRIPT = """
import json
import pya

specs = json.loads({specs!r})
library = pya.Library.library_by_name({library!r})
if library is None:
    raise SystemExit("no PCell library {library}")
layout = pya.Layout()
layout.dbu = 0.001
for name, pcell, given in specs:
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise SystemExit("the library has no PCell " + pcell)
    known = {{p.name: p.default for p in declaration.get_parameters()}}
    unknown = set(given) - set(known)
    if unknown:
        raise SystemExit(pcell + " has no parameter " + ", ".join(sorted(unknown)))
    known.update(given)
    variant = layout.cell(layout.add_pcell_variant(library, library.layout().pcell_id(pcell), known))
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    if cell.bbox().empty():
        raise SystemExit(name + " came out empty")
for cell in list(layout.each_cell()):
    if cell.name not in [spec[0] for spec in specs] and cell.parent_cells() == 0:
        layout.delete_cell(cell.cell_index())
layout.write({out!r})
print("written", len(specs))
"""


def build(devices, out, work, timeout=300):
    """Run the kit's PCells in KLayout for every device and write them, one flat cell each, to one GDS."""
    out, work = Path(out), Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    specs = [(device.name, device.pcell, dict(device.parameters)) for device in devices]
    script = work / "devices.py"
    script.write_text(SCRIPT.format(specs=json.dumps(specs), library=LIBRARY, out=str(out.resolve())))
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()))
    if out.exists():
        out.unlink()
    try:
        done = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except FileNotFoundError:
        raise DeviceError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"KLayout ran past {timeout} s") from None
    (work / "devices.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise DeviceError(f"KLayout wrote no device library, see {work / 'devices.log'}")
    layout = db.Layout()
    layout.read(str(out))
    missing = [device.name for device in devices if layout.cell(device.name) is None]
    if missing:
        raise DeviceError(f"the device library lacks {', '.join(missing)}")
    return out


# TERMINALS

def _boxes(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return sorted((box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
                  for box in (polygon.bbox() for polygon in region.each()))


def terminals(layout, cell):
    """{terminal: [box in um, ...]} of a device cell, on the metal that the PCell draws for it."""
    layers = load()
    pcell = cell.name.split("_")[0]
    metal1 = _boxes(layout, cell, layers["metal1"])
    if pcell == "npn13G2":
        emitter = _boxes(layout, cell, layers["metal2"])
        rails = sorted(metal1, key=lambda box: box[2] - box[0], reverse=True)[:2]
        if len(rails) != 2 or len(emitter) != 1:
            raise DeviceError(f"{cell.name}: no collector and base rails or no emitter")
        rails.sort(key=lambda box: box[1])
        return {"c": [rails[1]], "b": [rails[0]], "e": emitter}
    if pcell == "cmim":
        top, bottom = _boxes(layout, cell, layers["topmetal1"]), _boxes(layout, cell, layers["metal5"])
        if len(top) != 1 or len(bottom) != 1:
            raise DeviceError(f"{cell.name}: no plates")
        return {"top": top, "bottom": bottom}
    if pcell == "rppd":
        ends = sorted(metal1, key=lambda box: box[1])
        if len(ends) != 2:
            raise DeviceError(f"{cell.name}: {len(ends)} contact heads, not 2")
        return {"a": [ends[0]], "b": [ends[1]]}
    if pcell in ("nmos", "nmosHV", "pmosHV"):
        strips = sorted(metal1, key=lambda box: box[0])
        gates = _boxes(layout, cell, layers["gatpoly"])
        if len(strips) < 2 or not gates:
            raise DeviceError(f"{cell.name}: no source and drain strips")
        return {"s": strips[0::2], "d": strips[1::2], "g": sorted(gates)}
    raise DeviceError(f"{cell.name}: no terminal rule for {pcell}")


def read(path):
    layout = db.Layout()
    if not Path(path).is_file():
        raise DeviceError(f"no device library at {path}")
    layout.read(str(path))
    return layout


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondloopsizer.layout.devices",
                                     description="Write the kit devices of a schematic from the kit's PCells")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", required=True)
    arguments = parser.parse_args(argv)
    try:
        devices = from_schematic(arguments.schematic)
        build(devices, arguments.out, arguments.work)
    except (DeviceError, kit.KitError) as error:
        print(f"device library failed: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.out}: {len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
