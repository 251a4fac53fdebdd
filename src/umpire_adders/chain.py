import csv
import io
import os
import random
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import cdl, characterise, generators, liberty, measure, rules, spice, template
from .layout import LayoutError
from .liberty import LibertyError
from .measure import MeasureError, Wave
from .spice import SpiceError

CELL = "um_fa_mirror_1"
TYPICAL = "tt"
PORTS = ("A", "B", "CI", "S", "CO", "VDD", "VSS")
SIDE = (("A", 1), ("B", 0))

# the bench, in ns
BITS = 8
FIRST_BIT = 1
LAST_BIT = 7
SLEW_BIT = 4
LEAD = 0.1
RAMP = 0.1
HOLD = 4.0
# a GLA bit takes about 0.7 ns, so its chain needs longer to settle
HOLDS = {"um_fa_gla_1": 8.0}
STEP = 0.005
WAVES = "chain.txt"

# the search, widths in nm
GROUPS = {
    "carry_ci_n": ("MNCCI",),
    "carry_ci_p": ("MPCCI",),
    "carry_parallel_n": ("MNCA2", "MNCB2"),
    "carry_parallel_p": ("MPCA2", "MPCB2"),
    "carry_series_n": ("MNCA1", "MNCB1"),
    "carry_series_p": ("MPCA1", "MPCB1"),
}
SUM = {"sum_n": "MNS", "sum_p": "MPS"}
FIXED = ("MNCO", "MPCO", "MNS", "MPS")
VARIABLES = tuple(GROUPS) + tuple(SUM)
GRID = 10
LEAST = 150
WIDEST = {"nmos": 960, "pmos": 1240}
# the most sites each static adder may take: the mirror adder's area goal, and the Hampel adder's
# first guess, whose two extra breaks cost it two sites
SITES = {"um_fa_mirror_1": 17, "um_fa_hampel_1": 19}
TARGETS = {"um_fa_mirror_1": "make size-chain", "um_fa_hampel_1": "make size-chain-hampel"}
SURVEY = 31
SEED = 1
ROUNDS = 12
FIRST_STEP = 160
TIE = 1e-4
WORKERS = 4
NEXT = 3


class ChainError(Exception):
    pass


def delay_a_bit(times):
    """The CI to CO delay of one bit, from the 50% times of CO of every bit in ns."""
    if len(times) != BITS:
        raise ChainError(f"{len(times)} CO times, not {BITS}")
    delay = (times[LAST_BIT] - times[FIRST_BIT]) / (LAST_BIT - FIRST_BIT)
    if delay <= 0:
        raise ChainError(f"CO of bit {LAST_BIT} does not follow CO of bit {FIRST_BIT}")
    return delay


@dataclass(frozen=True)
class Chain:
    """The 50% times of CO of every bit and the slews at CO of SLEW_BIT, in ns."""

    rise_times: tuple
    fall_times: tuple
    rise_slew: float
    fall_slew: float
    seconds: float = field(default=0.0, compare=False)

    @property
    def rise_delay(self):
        return delay_a_bit(self.rise_times)

    @property
    def fall_delay(self):
        return delay_a_bit(self.fall_times)

    @property
    def figure(self):
        return max(self.rise_delay, self.fall_delay)


def stop_time(hold=HOLD):
    return LEAD + 2 * (RAMP + hold)


def chain_deck(cell, corner, netlist, ports, hold=HOLD):
    if sorted(ports) != sorted(PORTS):
        raise ChainError(f"subckt {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    fall = LEAD + RAMP + hold
    lines = [f"* {cell}: carry chain of {BITS} bits at {corner.name}"]
    lines += spice.model_lines(corner.process, corner.vdd, corner.temp)
    lines += [f".include {netlist}", "Vsupply VDD 0 {vdd}", "Vground VSS 0 0", "Va a 0 {vdd}", "Vb b 0 0",
              f"Vcarry c0 0 PWL(0 0 {LEAD:.6g}n 0 {LEAD + RAMP:.6g}n {{vdd}} {fall:.6g}n {{vdd}}"
              f" {fall + RAMP:.6g}n 0)"]

    # the last cell only loads the last bit
    for bit in range(BITS + 1):
        nets = {"A": "a", "B": "b", "CI": f"c{bit}", "S": f"s{bit}", "CO": f"c{bit + 1}", "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"x{bit} {' '.join(nets[port] for port in ports)} {cell}")

    vectors = " ".join(f"v(c{bit})" for bit in range(BITS + 1))
    lines += [".control", f"tran {STEP:.6g}n {stop_time(hold):.6g}n 0 {STEP:.6g}n", f"wrdata {WAVES} {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_chain(path, vdd, seconds=0.0, hold=HOLD):
    """The chain's figures from the waves ngspice wrote, CI of bit 0 first and then CO of every bit."""
    path = Path(path)
    names = ["CI of bit 0"] + [f"CO of bit {bit}" for bit in range(BITS)]
    try:
        columns = spice.read_columns(path, len(names))
        waves = [Wave.of(name, column) for name, column in zip(names, columns)]
    except (SpiceError, MeasureError) as error:
        raise ChainError(str(error)) from None
    stop = stop_time(hold) * 1e-9
    if abs(waves[0].times[-1] - stop) > 1e-6 * stop:
        raise ChainError(f"{path}: the run stops at {waves[0].times[-1]:.4g} s, not at {stop_time(hold):g} ns")

    middle = (LEAD + RAMP + hold) * 1e-9
    found = {}
    for rising, start, end in ((True, 0.0, middle), (False, middle, stop)):
        sense = "rise" if rising else "fall"
        edges = []
        window = f"between {start * 1e9:g} and {end * 1e9:g} ns"
        for wave in waves:
            passes = wave.crossings(measure.DELAY_LEVEL * vdd, rising, start, end)
            if len(passes) != 1:
                how = f"does not {sense} through" if not passes else f"{sense}s {len(passes)} times through"
                raise ChainError(f"{path}: {wave.name} {how} half the supply {window}")
            try:
                edges.append(measure.edge(wave, vdd, rising, start, end, str(path)))
            except MeasureError as error:
                raise ChainError(f"{error} {window}") from None
        for bit in range(BITS):
            if edges[bit + 1].time <= edges[bit].time:
                raise ChainError(f"{path}: {names[bit + 1]} passes half the supply before {names[bit]} on the {sense}")
        found[sense] = (tuple(e.time * 1e9 for e in edges[1:]), edges[1 + SLEW_BIT].slew * 1e9)
    return Chain(found["rise"][0], found["fall"][0], found["rise"][1], found["fall"][1], seconds)


def schematic_netlist(schematic):
    """A schematic as an ngspice subckt, each device an instance of the kit's model subckt."""
    lines = [f"* {schematic.name} from its schematic", f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    for d in schematic.devices.values():
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"w={d.w_nm / 1000:g}u l={d.l_nm / 1000:g}u")
    lines += [".ends", ""]
    return "\n".join(lines)


def measure_chain(cell, netlist, folder, corner=None):
    """Run the chain on a schematic (.cdl) or a netlist in its own folder."""
    corner = corner or characterise.corner(TYPICAL)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    netlist = Path(netlist)
    if netlist.suffix.lower() == ".cdl":
        schematic = cdl.load(netlist, cell)
        netlist = folder / f"{cell}.spice"
        netlist.write_text(schematic_netlist(schematic))
    try:
        text = netlist.read_text()
    except OSError:
        raise ChainError(f"cannot read the netlist {netlist}") from None
    try:
        ports = spice.subckt_ports(text, cell)
    except SpiceError as error:
        raise ChainError(f"{netlist}: {error}") from None
    hold = HOLDS.get(cell, HOLD)
    run = spice.run(chain_deck(cell, corner, netlist.resolve(), ports, hold), folder)
    return read_chain(folder / WAVES, corner.vdd, run.seconds, hold)


@dataclass(frozen=True)
class LibertyBit:
    """One bit's CI to CO delays from a Liberty table, with the slews and loads looked up, in ns and pF."""

    rise: float
    fall: float
    rise_slew: float
    fall_slew: float
    rise_load: float
    fall_load: float


def _numbers(value, what):
    text = ",".join(value) if isinstance(value, list) else str(value)
    try:
        found = [float(item) for item in text.split(",")]
    except ValueError:
        raise LibertyError(f"{what} holds a value that is not a number") from None
    if len(found) < 2 or any(b <= a for a, b in zip(found, found[1:])):
        raise LibertyError(f"{what} does not rise through two values or more")
    return found


def when_state(text, what):
    """The pin values of a Liberty `when`, which must be a product of pins and inverted pins."""
    state = {}
    for term in re.split(r"[&*]", text):
        found = re.fullmatch(r"\s*(!?)\s*(\w+)\s*('?)\s*", term)
        if not found:
            raise LibertyError(f"{what}: cannot read the condition {text!r}")
        inverted = bool(found.group(1)) != bool(found.group(3))
        name = found.group(2)
        if name in state:
            raise LibertyError(f"{what}: the condition {text!r} names {name} twice")
        state[name] = 0 if inverted else 1
    return state


def _index(table, library, name, what):
    if name in table.attributes:
        return _numbers(table.attributes[name], f"{what} {name}")
    templates = library.find("lu_table_template", table.args[0]) if table.args else []
    if len(templates) != 1 or name not in templates[0].attributes:
        raise LibertyError(f"{what} has no {name} and no template that gives it")
    return _numbers(templates[0].attributes[name], f"{what} {name}")


def _segment(axis, value):
    """The index of the axis interval that holds value, the first or last one outside the axis."""
    for i in range(len(axis) - 2, -1, -1):
        if axis[i] <= value:
            return i
    return 0


def bilinear(slews, loads, values, slew, load):
    """A table value at one slew and load, extrapolated from the edge cells outside the table as STA does."""
    i, j = _segment(slews, slew), _segment(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def liberty_bit(result, path=None, cell=CELL, side=SIDE):
    """The Liberty CI to CO delays of one bit at the chain's CO slew and one CI pin's load.

    The library is the committed typical one unless path names another.
    """
    path = path or liberty.library_path(rules.ROOT / "views" / "lib", characterise.corner(TYPICAL))
    library = liberty.read(path)
    where = f"{path}: {cell}"
    group = library.find("cell", cell)
    if len(group) != 1:
        raise LibertyError(f"{path} has no cell {cell}")
    group = group[0]
    output = liberty.only(group, "pin", "CO", where)
    carry_in = liberty.only(group, "pin", "CI", where)

    wanted = dict(side)
    arcs = [timing for timing in output.find("timing") if timing.attributes.get("related_pin") == "CI"
            and "when" in timing.attributes and when_state(timing.attributes["when"], where) == wanted]
    label = "&".join(name if value else f"!{name}" for name, value in side)
    if len(arcs) != 1:
        raise LibertyError(f"{where} has {len(arcs)} CI to CO arcs when {label}, not one")
    arc = arcs[0]
    what = f"{where}, CI to CO when {label}"
    if arc.attributes.get("timing_sense") != "positive_unate":
        raise LibertyError(f"{what} is {arc.attributes.get('timing_sense')}, not positive_unate")

    found = {}
    derate = liberty.attribute(library, "slew_derate_from_library", path)
    for edge, slew in (("rise", result.rise_slew), ("fall", result.fall_slew)):
        lower = liberty.attribute(library, f"slew_lower_threshold_pct_{edge}", path)
        upper = liberty.attribute(library, f"slew_upper_threshold_pct_{edge}", path)
        index_slew = slew * (upper - lower) / (100 * (measure.SLEW_HIGH - measure.SLEW_LOW)) / derate
        if f"{edge}_capacitance" in carry_in.attributes:
            load = liberty.attribute(carry_in, f"{edge}_capacitance", f"{where}, pin CI")
        else:
            load = liberty.attribute(carry_in, "capacitance", f"{where}, pin CI")
        table = liberty.only(arc, f"cell_{edge}", None, what)
        slews = _index(table, library, "index_1", f"{what}, cell_{edge}")
        loads = _index(table, library, "index_2", f"{what}, cell_{edge}")
        values = liberty.table_values(table)
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise LibertyError(f"{what}: cell_{edge} is not {len(slews)} by {len(loads)}")
        found[edge] = (bilinear(slews, loads, values, index_slew, load), index_slew, load)
    rise, fall = found["rise"], found["fall"]
    return LibertyBit(rise[0], fall[0], rise[1], fall[1], rise[2], fall[2])


def kind(variable):
    return "nmos" if variable.endswith("_n") else "pmos"


def snap(variable, width):
    return min(max(round(width / GRID) * GRID, LEAST), WIDEST[kind(variable)])


def groups(schematic):
    """The devices of each width variable, with every device in a group or held at its size."""
    members = {name: list(devices) for name, devices in GROUPS.items()}
    grouped = {device for devices in GROUPS.values() for device in devices}
    for name in SUM:
        members[name] = []
    for device in schematic.devices:
        if device in FIXED or device in grouped:
            continue
        gate = next((name for name, prefix in SUM.items() if device.startswith(prefix)), None)
        if gate is None:
            raise ChainError(f"{schematic.name}: {device} belongs to no group of the search")
        members[gate].append(device)
    for name, devices in members.items():
        if not devices:
            raise ChainError(f"{schematic.name} has no device in the group {name}")
        for device in devices:
            if schematic.device(device).kind != kind(name):
                raise ChainError(f"{schematic.name}: {device} of the group {name} is not {kind(name)}")
    for device in FIXED:
        schematic.device(device)
    return {name: tuple(devices) for name, devices in members.items()}


def start_point(schematic, members):
    point = []
    for name in VARIABLES:
        widths = {schematic.device(device).w_nm for device in members[name]}
        if len(widths) != 1:
            raise ChainError(f"{schematic.name}: the group {name} has widths {sorted(widths)} nm, not one")
        width = widths.pop()
        if snap(name, width) != width:
            raise ChainError(f"{schematic.name}: the group {name} is {width} nm wide, off the {GRID} nm grid"
                             f" or outside {LEAST} to {WIDEST[kind(name)]} nm")
        point.append(width)
    return tuple(point)


def sized(schematic, members, point):
    devices = dict(schematic.devices)
    for name, width in zip(VARIABLES, point):
        for device in members[name]:
            devices[device] = replace(devices[device], w_nm=width)
    return cdl.Subckt(schematic.name, list(schematic.ports), devices)


def total_width(schematic):
    return sum(d.w_nm for d in schematic.devices.values())


def render_cdl(schematic):
    lines = [f"* {schematic.name} at trial sizes of the chain search",
             f".SUBCKT {schematic.name} {' '.join(schematic.ports)}"]
    lines += [f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} w={d.w_nm / 1000:g}u l={d.l_nm / 1000:g}u"
              for d in schematic.devices.values()]
    lines += [".ENDS", ""]
    return "\n".join(lines)


def survey_points(count, seed=SEED):
    """A Latin hypercube over the width bounds, with each point at the middle of its strata."""
    generator = random.Random(seed)
    columns = []
    for name in VARIABLES:
        strata = list(range(count))
        generator.shuffle(strata)
        span = WIDEST[kind(name)] - LEAST
        columns.append([snap(name, LEAST + (stratum + 0.5) / count * span) for stratum in strata])
    return [tuple(column[i] for column in columns) for i in range(count)]


def moves(center, step):
    """Each width's step up and down from center, as the width's index and the point."""
    found = []
    for index, name in enumerate(VARIABLES):
        for sign in (1, -1):
            point = center[:index] + (snap(name, center[index] + sign * step),) + center[index + 1:]
            if point != center:
                found.append((index, point))
    return found


@dataclass
class Trial:
    index: int
    stage: str
    point: tuple
    total: int
    sites: int = 0
    refused: str = ""
    failed: str = ""
    chain: Chain = None

    @property
    def status(self):
        return "refused" if self.refused else "failed" if self.failed else "admissible"

    @property
    def admissible(self):
        return self.status == "admissible" and self.chain is not None


def rank(trial):
    return round(trial.chain.figure / TIE), trial.total, trial.point


def ranking(trials):
    """Admissible trials, fastest first.

    Figures that round to the same multiple of TIE are a tie, which the smaller total width wins,
    because the bench's time step moves the delay a bit by about half of TIE.
    """
    return sorted((trial for trial in trials if trial.admissible), key=rank)


def choose(trials):
    ranked = ranking(trials)
    if not ranked:
        raise ChainError("no point of the search is admissible")
    return ranked[0]


def combined(center, step, trials):
    """The point that takes at once every step of a round that shortened the delay, or None for fewer than two."""
    better = {}
    for index, point in moves(center.point, step):
        trial = trials.get(point)
        if trial and trial.admissible and rank(trial)[0] < rank(center)[0]:
            if index not in better or rank(trial) < rank(better[index]):
                better[index] = trial
    if len(better) < 2:
        return None
    return tuple(better[index].point[index] if index in better else width for index, width in enumerate(center.point))


def search(start, evaluate, survey=SURVEY, rounds=ROUNDS, seed=SEED):
    """A survey of the bounds, then rounds of steps along each width from the best point so far.

    evaluate takes the new points, their stage and the index of the first, and returns their
    trials. Each round also tries the point that takes every shortening step of the round before
    at once. The step halves after a round that finds no shorter delay, even if it finds a
    narrower point as fast. A point is tried once, however often it is proposed.
    """
    trials = {}

    def tried(points, stage):
        fresh = [point for point in dict.fromkeys(points) if point not in trials]
        for trial in evaluate(fresh, stage, len(trials)):
            trials[trial.point] = trial

    tried([start] + survey_points(survey, seed), "survey")
    step = FIRST_STEP
    center = choose(trials.values())
    together = []
    for number in range(1, rounds + 1):
        tried([point for _, point in moves(center.point, step)] + together, f"round {number}")
        point = combined(center, step, trials)
        together = [point] if point else []
        best = choose(trials.values())
        if rank(best)[0] >= rank(center)[0]:
            step = max(GRID, step // 2)
        center = best
    tried(together, "last")
    return sorted(trials.values(), key=lambda trial: trial.index)


class Drawer:
    """The cell's generator with the rule table and row template, and the site count it draws a schematic in."""

    def __init__(self, cell):
        self.cell = cell
        self.generate = generators.get(cell)
        self.table = rules.RuleTable.load()
        self.row = template.build(self.table)

    def refusal(self, schematic):
        if self.cell not in SITES:
            raise ChainError(f"{self.cell} has no site limit in the chain search")
        try:
            canvas = self.generate(schematic, self.table, self.row)
        except LayoutError as error:
            return 0, (str(error).splitlines() or ["LayoutError"])[0]
        sites = -(-canvas.width // self.row.site)
        if canvas.width > SITES[self.cell] * self.row.site:
            return sites, f"{sites} sites, more than {SITES[self.cell]}"
        return sites, ""


def simulate(job):
    cell, netlist, folder = job
    try:
        return measure_chain(cell, netlist, folder), ""
    except (ChainError, SpiceError, MeasureError, cdl.CdlError) as error:
        return None, (str(error).splitlines() or [type(error).__name__])[0]


class Evaluation:
    """Draws each point in this process and runs the chains of all of them in a pool."""

    def __init__(self, cell, schematic, folder, workers=WORKERS, drawer=None, report=None, simulator=simulate):
        self.cell = cell
        self.schematic = schematic
        self.members = groups(schematic)
        self.folder = Path(folder)
        self.workers = max(1, min(workers, WORKERS))
        self.drawer = drawer or Drawer(cell)
        self.report = report
        self.simulator = simulator

    def __call__(self, points, stage, first):
        trials = []
        for offset, point in enumerate(points):
            index = first + offset
            folder = self.folder / f"point_{index:03d}"
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / f"{self.cell}.cdl"
            path.write_text(render_cdl(sized(self.schematic, self.members, point)))
            schematic = cdl.load(path, self.cell)
            sites, refused = self.drawer.refusal(schematic)
            trials.append(Trial(index, stage, point, total_width(schematic), sites,
                                refused.replace(f"{rules.ROOT}/", "")))
        drawn = [trial for trial in trials if not trial.refused]
        jobs = [(self.cell, self.folder / f"point_{trial.index:03d}" / f"{self.cell}.cdl",
                 self.folder / f"point_{trial.index:03d}") for trial in drawn]
        if self.workers == 1 or len(jobs) < 2:
            outcomes = list(map(self.simulator, jobs))
        else:
            with ProcessPoolExecutor(max_workers=min(self.workers, len(jobs))) as pool:
                outcomes = list(pool.map(self.simulator, jobs))
        for trial, (chain, failed) in zip(drawn, outcomes):
            trial.chain, trial.failed = chain, failed.replace(f"{rules.ROOT}/", "")
        if self.report:
            for trial in trials:
                self.report(trial)
        return trials


COLUMNS = ("point", "stage") + VARIABLES + ("total_um", "sites", "status", "rise_ps", "fall_ps", "figure_ps",
                                            "rise_slew_ps", "fall_slew_ps", "reason")


def row(trial):
    values = [trial.index, trial.stage] + [f"{width / 1000:.2f}" for width in trial.point]
    values += [f"{trial.total / 1000:.2f}", trial.sites or "", trial.status]
    if trial.chain:
        c = trial.chain
        values += [f"{value * 1000:.2f}" for value in (c.rise_delay, c.fall_delay, c.figure, c.rise_slew, c.fall_slew)]
    else:
        values += [""] * 5
    values.append(trial.refused or trial.failed)
    return [str(value) for value in values]


def heading(name):
    return name.removeprefix("carry_")


def table_line(values):
    widths = [3, 9] + [len(heading(name)) for name in VARIABLES] + [8, 5, 10, 7, 7, 9, 12, 12, 0]
    return " ".join(f"{value:>{width}}" if width else value for value, width in zip(values, widths)).rstrip()


def table_header():
    return table_line(["pt", "stage"] + [heading(name) for name in VARIABLES] + list(COLUMNS[-9:]))


def csv_text(trials, command):
    out = io.StringIO()
    out.write(f"# written by {command}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for trial in trials:
        writer.writerow(row(trial))
    return out.getvalue()


def size(cell, schematic_path, folder, workers=WORKERS, drawer=None, report=None, simulator=simulate):
    """Search the widths of cell's groups on the chain bench and return every trial in order."""
    schematic = cdl.load(schematic_path, cell)
    evaluation = Evaluation(cell, schematic, folder, workers, drawer, report, simulator)
    start = start_point(schematic, evaluation.members)
    # a wave left by an earlier search must never stand in for one that this search failed to write
    shutil.rmtree(folder, ignore_errors=True)
    return search(start, evaluation)


def workers():
    return max(1, min(WORKERS, len(os.sched_getaffinity(0))))


def describe(chain):
    return (f"delay a bit {chain.rise_delay * 1000:.2f} ps rising, {chain.fall_delay * 1000:.2f} ps falling;"
            f" slew at CO of bit {SLEW_BIT} {chain.rise_slew * 1000:.2f} ps rising, {chain.fall_slew * 1000:.2f} ps falling")


def widths(trial):
    return ", ".join(f"{name} {width / 1000:.2f}" for name, width in zip(VARIABLES, trial.point))


def summary(trials, count=NEXT):
    """The chosen point and the next admissible ones, each with its widths in um and its delays."""
    ranked = ranking(trials)
    if not ranked:
        raise ChainError("no point of the search is admissible")
    lines = []
    for place, trial in enumerate(ranked[:count + 1]):
        label = "best" if place == 0 else f"next {place}"
        lines.append(f"{label}: point {trial.index} ({trial.stage}, {trial.sites} sites, total {trial.total / 1000:.2f} um):"
                     f" {widths(trial)}; {describe(trial.chain)}")
    return lines
