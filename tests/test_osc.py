"""Known answers for the oscillator measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from osc_measure import (MeasureError, centred_code, oscillation_frequency, overlaps,  # noqa: E402
                         pair_devices, tuning_point, worst)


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


SPLIT_CORE = """* extracted core
.subckt other TP TN VSS
X1 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt vco_core TP TN VCTRL B0 B1 B2 B3 VDD VSS
Xfinger_a TP TN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6
+ as=0.7 ps=5.6 w=5 l=0.15
XQ7 VSS TN TP__2 VSS sky130_fd_pr__nfet_01v8 w = 5 l = 0.15 $ drain and source swapped
x_crossB tn tp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X12 gp0 bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=10.2 l=0.15
X13 TP TN TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X14 TN VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X15 TN TP VSS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X16 TP VSS sky130_fd_pr__cap_mim_m3_1 w=14.63 l=14.63
C7 TP VSS 1.2f
.ends
"""


def test_pair_found_however_named_or_split():
    print("pair: three fingers under odd names, one with drain and source swapped")
    devices = pair_devices(SPLIT_CORE)
    assert devices == [
        ("xfinger_a", "xfinger_a.msky130_fd_pr__nfet_01v8", "tp"),
        ("xq7", "xq7.msky130_fd_pr__nfet_01v8", "tp"),
        ("x_crossb", "x_crossb.msky130_fd_pr__nfet_01v8", "tn"),
    ]


def test_pair_of_model_cards_probes_the_card():
    print("pair: M cards are probed by their own name")
    text = """.subckt vco_core TP TN VSS
M1 TP TN VSS VSS nfet_model w=5 l=0.15
Mleft TP TN VSS VSS sky130_fd_pr__nfet_01v8__model.48 w=5 l=0.15
Mright TN TP VSS VSS sky130_fd_pr__nfet_01v8__model.48 w=5 l=0.15
.ends vco_core
"""
    assert pair_devices(text) == [("mleft", "mleft", "tp"), ("mright", "mright", "tn")]


def test_pair_needs_both_sides():
    print("pair: a core with no pair, or one side only, must fail")
    with pytest.raises(MeasureError):
        pair_devices(SPLIT_CORE.replace("TN TP__2", "TN gp0").replace("Xfinger_a TP", "Xfinger_a gp0")
                     .replace("x_crossB tn", "x_crossB vctrl"))
    with pytest.raises(MeasureError):
        pair_devices(SPLIT_CORE.replace("x_crossB tn tp", "x_crossB tn vctrl"))


def test_pair_rejects_a_garbled_netlist():
    print("pair: garbled cards, a missing cell and hidden devices must fail")
    garbled = [
        SPLIT_CORE.replace("x_crossB tn tp vss vss", "x_crossB tn tp vss"),
        SPLIT_CORE.replace("+ as=0.7", "+ as= ps=0.7"),
        SPLIT_CORE.replace("w=10.2 l=0.15", "w=10.2 sky130_fd_pr__nfet_01v8"),
        SPLIT_CORE.replace("C7 TP VSS 1.2f", "C7 TP"),
        SPLIT_CORE.replace("vco_core", "vco_kore"),
        SPLIT_CORE.rsplit(".ends", 1)[0],
        SPLIT_CORE.replace("X16 TP VSS sky130_fd_pr__cap_mim_m3_1", "X16 TP TN VSS other"),
        "+ w=1\n" + SPLIT_CORE,
        "",
    ]
    for text in garbled:
        with pytest.raises(MeasureError):
            pair_devices(text)
