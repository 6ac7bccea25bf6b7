"""Loop model bench"""

import copy
import dataclasses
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


def main():
    # Import the parts here, so a missing one fails the bench and names itself
    try:
        from model import phase_noise
        from model.characterise import characterise
        from model import closed_loop
        from model.closed_loop import Settings, presets_from, simulate
    except ImportError as error:
        print(f"model bench failed: a part of the model is missing ({error})", file=sys.stderr, flush=True)
        return 1

    try:
        corner = loopdeck.Corner()
        log(f"* model bench at {corner.name}: N = {corner.ratio}, target {corner.fnom / 1e9:.3f} GHz, run folder {corner.folder}")

        # Characterise the blocks on transistors
        started = cpu_seconds()
        record = characterise(corner)
        record.save(corner.folder / "record.json")
        log_record(record)
        log(f"* characterisation: {cpu_seconds() - started:.0f} s CPU")
        if record.ratio != corner.ratio:
            raise SimulationError(f"the record is for N = {record.ratio}, the corner for N = {corner.ratio}")

        # Dither disturbance against delay code, as the edge model applies it
        curve = disturbance_curve(EdgeModel(record))
        log("* rms step of a change of d against delay code (ps): " + " ".join(f"{value * 1e12:.2f}" for value in curve))
        figure("disturbance_maxima", maxima(curve), "record's disturbance against landing phase, at the flyback delay of each code")

        # Cold start through band search, lock and calibration, then the jitter run
        started = cpu_seconds()
        # The bus takes one read a cycle, so the two registers are read on the last two cycles
        gain_read, result_read = (COLD_CYCLES - 3, GAIN_ADDRESS), (COLD_CYCLES - 2, RESULT_ADDRESS)
        setup = corner_reset(record, corner.ratio)
        cold = simulate(record, Settings(cycles=COLD_CYCLES, reset=setup, reads=[gain_read, result_read]),
                        folder=corner.folder / "cosim")
        log(f"* cold start run: {COLD_CYCLES} reference cycles, {cpu_seconds() - started:.0f} s CPU")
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

        # Log the step runs' failure rather than stop the bench, because no row judges them and a loop
        # that rings at the comparison gains must not hide the rows above
        try:
            step_runs(corner, record, setup, code)
        except (SimulationError, closed_loop.SimulationError, ValueError) as error:
            log(f"* step runs at the comparison gains not measured: {error}")

        log(f"* cpu_seconds = {cpu_seconds():.0f}")
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
