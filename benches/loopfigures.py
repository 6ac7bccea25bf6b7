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
