"""Characterisation measurements"""

import numpy as np

from benches import measure


class MeasurementError(ValueError):
    """A waveform that does not hold what a measurement needs."""


def edges(time, value, threshold, direction="rising", start=None):
    """Crossing times of a waveform, after an optional start."""
    try:
        found = measure.crossing_times(time, value, threshold, direction)
    except ValueError as error:
        raise MeasurementError(str(error)) from error
    return found if start is None else found[found >= start]


def all_crossings(time, value, threshold):
    """Crossings in either direction, in time order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_frequencies(rises, windows):
    """Frequency from a straight-line fit of the rising edges inside each (start, stop) window."""
    result = []
    for start, stop in windows:
        inside = rises[(rises >= start) & (rises < stop)]
        if inside.size < 4:
            raise MeasurementError(f"{inside.size} CKV rises between {start:.4e} and {stop:.4e} s, at least 4 needed")
        slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
        result.append(1.0 / slope)
    return result


def dither_weight(rises, windows):
    """Frequency with d low (the mean of the outer windows) and the fall in frequency with d high."""
    low_before, high, low_after = window_frequencies(rises, windows)
    low = 0.5 * (low_before + low_after)
    return low, low - high, abs(low_before - low_after)


# TDC

def majority(word):
    """Three-tap majority of a word, each end taken with its own neighbour."""
    word = np.asarray(word, dtype=bool)
    padded = np.concatenate(([word[0]], word, [word[-1]]))
    return (padded[:-2].astype(int) + padded[1:-1] + padded[2:]) >= 2


def first_edge(word, direction="rising"):
    """Lowest tap that reads 1 above a 0 (0 above a 1 for a falling edge) in the majority of the word."""
    filtered = majority(word)
    if direction == "falling":
        filtered = ~filtered
    taps = np.flatnonzero(filtered[:-1] & ~filtered[1:])
    return int(taps[0]) if taps.size else None


def word_at(raw, when, threshold, stages):
    return np.array([np.interp(when, raw["time"], raw[f"v(q{i})"]) > threshold for i in range(stages)])


def tdc_period(words):
    """DCO period in TDC stages, as the mean high run plus the mean low run of the captured words."""
    # Runs between two edges are used rather than like-edge spacings, because at the fast corner
    # a word spans little more than one DCO period and seldom holds two like edges.
    runs = {True: [], False: []}
    for word in words:
        high = majority(word)
        crossings = np.flatnonzero(high[1:] != high[:-1])
        for first, second in zip(crossings[:-1], crossings[1:]):
            runs[bool(high[first + 1])].append(second - first)
    if not runs[True] or not runs[False]:
        raise MeasurementError("the TDC words hold no whole high run or no whole low run")
    return float(np.mean(runs[True]) + np.mean(runs[False])), len(runs[True]) + len(runs[False])


def tdc_offset(words, references, clock_edges, stages, period, direction="rising"):
    """Fraction of a period that the decoder reads, less the fraction seen on CKV itself, in cycles.

    clock_edges are the CKV edges of the given direction, and the word's edge of that direction is read.
    """
    differences = []
    for word, edge in zip(words, references):
        tap = first_edge(word, direction)
        following = clock_edges[clock_edges > edge]
        if tap is None or following.size == 0:
            continue
        read = 1.0 - (tap + 0.5) / stages
        seen = (following[0] - edge) / period
        differences.append(read - seen)
    if not differences:
        raise MeasurementError(f"no TDC word holds a {direction} edge")
    mean = np.angle(np.mean(np.exp(2j * np.pi * np.array(differences)))) / (2 * np.pi)
    return float(mean % 1.0), len(differences)


def chain_timing(launches, crossings, limit):
    """Times at which each launched edge reaches every node of a chain, None where it does not."""
    # Each node's next crossing after the one before it is the same edge, because the spacing of
    # edges along the chain is many stages.
    tracks = []
    for launch in launches:
        track = [launch]
        for times in crossings:
            later = times[times > track[-1]]
            if later.size == 0 or later[0] - track[-1] > limit:
                track = None
                break
            track.append(later[0])
        if track is not None:
            tracks.append(track[1:])
    return np.array(tracks)


def tdc_bins(time, ckv, taps, threshold, start, reference=None):
    """Delay from each tap to the next for CKV rising and falling edges, averaged over the edges.

    With a reference waveform, only edges that cross the whole chain while it is low are used,
    because the flip-flops load the chain differently while they are open.
    """
    rises = edges(time, ckv, threshold, "rising", start)
    falls = edges(time, ckv, threshold, "falling", start)
    crossings = [all_crossings(time, value, threshold) for value in taps]
    limit = 0.5 * float(np.median(np.diff(rises)))
    result = {}
    for name, launches in (("rising", rises), ("falling", falls)):
        tracks = chain_timing(launches, crossings, limit)
        if tracks.size and reference is not None:
            inside = (time >= tracks[:, :1]) & (time <= tracks[:, -1:])
            quiet = np.array([np.all(reference[row] < threshold) for row in inside])
            tracks = tracks[quiet]
        if tracks.size == 0:
            raise MeasurementError(f"no CKV {name} edge runs the whole TDC chain")
        result[name] = np.diff(tracks, axis=1).mean(axis=0)
        result[f"{name}_edges"] = len(tracks)
    if np.any(result["rising"] <= 0) or np.any(result["falling"] <= 0):
        raise MeasurementError("a TDC bin is not positive")
    return result


# Dither path

def flyback_timing(time, ckd0, taps, ckd, code, threshold, start, limit=None):
    """CKD0 rise to each tap's rise, and the tap-to-CKD delay at the code in use.

    limit: longest step from one tap to the next, half the CKD0 period unless given.
    """
    launches = edges(time, ckd0, threshold, "rising", start)
    crossings = [edges(time, value, threshold, "rising") for value in taps]
    if limit is None:
        limit = 0.5 * float(np.median(np.diff(launches)))
    tracks = chain_timing(launches, crossings, limit)
    if tracks.size == 0:
        raise MeasurementError("no CKD0 edge runs the whole flyback line")
    delays = tracks - launches[:len(tracks), None]

    # The tap mux is a tree of equal paths, so its delay at one code serves for every code
    outputs = edges(time, ckd, threshold, "rising")
    mux = []
    for arrival in tracks[:, code]:
        later = outputs[outputs > arrival]
        if later.size and later[0] - arrival < limit:
            mux.append(later[0] - arrival)
    if not mux:
        raise MeasurementError(f"no CKD edge follows tap {code}")
    return delays.mean(axis=0), float(np.mean(mux)), len(tracks)


# Flyback line over supply and temperature

def delay_ratios(delays, nominal):
    """Each code's delay over its delay in the same deck at the nominal supply and temperature."""
    delays = np.asarray(delays, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or delays.shape != nominal.shape:
        raise MeasurementError(f"{delays.size} delays cannot be set against {nominal.size} nominal delays")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(nominal))) or np.any(delays <= 0) or np.any(nominal <= 0):
        raise MeasurementError("a flyback delay is not a positive number")
    return delays / nominal


def extend_line(delays, count):
    """Delays of the first codes of a line, carried on to `count` codes along a straight line.

    The line is fitted to the later half of the codes given, where every cell is alike.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.size < 4 or delays.size > count:
        raise MeasurementError(f"{delays.size} timed codes cannot be carried on to {count}")
    codes = np.arange(delays.size)
    later = codes >= delays.size // 2
    slope, origin = np.polyfit(codes[later], delays[later], 1)
    if not slope > 0:
        raise MeasurementError("the timed flyback delays do not rise with code")
    return np.concatenate((delays, origin + slope * np.arange(delays.size, count)))


def parking_codes(delays, frequency, reach):
    """Codes whose delay lies within `reach` DCO periods of code 0's, where the calibration can park."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not frequency > 0:
        raise MeasurementError("no flyback delays or no DCO frequency")
    return np.flatnonzero(delays - delays[0] <= reach / frequency)


def largest_change(ratios, codes):
    """Relative delay change of largest size among the codes, signed, and the code where it is."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise MeasurementError("no code to judge")
    changes = np.asarray(ratios, dtype=float)[codes] - 1.0
    worst = int(np.argmax(np.abs(changes)))
    return float(changes[worst]), int(codes[worst])


def divider_delay(rises, divided):
    """Delay from the CKV rise that clocks the divider to the CKD0 rise."""
    delays = []
    for edge in divided:
        before = rises[rises < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasurementError("no CKV rise precedes a CKD0 rise")
    return float(np.mean(delays))


# Retimer

def retimer_bracket(references, captures, falls):
    """Range of the retimer's sampling offset from the CKV falling edge, one bound from each FREF edge."""
    # The first flip-flop takes FREF on falling edge e1 and CKR follows falling edge e2 = e1 + T, so
    # FREF came after e0 + offset and no later than e1 + offset.
    low, high = -np.inf, np.inf
    used = 0
    for reference in references:
        later = captures[captures > reference]
        if later.size == 0:
            continue
        before = np.flatnonzero(falls < later[0])
        if before.size < 3:
            continue
        second = before[-1]
        first, previous = falls[second - 1], falls[second - 2]
        if first < reference - (falls[second] - first):
            raise MeasurementError("CKR follows FREF by more than two CKV periods")
        low = max(low, reference - first)
        high = min(high, reference - previous)
        used += 1
    if used == 0:
        raise MeasurementError("no FREF edge gave a CKR edge")
    if not low < high:
        raise MeasurementError("the retimer's captures disagree about its sampling point")
    return low, high, used


# Disturbance

def local_steps(rises, clocks, levels, settle, dither_period, reach=4):
    """Phase step of CKV at each clock edge, from straight lines through the rises on either side.

    rises: CKV rising edges. clocks: CKD rising edges. levels: d after each clock edge (0 before the
    first). dither_period: lengthening of the CKV period while d is high. Rises within `settle` after a
    clock edge are left out while the ring recovers. The slope of each line is the mean rise spacing
    inside the intervals within `reach` clock edges that hold the same d, so the step is what remains
    beyond the frequency change of d itself. Returns the steps in seconds, positive when the CKV edges
    after the clock edge come later, and NaN at the first and last clock edges.
    """
    rises = np.asarray(rises, dtype=float)
    clocks = np.asarray(clocks, dtype=float)
    levels = np.asarray(levels, dtype=int)
    if clocks.size != levels.size or clocks.size < 3:
        raise MeasurementError("each of at least three clock edges needs its d level")
    bounds = np.concatenate((clocks, [np.inf]))
    members = [np.flatnonzero((rises > clocks[j] + settle) & (rises < bounds[j + 1])) for j in range(clocks.size)]
    index = np.arange(rises.size, dtype=float)

    def slope(j):
        spacings = []
        for i in range(max(0, j - reach), min(clocks.size - 1, j + reach + 1)):
            if members[i].size >= 2:
                spacings += list(np.diff(rises[members[i]]) - (levels[i] - levels[j]) * dither_period)
        if not spacings:
            raise MeasurementError(f"no interval near clock edge {j} holds two CKV rises")
        return float(np.mean(spacings))

    steps = np.full(clocks.size, np.nan)
    for j in range(1, clocks.size - 1):
        before, after = members[j - 1], members[j]
        if before.size < 2 or after.size < 2:
            continue
        before_period, after_period = slope(j - 1), slope(j)
        before_origin = np.mean(rises[before] - index[before] * before_period)
        after_origin = np.mean(rises[after] - index[after] * after_period)

        # Cycles of each line at the clock edge, the later line's count the smaller for a later edge
        before_cycles = (clocks[j] - before_origin) / before_period
        after_cycles = (clocks[j] - after_origin) / after_period
        steps[j] = (before_cycles - after_cycles) * before_period
    return steps


def precise_edges(time, value, threshold, rough):
    """Rising crossings refined by a cubic through the four samples around each."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    refined = []
    for when in rough:
        i = int(np.searchsorted(time, when)) - 1
        if i < 1 or i + 2 >= time.size:
            refined.append(when)
            continue
        span = slice(i - 1, i + 3)
        samples, levels = time[span], value[span] - threshold
        if np.any(np.diff(levels) <= 0) or np.any(np.diff(samples) <= 0):
            refined.append(when)
            continue
        refined.append(float(np.polyval(np.polyfit(levels, samples - samples[1], 3), 0.0) + samples[1]))
    return np.array(refined)


def levels_after(time, value, threshold, clocks):
    """Logic level of a waveform midway between each clock edge and the next (or the record's end)."""
    following = np.concatenate((clocks[1:], [time[-1]]))
    return (np.interp(0.5 * (clocks + following), time, value) > threshold).astype(int)


def transition_time(time, value, vdd, rises):
    """Mean 20 to 80% time of the rising edges."""
    low = edges(time, value, 0.2 * vdd)
    high = edges(time, value, 0.8 * vdd)
    spans = []
    for rise in rises:
        before, after = low[low <= rise], high[high >= rise]
        if before.size and after.size:
            spans.append(after[0] - before[-1])
    if not spans:
        raise MeasurementError("no rising edge has both a 20% and an 80% crossing")
    return float(np.mean(spans))


def landing_phases(rises, clocks):
    """Fraction of the CKV period from the last rise to each clock edge."""
    phases = []
    for clock in clocks:
        index = np.searchsorted(rises, clock) - 1
        if index < 0 or index + 1 >= rises.size:
            raise MeasurementError("a clock edge lies outside the CKV record")
        phases.append((clock - rises[index]) / (rises[index + 1] - rises[index]))
    return np.array(phases)


def first_harmonic(phases, values, at):
    """Least-squares mean and first harmonic of values against phase in cycles, evaluated at `at`."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 3:
        raise MeasurementError(f"{phases.size} points cannot fix a mean and a first harmonic")

    def basis(phase):
        angle = 2 * np.pi * np.asarray(phase, dtype=float)
        return np.column_stack((np.ones(angle.size), np.cos(angle), np.sin(angle)))

    solution = np.linalg.lstsq(basis(phases), np.asarray(values, dtype=float), rcond=None)[0]
    return basis(at) @ solution


def high_fraction(time, value, threshold, start, stop):
    """Share of the time from start to stop that a waveform spends above a threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the span {start:.4e} to {stop:.4e} s lies outside the waveform")
    crossings = all_crossings(time, value, threshold)
    crossings = crossings[(crossings > start) & (crossings < stop)]
    bounds = np.concatenate(([start], crossings, [stop]))
    middles = 0.5 * (bounds[:-1] + bounds[1:])
    high = np.interp(middles, time, value) >= threshold
    return float(np.sum(np.diff(bounds)[high]) / (stop - start))
