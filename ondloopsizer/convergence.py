import argparse
import dataclasses
import hashlib
import itertools
import json
import math
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import corners as cornerlib
from . import kit, ngspice, studies, transient, waveform
from .waveform import MeasureError

GENERATOR = "python -m ondloopsizer.convergence"
SCHEMATIC = Path("cells/vco.spice")
EXTRACTED = Path("build/extract/vco.spice")
OUT = Path("build/studies")

# GRID
METHODS = ("gear", "trap")
RELTOLS = (1e-3, 1e-4, 1e-5)
STEPS = (0.2e-12, 0.1e-12, 0.05e-12, 0.025e-12)
GRID_STOP = 8e-9
LENGTHS = tuple(k * 0.5e-9 for k in range(8, 17))      # run lengths judged, 4 to 8 ns
CANDIDATES = 2                 # settings carried from the grid points to every counted point
LENGTH_STEP = 0.5e-9           # the bench's length is the longest settling time rounded up to this

# REFERENCE
REFERENCE = transient.Setting("gear", 1e-5, 0.025e-12, 12e-9, 0.3e-9)
HISTORY_STEP = 0.25e-9         # between the window ends of the reference's history
DRIFT = transient.Setting("trap", 1e-4, 0.1e-12, 40e-9, 0.3e-9)   # one long run beyond the reference
DRIFT_ENDS_NS = (6.0, 12.0, 20.0, 30.0, 40.0)

# TOLERANCES
FREQUENCY_PCT = 0.1
QUADRATURE_DEG = 0.1
SWING_PCT = 1.0

# POINTS
VTUNES = (0.5, 1.65, 2.8)
SAMPLES = (1, 2, 3, 4)
SAMPLE_CORNER = "tt"
SAMPLE_VTUNE = 1.65
GRID_POINTS = (("schematic", "tt", 1.65, None), ("schematic", "fast_cold", 0.5, None),
               ("extracted", "tt", 1.65, None))

# The first bench, whose cost the choice is quoted against
FIRST = transient.Setting("gear", 1e-3, 0.05e-12, 6e-9, 5.3e-9)


class ConvergenceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    netlist: str               # schematic or extracted
    corner: str
    vtune: float
    sample: int = None

    @property
    def name(self):
        sample = "" if self.sample is None else f"_sample{self.sample}"
        return f"{self.netlist}_{self.corner}_{self.vtune:g}V{sample}"


@dataclasses.dataclass(frozen=True)
class Grid:
    method: str
    reltol: float
    step: float

    @property
    def key(self):
        return f"{self.method}_{self.step * 1e12:g}ps_{self.reltol:g}"

    def setting(self):
        """The grid run, which saves every window that the judged lengths measure."""
        return transient.Setting(self.method, self.reltol, self.step, GRID_STOP, min(LENGTHS) - FIRST.window)

    def at(self, length):
        """The bench's run of this setting for length (s), which saves the bench's window."""
        return transient.Setting(self.method, self.reltol, self.step, length, length - FIRST.window)

    def label(self):
        return f"{self.method}, {self.step * 1e12:g} ps, reltol {self.reltol:g}"


def grid():
    """Every setting of the grid, the loosest tolerance and the coarsest step first."""
    return [Grid(method, reltol, step) for reltol, step, method in itertools.product(RELTOLS, STEPS, METHODS)]


def points(samples=SAMPLES, corners=studies.CORNERS):
    found = [Point(netlist, corner, vtune) for netlist in ("schematic", "extracted") for corner in corners
             for vtune in VTUNES]
    found += [Point(netlist, SAMPLE_CORNER, SAMPLE_VTUNE, sample) for netlist in ("schematic", "extracted")
              for sample in samples]
    return found


# MEASUREMENT

def window(time, outputs, end, span=FIRST.window):
    """The osc bench's figures of a run that had stopped at end, which saves span before it; an unsettled window
    raises as the bench's post does."""
    time = np.asarray(time, dtype=float)
    # ngspice saves from the first step at or after the start, so a window may begin up to a step late
    slack = time[1] - time[0] if time.size > 1 else 0.0
    if end > time[-1] * (1 + 1e-9) or end - span < time[0] - slack:
        raise MeasureError(f"a window from {(end - span) * 1e9:.4g} to {end * 1e9:.4g} ns is outside the run")
    inside = (time >= end - span) & (time <= end)
    return studies.steady(time[inside], [np.asarray(values)[inside] for values in outputs])


def windows(time, outputs, ends):
    """The figures at every window end, or why that window gives none."""
    found = {}
    for end in ends:
        try:
            found[round(end * 1e9, 4)] = window(time, outputs, end)
        except MeasureError as error:
            found[round(end * 1e9, 4)] = {"miss": str(error)}
    return found


def drift_measure(time, outputs):
    return {"windows": windows(time, outputs, [end * 1e-9 for end in DRIFT_ENDS_NS])}


def reference_ends(setting=None, span=FIRST.window, step=HISTORY_STEP):
    setting = setting or REFERENCE
    first = math.ceil((setting.start + span) / step - 1e-9) * step
    count = int(math.floor((setting.stop - first) / step + 1e-9))
    return [first + k * step for k in range(count + 1)]


def reference_measure(time, outputs):
    found = windows(time, outputs, reference_ends())
    ends = sorted(found)
    final = found[ends[-1]]
    drift = None
    if "miss" in final:
        # what the long run shows where it does not settle
        drift = {}
        for end in ends[::4] + ([ends[-1]] if (len(ends) - 1) % 4 else []):
            try:
                inside = np.asarray(time) <= end * 1e-9 + 1e-15
                drift[end] = studies.final_quadrature(np.asarray(time)[inside],
                                                      [np.asarray(values)[inside] for values in outputs])
            except MeasureError as error:
                drift[end] = {"miss": str(error)}
    return {"windows": found, "drift": drift}


def grid_measure(time, outputs):
    return {"windows": windows(time, outputs, LENGTHS)}


# VERDICTS

def compare(found, reference):
    """Deviations of a window from the reference and whether each stays inside its tolerance."""
    if "miss" in found:
        return {"pass": False, "miss": found["miss"]}
    frequency = 100 * (found["f0_ghz"] / reference["f0_ghz"] - 1)
    quadrature = found["quad_err_deg"] - reference["quad_err_deg"]
    swing = 100 * (found["swing_min_mv"] / reference["swing_min_mv"] - 1)
    same = found["sequence"] == reference["sequence"]
    return {"f0_pct": frequency, "quad_err_deg": quadrature, "swing_pct": swing, "same_sequence": same,
            "pass": bool(abs(frequency) <= FREQUENCY_PCT and abs(quadrature) <= QUADRATURE_DEG
                         and abs(swing) <= SWING_PCT and same)}


def settling(history):
    """The reference's final figures, and the earliest window end from which every later window holds them
    within the tolerances; None where the last window does not settle."""
    if not history:
        raise ConvergenceError("the reference has no window")
    ends = sorted(history)
    final = history[ends[-1]]
    if "miss" in final:
        return None, None
    settled = ends[-1]
    for end in reversed(ends):
        if not compare(history[end], final)["pass"]:
            break
        settled = end
    return final, settled


def cost(iterations, run_stop, length):
    """Newton iterations of a run cut at length, counted in proportion to its time, since the oscillator steps
    evenly after its start."""
    if iterations is None or not iterations > 0:
        raise ConvergenceError("a run without an iteration count has no cost")
    return iterations * length / run_stop


def holding(verdicts, counted):
    """Lengths (ns) from which a setting holds at every counted point, every longer judged length included:
    verdicts maps point to {length: pass}."""
    missing = [point for point in counted if point not in verdicts]
    if missing or not counted:
        return []
    lengths = sorted(set.intersection(*(set(verdicts[point]) for point in counted)))
    found = []
    for length in reversed(lengths):
        if not all(verdicts[point][length] for point in counted):
            break
        found.append(length)
    return sorted(found)


def cheapest(table, counted):
    """The cheapest (setting, length) that holds at every counted point. table maps a setting's key to
    {"verdicts": {point: {length: pass}}, "iterations_per_ns": {point: value}}; ties go to the first key."""
    best = None
    for key, entry in table.items():
        for length in holding(entry["verdicts"], counted):
            total = sum(entry["iterations_per_ns"][point] * length for point in counted)
            if best is None or total < best[2]:
                best = (key, length, total)
    return best


def bench_length(settled, counted):
    """The longest settling time (ns) of the counted points, rounded up to the length step and at least the
    shortest judged length; None without a counted point."""
    if not counted:
        return None
    if any(settled.get(point) is None for point in counted):
        raise ConvergenceError("a counted point has no settling time")
    step = LENGTH_STEP * 1e9
    longest = max(settled[point] for point in counted)
    return max(round(math.ceil(longest / step - 1e-9) * step, 4), round(min(LENGTHS) * 1e9, 4))


def candidates(table, counted, count=CANDIDATES):
    """The settings that hold at every counted grid point, cheapest first, at most count of them."""
    ranked = []
    for key, entry in table.items():
        lengths = holding(entry["verdicts"], counted)
        if lengths:
            ranked.append((sum(entry["iterations_per_ns"][point] * lengths[0] for point in counted), key))
    return [key for _, key in sorted(ranked, key=lambda item: item[0])[:count]]


# RUNS

def reference_run(point, netlist, kicks):
    return studies.Run("convergence", f"{point.name}_reference", point.corner, point.vtune, netlist, kicks,
                       REFERENCE, reference_measure, {"point": point.name, "setting": "reference"}, point.sample)


def grid_run(point, netlist, kicks, setting):
    return studies.Run("convergence", f"{point.name}_{setting.key}", point.corner, point.vtune, netlist, kicks,
                       setting.setting(), grid_measure, {"point": point.name, "setting": setting.key}, point.sample)


def bench_run(point, netlist, kicks, setting, length):
    return studies.Run("convergence", f"{point.name}_{setting.key}_{length * 1e9:g}ns", point.corner, point.vtune,
                       netlist, kicks, setting.at(length), bench_measure,
                       {"point": point.name, "setting": setting.key}, point.sample)


def bench_measure(time, outputs):
    return {"windows": windows(time, outputs, [time[-1]])}


def nqs_run(netlist, kicks):
    return studies.Run("convergence", "schematic_tt_1.65V_nqs", "tt", 1.65, studies.with_nqs(netlist), kicks,
                       REFERENCE, reference_measure, {"point": "schematic_tt_1.65V", "setting": "sw_nqs=1"})


def drift_run(netlist, kicks):
    return studies.Run("convergence", f"schematic_tt_1.65V_drift_{DRIFT.stop * 1e9:g}ns", "tt", 1.65, netlist, kicks,
                       DRIFT, drift_measure, {"point": "schematic_tt_1.65V", "setting": "drift"})


def counted_runs(runs, results):
    """The results, a run without an iteration count failed, since its cost cannot be weighed."""
    return [result if not result["ok"] or result.get("iterations") else
            dict(result, ok=False, error=f"{run.name}: the log gives no transient iteration count")
            for run, result in zip(runs, results)]


def failures(runs, results):
    return [(run, result) for run, result in zip(runs, results) if not result["ok"]]


def entry(result, run_stop):
    """A run's windows and its iterations per ns."""
    return {"windows": result["result"]["windows"], "iterations_per_ns": cost(result["iterations"], run_stop, 1e-9)}


# JUDGING

def numerical(found, history):
    """A grid run against the reference at the same instants: {end: comparison}."""
    return {end: compare(window_found, history[end]) for end, window_found in found["windows"].items()}


def judged(found, history, final, length):
    """A bench run of length (ns) against the reference at that instant and against the reference's end."""
    window_found = found["windows"][max(found["windows"])]
    return {"numerical": compare(window_found, history[length]), "length": compare(window_found, final)}


def verdict_table(settings, found, points, holds):
    """The choice table of the settings measured at the points: holds(point, entry) gives {length: pass}."""
    table = {}
    for key in settings:
        mine = {point: found[(key, point)] for point in points if (key, point) in found}
        table[key] = {"verdicts": {point: holds(point, value) for point, value in mine.items()},
                      "iterations_per_ns": {point: value["iterations_per_ns"] for point, value in mine.items()}}
    return table


def grid_table(settings, found, histories, points):
    """The grid's numerical verdicts at the grid points, each setting holding or not at every judged length."""
    stop = round(GRID_STOP * 1e9, 4)
    return verdict_table(settings, found, points, lambda point, value: {stop: all(
        verdict["pass"] for verdict in numerical(value, histories[point]).values())})


def bench_table(settings, found, histories, finals, points, length):
    """The candidates' verdicts at the bench's length, against the reference at that instant and at its end."""
    return verdict_table(settings, found, points, lambda point, value: {length: all(
        verdict["pass"] for verdict in judged(value, histories[point], finals[point], length).values())})


# REPORT

def deviation_text(verdict):
    if "miss" in verdict:
        return f"not settled ({verdict['miss']})" if "not settled" not in verdict["miss"] else verdict["miss"]
    return (f"{verdict['f0_pct']:+.3f}% / {verdict['quad_err_deg']:+.3f} / {verdict['swing_pct']:+.2f}%"
            + ("" if verdict["same_sequence"] else " (other sequence)"))


def worst(verdicts):
    """The comparison of largest f0 deviation among those that hold a figure, or the first miss."""
    misses = [verdict for verdict in verdicts if "miss" in verdict]
    if misses:
        return misses[0]
    return max(verdicts, key=lambda verdict: (not verdict["pass"], abs(verdict["f0_pct"])))


def command_line(arguments):
    return " ".join([GENERATOR, "--schematic", arguments.schematic, "--extracted", arguments.extracted, "--out",
                     arguments.out])


def point_label(point):
    sample = "" if point.sample is None else str(point.sample)
    return f"| {point.netlist} | {point.corner} | {point.vtune:g} | {sample} |"


def report(outcome):
    finals, settled, found = outcome["finals"], outcome["settled"], outcome["found"]
    histories, settings, choice = outcome["histories"], outcome["settings"], outcome["choice"]
    length = outcome["length"]
    lines = [f"Generated by `{outcome['command']}`.", "", "# convergence", ""]
    for name, source in outcome["sources"].items():
        lines.append(f"The {name} is {source['path']} of sha256 {source['sha256'][:12]}, whose first line reads "
                     f"\"{source['title']}\".")
    lines += ["", f"Every run is the osc bench with its own kick. The reference of each point is the finest setting "
              f"({REFERENCE.label()}), saved from {REFERENCE.start * 1e9:g} ns. A window is what a bench of that "
              f"length measures, the last {waveform.PERIODS} periods in the {FIRST.window * 1e9:g} ns before its "
              f"end, and it must pass the bench's settling test. Two windows agree when they keep the sequence "
              f"and give f0 within {FREQUENCY_PCT:g}%, the quadrature error within {QUADRATURE_DEG:g} deg and the "
              f"least swing within {SWING_PCT:g}%. A point's settling time is the earliest window end of its "
              f"reference from which every later window agrees with the reference's last one at "
              f"{REFERENCE.stop * 1e9:g} ns. A point whose reference does not settle counts for no setting.", "",
              "## References", "",
              "| Netlist | Corner | vtune (V) | Sample | f0 (GHz) | Error (deg) | Sequence | Least swing (mV) "
              "| Settled at (ns) |", "|---|---|---|---|---|---|---|---|---|"]
    unsettled = []
    for point in outcome["points"]:
        result = outcome["references"].get(point.name)
        if result is None:
            lines.append(point_label(point) + " no run | | | | |")
        elif point.name not in finals:
            history = histories[point.name]
            lines.append(point_label(point) + f" not settled at {max(history):g} ns | | | | |")
            unsettled.append((point, history[max(history)]["miss"], result["result"]["drift"]))
        else:
            final = finals[point.name]
            lines.append(point_label(point) + f" {final['f0_ghz']:.3f} | {final['quad_err_deg']:.3f} "
                         f"| {final['sequence']:+d} | {final['swing_min_mv']:.2f} | {settled[point.name]:g} |")
    if unsettled:
        ends = sorted(unsettled[0][2])
        lines += ["", f"Where the reference does not settle, the last {waveform.PERIODS} periods before each time "
                  "show what the long run does (f0 and quadrature error, without the settling test):", "",
                  "| Point | Last window | " + " | ".join(f"{end:g} ns" for end in ends) + " |",
                  "|---|---|" + "---|" * len(ends)]
        for point, miss, drift in unsettled:
            cells = [f"{value['f0_ghz']:.3f} GHz, {value['quad_err_deg']:.2f} deg" if "miss" not in value
                     else value["miss"] for _, value in sorted(drift.items())]
            lines.append(f"| {point.name} | {miss} | " + " | ".join(cells) + " |")
    if length is not None:
        slowest = max(outcome["counted"], key=lambda name: settled[name])
        lines += ["", f"The slowest counted point is {slowest}, settled at {settled[slowest]:g} ns, so the bench "
                  f"runs {length:g} ns."]

    lines += ["", "## Grid", "", f"At the grid points every setting runs to {GRID_STOP * 1e9:g} ns. Its windows at "
              + ", ".join(f"{end * 1e9:g}" for end in LENGTHS) + " ns are compared with the reference's windows at "
              "the same instants, and a setting holds when all of them agree. A cell gives the deviation in f0, "
              "quadrature error and least swing at the instant where f0 deviates most, or the first window that "
              "does not settle.", ""]
    for point in outcome["grid_points"]:
        lines += [f"### {point.name}", ""]
        if point.name not in finals:
            lines += ["The reference does not settle here, so the point counts for no setting.", ""]
            continue
        lines += ["| Setting | Iterations per ns | Holds | Worst deviation |", "|---|---|---|---|"]
        for key, setting in settings.items():
            value = found.get((key, point.name))
            if value is None:
                lines.append(f"| {setting.label()} | no run | | |")
                continue
            verdicts = list(numerical(value, histories[point.name]).values())
            lines.append(f"| {setting.label()} | {value['iterations_per_ns']:.0f} "
                         f"| {'yes' if all(verdict['pass'] for verdict in verdicts) else 'no'} "
                         f"| {deviation_text(worst(verdicts))} |")
        lines.append("")

    lines += ["## Candidates", ""]
    bench_found = outcome["bench_found"]
    if outcome["candidates"] and length is not None:
        lines += [f"The {len(outcome['candidates'])} cheapest settings that hold at every grid point run for "
                  f"{length:g} ns at every counted point. A cell gives the deviation from the reference at "
                  f"{length:g} ns, then from its end at {REFERENCE.stop * 1e9:g} ns, and FAIL where either is out "
                  "of tolerance.", "",
                  "| Point | " + " | ".join(settings[key].label() for key in outcome["candidates"]) + " |",
                  "|---|" + "---|" * len(outcome["candidates"])]
        for name in outcome["counted"]:
            cells = []
            for key in outcome["candidates"]:
                value = bench_found.get((key, name))
                if value is None:
                    cells.append("no run")
                    continue
                verdict = judged(value, histories[name], finals[name], length)
                cells.append(f"{deviation_text(verdict['numerical'])}, {deviation_text(verdict['length'])}"
                             + ("" if verdict["numerical"]["pass"] and verdict["length"]["pass"] else ", FAIL"))
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    else:
        lines.append("No setting holds at every grid point.")

    lines += ["", "## Choice", ""]
    if choice:
        chosen = settings[choice[0]]
        setting = chosen.at(length * 1e-9)
        grid_names = [point.name for point in outcome["grid_points"] if point.name in finals]
        first_key = Grid(FIRST.method, FIRST.reltol, FIRST.step).key
        measured = all((key, name) in table for name in grid_names
                       for key, table in ((chosen.key, bench_found), (first_key, found)))
        ours = sum(bench_found[(chosen.key, name)]["iterations_per_ns"] * length for name in grid_names) \
            if measured else 0.0
        first = sum(found[(first_key, name)]["iterations_per_ns"] * FIRST.stop * 1e9 for name in grid_names) \
            if measured else 0.0
        ours_s = sum(bench_found[(chosen.key, name)]["wall_s"] for name in grid_names) if measured else 0.0
        first_s = sum(found[(first_key, name)]["wall_s"] * FIRST.stop / GRID_STOP for name in grid_names) \
            if measured else 0.0
        bench = outcome["bench"]
        same = (bench.method, bench.reltol, round(bench.step * 1e15), round(bench.stop * 1e12)) == \
            (setting.method, setting.reltol, round(setting.step * 1e15), round(setting.stop * 1e12))
        lines += [f"The cheapest setting that holds at all {len(outcome['counted'])} counted points is "
                  f"{chosen.label()} for {length:g} ns ({setting.option_line()}, {setting.tran_line()})."
                  + (f" At the grid points it takes {ours / first:.2f} of the Newton iterations of the first bench "
                     f"({FIRST.label()}), and {ours_s / first_s:.2f} of its wall time as this study's runs took it "
                     "(the first bench's time scaled from its grid run)."
                     if min(ours, first, ours_s, first_s) > 0 else ""),
                  "", f"The benches include {transient.SETTING}, which reads {bench.label()}: "
                  + ("the chosen setting." if same else "NOT the chosen setting.")]
    else:
        lines.append("No setting of the grid holds at every counted point, so the study chooses none.")

    if outcome["drift"]:
        drift = outcome["drift"]
        lines += ["", "## Drift beyond the reference", "",
                  f"One run of the schematic at tt and 1.65 V ({DRIFT.label()}, saved from the start) shows how the "
                  "figures move after the reference's end:", "",
                  "| Window end (ns) | f0 (GHz) | Error (deg) | Least swing (mV) |", "|---|---|---|---|"]
        for end in sorted(drift):
            value = drift[end]
            lines.append(f"| {end:g} | {value['miss']} | | |" if "miss" in value else
                         f"| {end:g} | {value['f0_ghz']:.4f} | {value['quad_err_deg']:.4f} "
                         f"| {value['swing_min_mv']:.2f} |")

    hbt = outcome["hbt"]
    lines += ["", "## HBT model switches", "", "| Switch | Kit default | On the netlist's lines | Model parameter it "
              "scales |", "|---|---|---|---|"]
    for key, switched in (("selft", "rth"), ("sw_nqs", "td")):
        on_lines = ", ".join(hbt["netlist"][key]) or "not set"
        lines.append(f"| {key} | {hbt['defaults'][key]} | {on_lines} | {switched} = {hbt['switched'][switched]} |")
    if outcome["nqs"] is not None and "schematic_tt_1.65V" in finals:
        moved = settling(outcome["nqs"]["result"]["windows"])[0]
        if moved is not None:
            lines += ["", f"With sw_nqs=1 on every npn13G2 the reference at tt and 1.65 V moves by "
                      f"{deviation_text(compare(moved, finals['schematic_tt_1.65V']))} (f0, error in deg, least "
                      "swing)."]

    reused = f" ({outcome['reused']} of them read again from an earlier run of the same deck)" \
        if outcome["reused"] else ""
    lines += ["", f"The study's {outcome['runs']} runs{reused} took {outcome['wall_s']:.0f} s of wall time, at most "
              f"{outcome['jobs'] or ngspice.processors()} at once."]
    if outcome["failed"]:
        lines += ["", f"{len(outcome['failed'])} runs failed:", "", "| Run | Error |", "|---|---|"]
        lines += [f"| {run.name} | {result['error']} |" for run, result in outcome["failed"]]
    document = {
        "generator": outcome["command"], "sources": outcome["sources"],
        "tolerances": {"f0_pct": FREQUENCY_PCT, "quad_err_deg": QUADRATURE_DEG, "swing_pct": SWING_PCT},
        "reference": dataclasses.asdict(REFERENCE), "lengths_ns": [round(end * 1e9, 4) for end in LENGTHS],
        "points": {point.name: {"reference": finals.get(point.name), "settled_ns": settled.get(point.name),
                                "counted": point.name in finals} for point in outcome["points"]},
        "length_ns": length, "candidates": outcome["candidates"],
        "choice": None if choice is None else {"setting": choice[0], "length_ns": length},
        "grid_runs": {f"{key}|{name}": value for (key, name), value in found.items()},
        "bench_runs": {f"{key}|{name}": value for (key, name), value in bench_found.items()},
        "drift": outcome["drift"],
        "failed": [{"run": run.name, "error": result["error"]} for run, result in outcome["failed"]],
    }
    return lines, document


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Convergence study of the VCO's transient: "
                                     "tolerance, method, step and length against a fine 12 ns reference.")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a processor)")
    arguments = parser.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        netlists = {"schematic": studies.read_netlist(arguments.schematic),
                    "extracted": studies.read_netlist(arguments.extracted)}
        bench = studies.read_bench()
        corners = cornerlib.read()
        hbt = studies.hbt_settings(netlists["schematic"])
    except (studies.StudyError, cornerlib.CornerError, kit.KitError, OSError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 2
    sources = {name: {"path": path, "sha256": hashlib.sha256(netlists[name].encode()).hexdigest(),
                      "title": netlists[name].splitlines()[0].strip()}
               for name, path in (("schematic", arguments.schematic), ("extracted", arguments.extracted))}
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    kicks = studies.kick_lines(bench)
    every = points()
    grid_points = [Point(*key) for key in GRID_POINTS]
    settings = {setting.key: setting for setting in grid()}
    started = clock.monotonic()

    # STAGE 1: references everywhere, the whole grid at the grid points
    first = [reference_run(point, netlists[point.netlist], kicks) for point in every]
    first.append(nqs_run(netlists["schematic"], kicks))
    first += [grid_run(point, netlists[point.netlist], kicks, setting)
              for point in grid_points for setting in settings.values()]
    first_results = counted_runs(first, studies.run_all(first, bench, corners, out, arguments.jobs, reuse=True))

    references, found, nqs = {}, {}, None
    for run, result in zip(first, first_results):
        if not result["ok"]:
            continue
        if run.settings["setting"] == "reference":
            references[run.settings["point"]] = result
        elif run.settings["setting"] == "sw_nqs=1":
            nqs = result
        else:
            found[(run.settings["setting"], run.settings["point"])] = dict(entry(result, run.setting.stop),
                                                                           wall_s=result["wall_s"])
    histories = {name: result["result"]["windows"] for name, result in references.items()}
    finals, settled = {}, {}
    for name, history in histories.items():
        final, when = settling(history)
        if final is not None:
            finals[name], settled[name] = final, when
    counted = [point.name for point in every if point.name in finals]
    counted_grid = [point.name for point in grid_points if point.name in finals]
    length = bench_length(settled, counted)
    chosen_grid = candidates(grid_table(settings, found, histories, counted_grid), counted_grid)

    # STAGE 2: the candidates for the bench's length at every counted point
    second = [bench_run(point, netlists[point.netlist], kicks, settings[key], length * 1e-9)
              for point in every if point.name in finals for key in chosen_grid] if length else []
    second.append(drift_run(netlists["schematic"], kicks))
    second_results = counted_runs(second, studies.run_all(second, bench, corners, out, arguments.jobs, reuse=True)) \
        if second else []
    bench_found, drift = {}, None
    for run, result in zip(second, second_results):
        if result["ok"] and run.settings["setting"] == "drift":
            drift = result["result"]["windows"]
        elif result["ok"]:
            bench_found[(run.settings["setting"], run.settings["point"])] = dict(entry(result, run.setting.stop),
                                                                                 wall_s=result["wall_s"])
    wall = round(clock.monotonic() - started, 1)
    choice = cheapest(bench_table(chosen_grid, bench_found, histories, finals, counted, length), counted) \
        if length else None
    failed = failures(first, first_results) + failures(second, second_results)
    outcome = {"command": command_line(arguments), "sources": sources, "points": every, "grid_points": grid_points,
               "settings": settings, "references": references, "histories": histories, "finals": finals,
               "settled": settled, "found": found, "bench_found": bench_found, "candidates": chosen_grid,
               "counted": counted, "length": length, "choice": choice, "failed": failed, "nqs": nqs, "hbt": hbt,
               "bench": bench.setting, "runs": len(first) + len(second), "wall_s": wall, "jobs": arguments.jobs,
               "drift": drift, "reused": sum(1 for result in first_results + second_results if result.get("reused"))}
    lines, document = report(outcome)
    (out / "convergence.md").write_text("\n".join(lines) + "\n")
    (out / "convergence.json").write_text(json.dumps(document, indent=1) + "\n")
    print("\n".join(lines))
    if failed:
        return 2
    return 0 if choice is not None else 1


if __name__ == "__main__":
    sys.exit(main())
