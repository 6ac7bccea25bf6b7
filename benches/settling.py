"""Behavioural settling run"""

import subprocess

import numpy as np

from benches import measure
from benches.loopdeck import REFERENCE, SimulationError, compile_logic, log
from benches.loopfigures import PPM_LIMIT, WINDOW_CYCLES, per_cycle, window_figures

STEP_CYCLE = 60
CYCLES = 145
STEP_CYCLES = 0.2
START = 10e-9
TDC_DELAY = 150e-12


def compile_loop(corner, fit, presets, defines):
    """Compile the logic with the behavioural blocks into the run folder."""
    parameters = {
        "FMID": fit["fmid"], "KCOARSE": fit["kcoarse"], "KTRACK": fit["ktrack"], "COARSE": fit["coarse"],
        "TMID": float(fit["tmid"]), "STAGE_PS": fit["stage"] * 1e12, "TDC_DELAY_PS": TDC_DELAY * 1e12,
        "FLYBACK_INSERTION_PS": 0.0, "FLYBACK_CELL_PS": fit["flyback_delay"] * 1e12 / (presets["delay"] + 1),
        "START_PS": START * 1e12, "CYCLES": CYCLES, "STEP_CYCLE": STEP_CYCLE,
        "STEP_PS": STEP_CYCLES / corner.fnom * 1e12,
    }
    return compile_logic(corner, "settling_loop", defines, parameters.items())


def read_columns(path, width):
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != width for row in rows):
        raise SimulationError(f"{path.name} is empty or garbled")
    return np.array(rows, dtype=float)


def settling_run(corner, fit, presets, defines):
    """Run the RTL around behavioural DCO, TDC, counter and dither path: settle, step FREF, settle, window."""
    vvp = compile_loop(corner, fit, presets, defines)
    done = subprocess.run(["vvp", "-n", vvp], cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / "settling.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout:
        raise SimulationError(f"the settling loop stopped early; see {corner.folder / 'settling.log'}")
    log(f"* run settling_loop in Icarus: {CYCLES} reference cycles")

    clock = read_columns(corner.folder / "settling_edges.txt", 1)[:, 0] * 1e-12
    cycles = read_columns(corner.folder / "settling_cycles.txt", 3)
    references, lock, phe = cycles[:, 0] * 1e-12, cycles[:, 1] > 0.5, cycles[:, 2] / 1024.0
    if len(references) != CYCLES:
        raise SimulationError(f"the settling loop recorded {len(references)} of {CYCLES} reference cycles")
    log("* settling run PHE: " + " ".join(f"{value:+.3f}" for value in phe))
    log("* settling run lock: " + "".join("1" if flag else "0" for flag in lock))

    # Lock must be set before the step and held to the end
    step_time = references[STEP_CYCLE]
    acquired = int(np.argmax(lock)) if lock.any() else None
    held = acquired is not None and acquired < STEP_CYCLE and bool(lock[acquired:].all())

    # Phase error per reference cycle, from the edge times
    times, errors = per_cycle(clock, references, corner)
    recent = times > step_time - 16 / REFERENCE
    log("* settling run phase error per cycle: " + " ".join(f"{value:+.3f}" for value in errors[recent]))
    result = measure.step_response(times[recent], errors[recent], -STEP_CYCLES, step_time)

    # Window of whole reference cycles at the end
    window = window_figures(corner, clock, references[-1] - WINDOW_CYCLES / REFERENCE, WINDOW_CYCLES)
    log(f"* settling run: lock set at cycle {acquired}, held {held}; window TIE {window['tie'] * 1e12:.2f} ps pp, "
        f"{window['ppm']:+.2f} ppm, slip {window['slip']}")
    locked = held and not window["slip"] and abs(window["ppm"]) <= PPM_LIMIT
    return {"settling": result.settling_time, "peak": result.peak_error * STEP_CYCLES, "window": window,
            "locked": locked, "acquired": acquired}
