"""Count windows and DAC taps"""
import math

import numpy as np

TAP_BASE = 0.4
TAP_STEP = 0.06
TAPS = 16
VDD_NOMINAL = 1.8


def tap_voltage(code, vdd=VDD_NOMINAL):
    """DAC tap voltage; the string is ratiometric, so every tap scales with VDD."""
    if not 0 <= code < TAPS or code != int(code):
        raise ValueError(f"DAC code {code} is outside 0 to {TAPS - 1}")
    return (TAP_BASE + TAP_STEP * code) * vdd / VDD_NOMINAL


def tap_position(vctrl, vdd=VDD_NOMINAL):
    """VCTRL in DAC steps above tap 0, unrounded."""
    return (vctrl * VDD_NOMINAL / vdd - TAP_BASE) / TAP_STEP


def count(frequency, window, n, f_ref):
    """Both DIV edges over WINDOW REF cycles: floor(2 f W / (n f_ref))."""
    if frequency <= 0 or window <= 0 or not math.isfinite(frequency):
        raise ValueError(f"cannot count {frequency:g} Hz over {window} cycles")
    return math.floor(2 * frequency * window / (n * f_ref))


def count_step_hz(window, n, f_ref):
    """Oscillator frequency that one count stands for."""
    return n * f_ref / (2 * window)


def curve_frequency(curve, vctrl):
    """Tuning curve at VCTRL by linear interpolation; raises outside the measured span."""
    volts = np.asarray(curve["vctrl"], dtype=float)
    if not volts[0] - 1e-9 <= vctrl <= volts[-1] + 1e-9:
        raise ValueError(f"VCTRL {vctrl:.3f} V is outside the tuning curve's {volts[0]:.3f} to {volts[-1]:.3f} V")
    return float(np.interp(vctrl, volts, curve["hz"]))


def curve_vctrl(curve, frequency):
    """VCTRL that gives FREQUENCY on the tuning curve, extended past its ends by the end slopes."""
    volts = np.asarray(curve["vctrl"], dtype=float)
    hz = np.asarray(curve["hz"], dtype=float)
    if frequency < hz[0]:
        return float(volts[0] - (hz[0] - frequency) * (volts[1] - volts[0]) / (hz[1] - hz[0]))
    if frequency > hz[-1]:
        return float(volts[-1] + (frequency - hz[-1]) * (volts[-1] - volts[-2]) / (hz[-1] - hz[-2]))
    return float(np.interp(frequency, hz, volts))
