import argparse
import dataclasses
import hashlib
import json
import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import corners as cornerlib
from . import kit, ngspice, post, schematic, spiral, transient, waveform
from .waveform import MeasureError

GENERATOR = "python -m ondloopsizer.studies"
NETLIST = Path("cells/vco.spice")
BENCH = Path("benches/osc.sp")
INDUCTOR_MODEL = Path("models/inductor2.spice")
HBT_LIBRARY = "sg13g2_hbt_mod.lib"
HBT = "npn13G2"
CORNERS = ("tt", "slow_hot", "fast_cold")
OUTPUTS = ("v(load0)", "v(load90)", "v(load180)", "v(load270)")
CENTRE_HZ = 80e9
RUN_TIMEOUT_S = 3600

NOMINAL_VTUNE = 1.65

# MODES
TUNING_ENDS = (0.5, 2.8)
MODES_STOP = 15e-9
MODES_START = 0.3e-9
ORDER_DELAY = 1e-12            # between the pulses of the first pair and those of the second
WINDOW_PERIODS = 20
SETTLED_DEG = 3.0
LAG_SLACK = 0.25               # share of a period by which a crossing may trail the end of its period

# GREENHOUSE
TANK_CELL = "vco_quarter"
TANK_COIL = "xcoil"
COIL_FREQUENCY_HZ = 80e9
DIAMETER_DIGITS = 2
BAND_ROWS = (                  # name, figure, sense, limit in GHz
    ("f_min", "f_min_ghz", "min", 70.0),
    ("f_max", "f_max_ghz", "max", 90.0),
    ("target_low", "f_min_ghz", "max", 79.0),
    ("target_high", "f_max_ghz", "min", 81.0),
)

# STAR
SIZING = Path("build/vco/sizing.json")
STAR_CELL = "vco"
STAR_CAPACITOR = "xcs"
MIM = "cap_cmim"
STAR_SCALES = (0.67, 1.0, 1.33)        # of the sized capacitor
STAR_RATIOS = (0.85, 1.15)             # in-phase resonance against the middle of the 2 f0 band at tt
STAR_VTUNES = (TUNING_ENDS[0], NOMINAL_VTUNE, TUNING_ENDS[1])
STAR_WITHIN_DEG = 3.0

class StudyError(RuntimeError):
    pass


def spice_number(word):
    try:
        return transient.spice_number(word)
    except transient.SettingError as error:
        raise StudyError(str(error)) from None


# NETLIST

def read_netlist(path):
    """The cell's netlist text, refused unless it holds the vco cell with its four bases and its HBTs."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path} cannot be read: {error}") from None
    try:
        cells, _ = post.parse(text)
        devices = post.flatten(text)
    except MeasureError as error:
        raise StudyError(f"{path}: {error}") from None
    nets = {net for items in cells[post.TOP][1] for net in items[1:-1]}
    missing = [f"base{k}" for k in range(4) if f"base{k}" not in nets]
    if missing:
        raise StudyError(f"{path}: the vco cell has no net {', '.join(missing)} for the kick")
    if not any(device.model == post.HBT for device in devices):
        raise StudyError(f"{path} holds no {HBT}")
    return text


def subcircuit_span(text, name):
    match = re.search(rf"^[ \t]*\.subckt[ \t]+{name}\b.*?^[ \t]*\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise StudyError(f"the netlist has no subcircuit {name}")
    return match.span()


def instance_lines(text, model):
    """Start and end of every instance line whose model word is the given one, comments left alone."""
    found = []
    for match in re.finditer(r"^[^\n]*", text, re.M):
        line = match.group(0)
        if not line.strip() or line.lstrip()[0] in "*+.":
            continue
        words = line.split(";")[0].split()
        if any(word.lower() == model.lower() for word in words[1:]):
            found.append(match.span())
    return found


def with_nqs(text):
    """The netlist with sw_nqs=1 on every npn13G2 line."""
    spans = instance_lines(text, HBT)
    if not spans:
        raise StudyError(f"the netlist holds no {HBT} line")
    pieces, last = [], 0
    for start, end in spans:
        line, separator, comment = text[start:end].partition(";")
        line = re.sub(r"\s+sw_nqs\s*=\s*\S+", "", line, flags=re.I).rstrip() + " sw_nqs=1"
        pieces += [text[last:start], f"{line} {separator}{comment}" if separator else line]
        last = end
    return "".join(pieces) + text[last:]


# TANK COIL

@dataclasses.dataclass(frozen=True)
class TankLine:
    coil: spiral.Coil
    start: int                 # span of the d value in the netlist text
    end: int


def coil_defaults(model_path=INDUCTOR_MODEL):
    model_path = Path(model_path)
    if not model_path.is_file():
        raise StudyError(f"{model_path} is missing")
    match = re.search(r"^\.subckt\s+inductor2\b([^\n]*)", model_path.read_text(), re.M | re.I)
    if not match:
        raise StudyError(f"{model_path} defines no inductor2")
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1))}


def tank_line(text, defaults):
    """The tank coil of the quarter cell, with the span of its d value."""
    first, last = subcircuit_span(text, TANK_CELL)
    lines = [span for span in instance_lines(text[first:last], "inductor2")
             if text[first + span[0]:first + span[1]].split()[0].lower() == TANK_COIL]
    if len(lines) != 1:
        raise StudyError(f"{TANK_CELL} holds {len(lines)} {TANK_COIL} inductor2 lines, one is needed")
    start, end = (first + k for k in lines[0])
    line = text[start:end]
    values = {match.group(1).lower(): match for match in re.finditer(r"\b(\w+)\s*=\s*(\S+)", line)}
    missing = [key for key in ("w", "s", "d", "nr_r") if key not in values]
    if missing:
        raise StudyError(f"the tank coil line lacks {', '.join(missing)}: {line.strip()}")
    octagon = values["octagon"].group(2) if "octagon" in values else defaults.get("octagon", "0")
    try:
        turns = spice_number(values["nr_r"].group(2))
        coil = spiral.Coil("octagon" if spice_number(octagon) else "square",
                           *(spice_number(values[key].group(2)) * 1e6 for key in ("w", "s", "d")), int(round(turns)))
    except spiral.CoilError as error:
        raise StudyError(f"the tank coil line {line.strip()!r}: {error}") from None
    d = values["d"]
    return TankLine(coil, start + d.start(2), start + d.end(2))


def greenhouse_netlist(text, defaults):
    """A copy of the netlist whose tank coil has the d at which the current sheet gives the Greenhouse inductance."""
    tank = tank_line(text, defaults)
    drawn = tank.coil
    target = spiral.greenhouse_inductance(drawn) * 1e12
    sized = spiral.size_for_inductance(target, drawn.w, drawn.s, drawn.turns, drawn.shape, COIL_FREQUENCY_HZ)
    diameter = round(sized.d, DIAMETER_DIGITS)
    edited = text[:tank.start] + f"{diameter:g}u" + text[tank.end:]
    equivalent = dataclasses.replace(drawn, d=diameter)
    return edited, {
        "shape": drawn.shape, "turns": drawn.turns, "w_um": drawn.w, "s_um": drawn.s, "d_drawn_um": drawn.d,
        "greenhouse_ph": round(target, 3),
        "sheet_drawn_ph": round(spiral.current_sheet_inductance(drawn) * 1e12, 3),
        "leff_drawn_ph": round(float(spiral.figures(drawn, COIL_FREQUENCY_HZ).leff) * 1e12, 3),
        "d_greenhouse_um": diameter,
        "sheet_greenhouse_ph": round(spiral.current_sheet_inductance(equivalent) * 1e12, 3),
        "leff_greenhouse_ph": round(float(spiral.figures(equivalent, COIL_FREQUENCY_HZ).leff) * 1e12, 3),
    }


# STAR CAPACITOR

@dataclasses.dataclass(frozen=True)
class StarSizing:
    capacitor_ff: float
    harmonic_ghz: float
    base_cm_ff: float
    leff_ph: float

    def resonance_ghz(self, capacitance_ff):
        """In-phase common-mode resonance of the S network, w^2 = (2 / L) (2 / Cs + 1 / (2 Cb))."""
        if not capacitance_ff > 0:
            raise StudyError(f"a star capacitor of {capacitance_ff} fF has no resonance")
        square = 2 / (self.leff_ph * 1e-12) * (2 / (capacitance_ff * 1e-15) + 1 / (2 * self.base_cm_ff * 1e-15))
        return math.sqrt(square) / (2 * math.pi) / 1e9

    def ratio(self, capacitance_ff):
        return self.resonance_ghz(capacitance_ff) / self.harmonic_ghz

    def capacitance_ff(self, ratio):
        """The star capacitor that puts the in-phase resonance at ratio of the 2 f0 middle."""
        omega = 2 * math.pi * ratio * self.harmonic_ghz * 1e9
        inverse = omega ** 2 * self.leff_ph * 1e-12 / 2 - 1 / (2 * self.base_cm_ff * 1e-15)
        if not inverse > 0:
            raise StudyError(f"no positive star capacitor puts the in-phase resonance at {ratio:g} of "
                             f"{self.harmonic_ghz:g} GHz, the bases alone resonate above it")
        return 2 / inverse * 1e15


def read_sizing(path=SIZING):
    """The star figures of the sizer's record and the tank coil's Leff."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StudyError(f"{path} cannot be read: {error}") from None
    places = {"capacitor_ff": "star", "harmonic_ghz": "star", "base_cm_ff": "star", "leff_ph": "tank_coil"}
    values = {}
    for key, section in places.items():
        table = document.get(section) if isinstance(document, dict) else None
        value = table.get(key) if isinstance(table, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{path} has no positive {section}.{key}")
        values[key] = float(value)
    return StarSizing(**values)


def star_line(text):
    """Start and end of the star capacitor line of the vco cell."""
    first, last = subcircuit_span(text, STAR_CELL)
    lines = [span for span in instance_lines(text[first:last], MIM)
             if text[first + span[0]:first + span[1]].split()[0].lower() == STAR_CAPACITOR]
    if len(lines) != 1:
        raise StudyError(f"{STAR_CELL} holds {len(lines)} {STAR_CAPACITOR} {MIM} lines, one is needed")
    return tuple(first + k for k in lines[0])


def star_size(text):
    """Width and length of the netlist's star capacitor in um, and its capacitance at the typical corner."""
    start, end = star_line(text)
    line = text[start:end].split(";")[0]
    sizes = {}
    for key in ("w", "l"):
        found = re.findall(rf"\b{key}\s*=\s*(\S+)", line, re.I)
        if len(found) != 1:
            raise StudyError(f"the star capacitor line needs one {key}: {line.strip()}")
        sizes[key] = spice_number(found[0]) * 1e6
    area, edge = schematic.MIM_AREA_FF_UM2, schematic.MIM_EDGE_FF_UM
    return sizes["w"], sizes["l"], area * sizes["w"] * sizes["l"] + 2 * edge * (sizes["w"] + sizes["l"])


def star_netlist(text, capacitance_ff):
    """A copy of the netlist whose star capacitor is the square cap_cmim of capacitance_ff, and its side."""
    start, end = star_line(text)

    # a line without one w and one l is refused
    star_size(text)
    try:
        side = schematic.mim_side(capacitance_ff)
    except schematic.SchematicError as error:
        raise StudyError(str(error)) from None
    line, separator, comment = text[start:end].partition(";")
    line = re.sub(r"\b(w|l)(\s*=\s*)\S+", lambda match: f"{match.group(1)}{match.group(2)}{side:g}u", line,
                  flags=re.I)
    return text[:start] + line + separator + comment + text[end:], side


# HBT MODEL

def hbt_settings(netlist_text):
    """Defaults of sw_nqs and selft in the kit's npn13G2, the model lines they switch, and what the netlist sets."""
    library = kit.models() / HBT_LIBRARY
    text = library.read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{HBT}\s.*?^\.ends\s+{HBT}\b", text, re.M | re.S)
    if not match:
        raise StudyError(f"{library} has no subcircuit {HBT}")
    body = re.sub(r"\n\+", " ", match.group(0))
    defaults = {}
    for line in body.splitlines():
        if line.lower().startswith(".param"):
            defaults.update({key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:])})
    switched = {}
    for name in ("td", "rth"):
        found = re.search(rf"\b{name}\s*=\s*'([^']+)'", body)
        if not found:
            raise StudyError(f"{library}: the {HBT} model has no {name}")
        switched[name] = found.group(1)
    missing = [key for key in ("sw_nqs", "selft") if key not in defaults]
    if missing:
        raise StudyError(f"{library}: {HBT} has no default for {', '.join(missing)}")

    spans = instance_lines(netlist_text, HBT)
    set_on_lines = {key: sorted({value for start, end in spans
                                 for value in re.findall(rf"\b{key}\s*=\s*(\S+)", netlist_text[start:end], re.I)})
                    for key in ("sw_nqs", "selft")}
    emitters = sorted({int(spice_number(value)) for start, end in spans
                       for value in re.findall(r"\bnx\s*=\s*(\S+)", netlist_text[start:end], re.I)})

    def evaluate(expression, **values):
        # The kit's expressions are plain arithmetic in Nx and the two switches, which Python reads as they are.
        return eval(expression, {"__builtins__": {}}, values)

    return {
        "library": str(library),
        "defaults": {key: defaults[key] for key in ("sw_nqs", "selft")},
        "switched": switched,
        "netlist": set_on_lines,
        "td_s": {f"sw_nqs={k}": evaluate(switched["td"], sw_nqs=k, Nx=4) for k in (0, 1)},
        "rth_k_per_w": {f"Nx={nx}": round(evaluate(switched["rth"], selft=spice_number(defaults["selft"]), Nx=nx), 1)
                    for nx in emitters},
    }


# BENCH

@dataclasses.dataclass(frozen=True)
class Bench:
    elements: tuple            # every line but the title, the setting, the kick, the control block and .end
    kicks: tuple               # (base index, line prefix before the delay, delay in s, rest of the line)
    setting: transient.Setting


KICK = re.compile(r"^(ikick\w*\s+\S+\s+xdut\.base(\d)\s+pulse\(\s*\S+\s+\S+\s+)(\S+)(.*)$", re.I)
INCLUDE = re.compile(r"^\.include\s+[\"']?(\S+?)[\"']?\s*$", re.I)
OWN_SETTING = re.compile(r"^\.(tran\b|options?\b.*\b(method|reltol)\s*=)", re.I)


def read_bench(path=BENCH, setting_path=transient.SETTING):
    """The bench's elements and kick, with the transient setting that it includes."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    try:
        setting = transient.read(setting_path)
    except transient.SettingError as error:
        raise StudyError(str(error)) from None
    lines = path.read_text().splitlines()[1:]
    elements, kicks, control, includes, inside = [], [], [], [], False
    for line in lines:
        stripped = line.strip().lower()
        if stripped == ".control":
            inside = True
        elif stripped == ".endc":
            inside = False
        elif inside:
            control.append(stripped)
        elif stripped == ".end":
            break
        elif match := KICK.match(line.strip()):
            kicks.append((int(match.group(2)), match.group(1), spice_number(match.group(3)), match.group(4)))
        elif (match := INCLUDE.match(line.strip())) and Path(match.group(1)).name == transient.SETTING.name:
            # signoff and ngspice resolve the include from the project's root
            if Path(match.group(1)) != transient.SETTING:
                raise StudyError(f"{path} includes {match.group(1)}, not the setting {transient.SETTING}")
            includes.append(match.group(1))
        elif OWN_SETTING.match(line.strip()):
            raise StudyError(f"{path} sets its own transient or tolerance: {line.strip()}")
        elif not stripped.startswith("*"):
            elements.append(line)
    if sorted(kick[0] for kick in kicks) != [0, 1, 2, 3]:
        raise StudyError(f"{path} does not kick base0 to base3 once each")
    if len(includes) != 1:
        raise StudyError(f"{path} includes the transient setting {transient.SETTING} {len(includes)} times, "
                         "once is needed")
    if not any(re.match(r"\.param\s+vtune\s*=", line.strip(), re.I) for line in elements):
        raise StudyError(f"{path} has no .param vtune")
    commands = [line.split()[0] for line in control if line]
    if any(re.match(r"options?\b.*\b(method|reltol)\s*=", line) for line in control):
        raise StudyError(f"{path} sets its own method or tolerance in its control block")
    if "tran" in commands:
        raise StudyError(f"{path} runs a tran command of its own instead of the setting's .tran")
    if "run" not in commands:
        raise StudyError(f"{path} never runs the setting's transient")
    return Bench(tuple(elements), tuple(sorted(kicks)), setting)


def kick_lines(bench, delays=None):
    """The bench's kick, or the same pulses at other delays (s, by base index)."""
    lines = []
    for base, prefix, delay, rest in bench.kicks:
        delay = delay if delays is None else delays[base]
        lines.append(f"{prefix}{delay * 1e12:.4f}p{rest}")
    return lines


def in_phase_delays(bench, first_pair):
    """Bases 0 and 1 together and 2 and 3 half a period later, the first pair's pulses leading by ORDER_DELAY."""
    start = min(kick[2] for kick in bench.kicks)
    half = 0.5 / CENTRE_HZ
    lead = {"A": (0, 2), "B": (1, 3)}[first_pair]
    return {base: start + (half if base >= 2 else 0.0) + (0.0 if base in lead else ORDER_DELAY) for base in range(4)}


def deck(bench, title, corner, netlist_name, vtune, kicks, setting, sample=None):
    elements = [re.sub(r"^(\s*\.param\s+vtune\s*=\s*)\S+", rf"\g<1>{vtune:g}", line, flags=re.I)
                for line in bench.elements]
    return "\n".join([f"* {title}", corner.header(sample).rstrip("\n"), f".include {INDUCTOR_MODEL.resolve()}",
                      f".include {netlist_name}", *elements, *kicks, *setting.lines(), "", ".control", "run",
                      "rusage traniter", f"write tran.raw {' '.join(OUTPUTS)}", ".endc", ".end", ""])


# RUNS

@dataclasses.dataclass
class Run:
    study: str
    name: str
    corner: str
    vtune: float
    netlist: str
    kicks: list
    setting: transient.Setting
    measure: object            # callable on (time, outputs) that gives a dict
    settings: dict = dataclasses.field(default_factory=dict)
    sample: int = None         # mismatch sample, whose seed is its number

    @property
    def cost(self):
        return self.setting.cost


def execute(run, bench, corners, out, reuse=False):
    """One run in its own folder. With reuse, a folder that already holds the same deck and netlist with a
    finished log and its raw file is read again instead of simulated."""
    folder = Path(out) / run.study / run.name
    started = clock.monotonic()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        text = deck(bench, f"{run.study} {run.name}", corners[run.corner], "vco.spice", run.vtune, run.kicks,
                    run.setting, run.sample)
        netlist = folder / "vco.spice"
        log = None
        if reuse and netlist.is_file() and netlist.read_text() == run.netlist and (folder / "tran.raw").is_file():
            log = ngspice.finished(text, folder, name="tran")
        reused = log is not None
        if not reused:
            netlist.write_text(run.netlist)
            log = ngspice.run(text, folder, name="tran", timeout=RUN_TIMEOUT_S)
        time, vectors = waveform.read(folder / "tran.raw", list(OUTPUTS))
        result = run.measure(time, [vectors[name] for name in OUTPUTS])
        return {"ok": True, "result": result, "iterations": iterations(log), "reused": reused,
                "wall_s": round(clock.monotonic() - started, 1), "folder": str(folder)}
    except (ngspice.SimulationError, MeasureError, StudyError, OSError) as error:
        return {"ok": False, "error": str(error), "wall_s": round(clock.monotonic() - started, 1), "folder": str(folder)}


def iterations(log):
    """The transient's Newton iterations, as ngspice counts them, or None where the log gives no count."""
    found = re.findall(r"^\s*Transient iterations\s*=\s*(\d+)\s*$", log, re.M)
    return int(found[-1]) if found else None


def run_all(runs, bench, corners, out, jobs=None, reuse=False):
    """Every run on its own ngspice thread, at most jobs at once (one a processor by default), the longest first."""
    order = sorted(range(len(runs)), key=lambda k: -runs[k].cost)
    workers = max(1, min(len(runs), jobs or ngspice.processors()))
    with ThreadPoolExecutor(workers) as pool:
        futures = {k: pool.submit(execute, runs[k], bench, corners, out, reuse) for k in order}
        return [futures[k].result() for k in range(len(runs))]


# MEASUREMENT

def steady(time, outputs):
    found = waveform.oscillation(time, outputs)
    return {"f0_ghz": found.frequency / 1e9, "quad_err_deg": found.error, "sequence": found.sequence,
            "swing_min_mv": min(found.amplitudes) * 1e3}


def final_quadrature(time, outputs, periods=waveform.PERIODS):
    """Frequency, sequence and quadrature error over the last periods, whether or not the run has settled."""
    bounds = waveform.period_bounds(time, outputs[0], periods)
    for k, values in enumerate(outputs):
        if waveform.harmonic(time, values, bounds, 1) < waveform.AMPLITUDE_FLOOR_V:
            raise MeasureError(f"no oscillation on out{90 * k} at the end of the run")
    sequence, error = waveform.quadrature(*(waveform.mean_lag(waveform.lags(time, values, bounds))
                                            for values in outputs[1:]))
    return {"f0_ghz": periods / (bounds[-1] - bounds[0]) / 1e9, "quad_err_deg": error, "sequence": sequence}


def phase_history(time, outputs):
    """End time of every period of out0 and the lags of out90, out180 and out270 in it (deg, NaN where a
    crossing is missing)."""
    bounds = waveform.rising_crossings(time, outputs[0])
    if bounds.size < WINDOW_PERIODS + 2:
        raise MeasureError(f"{max(bounds.size - 1, 0)} periods of out0 in the run, {WINDOW_PERIODS + 1} are needed")
    starts, lengths = bounds[:-1], np.diff(bounds)
    lags = np.full((3, starts.size), np.nan)
    for row, values in enumerate(outputs[1:]):
        crossings = waveform.rising_crossings(time, values)
        if crossings.size == 0:
            raise MeasureError(f"out{90 * (row + 1)} never crosses its mean")
        position = np.searchsorted(crossings, starts)
        found = position < crossings.size
        after = crossings[np.minimum(position, crossings.size - 1)]
        late = 360 * (after - starts) / lengths
        valid = found & (late < 360 * (1 + LAG_SLACK))
        lags[row, valid] = late[valid] % 360
    return bounds[1:], lags


def window_errors(ends, lags, periods=WINDOW_PERIODS):
    """Quadrature error and sequence over every window of periods, stamped with the end of its last period.
    A window with a missing crossing has an infinite error and no sequence."""
    ends = np.asarray(ends, dtype=float)
    lags = np.asarray(lags, dtype=float)
    count = ends.size - periods + 1
    if count < 1:
        raise MeasureError(f"{ends.size} periods, a window needs {periods}")
    errors, sequences = np.full(count, math.inf), np.zeros(count, dtype=int)
    for k in range(count):
        window = lags[:, k:k + periods]
        if np.all(np.isfinite(window)):
            sequences[k], errors[k] = waveform.quadrature(*(waveform.mean_lag(row) for row in window))
    return ends[periods - 1:], errors, sequences


def settling_time(times, errors, limit=SETTLED_DEG):
    """The time of the last entry into the band under limit, or None when the run ends outside it."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no quadrature error to settle")
    if not errors[-1] < limit:
        return None
    outside = np.flatnonzero(~(errors < limit))
    return float(times[0] if outside.size == 0 else times[outside[-1] + 1])


def modes_measure(time, outputs):
    final = final_quadrature(time, outputs)
    ends, lags = phase_history(time, outputs)
    times, errors, sequences = window_errors(ends, lags)
    settled = settling_time(times, errors)
    try:
        waveform.oscillation(time, outputs)
        check = "settled"
    except MeasureError as error:
        check = str(error)
    return dict(final, settled_ns=None if settled is None else settled * 1e9, first_window_ns=float(times[0]) * 1e9,
                end_window_err_deg=float(errors[-1]), window_check=check,
                history={"time_ns": [round(t * 1e9, 4) for t in times],
                         "err_deg": [round(e, 3) if math.isfinite(e) else None for e in errors],
                         "sequence": sequences.tolist()})


def star_measure(time, outputs):
    """The steady figures, or why the waveform gives none; an unsettled run is a miss of the point."""
    try:
        return steady(time, outputs)
    except MeasureError as error:
        return {"miss": str(error)}


# VERDICTS

def band_verdict(frequencies_ghz):
    """The band rows at one corner from f0 at the two tuning ends."""
    figures = {"f_min_ghz": min(frequencies_ghz), "f_max_ghz": max(frequencies_ghz)}
    rows = {}
    for name, figure, sense, limit in BAND_ROWS:
        value = figures[figure]
        rows[name] = bool(value >= limit if sense == "min" else value <= limit)
    return {**figures, "rows": rows, "pass": all(rows.values())}


def sequence_text(sequence):
    return "0, 90, 180, 270" if sequence > 0 else "0, 270, 180, 90"


def verdict_text(passed):
    return "pass" if passed else "FAIL"


# STUDIES

@dataclasses.dataclass
class Study:
    name: str
    runs: list
    evaluate: object           # callable on the run results that gives (results, Markdown lines, passed)


def modes_study(netlist, bench, corners):
    setting = dataclasses.replace(bench.setting, stop=MODES_STOP, start=MODES_START)
    runs = []
    for corner in corners:
        for vtune in TUNING_ENDS:
            for first in ("A", "B"):
                delays = in_phase_delays(bench, first)
                runs.append(Run("modes", f"{corner}_{vtune:g}V_pair_{first.lower()}_first", corner, vtune, netlist,
                                kick_lines(bench, delays), setting, modes_measure,
                                {"first_pair": first, "delays_ps": {f"base{k}": round(t * 1e12, 4)
                                                                    for k, t in delays.items()}}))

    def evaluate(results):
        rows = []
        lines = [f"Both pairs start in phase. Bases 0 and 1 are kicked together and bases 2 and 3 half a period "
                 f"of {CENTRE_HZ / 1e9:g} GHz later, the first pair {ORDER_DELAY * 1e12:g} ps ahead of the other. "
                 f"Each run lasts {MODES_STOP * 1e9:g} ns and is saved from {MODES_START * 1e9:g} ns. The final error "
                 f"is over the last {waveform.PERIODS} periods. The settling time is the end of the first "
                 f"{WINDOW_PERIODS}-period window from which every later window stays under {SETTLED_DEG:g} deg.", "",
                 "| Corner | vtune (V) | First pair | f0 (GHz) | Sequence | Final error (deg) | Settled at (ns) |",
                 "|---|---|---|---|---|---|---|"]
        for run, result in zip(runs, results):
            found = result["result"]
            rows.append({"run": run.name, "corner": run.corner, "vtune_v": run.vtune, **run.settings,
                         "wall_s": result["wall_s"], **found})
            if found["settled_ns"] is None:
                settled = f"not settled ({found['end_window_err_deg']:.2f} deg at the end)"
            elif found["settled_ns"] <= found["first_window_ns"]:
                settled = f"{found['settled_ns']:.3f} or earlier (first window)"
            else:
                settled = f"{found['settled_ns']:.3f}"
            lines.append(f"| {run.corner} | {run.vtune:g} | {run.settings['first_pair']} | {found['f0_ghz']:.3f} "
                         f"| {sequence_text(found['sequence'])} | {found['quad_err_deg']:.3f} | {settled} |")
        return {"runs": rows}, lines, True

    return Study("modes", runs, evaluate)


def greenhouse_study(netlist, bench, corners):
    edited, coil = greenhouse_netlist(netlist, coil_defaults())
    runs = [Run("greenhouse", f"{corner}_{vtune:g}V", corner, vtune, edited, kick_lines(bench), bench.setting,
                steady) for corner in corners for vtune in TUNING_ENDS]

    def evaluate(results):
        found = {(run.corner, run.vtune): result["result"] for run, result in zip(runs, results)}
        rows = {}
        lines = [f"The tank coil is drawn {coil['shape']}, w {coil['w_um']:g} um, s {coil['s_um']:g} um, "
                 f"d {coil['d_drawn_um']:g} um, {coil['turns']} turn(s). Its Greenhouse inductance is "
                 f"{coil['greenhouse_ph']:.2f} pH against a current-sheet Leff of {coil['leff_drawn_ph']:.2f} pH at "
                 f"{COIL_FREQUENCY_HZ / 1e9:g} GHz. The runs put d = {coil['d_greenhouse_um']:g} um on the tank coil "
                 f"line, where the current-sheet Leff is {coil['leff_greenhouse_ph']:.2f} pH. Each run is the osc "
                 f"bench, {bench.setting.stop * 1e9:g} ns.", "",
                 "| Corner | " + " | ".join(f"f at {vtune:g} V (GHz)" for vtune in TUNING_ENDS) + " | "
                 + " | ".join(f"{figure[:-4]} {'>=' if sense == 'min' else '<='} {limit:g}"
                              for _, figure, sense, limit in BAND_ROWS) + " |",
                 "|---" * (1 + len(TUNING_ENDS) + len(BAND_ROWS)) + "|"]
        for corner in corners:
            ends = [found[(corner, vtune)]["f0_ghz"] for vtune in TUNING_ENDS]
            verdict = band_verdict(ends)
            rows[corner] = {"f_ghz": {f"{vtune:g}": found[(corner, vtune)] for vtune in TUNING_ENDS}, **verdict}
            marks = " | ".join(verdict_text(verdict["rows"][name]) for name, *_ in BAND_ROWS)
            lines.append(f"| {corner} | " + " | ".join(f"{f:.3f}" for f in ends) + f" | {marks} |")
        passed = all(row["pass"] for row in rows.values())
        lines += ["", f"Greenhouse band study: {verdict_text(passed)}."]
        return {"coil": coil, "corners": rows, "pass": passed}, lines, passed

    return Study("greenhouse", runs, evaluate)


def star_label(row):
    if row["set_by"] == "scale":
        return "sized" if row["value"] == 1 else f"{row['value']:g} x sized"
    return f"resonance at {row['value']:g}"


def star_cell(found):
    if "miss" in found:
        return found["miss"]
    text = f"{found['quad_err_deg']:.2f}"
    return text if found["sequence"] > 0 else f"{text} ({sequence_text(found['sequence'])})"


def star_study(netlist, bench, corners, sizing, sizing_path=SIZING):
    width, length, present_ff = star_size(netlist)
    choices = [("scale", scale, sizing.capacitor_ff * scale) for scale in STAR_SCALES]
    choices += [("resonance", ratio, sizing.capacitance_ff(ratio)) for ratio in STAR_RATIOS]
    capacitors, copies = [], {}
    for set_by, value, target in choices:
        key = f"{set_by}_{value:g}"
        copies[key], side = star_netlist(netlist, target)
        drawn = schematic.mim_ff(side)
        capacitors.append({"key": key, "set_by": set_by, "value": value, "target_ff": round(target, 3),
                           "side_um": side, "drawn_ff": round(drawn, 3),
                           "resonance_ghz": round(sizing.resonance_ghz(drawn), 3),
                           "ratio": round(sizing.ratio(drawn), 4)})
    capacitors.sort(key=lambda row: row["drawn_ff"])
    points = [(corner, vtune) for corner in corners for vtune in STAR_VTUNES]
    runs = [Run("star", f"{row['key']}_{corner}_{vtune:g}V", corner, vtune, copies[row["key"]], kick_lines(bench),
                bench.setting, star_measure, {"capacitor": row["key"]})
            for row in capacitors for corner, vtune in points]

    def evaluate(results):
        found = {(run.settings["capacitor"], run.corner, run.vtune): result["result"]
                 for run, result in zip(runs, results)}
        lines = [f"The star capacitor {STAR_CAPACITOR} of subcircuit {STAR_CELL} is drawn at "
                 + ", ".join(f"{scale:g}" for scale in STAR_SCALES)
                 + f" times the sized {sizing.capacitor_ff:g} fF, and at the values that put the in-phase "
                 "common-mode resonance w^2 = (2/L)(2/Cs + 1/(2Cb)) at "
                 + " and ".join(f"{ratio:g}" for ratio in STAR_RATIOS)
                 + f" of the 2 f0 middle, {sizing.harmonic_ghz:g} GHz, with L = {sizing.leff_ph:g} pH and "
                 f"Cb = {sizing.base_cm_ff:g} fF from {sizing_path}. Each is a square {MIM} on the drawing grid; its "
                 "capacitance is that of the drawn side at the typical corner, and the resonance is worked out from "
                 f"it. The netlist's own {STAR_CAPACITOR} is {width:g} by {length:g} um, {present_ff:.3f} fF.", "",
                 "| Capacitor | Target (fF) | Side (um) | Drawn (fF) | Resonance (GHz) | Ratio to 2 f0 |",
                 "|---|---|---|---|---|---|"]
        lines += [f"| {star_label(row)} | {row['target_ff']:.3f} | {row['side_um']:g} | {row['drawn_ff']:.3f} "
                  f"| {row['resonance_ghz']:.2f} | {row['ratio']:.4f} |" for row in capacitors]
        lines += ["", "Every run is the osc bench with its own kick and transient setting, "
                  f"{bench.setting.stop * 1e9:g} ns. "
                  f"A cell holds the quadrature error in degrees over the last {waveform.PERIODS} periods, with the "
                  "sequence where it is not 0, 90, 180, 270, or why the waveform gives no figure. The last column "
                  f"counts the measured points under {STAR_WITHIN_DEG:g} deg. The study sets no limit.", "",
                  "| Capacitor | Ratio | " + " | ".join(f"{corner} {vtune:g} V" for corner, vtune in points)
                  + f" | Under {STAR_WITHIN_DEG:g} deg |",
                  "|---" * (len(points) + 3) + "|"]
        for row in capacitors:
            cells = [found[(row["key"], corner, vtune)] for corner, vtune in points]
            row["points"] = {f"{corner}_{vtune:g}V": cell for (corner, vtune), cell in zip(points, cells)}
            row["within"] = sum(1 for cell in cells if "miss" not in cell and cell["quad_err_deg"] < STAR_WITHIN_DEG)
            row["misses"] = sum(1 for cell in cells if "miss" in cell)
            lines.append(f"| {star_label(row)} | {row['ratio']:.3f} | " + " | ".join(star_cell(cell) for cell in cells)
                         + f" | {row['within']} of {len(cells)} |")
        summary = {"sizing": {"path": str(sizing_path), **dataclasses.asdict(sizing)},
                   "netlist_star": {"w_um": width, "l_um": length, "ff": round(present_ff, 3)},
                   "within_deg": STAR_WITHIN_DEG, "capacitors": capacitors}
        return summary, lines, True

    return Study("star", runs, evaluate)


BUILDERS = {"modes": modes_study, "greenhouse": greenhouse_study, "star": star_study}


# REPORT

def command_line(study, arguments):
    words = [GENERATOR, study, "--netlist", arguments.netlist, "--out", arguments.out]
    if study == "star":
        words += ["--sizing", arguments.sizing]
    if tuple(arguments.corners) != CORNERS:
        words += ["--corners", *dict.fromkeys(arguments.corners)]
    return " ".join(words)


def figures(result):
    if not result["ok"]:
        return {"error": result["error"]}
    if "miss" in result["result"]:
        return {"miss": result["result"]["miss"]}
    return {key: result["result"][key] for key in ("f0_ghz", "quad_err_deg", "sequence")}


def write_study(study, results, out, command, pool, netlist):
    failed = [(run, result) for run, result in zip(study.runs, results) if not result["ok"]]
    runs = [{"run": run.name, "corner": run.corner, "vtune_v": run.vtune, "wall_s": result["wall_s"],
             "folder": result["folder"], **figures(result)} for run, result in zip(study.runs, results)]
    lines = [f"Generated by `{command}`.", "", f"# {study.name}", "",
             f"The netlist is {netlist['path']} of sha256 {netlist['sha256'][:12]}, whose first line reads "
             f"\"{netlist['title']}\".", ""]
    if failed:
        summary, passed = {"pass": False}, False
        lines += [f"The {study.name} study failed, {len(failed)} of {len(results)} runs gave no result.", "",
                  "| Run | Error |", "|---|---|"]
        lines += [f"| {run.name} | {result['error']} |" for run, result in failed]
        measured = [(run, figures(result)) for run, result in zip(study.runs, results) if result["ok"]]
        if measured:
            lines += ["", "The other runs measured as follows.", "",
                      "| Run | f0 (GHz) | Quadrature error (deg) | Sequence |", "|---|---|---|---|"]
            lines += [f"| {run.name} | {found['miss']} | | |" if "miss" in found else
                      f"| {run.name} | {found['f0_ghz']:.3f} | {found['quad_err_deg']:.3f} "
                      f"| {sequence_text(found['sequence'])} |" for run, found in measured]
    else:
        summary, body, passed = study.evaluate(results)
        lines += body
    lines += ["", f"The study's {len(results)} runs went through a pool of {pool['runs']} runs on up to "
                  f"{pool['workers']} processors, which took {pool['wall_s']:.0f} s of wall time."]
    document = {"study": study.name, "command": command, "netlist": netlist, "pass": passed, "failed_runs": len(failed),
                "pool": pool, "runs": runs, "results": summary}
    out = Path(out)
    (out / f"{study.name}.json").write_text(json.dumps(document, indent=1) + "\n")
    text = "\n".join(lines) + "\n"
    (out / f"{study.name}.md").write_text(text)
    print(text)
    return passed, bool(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Run the VCO characterisation studies: "
                                     "in-phase start-up modes, the band with the Greenhouse coil inductance and the "
                                     "star termination.")
    parser.add_argument("study", choices=[*BUILDERS, "all"])
    parser.add_argument("--out", default="build/studies")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--sizing", default=str(SIZING), help="the sizer's record, for the star study")
    arguments = parser.parse_args(argv)
    names = list(BUILDERS) if arguments.study == "all" else [arguments.study]
    corners = list(dict.fromkeys(arguments.corners))

    try:
        netlist = read_netlist(arguments.netlist)
        source = {"path": arguments.netlist, "sha256": hashlib.sha256(netlist.encode()).hexdigest(),
                  "title": netlist.splitlines()[0].strip() if netlist.strip() else ""}
        bench = read_bench()
        specification = cornerlib.read()
        extras = {"star": {"sizing": read_sizing(arguments.sizing), "sizing_path": arguments.sizing}} \
            if "star" in names else {}
        studies = [BUILDERS[name](netlist, bench, corners, **extras.get(name, {})) for name in names]
    except (StudyError, cornerlib.CornerError, kit.KitError, spiral.CoilError, OSError) as error:
        print(f"studies: {error}", file=sys.stderr)
        return 2
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # One pool for every run of every study asked for
    runs = [run for study in studies for run in study.runs]
    started = clock.monotonic()
    results = run_all(runs, bench, specification, out)
    pool = {"runs": len(runs), "workers": max(1, min(len(runs), ngspice.processors())),
            "wall_s": round(clock.monotonic() - started, 1)}

    code, position = 0, 0
    for study in studies:
        mine = results[position:position + len(study.runs)]
        position += len(study.runs)
        passed, failed = write_study(study, mine, out, command_line(study.name, arguments), pool, source)
        code = max(code, 2 if failed else 0 if passed else 1)
    return code


if __name__ == "__main__":
    sys.exit(main())
