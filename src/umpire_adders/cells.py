import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .rules import ROOT

SUPPLIES = ("VDD", "VSS")


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    """A library cell: its ports in schematic order, each output as a Verilog expression, and the input
    and output of its carry arc, the one that a chain of the cell ripples through."""

    name: str
    inputs: tuple
    outputs: dict
    footprint: str
    description: str
    carry: tuple = ()

    @property
    def ports(self):
        return self.inputs + tuple(self.outputs) + SUPPLIES

    @property
    def schematic(self):
        return ROOT / "cells" / f"{self.name}.cdl"

    def evaluate(self, output, values):
        """The output's value for a dict of input values, each 0 or 1."""
        expression = self.outputs[output]
        for name in sorted(self.inputs, key=len, reverse=True):
            expression = re.sub(rf"\b{name}\b", str(values[name]), expression)
        if not re.fullmatch(r"[01()&|^~\s]*", expression):
            raise CellError(f"{self.name}: cannot evaluate {self.outputs[output]!r}")
        # Verilog and Python give &, ^ and | the same precedence, so bit 0 is the value
        return eval(expression, {"__builtins__": {}}) & 1

    def evaluate_all(self, values):
        return {output: self.evaluate(output, values) for output in self.outputs}

    def truth_table(self):
        rows = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            values = dict(zip(self.inputs, bits))
            rows.append((values, {out: self.evaluate(out, values) for out in self.outputs}))
        return rows


MAJ3 = "(A & B) | (A & C) | (B & C)"

LIBRARY = {
    cell.name: cell for cell in [
        Cell("um_fa_gla_1", ("A", "B", "CI"), {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"},
             "um_fa_gla", "full adder from a quaternary ganged node", ("CI", "CO")),
        Cell("um_fa_mirror_1", ("A", "B", "CI"), {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"},
             "um_fa_mirror", "full adder with mirrored pull-up and pull-down networks", ("CI", "CO")),
        Cell("um_fa_hampel_1", ("A", "B", "CI"), {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"},
             "um_fa_hampel", "full adder with complementary series-parallel pull-up and pull-down networks",
             ("CI", "CO")),
        Cell("um_maj3_gla_1", ("A", "B", "C"), {"X": MAJ3}, "um_maj3_gla",
             "3-input majority from a quaternary ganged node", ("C", "X")),
    ]
}


def get(name):
    if name not in LIBRARY:
        raise CellError(f"no cell {name} in the library")
    return LIBRARY[name]


def names():
    return list(LIBRARY)
