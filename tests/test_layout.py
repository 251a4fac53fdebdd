import ast
from pathlib import Path

import pytest

from umpire_adders import cdl, cells, generators, layout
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
