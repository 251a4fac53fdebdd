import ast
import re
from pathlib import Path

import pytest

from umpire_adders import cdl, cells, generators, layout, rules
from umpire_adders.generators import fa_gla
from umpire_adders.layout import BREAK, D, G, Canvas, LayoutError, Stack

CASES = Path(__file__).parent / "cases"
SOURCE = Path(layout.__file__).parent


def _stack(cell, slots):
    schematic = cdl.load(CASES / "inverter.cdl", cell)
    return Stack(Canvas(cell), schematic, slots)


def test_wide_inverter_placement():
    stack = _stack("inverter", [D("VSS", "VDD"), G("MN", "MP"), D("Y", "Y")])
    # 0.11 um to the pSD edge less 0.07 um past the side, then half a contact and Cnt.c
    assert stack.x[0] == 110 + 80 + 70
    # half a contact, Cnt.f, half the gate
    assert stack.x[1] - stack.x[0] == 80 + 110 + 65
    assert stack.right() - stack.x[2] == 80 + 70 + 110


def test_narrow_gate_keeps_poly_space_to_the_contact_activ():
    stack = _stack("narrow", [D("VSS", "VDD"), G("MN", "MP"), D("Y", "Y")])
    # half a contact, Cnt.c, Gat.d, half the gate
    assert stack.x[1] - stack.x[0] == 80 + 70 + 70 + 65


def test_break_spacing():
    schematic = cdl.parse(".SUBCKT two A Y B Z VDD VSS\n"
                          "MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                          "MN2 Z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nMP2 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                          ".ENDS\n")["two"]
    stack = Stack(Canvas("two"), schematic, [D("VSS", "VDD"), G("MN1", "MP1"), D("Y", "Y"), BREAK,
                                             D("Z", "Z"), G("MN2", "MP2"), D("VSS", "VDD")])
    # Activ past each contact, then Act.b between the islands
    assert stack.x[4] - stack.x[2] == 2 * (80 + 70) + 210


@pytest.mark.parametrize("slots, message", [
    ([D("VSS", "VDD"), G("MN", "MP"), D("VSS", "VDD")], "joins Y and VSS"),
    ([G("MN", "MP"), D("Y", "Y")], "starts and ends with a diffusion column"),
    ([D("VSS", "VDD"), G("MP", "MN"), D("Y", "Y")], "is not an nmos device"),
    ([D("VSS", "VDD"), G(None, None), D("Y", "Y")], "has no device"),
    ([D("VSS", "VDD"), G("MN", "MP"), D("Y", "Y"), G("MN", None), D("VSS", None)], "placed twice"),
    ([D("VSS", "VDD"), G("MN", "MP"), D("Y", "Y"), D("Y", "Y")], "side by side"),
    ([D("VSS", "VDD"), G("MN", "MX"), D("Y", "Y")], "has no device MX"),
])
def test_stack_refuses_what_the_schematic_does_not_say(slots, message):
    with pytest.raises((LayoutError, cdl.CdlError), match=message):
        _stack("inverter", slots)


def test_stack_names_devices_it_has_no_place_for():
    stack = _stack("inverter", [D("VSS", None), G("MN", None), D("Y", None)])
    assert stack.missing() == ["MP"]


def test_device_errors_name_the_line_of_the_device():
    where = f"{CASES / 'inverter.cdl'}, line 4: inverter: MP is not an nmos device"
    with pytest.raises(LayoutError, match="^" + re.escape(where)):
        _stack("inverter", [D("VSS", "VDD"), G("MP", "MN"), D("Y", "Y")])


def test_device_narrower_than_activ_width_is_refused_before_drawing():
    canvas = Canvas("too_narrow")
    assert canvas.r("activ_width") == 150
    schematic = cdl.load(CASES / "inverter.cdl", "too_narrow")
    where = f"{CASES / 'inverter.cdl'}, line 12: too_narrow: MN is 145 nm wide, narrower than the least Activ width"
    with pytest.raises(LayoutError, match="^" + re.escape(where)):
        Stack(canvas, schematic, [D("VSS", "VDD"), G("MN", "MP"), D("Y", "Y")])
    assert canvas.cell.polygons == []


def test_device_at_activ_width_is_drawn():
    stack = _stack("narrow", [D("VSS", "VDD"), G("MN", "MP"), D("Y", "Y")])
    stack.draw()
    activ = stack.c.table.layer("Activ")
    heights = {round(p.bounding_box()[1][1] - p.bounding_box()[0][1], 3)
               for p in stack.c.cell.polygons if (p.layer, p.datatype) == activ}
    assert 0.15 in heights


def _wide(width):
    return cdl.parse(f".SUBCKT wide A Y VDD VSS\nMN Y A VSS VSS sg13_lv_nmos w={width}u l=0.13u\n"
                     "MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ENDS\n")["wide"]


def test_device_just_wider_than_its_row_is_drawn_as_two_fingers():
    canvas = Canvas("wide")
    _, _, middle, *_ = canvas.t.tracks()
    stack = Stack(canvas, _wide(0.97), [D("VSS", "VDD"), G("MN", "MP", name="inv"), D("Y", "Y")], fold=middle)
    widths = [stack.devices(index)["n"].w_nm for index in stack.fingers("inv") if stack.devices(index)["n"]]
    assert len(widths) == 2 and sum(widths) == 970
    assert all(width % canvas.grid == 0 and width <= canvas.t.nmos_top - canvas.t.nmos_bottom for width in widths)
    canvas.frame(stack.right())
    stack.draw()


def test_device_wider_than_its_row_is_refused_without_folding():
    with pytest.raises(LayoutError, match="MN is 970 nm wide; the row holds 960 nm"):
        Stack(Canvas("wide"), _wide(0.97), [D("VSS", "VDD"), G("MN", "MP"), D("Y", "Y")])


FIRST_GUESS = rules.ROOT / "cells" / "um_fa_gla_1.start.cdl"


def _adder_with(tmp_path, device, old, new):
    """The adder at the first guess of the sizing loop, which stays fixed, with one size changed."""
    text = FIRST_GUESS.read_text()
    line = next(line for line in text.splitlines() if line.startswith(device + " "))
    assert old in line
    path = tmp_path / "um_fa_gla_1.cdl"
    path.write_text(text.replace(line, line.replace(old, new)))
    return path, text.splitlines().index(line) + 1


@pytest.mark.parametrize("device, old, new, message", [
    ("MNA", "w=0.15u", "w=2.41u", "MNA is 2410 nm wide, outside the generator's range of 150 to 2400 nm"),
    ("MPF", "l=0.70u", "l=20.01u", "MPF is 20010 nm long, outside the generator's range of 130 to 20000 nm"),
    ("MNCO", "w=0.74u", "w=0.97u", "MNCO is 970 nm wide, outside the generator's range of 150 to 960 nm"),
    ("MPS", "l=0.13u", "l=0.51u", "MPS is 510 nm long, outside the generator's range of 130 to 500 nm"),
    ("MND2", "w=0.15u", "w=0.97u", "MND2 is 970 nm wide, outside the generator's range of 150 to 960 nm"),
    ("MND1", "w=0.15u", "w=2.40u", "MND1 is 2400 nm wide, outside the generator's range of 150 to 960 nm"),
    ("MND1", "l=0.75u", "l=0.755u", "MND1 is 755 nm long, not a multiple of 10 nm"),
    ("MNA", "w=0.15u", "w=1.003u", "MNA is 1003 nm wide, off the 5 nm grid"),
])
def test_adder_refuses_a_size_outside_its_range(tmp_path, device, old, new, message):
    path, line = _adder_with(tmp_path, device, old, new)
    where = f"{path}, line {line}: um_fa_gla_1: {message}"
    with pytest.raises(LayoutError, match="^" + re.escape(where) + "$"):
        generators.get("um_fa_gla_1")(cdl.load(path))


def test_adder_folds_a_device_wider_than_its_row(tmp_path):
    path, _ = _adder_with(tmp_path, "MNE", "w=0.96u", "w=0.97u")
    canvas = generators.get("um_fa_gla_1")(cdl.load(path))
    assert set(canvas.pins) == set(cells.get("um_fa_gla_1").ports)


def test_adder_at_its_first_sizes_keeps_its_first_wiring():
    schematic = cdl.load(FIRST_GUESS, "um_fa_gla_1")
    _, stack = fa_gla.place(schematic, None, None, set())
    assert fa_gla.crowded(stack, set()) == set()


def test_generator_names_the_line_of_a_device_it_has_no_place_for():
    path = CASES / "extra" / "um_maj3_gla_1.cdl"
    where = f"{path}, line 16: um_maj3_gla_1: the layout has no place for MNK"
    with pytest.raises(LayoutError, match="^" + re.escape(where) + "$"):
        generators.get("um_maj3_gla_1")(cdl.load(path))


def test_pin_off_the_grid_fails():
    canvas = Canvas("inverter")
    with pytest.raises(LayoutError, match="off the pin grid"):
        canvas.pin_pad("A", 485, 840)


def test_lone_pin_pad_meets_the_metal1_area():
    canvas = Canvas("inverter")
    width = canvas.pad_width_for_area()
    landing = 190 + 2 * 50
    assert width * landing >= 90000
    assert (width - 2 * canvas.grid) * landing < 90000


@pytest.mark.parametrize("name", cells.names())
def test_drawn_cells_fit_the_template(name):
    cell = cells.get(name)
    canvas = generators.get(name)(cdl.load(cell.schematic))
    assert canvas.width % canvas.t.site == 0
    assert set(canvas.pins) == set(cell.ports)
    for net, boxes in canvas.pins.items():
        for box in boxes:
            assert 0 <= box.x0 and box.x1 <= canvas.width, f"{net} pin leaves the cell"


def _literals(path):
    tree = ast.parse(path.read_text())
    docstrings = {id(node.body[0].value) for node in ast.walk(tree)
                  if isinstance(node, (ast.FunctionDef, ast.ClassDef, ast.Module)) and node.body
                  and isinstance(node.body[0], ast.Expr) and isinstance(node.body[0].value, ast.Constant)}
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and id(node) not in docstrings \
                and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            yield node.lineno, node.value


@pytest.mark.parametrize("path", sorted((SOURCE / "generators").glob("*.py")) + [SOURCE / "layout.py"],
                         ids=lambda p: p.name)
def test_generators_hold_no_bare_dimension(path):
    allowed = {0, 1, 2, 1000, 1e-6, 1e-9}
    found = [(line, value) for line, value in _literals(path) if value not in allowed]
    assert found == [], f"{path.name} draws with numbers that belong in the rule table: {found}"


def _two_islands():
    schematic = cdl.parse(".SUBCKT two A Y B Z VDD VSS\n"
                          "MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                          "MN2 Z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nMP2 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                          ".ENDS\n")["two"]
    return Stack(Canvas("two"), schematic, [D("VSS", "VDD"), G("MN1", "MP1"), D("Y", "Y"), BREAK,
                                            D("VSS", "VDD"), G("MN2", "MP2"), D("Z", "Z", name="z")])


def test_align_moves_only_the_last_island_onto_a_track():
    stack = _two_islands()
    before = list(stack.x)
    pitch = stack.c.t.pitch_x
    shift = stack.align(stack["z"], pitch)
    assert stack.x[stack["z"]] % pitch == 0
    assert 0 <= shift < pitch
    assert stack.x[:4] == before[:4]
    assert [x - b for x, b in zip(stack.x[4:], before[4:])] == [shift] * 3


def test_align_of_a_column_on_a_track_moves_nothing():
    stack = _two_islands()
    pitch = stack.c.t.pitch_x
    stack.align(stack["z"], pitch)
    before = list(stack.x)
    assert stack.align(stack["z"], pitch) == 0
    assert stack.x == before


def test_output_pin_stands_on_its_own_column():
    cell = cells.get("um_maj3_gla_1")
    canvas = generators.get(cell.name)(cdl.load(cell.schematic))
    (pad,) = canvas.pins["X"]
    assert pad.cx % canvas.t.pitch_x == 0
    metal1 = canvas.table.layer("Metal1")
    columns = [p.bounding_box() for p in canvas.cell.polygons if (p.layer, p.datatype) == metal1]
    centres = {round((x0 + x1) / 2 * 1000) for (x0, y0), (x1, y1) in columns if y1 - y0 > 1}
    assert pad.cx in centres, "the X pad is not centred on a column strip"


def _series():
    return cdl.parse(".SUBCKT series A B Y VDD VSS\n"
                     "MN1 Y A N1 VSS sg13_lv_nmos w=0.37u l=0.13u\nMN2 N1 B VSS VSS sg13_lv_nmos w=0.37u l=0.13u\n"
                     "MP1 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u\nMP2 Y B VDD VDD sg13_lv_pmos w=0.56u l=0.13u\n"
                     ".ENDS\n")["series"]


def test_bare_series_node_has_no_contact():
    canvas = Canvas("series")
    stack = Stack(canvas, _series(), [D("Y", "VDD"), G("MN1", "MP1"), D("N1", "Y", bare=("n",)),
                                      G("MN2", "MP2"), D("VSS", "VDD")])
    stack.draw()
    contacts = [p.bounding_box() for p in canvas.cell.polygons if (p.layer, p.datatype) == canvas.table.layer("Cont")]
    middle = stack.x[2] / 1000
    below = [box for box in contacts if box[0][0] < middle < box[1][0] and box[1][1] < canvas.t.nmos_top / 1000]
    above = [box for box in contacts if box[0][0] < middle < box[1][0] and box[0][1] > canvas.t.pmos_bottom / 1000]
    assert below == [] and above != []


def test_bare_row_needs_a_device_on_each_side():
    with pytest.raises(LayoutError, match="bare in its n row without a device on each side"):
        Stack(Canvas("series"), _series(), [D("Y", "VDD", bare=("n",)), G("MN1", "MP1"), D("N1", "Y"),
                                            G("MN2", "MP2"), D("VSS", "VDD")])


def test_jumper_lands_on_via1_with_the_table_enclosures():
    canvas = Canvas("jumper")
    canvas.jumper(1680, 1000, 4000)

    def boxes(layer):
        return sorted(tuple(round(v * 1000) for corner in p.bounding_box() for v in corner)
                      for p in canvas.cell.polygons if (p.layer, p.datatype) == canvas.table.layer(layer))

    assert boxes("Via1") == [(905, 1585, 1095, 1775), (3905, 1585, 4095, 1775)]
    # Metal1 landings: V1.c on the sides, V1.c1 above and below
    assert boxes("Metal1") == [(895, 1535, 1105, 1825), (3895, 1535, 4105, 1825)]
    # Metal2: M2.a wide between the vias, with every side of each landing 0.05 um past its via
    assert (1000, 1580, 4000, 1780) in boxes("Metal2")
    assert (855, 1535, 1145, 1825) in boxes("Metal2")


def test_adder_labels_q_on_metal1():
    cell = cells.get("um_fa_gla_1")
    canvas = generators.get(cell.name)(cdl.load(cell.schematic))
    text_layer = canvas.table.layer("Metal1_text")
    labels = [label for label in canvas.cell.labels if (label.layer, label.texttype) == text_layer]
    assert "Q" in {label.text for label in labels}


def _chain():
    return cdl.parse(".SUBCKT chain A B C Y VDD VSS\n"
                     "MN1 Y A N1 VSS sg13_lv_nmos w=0.42u l=0.13u\nMN2 N1 B N2 VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                     "MN3 N2 C VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                     "MP1 Y A P1 VDD sg13_lv_pmos w=0.63u l=0.13u\nMP2 P1 B P2 VDD sg13_lv_pmos w=0.63u l=0.13u\n"
                     "MP3 P2 C VDD VDD sg13_lv_pmos w=0.63u l=0.13u\n.ENDS\n")["chain"]


def _chain_stack(tight_first=False, tight_second=False, single_contact=True):
    canvas = Canvas("chain")
    stack = Stack(canvas, _chain(), [
        D("Y", "Y", name="y", full=True), G("MN1", "MP1", name="a"),
        D("N1", "P1", bare=("n", "p"), tight=tight_first), G("MN2", "MP2", name="b"),
        D("N2", "P2", bare=("n", "p"), tight=tight_second), G("MN3", "MP3", name="c"), D("VSS", "VDD", name="rail")],
        single_contact=single_contact)
    canvas.frame(stack.right())
    stack.draw()
    return canvas, stack


def test_tight_column_brings_its_gates_to_the_poly_space():
    _, loose = _chain_stack()
    _, tight = _chain_stack(tight_first=True)
    # Gat.b between the two gates, on the 5 nm grid
    assert tight.x[3] - tight.x[1] == 130 + 180
    assert loose.x[3] - loose.x[1] > tight.x[3] - tight.x[1]


def test_tight_column_must_be_bare_in_both_rows():
    with pytest.raises(LayoutError, match="must be bare in every row"):
        Stack(Canvas("chain"), _chain(), [D("Y", "Y"), G("MN1", "MP1"), D("N1", "P1", bare=("n",), tight=True),
                                          G("MN2", "MP2"), D("N2", "P2"), G("MN3", "MP3"), D("VSS", "VDD")])


def _contacts_in(canvas, x):
    return [p.bounding_box() for p in canvas.cell.polygons if (p.layer, p.datatype) == canvas.table.layer("Cont")
            and p.bounding_box()[0][0] < x / 1000 < p.bounding_box()[1][0]]


def test_single_contact_heads_take_their_endcaps_on_the_sides():
    canvas, stack = _chain_stack()
    rail = stack["rail"]
    head = stack.strip(rail, "n")
    # Cnt.a high, M1.c1 endcaps left and right
    assert (head.x1 - head.x0, head.y1 - head.y0) == (160 + 2 * 50, 160)
    below = [box for box in _contacts_in(canvas, stack.x[rail]) if box[1][1] < canvas.t.nmos_top / 1000]
    assert len(below) == 1


def test_full_column_keeps_every_contact_that_fits():
    canvas, stack = _chain_stack()
    full = _contacts_in(canvas, stack.x[stack["y"]])
    _, plain = _chain_stack(single_contact=False)
    assert len(full) == len(_contacts_in(plain.c, plain.x[plain["y"]])) > 2


@pytest.mark.parametrize("tight_first, tight_second, sign", [(True, False, 1), (False, True, -1)])
def test_contact_moves_away_from_a_tight_neighbour(tight_first, tight_second, sign):
    _, stack = _chain_stack(tight_first, tight_second)
    gate = stack["b"]
    dx = stack.contact_dx(gate, 1650, across=True)
    assert dx * sign > 0
    # the poly pad keeps Gat.b to the gate across the tight column
    other = stack.x[gate - 2 * sign]
    pad_edge = stack.x[gate] + dx - sign * 150
    assert sign * (pad_edge - other) - 65 >= 180


def test_contact_without_a_neighbour_stays_on_its_gate():
    _, stack = _chain_stack()
    assert stack.contact_dx(stack["b"], 1650, across=True) == 0


def test_contact_keeps_metal1_space_to_a_strip_on_either_side():
    _, stack = _chain_stack()
    gate = stack["a"]
    left = stack.x[gate - 1]
    dx = stack.contact_dx(gate, 1650, keep_off=[(left - 80, left + 80)])
    assert stack.x[gate] + dx - 80 >= left + 80 + 180
    right = stack.x[gate + 1]
    dx = stack.contact_dx(gate, 1650, keep_off=[(right - 80, right + 80)])
    assert stack.x[gate] + dx + 80 <= right - 80 - 180


def test_contact_with_no_room_names_its_device():
    _, stack = _chain_stack(tight_first=True, tight_second=True)
    with pytest.raises(LayoutError, match="no room for the gate contact of MN2 at y = 1650 nm"):
        stack.contact_dx(stack["b"], 1650, across=True)


def test_contact_keeps_off_the_activ_of_a_wide_neighbour():
    _, stack = _chain_stack()
    # the n row's Activ reaches 0.90 um, so Cnt.e at 1.00 um has no room
    with pytest.raises(LayoutError, match="no room for the gate contact of MN2 at y = 1000 nm"):
        stack.contact_dx(stack["b"], 1000, across=True)


def test_riser_lands_each_height_with_its_endcaps_across():
    canvas = Canvas("riser")
    canvas.riser(2000, [900, 2000, 2800])

    def boxes(layer):
        return sorted(tuple(round(v * 1000) for corner in p.bounding_box() for v in corner)
                      for p in canvas.cell.polygons if (p.layer, p.datatype) == canvas.table.layer(layer))

    assert boxes("Via1") == [(1905, y - 95, 2095, y + 95) for y in (900, 2000, 2800)]
    # V1.c1 endcaps left and right, V1.c above and below
    assert boxes("Metal1") == [(1855, y - 105, 2145, y + 105) for y in (900, 2000, 2800)]
    assert (1900, 900, 2100, 2800) in boxes("Metal2")


@pytest.mark.parametrize("name, sites", [("um_fa_mirror_1", 17), ("um_fa_hampel_1", 19)])
def test_static_adder_fits_its_sites(name, sites):
    cell = cells.get(name)
    canvas = generators.get(cell.name)(cdl.load(cell.schematic))
    assert canvas.width <= sites * canvas.t.site
