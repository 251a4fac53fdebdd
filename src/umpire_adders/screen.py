import math
import random
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from . import layout, rules, spice, template
from .benches import levels
from .spice import SpiceError

# sizes in nm
GRID = 10
LEAST_WIDTH, GREATEST_WIDTH = 150, 2400
LEAST_LENGTH, GREATEST_LENGTH = 130, 2500
SWEEP_STEP = 0.001
BATCH = 40
STATES = ((0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1))


class ScreenError(Exception):
    pass


@dataclass(frozen=True)
class Inverter:
    """An inverter's NMOS and PMOS width and length, in nm, and how many devices of that size stand in
    series in each (NMOS, PMOS)."""

    wn: int
    ln: int
    wp: int
    lp: int
    series: tuple = (1, 1)

    @property
    def area(self):
        return self.wn * self.ln * self.series[0] + self.wp * self.lp * self.series[1]

    @property
    def drive(self):
        return self.wn / (self.ln * self.series[0]) + self.wp / (self.lp * self.series[1])

    def text(self):
        return " ".join(f"{w / 1000:.2f}/{l / 1000:.2f}" + (f"x{count}" if count > 1 else "")
                        for w, l, count in ((self.wn, self.ln, self.series[0]), (self.wp, self.lp, self.series[1])))


@dataclass(frozen=True)
class Stage:
    """The ganged stage: the three equal input inverters and INV_x."""

    inputs: Inverter
    feedback: Inverter


def snap(value, least, greatest):
    return min(max(round(value / GRID) * GRID, least), greatest)


def draw_size(generator, least, greatest):
    """A size drawn evenly on a log scale between the bounds, on the grid."""
    value = math.exp(generator.uniform(math.log(least), math.log(greatest)))
    return snap(value, least, greatest)


def draw_inverter(generator):
    return Inverter(draw_size(generator, LEAST_WIDTH, GREATEST_WIDTH), draw_size(generator, LEAST_LENGTH, GREATEST_LENGTH),
                    draw_size(generator, LEAST_WIDTH, GREATEST_WIDTH), draw_size(generator, LEAST_LENGTH, GREATEST_LENGTH))


def candidates(count, seed, make, fixed=()):
    generator = random.Random(seed)
    found = list(dict.fromkeys(fixed))
    while len(found) < count:
        item = make(generator)
        if item not in found:
            found.append(item)
    return found


def stages(count, seed, fixed=()):
    return candidates(count, seed, lambda g: Stage(draw_inverter(g), draw_inverter(g)), fixed)


def inverters(count, seed, fixed=()):
    return candidates(count, seed, draw_inverter, fixed)


@cache
def rows():
    """The width of each device row of the template and the drawing grid, in nm."""
    table = rules.RuleTable.load()
    t = template.build(table)
    return {"nmos": t.nmos_top - t.nmos_bottom, "pmos": t.pmos_top - t.pmos_bottom}, table.grid_nm


def fingers(item):
    """The fingers of an inverter's NMOS and PMOS as the adder's generator folds its gate column: every
    device wider than its row is split over as many fingers as the wider of the two needs. A stack of
    devices in series is never folded, and a device beside a stack folds alone."""
    room, _ = rows()
    counts = [-(-item.wn // room["nmos"]), -(-item.wp // room["pmos"])]
    if item.series != (1, 1):
        return tuple(1 if stacked > 1 else count for count, stacked in zip(counts, item.series))
    return tuple(max(counts) if count > 1 else 1 for count in counts)


def fits(item):
    """Whether every device of a series stack is as narrow as its row, since the generator never folds one."""
    room, _ = rows()
    return all(count == 1 or width <= room[kind]
               for width, count, kind in ((item.wn, item.series[0], "nmos"), (item.wp, item.series[1], "pmos")))


def device(name, drain, gate, source, bulk, kind, width, length, count=1, series=1):
    """One device drawn as count fingers, because a finger's threshold follows its own width, or as a
    stack of series devices of that size from drain to source."""
    _, grid = rows()
    if series > 1:
        nodes = [drain] + [f"{name}_s{k}" for k in range(1, series)] + [source]
        return "\n".join(f"x{name}_{k} {nodes[k]} {gate} {nodes[k + 1]} {bulk} sg13_lv_{kind} w={width / 1000:g}u"
                         f" l={length / 1000:g}u" for k in range(series))
    widths = layout.split(width, count, grid)
    names = [f"x{name}"] if count == 1 else [f"x{name}_{k}" for k in range(count)]
    return "\n".join(f"{each} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={w / 1000:g}u l={length / 1000:g}u"
                     for each, w in zip(names, widths))


def header(point, mismatch=False, seed=None):
    section = f"mos_{point.process}" + ("_mismatch" if mismatch else "")
    lines = [f".lib {spice.models_dir() / 'cornerMOSlv.lib'} {section}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {point.temp:g}", f".param vdd={point.vdd:g}"]
    return lines


def stage_deck(point, items, seed=None):
    """The rest level of Q and the supply current of each ganged stage, for no input high up to three.
    With a seed, each stage draws its own mismatch."""
    lines = [f"* ganged stages at {point.label}"] + header(point, seed is not None, seed)
    lines += ["va a 0 0", "vb b 0 0", "vc c 0 0"]
    for k, item in enumerate(items):
        i, x = item.inputs, item.feedback
        lines.append(f"vdd{k} s{k} 0 {point.vdd:g}")
        (ni, pi), (nx, px) = fingers(i), fingers(x)
        for net in "abc":
            lines.append(device(f"n{net}{k}", f"q{k}", net, "0", "0", "nmos", i.wn, i.ln, ni))
            lines.append(device(f"p{net}{k}", f"q{k}", net, f"s{k}", f"s{k}", "pmos", i.wp, i.lp, pi))
        lines.append(device(f"nx{k}", f"q{k}", f"q{k}", "0", "0", "nmos", x.wn, x.ln, nx))
        lines.append(device(f"px{k}", f"q{k}", f"q{k}", f"s{k}", f"s{k}", "pmos", x.wp, x.lp, px))
    lines.append(".control")
    for count, state in enumerate(STATES):
        lines += [f"alter v{net} dc={point.vdd * bit:g}" for net, bit in zip("abc", state)]
        lines.append("op")
        for k in range(len(items)):
            lines.append(f"echo level {count} {k} $&v(q{k}) $&i(vdd{k})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def number(text, what):
    try:
        return levels.number(text, what)
    except levels.BenchError as error:
        raise ScreenError(str(error)) from None


def read_stages(output, size):
    """Each stage's levels q0 to q3 and supply currents in uA, from the echoed lines."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) != 5 or words[0] != "level":
            continue
        key = (int(words[1]), int(words[2]))
        if key in found:
            raise ScreenError(f"level {key[0]} of stage {key[1]} is printed twice")
        found[key] = (number(words[3], "a level"), -number(words[4], "a current") * 1e6)
    missing = [(c, k) for c in range(len(STATES)) for k in range(size) if (c, k) not in found]
    if missing:
        raise ScreenError(f"no level {missing[0][0]} for stage {missing[0][1]} in the ngspice output")
    return [tuple(found[(c, k)] for c in range(len(STATES))) for k in range(size)]


def inverter_deck(point, items, sweep, seed=None):
    """Each inverter's output and supply current over a sweep of its input from 0 to vdd. With a seed,
    each inverter draws its own mismatch."""
    lines = [f"* decoders at {point.label}"] + header(point, seed is not None, seed) + ["vin in 0 0"]
    for k, item in enumerate(items):
        lines.append(f"vdd{k} s{k} 0 {point.vdd:g}")
        n, p = fingers(item)
        lines.append(device(f"n{k}", f"o{k}", "in", "0", "0", "nmos", item.wn, item.ln, n, item.series[0]))
        lines.append(device(f"p{k}", f"o{k}", "in", f"s{k}", f"s{k}", "pmos", item.wp, item.lp, p, item.series[1]))
    vectors = " ".join(f"v(o{k}) i(vdd{k})" for k in range(len(items)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vin 0 {point.vdd:g} {SWEEP_STEP:g}",
              f"wrdata {sweep} {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Transfer:
    """An inverter's threshold at half the supply and its supply current over the input sweep, in V and uA."""

    threshold: float
    inputs: tuple
    currents: tuple

    def current(self, level):
        axis = self.inputs
        if not axis[0] <= level <= axis[-1]:
            raise ScreenError(f"{level:.4f} V lies outside the sweep")
        for i in range(1, len(axis)):
            if axis[i] >= level:
                t = (level - axis[i - 1]) / (axis[i] - axis[i - 1])
                return self.currents[i - 1] + t * (self.currents[i] - self.currents[i - 1])
        return self.currents[-1]


def crossing(axis, values, level):
    """The one axis value where values pass level, or None where they pass it other than once."""
    found = []
    for i in range(len(values) - 1):
        a, b = values[i] - level, values[i + 1] - level
        if (a < 0) != (b < 0):
            found.append(axis[i] + (axis[i + 1] - axis[i]) * a / (a - b))
    return found[0] if len(found) == 1 else None


def read_inverters(path, size, vdd):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ScreenError(f"{path} holds fewer than two points")
    if len(rows[0]) != 1 + 2 * size:
        raise ScreenError(f"{path} has {len(rows[0])} columns, not {1 + 2 * size}")
    data = []
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise ScreenError(f"{path}: cannot read the line {' '.join(row)!r}")
        data.append([number(value, f"a value in {path}") for value in row])
    axis = [row[0] for row in data]
    found = []
    for k in range(size):
        outputs = [row[1 + 2 * k] for row in data]
        currents = tuple(-row[2 + 2 * k] * 1e6 for row in data)
        found.append(Transfer(crossing(axis, outputs, vdd / 2), tuple(axis), currents))
    return found


def batches(items, size=BATCH):
    return [items[i:i + size] for i in range(0, len(items), size)]


def run_stages(job):
    point, items, folder, *seed = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        output = spice.run(stage_deck(point, items, *seed), folder).log
    except SpiceError as error:
        raise ScreenError(str(error)) from None
    return read_stages(output, len(items))


def run_inverters(job):
    point, items, folder, *seed = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sweep = "sweep.txt"
    (folder / sweep).unlink(missing_ok=True)
    try:
        spice.run(inverter_deck(point, items, sweep, *seed), folder)
    except SpiceError as error:
        raise ScreenError(str(error)) from None
    if not (folder / sweep).is_file():
        raise ScreenError(f"ngspice wrote no {folder / sweep}")
    return read_inverters(folder / sweep, len(items), point.vdd)
