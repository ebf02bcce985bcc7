"""Loop algebra"""
import numpy as np
import control
from scipy.optimize import brentq

F_SCAN = (1e3, 1e10)


class LoopError(ValueError):
    pass


def filter_impedance(rz, cz, cp, r3, c3):
    """Pump current to VCTRL: Rz in series with Cz, across Cp, then R3 into C3.

    Z(s) = (1 + s Rz Cz) / (s [Ct + s (Rz Cz (Cp + C3) + R3 C3 (Cz + Cp)) + s^2 Rz Cz Cp R3 C3])
    with Ct = Cz + Cp + C3.
    """
    total = cz + cp + c3
    first = rz * cz * (cp + c3) + r3 * c3 * (cz + cp)
    second = rz * cz * cp * r3 * c3
    return control.tf([rz * cz, 1.0], [second, first, total, 0.0])


def open_loop(icp, gain, kv, n, impedance):
    """L0(s) = Kpd Icp Z(s) Kvco / (s N) without the sampling delay.

    With Kpd = gain / 2 pi (A per rad per A of Icp) and Kvco = 2 pi Kv, the two 2 pi cancel.
    """
    s = control.tf("s")
    return gain * icp * kv * impedance / (n * s)


def response(system, frequency, delay=0.0):
    """System at s = j 2 pi f, times the exact delay exp(-s delay)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return np.asarray(system(1j * omega), dtype=complex) * np.exp(-1j * omega * delay)


def phase_deg(system, frequency):
    """Unwrapped phase of a rational system, summed over its zeros and poles."""
    point = 2j * np.pi * frequency
    angle = sum(np.angle(point - z) for z in system.zeros()) - sum(np.angle(point - p) for p in system.poles())
    rest = np.angle(complex(system(point)) * np.exp(-1j * angle))
    return float(np.degrees(angle + rest))


def crossover(system):
    """Frequency where the open-loop magnitude passes 1."""
    grid = np.logspace(np.log10(F_SCAN[0]), np.log10(F_SCAN[1]), 2001)
    level = np.log(np.abs(response(system, grid)))
    below = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if below.size != 1:
        raise LoopError(f"open loop crosses unity {below.size} times between {F_SCAN[0]:g} and {F_SCAN[1]:g} Hz")
    k = below[0]
    return brentq(lambda f: np.log(abs(response(system, f))), grid[k], grid[k + 1], xtol=1e-6, rtol=1e-12)


def phase_margin(system, delay):
    """180 degrees plus the open-loop phase at crossover, the delay costing 360 f_c delay."""
    f_c = crossover(system)
    return 180.0 + phase_deg(system, f_c) - 360.0 * f_c * delay, f_c


def closed_loop(system, frequency, delay):
    """H(f) = L / (1 + L), reference phase to divided output phase."""
    loop = response(system, frequency, delay)
    return loop / (1 + loop)


def bandwidth(system, delay):
    """First frequency where |H| falls to 1/sqrt 2 of its DC value of 1."""
    grid = np.logspace(np.log10(F_SCAN[0]), np.log10(F_SCAN[1]), 4001)
    level = np.abs(closed_loop(system, grid, delay)) ** 2 - 0.5
    if level[0] <= 0:
        raise LoopError(f"closed loop is already 3 dB down at {grid[0]:g} Hz")
    below = np.nonzero(level <= 0)[0]
    if below.size == 0:
        raise LoopError(f"closed loop is not 3 dB down by {grid[-1]:g} Hz")
    k = below[0]
    return brentq(lambda f: abs(closed_loop(system, f, delay)) ** 2 - 0.5, grid[k - 1], grid[k],
                  xtol=1e-6, rtol=1e-12)


def figures(icp, gain, kv, n, f_ref, rz, cz, cp, r3, c3):
    """Bandwidth, margin and crossover of the loop with the half-period sampling delay."""
    delay = 0.5 / f_ref
    system = open_loop(icp, gain, kv, n, filter_impedance(rz, cz, cp, r3, c3))
    margin, f_c = phase_margin(system, delay)
    return {"bw_hz": bandwidth(system, delay), "pm_deg": margin, "fc_hz": f_c}
