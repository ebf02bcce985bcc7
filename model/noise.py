"""Output phase noise by source and integrated jitter"""
import numpy as np

from . import loop

BOLTZMANN = 1.380649e-23
F_LOW = 10e3
F_HIGH = 62.5e6
POINTS = 2001

# Assumed crystal oscillator: -130 dBc/Hz at 10 kHz, -155 dBc/Hz from 1 MHz, straight on log f between
REF_CORNERS = ((10e3, -130.0), (1e6, -155.0))

SOURCES = ("pump", "filter", "bias", "osc", "ref")


class NoiseError(ValueError):
    pass


def rms_jitter(frequency, ssb_dbc, f_out, f_low=F_LOW, f_high=F_HIGH):
    """Rms jitter in seconds: sqrt(2 * integral of L(f) over [f_low, f_high]) / (2 pi f_out).

    L(f) is single-sideband in dBc/Hz. Between samples it is taken as a power law, which
    integrates a flat or 1/f^n profile exactly.
    """
    f = np.asarray(frequency, dtype=float)
    level = np.asarray(ssb_dbc, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or f.size < 2:
        raise NoiseError("frequency and L(f) must be equal vectors of two or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(level))):
        raise NoiseError("L(f) holds a non-finite point")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("frequencies must be positive and rise strictly")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise NoiseError(f"L(f) covers {f[0]:g} to {f[-1]:g} Hz, not {f_low:g} to {f_high:g} Hz")

    # clip to the band on the power law of the end segments
    log_f, log_l = np.log(f), level * np.log(10) / 10
    edges = np.log([f_low, f_high])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    log_f = np.concatenate([[edges[0]], log_f[inside], [edges[1]]])
    log_l = np.concatenate([np.interp(edges[:1], np.log(f), level * np.log(10) / 10), log_l[inside],
                            np.interp(edges[1:], np.log(f), level * np.log(10) / 10)])

    # integrate each segment as L1 (f / f1)^a
    f1, f2 = np.exp(log_f[:-1]), np.exp(log_f[1:])
    l1 = np.exp(log_l[:-1])
    slope = np.diff(log_l) / np.diff(log_f)
    ratio = f2 / f1
    near = np.abs(slope + 1) < 1e-9
    power = np.where(near, 1.0, slope + 1)
    area = np.where(near, l1 * f1 * np.log(ratio), l1 * f1 * (ratio ** power - 1) / power)
    variance = 2 * np.sum(area)
    return float(np.sqrt(variance) / (2 * np.pi * f_out))


def reference_dbc(f):
    (f_a, l_a), (f_b, l_b) = REF_CORNERS
    slope = (l_b - l_a) / np.log10(f_b / f_a)
    return np.where(f >= f_b, l_b, l_a + slope * np.log10(np.asarray(f) / f_a))


def oscillator_dbc(f, pn_1mhz, flicker_corner):
    """Free-running L(f): 1/f^2 through PN at 1 MHz, 1/f^3 below the flicker corner."""
    return pn_1mhz + 20 * np.log10(1e6 / f) + 10 * np.log10(1 + flicker_corner / f)


def bias_density(bias, f):
    """Reference-referred tail noise in A^2/Hz: the measured spectrum where given, else white with a flicker corner."""
    if "frequency" not in bias:
        return bias["white"] * (1 + bias["flicker_corner"] / f)
    table_f = np.log(np.asarray(bias["frequency"], dtype=float))
    table_d = np.log(np.asarray(bias["density"], dtype=float))
    log_f = np.log(np.asarray(f, dtype=float))
    if log_f.min() < table_f[0] - 1e-9 or log_f.max() > table_f[-1] + 1e-9:
        raise NoiseError(f"the bias spectrum covers {bias['frequency'][0]:g} to {bias['frequency'][-1]:g} Hz, "
                         "not the whole jitter band")
    return np.exp(np.interp(log_f, table_f, table_d))


def source_spectra(p, icp, kv, frequency=None):
    """One-sided output phase noise S_phi(f) in rad^2/Hz of every source at the 4 GHz output."""
    f = np.logspace(np.log10(F_LOW), np.log10(F_HIGH), POINTS) if frequency is None else np.asarray(frequency)
    s = 2j * np.pi * f
    delay = 0.5 / p["f_ref"]
    rz, cz, cp, r3, c3 = (p[k] for k in ("rz", "cz", "cp", "r3", "c3"))
    impedance = loop.filter_impedance(rz, cz, cp, r3, c3)
    system = loop.open_loop(icp, p["pfd_gain_small"], kv, p["n"], impedance)
    gain = loop.response(system, f, delay)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2

    # VCTRL to output phase, 2 pi Kv / s, inside the loop
    tune = np.abs(2 * np.pi * kv / s) ** 2 * high_pass
    z = np.asarray(impedance(s), dtype=complex)

    # pump current noise while both switches conduct
    pump = p["pump_noise"]
    s_pump = pump["duty"] * pump["white"] * (1 + pump["flicker_corner"] / f) * np.abs(z) ** 2 * tune

    # 4kTR of Rz (Norton into the Cp node) and of R3 (in series with C3)
    four_kt = 4 * BOLTZMANN * p["resistor_temp"]
    to_rz = np.abs(z * s * cz / (1 + s * rz * cz)) ** 2
    shunt = (1 + s * rz * cz) / (s * (cz + cp) + s ** 2 * rz * cz * cp)
    to_r3 = np.abs(1 / (1 + s * c3 * (r3 + shunt))) ** 2
    s_filter = four_kt * (rz * to_rz + r3 * to_r3) * tune

    # tail current noise, referred to the reference, as frequency noise, S_phi = S_f / f^2
    bias = p["bias_noise"]
    s_bias = bias_density(bias, f) * bias["push"] ** 2 / f ** 2 * high_pass

    # oscillator high-passed, reference times N^2 low-passed
    osc = p["osc_noise"]
    s_osc = 2 * 10 ** (oscillator_dbc(f, osc["pn_1mhz"], osc["flicker_corner"]) / 10) * high_pass
    s_ref = 2 * 10 ** (reference_dbc(f) / 10) * p["n"] ** 2 * low_pass
    return f, {"pump": s_pump, "filter": s_filter, "bias": s_bias, "osc": s_osc, "ref": s_ref}


def curves(p, icp, kv, frequency=None):
    """Single-sideband L(f) in dBc/Hz of every source and of their sum, for a plot."""
    f, spectra = source_spectra(p, icp, kv, frequency)
    spectra = dict(spectra, total=sum(spectra.values()))
    return f, {name: 10 * np.log10(value / 2) for name, value in spectra.items()}


def jitter(p, icp, kv):
    """Rms jitter in seconds of every source and of their root sum of squares."""
    f_out = p["n"] * p["f_ref"]
    f, ssb = curves(p, icp, kv)
    return {name: rms_jitter(f, level, f_out) for name, level in ssb.items()}
