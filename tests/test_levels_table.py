from pathlib import Path

import pytest

from umpire_adders import cli, levels_table, rules, sizing
from umpire_adders.benches import levels

CASES = Path(__file__).parent / "cases" / "levels_table"
CELLS = ("um_fa_gla_1", "um_maj3_gla_1")
ADDER = "um_fa_gla_1"
SEEDS = list(range(1001, 1031))
GOOD = [
    [("margin_min_mv", 55.2284, ".1f"), ("idd_max_ua", 54.8006, ".3f"), ("output_errors", 0, "d")],
    [("margin_min_mv", 43.2491, ".1f"), ("idd_max_ua", 25.8479, ".3f"), ("output_errors", 0, "d")],
    [("margin_min_mv", 14.93, ".1f"), ("idd_max_ua", 55.1, ".3f"), ("output_errors", 1, "d")],
]


def places(conditions):
    return [(c.point.process, c.point.vdd, c.point.temp, c.seed) for c in conditions]


def serving(conditions, row):
    return [(c.point.process, c.point.vdd, c.point.temp, c.seed) for c in conditions if row in c.rows]


def samples(process, vdd, temp, seeds=SEEDS):
    return [(process, vdd, temp, seed) for seed in seeds]


# the committed tables

@pytest.mark.parametrize("name", CELLS)
def test_committed_table_names_the_extracted_netlist(name):
    table = levels_table.read(rules.ROOT / "runs" / f"levels_{name}.csv")
    netlist = rules.ROOT / "build" / "extracted" / f"{name}.spice"
    assert table.cell == name
    assert table.netlist == Path("build") / "extracted" / f"{name}.spice"
    assert table.sha256 == levels_table.netlist_hash(netlist), \
        f"runs/levels_{name}.csv comes from another netlist, so write it again with umpire-adders levels {name}"
    assert not levels_table.stale(table)


@pytest.mark.parametrize("name", CELLS)
def test_committed_table_holds_every_point_of_the_rows(name):
    table = levels_table.read(rules.ROOT / "runs" / f"levels_{name}.csv")
    found = [(line["process"], line["vdd"], line["temp"], line["seed"], line["rows"]) for line in table.lines]
    assert found == [(c.point.process, c.point.vdd, c.point.temp, c.seed, c.rows) for c in levels_table.points(name)]


# points and seeds

def test_adder_points():
    found = levels_table.points(ADDER)
    nominal = [("tt", 1.2, 25.0, None), ("ss", 1.08, 125.0, None), ("tt", 1.2, -40.0, None),
               ("tt", 1.2, 125.0, None), ("ss", 1.08, -40.0, None), ("tt", 1.14, 25.0, None),
               ("tt", 1.26, 25.0, None)]
    sampled = samples("tt", 1.2, 25.0) + samples("tt", 1.2, -40.0) + samples("tt", 1.2, 125.0)
    slow = samples("ss", 1.08, -40.0) + samples("ss", 1.08, 125.0)
    assert places(found) == nominal + sampled + slow
    assert len(set(places(found))) == len(found) == 157


def test_adder_rows_land_on_their_lines():
    found = levels_table.points(ADDER)
    assert found[0].rows == ("gla_margin", "gla_margin_paper", "gla_static_current", "gla_static_current_per_width")
    assert serving(found, "gla_margin_supply") == [("tt", 1.14, 25.0, None), ("tt", 1.26, 25.0, None)]
    assert serving(found, "gla_margin_mismatch_temperature") == samples("tt", 1.2, -40.0) + samples("tt", 1.2, 125.0)
    assert serving(found, "gla_margin_mismatch") == samples("tt", 1.2, 25.0)
    slow = samples("ss", 1.08, -40.0) + samples("ss", 1.08, 125.0)
    for row in ("gla_output_errors_mismatch_slow", "gla_margin_mismatch_slow", "gla_margin_3sigma_mismatch_slow"):
        assert serving(found, row) == slow
    assert serving(found, "gla_margin_paper") == [("tt", 1.2, 25.0, None), ("ss", 1.08, 125.0, None)]
    assert serving(found, "gla_static_current_temperature") == [
        ("ss", 1.08, 125.0, None), ("tt", 1.2, -40.0, None), ("tt", 1.2, 125.0, None), ("ss", 1.08, -40.0, None)]
    assert found[1].rows == ("gla_margin", "gla_margin_paper", "gla_static_current", "gla_static_current_per_width",
                             "gla_margin_temperature", "gla_output_errors_temperature",
                             "gla_static_current_temperature")


def test_majority_points_take_only_its_rows():
    found = levels_table.points("um_maj3_gla_1")
    assert places(found) == places(levels_table.points(ADDER))[:97]
    assert all(row.startswith("maj3_gla_") for c in found for row in c.rows)
    assert serving(found, "maj3_gla_margin_supply") == [("tt", 1.14, 25.0, None), ("tt", 1.26, 25.0, None)]


def test_changed_row_changes_its_points():
    found = levels_table.points(ADDER, CASES / "limits_ss_samples.toml")
    assert places(found) == ([("tt", 1.2, 25.0, None), ("ss", 1.08, 125.0, None), ("tt", 1.14, 25.0, None),
                              ("tt", 1.26, 25.0, None)]
                             + samples("ss", 1.08, 125.0) + samples("tt", 1.2, 25.0))
    assert serving(found, "gla_margin_mismatch") == samples("ss", 1.08, 125.0)
    assert serving(found, "gla_output_errors_mismatch") == samples("tt", 1.2, 25.0)
    assert not serving(found, "gla2_margin")


@pytest.mark.parametrize("case, message", [
    ("limits_unknown_corner.toml", "row gla_margin: no corner ff"),
    ("limits_too_many_samples.toml", "row gla_margin_mismatch: samples must be a whole number from 1 to 30"),
    ("missing.toml", "cannot read"),
])
def test_bad_limits_fail(case, message):
    with pytest.raises(levels_table.LevelsTableError, match=message):
        levels_table.points(ADDER, CASES / case)


def test_cell_without_a_bench_fails():
    with pytest.raises(levels_table.LevelsTableError, match="um_fa_mirror_1 has no levels bench"):
        levels_table.points("um_fa_mirror_1")


# reading

def good_conditions():
    return (levels_table.Condition(sizing.Point("tt", 1.2, 25.0), None, ("gla_margin", "gla_static_current")),
            levels_table.Condition(sizing.Point("ss", 1.08, 125.0), None, ("gla_margin",)),
            levels_table.Condition(sizing.Point("tt", 1.2, -40.0), 1001,
                                   ("gla_margin_mismatch_temperature", "gla_output_errors_mismatch_temperature")))


def test_good_case_is_what_the_formatter_writes():
    text = levels_table.render(ADDER, "tests/cases/levels_table/netlist.spice",
                               levels_table.netlist_hash(CASES / "netlist.spice"), good_conditions(), GOOD)
    assert text == (CASES / "good.csv").read_text()


def test_good_case_reads_back():
    table = levels_table.read(CASES / "good.csv")
    assert table.cell == ADDER
    assert table.netlist == Path("tests/cases/levels_table/netlist.spice")
    assert table.columns == ("process", "vdd_v", "temp_c", "seed", "rows", "margin_min_mv", "idd_max_ua",
                             "output_errors")
    assert table.lines[0] == {"process": "tt", "vdd": 1.2, "temp": 25.0, "seed": None,
                              "rows": ("gla_margin", "gla_static_current"),
                              "figures": {"margin_min_mv": 55.2, "idd_max_ua": 54.801, "output_errors": 0.0}}
    assert table.lines[2]["seed"] == 1001
    assert table.lines[2]["figures"] == {"margin_min_mv": 14.9, "idd_max_ua": 55.1, "output_errors": 1.0}
    assert [line["rows"] for line in table.lines] == [c.rows for c in good_conditions()]
    assert not levels_table.stale(table)
    assert levels_table.stale(table, CASES / "good.csv")


@pytest.mark.parametrize("case, line, message", [
    ("no_generator.csv", 1, "no generator line of umpire-adders levels"),
    ("garbled_generator.csv", 1, "no generator line of umpire-adders levels"),
    ("no_netlist.csv", 2, "no line naming the netlist and its sha256"),
    ("garbled_sha256.csv", 2, "no line naming the netlist and its sha256"),
    ("no_point_columns.csv", 3, "the header does not begin with process,vdd_v,temp_c,seed,rows"),
    ("wrong_fields.csv", 5, "7 fields where the header has 8"),
    ("unreadable_number.csv", 4, "cannot read idd_max_ua from '54.8o1'"),
    ("unreadable_seed.csv", 6, "cannot read seed from '1001a'"),
    ("non_finite.csv", 6, "margin_min_mv is nan"),
    ("no_rows.csv", 5, "no rows"),
    ("duplicate.csv", 7, "the point and seed of line 4 again"),
    ("no_lines.csv", 3, "no line follows the header"),
])
def test_garbled_table_fails(case, line, message):
    with pytest.raises(levels_table.LevelsTableError) as error:
        levels_table.read(CASES / case)
    assert str(error.value) == f"{CASES / case}, line {line}: {message}"


def test_missing_table_fails():
    with pytest.raises(levels_table.LevelsTableError, match=f"cannot read {CASES / 'missing.csv'}"):
        levels_table.read(CASES / "missing.csv")


def test_missing_netlist_fails():
    with pytest.raises(levels_table.LevelsTableError, match="cannot read the netlist"):
        levels_table.netlist_hash(CASES / "missing.spice")


# writing

@pytest.fixture
def bench(monkeypatch):
    """The bench replaced by one that gives figures from its header and fails where told."""
    calls = []
    failing = []

    def measure(name, header, netlist, folder, vdd, width=None):
        text = Path(header).read_text()
        calls.append((name, text, vdd))
        if any(all(part in text for part in parts) for parts in failing):
            raise levels.BenchError("decoder E never crosses VDD/2")
        return [("margin_min_mv", 1000 * vdd + len(text) / 7, ".1f"), ("idd_max_ua", 40 * vdd, ".3f"),
                ("output_errors", 0, "d")]

    monkeypatch.setattr(levels, "measure", measure)
    return calls, failing


def write(tmp_path):
    return levels_table.write(ADDER, tmp_path / "runs", CASES / "netlist.spice", workers=1, folder=tmp_path / "levels")


def test_write_twice_gives_the_same_bytes(tmp_path, bench):
    calls, _ = bench
    table = write(tmp_path)
    path = tmp_path / "runs" / f"levels_{ADDER}.csv"
    first = path.read_bytes()
    write(tmp_path)
    assert path.read_bytes() == first
    assert len(calls) == 2 * 157

    lines = first.decode().splitlines()
    assert lines[0] == f"# generated by umpire-adders levels {ADDER} from the levels bench on the extracted netlist;" \
                       " do not edit"
    assert lines[1] == ("# netlist tests/cases/levels_table/netlist.spice sha256 "
                        + levels_table.netlist_hash(CASES / "netlist.spice"))
    assert lines[2] == "process,vdd_v,temp_c,seed,rows,margin_min_mv,idd_max_ua,output_errors"
    assert lines[3].startswith("tt,1.20,25,,gla_margin gla_margin_paper gla_static_current "
                               "gla_static_current_per_width,")
    assert lines[9].startswith("tt,1.26,25,,gla_margin_supply,")
    assert lines[10].startswith("tt,1.20,25,1001,gla_margin_mismatch gla_output_errors_mismatch,")
    assert len(lines) == 3 + 157 == 3 + len(table.lines)
    assert levels_table.read(path) == table


def test_write_gives_each_run_its_header(tmp_path, bench):
    calls, _ = bench
    write(tmp_path)
    headers = {text.splitlines()[0]: text for _, text, _ in calls}
    nominal = headers["* ss 1.08 V -40 C"].splitlines()
    assert nominal[1].endswith(" mos_ss") and nominal[2:] == [".temp -40", ".param vdd=1.08"]
    sample = headers["* tt 1.20 V 125 C sample 1007"]
    assert sample.splitlines()[1].endswith(" mos_tt_mismatch")
    assert sample.splitlines()[2:] == [".option seed=1007", ".temp 125", ".param vdd=1.2"]
    assert (tmp_path / "levels" / "sample_tt_1p20V_125C_1007" / "header.spice").read_text() == sample
    slow = headers["* ss 1.08 V -40 C sample 1030"].splitlines()
    assert slow[1].endswith(" mos_ss_mismatch") and slow[2:] == [".option seed=1030", ".temp -40", ".param vdd=1.08"]


def test_failing_point_leaves_the_old_table(tmp_path, bench):
    _, failing = bench
    write(tmp_path)
    path = tmp_path / "runs" / f"levels_{ADDER}.csv"
    old = path.read_bytes()
    failing.append((".temp -40", ".option seed=1007"))
    with pytest.raises(levels_table.LevelsTableError) as error:
        write(tmp_path)
    assert str(error.value) == f"{ADDER} at tt 1.20 V -40 C sample 1007: decoder E never crosses VDD/2"
    assert path.read_bytes() == old
    assert sorted(p.name for p in path.parent.iterdir()) == [path.name]


def test_failing_point_writes_no_table(tmp_path, bench):
    _, failing = bench
    failing.append(("* ss 1.08 V 125 C",))
    with pytest.raises(levels_table.LevelsTableError, match=f"{ADDER} at ss 1.08 V 125 C: decoder E"):
        write(tmp_path)
    assert not (tmp_path / "runs").exists()


def test_real_bench_in_parallel_agrees_with_the_committed_table(tmp_path):
    netlist = rules.ROOT / "build" / "extracted" / f"{ADDER}.spice"
    table = levels_table.write(ADDER, tmp_path / "runs", netlist, workers=2, limits_path=CASES / "limits_corners.toml",
                               folder=tmp_path / "levels")
    committed = levels_table.read(rules.ROOT / "runs" / f"levels_{ADDER}.csv")
    assert table.sha256 == committed.sha256
    assert table.columns == committed.columns
    assert [line["figures"] for line in table.lines] == [line["figures"] for line in committed.lines[:2]]


# command line

def test_command_writes_every_gla_cell(monkeypatch, capsys):
    calls = []

    def write(name, out, workers=None):
        calls.append((name, out, workers))
        return levels_table.read(CASES / "good.csv")

    monkeypatch.setattr(levels_table, "write", write)
    assert cli.main(["levels", "--jobs", "3"]) == 0
    assert calls == [(name, "runs", 3) for name in CELLS]
    assert "wrote runs/levels_um_maj3_gla_1.csv: 3 lines" in capsys.readouterr().out


def test_command_reports_a_failed_run(monkeypatch, capsys):
    def write(name, out, workers=None):
        raise levels_table.LevelsTableError(f"{name} at tt 1.20 V 25 C: ngspice failed")

    monkeypatch.setattr(levels_table, "write", write)
    assert cli.main(["levels", ADDER]) == 1
    assert capsys.readouterr().err == f"umpire-adders: {ADDER} at tt 1.20 V 25 C: ngspice failed\n"
