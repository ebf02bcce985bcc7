"""Known answers for the oscillator measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from osc_measure import (MeasureError, centred_code, oscillation_frequency, overlaps,  # noqa: E402
                         tuning_point, worst)


def sine(frequency, length=5e-9, step=1e-12, phase=0.3):
    time = np.arange(0, length, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_a_sine():
    print("frequency: 4.0 GHz sine")
    time, signal = sine(4.0e9)
    assert oscillation_frequency(time, signal, 1e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_frequency_ignores_the_start():
    print("frequency: chirp that settles at 3.7 GHz")
    time = np.arange(0, 6e-9, 1e-12)
    settled = time >= 2e-9
    phase = np.where(settled, 2 * np.pi * 3.7e9 * (time - 2e-9), 2 * np.pi * 2.0e9 * (time - 2e-9))
    assert oscillation_frequency(time, np.sin(phase), 2.05e-9) == pytest.approx(3.7e9, rel=1e-4)


def test_frequency_of_an_offset_square_wave_counts_rising_edges_only():
    print("frequency: square wave at 2 GHz")
    time = np.arange(0, 4e-9, 1e-12)
    signal = np.where((time * 2e9) % 1 < 0.3, 1.0, -1.0)
    assert oscillation_frequency(time, signal, 0) == pytest.approx(2e9, rel=2e-3)


def test_frequency_needs_crossings():
    print("frequency: flat signal must fail")
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        oscillation_frequency(time, np.full_like(time, 0.1), 0)


def test_frequency_rejects_garbled_input():
    print("frequency: missing, NaN and reversed inputs must fail")
    time, signal = sine(4e9)
    with pytest.raises(MeasureError):
        oscillation_frequency(time, signal[:-5], 0)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        oscillation_frequency(time, broken, 0)
    with pytest.raises(MeasureError):
        oscillation_frequency(time[::-1], signal, 0)
    with pytest.raises(MeasureError):
        oscillation_frequency([], [], 0)


def test_overlap_of_known_bands():
    print("overlap: bands 100 MHz wide, steps of 40 and 70 MHz")
    low = np.array([3.90, 3.94, 4.01]) * 1e9
    high = low + 0.1e9
    assert overlaps(low, high) == pytest.approx([0.6, 0.3])


def test_overlap_reports_a_gap_as_negative():
    print("overlap: a gap of 20 MHz between 100 MHz bands")
    low = np.array([3.9e9, 4.02e9])
    assert overlaps(low, low + 0.1e9) == pytest.approx([-0.2])


def test_overlap_rejects_a_band_that_falls():
    print("overlap: a falling band must fail")
    with pytest.raises(MeasureError):
        overlaps([3.9e9, 4.0e9], [3.8e9, 4.1e9])


def test_worst_picks_either_order():
    print("worst: lowest and highest, in both orders")
    assert worst([0.5, 0.3]) == (0.3, 1)
    assert worst([0.3, 0.5]) == (0.3, 0)
    assert worst([2.1, 2.3], lowest=False) == (2.3, 1)
    assert worst([2.3, 2.1], lowest=False) == (2.3, 0)


def test_worst_rejects_nothing_and_nan():
    print("worst: empty and NaN must fail")
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, np.nan])


def test_centred_code():
    print("centred code: 4.0 GHz nearest the middle of band 1, in both orders")
    low = np.array([3.85, 3.94, 3.97]) * 1e9
    assert centred_code(low, low + 0.1e9, 4.0e9) == 1
    low = low[::-1]
    assert centred_code(low, low + 0.1e9, 4.0e9) == 1


def test_centred_code_needs_a_band_that_holds_the_target():
    print("centred code: target outside every band must fail")
    with pytest.raises(MeasureError):
        centred_code([3.5e9, 3.6e9], [3.6e9, 3.7e9], 4.0e9)


def test_tuning_point_on_a_line():
    print("tuning point: 110 MHz/V line through 4.0 GHz at 0.8 V")
    control = np.array([0.4, 0.6, 0.8, 1.0, 1.3])
    frequency = 4.0e9 + 110e6 * (control - 0.8)
    voltage, gain = tuning_point(control, frequency, 4.0e9)
    assert voltage == pytest.approx(0.8)
    assert gain == pytest.approx(110e6)


def test_tuning_point_uses_the_local_slope():
    print("tuning point: slope of the bracketing segment")
    control = np.array([0.4, 0.7, 1.0])
    frequency = np.array([3.9e9, 3.93e9, 4.05e9])
    voltage, gain = tuning_point(control, frequency, 4.0e9)
    assert gain == pytest.approx(400e6)
    assert voltage == pytest.approx(0.7 + 0.07e9 / 400e6)


def test_tuning_point_on_a_curve_that_folds_away_from_the_target():
    print("tuning point: curve that falls above 1.15 V still gives the 4.0 GHz point")
    control = np.array([0.4, 0.8, 1.15, 1.3])
    frequency = np.array([3.95e9, 4.03e9, 4.06e9, 4.058e9])
    voltage, gain = tuning_point(control, frequency, 4.0e9)
    assert gain == pytest.approx(200e6)
    assert voltage == pytest.approx(0.65)


def test_tuning_point_rejects_a_falling_curve():
    print("tuning point: falling curve and target outside must fail")
    with pytest.raises(MeasureError):
        tuning_point([0.4, 0.8, 1.2], [4.1e9, 4.0e9, 3.9e9], 4.0e9)
    with pytest.raises(MeasureError):
        tuning_point([0.4, 0.8], [3.8e9, 3.9e9], 4.0e9)
