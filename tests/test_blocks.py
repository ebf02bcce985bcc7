"""Known answers for the model bench's block measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from blocks import (BlockError, band_level, charge, charge_gain, gain_at, gain_range, lock_range, next_band,  # noqa: E402
                    overlap_width, release_errors, sensitivity, settling_count_error, white_and_corner,
                    worst_magnitude)


def pulse(time, rise, fall, edge=20e-12, high=1.8):
    """Trapezoid crossing half of HIGH at RISE and FALL."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / edge + 0.5, 0, 1)
    return high * np.minimum(up, down)


# charge

def test_charge_of_a_square_pulse():
    print("charge: 320 uA for 150 ps")
    time = np.arange(0, 8e-9, 1e-12)
    current = np.where((time >= 4e-9) & (time < 4.15e-9), 320e-6, 0.0)
    assert charge(time, current, 0, 8e-9) == pytest.approx(48e-15, rel=1e-2)


def test_charge_keeps_the_sign_and_the_window():
    print("charge: negative pulse, and one outside the window")
    time = np.arange(0, 8e-9, 1e-12)
    current = np.where((time >= 1e-9) & (time < 1.1e-9), -300e-6, 0.0)
    current += np.where((time >= 6e-9) & (time < 6.2e-9), 300e-6, 0.0)
    assert charge(time, current, 0, 4e-9) == pytest.approx(-30e-15, rel=2e-2)
    assert charge(time, current, 4e-9, 8e-9) == pytest.approx(60e-15, rel=2e-2)


def test_charge_rejects_a_window_off_the_waveform_and_garbage():
    print("charge: window past the end, NaN sample, short vector")
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(BlockError):
        charge(time, np.ones(101), 0, 2e-9)
    bad = np.ones(101)
    bad[5] = np.nan
    with pytest.raises(BlockError):
        charge(time, bad, 0, 1e-9)
    with pytest.raises(BlockError):
        charge([0.0], [1.0], 0, 1e-9)


# charge per skew

def test_charge_gain_and_offset_of_a_line():
    print("charge gain: 1.3 x Icp per unit skew, zero charge at -8 ps")
    icp = 300e-6
    skews = np.array([-10e-12, 0.0, 10e-12])
    charges = 1.3 * icp * (skews + 8e-12)
    gain, offset = charge_gain(skews, charges, icp)
    assert gain == pytest.approx(1.3, rel=1e-9)
    assert offset == pytest.approx(-8e-12, rel=1e-9)


def test_charge_gain_rejects_swapped_up_and_down():
    print("charge gain: charge falling with skew")
    skews = [-300e-12, 300e-12]
    with pytest.raises(BlockError):
        charge_gain(skews, [90e-15, -90e-15], 300e-6)


def test_charge_gain_rejects_bad_input():
    print("charge gain: equal skews, unequal lengths, zero current")
    with pytest.raises(BlockError):
        charge_gain([1e-12, 1e-12], [1e-15, 2e-15], 300e-6)
    with pytest.raises(BlockError):
        charge_gain([1e-12, 2e-12, 3e-12], [1e-15, 2e-15], 300e-6)
    with pytest.raises(BlockError):
        charge_gain([1e-12, 2e-12], [1e-15, 2e-15], 0.0)


# reset overlap

def test_overlap_of_up_and_dn_in_either_order():
    print("overlap: UP 10.00 to 10.20 ns, DN 10.05 to 10.22 ns")
    time = np.arange(9e-9, 11e-9, 1e-12)
    up = pulse(time, 10.00e-9, 10.20e-9)
    dn = pulse(time, 10.05e-9, 10.22e-9)
    assert overlap_width(time, up, dn, 0.9, 9.5e-9) == pytest.approx(150e-12, abs=1e-12)
    assert overlap_width(time, dn, up, 0.9, 9.5e-9) == pytest.approx(150e-12, abs=1e-12)


def test_overlap_starts_after_the_given_time():
    print("overlap: an earlier wide pulse is skipped")
    time = np.arange(0, 12e-9, 1e-12)
    up = pulse(time, 2e-9, 3e-9) + pulse(time, 10.0e-9, 10.18e-9)
    dn = pulse(time, 2e-9, 3e-9) + pulse(time, 10.0e-9, 10.18e-9)
    assert overlap_width(time, up, dn, 0.9, 9e-9) == pytest.approx(180e-12, abs=1e-12)


def test_overlap_needs_both_pulses():
    print("overlap: DN never rises, UP never falls, pulses apart")
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(BlockError):
        overlap_width(time, pulse(time, 0.5e-9, 0.7e-9), np.zeros_like(time), 0.9, 0)
    with pytest.raises(BlockError):
        overlap_width(time, pulse(time, 0.5e-9, 5e-9), pulse(time, 0.5e-9, 0.7e-9), 0.9, 0)
    with pytest.raises(BlockError):
        overlap_width(time, pulse(time, 0.2e-9, 0.4e-9), pulse(time, 0.6e-9, 0.8e-9), 0.9, 0)


# noise level and corner

def test_white_level_and_flicker_corner():
    print("noise: 1e-22 A^2/Hz with a 200 kHz corner")
    frequency = np.logspace(0, 9, 181)
    density = 1e-22 * (1 + 200e3 / frequency)
    white, corner = white_and_corner(frequency, density, (10e6, 50e6))
    assert white == pytest.approx(1e-22, rel=2e-2)
    assert corner == pytest.approx(200e3, rel=3e-2)


def test_corner_follows_the_spectrum_not_the_band_edge():
    print("noise: 3 kHz corner and a 5e-23 floor")
    frequency = np.logspace(0, 9, 181)
    density = 5e-23 * (1 + 3e3 / frequency)
    white, corner = white_and_corner(frequency, density, (1e6, 3e6))
    assert white == pytest.approx(5e-23, rel=1e-2)
    assert corner == pytest.approx(3e3, rel=2e-2)


def test_band_level_reads_only_its_band():
    print("noise: 4e-21 up to 5 MHz, 1e-21 above")
    frequency = np.logspace(0, 9, 181)
    density = np.where(frequency < 5e6, 4e-21, 1e-21)
    assert band_level(frequency, density, (1e6, 3e6)) == pytest.approx(4e-21)
    assert band_level(frequency, density, (10e6, 50e6)) == pytest.approx(1e-21)
    with pytest.raises(BlockError):
        band_level(frequency, -density, (1e6, 3e6))


def test_noise_rejects_a_corner_below_the_sweep_and_garbage():
    print("noise: corner under the first point, NaN, no point in the band")
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(BlockError):
        white_and_corner(frequency, 1e-22 * (1 + 100 / frequency), (10e6, 50e6))
    density = 1e-22 * (1 + 1e5 / frequency)
    density[3] = np.nan
    with pytest.raises(BlockError):
        white_and_corner(frequency, density, (10e6, 50e6))
    with pytest.raises(BlockError):
        white_and_corner(np.logspace(0, 6, 61), 1e-22 * np.ones(61), (10e6, 50e6))


# tuning gain

def quadratic(control, a=3.9e9, b=150e6, c=-40e6):
    return a + b * control + c * control ** 2


def test_gain_at_matches_the_derivative_of_a_parabola():
    print("gain: f = a + b v + c v^2 sampled on the bench's grid")
    control = np.array([0.4, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.3])
    frequency = quadratic(control)
    for vctrl in (0.6, 0.88, 1.1):
        assert gain_at(control, frequency, vctrl) == pytest.approx(150e6 - 80e6 * vctrl, rel=1e-9)


def test_gain_range_finds_either_end():
    print("gain range: falling and rising gain")
    control = np.linspace(0.4, 1.3, 10)
    low, high = gain_range(control, quadratic(control), 0.6, 1.1)
    assert (low, high) == (pytest.approx(150e6 - 88e6), pytest.approx(150e6 - 48e6))
    low, high = gain_range(control, quadratic(control, c=40e6), 0.6, 1.1)
    assert (low, high) == (pytest.approx(150e6 + 48e6), pytest.approx(150e6 + 88e6))


def test_gain_rejects_points_off_the_curve_and_a_falling_grid():
    print("gain: outside the curve, control voltages out of order")
    control = np.linspace(0.4, 1.3, 10)
    with pytest.raises(BlockError):
        gain_at(control, quadratic(control), 1.4)
    with pytest.raises(BlockError):
        gain_range(control, quadratic(control), 0.3, 1.0)
    with pytest.raises(BlockError):
        gain_at(control[::-1], quadratic(control), 0.8)


def test_lock_range_on_a_straight_curve():
    print("lock range: 100 MHz/V, 25 MHz reach around 0.88 V")
    control = np.linspace(0.4, 1.3, 10)
    frequency = 3.9e9 + 100e6 * control
    low, high = lock_range(control, frequency, 0.88, 25e6)
    assert low == pytest.approx(0.63)
    assert high == pytest.approx(1.13)


def test_lock_range_rejects_a_reach_past_the_curve():
    print("lock range: reach beyond the window, negative reach")
    control = np.linspace(0.4, 1.3, 10)
    frequency = 3.9e9 + 100e6 * control
    with pytest.raises(BlockError):
        lock_range(control, frequency, 0.88, 60e6)
    with pytest.raises(BlockError):
        lock_range(control, frequency, 0.88, -1e6)


# band choice

def bands(codes, step=35e6, width=80e6, bottom=3.68e9):
    return {c: (bottom + c * step, bottom + c * step + width) for c in codes}


def test_next_band_asks_for_the_neighbour_the_target_leans_to():
    print("band choice: target at 0.8 of code 8, then at 0.2 of code 9")
    ends = bands([8, 9])
    target = ends[8][0] + 0.8 * 80e6
    assert next_band(bands([8]), target, 15) == (8, 9)
    assert next_band(ends, target, 15) == (9, None)
    target = ends[9][0] + 0.2 * 80e6
    assert next_band(bands([9]), target, 15) == (9, 8)
    assert next_band(ends, target, 15) == (8, None)


def test_next_band_walks_toward_a_target_outside():
    print("band choice: target above and below the band run")
    assert next_band(bands([3]), 4.2e9, 15) == (None, 4)
    assert next_band(bands([12]), 3.7e9, 15) == (None, 11)


def test_next_band_rejects_a_target_beyond_every_band_and_bad_ends():
    print("band choice: beyond code 15, falling band, nothing run")
    with pytest.raises(BlockError):
        next_band(bands([15]), 5e9, 15)
    with pytest.raises(BlockError):
        next_band({4: (4.0e9, 3.9e9)}, 3.95e9, 15)
    with pytest.raises(BlockError):
        next_band({}, 4e9, 15)


# divider release

def test_release_errors_of_known_edges():
    print("release: DIV rises 0.9 and 1.65 ns after two releases")
    time = np.arange(0, 30e-9, 1e-12)
    div = pulse(time, 12.9e-9, 16.9e-9) + pulse(time, 20.0e-9 + 1.65e-9, 25e-9)
    errors = release_errors(time, div, 0.9, [12e-9, 20e-9])
    assert errors == [pytest.approx(0.9e-9, abs=1e-12), pytest.approx(1.65e-9, abs=1e-12)]


def test_release_needs_an_edge_after_the_release():
    print("release: no DIV edge after the release")
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(BlockError):
        release_errors(time, pulse(time, 2e-9, 4e-9), 0.9, [5e-9])


def test_worst_magnitude_in_either_order():
    print("worst: largest magnitude with its sign")
    assert worst_magnitude([-300e-12, 200e-12]) == -300e-12
    assert worst_magnitude([200e-12, -300e-12]) == -300e-12
    assert worst_magnitude([300e-12, -200e-12]) == 300e-12
    assert worst_magnitude([-200e-12, 300e-12]) == 300e-12
    with pytest.raises(BlockError):
        worst_magnitude([])
    with pytest.raises(BlockError):
        worst_magnitude([np.nan])


# two-run sensitivities

def test_sensitivity_keeps_its_sign():
    print("sensitivity: +1 MHz for +2 uA, -6 MHz for +40 K")
    assert sensitivity(4.000e9, 4.001e9, 20e-6, 22e-6) == pytest.approx(5e11)
    assert sensitivity(4.000e9, 3.994e9, 27.0, 67.0) == pytest.approx(-1.5e5)


def test_sensitivity_rejects_equal_inputs_and_garbage():
    print("sensitivity: equal inputs, NaN output")
    with pytest.raises(BlockError):
        sensitivity(4e9, 4.1e9, 20e-6, 20e-6)
    with pytest.raises(BlockError):
        sensitivity(4e9, np.nan, 20e-6, 22e-6)


# count error of an unsettled gain tap

def settling(time, final, amount, tau, step=0.0):
    """VCTRL settling exponentially to FINAL from AMOUNT away after STEP."""
    return final + amount * np.exp(-np.clip(time - step, 0, None) / tau)


def test_settling_count_error_of_a_known_exponential():
    print("count error: 10 mV left at the count's start, 100 ns time constant, 140 MHz/V, N 32")
    time = np.arange(0, 9e-6, 1e-10)
    vctrl = settling(time, 1.12, 0.01 * np.exp(0.5e-6 / 100e-9), 100e-9)
    # 2 * 140e6 / 32 * 10 mV * 100 ns, the tail at the window's end being negligible
    expected = 2 * 140e6 / 32 * 0.01 * 100e-9
    assert settling_count_error(time, vctrl, 0.5e-6, 8.7e-6, 140e6, 32) == pytest.approx(expected, rel=1e-3)


def test_settling_count_error_keeps_the_sign_of_either_step():
    print("count error: a falling step that is still above its tap counts high, a rising one low")
    time = np.arange(0, 9e-6, 1e-10)
    above = settling_count_error(time, settling(time, 0.58, 0.02, 200e-9), 0.5e-6, 8.7e-6, 100e6, 32)
    below = settling_count_error(time, settling(time, 1.12, -0.02, 200e-9), 0.5e-6, 8.7e-6, 100e6, 32)
    assert above > 0 > below
    assert above == pytest.approx(-below, rel=1e-6)
    assert above == pytest.approx(2 * 100e6 / 32 * 0.02 * 200e-9 * np.exp(-2.5), rel=1e-3)


def test_settling_count_error_rejects_a_bad_gain_window_or_waveform():
    print("count error: zero gain, a window off the waveform and NaN must fail")
    time = np.arange(0, 9e-6, 1e-10)
    vctrl = settling(time, 0.58, 0.01, 100e-9)
    with pytest.raises(BlockError):
        settling_count_error(time, vctrl, 0.5e-6, 8.7e-6, 0.0, 32)
    with pytest.raises(BlockError):
        settling_count_error(time, vctrl, 0.5e-6, 9.5e-6, 140e6, 32)
    broken = vctrl.copy()
    broken[100] = np.nan
    with pytest.raises(BlockError):
        settling_count_error(time, broken, 0.5e-6, 8.7e-6, 140e6, 32)
