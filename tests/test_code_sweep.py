# Tests of the noise curve and the delay code sweep

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from model import closed_loop
from model.closed_loop import Result
from model.edge import EdgeModel
from model.record import Characterisation

FREF = 50e6
RATIO = 20
PERIOD = 1 / (RATIO * FREF)
HAND = Path(__file__).parent / "cases" / "record_hand_typical.json"
SAMPLES = bench.SWEEP_SETTLE_SAMPLES + bench.SWEEP_SUMMED_SAMPLES


def result_of(phe, state, delay, valid=None, edges=None):
    cycles = len(phe)
    valid = np.ones(cycles, bool) if valid is None else np.asarray(valid, bool)
    return Result(time=np.arange(cycles) / FREF, phe=np.asarray(phe, float), phe_valid=valid,
                  lock=np.ones(cycles, bool), loss=np.zeros(cycles, bool), status=np.asarray(state) << 4,
                  state=np.asarray(state), coarse=np.zeros(cycles, int), word=np.zeros(cycles),
                  delay=np.asarray(delay), edges=np.asarray([] if edges is None else edges), reads={},
                  snapshots={}, control_glitches=0, cpu=0.0)


def calibration_run(before=40, after=60, invalid_every=0, default=32):
    """A sweep whose code c reads PHE of 0.5 cycle while settling and (c + 1) LSB while summed."""
    phe, state, delay, valid = [0.0] * before, [5] * before, [default] * before, [True] * before
    for code in range(64):
        taken = 0
        while taken < SAMPLES:
            good = not (invalid_every and len(phe) % invalid_every == 0)
            phe.append((0.5 if taken < bench.SWEEP_SETTLE_SAMPLES else (code + 1) / 1024) if good else 0.9)
            valid.append(good)
            delay.append(code)
            taken += good
    phe += [0.0] * after
    valid += [True] * after
    delay += [default] * after

    # The status read shows the sweep a cycle late
    state = state + [6] * (len(phe) - before - after) + [7] * after
    state = [5] + state[:-1]
    return result_of(phe, state, delay, valid)


# Noise curve
def test_meter_sums_of_a_known_sweep():
    print("summing a sweep whose code c reads c + 1 LSB")
    expected = [256 * (code + 1) ** 2 for code in range(64)]
    assert bench.meter_sums(calibration_run()) == expected

    # Invalid samples are skipped, as the logic skips them
    assert bench.meter_sums(calibration_run(invalid_every=7)) == expected

    # A default code equal to the first or last code of the sweep is not counted
    assert bench.meter_sums(calibration_run(default=0)) == expected
    assert bench.meter_sums(calibration_run(default=63)) == expected


def test_meter_sums_refuse_a_broken_sweep():
    run = calibration_run()

    def cut(**changes):
        fields = {name: np.array(getattr(run, name)) for name in ("phe", "state", "delay", "phe_valid")}
        fields.update(changes)
        return result_of(fields["phe"], fields["state"], fields["delay"], fields["phe_valid"])

    sweep = np.flatnonzero(run.state == 6)
    short = run.delay.copy()
    short[np.flatnonzero(short == 10)[0]] = 9
    skipped = np.where(run.delay == 20, 21, run.delay)
    invalid = run.phe_valid.copy()
    invalid[np.flatnonzero(run.delay == 40)[5]] = False
    cases = {
        "no sweep": cut(state=np.full(run.state.size, 7)),
        "a code one sample short": cut(delay=short),
        "a skipped code": cut(delay=skipped),
        "an invalid sample": cut(phe_valid=invalid),
        "no step from 0 to 1": cut(delay=np.where(run.delay == 1, 0, run.delay)),
    }
    for name, broken in cases.items():
        print(f"refusing a sweep with {name}")
        with pytest.raises(bench.SimulationError):
            bench.meter_sums(broken)

    # A run that ends inside the sweep fails
    end = sweep[-1] - 100
    with pytest.raises(bench.SimulationError):
        bench.meter_sums(result_of(run.phe[:end], run.state[:end], run.delay[:end], run.phe_valid[:end]))
    with pytest.raises(bench.SimulationError):
        bench.meter_sums(result_of(run.phe, run.state, run.delay[:-1], run.phe_valid))


def test_stored_readings_as_the_logic_keeps_them():
    sums = [4095, 4096, 8191, 1 << 20] + [0] * 60
    readings, exponent = bench.stored_readings(sums)
    assert exponent == 9
    assert readings[:4].tolist() == [7, 8, 15, 2048]
    assert readings[4:].tolist() == [0] * 60

    # Small sums keep every bit
    readings, exponent = bench.stored_readings(list(range(64)))
    assert exponent == 0 and readings.tolist() == list(range(64))
    for broken in ([1] * 63, [-1] + [1] * 63):
        with pytest.raises(bench.SimulationError):
            bench.stored_readings(broken)


# Delay override sweep
def sweep_run(amplitudes, span=30, start=10, settle=4, spread=None):
    """A sweep whose edges carry a sine of the given amplitude at each code, and PHE of +-spread cycles."""
    cycles = start + 64 * span + 1
    code_of = np.clip((np.arange(cycles + 1) - start) // span, 0, 63)
    displacement = np.where(np.arange(cycles + 1) >= start, np.asarray(amplitudes)[code_of], 0.0)
    steps = np.arange(RATIO)
    edges = np.concatenate([k / FREF + 0.25 * PERIOD + steps * PERIOD
                            + displacement[k] * np.sin(2 * np.pi * steps / RATIO) for k in range(cycles + 1)])
    code_of = code_of[:cycles]
    spread = np.zeros(64) if spread is None else np.asarray(spread)
    phe = spread[code_of] * np.where(np.arange(cycles) % 2, 1.0, -1.0)
    delay = np.where(np.arange(cycles) >= start, code_of, 32)
    return result_of(phe, np.full(cycles, bench.TRACKING_STATE), delay, edges=edges)


def test_code_sweep_reads_each_code_in_both_orders():
    rising = 1e-12 + 0.2e-12 * np.arange(64)
    for amplitudes in (rising, rising[::-1]):
        print(f"sweep with amplitudes from {amplitudes[0] * 1e12:.1f} to {amplitudes[-1] * 1e12:.1f} ps")
        worst, variance = bench.code_sweep(sweep_run(amplitudes, spread=np.arange(64) * 1e-3), RATIO,
                                           span=30, start=10, settle=4)
        assert worst == pytest.approx(2 * amplitudes, abs=0.01e-12)
        assert variance == pytest.approx((np.arange(64) * 1e-3) ** 2, rel=1e-9)


def test_code_sweep_refuses_a_broken_sweep():
    run = sweep_run(np.full(64, 1e-12))
    options = dict(span=30, start=10, settle=4)
    bench.code_sweep(run, RATIO, **options)

    wrong = run.delay.copy()
    wrong[10 + 5 * 30 + 12] = 6
    left = run.state.copy()
    left[10 + 40 * 30 + 20] = 5
    invalid = run.phe_valid.copy()
    invalid[10 + 63 * 30 + 29] = False
    for name, broken in (("a wrong code", dataclasses.replace(run, delay=wrong)),
                         ("a state outside tracking", dataclasses.replace(run, state=left)),
                         ("an invalid PHE", dataclasses.replace(run, phe_valid=invalid))):
        print(f"refusing a sweep with {name}")
        with pytest.raises(bench.SimulationError):
            bench.code_sweep(broken, RATIO, **options)
    with pytest.raises(bench.SimulationError):
        bench.code_sweep(run, RATIO, span=31, start=10, settle=4)
    with pytest.raises(bench.SimulationError):
        bench.code_sweep(run, RATIO, span=30, start=10, settle=30)
    with pytest.raises(ValueError):
        bench.code_sweep(dataclasses.replace(run, edges=run.edges[: run.edges.size // 2]), RATIO, **options)


def test_sweep_settings_step_every_code():
    settings = bench.sweep_settings({"RATIO_RESET": 20}, span=50, start=200)
    assert settings.writes[0] == (2, bench.CONTROL_ADDRESS, bench.CONTROL_OVERRIDE)
    assert bench.CONTROL_OVERRIDE & 0b10
    assert settings.writes[1:] == [(200 + 50 * code, bench.DELAY_ADDRESS, code) for code in range(64)]
    assert settings.cycles == 200 + 64 * 50 + 1


# Share of the PHE variance
def test_code_share_of_a_known_variance():
    quantisation = 0.02 ** 2 / 12
    variance = np.full(64, 3 * quantisation)
    variance[7] += 0.05 * quantisation
    share = bench.code_share(variance, quantisation)
    assert share[7] == pytest.approx(0.05 * 63 / 64)
    assert share[0] == pytest.approx(-0.05 / 64)
    for broken in (variance[:63], np.where(np.arange(64) == 3, np.nan, variance), -variance):
        with pytest.raises(bench.SimulationError):
            bench.code_share(broken, quantisation)


def test_quantisation_variance_of_a_known_stage():
    record = Characterisation.load(HAND)
    assert bench.quantisation_variance(record, 20) == pytest.approx((16.38e-12 * 1e9) ** 2 / 12)
    assert bench.quantisation_variance(record, 16) == pytest.approx((16.38e-12 * 0.8e9) ** 2 / 12)
    for stage in (None, 0.0, float("nan"), "16 ps"):
        with pytest.raises((ValueError, bench.SimulationError)):
            bench.quantisation_variance(dataclasses.replace(record, stage=stage), 20)


def test_quiet_record_keeps_the_original():
    record = Characterisation.load(HAND)
    silent = bench.quiet(record)
    for name in bench.DISTURBANCE_TABLES:
        assert getattr(silent, name) == [0.0] * len(getattr(record, name))
        assert any(getattr(record, name))
    assert silent.flyback_delays == record.flyback_delays


# Closed loop on a hand-made record with a known disturbance
def kicked(record, amplitude):
    """Kicks that peak where an update lands on the CKV rise, one sign for d rising and the other for d falling."""
    phase = np.asarray(record.disturbance_phase)
    shape = amplitude * 0.5 * (1 + np.cos(2 * np.pi * phase))
    return dataclasses.replace(record, disturbance=(-shape).tolist(), disturbance_falling=shape.tolist(),
                               disturbance_clock=[0.0] * phase.size)


def distance_from_peak(phase):
    return min(phase % 1.0, 1.0 - phase % 1.0)


def test_a_large_disturbance_parks_and_a_small_one_fails(tmp_path):
    record = Characterisation.load(HAND)
    setup = bench.corner_reset(record, record.ratio)
    presets = closed_loop.presets_from(record, cycle=12)
    calibrate = closed_loop.Settings(cycles=19000, reset=setup, writes=[(3, bench.CONTROL_ADDRESS, 0b0001)],
                                     presets=presets)
    sweep = bench.sweep_settings(setup, span=60, start=300, presets=presets)
    large, small = kicked(record, 20e-12), kicked(record, 0.5e-12)
    print("running the calibration and a 60-cycle sweep with 20 ps and 0.5 ps kicks")
    runs = closed_loop.run_jobs(tmp_path, [(large, calibrate), (small, calibrate), (large, sweep), (small, sweep)],
                                workers=2)
    for run in runs:
        assert isinstance(run, Result), getattr(run, "reason", run)
    landing = np.array([EdgeModel(record).landing_phase(code) for code in range(64)])
    quantisation = bench.quantisation_variance(record, record.ratio)

    # The large kicks park half a period from the noisiest codes
    code, failed, _ = bench.calibration(runs[0])
    readings, _ = bench.stored_readings(bench.meter_sums(runs[0]))
    noisiest = int(np.argmax(readings[1:])) + 1
    print(f"large kicks: parked at {code}, landing {landing[code]:.2f}; noisiest reading at {noisiest}")
    assert not failed
    assert distance_from_peak(landing[noisiest]) < 0.15
    assert distance_from_peak(landing[code]) > 0.3
    worst, variance = bench.code_sweep(runs[2], record.ratio, span=60, start=300, settle=20)
    share = bench.code_share(variance, quantisation)
    print(f"large kicks: share up to {share.max() * 100:.0f}%, worst window {worst.min() * 1e12:.1f} "
          f"to {worst.max() * 1e12:.1f} ps")
    assert share.max() > 1.0
    assert distance_from_peak(landing[int(np.argmax(share))]) < 0.15
    assert worst.max() > 2 * worst.min()

    # The small kicks leave the meter flat, so the default code stays
    code, failed, _ = bench.calibration(runs[1])
    readings, _ = bench.stored_readings(bench.meter_sums(runs[1]))
    worst, variance = bench.code_sweep(runs[3], record.ratio, span=60, start=300, settle=20)
    share = bench.code_share(variance, quantisation)
    print(f"small kicks: code {code}, failure {failed}; largest reading past code 0 "
          f"{readings[1:].max() / readings.mean():.3f} of the mean, share up to {share.max() * 100:.0f}%, "
          f"worst window {worst.min() * 1e12:.1f} to {worst.max() * 1e12:.1f} ps")
    assert failed and code == 32
    assert readings[1:].max() < 1.1 * readings.mean()
    assert share.max() < 0.5
    assert worst.max() < 1.5 * worst.min()
