# Tests of the closed-loop measures and the logic bench checks

import dataclasses
import json

import numpy as np
import pytest

from benches import logic
from model import closed_loop, write_cases
from model.closed_loop import Bubble, Result

FREF = closed_loop.FREF


def result_from(time, phe, edges, lock=None):
    cycles = len(time)
    lock = np.zeros(cycles, dtype=bool) if lock is None else np.asarray(lock, dtype=bool)
    zeros = np.zeros(cycles, dtype=int)
    return Result(time=np.asarray(time), phe=np.asarray(phe, dtype=float), phe_valid=np.ones(cycles, dtype=bool),
                  lock=lock,
                  loss=np.zeros(cycles, dtype=bool), status=zeros, state=zeros, coarse=zeros,
                  word=np.zeros(cycles), delay=zeros, edges=np.asarray(edges), reads={},
                  snapshots={}, control_glitches=0, cpu=0.0)


def edges_at(frequency, stop, phase=0.3):
    return (np.arange(int(stop * frequency) + 2) + phase) / frequency


def record_fields():
    return {
        "corner": "typical", "ratio": 20, "fnom": 1e9, "coarse_codes": [0, 1, 2],
        "coarse_frequencies": [1.01e9, 1.0e9, 0.99e9], "coarse": 1, "f_mid": 1e9,
        "k_coarse": 1e7, "k_track": 5e5, "k_dither": 5e5, "stage": 12.5e-12, "tdc_offset": 0.0,
        "retimer_lag": 6.0, "divider_delay": 8e-11, "flyback_delays": [2e-9 + 1e-10 * i for i in range(64)],
        "disturbance_phase": [0.0, 0.25, 0.5, 0.75], "disturbance": [0.0, 1e-12, 3e-12, 1e-12],
        "disturbance_falling": [0.0, -1e-12, -3e-12, -1e-12], "skew_t_d": 5e-9,
    }


@dataclasses.dataclass
class Record:
    ratio: int = 20
    stage: float = 12.5e-12
    k_track: float = 5e5
    coarse: int = 64
    tdc_offset: float = 0.0
    f_mid: float = 1e9
    flyback_delays: list = dataclasses.field(default_factory=lambda: [2e-9 + 1e-10 * i for i in range(64)])
    disturbance_phase: list = dataclasses.field(default_factory=lambda: [0.0, 0.25, 0.5, 0.75])
    disturbance: list = dataclasses.field(default_factory=lambda: [0.0, 1e-12, 3e-12, 1e-12])


# CKV phase and counts
def test_ckv_phase_of_a_known_clock():
    edges = edges_at(1e9, 100e-9, phase=0.0)
    phase = closed_loop.ckv_phase(edges, [10.25e-9, 50.5e-9])
    assert phase == pytest.approx([10.25, 50.5], abs=1e-9)


def test_ckv_phase_outside_the_edges_is_not_a_number():
    edges = edges_at(1e9, 10e-9, phase=0.5)
    assert np.isnan(closed_loop.ckv_phase(edges, [0.1e-9])[0])


def test_ckv_phase_refuses_garbled_edges():
    with pytest.raises(ValueError):
        closed_loop.ckv_phase([1e-9, 0.5e-9, 2e-9], [1.5e-9])
    with pytest.raises(ValueError):
        closed_loop.ckv_phase([1e-9], [1e-9])


def test_window_counts_see_a_factor_of_two():
    times = np.arange(40) / FREF
    assert closed_loop.window_counts(edges_at(1e9, 1e-6), times)[20] == 320
    assert closed_loop.window_counts(edges_at(2e9, 1e-6), times)[20] == 640
    assert closed_loop.window_counts(edges_at(1e9, 1e-6), times)[5] == -1


def test_mean_frequency():
    edges = edges_at(0.8e9, 1e-6)
    assert closed_loop.mean_frequency(edges, 100e-9, 900e-9) == pytest.approx(0.8e9, rel=1e-9)
    with pytest.raises(ValueError):
        closed_loop.mean_frequency(edges, 100e-9, 100.5e-9)


# Logic PHE against the true phase
# CKV whose phase wobbles by 0.3 cycle over 7 reference cycles
def wobbling_edges(stop):
    fine = np.arange(0, stop, 1e-12)
    phase = 20 * FREF * (1 + 2e-3) * fine + 0.3 * np.sin(2 * np.pi * fine * FREF / 7)
    whole = np.arange(1, int(phase[-1]))
    return np.interp(whole, phase, fine)


def tracking_case(slip_cycle=None, sign=1.0, latency=1):
    time = np.arange(200) / FREF + 1e-9
    edges = wobbling_edges(4.1e-6)
    phase = closed_loop.ckv_phase(edges, time)
    truth = np.arange(200) * 20 - phase
    truth = truth - truth[0]
    phe = np.zeros(200)
    phe[latency:] = sign * truth[:-latency]
    if slip_cycle is not None:
        phe[slip_cycle:] += 1.0
    return result_from(time, phe, edges)


def test_tracking_error_is_small_for_a_faithful_phe():
    error = closed_loop.phase_tracking_error(tracking_case(), 20, 1)
    assert np.max(np.abs(error)) < 1e-4


def test_tracking_error_shows_a_whole_cycle_slip():
    error = closed_loop.phase_tracking_error(tracking_case(slip_cycle=120), 20, 1)
    assert error[120] == pytest.approx(1.0, abs=1e-4)
    assert np.max(np.abs(np.delete(error, 120))) < 1e-4


def test_tracking_error_skips_invalid_phe():
    result = tracking_case(slip_cycle=120)
    result.phe_valid[120] = False
    error = closed_loop.phase_tracking_error(result, 20, 1)
    assert error[120] == 0.0 and error[121] == 0.0
    assert np.max(np.abs(error)) < 1e-4


def test_tracking_error_catches_a_swapped_sign_and_a_wrong_latency():
    assert np.max(np.abs(closed_loop.phase_tracking_error(tracking_case(sign=-1.0), 20, 1))) > 0.3
    assert np.max(np.abs(closed_loop.phase_tracking_error(tracking_case(latency=2), 20, 1))) > 0.1


# Bubbles
def test_bubble_on_a_fixed_tap():
    assert closed_loop.apply_bubble(0, Bubble(0, 0, 5)) == 1 << 5


def test_bubble_beside_a_rising_edge():
    word = sum(1 << i for i in range(112) if (i // 40) % 2 == 0)
    # taps 0..39 high, 40..79 low: the first rising edge (q[j] = 1, q[j+1] = 0) is at j = 39
    assert closed_loop.apply_bubble(word, Bubble(0, 0, -2, "rise")) == word ^ (1 << 38)
    assert closed_loop.apply_bubble(word, Bubble(0, 0, -1, "rise")) == word ^ (1 << 39)
    assert closed_loop.apply_bubble(word, Bubble(0, 0, 1, "rise")) == word ^ (1 << 40)
    assert closed_loop.apply_bubble(word, Bubble(0, 0, 2, "rise")) == word ^ (1 << 41)
    # the first falling edge (q[j] = 0, q[j+1] = 1) is at j = 79
    assert closed_loop.apply_bubble(word, Bubble(0, 0, 2, "fall")) == word ^ (1 << 81)


def test_bubble_without_an_edge_leaves_the_word():
    assert closed_loop.apply_bubble(0, Bubble(0, 0, 1, "rise")) == 0


# Presets
def test_preset_writes_of_a_known_record():
    presets = closed_loop.presets_from(Record(), cycle=12)
    assert presets.period == pytest.approx(80.0)
    assert presets.gain == 82
    writes = closed_loop.preset_writes(presets)
    assert [address for _, address, _ in writes] == [7, 8, 9, 10, 12, 11]
    assert [cycle for cycle, _, _ in writes] == list(range(7, 13))
    values = {address: value for _, address, value in writes}
    assert values[8] == 0 and values[9] == 0x80
    assert values[10] == 0x50 and values[11] == 0x01


def test_presets_put_the_dco_on_n_fref():
    assert closed_loop.presets_from(Record(f_mid=1e9)).integrator == pytest.approx(32.0)
    assert closed_loop.presets_from(Record(f_mid=0.995e9)).integrator == pytest.approx(22.0)
    assert closed_loop.presets_from(Record(f_mid=1.005e9)).integrator == pytest.approx(42.0)


def test_preset_writes_refuse_out_of_range_values():
    presets = closed_loop.presets_from(Record(), integrator=70.0)
    with pytest.raises(ValueError):
        closed_loop.preset_writes(presets)
    with pytest.raises(ValueError):
        closed_loop.preset_writes(closed_loop.presets_from(Record(), cycle=3))


# Parameter files
def test_case_file_round_trip(tmp_path):
    source = tmp_path / "record.json"
    source.write_text(json.dumps(record_fields()))
    target = write_cases.write_case(source, tmp_path / "cases", label="test run")
    text = target.read_text()
    assert target.name == "typical.json"
    assert "Generated by model/write_cases.py" in text
    case = json.loads(text)
    assert case["run"] == "test run"
    assert case["record"]["k_track"] == 5e5


@pytest.mark.parametrize("change", [
    lambda fields: fields.pop("k_track"),
    lambda fields: fields.update(stage=-1.0),
    lambda fields: fields.update(flyback_delays=[1e-9] * 63),
    lambda fields: fields.update(corner="nokit"),
    lambda fields: fields.update(disturbance=[0.0, float("nan"), 0.0, 0.0]),
])
def test_case_file_refuses_a_garbled_record(tmp_path, change):
    fields = record_fields()
    change(fields)
    source = tmp_path / "record.json"
    source.write_text(json.dumps(fields))
    with pytest.raises(write_cases.CaseError):
        write_cases.write_case(source, tmp_path)


def test_case_file_refuses_missing_and_broken_files(tmp_path):
    with pytest.raises(write_cases.CaseError):
        write_cases.write_case(tmp_path / "absent.json", tmp_path)
    broken = tmp_path / "broken.json"
    broken.write_text("{\"corner\": ")
    with pytest.raises(write_cases.CaseError):
        write_cases.write_case(broken, tmp_path)
    with pytest.raises(write_cases.CaseError):
        write_cases.load_case(broken)


# Checks of the logic bench
def test_false_lock_is_found_only_with_the_wrong_count():
    time = np.arange(100) / FREF + 1e-9
    lock = np.zeros(100, dtype=bool)
    lock[40:] = True
    right = result_from(time, np.zeros(100), edges_at(20 * FREF, 3e-6), lock)
    wrong = result_from(time, np.zeros(100), edges_at(19 * FREF, 3e-6), lock)
    assert logic.false_locks(right, 20).size == 0
    assert logic.false_locks(wrong, 20)[0] == 40
    assert logic.false_locks(wrong, 20, grace=[(0, 100)]).size == 0


def test_false_lock_before_a_full_window():
    time = np.arange(30) / FREF + 1e-9
    lock = np.ones(30, dtype=bool)
    result = result_from(time, np.zeros(30), edges_at(20 * FREF, 1e-6), lock)
    assert logic.false_locks(result, 20).tolist() == list(range(16))


def test_circular_distance_in_both_orders():
    assert logic.circular_distance(0.9, 0.1) == pytest.approx(0.2)
    assert logic.circular_distance(0.1, 0.9) == pytest.approx(0.2)
    assert logic.circular_distance(0.2, 0.6) == pytest.approx(0.4)


def test_tdc_view_offset_wraps_to_half_a_cycle():
    assert logic.tdc_view_offset(Record(tdc_offset=0.1)) == pytest.approx(0.1)
    assert logic.tdc_view_offset(Record(tdc_offset=0.9)) == pytest.approx(-0.1)
    assert logic.tdc_view_offset(Record(tdc_offset=-0.3)) == pytest.approx(-0.3)


def test_landing_phases_of_known_delays():
    phases = logic.landing_phases(0.1e-9, [0.0, 0.25e-9, 1.4e-9], 1e9)
    assert phases == pytest.approx([0.1, 0.35, 0.5])


def test_sound_run_refuses_a_control_glitch_and_a_false_lock():
    time = np.arange(100) / FREF + 1e-9
    lock = np.zeros(100, dtype=bool)
    lock[40:] = True
    result = result_from(time, np.zeros(100), edges_at(20 * FREF, 3e-6), lock)
    settings = closed_loop.Settings(cycles=100)
    logic.require_sound(settings, result)
    result.control_glitches = 1
    with pytest.raises(logic.CaseFailure):
        logic.require_sound(settings, result)
    result.control_glitches = 0
    settings = closed_loop.Settings(cycles=100, writes=[(60, logic.RATIO, 16)])
    with pytest.raises(logic.CaseFailure):
        logic.require_sound(settings, result)


def test_eps_of_a_known_clock():
    edges = edges_at(1e9, 100e-9, phase=0.0)
    assert logic.eps_at(edges, [10.1e-9, 20.9e-9]) == pytest.approx([0.9, 0.1], abs=1e-9)


def sweep_result(noise):
    # 20 cycles at each code, PHE alternating +-sqrt(noise) after 16 settling cycles of 0
    phe, delay = [], []
    for code, value in enumerate(noise):
        phe += [0.0] * 16 + [np.sqrt(value), -np.sqrt(value)] * 2
        delay += [code] * 20
    cycles = len(phe)
    time = np.arange(cycles) / FREF
    result = result_from(time, phe, edges_at(1e9, time[-1] + 1e-8))
    result.state = np.full(cycles, logic.CALIBRATION_STATE)
    result.delay = np.asarray(delay)
    return result


def test_noise_by_code_of_a_known_sweep():
    noise = np.linspace(1e-4, 4e-4, 64)
    assert logic.noise_by_code(sweep_result(noise)) == pytest.approx(noise)
    reversed_noise = noise[::-1]
    curve = logic.noise_by_code(sweep_result(reversed_noise))
    assert int(np.argmax(curve)) == 0


def test_noise_by_code_refuses_a_skipped_code():
    result = sweep_result(np.full(64, 1e-4))
    result.delay = np.where(result.delay == 7, 8, result.delay)
    with pytest.raises(logic.CaseFailure):
        logic.noise_by_code(result)


def test_c1_curve_has_its_two_largest_maxima_apart():
    variance = np.asarray(logic.c1_jitter()) ** 2
    maxima = logic.local_maxima(variance)
    largest = sorted(maxima[np.argsort(variance[maxima])[::-1][:2]].tolist())
    assert largest == [16, 30]
    assert any(largest[0] < code < largest[1] for code in maxima)
    assert np.min(np.abs(logic.c1_peaks() - 9)) < 1


def test_c1_heights_pick_the_largest_near_each_maximum():
    curve = np.zeros(64)
    curve[16] = 2.0
    curve[31] = 3.0
    heights = logic.c1_heights(curve)
    assert heights[2] == 2.0 and heights[4] == 3.0
    assert np.count_nonzero(heights) == 2


def test_long_period_curve_is_worst_at_20():
    jitter = np.asarray(logic.long_period_jitter())
    assert int(np.argmax(jitter)) == 20
    assert jitter.max() == pytest.approx(logic.JITTER_PEAK)
    assert logic.local_maxima(jitter).tolist() == [20]


def test_local_maxima_in_both_orders():
    assert logic.local_maxima([0, 3, 1, 0, 5, 2]).tolist() == [1, 4]
    assert logic.local_maxima([2, 5, 0, 1, 3, 0]).tolist() == [1, 4]


def test_ratio_by_cycle_follows_the_writes():
    ratio = logic.ratio_by_cycle(10, 16, [(4, logic.RATIO, 20), (2, logic.CONTROL, 1)])
    assert ratio.tolist() == [16] * 4 + [20] * 6


def test_reset_unknowns_must_be_printed_once():
    assert logic.reset_unknowns("case\nreset_unknowns = 3\n") == 3
    with pytest.raises(closed_loop.SimulationError):
        logic.reset_unknowns("reset checks = 1, failures = 0\n")
    with pytest.raises(closed_loop.SimulationError):
        logic.reset_unknowns("reset_unknowns = 1\nreset_unknowns = 0\n")


# The simulator must fail loudly
def test_a_failing_job_raises(tmp_path):
    settings = closed_loop.Settings(cycles=4, writes=[(0, 0, 20)])
    with pytest.raises(closed_loop.SimulationError, match="cycle 0"):
        closed_loop.simulate(Record(), settings, folder=tmp_path)


def test_two_bus_accesses_on_one_cycle_raise(tmp_path):
    settings = closed_loop.Settings(cycles=8, writes=[(4, 0, 20)], reads=[(4, 12)])
    with pytest.raises(closed_loop.SimulationError, match="two bus accesses on cycle 4"):
        closed_loop.simulate(Record(), settings, folder=tmp_path)
