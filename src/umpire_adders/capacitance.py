import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import characterise, liberty, spice
from .rules import ROOT

CELLS = ("um_fa_gla_1", "um_fa_mirror_1", "um_fa_hampel_1")
PINS = ("A", "B", "CI")
REFERENCE = "um_fa_hampel_1"
EDGES = ("rise", "fall")
TYPICAL = "tt"

# the slow ramp, in ns
HOLD = 5.0
RAMP = 10.0
MIDDLE = 2 * HOLD + RAMP
STOP = 3 * HOLD + 2 * RAMP
STEP = 0.01


class CapacitanceError(Exception):
    pass


def typical_liberty():
    return liberty.library_path(ROOT / "views" / "lib", characterise.corner(TYPICAL))


def _capacitance(group, name, what):
    value = liberty.attribute(group, name, what)
    if not math.isfinite(value) or value <= 0:
        raise CapacitanceError(f"{what}: {name} is not a positive number")
    return value


def read_pins(path, cells=CELLS, pins=PINS):
    """The rise and fall capacitance in pF of each cell's pins, keyed by cell and pin."""
    try:
        library = liberty.read(path)
    except (liberty.LibertyError, OSError, ValueError) as error:
        message = " ".join(str(error).split())
        raise CapacitanceError(message if str(path) in message else f"{path}: {message}") from None
    found = {}
    try:
        for cell in cells:
            group = liberty.only(library, "cell", cell, str(path))
            for pin in pins:
                where = f"{path}: {cell} pin {pin}"
                pin_group = liberty.only(group, "pin", pin, f"{path}: {cell}")
                found[cell, pin] = {edge: _capacitance(pin_group, f"{edge}_capacitance", where) for edge in EDGES}
    except liberty.LibertyError as error:
        raise CapacitanceError(str(error)) from None
    return found


def ratio(numerator, denominator):
    if denominator <= 0:
        raise CapacitanceError(f"cannot take a ratio to {denominator:g}")
    return numerator / denominator


def table(path, reference=REFERENCE):
    """Lines of a table of the pins' capacitance in fF and its ratio to the reference cell's pin."""
    values = read_pins(path)
    lines = [f"{'cell':<16} {'pin':<4} {'rise fF':>8} {'fall fF':>8} {'rise ratio':>11} {'fall ratio':>11}"]
    for cell, pin in values:
        here, there = values[cell, pin], values[reference, pin]
        lines.append(f"{cell:<16} {pin:<4} {here['rise'] * 1000:8.3f} {here['fall'] * 1000:8.3f}"
                     f" {ratio(here['rise'], there['rise']):11.3f} {ratio(here['fall'], there['fall']):11.3f}")
    lines.append(f"ratios are to {reference} from {path}")
    return lines


@dataclass(frozen=True)
class SlowRamp:
    """The charge drawn over the swing on each edge, in pF, for each side state."""

    sides: tuple
    rises: tuple
    falls: tuple
    seconds: float

    @property
    def rise(self):
        return max(self.rises)

    @property
    def fall(self):
        return max(self.falls)


def ramp_deck(cell, corner, netlist, ports, pin, sides):
    lines = [f"* {cell}: pin {pin} on a slow ramp at {corner.name}"]
    lines += spice.model_lines(corner.process, corner.vdd, corner.temp)
    lines += [f".include {netlist}", "Vsupply VDD 0 {vdd}", "Vground VSS 0 0"]

    # one instance for each side state, each with its own sources
    for index, side in enumerate(sides):
        nets = {port: f"{port.lower()}{index}" for port in ports}
        nets.update(VDD="VDD", VSS="VSS")
        lines.append(f"V{pin}{index} {nets[pin]} 0 PWL(0 0 {HOLD:g}n 0 {HOLD + RAMP:g}n {{vdd}} {MIDDLE:g}n {{vdd}}"
                     f" {MIDDLE + RAMP:g}n 0)")
        lines += [f"V{name}{index} {nets[name]} 0 {'{vdd}' if value else 0}" for name, value in side.items()]
        lines.append(f"x{index} {' '.join(nets[port] for port in ports)} {cell}")
        lines += [f".meas tran rise{index} INTEG i(v{pin}{index}) from=0 to={MIDDLE:g}n",
                  f".meas tran fall{index} INTEG i(v{pin}{index}) from={MIDDLE:g}n to={STOP:g}n"]
    lines += [f".tran {STEP:g}n {STOP:g}n 0 {STEP:g}n", ".end", ""]
    return "\n".join(lines)


def _measured(log, name, start, end, path):
    """A measure's value, held to the window that was asked for, because ngspice clips the window silently."""
    found = re.search(rf"^\s*{name}\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    try:
        value, begins, ends = (float(item) for item in found.groups()) if found else (math.nan,) * 3
    except ValueError:
        value = begins = ends = math.nan
    if not math.isfinite(value):
        raise CapacitanceError(f"{path}: ngspice gave no value for the measure {name}")
    if not (math.isclose(begins, start * 1e-9, abs_tol=1e-15) and math.isclose(ends, end * 1e-9, abs_tol=1e-15)):
        raise CapacitanceError(f"{path}: the measure {name} ran from {begins:.4g} s to {ends:.4g} s,"
                               f" not from {start:g} ns to {end:g} ns")
    return value


def slow_ramp(cell, pin="CI", netlist=None, folder=None, corner_name=TYPICAL):
    """A pin's capacitance from ngspice's integral of its source's current on a slow ramp."""
    netlist = Path(netlist or ROOT / "build" / "extracted" / f"{cell}.spice")
    folder = Path(folder or ROOT / "build" / "capacitance" / cell)
    if not netlist.is_file():
        raise CapacitanceError(f"no extracted netlist {netlist}; run the extract step first")
    try:
        ports = spice.subckt_ports(netlist.read_text(), cell)
    except spice.SpiceError as error:
        raise CapacitanceError(f"{netlist}: {error}") from None
    others = [name for name in PINS if name != pin]
    if pin not in PINS or not set(PINS) <= set(ports):
        raise CapacitanceError(f"{netlist}: subckt {cell} has ports {' '.join(ports)}, not pins {' '.join(PINS)}")

    corner = characterise.corner(corner_name)
    sides = tuple(dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others)))
    try:
        run = spice.run(ramp_deck(cell, corner, netlist.resolve(), ports, pin, sides), folder)
    except spice.SpiceError as error:
        raise CapacitanceError(str(error)) from None

    # the source's current runs into its positive node, so it is negative while it charges the pin
    log = folder / "ngspice.log"
    rises, falls = [], []
    for index, side in enumerate(sides):
        rise = -_measured(run.log, f"rise{index}", 0, MIDDLE, log) / corner.vdd * 1e12
        fall = _measured(run.log, f"fall{index}", MIDDLE, STOP, log) / corner.vdd * 1e12
        if min(rise, fall) <= 0:
            raise CapacitanceError(f"{log}: pin {pin} of {cell} draws no charge when {side}")
        rises.append(rise)
        falls.append(fall)
    return SlowRamp(sides, tuple(rises), tuple(falls), run.seconds)
