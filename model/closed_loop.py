# Logic closed around the edge model

import hashlib
import os
import pickle
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.equations import gain_register

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "tests" / "cocotb" / "umaret_harness.sv"
TEST_MODULE = "tests.cocotb.loop_harness"
FREF = 50e6
TAPS = 112
STATUS_ADDRESS = 14


class SimulationError(RuntimeError):
    pass


@dataclass
class Bubble:
    # Flip one TDC tap on cycles first to last. With edge set ("rise" or "fall"),
    # tap counts from the first such CKV edge in the word, going back from FREF:
    # -1 and +1 are the two taps that form the edge, -2 and +2 the taps beside them.
    first: int
    last: int
    tap: int = 0
    edge: str | None = None


@dataclass
class Presets:
    # Preset load over the bus, ending with the enable write on cycle
    coarse: int
    integrator: float      # tracking units
    period: float          # DCO period in TDC stages
    gain: int              # register 12 code
    cycle: int = 8


@dataclass
class Settings:
    # Cycle 0 is the first FREF rise after reset is released
    cycles: int
    writes: list = field(default_factory=list)          # (cycle, address, data), sampled on that rise
    reads: list = field(default_factory=list)           # (cycle, address)
    reset: dict = field(default_factory=dict)           # umaret_logic parameter name: value
    phase_steps: list = field(default_factory=list)     # (cycle, CKV periods): FREF later from that rise on
    placements: list = field(default_factory=list)      # (cycle, eps): FREF moved to eps before a CKV rise
    bubbles: list = field(default_factory=list)         # Bubble
    retimer_extra: list = field(default_factory=list)   # (cycle, extra count) on that cycle alone
    extra_states: tuple | None = None                   # sequencer states that take the extra count
    presets: Presets | None = None
    frequency_offset: float = 0.0                       # Hz
    drift: float = 0.0                                  # Hz/s
    drift_start: int = 0                                # cycle
    fref_jitter: list | None = None                     # rms FREF edge jitter (s) at each delay code
    lag: float | None = None                            # TDC to retimer lag in stages, else the record's
    seed: int = 0
    stop_after_lock: int | None = None                  # cycles of lock that end the run
    snapshots: list = field(default_factory=list)       # cycles at which to keep the model's state


@dataclass
class Result:
    time: np.ndarray
    phe: np.ndarray
    phe_valid: np.ndarray
    lock: np.ndarray
    loss: np.ndarray
    status: np.ndarray
    state: np.ndarray
    coarse: np.ndarray
    word: np.ndarray
    delay: np.ndarray
    edges: np.ndarray
    reads: dict
    snapshots: dict
    control_glitches: int
    cpu: float

    @property
    def cycles(self):
        return len(self.time)


@dataclass
class JobFailure:
    reason: str
    cpu: float = 0.0


# Parameter word for the harness's instance of umaret_logic
def parameter_text(reset):
    return ",".join(f".{name}({int(value)})" for name, value in sorted(reset.items()))


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise SimulationError(f"no RTL found under {ROOT / 'rtl'}")
    return rtl + [HARNESS]


# Compile once per set of reset values, and again only when a source changes
def build(folder, reset=None):
    from cocotb_tools.runner import get_runner

    reset = dict(reset or {})
    digest = hashlib.sha256(parameter_text(reset).encode())
    for path in sources():
        digest.update(path.read_bytes())
    target = Path(folder) / f"build_{digest.hexdigest()[:16]}"
    target.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    log = target / "build.log"
    try:
        runner.build(
            sources=[str(path) for path in sources()],
            hdl_toplevel="umaret_harness",
            defines={"UMARET_PARAMETERS": parameter_text(reset)},
            build_dir=str(target),
            log_file=str(log),
        )
    except (Exception, SystemExit) as error:
        text = log.read_text() if log.is_file() else ""
        raise SimulationError(f"Icarus build failed ({error}):\n{text[-3000:]}") from None
    if not (target / "sim.vvp").is_file():
        raise SimulationError(f"Icarus build left no sim.vvp in {target}")
    return runner, target


# Run jobs of one build in one simulator process
def run_group(folder, jobs, reset=None, name="group"):
    from cocotb_tools.runner import get_results

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner, build_dir = build(folder, reset)
    run_dir = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=folder))
    job_file = run_dir / "jobs.pickle"
    result_file = run_dir / "results.pickle"
    with open(job_file, "wb") as handle:
        pickle.dump(jobs, handle)

    log = run_dir / "simulation.log"
    environment = {"UMARET_JOBS": str(job_file), "UMARET_RESULTS": str(result_file),
                   "COCOTB_RESOLVE_X": "ERROR"}

    # Keep the runner off its pytest path, which exits the process on a failed test
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(
            test_module=TEST_MODULE,
            hdl_toplevel="umaret_harness",
            build_dir=str(build_dir),
            test_dir=str(run_dir),
            extra_env=environment,
            results_xml=str(run_dir / "results.xml"),
            log_file=str(log),
            seed=1,
        )
    except (Exception, SystemExit) as error:
        text = log.read_text() if log.is_file() else ""
        raise SimulationError(f"simulator failed ({error}):\n{text[-3000:]}") from None
    try:
        tests, failed = get_results(run_dir / "results.xml")
    except RuntimeError as error:
        raise SimulationError(str(error)) from None
    if not result_file.is_file():
        text = log.read_text() if log.is_file() else ""
        raise SimulationError(f"the harness wrote no results:\n{text[-3000:]}")
    with open(result_file, "rb") as handle:
        results = pickle.load(handle)
    if tests == 0 or failed or len(results) != len(jobs):
        text = log.read_text() if log.is_file() else ""
        raise SimulationError(f"harness test failed ({failed} of {tests}):\n{text[-3000:]}")
    return results


# Run any number of jobs, grouped by build, in at most workers processes
def run_jobs(folder, jobs, workers=1):
    # Resolve the folder here, because the simulator runs in a folder of its own
    folder = Path(folder).resolve()
    groups = {}
    for index, (record, settings) in enumerate(jobs):
        key = parameter_text(settings.reset)
        groups.setdefault(key, []).append(index)
    Path(folder).mkdir(parents=True, exist_ok=True)
    for indices in groups.values():
        build(folder, jobs[indices[0]][1].reset)

    # Deal each group's jobs, longest first, to the least loaded process
    parts = []
    for indices in groups.values():
        count = min(workers, len(indices))
        bins = [[] for _ in range(count)]
        loads = [0] * count
        for index in sorted(indices, key=lambda i: -jobs[i][1].cycles):
            lightest = loads.index(min(loads))
            bins[lightest].append(index)
            loads[lightest] += jobs[index][1].cycles
        parts.extend(sorted(part) for part in bins)

    results = [None] * len(jobs)

    def run_part(indices):
        reset = jobs[indices[0]][1].reset
        return indices, run_group(folder, [jobs[i] for i in indices], reset)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for indices, part_results in pool.map(run_part, parts):
            for index, result in zip(indices, part_results):
                results[index] = result
    return results


def simulate(record, settings, folder=None):
    folder = folder or os.environ.get("UMARET_COSIM_DIR") or tempfile.mkdtemp(prefix="umaret_cosim_")
    result = run_jobs(folder, [(record, settings)])[0]
    if isinstance(result, JobFailure):
        raise SimulationError(result.reason)
    return result


# Presets that start the loop in lock at ratio
# The integrator defaults to the word that puts the record's DCO on N FREF.
def presets_from(record, ratio=None, integrator=None, coarse=None, cycle=8):
    ratio = ratio or record.ratio
    frequency = ratio * FREF
    if integrator is None:
        integrator = 32.0 + (record.f_mid - frequency) / record.k_track
    return Presets(
        coarse=record.coarse if coarse is None else coarse,
        integrator=integrator,
        period=1.0 / (frequency * record.stage),
        gain=gain_register(record.k_track, FREF),
        cycle=cycle,
    )


# Bus writes of a preset load, the enable last
def preset_writes(presets):
    integrator = int(round(presets.integrator * 1024))
    period = int(round(presets.period * 16))
    if not 0 <= integrator < 1 << 16:
        raise ValueError(f"integrator preset {presets.integrator} units is out of range")
    if not 0 <= period < 1 << 12:
        raise ValueError(f"period preset {presets.period} stages is out of range")
    if not 0 < presets.gain < 256:
        raise ValueError(f"gain preset {presets.gain} is out of range")
    values = [
        (7, presets.coarse & 0x7F),
        (8, integrator & 0xFF),
        (9, integrator >> 8),
        (10, period >> 4),
        (12, presets.gain),
        (11, ((period & 0xF) << 4) | 1),
    ]
    first = presets.cycle - len(values) + 1
    if first < 2:
        raise ValueError("the preset load must end on cycle 7 or later")
    return [(first + i, address, value) for i, (address, value) in enumerate(values)]


# Start a frequency drift at time now without a step in frequency
def start_drift(model, drift, now):
    model.frequency_offset -= drift * (now - model.start_time)
    model.frequency_drift = drift


# Edge model with the fault hooks of one job
def make_model(record, settings):
    from model.edge import EdgeModel

    ratio = settings.reset.get("RATIO_RESET", record.ratio)
    return EdgeModel(
        record,
        ratio=ratio,
        seed=settings.seed,
        frequency_offset=settings.frequency_offset,
        frequency_drift=settings.drift if settings.drift_start == 0 else 0.0,
        lag=settings.lag,
    )


# Flip the tap that a bubble names in a TDC word
def apply_bubble(word, bubble):
    if bubble.edge is None:
        return word ^ (1 << bubble.tap)
    bits = [(word >> i) & 1 for i in range(TAPS)]
    wanted = (1, 0) if bubble.edge == "rise" else (0, 1)
    for j in range(TAPS - 1):
        if (bits[j], bits[j + 1]) == wanted:
            tap = j + bubble.tap + 1 if bubble.tap < 0 else j + bubble.tap
            if 0 <= tap < TAPS:
                return word ^ (1 << tap)
            return word
    return word


# CKV phase in cycles at given times, rising edges at whole cycles
def ckv_phase(edges, times):
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if edges.size < 2:
        raise ValueError("need at least two CKV rising edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("CKV rising edges are not increasing")
    index = np.clip(np.searchsorted(edges, times, side="right") - 1, 0, edges.size - 2)
    phase = index + (times - edges[index]) / (edges[index + 1] - edges[index])
    return np.where((times < edges[0]) | (times > edges[-1]), np.nan, phase)


# CKV rising edges in each window of cycles reference cycles
def window_counts(edges, fref_times, cycles=16):
    edges = np.asarray(edges, dtype=float)
    counts = np.searchsorted(edges, fref_times, side="right")
    windows = np.full(len(fref_times), -1)
    windows[cycles:] = counts[cycles:] - counts[:-cycles]
    return windows


# Mean CKV frequency between two times
def mean_frequency(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise ValueError("fewer than two CKV rising edges in the span")
    return (inside.size - 1) / (inside[-1] - inside[0])


# Error of the logic's PHE against the true CKV phase, one value a cycle
# PHE during cycle i measures FREF edge i - latency. Only the change from the
# cycle before is compared, because every restart reseeds the reference phase,
# and cycles with PHE invalid or near its limits give 0.
def phase_tracking_error(result, ratio, latency, limit=16.0):
    cycles = len(result.time)
    ratio = np.broadcast_to(np.asarray(ratio), (cycles,))
    true_phase = ckv_phase(result.edges, result.time)
    error = np.zeros(cycles)
    for i in range(latency + 1, cycles):
        measured = result.phe[i] - result.phe[i - 1]
        truth = ratio[i - latency] - (true_phase[i - latency] - true_phase[i - latency - 1])
        valid = result.phe_valid[i] and result.phe_valid[i - 1]
        if valid and abs(result.phe[i]) < limit and abs(result.phe[i - 1]) < limit and np.isfinite(truth):
            error[i] = measured - truth
    return error


def first_true(flags, start=0):
    flags = np.asarray(flags, dtype=bool)
    hits = np.flatnonzero(flags[start:])
    return int(hits[0]) + start if hits.size else None


# Record from a parameter file under tests/cases or from a record's own JSON
def load_record(path):
    import json

    from model.record import Characterisation
    from model.write_cases import load_case

    text = json.loads(Path(path).read_text())
    if isinstance(text, dict) and "record" in text:
        return load_case(path)
    return Characterisation.load(path)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Run umaret_logic around the edge model from cold start")
    parser.add_argument("record", help="parameter file under tests/cases, or a record's JSON")
    parser.add_argument("--cycles", type=int, default=1000, help="reference cycles")
    parser.add_argument("--folder", help="build and run folder")
    parser.add_argument("--presets", action="store_true", help="start from the record's presets")
    arguments = parser.parse_args(argv)

    record = load_record(arguments.record)
    settings = Settings(cycles=arguments.cycles, writes=[(2, 0, record.ratio)])
    if arguments.presets:
        settings.presets = presets_from(record, cycle=12)
    start = time.time()
    try:
        result = simulate(record, settings, arguments.folder)
    except SimulationError as error:
        print(f"closed loop failed: {error}", file=sys.stderr)
        return 1
    locked = first_true(result.lock)
    print(f"cycles = {result.cycles}")
    print(f"lock_cycle = {locked if locked is not None else -1}")
    print(f"final_word = {result.word[-1]:.3f}")
    print(f"final_coarse = {result.coarse[-1]}")
    print(f"cpu_s = {result.cpu:.2f}")
    print(f"cycles_per_s = {result.cycles / result.cpu:.0f}")
    print(f"wall_s = {time.time() - start:.2f}")
    return 0


if __name__ == "__main__":
    # Run from the imported module, so that pickled settings name its classes
    from model.closed_loop import main as module_main

    sys.exit(module_main())
