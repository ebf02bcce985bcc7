"""Relock from standby"""
import numpy as np

from . import transient

# Wake timeline as built, from the fall of STANDBY
SYNCHRONISER = 16e-9
DIV8_RELEASE = 384e-9
PFD_RELEASE = 388e-9

BOUND = 100e-12
HOLD = 32
CYCLES = 1500
DRIFT_KELVIN = 40.0


class SettleError(ValueError):
    pass


def settle_time(times, errors, bound=BOUND, hold=HOLD):
    """First time from which every |error| stays under BOUND to the end of the run.

    The run must end with at least HOLD errors inside the bound, or it has not shown that it
    stays there, and SettleError is raised.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size <= hold:
        raise SettleError(f"need equal vectors longer than {hold} samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise SettleError("trajectory holds a non-finite sample")
    if np.any(np.diff(times) <= 0):
        raise SettleError("times must rise strictly")
    outside = np.nonzero(np.abs(errors) >= bound)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last >= times.size - hold:
        raise SettleError(f"error {errors[last] * 1e12:.1f} ps is still outside {bound * 1e12:.0f} ps "
                          f"at {times[last] * 1e6:.3f} us, {times.size - last - 1} samples before the end")
    return float(times[last + 1])


def relock(loop, phase_error, frequency_error, cycles=CYCLES, slope=0.0):
    """Time from the fall of STANDBY until the phase error stays under 100 ps."""
    trajectory = transient.run(loop, phase_error, frequency_error, cycles, slope=slope)
    return PFD_RELEASE + settle_time(trajectory.ref_times, trajectory.errors)


def worst(loop, phase_error, frequency_error, cycles=CYCLES, wake=None):
    """Longest relock over both signs of the starting phase and frequency errors.

    WAKE, a dict of offset_hz and slope_hz_s, is the oscillator's own move after a wake, added
    with its sign to either sign of FREQUENCY_ERROR.
    """
    offset, slope = (wake["offset_hz"], wake["slope_hz_s"]) if wake else (0.0, 0.0)
    cases = [(a * phase_error, b * frequency_error + offset) for a in (1, -1) for b in (1, -1)]
    times = [relock(loop, theta, delta, cycles, slope) for theta, delta in cases]
    k = int(np.argmax(times))
    return {"time": times[k], "phase_error": cases[k][0], "frequency_error": cases[k][1]}


def drift_error(drift, lsb_hz, kelvin=DRIFT_KELVIN):
    """Frequency error after the worst drift of KELVIN in standby anywhere in the range, plus one DAC LSB."""
    change, _ = drift.worst_segment(kelvin)
    return abs(change) + lsb_hz
