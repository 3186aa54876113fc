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

from . import corners as cornerlib
from . import kit, post, studies, waveform
from .waveform import MeasureError

GENERATOR = "python -m ondloopsizer.backannotate"
SCHEMATIC = Path("cells/vco.spice")
QUARTER = Path("build/extract/vco_quarter.spice")
OUT = Path("build/backannotate")
CELL = post.QUARTER
TOP = post.TOP
SUFFIX = "_extracted"
PLACES = tuple(f"xq{k}" for k in range(4))
EVERY = "all"
REFERENCE = "schematic"
RUN_FOLDER = "runs"
FIGURES = ("f0_ghz", "swing_min_mv", "quad_err_deg")

VTUNE = re.compile(r"^\s*alterparam\s+vtune\s*=\s*(\S+)\s*$", re.I)


class BackannotationError(RuntimeError):
    pass


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


# EXTRACTED QUARTER

@dataclasses.dataclass(frozen=True)
class Quarter:
    path: str
    sha256: str
    cells: tuple               # subcircuits of the file, by their names there
    text: str                  # the same subcircuits renamed with SUFFIX


def schematic_ports(text):
    try:
        cells, _ = post.parse(text)
    except MeasureError as error:
        raise BackannotationError(f"the schematic: {error}") from None
    if CELL not in cells:
        raise BackannotationError(f"the schematic has no subcircuit {CELL}")
    return cells[CELL][0]


def renamed(lines, names):
    """The logical lines with every subcircuit of names, where it is defined or instantiated, given SUFFIX."""
    found = []
    for line in lines:
        items = post.words(line)
        head = items[0]
        if head in (".subckt", ".ends") and len(items) > 1 and items[1] in names:
            items[1] += SUFFIX
        elif head.startswith("x"):
            last = len(post.positional(items)) - 1
            if last > 0 and items[last] in names:
                items[last] += SUFFIX
        found.append(" ".join(items))
    return found


def read_quarter(path, ports):
    """The extracted quarter, refused unless it defines the quarter cell with the schematic's ports in their order
    and nothing outside its subcircuits."""
    path = Path(path)
    if not path.is_file():
        raise BackannotationError(f"{path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BackannotationError(f"{path} cannot be read: {error}") from None
    try:
        cells, _ = post.parse(text)
        lines = post.logical_lines(text)
    except MeasureError as error:
        raise BackannotationError(f"{path}: {error}") from None
    if CELL not in cells:
        raise BackannotationError(f"{path} defines no subcircuit {CELL}")
    if cells[CELL][0] != list(ports):
        raise BackannotationError(f"{path}: {CELL} has the ports ({' '.join(cells[CELL][0])}), the schematic's are "
                                  f"({' '.join(ports)})")

    # Lines outside the subcircuits would land at the top level of every deck, so they are refused.
    inside = False
    for line in lines:
        head = post.words(line)[0]
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside and head != ".end":
            raise BackannotationError(f"{path} holds '{line}' outside its subcircuits")
    body = [line for line in lines if post.words(line)[0] != ".end"]
    return Quarter(str(path), digest(text), tuple(cells), "\n".join(renamed(body, set(cells))) + "\n")


# NETLISTS

def instance_span(text, place):
    """Start and end of the model word of instance place in the top cell."""
    first, last = studies.subcircuit_span(text, TOP)
    spans = [span for span in studies.instance_lines(text[first:last], CELL)
             if text[first + span[0]:first + span[1]].split()[0].lower() == place]
    if len(spans) != 1:
        raise BackannotationError(f"{TOP} holds {len(spans)} {place} lines of {CELL}, one is needed")
    start, end = (first + k for k in spans[0])
    code = text[start:end].split(";")[0]
    words = []
    for match in re.finditer(r"\S+", code):
        if "=" in match.group(0):
            break
        words.append(match)
    if words[-1].group(0).lower() != CELL:
        raise BackannotationError(f"{place} names {CELL} elsewhere than as its subcircuit: {code.strip()}")
    return start + words[-1].start(), start + words[-1].end()


def substituted(schematic, quarter, places):
    """The schematic with the instances of places pointed at the extracted quarter, which is appended."""
    places = (places,) if isinstance(places, str) else tuple(places)
    text = schematic
    for place in places:
        start, end = instance_span(text, place)
        text = f"{text[:start]}{CELL}{SUFFIX}{text[end:]}"
    text = text.rstrip("\n") + f"\n\n* {CELL.upper()} EXTRACTED AT {' '.join(places).upper()}\n{quarter.text}"

    # every instance must still reach its subcircuit with the right count of nets
    try:
        devices = post.flatten(text)
    except MeasureError as error:
        raise BackannotationError(f"the netlist with {' '.join(places)} extracted: {error}") from None
    for place in places:
        if not any(device.model == post.HBT and device.path.startswith(f"xdut.{place}.") for device in devices):
            raise BackannotationError(f"the extracted {CELL} at {place} holds no {studies.HBT}")
    return text


def netlists(schematic, quarter):
    """The schematic, the VCO with every quarter extracted, and one netlist for each quarter extracted alone."""
    found = {REFERENCE: schematic, EVERY: substituted(schematic, quarter, PLACES)}
    for place in PLACES:
        found[place] = substituted(schematic, quarter, place)
    return found


# BENCH

def bench_vtunes(path=studies.BENCH):
    """The tuning voltages that the bench's control block steps through, in its order."""
    path = Path(path)
    if not path.is_file():
        raise BackannotationError(f"{path} does not exist")
    values, inside = [], False
    for line in path.read_text().splitlines():
        stripped = line.strip().lower()
        if stripped == ".control":
            inside = True
        elif stripped == ".endc":
            inside = False
        elif inside and stripped.startswith("alterparam") and "vtune" in stripped:
            match = VTUNE.match(line)
            if not match:
                raise BackannotationError(f"{path}: cannot read the tuning voltage of '{line.strip()}'")
            values.append(studies.spice_number(match.group(1)))
    if not values:
        raise BackannotationError(f"{path} sets no vtune in its control block")
    return list(dict.fromkeys(values))


# RUNS

def run_name(netlist, vtune):
    return f"{netlist}_{vtune:g}V"


def plan(variants, bench, corner, vtunes):
    return [studies.Run(RUN_FOLDER, run_name(name, vtune), corner, vtune, text, studies.kick_lines(bench),
                        bench.setting, studies.steady, {"netlist": name})
            for vtune in vtunes for name, text in variants.items()]


def finite(result):
    """The result, failed when a figure is not a finite number."""
    if not result["ok"]:
        return result
    bad = [key for key in FIGURES if not math.isfinite(result["result"].get(key, math.nan))]
    if bad:
        return dict(result, ok=False, error=f"no finite {', '.join(bad)}")
    return result


def run_pool(runs, bench, corners, out, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(studies.execute, run, bench, corners, out) for run in runs]
        return [finite(future.result()) for future in futures]


# SHIFTS

def shift(found, reference):
    """The run's figures less those of the schematic at the same tuning voltage."""
    return {"f0_mhz": (found["f0_ghz"] - reference["f0_ghz"]) * 1e3,
            "f0_pct": 100 * (found["f0_ghz"] / reference["f0_ghz"] - 1),
            "swing_mv": found["swing_min_mv"] - reference["swing_min_mv"],
            "quad_err_deg": found["quad_err_deg"] - reference["quad_err_deg"]}


def rows(runs, results):
    references = {run.vtune: result["result"] for run, result in zip(runs, results)
                  if run.settings["netlist"] == REFERENCE and result["ok"]}
    found = []
    for run, result in zip(runs, results):
        row = {"run": run.name, "netlist": run.settings["netlist"], "vtune_v": run.vtune, "ok": result["ok"],
               "wall_s": result["wall_s"], "folder": result["folder"]}
        if result["ok"]:
            row.update({key: result["result"][key] for key in (*FIGURES, "sequence")})
            reference = references.get(run.vtune)
            row["shift"] = None if reference is None or row["netlist"] == REFERENCE else shift(row, reference)
        else:
            row["error"] = result["error"]
        found.append(row)
    return found


# REPORT

def command_line(arguments):
    return " ".join([GENERATOR, "--schematic", arguments.schematic, "--quarter", arguments.quarter, "--corner",
                     arguments.corner, "--out", arguments.out, "--jobs", str(arguments.jobs)])


def table_line(row):
    if not row["ok"]:
        return f"| {row['netlist']} | {row['vtune_v']:g} | no result | | | | | | | |"
    moved = row["shift"]
    shifts = ["", "", "", ""] if moved is None else [f"{moved['f0_mhz']:+.1f}", f"{moved['f0_pct']:+.3f}",
                                                     f"{moved['swing_mv']:+.2f}", f"{moved['quad_err_deg']:+.3f}"]
    return (f"| {row['netlist']} | {row['vtune_v']:g} | {row['f0_ghz']:.3f} | {shifts[0]} | {shifts[1]} "
            f"| {row['swing_min_mv']:.2f} | {shifts[2]} | {row['quad_err_deg']:.3f} | {shifts[3]} "
            f"| {studies.sequence_text(row['sequence'])} |")


def report(command, sources, bench, corner, found, pool):
    failed = [row for row in found if not row["ok"]]
    setting = bench.setting
    lines = [f"Generated by `{command}`.", "", f"# Back-annotation of {CELL}", "",
             f"The schematic is {sources['schematic']['path']} (sha256 {sources['schematic']['sha256'][:12]}) and the "
             f"extracted quarter is {sources['quarter']['path']} (sha256 {sources['quarter']['sha256'][:12]}). "
             f"In the netlist {EVERY} every quarter is the extracted {CELL}. In the netlists xq0 to xq3 only the "
             "instance of that name is, and the other three quarters stay schematic, which shows how one quarter "
             "that differs from the others pulls the quadrature.", "",
             f"Every run is the osc bench at corner {corner} with its own kick and the transient setting "
             f"({setting.label()}, saved from {setting.start * 1e9:g} ns). The figures are taken over the last "
             f"{waveform.PERIODS} periods of out0. The swing is the least fundamental peak of the four loaded outputs. "
             "A shift is the run's figure less the schematic's at the same tuning voltage.", "",
             "| Netlist | vtune (V) | f0 (GHz) | f0 shift (MHz) | f0 shift (%) | Swing (mV) | Swing shift (mV) "
             "| Quadrature error (deg) | Error shift (deg) | Sequence |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    lines += [table_line(row) for row in found]
    if failed:
        lines += ["", f"The back-annotation failed, {len(failed)} of {len(found)} runs gave no figure.", "",
                  "| Run | Error |", "|---|---|"]
        lines += [f"| {row['run']} | {row['error']} |" for row in failed]
    lines += ["", f"The {pool['runs']} runs took {pool['wall_s']:.0f} s of wall time, at most {pool['jobs']} at once."]
    document = {"generator": command, "sources": sources, "corner": corner,
                "setting": {"method": setting.method, "reltol": setting.reltol, "step_ps": setting.step * 1e12,
                            "stop_ns": setting.stop * 1e9, "start_ns": setting.start * 1e9},
                "pool": pool, "failed_runs": len(failed), "runs": found}
    return "\n".join(lines) + "\n", document


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Run the osc bench with the extracted quarter cell in "
                                     "place of each schematic quarter in turn, and tabulate the shifts.")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--quarter", default=str(QUARTER), help="the extracted netlist of vco_quarter")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        schematic = studies.read_netlist(arguments.schematic)
        quarter = read_quarter(arguments.quarter, schematic_ports(schematic))
        variants = netlists(schematic, quarter)
        bench = studies.read_bench()
        vtunes = bench_vtunes()
        corners = cornerlib.read()
        if arguments.corner not in corners:
            raise BackannotationError(f"no corner {arguments.corner}, the specification has {', '.join(corners)}")
    except (BackannotationError, studies.StudyError, cornerlib.CornerError, kit.KitError, OSError) as error:
        print(f"backannotate: {error}", file=sys.stderr)
        return 2
    out = Path(arguments.out)
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    for name, text in variants.items():
        (out / "netlists" / f"{name}.spice").write_text(text)

    runs = plan(variants, bench, arguments.corner, vtunes)
    started = clock.monotonic()
    results = run_pool(runs, bench, corners, out, arguments.jobs)
    pool = {"runs": len(runs), "jobs": arguments.jobs, "wall_s": round(clock.monotonic() - started, 1)}

    sources = {"schematic": {"path": arguments.schematic, "sha256": digest(schematic)},
               "quarter": {"path": quarter.path, "sha256": quarter.sha256, "cells": list(quarter.cells)}}
    found = rows(runs, results)
    text, document = report(command_line(arguments), sources, bench, arguments.corner, found, pool)
    (out / "backannotate.md").write_text(text)
    (out / "backannotate.json").write_text(json.dumps(document, indent=1) + "\n")
    print(text)
    failed = [row for row in found if not row["ok"]]
    for row in failed:
        print(f"backannotate: {row['run']} gave no figure: {row['error']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
