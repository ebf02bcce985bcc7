"""Oscillator measurements"""
import numpy as np


class MeasureError(ValueError):
    pass


def _vectors(*arrays, least=2):
    out = []
    for array in arrays:
        vector = np.asarray(array)
        if vector.ndim != 1 or vector.size < least:
            raise MeasureError(f"expected a vector of at least {least} points, got shape {vector.shape}")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("vector holds NaN or infinity")
        out.append(vector)
    if len({v.size for v in out}) != 1:
        raise MeasureError("vectors differ in length")
    return out


def resonance(frequency, admittance):
    """Lowest frequency where the susceptance crosses zero going up (a parallel resonance)."""
    frequency, admittance = _vectors(frequency, admittance)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise steadily")
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasureError("susceptance never crosses zero going up")
    k = rising[0]

    # interpolate between the bracketing points
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    return frequency[k] + share * (frequency[k + 1] - frequency[k])


def conductance_at(frequency, admittance, at):
    """Real part of the admittance at frequency AT, interpolated."""
    frequency, admittance = _vectors(frequency, admittance)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(at, frequency, admittance.real))


def startup_gain(frequency, admittance, gm):
    """Loop gain of a cross-coupled pair of transconductance GM each on its tank.

    ADMITTANCE is the differential admittance with the pair in place, whose
    own share of it is -gm/2.
    """
    if not np.isfinite(gm) or gm <= 0:
        raise MeasureError(f"transconductance must be positive, got {gm}")
    at = resonance(frequency, admittance)
    loss = conductance_at(frequency, admittance, at) + gm / 2
    if loss <= 0:
        raise MeasureError("tank loss came out negative")
    return (gm / 2) / loss


def oscillation_frequency(time, signal, start):
    """Mean frequency from the rising zero crossings of SIGNAL after time START."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise steadily")
    keep = time >= start
    time, signal = time[keep], signal[keep]
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if rising.size < 3:
        raise MeasureError(f"only {rising.size} rising crossings after {start:g} s")

    # interpolate each crossing
    share = -signal[rising] / (signal[rising + 1] - signal[rising])
    crossings = time[rising] + share * (time[rising + 1] - time[rising])
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def overlaps(low, high):
    """Overlap of each band with the next code's band, as a share of their mean width.

    LOW and HIGH are each band's frequencies at the two ends of the control
    window, in code order.
    """
    low, high = _vectors(low, high)
    width = high - low
    if np.any(width <= 0):
        raise MeasureError("a band does not rise with the control voltage")
    return (high[:-1] - low[1:]) / (0.5 * (width[:-1] + width[1:]))


def worst(values, lowest=True):
    """Worst value and its index: the lowest, or the highest with LOWEST false."""
    (values,) = _vectors(values, least=1)
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return float(values[index]), index


def centred_code(low, high, target):
    """Code whose band holds TARGET nearest its middle."""
    low, high = _vectors(low, high, least=1)
    holds = (low <= target) & (target <= high)
    if not np.any(holds):
        raise MeasureError(f"no band holds {target:g}")
    position = np.abs((target - low) / (high - low) - 0.5)
    position[~holds] = np.inf
    return int(np.argmin(position))


def tuning_point(control, frequency, target):
    """Control voltage that gives TARGET on a tuning curve, and the gain there.

    The first rising segment that brackets TARGET is used, so a curve that
    folds over away from the target still gives an answer.
    """
    control, frequency = _vectors(control, frequency)
    if np.any(np.diff(control) <= 0):
        raise MeasureError("control voltages must rise steadily")
    slope = np.diff(frequency) / np.diff(control)
    brackets = (np.minimum(frequency[:-1], frequency[1:]) <= target) & \
               (target <= np.maximum(frequency[:-1], frequency[1:])) & (slope > 0)
    if not np.any(brackets):
        raise MeasureError(f"no rising segment of the tuning curve holds {target:g}")
    k = int(np.argmax(brackets))
    voltage = control[k] + (target - frequency[k]) / slope[k]
    return voltage, slope[k]
