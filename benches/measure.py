"""Clock measurements"""

import math
from dataclasses import dataclass

import numpy as np


# Double precision resolves nothing finer than this amplitude ratio, so
# spur levels are floored at -300 dBc instead of reaching -inf.
SPUR_FLOOR_RATIO = 1e-15


def _number(name, value):
    """Return a finite float, or raise ValueError naming the argument."""
    if value is None or isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _series(name, values, minimum=1):
    """Return a finite 1-D float array of at least minimum samples."""
    if values is None:
        raise ValueError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} is text, not samples: {values!r}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} holds a value that is not a number") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite samples")
    return array


def _edges(name, values, minimum=2):
    """Return edge times that strictly increase."""
    edges = _series(name, values, minimum)
    if np.any(np.diff(edges) <= 0.0):
        raise ValueError(f"{name} must strictly increase")
    return edges


def _waveform(time, value, minimum=2):
    """Return a checked time axis and the samples on it."""
    time = _series("time", time, minimum)
    value = _series("value", value, minimum)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")

    # Repeated time points occur at ngspice breakpoints and are kept.
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time must not decrease")
    if time[-1] <= time[0]:
        raise ValueError("time does not advance")
    return time, value


def _positive(name, value):
    """Return a finite number above zero."""
    number = _number(name, value)
    if number <= 0.0:
        raise ValueError(f"{name} must be positive, not {number}")
    return number


def _count(name, value):
    """Return a positive whole number."""
    number = _number(name, value)
    if number < 1 or number != int(number):
        raise ValueError(f"{name} must be a positive whole number, not {value!r}")
    return int(number)


def _window(start, stop):
    """Return the window bounds, with None meaning unbounded."""
    low = -math.inf if start is None else _number("start", start)
    high = math.inf if stop is None else _number("stop", stop)
    if high <= low:
        raise ValueError(f"window stop {high} is not after start {low}")
    return low, high


def crossing_times(time, value, threshold=None, direction="rising"):
    """Return the interpolated times at which a waveform crosses a threshold."""
    time, value = _waveform(time, value)
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be rising or falling, not {direction!r}")

    # Take half the swing by default
    low, high = float(value.min()), float(value.max())
    if high <= low:
        raise ValueError("waveform is flat")
    level = 0.5 * (low + high) if threshold is None else _number("threshold", threshold)

    # Find the samples either side of each crossing
    before, after = value[:-1], value[1:]
    if direction == "rising":
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before >= level) & (after < level))
    if index.size == 0:
        raise ValueError(f"no {direction} crossing of {level}")

    # Interpolate linearly inside each step
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges_in_window(edges, start=None, stop=None):
    """Return the edges inside the half-open window [start, stop)."""
    edges = _edges("edges", edges, 1)
    low, high = _window(start, stop)
    return edges[(edges >= low) & (edges < high)]


def periods(edges, start=None, stop=None):
    """Return the period sequence between successive rising edges in a window."""
    selected = edges_in_window(edges, start, stop)
    if selected.size < 2:
        raise ValueError(f"{selected.size} edges in the window, at least 2 needed")
    return np.diff(selected)


def mean_frequency(edges, start=None, stop=None):
    """Return the mean frequency of the rising edges in a window."""
    selected = edges_in_window(edges, start, stop)
    if selected.size < 2:
        raise ValueError(f"{selected.size} edges in the window, at least 2 needed")
    return (selected.size - 1) / (selected[-1] - selected[0])


def duty_cycle(rising, falling, start=None, stop=None):
    """Return the mean high time over the mean period, in percent."""
    rising = edges_in_window(rising, start, stop)
    falling = _edges("falling", falling, 1)
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising edges in the window, at least 2 needed")

    # Pair each whole cycle with the single falling edge inside it
    first = np.searchsorted(falling, rising[:-1], side="right")
    last = np.searchsorted(falling, rising[1:], side="left")
    if np.any(last - first != 1):
        raise ValueError("a cycle does not hold exactly one falling edge")
    high = falling[first] - rising[:-1]

    return 100.0 * high.sum() / (rising[-1] - rising[0])


@dataclass(frozen=True)
class TimeIntervalError:
    """Time interval error of a clock against its ideal."""

    errors: np.ndarray
    peak_to_peak: float
    fitted_frequency: float
    frequency_error_ppm: float
    edge_count: int
    expected_count: float
    cycle_slip: bool


def _ideal_index(edges, frequency):
    """Return each edge's cycle number on the ideal clock and its time error."""
    index = np.rint((edges - edges[0]) * frequency)
    errors = edges - edges[0] - index / frequency
    return index, errors


def time_interval_error(edges, frequency, start, stop, ppm_limit=100.0):
    """Return the TIE of rising edges in a window against an ideal clock."""
    frequency = _positive("frequency", frequency)
    ppm_limit = _positive("ppm_limit", ppm_limit)
    low, high = _window(_number("start", start), _number("stop", stop))
    selected = edges_in_window(edges, low, high)
    if selected.size < 3:
        raise ValueError(f"{selected.size} edges in the window, at least 3 needed")

    # Remove the mean time offset
    index, errors = _ideal_index(selected, frequency)
    errors = errors - errors.mean()

    # Fit the frequency over the window
    slope = np.polyfit(index, selected, 1)[0]
    if slope <= 0.0:
        raise ValueError("edges do not advance on the ideal clock")
    fitted = 1.0 / slope
    ppm = (fitted / frequency - 1.0) * 1e6

    # Flag a slip from the count, the numbering or the frequency
    expected = (high - low) * frequency
    gap = np.any(np.diff(index) != 1)
    slip = bool(gap or abs(selected.size - expected) >= 1.0 or abs(ppm) > ppm_limit)

    return TimeIntervalError(
        errors=errors,
        peak_to_peak=float(errors.max() - errors.min()),
        fitted_frequency=float(fitted),
        frequency_error_ppm=float(ppm),
        edge_count=int(selected.size),
        expected_count=float(expected),
        cycle_slip=slip,
    )


def _whole_cycles(carrier, reference):
    """Return the carrier-to-reference ratio, which must be whole."""
    ratio = carrier / reference
    if abs(ratio - round(ratio)) > 1e-6:
        raise ValueError(f"carrier is {ratio} reference cycles, not a whole number")
    return int(round(ratio))


def _spur_level(spur, carrier):
    """Return a spur amplitude relative to the carrier, in dB."""
    if carrier <= 0.0:
        raise ValueError("carrier has no amplitude")
    return 20.0 * math.log10(max(spur / carrier, SPUR_FLOOR_RATIO))


def spur_levels_from_edges(edges, carrier, reference, start, cycles, harmonics=3, remove_frequency=False):
    """Return the spur level in dBc at each offset k*reference from the edge phase.

    With remove_frequency the window's mean frequency is fitted and taken out first, because a frequency
    offset left in is a phase ramp whose harmonics would read as spurs.
    """
    carrier = _positive("carrier", carrier)
    reference = _positive("reference", reference)
    cycles = _count("cycles", cycles)
    harmonics = _count("harmonics", harmonics)
    ratio = _whole_cycles(carrier, reference)
    start = _number("start", start)
    selected = edges_in_window(edges, start, start + cycles / reference)

    # Require exactly one edge per carrier cycle
    length = ratio * cycles
    if selected.size != length:
        raise ValueError(f"{selected.size} edges in {cycles} reference cycles, {length} expected")
    index, errors = _ideal_index(selected, carrier)
    if np.any(index != np.arange(length)):
        raise ValueError("an edge is missing or extra in the window")
    if remove_frequency:
        errors = errors - np.polyval(np.polyfit(index, errors, 1), index)

    # Take the phase at the reference harmonics without a window
    if 2 * harmonics >= ratio:
        raise ValueError(f"offset {harmonics} reaches the carrier's Nyquist limit")
    phase = 2.0 * math.pi * carrier * errors
    levels = {}
    for k in range(1, harmonics + 1):
        kernel = np.exp(-2j * math.pi * k * cycles * np.arange(length) / length)

        # Small phase modulation of depth beta puts beta/2 of the carrier in each sideband.
        sideband = abs(np.dot(phase, kernel)) / length
        levels[k] = levels[-k] = _spur_level(sideband, 1.0)
    return levels


def _fourier_coefficients(time, value, frequencies):
    """Return the Fourier coefficients of a piecewise-linear waveform."""
    duration = time[-1] - time[0]
    midpoint = 0.5 * (time[:-1] + time[1:])
    half = 0.5 * np.diff(time)
    centre = 0.5 * (value[:-1] + value[1:])
    slope = np.divide(np.diff(value), 2.0 * half, out=np.zeros_like(half), where=half > 0.0)

    coefficients = []
    for frequency in frequencies:
        omega = 2.0 * math.pi * frequency
        x = omega * half

        # Switch to the series for short steps to avoid cancellation
        small = np.abs(x) < 1e-2
        safe = np.where(small, 1.0, x)
        odd = np.where(small, x / 3.0 - x**3 / 30.0, (np.sin(safe) - safe * np.cos(safe)) / safe**2)
        even = np.sinc(x / math.pi)

        integral = np.exp(-1j * omega * midpoint) * 2.0 * half * (centre * even - 1j * slope * half * odd)
        coefficients.append(integral.sum() / duration)
    return np.array(coefficients)


def spur_levels_from_waveform(time, value, carrier, reference, start, cycles, harmonics=3):
    """Return the spur level in dBc at each offset k*reference from the sampled waveform."""
    time, value = _waveform(time, value)
    carrier = _positive("carrier", carrier)
    reference = _positive("reference", reference)
    cycles = _count("cycles", cycles)
    harmonics = _count("harmonics", harmonics)
    ratio = _whole_cycles(carrier, reference)
    start = _number("start", start)
    stop = start + cycles / reference
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start} to {stop} is outside the record {time[0]} to {time[-1]}")

    # Cut the record to the window
    inside = (time > start) & (time < stop)
    cut_time = np.concatenate(([start], time[inside], [stop]))
    cut_value = np.interp(cut_time, time, value)

    # Evaluate the carrier and its sidebands over whole cycles
    if 2 * harmonics >= ratio:
        raise ValueError(f"offset {harmonics} reaches the carrier's Nyquist limit")
    offsets = [sign * k for k in range(1, harmonics + 1) for sign in (1, -1)]
    frequencies = [carrier] + [carrier + offset * reference for offset in offsets]
    amplitude = np.abs(_fourier_coefficients(cut_time, cut_value, frequencies))

    return {offset: _spur_level(spur, amplitude[0]) for offset, spur in zip(offsets, amplitude[1:])}


def reference_spur(levels):
    """Return the largest spur level in dBc from a table of offsets."""
    if not levels:
        raise ValueError("no spur levels given")
    return worst([_number(f"spur at offset {k}", level) for k, level in levels.items()])


def phase_error_per_cycle(clock_edges, reference_edges, ratio, reference):
    """Return the reference edge times and the mean phase error of each cycle in carrier cycles."""
    clock = _edges("clock_edges", clock_edges)
    reference_times = _edges("reference_edges", reference_edges)
    ratio = _count("ratio", ratio)
    period = 1.0 / (ratio * _positive("reference", reference))

    # Build the ideal clock from each reference edge
    starts = reference_times[:-1]
    ideal = (starts[:, None] + np.arange(ratio)[None, :] * period).ravel()

    # Align the first clock edge to the first ideal edge
    first = int(np.argmin(np.abs(clock - ideal[0])))
    if abs(clock[first] - ideal[0]) >= 0.5 * period:
        raise ValueError("no clock edge within half a cycle of the first reference edge")
    matched = clock[first:first + ideal.size]
    if matched.size != ideal.size:
        raise ValueError(f"{matched.size} clock edges after the first reference edge, {ideal.size} needed")

    # Express the error in carrier cycles and check for slips
    errors = (matched - ideal) / period
    if np.any(np.abs(errors) >= 0.5):
        raise ValueError("a clock edge is half a cycle or more off its ideal, a cycle slip")
    return starts, errors.reshape(-1, ratio).mean(axis=1)


@dataclass(frozen=True)
class StepResponse:
    """Settling time and overshoot of the phase error after a step."""

    settling_time: float
    peak_error: float


def step_response(times, errors, step, step_time, band=0.1):
    """Return the settling time and the overshoot past zero as a fraction of the step."""
    times = _edges("times", times)
    errors = _series("errors", errors, 2)
    if times.size != errors.size:
        raise ValueError(f"times has {times.size} samples but errors has {errors.size}")
    step = _number("step", step)
    if step == 0.0:
        raise ValueError("step is zero")
    step_time = _number("step_time", step_time)
    band = _number("band", band)
    if not 0.0 < band < 0.5:
        raise ValueError(f"band must lie between 0 and 0.5, not {band}")

    # Reference the error to its level before the step
    before = times < step_time
    if not np.any(before):
        raise ValueError("no phase error sample before the step")
    after = ~before
    if np.count_nonzero(after) < 2:
        raise ValueError("fewer than 2 phase error samples after the step")
    relative = (errors[after] - errors[before].mean()) / step
    after_times = times[after]

    # Catch a step of the wrong sign or one that never arrived
    if relative.max() < 0.5:
        raise ValueError("the error never reaches half the step in its direction")

    # Find the last exit from the band
    outside = np.abs(relative) > band
    if outside[-1]:
        raise ValueError("the error has not settled inside the band by the end of the record")
    last = int(np.flatnonzero(outside)[-1])
    edge = math.copysign(band, relative[last])
    fraction = (relative[last] - edge) / (relative[last] - relative[last + 1])
    crossing = after_times[last] + fraction * (after_times[last + 1] - after_times[last])

    return StepResponse(
        settling_time=float(crossing - step_time),
        peak_error=float(max(0.0, -relative.min())),
    )


def percent_difference(value, reference):
    """Return abs(value - reference) as a percentage of the reference."""
    value = _number("value", value)
    reference = _number("reference", reference)
    if reference == 0.0:
        raise ValueError("reference is zero")
    return abs(value - reference) / abs(reference) * 100.0


def edges_per_cycle(edges, references):
    """Return the number of rising edges between each reference edge and the next."""
    edges = _edges("edges", edges, 1)
    references = _edges("references", references, 2)
    return np.diff(np.searchsorted(edges, references, side="left"))


def interval_frequencies(edges, starts, stops):
    """Return the mean frequency of the rising edges inside each interval [start, stop)."""
    edges = _edges("edges", edges, 2)
    starts = _series("starts", starts, 1)
    stops = _series("stops", stops, 1)
    if starts.size != stops.size:
        raise ValueError(f"{starts.size} interval starts but {stops.size} stops")
    return np.array([mean_frequency(edges, start, stop) for start, stop in zip(starts, stops)])


def correction_slope(frequencies, words, minimum_span):
    """Return the least-squares slope of frequency against tracking word, in Hz a unit."""
    frequencies = _series("frequencies", frequencies, 3)
    words = _series("words", words, 3)
    if frequencies.size != words.size:
        raise ValueError(f"{frequencies.size} frequencies but {words.size} words")
    minimum_span = _positive("minimum_span", minimum_span)

    # Judge nothing from a word that barely moved
    span = float(words.max() - words.min())
    if span < minimum_span:
        raise ValueError(f"the word spans {span:.3g} units, at least {minimum_span:g} needed")
    return float(np.polyfit(words, frequencies, 1)[0])


def off_rail_counts(levels, low, high):
    """Return how many levels of each row lie strictly between low and high."""
    if levels is None or isinstance(levels, (str, bytes)):
        raise ValueError("levels are missing or text")
    try:
        table = np.asarray(levels, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("levels hold a value that is not a number") from error
    if table.ndim != 2 or table.size == 0:
        raise ValueError(f"levels must be a non-empty table of rows, not of shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("levels hold NaN or infinite values")
    low, high = _number("low", low), _number("high", high)
    if high <= low:
        raise ValueError(f"high {high} is not above low {low}")
    return np.count_nonzero((table > low) & (table < high), axis=1)


def mean_power(time, voltage, current, start=None, stop=None):
    """Return the time average of voltage times current over a window."""
    time, voltage = _waveform(time, voltage)
    current = _series("current", current, 2)
    if current.size != time.size:
        raise ValueError(f"time has {time.size} samples but current has {current.size}")
    low, high = _window(start, stop)
    low = time[0] if low == -math.inf else low
    high = time[-1] if high == math.inf else high
    if low < time[0] or high > time[-1]:
        raise ValueError(f"window {low} to {high} is outside the record {time[0]} to {time[-1]}")

    # Integrate the product over the window by trapezoids
    power = voltage * current
    inside = (time > low) & (time < high)
    cut_time = np.concatenate(([low], time[inside], [high]))
    cut_power = np.interp(cut_time, time, power)
    energy = np.sum(0.5 * (cut_power[1:] + cut_power[:-1]) * np.diff(cut_time))

    return float(energy / (high - low))


def worst(values, target=None, largest=True):
    """Return the value farthest from target, or the largest (or smallest) with no target."""
    values = _series("values", values, 1)
    if target is None:
        position = int(np.argmax(values) if largest else np.argmin(values))
    else:
        position = int(np.argmax(np.abs(values - _number("target", target))))
    return float(values[position])
