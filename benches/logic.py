# Logic bench around the loop model

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from model import closed_loop
from model.closed_loop import FREF, Bubble, JobFailure, Settings, presets_from
from model.write_cases import CaseError, load_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("typical", "slow", "fast")
WORKERS = 2

LOCK_LIMIT = 1000          # 20 us in reference cycles
HELD = 64                  # cycles of lock that end a run early
CALIBRATION = 64 * 272     # calibration sweep, reference cycles
PRESET_CYCLE = 12          # cycle of the preset enable write, after writes on cycles 2 to 6
LATENCY = 1                # PHE during cycle i measures FREF edge i - LATENCY
QUARTER = 0.25             # least distance in periods of the parked code from the noisiest code

# Flyback delay over its nominal value at the supply and temperature ends, as the record holds it
FLYBACK_ENDS = (("1.71 V", "flyback_supply_low"), ("1.89 V", "flyback_supply_high"), ("-40 C", "flyback_cold"),
                ("125 C", "flyback_hot"))

# Registers, control and status bits, sequencer states
RATIO, ALPHA_ACQ, ALPHA_TRK, RHO_ACQ, RHO_TRK, CONTROL, DELAY = 0, 1, 2, 3, 4, 5, 6
PRESET_ENABLE, WINDOW = 11, 13
CALIBRATE, COARSE_MOVES = 1, 8
DONE, FAILED = 4, 8
CALIBRATION_STATE, TRACKING = 6, 7


# Register writes that set a corner up: ratio, control and the retimer window
# at the lag the characterisation measured, with a half width of 2 stages
def setup_writes(record, control):
    window = (2 << 5) | (int(round(record.retimer_lag)) & 0x1F)
    return [(2, RATIO, record.ratio), (3, CONTROL, control), (4, WINDOW, window)]


def say(text):
    print(text, flush=True)


class CaseFailure(Exception):
    pass


# Checks shared by the cases
def require(condition, message):
    if not condition:
        raise CaseFailure(message)


def ratio_by_cycle(cycles, start_ratio, writes):
    ratio = np.full(cycles, start_ratio)
    for cycle, address, value in sorted(writes):
        if address == RATIO and cycle < cycles:
            ratio[cycle:] = value & 0x1F
    return ratio


# Cycles with the lock flag set while the true CKV count over the last 16
# cycles is more than 2 away from 16 N
def false_locks(result, ratio, grace=()):
    counts = closed_loop.window_counts(result.edges, result.time, 16)
    ratio = np.broadcast_to(np.asarray(ratio), result.time.shape)
    wrong = result.lock & ((counts < 0) | (np.abs(counts - 16 * ratio) > 2))
    for first, last in grace:
        wrong[first:last] = False
    return np.flatnonzero(wrong)


# First cycle from start on where PHE turns valid after a restart
def first_seed(result, start):
    valid = np.asarray(result.phe_valid, dtype=bool)
    turned = np.flatnonzero(valid[1:] & ~valid[:-1]) + 1
    turned = turned[turned >= start]
    return int(turned[0]) if turned.size else None


def lock_cycle(result, start=0):
    return closed_loop.first_true(result.lock, start)


def require_no_false_lock(result, ratio, grace=()):
    bad = false_locks(result, ratio, grace)
    if bad.size:
        raise CaseFailure(f"lock flag set with the wrong CKV count at cycle {bad[0]}")


def require_lock(result, start, limit=LOCK_LIMIT):
    found = lock_cycle(result, start)
    require(found is not None and found - start <= limit,
            f"no lock within {limit} cycles of cycle {start}"
            + ("" if found is None else f" (lock at {found})"))
    return found


# Fraction of a CKV period from a time to the next rising edge
def eps_at(edges, times):
    phase = closed_loop.ckv_phase(edges, times)
    return 1.0 - (phase - np.floor(phase))


# Where a dither update lands in the ring's cycle for each delay code, counted
# from the CKV rise that clocks the divider
def landing_phases(divider_delay, delays, frequency):
    return np.mod((divider_delay + np.asarray(delays, dtype=float)) * frequency, 1.0)


# Distance in cycles between two phases on the unit circle
def circular_distance(first, second):
    difference = np.mod(np.asarray(first) - np.asarray(second), 1.0)
    return np.minimum(difference, 1.0 - difference)


# Mean PHE squared at each delay code of a calibration sweep, skipping the
# settling samples at each code as the calibration does
def noise_by_code(result, settle=16):
    sweeping = result.state == CALIBRATION_STATE
    curve = np.full(64, np.nan)
    for code in range(64):
        cycles = np.flatnonzero(sweeping & (result.delay == code))[settle:]
        if cycles.size:
            curve[code] = float(np.mean(result.phe[cycles] ** 2))
    if np.isnan(curve).any():
        raise CaseFailure(f"the sweep skipped delay codes {np.flatnonzero(np.isnan(curve)).tolist()}")
    return curve


def local_maxima(values):
    values = np.asarray(values)
    inner = np.flatnonzero((values[1:-1] > values[:-2]) & (values[1:-1] >= values[2:])) + 1
    return inner


# Noise curves set through FREF jitter, rms seconds at each delay code
JITTER_PEAK = 10e-12
C1_PERIOD = 6.7
C1_FIRST = 3.0
C1_LARGEST = (2, 4)


def c1_peaks():
    return C1_FIRST + C1_PERIOD * np.arange(10)


def c1_jitter():
    codes = np.arange(64)
    variance = np.zeros(64)
    for index, peak in enumerate(c1_peaks()):
        height = 1.0 if index in C1_LARGEST else 0.6
        variance += height * np.exp(-0.5 * (codes - peak) ** 2)
    return (JITTER_PEAK * np.sqrt(variance)).tolist()


def long_period_jitter(period=62.5, worst=20):
    codes = np.arange(64)
    variance = 0.5 * (1 + np.cos(2 * np.pi * (codes - worst) / period))
    return (JITTER_PEAK * np.sqrt(variance)).tolist()


# Record with every dither disturbance table at zero
def quiet(record):
    changes = {}
    for name in ("disturbance", "disturbance_falling", "disturbance_clock"):
        table = getattr(record, name, None)
        if table:
            changes[name] = [0.0] * len(table)
    return dataclasses.replace(record, **changes)


# Frequency offset that makes word the lock point at the preset coarse code
def offset_for_word(record, coarse, word):
    from model.edge import EdgeModel

    model = EdgeModel(record)
    units = int(math.floor(word))
    fraction = word - units
    low = model.frequency(coarse, units, 0)
    high = model.frequency(coarse, units, 1)
    return record.ratio * FREF - ((1 - fraction) * low + fraction * high)


class Case:
    def __init__(self, name, jobs, check, broken=None):
        self.name = name
        self.jobs = jobs
        self.check = check
        self.broken = broken
        self.results = []


# Case builders
def cold_start(corner, record, through_calibration=False):
    ratio = record.ratio
    if through_calibration:
        writes = setup_writes(record, CALIBRATE | COARSE_MOVES)
        cycles = LOCK_LIMIT + CALIBRATION + 1200
        stop = None
    else:
        writes = setup_writes(record, COARSE_MOVES)
        cycles = LOCK_LIMIT + HELD
        stop = HELD
    settings = Settings(cycles=cycles, writes=writes, stop_after_lock=stop)

    def check(results):
        result = results[0]
        found = require_lock(result, 2)
        frequency = closed_loop.mean_frequency(result.edges, result.time[found], result.time[-1])
        error = frequency / (ratio * FREF) - 1
        require(abs(error) < 200e-6, f"CKV {frequency / 1e6:.3f} MHz in lock")
        return f"lock after {found * 20 / 1000:.2f} us, CKV {error * 1e6:+.0f} ppm"

    return Case(f"cold start {corner}", [(record, settings)], check)


# Calibration of the run that a cold start case made
def cold_calibration(corner, cold_case):
    def check(results):
        result = cold_case.results[0] if cold_case.results else None
        require(isinstance(result, closed_loop.Result), f"the cold start at {corner} did not run")
        done = calibration_finished(result)
        curve = noise_by_code(result)
        shape = (f"noise curve from {curve.min():.3g} to {curve.max():.3g} cycles^2, "
                 f"largest {curve.max() / curve.mean():.2f} of the mean")
        require(not result.status[-1] & FAILED, f"failure flagged, delay {result.delay[-1]} ({shape})")
        return f"done after {done} cycles, parked at {result.delay[-1]} ({shape})"

    return Case(f"calibration from the cold start {corner}", [], check)


def ratio_change(corner, record):
    switch = LOCK_LIMIT + 100
    writes = setup_writes(record, COARSE_MOVES) + [(5, RATIO, 16), (switch, RATIO, 20)]
    settings = Settings(cycles=switch + LOCK_LIMIT + HELD, writes=writes)

    def check(results):
        result = results[0]
        first = require_lock(result, 2)
        require(first < switch, "no lock at N = 16 before the ratio write")
        before = closed_loop.mean_frequency(result.edges, result.time[switch - 64], result.time[switch])
        require(abs(before / (16 * FREF) - 1) < 200e-6, f"CKV {before / 1e6:.3f} MHz before the write")
        dropped = closed_loop.first_true(~result.lock, switch)
        require(dropped is not None and dropped <= switch + 3, "lock flag held after the ratio write")
        require(result.loss[dropped:dropped + 4].any(), "no loss flag after the ratio write")
        relock = require_lock(result, dropped)
        require(relock - switch <= LOCK_LIMIT, f"relock {relock - switch} cycles after the write")
        after = closed_loop.mean_frequency(result.edges, result.time[relock], result.time[-1])
        require(abs(after / 1e9 - 1) < 200e-6, f"CKV {after / 1e6:.3f} MHz after relock")
        return f"lock lost at +{dropped - switch}, relock at 1.0 GHz after {(relock - switch) * 0.02:.2f} us"

    return Case(f"ratio 16 to 20 {corner}", [(record, settings)], check)


def start_off(record):
    offsets = (30e6, -30e6, 50e6, -50e6)
    jobs = []
    for offset in offsets:
        settings = Settings(cycles=2 * LOCK_LIMIT, presets=presets_from(record, cycle=PRESET_CYCLE),
                            writes=setup_writes(record, COARSE_MOVES), frequency_offset=offset)
        jobs.append((record, settings))

    def check(results):
        notes = []
        for offset, result in zip(offsets, results):
            bad = false_locks(result, record.ratio)
            if bad.size:
                raise CaseFailure(f"{offset / 1e6:+.0f} MHz: lock flag with the wrong count at cycle {bad[0]}")
            found = lock_cycle(result)
            notes.append(f"{offset / 1e6:+.0f} MHz " + ("no lock" if found is None else f"lock at {found}"))
        return ", ".join(notes)

    return Case("starts 30 and 50 MHz off", jobs, check)


def gear_shift(record):
    integrals = (2, -2, 8, -8, 14, -14)
    jobs = []
    for integral in integrals:
        word = 32 + integral
        offset = offset_for_word(record, record.coarse, word)
        settings = Settings(cycles=600, presets=presets_from(record, integrator=word, cycle=PRESET_CYCLE),
                            writes=setup_writes(record, 0), frequency_offset=offset,
                            stop_after_lock=200)
        jobs.append((record, settings))

    def check(results):
        notes = []
        for integral, result in zip(integrals, results):
            label = f"integral {integral:+d}"
            found = lock_cycle(result, PRESET_CYCLE)
            require(found is not None, f"{label}: no lock")
            shifted = closed_loop.first_true(result.state == TRACKING, found)
            require(shifted is not None, f"{label}: no gear shift within {result.cycles} cycles")
            require(not result.loss[PRESET_CYCLE + 2:].any(), f"{label}: loss flag")
            peak = float(np.max(np.abs(result.phe[found:])))
            require(peak < 0.25, f"{label}: abs(PHE) reached {peak:.3f}")
            around = result.word[max(shifted - 4, found):shifted + 16]
            swing = float(np.max(around) - np.min(around))
            require(swing <= 1.0, f"{label}: word moved {swing:.3f} units across the shift")
            notes.append(f"{integral:+d}: {swing:.2f} u, {peak:.3f}")
        return "word swing and peak PHE " + ", ".join(notes)

    return Case("gear shift", jobs, check)


def target_positions(corner, record):
    jobs = []
    for position in range(16):
        sign = 1 if position % 2 == 0 else -1
        rng = np.random.default_rng(position)
        flips = rng.random(600) < 0.5
        extra = [(cycle, sign * int(flip)) for cycle, flip in enumerate(flips)]
        settings = Settings(cycles=LOCK_LIMIT + HELD, writes=setup_writes(record, COARSE_MOVES),
                            frequency_offset=position / 16 * record.k_coarse,
                            retimer_extra=extra, extra_states=(1, 2, 3), stop_after_lock=HELD)
        jobs.append((record, settings))

    def check(results):
        margins = []
        for position, result in enumerate(results):
            found = lock_cycle(result, 2)
            require(found is not None and found <= LOCK_LIMIT,
                    f"position {position}/16: no lock within 20 us")
            words = result.word[found:]
            margin = float(min(np.min(words) - 0, 63 - np.max(words)))
            require(margin >= 4, f"position {position}/16: word {np.min(words):.2f} to {np.max(words):.2f}")
            margins.append(margin)
        return f"16 positions locked, word at least {min(margins):.1f} units from an end"

    return Case(f"target across a coarse step, count errors {corner}", jobs, check)


def calibration_job(record, default_code=None, jitter=None):
    word = 32.375
    offset = offset_for_word(record, record.coarse, word)
    writes = setup_writes(record, CALIBRATE)
    if default_code is not None:
        writes.append((5, DELAY, default_code))
    return Settings(cycles=CALIBRATION + 1500, writes=writes, frequency_offset=offset, fref_jitter=jitter,
                    presets=presets_from(record, integrator=word, cycle=PRESET_CYCLE))


def calibration_finished(result):
    done = closed_loop.first_true((result.status & DONE) > 0)
    require(done is not None, "calibration never finished")
    return done


def calibration_fails(name, record, jitter=None):
    default_code = 45

    def check(results):
        result = results[0]
        done = calibration_finished(result)
        status = int(result.status[-1])
        require(status & FAILED, f"no failure flagged, parked at {result.delay[-1]}")
        codes = set(result.delay[done + 2:].tolist())
        require(codes == {default_code}, f"delay {sorted(codes)} after the failure, default {default_code}")
        curve = noise_by_code(result)
        return (f"failure flagged after {done} cycles, default code {default_code} kept "
                f"(noisiest code {int(np.argmax(curve))})")

    return Case(name, [(quiet(record), calibration_job(record, default_code, jitter))], check)


# Largest measured reading near each maximum of the C1 curve
def c1_heights(curve):
    heights = []
    for peak in c1_peaks():
        centre = int(round(peak))
        heights.append(float(np.max(curve[max(centre - 2, 0):centre + 3])))
    return np.asarray(heights)


def non_adjacent_maxima(record):
    def check(results):
        result = results[0]
        calibration_finished(result)
        heights = c1_heights(noise_by_code(result))
        first, second = sorted(np.argsort(heights)[::-1][:2].tolist())
        codes = [int(round(c1_peaks()[index])) for index in (first, second)]
        require(second - first >= 2, f"the measured curve has its two largest maxima adjacent (codes {codes})")
        require(not result.status[-1] & FAILED, "calibration failed")
        parked = int(result.delay[-1])
        distance = float(np.min(np.abs(c1_peaks() - parked)))
        require(distance >= C1_PERIOD / 4, f"parked at {parked}, {distance:.2f} codes from a maximum")
        return (f"largest maxima near codes {codes[0]} and {codes[1]}, parked at {parked}, "
                f"{distance:.2f} codes from the nearest maximum")

    return Case("calibration with non-adjacent largest maxima",
                [(quiet(record), calibration_job(record, jitter=c1_jitter()))], check)


def drift(record):
    jobs = []
    begin = LOCK_LIMIT + 100
    # Move the lock point by about 40 tracking units over 2000 cycles
    rate = record.k_track * 40 / (2000 / FREF)
    rates = (rate, -rate)
    for value in rates:
        settings = Settings(cycles=begin + 2400, writes=setup_writes(record, COARSE_MOVES),
                            drift=value, drift_start=begin)
        jobs.append((record, settings))

    def check(results):
        notes = []
        for value, result in zip(rates, results):
            label = f"{value / 1e12:+.2f} MHz/us"
            require(result.lock[begin - 64:begin].all(), f"{label}: not locked when the drift starts")
            moves = np.flatnonzero(np.diff(result.coarse[begin:]) != 0)
            require(moves.size > 0, f"{label}: no coarse move, word {result.word[-1]:.2f}")
            lost = closed_loop.first_true(~result.lock, begin)
            if lost is not None:
                raise CaseFailure(f"{label}: lock lost at cycle {lost}, word {result.word[lost]:.2f}")
            require(not result.loss[begin:].any(), f"{label}: loss flag")
            peak = float(np.max(np.abs(result.phe[begin:])))
            require(peak < 0.5, f"{label}: abs(PHE) reached {peak:.3f}")
            notes.append(f"{label}: {moves.size} coarse moves, peak PHE {peak:.3f}")
        return ", ".join(notes)

    return Case("slow drift through a tracking end", jobs, check)


# Flyback delays at nominal and at each end
def end_tables(record):
    delays = np.asarray(record.flyback_delays, dtype=float)
    missing = [name for _, name in FLYBACK_ENDS if len(getattr(record, name, None) or []) != delays.size]
    require(not missing, "the record holds no flyback delay ratios " + ", ".join(missing))
    tables = [("nominal", delays)]
    return tables + [(label, delays * np.asarray(getattr(record, name), dtype=float)) for label, name in FLYBACK_ENDS]


# Distance in periods from the parked code's landing phase to the noisiest code's, at nominal and at
# each end. The noisiest phase belongs to the ring, not the line, so it is taken at the nominal delays.
def end_distances(record, parked, worst):
    frequency = record.ratio * FREF
    tables = end_tables(record)
    worst_phase = landing_phases(record.divider_delay, tables[0][1], frequency)[worst]
    distances = {}
    for label, table in tables:
        phase = landing_phases(record.divider_delay, table, frequency)[parked]
        distances[label] = float(circular_distance(phase, worst_phase))
    return distances


# Distance of a calibration's park from its noisiest code at nominal and at each end, at least a quarter period
def judge_park(record, result):
    parked = int(result.delay[-1])
    worst = int(np.argmax(noise_by_code(result)))
    distances = end_distances(record, parked, worst)
    nearest = min(distances, key=distances.get)
    text = ", ".join(f"{label} {distance:.3f}" for label, distance in distances.items())
    require(distances[nearest] >= QUARTER,
            f"parked code {parked} comes {distances[nearest]:.3f} period from the noisiest code {worst} "
            f"at {nearest} ({text})")
    return f"code {parked} from the noisiest code {worst}, in periods: {text}"


def supply_temperature_ends(record, cold_case):
    def check(results):
        end_tables(record)
        result = cold_case.results[0] if cold_case.results else None
        require(isinstance(result, closed_loop.Result), "the typical cold start did not run")
        require(result.status[-1] & DONE and not result.status[-1] & FAILED,
                "the typical calibration did not park")
        return judge_park(record, result)

    return Case("parked code at the supply and temperature ends", [], check)


# Noise curve that follows the ring's response to a dither update: the rms of the record's disturbance
# tables at each code's landing phase, scaled so that the worst code reads JITTER_PEAK. The
# transistors' own disturbance (about 1 ps) is below what the meter resolves, so this curve gives the
# calibration a park whose drift over the line's ends can be judged.
def ring_shaped_jitter(record):
    phases = landing_phases(record.divider_delay, record.flyback_delays, record.ratio * FREF)

    # Interpolate each table round the ring's cycle
    def table(name):
        return np.interp(phases, record.disturbance_phase, getattr(record, name), period=1.0)

    size = np.sqrt(table("disturbance_clock") ** 2
                   + 0.5 * (table("disturbance") ** 2 + table("disturbance_falling") ** 2))
    require(size.max() > 0, "the record's disturbance tables are all zero")
    return (JITTER_PEAK * size / size.max()).tolist()


def ring_shaped_ends(corner, record):
    def check(results):
        result = results[0]
        calibration_finished(result)
        curve = noise_by_code(result)
        require(not result.status[-1] & FAILED,
                f"failure flagged, delay {result.delay[-1]} (largest reading {curve.max() / curve.mean():.2f} "
                "of the mean)")
        return judge_park(record, result)

    end_tables(record)
    return Case(f"parked code at the line's ends, ring-shaped noise {corner}",
                [(quiet(record), calibration_job(record, jitter=ring_shaped_jitter(record)))], check)


def lags(record, defaults):
    jobs = []
    positions = list(range(-8, 9))
    # Sweep FREF once from presets at mid-range, and once from presets at the
    # lock point with a reseed every 20 cycles, so that the samples just after
    # a seed fall at many places around the retimer's edge
    reseeds = [PRESET_CYCLE + 60 + 20 * j for j in range(11)]
    sweeps = {"mid-range": ([], 32.0, 3e6), "reseeded": (reseeds, None, 3.5e6)}
    release = PRESET_CYCLE + 300
    labels = []
    for name, (restarts, integrator, offset) in sweeps.items():
        for lag in positions:
            window = (2 << 5) | (lag & 0x1F)
            writes = [(2, RATIO, record.ratio), (3, CONTROL, COARSE_MOVES), (4, WINDOW, window),
                      (5, ALPHA_ACQ, 0), (6, RHO_ACQ, 0),
                      (release - 2, ALPHA_ACQ, defaults[ALPHA_ACQ]), (release - 1, RHO_ACQ, defaults[RHO_ACQ]),
                      (release, PRESET_ENABLE, presets_byte(record))]
            writes += [(cycle, PRESET_ENABLE, presets_byte(record)) for cycle in restarts]
            presets = presets_from(record, integrator=integrator, cycle=PRESET_CYCLE)
            settings = Settings(cycles=release + LOCK_LIMIT, presets=presets, writes=writes,
                                frequency_offset=offset, lag=lag, stop_after_lock=HELD)
            jobs.append((record, settings))
            labels.append((name, lag, len(restarts) + 1))

    def check(results):
        worst = 0.0
        misses = []
        for (name, lag, restarts), result in zip(labels, results):
            label = f"lag {lag:+d} {name}"
            turned = np.flatnonzero(result.phe_valid[1:release] & ~result.phe_valid[:release - 1]) + 1
            turned = turned[turned > PRESET_CYCLE]
            if turned.size < restarts:
                misses.append(f"{label}: {turned.size} seeds for {restarts} restarts")
                continue
            error = np.abs(closed_loop.phase_tracking_error(result, record.ratio, LATENCY)[:release])
            error[:turned[0]] = 0.0
            worst = max(worst, float(error.max()))
            if error.max() >= 0.25:
                cycle = int(np.argmax(error))
                since = cycle - int(turned[turned <= cycle][-1])
                misses.append(f"{label}: PHE off the true phase by {error.max():.2f} cycle on cycle {cycle}, "
                              f"{since} after a seed")
            relock = lock_cycle(result, release)
            if relock is None or relock - release > LOCK_LIMIT:
                misses.append(f"{label}: no relock")
        require(not misses, "; ".join(misses))
        return (f"17 lags in two sweeps, PHE within {worst:.3f} cycle of the true phase while FREF swept, "
                f"all relocked")

    return Case("retimer lags -8 to +8", jobs, check)


def presets_byte(record):
    period = int(round(presets_from(record).period * 16))
    return ((period & 0xF) << 4) | 1


# Fraction of a period by which the TDC's view leads CKV, within half a cycle
def tdc_view_offset(record):
    return (record.tdc_offset + 0.5) % 1.0 - 0.5


def restart_eps(corner, record):
    restart = 300
    held = 40
    # Place FREF where the decoder reads eps = 0.9
    target = (0.9 - tdc_view_offset(record)) % 1.0
    settings = Settings(cycles=restart + held + LOCK_LIMIT, presets=presets_from(record, cycle=PRESET_CYCLE),
                        writes=setup_writes(record, COARSE_MOVES) + [(restart, PRESET_ENABLE, presets_byte(record))],
                        placements=[(cycle, target) for cycle in range(restart, restart + held)])

    def check(results):
        result = results[0]
        require(result.lock[restart - 1], "not locked before the restart")
        first = first_seed(result, restart + 1)
        require(first is not None and first < restart + held, "PHE not valid again after the restart")
        placed = (float(eps_at(result.edges, result.time[first - LATENCY])) + tdc_view_offset(record)) % 1.0
        require(abs(placed - 0.9) < 0.05, f"FREF placed at eps {placed:.3f} as the TDC sees it")
        seed = float(result.phe[first])
        require(-0.5 <= seed < 0.5, f"first PHE after the restart {seed:+.3f}")
        relock = require_lock(result, restart + held)
        return (f"eps {placed:.3f}, first PHE {seed:+.3f} on cycle {first - restart} after the restart, "
                f"relock {relock - restart - held} cycles after the last placement")

    return Case(f"restart at eps 0.9 {corner}", [(record, settings)], check)


def bubbles(record):
    bubble_cycle = 150
    variants = [(edge, tap) for edge in ("rise", "fall") for tap in (-2, -1, 1, 2)]
    base = Settings(cycles=bubble_cycle + 60, presets=presets_from(record, cycle=PRESET_CYCLE),
                    writes=setup_writes(record, COARSE_MOVES))
    jobs = [(record, base)]
    for edge, tap in variants:
        jobs.append((record, dataclasses.replace(base, bubbles=[Bubble(bubble_cycle, bubble_cycle, tap, edge)])))
    stage = record.stage * record.ratio * FREF

    def check(results):
        reference = results[0]
        require(reference.lock[bubble_cycle - 1], "not locked before the bubble")
        worst = 0.0
        for (edge, tap), result in zip(variants, results[1:]):
            label = f"{edge} edge, tap {tap:+d}"
            differ = np.flatnonzero(result.phe != reference.phe)
            require(differ.size == 0 or differ[0] >= bubble_cycle, f"{label}: runs differ before the bubble")
            shift = 0.0 if differ.size == 0 else abs(result.phe[differ[0]] - reference.phe[differ[0]])
            worst = max(worst, shift / stage)
            require(shift <= stage + 2 / 1024, f"{label}: PHE moved {shift / stage:.2f} stages")
            require(not result.loss.any() and result.lock[bubble_cycle:].all(), f"{label}: lock lost")
        return f"8 bubbles, PHE moved at most {worst:.2f} stage"

    return Case("bubble beside an edge", jobs, check)


# Register reset values, read back over the bus
def read_defaults(folder, record):
    addresses = (ALPHA_ACQ, ALPHA_TRK, RHO_ACQ, RHO_TRK, CONTROL, DELAY, WINDOW)
    reads = [(4 + 2 * i, address) for i, address in enumerate(addresses)]
    settings = Settings(cycles=4 + 2 * len(addresses) + 2, reads=reads)
    result = closed_loop.run_jobs(folder, [(record, settings)])[0]
    if isinstance(result, JobFailure):
        raise closed_loop.SimulationError(result.reason)
    return {address: result.reads[(cycle, address)] for cycle, address in reads}


def reset_test(folder):
    say("case Icarus reset test")
    image = Path(folder) / "reset.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-I", "tests/rtl", "-o", str(image),
                               "tests/rtl/reset_tb.sv", *sources], cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode:
        raise closed_loop.SimulationError(f"reset test does not compile:\n{compiled.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    if run.returncode:
        raise closed_loop.SimulationError(f"reset test failed to run:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return reset_unknowns(run.stdout)


def reset_unknowns(text):
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(found) != 1:
        raise closed_loop.SimulationError(f"reset test printed {len(found)} reset_unknowns lines")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench: umaret_logic around the edge model")
    parser.add_argument("--only", help="run only the cases whose name contains this text")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when any case fails")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="umaret_logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    say(f"logic bench in {folder}")
    start = time.process_time()
    problems = []

    unknowns = None
    try:
        unknowns = reset_test(folder)
        say(f"reset test: {unknowns} unknown output bits")
    except closed_loop.SimulationError as error:
        problems.append(f"reset test: {error}")
        say(f"reset test: cannot run, {first_line(error)}")

    records = {}
    for corner in CORNERS:
        try:
            records[corner] = load_case(CASES / f"{corner}.json")
            say(f"parameters of {corner}: {CASES / f'{corner}.json'}")
        except (CaseError, TypeError) as error:
            problems.append(f"parameters of {corner}: {error}")
            say(f"parameters of {corner}: cannot read, {first_line(error)}")

    defaults = None
    if "typical" in records:
        try:
            defaults = read_defaults(folder, records["typical"])
            say("register defaults: " + ", ".join(f"{address}: {value}" for address, value in defaults.items()))
        except (closed_loop.SimulationError, KeyError) as error:
            problems.append(f"register defaults: {error}")
            say(f"register defaults: cannot read, {first_line(error)}")

    cases = build_cases(records, defaults)
    if arguments.only:
        cases = [case for case in cases if arguments.only in case.name]
        say(f"only the {len(cases)} cases named with '{arguments.only}'")
    failed = run_cases(folder, cases)
    children = sum(sum(getattr(result, "cpu", 0.0) for result in case.results) for case in cases)
    failures = failed + len(problems)

    say(f"cpu = {time.process_time() - start + children:.1f} s, {children:.1f} s of it in the simulators")
    say(f"failures = {failures}")
    say(f"cases = {len(cases)}")
    if unknowns is not None:
        say(f"reset_unknowns = {unknowns}")
    unable = problems + [f"{case.name}: {case.broken}" for case in cases if case.broken]
    if unable:
        say("could not run: " + "; ".join(first_line(item) for item in unable))
        return 1
    if arguments.strict and failures:
        say(f"logic bench: {failures} failed")
        return 1
    return 0


def first_line(text):
    lines = str(text).strip().splitlines()
    return lines[0] if lines else "no reason given"


def build_cases(records, defaults):
    cases = []

    # Build a case, or keep it as one that cannot run
    def add(name, builder, *arguments):
        try:
            cases.append(builder(*arguments))
        except (CaseFailure, KeyError, TypeError, ValueError, ImportError) as error:
            cases.append(Case(name, [], None, broken=f"cannot build, {error}"))

    typical = records.get("typical")
    for corner in CORNERS:
        if corner not in records:
            for name in ("cold start", "ratio 16 to 20", "target across a coarse step, count errors",
                         "restart at eps 0.9"):
                cases.append(Case(f"{name} {corner}", [], None, broken="no parameters"))
    if typical is None or defaults is None:
        return cases

    cold_typical = cold_start("typical", typical, through_calibration=True)
    cases.append(cold_typical)
    cases.append(cold_calibration("typical", cold_typical))
    for corner in ("slow", "fast"):
        if corner in records:
            add(f"cold start {corner}", cold_start, corner, records[corner])
    for corner in CORNERS:
        if corner in records:
            add(f"ratio 16 to 20 {corner}", ratio_change, corner, records[corner])
    add("starts 30 and 50 MHz off", start_off, typical)
    add("gear shift", gear_shift, typical)
    for corner in CORNERS:
        if corner in records:
            add(f"target across a coarse step, count errors {corner}", target_positions, corner, records[corner])
    add("calibration with a 62.5-code period", calibration_fails,
        "calibration with a 62.5-code period", typical, long_period_jitter())
    add("calibration with non-adjacent largest maxima", non_adjacent_maxima, typical)
    add("slow drift through a tracking end", drift, typical)
    add("parked code at the supply and temperature ends", supply_temperature_ends, typical, cold_typical)
    for corner in CORNERS:
        if corner in records:
            add(f"parked code at the line's ends, ring-shaped noise {corner}", ring_shaped_ends, corner,
                records[corner])
    add("retimer lags -8 to +8", lags, typical, defaults)
    for corner in CORNERS:
        if corner in records:
            add(f"restart at eps 0.9 {corner}", restart_eps, corner, records[corner])
    add("bubble beside an edge", bubbles, typical)
    add("calibration on a flat noise curve", calibration_fails, "calibration on a flat noise curve", typical)
    return cases


# Checks that every run must pass: controls that change at most once a
# reference cycle, and no lock flag without the right CKV count
def require_sound(settings, result):
    require(result.control_glitches == 0,
            f"DCO controls changed twice within {result.control_glitches} reference cycles")
    ratio_writes = [cycle for cycle, address, _ in settings.writes if address == RATIO]
    start = settings.reset.get("RATIO_RESET", 20)
    ratio = ratio_by_cycle(result.cycles, start, settings.writes)
    require_no_false_lock(result, ratio, grace=[(cycle, cycle + 3) for cycle in ratio_writes])


def run_cases(folder, cases):
    jobs = [job for case in cases for job in case.jobs]
    say(f"running {len(jobs)} closed-loop jobs for {len(cases)} cases in {WORKERS} processes")
    try:
        results = closed_loop.run_jobs(folder, jobs, workers=WORKERS)
    except closed_loop.SimulationError as error:
        for case in cases:
            case.broken = case.broken or f"simulator failed, {first_line(error)}"
        say(f"closed loop: cannot run, {error}")
        return len(cases)

    position = 0
    for case in cases:
        case.results = results[position:position + len(case.jobs)]
        position += len(case.jobs)

    failed = 0
    for case in cases:
        cpu = sum(result.cpu for result in case.results)
        errors = [result for result in case.results if isinstance(result, JobFailure)]
        if errors:
            case.broken = errors[0].reason.strip().splitlines()[-1]
        if case.broken:
            failed += 1
            say(f"case {case.name}: FAIL, cannot run: {case.broken}")
            continue
        try:
            for (_, settings), result in zip(case.jobs, case.results):
                require_sound(settings, result)
            text = case.check(case.results)
            say(f"case {case.name}: pass, {text} ({cpu:.1f} s)")
        except CaseFailure as error:
            failed += 1
            say(f"case {case.name}: FAIL, {error} ({cpu:.1f} s)")
        except Exception as error:
            failed += 1
            case.broken = f"cannot measure, {type(error).__name__}: {error}"
            say(f"case {case.name}: FAIL, {case.broken}")
    return failed


if __name__ == "__main__":
    sys.exit(main())
