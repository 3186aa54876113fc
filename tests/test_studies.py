import math
from pathlib import Path

import numpy as np
import pytest

from ondloopsizer import spiral, studies, waveform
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


# TIME STEP VERDICT

def step(f0_ghz=80.0, error_deg=1.0, sequence=1):
    return {"f0_ghz": f0_ghz, "quad_err_deg": error_deg, "sequence": sequence}


@pytest.mark.parametrize("shift_pct, passed", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_the_step_verdict_on_the_frequency_limit(shift_pct, passed):
    verdict = studies.step_verdict(step(), step(f0_ghz=80.0 * (1 + shift_pct / 100)))
    assert verdict["f0_shift_pct"] == pytest.approx(shift_pct)
    assert verdict["pass"] is passed


@pytest.mark.parametrize("shift_deg, passed", [(0.199, True), (0.201, False), (-0.199, True), (-0.201, False)])
def test_the_step_verdict_on_the_quadrature_limit(shift_deg, passed):
    verdict = studies.step_verdict(step(), step(error_deg=1.0 + shift_deg))
    assert verdict["quad_err_shift_deg"] == pytest.approx(shift_deg)
    assert verdict["pass"] is passed


def test_the_step_verdict_fails_on_a_changed_sequence():
    assert studies.step_verdict(step(), step(sequence=-1))["pass"] is False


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
    run = studies.Run("greenhouse", "tt_0.5V", "tt", 0.5, NETLIST, studies.kick_lines(bench), bench.transient,
                      studies.steady)
    monkeypatch.setattr(studies.ngspice, "run", lambda text, folder, name, timeout: "")
    result = studies.execute(run, bench, corners, tmp_path)
    assert result["ok"] is False and "does not exist" in result["error"]

    time = np.arange(0, 1e-9, 0.1e-12)
    monkeypatch.setattr(studies.waveform, "read",
                        lambda path, names: (time, {name: np.zeros(time.size) for name in names}))
    result = studies.execute(run, bench, corners, tmp_path)
    assert result["ok"] is False and "no oscillation" in result["error"]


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
    transient = studies.read_bench().transient
    assert f"\n{transient.line()}\n" in (ROOT / "benches" / "osc.sp").read_text()
    assert studies.kick_lines(studies.read_bench())[1] == "ikick1 0 xdut.base1 pulse(0 1m 8.8194p 0.5p 0.5p 1p 1)"
