"""Edge model and jitter window tests"""

import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from model import equations
from model.edge import EdgeModel
from model.windows import jitter_windows

# Hand-made typical record from the first loop's recorded figures
CASE = Path(__file__).parent / "cases" / "record_hand_typical.json"
FREF = 50e6


def record(**changes):
    fields = json.loads(CASE.read_text())
    fields.update(changes)
    return types.SimpleNamespace(**fields)


def quiet(**changes):
    """The hand-made record with every dither disturbance zero."""
    silent = {name: [0.0] * 32 for name in ("disturbance", "disturbance_falling", "disturbance_clock")}
    silent.update(changes)
    return record(**silent)


def decode_rise(word):
    """Lowest tap reading 1 with a 0 behind it, as the decoder takes a rising edge."""
    bits = [(word >> i) & 1 for i in range(112)]
    for i in range(111):
        if bits[i] and not bits[i + 1]:
            return i
    raise AssertionError("no rising edge in the word")


def test_free_running_frequency():
    for coarse, units, expected in ((40, 32, 1.0e9), (32, 32, 1089743590.0), (40, 40, 1 / (1e-9 + 8 * 0.63e6 / 1e18))):
        model = EdgeModel(quiet())
        model.set_controls(coarse, units, 0, 32)
        model.run_until(2e-6)
        measured = (len(model.rising_edges) - 1) / (model.rising_edges[-1] - model.rising_edges[0])
        print(f"coarse {coarse}, units {units}: {measured / 1e9:.6f} GHz, expected {expected / 1e9:.6f}")
        assert measured == pytest.approx(expected, rel=1e-6)

    # A higher tracking word must slow the ring by about k_track a unit
    assert model.frequency(40, 33) - model.frequency(40, 32) == pytest.approx(-0.63e6, rel=0.01)


def test_frequency_offset_and_drift_hooks():
    model = EdgeModel(quiet(), frequency_offset=2e6)
    model.run_until(1e-6)
    edges = model.rising_edges
    assert (len(edges) - 1) / (edges[-1] - edges[0]) == pytest.approx(1.002e9, rel=1e-6)

    model = EdgeModel(quiet(), frequency_drift=1e12)
    model.run_until(2e-6)
    periods = np.diff(model.rising_edges)
    assert 1 / periods[-1] - 1 / periods[0] == pytest.approx(2e6, rel=0.01)


@pytest.mark.parametrize("before", [0.2e-9, 0.55e-9, 0.9e-9])
def test_tdc_word_decodes_a_known_edge(before):
    model = EdgeModel(record())
    edges = model._edges_after(model._rising, 50e-9, 1)
    fref = edges[0] + before
    rise = decode_rise(model.tdc_word(fref))

    # The chain sees CKV tdc_offset cycles late, so the edge sits that much further back in the word
    taps = model.taps
    seen = fref - model.tdc_delay - 0.5 * (taps[rise] + taps[rise + 1])
    print(f"edge {before * 1e12:.0f} ps before FREF: rise index {rise}, decoded edge off by {(seen - edges[0]) * 1e12:.2f} ps")
    assert abs(seen - edges[0]) <= 0.5 * 16.76e-12 + 1e-15
    assert rise == pytest.approx((before - 0.096e-9) / 16.38e-12, abs=1)


def decode_fall(word):
    """Lowest tap reading 0 with a 1 behind it, where a CKV falling edge sits."""
    bits = [(word >> i) & 1 for i in range(112)]
    for i in range(111):
        if not bits[i] and bits[i + 1]:
            return i
    raise AssertionError("no falling edge in the word")


@pytest.mark.parametrize("rise_bin, fall_bin", [(16e-12, 20e-12), (20e-12, 16e-12)])
def test_falling_edges_run_on_their_own_bins(rise_bin, fall_bin):
    model = EdgeModel(quiet(bins=[rise_bin] * 111, bins_falling=[fall_bin] * 111))
    rise = model._edges_after(model._rising, 50e-9, 1)[0]
    fall = model._edges_after(model._falling, rise, 1)[0]
    fref = fall + 0.3e-9
    word = model.tdc_word(fref)
    view = fref - model.tdc_delay
    print(f"rising bins {rise_bin * 1e12:.0f} ps, falling {fall_bin * 1e12:.0f} ps: "
          f"rise at tap {decode_rise(word)}, fall at tap {decode_fall(word)}")
    assert decode_rise(word) == math.floor((view - rise) / rise_bin)
    assert decode_fall(word) == math.floor((view - fall) / fall_bin)


def test_falling_bins_default_to_the_rising_bins():
    plain = EdgeModel(record())
    for changes in ({"bins_falling": []}, {"bins_falling": record().bins}):
        model = EdgeModel(record(**changes))
        for k in range(5):
            fref = 40e-9 + k * 0.137e-9
            assert model.tdc_word(fref) == plain.tdc_word(fref)
    for bins in ([16e-12] * 110, [16e-12] * 110 + [-1e-12], [float("nan")] * 111, "16 ps"):
        with pytest.raises(ValueError):
            EdgeModel(record(bins_falling=bins))


def test_count_steps_by_ratio_in_lock():
    model = EdgeModel(record())
    first = model._edges_after(model._rising, 30e-9, 1)[0]
    counts = []
    for k in range(40):
        fref = first - 0.25e-9 + k / FREF
        model.tdc_word(fref)
        counts.append(model.retimed_count(fref))
    steps = np.mod(np.diff(counts), 64)
    print("count steps", steps)
    assert np.all(steps == 20)

    # One extra count shows once, and a bad hook fails
    model.retimer_extra = 1
    assert np.mod(model.retimed_count(first - 0.25e-9 + 40 / FREF) - counts[-1], 64) == 21
    with pytest.raises(ValueError):
        model.retimed_count(first - 0.25e-9 + 41 / FREF, extra=2)


def test_count_follows_fref_phase():
    # FREF in the CKV high phase gives the count after one more rise than in the low phase, per the retimer
    model = EdgeModel(record(retimer_lag=0.0, tdc_offset=0.0))
    rise = model._edges_after(model._rising, 30e-9, 1)[0]
    high = model.retimed_count(rise + 0.2e-9)
    low = model.retimed_count(rise + 20e-9 + 0.7e-9)
    assert (low - high) % 64 == 21

    # R counts the rises up to FREF, 30 at 30.2 ns and 50 at 50.7 ns
    assert (high, low) == (31, 52)


@pytest.mark.parametrize("fraction", [1, 3, 7])
def test_modulator_mean(fraction):
    model = EdgeModel(record())
    model.set_controls(40, 32, fraction, 32)
    model.run_until(4e-6)
    mean = model.dither_mean(0.5e-6, 4e-6)
    print(f"f = {fraction}: mean d {mean:.5f}")
    assert mean == pytest.approx(fraction / 8, abs=2e-3)


def test_word_change_reaches_d_after_the_modulator():
    # f changes at 100 ns and only reaches d after a CKD edge with the flyback delay of the code in use
    model = EdgeModel(record())
    model.set_controls(40, 32, 0, 63)
    model.set_controls(40, 32, 4, 63, time=100e-9)
    model.run_until(200e-9)
    first = model.dither_updates[0] - 100e-9
    print(f"first d change {first * 1e9:.3f} ns after the word")
    assert model.record.flyback_delays[63] < first < model.record.flyback_delays[63] + 3 * 4e-9


def test_disturbance_repeats_with_the_dco_period():
    model = EdgeModel(record())
    cell = model.flyback[1] - model.flyback[0]
    codes_a_period = 1e-9 / cell
    values = np.array([model.disturbance_at(model.landing_phase(code)) for code in range(64)])

    # Against code, the disturbance is periodic with one DCO period of line delay
    spectrum = np.abs(np.fft.rfft(values - values.mean(), 64 * 16))
    peak = np.argmax(spectrum) / (64 * 16)
    print(f"disturbance repeats every {1 / peak:.2f} codes, a DCO period is {codes_a_period:.2f} codes")
    assert 1 / peak == pytest.approx(codes_a_period, rel=0.05)


def test_disturbance_moves_the_edges():
    # The first 0 to 1 change of d delays the ring by the disturbance at its landing phase
    silent = EdgeModel(quiet())
    loud = EdgeModel(quiet(disturbance=record().disturbance))
    for model in (silent, loud):
        model.set_controls(40, 32, 4, 0)
        model.run_until(100e-9)
    first = loud.dither_updates[0]
    after = lambda model: model.rising_edges[model.rising_edges > first][0]
    step = loud.disturbance_at(loud.landing_phase(0))
    shift = after(loud) - after(silent)
    print(f"step {step * 1e12:.4f} ps at phase {loud.landing_phase(0):.3f}, next edge moved {shift * 1e12:.4f} ps")
    assert abs(step) > 1e-12
    assert shift == pytest.approx(step, abs=1e-16)

    # Flat rise and fall steps of opposite sign leave the step of the last change
    flat = EdgeModel(quiet(disturbance=[1.5e-12] * 32, disturbance_falling=[-1.5e-12] * 32))
    reference = EdgeModel(quiet())
    for model in (flat, reference):
        model.set_controls(40, 32, 4, 0)
        model.run_until(1e-6)
    expected = 1.5e-12 if flat.dither else 0.0
    assert flat.rising_edges[-1] - reference.rising_edges[-1] == pytest.approx(expected, abs=1e-16)

    # Rise and fall steps of the same sign add up at every change
    same = EdgeModel(quiet(disturbance=[1.0e-12] * 32, disturbance_falling=[1.0e-12] * 32))
    same.set_controls(40, 32, 4, 0)
    same.run_until(1e-6)
    changes = len(same.dither_updates)
    assert same.rising_edges[-1] - reference.rising_edges[-1] == pytest.approx(changes * 1e-12, abs=1e-15)


def test_clock_step_lengthens_the_mean_period():
    # With f = 0 d never changes, and each CKD edge alone delays the ring by the clock step at its landing phase
    model = EdgeModel(record())
    model.set_controls(40, 32, 0, 10)
    model.run_until(2e-6)
    assert len(model.dither_updates) == 0
    step = model.disturbance_at(model.landing_phase(10), "clock")
    edges = model.rising_edges[model.rising_edges > 0.1e-6]
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    print(f"clock step {step * 1e12:.4f} ps, period {period * 1e12:.4f} ps")
    assert abs(step) > 0.1e-12
    assert period - 1e-9 == pytest.approx(step / 4, rel=0.02)


def test_state_continues_the_run():
    whole = EdgeModel(record())
    whole.set_controls(40, 30, 5, 17)
    whole.run_until(300e-9)
    saved = whole.state()
    whole.run_until(600e-9)
    resumed = EdgeModel.from_state(record(), saved)
    resumed.run_until(600e-9)
    later = whole.rising_edges[whole.rising_edges > 300e-9]
    assert len(resumed.rising_edges) == len(later)
    assert np.max(np.abs(resumed.rising_edges - later)) < 1e-15
    assert resumed.retimed_count(550e-9) == whole.retimed_count(550e-9)


def test_bad_records_and_controls_fail():
    for changes in ({"f_mid": None}, {"k_track": "0.6 MHz"}, {"flyback_delays": [1e-9] * 63},
                    {"coarse_frequencies": [1e9, 1.1e9, 0.9e9, 0.8e9, 0.7e9]}, {"disturbance": [0.0] * 5},
                    {"bins": [float("nan")] * 111}, {"disturbance_falling": []}, {"disturbance_clock": []}, {"disturbance_clock": [0.0] * 5},
                    {"divider_delay": "85 ps"}):
        with pytest.raises(ValueError):
            EdgeModel(record(**changes))
    for name in ("retimer_lag", "disturbance_falling", "disturbance_clock", "divider_delay"):
        fields = json.loads(CASE.read_text())
        del fields[name]
        with pytest.raises(ValueError):
            EdgeModel(types.SimpleNamespace(**fields))
    model = EdgeModel(record())
    for controls in ((128, 32, 0, 0), (40, 64, 0, 0), (40, 32, 8, 0), (40, 32, 0, 64), (40, 32.5, 0, 0)):
        with pytest.raises(ValueError):
            model.set_controls(*controls)


def test_closed_with_the_logic_timing_it_settles_like_the_equations():
    # Close a proportional loop on the ideal CKV phase, with the word from FREF edge k applied 1.5 cycles later
    step, step_cycle, cycles = 0.4, 40, 110
    gains = equations.applied_gains(equations.ALPHA_COMPARISON, 0, 0.63e6)
    model = EdgeModel(record(disturbance=[0.0] * 32))
    centre = 32.0 + (model.dco.f_mid - 1e9) / 0.63e6
    words, errors, times = [], [], []
    for k in range(cycles):
        fref = 20.25e-9 + k / FREF + (step * 1e-9 if k >= step_cycle else 0.0)
        if k >= 2:
            word = min(max(words[k - 2], 0.0), 63.875)
            model.set_controls(40, int(word), int(word % 1 * 8), 32, time=fref - 0.5 / FREF)
        model.run_until(fref)
        edges = model.rising_edges
        phase = len(edges) + (fref - edges[-1]) * 1e9
        errors.append(k * 20 + 20.25 - phase)
        words.append(centre - gains.alpha_units * errors[-1])
        times.append(fref)
    # A later FREF edge finds CKV further on, so PHE steps down by the step
    measured = bench_step(times[20:], errors[20:], -step, times[step_cycle])
    predicted = equations.settling(gains, step)
    print(f"edge model {measured[0] * 1e9:.1f} ns, {measured[1]:.3f}; equations {predicted[0] * 1e9:.1f} ns, {predicted[1]:.3f}")
    assert measured[0] == pytest.approx(predicted[0], rel=0.1)
    assert measured[1] == pytest.approx(predicted[1], abs=0.05)


def bench_step(times, errors, step, step_time):
    from benches import measure
    result = measure.step_response(np.array(times), np.array(errors), step, step_time)
    return result.settling_time, result.peak_error


# Jitter windows

def clock(duration, frequency=1e9, offset=0.25e-9, modulation=None):
    index = np.arange(int(duration * frequency) + 2)
    ideal = offset + index / 1e9
    times = offset + index / frequency
    return times if modulation is None else times + modulation(ideal)


def test_ideal_clock_has_no_jitter():
    result = jitter_windows(clock(3e-6), 20, 0.0, 3e-6)
    assert len(result.starts) == 126
    assert result.worst < 1e-15


def test_frequency_offset_is_not_removed():
    # The measure removes the mean time offset only, so 20 ppm shows as a 10 ps ramp in 0.5 us
    result = jitter_windows(clock(3e-6, 1e9 * (1 + 20e-6)), 20, 0.0, 3e-6)
    print(f"20 ppm: median {result.median * 1e12:.3f} ps, {result.frequency_error_ppm[0]:.2f} ppm")
    assert result.median == pytest.approx(20e-6 * 499e-9, rel=0.01)
    assert result.frequency_error_ppm[0] == pytest.approx(20.0, rel=1e-3)


def test_sinusoidal_modulation():
    result = jitter_windows(clock(3e-6, modulation=lambda t: 4e-12 * np.sin(2 * np.pi * 10e6 * t)), 20, 0.0, 3e-6)
    print(f"4 ps sine: median {result.median * 1e12:.3f} ps, worst {result.worst * 1e12:.3f} ps")
    assert result.median == pytest.approx(8e-12, rel=0.01)
    assert result.worst == pytest.approx(8e-12, rel=0.01)


@pytest.mark.parametrize("first, second", [(3e-12, 6e-12), (6e-12, 3e-12)])
def test_worst_window_in_both_orders(first, second):
    def bursts(t):
        amplitude = np.where(t < 2e-6, first, np.where(t >= 4e-6, second, 0.0))
        return amplitude * np.sin(2 * np.pi * 10e6 * t)

    result = jitter_windows(clock(6e-6, modulation=bursts), 20, 0.0, 6e-6)
    print(f"bursts {first * 1e12:.0f} then {second * 1e12:.0f} ps: worst {result.worst * 1e12:.3f} ps "
          f"at {result.worst_start * 1e6:.2f} us, median {result.median * 1e12:.3f} ps")
    assert result.worst == pytest.approx(2 * max(first, second), rel=0.02)
    if first > second:
        assert result.worst_start < 2e-6
    else:
        assert result.worst_start + 0.5e-6 > 4e-6


def test_bad_edges_fail():
    edges = clock(3e-6)
    with pytest.raises(ValueError):
        jitter_windows(np.delete(edges, 1500), 20, 0.0, 3e-6)
    garbled = edges.copy()
    garbled[100] = np.nan
    for bad in (garbled, None, "edges", edges[:2]):
        with pytest.raises(ValueError):
            jitter_windows(bad, 20, 0.0, 3e-6)
    with pytest.raises(ValueError):
        jitter_windows(edges, 20, 0.0, 0.4e-6)
    with pytest.raises(ValueError):
        jitter_windows(edges, 20, 0.0, 5e-6)
