"""Closed-loop bench"""

import argparse
import math
import os
import re
import sys

import numpy as np

from benches import loopdeck as deck
from benches import measure
from benches import settling
from benches.loopfigures import PPM_LIMIT, WINDOW_CYCLES, window_figures
from benches.loopdeck import REFERENCE, SimulationError, log


# Transistor run, in reference cycles
# Ten cycles of the whole transistor loop take about an hour of CPU, so the lock flag is shown by the settling run.
TRANSISTOR_CYCLES = 10
LOCK_CYCLES = 32
WHOLE_CYCLES = 145

TRACK_MID = 32
# Phase error that the transistor run starts from, in DCO cycles, and the time it places FREF
START_PHASE = 0.1
START = 10e-9
# Logic offset of PHE from the TDC fraction, in DCO cycles
QUARTER = 0.25
# Clock-to-output delay of the logic registers, given to d_cosim
LOGIC_DELAY = 100e-12
# Register gains (loop gain a = value / 256, r = value / 4096) and the retimer window, position 0, half width 2
# Both gears get the acquisition gains, because the tracking gear's slow integrator is still settling when
# the settling run steps FREF 14 cycles after lock.
ALPHA_ACQUISITION, ALPHA_TRACKING, RHO_ACQUISITION, RHO_TRACKING = 52, 52, 32, 32
WINDOW = (2 << 5) | 0


def figure(name, value, run):
    if not math.isfinite(value):
        raise SimulationError(f"{name} from the {run} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def sweep(corner, points, name):
    """Return the DCO frequency at each (coarse, units) point."""
    text = deck.run_spice(corner, name, deck.dco_sweep_deck(corner, points, name))
    found = {}
    for match in re.finditer(r"^point (\d+) coarse (\d+) units (\d+) span (\S+)", text, re.M):
        found[int(match[1])] = 6.0 / float(match[4])
    if sorted(found) != list(range(len(points))):
        raise SimulationError(f"{name} measured {len(found)} of {len(points)} points")
    return [found[k] for k in range(len(points))]


def characterise_dco(corner):
    """Pick the coarse code nearest the target at mid tracking, and fit the banks around it."""
    codes = [0, 32, 64, 96, 127]
    frequencies = sweep(corner, [(code, TRACK_MID) for code in codes], "dco_coarse")
    for code, frequency in zip(codes, frequencies):
        log(f"* dco coarse {code}: {frequency / 1e9:.4f} GHz at {TRACK_MID} units")
    if not min(frequencies) < corner.fnom < max(frequencies):
        raise SimulationError(f"{corner.fnom / 1e9:.3f} GHz lies outside the DCO range at mid tracking")

    # Interpolate the code in 1/f, which is close to linear in the load
    estimate = float(np.interp(1.0 / corner.fnom, 1.0 / np.array(frequencies), codes))
    centre = min(max(int(round(estimate)), 1), 126)
    near = [centre - 1, centre, centre + 1]
    points = [(code, TRACK_MID) for code in near] + [(centre, 16), (centre, 48)]
    found = sweep(corner, points, "dco_fine")
    for (code, units), frequency in zip(points, found):
        log(f"* dco coarse {code} at {units} units: {frequency / 1e9:.5f} GHz")

    # Keep the code whose mid-range frequency is nearest the target
    mids = dict(zip(near, found[:3]))
    coarse = min(near, key=lambda code: abs(mids[code] - corner.fnom))
    if coarse != centre:
        low, high = sweep(corner, [(coarse, 16), (coarse, 48)], "dco_gain")
    else:
        low, high = found[3], found[4]
    fit = {
        "coarse": coarse,
        "fmid_bank": mids[coarse],
        "kcoarse": (mids[centre - 1] - mids[centre + 1]) / 2,
        "ktrack": (low - high) / 32,
        "tmid": TRACK_MID,
    }
    if fit["ktrack"] <= 0 or fit["kcoarse"] <= 0:
        raise SimulationError("the DCO frequency does not fall with code")
    log(f"* dco fit: coarse {coarse}, {fit['fmid_bank'] / 1e9:.5f} GHz at mid, coarse step {fit['kcoarse'] / 1e6:.3f} MHz, "
        f"tracking unit {fit['ktrack'] / 1e6:.4f} MHz")
    return fit


def word_at(raw, when, threshold):
    return np.array([np.interp(when, raw["time"], raw[f"v(q{i})"]) > threshold for i in range(deck.STAGES)])


def tdc_period(raw, times, threshold):
    """DCO period in TDC stages, as the mean high run plus the mean low run of the captured words."""
    # Average over six taps first, because the words show runs of alternating bits at each edge.
    # Runs between two edges are used rather than like-edge spacings, because at the fast corner
    # a word spans little more than one DCO period and seldom holds two like edges.
    runs = {True: [], False: []}
    for when in times:
        high = np.convolve(word_at(raw, when, threshold).astype(float), np.ones(6) / 6, mode="valid") > 0.5
        crossings = np.flatnonzero(high[1:] != high[:-1])
        for first, second in zip(crossings[:-1], crossings[1:]):
            runs[bool(high[first + 1])].append(second - first)
    if not runs[True] or not runs[False]:
        raise SimulationError("the TDC words hold no whole high run or no whole low run, so the stage delay is unknown")
    return float(np.mean(runs[True]) + np.mean(runs[False])), len(runs[True]) + len(runs[False])


def tdc_offset(raw, references, read_times, rises, stages, frequency, threshold):
    """Fraction of a period that the decoder reads, less the fraction seen on CKV itself, in cycles."""
    # The decoder takes the lowest tap that reads 1 above a 0, as the logic does.
    period = 1.0 / frequency
    differences = []
    for edge, when in zip(references, read_times):
        word = word_at(raw, when, threshold)
        taps = np.flatnonzero(word[:-1] & ~word[1:])
        following = rises[rises > edge]
        if len(taps) == 0 or len(following) == 0:
            continue
        read = 1.0 - (taps[0] + 0.5) / stages
        seen = (following[0] - edge) / period
        differences.append(read - seen)
    if not differences:
        raise SimulationError("no TDC word holds a rising edge, so the TDC offset is unknown")
    mean = np.angle(np.mean(np.exp(2j * np.pi * np.array(differences)))) / (2 * np.pi)
    return float(mean % 1.0), len(differences)


def characterise_top(corner, fit, units, code):
    """Run the whole top level with static controls for its frequency, TDC stage and dither delay."""
    # Let FREF slip 0.37 of a DCO cycle a period, so the five words catch the clock at spread phases
    period = 4.37 / corner.fnom
    cycles = 6
    deck.run_spice(corner, "top_characterisation",
                   deck.top_characterisation_deck(corner, fit["coarse"], units, code, period, cycles), raw=True)
    return analyse_top(corner, fit, units, code, period)


def analyse_top(corner, fit, units, code, period):
    raw = deck.read_raw(corner.folder / "top_characterisation.raw")
    half = corner.vdd / 2
    time = raw["time"]

    # Frequency over the second half of the run
    edges = measure.crossing_times(time, raw["v(xtop.ckv)"], half)
    frequency = measure.mean_frequency(edges, time[-1] / 2, time[-1])

    # TDC words half a reference period after each FREF edge
    references = measure.crossing_times(time, raw["v(fref)"], half)
    read_times = references[1:] + period / 2 - 0.2e-9
    stages, count = tdc_period(raw, read_times, half)
    stage = 1.0 / (frequency * stages)
    rises = measure.crossing_times(time, raw["v(xtop.ckv)"], half)
    offset, words = tdc_offset(raw, references[1:], read_times, rises, stages, frequency, half)

    # Flyback delay from CKD0 to CKD on rising edges
    # Only the delay modulo the CKD period is found this way, which is all that the model needs.
    divided = measure.crossing_times(time, raw["v(xtop.ckd0)"], half)[1:]
    delayed = measure.crossing_times(time, raw["v(xtop.ckd)"], half)
    delays = [delayed[delayed > edge][0] - edge for edge in divided if np.any(delayed > edge)]
    if not delays:
        raise SimulationError("no CKD edge follows CKD0 in the top level run")
    log(f"* top level at coarse {fit['coarse']}, {units} units: {frequency / 1e9:.5f} GHz, "
        f"{stages:.2f} stages a period from {count} spacings ({stage * 1e12:.2f} ps a stage), "
        f"CKD {np.mean(delays) * 1e9:.3f} ns after CKD0 at code {code}, modulo the CKD period")
    log(f"* TDC reads {offset:.3f} cycle more than CKV shows, from {words} words")
    return {"frequency": frequency, "stage": stage, "flyback": float(np.mean(delays)), "offset": offset}


def choose_presets(corner, fit):
    """Presets that start the logic in lock, from the characterisation."""
    units = TRACK_MID + (fit["fmid"] - corner.fnom) / fit["ktrack"]
    if not 4 <= units <= 59:
        raise SimulationError(f"the target needs {units:.1f} tracking units, too near an end")
    integrator = int(round(units * 1024))
    period = int(round(16.0 / (corner.fnom * fit["stage"])))
    if period >= 4096:
        raise SimulationError("the DCO period exceeds the normalisation register")

    # Preset the gain register, so the logic normalises its register gains by the measured unit
    gain = int(round(fit["ktrack"] / REFERENCE * 8192))
    if not 1 <= gain <= 255:
        raise SimulationError(f"a tracking unit of {fit['ktrack'] / 1e6:.3f} MHz is outside the gain register")
    presets = {"coarse": fit["coarse"], "units": units, "integrator": integrator, "period": period,
               "gain": gain, "delay": 32, "logic_delay": LOGIC_DELAY, "phase0": 0.1}
    log(f"* presets: ratio {corner.ratio}, coarse {fit['coarse']}, integrator {units:.3f} units (0x{integrator:04x}), "
        f"period {period / 16:.2f} stages (0x{period:03x}), gain {gain}, register gains "
        f"{ALPHA_ACQUISITION}/{ALPHA_TRACKING}/{RHO_ACQUISITION}/{RHO_TRACKING}")
    return presets


def defines(corner, presets):
    # Calibration, coarse moves and gear hold stay off, and the retimer window sits on the TDC's view of the
    # CKV falling edge, where the characterisation finds the retimer within about two stages at every corner.
    return {"PRESET_RATIO": corner.ratio, "PRESET_ALPHA_ACQ": ALPHA_ACQUISITION, "PRESET_ALPHA_TRK": ALPHA_TRACKING,
            "PRESET_RHO_ACQ": RHO_ACQUISITION, "PRESET_RHO_TRK": RHO_TRACKING, "PRESET_CONTROL": 0,
            "PRESET_DELAY": presets["delay"], "PRESET_COARSE": presets["coarse"],
            "PRESET_INTEG": f"16'h{presets['integrator']:04x}", "PRESET_PERIOD": f"12'h{presets['period']:03x}",
            "PRESET_GAIN": presets["gain"], "PRESET_WINDOW": f"8'h{WINDOW:02x}", "PRESET_ENABLE": 1}


def phe_sequence(raw, references, threshold):
    """PHE as the logic reports it, read in the middle of each reference cycle."""
    value = deck.decode_bus(raw, deck.bus("phe", 16), references + 0.25 / REFERENCE, threshold)
    return np.where(value >= 32768, value - 65536, value) / 1024.0


def transistor_run(corner, fit, presets, cycles, name, step_cycle=None):
    """Closed loop on the RTL with every analog block as transistors, started in lock."""
    vvp = deck.compile_logic(corner, "loop_transistor", defines(corner, presets))
    step = settling.STEP_CYCLES / corner.fnom
    seen = (QUARTER + START_PHASE - fit["offset"]) % 1.0
    text = deck.transistor_deck(corner, presets, vvp, cycles, START, seen, 0.01 / corner.fnom, name, step_cycle, step)
    deck.run_spice(corner, name, text, raw=True)
    raw = deck.read_raw(corner.folder / f"{name}.raw")
    half = corner.vdd / 2
    time = raw["time"]
    clock = measure.crossing_times(time, raw["v(clk_out)"], half)
    references = measure.crossing_times(time, raw["v(fref)"], half)
    log(f"* {name}: first FREF edge at {references[0] * 1e9:.4f} ns, {seen:.3f} of a period before a CKV rise, "
        f"to start {START_PHASE} cycle from lock")
    samples = references + 0.25 / REFERENCE
    phe = phe_sequence(raw, references, half)
    word = np.interp(samples, time, raw["v(word)"])
    lock = np.interp(samples, time, raw["v(lock)"]) > half
    log(f"* {name} PHE: " + " ".join(f"{value:+.3f}" for value in phe))
    log(f"* {name} word: " + " ".join(f"{value:.3f}" for value in word))
    log(f"* {name} lock: " + "".join("1" if flag else "0" for flag in lock))

    # Count the CKV cycles between captures
    counts = deck.decode_bus(raw, deck.bus("cv", 6), references + 0.5 / REFERENCE, half)
    steps = np.mod(np.diff(counts[2:]), 64)
    count_ok = bool(np.all(steps == corner.ratio % 64))
    log(f"* {name} count steps: " + " ".join(str(value) for value in steps))

    # Correction sign from the proportional path
    # The word read in cycle k was set from the PHE of cycle k - 1, and follows -alpha times it.
    settled = slice(3, None)
    slope = float(np.polyfit(phe[:-1][settled], word[1:][settled], 1)[0])
    correction_ok = slope < 0
    log(f"* {name} tracking word against the PHE before it: {slope:+.2f} units a cycle (negative corrects)")

    # Window of whole reference cycles at the end, shorter in a short run
    length = min(WINDOW_CYCLES, len(references) - 5)
    if length < 4:
        raise SimulationError(f"{name} is too short for a window")
    if length < WINDOW_CYCLES:
        log(f"* {name}: the window is cut to {length} reference cycles")
    begin = references[-1] - length / REFERENCE
    window = window_figures(corner, clock, begin, length)
    levels = measure.spur_levels_from_edges(clock, corner.fnom, REFERENCE, begin, length)
    spur = measure.reference_spur(levels)

    # Supply power over the window
    power = 0.0
    for pin, source in (("v(pina)", "i(vsupplya)"), ("v(pind)", "i(vsupplyd)")):
        power += measure.mean_power(time, raw[pin], -raw[source], begin, window["stop"])

    # A run long enough for the lock detector is judged on its flag and window, as the whole loop is
    # The ten-cycle run shows the right count every cycle and a correction of the right sign within the loss
    # condition. Its short window is printed but not judged in ppm, because the loop is still correcting its
    # start error there.
    held = bool(np.all(np.abs(phe[2:]) <= 0.5))
    if len(references) > LOCK_CYCLES + 4:
        locked = bool(lock[-1] and held and not window["slip"] and abs(window["ppm"]) <= PPM_LIMIT and count_ok)
    else:
        locked = bool(held and count_ok)
    log(f"* {name}: lock flag {int(lock[-1])}, abs(PHE) within 1/2 cycle {held}, window slip flag {window['slip']}, "
        f"{window['ppm']:+.2f} ppm, count {'right' if count_ok else 'wrong'}, correction {'right' if correction_ok else 'wrong'}")
    return {"locked": locked, "tie": window["tie"], "spur": spur, "power": power, "correction": correction_ok}


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--whole", action="store_true", help="run the whole transistor loop with the phase step")
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES, help="reference cycles of the transistor run")
    arguments = parser.parse_args()
    whole = arguments.whole or os.environ.get("UMARET_LOOP") == "whole"

    try:
        corner = deck.Corner()
        deck.write_cells(corner.folder)
        log(f"* loop bench at {corner.name}: N = {corner.ratio}, target {corner.fnom / 1e9:.3f} GHz, run folder {corner.folder}")

        # Characterise the blocks on transistors
        fit = characterise_dco(corner)
        units = int(round(TRACK_MID + (fit["fmid_bank"] - corner.fnom) / fit["ktrack"]))
        top = characterise_top(corner, fit, units, 32)
        fit["fmid"] = top["frequency"] + (units - TRACK_MID) * fit["ktrack"]
        fit["stage"] = top["stage"]
        fit["flyback_delay"] = top["flyback"]
        fit["offset"] = top["offset"]
        presets = choose_presets(corner, fit)

        # Settling run on behavioural blocks fitted at this corner
        settled = settling.settling_run(corner, fit, presets, defines(corner, presets))
        log("* settling_ns and peak_error_cycles come from the settling run (RTL in Icarus with behavioural DCO, TDC, "
            "counter, retimer and dither path fitted to the transistor characterisation at this corner)")
        figure("settling_ns", settled["settling"] * 1e9, "settling run")
        figure("peak_error_cycles", settled["peak"], "settling run")

        # Transistor run
        if whole:
            result = transistor_run(corner, fit, presets, WHOLE_CYCLES, "loop_whole", settling.STEP_CYCLE)
            run = "whole transistor run"
        else:
            result = transistor_run(corner, fit, presets, arguments.cycles, "loop_transistor")
            run = f"transistor run ({arguments.cycles} reference cycles started in lock from the presets)"
        log(f"* locked is 1 when the settling run set its lock flag before the step and held it to the end with no slip "
            f"and a mean frequency within {PPM_LIMIT:g} ppm over its window, and the {run} showed the right count every "
            f"cycle and a correction of the right sign with abs(PHE) within 1/2 cycle")
        log(f"* power_mw comes from the {run}")
        figure("locked", 1.0 if settled["locked"] and result["locked"] and result["correction"] else 0.0, "both runs")
        # Log the window's TIE and spur without judging them, because a window that starts from presets
        # measures the loop's start transient, not jitter in lock.
        log(f"* {run}, last window, not judged: TIE {result['tie'] * 1e12:.1f} ps pp, spur {result['spur']:.1f} dBc")
        figure("power_mw", result["power"] * 1e3, run)
        log("* CPU time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.cpu.items())
            + f", total {sum(corner.cpu.values()):.0f} s")
        log(f"* cpu_seconds = {sum(corner.cpu.values()):.0f}")
    except (SimulationError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
