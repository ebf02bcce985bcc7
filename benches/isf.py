"""Impulse sensitivity and phase-noise sums"""
import numpy as np

from phase import WaveformError, crossings

BOLTZMANN = 1.380649e-23


class IsfError(ValueError):
    pass


def _vector(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise IsfError(f"{name} needs at least {least} values")
    if not np.all(np.isfinite(values)):
        raise IsfError(f"{name} holds a non-finite value")
    return values


def edges(time, value):
    """Zero crossings in both directions, in time order."""
    try:
        rising = crossings(time, value, 0.0, rising=True)
        falling = crossings(time, value, 0.0, rising=False)
    except WaveformError as error:
        raise IsfError(str(error)) from error
    if rising.size < 2 or falling.size < 2:
        raise IsfError("waveform has fewer than two crossings each way")
    return rising, falling


def excess_phase(reference_time, reference, kicked_time, kicked, frequency):
    """Phase of the kicked run over the reference at every crossing of the reference.

    Positive means the kicked run leads, so its crossings come early.
    """
    if not frequency > 0:
        raise IsfError("frequency must be positive")
    times = []
    phases = []
    for ref_edges, kick_edges in zip(edges(reference_time, reference), edges(kicked_time, kicked)):
        count = min(ref_edges.size, kick_edges.size)
        shift = kick_edges[:count] - ref_edges[:count]

        # pair the crossings by count, which holds only while every step stays well under a period
        if np.max(np.abs(shift)) > 0.25 / frequency:
            raise IsfError("a crossing moved by more than a quarter period, the kicks are too large")
        times.append(ref_edges[:count])
        phases.append(-2 * np.pi * frequency * shift)
    times = np.concatenate(times)
    phases = np.concatenate(phases)
    order = np.argsort(times)
    return times[order], phases[order]


def _design(times, kicks, tau):
    columns = [np.ones_like(times)]
    for kick in kicks:
        after = times > kick
        columns.append(after.astype(float))
        if tau is not None:
            columns.append(np.where(after, 1 - np.exp(-(times - kick) / tau), 0.0))
    return np.column_stack(columns)


def kick_steps(times, phases, kicks, guard, taus=(None,)):
    """Settled phase step of every kick, fitting a step and one exponential tail to each.

    Samples within GUARD after a kick are left out, because the common-mode ringing has not died
    there. Every time constant in TAUS is tried and the least residual wins; None fits steps alone.
    Returns the steps, the time constant and the rms residual.
    """
    times = _vector(times, "crossing times", least=4)
    phases = _vector(phases, "excess phase", least=4)
    kicks = np.sort(_vector(kicks, "kick times"))
    if times.size != phases.size:
        raise IsfError("crossing times and phases differ in length")
    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick) & (times < kick + guard))
    times, phases = times[keep], phases[keep]

    # every kick needs samples after it, or its step is not measured
    bounds = np.append(kicks[1:], np.inf)
    for kick, bound in zip(kicks, bounds):
        if np.count_nonzero((times > kick) & (times < bound)) < 3:
            raise IsfError(f"too few crossings after the kick at {kick:.4g} s")
    if np.count_nonzero(times < kicks[0]) < 3:
        raise IsfError("too few crossings before the first kick")

    best = None
    for tau in taus:
        matrix = _design(times, kicks, tau)
        solution, _, rank, _ = np.linalg.lstsq(matrix, phases, rcond=None)
        if rank < matrix.shape[1]:
            continue
        residual = float(np.sqrt(np.mean((matrix @ solution - phases) ** 2)))
        if best is None or residual < best[2]:
            if tau is None:
                steps = solution[1:]
            else:
                steps = solution[1::2] + solution[2::2]
            best = (steps, tau, residual)
    if best is None:
        raise IsfError("no time constant gave a solvable fit")
    return best


def kick_phases(time, value, kicks):
    """Phase of the reference waveform at each kick, zero at a rising crossing."""
    kicks = _vector(kicks, "kick times")
    rising, _ = edges(time, value)
    index = np.searchsorted(rising, kicks, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= rising.size):
        raise IsfError("a kick lies outside the reference's crossings")
    start, stop = rising[index], rising[index + 1]
    return 2 * np.pi * (kicks - start) / (stop - start)


def sensitivity(steps, charge):
    """Phase per unit charge, rad/C."""
    steps = _vector(steps, "phase steps")
    if not charge != 0 or not np.isfinite(charge):
        raise IsfError("kick charge must be finite and non-zero")
    return steps / charge


def periodic(phases, values, at):
    """Linear interpolation of a function of phase, periodic in 2 pi."""
    phases = np.mod(_vector(phases, "phases", least=3), 2 * np.pi)
    values = _vector(values, "values", least=3)
    if phases.size != values.size:
        raise IsfError("phases and values differ in length")
    order = np.argsort(phases)
    return np.interp(np.mod(np.asarray(at, dtype=float), 2 * np.pi), phases[order], values[order],
                     period=2 * np.pi)


def gamma_figures(phases, isf, points=720):
    """Rms and mean of an ISF sampled at scattered phases."""
    grid = np.linspace(0, 2 * np.pi, points, endpoint=False)
    uniform = periodic(phases, isf, grid)
    return float(np.sqrt(np.mean(uniform ** 2))), float(np.mean(uniform))


def weighted_power(h_p, h_n, power_p, power_n, power_sum):
    """Noise power of h_p i_p + h_n i_n from the powers of i_p, i_n and i_p + i_n."""
    h_p = np.asarray(h_p, dtype=float)
    h_n = np.asarray(h_n, dtype=float)
    power_p, power_n, power_sum = (np.asarray(p, dtype=float) for p in (power_p, power_n, power_sum))
    for power in (power_p, power_n, power_sum):
        if np.any(power < 0) or not np.all(np.isfinite(power)):
            raise IsfError("a noise power is negative or not finite")
    cross = (power_sum - power_p - power_n) / 2
    return np.maximum(h_p ** 2 * power_p + h_n ** 2 * power_n + 2 * h_p * h_n * cross, 0.0)


def signed_amplitude(h_p, h_n, power_p, power_n, power_sum):
    """Signed amplitude of h_p i_p + h_n i_n at low frequency, where both transfers are real.

    The node that carries more of the source over the cycle is taken as positive, so the sign stays
    fixed from one bias point to the next.
    """
    h_p = np.asarray(h_p, dtype=float)
    h_n = np.asarray(h_n, dtype=float)
    power_p, power_n, power_sum = (np.asarray(p, dtype=float) for p in (power_p, power_n, power_sum))
    for power in (power_p, power_n, power_sum):
        if np.any(power < 0) or not np.all(np.isfinite(power)):
            raise IsfError("a noise power is negative or not finite")
    amplitude_p = np.sqrt(power_p)
    amplitude_n = np.sqrt(power_n)
    sign = np.where(power_sum >= power_p + power_n, 1.0, -1.0)
    if np.sum(amplitude_p) >= np.sum(amplitude_n):
        return h_p * amplitude_p + sign * h_n * amplitude_n
    return sign * h_p * amplitude_p + h_n * amplitude_n


def source_terms(white, flicker):
    """White term (mean of h^2 S over the cycle) and flicker term (squared mean of h a)."""
    white = _vector(white, "white powers")
    flicker = _vector(flicker, "flicker amplitudes")
    if np.any(white < 0):
        raise IsfError("a white power is negative")
    return float(np.mean(white)), float(np.mean(flicker) ** 2)


def phase_noise(white, flicker, offset, flicker_frequency):
    """Single-sideband phase noise L(offset), linear, of one source's terms.

    WHITE is the cycle mean of h^2 S in rad^2/s^2/Hz and FLICKER the squared cycle mean of h a at
    FLICKER_FREQUENCY, falling as 1/f. The phase spectrum is single-sided and L is half of it.
    """
    if white < 0 or flicker < 0 or not offset > 0 or not flicker_frequency > 0:
        raise IsfError("terms must be non-negative and frequencies positive")
    omega = 2 * np.pi * offset
    return (white + flicker * flicker_frequency / offset) / omega ** 2 / 2


def decibels(value):
    if not value > 0:
        raise IsfError(f"cannot take dB of {value}")
    return 10 * np.log10(value)


def total(terms, required, offset, flicker_frequency):
    """Phase noise of every source at OFFSET and their sum; every name in REQUIRED must be present."""
    missing = [name for name in required if name not in terms]
    if missing:
        raise IsfError(f"no noise terms for {', '.join(missing)}")
    if not terms:
        raise IsfError("no noise sources")
    each = {name: phase_noise(white, flicker, offset, flicker_frequency)
            for name, (white, flicker) in terms.items()}
    return each, sum(each.values())


def dominant(each):
    """Name and value of the largest contribution."""
    if not each:
        raise IsfError("no contributions")
    name = max(each, key=lambda key: each[key])
    return name, each[name]


def flicker_corner(terms, flicker_frequency):
    """Offset where the summed flicker term meets the summed white term."""
    white = sum(t[0] for t in terms.values())
    flicker = sum(t[1] for t in terms.values())
    if not white > 0:
        raise IsfError("no white noise to compare against")
    return flicker * flicker_frequency / white


def leeson(temperature, factor, amplitude, rp, quality, frequency, offset):
    """Phase noise of a tank with parallel loss RP, differential amplitude AMPLITUDE and noise factor FACTOR."""
    if min(temperature, factor, amplitude, rp, quality, frequency, offset) <= 0:
        raise IsfError("every Leeson argument must be positive")
    return 4 * BOLTZMANN * temperature * factor * rp / amplitude ** 2 * (frequency / (2 * quality * offset)) ** 2
