"""Event-driven charge-pump loop"""
import math
from dataclasses import dataclass

import numpy as np

# The pfd_lock bench finds the higher charge per unit skew only within about 10 ps of zero skew,
# so the tanh knee is set just outside that span.
THETA_C = 15e-12

# state vector: Cz, Cp and C3 voltages above the lock point, DIV phase in REF cycles, pump current
VZ, VP, VC, PHASE, CURRENT = range(5)


class TransientError(RuntimeError):
    pass


@dataclass
class Loop:
    icp: float
    gain_small: float
    gain_large: float
    kv: float
    n: int
    f_ref: float
    rz: float
    cz: float
    cp: float
    r3: float
    c3: float
    theta_c: float = THETA_C

    @classmethod
    def from_parameters(cls, p, icp, kv):
        return cls(icp, p["pfd_gain_small"], p["pfd_gain_large"], kv, p["n"], p["f_ref"],
                   p["rz"], p["cz"], p["cp"], p["r3"], p["c3"])

    def excess_charge(self, theta):
        """Charge beyond gain_large Icp theta: Icp (g_small - g_large) theta_c tanh(theta / theta_c).

        It is added to Cp when the pulse ends. Together with the pulse itself the charge is
        Q = Icp (g_large theta + (g_small - g_large) theta_c tanh(theta / theta_c)), whose slope is
        g_small Icp at zero skew and g_large Icp far from it.
        """
        return self.icp * (self.gain_small - self.gain_large) * self.theta_c * math.tanh(theta / self.theta_c)

    def filter_matrix(self):
        """dv/dt = A v + b I for the Cz, Cp and C3 voltages."""
        a = np.zeros((3, 3))
        a[VZ, VZ], a[VZ, VP] = -1 / (self.rz * self.cz), 1 / (self.rz * self.cz)
        a[VP, VZ] = 1 / (self.rz * self.cp)
        a[VP, VP] = -(1 / self.rz + 1 / self.r3) / self.cp
        a[VP, VC] = 1 / (self.r3 * self.cp)
        a[VC, VP], a[VC, VC] = 1 / (self.r3 * self.c3), -1 / (self.r3 * self.c3)
        b = np.array([0.0, 1 / self.cp, 0.0])
        return a, b

    def propagator(self, frequency_error, slope=0.0):
        """Exact step of the state over a time h from time t with the pump current held.

        In the modes y = V^-1 v of A (eigenvalues lambda, one of them zero):
        y(h) = e^(lambda h) y0 + h phi1(lambda h) beta I and
        integral of y = h phi1(lambda h) y0 + h^2 phi2(lambda h) beta I,
        with phi1(z) = (e^z - 1) / z and phi2(z) = (e^z - 1 - z) / z^2.
        DIV advances by f_ref + (Kv VCTRL + frequency error + SLOPE t) / N.
        """
        a, b = self.filter_matrix()
        values, vectors = np.linalg.eig(a)
        if np.max(np.abs(values.imag)) > 0 or np.max(values.real) > 1e-3 * np.max(np.abs(values.real)):
            raise TransientError(f"filter modes are not real and stable: {values}")
        values, vectors = values.real, vectors.real
        inverse = np.linalg.inv(vectors)
        beta = inverse @ b
        rate = self.f_ref + frequency_error / self.n
        ramp = slope / self.n
        gain = self.kv / self.n

        def phi(z):
            small = np.abs(z) < 1e-6
            safe = np.where(small, 1.0, z)
            first = np.where(small, 1 + z / 2, np.expm1(safe) / safe)
            second = np.where(small, 0.5 + z / 6, (np.expm1(safe) - safe) / safe ** 2)
            return first, second

        def advance(state, h, t=0.0):
            first, second = phi(values * h)
            y0 = inverse @ state[:3]
            drive = beta * state[CURRENT]
            y = np.exp(values * h) * y0 + h * first * drive
            area = h * first * y0 + h * h * second * drive
            out = state.copy()
            out[:3] = vectors @ y
            out[PHASE] = state[PHASE] + rate * h + ramp * (t + h / 2) * h + gain * (vectors[VC] @ area)
            return out

        def div_rate(state, t=0.0):
            return rate + ramp * t + gain * state[VC]

        return advance, div_rate


@dataclass
class Trajectory:
    ref_times: np.ndarray
    errors: np.ndarray
    vctrl: np.ndarray
    div_phase: np.ndarray
    slips: int


def _wrap(error, period):
    return (error + period / 2) % period - period / 2


def run(loop, phase_error, frequency_error, cycles, v0=0.0, slope=0.0):
    """Loop from PFD release at t = 0, a falling REF edge, over CYCLES rising REF edges.

    REF rises at T/2 + k T and the first DIV edge at T/2 + PHASE_ERROR (positive when DIV lags).
    The oscillator runs FREQUENCY_ERROR above N f_ref, moving by SLOPE in Hz/s from t = 0, with
    every capacitor at the lock point V0.
    The errors are DIV edge k minus REF edge k, wrapped into one REF period, so a slipped cycle
    counts from the edge that the detector pairs next. VCTRL is not held to the control window.
    """
    period = 1 / loop.f_ref
    if not abs(phase_error) < period / 2:
        raise TransientError(f"starting phase error {phase_error:g} s is not within half a REF period")
    advance, div_rate = loop.propagator(frequency_error, slope)
    state = np.zeros(5)
    state[PHASE] = -(period / 2 + phase_error) / period
    rate = loop.gain_large * loop.icp

    t, up, down, start = 0.0, False, False, 0.0
    next_ref, next_div = period / 2, math.floor(state[PHASE]) + 1
    ref_times, div_times, vctrl, phase, slips = [], [], [], [], 0
    limit = 4 * cycles + 100
    while len(ref_times) < cycles or len(div_times) < cycles:
        limit -= 1
        if limit < 0:
            raise TransientError("event loop ran past its limit")
        at_ref = advance(state, next_ref - t, t)
        if at_ref[PHASE] >= next_div:

            # DIV edge first: find it on the exact trajectory
            h = (next_div - state[PHASE]) / div_rate(state, t)
            for _ in range(20):
                x = advance(state, h, t)
                miss = next_div - x[PHASE]
                if abs(miss) < 1e-10:
                    break
                h = min(max(h + miss / div_rate(x, t + h), 0.0), next_ref - t)
            else:
                raise TransientError(f"DIV edge {next_div} did not converge")
            state, t = x, t + h
            div_times.append(t)
            next_div += 1
            if up:
                up = False
                state[VP] += loop.excess_charge(t - start) / loop.cp
            else:

                # a second DIV edge while DN is on is a slipped cycle, and DN stays on
                if down:
                    slips += 1
                down, start = True, (start if down else t)
        else:
            state, t = at_ref, next_ref
            ref_times.append(t)
            vctrl.append(v0 + state[VC])
            phase.append(state[PHASE])
            next_ref += period
            if down:
                down = False
                state[VP] += loop.excess_charge(-(t - start)) / loop.cp
            else:
                if up:
                    slips += 1
                up, start = True, (start if up else t)
        state[CURRENT] = rate * (up - down)

    count = min(len(ref_times), len(div_times))
    ref = np.array(ref_times[:count])
    errors = _wrap(np.array(div_times[:count]) - ref, period)
    return Trajectory(ref, errors, np.array(vctrl[:count]), np.array(phase[:count]), slips)


def window_counts(trajectory, window):
    """Falling DIV edges in consecutive windows of WINDOW REF cycles from the first REF edge.

    The divider's last stage toggles, so DIV falls where its phase passes m + 1/2.
    """
    phase = trajectory.div_phase
    boundaries = phase[::window]
    falls = np.floor(boundaries - 0.5)
    return np.diff(falls).astype(int)


def lock_time(trajectory, window=64, needed=4):
    """Time after release at which NEEDED consecutive windows have counted exactly WINDOW edges."""
    run_length = 0
    for index, value in enumerate(window_counts(trajectory, window)):
        run_length = run_length + 1 if value == window else 0
        if run_length == needed:
            return float(trajectory.ref_times[(index + 1) * window])
    raise TransientError(f"no {needed} exact windows of {window} cycles in {trajectory.ref_times.size} cycles")
