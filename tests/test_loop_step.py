"""Loop bench step comparison tests"""

import types

import numpy as np
import pytest

from benches import loop, loopfigures

REFERENCE = 50e6
STEP_CYCLE = 2
LIMIT = 20.0

# Proportional correction of the comparison gains in DCO cycles a cycle of error, and the latency in cycles
PROPORTIONAL = 0.3528
LATENCY = 1.85


def corner():
    return types.SimpleNamespace(fnom=1e9, ratio=20, vdd=1.8)


def loop_run(step, ppm=0.0, gain=1.0, cycles=13):
    """clk_out and FREF edges of a proportional loop started in lock, with a FREF step at STEP_CYCLE.

    The DCO runs ppm off N x FREF and takes the correction of the error at each FREF edge LATENCY cycles later,
    scaled by gain. FREF sits a quarter period before a CKV rise at the start.
    """
    cycle = np.arange(cycles + 1)
    references = 10e-9 + cycle / REFERENCE + np.where(cycle >= STEP_CYCLE, step * 1e-9, 0.0)
    free = 1e9 * (1 + ppm * 1e-6)
    state = {"now": references[0] - 5e-9, "phase": -0.25 - 5e-9 * free, "frequency": free}
    edges, pending = [], []

    def advance(to):
        first = np.floor(state["phase"]) + 1
        last = np.floor(state["phase"] + state["frequency"] * (to - state["now"]))
        edges.extend(state["now"] + (np.arange(first, last + 1) - state["phase"]) / state["frequency"])
        state["phase"] += state["frequency"] * (to - state["now"])
        state["now"] = to

    def run_to(to):
        while pending and pending[0][0] <= to:
            when, frequency = pending.pop(0)
            advance(when)
            state["frequency"] = frequency
        advance(to)

    # Sample the error at each FREF edge and apply its correction after the latency
    for k, edge in enumerate(references):
        run_to(edge)
        error = 20 * k - (state["phase"] + 0.25)
        pending.append((edge + LATENCY / REFERENCE, free + PROPORTIONAL * REFERENCE * gain * error))
    run_to(references[-1] + 5e-9)
    return np.array(edges), references


def compare(step, ppm, gain, twin=True):
    """Settling and peak errors of a transistor-like run against the model-like run, both less their twins."""
    model_clock, model_references = loop_run(step)
    clock, references = loop_run(step, ppm, gain)
    model = loop.settling(model_clock, model_references, corner(), step, STEP_CYCLE, "model",
                          loop_run(0.0) if twin else None)
    transistor = loop.settling(clock, references, corner(), step, STEP_CYCLE, "transistors",
                               loop_run(0.0, ppm, gain) if twin else None)
    return model, transistor, loop.step_comparison(model, transistor)


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_model_dynamics_settle_in_known_time(step):
    # Settling from the step's own FREF edge: 9.4 cycles and a third of the step in undershoot
    model, _, _ = compare(step, 0.0, 1.0)
    assert 180e-9 < model.settling_time < 196e-9
    assert 0.30 < model.peak_error < 0.34


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_twin_takes_out_a_750_ppm_offset_for_either_step_sign(step):
    _, transistor, (settling, peak) = compare(step, 750.0, 1.0)
    assert settling < 2.0 and peak < 2.0
    assert 180e-9 < transistor.settling_time < 196e-9


@pytest.mark.parametrize("step", [0.4, -0.4])
@pytest.mark.parametrize("gain", [1.12, 0.88])
def test_twin_keeps_a_12_percent_gain_error_for_either_step_sign(step, gain):
    _, _, (settling, peak) = compare(step, 750.0, gain)
    assert max(settling, peak) > LIMIT


def test_without_a_twin_the_offset_reads_as_response():
    # Listed for the record: referred to the two cycles before the step, 750 ppm alone moves the undershoot by 20%
    _, _, (_, peak) = compare(0.4, 750.0, 1.0, twin=False)
    assert peak > 10.0


def test_twin_phase_error_is_zero_before_the_step():
    clock, references = loop_run(0.4, 750.0)
    times, errors = loopfigures.step_errors(clock, references, corner(), STEP_CYCLE, loop_run(0.0, 750.0))
    assert np.allclose(errors[times < references[STEP_CYCLE]], 0.0, atol=1e-9)
    assert errors[times >= references[STEP_CYCLE]][0] == pytest.approx(-0.4, abs=1e-6)


def test_twin_of_another_start_is_refused():
    clock, references = loop_run(0.4)
    twin_clock, twin_references = loop_run(0.0)
    with pytest.raises(ValueError):
        loopfigures.step_errors(clock, references, corner(), STEP_CYCLE, (twin_clock + 5e-12, twin_references + 5e-12))


def test_twin_of_another_length_is_refused():
    clock, references = loop_run(0.4)
    twin_clock, twin_references = loop_run(0.0, cycles=12)
    with pytest.raises(ValueError):
        loopfigures.step_errors(clock, references, corner(), STEP_CYCLE, (twin_clock, twin_references))


# Pre-step offset against the model

@pytest.mark.parametrize("ppm", [750.0, -420.0])
def test_prestep_offset_of_a_known_frequency(ppm):
    # Before the first correction lands, the run holds its free frequency
    model_clock, model_references = loop_run(0.4)
    clock, references = loop_run(0.4, ppm)
    offset = loopfigures.prestep_offset_ppm(clock, references, model_clock, model_references, STEP_CYCLE)
    assert offset == pytest.approx(ppm, abs=0.5)


def test_prestep_offset_is_against_the_model():
    clock, references = loop_run(0.4, 300.0)
    model_clock, model_references = loop_run(0.4, 100.0)
    offset = loopfigures.prestep_offset_ppm(clock, references, model_clock, model_references, STEP_CYCLE)
    assert offset == pytest.approx(200.0, abs=0.5)


@pytest.mark.parametrize("step_cycle", [0, 14])
def test_prestep_offset_refuses_a_step_outside_the_run(step_cycle):
    clock, references = loop_run(0.4)
    with pytest.raises(ValueError):
        loopfigures.prestep_offset_ppm(clock, references, clock, references, step_cycle)


def test_prestep_offset_refuses_a_run_without_edges():
    clock, references = loop_run(0.4)
    with pytest.raises(ValueError):
        loopfigures.prestep_offset_ppm(clock[clock > references[3]], references, clock, references, STEP_CYCLE)


@pytest.mark.parametrize("offset", [101.0, -101.0, 750.0, None])
def test_step_comparison_without_a_twin_is_refused_off_the_model(offset):
    assert loop.step_refusal(offset, twin=False)
    assert loop.step_refusal(offset, twin=True) == ""


@pytest.mark.parametrize("offset", [99.0, -99.0, 0.0])
def test_step_comparison_near_the_model_is_judged(offset):
    assert loop.step_refusal(offset, twin=False) == ""


# Window run start

def window_record():
    return types.SimpleNamespace(f_mid=1.0089e9, k_track=0.63e6, stage=16.4e-12, coarse=40, retimer_lag=6.4)


def window_source(span_worst):
    time = 10.3e-9 + np.arange(100) / REFERENCE
    cold = types.SimpleNamespace(word=np.full(100, 30.0), coarse=np.full(100, 40), time=time,
                                 edges=10e-9 + np.arange(2100) / 1e9)
    return {"code": 32, "failed": True, "span_worst": span_worst, "span_cycle": 60, "cold": cold}


def model_window_run(peak_to_peak):
    """A model run whose eight judged cycles hold a FREF-rate modulation of the given TIE."""
    time = 10e-9 + np.arange(loop.MODEL_LEAD + 11) / REFERENCE
    ideal = 9.7e-9 + np.arange(20 * (loop.MODEL_LEAD + 11) + 5) / 1e9
    edges = ideal + peak_to_peak / 2 * np.sin(2 * np.pi * REFERENCE * ideal)
    return types.SimpleNamespace(time=time, edges=edges)


def start_with(monkeypatch, figures, span_worst):
    from model import closed_loop

    def run_jobs(folder, jobs, workers=1):
        assert len(jobs) == len(figures)
        return [model_window_run(value) if value else closed_loop.JobFailure("no run") for value in figures]

    monkeypatch.setattr(closed_loop, "run_jobs", run_jobs)
    return loop.model_window_start(window_record(), corner(), window_source(span_worst), "unused")


COUNT = len(loop.SEARCH_LEADS) * (len(loop.SEARCH_STAGES) + 1)


@pytest.mark.parametrize("order", [1, -1])
def test_window_start_takes_the_run_nearest_the_worst_span(monkeypatch, order):
    figures = [5e-12] * COUNT
    figures[3], figures[17] = 12.3e-12, 13.9e-12
    figures = figures[::order]
    start = start_with(monkeypatch, figures, 12.65e-12)
    assert start["tie"] == pytest.approx(12.3e-12, rel=0.01)
    assert start["reproduced"] and start["count"] == COUNT
    assert start["run"].time.size == loop.MODEL_LEAD + 11


@pytest.mark.parametrize("left, placed", [(12.0e-12, 12.6e-12), (12.6e-12, 12.0e-12)])
def test_window_start_prefers_the_start_that_moves_fref_least(monkeypatch, left, placed):
    # Candidate 30 leaves FREF where the model puts it five cycles before the span, candidate 5 moves it a stage
    figures = [5e-12] * COUNT
    figures[30], figures[5] = left, placed
    start = start_with(monkeypatch, figures, 12.65e-12)
    assert start["placed"] is None and start["cycle"] == 55
    assert start["tie"] == pytest.approx(left, rel=0.01)


def test_window_start_says_when_no_run_reproduces_the_span(monkeypatch):
    figures = [5e-12] * COUNT
    figures[8] = 11.4e-12
    start = start_with(monkeypatch, figures, 12.65e-12)
    assert start["tie"] == pytest.approx(11.4e-12, rel=0.01)
    assert not start["reproduced"]
    assert loop.model_window_text(start, 12.65e-12).startswith(f"no start among {COUNT}")


def test_window_start_skips_a_failed_run_and_fails_when_none_ran(monkeypatch):
    figures = [None] * COUNT
    figures[5] = 12.0e-12
    assert start_with(monkeypatch, figures, 12.65e-12)["tie"] == pytest.approx(12.0e-12, rel=0.01)
    with pytest.raises(loop.SimulationError):
        start_with(monkeypatch, [None] * COUNT, 12.65e-12)


def test_window_candidates_place_fref_around_the_tracking_run_phase():
    source = window_source(12.65e-12)
    candidates = loop.window_candidates(window_record(), corner(), source)
    assert len(candidates) == COUNT
    assert {candidate["cycle"] for candidate in candidates} == {58, 57, 56, 55}
    placed = sorted(candidate["placed"] for candidate in candidates if candidate["cycle"] == 58 and candidate["placed"])
    assert placed[0] == pytest.approx(0.7 - 2 * 0.0164, abs=1e-6)
    assert placed[-1] == pytest.approx(0.7 + 2 * 0.0164, abs=1e-6)
    assert all(candidate["settings"].cycles == loop.MODEL_LEAD + 11 for candidate in candidates)
