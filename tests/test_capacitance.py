from pathlib import Path

import pytest

from umpire_adders import capacitance, cli
from umpire_adders.capacitance import CapacitanceError

CASES = Path(__file__).parent / "cases" / "capacitance"
GLA = "um_fa_gla_1"
TOLERANCE = 0.10

# the cells whose pin CI is set beside the GLA adder's
COMPARED_WITH_GLA = ["um_fa_mirror_1", "um_fa_hampel_1"]


@pytest.mark.parametrize("name, message", [
    ("missing_pin.lib", r"missing_pin.lib: um_fa_mirror_1 has 0 pin B groups, not one"),
    ("garbled.lib", r"garbled.lib, line \d+: expected ';'"),
])
def test_a_broken_liberty_is_refused_in_one_line(name, message):
    with pytest.raises(CapacitanceError, match=message) as error:
        capacitance.read_pins(CASES / name)
    assert "\n" not in str(error.value)


def test_ratio_divides_the_first_by_the_second():
    assert capacitance.ratio(3.0, 12.0) == pytest.approx(0.25)
    assert capacitance.ratio(12.0, 3.0) == pytest.approx(4.0)


def test_table_of_a_small_library(capsys):
    assert cli.main(["input-caps", "--lib", str(CASES / "small.lib")]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:-1]]
    assert len(rows) == 9
    assert ["um_fa_gla_1", "CI", "3.000", "3.200", "0.250", "0.200"] in rows
    assert ["um_fa_mirror_1", "B", "7.000", "6.800", "0.700", "0.567"] in rows
    assert ["um_fa_hampel_1", "A", "8.000", "10.500", "1.000", "1.000"] in rows


def test_the_command_reports_a_broken_liberty(capsys):
    assert cli.main(["input-caps", "--lib", str(CASES / "missing_pin.lib")]) == 1
    assert "has 0 pin B groups" in capsys.readouterr().err


def test_slow_ramp_needs_the_netlist(tmp_path):
    with pytest.raises(CapacitanceError, match="no extracted netlist"):
        capacitance.slow_ramp(GLA, netlist=tmp_path / "missing.spice", folder=tmp_path)


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    found = {}

    def measure(cell):
        if cell not in found:
            found[cell] = capacitance.slow_ramp(cell, folder=tmp_path_factory.mktemp(cell))
        return found[cell]

    return measure


def committed(*names):
    values = capacitance.read_pins(capacitance.typical_liberty(), names, ["CI"])
    return {name: values[name, "CI"] for name in names}


@pytest.mark.parametrize("cell", [GLA, *COMPARED_WITH_GLA])
def test_slow_ramp_agrees_with_liberty_on_ci(cell, slow):
    ramp, table = slow(cell), committed(cell)[cell]
    assert ramp.rise == pytest.approx(table["rise"], rel=TOLERANCE)
    assert ramp.fall == pytest.approx(table["fall"], rel=TOLERANCE)


@pytest.mark.parametrize("other", COMPARED_WITH_GLA)
def test_ci_ratio_to_the_gla_adder_agrees(other, slow):
    table = committed(GLA, other)
    for edge in capacitance.EDGES:
        ramp = capacitance.ratio(getattr(slow(GLA), edge), getattr(slow(other), edge))
        assert ramp == pytest.approx(capacitance.ratio(table[GLA][edge], table[other][edge]), rel=TOLERANCE)
