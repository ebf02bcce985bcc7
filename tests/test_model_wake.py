"""Known answers for the wake offsets"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import wake_from_runs  # noqa: E402

HEADER = "# wake at tt, window 10 ns every 20 ns, time after the enable\ntime_ns,frequency_ghz,offset_mhz\n"


def write(path, times, frequencies):
    rows = "".join(f"{t:.1f},{f / 1e9:.9f},0.0\n" for t, f in zip(times, frequencies))
    path.write_text(HEADER + rows)
    return path


def ramp(times, start, slope):
    return start + slope * (np.asarray(times) - wake_from_runs.PUMP_RELEASE_NS) * 1e-9


def test_offset_and_slope_of_a_ramp(tmp_path):
    print("a run 10 MHz below the held run at the release, rising 0.2 MHz/us")
    times = np.arange(80.0, 2200.0, 20.0)
    wake = write(tmp_path / "wake.csv", times, ramp(times, 3.99e9, 0.2e12))
    held = write(tmp_path / "held.csv", times, np.full(times.size, 4.0e9))
    found = wake_from_runs.offsets(wake, held)
    assert found["offset_hz"] == pytest.approx(-10e6, abs=1e3)
    assert found["slope_hz_s"] == pytest.approx(0.2e12, rel=1e-4)


def test_offset_against_the_run_itself(tmp_path):
    print("without a held run, the offset is taken against the mean of the run's last 200 ns")
    times = np.arange(80.0, 1200.0, 20.0)
    frequencies = 4.0e9 - 5e6 * np.exp(-(times - 80.0) / 100.0)
    found = wake_from_runs.offsets(write(tmp_path / "wake.csv", times, frequencies))
    settled = np.mean(frequencies[times >= times[-1] - 200.0])
    assert found["offset_hz"] == pytest.approx(np.interp(356.0, times, frequencies) - settled, abs=1e3)


def test_settled_frequency_is_read_at_2_us(tmp_path):
    print("the held run's frequency is read at 2 us, not at its end")
    times = np.arange(80.0, 2200.0, 20.0)
    wake = write(tmp_path / "wake.csv", times, np.full(times.size, 3.99e9))
    held = write(tmp_path / "held.csv", times, ramp(times, 4.0e9, 1e12))
    expected = 3.99e9 - (4.0e9 + 1e12 * (2000.0 - wake_from_runs.PUMP_RELEASE_NS) * 1e-9)
    assert wake_from_runs.offsets(wake, held)["offset_hz"] == pytest.approx(expected, abs=1e3)


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + "80.0,3.99\n100.0,3.99,0.0\n120.0,3.99,0.0\n",
    HEADER + "80.0,3.99,0.0\n100.0,nan,0.0\n120.0,3.99,0.0\n",
    HEADER + "80.0,3.99,0.0\n60.0,3.99,0.0\n120.0,3.99,0.0\n",
    "# title\ntime_ns,offset_mhz\n80.0,0.0\n100.0,0.0\n120.0,0.0\n",
])
def test_garbled_trajectory_raises(tmp_path, text):
    print(f"a garbled or short trajectory must raise: {text[:40]!r}")
    path = tmp_path / "wake.csv"
    path.write_text(text)
    with pytest.raises(wake_from_runs.WakeError):
        wake_from_runs.read_trajectory(path)


def test_missing_run_raises(tmp_path):
    print("a run folder without its trajectory must raise")
    with pytest.raises(wake_from_runs.WakeError):
        wake_from_runs.read_trajectory(tmp_path / "none.csv")


def test_short_run_fits_to_its_end(tmp_path):
    print("a run that ends at 1.18 us fits its slope from the release to its end")
    times = np.arange(80.0, 1200.0, 20.0)
    wake = write(tmp_path / "wake.csv", times, ramp(times, 3.99e9, 0.3e12))
    held = write(tmp_path / "held.csv", np.arange(80.0, 2200.0, 20.0), np.full(106, 4.0e9))
    found = wake_from_runs.offsets(wake, held)
    assert found["fit_end_ns"] == pytest.approx(1180.0)
    assert found["slope_hz_s"] == pytest.approx(0.3e12, rel=1e-4)


def test_run_that_stops_early_raises(tmp_path):
    print("a run that ends within 0.5 us of the release cannot give the slope")
    times = np.arange(80.0, 800.0, 20.0)
    wake = write(tmp_path / "wake.csv", times, np.full(times.size, 3.99e9))
    held = write(tmp_path / "held.csv", np.arange(80.0, 2200.0, 20.0), np.full(106, 4.0e9))
    with pytest.raises(wake_from_runs.WakeError):
        wake_from_runs.offsets(wake, held)


def test_table_lists_every_corner():
    print("model/wake.py holds tt, ss_hot and ff_cold, each offset within 30 MHz")
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model.wake import WAKE
    assert set(WAKE) == set(wake_from_runs.CORNERS)
    for values in WAKE.values():
        assert abs(values["offset_hz"]) < 30e6
        assert abs(values["slope_hz_s"]) < 1e12
