import dataclasses
import json
import os
import re
import shutil
import subprocess
import threading
import time as clock
from pathlib import Path

import numpy as np
import pytest

from ondloopsizer import backannotate, studies

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "vco.spice"
WIRING = CASES / "backannotate_wiring.spice"
SINES = CASES / "backannotate_sines.sp"


def schematic_text():
    return studies.read_netlist(SCHEMATIC)


def fake_quarter(folder, wiring=True):
    """The schematic's own quarter as a stand-in for the extracted one, with the wiring capacitors of the case file
    added before its end."""
    schematic = schematic_text()
    start, end = studies.subcircuit_span(schematic, "vco_quarter")
    body = schematic[start:end]
    if wiring:
        last = body.rindex("\n.ends")
        body = body[:last + 1] + WIRING.read_text() + body[last + 1:]
    path = Path(folder) / ("loaded.spice" if wiring else "bare.spice")
    path.write_text(body + "\n")
    return path


@pytest.fixture
def loaded(tmp_path):
    return fake_quarter(tmp_path)


def quarter(path):
    return backannotate.read_quarter(path, backannotate.schematic_ports(schematic_text()))


def command(tmp_path, quarter_path, *extra):
    return ["--schematic", str(SCHEMATIC), "--quarter", str(quarter_path), "--corner", "tt",
            "--out", str(tmp_path / "out"), *extra]


# EXTRACTED QUARTER

def test_the_fake_extracted_quarter_reads_and_is_renamed(loaded):
    found = quarter(loaded)
    assert found.cells == ("vco_quarter",)
    assert found.text.startswith(".subckt vco_quarter_extracted base s x vcb tb gate_bias well p160 out gnd\n")
    assert "cwire0 base gnd 2f" in found.text and found.text.rstrip().endswith(".ends vco_quarter_extracted")


@pytest.mark.parametrize("case, message", [
    ("backannotate_unclosed.spice", "not closed"),
    ("backannotate_other_cell.spice", "defines no subcircuit vco_quarter"),
    ("backannotate_loose_line.spice", "outside its subcircuits"),
    ("backannotate_swapped_ports.spice", r"has the ports \(s base x"),
    ("backannotate_missing_port.spice", r"has the ports \(base s x vcb tb gate_bias well out gnd\)"),
])
def test_a_garbled_or_mismatched_quarter_is_refused(case, message):
    with pytest.raises(backannotate.BackannotationError, match=message):
        quarter(CASES / case)


def test_a_missing_or_unreadable_quarter_is_refused(tmp_path):
    with pytest.raises(backannotate.BackannotationError, match="does not exist"):
        quarter(tmp_path / "none.spice")
    path = tmp_path / "bytes.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(backannotate.BackannotationError, match="cannot be read"):
        quarter(path)


def test_a_quarter_without_its_hbts_is_refused():
    with pytest.raises(backannotate.BackannotationError, match="at xq0 holds no npn13G2"):
        backannotate.netlists(schematic_text(), quarter(CASES / "backannotate_no_hbt.spice"))


def test_a_helper_cell_of_the_quarter_is_renamed_with_it():
    found = quarter(CASES / "backannotate_helper_cell.spice")
    assert found.cells == ("vco_bias", "vco_quarter")
    assert ".subckt vco_bias_extracted a b gnd" in found.text
    assert re.search(r"^xwire out out_wire gnd vco_bias_extracted$", found.text, re.M)

    # the schematic's own vco_bias stays as it is
    text = backannotate.netlists(schematic_text(), found)["xq1"]
    assert text.count(".subckt vco_bias ") == 1 and text.count(".subckt vco_bias_extracted ") == 1


# NETLISTS

@pytest.mark.parametrize("place", backannotate.PLACES)
def test_only_the_instance_at_its_place_is_pointed_at_the_extracted_quarter(loaded, place):
    schematic = schematic_text()
    variant = backannotate.netlists(schematic, quarter(loaded))[place]
    before, after = schematic.splitlines(), variant.splitlines()
    changed = [k for k, line in enumerate(before) if after[k] != line]
    assert len(changed) == 1
    line = before[changed[0]]
    assert line.split()[0] == place and line.endswith(" vco_quarter")
    assert after[changed[0]] == line + "_extracted"
    tail = "\n".join(after[len(before):])
    assert tail.count(".subckt vco_quarter_extracted base s x vcb tb gate_bias well p160 out gnd") == 1
    assert "vco_quarter_extracted" not in "\n".join(after[:changed[0]] + after[changed[0] + 1:len(before)])


def test_the_schematic_netlist_is_left_as_it_is(loaded):
    schematic = schematic_text()
    variants = backannotate.netlists(schematic, quarter(loaded))
    assert list(variants) == ["schematic", "all", "xq0", "xq1", "xq2", "xq3"]
    assert variants["schematic"] == schematic
    pointed = re.compile(r"^xq\d .* vco_quarter_extracted$", re.M)
    assert len(pointed.findall(variants["all"])) == 4 and len(pointed.findall(variants["xq1"])) == 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("xq2 base2", "* xq2 base2"), "holds 0 xq2 lines"),
    (lambda text: text.replace("xq3 base3 s xb", "xq2 base3 s xb"), "holds 2 xq2 lines"),
])
def test_a_schematic_without_one_instance_at_a_place_is_refused(loaded, edit, message):
    with pytest.raises(backannotate.BackannotationError, match=message):
        backannotate.netlists(edit(schematic_text()), quarter(loaded))


# BENCH

def test_the_tuning_voltages_come_from_the_bench(monkeypatch):
    monkeypatch.chdir(ROOT)
    vtunes = backannotate.bench_vtunes()
    bench = (ROOT / "benches" / "osc.sp").read_text()
    assert len(vtunes) >= 1
    assert all(re.search(rf"^alterparam vtune = {vtune:g}$", bench, re.M) for vtune in vtunes)


@pytest.mark.parametrize("control, message", [
    ("tran 0.05p 6n 5.3n 0.05p\n", "sets no vtune"),
    ("alterparam vtune = abc\nreset\ntran 0.05p 6n 5.3n 0.05p\n", "not a SPICE number"),
    ("alterparam vtune 0.5\nreset\ntran 0.05p 6n 5.3n 0.05p\n", "cannot read the tuning voltage"),
])
def test_a_bench_without_readable_tuning_voltages_is_refused(tmp_path, control, message):
    path = tmp_path / "osc.sp"
    path.write_text(f"* osc\n.param vtune=1.65\n.control\n{control}.endc\n.end\n")
    with pytest.raises((backannotate.BackannotationError, studies.StudyError), match=message):
        backannotate.bench_vtunes(path)


# SHIFTS

def figures(f0_ghz, swing_mv, error_deg):
    return {"f0_ghz": f0_ghz, "swing_min_mv": swing_mv, "quad_err_deg": error_deg}


def test_the_shift_is_the_run_less_the_schematic_in_both_orders():
    lower, higher = figures(79.9, 190.0, 1.5), figures(80.0, 200.0, 1.0)
    down = backannotate.shift(lower, higher)
    assert down == pytest.approx({"f0_mhz": -100.0, "f0_pct": -0.125, "swing_mv": -10.0, "quad_err_deg": 0.5})
    up = backannotate.shift(higher, lower)
    assert up == pytest.approx({"f0_mhz": 100.0, "f0_pct": 100 * (80.0 / 79.9 - 1), "swing_mv": 10.0,
                                "quad_err_deg": -0.5})


def result(found=None, error=None):
    return {"ok": error is None, "result": found, "error": error, "wall_s": 0.0, "folder": "x"}


def small_plan():
    variants = {"schematic": "", "xq0": ""}
    return [studies.Run("runs", backannotate.run_name(name, vtune), "tt", vtune, text, [], None, None,
                        {"netlist": name}) for vtune in (0.5, 2.8) for name, text in variants.items()]


def test_each_shift_is_taken_at_its_own_tuning_voltage():
    runs = small_plan()
    found = backannotate.rows(runs, [result(dict(figures(78.0, 200.0, 1.0), sequence=1)),
                                     result(dict(figures(77.5, 190.0, 2.0), sequence=1)),
                                     result(dict(figures(82.0, 210.0, 3.0), sequence=1)),
                                     result(dict(figures(82.5, 200.0, 2.5), sequence=1))])
    assert found[0]["shift"] is None and found[2]["shift"] is None
    assert found[1]["shift"]["f0_mhz"] == pytest.approx(-500.0)
    assert found[3]["shift"] == pytest.approx({"f0_mhz": 500.0, "f0_pct": 100 * (82.5 / 82 - 1), "swing_mv": -10.0,
                                               "quad_err_deg": -0.5})


def test_a_run_without_its_schematic_reference_has_no_shift():
    runs = small_plan()
    found = backannotate.rows(runs, [result(error="ngspice failed on tran.sp"),
                                     result(dict(figures(77.5, 190.0, 2.0), sequence=1)),
                                     result(dict(figures(82.0, 210.0, 3.0), sequence=1)),
                                     result(dict(figures(82.5, 200.0, 2.5), sequence=1))])
    assert found[0]["ok"] is False and found[0]["error"] == "ngspice failed on tran.sp"
    assert found[1]["ok"] is True and found[1]["shift"] is None
    assert found[3]["shift"] is not None
    assert "| schematic | 0.5 | no result |" in backannotate.table_line(found[0])


def test_a_figure_that_is_not_finite_fails_the_run():
    failed = backannotate.finite(result(dict(figures(float("nan"), 200.0, 1.0), sequence=1)))
    assert failed["ok"] is False and failed["error"] == "no finite f0_ghz"
    assert backannotate.finite(result(dict(figures(80.0, 200.0, 1.0), sequence=1)))["ok"] is True


# COMMAND

@pytest.mark.parametrize("case, message", [
    ("none.spice", "does not exist"),
    ("backannotate_unclosed.spice", "not closed"),
    ("backannotate_swapped_ports.spice", "has the ports"),
])
def test_a_bad_quarter_fails_the_command_before_any_run(tmp_path, monkeypatch, capsys, case, message):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(backannotate, "run_pool", lambda *arguments: pytest.fail("a run was started"))
    assert backannotate.main(command(tmp_path, CASES / case)) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_an_unknown_corner_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    arguments = command(tmp_path, fake_quarter(tmp_path))
    arguments[arguments.index("tt")] = "nocorner"
    assert backannotate.main(arguments) == 2
    assert "no corner nocorner" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, refused", [(0, True), (1, False)])
def test_the_jobs_count_must_be_positive(tmp_path, monkeypatch, jobs, refused):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(backannotate, "run_pool", lambda runs, *rest: [result(error="not run")] * len(runs))
    if refused:
        with pytest.raises(SystemExit):
            backannotate.main(command(tmp_path, fake_quarter(tmp_path), "--jobs", str(jobs)))
    else:
        assert backannotate.main(command(tmp_path, fake_quarter(tmp_path), "--jobs", str(jobs))) == 1


@pytest.fixture(scope="module")
def sines(tmp_path_factory):
    """The raw files of the sine deck: schematic_N.raw and extracted_N.raw at the bench's N-th tuning voltage."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, and the recorded waveforms are simulated from their deck")
    folder = tmp_path_factory.mktemp("sines")
    shutil.copy(SINES, folder)
    done = subprocess.run(["ngspice", "-b", SINES.name], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          capture_output=True, text=True, timeout=60)
    missing = [f"{name}_{k}.raw" for name in ("schematic", "extracted") for k in (1, 2, 3)
               if not (folder / f"{name}_{k}.raw").is_file()]
    if done.returncode != 0 or missing:
        pytest.fail(f"ngspice did not write {', '.join(missing) or 'its raws'}: {done.stdout + done.stderr}")
    return folder


def fake_ngspice(sines, vtunes, failing=(), decks=None, busy=None):
    """Put the recorded raw of the deck's netlist and tuning voltage in place of a simulation; write none for the
    runs in failing."""
    lock = threading.Lock()

    def run(text, folder, name, timeout):
        vtune = float(re.search(r"^\.param vtune=(\S+)$", text, re.M).group(1))
        extracted = "vco_quarter_extracted" in (Path(folder) / "vco.spice").read_text()
        if decks is not None:
            decks.append(text)
        if busy is not None:
            with lock:
                busy["now"] += 1
                busy["most"] = max(busy["most"], busy["now"])
            clock.sleep(0.02)
            with lock:
                busy["now"] -= 1
        if Path(folder).name not in failing:
            index = vtunes.index(vtune) + 1
            shutil.copy(sines / f"{'extracted' if extracted else 'schematic'}_{index}.raw", Path(folder) / "tran.raw")
        return ""
    return run


def test_the_command_tabulates_every_run_and_its_shift(tmp_path, monkeypatch, capsys, sines):
    monkeypatch.chdir(ROOT)
    vtunes = backannotate.bench_vtunes()
    if len(vtunes) != 3:
        pytest.fail(f"the sine deck records three tuning voltages, the bench has {len(vtunes)}")
    decks, busy = [], {"now": 0, "most": 0}
    monkeypatch.setattr(studies.ngspice, "run", fake_ngspice(sines, vtunes, decks=decks, busy=busy))
    assert backannotate.main(command(tmp_path, fake_quarter(tmp_path), "--jobs", "2")) == 0
    out = tmp_path / "out"

    # decks
    bench = studies.read_bench()
    assert len(decks) == 18 and busy["most"] <= 2
    assert all(bench.setting.option_line() in deck and bench.setting.tran_line() in deck
               and all(kick in deck for kick in studies.kick_lines(bench)) for deck in decks)
    assert sorted(out.joinpath("netlists").iterdir()) == [out / "netlists" / f"{name}.spice"
                                                          for name in ("all", "schematic", "xq0", "xq1", "xq2", "xq3")]

    # table
    report = (out / "backannotate.md").read_text()
    assert report.splitlines()[0].startswith("Generated by `python -m ondloopsizer.backannotate --schematic ")
    document = json.loads((out / "backannotate.json").read_text())
    assert list(document)[0] == "generator" and document["failed_runs"] == 0
    rows = {(row["netlist"], row["vtune_v"]): row for row in document["runs"]}
    assert len(rows) == 18 and all(backannotate.table_line(row) in report for row in rows.values())
    assert all(rows[("schematic", vtune)]["shift"] is None for vtune in vtunes)

    # shifts at each tuning voltage, one of each sign
    expected = {0: (-500.0, 100 * (77.5 / 78 - 1), -10.0, 1.0), 1: (200.0, 0.25, 5.0, -1.5),
                2: (-400.0, 100 * (81.6 / 82 - 1), 0.0, 0.0)}
    for index, (f0_mhz, f0_pct, swing_mv, error_deg) in expected.items():
        for place in (backannotate.EVERY, *backannotate.PLACES):
            moved = rows[(place, vtunes[index])]["shift"]
            assert moved["f0_mhz"] == pytest.approx(f0_mhz, abs=0.5)
            assert moved["f0_pct"] == pytest.approx(f0_pct, abs=1e-3)
            assert moved["swing_mv"] == pytest.approx(swing_mv, abs=0.05)
            assert moved["quad_err_deg"] == pytest.approx(error_deg, abs=0.05)


def test_a_run_that_gives_no_figure_fails_the_command_and_is_named(tmp_path, monkeypatch, capsys, sines):
    monkeypatch.chdir(ROOT)
    vtunes = backannotate.bench_vtunes()
    failing = backannotate.run_name("xq1", vtunes[-1])
    monkeypatch.setattr(studies.ngspice, "run", fake_ngspice(sines, vtunes, failing={failing}))
    assert backannotate.main(command(tmp_path, fake_quarter(tmp_path))) == 1
    printed = capsys.readouterr()
    assert f"backannotate: {failing} gave no figure" in printed.err
    report = (tmp_path / "out" / "backannotate.md").read_text()
    assert "failed, 1 of 18 runs gave no figure" in report
    assert re.search(rf"^\| {failing} \| .*tran\.raw does not exist \|$", report, re.M)
    assert f"| xq1 | {vtunes[-1]:g} | no result |" in report
    assert json.loads((tmp_path / "out" / "backannotate.json").read_text())["failed_runs"] == 1


# SHORT SIMULATION

def short_outputs(text, name, folder):
    bench = studies.read_bench()
    short = dataclasses.replace(bench.setting, stop=30e-12, start=0.0)
    run = studies.Run("runs", name, "tt", 1.65, text, studies.kick_lines(bench), short,
                      lambda time, outputs: {"time": time, "outputs": outputs}, {"netlist": name})
    found = studies.execute(run, bench, backannotate.cornerlib.read(), folder)
    assert found["ok"], found.get("error")
    return found["result"]


def deviation(found, reference):
    """Largest difference of any output from the reference's, as a share of that output's peak to peak."""
    return max(float(np.max(np.abs(np.interp(reference["time"], found["time"], values) - own)) / np.ptp(own))
               for values, own in zip(found["outputs"], reference["outputs"]))


def test_the_extracted_quarter_takes_the_place_of_the_schematic_one_in_the_bench(tmp_path, monkeypatch):
    """30 ps after the kick: a bare copy of the quarter follows the schematic to the solver's noise, the quarter
    with 2 fF on base and emit departs from it."""
    monkeypatch.chdir(ROOT)
    schematic = schematic_text()
    reference = short_outputs(schematic, "schematic", tmp_path)
    bare = short_outputs(backannotate.netlists(schematic, quarter(fake_quarter(tmp_path, False)))["xq0"], "bare",
                         tmp_path)
    loaded = short_outputs(backannotate.netlists(schematic, quarter(fake_quarter(tmp_path)))["xq0"], "loaded",
                           tmp_path)
    assert deviation(bare, reference) < 0.005
    assert deviation(loaded, reference) > 0.02
