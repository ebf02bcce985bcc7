"""Parameter checks"""
import math
import numbers

from .drift import DriftCurve, DriftError
from .tracker import Step, TrackerError, TrackingCurve

CODES = 8
WINDOWS = (256, 512)

# trk_tau and the 63% time of trk_step must agree this closely
TAU_AGREEMENT = 0.2


class ParameterError(ValueError):
    pass


def _number(parameters, key, low=None, high=None, where=None):
    name = f"{where}.{key}" if where else key
    if key not in parameters:
        raise ParameterError(f"parameter {name} is missing")
    value = parameters[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"parameter {name} is not finite: {value}")
    if low is not None and value < low:
        raise ParameterError(f"parameter {name} = {value:g} is below {low:g}")
    if high is not None and value > high:
        raise ParameterError(f"parameter {name} = {value:g} is above {high:g}")
    return value


def _positive(parameters, key, high, where=None):
    value = _number(parameters, key, 0.0, high, where)
    if value <= 0:
        raise ParameterError(f"parameter {key} must be positive, not {value:g}")
    return value


def _group(parameters, key):
    if key not in parameters:
        raise ParameterError(f"parameter {key} is missing")
    group = parameters[key]
    if not isinstance(group, dict):
        raise ParameterError(f"parameter {key} must be a table, not {type(group).__name__}")
    return group


def _vector(group, key, where, length=None):
    if key not in group:
        raise ParameterError(f"parameter {where}.{key} is missing")
    values = group[key]
    if not isinstance(values, (list, tuple)):
        raise ParameterError(f"parameter {where}.{key} must be a list")
    if length is not None and len(values) != length:
        raise ParameterError(f"parameter {where}.{key} holds {len(values)} values, {length} expected")
    checked = []
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ParameterError(f"parameter {where}.{key}[{index}] is not a finite number: {value!r}")
        checked.append(float(value))
    return checked


def check(parameters):
    """Checked copy of the model parameters in SI units; raises ParameterError on any fault."""
    if not isinstance(parameters, dict):
        raise ParameterError("parameters must be a dict")
    p = {}
    p["corner"] = str(parameters.get("corner", ""))
    if not p["corner"]:
        raise ParameterError("parameter corner is missing")

    # reference and division
    p["f_ref"] = _positive(parameters, "f_ref", 1e10)
    p["n"] = _number(parameters, "n", 1, 4096)
    if p["n"] != int(p["n"]):
        raise ParameterError(f"parameter n must be an integer, not {p['n']:g}")
    p["n"] = int(p["n"])

    # pump and detector
    if "icp_codes" not in parameters:
        raise ParameterError("parameter icp_codes is missing")
    icp = _vector({"icp_codes": parameters["icp_codes"]}, "icp_codes", "parameters", CODES)
    if any(value <= 0 or value > 10e-3 for value in icp):
        raise ParameterError(f"parameter icp_codes must lie in (0, 10 mA]: {icp}")
    if any(b <= a for a, b in zip(icp, icp[1:])):
        raise ParameterError(f"parameter icp_codes must rise with the code: {icp}")
    p["icp_codes"] = icp
    p["pfd_gain_small"] = _number(parameters, "pfd_gain_small", 0.2, 5.0)
    p["pfd_gain_large"] = _number(parameters, "pfd_gain_large", 0.2, 5.0)

    # filter
    for key in ("rz", "r3"):
        p[key] = _positive(parameters, key, 1e7)
    for key in ("cz", "cp", "c3"):
        p[key] = _positive(parameters, key, 1e-8)

    # oscillator gain
    curve = _group(parameters, "kv_curve")
    vctrl = _vector(curve, "vctrl", "kv_curve")
    hz = _vector(curve, "hz", "kv_curve", len(vctrl))
    if len(vctrl) < 2:
        raise ParameterError("parameter kv_curve needs at least two points")
    if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
        raise ParameterError("parameter kv_curve.vctrl must rise strictly")
    if any(b <= a for a, b in zip(hz, hz[1:])) or hz[0] <= 0:
        raise ParameterError("parameter kv_curve.hz must be positive and rise strictly with VCTRL")
    p["kv_curve"] = {"vctrl": vctrl, "hz": hz}
    p["kv_low"] = _positive(parameters, "kv_low", 1e10)
    p["kv_high"] = _positive(parameters, "kv_high", 1e10)
    if p["kv_low"] > p["kv_high"]:
        raise ParameterError(f"kv_low {p['kv_low']:g} is above kv_high {p['kv_high']:g}")

    # noise sources
    pump = _group(parameters, "pump_noise")
    p["pump_noise"] = {
        "white": _number(pump, "white", 0.0, 1e-12, "pump_noise"),
        "flicker_corner": _number(pump, "flicker_corner", 0.0, 1e9, "pump_noise"),
        "duty": _positive(pump, "duty", 1.0, "pump_noise"),
    }
    p["resistor_temp"] = _number(parameters, "resistor_temp", 150.0, 500.0)
    p["vdd"] = _number(parameters, "vdd", 1.6, 2.0)
    bias = _group(parameters, "bias_noise")
    p["bias_noise"] = {
        "white": _number(bias, "white", 0.0, 1e-12, "bias_noise"),
        "flicker_corner": _number(bias, "flicker_corner", 0.0, 1e9, "bias_noise"),
        "push": _number(bias, "push", -1e13, 1e13, "bias_noise"),
    }
    if "frequency" in bias or "density" in bias:
        frequency = _vector(bias, "frequency", "bias_noise")
        density = _vector(bias, "density", "bias_noise", len(frequency))
        if len(frequency) < 2 or min(frequency) <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
            raise ParameterError("parameter bias_noise.frequency must rise strictly from a positive value")
        if min(density) <= 0:
            raise ParameterError("parameter bias_noise.density must be positive")
        p["bias_noise"]["frequency"] = frequency
        p["bias_noise"]["density"] = density
    osc = _group(parameters, "osc_noise")
    p["osc_noise"] = {
        "pn_1mhz": _number(osc, "pn_1mhz", -200.0, -40.0, "osc_noise"),
        "flicker_corner": _number(osc, "flicker_corner", 0.0, 1e9, "osc_noise"),
    }

    # wake and search
    period = 1 / p["f_ref"]
    p["div8_release_error"] = abs(_number(parameters, "div8_release_error", -period / 2, period / 2))
    p["lsb_hz"] = _positive(parameters, "lsb_hz", 1e9)
    window = _number(parameters, "search_window")
    if window not in WINDOWS:
        raise ParameterError(f"parameter search_window must be one of {WINDOWS}, not {window:g}")
    p["search_window"] = int(window)

    # optional: the band code that the search leaves
    if "band_code" in parameters:
        code = _number(parameters, "band_code", 0, 15)
        if code != int(code):
            raise ParameterError(f"parameter band_code must be an integer, not {code:g}")
        p["band_code"] = int(code)

    # check the lock points that the search can leave
    if "lock_vctrl" not in parameters:
        raise ParameterError("parameter lock_vctrl is missing")
    low, high = _vector({"lock_vctrl": parameters["lock_vctrl"]}, "lock_vctrl", "parameters", 2)
    if not 0.0 < low <= high < 2.0:
        raise ParameterError(f"parameter lock_vctrl must be an ordered pair in (0, 2) V: {low}, {high}")
    if low < vctrl[0] or high > vctrl[-1]:
        raise ParameterError(f"parameter lock_vctrl {low:g} to {high:g} V leaves kv_curve's "
                             f"{vctrl[0]:g} to {vctrl[-1]:g} V")
    p["lock_vctrl"] = (low, high)

    # the oscillator's own move after a wake, from the wake runs
    p["wake_offset_hz"] = _number(parameters, "wake_offset_hz", -100e6, 100e6)
    p["wake_slope_hz_s"] = _number(parameters, "wake_slope_hz_s", -1e14, 1e14)

    # check the drift and tracking inputs
    p.update(_tracking(parameters))
    return p


def _tracking(parameters):
    """Drift curve, tracking curves and tracking DAC step, each checked by the class that uses it."""
    out = {}
    drift = _group(parameters, "drift_curve")
    temperatures = _vector(drift, "temperature", "drift_curve", 3)
    hz = _vector(drift, "hz", "drift_curve", 3)
    if min(hz) < 1e9 or max(hz) > 1e10:
        raise ParameterError(f"parameter drift_curve.hz lies outside 1 to 10 GHz: {hz}")
    try:
        DriftCurve(temperatures, hz)
    except DriftError as error:
        raise ParameterError(f"parameter drift_curve: {error}") from error
    out["drift_curve"] = {"temperature": temperatures, "hz": hz}

    for key in ("trk_curve_cold", "trk_curve_hot"):
        curve = _group(parameters, key)
        codes = _vector(curve, "codes", key)
        out[key] = {"codes": codes, "hz": _vector(curve, "hz", key, len(codes))}
    try:
        TrackingCurve(out["trk_curve_cold"], out["trk_curve_hot"])
    except TrackerError as error:
        raise ParameterError(f"parameter {error}") from error

    # the measured step must show its own 63% time, in the units of trk_tau
    out["trk_tau"] = _positive(parameters, "trk_tau", 1e-2)
    step = _group(parameters, "trk_step")
    time = _vector(step, "time", "trk_step")
    out["trk_step"] = {"time": time, "fraction": _vector(step, "fraction", "trk_step", len(time))}
    try:
        shape = Step(out["trk_step"]["time"], out["trk_step"]["fraction"], out["trk_tau"])
    except TrackerError as error:
        raise ParameterError(f"parameter {error}") from error
    crossing = shape.crossing()
    if crossing is None:
        raise ParameterError("parameter trk_step never reaches 63%, so it does not show trk_tau")
    if abs(crossing - out["trk_tau"]) > TAU_AGREEMENT * out["trk_tau"]:
        raise ParameterError(f"parameter trk_step reaches 63% at {crossing:g} s, against trk_tau "
                             f"{out['trk_tau']:g} s")
    out["trk_bypass_settle"] = _positive(parameters, "trk_bypass_settle", 1e-4)
    out["trk_bypass_hold"] = _positive(parameters, "trk_bypass_hold", 1e-4)
    return out
