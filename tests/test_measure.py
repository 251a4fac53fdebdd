import pytest

from umpire_adders import measure, spice
from umpire_adders.measure import MeasureError, Wave

VDD = 1.2


def ramp(name, start, length, rising, stop=10e-9):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return Wave.of(name, [(0.0, low), (start, low), (start + length, high), (stop, high)])


def test_straight_ramp_gives_its_own_delay_and_slew():
    wave = ramp("X", 1e-9, 1e-9, rising=True)
    edge = measure.edge(wave, VDD, True, 0.0, 10e-9, "case")
    assert edge.time == pytest.approx(1.5e-9)
    assert edge.slew == pytest.approx(0.6e-9)


def test_falling_ramp_has_a_positive_slew():
    wave = ramp("X", 2e-9, 0.5e-9, rising=False)
    edge = measure.edge(wave, VDD, False, 0.0, 10e-9, "case")
    assert edge.time == pytest.approx(2.25e-9)
    assert edge.slew == pytest.approx(0.3e-9)


def test_wrong_direction_never_crosses():
    wave = ramp("X", 1e-9, 1e-9, rising=True)
    with pytest.raises(MeasureError, match="case: X does not fall through 20% of the supply"):
        measure.edge(wave, VDD, False, 0.0, 10e-9, "case")


def test_edge_outside_the_window_is_not_found():
    wave = ramp("X", 6e-9, 1e-9, rising=True)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.edge(wave, VDD, True, 0.0, 5e-9, "case")


@pytest.mark.parametrize("final, settles", [(0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)])
def test_output_must_end_inside_the_rail_band(final, settles):
    wave = Wave.of("X", [(0.0, VDD), (1e-9, VDD), (2e-9, final), (10e-9, final)])
    if settles:
        measure.edge(wave, VDD, False, 0.0, 10e-9, "case")
    else:
        with pytest.raises(MeasureError, match="outside the 10% band"):
            measure.edge(wave, VDD, False, 0.0, 10e-9, "case")


def test_a_glitch_before_the_transition_is_not_the_delay():
    wave = Wave.of("X", [(0.0, 0.0), (1e-9, 0.0), (1.2e-9, VDD), (1.4e-9, 0.0), (3e-9, 0.0), (4e-9, VDD), (9e-9, VDD)])
    edge = measure.edge(wave, VDD, True, 0.0, 9e-9, "case")
    assert edge.time == pytest.approx(3.5e-9)


def test_energy_less_static_current_and_load():
    # 10 uA at rest before the switch, 30 uA after, 5 fC of switching charge and a 2 fF load that rises
    static_before, static_after, charge, load = 10e-6, 30e-6, 5e-15, 2e-15
    pulse = charge / 0.1e-9
    wave = Wave.of("supply", [(0.0, static_before), (1e-9, static_before), (1e-9, static_before + pulse),
                              (1.1e-9, static_before + pulse), (1.1e-9, static_after), (4e-9, static_after)])
    energy = measure.switching_energy(wave, VDD, 0.0, 1e-9, 4e-9, load)
    assert energy == pytest.approx(VDD * charge - load * VDD ** 2, rel=1e-9)


def test_energy_of_a_falling_output_keeps_the_load():
    wave = Wave.of("supply", [(0.0, 0.0), (1e-9, 0.0), (1e-9, 1e-5), (2e-9, 1e-5), (2e-9, 0.0), (3e-9, 0.0)])
    assert measure.switching_energy(wave, VDD, 0.0, 0.5e-9, 3e-9, 0.0) == pytest.approx(VDD * 1e-14)


def test_time_that_runs_backwards_fails():
    with pytest.raises(MeasureError, match="time runs backwards"):
        Wave.of("X", [(0.0, 0.0), (2e-9, 1.0), (1e-9, 1.0)])


def test_value_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        ramp("X", 1e-9, 1e-9, True).at(11e-9)


@pytest.mark.parametrize("text, message", [
    ("0 0 0 1.2\n1e-9 0 1e-9\n", "line 2: 3 fields, not 4"),
    ("0 0 0 1.2\n1e-9 0 1e-9 nan?\n", "line 2: cannot read"),
    ("0 0 0 1.2\n1e-9 0 1e-9 nan\n", "line 2: .* not finite"),
    ("", "is empty"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_columns(path, 2)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="was not written"):
        spice.read_columns(tmp_path / "absent.txt", 2)
