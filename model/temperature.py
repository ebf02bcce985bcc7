"""Temperature sweep in lock"""
import math

import numpy as np

from . import counts

T_LOW = -40.0
T_HIGH = 125.0

# Fastest slew assumed for the datasheet, 10 K per millisecond
SLEW_K_PER_S = 1e4

FIRST_TAP = 1
LAST_TAP = 14


def lock_vctrl(curve, v_cal, drift_hz_per_k, t_cal, temperature):
    """VCTRL that holds the calibrated frequency after the tank has drifted from T_CAL.

    f_curve(V) + drift (T - T_cal) = f_curve(V_cal)
    """
    f_cal = np.interp(v_cal, curve["vctrl"], curve["hz"])
    return counts.curve_vctrl(curve, f_cal - drift_hz_per_k * (temperature - t_cal))


def tracked_taps(vctrl, vdd=counts.VDD_NOMINAL):
    """Two taps between which the comparator dithers, held to the DAC's 0 to 15."""
    below = math.floor(counts.tap_position(vctrl, vdd))
    return min(max(below, 0), counts.TAPS - 1), min(max(below + 1, 0), counts.TAPS - 1)


def tracking_error(ramp_hz_per_s, acceleration_constant, f_out):
    """Reference-referred phase lag of a type-2 loop under a frequency ramp: r / (K_a f_out).

    K_a = lim s^2 L(s) in 1/s^2 and the ramp is at the output frequency.
    """
    return abs(ramp_hz_per_s) / (acceleration_constant * f_out)


def sweep(curve, drift_hz_per_k, lock_range, points=34, vdd=counts.VDD_NOMINAL):
    """Taps reached while sweeping -40 to 125 C and back, from a calibration at any temperature.

    The calibration leaves VCTRL anywhere in LOCK_RANGE. VCTRL moves monotonically with
    temperature, so the ends of the sweep hold its extremes.
    """
    lowest, highest = math.inf, -math.inf
    for t_cal in np.linspace(T_LOW, T_HIGH, points):
        for v_cal in lock_range:
            for temperature in (T_LOW, T_HIGH):
                v = lock_vctrl(curve, v_cal, drift_hz_per_k, t_cal, temperature)
                lowest, highest = min(lowest, v), max(highest, v)
    tap_min, tap_max = tracked_taps(lowest, vdd)[0], tracked_taps(highest, vdd)[1]
    return {"vctrl_min": lowest, "vctrl_max": highest, "tap_min": tap_min, "tap_max": tap_max,
            "inside": FIRST_TAP <= tap_min and tap_max <= LAST_TAP}
