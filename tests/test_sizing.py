import os
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from umpire_adders import cases, cells, cli, rules, screen, sizing
from umpire_adders.benches import levels
from umpire_adders.screen import Inverter

CASES = Path(__file__).parent / "cases" / "sizing"
LIMITS = rules.ROOT / "signoff" / "umpire.limits.toml"
DESIGN = sizing.Design(Inverter(150, 2000, 170, 420), Inverter(1200, 1400, 1200, 700), Inverter(200, 130, 2000, 300),
                       Inverter(600, 180, 600, 130), Inverter(2400, 1000, 200, 130))
GOOD = {"margin_min_mv": 40.0, "output_errors": 0, "idd_max_ua": 40.0, "idd_per_width_max": 3.0,
        **{window: 40.0 for window in sizing.WINDOWS}}


@pytest.fixture(scope="module")
def limits():
    return sizing.bounds()


def measured(limits, index=1, carry=500.0, changes=None, sample_changes=None):
    """A trial that meets every bound, with the figures in changes set at the points they name."""
    trial = sizing.Trial(index, DESIGN, width=12.0, drc="pass")
    trial.nominal = {p: dict(GOOD) for p in limits.nominal}
    for point, figures in (changes or {}).items():
        trial.nominal[point].update(figures)
    trial.samples = {p: [dict(GOOD) for _ in sizing.SAMPLE_SEEDS] for p in limits.samples}
    for point, figures in (sample_changes or {}).items():
        trial.samples[point][7].update(figures)
    trial.carry = sizing.Carry((carry, carry - 20, carry - 5, carry - 25))
    trial.reasons = sizing.judge(trial, limits)
    return trial


def point(limits, process, temp, vdd=None):
    return next(p for p in limits.nominal if p.process == process and p.temp == temp and (vdd is None or p.vdd == vdd))


# the specification's points and bounds

def test_bounds_follow_the_binding_rows(limits):
    labels = {p.label for p in limits.nominal}
    assert labels == {"tt 1.20 V 25 C", "tt 1.20 V -40 C", "tt 1.20 V 125 C", "ss 1.08 V 125 C", "ss 1.08 V -40 C",
                      "tt 1.14 V 25 C", "tt 1.26 V 25 C"}
    assert {p.label for p in limits.samples} == {"tt 1.20 V 25 C", "tt 1.20 V -40 C", "tt 1.20 V 125 C",
                                                 "ss 1.08 V -40 C", "ss 1.08 V 125 C"}
    assert {p.label for p in limits.corners} == {"tt 1.20 V 25 C", "ss 1.08 V 125 C"}
    assert (limits.margin_mv, limits.errors, limits.current_ua, limits.per_width) == (25, 0, 60, 5.8)
    assert {(p.label, floor) for p, floor in limits.spread} == {("ss 1.08 V -40 C", 0.0), ("ss 1.08 V 125 C", 0.0)}
    assert limits.aim_point.label == "tt 1.20 V 125 C"


def test_locked_rows_alone_sample_the_typical_corner():
    locked = sizing.bounds(LIMITS)
    assert {p.label for p in locked.samples} == {"tt 1.20 V 25 C", "tt 1.20 V -40 C", "tt 1.20 V 125 C"}


@pytest.mark.parametrize("rows, message", [
    (("gla_margin", "gla_margin_temperature", "gla_margin_supply"), "no binding row gives the min of margin_min_mv"),
    (("gla_static_current",), "no binding row gives the max of idd_max_ua"),
    (("gla_static_current_per_width", "gla_static_current_temperature"), "no binding row gives the max of idd_per"),
    (("gla_output_errors_temperature",), "no binding row gives the max of output_errors"),
    (("gla_margin_mismatch", "gla_output_errors_mismatch", "gla_margin_mismatch_temperature",
      "gla_output_errors_mismatch_temperature"), "no binding row of um_fa_gla_1 takes mismatch samples"),
])
def test_bounds_refuse_a_specification_with_a_bound_missing(tmp_path, rows, message):
    blocks = LIMITS.read_text().split("[[spec]]")
    kept = [block for block in blocks if not any(f'name = "{row}"\n' in block for row in rows)]
    assert len(kept) == len(blocks) - len(rows)
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]".join(kept))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.bounds(path)


@pytest.mark.parametrize("case, message", [("missing.toml", "cannot read"), ("garbled.toml", "cannot read")])
def test_bounds_refuse_a_missing_or_garbled_specification(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.bounds(CASES / case)


# feasibility, each bound just inside and just past

@pytest.mark.parametrize("figure, inside, past", [
    ("margin_min_mv", 25.0, 24.9),
    ("idd_per_width_max", 5.8, 5.801),
    ("output_errors", 0, 1),
])
def test_every_nominal_bound_at_every_point(limits, figure, inside, past):
    for where in limits.nominal:
        assert measured(limits, changes={where: {figure: inside}}).status == "feasible"
        trial = measured(limits, changes={where: {figure: past}})
        assert trial.status == "infeasible"
        assert trial.reasons[0].endswith(f"at {where.label}")


def test_current_cap_holds_at_the_corners_only(limits):
    for where in limits.corners:
        assert measured(limits, changes={where: {"idd_max_ua": 60.0}}).status == "feasible"
        assert measured(limits, changes={where: {"idd_max_ua": 60.01}}).reasons == [f"60.0 uA at {where.label}"]
    cold = point(limits, "tt", -40)
    assert measured(limits, changes={cold: {"idd_max_ua": 65.0}}).status == "feasible"


def test_rail_band_decides_an_output_error(limits):
    cell = cells.get(sizing.CELL)
    vdd = 1.2
    settled = {levels.label(cell, values): {name: (0.99 * vdd if bit else 0.01 * vdd) for name, bit in expected.items()}
               for values, expected in cell.truth_table()}
    assert levels.output_errors(settled, cell, vdd) == 0
    settled["111"]["S"] = 0.9 * vdd + 0.001
    assert levels.output_errors(settled, cell, vdd) == 0
    settled["111"]["S"] = 0.9 * vdd - 0.001
    errors = levels.output_errors(settled, cell, vdd)
    assert errors == 1
    where = point(limits, "ss", 125)
    assert measured(limits, changes={where: {"output_errors": errors}}).reasons == [f"1 outputs wrong at {where.label}"]


@pytest.mark.parametrize("figures, reason", [
    ({"margin_min_mv": 10.0}, None),
    ({"margin_min_mv": 9.9}, "sample margin 9.9 mV"),
    ({"output_errors": 1}, "1 outputs wrong over the samples"),
])
def test_a_sample_just_past_its_bounds_is_refused(limits, figures, reason):
    for where in limits.samples:
        trial = measured(limits, sample_changes={where: figures})
        if reason is None:
            assert trial.status == "feasible"
        else:
            assert trial.reasons == [f"{reason} at {where.label}"]


def spread_samples(values, figure="margin_min_mv"):
    """Samples whose figure takes values in turn, every other figure as in GOOD."""
    return [dict(GOOD, **{figure: values[k % len(values)]}) for k in range(len(sizing.SAMPLE_SEEDS))]


@pytest.mark.parametrize("figure", ["margin_min_mv", "margin_d_q1_mv", "margin_f_q2_mv"])
def test_a_spread_past_its_row_is_refused_at_its_points(limits, figure):
    # 10 mV and 40 mV in turn: every sample keeps 10 mV, the mean is 25 mV and the sample deviation 15.25 mV
    for where, _ in limits.spread:
        trial = measured(limits)
        trial.samples[where] = spread_samples([10.0, 40.0], figure)
        assert sizing.judge(trial, limits) == [f"{figure} -20.8 mV, mean less 3 sigma, at {where.label}"]
        # 10 mV and 18 mV: the mean is 14 mV and the deviation 4.07 mV, so 3 sigma stays 1.8 mV above zero
        trial.samples[where] = spread_samples([10.0, 18.0], figure)
        assert sizing.judge(trial, limits) == []


def test_a_spread_counts_only_where_its_row_samples(limits):
    typical = point(limits, "tt", 25, 1.2)
    trial = measured(limits)
    trial.samples[typical] = spread_samples([10.0, 40.0])
    assert sizing.judge(trial, limits) == []


def test_a_statistic_the_loop_cannot_judge_fails(tmp_path):
    text = LIMITS.read_text() + ('\n[[spec]]\nname = "gla_margin_sigma"\nfigure = "gla_levels.margin_min_mv"\nmax = 9\n'
                                 'samples = 30\nstatistic = "sigma"\ncell = "um_fa_gla_1"\n')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="row gla_margin_sigma: the loop judges no statistic 'sigma'"):
        sizing.bounds(path)


def test_no_stack_device_wider_than_its_row():
    room, _ = screen.rows()
    stack = sizing.stacked("d", Inverter(room["nmos"], 130, 2400, 300))
    assert screen.fits(stack) and not screen.fits(replace(stack, wn=room["nmos"] + 10))
    assert screen.fits(Inverter(2400, 130, 2400, 130))
    moves = sizing.inverter_neighbours(stack, 1.5)
    assert moves and all(move.wn <= room["nmos"] for move in moves)
    design = replace(DESIGN, d=replace(stack, wn=room["nmos"] - 100, wp=2000), f=Inverter(2000, 1000, 200, 130))
    assert design.scaled(1.05) is not None and design.scaled(1.2) is None


def test_samples_are_judged_only_after_every_nominal_row(limits):
    trial = measured(limits, changes={point(limits, "tt", 25, 1.2): {"margin_min_mv": 20.0}})
    trial.samples = {}
    assert sizing.judge(trial, limits) == ["margin 20.0 mV at tt 1.20 V 25 C"]


def test_a_trial_judged_before_its_samples(limits):
    trial = measured(limits)
    trial.samples = {}
    assert sizing.judge(trial, limits, samples=False) == []
    with pytest.raises(sizing.SizingError, match="0 samples at"):
        sizing.judge(trial, limits)


def test_a_trial_without_every_figure_is_an_error(limits):
    trial = measured(limits)
    del trial.nominal[point(limits, "ss", -40)]
    with pytest.raises(sizing.SizingError, match="no figures at ss 1.08 V -40 C"):
        sizing.judge(trial, limits)
    trial = measured(limits)
    trial.samples[limits.samples[0]].pop()
    with pytest.raises(sizing.SizingError, match="29 samples at tt 1.20 V 25 C, not 30"):
        sizing.judge(trial, limits)


# the choice among feasible trials

def test_the_faster_of_two_feasible_trials_in_either_order(limits):
    fast, slow = measured(limits, 1, carry=480.0), measured(limits, 2, carry=520.0)
    assert sizing.choose([fast, slow], limits) is fast
    assert sizing.choose([slow, fast], limits) is fast
    fast, slow = measured(limits, 1, carry=520.0), measured(limits, 2, carry=480.0)
    assert sizing.choose([fast, slow], limits) is slow


def test_a_larger_margin_breaks_a_tie(limits):
    hot = point(limits, "tt", 125)
    narrow = measured(limits, 1, carry=500.0, changes={hot: {"margin_min_mv": 30.0}})
    wide = measured(limits, 2, carry=500.1, changes={hot: {"margin_min_mv": 35.0}})
    assert sizing.choose([narrow, wide], limits) is wide
    assert sizing.choose([wide, narrow], limits) is wide


def test_the_aim_comes_before_the_delay(limits):
    hot = point(limits, "tt", 125)
    over = measured(limits, 1, carry=400.0, changes={hot: {"idd_per_width_max": 4.2}})
    under = measured(limits, 2, carry=600.0, changes={hot: {"idd_per_width_max": 4.1}})
    assert sizing.choose([over, under], limits) is under
    assert sizing.choose([under, over], limits) is under


def test_no_feasible_trial_gives_the_nearest(limits):
    cold = point(limits, "ss", -40)
    near = measured(limits, 1, changes={cold: {"margin_min_mv": 24.0}})
    far = measured(limits, 2, changes={cold: {"margin_min_mv": 10.0}})
    near.samples = far.samples = {}
    assert sizing.choose([near, far], limits) is None
    assert sizing.nearest([far, near], limits) is near


def test_a_drc_failure_is_never_counted_infeasible(limits):
    trial = sizing.Trial(3, DESIGN, width=12.0, drc="fail: M1.b")
    assert trial.status == "drc"
    assert sizing.choose([trial], limits) is None
    assert sizing.nearest([trial], limits) is None


# the delay bench

def test_carry_from_canned_waves():
    found = sizing.read_carry(CASES / "carry.txt", 1.2)
    assert found == pytest.approx((400.0, 350.0), abs=0.5)


@pytest.mark.parametrize("case, message", [
    ("carry_stuck.txt", "CO does not rise through 20% of the supply"),
    ("carry_garbled.txt", "holds a value that is not finite"),
    ("carry_short.txt", "the run stops at"),
])
def test_carry_refuses_waves_it_cannot_read(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_carry(CASES / case, 1.2)


# failures stop the loop

def test_a_failing_extraction_stops_the_loop(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text("#!/bin/sh\n"
                    "if [ \"$1\" = run ]; then mkdir -p build/signoff/trial;"
                    " echo '{\"checks\": {\"drc\": {\"status\": \"pass\"}}}' > build/signoff/trial/report.json; exit 0; fi\n"
                    "echo 'lvs: 25 devices, not 26' >&2; exit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "trial"
    folder.mkdir()
    schematic = folder / f"{sizing.CELL}.cdl"
    shutil.copy(sizing.START, schematic)
    with pytest.raises(sizing.SizingError, match="signoff extract of .* failed: lvs: 25 devices, not 26"):
        sizing.prepare((sizing.CELL, schematic, folder))


@pytest.mark.parametrize("report, message", [
    ({}, "did not run to a verdict"),
    ({"checks": {"drc": {"status": "error"}}}, "did not run to a verdict"),
])
def test_a_drc_check_without_a_verdict_is_an_error(report, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.drc_outcome(report, sizing.CELL)


def test_a_failing_drc_check_is_recorded():
    report = {"checks": {"drc": {"status": "fail", "items": [{"name": "x", "status": "fail", "text": "M1.b: 2"}]}}}
    assert sizing.drc_outcome(report, sizing.CELL) == "fail: M1.b: 2"


def test_a_failing_simulation_stops_the_loop(tmp_path, limits):
    netlist = CASES / "broken.spice"
    with pytest.raises(sizing.SizingError, match="levels_tt"):
        sizing.run_levels((sizing.CELL, limits.corners[0], netlist, tmp_path / "levels_tt", 12.0, None))


def test_garbled_bench_output_stops_the_loop(tmp_path, limits, monkeypatch):
    monkeypatch.setattr(levels, "run_ngspice", lambda folder: (CASES / "garbled_levels.txt").read_text())
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.run_levels((sizing.CELL, limits.corners[0], sizing.START.parent / "um_fa_gla_1.cdl",
                           tmp_path / "levels_tt", 12.0, None))


def test_a_drc_failure_is_listed_and_the_loop_exits_non_zero(tmp_path, monkeypatch, limits):
    sizes, config = tmp_path / "sizes.toml", tmp_path / "cases.toml"
    shutil.copy(rules.ROOT / "tests" / "cases" / "drc" / "sizes.toml", sizes)
    shutil.copy(rules.ROOT / "signoff" / "cases.toml", config)
    failed = sizing.Trial(2, DESIGN, width=12.0, drc="fail: M1.b")
    trials = [measured(limits, 1), failed]
    monkeypatch.setattr(sizing, "size", lambda *args, **kwargs: (trials, limits))
    monkeypatch.setattr(cases, "SIZES", sizes)
    monkeypatch.setattr(cases, "CONFIG", config)
    status = cli.main(["size", sizing.CELL, "--out", str(tmp_path / "sizing.csv")])
    assert status == 1
    assert (tmp_path / "sizing.csv").read_text().count("\n") == 4
    assert "a trial of the sizing loop that failed DRC: fail: M1.b" in sizes.read_text()
    name = re.search(r'name = "(um_fa_gla_1_trial_[^"]+)"', sizes.read_text()).group(1)
    assert f'"{name}"' in config.read_text()


# the write-back

def test_write_back_sets_only_the_sized_devices(tmp_path):
    path = tmp_path / f"{sizing.CELL}.cdl"
    shutil.copy(sizing.START, path)
    before = path.read_text().splitlines()
    sizing.write_back(path, DESIGN)
    after = path.read_text().splitlines()
    changed = {a.split()[0] for a, b in zip(after, before) if a != b}
    # MPE is 0.60/0.13 in both
    assert changed == {"MNA", "MNB", "MNC", "MPA", "MPB", "MPC", "MNX", "MPX", "MND1", "MND2", "MPD", "MNE", "MNF",
                       "MPF"}
    assert "MNF F Q VSS VSS sg13_lv_nmos w=2.40u l=1.00u" in after


# the loop against the bench that sign-off runs

def committed_row(limits):
    """The row of runs/gla_sizing.csv whose sizes are those of the committed schematic."""
    import csv
    design = sizing.design_of(sizing.cdl.load(cells.get(sizing.CELL).schematic, sizing.CELL))
    trial = sizing.Trial(0, design)
    wanted = sizing.table_row(trial, limits)[2:2 + 2 * len(sizing.INVERTERS)]
    lines = (rules.ROOT / "runs" / "gla_sizing.csv").read_text().splitlines()
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    found = [row for row in rows if [row[name] for name in sizing.columns(limits)[2:2 + len(wanted)]] == wanted]
    assert len(found) == 1, "the committed sizes are not one trial of runs/gla_sizing.csv"
    return found[0]


def test_loop_agrees_with_the_bench_that_signoff_runs(limits):
    import csv
    import subprocess
    row = committed_row(limits)
    hot = point(limits, "tt", 125)
    margin = float(row[f"margin_mv_{hot.key}"])
    current = float(row["idd_per_width_aim"]) * float(row["width_um"])

    result = subprocess.run(["signoff", "sim", "signoff/umpire.toml", "gla_levels", "--corner", "tt", "--at", "temp=125",
                             "--samples", "0"], cwd=rules.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = rules.ROOT / "build" / "signoff" / "umpire.sim.gla_levels" / "spec" / "values.csv"
    figures = {(r["row"], r["where"]): float(r["value"]) for r in csv.DictReader(values.read_text().splitlines())}
    assert margin == pytest.approx(figures[("gla_margin", "tt temp=125.0")], abs=1.0)
    assert current == pytest.approx(figures[("gla_static_current", "tt temp=125.0")], rel=0.01)


def liberty_carry(limits):
    """The typical Liberty's CI to CO delays in ps with A high and B low, at the loop's slew and load."""
    from umpire_adders import chain, characterise, liberty, measure
    path = liberty.library_path(rules.ROOT / "views" / "lib", characterise.corner("tt"))
    library = liberty.read(path)
    cell = library.find("cell", sizing.CELL)[0]
    carry_in = cell.find("pin", "CI")[0]
    arc = next(t for t in cell.find("pin", "CO")[0].find("timing")
               if t.attributes.get("related_pin") == "CI" and chain.when_state(t.attributes["when"], "CO") == {"A": 1, "B": 0})
    derate = float(library.attributes["slew_derate_from_library"])
    found = {}
    for edge in ("rise", "fall"):
        lower = float(library.attributes[f"slew_lower_threshold_pct_{edge}"])
        upper = float(library.attributes[f"slew_upper_threshold_pct_{edge}"])
        slew = sizing.SLEW * (upper - lower) / (100 * (measure.SLEW_HIGH - measure.SLEW_LOW)) / derate
        load = sizing.LOADS * float(carry_in.attributes.get(f"{edge}_capacitance", carry_in.attributes.get("capacitance")))
        table = arc.find(f"cell_{edge}")[0]
        slews = chain._index(table, library, "index_1", path)
        loads = chain._index(table, library, "index_2", path)
        found[edge] = chain.bilinear(slews, loads, liberty.table_values(table), slew, load) * 1000
    return found


def loop_carry(limits):
    row = committed_row(limits)
    return {"rise": float(row["carry_ps_a1_b0_rise"]), "fall": float(row["carry_ps_a1_b0_fall"])}


def test_loop_carry_agrees_with_the_typical_liberty(limits):
    # The loop's carry is not simulated again by sign-off, so it is held to the Liberty table that
    # the arcs check does simulate, at the loop's slew and load. 8% still catches a factor of 2.
    table, loop = liberty_carry(limits), loop_carry(limits)
    for edge in ("rise", "fall"):
        assert loop[edge] == pytest.approx(table[edge], rel=0.08)
        assert loop[edge] != pytest.approx(2 * table[edge], rel=0.08)


@pytest.mark.xfail(strict=True, reason="listed miss: the GLA adder's rising and falling carry differ by 4%")
def test_loop_carry_refuses_swapped_edges(limits):
    table, loop = liberty_carry(limits), loop_carry(limits)
    assert not all(loop[edge] == pytest.approx(table[other], rel=0.08)
                   for edge, other in (("rise", "fall"), ("fall", "rise")))
