import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from umpire_adders import characterise, cells, liberty, verilog


LIBRARIES = Path(__file__).resolve().parents[1] / "views" / "lib"


def test_majority_by_hand():
    cell = cells.get("um_maj3_gla_1")
    table = {tuple(v.values()): o["X"] for v, o in cell.truth_table()}
    assert table == {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (1, 0, 0): 0,
                     (0, 1, 1): 1, (1, 0, 1): 1, (1, 1, 0): 1, (1, 1, 1): 1}


def test_garbled_function_fails():
    cell = cells.Cell("odd", ("A",), {"X": "A + __import__"}, "odd", "")
    with pytest.raises(cells.CellError, match="cannot evaluate"):
        cell.evaluate("X", {"A": 1})


def test_unknown_cell_fails():
    with pytest.raises(cells.CellError, match="no cell nocell"):
        cells.get("nocell")


def _specify_delays(text):
    return [float(value) for pair in re.findall(r"\) = \(([\d.]+), ([\d.]+)\);", text) for value in pair]


@pytest.mark.parametrize("name", cells.names())
def test_model_simulates_to_the_function(name, tmp_path):
    cell = cells.get(name)
    assert shutil.which("iverilog"), "iverilog is needed to simulate the models"
    library = liberty.read(liberty.library_path(LIBRARIES, characterise.corner("tt")))
    (tmp_path / "model.v").write_text(verilog.model(cell, library))
    # each state is held longer than the slowest specify delay before its outputs are read
    settle = math.ceil(max(_specify_delays(verilog.model(cell, library)))) + 1
    checks = []
    for values, outputs in cell.truth_table():
        drive = " ".join(f"{pin} = 1'b{value};" for pin, value in values.items())
        for output, expected in outputs.items():
            checks.append(f"    {drive} #{settle} if ({output} !== 1'b{expected}) begin $display(\"MISMATCH {output} {values}\"); errors = errors + 1; end")
    ports = ", ".join(f".{p}({p})" for p in list(cell.inputs) + list(cell.outputs))
    bench = ["module bench;", f"  reg {', '.join(cell.inputs)};", f"  wire {', '.join(cell.outputs)};",
             "  integer errors = 0;", f"  {cell.name} dut ({ports});", "  initial begin", *checks,
             "    $display(\"ERRORS %0d\", errors);", "    $finish;", "  end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(bench) + "\n")
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v"), str(tmp_path / "bench.v")],
                   check=True)
    result = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, check=True)
    assert "ERRORS 0" in result.stdout, result.stdout
