import functools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from umpire_adders import cells, rules
from umpire_adders.benches import levels

NAME = "um_maj3_gla_1"
CASES = Path(__file__).parent / "cases" / "levels"
EXTRACTED = rules.ROOT / "build" / "extracted" / f"{NAME}.spice"
VDD = 1.2
ONE_HIGH = ("001", "010", "100")
TWO_HIGH = ("011", "101", "110")


@pytest.fixture
def cell():
    return cells.get(NAME)


@pytest.fixture
def table():
    return levels.ganged(NAME)


def _rest(one_high, two_high, none=1.1, all_high=0.05):
    rest = {"000": none, "111": all_high}
    rest.update(zip(ONE_HIGH, one_high))
    rest.update(zip(TWO_HIGH, two_high))
    return rest


def test_reads_every_state(cell, table):
    states = levels.parse_states((CASES / "run_output.txt").read_text(), cell, table)
    assert list(states) == ["000", "001", "010", "011", "100", "101", "110", "111"]
    assert states["000"] == {"q": 1.13154, "x": 5.37076e-08, "idd": -1.42155e-05}
    assert states["110"]["x"] == 1.2


def test_missing_state_fails(cell, table):
    with pytest.raises(levels.BenchError, match="no line for state 101"):
        levels.parse_states((CASES / "missing_output.txt").read_text(), cell, table)


def test_garbled_number_fails(cell, table):
    with pytest.raises(levels.BenchError, match="idd of state 110 is -nan"):
        levels.parse_states((CASES / "garbled_output.txt").read_text(), cell, table)


@pytest.mark.parametrize("line, message", [
    ("state 000 q 1.1 x 0 idd", "cannot read the line"),
    ("state 000 q 1.1 x 0", "no idd for state 000"),
    ("state 000 q 1.1 x 0 idd -1.4E-O5", "cannot read idd of state 000"),
])
def test_bad_state_line_fails(cell, table, line, message):
    with pytest.raises(levels.BenchError, match=message):
        levels.parse_states(line, cell, table)


def test_ngspice_error_fails():
    with pytest.raises(levels.BenchError, match="no such vector x1.d"):
        levels.check_errors((CASES / "error_output.txt").read_text())
    levels.check_errors((CASES / "run_output.txt").read_text())


def test_threshold_between_sweep_points(table):
    sweep = levels.parse_sweep((CASES / "sweep.txt").read_text(), table)
    found = levels.thresholds(sweep, table, VDD)
    # e passes 0.6 V between 0.599197 V at q = 0.575000070 and 0.625449 V one millivolt lower
    expected = 0.575000070 - 0.001 * (0.6 - 0.599196775) / (0.625448943 - 0.599196775)
    assert found["E"] == pytest.approx(expected, abs=1e-9)


def test_sweep_that_never_crosses_fails(table):
    sweep = levels.parse_sweep((CASES / "flat_sweep.txt").read_text(), table)
    with pytest.raises(levels.BenchError, match="decoder E: e never crosses VDD/2"):
        levels.thresholds(sweep, table, VDD)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v-sweep v(x1.q)\n 0 0\n 1 1\n", r"no column v\(x1.e\)"),
    (" v-sweep v(x1.q) v(x1.e)\n 0 0 1.2\n", "fewer than two points"),
    (" v-sweep v(x1.q) v(x1.e)\n 0 0 1.2\n 1 1\n", "cannot read the sweep line"),
    (" v-sweep v(x1.q) v(x1.e)\n 0 0 1.2\n 1 1 nan\n", r"v\(e\) in the sweep is nan"),
])
def test_bad_sweep_fails(table, text, message):
    with pytest.raises(levels.BenchError, match=message):
        levels.parse_sweep(text, table)


def test_crossings_falling_rising_and_on_a_point():
    assert levels.crossings([0, 1, 2], [1.0, 0.5, 0.0], 0.25) == [1.5]
    assert levels.crossings([0, 1, 2], [0.0, 0.5, 1.0], 0.75) == [1.5]
    assert levels.crossings([0, 1, 2], [1.0, 0.5, 0.0], 0.5) == [1.0]
    assert levels.crossings([0, 1, 2], [1.0, 0.0, 1.0], 0.5) == [0.5, 1.5]
    assert levels.crossings([0, 1, 2], [1.0, 0.9, 0.8], 0.5) == []


def test_two_crossings_fail(table):
    sweep = {"q": [0, 1, 2], "e": [1.2, 0.0, 1.2]}
    with pytest.raises(levels.BenchError, match="crosses 2 times"):
        levels.thresholds(sweep, table, VDD)


@pytest.mark.parametrize("one_high, two_high", [
    ((0.88, 0.89, 0.90), (0.30, 0.31, 0.32)),
    ((0.90, 0.89, 0.88), (0.32, 0.31, 0.30)),
])
def test_levels_take_the_states_nearest_the_middle(one_high, two_high):
    found = levels.levels(_rest(one_high, two_high))
    assert found == {0: 1.1, 1: 0.88, 2: 0.32, 3: 0.05}


@pytest.mark.parametrize("one_high, two_high, threshold, margin", [
    ((0.88, 0.89, 0.90), (0.30, 0.31, 0.32), 0.62, 0.26),
    ((0.90, 0.89, 0.88), (0.32, 0.31, 0.30), 0.62, 0.26),
    ((0.88, 0.89, 0.90), (0.30, 0.31, 0.32), 0.56, 0.24),
    ((0.90, 0.89, 0.88), (0.32, 0.31, 0.30), 0.56, 0.24),
    ((0.88, 0.89, 0.90), (0.30, 0.31, 0.32), 0.95, -0.07),
    ((0.88, 0.89, 0.90), (0.30, 0.31, 0.32), 0.25, -0.07),
])
def test_margin_is_the_nearer_side(table, one_high, two_high, threshold, margin):
    found = levels.margins(_rest(one_high, two_high), {"E": threshold}, table)
    assert found["E"] == pytest.approx(margin, abs=1e-12)


def _settled(cell, changed=None):
    settled = {}
    for values, expected in cell.truth_table():
        state = levels.label(cell, values)
        settled[state] = {"X": VDD * expected["X"]}
    settled.update(changed or {})
    return settled


@pytest.mark.parametrize("state, level, errors", [
    ("000", 0.119, 0),
    ("000", 0.121, 1),
    ("111", 1.081, 0),
    ("111", 1.079, 1),
    ("011", 0.0, 1),
    ("100", VDD, 1),
])
def test_output_band(cell, state, level, errors):
    settled = _settled(cell, {state: {"X": level}})
    assert levels.output_errors(settled, cell, VDD) == errors


def _falling_sweep(axis, e_threshold, f_threshold):
    """A sweep of q with e and f falling through VDD/2 at their thresholds."""
    return {
        "q": axis,
        "e": [VDD / 2 - 10 * (value - e_threshold) for value in axis],
        "f": [VDD / 2 - 10 * (value - f_threshold) for value in axis],
    }


@pytest.mark.parametrize("e_threshold, f_threshold, least", [
    (0.6, 0.2, 100.0),
    (0.8, 0.175, 100.0),
])
def test_least_margin_over_decoders(cell, e_threshold, f_threshold, least):
    table = levels.Ganged("q", (levels.Decoder("E", "e", 1), levels.Decoder("F", "f", 2)))
    rest = _rest((0.9, 0.9, 0.9), (0.3, 0.3, 0.3))
    states = {state: {"q": q, "x": 0.0, "idd": -1e-5} for state, q in rest.items()}
    sweep = _falling_sweep([0.0, 1.2], e_threshold, f_threshold)
    result = {name: value for name, value, _ in levels.figures(cell, table, states, sweep, VDD, 8.64)}
    assert result["margin_min_mv"] == pytest.approx(least)
    assert min(result["margin_e_mv"], result["margin_f_mv"]) == pytest.approx(least)
    assert max(result["margin_e_mv"], result["margin_f_mv"]) > least


@pytest.mark.parametrize("largest", ["001", "110"])
def test_largest_current_and_per_width(cell, table, largest):
    rest = _rest((0.9, 0.9, 0.9), (0.3, 0.3, 0.3))
    states = {}
    for values, expected in cell.truth_table():
        state = levels.label(cell, values)
        idd = 34e-6 if state == largest else 20e-6 + 1e-6 * int(state, 2)
        states[state] = {"q": rest[state], "x": VDD * expected["X"], "idd": -idd}
    sweep = {"q": [0.0, 1.2], "e": [1.2, 0.0]}
    result = {name: value for name, value, _ in levels.figures(cell, table, states, sweep, VDD, 8.5)}
    assert result["idd_max_ua"] == pytest.approx(34.0)
    assert result[f"idd_{largest}_ua"] == pytest.approx(34.0)
    assert result["idd_per_width_max"] == pytest.approx(4.0)
    assert result["output_errors"] == 0
    assert result["threshold_e_v"] == pytest.approx(0.6)


def test_width_from_the_lef(tmp_path):
    assert levels.cell_width(rules.ROOT / "views" / "lef" / f"{NAME}.lef", NAME) == 8.64
    (tmp_path / "bare.lef").write_text(f"MACRO {NAME}\n  CLASS CORE ;\nEND {NAME}\n")
    with pytest.raises(levels.BenchError, match="no SIZE"):
        levels.cell_width(tmp_path / "bare.lef", NAME)


def test_forcing_source_goes_inside_the_cell():
    text = (".subckt other A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
            f".subckt {NAME} A B C X VDD VSS\nX0 VDD B q VDD sg13_lv_pmos w=0.26u l=0.3u\n.ends {NAME}\n")
    lines = levels.forced_netlist(text, NAME, "q").splitlines()
    assert lines[-3:] == ["Rlevels_force q levels_force 1e15", "Vlevels_force levels_force VSS 0", f".ends {NAME}"]
    assert lines[2] == ".ends"
    with pytest.raises(levels.BenchError, match="has no net z"):
        levels.forced_netlist(text, NAME, "z")
    with pytest.raises(levels.BenchError, match="no subckt um_fa_gla_1"):
        levels.forced_netlist(text, "um_fa_gla_1", "q")


def test_ports_wired_by_name(cell, table):
    text = levels.deck(cell, table, ["VSS", "VDD", "X", "C", "B", "A"], "h.spice", "c.spice", VDD)
    assert f"x1 0 vdd x c b a {NAME}" in text.splitlines()
    with pytest.raises(levels.BenchError, match="not the cell's"):
        levels.deck(cell, table, ["A", "B", "X", "VDD", "VSS"], "h.spice", "c.spice", VDD)


def _environment(folder, netlist):
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""}


def test_command_names_the_cell_on_failure(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(".subckt other A Y VDD VSS\n.ends\n")
    for key, value in _environment(tmp_path, tmp_path / "cells.spice").items():
        monkeypatch.setenv(key, value)
    assert levels.main([NAME]) == 1
    assert capsys.readouterr().err == f"levels: {NAME} at tt: the netlist has no subckt {NAME}\n"

    monkeypatch.delenv("SIGNOFF_VDD")
    assert levels.main([NAME]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def _header(folder):
    models = rules.kit_root() / "libs.tech" / "ngspice" / "models"
    (folder / "header.spice").write_text(
        f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd={VDD}\n")


@functools.cache
def _bench(folder):
    """The bench's figures at tt on the extracted netlist, run as signoff runs it."""
    assert EXTRACTED.is_file(), f"no {EXTRACTED}; run make extract"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    _header(folder)
    done = subprocess.run([sys.executable, "-m", "umpire_adders.benches.levels", NAME],
                          cwd=rules.ROOT, env=dict(os.environ, **_environment(folder, EXTRACTED)),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in done.stdout.splitlines())
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def bench_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("bench")


def _simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    output = levels.run_ngspice(folder, f"{name}.sp")
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.M)}


def test_bench_prints_every_figure(bench_folder):
    figures = _bench(bench_folder)
    assert len(figures) == 4 + 8 + 2 + 1 + 8 + 8 + 2 + 1
    assert figures["output_errors"] == 0
    assert figures["q0_v"] > figures["q1_v"] > figures["threshold_e_v"] > figures["q2_v"] > figures["q3_v"]


def test_level_against_a_transient_from_the_other_rail(bench_folder):
    figures = _bench(bench_folder)
    folder = bench_folder / "settle"
    folder.mkdir()

    # q_100 rests near 0.89 V
    found = _simulate(folder, "settle", f"""* q of state 100 settled from 0 V
.include {bench_folder / "header.spice"}
.include {EXTRACTED}
x1 a b c x vdd 0 {NAME}
vdd vdd 0 {VDD}
va a 0 {VDD}
vb b 0 0
vc c 0 0
.ic v(x1.q)=0
.tran 0.1n 100n
.meas tran q_least min v(x1.q)
.meas tran q_half find v(x1.q) at=50n
.meas tran q_end find v(x1.q) at=100n
.end
""")
    assert found["q_least"] == pytest.approx(0.0, abs=1e-6)
    assert found["q_end"] == pytest.approx(found["q_half"], abs=1e-5)
    assert found["q_end"] == pytest.approx(figures["q_100_v"], abs=0.2e-3)


def test_threshold_against_a_slow_falling_ramp(bench_folder):
    figures = _bench(bench_folder)
    folder = bench_folder / "ramp"
    folder.mkdir()
    text = EXTRACTED.read_text().replace(f".ends {NAME}", f"Vramp q VSS pwl(0 {VDD} 60u 0)\n.ends {NAME}")
    assert "Vramp" in text
    (folder / "ramped.spice").write_text(text)

    # falling, against the bench's rising sweep
    found = _simulate(folder, "ramp", f"""* INV_e threshold from a falling ramp of Q
.include {bench_folder / "header.spice"}
.include ramped.spice
x1 0 0 0 x vdd 0 {NAME}
vdd vdd 0 {VDD}
.tran 10n 60u 0 10n
.meas tran threshold find v(x1.q) when v(x1.e)={VDD / 2} rise=1
.end
""")
    assert found["threshold"] == pytest.approx(figures["threshold_e_v"], abs=0.3e-3)


def test_current_with_no_input_high_is_the_holding_nmos(bench_folder):
    figures = _bench(bench_folder)

    # diode-connected INV_x NMOS
    devices = [line.split() for line in EXTRACTED.read_text().splitlines() if "sg13_lv_nmos" in line]
    holding = [device for device in devices if device[2] == "q" and sorted(device[1:4:2]) == ["VSS", "q"]]
    assert len(holding) == 1
    device = holding[0]
    nodes = {"q": "q", "VSS": "0"}
    folder = bench_folder / "lone"
    folder.mkdir()
    found = _simulate(folder, "lone", f"""* the INV_x NMOS alone at q_000
.include {bench_folder / "header.spice"}
vq q 0 {figures["q_000_v"]}
x{device[0]} {" ".join(nodes[node] for node in device[1:5])} {" ".join(device[5:])}
.control
op
let lone = -i(vq)
print lone
.endc
.end
""")
    assert found["lone"] * 1e6 <= figures["idd_000_ua"] <= found["lone"] * 1e6 * 1.01
