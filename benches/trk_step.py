"""Tracking DAC step and bypass jumps"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BITS = 7
EDGE = 100e-12
LOAD = 0.7e-12
SETTLED = 1 - np.exp(-1)

# copy A steps one code with the bypass open
STEP_CODES = (63, 64)
STEP_EDGE = 2e-6

# copy B jumps with the bypass closed, each jump followed by a window with no other event
BYPASS_CLOSE = 1e-6
JUMPS = ((0, 64, 5e-6), (64, 127, 15e-6), (127, 63, 25e-6))
WINDOW = 10e-6
SETTLE_JUMPS = ((0, 64), (127, 63))

# The step must be followed for 3 time constants at the slowest corner (68 us at ss_hot), so the run is
# long; nothing switches after the last jump, which lets the steps grow to MAX_STEP.
STOP = 232e-6
MAX_STEP = 1e-6
SPANS = 3.0
POINTS = 200


class StepError(ValueError):
    pass


def step_response(time, voltage, edge, start, end, spans=SPANS, points=POINTS):
    """63% time of a step from START to END volts at EDGE, and the fraction resampled from the edge on.

    The record must sit on START at the edge, reach 63% once and run for SPANS time constants after it.
    """
    time, voltage = spice.record(time, voltage, StepError, 3)
    if not (np.isfinite(start) and np.isfinite(end)) or start == end:
        raise StepError(f"a step from {start} to {end} V has no size")
    if not time[0] <= edge < time[-1]:
        raise StepError(f"the edge at {edge:g} s lies outside the record")
    fraction = (voltage - start) / (end - start)
    at_edge = float(np.interp(edge, time, fraction))
    if abs(at_edge) > 0.1:
        raise StepError(f"the record is {at_edge:.3f} of the step away from its start at the edge")

    # first crossing of 63%, interpolated
    after = time >= edge
    t = np.concatenate(([edge], time[after])) - edge
    f = np.concatenate(([at_edge], fraction[after]))
    if np.min(f) < -0.1 or np.max(f) > 1.1:
        raise StepError(f"the step leaves the range between its ends ({np.min(f):.3f} to {np.max(f):.3f})")
    above = np.nonzero(f >= SETTLED)[0]
    if above.size == 0:
        raise StepError(f"the step reaches only {np.max(f):.3f} of its size")
    k = int(above[0])
    tau = t[k - 1] + (SETTLED - f[k - 1]) / (f[k] - f[k - 1]) * (t[k] - t[k - 1])
    if t[-1] < spans * tau:
        raise StepError(f"the record ends {t[-1]:.3g} s after the edge, before {spans:g} time constants "
                        f"of {tau:.3g} s")

    grid = np.linspace(0.0, t[-1], points)
    return float(tau), grid, np.interp(grid, t, f)


def settle_time(time, voltage, jump, until, target, tolerance):
    """Time from JUMP until the record stays within TOLERANCE of TARGET up to UNTIL."""
    time, voltage = spice.record(time, voltage, StepError, 3)
    if not (np.isfinite(tolerance) and tolerance > 0 and np.isfinite(target)):
        raise StepError(f"cannot settle to {target} V within {tolerance} V")
    if not time[0] <= jump < until <= time[-1]:
        raise StepError(f"the window {jump:g} to {until:g} s lies outside the record")
    inside = (time > jump) & (time < until)
    t = np.concatenate(([jump], time[inside], [until]))
    error = np.abs(np.interp(t, time, voltage) - target)
    if error[0] <= tolerance:
        raise StepError(f"the record is already within {tolerance:g} V of {target:g} V at the jump")
    if error[-1] > tolerance:
        raise StepError(f"the record is still {error[-1]:.3g} V from {target:g} V at {until:g} s")

    # last crossing into the band, interpolated
    k = int(np.nonzero(error > tolerance)[0][-1])
    share = (error[k] - tolerance) / (error[k] - error[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]) - jump)


def longest_settle(time, voltage, windows, tolerance):
    """Longest settling time over WINDOWS, each (jump, until, target), and every one of them."""
    if not windows:
        raise StepError("no jump to read")
    times = [settle_time(time, voltage, jump, until, target, tolerance) for jump, until, target in windows]
    return max(times), times


def code_sources(prefix, events, dc_code, vdd):
    """PWL bit sources behind 1 kohm from (time, code) EVENTS, the first at time zero, with DC_CODE for the op."""
    lines = []
    for bit in range(BITS):
        levels = [((code >> bit) & 1) * vdd for _, code in events]
        points = [f"0 {levels[0]:g}"]
        for (moment, _), before, after in zip(events[1:], levels, levels[1:]):
            points.append(f"{moment:.6e} {before:g} {moment + EDGE:.6e} {after:g}")
        lines.append(f"v{prefix}{bit} {prefix}{bit}s 0 dc {((dc_code >> bit) & 1) * vdd:g} pwl({' '.join(points)})")
        lines.append(f"r{prefix}{bit} {prefix}{bit}s {prefix}{bit} 1k")
    return "\n".join(lines)


def deck(vdd):
    """Both copies of trk_dac; the op reads copy A at code 64 and copy B at 63, both with the bypass open."""
    step = [(0.0, STEP_CODES[0]), (STEP_EDGE, STEP_CODES[1])]
    jumps = [(0.0, JUMPS[0][0])] + [(moment, code) for _, code, moment in JUMPS]
    return f"""tracking DAC step and bypass jumps
{spice.header()}
* supplies, one per copy
vdda vdda 0 {vdd:g}
vddb vddb 0 {vdd:g}

* copy A, code {STEP_CODES[0]} to {STEP_CODES[1]} with the bypass open
{code_sources("a", step, STEP_CODES[1], vdd)}
vabyp abyp 0 0
xa a0 a1 a2 a3 a4 a5 a6 abyp vtrka vdda 0 trk_dac
ca vtrka 0 {LOAD:g}

* copy B, jumps {", ".join(f"{a} to {b}" for a, b, _ in JUMPS)} with the bypass closed
{code_sources("b", jumps, STEP_CODES[0], vdd)}
vbbyp bbyps 0 dc 0 pwl(0 0 {BYPASS_CLOSE:.6e} 0 {BYPASS_CLOSE + EDGE:.6e} {vdd:g})
rbbyp bbyps bbyp 1k
xb b0 b1 b2 b3 b4 b5 b6 bbyp vtrkb vddb 0 trk_dac
cb vtrkb 0 {LOAD:g}

* The jumps' settling is read from the simulator's own points, so a tight trtol keeps them short
* through the jumps; in the slow tail MAX_STEP holds the step.
.options method=trap trtol=1
.control
set wr_singlescale
op
let vtrk_a = v(vtrka)
let vtrk_b = v(vtrkb)
print vtrk_a vtrk_b
save v(vtrka) v(vtrkb)
tran 50n {STOP:.6e} 0 {MAX_STEP:.6e}
wrdata run.txt v(vtrka) v(vtrkb)
.endc
.end
"""


def measure(folder, vdd):
    """Time constant and resampled step with the bypass open, and the longer bypass jump settling."""
    spice.log(f"trk_dac: step {STEP_CODES[0]} to {STEP_CODES[1]} with the bypass open, "
              f"jumps {' and '.join(f'{a} to {b}' for a, b in SETTLE_JUMPS)} with it closed")
    folder = Path(folder)
    text = spice.run(deck(vdd), "trk_step", folder)
    high, low = spice.need(spice.figures(text), "vtrk_a", "vtrk_b")
    code = high - low
    if not 0.5 * vdd / 128 < code < 1.5 * vdd / 128:
        raise spice.SimulationError(f"trk_dac: codes {STEP_CODES[0]} and {STEP_CODES[1]} are {code * 1e3:.2f} mV "
                                    f"apart, against {vdd / 128 * 1e3:.2f} mV for one code")
    time, (step, jumps) = spice.read_wrdata(folder / "run.txt", 2)
    if time[-1] < 0.999 * STOP:
        raise spice.SimulationError(f"trk_dac: the run stopped at {time[-1]:.3g} s")
    tau, grid, fraction = step_response(time, step, STEP_EDGE, low, high)

    # each settling jump ends on 64 or 63, whose DC values the op gave
    targets = {STEP_CODES[0]: low, STEP_CODES[1]: high}
    moments = {(start, end): moment for start, end, moment in JUMPS}
    windows = [(moments[jump], moments[jump] + WINDOW, targets[jump[1]]) for jump in SETTLE_JUMPS]
    settle, settles = longest_settle(time, jumps, windows, code)
    for (start, end), value in zip(SETTLE_JUMPS, settles):
        spice.log(f"  jump {start} to {end}: within one code after {value * 1e9:.0f} ns")
    spice.log(f"  step {STEP_CODES[0]} to {STEP_CODES[1]}: 63% after {tau * 1e6:.2f} us, "
              f"one code {code * 1e3:.2f} mV")
    return {"tau": tau, "time": grid, "fraction": fraction, "settle": settle, "code": code}
