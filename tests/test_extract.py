import dataclasses
import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from ondloopsizer import extract, itf, kit
from ondloopsizer.layout import coil, load

EPSILON_0 = 8.8541878128e-12
CASES = Path(__file__).parent / "cases"

SHAPE = coil.CoilShape(w=3.0, s=2.0, d=20.0)
PORTS = ["la", "lb", "sub"]


def coil_run(folder, cell, shape, name):
    gds = coil.write(cell, folder / f"{name}.gds")
    schematic = folder / f"{name}.spice"
    schematic.write_text(f"* {name}\n" + coil.schematic(shape, name=name))
    return gds, schematic, extract.run_kit_lvs(gds, schematic, name, folder / "lvs")


def plate_cell(side):
    """A TopMetal2 plate hung from the LA feed of a tank coil. The kit's deck drops nets that reach no device."""
    layers = load()
    cell = coil.tank_coil(SHAPE, name="plate")
    left = coil.feeds(SHAPE)[0][1]
    end = -SHAPE.outer / 2 - SHAPE.lead_in - SHAPE.lead_out
    x0 = left + SHAPE.w - side
    cell.add(gdstk.rectangle((x0, end - side), (x0 + side, end), *layers["topmetal2"]))
    return cell


def lines_cell(shape, lengths, name):
    """Two TopMetal2 lines that carry on from the coil's feeds, s apart, lengths given for LA and LB."""
    layers = load()
    cell = coil.tank_coil(shape, name=name)
    end = -shape.outer / 2 - shape.lead_in - shape.lead_out
    for (_, left), length in zip(coil.feeds(shape), lengths):
        cell.add(gdstk.rectangle((left, end - length), (left + shape.w, end), *layers["topmetal2"]))
    return cell


@pytest.fixture(scope="module")
def plate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plate")
    return coil_run(folder, plate_cell(100.0), SHAPE, "plate")


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    gds, schematic, database = coil_run(folder, coil.tank_coil(SHAPE), SHAPE, "tank_coil")
    return SHAPE, gds, database, schematic


# PARALLEL PLATE AGAINST A HAND CALCULATION

def test_plate_capacitance_matches_hand_calculation(plate):
    gds, schematic, database = plate
    result = extract.extract(database, gds, "plate", PORTS, schematic=schematic)
    farads = result.summary["nets_fF"]["la"] * 1e-15
    grounded = sum(value for a, b, value in result.capacitors if a in ("la", "la__L1") and b == "sub")
    assert grounded - result.summary["coils"]["L1"]["ring_fF"] * 1e-15 / 2 == pytest.approx(farads, rel=1e-9, abs=0)

    # TopMetal2 sits on 11.63 um of oxide: 4.8 + 1.34 + 3 x 1.03 + 0.92 + 0.64 at er 4.1,
    # then nitride 0.04 um (6.5), fox 0.4 (3.95) and Trench 0.4 (8.85)
    oxide = 4.8 + 1.34 + 3 * 1.03 + 0.92 + 0.64
    height = oxide + 0.04 + 0.4 + 0.4
    permittivity = height / (oxide / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85)
    feed = SHAPE.w * SHAPE.lead_out
    area = 100.0 * 100.0 + feed
    edges = 4 * 100.0 + 2 * SHAPE.lead_out  # the feed's end edge on the marker belongs to the coil
    plate_term = EPSILON_0 * permittivity * area * 1e-12 / (height * 1e-6)
    # Sakurai-Tamaru fringe of one edge beyond the plate term, for a 2 um line (WMIN), 3 um thick
    fringe = EPSILON_0 * permittivity * (0.15 * 2.0 / height + 2.80 * (3.0 / height) ** 0.222) / 2
    hand = plate_term + fringe * edges * 1e-6

    assert height == pytest.approx(11.63)
    assert plate_term == pytest.approx(31.9e-15, rel=0.01, abs=0)
    assert farads == pytest.approx(hand, rel=0.01, abs=0)


def test_plate_net_has_one_resistor_to_the_coil(plate):
    gds, schematic, database = plate
    result = extract.extract(database, gds, "plate", PORTS, schematic=schematic)
    assert {frozenset((a, b)) for a, b, _ in result.resistors} == {frozenset(("la", "la__L1")), frozenset(("lb", "lb__L1"))}
    # The plate hangs below the pin, out of the feed's current path
    hand = itf.sheet_resistance("TopMetal2") * (SHAPE.lead_out - SHAPE.pin) / SHAPE.w
    assert [ohms for *_, ohms in result.resistors] == pytest.approx([hand, hand], rel=0.02)
    assert result.summary["substrate"] == "sub"


# SAME-LAYER COUPLING AGAINST A HAND CALCULATION

def sidewall(spacing, length):
    """TopMetal2 is 3 um thick in oxide of er 4.1 over all its height: eps t / s per unit length."""
    return EPSILON_0 * 4.1 * 3.0 / spacing * length * 1e-6


def coupling_between(result):
    return sum(value for a, b, value in result.capacitors if a.startswith("la") and b.startswith("lb"))


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    """{case: (result, shape, lengths)} for the coupling structures."""
    cases = {"la_longer": (SHAPE, (60.0, 40.0)), "lb_longer": (SHAPE, (40.0, 60.0)),
             "inside": (coil.CoilShape(w=4.0, s=7.98, d=23.87), (30.0, 30.0)),
             "beyond": (coil.CoilShape(w=3.0, s=8.02, d=20.0), (30.0, 30.0))}
    found = {}
    for case, (shape, lengths) in cases.items():
        folder = tmp_path_factory.mktemp(case)
        gds, schematic, database = coil_run(folder, lines_cell(shape, lengths, "lines"), shape, "lines")
        found[case] = (extract.extract(database, gds, "lines", PORTS, schematic=schematic), shape, lengths)
    return found


@pytest.mark.parametrize("case", ["la_longer", "lb_longer"])
def test_coupling_of_unequal_lines_matches_hand_calculation(lines, case):
    result, shape, lengths = lines[case]
    # The lines face each other from the marker's edge down the feeds (lead_out) and the shorter line.
    hand = sidewall(shape.s, shape.lead_out + min(lengths))
    assert hand == pytest.approx(2.40e-15, rel=0.01, abs=0)
    assert result.summary["coupling_fF"]["la|lb"] * 1e-15 == pytest.approx(hand, rel=0.01, abs=0)
    assert coupling_between(result) == pytest.approx(hand, rel=0.01, abs=0)


def test_coupling_is_the_same_in_both_orders(lines):
    assert lines["la_longer"][0].summary["coupling_fF"] == pytest.approx(lines["lb_longer"][0].summary["coupling_fF"])


def test_coupling_just_inside_the_reach(lines):
    result, shape, lengths = lines["inside"]
    assert extract.coupling_reach(itf.kit_stack(), "TopMetal2") == pytest.approx(8.0)
    hand = sidewall(shape.s, shape.lead_out + lengths[0])
    assert coupling_between(result) == pytest.approx(hand, rel=0.01, abs=0)


def test_no_coupling_just_beyond_the_reach(lines):
    result, _, _ = lines["beyond"]
    assert result.summary["coupling_fF"] == {}
    assert coupling_between(result) == 0


def test_coupling_does_not_change_the_capacitance_to_the_substrate(lines):
    result, _, _ = lines["la_longer"]
    grounded = sum(value for a, b, value in result.capacitors if b == "sub") * 1e15
    coils = sum(coil_fF["ring_fF"] for coil_fF in result.summary["coils"].values())
    assert grounded == pytest.approx(sum(result.summary["nets_fF"].values()) + coils, rel=1e-9)


# COUPLING PIECES

def strip(x0, y0, x1, y1):
    return db.Region(db.Box(x0, y0, x1, y1))


def test_facing_edges_stop_at_the_reach():
    left = strip(0, 0, 1000, 40000)
    assert extract.facing_edges(left, strip(1999, 0, 3000, 40000), 1000) == [(999, 40000, (1499.5, 20000.0))]
    assert extract.facing_edges(left, strip(2000, 0, 3000, 40000), 1000) == []


@pytest.mark.parametrize("order", [1, -1])
def test_facing_edges_take_the_overlap_of_unequal_lines(order):
    short, long = strip(0, 0, 1000, 30000), strip(1500, -5000, 2500, 60000)
    first, second = (short, long)[::order]
    (distance, length, _), = extract.facing_edges(first, second, 2000)
    assert (distance, length) == (500, 30000)


def test_lateral_permittivity_weighs_the_dielectrics_by_thickness():
    stack = itf.kit_stack()
    assert extract.lateral_permittivity(stack, "TopMetal2") == pytest.approx(4.1)
    # GatPoly (0.16 um) sits on the nitride: 0.04 um of er 6.5, then 0.12 um of dummyOx at 4.1
    assert extract.lateral_permittivity(stack, "GatPoly") == pytest.approx((0.04 * 6.5 + 0.12 * 4.1) / 0.16)


def test_conductor_above_its_dielectrics_fails():
    stack = itf.parse("DIELECTRIC top {THICKNESS=1 ER=4}\nCONDUCTOR M {THICKNESS=3 RPSQ=1 WMIN=1 SMIN=1}\n"
                      "DIELECTRIC bottom {THICKNESS=1 ER=4}\n")
    with pytest.raises(extract.ExtractionError, match="not embedded"):
        extract.lateral_permittivity(stack, "M")


def test_zero_spacing_fails():
    with pytest.raises(extract.ExtractionError):
        extract.coupling_cap_per_um(itf.kit_stack(), "Metal1", 0)


@pytest.mark.parametrize("order", [1, -1])
def test_coupling_goes_to_the_nearest_node(order):
    places = [("a", [(0.0, 0.0)]), ("b", [(10.0, 0.0), (50.0, 0.0)]), ("c", [])][::order]
    assert extract.nearest(places, (7.0, 0.0)) == "b"
    assert extract.nearest(places, (2.0, 0.0)) == "a"


def test_nearest_without_nodes_fails():
    with pytest.raises(extract.ExtractionError):
        extract.nearest([], (0.0, 0.0))


# RESISTOR NETWORK REDUCTION

def test_inner_nodes_are_eliminated():
    edges = [("a", ("inner", 1), 1.0), (("inner", 1), "b", 2.0), (("inner", 1), ("inner", 2), 5.0)]
    groups, resistors = extract.reduce_network(edges, ["a", "b"], "n")
    assert groups == [["a"], ["b"]]
    (i, j, ohms), = resistors
    assert ohms == pytest.approx(3.0)


@pytest.mark.parametrize("ohms, count", [(0.99e-3, 1), (1.01e-3, 2)])
def test_terminals_closer_than_the_merge_limit_share_a_node(ohms, count):
    groups, resistors = extract.reduce_network([("a", "b", ohms)], ["a", "b"], "n")
    assert len(groups) == count
    assert len(resistors) == count - 1


@pytest.mark.parametrize("order", [1, -1])
def test_the_lowest_resistor_merges_first(order):
    edges = [("a", "b", 0.5e-3), ("b", "c", 0.8e-3)][::order]
    groups, resistors = extract.reduce_network(edges, ["a", "b", "c"], "n")
    assert [sorted(group) for group in groups] == [["a", "b", "c"]]
    edges = [("a", "b", 0.5e-3), ("b", "c", 5.0)][::order]
    groups, resistors = extract.reduce_network(edges, ["a", "b", "c"], "n")
    assert sorted(sorted(group) for group in groups) == [["a", "b"], ["c"]]
    assert resistors[0][2] == pytest.approx(5.0)


def test_network_in_pieces_fails():
    with pytest.raises(extract.ExtractionError, match="pieces"):
        extract.reduce_network([("a", "b", 1.0), ("c", ("inner", 1), 1.0)], ["a", "b", "c"], "n")


def test_zero_ohm_resistor_fails():
    with pytest.raises(extract.ExtractionError):
        extract.reduce_network([("a", "b", 0.0)], ["a", "b"], "n")


@pytest.mark.parametrize("order", [1, -1])
def test_the_net_name_goes_to_the_largest_group(order):
    groups = [["n__x1"], ["n__x2", "n__x3"]][::order]
    titles = extract.group_names(groups, "n")
    assert titles[groups.index(["n__x2", "n__x3"])] == "n"
    assert titles[groups.index(["n__x1"])] == "n__x1"
    assert extract.group_names([["n__x1"], ["n", "n__x2"]], "n") == ["n__x1", "n"]


# SUBSTRATE

@pytest.mark.parametrize("order", [1, -1])
def test_substrate_is_the_net_that_spans_the_chip(order):
    areas = dict([(7, 120.0), (3, 5900.0)][::order])
    assert extract.substrate_net(areas) == 3


def test_no_net_on_the_chip_layer_gives_no_substrate():
    assert extract.substrate_net({1: 0.0}) is None
    assert extract.substrate_net({}) is None


# COIL LEAD

def test_coil_lead_is_the_feed_length_shared_among_coils():
    feed = db.Region(db.Box(0, 0, 3000, 4000))
    shared = db.Region(db.Box(0, 0, 3000, 12000))
    assert extract.coil_lead([feed, shared], 3.0, [1, 3], 0.001) == pytest.approx(4.0 + 12.0 / 3)


def test_coil_lead_without_width_fails():
    with pytest.raises(extract.ExtractionError):
        extract.coil_lead([db.Region()], 0.0, [1], 0.001)


# TANK COIL

def test_tank_coil_netlist(tank):
    shape, gds, database, schematic = tank
    result = extract.extract(database, gds, "tank_coil", PORTS, schematic=schematic)
    (name, nodes, model, parameters), = result.devices
    assert (name, model) == ("L1", "inductor2")
    assert nodes == ["la__L1", "lb__L1", "sub"]
    assert parameters == {"w": "3u", "s": "2u", "d": "20u", "nr_r": "1", "shunts": "0", "lead": "8u"}
    text = result.text("tank_coil")
    assert ".subckt tank_coil la lb sub" in text
    assert "XL1 la__L1 lb__L1 sub inductor2 " in text
    assert result.summary["nodes"] == 5
    assert result.summary["coils"]["L1"]["lead_um"] == pytest.approx(2 * shape.lead_out)


def test_names_without_the_schematic_are_in_lower_case(tank):
    shape, gds, database, _ = tank
    result = extract.extract(database, gds, "tank_coil", PORTS)
    assert result.devices[0][:2] == ("l1", ["la__l1", "lb__l1", "sub"])


def test_tank_coil_feed_resistance_matches_sheet_resistance(tank):
    shape, gds, database, schematic = tank
    result = extract.extract(database, gds, "tank_coil", PORTS, schematic=schematic)
    resistors = {frozenset((a, b)): ohms for a, b, ohms in result.resistors}
    # From the port's pin, the feed's last 1 um, up to the marker edge
    length = shape.lead_out - shape.pin
    hand = itf.sheet_resistance("TopMetal2") * length / shape.w
    assert hand == pytest.approx(11e-3)
    assert resistors[frozenset(("la", "la__L1"))] == pytest.approx(hand, rel=0.02)
    assert resistors[frozenset(("lb", "lb__L1"))] == pytest.approx(hand, rel=0.02)


def test_short_wide_feed_has_resistance(lines):
    result, shape, _ = lines["inside"]
    assert shape.w > shape.lead_out - shape.pin
    hand = itf.sheet_resistance("TopMetal2") * (shape.lead_out - shape.pin) / shape.w
    assert [ohms for *_, ohms in result.resistors] == pytest.approx([hand, hand], rel=0.02)
    (_, _, _, parameters), = result.devices
    assert parameters["d"] == "23.87u"


def test_tank_coil_ring_capacitance_goes_half_to_each_end(tank):
    shape, gds, database, schematic = tank
    result = extract.extract(database, gds, "tank_coil", PORTS, schematic=schematic)
    shunts = {a: farads for a, b, farads in result.capacitors if b == "sub"}
    ring = result.summary["coils"]["L1"]["ring_fF"] * 1e-15
    # Each feed net's own capacitance is shared by its two nodes, the port and the coil's end
    for net in ("la", "lb"):
        wiring = result.summary["nets_fF"][net] * 1e-15
        assert shunts[f"{net}__L1"] == pytest.approx(ring / 2 + wiring / 2, rel=1e-6, abs=0)
        assert shunts[net] == pytest.approx(wiring / 2, rel=1e-6, abs=0)
    area = coil.ring_area(shape)
    assert result.summary["coils"]["L1"]["ring_um2"] == pytest.approx(area)
    assert ring > area * itf.area_cap_per_um2("TopMetal2")


# DEVICES AGAINST THE SCHEMATIC

PCELLS = [["dev_npn", "npn13G2", {"Nx": 2}], ["dev_cmim", "cmim", {"w": "5.09u", "l": "5.09u"}],
          ["dev_rppd", "rppd", {"w": "0.5u", "l": "9.46u"}], ["dev_nmos", "nmos", {"w": "2u", "l": "0.2u", "ng": "2"}],
          ["dev_ptap", "ptap1", {"w": "1u", "l": "1u"}]]


@pytest.fixture(scope="module")
def pcells(tmp_path_factory):
    devices = tmp_path_factory.mktemp("pcells") / "pcells.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), PCELLS=json.dumps(PCELLS),
                       PCELLS_GDS=str(devices))
    done = subprocess.run(["klayout", "-zz", "-r", str(CASES / "extract_pcells.py")], env=environment,
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not devices.is_file():
        pytest.fail(f"KLayout did not place the PCells: {done.stdout}{done.stderr}")
    return devices


def trio_cell(folder, devices, kit_tap=False):
    """The npn13G2, cap_cmim, rppd and sg13_lv_nmos of tests/cases/extract_trio.spice, from the kit's PCells.
    The substrate tap is our own, or with kit_tap the ptap1 PCell, which the kit's deck extracts as a device."""
    cells = {cell.name: cell for cell in gdstk.read_gds(str(devices)).cells}
    layers = load()
    top = gdstk.Cell("trio")

    def box(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), *layers[layer]))

    def label(layer, text, x, y):
        top.add(gdstk.Label(text, (x, y), layer=layers[layer][0], texttype=layers[layer][1]))

    def place(name, x, y):
        top.add(gdstk.Reference(cells[name], (x, y)))

    # NPN13G2: collector up, base down, emitter on Metal2 to the resistor
    place("dev_npn", 0, 0)
    box("metal1", -0.925, 1.02, 0.925, 5.0)
    label("metal1_text", "coll", 0, 4.5)
    box("metal1", -0.975, -5.0, 0.975, -1.02)
    label("metal1_text", "base", 0, -4.5)
    box("metal2", 0, -0.5, 6.48, 0.0)
    label("metal2_text", "emit", 3.0, -0.25)

    # RPPD, ITS UPPER END STACKED UP TO THE MIM TOP PLATE
    place("dev_rppd", 6.0, 0)
    box("via1", 6.155, -0.375, 6.345, -0.185)
    box("metal1", 6.0, 9.59, 7.0, 10.6)
    x, y = 6.5, 10.1
    for layer in ("metal1", "metal2", "metal3", "metal4", "metal5"):
        box(layer, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    for layer in ("via1", "via2", "via3", "via4"):
        box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("topmetal1", x - 0.82, y - 0.82, 13.0, 12.0)
    box("topmetal1", 11.0, 4.0, 13.0, 12.0)
    label("topmetal1_text", "top", 12.0, 11.0)

    # CAP_CMIM
    place("dev_cmim", 10.0, 0)
    label("metal5_text", "bot", 9.7, 2.5)

    # NMOS, TWO FINGERS: sources strapped below, gate bar above
    place("dev_nmos", -10, 0)
    box("gatpoly", -10.6, 1.18, -8.88, 1.6)
    box("cont", -10.5, 1.31, -10.34, 1.47)
    box("metal1", -10.57, 1.24, -10.27, 3.0)
    label("metal1_text", "ng", -10.42, 2.8)
    box("metal1", -9.35, 1.0, -9.19, 3.0)
    label("metal1_text", "nd", -9.27, 2.8)
    box("metal1", -9.93, -1.2, -9.77, 0.0)
    box("metal1", -8.77, -1.2, -8.61, 0.0)
    box("metal1", -9.93, -1.2, -8.61, -1.0)
    label("metal1_text", "ns", -9.3, -1.1)

    # SUBSTRATE TAP
    if kit_tap:
        place("dev_ptap", 3.0, -8.0)
    else:
        for layer, boxes in coil.substrate_tap(3.5, -7.5).items():
            for x0, y0, x1, y1 in boxes:
                box(layer, x0, y0, x1, y1)
    label("metal1_text", "gnd", 3.5, -7.5)

    library = gdstk.Library("ondloopsizer", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(folder / "trio.gds"))
    return folder / "trio.gds"


def schematic_devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith("x"):
            name, *words = line.split()
            nodes = [word for word in words if "=" not in word]
            found[name] = (nodes[:-1], nodes[-1], dict(word.split("=") for word in words if "=" in word))
    return found


TRIO_PORTS = "coll base emit top bot gnd nd ng ns".split()


@pytest.fixture(scope="module")
def trio(tmp_path_factory, pcells):
    folder = tmp_path_factory.mktemp("trio")
    gds = trio_cell(folder, pcells)
    schematic = CASES / "extract_trio.spice"
    database = extract.run_kit_lvs(gds, schematic, "trio", folder / "lvs")
    return extract.extract(database, gds, "trio", TRIO_PORTS, schematic=schematic), database


def test_kit_tap_joins_its_nets(tmp_path, pcells):
    gds = trio_cell(tmp_path, pcells, kit_tap=True)
    database = extract.run_kit_lvs(gds, CASES / "extract_trio.spice", "trio", tmp_path / "lvs")
    result = extract.extract(database, gds, "trio", TRIO_PORTS, schematic=CASES / "extract_trio.spice")
    assert "ptap1" not in result.summary["devices"].values()
    assert len(result.devices) == 4
    assert result.summary["substrate"] == "gnd"
    assert [nodes[-1] for _, nodes, model, _ in result.devices if model != "cap_cmim"] == ["gnd"] * 3


def test_devices_equal_the_schematic(trio):
    result, _ = trio
    wanted = schematic_devices(CASES / "extract_trio.spice")
    assert sorted(name for name, *_ in result.devices) == sorted(wanted)
    for name, nodes, model, parameters in result.devices:
        nets, schematic_model, schematic_parameters = wanted[name]
        assert (model, parameters) == (schematic_model, schematic_parameters), name
        assert [node.split("__")[0] for node in nodes] == nets, name


def test_kit_comparison_matched_the_trio(trio):
    _, database = trio
    log = (database.parent / "kit_lvs.out").read_text()
    assert "Comparison mode: PASS" in log


def test_device_terminals_hang_from_their_nets(trio):
    result, _ = trio
    joined = {frozenset((a, b)) for a, b, _ in result.resistors}
    for name, nodes, *_ in result.devices:
        for node in nodes:
            if "__" in node:
                net = node.split("__")[0]
                assert any(node in pair for pair in joined), node
                assert net in {n for pair in joined for n in pair} or net == result.summary["substrate"], node
    assert result.summary["substrate"] == "gnd"
    assert result.summary["nodes"] == len(result.nodes())


def test_trio_wiring_coupling_is_between_different_nets(trio):
    result, _ = trio
    couplings = [(a, b) for a, b, _ in result.capacitors if b != "gnd"]
    assert couplings
    assert all(a.split("__")[0] != b.split("__")[0] for a, b in couplings)
    assert set(result.summary["coupling_fF"]) >= {"base|emit", "coll|emit"}


# SCHEMATIC FOR THE KIT'S READER

def test_kit_schematic_renames_device_lines(tmp_path):
    source = tmp_path / "a.spice"
    source.write_text("L1 a b s inductor2 w=3u\nX2 a b inductor2x\nR1 a b inductor2 1k\n"
                      "xcore c b e gnd npn13G2 Nx=4\nxm d g s b sg13_lv_nmos w=39u\n+ l=0.2u ng=39\n"
                      "xc t b cap_cmim w=5.09u l=5.09u\nxr a b gnd rppd w=0.5u l=9.46u\nxq0 a b vco_quarter\n")
    text = extract.kit_schematic(source, tmp_path / "b.spice").read_text()
    assert text.splitlines() == ["LL1 a b s inductor w=3u", "X2 a b inductor2x", "R1 a b inductor2 1k",
                                 "Qxcore c b e gnd npn13G2 Nx=4 we=0.07u le=0.9u",
                                 "Mxm d g s b sg13_lv_nmos w=39u l=0.2u ng=39", "Cxc t b cap_cmim w=5.09u l=5.09u",
                                 "Rxr a b gnd rppd w=0.5u l=9.46u", "xq0 a b vco_quarter"]


def test_hand_constant_is_the_one_used():
    assert math.isclose(itf.EPSILON_0, EPSILON_0, rel_tol=1e-9)


# INPUTS THAT MUST FAIL

def test_missing_layout_fails(tmp_path):
    schematic = tmp_path / "x.spice"
    schematic.write_text("* x\n")
    with pytest.raises(extract.ExtractionError):
        extract.run_kit_lvs(tmp_path / "none.gds", schematic, "x", tmp_path / "lvs")


def test_missing_schematic_fails(tank, tmp_path):
    _, gds, _, _ = tank
    with pytest.raises(extract.ExtractionError):
        extract.run_kit_lvs(gds, tmp_path / "none.spice", "tank_coil", tmp_path / "lvs")


def garbled_database(tmp_path):
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n this is not a database\n")
    return garbled


def database_without_the_top_cell(tank, tmp_path):
    _, _, database, _ = tank
    other = tmp_path / "other.lvsdb"
    other.write_text(re.sub(r"\btank_coil\b", "other_cell", database.read_text()))
    return other


BAD_DATABASES = {"missing": lambda tank, tmp_path: tmp_path / "none.lvsdb", "garbled": lambda tank, tmp_path: garbled_database(tmp_path),
                 "no top cell": database_without_the_top_cell}


@pytest.mark.parametrize("case", BAD_DATABASES)
def test_bad_database_fails(tank, tmp_path, case):
    _, gds, _, _ = tank
    database = BAD_DATABASES[case](tank, tmp_path)
    with pytest.raises(extract.ExtractionError):
        extract.extract(database, gds, "tank_coil", PORTS)


@pytest.mark.parametrize("case", BAD_DATABASES)
def test_command_line_with_bad_database_fails(tank, tmp_path, case):
    _, gds, _, _ = tank
    database = BAD_DATABASES[case](tank, tmp_path)
    out = tmp_path / "x.spice"
    code = extract.main(["--gds", str(gds), "--top", "tank_coil", "--ports", "la lb sub", "--out", str(out),
                         "--database", str(database)])
    assert code == 2
    assert not out.exists()


def test_database_without_the_top_cell_still_reads(tank, tmp_path):
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database_without_the_top_cell(tank, tmp_path)))
    assert lvs.netlist().circuit_by_name("other_cell") is not None


def test_missing_schematic_for_names_fails(tank, tmp_path):
    _, gds, database, _ = tank
    with pytest.raises(extract.ExtractionError):
        extract.extract(database, gds, "tank_coil", PORTS, schematic=tmp_path / "none.spice")


def test_port_without_net_fails(tank):
    _, gds, database, _ = tank
    with pytest.raises(extract.ExtractionError, match="vcc"):
        extract.extract(database, gds, "tank_coil", [*PORTS, "vcc"])


def test_port_without_label_fails(tank, monkeypatch):
    _, gds, database, schematic = tank
    monkeypatch.setattr(extract, "LABELS", {})
    with pytest.raises(extract.ExtractionError, match="no label"):
        extract.extract(database, gds, "tank_coil", PORTS, schematic=schematic)


def test_wrong_top_cell_fails(tank):
    _, gds, database, _ = tank
    with pytest.raises(extract.ExtractionError):
        extract.extract(database, gds, "nocell", PORTS)


def test_garbled_layout_fails(tank, tmp_path):
    _, _, database, _ = tank
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(extract.ExtractionError):
        extract.extract(database, garbled, "tank_coil", PORTS)


def test_device_that_is_not_written_yet_fails(tank, monkeypatch):
    _, gds, database, _ = tank
    monkeypatch.setattr(extract, "INDUCTOR_CLASSES", {})
    with pytest.raises(extract.ExtractionError, match="not extracted yet"):
        extract.extract(database, gds, "tank_coil", PORTS)


# COMMAND LINE

def test_command_line_writes_netlist_and_summary(tank, tmp_path, capsys):
    shape, gds, _, schematic = tank
    out = tmp_path / "out" / "tank_coil.spice"
    code = extract.main(["--gds", str(gds), "--schematic", str(schematic), "--top", "tank_coil", "--ports", "la lb sub",
                         "--out", str(out), "--work", str(tmp_path / "lvs")])
    assert code == 0
    assert out.read_text().startswith("* tank_coil, extracted by ondloopsizer.extract")
    summary = json.loads(out.with_suffix(".json").read_text())
    assert summary["nodes"] == 5
    assert "5 nodes" in capsys.readouterr().out


def test_command_line_without_layout_fails(tmp_path):
    schematic = tmp_path / "x.spice"
    schematic.write_text("* x\n")
    code = extract.main(["--gds", str(tmp_path / "none.gds"), "--schematic", str(schematic), "--top", "x",
                         "--ports", "a", "--out", str(tmp_path / "x.out"), "--work", str(tmp_path / "lvs")])
    assert code == 2
    assert not (tmp_path / "x.out").exists()


def test_command_line_without_schematic_or_database_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        extract.main(["--gds", "a.gds", "--top", "x", "--ports", "a", "--out", str(tmp_path / "x.out")])
    assert stop.value.code != 0


# SHIELDING BY LOWER METAL

# TopMetal1 ends at 6.83 + 2.0 = 8.83 um and TopMetal2 starts at 11.63 um, 2.8 um of oxide (er 4.1) between them
TOP_PLATES = EPSILON_0 * 4.1 / 2.8e-6 * 1e-12  # F per um2


def stacked_cell(name, upper, same=False):
    """The TopMetal2 plate of plate_cell on the feed of net upper, over a TopMetal1 plate.

    The TopMetal1 plate hangs by a TopVia2 from a TopMetal2 line on the other feed, or with same from the plate itself.
    The drawing for LB is the one for LA mirrored about the coil's axis.
    """
    layers = load()
    cell = coil.tank_coil(SHAPE, name=name)
    if same:
        boxes = [("topmetal2", (-101, -119, -1, -19)), ("topvia2", (-30, -70, -29.1, -69.1)),
                 ("topmetal1", (-81, -119, -21, -59))]
    else:
        boxes = [("topmetal2", (-101, -119, -1, -19)), ("topmetal2", (1, -131, 4, -19)),
                 ("topvia2", (2.05, -130.5, 2.95, -129.6)), ("topmetal1", (-81, -131, 4, -59))]
    side = 1 if upper == "la" else -1
    for layer, (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0 * side, y0), (x1 * side, y1), *layers[layer]))
    return cell


@pytest.fixture(scope="module")
def stacked(tmp_path_factory):
    """{case: (result, result without shielding, (database, gds, schematic))} for the stacked plates."""
    found = {}
    for case, upper, same in (("la_over_lb", "la", False), ("lb_over_la", "lb", False), ("la_over_la", "la", True)):
        folder = tmp_path_factory.mktemp(case)
        gds, schematic, database = coil_run(folder, stacked_cell("stacked", upper, same), SHAPE, "stacked")
        shielded = extract.extract(database, gds, "stacked", PORTS, schematic=schematic)
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(extract, "shielded", lambda metal, below: (metal, []))
            open_plates = extract.extract(database, gds, "stacked", PORTS, schematic=schematic)
        found[case] = (shielded, open_plates, (database, gds, schematic))
    return found


@pytest.mark.parametrize("case", ["la_over_lb", "lb_over_la"])
def test_plates_of_two_nets_couple_by_their_overlap(stacked, case):
    result, _, _ = stacked[case]
    # The TopMetal1 plate reaches 80 x 60 um under the 100 x 100 um TopMetal2 plate
    assert TOP_PLATES == pytest.approx(12.965e-18, rel=1e-4)
    hand = TOP_PLATES * 80 * 60
    assert hand == pytest.approx(62.23e-15, rel=1e-3)
    assert extract.plate_cap_per_um2(itf.kit_stack(), "TopMetal1", "TopMetal2") == pytest.approx(TOP_PLATES, rel=1e-9)
    assert result.summary["overlap_fF"] == pytest.approx({"la|lb": hand * 1e15}, rel=1e-6)
    assert result.summary["coupling_fF"]["la|lb"] > hand * 1e15
    assert coupling_between(result) == pytest.approx(result.summary["coupling_fF"]["la|lb"] * 1e-15, rel=1e-9)


@pytest.mark.parametrize("case", ["la_over_lb", "lb_over_la"])
def test_shielded_area_leaves_the_substrate(stacked, case):
    result, open_plates, _ = stacked[case]
    upper, lower = ("la", "lb") if case == "la_over_lb" else ("lb", "la")
    # The upper plate loses its 4800 um2 over the other net, the lower net's own 3 x 72 um line over its plate
    drop = {upper: 80 * 60 * itf.area_cap_per_um2("TopMetal2"), lower: 3 * 72 * itf.area_cap_per_um2("TopMetal2")}
    assert drop[upper] == pytest.approx(15.3e-15, rel=0.01)
    for net in (upper, lower):
        change = (open_plates.summary["nets_fF"][net] - result.summary["nets_fF"][net]) * 1e-15
        assert change == pytest.approx(drop[net], rel=1e-6), net
    assert open_plates.summary["overlap_fF"] == {}


def test_plate_partly_over_lower_metal_counts_its_open_part(stacked, plate):
    result, _, _ = stacked["la_over_lb"]
    gds, schematic, database = plate
    alone = extract.extract(database, gds, "plate", PORTS, schematic=schematic)
    # Same LA plate as plate_cell, 10000 um2 of which 4800 lie over the LB plate
    change = (alone.summary["nets_fF"]["la"] - result.summary["nets_fF"]["la"]) * 1e-15
    assert change == pytest.approx(80 * 60 * itf.area_cap_per_um2("TopMetal2"), rel=1e-6)


def test_plates_of_one_net_do_not_couple(stacked):
    result, open_plates, _ = stacked["la_over_la"]
    assert result.summary["overlap_fF"] == {}
    assert result.summary["coupling_fF"] == open_plates.summary["coupling_fF"]
    # The 60 x 60 um TopMetal1 plate lies wholly under the TopMetal2 plate
    change = (open_plates.summary["nets_fF"]["la"] - result.summary["nets_fF"]["la"]) * 1e-15
    assert change == pytest.approx(60 * 60 * itf.area_cap_per_um2("TopMetal2"), rel=1e-6)


def test_swapped_drawing_swaps_the_nets(stacked):
    first, _, _ = stacked["la_over_lb"]
    second, _, _ = stacked["lb_over_la"]
    assert first.summary["overlap_fF"] == pytest.approx(second.summary["overlap_fF"], rel=1e-9)
    assert first.summary["nets_fF"]["la"] == pytest.approx(second.summary["nets_fF"]["lb"], rel=1e-6)
    assert first.summary["nets_fF"]["lb"] == pytest.approx(second.summary["nets_fF"]["la"], rel=1e-6)


def test_layer_order_comes_from_the_stack(stacked, monkeypatch):
    result, _, (database, gds, schematic) = stacked["la_over_lb"]
    monkeypatch.setattr(extract, "CONDUCTORS", dict(reversed(extract.CONDUCTORS.items())))
    turned = extract.extract(database, gds, "stacked", PORTS, schematic=schematic)
    assert turned.summary["overlap_fF"] == pytest.approx(result.summary["overlap_fF"], rel=1e-9)
    assert turned.summary["nets_fF"] == pytest.approx(result.summary["nets_fF"], rel=1e-9)


def test_stack_without_a_drawn_layer_fails(stacked):
    _, _, (database, gds, schematic) = stacked["la_over_lb"]
    stack = itf.kit_stack()
    garbled = dataclasses.replace(stack, conductors=tuple(layer for layer in stack.conductors if layer.name != "TopMetal1"))
    with pytest.raises(extract.ExtractionError, match="TopMetal1"):
        extract.extract(database, gds, "stacked", PORTS, stack=garbled, schematic=schematic)


# SHIELDING PIECES

def test_nearest_lower_layer_takes_the_spot():
    metal = strip(0, 0, 10000, 10000)
    middle = {"b": strip(0, 0, 4000, 10000)}
    bottom = {"c": strip(0, 0, 10000, 10000)}
    uncovered, pieces = extract.shielded(metal, [("metal2", middle), ("metal1", bottom)])
    assert uncovered.is_empty()
    assert [(net, layer, piece.area()) for net, layer, piece in pieces] == [("b", "metal2", 4e7), ("c", "metal1", 6e7)]


@pytest.mark.parametrize("order", [1, -1])
def test_two_nets_under_one_plate_share_it(order):
    metal = strip(0, 0, 10000, 10000)
    wires = dict([("a", strip(-500, 0, 3000, 10000)), ("b", strip(6000, 2000, 12000, 5000))][::order])
    uncovered, pieces = extract.shielded(metal, [("metal1", wires)])
    assert {net: piece.area() for net, _, piece in pieces} == {"a": 3e7, "b": 4000 * 3000}
    assert uncovered.area() == 1e8 - 3e7 - 4000 * 3000


def test_plate_beside_lower_metal_is_open():
    metal = strip(0, 0, 1000, 1000)
    uncovered, pieces = extract.shielded(metal, [("metal1", {"a": strip(1000, 0, 2000, 1000)})])
    assert pieces == []
    assert uncovered.area() == 1e6


def test_plate_capacitance_takes_the_dielectrics_in_series():
    stack = itf.parse("DIELECTRIC top {THICKNESS=2 ER=4}\nCONDUCTOR M2 {THICKNESS=0.5 RPSQ=1 WMIN=1 SMIN=1}\n"
                      "DIELECTRIC upper {THICKNESS=1 ER=8}\nDIELECTRIC lower {THICKNESS=1.5 ER=2}\n"
                      "CONDUCTOR M1 {THICKNESS=0.5 RPSQ=1 WMIN=1 SMIN=1}\nDIELECTRIC bottom {THICKNESS=1 ER=4}\n")
    # M1 sits at 1 um and ends at 1.5, M2 sits at 3.5: 1 um of er 2 and 1 um of er 8 between them
    hand = EPSILON_0 / ((1 / 2 + 1 / 8) * 1e-6) * 1e-12
    assert extract.plate_cap_per_um2(stack, "M1", "M2") == pytest.approx(hand, rel=1e-9)
    assert extract.plate_cap_per_um2(itf.kit_stack(), "Metal1", "Metal2") == pytest.approx(EPSILON_0 * 4.1 / 0.5e-6 * 1e-12)


def test_plate_capacitance_upside_down_fails():
    with pytest.raises(extract.ExtractionError, match="above"):
        extract.plate_cap_per_um2(itf.kit_stack(), "TopMetal2", "TopMetal1")


def test_plate_capacitance_to_a_missing_layer_fails():
    with pytest.raises(extract.ExtractionError, match="Metal9"):
        extract.plate_cap_per_um2(itf.kit_stack(), "Metal1", "Metal9")


def test_gap_without_dielectric_fails():
    stack = itf.kit_stack()
    holed = dataclasses.replace(stack, dielectrics=tuple(layer for layer in stack.dielectrics if layer.name != "ox1"))
    with pytest.raises(extract.ExtractionError, match="no dielectric"):
        extract.plate_cap_per_um2(holed, "Metal1", "Metal2")


def test_layer_missing_from_the_stack_fails():
    stack = itf.kit_stack()
    garbled = dataclasses.replace(stack, conductors=tuple(layer for layer in stack.conductors if layer.name != "Metal3"))
    with pytest.raises(extract.ExtractionError, match="metal3"):
        extract.rising(garbled, ["metal2", "metal3"])


@pytest.mark.parametrize("order", [1, -1])
def test_layers_rise_by_their_height(order):
    names = ["topmetal2", "gatpoly", "metal5", "metal1"][::order]
    assert extract.rising(itf.kit_stack(), names) == ["gatpoly", "metal1", "metal5", "topmetal2"]


# VIA ARRAYS AND THE MESH FALLBACK

def test_a_via_array_is_lumped_into_one_cut_of_its_area():
    cuts = db.Region()
    for i in range(3):
        for j in range(3):
            cuts.insert(db.Box(i * 1960, j * 1960, i * 1960 + 900, j * 1960 + 900))
    cuts.insert(db.Box(20000, 0, 20190, 190))
    found = sorted(extract.lumped(cuts, 0.001).each(), key=lambda polygon: polygon.bbox().left)
    assert len(found) == 2
    big, small = found
    assert big.area() == pytest.approx(9 * 900 * 900, rel=0.01)
    assert big.bbox().center() == db.Point(2410, 2410)
    assert small.area() == pytest.approx(190 * 190, rel=0.06)


def test_the_star_net_that_stops_the_mesh_is_extracted_by_the_fallback():
    case = json.loads((Path(__file__).parent / "cases" / "extract_star_net.json").read_text())
    geometry = {int(k): db.Region([db.Polygon.from_s(p) for p in v]) for k, v in case["geometry"].items()}
    ports = {int(k): [db.Polygon.from_s(p) for p in v] for k, v in case["ports"].items()}
    tech, _ = extract.resistor_tech(itf.kit_stack())
    coarse, _ = extract.resistor_tech(itf.kit_stack(), extract.MESH_RETRY_MIN_B)
    network, attempt = extract.r_network(geometry, ports, [(tech, False), (tech, True), (coarse, True)], case["dbu"])
    touched = {(node.layer(), node.port_index()) for element in network.each_element()
               for node in (element.a(), element.b()) if node.type() == extract.pex.RNode.PolygonPort}
    assert touched == {(layer, index) for layer, found in ports.items() for index in range(len(found))}
    assert attempt in (0, 1, 2)


def test_a_net_that_no_attempt_can_mesh_fails(monkeypatch):
    class Broken:
        def __init__(self, dbu):
            pass

        def extract(self, *arguments):
            raise RuntimeError("mesh")

    monkeypatch.setattr(extract.pex, "RNetExtractor", Broken)
    with pytest.raises(RuntimeError):
        extract.r_network({1: db.Region(db.Box(0, 0, 100, 100))}, {}, [(None, False), (None, True)], 0.001)


# WHOLE CELLS

def test_instance_ports_map_each_quarter_port_to_its_net(tmp_path):
    schematic = tmp_path / "top.spice"
    schematic.write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n\n.subckt top p q\nx0 p mid leaf\nx1 mid q leaf\n"
                         "r9 p q 2k\n.ends top\n")
    assert extract.instance_ports(schematic, "top") == {"x0": {"a": "p", "b": "mid"}, "x1": {"a": "mid", "b": "q"}}
    assert extract.instance_ports(tmp_path / "missing.spice", "top") == {}


def test_the_kit_deck_sees_the_top_cell_labels_only(tmp_path):
    layers = load()
    leaf = gdstk.Cell("leaf")
    leaf.add(gdstk.rectangle((0, 0), (1, 1), *layers["metal1"]))
    leaf.add(gdstk.Label("inner", (0.5, 0.5), layer=layers["metal1_text"][0], texttype=layers["metal1_text"][1]))
    leaf.add(gdstk.Label("LA", (0.5, 0.5), layer=layers["ind_text"][0], texttype=layers["ind_text"][1]))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(leaf))
    top.add(gdstk.Label("outer", (0.5, 0.5), layer=layers["metal1_text"][0], texttype=layers["metal1_text"][1]))
    library = gdstk.Library()
    library.add(leaf, top)
    library.write_gds(str(tmp_path / "in.gds"))
    copy = gdstk.read_gds(str(extract.top_labels(tmp_path / "in.gds", "top", tmp_path / "out.gds")))
    texts = {cell.name: sorted(label.text for label in cell.labels) for cell in copy.cells}
    assert texts == {"leaf": ["LA"], "top": ["outer"]}


def test_top_coils_follow_their_instances_to_the_top_nets(tmp_path):
    schematic = tmp_path / "top.spice"
    schematic.write_text(".subckt arm s base gnd\nxcoil s base gnd inductor2 w=4u s=2u d=20u nr_r=1\n.ends arm\n\n"
                         ".subckt top a b c gnd\nx0 b0 a gnd arm\nx1 b1 a gnd arm\nxl c a gnd inductor2 w=4u s=2u d=30u nr_r=1\n"
                         ".ends top\n")
    found = dict(extract.top_coils(schematic, "top"))
    assert found == {"xl": ["c", "a", "gnd"], "x0.xcoil": ["b0", "a", "gnd"], "x1.xcoil": ["b1", "a", "gnd"]}
