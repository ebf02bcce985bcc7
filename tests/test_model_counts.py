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


def test_difference_range_of_exact_counts():
    print("counts of 2035.24 and 2061.23 read 2035 or 2036 and 2061 or 2062: differences 25 to 27")
    assert calibration.difference_range(2035.24, 2061.23) == (25, 27)
    print("a count within the duty margin of a whole number may read one further")
    assert calibration.difference_range(2035.01, 2061.23) == (25, 28)
    assert calibration.difference_range(2035.24, 2060.99) == (24, 27)


@pytest.mark.parametrize("exact", [(2040.3, 2061.6), (2061.6, 2040.3)])
def test_difference_range_keeps_its_sign(exact):
    low, high = exact
    least, most = calibration.difference_range(low, high)
    print(f"low {low}, high {high}: differences {least} to {most}")
    assert (least, most) == ((20, 22) if high > low else (-22, -20))


@pytest.mark.parametrize("bad", [(float("nan"), 2061.0, 0.02), (2035.0, float("inf"), 0.02),
                                 (2035.0, 2061.0, -0.1), (2035.0, 2061.0, 0.5)])
def test_difference_range_refuses_garbled_input(bad):
    print(f"garbled counts or margin {bad} must raise")
    with pytest.raises(ValueError):
        calibration.difference_range(*bad)


def outcome_parameters(kv, f_mid=4e9):
    return {"kv_curve": linear(kv, f_mid), "n": N, "f_ref": F_REF, "vdd": 1.8}


def test_outcomes_inside_one_code():
    print("90 MHz/V: counts 2035.56 and 2060.44, differences 24 to 26, all code 3")
    reach = calibration.outcomes(outcome_parameters(90e6))
    assert reach["exact"] == pytest.approx(0.54 * 90e6 / counts.count_step_hz(1024, N, F_REF))
    assert (reach["least"], reach["most"]) == (24, 26)
    assert reach["codes"] == {3: [24, 25, 26]}


def test_outcomes_two_codes():
    print("95 MHz/V: counts 2034.87 and 2061.13 can differ by 28, which takes code 2")
    reach = calibration.outcomes(outcome_parameters(95e6))
    assert reach["codes"] == {3: [26, 27], 2: [28]}


def test_outcomes_across_a_threshold():
    print("a gain whose exact difference sits on the threshold 28 reaches codes 2 and 3")
    step = counts.count_step_hz(1024, N, F_REF)
    kv = 28.0 * step / 0.54
    reach = calibration.outcomes(outcome_parameters(kv, 4e9 + 0.3 * step))
    assert sorted(reach["codes"]) == [2, 3]
    assert reach["codes"][2][0] == 28 and reach["codes"][3][-1] == 27


def test_outcomes_that_can_fail_raise():
    print("a gain whose counts can differ by less than 12 raises, as CAL_FAIL would")
    with pytest.raises(ValueError):
        calibration.outcomes(outcome_parameters(40e6))


def test_adjacent_codes():
    print("adjacent codes of 0, 3 and 7")
    assert calibration.adjacent(0) == [0, 1]
    assert calibration.adjacent(3) == [2, 3, 4]
    assert calibration.adjacent(7) == [6, 7]
    with pytest.raises(ValueError):
        calibration.adjacent(8)
