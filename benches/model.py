"""Loop model bench"""

import copy
import dataclasses
import os
import resource
import sys

import numpy as np

from benches import loopdeck, measure
from benches.loopdeck import REFERENCE, SimulationError, log
from benches.loopfigures import per_cycle
from model import equations, windows
from model.edge import DELAY_CODES, EdgeModel

# Cold start through calibration, in reference cycles
# Calibration steps 64 codes of 272 cycles each after lock, and the jitter run follows it.
COLD_CYCLES = 21000
LOCK_LIMIT_CYCLES = 1000
SETTLE_CYCLES = 100
JITTER_CYCLES = 1000

# Sequencer states and status bits
TRACKING_STATE = 7
CALIBRATION_DONE = 1 << 2
CALIBRATION_FAILED = 1 << 3
GAIN_ADDRESS = 12
RESULT_ADDRESS = 15

# Phase step run at the comparison gains
# The step keeps FREF at least STEP_MARGIN of a period inside the CKV cycle it sits in, as the transistor
# lock run does, so that both see the same step.
STEP = 0.4
STEP_MARGIN = 0.05
STEP_CYCLE = 100
STEP_RUN_CYCLES = 200
GAIN_VARIANTS = {"settling_ns": 1.0, "settling_gain_high_ns": 1.05, "settling_gain_low_ns": 0.95}

# Control register: delay override and gear hold
CONTROL_HOLD = 0b0110

# Calibration sweep as the logic runs it
SWEEP_SETTLE_SAMPLES = 16
SWEEP_SUMMED_SAMPLES = 256
MANTISSA_BITS = 12
PHE_LSB = 1024
CALIBRATION_STATE = 6

# Delay override sweep, every code in turn in the tracking gear after a cold start
# Each code gets the jitter run's own settling and span, so that its worst window compares with
# djitter_worst_ps; a shorter span scatters the worst window more than the code moves it.
CONTROL_ADDRESS, DELAY_ADDRESS = 5, 6
CONTROL_OVERRIDE = 0b1011
SWEEP_START = LOCK_LIMIT_CYCLES + SETTLE_CYCLES
CODE_SPAN = SETTLE_CYCLES + JITTER_CYCLES
DISTURBANCE_TABLES = ("disturbance", "disturbance_falling", "disturbance_clock")

# Retimer window half width in TDC stages
WINDOW_HALF_WIDTH = 2

# Units of the record's values in the log
SCALES = {"Hz": (1e-6, "MHz"), "s": (1e12, "ps"), "ns": (1e9, "ns")}
UNITS = {
    "fnom": "Hz", "coarse_frequencies": "Hz", "f_mid": "Hz", "k_coarse": "Hz", "k_track": "Hz", "k_dither": "Hz",
    "max_step": "s", "stage": "s", "bins": "s", "largest_bin": "s", "divider_delay": "s", "disturbance": "s",
    "disturbance_falling": "s", "disturbance_clock": "s", "clock_to_d": "s", "flyback_delays": "ns", "skew_t_d": "ns",
}


def figure(name, value, source):
    """Print one figure after a log line that names its run."""
    value = measure._number(name, value)
    log(f"* {name} comes from the {source} (model)")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def log_record(record):
    """Log every characterised value of the record."""
    values = dataclasses.asdict(record) if dataclasses.is_dataclass(record) else dict(vars(record))
    for name, value in values.items():
        unit = UNITS.get(name)
        if unit is None:
            text = repr(value)
        else:
            scale, label = SCALES[unit]
            if isinstance(value, (list, tuple)):
                text = " ".join(f"{item * scale:.4g}" for item in value) + f" {label}"
            else:
                text = f"{value * scale:.6g} {label}"
        log(f"* record {name}: {text}")


def logic_gains(record, gain_code):
    """Tracking and acquisition gains that the logic applies with the gain code it holds."""
    gains = {}
    for gear, (alpha, rho) in (("tracking", (equations.ALPHA_TRACKING, equations.RHO_TRACKING)),
                               ("acquisition", (equations.ALPHA_ACQUISITION, equations.RHO_ACQUISITION))):
        applied = equations.applied_gains(alpha, rho, record.k_track, REFERENCE, gain=gain_code)
        if not equations.stable(applied):
            raise SimulationError(f"the {gear} gear is unstable at gain code {gain_code}")
        gains[gear] = applied
        log(f"* {gear} gear: registers alpha {alpha}, rho {rho}; applied {applied.alpha_units:.4g} and "
            f"{applied.rho_units:.4g} units (a = {applied.proportional:.4f}, r = {applied.integral:.5f}); "
            f"bandwidth {equations.bandwidth(applied) / 1e6:.3f} MHz, phase margin {equations.phase_margin(applied):.1f} deg")
    return gains


def disturbance_curve(model):
    """Rms step of a change of d against delay code, at the landing phase of each code."""
    phases = [model.landing_phase(code) for code in range(DELAY_CODES)]
    rise = np.array([model.disturbance_at(phase, "rise") for phase in phases])
    fall = np.array([model.disturbance_at(phase, "fall") for phase in phases])
    return np.sqrt(0.5 * (rise**2 + fall**2))


def maxima(curve):
    """Number of interior local maxima of a curve, a plateau counted once."""
    curve = np.asarray(curve, dtype=float)
    count, k = 0, 1
    while k < curve.size - 1:
        end = k
        while end + 1 < curve.size - 1 and curve[end + 1] == curve[k]:
            end += 1
        if curve[k - 1] < curve[k] and curve[end + 1] < curve[k]:
            count += 1
        k = end + 1
    return count


def corner_reset(record, ratio):
    """Reset values that set the logic up for the corner: the ratio and the retimer window at the measured lag."""
    position = int(round(measure._number("retimer_lag", record.retimer_lag)))
    if not -16 <= position <= 15:
        raise SimulationError(f"a retimer lag of {record.retimer_lag} stages is outside the window register")
    return {"RATIO_RESET": ratio, "WINDOW_RESET": (WINDOW_HALF_WIDTH << 5) | (position & 0x1F)}


def scaled(record, scale):
    """A copy of the record whose DCO has its tracking gain scaled."""
    if dataclasses.is_dataclass(record):
        return dataclasses.replace(record, k_track=record.k_track * scale)
    variant = copy.copy(record)
    variant.k_track = record.k_track * scale
    return variant


def count_steps(edges, times):
    """CKV rising edges in each reference cycle between the given FREF times."""
    return np.diff(np.searchsorted(edges, times, side="right"))


def lock_time(result, ratio):
    """Time from reset release to the lock flag, checked against the edges."""
    lock = np.asarray(result.lock, dtype=bool)
    if not lock.any():
        raise SimulationError(f"the lock flag never rose in {len(lock)} cycles")
    first = int(np.argmax(lock))

    # The flag must stand on a real lock: N edges in every cycle of the next 32
    following = result.time[first:first + 33]
    if following.size < 33:
        raise SimulationError("the run ends less than 32 cycles after the lock flag")
    steps = count_steps(result.edges, following)
    if np.any(steps != ratio):
        raise SimulationError(f"the lock flag rose at cycle {first} but the edges count {sorted(set(steps.tolist()))} a cycle")
    return (first + 1) / REFERENCE, first


def calibration(result):
    """Parked delay code and failure flag after calibration, with the first tracking cycle."""
    status = np.asarray(result.status, dtype=int)
    done = np.flatnonzero(status & CALIBRATION_DONE)
    if done.size == 0:
        raise SimulationError("calibration never reported done")
    after = int(done[0])
    failed = bool(status[-1] & CALIBRATION_FAILED)
    tracking = np.flatnonzero((np.asarray(result.state) == TRACKING_STATE) & (np.arange(len(status)) >= after))
    if tracking.size == 0:
        raise SimulationError("the sequencer never reached tracking after calibration")
    start = int(tracking[0])
    if not np.all(np.asarray(result.state)[start:] == TRACKING_STATE):
        raise SimulationError("the sequencer left tracking after calibration")
    codes = set(np.asarray(result.delay)[start:].tolist())
    if len(codes) != 1:
        raise SimulationError(f"the delay code moved in tracking: {sorted(codes)}")
    return codes.pop(), failed, start


def jitter_span(result, tracking_from):
    """Start and stop of the jitter run, SETTLE_CYCLES after tracking begins and JITTER_CYCLES long."""
    begin = tracking_from + SETTLE_CYCLES
    if begin + JITTER_CYCLES >= len(result.time):
        raise SimulationError(f"only {len(result.time) - begin} tracking cycles follow calibration, {JITTER_CYCLES} needed")
    return result.time[begin], result.time[begin + JITTER_CYCLES]


def meter_sums(result):
    """Sum of PHE squared, in PHE LSB squared, at each delay code of the calibration sweep, as the logic takes it."""
    state = np.asarray(result.state)
    delay = np.asarray(result.delay)
    valid = np.asarray(result.phe_valid, dtype=bool)
    phe = np.asarray(result.phe, dtype=float)
    if not state.size == delay.size == valid.size == phe.size:
        raise SimulationError("the run's state, delay, PHE and valid records differ in length")
    sweeping = np.flatnonzero(state == CALIBRATION_STATE)
    if sweeping.size == 0:
        raise SimulationError("the run holds no calibration sweep")

    # Find the sweep from its code changes, because the status read lags them by a cycle or two, and the
    # code before or after the sweep can equal its first or last code
    samples = SWEEP_SETTLE_SAMPLES + SWEEP_SUMMED_SAMPLES
    begin = max(0, int(sweeping[0]) - 2)
    changes = np.flatnonzero((delay[begin + 1:] == 1) & (delay[begin:-1] == 0))
    if changes.size == 0:
        raise SimulationError("the calibration sweep never stepped from delay code 0 to 1")
    boundary = begin + 1 + int(changes[0])
    first = boundary
    while first > 0 and delay[first - 1] == 0:
        first -= 1
    taken = [(np.flatnonzero(valid[first:boundary]) + first)[-samples:]]
    for code in range(1, DELAY_CODES):
        end = boundary
        while end < delay.size and delay[end] == code:
            end += 1
        cycles = np.flatnonzero(valid[boundary:end]) + boundary
        if code == DELAY_CODES - 1:
            cycles = cycles[:samples]
        elif end == delay.size or delay[end] != code + 1:
            raise SimulationError(f"the sweep went from delay code {code} to "
                                  f"{'the end of the run' if end == delay.size else delay[end]}")
        taken.append(cycles)
        boundary = end
    sums = []
    for code, cycles in enumerate(taken):
        if cycles.size != samples:
            raise SimulationError(f"delay code {code} of the sweep holds {cycles.size} valid PHE samples, {samples} expected")
        codes = np.rint(phe[cycles[SWEEP_SETTLE_SAMPLES:]] * PHE_LSB).astype(np.int64)
        sums.append(int(np.sum(codes * codes)))
    return sums


def stored_readings(sums):
    """Readings as the logic keeps them: 12-bit mantissas shifted to the largest exponent, and that exponent."""
    sums = [int(value) for value in sums]
    if len(sums) != DELAY_CODES or min(sums) < 0:
        raise SimulationError(f"the sweep needs {DELAY_CODES} sums of at least 0, not {len(sums)}")
    exponents = [max(0, value.bit_length() - MANTISSA_BITS) for value in sums]
    largest = max(exponents)
    readings = [(value >> exponent) >> (largest - exponent) for value, exponent in zip(sums, exponents)]
    return np.array(readings), largest


def sweep_settings(setup, span=CODE_SPAN, start=SWEEP_START, presets=None):
    """A run that overrides the delay and steps it through every code, span cycles each, from cycle start."""
    from model.closed_loop import Settings

    writes = [(2, CONTROL_ADDRESS, CONTROL_OVERRIDE)]
    writes += [(start + code * span, DELAY_ADDRESS, code) for code in range(DELAY_CODES)]
    return Settings(cycles=start + DELAY_CODES * span + 1, reset=setup, writes=writes, presets=presets)


def code_sweep(result, ratio, span=CODE_SPAN, start=SWEEP_START, settle=SETTLE_CYCLES):
    """Worst 0.5 us window (s) and PHE variance (cycles squared) after settling at each code of an override sweep."""
    if not 0 <= settle < span:
        raise SimulationError(f"a settling time of {settle} cycles leaves nothing of a {span} cycle span")
    time = np.asarray(result.time)
    worst, variance = np.empty(DELAY_CODES), np.empty(DELAY_CODES)
    for code in range(DELAY_CODES):
        begin, stop = start + code * span + settle, start + (code + 1) * span
        if stop >= time.size:
            raise SimulationError(f"the sweep ends before delay code {code} has run {span} cycles")
        held = set(np.asarray(result.delay)[begin:stop].tolist())
        if held != {code}:
            raise SimulationError(f"the span of delay code {code} drove codes {sorted(held)}")
        if np.any(np.asarray(result.state)[begin:stop] != TRACKING_STATE):
            raise SimulationError(f"the loop left the tracking state during the span of delay code {code}")
        if not np.all(np.asarray(result.phe_valid)[begin:stop]):
            raise SimulationError(f"PHE was invalid during the span of delay code {code}")
        worst[code] = windows.jitter_windows(result.edges, ratio, time[begin], time[stop]).worst
        variance[code] = np.var(np.asarray(result.phe, dtype=float)[begin:stop])
    return worst, variance


def quantisation_variance(record, ratio):
    """The TDC's quantisation variance in DCO cycles squared, a uniform error over the mean stage."""
    stage = measure._number("stage", record.stage)
    if stage <= 0:
        raise SimulationError(f"a TDC stage of {stage} s cannot quantise")
    return (stage * ratio * REFERENCE) ** 2 / 12


def code_share(variance, quantisation):
    """Part of each code's PHE variance that moves with the code, over the TDC's quantisation variance."""
    variance = np.asarray(variance, dtype=float)
    if variance.shape != (DELAY_CODES,) or not np.all(np.isfinite(variance)) or np.any(variance < 0):
        raise SimulationError(f"the sweep needs {DELAY_CODES} finite PHE variances")
    return (variance - variance.mean()) / quantisation


def quiet(record):
    """A copy of the record whose dither updates leave the ring's phase alone."""
    changes = {name: [0.0] * len(getattr(record, name)) for name in DISTURBANCE_TABLES}
    if dataclasses.is_dataclass(record):
        return dataclasses.replace(record, **changes)
    variant = copy.copy(record)
    for name, value in changes.items():
        setattr(variant, name, value)
    return variant


def values_text(values, scale=1.0, digits=2):
    return " ".join(f"{value * scale:.{digits}f}" for value in values)


def report_codes(corner, record, cold, sweep, twin):
    """Print the noise curve the meter read and the jitter and PHE variance at every delay code."""
    period = 1.0 / (corner.ratio * REFERENCE)

    # Noise curve of the cold start's calibration
    sums = meter_sums(cold)
    readings, exponent = stored_readings(sums)
    per_sample = np.asarray(sums, dtype=float) / SWEEP_SUMMED_SAMPLES / PHE_LSB**2 * period**2
    log(f"* noise curve as the calibration stores it, codes 0 to 63 (mantissas at exponent {exponent}): "
        + " ".join(str(value) for value in readings))
    log("* noise curve, mean PHE squared a sample (ps^2): " + values_text(per_sample, 1e24))
    peak = int(np.argmax(readings))
    log(f"* noise curve: largest reading at code {peak}, {readings[peak] / readings.mean():.3f} of the mean, "
        f"against the 1.25 that the calibration needs")
    figure("noise_curve_peak_pct", (readings.max() / readings.mean() - 1) * 100,
           "cold start run, the calibration's 64 readings of PHE squared")

    # Jitter and PHE variance at every code, with and without the disturbance
    worst, variance = code_sweep(sweep, corner.ratio)
    quiet_worst, quiet_variance = code_sweep(twin, corner.ratio)
    log(f"* delay sweep: every code under delay override for {SETTLE_CYCLES} cycles of settling and "
        f"{JITTER_CYCLES} cycles ({JITTER_CYCLES / REFERENCE * 1e6:.0f} us) of windows, from cycle {SWEEP_START}")
    log("* worst 0.5 us window at each code (ps): " + values_text(worst, 1e12))
    log("* the same without the dither disturbance (ps): " + values_text(quiet_worst, 1e12))
    best = int(np.argmin(worst))
    log(f"* worst window over codes {worst.max() * 1e12:.2f} ps at code {int(np.argmax(worst))}, "
        f"best {worst.min() * 1e12:.2f} ps at code {best}; without the disturbance "
        f"{quiet_worst.min() * 1e12:.2f} to {quiet_worst.max() * 1e12:.2f} ps")
    figure("djitter_worst_over_codes_ps", worst.max() * 1e12,
           f"delay sweep (worst 0.5 us window of {JITTER_CYCLES} tracking cycles at each code under override)")
    figure("djitter_spread_over_codes_ps", (worst.max() - worst.min()) * 1e12,
           "delay sweep (largest less smallest worst window over the 64 codes)")
    figure("djitter_spread_without_disturbance_ps", (quiet_worst.max() - quiet_worst.min()) * 1e12,
           "delay sweep of the record with its dither disturbance set to zero")

    # Share of the PHE variance that moves with the code
    quantisation = quantisation_variance(record, corner.ratio)
    share = code_share(variance, quantisation)
    floor = code_share(quiet_variance, quantisation)
    log(f"* TDC quantisation variance {quantisation * period**2 * 1e24:.2f} ps^2 (a {record.stage * 1e12:.2f} ps stage); "
        f"mean PHE variance over codes {variance.mean() * period**2 * 1e24:.2f} ps^2, "
        f"{quiet_variance.mean() * period**2 * 1e24:.2f} ps^2 without the disturbance")
    log("* PHE variance at each code (ps^2): " + values_text(variance, period**2 * 1e24))
    log("* code-dependent share of the PHE variance at each code, % of the TDC quantisation variance: "
        + values_text(share, 100, 1))
    log("* the same without the disturbance: " + values_text(floor, 100, 1))
    figure("code_share_worst_pct", share.max() * 100,
           "delay sweep (largest code-dependent PHE variance over the TDC quantisation variance)")
    figure("code_share_without_disturbance_pct", floor.max() * 100,
           "delay sweep of the record with its dither disturbance set to zero")


def settling_from_edges(result, corner, step, step_cycle, lead=30):
    """Settling time and undershoot after a FREF step, from the per-cycle phase error of the edges."""
    # Start lead cycles before the step, well after the preset load has moved the ring to the target
    if step_cycle < lead:
        raise SimulationError(f"the step at cycle {step_cycle} leaves fewer than {lead} cycles before it")
    references = np.asarray(result.time)[step_cycle - lead:]
    edges = np.asarray(result.edges)
    times, errors = per_cycle(edges[edges >= references[0] - 1.0 / corner.fnom], references, corner)

    # Take the step cycle's own sample time, because per_cycle returns the FREF times with rounding
    # that can put the step cycle a hair before the FREF edge and count it as settled error.
    step_time = times[int(np.argmin(np.abs(times - result.time[step_cycle])))]
    recent = times > step_time - 16 / REFERENCE
    shown = recent & (times < step_time + 24 / REFERENCE)
    log("* phase error per cycle around the step: " + " ".join(f"{value:+.3f}" for value in errors[shown]))

    # A later FREF finds CKV early against it until the loop catches up
    response = measure.step_response(times[recent], errors[recent], -step, step_time)
    return response.settling_time, response.peak_error


def before_rise(edges, time):
    """Fraction of a DCO period from a FREF edge to the next CKV rise."""
    edges = np.asarray(edges, dtype=float)
    following = int(np.searchsorted(edges, time, side="right"))
    if following < 4 or following >= edges.size:
        raise SimulationError(f"no CKV rises on both sides of the FREF edge at {time * 1e9:.3f} ns")
    period = float(np.mean(np.diff(edges[following - 4:following + 1])))
    return (edges[following] - time) / period


def step_sign(before, size, margin=STEP_MARGIN):
    """Signed FREF step, positive for later, that crosses no CKV rise."""
    if before + size < 1.0 - margin:
        return -size
    if before - size > margin:
        return size
    raise SimulationError(f"FREF sits {before:.3f} of a period before a CKV rise, so a {size} cycle step crosses a rise either way")


def lock_held(result, step_cycle):
    """Raise unless the lock flag stood before a step and held to the end of the run."""
    lock = np.asarray(result.lock, dtype=bool)
    if not lock[step_cycle - 1]:
        raise SimulationError(f"the lock flag was not set before the step at cycle {step_cycle}")
    if not lock[step_cycle:].all():
        raise SimulationError(f"the lock flag fell at cycle {step_cycle + int(np.argmin(lock[step_cycle:]))} after the step")


def step_runs(corner, record, setup, code):
    """Settling after a FREF step at the comparison gains, and with the DCO gain 5% off."""
    from model.closed_loop import Settings, presets_from, run_jobs, simulate

    started = cpu_seconds()
    comparison = equations.applied_gains(equations.ALPHA_COMPARISON, equations.RHO_COMPARISON, record.k_track)
    predicted, undershoot = equations.settling(comparison, STEP)
    log(f"* comparison gains: a = {comparison.proportional:.4f}; the loop equations give {predicted * 1e9:.1f} ns "
        f"and {undershoot * 100:.1f}% undershoot")
    reset = dict(setup, ALPHA_ACQ_RESET=equations.ALPHA_COMPARISON, ALPHA_TRK_RESET=equations.ALPHA_COMPARISON,
                 RHO_ACQ_RESET=equations.RHO_COMPARISON, RHO_TRK_RESET=equations.RHO_COMPARISON,
                 CONTROL_RESET=CONTROL_HOLD, DELAY_RESET=code)
    presets = presets_from(record)
    plain = simulate(record, Settings(cycles=STEP_CYCLE + 1, reset=reset, presets=presets), folder=corner.folder / "cosim")
    before = before_rise(plain.edges, plain.time[STEP_CYCLE])
    step = step_sign(before, STEP)
    log(f"* step runs: FREF sits {before:.3f} of a period before a CKV rise at cycle {STEP_CYCLE}, "
        f"so the step moves it {'later' if step > 0 else 'earlier'}")
    jobs = [(scaled(record, scale), Settings(cycles=STEP_RUN_CYCLES, reset=reset, presets=presets,
                                             phase_steps=[(STEP_CYCLE, step)]))
            for scale in GAIN_VARIANTS.values()]
    runs = run_jobs(corner.folder / "cosim", jobs, workers=2)
    log(f"* step runs: {len(jobs)} runs of {STEP_RUN_CYCLES} cycles, {cpu_seconds() - started:.0f} s CPU")
    times = {}
    for (name, scale), run in zip(GAIN_VARIANTS.items(), runs):
        if not hasattr(run, "edges"):
            raise SimulationError(f"the step run with the DCO gain at {scale:.2f} failed: {run}")
        lock_held(run, STEP_CYCLE)
        times[name], peak = settling_from_edges(run, corner, step, STEP_CYCLE)
        log(f"* step run, DCO gain x{scale:.2f}: settling {times[name] * 1e9:.1f} ns, undershoot {peak * 100:.1f}%")
        figure(name, times[name] * 1e9, f"step run with the DCO gain x{scale:.2f} (RTL in Icarus around the edge "
               f"model, comparison gains, {STEP} DCO cycle FREF step)")
    spread = (max(times.values()) - min(times.values())) / times["settling_ns"] * 100
    log(f"* settling moves by {spread:.1f}% over a 5% change of loop gain either way")


def evaluate(corner, record):
    """Every figure of the bench that follows from the record: the closed loop, the loop equations and the noise."""
    from model import closed_loop, phase_noise
    from model.closed_loop import Settings

    # Dither disturbance against delay code, as the edge model applies it
    curve = disturbance_curve(EdgeModel(record))
    log("* rms step of a change of d against delay code (ps): " + " ".join(f"{value * 1e12:.2f}" for value in curve))
    figure("disturbance_maxima", maxima(curve), "record's disturbance against landing phase, at the flyback delay of each code")

    # Cold start through band search, lock and calibration, then the jitter run, beside the delay
    # sweep and its twin without the dither disturbance
    started = cpu_seconds()
    # The bus takes one read a cycle, so the two registers are read on the last two cycles
    gain_read, result_read = (COLD_CYCLES - 3, GAIN_ADDRESS), (COLD_CYCLES - 2, RESULT_ADDRESS)
    setup = corner_reset(record, corner.ratio)
    sweep = sweep_settings(setup)
    jobs = [(record, Settings(cycles=COLD_CYCLES, reset=setup, reads=[gain_read, result_read])),
            (record, sweep), (quiet(record), sweep)]
    runs = closed_loop.run_jobs(corner.folder / "cosim", jobs, workers=2)
    for name, run in zip(("cold start run", "delay sweep", "delay sweep without the disturbance"), runs):
        if not isinstance(run, closed_loop.Result):
            raise SimulationError(f"the {name} failed: {getattr(run, 'reason', run)}")
        log(f"* {name}: {run.cycles} reference cycles, {run.cpu:.0f} s CPU")
    cold, swept, twin = runs
    log(f"* cold start run and delay sweeps: {cpu_seconds() - started:.0f} s CPU")
    locked_after, first = lock_time(cold, corner.ratio)
    log(f"* cold start run: lock flag at cycle {first}, coarse code {cold.coarse[first]}, word {cold.word[first]:.3f}")
    figure("lock_time_us", locked_after * 1e6, "cold start run (RTL in Icarus around the edge model, reset release to lock flag)")
    if first >= LOCK_LIMIT_CYCLES:
        log(f"* cold start run: lock came after {LOCK_LIMIT_CYCLES} cycles")

    # Loop equations at the gains the logic applies
    gain_code = int(cold.reads[gain_read])
    log(f"* cold start run: the logic measured K = {gain_code}/8192, the record gives "
        f"{record.k_track / REFERENCE * 8192:.2f}/8192")
    gains = logic_gains(record, gain_code)
    tracking = gains["tracking"]
    figure("bandwidth_mhz", equations.bandwidth(tracking) / 1e6, "loop equations, tracking gear at the measured K")
    figure("phase_margin_deg", equations.phase_margin(tracking), "loop equations, tracking gear at the measured K")

    # Phase noise estimate
    noise = phase_noise.noise_by_source(record, tracking)
    jitter = phase_noise.jitter_by_source(noise)
    log("* integrated jitter by source, 10 kHz to 25 MHz: "
        + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in jitter.items()))
    figure("jitter_ps", jitter["total"] * 1e12,
           "phase noise estimate from device noise and simulated sensitivities, integrated 10 kHz to 25 MHz")

    # Calibration and the jitter run with the parked code
    code, failed, tracking_from = calibration(cold)
    parked = int(cold.reads[result_read]) & 0x3F
    if parked != code:
        raise SimulationError(f"the calibration result reads {parked} but the logic drives delay code {code}")
    log(f"* cold start run: calibration {'failed' if failed else 'done'} at cycle {tracking_from}, delay code {code}")
    figure("delay_code", code, "cold start run, calibration")
    figure("calibration_failed", 1.0 if failed else 0.0, "cold start run, calibration")

    start, stop = jitter_span(cold, tracking_from)
    result = windows.jitter_windows(cold.edges, corner.ratio, start, stop)
    worst_ppm = float(np.max(np.abs(result.frequency_error_ppm)))
    log(f"* jitter run: {len(result.starts)} windows of 0.5 us from {start * 1e6:.2f} to {stop * 1e6:.2f} us, "
        f"worst at {result.worst_start * 1e6:.2f} us, largest window frequency error {worst_ppm:.1f} ppm")
    figure("djitter_median_ps", result.median * 1e12, "jitter run (20 us in tracking with the parked code)")
    figure("djitter_worst_ps", result.worst * 1e12, "jitter run (20 us in tracking with the parked code)")

    # Noise curve and jitter at every delay code
    started = cpu_seconds()
    report_codes(corner, record, cold, swept, twin)
    log(f"* delay sweep analysis: {cpu_seconds() - started:.0f} s CPU")

    # Log the step runs' failure rather than stop the bench, because no row judges them and a loop
    # that rings at the comparison gains must not hide the rows above
    try:
        step_runs(corner, record, setup, code)
    except (SimulationError, closed_loop.SimulationError, ValueError) as error:
        log(f"* step runs at the comparison gains not measured: {error}")



def main():
    # Import the parts here, so a missing one fails the bench and names itself
    try:
        from model import phase_noise
        from model.characterise import characterise
        from model import closed_loop
    except ImportError as error:
        print(f"model bench failed: a part of the model is missing ({error})", file=sys.stderr, flush=True)
        return 1

    try:
        corner = loopdeck.Corner()
        log(f"* model bench at {corner.name}: N = {corner.ratio}, target {corner.fnom / 1e9:.3f} GHz, run folder {corner.folder}")

        # Characterise the blocks on transistors
        started = cpu_seconds()
        # Time the DCO under the loop's conditions only when asked, because its top-level deck costs
        # about 15 CPU-minutes and 3 GB a corner, and only the loop bench must match transistors to 100 ppm
        record = characterise(corner, loop_conditions=os.environ.get("UMARET_MODEL_LOOP_CONDITIONS") == "1")
        record.save(corner.folder / "record.json")
        log_record(record)
        log(f"* characterisation: {cpu_seconds() - started:.0f} s CPU")
        if record.ratio != corner.ratio:
            raise SimulationError(f"the record is for N = {record.ratio}, the corner for N = {corner.ratio}")

        evaluate(corner, record)
        log(f"* cpu_seconds = {cpu_seconds():.0f}")
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
