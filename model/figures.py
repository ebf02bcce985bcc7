"""Model figures at one corner"""
import math

from . import calibration, coldstart, loop, noise, relock, temperature, tracker, transient
from .drift import DriftCurve
from .parameters import check

TARGET_BW = 2.5e6
RESET_CODE = 4


def loop_rows(p, icp):
    """Bandwidth and margin at the lowest and highest lock-point gain, and the worst of each."""
    ends = {}
    for end in ("low", "high"):
        ends[end] = loop.figures(icp, p["pfd_gain_small"], p[f"kv_{end}"], p["n"], p["f_ref"],
                                 p["rz"], p["cz"], p["cp"], p["r3"], p["c3"])
    return {
        "bw_low": ends["low"]["bw_hz"],
        "bw_high": ends["high"]["bw_hz"],
        "bw": farthest([ends["low"]["bw_hz"], ends["high"]["bw_hz"]], TARGET_BW),
        "pm_low": ends["low"]["pm_deg"],
        "pm_high": ends["high"]["pm_deg"],
        "pm": min(ends["low"]["pm_deg"], ends["high"]["pm_deg"]),
    }


def farthest(values, target):
    """Value farthest from TARGET, its sign kept; the first wins a tie."""
    return max(values, key=lambda value: abs(value - target))


def jitter_rows(p, icp):
    """Jitter by source at the lock-point gain whose total is worst."""
    results = [noise.jitter(p, icp, p[f"kv_{end}"]) for end in ("low", "high")]
    return max(results, key=lambda result: result["total"])


def relock_or_bound(model, phase_error, frequency_error, wake=None):
    """Worst relock time, or the run's length when the loop has not settled by its end.

    A loop that never settles (a broken filter, say) must still give a figure, and the
    run's length is a lower bound of its relock time.
    """
    try:
        return relock.worst(model, phase_error, frequency_error, wake=wake)["time"], True
    except relock.SettleError:
        return relock.PFD_RELEASE + relock.CYCLES / model.f_ref, False


def relock_rows(p, icp):
    """Relock and drift relock with the oscillator's move after a wake, and relock on a steady tank.

    Each is the longest over both gains and both signs of each error.
    """
    rows = {"relock": 0.0, "drift_relock": 0.0, "relock_steady": 0.0, "settled": True}
    curve = DriftCurve(p["drift_curve"]["temperature"], p["drift_curve"]["hz"])
    drift = relock.drift_error(curve, p["lsb_hz"])
    wake = {"offset_hz": p["wake_offset_hz"], "slope_hz_s": p["wake_slope_hz_s"]}
    cases = (("relock", p["lsb_hz"], wake), ("drift_relock", drift, wake), ("relock_steady", p["lsb_hz"], None))
    for end in ("low", "high"):
        model = transient.Loop.from_parameters(p, icp, p[f"kv_{end}"])
        for name, frequency_error, move in cases:
            time, settled = relock_or_bound(model, p["div8_release_error"], frequency_error, move)
            rows[name] = max(rows[name], time)
            rows["settled"] = rows["settled"] and settled
    return rows


def cold_start_row(p, icp):
    """Cold start at both gains and both signs of the release error.

    Band 0 is counted when the search ends at code 0; without a band_code the longer path is taken.
    """
    band_zero = p.get("band_code", 0) == 0
    residual = coldstart.residual_error(p["kv_curve"], p["n"] * p["f_ref"], p["vdd"])
    hold = math.ceil(p["trk_bypass_hold"] * p["f_ref"] - 1e-6)
    longest = 0.0
    for end in ("low", "high"):
        model = transient.Loop.from_parameters(p, icp, p[f"kv_{end}"])
        for sign in (1, -1):
            try:
                time, _ = coldstart.cold_start(model, p["search_window"], band_zero, sign * p["div8_release_error"],
                                               residual, hold=hold)
            except transient.TransientError:
                # no lock within the run, so its length stands as a lower bound
                steps = coldstart.sequence(p["search_window"], band_zero, hold)
                time = (sum(c for _, c in steps) + coldstart.CYCLES) / p["f_ref"]
            longest = max(longest, time)
    return longest


def temperature_rows(p, icp):
    """Tracked taps and codes over the sweep from every calibration, and the loop's lag under the steepest drift."""
    tank = temperature.Tank.from_parameters(p)
    result = temperature.tracked(tank, p["lock_vctrl"])

    # phase lag while the tank drifts at its steepest at the fastest slew, at the lower gain
    ramp = temperature.steepest_drift(tank.drift) * temperature.SLEW_K_PER_S
    acceleration = p["pfd_gain_small"] * icp * p["kv_low"] / (p["n"] * (p["cz"] + p["cp"] + p["c3"]))
    result["tracking"] = temperature.tracking_error(ramp, acceleration, p["n"] * p["f_ref"])
    return result


def track_step_rows(p, icp):
    """Largest time error from one TRK step through the filter and with the bypass closed, worst of both gains."""
    tracking = tracker.TrackingCurve(p["trk_curve_cold"], p["trk_curve_hot"])
    size = tracking.largest_step()
    shapes = {
        "filter": tracker.Step(p["trk_step"]["time"], p["trk_step"]["fraction"], p["trk_tau"]),
        "bypass": tracker.Step.ramp(p["trk_bypass_settle"]),
    }
    rows = {name: 0.0 for name in shapes}
    for end in ("low", "high"):
        system = loop.open_loop(icp, p["pfd_gain_small"], p[f"kv_{end}"], p["n"],
                                loop.filter_impedance(p["rz"], p["cz"], p["cp"], p["r3"], p["c3"]))
        for name, shape in shapes.items():
            rows[name] = max(rows[name], tracker.step_lag(system, size, shape, p["f_ref"], p["n"]))
    rows["size"] = size
    return rows


def evaluate(parameters):
    """Every figure of the model at one corner, in the units of its name."""
    p = check(parameters)

    # pump code that the logic chooses, and the reset code
    chosen = calibration.choose(p)
    icp = chosen["icp"]
    fixed = p["icp_codes"][RESET_CODE]

    # loop rows
    rows = loop_rows(p, icp)
    rows_fixed = loop_rows(p, fixed)
    jitter = jitter_rows(p, icp)
    jitter_fixed = jitter_rows(p, fixed)

    # every code that the counts can give at this corner, and the codes either side of the chosen one
    reach = calibration.outcomes(p)
    calibrated = [loop_rows(p, p["icp_codes"][code]) for code in reach["codes"]]
    adjacent = [loop_rows(p, p["icp_codes"][code]) for code in calibration.adjacent(chosen["code"])]

    # time-domain rows
    wake = relock_rows(p, icp)
    wake_fixed = relock_rows(p, fixed)
    start = cold_start_row(p, icp)
    sweep = temperature_rows(p, icp)
    step = track_step_rows(p, icp)

    return {
        "icp_code": chosen["code"],
        "icp_ua": icp * 1e6,
        "gain_count_low": chosen["count_low"],
        "gain_count_high": chosen["count_high"],
        "gain_count_diff": chosen["difference"],
        "bw_mhz": rows["bw"] / 1e6,
        "bw_low_mhz": rows["bw_low"] / 1e6,
        "bw_high_mhz": rows["bw_high"] / 1e6,
        "pm_deg": min(r["pm"] for r in calibrated),
        "pm_chosen_deg": rows["pm"],
        "pm_low_deg": rows["pm_low"],
        "pm_high_deg": rows["pm_high"],
        "bw_fixed_code4_mhz": rows_fixed["bw"] / 1e6,
        "bw_fixed_code4_low_mhz": rows_fixed["bw_low"] / 1e6,
        "bw_fixed_code4_high_mhz": rows_fixed["bw_high"] / 1e6,
        "pm_fixed_code4_deg": rows_fixed["pm"],
        "bw_calibrated_low_mhz": min(r["bw_low"] for r in calibrated) / 1e6,
        "bw_calibrated_high_mhz": max(r["bw_high"] for r in calibrated) / 1e6,
        "gain_count_exact": reach["exact"],
        "gain_count_diff_min": reach["least"],
        "gain_count_diff_max": reach["most"],
        "icp_code_min": min(reach["codes"]),
        "icp_code_max": max(reach["codes"]),
        "bw_adjacent_low_mhz": min(r["bw_low"] for r in adjacent) / 1e6,
        "bw_adjacent_high_mhz": max(r["bw_high"] for r in adjacent) / 1e6,
        "pm_adjacent_deg": min(r["pm"] for r in adjacent),
        "jitter_ps": jitter["total"] * 1e12,
        "jitter_pump_ps": jitter["pump"] * 1e12,
        "jitter_filter_ps": jitter["filter"] * 1e12,
        "jitter_bias_ps": jitter["bias"] * 1e12,
        "jitter_osc_ps": jitter["osc"] * 1e12,
        "jitter_ref_ps": jitter["ref"] * 1e12,
        "jitter_fixed_code4_ps": jitter_fixed["total"] * 1e12,
        "relock_us": wake["relock"] * 1e6,
        "drift_relock_us": wake["drift_relock"] * 1e6,
        "relock_steady_us": wake["relock_steady"] * 1e6,
        "relock_fixed_code4_us": wake_fixed["relock"] * 1e6,
        "relock_settled": int(wake["settled"]),
        "cold_start_us": start * 1e6,
        "temp_tap_min": sweep["tap_min"],
        "temp_tap_max": sweep["tap_max"],
        "temp_tap_cal_min": sweep["tap_cal_min"],
        "temp_tap_cal_max": sweep["tap_cal_max"],
        "temp_centred": int(sweep["centred"]),
        "temp_centre_us": sweep["centre_time"] * 1e6 if sweep["centred"] else -1.0,
        "temp_trk_min": sweep["trk_min"],
        "temp_trk_max": sweep["trk_max"],
        "temp_trk_limit": int(sweep["limit"]),
        "temp_taps_inside": int(sweep["inside"]),
        "temp_vctrl_min_v": sweep["vctrl_min"],
        "temp_vctrl_max_v": sweep["vctrl_max"],
        "temp_tracking_ps": sweep["tracking"] * 1e12,
        "track_step_ps": step["filter"] * 1e12,
        "track_step_bypass_ps": step["bypass"] * 1e12,
    }
