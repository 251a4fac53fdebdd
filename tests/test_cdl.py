import dataclasses
import re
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


def test_errors_name_the_file_and_physical_line():
    text = (".SUBCKT c A Y VDD VSS\n"
            "* a comment\n"
            "MP Y A VDD VDD sg13_lv_pmos w=1u\n"
            "+ l=0.13u\n"
            "MN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u m=2\n"
            ".ENDS\n")
    with pytest.raises(cdl.CdlError, match=r"^cells/c\.cdl, line 5: MN has m=2"):
        cdl.parse(text, "cells/c.cdl")
    with pytest.raises(cdl.CdlError, match=r"^x\.cdl, line 2: a continuation line comes first"):
        cdl.parse("* lead\n+ w=1u\n", "x.cdl")
    with pytest.raises(cdl.CdlError, match=r"^x\.cdl, line 2: c has no \.ENDS"):
        cdl.parse("* lead\n.SUBCKT c A\n", "x.cdl")
    path = CASES / "garbled" / "um_maj3_gla_1.cdl"
    with pytest.raises(cdl.CdlError, match="^" + re.escape(f"{path}, line 6: cannot read the size '0.15uu'")):
        cdl.load(path)


def test_devices_keep_the_line_they_start_on():
    device = cdl.load(CASES / "inverter.cdl", "inverter").device("MP")
    assert device.where == f"{CASES / 'inverter.cdl'}, line 4"
    assert dataclasses.replace(device, where="elsewhere") == device


def _inverter_input(schematic, net):
    """The input of the one inverter that drives net, and fail if anything else drives it."""
    drivers = [d for d in schematic.devices.values() if net in (d.drain, d.source)]
    kinds = sorted(d.kind for d in drivers)
    assert kinds == ["nmos", "pmos"], f"{net} is driven by {[d.name for d in drivers]}"
    assert {d.gate for d in drivers} == {drivers[0].gate}
    for d in drivers:
        assert {d.drain, d.source} == {net, "VSS" if d.kind == "nmos" else "VDD"}
    return drivers[0].gate


def test_majority_is_restored_twice_after_inv_e():
    schematic = cdl.load(cells.get("um_maj3_gla_1").schematic)
    assert len(schematic.devices) == 14
    restore = _inverter_input(schematic, "X")
    decoded = _inverter_input(schematic, restore)
    assert _inverter_input(schematic, decoded) == "Q"
    on_q = [d for d in schematic.devices.values() if "Q" in (d.drain, d.source)]
    assert sorted(d.gate for d in on_q) == ["A", "A", "B", "B", "C", "C", "Q", "Q"]


def test_adder_restores_co_from_en_and_forms_the_sum_from_f_d_and_en():
    schematic = cdl.load(cells.get("um_fa_gla_1").schematic)
    assert len(schematic.devices) == 27
    assert _inverter_input(schematic, "CO") == "EN"
    assert _inverter_input(schematic, "EN") == "E"
    for decoded in ("E", "F"):
        assert _inverter_input(schematic, decoded) == "Q"

    # INV_d pulls D down through two equal NMOS in series, MND1 from VSS to DN and MND2 from DN to D
    drivers = sorted(d.name for d in schematic.devices.values() if "D" in (d.drain, d.source))
    assert drivers == ["MND2", "MPD"]
    assert sorted(d.name for d in schematic.devices.values() if "DN" in (d.drain, d.source)) == ["MND1", "MND2"]
    first, second, pull_up = (schematic.device(name) for name in ("MND1", "MND2", "MPD"))
    assert (first.kind, second.kind, pull_up.kind) == ("nmos", "nmos", "pmos")
    assert {first.drain, first.source} == {"VSS", "DN"} and {second.drain, second.source} == {"DN", "D"}
    assert {pull_up.drain, pull_up.source} == {"D", "VDD"}
    assert {first.gate, second.gate, pull_up.gate} == {"Q"}
    assert (first.w_nm, first.l_nm) == (second.w_nm, second.l_nm)
    assert _inverter_input(schematic, "S") == "SN"
    on_q = [d for d in schematic.devices.values() if "Q" in (d.drain, d.source)]
    assert sorted(d.gate for d in on_q) == ["A", "A", "B", "B", "CI", "CI", "Q", "Q"]

    # the sum gate: F alone, or D and EN in series, pull SN down; the pull-up is the dual
    sum_gate = [d for d in schematic.devices.values() if d.name.startswith(("MNS", "MPS")) and d.name not in ("MNS", "MPS")]
    assert sorted(d.gate for d in sum_gate if d.kind == "nmos") == ["D", "EN", "F"]
    assert sorted(d.gate for d in sum_gate if d.kind == "pmos") == ["D", "EN", "F"]
    nmos = {d.gate: {d.drain, d.source} for d in sum_gate if d.kind == "nmos"}
    assert nmos["F"] == {"SN", "VSS"}
    series = nmos["D"] ^ nmos["EN"]
    assert series == {"SN", "VSS"} and len(nmos["D"] & nmos["EN"]) == 1
    pmos = {d.gate: {d.drain, d.source} for d in sum_gate if d.kind == "pmos"}
    assert pmos["D"] == pmos["EN"] and "VDD" in pmos["D"]
    assert pmos["F"] == (pmos["D"] - {"VDD"}) | {"SN"}
