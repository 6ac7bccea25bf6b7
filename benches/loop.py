"""Closed-loop bench"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import loopdeck as deck
from benches import measure
from benches import model as model_bench
from benches.loopdeck import REFERENCE, STAGES, SimulationError, log
from benches.loopfigures import prestep_offset_ppm, step_errors
from benches.model import cpu_seconds
from model import equations, windows

# Lock run, in reference cycles
# The model runs MODEL_LEAD cycles from its preset load before the cycle that the transistor run starts from,
# which is long enough for it to settle and short of the lock flag, so both runs hold the same logic state.
LOCK_CYCLES = 13
WHOLE_CYCLES = 48
STEP_CYCLE = 2
MODEL_LEAD = 24
STEP = 0.4
STEP_MARGIN = 0.05
# The transistor runs place FREF after PAUSE, once the ring, its plates and their return node have settled
# (the loop-condition run of the characterisation settles within 1 ppm by 40 ns at slow), so the cycles before
# the step are not read on a ring that is still moving
PAUSE = 30e-9
LOGIC_DELAY = 100e-12

# Gear hold and the delay code from its register, in both runs
CONTROL_HOLD = 0b0110
WINDOW_HALF_WIDTH = 2

# Window run: two cycles of lead into the eight-cycle window
WINDOW_LEAD = 2
WINDOW_SPAN = 8
WINDOW_PPM = 100.0
SLIP_PPM = 2000.0
MODEL_WINDOW_LIMIT = 40e-12

# Start of the window run
# Each candidate takes the tracking run's word, coarse code and FREF phase at a cycle two to five cycles
# before its worst eight-cycle span, and places FREF at that phase or up to two TDC stages either side of it,
# or leaves it where the restarted model puts it. A placement is a phase step that the tracking gear takes
# several cycles to absorb, so of the candidates that reproduce the span within REPRODUCE the one that moves
# FREF least is used, and when none does, the one that comes nearest.
SEARCH_LEADS = (2, 3, 4, 5)
SEARCH_STAGES = (0.0, -0.5, 0.5, -1.0, 1.0, -1.5, 1.5, -2.0, 2.0)
REPRODUCE = 1e-12

# Step comparison without a twin run
# Referred to the two cycles before the step, a transistor run this far off the model's frequency has not
# yet built its own static phase error when the step comes, and the comparison reads the offset as response.
PRESTEP_PPM = 100.0

# Correction check
# The frequency of each word interval is read from 1 ns after the word changes, once the banks have moved.
# The slope must lie within a factor of two of the characterised tracking unit, with the right sign.
WORD_SETTLE = 1e-9
CORRECTION_SPAN = 2.0
CORRECTION_RANGE = (0.5, 2.0)

# Taps between 10% and 90% of the supply at capture count as off the rails
RAIL_MARGIN = 0.1

POWER_CYCLES = 8


def model_window_refusal(worst, limit=MODEL_WINDOW_LIMIT):
    """Why the transistor window's deterministic jitter cannot pass, or None when the model's worst window fits.

    The transistor runs still go on, so that lock, power, spur and the step comparison are judged.
    """
    if not math.isfinite(worst):
        return "the model's worst 0.5 us window is not a number"
    if worst > limit:
        return f"the model's worst 0.5 us window is {worst * 1e12:.1f} ps, over {limit * 1e12:.0f} ps"
    return None


def figure(name, value, run):
    """Print one figure after a log line that names its run."""
    if not math.isfinite(value):
        raise SimulationError(f"{name} from the {run} is not a number")
    log(f"* {name} comes from the {run}")
    print(f"{name} = {value:.6g}", flush=True)


def reset_values(record, corner, alpha, rho, delay, integrator=None, coarse=None):
    """Reset values of the logic: presets from the record or the model, one gain pair for both gears, gear hold."""
    units = 32.0 + (record.f_mid - corner.fnom) / record.k_track if integrator is None else integrator
    if not 4.0 <= units <= 59.0:
        raise SimulationError(f"the run starts {units:.2f} tracking units into the bank, too near an end")
    period = int(round(16.0 / (corner.fnom * record.stage)))
    if not 0 < period < 4096:
        raise SimulationError(f"a DCO period of {period / 16:.1f} stages is outside the normalisation register")

    # Refuse a tracking unit that the gain register would saturate at, rather than run at another gain
    exact = record.k_track / REFERENCE * equations.GAIN_SCALE
    if not 0.5 <= exact < 255.5:
        raise SimulationError(f"a tracking gain of {record.k_track / 1e6:.3f} MHz a unit is outside the gain register")
    lag = int(round(record.retimer_lag))
    if not -16 <= lag <= 15:
        raise SimulationError(f"a retimer lag of {record.retimer_lag} stages is outside the window register")
    return {
        "RATIO_RESET": corner.ratio, "ALPHA_ACQ_RESET": alpha, "ALPHA_TRK_RESET": alpha,
        "RHO_ACQ_RESET": rho, "RHO_TRK_RESET": rho, "CONTROL_RESET": CONTROL_HOLD,
        "DELAY_RESET": int(delay), "COARSE_RESET": record.coarse if coarse is None else int(coarse),
        "INTEG_RESET": int(round(units * 1024)), "PERIOD_RESET": period,
        "GAIN_RESET": equations.gain_register(record.k_track, REFERENCE),
        "WINDOW_RESET": (WINDOW_HALF_WIDTH << 5) | (lag & 0x1F), "ENABLE_RESET": 1,
    }


def defines(reset):
    """Defines of the co-simulation wrapper that carry the same reset values."""
    return {f"PRESET_{name[:-len('_RESET')]}": int(value) for name, value in reset.items()}


def phase_before_rise(edges, time):
    """Fraction of a DCO period from a FREF edge to the next CKV rise."""
    edges = np.asarray(edges, dtype=float)
    following = np.searchsorted(edges, time, side="right")
    if following < 4 or following >= edges.size:
        raise SimulationError(f"no CKV rises on both sides of the FREF edge at {time * 1e9:.3f} ns")
    period = float(np.mean(np.diff(edges[following - 4:following + 1])))
    return (edges[following] - time) / period


def step_direction(before_rise, size, margin):
    """Signed step, positive for FREF later, that keeps FREF inside the same CKV cycle."""
    if before_rise + size < 1.0 - margin:
        return -size
    if before_rise - size > margin:
        return size
    raise SimulationError(f"FREF sits {before_rise:.3f} of a period before a CKV rise, so a {size} cycle step "
                          "crosses a rise either way")


def correction(clock, falls, words, k_track):
    """Slope of the CKV frequency against the tracking word over each word interval, and whether it corrects."""
    starts = falls[:-1] + WORD_SETTLE
    frequencies = measure.interval_frequencies(clock, starts, falls[1:])
    slope = measure.correction_slope(frequencies, words, CORRECTION_SPAN)
    share = -slope / k_track
    return slope, CORRECTION_RANGE[0] < share < CORRECTION_RANGE[1]


def model_lock_run(record, corner, reset, cycles, folder):
    """The model from its preset load without the FREF step and with it, as the transistor runs will see them."""
    from model.closed_loop import Settings, simulate

    # Phase of FREF in lock, where the transistor run starts and where the step lands
    step_at = MODEL_LEAD + STEP_CYCLE
    plain = simulate(record, Settings(cycles=MODEL_LEAD + cycles + 1, reset=reset), folder=folder)
    seen = phase_before_rise(plain.edges, plain.time[MODEL_LEAD])
    step = step_direction(phase_before_rise(plain.edges, plain.time[step_at]), STEP, STEP_MARGIN)
    log(f"* model lock run: FREF {seen:.3f} of a period before a CKV rise at cycle {MODEL_LEAD}, "
        f"PHE {plain.phe[MODEL_LEAD]:+.4f}; the step moves FREF {'later' if step > 0 else 'earlier'}")

    stepped = simulate(record, Settings(cycles=MODEL_LEAD + cycles + 1, reset=reset,
                                        phase_steps=[(step_at, step)]), folder=folder)
    return seen, step, stepped, plain


def settling(clock, references, corner, step, step_cycle, run, twin=None):
    """Settling time and undershoot after the FREF step, from the phase error of each reference cycle.

    With twin, the (clock, references) of the same run without the step, its phase error is taken off cycle by cycle.
    """
    times, errors = step_errors(clock, references, corner, step_cycle, twin)
    less = " less its twin" if twin is not None else ""
    log(f"* {run} phase error per cycle{less}: " + " ".join(f"{value:+.4f}" for value in errors))

    # A FREF edge moved later shows CKV early against it until the loop catches up
    response = measure.step_response(times, errors, -step, references[step_cycle])
    log(f"* {run}: settling {response.settling_time * 1e9:.1f} ns, undershoot {response.peak_error * 100:.1f}% of the step")
    return response


def step_refusal(offset, twin):
    """Why the step comparison cannot be judged, or an empty text when it can."""
    if twin:
        return ""
    if offset is None:
        return "the pre-step offset could not be measured and no twin run takes it out"
    if abs(offset) > PRESTEP_PPM:
        return (f"the lock run runs {offset:+.1f} ppm from the model before the step, beyond {PRESTEP_PPM:g} ppm, "
                "and no twin run takes the offset out")
    return ""


def step_comparison(model, transistor):
    """Settling time and undershoot of the transistor run against the model's, in percent of the model's."""
    return (measure.percent_difference(transistor.settling_time, model.settling_time),
            measure.percent_difference(transistor.peak_error, model.peak_error))


def model_window_source(record, corner, folder):
    """Cold start through calibration in the model, its 0.5 us windows and its worst eight-cycle span."""
    from model.closed_loop import Settings, simulate

    started = cpu_seconds()
    cold = simulate(record, Settings(cycles=model_bench.COLD_CYCLES, reset=model_bench.corner_reset(record, corner.ratio)),
                    folder=folder)
    code, failed, tracking_from = model_bench.calibration(cold)
    log(f"* model cold start: {model_bench.COLD_CYCLES} cycles, calibration {'failed' if failed else 'done'}, "
        f"delay code {code}, {cpu_seconds() - started:.0f} s CPU")

    # Windows of the tracking run with the code in use
    start, stop = model_bench.jitter_span(cold, tracking_from)
    halves = windows.jitter_windows(cold.edges, corner.ratio, start, stop)
    spans = windows.jitter_windows(cold.edges, corner.ratio, start, stop, window=WINDOW_SPAN / REFERENCE)
    worst = int(np.argmin(np.abs(cold.time - spans.worst_start)))
    log(f"* model tracking run: worst 0.5 us window {halves.worst * 1e12:.2f} ps at {halves.worst_start * 1e6:.2f} us, "
        f"worst {WINDOW_SPAN}-cycle span {spans.worst * 1e12:.2f} ps at cycle {worst}, median span "
        f"{spans.median * 1e12:.2f} ps")
    return {"code": code, "failed": failed, "median": halves.median, "worst": halves.worst,
            "span_worst": spans.worst, "span_cycle": worst, "cold": cold}


def window_tie(edges, begin, corner):
    """Peak-to-peak TIE of the eight-cycle window that starts at begin."""
    tie = measure.time_interval_error(edges, corner.fnom, begin, begin + WINDOW_SPAN / REFERENCE, SLIP_PPM)
    if tie.cycle_slip:
        raise SimulationError(f"the window at {begin * 1e9:.1f} ns holds {tie.edge_count} edges against "
                              f"{tie.expected_count:.1f}, a slip")
    return tie.peak_to_peak


def window_candidates(record, corner, source):
    """Reset values and FREF placements of the window run's candidate starts, nearest the worst span first."""
    from model.closed_loop import Settings

    cold = source["cold"]
    stage = record.stage * corner.fnom
    candidates = []
    for lead in SEARCH_LEADS:
        first = source["span_cycle"] - lead
        reset = reset_values(record, corner, equations.ALPHA_TRACKING, equations.RHO_TRACKING, source["code"],
                             float(cold.word[first]), int(cold.coarse[first]))
        phase = phase_before_rise(cold.edges, cold.time[first])
        shifts = [None] + list(SEARCH_STAGES)
        for shift in shifts:
            placed = None if shift is None else (phase + shift * stage) % 1.0
            settings = Settings(cycles=MODEL_LEAD + WINDOW_LEAD + WINDOW_SPAN + 1, reset=reset,
                                placements=[] if placed is None else [(MODEL_LEAD, placed)])
            move = -1.0 if shift is None else abs(shift)
            candidates.append({"cycle": first, "placed": placed, "reset": reset, "settings": settings,
                               "preference": (move, lead)})
    return candidates


def model_window_start(record, corner, source, folder):
    """The window run's presets and FREF phase, from the model run that comes nearest the worst span."""
    from model.closed_loop import run_jobs

    started = cpu_seconds()
    candidates = window_candidates(record, corner, source)
    runs = run_jobs(folder, [(record, candidate["settings"]) for candidate in candidates], workers=2)

    # Model figure of each candidate over the cycles that the transistor window will judge
    measured = []
    for candidate, run in zip(candidates, runs):
        if not hasattr(run, "edges"):
            log(f"* window start from cycle {candidate['cycle']} not run: {str(run)[:300]}")
            continue
        try:
            value = window_tie(run.edges, run.time[MODEL_LEAD + WINDOW_LEAD], corner)
            seen = phase_before_rise(run.edges, run.time[MODEL_LEAD])
        except (SimulationError, ValueError) as error:
            log(f"* window start from cycle {candidate['cycle']} not measured: {error}")
            continue
        placed = "left" if candidate["placed"] is None else f"placed at {candidate['placed']:.4f}"
        log(f"* window start from cycle {candidate['cycle']}, FREF {placed}: {seen:.4f} of a period before a "
            f"CKV rise, {value * 1e12:.2f} ps")
        measured.append(dict(candidate, run=run, tie=value, seen=seen,
                             miss=abs(value - source["span_worst"])))
    if not measured:
        raise SimulationError(f"none of the {len(candidates)} window starts gave a model window")

    # Take the gentlest start that reproduces the span, else the nearest
    reproducing = [candidate for candidate in measured if candidate["miss"] <= REPRODUCE]
    if reproducing:
        best = min(reproducing, key=lambda candidate: candidate["preference"])
    else:
        best = min(measured, key=lambda candidate: candidate["miss"])
    best["reproduced"] = bool(reproducing)
    best["count"] = len(candidates)
    log(f"* window start: cycle {best['cycle']}, FREF {best['seen']:.4f} of a period before a CKV rise, model window "
        f"{best['tie'] * 1e12:.2f} ps against the worst span's {source['span_worst'] * 1e12:.2f} ps "
        f"({'reproduced' if best['reproduced'] else 'not reproduced'} within {REPRODUCE * 1e12:g} ps); "
        f"{len(candidates)} model runs, {cpu_seconds() - started:.0f} s CPU")
    return best


def code_text(code, failed):
    """The delay code in use and how the calibration left it."""
    if failed:
        return f"delay code {code}, the default kept because the calibration flagged failure"
    return f"delay code {code}, where the calibration parked"


def model_window_text(start, span_worst):
    """How the model's window figure relates to the tracking run's worst eight-cycle span."""
    if start["reproduced"]:
        return (f"reproduces the tracking run's worst {WINDOW_SPAN}-cycle span of {span_worst * 1e12:.2f} ps within "
                f"{REPRODUCE * 1e12:g} ps")
    return (f"no start among {start['count']} candidates reproduced the tracking run's worst {WINDOW_SPAN}-cycle span "
            f"of {span_worst * 1e12:.2f} ps within {REPRODUCE * 1e12:g} ps, and this start came nearest")


POWER_TEXT = "V x I of the vdda and vddd supply pins; the logic in co-simulation is not counted"


def transistor_run(corner, record, reset, cycles, seen, name, step=0.0):
    """One transistor run from the model's phase, with an optional FREF step at STEP_CYCLE."""
    vvp = deck.compile_logic(corner, "loop_transistor", defines(reset), name)
    text = deck.transistor_deck(corner, vvp, cycles, PAUSE, seen, record.max_step, name,
                                STEP_CYCLE if step else None, step / corner.fnom, LOGIC_DELAY)
    log_text = deck.run_spice(corner, name, text, raw=True, span=deck.transistor_stop(corner, PAUSE, cycles),
                              transistor=True)
    if deck.TRANSIENT_OPERATING_POINT in log_text:
        raise SimulationError(f"{name} fell back on a transient operating point; see {corner.folder / name}.log")
    return deck.read_raw(corner.folder / f"{name}.raw")


def logic_phe(raw, references, threshold):
    """PHE that the logic drove, in DCO cycles, read a quarter reference cycle after each FREF edge."""
    phe = deck.decode_bus(raw, deck.bus("phe", 16), references + 0.25 / REFERENCE, threshold)
    return np.where(phe >= 32768, phe - 65536, phe) / 1024.0


def supply_power(raw, begin, end):
    """Mean power that the vdda and vddd supply pins deliver, each pin's voltage times its own current."""
    power = 0.0
    for pin, source in (("v(pina)", "i(vsupplya)"), ("v(pind)", "i(vsupplyd)")):
        power += measure.mean_power(raw["time"], raw[pin], -raw[source], begin, end)
    return power


def window_figures(clock, begin, cycles, carrier, model_frequency):
    """Deterministic jitter and reference spur of a window, refused when it is off the model's frequency."""
    end = begin + cycles / REFERENCE
    tie = measure.time_interval_error(clock, carrier, begin, end, SLIP_PPM)
    if tie.cycle_slip:
        raise SimulationError(f"the window holds {tie.edge_count} edges against {tie.expected_count:.1f}, a slip")
    offset = (tie.fitted_frequency / model_frequency - 1.0) * 1e6
    levels = measure.spur_levels_from_edges(clock, carrier, REFERENCE, begin, cycles, remove_frequency=True)
    spur = measure.reference_spur(levels)

    # Give the refused window's figures in the message, so the log keeps them
    if abs(offset) > WINDOW_PPM:
        raise SimulationError(f"the window runs {offset:+.1f} ppm from the model's frequency over the same cycles, "
                              f"beyond {WINDOW_PPM:g} ppm (not judged: TIE {tie.peak_to_peak * 1e12:.1f} ps pp, "
                              f"{tie.frequency_error_ppm:+.1f} ppm from N x FREF, spur {spur:.1f} dBc)")
    return {"tie": tie.peak_to_peak, "ppm": tie.frequency_error_ppm, "offset": offset, "spur": spur}


def analyse_window_run(raw, corner, cycles, model_run):
    """Deterministic jitter, reference spur and power over the window run's last eight cycles."""
    half = corner.vdd / 2
    time = raw["time"]
    clock = measure.crossing_times(time, raw["v(clk_out)"], half)
    references = measure.crossing_times(time, raw["v(fref)"], half)
    if references.size != cycles + 1:
        raise SimulationError(f"the window run holds {references.size} FREF rises, {cycles + 1} expected")
    counts = measure.edges_per_cycle(clock, references)
    log("* window run clk_out edges a cycle: " + " ".join(str(value) for value in counts))
    log("* window run PHE from the logic: " + " ".join(f"{value:+.3f}" for value in logic_phe(raw, references, half)))

    # Model frequency over the same cycles from the same state
    begin, end = references[WINDOW_LEAD], references[-1]
    span = model_run.time[MODEL_LEAD + WINDOW_LEAD], model_run.time[MODEL_LEAD + cycles]
    model_frequency = measure.time_interval_error(model_run.edges, corner.fnom, *span, SLIP_PPM).fitted_frequency
    power = supply_power(raw, begin, end)
    result = window_figures(clock, begin, WINDOW_SPAN, corner.fnom, model_frequency)
    log(f"* window run: TIE {result['tie'] * 1e12:.2f} ps pp, {result['ppm']:+.1f} ppm from N x FREF and "
        f"{result['offset']:+.1f} ppm from the model, reference spur {result['spur']:.1f} dBc, power {power * 1e3:.2f} mW")
    return dict(result, power=power)


def near(edges, span, corner):
    """Model edges from two DCO periods before a span to two after it."""
    margin = 2 / corner.fnom
    return edges[(edges > span[0] - margin) & (edges < span[-1] + margin)]


def twin_edges(raw, corner, cycles):
    """clk_out rising edges and FREF rises of the twin run."""
    half = corner.vdd / 2
    clock = measure.crossing_times(raw["time"], raw["v(clk_out)"], half)
    references = measure.crossing_times(raw["time"], raw["v(fref)"], half)
    if references.size != cycles + 1:
        raise SimulationError(f"the twin run holds {references.size} FREF rises, {cycles + 1} expected")
    log("* twin run clk_out edges a cycle: " + " ".join(str(value) for value in measure.edges_per_cycle(clock, references)))
    return clock, references


def analyse_lock_run(raw, corner, record, cycles, whole):
    """Count, correction, taps off the rails and power of the transistor lock run."""
    half = corner.vdd / 2
    time = raw["time"]
    clock = measure.crossing_times(time, raw["v(clk_out)"], half)
    references = measure.crossing_times(time, raw["v(fref)"], half)
    falls = measure.crossing_times(time, raw["v(fref)"], half, "falling")
    if references.size != cycles + 1:
        raise SimulationError(f"the lock run holds {references.size} FREF rises, {cycles + 1} expected")
    falls = falls[(falls > references[0]) & (falls < references[-1])]
    ckv = measure.crossing_times(time, raw["v(xtop.ckv)"], half)
    log(f"* lock run: first FREF edge at {references[0] * 1e9:.4f} ns; FREF before a CKV rise in each cycle: "
        + " ".join(f"{phase_before_rise(ckv, edge):.3f}" for edge in references[:-1]))

    # Count CKV at clk_out
    # The retimed count is logged but not judged: with FREF near a CKV falling edge the retimer takes the next
    # edge and reads one count less, which the phase detector resolves from the TDC word.
    counts = measure.edges_per_cycle(clock, references)
    count_ok = bool(np.all(counts == corner.ratio))
    retimed = deck.decode_bus(raw, deck.bus("cv", 6), references + 0.5 / REFERENCE, half)
    log("* lock run clk_out edges a cycle: " + " ".join(str(value) for value in counts))
    log("* lock run retimed count steps: " + " ".join(str(value) for value in np.mod(np.diff(retimed), 64)))

    # Frequency against the tracking word as the banks receive it
    words = deck.tracking_word(raw, 0.5 * (falls[:-1] + falls[1:]), half)
    slope, correction_ok = correction(clock, falls, words, record.k_track)
    log("* lock run tracking word: " + " ".join(f"{value:.3f}" for value in words))
    log(f"* lock run: CKV frequency against the word {slope / 1e6:+.4f} MHz a unit, characterised "
        f"{-record.k_track / 1e6:+.4f} MHz a unit")

    # Taps between the rails when the logic captures the word
    levels = np.array([np.interp(falls, time, raw[f"v(q{tap})"]) for tap in range(STAGES)]).T
    off = measure.off_rail_counts(levels, RAIL_MARGIN * corner.vdd, (1 - RAIL_MARGIN) * corner.vdd)
    log("* lock run taps off the rails at capture: " + " ".join(str(value) for value in off))
    log("* lock run PHE from the logic: " + " ".join(f"{value:+.3f}" for value in logic_phe(raw, references, half)))

    # Supply power over the last cycles
    power = supply_power(raw, references[-1 - POWER_CYCLES], references[-1])

    locked = count_ok and correction_ok
    log(f"* lock run: count {'right' if count_ok else 'wrong'}, correction {'right' if correction_ok else 'wrong'}")

    # A whole run must also set the logic's lock flag and hold it
    if whole:
        flag = np.interp(references + 0.25 / REFERENCE, time, raw["v(lock)"]) > half
        log("* lock run lock flag: " + "".join("1" if value else "0" for value in flag))
        held = bool(flag.any() and flag[int(np.argmax(flag)):].all())
        locked = locked and held
    return {"clock": clock, "references": references, "locked": locked, "power": power}


def main():
    try:
        from model.characterise import characterise
        import model.closed_loop  # noqa: F401
    except ImportError as error:
        print(f"loop bench failed: a part of the model is missing ({error})", file=sys.stderr, flush=True)
        return 1

    mode = os.environ.get("UMARET_LOOP", "")
    if mode not in ("", "whole", "twin"):
        print(f"loop bench failed: UMARET_LOOP is {mode!r}, not whole or twin", file=sys.stderr, flush=True)
        return 1

    try:
        corner = deck.Corner()
        corner.urgent = True
        deck.write_cells(corner.folder)
        log(f"* loop bench at {corner.name}: N = {corner.ratio}, target {corner.fnom / 1e9:.3f} GHz, run folder {corner.folder}")

        # Characterise the blocks on transistors
        started = cpu_seconds()
        record = characterise(corner, noise=False, ends=False)
        record.save(corner.folder / "record.json")
        log(f"* characterisation: {cpu_seconds() - started:.0f} s CPU")
        if record.ratio != corner.ratio:
            raise SimulationError(f"the record is for N = {record.ratio}, the corner for N = {corner.ratio}")

        # Model cold start, calibration and windows
        folder = corner.folder / "cosim"
        source = model_window_source(record, corner, folder)
        run = (f"model's tracking run ({model_bench.JITTER_CYCLES} cycles after calibration, "
               f"{code_text(source['code'], source['failed'])})")
        figure("model_djitter_median_ps", source["median"] * 1e12, run)
        figure("model_djitter_worst_ps", source["worst"] * 1e12, run)
        model_refusal = model_window_refusal(source["worst"])
        if model_refusal:
            log(f"* {model_refusal}")

        # Model runs from the states that the transistor runs start from
        cycles = WHOLE_CYCLES if mode == "whole" else LOCK_CYCLES
        window_cycles = WINDOW_LEAD + WINDOW_SPAN
        lock_reset = reset_values(record, corner, equations.ALPHA_COMPARISON, equations.RHO_COMPARISON, source["code"])
        log("* lock run reset values: " + ", ".join(f"{name} {value}" for name, value in lock_reset.items()))
        seen, step, model_run, model_twin = model_lock_run(record, corner, lock_reset, cycles, folder)
        start = model_window_start(record, corner, source, folder)
        log("* window run reset values: " + ", ".join(f"{name} {value}" for name, value in start["reset"].items()))

        # Transistor lock, twin and window runs side by side
        jobs = {"lock": (lock_reset, cycles, seen, "lock_run", step),
                "window": (start["reset"], window_cycles, start["seen"], "window_run", 0.0)}
        if mode == "twin":
            jobs["twin"] = (lock_reset, cycles, seen, "twin_run", 0.0)
        raws, errors = {}, {}
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {name: pool.submit(transistor_run, corner, record, *job) for name, job in jobs.items()}
            for name, future in futures.items():
                try:
                    raws[name] = future.result()
                except (SimulationError, ValueError, OSError) as error:
                    errors[name] = error
        if "lock" in errors:
            raise errors["lock"]

        result = analyse_lock_run(raws["lock"], corner, record, cycles, mode == "whole")
        flag = ", and the logic's lock flag set and held" if mode == "whole" else ""
        figure("locked", 1.0 if result["locked"] else 0.0,
               f"lock run ({cycles} reference cycles on transistors from the model's state: N clk_out edges in every "
               f"cycle, and the CKV frequency against the tracking word{flag})")

        # Window figures, or the lock run's power when the window run cannot give them
        window = None
        window_error = errors.get("window")
        if window_error is None:
            try:
                window = analyse_window_run(raws["window"], corner, window_cycles, start["run"])
            except (SimulationError, ValueError) as error:
                window_error = error
        if window is None:
            log(f"* window run not measured: {window_error}")
            figure("power_mw", result["power"] * 1e3, f"lock run (over its last {POWER_CYCLES} cycles, {POWER_TEXT})")
        else:
            run = (f"window run ({WINDOW_SPAN} cycles on transistors in the tracking gear with "
                   f"{code_text(source['code'], source['failed'])}, from the model's presets and FREF phase "
                   f"{WINDOW_LEAD} cycles before the span)")
            if model_refusal:
                log(f"* deterministic jitter not judged ({model_refusal}): window run TIE "
                    f"{window['tie'] * 1e12:.2f} ps pp")
            else:
                figure("djitter_pp_ps", window["tie"] * 1e12, run)
            figure("ref_spur_dbc", window["spur"], run)
            figure("power_mw", window["power"] * 1e3, f"window run (over its last {WINDOW_SPAN} cycles, {POWER_TEXT})")
        figure("model_window_djitter_ps", start["tie"] * 1e12,
               f"model's window run (the edge model from the window run's presets and FREF phase over the same "
               f"{WINDOW_SPAN} cycles, {code_text(source['code'], source['failed'])}; it "
               f"{model_window_text(start, source['span_worst'])})")

        # Step response against the model from the same state
        # A response that cannot be measured is logged and leaves its two figures out, so those rows fail
        # while the figures above still stand.
        references = result["references"]
        span = model_run.time[MODEL_LEAD:MODEL_LEAD + cycles + 1]
        twin_span = model_twin.time[MODEL_LEAD:MODEL_LEAD + cycles + 1]
        edges = near(model_run.edges, span, corner)
        offset = None
        try:
            offset = prestep_offset_ppm(result["clock"], references, edges, span, STEP_CYCLE)
        except ValueError as error:
            log(f"* pre-step offset not measured: {error}")
        else:
            figure("prestep_offset_ppm", offset,
                   f"lock run against the model lock run (mean clk_out frequency over the {STEP_CYCLE} cycles before "
                   "the step, from the same state)")
        try:
            model_pair = transistor_pair = None
            if mode == "twin":
                if "twin" in errors:
                    raise SimulationError(f"the twin run failed: {errors['twin']}")
                model_pair = near(model_twin.edges, twin_span, corner), twin_span
                transistor_pair = twin_edges(raws["twin"], corner, cycles)
            model = settling(edges, span, corner, step, STEP_CYCLE, "model lock run", model_pair)
            transistor = settling(result["clock"], references, corner, step, STEP_CYCLE, "lock run", transistor_pair)
            settling_error, peak_error = step_comparison(model, transistor)
        except (SimulationError, ValueError) as error:
            refusal = step_refusal(offset, mode == "twin")
            log(f"* step response not measured: {error}" + (f"; besides, {refusal}" if refusal else ""))
        else:
            refusal = step_refusal(offset, mode == "twin")
            if refusal:
                log(f"* step comparison refused: {refusal} (not judged: settling error {settling_error:.1f}%, "
                    f"peak error {peak_error:.1f}%)")
            else:
                twin_text = ", less each run's twin without the step" if mode == "twin" else ""
                source_text = (f"lock run against the model lock run ({STEP} DCO cycle FREF step, from the same "
                               f"state{twin_text})")
                figure("settling_error_pct", settling_error, source_text)
                figure("peak_error_pct", peak_error, source_text)

        log("* CPU time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in corner.cpu.items()))
        log(f"* cpu_seconds = {cpu_seconds():.0f}")
    except Exception as error:
        print(f"loop bench failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
