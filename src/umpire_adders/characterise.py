import dataclasses
import itertools
import json
import os
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import measure, spice
from .cells import get as cell_named
from .measure import MeasureError, Wave
from .rules import ROOT
from .spice import SpiceError

LIMITS = ROOT / "signoff" / "umpire.limits.toml"

# the kit's 7 by 7 grid, in ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

LEAD = 0.1
PROBE_WINDOW = 40.0
PROBE_STEP = 0.01
FINE_STEP = 0.001
SETTLE_FACTOR = 3.0
STEP_DIVISOR = 8.0
CAPACITANCE_POINT = (0, 0)
# a transient that ngspice aborts at one of its breakpoints runs once more with this share of its step
RETRY_STEP = 0.99


@dataclass(frozen=True)
class Settings:
    """The time step of every transient, and how the deck sets up each one.

    The maximum step of a sweep is the fastest output slew at its load over STEP_DIVISOR, no less than
    FINE_STEP, and with settle_share no less than the expected delay plus slew at its load over that
    share. The probes at the largest and the least load take probe_steps. options, where given, are
    ngspice's truncation-error options, refine divides every step, and reparse has ngspice parse the
    netlist again before each transient.
    """

    name: str
    probe_steps: tuple
    settle_share: float = 0.0
    options: tuple = ()
    refine: float = 1.0
    reparse: bool = True

    def probe_step(self, large):
        return round(self.probe_steps[0 if large else 1] / self.refine, 6)


# the step before the adaptive one: every maximum step fixed by the output's fastest slew, at ngspice's own tolerances
FIXED = Settings("fixed", (PROBE_STEP, FINE_STEP))
# ten times finer than FIXED, which the reference comparison holds every table to
REFERENCE = dataclasses.replace(FIXED, name="reference", refine=10.0)
# the step that the local truncation error chooses, with a charge tolerance that a femtofarad node can meet
ADAPTIVE = Settings("adaptive", (0.1, 0.1), settle_share=4.0, options=(("chgtol", "1e-17"), ("trtol", "0.5")),
                    reparse=False)
SETTINGS = {item.name: item for item in (ADAPTIVE, FIXED, REFERENCE)}


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"{self.name}_{volts}V_{self.temp:g}C"


def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners of {path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise CharacteriseError(f"unknown corner {name}; the specification names {', '.join(known)}")
    return known[name]


@dataclass(frozen=True)
class Arc:
    """One input's edges with the other inputs held, and the outputs that follow it."""

    pin: str
    side: tuple
    moves: tuple

    @property
    def when(self):
        return "&".join(name if value else f"!{name}" for name, value in self.side)

    @property
    def label(self):
        return "_".join([self.pin] + [f"{name}{value}" for name, value in self.side])

    def __str__(self):
        held = ", ".join(f"{name}={value}" for name, value in self.side)
        return f"{self.pin} with {held}" if held else self.pin


def arcs(cell):
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            low = cell.evaluate_all({**dict(side), pin: 0})
            high = cell.evaluate_all({**dict(side), pin: 1})
            moves = tuple((output, high[output] == 1) for output in cell.outputs if low[output] != high[output])
            found.append(Arc(pin, side, moves))
    return found


def netlist_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist {path}; run the extract step first")
    try:
        return spice.subckt_ports(path.read_text(), name)
    except SpiceError as error:
        raise CharacteriseError(f"{path}: {error}") from None


@dataclass(frozen=True)
class Point:
    """One grid point's transient: both edges of the input, each followed by a hold of window ns."""

    slew: float
    load: float
    window: float
    step: float
    name: str

    @property
    def ramp(self):
        return self.slew / (measure.SLEW_HIGH - measure.SLEW_LOW)

    @property
    def stop(self):
        return LEAD + 2 * (self.ramp + self.window)

    def breakpoints(self):
        """The corners of the input's ramps and the stop time, in ns."""
        middle = LEAD + self.ramp + self.window
        return (LEAD, LEAD + self.ramp, middle, middle + self.ramp, self.stop)

    def tran(self):
        return f"tran {self.step:.12g}n {self.stop:.12g}n 0 {self.step:.12g}n"

    def windows(self):
        middle = LEAD + self.ramp + self.window
        return (LEAD, middle), (middle, self.stop)


def transient_deck(cell, corner, netlist, ports, arc, points, options=(), reparse=True):
    """One transient for each point; with reparse, ngspice parses the netlist again before each of them.

    Without reparse, alter sets the input's ramp and the loads before each transient, which keeps the
    circuit that ngspice has set up, the device models among it.
    """
    side = dict(arc.side)
    lines = [f"* {cell.name}: {arc} at {corner.name}"]
    lines += spice.model_lines(corner.process, corner.vdd, corner.temp)
    if options:
        lines.append(".option " + " ".join(f"{name}={value}" for name, value in options))
    if reparse:
        lines += [f".include {netlist}", ".param ramp=1n load=1f hold=1n", "Vsupply VDD 0 {vdd}", "Vground VSS 0 0",
                  f"V{arc.pin} {arc.pin} 0 PWL(0 0 {LEAD}n 0 {{{LEAD}n+ramp}} {{vdd}} {{{LEAD}n+ramp+hold}} {{vdd}}"
                  f" {{{LEAD}n+2*ramp+hold}} 0)"]
        loads = "{load}"
    else:
        lines += [f".include {netlist}", "Vsupply VDD 0 {vdd}", "Vground VSS 0 0",
                  f"V{arc.pin} {arc.pin} 0 PWL({_corners(points[0], corner.vdd)})"]
        loads = f"{points[0].load:.12g}p"
    lines += [f"V{name} {name} 0 {'{vdd}' if side[name] else 0}" for name in side]
    lines += [f"Cload_{output} {output} 0 {loads}" for output in cell.outputs]
    lines += [f"xdut {' '.join(ports)} {cell.name}", ".control"]
    vectors = " ".join([f"v({arc.pin})"] + [f"v({output})" for output in cell.outputs]
                       + ["i(vsupply)", f"i(v{arc.pin})"])
    for point in points:
        if reparse:
            lines += [f"alterparam ramp={point.ramp:.12g}n", f"alterparam load={point.load:.12g}p",
                      f"alterparam hold={point.window:.12g}n", "reset"]
        else:
            lines += [f"alter @v{arc.pin.lower()}[pwl] = [ {_corners(point, corner.vdd)} ]"]
            lines += [f"alter cload_{output.lower()} = {point.load:.12g}p" for output in cell.outputs]
        lines += [point.tran(), f"wrdata {point.name} {vectors}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _corners(point, vdd):
    """The input's piecewise-linear wave of a point: low, a rising ramp, the hold, and a falling ramp."""
    times = (0.0,) + point.breakpoints()[:4]
    levels = (0, 0, vdd, vdd, 0)
    return " ".join(f"{time:.12g}n {level:g}" for time, level in zip(times, levels))


def leakage_deck(cell, corner, netlist, ports, states):
    lines = [f"* {cell.name}: supply current at rest at {corner.name}"]
    lines += spice.model_lines(corner.process, corner.vdd, corner.temp)
    lines += [f".include {netlist}", ".param " + " ".join(f"level_{name}=0" for name in cell.inputs),
              "Vsupply VDD 0 {vdd}", "Vground VSS 0 0"]
    lines += [f"V{name} {name} 0 {{level_{name}}}" for name in cell.inputs]
    lines += [f"xdut {' '.join(ports)} {cell.name}", ".control"]
    for index, state in enumerate(states):
        lines += [f"alterparam level_{name}={corner.vdd if state[name] else 0:g}" for name in cell.inputs]
        lines += ["reset", "op", f"wrdata state_{index}.txt i(vsupply)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Estimate:
    """Delay and slew of an arc at the grid's least and largest load, from the fastest input edge."""

    slowest: dict = field(default_factory=dict)
    fastest: dict = field(default_factory=dict)

    def add(self, load, delay, slew):
        previous = self.slowest.get(load, 0.0)
        self.slowest[load] = max(previous, delay + slew)
        self.fastest[load] = min(self.fastest.get(load, slew), slew)

    def _between(self, table, load):
        low, high = LOADS[0], LOADS[-1]
        if low not in table or high not in table:
            raise CharacteriseError("the probe runs gave no estimate at both ends of the load range")
        share = (load - low) / (high - low)
        return table[low] + share * (table[high] - table[low])

    @staticmethod
    def _hold(slew, slowest):
        ramp = slew / (measure.SLEW_HIGH - measure.SLEW_LOW)
        return round(ramp + SETTLE_FACTOR * max(slowest, 0.0), 3)

    def window(self, slew, load):
        return self._hold(slew, self._between(self.slowest, load))

    def window_at_largest_load(self, slew):
        return self._hold(slew, self.slowest[LOADS[-1]])

    def step(self, load, settings=ADAPTIVE):
        step = max(FINE_STEP, self._between(self.fastest, load) / STEP_DIVISOR)
        if settings.settle_share:
            step = max(step, self._between(self.slowest, load) / settings.settle_share)
        return round(round(step, 4) / settings.refine, 6)


@dataclass
class Job:
    cell: object
    corner: Corner
    folder: Path
    deck: str
    arc: Arc = None
    points: tuple = ()
    states: tuple = ()
    statics: tuple = ()


def _where(job, point):
    return (f"{job.cell.name} at {job.corner.name}, arc {job.arc}, slew {point.slew:g} ns, load {point.load:g} pF")


def measure_point(job, point, folder):
    """Delays, slews and energies of both edges of one grid point, and the input's charge."""
    cell, arc, vdd = job.cell, job.arc, job.corner.vdd
    columns = spice.read_columns(folder / point.name, 3 + len(cell.outputs))
    waves = [Wave.of(name, column) for name, column in
             zip([arc.pin, *cell.outputs, "supply", "input"], columns)]
    source = waves[0]
    outputs = dict(zip(cell.outputs, waves[1:-2]))
    supply = Wave(waves[-2].name, waves[-2].times, tuple(-v for v in waves[-2].values))
    drive = waves[-1]
    where = _where(job, point)
    if abs(source.times[-1] - point.stop * 1e-9) > 1e-15 + 1e-6 * point.stop * 1e-9:
        raise MeasureError(f"{where}: the run stops at {source.times[-1]:.4g} s, not at {point.stop:g} ns")

    result = {}
    for rising_input, (start, end) in zip((True, False), point.windows()):
        start, end = start * 1e-9, end * 1e-9
        found = source.crossings(measure.DELAY_LEVEL * vdd, rising_input, start, end)
        if len(found) != 1:
            raise MeasureError(f"{where}: the input crosses half the supply {len(found)} times in one edge")
        switch = found[0]
        edges = {}
        charged = 0.0
        for output, positive in arc.moves:
            rising = rising_input == positive
            edges[output] = (rising, measure.edge(outputs[output], vdd, rising, start, end, where, smooth=True))
            charged += point.load * 1e-12 if rising else 0.0
        if job.statics:
            low, high = job.statics
            before, after = (low, high) if rising_input else (high, low)
            energy = measure.switching_energy(supply, vdd, start, switch, end, charged, before, after)
        else:
            energy = None
        drawn = measure.charge(drive, start, end)
        result["rise" if rising_input else "fall"] = {
            "outputs": {output: {"rising": rising, "delay": (e.time - switch) * 1e9, "slew": e.slew * 1e9}
                        for output, (rising, e) in edges.items()},
            "energy": None if energy is None else energy * 1e12 / max(len(edges), 1),
            "capacitance": (-drawn if rising_input else drawn) / vdd * 1e12,
        }
    return result


ABORTED = re.compile(r"timestep too small; time = (\S+?),", re.IGNORECASE)


def retry_aborted(job, error):
    """The job with each transient that ngspice aborted at one of its breakpoints given a step 1% shorter.

    ngspice 45 can report a time step too small of about 1e-23 s on reaching a breakpoint of the input
    or the stop time, and abort a transient whose waves are complete up to there. It did so where the
    breakpoint lay a whole or half number of maximum steps after the one before it, and the same
    transient ran clean with its maximum step 1% shorter. An abort at any other time raises the error
    again.
    """
    log = job.folder / "ngspice.log"
    aborted = [float(time) for time in ABORTED.findall(log.read_text())] if log.is_file() else []
    if not job.points or not aborted:
        raise error

    def at(point, time):
        return any(abs(time - corner * 1e-9) <= 1e-6 * corner * 1e-9 for corner in point.breakpoints())

    if not all(any(at(point, time) for point in job.points) for time in aborted):
        raise error
    points = tuple(dataclasses.replace(point, step=round(point.step * RETRY_STEP, 8))
                   if any(at(point, time) for time in aborted) else point for point in job.points)
    lines = job.deck.split("\n")
    places = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(places) != len(points):
        raise error
    for index, point in zip(places, points):
        lines[index] = point.tran()
    return dataclasses.replace(job, deck="\n".join(lines), points=points)


def run_job(job):
    try:
        run = spice.run(job.deck, job.folder)
    except SpiceError as error:
        job = retry_aborted(job, error)
        run = spice.run(job.deck, job.folder)
    if job.states:
        currents = []
        for index in range(len(job.states)):
            (column,) = spice.read_columns(job.folder / f"state_{index}.txt", 1)
            currents.append(-column[0][1])
        return {"currents": currents, "seconds": run.seconds}
    points = [measure_point(job, point, job.folder) for point in job.points]
    return {"points": points, "seconds": run.seconds}


def pool_size():
    return len(os.sched_getaffinity(0))


def _run_all(jobs, workers):
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        return list(pool.map(run_job, jobs))


@dataclass
class Plan:
    cell: object
    corner: Corner
    netlist: Path
    ports: tuple
    folder: Path
    arcs: list
    settings: Settings = ADAPTIVE
    estimates: dict = field(default_factory=dict)
    transients: int = 0
    seconds: float = 0.0

    def job(self, arc, stage, points, statics=()):
        folder = self.folder / stage / arc.label
        deck = transient_deck(self.cell, self.corner, self.netlist, self.ports, arc, points, self.settings.options,
                              self.settings.reparse)
        return Job(self.cell, self.corner, folder, deck, arc, tuple(points), statics=tuple(statics))


def static_currents(cell, arc, currents):
    """The supply current at rest with an arc's input low and with it high, from the operating points."""
    order = [tuple(sorted(state.items())) for state in states(cell)]
    side = dict(arc.side)
    return tuple(currents[order.index(tuple(sorted({**side, arc.pin: level}.items())))] for level in (0, 1))


def characterise(cells, corner_names, build=ROOT / "build", workers=None, settings=ADAPTIVE, char=None, only=None):
    """Characterise cells at corners, and return one result for each corner and cell.

    The runs go to char (build/char by default); only, where given, names the one arc to run, by its label.
    """
    workers = min(workers or pool_size(), pool_size())
    chosen = [corner(name) for name in corner_names]
    char = Path(char) if char else build / "char"
    plans = []
    for item in chosen:
        for cell in cells:
            netlist = build / "extracted" / f"{cell.name}.spice"
            ports = netlist_ports(netlist, cell.name)
            if sorted(ports) != sorted(cell.ports):
                raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} differ from the cell's {' '.join(cell.ports)}")
            chosen_arcs = [arc for arc in arcs(cell) if only in (None, arc.label)]
            if not chosen_arcs:
                raise CharacteriseError(f"{cell.name} has no arc {only}")
            plans.append(Plan(cell, item, netlist.resolve(), ports, char / item.name / cell.name, chosen_arcs, settings))

    # a waveform left by an earlier run must never stand in for one that this run failed to write
    for plan in plans:
        shutil.rmtree(plan.folder, ignore_errors=True)

    # probe at the largest load, with a long window
    probes = []
    for plan in plans:
        for arc in plan.arcs:
            if arc.moves:
                point = Point(SLEWS[0], LOADS[-1], PROBE_WINDOW, settings.probe_step(True), "probe.txt")
                probes.append((plan, arc, plan.job(arc, "probe_large", [point])))
    leakage = [Job(plan.cell, plan.corner, plan.folder / "leakage",
                   leakage_deck(plan.cell, plan.corner, plan.netlist, plan.ports, states(plan.cell)),
                   states=tuple(states(plan.cell))) for plan in plans]
    results = _run_all([job for _, _, job in probes] + leakage, workers)
    for (plan, arc, job), result in zip(probes, results):
        _estimate(plan, arc, LOADS[-1], result)
    leakage_results = results[len(probes):]

    # probe at the least load, which also gives each input's charge
    probes = []
    for plan in plans:
        widest = max((plan.estimates[arc].window_at_largest_load(SLEWS[0]) for arc in plan.arcs if arc.moves),
                     default=PROBE_WINDOW)
        for arc in plan.arcs:
            window = plan.estimates[arc].window_at_largest_load(SLEWS[0]) if arc.moves else widest
            point = Point(SLEWS[CAPACITANCE_POINT[0]], LOADS[CAPACITANCE_POINT[1]], window, settings.probe_step(False),
                          "probe.txt")
            probes.append((plan, arc, plan.job(arc, "probe_small", [point])))
    results = _run_all([job for _, _, job in probes], workers)
    capacitance = {}
    for (plan, arc, job), result in zip(probes, results):
        if arc.moves:
            _estimate(plan, arc, LOADS[0], result)
        else:
            plan.transients += 1
            plan.seconds += result["seconds"]
        capacitance.setdefault(id(plan), []).append((arc, result["points"][0]))

    # sweep the grid, one process for each arc and side state
    sweeps = []
    for plan, leakage in zip(plans, leakage_results):
        for arc in plan.arcs:
            if not arc.moves:
                continue
            estimate = plan.estimates[arc]
            points = [Point(slew, load, estimate.window(slew, load), estimate.step(load, settings), f"point_{i}_{j}.txt")
                      for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)]
            statics = static_currents(plan.cell, arc, leakage["currents"])
            sweeps.append((plan, arc, plan.job(arc, "sweep", points, statics)))
    results = _run_all([job for _, _, job in sweeps], workers)

    outcome = []
    for index, plan in enumerate(plans):
        swept = [(arc, result) for (owner, arc, _), result in zip(sweeps, results) if owner is plan]
        for _, result in swept:
            plan.transients += len(result["points"])
            plan.seconds += result["seconds"]
        outcome.append(summary(plan, swept, capacitance[id(plan)], leakage_results[index]))
    return outcome


def states(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def _estimate(plan, arc, load, result):
    plan.transients += 1
    plan.seconds += result["seconds"]
    estimate = plan.estimates.setdefault(arc, Estimate())
    point = result["points"][0]
    for edge in (point["rise"], point["fall"]):
        for figures in edge["outputs"].values():
            estimate.add(load, figures["delay"], figures["slew"])


def _table(points, key, output, rising):
    rows = []
    for i in range(len(SLEWS)):
        row = []
        for j in range(len(LOADS)):
            point = points[i * len(LOADS) + j]
            for edge in point.values():
                figures = edge["outputs"].get(output)
                if figures and figures["rising"] == rising:
                    row.append(edge["energy"] if key == "energy" else figures[key])
        rows.append(row)
    return rows


def summary(plan, swept, charges, leakage):
    cell, item = plan.cell, plan.corner
    timing = []
    for arc, result in swept:
        for output, positive in arc.moves:
            entry = {"pin": arc.pin, "output": output, "side": dict(arc.side), "when": arc.when,
                     "sense": "positive_unate" if positive else "negative_unate"}
            for name, rising in (("rise", True), ("fall", False)):
                entry[f"cell_{name}"] = _table(result["points"], "delay", output, rising)
                entry[f"{name}_transition"] = _table(result["points"], "slew", output, rising)
                entry[f"{name}_power"] = _table(result["points"], "energy", output, rising)
            timing.append(entry)
    capacitance = {}
    for arc, point in charges:
        pin = capacitance.setdefault(arc.pin, {"rise": [], "fall": []})
        pin["rise"].append(point["rise"]["capacitance"])
        pin["fall"].append(point["fall"]["capacitance"])
    for pin, values in capacitance.items():
        for edge, found in values.items():
            if min(found) <= 0:
                raise CharacteriseError(f"{cell.name} at {item.name}: pin {pin} draws no charge on its {edge}")
    leakage_power = [{"state": state, "power": current * item.vdd * 1e9}
                     for state, current in zip(states(cell), leakage["currents"])]
    plan.seconds += leakage["seconds"]
    return {"cell": cell.name, "corner": item.name, "process": item.process, "vdd": item.vdd, "temp": item.temp,
            "slews": list(SLEWS), "loads": list(LOADS), "timing": timing, "capacitance": capacitance,
            "leakage": leakage_power, "transients": plan.transients, "seconds": round(plan.seconds, 2),
            "transient_seconds": round(plan.seconds - leakage["seconds"], 2)}


def write(result, char=ROOT / "build" / "char"):
    path = Path(char) / result["corner"] / result["cell"] / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path


def read(cell, corner_name, char=ROOT / "build" / "char"):
    path = Path(char) / corner_name / cell / "result.json"
    if not path.is_file():
        raise CharacteriseError(f"no characterisation of {cell} at {corner_name}: {path} is missing")
    return json.loads(path.read_text())


ERRORS = (CharacteriseError, MeasureError, SpiceError)


COST_CELL = "um_fa_gla_1"
# CI with A low and B high: the carry arc, whose sum settles last
COST_ARC = "CI_A0_B1"


@dataclass(frozen=True)
class Cost:
    settings: str
    transients: int
    seconds: float

    @property
    def each(self):
        return self.seconds / self.transients


COST_ROUNDS = 3


def arc_cost(corner_name, build=ROOT / "build", order=(FIXED, ADAPTIVE), rounds=COST_ROUNDS):
    """Core-seconds of the cost arc's transients under each settings, one process at a time.

    The settings take turns for a number of rounds, and each keeps its least time, because the
    speed of one core on a shared machine drifts by a fifth or more within a minute. The operating
    points of the leakage run with every arc but are no transient, so their time is left out.
    """
    cell = cell_named(COST_CELL)
    least = {}
    for _ in range(rounds):
        for settings in order:
            char = build / "char" / "cost" / settings.name
            (result,) = characterise([cell], [corner_name], build=build, workers=1, settings=settings, char=char,
                                     only=COST_ARC)
            found = Cost(settings.name, result["transients"], result["transient_seconds"])
            if settings.name not in least or found.seconds < least[settings.name].seconds:
                least[settings.name] = found
    return [least[settings.name] for settings in order]
