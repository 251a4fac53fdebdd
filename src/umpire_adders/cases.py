import dataclasses
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cdl, cells, generators, lef
from .rules import ROOT

SIZES = ROOT / "tests" / "cases" / "drc" / "sizes.toml"
CONFIG = ROOT / "signoff" / "cases.toml"


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """A library cell drawn under its own name at sizes other than its committed ones."""

    name: str
    cell: str
    reason: str
    widths: dict
    lengths: dict = field(default_factory=dict)


def load(path=SIZES):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CaseError(f"no size cases at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: {error}") from None
    found = []
    for number, entry in enumerate(data.get("case", []), 1):
        where = f"{path}, case {number}"
        missing = {"name", "cell", "reason"} - set(entry)
        if missing:
            raise CaseError(f"{where}: no {', '.join(sorted(missing))}")
        if "widths" not in entry and "lengths" not in entry:
            raise CaseError(f"{where}: no widths or lengths")
        if not entry["name"].startswith(entry["cell"] + "_"):
            raise CaseError(f"{where}: {entry['name']} does not begin with its cell's name")
        cells.get(entry["cell"])
        sizes = {}
        for kind in ("width", "length"):
            sizes[kind] = {}
            for device, size in entry.get(kind + "s", {}).items():
                if not isinstance(size, (int, float)) or isinstance(size, bool):
                    raise CaseError(f"{where}: the {kind} of {device} is not a number")
                sizes[kind][device] = size
        found.append(Case(entry["name"], entry["cell"], entry["reason"], sizes["width"], sizes["length"]))
    if not found:
        raise CaseError(f"{path} holds no case")
    names = [case.name for case in found]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise CaseError(f"{path}: {', '.join(doubled)} named twice")
    return found


def schematic_text(case):
    """The cell's committed CDL under the case's name, with the case's widths and lengths."""
    source = cells.get(case.cell).schematic
    text = source.read_text()
    committed = cdl.load(source, case.cell)
    for kind, key, sizes in (("width", "w", case.widths), ("length", "l", case.lengths)):
        for device, size in sizes.items():
            committed.device(device)
            text, count = re.subn(rf"^({re.escape(device)}\s.*?\b{key}=)\S+", rf"\g<1>{size:g}u", text, flags=re.M)
            if count != 1:
                raise CaseError(f"{source}: cannot set the {kind} of {device}")
    text, count = re.subn(rf"^(\.SUBCKT\s+){re.escape(case.cell)}\b", rf"\g<1>{case.name}", text,
                          flags=re.M | re.I)
    if count != 1:
        raise CaseError(f"{source}: cannot rename {case.cell}")
    return text


def draw(case, out, table, row):
    """Write the case's CDL, GDS and LEF under out, each in a folder of its own kind."""
    out = Path(out)
    for kind in ("cdl", "gds", "lef"):
        (out / kind).mkdir(parents=True, exist_ok=True)
    schematic_path = out / "cdl" / f"{case.name}.cdl"
    schematic_path.write_text(schematic_text(case))
    schematic = cdl.load(schematic_path, case.name)
    canvas = generators.get(case.cell)(schematic, table, row)
    gds = out / "gds" / f"{case.name}.gds"
    canvas.write(gds)
    renamed = dataclasses.replace(cells.get(case.cell), name=case.name)
    (out / "lef" / f"{case.name}.lef").write_text(lef.render(gds, schematic, renamed, table))
    return canvas


def listed(config=CONFIG):
    """The cells that the cases configuration of sign-off lists."""
    data = tomllib.loads(Path(config).read_text())
    return list(data["library"]["cells"])
