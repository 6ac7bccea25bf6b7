"""Loop equation tests"""

import dataclasses
import math
import tempfile
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import equations
from model.equations import LoopGains

K_TRACK = 0.63e6
GAIN = K_TRACK / equations.REFERENCE

# DCO gains of the first loop's characterisation (typical, slow, fast)
CORNER_GAINS = (0.630e6, 0.922e6, 0.304e6)


def proportional(a, latency):
    return LoopGains(a / GAIN, 0.0, K_TRACK, latency=latency)


def test_proportional_bandwidth_without_latency():
    # phi[k] = phi[k-1] + a e[k-1] closes to a / (z - 1 + a), whose -3 dB point is known exactly
    a = 0.19
    expected = math.acos((1 + (1 - a) ** 2 - 2 * a * a) / (2 * (1 - a))) * equations.REFERENCE / (2 * math.pi)
    print(f"bandwidth {equations.bandwidth(proportional(a, 0.0)) / 1e6:.4f} MHz, expected {expected / 1e6:.4f}")
    assert equations.bandwidth(proportional(a, 0.0)) == pytest.approx(expected, rel=1e-6)
    assert equations.bandwidth(proportional(2 * a, 0.0)) > 1.9 * expected


def test_proportional_margin_without_latency():
    # L = a / (z - 1) has unity gain where 2 sin(w/2) = a and phase -90 - w/2 there
    a = 0.19
    crossing = 2 * math.asin(a / 2)
    gains = proportional(a, 0.0)
    assert equations.crossover(gains) == pytest.approx(crossing * equations.REFERENCE / (2 * math.pi), rel=1e-6)
    assert equations.phase_margin(gains) == pytest.approx(90 - math.degrees(crossing / 2), abs=1e-6)


@pytest.mark.parametrize("latency", [1.0, 2.0])
def test_latency_lowers_margin_by_known_angle(latency):
    # A whole-cycle latency keeps the crossover and removes w_c * latency of phase
    without, delayed = proportional(0.19, 0.0), proportional(0.19, latency)
    crossing = equations.crossover(without)
    assert equations.crossover(delayed) == pytest.approx(crossing, rel=1e-6)
    lost = 360.0 * crossing / equations.REFERENCE * latency
    print(f"latency {latency}: margin {equations.phase_margin(delayed):.3f} deg, lost {lost:.3f}")
    assert equations.phase_margin(without) - equations.phase_margin(delayed) == pytest.approx(lost, abs=1e-6)


def test_step_response_without_latency():
    a = 0.3
    error = equations.step_response(proportional(a, 0.0), 0.4, 12)
    assert error == pytest.approx(0.4 * (1 - a) ** np.arange(12), abs=1e-12)


def test_step_response_of_latency_and_integrator_matches_poles():
    # The sampled step response must decay at the rate of the slowest closed-loop pole
    gains = equations.applied_gains(equations.ALPHA_TRACKING, equations.RHO_TRACKING, K_TRACK)
    error = equations.step_response(gains, 0.4, 600)
    slowest = max(abs(equations.closed_loop_poles(gains)))
    tail = np.abs(error[400:560])
    rate = math.exp(np.polyfit(np.arange(tail.size), np.log(tail), 1)[0])
    assert rate == pytest.approx(slowest, rel=1e-3)


@pytest.mark.parametrize("latency", [0.0, 1.0, 1.5, 2.5])
def test_frequency_response_matches_the_difference_equations(latency):
    # The step response runs the loop as the RTL updates it, so its z-transform must give the closed loop:
    # E(z) = step (1 - T(z)) / (1 - 1/z)
    gains = equations.applied_gains(equations.ALPHA_ACQUISITION, equations.RHO_ACQUISITION, K_TRACK, latency=latency)
    error = equations.step_response(gains, 1.0, 1500)
    frequency = np.array([0.2e6, 1e6, 3e6, 10e6, 24e6])
    inverse = np.exp(-2j * np.pi * frequency / equations.REFERENCE)
    transform = np.array([np.sum(error * value ** np.arange(error.size)) for value in inverse])
    measured = 1.0 - (1.0 - inverse) * transform
    assert np.max(np.abs(measured - equations.closed_loop(frequency, gains))) < 1e-9


def test_error_sign_and_transfers():
    gains = proportional(0.19, 1.5)
    low, high = np.array([1e3]), np.array([24e6])
    assert abs(equations.closed_loop(low, gains)[0] - 1.0) < 1e-3
    assert abs(equations.dco_transfer(low, gains)[0]) < 1e-3
    assert abs(equations.dco_transfer(high, gains)[0]) > 0.7
    assert abs(equations.tdc_transfer(high, gains)[0]) < 0.5

    # A word disturbance of one unit for ever is a frequency step the loop can't hold off without an integrator
    step = equations.word_transfer(low, gains)[0]
    assert abs(step) == pytest.approx(GAIN / gains.proportional, rel=1e-3)


def test_comparison_gain_settles_smoothly():
    # Proportional path alone near 0.36: about eight cycles and 20% undershoot, flat against gain
    times = []
    for scale in (0.95, 1.0, 1.05):
        settling, undershoot = equations.settling(proportional(0.36 * scale, 1.5), 0.4)
        print(f"gain {0.36 * scale:.3f}: settling {settling * 1e9:.1f} ns, undershoot {undershoot:.3f}")
        times.append(settling)
        if scale == 1.0:
            assert 7 <= settling * equations.REFERENCE <= 10
            assert 0.15 <= undershoot <= 0.25
    assert max(times) / min(times) < 1.1


def test_normaliser_encoding():
    # alpha 92 over gain code 103: P = 92 * 2545 = 234140, leading one at bit 17, 14.29 rounds to 14
    assert equations.normalise(92, 103, equations.ALPHA_FRACTION) == (14, 4)
    assert equations.gain_value(14, 4) == pytest.approx(28.0)

    # rho 8 over gain code 103: P = 20360, leading one at bit 14, 9.94 rounds to 10
    assert equations.normalise(8, 103, equations.RHO_FRACTION) == (10, -3)

    # A mantissa that rounds up to 16 becomes 8 with the next shift
    assert equations.normalise(31, 64, equations.ALPHA_FRACTION) == (8, 4)

    # Saturation, the smallest gain and zero
    assert equations.normalise(255, 1, equations.ALPHA_FRACTION) == (15, 7)
    assert equations.normalise(1, 255, equations.RHO_FRACTION) == (8, -7)
    assert equations.normalise(0, 103, equations.RHO_FRACTION) == (0, -8)
    assert equations.normalise(1, 0, equations.ALPHA_FRACTION) == equations.normalise(1, 1, equations.ALPHA_FRACTION)
    for value in (256, -1, 1.5, None, "ten", True):
        with pytest.raises(ValueError):
            equations.normalise(value, 103, equations.ALPHA_FRACTION)


def test_applied_gains_follow_the_register_and_k():
    gains = equations.applied_gains(92, 0, K_TRACK)
    assert gains.rho_units == 0.0
    assert gains.proportional == pytest.approx(92 / 256, rel=0.07)
    assert equations.gain_register(K_TRACK) == round(K_TRACK / 50e6 * 8192)
    for alpha, rho in ((256, 0), (-1, 0), (92, 300), (92.0, 0), ("92", 0), (None, 0), (0, 0)):
        with pytest.raises(ValueError):
            equations.applied_gains(alpha, rho, K_TRACK)
    with pytest.raises(ValueError):
        equations.applied_gains(92, 0, -K_TRACK)


def test_default_gains_meet_the_rows_at_every_corner():
    for k_track in CORNER_GAINS:
        for alpha, rho, target in ((equations.ALPHA_TRACKING, equations.RHO_TRACKING, 1.5e6),
                                   (equations.ALPHA_ACQUISITION, equations.RHO_ACQUISITION, 3.0e6)):
            gains = equations.applied_gains(alpha, rho, k_track)
            bandwidth, margin = equations.bandwidth(gains), equations.phase_margin(gains)
            print(f"k_track {k_track / 1e6:.3f} MHz, alpha {alpha}, rho {rho}: {bandwidth / 1e6:.3f} MHz, {margin:.1f} deg")
            assert abs(bandwidth / target - 1) < 0.2
            assert margin >= 50
            assert equations.stable(gains)


def test_excess_gain_is_unstable():
    gains = proportional(1.2, 1.5)
    assert not equations.stable(gains)
    assert equations.phase_margin(gains) < 0


def test_bad_inputs_fail():
    for arguments in ((float("nan"), 0, K_TRACK), (1, 0, 0), (0, 0, K_TRACK), (1, -1, K_TRACK), (1, 0, None)):
        with pytest.raises(ValueError):
            LoopGains(*arguments)
    gains = proportional(0.19, 1.5)
    for frequency in ([], [0.0], [30e6], [float("nan")]):
        with pytest.raises(ValueError):
            equations.open_loop(np.array(frequency), gains)


def test_gain_register_saturates_as_band_search_does():
    assert equations.gain_register(4e6) == 255
    assert equations.gain_register(1e3) == 1
    assert equations.gain_register(0.63e6) == round(0.63e6 / 50e6 * 8192)


# Step response against the logic closed around the edge model

CASE = Path(__file__).resolve().parent / "cases" / "typical.json"
STEP_CYCLE = 100
STEP_SPAN = 30
LOCK_FRACTIONS = 8
TDC_PHASES = 2


def edge_model_steps(alpha, step):
    """Mean response of the RTL and edge model to FREF steps, as a fraction of the step, from the step's FREF edge.

    The runs step FREF both ways, hold the lock word at each eighth of a unit and move the TDC's view of CKV by
    half a stage, so the mean covers the fractions the lock word can hold and averages the quantiser out. Each run
    has a twin without the step, so the lock state's own wander cancels.
    """
    from model import closed_loop
    from model.closed_loop import Settings, presets_from, run_jobs

    record = closed_loop.load_record(CASE)
    lag = int(round(record.retimer_lag))
    reset = {"RATIO_RESET": record.ratio, "WINDOW_RESET": (2 << 5) | (lag & 0x1F), "CONTROL_RESET": 0b0110,
             "ALPHA_ACQ_RESET": alpha, "ALPHA_TRK_RESET": alpha, "RHO_ACQ_RESET": 0, "RHO_TRK_RESET": 0}
    jobs, signs = [], []
    for fraction in range(LOCK_FRACTIONS):
        for phase in range(TDC_PHASES):
            shifted = dataclasses.replace(
                record, f_mid=record.f_mid + fraction / LOCK_FRACTIONS * record.k_track,
                tdc_offset=record.tdc_offset + phase / TDC_PHASES * record.stage * record.f_mid)
            for sign in (1, -1):
                for steps in ([(STEP_CYCLE, sign * step)], []):
                    jobs.append((shifted, Settings(cycles=STEP_CYCLE + STEP_SPAN + 1, reset=reset,
                                                   presets=presets_from(shifted), phase_steps=steps)))
                signs.append(sign)
    with tempfile.TemporaryDirectory(prefix="umaret_step_") as folder:
        runs = run_jobs(folder, jobs, workers=2)
    responses = []
    for sign, stepped, twin in zip(signs, runs[::2], runs[1::2]):
        if not hasattr(stepped, "edges") or not hasattr(twin, "edges"):
            raise AssertionError(f"a step run failed: {stepped if not hasattr(stepped, 'edges') else twin}")
        error = closed_loop.ckv_phase(twin.edges, twin.time) - closed_loop.ckv_phase(stepped.edges, stepped.time)
        error -= np.mean(error[STEP_CYCLE - 20:STEP_CYCLE])
        responses.append(error[STEP_CYCLE:STEP_CYCLE + STEP_SPAN] / (-sign * step))
    return record, np.mean(responses, axis=0)


def differences(record, model, alpha, step, bins=None):
    """Largest difference of the edge model from the equations at the logic's latency and with the skew added."""
    gains = equations.applied_gains(alpha, 0, record.k_track)
    skewed = dataclasses.replace(gains, latency=gains.latency + record.skew_t_d * gains.fref)
    expected = equations.step_response(gains, 1.0, STEP_SPAN)
    shown = np.ones(STEP_SPAN, dtype=bool) if bins is None else expected > bins * record.stage * record.fnom / step
    direct = np.max(np.abs(model - expected)[shown])
    through = np.max(np.abs(model - equations.step_response(skewed, 1.0, STEP_SPAN))[shown])
    print("edge model: " + " ".join(f"{value:+.3f}" for value in model[:12]))
    print("equations:  " + " ".join(f"{value:+.3f}" for value in expected[:12]))
    print(f"over {np.count_nonzero(shown)} cycles, largest difference {direct:.4f} of the step at {gains.latency} "
          f"cycles, {through:.4f} at {skewed.latency:.3f} with the modulator's delay")
    return direct, through, np.count_nonzero(shown)


def test_large_step_follows_the_logic_latency():
    # A 0.4 cycle step at the comparison gain, as the model and loop benches step the loop
    record, model = edge_model_steps(equations.ALPHA_COMPARISON, 0.4)
    direct, through, _ = differences(record, model, equations.ALPHA_COMPARISON, 0.4)
    assert direct < 0.02
    assert through > 0.05


def test_small_step_follows_the_logic_latency():
    # A 0.05 cycle step at the tracking gain moves the word by half a unit, mostly in its fraction.
    # Below about two TDC bins of error the quantiser's dead zone holds the loop, which the equations leave out.
    record, model = edge_model_steps(equations.ALPHA_TRACKING, 0.05)
    direct, through, shown = differences(record, model, equations.ALPHA_TRACKING, 0.05, bins=2)
    assert shown >= 4
    assert direct < 0.02
    assert through > 0.03


# Register resets

def test_gain_resets_come_from_the_register_block():
    resets = equations.register_resets()
    assert (equations.ALPHA_TRACKING, equations.RHO_TRACKING) == (resets["ALPHA_TRK_RESET"], resets["RHO_TRK_RESET"])
    assert (equations.ALPHA_ACQUISITION, equations.RHO_ACQUISITION) == (resets["ALPHA_ACQ_RESET"], resets["RHO_ACQ_RESET"])
    assert resets["CONTROL_RESET"] == 0b1001 and resets["INTEG_RESET"] == 0x8000


REGISTER_TEXT = """module registers #(
  parameter logic [7:0]  ALPHA_TRK_RESET = {alpha},
  parameter logic [3:0]  CONTROL_RESET   = 4'b1001,
  parameter logic        ENABLE_RESET    = 1'b0
) (
  input logic fref
);
endmodule
"""


@pytest.mark.parametrize("alpha, expected", [("8'd40", 40), ("8'h28", 40), ("8'b0010_1000", 40), ("8'd7", 7)])
def test_register_resets_read_each_base(tmp_path, alpha, expected):
    path = tmp_path / "registers.sv"
    path.write_text(REGISTER_TEXT.format(alpha=alpha))
    resets = equations.register_resets(path)
    assert resets == {"ALPHA_TRK_RESET": expected, "CONTROL_RESET": 9, "ENABLE_RESET": 0}


@pytest.mark.parametrize("alpha", ["40", "8'd256", "7'd40", "8'hZZ", "ALPHA"])
def test_register_resets_refuse_a_garbled_value(tmp_path, alpha):
    path = tmp_path / "registers.sv"
    path.write_text(REGISTER_TEXT.format(alpha=alpha))
    with pytest.raises(ValueError):
        equations.register_resets(path)


def test_register_resets_refuse_a_missing_file_or_module(tmp_path):
    with pytest.raises(ValueError):
        equations.register_resets(tmp_path / "none.sv")
    path = tmp_path / "registers.sv"
    path.write_text("module other; endmodule\n")
    with pytest.raises(ValueError):
        equations.register_resets(path)
