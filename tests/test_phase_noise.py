"""Phase noise and jitter tests"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches.loopdeck import SimulationError
from model import noise_decks
from model import phase_noise as pn


PERIOD = 1e-9
RINGS = ["ring1", "ring2", "ring3"]
LAGS = {"ring1": 0.0, "ring2": 2 / 3, "ring3": 1 / 3}
LEVEL = 0.9


def sensitivity_curve(phase, size=2.5e12, offset=2e11):
    """A known impulse sensitivity of ring1 in rad/C, with a mean that is not zero."""
    return size * np.sin(2 * np.pi * (np.asarray(phase) + 0.1)) + offset


def synthetic_ring(plan, curve):
    """Waveforms and a log of a three-node ring whose edges step by the curve's shift at every kick."""
    base = pn.WARM_UP * PERIOD + 2.4e-10
    times = []
    for number, (node, phase, charge) in enumerate(plan["slots"]):
        if node is not None:
            times.append((base + (number * plan["spacing"] + phase) * PERIOD, node, charge))
    stop = base + (len(plan["slots"]) * plan["spacing"] + 4) * PERIOD
    time = np.arange(0.0, stop, 1e-12)

    # Accumulate the phase of ring1 in cycles, a kick at a time
    cycles = time / PERIOD
    lines = [f"period {PERIOD:.6e} last rise {base - 2 * PERIOD:.6e} base {base:.6e}"]
    counters = {node: 0 for node in RINGS}
    for when, node, charge in times:
        now = np.interp(when, time, cycles) % 1.0
        phase_in_ring1 = (now - LAGS[node]) % 1.0
        advance = curve(phase_in_ring1) * charge / (2 * np.pi)
        cycles = cycles + advance * (time > when)
        lines.append(f"kick {node} {counters[node]} at {when:.6e} charge {charge:.4e}")
        counters[node] += 1
    raw = {"time": time}
    for node in RINGS:
        raw[f"v({node})"] = LEVEL * (1 + np.sin(2 * np.pi * (cycles - LAGS[node])))
    return raw, "\n".join(lines)


# Edge reading

def test_crossings_of_a_sine():
    print("crossings of a 1 GHz sine")
    time = np.linspace(0, 5e-9, 5001)
    rising, falling = pn.crossings(time, np.sin(2 * np.pi * 1e9 * time + 0.3), 0.0)
    expected = (np.arange(1, 6) - 0.3 / (2 * np.pi)) * 1e-9
    assert np.allclose(rising, expected, atol=1e-14)
    assert np.allclose(rising - falling, 0.5e-9, atol=1e-14)


def test_crossings_refuse_garbled_waveforms():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(SimulationError):
        pn.crossings(time, np.full(11, np.nan), 0.5)
    with pytest.raises(SimulationError):
        pn.crossings(time, np.zeros(10), 0.5)


@pytest.mark.parametrize("step", [3e-12, -3e-12])
def test_window_shift_reads_a_step_of_either_sign(step):
    print(f"step of {step * 1e12:+.1f} ps under a slow drift")
    kick = 10.09e-9
    edges = {}
    for k, offset in enumerate([0.0, 0.17, 0.33, 0.5, 0.67, 0.83]):
        times = (np.arange(30) + offset) * PERIOD * 1.0002
        edges[k] = times + step * (times > kick)
    shift, spread = pn.window_shift(edges, kick, (kick - 2e-9, kick), (kick + 1e-9, kick + 3e-9), PERIOD)
    assert shift == pytest.approx(step, abs=1e-15)
    assert spread < 1e-15


def test_window_shift_refuses_too_few_edges():
    edges = {0: np.array([1e-9, 2e-9]), 1: np.array([])}
    with pytest.raises(SimulationError):
        pn.window_shift(edges, 1.5e-9, (0, 1.5e-9), (1.6e-9, 3e-9), PERIOD)


def test_periodic_interpolation_wraps():
    values = pn.periodic_interpolation([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.95, 0.3])
    assert values == pytest.approx([1.5, 1.75, 2.0])
    with pytest.raises(SimulationError):
        pn.periodic_interpolation([0.1, 0.1, 0.5], [1.0, 2.0, 3.0], [0.2])


# Kicks through to the sensitivity

def test_kick_plan_opens_with_the_linearity_pair():
    plan = pn.kick_plan(RINGS, PERIOD, 1e-11)
    assert plan["slots"][0] == ("ring1", 0.0, pn.KICK_CHARGE)
    assert plan["slots"][1] == ("ring1", 0.0, 2 * pn.KICK_CHARGE)
    assert sum(1 for slot in plan["slots"] if slot[0] is None) == 3
    for node in RINGS:
        slots = [slot for slot, _, _ in plan["kicks"][node]]
        assert slots == sorted(slots)
        phases = [phase for _, phase, charge in plan["kicks"][node] if charge == pn.KICK_CHARGE]
        assert all(0 <= phase < 1 for phase in phases)


def test_sensitivity_recovers_a_known_curve(synthetic_kicks):
    print("sensitivity of a synthetic ring")
    plan, (results, period, _, _, lags) = synthetic_kicks
    assert period == pytest.approx(PERIOD)
    assert lags["ring2"] == pytest.approx(2 / 3, abs=1e-3)
    assert lags["ring3"] == pytest.approx(1 / 3, abs=1e-3)
    curve, checks = pn.sensitivity(results, RINGS, period, plan["charge"], lags)
    truth = sensitivity_curve(curve["phase"])
    assert np.allclose(curve["rad_per_c"], truth, rtol=0.02, atol=0.02 * 2.5e12)
    assert checks["linearity_ratio"] == pytest.approx(2.0, rel=0.02)
    assert checks["floor_s"] < 1e-15


def test_sensitivity_refuses_a_nonlinear_kick(synthetic_kicks):
    plan, (results, period, _, _, lags) = synthetic_kicks
    results = [dict(entry) for entry in results]
    results[1]["shift"] = 1.5 * results[0]["shift"]
    with pytest.raises(SimulationError, match="twice the charge"):
        pn.sensitivity(results, RINGS, period, plan["charge"], lags)


@pytest.fixture(scope="module")
def synthetic_kicks():
    plan = pn.kick_plan(RINGS, PERIOD, 1e-11)
    raw, text = synthetic_ring(plan, sensitivity_curve)
    return plan, pn.read_kicks(raw, text, plan, RINGS, LEVEL)


@pytest.mark.parametrize("which", [0, -1])
def test_sensitivity_refuses_a_noisy_floor(synthetic_kicks, which):
    plan, (results, period, _, _, lags) = synthetic_kicks
    results = [dict(entry) for entry in results]
    empty = [entry for entry in results if entry["node"] is None][which]
    empty["shift"] = 0.5 * max(abs(entry["shift"]) for entry in results)
    with pytest.raises(SimulationError, match="empty slots"):
        pn.sensitivity(results, RINGS, period, plan["charge"], lags)


@pytest.mark.parametrize("node", ["ring1", "ring3"])
def test_sensitivity_refuses_a_node_that_disagrees(synthetic_kicks, node):
    plan, (results, period, _, _, lags) = synthetic_kicks
    results = [dict(entry) for entry in results]
    for entry in results[2:]:
        if entry["node"] == node:
            entry["shift"] *= -1
    with pytest.raises(SimulationError, match="differs"):
        pn.sensitivity(results, RINGS, period, plan["charge"], lags)


def test_read_kicks_refuses_a_missing_kick():
    plan = pn.kick_plan(RINGS, PERIOD, 1e-11)
    raw, text = synthetic_ring(plan, sensitivity_curve)
    cut = "\n".join(line for line in text.split("\n") if not line.startswith("kick ring2 3 "))
    with pytest.raises(SimulationError, match="placed"):
        pn.read_kicks(raw, cut, plan, RINGS, LEVEL)


# Device noise

def noise_raw(total, flicker):
    return {"frequency": np.array([1e3, 1e6, 1e9]),
            "onoise.m.xdco.xringn1.msky130_fd_pr__nfet_01v8": np.sqrt(total),
            "onoise.m.xdco.xringn1.msky130_fd_pr__nfet_01v8.1overf": np.sqrt(flicker),
            "onoise.m.xdco.xringn1.msky130_fd_pr__nfet_01v8.id": np.sqrt(total - flicker),
            "onoise_spectrum": np.sqrt(total)}


def test_generators_split_flicker_from_the_rest():
    total = np.array([1e-18, 1e-21, 1e-22])
    flicker = np.array([9.9e-19, 9e-22, 1e-25])
    names, power = pn.generators(noise_raw(total, flicker))
    assert names == ["m.xdco.xringn1.msky130_fd_pr__nfet_01v8"]
    assert np.allclose(power[0, 0], flicker)
    assert np.allclose(power[0, 1], total - flicker)


def test_generators_refuse_negative_noise():
    raw = noise_raw(np.array([1e-18, 1e-21, 1e-22]), np.array([9.9e-19, 9e-22, 1e-25]))
    raw["onoise.m.xdco.xringn1.msky130_fd_pr__nfet_01v8"] = np.array([1e-9, np.nan, 1e-11])
    with pytest.raises(SimulationError):
        pn.generators(raw)
    with pytest.raises(SimulationError):
        pn.generators({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0])})


def table_of(power_by_point):
    """One generator into ring1 only, power (kind, point, f)."""
    return {"ring1": (["device"], np.asarray(power_by_point)[None])}


FREQUENCY = np.logspace(3, 10, 29)
CARRIER = 1e9


def test_flicker_upconverts_through_the_mean_sensitivity():
    print("flicker through a constant sensitivity")
    points = 24
    flicker = 1e-15 / FREQUENCY
    power = np.zeros((2, points, FREQUENCY.size))
    power[0] = flicker
    weight = {"ring1": np.full(points, 3e12)}
    offsets = np.array([1e4, 1e5, 1e6])
    total, parts, _ = pn.combine(weight, FREQUENCY, table_of(power), CARRIER, offsets)
    expected = (3e12) ** 2 * 1e-15 / offsets / (2 * (2 * np.pi * offsets) ** 2)
    assert np.allclose(total, expected, rtol=1e-6)
    assert np.allclose(parts["thermal"], 0)


def test_white_noise_folds_through_the_rms_sensitivity():
    print("white noise through a cosine sensitivity with no mean")
    points = 24
    power = np.zeros((2, points, FREQUENCY.size))
    power[1] = 4e-23
    phase = np.arange(points) / points
    weight = {"ring1": 3e12 * np.cos(2 * np.pi * phase)}
    offsets = np.array([1e5, 1e7])
    total, parts, _ = pn.combine(weight, FREQUENCY, table_of(power), CARRIER, offsets)
    expected = (3e12) ** 2 / 2 * 4e-23 / (2 * (2 * np.pi * offsets) ** 2)
    assert np.allclose(total, expected, rtol=1e-6)
    assert np.allclose(parts["flicker"], 0)


def test_stages_of_opposite_sensitivity_add_in_power():
    points = 24
    phase = np.arange(points) / points
    weight = {"ring1": np.where(phase < 0.5, 3e12, -3e12)}
    offsets = np.array([1e5])
    first = np.zeros((2, points, FREQUENCY.size))
    first[0, phase < 0.5] = 1e-15 / FREQUENCY
    second = np.zeros((2, points, FREQUENCY.size))
    second[0, phase >= 0.5] = 1e-15 / FREQUENCY
    alone = [pn.combine(weight, FREQUENCY, table_of(power), CARRIER, offsets)[0] for power in (first, second)]
    both = {"ring1": (["first", "second"], np.stack([first, second]))}
    together = pn.combine(weight, FREQUENCY, both, CARRIER, offsets)[0]
    assert together == pytest.approx(alone[0] + alone[1], rel=1e-9)
    assert alone[0] == pytest.approx(alone[1], rel=1e-9)


def test_twice_the_noise_is_three_decibels_more():
    points = 24
    power = np.zeros((2, points, FREQUENCY.size))
    power[0] = 1e-15 / FREQUENCY
    power[1] = 4e-23
    weight = {"ring1": 2e12 + 3e12 * np.cos(2 * np.pi * np.arange(points) / points)}
    offsets = np.array([1e5, 1e6, 1e7])
    once = pn.combine(weight, FREQUENCY, table_of(power), CARRIER, offsets)[0]
    twice = pn.combine(weight, FREQUENCY, table_of(2 * power), CARRIER, offsets)[0]
    assert np.allclose(pn.dbc(twice) - pn.dbc(once), 10 * math.log10(2))


def test_combine_refuses_a_sensitivity_of_another_length():
    power = np.zeros((2, 24, FREQUENCY.size))
    with pytest.raises(SimulationError):
        pn.combine({"ring1": np.ones(12)}, FREQUENCY, table_of(power), CARRIER, np.array([1e5]))


# Integration

def test_white_phase_noise_integrates_to_its_known_jitter():
    print("white phase noise at -120 dBc/Hz over 10 kHz to 25 MHz")
    offsets = np.logspace(3, 8, 51)
    jitter = pn.integrated_jitter(offsets, np.full(51, -120.0), 1e9)
    expected = math.sqrt(2 * 1e-12 * (25e6 - 1e4)) / (2 * math.pi * 1e9)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared_integrates_to_its_closed_form():
    print("1/f^2 phase noise at -100 dBc/Hz at 1 MHz")
    offsets = np.logspace(3, 8, 11)
    level = 1e-10 * (1e6 / offsets) ** 2
    jitter = pn.integrated_jitter(offsets, 10 * np.log10(level), 1e9)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_one_over_f_integrates_to_a_logarithm():
    offsets = np.logspace(3, 8, 6)
    jitter = pn.integrated_jitter(offsets, 10 * np.log10(1e-6 / offsets), 1e9, low=1e4, high=1e6)
    expected = math.sqrt(2 * 1e-6 * math.log(100)) / (2 * math.pi * 1e9)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_twice_the_level_is_root_two_the_jitter():
    offsets = np.logspace(3, 8, 51)
    level = -90 - 25 * np.log10(offsets / 1e3)
    once = pn.integrated_jitter(offsets, level, 1e9)
    twice = pn.integrated_jitter(offsets, level + 10 * math.log10(2), 1e9)
    assert twice / once == pytest.approx(math.sqrt(2), rel=1e-9)


def test_integration_refuses_bad_input():
    offsets = np.logspace(3, 8, 51)
    with pytest.raises(SimulationError):
        pn.integrated_jitter(offsets, np.full(51, -120.0), 1e9, low=100.0)
    with pytest.raises(SimulationError):
        pn.integrated_jitter(offsets, np.full(50, -120.0), 1e9)
    with pytest.raises(SimulationError):
        pn.integrated_jitter(offsets[::-1], np.full(51, -120.0), 1e9)
    garbled = np.full(51, -120.0)
    garbled[7] = np.nan
    with pytest.raises(SimulationError):
        pn.integrated_jitter(offsets, garbled, 1e9)


# Loop sums

def record_for_loop(**changes):
    offsets = np.logspace(3, 8, 51)
    record = {"ratio": 20, "fnom": 1e9, "largest_bin": 20e-12, "k_dither": 0.5e6, "bins": [20e-12] * 111,
              "stage": 20e-12,
              "dco_noise": {"offsets_hz": offsets.tolist(), "dbc_hz": (-100 - 20 * np.log10(offsets / 1e6)).tolist()}}
    record.update(changes)
    return record


def fixed_transfers(closed, open_path):
    def constant(value):
        return lambda frequency, gains: np.full(np.shape(frequency), value, dtype=complex)
    return SimpleNamespace(closed_loop=constant(closed), tdc_transfer=constant(closed), dco_transfer=constant(open_path))


GAINS = SimpleNamespace(fref=50e6)


def test_loop_passes_the_tdc_and_the_reference_in_band():
    print("loop sums with the loop closed hard")
    noise = pn.noise_by_source(record_for_loop(), GAINS, transfers=fixed_transfers(1.0, 0.0))
    offsets = np.array(noise["offsets_hz"])
    assert offsets[-1] == pytest.approx(25e6)
    tdc = (2 * math.pi) ** 2 / 12 * (20e-12 * 1e9) ** 2 / 50e6
    assert np.allclose(noise["dbc_hz"]["tdc"], 10 * math.log10(tdc))
    assert np.allclose(noise["dbc_hz"]["reference"], -150 + 20 * math.log10(20))
    assert max(noise["dbc_hz"]["dco"]) < -250
    total = 10 ** (np.array(noise["dbc_hz"]["tdc"]) / 10) + 10 ** (np.array(noise["dbc_hz"]["reference"]) / 10)
    assert np.allclose(noise["dbc_hz"]["total"], 10 * np.log10(total))


def test_loop_passes_the_dco_and_the_modulator_when_open():
    noise = pn.noise_by_source(record_for_loop(), GAINS, transfers=fixed_transfers(0.0, 1.0))
    offsets = np.array(noise["offsets_hz"])
    assert np.allclose(noise["dbc_hz"]["dco"], -100 - 20 * np.log10(offsets / 1e6), atol=1e-9)
    assert max(noise["dbc_hz"]["tdc"]) < -250
    jitter = pn.jitter_by_source(noise)
    assert jitter["total"] == pytest.approx(math.sqrt(jitter["dco"] ** 2 + jitter["modulator"] ** 2), rel=1e-6)


def test_modulator_noise_follows_its_closed_form():
    print("first-order dither of 0.5 MHz at 250 MHz")
    offsets = np.array([1e4, 1e6, 125e6])
    density = pn.modulator_density(offsets, 0.5e6, 250e6)
    low = (0.5e6) ** 2 / 12 * (2 * math.pi) ** 2 / 250e6 ** 3
    assert density[0] == pytest.approx(low, rel=1e-6)
    half = (0.5e6) ** 2 / 12 / 250e6 * 4 * (2 / math.pi) ** 2 / 125e6 ** 2
    assert density[2] == pytest.approx(half, rel=1e-9)
    assert pn.modulator_density(offsets, 1e6, 250e6) == pytest.approx(4 * density)


def test_loop_sums_refuse_a_missing_or_short_dco_noise():
    record = record_for_loop()
    del record["dco_noise"]
    with pytest.raises(SimulationError):
        pn.noise_by_source(record, GAINS, transfers=fixed_transfers(0.5, 0.5))
    short = record_for_loop(dco_noise={"offsets_hz": [1e4, 1e6], "dbc_hz": [-80.0, -120.0]})
    with pytest.raises(SimulationError):
        pn.noise_by_source(short, GAINS, transfers=fixed_transfers(0.5, 0.5))


def test_loop_sums_with_the_loop_equations():
    print("loop sums through the loop equations at 1.5 MHz")
    from model import equations
    gains = equations.LoopGains(alpha_units=10.0, rho_units=0.15625, k_track_hz=0.63e6)
    noise = pn.noise_by_source(record_for_loop(), gains)
    offsets = np.array(noise["offsets_hz"])
    dco = np.array(noise["dbc_hz"]["dco"])
    free = -100 - 20 * np.log10(offsets / 1e6)
    assert dco[0] < free[0] - 40
    assert dco[-1] == pytest.approx(free[-1], abs=3)
    tdc = np.array(noise["dbc_hz"]["tdc"])
    assert tdc[0] == pytest.approx(10 * math.log10((2 * math.pi) ** 2 / 12 * 0.02 ** 2 / 50e6), abs=0.1)


def test_lock_bins_take_the_bins_where_the_rising_edge_sits_in_lock():
    # 1 GHz over 20 ps stages is 50 stages a period, so the edge sits at stage 37 and bins 35 to 39 count
    bins = [20e-12] * 111
    record = {"bins": bins, "stage": 20e-12}
    window, variance = pn.lock_bins(record, 1e9)
    assert variance == pytest.approx((20e-12) ** 2 / 12, rel=1e-12)
    assert window.size == 5

    wide = bins.copy()
    wide[37] = 40e-12
    _, variance = pn.lock_bins(dict(record, bins=wide), 1e9)
    print(f"one 40 ps bin among 20 ps bins at the lock point: {math.sqrt(variance) * 1e12:.3f} ps rms")
    assert variance == pytest.approx((4 * 20**3 + 40**3) / (12 * 120) * 1e-24, rel=1e-12)

    # A wide bin away from the lock point, and twice every bin
    far = bins.copy()
    far[5] = 60e-12
    assert pn.lock_bins(dict(record, bins=far), 1e9)[1] == pytest.approx((20e-12) ** 2 / 12, rel=1e-12)
    assert pn.lock_bins(dict(record, bins=[40e-12] * 111), 1e9)[1] == pytest.approx(4 * (20e-12) ** 2 / 12)


@pytest.mark.parametrize("record", [
    {"stage": 20e-12}, {"bins": [], "stage": 20e-12}, {"bins": [20e-12] * 110 + [-1e-12], "stage": 20e-12},
    {"bins": [20e-12] * 111, "stage": 5e-12}, {"bins": [20e-12] * 111, "stage": 0.0},
])
def test_lock_bins_refuse_missing_garbled_or_short_bins(record):
    with pytest.raises(SimulationError):
        pn.lock_bins(record, 1e9)


def test_loop_sums_take_the_tdc_term_at_the_lock_point():
    wide = [20e-12] * 111
    wide[37] = 40e-12
    plain = pn.noise_by_source(record_for_loop(), GAINS, transfers=fixed_transfers(1.0, 0.0))
    widened = pn.noise_by_source(record_for_loop(bins=wide), GAINS, transfers=fixed_transfers(1.0, 0.0))
    gain = widened["dbc_hz"]["tdc"][0] - plain["dbc_hz"]["tdc"][0]
    assert gain == pytest.approx(10 * math.log10((4 * 20**3 + 40**3) / 120 / 400), abs=1e-9)


@pytest.mark.parametrize("reference", [49e6, 50e6, 51e6])
def test_loop_offsets_end_exactly_at_half_the_reference(reference):
    offsets = pn.loop_offsets(reference)
    assert offsets[-1] == reference / 2
    assert np.all(np.diff(offsets) > 0) and offsets[0] == pytest.approx(1e3)


# Decks

NETLIST = """* cells
.subckt dco c0 c1 c2 c3 c4 c5 c6 t0 t1
+ t2 d ckv vdda vss
xn1 ring2 ring1 vss vss nfet
xn2 ring3 ring2 vss vss nfet
xn3 ring1 ring3 vss vss nfet
xbuffer ckv ring1 vss vss nfet
.ends dco
"""


def test_probe_brings_the_ring_nodes_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text, ports, rings = noise_decks.probe_subcircuit(netlist)
    assert rings == RINGS
    assert ports[-4:] == ["d", "ckv", "vdda", "vss"]
    assert text.splitlines()[0].endswith("vss ring1 ring2 ring3")
    netlist.write_text(NETLIST.replace("ring3", "ring4"))
    with pytest.raises(SimulationError):
        noise_decks.probe_subcircuit(netlist)
    netlist.write_text(NETLIST.replace(".subckt dco", ".subckt nokit"))
    with pytest.raises(SimulationError):
        noise_decks.probe_subcircuit(netlist)


def test_noise_deck_runs_on_the_sparse_solver(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    corner = SimpleNamespace(name="typical", header=tmp_path / "header.spice", vdd=1.8)
    deck = noise_decks.bias_noise_deck(corner, netlist, 40, 32, [[0.9, 1.8, 0.0], [1.2, 1.6, 0.1]], (1e3, 1e10, 4))
    assert ".option sparse" in deck and "option sparse" in deck.split(".control")[1]
    assert deck.count("noise v(sense_") == 6

    # Every run writes its spectral plot and then drops its plots, so memory does not grow run by run
    lines = deck.split("\n")
    writes = [k for k, line in enumerate(lines) if line.startswith("write bias")]
    assert len(writes) == 6 and len(set(lines[k] for k in writes)) == 6
    assert all(lines[k - 1] == "setplot noise1" and lines[k + 1] == "destroy all" for k in writes)
    assert "vdrive_t0 drive_t0 0 {vdd}" in deck and "vdrive_c0 drive_c0 0 0" in deck
    assert "vdrive_c3 drive_c3 0 {vdd}" in deck and "vdrive_c5 drive_c5 0 {vdd}" in deck
