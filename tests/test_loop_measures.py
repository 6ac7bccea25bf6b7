"""Loop bench measurement tests"""

import types

import numpy as np
import pytest

from benches import loop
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
    times, errors = loop.per_cycle(clock, references, corner())
    before = errors[times < references[19]]
    after = errors[times > references[21]]
    assert np.allclose(before, 0.0, atol=1e-6)
    assert np.allclose(after, step * 1e9, atol=1e-6)


def test_per_cycle_refuses_a_record_without_edges():
    with pytest.raises((ValueError, IndexError, SimulationError)):
        loop.per_cycle(np.array([]), 10e-9 + np.arange(5) / REFERENCE, corner())


def word_record(stages):
    """A raw record of TDC words that hold a clock of the given period in stages."""
    taps = np.arange(112)
    time = np.array([0.0, 1e-9])
    raw = {"time": time}
    for tap in taps:
        level = 1.8 if (tap % stages) < stages / 2 else 0.0
        raw[f"v(q{tap})"] = np.array([level, level])
    return raw


@pytest.mark.parametrize("stages", [40, 64])
def test_tdc_period_reads_the_spacing_of_like_edges(stages):
    period, count = loop.tdc_period(word_record(stages), [0.5e-9, 0.6e-9], 0.9)
    assert period == pytest.approx(stages, abs=0.5)
    assert count >= 2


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
