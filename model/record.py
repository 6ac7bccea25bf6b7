"""Characterisation record"""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path


@dataclass
class Characterisation:
    """Block figures measured on transistors at one corner, in SI units."""

    corner: str
    process: str
    vdd: float
    temp: float
    ratio: int
    fnom: float
    max_step: float
    coarse_codes: list
    coarse_frequencies: list
    coarse: int
    f_mid: float
    k_coarse: float
    k_track: float
    k_dither: float
    stage: float
    bins: list
    largest_bin: float
    tdc_offset: float
    retimer_lag: float
    flyback_delays: list
    disturbance_phase: list
    disturbance: list
    skew_t_d: float
    divider_delay: float = 0.0
    clock_to_d: float = 0.0
    disturbance_falling: list = field(default_factory=list)
    disturbance_clock: list = field(default_factory=list)
    flyback_supply_low: list = field(default_factory=list)
    flyback_supply_high: list = field(default_factory=list)
    flyback_cold: list = field(default_factory=list)
    flyback_hot: list = field(default_factory=list)
    dco_noise: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)
    bins_falling: list = field(default_factory=list)
    lock_units: float = 0.0
    f_mid_fast_reference: float = 0.0

    def save(self, path):
        check(self)
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from error
        if not isinstance(data, dict):
            raise ValueError(f"{path} does not hold one record")
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in data and name not in OPTIONAL]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise ValueError(f"{path}: " + "; ".join(filter(None, [
                "missing " + ", ".join(missing) if missing else "",
                "unknown " + ", ".join(unknown) if unknown else ""])))
        record = cls(**data)
        check(record)
        return record


# Field kinds
TEXT = ("corner", "process")
WHOLE = ("ratio", "coarse")
NUMBERS = ("vdd", "temp", "fnom", "max_step", "f_mid", "k_coarse", "k_track", "k_dither", "stage", "largest_bin",
           "tdc_offset", "retimer_lag", "skew_t_d", "divider_delay", "clock_to_d", "lock_units", "f_mid_fast_reference")
POSITIVE = ("vdd", "fnom", "max_step", "f_mid", "k_coarse", "k_track", "k_dither", "stage", "largest_bin")
FLYBACK_ENDS = ("flyback_supply_low", "flyback_supply_high", "flyback_cold", "flyback_hot")
SERIES = ("coarse_frequencies", "bins", "bins_falling", "flyback_delays", "disturbance_phase", "disturbance", "disturbance_falling",
          "disturbance_clock") + FLYBACK_ENDS

# Fields that older records lack
OPTIONAL = FLYBACK_ENDS + ("bins_falling", "lock_units", "f_mid_fast_reference")


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"record field {name} is not a finite number: {value!r}")
    return float(value)


def check(record):
    """Raise ValueError on any field of the wrong kind or out of its range."""
    for name in TEXT:
        if not isinstance(getattr(record, name), str) or not getattr(record, name):
            raise ValueError(f"record field {name} is not a name")
    for name in WHOLE:
        value = getattr(record, name)
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"record field {name} is not a whole number: {value!r}")
    for name in NUMBERS:
        _finite(name, getattr(record, name))
    for name in POSITIVE:
        if getattr(record, name) <= 0:
            raise ValueError(f"record field {name} must be positive")
    for name in SERIES:
        values = getattr(record, name)
        if not isinstance(values, list):
            raise ValueError(f"record field {name} is not a list")
        for value in values:
            _finite(name, value)

    # Coarse sweep
    codes = record.coarse_codes
    if not isinstance(codes, list) or any(isinstance(code, bool) or not isinstance(code, int) for code in codes):
        raise ValueError("record field coarse_codes is not a list of whole numbers")
    if len(codes) < 2 or len(codes) != len(record.coarse_frequencies):
        raise ValueError("record coarse_codes and coarse_frequencies must hold the same number of points, at least 2")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("record coarse_codes must increase")
    if not 0 <= record.coarse <= 127:
        raise ValueError("record coarse code lies outside 0 to 127")

    # Lengths and signs that the model relies on
    if any(value <= 0 for value in record.bins) or any(value <= 0 for value in record.flyback_delays):
        raise ValueError("record bins and flyback delays must be positive")
    if any(value <= 0 for value in record.bins_falling):
        raise ValueError("record bins_falling must be positive")
    if record.bins_falling and len(record.bins_falling) != len(record.bins):
        raise ValueError("record bins_falling must hold as many bins as bins, or none")
    if not 0 <= record.lock_units <= 63:
        raise ValueError("record lock_units lies outside the tracking bank's 0 to 63 units")
    if record.f_mid_fast_reference < 0:
        raise ValueError("record f_mid_fast_reference must not be negative")
    if len(record.flyback_delays) != 64:
        raise ValueError(f"record holds {len(record.flyback_delays)} flyback delays, 64 needed")
    for name in FLYBACK_ENDS:
        ratios = getattr(record, name)
        if ratios and (len(ratios) != 64 or any(value <= 0 for value in ratios)):
            raise ValueError(f"record field {name} must hold 64 positive delay ratios, or none")
    if len(record.disturbance) != len(record.disturbance_phase) or not record.disturbance:
        raise ValueError("record disturbance and disturbance_phase must hold the same number of points, at least 1")
    for name in ("disturbance_falling", "disturbance_clock"):
        if getattr(record, name) and len(getattr(record, name)) != len(record.disturbance_phase):
            raise ValueError(f"record {name} must match disturbance_phase in length")
    phases = record.disturbance_phase
    if any(not 0 <= phase < 1 for phase in phases) or any(b <= a for a, b in zip(phases, phases[1:])):
        raise ValueError("record disturbance_phase must increase within [0, 1)")
    if not isinstance(record.dco_noise, dict) or not isinstance(record.cpu, dict):
        raise ValueError("record fields dco_noise and cpu must be tables")
    for name, seconds in record.cpu.items():
        _finite(f"cpu {name}", seconds)
