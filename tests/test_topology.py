from pathlib import Path

import pytest

from umpire_adders import cdl, topology
from umpire_adders.topology import parallel, series

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
HAMPEL = ROOT / "cells" / "um_fa_hampel_1.cdl"
MIRROR = ROOT / "cells" / "um_fa_mirror_1.cdl"

CARRY = parallel(series("A", "B"), series("CI", parallel("A", "B")))
SUM = parallel(series("A", "B", "CI"), series("CN", parallel("A", "B", "CI")))


def test_hampel_pull_ups_are_duals():
    gates = topology.check(cdl.load(HAMPEL))
    assert sorted(gates) == ["CN", "CO", "S", "SN"]
    assert all(gate.dual for gate in gates.values())
    assert not gates["CN"].copy and not gates["SN"].copy


def test_hampel_pull_downs():
    gates = topology.check(cdl.load(HAMPEL))
    assert gates["CN"].pull_down == CARRY
    assert gates["SN"].pull_down == SUM
    assert topology.text(gates["CN"].pull_down) == "A.B + CI.(A + B)"
    assert topology.text(gates["SN"].pull_up) == "(A + B + CI).(CN + A.B.CI)"
    assert gates["CO"].pull_down == gates["CO"].pull_up == "CN"


def test_canonical_form_ignores_order_and_nesting():
    assert series("B", series("CI", "A")) == series("A", "B", "CI")
    assert parallel(series("B", "A"), "CI") == parallel("CI", series("A", "B"))
    assert topology.dual(topology.dual(SUM)) == SUM


def test_mirrored_carry_pull_up_is_not_dual():
    gates = topology.check(cdl.load(CASES / "hampel_mirrored" / "um_fa_hampel_1.cdl"))
    assert gates["CN"].copy and not gates["CN"].dual
    assert gates["SN"].dual and gates["CO"].dual and gates["S"].dual


def test_mirror_adder_pull_ups_are_copies():
    gates = topology.check(cdl.load(MIRROR))
    for net in ("CN", "SN"):
        assert gates[net].copy and not gates[net].dual
    for net in ("CO", "S"):
        assert gates[net].copy and gates[net].dual


def test_bridge_is_not_series_parallel():
    bridge = cdl.load(CASES / "bridge" / "bridge.cdl")
    with pytest.raises(topology.TopologyError, match="bridge: .* of Y is not series-parallel"):
        topology.pull_down(bridge, "Y")


def test_open_and_empty_pull_downs_fail():
    cell = cdl.load(CASES / "open_pull_down" / "open_pull_down.cdl")
    with pytest.raises(topology.TopologyError, match="open_pull_down: .* of Y does not reach VSS"):
        topology.pull_down(cell, "Y")
    with pytest.raises(topology.TopologyError, match="open_pull_down: Z has no nmos"):
        topology.pull_down(cell, "Z")


def test_garbled_schematic_fails_in_cdl():
    with pytest.raises(cdl.CdlError, match="MNCB1 has no l="):
        topology.check(cdl.load(CASES / "hampel_garbled" / "um_fa_hampel_1.cdl"))
