"""Cold start"""
from . import calibration, counts, transient

# REF cycles of each step before the loop is released
RESET_RELEASE = 2
BIAS = 64
PRECHARGE = 40
SEARCH_SETTLE = 8
GAIN_SETTLE = 63
DECISIONS = 4
LOCK_WINDOW = 64
LOCK_WINDOWS = 4
SEARCH_TAP = 8
CYCLES = 1500

# TRK's bypass is held from the entry into bias, and the search waits for it
BYPASS_HOLD = 250


def sequence(window, band_zero, hold=BYPASS_HOLD):
    """Steps from reset to the release of div8, in REF cycles.

    The first precharge lasts until the tracking DAC's bypass hold has ended. Every cold start
    restarts the hold as it enters bias, so the reset's two cycles before bias do not shorten it,
    and the first count starts one edge after the bypass opens.
    """
    precharge = max(PRECHARGE, hold + 1 - BIAS)
    steps = [("reset release", RESET_RELEASE), ("bias", BIAS), ("precharge", precharge)]
    steps += [(f"decision {k + 1}", SEARCH_SETTLE + window) for k in range(DECISIONS)]
    if band_zero:
        steps.append(("band 0 count", SEARCH_SETTLE + window))
    steps += [("gain settle, low tap", GAIN_SETTLE), ("gain count, low tap", calibration.WINDOW),
              ("gain settle, high tap", GAIN_SETTLE), ("gain count, high tap", calibration.WINDOW),
              ("final precharge", PRECHARGE)]
    return steps


def residual_error(curve, f_target, vdd=counts.VDD_NOMINAL):
    """Frequency error of the chosen band at the search tap, where VCTRL is left before release."""
    return counts.curve_frequency(curve, counts.tap_voltage(SEARCH_TAP, vdd)) - f_target


def cold_start(loop, window, band_zero, phase_error, frequency_error, cycles=CYCLES, hold=BYPASS_HOLD):
    """Reset to LOCK: the sequence, half a cycle to the falling REF edge, then four exact windows.

    Returns the total time and the steps with their cycle counts.
    """
    period = 1 / loop.f_ref
    steps = sequence(window, band_zero, hold)
    before = sum(c for _, c in steps) * period + period / 2
    trajectory = transient.run(loop, phase_error, frequency_error, cycles)
    lock = transient.lock_time(trajectory, LOCK_WINDOW, LOCK_WINDOWS)
    return before + lock, steps
