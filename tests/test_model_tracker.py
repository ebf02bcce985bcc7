"""Known answers for the drift tracker, the tracked sweep and one tracking step"""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import figures, loop, temperature, tracker
from model.drift import DriftCurve
from model.parameters import check

SAMPLE = Path(__file__).parent / "cases" / "model_params_tt.json"
F_REF = 125e6
PERIOD = 64 / F_REF
CODES = [0, 32, 64, 96, 127]


def kv_line(kv=100e6):
    volts = [0.3, 0.85, 1.4]
    return {"vctrl": volts, "hz": [4e9 + kv * (v - 0.85) for v in volts]}


def drift_line(slope):
    return DriftCurve([-40.0, 40.0, 125.0], [4e9 + slope * (t - 40) for t in (-40.0, 40.0, 125.0)])


def trk_line(hz_per_code):
    curve = {"codes": CODES, "hz": [4e9 + hz_per_code * (c - 64) for c in CODES]}
    return tracker.TrackingCurve(curve, curve)


def tank(slope=-200e3, hz_per_code=1e6, tau=1e-6, vdd=1.8):
    return temperature.Tank(kv_line(), drift_line(slope), trk_line(hz_per_code), tracker.Step.first_order(tau),
                            F_REF, vdd)


def ramp_run(plant, start, end, v_cal=0.85, trkcfg=tracker.TRKCFG):
    ramps = tracker.Ramps([start], [[end]], temperature.SLEW_K_PER_S)
    return tracker.follow(ramps, [v_cal], plant.curve, plant.drift, plant.tracking, plant.step, F_REF, plant.vdd,
                          trkcfg, record=True)


@pytest.mark.parametrize("vdd, vctrl, pair, side", [
    (1.8, 0.85, (7, 8), 0),
    (1.8, 0.90, (8, 9), 1),
    (1.8, 0.80, (6, 7), -1),
    (1.8, 0.30, (0, 0), -1),
    (1.8, 1.50, (15, 15), 1),
    (1.71, 0.85, (8, 9), 1),
    (1.71, 0.80, (7, 8), 0),
    (1.71, 0.77, (6, 7), -1),
])
def test_tracked_pair_and_side(vdd, vctrl, pair, side):
    print(f"{vctrl} V at {vdd} V: taps {pair}, side {side:+d}")
    lower, upper = tracker.tracked_pair(vctrl, vdd)
    assert (int(lower), int(upper)) == pair
    assert int(tracker.window_side(lower, upper)) == side


def test_side_from_position_agrees_with_the_pair():
    print("the position shortcut gives the pair's side everywhere, whole taps included")
    position = np.r_[np.linspace(-3, 18, 2101), np.arange(-3, 19)]
    assert np.array_equal(tracker.position_side(position), tracker.window_side(*tracker.pair_at(position)))


@pytest.mark.parametrize("start, end, sign", [(-40.0, 125.0, 1), (125.0, -40.0, -1)])
def test_ramp_steps_first_step_and_lag(start, end, sign):
    print(f"{start:g} to {end:g} C at -200 kHz/K and 1 MHz a code: 30 steps after the first 3 MHz, "
          "first step 128 windows after leaving the centre, lag of 128 windows of ramp")
    run = ramp_run(tank(), start, end)
    trk = run["trk"][0]
    position = run["position"][0]

    # 33 MHz of drift, 3 MHz of it inside the dead band
    assert abs(int(run["steps"][0]) - 30) <= 1
    assert sign * (trk[-1] - 64) == run["steps"][0]

    # first step exactly TRKCFG windows after the pair leaves the centre
    left = int(np.argmax(tracker.position_side(position) != 0))
    moved = int(np.argmax(trk != 64))
    assert moved - left == tracker.TRKCFG

    # VCTRL overshoots the edge by the ramp over TRKCFG windows, 2 GHz/s over 6 MHz a tap
    rate = 200e3 * temperature.SLEW_K_PER_S / 6e6
    overshoot = position.max() - 8 if sign > 0 else 7 - position.min()
    assert rate * tracker.TRKCFG * PERIOD <= overshoot <= rate * (tracker.TRKCFG + 1) * PERIOD


def test_halving_trkcfg_halves_the_lag():
    print("TRKCFG 64 overshoots by half as much as 128")
    long = ramp_run(tank(), -40.0, 125.0)["position"][0].max() - 8
    short = ramp_run(tank(), -40.0, 125.0, trkcfg=64)["position"][0].max() - 8
    assert short == pytest.approx(long / 2, rel=0.02)


def test_measured_step_matches_its_first_order_form():
    print("a sampled 50 us step follows the same path as the first-order form")
    times = np.r_[np.linspace(0, 10e-6, 41), np.linspace(12e-6, 200e-6, 95)]
    sampled = tracker.Step(times, 1 - np.exp(-times / 50e-6), 50e-6)
    exact = tank(tau=50e-6)
    measured = tank(tau=50e-6)
    measured.step = sampled
    first = ramp_run(exact, -40.0, 125.0)
    second = ramp_run(measured, -40.0, 125.0)
    assert np.array_equal(first["trk"], second["trk"])
    assert np.max(np.abs(first["position"] - second["position"])) < 1e-3


def test_falling_tracking_curve_runs_away():
    print("a tracking curve that falls with the code drives TRK to its end and VCTRL to tap 15")
    plant = tank(hz_per_code=-1e6)
    assert plant.tracking.direction == -1
    result = temperature.tracked(plant, (0.85, 0.85), cases=[(-40.0, 0.85, 125.0)], slew=1e5)
    assert result["limit"]
    assert result["trk_max"] == 127
    assert result["tap_max"] == 15


@pytest.mark.parametrize("cold, hot", [
    ([4.05e9, 4.03e9, 4.04e9, 4.06e9, 4.07e9], [4.0e9 + 1e6 * (c - 64) for c in CODES]),
    ([4.0e9 + 1e6 * (c - 64) for c in CODES], [4.05e9, 4.05e9, 4.06e9, 4.07e9, 4.08e9]),
    ([4.0e9 + 1e6 * (c - 64) for c in CODES], [4.0e9 - 1e6 * (c - 64) for c in CODES]),
])
def test_unusable_tracking_curves_fail(cold, hot):
    print("a curve that turns back, is flat somewhere, or runs opposite to the other must raise")
    with pytest.raises(tracker.TrackerError):
        tracker.TrackingCurve({"codes": CODES, "hz": cold}, {"codes": CODES, "hz": hot})


@pytest.mark.parametrize("swap", [False, True])
def test_largest_step_over_both_curves(swap):
    print("1.25 MHz a code between codes 64 and 96 of one curve is the largest, whichever curve holds it")
    steep = {"codes": CODES, "hz": [3.95e9, 3.971e9, 4.0e9, 4.04e9, 4.072e9]}
    gentle = {"codes": CODES, "hz": [3.94e9, 3.967e9, 4.0e9, 4.036e9, 4.063e9]}
    pair = (gentle, steep) if swap else (steep, gentle)
    assert tracker.TrackingCurve(*pair).largest_step() == pytest.approx(40e6 / 32)


def test_tracking_curve_is_linear_in_temperature():
    print("halfway between -40 and 125 C the offset from mid-code is the mean of both curves")
    cold = {"codes": CODES, "hz": [3.95e9, 3.971e9, 4.0e9, 4.04e9, 4.072e9]}
    hot = {"codes": CODES, "hz": [3.91e9, 3.935e9, 3.96e9, 3.99e9, 4.02e9]}
    curve = tracker.TrackingCurve(cold, hot)
    assert curve.relative(42.5, 96) == pytest.approx((40e6 + 30e6) / 2)
    assert curve.relative(-40.0, 16) == pytest.approx(-50e6 + 0.5 * 21e6)
    assert curve.relative(125.0, 64) == 0.0


def test_ramps_follow_their_legs():
    print("from 10 C to -40, 125 and -40 C at 10 K/ms")
    ramps = tracker.Ramps([10.0], [[-40.0, 125.0, -40.0]], 1e4)
    assert ramps.duration[0] == pytest.approx(380 / 1e4)
    assert ramps.at([0.0, 5e-3, 10e-3, 15e-3, 38e-3, 50e-3])[0] == pytest.approx([10, -40, 10, 60, -40, -40])


def two_cases(order):
    # a tracking curve too weak to centre either case, so each is judged over its whole run
    plant = tank(slope=-50e3, hz_per_code=0.01e6)
    cases = [(40.0, 0.71, -40.0), (40.0, 1.01, 125.0)]
    return temperature.tracked(plant, (0.71, 1.01), cases=cases if order else cases[::-1], slew=1e5)


@pytest.mark.parametrize("order", [True, False])
def test_sweep_takes_each_worst_from_its_own_case(order):
    print("calibrations at 0.71 and 1.01 V, never centred: the lowest tap and code come from the first, "
          "the highest from the second")
    result = two_cases(order)
    assert (result["tap_min"], result["tap_max"]) == (4, 11)
    assert (result["tap_cal_min"], result["tap_cal_max"]) == (4, 11)
    assert result["lowest"] == (40.0, 0.71, -40.0)
    assert result["highest"] == (40.0, 1.01, 125.0)
    low = result["each"]["trk_min"][result["cases"].index((40.0, 0.71, -40.0))]
    high = result["each"]["trk_max"][result["cases"].index((40.0, 1.01, 125.0))]
    assert (result["trk_min"], result["trk_max"]) == (low, high)
    assert low < 64 < high
    assert not result["centred"]


def test_sweep_covers_every_calibration():
    print("12 temperatures, both ends of the lock range and both first directions")
    cases = temperature.calibrations((0.65, 1.10))
    assert len(cases) == 48
    assert {t for t, _, _ in cases} == set(np.r_[np.arange(-40.0, 125.0, 15.0), 125.0])


def test_trajectory_runs_to_the_first_end():
    print("one case's trajectory ends back at its first end after 495 K at 10 K/ms")
    path = temperature.trajectory(tank(), (125.0, 0.85, -40.0))
    assert path["time"][-1] == pytest.approx(49.5e-3, abs=PERIOD)
    assert path["temperature"][-1] == pytest.approx(-40.0, abs=0.01)
    assert np.all(np.diff(path["time"]) == pytest.approx(PERIOD))
    assert 7 - 0.1 < path["position"][-1] < 8 + 0.1


def test_steepest_drift_is_at_an_end():
    print("4e9 - 300 kHz/K (T - 40) - 500 (T - 40)^2 is steepest at 125 C, -385 kHz/K")
    points = [4.0e9 - 300e3 * (t - 40) - 500.0 * (t - 40) ** 2 for t in (-40.0, 40.0, 125.0)]
    assert temperature.steepest_drift(DriftCurve([-40.0, 40.0, 125.0], points)) == pytest.approx(385e3)


def sample_loop(kv=94.6e6, icp=235e-6):
    p = check(json.loads(SAMPLE.read_text()))
    impedance = loop.filter_impedance(p["rz"], p["cz"], p["cp"], p["r3"], p["c3"])
    system = loop.open_loop(icp, p["pfd_gain_small"], kv, p["n"], impedance)
    acceleration = p["pfd_gain_small"] * icp * kv / (p["n"] * (p["cz"] + p["cp"] + p["c3"]))
    return system, acceleration


@pytest.mark.parametrize("tau, tolerance", [(200e-6, 0.02), (52.8e-6, 0.05)])
def test_slow_first_order_step_lags_by_its_initial_ramp(tau, tolerance):
    print(f"1 MHz with tau {tau * 1e6:.1f} us on a 2 MHz loop: peak near (step / tau) / (K_a f_out)")
    system, acceleration = sample_loop()
    lag = tracker.step_lag(system, 1e6, tracker.Step.first_order(tau), F_REF, 32)
    expected = (1e6 / tau) / (acceleration * 4e9)
    assert lag == pytest.approx(expected, rel=tolerance)
    assert lag <= expected


def test_steady_ramp_lag_is_exact():
    print("a straight ramp of 1 MHz over 1 ms settles at r / (K_a f_out)")
    system, acceleration = sample_loop()
    lag = tracker.step_lag(system, 1e6, tracker.Step.ramp(1e-3), F_REF, 32)
    assert lag == pytest.approx(temperature.tracking_error(1e9, acceleration, 4e9), rel=1e-3)


def test_step_lag_scales_with_the_step_and_falls_with_gain():
    print("twice the step gives twice the error, and a higher gain gives less")
    system, _ = sample_loop()
    fast, _ = sample_loop(kv=123e6)
    step = tracker.Step.first_order(52.8e-6)
    one = tracker.step_lag(system, 1e6, step, F_REF, 32)
    assert tracker.step_lag(system, 2e6, step, F_REF, 32) == pytest.approx(2 * one, rel=1e-9)
    assert tracker.step_lag(fast, 1e6, step, F_REF, 32) < one


def test_bypass_step_is_far_larger():
    print("the same code reached in 484 ns instead of through the filter")
    system, _ = sample_loop()
    slow = tracker.step_lag(system, 1e6, tracker.Step.first_order(52.8e-6), F_REF, 32)
    fast = tracker.step_lag(system, 1e6, tracker.Step.ramp(484e-9), F_REF, 32)
    assert fast > 20 * slow


def test_unstable_loop_has_no_step_error():
    print("20 times the pump current leaves no margin, so one step's error must raise")
    system, _ = sample_loop(icp=20 * 235e-6)
    with pytest.raises(tracker.TrackerError):
        tracker.step_lag(system, 1e6, tracker.Step.first_order(52.8e-6), F_REF, 32)


@pytest.mark.parametrize("order", [(94.6e6, 123e6), (123e6, 94.6e6)])
def test_track_step_row_is_the_worse_gain(order):
    print(f"gains {order[0] / 1e6:.1f} then {order[1] / 1e6:.1f} MHz/V: the lower gain lags more")
    p = check(json.loads(SAMPLE.read_text()))
    p["kv_low"], p["kv_high"] = min(order), max(order)
    rows = figures.track_step_rows(p, 235e-6)
    step = tracker.Step(p["trk_step"]["time"], p["trk_step"]["fraction"], p["trk_tau"])
    lags = [tracker.step_lag(sample_loop(kv)[0], rows["size"], step, F_REF, 32) for kv in order]
    assert rows["filter"] == pytest.approx(max(lags))
    assert rows["filter"] == pytest.approx(lags[order.index(94.6e6)])


@pytest.mark.parametrize("time, fraction", [
    ([0.0, 2e-6, 1e-6], [0.0, 0.1, 0.2]),
    ([0.0, 1e-6, 2e-6], [0.0, math.nan, 0.2]),
    ([-1e-6, 1e-6, 2e-6], [0.0, 0.1, 0.2]),
    ([0.0, 1e-6, 2e-6], [0.0, 0.1]),
    ([0.0, 1e-6, 2e-6], [0.0, 20.0, 40.0]),
    ([0.0, 1e-6, "late"], [0.0, 0.1, 0.2]),
])
def test_garbled_step_record_fails(time, fraction):
    print(f"step record {time}, {fraction} must raise")
    with pytest.raises(tracker.TrackerError):
        tracker.Step(time, fraction, 50e-6)


@pytest.mark.parametrize("v_cal, calibration, held", [(1.093, (11, 12), (7, 8)), (0.613, (3, 4), (7, 8))])
def test_held_taps_start_once_the_tracker_has_centred(v_cal, calibration, held):
    print(f"calibrated at {v_cal} V with no drift: taps {calibration} at calibration, {held} once centred")
    plant = tank(slope=0.0)
    run = ramp_run(plant, 27.0, 67.0, v_cal=v_cal)
    assert (int(run["tap_cal_min"][0]), int(run["tap_cal_max"][0])) == (min(calibration[0], held[0]),
                                                                          max(calibration[1], held[1]))
    assert (int(run["tap_min"][0]), int(run["tap_max"][0])) == held
    assert bool(run["centred"][0])

    # 0.24 V at 100 MHz/V is 24 codes of 1 MHz, one step every 128 windows
    steps = abs(v_cal - 0.85) * 100
    assert run["centre_time"][0] == pytest.approx(math.ceil(steps - 1) * 128 * PERIOD, rel=0.1)


def test_a_case_that_never_centres_is_judged_whole():
    print("a tracking curve of 0.1 MHz a code cannot bring 1.09 V back, so calibration counts")
    plant = tank(slope=0.0, hz_per_code=0.1e6)
    run = ramp_run(plant, 27.0, 67.0, v_cal=1.09)
    assert not bool(run["centred"][0])
    assert int(run["tap_max"][0]) == int(run["tap_cal_max"][0]) == 12
