from pathlib import Path

import gdstk
import pytest

from umpire_adders import cdl, cells, generators, lef, rules, template

NAME = "um_maj3_gla_1"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    cell = cells.get(NAME)
    schematic = cdl.load(cell.schematic)
    generators.get(NAME)(schematic).write(folder / f"{NAME}.gds")
    return folder / f"{NAME}.gds", schematic, cell


def test_every_port_in_schematic_order(drawn):
    path, schematic, cell = drawn
    lines = lef.abstract(path, schematic, cell)
    pins = [line.split()[1] for line in lines if line.startswith("  PIN ")]
    assert pins == schematic.ports
    assert "  SIZE 8.64 BY 3.78 ;" in lines
    assert any(line.startswith("  OBS") for line in lines), "the inner nets belong under OBS"


def test_input_gate_area_is_the_schematics(drawn):
    path, schematic, cell = drawn
    text = "\n".join(lef.abstract(path, schematic, cell))
    # one NMOS of 0.15 by 0.7 um and one PMOS of 0.26 by 0.3 um on each input
    assert "ANTENNAGATEAREA 0.1830 LAYER Metal1" in text


def _label_removed(source, target, net):
    library = gdstk.read_gds(str(source))
    cell = library.cells[0]
    for label in [l for l in cell.labels if l.text == net]:
        cell.remove(label)
    library.write_gds(str(target))


def test_unlabelled_port_fails(drawn, tmp_path):
    path, schematic, cell = drawn
    _label_removed(path, tmp_path / f"{NAME}.gds", "X")
    with pytest.raises(lef.LefError, match="no labelled Metal1 for port X"):
        lef.abstract(tmp_path / f"{NAME}.gds", schematic, cell)


def test_two_labels_on_one_piece_fail(drawn, tmp_path):
    path, schematic, cell = drawn
    library = gdstk.read_gds(str(path))
    top = library.cells[0]
    x_label = next(l for l in top.labels if l.text == "X")
    top.add(gdstk.Label("A", x_label.origin, layer=x_label.layer, texttype=x_label.texttype))
    library.write_gds(str(tmp_path / f"{NAME}.gds"))
    with pytest.raises(lef.LefError, match="carries both"):
        lef.abstract(tmp_path / f"{NAME}.gds", schematic, cell)


def test_missing_layout_fails(drawn, tmp_path):
    _, schematic, cell = drawn
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.abstract(tmp_path / "absent.gds", schematic, cell)


def _macro(rects):
    body = "\n".join(f"        RECT {r} ;" for r in rects)
    return ("MACRO m\n  SIZE 1.44 BY 3.78 ;\n  PIN A\n    PORT\n      LAYER Metal1 ;\n"
            f"{body}\n    END\n  END A\nEND m\n")


@pytest.fixture(scope="module")
def row():
    return template.load(), rules.RuleTable.load()


def test_pin_with_a_landing_passes(row):
    # 0.21 by 0.29 um about the crossing (0.48, 0.84)
    assert lef.access_problems(_macro(["0.375 0.695 0.585 0.985"]), "m", *row) == []
    assert lef.access_problems(_macro(["0.335 0.735 0.625 0.945"]), "m", *row) == []


def test_pin_just_short_of_a_landing_fails(row):
    for rect in ["0.38 0.695 0.585 0.985", "0.375 0.695 0.585 0.98", "0.34 0.735 0.625 0.945"]:
        assert lef.access_problems(_macro([rect]), "m", *row) == ["m/A: no track crossing with room for a Via1 landing"]


def test_pin_off_every_crossing_fails(row):
    assert lef.access_problems(_macro(["0.6 0.6 0.9 1.0"]), "m", *row) != []


def test_landing_made_of_two_rectangles_passes(row):
    assert lef.access_problems(_macro(["0.375 0.695 0.585 0.84", "0.375 0.84 0.585 0.985"]), "m", *row) == []


def test_garbled_or_empty_pins_fail(row):
    assert lef.access_problems(_macro([]), "m", *row) == ["m/A: no Metal1"]
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.access_problems(_macro(["0.375 0.695 0.585"]), "m", *row)
    with pytest.raises(lef.LefError, match="MACRO other"):
        lef.access_problems(_macro(["0.375 0.695 0.585 0.985"]), "other", *row)


def test_committed_views_are_the_generators():
    root = Path(__file__).resolve().parents[1]
    for name in cells.names():
        assert "umpire_adders.lef" in (root / "views" / "lef" / f"{name}.lef").read_text().splitlines()[0]
