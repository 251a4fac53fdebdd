import math

import pytest

from umpire_adders import measure, spice
from umpire_adders.measure import MeasureError, Wave

VDD = 1.2


def ramp(name, start, length, rising, stop=10e-9):
    """A straight ramp with ten points along it, as a simulator samples an edge."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    along = [(start + length * k / 10, low + (high - low) * k / 10) for k in range(11)]
    return Wave.of(name, [(0.0, low)] + along + [(stop, high)])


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
    edge = [(3e-9 + k * 0.1e-9, VDD * k / 10) for k in range(11)]
    wave = Wave.of("X", [(0.0, 0.0), (1e-9, 0.0), (1.2e-9, VDD), (1.4e-9, 0.0)] + edge + [(9e-9, VDD)])
    edge = measure.edge(wave, VDD, True, 0.0, 9e-9, "case")
    assert edge.time == pytest.approx(3.5e-9)


def test_energy_less_static_current_and_load():
    # 10 uA at rest before the switch, 30 uA after, 5 fC of switching charge and a 2 fF load that rises
    static_before, static_after, charge, load = 10e-6, 30e-6, 5e-15, 2e-15
    pulse = charge / 0.1e-9
    wave = Wave.of("supply", [(0.0, static_before), (1e-9, static_before), (1e-9, static_before + pulse),
                              (1.1e-9, static_before + pulse), (1.1e-9, static_after), (4e-9, static_after)])
    energy = measure.switching_energy(wave, VDD, 0.0, 1e-9, 4e-9, load, static_before, static_after)
    assert energy == pytest.approx(VDD * charge - load * VDD ** 2, rel=1e-9)


def test_energy_takes_the_static_currents_given_and_not_the_wave_at_the_window_ends():
    # a wave that rings by 0.4 uA at the window's end, as a coarse trapezoidal step can leave it
    static, charge = 20e-6, 5e-15
    pulse = charge / 0.1e-9
    wave = Wave.of("supply", [(0.0, static), (1e-9, static), (1e-9, static + pulse), (1.1e-9, static + pulse),
                              (1.1e-9, static), (9.9e-9, static), (10e-9, static + 0.4e-6)])
    energy = measure.switching_energy(wave, VDD, 0.0, 0.5e-9, 10e-9, 0.0, static, static)
    ringing = VDD * 0.4e-6 * 0.1e-9 / 2
    assert energy == pytest.approx(VDD * charge + ringing, rel=1e-9)


@pytest.mark.parametrize("before, after", [(10e-6, 30e-6), (30e-6, 10e-6)])
def test_energy_sets_each_static_current_on_its_own_side_of_the_switch(before, after):
    wave = Wave.of("supply", [(0.0, before), (1e-9, before), (1e-9, after), (4e-9, after)])
    assert measure.switching_energy(wave, VDD, 0.0, 1e-9, 4e-9, 0.0, before, after) == pytest.approx(0.0, abs=1e-27)
    swapped = measure.switching_energy(wave, VDD, 0.0, 1e-9, 4e-9, 0.0, after, before)
    assert swapped == pytest.approx(VDD * (before - after) * (1e-9 - 3e-9))


def test_energy_of_a_falling_output_keeps_the_load():
    wave = Wave.of("supply", [(0.0, 0.0), (1e-9, 0.0), (1e-9, 1e-5), (2e-9, 1e-5), (2e-9, 0.0), (3e-9, 0.0)])
    assert measure.switching_energy(wave, VDD, 0.0, 0.5e-9, 3e-9, 0.0, 0.0, 0.0) == pytest.approx(VDD * 1e-14)


def _tanh_edge(step, centre=1e-9, width=20e-12):
    """A smooth rising edge, vdd/2 * (1 + tanh((t - centre) / width)), sampled every step from 0 to 2 ns."""
    count = round(2e-9 / step)
    return Wave.of("X", [(k * step, VDD / 2 * (1 + math.tanh((k * step - centre) / width))) for k in range(count + 1)])


def _tanh_time(share, centre=1e-9, width=20e-12):
    return centre + width * math.atanh(2 * share - 1)


@pytest.mark.parametrize("step", [7e-12, 10e-12])
def test_smooth_crossing_follows_a_curved_edge_that_the_straight_line_misses(step):
    # steps of a third to a half of the edge's 20% to 80% time of 27.7 ps, at an offset from the centre
    wave = _tanh_edge(step, centre=1.0033e-9)
    exact = _tanh_time(0.2, 1.0033e-9)
    straight = wave.crossings(0.2 * VDD, True, 0.0, 2e-9)[0]
    smooth = wave.crossings(0.2 * VDD, True, 0.0, 2e-9, smooth=True)[0]
    assert abs(smooth - exact) < 0.1e-12 < abs(straight - exact)
    edge = measure.edge(wave, VDD, True, 0.0, 2e-9, "case", smooth=True)
    assert measure.edge(wave, VDD, True, 0.0, 2e-9, "case").time != edge.time
    slew = _tanh_time(0.8, 1.0033e-9) - exact
    straight_slew = wave.crossings(0.8 * VDD, True, 0.0, 2e-9)[0] - straight
    assert abs(edge.slew - slew) < min(0.2e-12, abs(straight_slew - slew) / 4)
    assert edge.time == pytest.approx(1.0033e-9, abs=0.1e-12)


def test_smooth_crossing_of_a_straight_ramp_sampled_along_it_is_exact():
    points = [(0.0, 0.0)] + [(1e-9 + k * 0.1e-9, VDD * k / 10) for k in range(11)] + [(10e-9, VDD)]
    wave = Wave.of("X", points)
    assert wave.crossings(0.2 * VDD, True, 0.0, 10e-9, smooth=True) == [pytest.approx(1.2e-9, abs=1e-18)]


def test_smooth_crossing_of_too_few_points_fails():
    wave = Wave.of("X", [(0.0, 0.0), (1e-9, VDD), (2e-9, VDD)])
    with pytest.raises(MeasureError, match="too few"):
        wave.crossings(0.5 * VDD, True, 0.0, 2e-9, smooth=True)


def test_smooth_crossing_beside_two_points_at_one_time_fails():
    wave = Wave.of("X", [(0.0, 0.0), (1e-9, 0.0), (1e-9, 0.2 * VDD), (2e-9, VDD), (3e-9, VDD)])
    with pytest.raises(MeasureError, match="share one time"):
        wave.crossings(0.5 * VDD, True, 0.0, 3e-9, smooth=True)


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
