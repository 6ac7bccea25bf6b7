"""Characterisation measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from model import characterise, decks, extract


def square(time, period, delay=0.0, duty=0.5, edge=20e-12, vdd=1.8):
    """A clock with straight edges, rising at delay + k period."""
    phase = ((time - delay) % period) / period
    rising = np.clip(phase * period / edge, 0.0, 1.0)
    falling = np.clip(1.0 - (phase - duty) * period / edge, 0.0, 1.0)
    return vdd * np.where(phase < duty, rising, falling)


def word(stages, offset, period_stages, duty=0.5):
    """A TDC word that holds a clock with its rising edge `offset` stages in, q[i] = CKV(t - x_i)."""
    taps = np.arange(stages)
    return ((offset - taps) % period_stages) < duty * period_stages


# DCO

def test_window_frequencies_reads_each_window():
    print("frequency of three windows of edges with known periods")
    edges = np.concatenate((np.arange(10) * 1.0e-9, 9e-9 + np.arange(1, 11) * 1.001e-9))
    low, high = extract.window_frequencies(edges, [(0.0, 9.5e-9), (9.5e-9, 20e-9)])
    assert low == pytest.approx(1.0e9, rel=1e-9)
    assert high == pytest.approx(1e9 / 1.001, rel=1e-9)


def test_dither_weight_is_positive_when_d_slows_the_ring_and_cancels_drift():
    print("dither weight from low, high and low windows with a linear drift")
    times, now, edges = [0.0], 0.0, []
    for window, period in enumerate((1.0e-9, 1.0006e-9, 1.0e-9)):
        for k in range(12):
            now += period * (1 + 2e-6 * len(edges))
            edges.append(now)
    edges = np.array(edges)
    windows = [(edges[12 * k] - 1e-12, edges[12 * k + 11] + 1e-12) for k in range(3)]
    low, weight, drift = extract.dither_weight(edges, windows)
    assert weight == pytest.approx(0.6e6, rel=0.05)
    reversed_weight = extract.dither_weight(edges, windows[::-1])[1]
    assert reversed_weight == pytest.approx(weight, rel=1e-9)


def test_window_frequencies_refuses_an_empty_window():
    with pytest.raises(extract.MeasurementError):
        extract.window_frequencies(np.arange(10) * 1e-9, [(20e-9, 30e-9)])


# TDC

@pytest.mark.parametrize("stages", [48, 61, 96])
def test_tdc_period_reads_the_runs(stages):
    words = [word(112, offset, stages) for offset in (5, 17, 30)]
    period, runs = extract.tdc_period(words)
    assert period == pytest.approx(stages, abs=1.0)
    assert runs >= 3


def test_tdc_period_refuses_a_word_without_edges():
    with pytest.raises(extract.MeasurementError):
        extract.tdc_period([np.ones(112, dtype=bool)])


def test_majority_moves_an_edge_by_one_stage_at_most():
    clean = word(112, 40, 60)
    assert extract.first_edge(clean) == 40
    for tap, moved in ((42, 41), (43, 40), (39, 39), (37, 40)):
        bubbled = clean.copy()
        bubbled[tap] = not bubbled[tap]
        assert extract.first_edge(bubbled) == moved


@pytest.mark.parametrize("delay", [0.1, 0.3])
@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_tdc_offset_reads_the_tdc_delay_with_its_sign(delay, direction):
    print(f"TDC words that see CKV {delay} of a period late, read on {direction} edges")
    period, stage = 1e-9, 1e-9 / 60

    # CKV high for 0.45 of each period from 0.2 ns, sampled at tap i as CKV(t - delay - i stage)
    def level(t):
        return ((t - 0.2e-9) % period) < 0.45 * period

    rises = 0.2e-9 + np.arange(40) * period
    falls = rises + 0.45 * period
    references = np.array([3.2e-9, 7.57e-9, 11.94e-9, 16.31e-9])
    words = [level(reference - delay * period - np.arange(112) * stage) for reference in references]
    edges = rises if direction == "rising" else falls
    offset, used = extract.tdc_offset(words, references, edges, 60.0, period, direction)
    assert used == 4
    assert offset == pytest.approx(delay, abs=1.0 / 60)


def test_chain_bins_time_each_tap():
    print("bins of a chain of inverters with alternating delays")
    time = np.arange(0, 12e-9, 1e-12)
    ckv = square(time, 1e-9, 0.2e-9)
    delays = np.cumsum([150e-12] + [15e-12 if i % 2 else 21e-12 for i in range(19)])
    taps = [square(time, 1e-9, 0.2e-9 + delay) if i % 2 == 0 else 1.8 - square(time, 1e-9, 0.2e-9 + delay)
            for i, delay in enumerate(delays)]
    result = extract.tdc_bins(time, ckv, taps, 0.9, 2e-9)
    assert result["rising"][0] == pytest.approx(21e-12, abs=0.5e-12)
    assert result["rising"][1] == pytest.approx(15e-12, abs=0.5e-12)


def test_chain_bins_keep_only_edges_that_cross_while_the_reference_is_low():
    time = np.arange(0, 12e-9, 1e-12)
    ckv = square(time, 1e-9, 0.2e-9)
    taps = [square(time, 1e-9, 0.35e-9 + 20e-12 * i) for i in range(10)]
    low = np.zeros_like(time)
    part = np.where((time > 5e-9) & (time < 8e-9), 1.8, 0.0)
    everything = extract.tdc_bins(time, ckv, taps, 0.9, 2e-9, low)
    some = extract.tdc_bins(time, ckv, taps, 0.9, 2e-9, part)
    assert some["rising_edges"] < everything["rising_edges"]
    assert some["rising"] == pytest.approx(np.full(9, 20e-12), abs=0.5e-12)
    with pytest.raises(extract.MeasurementError):
        extract.tdc_bins(time, ckv, taps, 0.9, 2e-9, np.full_like(time, 1.8))


def test_chain_bins_fail_on_a_tap_that_never_switches():
    time = np.arange(0, 6e-9, 1e-12)
    ckv = square(time, 1e-9, 0.2e-9)
    taps = [square(time, 1e-9, 0.3e-9), np.zeros_like(time)]
    with pytest.raises(extract.MeasurementError):
        extract.tdc_bins(time, ckv, taps, 0.9, 1e-9)


# Dither path

def test_flyback_timing_adds_the_mux_delay_to_each_tap():
    print("a line of 64 cells of 100 ps, the mux 200 ps at code 32")
    time = np.arange(0, 24e-9, 2e-12)
    ckd0 = square(time, 4e-9, 1e-9, edge=40e-12)
    taps = [square(time, 4e-9, 1e-9 + 0.5e-9 + 0.1e-9 * k, edge=40e-12) for k in range(64)]
    ckd = square(time, 4e-9, 1e-9 + 0.5e-9 + 3.2e-9 + 0.2e-9, edge=40e-12)
    delays, mux, launched = extract.flyback_timing(time, ckd0, taps, ckd, 32, 0.9, 0.5e-9)
    assert mux == pytest.approx(0.2e-9, abs=2e-12)
    assert delays[0] == pytest.approx(0.5e-9, abs=2e-12)
    assert delays[63] == pytest.approx(0.5e-9 + 6.3e-9, abs=2e-12)
    assert launched >= 2



def test_flyback_timing_takes_a_single_edge_with_a_given_limit():
    print("one CKD0 edge through 20 cells of 110 ps, the mux 600 ps at code 0")
    time = np.arange(0, 4e-9, 2e-12)
    ckd0 = square(time, 8e-9, 0.1e-9, edge=40e-12)
    taps = [square(time, 8e-9, 0.1e-9 + 0.2e-9 + 0.11e-9 * k, edge=40e-12) for k in range(20)]
    ckd = square(time, 8e-9, 0.1e-9 + 0.2e-9 + 0.6e-9, edge=40e-12)
    delays, mux, launched = extract.flyback_timing(time, ckd0, taps, ckd, 0, 0.9, 0.0, 2e-9)
    assert launched == 1
    assert mux == pytest.approx(0.6e-9, abs=2e-12)
    assert delays[19] == pytest.approx(0.2e-9 + 19 * 0.11e-9, abs=2e-12)


def test_flyback_timing_fails_when_the_edge_stops_inside_the_line():
    time = np.arange(0, 4e-9, 2e-12)
    ckd0 = square(time, 8e-9, 0.1e-9, edge=40e-12)
    taps = [square(time, 8e-9, 0.3e-9 + 0.11e-9 * k, edge=40e-12) for k in range(5)] + [np.zeros_like(time)]
    with pytest.raises(extract.MeasurementError):
        extract.flyback_timing(time, ckd0, taps, taps[0], 0, 0.9, 0.0, 2e-9)


# Flyback line over supply and temperature

def test_delay_ratios_divide_each_code_by_its_nominal_delay():
    nominal = 0.8e-9 + 0.11e-9 * np.arange(64)
    slow = 1.1 * nominal
    slow[0] = 0.9e-9
    ratios = extract.delay_ratios(slow, nominal)
    assert ratios[0] == pytest.approx(0.9 / 0.8)
    assert ratios[10] == pytest.approx(1.1)
    assert extract.delay_ratios(nominal, slow)[10] == pytest.approx(1 / 1.1)


@pytest.mark.parametrize("delays", [[1e-9] * 63, [1e-9] * 63 + [0.0], [1e-9] * 63 + [float("nan")], []])
def test_delay_ratios_refuse_a_short_or_garbled_table(delays):
    with pytest.raises(extract.MeasurementError):
        extract.delay_ratios(delays, [1e-9] * 64)


def test_parking_codes_reach_a_number_of_dco_periods():
    print("cells of 100 ps from 0.8 ns, DCO at 1 GHz")
    delays = 0.8e-9 + 0.1e-9 * np.arange(64)
    assert extract.parking_codes(delays, 1e9, 2).tolist() == list(range(21))
    assert extract.parking_codes(delays, 0.5e9, 2)[-1] == 40
    with pytest.raises(extract.MeasurementError):
        extract.parking_codes([], 1e9, 2)


@pytest.mark.parametrize("low, high, expected", [(0.95, 1.03, (-0.05, 2)), (0.97, 1.06, (0.06, 5))])
def test_largest_change_keeps_the_sign_of_the_larger_in_either_order(low, high, expected):
    ratios = np.ones(64)
    ratios[2], ratios[5], ratios[40] = low, high, 1.5
    change, code = extract.largest_change(ratios, np.arange(10))
    assert change == pytest.approx(expected[0])
    assert code == expected[1]
    with pytest.raises(extract.MeasurementError):
        extract.largest_change(ratios, [])


def test_extend_line_carries_the_later_cells_on():
    print("a line whose first cells are slow, timed to code 26")
    delays = 0.8e-9 + 0.11e-9 * np.arange(64)
    delays[:3] += np.array([0.05e-9, 0.03e-9, 0.01e-9])
    extended = extract.extend_line(delays[:27], 64)
    assert extended.size == 64
    assert extended[:27] == pytest.approx(delays[:27])
    assert extended[63] == pytest.approx(delays[63], rel=1e-9)


@pytest.mark.parametrize("delays", [[1e-9, 2e-9, 3e-9], np.linspace(5e-9, 1e-9, 20), np.linspace(1e-9, 7e-9, 70)])
def test_extend_line_refuses_too_few_falling_or_too_many_codes(delays):
    with pytest.raises(extract.MeasurementError):
        extract.extend_line(delays, 64)


class Supply:
    name = "typical"
    vdd = 1.8


@pytest.mark.parametrize("vdd, temperature, same", [(1.8, 27.0, []), (1.71, 125.0, ["supply_low", "hot"]),
                                                     (1.89, -40.0, ["supply_high", "cold"])])
def test_flyback_conditions_leave_out_the_ends_that_are_the_corner_itself(vdd, temperature, same):
    corner = Supply()
    corner.vdd = vdd
    runs, found = characterise.flyback_conditions(corner, temperature)
    assert found == same
    assert runs[0] == ("nominal", vdd, temperature)
    assert len(runs) == 5 - len(same)
    table = {name: (supply, heat) for name, supply, heat in runs}
    if "supply_low" in table:
        assert table["supply_low"] == (1.71, temperature)
    if "cold" in table:
        assert table["cold"] == (vdd, -40.0)


def test_run_temperatures_read_each_analysis():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = -40.000000 and TNOM"
    assert characterise.run_temperatures(text) == [27.0, -40.0]
    assert characterise.run_temperatures("no analysis") == []


def test_flyback_deck_sets_each_run_and_stops_at_the_last_tap(tmp_path):
    corner = Supply()
    corner.header, corner.netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = ".subckt flyback a code0 code1 code2 code3 code4 code5 pbias nbias y vddd vss\n.ends\n"
    runs = [("nominal", 1.8, 27.0), ("supply_low", 1.71, 27.0), ("cold", 1.8, -40.0)]
    deck = decks.flyback_deck(corner, text, runs, 0, 26, 4e-9, 60e-12, 6e-9, 1e-11)
    assert deck.count("\ntran ") == 3
    assert "alter vsupplyd dc = 1.71" in deck
    assert "option temp=-40" in deck
    assert "stop when v(xfly.tap26) > 1.539" in deck
    assert "v(xfly.tap26)" in deck and "v(xfly.tap27)" not in deck
    assert "xfly ckd0 code0" in deck and " ckd vddd vss flyback" in deck
    with pytest.raises(decks.SimulationError):
        decks.flyback_deck(corner, text.replace("flyback", "nokit_line"), runs, 0, 26, 4e-9, 60e-12, 6e-9, 1e-11)

def test_divider_delay_is_from_the_rise_before():
    rises = np.arange(20) * 1e-9
    divided = rises[2::4] + 80e-12
    assert extract.divider_delay(rises, divided) == pytest.approx(80e-12)


def ring_with_steps(clocks, levels, steps, period=1e-9, dither=0.6e-12, count=120):
    """CKV rises of a ring whose edges move by steps[j] after clock j and slow while d is high."""
    rises, now, level, j = [], 0.3e-9, 0, 0
    for _ in range(count):
        length = period + level * dither
        while j < len(clocks) and clocks[j] < now + length:
            # Split the cycle at the clock edge, then move the remaining edges
            done = (clocks[j] - now) / length
            level = levels[j]
            length = done * length + (1 - done) * (period + level * dither)
            now += steps[j]
            j += 1
        now += length
        rises.append(now)
    return np.array(rises)


@pytest.mark.parametrize("sign", [1, -1])
def test_local_steps_recover_known_steps_and_their_sign(sign):
    print(f"steps of {sign * 0.5} and {sign * 0.2} ps against the dither frequency change")
    clocks = 5.1e-9 + np.arange(20) * 3.3e-9
    levels = np.array([0, 0, 0, 0] + [1, 0] * 8)
    steps = sign * np.array([0.0, 0.0, 0.0, 0.0] + [-0.5e-12, 0.2e-12] * 8)
    rises = ring_with_steps(clocks, levels, steps)
    found = extract.local_steps(rises, clocks, levels, 0.5e-9, 0.6e-12)
    assert np.isnan(found[0]) and np.isnan(found[-1])
    assert found[1:-1] == pytest.approx(steps[1:-1], abs=0.02e-12)


def test_local_steps_need_the_dither_weight():
    clocks = 5.1e-9 + np.arange(20) * 3.3e-9
    levels = np.array([0, 0, 0, 0] + [1, 0] * 8)
    rises = ring_with_steps(clocks, levels, np.zeros(20), dither=2e-12)
    right = extract.local_steps(rises, clocks, levels, 0.5e-9, 2e-12)
    wrong = extract.local_steps(rises, clocks, levels, 0.5e-9, 0.0)
    assert np.nanmax(np.abs(right)) < 0.02e-12
    assert np.nanmax(np.abs(wrong)) > 0.5e-12


def test_landing_phases_are_fractions_of_the_period():
    rises = np.arange(10) * 1e-9
    assert extract.landing_phases(rises, np.array([2.25e-9, 5.9e-9])) == pytest.approx([0.25, 0.9])
    with pytest.raises(extract.MeasurementError):
        extract.landing_phases(rises, np.array([12e-9]))


def test_precise_edges_beat_a_straight_line_on_a_curved_edge():
    time = np.arange(0, 2e-9, 10e-12)
    value = 0.9 + 0.9 * np.tanh((time - 1.0037e-9) / 60e-12)
    rough = extract.edges(time, value, 0.9)
    fine = extract.precise_edges(time, value, 0.9, rough)
    assert abs(fine[0] - 1.0037e-9) < abs(rough[0] - 1.0037e-9)
    assert fine[0] == pytest.approx(1.0037e-9, abs=0.05e-12)


def test_first_harmonic_recovers_a_shifted_cosine():
    phases = np.array([0.0, 0.2, 0.4, 0.6, 0.8])
    values = 0.1e-12 + 0.3e-12 * np.cos(2 * np.pi * (phases - 0.25))
    at = np.array([0.25, 0.75, 0.5])
    assert extract.first_harmonic(phases, values, at) == pytest.approx([0.4e-12, -0.2e-12, 0.1e-12], abs=1e-18)
    with pytest.raises(extract.MeasurementError):
        extract.first_harmonic(phases[:2], values[:2], at)


def test_levels_after_read_between_clock_edges():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time > 3.2e-9) & (time < 6.2e-9), 1.8, 0.0)
    clocks = np.array([1e-9, 3e-9, 6e-9, 8e-9])
    assert list(extract.levels_after(time, value, 0.9, clocks)) == [0, 1, 0, 0]


# Retimer

@pytest.mark.parametrize("sampling", [-40e-12, 30e-12])
def test_retimer_bracket_holds_the_sampling_point(sampling):
    print(f"a retimer that samples {sampling * 1e12:.0f} ps after each CKV fall")
    period = 1e-9
    falls = 0.5e-9 + np.arange(200) * period
    references, captures = [], []
    for k, offset in enumerate(np.linspace(-0.3, 0.3, 13)):
        reference = falls[5 + 6 * k] + offset * period
        first = falls[falls + sampling >= reference][0]
        references.append(reference)
        captures.append(first + period + 60e-12)
    low, high, used = extract.retimer_bracket(np.array(references), np.array(captures), falls)
    assert used == 13
    assert low < sampling <= high
    assert high - low <= 0.05 * period + 1e-15


def test_retimer_bracket_fails_on_captures_that_disagree():
    period = 1e-9
    falls = 0.5e-9 + np.arange(50) * period
    references = np.array([falls[5] - 0.1e-9, falls[11] + 0.1e-9])
    captures = np.array([falls[7] + 60e-12, falls[12] + 60e-12])
    with pytest.raises(extract.MeasurementError):
        extract.retimer_bracket(references, captures, falls)


# Plan and decks

def test_disturbance_plan_lands_each_pair_at_one_phase():
    offsets, switch = characterise.disturbance_plan()
    assert len(offsets) == 1 + characterise.CLOCK_ONLY + characterise.SPARE + 2 * characterise.PAIRS
    assert np.all(np.diff(offsets) >= characterise.DISTURBANCE_GAP - 1e-9)
    pairs = offsets[1 + characterise.CLOCK_ONLY + characterise.SPARE:]
    assert np.allclose(pairs[0::2] % 1.0, pairs[1::2] % 1.0)
    assert sorted(np.round(pairs[0::2] % 1.0, 6)) == pytest.approx((np.arange(characterise.PAIRS) + 0.5) / characterise.PAIRS)
    assert offsets[characterise.CLOCK_ONLY] < switch < offsets[characterise.CLOCK_ONLY + 1]


def test_subckt_ports_read_continuation_lines():
    text = ".subckt umaret fref c0\n+ c1 ckv vdda\n+ vss\nx1 a b c\n.ends umaret\n"
    assert decks.subckt_ports(text, "umaret") == ["fref", "c0", "c1", "ckv", "vdda", "vss"]
    with pytest.raises(Exception):
        decks.subckt_ports(text, "nokit_block")


def test_supplies_give_each_ground_its_own_pin():
    text = decks.supplies({"vdda", "vssa", "vddd", "vssd"})
    assert "xpackage_vssa 0 vssa package" in text and "xpackage_vssd 0 vssd package" in text
    assert "vss " not in text.replace("vssa", "").replace("vssd", "")


# Runs

class FakeCorner:
    name, vdd, fnom, ratio = "typical", 1.8, 1e9, 20
    cpu = {}


def test_sweep_reads_each_point(monkeypatch):
    text = "point 0 coarse 39 units 32 span 5.95e-09\npoint 1 coarse 40 units 32 span 6.0e-09\n"
    monkeypatch.setattr(characterise.loopdeck, "run_spice", lambda corner, name, deck: text)
    monkeypatch.setattr(characterise.decks, "dco_sweep_deck", lambda *arguments: "")
    frequencies = characterise.sweep(FakeCorner(), "", [(39, 32), (40, 32)], "dco_fine", 1e-9, 1.06)
    assert frequencies == pytest.approx([6 / 5.95e-9, 1e9])


@pytest.mark.parametrize("text", [
    "point 0 coarse 39 units 32 span 5.95e-09\n",
    "point 0 coarse 39 units 32 span 5.95e-09\npoint 1 coarse 40 units 32 span -1\n",
    "point 0 coarse 39 units 32 span garbled\npoint 1 coarse 40 units 32 span 6e-9\n",
])
def test_sweep_fails_on_a_missing_or_garbled_point(monkeypatch, text):
    monkeypatch.setattr(characterise.loopdeck, "run_spice", lambda corner, name, deck: text)
    monkeypatch.setattr(characterise.decks, "dco_sweep_deck", lambda *arguments: "")
    with pytest.raises((characterise.SimulationError, ValueError)):
        characterise.sweep(FakeCorner(), "", [(39, 32), (40, 32)], "dco_fine", 1e-9, 1.06)


def test_the_command_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main() == 1


# DCO under the loop's conditions

@pytest.mark.parametrize("ratio, fraction, cycles", [(20, 4, 2), (16, 4, 2), (20, 2, 4), (16, 2, 2), (20, 1, 8),
                                                     (16, 1, 2), (18, 4, 4)])
def test_loop_cycles_hold_whole_modulator_patterns(ratio, fraction, cycles):
    assert characterise.loop_cycles(ratio, fraction) == cycles
    periods = ratio * cycles
    assert periods % (4 * 8 // np.gcd(fraction, 8)) == 0
    assert cycles >= 2


@pytest.mark.parametrize("fraction", [0, 8, -1])
def test_loop_cycles_refuse_a_word_that_does_not_dither(fraction):
    with pytest.raises(characterise.SimulationError):
        characterise.loop_cycles(20, fraction)


# Dither weight of the runs below, whose period grows from 1 ns to 1.001 ns with d high, about the slow
# corner's unit
DITHER_WEIGHT = 1 / 1.0e-9 - 1 / 1.001e-9


def dithered_run(period=1.0e-9, slower=1e-12, pattern=2, stuck=False, references=3, start=11.0e-9, stop=60e-9,
                 kick=0.0):
    """CKV whose period grows by `slower` while d is high, d toggling every `pattern` CKD periods, and FREF.

    With `kick`, the CKV period that holds each FREF edge, rising or falling, is `kick` longer and the next one
    `kick` shorter, as the edge pulls the ring in the top level.
    """
    # d follows each CKV rise by a quarter period, and a period grows in proportion to the time d is high in it
    rises, levels = [0.3e-9], [0]
    edges = [start + k * 10e-9 for k in range(2 * references)]
    pulled = False
    while rises[-1] < stop + 2 * period:
        level = 0 if stuck else (len(levels) // (4 * pattern // 2)) % 2
        levels.append(level)
        rises.append(rises[-1] + period + slower * (0.25 * levels[-2] + 0.75 * level))
        if pulled:
            rises[-1] -= kick
        pulled = bool(kick) and any(rises[-2] <= edge < rises[-1] for edge in edges)
        rises[-1] += kick if pulled else 0.0
    rises, levels = np.array(rises), np.array(levels[1:])
    time = np.arange(0.0, stop, 1e-12)
    index = np.searchsorted(rises, time, side="right") - 1
    phase = index + (time - rises[index]) / np.diff(rises)[index]
    ckv = 0.9 * (1 + np.tanh(3 * np.sin(2 * np.pi * phase)))
    late = np.clip(np.searchsorted(rises, time - 0.25e-9, side="right") - 1, 0, levels.size - 1)
    d = 1.8 * levels[late]
    fref = sum(square(time, 1e-3, start + k * 20e-9, 0.5e-9 / 1e-3 * 20, 30e-12) for k in range(references))
    return {"time": time, "v(xtop.ckv)": ckv, "v(xtop.d)": d, "v(fref)": fref}, rises


def test_loop_frequency_averages_whole_dither_patterns():
    # Half the periods are 1 ps longer, so the mean over whole patterns is exactly 1 / 1.0005 ns
    raw, _ = dithered_run()
    result = characterise.analyse_loop_frequency(raw, 1.8, 20, 2, 4, DITHER_WEIGHT)
    print(f"mean frequency {result['frequency'] / 1e9:.7f} GHz, d high {result['dither']:.4f}")
    assert result["frequency"] == pytest.approx(1 / 1.0005e-9, rel=2e-6)
    assert result["dither"] == pytest.approx(0.5, abs=0.01)
    assert 9.0e-9 < result["start"] < 11.0e-9 and result["seen"] < 1.0
    assert abs(result["drift"]) < 1.0


def test_loop_frequency_refers_each_cycle_to_the_word():
    # 20 periods hold two and a half patterns, so with FREF placed where a pattern begins one reference cycle has
    # d high 0.6 of the time and the next 0.4: 200 ppm apart as measured, nothing once each is referred to the
    # word's fraction
    raw, _ = dithered_run(start=14.0e-9)
    result = characterise.analyse_loop_frequency(raw, 1.8, 20, 2, 4, DITHER_WEIGHT)
    print(f"drift {result['drift']:+.3f} ppm with the dither weight, refused without it")
    assert abs(result["drift"]) < 1.0
    with pytest.raises(characterise.SimulationError, match="still settling"):
        characterise.analyse_loop_frequency(raw, 1.8, 20, 2, 4, 0.0)


def test_loop_frequency_holds_both_periods_that_each_reference_edge_pulls():
    # Each FREF edge stretches its period by 4 ps and shortens the next as much: 200 ppm of a 20-period window
    # were one of the two left out
    raw, _ = dithered_run(kick=4e-12)
    result = characterise.analyse_loop_frequency(raw, 1.8, 20, 2, 4, DITHER_WEIGHT)
    print(f"mean frequency {result['frequency'] / 1e9:.7f} GHz, drift {result['drift']:+.3f} ppm")
    assert result["frequency"] == pytest.approx(1 / 1.0005e-9, rel=2e-6)
    assert abs(result["drift"]) < 1.0


def test_loop_frequency_needs_two_reference_cycles():
    raw, _ = dithered_run(references=2)
    with pytest.raises(characterise.SimulationError, match="no last cycle"):
        characterise.analyse_loop_frequency(raw, 1.8, 20, 1, 4, DITHER_WEIGHT)


def settling_run(shortening):
    """A run whose every period is `shortening` shorter than the one before, and whose ring does not follow d."""
    raw, rises = dithered_run(slower=0.0)
    shortened = rises[0] + np.cumsum(np.concatenate(([0.0], 1e-9 - shortening * np.arange(rises.size - 1))))
    time = raw["time"]
    index = np.clip(np.searchsorted(shortened, time, side="right") - 1, 0, shortened.size - 2)
    phase = index + (time - shortened[index]) / np.diff(shortened)[index]
    raw["v(xtop.ckv)"] = 0.9 * (1 + np.tanh(3 * np.sin(2 * np.pi * phase)))
    raw["v(xtop.d)"] = 1.8 * ((np.floor(phase / 4) % 2) == 1)
    return raw


def test_loop_frequency_shows_a_ring_still_settling():
    # Every period 0.1 ps shorter than the one before: 20 periods from the first reference cycle to the last
    result = characterise.analyse_loop_frequency(settling_run(1e-16), 1.8, 20, 2, 4, 0.0)
    print(f"drift {result['drift']:+.2f} ppm")
    assert result["drift"] == pytest.approx(20 * 0.1, rel=0.1)


def test_loop_frequency_refuses_a_ring_that_moves_over_the_limit():
    # 6 fs a period is about 120 ppm from the first reference cycle to the last
    print("loop frequency run moving about 120 ppm over its span is refused")
    with pytest.raises(characterise.SimulationError, match="still settling"):
        characterise.analyse_loop_frequency(settling_run(6e-15), 1.8, 20, 2, 4, 0.0)


def test_loop_frequency_refuses_a_modulator_that_does_not_dither():
    raw, _ = dithered_run(stuck=True)
    with pytest.raises(characterise.SimulationError, match="d was high"):
        characterise.analyse_loop_frequency(raw, 1.8, 20, 2, 4, DITHER_WEIGHT)


def test_loop_frequency_refuses_missing_edges():
    raw, _ = dithered_run(references=2)
    with pytest.raises(characterise.SimulationError, match="FREF"):
        characterise.analyse_loop_frequency(raw, 1.8, 20, 2, 4, DITHER_WEIGHT)
    raw, _ = dithered_run(stop=45e-9)
    with pytest.raises(characterise.SimulationError):
        characterise.analyse_loop_frequency(raw, 1.8, 20, 2, 4, DITHER_WEIGHT)


def test_bank_frequency_removes_the_units_in_period():
    # 23 units and half a dither unit under mid tracking: period 1/f32 + (-9 x 0.6 MHz + 0.5 x 0.7 MHz) / f32^2
    f32 = 1.0e9
    measured = 1.0 / (1.0 / f32 + (-9 * 0.6e6 + 0.5 * 0.7e6) / f32**2)
    assert characterise.bank_frequency(measured, 23, 4, 0.6e6, 0.7e6) == pytest.approx(f32, rel=1e-7)
    assert characterise.bank_frequency(1e9, 32, 0, 0.6e6, 0.7e6) == pytest.approx(1e9)

    # Units above mid tracking lower the frequency, so the bank runs faster than measured
    assert characterise.bank_frequency(1e9, 40, 0, 0.6e6, 0.7e6) > 1e9 + 7.9 * 0.6e6


def loop_result(frequency):
    return {"frequency": frequency}


def test_merge_coarse_puts_the_loop_code_in_and_scales_the_rest():
    dco = {"coarse": 40, "bank": 1.0e9, "codes": [0, 32, 39, 40, 41, 64, 127], "k_coarse": 11e6,
           "frequencies": [1.7e9, 1.09e9, 1.011e9, 1.0e9, 0.989e9, 0.8e9, 0.49e9]}
    loop = {40: loop_result(1.001e9)}
    merged = characterise.merge_coarse(dco, loop, 32, 0.6e6, 0.7e6)
    assert merged["codes"] == [0, 32, 39, 40, 41, 64, 127]

    # The loop run carries half a dither unit, which comes off before it enters the table
    bank = characterise.bank_frequency(1.001e9, 32, 4, 0.6e6, 0.7e6)
    assert bank == pytest.approx(1.001e9 + 0.35e6, rel=1e-5)
    assert merged["f_mid"] == pytest.approx(bank, rel=1e-12)
    assert merged["ratio"] == pytest.approx(bank / 1.0e9)
    assert merged["frequencies"][1] == pytest.approx(1.09e9 * bank / 1.0e9)
    assert merged["frequencies"][2] == pytest.approx(1.011e9 * bank / 1.0e9)
    assert merged["frequencies"][3] == pytest.approx(bank, rel=1e-12)
    assert merged["k_coarse"] == pytest.approx(11e6 * bank / 1.0e9)


def test_merge_coarse_needs_the_chosen_code():
    dco = {"coarse": 40, "bank": 1.0e9, "codes": [0, 39, 40, 41, 127], "k_coarse": 11e6,
           "frequencies": [1.7e9, 1.011e9, 1.0e9, 0.989e9, 0.49e9]}
    with pytest.raises(characterise.SimulationError):
        characterise.merge_coarse(dco, {41: loop_result(0.989e9)}, 32, 0.6e6, 0.7e6)


def test_high_fraction_reads_a_known_duty():
    time = np.arange(0.0, 100e-9, 1e-12)
    wave = square(time, 10e-9, 1e-9, duty=0.3, edge=20e-12)
    assert extract.high_fraction(time, wave, 0.9, 1e-9, 91e-9) == pytest.approx(0.3, abs=1e-4)
    assert extract.high_fraction(time, 1.8 - wave, 0.9, 1e-9, 91e-9) == pytest.approx(0.7, abs=1e-4)
    with pytest.raises(extract.MeasurementError):
        extract.high_fraction(time, wave, 0.9, 1e-9, 200e-9)


def test_loop_frequency_deck_drives_the_controls_through_kit_buffers(tmp_path):
    class Corner:
        name, vdd, fnom, ratio, header, netlist, folder = "typical", 1.8, 1e9, 20, "h.spice", "n.spice", tmp_path

        def includes(self):
            return '.include "h.spice"'

    text = decks.loop_frequency_deck(Corner(), 41, 23, 4, 32, 10e-9, 2, 0.25, 53e-9, 1e-11, "loop_frequency_41")
    print(text[:400])
    assert "xbuffer_c0 lc0 vssd vssd vddd vddd c0 sky130_fd_sc_hd__buf_1" in text
    assert "vlogic_c0 lc0 0 {vdd}" in text and "vlogic_c3 lc3 0 {vdd}" in text and "vlogic_c1 lc1 0 0" in text
    assert "vlogic_t22 lt22 0 {vdd}" in text and "vlogic_t23 lt23 0 0" in text
    assert "vlogic_f2 lf2 0 {vdd}" in text and "vlogic_f0 lf0 0 0" in text
    assert "vlogic_code5 lcode5 0 {vdd}" in text and "vlogic_code0 lcode0 0 0" in text
    assert "rreference fsource fref 50" in text and "tran 1p 5.300000e-08 0 1.0000e-11" in text
    assert "write loop_frequency_41.raw" in text and "stop when time > 1.000000e-08" in text


def dither_run(monkeypatch, first_low_offset):
    """The dither run on synthetic edges: 1 GHz with d low, 0.6 MHz slower with d high, and the first d-low
    window moved by a relative offset, as a ring that is still settling would move it."""
    captured = {}

    def deck(corner, text, coarse, units, step, windows):
        captured.update(windows)
        return ""

    def edges(time, wave, threshold, *arguments):
        switches, now, rises = captured["switches"], 0.0, []
        while now < captured["stop"]:
            period = 1.0e-9
            if now < switches[0]:
                period /= 1 + first_low_offset
            elif now < switches[1]:
                period = 1 / (1e9 - 0.6e6)
            now += period
            rises.append(now)
        return np.array(rises)

    monkeypatch.setattr(characterise.decks, "dither_deck", deck)
    monkeypatch.setattr(characterise.loopdeck, "run_spice", lambda *arguments, **keywords: "")
    monkeypatch.setattr(characterise.loopdeck, "read_raw", lambda path: {"time": None, "v(ckv)": None})
    monkeypatch.setattr(characterise.extract, "edges", edges)
    corner = FakeCorner()
    corner.folder = Path(".")
    return characterise.characterise_dither(corner, "", 40, 1e9), captured


def test_dither_run_starts_after_the_ring_has_settled(monkeypatch):
    print("dither run: d switches after DITHER_START and a settled ring gives the weight")
    (weight, low), windows = dither_run(monkeypatch, 0.0)
    assert min(windows["switches"]) > characterise.DITHER_START
    assert weight == pytest.approx(0.6e6, rel=0.02)


def test_dither_run_refuses_a_ring_still_settling(monkeypatch):
    print("dither run: d-low windows 200 ppm apart against a 600 ppm weight are refused")
    with pytest.raises(characterise.SimulationError, match="still settling"):
        dither_run(monkeypatch, 200e-6)
