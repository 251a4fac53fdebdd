from pathlib import Path

import pytest

from umpire_adders import cdl, cells

CASES = Path(__file__).parent / "cases"


def test_reads_every_library_schematic():
    for name in cells.names():
        cell = cells.get(name)
        schematic = cdl.load(cell.schematic)
        assert schematic.ports == list(cell.ports)


def test_units_and_continuation_lines():
    schematic = cdl.load(CASES / "inverter.cdl", "inverter")
    assert schematic.device("MN").w_nm == 740
    assert schematic.device("MP").l_nm == 130
    assert schematic.device("MP").kind == "pmos"


def _one(line):
    return f".SUBCKT c A Y VDD VSS\n{line}\n.ENDS\n"


@pytest.mark.parametrize("line, message", [
    ("MN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u m=2", "m=2"),
    ("MN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2", "ng=2"),
    ("MN Y A VSS VSS sg13_lv_nmos l=0.13u", "no w="),
    ("MN Y A VSS VSS nfet w=1u l=0.13u", "uses nfet"),
    ("MN Y A VSS VSS sg13_lv_nmos w=1x l=0.13u", "cannot read the size"),
    ("MN Y A VSS VSS sg13_lv_nmos w=0.1234u l=0.13u", "whole number of nanometres"),
    ("MN Y A VSS sg13_lv_nmos", "needs drain"),
    ("X1 Y A VDD VSS inv", "no subcircuit instance"),
    ("MN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=1p", "unknown parameters as"),
    ("R1 A Y 1k", "cannot read"),
])
def test_garbled_devices_fail(line, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.parse(_one(line))


def test_structure_errors_fail(tmp_path):
    with pytest.raises(cdl.CdlError, match="has no .ENDS"):
        cdl.parse(".SUBCKT c A\nMN A A VSS VSS sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(cdl.CdlError, match="outside any"):
        cdl.parse("MN A A VSS VSS sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(cdl.CdlError, match="appears twice"):
        cdl.parse(_one("MN Y A VSS VSS sg13_lv_nmos w=1u l=1u\nMN Y A VSS VSS sg13_lv_nmos w=1u l=1u"))
    with pytest.raises(cdl.CdlError, match="no schematic"):
        cdl.load(tmp_path / "absent.cdl")
    with pytest.raises(cdl.CdlError, match="no .SUBCKT other"):
        cdl.load(CASES / "inverter.cdl", "other")
