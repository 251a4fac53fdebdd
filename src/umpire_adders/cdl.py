import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_nm: int
    l_nm: int
    where: str = field(compare=False)

    @property
    def kind(self):
        return "nmos" if self.model.endswith("nmos") else "pmos"


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    where: str = ""

    def device(self, name):
        if name not in self.devices:
            place = f"{self.where}: " if self.where else ""
            raise CdlError(f"{place}{self.name} has no device {name}")
        return self.devices[name]

    def nets(self):
        found = set(self.ports)
        for d in self.devices.values():
            found.update((d.drain, d.gate, d.source, d.bulk))
        return found


def to_nm(text, where):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([munp]?)", text.strip())
    if not found:
        raise CdlError(f"{where}: cannot read the size {text!r}")
    metres = float(found.group(1)) * SCALE[found.group(2)]
    nm = metres * 1e9
    if abs(nm - round(nm)) > 1e-3:
        raise CdlError(f"{where}: {text} is not a whole number of nanometres")
    return round(nm)


def logical_lines(text, source="CDL"):
    """Each statement with the number of the physical line it starts on."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise CdlError(f"{source}, line {number}: a continuation line comes first")
            start, joined = statements[-1]
            statements[-1] = (start, joined + " " + line[1:].strip())
        else:
            statements.append((number, line))
    return statements


def parse(text, source="CDL"):
    cells = {}
    current = None
    opened = None
    for number, line in logical_lines(text, source):
        words = line.split()
        head = words[0].upper()
        where = f"{source}, line {number}"
        if head == ".SUBCKT":
            if current:
                raise CdlError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT has no name")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w], where=where)
            opened = where
        elif head == ".ENDS":
            if not current:
                raise CdlError(f"{where}: .ENDS with no .SUBCKT")
            cells[current.name] = current
            current = None
        elif head.startswith("M"):
            if not current:
                raise CdlError(f"{where}: a device outside any .SUBCKT")
            if len(words) < 6:
                raise CdlError(f"{where}: {words[0]} needs drain, gate, source, bulk and model")
            name, drain, gate, source_net, bulk, model = words[:6]
            if model not in MODELS:
                raise CdlError(f"{where}: {name} uses {model}, not one of {', '.join(MODELS)}")
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise CdlError(f"{where}: cannot read {word!r}")
                key, value = word.split("=", 1)
                params[key.lower()] = value
            for key in ("w", "l"):
                if key not in params:
                    raise CdlError(f"{where}: {name} has no {key}=")
            if params.get("m", "1") not in ("1",):
                raise CdlError(f"{where}: {name} has m={params['m']}; write repeated devices as instances")
            if params.get("ng", "1") not in ("1",):
                raise CdlError(f"{where}: {name} has ng={params['ng']}; write each finger as an instance")
            unknown = set(params) - {"w", "l", "m", "ng"}
            if unknown:
                raise CdlError(f"{where}: {name} has unknown parameters {', '.join(sorted(unknown))}")
            if name in current.devices:
                raise CdlError(f"{where}: {name} appears twice in {current.name}")
            current.devices[name] = Device(name, drain, gate, source_net, bulk, model,
                                           to_nm(params["w"], where), to_nm(params["l"], where), where)
        elif head.startswith("X"):
            raise CdlError(f"{where}: a cell's schematic is flat, with no subcircuit instance")
        else:
            raise CdlError(f"{where}: cannot read {line!r}")
    if current:
        raise CdlError(f"{opened}: {current.name} has no .ENDS")
    return cells


def load(path, cell=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CdlError(f"no schematic at {path}") from None
    cells = parse(text, str(path))
    name = cell or path.stem
    if name not in cells:
        raise CdlError(f"{path} has no .SUBCKT {name}")
    return cells[name]
