"""Deterministic jitter windows"""

import math
from dataclasses import dataclass

import numpy as np

from benches import measure

WINDOW = 0.5e-6
REFERENCE = 50e6

# Frequency error tolerated inside one window before it counts as a slip
# The measure removes only the mean time offset, so a frequency error shows up in full as a TIE ramp
# (100 ppm is 50 ps over 0.5 us). This limit only separates a ramp from a lost or extra edge.
SLIP_PPM = 2000.0


@dataclass(frozen=True)
class JitterWindows:
    """Peak-to-peak TIE of every window, with its median and worst."""

    starts: np.ndarray
    peak_to_peak: np.ndarray
    frequency_error_ppm: np.ndarray
    median: float
    worst: float
    worst_start: float


def jitter_windows(edges, ratio, start, stop, window=WINDOW, reference=REFERENCE):
    """TIE of CKV rising edges against the ideal ratio*reference clock over every window from start to stop.

    Windows start on every reference edge from start, and each is judged with its mean time offset removed
    but not its mean frequency.
    """
    ratio = measure._count("ratio", ratio)
    reference = measure._positive("reference", reference)
    window = measure._positive("window", window)
    start, stop = measure._window(measure._number("start", start), measure._number("stop", stop))
    edges = measure._edges("edges", edges, 3)
    period = 1.0 / (ratio * reference)
    if edges[0] > start + period or edges[-1] < stop - period:
        raise ValueError(f"edges from {edges[0]} to {edges[-1]} do not cover {start} to {stop}")
    count = int(math.floor((stop - start - window) * reference + 1e-6)) + 1
    if count < 1:
        raise ValueError(f"the run from {start} to {stop} is shorter than one {window} s window")

    # Judge each window against the ideal clock, on the edges of the run alone
    edges = edges[(edges >= start - 2 * period) & (edges <= stop + 2 * period)]
    starts = start + np.arange(count) / reference
    peaks, errors = np.empty(count), np.empty(count)
    for k, begin in enumerate(starts):
        tie = measure.time_interval_error(edges, ratio * reference, begin, begin + window, SLIP_PPM)
        if tie.cycle_slip:
            raise ValueError(f"the window at {begin * 1e6:.3f} us holds {tie.edge_count} edges against "
                             f"{tie.expected_count:.1f} expected at {tie.frequency_error_ppm:+.0f} ppm, a slip")
        peaks[k], errors[k] = tie.peak_to_peak, tie.frequency_error_ppm

    worst = int(np.argmax(peaks))
    return JitterWindows(starts=starts, peak_to_peak=peaks, frequency_error_ppm=errors,
                         median=float(np.median(peaks)), worst=float(peaks[worst]), worst_start=float(starts[worst]))
