import math

import klayout.db as db
import pytest

from ondloopsizer import flow, spiral
from ondloopsizer.layout import coil, devices, load, quarter
from ondloopsizer.layout.draw import Canvas

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SCHEMATIC = CASES / "quarter_cell.spice"


# DEVICE LINES

def test_device_lines_take_the_pcell_sizes():
    hbt = devices.from_line("xcore coll base emit gnd npn13G2 Nx=4")
    assert (hbt.pcell, hbt.parameters, hbt.name) == ("npn13G2", (("Nx", "4"),), "npn13G2_Nx4")
    mos = devices.from_line("xvar a g a a sg13_lv_nmos w=39u l=0.2u ng=39")
    assert mos.parameters == (("w", "39u"), ("l", "0.2u"), ("ng", "39"))
    assert devices.from_line("xrg a b gnd rppd w=500n l=9.46u").parameters == (("w", "0.5u"), ("l", "9.46u"))
    assert devices.from_line("xcoil a b gnd inductor2 w=4u s=2u d=20u nr_r=1") is None


@pytest.mark.parametrize("line", ["xc a b cap_cmim w=5u", "xq c b e npn13G2 Nx=4", "xr a b gnd rppd w=1u l=2q"])
def test_device_lines_that_are_garbled_fail(line):
    with pytest.raises(devices.DeviceError):
        devices.from_line(line)


def test_a_schematic_without_kit_devices_or_missing_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\nr1 a b 1k\n")
    with pytest.raises(devices.DeviceError):
        devices.from_schematic(empty)
    with pytest.raises(devices.DeviceError):
        devices.from_schematic(tmp_path / "missing.spice")


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    found = devices.from_schematic(SCHEMATIC)
    return devices.build(found, folder / "devices.gds", folder / "work"), found


def test_library_has_every_device_and_its_terminals(library):
    path, found = library
    layout = devices.read(path)
    assert sorted(cell.name for cell in layout.top_cells()) == sorted(device.name for device in found)
    hbt = devices.terminals(layout, layout.cell("npn13G2_Nx4"))
    (_, base_bottom, _, _), = hbt["b"]
    (_, collector_bottom, _, _), = hbt["c"]
    assert base_bottom < collector_bottom
    mim = devices.terminals(layout, layout.cell("cmim_w5p09_l5p09"))
    (x0, y0, x1, y1), = mim["top"]
    assert (x1 - x0) * (y1 - y0) < 5.09 ** 2 < math.prod(b - a for a, b in zip(mim["bottom"][0][:2], mim["bottom"][0][2:]))
    assert len(devices.terminals(layout, layout.cell("nmos_w39_l0p2_ng39"))["g"]) == 39


def test_library_refuses_a_pcell_parameter_it_does_not_know(tmp_path):
    odd = devices.Device("rppd", (("w", "1u"), ("bends", "3")))
    with pytest.raises(devices.DeviceError):
        devices.build([odd], tmp_path / "odd.gds", tmp_path / "work")


# LEADS

def test_leads_against_the_drawing_rule():
    shape = coil.CoilShape(w=4.0, s=2.0, d=20.0)
    found = quarter.leads(shape)
    # left edge at -3 um, so the centre is at 11 um and the LB feed starts at 11 - 1 - 4 = 6 um
    assert found.star_um == pytest.approx(quarter.MARKER_Y + 6.0)
    assert found.base_um == pytest.approx(quarter.MARKER_Y - quarter.PAD[0])
    wider = quarter.leads(coil.CoilShape(w=4.0, s=2.0, d=30.0))
    assert wider.star_um - found.star_um == pytest.approx(5.0)
    with pytest.raises(quarter.QuarterError):
        quarter.leads(coil.CoilShape(w=3.0, s=2.0, d=20.0))


def test_coil_with_leads_holds_the_design_inductance():
    design = flow.read_design("designs/vco.toml")
    sized = flow.size_coil(design)
    lead = spiral.self_inductance(flow.coil_leads(sized).total_um, sized.w, flow.LEAD_THICKNESS_UM)
    total = spiral.figures(sized, design["vco"]["centre_ghz"] * 1e9).leff + lead
    assert total * 1e12 == pytest.approx(design["tank_coil"]["inductance_ph"], abs=0.3)
    # Grover by hand for 24.285 um of 4 um by 3 um bar: 2e-7 * l * (ln(2 l / 7) + 0.5 + 7 / (3 l))
    length = 24.285e-6
    by_hand = 2e-7 * length * (math.log(2 * 24.285 / 7) + 0.5 + 7 / (3 * 24.285))
    assert spiral.self_inductance(24.285, 4.0, 3.0) == pytest.approx(by_hand, rel=2e-3)


# THE QUARTER

@pytest.fixture(scope="module")
def drawn(library, tmp_path_factory):
    path, _ = library
    cell = quarter.Quarter(SCHEMATIC, path)
    top = cell.draw()
    gds = tmp_path_factory.mktemp("quarter") / "vco_quarter.gds"
    quarter.write(top, gds)
    layout = db.Layout()
    layout.read(str(gds))
    return cell, layout


def _region(layout, name):
    number, datatype = load()[name]
    index = layout.find_layer(number, datatype)
    region = db.Region(layout.cell(quarter.NAME).begin_shapes_rec(index)) if index is not None else db.Region()
    return region.merged()


def test_every_port_is_labelled_in_the_top_cell(drawn):
    _, layout = drawn
    top = layout.cell(quarter.NAME)
    texts = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
             if shape.is_text()}
    assert set(quarter.PORTS) <= texts


def test_drawn_leads_equal_the_sized_leads(drawn):
    cell, layout = drawn
    metal = _region(layout, "topmetal2") - _region(layout, "ind")
    expected = quarter.leads(cell.shape)
    assert metal.area() * layout.dbu ** 2 / cell.shape.w == pytest.approx(expected.total_um, abs=0.01)


def test_four_turned_copies_abut_only_through_the_star(drawn):
    _, layout = drawn
    turns = [db.ICplxTrans(1.0, 90.0 * k, False, 0, 0) for k in range(4)]
    layers = [name for name in load() if not name.endswith(("_text", "_pin"))]
    for name in layers:
        region = _region(layout, name)
        if region.is_empty():
            continue
        for k in range(1, 4):
            overlap = region & region.transformed(turns[k])
            if name == "topmetal2":
                star = db.Region(db.Box(-1, -1, 1, 1))
                assert overlap.is_empty() or overlap.interacting(star).count() == overlap.count(), name
            else:
                assert overlap.is_empty(), f"{name} of the copy turned by {90 * k} degrees overlaps"
    hub = db.Region()
    for turn in turns:
        hub += _region(layout, "topmetal2").transformed(turn)
    assert hub.merged().interacting(db.Region(db.Box(-10, -10, 10, 10))).count() == 1


def test_a_schematic_without_the_quarter_fails(tmp_path, library):
    path, _ = library
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    with pytest.raises(quarter.QuarterError):
        quarter.Quarter(other, path)


# DRAWING PRIMITIVES

def test_via_cuts_are_centred_and_refuse_a_box_too_small():
    canvas = Canvas("cuts")
    canvas.cuts("via1", 0.19, 0.29, 0.0, 0.0, 1.15, 0.19)
    boxes = sorted(polygon.bounding_box() for polygon in canvas.cell.polygons)
    assert len(boxes) == 3
    assert boxes[0][0][0] == pytest.approx(0.0) and boxes[-1][1][0] == pytest.approx(1.15)
    with pytest.raises(ValueError):
        canvas.cuts("via1", 0.19, 0.29, 0.0, 0.0, 0.18, 0.19)
