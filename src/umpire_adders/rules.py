import json
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "rules" / "sg13g2.toml"
RULE_FIELDS = ("rule", "key", "value")


class RuleError(Exception):
    pass


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuleError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuleError(f"no ihp-sg13g2 kit under {pdk}")
    return kit


def deck_dir():
    return kit_root() / "libs.tech" / "klayout" / "tech" / "drc"


@dataclass(frozen=True)
class Rule:
    name: str
    rule: str
    key: str
    value: float
    reason: str = ""


class RuleTable:
    """The rule table, with every length in integer nanometres."""

    def __init__(self, data, path=TABLE):
        self.path = Path(path)
        self.data = data
        self.rules = {}
        for name, entry in data.get("rule", {}).items():
            missing = [f for f in RULE_FIELDS if f not in entry]
            if missing:
                raise RuleError(f"{self.path}: rule.{name} has no {', '.join(missing)}")
            self.rules[name] = Rule(name, entry["rule"], entry["key"], float(entry["value"]),
                                    entry.get("reason", ""))
        self.template = {name: float(entry["value"]) for name, entry in data.get("template", {}).items()}
        self.layers = {name: tuple(entry["gds"]) for name, entry in data.get("layer", {}).items()}
        if "grid" not in self.rules:
            raise RuleError(f"{self.path}: the table has no grid")
        self.grid_nm = round(self.rules["grid"].value * 1000)

    @classmethod
    def load(cls, path=TABLE):
        return cls(read_table(path), path)

    def _to_nm(self, value, what):
        nm = value * 1000
        if abs(nm - round(nm)) > 1e-6 or round(nm) % self.grid_nm:
            raise RuleError(f"{what} = {value} um is off the {self.grid_nm} nm grid")
        return round(nm)

    def nm(self, name):
        if name not in self.rules:
            raise RuleError(f"the rule table has no rule.{name}")
        return self._to_nm(self.rules[name].value, f"rule.{name}")

    def area_nm2(self, name):
        if name not in self.rules:
            raise RuleError(f"the rule table has no rule.{name}")
        return round(self.rules[name].value * 1e6)

    def tnm(self, name):
        if name not in self.template:
            raise RuleError(f"the rule table has no template.{name}")
        return self._to_nm(self.template[name], f"template.{name}")

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"the rule table has no layer.{name}")
        return self.layers[name]


def read_table(path=TABLE):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RuleError(f"no rule table at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None


def deck_values(path=None):
    """The values that the deck runs with: its default JSON wins over the technology JSON."""
    path = Path(path) if path else deck_dir() / "rule_decks" / "sg13g2_tech_default.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"no deck values at {path}") from None
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: {error}") from None
    if "drc_rules" not in data:
        raise RuleError(f"{path} has no drc_rules")
    return data["drc_rules"]


HEADER = re.compile(r"\s*\[\s*(\w+)\.(\w+)\s*\]")
FIELD = re.compile(r"\s*(\w+)\s*=")


def entry_lines(path):
    """(section, name) -> {"": line of its header, field: line of that field}. tomllib gives no
    positions, so they are read from the text."""
    found = {}
    current = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        header = HEADER.match(line)
        if header:
            current = found.setdefault(header.groups(), {"": number})
        elif line.lstrip().startswith("["):
            current = None
        elif current is not None and (field := FIELD.match(line)):
            current.setdefault(field.group(1), number)
    return found


OUTPUT = re.compile(r"""output\(\s*['"]([^'"]+)['"]\s*,\s*['"]([^'"]*)['"]""", re.S)
METAL_LOOP = re.compile(r"mets_lay\s*=\s*\[([^\]]*)\].*?metal_start_index\s*=\s*(\d+)", re.S)


def metal_numbers(text):
    """The metal numbers over which a deck file repeats its M#{met_no} rules, if it loops."""
    found = METAL_LOOP.search(text)
    if not found:
        return []
    count = len([name for name in found.group(1).split(",") if name.strip()])
    start = int(found.group(2))
    return list(range(start, start + count))


def deck_rules(folder=None):
    """Rule name -> (kind, quoted value or None), read from the deck's output statements."""
    folder = Path(folder) if folder else deck_dir() / "rule_decks"
    files = sorted(folder.rglob("*.drc"))
    if not files:
        raise RuleError(f"no rule decks under {folder}")
    found = {}
    offgrid = False
    for path in files:
        text = path.read_text(errors="replace")
        if "_Offgrid" in text:
            offgrid = True
        pairs = []
        for name, description in OUTPUT.findall(text):
            if "#{met_no}" in name:
                # the metal rules are written once in a loop over Metal2 to Metal5
                pairs += [(name.replace("#{met_no}", str(n)), description.replace("#{met_no}", str(n)))
                          for n in metal_numbers(text)]
            else:
                pairs.append((name, description))
        for name, description in pairs:
            if "#{" in name:
                continue
            lowered = description.lower()
            if "min. and max." in lowered:
                kind = "exact"
            elif "max." in lowered:
                kind = "max"
            elif "min." in lowered:
                kind = "min"
            else:
                kind = None
            quoted = re.search(r"=\s*(-?\d+(?:\.\d+)?)\s*$", description.strip())
            value = float(quoted.group(1)) if quoted else None
            previous = found.get(name)
            if previous is None or previous[0] is None:
                found[name] = (kind, value)
    if offgrid:
        found["offgrid"] = ("exact", None)
    return found


def check_table(data, values, rules, path=None):
    """Every way in which the table's data disagree with the deck, one line each. Given the
    table's path, each line starts with the file and the line of the entry or its value."""
    problems = []
    lines = entry_lines(path) if path else {}

    def problem(message, section=None, name=None, field=""):
        if path:
            entry = lines.get((section, name), {})
            number = entry.get(field) or entry.get("")
            message = f"{path}, line {number}: {message}" if number else f"{path}: {message}"
        problems.append(message)

    if "grid" not in data.get("rule", {}):
        problem("the table has no rule.grid")
    for name, entry in data.get("rule", {}).items():
        missing = [f for f in RULE_FIELDS if f not in entry]
        if missing:
            problem(f"rule.{name} has no {', '.join(missing)}", "rule", name)
            continue
        rule, key, value = entry["rule"], entry["key"], entry["value"]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            problem(f"rule.{name}: value {value!r} is not a number", "rule", name, "value")
            continue
        if rule not in rules:
            problem(f"rule.{name}: the deck has no rule {rule}", "rule", name)
            continue
        if key not in values:
            problem(f"rule.{name}: the deck's JSON has no key {key}", "rule", name)
            continue
        deck = float(values[key])
        kind, quoted = rules[rule]
        if quoted is not None and abs(quoted - deck) > 1e-9:
            problem(f"rule.{name}: {rule} quotes {quoted} but {key} is {deck} in the JSON", "rule", name)
            continue
        if kind is None:
            problem(f"rule.{name}: the deck does not say whether {rule} is a minimum or a maximum", "rule", name)
            continue
        if kind in ("min", "exact") and value < deck - 1e-9:
            problem(f"rule.{name}: {value} is below the deck's minimum of {deck} for {rule}", "rule", name, "value")
        elif kind in ("max", "exact") and value > deck + 1e-9:
            problem(f"rule.{name}: {value} is above the deck's maximum of {deck} for {rule}", "rule", name, "value")
        elif abs(value - deck) > 1e-9 and not entry.get("reason"):
            problem(f"rule.{name}: {value} differs from the deck's {deck} for {rule} and gives no reason",
                    "rule", name, "value")
    for name, entry in data.get("template", {}).items():
        for field in ("value", "source"):
            if field not in entry:
                problem(f"template.{name} has no {field}", "template", name)
    return problems
