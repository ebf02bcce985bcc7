"""Known answers for the gain spread, band span, tracking range, drift, drift budget and loaded Q"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from osc_measure import (MeasureError, band_spans, drift, gain_spread, loaded_q, tracking_budget,  # noqa: E402
                         tracking_range)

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


def test_tracking_range_of_a_straight_line():
    print("tracking range: 1 MHz a code, rising")
    frequency = 4.0e9 + 1e6 * (CODES - 64)
    below, above, step = tracking_range(CODES, frequency, 64)
    assert below == pytest.approx(64e6)
    assert above == pytest.approx(63e6)
    assert step == pytest.approx(1e6)


def test_tracking_range_falling_and_unequal_sides():
    print("tracking range: falling, 40 MHz below mid-code and 90 MHz above, steepest 2 MHz a code")
    frequency = np.array([4.04e9, 4.02e9, 4.0e9, 3.936e9, 3.91e9])
    below, above, step = tracking_range(CODES, frequency, 64)
    assert below == pytest.approx(40e6)
    assert above == pytest.approx(90e6)
    assert step == pytest.approx(2e6)

    # reflected to rise, the sides keep their sizes
    below, above, _ = tracking_range(CODES, frequency[0] + frequency[-1] - frequency, 64)
    assert (below, above) == pytest.approx((40e6, 90e6))


def test_tracking_range_rejects_a_curve_that_turns():
    print("tracking range: a curve that turns back, a missing mid-code or a NaN must fail")
    with pytest.raises(MeasureError):
        tracking_range(CODES, np.array([3.95, 3.97, 4.0, 3.99, 4.02]) * 1e9, 64)
    with pytest.raises(MeasureError):
        tracking_range(CODES, 4e9 + 1e6 * CODES, 63)
    with pytest.raises(MeasureError):
        tracking_range(CODES, np.array([3.95, np.nan, 4.0, 4.01, 4.02]) * 1e9, 64)


def test_tracking_budget():
    print("tracking budget: 200 kHz/K over 165 K with 1.3 margin plus 0.3 of a 100 MHz band")
    assert tracking_budget(-200e3, 100e6) == pytest.approx(1.3 * 200e3 * 165 + 30e6)
    assert tracking_budget(200e3, 100e6) == pytest.approx(72.9e6)
    with pytest.raises(MeasureError):
        tracking_budget(float("nan"), 100e6)
    with pytest.raises(MeasureError):
        tracking_budget(-200e3, 0)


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


def test_drift_of_frequency_and_reference():
    print("drift: 4.000 to 3.990 GHz over 40 K is -250 kHz/K; 20 to 20.4 uA is +2%")
    per_kelvin, share = drift(4.000e9, 3.990e9, 40.0)
    assert per_kelvin == pytest.approx(-250e3)
    assert share == pytest.approx(-0.0025)
    per_kelvin, share = drift(20e-6, 20.4e-6, 40.0)
    assert per_kelvin == pytest.approx(10e-9)
    assert share == pytest.approx(0.02)

    # the runs swapped give the opposite sign
    assert drift(3.990e9, 4.000e9, 40.0)[0] == pytest.approx(250e3)


def test_drift_rejects_garbled_runs():
    print("drift: a NaN, no temperature step or a zero base must fail")
    with pytest.raises(MeasureError):
        drift(float("nan"), 4e9, 40.0)
    with pytest.raises(MeasureError):
        drift(4e9, 4.01e9, 0.0)
    with pytest.raises(MeasureError):
        drift(0.0, 1e-6, 40.0)
