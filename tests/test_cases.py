import pytest

from umpire_adders import cases, cdl, cli, rules, template

CASE = """[[case]]
name = "um_fa_mirror_1_wide"
cell = "um_fa_mirror_1"
reason = "a test"
[case.widths]
MNCCI = 0.9
"""


def _write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_configuration_lists_every_case():
    assert sorted(cases.listed()) == sorted(case.name for case in cases.load())


def test_case_schematic_renames_the_cell_and_sets_its_widths(tmp_path):
    (case,) = cases.load(_write(tmp_path, CASE))
    schematic = cdl.parse(cases.schematic_text(case))["um_fa_mirror_1_wide"]
    committed = cdl.load(rules.ROOT / "cells" / "um_fa_mirror_1.cdl")
    assert schematic.device("MNCCI").w_nm == 900
    others = {name for name in committed.devices if name != "MNCCI"}
    assert all(schematic.device(name) == committed.device(name) for name in others)


def test_case_sets_lengths_beside_widths(tmp_path):
    text = CASE + "[case.lengths]\nMNCCI = 0.2\nMPCO = 0.5\n"
    (case,) = cases.load(_write(tmp_path, text))
    schematic = cdl.parse(cases.schematic_text(case))["um_fa_mirror_1_wide"]
    committed = cdl.load(rules.ROOT / "cells" / "um_fa_mirror_1.cdl")
    assert (schematic.device("MNCCI").w_nm, schematic.device("MNCCI").l_nm) == (900, 200)
    assert schematic.device("MPCO").l_nm == 500
    assert schematic.device("MPCO").w_nm == committed.device("MPCO").w_nm


def test_case_of_lengths_alone_is_read(tmp_path):
    (case,) = cases.load(_write(tmp_path, CASE.replace("[case.widths]", "[case.lengths]")))
    assert case.widths == {} and case.lengths == {"MNCCI": 0.9}


@pytest.mark.parametrize("text, message", [
    (CASE.replace('reason = "a test"\n', ""), "no reason"),
    (CASE.replace("[case.widths]\nMNCCI = 0.9\n", ""), "no widths or lengths"),
    (CASE + '[case.lengths]\nMNCCI = "long"\n', "the length of MNCCI is not a number"),
    (CASE.replace("um_fa_mirror_1_wide", "wide_adder"), "does not begin with its cell's name"),
    (CASE.replace("MNCCI = 0.9", 'MNCCI = "wide"'), "the width of MNCCI is not a number"),
    (CASE + CASE, "um_fa_mirror_1_wide named twice"),
    (CASE.replace("[case.widths]", "[case.widths"), "sizes.toml"),
    ("", "holds no case"),
])
def test_bad_case_file_fails(tmp_path, text, message):
    with pytest.raises(cases.CaseError, match=message):
        cases.load(_write(tmp_path, text))


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="no size cases"):
        cases.load(tmp_path / "none.toml")


@pytest.mark.parametrize("table", ["widths", "lengths"])
def test_case_of_a_device_the_cell_lacks_fails(tmp_path, table):
    (case,) = cases.load(_write(tmp_path, CASE.replace("MNCCI", "MNCX").replace("widths", table)))
    with pytest.raises(cdl.CdlError, match="has no device MNCX"):
        cases.schematic_text(case)


def test_case_list_that_disagrees_with_the_configuration_fails(tmp_path, capsys):
    config = tmp_path / "cases.toml"
    config.write_text('[library]\ncells = ["um_fa_mirror_1_other"]\n')
    out = tmp_path / "out"
    args = ["draw-cases", "--sizes", str(_write(tmp_path, CASE)), "--config", str(config), "--out", str(out)]
    assert cli.main(args) == 1
    assert "lists ['um_fa_mirror_1_other']" in capsys.readouterr().err
    assert not out.exists()


def test_case_is_drawn_under_its_own_name(tmp_path):
    (case,) = cases.load(_write(tmp_path, CASE))
    table = rules.RuleTable.load()
    cases.draw(case, tmp_path, table, template.build(table))
    assert (tmp_path / "gds" / "um_fa_mirror_1_wide.gds").is_file()
    assert "MACRO um_fa_mirror_1_wide\n" in (tmp_path / "lef" / "um_fa_mirror_1_wide.lef").read_text()
