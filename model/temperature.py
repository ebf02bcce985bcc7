"""Temperature sweep in lock"""
import math
from dataclasses import dataclass

import numpy as np

from . import counts, tracker
from .drift import DriftCurve

T_LOW = -40.0
T_HIGH = 125.0

# Fastest slew assumed for the datasheet, 10 K per millisecond
SLEW_K_PER_S = 1e4

# Calibration temperatures every 15 K from -40 C, and 125 C
CALIBRATION_SPACING = 15.0

FIRST_TAP = 1
LAST_TAP = 14


@dataclass
class Tank:
    curve: dict
    drift: DriftCurve
    tracking: tracker.TrackingCurve
    step: tracker.Step
    f_ref: float
    vdd: float

    @classmethod
    def from_parameters(cls, p):
        drift = DriftCurve(p["drift_curve"]["temperature"], p["drift_curve"]["hz"])
        tracking = tracker.TrackingCurve(p["trk_curve_cold"], p["trk_curve_hot"])
        step = tracker.Step(p["trk_step"]["time"], p["trk_step"]["fraction"], p["trk_tau"])
        return cls(p["kv_curve"], drift, tracking, step, p["f_ref"], p["vdd"])


def calibrations(lock_range, spacing=CALIBRATION_SPACING):
    """Calibration temperature, lock point and first end of every case."""
    temperatures = np.r_[np.arange(T_LOW, T_HIGH, spacing), T_HIGH]
    points = sorted(set(float(v) for v in lock_range))
    return [(float(t), v, end) for t in temperatures for v in points for end in (T_LOW, T_HIGH)]


def ramps(cases, slew=SLEW_K_PER_S):
    """From the calibration to the first end, to the other end, and back to the first."""
    start = [t for t, _, _ in cases]
    ends = [[end, T_LOW + T_HIGH - end, end] for _, _, end in cases]
    return tracker.Ramps(start, ends, slew)


def tracked(tank, lock_range, trkcfg=tracker.TRKCFG, cases=None, slew=SLEW_K_PER_S):
    """Tracked taps and codes over every case, each figure the worst case's.

    Ties go to the first case in the list.
    """
    cases = calibrations(lock_range) if cases is None else list(cases)
    if not cases:
        raise tracker.TrackerError("the sweep holds no case")
    result = tracker.follow(ramps(cases, slew), [v for _, v, _ in cases], tank.curve, tank.drift, tank.tracking,
                            tank.step, tank.f_ref, tank.vdd, trkcfg)

    # pick the worst case of each figure
    lowest = int(np.argmin(result["tap_min"]))
    highest = int(np.argmax(result["tap_max"]))
    travel = result["trk_max"] - result["trk_min"]
    furthest = int(np.argmax(travel))
    tap_min = int(result["tap_min"][lowest])
    tap_max = int(result["tap_max"][highest])
    trk_min = int(np.min(result["trk_min"]))
    trk_max = int(np.max(result["trk_max"]))
    return {
        "tap_min": tap_min,
        "tap_max": tap_max,
        "tap_cal_min": int(np.min(result["tap_cal_min"])),
        "tap_cal_max": int(np.max(result["tap_cal_max"])),
        "centred": bool(np.all(result["centred"])),
        "centre_time": float(np.max(result["centre_time"])),
        "trk_min": trk_min,
        "trk_max": trk_max,
        "limit": trk_min == 0 or trk_max == tracker.LAST_CODE,
        "inside": FIRST_TAP <= tap_min and tap_max <= LAST_TAP,
        "vctrl_min": float(np.min(result["vctrl_min"])),
        "vctrl_max": float(np.max(result["vctrl_max"])),
        "lowest": cases[lowest],
        "highest": cases[highest],
        "furthest": cases[furthest],
        "cases": cases,
        "each": result,
    }


def trajectory(tank, case, trkcfg=tracker.TRKCFG, slew=SLEW_K_PER_S):
    """Time, temperature, VCTRL's tap position and TRK of one case, window by window."""
    profile = ramps([case], slew)
    run = tracker.follow(profile, [case[1]], tank.curve, tank.drift, tank.tracking, tank.step, tank.f_ref,
                         tank.vdd, trkcfg, record=True)
    end = int(math.floor(profile.duration[0] / run["period"] + 1e-9)) + 1
    out = {"time": run["time"][:end]}
    for name in ("temperature", "position", "trk"):
        out[name] = run[name][0, :end]
    return out


def steepest_drift(drift, low=T_LOW, high=T_HIGH):
    """Largest |df/dT| of the drift curve over the range; a quadratic's slope is steepest at an end."""
    slope = np.polyder(drift.coefficients)
    return float(np.max(np.abs(np.polyval(slope, [low, high]))))


def tracking_error(ramp_hz_per_s, acceleration_constant, f_out):
    """Reference-referred phase lag of a type-2 loop under a frequency ramp: r / (K_a f_out).

    K_a = lim s^2 L(s) in 1/s^2 and the ramp is at the output frequency.
    """
    return abs(ramp_hz_per_s) / (acceleration_constant * f_out)


def lock_vctrl(curve, v_cal, slope_hz_per_k, t_cal, temperature):
    """VCTRL that holds the calibrated frequency after a linear drift from T_CAL, no tracker.

    f_curve(V) + slope (T - T_cal) = f_curve(V_cal)
    """
    f_cal = np.interp(v_cal, curve["vctrl"], curve["hz"])
    return counts.curve_vctrl(curve, f_cal - slope_hz_per_k * (temperature - t_cal))


def tracked_taps(vctrl, vdd=counts.VDD_NOMINAL):
    """Two taps between which the comparator dithers, held to the DAC's 0 to 15."""
    lower, upper = tracker.tracked_pair(vctrl, vdd)
    return int(lower), int(upper)


def sweep(curve, slope_hz_per_k, lock_range, points=34, vdd=counts.VDD_NOMINAL):
    """Taps reached with a linear drift and no tracker, from a calibration at any temperature.

    The drift-split script bounds fixed compensations with it. VCTRL moves monotonically with
    temperature, so the ends of the range hold its extremes.
    """
    lowest, highest = math.inf, -math.inf
    for t_cal in np.linspace(T_LOW, T_HIGH, points):
        for v_cal in lock_range:
            for temperature in (T_LOW, T_HIGH):
                v = lock_vctrl(curve, v_cal, slope_hz_per_k, t_cal, temperature)
                lowest, highest = min(lowest, v), max(highest, v)
    tap_min, tap_max = tracked_taps(lowest, vdd)[0], tracked_taps(highest, vdd)[1]
    return {"vctrl_min": lowest, "vctrl_max": highest, "tap_min": tap_min, "tap_max": tap_max,
            "inside": FIRST_TAP <= tap_min and tap_max <= LAST_TAP}
