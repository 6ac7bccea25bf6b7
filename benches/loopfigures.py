"""Loop bench phase and window figures"""

import numpy as np

from benches import measure
from benches.loopdeck import REFERENCE

# Window judged for lock, in reference cycles, and its frequency limit
WINDOW_CYCLES = 25
PPM_LIMIT = 100.0


def per_cycle(clock, references, corner):
    """Mean phase error of each reference cycle, with the median offset of CKV from FREF removed."""
    period = 1.0 / corner.fnom
    usable = references[references > clock[0] + period]
    offsets = np.array([clock[clock >= edge][0] - edge for edge in usable[:-1]])
    offsets = np.where(offsets > period / 2, offsets - period, offsets)
    offset = float(np.median(offsets))
    starts, errors = measure.phase_error_per_cycle(clock, usable + offset, corner.ratio, REFERENCE)
    return starts - offset, errors


def window_figures(corner, clock, begin, cycles):
    """TIE, mean frequency error and slip flag over whole reference cycles from begin."""
    stop = begin + cycles / REFERENCE
    tie = measure.time_interval_error(clock, corner.fnom, begin, stop, PPM_LIMIT)
    return {"tie": tie.peak_to_peak, "ppm": tie.frequency_error_ppm, "slip": tie.cycle_slip, "begin": begin, "stop": stop}
