"""Loop equation tests"""

import math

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
