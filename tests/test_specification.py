from pathlib import Path

import pytest

from umpire_adders import specification

CASES = Path(__file__).parent / "cases" / "specification"


def test_included_rows_come_first_and_a_split_corner_is_joined():
    found = specification.load(CASES / "config.toml")
    assert [row["name"] for row in found["spec"]] == ["gla_margin", "gla_margin_mismatch_slow"]
    assert found["corner"] == [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25,
                                "lib": ["views/lib/umpire_adders_tt_1p20V_25C.lib"]}]


def test_a_file_without_include_stands_alone():
    found = specification.load(CASES / "limits.toml")
    assert [row["name"] for row in found["spec"]] == ["gla_margin"]


def test_project_configuration_holds_the_locked_rows_and_its_own():
    names = [row["name"] for row in specification.load()["spec"]]
    assert "gla_margin_temperature" in names and "gla_margin_3sigma_mismatch_slow" in names
    assert {corner["name"] for corner in specification.load()["corner"]} == {"tt", "ss"}


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "cannot read .*missing.toml"),
    ("garbled.toml", "cannot read .*garbled.toml"),
    ("missing_include.toml", "cannot read .*nowhere.toml"),
    ("bad_include.toml", "include must name a file or a list of files"),
    ("nested.toml", "config.toml includes a further file"),
    ("twice.toml", "the row gla_margin is given twice"),
    ("clash.toml", "corner tt gives vdd twice"),
])
def test_a_configuration_that_cannot_be_read_fails(case, message):
    with pytest.raises(specification.SpecificationError, match=message):
        specification.load(CASES / case)
