"""Block measurements for the loop model"""
import numpy as np


class BlockError(ValueError):
    pass


def _vector(values, name, least=2):
    vector = np.asarray(values, dtype=float)
    if vector.ndim != 1 or vector.size < least:
        raise BlockError(f"{name} must be a vector of at least {least} points, got shape {vector.shape}")
    if not np.all(np.isfinite(vector)):
        raise BlockError(f"{name} holds NaN or infinity")
    return vector


def _waveform(time, *signals):
    time = _vector(time, "time")
    if np.any(np.diff(time) <= 0):
        raise BlockError("time must rise steadily")
    out = [time]
    for signal in signals:
        vector = _vector(signal, "signal")
        if vector.size != time.size:
            raise BlockError("signal and time differ in length")
        out.append(vector)
    return out


def _edges(time, signal, level, rising):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def charge(time, current, start, stop):
    """Charge carried by CURRENT between START and STOP, trapezoidal."""
    time, current = _waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise BlockError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def settling_count_error(time, vctrl, start, stop, gain, ratio):
    """Counts that an unsettled VCTRL adds to one gain count, against the level at the window's end.

    The counter takes both DIV edges, so it counts 2 f / N a second:
    error = (2 gain / N) * integral from START to STOP of (VCTRL(t) - VCTRL(STOP)) dt
    """
    if not np.isfinite(gain) or gain <= 0:
        raise BlockError(f"oscillator gain must be positive, got {gain}")
    if ratio <= 0:
        raise BlockError(f"division ratio must be positive, got {ratio}")
    time, vctrl = _waveform(time, vctrl)
    settled = float(np.interp(stop, time, vctrl))
    area = charge(time, vctrl - settled, start, stop)
    return 2 * gain * area / ratio


def charge_gain(skews, charges, icp):
    """Least-squares charge per unit of skew, over ICP, and the skew where the charge is zero."""
    skews = _vector(skews, "skews")
    charges = _vector(charges, "charges")
    if skews.size != charges.size:
        raise BlockError("skews and charges differ in length")
    if np.ptp(skews) <= 0:
        raise BlockError("skews must differ")
    if not np.isfinite(icp) or icp <= 0:
        raise BlockError(f"pump current must be positive, got {icp}")
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise BlockError(f"charge falls with skew ({slope:g} C/s), so UP and DN are swapped")
    return float(slope / icp), float(-intercept / slope)


def overlap_width(time, up, dn, level, after):
    """Time after AFTER during which UP and DN are both above LEVEL, from their first rising edges."""
    time, up, dn = _waveform(time, up, dn)
    widths = []
    rises, falls = [], []
    for signal in (up, dn):
        rise = _edges(time, signal, level, True)
        rise = rise[rise > after]
        if rise.size == 0:
            raise BlockError(f"no rising edge after {after:g} s")
        fall = _edges(time, signal, level, False)
        fall = fall[fall > rise[0]]
        if fall.size == 0:
            raise BlockError(f"pulse rising at {rise[0]:g} s never falls")
        rises.append(rise[0])
        falls.append(fall[0])
        widths.append(fall[0] - rise[0])
    width = min(falls) - max(rises)
    if width <= 0:
        raise BlockError("UP and DN pulses do not overlap")
    return float(width)


def band_level(frequency, density, band):
    """Mean of a noise density over the frequencies inside BAND."""
    frequency = _vector(frequency, "frequency")
    density = _vector(density, "density")
    if frequency.size != density.size:
        raise BlockError("frequency and density differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BlockError("frequency must be positive and rise steadily")
    if np.any(density <= 0):
        raise BlockError("noise density must be positive")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise BlockError(f"fewer than two points between {band[0]:g} and {band[1]:g} Hz")
    return float(np.mean(density[inside]))


def white_and_corner(frequency, density, band):
    """Mean density over BAND and the frequency below it where the density reaches twice that.

    For W (1 + fc / f) the second figure is fc, less the small share of flicker inside BAND.
    """
    white = band_level(frequency, density, band)
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)

    # last fall through twice the white level below the band, on log axes
    below = frequency < band[0]
    log_f = np.log(frequency[below])
    excess = np.log(density[below] / (2 * white))
    if excess.size == 0 or excess[0] < 0:
        raise BlockError(f"density at {frequency[0]:g} Hz is under twice the white level, so the corner is below the sweep")
    falls = np.nonzero((excess[:-1] >= 0) & (excess[1:] < 0))[0]
    if falls.size == 0:
        raise BlockError("density never falls to twice the white level below the band")
    k = falls[-1]
    share = excess[k] / (excess[k] - excess[k + 1])
    return white, float(np.exp(log_f[k] + share * (log_f[k + 1] - log_f[k])))


def tangent_gains(control, frequency):
    """Slope of each segment of a tuning curve, placed at the segment's middle."""
    control = _vector(control, "control")
    frequency = _vector(frequency, "frequency")
    if control.size != frequency.size:
        raise BlockError("control and frequency differ in length")
    if np.any(np.diff(control) <= 0):
        raise BlockError("control voltages must rise steadily")
    return 0.5 * (control[1:] + control[:-1]), np.diff(frequency) / np.diff(control)


def gain_at(control, frequency, vctrl):
    """Tuning gain at VCTRL, interpolated between segment middles."""
    middle, slope = tangent_gains(control, frequency)
    if not control[0] <= vctrl <= control[-1]:
        raise BlockError(f"{vctrl:g} V lies outside the curve")
    return float(np.interp(vctrl, middle, slope))


def lock_range(control, frequency, at, reach):
    """Lowest and highest VCTRL at which a band of this curve's shape can lock.

    The band search leaves the band within REACH of the target at control voltage AT, so
    every lock point lies where the curve is within REACH of its own value at AT.
    """
    control = _vector(control, "control")
    frequency = _vector(frequency, "frequency")
    if control.size != frequency.size:
        raise BlockError("control and frequency differ in length")
    if np.any(np.diff(control) <= 0) or np.any(np.diff(frequency) <= 0):
        raise BlockError("the curve must rise steadily")
    if not np.isfinite(reach) or reach < 0:
        raise BlockError("reach must be a number not below zero")
    if not control[0] <= at <= control[-1]:
        raise BlockError(f"{at:g} V lies outside the curve")
    centre = np.interp(at, control, frequency)
    ends = []
    for wanted in (centre - reach, centre + reach):
        if not frequency[0] <= wanted <= frequency[-1]:
            raise BlockError(f"a lock point {(wanted - centre) / 1e6:+.1f} MHz from the search point is off the curve")
        ends.append(float(np.interp(wanted, frequency, control)))
    return ends[0], ends[1]


def gain_range(control, frequency, low, high):
    """Lowest and highest tuning gain between control voltages LOW and HIGH."""
    middle, slope = tangent_gains(control, frequency)
    if not control[0] <= low <= high <= control[-1]:
        raise BlockError(f"range {low:g} to {high:g} V lies outside the curve")
    inner = slope[(middle > low) & (middle < high)]
    values = np.concatenate(([np.interp(low, middle, slope), np.interp(high, middle, slope)], inner))
    return float(np.min(values)), float(np.max(values))


def release_errors(time, div, level, moments):
    """First rising DIV edge after each release moment, less that moment."""
    time, div = _waveform(time, div)
    moments = _vector(moments, "moments", least=1)
    edges = _edges(time, div, level, True)
    errors = []
    for moment in moments:
        later = edges[edges > moment]
        if later.size == 0:
            raise BlockError(f"no DIV edge after the release at {moment:g} s")
        errors.append(float(later[0] - moment))
    return errors


def release_phase_errors(time, div, level, moments, period, high_in_reset):
    """First rising DIV edge after each release, and its error against the nearer REF edge.

    DIV must sit at its reset level, high or low as HIGH_IN_RESET says, for the half period
    before each release.
    """
    time, div = _waveform(time, div)
    moments = _vector(moments, "moments", least=1)
    if not period > 0:
        raise BlockError("the REF period must be positive")

    # check the reset level before each release
    for moment in moments:
        held = (time > moment - period / 2) & (time < moment)
        if not np.any(held):
            raise BlockError(f"the waveform holds no samples before the release at {moment:g} s")
        if high_in_reset and np.any(div[held] < level):
            raise BlockError(f"DIV was low while div8 was held in reset before {moment:g} s")
        if not high_in_reset and np.any(div[held] > level):
            raise BlockError(f"DIV was high while div8 was held in reset before {moment:g} s")

    # the PFD pairs each edge with the nearer REF edge, so the error wraps into half a period
    delays = release_errors(time, div, level, moments)
    errors = [float((delay + period / 2) % period - period / 2) for delay in delays]
    return delays, errors


def worst_magnitude(values):
    """Value of largest magnitude, sign kept."""
    values = _vector(values, "values", least=1)
    return float(values[int(np.argmax(np.abs(values)))])


def sensitivity(base, moved, base_input, moved_input):
    """Change of an output per unit change of its input, from two runs."""
    step = moved_input - base_input
    if not np.all(np.isfinite([base, moved, base_input, moved_input])):
        raise BlockError("a run gave a non-finite value")
    if step == 0:
        raise BlockError("the two runs have the same input")
    return float((moved - base) / step)


def next_band(ends, target, top):
    """Best code so far and the next code to run, or None when the best one is settled.

    ENDS maps each code run to its frequencies at the two ends of the control window. The
    best code holds TARGET nearest its middle; its neighbour on the side the target leans
    to must have been run before the choice stands.
    """
    if not ends:
        raise BlockError("no band has been run")
    for code, (low, high) in ends.items():
        if not np.isfinite(low) or not np.isfinite(high) or high <= low:
            raise BlockError(f"code {code} does not rise over the window")
    holding = {c: (target - low) / (high - low) for c, (low, high) in ends.items() if low <= target <= high}
    if holding:
        best = min(holding, key=lambda c: abs(holding[c] - 0.5))
        wanted = best + (1 if holding[best] > 0.5 else -1)
        if wanted in ends or not 0 <= wanted <= top:
            return best, None
        return best, wanted
    nearest = min(ends, key=lambda c: min(abs(ends[c][0] - target), abs(ends[c][1] - target)))
    wanted = nearest + (1 if ends[nearest][1] < target else -1)
    if wanted in ends or not 0 <= wanted <= top:
        raise BlockError(f"no band holds {target:g} Hz")
    return None, wanted
