import math

import gdstk
import pytest

from ondloopsizer.layout import devices, vco

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SCHEMATIC = CASES / "vco_cell.spice"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco")
    library = devices.build(devices.from_schematic(SCHEMATIC), folder / "devices.gds", folder / "work")
    cell = vco.Vco(SCHEMATIC, library).draw()
    return vco.write(cell, folder / "vco.gds"), library


def top(path):
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}[vco.NAME]


# PLACEMENT

def test_quarters_are_turned_about_s(drawn):
    path, _ = drawn
    quarters = [ref for ref in top(path).references if ref.cell_name == "vco_quarter"]
    assert sorted(round(math.degrees(ref.rotation or 0)) % 360 for ref in quarters) == [0, 90, 180, 270]
    assert all(tuple(ref.origin) == (0.0, 0.0) and not ref.x_reflection for ref in quarters)


def test_every_port_is_labelled_on_its_pin_at_the_edge(drawn):
    path, _ = drawn
    cell = top(path)
    found = vco.pins(cell)
    assert set(found) >= set(vco.PORTS)
    (left, bottom), (right, upper) = cell.bounding_box()
    for port in vco.PORTS:
        x0, y0, x1, y1 = found[port]
        assert min(x0 - left, right - x1, y0 - bottom, upper - y1) < 1e-6, port


def test_outputs_are_turns_of_each_other(drawn):
    path, _ = drawn
    found = vco.pins(top(path))
    first = found["out0"]
    for k, port in enumerate(("out90", "out180", "out270"), start=1):
        corners = vco.turn([first[:2], first[2:]], k + 1 - 1)
        xs, ys = sorted(x for x, _ in corners), sorted(y for _, y in corners)
        assert (xs[0], ys[0], xs[1], ys[1]) == pytest.approx(found[port], abs=1e-6)


# SCHEMATIC

def test_a_vco_without_a_quarter_fails(tmp_path, drawn):
    _, library = drawn
    broken = tmp_path / "vco.spice"
    broken.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("xq2 ")))
    with pytest.raises(vco.VcoError):
        vco.Vco(broken, library)


def test_a_quarter_is_drawn_from_the_subcircuit_that_its_instance_names(tmp_path, drawn):
    _, library = drawn
    text = SCHEMATIC.read_text()
    start, end = text.index(".subckt vco_quarter "), text.index(".ends vco_quarter") + len(".ends vco_quarter")
    copy = text[start:end].replace("vco_quarter", "vco_quarter_copy")
    changed = tmp_path / "vco.spice"
    changed.write_text(text[:end] + "\n\n" + copy + text[end:].replace("out90 gnd vco_quarter\n", "out90 gnd vco_quarter_copy\n"))
    drawing = vco.Vco(changed, library)
    assert [kind for kind in drawing.kinds] == ["vco_quarter", "vco_quarter_copy", "vco_quarter", "vco_quarter"]


def test_turn_is_a_quarter_turn_about_s():
    assert vco.turn([(1.0, 2.0)], 1) == [(-2.0, 1.0)]
    assert vco.turn([(1.0, 2.0)], 3) == [(2.0, -1.0)]
