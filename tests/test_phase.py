"""Known-answer tests of the edge and phase-error measurement"""
import numpy as np
import pytest

from benches import phase


def square(t, period, delay, rise=50e-12, high=1.8):
    """Trapezoid clock with a rising edge midpoint at DELAY + k*PERIOD."""
    local = np.mod(t - delay + rise / 2, period)
    up = np.clip(local / rise, 0, 1)
    down = np.clip((local - period / 2) / rise, 0, 1)
    return high * (up - down)


def test_crossings_find_known_edges():
    t = np.linspace(0, 80e-9, 160001)
    edges = phase.crossings(t, square(t, 8e-9, 1e-9), 0.9)
    assert edges.size == 10
    assert edges[0] == pytest.approx(1e-9, abs=0.5e-12)
    assert np.diff(edges) == pytest.approx(np.full(9, 8e-9), abs=0.5e-12)


def test_falling_edges_differ_from_rising():
    t = np.linspace(0, 80e-9, 160001)
    falling = phase.crossings(t, square(t, 8e-9, 1e-9), 0.9, rising=False)
    assert falling[0] == pytest.approx(5e-9, abs=0.5e-12)


def test_phase_error_sign_and_size():
    t = np.linspace(0, 160e-9, 320001)
    ref = phase.crossings(t, square(t, 8e-9, 2e-9), 0.9)
    late = phase.crossings(t, square(t, 8e-9, 2.4e-9), 0.9)
    early = phase.crossings(t, square(t, 8e-9, 1.75e-9), 0.9)
    _, lag = phase.phase_errors(ref, late, 0, 0)
    _, lead = phase.phase_errors(ref, early, 0, 0)
    assert np.all(np.abs(lag - 400e-12) < 1e-12)
    assert np.all(np.abs(lead + 250e-12) < 1e-12)


def test_pairing_offset_is_respected():
    ref = np.arange(10) * 8e-9
    div = np.arange(12) * 8e-9 - 24e-9 + 100e-12
    _, errors = phase.phase_errors(ref, div, 0, 3)
    assert np.allclose(errors, 100e-12)


def test_lock_error_takes_largest_magnitude_in_either_order():
    tail = np.zeros(20)
    tail[4], tail[15] = 30e-12, -45e-12
    assert phase.lock_error(np.concatenate([np.full(5, 1e-9), tail])) == pytest.approx(45e-12)
    tail[4], tail[15] = -45e-12, 30e-12
    assert phase.lock_error(np.concatenate([np.full(5, 1e-9), tail])) == pytest.approx(45e-12)


def test_lock_error_ignores_cycles_before_the_window():
    errors = np.concatenate([[400e-12], np.full(20, 10e-12)])
    assert phase.lock_error(errors, 20) == pytest.approx(10e-12)


def test_settling_time():
    times = np.arange(10) * 8e-9
    errors = np.array([400, 200, -80, 60, 40, 20, 10, 5, 2, 1]) * 1e-12
    assert phase.settling_time(times, errors, 50e-12) == pytest.approx(32e-9)
    assert phase.settling_time(times, np.full(10, 1e-9), 50e-12) is None


def test_short_or_broken_input_fails():
    with pytest.raises(phase.WaveformError):
        phase.lock_error(np.zeros(5), 20)
    with pytest.raises(phase.WaveformError):
        phase.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(phase.WaveformError):
        phase.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(phase.WaveformError):
        phase.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(phase.WaveformError):
        phase.phase_errors([], [1e-9], 0, 0)
    with pytest.raises(phase.WaveformError):
        phase.periods([1e-9])
