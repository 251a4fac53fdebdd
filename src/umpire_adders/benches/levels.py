import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells, lef, rules, spice

BAND = 0.1
SWEEP_STEP = 0.001
INSTANCE = "x1"
FORCE = "levels_force"
RELEASED = "1e15"
FORCED = "1e-3"
DECK = "levels.sp"
SWEEP = "levels_sweep.txt"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Decoder:
    name: str
    node: str
    boundary: int


@dataclass(frozen=True)
class Ganged:
    node: str
    decoders: tuple


GANGED = {
    "um_fa_gla_1": Ganged("q", (Decoder("D", "d", 0), Decoder("E", "e", 1), Decoder("F", "f", 2))),
    "um_maj3_gla_1": Ganged("q", (Decoder("E", "e", 1),)),
}


def ganged(name):
    if name not in GANGED:
        raise BenchError(f"no levels table for {name}")
    return GANGED[name]


def label(cell, values):
    return "".join(str(values[name]) for name in cell.inputs)


def high_count(state):
    return state.count("1")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"cannot read {what} from {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


def subckt_span(lines, name):
    try:
        return spice.subckt_span(lines, name)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def subckt_ports(text, name):
    return list(spice.subckt_ports(text, name))


def forced_netlist(text, name, node):
    """The netlist with a source on node inside subckt name, behind a resistor that the deck switches.

    The rest levels and the forced sweep then come from one parse of the netlist, and so from one
    draw of mismatch; a second netlist would draw its own.
    """
    lines = spice.logical_lines(text)
    start, end = subckt_span(lines, name)
    nets = {token.lower() for line in lines[start + 1:end]
            if line.strip() and not line.lstrip().startswith("*")
            for token in line.split()[1:]}
    if node.lower() not in nets:
        raise BenchError(f"subckt {name} has no net {node}")
    added = [f"R{FORCE} {node} {FORCE} {RELEASED}", f"V{FORCE} {FORCE} VSS 0"]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def deck(cell, table, ports, header, netlist, vdd):
    nodes = {name: name.lower() for name in cell.inputs + tuple(cell.outputs)}
    nodes.update(VDD="vdd", VSS="0")
    if sorted(ports) != sorted(cell.ports):
        raise BenchError(f"subckt ports {' '.join(ports)} are not the cell's {' '.join(cell.ports)}")

    level = f"v({INSTANCE}.{table.node})"
    lines = [
        f"* rest levels of {cell.name}",
        f".include {header}",
        f".include {netlist}",
        f"{INSTANCE} {' '.join(nodes[port] for port in ports)} {cell.name}",
        f"vdd vdd 0 {vdd}",
    ]
    lines += [f"v{name.lower()} {name.lower()} 0 0" for name in cell.inputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]

    # rest state of each input pattern
    for values, _ in cell.truth_table():
        lines += [f"alter v{name.lower()} dc={vdd * values[name]}" for name in cell.inputs]
        measured = [f"{table.node} $&{level}"]
        measured += [f"{name.lower()} $&v({name.lower()})" for name in cell.outputs]
        measured.append("idd $&i(vdd)")
        lines += ["op", f"echo state {label(cell, values)} {' '.join(measured)}"]

    # decoders with the ganged node forced
    lines += [f"alter v{name.lower()} dc=0" for name in cell.inputs]
    decoders = " ".join(f"v({INSTANCE}.{decoder.node})" for decoder in table.decoders)
    lines += [
        f"alter @r.{INSTANCE}.r{FORCE}[resistance]={FORCED}",
        f"dc v.{INSTANCE}.v{FORCE} 0 {vdd} {SWEEP_STEP}",
        f"wrdata {SWEEP} {level} {decoders}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name=DECK):
    """Run a deck in folder, and return what ngspice printed, which goes to its .log."""
    try:
        return spice.run_file(folder, deck_name, Path(deck_name).with_suffix(".log").name).log
    except spice.SpiceError as error:
        raise BenchError(f"ngspice failed: {error}") from None


def check_errors(output):
    found = spice.errors(output)
    if found:
        raise BenchError(f"ngspice says: {found[0]}")


def parse_states(output, cell, table):
    """Each state's ganged level, outputs and supply current from the ngspice output."""
    keys = [table.node] + [name.lower() for name in cell.outputs] + ["idd"]
    found = {}
    for line in output.splitlines():
        tokens = line.split()
        if len(tokens) < 2 or tokens[0] != "state":
            continue
        state = tokens[1]
        if state in found:
            raise BenchError(f"state {state} is printed twice")
        pairs = tokens[2:]
        if len(pairs) % 2:
            raise BenchError(f"cannot read the line {line.strip()!r}")
        read = dict(zip(pairs[::2], pairs[1::2]))
        missing = [key for key in keys if key not in read]
        if missing:
            raise BenchError(f"no {' '.join(missing)} for state {state}")
        found[state] = {key: number(read[key], f"{key} of state {state}") for key in keys}

    states = [label(cell, values) for values, _ in cell.truth_table()]
    missing = [state for state in states if state not in found]
    if missing:
        raise BenchError(f"no line for state {', '.join(missing)} in the ngspice output")
    return {state: found[state] for state in states}


def parse_sweep(text, table):
    """The ganged level and each decoder output over the sweep, from a wrdata file."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise BenchError("the sweep file is empty")
    header = [name.lower() for name in rows[0]]
    wanted = [table.node] + [decoder.node for decoder in table.decoders]
    columns = {}
    for node in wanted:
        name = f"v({INSTANCE}.{node})"
        if name not in header:
            raise BenchError(f"the sweep file has no column {name}")
        columns[node] = header.index(name)

    if len(rows) < 3:
        raise BenchError("the sweep has fewer than two points")
    data = {node: [] for node in wanted}
    for row in rows[1:]:
        if len(row) != len(header):
            raise BenchError(f"cannot read the sweep line {' '.join(row)!r}")
        for node, column in columns.items():
            data[node].append(number(row[column], f"v({node}) in the sweep"))
    return data


def crossings(axis, values, level):
    """Each axis value where values pass level, interpolated between neighbouring points."""
    found = []
    for i in range(len(values) - 1):
        start, end = values[i] - level, values[i + 1] - level
        if (start < 0) != (end < 0):
            found.append(axis[i] + (axis[i + 1] - axis[i]) * start / (start - end))
    return found


def thresholds(sweep, table, vdd):
    found = {}
    for decoder in table.decoders:
        passes = crossings(sweep[table.node], sweep[decoder.node], vdd / 2)
        if len(passes) != 1:
            how = "never crosses" if not passes else f"crosses {len(passes)} times"
            raise BenchError(f"decoder {decoder.name}: {decoder.node} {how} VDD/2 over the sweep of "
                             f"{table.node} from 0 to {vdd} V")
        found[decoder.name] = passes[0]
    return found


def levels(rest):
    """The level of each count of high inputs, from the state nearest the middle among its states."""
    inputs = len(next(iter(rest)))
    found = {}
    for count in range(inputs + 1):
        states = [rest[state] for state in rest if high_count(state) == count]
        found[count] = min(states) if 2 * count < inputs else max(states)
    return found


def margins(rest, found, table):
    """Each decoder's distance to the level above its threshold and to the level below it.

    Every state of a level counts, so each side is the state nearest the threshold.
    """
    result = {}
    for decoder in table.decoders:
        above = [q for state, q in rest.items() if high_count(state) == decoder.boundary]
        below = [q for state, q in rest.items() if high_count(state) == decoder.boundary + 1]
        threshold = found[decoder.name]
        result[decoder.name] = (min(above) - threshold, threshold - max(below))
    return result


def output_errors(settled, cell, vdd):
    """The number of settled outputs that miss the truth table or lie outside the band of their rail."""
    count = 0
    for values, expected in cell.truth_table():
        state = label(cell, values)
        for name, bit in expected.items():
            level = settled[state][name]
            count += not (level > (1 - BAND) * vdd if bit else level < BAND * vdd)
    return count


def cell_width(path, name):
    try:
        width, _ = lef.macro_size(Path(path).read_text(), name)
    except OSError:
        raise BenchError(f"cannot read {path}") from None
    except lef.LefError as error:
        raise BenchError(f"{path}: {error}") from None
    if width <= 0:
        raise BenchError(f"{name} is {width} um wide")
    return width


def figures(cell, table, states, sweep, vdd, width):
    """The printed figures in order, each with its value and format."""
    rest = {state: values[table.node] for state, values in states.items()}
    settled = {state: {name: values[name.lower()] for name in cell.outputs}
               for state, values in states.items()}
    supply = {state: -values["idd"] * 1e6 for state, values in states.items()}
    found = thresholds(sweep, table, vdd)
    margin = margins(rest, found, table)

    result = [(f"q{count}_v", level, ".4f") for count, level in levels(rest).items()]
    result += [(f"q_{state}_v", level, ".4f") for state, level in rest.items()]
    for decoder in table.decoders:
        name = decoder.name.lower()
        upper, lower = margin[decoder.name]
        result.append((f"threshold_{name}_v", found[decoder.name], ".4f"))
        result.append((f"margin_{name}_q{decoder.boundary}_mv", upper * 1e3, ".1f"))
        result.append((f"margin_{name}_q{decoder.boundary + 1}_mv", lower * 1e3, ".1f"))
    result.append(("margin_min_mv", min(min(sides) for sides in margin.values()) * 1e3, ".1f"))
    for name in cell.outputs:
        result += [(f"{name.lower()}_{state}_v", outputs[name], ".4f")
                   for state, outputs in settled.items()]
    result += [(f"idd_{state}_ua", current, ".3f") for state, current in supply.items()]
    result.append(("idd_max_ua", max(supply.values()), ".3f"))
    result.append(("idd_per_width_max", max(supply.values()) / width, ".3f"))
    result.append(("output_errors", output_errors(settled, cell, vdd), "d"))
    return result


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def measure(name, header, netlist, folder, vdd, width=None):
    """The bench's figures for one netlist, with the cell's width from its committed LEF unless given."""
    cell = cells.get(name)
    table = ganged(name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(netlist).read_text()
    except OSError:
        raise BenchError(f"cannot read the netlist {netlist}") from None

    (folder / "levels_cells.spice").write_text(forced_netlist(text, name, table.node))
    ports = subckt_ports(text, name)
    (folder / DECK).write_text(deck(cell, table, ports, Path(header).resolve(), "levels_cells.spice", vdd))
    (folder / SWEEP).unlink(missing_ok=True)
    output = run_ngspice(folder)

    states = parse_states(output, cell, table)
    if not (folder / SWEEP).is_file():
        raise BenchError(f"ngspice wrote no {SWEEP}")
    sweep = parse_sweep((folder / SWEEP).read_text(), table)
    if width is None:
        width = cell_width(rules.ROOT / "views" / "lef" / f"{name}.lef", name)
    elif width <= 0:
        raise BenchError(f"{name} is {width} um wide")
    return figures(cell, table, states, sweep, vdd, width)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rest levels, decoder margins and static current of a ganged cell")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    where = os.environ.get("SIGNOFF_CORNER", "no corner")
    if os.environ.get("SIGNOFF_SEED"):
        where += f" sample {os.environ['SIGNOFF_SEED']}"
    try:
        vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
        result = measure(args.cell, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                         setting("SIGNOFF_DIR"), vdd)
    except (BenchError, cells.CellError, rules.RuleError, OSError) as error:
        print(f"levels: {args.cell} at {where}: {error}", file=sys.stderr)
        return 1
    for name, value, style in result:
        print(f"{name} = {value:{style}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
