"""Known answers for the temperature sweep in lock without the tracker"""
import pytest

from model import temperature


def linear(kv=100e6):
    volts = [0.4, 1.3]
    return {"vctrl": volts, "hz": [4e9 + kv * (v - 0.85) for v in volts]}


@pytest.mark.parametrize("drift", [-190e3, 190e3])
def test_small_drift_stays_inside(drift):
    print(f"{drift / 1e3:+.0f} kHz/K over 165 K moves VCTRL 0.3135 V either way from 0.85 V")
    result = temperature.sweep(linear(), drift, (0.85, 0.85))
    assert result["vctrl_max"] == pytest.approx(0.85 + 0.3135, rel=1e-6)
    assert result["vctrl_min"] == pytest.approx(0.85 - 0.3135, rel=1e-6)
    assert (result["tap_min"], result["tap_max"]) == (2, 13)
    assert result["inside"]


def test_large_drift_leaves_the_taps():
    print("-400 kHz/K runs past both ends of the DAC")
    result = temperature.sweep(linear(), -400e3, (0.85, 0.85))
    assert (result["tap_min"], result["tap_max"]) == (0, 15)
    assert not result["inside"]


def test_lock_range_widens_the_sweep():
    print("a lock range of 0.7 to 1.0 V widens the sweep by 0.15 V each way")
    narrow = temperature.sweep(linear(), -100e3, (0.85, 0.85))
    wide = temperature.sweep(linear(), -100e3, (0.7, 1.0))
    assert wide["vctrl_max"] == pytest.approx(narrow["vctrl_max"] + 0.15, rel=1e-6)
    assert wide["vctrl_min"] == pytest.approx(narrow["vctrl_min"] - 0.15, rel=1e-6)


def test_tracking_error():
    print("ramp lag r / (K_a f_out)")
    assert temperature.tracking_error(2e9, 3e13, 4e9) == pytest.approx(2e9 / (3e13 * 4e9))
