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
