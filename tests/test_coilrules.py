import math
from pathlib import Path

import gdstk
import pytest

from ondloopsizer.layout import coil, coilrules

STEP = 0.005
SHAPE = coil.CoilShape(w=3, s=2, d=20)
WIDE = coil.CoilShape(w=3, s=2, d=24)
FEED = coil.CoilShape(w=4, s=2, d=32)
VCO = Path(__file__).parent / "cases" / "coilrules_vco.spice"
HALF = SHAPE.outer / 2
BOTTOM = -HALF - SHAPE.lead_in


# HELPERS

def draw(path, placements, straps=()):
    """placements: (shape, origin, quarter turns) of tank coils in a top cell; straps: TopMetal2 boxes in it."""
    library = gdstk.Library("coilrules", unit=1e-6, precision=1e-9)
    cells = {}
    top = gdstk.Cell("top")
    for shape, origin, quarters in placements:
        name = f"coil_d{shape.d:g}_w{shape.w:g}".replace(".", "p")
        if name not in cells:
            cells[name] = coil.tank_coil(shape, name=name)
            library.add(cells[name])
        top.add(gdstk.Reference(cells[name], origin, rotation=quarters * math.pi / 2))
    for corner, opposite in straps:
        top.add(gdstk.rectangle(corner, opposite, layer=134, datatype=0))
    library.add(top)
    library.write_gds(str(path))
    return path


def netlist(path, *shapes, turns=1):
    lines = [".subckt top " + " ".join(f"a{i} b{i}" for i in range(len(shapes))) + " sub"]
    for i, shape in enumerate(shapes):
        lines.append(f"L{i + 1} a{i} b{i} sub inductor2 w={shape.w:g}u s={shape.s:g}u d={shape.d:g}u nr_r={turns}")
    path.write_text("\n".join(lines + [".ends top", ""]))
    return path


def run(tmp_path, gds, schematic, *options):
    report = tmp_path / "build" / "rules.txt"
    code = coilrules.main(["--gds", str(gds), "--schematic", str(schematic), "--report", str(report), *options])
    return code, report.read_text().splitlines()


@pytest.fixture
def clean(tmp_path):
    gds = coil.write(coil.tank_coil(SHAPE), tmp_path / "tank_coil.gds")
    schematic = tmp_path / "tank_coil.spice"
    schematic.write_text(coil.schematic(SHAPE))
    return gds, schematic


# CLEAN COILS

def test_clean_coil_passes(tmp_path, clean):
    result = coilrules.check(*clean)
    assert result.passed
    assert [(c.measured, c.device) for c in result.coils] == [((3, 2, 20, 1), "L1")]
    code, lines = run(tmp_path, *clean)
    assert code == 0
    assert lines == ["marker at (0, -1) um  w=3 s=2 d=20 turns=1  L1  pass", "PASS"]


@pytest.mark.parametrize("quarters", [1, 2, 3])
def test_turned_and_moved_coil_passes(tmp_path, quarters):
    gds = draw(tmp_path / "turned.gds", [(SHAPE, (41.5, -17.25), quarters)])
    result = coilrules.check(gds, netlist(tmp_path / "top.spice", SHAPE))
    assert result.passed, result.text()
    assert result.coils[0].measured == (3, 2, 20, 1)
    assert run(tmp_path, gds, tmp_path / "top.spice")[0] == 0


def test_hierarchical_schematic_is_flattened(tmp_path):
    gds = draw(tmp_path / "two.gds", [(SHAPE, (0, 0), 0), (SHAPE, (0, 50), 1)])
    schematic = tmp_path / "top.spice"
    schematic.write_text("* two quarters\n.subckt quarter a b sub\nL1 a b sub inductor2 w=3u s=2u\n+ d=20u nr_r=1\n"
                         ".ends quarter\n.subckt top a0 b0 a1 b1 sub\nX1 a0 b0 sub quarter\nX2 a1 b1 sub quarter\n"
                         ".ends top\n")
    result = coilrules.check(gds, schematic)
    assert result.passed, result.text()
    assert sorted(c.device for c in result.coils) == ["X1.L1", "X2.L1"]


# METAL THAT IS NOT THE RING

@pytest.mark.parametrize("strap", [((-10, -0.5), (10, 0.5)),   # from side to side
                                   ((-2, -2), (2, 2))],         # an island
                         ids=["across", "island"])
def test_strap_inside_the_coil_fails(tmp_path, strap):
    gds = draw(tmp_path / "strap.gds", [(SHAPE, (0, 0), 0)], straps=[strap])
    code, lines = run(tmp_path, gds, netlist(tmp_path / "top.spice", SHAPE))
    assert code == 1
    assert lines[-1] == "FAIL"
    assert "FAIL" in lines[0]


@pytest.mark.parametrize("strap", [((-1, -HALF), (1, -10)),                   # in the ring's gap
                                   ((-1, BOTTOM + 0.5), (1, BOTTOM + 1.0))],  # between the feeds
                         ids=["ring", "feeds"])
def test_strap_across_the_feed_gap_fails(tmp_path, strap):
    gds = draw(tmp_path / "strap.gds", [(SHAPE, (0, 0), 1)], straps=[[(-y, x) for x, y in strap]])
    result = coilrules.check(gds, netlist(tmp_path / "top.spice", SHAPE))
    assert not result.passed
    assert "opening inside the marker in 2 pieces" in result.coils[0].line()
    assert run(tmp_path, gds, tmp_path / "top.spice")[0] == 1


def test_strap_outside_the_marker_is_not_this_check(tmp_path):
    gds = draw(tmp_path / "strap.gds", [(SHAPE, (0, 0), 0)], straps=[((-1, BOTTOM - 2), (1, BOTTOM - 1))])
    assert coilrules.check(gds, netlist(tmp_path / "top.spice", SHAPE)).passed


def test_ring_one_step_too_wide_fails(tmp_path):
    wide = coil.CoilShape(w=SHAPE.w + STEP, s=SHAPE.s, d=SHAPE.d)
    gds = draw(tmp_path / "wide.gds", [(wide, (0, 0), 0)])
    result = coilrules.check(gds, netlist(tmp_path / "top.spice", SHAPE))
    assert not result.passed
    assert result.coils[0].measured == (3.005, 2, 20, 1)


def test_one_side_one_step_too_wide_fails(tmp_path):
    inner = SHAPE.d / 2
    gds = draw(tmp_path / "side.gds", [(SHAPE, (0, 0), 0)], straps=[((inner - STEP, -inner), (inner, inner))])
    result = coilrules.check(gds, netlist(tmp_path / "top.spice", SHAPE))
    assert not result.passed
    assert "differs from the ring of L1" in result.coils[0].line()


def test_d_one_drawable_step_larger_than_the_schematic_fails(tmp_path):
    # d is split about the axis, so the smallest change that can be drawn is two grid steps.
    larger = coil.CoilShape(w=SHAPE.w, s=SHAPE.s, d=SHAPE.d + 2 * STEP)
    gds = draw(tmp_path / "larger.gds", [(larger, (0, 0), 0)])
    code, lines = run(tmp_path, gds, netlist(tmp_path / "top.spice", SHAPE))
    assert code == 1
    assert lines[-1] == "FAIL"


def test_marker_one_step_larger_fails(tmp_path):
    gds = draw(tmp_path / "loose.gds", [(SHAPE, (0, 0), 0)])
    library = gdstk.read_gds(str(gds))
    top = next(cell for cell in library.cells if cell.name == "top")
    top.add(gdstk.rectangle((HALF, -HALF), (HALF + STEP, HALF), layer=27, datatype=0))
    library.write_gds(str(gds))
    result = coilrules.check(gds, netlist(tmp_path / "top.spice", SHAPE))
    assert not result.passed
    assert "marker is not the outline of L1" in result.coils[0].line()


def test_area_tolerance_edge():
    perimeter = 100.0  # allows 0.05 um2 at a 5 nm grid
    assert coilrules.area_matches(200.0 + 0.049, 200.0, perimeter, STEP)
    assert coilrules.area_matches(200.0 - 0.049, 200.0, perimeter, STEP)
    assert not coilrules.area_matches(200.0 + 0.051, 200.0, perimeter, STEP)
    assert not coilrules.area_matches(200.0 - 0.051, 200.0, perimeter, STEP)


# PAIRING

def test_second_marker_without_device_fails(tmp_path):
    gds = draw(tmp_path / "two.gds", [(SHAPE, (0, 0), 0), (SHAPE, (60, 0), 0)])
    code, lines = run(tmp_path, gds, netlist(tmp_path / "top.spice", SHAPE))
    assert code == 1
    assert lines[0].endswith("L1  pass")
    assert lines[1].startswith("marker at (60, -1) um") and "no device left" in lines[1]
    assert lines[-1] == "FAIL"


def test_two_devices_and_one_marker_fails(tmp_path):
    gds = draw(tmp_path / "one.gds", [(SHAPE, (0, 0), 0)])
    code, lines = run(tmp_path, gds, netlist(tmp_path / "top.spice", SHAPE, SHAPE))
    assert code == 1
    assert lines[1] == "device L2 (w=3 s=2 d=20 nr_r=1)  FAIL no marker"


@pytest.mark.parametrize("layout_order", [(SHAPE, WIDE), (WIDE, SHAPE)], ids=["d20_first", "d24_first"])
@pytest.mark.parametrize("schematic_order", [(SHAPE, WIDE), (WIDE, SHAPE)], ids=["L1_d20", "L1_d24"])
def test_devices_pair_by_size_in_either_order(tmp_path, layout_order, schematic_order):
    gds = draw(tmp_path / "two.gds", [(layout_order[0], (0, 0), 0), (layout_order[1], (60, 0), 3)])
    result = coilrules.check(gds, netlist(tmp_path / "top.spice", *schematic_order))
    assert result.passed, result.text()
    names = {shape.d: f"L{i + 1}" for i, shape in enumerate(schematic_order)}
    assert [c.device for c in result.coils] == [names[shape.d] for shape in layout_order]
    assert [c.measured[2] for c in result.coils] == [shape.d for shape in layout_order]


@pytest.mark.parametrize("schematic_order", ["right_first", "wrong_first"])
def test_mismatched_device_is_named_in_either_order(tmp_path, schematic_order):
    wrong = coil.CoilShape(w=3, s=2, d=25)
    shapes = (SHAPE, wrong) if schematic_order == "right_first" else (wrong, SHAPE)
    gds = draw(tmp_path / "two.gds", [(SHAPE, (0, 0), 0), (WIDE, (60, 0), 0)])
    result = coilrules.check(gds, netlist(tmp_path / "top.spice", *shapes))
    right, other = ("L1", "L2") if schematic_order == "right_first" else ("L2", "L1")
    assert not result.passed
    assert result.coils[0].passed and result.coils[0].device == right
    assert not result.coils[1].passed and result.coils[1].device == other
    assert f"differs from the ring of {other}" in result.coils[1].line()


def test_more_than_one_turn_fails(tmp_path, clean):
    schematic = netlist(tmp_path / "two_turns.spice", SHAPE, turns=2)
    result = coilrules.check(clean[0], schematic)
    assert not result.passed
    assert "only one-turn square coils are modelled, not nr_r=2" in result.text()
    assert run(tmp_path, clean[0], schematic)[0] == 1


# INPUTS THAT CANNOT BE CHECKED

def cannot_run(tmp_path, gds, schematic):
    with pytest.raises(coilrules.CoilRulesError):
        coilrules.check(gds, schematic)
    code, lines = run(tmp_path, gds, schematic)
    assert code == 2
    assert lines[-1] == "FAIL"


def test_missing_gds(tmp_path, clean):
    cannot_run(tmp_path, tmp_path / "absent.gds", clean[1])


def test_gds_without_marker(tmp_path, clean):
    cell = gdstk.Cell("tank_coil")
    cell.add(gdstk.Polygon(coil.ring(SHAPE), layer=134, datatype=0))
    cannot_run(tmp_path, coil.write(cell, tmp_path / "bare.gds"), clean[1])


def test_garbled_gds(tmp_path, clean):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes((i * 7919 + 13) % 251 for i in range(4096)))
    cannot_run(tmp_path, garbled, clean[1])


def test_gds_with_two_top_cells_needs_a_name(tmp_path, clean):
    library = gdstk.Library("two", unit=1e-6, precision=1e-9)
    library.add(coil.tank_coil(SHAPE), coil.tank_coil(SHAPE, name="spare"))
    library.write_gds(str(tmp_path / "two.gds"))
    cannot_run(tmp_path, tmp_path / "two.gds", clean[1])
    assert coilrules.check(tmp_path / "two.gds", clean[1], top="tank_coil").passed
    assert run(tmp_path, tmp_path / "two.gds", clean[1], "--top", "absent")[0] == 2


@pytest.mark.parametrize("text", [".subckt top a b\nR1 a b 1k\n.ends top\n",
                                  ".subckt top a b sub\nL1 a b sub inductor2 w=3u s=2u d=abc nr_r=1\n.ends top\n",
                                  ".subckt top a b sub\nL1 a b sub inductor2 w=3u s=2u nr_r=1\n.ends top\n",
                                  ".subckt top a b sub\nL1 a b sub inductor2 w=3u s=2u d=20u nr_r=1\n"],
                         ids=["no_inductor2", "bad_value", "no_d", "no_ends"])
def test_unusable_schematic(tmp_path, clean, text):
    schematic = tmp_path / "bad.spice"
    schematic.write_text(text)
    cannot_run(tmp_path, clean[0], schematic)


def test_missing_schematic(tmp_path, clean):
    cannot_run(tmp_path, clean[0], tmp_path / "absent.spice")


@pytest.mark.parametrize("text, value", [("3u", 3e-6), ("3000n", 3e-6), ("0.003m", 3e-6), ("3e-6", 3e-6),
                                         ("3um", 3e-6), ("2MEG", 2e6), ("1", 1.0)])
def test_spice_values(text, value):
    assert coilrules.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u3", "3 u", "{w}"])
def test_bad_spice_values(text):
    with pytest.raises(coilrules.CoilRulesError):
        coilrules.parse_value(text)


# CONGRUENCE

def about(point, quarters):
    x, y = point
    for _ in range(quarters):
        x, y = -y, x
    return (x, y)


def test_coils_a_quarter_turn_apart_are_congruent(tmp_path):
    gds = draw(tmp_path / "pair.gds", [(SHAPE, (40, 0), 0), (SHAPE, about((40, 0), 1), 1)])
    assert coilrules.congruent_by_rotation(gds)
    assert coilrules.congruent_by_rotation(gds, centre=(0, 0))
    assert not coilrules.congruent_by_rotation(gds, centre=(1, 0))


def test_four_coils_about_a_centre_are_congruent(tmp_path):
    gds = draw(tmp_path / "four.gds", [(SHAPE, about((40, 10), q), q) for q in range(4)])
    assert coilrules.congruent_by_rotation(gds, centre=(0, 0))


@pytest.mark.parametrize("order", [(SHAPE, WIDE), (WIDE, SHAPE)], ids=["d20_first", "d24_first"])
def test_coil_of_other_d_is_not_congruent(tmp_path, order):
    gds = draw(tmp_path / "pair.gds", [(order[0], (40, 0), 0), (order[1], about((40, 0), 1), 1)])
    assert not coilrules.congruent_by_rotation(gds)
    code, lines = run(tmp_path, gds, netlist(tmp_path / "top.spice", SHAPE, SHAPE), "--congruent")
    assert code == 1
    failed = [line for line in lines if line.startswith("congruence") and line.endswith("FAIL")]
    wide_at = "(40, -1)" if order[0] == WIDE else "(1, 40)"
    assert len(failed) == 1 and failed[0].startswith(f"congruence at {wide_at} um"), lines
    assert lines[-1] == "FAIL"


def test_coils_of_unequal_devices_are_not_compared(tmp_path):
    gds = draw(tmp_path / "pair.gds", [(SHAPE, (40, 0), 0), (WIDE, about((40, 0), 1), 1)])
    code, lines = run(tmp_path, gds, netlist(tmp_path / "top.spice", SHAPE, WIDE), "--congruent")
    assert code == 0, lines
    assert len([line for line in lines if line.startswith("congruence")]) == 2


def test_congruence_in_the_report(tmp_path):
    gds = draw(tmp_path / "pair.gds", [(SHAPE, (40, 0), 0), (SHAPE, about((40, 0), 1), 1)])
    code, lines = run(tmp_path, gds, netlist(tmp_path / "top.spice", SHAPE, SHAPE), "--centre", "0", "0")
    assert code == 0, lines
    assert "congruence at (1, 40) um  L2  coil at (40, -1) um turned by 90 about (0, 0) um  pass" in lines
    assert run(tmp_path, gds, tmp_path / "top.spice", "--centre", "1", "0")[0] == 1


def test_congruence_without_marker_cannot_run(tmp_path):
    cell = gdstk.Cell("tank_coil")
    cell.add(gdstk.Polygon(coil.ring(SHAPE), layer=134, datatype=0))
    with pytest.raises(coilrules.CoilRulesError):
        coilrules.congruent_by_rotation(coil.write(cell, tmp_path / "bare.gds"))


# WHOLE VCO

TANK_AT = (40, 0)  # the tank coil's centre in the quarter, on the quarter's axis, feeds towards S
FEED_AT = (0, 110)
ABOUT_S = ("--top", "vco", "--congruent", "--centre", "0", "0")


def draw_vco(path, quarters=(0, 1, 2, 3), odd=None, feeds=(FEED, FEED), marker=True):
    """The quarter cell placed about S = (0, 0) at every turn in quarters, and two feed coils in the top.

    odd: (turn, how) of the one quarter placed otherwise, "shifted" by a grid step, "mirrored", "swapped" in its
    LA and LB texts, or with a "pin" box one grid step taller.
    """
    library = gdstk.Library("vco", unit=1e-6, precision=1e-9)
    coils = {how: coil.tank_coil(SHAPE, name=f"tank_{how}") for how in ("plain", "swapped", "pin")}
    for label in coils["swapped"].labels:
        if label.text in ("LA", "LB"):
            label.text = "LB" if label.text == "LA" else "LA"
    (_, left), _ = coil.feeds(SHAPE)
    pin_top = -SHAPE.outer / 2 - SHAPE.lead_in + SHAPE.pin
    coils["pin"].add(gdstk.rectangle((left, pin_top), (left + SHAPE.w, pin_top + STEP), layer=27, datatype=2))
    cells = {how: gdstk.Cell(f"quarter_{how}").add(gdstk.Reference(inner, TANK_AT, rotation=-math.pi / 2))
             for how, inner in coils.items()}
    top = gdstk.Cell("vco")
    for turn in quarters:
        how = odd[1] if odd and odd[0] == turn else None
        top.add(gdstk.Reference(cells.get(how, cells["plain"]), (STEP, 0) if how == "shifted" else (0, 0),
                                rotation=turn * math.pi / 2, x_reflection=how == "mirrored"))
    feed_cells = {}
    for shape, turn in zip(feeds, (0, 2)):
        if shape not in feed_cells:
            feed_cells[shape] = coil.tank_coil(shape, name=f"feed_d{shape.d:g}".replace(".", "p"))
        top.add(gdstk.Reference(feed_cells[shape], about(FEED_AT, turn), rotation=turn * math.pi / 2))
    library.add(*top.dependencies(True), top)
    if not marker:
        for cell in library.cells:
            cell.filter([(27, 0)])
    library.write_gds(str(path))
    return path


def place(point):
    return "({:g}, {:g}) um".format(*(value + 0.0 for value in point))


def tank_line(lines):
    found, = [line for line in lines if line.startswith("tank coils")]
    return found


@pytest.mark.parametrize("options", [ABOUT_S, ("--congruent",)], ids=["about_s", "any_centre"])
def test_vco_coils_pass(tmp_path, options):
    code, lines = run(tmp_path, draw_vco(tmp_path / "vco.gds"), VCO, *options)
    assert code == 0, lines
    markers = [line for line in lines if line.startswith("marker")]
    assert len(markers) == 6 and all(line.endswith("pass") for line in markers)
    assert sum(".xcoil" in line for line in markers) == 4 and sum("xl160" in line for line in markers) == 2
    assert len([line for line in lines if line.startswith("congruence")]) == 6
    about_s = " about (0, 0) um" if "--centre" in options else ""
    assert tank_line(lines) == f"tank coils w=3 s=2 d=20 at turns 0, 90, 180, 270{about_s}  pass"
    assert lines[-1] == "PASS"


@pytest.mark.parametrize("turn", [0, 1, 2, 3])
@pytest.mark.parametrize("how", ["shifted", "mirrored", "swapped", "pin"])
def test_one_odd_tank_coil_fails_on_its_own_line(tmp_path, how, turn):
    gds = draw_vco(tmp_path / "vco.gds", odd=(turn, how))
    code, lines = run(tmp_path, gds, VCO, *ABOUT_S)
    assert code == 1
    assert all(line.endswith("pass") for line in lines if line.startswith("marker"))
    x, y = about((TANK_AT[0] - 1, TANK_AT[1]), turn)
    odd_place = place((x + STEP, y) if how == "shifted" else (x, y))
    failed = [line for line in lines if line.startswith("congruence") and line.endswith("FAIL")]
    assert len(failed) == 1 and failed[0].startswith(f"congruence at {odd_place}  xq"), lines
    assert "1 at no turn of the others" in tank_line(lines) and tank_line(lines).endswith("FAIL")
    assert lines[-1] == "FAIL"


def test_shift_is_not_seen_without_a_centre(tmp_path):
    gds = draw_vco(tmp_path / "vco.gds", odd=(1, "shifted"))
    assert run(tmp_path, gds, VCO, "--congruent")[0] == 0


@pytest.mark.parametrize("missing", [0, 3])
def test_three_tank_coils_fail(tmp_path, missing):
    gds = draw_vco(tmp_path / "vco.gds", quarters=[q for q in range(4) if q != missing])
    code, lines = run(tmp_path, gds, VCO, *ABOUT_S)
    assert code == 1
    assert "device xq3.xcoil (w=3 s=2 d=20 nr_r=1)  FAIL no marker" in lines
    assert "3 coils where exactly 4 are required" in tank_line(lines) and tank_line(lines).endswith("FAIL")


@pytest.mark.parametrize("wrong", [0, 2], ids=["upper_feed", "lower_feed"])
def test_feed_coil_of_other_d_fails(tmp_path, wrong):
    other = coil.CoilShape(w=FEED.w, s=FEED.s, d=FEED.d + 2 * STEP)
    feeds = (other, FEED) if wrong == 0 else (FEED, other)
    code, lines = run(tmp_path, draw_vco(tmp_path / "vco.gds", feeds=feeds), VCO, *ABOUT_S)
    assert code == 1
    for turn in (0, 2):
        at = place(about((0, FEED_AT[1] - 1), turn))
        for kind in ("marker", "congruence"):
            line, = [line for line in lines if line.startswith(f"{kind} at {at}")]
            assert "xl160" in line and line.endswith("pass") != (turn == wrong), line
    assert tank_line(lines).endswith("pass")
    assert lines[-1] == "FAIL"


@pytest.mark.parametrize("fault, reason", [("missing_gds", "no GDS at"), ("no_marker", "has no IND marker in vco"),
                                           ("bad_value", "is not a SPICE number"), ("no_ends", "has no .ends")])
def test_vco_inputs_that_cannot_be_checked(tmp_path, fault, reason):
    gds = draw_vco(tmp_path / "vco.gds", marker=fault != "no_marker")
    schematic = VCO
    if fault == "missing_gds":
        gds = tmp_path / "absent.gds"
    elif fault in ("bad_value", "no_ends"):
        schematic = tmp_path / "garbled.spice"
        garbled = {"bad_value": ("d=32u", "d=3?2u"), "no_ends": (".ends vco", "")}[fault]
        schematic.write_text(VCO.read_text().replace(*garbled))
    code, lines = run(tmp_path, gds, schematic, *ABOUT_S)
    assert code == 2
    assert lines[0].startswith("cannot check") and reason in lines[0] and lines[-1] == "FAIL"
