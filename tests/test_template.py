import copy

import pytest

from umpire_adders import rules, template


@pytest.fixture(scope="module")
def reading():
    return template.kit_reading(str(rules.TABLE))


def test_table_agrees_with_the_kit(reading):
    table = rules.RuleTable.load()
    assert template.disagreements(table, reading) == []


def test_value_just_off_the_kit_fails(reading):
    data = copy.deepcopy(rules.read_table())
    data["template"]["cell_height"]["value"] = 3.785
    problems = template.disagreements(rules.RuleTable(data), reading)
    assert problems == ["template.cell_height: 3.785 in the table, 3.78 in the kit"]
    with pytest.raises(template.TemplateError, match="disagrees with the kit"):
        template.build(rules.RuleTable(data))


def test_missing_and_unconfirmed_values_fail(reading):
    data = copy.deepcopy(rules.read_table())
    del data["template"]["nwell_top"]
    data["template"]["made_up"] = {"value": 1.0, "source": "nowhere"}
    problems = template.disagreements(rules.RuleTable(data), reading)
    assert "template.nwell_top: missing from the table" in problems
    assert "template.made_up: no reading of the kit confirms it" in problems


def test_device_rows_follow_from_the_rules():
    row = template.load()
    # pSD over the tap ends at 0.18 um and keeps 0.30 um from an NFET gate (pSD.j)
    assert row.nmos_bottom == 180 + 300
    # NWell at 1.75 um keeps 0.31 um from N+ Activ (NW.d)
    assert row.nmos_top == 1750 - 310
    # pSD from 1.76 um encloses a PFET gate by 0.30 um (pSD.i), NWell encloses P+ Activ by 0.31 um
    assert row.pmos_bottom == max(1760 + 300, 1750 + 310)
    assert row.pmos_top == 3600 - 300
    assert row.tracks() == [840, 1260, 1680, 2100, 2520, 2940]


def test_garbled_kit_views_fail():
    with pytest.raises(template.TemplateError, match="no SITE"):
        template.lef_site("SITE Other\n SIZE 1 BY 2 ;\nEND Other")
    with pytest.raises(template.TemplateError, match="no PITCH"):
        template.lef_layer_pitch("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1", "Metal1")
    with pytest.raises(template.TemplateError, match="no MACRO"):
        template.lef_pin_rects("MACRO a\nEND a", "b", "VDD")


def test_layers_agree_with_the_deck_and_the_kit():
    assert template.layer_disagreements(rules.RuleTable.load()) == []


def test_wrong_or_unconfirmed_layer_fails():
    data = copy.deepcopy(rules.read_table())
    data["layer"]["Metal1"]["gds"] = [8, 1]
    data["layer"]["Cont"]["deck"] = "cont_nothing"
    data["layer"]["prBoundary"]["gds"] = [189, 1]
    del data["layer"]["NWell"]["deck"]
    problems = template.layer_disagreements(rules.RuleTable(data))
    assert "layer.Metal1: (8, 1) in the table, (8, 0) in the deck" in problems
    assert "layer.Cont: the deck defines no layer cont_nothing" in problems
    assert "layer.prBoundary: sg13g2_inv_1 has no shape on (189, 1)" in problems
    assert "layer.NWell: neither a deck layer nor a kit cell confirms it" in problems


def test_missing_layer_definitions_fail(tmp_path):
    with pytest.raises(template.TemplateError, match="the kit has no"):
        template.layer_disagreements(rules.RuleTable.load(), tmp_path / "absent.drc")
