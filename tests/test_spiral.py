import math
import re
from pathlib import Path

import numpy as np
import pytest

from ondloopsizer import itf, ngspice, spiral
from ondloopsizer.spiral import Coil, CoilError

MODEL = Path(__file__).parents[1] / "models" / "inductor2.spice"
MU_0 = 4e-7 * math.pi

THICK_METAL = "the current-sheet expression is for thin traces and ignores the feed gap"


def square_loop(side):
    half = side / 2
    corners = [(half, -half), (half, half), (-half, half), (-half, -half), (half, -half)]
    return list(zip(corners[:-1], corners[1:]))


# GEOMETRY

def test_reference_geometry():
    coil = spiral.REFERENCE
    assert coil.outer == pytest.approx(20.0)
    assert coil.mean == pytest.approx(17.5)
    assert coil.length == pytest.approx(4 * 17.5 - 4.5)
    assert coil.area == pytest.approx((4 * 17.5 - 4.5) * 2.5)


@pytest.mark.parametrize("shape", ["square", "octagon"])
@pytest.mark.parametrize("turns", [1, 2, 4])
def test_lvs_diameter(shape, turns):
    coil = Coil(shape, 3.0, 2.0, 60.0, turns)
    assert coil.outer - 2 * turns * 3.0 - 2 * (turns - 1) * 2.0 == pytest.approx(coil.d)


def test_octagon_length():
    coil = Coil("octagon", 2.0, 2.0, 30.0, 1)
    assert coil.length == pytest.approx(8 * math.tan(math.pi / 8) * 32.0 - 4.0)


@pytest.mark.parametrize("shape", ["square", "octagon"])
@pytest.mark.parametrize("turns", [1, 3])
def test_diameter_limit(shape, turns):
    least = spiral.minimum_inner_diameter(shape, 2.5, 2.0, turns)
    Coil(shape, 2.5, 2.0, least, turns)
    with pytest.raises(CoilError, match="is below"):
        Coil(shape, 2.5, 2.0, least - 1e-3, turns)


def test_turns_limit():
    Coil("square", 2.5, 2.0, 20.0, 1)
    for turns in (0, -1, 1.5, True):
        with pytest.raises(CoilError, match="turns"):
            Coil("square", 2.5, 2.0, 20.0, turns)


@pytest.mark.parametrize("name", ["w", "s", "d"])
def test_size_limits(name):
    sizes = {"w": 2.5, "s": 2.0, "d": 40.0}
    Coil("square", **{**sizes, name: 1e-3 if name != "d" else 40.0}, turns=1)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(CoilError, match=name):
            Coil("square", **{**sizes, name: bad}, turns=1)


def test_unknown_shape():
    with pytest.raises(CoilError, match="shape"):
        Coil("hexagon", 2.5, 2.0, 20.0, 1)


# CURRENT SHEET

def test_current_sheet_hand_value():
    rho = 5.0 / 35.0
    expected = MU_0 * 17.5e-6 * 1.27 / 2 * (math.log(2.07 / rho) + 0.18 * rho + 0.13 * rho ** 2)
    assert spiral.current_sheet_inductance(spiral.REFERENCE) == pytest.approx(expected)


def test_kit_pcell_estimate():
    # The kit's inductor2 PCell lists 33.303 pH for its default octagon (w 2, s 2.1, d 14.76 um, one turn).
    coil = Coil("octagon", 2.0, 2.1, 14.76, 1)
    assert spiral.current_sheet_inductance(coil) * 1e12 == pytest.approx(33.303, rel=0.01)


@pytest.mark.parametrize("shape", ["square", "octagon"])
@pytest.mark.parametrize("sizes", [(2.5, 2.0, 15.0, 1), (5.0, 2.0, 45.0, 2), (10.0, 2.0, 80.0, 5)])
def test_wheeler_agrees(shape, sizes):
    coil = Coil(shape, *sizes)
    assert spiral.current_sheet_inductance(coil) == pytest.approx(spiral.wheeler_inductance(coil), rel=0.03)


# GREENHOUSE

@pytest.mark.parametrize("thickness", [0.0, 1.0, 3.0])
def test_greenhouse_square_loop(thickness):
    # Grover's square loop of rectangular wire, 0.008 a [ln(a/(b+c)) + 0.2235 (b+c)/a + 0.726] uH, a in cm
    side, width = 17.5, 2.5
    grover = 0.008 * side * 1e-4 * (math.log(side / (width + thickness)) + 0.2235 * (width + thickness) / side + 0.726) * 1e-6
    assert spiral.greenhouse(square_loop(side), width, thickness) == pytest.approx(grover, rel=0.03)


def test_parallel_filaments():
    length, distance = 100.0, 10.0
    grover = MU_0 / (2 * math.pi) * length * 1e-6 * (math.asinh(length / distance) - math.sqrt(1 + (distance / length) ** 2)
                                                     + distance / length)
    assert spiral.parallel_mutual((0, length), (0, length), distance) == pytest.approx(grover)
    assert spiral.parallel_mutual((0, 30), (50, 80), 5.0) == pytest.approx(spiral.parallel_mutual((50, 80), (0, 30), 5.0))


@pytest.mark.parametrize("angle", [45.0, 60.0, 135.0])
def test_inclined_filaments(angle):
    # Grover's two filaments from a common point at an angle
    l, m = 10.0, 7.0
    epsilon = math.radians(angle)
    r = math.sqrt(l * l + m * m - 2 * l * m * math.cos(epsilon))
    grover = MU_0 / (2 * math.pi) * 1e-6 * math.cos(epsilon) * (l * math.atanh(m / (l + r)) + m * math.atanh(l / (m + r)))
    first = ((0.0, 0.0), (l, 0.0))
    second = ((0.0, 0.0), (m * math.cos(epsilon), m * math.sin(epsilon)))
    assert spiral.inclined_mutual(first, second) == pytest.approx(grover, rel=1e-6)
    assert spiral.inclined_mutual(second, first) == pytest.approx(grover, rel=1e-6)


def test_perpendicular_filaments():
    assert spiral.inclined_mutual(((0, 0), (10, 0)), ((0, 0), (0, 10))) == 0.0


def test_overlapping_traces():
    with pytest.raises(CoilError, match="overlap"):
        spiral.geometric_mean_distance(2.0, 2.5, 3.0)


@pytest.mark.parametrize("shape", ["square", "octagon"])
@pytest.mark.parametrize("sizes", [(2.5, 2.0, 15.0, 1), (5.0, 2.0, 45.0, 2), (10.0, 2.0, 80.0, 3), (5.0, 5.0, 60.0, 3),
                                   (10.0, 2.0, 80.0, 5)])
def test_greenhouse_thin_closed_rings(shape, sizes):
    # Closed thin rings are what the current sheet stands for, and Mohan et al. give a few percent for s <= w.
    coil = Coil(shape, *sizes)
    thin = spiral.greenhouse(spiral.closed_rings(coil), coil.w, 0.0)
    assert thin == pytest.approx(spiral.current_sheet_inductance(coil), rel=0.03)


@pytest.mark.parametrize("shape, sizes", [
    pytest.param("square", (2.5, 2.0, 15.0, 1), marks=pytest.mark.xfail(strict=False, reason=THICK_METAL + ", -33%")),
    pytest.param("square", (4.0, 2.0, 23.87, 1), marks=pytest.mark.xfail(strict=False, reason=THICK_METAL + ", -25%")),
    pytest.param("octagon", (2.0, 2.1, 14.76, 1), marks=pytest.mark.xfail(strict=False, reason=THICK_METAL + ", -31%")),
    pytest.param("square", (5.0, 2.0, 45.0, 2), marks=pytest.mark.xfail(strict=False, reason=THICK_METAL + ", -15%")),
    pytest.param("octagon", (5.0, 2.0, 45.0, 2), marks=pytest.mark.xfail(strict=False, reason=THICK_METAL + ", -14%")),
    pytest.param("square", (5.0, 5.0, 60.0, 3), marks=pytest.mark.xfail(strict=False, reason=THICK_METAL + ", -12%")),
    pytest.param("octagon", (5.0, 5.0, 60.0, 3), marks=pytest.mark.xfail(strict=False, reason=THICK_METAL + ", -12%")),
    ("square", (10.0, 2.0, 80.0, 3)),
    ("octagon", (10.0, 2.0, 80.0, 3)),
    ("square", (10.0, 2.0, 80.0, 5)),
    ("octagon", (10.0, 2.0, 80.0, 5)),
])
def test_greenhouse_against_current_sheet(shape, sizes):
    coil = Coil(shape, *sizes)
    assert spiral.greenhouse_inductance(coil) == pytest.approx(spiral.current_sheet_inductance(coil), rel=0.10)


def test_gap_and_thickness_lower_greenhouse():
    coil = spiral.REFERENCE
    closed = spiral.greenhouse(spiral.closed_rings(coil), coil.w, 0.0)
    gapped = spiral.greenhouse_inductance(coil, thickness=0.0)
    thick = spiral.greenhouse_inductance(coil)
    assert closed > gapped > thick


def test_greenhouse_thickness_limit():
    spiral.greenhouse_inductance(spiral.REFERENCE, thickness=0.0)
    with pytest.raises(CoilError):
        spiral.greenhouse_inductance(spiral.REFERENCE, thickness=-1e-3)


# RESISTANCE

def test_copper_skin_depth():
    assert spiral.skin_depth(1e9, 1.68e-8) == pytest.approx(2.06e-6, rel=0.01)


def test_dc_resistance():
    coil = spiral.REFERENCE
    assert spiral.series_resistance(coil, 0.0) == pytest.approx(0.011 * coil.length / coil.w)


def test_skin_resistance():
    coil = spiral.REFERENCE
    rho, w, t = 3.3e-8, 2.5e-6, 3e-6
    delta = math.sqrt(rho / (math.pi * 80e9 * MU_0))
    across, down = delta * (1 - math.exp(-w / (2 * delta))), delta * (1 - math.exp(-t / (2 * delta)))
    expected = rho * coil.length * 1e-6 / (w * t - (w - 2 * across) * (t - 2 * down))
    assert spiral.series_resistance(coil, 80e9) == pytest.approx(expected)
    values = [spiral.series_resistance(coil, f) for f in (0.0, 1e9, 80e9, 160e9)]
    assert values == sorted(values)
    with pytest.raises(CoilError):
        spiral.series_resistance(coil, -1.0)


# NETWORK

def abcd_admittance(coil, frequency, substrate):
    omega = 2 * math.pi * frequency
    series = (spiral.series_resistance(coil, frequency) + 1j * omega * spiral.current_sheet_inductance(coil)) / 2
    chain = np.eye(2, dtype=complex)
    ends = spiral.shunt_network(coil, **substrate)
    for k, shunt in enumerate(ends):
        chain = chain @ np.array([[1, 0], [shunt.admittance(omega), 1]])
        if k < 2:
            chain = chain @ np.array([[1, series], [0, 1]])
    a, b, c, d = chain.ravel()
    return np.array([[d / b, (b * c - a * d) / b], [-1 / b, a / b]])


@pytest.mark.parametrize("substrate", [{}, {"substrate_thickness": 2.0, "substrate_resistivity": 0.1}])
def test_network_against_chain(substrate):
    coil = Coil("octagon", 5.0, 2.0, 45.0, 2)
    y = spiral.admittance(coil, 80e9, **substrate)
    assert np.allclose(y, abcd_admittance(coil, 80e9, substrate), rtol=1e-9, atol=0)
    assert y[0, 1] == pytest.approx(y[1, 0])


def test_network_without_shunts():
    coil = spiral.REFERENCE
    result = spiral.figures(coil, 80e9, shunts=False)
    assert result.leff == pytest.approx(spiral.current_sheet_inductance(coil))
    assert result.resistance == pytest.approx(spiral.series_resistance(coil, 80e9))
    assert result.leff_diff == pytest.approx(result.leff)
    assert result.q == pytest.approx(2 * math.pi * 80e9 * result.leff / result.resistance)


def test_shunts_load_the_coil():
    coil = Coil("square", 4.0, 2.0, 23.87, 1)
    near = {"substrate_thickness": 2.0, "substrate_resistivity": 0.1}
    loaded, bare = spiral.figures(coil, 80e9, **near), spiral.figures(coil, 80e9, shunts=False)
    assert loaded.leff > bare.leff
    assert loaded.q < bare.q
    assert spiral.figures(coil, 80e9).leff == pytest.approx(bare.leff, rel=0.01)


def test_frequency_limit():
    with pytest.raises(CoilError):
        spiral.figures(spiral.REFERENCE, 0.0)


# SIZING

@pytest.mark.parametrize("target, shape, turns, w", [(60.0, "square", 1, 4.0), (60.0, "octagon", 1, 4.0),
                                                     (400.0, "octagon", 2, 5.0), (25.0, "square", 1, 2.0)])
def test_size_round_trip(target, shape, turns, w):
    coil = spiral.size_for_inductance(target, w, 2.0, turns, shape, 80e9)
    assert (coil.shape, coil.w, coil.s, coil.turns) == (shape, w, 2.0, turns)
    assert spiral.figures(coil, 80e9).leff * 1e12 == pytest.approx(target, rel=1e-6)


def test_size_order():
    small = spiral.size_for_inductance(40.0, 3.0, 2.0, 1, "square", 80e9)
    large = spiral.size_for_inductance(70.0, 3.0, 2.0, 1, "square", 80e9)
    assert small.d < large.d
    assert spiral.size_for_inductance(70.0, 3.0, 2.0, 1, "square", 80e9).d == pytest.approx(large.d)


def test_size_limits():
    least = Coil("square", 2.0, 2.0, spiral.minimum_inner_diameter("square", 2.0, 2.0, 1), 1)
    smallest = spiral.figures(least, 80e9).leff * 1e12
    assert spiral.size_for_inductance(smallest * 1.001, 2.0, 2.0, 1, "square", 80e9).d >= least.d
    with pytest.raises(CoilError, match="below"):
        spiral.size_for_inductance(smallest * 0.999, 2.0, 2.0, 1, "square", 80e9)
    with pytest.raises(CoilError):
        spiral.size_for_inductance(0.0, 2.0, 2.0, 1, "square", 80e9)
    with pytest.raises(CoilError):
        spiral.size_for_inductance(60.0, 0.0, 2.0, 1, "square", 80e9)
    with pytest.raises(CoilError):
        spiral.size_for_inductance(60.0, 2.0, 2.0, 0, "square", 80e9)


# SPICE MODEL

def model_constants():
    found = {}
    for line in MODEL.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=\s|$)", line):
                found[name] = float(value)
    return found


def test_model_constants_follow_the_stack():
    constants = model_constants()
    stack = itf.kit_stack()
    assert constants["rho"] == pytest.approx(stack.resistivity("TopMetal2"), rel=1e-6)
    assert constants["thick"] == pytest.approx(stack.conductor("TopMetal2").thickness * 1e-6, rel=1e-6)
    assert constants["coxarea"] == pytest.approx(stack.area_cap_per_um2("TopMetal2") * 1e12, rel=1e-6)
    thickness = spiral.SUBSTRATE_THICKNESS * 1e-6
    assert constants["csubarea"] == pytest.approx(spiral.EPSILON_0 * spiral.SILICON_ER / thickness, rel=1e-6)
    assert constants["gsubarea"] == pytest.approx(1 / (spiral.SUBSTRATE_RESISTIVITY * thickness), rel=1e-6)


def run_model(folder, coil, shunts, grounded=True, fskin=80e9, lead=0.0):
    octagon = 1 if coil.shape == "octagon" else 0
    deck = "\n".join([
        "inductor2 against the Python model",
        f".include {MODEL}",
        f"X1 p m 0 inductor2 w={coil.w}u s={coil.s}u d={coil.d}u nr_r={coil.turns} shunts={shunts} "
        f"fskin={fskin:g} octagon={octagon} lead={lead:g}u",
        "Vshort m 0 dc 0" if grounded else "",
        "V1 p 0 dc 0 ac 1",
        ".control",
        "ac lin 1 80e9 80e9",
        "let z = v(p)/(-i(v1))",
        "let zreal = real(z)",
        "let zimag = imag(z)",
        "print zreal zimag",
        ".endc",
        ".end",
        ""])
    found = ngspice.figures(ngspice.run(deck, folder, "coil"))
    if "zreal" not in found or "zimag" not in found:
        raise AssertionError("ngspice printed no impedance")
    return complex(found["zreal"], found["zimag"])


CASES = [spiral.REFERENCE, Coil("square", 4.0, 2.0, 23.87, 1), Coil("octagon", 5.0, 2.0, 45.0, 3)]


@pytest.mark.parametrize("coil", CASES, ids=["reference", "tank", "octagon3"])
@pytest.mark.parametrize("shunts", [1, 0])
def test_ngspice_agrees(tmp_path, coil, shunts):
    omega = 2 * math.pi * 80e9
    z = run_model(tmp_path, coil, shunts)
    result = spiral.figures(coil, 80e9, shunts=bool(shunts))
    assert z.imag / omega == pytest.approx(result.leff, rel=0.01)
    assert z.real == pytest.approx(result.resistance, rel=0.01)


@pytest.mark.parametrize("coil", CASES[:2], ids=["reference", "tank"])
def test_ngspice_shunts_open_end(tmp_path, coil):
    z = run_model(tmp_path, coil, 1, grounded=False)
    y = spiral.admittance(coil, 80e9)
    expected = 1 / (y[0, 0] - y[0, 1] * y[1, 0] / y[1, 1])
    assert z.imag == pytest.approx(expected.imag, rel=0.01)
    assert z.real == pytest.approx(expected.real, rel=0.01)


@pytest.mark.parametrize("lead_um", [5.5, 24.285])
def test_ngspice_leads_add_the_bar_inductance(tmp_path, lead_um):
    omega = 2 * math.pi * 80e9
    coil = Coil("square", 4.0, 2.0, 19.57, 1)
    bare = run_model(tmp_path / "bare", coil, 0)
    led = run_model(tmp_path / "led", coil, 0, lead=lead_um)
    # Grover's bar of 4 um by 3 um TopMetal2, written out: 2e-7 H/m * l * (ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l))
    bar = 2e-7 * lead_um * 1e-6 * (math.log(2 * lead_um / 7.0) + 0.5 + 7.0 / (3 * lead_um))
    assert (led.imag - bare.imag) / omega == pytest.approx(bar, rel=0.01)
    assert led.real == pytest.approx(bare.real, rel=1e-3)


def test_ngspice_leads_add_resistance_to_the_schematic(tmp_path):
    coil = Coil("square", 4.0, 2.0, 19.57, 1)
    bare = run_model(tmp_path / "bare", coil, 1)
    led = run_model(tmp_path / "led", coil, 1, lead=24.285)
    # 3.3e-8 ohm m over the skin ring of 4 um by 3 um at 80 GHz (depth 0.323 um, 4.20 um2), 24.285 um long
    assert led.real - bare.real == pytest.approx(0.196, rel=0.05)


def test_ngspice_refuses_zero_fskin(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_model(tmp_path, spiral.REFERENCE, 1, fskin=0.0)


# TABLES

def test_tables(capsys):
    spiral.main([])
    text = capsys.readouterr().out
    assert "## Reference coil" in text and "## Tank coil" in text
    assert "| 80 | 37.73 |" in text
