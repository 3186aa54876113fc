import json
import math
from pathlib import Path

import numpy as np
import pytest

from ondloopsizer import schematic, spiral, studies, transient, waveform
from ondloopsizer.waveform import MeasureError

ROOT = Path(__file__).parent.parent
PERIOD = 12.5e-12

QUARTER = """.subckt vco_quarter base s x vcb tb gate_bias well p160 out gnd
xcoil base s gnd inductor2 w=4u s=2u d=23.87u nr_r=1
xcore coll base emit gnd npn13G2 Nx=4
xcasc out vcb coll gnd npn13G2 Nx=4
xtail emit tb tail_e gnd npn13G2 Nx=4
xrload out p160 gnd rppd w=14u l=2.425u
.ends vco_quarter
"""

TOP = """.subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd
xq0 base0 s xa vcb tb gate_bias well out160p out0 gnd vco_quarter
xq1 base1 s xb vcb tb gate_bias well out160n out90 gnd vco_quarter
xq2 base2 s xa vcb tb gate_bias well out160p out180 gnd vco_quarter
xq3 base3 s xb vcb tb gate_bias well out160n out270 gnd vco_quarter
* 160 GHZ FEEDS
xl160a vcc out160p gnd inductor2 w=4u s=2u d=23.87u nr_r=1
xl160b vcc out160n gnd inductor2 w=4u s=2u d=23.87u nr_r=1
.ends vco
"""

NETLIST = "* small cell\n\n" + QUARTER + "\n" + TOP


def history(deviation):
    """Period ends and lags of a quadrature set whose out90 sits deviation degrees late in each period."""
    deviation = np.asarray(deviation, dtype=float)
    ends = PERIOD * (1 + np.arange(deviation.size))
    lags = np.vstack([90 + deviation, np.full(deviation.size, 180.0), np.full(deviation.size, 270.0)])
    return ends, lags


def settled(deviation):
    times, errors, _ = studies.window_errors(*history(deviation))
    return studies.settling_time(times, errors)


# SETTLING TIME

def test_a_history_that_settles_gives_the_end_of_the_first_window_in_the_band():
    # 8 deg for 100 periods: a window of 20 holding 7 of them averages 2.8 deg, 8 of them 3.2 deg
    deviation = np.r_[np.full(100, 8.0), np.zeros(300)]
    ends, _ = history(deviation)
    assert settled(deviation) == pytest.approx(ends[93 + 19])


def test_a_history_that_starts_in_the_band_settles_at_its_first_window():
    deviation = np.full(200, 1.0)
    ends, _ = history(deviation)
    assert settled(deviation) == pytest.approx(ends[19])


def test_a_history_that_never_settles_gives_none():
    assert settled(np.full(400, 8.0)) is None
    assert settled(np.linspace(40, 4, 400)) is None


def test_a_history_that_leaves_the_band_and_comes_back_settles_at_the_last_entry():
    deviation = np.r_[np.full(100, 8.0), np.zeros(200), np.full(20, 8.0), np.zeros(200)]
    ends, _ = history(deviation)
    # the last window with 8 periods of the second excursion starts at 312
    assert settled(deviation) == pytest.approx(ends[313 + 19])


def test_a_history_that_leaves_the_band_for_good_does_not_settle():
    assert settled(np.r_[np.full(100, 8.0), np.zeros(200), np.full(60, 8.0)]) is None


def test_a_missing_crossing_keeps_its_windows_out_of_the_band():
    deviation = np.zeros(300)
    ends, lags = history(deviation)
    lags[1, 150] = np.nan
    times, errors, _ = studies.window_errors(ends, lags)
    assert np.isinf(errors[131:151]).all() and np.isfinite(errors[151:]).all()
    assert studies.settling_time(times, errors) == pytest.approx(ends[151 + 19])


def test_the_settling_time_is_measured_on_waveforms_started_in_phase():
    step = 0.1e-12
    time = np.arange(0, 4e-9, step)
    tau = 0.4e-9
    late = 90 * (1 - np.exp(-time / tau))   # out90 and out270 move from the in-phase state to quadrature
    phase = 2 * np.pi * time / PERIOD
    outputs = [0.2 * np.sin(phase), 0.2 * np.sin(phase - np.radians(late)),
               0.2 * np.sin(phase - np.pi), 0.2 * np.sin(phase - np.pi - np.radians(late))]
    found = studies.modes_measure(time, outputs)
    assert found["sequence"] == 1 and found["quad_err_deg"] < 0.1
    assert found["f0_ghz"] == pytest.approx(80.0, rel=1e-4)
    # 3 deg off quadrature at tau ln 30, reached by the end of a window that ends within 20 periods after that
    reached = tau * math.log(30)
    assert reached < found["settled_ns"] * 1e-9 < reached + 21 * PERIOD


def test_a_run_without_oscillation_cannot_be_measured():
    time = np.arange(0, 2e-9, 0.1e-12)
    flat = [np.full(time.size, 1e-4)] * 4
    with pytest.raises(MeasureError):
        studies.modes_measure(time, flat)
    with pytest.raises(MeasureError):
        studies.steady(time, flat)


# GREENHOUSE EDIT

def test_the_greenhouse_copy_changes_d_on_the_tank_coil_only():
    edited, coil = studies.greenhouse_netlist(NETLIST, {"octagon": "0"})
    drawn = spiral.Coil("square", 4.0, 2.0, 23.87, 1)
    target = spiral.greenhouse_inductance(drawn) * 1e12
    expected = round(spiral.size_for_inductance(target, 4.0, 2.0, 1, "square", 80e9).d, 2)
    assert coil["d_greenhouse_um"] == expected and coil["greenhouse_ph"] == pytest.approx(target, abs=1e-3)
    assert expected < 23.87

    before, after = NETLIST.splitlines(), edited.splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after)
    assert changed == [("xcoil base s gnd inductor2 w=4u s=2u d=23.87u nr_r=1",
                        f"xcoil base s gnd inductor2 w=4u s=2u d={expected:g}u nr_r=1")]
    assert edited.count("d=23.87u") == 2


def test_the_tank_coil_takes_its_shape_from_the_line_or_the_model_default():
    octagon = NETLIST.replace("d=23.87u nr_r=1\nxcore", "d=23.87u nr_r=1 octagon=1\nxcore")
    assert studies.tank_line(octagon, {"octagon": "0"}).coil.shape == "octagon"
    assert studies.tank_line(NETLIST, {"octagon": "1"}).coil.shape == "octagon"
    assert studies.tank_line(NETLIST, studies.coil_defaults(ROOT / studies.INDUCTOR_MODEL)).coil.shape == "square"


def test_a_netlist_without_a_tank_coil_is_refused():
    with pytest.raises(studies.StudyError, match="xcoil"):
        studies.greenhouse_netlist(NETLIST.replace("xcoil base s gnd inductor2", "lcoil base s 60p"), {})
    with pytest.raises(studies.StudyError, match="lacks d"):
        studies.greenhouse_netlist(NETLIST.replace(" d=23.87u nr_r=1\nxcore", " nr_r=1\nxcore"), {})


def test_the_nqs_copy_sets_sw_nqs_on_every_hbt_line():
    edited = studies.with_nqs(NETLIST.replace("Nx=4\nxtail", "Nx=4 sw_nqs=0\nxtail"))
    hbts = [line for line in edited.splitlines() if "npn13G2" in line]
    assert len(hbts) == 3 and all(line.endswith(" sw_nqs=1") and line.count("sw_nqs") == 1 for line in hbts)
    assert [line for line in edited.splitlines() if "npn13G2" not in line] == \
        [line for line in NETLIST.splitlines() if "npn13G2" not in line]


# NETLIST INPUT

def test_the_small_netlist_reads(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(NETLIST)
    assert studies.read_netlist(path) == NETLIST


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends vco_quarter", ""), "opens inside"),
    (NETLIST.replace(".subckt vco out0", ".subckt vco_top out0"), "no subcircuit vco"),
    (NETLIST.replace(" vcc gnd\nxq0", " gnd\nxq0"), "ports"),
    (NETLIST.replace("base3 s xb", "b3 s xb"), "base3"),
    (NETLIST.replace("npn13G2", "npn13x"), "npn13x"),
    ("\x00\x01 not a netlist {", "unbalanced"),
])
def test_a_garbled_netlist_is_refused(tmp_path, text, message):
    path = tmp_path / "vco.spice"
    path.write_text(text)
    with pytest.raises(studies.StudyError, match=message):
        studies.read_netlist(path)


def test_a_netlist_of_bytes_is_refused(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(studies.StudyError, match="cannot be read"):
        studies.read_netlist(path)


def test_a_missing_netlist_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert studies.main(["greenhouse", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 2
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_a_garbled_netlist_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "vco.spice"
    path.write_text(NETLIST.replace(".ends vco\n", ""))
    assert studies.main(["all", "--netlist", str(path), "--out", str(tmp_path / "out")]) == 2
    assert "not closed" in capsys.readouterr().err


# FAILED RUNS

def test_a_failed_run_fails_the_study_and_prints_no_pass(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "vco.spice"
    path.write_text(NETLIST)

    def failing(runs, bench, corners, out):
        return [{"ok": k != 1, "result": {"f0_ghz": 80.0, "quad_err_deg": 1.0, "sequence": 1},
                 "error": "ngspice failed on tran.sp", "wall_s": 0.0, "folder": "x"} for k in range(len(runs))]

    monkeypatch.setattr(studies, "run_all", failing)
    out = tmp_path / "out"
    assert studies.main(["greenhouse", "--netlist", str(path), "--out", str(out)]) == 2
    printed = capsys.readouterr().out
    assert "study failed" in printed and "pass" not in printed.lower()
    assert "| tt_2.8V | ngspice failed on tran.sp |" in printed and "| tt_0.5V | 80.000 | 1.000 |" in printed
    report = (out / "greenhouse.md").read_text()
    assert report.startswith("Generated by `python -m ondloopsizer.studies greenhouse")
    assert '"pass": false' in (out / "greenhouse.json").read_text()


def test_a_run_whose_raw_is_missing_or_flat_gives_no_result(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    bench = studies.read_bench()
    corners = {"tt": studies.cornerlib.Corner("tt", "tt", 3.3, 27.0)}
    run = studies.Run("greenhouse", "tt_0.5V", "tt", 0.5, NETLIST, studies.kick_lines(bench), bench.setting,
                      studies.steady)
    monkeypatch.setattr(studies.ngspice, "run", lambda text, folder, name, timeout: "")
    result = studies.execute(run, bench, corners, tmp_path)
    assert result["ok"] is False and "does not exist" in result["error"]

    time = np.arange(0, 1e-9, 0.1e-12)
    monkeypatch.setattr(studies.waveform, "read",
                        lambda path, names: (time, {name: np.zeros(time.size) for name in names}))
    result = studies.execute(run, bench, corners, tmp_path)
    assert result["ok"] is False and "no oscillation" in result["error"]


@pytest.mark.parametrize("log, deck_edit, netlist_edit, reused", [
    ("Transient iterations = 7\n", "", "", True),
    ("Error: no such vector\nTransient iterations = 7\n", "", "", False),
    ("Transient iterations = 7\n", "* another title\n", "", False),
    ("Transient iterations = 7\n", "", "* another cell\n", False),
], ids=["same", "failed_log", "other_deck", "other_netlist"])
def test_a_finished_run_of_the_same_deck_is_read_again_and_no_other(tmp_path, monkeypatch, log, deck_edit,
                                                                     netlist_edit, reused):
    monkeypatch.chdir(ROOT)
    bench = studies.read_bench()
    corners = {"tt": studies.cornerlib.Corner("tt", "tt", 3.3, 27.0)}
    run = studies.Run("convergence", "tt_1.65V", "tt", 1.65, NETLIST, studies.kick_lines(bench), bench.setting,
                      lambda time, outputs: {"samples": len(time)})
    folder = tmp_path / "convergence" / "tt_1.65V"
    folder.mkdir(parents=True)
    deck = studies.deck(bench, "convergence tt_1.65V", corners["tt"], "vco.spice", 1.65, run.kicks, run.setting)
    (folder / "tran.sp").write_text(deck_edit + deck)
    (folder / "tran.out").write_text(log)
    (folder / "vco.spice").write_text(netlist_edit + NETLIST)
    (folder / "tran.raw").write_text("")
    simulated = []
    monkeypatch.setattr(studies.ngspice, "run", lambda text, folder, name, timeout: simulated.append(1) or
                        "Transient iterations = 9\n")
    time = np.arange(0, 1e-9, 0.1e-12)
    monkeypatch.setattr(studies.waveform, "read",
                        lambda path, names: (time, {name: np.zeros(time.size) for name in names}))
    result = studies.execute(run, bench, corners, tmp_path, reuse=True)
    assert result["ok"] and result["reused"] is reused and bool(simulated) is not reused
    assert result["iterations"] == (7 if reused else 9)
    assert (folder / "vco.spice").read_text() == NETLIST


# BENCH

def test_the_in_phase_kicks_follow_the_pair_order(monkeypatch):
    monkeypatch.chdir(ROOT)
    bench = studies.read_bench()
    start, half = 5e-12, 0.5 / 80e9
    assert studies.in_phase_delays(bench, "A") == pytest.approx(
        {0: start, 1: start + 1e-12, 2: start + half, 3: start + half + 1e-12})
    assert studies.in_phase_delays(bench, "B") == pytest.approx(
        {0: start + 1e-12, 1: start, 2: start + half + 1e-12, 3: start + half})
    lines = studies.kick_lines(bench, studies.in_phase_delays(bench, "B"))
    assert lines[1] == "ikick1 0 xdut.base1 pulse(0 1m 5.0000p 0.5p 0.5p 1p 1)"
    assert lines[2] == "ikick2 0 xdut.base2 pulse(0 1m 12.2500p 0.5p 0.5p 1p 1)"


def test_the_bench_gives_the_signoff_transient(monkeypatch):
    monkeypatch.chdir(ROOT)
    setting = studies.read_bench().setting
    assert setting == transient.read(ROOT / "benches" / "transient.spice")
    assert "\n.include benches/transient.spice\n" in (ROOT / "benches" / "osc.sp").read_text()
    assert setting.tran_line() in (ROOT / "benches" / "transient.spice").read_text().splitlines()
    assert studies.kick_lines(studies.read_bench())[1] == "ikick1 0 xdut.base1 pulse(0 1m 8.8194p 0.5p 0.5p 1p 1)"


# STAR TERMINATION

STAR_TOP = TOP.replace("* 160 GHZ FEEDS", "* STAR TERMINATION\n* xcs s gnd cap_cmim w=7.7u l=7.7u as sized\n"
                       "xcs s gnd cap_cmim w=7.7u l=7.7u\n* 160 GHZ FEEDS")
STAR_QUARTER = QUARTER.replace(".ends vco_quarter", "xcs emit gnd cap_cmim w=7.7u l=7.7u\n"
                               "xcsr x gnd cap_cmim w=7.7u l=7.7u\n.ends vco_quarter")
STAR_NETLIST = "* small cell\n\n" + STAR_QUARTER + "\n" + STAR_TOP
SIZED = {"star": {"capacitor_ff": 90.167, "harmonic_ghz": 162.338, "base_cm_ff": 66.68},
         "tank_coil": {"leff_ph": 60.006}}


def write_sizing(folder, document=SIZED):
    path = folder / "sizing.json"
    path.write_text(json.dumps(document))
    return path


def test_the_star_copy_changes_the_xcs_line_of_the_vco_cell_only():
    edited, side = studies.star_netlist(STAR_NETLIST, 60.0)
    assert side == schematic.mim_side(60.0) and side != 7.7
    before, after = STAR_NETLIST.splitlines(), edited.splitlines()
    assert len(before) == len(after)
    assert [(a, b) for a, b in zip(before, after) if a != b] == \
        [("xcs s gnd cap_cmim w=7.7u l=7.7u", f"xcs s gnd cap_cmim w={side:g}u l={side:g}u")]
    width, length, capacitance = studies.star_size(edited)
    assert width == length == pytest.approx(side) and capacitance == pytest.approx(schematic.mim_ff(side))


def test_the_sized_star_capacitor_gives_back_the_drawn_netlist():
    assert studies.star_size(STAR_NETLIST)[2] == pytest.approx(90.167, abs=1e-3)
    assert studies.star_netlist(STAR_NETLIST, 90.167) == (STAR_NETLIST, 7.7)


@pytest.mark.parametrize("text, message", [
    (STAR_NETLIST.replace("xcs s gnd", "xcx s gnd"), "holds 0 xcs"),
    (STAR_NETLIST.replace("xcs s gnd cap_cmim w=7.7u l=7.7u\n", "xcs s gnd cap_cmim w=7.7u l=7.7u\n" * 2), "holds 2"),
    (STAR_NETLIST.replace("xcs s gnd cap_cmim w=7.7u l=7.7u", "xcs s gnd cap_cmim w=7.7u"), "needs one l"),
])
def test_a_netlist_without_one_drawn_star_capacitor_is_refused(text, message):
    with pytest.raises(studies.StudyError, match=message):
        studies.star_netlist(text, 60.0)


def test_the_star_capacitance_for_a_resonance_agrees_with_a_hand_calculation():
    # L = 60 pH, Cb = 50 fF, resonance at 160 GHz: w = 1.005310e12 rad/s, w^2 L / 2 = 3.031942e13 /F,
    # 1 / (2 Cb) = 1.0e13 /F, so 2 / Cs = 2.031942e13 /F and Cs = 98.428 fF
    sizing = studies.StarSizing(capacitor_ff=90.0, harmonic_ghz=200.0, base_cm_ff=50.0, leff_ph=60.0)
    assert sizing.capacitance_ff(0.8) == pytest.approx(98.428, abs=1e-3)
    assert sizing.resonance_ghz(98.428) == pytest.approx(160.0, abs=1e-3)


@pytest.mark.parametrize("ratio", [0.6, 0.85, 0.975, 1.15, 2.0])
def test_the_star_capacitance_and_the_resonance_invert_each_other(ratio):
    sizing = studies.StarSizing(capacitor_ff=90.167, harmonic_ghz=162.338, base_cm_ff=66.68, leff_ph=60.006)
    capacitance = sizing.capacitance_ff(ratio)
    assert capacitance > 0
    assert sizing.ratio(capacitance) == pytest.approx(ratio, rel=1e-12)
    assert sizing.capacitance_ff(sizing.ratio(capacitance)) == pytest.approx(capacitance, rel=1e-9)


@pytest.mark.parametrize("ratio", [0.5, 0.3, 0.0])
def test_a_resonance_that_needs_a_negative_star_capacitor_is_refused(ratio):
    # with L = 60 pH and Cb = 50 fF the bases alone resonate at 0.574 of 160 GHz
    sizing = studies.StarSizing(capacitor_ff=90.0, harmonic_ghz=160.0, base_cm_ff=50.0, leff_ph=60.0)
    with pytest.raises(studies.StudyError, match="no positive star capacitor"):
        sizing.capacitance_ff(ratio)


def test_the_sizing_record_reads(tmp_path):
    assert studies.read_sizing(write_sizing(tmp_path)) == \
        studies.StarSizing(capacitor_ff=90.167, harmonic_ghz=162.338, base_cm_ff=66.68, leff_ph=60.006)


def test_a_missing_sizing_record_is_refused(tmp_path):
    with pytest.raises(studies.StudyError, match="does not exist"):
        studies.read_sizing(tmp_path / "sizing.json")


@pytest.mark.parametrize("content, message", [
    ("{\"star\": {\"capacitor_ff\": 90.1", "cannot be read"),
    (b"\xff\xfe\x00garbage", "cannot be read"),
    ("[1, 2]", "no positive star.capacitor_ff"),
    (json.dumps({"star": SIZED["star"]}), "no positive tank_coil.leff_ph"),
    (json.dumps({**SIZED, "star": {**SIZED["star"], "base_cm_ff": "66.68"}}), "star.base_cm_ff"),
    (json.dumps({**SIZED, "star": {**SIZED["star"], "harmonic_ghz": -162.3}}), "star.harmonic_ghz"),
    (json.dumps({**SIZED, "star": {**SIZED["star"], "capacitor_ff": True}}), "star.capacitor_ff"),
    (json.dumps({**SIZED, "tank_coil": None}), "tank_coil.leff_ph"),
])
def test_a_garbled_sizing_record_is_refused(tmp_path, content, message):
    path = tmp_path / "sizing.json"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    with pytest.raises(studies.StudyError, match=message):
        studies.read_sizing(path)


@pytest.mark.parametrize("study", ["star", "all"])
def test_a_missing_or_garbled_sizing_record_fails_the_command(tmp_path, monkeypatch, capsys, study):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "vco.spice"
    netlist.write_text(STAR_NETLIST)
    out = tmp_path / "out"
    arguments = [study, "--netlist", str(netlist), "--out", str(out)]
    assert studies.main(arguments + ["--sizing", str(tmp_path / "none.json")]) == 2
    assert "none.json does not exist" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"star\": ")
    assert studies.main(arguments + ["--sizing", str(garbled)]) == 2
    assert "cannot be read" in capsys.readouterr().err
    assert not out.exists()


def test_an_unsettled_or_flat_waveform_is_a_miss_of_the_star_study():
    time = np.arange(0, 2e-9, 0.1e-12)
    assert "no oscillation" in studies.star_measure(time, [np.full(time.size, 1e-4)] * 4)["miss"]
    phase = 2 * np.pi * time / PERIOD
    growing = [(0.05 + 0.1 * time / time[-1]) * np.sin(phase - k * np.pi / 2) for k in range(4)]
    assert studies.star_measure(time, growing)["miss"].startswith("not settled")
    steady = [0.2 * np.sin(phase - k * np.pi / 2) for k in range(4)]
    found = studies.star_measure(time, steady)
    assert found["quad_err_deg"] < 0.1 and found["sequence"] == 1


def star_results(failed=()):
    """Fake run_all for the star study: the last point of every capacitor a miss, the runs in failed not simulated."""
    def run_all(runs, bench, corners, out):
        results = []
        for k, run in enumerate(runs):
            if run.name.endswith("fast_cold_2.8V"):
                found = {"miss": "not settled, the period moves 0.5% between the halves of the window"}
            else:
                found = {"f0_ghz": 80.0, "quad_err_deg": 1.0 + (k % 9) * 0.5, "sequence": 1}
            results.append({"ok": run.name not in failed, "result": found, "error": "ngspice failed on tran.sp",
                            "wall_s": 0.0, "folder": "x"})
        return results
    return run_all


def test_the_star_study_reports_misses_and_exits_0(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "vco.spice"
    netlist.write_text(STAR_NETLIST)
    monkeypatch.setattr(studies, "run_all", star_results())
    out = tmp_path / "out"
    assert studies.main(["star", "--netlist", str(netlist), "--out", str(out), "--sizing",
                         str(write_sizing(tmp_path))]) == 0
    report = (out / "star.md").read_text()
    assert report.startswith("Generated by `python -m ondloopsizer.studies star")
    assert "--sizing" in report.splitlines()[0]
    rows = [line for line in report.splitlines() if line.startswith("| sized |")]
    assert rows[0] == "| sized | 90.167 | 7.7 | 90.167 | 158.29 | 0.9751 |"
    assert rows[1] == ("| sized | 0.975 | 1.00 | 1.50 | 2.00 | 2.50 | 3.00 | 3.50 | 4.00 | 4.50 | not settled, the "
                       "period moves 0.5% between the halves of the window | 4 of 9 |")
    document = json.loads((out / "star.json").read_text())
    assert document["failed_runs"] == 0 and len(document["runs"]) == 45
    capacitors = document["results"]["capacitors"]
    assert [row["key"] for row in capacitors] == \
        ["resonance_1.15", "scale_0.67", "scale_1", "scale_1.33", "resonance_0.85"]
    assert [row["ratio"] for row in capacitors if row["set_by"] == "resonance"] == \
        pytest.approx([1.15, 0.85], abs=1e-3)
    assert all(row["misses"] == 1 and row["within"] == 4 for row in capacitors)


def test_a_star_run_that_fails_to_simulate_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "vco.spice"
    netlist.write_text(STAR_NETLIST)
    monkeypatch.setattr(studies, "run_all", star_results(failed={"scale_1_tt_1.65V"}))
    out = tmp_path / "out"
    assert studies.main(["star", "--netlist", str(netlist), "--out", str(out), "--sizing",
                         str(write_sizing(tmp_path))]) == 2
    report = (out / "star.md").read_text()
    assert "| scale_1_tt_1.65V | ngspice failed on tran.sp |" in report
    assert "| scale_1_fast_cold_2.8V | not settled, the period moves 0.5% between the halves of the window | | |" \
        in report
    assert '"pass": false' in (out / "star.json").read_text()
