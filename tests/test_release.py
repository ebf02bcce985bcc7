"""Known answers for the div8 release reader"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from blocks import BlockError, release_errors, release_phase_errors  # noqa: E402

PERIOD = 8e-9
HALF = 0.9


def level(time, rises, falls, start_high, edge=20e-12, high=1.8):
    """Logic waveform that starts high or low and crosses half of HIGH at each given edge."""
    value = high if start_high else 0.0
    times, values = [time[0]], [value]
    for moment, rising in sorted([(m, True) for m in rises] + [(m, False) for m in falls]):
        times += [moment - edge / 2, moment + edge / 2]
        values += [value, high if rising else 0.0]
        value = values[-1]
    return np.interp(time, times, values)


def test_first_rise_is_read_after_each_release():
    print("release: DIV high in reset, falls, then rises 7.6 and 8.3 ns after two releases")
    time = np.arange(0, 60e-9, 1e-12)
    div = level(time, [19.6e-9, 40.3e-9], [15.6e-9, 23.6e-9, 36.3e-9], True)
    assert release_errors(time, div, HALF, [12e-9]) == [pytest.approx(7.6e-9, abs=1e-12)]
    assert release_errors(time, div, HALF, [32e-9]) == [pytest.approx(8.3e-9, abs=1e-12)]


def test_errors_wrap_into_half_a_period_with_either_sign():
    print("release: 7.6 ns wraps to -0.4 ns, 8.3 ns to +0.3 ns, 1.2 ns stays")
    time = np.arange(0, 60e-9, 1e-12)
    div = level(time, [19.6e-9, 40.3e-9], [15.6e-9, 23.6e-9, 36.3e-9], True)
    delays, errors = release_phase_errors(time, div, HALF, [12e-9], PERIOD, True)
    assert delays == [pytest.approx(7.6e-9, abs=1e-12)]
    assert errors == [pytest.approx(-0.4e-9, abs=1e-12)]
    div = level(time, [20.3e-9], [16.3e-9], True)
    delays, errors = release_phase_errors(time, div, HALF, [12e-9], PERIOD, True)
    assert errors == [pytest.approx(0.3e-9, abs=1e-12)]

    print("release: DIV low in reset, first rise 1.2 ns after the release")
    div = level(time, [13.2e-9], [17.2e-9], False)
    delays, errors = release_phase_errors(time, div, HALF, [12e-9], PERIOD, False)
    assert errors == [pytest.approx(1.2e-9, abs=1e-12)]


def test_release_without_a_later_rise_fails():
    print("release: DIV falls after the release and never rises again")
    time = np.arange(0, 30e-9, 1e-12)
    div = level(time, [], [15.6e-9], True)
    with pytest.raises(BlockError):
        release_errors(time, div, HALF, [12e-9])
    with pytest.raises(BlockError):
        release_phase_errors(time, div, HALF, [12e-9], PERIOD, True)


def test_wrong_level_in_reset_fails():
    print("release: DIV low in reset where div8 must hold it high")
    time = np.arange(0, 30e-9, 1e-12)
    low = level(time, [13.2e-9], [17.2e-9], False)
    with pytest.raises(BlockError, match="low while div8 was held"):
        release_phase_errors(time, low, HALF, [12e-9], PERIOD, True)

    print("release: DIV high in reset where div8 must hold it low")
    high = level(time, [19.6e-9], [15.6e-9], True)
    with pytest.raises(BlockError, match="high while div8 was held"):
        release_phase_errors(time, high, HALF, [12e-9], PERIOD, False)

    print("release: a pulse inside the reset window")
    glitch = level(time, [9.5e-9, 19.6e-9], [9e-9, 15.6e-9], True)
    with pytest.raises(BlockError):
        release_phase_errors(time, glitch, HALF, [12e-9], PERIOD, True)


def test_release_before_the_waveform_fails():
    print("release: no samples before the release")
    time = np.arange(10e-9, 30e-9, 1e-12)
    div = level(time, [19.6e-9], [15.6e-9], True)
    with pytest.raises(BlockError):
        release_phase_errors(time, div, HALF, [10e-9], PERIOD, True)
