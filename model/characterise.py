"""Block characterisation on transistors"""

import importlib
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import loopdeck
from benches.loopdeck import STAGES, Corner, SimulationError, log, write_cells
from model import decks, equations, extract
from model.record import Characterisation

TRACK_MID = 32
SCAN_CODES = (0, 32, 64, 96, 127)
FLYBACK_CODE = 32

# Expected period of each sweep point against the one before, with margin
SCAN_GROWTH = 1.5
NEAR_GROWTH = 1.06

# Every deck runs at the loop run's maximum step, a hundredth of a DCO period, because the ring's
# frequency moves by hundreds of ppm between a 10 ps and a 20 ps step.
STEP_FRACTION = 0.01

# Decks run beside the one in the foreground: the phase noise, the chosen code under the loop's conditions,
# and the decks that need the top level
PARALLEL_DECKS = 3

# Top level run, in DCO periods: FREF high for 1.2 periods and low for long enough that an edge crosses
# the whole TDC chain at the slow corner, slipping 0.37 of a period each time, each word read in the low
# phase that follows it
TOP_SETTLE = 5
TOP_REFERENCE = 4.37
TOP_HIGH = 1.2
TOP_WORDS = 3
TOP_READ = 0.65

# Dither weight run: d low, high, low from DITHER_START, once the ring, its plates and their return node have
# settled after start-up, each window timed after two periods of settling. The two d-low windows must agree
# within DITHER_DRIFT of the weight, or the ring was still moving and the weight is refused.
DITHER_START = 40e-9
DITHER_WINDOW = 16
DITHER_SETTLE = 2
DITHER_DRIFT = 0.25

# Frequency under the loop's conditions: the dither word's fraction in eighths, FREF a quarter DCO period
# before a CKV rise as the logic's PHE places it in lock, and the run's length in DCO periods around the timed span
LOOP_FRACTION = 4
LOOP_SEEN = 0.25
# The ring, its plates and their return node settle within about 30 ns of start-up (a 134 ns run of this
# deck at slow moved 162, 24, 4.7 and 0.8 ppm over two modulator patterns from 10, 19, 29 and 38 ns), so FREF is
# placed after LOOP_PAUSE. Each FREF edge stretches the CKV period that holds it and shortens the next by up to
# 4,000 ppm, so the timed span and the drift check's windows are whole reference cycles that begin LOOP_BEFORE
# CKV periods before a FREF rise and hold both periods of every edge. A run whose first and last reference
# cycles differ by more than LOOP_DRIFT_PPM, once each is referred to the word's fraction, is refused.
LOOP_PAUSE = 30e-9
LOOP_DRIFT_PPM = 100.0
LOOP_BEFORE = 2
LOOP_LEAD = 2
LOOP_TAIL = 2
FRACTION_STEPS = 8
DIVIDE = 4
DITHER_TOLERANCE = 0.02

# Disturbance run: CKD edges placed at chosen phases of the ring's cycle, three periods apart
DISTURBANCE_PAUSE = 10
DISTURBANCE_GAP = 3
CLOCK_ONLY = 5
SPARE = 2
PAIRS = 10
WORD_STEP = 4
MODULATOR_LATENCY = 2

# Retimer run: FREF edges around a CKV falling edge, then again inside the bracket found
RETIMER_SPAN = 0.35
RETIMER_COARSE = 12
RETIMER_FINE = 8
RETIMER_PERIODS = 5

# Flyback line at the supply and temperature ends, the specification's 1.8 V +-5% and -40 to 125 C
LOW_SUPPLY = 1.71
HIGH_SUPPLY = 1.89
COLD = -40.0
HOT = 125.0
FLYBACK_ENDS = ("supply_low", "supply_high", "cold", "hot")
FLYBACK_EDGE = 60e-12
FLYBACK_LENGTH = 1.6   # longest run, in top-level delays of the last timed code
FLYBACK_REACH = 2      # DCO periods into the line within which the calibration can park
FLYBACK_TIMED = 3      # DCO periods into the line that the deck times
FLYBACK_MUX_CODE = 0   # code of the flyback deck, whose CKD edge comes long before the last timed tap
SUPPLY_TOLERANCE = 0.02
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")

def figure(name, value):
    """Print one characterised value as a figure."""
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def maximum_step(corner):
    return STEP_FRACTION / corner.fnom


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is unset")
    return value


# DCO

def sweep(corner, text, points, name, estimate, growth):
    """DCO frequency at each (coarse, units) point."""
    deck = decks.dco_sweep_deck(corner, text, points, maximum_step(corner), estimate, growth)
    log_text = loopdeck.run_spice(corner, name, deck)
    found = {}
    for match in re.finditer(r"^point (\d+) coarse (\d+) units (\d+) span (\S+)", log_text, re.M):
        span = float(match[4])
        if span > 0:
            found[int(match[1])] = 6.0 / span
    if sorted(found) != list(range(len(points))):
        raise SimulationError(f"{name} timed {len(found)} of {len(points)} points")
    return [found[k] for k in range(len(points))]


def characterise_dco(corner, text):
    """Coarse code nearest the target at mid tracking, with the coarse step and tracking unit around it."""
    scan = [(code, TRACK_MID) for code in SCAN_CODES]
    frequencies = sweep(corner, text, scan, "dco_coarse", 1.0 / corner.fnom, SCAN_GROWTH)
    for code, frequency in zip(SCAN_CODES, frequencies):
        log(f"* DCO at coarse {code}, {TRACK_MID} units: {frequency / 1e9:.5f} GHz")
    if not min(frequencies) < corner.fnom < max(frequencies):
        raise SimulationError(f"{corner.fnom / 1e9:.3f} GHz lies outside the DCO range at mid tracking")

    # Interpolate the code in 1/f, which is close to linear in the load
    estimate = float(np.interp(1.0 / corner.fnom, 1.0 / np.array(frequencies), SCAN_CODES))
    centre = min(max(int(round(estimate)), 1), 126)
    near = [centre - 1, centre, centre + 1]
    points = [(code, TRACK_MID) for code in near] + [(centre, 16), (centre, 48)]
    found = sweep(corner, text, points, "dco_fine", NEAR_GROWTH / corner.fnom, NEAR_GROWTH)
    for (code, units), frequency in zip(points, found):
        log(f"* DCO at coarse {code}, {units} units: {frequency / 1e9:.5f} GHz")

    # Keep the code whose mid-range frequency is nearest the target
    mids = dict(zip(near, found[:3]))
    coarse = min(near, key=lambda code: abs(mids[code] - corner.fnom))
    if coarse != centre:
        points = [(coarse, 16), (coarse, 48)]
        low, high = sweep(corner, text, points, "dco_gain", NEAR_GROWTH / corner.fnom, NEAR_GROWTH)
    else:
        low, high = found[3], found[4]
    table = dict(zip(SCAN_CODES, frequencies))
    table.update(mids)
    result = {
        "codes": sorted(table),
        "frequencies": [table[code] for code in sorted(table)],
        "coarse": coarse,
        "bank": mids[coarse],
        "k_coarse": (mids[centre - 1] - mids[centre + 1]) / 2,
        "k_track": (low - high) / 32,
    }
    if result["k_track"] <= 0 or result["k_coarse"] <= 0 or np.any(np.diff(result["frequencies"]) >= 0):
        raise SimulationError("the DCO frequency does not fall as the codes rise")
    figure("coarse_code", coarse)
    figure("k_coarse_mhz", result["k_coarse"] / 1e6)
    figure("k_track_mhz", result["k_track"] / 1e6)
    return result


def characterise_dither(corner, text, coarse, frequency):
    """Weight of the dither unit, from d stepped low, high and low in one run."""
    period = 1.0 / frequency
    block = DITHER_SETTLE + DITHER_WINDOW
    switches = [DITHER_START + block * period * k + 0.5 * period for k in (1, 2)]
    windows = [(DITHER_START + block * k * period + DITHER_SETTLE * period, DITHER_START + block * (k + 1) * period)
               for k in range(3)]
    stop = DITHER_START + 3 * block * period + 0.5 * period
    deck = decks.dither_deck(corner, text, coarse, TRACK_MID, maximum_step(corner), {"switches": switches, "stop": stop})
    loopdeck.run_spice(corner, "dco_dither", deck, raw=True)
    raw = loopdeck.read_raw(corner.folder / "dco_dither.raw")
    rises = extract.edges(raw["time"], raw["v(ckv)"], corner.vdd / 2)
    low, weight, drift = extract.dither_weight(rises, windows)
    log(f"* dither run at coarse {coarse}: {low / 1e9:.5f} GHz with d low, the two low windows "
        f"{drift / 1e3:.1f} kHz apart")
    if weight <= 0:
        raise SimulationError(f"the DCO runs {-weight / 1e3:.1f} kHz faster with d high")
    if drift > DITHER_DRIFT * weight:
        raise SimulationError(f"the two d-low windows of the dither run lie {drift / 1e3:.1f} kHz apart, over "
                              f"{DITHER_DRIFT:.0%} of the dither weight ({weight / 1e3:.1f} kHz): the ring was still settling")
    figure("k_dither_mhz", weight / 1e6)
    return weight, low


# DCO under the loop's conditions

def modulator_pattern(fraction):
    """CKV periods of one whole pattern of the modulator at a fraction in eighths."""
    return DIVIDE * FRACTION_STEPS // math.gcd(fraction, FRACTION_STEPS)


def loop_cycles(ratio, fraction):
    """Fewest whole reference cycles, at least two, that also hold whole patterns of the modulator at a fraction."""
    if not 0 < fraction < FRACTION_STEPS:
        raise SimulationError(f"a fraction of {fraction} eighths does not dither")
    whole = math.lcm(ratio, modulator_pattern(fraction)) // ratio
    return whole * math.ceil(2 / whole)


def characterise_loop_code(corner, coarse, units, fraction, code, k_dither):
    """Mean CKV frequency of the whole top level at one coarse code, run as the loop runs it."""
    name = f"loop_frequency_{coarse}"
    period = 1.0 / corner.fnom
    cycles = loop_cycles(corner.ratio, fraction)
    stop = LOOP_PAUSE + LOOP_LEAD * period + cycles / loopdeck.REFERENCE + LOOP_TAIL * period
    deck = decks.loop_frequency_deck(corner, coarse, units, fraction, code, LOOP_PAUSE, cycles, LOOP_SEEN, stop,
                                     maximum_step(corner), name)
    loopdeck.run_spice(corner, name, deck, raw=True)
    raw = loopdeck.read_raw(corner.folder / f"{name}.raw")
    result = analyse_loop_frequency(raw, corner.vdd, corner.ratio, cycles, fraction, k_dither)
    log(f"* loop conditions at coarse {coarse}, word {units}+{fraction}/8, delay code {code}: "
        f"{result['frequency'] / 1e9:.6f} GHz over {cycles} reference cycles from {result['start'] * 1e9:.2f} ns, "
        f"d high {result['dither']:.4f} of the time, FREF {result['seen']:.3f} of a period before a CKV rise, "
        f"{result['drift']:+.1f} ppm from its first reference cycle to its last")
    return result


def referred_frequency(periods, span, high, fraction, k_dither):
    """Mean frequency over `periods` CKV periods in `span` seconds with d high `high` of the time, referred to
    d high `fraction` of the time: a dither unit adds a fixed capacitance, so k_dither / f^2 in period."""
    frequency = periods / span
    period = 1.0 / frequency - (high - fraction) * k_dither / frequency**2
    return 1.0 / period


def analyse_loop_frequency(raw, vdd, ratio, cycles, fraction, k_dither):
    """Mean frequency over exactly ratio x cycles CKV periods from LOOP_BEFORE periods before FREF's first edge.

    The drift is the frequency over the last reference cycle against the first, each referred to the word's
    fraction with the dither weight k_dither, as a reference cycle need not hold whole modulator patterns.
    """
    if cycles < 2:
        raise SimulationError(f"a loop frequency run of {cycles} reference cycle has no last cycle to compare")
    half = vdd / 2
    time = raw["time"]
    references = extract.edges(time, raw["v(fref)"], half)
    if references.size != cycles + 1:
        raise SimulationError(f"the loop frequency run holds {references.size} FREF edges, {cycles + 1} placed")
    ckv = raw["v(xtop.ckv)"]
    rises = extract.precise_edges(time, ckv, half, extract.edges(time, ckv, half))
    after = int(np.searchsorted(rises, references[0]))
    first = after - LOOP_BEFORE
    count = ratio * cycles
    if first < 0 or first + count >= rises.size:
        raise SimulationError(f"the loop frequency run holds {rises.size} CKV rises, too few around its "
                              f"{count} timed periods")
    start, stop = rises[first], rises[first + count]
    frequency = count / (stop - start)

    # The modulator's output must have dithered at the word's fraction over the span
    d = raw["v(xtop.d)"]
    dither = extract.high_fraction(time, d, half, start, stop)
    target = fraction / FRACTION_STEPS
    if abs(dither - target) > DITHER_TOLERANCE:
        raise SimulationError(f"d was high {dither:.3f} of the timed span, not {fraction}/{FRACTION_STEPS}")

    # First and last reference cycles of the span, whose difference shows a ring that is still settling
    cycle = []
    for begin in (first, first + count - ratio):
        a, b = rises[begin], rises[begin + ratio]
        cycle.append(referred_frequency(ratio, b - a, extract.high_fraction(time, d, half, a, b), target, k_dither))
    drift = (cycle[1] / cycle[0] - 1.0) * 1e6
    if abs(drift) > LOOP_DRIFT_PPM:
        raise SimulationError(f"the ring moved {drift:+.1f} ppm from the first reference cycle of the loop "
                              f"frequency run to its last, over {LOOP_DRIFT_PPM:g} ppm: it was still settling")
    seen = (rises[after] - references[0]) * frequency
    return {"frequency": float(frequency), "dither": dither, "seen": float(seen), "start": float(start),
            "cycles": cycles, "drift": float(drift)}


def bank_frequency(measured, units, fraction, k_track, k_dither):
    """Frequency at mid tracking with d low, from the mean frequency at a word.

    A tracking or dither unit adds a fixed capacitance, so it is removed in period, as the edge model adds it.
    """
    frequency = measured
    for _ in range(4):
        period = 1.0 / measured - ((units - TRACK_MID) * k_track + fraction / FRACTION_STEPS * k_dither) / frequency**2
        frequency = 1.0 / period
    return frequency


def loop_frequencies(pool, corner, coarse, units, code, k_dither):
    """Job that times the chosen coarse code under the loop's conditions.

    The transistor runs hold the coarse code, so its neighbours are taken from the DCO deck, scaled like every
    other code. Timing them too would cost two more top-level decks a corner on the path to the loop runs.
    """
    return {coarse: pool.submit(characterise_loop_code, corner, coarse, units, LOOP_FRACTION, code, k_dither)}


def merge_coarse(dco, loop, units, k_track, k_dither):
    """Coarse table with the loop-condition code, every other code scaled by its ratio to the DCO deck."""
    coarse = dco["coarse"]
    if coarse not in loop:
        raise SimulationError(f"the chosen coarse code {coarse} was not timed under the loop's conditions")
    timed = {code: bank_frequency(result["frequency"], units, LOOP_FRACTION, k_track, k_dither)
             for code, result in loop.items()}
    ratio = timed[coarse] / dco["bank"]
    table = {code: frequency * ratio for code, frequency in zip(dco["codes"], dco["frequencies"])}
    table.update(timed)
    codes = sorted(table)
    frequencies = [table[code] for code in codes]
    if np.any(np.diff(frequencies) >= 0):
        raise SimulationError("the coarse table does not fall as the code rises once the loop code is in")
    return {"codes": codes, "frequencies": frequencies, "f_mid": timed[coarse], "k_coarse": dco["k_coarse"] * ratio,
            "timed": timed, "ratio": ratio}


# Top level

def tap_nodes(text, name, count):
    """Tap nodes tap0 to tap(count - 1) of a block, which must exist in its subcircuit."""
    body = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    nodes = [f"tap{i}" for i in range(count)]
    missing = [node for node in nodes if not re.search(rf"\b{node}\b", body[1])]
    if missing:
        raise SimulationError(f"{name} has no node {missing[0]}, so its taps cannot be timed")
    return nodes


def characterise_top(corner, text, coarse, units, frequency):
    """The whole top level with static controls: frequency, TDC, divider and flyback line."""
    period = 1.0 / frequency
    reference = TOP_REFERENCE * period
    start = TOP_SETTLE * period
    stop = start + (TOP_WORDS - 1 + TOP_READ) * reference
    taps = tap_nodes(text, "tdc", STAGES)
    lines = tap_nodes(text, "flyback", decks.CODES)
    deck = decks.top_deck(corner, text, coarse, units, FLYBACK_CODE, reference, TOP_HIGH * period, start, stop,
                          maximum_step(corner), taps, lines)
    loopdeck.run_spice(corner, "top_characterisation", deck, raw=True)
    return analyse_top(corner, corner.folder / "top_characterisation.raw", coarse, units, reference)


def analyse_top(corner, path, coarse, units, reference):
    """Figures of the top level run, read from its raw file."""
    raw = loopdeck.read_raw(path)
    half = corner.vdd / 2
    time = raw["time"]
    ckv = raw["v(xtop.ckv)"]
    rises = extract.edges(time, ckv, half)
    references = extract.edges(time, raw["v(fref)"], half)
    if references.size < 3:
        raise SimulationError(f"the top level run holds {references.size} FREF edges")

    # Frequency from the first FREF edge on
    frequency = float(extract.window_frequencies(rises, [(references[0], time[-1])])[0])
    period = 1.0 / frequency

    # TDC chain, timed tap by tap
    # The flip-flops capture on the FREF rise, so the chain is timed while FREF is low
    taps = [raw[f"v(xtop.xtdc.tap{i})"] for i in range(STAGES)]
    chain = extract.tdc_bins(time, ckv, taps, half, 2 * period, raw["v(fref)"])
    bins = chain["rising"]
    stage = float(np.mean(np.concatenate((chain["rising"], chain["falling"]))))
    largest = float(max(chain["rising"].max(), chain["falling"].max()))

    # Words read in the low phase after each capture
    read_times = references + TOP_READ * reference
    words = [extract.word_at(raw, when, half, STAGES) for when in read_times]
    stages, runs = extract.tdc_period(words)
    offset, counted = extract.tdc_offset(words, references, rises, stages, period)
    falls = extract.edges(time, ckv, half, "falling")
    falling_offset, _ = extract.tdc_offset(words, references, falls, stages, period, "falling")

    # Divider and flyback line
    divided = extract.edges(time, raw["v(xtop.ckd0)"], half, "rising", 2 * period)
    divider = extract.divider_delay(rises, divided)
    line = [raw[f"v(xtop.xfly.tap{k})"] for k in range(decks.CODES)]
    tap_delays, mux, launched = extract.flyback_timing(time, raw["v(xtop.ckd0)"], line, raw["v(xtop.ckd)"],
                                                       FLYBACK_CODE, half, 2 * period)
    flyback = tap_delays + mux

    # CKV edge speed for the retimer deck, and the top level's own bounds on the retimer's sampling point
    transition = extract.transition_time(time, ckv, corner.vdd, rises)
    sampling = extract.retimer_bracket(references, extract.edges(time, raw["v(ckr)"], half), falls)

    log(f"* top level at coarse {coarse}, {units} units: {frequency / 1e9:.5f} GHz, TDC chain timed with FREF low on "
        f"{chain['rising_edges']} rising and {chain['falling_edges']} falling CKV edges, "
        f"{stages:.2f} stages a period from {runs} runs in {len(words)} words")
    log("* TDC bins for a CKV rising edge (ps): " + " ".join(f"{value * 1e12:.1f}" for value in chain["rising"]))
    log("* TDC bins for a CKV falling edge (ps): " + " ".join(f"{value * 1e12:.1f}" for value in chain["falling"]))
    log(f"* TDC stage from the words: {1e12 / (frequency * stages):.2f} ps; TDC offset from {counted} words")
    log(f"* flyback line timed on {launched} CKD0 edges, tap {FLYBACK_CODE} to CKD {mux * 1e12:.1f} ps; "
        "delay by code (ns): " + " ".join(f"{value * 1e9:.3f}" for value in flyback))
    log(f"* CKV 20 to 80% transition {transition * 1e12:.1f} ps")
    log(f"* TDC reads {offset:.4f} cycle more than CKV shows on a rising edge and {falling_offset:.4f} "
        "on a falling edge")
    log(f"* retimer on the top level samples between {sampling[0] * 1e12:.1f} and {sampling[1] * 1e12:.1f} ps "
        f"after a CKV fall ({sampling[2]} FREF edges)")
    return {"frequency": frequency, "stage": stage, "bins": bins, "bins_falling": chain["falling"],
            "largest_bin": largest, "offset": offset, "reference": 1.0 / reference,
            "falling_offset": falling_offset, "sampling": sampling[:2],
            "flyback": flyback, "divider": divider, "transition": transition, "period_stages": stages}


# Flyback line over supply and temperature

def flyback_conditions(corner, temperature):
    """Runs of the flyback deck, nominal first, and the ends that are the nominal condition itself."""
    ends = {"supply_low": (LOW_SUPPLY, temperature), "supply_high": (HIGH_SUPPLY, temperature),
            "cold": (corner.vdd, COLD), "hot": (corner.vdd, HOT)}
    runs = [("nominal", corner.vdd, temperature)]
    same = []
    for name in FLYBACK_ENDS:
        supply, degrees = ends[name]
        if abs(supply - corner.vdd) < 1e-3 and abs(degrees - temperature) < 0.01:
            same.append(name)
        else:
            runs.append((name, supply, degrees))
    return runs, same


def run_temperatures(log_text):
    """Temperature of each analysis in a log, in C."""
    return [float(value) for value in TEMPERATURE.findall(log_text)]


def characterise_flyback_ends(corner, text, temperature, frequency, delays):
    """Delay of every flyback code at the supply and temperature ends over its delay at nominal, in one deck."""
    # Time one CKD0 edge from the operating point, and only a period past the codes where the calibration
    # parks, to keep the deck near 2 CPU-minutes. Each table is carried on along its own cell delay. At
    # typical, later edges gave the same ratios within 0.05%, and a timed code 63 matched the carried one
    # within 0.02%.
    period = 4.0 / frequency
    runs, same = flyback_conditions(corner, temperature)
    last = int(extract.parking_codes(delays, frequency, FLYBACK_TIMED)[-1])
    stop = decks.FLYBACK_START + FLYBACK_LENGTH * delays[last]
    deck = decks.flyback_deck(corner, text, runs, FLYBACK_MUX_CODE, last, period, FLYBACK_EDGE, stop,
                              maximum_step(corner))
    log_text = loopdeck.run_spice(corner, "flyback_ends", deck)

    # Check that each run had its own temperature
    found = run_temperatures(log_text)
    wanted = [degrees for _, _, degrees in runs]
    if len(found) != len(wanted) or any(abs(a - b) > 0.01 for a, b in zip(found, wanted)):
        raise SimulationError(f"the flyback deck ran at {found} C, not {wanted} C")

    tables = {}
    for name, supply, degrees in runs:
        raw = loopdeck.read_raw(corner.folder / f"flyback_{name}.raw")
        time = raw["time"]
        level = float(np.median(raw["v(vddd)"]))
        if abs(level / supply - 1) > SUPPLY_TOLERANCE:
            raise SimulationError(f"the flyback run {name} held vddd at {level:.3f} V, not {supply:g} V")
        taps = [raw[f"v(xfly.tap{k})"] for k in range(last + 1)]
        tap_delays, mux, _ = extract.flyback_timing(time, raw["v(ckd0)"], taps, raw["v(ckd)"], FLYBACK_MUX_CODE,
                                                    level / 2, 0.0, period / 2)
        tables[name] = extract.extend_line(tap_delays + mux, decks.CODES)
        log(f"* flyback deck at {supply:g} V and {degrees:g} C ({name}): code 0 {tables[name][0] * 1e9:.3f} ns, "
            f"code {last} {tables[name][last] * 1e9:.3f} ns, vddd {level:.3f} V")

    # Ratios to the deck's own nominal table, so its bias against the top level cancels
    nominal = tables["nominal"]
    log(f"* flyback deck timed codes 0 to {last} and carried on to 63; against the top level at code 0, {last} "
        f"and 63: {nominal[0] / delays[0]:.4f}, {nominal[last] / delays[last]:.4f}, {nominal[-1] / delays[-1]:.4f}")
    codes = extract.parking_codes(delays, frequency, FLYBACK_REACH)
    ratios = {}
    for name in FLYBACK_ENDS:
        if name in same:
            ratios[name] = np.ones(decks.CODES)
            log(f"* flyback {name} is the corner's own supply and temperature, so its ratios are 1")
        else:
            ratios[name] = extract.delay_ratios(tables[name], nominal)
        change, code = extract.largest_change(ratios[name], codes)
        shifts = (ratios[name][codes] - 1) * np.asarray(delays)[codes] * frequency
        farthest = int(np.argmax(np.abs(shifts)))
        log(f"* flyback {name}: largest delay change {100 * change:+.2f}% at code {code} among codes 0 to "
            f"{codes[-1]} ({FLYBACK_REACH} DCO periods), largest shift {shifts[farthest]:+.3f} DCO period at code "
            f"{codes[farthest]}")
        figure(f"flyback_{name}_change_pct", 100 * change)
    return ratios


# Retimer

def retimer_pass(corner, text, name, period, transition, offsets):
    """FREF rising edges at the given offsets from CKV falling edges, and the bracket they give."""
    references = []
    for k, offset in enumerate(offsets):
        fall = (2 + RETIMER_PERIODS * k + 0.5) * period
        rise = fall + offset * period
        references.append((rise, rise + 0.55 * RETIMER_PERIODS * period))
    stop = references[-1][1] + 3 * period
    edge = transition / 0.6
    deck = decks.retimer_deck(corner, text, period, edge, references, stop, maximum_step(corner))
    loopdeck.run_spice(corner, name, deck.replace("retimer.raw", f"{name}.raw"), raw=True)
    raw = loopdeck.read_raw(corner.folder / f"{name}.raw")
    half = corner.vdd / 2
    time = raw["time"]
    falls = extract.edges(time, raw["v(ckv)"], half, "falling")
    placed = extract.edges(time, raw["v(fref)"], half)
    captures = extract.edges(time, raw["v(ckr)"], half)
    if placed.size != len(offsets):
        raise SimulationError(f"{name} holds {placed.size} FREF edges, {len(offsets)} placed")

    # The sources' edges and loads move both crossings, so the offsets are read back
    nearest = [falls[np.argmin(np.abs(falls - when))] for when in placed]
    shift = float(np.mean((placed - nearest) - np.asarray(offsets) * period))
    return extract.retimer_bracket(placed, captures, falls) + (shift,)


def characterise_retimer(corner, text, period, transition):
    """Offset from a CKV falling edge at which FREF moves the retimer to the next falling edge."""
    offsets = np.linspace(-RETIMER_SPAN, RETIMER_SPAN, RETIMER_COARSE)
    low, high, used, shift = retimer_pass(corner, text, "retimer_coarse", period, transition, offsets)
    log(f"* retimer samples between {low * 1e12:.1f} and {high * 1e12:.1f} ps after a CKV fall ({used} FREF edges, "
        f"FREF placed {shift * 1e12:+.1f} ps from where it was asked)")
    low = max(low, -RETIMER_SPAN * period)
    high = min(high, RETIMER_SPAN * period)
    offsets = (np.linspace(low, high, RETIMER_FINE + 2)[1:-1] - shift) / period
    fine_low, fine_high, used, shift = retimer_pass(corner, text, "retimer_fine", period, transition, offsets)
    low, high = max(low, fine_low), min(high, fine_high)
    if not low < high:
        raise SimulationError("the two retimer runs disagree about its sampling point")
    log(f"* retimer samples between {low * 1e12:.1f} and {high * 1e12:.1f} ps after a CKV fall ({used} FREF edges)")
    return 0.5 * (low + high), high - low


# Dither disturbance

def disturbance_plan():
    """CKD rising edges in DCO periods from the last CKV rise before the pause, and the word change."""
    # One edge clears the modulator's input register and the clock-only edges follow. The word then
    # changes, and two more edges let it through the modulator's pipeline before the pairs of updates,
    # each pair at one phase, in a scattered order so that the ring's slow drift does not line up with phase.
    order = [(k * 3) % PAIRS for k in range(PAIRS)]
    wanted = [0.5] + [k / CLOCK_ONLY for k in range(CLOCK_ONLY)] + [(k + 0.5) / CLOCK_ONLY for k in range(SPARE)]
    wanted += [phase for k in order for phase in ((k + 0.5) / PAIRS,) * 2]
    offsets = [1.0 + wanted[0]]
    for phase in wanted[1:]:
        earliest = offsets[-1] + DISTURBANCE_GAP
        offsets.append(earliest + (phase - earliest) % 1.0)
    switch = 0.5 * (offsets[CLOCK_ONLY] + offsets[CLOCK_ONLY + 1])
    return np.array(offsets), switch


def characterise_disturbance(corner, text, coarse, units, frequency, k_dither):
    """Phase step of CKV at each dither update against where in the ring's cycle it lands."""
    period = 1.0 / frequency
    offsets, switch = disturbance_plan()
    pause = DISTURBANCE_PAUSE * period
    stop = pause + (offsets[-1] + DISTURBANCE_GAP) * period
    deck = decks.disturbance_deck(corner, text, coarse, units, maximum_step(corner), pause, DISTURBANCE_PAUSE - 1,
                                  offsets, switch, WORD_STEP, stop)
    loopdeck.run_spice(corner, "dco_disturbance", deck, raw=True)
    raw = loopdeck.read_raw(corner.folder / "dco_disturbance.raw")
    return analyse_disturbance(corner, raw, period, k_dither)


def analyse_disturbance(corner, raw, period, k_dither):
    half = corner.vdd / 2
    time = raw["time"]
    rises = extract.edges(time, raw["v(ckv)"], half, "rising")
    rises = extract.precise_edges(time, raw["v(ckv)"], half, rises)
    clocks = extract.edges(time, raw["v(ckd)"], half, "rising", DISTURBANCE_PAUSE * period)
    placed = len(disturbance_plan()[0])
    if clocks.size != placed:
        raise SimulationError(f"the disturbance run holds {clocks.size} CKD edges, {placed} placed")
    levels = extract.levels_after(time, raw["v(d)"], half, clocks)
    word = extract.edges(time, raw["v(f2)"], half, "rising")
    changes = np.sort(np.concatenate((extract.edges(time, raw["v(d)"], half, "rising", clocks[0]),
                                      extract.edges(time, raw["v(d)"], half, "falling", clocks[0]))))

    # Steps at every edge after the first, which clears the modulator's input register
    steps = extract.local_steps(rises, clocks, levels, 0.5 * period, k_dither * period**2)
    phases = extract.landing_phases(rises, clocks)
    before = np.concatenate(([0], levels[:-1]))
    kinds = np.where(levels > before, "rise", np.where(levels < before, "fall", "none"))
    valid = ~np.isnan(steps)
    valid[0] = False
    log("* CKD edge, landing phase, d, step (ps): " + "; ".join(
        f"{phase:.3f} {kind} {step * 1e12:+.3f}" for phase, kind, step, ok in zip(phases, kinds, steps, valid) if ok))

    # The clock-only edges give the step that every CKD edge carries
    # The spare edges are left out of it, because the modulator's input register takes the new word on them.
    quiet = valid & (kinds == "none") & (np.arange(clocks.size) <= CLOCK_ONLY)
    if np.count_nonzero(quiet) < 3:
        raise SimulationError(f"{np.count_nonzero(quiet)} clock-only CKD edges, at least 3 needed")
    order = np.argsort(phases[quiet])
    clock_phase, clock_step = phases[quiet][order], steps[quiet][order]
    own = extract.first_harmonic(clock_phase, clock_step, phases)

    curves = {}
    for kind in ("rise", "fall"):
        chosen = valid & (kinds == kind)
        if np.count_nonzero(chosen) < 4:
            raise SimulationError(f"{np.count_nonzero(chosen)} CKD edges with d {kind}, at least 4 needed")
        order = np.argsort(phases[chosen])
        curves[kind] = (phases[chosen][order], (steps - own)[chosen][order])
    grid = curves["rise"][0]
    rise = curves["rise"][1]
    fall = np.interp(grid, curves["fall"][0], curves["fall"][1], period=1.0)

    # Clock to d and the word's latency
    delays = []
    for clock in clocks:
        later = changes[changes > clock]
        if later.size and later[0] - clock < DISTURBANCE_GAP * period / 2:
            delays.append(later[0] - clock)
    if not delays or word.size == 0:
        raise SimulationError("no d change follows a CKD edge in the disturbance run")
    clock_to_d = float(np.mean(delays))
    first = changes[changes > word[0]]
    if first.size == 0:
        raise SimulationError("d never changes after the word does")

    # The word is registered on one CKD edge and summed on the next, and the first carry comes on that
    # edge or the one after, as the accumulator stood, so d first moves two or three edges after it
    latency = int(np.count_nonzero((clocks > word[0]) & (clocks < first[0])))
    if latency not in (MODULATOR_LATENCY, MODULATOR_LATENCY + 1):
        raise SimulationError(f"d first moves {latency} CKD edges after the word, not {MODULATOR_LATENCY} or "
                              f"{MODULATOR_LATENCY + 1}")
    skew = (MODULATOR_LATENCY - 0.5) * 4 * period + clock_to_d

    log("* clock-only step (ps) at phases " + " ".join(f"{p:.3f}:{s * 1e12:+.3f}" for p, s in zip(clock_phase, clock_step)))
    log("* dither disturbance, phase: rise, fall (ps): " + "; ".join(
        f"{p:.3f}: {r * 1e12:+.3f} {f * 1e12:+.3f}" for p, r, f in zip(grid, rise, fall)))
    log(f"* d first moves on the CKD edge {latency} after the word change, and {clock_to_d * 1e12:.1f} ps after a CKD edge")
    clock = extract.first_harmonic(clock_phase, clock_step, grid)
    return {"phase": grid, "rise": rise, "fall": fall, "clock": clock, "clock_to_d": clock_to_d, "latency": latency,
            "skew": skew}


# Phase noise, from its own module when present

def dco_noise(corner, record):
    try:
        module = importlib.import_module("model.phase_noise")
    except ModuleNotFoundError as error:
        if error.name != "model.phase_noise":
            raise
        log("* model.phase_noise is not present, so dco_noise stays empty")
        return {}
    return module.dco_noise(corner, record)


def characterise(corner, noise=True, ends=True, loop_conditions=True):
    """Characterise every block at the corner, write characterisation.json and return the record.

    With noise false the DCO phase noise estimate is left out and dco_noise stays empty. With ends false the
    flyback line is not timed at the supply and temperature ends, and those tables stay empty. With
    loop_conditions false the DCO is not timed under the loop's conditions, and f_mid and the coarse table come
    from the fast-reference top level and the DCO sweep.
    """
    text = corner.netlist.read_text()
    process, temperature = environment("SIGNOFF_PROCESS"), float(environment("SIGNOFF_TEMP"))
    log(f"* characterisation at {corner.name}: {process}, {corner.vdd:g} V, {temperature:g} C, N = {corner.ratio}, "
        f"maximum step {maximum_step(corner) * 1e12:.2f} ps")

    # Run the decks that need nothing but the DCO sweep and the top level beside the ones that follow
    with ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        dco = characterise_dco(corner, text)
        coarse = dco["coarse"]
        sweep_only = {"coarse": int(coarse), "coarse_codes": [int(code) for code in dco["codes"]],
                      "coarse_frequencies": [float(f) for f in dco["frequencies"]], "max_step": maximum_step(corner),
                      "lock_units": TRACK_MID + (dco["bank"] - corner.fnom) / dco["k_track"]}
        noise_job = pool.submit(dco_noise, corner, sweep_only) if noise else None
        k_dither, bank = characterise_dither(corner, text, coarse, dco["bank"])
        units = int(round(TRACK_MID + (bank - corner.fnom) / dco["k_track"]))
        if not 0 <= units <= 63:
            raise SimulationError(f"the target needs {units} tracking units at coarse {coarse}")

        # Time the chosen code as the loop runs it, beside the other decks
        loop_jobs = {}
        if loop_conditions:
            write_cells(corner.folder)
            delay_code = equations.register_resets()["DELAY_RESET"]
            loop_jobs = loop_frequencies(pool, corner, coarse, units, delay_code, k_dither)

        top = characterise_top(corner, text, coarse, units, bank + (TRACK_MID - units) * dco["k_track"])
        fast_reference = bank_frequency(top["frequency"], units, 0, dco["k_track"], k_dither)
        figure("top_frequency_ghz", top["frequency"] / 1e9)
        figure("tdc_stage_ps", top["stage"] * 1e12)
        figure("tdc_largest_bin_ps", top["largest_bin"] * 1e12)
        figure("tdc_offset_cycles", top["offset"])
        figure("divider_delay_ps", top["divider"] * 1e12)
        figure("flyback_code0_ns", top["flyback"][0] * 1e9)
        figure("flyback_code63_ns", top["flyback"][-1] * 1e9)
        ends_job = None
        if ends:
            ends_job = pool.submit(characterise_flyback_ends, corner, text, temperature, top["frequency"],
                                   top["flyback"])
        retimer_job = pool.submit(characterise_retimer, corner, text, 1.0 / top["frequency"], top["transition"])
        disturbance = characterise_disturbance(corner, text, coarse, units, top["frequency"], k_dither)
        sampling, width = retimer_job.result()
        flyback_ends = ends_job.result() if ends_job else {name: [] for name in FLYBACK_ENDS}
        dco_noise_table = noise_job.result() if noise_job else {}
        loop = {code: job.result() for code, job in loop_jobs.items()}

    # Coarse table, f_mid and the coarse step from the loop's conditions
    if loop_jobs:
        merged = merge_coarse(dco, loop, units, dco["k_track"], k_dither)
        f_mid = merged["f_mid"]
        offset = (f_mid / fast_reference - 1.0) * 1e6
        log(f"* f_mid {fast_reference / 1e9:.6f} GHz from the top level with FREF at {top['reference'] / 1e6:.0f} MHz "
            f"and ideal control drive, {f_mid / 1e9:.6f} GHz under the loop's conditions, {offset:+.1f} ppm apart")
        log(f"* coarse {coarse} under the loop's conditions at mid tracking: {f_mid / 1e9:.6f} GHz; the DCO deck's "
            f"other codes and its coarse step scaled by {merged['ratio']:.6f}")
        figure("f_mid_ghz", f_mid / 1e9)
        figure("f_mid_fast_reference_ghz", fast_reference / 1e9)
        figure("f_mid_offset_ppm", offset)
        figure("k_coarse_loop_mhz", merged["k_coarse"] / 1e6)
        figure("loop_frequency_drift_ppm", loop[coarse]["drift"])
    else:
        merged = {"codes": dco["codes"], "frequencies": dco["frequencies"], "k_coarse": dco["k_coarse"]}
        f_mid = fast_reference
        log(f"* the DCO is not timed under the loop's conditions at the caller's request, so f_mid "
            f"{f_mid / 1e9:.6f} GHz comes from the top level with FREF at {top['reference'] / 1e6:.0f} MHz")
        figure("f_mid_ghz", f_mid / 1e9)
    lock_units = TRACK_MID + (1.0 / corner.fnom - 1.0 / f_mid) * f_mid**2 / dco["k_track"]
    if not ends:
        log("* flyback line at the supply and temperature ends left out at the caller's request, so its tables "
            "stay empty")

    # Lag of the TDC's view of CKV behind the retimer's, in stages
    low, high = top["sampling"]
    if not low < sampling <= high:
        raise SimulationError(f"the retimer deck puts the sampling point at {sampling * 1e12:.1f} ps, outside the "
                              f"{low * 1e12:.1f} to {high * 1e12:.1f} ps that the top level allows")
    # The window is set about the CKV falling edge, so the TDC's delay is read on falling edges
    tdc_delay = ((top["falling_offset"] + 0.5) % 1.0 - 0.5) / top["frequency"]
    lag = (tdc_delay - sampling) / top["stage"]
    figure("retimer_sampling_ps", sampling * 1e12)
    figure("retimer_lag_stages", lag)
    log(f"* retimer sampling point known within {width * 1e12:.1f} ps, TDC delay {tdc_delay * 1e12:.1f} ps")

    figure("disturbance_rise_max_ps", float(np.max(np.abs(disturbance["rise"]))) * 1e12)
    figure("disturbance_fall_max_ps", float(np.max(np.abs(disturbance["fall"]))) * 1e12)
    figure("clock_to_d_ps", disturbance["clock_to_d"] * 1e12)
    figure("skew_t_d_ns", disturbance["skew"] * 1e9)

    record = Characterisation(
        corner=corner.name, process=process, vdd=corner.vdd, temp=temperature, ratio=corner.ratio,
        fnom=corner.fnom, max_step=maximum_step(corner),
        coarse_codes=[int(code) for code in merged["codes"]],
        coarse_frequencies=[float(f) for f in merged["frequencies"]], coarse=int(coarse), f_mid=float(f_mid),
        k_coarse=float(merged["k_coarse"]), k_track=float(dco["k_track"]), k_dither=float(k_dither),
        stage=top["stage"], bins=[float(value) for value in top["bins"]],
        bins_falling=[float(value) for value in top["bins_falling"]], lock_units=float(lock_units),
        f_mid_fast_reference=float(fast_reference),
        largest_bin=top["largest_bin"], tdc_offset=top["offset"], retimer_lag=float(lag),
        flyback_delays=[float(value) for value in top["flyback"]],
        flyback_supply_low=[float(value) for value in flyback_ends["supply_low"]],
        flyback_supply_high=[float(value) for value in flyback_ends["supply_high"]],
        flyback_cold=[float(value) for value in flyback_ends["cold"]],
        flyback_hot=[float(value) for value in flyback_ends["hot"]],
        disturbance_phase=[float(value) for value in disturbance["phase"]],
        disturbance=[float(value) for value in disturbance["rise"]],
        disturbance_falling=[float(value) for value in disturbance["fall"]],
        disturbance_clock=[float(value) for value in disturbance["clock"]],
        skew_t_d=float(disturbance["skew"]), divider_delay=top["divider"], clock_to_d=disturbance["clock_to_d"],
        dco_noise=dco_noise_table, cpu={})
    if not noise:
        log("* phase noise left out at the caller's request, so dco_noise stays empty")
    record.cpu = dict(corner.cpu)
    record.save(corner.folder / "characterisation.json")
    total = sum(corner.cpu.values())
    log("* characterisation CPU: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.cpu.items())
        + f", total {total:.0f} s")
    figure("characterisation_cpu_s", total)
    log(f"* record written to {corner.folder / 'characterisation.json'}")
    return record


def main():
    try:
        corner = Corner()
        characterise(corner)
    except (SimulationError, ValueError, OSError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
