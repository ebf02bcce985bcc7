"""Drift tracker in lock"""
import math

import numpy as np
from scipy.signal import fftconvolve

from . import counts, loop

# Logic: windows of 64 REF cycles, TRK 0 to 127 from mid-code, centre taps 7 and 8
WINDOW = 64
TRKCFG = 128
MID_CODE = 64
LAST_CODE = 127
CENTRE_LOW = 7
CENTRE_HIGH = 8

T_COLD = -40.0
T_HOT = 125.0

# A step's remaining share below this, in codes, is taken as settled
SETTLED = 1e-4

# Windows whose temperatures are worked out at once
CHUNK = 4096

# Time step and kernel span of the error transfer, in REF periods, and how often the span may double
STEP_DIVISION = 8
KERNEL_PERIODS = 8192
KERNEL_DOUBLINGS = 4


class TrackerError(ValueError):
    pass


def tracked_pair(vctrl, vdd=counts.VDD_NOMINAL):
    """Taps between which the comparator dithers, held to the DAC's 0 to 15."""
    return pair_at(counts.tap_position(np.asarray(vctrl, dtype=float), vdd))


def pair_at(position):
    """Pair of taps around a tap position, held to the DAC's 0 to 15."""
    below = np.floor(position)
    lower = np.clip(below, 0, counts.TAPS - 1).astype(int)
    upper = np.clip(below + 1, 0, counts.TAPS - 1).astype(int)
    return lower, upper


def window_side(lower, upper):
    """+1 for a window above taps 7 and 8, -1 for one below them, 0 when centred."""
    above = np.asarray(lower) >= CENTRE_HIGH
    below = np.asarray(upper) <= CENTRE_LOW
    return above.astype(int) - below.astype(int)


def position_side(position):
    """window_side of the pair around a tap position, without forming the pair.

    The lower tap reaches 8 exactly when the position does, and the upper tap is at most 7
    exactly when the position is below 7, so the two agree everywhere.
    """
    position = np.asarray(position)
    return (position >= CENTRE_HIGH).astype(int) - (position < CENTRE_LOW)


def _finite(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TrackerError(f"{name} must hold numbers: {error}") from error
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise TrackerError(f"{name} must be a list of finite numbers")
    return values


class TrackingCurve:
    """Tank frequency against TRK at -40 and 125 C, linear in code between points and in temperature between ends."""

    def __init__(self, cold, hot):
        self.codes, self.relative_hz, slopes, directions = [], [], [], set()
        for name, curve in (("trk_curve_cold", cold), ("trk_curve_hot", hot)):
            try:
                codes = _finite(curve["codes"], f"{name}.codes")
                hz = _finite(curve["hz"], f"{name}.hz")
            except (KeyError, TypeError) as error:
                raise TrackerError(f"{name} needs codes and hz: {error!r}") from error
            if codes.size < 3 or codes.size != hz.size:
                raise TrackerError(f"{name} needs at least three codes, each with a frequency")
            if np.any(codes != np.round(codes)) or codes[0] != 0 or codes[-1] != LAST_CODE:
                raise TrackerError(f"{name}.codes must be whole codes from 0 to {LAST_CODE}: {codes.tolist()}")
            if np.any(np.diff(codes) <= 0):
                raise TrackerError(f"{name}.codes must rise strictly: {codes.tolist()}")
            if np.any(hz < 1e9) or np.any(hz > 1e10):
                raise TrackerError(f"{name}.hz lies outside 1 to 10 GHz: {hz.tolist()}")

            # the direction comes from the measurement, and a curve that turns back cannot be tracked
            steps = np.diff(hz)
            if not (np.all(steps > 0) or np.all(steps < 0)):
                raise TrackerError(f"{name} is not monotonic in the code: {hz.tolist()} Hz at {codes.tolist()}")
            directions.add(int(np.sign(steps[0])))
            self.codes.append(codes)
            self.relative_hz.append(hz - np.interp(MID_CODE, codes, hz))
            slopes.append(np.abs(steps) / np.diff(codes))
        if len(directions) != 1:
            raise TrackerError("trk_curve_cold and trk_curve_hot move the frequency in opposite directions")
        self.direction = directions.pop()
        self.slopes = slopes

    def relative(self, temperature, code):
        """g_T(code) - g_T(64) in Hz, with T between the two measured ends."""
        weight = (np.asarray(temperature, dtype=float) - T_COLD) / (T_HOT - T_COLD)
        return self.weighted(weight, code)

    def weighted(self, weight, code):
        cold = np.interp(code, self.codes[0], self.relative_hz[0])
        hot = np.interp(code, self.codes[1], self.relative_hz[1])
        return cold + weight * (hot - cold)

    def largest_step(self):
        """Largest |delta f| / delta code between neighbouring points of either curve, in Hz."""
        return float(max(np.max(slope) for slope in self.slopes))


class Step:
    """VTRK's normalised response to one code from the code edge, continued past its record as a first-order tail."""

    def __init__(self, time, fraction, tau):
        time = _finite(time, "trk_step.time")
        fraction = _finite(fraction, "trk_step.fraction")
        if time.size != fraction.size or time.size < 1:
            raise TrackerError("trk_step needs equal time and fraction lists")
        if not (math.isfinite(tau) and tau > 0):
            raise TrackerError(f"trk_tau must be positive, not {tau}")
        if time[0] < 0 or np.any(np.diff(time) <= 0):
            raise TrackerError("trk_step.time must start at or after the code edge and rise strictly")
        if np.any(np.abs(fraction) > 1.5):
            raise TrackerError("trk_step.fraction lies outside -1.5 to 1.5, so it is not normalised")
        if time[0] > 0:
            time, fraction = np.r_[0.0, time], np.r_[0.0, fraction]
        self.time, self.values, self.tau = time, fraction, float(tau)

    @classmethod
    def first_order(cls, tau):
        return cls([0.0], [0.0], tau)

    @classmethod
    def ramp(cls, duration):
        """A step that reaches the code in a straight line over DURATION."""
        return cls([0.0, duration], [0.0, 1.0], duration)

    def fraction(self, t):
        """Share of the code reached at T after the edge."""
        t = np.asarray(t, dtype=float)
        inside = np.interp(t, self.time, self.values)
        tail = 1 - (1 - self.values[-1]) * np.exp(-np.maximum(t - self.time[-1], 0.0) / self.tau)
        return np.where(t < 0, 0.0, np.where(t > self.time[-1], tail, inside))

    def crossing(self, level=1 - math.exp(-1)):
        """First time the recorded response reaches LEVEL, or None."""
        reached = np.nonzero(self.values >= level)[0]
        if reached.size == 0:
            return None
        k = reached[0]
        if k == 0:
            return float(self.time[0])
        t0, t1, f0, f1 = self.time[k - 1], self.time[k], self.values[k - 1], self.values[k]
        return float(t0 + (level - f0) * (t1 - t0) / (f1 - f0))

    def residuals(self, period):
        """1 - fraction at whole periods after the edge, ending with a zero once settled."""
        left = abs(1 - self.values[-1])
        settle = self.time[-1] + self.tau * math.log(max(left / SETTLED, 1.0))
        length = int(math.ceil(settle / period)) + 1
        table = 1 - self.fraction(np.arange(length + 1) * period)
        table[-1] = 0.0
        return table


class Ramps:
    """Temperature of each case: from its start through each of its ends in turn at one slew."""

    def __init__(self, start, ends, slew):
        self.points = np.column_stack([np.asarray(start, dtype=float), np.asarray(ends, dtype=float)])
        if np.any(self.points < T_COLD - 1e-9) or np.any(self.points > T_HOT + 1e-9):
            raise TrackerError(f"ramp points leave {T_COLD:g} to {T_HOT:g} C")
        if not slew > 0:
            raise TrackerError(f"slew must be positive, not {slew}")
        change = np.diff(self.points, axis=1)
        self.legs = np.abs(change) / slew
        self.rates = np.sign(change) * slew
        self.starts = np.column_stack([np.zeros(len(self.points)), np.cumsum(self.legs, axis=1)[:, :-1]])
        self.duration = self.legs.sum(axis=1)

    def __len__(self):
        return len(self.points)

    def at(self, times):
        """Temperatures of every case at TIMES, shape (cases, times)."""
        times = np.asarray(times, dtype=float)
        elapsed = np.clip(times[None, None, :] - self.starts[:, :, None], 0.0, self.legs[:, :, None])
        temperature = self.points[:, :1] + np.sum(self.rates[:, :, None] * elapsed, axis=1)
        return np.clip(temperature, T_COLD, T_HOT)


def _inverse(curve):
    """VCTRL from frequency on the tuning curve, continued past its ends by the end slopes."""
    volts = np.asarray(curve["vctrl"], dtype=float)
    hz = np.asarray(curve["hz"], dtype=float)
    reach = 1e3 * (hz[-1] - hz[0])
    low = volts[0] - reach * (volts[1] - volts[0]) / (hz[1] - hz[0])
    high = volts[-1] + reach * (volts[-1] - volts[-2]) / (hz[-1] - hz[-2])
    return np.r_[hz[0] - reach, hz, hz[-1] + reach], np.r_[low, volts, high]


def follow(ramps, v_cal, curve, drift, tracking, step, f_ref, vdd=counts.VDD_NOMINAL, trkcfg=TRKCFG,
           record=False):
    """Tracker and tank window by window over every case's temperature ramps.

    Each case is calibrated at its first ramp point with VCTRL at V_CAL, TRK at 64 and VTRK settled.
    The search can leave VCTRL anywhere in its lock range, and the tracker then walks it to taps 7
    and 8, so the held taps are taken from the first centred window on (tap_min, tap_max) and the
    whole run's taps, calibration included, are kept apart (tap_cal_min, tap_cal_max).
    The loop holds 4 GHz at every window, so VCTRL solves
    curve(V) = curve(V_cal) - [drift(T) - drift(T_cal)] - [g_T(c) - g_T(64)],
    where c is VTRK in codes. The corner's own temperature cancels with the offset that puts the
    calibration on 4 GHz. A step decided in window k moves TRK at the start of window k + 1.
    """
    cases = len(ramps)
    v_cal = np.broadcast_to(np.asarray(v_cal, dtype=float), (cases,))
    if not 1 <= trkcfg <= 255 or trkcfg != int(trkcfg):
        raise TrackerError(f"TRKCFG must be a whole number of windows from 1 to 255, not {trkcfg}")
    period = WINDOW / f_ref
    windows = int(math.ceil(float(np.max(ramps.duration)) / period)) + 1
    table_hz, table_v = _inverse(curve)
    table_position = counts.tap_position(table_v, vdd)
    base = np.array([counts.curve_frequency(curve, v) for v in v_cal])
    coefficients = drift.coefficients
    start_hz = np.polyval(coefficients, ramps.points[:, 0])

    # write each step's pending share ahead into a ring of future windows
    residual = step.residuals(period)
    span = residual.size - 1
    ring = np.zeros((cases, span + 1))
    ahead = np.arange(1, span + 1)

    trk = np.full(cases, MID_CODE)
    count = np.zeros(cases, dtype=int)
    previous = np.zeros(cases, dtype=int)
    steps = np.zeros(cases, dtype=int)
    position_min = np.full(cases, np.inf)
    position_max = np.full(cases, -np.inf)
    held_min = np.full(cases, np.inf)
    held_max = np.full(cases, -np.inf)
    centred = np.zeros(cases, dtype=bool)
    centred_at = np.full(cases, -1)
    trk_min = trk.copy()
    trk_max = trk.copy()
    history = {name: np.zeros((cases, windows)) for name in ("temperature", "position", "trk")} if record else None

    for first in range(0, windows, CHUNK):
        index = np.arange(first, min(first + CHUNK, windows))
        times = index * period
        temperature = ramps.at(times)
        shift = np.polyval(coefficients, temperature) - start_hz[:, None]
        weight = (temperature - T_COLD) / (T_HOT - T_COLD)
        position = np.empty((cases, index.size))
        code_trace = np.empty((cases, index.size))
        held = np.empty((cases, index.size), dtype=bool)
        for j, k in enumerate(index):

            # read VTRK's code and solve for VCTRL
            slot = k % ring.shape[1]
            code = trk + ring[:, slot]
            ring[:, slot] = 0.0
            hz = base - shift[:, j] - tracking.weighted(weight[:, j], code)
            place = np.interp(hz, table_hz, table_position)
            position[:, j] = place
            code_trace[:, j] = trk

            # classify the window and count the run of equal sides
            side = position_side(place)
            centred_at = np.where(~centred & (side == 0), k, centred_at)
            centred |= side == 0
            held[:, j] = centred
            count = np.where(side == previous, count + 1, 1) * (side != 0)
            previous = side
            fire = count >= trkcfg
            if not fire.any():
                continue

            # step one code towards the centre, never past either end
            count[fire] = 0
            target = np.clip(trk + side * fire, 0, LAST_CODE)
            moving = target != trk
            if moving.any():
                rows = np.nonzero(moving)[0]
                direction = (target - trk)[rows]
                trk = target
                steps[rows] += 1
                columns = (k + ahead) % ring.shape[1]
                ring[np.ix_(rows, columns)] -= direction[:, None] * residual[None, :span]

        # keep the extremes over each case's own ramps
        active = times[None, :] <= ramps.duration[:, None] + 1e-12
        position_min = np.minimum(position_min, np.where(active, position, np.inf).min(axis=1))
        position_max = np.maximum(position_max, np.where(active, position, -np.inf).max(axis=1))
        held_min = np.minimum(held_min, np.where(active & held, position, np.inf).min(axis=1))
        held_max = np.maximum(held_max, np.where(active & held, position, -np.inf).max(axis=1))
        trk_min = np.minimum(trk_min, np.where(active, code_trace, LAST_CODE).min(axis=1)).astype(int)
        trk_max = np.maximum(trk_max, np.where(active, code_trace, 0).max(axis=1)).astype(int)
        if record:
            history["temperature"][:, index] = temperature
            history["position"][:, index] = position
            history["trk"][:, index] = code_trace

    # a case that never reaches the centre taps is judged over its whole run
    held_min = np.where(centred, held_min, position_min)
    held_max = np.where(centred, held_max, position_max)

    volts_per_tap = counts.TAP_STEP * vdd / counts.VDD_NOMINAL
    vctrl_min = counts.tap_voltage(0, vdd) + held_min * volts_per_tap
    vctrl_max = counts.tap_voltage(0, vdd) + held_max * volts_per_tap
    result = {
        "vctrl_min": vctrl_min,
        "vctrl_max": vctrl_max,
        "tap_min": pair_at(held_min)[0],
        "tap_max": pair_at(held_max)[1],
        "tap_cal_min": pair_at(position_min)[0],
        "tap_cal_max": pair_at(position_max)[1],
        "centred": centred,
        "centre_time": np.where(centred, centred_at * period, np.inf),
        "trk_min": trk_min,
        "trk_max": trk_max,
        "steps": steps,
        "period": period,
    }
    if record:
        result["time"] = np.arange(windows) * period
        result.update(history)
    return result


def _error_kernel(system, delay, dt, length):
    """Error from a unit fractional frequency step, averaged over each DT, or None if it outlasts LENGTH samples.

    The DC bin takes the response's limit there, 1 / K_a.
    """
    size = 2 * length
    frequency = np.fft.rfftfreq(size, dt)
    frequency[0] = frequency[1] * 1e-3
    s = 2j * np.pi * frequency
    transfer = 1 / (s ** 2 * (1 + loop.response(system, frequency, delay)))
    response = np.fft.irfft(transfer, size)[:length] / dt
    kernel = np.r_[0.0, (response[1:] + response[:-1]) / 2]
    area = kernel.sum() * dt
    if abs(area - transfer[0].real) > 1e-3 * abs(transfer[0].real):
        return None
    if np.max(np.abs(response[-50:])) > 1e-4 * np.max(np.abs(response)):
        return None
    return kernel


def step_lag(system, step_hz, step, f_ref, n, delay=None):
    """Largest reference-referred time error from one frequency step of STEP_HZ shaped by STEP.

    The error is x / (1 + L) with x the output's time shift, the integral of the fractional
    frequency. It is built from the response h to a unit fractional frequency step, which
    1 / (s^2 (1 + L)) gives by an inverse FFT, so the half-period delay stays exact. The shaped
    step is taken as a straight line between samples. Returns the peak |error| in seconds.
    """
    delay = 0.5 / f_ref if delay is None else delay
    dt = 1 / (STEP_DIVISION * f_ref)

    # the transform assumes a stable loop, which a positive margin at its one crossover shows
    margin, _ = loop.phase_margin(system, delay)
    if margin <= 0:
        raise TrackerError(f"the loop is unstable ({margin:.1f} degrees of margin), so a step has no bounded error")
    length = KERNEL_PERIODS * STEP_DIVISION
    for _ in range(KERNEL_DOUBLINGS + 1):
        kernel = _error_kernel(system, delay, dt, length)
        if kernel is not None:
            break
        length *= 2
    else:
        raise TrackerError(f"the loop's error response lasts past {length / 2 * dt * 1e6:.0f} us")

    # shape the step over three time constants, and at least the kernel's span
    length = max(3 * step.tau, step.time[-1], kernel.size * dt)
    times = np.arange(int(math.ceil(length / dt)) + 1) * dt
    shaped = step_hz * step.fraction(times) / (n * f_ref)
    error = fftconvolve(np.diff(np.r_[0.0, shaped]), kernel)[: times.size]
    return float(np.max(np.abs(error)))
