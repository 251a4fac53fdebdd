"""Every delay, slew, energy and capacitance of one library against the same entry of a reference library."""

from dataclasses import dataclass

from . import liberty
from .liberty import LibertyError

# delays and slews agree within 1% or 0.5 ps, whichever is larger; energies and capacitances within 2%
TIME_SHARE = 0.01
TIME_FLOOR = 0.0005
SHARE = 0.02
KINDS = ("delay", "slew", "energy", "capacitance")
UNITS = {"delay": "ns", "slew": "ns", "energy": "pJ", "capacitance": "pF"}
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
POWER_TABLES = {"rise_power": "energy", "fall_power": "energy"}
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    kind: str
    where: str
    value: float
    reference: float

    @property
    def tolerance(self):
        if self.kind in ("delay", "slew"):
            return max(TIME_SHARE * abs(self.reference), TIME_FLOOR)
        return SHARE * abs(self.reference)

    @property
    def share(self):
        """The difference as a share of the tolerance: above 1 is outside it."""
        difference = abs(self.value - self.reference)
        if self.tolerance == 0:
            return 0.0 if difference == 0 else float("inf")
        return difference / self.tolerance

    def describe(self):
        unit = UNITS[self.kind]
        return (f"{self.where}: {self.value:.6g} against {self.reference:.6g} {unit},"
                f" {self.share * 100:.0f}% of the tolerance")


def _key(group, what):
    pin = group.attributes.get("related_pin")
    if pin is None:
        raise CompareError(f"{what}: a {group.kind} group has no related_pin")
    return pin, group.attributes.get("when", "")


def _keyed(groups, what):
    found = {}
    for group in groups:
        key = _key(group, what)
        if key in found:
            raise CompareError(f"{what}: two {group.kind} groups of {key[0]} when {key[1] or 'none'}")
        found[key] = group
    return found


def _numbers(values, what):
    try:
        return [float(value) for value in values]
    except (TypeError, ValueError):
        raise CompareError(f"{what}: {values!r} is not a list of numbers") from None


def _tables(group, other, kinds, where, what):
    entries = []
    for name, kind in kinds.items():
        mine, theirs = group.find(name), other.find(name)
        if len(mine) != 1 or len(theirs) != 1:
            raise CompareError(f"{what}: {where} has {len(mine)} {name} tables against {len(theirs)} in the reference")
        for index in ("index_1", "index_2"):
            if mine[0].attributes.get(index) != theirs[0].attributes.get(index):
                raise CompareError(f"{what}: {where} {name} has another {index} than the reference")
        try:
            rows, reference = liberty.table_values(mine[0]), liberty.table_values(theirs[0])
        except LibertyError as error:
            raise CompareError(f"{what}: {where}: {error}") from None
        if [len(row) for row in rows] != [len(row) for row in reference] or not rows:
            raise CompareError(f"{what}: {where} {name} has another shape than the reference")
        for i, (row, other_row) in enumerate(zip(rows, reference)):
            for j, (value, expected) in enumerate(zip(row, other_row)):
                entries.append(Entry(kind, f"{where} {name}[{i}][{j}]", value, expected))
    return entries


def _groups(pin, other, kind, tables, where, what):
    mine, theirs = _keyed(pin.find(kind), what), _keyed(other.find(kind), what)
    if set(mine) != set(theirs):
        missing = sorted(set(mine) ^ set(theirs))
        raise CompareError(f"{what}: {where} {kind} groups differ from the reference's in {missing}")
    entries = []
    for key in sorted(mine):
        label = f"{where} {kind} {key[0]}" + (f" when {key[1]}" if key[1] else "")
        entries += _tables(mine[key], theirs[key], tables, label, what)
    return entries


def _capacitances(pin, other, where, what):
    entries = []
    for name in CAPACITANCES:
        value = liberty.attribute(pin, name, f"{what}: {where}")
        reference = liberty.attribute(other, name, f"the reference: {where}")
        entries.append(Entry("capacitance", f"{where} {name}", value, reference))
    for name in RANGES:
        for group in (pin, other):
            if name not in group.attributes:
                raise CompareError(f"{what}: {where} has no {name} in one of the libraries")
        values = _numbers(pin.attributes[name], f"{what}: {where} {name}")
        reference = _numbers(other.attributes[name], f"{what}: {where} {name}")
        if len(values) != 2 or len(reference) != 2:
            raise CompareError(f"{what}: {where} {name} does not hold two numbers")
        for end, value, expected in zip(("least", "largest"), values, reference):
            entries.append(Entry("capacitance", f"{where} {name} {end}", value, expected))
    return entries


def entries(library, reference, cells, what="the library"):
    """Every compared entry of the named cells; a cell, pin, group or table missing from either fails."""
    found = []
    for name in cells:
        cell, other = liberty.only(library, "cell", name, what), liberty.only(reference, "cell", name, "the reference")
        pins, reference_pins = cell.find("pin"), other.find("pin")
        names = sorted(pin.args[0] for pin in pins)
        if names != sorted(pin.args[0] for pin in reference_pins) or not names:
            raise CompareError(f"{what}: {name} has pins {names} against the reference's")
        for pin in pins:
            partner = liberty.only(other, "pin", pin.args[0], "the reference")
            where = f"{name}/{pin.args[0]}"
            direction = pin.attributes.get("direction")
            if direction != partner.attributes.get("direction"):
                raise CompareError(f"{what}: {where} has another direction than the reference")
            if direction == "output":
                if not pin.find("timing") or not pin.find("internal_power"):
                    raise CompareError(f"{what}: {where} has no timing or no internal_power group")
                found += _groups(pin, partner, "timing", TABLES, where, what)
                found += _groups(pin, partner, "internal_power", POWER_TABLES, where, what)
            elif direction == "input":
                found += _capacitances(pin, partner, where, what)
            else:
                raise CompareError(f"{what}: {where} has direction {direction}")
    return found


def largest(found):
    """The entry of each kind whose difference is the largest share of its tolerance; the first of equals."""
    picked = {}
    for entry in found:
        if entry.kind not in picked or entry.share > picked[entry.kind].share:
            picked[entry.kind] = entry
    return picked


def outside(found):
    return [entry for entry in found if entry.share > 1]


@dataclass(frozen=True)
class Group:
    """The entries of one kind on one pin that lie outside the tolerance."""

    kind: str
    pin: str
    count: int
    largest: Entry
    smallest_reference: float

    def describe(self):
        unit = UNITS[self.kind]
        difference = abs(self.largest.value - self.largest.reference)
        return (f"{self.pin} {self.kind}: {self.count} entries, the largest difference {difference:.3g} {unit}"
                f" ({self.largest.where}), the least reference {self.smallest_reference:.3g} {unit} in size")


def groups(missed):
    """The entries outside the tolerance by pin and kind, each with its largest absolute difference."""
    found = {}
    for entry in missed:
        found.setdefault((entry.where.split(" ")[0], entry.kind), []).append(entry)
    result = []
    for (pin, kind), members in sorted(found.items()):
        largest = members[0]
        for entry in members[1:]:
            if abs(entry.value - entry.reference) > abs(largest.value - largest.reference):
                largest = entry
        result.append(Group(kind, pin, len(members), largest, min(abs(entry.reference) for entry in members)))
    return result


def compare_files(path, reference_path, cells):
    """The entries of one library file against a reference file."""
    try:
        library, reference = liberty.read(path), liberty.read(reference_path)
        return entries(library, reference, cells, str(path))
    except LibertyError as error:
        raise CompareError(str(error)) from None
