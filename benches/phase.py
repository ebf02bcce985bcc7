"""Edge times and reference-referred phase error"""
import numpy as np


class WaveformError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times where VALUE crosses LEVEL in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal one-dimensional vectors")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveformError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not monotonic")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveformError("fewer than two edges")
    return np.diff(edges)


def phase_errors(ref_edges, div_edges, first_ref, first_div):
    """DIV edge minus its REF edge, pairing REF edge FIRST_REF+k with DIV edge FIRST_DIV+k.

    Positive means DIV lags REF.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    count = min(ref_edges.size - first_ref, div_edges.size - first_div)
    if count < 1:
        raise WaveformError("no REF and DIV edges to pair")
    ref = ref_edges[first_ref:first_ref + count]
    div = div_edges[first_div:first_div + count]
    return ref, div - ref


def first_after(edges, moment):
    index = np.searchsorted(np.asarray(edges), moment, side="right")
    if index >= len(edges):
        raise WaveformError(f"no edge after {moment:.4g} s")
    return int(index)


def lock_error(errors, cycles=20):
    """Largest magnitude of the phase error over the last CYCLES pairs."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise WaveformError(f"only {errors.size} phase errors, {cycles} needed")
    return float(np.max(np.abs(errors[-cycles:])))


def settling_time(ref_times, errors, bound):
    """First REF time after which every phase error stays within BOUND, or None."""
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if outside.size == 0:
        return float(ref_times[0])
    last = outside[-1]
    if last + 1 >= errors.size:
        return None
    return float(ref_times[last + 1])
