"""Pump code from the measured oscillator gain"""
import math

import numpy as np

from . import counts, loop

LOW_TAP = 3
HIGH_TAP = 12
WINDOW = 1024

# Smallest count difference for codes 0 to 6; anything less takes code 7. The RTL mirrors this.
ICP_TABLE = (41, 33, 28, 24, 22, 19, 17)

# Differences outside these raise CAL_FAIL in the logic
GAIN_LEAST = 12
GAIN_MOST = 48

TARGET_BW = 2.5e6

# DIV's duty error and the tap's settling residue, in counts. A count of both edges reads the
# floor or the ceiling of its exact value only while DIV's duty is 50%, so a count within this of
# a whole number may also read one further.
COUNT_MARGIN = 0.02


def gain_counts(curve, n, f_ref, window=WINDOW, vdd=counts.VDD_NOMINAL):
    """Counts at taps 3 and 12 and their difference d = c_high - c_low."""
    low = counts.count(counts.curve_frequency(curve, counts.tap_voltage(LOW_TAP, vdd)), window, n, f_ref)
    high = counts.count(counts.curve_frequency(curve, counts.tap_voltage(HIGH_TAP, vdd)), window, n, f_ref)
    return low, high, high - low


def exact_counts(curve, n, f_ref, window=WINDOW, vdd=counts.VDD_NOMINAL):
    """Unrounded counts at taps 3 and 12, 2 f W / (n f_ref) each."""
    return tuple(2 * counts.curve_frequency(curve, counts.tap_voltage(tap, vdd)) * window / (n * f_ref)
                 for tap in (LOW_TAP, HIGH_TAP))


def difference_range(low, high, margin=COUNT_MARGIN):
    """Smallest and largest count difference that counts of exact values LOW and HIGH can give.

    The window is not locked to DIV, so each count reads the floor or the ceiling of its exact
    value, and the two counts err independently.
    """
    if not all(map(math.isfinite, (low, high, margin))) or margin < 0 or margin >= 0.5:
        raise ValueError(f"cannot bound counts {low!r} and {high!r} with margin {margin!r}")
    return (math.floor(high - margin) - math.ceil(low + margin),
            math.ceil(high + margin) - math.floor(low - margin))


def outcomes(p, table=ICP_TABLE, margin=COUNT_MARGIN):
    """Every pump code that the calibration can choose at this corner, with the differences that give it."""
    low, high = exact_counts(p["kv_curve"], p["n"], p["f_ref"], vdd=p["vdd"])
    least, most = difference_range(low, high, margin + abs(p.get("gain_tap_count_error", 0.0)))
    if least < GAIN_LEAST or most > GAIN_MOST:
        raise ValueError(f"count differences {least} to {most} reach outside {GAIN_LEAST} to {GAIN_MOST}, "
                         "so the logic could raise CAL_FAIL")
    codes = {}
    for difference in range(least, most + 1):
        codes.setdefault(icp_code(difference, table), []).append(difference)
    return {"exact": high - low, "least": least, "most": most, "codes": codes}


def adjacent(code, table=ICP_TABLE):
    """CODE and the codes either side of it, which a part whose count lies next to a threshold takes."""
    if not 0 <= code <= len(table):
        raise ValueError(f"pump code {code} is outside 0 to {len(table)}")
    return [c for c in (code - 1, code, code + 1) if 0 <= c <= len(table)]


def icp_code(difference, table=ICP_TABLE):
    """First code whose threshold the difference reaches, else the last code."""
    if any(b >= a for a, b in zip(table, table[1:])):
        raise ValueError(f"ICP thresholds must fall with the code: {table}")
    for code, threshold in enumerate(table):
        if difference >= threshold:
            return code
    return len(table)


def choose(p, table=ICP_TABLE):
    """Code and current that the logic would take at this corner."""
    low, high, difference = gain_counts(p["kv_curve"], p["n"], p["f_ref"], vdd=p["vdd"])
    if not GAIN_LEAST <= difference <= GAIN_MOST:
        raise ValueError(f"count difference {difference} is outside {GAIN_LEAST} to {GAIN_MOST}, "
                         "so the logic would raise CAL_FAIL")
    code = icp_code(difference, table)
    return {"code": code, "icp": p["icp_codes"][code], "count_low": low, "count_high": high,
            "difference": difference}


def bandwidth(p, icp, gain, kv):
    return loop.figures(icp, gain, kv, p["n"], p["f_ref"], p["rz"], p["cz"], p["cp"], p["r3"], p["c3"])["bw_hz"]


def best_table(p, kv_range=(63e6, 146e6), gain_range=(1.29, 1.43)):
    """Thresholds that centre the bandwidth on 2.5 MHz over a flat tuning gain in KV_RANGE.

    A flat gain Kv gives a difference of about Kv (V12 - V3) / step. For each difference the code
    is taken whose worst log distance from 2.5 MHz over GAIN_RANGE is least, at the middle of that
    difference's Kv bin.
    """
    step = counts.count_step_hz(WINDOW, p["n"], p["f_ref"])
    span = counts.tap_voltage(HIGH_TAP) - counts.tap_voltage(LOW_TAP)
    first = int(np.floor(kv_range[0] * span / step))
    last = int(np.floor(kv_range[1] * span / step))
    best = {}
    for difference in range(first, last + 1):
        kv = (difference + 0.5) * step / span
        distance = [max(abs(np.log(bandwidth(p, icp, gain, kv) / TARGET_BW)) for gain in gain_range)
                    for icp in p["icp_codes"]]
        best[difference] = int(np.argmin(distance))
    table = []
    for code in range(len(p["icp_codes"]) - 1):
        reaching = [d for d, c in best.items() if c <= code]
        table.append(min(reaching) if reaching else last + 1)
    for k in range(len(table) - 2, -1, -1):
        table[k] = max(table[k], table[k + 1] + 1)
    return tuple(table), best


def spread(p, table, kv_range=(63e6, 146e6), gain_range=(1.29, 1.43), points=25):
    """Lowest and highest bandwidth with TABLE over a flat gain in KV_RANGE."""
    step = counts.count_step_hz(WINDOW, p["n"], p["f_ref"])
    span = counts.tap_voltage(HIGH_TAP) - counts.tap_voltage(LOW_TAP)
    widths = []
    for kv in np.linspace(*kv_range, points):
        code = icp_code(int(np.floor(kv * span / step)), table)
        widths += [bandwidth(p, p["icp_codes"][code], gain, kv) for gain in gain_range]
    return min(widths), max(widths)
