"""Known answers for the divider measurements"""
import numpy as np
import pytest

from benches import div_measure as dm

STEP = 1e-12


def square(frequency, high_share, stop, shift=0.0):
    t = np.arange(0.0, stop, STEP)
    phase = ((t - shift) * frequency) % 1.0
    return t, np.where(phase < high_share, 1.0, -1.0) + 0.01 * np.sin(2 * np.pi * 7.3e9 * t)


# Crossing times
def test_crossings_of_a_sine():
    t = np.arange(0.0, 1.9e-9, STEP)
    v = np.sin(2 * np.pi * 1e9 * t)
    rises = dm.crossings(t, v, 0.0, "rise", start=0.1e-9)
    falls = dm.crossings(t, v, 0.0, "fall")
    assert rises == pytest.approx([1e-9], abs=2e-12)
    assert falls == pytest.approx([0.5e-9, 1.5e-9], abs=2e-12)


def test_crossings_at_a_level():
    t = np.arange(0.0, 1e-9, STEP)
    v = t / 1e-9
    assert dm.crossings(t, v, 0.25, "rise") == pytest.approx([0.25e-9], abs=2e-12)
    assert dm.crossings(t, v, 0.25, "fall").size == 0


# Bad inputs
@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([], []),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(ValueError):
        dm.crossings(t, v)


def test_unknown_edge_raises():
    with pytest.raises(ValueError):
        dm.crossings([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0], edge="up")


# Division check
def test_divides_by_two_not_by_four():
    t, v = square(2e9, 0.5, 10e-9)
    assert dm.divides(t, v, 0.5e-9)
    assert not dm.divides(t, v, 1.0e-9)
    assert not dm.divides(t, v, 0.25e-9)


def test_a_skipped_cycle_fails():
    t, v = square(1e9, 0.5, 10e-9)
    v[(t > 4.1e-9) & (t < 5.6e-9)] = 1.0
    assert not dm.divides(t, v, 1e-9)


def test_a_flat_output_fails():
    t = np.arange(0.0, 5e-9, STEP)
    assert not dm.divides(t, np.ones_like(t), 1e-9)


def test_nonpositive_period_raises():
    t, v = square(1e9, 0.5, 5e-9)
    with pytest.raises(ValueError):
        dm.divides(t, v, 0.0)


# Duty cycle
@pytest.mark.parametrize("share", [0.3, 0.5, 0.7])
def test_duty_of_a_square(share):
    t, v = square(1e9, share, 8e-9, shift=0.2e-9)
    assert dm.duty(t, v) == pytest.approx(share, abs=0.005)


def test_duty_without_edges_raises():
    t = np.arange(0.0, 5e-9, STEP)
    with pytest.raises(ValueError):
        dm.duty(t, np.ones_like(t))


# Delay
def test_delay_of_a_shifted_copy():
    t, source = square(1e9, 0.5, 8e-9)
    _, target = square(1e9, 0.5, 8e-9, shift=0.13e-9)
    assert dm.delay(t, source, target, start=1e-9) == pytest.approx(0.13e-9, abs=2e-12)
    assert dm.delay(t, source, target, source_edge="rise", target_edge="rise",
                    start=1e-9) == pytest.approx(0.13e-9, abs=2e-12)


def test_delay_of_a_divided_copy_counts_from_its_trigger():
    t, source = square(4e9, 0.5, 6e-9)
    _, target = square(2e9, 0.5, 6e-9, shift=0.06e-9)
    assert dm.delay(t, source, target, start=1e-9) == pytest.approx(0.06e-9, abs=2e-12)


def test_delay_without_target_raises():
    t, source = square(1e9, 0.5, 4e-9)
    with pytest.raises(ValueError):
        dm.delay(t, source, np.ones_like(t))


# Working range
def test_range_in_both_orders():
    frequencies = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    working = [False, True, True, True, True, False, True]
    assert dm.working_range(frequencies, working, 4.0) == (2.0, 5.0)
    assert dm.working_range(frequencies[::-1], working[::-1], 4.0) == (2.0, 5.0)


def test_range_at_the_grid_ends():
    assert dm.working_range([3.0, 1.0, 2.0], [True, True, True], 2.0) == (1.0, 3.0)


def test_range_broken_at_nominal_raises():
    with pytest.raises(ValueError):
        dm.working_range([1.0, 2.0, 3.0], [True, False, True], 2.0)


def test_range_of_mismatched_lists_raises():
    with pytest.raises(ValueError):
        dm.working_range([1.0, 2.0], [True], 1.0)


def test_swing_is_the_smallest_peak_to_peak():
    t = np.linspace(0, 4e-9, 40001)
    envelope = np.where(t < 2e-9, 0.5, 0.4)
    v = envelope * np.sin(2 * np.pi * 1e9 * t)
    assert dm.swing(t, v) == pytest.approx(0.8, abs=0.002)
    v_reversed = np.where(t < 2e-9, 0.4, 0.5) * np.sin(2 * np.pi * 1e9 * t)
    assert dm.swing(t, v_reversed) == pytest.approx(0.8, abs=0.002)


def test_swing_needs_whole_periods():
    t = np.linspace(0, 0.5e-9, 501)
    with pytest.raises(ValueError):
        dm.swing(t, np.sin(2 * np.pi * 1e9 * t))
