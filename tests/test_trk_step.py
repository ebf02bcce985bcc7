"""Known answers for the tracking DAC's step and bypass settling readers"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from trk_step import StepError, longest_settle, settle_time, step_response  # noqa: E402

EDGE = 2e-6
LOW, HIGH = 0.8859, 0.9000


def exponential(tau, start=LOW, end=HIGH, stop=232e-6, points=400):
    """Uneven time points, like a simulator's, with an RC step of TAU at EDGE."""
    time = np.unique(np.concatenate((np.linspace(0, stop, points), EDGE + tau * np.geomspace(1e-4, 0.5, 30))))
    voltage = np.where(time < EDGE, start, end + (start - end) * np.exp(-(time - EDGE) / tau))
    return time, voltage


def test_time_constant_of_an_exponential():
    print("step: RC steps of 50 and 68 us give their tau within 1%")
    for tau in (50e-6, 68e-6):
        found, grid, fraction = step_response(*exponential(tau), EDGE, LOW, HIGH)
        assert found == pytest.approx(tau, rel=0.01)
        assert grid.size == 200
        assert grid[0] == 0.0
        assert grid[-1] == pytest.approx(230e-6)
        assert np.interp(tau, grid, fraction) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_time_constant_of_a_falling_step():
    print("step: the same RC step falling gives the same tau and a rising fraction")
    found, _, fraction = step_response(*exponential(50e-6, start=HIGH, end=LOW), EDGE, HIGH, LOW)
    assert found == pytest.approx(50e-6, rel=0.01)
    assert fraction[-1] == pytest.approx(1 - np.exp(-230 / 50), abs=0.01)


def test_step_that_never_reaches_63_percent():
    print("step: a record that ends at half a time constant, or one that stops short of 3, must fail")
    with pytest.raises(StepError):
        step_response(*exponential(400e-6), EDGE, LOW, HIGH)
    with pytest.raises(StepError):
        step_response(*exponential(90e-6), EDGE, LOW, HIGH)


def test_step_rejects_a_garbled_record():
    print("step: swapped ends, NaN, reversed time, uneven lengths and a step of no size must fail")
    time, voltage = exponential(50e-6)
    with pytest.raises(StepError):
        step_response(time, voltage, EDGE, HIGH, LOW)
    broken = voltage.copy()
    broken[50] = np.nan
    with pytest.raises(StepError):
        step_response(time, broken, EDGE, LOW, HIGH)
    with pytest.raises(StepError):
        step_response(time[::-1], voltage, EDGE, LOW, HIGH)
    with pytest.raises(StepError):
        step_response(time, voltage[:-3], EDGE, LOW, HIGH)
    with pytest.raises(StepError):
        step_response(time, voltage, EDGE, LOW, LOW)
    with pytest.raises(StepError):
        step_response(time, voltage, 1.0, LOW, HIGH)


def jumps(first, second, stop=35e-6):
    """Jumps of 0.9 V, up to 0.9 V at 5 us and down to 0.886 V at 25 us, each with its own time constant."""
    time = np.linspace(0, stop, 35001)
    voltage = np.zeros_like(time)
    up = (time >= 5e-6) & (time < 25e-6)
    voltage[up] = 0.9 - 0.9 * np.exp(-(time[up] - 5e-6) / first)
    down = time >= 25e-6
    voltage[down] = 0.886 + 0.9 * np.exp(-(time[down] - 25e-6) / second)
    return time, voltage


def settles(tau, size, code=0.014):
    return tau * np.log(size / code)


def test_settle_time_of_an_exponential():
    print("settle: a 0.9 V jump with 50 ns settles within 14 mV after 50 ns times ln(0.9 / 0.014)")
    time, voltage = jumps(50e-9, 80e-9)
    found = settle_time(time, voltage, 5e-6, 15e-6, 0.9, 0.014)
    assert found == pytest.approx(settles(50e-9, 0.9), rel=0.01)


def test_longest_settle_in_either_order():
    print("settle: the slower of two jumps is taken, whichever comes first")
    windows = [(5e-6, 15e-6, 0.9), (25e-6, 35e-6, 0.886)]
    longest, each = longest_settle(*jumps(50e-9, 120e-9), windows, 0.014)
    assert longest == pytest.approx(settles(120e-9, 0.9), rel=0.01)
    assert each[0] == pytest.approx(settles(50e-9, 0.9), rel=0.01)
    longest, _ = longest_settle(*jumps(120e-9, 50e-9), windows, 0.014)
    assert longest == pytest.approx(settles(120e-9, 0.9), rel=0.01)


def test_settle_rejects_a_record_that_does_not_settle():
    print("settle: no jump, no settling inside the window, NaN or no window must fail")
    time, voltage = jumps(50e-9, 80e-9)
    with pytest.raises(StepError):
        settle_time(time, voltage, 5e-6, 15e-6, 0.0, 0.014)
    with pytest.raises(StepError):
        settle_time(*jumps(3e-6, 80e-9), 5e-6, 15e-6, 0.9, 0.014)
    with pytest.raises(StepError):
        settle_time(time, voltage, 5e-6, 15e-6, 0.95, 0.014)
    broken = voltage.copy()
    broken[9000] = np.nan
    with pytest.raises(StepError):
        settle_time(time, broken, 5e-6, 15e-6, 0.9, 0.014)
    with pytest.raises(StepError):
        settle_time(time, voltage, 5e-6, 40e-6, 0.9, 0.014)
    with pytest.raises(StepError):
        longest_settle(time, voltage, [], 0.014)
