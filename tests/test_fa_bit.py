import bisect
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from umpire_adders import fa_bit
from umpire_adders.characterise import LOADS, SLEWS
from umpire_adders.fa_bit import FaBitError
from umpire_adders.rules import ROOT

CASES = Path(__file__).parent / "cases" / "fa_bit"
SCRIPT = ROOT / "blocks" / "fa_bit" / "run.sh"
REPORT = ROOT / "runs" / "fa_bit.csv"
NETLIST = ROOT / "build" / "fa_bit" / "plain.v"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
HAND_POINT = (0.0966, 0.0234)
TOLERANCE = 0.02
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


def test_a_good_report_reads_back():
    report = fa_bit.read_report(CASES / "good.csv")
    assert report.liberty == LIBERTY
    assert report.sha256 == "0123456789abcdef" * 4
    assert report.area == 52.6176
    assert report.cells == ((1, "sg13g2_a21oi_1"), (2, "sg13g2_nor2_1"), (2, "sg13g2_xnor2_1"))
    assert report.capacitance == {"A": (0.0081, 0.0082), "B": (0.0111, 0.0112), "CI": (0.0121, 0.0122)}
    assert len(report.carry) == len(SLEWS) * len(LOADS)
    assert report.carry[HAND_POINT] == pytest.approx(0.1 + 0.0966 + 2 * 0.0234)
    assert report.carry[SLEWS[-1], LOADS[-1]] == pytest.approx(3.2074)


@pytest.mark.parametrize("name, line, message", [
    ("title.csv", 1, "expected the generated-file comment"),
    ("liberty_line.csv", 2, "expected '# liberty"),
    ("no_liberty_line.csv", 2, "expected '# liberty"),
    ("header.csv", 3, "expected the header"),
    ("fields.csv", 5, "expected 4 fields, not 3"),
    ("cells.csv", 5, "expected a count and a cell name"),
    ("unknown_figure.csv", 6, "unknown figure 'rise_capacitance_x_pf'"),
    ("duplicate_figure.csv", 7, "a second rise_capacitance_a_pf"),
    ("slew_on_a_figure.csv", 10, "rise_capacitance_ci_pf takes no slew or load"),
    ("missing_figure.csv", 59, "the report ends without fall_capacitance_b_pf"),
    ("missing_point.csv", 59, "the report ends without carry_delay_ns at 0.0966 ns and 0.0234 pF"),
    ("duplicate_point.csv", 20, "a second carry_delay_ns at 0.0966 ns and 0.001 pF"),
    ("off_grid.csv", 22, "0.05 pF is not on the library's grid"),
    ("unreadable_number.csv", 15, "cannot read the number '0.3x'"),
    ("infinite_number.csv", 4, "'inf' is not a finite number"),
    ("not_a_number.csv", 60, "'nan' is not a finite number"),
])
def test_a_garbled_report_fails_with_its_file_and_line(name, line, message):
    with pytest.raises(FaBitError, match=re.escape(f"{CASES / name}, line {line}: {message}")):
        fa_bit.read_report(CASES / name)


def test_a_missing_report_fails_with_its_file():
    with pytest.raises(FaBitError, match=re.escape(f"{CASES / 'missing.csv'}: no such report")):
        fa_bit.read_report(CASES / "missing.csv")


# script runs

def run_script(report, **environment):
    return subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "FA_BIT_REPORT": str(report), **environment})


@pytest.fixture(scope="module")
def script_run(tmp_path_factory):
    report = tmp_path_factory.mktemp("fa_bit") / "fa_bit.csv"
    return run_script(report), report


def test_the_script_writes_the_committed_report(script_run):
    missing = [tool for tool in ("yosys", "sta") if shutil.which(tool) is None]
    assert not missing, f"{' and '.join(missing)} not on the path"
    done, report = script_run
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "plain       52.6176 um2  1 sg13g2_a21oi_1, 2 sg13g2_nor2_1, 2 sg13g2_xnor2_1",
        "extract_fa  52.6176 um2  1 sg13g2_a21oi_1, 2 sg13g2_nor2_1, 2 sg13g2_xnor2_1",
    ]
    assert report.read_bytes() == REPORT.read_bytes()


def test_a_second_run_gives_the_same_bytes(script_run, tmp_path):
    done, first = script_run
    assert done.returncode == 0, done.stderr
    second = tmp_path / "fa_bit.csv"
    again = run_script(second)
    assert again.returncode == 0, again.stderr
    assert second.read_bytes() == first.read_bytes()


def planted_sta(folder, body):
    folder.mkdir()
    sta = folder / "sta"
    sta.write_text(f"#!/bin/sh\n{body}\n")
    sta.chmod(0o755)
    return f"{folder}:{os.environ['PATH']}"


@pytest.mark.parametrize("fault, message", [
    ("missing liberty", "sg13g2_stdcell_typ_1p20V_25C.lib is missing"),
    ("failing sta", "run.sh: sta failed"),
    ("unreadable delay", "cannot read the number 'x'"),
])
def test_a_failing_run_leaves_the_report_untouched(tmp_path, fault, message):
    folder = tmp_path / "runs"
    folder.mkdir()
    report = folder / "fa_bit.csv"
    report.write_text("the report before the run\n")
    if fault == "missing liberty":
        (tmp_path / "pdk").mkdir()
        environment = {"PDK_ROOT": str(tmp_path / "pdk")}
    elif fault == "failing sta":
        environment = {"PATH": planted_sta(tmp_path / "bin", "echo 'Error: planted' >&2\nexit 1")}
    else:
        environment = {"PATH": planted_sta(tmp_path / "bin", 'echo carry_delay_ns,0.0186,0.001,x >"$FA_BIT_DELAYS"')}

    done = run_script(report, **environment)
    assert done.returncode != 0
    assert message in done.stderr
    assert report.read_text() == "the report before the run\n"
    assert [path.name for path in folder.iterdir()] == ["fa_bit.csv"]


# hand calculation from the kit's tables

def braced(text, opening):
    depth = 0
    for match in re.finditer(r"[{}]", text[opening:]):
        depth += 1 if match[0] == "{" else -1
        if depth == 0:
            return text[opening + 1:opening + match.start()]
    raise AssertionError("unbalanced braces in the Liberty")


def groups(text, kind, name=None):
    found = []
    for match in re.finditer(rf'\b{kind}\s*\(\s*"?([^")]*)"?\s*\)\s*\{{', text):
        if name is None or match[1] == name:
            found.append(braced(text, match.end() - 1))
    return found


def only(text, kind, name=None):
    found = groups(text, kind, name)
    assert len(found) == 1, f"{len(found)} {kind} {name} groups"
    return found[0]


def numbers(text):
    return [float(item) for item in re.findall(r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?", text)]


def lookup_table(timing, kind):
    table = only(timing, kind)
    rows = numbers(re.search(r"index_1\s*\(([^)]*)\)", table)[1])
    columns = numbers(re.search(r"index_2\s*\(([^)]*)\)", table)[1])
    values = numbers(re.search(r"values\s*\(([^)]*)\)", table)[1].replace("\\", ""))
    assert len(values) == len(rows) * len(columns)
    return rows, columns, [values[i * len(columns):(i + 1) * len(columns)] for i in range(len(rows))]


def bilinear(table, slew, load):
    rows, columns, values = table
    i = min(max(bisect.bisect_right(rows, slew) - 1, 0), len(rows) - 2)
    j = min(max(bisect.bisect_right(columns, load) - 1, 0), len(columns) - 2)
    x = (slew - rows[i]) / (rows[i + 1] - rows[i])
    y = (load - columns[j]) / (columns[j + 1] - columns[j])
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
            + (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])


@pytest.fixture(scope="module")
def kit_liberty():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return (Path(os.environ["PDK_ROOT"]) / LIBERTY).read_text()


def instances(netlist):
    found = {}
    for cell, name, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", netlist, re.MULTILINE | re.DOTALL):
        found[name] = (cell, dict(re.findall(r"\.(\w+)\(\s*(\S+?)\s*\)", body)))
    return found


def carry_paths(netlist):
    """Every path from ci to co as (instance, cell, input pin, output net) stages."""
    cells = instances(netlist)
    paths = []

    def follow(net, stages):
        if net == "co":
            paths.append(stages)
        for name, (cell, pins) in cells.items():
            for pin, pin_net in pins.items():
                if pin != "Y" and pin_net == net:
                    follow(pins["Y"], [*stages, (name, cell, pin, pins["Y"])])

    follow("ci", [])
    return cells, paths


def pin_group(liberty, cell, pin):
    return only(only(liberty, "cell", cell), "pin", pin)


def load_pin_capacitance(liberty, cell, pin, edge):
    # OpenSTA loads a net on a max path with the upper end of each pin's
    # capacitance range, not with its rise or fall_capacitance.
    text = pin_group(liberty, cell, pin)
    return numbers(re.search(rf"\b{edge}_capacitance_range\s*\(([^)]*)\)", text)[1])[1]


def hand_carry(liberty, netlist, slew, load):
    """The CI to CO delay of each CI edge, the worse of the paths, in ns."""
    cells, paths = carry_paths(netlist)
    worst = {}
    for edge in ("rise", "fall"):
        delays = []
        for path in paths:
            stage_slew, stage_edge, delay = slew, edge, 0.0
            for name, cell, pin, net in path:
                arcs = [timing for timing in groups(pin_group(liberty, cell, "Y"), "timing")
                        if re.search(rf'related_pin\s*:\s*"{pin}"', timing) and "when" not in timing]
                assert len(arcs) == 1, f"{cell} has {len(arcs)} unconditional arcs from {pin}"
                assert "negative_unate" in arcs[0]
                stage_edge = OTHER_EDGE[stage_edge]
                stage_load = sum(load_pin_capacitance(liberty, other_cell, other_pin, stage_edge)
                                 for other_name, (other_cell, pins) in cells.items()
                                 for other_pin, other_net in pins.items()
                                 if other_net == net and other_pin != "Y")
                if net == "co":
                    stage_load += load
                delay += bilinear(lookup_table(arcs[0], f"cell_{stage_edge}"), stage_slew, stage_load)
                stage_slew = bilinear(lookup_table(arcs[0], f"{stage_edge}_transition"), stage_slew, stage_load)
            delays.append(delay)
        worst[edge] = max(delays)
    return worst


def test_the_carry_path_of_the_mapped_netlist(script_run):
    done, _ = script_run
    assert done.returncode == 0, done.stderr
    _, paths = carry_paths(NETLIST.read_text())
    assert sorted([(cell, pin) for _, cell, pin, _ in path] for path in paths) == [
        [("sg13g2_a21oi_1", "A1"), ("sg13g2_nor2_1", "B")],
        [("sg13g2_nor2_1", "A"), ("sg13g2_nor2_1", "A")],
    ]


def test_the_reported_carry_agrees_with_a_hand_calculation(script_run, kit_liberty):
    done, _ = script_run
    assert done.returncode == 0, done.stderr
    hand = hand_carry(kit_liberty, NETLIST.read_text(), *HAND_POINT)
    assert abs(hand["rise"] - hand["fall"]) > 2 * TOLERANCE * max(hand.values())
    assert fa_bit.read_report(REPORT).carry[HAND_POINT] == pytest.approx(max(hand.values()), rel=TOLERANCE)


def test_the_reported_capacitance_is_the_sum_of_the_kit_pins(script_run, kit_liberty):
    done, _ = script_run
    assert done.returncode == 0, done.stderr
    cells = instances(NETLIST.read_text())
    report = fa_bit.read_report(REPORT)
    for port in fa_bit.PINS:
        loads = [(cell, pin) for cell, pins in cells.values() for pin, net in pins.items() if net == port.lower()]
        sums = tuple(sum(float(re.search(rf"\b{edge}_capacitance\s*:\s*([^;]*);", pin_group(kit_liberty, *load))[1])
                         for load in loads) for edge in ("rise", "fall"))
        assert report.capacitance[port] == pytest.approx(sums, rel=1e-5)
