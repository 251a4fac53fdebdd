import pytest

from umpire_adders import cdl, cells, cli, rules, screen, sizing
from umpire_adders.screen import Inverter, Transfer

STAGE_LINES = ["level 0 0 0.70 -4.0e-05", "level 1 0 0.60 -4.1e-05", "level 2 0 0.46 -4.2e-05", "level 3 0 0.32 -4.3e-05"]


def test_stage_levels_and_currents_from_echoed_lines():
    found = screen.read_stages("\n".join(["Doing analysis at TEMP = 25"] + STAGE_LINES), 1)
    assert [level for level, _ in found[0]] == [0.70, 0.60, 0.46, 0.32]
    assert [current for _, current in found[0]] == pytest.approx([40.0, 41.0, 42.0, 43.0])


@pytest.mark.parametrize("lines, message", [
    (STAGE_LINES[:3], "no level 3 for stage 0"),
    (STAGE_LINES + [STAGE_LINES[1]], "level 1 of stage 0 is printed twice"),
    (STAGE_LINES[:3] + ["level 3 0 0.32x -4.3e-05"], "cannot read a level from '0.32x'"),
    (STAGE_LINES[:3] + ["level 3 0 0.32 nan"], "a current is nan"),
])
def test_stage_output_that_cannot_be_read_fails(lines, message):
    with pytest.raises(screen.ScreenError, match=message):
        screen.read_stages("\n".join(lines), 1)


def sweep(path, rows):
    path.write_text("\n".join(["v-sweep v(o0) i(vdd0)"] + [" ".join(f"{v:g}" for v in row) for row in rows]) + "\n")
    return path


def test_inverter_threshold_and_current_from_a_sweep(tmp_path):
    rows = [(0.0, 1.2, -1e-6), (0.5, 0.8, -3e-6), (0.7, 0.4, -5e-6), (1.2, 0.0, -1e-6)]
    found = screen.read_inverters(sweep(tmp_path / "sweep.txt", rows), 1, 1.2)[0]
    # 0.6 V lies halfway between the second and third points of the output
    assert found.threshold == pytest.approx(0.6)
    assert found.current(0.6) == pytest.approx(4.0)


def test_an_output_that_crosses_half_the_supply_twice_has_no_threshold(tmp_path):
    rows = [(0.0, 1.2, 0.0), (0.4, 0.2, 0.0), (0.8, 1.0, 0.0), (1.2, 0.0, 0.0)]
    assert screen.read_inverters(sweep(tmp_path / "sweep.txt", rows), 1, 1.2)[0].threshold is None


@pytest.mark.parametrize("rows, size, message", [
    ([(0.0, 1.2, 0.0)], 1, "fewer than two points"),
    ([(0.0, 1.2, 0.0), (0.6, 0.6, 0.0), (1.2, 0.0, 0.0)], 2, "has 3 columns, not 5"),
])
def test_a_sweep_that_cannot_be_read_fails(tmp_path, rows, size, message):
    with pytest.raises(screen.ScreenError, match=message):
        screen.read_inverters(sweep(tmp_path / "sweep.txt", rows), size, 1.2)


def test_current_outside_the_sweep_fails():
    transfer = Transfer(0.6, (0.0, 0.6, 1.2), (1.0, 2.0, 1.0))
    with pytest.raises(screen.ScreenError, match="1.3000 V lies outside the sweep"):
        transfer.current(1.3)


def test_drawn_sizes_stay_on_the_grid_within_the_range():
    items = screen.inverters(50, 7)
    assert len(set(items)) == 50 and items == screen.inverters(50, 7)
    for item in items:
        for width in (item.wn, item.wp):
            assert screen.LEAST_WIDTH <= width <= screen.GREATEST_WIDTH and width % screen.GRID == 0
        for length in (item.ln, item.lp):
            assert screen.LEAST_LENGTH <= length <= screen.GREATEST_LENGTH and length % screen.GRID == 0


def test_a_screen_error_is_one_line_of_the_command(monkeypatch, capsys):
    def fail(*args, **kwargs):
        raise screen.ScreenError("cannot read a level from '0.32x'")
    monkeypatch.setattr(cli.sizing, "size", fail)
    assert cli.main(["size", "um_fa_gla_1", "--out", "/dev/null"]) == 1
    assert capsys.readouterr().err == "umpire-adders: cannot read a level from '0.32x'\n"


# devices as the generator folds them

def test_an_inverter_folds_as_its_gate_column():
    room, _ = screen.rows()
    assert screen.fingers(Inverter(150, 130, room["pmos"], 250)) == (1, 1)
    assert screen.fingers(Inverter(150, 130, room["pmos"] + 10, 250)) == (1, 2)
    # both devices wider than their rows share the count of the wider one
    assert screen.fingers(Inverter(2 * room["nmos"] + 10, 500, room["pmos"] + 10, 200)) == (3, 3)
    assert screen.fingers(Inverter(2 * room["nmos"] + 10, 500, 180, 130)) == (3, 1)


def test_fingers_share_the_width_exactly():
    lines = screen.device("n0", "o0", "in", "0", "0", "nmos", 2130, 840, 3).splitlines()
    assert [line.split()[0] for line in lines] == ["xn0_0", "xn0_1", "xn0_2"]
    assert [line.split()[-2] for line in lines] == ["w=0.71u"] * 3
    lines = screen.device("n0", "o0", "in", "0", "0", "nmos", 970, 840, 2).splitlines()
    widths = [float(line.split()[-2][2:-1]) for line in lines]
    assert sum(widths) == pytest.approx(0.97)
    assert screen.device("n0", "o0", "in", "0", "0", "nmos", 150, 130) == "xn0 o0 in 0 0 sg13_lv_nmos w=0.15u l=0.13u"


def test_tables_agree_with_the_bench_on_the_extracted_adder(tmp_path):
    """The pre-screen's levels and thresholds of the committed sizes against the gla_levels bench on the
    extracted netlist, at the slow corner at -40 C, where folding moved the margins most."""
    schematic = cdl.load(cells.get(sizing.CELL).schematic, sizing.CELL)
    design = sizing.design_of(schematic)
    netlist = rules.ROOT / "build" / "extracted" / f"{sizing.CELL}.spice"
    assert netlist.is_file(), "build the extracted netlist first (make extract)"
    cold = sizing.Point("ss", 1.08, -40.0)
    bench = sizing.run_levels((sizing.CELL, cold, netlist, tmp_path / "bench", 24.0, None))
    stage = screen.run_stages((cold, [design.stage], tmp_path / "stage"))[0]
    transfers = screen.run_inverters((cold, [design.d, design.e, design.f], tmp_path / "decoders"))
    for count in range(4):
        assert stage[count][0] == pytest.approx(bench[f"q{count}_v"], abs=5e-4)
    for name, transfer in zip("def", transfers):
        assert transfer.threshold == pytest.approx(bench[f"threshold_{name}_v"], abs=5e-4)
