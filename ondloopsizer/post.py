import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import waveform
from .waveform import MeasureError

TOP = "vco"
DECK_NETS = ("out0", "out90", "out180", "out270", "out160p", "out160n", "vtune", "vcc", "0")
OUTPUTS = ("v(load0)", "v(load90)", "v(load180)", "v(load270)")
DIFFERENTIAL = ("v(load160p)", "v(load160n)")
SUPPLY = "i(vvcc)"
TUNE = "v(vtune)"
LOAD_OHM = 50.0
DIFFERENTIAL_OHM = 100.0
GROUND = {"0", "gnd"}

HBT = "npn13g2"
THIN_OXIDE = {"sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = {"npn13g2": ("c", "b", "e", "bn"), "sg13_lv_nmos": ("d", "g", "s", "b"),
             "sg13_lv_pmos": ("d", "g", "s", "b")}
QUARTER = "vco_quarter"
CORE, TAIL = "xcore", "xtail"
PART = re.compile(r"^(x[a-z]+)(?:_\d+)?$")  # a device drawn as parallel parts keeps its role: xcore_1, xcore_2

# Subcircuits of the kit and our own coil model that the flattening may leave alone
OTHER_DEVICES = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv",
    "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2",
    "nmoscl_4", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1",
    "pnpmpa", "ptap1", "rhigh", "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos",
    "sg13_hv_pmos", "sg13_hv_svaricap", "inductor2",
}


@dataclasses.dataclass(frozen=True)
class Device:
    path: str       # xdut.xq0.xcore
    cell: str       # subcircuit that holds the instance
    model: str
    nodes: dict     # terminal to raw node name, "0" for ground

    @property
    def name(self):
        return self.path.rsplit(".", 1)[-1]


# NETLIST

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r";|\$\s", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("the netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def words(line):
    """Split a line at blanks outside braces and quotes, with 'name = value' joined into one word."""
    line = re.sub(r"\s*=\s*", "=", line.lower())
    found, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
            continue
        current += char
    if quote or depth:
        raise MeasureError(f"unbalanced braces or quotes in: {line}")
    if current:
        found.append(current)
    return found


def positional(items):
    """The words before the first parameter."""
    kept = []
    for item in items:
        if "=" in item or item == "params:":
            break
        kept.append(item)
    return kept


def parse(text):
    """Subcircuits as {name: (ports, [instance words])} and the global nets."""
    cells, globals_, current = {}, set(), None
    for line in logical_lines(text):
        items = words(line)
        head = items[0]
        if head == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {items[1]} opens inside {current}")
            if len(items) < 2:
                raise MeasureError("a .subckt line without a name")
            current = items[1]
            if current in cells:
                raise MeasureError(f"subcircuit {current} is defined twice")
            cells[current] = (positional(items[2:]), [])
        elif head == ".ends":
            if current is None:
                raise MeasureError(".ends outside a subcircuit")
            current = None
        elif head == ".global":
            globals_.update(items[1:])
        elif head.startswith("."):
            continue
        elif current is not None:
            if head.startswith("x"):
                cells[current][1].append(positional(items))
            elif set(items) & set(TERMINALS):
                raise MeasureError(f"kit device {head} in {current} is not an x instance")
    if current is not None:
        raise MeasureError(f"subcircuit {current} is not closed")
    return cells, globals_


def role(name):
    match = PART.match(name.lower())
    return match.group(1) if match else name.lower()


def flatten(text, top=TOP, nets=DECK_NETS, prefix="xdut"):
    """Every npn13G2 and sg13_lv device under the top cell, with the raw names of its nodes."""
    cells, globals_ = parse(text)
    if top not in cells:
        raise MeasureError(f"the netlist has no subcircuit {top}")
    ports = cells[top][0]
    if len(ports) != len(nets):
        raise MeasureError(f"{top} has {len(ports)} ports, the testbench connects {len(nets)}")

    devices = []

    def descend(cell, path, mapping, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit {cell} instantiates itself")

        def node(net):
            if net in GROUND:
                return "0"
            if net in mapping:
                return mapping[net]
            if net in globals_:
                return net
            return f"{path}.{net}"

        for items in cells[cell][1]:
            if len(items) < 2:
                raise MeasureError(f"instance {items[0]} in {cell} names no subcircuit")
            name, connected, model = items[0], items[1:-1], items[-1]
            where = f"{path}.{name}"
            if model in cells:
                inner = cells[model][0]
                if len(inner) != len(connected):
                    raise MeasureError(f"{where} connects {len(connected)} nets to the {len(inner)} ports of {model}")
                descend(model, where, {port: node(net) for port, net in zip(inner, connected)}, depth + 1)
            elif model in TERMINALS:
                terminals = TERMINALS[model]
                if len(connected) != len(terminals):
                    raise MeasureError(f"{where} connects {len(connected)} nets to a {model} of {len(terminals)} terminals")
                devices.append(Device(where, cell, model, {t: node(net) for t, net in zip(terminals, connected)}))
            elif model not in OTHER_DEVICES:
                raise MeasureError(f"{where} instantiates {model}, which neither the netlist nor the kit defines")

    descend(top, prefix, {port: net for port, net in zip(ports, nets)}, 0)
    return devices


# FIGURES

def node_vector(node):
    return None if node == "0" else f"v({node})"


def voltage(vectors, node, samples):
    return np.zeros(samples) if node == "0" else vectors[node_vector(node)]


def in_quarter(device):
    """True for a device of the quarter cell, in the schematic or flattened by an extraction (xdut.xq0.xcore)."""
    inner = device.path.lower().split(".")[1:-1]
    return device.cell == QUARTER or (len(inner) == 1 and re.fullmatch(r"x?q\d+", inner[0]) is not None)


def device_peaks(devices, vectors, samples):
    """Largest Vce of every npn13G2, largest Vbc of the core HBTs, least Vce of the tail HBTs and
    largest gate voltage to any other terminal of the thin-oxide devices, over the whole record."""
    def across(device, a, b):
        return voltage(vectors, device.nodes[a], samples) - voltage(vectors, device.nodes[b], samples)

    hbts = [device for device in devices if device.model == HBT]
    cores = [device for device in hbts if in_quarter(device) and role(device.name) == CORE]
    tails = [device for device in hbts if in_quarter(device) and role(device.name) == TAIL]
    thin = [device for device in devices if device.model in THIN_OXIDE]
    for group, what in ((hbts, "npn13G2"), (cores, f"core npn13G2 ({CORE} in {QUARTER})"),
                        (tails, f"tail npn13G2 ({TAIL} in {QUARTER})"), (thin, "sg13_lv device")):
        if not group:
            raise MeasureError(f"the netlist holds no {what}")

    return {
        "vce_peak_v": waveform.largest(np.max(across(d, "c", "e")) for d in hbts),
        "vbc_peak_v": waveform.largest(np.max(across(d, "b", "c")) for d in cores),
        "tail_vce_min_v": waveform.smallest(np.min(across(d, "c", "e")) for d in tails),
        "vlv_peak_v": waveform.largest(np.max(np.abs(across(d, "g", other))) for d in thin for other in "dsb"),
    }


def osc_figures(path, devices):
    """The figures of one osc raw file, in the order they are printed."""
    device_names = sorted({node_vector(node) for device in devices for node in device.nodes.values()} - {None})
    names = [*OUTPUTS, *DIFFERENTIAL, SUPPLY, TUNE]
    try:
        time, vectors = waveform.read(path, names + [name for name in device_names if name not in names])
    except waveform.MissingVector as error:
        owners = sorted(device.path for device in devices
                        if any(node_vector(node) in error.names for node in device.nodes.values()))
        raise MeasureError(f"{error}{' (nodes of ' + ', '.join(owners) + ')' if owners else ''}") from None

    found = waveform.oscillation(time, [vectors[name] for name in OUTPUTS])
    differential = vectors[DIFFERENTIAL[0]] - vectors[DIFFERENTIAL[1]]
    swing = waveform.smallest(found.amplitudes)
    figures = {
        "f0_ghz": found.frequency / 1e9,
        "quad_err_deg": found.error,
        "sequence": found.sequence,
        "icore_ma": -waveform.average(time, vectors[SUPPLY], found.start, found.stop) * 1e3,
        "swing_min_mv": swing * 1e3,
        "imbalance_db": 20 * np.log10(waveform.largest(found.amplitudes) / swing),
    }
    figures.update(device_peaks(devices, vectors, time.size))
    figures["pout_dbm"] = waveform.power_dbm(swing, LOAD_OHM)
    figures["p2_dbm"] = waveform.power_dbm(waveform.harmonic(time, differential, found.bounds, 2), DIFFERENTIAL_OHM)
    figures["vtune_v"] = waveform.average(time, vectors[TUNE], found.start, found.stop)
    return figures


def tune_point(path):
    """Mean tuning voltage and frequency of one tune raw file."""
    time, vectors = waveform.read(path, [*OUTPUTS, TUNE])
    found = waveform.oscillation(time, [vectors[name] for name in OUTPUTS])
    return waveform.average(time, vectors[TUNE], found.start, found.stop), found.frequency


def tuning(points):
    """Band figures from (vtune in V, f0 in Hz) pairs at the two ends of the tuning range."""
    if len(points) != 2:
        raise MeasureError(f"{len(points)} tuning points, two are needed")
    low, high = sorted(points)
    if high[0] - low[0] < 1e-3:
        raise MeasureError(f"both tune runs sit at {low[0]:.4g} V")
    frequencies = [point[1] for point in points]
    f_min, f_max = waveform.smallest(frequencies), waveform.largest(frequencies)
    return {
        "f_min_ghz": f_min / 1e9,
        "f_max_ghz": f_max / 1e9,
        "range_pct": 100 * (f_max - f_min) / ((f_max + f_min) / 2),
        "kvco_ghz_per_v": (high[1] - low[1]) / 1e9 / (high[0] - low[0]),
    }


# FILES

def indexed(folder, stem):
    """stem_N.raw files of a folder in the order of N."""
    found = []
    for path in Path(folder).glob(f"{stem}_*.raw"):
        if match := re.fullmatch(rf"{stem}_(\d+)\.raw", path.name):
            found.append((int(match.group(1)), path))
    if not found:
        raise MeasureError(f"no {stem}_N.raw in {folder}")
    return [path for _, path in sorted(found)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set")
    return Path(value)


def lines(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def checked(figures, source):
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise MeasureError(f"{source} gives no finite {', '.join(bad)}")
    return figures


def run_osc():
    folder = environment("SIGNOFF_DIR")
    netlist = environment("SIGNOFF_NETLIST")
    if not netlist.is_file():
        raise MeasureError(f"{netlist} does not exist")
    devices = flatten(netlist.read_text())
    # Every run is measured, so that a run that fails does not hide the others in the log; any failure still fails.
    failures = []
    for path in indexed(folder, "osc"):
        try:
            figures = checked(osc_figures(path, devices), path.name)
        except MeasureError as error:
            failures.append(f"{path.name}: {error}")
            continue
        sys.stdout.write(lines(figures))
        sys.stdout.flush()
    if failures:
        raise MeasureError("; ".join(failures))


def run_tune():
    folder = environment("SIGNOFF_DIR")
    points = []
    for name in ("tune_1.raw", "tune_2.raw"):
        try:
            points.append(tune_point(folder / name))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    sys.stdout.write(lines(checked(tuning(points), "the tune runs")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ondloopsizer.post",
                                     description="Print the figures of the osc or tune bench from its raw files.")
    parser.add_argument("bench", choices=["osc", "tune"])
    arguments = parser.parse_args(argv)
    try:
        run_osc() if arguments.bench == "osc" else run_tune()
    except MeasureError as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
