"""Edge-by-edge loop model"""

import bisect
import heapq
import math

import numpy as np

STAGES = 112
COUNT_MODULUS = 64
DIVIDE = 4
TRACK_MID = 32
TRACK_UNITS = 63
COARSE_CODES = 128
DELAY_CODES = 64
FRACTION_STEPS = 8

# Extrapolated history kept before the start, in DCO periods
# The TDC looks back over 112 stages plus its insertion delay, which is under two periods at every corner.
HISTORY_PERIODS = 6

RECORD_FIELDS = ("ratio", "coarse_codes", "coarse_frequencies", "coarse", "f_mid", "k_track", "k_dither", "stage",
                 "bins", "tdc_offset", "retimer_lag", "divider_delay", "flyback_delays", "disturbance_phase",
                 "disturbance", "disturbance_falling", "disturbance_clock")


def _number(name, value):
    if value is None or isinstance(value, (bool, str, bytes)):
        raise ValueError(f"record {name} is missing or not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"record {name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"record {name} is not finite")
    return number


def _array(name, values, minimum=1):
    if values is None or isinstance(values, (str, bytes)):
        raise ValueError(f"record {name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"record {name} holds a value that is not a number") from error
    if array.ndim != 1 or array.size < minimum or not np.all(np.isfinite(array)):
        raise ValueError(f"record {name} must hold at least {minimum} finite values")
    return array


def _whole(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, not {value!r}")
    return int(value)


class DcoTable:
    """DCO period against coarse code, tracking units and dither bit, from the record."""

    def __init__(self, record):
        codes = _array("coarse_codes", record.coarse_codes, 2)
        frequencies = _array("coarse_frequencies", record.coarse_frequencies, 2)
        if codes.size != frequencies.size:
            raise ValueError("record coarse_codes and coarse_frequencies differ in length")
        if np.any(np.diff(codes) <= 0) or np.any(frequencies <= 0):
            raise ValueError("record coarse codes must increase and their frequencies be positive")
        if np.any(np.diff(frequencies) >= 0):
            raise ValueError("record coarse frequencies must fall as the code rises")
        self.codes = codes
        self.periods = 1.0 / frequencies
        self.coarse = _whole("record coarse", record.coarse, 0, COARSE_CODES - 1)
        self.f_mid = _number("f_mid", record.f_mid)
        self.k_track = _number("k_track", record.k_track)
        self.k_dither = _number("k_dither", record.k_dither)
        if self.f_mid <= 0 or self.k_track <= 0 or self.k_dither <= 0:
            raise ValueError("record f_mid, k_track and k_dither must be positive")

        # Scale the bank sweep to the whole top level at the chosen code
        self.scale = (1.0 / self.f_mid) / self._bank_period(self.coarse)

        # A varactor adds a fixed capacitance, so its step is fixed in period, not in frequency
        self.unit_period = self.k_track / self.f_mid**2
        self.dither_period = self.k_dither / self.f_mid**2

        self._cache = {}

    def _bank_period(self, coarse):
        return float(np.interp(coarse, self.codes, self.periods))

    def period(self, coarse, units, dither):
        key = (coarse, units, dither)
        if key not in self._cache:
            self._cache[key] = (self.scale * self._bank_period(coarse) + (units - TRACK_MID) * self.unit_period
                                + dither * self.dither_period)
        return self._cache[key]


class EdgeModel:
    """CKV edges, TDC word, retimed count and dither path, stepped edge by edge."""

    def __init__(self, record, ratio=None, seed=0, frequency_offset=0.0, frequency_drift=0.0, retimer_extra=0,
                 lag=None, period_jitter=0.0, start_time=0.0, duty=0.5):
        missing = [name for name in RECORD_FIELDS if not hasattr(record, name)]
        if missing:
            raise ValueError("record lacks " + ", ".join(missing))
        self.record = record
        self.dco = DcoTable(record)
        self.ratio = _whole("ratio", record.ratio if ratio is None else ratio, 1, 63)

        # TDC taps, q[0] newest
        self.stage = _number("stage", record.stage)
        bins = _array("bins", record.bins, 0)
        if self.stage <= 0 or np.any(bins <= 0):
            raise ValueError("record stage and bins must be positive")
        self.taps = self._taps(bins)

        # A CKV falling edge runs down the chain on bins of its own, where the record holds them
        falling = getattr(record, "bins_falling", None)
        if falling is None or (isinstance(falling, (list, tuple)) and not falling):
            self.taps_falling = self.taps
        else:
            falling = _array("bins_falling", falling, 1)
            if falling.size != bins.size or np.any(falling <= 0):
                raise ValueError("record bins_falling must hold as many positive bins as bins")
            self.taps_falling = self._taps(falling)
        # The offset is taken within half a cycle either way, as the retimer lag was measured from it
        self.tdc_offset = _number("tdc_offset", record.tdc_offset)
        self.tdc_delay = ((self.tdc_offset + 0.5) % 1.0 - 0.5) / self.dco.f_mid

        # Flyback line and dither disturbance
        self.divider_delay = _number("divider_delay", record.divider_delay)
        self.flyback = _array("flyback_delays", record.flyback_delays, DELAY_CODES)
        if self.flyback.size != DELAY_CODES or np.any(self.flyback < 0):
            raise ValueError(f"record flyback_delays must hold {DELAY_CODES} delays of at least 0")
        self.disturbance_phase = _array("disturbance_phase", record.disturbance_phase, 1)
        tables = {"rise": _array("disturbance", record.disturbance, 1),
                  "fall": _array("disturbance_falling", record.disturbance_falling, 1),
                  "clock": _array("disturbance_clock", record.disturbance_clock, 1)}
        if any(table.size != self.disturbance_phase.size for table in tables.values()):
            raise ValueError("record disturbance tables and disturbance_phase differ in length")
        if np.any(self.disturbance_phase < 0) or np.any(self.disturbance_phase >= 1) or np.any(np.diff(self.disturbance_phase) <= 0):
            raise ValueError("record disturbance_phase must increase within [0, 1)")

        # Wrap each table once, so a lookup needs no modulo of the index
        phases = self.disturbance_phase.tolist()
        self._phases = [phases[-1] - 1.0] + phases + [phases[0] + 1.0]
        self._tables = {}
        for kind, table in tables.items():
            values = table.tolist()
            self._tables[kind] = [values[-1]] + values + [values[0]]
        self.flyback_list = self.flyback.tolist()

        # Hooks
        self.frequency_offset = float(frequency_offset)
        self.frequency_drift = float(frequency_drift)
        self.retimer_extra = retimer_extra
        self.lag = _number("retimer_lag", record.retimer_lag) if lag is None else float(lag)
        self.period_jitter = float(period_jitter)
        if self.period_jitter < 0:
            raise ValueError("period_jitter must not be negative")
        self.duty = float(duty)
        if not 0.0 < self.duty < 1.0:
            raise ValueError("duty must lie between 0 and 1")
        self.random = np.random.default_rng(seed)
        self.seed = seed

        # Start at a rising edge, the tracking word at mid-range and the modulator cleared
        self.start_time = float(start_time)
        self.time = self.start_time
        self.phase = 0.0
        self.rises = 0
        self.falls = 0
        self.start_count = 0
        self.divider = DIVIDE
        self.accumulator = 0
        self.held_fraction = 0
        self.dither = 0
        self.coarse = self.dco.coarse
        self.units = TRACK_MID
        self.fraction = 0
        self.delay = DELAY_CODES // 2
        self.pending = []
        self._reset_edges()

    def _taps(self, bins):
        """Delay from tap 0 to every tap, the stage delay standing in past the bins."""
        steps = np.concatenate((bins[:STAGES - 1], np.full(max(0, STAGES - 1 - bins.size), self.stage)))
        return np.concatenate(([0.0], np.cumsum(steps)))

    # Edge lists

    def _reset_edges(self):
        """Clear the edge lists and extrapolate the history before the present."""
        rate = self._rate()
        fraction = self.phase - math.floor(self.phase)
        last_rise = self.time - fraction / rate
        last_fall = self.time - ((fraction - self.duty) % 1.0) / rate
        self._rising = [last_rise - k / rate for k in range(HISTORY_PERIODS, -1, -1)]
        self._falling = [last_fall - k / rate for k in range(HISTORY_PERIODS, -1, -1)]
        self._history = HISTORY_PERIODS + 1
        self._updates, self._levels = [], []
        self._first_dither = self.dither
        self.rises = math.floor(self.phase)
        self.falls = math.floor(self.phase - self.duty)

    @property
    def rising_edges(self):
        return np.array(self._rising[self._history:])

    @property
    def falling_edges(self):
        return np.array(self._falling[self._history:])

    @property
    def dither_updates(self):
        return np.array(self._updates)

    def dither_mean(self, start, stop):
        """Time average of d over a window of generated time."""
        if not self.start_time <= start < stop <= self.time:
            raise ValueError(f"window {start} to {stop} is outside the generated run")
        times = np.array([self.start_time] + self._updates + [self.time])
        levels = np.array([self._first_dither] + self._levels, dtype=float)
        overlap = np.clip(np.minimum(times[1:], stop) - np.maximum(times[:-1], start), 0.0, None)
        return float(np.dot(levels, overlap) / (stop - start))

    # DCO

    def frequency(self, coarse, units, dither=0):
        """Static DCO frequency in Hz, without the hooks."""
        return 1.0 / self.dco.period(coarse, units, dither)

    def _rate(self):
        rate = (1.0 / self.dco.period(self.coarse, self.units, self.dither) + self.frequency_offset
                + self.frequency_drift * (self.time - self.start_time))
        if rate <= 0:
            raise ValueError("the DCO frequency with the offset and drift hooks is not positive")
        return rate

    def set_controls(self, coarse, units, fraction, delay, time=None):
        """Apply new DCO and flyback controls from the given time, or from the present."""
        if time is not None:
            self.run_until(time)
        self.coarse = _whole("coarse", coarse, 0, COARSE_CODES - 1)
        self.units = _whole("units", units, 0, TRACK_UNITS)
        self.fraction = _whole("fraction", fraction, 0, FRACTION_STEPS - 1)
        self.delay = _whole("delay", delay, 0, DELAY_CODES - 1)

    # Dither path

    def landing_phase(self, delay, frequency=None):
        """Where in the ring's cycle a CKD edge lands at a delay code, counted from the CKV rise that clocks the divider."""
        frequency = self.dco.f_mid if frequency is None else frequency
        return ((self.divider_delay + self.flyback_list[_whole("delay", delay, 0, DELAY_CODES - 1)]) * frequency) % 1.0

    def disturbance_at(self, phase, kind="rise"):
        """CKV phase step in seconds of a CKD edge landing at a phase of the ring's cycle.

        kind is rise or fall for a change of d, beyond the step of the clock edge itself, or clock for that step.
        """
        if kind not in self._tables:
            raise ValueError(f"kind must be rise, fall or clock, not {kind!r}")
        phase %= 1.0
        points, values = self._phases, self._tables[kind]
        i = bisect.bisect_right(points, phase)
        share = (phase - points[i - 1]) / (points[i] - points[i - 1])
        return values[i - 1] + share * (values[i] - values[i - 1])

    def _clock_modulator(self):
        """One CKD rising edge: the modulator's carry becomes d, and a change of d disturbs the ring. True when d changed."""
        # f is registered on CKD before it is summed, so a new word takes one CKD period to reach d
        total = self.accumulator + self.held_fraction
        self.held_fraction = self.fraction
        self.accumulator = total % FRACTION_STEPS
        carry = total // FRACTION_STEPS
        landing = self.phase - math.floor(self.phase)
        step = self.disturbance_at(landing, "clock")
        changed = carry != self.dither
        if changed:
            step += self.disturbance_at(landing, "rise" if carry > self.dither else "fall")
            self.dither = carry
            self._updates.append(self.time)
            self._levels.append(carry)
        self.phase -= step * self._rate()
        return changed

    # Stepping

    def run_until(self, time):
        """Generate CKV edges and dither updates up to a time, with the controls as they are."""
        time = float(time)
        if not math.isfinite(time):
            raise ValueError("time is not finite")

        # Hold the rate between changes of d, unless the drift or jitter hook moves it every edge
        varying = bool(self.frequency_drift or self.period_jitter)
        rising, falling, pending = self._rising, self._falling, self.pending
        while True:
            rate = self._rate()
            period = 1.0 / rate
            while True:
                now, phase = self.time, self.phase
                rise_at = now + max(0.0, self.rises + 1 - phase) * period
                fall_at = now + max(0.0, self.falls + 1 + self.duty - phase) * period
                clock_at = pending[0] if pending else math.inf
                event = min(rise_at, fall_at, clock_at)
                if event > time:
                    if time > now:
                        self.phase = phase + (time - now) * rate
                        self.time = time
                    return
                self.phase = phase + (event - now) * rate
                self.time = event

                # Rising edge, counter and divider
                if event == rise_at:
                    self.rises += 1
                    rising.append(event)
                    self.divider -= 1
                    if self.divider == 0:
                        self.divider = DIVIDE
                        heapq.heappush(pending, event + self.divider_delay + self.flyback_list[self.delay])
                    if self.period_jitter:
                        self.phase += self.random.normal(0.0, self.period_jitter) * rate
                elif event == fall_at:
                    self.falls += 1
                    falling.append(event)
                else:
                    heapq.heappop(pending)
                    if self._clock_modulator():
                        break
                if varying:
                    break

    def _edges_after(self, edges, time, count):
        """The first count edges of a list after a time, generating them as needed."""
        while True:
            position = bisect.bisect_right(edges, time)
            if len(edges) - position >= count:
                return edges[position:position + count]
            self.run_until(max(self.time, time) + 1.0 / self._rate())

    def _level(self, times, fall_times=None):
        """CKV level seen at each view, rises looked for before times and falls before fall_times.

        A view reads high when the last rise arrives after the last fall, each late by its own delay.
        """
        times = np.asarray(times, dtype=float)
        fall_times = times if fall_times is None else np.asarray(fall_times, dtype=float)
        earliest = float(min(np.min(times), np.min(fall_times)))
        latest = float(max(np.max(times), np.max(fall_times)))
        if latest > self.time:
            self.run_until(latest)
        if earliest < max(self._rising[0], self._falling[0]):
            raise ValueError("a TDC or retimer view reaches before the model's history")

        # Look only at the edges near the views
        rising = np.array(self._rising[max(0, bisect.bisect_right(self._rising, earliest) - 1):])
        falling = np.array(self._falling[max(0, bisect.bisect_right(self._falling, earliest) - 1):])
        last_rise = np.searchsorted(rising, times, side="right") - 1
        last_fall = np.searchsorted(falling, fall_times, side="right") - 1
        return rising[last_rise] - times > falling[last_fall] - fall_times

    # Phase detector views

    def tdc_word(self, fref_time):
        """q[111:0] as the TDC captures it at a FREF rising edge, bit i holding q[i]."""
        view = float(fref_time) - self.tdc_delay
        levels = self._level(view - self.taps, view - self.taps_falling)
        return sum(1 << int(i) for i in np.flatnonzero(levels))

    def retimed_count(self, fref_time, extra=None):
        """cv as the retimer captures it after a FREF rising edge."""
        # The retimer sees CKV lag TDC stages sooner than tap 0 does
        extra = self.retimer_extra if extra is None else extra
        extra = _whole("extra", extra, -1, 1)
        view = self.tdc_delay - self.lag * self.stage
        second = self._edges_after(self._falling, float(fref_time) - view, 2)[1]
        generated = bisect.bisect_right(self._rising, second) - self._history
        return int(self.start_count + generated + extra) % COUNT_MODULUS

    # State

    def state(self):
        """Everything needed to continue this run, or to start a transistor run from it."""
        return {
            "time": self.time, "phase": self.phase - math.floor(self.phase),
            "count": (self.start_count + len(self._rising) - self._history) % COUNT_MODULUS,
            "divider": self.divider, "accumulator": self.accumulator, "held_fraction": self.held_fraction,
            "dither": self.dither, "coarse": self.coarse, "units": self.units, "fraction": self.fraction,
            "delay": self.delay, "pending": [edge - self.time for edge in sorted(self.pending)],
            "frequency": self._rate(), "seed": self.seed,
        }

    @classmethod
    def from_state(cls, record, state, **options):
        """A model that continues from a state, with the same hooks given as options."""
        options.setdefault("seed", state.get("seed", 0))
        model = cls(record, start_time=state["time"], **options)
        model.coarse, model.units = state["coarse"], state["units"]
        model.fraction, model.delay = state["fraction"], state["delay"]
        model.dither, model.accumulator = state["dither"], state["accumulator"]
        model.held_fraction, model.divider = state["held_fraction"], state["divider"]
        model.set_controls(model.coarse, model.units, model.fraction, model.delay)
        model.phase = float(state["phase"])
        model.start_count = int(state["count"])
        model.pending = [model.time + float(delay) for delay in state["pending"]]
        heapq.heapify(model.pending)
        model._reset_edges()
        return model
