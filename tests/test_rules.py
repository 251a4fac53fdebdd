import copy
from pathlib import Path

import pytest

from umpire_adders import rules

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def deck():
    return rules.deck_values(), rules.deck_rules()


@pytest.fixture
def table():
    return copy.deepcopy(rules.read_table())


def test_table_agrees_with_the_kit_deck(table, deck):
    problems = rules.check_table(table, *deck)
    assert problems == [], "\n".join(problems)


def test_value_just_below_a_minimum_fails(table, deck):
    table["rule"]["metal1_space"]["value"] = 0.175
    assert any("below the deck's minimum" in p for p in rules.check_table(table, *deck))


def test_exact_rule_just_above_fails(table, deck):
    table["rule"]["cont_size"]["value"] = 0.165
    assert any("above the deck's maximum" in p for p in rules.check_table(table, *deck))


def test_exact_rule_just_below_fails(table, deck):
    table["rule"]["cont_size"]["value"] = 0.155
    assert any("below the deck's minimum" in p for p in rules.check_table(table, *deck))


def test_maximum_rule_either_side(deck):
    values, found = deck
    over = {"rule": {"tie": {"rule": "LU.a", "key": "LU_a", "value": 20.005}, "grid": {"rule": "offgrid", "key": "grid", "value": 0.005}}}
    assert any("above the deck's maximum" in p for p in rules.check_table(over, values, found))
    under = copy.deepcopy(over)
    under["rule"]["tie"]["value"] = 19.995
    assert any("gives no reason" in p for p in rules.check_table(under, values, found))
    under["rule"]["tie"]["reason"] = "taps closer than the rule asks"
    assert rules.check_table(under, values, found) == []


def test_larger_value_needs_a_reason(table, deck):
    table["rule"]["metal1_space"]["value"] = 0.185
    assert any("gives no reason" in p for p in rules.check_table(table, *deck))
    table["rule"]["metal1_space"]["reason"] = "wider space for yield"
    assert rules.check_table(table, *deck) == []


def test_unknown_rule_name_fails(table, deck):
    table["rule"]["metal1_space"]["rule"] = "M1.zz"
    assert any("the deck has no rule M1.zz" in p for p in rules.check_table(table, *deck))


def test_unknown_key_fails(table, deck):
    table["rule"]["metal1_space"]["key"] = "M1_zz"
    assert any("no key M1_zz" in p for p in rules.check_table(table, *deck))


@pytest.mark.parametrize("field", ["rule", "key", "value"])
def test_missing_field_fails(table, deck, field):
    del table["rule"]["metal1_space"][field]
    assert any(f"has no {field}" in p for p in rules.check_table(table, *deck))


def test_garbled_value_fails(table, deck):
    table["rule"]["metal1_space"]["value"] = "0.18"
    assert any("is not a number" in p for p in rules.check_table(table, *deck))


def test_missing_grid_fails(table, deck):
    del table["rule"]["grid"]
    assert "the table has no rule.grid" in rules.check_table(table, *deck)


def test_template_entry_without_source_fails(table, deck):
    del table["template"]["cell_height"]["source"]
    assert "template.cell_height has no source" in rules.check_table(table, *deck)


def test_problems_name_the_line_of_the_value_or_the_entry(tmp_path, deck):
    lines = rules.TABLE.read_text().splitlines()
    header = lines.index("[rule.metal1_space]") + 1
    value = header + 3
    assert lines[value - 1] == "value = 0.18"
    lines[value - 1] = "value = 0.175"
    lines[header] = 'rule = "M1.zz"'
    path = tmp_path / "table.toml"
    path.write_text("\n".join(lines) + "\n")
    problems = rules.check_table(rules.read_table(path), *deck, path)
    assert problems == [f"{path}, line {header}: rule.metal1_space: the deck has no rule M1.zz"]
    lines[header] = 'rule = "M1.b"'
    path.write_text("\n".join(lines) + "\n")
    problems = rules.check_table(rules.read_table(path), *deck, path)
    assert problems == [f"{path}, line {value}: rule.metal1_space: 0.175 is below the deck's minimum of 0.18 for M1.b"]


def test_deck_kinds_are_read_from_descriptions():
    found = rules.deck_rules(CASES / "deck")
    assert found["M1.b"] == ("min", None)
    assert found["Cnt.a"] == ("exact", None)
    assert found["LU.a"] == ("max", 20.0)
    assert found["Odd.a"] == (None, None)
    assert found["offgrid"] == ("exact", None)


def test_metal_rules_written_in_a_loop_are_named_for_each_metal():
    found = rules.deck_rules(CASES / "deck")
    assert found["M2.a"] == ("min", None)
    assert found["M3.a"] == ("min", None)
    assert "M4.a" not in found
    assert not any("#{" in name for name in found)


def test_metal_rule_outside_a_loop_is_not_named(tmp_path):
    (tmp_path / "loose.drc").write_text(
        'mn_a_l.output("M#{met_no}.a", "Min. Metal#{met_no} width: #{mn_a_value} um.")\n')
    assert not any(name.startswith("M") for name in rules.deck_rules(tmp_path))


def _against_case_deck(entry):
    values = rules.deck_values(CASES / "deck" / "values.json")
    found = rules.deck_rules(CASES / "deck")
    data = {"rule": {"grid": {"rule": "offgrid", "key": "grid", "value": 0.005}, "entry": entry}}
    return rules.check_table(data, values, found)


def test_rule_of_unknown_kind_fails():
    problems = _against_case_deck({"rule": "Odd.a", "key": "Odd_a", "value": 0.2})
    assert any("minimum or a maximum" in p for p in problems)


def test_deck_quoting_another_value_than_its_json_fails():
    problems = _against_case_deck({"rule": "Quo.a", "key": "Quo_a", "value": 0.3})
    assert any("quotes 0.25" in p for p in problems)


def test_missing_deck_values_fail(tmp_path):
    with pytest.raises(rules.RuleError, match="no deck values"):
        rules.deck_values(tmp_path / "absent.json")


def test_garbled_deck_values_fail(tmp_path):
    path = tmp_path / "values.json"
    path.write_text("{ not json")
    with pytest.raises(rules.RuleError):
        rules.deck_values(path)
    path.write_text('{"rules": {}}')
    with pytest.raises(rules.RuleError, match="no drc_rules"):
        rules.deck_values(path)


def test_folder_without_decks_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no rule decks"):
        rules.deck_rules(tmp_path)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no rule table"):
        rules.RuleTable.load(tmp_path / "absent.toml")
    path = tmp_path / "table.toml"
    path.write_text("[rule.grid\nvalue = ")
    with pytest.raises(rules.RuleError):
        rules.RuleTable.load(path)


def test_lengths_come_in_nanometres():
    table = rules.RuleTable.load()
    assert table.nm("cont_size") == 160
    assert table.nm("metal1_cont_enclosure") == 0
    assert table.area_nm2("metal1_area") == 90000
    with pytest.raises(rules.RuleError, match="no rule.absent"):
        table.nm("absent")


def test_off_grid_value_fails(table):
    table["rule"]["metal1_space"]["value"] = 0.182
    with pytest.raises(rules.RuleError, match="off the 5 nm grid"):
        rules.RuleTable(table).nm("metal1_space")


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(rules.RuleError, match="PDK_ROOT is not set"):
        rules.kit_root()
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(rules.RuleError, match="no ihp-sg13g2 kit"):
        rules.kit_root()
