import shutil
from pathlib import Path

import pytest

from umpire_adders import characterise, cells, cli, spice
from umpire_adders.characterise import Arc, CharacteriseError, Estimate, Point
from umpire_adders.measure import MeasureError
from umpire_adders.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "um_maj3_gla_1.spice"
MAJ3 = cells.get("um_maj3_gla_1")
XOR = cells.Cell("um_xor2_case", ("A", "B"), {"X": "A ^ B"}, "um_xor2_case", "")


def test_majority_has_two_arcs_for_each_input_and_both_positive():
    found = characterise.arcs(MAJ3)
    moving = [arc for arc in found if arc.moves]
    assert len(found) == 12 and len(moving) == 6
    assert {arc.when for arc in moving if arc.pin == "A"} == {"!B&C", "B&!C"}
    assert all(arc.moves == (("X", True),) for arc in moving)


def test_exclusive_or_changes_sense_with_its_side_input():
    senses = {arc.when: arc.moves for arc in characterise.arcs(XOR) if arc.pin == "A"}
    assert senses == {"!B": (("X", True),), "B": (("X", False),)}


def test_corners_come_from_the_specification():
    known = characterise.corners()
    assert (known["tt"].vdd, known["tt"].temp, known["tt"].process) == (1.2, 25, "tt")
    assert (known["ss"].vdd, known["ss"].temp, known["ss"].process) == (1.08, 125, "ss")
    assert known["ss"].label == "ss_1p08V_125C"


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(CharacteriseError, match="cannot read the corners"):
        characterise.corners(path)


def test_decks_of_the_two_corners_differ_only_in_models_temperature_and_supply():
    point = Point(0.0966, 0.0234, 2.0, 0.002, "point.txt")
    arc = next(arc for arc in characterise.arcs(MAJ3) if arc.moves)
    ports = MAJ3.ports
    decks = [characterise.transient_deck(MAJ3, characterise.corner(name), NETLIST, ports, arc, [point]).splitlines()
             for name in ("tt", "ss")]
    assert len(decks[0]) == len(decks[1])
    differ = [(a, b) for a, b in zip(*decks) if a != b]
    kinds = sorted(a.split()[0] for a, _ in differ)
    assert kinds == ["*", ".lib", ".param", ".temp"]
    assert [line for line in decks[0] if line.startswith(".include")] == [f".include {NETLIST}"]
    (tt_models, ss_models), = [(a, b) for a, b in differ if a.startswith(".lib")]
    assert tt_models.endswith("cornerMOSlv.lib mos_tt") and ss_models.endswith("cornerMOSlv.lib mos_ss")
    assert ".param vdd=1.08" in decks[1] and ".temp 125" in decks[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_estimate_keeps_the_slowest_and_the_fastest_edge_in_either_order(order):
    edges = [(0.30, 0.02), (0.25, 0.08)]
    estimate = Estimate()
    for index in order:
        estimate.add(0.001, *edges[index])
    for index in order:
        estimate.add(0.3, 1.0 + edges[index][0], edges[index][1] * 10)
    assert estimate.slowest[0.001] == pytest.approx(0.33)
    assert estimate.fastest[0.001] == pytest.approx(0.02)
    assert estimate.step(0.001, characterise.FIXED) == pytest.approx(0.0025)
    ramp = 0.0186 / 0.6
    assert estimate.window(0.0186, 0.3) == pytest.approx(round(ramp + 3 * 2.05, 3))


def _estimate():
    estimate = Estimate()
    estimate.add(0.001, 0.8, 0.032)
    estimate.add(0.3, 1.5, 0.9)
    return estimate


def test_fixed_step_is_an_eighth_of_the_fastest_slew_and_the_reference_a_tenth_of_it():
    estimate = _estimate()
    assert estimate.step(0.001, characterise.FIXED) == pytest.approx(0.004)
    assert estimate.step(0.3, characterise.FIXED) == pytest.approx(0.1125)
    assert estimate.step(0.001, characterise.REFERENCE) == pytest.approx(0.0004)
    assert estimate.step(0.3, characterise.REFERENCE) == pytest.approx(0.01125)
    small = Estimate()
    small.add(0.001, 0.01, 0.004)
    small.add(0.3, 0.1, 0.004)
    assert small.step(0.001, characterise.FIXED) == characterise.FINE_STEP
    assert small.step(0.001, characterise.REFERENCE) == pytest.approx(characterise.FINE_STEP / 10)


def test_adaptive_step_is_no_less_than_a_quarter_of_the_delay_and_slew_nor_than_the_fixed_one():
    estimate = _estimate()
    assert estimate.step(0.001, characterise.ADAPTIVE) == pytest.approx(0.208)
    assert estimate.step(0.3, characterise.ADAPTIVE) == pytest.approx(0.6)
    fast = Estimate()
    fast.add(0.001, 0.002, 0.001)
    fast.add(0.3, 0.002, 0.001)
    assert fast.step(0.001, characterise.ADAPTIVE) == fast.step(0.001, characterise.FIXED) == characterise.FINE_STEP


def test_probe_steps_of_each_setting_at_the_largest_and_the_least_load():
    steps = {name: (item.probe_step(True), item.probe_step(False)) for name, item in characterise.SETTINGS.items()}
    assert steps == {"adaptive": (0.1, 0.1), "fixed": (0.01, 0.001), "reference": (0.001, 0.0001)}


def test_only_the_adaptive_deck_sets_the_truncation_error_options():
    point = Point(0.0966, 0.0234, 2.0, 0.002, "point.txt")
    arc = next(arc for arc in characterise.arcs(MAJ3) if arc.moves)
    decks = {settings.name: characterise.transient_deck(MAJ3, characterise.corner("tt"), NETLIST, MAJ3.ports, arc,
                                                          [point], settings.options).splitlines()
             for settings in (characterise.ADAPTIVE, characterise.FIXED, characterise.REFERENCE)}
    assert [line for line in decks["adaptive"] if line.startswith(".option")] == [".option chgtol=1e-17 trtol=0.5"]
    assert decks["fixed"] == decks["reference"] == [line for line in decks["adaptive"] if not line.startswith(".option")]


def test_static_currents_are_those_of_the_input_low_and_high_with_the_side_held():
    arc = Arc("B", (("A", 1), ("C", 0)), (("X", True),))
    # states run A, B, C from 000 to 111
    currents = [float(index) for index in range(8)]
    assert characterise.static_currents(MAJ3, arc, currents) == (4.0, 6.0)


def test_estimate_without_both_probes_fails():
    estimate = Estimate()
    estimate.add(0.3, 1.0, 1.0)
    with pytest.raises(CharacteriseError, match="both ends"):
        estimate.window(0.0186, 0.1)


def _job(folder, arc, point):
    corner = characterise.corner("tt")
    return characterise.Job(MAJ3, corner, folder, "", arc, (point,))


def _write_point(path, rows):
    """A wrdata file: each vector's column follows its own copy of the time."""
    lines = [" ".join(f"{time:.6e} {value:.6e}" for value in values) for time, values in rows]
    path.write_text("\n".join(lines) + "\n")


def test_output_that_never_moves_names_the_cell_arc_and_grid_point(tmp_path):
    arc = Arc("A", (("B", 0), ("C", 1)), (("X", True),))
    point = Point(0.0186, 0.001, 1.0, 0.01, "point_0_0.txt")
    ramp = point.ramp * 1e-9
    times = [0.0, 0.1e-9, 0.1e-9 + ramp, 1.1e-9 + ramp, 1.1e-9 + 2 * ramp, point.stop * 1e-9]
    source = [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]
    _write_point(tmp_path / point.name, [(t, [a, 0.0, -1e-5, 0.0]) for t, a in zip(times, source)])
    with pytest.raises(MeasureError, match=r"um_maj3_gla_1 at tt, arc A with B=0, C=1, slew 0.0186 ns, "
                                           r"load 0.001 pF: X does not rise"):
        characterise.measure_point(_job(tmp_path, arc, point), point, tmp_path)


def test_run_that_stops_early_fails(tmp_path):
    arc = Arc("A", (("B", 0), ("C", 1)), (("X", True),))
    point = Point(0.0186, 0.001, 1.0, 0.01, "point_0_0.txt")
    _write_point(tmp_path / point.name, [(0.0, [0.0, 0.0, 0.0, 0.0]), (1e-9, [0.0, 0.0, 0.0, 0.0])])
    with pytest.raises(MeasureError, match="the run stops at"):
        characterise.measure_point(_job(tmp_path, arc, point), point, tmp_path)


def _aborted_job(tmp_path, time):
    arc = next(arc for arc in characterise.arcs(MAJ3) if arc.moves)
    points = [Point(0.0186, 0.001, 1.985, 0.0048, "point_0_0.txt"), Point(0.174, 0.001, 2.244, 0.0048, "point_2_0.txt")]
    deck = characterise.transient_deck(MAJ3, characterise.corner("ss"), NETLIST, MAJ3.ports, arc, points)
    (tmp_path / "ngspice.log").write_text(
        f"Reference value :  7.47600e-10doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 6e-24:"
        ' trouble with node "vci#branch"\n\ntran simulation(s) aborted\n')
    job = characterise.Job(MAJ3, characterise.corner("ss"), tmp_path, deck, arc, tuple(points))
    return job, SpiceError(f"{tmp_path / 'ngspice.log'}: timestep too small")


@pytest.mark.parametrize("time", ["5.168e-09", "2.634e-09"])
def test_transient_aborted_at_a_breakpoint_runs_again_with_a_shorter_step(tmp_path, time):
    # 5.168 ns is the stop of the point of 0.174 ns slew, and 2.634 ns the end of its first hold
    job, error = _aborted_job(tmp_path, time)
    again = characterise.retry_aborted(job, error)
    first, second = again.points
    assert first == job.points[0] and second.step == pytest.approx(0.004752) and second.stop == job.points[1].stop
    assert second.windows() == job.points[1].windows()
    assert "tran 0.004752n 5.168n 0 0.004752n" in again.deck.splitlines()
    assert again.deck.replace("0.004752n", "0.0048n") == job.deck


def test_shorter_step_goes_only_to_the_transient_that_aborted_where_two_share_a_tran_line(tmp_path):
    arc = next(arc for arc in characterise.arcs(MAJ3) if arc.moves)
    points = [Point(0.0186, 0.001, 2.5, 0.0048, "point_0_0.txt"), Point(0.0186, 0.001, 2.5, 0.0048, "point_0_1.txt"),
              Point(0.174, 0.001, 2.244, 0.0048, "point_2_0.txt")]
    deck = characterise.transient_deck(MAJ3, characterise.corner("ss"), NETLIST, MAJ3.ports, arc, points)
    (tmp_path / "ngspice.log").write_text("Timestep too small; time = 5.168e-09, timestep = 6e-24\n")
    job = characterise.Job(MAJ3, characterise.corner("ss"), tmp_path, deck, arc, tuple(points))
    again = characterise.retry_aborted(job, SpiceError("aborted"))
    steps = [line.split()[-1] for line in again.deck.splitlines() if line.startswith("tran ")]
    assert steps == ["0.0048n", "0.0048n", "0.004752n"]


@pytest.mark.parametrize("time", ["5.16e-09", "2.5e-09", "4.132e-08"])
def test_transient_aborted_away_from_every_breakpoint_fails(tmp_path, time):
    job, error = _aborted_job(tmp_path, time)
    with pytest.raises(SpiceError) as raised:
        characterise.retry_aborted(job, error)
    assert raised.value is error


def test_run_without_an_abort_or_without_transients_fails_as_it_did(tmp_path):
    job, error = _aborted_job(tmp_path, "5.168e-09")
    (tmp_path / "ngspice.log").write_text("Error: incomplete or empty netlist\n")
    with pytest.raises(SpiceError):
        characterise.retry_aborted(job, error)
    (tmp_path / "ngspice.log").write_text("Timestep too small; time = 5.168e-09, timestep = 6e-24\n")
    leakage = characterise.Job(MAJ3, characterise.corner("ss"), tmp_path, "", states=({"A": 0},))
    with pytest.raises(SpiceError):
        characterise.retry_aborted(leakage, error)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.netlist_ports(tmp_path / "absent.spice", "um_maj3_gla_1")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="has no subckt um_maj3_gla_1"):
        characterise.netlist_ports(path, "um_maj3_gla_1")


def _build_with_netlist(tmp_path):
    assert NETLIST.is_file(), "the extracted netlist is needed; run make extract"
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copy(NETLIST, build / "extracted")
    return build


def _characterise(tmp_path, build, capsys, *extra):
    out = tmp_path / "lib"
    status = cli.main(["characterise", "--build", str(build), "--out", str(out), *extra])
    return status, capsys.readouterr(), out


def _views():
    return {path: path.read_bytes() for path in (ROOT / "views").rglob("*") if path.is_file()}


def test_unknown_corner_fails_and_writes_nothing(tmp_path, capsys):
    views = _views()
    status, printed, out = _characterise(tmp_path, tmp_path / "build", capsys, "--corner", "nocorner")
    assert status == 1
    assert printed.err == "umpire-adders: unknown corner nocorner; the specification names tt, ss\n"
    assert not out.exists() and _views() == views


def test_missing_extracted_netlist_fails_and_writes_nothing(tmp_path, capsys):
    views = _views()
    status, printed, out = _characterise(tmp_path, tmp_path / "build", capsys, "--corner", "tt")
    assert status == 1
    assert "no extracted netlist" in printed.err and printed.err.count("\n") == 1
    assert not out.exists() and _views() == views


def test_failing_ngspice_run_fails_and_writes_nothing(tmp_path, capsys, monkeypatch):
    build = _build_with_netlist(tmp_path)
    monkeypatch.setattr(spice, "model_lines", lambda process, vdd, temp: [".lib nomodels.lib mos_tt"])
    views = _views()
    status, printed, out = _characterise(tmp_path, build, capsys, "um_maj3_gla_1", "--corner", "tt", "--jobs", "2")
    assert status == 1
    assert printed.err.startswith("umpire-adders: ") and "ngspice.log" in printed.err
    assert printed.err.count("\n") == 1
    assert not out.exists() and _views() == views


def test_output_that_does_not_settle_in_its_window_fails_and_writes_nothing(tmp_path, capsys, monkeypatch):
    build = _build_with_netlist(tmp_path)
    monkeypatch.setattr(characterise, "PROBE_WINDOW", 0.05)
    views = _views()
    status, printed, out = _characterise(tmp_path, build, capsys, "um_maj3_gla_1", "--corner", "tt", "--jobs", "2")
    assert status == 1
    assert "um_maj3_gla_1 at tt, arc " in printed.err and "slew 0.0186 ns, load 0.3 pF" in printed.err
    assert "does not" in printed.err
    assert not out.exists() and _views() == views


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* empty\n.end\n", tmp_path)


def _fake_characterise(seconds, calls):
    def run(cells, corner_names, build, workers, settings, char, only):
        calls.append((cells[0].name, tuple(corner_names), workers, settings.name, Path(char).name, only))
        taken = seconds[settings.name].pop(0)
        return [{"transients": 51, "seconds": taken + 0.5, "transient_seconds": taken}]
    return run


@pytest.mark.parametrize("fixed, adaptive", [([20.0, 22.0, 21.0], [9.0, 9.5, 10.0]),
                                             ([22.0, 21.0, 20.0], [10.0, 9.5, 9.0])])
def test_cost_takes_the_least_of_turns_of_both_steps_on_one_core_and_prints_their_ratio(monkeypatch, capsys, fixed,
                                                                                       adaptive):
    calls = []
    monkeypatch.setattr(characterise, "characterise",
                        _fake_characterise({"fixed": fixed, "adaptive": adaptive}, calls))
    assert cli.main(["cost", "--corner", "tt"]) == 0
    assert calls == [("um_fa_gla_1", ("tt",), 1, "fixed", "fixed", "CI_A0_B1"),
                     ("um_fa_gla_1", ("tt",), 1, "adaptive", "adaptive", "CI_A0_B1")] * 3
    printed = capsys.readouterr().out
    assert "fixed step: 51 transients in 20.00 core-seconds, 0.392 s each" in printed
    assert "adaptive step: 51 transients in 9.00 core-seconds, 0.176 s each" in printed
    assert "ratio of the adaptive step to the fixed step: 0.450" in printed


def test_cost_arc_is_an_arc_of_the_cost_cell():
    assert characterise.COST_ARC in [arc.label for arc in characterise.arcs(cells.get(characterise.COST_CELL))]


def test_cost_fails_when_a_run_fails(monkeypatch, capsys):
    def fail(*args, **kwargs):
        raise SpiceError("ngspice failed; see build/char/cost/fixed/ngspice.log")
    monkeypatch.setattr(characterise, "characterise", fail)
    assert cli.main(["cost", "--corner", "tt"]) == 1
    assert "ngspice failed" in capsys.readouterr().err
