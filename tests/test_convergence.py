import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ondloopsizer import convergence, corners, studies, waveform
from ondloopsizer.convergence import ConvergenceError

ROOT = Path(__file__).parent.parent
SKEW = Path(__file__).parent / "cases" / "convergence" / "skew.sp"
PERIOD = 12.5e-12
FIGURES = {"f0_ghz": 80.0, "quad_err_deg": 1.0, "sequence": 1, "swing_min_mv": 200.0}


def figures(**changes):
    return {**FIGURES, **changes}


# COMPARISON

@pytest.mark.parametrize("found, passed", [
    (figures(f0_ghz=80.0 * (1 + 0.000999)), True),
    (figures(f0_ghz=80.0 * (1 + 0.001001)), False),
    (figures(f0_ghz=80.0 * (1 - 0.000999)), True),
    (figures(f0_ghz=80.0 * (1 - 0.001001)), False),
    (figures(quad_err_deg=1.0999), True),
    (figures(quad_err_deg=1.1001), False),
    (figures(quad_err_deg=0.9001), True),
    (figures(quad_err_deg=0.8999), False),
    (figures(swing_min_mv=200.0 * (1 + 0.00999)), True),
    (figures(swing_min_mv=200.0 * (1 + 0.01001)), False),
    (figures(swing_min_mv=200.0 * (1 - 0.00999)), True),
    (figures(swing_min_mv=200.0 * (1 - 0.01001)), False),
    (figures(sequence=-1), False),
    ({"miss": "not settled, the period moves 0.5% between the halves of the window"}, False),
])
def test_a_window_holds_only_inside_every_tolerance(found, passed):
    assert convergence.compare(found, FIGURES)["pass"] is passed


def test_the_deviations_are_signed_against_the_reference():
    verdict = convergence.compare(figures(f0_ghz=80.04, quad_err_deg=0.95, swing_min_mv=201.0), FIGURES)
    assert verdict["f0_pct"] == pytest.approx(0.05) and verdict["quad_err_deg"] == pytest.approx(-0.05)
    assert verdict["swing_pct"] == pytest.approx(0.5) and verdict["same_sequence"] is True


# SETTLING OF THE REFERENCE

def history(changes):
    """Windows every 0.25 ns from 1 ns, each the final figures with its own changes."""
    return {1.0 + 0.25 * k: figures(**change) if "miss" not in change else change for k, change in enumerate(changes)}


def test_a_history_that_settles_gives_the_first_end_from_which_every_window_holds():
    found = history([{"f0_ghz": 81.0}, {"f0_ghz": 80.5}, {"f0_ghz": 80.05}, {}, {"quad_err_deg": 1.05}, {}])
    final, settled = convergence.settling(found)
    assert final == FIGURES and settled == 1.5


@pytest.mark.parametrize("excursion", [{"f0_ghz": 80.2}, {"miss": "no oscillation on out90"}])
def test_a_history_that_leaves_the_band_and_comes_back_settles_at_the_last_entry(excursion):
    found = history([{}, {}, excursion, {}, {}])
    assert convergence.settling(found) == (FIGURES, 1.75)


def test_a_history_whose_last_window_is_a_miss_does_not_settle():
    assert convergence.settling(history([{}, {}, {"miss": "not settled"}])) == (None, None)


def test_an_empty_history_is_refused():
    with pytest.raises(ConvergenceError):
        convergence.settling({})


# CHOICE

POINTS = ["schematic_tt_1.65V", "extracted_tt_1.65V"]
LENGTHS = (4.0, 4.5, 5.0, 5.5, 6.0)


def entry(per_ns, from_ns=4.0, points=POINTS, failing=()):
    """A setting at the counted points that holds at every length from from_ns, except at the failing points."""
    return {"verdicts": {point: {length: length >= from_ns and point not in failing for length in LENGTHS}
                         for point in points},
            "iterations_per_ns": {point: per_ns for point in points}}


@pytest.mark.parametrize("order", [("dear", "cheap"), ("cheap", "dear")])
def test_the_cheaper_setting_wins_whichever_comes_first(order):
    settings = {"dear": entry(2000), "cheap": entry(1000)}
    table = {key: settings[key] for key in order}
    assert convergence.cheapest(table, POINTS) == ("cheap", 4.0, 8000)
    assert convergence.candidates(table, POINTS) == ["cheap", "dear"]


def test_a_setting_that_fails_at_one_counted_point_is_never_chosen():
    table = {"cheap": entry(500, failing={POINTS[1]}), "dear": entry(2000)}
    assert convergence.holding(table["cheap"]["verdicts"], POINTS) == []
    assert convergence.cheapest(table, POINTS)[0] == "dear"
    assert convergence.candidates(table, POINTS) == ["dear"]


def test_a_setting_measured_at_only_some_counted_points_is_never_chosen():
    table = {"cheap": entry(500, points=POINTS[:1]), "dear": entry(2000)}
    assert convergence.holding(table["cheap"]["verdicts"], POINTS) == []
    assert convergence.cheapest(table, POINTS)[0] == "dear"
    assert convergence.candidates(table, POINTS) == ["dear"]


def test_the_shortest_length_that_holds_at_every_point_is_chosen():
    table = {"only": entry(1000)}
    table["only"]["verdicts"][POINTS[1]] = {length: length >= 5.0 for length in LENGTHS}
    assert convergence.holding(table["only"]["verdicts"], POINTS) == [5.0, 5.5, 6.0]
    assert convergence.cheapest(table, POINTS) == ("only", 5.0, 10000)


def test_a_length_that_holds_only_before_a_later_miss_is_not_chosen():
    table = {"only": entry(1000)}
    table["only"]["verdicts"][POINTS[0]] = {4.0: True, 4.5: False, 5.0: True, 5.5: True, 6.0: True}
    assert convergence.holding(table["only"]["verdicts"], POINTS) == [5.0, 5.5, 6.0]
    assert convergence.cheapest(table, POINTS) == ("only", 5.0, 10000)


@pytest.mark.parametrize("per_ns, chosen", [(600, ("cheap", 6.0, 7200)), (700, ("dear", 4.0, 8000))])
def test_the_cost_is_iterations_per_ns_times_the_length(per_ns, chosen):
    table = {"dear": entry(1000, from_ns=4.0), "cheap": entry(per_ns, from_ns=6.0)}
    assert convergence.cheapest(table, POINTS) == chosen


def test_the_candidates_are_the_cheapest_few_in_order():
    table = {"a": entry(3000), "b": entry(1000), "c": entry(900, failing=POINTS), "d": entry(2000),
             "e": entry(400, from_ns=6.0), "f": entry(5000)}
    assert convergence.candidates(table, POINTS, count=3) == ["e", "b", "d"]
    assert convergence.candidates(table, POINTS, count=4) == ["e", "b", "d", "a"]


def test_nothing_that_holds_gives_no_choice():
    table = {"a": entry(1000, failing=POINTS), "b": entry(2000, points=POINTS[:1])}
    assert convergence.cheapest(table, POINTS) is None
    assert convergence.candidates(table, POINTS) == []
    assert convergence.holding(entry(1000)["verdicts"], []) == []


# WORST DEVIATION AND BENCH LENGTH

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_deviation_is_the_failing_one_or_the_largest_in_f0(order):
    small = convergence.compare(figures(f0_ghz=80.04), FIGURES)
    large = convergence.compare(figures(f0_ghz=79.90), FIGURES)
    failing = convergence.compare(figures(quad_err_deg=1.2), FIGURES)
    assert convergence.worst([(small, large)[k] for k in order]) is large
    assert convergence.worst([(small, failing)[k] for k in order]) is failing
    missed = convergence.compare({"miss": "not settled"}, FIGURES)
    assert convergence.worst([(large, missed)[k] for k in order]) is missed


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_bench_length_is_the_longest_settling_time_rounded_up(order):
    settled = {"a": 3.25, "b": 10.75}
    assert convergence.bench_length(settled, list(order)) == 11.0
    assert convergence.bench_length({"a": 11.0, "b": 2.0}, list(order)) == 11.0
    assert convergence.bench_length({"a": 11.25, "b": 2.0}, list(order)) == 11.5
    assert convergence.bench_length({"a": 1.25, "b": 2.0}, list(order)) == 4.0


def test_a_counted_point_without_a_settling_time_is_refused():
    with pytest.raises(ConvergenceError, match="no settling time"):
        convergence.bench_length({"a": 3.0}, ["a", "b"])
    assert convergence.bench_length({}, []) is None


def test_a_grid_setting_holds_only_when_every_instant_agrees():
    history = {4.0: dict(FIGURES), 4.5: dict(FIGURES)}
    good = {"windows": {4.0: figures(f0_ghz=80.0799), 4.5: figures(f0_ghz=80.0799)}, "iterations_per_ns": 1000}
    late = {"windows": {4.0: figures(f0_ghz=80.0799), 4.5: figures(f0_ghz=80.0801)}, "iterations_per_ns": 900}
    found = {("good", "p"): good, ("late", "p"): late}
    table = convergence.grid_table(["good", "late"], found, {"p": history}, ["p"])
    stop = round(convergence.GRID_STOP * 1e9, 4)
    assert table["good"]["verdicts"] == {"p": {stop: True}}
    assert table["late"]["verdicts"] == {"p": {stop: False}}
    assert convergence.candidates(table, ["p"]) == ["good"]


def test_a_bench_run_must_agree_with_the_reference_at_its_length_and_at_its_end():
    history = {11.0: figures(quad_err_deg=1.05)}
    final = dict(FIGURES)
    near_both = {"windows": {11.0: figures(quad_err_deg=1.04)}, "iterations_per_ns": 1000}
    near_instant = {"windows": {11.0: figures(quad_err_deg=1.14)}, "iterations_per_ns": 1000}
    found = {("both", "p"): near_both, ("instant", "p"): near_instant}
    table = convergence.bench_table(["both", "instant"], found, {"p": history}, {"p": final}, ["p"], 11.0)
    assert table["both"]["verdicts"] == {"p": {11.0: True}}
    assert table["instant"]["verdicts"] == {"p": {11.0: False}}
    verdict = convergence.judged(near_instant, history, final, 11.0)
    assert verdict["numerical"]["pass"] and not verdict["length"]["pass"]


def test_a_run_without_an_iteration_count_has_no_cost():
    assert convergence.cost(8000, 8e-9, 1e-9) == pytest.approx(1000)
    for iterations in (None, 0):
        with pytest.raises(ConvergenceError, match="no cost"):
            convergence.cost(iterations, 8e-9, 1e-9)


# GRID AND POINTS

def test_the_grid_holds_the_first_bench_and_saves_every_judged_window():
    settings = convergence.grid()
    assert len({setting.key for setting in settings}) == 24
    assert (settings[0].step, settings[0].reltol) == (max(convergence.STEPS), max(convergence.RELTOLS))
    first = convergence.FIRST
    assert convergence.Grid(first.method, first.reltol, first.step).key in {setting.key for setting in settings}
    for setting in settings:
        run = setting.setting()
        assert run.start <= min(convergence.LENGTHS) - first.window + 1e-15
        assert run.stop >= max(convergence.LENGTHS) - 1e-15


def test_the_points_and_the_reference_windows():
    found = convergence.points()
    assert len(found) == 26 and len({point.name for point in found}) == 26
    assert [point.name for point in found if point.sample == 4] == \
        ["schematic_tt_1.65V_sample4", "extracted_tt_1.65V_sample4"]
    ends = convergence.reference_ends()
    assert ends[0] == pytest.approx(1.0e-9) and ends[-1] == pytest.approx(12e-9)
    assert np.diff(ends) == pytest.approx(np.full(len(ends) - 1, 0.25e-9))


# WINDOWS ON SYNTHETIC WAVEFORMS

def quadrature_set(time, frequency=80e9, amplitude=0.2, ramp=0.0):
    """Four outputs in quadrature; ramp (Hz/s) makes the frequency drift."""
    phase = 2 * np.pi * (frequency * time + 0.5 * ramp * time ** 2)
    return [amplitude * np.sin(phase - k * np.pi / 2) for k in range(4)]


def test_a_clean_quadrature_set_gives_its_own_figures():
    time = np.arange(0, 1.5e-9, 0.1e-12)
    found = convergence.window(time, quadrature_set(time), 1.4e-9)
    assert found["f0_ghz"] == pytest.approx(80.0, rel=1e-4)
    assert found["quad_err_deg"] < 0.01 and found["sequence"] == 1
    assert found["swing_min_mv"] == pytest.approx(200.0, rel=5e-3)


def test_a_window_outside_the_data_is_a_miss():
    time = np.arange(0.3e-9, 1.5e-9, 0.1e-12)
    found = convergence.windows(time, quadrature_set(time), [1.4e-9, 1.6e-9, 0.9e-9])
    assert "miss" not in found[1.4]
    assert "outside the run" in found[1.6]["miss"] and "outside the run" in found[0.9]["miss"]


def test_a_drifting_waveform_is_an_unsettled_miss():
    time = np.arange(0, 1.5e-9, 0.1e-12)
    found = convergence.windows(time, quadrature_set(time, 78e9, ramp=4e9 / 1.5e-9), [1.4e-9])
    assert found[1.4]["miss"].startswith("not settled")


# FAILED RUNS

def grid_run(monkeypatch, tmp_path, write):
    """A grid run whose ngspice is replaced by write, executed in tmp_path."""
    monkeypatch.chdir(ROOT)
    bench = studies.read_bench()

    def run(text, folder, name, timeout):
        write(Path(folder))
        return "Transient iterations = 1200\n"

    monkeypatch.setattr(studies.ngspice, "run", run)
    setting = convergence.grid()[0]
    plan = studies.Run("convergence", f"schematic_tt_1.65V_{setting.key}", "tt", 1.65, "* no cell\n",
                       studies.kick_lines(bench), setting.setting(), convergence.grid_measure,
                       {"point": "schematic_tt_1.65V", "setting": setting.key})
    return studies.execute(plan, bench, corners.read(), tmp_path)


def test_a_missing_raw_gives_no_figure(tmp_path, monkeypatch):
    result = grid_run(monkeypatch, tmp_path, lambda folder: None)
    assert result["ok"] is False and "result" not in result
    assert re.search(r"tran\.raw does not exist", result["error"])


def test_a_garbled_raw_gives_no_figure(tmp_path, monkeypatch):
    result = grid_run(monkeypatch, tmp_path, lambda folder: (folder / "tran.raw").write_text("garbled\n"))
    assert result["ok"] is False and "result" not in result
    assert "tran.raw" in result["error"]


def test_a_missing_schematic_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)

    def never(*arguments, **keywords):
        raise AssertionError("the study ran without its schematic")

    monkeypatch.setattr(studies, "run_all", never)
    out = tmp_path / "out"
    assert convergence.main(["--schematic", str(tmp_path / "none.spice"), "--extracted", "cells/vco.spice",
                             "--out", str(out)]) == 2
    assert "none.spice does not exist" in capsys.readouterr().err
    assert not out.exists()


# AGAINST A HAND SIMULATION

def test_the_window_figures_match_a_deck_worked_out_by_hand(tmp_path):
    """out90 lags by 91.5 deg at 0.15 V peak and the others sit on quadrature at 0.2 V, so the error is 1.5 deg,
    the least swing 150 mV and f0 the sources' 80 GHz."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, and the hand deck must be simulated")
    shutil.copy(SKEW, tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", SKEW.name], cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"^\s*Error\b", log, re.M), log

    time, vectors = waveform.read(tmp_path / "tran.raw", list(studies.OUTPUTS))
    found = convergence.window(time, [vectors[name] for name in studies.OUTPUTS], 1.5e-9)
    assert found["f0_ghz"] == pytest.approx(80.0, rel=1e-4)
    assert found["quad_err_deg"] == pytest.approx(1.5, abs=0.02) and found["sequence"] == 1
    assert found["swing_min_mv"] == pytest.approx(150.0, rel=5e-3)
    assert studies.iterations(log) > 0


# REPORTED CHOICE

def settled_runs(runs, bench, corners, out, jobs=None, reuse=False):
    """Every run settles on the same figures, and a finer step costs more Newton iterations."""
    results = []
    for run in runs:
        if run.settings["setting"] in ("reference", "sw_nqs=1"):
            found = {"windows": {round(end * 1e9, 4): dict(FIGURES) for end in convergence.reference_ends()},
                     "drift": None}
        elif run.setting.stop == convergence.GRID_STOP:
            found = {"windows": {round(length * 1e9, 4): dict(FIGURES) for length in convergence.LENGTHS}}
        else:
            found = {"windows": {round(run.setting.stop * 1e9, 4): dict(FIGURES)}}
        results.append({"ok": True, "result": found, "iterations": int(3 * run.setting.stop / run.setting.step),
                        "wall_s": 0.0, "folder": "x"})
    return results


def test_the_chosen_setting_is_quoted_with_the_bench_window(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(studies, "run_all", settled_runs)
    out = tmp_path / "out"
    assert convergence.main(["--schematic", "cells/vco.spice", "--extracted", "cells/vco.spice",
                             "--out", str(out)]) == 0
    assert ("gear, 0.2 ps, reltol 0.001 for 4 ns (.option method=gear reltol=0.001, .tran 0.2p 4n 3.3n 0.2p)"
            in (out / "convergence.md").read_text())
