import re
import tomllib
from pathlib import Path

import pytest

from umpire_adders import cdl, cells, screen, sizing

MUTANTS = Path(__file__).parent / "cases" / "sizing" / "mutants.toml"
# mutants that meet every binding row at the committed sizes, each listed as a miss in signoff/pending
MISSES = set()


def mutants():
    return tomllib.loads(MUTANTS.read_text())["mutant"]


def mutated(text, mutant):
    """The committed schematic with one size scaled, snapped to the grid and held within the loop's range."""
    device = cdl.parse(text)[sizing.CELL].device(mutant["device"])
    before = device.w_nm if mutant["size"] == "w" else device.l_nm
    least, greatest = sizing.BOUNDS[mutant["size"]]
    after = screen.snap(before * mutant["factor"], least, greatest)
    if after == before:
        raise AssertionError(f"{mutant['name']} leaves {mutant['device']} at {before} nm")
    pattern = rf"^({mutant['device']}\s.*?\b{mutant['size']}=)\S+"
    text, count = re.subn(pattern, rf"\g<1>{after / 1000:.2f}u", text, flags=re.M)
    assert count == 1
    return text, before, after


@pytest.mark.parametrize("mutant", [pytest.param(m, id=m["name"], marks=pytest.mark.xfail(strict=True)
                                                 if m["name"] in MISSES else ()) for m in mutants()])
def test_mutant_misses_a_binding_row(tmp_path, mutant):
    limits = sizing.bounds()
    text, before, after = mutated(cells.get(sizing.CELL).schematic.read_text(), mutant)
    path = tmp_path / f"{sizing.CELL}.cdl"
    path.write_text(text)
    trial = sizing.evaluate(path, tmp_path / "trial", limits, workers=2)
    print(f"{mutant['name']}: {mutant['device']} {mutant['size']} {before} to {after} nm: "
          + ("; ".join(trial.reasons) or "meets every row"))
    assert trial.reasons
