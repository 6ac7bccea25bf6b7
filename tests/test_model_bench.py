"""Model bench measurement tests"""

import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench

FREF = 50e6
RATIO = 20
CORNER = types.SimpleNamespace(fnom=RATIO * FREF, ratio=RATIO)
CASE = Path(__file__).parent / "cases" / "record_hand_typical.json"


def run(cycles, displacement=lambda k: 0.0, fref_shift=lambda k: 0.0, **fields):
    """A closed-loop result with FREF edges and CKV edges at chosen displacements, in DCO cycles."""
    period = 1.0 / (RATIO * FREF)
    time = np.array([k / FREF + fref_shift(k) * period for k in range(cycles)])
    edges = np.concatenate([k / FREF + 0.25 * period + (np.arange(RATIO) + displacement(k)) * period
                            for k in range(cycles)])
    values = {"time": time, "edges": edges, "lock": np.zeros(cycles, bool), "status": np.zeros(cycles, int),
              "state": np.zeros(cycles, int), "delay": np.full(cycles, 32)}
    values.update(fields)
    return types.SimpleNamespace(**values)


def test_lock_time_from_the_flag_and_edges():
    lock = np.arange(100) >= 37
    seconds, first = bench.lock_time(run(100, lock=lock), RATIO)
    assert first == 37
    assert seconds == pytest.approx(38 / FREF)

    # A flag raised while the edges still count 19 a cycle fails
    slow = run(100, displacement=lambda k: -0.5 * k * (k > 40), lock=lock)
    with pytest.raises(bench.SimulationError):
        bench.lock_time(slow, RATIO)
    for flags in (np.zeros(100, bool), np.arange(100) >= 80):
        with pytest.raises(bench.SimulationError):
            bench.lock_time(run(100, lock=flags), RATIO)


def test_calibration_readout():
    cycles = 50
    status = np.where(np.arange(cycles) >= 20, bench.CALIBRATION_DONE, 0)
    state = np.where(np.arange(cycles) >= 22, bench.TRACKING_STATE, 6)
    delay = np.where(np.arange(cycles) >= 20, 41, np.arange(cycles) % 64)
    assert bench.calibration(run(cycles, status=status, state=state, delay=delay)) == (41, False, 22)

    failed = status | np.where(np.arange(cycles) >= 20, bench.CALIBRATION_FAILED, 0)
    assert bench.calibration(run(cycles, status=failed, state=state, delay=delay))[1] is True

    # No done flag, no tracking, a wandering code and a return to band search all fail
    moving = np.where(np.arange(cycles) >= 30, 40, delay)
    left = np.where(np.arange(cycles) >= 40, 1, state)
    for changes in ({"status": np.zeros(cycles, int)}, {"state": np.full(cycles, 6)}, {"delay": moving},
                    {"state": left}):
        fields = {"status": status, "state": state, "delay": delay}
        fields.update(changes)
        with pytest.raises(bench.SimulationError):
            bench.calibration(run(cycles, **fields))


def recovery(k, ratio=0.7, step_cycle=60, step=0.4):
    """CKV follows a FREF step with a first-order recovery, ratio of the error left each cycle."""
    return 0.0 if k <= step_cycle else step * (1 - ratio ** (k - step_cycle))


def test_settling_of_a_known_recovery():
    # The error left is 0.7^(k-60) of the step, which crosses 10% halfway between 6 and 7 cycles after it
    later = run(160, displacement=recovery, fref_shift=lambda k: 0.4 * (k >= 60))
    settling, undershoot = bench.settling_from_edges(later, CORNER, 0.4, 60)
    expected = (6 + (0.7**6 - 0.1) / (0.7**6 - 0.7**7)) / FREF
    print(f"settling {settling * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns, undershoot {undershoot:.3f}")
    assert settling == pytest.approx(expected, abs=0.1 / FREF)
    assert undershoot == pytest.approx(0.0, abs=1e-6)

    # A FREF time a rounding error off must not move the step into the cycles before it
    nudged = run(160, displacement=recovery, fref_shift=lambda k: 0.4 * (k >= 60))
    nudged.time = nudged.time.copy()
    nudged.time[60] = np.nextafter(nudged.time[60], 1.0)
    assert bench.settling_from_edges(nudged, CORNER, 0.4, 60) == pytest.approx((settling, undershoot), abs=1e-12)

    # Twice the decay rate settles in about half the time
    quick = run(160, displacement=lambda k: recovery(k, ratio=0.49), fref_shift=lambda k: 0.4 * (k >= 60))
    assert bench.settling_from_edges(quick, CORNER, 0.4, 60)[0] < 0.6 * settling


def test_step_crosses_no_ckv_rise():
    edges = 0.25e-9 + np.arange(200) * 1e-9
    assert bench.before_rise(edges, 100.1e-9) == pytest.approx(0.15)
    assert bench.before_rise(edges, 100.7e-9) == pytest.approx(0.55)
    assert bench.step_sign(0.15, 0.4) == -0.4
    assert bench.step_sign(0.55, 0.4) == 0.4
    with pytest.raises(bench.SimulationError):
        bench.step_sign(0.5, 0.9)
    with pytest.raises(bench.SimulationError):
        bench.before_rise(edges, 300e-9)


def test_settling_of_an_earlier_step():
    earlier = run(160, displacement=lambda k: -recovery(k), fref_shift=lambda k: -0.4 * (k >= 60))
    settling, undershoot = bench.settling_from_edges(earlier, CORNER, -0.4, 60)
    assert settling == pytest.approx((6 + (0.7**6 - 0.1) / (0.7**6 - 0.7**7)) / FREF, abs=0.1 / FREF)


def test_lock_must_hold_through_the_step():
    flags = np.arange(160) >= 40
    bench.lock_held(run(160, lock=flags), 60)
    for bad in (np.arange(160) >= 70, flags & (np.arange(160) != 90)):
        with pytest.raises(bench.SimulationError):
            bench.lock_held(run(160, lock=bad), 60)


def test_settling_ignores_the_cycles_before_the_preset_load():
    # The ring runs at 16 edges a cycle until the presets land, which must not upset the step figure
    slow_start = lambda k: recovery(k) - (4 * (8 - k) if k < 8 else 0)
    later = run(160, displacement=slow_start, fref_shift=lambda k: 0.4 * (k >= 60))
    settling, _ = bench.settling_from_edges(later, CORNER, 0.4, 60)
    assert settling == pytest.approx((6 + (0.7**6 - 0.1) / (0.7**6 - 0.7**7)) / FREF, abs=0.1 / FREF)
    with pytest.raises(bench.SimulationError):
        bench.settling_from_edges(later, CORNER, 0.4, 20)


def test_settling_refuses_a_step_of_the_wrong_sign():
    earlier = run(160, displacement=lambda k: -recovery(k), fref_shift=lambda k: -0.4 * (k >= 60))
    with pytest.raises(ValueError):
        bench.settling_from_edges(earlier, CORNER, 0.4, 60)


def test_settling_refuses_a_loop_that_does_not_settle():
    stuck = run(160, displacement=lambda k: 0.0, fref_shift=lambda k: 0.4 * (k >= 60))
    with pytest.raises(ValueError):
        bench.settling_from_edges(stuck, CORNER, 0.4, 60)


def test_figures_and_record_log(capsys):
    bench.figure("bandwidth_mhz", 1.5, "loop equations")
    printed = capsys.readouterr().out
    assert "bandwidth_mhz = 1.5\n" in printed and "(model)" in printed
    for value in (float("nan"), None, "fast"):
        with pytest.raises(ValueError):
            bench.figure("bandwidth_mhz", value, "loop equations")

    bench.log_record(types.SimpleNamespace(**json.loads(CASE.read_text())))
    printed = capsys.readouterr().out
    assert "* record k_track: 0.63 MHz" in printed
    assert "* record stage: 16.38 ps" in printed
    assert printed.count("* record ") == len(json.loads(CASE.read_text()))


def test_gains_at_the_measured_k():
    record = types.SimpleNamespace(k_track=0.63e6)
    gains = bench.logic_gains(record, 103)
    assert 1.2e6 < bench.equations.bandwidth(gains["tracking"]) < 1.8e6
    assert gains["acquisition"].proportional > 1.5 * gains["tracking"].proportional


def test_corner_reset_sets_ratio_and_window():
    assert bench.corner_reset(types.SimpleNamespace(retimer_lag=6.4), 16) == {"RATIO_RESET": 16, "WINDOW_RESET": 0x46}
    assert bench.corner_reset(types.SimpleNamespace(retimer_lag=-3.0), 20)["WINDOW_RESET"] == 0x5D
    for lag in (16.0, -17.0, None, float("nan")):
        with pytest.raises((ValueError, bench.SimulationError)):
            bench.corner_reset(types.SimpleNamespace(retimer_lag=lag), 20)


def test_scaled_record_keeps_the_original():
    record = types.SimpleNamespace(**json.loads(CASE.read_text()))
    variant = bench.scaled(record, 1.05)
    assert variant.k_track == pytest.approx(1.05 * 0.63e6)
    assert record.k_track == 0.63e6


def test_maxima_count():
    codes = np.arange(64)
    assert bench.maxima(np.cos(2 * np.pi * (codes - 3) / 8)) == 8
    assert bench.maxima(codes) == 0
    assert bench.maxima([0, 1, 1, 1, 0, 2, 0]) == 2
    assert bench.maxima([0, 1, 1, 2, 0]) == 1


def test_disturbance_curve_repeats_with_the_dco_period():
    # Hand-made line of 111.3 ps cells against a 1 ns period, and kicks that go as sin, so |sin| peaks twice a period
    model = bench.EdgeModel(types.SimpleNamespace(**json.loads(CASE.read_text())))
    count = bench.maxima(bench.disturbance_curve(model))
    expected = 2 * 64 * 111.3e-12 / 1e-9
    print(f"{count} maxima, expected about {expected:.1f}")
    assert abs(count - expected) <= 1


def test_bench_fails_outside_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main() == 1
