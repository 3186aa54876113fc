import re
from pathlib import Path

import pytest

from ondloopsizer import corners, density, studies

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "density"
SCHEMATIC = ROOT / "cells" / "vco.spice"
SIZING = CASES / "sizing.json"
BAND = (1.3799, 3.0)


def banded(name, nx=4):
    return density.Transistor(f"xdut.{name}", nx, 1, True)


def judged(per_emitter):
    """Judgement of banded HBTs of Nx 4 at the given currents per emitter in mA, by name."""
    transistors = [banded(name) for name in per_emitter]
    return density.judge(transistors, {t.path: 4e-3 * per_emitter[t.name] for t in transistors}, BAND)


def arguments(tmp_path, netlist=SCHEMATIC, sizing=SIZING, corner="tt"):
    return ["--netlist", str(netlist), "--schematic", str(SCHEMATIC), "--sizing", str(sizing), "--corner", corner,
            "--report", str(tmp_path / "density.txt"), "--work", str(tmp_path / "work")]


def report_lines(tmp_path):
    return (tmp_path / "density.txt").read_text().splitlines()


def changed_quarter(tmp_path, place, instance, nx):
    """A copy of the schematic where one quarter has its own subcircuit with one HBT at another Nx."""
    text = SCHEMATIC.read_text()
    start, end = studies.subcircuit_span(text, "vco_quarter")
    copy = text[start:end].replace("vco_quarter", "vco_quarter_changed")
    copy, count = re.subn(rf"^({instance} .* npn13G2) Nx=\d+$", rf"\g<1> Nx={nx}", copy, flags=re.M)
    assert count == 1
    text = text[:end] + "\n\n" + copy + text[end:]
    text, count = re.subn(rf"^({place} .*) vco_quarter$", r"\1 vco_quarter_changed", text, flags=re.M)
    assert count == 1
    path = tmp_path / "changed.spice"
    path.write_text(text)
    return path


# JUDGEMENT

@pytest.mark.parametrize("per_emitter, passed", [(BAND[0] * (1 - 1e-6), False), (BAND[0] * (1 + 1e-6), True),
                                                 (BAND[1] * (1 - 1e-6), True), (BAND[1] * (1 + 1e-6), False)],
                         ids=["under_low", "over_low", "under_high", "over_high"])
def test_each_edge_of_the_band(per_emitter, passed):
    judgement = judged({"xq0.xcore": per_emitter})
    assert (not judgement.failed) == passed
    last = density.verdict_lines(judgement)[-1]
    if passed:
        assert last == "density PASS"
    else:
        assert last.startswith("density FAIL 1 of 1 banded HBTs outside the band: xq0.xcore")


@pytest.mark.parametrize("order", [("xq0.xcasc", "xq0.xtail"), ("xq0.xtail", "xq0.xcasc")])
def test_nearest_edges_in_both_orders(order):
    values = {"xq0.xcasc": 1.45, "xq0.xtail": 2.9}
    judgement = judged({name: values[name] for name in order})
    assert judgement.nearest_low.transistor.name == "xq0.xcasc"
    assert judgement.nearest_high.transistor.name == "xq0.xtail"
    assert "0.0701 mA (5.1%) at xq0.xcasc" in density.verdict_lines(judgement)[-2]


@pytest.mark.parametrize("order", [("xq0.xcasc", "xq1.xcasc"), ("xq1.xcasc", "xq0.xcasc")])
def test_every_device_out_of_band_is_named(order):
    values = {"xq0.xcasc": 1.0, "xq1.xcasc": 3.5}
    last = density.verdict_lines(judged({name: values[name] for name in order}))[-1]
    assert last.startswith("density FAIL 2 of 2 banded HBTs")
    assert "xq0.xcasc 1.0000 mA per emitter under 1.3799" in last and "xq1.xcasc 3.5000 mA per emitter over 3.0000" in last


def test_bias_reference_is_outside_the_scope():
    reference = density.Transistor("xdut.xbias.xqa", 1, 1, False)
    transistors = [banded("xq0.xcore"), reference]
    judgement = density.judge(transistors, {"xdut.xq0.xcore": 6e-3, reference.path: 20e-3}, BAND)
    lines = density.verdict_lines(judgement)
    assert not judgement.failed and lines[-1] == "density PASS"
    assert lines[1].startswith("xbias.xqa") and lines[1].endswith("outside the band's scope (bias reference)")


def test_emitters_count_the_multiplier():
    transistor = density.Transistor("xdut.xq0.xtail", 1, 2, True)
    judgement = density.judge([transistor], {transistor.path: 6e-3}, BAND)
    assert judgement.rows[0].per_emitter_ma == pytest.approx(3.0) and not judgement.failed


def test_missing_current_cannot_be_judged():
    with pytest.raises(density.DensityError, match="xdut.xq0.xtail"):
        density.judge([banded("xq0.xcore"), banded("xq0.xtail")], {"xdut.xq0.xcore": 6e-3}, BAND)


def test_no_banded_hbt_cannot_be_judged():
    reference = density.Transistor("xdut.xbias.xqa", 1, 1, False)
    with pytest.raises(density.DensityError, match="no banded"):
        density.judge([reference], {reference.path: 2e-4}, BAND)


def test_currents_come_from_the_echoed_figures():
    transistors = [banded("xq0.xcore"), banded("xq0.xtail")]
    assert density.currents("ic_0 = 5.99e-03\nic_1 = 6.0e-03\n", transistors) == \
        {"xdut.xq0.xcore": 5.99e-3, "xdut.xq0.xtail": 6e-3}
    with pytest.raises(density.DensityError, match="no collector current for xdut.xq0.xtail"):
        density.currents("ic_0 = 5.99e-03\n", transistors)


# SIZING

def test_band_is_read():
    assert density.read_band(SIZING) == BAND


@pytest.mark.parametrize("text, message", [('{"core": {}}', "no core.band"), ("[]", "no core.band"),
                                           ('{"core": {"band_ma_per_emitter": [1.4]}}', "pair"),
                                           ('{"core": {"band_ma_per_emitter": ["1.4", "3"]}}', "pair"),
                                           ('{"core": {"band_ma_per_emitter": [true, 3]}}', "pair"),
                                           ('{"core": {"band_ma_per_emitter": [3.0, 1.4]}}', "empty"),
                                           ('{"core": {"band_ma_per_emitter": [0, 3.0]}}', "empty")])
def test_band_without_a_valid_pair_fails(tmp_path, text, message):
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(density.DensityError, match=message):
        density.read_band(path)


def test_garbled_sizing_fails():
    with pytest.raises(density.DensityError, match="cannot be read"):
        density.read_band(CASES / "garbled_sizing.json")


# NETLIST

def test_schematic_bands_three_hbts_of_each_quarter():
    text = SCHEMATIC.read_text()
    found = density.transistors(text, text)
    assert sorted(t.name for t in found if t.banded) == \
        sorted(f"xq{k}.{name}" for k in range(4) for name in ("xcore", "xcasc", "xtail"))
    assert sorted(t.name for t in found if not t.banded) == ["xbias.xqa", "xbias.xqb", "xbias.xqm"]


def test_flat_netlist_is_matched_to_the_schematic():
    found = density.transistors((CASES / "flat.spice").read_text(), (CASES / "reference.spice").read_text())
    assert [(t.name, t.nx, t.m, t.banded) for t in found] == [
        ("xq0.xcore", 4, 1, True), ("xq0.xtail", 2, 1, True), ("xq1.xcore_1", 2, 1, True),
        ("xq1.xcore_2", 2, 1, True), ("xq1.xtail", 1, 2, True), ("xbias.xqm", 1, 1, False)]
    assert found[0].vector == "@q.xdut.xq0.xcore.qnpn13g2[ic]"


@pytest.mark.parametrize("old, new, message", [
    ("Xq0.xtail q0_emit vtune gnd gnd npn13G2 Nx=2\n", "", "lacks 1 of the 4 banded HBTs: xdut.xq0.xtail"),
    ("Xq1.xcore_1", "Xq1.xcore_b", "xdut.xq1.xcore_b is not in the schematic"),
    ("q0_emit gnd npn13G2 Nx=4\n", "q0_emit gnd npn13G2\n", "xdut.xq0.xcore has no Nx"),
    ("Nx=1 m=2", "Nx=1 m=two", "m=two, which is not a number"),
    ("Nx=2\nXq1.xcore_1", "Nx=0.5\nXq1.xcore_1", "not a whole count")])
def test_flat_netlist_with_a_fault_fails(old, new, message):
    text = (CASES / "flat.spice").read_text()
    assert old in text
    with pytest.raises(density.DensityError, match=re.escape(message)):
        density.transistors(text.replace(old, new), (CASES / "reference.spice").read_text())


def test_schematic_without_quarter_hbts_bands_nothing():
    reference = (CASES / "reference.spice").read_text()
    reference = re.sub(r"^(xcore|xtail) .*\n", "", reference, flags=re.M)
    with pytest.raises(density.DensityError, match="no HBT is banded"):
        density.transistors((CASES / "flat.spice").read_text(), reference)


# COMMAND

@pytest.mark.parametrize("netlist, sizing, corner, message", [
    ("none.spice", SIZING, "tt", "none.spice does not exist"),
    (SCHEMATIC, CASES / "none.json", "tt", "none.json does not exist"),
    (SCHEMATIC, CASES / "garbled_sizing.json", "tt", "cannot be read"),
    (CASES / "no_vco.spice", SIZING, "tt", "no subcircuit vco"),
    (SCHEMATIC, SIZING, "nokit", "no corner nokit")])
def test_cannot_check_exits_2(tmp_path, capsys, netlist, sizing, corner, message):
    netlist = tmp_path / netlist if netlist == "none.spice" else netlist
    assert density.main(arguments(tmp_path, netlist, sizing, corner)) == 2
    last = report_lines(tmp_path)[-1]
    assert last.startswith("density FAIL cannot check: ") and message in last
    assert message in capsys.readouterr().err


def test_absent_op_vector_cannot_check(tmp_path):
    text = SCHEMATIC.read_text()
    found = density.transistors(text, text) + [banded("xq9.xcore")]
    corner = corners.read()["tt"]
    with pytest.raises(density.DensityError, match="no such device or model name q.xdut.xq9.xcore"):
        density.operating_point(text, corner, found, tmp_path)


def test_schematic_at_tt_passes(tmp_path):
    assert density.main(arguments(tmp_path)) == 0
    lines = report_lines(tmp_path)
    assert sum(line.endswith("  PASS") for line in lines) == 12
    assert sum(line.endswith("outside the band's scope (bias reference)") for line in lines) == 3
    assert lines[-1] == "density PASS"


@pytest.mark.xfail(strict=True, reason="the cascode carries the branch current less the base currents, so at half "
                   "its Nx it sits at 2.99 mA per emitter, inside the 3.0 mA edge of the band")
def test_cascode_at_half_its_nx_fails(tmp_path):
    assert density.main(arguments(tmp_path, changed_quarter(tmp_path, "xq1", "xcasc", 2))) == 1
    last = report_lines(tmp_path)[-1]
    assert last.startswith("density FAIL 1 of 12") and "xq1.xcasc" in last


def test_cascode_at_one_emitter_fails(tmp_path):
    assert density.main(arguments(tmp_path, changed_quarter(tmp_path, "xq1", "xcasc", 1))) == 1
    lines = report_lines(tmp_path)
    assert [line.split()[0] for line in lines if line.endswith("  FAIL")] == ["xq1.xcasc"]
    assert lines[-1].startswith("density FAIL 1 of 12 banded HBTs outside the band: xq1.xcasc")
