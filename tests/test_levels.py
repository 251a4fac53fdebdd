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
ADDER = "um_fa_gla_1"
CASES = Path(__file__).parent / "cases" / "levels"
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
    assert min(found["E"]) == pytest.approx(margin, abs=1e-12)
    assert found["E"] == pytest.approx((0.88 - threshold, threshold - 0.32), abs=1e-12)


def _settled(cell, changed=None):
    settled = {}
    for values, expected in cell.truth_table():
        state = levels.label(cell, values)
        settled[state] = {name: VDD * bit for name, bit in expected.items()}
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


def _falling_sweep(axis, **thresholds):
    """A sweep of q with each named decoder output falling through VDD/2 at its threshold."""
    return {"q": axis, **{node: [VDD / 2 - 10 * (value - threshold) for value in axis]
                          for node, threshold in thresholds.items()}}


@pytest.mark.parametrize("e_threshold, f_threshold, least", [
    (0.6, 0.2, 100.0),
    (0.8, 0.175, 100.0),
])
def test_least_margin_over_decoders(cell, e_threshold, f_threshold, least):
    table = levels.Ganged("q", (levels.Decoder("E", "e", 1), levels.Decoder("F", "f", 2)))
    rest = _rest((0.9, 0.9, 0.9), (0.3, 0.3, 0.3))
    states = {state: {"q": q, "x": 0.0, "idd": -1e-5} for state, q in rest.items()}
    sweep = _falling_sweep([0.0, 1.2], e=e_threshold, f=f_threshold)
    result = {name: value for name, value, _ in levels.figures(cell, table, states, sweep, VDD, 8.64)}
    sides = [result[name] for name in ("margin_e_q1_mv", "margin_e_q2_mv", "margin_f_q2_mv", "margin_f_q3_mv")]
    assert result["margin_min_mv"] == pytest.approx(least)
    assert min(sides) == pytest.approx(least)
    assert sorted(sides)[1] > least


def _adder_states(rest, idd=None):
    adder = cells.get(ADDER)
    return {state: {"q": rest[state], "s": outputs["S"], "co": outputs["CO"],
                    "idd": -(idd or {}).get(state, 20e-6)}
            for state, outputs in _settled(adder).items()}


def _adder_sweep(d_threshold, e_threshold, f_threshold):
    return _falling_sweep([0.0, 1.2], d=d_threshold, e=e_threshold, f=f_threshold)


def _adder_figures(states, sweep, width=14.88):
    adder = cells.get(ADDER)
    return {name: value for name, value, _ in
            levels.figures(adder, levels.ganged(ADDER), states, sweep, VDD, width)}


ADDER_REST = _rest((0.66, 0.65, 0.64), (0.48, 0.47, 0.46), none=0.80, all_high=0.34)


def test_adder_has_six_margins():
    result = _adder_figures(_adder_states(ADDER_REST), _adder_sweep(0.72, 0.56, 0.41))
    expected = {"d_q0": 80, "d_q1": 60, "e_q1": 80, "e_q2": 80, "f_q2": 50, "f_q3": 70}
    for side, margin in expected.items():
        assert result[f"margin_{side}_mv"] == pytest.approx(margin)
    assert result["margin_min_mv"] == pytest.approx(50)


# the least margin on D's upper side, then on F's lower side
@pytest.mark.parametrize("thresholds, least, side", [
    ((0.78, 0.56, 0.41), 20, "d_q0"),
    ((0.72, 0.56, 0.36), 20, "f_q3"),
])
def test_adder_least_margin_in_both_orders(thresholds, least, side):
    result = _adder_figures(_adder_states(ADDER_REST), _adder_sweep(*thresholds))
    assert result["margin_min_mv"] == pytest.approx(least)
    assert result[f"margin_{side}_mv"] == pytest.approx(least)


# F's threshold 25.1 mV and 24.9 mV above q3, the row's 25 mV between them
@pytest.mark.parametrize("f_threshold, least", [(0.3651, 25.1), (0.3649, 24.9)])
def test_adder_margin_either_side_of_the_row(f_threshold, least):
    result = _adder_figures(_adder_states(ADDER_REST), _adder_sweep(0.72, 0.56, f_threshold))
    assert result["margin_min_mv"] == pytest.approx(least, abs=1e-6)
    assert (result["margin_min_mv"] >= 25) == (least > 25)


# 5.8 uA/um of 14.88 um is 86.304 uA
@pytest.mark.parametrize("current, per_width", [(86.319e-6, 5.801), (86.289e-6, 5.799)])
def test_adder_current_per_width_either_side_of_the_row(current, per_width):
    result = _adder_figures(_adder_states(ADDER_REST, idd={"101": current}), _adder_sweep(0.72, 0.56, 0.41))
    assert result["idd_max_ua"] == pytest.approx(current * 1e6)
    assert result["idd_per_width_max"] == pytest.approx(per_width, abs=2e-4)
    assert (result["idd_per_width_max"] > 5.8) == (per_width > 5.8)


@pytest.mark.parametrize("largest, smaller", [("000", "111"), ("111", "000")])
def test_adder_largest_current_in_both_orders(largest, smaller):
    result = _adder_figures(_adder_states(ADDER_REST, idd={largest: 40e-6, smaller: 39e-6}),
                            _adder_sweep(0.72, 0.56, 0.41))
    assert result["idd_max_ua"] == pytest.approx(40.0)
    assert result[f"idd_{largest}_ua"] == pytest.approx(40.0)


# 10% of 1.2 V is 0.12 V from each rail
@pytest.mark.parametrize("state, output, level, errors", [
    ("001", "S", 1.081, 0),
    ("001", "S", 1.079, 1),
    ("001", "CO", 0.119, 0),
    ("001", "CO", 0.121, 1),
    ("110", "S", 0.119, 0),
    ("110", "S", 0.121, 1),
    ("110", "CO", 1.081, 0),
    ("110", "CO", 1.079, 1),
    ("111", "S", 0.0, 1),
])
def test_adder_output_band(state, output, level, errors):
    adder = cells.get(ADDER)
    settled = _settled(adder)
    settled[state][output] = level
    assert levels.output_errors(settled, adder, VDD) == errors


def test_adder_sweep_without_a_decoder_fails():
    text = " v-sweep v(x1.q) v(x1.e) v(x1.f)\n 0 0 1.2 1.2\n 1 1 0 0\n"
    with pytest.raises(levels.BenchError, match=r"no column v\(x1.d\)"):
        levels.parse_sweep(text, levels.ganged(ADDER))


def test_adder_decoder_that_never_crosses_fails():
    sweep = _adder_sweep(0.72, 0.56, 0.41)
    sweep["f"] = [1.2, 0.7]
    with pytest.raises(levels.BenchError, match="decoder F: f never crosses VDD/2"):
        levels.thresholds(sweep, levels.ganged(ADDER), VDD)


def test_adder_state_line_without_co_fails():
    adder = cells.get(ADDER)
    lines = [f"state {state} q 0.6 s 0 co 0 idd -2e-05" for state in ("000", "001", "010", "011", "100", "101", "110")]
    lines.append("state 111 q 0.3 s 1.2 idd -2e-05")
    with pytest.raises(levels.BenchError, match="no co for state 111"):
        levels.parse_states("\n".join(lines), adder, levels.ganged(ADDER))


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


def _extracted(name):
    path = rules.ROOT / "build" / "extracted" / f"{name}.spice"
    assert path.is_file(), f"no {path}; run make extract"
    return path


@functools.cache
def _bench(folder, name):
    """The bench's figures at tt on the extracted netlist, run as signoff runs it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = folder / name
    folder.mkdir()
    _header(folder)
    done = subprocess.run([sys.executable, "-m", "umpire_adders.benches.levels", name],
                          cwd=rules.ROOT, env=dict(os.environ, **_environment(folder, _extracted(name))),
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in done.stdout.splitlines())
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def bench_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("bench")


def _simulate(folder, name, text, files=None):
    folder.mkdir()
    for file, content in (files or {}).items():
        (folder / file).write_text(content)
    (folder / f"{name}.sp").write_text(text)
    output = levels.run_ngspice(folder, f"{name}.sp")
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.M)}


def _instance(name):
    """The instance line of a cell, each port on a node named after it in lower case."""
    cell = cells.get(name)
    nodes = [port.lower() for port in cell.ports[:-1]] + ["vss"]
    return f"x1 {' '.join(nodes)} {name}"


# q, thresholds, margins and the least margin, outputs, currents and the largest, per width, errors
@pytest.mark.parametrize("name, count", [
    (NAME, 4 + 8 + 3 + 1 + 8 + 8 + 2 + 1),
    (ADDER, 4 + 8 + 3 * 3 + 1 + 2 * 8 + 8 + 2 + 1),
])
def test_bench_prints_every_figure(bench_folder, name, count):
    figures = _bench(bench_folder, name)
    assert len(figures) == count
    assert figures["output_errors"] == 0
    assert figures["q0_v"] > figures["q1_v"] > figures["q2_v"] > figures["q3_v"]
    for decoder in levels.ganged(name).decoders:
        k = decoder.boundary
        assert figures[f"q{k}_v"] >= figures[f"threshold_{decoder.node}_v"] >= figures[f"q{k + 1}_v"]


# Each cell settles from the rail away from its level: the majority cell's q_100 (near 0.89 V)
# from 0 V, and the adder's q_100 (near 0.65 V) from VDD.
@pytest.mark.parametrize("name, start", [(NAME, 0.0), (ADDER, VDD)])
def test_level_against_a_transient_from_the_other_rail(bench_folder, name, start):
    figures = _bench(bench_folder, name)
    found = _simulate(bench_folder / f"settle_{name}", "settle", f"""* q of state 100 settled from {start} V
.include {bench_folder / name / "header.spice"}
.include {_extracted(name)}
{_instance(name)}
vdd vdd 0 {VDD}
vss vss 0 0
va a 0 {VDD}
vb b 0 0
v{cells.get(name).inputs[2].lower()} {cells.get(name).inputs[2].lower()} 0 0
.ic v(x1.q)={start}
.tran 0.1n 100n
.meas tran q_first find v(x1.q) at=0
.meas tran q_half find v(x1.q) at=50n
.meas tran q_end find v(x1.q) at=100n
.end
""")
    assert found["q_first"] == pytest.approx(start, abs=1e-6)
    assert found["q_end"] == pytest.approx(found["q_half"], abs=1e-5)
    assert found["q_end"] == pytest.approx(figures["q_100_v"], abs=0.2e-3)


# The majority cell's one decoder, and the adder's INV_f, whose margin is the least at tt.
@pytest.mark.parametrize("name, decoder", [(NAME, "e"), (ADDER, "f")])
def test_threshold_against_a_slow_falling_ramp(bench_folder, name, decoder):
    figures = _bench(bench_folder, name)
    folder = bench_folder / f"ramp_{name}"
    text = _extracted(name).read_text().replace(f".ends {name}", f"Vramp q VSS pwl(0 {VDD} 60u 0)\n.ends {name}")
    assert "Vramp" in text
    inputs = " ".join(["0"] * len(cells.get(name).inputs))
    outputs = " ".join(output.lower() for output in cells.get(name).outputs)

    # falling, against the bench's rising sweep
    found = _simulate(folder, "ramp", f"""* INV_{decoder} threshold from a falling ramp of Q
.include {bench_folder / name / "header.spice"}
.include ramped.spice
x1 {inputs} {outputs} vdd 0 {name}
vdd vdd 0 {VDD}
.tran 10n 60u 0 10n
.meas tran threshold find v(x1.q) when v(x1.{decoder})={VDD / 2} rise=1
.end
""", {"ramped.spice": text})
    assert found["threshold"] == pytest.approx(figures[f"threshold_{decoder}_v"], abs=0.3e-3)


def test_current_with_no_input_high_is_the_holding_nmos(bench_folder):
    figures = _bench(bench_folder, NAME)

    # diode-connected INV_x NMOS
    devices = [line.split() for line in _extracted(NAME).read_text().splitlines() if "sg13_lv_nmos" in line]
    holding = [device for device in devices if device[2] == "q" and sorted(device[1:4:2]) == ["VSS", "q"]]
    assert len(holding) == 1
    device = holding[0]
    nodes = {"q": "q", "VSS": "0"}
    found = _simulate(bench_folder / "lone", "lone", f"""* the INV_x NMOS alone at q_000
.include {bench_folder / NAME / "header.spice"}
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


def test_adder_current_against_the_ground_return_of_a_settled_transient(bench_folder):
    """State 100 draws the adder's largest current at tt; here it is read where it returns to VSS."""
    # With the default trapezoidal method the supply currents of this cell ring by about 2.5% at
    # rest while Q, D and E stay within 10 uV, so the transient integrates by Gear's method.
    figures = _bench(bench_folder, ADDER)
    assert figures["idd_100_ua"] == figures["idd_max_ua"]
    found = _simulate(bench_folder / "ground", "ground", f"""* supply current of state 100 at VSS after settling
.include {bench_folder / ADDER / "header.spice"}
.include {_extracted(ADDER)}
{_instance(ADDER)}
vdd vdd 0 {VDD}
vss vss 0 0
va a 0 pwl(0 0 1n {VDD})
vb b 0 0
vci ci 0 0
.option method=gear
.tran 0.1n 100n
.meas tran returned find i(vss) at=100n
.meas tran returned_half find i(vss) at=50n
.end
""")
    assert found["returned"] == pytest.approx(found["returned_half"], rel=1e-4)
    assert found["returned"] * 1e6 == pytest.approx(figures["idd_100_ua"], rel=0.01)
