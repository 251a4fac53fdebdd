#!/usr/bin/env python3
import argparse
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = "cells/um_fa_gla_1.cdl"
DEVICES = ("MNF", "MPF")
STRETCHED = "MPF"
DEFAULT_MULTIPLE = 24
UNITS = {"": 1e9, "m": 1e6, "u": 1e3, "n": 1.0}

# The generator centres a gate on its column, so a length is rounded to 10 nm to keep both
# of its edges on the 5 nm grid.
STEP_NM = 10


class PatchError(Exception):
    pass


def device_lines(lines, where):
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() in DEVICES:
            name = words[0].upper()
            if name in found:
                raise PatchError(f"{where}: {name} of INV_f appears twice")
            found[name] = index
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise PatchError(f"{where}: no line for {' and '.join(missing)} of INV_f")
    return found


def length_nm(line, where):
    found = re.search(r"\bl=(\S+)", line, re.IGNORECASE)
    if not found:
        raise PatchError(f"{where}: {STRETCHED} has no l= on its line")
    size = re.fullmatch(r"(\d*\.?\d+(?:[eE][-+]?\d+)?)([mun]?)", found.group(1))
    if not size:
        raise PatchError(f"{where}: cannot read the length {found.group(1)!r} of {STRETCHED}")
    return float(size.group(1)) * UNITS[size.group(2)], found


def stretched(text, multiple, where):
    lines = text.splitlines(keepends=True)
    index = device_lines(lines, where)[STRETCHED]
    line = lines[index]
    length, found = length_nm(line, where)
    new = round(length * multiple / STEP_NM) * STEP_NM
    if new <= length:
        raise PatchError(f"{where}: {multiple} times {length:.0f} nm does not lengthen {STRETCHED}")
    lines[index] = line[:found.start(1)] + f"{new / 1000:.2f}u" + line[found.end(1):]
    return lines, length, new


def render(text, multiple, where):
    lines, old, new = stretched(text, multiple, where)
    header = [
        f"Deliberate test bug: MPF, the PMOS of INV_f, is lengthened {multiple:g} times,"
        f" from {old / 1000:.2f} um to {new / 1000:.2f} um.\n",
        "The weaker pull-up lowers F's threshold toward q3, the level of Q with all three inputs high,\n",
        "and past it once the multiple is large enough.\n",
        "tests/faults/inv_f_patch.py writes this patch from the schematic, and a unit test holds the two equal.\n",
        "\n",
    ]
    diff = difflib.unified_diff(text.splitlines(keepends=True), lines, f"a/{SCHEMATIC}", f"b/{SCHEMATIC}")
    return "".join(header) + "".join(diff)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the patch that lengthens MPF of um_fa_gla_1's INV_f")
    parser.add_argument("out", help="the patch to write")
    parser.add_argument("--multiple", type=float, default=DEFAULT_MULTIPLE,
                        help=f"factor on MPF's length (default {DEFAULT_MULTIPLE})")
    parser.add_argument("--cdl", default=str(ROOT / SCHEMATIC), help="the schematic to patch")
    args = parser.parse_args(argv)
    try:
        text = Path(args.cdl).read_text()
        patch = render(text, args.multiple, args.cdl)
    except OSError as error:
        print(f"inv_f_patch: cannot read {args.cdl}: {error.strerror}", file=sys.stderr)
        return 1
    except PatchError as error:
        print(f"inv_f_patch: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(patch)
    return 0


if __name__ == "__main__":
    sys.exit(main())
