"""Loop bench measurement tests"""

import types

import numpy as np
import pytest

from benches import loop, loopdeck, loopfigures, measure
from benches.loopdeck import SimulationError

REFERENCE = 50e6


def corner():
    return types.SimpleNamespace(fnom=1e9, ratio=20, vdd=1.8)


def clock_edges(cycles, offset, step_cycle, step):
    """CKV rising edges locked to FREF, with a phase step in seconds from one reference cycle on."""
    edges = []
    for cycle in range(cycles):
        shift = step if cycle >= step_cycle else 0.0
        edges += [10e-9 + cycle / REFERENCE + k * 1e-9 + offset + shift for k in range(20)]
    return np.array(edges)


# Phase error per reference cycle

@pytest.mark.parametrize("step", [0.1e-9, -0.15e-9])
def test_per_cycle_shows_a_phase_step_with_its_sign(step):
    references = 10e-9 + np.arange(30) / REFERENCE
    clock = clock_edges(30, 0.3e-9, 20, step)
    times, errors = loopfigures.per_cycle(clock, references, corner())
    before = errors[times < references[19]]
    after = errors[times > references[21]]
    assert np.allclose(before, 0.0, atol=1e-6)
    assert np.allclose(after, step * 1e9, atol=1e-6)


def test_per_cycle_takes_the_offset_before_a_step_with_undershoot():
    references = 10e-9 + np.arange(30) / REFERENCE
    clock = clock_edges(30, 0.3e-9, 2, 0.4e-9)
    late = clock >= references[6]
    clock[late] -= 0.55e-9
    with pytest.raises(ValueError):
        loopfigures.per_cycle(clock, references, corner())
    times, errors = loopfigures.per_cycle(clock, references, corner(), before=references[2])
    cycle = np.rint((times - references[0]) * REFERENCE)
    assert np.allclose(errors[cycle < 2], 0.0, atol=1e-6)
    assert np.allclose(errors[(cycle >= 2) & (cycle < 6)], 0.4, atol=1e-6)
    assert np.allclose(errors[cycle >= 6], -0.15, atol=1e-6)


def test_per_cycle_counts_the_cycle_of_the_step_after_it():
    references = 10.0137e-9 + np.arange(12) / REFERENCE + np.where(np.arange(12) >= 2, -0.4e-9, 0.0)
    clock = clock_edges(12, 0.3137e-9, 2, -0.4e-9)
    times, errors = loopfigures.per_cycle(clock, references, corner(), before=references[2])
    assert times[1] == references[2]
    assert np.count_nonzero(times < references[2]) == 1


def test_per_cycle_refuses_a_step_before_every_cycle():
    references = 10e-9 + np.arange(10) / REFERENCE
    with pytest.raises(ValueError):
        loopfigures.per_cycle(clock_edges(10, 0.3e-9, 2, 0.1e-9), references, corner(), before=5e-9)


def test_per_cycle_refuses_a_record_without_edges():
    with pytest.raises((ValueError, IndexError, SimulationError)):
        loopfigures.per_cycle(np.array([]), 10e-9 + np.arange(5) / REFERENCE, corner())


# Correction of the DCO against the tracking word

def word_clock(words, sense, k_track=0.63e6, centre=1e9):
    """clk_out edges whose frequency follows the word held between FREF falling edges."""
    falls = 20e-9 + np.arange(len(words) + 1) / REFERENCE
    edges, time = [], falls[0]
    for k, word in enumerate(words):
        frequency = centre + sense * k_track * (word - 24.0)
        while time < falls[k + 1]:
            edges.append(time)
            time += 1.0 / frequency
    return np.array(edges), falls


WORDS = [24.0, 24.0, 35.4, 31.2, 22.6, 25.9, 24.4, 23.6, 24.2, 24.0]


def test_correction_passes_a_bank_of_the_right_sense():
    clock, falls = word_clock(WORDS, -1.0)
    slope, right = loop.correction(clock, falls, np.array(WORDS), 0.63e6)
    assert right
    assert slope == pytest.approx(-0.63e6, rel=0.02)


@pytest.mark.parametrize("sense", [1.0, 0.0, -3.0, -0.3])
def test_correction_fails_a_bank_of_the_wrong_sense_size_or_none(sense):
    clock, falls = word_clock(WORDS, sense)
    _, right = loop.correction(clock, falls, np.array(WORDS), 0.63e6)
    assert not right


@pytest.mark.parametrize("sense, right", [(-2.2, False), (-1.8, True), (-0.55, True), (-0.45, False)])
def test_correction_holds_the_bank_within_a_factor_of_two(sense, right):
    clock, falls = word_clock(WORDS, sense)
    slope, found = loop.correction(clock, falls, np.array(WORDS), 0.63e6)
    assert slope == pytest.approx(sense * 0.63e6, rel=0.02)
    assert found == right


def test_correction_refuses_a_word_that_never_moved():
    clock, falls = word_clock([24.0] * 10, -1.0)
    with pytest.raises(ValueError):
        loop.correction(clock, falls, np.full(10, 24.0), 0.63e6)


def test_correction_refuses_a_word_list_of_the_wrong_length():
    clock, falls = word_clock(WORDS, -1.0)
    with pytest.raises(ValueError):
        loop.correction(clock, falls, np.array(WORDS[:-1]), 0.63e6)


# Judgement of a whole lock run

RUN_WORDS = [24.0, 24.0, 35.0, 30.0, 20.0, 18.0, 22.0, 26.0, 27.0, 25.0, 24.0, 23.0, 24.0]


def pwl_levels(time, changes, initial):
    """Levels on a time axis that step, with 20 ps ramps, at each (time, level) change."""
    corners, levels, level = [0.0], [initial], initial
    for when, value in changes:
        corners += [when - 10e-12, when + 10e-12]
        levels += [level, value]
        level = value
    return np.interp(time, corners + [1.0], levels + [level])


def synthetic_run(sense, cycles=13, k_track=0.63e6, vdd=1.8, missing=None, lock=(), supplies=None):
    """A raw record of a lock run whose DCO follows the word with the given sense.

    missing drops the clk_out pulse of the first CKV edge after that FREF fall, lock gives (time, level) changes of
    the lock flag, and supplies gives ((vdda, current), (vddd, current)) at the two pins.
    """
    rises = 11e-9 + np.arange(cycles + 1) / REFERENCE
    falls = rises + 0.5 / REFERENCE
    edges, when = [], rises[0] + 0.5e-9 - 10e-9
    while when < rises[-1] + 5e-9:
        held = np.searchsorted(falls, when) - 1
        word = RUN_WORDS[min(max(held, 0), cycles - 1)] if held >= 0 else 24.0
        edges.append(when)
        when += 1.0 / (1e9 + sense * k_track * (word - 24.0))
    edges = np.array(edges)
    shown = edges if missing is None else np.delete(edges, np.searchsorted(edges, falls[missing]))

    corners = np.concatenate([edges, edges + 0.5e-9, rises, falls, falls[:-1] + 10e-12, [when for when, _ in lock]])
    time = np.unique(np.concatenate([[0.0, rises[-1] + 6e-9], corners - 10e-12, corners + 10e-12]))

    def pulses(times):
        return pwl_levels(time, [(t, level) for edge in times for t, level in ((edge, vdd), (edge + 0.5e-9, 0.0))], 0.0)

    (supply_a, current_a), (supply_d, current_d) = supplies or ((vdd, 3.3e-3), (vdd, 3.3e-3))
    fref = pwl_levels(time, [(t, level) for rise, fall in zip(rises, falls) for t, level in ((rise, vdd), (fall, 0.0))], 0.0)
    raw = {"time": time, "v(clk_out)": pulses(shown), "v(xtop.ckv)": pulses(edges), "v(fref)": fref,
           "v(lock)": pwl_levels(time, [(when, vdd * level) for when, level in lock], 0.0),
           "v(pina)": np.full(time.size, supply_a), "v(pind)": np.full(time.size, supply_d),
           "i(vsupplya)": np.full(time.size, -current_a), "i(vsupplyd)": np.full(time.size, -current_d)}
    for name in [f"phe{i}" for i in range(16)] + [f"cv{i}" for i in range(6)] + [f"q{i}" for i in range(112)]:
        raw[f"v({name})"] = np.zeros(time.size)
    raw["v(q7)"] = np.full(time.size, 0.9)
    for i in range(63):
        raw[f"v(t{i})"] = pwl_levels(time, [(fall, vdd * (word > i)) for fall, word in zip(falls, RUN_WORDS)], vdd * (i < 24))
    for i in range(3):
        raw[f"v(f{i})"] = np.zeros(time.size)
    return raw


def test_lock_run_of_the_right_sense_is_locked():
    record = types.SimpleNamespace(k_track=0.63e6)
    result = loop.analyse_lock_run(synthetic_run(-1.0), corner(), record, 13, False)
    assert result["locked"]
    assert result["power"] == pytest.approx(2 * 1.8 * 3.3e-3, rel=1e-6)
    assert len(result["references"]) == 14


def test_lock_run_of_the_wrong_sense_is_not_locked():
    record = types.SimpleNamespace(k_track=0.63e6)
    assert not loop.analyse_lock_run(synthetic_run(1.0), corner(), record, 13, False)["locked"]


def test_lock_run_with_a_missing_reference_edge_fails():
    record = types.SimpleNamespace(k_track=0.63e6)
    with pytest.raises(SimulationError):
        loop.analyse_lock_run(synthetic_run(-1.0), corner(), record, 14, False)


def test_whole_lock_run_needs_the_lock_flag():
    record = types.SimpleNamespace(k_track=0.63e6)
    assert not loop.analyse_lock_run(synthetic_run(-1.0), corner(), record, 13, True)["locked"]


def test_lock_run_with_one_clk_out_edge_removed_is_not_locked():
    # Drop the pulse in the nanosecond after a FREF fall, which the correction skips, so only the count sees it
    record = types.SimpleNamespace(k_track=0.63e6)
    raw = synthetic_run(-1.0, missing=5)
    assert not loop.analyse_lock_run(raw, corner(), record, 13, False)["locked"]
    clock = measure.crossing_times(raw["time"], raw["v(clk_out)"], 0.9)
    falls = measure.crossing_times(raw["time"], raw["v(fref)"], 0.9, "falling")[:len(RUN_WORDS) + 1]
    assert loop.correction(clock, falls, np.array(RUN_WORDS), 0.63e6)[1]


LOCK_CYCLE = 11e-9 + np.arange(14) / REFERENCE + 1e-9


def test_whole_lock_run_with_the_flag_set_and_held_is_locked():
    record = types.SimpleNamespace(k_track=0.63e6)
    raw = synthetic_run(-1.0, lock=[(LOCK_CYCLE[3], 1)])
    assert loop.analyse_lock_run(raw, corner(), record, 13, True)["locked"]


def test_whole_lock_run_whose_flag_rises_and_falls_is_not_locked():
    record = types.SimpleNamespace(k_track=0.63e6)
    raw = synthetic_run(-1.0, lock=[(LOCK_CYCLE[3], 1), (LOCK_CYCLE[9], 0)])
    assert not loop.analyse_lock_run(raw, corner(), record, 13, True)["locked"]


# Supply power of the two pins

@pytest.mark.parametrize("supplies", [((1.8, 3.3e-3), (1.71, 1.1e-3)), ((1.71, 1.1e-3), (1.8, 3.3e-3))])
def test_supply_power_sums_each_pin_at_its_own_voltage(supplies):
    # Counting one pin twice gives 11.88 or 3.76 mW, and one current at the other pin's voltage 7.92 or 7.72 mW
    raw = synthetic_run(-1.0, supplies=supplies)
    expected = 3.3e-3 * 1.8 + 1.1e-3 * 1.71
    assert loop.supply_power(raw, 20e-9, 200e-9) == pytest.approx(expected, rel=1e-9)
    record = types.SimpleNamespace(k_track=0.63e6)
    assert loop.analyse_lock_run(raw, corner(), record, 13, False)["power"] == pytest.approx(expected, rel=1e-9)


def test_supply_power_refuses_a_missing_pin():
    raw = synthetic_run(-1.0)
    del raw["i(vsupplyd)"]
    with pytest.raises(KeyError):
        loop.supply_power(raw, 20e-9, 200e-9)


def test_tracking_word_reads_the_bank_nodes_as_bits():
    raw = {"time": np.array([0.0, 1e-9])}
    for i in range(63):
        raw[f"v(t{i})"] = np.array([1.78 if i < 23 else 0.02, 1.75 if i < 30 else 0.06])
    for i, bit in enumerate([1, 0, 1]):
        raw[f"v(f{i})"] = np.array([1.8 * bit, 0.0])
    assert list(loopdeck.tracking_word(raw, np.array([0.0, 1e-9]), 0.9)) == [23.625, 30.0]
    del raw["v(f2)"]
    with pytest.raises(KeyError):
        loopdeck.tracking_word(raw, np.array([0.0]), 0.9)


# Start phase and step direction

@pytest.mark.parametrize("seen", [0.15, 0.72])
def test_phase_before_rise_of_a_known_clock(seen):
    edges = 0.5e-9 + np.arange(40) * 1.002e-9
    fref = edges[20] - seen * 1.002e-9
    assert loop.phase_before_rise(edges, fref) == pytest.approx(seen, abs=1e-9)


def test_phase_before_rise_refuses_an_edge_past_the_record():
    edges = np.arange(10) * 1e-9
    with pytest.raises(SimulationError):
        loop.phase_before_rise(edges, 20e-9)


@pytest.mark.parametrize("before_rise, expected", [(0.15, -0.4), (0.5, -0.4), (0.62, 0.4), (0.9, 0.4)])
def test_step_direction_keeps_fref_inside_its_ckv_cycle(before_rise, expected):
    step = loop.step_direction(before_rise, 0.4, 0.05)
    assert step == expected
    after = before_rise - step
    assert 0.0 < after < 1.0


def test_step_direction_refuses_a_step_that_crosses_a_rise_either_way():
    with pytest.raises(SimulationError):
        loop.step_direction(0.5, 0.6, 0.05)


# Reset values of the logic

def record(**changes):
    values = dict(f_mid=1.0089e9, k_track=0.63e6, stage=16.4e-12, coarse=40, retimer_lag=6.4)
    values.update(changes)
    return types.SimpleNamespace(**values)


def comparison(values):
    return loop.reset_values(values, corner(), 92, 0, 32)


def test_reset_values_start_the_logic_at_the_target():
    reset = comparison(record())
    assert reset["INTEG_RESET"] == round((32 + 8.9e6 / 0.63e6) * 1024)
    assert reset["PERIOD_RESET"] == round(16 / 16.4e-3)
    assert reset["GAIN_RESET"] == round(0.63e6 / REFERENCE * 8192)
    assert reset["WINDOW_RESET"] == (2 << 5) | 6
    assert reset["ALPHA_ACQ_RESET"] == 92 and reset["RHO_ACQ_RESET"] == 0
    assert reset["CONTROL_RESET"] & 0b0100


def test_reset_values_take_the_model_state_when_given():
    reset = loop.reset_values(record(), corner(), 32, 8, 17, integrator=30.375, coarse=41)
    assert reset["INTEG_RESET"] == round(30.375 * 1024)
    assert reset["COARSE_RESET"] == 41 and reset["DELAY_RESET"] == 17
    assert reset["ALPHA_TRK_RESET"] == 32 and reset["RHO_TRK_RESET"] == 8


def test_reset_values_refuse_a_model_state_near_a_bank_end():
    with pytest.raises(SimulationError):
        loop.reset_values(record(), corner(), 32, 8, 17, integrator=2.0, coarse=41)


def test_reset_values_take_a_negative_lag_in_five_bits():
    assert comparison(record(retimer_lag=-3.0))["WINDOW_RESET"] == (2 << 5) | 29


@pytest.mark.parametrize("changes", [{"f_mid": 1.03e9}, {"f_mid": 0.97e9}, {"stage": 1e-13}, {"k_track": 2e6},
                                     {"retimer_lag": 17.0}])
def test_reset_values_refuse_presets_outside_their_registers(changes):
    with pytest.raises(SimulationError):
        comparison(record(**changes))


def test_defines_carry_every_reset_value():
    reset = comparison(record())
    found = loop.defines(reset)
    assert found["PRESET_ALPHA_ACQ"] == 92
    assert found["PRESET_ENABLE"] == 1
    assert len(found) == len(reset)
    assert not any(name in found for name in ("PRESET_ALPHA", "PRESET_RHO"))


# Window figures

def window_edges(ppm=0.0, depth=0.0, count=400):
    """clk_out edges at 1 GHz shifted by ppm, with a sinusoidal phase modulation at FREF of the given depth."""
    ideal = np.arange(count) / 1e9
    return 5e-9 + ideal / (1 + ppm * 1e-6) + depth / (2 * np.pi * 1e9) * np.sin(2 * np.pi * REFERENCE * ideal)


def test_window_figures_of_a_modulated_clock():
    edges = window_edges(depth=0.05)
    figures = loop.window_figures(edges, 20e-9, 8, 1e9, 1e9)
    assert figures["tie"] == pytest.approx(2 * 0.05 / (2 * np.pi * 1e9), rel=0.02)
    assert figures["spur"] == pytest.approx(20 * np.log10(0.05 / 2), abs=0.1)


def test_window_figures_remove_a_frequency_offset_that_the_model_shares():
    edges = window_edges(ppm=300.0)
    figures = loop.window_figures(edges, 20e-9, 8, 1e9, 1e9 * (1 + 250e-6))
    assert figures["ppm"] == pytest.approx(300.0, abs=1.0)
    assert figures["offset"] == pytest.approx(50.0, abs=1.0)
    assert figures["spur"] < -100.0


@pytest.mark.parametrize("model_ppm", [-110.0, 110.0])
def test_window_figures_refuse_a_window_off_the_model(model_ppm):
    with pytest.raises(SimulationError):
        loop.window_figures(window_edges(), 20e-9, 8, 1e9, 1e9 * (1 + model_ppm * 1e-6))


def test_window_figures_refuse_a_missing_edge():
    edges = np.delete(window_edges(), 100)
    with pytest.raises((SimulationError, ValueError)):
        loop.window_figures(edges, 20e-9, 8, 1e9, 1e9)


# Deck and log plumbing

def test_aligned_reference_keeps_the_point_count_of_its_placeholder():
    corner_at = types.SimpleNamespace(fnom=1e9, vdd=1.8)
    points = loopdeck.reference_points(3)
    source, control = loopdeck.aligned_reference(corner_at, points, 10e-9, 100e-9, 0.35)
    placeholder = source.split("pwl(")[1].split(")")[0].split()
    altered = control[-1].split("= [")[1].split("]")[0].split()
    assert len(placeholder) == len(altered) == 2 * (len(points) + 1)
    assert "let first = ckv_last + 6.500000e-10" in control


@pytest.mark.parametrize("step", [0.4e-9, -0.4e-9])
def test_reference_points_move_every_edge_from_the_step_on(step):
    points = loopdeck.reference_points(4, step_cycle=2, step=step)
    rises = [time for time, high in points[1::4]]
    assert np.diff(rises) == pytest.approx([20e-9, 20e-9 + step, 20e-9, 20e-9])


RUSAGE = """Total iterations = 90461
Transient iterations = 90190
Transient timepoints = 22410
Accepted timepoints = 22331
Rejected timepoints = 79
"""


def test_statistics_read_the_last_rusage_report():
    found = loopdeck.statistics("Transient timepoints = 5\nAccepted timepoints = 5\nRejected timepoints = 0\n" + RUSAGE)
    assert found == {"points": 22410, "accepted": 22331, "rejected": 79, "iterations": 90190}


@pytest.mark.parametrize("text", ["", RUSAGE.replace("Rejected timepoints = 79\n", ""),
                                  RUSAGE.replace("= 79", "= 80"), RUSAGE.replace("= 79", "= many")])
def test_statistics_refuse_a_missing_or_garbled_report(text):
    with pytest.raises(SimulationError):
        loopdeck.statistics(text)


def window_run(depth, lead_shift, cycles=10, ppm=0.0):
    """A window run's record: clk_out at 1 GHz modulated at FREF from cycle 2, shifted by lead_shift before it."""
    rises = 11e-9 + np.arange(cycles + 1) / REFERENCE
    ideal = rises[0] - 3.3e-9 + np.arange(int((cycles + 0.5) * 20) + 6) / 1e9 / (1 + ppm * 1e-6)
    edges = ideal + depth / (2 * np.pi * 1e9) * np.sin(2 * np.pi * REFERENCE * (ideal - rises[2]))
    edges = np.where(ideal < rises[2] - 0.5e-9, ideal + lead_shift, edges)
    time = np.unique(np.concatenate([[0.0, rises[-1] + 6e-9]] + [when + offset for when in (edges, edges + 0.5e-9)
                                                                 for offset in (-10e-12, 10e-12)]
                                    + [rises - 10e-12, rises + 10e-12, rises + 10e-9 - 10e-12, rises + 10e-9 + 10e-12]))
    raw = {"time": time,
           "v(clk_out)": pwl_levels(time, [(t, level) for edge in edges for t, level in ((edge, 1.8), (edge + 0.5e-9, 0.0))], 0.0),
           "v(fref)": pwl_levels(time, [(t, level) for rise in rises for t, level in ((rise, 1.8), (rise + 10e-9, 0.0))], 0.0),
           "v(pina)": np.full(time.size, 1.8), "v(pind)": np.full(time.size, 1.71),
           "i(vsupplya)": np.full(time.size, -3.3e-3), "i(vsupplyd)": np.full(time.size, -1.1e-3)}
    for i in range(16):
        raw[f"v(phe{i})"] = np.zeros(time.size)
    return raw


def model_window(cycles=10):
    """A model run at 1 GHz exactly whose FREF edges put the transistor window's first cycle at 51 ns."""
    time = 11e-9 + (np.arange(loop.MODEL_LEAD + cycles + 1) - loop.MODEL_LEAD) / REFERENCE
    return types.SimpleNamespace(time=time, edges=time[0] - 3e-9 + np.arange(20 * (loop.MODEL_LEAD + cycles + 1)) / 1e9)


def test_window_run_is_judged_from_its_third_cycle():
    # A 40 ps shift of the two lead cycles reads as 40 ps or more of TIE if the window starts early
    depth = 0.05
    result = loop.analyse_window_run(window_run(depth, 40e-12), corner(), 10, model_window())
    assert result["tie"] == pytest.approx(2 * depth / (2 * np.pi * 1e9), rel=0.02)
    assert result["spur"] == pytest.approx(20 * np.log10(depth / 2), abs=0.1)
    assert result["power"] == pytest.approx(3.3e-3 * 1.8 + 1.1e-3 * 1.71, rel=1e-9)
    assert abs(result["offset"]) < 20.0


def test_window_run_of_the_wrong_length_fails():
    with pytest.raises(SimulationError):
        loop.analyse_window_run(window_run(0.05, 0.0, cycles=9), corner(), 10, model_window())


def test_window_run_off_the_model_frequency_is_refused():
    with pytest.raises(SimulationError):
        loop.analyse_window_run(window_run(0.05, 0.0, ppm=150.0), corner(), 10, model_window())


# Figure texts

def test_code_text_says_whether_the_calibration_parked():
    assert loop.code_text(17, False) == "delay code 17, where the calibration parked"
    failed = loop.code_text(32, True)
    assert failed.startswith("delay code 32,") and "flagged failure" in failed and "parked" not in failed


def test_model_window_text_says_whether_the_span_was_reproduced():
    found = loop.model_window_text({"reproduced": True, "count": 40}, 12.65e-12)
    missed = loop.model_window_text({"reproduced": False, "count": 40}, 12.65e-12)
    assert found.startswith("reproduces") and "12.65 ps" in found
    assert missed.startswith("no start among 40") and "12.65 ps" in missed


def test_power_text_says_that_the_logic_is_not_counted():
    assert "logic in co-simulation is not counted" in loop.POWER_TEXT


@pytest.mark.parametrize("fell_back", [False, True])
def test_transistor_run_refuses_a_transient_operating_point(monkeypatch, tmp_path, fell_back):
    log_text = "Note: Starting dynamic gmin stepping\n" + ("Note: Transient op started\n" if fell_back else "")
    monkeypatch.setattr(loopdeck, "compile_logic", lambda *args: "run.vvp")
    monkeypatch.setattr(loopdeck, "transistor_deck", lambda *args: "* deck\n")
    monkeypatch.setattr(loopdeck, "run_spice", lambda *args, **options: log_text)
    monkeypatch.setattr(loopdeck, "read_raw", lambda path: {"time": np.zeros(2)})
    at = types.SimpleNamespace(folder=tmp_path, fnom=1e9)
    if fell_back:
        with pytest.raises(SimulationError):
            loop.transistor_run(at, record(max_step=10e-12), {}, 2, 0.2, "lock_run")
    else:
        assert "time" in loop.transistor_run(at, record(max_step=10e-12), {}, 2, 0.2, "lock_run")


def test_top_level_decks_skip_the_direct_newton_attempt():
    assert "noopiter" in loopdeck.TOP_OPTIONS.split() and "itl1=1000" in loopdeck.TOP_OPTIONS.split()


def test_memory_slots_hold_one_deck_each_and_free_on_exit(tmp_path):
    from benches import loopdeck
    first = loopdeck.take_slot(tmp_path, 2)
    second = loopdeck.take_slot(tmp_path, 2)
    assert first is not None and second is not None
    assert loopdeck.take_slot(tmp_path, 2) is None
    second.close()
    third = loopdeck.take_slot(tmp_path, 2)
    assert third is not None
    first.close()
    third.close()


def test_memory_slot_waits_until_a_slot_frees(tmp_path):
    import threading
    from benches import loopdeck
    held = loopdeck.take_slot(tmp_path, 1)
    entered = threading.Event()

    def waiter():
        with loopdeck.memory_slot("deck", tmp_path, 1, pause=0.01):
            entered.set()

    thread = threading.Thread(target=waiter)
    thread.start()
    assert not entered.wait(0.2)
    held.close()
    assert entered.wait(5)
    thread.join(5)
    assert loopdeck.take_slot(tmp_path, 1) is not None


def test_shared_slots_leave_one_for_the_transistor_runs():
    from benches import loopdeck
    assert loopdeck.shared_slot_count(6) == 5
    assert loopdeck.shared_slot_count(1) == 1


def test_priority_is_raised_on_the_serial_path_only():
    from benches import loopdeck
    for name in ("dco_coarse", "dco_fine", "dco_dither", "loop_frequency_88", "lock_run", "window_run", "twin_run"):
        assert loopdeck.URGENT.fullmatch(name)
    for name in ("top_characterisation", "dco_disturbance", "retimer_coarse", "dco_kicks", "loop_frequency_"):
        assert not loopdeck.URGENT.fullmatch(name)


def test_priority_refused_leaves_the_deck_at_normal_priority(capsys):
    from benches import loopdeck
    calls = []

    def refuse(which, pid, value):
        calls.append((which, pid, value))
        raise PermissionError("not permitted")

    assert not loopdeck.raise_priority(1234, "lock_run", refuse)
    assert calls == [(loopdeck.os.PRIO_PROCESS, 1234, loopdeck.URGENT_NICE)]
    assert "lock_run runs at the normal priority" in capsys.readouterr().out
    assert loopdeck.raise_priority(1234, "lock_run", lambda *arguments: None)


def test_available_memory_reads_meminfo_and_refuses_a_file_without_it(tmp_path):
    from benches import loopdeck
    good = tmp_path / "meminfo"
    good.write_text("MemTotal:       24000000 kB\nMemFree:         1000 kB\nMemAvailable:    2000000 kB\n")
    assert loopdeck.available_memory(good) == 2000000 * 1024
    bad = tmp_path / "garbled"
    bad.write_text("MemTotal:       24000000 kB\n")
    with pytest.raises(loopdeck.SimulationError):
        loopdeck.available_memory(bad)


def test_launch_gate_waits_for_memory_and_starts_one_deck_at_a_time(tmp_path):
    from benches import loopdeck
    readings = iter([1e9, 2e9, 5e9])
    with loopdeck.launch_gate("deck", 4e9, tmp_path, pause=0.0, settle=0.0, memory=lambda: next(readings)):
        with open(tmp_path / "launch", "a") as other:
            import fcntl
            with pytest.raises(BlockingIOError):
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
    assert next(readings, None) is None


@pytest.mark.parametrize("worst, refused", [(39.9e-12, False), (40.1e-12, True), (58.6e-12, True),
                                            (float("nan"), True)])
def test_model_window_over_its_limit_withholds_the_transistor_jitter(worst, refused):
    from benches import loop
    text = loop.model_window_refusal(worst)
    assert (text is not None) == refused
    if refused and worst == worst:
        assert f"{worst * 1e12:.1f} ps" in text
