"""Characterisation record tests"""

import json

import pytest

from model.record import Characterisation


def example(**changes):
    values = dict(
        corner="typical", process="tt", vdd=1.8, temp=27.0, ratio=20, fnom=1e9, max_step=1e-11,
        coarse_codes=[0, 39, 40, 41, 127], coarse_frequencies=[1.7e9, 1.01e9, 1.0e9, 0.99e9, 0.49e9],
        coarse=40, f_mid=0.998e9, k_coarse=11.4e6, k_track=0.63e6, k_dither=0.68e6,
        stage=16.4e-12, bins=[16e-12, 17e-12] * 55 + [16e-12], largest_bin=17.5e-12, tdc_offset=0.1,
        retimer_lag=6.2, flyback_delays=[0.8e-9 + 0.11e-9 * code for code in range(64)],
        disturbance_phase=[0.05, 0.35, 0.65, 0.95], disturbance=[-0.1e-12, -0.2e-12, -0.6e-12, -0.4e-12],
        skew_t_d=6.2e-9, divider_delay=90e-12, clock_to_d=250e-12,
        disturbance_falling=[0.1e-12, 0.2e-12, 0.5e-12, 0.4e-12], disturbance_clock=[0.0, 0.02e-12, 0.05e-12, -0.1e-12],
        dco_noise={}, cpu={"dco_coarse": 37.6})
    values.update(changes)
    return Characterisation(**values)


def test_a_record_survives_a_round_trip(tmp_path):
    print("saving and loading a record")
    record = example()
    record.save(tmp_path / "record.json")
    again = Characterisation.load(tmp_path / "record.json")
    assert again == record
    assert again.flyback_delays[63] == pytest.approx(0.8e-9 + 63 * 0.11e-9)
    assert again.disturbance[2] == pytest.approx(-0.6e-12)


def test_the_saved_file_holds_si_units(tmp_path):
    example().save(tmp_path / "record.json")
    data = json.loads((tmp_path / "record.json").read_text())
    assert data["k_track"] == pytest.approx(0.63e6)
    assert data["stage"] == pytest.approx(16.4e-12)


@pytest.mark.parametrize("name", ["k_dither", "flyback_delays", "disturbance_phase", "cpu"])
def test_a_missing_field_fails(tmp_path, name):
    print(f"loading a record without {name}")
    example().save(tmp_path / "record.json")
    data = json.loads((tmp_path / "record.json").read_text())
    del data[name]
    (tmp_path / "record.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match=name):
        Characterisation.load(tmp_path / "record.json")


@pytest.mark.parametrize("name, value", [
    ("k_track", "0.63 MHz"), ("k_track", None), ("stage", -16e-12), ("coarse", 40.5), ("ratio", True),
    ("bins", [16e-12, "x"]), ("flyback_delays", [1e-9] * 63), ("disturbance", [0.0] * 3),
    ("disturbance_phase", [0.35, 0.05, 0.65, 0.95]), ("coarse_codes", [0, 40, 39, 41, 127]),
    ("dco_noise", []), ("tdc_offset", float("nan")),
])
def test_a_garbled_field_fails(tmp_path, name, value):
    print(f"loading a record with {name} = {value!r}")
    example().save(tmp_path / "record.json")
    data = json.loads((tmp_path / "record.json").read_text())
    data[name] = value
    (tmp_path / "record.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Characterisation.load(tmp_path / "record.json")


def test_an_unknown_field_fails(tmp_path):
    example().save(tmp_path / "record.json")
    data = json.loads((tmp_path / "record.json").read_text())
    data["k_trak"] = 0.63e6
    (tmp_path / "record.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="k_trak"):
        Characterisation.load(tmp_path / "record.json")


def test_text_that_is_not_json_fails(tmp_path):
    (tmp_path / "record.json").write_text("{\"corner\": \"typical\",")
    with pytest.raises(ValueError):
        Characterisation.load(tmp_path / "record.json")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        Characterisation.load(tmp_path / "absent.json")


def test_an_invalid_record_is_not_saved(tmp_path):
    with pytest.raises(ValueError):
        example(k_dither=0.0).save(tmp_path / "record.json")
    assert not (tmp_path / "record.json").exists()


# Flyback delay ratios at the supply and temperature ends

ENDS = ("flyback_supply_low", "flyback_supply_high", "flyback_cold", "flyback_hot")


def test_a_record_without_the_flyback_ends_still_loads(tmp_path):
    print("loading a record written before the flyback ends were characterised")
    record = load_without(tmp_path, ENDS)
    assert all(getattr(record, name) == [] for name in ENDS)


def test_the_flyback_ends_survive_a_round_trip(tmp_path):
    ends = {name: [1.0 + 0.01 * k + 0.001 * code for code in range(64)] for k, name in enumerate(ENDS)}
    example(**ends).save(tmp_path / "record.json")
    again = Characterisation.load(tmp_path / "record.json")
    assert again.flyback_cold[10] == pytest.approx(1.03)
    assert again.flyback_supply_low[0] == pytest.approx(1.0)


def load_without(tmp_path, names):
    """Save the example record without the named fields and load it again."""
    example().save(tmp_path / "record.json")
    data = json.loads((tmp_path / "record.json").read_text())
    for name in names:
        del data[name]
    (tmp_path / "record.json").write_text(json.dumps(data))
    return Characterisation.load(tmp_path / "record.json")


def load_with(tmp_path, name, value):
    """Save the example record with one field replaced, and check that loading it fails on that field."""
    example().save(tmp_path / "record.json")
    data = json.loads((tmp_path / "record.json").read_text())
    data[name] = value
    (tmp_path / "record.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match=name):
        Characterisation.load(tmp_path / "record.json")


@pytest.mark.parametrize("value", [[1.1] * 63, [1.1] * 63 + [-1.0], [1.1] * 63 + ["x"], 1.1])
@pytest.mark.parametrize("name", ENDS)
def test_a_garbled_flyback_end_fails(tmp_path, name, value):
    load_with(tmp_path, name, value)


# Falling-edge bins, the lock point and the fast-reference frequency

LATER = ("bins_falling", "lock_units", "f_mid_fast_reference")


def test_a_record_without_the_later_fields_still_loads(tmp_path):
    record = load_without(tmp_path, LATER)
    assert record.bins_falling == [] and record.lock_units == 0.0 and record.f_mid_fast_reference == 0.0


def test_the_later_fields_survive_a_round_trip(tmp_path):
    falling = [18e-12, 15e-12] * 55 + [18e-12]
    example(bins_falling=falling, lock_units=23.4, f_mid_fast_reference=0.9975e9).save(tmp_path / "record.json")
    again = Characterisation.load(tmp_path / "record.json")
    assert again.bins_falling[1] == pytest.approx(15e-12) and again.bins[1] == pytest.approx(17e-12)
    assert again.lock_units == pytest.approx(23.4)
    assert again.f_mid_fast_reference == pytest.approx(0.9975e9)


@pytest.mark.parametrize("name, value", [
    ("bins_falling", [16e-12] * 110), ("bins_falling", [16e-12] * 110 + [-1e-12]), ("bins_falling", [16e-12] * 110 + ["x"]),
    ("lock_units", 64.5), ("lock_units", -0.5), ("lock_units", "23"), ("f_mid_fast_reference", -1.0),
    ("f_mid_fast_reference", float("nan")),
])
def test_a_garbled_later_field_fails(tmp_path, name, value):
    load_with(tmp_path, name, value)
