import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .rules import kit_root


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    log: str
    seconds: float


def models_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def init_text():
    """The kit's ngspice init file, held to one thread.

    ngspice starts a second solver thread unless num_threads is set, and the PDK variable
    of the kit's file is resolved here, because the shell may name another kit.
    """
    kit = kit_root()
    path = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"the kit has no ngspice init file at {path}")
    text = path.read_text().replace("$PDK_ROOT/$PDK", str(kit))
    return "set num_threads=1\n" + text


def model_lines(process, vdd, temp):
    """The model section, temperature and supply of a deck at one corner."""
    return [f".lib {models_dir() / 'cornerMOSlv.lib'} mos_{process}", f".temp {temp:g}", f".param vdd={vdd:g}"]


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|simulation\(s\) aborted|no simulations run|"
                        r"could not find a valid modelname|unknown model type|timestep too small|"
                        r"couldn't be loaded", re.IGNORECASE)


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run_file(folder, deck_name, log_name="ngspice.log"):
    """Run a deck that is already in its folder, in batch mode and on one thread."""
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(init_text())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    (folder / log_name).write_text(result.stdout)
    found = errors(result.stdout)
    if result.returncode != 0 or found:
        reason = found[0] if found else f"ngspice exited with {result.returncode}"
        raise SpiceError(f"{folder / log_name}: {reason}")
    return Run(result.stdout, seconds)


def run(deck, folder):
    """Write a deck into its own folder and run it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    return run_file(folder, "deck.sp")


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_span(lines, name):
    """The index of the .subckt line of name and of its .ends."""
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)), None)
    if start is None:
        raise SpiceError(f"the netlist has no subckt {name}")
    end = next((i for i in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise SpiceError(f"subckt {name} has no .ends")
    return start, end


def subckt_ports(text, name):
    lines = logical_lines(text)
    start, _ = subckt_span(lines, name)
    return tuple(port for port in lines[start].split()[2:] if "=" not in port)


def read_columns(path, count):
    """A wrdata file as `count` vectors, each a list of (time, value)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    vectors = [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 * count:
            raise SpiceError(f"{path}, line {number}: {len(fields)} fields, not {2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}, line {number}: {line.strip()!r} holds a value that is not finite")
        for index in range(count):
            vectors[index].append((values[2 * index], values[2 * index + 1]))
    if not vectors[0]:
        raise SpiceError(f"{path} is empty")
    return vectors
