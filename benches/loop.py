"""Closed-loop bench"""

import argparse
import math
import re
import sys

import numpy as np

from benches import loopdeck as deck
from benches import measure
from benches.loopdeck import REFERENCE, SimulationError, log


# Settling run, in reference cycles
STEP_CYCLE = 60
SETTLING_CYCLES = 145
WINDOW_CYCLES = 25
STEP_CYCLES = 0.2

# Transistor run, in reference cycles
# The lock detector needs 32 cycles of small error, so the run is longer than the window.
TRANSISTOR_CYCLES = 40
WHOLE_CYCLES = 145

PPM_LIMIT = 100.0
TRACK_MID = 32
LOGIC_DELAY = 100e-12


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


def tdc_period(raw, times, threshold):
    """DCO period in TDC stages, from the spacing of like edges in each captured word."""
    words = np.array([[np.interp(when, raw["time"], raw[f"v(q{i})"]) > threshold for i in range(deck.STAGES)]
                      for when in times])
    spacings = []
    for word in words:
        rises = [i for i in range(deck.STAGES - 1) if word[i] and not word[i + 1]]
        falls = [i for i in range(deck.STAGES - 1) if not word[i] and word[i + 1]]
        spacings += list(np.diff(rises)) + list(np.diff(falls))
    if len(spacings) < 2:
        raise SimulationError("the TDC words hold fewer than two like edges, so the stage delay is unknown")
    return float(np.mean(spacings)), len(spacings)


def characterise_top(corner, fit, units, code):
    """Run the whole top level with static controls for its frequency, TDC stage and dither delay."""
    period = 5.13e-9
    cycles = 5
    deck.run_spice(corner, "top_characterisation",
                   deck.top_characterisation_deck(corner, fit["coarse"], units, code, period, cycles), raw=True)
    raw = deck.read_raw(corner.folder / "top_characterisation.raw")
    half = corner.vdd / 2
    time = raw["time"]

    # Frequency over the second half of the run
    edges = measure.crossing_times(time, raw["v(ckv)"], half)
    frequency = measure.mean_frequency(edges, time[-1] / 2, time[-1])

    # TDC words half a reference period after each FREF edge
    references = measure.crossing_times(time, raw["v(fref)"], half)
    stages, count = tdc_period(raw, references[1:] + period / 2 - 0.2e-9, half)
    stage = 1.0 / (frequency * stages)

    # Flyback delay from CKD0 to CKD on rising edges
    divided = measure.crossing_times(time, raw["v(xtop.ckd0)"], half)[1:]
    delayed = measure.crossing_times(time, raw["v(xtop.ckd)"], half)
    delays = [delayed[delayed > edge][0] - edge for edge in divided if np.any(delayed > edge)]
    if not delays:
        raise SimulationError("no CKD edge follows CKD0 in the top level run")
    log(f"* top level at coarse {fit['coarse']}, {units} units: {frequency / 1e9:.5f} GHz, "
        f"{stages:.2f} stages a period from {count} spacings ({stage * 1e12:.2f} ps a stage), "
        f"flyback delay {np.mean(delays) * 1e9:.3f} ns at code {code}")
    return frequency, stage, float(np.mean(delays))


def choose_presets(corner, fit):
    """Presets that start the logic in lock, from the characterisation."""
    units = TRACK_MID + (fit["fmid"] - corner.fnom) / fit["ktrack"]
    if not 4 <= units <= 59:
        raise SimulationError(f"the target needs {units:.1f} tracking units, too near an end")
    integrator = int(round(units * 1024))
    period = int(round(16.0 / (corner.fnom * fit["stage"])))
    if period >= 4096:
        raise SimulationError("the DCO period exceeds the normalisation register")

    # Scale the logic's default gains, set for a 0.5 MHz unit, to the measured unit
    shift = int(round(math.log2(0.5e6 / fit["ktrack"])))
    alpha = ((0xC + shift) << 4) | (0xD + shift)
    rho = ((0x7 + shift) << 4) | (0x9 + shift)
    if not all(0 <= nibble <= 15 for nibble in (0xC + shift, 0xD + shift, 0x7 + shift, 0x9 + shift)):
        raise SimulationError("the tracking unit is too far from the logic's gain range")
    presets = {"coarse": fit["coarse"], "units": units, "integrator": integrator, "period": period,
               "alpha": alpha, "rho": rho, "delay": 32, "logic_delay": LOGIC_DELAY, "phase0": 0.1}
    log(f"* presets: ratio {corner.ratio}, coarse {fit['coarse']}, integrator {units:.3f} units (0x{integrator:04x}), "
        f"period {period / 16:.2f} stages (0x{period:03x}), alpha 0x{alpha:02x}, rho 0x{rho:02x}")
    return presets


def defines(corner, presets):
    return {"PRESET_RATIO": corner.ratio, "PRESET_ALPHA": f"8'h{presets['alpha']:02x}",
            "PRESET_RHO": f"8'h{presets['rho']:02x}", "PRESET_DELAY": presets["delay"],
            "PRESET_COARSE": presets["coarse"], "PRESET_INTEG": f"16'h{presets['integrator']:04x}",
            "PRESET_PERIOD": f"12'h{presets['period']:03x}", "PRESET_ENABLE": 1}


def model_lag(corner, fit, presets):
    """Delay of the behavioural DCO from its phase to the CKV edge."""
    deck.run_spice(corner, "model_lag", deck.lag_deck(corner, fit, presets), raw=True)
    raw = deck.read_raw(corner.folder / "model_lag.raw")
    edges = measure.crossing_times(raw["time"], raw["v(ckv)"], corner.vdd / 2)[5:]
    phase = np.interp(edges, raw["time"], raw["v(phase)"]) + corner.fnom * edges
    return float(np.mean(phase - np.round(phase)) / corner.fnom)


def phe_sequence(raw, references, threshold):
    """PHE as the logic reports it, read in the middle of each reference cycle."""
    value = deck.decode_bus(raw, deck.bus("phe", 16), references + 0.25 / REFERENCE, threshold)
    return np.where(value >= 32768, value - 65536, value) / 1024.0


def settling_run(corner, fit, presets):
    """Closed loop on the RTL with behavioural blocks: settle, step FREF, settle, window."""
    lag = model_lag(corner, fit, presets)
    log(f"* behavioural DCO delay from phase to CKV: {lag * 1e12:.1f} ps")
    line = fit["flyback_delay"] * 1e12 / (presets["delay"] + 1)
    parameters = [("FNOM", corner.fnom), ("STAGE", fit["stage"]), ("LAG", lag),
                  ("FLYBACK_INSERTION_PS", 0.0), ("FLYBACK_CELL_PS", line)]
    vvp = deck.compile_logic(corner, "loop_behavioural", defines(corner, presets), parameters)

    # Delay FREF by the step, in seconds
    start = 10e-9
    step = STEP_CYCLES / corner.fnom
    text = deck.behavioural_deck(corner, fit, presets, vvp, SETTLING_CYCLES, start, STEP_CYCLE, step,
                                 0.01 / corner.fnom)
    deck.run_spice(corner, "loop_settling", text, raw=True)
    raw = deck.read_raw(corner.folder / "loop_settling.raw")
    half = corner.vdd / 2
    time = raw["time"]
    clock = measure.crossing_times(time, raw["v(ckv)"], half)
    references = measure.crossing_times(time, raw["v(fref)"], half)
    phe = phe_sequence(raw, references, half)
    lock = np.interp(references + 0.25 / REFERENCE, time, raw["v(lock)"]) > half

    # Lock must hold from before the step to the end
    step_time = start + STEP_CYCLE / REFERENCE
    before = references < step_time
    log("* settling run PHE: " + " ".join(f"{value:+.3f}" for value in phe))
    if not lock[before][-1] or not lock[-1]:
        raise SimulationError("the behavioural loop was not locked at the step and at the end")

    # Phase error per reference cycle against the clock before the step
    times, errors = per_cycle(clock, references, corner)
    recent = times > step_time - 16 / REFERENCE
    log("* settling run phase error per cycle: " + " ".join(f"{value:+.3f}" for value in errors[recent]))
    result = measure.step_response(times[recent], errors[recent], -STEP_CYCLES, step_time)
    peak = result.peak_error * STEP_CYCLES

    # Window at the end
    window = window_figures(corner, clock, references[-1] - WINDOW_CYCLES / REFERENCE, WINDOW_CYCLES)
    log(f"* settling run window: TIE {window['tie'] * 1e12:.2f} ps pp, {window['ppm']:+.2f} ppm, slip {window['slip']}")
    return {"settling": result.settling_time, "peak": peak, "window": window}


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
    stop = begin + cycles / REFERENCE
    tie = measure.time_interval_error(clock, corner.fnom, begin, stop, PPM_LIMIT)
    return {"tie": tie.peak_to_peak, "ppm": tie.frequency_error_ppm, "slip": tie.cycle_slip, "begin": begin, "stop": stop}


def transistor_run(corner, fit, presets, cycles, name):
    """Closed loop on the RTL with every analog block as transistors, started in lock."""
    vvp = deck.compile_logic(corner, "loop_transistor", defines(corner, presets))
    start = 10e-9
    text = deck.transistor_deck(corner, presets, vvp, cycles, start, 0.01 / corner.fnom, name)
    deck.run_spice(corner, name, text, raw=True)
    raw = deck.read_raw(corner.folder / f"{name}.raw")
    half = corner.vdd / 2
    time = raw["time"]
    clock = measure.crossing_times(time, raw["v(clk_out)"], half)
    references = measure.crossing_times(time, raw["v(fref)"], half)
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
    valid = np.abs(np.diff(word[2:])) < 16
    slope = np.polyfit(phe[2:-1][valid], np.diff(word[2:])[valid], 1)[0] if np.count_nonzero(valid) > 3 else float("nan")
    correction_ok = bool(slope < 0)
    log(f"* {name} word change per cycle of PHE: {slope:+.2f} units (negative corrects)")

    # Window of whole reference cycles at the end
    begin = references[-1] - WINDOW_CYCLES / REFERENCE
    window = window_figures(corner, clock, begin, WINDOW_CYCLES)
    levels = measure.spur_levels_from_edges(clock, corner.fnom, REFERENCE, begin, WINDOW_CYCLES)
    spur = measure.reference_spur(levels)

    # Supply power over the window
    power = 0.0
    for pin, source in (("v(pina)", "i(vsupplya)"), ("v(pind)", "i(vsupplyd)")):
        power += measure.mean_power(time, raw[pin], -raw[source], begin, window["stop"])

    locked = bool(lock[-1] and not window["slip"] and abs(window["ppm"]) <= PPM_LIMIT and count_ok)
    log(f"* {name}: lock flag {int(lock[-1])}, slip {window['slip']}, {window['ppm']:+.2f} ppm, count "
        f"{'right' if count_ok else 'wrong'}, correction {'right' if correction_ok else 'wrong'}")
    return {"locked": locked, "tie": window["tie"], "spur": spur, "power": power, "correction": correction_ok}


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--whole", action="store_true", help="run the whole transistor loop with the phase step")
    parser.add_argument("--skip-settling", action="store_true", help="leave out the behavioural settling run")
    arguments = parser.parse_args()

    try:
        corner = deck.Corner()
        deck.write_cells(corner.folder)
        log(f"* loop bench at {corner.name}: N = {corner.ratio}, target {corner.fnom / 1e9:.3f} GHz, run folder {corner.folder}")

        # Characterise the blocks on transistors
        fit = characterise_dco(corner)
        units = int(round(TRACK_MID + (fit["fmid_bank"] - corner.fnom) / fit["ktrack"]))
        frequency, stage, flyback = characterise_top(corner, fit, units, 32)
        fit["fmid"] = frequency + (units - TRACK_MID) * fit["ktrack"]
        fit["stage"] = stage
        fit["flyback_delay"] = flyback
        presets = choose_presets(corner, fit)

        # Behavioural settling run
        if not arguments.skip_settling:
            settling = settling_run(corner, fit, presets)
            log("* settling_ns and peak_error_cycles come from the settling run (RTL, behavioural DCO, TDC, counter and dither path)")
            figure("settling_ns", settling["settling"] * 1e9, "settling run")
            figure("peak_error_cycles", settling["peak"], "settling run")

        # Transistor run
        if arguments.whole:
            result = transistor_run(corner, fit, presets, WHOLE_CYCLES, "loop_whole")
            run = "whole transistor run"
        else:
            result = transistor_run(corner, fit, presets, TRANSISTOR_CYCLES, "loop_transistor")
            run = f"transistor run ({TRANSISTOR_CYCLES} reference cycles started in lock)"
        log(f"* locked, djitter_pp_ps, ref_spur_dbc and power_mw come from the {run}")
        figure("locked", 1.0 if result["locked"] and result["correction"] else 0.0, run)
        figure("djitter_pp_ps", result["tie"] * 1e12, run)
        figure("ref_spur_dbc", result["spur"], run)
        figure("power_mw", result["power"] * 1e3, run)
        log("* CPU time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.cpu.items())
            + f", total {sum(corner.cpu.values()):.0f} s")
    except (SimulationError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
