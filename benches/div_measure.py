"""Divider waveform measurements"""
import numpy as np


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("time and signal must be 1-D arrays of one length, at least 3 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def crossings(t, v, level=0.0, edge="both", start=0.0):
    """Interpolated times at which V crosses LEVEL after START; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge!r}")
    t, v = _check(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    times = t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])
    return times[times >= start]


def periods(t, v, level=0.0, start=0.0):
    """Rising-edge to rising-edge periods after START."""
    edges = crossings(t, v, level, "rise", start)
    if edges.size < 2:
        raise ValueError("fewer than two rising crossings")
    return np.diff(edges)


def divides(t, v, period, level=0.0, start=0.0, tolerance=0.02, cycles=2):
    """True when at least CYCLES periods follow START and every one is PERIOD within TOLERANCE."""
    if period <= 0:
        raise ValueError("expected period must be positive")
    try:
        found = periods(t, v, level, start)
    except ValueError:
        return False
    if found.size < cycles:
        return False
    return bool(np.all(np.abs(found / period - 1.0) <= tolerance))


def duty(t, v, level=0.0, start=0.0):
    """Mean share of each whole period, rising edge to rising edge, spent above LEVEL."""
    rises = crossings(t, v, level, "rise", start)
    falls = crossings(t, v, level, "fall", start)
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise ValueError("period without exactly one falling crossing")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def delay(t, source, target, source_level=0.0, target_level=0.0, source_edge="both",
          target_edge="both", start=0.0):
    """Mean time from the latest SOURCE crossing to each TARGET crossing that follows it."""
    before = crossings(t, source, source_level, source_edge, 0.0)
    after = crossings(t, target, target_level, target_edge, start)
    gaps = []
    for moment in after:
        earlier = before[before < moment]
        if earlier.size:
            gaps.append(moment - earlier[-1])
    if not gaps:
        raise ValueError("no target crossing follows a source crossing")
    return float(np.mean(gaps))


def working_range(frequencies, working, nominal):
    """Lowest and highest frequency of the unbroken working stretch that holds NOMINAL."""
    frequencies = np.asarray(frequencies, dtype=float)
    working = np.asarray(working, dtype=bool)
    if frequencies.size == 0 or frequencies.shape != working.shape:
        raise ValueError("frequencies and results must be non-empty and of one length")
    order = np.argsort(frequencies)
    frequencies, working = frequencies[order], working[order]
    home = int(np.argmin(np.abs(frequencies - nominal)))
    if not working[home]:
        raise ValueError(f"not working at the nominal point {frequencies[home]:g}")
    low = home
    while low > 0 and working[low - 1]:
        low -= 1
    high = home
    while high < frequencies.size - 1 and working[high + 1]:
        high += 1
    return float(frequencies[low]), float(frequencies[high])


def swing(t, v, level=0.0, start=0.0):
    """Smallest peak-to-peak value over the whole periods after START."""
    t, v = _check(t, v)
    rises = crossings(t, v, level, "rise", start)
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings")
    spans = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = v[(t >= first) & (t <= second)]
        spans.append(float(np.max(inside) - np.min(inside)))
    return min(spans)
