"""Known answers for the count windows and the pump code choice"""
import pytest

from model import calibration, counts

N, F_REF = 32, 125e6


def linear(kv, f_mid=4e9, v_mid=0.85):
    volts = [0.4, 1.3]
    return {"vctrl": volts, "hz": [f_mid + kv * (v - v_mid) for v in volts]}


def test_target_counts():
    print("4.000 GHz counts 512 over 256 cycles and 1024 over 512")
    assert counts.count(4e9, 256, N, F_REF) == 512
    assert counts.count(4e9, 512, N, F_REF) == 1024
    assert counts.count(4e9, 1024, N, F_REF) == 2048


def test_one_count_is_7p8_mhz():
    print("one count at W = 256 is 7.8125 MHz")
    step = counts.count_step_hz(256, N, F_REF)
    assert step == pytest.approx(7.8125e6)
    assert counts.count(4e9 + step, 256, N, F_REF) == 513
    assert counts.count(4e9 + step - 1e3, 256, N, F_REF) == 512
    assert counts.count(4e9 - 1e3, 256, N, F_REF) == 511


def test_taps():
    print("taps 3 and 12 sit at 0.58 and 1.12 V, and tap 16 does not exist")
    assert counts.tap_voltage(3) == pytest.approx(0.58)
    assert counts.tap_voltage(12) == pytest.approx(1.12)
    with pytest.raises(ValueError):
        counts.tap_voltage(16)


def test_gain_counts_of_a_linear_curve():
    print("100 MHz/V: 2034 at tap 3 and 2061 at tap 12, code 3")
    low, high, difference = calibration.gain_counts(linear(100e6), N, F_REF)
    assert (low, high, difference) == (2034, 2061, 27)
    assert calibration.icp_code(difference) == 3


def test_table_edges():
    print("threshold edges of the ICP table, and a table that does not fall")
    assert calibration.icp_code(41) == 0
    assert calibration.icp_code(40) == 1
    assert calibration.icp_code(17) == 6
    assert calibration.icp_code(16) == 7
    with pytest.raises(ValueError):
        calibration.icp_code(30, (41, 33, 33, 24, 22, 19, 17))


@pytest.mark.parametrize("order", [(70e6, 140e6), (140e6, 70e6)])
def test_code_falls_as_gain_rises(order):
    print(f"gains {order[0] / 1e6:.0f} and {order[1] / 1e6:.0f} MHz/V: the higher gain takes the lower code")
    codes = {kv: calibration.icp_code(calibration.gain_counts(linear(kv), N, F_REF)[2]) for kv in order}
    assert codes[140e6] < codes[70e6]


def test_curve_must_cover_both_taps():
    print("a tuning curve that stops short of tap 12 must raise")
    with pytest.raises(ValueError):
        calibration.gain_counts({"vctrl": [0.4, 1.0], "hz": [3.95e9, 4.02e9]}, N, F_REF)


def test_taps_scale_with_the_supply():
    print("the DAC string is ratiometric: tap 12 is 1.120 V at 1.8 V, 1.064 V at 1.71 V, 1.176 V at 1.89 V")
    from model import counts
    assert counts.tap_voltage(12) == pytest.approx(1.12)
    assert counts.tap_voltage(12, 1.71) == pytest.approx(1.064)
    assert counts.tap_voltage(12, 1.89) == pytest.approx(1.176)
    assert counts.tap_position(1.064, 1.71) == pytest.approx(12.0)
    assert counts.tap_position(1.12, 1.71) != pytest.approx(12.0)
