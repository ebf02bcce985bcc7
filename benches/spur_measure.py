"""Reference spur and zero-charge skew"""
import numpy as np


class MeasureError(ValueError):
    pass


LEAST_PER_CYCLE = 32
LEAST_CYCLES = 2


def _vector(values, name, least=2):
    vector = np.asarray(values, dtype=float)
    if vector.ndim != 1 or vector.size < least:
        raise MeasureError(f"{name} must be a vector of at least {least} points, got shape {vector.shape}")
    if not np.all(np.isfinite(vector)):
        raise MeasureError(f"{name} holds NaN or infinity")
    return vector


def whole_cycles(frequency, start, stop):
    """Number of cycles of FREQUENCY from START to STOP, which must be a whole number."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    span = (stop - start) * frequency
    cycles = int(round(span))
    if abs(span - cycles) > 1e-6 * max(cycles, 1):
        raise MeasureError(f"the window holds {span:.4f} cycles, not a whole number")
    if cycles < LEAST_CYCLES:
        raise MeasureError(f"the window holds {cycles} cycles, {LEAST_CYCLES} are needed")
    return cycles


def fundamental(time, value, frequency, start, stop):
    """Amplitude (peak) of the component of VALUE at FREQUENCY over the window START to STOP.

    The window must hold a whole number of cycles. A linear drift is removed
    first, taken from the means of the single cycles, because any drift left
    in leaks into the fundamental's bin.
    """
    time = _vector(time, "time")
    value = _vector(value, "value")
    if time.size != value.size:
        raise MeasureError("time and value differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise steadily")
    cycles = whole_cycles(frequency, start, stop)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not the window")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < LEAST_PER_CYCLE * cycles:
        raise MeasureError(f"only {inside} samples in {cycles} cycles, {LEAST_PER_CYCLE} a cycle are needed")

    # resample evenly, a power of two points a cycle
    per_cycle = 1 << int(np.ceil(np.log2(max(inside / cycles, LEAST_PER_CYCLE))))
    count = per_cycle * cycles
    grid = start + (stop - start) * np.arange(count) / count
    even = np.interp(grid, time, value)

    # remove the drift from the cycle means
    means = even.reshape(cycles, per_cycle).mean(axis=1)
    centres = start + (np.arange(cycles) + 0.5) / frequency
    slope = np.polyfit(centres, means, 1)[0]
    even = even - slope * (grid - grid.mean())

    spectrum = np.fft.rfft(even) / count
    return float(2 * np.abs(spectrum[cycles]))


def spur_dbc(kv, amplitude, reference):
    """Sideband of narrow-band FM, in dBc, from gain KV (Hz/V) and control ripple AMPLITUDE (peak volts).

    The modulation index is KV * AMPLITUDE / REFERENCE and each sideband
    carries half of it.
    """
    for name, figure in (("gain", kv), ("amplitude", amplitude), ("reference", reference)):
        if not np.isfinite(figure) or figure <= 0:
            raise MeasureError(f"{name} must be positive, got {figure}")
    return float(20 * np.log10(kv * amplitude / (2 * reference)))


def crossing(skews, charges):
    """Skew where a sampled charge curve crosses zero, interpolated in its one bracketing pair."""
    skews = _vector(skews, "skews")
    charges = _vector(charges, "charges")
    if skews.size != charges.size:
        raise MeasureError("skews and charges differ in length")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) == 0):
        raise MeasureError("a skew appears twice")
    exact = np.nonzero(charges == 0)[0]
    if exact.size:
        return float(skews[exact[0]])
    sign = np.sign(charges)
    changes = np.nonzero(sign[:-1] != sign[1:])[0]
    if changes.size != 1:
        raise MeasureError(f"the charge changes sign {changes.size} times, once is needed")
    k = changes[0]
    share = charges[k] / (charges[k] - charges[k + 1])
    return float(skews[k] + share * (skews[k + 1] - skews[k]))


def search_zero(evaluate, first, second, tolerance, limit=8, largest_step=200e-12):
    """Skew of zero net charge, by secant steps until a bracket exists, then by false position.

    EVALUATE maps a skew (s) to a net charge (C). The search stops when the
    last charge is within TOLERANCE of zero. It returns the last skew and
    every (skew, charge) pair tried.
    """
    if not tolerance > 0 or limit < 3:
        raise MeasureError("the search needs a positive tolerance and at least three tries")
    tried = [(first, float(evaluate(first))), (second, float(evaluate(second)))]
    for _ in range(limit - 2):
        skew, charge = tried[-1]
        if abs(charge) <= tolerance:
            return skew, tried
        below = [pair for pair in tried if pair[1] < 0]
        above = [pair for pair in tried if pair[1] > 0]
        if below and above:
            # nearest sample on each side of zero
            low = min(below, key=lambda pair: abs(pair[1]))
            high = min(above, key=lambda pair: abs(pair[1]))
        else:
            low, high = tried[-2], tried[-1]
        if low[1] == high[1]:
            raise MeasureError("the charge does not change with the skew")
        step = -high[1] * (high[0] - low[0]) / (high[1] - low[1])
        step = float(np.clip(step, -largest_step, largest_step))
        following = high[0] + step
        tried.append((following, float(evaluate(following))))
    skew, charge = tried[-1]
    if abs(charge) <= tolerance:
        return skew, tried
    raise MeasureError(f"no zero-charge skew within {limit} tries, last {skew:.4g} s with {charge:.4g} C")


def mismatch_pct(up, down):
    """Up against down current, as a share of their mean in percent."""
    if not np.isfinite(up) or not np.isfinite(down) or up <= 0 or down <= 0:
        raise MeasureError(f"pump currents must be positive, got {up} and {down}")
    return float(200 * (up - down) / (up + down))
