import argparse
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

from . import corners as cornerlib
from . import kit, ngspice, post, schematic, studies
from .waveform import MeasureError

GENERATOR = "python -m ondloopsizer.density"
NETLIST = Path("cells/vco.spice")
SIZING = Path("build/vco/sizing.json")
REPORT = Path("build/vco/density.txt")
WORK = Path("build/vco/density")
PREFIX = "xdut"
VTUNE_V = studies.NOMINAL_VTUNE
TIMEOUT_S = 300
CANNOT = "density FAIL cannot check: "


class DensityError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Transistor:
    path: str        # xdut.xq0.xcore, as ngspice names the instance
    nx: int
    m: int
    banded: bool

    @property
    def name(self):
        return self.path.removeprefix(f"{PREFIX}.")

    @property
    def emitters(self):
        return self.nx * self.m

    @property
    def vector(self):
        return f"@q.{self.path}.qnpn13g2[ic]"


@dataclasses.dataclass(frozen=True)
class Row:
    transistor: Transistor
    ic_ma: float

    @property
    def per_emitter_ma(self):
        return self.ic_ma / self.transistor.emitters


@dataclasses.dataclass(frozen=True)
class Judgement:
    band: tuple
    rows: list
    failed: list
    nearest_low: Row          # banded HBT closest to the low edge
    nearest_high: Row


# SIZING

def read_band(path):
    """The sizer's band of collector current per emitter in mA, low and high."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path} does not exist")
    try:
        sizing = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DensityError(f"{path} cannot be read: {error}") from None
    try:
        band = sizing["core"]["band_ma_per_emitter"]
    except (KeyError, TypeError):
        raise DensityError(f"{path} has no core.band_ma_per_emitter") from None
    if not isinstance(band, list) or len(band) != 2 or \
            not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in band):
        raise DensityError(f"{path}: core.band_ma_per_emitter is not a pair of numbers: {band!r}")
    low, high = (float(value) for value in band)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise DensityError(f"{path}: the band {low} to {high} mA per emitter is empty or not positive")
    return low, high


# NETLIST

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"the {what} {path} does not exist")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DensityError(f"the {what} {path} cannot be read: {error}") from None


def parameters(text):
    """{(cell, instance): {name: value}} of every npn13G2 line inside a subcircuit, in lower case."""
    found, cell = {}, None
    for line in post.logical_lines(text):
        items = post.words(line)
        if items[0] == ".subckt" and len(items) > 1:
            cell = items[1]
        elif items[0] == ".ends":
            cell = None
        elif cell is not None and items[0].startswith("x") and post.positional(items)[-1] == post.HBT:
            found[(cell, items[0])] = dict(item.split("=", 1) for item in items if "=" in item)
    return found


def count(value, name, path):
    try:
        number = studies.spice_number(value.strip("{}'\""))
    except studies.StudyError:
        raise DensityError(f"{path} has {name}={value}, which is not a number") from None
    if number != int(number) or number < 1:
        raise DensityError(f"{path} has {name}={value}, which is not a whole count of at least one")
    return int(number)


def key(path):
    """The schematic path of a device, with the part suffix of a device drawn as parallel parts dropped."""
    head, _, last = path.rpartition(".")
    return f"{head}.{post.role(last)}" if head else post.role(last)


def hbts(text):
    """Every npn13G2 under the vco cell, with the parameters of its line."""
    try:
        devices = [device for device in post.flatten(text, prefix=PREFIX) if device.model == post.HBT]
    except MeasureError as error:
        raise DensityError(str(error)) from None
    lines = parameters(text)
    found = []
    for device in devices:
        # An extracted netlist of the whole VCO names its devices by their schematic paths (xq0.xcore), so the
        # instance is the longest name of its cell that ends the device's path.
        names = [name for cell, name in lines if cell == device.cell and device.path.endswith(f".{name}")]
        if not names:
            raise DensityError(f"no npn13G2 line of {device.cell} gives {device.path}")
        found.append((device.path, lines[(device.cell, max(names, key=len))]))
    return found


def transistors(text, reference, source="the netlist"):
    """The npn13G2 of the netlist, each marked banded when the reference schematic holds it in the quarter cell."""
    try:
        expected = {device.path: device.cell == schematic.QUARTER
                    for device in post.flatten(reference, prefix=PREFIX) if device.model == post.HBT}
    except MeasureError as error:
        raise DensityError(f"the schematic: {error}") from None
    banded = {path for path, inside in expected.items() if inside}
    if not banded:
        raise DensityError(f"the schematic holds no npn13G2 in {schematic.QUARTER}, so no HBT is banded")

    found = []
    for path, values in hbts(text):
        if key(path) not in expected:
            raise DensityError(f"{source}: {path} is not in the schematic, so its band is unknown")
        if "nx" not in values:
            raise DensityError(f"{source}: {path} has no Nx")
        found.append(Transistor(path, count(values["nx"], "Nx", source), count(values.get("m", "1"), "m", source),
                                expected[key(path)]))
    absent = sorted(banded - {key(transistor.path) for transistor in found})
    if absent:
        raise DensityError(f"{source} lacks {len(absent)} of the {len(banded)} banded HBTs: {', '.join(absent)}")
    return found


# OPERATING POINT

def deck(corner, netlist_name, transistors, bench):
    """The osc bench's supplies and terminations at one corner and the nominal tuning voltage, with an op."""
    elements = [re.sub(r"^(\s*\.param\s+vtune\s*=\s*)\S+", rf"\g<1>{VTUNE_V:g}", line, flags=re.I)
                for line in bench.elements]
    if not any(line.split()[:1] == [PREFIX] for line in elements if line.strip()):
        raise DensityError(f"the osc bench has no {PREFIX} instance")
    probes = []
    for k, transistor in enumerate(transistors):
        probes += [f"let ic_{k} = {transistor.vector}", f'echo "ic_{k} = $&ic_{k}"']
    return "\n".join([f"* npn13G2 current density at {corner.name}", corner.header().rstrip("\n"),
                      f".include {studies.INDUCTOR_MODEL.resolve()}", f".include {netlist_name}", *elements, "",
                      ".control", "op", *probes, ".endc", ".end", ""])


def currents(log, transistors):
    """Collector current in A of every transistor, by path, from the figures that the deck echoes."""
    figures = ngspice.figures(log)
    missing = [transistor.path for k, transistor in enumerate(transistors) if f"ic_{k}" not in figures]
    if missing:
        raise DensityError(f"the operating point gives no collector current for {', '.join(missing)}")
    return {transistor.path: figures[f"ic_{k}"] for k, transistor in enumerate(transistors)}


def operating_point(netlist_text, corner, transistors, work):
    if not studies.INDUCTOR_MODEL.is_file():
        raise DensityError(f"{studies.INDUCTOR_MODEL} is missing")
    try:
        bench = studies.read_bench()
    except studies.StudyError as error:
        raise DensityError(f"the osc bench: {error}") from None
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "vco.spice").write_text(netlist_text)
    try:
        log = ngspice.run(deck(corner, "vco.spice", transistors, bench), work, name="density", timeout=TIMEOUT_S)
    except ngspice.SimulationError as error:
        written = work / "density.out"
        details = re.findall(r"^Error: no such device.*$", written.read_text(), re.M) if written.is_file() else []
        raise DensityError(f"{error}{': ' + '; '.join(details) if details else ''}") from None
    return currents(log, transistors)


# VERDICT

def judge(transistors, found, band):
    """Every HBT's current per emitter against the band; only banded HBTs can fail."""
    low, high = band
    rows = []
    for transistor in transistors:
        if transistor.path not in found:
            raise DensityError(f"no collector current for {transistor.path}")
        current = found[transistor.path]
        if not math.isfinite(current):
            raise DensityError(f"the collector current of {transistor.path} is not a finite number")
        rows.append(Row(transistor, current * 1e3))
    banded = [row for row in rows if row.transistor.banded]
    if not banded:
        raise DensityError("no banded HBT to check")
    failed = [row for row in banded if not low <= row.per_emitter_ma <= high]
    return Judgement(band, rows, failed, min(banded, key=lambda row: row.per_emitter_ma - low),
                     min(banded, key=lambda row: high - row.per_emitter_ma))


def row_line(row, band, width):
    transistor = row.transistor
    emitters = f"Nx {transistor.nx}" + (f" m {transistor.m}" if transistor.m != 1 else "")
    figures = f"{transistor.name:<{width}}  {emitters:<6}  Ic {row.ic_ma:8.4f} mA  {row.per_emitter_ma:7.4f} mA per emitter"
    if not transistor.banded:
        return f"{figures}  outside the band's scope (bias reference)"
    verdict = "PASS" if band[0] <= row.per_emitter_ma <= band[1] else "FAIL"
    return f"{figures}  band {band[0]:.4f} to {band[1]:.4f}  {verdict}"


def margin_text(row, edge):
    margin = abs(row.per_emitter_ma - edge)
    return f"{margin:.4f} mA ({100 * margin / edge:.1f}%) at {row.transistor.name}"


def verdict_lines(judgement):
    low, high = judgement.band
    width = max(len(row.transistor.name) for row in judgement.rows)
    lines = [row_line(row, judgement.band, width) for row in judgement.rows]
    lines.append(f"least margin to the low edge {margin_text(judgement.nearest_low, low)}, "
                 f"to the high edge {margin_text(judgement.nearest_high, high)}")
    if judgement.failed:
        outside = [f"{row.transistor.name} {row.per_emitter_ma:.4f} mA per emitter "
                   + (f"under {low:.4f}" if row.per_emitter_ma < low else f"over {high:.4f}") for row in judgement.failed]
        banded = sum(row.transistor.banded for row in judgement.rows)
        lines.append(f"density FAIL {len(judgement.failed)} of {banded} banded HBTs outside the band: {', '.join(outside)}")
    else:
        lines.append("density PASS")
    return lines


# COMMAND

def check(arguments):
    """Exit code and report lines of one check."""
    title = f"npn13G2 current density of {arguments.netlist} at {arguments.corner}"
    try:
        band = read_band(arguments.sizing)
        text = read_text(arguments.netlist, "netlist")
        reference = text if Path(arguments.schematic).resolve() == Path(arguments.netlist).resolve() \
            else read_text(arguments.schematic, "schematic")
        found = transistors(text, reference, arguments.netlist)
        corners = cornerlib.read()
        if arguments.corner not in corners:
            raise DensityError(f"no corner {arguments.corner}, the specification has {', '.join(corners)}")
        corner = corners[arguments.corner]
        judgement = judge(found, operating_point(text, corner, found, arguments.work), band)
    except (DensityError, MeasureError, cornerlib.CornerError, kit.KitError, OSError) as error:
        return 2, [title, f"{CANNOT}{error}"]
    lines = [f"{title} (vcc {corner.vdd:g} V, vtune {VTUNE_V:g} V), band {band[0]:.4f} to {band[1]:.4f} mA per emitter "
             f"from {arguments.sizing}"]
    lines += verdict_lines(judgement)
    return (1 if judgement.failed else 0), lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Check the collector current per emitter of every "
                                     "banded npn13G2 of the VCO at its operating point against the sizer's band.")
    parser.add_argument("--netlist", default=str(NETLIST), help="the schematic or an extracted netlist of the vco cell")
    parser.add_argument("--schematic", default=str(NETLIST), help="the schematic that says which HBTs are banded")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--work", default=str(WORK))
    arguments = parser.parse_args(argv)

    code, lines = check(arguments)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if code == 2:
        print(f"density: {lines[-1].removeprefix(CANNOT)}", file=sys.stderr)
    try:
        report = Path(arguments.report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(text)
    except OSError as error:
        print(f"density: cannot write {arguments.report}: {error}", file=sys.stderr)
        return 2
    return code


if __name__ == "__main__":
    sys.exit(main())
