"""Loop equations"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import measure

REFERENCE = 50e6
REGISTERS = Path(__file__).resolve().parent.parent / "rtl" / "registers.sv"

# Latency of the logic from the FREF edge that PHE samples to the tracking word, in reference cycles
# The modulator's delay from f to d (skew_t_d) is left out on purpose. A correction that carries the fraction
# past a whole unit moves the thermometer at once, and over the fractions the lock word can hold that happens
# in proportion to the correction, so on average every correction acts at the logic's latency. The edge model's
# step runs agree with this latency and not with the skew added (tests/test_equations.py).
LOGIC_LATENCY = 1.5

# Gain register scale, DCO cycles per reference cycle per tracking unit
GAIN_SCALE = 8192

# Normaliser encoding, value = m * 2^(s - 3)
# The product of a register and the reciprocal of the gain code carries 13 fraction bits for alpha and
# 17 for rho.
ALPHA_FRACTION = 13
RHO_FRACTION = 17
MANTISSA_LOW = 8
MANTISSA_HIGH = 15
SHIFT_LOW = -8
SHIFT_HIGH = 7



def register_resets(path=REGISTERS):
    """Reset values of the register block's parameters, by name, from its SystemVerilog."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the register block: {error}") from error
    header = re.search(r"\bmodule\s+registers\s*#\s*\((.*?)\)\s*\(", text, re.S)
    if not header:
        raise ValueError(f"{path} holds no parameter list of module registers")
    values = {}
    for match in re.finditer(r"parameter\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*=\s*([^,\n]+)", header[1]):
        width = int(match[1]) + 1 if match[1] else 1
        values[match[2]] = _literal(match[2], match[3].strip(), width)
    if not values:
        raise ValueError(f"{path} declares no register reset parameter")
    return values


def _literal(name, text, width):
    """Value of a SystemVerilog literal such as 8'd52, 4'b1001 or 16'h8000, which must fit its parameter."""
    match = re.fullmatch(r"(\d+)'([dbh])([0-9a-fA-F_]+)", text)
    if not match:
        raise ValueError(f"the reset of {name} is not a sized literal: {text!r}")
    size, base, digits = int(match[1]), match[2], match[3].replace("_", "")
    try:
        value = int(digits, {"d": 10, "b": 2, "h": 16}[base])
    except ValueError as error:
        raise ValueError(f"the reset of {name} is garbled: {text!r}") from error
    if size != width or value >= 1 << width:
        raise ValueError(f"the reset of {name} ({text}) does not fit its {width} bits")
    return value


# Register reset values of the loop gains
# Tracking is set near 1.5 MHz and acquisition near twice that. Every corner lands on these loop gains
# within the normaliser's rounding, because the logic divides them by its own measured K.
_RESETS = register_resets()
ALPHA_ACQUISITION = _RESETS["ALPHA_ACQ_RESET"]
ALPHA_TRACKING = _RESETS["ALPHA_TRK_RESET"]
RHO_ACQUISITION = _RESETS["RHO_ACQ_RESET"]
RHO_TRACKING = _RESETS["RHO_TRK_RESET"]

# Comparison gains of the lock run, proportional path alone
ALPHA_COMPARISON = 92
RHO_COMPARISON = 0

# Search grid, as fractions of the reference frequency
GRID_LOW = 1e-6
GRID_POINTS = 6000


def _finite(name, value, low=None, strict=False):
    number = measure._number(name, value)
    if low is not None and (number < low or (strict and number == low)):
        relation = "above" if strict else "at least"
        raise ValueError(f"{name} must be {relation} {low}, not {number}")
    return number


@dataclass(frozen=True)
class LoopGains:
    """Loop gains in tracking units, the DCO gain and the latency."""

    alpha_units: float
    rho_units: float
    k_track_hz: float
    fref: float = REFERENCE
    latency: float = LOGIC_LATENCY

    def __post_init__(self):
        _finite("alpha_units", self.alpha_units, 0.0)
        _finite("rho_units", self.rho_units, 0.0)
        _finite("k_track_hz", self.k_track_hz, 0.0, strict=True)
        _finite("fref", self.fref, 0.0, strict=True)
        _finite("latency", self.latency, 0.0)
        if self.alpha_units == 0.0 and self.rho_units == 0.0:
            raise ValueError("alpha_units and rho_units are both zero, so there is no loop")

    @property
    def dco_gain(self):
        """DCO cycles per reference cycle per tracking unit (K)."""
        return self.k_track_hz / self.fref

    @property
    def proportional(self):
        """Frequency correction in DCO cycles per reference cycle per DCO cycle of PHE (a)."""
        return self.alpha_units * self.dco_gain

    @property
    def integral(self):
        """Integrator gain in the same units, per reference cycle (r)."""
        return self.rho_units * self.dco_gain


def _frequencies(frequency, gains):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0 or not np.all(np.isfinite(frequency)):
        raise ValueError("frequency is empty or holds a value that is not finite")
    if np.any(frequency <= 0.0) or np.any(frequency > gains.fref / 2):
        raise ValueError("frequency must lie above 0 and at most fref/2")
    return frequency


def _delay(gains):
    """Whole and fractional parts of the latency."""
    whole = math.floor(gains.latency)
    return whole, gains.latency - whole


def filter_response(frequency, gains):
    """Loop filter D(z) in units per DCO cycle of PHE."""
    # The word uses the integrator as it stood before this cycle's PHE, hence z^-1 on the integral path.
    frequency = _frequencies(frequency, gains)
    inverse = np.exp(-2j * np.pi * frequency / gains.fref)
    return gains.alpha_units + gains.rho_units * inverse / (1.0 - inverse)


def dco_response(frequency, gains):
    """DCO phase at the FREF edges in cycles per tracking unit of word, with latency and hold."""
    # A word computed from the PHE sampled at edge k acts from k + latency for one reference cycle, so it
    # advances the phase seen at the next edges in the ratio of the overlap.
    frequency = _frequencies(frequency, gains)
    inverse = np.exp(-2j * np.pi * frequency / gains.fref)
    whole, fraction = _delay(gains)
    hold = (1.0 - fraction) * inverse ** (whole + 1) + fraction * inverse ** (whole + 2)
    return gains.dco_gain * hold / (1.0 - inverse)


def open_loop(frequency, gains):
    """Open-loop gain L from PHE back to PHE."""
    return filter_response(frequency, gains) * dco_response(frequency, gains)


def closed_loop(frequency, gains):
    """Reference phase to output phase, L / (1 + L)."""
    loop = open_loop(frequency, gains)
    return loop / (1.0 + loop)


def dco_transfer(frequency, gains):
    """Phase source at the DCO to output phase, 1 / (1 + L)."""
    return 1.0 / (1.0 + open_loop(frequency, gains))


def tdc_transfer(frequency, gains):
    """TDC error in DCO cycles to output phase, L / (1 + L)."""
    return closed_loop(frequency, gains)


def word_transfer(frequency, gains):
    """Disturbance of the tracking word in units to output phase in DCO cycles."""
    return dco_response(frequency, gains) * dco_transfer(frequency, gains)


def _grid(gains):
    return gains.fref * np.logspace(math.log10(GRID_LOW), math.log10(0.5), GRID_POINTS)


def _falling_through(frequency, magnitude, level, gains, function):
    """First frequency at which a magnitude falls through a level, refined by bisection."""
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        return None
    first = int(below[0])
    if first == 0:
        raise ValueError(f"the response is already below {level:.3g} at {frequency[0]:.3g} Hz")
    low, high = frequency[first - 1], frequency[first]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(function(middle, gains)) < level:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bandwidth(gains):
    """-3 dB frequency of the closed loop in Hz."""
    frequency = _grid(gains)
    level = 1.0 / math.sqrt(2.0)
    found = _falling_through(frequency, np.abs(closed_loop(frequency, gains)), level, gains, closed_loop)
    if found is None:
        raise ValueError("the closed loop stays above -3 dB up to fref/2")
    return found


def crossover(gains):
    """Frequency at which the open-loop gain falls through one."""
    frequency = _grid(gains)
    found = _falling_through(frequency, np.abs(open_loop(frequency, gains)), 1.0, gains, open_loop)
    if found is None:
        raise ValueError("the open-loop gain stays above one up to fref/2")
    return found


def open_loop_phase(frequency, gains):
    """Unwrapped phase of L in degrees, continued from low frequency."""
    frequency = _frequencies(frequency, gains)
    if frequency.ndim != 1 or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequency must be one-dimensional and increasing")

    # Start from the lowest grid point, where only the integrators count
    grid = _grid(gains)
    points = np.concatenate((grid[grid < frequency[0]], frequency))
    phase = np.unwrap(np.angle(open_loop(points, gains)))
    integrators = 2 if gains.rho_units > 0.0 else 1
    start = -90.0 * integrators
    offset = 360.0 * round((math.degrees(phase[0]) - start) / 360.0)
    return np.degrees(phase[-frequency.size:]) - offset


def phase_margin(gains):
    """Phase margin in degrees at the open-loop unity gain."""
    frequency = crossover(gains)
    return 180.0 + float(open_loop_phase(np.array([frequency]), gains)[0])


def closed_loop_poles(gains):
    """Poles of the closed loop in z."""
    # Characteristic equation in w = 1/z, from (1 - w) (1 - w) + K w^(n+1) ((1-mu) + mu w) N_D(w) = 0
    whole, fraction = _delay(gains)
    hold = np.polynomial.Polynomial([0.0] * (whole + 1) + [1.0 - fraction, fraction])
    if gains.rho_units > 0.0:
        numerator = np.polynomial.Polynomial([gains.alpha_units, gains.rho_units - gains.alpha_units])
        denominator = np.polynomial.Polynomial([1.0, -2.0, 1.0])
    else:
        numerator = np.polynomial.Polynomial([gains.alpha_units])
        denominator = np.polynomial.Polynomial([1.0, -1.0])
    characteristic = denominator + gains.dco_gain * hold * numerator
    return 1.0 / characteristic.roots()


def stable(gains):
    """True when every closed-loop pole lies inside the unit circle."""
    return bool(np.all(np.abs(closed_loop_poles(gains)) < 1.0))


def step_response(gains, step, cycles):
    """Phase error at each FREF edge after a reference phase step of step DCO cycles at edge 0."""
    step = _finite("step", step)
    cycles = measure._count("cycles", cycles)
    whole, fraction = _delay(gains)
    lead = whole + 2

    # Run the difference equations with zero history
    error = np.zeros(cycles)
    word = np.zeros(cycles + lead)
    phase = 0.0
    integrator = 0.0
    for k in range(cycles):
        if k > 0:
            phase += gains.dco_gain * ((1.0 - fraction) * word[lead + k - whole - 1] + fraction * word[lead + k - whole - 2])
        error[k] = step - phase
        word[lead + k] = gains.alpha_units * error[k] + integrator
        integrator += gains.rho_units * error[k]
    return error


def settling(gains, step, cycles=400, band=0.1):
    """Settling time in seconds and undershoot as a fraction of the step, from the difference equations."""
    error = step_response(gains, step, cycles)
    times = np.arange(-1, cycles) / gains.fref
    result = measure.step_response(times, np.concatenate(([0.0], error)), step, 0.0, band)
    return result.settling_time, result.peak_error


def normalise(register, gain_code, fraction_bits):
    """Mantissa and signed shift that the normaliser gives a register gain, value = m * 2^(s - 3) units."""
    register = _register("gain register", register)
    code = max(_register("gain code", gain_code), 1)

    # Divide by the gain code as the logic does, by an integer reciprocal
    product = register * (2**18 // code)
    if product == 0:
        return 0, SHIFT_LOW

    # Round to four bits half up, then saturate
    # With 8-bit registers the product is never small enough for the logic's subnormal range.
    leading = product.bit_length() - 1
    if leading > 3:
        drop = leading - 3
        mantissa = (product + (1 << (drop - 1))) >> drop
    else:
        mantissa = product << (3 - leading)
    if mantissa > MANTISSA_HIGH:
        mantissa, leading = MANTISSA_LOW, leading + 1
    shift = leading - fraction_bits
    if shift > SHIFT_HIGH:
        return MANTISSA_HIGH, SHIFT_HIGH
    return mantissa, shift


def gain_value(mantissa, shift):
    """Tracking units of an encoded gain."""
    return mantissa * 2.0 ** (shift - 3)


def _register(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 255:
        raise ValueError(f"{name} must be a whole number from 0 to 255, not {value!r}")
    return int(value)


def gain_register(k_track_hz, fref=REFERENCE):
    """Gain register value that a measurement of k_track would give."""
    # Saturate at 1 and 255, as band search does, so a tracking unit outside the register's range gives the
    # loop gain that the logic would really apply.
    value = round(_finite("k_track_hz", k_track_hz, 0.0, strict=True) / fref * GAIN_SCALE)
    return min(max(value, 1), 255)


def applied_gains(alpha_register, rho_register, k_track_hz, fref=REFERENCE, latency=LOGIC_LATENCY, gain=None):
    """Gains as the logic applies them, from register values and the gain code it holds."""
    code = gain_register(k_track_hz, fref) if gain is None else _register("gain", gain)
    alpha = gain_value(*normalise(alpha_register, code, ALPHA_FRACTION))
    rho = gain_value(*normalise(rho_register, code, RHO_FRACTION))
    return LoopGains(alpha, rho, k_track_hz, fref, latency)
