import collections
from pathlib import Path

import klayout.db as db
import pytest

from ondloopsizer.layout import bias, devices, load

CASES = Path(__file__).parent / "cases"
SIZED = CASES / "bias_cells.spice"
OTHER = CASES / "bias_other.spice"   # a smaller tail mirror, HBT and capacitors, a shorter start-up resistor
ABOVE_METAL3 = ("via3", "metal4", "via4", "metal5", "mim", "vmim", "topvia1", "topmetal1", "topvia2", "topmetal2")


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_devices")
    found = {}
    for schematic in (SIZED, OTHER):
        for device in devices.from_schematic(schematic):
            found.setdefault(device.name, device)
    return devices.build(list(found.values()), folder / "devices.gds", folder / "work")


@pytest.fixture(scope="module", params=[SIZED, OTHER], ids=["sized", "other"])
def drawn(request, library, tmp_path_factory):
    gds = tmp_path_factory.mktemp("bias") / "vco_bias.gds"
    assert bias.main(["--schematic", str(request.param), "--devices", str(library), "--gds", str(gds)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    return request.param, layout


def _region(layout, cell, name, deep=False):
    index = layout.find_layer(*load()[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index) if deep else cell.shapes(index)).merged()


# PORTS

@pytest.mark.parametrize("name", [bias.BIAS, bias.TUNING])
def test_every_port_is_a_metal3_pin_on_the_top_edge(drawn, name):
    _, layout = drawn
    cell, dbu = layout.cell(name), layout.dbu
    outline = cell.dbbox()
    assert (outline.left, outline.bottom) == (0, 0) and outline.width() <= 200
    texts = {shape.text.string: shape.text.trans.disp for shape in
             cell.shapes(layout.find_layer(*load()["metal3_text"])).each() if shape.is_text()}
    assert sorted(texts) == sorted(bias.PORTS[name])
    pins, metal = _region(layout, cell, "metal3_pin"), _region(layout, cell, "metal3")
    strips = []
    for net, point in texts.items():
        pin, = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(point)]
        assert pin.top * dbu == pytest.approx(outline.top), net
        assert (outline.top - point.y * dbu) <= 1.0, net
        wanted = bias.SUPPLY_PORT if net in bias.SUPPLIES else bias.SIGNAL_PORT
        assert pin.width() * dbu >= wanted - 1e-6, net
        assert (db.Region(pin) - metal).is_empty(), f"{net} pin off its metal"
        strips.append((pin.left * dbu, pin.right * dbu))
    strips.sort()
    assert all(b[0] - a[1] >= bias.PORT_SPACE - 1e-6 for a, b in zip(strips, strips[1:]))


@pytest.mark.parametrize("name", [bias.BIAS, bias.TUNING])
def test_nothing_above_metal3_near_the_top_edge(drawn, name):
    _, layout = drawn
    cell, dbu = layout.cell(name), layout.dbu
    top = cell.bbox().top
    band = db.Region(db.Box(cell.bbox().left, top - round(bias.CLEAR / dbu), cell.bbox().right, top))
    for layer in ABOVE_METAL3:
        assert (_region(layout, cell, layer, deep=True) & band).is_empty(), layer


# DEVICES

@pytest.mark.parametrize("name, subcircuit, wanted", [(bias.BIAS, bias.BIAS, bias.BIAS_PARTS),
                                                      (bias.TUNING, bias.TUNING_SOURCE, bias.TUNING_PARTS)])
def test_every_device_of_the_schematic_is_placed_once(drawn, name, subcircuit, wanted):
    schematic, layout = drawn
    parts = bias.instances(schematic, subcircuit)
    expected = collections.Counter(parts[instance].device.name for instance in wanted)
    placed = collections.Counter(layout.cell(instance.cell_index).name for instance in layout.cell(name).each_inst())
    assert placed == expected


# REFUSED SCHEMATICS

def test_a_schematic_without_the_bias_subcircuit_fails(tmp_path, library):
    other = tmp_path / "other.spice"
    other.write_text(SIZED.read_text().replace("vco_bias", "vco_reference"))
    with pytest.raises(bias.BiasError, match="no subcircuit vco_bias"):
        bias.draw(other, library)
    with pytest.raises(bias.BiasError, match="no schematic"):
        bias.draw(tmp_path / "missing.spice", library)


@pytest.mark.parametrize("line, name", [("xrstart vcc na gnd rppd", "xrstart"), ("xcw well gnd cap_cmim", "xcw")])
def test_a_schematic_lacking_a_device_fails(tmp_path, library, line, name):
    lacking = tmp_path / "lacking.spice"
    lacking.write_text("\n".join(text for text in SIZED.read_text().splitlines() if not text.startswith(line)))
    with pytest.raises(bias.BiasError, match=f"lacks {name}"):
        bias.draw(lacking, library)
    assert bias.main(["--schematic", str(lacking), "--devices", str(library), "--gds", str(tmp_path / "x.gds")]) == 2
    assert not (tmp_path / "x.gds").exists()


def test_a_device_of_another_kind_or_missing_from_the_library_fails(tmp_path, library):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(SIZED.read_text().replace("xqa na na gnd gnd npn13G2 Nx=1", "xqa na gnd gnd rppd w=4u l=3u"))
    with pytest.raises(bias.BiasError, match="xqa is a rppd"):
        bias.draw(swapped, library)
    resized = tmp_path / "resized.spice"
    resized.write_text(SIZED.read_text().replace("l=194.345u", "l=194.35u"))
    with pytest.raises(bias.BiasError, match="no cell rppd_w0p5_l194p35"):
        bias.draw(resized, library)


# ROUTING LIMITS

def _sheet(pads):
    sheet = bias.Sheet("limits", {}, None)
    sheet.pads = list(pads)
    return sheet


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_stacks_of_two_nets_keep_the_riser_pitch(first, second):
    _sheet([(first, 0.0, 0.0), (second, bias.RISER_PITCH, 5.0)]).check_pads()
    _sheet([(first, 0.0, 0.0), (first, 0.1, 5.0)]).check_pads()
    with pytest.raises(bias.BiasError, match="apart"):
        _sheet([(first, 0.0, 0.0), (second, bias.RISER_PITCH - 0.01, 5.0)]).check_pads()


def test_turned_boxes_keep_their_corners_in_order():
    assert bias.turn((1, 2, 3, 5), 0, 10, 20) == (11, 22, 13, 25)
    assert bias.turn((1, 2, 3, 5), 90, 10, 20) == (5, 21, 8, 23)
    assert bias.turn((1, 2, 3, 5), 270, 0, 0) == (2, -3, 5, -1)
    assert bias.turn((1, 2, 3, 5), 360, 0, 0) == (1, 2, 3, 5)
