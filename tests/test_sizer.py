import math
import re
from pathlib import Path

import numpy as np
import pytest

from ondloopsizer import corners, flow, ngspice, schematic, sizer

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sizer"
KIT_DEVICES = {"npn13g2", "sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "inductor2"}


# DESIGN FILE

def test_default_design_reads():
    design = sizer.read_design(ROOT / "designs" / "vco.toml")
    assert design["varactor"]["window_v"][0] < design["varactor"]["window_v"][1]


@pytest.mark.parametrize("name, message", [("no_core.toml", r"\[core\]"), ("narrow_window.toml", "window"),
                                           ("garbled.toml", "TOML")])
def test_bad_design_fails(name, message):
    with pytest.raises(flow.DesignError, match=message):
        sizer.read_design(CASES / name if name != "garbled.toml" else ROOT / "tests/cases/designs/garbled.toml")


def test_tuning_map_reaches_both_window_ends():
    design = sizer.read_design(ROOT / "designs" / "vco.toml")
    gate, ratio = sizer.tuning_map(design)
    low, high = design["varactor"]["window_v"]
    assert gate - ratio * design["vco"]["vtune_min_v"] == pytest.approx(high)
    assert gate - ratio * design["vco"]["vtune_max_v"] == pytest.approx(low)


# HBT SIZES

def sweep_points():
    currents = np.geomspace(0.1, 5.0, 28)
    ft = 350 - 120 * np.log(currents / 2.7) ** 2
    return {"ic_ma": list(currents), "ft_ghz": list(ft)}


def test_density_band_brackets_the_peak():
    low, high, peak = sizer.density_band(sweep_points(), 0.93)
    assert low < 2.7 < high <= 3.0
    assert peak == pytest.approx(350, rel=2e-3)


def test_density_band_not_bracketed_fails():
    points = sweep_points()
    with pytest.raises(sizer.SizingError, match="bracket"):
        sizer.density_band(points, 0.05)


@pytest.mark.parametrize("current, even, nx", [(6.0, False, 4), (6.0, True, 4), (4.5, False, 3), (4.5, True, 2)])
def test_emitters_take_the_largest_nx_in_the_band(current, even, nx):
    assert sizer.emitters(current, (1.4, 3.0), even) == nx


def test_emitters_just_outside_the_band_fail():
    with pytest.raises(sizer.SizingError):
        sizer.emitters(1.39, (1.4, 3.0))
    assert sizer.emitters(1.4, (1.4, 3.0)) == 1


# BAND

def test_band_targets_keep_the_margin_in_both_orders():
    spread = {"slow_hot": {"low": -0.04, "high": -0.05}, "fast_cold": {"low": 0.02, "high": 0.03}}
    swapped = {"fast_cold": spread["fast_cold"], "slow_hot": spread["slow_hot"]}
    for table in (spread, swapped):
        low, high = sizer.band_targets(table, 0.005)
        assert low / 1e9 == pytest.approx(79 / 1.02 * 0.995)
        assert 81 / 0.95 * 1.005 <= high / 1e9 <= 90 / 1.03 * 0.995


def test_band_targets_without_room_fail():
    spread = {"slow_hot": {"low": -0.04, "high": -0.07}, "fast_cold": {"low": 0.02, "high": 0.05}}
    with pytest.raises(sizer.SizingError, match="no band"):
        sizer.band_targets(spread, 0.005)


def test_solve_varactor_recovers_a_known_branch():
    per_um = {"low": 2.2, "high": 1.1}
    width, coupling = 30.0, 180.0
    fixed = {"low": 30.0, "high": 28.0}
    wanted = {end: fixed[end] + sizer.branch_capacitance(width, coupling, per_um[end]) for end in fixed}
    found = sizer.solve_varactor(fixed, wanted, per_um)
    assert found == pytest.approx((width, coupling), rel=1e-6)


def test_solve_varactor_past_the_varactor_ratio_fails():
    with pytest.raises(sizer.SizingError):
        sizer.solve_varactor({"low": 0, "high": 0}, {"low": 50.0, "high": 20.0}, {"low": 2.0, "high": 1.0})


# CHECKS

def startup_rows(ratios):
    return [{"vtune_v": v, "r_core_ohm": -r * 0.85, "r_coil_ohm": 0.85, "ratio": r} for v, r in zip((0.5, 2.8), ratios)]


@pytest.mark.parametrize("ratios", [(2.0, 3.0), (3.0, 2.0)])
def test_startup_at_the_limit_passes_and_picks_the_worst(ratios):
    assert sizer.check_startup(startup_rows(ratios))["ratio"] == 2.0


@pytest.mark.parametrize("ratios", [(1.99, 3.0), (3.0, 1.99)])
def test_startup_just_under_the_limit_fails(ratios):
    with pytest.raises(sizer.SizingError, match="start-up ratio 1.99"):
        sizer.check_startup(startup_rows(ratios))


def headroom_row(corner, **changes):
    row = {"corner": corner, "tail_vce_peak_v": 1.3, "core_vce_peak_v": 1.5, "cascode_vce_peak_v": 1.4, "tail_vce_least_v": 0.4,
           "bias_vce_v": 0.9}
    row.update(changes)
    return row


def test_headroom_inside_the_limits_passes():
    sizer.check_headroom([headroom_row("slow_hot"), headroom_row("fast_cold")])


@pytest.mark.parametrize("name", ["tail_vce_peak_v", "core_vce_peak_v", "cascode_vce_peak_v", "bias_vce_v"])
@pytest.mark.parametrize("first", [True, False])
def test_headroom_just_past_breakdown_fails(name, first):
    rows = [headroom_row("slow_hot"), headroom_row("fast_cold", **{name: 1.601})]
    with pytest.raises(sizer.SizingError, match="fast_cold"):
        sizer.check_headroom(rows if first else rows[::-1])


def test_headroom_with_a_saturated_tail_fails():
    with pytest.raises(sizer.SizingError, match="tail falls"):
        sizer.check_headroom([headroom_row("slow_hot", tail_vce_least_v=0.299)])


def test_headroom_table_from_an_operating_point():
    op = {"vcc": 3.135, "vemit": 0.7, "vtaile": 0.1, "vcoll": 1.7, "vout": 2.8, "vp160": 3.13, "ptat_vce": 0.6,
          "mirror_vce": 0.85}
    swing = {"low": {"tail_vce_peak_v": 1.1, "tail_vce_least_v": 0.35, "core_vce_peak_v": 1.5, "cascode_vce_peak_v": 1.3,
                     "vbc_peak_v": 0.3},
             "high": {"tail_vce_peak_v": 1.0, "tail_vce_least_v": 0.45, "core_vce_peak_v": 1.55, "cascode_vce_peak_v": 1.2,
                      "vbc_peak_v": 0.35}}
    row = sizer.headroom(op, {"swing": {"slow_hot": swing}}, "slow_hot")
    assert row["tail_vce_v"] == pytest.approx(0.6)
    assert row["core_vce_v"] == pytest.approx(1.0)
    assert row["cascode_vce_v"] == pytest.approx(1.1)
    assert row["load_drop_v"] == pytest.approx(0.33)
    assert (row["tail_vce_least_v"], row["core_vce_peak_v"], row["tail_vce_peak_v"]) == (0.35, 1.55, 1.1)
    assert row["bias_vce_v"] == 0.85


# KIT PASSIVES AGAINST THE KIT'S MODELS

def test_mim_and_rppd_formulas_match_the_kit(tmp_path):
    side = schematic.mim_side(200.0)
    width, length = 4.0, schematic.rppd_length(300.0, 4.0)
    deck = f"""passives
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
vc c 0 dc 0 ac 1
xc c 0 cap_cmim w={side}u l={side}u
vr r 0 dc 1
xr r 0 0 rppd w={width}u l={length}u
.control
ac lin 1 1e9 1e9
let cap = imag(-i(vc)) / (2 * pi * 1e9)
echo "cap_ff = $&cap"
op
let res = -1 / i(vr)
echo "res_ohm = $&res"
.endc
.end
"""
    found = ngspice.figures(ngspice.run(deck, tmp_path))
    assert found["cap_ff"] * 1e15 == pytest.approx(200.0, rel=0.01)
    assert found["res_ohm"] == pytest.approx(300.0, rel=0.01)


def test_passive_sizes_off_the_kit_range_fail():
    with pytest.raises(schematic.SchematicError):
        schematic.mim_side(0.5)
    with pytest.raises(schematic.SchematicError):
        schematic.rppd_length(5.0, 0.5)


# THE SIZER'S OWN MEASUREMENTS ON A CELL OF KNOWN IMPEDANCES

def known_cell(path):
    """A stand-in vco whose star centre, bases and 160 GHz node are known RC networks."""
    path.write_text(f""".subckt {schematic.QUARTER} base s x vcb tb gate_bias well p160 out gnd
xcoil base s gnd inductor2 w=4u s=2u d=23.87u nr_r=1
rbase base gnd 40
cbase base gnd 50f
.ends {schematic.QUARTER}
.subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd
xq0 base0 s xa vcb tb gate_bias well out160p out0 gnd {schematic.QUARTER}
xq2 base2 s xa vcb tb gate_bias well out160p out180 gnd {schematic.QUARTER}
rstar s gnd 30
cstar s gnd 100f
cnode out160p gnd 20f
rout0 out0 gnd 1k
rout90 out90 gnd 1k
rout180 out180 gnd 1k
rout270 out270 gnd 1k
rout160n out160n gnd 1k
.ends vco
""")


def known_bench(tmp_path, monkeypatch):
    cell = tmp_path / "cell.spice"
    known_cell(cell)
    monkeypatch.setattr(schematic, "netlist", lambda sizing, header: cell.read_text())
    monkeypatch.chdir(ROOT)
    return sizer.Bench(tmp_path / "work", corners.read(ROOT / "signoff" / "vco.limits.toml"))


def test_node_capacitance_matches_a_known_capacitor(tmp_path, monkeypatch):
    bench = known_bench(tmp_path, monkeypatch)
    assert sizer.node_capacitance(bench, {}, "out160p", 160e9) == pytest.approx(20.0, rel=0.02)


def test_wiring_budget_adds_to_every_quarter_in_the_sizer_benches(tmp_path, monkeypatch):
    bench = known_bench(tmp_path, monkeypatch)
    bench.wiring = {"p160": 5.0}
    # out160p joins the p160 of quarters 0 and 2, so it gains twice the budget
    assert sizer.node_capacitance(bench, {}, "out160p", 160e9) == pytest.approx(30.0, rel=0.02)


def test_star_impedance_matches_a_hand_calculation(tmp_path, monkeypatch):
    bench = known_bench(tmp_path, monkeypatch)
    frequency = 160e9
    found = sizer.star_impedance(bench, {}, "tt", 1.65, [frequency])[0]

    omega = 2 * math.pi * frequency
    from ondloopsizer import spiral
    coil = spiral.Coil("square", 4.0, 2.0, 23.87, 1)
    y_coil = spiral.admittance(coil, frequency)
    # Each quarter: coil from S to a base loaded by 40 ohm || 50 fF; two quarters in parallel at S.
    z_base = 1 / (1 / 40 + 1j * omega * 50e-15)
    y11, y12, y22 = y_coil[0, 0], y_coil[0, 1], y_coil[1, 1]
    y_load = 1 / z_base
    y_branch = y22 - y12 * y12 / (y11 + y_load)
    y_star = 1 / 30 + 1j * omega * 100e-15 + 2 * y_branch
    expected = 1 / y_star
    assert abs(found - expected) / abs(expected) < 0.03


# GENERATED SCHEMATIC

def test_committed_schematic_holds_no_ideal_element():
    text = (ROOT / "cells" / "vco.spice").read_text()
    assert text.startswith("* generated by ondloopsizer size")
    defined = set(re.findall(r"(?im)^\.subckt (\S+)", text))
    for line in text.splitlines():
        if not line.strip() or line[0] in "*.+":
            continue
        words = line.split()
        assert words[0][0].lower() == "x", f"element that is not a subcircuit instance: {line}"
        model = next(word for word in reversed(words) if "=" not in word)
        assert model.lower() in KIT_DEVICES | {name.lower() for name in defined}, line


def test_committed_schematic_has_the_plan_ports():
    text = (ROOT / "cells" / "vco.spice").read_text()
    assert re.search(r"(?m)^\.subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd$", text)
    assert len(re.findall(r"(?m)^xq[0-3] .* vco_quarter$", text)) == 4


def test_opening_a_quarter_without_its_tank_coil_fails():
    text = (f".subckt {schematic.QUARTER} base s x vcb tb gate_bias well p160 out gnd\n"
            f"lcoil base s 60p\n.ends {schematic.QUARTER}\n")
    with pytest.raises(sizer.SizingError, match="0 xcoil"):
        sizer.open_coils(text)
