"""Clock measurement tests"""

import math

import numpy as np
import pytest

from benches import measure


CARRIER = 1e9
REFERENCE = 50e6
RATIO = 20
CYCLES = 25


def uneven_grid(duration, points_per_cycle, seed=1):
    """Return a time axis with steps scattered by 30% around the mean, as ngspice gives."""
    rng = np.random.default_rng(seed)
    count = int(round(duration * CARRIER * points_per_cycle)) + 1
    time = np.linspace(0.0, duration, count)
    step = time[1] - time[0]
    time[1:-1] += rng.uniform(-0.3, 0.3, count - 2) * step
    return time


def clock_waveform(time, rising, falling, edge=20e-12, swing=1.8):
    """Return a trapezoidal clock sampled on time, with 20 ps ramps centred on each edge."""
    corners = np.concatenate([rising - edge / 2, rising + edge / 2, falling - edge / 2, falling + edge / 2])
    levels = np.concatenate([np.zeros(rising.size), np.full(rising.size, swing),
                             np.full(falling.size, swing), np.zeros(falling.size)])
    order = np.argsort(corners)
    return np.interp(time, corners[order], levels[order])


def modulated_edges(count, depths, offset=0.0, start=3e-9):
    """Return clock edges phase modulated by depths[k] radians at reference harmonic k."""
    ideal = (np.arange(count) + offset) / CARRIER
    shift = np.zeros(count)
    for harmonic, depth in depths.items():
        shift += depth / (2 * math.pi * CARRIER) * np.sin(2 * math.pi * harmonic * REFERENCE * ideal)
    return start + ideal + shift


def second_order_error(time, damping=0.5, natural=2 * math.pi * 1e6):
    """Return the unit phase error of a second-order loop after a step at time zero."""
    damped = natural * math.sqrt(1 - damping**2)
    envelope = np.exp(-damping * natural * time)
    return envelope * (np.cos(damped * time) + damping / math.sqrt(1 - damping**2) * np.sin(damped * time))


# Crossings

def test_crossings_of_a_sine_on_an_uneven_grid():
    time = uneven_grid(20e-9, 200)
    value = 0.9 - 0.9 * np.cos(2 * math.pi * CARRIER * time)

    rising = measure.crossing_times(time, value)
    falling = measure.crossing_times(time, value, direction="falling")

    np.testing.assert_allclose(rising, (np.arange(20) + 0.25) / CARRIER, atol=1e-15)
    np.testing.assert_allclose(falling, (np.arange(20) + 0.75) / CARRIER, atol=1e-15)


def test_crossings_at_a_given_threshold():
    time = uneven_grid(10e-9, 200)
    value = 0.9 + 0.9 * np.sin(2 * math.pi * CARRIER * time)

    # Cross at 30 and 150 degrees
    rising = measure.crossing_times(time, value, threshold=1.35)
    falling = measure.crossing_times(time, value, threshold=1.35, direction="falling")

    np.testing.assert_allclose(rising, (np.arange(10) + 1 / 12) / CARRIER, atol=1e-13)
    np.testing.assert_allclose(falling, (np.arange(10) + 5 / 12) / CARRIER, atol=1e-13)


def test_crossings_refuse_a_flat_or_unreached_waveform():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.crossing_times(time, np.full(11, 1.8))
    with pytest.raises(ValueError):
        measure.crossing_times(time, np.linspace(0.0, 1.8, 11), threshold=2.0)
    with pytest.raises(ValueError):
        measure.crossing_times(time, np.linspace(0.0, 1.8, 11), direction="up")


# Frequency and duty cycle

def test_frequency_and_periods_of_alternating_cycles():
    edges = np.cumsum(np.tile([1.0e-9, 1.1e-9], 10))

    np.testing.assert_allclose(measure.periods(edges), np.tile([1.1e-9, 1.0e-9], 10)[:19], rtol=1e-9)
    assert measure.mean_frequency(edges) == pytest.approx(19 / (edges[-1] - edges[0]), rel=1e-12)

    # Take the window on whole pairs
    assert measure.mean_frequency(edges, edges[2], edges[12] + 1e-12) == pytest.approx(2 / 2.1e-9, rel=1e-9)


def test_duty_of_a_30_percent_clock():
    time = uneven_grid(40e-9, 200)
    rising = np.arange(1, 38) / CARRIER
    value = clock_waveform(time, rising, rising + 0.3 / CARRIER)

    up = measure.crossing_times(time, value)
    down = measure.crossing_times(time, value, direction="falling")

    assert measure.duty_cycle(up, down) == pytest.approx(30.0, abs=0.05)

    # Read the inverted clock by swapping the edges
    assert measure.duty_cycle(down, up) == pytest.approx(70.0, abs=0.05)


def test_duty_refuses_a_cycle_with_two_falling_edges():
    rising = np.arange(5) * 1e-9
    falling = np.sort(np.concatenate([rising + 0.3e-9, [2.6e-9]]))
    with pytest.raises(ValueError):
        measure.duty_cycle(rising, falling)


# Time interval error

def test_tie_of_a_sine_phase_modulation():
    amplitude = 10e-12
    index = np.arange(1200)
    edges = 5e-9 + index / CARRIER + amplitude * np.cos(2 * math.pi * index / 100)
    start = 4.5e-9

    result = measure.time_interval_error(edges, CARRIER, start, start + 1000 / CARRIER)

    assert result.peak_to_peak == pytest.approx(2 * amplitude, rel=1e-6)
    np.testing.assert_allclose(result.errors, amplitude * np.cos(2 * math.pi * index[:1000] / 100), atol=1e-16)
    assert not result.cycle_slip
    assert result.edge_count == 1000


def test_tie_removes_a_constant_offset():
    edges = 0.37e-9 + np.arange(600) / CARRIER
    result = measure.time_interval_error(edges, CARRIER, 0.0, 500e-9)

    assert result.peak_to_peak < 1e-18
    assert abs(result.frequency_error_ppm) < 1e-6
    assert not result.cycle_slip


def test_tie_flags_a_frequency_error():
    edges = np.arange(600) / (CARRIER * (1 + 200e-6))
    result = measure.time_interval_error(edges, CARRIER, 0.0, 400e-9, ppm_limit=100)

    assert result.frequency_error_ppm == pytest.approx(200.0, abs=0.1)
    assert result.cycle_slip

    # Flag a slow clock the same way
    edges = np.arange(600) / (CARRIER * (1 - 200e-6))
    result = measure.time_interval_error(edges, CARRIER, 0.0, 400e-9, ppm_limit=100)
    assert result.frequency_error_ppm == pytest.approx(-200.0, abs=0.1)
    assert result.cycle_slip

    # Pass below the limit
    edges = np.arange(600) / (CARRIER * (1 - 50e-6))
    result = measure.time_interval_error(edges, CARRIER, 0.0, 400e-9, ppm_limit=100)
    assert result.frequency_error_ppm == pytest.approx(-50.0, abs=0.1)
    assert not result.cycle_slip


def test_tie_flags_a_missing_edge_a_runt_and_a_short_record():
    edges = 0.5e-9 + np.arange(600) / CARRIER
    assert measure.time_interval_error(np.delete(edges, 200), CARRIER, 0.0, 500e-9).cycle_slip
    assert measure.time_interval_error(edges[:450], CARRIER, 0.0, 500e-9).cycle_slip

    # Trade a missing edge for a runt so that the count still matches
    runt = np.sort(np.append(np.delete(edges, 200), edges[300] + 0.4e-9))
    result = measure.time_interval_error(runt, CARRIER, 0.0, 500e-9)
    assert result.edge_count == 500
    assert result.cycle_slip


# Reference spur

def test_spur_of_pure_edges_is_below_100_dbc():
    edges = modulated_edges(RATIO * CYCLES + 10, {})
    levels = measure.spur_levels_from_edges(edges, CARRIER, REFERENCE, 2.5e-9, CYCLES)
    assert measure.reference_spur(levels) < -100.0


def test_spur_of_phase_modulated_edges():
    depth = 0.05
    edges = modulated_edges(RATIO * CYCLES + 10, {1: depth})
    levels = measure.spur_levels_from_edges(edges, CARRIER, REFERENCE, 2.5e-9, CYCLES)

    assert levels[1] == pytest.approx(20 * math.log10(depth / 2), abs=0.01)
    assert levels[-1] == pytest.approx(levels[1])
    assert levels[2] < -100.0


def test_spur_of_a_pure_frequency_offset_is_removed_with_its_mean():
    edges = np.arange(RATIO * CYCLES + 10) / (CARRIER * (1 + 500e-6))
    kept = measure.spur_levels_from_edges(edges, CARRIER, REFERENCE, 2.5e-9, CYCLES)
    removed = measure.spur_levels_from_edges(edges, CARRIER, REFERENCE, 2.5e-9, CYCLES, remove_frequency=True)
    assert measure.reference_spur(kept) > -60.0
    assert measure.reference_spur(removed) < -100.0


def test_spur_with_the_mean_frequency_removed_keeps_a_modulation():
    depth = 0.02
    edges = modulated_edges(RATIO * CYCLES + 10, {1: depth}) / (1 + 300e-6)
    levels = measure.spur_levels_from_edges(edges, CARRIER, REFERENCE, 2.5e-9, CYCLES, remove_frequency=True)
    assert levels[1] == pytest.approx(20 * math.log10(depth / 2), abs=0.3)


def test_spur_picks_the_larger_of_two_harmonics_in_either_order():
    count = RATIO * CYCLES + 10
    for strong, weak in ((1, 2), (2, 1)):
        edges = modulated_edges(count, {strong: 0.02, weak: 0.005})
        levels = measure.spur_levels_from_edges(edges, CARRIER, REFERENCE, 2.5e-9, CYCLES)

        assert measure.reference_spur(levels) == pytest.approx(20 * math.log10(0.01), abs=0.01)
        assert levels[strong] > levels[weak]


def test_spur_of_a_sampled_pure_tone_is_below_100_dbc():
    time = uneven_grid(CYCLES / REFERENCE + 10e-9, 200)
    value = 0.9 + 0.9 * np.sin(2 * math.pi * CARRIER * time)
    levels = measure.spur_levels_from_waveform(time, value, CARRIER, REFERENCE, 4.2e-9, CYCLES)
    assert measure.reference_spur(levels) < -100.0


def test_spur_of_a_sampled_phase_modulated_tone():
    depth = 0.05
    time = uneven_grid(CYCLES / REFERENCE + 10e-9, 200)
    value = np.sin(2 * math.pi * CARRIER * time + depth * np.sin(2 * math.pi * REFERENCE * time))
    levels = measure.spur_levels_from_waveform(time, value, CARRIER, REFERENCE, 4.2e-9, CYCLES)

    assert levels[1] == pytest.approx(20 * math.log10(depth / 2), abs=0.02)
    assert levels[-1] == pytest.approx(20 * math.log10(depth / 2), abs=0.02)


def test_spur_of_a_modulated_clock_agrees_by_both_routes():
    depth = 0.05
    time = uneven_grid(CYCLES / REFERENCE + 10e-9, 200)
    count = RATIO * CYCLES + 8
    value = clock_waveform(time, modulated_edges(count, {1: depth}), modulated_edges(count, {1: depth}, 0.5))
    expected = 20 * math.log10(depth / 2)

    waveform = measure.spur_levels_from_waveform(time, value, CARRIER, REFERENCE, 4.2e-9, CYCLES)
    edges = measure.crossing_times(time, value)
    from_edges = measure.spur_levels_from_edges(edges, CARRIER, REFERENCE, 2.5e-9, CYCLES)

    assert measure.reference_spur(waveform) == pytest.approx(expected, abs=0.1)
    assert measure.reference_spur(from_edges) == pytest.approx(expected, abs=0.1)


def test_spur_refuses_a_slipped_or_fractional_window():
    edges = modulated_edges(RATIO * CYCLES + 10, {1: 0.01})
    with pytest.raises(ValueError):
        measure.spur_levels_from_edges(np.delete(edges, 100), CARRIER, REFERENCE, 2.5e-9, CYCLES)
    with pytest.raises(ValueError):
        measure.spur_levels_from_edges(edges, 1.01e9, REFERENCE, 2.5e-9, CYCLES)
    with pytest.raises(ValueError):
        measure.spur_levels_from_edges(edges, CARRIER, REFERENCE, 2.5e-9, 2.5)


# Phase step response

def test_step_response_of_a_first_order_loop():
    constant = 200e-9
    times = np.arange(-10, 200) * 20e-9
    errors = 0.25 + np.where(times < 0, 0.0, 0.2 * np.exp(-np.maximum(times, 0.0) / constant))

    result = measure.step_response(times, errors, 0.2, 0.0)

    assert result.settling_time == pytest.approx(constant * math.log(10), rel=0.005)
    assert result.peak_error == 0.0


@pytest.mark.parametrize("step", [0.2, -0.2])
def test_step_response_of_a_second_order_loop(step):
    damping = 0.5
    times = np.arange(-10, 250) * 20e-9
    errors = 0.25 + np.where(times < 0, 0.0, step * second_order_error(np.maximum(times, 0.0), damping))

    # Locate the last exit from the 10% band on the exact curve
    fine = np.arange(0.0, 5e-6, 1e-10)
    exit_time = fine[np.flatnonzero(np.abs(second_order_error(fine, damping)) > 0.1)[-1]]

    result = measure.step_response(times, errors, step, 0.0)

    assert result.settling_time == pytest.approx(exit_time, rel=0.002)
    assert result.peak_error == pytest.approx(math.exp(-math.pi * damping / math.sqrt(1 - damping**2)), rel=0.005)


def test_step_response_refuses_a_wrong_sign_or_an_unsettled_record():
    times = np.arange(-10, 250) * 20e-9
    errors = np.where(times < 0, 0.0, 0.2 * second_order_error(np.maximum(times, 0.0)))

    with pytest.raises(ValueError):
        measure.step_response(times, errors, -0.2, 0.0)
    with pytest.raises(ValueError):
        measure.step_response(times[:35], errors[:35], 0.2, 0.0)
    with pytest.raises(ValueError):
        measure.step_response(times[10:], errors[10:], 0.2, 0.0)


def test_phase_error_per_cycle_follows_a_delayed_reference():
    period = 1 / CARRIER
    reference_edges = np.arange(21) / REFERENCE
    reference_edges[10:] += 0.2 * period

    # Hold the clock a quarter cycle late, then lag the reference step by one cycle
    clock = np.arange(430) * period + 0.25 * period
    clock[220:] += 0.2 * period

    times, errors = measure.phase_error_per_cycle(clock, reference_edges, RATIO, REFERENCE)

    np.testing.assert_allclose(times, reference_edges[:-1])
    np.testing.assert_allclose(errors[:10], 0.25, atol=1e-9)
    np.testing.assert_allclose(errors[10], 0.25 - 0.2, atol=1e-9)
    np.testing.assert_allclose(errors[11:], 0.25, atol=1e-9)


def test_phase_error_refuses_a_slipped_clock():
    period = 1 / CARRIER
    reference_edges = np.arange(11) / REFERENCE
    clock = np.arange(230) * period + 0.25 * period
    with pytest.raises(ValueError):
        measure.phase_error_per_cycle(np.delete(clock, 50), reference_edges, RATIO, REFERENCE)


def test_percent_difference_is_against_the_reference():
    assert measure.percent_difference(1.2, 1.0) == pytest.approx(20.0)
    assert measure.percent_difference(1.0, 1.2) == pytest.approx(100 / 6)
    assert measure.percent_difference(-0.9, -1.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        measure.percent_difference(1.0, 0.0)


# Power

def test_power_of_a_rippled_supply_current():
    time = uneven_grid(100e-9, 50)
    voltage = np.full(time.size, 1.8)
    current = -(5e-3 + 1e-3 * np.sin(2 * math.pi * REFERENCE * time))

    assert measure.mean_power(time, voltage, current) == pytest.approx(-9e-3, rel=1e-4)


def test_power_over_part_of_the_record():
    time = np.array([0.0, 10e-9, 10.001e-9, 20e-9])
    voltage = np.full(4, 1.8)
    current = np.array([10e-3, 10e-3, 2e-3, 2e-3])

    assert measure.mean_power(time, voltage, current, 12e-9, 20e-9) == pytest.approx(3.6e-3, rel=1e-9)
    assert measure.mean_power(time, voltage, current, 5e-9, 15e-9) == pytest.approx(10.8e-3, rel=1e-3)
    with pytest.raises(ValueError):
        measure.mean_power(time, voltage, current, 5e-9, 25e-9)


# Worst of several

@pytest.mark.parametrize("values, expected", [
    ([47.0, 54.0], 54.0),
    ([54.0, 47.0], 54.0),
    ([46.0, 53.0], 46.0),
    ([53.0, 46.0], 46.0),
])
def test_worst_duty_is_farthest_from_50(values, expected):
    assert measure.worst(values, target=50.0) == expected


@pytest.mark.parametrize("values", [[-40.0, -38.0], [-38.0, -40.0]])
def test_worst_spur_is_the_largest(values):
    assert measure.worst(values) == -38.0
    assert measure.reference_spur({1: values[0], -1: values[1]}) == -38.0


@pytest.mark.parametrize("values", [[0.2, -0.1], [-0.1, 0.2]])
def test_worst_slack_is_the_smallest(values):
    assert measure.worst(values, largest=False) == -0.1


# Loop run measures

def stepped_clock(frequencies, cycle=20e-9, start=1e-9):
    """Return rising edges whose frequency holds frequencies[k] through reference cycle k."""
    edges, time = [], start
    for k, frequency in enumerate(frequencies):
        stop = start + (k + 1) * cycle
        while time < stop:
            edges.append(time)
            time += 1.0 / frequency
    return np.array(edges)


def test_edges_per_cycle_counts_twenty_and_a_missing_edge():
    edges = 0.5e-9 + np.arange(100) / CARRIER
    references = np.arange(6) / REFERENCE
    assert list(measure.edges_per_cycle(edges, references)) == [20] * 5
    assert list(measure.edges_per_cycle(np.delete(edges, 45), references)) == [20, 20, 19, 20, 20]


@pytest.mark.parametrize("frequencies", [[1.001e9, 0.998e9], [0.998e9, 1.001e9]])
def test_interval_frequencies_follow_each_cycle(frequencies):
    edges = stepped_clock(frequencies)
    starts = 1e-9 + np.arange(2) * 20e-9
    found = measure.interval_frequencies(edges, starts, starts + 20e-9)
    assert found == pytest.approx(frequencies, rel=1e-9)


@pytest.mark.parametrize("sense", [-1.0, 1.0])
def test_correction_slope_has_the_size_and_sign_of_the_bank(sense):
    words = np.array([24.0, 30.5, 27.25, 22.0, 25.125])
    frequencies = 1e9 + sense * 0.63e6 * (words - 24.0)
    assert measure.correction_slope(frequencies, words, 2.0) == pytest.approx(sense * 0.63e6, rel=1e-9)


def test_correction_slope_refuses_a_word_that_barely_moved():
    words = np.array([24.0, 24.5, 24.25])
    with pytest.raises(ValueError, match="spans"):
        measure.correction_slope(1e9 - 0.63e6 * words, words, 2.0)


@pytest.mark.parametrize("rows, expected", [([[0.0, 0.9, 1.8], [0.3, 0.05, 1.75]], [1, 1]),
                                            ([[0.3, 0.05, 1.75], [0.0, 0.9, 1.8]], [1, 1]),
                                            ([[0.5, 1.2, 0.0], [1.8, 1.8, 0.0]], [2, 0])])
def test_off_rail_counts_of_each_capture(rows, expected):
    assert list(measure.off_rail_counts(rows, 0.18, 1.62)) == expected


# Missing or garbled input

LOG_LINE = "duty_pct = failed"
TIME = np.linspace(0.0, 10e-9, 101)
WAVE = 0.9 + 0.9 * np.sin(2 * math.pi * CARRIER * TIME)
EDGES = np.arange(40) / CARRIER

GARBLED = {
    "crossings empty": lambda: measure.crossing_times([], []),
    "crossings NaN": lambda: measure.crossing_times(TIME, np.where(TIME > 5e-9, np.nan, WAVE)),
    "crossings lengths": lambda: measure.crossing_times(TIME, WAVE[:-1]),
    "crossings text": lambda: measure.crossing_times(TIME, LOG_LINE),
    "crossings threshold text": lambda: measure.crossing_times(TIME, WAVE, threshold=LOG_LINE),
    "crossings time reversed": lambda: measure.crossing_times(TIME[::-1], WAVE),
    "frequency empty": lambda: measure.mean_frequency([]),
    "frequency one edge": lambda: measure.mean_frequency([1e-9]),
    "frequency None": lambda: measure.mean_frequency(None),
    "frequency unsorted": lambda: measure.mean_frequency([2e-9, 1e-9, 3e-9]),
    "frequency empty window": lambda: measure.mean_frequency(EDGES, 100e-9, 200e-9),
    "periods text items": lambda: measure.periods(["1e-9", "2e-9", LOG_LINE]),
    "duty no falling": lambda: measure.duty_cycle(EDGES, []),
    "duty infinite": lambda: measure.duty_cycle(EDGES, [math.inf]),
    "tie empty": lambda: measure.time_interval_error([], CARRIER, 0.0, 10e-9),
    "tie frequency text": lambda: measure.time_interval_error(EDGES, LOG_LINE, 0.0, 10e-9),
    "tie frequency NaN": lambda: measure.time_interval_error(EDGES, math.nan, 0.0, 10e-9),
    "tie frequency zero": lambda: measure.time_interval_error(EDGES, 0.0, 0.0, 10e-9),
    "tie window missing": lambda: measure.time_interval_error(EDGES, CARRIER, None, 10e-9),
    "tie window reversed": lambda: measure.time_interval_error(EDGES, CARRIER, 10e-9, 0.0),
    "spur edges empty": lambda: measure.spur_levels_from_edges([], CARRIER, REFERENCE, 0.0, CYCLES),
    "spur edges NaN": lambda: measure.spur_levels_from_edges([0.0, math.nan], CARRIER, REFERENCE, 0.0, 1),
    "spur waveform lengths": lambda: measure.spur_levels_from_waveform(TIME, WAVE[:50], CARRIER, REFERENCE, 0.0, 1),
    "spur waveform short": lambda: measure.spur_levels_from_waveform(TIME, WAVE, CARRIER, REFERENCE, 0.0, 1),
    "spur cycles text": lambda: measure.spur_levels_from_waveform(TIME, WAVE, CARRIER, REFERENCE, 0.0, LOG_LINE),
    "spur table empty": lambda: measure.reference_spur({}),
    "spur table NaN": lambda: measure.reference_spur({1: math.nan}),
    "step empty": lambda: measure.step_response([], [], 0.2, 0.0),
    "step lengths": lambda: measure.step_response(EDGES, EDGES[:-1], 0.2, 0.0),
    "step zero": lambda: measure.step_response(EDGES, EDGES, 0.0, 0.0),
    "step text": lambda: measure.step_response(EDGES, EDGES, LOG_LINE, 0.0),
    "phase error empty": lambda: measure.phase_error_per_cycle([], EDGES, RATIO, REFERENCE),
    "phase error ratio text": lambda: measure.phase_error_per_cycle(EDGES, EDGES, LOG_LINE, REFERENCE),
    "difference NaN": lambda: measure.percent_difference(math.nan, 1.0),
    "difference text": lambda: measure.percent_difference(LOG_LINE, 1.0),
    "power empty": lambda: measure.mean_power([], [], []),
    "power lengths": lambda: measure.mean_power(TIME, WAVE, WAVE[:-1]),
    "power NaN": lambda: measure.mean_power(TIME, WAVE, np.full(TIME.size, np.nan)),
    "power text": lambda: measure.mean_power(TIME, WAVE, LOG_LINE),
    "cycle counts one reference": lambda: measure.edges_per_cycle(EDGES, [1e-9]),
    "cycle counts unsorted": lambda: measure.edges_per_cycle(EDGES[::-1], [0.0, 20e-9]),
    "intervals lengths": lambda: measure.interval_frequencies(EDGES, [0.0, 20e-9], [10e-9]),
    "intervals empty window": lambda: measure.interval_frequencies(EDGES, [100e-9], [120e-9]),
    "slope lengths": lambda: measure.correction_slope([1e9, 1e9, 1e9], [1.0, 5.0], 2.0),
    "slope text": lambda: measure.correction_slope(LOG_LINE, [1.0, 3.0, 5.0], 2.0),
    "slope NaN": lambda: measure.correction_slope([1e9, math.nan, 1e9], [1.0, 3.0, 5.0], 2.0),
    "slope span zero": lambda: measure.correction_slope([1e9, 1e9, 1e9], [1.0, 3.0, 5.0], 0.0),
    "off rail text": lambda: measure.off_rail_counts(LOG_LINE, 0.18, 1.62),
    "off rail flat": lambda: measure.off_rail_counts([0.0, 0.9], 0.18, 1.62),
    "off rail NaN": lambda: measure.off_rail_counts([[0.0, math.nan]], 0.18, 1.62),
    "off rail reversed": lambda: measure.off_rail_counts([[0.0, 0.9]], 1.62, 0.18),
    "worst empty": lambda: measure.worst([]),
    "worst NaN": lambda: measure.worst([47.0, math.nan]),
    "worst nested": lambda: measure.worst([[47.0, 53.0]]),
    "worst target text": lambda: measure.worst([47.0, 53.0], target=LOG_LINE),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_input_raises(name):
    with pytest.raises(ValueError):
        GARBLED[name]()
