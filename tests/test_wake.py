"""Known answers for the wake trajectory"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
import wake  # noqa: E402
from osc_measure import MeasureError  # noqa: E402

STEP = 5e-12
F_SETTLED = 4.0e9
F_STEP = 8e6
RAMP = 1e-6


def ramp_phase(time, ramp=RAMP):
    """Phase of a swing whose frequency falls linearly by F_STEP over RAMP after the enable, then holds."""
    held = np.minimum(np.clip(time - wake.ENABLE, 0, None), ramp)
    return 2 * np.pi * (F_SETTLED * time + F_STEP * (held - held ** 2 / (2 * ramp))) + 0.4


def ramp_record(length=wake.LENGTH, ramp=RAMP):
    """The ramp's swing, its envelope growing from 40 to 80 ns after the enable as a tank's does."""
    time = np.arange(0, length, STEP)
    envelope = np.clip((time - wake.ENABLE - 40e-9) / 40e-9, 1e-3, 1.0)
    return time, envelope * np.sin(ramp_phase(time, ramp))


def expected_offset(after):
    return F_STEP * max(0.0, 1 - after / RAMP)


def measured(time, signal):
    found = wake.trajectory(time, signal, wake.window_centres(), reference=wake.ENABLE + wake.REFERENCE)
    return (found["centres"] - wake.ENABLE, found["frequencies"] - found["final"], found["final"],
            found["amplitudes"])


def test_ramp_gives_its_own_trajectory():
    print("trajectory: 8 MHz falling linearly over 1 us")
    time, signal = ramp_record()
    centres, offsets, final, amplitudes = measured(time, signal)
    assert final == pytest.approx(F_SETTLED, abs=2e3)
    assert centres[0] == pytest.approx(60e-9)
    assert amplitudes[-1] == pytest.approx(1.0, abs=1e-3)
    for moment in wake.MOMENTS:
        assert wake.at_moment(centres, offsets, moment) == pytest.approx(expected_offset(moment), abs=2e3)


def test_ramp_settles_and_peaks_where_expected():
    print("trajectory: within 0.5 MHz from 940 ns, largest after 400 ns is 4.8 MHz")
    time, signal = ramp_record()
    centres, offsets, _, _ = measured(time, signal)
    assert wake.settle_time(centres, offsets) == pytest.approx(940e-9)
    largest, when = wake.largest_after(centres, offsets, 400e-9)
    assert largest == pytest.approx(4.8e6, abs=2e3)
    assert when == pytest.approx(400e-9)


def test_drift_to_the_end_never_settles():
    print("settling: a ramp that lasts past the run has no settling time")
    time, signal = ramp_record(ramp=2.5e-6)
    centres, offsets, _, _ = measured(time, signal)
    assert wake.settle_time(centres, offsets) is None


def test_window_means_cancel_the_ripple():
    print("node means: a 10 mV/us ramp under 50 mV of ripple at the swing's frequency and its second harmonic")
    time, signal = ramp_record()
    found = wake.trajectory(time, signal, wake.window_centres(), reference=wake.ENABLE + wake.REFERENCE)
    swing = ramp_phase(time)
    values = 0.9 + 0.01e6 * time + 0.05 * np.sin(swing + 1.0) + 0.02 * np.sin(2 * swing)
    means = spice.window_means(time, values, found["firsts"], found["lasts"], MeasureError)
    middles = 0.5 * (found["firsts"] + found["lasts"])
    assert means == pytest.approx(0.9 + 0.01e6 * middles, abs=2e-5)


def test_short_record_fails():
    print("trajectory: a record that stops at 1.5 us must fail")
    time, signal = ramp_record(length=1.5e-6)
    with pytest.raises(MeasureError):
        measured(time, signal)


def test_garbled_records_fail():
    print("trajectory: NaN, reversed time, a stalled swing and no swing must fail")
    time, signal = ramp_record()
    broken = signal.copy()
    broken[200000] = np.nan
    with pytest.raises(MeasureError):
        measured(time, broken)
    with pytest.raises(MeasureError):
        measured(time[::-1], signal)
    stalled = signal.copy()
    stalled[(time > 1.0e-6) & (time < 1.003e-6)] = 0.5
    with pytest.raises(MeasureError):
        measured(time, stalled)
    with pytest.raises(MeasureError):
        measured(time, np.full_like(time, 0.2))
    found = wake.trajectory(time, signal, wake.window_centres(), reference=wake.ENABLE + wake.REFERENCE)
    with pytest.raises(MeasureError):
        spice.window_means(time, signal[:-3], found["firsts"], found["lasts"], MeasureError)
    with pytest.raises(MeasureError):
        spice.window_means(time, signal, found["firsts"] + 1e-6, found["lasts"] + 1e-6, MeasureError)


def test_deck_steps_the_enable(bench_files):
    print("deck: the enable is a step at 10 ns and every slow node is written")
    text = wake.deck(12, 0.8426)
    assert "ven en 0 {vdd}" not in text
    assert "ven en 0 pwl(0 0 1e-08 0 1.01e-08 {vdd})" in text
    written = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert written.split()[2:] == ["v(tp)", "v(tn)"] + [probe for _, probe, _, _ in wake.NODES]
    assert "tran 5e-12 2.2e-06 0 5e-12" in text


def test_held_deck_ties_vtrk(bench_files):
    print("deck: VTRK held at its tap through 1 kohm, and the tight Newton tolerance kept")
    text = wake.deck(12, 0.8426, vtrk="held")
    assert "rtrk vtrkset vtrk 1k" in text and "20meg" not in text
    assert ".options method=trap klu reltol=1e-5 trtol=700" in text


def test_bypass_deck_drives_vtrk_from_trk_dac(bench_files):
    print("deck: trk_dac at code 64 in place of the fixture's RC, its bypass open again at div8's release")
    text = wake.deck(12, 0.8426, vtrk="bypass")
    assert "rtrk vtrkset" not in text and "ctrk vtrk" not in text and "vtrkset" not in text
    assert f".include {wake.TRK_DAC}" in text
    assert "xtrk t0 t1 t2 t3 t4 t5 t6 byp vtrk vdd 0 trk_dac" in text
    assert "vt6 t6 0 {vdd*1}" in text and "vt0 t0 0 {vdd*0}" in text
    release = wake.ENABLE + wake.DIV8_RELEASE
    assert f"vbyp byp 0 pwl(0 0 1e-08 0 1.01e-08 {{vdd}} {release:g} {{vdd}} {release + wake.EDGE:g} 0)" in text


def test_unknown_vtrk_mode_raises(bench_files):
    print("deck: a VTRK mode that is not built must raise")
    with pytest.raises(ValueError):
        wake.deck(12, 0.8426, vtrk="floating")
