"""DCO phase noise and integrated jitter"""

import math
import re

import numpy as np

from benches.loopdeck import SimulationError, log, read_raw, run_spice
from model import noise_decks


ESTIMATE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the "
            "DCO phase noise comes from the impulse sensitivity of simulated charge kicks and the .noise "
            "of the ring held at bias points of its cycle")

# Offsets of the free-running estimate and of the loop sums
OFFSETS = np.logspace(3, 8, 51)
JITTER_LOW = 1e4
JITTER_HIGH = 25e6

# Rising edge's place in the TDC chain in lock, in periods, and the bins taken either side of it
LOCK_PLACE = 0.75
LOCK_BINS = 2

# Assumed crystal floor of the reference
REFERENCE_FLOOR_DBC = -150.0

# Kick schedule
# Every ring node gets 12 kicks of one charge over the cycle, three periods apart, which is long enough for the
# ring's amplitude to settle after each. The first two slots hold a kick and its double for the linearity check,
# and three slots hold no kick, so the numerical floor of the read shift is measured too.
KICKS_PER_NODE = 12
SPACING = 3
SETTLE = 1.0
KICK_CHARGE = 8e-15
WARM_UP = 30
COUNT_FROM = 5
COUNT_TO = 25
LINEAR_LIMIT = 0.10
FLOOR_LIMIT = 0.05
FIT_LIMIT = 0.10
SYMMETRY_LIMIT = 0.25

# Bias points of the cycle, and the .noise sweep
BIAS_POINTS = 16
NOISE_SWEEP = (1e3, 1e10, 4)


def field(record, name):
    """A field of the characterisation record, whether it is the dataclass or its JSON dictionary."""
    value = record.get(name) if isinstance(record, dict) else getattr(record, name, None)
    if value is None:
        raise SimulationError(f"the characterisation record has no {name}")
    return value


# Kick plan and its reading

def kick_plan(rings, period, step, charge=KICK_CHARGE):
    """Slots of the linearity pair, the single kicks interleaved over the ring nodes, and the empty slots."""
    slots = [(rings[0], 0.0, charge), (rings[0], 0.0, 2 * charge), (None, 0.0, 0.0)]
    for i in range(KICKS_PER_NODE):
        # Step by 5/12 of a cycle, so neighbouring slots are far apart in phase, and offset each node by a third
        # of a step, so the nodes' samples interleave once shifted onto one cycle
        for k, node in enumerate(rings):
            phase = (((5 * i) % KICKS_PER_NODE + 0.5 + k / len(rings)) / KICKS_PER_NODE) % 1.0
            slots.append((node, phase, charge))
        if i == KICKS_PER_NODE // 2:
            slots.append((None, 0.0, 0.0))
    slots.append((None, 0.0, 0.0))
    kicks = {node: [] for node in rings}
    for number, (node, phase, amount) in enumerate(slots):
        if node is not None:
            kicks[node].append((number, phase, amount))
    pause = WARM_UP * period
    stop = pause + 1.2 * (len(slots) * SPACING + 4) * period
    return {"slots": slots, "kicks": kicks, "spacing": SPACING, "width": 2 * step, "step": step, "pause": pause,
            "stop": stop, "count_from": COUNT_FROM, "count_to": COUNT_TO, "charge": charge}


def crossings(time, voltage, level):
    """Times where the waveform crosses the level, rising and falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.shape != voltage.shape or not np.all(np.isfinite(voltage)):
        raise SimulationError("a waveform is empty, uneven or not finite")
    above = voltage > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    when = time[index] + fraction * (time[index + 1] - time[index])
    return when[above[index + 1]], when[~above[index + 1]]


def window_shift(edges, kick, before, after, period):
    """Step in edge time at a kick, from the edges in the windows before and after it.

    edges maps each kind of crossing to its sorted times. Each kind keeps its own offset in the cycle, and the
    period is shared and fitted too, so a slow drift of the ring does not read as a shift.
    """
    rows, targets, spanning = [], [], 0
    kinds = [times for times in edges.values() if len(times)]
    for column, times in enumerate(kinds):
        early = times[(times > before[0]) & (times < before[1])]
        late = times[(times > after[0]) & (times < after[1])]
        if len(early) and len(late):
            spanning += 1
        both = np.concatenate([early, late])
        if not len(both):
            continue
        count = np.round((both - both[0]) / period)
        for when, cycle, later in zip(both, count, [0] * len(early) + [1] * len(late)):
            row = np.zeros(len(kinds) + 2)
            row[column] = 1.0
            row[-2] = cycle
            row[-1] = later
            rows.append(row)
            targets.append((when - kick) / period)
    if spanning < 2 or len(rows) < 8:
        raise SimulationError(f"too few ring edges around the kick at {kick:.4e} s to read its shift")
    matrix = np.array(rows)
    used = np.flatnonzero(np.any(matrix[:, :-2] != 0, axis=0))
    matrix = np.concatenate([matrix[:, used], matrix[:, -2:]], axis=1)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    if rank < matrix.shape[1]:
        raise SimulationError(f"the edges around the kick at {kick:.4e} s do not fix its shift")
    residual = np.array(targets) - matrix @ solution
    return float(solution[-1] * period), float(np.sqrt(np.mean(residual ** 2)) * period)


def read_kicks(raw, text, plan, rings, level):
    """Shift and phase of every kick, the period and the ring's waveform over one cycle before the kicks."""
    placed = {}
    for match in re.finditer(r"^kick (\S+) (\d+) at (\S+) charge (\S+)", text, re.M):
        placed[(match[1], int(match[2]))] = float(match[3])
    expected = sum(len(plan["kicks"][node]) for node in rings)
    if len(placed) != expected:
        raise SimulationError(f"the kick deck placed {len(placed)} of {expected} kicks")
    match = re.search(r"^period (\S+) last rise (\S+) base (\S+)", text, re.M)
    if not match:
        raise SimulationError("the kick deck did not measure the ring's period")
    period, base = float(match[1]), float(match[3])

    time = raw["time"]
    edges = {}
    for node in rings:
        rising, falling = crossings(time, raw[f"v({node})"], level)
        edges[(node, "rise")], edges[(node, "fall")] = rising, falling
    first_rises = edges[(rings[0], "rise")]

    # Slot times in order, the empty slots included
    slot_times = []
    for number, (node, phase, charge) in enumerate(plan["slots"]):
        if node is None:
            slot_times.append(base + (number * plan["spacing"] + 0.5) * period)
        else:
            index = [entry[0] for entry in plan["kicks"][node]].index(number)
            slot_times.append(placed[(node, index)])
    if slot_times[-1] + plan["spacing"] * period > time[-1]:
        raise SimulationError("the kick transient ended before its last slot was read")

    results = []
    for number, (node, phase, charge) in enumerate(plan["slots"]):
        kick = slot_times[number]
        start = slot_times[number - 1] + SETTLE * period if number else kick - (plan["spacing"] - SETTLE) * period
        end = slot_times[number + 1] - plan["width"] if number + 1 < len(slot_times) else kick + plan["spacing"] * period
        shift, spread = window_shift(edges, kick, (start, kick - plan["width"]),
                                     (kick + SETTLE * period, end), period)
        previous = first_rises[first_rises < kick]
        if not len(previous):
            raise SimulationError("no ring1 rise precedes the first kick")
        results.append({"node": node, "charge": charge, "time": kick, "shift": shift, "spread": spread,
                        "phase": float(((kick - previous[-1]) / period) % 1.0)})

    # Ring waveform over the cycle that ends before the first slot, and each node's lag behind ring1
    rises = first_rises[first_rises < slot_times[0] - period]
    if len(rises) < 2:
        raise SimulationError("the ring made too few cycles before the first kick")
    cycle_start = rises[-2]
    lags = {}
    for node in rings:
        following = edges[(node, "rise")][edges[(node, "rise")] >= cycle_start]
        if not len(following):
            raise SimulationError(f"{node} does not rise in the cycle before the kicks")
        lags[node] = float(((following[0] - cycle_start) / period) % 1.0)
    wave = {node: (time, raw[f"v({node})"]) for node in rings}
    return results, period, cycle_start, wave, lags


def periodic_interpolation(phases, values, grid):
    """Linear interpolation of samples over one cycle, wrapped at its ends."""
    order = np.argsort(phases)
    phases = np.asarray(phases, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    if phases.size < 3 or np.any(np.diff(phases) <= 0):
        raise SimulationError("the impulse sensitivity needs three or more samples at distinct phases")
    extended = np.concatenate([phases - 1.0, phases, phases + 1.0])
    return np.interp(np.asarray(grid) % 1.0, extended, np.tile(values, 3))


def sensitivity(results, rings, period, charge, lags):
    """Phase sensitivity of the ring in rad per coulomb, with its checks.

    Every node's kicks are shifted by its lag onto the cycle of ring1, so the three nodes sample one curve at
    three times the density. Each node is checked against the curve of the others.
    """
    samples = {node: [(entry["phase"], -2 * math.pi * entry["shift"] / period / charge) for entry in results[2:]
                      if entry["node"] == node and entry["charge"] == charge] for node in rings}
    phases = np.array([(phase - lags[node]) % 1.0 for node in rings for phase, _ in samples[node]])
    values = np.array([value for node in rings for _, value in samples[node]])
    largest = max(abs(entry["shift"]) for entry in results if entry["charge"] == charge)

    # Hold every node against the curve of the others
    disagreement = 0.0
    for node in rings:
        own = np.array([value for _, value in samples[node]])
        others = [other for other in rings if other != node]
        other_phases = [(phase - lags[other]) % 1.0 for other in others for phase, _ in samples[other]]
        other_values = [value for other in others for _, value in samples[other]]
        own_phases = [(phase - lags[node]) % 1.0 for phase, _ in samples[node]]
        estimate = periodic_interpolation(other_phases, other_values, own_phases)
        disagreement = max(disagreement, float(np.sqrt(np.mean((estimate - own) ** 2) / np.mean(own ** 2))))

    # Compare the doubled kick with the single kick before it
    single, double = results[0], results[1]
    if single["charge"] != charge or double["charge"] != 2 * charge or single["node"] != double["node"]:
        raise SimulationError("the kick transient does not open with a kick and its double")
    if abs(single["shift"]) < 0.2 * largest:
        raise SimulationError("the kick before the doubled kick moved the ring too little to judge linearity")
    ratio = double["shift"] / single["shift"]

    floor = max(abs(entry["shift"]) for entry in results if entry["node"] is None)
    worst_fit = max(entry["spread"] for entry in results)
    checks = {"linearity_ratio": ratio, "floor_s": floor, "largest_shift_s": largest, "worst_fit_s": worst_fit,
              "node_disagreement": disagreement}
    if abs(ratio / 2 - 1) > LINEAR_LIMIT:
        raise SimulationError(f"a kick of twice the charge moved the ring {ratio:.3f} times as far, not 2")
    if floor > FLOOR_LIMIT * largest:
        raise SimulationError(f"empty slots read {floor * 1e12:.3f} ps of shift, against {largest * 1e12:.3f} ps "
                              "for the largest kick")
    if worst_fit > FIT_LIMIT * largest:
        raise SimulationError(f"ring edges stray {worst_fit * 1e12:.3f} ps rms from the fit around a kick, so the "
                              "ring has not settled between kicks")
    if disagreement > SYMMETRY_LIMIT:
        raise SimulationError(f"a ring node's sensitivity differs by {disagreement:.0%} rms from the other nodes'")
    order = np.argsort(phases)
    curve = {"phase": phases[order].tolist(), "rad_per_c": values[order].tolist(), "lags": lags,
             "nodes": {node: {"phase": [phase for phase, _ in samples[node]],
                              "rad_per_c": [value for _, value in samples[node]]} for node in rings}}
    return curve, checks


# Device noise at bias points

def bias_points(wave, rings, cycle_start, period, count=BIAS_POINTS):
    """Ring node voltages at evenly spaced phases of one cycle, phase 0 at the ring1 rise."""
    grid = np.arange(count) / count
    times = cycle_start + grid * period
    return grid, [[float(np.interp(when, *wave[node])) for node in rings] for when in times]


def generators(raw):
    """Device names, and each device's flicker and other noise power in the run, in A^2/Hz."""
    names = [name for name in raw if name.startswith("onoise.")]
    if not names:
        raise SimulationError("a .noise run wrote no device contributions")
    known = set(names)
    children = {}
    for name in names:
        parent, suffix = name.rsplit(".", 1)
        if parent in known:
            children.setdefault(parent, []).append((suffix, name))
    devices = [name for name in names if name.rsplit(".", 1)[0] not in known]
    power = np.zeros((len(devices), 2, raw["frequency"].size))
    for row, device in enumerate(devices):
        total = raw[device] ** 2
        flicker = sum((raw[name] ** 2 for suffix, name in children.get(device, []) if suffix in ("1overf", "flicker")),
                      np.zeros_like(total))
        rest = total - flicker
        if not (np.all(np.isfinite(total)) and np.all(rest >= -1e-6 * total - 1e-40)):
            raise SimulationError(f"{device} has a negative or undefined noise density")
        power[row, 0] = flicker
        power[row, 1] = np.clip(rest, 0.0, None)
    return [device[len("onoise."):] for device in devices], power


def read_bias_noise(folder, rings, count):
    """Frequencies, and for each ring node its device names and their noise power (device, kind, point, f)."""
    frequency = None
    table = {}
    for node in rings:
        names, stack = None, []
        for j in range(count):
            path = folder / f"bias{j}_{node}.raw"
            if not path.is_file():
                raise SimulationError(f"the bias-point noise run left no {path.name}")
            raw = read_raw(path)
            if frequency is None:
                frequency = raw["frequency"]
            if raw["frequency"].shape != frequency.shape or not np.allclose(raw["frequency"], frequency):
                raise SimulationError(f"{path.name} has another frequency sweep")
            found, power = generators(raw)
            if names is not None and found != names:
                raise SimulationError(f"{path.name} lists other devices than the first bias point")
            names = found
            stack.append(power)
        table[node] = (names, np.stack(stack, axis=2))
    return frequency, table


def log_interpolation(frequency, power, at):
    """Power densities at other frequencies, interpolated in log-log along the last axis."""
    position = np.interp(np.log(np.atleast_1d(at)), np.log(frequency), np.arange(frequency.size, dtype=float))
    lower = np.minimum(np.floor(position).astype(int), frequency.size - 2)
    weight = position - lower
    logged = np.log(np.maximum(power, 1e-300))
    return np.exp(logged[..., lower] * (1 - weight) + logged[..., lower + 1] * weight)


def combine(isf_grid, frequency, table, carrier, offsets):
    """Phase noise L(f) of the free-running ring from the weighted noise of every generator.

    Each generator is a stationary source whose amplitude follows its bias over the cycle. Near the offset it
    adds its cycle mean weighted by the sensitivity, squared, which carries flicker noise up. Near the
    harmonics of the carrier it adds the weighted variance over the cycle. Generators add in power, so the
    flicker of the NMOS and the PMOS of a stage never cancel.
    """
    offsets = np.asarray(offsets, dtype=float)
    kinds = np.zeros((2, offsets.size))
    devices = {}
    for node, (names, power) in table.items():
        weight = np.asarray(isf_grid[node], dtype=float)
        if power.shape[2] != weight.size:
            raise SimulationError(f"{node} has {power.shape[2]} bias points but {weight.size} sensitivity values")
        at_carrier = np.sqrt(log_interpolation(frequency, power, carrier)[..., 0]) * weight
        harmonics = np.mean(at_carrier ** 2, axis=-1) - np.mean(at_carrier, axis=-1) ** 2
        near = np.sqrt(log_interpolation(frequency, power, offsets))
        mean = np.einsum("dkjf,j->dkf", near, weight) / weight.size
        density = harmonics[..., None] + mean ** 2
        kinds += density.sum(axis=0)
        for name, value in zip(names, density.sum(axis=1)):
            devices[name] = devices.get(name, 0.0) + value
    scale = 1.0 / (2 * (2 * math.pi * offsets) ** 2)
    parts = {"flicker": kinds[0] * scale, "thermal": kinds[1] * scale}
    return parts["flicker"] + parts["thermal"], parts, {name: value * scale for name, value in devices.items()}


def dbc(power):
    return 10 * np.log10(np.maximum(power, 1e-300))


def dco_noise(corner, record):
    """Free-running DCO phase noise estimate at the record's coarse code and the tracking units in use there."""
    coarse = int(field(record, "coarse"))
    units = int(round(float(field(record, "lock_units"))))
    if not 0 <= units <= 63:
        raise SimulationError(f"the record's lock point at {units} tracking units lies outside the bank")
    codes = list(field(record, "coarse_codes"))
    frequencies = list(field(record, "coarse_frequencies"))
    expected = frequencies[codes.index(coarse)] if coarse in codes else float(field(record, "f_mid"))
    step = float(field(record, "max_step"))
    level = corner.vdd / 2
    netlist = corner.netlist
    log(f"* dco noise at {corner.name}: coarse {coarse}, {units} tracking units, about {expected / 1e9:.4f} GHz, "
        f"maximum step {step * 1e12:.1f} ps")
    log("* " + ESTIMATE)

    # Read the impulse sensitivity from kicks in one transient
    _, _, rings = noise_decks.probe_subcircuit(netlist)
    plan = kick_plan(rings, 1.0 / expected, step)
    text = run_spice(corner, "dco_kicks", noise_decks.kick_deck(corner, netlist, coarse, units, plan))
    raw_path = corner.folder / "kicks.raw"
    if not raw_path.is_file():
        raise SimulationError("the kick deck wrote no waveforms")
    raw = read_raw(raw_path)
    results, period, cycle_start, wave, lags = read_kicks(raw, text, plan, rings, level)
    isf, checks = sensitivity(results, rings, period, plan["charge"], lags)
    log(f"* dco period {period * 1e12:.2f} ps; largest kick shift {checks['largest_shift_s'] * 1e12:.3f} ps for "
        f"{plan['charge'] * 1e15:.0f} fC; doubled kick {checks['linearity_ratio']:.3f} times the single; "
        f"empty slots {checks['floor_s'] * 1e15:.1f} fs; worst edge fit {checks['worst_fit_s'] * 1e15:.1f} fs rms; "
        f"nodes agree within {checks['node_disagreement']:.1%} rms")
    curve = periodic_interpolation(isf["phase"], isf["rad_per_c"], np.linspace(0.0, 1.0, 240, endpoint=False))
    isf["mean_rad_per_c"], isf["rms_rad_per_c"] = float(np.mean(curve)), float(np.sqrt(np.mean(curve ** 2)))
    log(f"* ring sensitivity: mean {isf['mean_rad_per_c'] * 1e-15:+.3e}, rms {isf['rms_rad_per_c'] * 1e-15:.3e} rad/fC; "
        "lags " + ", ".join(f"{node} {lag:.3f}" for node, lag in lags.items()))

    # Hold the ring at bias points of that cycle and run .noise at each
    grid, points = bias_points(wave, rings, cycle_start, period)
    text = run_spice(corner, "dco_bias_noise",
                     noise_decks.bias_noise_deck(corner, netlist, coarse, units, points, NOISE_SWEEP))
    if "Using KLU" in text or "Using SPARSE" not in text:
        raise SimulationError("the bias-point noise deck did not run on the sparse solver, and KLU breaks .noise")
    frequency, table = read_bias_noise(corner.folder, rings, len(points))
    isf_grid = {node: periodic_interpolation(isf["phase"], isf["rad_per_c"], grid - lags[node]) for node in rings}
    carrier = 1.0 / period
    total, parts, devices = combine(isf_grid, frequency, table, carrier, OFFSETS)

    # Name the largest contributors at 1 MHz
    at = int(np.argmin(abs(OFFSETS - 1e6)))
    ranked = sorted(devices, key=lambda name: -devices[name][at])[:5]
    for name in ranked:
        log(f"* dco noise at 1 MHz from {name}: {dbc(devices[name][at]):.1f} dBc/Hz")
    result = {
        "estimate": ESTIMATE,
        "offsets_hz": OFFSETS.tolist(),
        "dbc_hz": dbc(total).tolist(),
        "flicker_dbc_hz": dbc(parts["flicker"]).tolist(),
        "thermal_dbc_hz": dbc(parts["thermal"]).tolist(),
        "carrier_hz": carrier,
        "coarse": coarse,
        "units": units,
        "kick_charge_c": plan["charge"],
        "isf": isf,
        "checks": checks,
        "bias_phases": grid.tolist(),
        "bias_points_v": points,
        "largest_at_1mhz": {name: float(dbc(devices[name][at])) for name in ranked},
    }
    for offset in (1e5, 1e6, 1e7):
        log(f"* dco free-running estimate at {offset / 1e6:g} MHz: {phase_noise_at(result, offset):.1f} dBc/Hz")
    return result


def phase_noise_at(noise, offset):
    """L at one offset from a dictionary of offsets_hz and dbc_hz, interpolated in log frequency."""
    offsets = np.asarray(noise["offsets_hz"], dtype=float)
    values = np.asarray(noise["dbc_hz"], dtype=float)
    if not offsets[0] <= offset <= offsets[-1]:
        raise SimulationError(f"{offset:g} Hz lies outside the phase noise offsets")
    return float(np.interp(np.log(offset), np.log(offsets), values))


# Noise of the closed loop

def integrate(offsets, density, low, high):
    """Integral of a density between two offsets, each segment taken as a power law between its points."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if offsets.ndim != 1 or offsets.shape != density.shape or offsets.size < 2:
        raise SimulationError("offsets and density must be two equal lists of two or more points")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise SimulationError("offsets must rise from above zero and densities must be finite and not negative")
    if low < offsets[0] * (1 - 1e-9) or high > offsets[-1] * (1 + 1e-9) or not low < high:
        raise SimulationError(f"the band {low:g} to {high:g} Hz is not inside the offsets")

    # Cut the grid to the band, interpolating the ends in log-log
    logged = np.log(np.maximum(density, 1e-300))
    inside = (offsets > low) & (offsets < high)
    points = np.concatenate([[low], offsets[inside], [high]])
    values = np.exp(np.interp(np.log(points), np.log(offsets), logged))
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def integrated_jitter(offsets, dbc_hz, carrier, low=JITTER_LOW, high=JITTER_HIGH):
    """Rms jitter in seconds of a single-sideband phase noise L(f) in dBc/Hz, from low to high."""
    if not carrier > 0:
        raise SimulationError("the carrier frequency must be positive")
    variance = 2 * integrate(offsets, 10 ** (np.asarray(dbc_hz, dtype=float) / 10), low, high)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def modulator_density(offsets, unit_hz, clock_hz):
    """L(f) of a first-order sigma-delta dither of one unit at its clock, held for each clock period."""
    x = np.pi * np.asarray(offsets, dtype=float) / clock_hz
    shaped = 4 * np.sin(x) ** 2 * np.sinc(x / np.pi) ** 2
    return unit_hz ** 2 / 12 / clock_hz * shaped / np.asarray(offsets, dtype=float) ** 2


def loop_offsets(reference):
    """Offsets of the loop sums, 1 kHz to half the reference at 24 points a decade."""
    # The loop is sampled at the reference, so its transfers stop at fref/2, which is also the top of the band.
    top = math.log10(reference / 2)
    offsets = np.logspace(3.0, top, int(round((top - 3.0) * 24)) + 1)
    offsets[-1] = reference / 2
    return offsets


def lock_bins(record, carrier):
    """TDC bins around the rising edge's place in lock, and the quantisation variance over them in s^2.

    The logic's PHE carries -1/4, so in lock eps is 1/4 and the rising edge is decoded 3/4 of a period down the
    chain. An edge equally likely anywhere in the window falls in a bin in the ratio of its width.
    """
    bins = np.asarray(field(record, "bins"), dtype=float)
    stage = float(field(record, "stage"))
    if bins.ndim != 1 or bins.size == 0 or not np.all(np.isfinite(bins)) or np.any(bins <= 0) or not stage > 0:
        raise SimulationError("the record's TDC bins are missing or garbled")
    place = int(round(LOCK_PLACE * (1.0 / (carrier * stage)) - 0.5))
    if not LOCK_BINS <= place < bins.size - LOCK_BINS:
        raise SimulationError(f"the lock point at stage {place} leaves no bins either side in the record's {bins.size}")
    window = bins[place - LOCK_BINS:place + LOCK_BINS + 1]
    return window, float(np.sum(window ** 3) / (12 * np.sum(window)))


def noise_by_source(record, gains, offsets=None, transfers=None):
    """L(f) at the output from each source of the locked loop, in dBc/Hz, and their sum."""
    if transfers is None:
        from model import equations as transfers
    ratio = int(field(record, "ratio"))
    reference = float(gains.fref)
    carrier = ratio * reference
    offsets = loop_offsets(reference) if offsets is None else np.asarray(offsets, dtype=float)
    free = field(record, "dco_noise")

    low_pass = np.abs(np.asarray(transfers.closed_loop(offsets, gains))) ** 2
    tdc_pass = np.abs(np.asarray(transfers.tdc_transfer(offsets, gains))) ** 2
    high_pass = np.abs(np.asarray(transfers.dco_transfer(offsets, gains))) ** 2
    for name, value in (("closed loop", low_pass), ("TDC", tdc_pass), ("DCO", high_pass)):
        if value.shape != offsets.shape or not np.all(np.isfinite(value)):
            raise SimulationError(f"the {name} transfer is not finite at every offset")

    # DCO, high-passed by the loop
    free_offsets = np.asarray(free["offsets_hz"], dtype=float)
    free_dbc = np.asarray(free["dbc_hz"], dtype=float)
    if free_offsets.shape != free_dbc.shape or not np.all(np.isfinite(free_dbc)):
        raise SimulationError("the DCO noise in the record is garbled")
    if free_offsets[0] > offsets[0] * (1 + 1e-9) or free_offsets[-1] < offsets[-1] * (1 - 1e-9):
        raise SimulationError("the DCO noise in the record does not cover the offsets of the loop sum")
    dco = 10 ** (np.interp(np.log(offsets), np.log(free_offsets), free_dbc) / 10) * high_pass

    # TDC quantisation over the bins where the rising edge sits in lock, sampled at the reference
    _, variance = lock_bins(record, carrier)
    tdc = np.full(offsets.size, (2 * math.pi) ** 2 * variance * carrier ** 2 / reference) * tdc_pass

    # Modulator dither at CKV/4, a phase source at the DCO
    modulator = modulator_density(offsets, float(field(record, "k_dither")), carrier / 4) * high_pass

    # Reference at the crystal floor, multiplied up by the ratio
    reference_part = np.full(offsets.size, 10 ** (REFERENCE_FLOOR_DBC / 10) * ratio ** 2) * low_pass

    parts = {"dco": dco, "tdc": tdc, "modulator": modulator, "reference": reference_part}
    parts["total"] = sum(parts.values())
    return {"estimate": ESTIMATE, "offsets_hz": offsets.tolist(), "carrier_hz": carrier,
            "dbc_hz": {name: dbc(value).tolist() for name, value in parts.items()}}


def jitter_by_source(noise, low=JITTER_LOW, high=JITTER_HIGH):
    """Rms jitter in seconds of each source and of the total, from noise_by_source."""
    return {name: integrated_jitter(noise["offsets_hz"], values, noise["carrier_hz"], low, high)
            for name, values in noise["dbc_hz"].items()}
