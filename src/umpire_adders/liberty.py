import re
from dataclasses import dataclass, field
from pathlib import Path

from . import lef
from .rules import ROOT

GENERATOR = "umpire_adders.liberty"
LIBRARY = "umpire_adders"
DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "energy_7x7"
LEF = ROOT / "views" / "lef"
PROCESS_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "slow NMOS and fast PMOS",
                 "fs": "fast NMOS and slow PMOS"}


class LibertyError(Exception):
    pass


def library_name(corner):
    return f"{LIBRARY}_{corner.label}"


def library_path(folder, corner):
    return Path(folder) / f"{library_name(corner)}.lib"


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def function(expression):
    """A Verilog expression of the cell's function in Liberty's operators."""
    return expression.replace("&", "*").replace("|", "+").replace("~", "!")


def sdf_condition(side):
    return " && ".join(f"{name} == 1'b{value}" for name, value in side.items())


def cell_area(name, folder=LEF):
    path = Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise LibertyError(f"no LEF view {path}, which gives the cell's area")
    try:
        width, height = lef.macro_size(path.read_text(), name)
    except lef.LefError as error:
        raise LibertyError(f"{path}: {error}") from None
    return width * height


def _index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def _table(kind, template, slews, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({_index(slews)});", f"{pad}  index_2 ({_index(loads)});",
             f"{pad}  values ( \\"]
    for i, row in enumerate(rows):
        end = ", \\" if i < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {_index(row)}{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def worst(entries, edge):
    """For each grid point, the delay and slew of the side state with the longest delay."""
    delays, slews = [], []
    for i, row in enumerate(entries[0][f"cell_{edge}"]):
        delay_row, slew_row = [], []
        for j in range(len(row)):
            slowest = max(entries, key=lambda entry: entry[f"cell_{edge}"][i][j])
            delay_row.append(slowest[f"cell_{edge}"][i][j])
            slew_row.append(slowest[f"{edge}_transition"][i][j])
        delays.append(delay_row)
        slews.append(slew_row)
    return delays, slews


def combined_sense(entries):
    senses = {entry["sense"] for entry in entries}
    return senses.pop() if len(senses) == 1 else "non_unate"


def _timing(entry, slews, loads, when):
    lines = ["      timing () {", f'        related_pin : "{entry["pin"]}";']
    if when:
        lines.append(f'        sdf_cond : "{sdf_condition(entry["side"])}";')
    lines += [f"        timing_sense : {entry['sense']};", "        timing_type : combinational;"]
    if when:
        lines.append(f'        when : "{entry["when"]}";')
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += _table(kind, DELAY_TEMPLATE, slews, loads, entry[kind], 8)
    lines.append("      }")
    return lines


def _power(entry, slews, loads):
    lines = ["      internal_power () {", f'        related_pin : "{entry["pin"]}";', f'        when : "{entry["when"]}";']
    for kind in ("rise_power", "fall_power"):
        lines += _table(kind, POWER_TEMPLATE, slews, loads, entry[kind], 8)
    lines.append("      }")
    return lines


def render_cell(cell, result, area):
    slews, loads = result["slews"], result["loads"]
    leakage = result["leakage"]
    mean = sum(item["power"] for item in leakage) / len(leakage)
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};", f'    cell_footprint : "{cell.footprint}";',
             f"    cell_leakage_power : {number(mean)};"]
    for item in leakage:
        when = "&".join(name if item["state"][name] else f"!{name}" for name in cell.inputs)
        lines += ["    leakage_power () {", f"      value : {number(item['power'])};", f'      when : "{when}";', "    }"]
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{function(cell.outputs[output])}";',
                  f"      min_capacitance : {number(loads[0])};", f"      max_capacitance : {number(loads[-1])};"]
        for pin in cell.inputs:
            entries = [entry for entry in result["timing"] if entry["pin"] == pin and entry["output"] == output]
            if not entries:
                continue
            for entry in entries:
                lines += _timing(entry, slews, loads, when=True)
            default = {"pin": pin, "sense": combined_sense(entries)}
            default["cell_rise"], default["rise_transition"] = worst(entries, "rise")
            default["cell_fall"], default["fall_transition"] = worst(entries, "fall")
            lines += _timing(default, slews, loads, when=False)
        for pin in cell.inputs:
            for entry in result["timing"]:
                if entry["pin"] == pin and entry["output"] == output:
                    lines += _power(entry, slews, loads)
        lines.append("    }")
    for pin in cell.inputs:
        charges = result["capacitance"][pin]
        rise, fall = charges["rise"], charges["fall"]
        lines += [f"    pin ({pin}) {{", '      direction : "input";', f"      max_transition : {number(slews[-1])};",
                  f"      capacitance : {number(max(max(rise), max(fall)))};",
                  f"      rise_capacitance : {number(max(rise))};",
                  f"      rise_capacitance_range ({number(min(rise))}, {number(max(rise))});",
                  f"      fall_capacitance : {number(max(fall))};",
                  f"      fall_capacitance_range ({number(min(fall))}, {number(max(fall))});", "    }"]
    lines.append("  }")
    return lines


def render(corner, cells, results, lef_folder=LEF):
    """One library for a corner, from the characterisation of each cell at it."""
    if not results:
        raise LibertyError(f"no characterised cell at {corner.name}")
    slews, loads = results[0]["slews"], results[0]["loads"]
    for result in results:
        if result["corner"] != corner.name or result["vdd"] != corner.vdd or result["temp"] != corner.temp:
            raise LibertyError(f"the characterisation of {result['cell']} belongs to {result['corner']}, "
                               f"not to {corner.name} at {corner.vdd:g} V and {corner.temp:g} C")
        if result["slews"] != slews or result["loads"] != loads:
            raise LibertyError(f"the characterisation of {result['cell']} has another grid")
    name = library_name(corner)
    lines = [f"/* Generated by {GENERATOR} from ngspice runs on the extracted netlists; do not edit.",
             f"   Corner {corner.name}: {PROCESS_WORDS.get(corner.process, corner.process)} devices at {corner.vdd:g} V and {corner.temp:g} C,"
             " with nominal extracted wiring. */",
             "", f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";', '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";', "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;", f"  default_max_transition : {number(slews[-1])};",
             "  in_place_swap_mode : match_footprint;",
             "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;", "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;", "  nom_process : 1;",
             f"  nom_temperature : {number(corner.temp)};", f"  nom_voltage : {number(corner.vdd)};",
             f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {number(corner.temp)};",
             f"    voltage : {number(corner.vdd)};", "  }", f"  default_operating_conditions : {name};",
             f"  lu_table_template ({DELAY_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_index(slews)});",
             f"    index_2 ({_index(loads)});", "  }",
             f"  power_lut_template ({POWER_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_index(slews)});",
             f"    index_2 ({_index(loads)});", "  }"]
    by_name = {result["cell"]: result for result in results}
    for cell in cells:
        if cell.name not in by_name:
            raise LibertyError(f"{cell.name} has no characterisation at {corner.name}")
        lines += render_cell(cell, by_name[cell.name], cell_area(cell.name, lef_folder))
    lines += ["}", ""]
    return "\n".join(lines)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


def _tokens(text, path):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyError(f"{path}, line {text.count(chr(10), 0, position) + 1}: cannot read the text here")
            return
        position = match.end()
        comment, string, symbol, _, word = match.groups()
        line = text.count("\n", 0, match.start()) + 1
        if string is not None:
            yield string[1:-1], line
        elif symbol is not None:
            yield symbol, line
        elif word is not None:
            yield word, line


def parse(text, path="Liberty"):
    """A small reader for the Liberty this project writes: groups, simple and complex attributes."""
    tokens = list(_tokens(text, path))
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(tokens) or tokens[position][0] != symbol:
            line = tokens[min(position, len(tokens) - 1)][1] if tokens else 0
            raise LibertyError(f"{path}, line {line}: expected {symbol!r}")
        position += 1

    def statement(parent):
        nonlocal position
        name, line = tokens[position]
        position += 1
        if position < len(tokens) and tokens[position][0] == ":":
            position += 1
            value = tokens[position][0]
            position += 1
            expect(";")
            parent.attributes[name] = value
            return
        expect("(")
        args = []
        while tokens[position][0] != ")":
            if tokens[position][0] != ",":
                args.append(tokens[position][0])
            position += 1
        position += 1
        if position < len(tokens) and tokens[position][0] == "{":
            position += 1
            group = Group(name, args)
            while tokens[position][0] != "}":
                statement(group)
            position += 1
            parent.groups.append(group)
            return
        expect(";")
        parent.attributes[name] = args

    root = Group("root", [])
    try:
        while position < len(tokens):
            statement(root)
    except IndexError:
        raise LibertyError(f"{path} ends inside a group") from None
    libraries = root.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path} holds {len(libraries)} libraries, not one")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    return parse(path.read_text(), path)


def only(group, kind, name, what):
    """The one group of a kind, and of a name where name is given, that group holds."""
    found = group.find(kind, name)
    if len(found) != 1:
        label = f"{kind} {name}" if name else kind
        raise LibertyError(f"{what} has {len(found)} {label} groups, not one")
    return found[0]


def attribute(group, name, what):
    """A simple attribute of group read as a number."""
    if name not in group.attributes:
        raise LibertyError(f"{what} has no {name}")
    try:
        return float(group.attributes[name])
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {name} is not a number") from None


def table_values(group):
    values = group.attributes.get("values")
    if not values:
        raise LibertyError(f"table {group.kind} has no values")
    try:
        return [[float(item) for item in row.split(",")] for row in values]
    except ValueError:
        raise LibertyError(f"table {group.kind} holds a value that is not a number") from None
