"""Loop bench phase figures"""

import numpy as np

from benches import measure
from benches.loopdeck import REFERENCE


def per_cycle(clock, references, corner, before=None):
    """Mean phase error of each reference cycle, with the offset of CKV from FREF removed.

    The offset is the median over the cycles that start before `before`, or over every cycle without it. A step
    of 0.4 cycle with its undershoot spans about half a cycle, so an offset taken after the step would put the
    cycles before it half a cycle away, where a slip is called.
    """
    period = 1.0 / corner.fnom
    usable = references[references > clock[0] + period]
    offsets = np.array([clock[clock >= edge][0] - edge for edge in usable[:-1]])
    offsets = np.where(offsets > period / 2, offsets - period, offsets)
    chosen = offsets if before is None else offsets[usable[:-1] < before]
    if chosen.size == 0:
        raise ValueError("no reference cycle starts before the step")
    offset = float(np.median(chosen))
    _, errors = measure.phase_error_per_cycle(clock, usable + offset, corner.ratio, REFERENCE)

    # Return the reference edges themselves, so a cycle that starts on the step is never taken as before it
    return usable[:-1], errors


def step_errors(clock, references, corner, step_cycle, twin=None):
    """Phase error of each reference cycle of a stepped run, less its twin's when a twin run is given.

    The twin starts from the same state without the step, so it is the same run up to the step's FREF edge, and
    the difference leaves the response to the step alone (superposition) whatever the run's own drift.
    """
    times, errors = per_cycle(clock, references, corner, before=references[step_cycle])
    if twin is None:
        return times, errors
    twin_clock, twin_references = twin
    if len(twin_references) != len(references):
        raise ValueError(f"the twin holds {len(twin_references)} FREF edges, the stepped run {len(references)}")

    # Refuse a twin that did not start from the same state
    # Half a picosecond is far below one TDC stage and far above the rounding of two identical decks.
    apart = np.abs(np.asarray(twin_references[:step_cycle]) - np.asarray(references[:step_cycle]))
    if apart.size == 0 or apart.max() > 0.5e-12:
        raise ValueError("the twin's FREF edges before the step are not the stepped run's")
    twin_times, twin_errors = per_cycle(twin_clock, twin_references, corner, before=twin_references[step_cycle])
    if twin_times.size != times.size:
        raise ValueError(f"the twin gives {twin_times.size} cycles of phase error, the stepped run {times.size}")
    return times, errors - twin_errors


def prestep_offset_ppm(clock, references, model_edges, model_references, step_cycle):
    """Frequency of a run against the model's over the cycles before the step, in ppm.

    Each frequency is the mean over the rising edges from the first FREF edge up to the FREF edge of the step:
    the count of those edges less one, over the time from the first of them to the last.
    """
    if step_cycle < 1 or len(references) <= step_cycle or len(model_references) <= step_cycle:
        raise ValueError(f"no whole reference cycle before a step at cycle {step_cycle}")
    frequency = measure.mean_frequency(clock, references[0], references[step_cycle])
    model = measure.mean_frequency(model_edges, model_references[0], model_references[step_cycle])
    return (frequency / model - 1.0) * 1e6
