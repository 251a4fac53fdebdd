import functools
import hashlib
import io
import math
import os
import shutil
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cdl, cells, characterise, fa_bit, lef, levels_table, liberty, rules, sizing, specification, template
from .liberty import LibertyError

GENERATOR = "umpire-adders datasheet"

# the page: A4 at 10 pt on 12.5 pt lines with 20 mm margins holds 58 lines of 170 mm
PAGE_LINES = 58
LINE_MM = (297 - 2 * 20) / PAGE_LINES
TEXT_MM = 210 - 2 * 20
LINE_CHARACTERS = 95
COLUMN_GAP = 2
BLOCK_GAP = 0.5

# the pictures, side by side on one band of the page
BAND_MM = 17.5
PLOT_MM = 70.0
PICTURE_GAP_MM = 4.0
DPI = 200
PLOT_FONT = "DejaVu Sans"

CHAIN_PINS = 4
CHAIN_ROUNDS = 12
TYPICAL, SLOW = "tt", "ss"
HASH_DIGITS = 16

LIMITS = Path("signoff") / "umpire.limits.toml"
CONFIG = Path("signoff") / "umpire.toml"
LIBRARY_CONFIG = rules.ROOT / CONFIG
FA_BIT = Path("runs") / "fa_bit.csv"
GLA_ADDER = "um_fa_gla_1"
KIT_BIT = "sg13g2_stdcell bit"

# what each page says of its cell beyond the views
PROSE = {
    "um_fa_gla_1": (
        "INV_a to INV_c and INV_x set Q, which INV_d, INV_e and INV_f decode.",
        "The paper's CO, from INV_e, rests up to 0.17 V off a rail at ss and 1.2 V, outside the 10% band,"
        " so an inverter on E' restores CO."),
    "um_maj3_gla_1": (
        "INV_a to INV_c and INV_x set Q, which INV_e decodes.",
        "The paper's majority, taken from INV_e, rests up to 0.17 V off a rail at ss and 1.2 V, outside the 10%"
        " band, so X is restored by two inverters after INV_e."),
    "um_fa_mirror_1": ("Each gate's pull-up is a copy of its pull-down, with at most three devices in series.", ""),
    "um_fa_hampel_1": ("Each gate's pull-up is the series-parallel dual of its pull-down, with up to four PMOS in series"
                       " in the sum gate.", ""),
}

FUNCTIONS = {"A ^ B ^ CI": "A ^ B ^ CI", "(A & B) | (A & CI) | (B & CI)": "maj(A, B, CI)",
             cells.MAJ3: "maj(A, B, C)"}


class DatasheetError(Exception):
    pass


# sources

@dataclass(frozen=True)
class Source:
    key: str
    name: str
    path: Path
    command: str

    def digest(self):
        try:
            return hashlib.sha256(self.path.read_bytes()).hexdigest()
        except OSError:
            raise DatasheetError(f"cannot read {self.name}") from None


@dataclass
class Sources:
    root: Path
    items: list = field(default_factory=list)

    def add(self, key, name, command):
        found = [item for item in self.items if item.key == key]
        if found:
            return found[0]
        item = Source(key, Path(name).as_posix(), self.root / name, command)
        if not item.path.is_file():
            raise DatasheetError(f"no file {item.name}, which the datasheet reads")
        self.items.append(item)
        return item


# the Liberty view of one cell

@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    def at(self, i, j):
        return self.values[i][j]


@dataclass(frozen=True)
class Timing:
    pin: str
    output: str
    when: str
    sense: str
    tables: dict

    def delay(self, edge):
        return self.tables[f"cell_{edge}"]

    def slew(self, edge):
        return self.tables[f"{edge}_transition"]

    def output_rises(self, input_rising):
        return input_rising == (self.sense == "positive_unate")


@dataclass(frozen=True)
class Power:
    pin: str
    output: str
    when: str
    tables: dict


@dataclass(frozen=True)
class Pin:
    name: str
    rise: float
    fall: float
    rise_range: tuple
    fall_range: tuple


@dataclass(frozen=True)
class View:
    corner: str
    path: str
    area: float
    footprint: str
    pins: dict
    timing: tuple
    power: tuple
    leakage: dict


def _table(group, what):
    try:
        slews = tuple(float(v) for v in group.attributes["index_1"][0].split(","))
        loads = tuple(float(v) for v in group.attributes["index_2"][0].split(","))
    except (KeyError, IndexError, ValueError):
        raise DatasheetError(f"{what}: table {group.kind} lacks a readable index_1 or index_2") from None
    try:
        values = liberty.table_values(group)
    except LibertyError as error:
        raise DatasheetError(f"{what}: {error}") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise DatasheetError(f"{what}: table {group.kind} is not {len(slews)} by {len(loads)}")
    if not all(math.isfinite(v) for row in values for v in row):
        raise DatasheetError(f"{what}: table {group.kind} holds a value that is not finite")
    return Table(slews, loads, tuple(tuple(row) for row in values))


def _range(pin, name, what):
    values = pin.attributes.get(name)
    try:
        low, high = (float(v) for v in values)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: no readable {name}") from None
    return low, high


@functools.lru_cache(maxsize=8)
def _library(path, digest):
    return liberty.read(path)


def read_view(path, cell, corner):
    """The figures of one cell that a page gives, from one Liberty file."""
    name = Path(path).name
    try:
        data = Path(path).read_bytes() if Path(path).is_file() else b""
        library = _library(str(path), hashlib.sha256(data).hexdigest())
        group = liberty.only(library, "cell", cell.name, name)
        area = liberty.attribute(group, "area", f"{name}, cell {cell.name}")
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    what = f"{name}, cell {cell.name}"
    footprint = group.attributes.get("cell_footprint")
    if not footprint:
        raise DatasheetError(f"{what} has no cell_footprint")

    leakage = {}
    for item in group.find("leakage_power"):
        when = item.attributes.get("when")
        try:
            leakage[when] = float(item.attributes["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{what}: a leakage_power group has no readable value") from None
    expected = {_when(cell, values) for values, _ in cell.truth_table()}
    if set(leakage) != expected:
        raise DatasheetError(f"{what}: leakage_power is not given for each input state")

    pins, timing, power = {}, [], []
    for pin in cell.inputs:
        try:
            item = liberty.only(group, "pin", pin, what)
            rise = liberty.attribute(item, "rise_capacitance", f"{what}, pin {pin}")
            fall = liberty.attribute(item, "fall_capacitance", f"{what}, pin {pin}")
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
        pins[pin] = Pin(pin, rise, fall, _range(item, "rise_capacitance_range", f"{what}, pin {pin}"),
                        _range(item, "fall_capacitance_range", f"{what}, pin {pin}"))
    for output in cell.outputs:
        try:
            item = liberty.only(group, "pin", output, what)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
        where = f"{what}, pin {output}"
        for entry in item.find("timing"):
            pin = entry.attributes.get("related_pin")
            if pin not in cell.inputs:
                raise DatasheetError(f"{where}: a timing group has no related_pin of the cell")
            tables = {kind: _table(liberty.only(entry, kind, None, where), where)
                      for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                      if entry.find(kind)}
            if len(tables) != 4:
                raise DatasheetError(f"{where}: the timing group of {pin} lacks a delay or slew table")
            timing.append(Timing(pin, output, entry.attributes.get("when", ""),
                                 entry.attributes.get("timing_sense", ""), tables))
        for entry in item.find("internal_power"):
            pin = entry.attributes.get("related_pin")
            tables = {kind: _table(liberty.only(entry, kind, None, where), where)
                      for kind in ("rise_power", "fall_power") if entry.find(kind)}
            if pin not in cell.inputs or len(tables) != 2:
                raise DatasheetError(f"{where}: an internal_power group lacks its related_pin or a table")
            power.append(Power(pin, output, entry.attributes.get("when", ""), tables))
    for pin in cell.inputs:
        for output in cell.outputs:
            if not [t for t in timing if t.pin == pin and t.output == output and t.when]:
                raise DatasheetError(f"{what}: no timing group of {pin} to {output} for a side state")
    return View(corner, name, area, footprint, pins, tuple(timing), tuple(power), leakage)


def _when(cell, values):
    return "&".join(name if values[name] else f"!{name}" for name in cell.inputs)


# reading the tables

def interpolate(table, slew, load):
    """The table's value at slew and load, bilinear between the grid points around them."""
    i = _bracket(table.slews, slew, "slew")
    j = _bracket(table.loads, load, "load")
    s0, s1 = table.slews[i], table.slews[i + 1]
    c0, c1 = table.loads[j], table.loads[j + 1]
    u = (slew - s0) / (s1 - s0)
    v = (load - c0) / (c1 - c0)
    low = table.at(i, j) * (1 - v) + table.at(i, j + 1) * v
    high = table.at(i + 1, j) * (1 - v) + table.at(i + 1, j + 1) * v
    return low * (1 - u) + high * u


def _bracket(axis, value, what):
    if not axis[0] <= value <= axis[-1]:
        raise DatasheetError(f"the {what} {value:g} lies outside the grid ({axis[0]:g} to {axis[-1]:g})")
    for k in range(len(axis) - 1):
        if value <= axis[k + 1]:
            return k
    return len(axis) - 2


def nearest(axis, value):
    """The index of the grid value nearest to value on a log scale, the lower one on a tie."""
    distances = [abs(math.log(item / value)) for item in axis]
    return distances.index(min(distances))


def slowest(groups, i, j):
    """The group and output edge with the longest delay at grid point (i, j), the first on a tie."""
    best = None
    for group in groups:
        for edge in ("rise", "fall"):
            delay = group.delay(edge).at(i, j)
            if best is None or delay > best[2]:
                best = (group, edge, delay)
    if best is None:
        raise DatasheetError("no timing group to choose from")
    return best[0], best[1]


def slowest_at(groups, slew, load):
    """As slowest, between grid points."""
    best = None
    for group in groups:
        for edge in ("rise", "fall"):
            delay = interpolate(group.delay(edge), slew, load)
            if best is None or delay > best[2]:
                best = (group, edge, delay)
    if best is None:
        raise DatasheetError("no timing group to choose from")
    return best


def worst_leakage(leakage):
    """The input state with the largest leakage, the first on a tie."""
    if not leakage:
        raise DatasheetError("no leakage to choose from")
    state = max(leakage, key=lambda when: leakage[when])
    return state, leakage[state]


def side_groups(view, pin, output):
    return [group for group in view.timing if group.pin == pin and group.output == output and group.when]


@dataclass(frozen=True)
class Chain:
    """The carry of a ripple chain of the cell: its output into CHAIN_PINS of its carry pins, at its own slew."""

    load: float
    slew: float
    delay: float
    group: Timing
    edge: str


def chain(view, cell, capacitance):
    pin, output = cell.carry
    groups = side_groups(view, pin, output)
    load = CHAIN_PINS * capacitance
    slew = groups[0].slew("rise").slews[0]
    for _ in range(CHAIN_ROUNDS):
        group, edge, delay = slowest_at(groups, slew, load)
        slew = interpolate(group.slew(edge), slew, load)
    group, edge, delay = slowest_at(groups, slew, load)
    return Chain(load, slew, delay, group, edge)


def edge_energy(view, group, input_rising, i, j):
    """The internal energy of one edge of group's input in group's side state, over every output it moves."""
    total, found = 0.0, 0
    for item in view.power:
        if item.pin != group.pin or item.when != group.when:
            continue
        moved = [t for t in view.timing if t.pin == group.pin and t.when == group.when and t.output == item.output]
        if not moved:
            continue
        rises = moved[0].output_rises(input_rising)
        total += item.tables["rise_power" if rises else "fall_power"].at(i, j)
        found += 1
    if not found:
        raise DatasheetError(f"{view.path}: no internal_power of {group.pin} when {group.when}")
    return total


# the levels table of a ganged cell

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    side: str
    limit: float
    unit: str
    stretch: bool
    statistic: str | None = None


# the statistics over mismatch samples that a page can state, as sign-off takes them
STATISTICS = ("3sigma",)


def rows_of(cell_name, path, root=rules.ROOT):
    """The rows of the cell's levels bench in a sign-off configuration and the files it includes."""
    try:
        data = specification.load(path, root)
    except specification.SpecificationError as error:
        raise DatasheetError(str(error)) from None
    bench = levels_table.BENCHES.get(cell_name)
    found = []
    for row in data["spec"]:
        figure = str(row.get("figure", ""))
        if row.get("cell") != cell_name or not figure.startswith(f"{bench}."):
            continue
        sides = [side for side in ("min", "max") if side in row]
        if len(sides) != 1:
            raise DatasheetError(f"{Path(path).name}: row {row.get('name')} has not exactly one of min and max")
        statistic = row.get("statistic")
        if statistic is not None and statistic not in STATISTICS:
            raise DatasheetError(f"{Path(path).name}: row {row['name']} takes the statistic {statistic!r},"
                                 f" which a page cannot state")
        found.append(Row(row["name"], figure.split(".", 1)[1], sides[0], float(row[sides[0]]), row.get("unit", ""),
                         bool(row.get("stretch")), statistic))
    if not found:
        raise DatasheetError(f"{Path(path).name} has no row of {cell_name}")
    return found


def spread(served, row):
    """The mean less (for a least) or plus (for a greatest) three sample deviations of a row's figure over
    the samples of each point, with the mean of every other figure, as a line of the point."""
    points = {}
    for line in served:
        if line["seed"] is None:
            raise DatasheetError(f"row {row.name} takes a statistic over samples, but a line of it has no seed")
        points.setdefault((line["process"], line["vdd"], line["temp"]), []).append(line)
    found = []
    for (process, vdd, temp), lines in points.items():
        if len(lines) < 2:
            raise DatasheetError(f"row {row.name} has one sample at {process} {temp:g} C, too few for a spread")
        figures = {}
        for name in lines[0]["figures"]:
            values = [line["figures"][name] for line in lines]
            figures[name] = sum(values) / len(values)
        deviation = sizing.sigma([line["figures"][row.figure] for line in lines])
        figures[row.figure] += 3 * deviation if row.side == "max" else -3 * deviation
        found.append({"process": process, "vdd": vdd, "temp": temp, "seed": None, "samples": len(lines),
                      "rows": lines[0]["rows"], "figures": figures})
    return found


def binding(lines, row):
    """The line of the levels table where a row comes nearest its limit, the first on a tie; for a row
    judged on a statistic, the point whose samples come nearest."""
    served = [line for line in lines if row.name in line["rows"]]
    if not served:
        raise DatasheetError(f"the levels table has no line for row {row.name}")
    for line in served:
        if row.figure not in line["figures"]:
            raise DatasheetError(f"the levels table has no column {row.figure}")
    if row.statistic:
        served = spread(served, row)
    pick = min if row.side == "min" else max
    return pick(served, key=lambda line: line["figures"][row.figure])


def read_levels(path, cell_name, root):
    try:
        table = levels_table.read(path)
    except levels_table.LevelsTableError as error:
        raise DatasheetError(str(error)) from None
    netlist = Path(root) / "build" / "extracted" / f"{cell_name}.spice"
    if not netlist.is_file():
        raise DatasheetError(f"no extracted netlist build/extracted/{netlist.name} to hold the levels table to")
    found = levels_table.netlist_hash(netlist)
    if found != table.sha256:
        raise DatasheetError(f"{Path(path).name} was measured on a netlist of sha256 {table.sha256[:HASH_DIGITS]},"
                             f" not on {netlist.name} ({found[:HASH_DIGITS]}); run make levels")
    return table


# formatting

def ps(ns):
    return f"{ns * 1e3:.0f}"


def ff(pf):
    return f"{pf * 1e3:.3f}"


def fj(pj):
    return f"{pj * 1e3:.2f}"


def power_text(nw):
    return f"{nw / 1e3:.2f} uW" if nw >= 1e3 else f"{nw:.3f} nW"


def point_text(line, corners):
    base = corners[line["process"]]
    text = line["process"]
    if abs(line["vdd"] - base.vdd) > 1e-9:
        text += f" {line['vdd']:.2f} V"
    text += f" {line['temp']:g} C"
    if line["seed"] is not None:
        text += f" s{line['seed']}"
    return text


def _edge(edge):
    return {"rise": "r", "fall": "f"}[edge]


def _cell_text(value):
    return str(value).replace("\\", "\\\\")


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}".rstrip(), f"   :header-rows: {1 if header else 0}", ""]
    for row in ([header] if header else []) + rows:
        for k, item in enumerate(row):
            text = _cell_text(item)
            lead = "   * -" if k == 0 else "     -"
            lines.append(f"{lead} {text}" if text else lead)
    return "\n".join(lines)


# pictures

def layout_png(gds, cell_name, width_um, height_um, folder):
    """The cell's layout as the klayout module draws it with the kit's layer properties."""
    import klayout.db as db
    import klayout.lay as lay

    lyp = rules.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise DatasheetError(f"the kit has no layer properties {lyp.name}")
    height_mm = min(BAND_MM, (TEXT_MM - PLOT_MM - PICTURE_GAP_MM) * height_um / width_um)
    width_mm = height_mm * width_um / height_um
    pixels = (round(width_mm / 25.4 * DPI), round(height_mm / 25.4 * DPI))
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell_name):
        raise DatasheetError(f"{Path(gds).name} holds no cell {cell_name}")
    view.max_hier()
    view.load_layer_props(str(lyp))
    path = Path(folder) / f"{cell_name}_layout.png"
    view.save_image_with_options(str(path), pixels[0], pixels[1], 0, 0, 0, db.DBox(0, 0, width_um, height_um), False)
    return path.read_bytes(), width_mm, height_mm


def carry_png(cell, views, middle, chains):
    """The carry arc's delay against load at the middle slew, at both corners."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    pin, output = cell.carry
    height_mm = BAND_MM
    with matplotlib.rc_context({"font.family": PLOT_FONT, "font.size": 5, "axes.linewidth": 0.4,
                                "lines.linewidth": 0.7, "xtick.major.width": 0.4, "ytick.major.width": 0.4,
                                "xtick.minor.width": 0.3, "xtick.major.size": 2, "ytick.major.size": 2,
                                "xtick.minor.size": 1, "axes.labelpad": 1, "xtick.major.pad": 1,
                                "ytick.major.pad": 1, "path.simplify": False, "legend.fontsize": 4.5}):
        figure = pyplot.figure(figsize=(PLOT_MM / 25.4, height_mm / 25.4), dpi=DPI)
        axes = figure.add_axes((0.12, 0.36, 0.86, 0.61))
        i = middle[0]
        for view, style in zip(views, ("-o", "--s")):
            groups = side_groups(view, pin, output)
            group, edge = slowest(groups, *middle)
            loads = [load * 1e3 for load in group.delay(edge).loads]
            delays = [group.delay(edge).at(i, j) * 1e3 for j in range(len(loads))]
            axes.plot(loads, delays, style, markersize=2, color="black",
                      label=f"{view.corner}, {group.when} {edge}")
            found = chains[view.corner]
            axes.plot([found.load * 1e3], [found.delay * 1e3], "x", color="black", markersize=3.5)
        axes.set_xscale("log")
        axes.set_xlabel(f"load on {output} (fF)")
        axes.set_ylabel("delay (ps)")
        axes.legend(frameon=False, loc="upper left")
        axes.grid(True, linewidth=0.3, color="0.8")
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
        pyplot.close(figure)
    return buffer.getvalue(), PLOT_MM, height_mm


# page

@dataclass
class Page:
    cell: str
    text: str
    pictures: dict


def build_page(cell, root=rules.ROOT):
    """One cell's page and its pictures, from files under root that exist before sign-off runs."""
    name = cell.name
    if name not in PROSE:
        raise DatasheetError(f"no page text for {name}")
    if not cell.carry:
        raise DatasheetError(f"{name} names no carry arc")
    corners = characterise.corners()
    gla = name in levels_table.BENCHES
    sources = Sources(Path(root))
    schematic = sources.add("C", f"cells/{name}.cdl", "written schematic")
    lef_path = sources.add("F", f"views/lef/{name}.lef", "make update-views")
    typical = sources.add("T", liberty.library_path(Path("views") / "lib", corners[TYPICAL]), "make update-views")
    slow = sources.add("S", liberty.library_path(Path("views") / "lib", corners[SLOW]), "make update-views")
    gds = sources.add("G", f"build/gds/{name}.gds", "make gds")
    if gla:
        lines_source = sources.add("Q", f"runs/levels_{name}.csv", "make levels")
        limits = sources.add("L", LIMITS, "locked specification")

    # views
    try:
        count = len(cdl.load(schematic.path, name).devices)
        width_um, height_um = lef.macro_size(lef_path.path.read_text(), name)
    except (cdl.CdlError, lef.LefError) as error:
        raise DatasheetError(str(error)) from None
    site = template.build(rules.RuleTable.load()).site / 1000
    sites = width_um / site
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{lef_path.name}: {name} is {width_um} um wide, not a whole number of sites")
    views = [read_view(typical.path, cell, TYPICAL), read_view(slow.path, cell, SLOW)]
    tt = views[0]
    if abs(tt.area - width_um * height_um) > 1e-3:
        raise DatasheetError(f"{typical.name}: the area of {name} is {tt.area}, not that of its LEF")
    table = read_levels(lines_source.path, name, root) if gla else None

    # the three points of the grid
    pin, output = cell.carry
    carry_cap = max(tt.pins[pin].rise, tt.pins[pin].fall)
    chains = {view.corner: chain(view, cell, carry_cap) for view in views}
    grid = tt.timing[0].delay("rise")
    middle = (nearest(grid.slews, chains[TYPICAL].slew), nearest(grid.loads, chains[TYPICAL].load))
    points = ((0, 0), middle, (len(grid.slews) - 1, len(grid.loads) - 1))
    slews = [ps(value) for value in grid.slews]
    loads = [f"{value * 1e3:g}" for value in grid.loads]

    blocks = [f".. Generated by {GENERATOR} (make datasheets) from the sources at the end of the page; do not edit.",
              f"{name}\n{'=' * len(name)}"]

    # function and size
    functions = " and ".join(f"{out} = {FUNCTIONS.get(text, text)}" for out, text in cell.outputs.items())
    structure, departure = PROSE[name]
    blocks.append(f"{cell.description[0].upper()}{cell.description[1:]}, {functions}. {structure}"
                  f" {count} transistors [C], {round(sites)} sites, {width_um:.2f} by {height_um:.2f} um"
                  f" ({tt.area:g} um²) [F], footprint {tt.footprint} [T]." + (f" {departure}" if departure else ""))

    # pins and truth table
    truth = cell.truth_table()
    header = ["pin", "truth table"] + ["" for _ in truth[1:]] + ["rise (fF) [T]", "range", "fall (fF)", "range"]
    rows = []
    for port in cell.inputs:
        item = tt.pins[port]
        rows.append([port] + [str(values[port]) for values, _ in truth]
                    + [ff(item.rise), f"{ff(item.rise_range[0])} to {ff(item.rise_range[1])}",
                       ff(item.fall), f"{ff(item.fall_range[0])} to {ff(item.fall_range[1])}"])
    rows += [[out] + [str(expected[out]) for _, expected in truth] + ["", "", "", ""] for out in cell.outputs]
    blocks.append(list_table("", header, rows))

    # pictures
    with tempfile.TemporaryDirectory(prefix="datasheet_") as scratch:
        layout_bytes, layout_w, layout_h = layout_png(gds.path, name, width_um, height_um, scratch)
    plot_bytes, plot_w, plot_h = carry_png(cell, views, middle, chains)
    pictures = {f"{name}_layout.png": layout_bytes, f"{name}_carry.png": plot_bytes}
    blocks.append("\n\n".join([
        "|layout| |carry|",
        f".. |layout| image:: {name}_layout.png\n   :width: {layout_w:.1f}mm\n   :height: {layout_h:.1f}mm",
        f".. |carry| image:: {name}_carry.png\n   :width: {plot_w:.1f}mm\n   :height: {plot_h:.1f}mm"]))
    typical_chain, slow_chain = chains[TYPICAL], chains[SLOW]
    blocks.append(
        f"Layout [G], and {pin} to {output} at {slews[middle[0]]} ps input slew [T, S]. The x is a ripple chain ({output}"
        f" into {CHAIN_PINS} {pin} pins, {ff(typical_chain.load)} fF, at its own slew) read between grid points,"
        f" {ps(typical_chain.delay)} ps a bit at tt and {ps(slow_chain.delay)} ps at ss.")

    # timing
    header = ["pin pair", "slowest state"] + [f"{corner} {what}" for corner in (TYPICAL, SLOW)
                                              for what in ("min", "mid", "max")]
    rows = []
    for out in cell.outputs:
        for port in cell.inputs:
            chosen = [slowest(side_groups(view, port, out), *middle) for view in views]
            state = f"{chosen[0][0].when} {_edge(chosen[0][1])}"
            if (chosen[1][0].when, chosen[1][1]) != (chosen[0][0].when, chosen[0][1]):
                state += f", ss {chosen[1][0].when} {_edge(chosen[1][1])}"
            row = [f"{port} to {out}", state]
            for group, edge in chosen:
                row += [f"{ps(group.delay(edge).at(*p))}/{ps(group.slew(edge).at(*p))}" for p in points]
            rows.append(row)
    blocks.append(list_table(
        f"Delay/slew (ps) at min ({slews[0]} ps, {loads[0]} fF), mid ({slews[middle[0]]} ps, {loads[middle[1]]} fF)"
        f" and max ({slews[-1]} ps, {loads[-1]} fF) [T, S]", header, rows))

    # power
    header = ["corner", "worst state", "leakage", f"{pin} rising (fJ)", f"{pin} falling (fJ)"]
    rows = []
    for view in views:
        state, value = worst_leakage(view.leakage)
        group, _ = slowest(side_groups(view, pin, output), *middle)
        rows.append([view.corner, state, power_text(value), fj(edge_energy(view, group, True, *middle)),
                     fj(edge_energy(view, group, False, *middle))])
    blocks.append(list_table(f"Worst state's leakage, and energy of a {pin} edge at mid over the outputs it moves [T, S]",
                             header, rows))

    # the ganged node
    if gla:
        found = rows_of(name, Path(root) / CONFIG, root)
        locked = {row.name for row in rows_of(name, limits.path, root)}
        keys = "L"
        if any(row.name not in locked for row in found):
            sources.add("P", CONFIG, "sign-off configuration")
            keys = "L, P"
        prefix = os.path.commonprefix([row.name for row in found])
        prefix = prefix[:prefix.rfind("_") + 1]
        header = ["row", "limit", "binding line", "value", "q0", "q1", "q2", "q3", "margin"]
        rows, clean = [], []
        for row in found:
            line = binding(table.lines, row)
            figures = line["figures"]
            if row.figure == "output_errors" and figures[row.figure] == 0:
                clean.append(row)
                continue
            limit = ("≥ " if row.side == "min" else "≤ ") + f"{row.limit:g}"
            # a statistic over samples has no one level of Q or least margin to show beside it
            levels = [f"{figures[f'q{k}_v']:.3f}" for k in range(len(cell.inputs) + 1)]
            levels.append(f"{figures['margin_min_mv']:.1f}")
            rows.append([row.name[len(prefix):] + (" (stretch)" if row.stretch else ""), limit,
                         point_text(line, corners), f"{figures[row.figure]:.4g}"]
                        + ([""] * len(levels) if line.get("samples") else levels))
        blocks.append(list_table(
            f"Rows of {prefix}* [{keys}] at their binding line [Q] (s: seed), Q levels (V), least margin (mV)",
            header, rows))
        text = []
        if clean:
            served = sum(1 for line in table.lines if any(row.name in line["rows"] for row in clean))
            names = [row.name[len(prefix):] for row in clean]
            if len(clean) == sum(row.figure == "output_errors" for row in found) > 1:
                text.append(f"Every output_errors row (≤ 0) finds no wrong output in its lines, {served} in all.")
            else:
                names = names[:1] + [name_[len("output_errors"):] for name_ in names[1:]]
                listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"
                text.append(f"Rows {listed} (≤ 0) find no wrong output in their {served} lines.")
        if name == GLA_ADDER:
            text.append("Every state is in Sizing of the GLA adder, section Levels at every point.")
        if text:
            blocks.append(" ".join(text))

    # against the adder of the study and the kit's bit
    if cell.outputs.keys() == {"S", "CO"} and not gla:
        blocks.append(_comparison(cell, tt, middle, sources))

    # sources
    rows = [[item.key, item.name, item.digest()[:HASH_DIGITS], item.command] for item in sources.items]
    blocks.append(list_table(f"Sources, the first {HASH_DIGITS} digits of their SHA-256 and what made them (full tables in T"
                             f" and S)", None, rows))
    return Page(name, "\n\n".join(blocks) + "\n", pictures)


def _comparison(cell, view, middle, sources):
    pin, output = cell.carry
    kit = sources.add("K", FA_BIT, "make fa-area")
    try:
        bit = fa_bit.read_report(kit.path)
    except fa_bit.FaBitError as error:
        raise DatasheetError(str(error)) from None
    grid = view.timing[0].delay("rise")
    slew, load = grid.slews[middle[0]], grid.loads[middle[1]]
    found = [key for key in bit.carry if abs(key[0] - slew) < 1e-9 and abs(key[1] - load) < 1e-9]
    if not found:
        raise DatasheetError(f"{kit.name} has no carry delay at {slew:g} ns and {load:g} pF")
    rows = []
    for item in (cell, cells.get(GLA_ADDER)):
        other = view if item.name == cell.name else read_view(view_path(sources, "T"), item, TYPICAL)
        group, edge = slowest(side_groups(other, pin, output), *middle)
        rows.append([item.name, f"{other.area:.4f}", ps(group.delay(edge).at(*middle))]
                    + [ff(max(other.pins[p].rise, other.pins[p].fall)) for p in cell.inputs])
    rows.append([KIT_BIT, f"{bit.area:.4f}", ps(bit.carry[found[0]])]
                + [ff(max(bit.capacitance[p])) for p in cell.inputs])
    header = ["full adder", "area (um²)", f"{pin} to {output} (ps)"] + [f"{p} (fF)" for p in cell.inputs]
    listing = ", ".join(f"{number} {kind}" for number, kind in bit.cells)
    return list_table(f"At tt and mid, slowest state, against the study's adder [T] and the kit's bit ({listing}) [K]",
                      header, rows)


def view_path(sources, key):
    return [item for item in sources.items if item.key == key][0].path


# the page bound

def _docutils_settings():
    return {"report_level": 2, "halt_level": 5, "warning_stream": io.StringIO(), "output_encoding": "unicode",
            "embed_stylesheet": False, "stylesheet_path": "", "file_insertion_enabled": False, "raw_enabled": False,
            "_disable_config": True, "datestamp": None, "generator": False, "source_link": False}


def doctree(text, source="page"):
    """The page parsed by docutils, and every message of level warning or above that parsing gave."""
    from docutils.core import publish_doctree

    settings = _docutils_settings()
    tree = publish_doctree(text, source_path=source, settings_overrides=settings)
    return tree, settings["warning_stream"].getvalue().strip()


def _mm(length, what):
    text = str(length or "")
    if not text.endswith("mm"):
        raise DatasheetError(f"{what}: a picture's height must be given in mm, not {text!r}")
    try:
        return float(text[:-2])
    except ValueError:
        raise DatasheetError(f"{what}: cannot read the height {text!r}") from None


def _text_lines(text):
    return max(1, math.ceil(len(" ".join(text.split())) / LINE_CHARACTERS))


def _table_lines(table):
    from docutils import nodes

    rows = list(table.findall(nodes.row))
    if not rows:
        return 0
    columns = max(len(row.children) for row in rows)
    widths = [0] * columns
    for row in rows:
        for k, entry in enumerate(row.children):
            if entry.get("morecols") or entry.get("morerows"):
                raise DatasheetError("a table of the page spans cells, which the line count does not follow")
            widths[k] = max(widths[k], len(" ".join(entry.astext().split())))
    width = sum(widths) + COLUMN_GAP * (columns - 1)
    titles = [_text_lines(title.astext()) for title in table.children if isinstance(title, nodes.title)]
    return sum(titles) + len(rows) * math.ceil(width / LINE_CHARACTERS)


def block_lines(node, what="page"):
    """The lines that one block of the page fills."""
    from docutils import nodes

    if isinstance(node, (nodes.comment, nodes.substitution_definition, nodes.target)):
        return 0
    if isinstance(node, nodes.title):
        return _text_lines(node.astext())
    if isinstance(node, nodes.table):
        return _table_lines(node)
    if isinstance(node, nodes.paragraph):
        images = list(node.findall(nodes.image))
        if images:
            if any(isinstance(item, nodes.Text) and item.strip() for item in node.children):
                raise DatasheetError(f"{what}: a paragraph mixes pictures and text")
            return math.ceil(max(_mm(image.get("height"), what) for image in images) / LINE_MM - 1e-9)
        return _text_lines(node.astext())
    if isinstance(node, nodes.image):
        return math.ceil(_mm(node.get("height"), what) / LINE_MM - 1e-9)
    raise DatasheetError(f"{what}: the line count cannot measure a {node.tagname}")


def page_lines(text, what="page"):
    """The lines of a page at 10 pt on A4 with 20 mm margins: a line for each text line, table row and heading,
    half a line between blocks, and each picture its height."""
    from docutils import nodes

    tree, messages = doctree(text, what)
    if messages:
        raise DatasheetError(f"{what}: docutils says {messages.splitlines()[0]}")
    blocks = []

    def walk(parent):
        for node in parent.children:
            if isinstance(node, nodes.section):
                walk(node)
            elif block_lines(node, what):
                blocks.append(block_lines(node, what))

    walk(tree)
    return sum(blocks) + BLOCK_GAP * (len(blocks) - 1)


# building every page

def render_html(rst_path, html_path):
    """The page as HTML, failing on any docutils warning."""
    from docutils.core import publish_file

    settings = _docutils_settings()
    settings.update(halt_level=2, output_encoding="utf-8")
    try:
        publish_file(source_path=str(rst_path), destination_path=str(html_path), writer_name="html5",
                     settings_overrides=settings)
    except Exception as error:
        raise DatasheetError(f"{Path(rst_path).name}: docutils says {error}") from None
    messages = settings["warning_stream"].getvalue().strip()
    if messages:
        raise DatasheetError(f"{Path(rst_path).name}: docutils says {messages.splitlines()[0]}")


def library_cells(path=LIBRARY_CONFIG):
    try:
        data = tomllib.loads(Path(path).read_text())
        names = data["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the library's cells from {path}: {error}") from None
    return [cells.get(name) for name in names]


def build(chosen, out, html=None, root=rules.ROOT):
    """Every chosen cell's page and pictures into out, and each page as HTML into html.

    Every page is built and checked before any file is written, so an error leaves out as it was.
    """
    pages = [build_page(cell, root) for cell in chosen]
    out, html = Path(out), Path(html) if html else None
    with tempfile.TemporaryDirectory(prefix="datasheets_") as scratch:
        scratch = Path(scratch)
        for page in pages:
            lines = page_lines(page.text, f"{page.cell}.rst")
            if lines > PAGE_LINES:
                raise DatasheetError(f"the page of {page.cell} fills {lines:g} lines, more than {PAGE_LINES}")
            for name, data in page.pictures.items():
                if len(data) > 100_000:
                    raise DatasheetError(f"{name} is {len(data)} bytes, more than 100 kB")
                (scratch / name).write_bytes(data)
            (scratch / f"{page.cell}.rst").write_text(page.text)
            render_html(scratch / f"{page.cell}.rst", scratch / f"{page.cell}.html")
        out.mkdir(parents=True, exist_ok=True)
        for page in pages:
            for name in [f"{page.cell}.rst", *page.pictures]:
                shutil.copyfile(scratch / name, out / name)
        if html:
            html.mkdir(parents=True, exist_ok=True)
            for page in pages:
                for name in [f"{page.cell}.html", *page.pictures]:
                    shutil.copyfile(scratch / name, html / name)
    return pages
