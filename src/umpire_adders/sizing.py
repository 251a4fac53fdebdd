import csv
import io
import json
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import cases, cdl, cells, chain, generators, lef, measure, rules, screen, specification, spice, template
from .benches import levels
from .layout import LayoutError
from .measure import MeasureError, Wave
from .screen import Inverter, Stage
from .spice import SpiceError

CELL = "um_fa_gla_1"
SPECIFICATION = specification.CONFIG
TYPICAL = "tt"

# the inverters that the loop sizes, each as its NMOS and PMOS devices
INVERTERS = {
    "abc": (("MNA", "MNB", "MNC"), ("MPA", "MPB", "MPC")),
    "x": (("MNX",), ("MPX",)),
    "d": (("MND1", "MND2"), ("MPD",)),
    "e": (("MNE",), ("MPE",)),
    "f": (("MNF",), ("MPF",)),
}
DECODERS = (("d", 0), ("e", 1), ("f", 2))

# the inverters whose NMOS or PMOS is a stack of equal devices in series, since a stack of short
# devices keeps their threshold's course over temperature at a larger area than one device
SERIES = {"d": (2, 1)}

# the loop's own bounds beside the specification's
SAMPLE_MARGIN_MV = 10.0
AIM_PER_WIDTH = 4.1
AIM_POINT = (TYPICAL, 125.0)
SAMPLE_SEEDS = tuple(range(1001, 1031))

# the one statistic over samples that the loop judges: the least margin's mean less three sample
# deviations, which it takes of each decoder window's margin as well, because the least of six margins
# spreads less than the window that decides it
SPREAD = ("3sigma", "margin_min_mv")
WINDOWS = tuple(f"margin_{name}_q{level}_mv" for name, boundary in DECODERS for level in (boundary, boundary + 1))

# the planted INV_f faults and the multiple of MPF's length that each patch writes
INV_F_PATCHES = {"inv_f_oversized_logic.patch": 24, "inv_f_oversized_margin.patch": 2.5}

# the schematic search at review, which reached a least margin of 29.6 mV over tt and ss at -40 C and 125 C
REVIEW = {"abc": Inverter(150, 2000, 170, 420), "x": Inverter(1200, 1400, 1200, 700), "d": Inverter(200, 130, 2000, 300),
          "e": Inverter(600, 180, 600, 130), "f": Inverter(2400, 1000, 200, 130)}


# the search
DECODER_COUNT = 600
STAGE_COUNT = 200
DECODER_SEED = 2
STAGE_SEED = 1
STARTS = 3
ROUNDS = 20
FIRST_FACTOR = 1.5
LEAST_FACTOR = 1.03
FLOORS = (28.0, 34.0)
CLIMBED = 2
FASTER_ROUNDS = 16
E_SLACK_MV = 10.0
TRIALS = 16
COPIES = 16
SPREAD_SEED = 2001
SPREAD_FACTOR = 2.5
PER_DESIGN = 4
TIE_PS = 0.5

# the delay bench, in ns
SLEW = 0.1
LEAD = 0.1
HOLD = 3.0
STEP = 0.01
LOADS = 3
SIDES = ((1, 0), (0, 1))
LOAD_SIDE = (1, 0)
WAVES = "carry.txt"


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    abc: Inverter
    x: Inverter
    d: Inverter
    e: Inverter
    f: Inverter

    @property
    def stage(self):
        return Stage(self.abc, self.x)

    def inverter(self, name):
        return getattr(self, name)

    def scaled(self, factor):
        """Every width times factor, or None where a width would leave the range."""
        found = {}
        for name in INVERTERS:
            item = self.inverter(name)
            widths = [round(w * factor / screen.GRID) * screen.GRID for w in (item.wn, item.wp)]
            if not all(screen.LEAST_WIDTH <= w <= screen.GREATEST_WIDTH for w in widths):
                return None
            found[name] = replace(item, wn=widths[0], wp=widths[1])
            if not screen.fits(found[name]):
                return None
        return Design(**found)

    def text(self):
        return "; ".join(f"INV_{name} {self.inverter(name).text()}" for name in INVERTERS)


# the specification's points and bounds

@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.process} {self.vdd:.2f} V {self.temp:g} C"

    @property
    def key(self):
        return f"{self.process}_{self.vdd:.2f}V_{self.temp:g}C".replace(".", "p").replace("-", "m")


@dataclass(frozen=True)
class Bounds:
    """The binding rows' points and limits, with the loop's own bounds for samples and its aim."""

    nominal: tuple
    corners: tuple
    samples: tuple
    margin_mv: float
    errors: int
    current_ua: float
    per_width: float
    sample_margin_mv: float = SAMPLE_MARGIN_MV
    aim: float = AIM_PER_WIDTH
    spread: tuple = ()

    @property
    def aim_point(self):
        found = [p for p in self.nominal if (p.process, p.temp) == AIM_POINT and p.vdd == self.corners[0].vdd]
        if not found:
            raise SizingError(f"no point of the binding rows lies at {AIM_POINT[0]} {AIM_POINT[1]:g} C")
        return found[0]


def _listed(value):
    return list(value) if isinstance(value, list) else [value]


def _points(row, corners, typical_only, where):
    names = row.get("corners", [TYPICAL] if typical_only else list(corners))
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SizingError(f"{where}: no corner {', '.join(unknown)}")
    at = row.get("at", {})
    extra = set(at) - {"temp", "vdd"}
    if extra:
        raise SizingError(f"{where}: the loop cannot move {', '.join(sorted(extra))}")
    found = []
    for name in names:
        base = corners[name]
        temps = _listed(at.get("temp", base.temp))
        supplies = _listed(at.get("vdd", base.vdd))
        found += [Point(base.process, float(v), float(t)) for t in temps for v in supplies]
    return found


def bounds(path=SPECIFICATION, cell=CELL):
    """The points and limits of every binding row of cell that the gla_levels bench measures, from a sign-off
    configuration and the locked specification that it includes."""
    try:
        data = specification.load(path)
    except specification.SpecificationError as error:
        raise SizingError(str(error)) from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Point(entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: a corner lacks its name, process, vdd or temp") from None
    if TYPICAL not in corners:
        raise SizingError(f"{path} has no corner {TYPICAL}")

    nominal, samples, spread, limits = [], [], {}, {}
    for row in data.get("spec", []):
        if row.get("cell") != cell or row.get("stretch") or not str(row.get("figure", "")).startswith("gla_levels."):
            continue
        where = f"{path}, row {row.get('name')}"
        sampled = "samples" in row
        points = _points(row, corners, sampled, where)
        (samples if sampled else nominal).extend(points)
        figure = row["figure"].split(".", 1)[1]
        statistic = row.get("statistic")
        if statistic is not None:
            if (statistic, figure) != SPREAD or "min" not in row or not sampled:
                raise SizingError(f"{where}: the loop judges no statistic {statistic!r} of {figure}")
            for point in points:
                spread[point] = max(spread.get(point, float(row["min"])), float(row["min"]))
        if sampled:
            continue
        for side in ("min", "max"):
            if side in row:
                key = (figure, side, "at" in row)
                limits.setdefault(key, set()).add(float(row[side]))

    def limit(figure, side, anywhere=True):
        found = limits.get((figure, side, False), set()) | (limits.get((figure, side, True), set()) if anywhere else set())
        if not found:
            raise SizingError(f"{path}: no binding row gives the {side} of {figure} for {cell}")
        return max(found) if side == "min" else min(found)

    if not samples:
        raise SizingError(f"{path}: no binding row of {cell} takes mismatch samples")
    return Bounds(tuple(dict.fromkeys(nominal)), tuple(dict.fromkeys(corners.values())), tuple(dict.fromkeys(samples)),
                  limit("margin_min_mv", "min"), int(limit("output_errors", "max")),
                  limit("idd_max_ua", "max", anywhere=False), limit("idd_per_width_max", "max"),
                  spread=tuple(spread.items()))


# schematics

def stacked(name, item):
    """item with the series stacks that inverter name is drawn with."""
    return replace(item, series=SERIES.get(name, (1, 1)))


def design_of(schematic):
    found = {}
    for name, (nmos, pmos) in INVERTERS.items():
        sizes = []
        for devices in (nmos, pmos):
            each = {(schematic.device(d).w_nm, schematic.device(d).l_nm) for d in devices}
            if len(each) != 1:
                raise SizingError(f"{schematic.name}: {', '.join(devices)} differ in size")
            sizes += list(each.pop())
        found[name] = stacked(name, Inverter(*sizes))
    return Design(**found)


def sized(schematic, design):
    devices = dict(schematic.devices)
    for name, (nmos, pmos) in INVERTERS.items():
        item = design.inverter(name)
        for devices_of, w, l in ((nmos, item.wn, item.ln), (pmos, item.wp, item.lp)):
            for device in devices_of:
                devices[device] = replace(devices[device], w_nm=w, l_nm=l)
    return cdl.Subckt(schematic.name, list(schematic.ports), devices)


def render_cdl(schematic, title):
    cell = cells.get(CELL)
    kinds = {port: "I" if port in cell.inputs else "O" if port in cell.outputs else "B" for port in schematic.ports}
    lines = [f"* {title}", f".SUBCKT {schematic.name} {' '.join(schematic.ports)}",
             "*.PININFO " + " ".join(f"{port}:{kind}" for port, kind in kinds.items())]
    lines += [f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} w={d.w_nm / 1000:.2f}u l={d.l_nm / 1000:.2f}u"
              for d in schematic.devices.values()]
    lines += [".ENDS", ""]
    return "\n".join(lines)


def write_back(path, design):
    """Set the sized devices of the committed CDL to design, leaving every other line as it is."""
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    wanted = {}
    for name, (nmos, pmos) in INVERTERS.items():
        item = design.inverter(name)
        wanted.update({d: (item.wn, item.ln) for d in nmos})
        wanted.update({d: (item.wp, item.lp) for d in pmos})
    done = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in wanted:
            w, l = wanted[words[0]]
            new = [f"w={w / 1000:.2f}u" if word.lower().startswith("w=") else
                   f"l={l / 1000:.2f}u" if word.lower().startswith("l=") else word for word in words]
            lines[index] = " ".join(new) + "\n"
            done.add(words[0])
    missing = sorted(set(wanted) - done)
    if missing:
        raise SizingError(f"{path} has no line for {', '.join(missing)}")
    path.write_text("".join(lines))
    cdl.load(path, CELL)


# the pre-screen on schematic netlists

def _rows(pool, kind, items, points, folder, seed=None):
    """Each item's results at every point, in the order given, one ngspice run for each batch and point."""
    jobs, places = [], []
    for pi, point in enumerate(points):
        for bi, chunk in enumerate(screen.batches(items)):
            jobs.append((point, chunk, Path(folder) / f"{kind}_{point.key}_{bi:03d}", seed))
            places.append(pi)
    run = screen.run_stages if kind == "stages" else screen.run_inverters
    found = [[] for _ in points]
    for pi, result in zip(places, pool.map(run, jobs)):
        found[pi].extend(result)
    return [tuple(found[pi][k] for pi in range(len(points))) for k in range(len(items))]


def _table(pool, kind, items, points, folder):
    return dict(zip(items, _rows(pool, kind, items, points, folder)))


def sigma(values):
    mean = sum(values) / len(values)
    return (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5


def window_margin(levels_at, transfers, boundary):
    """The least margin in mV of a decoder over every point, or None where it never crosses once."""
    least = None
    for levels_here, transfer in zip(levels_at, transfers):
        if transfer.threshold is None:
            return None
        here = min(levels_here[boundary][0] - transfer.threshold, transfer.threshold - levels_here[boundary + 1][0])
        least = here if least is None else min(least, here)
    return least * 1e3


@dataclass
class Screen:
    """The tables of the pre-screen, filled as candidates are asked for."""

    pool: object
    points: tuple
    folder: Path
    samples: tuple = ()
    stages: dict = field(default_factory=dict)
    inverters: dict = field(default_factory=dict)
    decoders: list = field(default_factory=list)
    stage_spread: dict = field(default_factory=dict)
    inverter_spread: dict = field(default_factory=dict)
    runs: int = 0

    def fill(self, stages=(), inverters=()):
        new = [s for s in dict.fromkeys(stages) if s not in self.stages]
        if new:
            self.stages.update(_table(self.pool, "stages", new, self.points, self.folder / f"table_{self.runs:03d}"))
            self.runs += 1
        new = [i for i in dict.fromkeys(inverters) if i not in self.inverters]
        if new:
            self.inverters.update(_table(self.pool, "inverters", new, self.points, self.folder / f"table_{self.runs:03d}"))
            self.runs += 1

    def fill_spread(self, stages=(), inverters=()):
        """The spread under mismatch of each stage's levels and each inverter's threshold at the sample
        points, in V, from COPIES copies in one run that each draw their own mismatch."""
        for kind, items, known in (("stages", stages, self.stage_spread), ("inverters", inverters, self.inverter_spread)):
            new = [item for item in dict.fromkeys(items) if item not in known]
            if not new:
                continue
            copies = [item for item in new for _ in range(COPIES)]
            rows = _rows(self.pool, kind, copies, self.samples, self.folder / f"spread_{self.runs:03d}", SPREAD_SEED)
            self.runs += 1
            for k, item in enumerate(new):
                mine = rows[k * COPIES:(k + 1) * COPIES]
                if kind == "stages":
                    known[item] = tuple(tuple(sigma([row[pi][count][0] for row in mine]) for count in range(len(screen.STATES)))
                                        for pi in range(len(self.samples)))
                else:
                    values = [[row[pi].threshold for row in mine] for pi in range(len(self.samples))]
                    known[item] = tuple(None if None in v else sigma(v) for v in values)

    def window_sample_margin(self, stage, inverter, boundary):
        """The least margin in mV that the samples are expected to keep in one decoder's window: each side
        at each sample point, less SPREAD_FACTOR times the spread of its level and threshold together."""
        self.fill_spread([stage], [inverter])
        least = None
        for si, point in enumerate(self.samples):
            pi = self.points.index(point)
            levels_here = self.stages[stage][pi]
            threshold = self.inverters[inverter][pi].threshold
            spread = self.inverter_spread[inverter][si]
            if threshold is None or spread is None:
                return None
            for level, sign in ((boundary, 1), (boundary + 1, -1)):
                side = sign * (levels_here[level][0] - threshold)
                width = (self.stage_spread[stage][si][level] ** 2 + spread ** 2) ** 0.5
                here = side - SPREAD_FACTOR * width
                least = here if least is None else min(least, here)
        return least * 1e3

    def sample_margin(self, design):
        found = [self.window_sample_margin(design.stage, design.inverter(name), boundary)
                 for name, boundary in DECODERS]
        return None if None in found else min(found)

    def robust(self, stage, inverter, boundary, floor):
        """How far one decoder's window stays clear of both the margin floor and the loop's sample bound."""
        nominal = self.margin(stage, inverter, boundary)
        if nominal is None:
            return -1e9
        sampled = self.window_sample_margin(stage, inverter, boundary)
        if sampled is None:
            return -1e9
        return min(nominal - floor, sampled - SAMPLE_MARGIN_MV)

    def margin(self, stage, inverter, boundary):
        return window_margin(self.stages[stage], self.inverters[inverter], boundary)

    def best_decoders(self, stage, pool_of):
        """The inverter of pool_of with the largest margin for each decoder, and those margins."""
        found = {}
        for name, boundary in DECODERS:
            scored = [(m, item) for item in (stacked(name, each) for each in pool_of)
                      if screen.fits(item) and (m := self.margin(stage, item, boundary)) is not None]
            found[name] = max(scored, key=lambda pair: (pair[0], -pair[1].area)) if scored else (None, None)
        return found

    def least(self, design):
        margins = [self.margin(design.stage, design.inverter(name), boundary) for name, boundary in DECODERS]
        return None if None in margins else min(margins)

    def currents(self, design):
        """The predicted supply current of design in uA, for each count of high inputs at each point."""
        found = []
        for pi in range(len(self.points)):
            here = []
            for count in range(len(screen.STATES)):
                level, current = self.stages[design.stage][pi][count]
                here.append(current + sum(self.inverters[design.inverter(name)][pi].current(level)
                                          for name, _ in DECODERS))
            found.append(here)
        return found


def neighbours(stage, factor):
    return [replace(stage, **{which: item}) for which in ("inputs", "feedback")
            for item in single_moves(getattr(stage, which), factor)]


BOUNDS = {"w": (screen.LEAST_WIDTH, screen.GREATEST_WIDTH), "l": (screen.LEAST_LENGTH, screen.GREATEST_LENGTH)}


def single_moves(item, factor):
    """item with each of its four sizes moved up and down by factor, where the range allows."""
    found = []
    for size in ("wn", "ln", "wp", "lp"):
        for move in (factor, 1 / factor):
            value = screen.snap(getattr(item, size) * move, *BOUNDS[size[0]])
            if value != getattr(item, size):
                found.append(replace(item, **{size: value}))
    return found


def inverter_neighbours(item, factor):
    """item's single moves and its moves of area at a fixed width over length, each drawable."""
    return [each for each in _inverter_moves(item, factor) if screen.fits(each)]


def _inverter_moves(item, factor):
    found = single_moves(item, factor)

    # the area of one device or of both at a fixed width over length, which narrows the spread under mismatch
    for sizes in (("wn", "ln"), ("wp", "lp"), ("wn", "ln", "wp", "lp")):
        for move in (factor, 1 / factor):
            values = {size: getattr(item, size) * move for size in sizes}
            snapped = {size: screen.snap(value, *(BOUNDS[size[0]])) for size, value in values.items()}
            if all(abs(snapped[size] - values[size]) <= screen.GRID for size in sizes) and \
                    any(snapped[size] != getattr(item, size) for size in sizes):
                found.append(replace(item, **snapped))
    return found


def climb(start, score, around, fill, rounds=ROUNDS):
    """A pattern search that takes the best neighbour while it raises score, halving the step otherwise."""
    current, factor = start, FIRST_FACTOR
    for _ in range(rounds):
        near = around(current, factor)
        fill(near)
        best = max([current] + near, key=lambda item: (score(item), repr(item)))
        if score(best) <= score(current):
            factor = 1 + (factor - 1) / 2
            if factor < LEAST_FACTOR:
                break
        else:
            current = best
    return current


def designs(table, start):
    """Cells of the greatest least margin, by a random survey and climbs of the ganged stage and of each decoder."""
    review = Design(**REVIEW)
    fixed = [replace(item, series=(1, 1)) for item in (start.d, start.e, start.f, review.d, review.e, review.f)]
    decoders = screen.inverters(DECODER_COUNT, DECODER_SEED, fixed)
    stages = screen.stages(STAGE_COUNT, STAGE_SEED, [start.stage, review.stage])
    table.fill(stages, [each for name in dict.fromkeys(n for n, _ in DECODERS) for item in decoders
                        if screen.fits(each := stacked(name, item))])
    table.decoders = decoders

    def stage_score(stage):
        found = table.best_decoders(stage, decoders)
        margins = [m for m, _ in found.values()]
        return -1e9 if None in margins else min(margins)

    ranked = sorted(stages, key=lambda s: (-stage_score(s), repr(s)))
    found = []
    for stage in ranked[:STARTS]:
        best = climb(stage, stage_score, neighbours, lambda near: table.fill(stages=near))
        chosen = {name: item for name, (_, item) in table.best_decoders(best, decoders).items()}
        if None in chosen.values():
            continue
        table.fill_spread([best])
        for name, boundary in DECODERS:
            chosen[name] = climb(chosen[name], lambda item, b=boundary: table.robust(best, item, b, min(FLOORS)),
                                 inverter_neighbours,
                                 lambda near: (table.fill(inverters=near), table.fill_spread(inverters=near)))
        found.append(Design(best.inputs, best.feedback, chosen["d"], chosen["e"], chosen["f"]))
    found = list(dict.fromkeys(found))
    return sorted(found, key=lambda d: (-(table.least(d) or -1e9), repr(d)))


# the delay bench

def carry_deck(cell, point, netlist, ports, side):
    if sorted(ports) != sorted(cells.get(CELL).ports):
        raise SizingError(f"subckt {cell} has ports {' '.join(ports)}, not {' '.join(cells.get(CELL).ports)}")
    ramp = SLEW / (measure.SLEW_HIGH - measure.SLEW_LOW)
    fall = LEAD + ramp + HOLD
    lines = [f"* {cell}: CI to CO into {LOADS} CI pins at {point.label}", *screen.header(point),
             f".include {netlist}", "Vsupply VDD 0 {vdd}", "Vground VSS 0 0",
             f"Va a 0 {point.vdd * side[0]:g}", f"Vb b 0 {point.vdd * side[1]:g}",
             f"Vla la 0 {point.vdd * LOAD_SIDE[0]:g}", f"Vlb lb 0 {point.vdd * LOAD_SIDE[1]:g}",
             f"Vci ci 0 PWL(0 0 {LEAD:.6g}n 0 {LEAD + ramp:.6g}n {{vdd}} {fall:.6g}n {{vdd}} {fall + ramp:.6g}n 0)"]
    nets = {"A": "a", "B": "b", "CI": "ci", "S": "s", "CO": "co", "VDD": "VDD", "VSS": "VSS"}
    lines.append(f"x0 {' '.join(nets[port] for port in ports)} {cell}")
    for k in range(1, LOADS + 1):
        load = {"A": "la", "B": "lb", "CI": "co", "S": f"s{k}", "CO": f"co{k}", "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"x{k} {' '.join(load[port] for port in ports)} {cell}")
    stop = LEAD + 2 * (ramp + HOLD)
    lines += [".control", f"tran {STEP:.6g}n {stop:.6g}n 0 {STEP:.6g}n", f"wrdata {WAVES} v(ci) v(co)", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Carry:
    """CI to CO delays in ps for each side state, rising and falling."""

    delays: tuple

    @property
    def worst(self):
        return max(self.delays)


def read_carry(path, vdd):
    ramp = SLEW / (measure.SLEW_HIGH - measure.SLEW_LOW)
    middle = (LEAD + ramp + HOLD) * 1e-9
    stop = (LEAD + 2 * (ramp + HOLD)) * 1e-9
    try:
        carry_in, carry_out = (Wave.of(name, column) for name, column in zip(("CI", "CO"), spice.read_columns(path, 2)))
    except (SpiceError, MeasureError) as error:
        raise SizingError(str(error)) from None
    if abs(carry_in.times[-1] - stop) > 1e-6 * stop:
        raise SizingError(f"{path}: the run stops at {carry_in.times[-1]:.4g} s, not at {stop:.4g} s")
    stop = carry_in.times[-1]
    found = []
    for rising, start, end in ((True, 0.0, middle), (False, middle, stop)):
        try:
            before = measure.edge(carry_in, vdd, rising, start, end, str(path))
            after = measure.edge(carry_out, vdd, rising, start, end, str(path))
        except MeasureError as error:
            raise SizingError(str(error)) from None
        delay = after.time - before.time
        if delay <= 0:
            raise SizingError(f"{path}: CO passes half the supply before CI")
        found.append(delay * 1e12)
    return tuple(found)


def run_carry(job, sides=SIDES):
    cell, point, netlist, folder = job
    folder = Path(folder)
    delays = []
    for side in sides:
        here = folder / f"carry_a{side[0]}_b{side[1]}"
        here.mkdir(parents=True, exist_ok=True)
        (here / WAVES).unlink(missing_ok=True)
        text = Path(netlist).read_text()
        try:
            ports = spice.subckt_ports(text, cell)
            spice.run(carry_deck(cell, point, Path(netlist).resolve(), ports, side), here)
        except SpiceError as error:
            raise SizingError(f"{here}: {error}") from None
        delays += read_carry(here / WAVES, point.vdd)
    return Carry(tuple(delays))


# trials

def run_levels(job):
    """The gla_levels bench's figures at one point and seed, as a dict."""
    cell, point, netlist, folder, width, seed = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text("\n".join([f"* {point.label}" + (f" sample {seed}" if seed is not None else "")]
                              + screen.header(point, seed is not None, seed)) + "\n")
    try:
        found = levels.measure(cell, head, netlist, folder, point.vdd, width)
    except levels.BenchError as error:
        raise SizingError(f"{folder}: {error}") from None
    return {name: value for name, value, _ in found}


CONFIG = """kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["{cell}"]
layout = "{cell}.gds"
schematic = "{cell}.cdl"
lef = ["{cell}.lef"]
"""


def signoff_report(folder, name):
    path = Path(folder) / "build" / "signoff" / name / "report.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from None


def drc_outcome(report, cell):
    """'pass', or the first failing item of the drc check; a check that did not run is an error."""
    check = report.get("checks", {}).get("drc")
    if not check or check.get("status") not in ("pass", "fail"):
        raise SizingError(f"the drc check of {cell} did not run to a verdict")
    if check["status"] == "pass":
        return "pass"
    failed = [item for item in check.get("items", []) if item.get("status") != "pass"]
    text = failed[0].get("text", "") if failed else ""
    return f"fail: {text}".strip()


def prepare(job, drc=True):
    """Draw a trial, check its DRC and extract it, in the trial's own folder."""
    cell, schematic_path, folder = job
    folder = Path(folder)
    table = rules.RuleTable.load()
    row = template.build(table)
    schematic = cdl.load(schematic_path, cell)
    try:
        canvas = generators.get(cell)(schematic, table, row)
    except LayoutError as error:
        return {"refused": (str(error).splitlines() or ["LayoutError"])[0]}
    gds = folder / f"{cell}.gds"
    canvas.write(gds)
    (folder / f"{cell}.lef").write_text(lef.render(gds, schematic, cells.get(cell), table))
    (folder / "trial.toml").write_text(CONFIG.format(cell=cell))
    if not shutil.which("signoff"):
        raise SizingError("signoff is not on PATH")
    if drc:
        subprocess.run(["signoff", "run", "trial.toml", "--only", "drc"], cwd=folder, stdout=subprocess.DEVNULL,
                       stderr=subprocess.DEVNULL)
        drc = drc_outcome(signoff_report(folder, "trial"), cell)
    else:
        drc = "not run"
    result = subprocess.run(["signoff", "extract", "trial.toml", cell], cwd=folder, capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise SizingError(f"signoff extract of {folder} failed: {lines[-1] if lines else 'no output'}")
    return {"width": canvas.width / 1000, "drc": drc, "netlist": str(netlist)}


@dataclass
class Trial:
    index: int
    design: Design
    predicted_ps: float = None
    width: float = None
    refused: str = ""
    drc: str = ""
    nominal: dict = field(default_factory=dict)
    carry: Carry = None
    samples: dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)

    @property
    def status(self):
        if self.refused:
            return "refused"
        if self.drc not in ("pass", "not run"):
            return "drc"
        return "infeasible" if self.reasons else "feasible"

    @property
    def least_margin(self):
        return min(f["margin_min_mv"] for f in self.nominal.values()) if self.nominal else None


def judge(trial, limits, samples=True):
    """The rows that a measured trial misses, as short sentences; an empty list is a feasible trial.
    Without samples, only the nominal points are judged."""
    found = []
    missing = [p.label for p in limits.nominal if p not in trial.nominal]
    if missing:
        raise SizingError(f"trial {trial.index} has no figures at {', '.join(missing)}")
    for point in limits.nominal:
        figures = trial.nominal[point]
        if figures["margin_min_mv"] < limits.margin_mv:
            found.append(f"margin {figures['margin_min_mv']:.1f} mV at {point.label}")
        if figures["output_errors"] > limits.errors:
            found.append(f"{figures['output_errors']:.0f} outputs wrong at {point.label}")
        if figures["idd_per_width_max"] > limits.per_width:
            found.append(f"{figures['idd_per_width_max']:.3f} uA/um at {point.label}")
        if point in limits.corners and figures["idd_max_ua"] > limits.current_ua:
            found.append(f"{figures['idd_max_ua']:.1f} uA at {point.label}")
    if found or not samples:
        return found
    for point in limits.samples:
        drawn = trial.samples.get(point)
        if not drawn or len(drawn) != len(SAMPLE_SEEDS):
            raise SizingError(f"trial {trial.index} has {len(drawn or ())} samples at {point.label}, "
                              f"not {len(SAMPLE_SEEDS)}")
        least = min(f["margin_min_mv"] for f in drawn)
        wrong = sum(f["output_errors"] for f in drawn)
        if least < limits.sample_margin_mv:
            found.append(f"sample margin {least:.1f} mV at {point.label}")
        if wrong:
            found.append(f"{wrong:.0f} outputs wrong over the samples at {point.label}")
    for point, floor in limits.spread:
        name, value = spread_margin(trial.samples[point])
        if value < floor:
            found.append(f"{name} {value:.1f} mV, mean less 3 sigma, at {point.label}")
    return found


def spread_margin(drawn):
    """The least over the least margin and every window margin of the mean less three sample deviations,
    with the figure's name."""
    found = []
    for name in ("margin_min_mv",) + WINDOWS:
        values = [f[name] for f in drawn]
        mean = sum(values) / len(values)
        found.append((mean - 3 * sigma(values), name))
    value, name = min(found)
    return name, value


def rank_key(trial, limits):
    aim = trial.nominal[limits.aim_point]["idd_per_width_max"] > limits.aim
    return aim, round(trial.carry.worst / TIE_PS), -trial.least_margin, trial.index


def choose(trials, limits):
    """The fastest feasible trial, among those at or below the aim first; a larger least margin breaks a tie."""
    feasible = [t for t in trials if t.status == "feasible"]
    if not feasible:
        return None
    return min(feasible, key=lambda t: rank_key(t, limits))


def nearest(trials, limits):
    """The measured trial that misses least: the largest least sample margin, then the largest nominal margin."""
    measured = [t for t in trials if t.status in ("feasible", "infeasible")]
    if not measured:
        return None

    def key(t):
        sampled = [f["margin_min_mv"] for drawn in t.samples.values() for f in drawn]
        return (bool(sampled), min(sampled) if sampled else 0.0, t.least_margin, -t.index)

    return max(measured, key=key)


def evaluate(schematic_path, folder, limits, workers=1, index=0):
    """One schematic drawn, extracted and judged against every binding row, with its samples where every
    nominal row holds; DRC is left to the caller."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{CELL}.cdl"
    if Path(schematic_path).resolve() != copy.resolve():
        shutil.copy(schematic_path, copy)
    schematic = cdl.load(copy, CELL)
    try:
        design = design_of(schematic)
    except SizingError:
        # a mutant may set one input inverter apart from the other two
        design = None
    trial = Trial(index, design)
    outcome = prepare((CELL, copy, folder), drc=False)
    if "refused" in outcome:
        raise SizingError(f"the generator refuses {schematic_path}: {outcome['refused']}")
    trial.width, trial.drc = outcome["width"], outcome["drc"]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [(CELL, p, outcome["netlist"], folder / f"levels_{p.key}", trial.width, None) for p in limits.nominal]
        trial.nominal = dict(zip(limits.nominal, pool.map(run_levels, jobs)))
        trial.reasons = judge(trial, limits, samples=False)
        if not trial.reasons:
            jobs = [(CELL, p, outcome["netlist"], folder / f"sample_{p.key}_{seed}", trial.width, seed)
                    for p in limits.samples for seed in SAMPLE_SEEDS]
            for (_, point, *_), figures in zip(jobs, pool.map(run_levels, jobs)):
                trial.samples.setdefault(point, []).append(figures)
            trial.reasons = judge(trial, limits)
    return trial


# the loop

def screen_width(design, schematic, drawer):
    try:
        canvas = drawer.generate(sized(schematic, design), drawer.table, drawer.row)
    except LayoutError:
        return None
    return canvas.width / 1000


def carry_on_schematic(job):
    cell, point, text, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(text)
    # the schematic's three input inverters are equal, so one side state gives both
    return run_carry((cell, point, netlist, folder), SIDES[:1])


def design_neighbours(design, factor):
    """Each size of each inverter moved up and down by factor."""
    found = []
    for name in INVERTERS:
        for item in inverter_neighbours(design.inverter(name), factor):
            found.append(replace(design, **{name: item}))
    return found


class Candidates:
    """Designs scored on the pre-screen's tables and, within its bounds, by the carry of their schematic."""

    def __init__(self, table, schematic, limits, drawer, pool, folder):
        self.table, self.schematic, self.limits = table, schematic, limits
        self.drawer, self.pool, self.folder = drawer, pool, Path(folder)
        self.typical = limits.corners[0]
        self.seen = {}

    def fill(self, designs):
        fresh = [d for d in dict.fromkeys(designs) if d not in self.seen]
        self.table.fill([d.stage for d in fresh], [d.inverter(n) for d in fresh for n, _ in DECODERS])
        for design in fresh:
            self.seen[design] = {"least": self.table.least(design), "width": None, "carry": None, "over": None,
                                 "sampled": None}
        margined = [d for d in fresh if self.seen[d]["least"] is not None and self.seen[d]["least"] >= min(FLOORS)]
        self.table.fill_spread([d.stage for d in margined], [d.inverter(n) for d in margined for n, _ in DECODERS])
        within = []
        for design in margined:
            entry = self.seen[design]
            entry["sampled"] = self.table.sample_margin(design)
            if entry["sampled"] is None or entry["sampled"] < SAMPLE_MARGIN_MV:
                continue
            width = screen_width(design, self.schematic, self.drawer)
            if width is None:
                continue
            currents = self.table.currents(design)
            points = self.limits.nominal
            per_width = max(max(here) for here in currents) / width
            capped = max(max(currents[points.index(p)]) for p in self.limits.corners if p in points)
            excess = max(per_width - self.limits.per_width, (capped - self.limits.current_ua) / width, 0.0)
            entry.update(width=width, per_width=per_width, capped=capped, excess=excess,
                         over=max(currents[points.index(self.limits.aim_point)]) / width > self.limits.aim)
            if not excess:
                within.append(design)
        jobs = [(CELL, self.typical, chain.schematic_netlist(sized(self.schematic, d)),
                 self.folder / f"carry_{len(self.seen):04d}_{k:02d}") for k, d in enumerate(within)]
        for design, carry in zip(within, self.pool.map(carry_on_schematic, jobs)):
            self.seen[design]["carry"] = carry.worst

    def score(self, design, floor):
        """Higher is better: within the bounds and under the aim, then within the bounds, and otherwise
        the least shortfall of the margin, the expected sample margin or the current."""
        entry = self.seen[design]
        if entry["least"] is None:
            return (0, -1e9)
        short = [entry["least"] - floor]
        if entry["sampled"] is not None:
            short.append(entry["sampled"] - SAMPLE_MARGIN_MV)
            if entry["sampled"] >= SAMPLE_MARGIN_MV and entry["width"] is None:
                return (0, -1e6)
        if entry.get("excess"):
            short.append(-entry["excess"])
        worst = min(short)
        if worst < 0 or entry["carry"] is None:
            return (0, min(worst, 0.0))
        return (1 if entry["over"] else 2, -entry["carry"])


def faster(candidates, start, floor, rounds=FASTER_ROUNDS):
    """A climb from start toward a shorter carry, keeping the least margin at floor or above."""
    candidates.fill([start])
    return climb(start, lambda d: candidates.score(d, floor), design_neighbours, candidates.fill, rounds)


def quick_decoder(table, design, decoders, floor):
    """design with INV_e replaced by the inverter of decoders with the greatest drive whose margin is at
    least floor plus E_SLACK_MV, since INV_e is the only decoder on the carry path."""
    fitting = [item for item in decoders
               if (m := table.margin(design.stage, item, 1)) is not None and m >= floor + E_SLACK_MV]
    if not fitting:
        return design
    return replace(design, e=max(fitting, key=lambda item: (item.drive, -item.area, repr(item))))


def shortlist(candidates, found, count=TRIALS, log=None):
    """The fastest designs within the pre-screen's bounds, over climbs at each margin floor, at most
    PER_DESIGN from each climb, taken from each climb in turn."""
    climbs = []
    for floor in FLOORS:
        for design in found[:CLIMBED]:
            before = set(candidates.seen)
            design = quick_decoder(candidates.table, design, candidates.table.decoders, floor)
            end = faster(candidates, design, floor)
            visited = [d for d in candidates.seen if d not in before or d == design]
            good = sorted((d for d in visited if candidates.score(d, floor)[0] > 0),
                          key=lambda d: (-candidates.score(d, floor)[0], -candidates.score(d, floor)[1], repr(d)))
            climbs.append(good[:PER_DESIGN])
            if log:
                entry = candidates.seen[end]
                carry = f"{entry['carry']:.1f} ps" if entry["carry"] else "no carry"
                log(f"pre-screen climb at {floor:g} mV: least margin {entry['least']:.1f} mV, {carry}, {len(good)} within bounds")
    chosen = []
    for place in range(PER_DESIGN):
        for good in climbs:
            if place < len(good) and good[place] not in chosen and len(chosen) < count:
                chosen.append(good[place])
    return [(design, candidates.seen[design]["carry"]) for design in chosen]


START = rules.ROOT / "cells" / f"{CELL}.start.cdl"


def size(cell=CELL, folder=None, workers=None, limits_path=SPECIFICATION, count=TRIALS, start_path=START, log=None):
    """The pre-screen and then every trial, drawn, checked, extracted and measured; returns the trials in order.

    The search starts from the first guess in start_path, which is trial 0, so that its result does not
    depend on the sizes last written into the committed schematic.
    """
    if cell != CELL:
        raise SizingError(f"the sizing loop sizes {CELL}, not {cell}")
    folder = Path(folder or rules.ROOT / "build" / "sizing" / cell)
    limits = bounds(limits_path, cell)
    schematic = cdl.load(start_path, cell)
    start = design_of(schematic)
    drawer = chain.Drawer(cell)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    workers = workers or len(os.sched_getaffinity(0))

    with ProcessPoolExecutor(max_workers=workers) as pool:
        table = Screen(pool, limits.nominal, folder / "screen", limits.samples)
        found = designs(table, start)
        candidates = Candidates(table, schematic, limits, drawer, pool, folder / "screen")
        picked = shortlist(candidates, found, count, log)
        trials = [Trial(0, start)] + [Trial(k + 1, design, predicted) for k, (design, predicted) in enumerate(picked)]

        # draw, check and extract
        jobs = []
        for trial in trials:
            here = folder / f"trial_{trial.index:02d}"
            here.mkdir(parents=True)
            path = here / f"{cell}.cdl"
            path.write_text(render_cdl(sized(schematic, trial.design), f"{cell} at trial {trial.index} of the sizing loop"))
            jobs.append((cell, path, here))
        for trial, outcome in zip(trials, pool.map(prepare, jobs)):
            trial.refused = outcome.get("refused", "")
            trial.width = outcome.get("width")
            trial.drc = outcome.get("drc", "")
            trial.netlist = outcome.get("netlist")

        # the nominal points and the carry
        measured = [t for t in trials if t.status not in ("refused", "drc")]
        level_jobs = [(cell, p, t.netlist, folder / f"trial_{t.index:02d}" / f"levels_{p.key}", t.width, None)
                      for t in measured for p in limits.nominal]
        typical = limits.corners[0]
        carry_jobs = [(cell, typical, t.netlist, folder / f"trial_{t.index:02d}") for t in measured]
        outcomes = list(pool.map(run_levels, level_jobs))
        carries = list(pool.map(run_carry, carry_jobs))
        for (_, point, _, job_folder, _, _), figures in zip(level_jobs, outcomes):
            trials[int(job_folder.parent.name.split("_")[1])].nominal[point] = figures
        for trial, carry in zip(measured, carries):
            trial.carry = carry
            trial.reasons = judge(trial, limits, samples=False)

        # mismatch, for the trials that meet every nominal row
        sampled = [t for t in measured if not t.reasons]
        sample_jobs = [(cell, p, t.netlist, folder / f"trial_{t.index:02d}" / f"sample_{p.key}_{seed}", t.width, seed)
                       for t in sampled for p in limits.samples for seed in SAMPLE_SEEDS]
        for (_, point, _, job_folder, _, _), figures in zip(sample_jobs, pool.map(run_levels, sample_jobs)):
            trials[int(job_folder.parent.name.split("_")[1])].samples.setdefault(point, []).append(figures)
        for trial in sampled:
            trial.reasons = judge(trial, limits)
    return trials, limits


# the table

def columns(limits):
    names = ["trial", "status"] + [f"{name}_{kind}" for name in INVERTERS for kind in ("n", "p")]
    names += ["width_um", "drc", "screen_carry_ps"]
    names += [f"margin_mv_{p.key}" for p in limits.nominal]
    names += ["output_errors_max", "idd_max_ua", "idd_per_width_max", "idd_per_width_aim"]
    names += [f"sample_margin_mv_{p.key}" for p in limits.samples] + ["sample_output_errors"]
    names += [f"sample_spread_mv_{p.key}" for p, _ in limits.spread]
    names += [f"carry_ps_a{a}_b{b}_{edge}" for a, b in SIDES for edge in ("rise", "fall")] + ["carry_ps", "reasons"]
    return names


def table_row(trial, limits):
    sizes = []
    for name in INVERTERS:
        item = trial.design.inverter(name)
        sizes += [f"{item.wn / 1000:.2f}/{item.ln / 1000:.2f}", f"{item.wp / 1000:.2f}/{item.lp / 1000:.2f}"]
    values = [trial.index, trial.status] + sizes
    values += [f"{trial.width:.2f}" if trial.width else "", trial.drc if trial.drc == "pass" else trial.drc or "",
               f"{trial.predicted_ps:.1f}" if trial.predicted_ps else ""]
    if trial.nominal:
        values += [f"{trial.nominal[p]['margin_min_mv']:.1f}" for p in limits.nominal]
        values += [f"{max(f['output_errors'] for f in trial.nominal.values()):.0f}",
                   f"{max(trial.nominal[p]['idd_max_ua'] for p in limits.corners if p in trial.nominal):.2f}",
                   f"{max(f['idd_per_width_max'] for f in trial.nominal.values()):.3f}",
                   f"{trial.nominal[limits.aim_point]['idd_per_width_max']:.3f}"]
    else:
        values += [""] * (len(limits.nominal) + 4)
    if trial.samples:
        values += [f"{min(f['margin_min_mv'] for f in trial.samples[p]):.1f}" for p in limits.samples]
        values.append(f"{sum(f['output_errors'] for drawn in trial.samples.values() for f in drawn):.0f}")
        values += [f"{spread_margin(trial.samples[p])[1]:.1f}" for p, _ in limits.spread]
    else:
        values += ["not run"] * len(limits.samples) + [""] + ["not run"] * len(limits.spread)
    if trial.carry:
        values += [f"{d:.1f}" for d in trial.carry.delays] + [f"{trial.carry.worst:.1f}"]
    else:
        values += [""] * (2 * len(SIDES) + 1)
    values.append("; ".join(trial.reasons) or trial.refused)
    return [str(v) for v in values]


def csv_text(trials, limits, command):
    out = io.StringIO()
    out.write(f"# written by {command}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(columns(limits))
    for trial in trials:
        writer.writerow(table_row(trial, limits))
    return out.getvalue()


def summary(trials, limits):
    chosen = choose(trials, limits)
    counts = {status: sum(t.status == status for t in trials) for status in ("feasible", "infeasible", "drc", "refused")}
    lines = [f"{len(trials)} trials: " + ", ".join(f"{n} {status}" for status, n in counts.items())]
    if chosen:
        lines.append(f"chosen: trial {chosen.index}, {chosen.design.text()}; carry {chosen.carry.worst:.1f} ps,"
                     f" least margin {chosen.least_margin:.1f} mV")
    else:
        near = nearest(trials, limits)
        lines.append("no trial is feasible")
        if near:
            lines.append(f"nearest: trial {near.index}, {near.design.text()}; misses {'; '.join(near.reasons)}")
    return lines


def add_cases(failed, sizes=None, config=None):
    """Each trial that failed DRC as a size case, in the case list and the cases configuration of sign-off."""
    sizes, config = sizes or cases.SIZES, config or cases.CONFIG
    known = {case.name for case in cases.load(sizes)}
    added = []
    text = Path(sizes).read_text()
    for trial in failed:
        values = [getattr(trial.design.inverter(name), size) for name in INVERTERS for size in ("wn", "ln", "wp", "lp")]
        name = f"{CELL}_trial_{'_'.join(str(value) for value in values)}"
        if name in known:
            continue
        lines = ["", "[[case]]", f'name = "{name}"', f'cell = "{CELL}"',
                 f'reason = "a trial of the sizing loop that failed DRC: {trial.drc}"', "[case.widths]"]
        lengths = ["[case.lengths]"]
        for inverter, (nmos, pmos) in INVERTERS.items():
            item = trial.design.inverter(inverter)
            for devices, w, l in ((nmos, item.wn, item.ln), (pmos, item.wp, item.lp)):
                lines += [f"{d} = {w / 1000:.2f}" for d in devices]
                lengths += [f"{d} = {l / 1000:.2f}" for d in devices]
        text += "\n".join(lines + lengths) + "\n"
        added.append(name)
    if added:
        Path(sizes).write_text(text)
        listed = Path(config).read_text()
        head, rest = listed.split("cells = [", 1)
        names, tail = rest.split("]", 1)
        names = names.rstrip().rstrip(",") + "".join(f',\n         "{name}"' for name in added)
        Path(config).write_text(f"{head}cells = [{names}]{tail}")
    return added
