from pathlib import Path

import pytest

from umpire_adders import characterise, cells, liberty, verilog
from umpire_adders.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views" / "lib"
CORNERS = characterise.corners()


def _entry(when, sense, delay, slew):
    grid = len(characterise.SLEWS)
    table = lambda value: [[value] * grid for _ in range(grid)]
    return {"pin": "A", "output": "X", "side": {"B": int(when == "B")}, "when": when, "sense": sense,
            "cell_rise": table(delay), "rise_transition": table(slew), "cell_fall": table(delay),
            "fall_transition": table(slew), "rise_power": table(0.001), "fall_power": table(0.002)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_arc_takes_delay_and_slew_of_the_slowest_side_state(order):
    entries = [_entry("!B", "positive_unate", 0.30, 0.05), _entry("B", "negative_unate", 0.40, 0.02)]
    delays, slews = liberty.worst([entries[i] for i in order], "rise")
    assert delays[3][4] == 0.40 and slews[3][4] == 0.02


def test_senses_that_differ_make_a_non_unate_default():
    assert liberty.combined_sense([_entry("!B", "positive_unate", 1, 1), _entry("B", "negative_unate", 1, 1)]) \
        == "non_unate"
    assert liberty.combined_sense([_entry("!B", "negative_unate", 1, 1)]) == "negative_unate"


def test_function_in_liberty_operators():
    assert liberty.function("(A & B) | ~C ^ D") == "(A * B) + !C ^ D"


def _result(corner, leakage=(10.0, 30.0, 20.0, 40.0)):
    xor = cells.Cell("um_xor2_case", ("A", "B"), {"X": "A ^ B"}, "um_xor2_case", "")
    timing = [_entry("!B", "positive_unate", 0.30, 0.05), _entry("B", "negative_unate", 0.40, 0.02)]
    states = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
    result = {"cell": xor.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "slews": list(characterise.SLEWS), "loads": list(characterise.LOADS), "timing": timing,
              "capacitance": {"A": {"rise": [0.002, 0.003], "fall": [0.0025, 0.001]},
                              "B": {"rise": [0.002, 0.002], "fall": [0.002, 0.002]}},
              "leakage": [{"state": s, "power": p} for s, p in zip(states, leakage)]}
    return xor, result


def test_rendered_library_reads_back(tmp_path):
    corner = CORNERS["tt"]
    xor, result = _result(corner)
    (tmp_path / f"{xor.name}.lef").write_text("MACRO um_xor2_case\n  SIZE 2.4 BY 3.78 ;\nEND um_xor2_case\n")
    library = liberty.parse(liberty.render(corner, [xor], [result], tmp_path))
    (cell,) = library.find("cell", xor.name)
    assert float(cell.attributes["area"]) == pytest.approx(2.4 * 3.78)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(25.0)
    assert [group.attributes["when"] for group in cell.find("leakage_power")] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    (output,) = cell.find("pin", "X")
    senses = [(t.attributes.get("when"), t.attributes["timing_sense"]) for t in output.find("timing")]
    assert senses == [("!B", "positive_unate"), ("B", "negative_unate"), (None, "non_unate")]
    default = output.find("timing")[2]
    assert liberty.table_values(default.find("cell_rise")[0])[0][0] == 0.4
    (pin,) = cell.find("pin", "A")
    assert pin.attributes["capacitance"] == "0.003"
    assert pin.attributes["fall_capacitance_range"] == ["0.001", "0.0025"]


def test_result_of_another_corner_is_refused(tmp_path):
    xor, result = _result(CORNERS["ss"])
    with pytest.raises(LibertyError, match="belongs to ss, not to tt"):
        liberty.render(CORNERS["tt"], [xor], [result], tmp_path)


def test_cell_without_lef_is_refused(tmp_path):
    xor, result = _result(CORNERS["tt"])
    with pytest.raises(LibertyError, match="no LEF view"):
        liberty.render(CORNERS["tt"], [xor], [result], tmp_path)


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (y) {\n    area : 1;\n", "ends inside a group"),
    ("library (x) {\n  area 1;\n}\n", r"line 2: expected '\('"),
    ('library (x) {\n  cell (y) { area : 1; }\n}\nlibrary (z) { }\n', "holds 2 libraries"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(LibertyError, match=message):
        liberty.parse(text, "case.lib")


def test_table_with_a_word_fails():
    library = liberty.parse('library (x) {\n  t (u) { values ("1, 2", "3, four"); }\n}\n')
    with pytest.raises(LibertyError, match="not a number"):
        liberty.table_values(library.find("t")[0])


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_committed_library_has_every_cell_with_its_own_footprint(corner):
    library = liberty.read(liberty.library_path(VIEWS, CORNERS[corner]))
    names = [group.args[0] for group in library.find("cell")]
    assert names == cells.names()
    footprints = [group.attributes["cell_footprint"] for group in library.find("cell")]
    assert len(set(footprints)) == len(footprints)
    for group in library.find("cell"):
        assert float(group.attributes["area"]) == pytest.approx(liberty.cell_area(group.args[0]))
        assert len(group.find("leakage_power")) == 2 ** len(cells.get(group.args[0]).inputs)


@pytest.mark.parametrize("name, footprint", [("um_fa_gla_1", "um_fa_gla"), ("um_fa_mirror_1", "um_fa_mirror"),
                                             ("um_fa_hampel_1", "um_fa_hampel")])
@pytest.mark.parametrize("corner", CORNERS)
def test_adder_footprint_names_its_topology_and_no_drive(corner, name, footprint):
    library = liberty.read(liberty.library_path(VIEWS, CORNERS[corner]))
    (group,) = [group for group in library.find("cell") if group.args[0] == name]
    assert group.attributes["cell_footprint"].strip('"') == footprint
    others = [cell.footprint for cell in map(cells.get, cells.names()) if cell.name != name]
    assert footprint not in others


@pytest.mark.parametrize("name", cells.names())
def test_specify_delays_are_the_typical_tables_at_their_grid_point(name):
    cell = cells.get(name)
    library = liberty.read(liberty.library_path(VIEWS, CORNERS["tt"]))
    lines = verilog.specify(cell, library)
    paths = [line for line in lines if "=>" in line]
    (group,) = library.find("cell", name)
    timings = [t for output in cell.outputs for t in group.find("pin", output)[0].find("timing")]
    assert len(paths) == len(timings)
    i, j = verilog.SPECIFY_POINT
    for line, timing in zip(paths, timings):
        rise = liberty.table_values(timing.find("cell_rise")[0])
        fall = liberty.table_values(timing.find("cell_fall")[0])
        assert line.endswith(f"= ({rise[i][j]:.3f}, {fall[i][j]:.3f});")
        assert min(map(min, rise)) <= round(rise[i][j], 3) <= max(map(max, rise))
        assert min(map(min, fall)) <= round(fall[i][j], 3) <= max(map(max, fall))
