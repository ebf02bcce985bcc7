"""Known answers for the gain spread, band span, tracking range, its budget and margin, and loaded Q"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from osc_measure import (MeasureError, band_spans, gain_spread, loaded_q, reference_drift,  # noqa: E402
                         tracking_budget, tracking_margin, tracking_sides)

TUNING = np.round(np.arange(0.55, 1.151, 0.1), 2)


def test_gain_spread_of_a_straight_line_is_zero():
    print("gain spread: 110 MHz/V straight line")
    spread, gains = gain_spread(TUNING, 3.9e9 + 110e6 * TUNING)
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert gains == pytest.approx(np.full(6, 110e6))


def test_gain_spread_of_two_slopes():
    print("gain spread: 100 then 150 MHz/V gives 0.2")
    gains = np.array([100, 100, 100, 150, 150, 150]) * 1e6
    frequency = np.concatenate(([3.9e9], 3.9e9 + np.cumsum(gains * 0.1)))
    spread, _ = gain_spread(TUNING, frequency)
    assert spread == pytest.approx(0.2, rel=1e-9)

    # the same slopes in the other order give the same spread
    frequency = np.concatenate(([3.9e9], 3.9e9 + np.cumsum(gains[::-1] * 0.1)))
    assert gain_spread(TUNING, frequency)[0] == pytest.approx(0.2, rel=1e-9)


def test_gain_spread_reads_only_inside_the_range():
    print("gain spread: steep and flat segments outside 0.55 to 1.15 V are left out")
    control = np.round(np.arange(0.4, 1.301, 0.1), 2)
    gains = np.array([300, 100, 100, 100, 100, 100, 100, 20, 20]) * 1e6
    frequency = np.concatenate(([3.9e9], 3.9e9 + np.cumsum(gains * 0.1)))
    spread, inside = gain_spread(control, frequency)
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert inside.size == 5


def test_gain_spread_of_a_folded_curve_is_one():
    print("gain spread: a falling segment counts as a spread of 1")
    gains = np.array([100, 100, 100, -10, 100, 100]) * 1e6
    frequency = np.concatenate(([3.9e9], 3.9e9 + np.cumsum(gains * 0.1)))
    assert gain_spread(TUNING, frequency)[0] == 1.0


def test_gain_spread_rejects_garbled_input():
    print("gain spread: short, unsorted and non-finite inputs must fail")
    with pytest.raises(MeasureError):
        gain_spread([0.55, 0.65], [4.0e9, 4.01e9])
    with pytest.raises(MeasureError):
        gain_spread(TUNING[::-1], 4e9 + TUNING)
    with pytest.raises(MeasureError):
        gain_spread(TUNING, np.full(TUNING.size, np.nan))


def test_band_spans_and_largest_step():
    print("band spans: four bands, spans 100, 90, 80, 95 MHz, one step of 70 MHz")
    low = np.array([3.60, 3.65, 3.72, 3.77]) * 1e9
    high = low + np.array([100, 90, 80, 95]) * 1e6
    spans, step = band_spans(low, high)
    assert spans == pytest.approx(np.array([100, 90, 80, 95]) * 1e6)
    assert step == pytest.approx(70e6)

    # the largest step at the high end of the window is found as well
    high[3] = high[2] + 85e6
    assert band_spans(low, high)[1] == pytest.approx(85e6)


def test_band_spans_reject_bands_that_do_not_rise():
    print("band spans: a band falling over the window, or bands out of order, must fail")
    with pytest.raises(MeasureError):
        band_spans([3.6e9, 3.7e9], [3.55e9, 3.8e9])
    with pytest.raises(MeasureError):
        band_spans([3.7e9, 3.6e9], [3.8e9, 3.7e9])


CODES = np.array([0, 32, 64, 96, 127])


def curve(steps_mhz, centre=4.0e9):
    """Frequency at CODES from the MHz a code of each of the four segments, with CENTRE at code 64."""
    change = np.concatenate(([0.0], np.cumsum(np.array(steps_mhz) * 1e6 * np.diff(CODES))))
    return centre + change - change[2]


def test_tracking_sides_at_both_ends():
    print("tracking sides: cold 0.9 MHz a code, hot 0.8 MHz a code, each side at its own end")
    sides = tracking_sides(CODES, curve([0.9] * 4), curve([0.8] * 4, centre=3.95e9), 64)
    assert sides["up_hot"] == pytest.approx(0.8e6 * 63)
    assert sides["down_cold"] == pytest.approx(0.9e6 * 64)
    assert sides["up_cold"] == pytest.approx(0.9e6 * 63)
    assert sides["down_hot"] == pytest.approx(0.8e6 * 64)
    assert sides["step"] == pytest.approx(0.9e6)


def test_tracking_sides_unequal_and_step_in_either_order():
    print("tracking sides: gain falling with the code, the steepest step cold or hot")
    cold = curve([1.2, 1.0, 0.7, 0.5])
    hot = curve([1.0, 0.8, 0.6, 0.4])
    sides = tracking_sides(CODES, cold, hot, 64)
    assert sides["up_hot"] == pytest.approx((0.6 * 32 + 0.4 * 31) * 1e6)
    assert sides["down_cold"] == pytest.approx((1.2 + 1.0) * 32e6)
    assert sides["step"] == pytest.approx(1.2e6)

    # the cold and hot curves swapped give the sides of the other ends and the same step
    sides = tracking_sides(CODES, hot, cold, 64)
    assert sides["up_hot"] == pytest.approx((0.7 * 32 + 0.5 * 31) * 1e6)
    assert sides["down_cold"] == pytest.approx((1.0 + 0.8) * 32e6)
    assert sides["step"] == pytest.approx(1.2e6)


def test_tracking_sides_reject_a_bad_curve():
    print("tracking sides: a falling or turning curve, a missing run or mid-code, or a NaN must fail")
    good = curve([1.0] * 4)
    with pytest.raises(MeasureError):
        tracking_sides(CODES, good[::-1], good, 64)
    with pytest.raises(MeasureError):
        tracking_sides(CODES, good, curve([1.0, 1.0, -0.1, 1.0]), 64)
    with pytest.raises(MeasureError):
        tracking_sides(CODES, good, good[:-1], 64)
    with pytest.raises(MeasureError):
        tracking_sides(CODES, good, good, 63)
    broken = good.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        tracking_sides(CODES, broken, good, 64)
    with pytest.raises(MeasureError):
        tracking_sides(CODES[::-1], good, good, 64)


def test_tracking_budget():
    print("tracking budget: 1.3 times an 80 MHz drift span plus 0.3 of a 60 MHz band")
    assert tracking_budget(80e6, 60e6) == pytest.approx(1.3 * 80e6 + 0.3 * 60e6)
    assert tracking_budget(0.0, 60e6) == pytest.approx(18e6)
    with pytest.raises(MeasureError):
        tracking_budget(float("nan"), 60e6)
    with pytest.raises(MeasureError):
        tracking_budget(-80e6, 60e6)
    with pytest.raises(MeasureError):
        tracking_budget(80e6, 0.0)


def test_tracking_margin_takes_the_smaller_side():
    print("tracking margin: sides of 50 and 70 MHz against 100 MHz, in both orders")
    assert tracking_margin(50e6, 70e6, 100e6) == pytest.approx(0.5)
    assert tracking_margin(70e6, 50e6, 100e6) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        tracking_margin(50e6, 70e6, 0.0)
    with pytest.raises(MeasureError):
        tracking_margin(float("nan"), 70e6, 100e6)


def test_reference_drift():
    print("reference drift: 19 to 21 uA over the range with 20 uA at mid-range is +10%")
    assert reference_drift(19e-6, 20e-6, 21e-6) == pytest.approx(0.10)
    assert reference_drift(21e-6, 20e-6, 19e-6) == pytest.approx(-0.10)
    with pytest.raises(MeasureError):
        reference_drift(19e-6, 0.0, 21e-6)
    with pytest.raises(MeasureError):
        reference_drift(np.nan, 20e-6, 21e-6)


def parallel_tank(q, gm=0.0, f0=4.0e9, inductance=1.68e-9):
    """Differential admittance of a parallel RLC of quality Q at F0, less a pair's gm/2."""
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    omega = 2 * np.pi * frequency
    capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    conductance = 2 * np.pi * f0 * capacitance / q
    return frequency, conductance - gm / 2 + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_loaded_q_of_a_parallel_tank():
    print("loaded Q: parallel RLC of Q 8 at 4 GHz, with and without a pair")
    assert loaded_q(*parallel_tank(8.0), 0.0) == pytest.approx(8.0, rel=2e-3)
    assert loaded_q(*parallel_tank(8.0, gm=20e-3), 20e-3) == pytest.approx(8.0, rel=2e-3)
    assert loaded_q(*parallel_tank(4.0), 0.0) == pytest.approx(4.0, rel=2e-3)


def test_loaded_q_needs_the_pair_taken_out():
    print("loaded Q: leaving the pair in, or a negative gm, must not pass for the tank's Q")
    frequency, admittance = parallel_tank(8.0, gm=5e-3)
    assert loaded_q(frequency, admittance, 0.0) > 1.5 * 8.0
    with pytest.raises(MeasureError):
        loaded_q(frequency, admittance, -1e-3)
    with pytest.raises(MeasureError):
        loaded_q(*parallel_tank(8.0, gm=40e-3), 0.0)
