"""Loop bench measurement tests"""

import types

import numpy as np
import pytest

from benches import loop, loopfigures
from benches.loopdeck import SimulationError

REFERENCE = 50e6


def corner():
    return types.SimpleNamespace(fnom=1e9, ratio=20)


def clock_edges(cycles, offset, step_cycle, step):
    """CKV rising edges locked to FREF, with a phase step in seconds from one reference cycle on."""
    edges = []
    for cycle in range(cycles):
        shift = step if cycle >= step_cycle else 0.0
        edges += [10e-9 + cycle / REFERENCE + k * 1e-9 + offset + shift for k in range(20)]
    return np.array(edges)


@pytest.mark.parametrize("step", [0.1e-9, -0.15e-9])
def test_per_cycle_shows_a_phase_step_with_its_sign(step):
    references = 10e-9 + np.arange(30) / REFERENCE
    clock = clock_edges(30, 0.3e-9, 20, step)
    times, errors = loopfigures.per_cycle(clock, references, corner())
    before = errors[times < references[19]]
    after = errors[times > references[21]]
    assert np.allclose(before, 0.0, atol=1e-6)
    assert np.allclose(after, step * 1e9, atol=1e-6)


def test_per_cycle_refuses_a_record_without_edges():
    with pytest.raises((ValueError, IndexError, SimulationError)):
        loopfigures.per_cycle(np.array([]), 10e-9 + np.arange(5) / REFERENCE, corner())


def word_record(stages, high=0.5, offsets=(0, 0)):
    """A raw record of two TDC words that hold a clock of the given period in stages and duty."""
    taps = np.arange(112)
    raw = {"time": np.array([0.0, 1e-9])}
    for tap in taps:
        raw[f"v(q{tap})"] = np.array([1.8 if ((tap + offset) % stages) < stages * high else 0.0 for offset in offsets])
    return raw


@pytest.mark.parametrize("stages", [40, 64])
def test_tdc_period_reads_the_runs_between_edges(stages):
    period, count = loop.tdc_period(word_record(stages), [0.0, 1e-9], 0.9)
    assert period == pytest.approx(stages, abs=0.5)
    assert count >= 2


@pytest.mark.parametrize("high", [0.4, 0.6])
def test_tdc_period_holds_at_an_unequal_duty(high):
    period, _ = loop.tdc_period(word_record(64, high), [0.0, 1e-9], 0.9)
    assert period == pytest.approx(64, abs=0.5)


def test_tdc_period_reads_words_of_little_more_than_one_period():
    # Each word holds a single whole run, one high and one low, as at the fast corner
    raw = word_record(100, 0.5, offsets=(30, 80))
    period, count = loop.tdc_period(raw, [0.0, 1e-9], 0.9)
    assert period == pytest.approx(100, abs=0.5)
    assert count == 2


def test_tdc_period_refuses_words_with_runs_of_one_level_only():
    raw = word_record(100, 0.5, offsets=(30, 30))
    with pytest.raises(SimulationError):
        loop.tdc_period(raw, [0.0, 1e-9], 0.9)


def test_tdc_period_refuses_a_word_without_two_edges():
    raw = {"time": np.array([0.0, 1e-9])}
    for tap in range(112):
        raw[f"v(q{tap})"] = np.array([1.8, 1.8])
    with pytest.raises(SimulationError):
        loop.tdc_period(raw, [0.5e-9], 0.9)


@pytest.mark.parametrize("text", ["", "1.0 2.0\n3.0\n", "1.0 x 2.0\n"])
def test_settling_records_refuse_garbled_files(tmp_path, text):
    from benches import settling
    path = tmp_path / "cycles.txt"
    path.write_text(text)
    with pytest.raises((SimulationError, ValueError)):
        settling.read_columns(path, 3 if "x" in text else 2)


def offset_record(rise_tap, stages=64):
    """One TDC word, read at 15 ns, whose last CKV rise lies rise_tap stages back."""
    raw = {"time": np.array([0.0, 20e-9])}
    for tap in range(112):
        level = 1.8 if ((tap - rise_tap - 1) % stages) >= stages / 2 else 0.0
        raw[f"v(q{tap})"] = np.array([level, level])
    return raw


@pytest.mark.parametrize("rise_tap, seen, expected", [(31, 0.3, 0.2078), (3, 0.9, 0.0453)])
def test_tdc_offset_compares_the_decoded_fraction_with_ckv(rise_tap, seen, expected):
    rises = np.array([10e-9 + seen * 1e-9, 11e-9 + seen * 1e-9])
    offset, words = loop.tdc_offset(offset_record(rise_tap), np.array([10e-9]), np.array([15e-9]), rises, 64, 1e9, 0.9)
    assert offset == pytest.approx(expected, abs=1e-3)
    assert words == 1


def test_tdc_offset_refuses_words_without_a_rising_edge():
    raw = {"time": np.array([0.0, 20e-9])}
    for tap in range(112):
        raw[f"v(q{tap})"] = np.array([0.0, 0.0])
    with pytest.raises(SimulationError):
        loop.tdc_offset(raw, np.array([10e-9]), np.array([15e-9]), np.array([10.3e-9]), 64, 1e9, 0.9)


def test_aligned_reference_keeps_the_point_count_of_its_placeholder():
    from benches import loopdeck
    corner_at = types.SimpleNamespace(fnom=1e9, vdd=1.8)
    points = loopdeck.reference_points(3)
    source, control = loopdeck.aligned_reference(corner_at, points, 10e-9, 100e-9, 0.35)
    placeholder = source.split("pwl(")[1].split(")")[0].split()
    altered = control[-1].split("= [")[1].split("]")[0].split()
    assert len(placeholder) == len(altered) == 2 * (len(points) + 1)
    assert "let first = ckv_last + 6.500000e-10" in control
