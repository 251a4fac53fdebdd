import bisect
import dataclasses
import math
import re
from pathlib import Path

import pytest

from umpire_adders import cdl, cells, spice

NAME = "um_fa_gla_1"
PROCESS = "tt"
VDD = 1.2
TEMP = 25
STEP = 0.001
GANGED = "Q"
RAILS = {"VSS": "0", "VDD": "supply"}
LEVEL_STATES = ("000", "100", "110", "111")
NETLIST = "schematic.spice"
TABLES = "tables.txt"

# One input high puts on and off devices of both polarities into the sums, and at these sizes it is
# the state with the largest supply current, so it is the state the cell's current limit bounds.
CURRENT_STATE = "100"

# In that state the decoders read D high and E and F low, and every restoring stage blocks at these
# devices, each named with the net on its gate. EN and SN are restored, so they are taken at their rails.
DECODED = {"D": 1, "E": 0, "F": 0}
BLOCKING = {"MNEN": "E", "MPCO": "EN", "MPSD": "D", "MPSE": "EN", "MNS": "SN"}
RESTORED = {"EN": VDD, "SN": 0.0}

# Both sides use the same models, so only the interpolation between table points and the gate
# currents of the decoders on Q, which no table holds, separate them, about a microvolt in all.
# Halving any conducting device on Q, even the INV_x device that carries under 1% at q0 or q3,
# moves its level by more than this, and the levels lie over 100 mV apart.
LEVEL_TOLERANCE = 0.2e-3

# A Q error of 0.2 mV moves the supply current by 0.05%, and the restoring stages that the sum
# neglects draw under 1e-5 of it. Halving its smallest conducting term, the through current of INV_f
# at 1.2%, moves the sum by several times this.
CURRENT_TOLERANCE = 1e-3


class HandError(Exception):
    pass


@pytest.fixture(scope="module")
def cell():
    return cells.get(NAME)


@pytest.fixture(scope="module")
def schematic(cell):
    return cdl.load(cell.schematic)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise spice.SpiceError(f"cannot read {what} from {text!r}") from None
    if not math.isfinite(value):
        raise spice.SpiceError(f"{what} is {text}")
    return value


def schematic_netlist(text):
    """The CDL with each M device written as an instance of the kit's subcircuit for its model."""
    return re.subn(r"^(?=M)", "X", text, flags=re.M | re.I)


def schematic_deck(ports, inputs, states):
    nodes = {port: "0" if port == "VSS" else port.lower() for port in ports}
    lines = [f"* {NAME} schematic, Q and the supply current in each input state",
             *spice.model_lines(PROCESS, VDD, TEMP),
             f".include {NETLIST}",
             f"x1 {' '.join(nodes[port] for port in ports)} {NAME}",
             f"vdd vdd 0 {VDD}"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in inputs]
    lines.append(".control")
    for state in states:
        lines += [f"alter v{pin.lower()} dc={VDD * int(bit):g}" for pin, bit in zip(inputs, state)]
        lines += ["op", f"echo state {state} q $&v(x1.{GANGED.lower()}) idd $&i(vdd)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_states(output, states):
    """Each state's level of Q and current drawn from VDD, from the echo lines of the run."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["state"]:
            continue
        if len(words) != 6 or words[2] != "q" or words[4] != "idd":
            raise spice.SpiceError(f"cannot read the line {line.strip()!r}")
        state = words[1]
        if state in found:
            raise spice.SpiceError(f"state {state} is printed twice")
        found[state] = {"q": number(words[3], f"q of state {state}"),
                        "idd": -number(words[5], f"i(vdd) of state {state}")}
    missing = [state for state in states if state not in found]
    if missing:
        raise spice.SpiceError(f"no line for state {', '.join(missing)}")
    return found


def lone_deck(entries):
    """Each entry's device alone, its drain behind its own ammeter on one swept node.

    An entry is a device, or a series stack of devices from the drain to a rail, and its gate voltage,
    or None for a gate tied to the drain.
    """
    lines = ["* lone devices with the drain swept", *spice.model_lines(PROCESS, VDD, TEMP),
             "vdrain drain 0 0", f"vsupply supply 0 {VDD}"]
    for index, (devices, gate) in enumerate(entries):
        devices = devices if isinstance(devices, tuple) else (devices,)
        last = devices[-1]
        if last.source not in RAILS or any(device.bulk not in RAILS for device in devices):
            raise HandError(f"{last.name} has its source or bulk off the rails")
        gate_node = f"d{index}" if gate is None else f"g{index}"
        lines.append(f"vm{index} drain d{index} 0")
        if gate is not None:
            lines.append(f"vg{index} g{index} 0 {gate:.9g}")
        nodes = [f"d{index}"] + [f"s{index}_{k}" for k in range(1, len(devices))] + [RAILS[last.source]]
        for k, device in enumerate(devices):
            lines.append(f"x{index}_{k} {nodes[k]} {gate_node} {nodes[k + 1]} {RAILS[device.bulk]} "
                         f"{device.model} w={device.w_nm}n l={device.l_nm}n")
    lines += [".control",
              f"dc vdrain 0 {VDD} {STEP}",
              f"wrdata {TABLES} {' '.join(f'i(vm{index})' for index in range(len(entries)))}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_tables(path, keys):
    """Each key's current out of its device's drain against the drain voltage, from a wrdata file."""
    columns = spice.read_columns(path, len(keys))
    axis = [volts for volts, _ in columns[0]]
    rising = all(later > earlier for earlier, later in zip(axis, axis[1:]))
    if len(axis) < 2 or not rising or abs(axis[0]) > 1e-9 or abs(axis[-1] - VDD) > 1e-6:
        raise spice.SpiceError(f"{path}: the drain is not swept from 0 to {VDD} V")
    tables = {}
    for key, column in zip(keys, columns):
        if [volts for volts, _ in column] != axis:
            raise spice.SpiceError(f"{path}: the sweep of {key} is not the sweep of {keys[0]}")
        tables[key] = (axis, [-amps for _, amps in column])
    return tables


def lone_tables(folder, schematic, keys):
    """The drain current table of each (device name, gate voltage) key; a name of several devices
    joined by spaces is a series stack from the drain to a rail."""
    entries = [(tuple(schematic.device(part) for part in name.split()), gate) for name, gate in keys]
    spice.run(lone_deck(entries), folder)
    return read_tables(Path(folder) / TABLES, keys)


def current(table, volts):
    """A table's current at volts, interpolated between its neighbouring points."""
    axis, amps = table
    if not axis[0] <= volts <= axis[-1]:
        raise HandError(f"{volts} V lies outside the table, {axis[0]} to {axis[-1]} V")
    index = min(max(bisect.bisect_right(axis, volts), 1), len(axis) - 1)
    start, end = axis[index - 1], axis[index]
    return amps[index - 1] + (amps[index] - amps[index - 1]) * (volts - start) / (end - start)


def solve(balance, low, high, width=1e-9):
    """The node voltage between low and high at which balance, the current into the node, is zero."""
    at_low, at_high = balance(low), balance(high)
    if not (math.isfinite(at_low) and math.isfinite(at_high)):
        raise HandError(f"the balance is {at_low} A at {low} V and {at_high} A at {high} V")
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if (at_low > 0) == (at_high > 0):
        raise HandError(f"the balance keeps its sign from {low} to {high} V")
    while high - low > width:
        middle = (low + high) / 2
        if (balance(middle) > 0) == (at_low > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def on_ganged(schematic):
    devices = [device for device in schematic.devices.values() if GANGED in (device.drain, device.source)]
    for device in devices:
        if device.drain != GANGED or device.source not in RAILS:
            raise HandError(f"{device.name} does not hang between {GANGED} and a rail")
    return devices


@dataclasses.dataclass(frozen=True)
class Stack:
    """Devices in series from a decoder output to a rail, named by their names joined by spaces."""

    devices: tuple

    @property
    def name(self):
        return " ".join(device.name for device in self.devices)


def decoders(schematic):
    """Each decoder output with its pull-down and pull-up, the devices driven from Q, each a stack of one
    or more devices in series to its rail."""
    driven = [device for device in schematic.devices.values() if device.gate == GANGED and device.drain != GANGED]
    inner = {device.source for device in driven if device.source not in RAILS}
    found = {}
    for net in dict.fromkeys(device.drain for device in driven if device.drain not in inner):
        found[net] = {}
        for kind in ("nmos", "pmos"):
            chain, node = [], net
            while node not in RAILS:
                step = [device for device in driven if device.kind == kind and device.drain == node]
                if len(step) != 1:
                    raise HandError(f"decoder {net} has no single {kind} from {node} toward a rail")
                chain.append(step[0])
                node = step[0].source
            found[net][kind] = Stack(tuple(chain))
    return found


def ganged_keys(schematic, inputs, state):
    """The (device, gate voltage) key of each device on Q in one input state."""
    gates = {pin: VDD * int(bit) for pin, bit in zip(inputs, state)}
    return [(device.name, None if device.gate == GANGED else gates[device.gate])
            for device in on_ganged(schematic)]


def conducts(device, gate):
    return gate is None or (gate > VDD / 2) == (device.kind == "nmos")


def level(tables, keys, scale=None):
    """Q from Kirchhoff's current law over the device tables, each optionally scaled."""
    scale = scale or {}
    return solve(lambda volts: sum(current(tables[key], volts) * scale.get(key, 1.0) for key in keys), 0.0, VDD)


@pytest.fixture(scope="module")
def simulated(cell, schematic, tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    netlist, count = schematic_netlist(cell.schematic.read_text())
    assert count == len(schematic.devices)
    (folder / NETLIST).write_text(netlist)
    states = tuple(dict.fromkeys(LEVEL_STATES + (CURRENT_STATE,)))
    run = spice.run(schematic_deck(schematic.ports, cell.inputs, states), folder)
    return read_states(run.log, states)


@pytest.fixture(scope="module")
def ganged_tables(cell, schematic, tmp_path_factory):
    keys = list(dict.fromkeys(key for state in LEVEL_STATES for key in ganged_keys(schematic, cell.inputs, state)))
    return lone_tables(tmp_path_factory.mktemp("ganged"), schematic, keys)


@pytest.fixture(scope="module")
def hand_levels(cell, schematic, ganged_tables):
    return {state: level(ganged_tables, ganged_keys(schematic, cell.inputs, state)) for state in LEVEL_STATES}


@pytest.fixture(scope="module")
def hand_supply(cell, schematic, ganged_tables, hand_levels, tmp_path_factory):
    """The supply current of CURRENT_STATE by term, the decoder outputs, and the restoring stages' bound."""
    q = hand_levels[CURRENT_STATE]
    terms = {}

    # pull-ups on Q
    for key in ganged_keys(schematic, cell.inputs, CURRENT_STATE):
        if schematic.device(key[0]).kind == "pmos":
            terms[key[0]] = current(ganged_tables[key], q)

    # decoders at their own settled outputs
    pairs = decoders(schematic)
    keys = [(pair[kind].name, q) for pair in pairs.values() for kind in ("nmos", "pmos")]
    tables = lone_tables(tmp_path_factory.mktemp("decoders"), schematic, keys)
    outputs = {}
    for net, pair in pairs.items():
        down, up = (tables[(pair[kind].name, q)] for kind in ("nmos", "pmos"))
        outputs[net] = solve(lambda volts: current(down, volts) + current(up, volts), 0.0, VDD)
        terms[pair["pmos"].name] = current(up, outputs[net])

    # restoring stages, each blocking device with the full supply across it
    gates = dict(outputs, **RESTORED)
    keys = [(name, gates[net]) for name, net in BLOCKING.items()]
    tables = lone_tables(tmp_path_factory.mktemp("blocking"), schematic, keys)
    leakage = 0.0
    for name, gate in keys:
        across = 0.0 if schematic.device(name).kind == "pmos" else VDD
        leakage += abs(current(tables[(name, gate)], across))
    return terms, outputs, leakage


def test_levels_match_the_hand_calculation(simulated, hand_levels):
    for state in LEVEL_STATES:
        assert hand_levels[state] == pytest.approx(simulated[state]["q"], abs=LEVEL_TOLERANCE), state
    assert all(hand_levels[high] > hand_levels[low] for high, low in zip(LEVEL_STATES, LEVEL_STATES[1:]))


def test_supply_current_matches_the_hand_calculation(simulated, hand_supply):
    terms, outputs, leakage = hand_supply
    assert {net: int(volts > VDD / 2) for net, volts in outputs.items()} == DECODED

    # restoring stages neglected
    assert leakage < CURRENT_TOLERANCE * sum(terms.values()) / 10
    assert sum(terms.values()) == pytest.approx(simulated[CURRENT_STATE]["idd"], rel=CURRENT_TOLERANCE)


def test_tolerances_catch_a_swap_and_a_halved_device(cell, schematic, simulated, ganged_tables, hand_levels,
                                                    hand_supply):
    for high, low in zip(LEVEL_STATES, LEVEL_STATES[1:]):
        assert abs(hand_levels[high] - simulated[low]["q"]) > LEVEL_TOLERANCE
        assert abs(hand_levels[low] - simulated[high]["q"]) > LEVEL_TOLERANCE

    # every conducting device on Q halved
    for state in LEVEL_STATES:
        keys = ganged_keys(schematic, cell.inputs, state)
        for key in keys:
            if conducts(schematic.device(key[0]), key[1]):
                moved = level(ganged_tables, keys, {key: 0.5}) - hand_levels[state]
                assert abs(moved) > LEVEL_TOLERANCE, (state, key)

    # every conducting term of the supply current halved
    terms, _, _ = hand_supply
    total = sum(terms.values())
    off = {name for name, gate in ganged_keys(schematic, cell.inputs, CURRENT_STATE)
           if not conducts(schematic.device(name), gate)}
    for name, amps in terms.items():
        if name not in off:
            assert amps / 2 > CURRENT_TOLERANCE * total, name


def test_netlist_instances_the_kit_subcircuits():
    text = ("* c\n.SUBCKT c A Y VDD VSS\nMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
            "mp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u\n.ENDS\n")
    netlist, count = schematic_netlist(text)
    assert count == 2
    assert netlist.splitlines()[2:4] == ["XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u",
                                         "Xmp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u"]


def test_bisection_without_a_sign_change_fails():
    with pytest.raises(HandError, match="keeps its sign"):
        solve(lambda volts: 1e-6 + volts * 1e-6, 0.0, VDD)
    with pytest.raises(HandError, match="nan"):
        solve(lambda volts: math.nan, 0.0, VDD)
    assert solve(lambda volts: 0.3 - volts, 0.0, VDD) == pytest.approx(0.3, abs=1e-8)


def test_failed_run_gives_no_table(schematic, tmp_path):
    device = schematic.device("MNA")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        lone_tables(tmp_path, cdl.Subckt("c", [], {"MNA": dataclasses.replace(device, model="sg13_lv_nmos_none")}),
                    [("MNA", 0.0)])
    assert not (tmp_path / TABLES).exists()


def test_lone_device_needs_its_source_on_a_rail(schematic):
    with pytest.raises(HandError, match="MNSD has its source or bulk off the rails"):
        lone_deck([(schematic.device("MNSD"), VDD)])


def test_interpolation_outside_the_table_fails():
    table = ([0.0, 0.5, 1.0], [1e-6, 0.0, -1e-6])
    assert current(table, 0.25) == pytest.approx(0.5e-6)
    assert current(table, 1.0) == pytest.approx(-1e-6)
    with pytest.raises(HandError, match="outside the table"):
        current(table, 1.01)


@pytest.mark.parametrize("text, message", [
    (None, "was not written"),
    ("", "is empty"),
    (" 0 1e-6 0 2e-6\n 0.6 1e-6\n", "2 fields, not 4"),
    (" 0 1e-6 0 2e-6\n 0.6 1e-6 0.6 -nan\n", "not finite"),
    (" 0 1e-6 0 2e-6\n 0.6 1e-6 0.6 1.2E-O6\n", "cannot read"),
    (" 0 1e-6 0 2e-6\n 0.6 1e-6 0.6 1e-6\n", "not swept from 0 to 1.2 V"),
    (" 0 1e-6 0 2e-6\n 1.2 1e-6 1.1 1e-6\n", "is not the sweep of"),
])
def test_bad_table_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / TABLES).write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        read_tables(tmp_path / TABLES, [("MNA", 0.0), ("MPA", 0.0)])


@pytest.mark.parametrize("output, message", [
    ("state 000 q 0.8 idd -4.8e-05\n", "no line for state 100"),
    ("state 000 q 0.8 idd -4.8e-05\nstate 100 q 0.6\n", "cannot read the line"),
    ("state 000 q 0.8 idd -4.8e-05\nstate 100 q -nan idd -4.9e-05\n", "q of state 100 is -nan"),
    ("state 000 q 0.8 idd -4.8e-05\nstate 100 q 0.6 idd 4.9E-O5\n", r"cannot read i\(vdd\) of state 100"),
    ("state 000 q 0.8 idd -4.8e-05\nstate 000 q 0.8 idd -4.8e-05\n", "printed twice"),
])
def test_bad_state_line_fails(output, message):
    with pytest.raises(spice.SpiceError, match=message):
        read_states(output, ("000", "100"))


def test_reads_each_state():
    found = read_states("Circuit: x\nstate 000 q 0.8 idd -4.8e-05\nstate 100 q 0.6 idd -4.9E-05\n", ("000", "100"))
    assert found == {"000": {"q": 0.8, "idd": 4.8e-05}, "100": {"q": 0.6, "idd": 4.9e-05}}
