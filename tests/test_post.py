import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ondloopsizer import post
from ondloopsizer.waveform import MeasureError

CASES = Path(__file__).parent / "cases" / "waveform"
CELLS = CASES / "cells.spice"
ROOT = Path(__file__).parent.parent

# Hand values of tests/cases/waveform/osc/osc.sp, the same in both runs
PEAKS = {"vce_peak_v": 1.7, "vbc_peak_v": -0.3, "tail_vce_min_v": 0.5, "vlv_peak_v": 1.2}


def run(bench, folder, netlist=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "ondloopsizer.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def printed(stdout):
    """The printed figures as a list of (name, text) in order."""
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    assert all(len(pair) == 2 for pair in pairs)
    return [(name, text) for name, text in pairs]


def devices(text):
    return {device.path: device for device in post.flatten(text)}


def cell(body, ports="out0 out90 out180 out270 out160p out160n vtune vcc gnd"):
    return f".subckt vco {ports}\n{body}\n.ends vco\n"


# NETLIST

def test_flatten_names_every_node_as_ngspice_does():
    found = devices(CELLS.read_text())
    assert sorted(found) == ["xdut.xbias.xmirror", "xdut.xbias.xsource", "xdut.xq0.xcasc", "xdut.xq0.xcore",
                             "xdut.xq0.xtail", "xdut.xq1.xcasc", "xdut.xq1.xcore", "xdut.xq1.xtail",
                             "xdut.xvar0", "xdut.xvar90"]
    assert found["xdut.xq0.xcore"].nodes == {"c": "xdut.xq0.c", "b": "xdut.tank0", "e": "xdut.xq0.e", "bn": "0"}
    assert found["xdut.xq1.xcasc"].nodes == {"c": "out90", "b": "vcc", "e": "xdut.xq1.c", "bn": "0"}
    assert found["xdut.xq0.xtail"].nodes["e"] == "0"
    assert found["xdut.xbias.xsource"].nodes == {"d": "xdut.vbias", "g": "xdut.vbias", "s": "xdut.xbias.top",
                                                 "b": "xdut.xbias.top"}
    assert (found["xdut.xq0.xcore"].cell, found["xdut.xq0.xcore"].name) == ("vco_quarter", "xcore")
    assert found["xdut.xvar90"].model == "sg13_lv_nmos"


def test_continuation_comments_case_and_globals():
    text = ("* title\n.SUBCKT VCO Out0 out90 out180 out270 out160p out160n vtune vcc gnd\n"
            "XQ1 A ; a tail comment\n+ B 0 vcc\n* a comment between\n+ NPN13G2 Nx = 2 $ another\n"
            "xq2 a b c gnd npn13g2 nx={2 * 1}\nxq3 out0 sub hot gnd npn13G2\n.ends\n.global hot\n")
    found = devices(text)
    assert found["xdut.xq1"].nodes == {"c": "xdut.a", "b": "xdut.b", "e": "0", "bn": "vcc"}
    assert found["xdut.xq2"].nodes["bn"] == "0"
    assert found["xdut.xq3"].nodes == {"c": "out0", "b": "xdut.sub", "e": "hot", "bn": "0"}


def test_gnd_inside_a_subcircuit_is_ground_as_in_ngspice():
    found = devices(cell("xinner a inner") + ".subckt inner p\nxq p mid gnd GND npn13G2\n.ends\n")
    assert found["xdut.xinner.xq"].nodes == {"c": "xdut.a", "b": "xdut.xinner.mid", "e": "0", "bn": "0"}


@pytest.mark.parametrize("text, message", [
    (".subckt other a\n.ends\n", "no subcircuit vco"),
    (cell("", ports="out0 vcc gnd"), "3 ports"),
    (cell("x1 a b missing_cell"), "neither the netlist nor the kit"),
    (cell("q1 a b c npn13G2"), "not an x instance"),
    (cell("x1 a b c npn13G2"), "3 nets to a npn13g2 of 4 terminals"),
    (cell("x1 a b loop") + ".subckt loop p q\nx2 p q loop\n.ends\n", "instantiates itself"),
    (cell("x1 a b half") + ".subckt half p q r\n.ends\n", "2 nets to the 3 ports of half"),
    (".subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd\n", "not closed"),
    (cell("x1 a b c d npn13G2 w={1"), "unbalanced"),
    ("+ x1 a b\n", "continuation"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        post.flatten(text)


def test_other_kit_devices_are_left_alone():
    found = devices(cell("x1 a b cap_cmim w=1u l=1u\nx2 a b c rppd w=1u l=1u\nx3 a b c inductor2\n"
                         "x4 a b c d sg13_hv_nmos w=1u l=1u"))
    assert found == {}


# OSC FIGURES

@pytest.mark.parametrize("name, sequence, error, icore, vtune, p2", [
    ("osc_1.raw", 1, 0.0, 33.0, 0.5, -13.0103), ("osc_2.raw", -1, 2.0, 50.0, 2.8, -19.0309)])
def test_osc_figures_by_hand(waveforms, name, sequence, error, icore, vtune, p2):
    figures = post.osc_figures(waveforms / "osc" / name, post.flatten(CELLS.read_text()))
    assert list(figures) == ["f0_ghz", "quad_err_deg", "sequence", "icore_ma", "swing_min_mv", "imbalance_db",
                             "vce_peak_v", "vbc_peak_v", "tail_vce_min_v", "vlv_peak_v", "pout_dbm", "p2_dbm",
                             "vtune_v"]
    assert figures["f0_ghz"] == pytest.approx(80, rel=1e-6)
    assert figures["sequence"] == sequence
    assert figures["quad_err_deg"] == pytest.approx(error, abs=0.05)
    assert figures["icore_ma"] == pytest.approx(icore, rel=1e-6)
    assert figures["swing_min_mv"] == pytest.approx(190, rel=1e-4)
    assert figures["imbalance_db"] == pytest.approx(20 * np.log10(0.21 / 0.19), abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(0.19 ** 2 / 100 / 1e-3), abs=1e-3)
    assert figures["p2_dbm"] == pytest.approx(p2, abs=0.01)
    assert figures["vtune_v"] == pytest.approx(vtune, rel=1e-9)
    # the samples miss the crest of a 0.3 V sine by a few mV at most
    assert {key: figures[key] for key in PEAKS} == pytest.approx(PEAKS, abs=0.003)


def test_missing_device_node_fails_and_names_the_device(waveforms):
    with pytest.raises(MeasureError, match=r"v\(xdut\.xq0\.spare\).*xdut\.xq0\.xspare"):
        post.osc_figures(waveforms / "osc" / "osc_1.raw", post.flatten((CASES / "cells_missing.spice").read_text()))


@pytest.mark.parametrize("drop, message", [("xcore", "core npn13G2"), ("xtail", "tail npn13G2"),
                                           ("sg13_lv", "sg13_lv device")])
def test_missing_device_group_fails(waveforms, drop, message):
    kept = [device for device in post.flatten(CELLS.read_text()) if drop not in (device.name, device.model[:7])]
    with pytest.raises(MeasureError, match=message):
        post.osc_figures(waveforms / "osc" / "osc_1.raw", kept)


def test_device_peaks_in_both_orders():
    hbt = ("npn13g2", ("c", "b", "e", "bn"))

    def hbt_device(path, name, c, b, e):
        return post.Device(f"xdut.{path}.{name}", post.QUARTER, hbt[0], dict(zip(hbt[1], (c, b, e, "0"))))

    thin = post.Device("xdut.xvar", "vco", "sg13_lv_nmos", {"d": "t", "g": "g", "s": "t", "b": "t"})
    vectors = {"v(c1)": np.array([2.0, 1.0]), "v(c2)": np.array([1.5, 0.8]), "v(b)": np.array([1.9, 1.1]),
               "v(t)": np.array([0.6, 0.6]), "v(g)": np.array([1.0, -0.8])}
    for first, second in (("c1", "c2"), ("c2", "c1")):
        devices = [hbt_device("xq0", "xcore", first, "b", "0"), hbt_device("xq1", "xcore", second, "b", "0"),
                   hbt_device("xq0", "xtail", first, "b", "0"), hbt_device("xq1", "xtail", second, "b", "0"), thin]
        peaks = post.device_peaks(devices, vectors, 2)
        assert peaks == pytest.approx({"vce_peak_v": 2.0, "vbc_peak_v": 0.4, "tail_vce_min_v": 0.8,
                                       "vlv_peak_v": 1.4})


@pytest.mark.parametrize("terminal", ["d", "s", "b"])
def test_thin_oxide_peak_counts_every_terminal(terminal):
    nodes = {"d": "quiet", "g": "gate", "s": "quiet", "b": "quiet", terminal: "far"}
    vectors = {"v(quiet)": np.array([0.5, 0.5]), "v(gate)": np.array([1.0, 0.2]), "v(far)": np.array([-0.4, 0.1])}
    device = post.Device("xdut.xvar", "vco", "sg13_lv_pmos", nodes)
    hbts = [post.Device(f"xdut.xq0.{name}", post.QUARTER, "npn13g2", {"c": "0", "b": "0", "e": "0", "bn": "0"})
            for name in ("xcore", "xtail")]
    assert post.device_peaks([*hbts, device], vectors, 2)["vlv_peak_v"] == pytest.approx(1.4)


# TUNE FIGURES

@pytest.mark.parametrize("points", [[(0.5, 76e9), (2.8, 84e9)], [(2.8, 84e9), (0.5, 76e9)]])
def test_tuning_in_both_orders(points):
    assert post.tuning(points) == pytest.approx({"f_min_ghz": 76, "f_max_ghz": 84, "range_pct": 10,
                                                 "kvco_ghz_per_v": 8 / 2.3})


def test_falling_tuning_gives_a_negative_gain():
    figures = post.tuning([(0.5, 84e9), (2.8, 76e9)])
    assert (figures["f_min_ghz"], figures["f_max_ghz"]) == (76, 84)
    assert figures["kvco_ghz_per_v"] == pytest.approx(-8 / 2.3)


@pytest.mark.parametrize("points", [[(1.0, 80e9), (1.0, 81e9)], [(0.5, 76e9)], []])
def test_bad_tuning_points_fail(points):
    with pytest.raises(MeasureError):
        post.tuning(points)


# FILES

def test_raw_files_in_index_order(tmp_path):
    for index in (10, 2, 1):
        (tmp_path / f"osc_{index}.raw").write_bytes(b"")
    (tmp_path / "osc_x.raw").write_bytes(b"")
    (tmp_path / "tune_1.raw").write_bytes(b"")
    assert [path.name for path in post.indexed(tmp_path, "osc")] == ["osc_1.raw", "osc_2.raw", "osc_10.raw"]


def test_no_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no osc_N.raw"):
        post.indexed(tmp_path, "osc")


# END TO END

def test_osc_end_to_end(waveforms):
    done = run("osc", waveforms / "osc", CELLS)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert len(figures) == 26
    assert [name for name, _ in figures[:13]] == [name for name, _ in figures[13:]]
    values = dict(figures[:13])
    assert (values["sequence"], dict(figures[13:])["sequence"]) == ("1", "-1")
    assert (values["icore_ma"], values["vtune_v"]) == ("33", "0.5")
    assert all(text == f"{float(text):.6g}" for _, text in figures)


def test_osc_with_a_missing_device_node_prints_nothing(waveforms):
    done = run("osc", waveforms / "osc", CASES / "cells_missing.spice")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "xdut.xq0.xspare" in done.stderr and "Traceback" not in done.stderr


def test_osc_fails_on_a_truncated_raw_after_the_good_one(tmp_path, waveforms):
    shutil.copy(waveforms / "osc" / "osc_1.raw", tmp_path / "osc_1.raw")
    data = (waveforms / "osc" / "osc_2.raw").read_bytes()
    (tmp_path / "osc_2.raw").write_bytes(data[:len(data) // 2])
    done = run("osc", tmp_path, CELLS)
    assert done.returncode != 0
    assert len(printed(done.stdout)) == 13
    assert "osc_2.raw" in done.stderr and "Traceback" not in done.stderr


def test_osc_measures_the_good_raw_after_a_truncated_one_and_still_fails(tmp_path, waveforms):
    data = (waveforms / "osc" / "osc_1.raw").read_bytes()
    (tmp_path / "osc_1.raw").write_bytes(data[:len(data) // 2])
    shutil.copy(waveforms / "osc" / "osc_2.raw", tmp_path / "osc_2.raw")
    done = run("osc", tmp_path, CELLS)
    assert done.returncode != 0
    assert len(printed(done.stdout)) == 13
    assert "osc_1.raw" in done.stderr and "Traceback" not in done.stderr


@pytest.mark.parametrize("folder, netlist, message", [
    ("empty", CELLS, "no osc_N.raw"), ("osc", None, "SIGNOFF_NETLIST"), ("osc", "none.spice", "does not exist")])
def test_osc_without_its_inputs_fails(tmp_path, waveforms, folder, netlist, message):
    (tmp_path / "empty").mkdir()
    source = tmp_path / "empty" if folder == "empty" else waveforms / "osc"
    netlist = tmp_path / netlist if netlist == "none.spice" else netlist
    done = run("osc", source, netlist)
    assert done.returncode != 0 and done.stdout == ""
    assert message in done.stderr


def test_tune_end_to_end(waveforms):
    done = run("tune", waveforms / "tune")
    assert done.returncode == 0, done.stderr
    figures = {name: float(text) for name, text in printed(done.stdout)}
    assert figures == pytest.approx({"f_min_ghz": 76, "f_max_ghz": 84, "range_pct": 10, "kvco_ghz_per_v": 8 / 2.3},
                                    rel=1e-4)


@pytest.mark.parametrize("keep", ["tune_1.raw", "tune_2.raw"])
def test_tune_with_one_raw_missing_fails(tmp_path, waveforms, keep):
    shutil.copy(waveforms / "tune" / keep, tmp_path / keep)
    done = run("tune", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "does not exist" in done.stderr


@pytest.mark.parametrize("name, expected", [("xcore", "xcore"), ("xcore_3", "xcore"), ("XTAIL_1", "xtail"),
                                            ("xcorex", "xcorex"), ("xcore_a", "xcore_a"), ("xcasc", "xcasc")])
def test_parallel_parts_keep_their_role(name, expected):
    assert post.role(name) == expected


def test_an_extracted_vco_finds_its_quarters_devices_by_their_paths():
    flat = ".subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd\n" \
           "Xq0.xcore c b e gnd npn13G2 Nx=4\nXq0.xtail e t te gnd npn13G2 Nx=4\nXbias.xqa n n gnd gnd npn13G2 Nx=1\n" \
           "Xq0.xvar w g w w sg13_lv_nmos w=1u l=0.2u ng=1\n.ends vco\n"
    devices = post.flatten(flat)
    quarter = sorted(device.name for device in devices if post.in_quarter(device))
    assert quarter == ["xcore", "xtail", "xvar"]
    assert not post.in_quarter(next(device for device in devices if device.name == "xqa"))
