import os
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from umpire_adders import cdl, chain, cli, generators, rules
from umpire_adders.layout import LayoutError
from umpire_adders.liberty import LibertyError
from umpire_adders.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "chain"
SCHEMATIC = CASES / "um_fa_mirror_1.cdl"
VDD = 1.2
RISE = (0.26, 0.37, 0.47, 0.58, 0.68, 0.79, 0.89, 1.00)
FALL = (4.36, 4.50, 4.63, 4.77, 4.90, 5.04, 5.17, 5.31)


def made(rise, fall):
    """A chain whose bits each take the given delays."""
    return chain.Chain(tuple(0.2 + bit * rise for bit in range(chain.BITS)),
                       tuple(4.3 + bit * fall for bit in range(chain.BITS)), 0.03, 0.04)


def trial(index, figure, total=10000, refused="", failed=""):
    result = None if failed else made(figure, figure * 0.9)
    return chain.Trial(index, "survey", (index,) * len(chain.VARIABLES), total, 17, refused, failed, result)


def test_delay_a_bit_from_hand_made_times():
    assert chain.delay_a_bit(RISE) == pytest.approx((1.00 - 0.37) / 6)
    assert chain.delay_a_bit(FALL) == pytest.approx((5.31 - 4.50) / 6)


@pytest.mark.parametrize("times, message", [
    (RISE[:7], "7 CO times, not 8"),
    (RISE[:7] + (0.30,), "CO of bit 7 does not follow CO of bit 1"),
])
def test_delay_a_bit_refuses_times_that_do_not_ripple(times, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.delay_a_bit(times)


def test_chain_from_canned_waves():
    result = chain.read_chain(CASES / "switches.txt", VDD)
    assert result.rise_times == pytest.approx(RISE)
    assert result.fall_times == pytest.approx(FALL)
    assert result.rise_delay == pytest.approx(0.105)
    assert result.fall_delay == pytest.approx(0.135)
    assert result.figure == pytest.approx(0.135)
    # bit 4 alone ramps over 60 ps up and 80 ps down
    assert result.rise_slew == pytest.approx(0.036)
    assert result.fall_slew == pytest.approx(0.048)


@pytest.mark.parametrize("case, message", [
    ("never_switches.txt", "CO of bit 0 does not rise through half the supply between 0 and 4.2 ns"),
    ("garbled.txt", "line 13: .* holds a value that is not finite"),
    ("truncated.txt", "line 21: 9 fields, not 18"),
    ("stops_early.txt", "the run stops at 4.94e-09 s, not at 8.3 ns"),
    ("missing.txt", "missing.txt was not written"),
])
def test_bad_waves_fail(case, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.read_chain(CASES / case, VDD)


def test_carry_that_overtakes_its_input_fails(tmp_path):
    lines = (CASES / "switches.txt").read_text().splitlines()
    columns = [line.split() for line in lines]
    for fields in columns:
        fields[4:6], fields[6:8] = fields[6:8], fields[4:6]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(" ".join(fields) for fields in columns) + "\n")
    with pytest.raises(chain.ChainError, match="CO of bit 2 passes half the supply before CO of bit 1 on the rise"):
        chain.read_chain(path, VDD)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that copies a canned wave file into its folder and prints a canned log."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\n[ -n "$CHAIN_WAVES" ] && cp "$CHAIN_WAVES" chain.txt\n'
                      '[ -n "$CHAIN_LOG" ] && cat "$CHAIN_LOG" && exit 1\nexit 0\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("CHAIN_WAVES", raising=False)
    monkeypatch.delenv("CHAIN_LOG", raising=False)
    return monkeypatch


def test_netlist_ports_are_read_from_the_file(fake_ngspice, tmp_path):
    fake_ngspice.setenv("CHAIN_WAVES", str(CASES / "switches.txt"))
    result = chain.measure_chain("um_fa_mirror_1", CASES / "reordered.spice", tmp_path / "run")
    assert result.rise_delay == pytest.approx(0.105)
    deck = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert "x0 VDD VSS c1 s0 c0 b a um_fa_mirror_1" in deck
    assert "x8 VDD VSS c9 s8 c8 b a um_fa_mirror_1" in deck
    assert "wrdata chain.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8)" in deck


def test_schematic_runs_as_instances_of_the_kit_models(fake_ngspice, tmp_path):
    fake_ngspice.setenv("CHAIN_WAVES", str(CASES / "switches.txt"))
    chain.measure_chain("um_fa_mirror_1", SCHEMATIC, tmp_path / "run")
    netlist = (tmp_path / "run" / "um_fa_mirror_1.spice").read_text().splitlines()
    assert ".subckt um_fa_mirror_1 A B CI S CO VDD VSS" in netlist
    assert "XMNCCI CN CI NC2 VSS sg13_lv_nmos w=0.8u l=0.13u" in netlist


def test_wave_file_of_an_earlier_run_is_not_read(fake_ngspice, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "switches.txt", folder / "chain.txt")
    with pytest.raises(chain.ChainError, match="chain.txt was not written"):
        chain.measure_chain("um_fa_mirror_1", CASES / "reordered.spice", folder)


def test_ngspice_error_fails(fake_ngspice, tmp_path):
    fake_ngspice.setenv("CHAIN_WAVES", str(CASES / "switches.txt"))
    fake_ngspice.setenv("CHAIN_LOG", str(CASES / "error_log.txt"))
    with pytest.raises(SpiceError, match="Error: unknown subckt"):
        chain.measure_chain("um_fa_mirror_1", CASES / "reordered.spice", tmp_path / "run")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        chain.measure_chain("um_fa_mirror_1", CASES / "reordered.spice", tmp_path / "run")


def test_netlist_without_a_port_fails(fake_ngspice, tmp_path):
    with pytest.raises(chain.ChainError, match="ports A B CI S VDD VSS, not A B CI S CO VDD VSS"):
        chain.measure_chain("um_fa_mirror_1", CASES / "no_carry_out.spice", tmp_path / "run")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fastest_point_is_chosen(order):
    trials = [trial(0, 0.120), trial(1, 0.110)]
    assert chain.choose([trials[i] for i in order]).index == 1


def test_fall_decides_when_it_is_slower():
    slow_fall = chain.Trial(0, "survey", (0,) * 8, 10000, 17, chain=made(0.100, 0.130))
    even = chain.Trial(1, "survey", (1,) * 8, 10000, 17, chain=made(0.120, 0.120))
    assert chain.choose([slow_fall, even]).index == 1


def test_refused_point_is_never_chosen_even_when_fastest():
    refused = trial(0, 0.050, refused="um_fa_mirror_1: no room for the gate contact of MNCA1")
    assert chain.choose([refused, trial(1, 0.110), trial(2, 0.120)]).index == 1
    failed = trial(3, 0.040, failed="CO of bit 0 does not rise")
    assert [t.index for t in chain.ranking([refused, failed, trial(1, 0.110)])] == [1]
    with pytest.raises(chain.ChainError, match="no point of the search is admissible"):
        chain.choose([refused, failed])


def test_tie_goes_to_the_smaller_total_width():
    wide, narrow = trial(0, 0.110, total=12000), trial(1, 0.110 + chain.TIE / 10, total=11000)
    assert chain.choose([wide, narrow]).index == 1
    assert chain.choose([trial(0, 0.110, total=12000), trial(1, 0.110 + 2 * chain.TIE, total=11000)]).index == 0


def test_groups_cover_every_device_of_the_schematic():
    schematic = cdl.load(SCHEMATIC)
    members = chain.groups(schematic)
    assert members["carry_ci_n"] == ("MNCCI",)
    assert sorted(members["sum_p"]) == ["MPSA1", "MPSA2", "MPSB1", "MPSB2", "MPSCI1", "MPSCI2", "MPSCN"]
    grouped = {device for devices in members.values() for device in devices}
    assert grouped | set(chain.FIXED) == set(schematic.devices)
    assert chain.start_point(schematic, members) == (800, 1100, 600, 700, 420, 630, 420, 630)


def test_hampel_groups_match_the_mirror_adders():
    schematic = cdl.load(rules.ROOT / "cells" / "um_fa_hampel_1.start.cdl", "um_fa_hampel_1")
    members = chain.groups(schematic)
    mirror = chain.groups(cdl.load(SCHEMATIC))
    assert {name: sorted(devices) for name, devices in members.items()} == \
        {name: sorted(devices) for name, devices in mirror.items()}
    assert chain.start_point(schematic, members) == (800, 1100, 600, 700, 420, 630, 420, 630)


@pytest.mark.parametrize("cell, sites", [("um_fa_mirror_1", 17), ("um_fa_hampel_1", 19)])
def test_static_adder_is_held_to_its_own_sites(cell, sites):
    drawer = chain.Drawer(cell)
    schematic = cdl.load(rules.ROOT / "cells" / f"{cell}.cdl")
    assert drawer.refusal(schematic) == (sites, "")
    wider = dict(schematic.devices)
    wider["MNCO"] = replace(wider["MNCO"], l_nm=400)
    found, reason = drawer.refusal(cdl.Subckt(cell, list(schematic.ports), wider))
    assert found > sites and reason == f"{found} sites, more than {sites}"


def test_cell_without_a_site_limit_is_refused():
    with pytest.raises(chain.ChainError, match="um_fa_gla_1 has no site limit in the chain search"):
        chain.Drawer("um_fa_gla_1").refusal(cdl.load(rules.ROOT / "cells" / "um_fa_gla_1.cdl"))


def test_uneven_group_fails():
    schematic = cdl.parse(SCHEMATIC.read_text().replace("MNCB2 NC2 B VSS VSS sg13_lv_nmos w=0.60u",
                                                        "MNCB2 NC2 B VSS VSS sg13_lv_nmos w=0.62u"))["um_fa_mirror_1"]
    with pytest.raises(chain.ChainError, match=r"carry_parallel_n has widths \[600, 620\] nm"):
        chain.start_point(schematic, chain.groups(schematic))


def test_survey_is_the_same_every_time_and_on_the_grid():
    points = chain.survey_points(chain.SURVEY)
    assert points == chain.survey_points(chain.SURVEY)
    assert len(set(points)) == chain.SURVEY
    for point in points:
        for name, width in zip(chain.VARIABLES, point):
            assert width % chain.GRID == 0
            assert chain.LEAST <= width <= chain.WIDEST[chain.kind(name)]


def test_round_takes_every_shortening_step_at_once():
    center = chain.Trial(0, "survey", (500,) * 8, 10000, 17, chain=made(0.120, 0.120))
    trials = {center.point: center}
    for index, (point, delay) in enumerate([((660,) + (500,) * 7, 0.115), ((340,) + (500,) * 7, 0.110),
                                            ((500,) * 7 + (340,), 0.118), ((500,) * 6 + (660, 500), 0.125)]):
        trials[point] = chain.Trial(index + 1, "round 1", point, 10000, 17, chain=made(delay, delay))
    assert chain.combined(center, 160, trials) == (340,) + (500,) * 6 + (340,)
    del trials[(500,) * 7 + (340,)]
    assert chain.combined(center, 160, trials) is None


class Canvas:
    def __init__(self, width):
        self.width = width


def stub_generator(schematic, table=None, template=None):
    if schematic.device("MNCCI").w_nm > 800:
        raise LayoutError("um_fa_mirror_1: no room for MNCCI\nsecond line")
    sites = 18 if schematic.device("MNSA1").w_nm > 500 else 17
    return Canvas(sites * 480)


def stub_chain(job):
    """A chain whose delay falls with the carry gate's CI and parallel widths and rises with the sum gate."""
    cell, path, folder = job
    widths = {d.name: d.w_nm for d in cdl.load(path, cell).devices.values()}
    delay = 0.05 + 40 / (widths["MNCCI"] + widths["MNCA2"]) + 1e-5 * widths["MNSA1"]
    return made(delay, delay * 1.1), ""


def test_search_with_a_stub_generator(monkeypatch, tmp_path):
    monkeypatch.setattr(generators, "get", lambda name: stub_generator)
    trials = chain.size("um_fa_mirror_1", SCHEMATIC, tmp_path / "sizing", workers=1, simulator=stub_chain)
    assert len(trials) <= 1 + chain.SURVEY + (2 * len(chain.VARIABLES) + 1) * chain.ROUNDS + 1
    assert len({t.point for t in trials}) == len(trials)
    refused = [t for t in trials if t.refused]
    assert {t.refused for t in refused} <= {"um_fa_mirror_1: no room for MNCCI", "18 sites, more than 17"}
    assert all(t.chain is None for t in refused)

    best = chain.choose(trials)
    assert best.point[chain.VARIABLES.index("carry_ci_n")] == 800
    assert best.point[chain.VARIABLES.index("carry_parallel_n")] == 960
    assert best.point[chain.VARIABLES.index("sum_n")] == 150
    assert (tmp_path / "sizing" / f"point_{best.index:03d}" / "um_fa_mirror_1.cdl").is_file()

    again = chain.size("um_fa_mirror_1", SCHEMATIC, tmp_path / "again", workers=1, simulator=stub_chain)
    assert [(t.point, t.status) for t in again] == [(t.point, t.status) for t in trials]

    text = chain.csv_text(trials, "umpire-adders size-chain um_fa_mirror_1")
    lines = text.splitlines()
    assert lines[0] == "# written by umpire-adders size-chain um_fa_mirror_1"
    assert lines[1].split(",")[:3] == ["point", "stage", "carry_ci_n"]
    assert len(lines) == 2 + len(trials)
    summary = chain.summary(trials)
    assert len(summary) == 1 + chain.NEXT
    assert summary[0].startswith(f"best: point {best.index} ")


def test_liberty_arc_of_the_side_state():
    result = made(0.1, 0.1)
    result = chain.Chain(result.rise_times, result.fall_times, 0.036, 0.027)
    found = chain.liberty_bit(result, CASES / "small.lib")
    # 36 ps from 20% to 80% is 24 ps from 30% to 70%, and 48 ps at the derate of 0.5
    assert found.rise_slew == pytest.approx(0.048)
    assert found.fall_slew == pytest.approx(0.072)
    assert (found.rise_load, found.fall_load) == (0.003, 0.002)
    assert found.rise == pytest.approx(0.10 + 0.35 * 0.08 + 0.5 * 0.04)
    assert found.fall == pytest.approx(0.30 + 0.65 * 0.04 + 0.25 * 0.08)


@pytest.mark.parametrize("changes, message", [
    ([("cell (um_fa_mirror_1)", "cell (um_fa_mirror_2)")], "has no cell um_fa_mirror_1"),
    ([("pin (CI)", "pin (D)")], "has 0 pin CI groups, not one"),
    ([('when : "A & !B";', 'when : "A & B";')], "has 0 CI to CO arcs when A&!B, not one"),
    ([('when : "!A&B";', 'when : "A&!B";')], "has 2 CI to CO arcs when A&!B, not one"),
    ([('when : "!A&B";', 'when : "!A|B";')], "cannot read the condition '!A|B'"),
    ([('timing_sense : positive_unate;\n        when : "A & !B";', 'timing_sense : negative_unate;\n        when : "A & !B";')],
     "is negative_unate, not positive_unate"),
    ([('          values ("0.30, 0.38", "0.34, 0.42");\n', "")], "table cell_fall has no values"),
    ([('values ("0.30, 0.38", "0.34, 0.42");', 'values ("0.30, 0.38");')], "cell_fall is not 2 by 2"),
    ([("slew_derate_from_library : 0.5;", "")], "has no slew_derate_from_library"),
    ([("rise_capacitance : 0.003;", ""), ("capacitance : 0.004;", "")], "pin CI has no capacitance"),
    ([('          index_1 ("0.02, 0.1");\n', ""), ('    index_1 ("0.02, 0.1");\n', "")],
     "cell_rise has no index_1 and no template that gives it"),
])
def test_liberty_without_what_the_lookup_needs_fails(tmp_path, changes, message):
    text = (CASES / "small.lib").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "case.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        chain.liberty_bit(made(0.1, 0.1), path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        chain.liberty_bit(made(0.1, 0.1), tmp_path / "none.lib")


@pytest.mark.parametrize("text, state", [("A&!B", {"A": 1, "B": 0}), ("A * B'", {"A": 1, "B": 0}),
                                         ("!A & !B & CI", {"A": 0, "B": 0, "CI": 1})])
def test_when_conditions(text, state):
    assert chain.when_state(text, "case") == state


def test_command_without_a_generator_fails_in_one_line(monkeypatch, capsys):
    monkeypatch.setattr(generators, "GENERATORS", {})
    assert cli.main(["size-chain", "um_fa_mirror_1", "--out", "unused.csv"]) == 1
    printed = capsys.readouterr()
    assert printed.err == "umpire-adders: no generator draws um_fa_mirror_1\n"
    assert not Path("unused.csv").exists()


def test_liberty_needs_a_netlist(capsys):
    assert cli.main(["size-chain", "um_fa_mirror_1", "--lib", str(CASES / "small.lib")]) == 1
    assert capsys.readouterr().err == "umpire-adders: --lib needs --netlist\n"


TOLERANCE = 0.08


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The chain of each adder's extracted netlist and its typical Liberty bit, run once."""
    found = {}

    def run(cell):
        if cell not in found:
            netlist = rules.ROOT / "build" / "extracted" / f"{cell}.spice"
            library = rules.ROOT / "views" / "lib" / "umpire_adders_tt_1p20V_25C.lib"
            result = chain.measure_chain(cell, netlist, tmp_path_factory.mktemp(cell))
            found[cell] = result, chain.liberty_bit(result, library, cell)
        return found[cell]

    return run


def _agree(result, rise, fall):
    return (result.rise_delay == pytest.approx(rise, rel=TOLERANCE)
            and result.fall_delay == pytest.approx(fall, rel=TOLERANCE))


@pytest.mark.parametrize("cell", ["um_fa_gla_1", "um_fa_mirror_1", "um_fa_hampel_1"])
def test_extracted_chain_agrees_with_the_typical_liberty(cell, extracted):
    # The two methods differ by up to 6% on the static adders, because the chain's input is the
    # previous bit's output rather than a ramp. 8% still catches a factor of 2.
    result, table = extracted(cell)
    assert _agree(result, table.rise, table.fall)
    assert not _agree(result, 2 * table.rise, 2 * table.fall)


@pytest.mark.parametrize("cell", [
    pytest.param("um_fa_gla_1", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the GLA adder's rise and fall differ by 2% at its sizes of the sizing loop")),
    pytest.param("um_fa_mirror_1", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the mirror adder's rise and fall differ by 1%")),
    pytest.param("um_fa_hampel_1", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the Hampel adder's rise and fall differ by 1%")),
])
def test_extracted_chain_refuses_swapped_edges(cell, extracted):
    result, table = extracted(cell)
    assert not _agree(result, table.fall, table.rise)
