"""Parked code at the supply and temperature ends"""

from types import SimpleNamespace

import numpy as np
import pytest

from benches import logic
from model.closed_loop import Result

PARKED = 10
NOISIEST = 13


def record(**ends):
    """A record at 1 GHz whose code k lands 0.1 k periods after code 0, code 10 on the CKV rise."""
    tables = {name: [1.0] * 64 for _, name in logic.FLYBACK_ENDS}
    tables.update(ends)
    return SimpleNamespace(ratio=20, divider_delay=0.0, flyback_delays=[1e-9 + 0.1e-9 * k for k in range(64)],
                           **tables)


def cold_start(parked=PARKED, noisiest=NOISIEST, failed=False):
    """A cold start whose calibration swept every code, with the noise largest at one code, then parked."""
    sweep = np.repeat(np.arange(64), 24)
    cycles = sweep.size + 8
    delay = np.concatenate((sweep, np.full(8, parked)))
    state = np.concatenate((np.full(sweep.size, logic.CALIBRATION_STATE), np.full(8, logic.TRACKING)))
    phe = np.where(delay == noisiest, 0.2, 0.01)
    status = np.full(cycles, logic.DONE | (logic.FAILED if failed else 0))
    flags = np.zeros(cycles, dtype=bool)
    result = Result(time=np.arange(cycles) * 20e-9, phe=phe, phe_valid=~flags, lock=~flags, loss=flags,
                    status=status, state=state, coarse=np.zeros(cycles, dtype=int), word=np.zeros(cycles),
                    delay=delay, edges=np.array([]), reads={}, snapshots={}, control_glitches=0, cpu=0.0)
    return SimpleNamespace(results=[result])


def test_distances_at_known_ends():
    print("parked code on the CKV rise, noisiest code 0.3 period later, each end moving the parked code")
    distances = logic.end_distances(record(flyback_supply_low=[1.05] * 64, flyback_supply_high=[0.97] * 64,
                                           flyback_hot=[1.02] * 64), PARKED, NOISIEST)

    # A ratio applied with the wrong sense gives 0.4 at 1.71 V, and twice the change gives 0.1
    assert distances["nominal"] == pytest.approx(0.3)
    assert distances["1.71 V"] == pytest.approx(0.2)
    assert distances["1.89 V"] == pytest.approx(0.36)
    assert distances["-40 C"] == pytest.approx(0.3)
    assert distances["125 C"] == pytest.approx(0.26)


def test_the_noisiest_phase_stays_at_nominal():
    print("a ratio that only moves the noisiest code leaves every distance at nominal")
    ratios = [1.0] * 64
    ratios[NOISIEST] = 1.2
    distances = logic.end_distances(record(flyback_cold=ratios), PARKED, NOISIEST)
    assert distances["-40 C"] == pytest.approx(0.3)


@pytest.mark.parametrize("ends, nearest", [
    ({"flyback_supply_low": [1.05] * 64, "flyback_hot": [1.01] * 64}, "1.71 V"),
    ({"flyback_supply_low": [1.01] * 64, "flyback_hot": [1.05] * 64}, "125 C"),
])
def test_the_case_fails_at_the_nearest_end_in_either_order(ends, nearest):
    case = logic.supply_temperature_ends(record(**ends), cold_start())
    with pytest.raises(logic.CaseFailure, match=f"0.200 period from the noisiest code {NOISIEST} at {nearest} "):
        case.check([])


def test_the_case_passes_and_prints_every_end():
    case = logic.supply_temperature_ends(record(flyback_supply_low=[1.02] * 64, flyback_supply_high=[0.98] * 64),
                                         cold_start())
    text = case.check([])
    print(text)
    assert case.name == "parked code at the supply and temperature ends"
    assert f"code {PARKED} from the noisiest code {NOISIEST}" in text
    for label in ("nominal 0.300", "1.71 V 0.260", "1.89 V 0.340", "-40 C 0.300", "125 C 0.300"):
        assert label in text


@pytest.mark.parametrize("ratios", [None, [], [1.0] * 63])
def test_the_case_fails_on_a_record_without_an_end(ratios):
    print(f"a record whose flyback_hot is {ratios!r}")
    broken = record()
    if ratios is None:
        del broken.flyback_hot
    else:
        broken.flyback_hot = ratios
    case = logic.supply_temperature_ends(broken, cold_start())
    with pytest.raises(logic.CaseFailure, match="flyback_hot"):
        case.check([])


def test_the_case_fails_while_the_cold_start_does_not_park():
    case = logic.supply_temperature_ends(record(), cold_start(failed=True))
    with pytest.raises(logic.CaseFailure, match="did not park"):
        case.check([])
    unrun = logic.supply_temperature_ends(record(), SimpleNamespace(results=[]))
    with pytest.raises(logic.CaseFailure, match="did not run"):
        unrun.check([])


# Ring-shaped noise curve
def disturbed(clock, rise=None, fall=None):
    """The record above with disturbance tables on eight phases of the ring's cycle."""
    broken = record()
    broken.disturbance_phase = [k / 8 for k in range(8)]
    broken.disturbance_clock = clock
    broken.disturbance = rise or [0.0] * 8
    broken.disturbance_falling = fall or [0.0] * 8
    return broken


def test_the_noise_curve_peaks_where_the_ring_is_most_disturbed():
    print("a clock disturbance of 1 ps at phase 0.25 and 0.5 ps at 0.75; code k lands at 0.1 k")
    clock = [0.0, 0.0, 1e-12, 0.0, 0.0, 0.0, 0.5e-12, 0.0]
    jitter = np.asarray(logic.ring_shaped_jitter(disturbed(clock)))
    assert jitter.size == 64
    assert jitter.max() == pytest.approx(logic.JITTER_PEAK)

    # Codes 2 and 3 land either side of the 1 ps point, code 7 the same way from the 0.5 ps point
    assert jitter[2] == pytest.approx(logic.JITTER_PEAK)
    assert jitter[3] == pytest.approx(logic.JITTER_PEAK)
    assert jitter[7] == pytest.approx(0.5 * logic.JITTER_PEAK)
    assert jitter[5] == pytest.approx(0.0, abs=1e-18)


def test_a_change_of_d_counts_half_each_way():
    rise = [0.0, 0.0, 2e-12, 0.0, 0.0, 0.0, 0.0, 0.0]
    fall = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 2e-12, 0.0]
    jitter = np.asarray(logic.ring_shaped_jitter(disturbed([0.0] * 8, rise, fall)))
    assert jitter[np.argmin(np.abs(np.mod(np.arange(64) * 0.1, 1.0) - 0.25))] == pytest.approx(logic.JITTER_PEAK)
    assert jitter[np.argmin(np.abs(np.mod(np.arange(64) * 0.1, 1.0) - 0.75))] == pytest.approx(logic.JITTER_PEAK)


def test_a_record_without_disturbance_cannot_shape_the_curve():
    with pytest.raises(logic.CaseFailure, match="all zero"):
        logic.ring_shaped_jitter(disturbed([0.0] * 8))
    with pytest.raises(AttributeError):
        logic.ring_shaped_jitter(record())


def test_the_ring_shaped_case_judges_its_own_calibration(monkeypatch):
    jobs = []
    monkeypatch.setattr(logic, "quiet", lambda record: record)
    monkeypatch.setattr(logic, "calibration_job", lambda record, jitter: jobs.append(jitter) or "job")
    clock = [0.0, 0.0, 1e-12, 0.0, 0.0, 0.0, 0.5e-12, 0.0]
    shaped = disturbed(clock)
    shaped.flyback_supply_low = [1.05] * 64
    case = logic.ring_shaped_ends("typical", shaped)
    assert case.name == "parked code at the line's ends, ring-shaped noise typical"
    assert jobs[0] == logic.ring_shaped_jitter(shaped)

    with pytest.raises(logic.CaseFailure, match="0.200 period from the noisiest code 13 at 1.71 V"):
        case.check([cold_start().results[0]])
    with pytest.raises(logic.CaseFailure, match="failure flagged"):
        case.check([cold_start(failed=True).results[0]])
    shaped.flyback_supply_low = [1.02] * 64
    assert "1.71 V 0.260" in case.check([cold_start().results[0]])
