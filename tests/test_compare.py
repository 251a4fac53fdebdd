from pathlib import Path

import pytest

from umpire_adders import cli, compare
from umpire_adders.compare import CompareError, Entry

CASE = Path(__file__).parent / "cases" / "compare" / "reference.lib"
CELLS = ["case_inv_1"]
RISE_ROW = '"0.1000, 0.3000"'
FIRST_RISE_ROW = '"0.0200, 0.0400"'
FALL_ROW = '"0.0900, 0.2500"'
POWER_ROW = '"0.0015, 0.0020"'


def _compare(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "library.lib"
    path.write_text(text.replace(old, new))
    return compare.compare_files(path, CASE, CELLS)


def test_the_reference_against_itself_has_every_entry_and_no_difference():
    found = compare.compare_files(CASE, CASE, CELLS)
    # four delay and slew tables and two energy tables of four entries, three capacitances and two ranges
    assert len(found) == 4 * 4 + 2 * 4 + 3 + 4
    assert {entry.kind for entry in found} == set(compare.KINDS)
    assert not compare.outside(found)


@pytest.mark.parametrize("value, out", [("0.3031", True), ("0.3029", False)])
def test_delay_one_percent_either_side(tmp_path, value, out):
    found = _compare(tmp_path, RISE_ROW, f'"0.1000, {value}"')
    assert [entry.where for entry in compare.outside(found)] == (["case_inv_1/Y timing A when 1 cell_rise[1][1]"]
                                                                 if out else [])


@pytest.mark.parametrize("value, out", [("0.02051", True), ("0.01949", True), ("0.02049", False)])
def test_short_delay_half_a_picosecond_either_side(tmp_path, value, out):
    # 1% of 20 ps is 0.2 ps, so the 0.5 ps floor holds
    found = _compare(tmp_path, FIRST_RISE_ROW, f'"{value}, 0.0400"')
    assert bool(compare.outside(found)) is out


@pytest.mark.parametrize("value, out", [("0.002041", True), ("0.002039", False)])
def test_energy_two_percent_either_side(tmp_path, value, out):
    found = _compare(tmp_path, POWER_ROW, f'"0.0015, {value}"')
    assert bool(compare.outside(found)) is out


@pytest.mark.parametrize("value, out", [("0.002551", True), ("0.002549", False)])
def test_capacitance_two_percent_either_side(tmp_path, value, out):
    found = _compare(tmp_path, "      capacitance : 0.0025;", f"      capacitance : {value};")
    assert bool(compare.outside(found)) is out


@pytest.mark.parametrize("rise, fall, where", [
    ("0.3020", "0.2510", "cell_rise[1][1]"),
    ("0.3010", "0.2520", "cell_fall[1][1]"),
])
def test_largest_delay_difference_in_either_table(tmp_path, rise, fall, where):
    text = CASE.read_text().replace(RISE_ROW, f'"0.1000, {rise}"').replace(FALL_ROW, f'"0.0900, {fall}"')
    path = tmp_path / "library.lib"
    path.write_text(text)
    picked = compare.largest(compare.compare_files(path, CASE, CELLS))["delay"]
    assert picked.where.endswith(where)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_takes_the_larger_share_in_either_order(order):
    small = Entry("energy", "small", 1.01, 1.0)
    large = Entry("energy", "large", 0.97, 1.0)
    assert compare.largest([small, large][::order])["energy"] is large


@pytest.mark.parametrize("order", [1, -1])
def test_groups_take_the_largest_absolute_difference_of_each_pin_in_either_order(order):
    # the larger share (on a small reference) and the larger difference are different entries
    near_zero = Entry("energy", "cell_a/X internal_power A rise_power[0][0]", 0.0002, 0.0001)
    larger = Entry("energy", "cell_a/X internal_power B rise_power[0][0]", 1.05, 1.0)
    other = Entry("energy", "cell_b/Y internal_power A rise_power[0][0]", 2.1, 2.0)
    (first, second) = compare.groups([near_zero, larger, other][::order])
    assert (first.pin, first.count, first.largest, first.smallest_reference) == ("cell_a/X", 2, larger, 0.0001)
    assert (second.pin, second.count, second.largest) == ("cell_b/Y", 1, other)


def test_missing_table_fails(tmp_path):
    text = CASE.read_text()
    start = text.index("        fall_power")
    end = text.index("        }", start) + len("        }\n")
    path = tmp_path / "library.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CompareError, match="0 fall_power tables against 1"):
        compare.compare_files(path, CASE, CELLS)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CompareError, match="0 cell case_other_1 groups"):
        compare.compare_files(CASE, CASE, CELLS + ["case_other_1"])


@pytest.mark.parametrize("old, new", [
    (RISE_ROW, '"0.1000, fast"'),
    (RISE_ROW, '"0.1000"'),
    ("  }\n}\n", "  }\n"),
    ("      capacitance : 0.0025;", "      capacitance : small;"),
])
def test_garbled_library_fails(tmp_path, old, new):
    with pytest.raises(CompareError):
        _compare(tmp_path, old, new)


def test_missing_capacitance_fails(tmp_path):
    with pytest.raises(CompareError, match="has no capacitance"):
        _compare(tmp_path, "      capacitance : 0.0025;\n", "")


def test_missing_reference_fails_on_the_command_line(tmp_path, capsys):
    assert cli.main(["compare-reference", "--lib", str(tmp_path), "--reference", str(tmp_path / "absent")]) == 1
    assert "no Liberty file" in capsys.readouterr().err
