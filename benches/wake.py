"""Oscillator frequency after a wake"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from osc_measure import MeasureError  # noqa: E402
from tank import TRK_MID, fixture  # noqa: E402

STEP = 5e-12
ENABLE = 10e-9
EDGE = 100e-12
# WAKE_LENGTH_US shortens a run, which then reads its settled frequency 0.2 us before its end
LENGTH = float(os.environ.get("WAKE_LENGTH_US", "2.2")) * 1e-6
WIDTH = 10e-9
PITCH = 20e-9
REFERENCE = LENGTH - 0.2e-6
MOMENTS = (100e-9, 200e-9, 400e-9, 800e-9, 1200e-9, 1600e-9)
BAND = 0.5e6
START_SHARE = 0.5

# The enables rise on the fourth REF edge after STANDBY falls (32 ns). div8 is released and
# TRK_BYPASS opens on the 48th (384 ns), and the pump half a cycle later (388 ns).
DIV8_RELEASE = 352e-9
PUMP_RELEASE = 356e-9

# slow nodes, each with its probe and the scale into the CSV's unit
MAIN_WELLS = ("vwell1", "vwell3", "vwell5", "vwell7", "vwell10")
BODIES = ("vmp1", "vmp2", "vmp3", "vmp4", "vmp5")
NODES = ([(name, f"v(xcore.{name})", "v", 1.0) for name in MAIN_WELLS + ("vwell9",) + BODIES]
         + [("vgate", "v(xcore.vgate)", "v", 1.0),
            ("vtf", "v(xcore.vtf)", "v", 1.0),
            ("vtgp1", "v(xcore.vtgp1)", "v", 1.0),
            ("vtgp3", "v(xcore.vtgp3)", "v", 1.0),
            ("pref", "v(xcore.pref)", "v", 1.0),
            ("vfoot", "v(xcore.vfoot)", "v", 1.0),
            ("vtrk", "v(vtrk)", "v", 1.0),
            ("ct", "v(ct)", "v", 1.0),
            ("tail_gate", "v(xsource.gate)", "v", 1.0),
            ("ibp", "v(ibp)", "v", 1.0),
            ("ibp_vco", "i(vibp)", "ua", 1e6),
            ("icore", "i(vprobe)", "ma", 1e3)])


def rising_crossings(time, signal):
    """Times of the rising zero crossings of SIGNAL, interpolated between samples."""
    time, signal = spice.record(time, signal, MeasureError)
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    share = -signal[rising] / (signal[rising + 1] - signal[rising])
    return time[rising] + share * (time[rising + 1] - time[rising])


def window_centres(enable=ENABLE, length=LENGTH, width=WIDTH, pitch=PITCH):
    """Window centres every PITCH after ENABLE, the last window ending inside LENGTH."""
    count = int(np.floor((length - enable - width / 2) / pitch + 1e-9))
    return enable + pitch * np.arange(1, count + 1)


def windows(time, signal, centres, width=WIDTH):
    """Frequency, amplitude and first and last rising crossing of SIGNAL in a window about each centre.

    The frequency is NaN where a window holds fewer than three rising crossings or where one
    period is more than 1.5 times the window's median, as in a garbled or stalled record.
    """
    crossings = rising_crossings(time, signal)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if centres.size == 0:
        raise MeasureError("no windows")
    if time[0] > centres[0] - width / 2 or time[-1] < centres[-1] + width / 2:
        raise MeasureError(f"record covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, windows need "
                           f"{(centres[0] - width / 2) * 1e9:.1f} to {(centres[-1] + width / 2) * 1e9:.1f} ns")
    frequencies = np.full(centres.size, np.nan)
    firsts = np.full(centres.size, np.nan)
    lasts = np.full(centres.size, np.nan)
    amplitudes = np.zeros(centres.size)
    for k, centre in enumerate(centres):
        low, high = np.searchsorted(time, [centre - width / 2, centre + width / 2])
        piece = signal[low:high]
        if piece.size:
            amplitudes[k] = 0.5 * (piece.max() - piece.min())
        inside = crossings[(crossings >= centre - width / 2) & (crossings <= centre + width / 2)]
        if inside.size < 3:
            continue
        periods = np.diff(inside)
        if periods.max() > 1.5 * np.median(periods):
            continue
        frequencies[k] = (inside.size - 1) / (inside[-1] - inside[0])
        firsts[k], lasts[k] = inside[0], inside[-1]
    return {"frequencies": frequencies, "amplitudes": amplitudes, "firsts": firsts, "lasts": lasts}


def trajectory(time, signal, centres, reference, width=WIDTH, share=START_SHARE):
    """Windows from the start of oscillation, with the frequency and amplitude at time REFERENCE.

    The oscillation starts at the first window whose amplitude reaches SHARE of the amplitude at
    the reference. Returns the windows() result cut to start there, with the start's index and
    the reference frequency and amplitude. Every window from the start on must give a frequency.
    """
    found = windows(time, signal, centres, width)
    centres = np.asarray(centres, dtype=float)
    if not centres[0] <= reference <= centres[-1]:
        raise MeasureError(f"reference {reference * 1e9:.0f} ns lies outside the windows")
    at = int(np.argmin(np.abs(centres - reference)))
    if not np.isfinite(found["frequencies"][at]) or found["amplitudes"][at] <= 0:
        raise MeasureError(f"no oscillation at the reference window, {centres[at] * 1e9:.0f} ns")
    start = int(np.nonzero(found["amplitudes"] >= share * found["amplitudes"][at])[0][0])

    # check every period from the start, the gaps between windows included
    crossings = rising_crossings(time, signal)
    periods = np.diff(crossings[crossings >= centres[start] - width / 2])
    if periods.size < 3 or periods.max() > 1.5 * np.median(periods):
        raise MeasureError(f"a period after the start of oscillation at {centres[start] * 1e9:.0f} ns is "
                           f"more than 1.5 times the median, the record is garbled")
    missing = np.nonzero(~np.isfinite(found["frequencies"][start:]))[0]
    if missing.size:
        raise MeasureError(f"no clean frequency in the window at {centres[start + missing[0]] * 1e9:.0f} ns "
                           f"after the oscillation started at {centres[start] * 1e9:.0f} ns")
    result = {name: vector[start:] for name, vector in found.items()}
    result.update(start=start, centres=centres[start:], final=float(found["frequencies"][at]),
                  amplitude=float(found["amplitudes"][at]))
    return result


def settle_time(centres, offsets, band=BAND):
    """First centre from which every |offset| stays within BAND, or None when the last is outside."""
    centres = np.asarray(centres, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if centres.size == 0 or centres.shape != offsets.shape or not np.all(np.isfinite(offsets)):
        raise MeasureError("offsets must be finite and match the centres")
    outside = np.nonzero(np.abs(offsets) > band)[0]
    if outside.size == 0:
        return float(centres[0])
    if outside[-1] == centres.size - 1:
        return None
    return float(centres[outside[-1] + 1])


def largest_after(centres, offsets, after):
    """Offset of largest size at or after AFTER, and its centre."""
    centres = np.asarray(centres, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    keep = np.nonzero(centres >= after)[0]
    if keep.size == 0:
        raise MeasureError(f"no window after {after * 1e9:.0f} ns")
    k = keep[np.argmax(np.abs(offsets[keep]))]
    return float(offsets[k]), float(centres[k])


def at_moment(centres, values, moment):
    """VALUES at MOMENT, interpolated between window centres."""
    centres = np.asarray(centres, dtype=float)
    if not centres[0] <= moment <= centres[-1]:
        raise MeasureError(f"{moment * 1e9:.0f} ns lies outside the measured windows")
    return float(np.interp(moment, centres, values))


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise spice.SimulationError(f"the fixture no longer holds '{old}' once, the wake deck cannot change it")
    return text.replace(old, new)


VTRK_MODES = ("filtered", "held", "bypass")
VTRK_LABELS = {"filtered": "", "held": ", VTRK held at its tap", "bypass": ", VTRK from trk_dac with its bypass closed to the release"}
TRK_DAC = Path(__file__).resolve().parent.parent / "ip" / "trk_dac.sp"


def trk_dac(code, release):
    """trk_dac's schematic at CODE, its bypass closed from the enable until RELEASE after it, as at a wake."""
    bits = "\n".join(f"vt{bit} t{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(7))
    close, open_ = ENABLE, ENABLE + release
    return f"""
* tracking DAC at code {code}, bypass closed through the wake
.include {TRK_DAC}
{bits}
vbyp byp 0 pwl(0 0 {close:g} 0 {close + EDGE:g} {{vdd}} {open_:g} {{vdd}} {open_ + EDGE:g} 0)
xtrk t0 t1 t2 t3 t4 t5 t6 byp vtrk vdd 0 trk_dac
"""


def deck(code, vctrl, trk=TRK_MID, vtrk="filtered"):
    """The osc bench's fixture with the enable stepped high at ENABLE, every slow node saved.

    VTRK "held" ties VTRK to its tap through 1 kohm in place of the filter's 20 Mohm, and "bypass"
    drives it from trk_dac's schematic with the bypass closed until the pump's release.
    """
    if vtrk not in VTRK_MODES:
        raise ValueError(f"VTRK mode {vtrk} is not one of {', '.join(VTRK_MODES)}")
    text = fixture(vctrl, code, bypass=True, trk=trk, probe=True)
    text = replace_once(text, "ven en 0 {vdd}", f"ven en 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:g} {{vdd}})")
    if vtrk == "held":
        text = replace_once(text, "rtrk vtrkset vtrk 20meg", "rtrk vtrkset vtrk 1k")
    if vtrk == "bypass":
        text = replace_once(text, f"vtrk vtrkset 0 {{vdd*{trk}/128}}\n", "")
        text = replace_once(text, "rtrk vtrkset vtrk 20meg\n", "")
        text = replace_once(text, "ctrk vtrk 0 2p\n", trk_dac(trk, DIV8_RELEASE))
    probes = " ".join(["v(tp)", "v(tn)"] + [probe for _, probe, _, _ in NODES])

    # Start from the enable edge alone. A kick before the tail conducts dies away, and the
    # divider's state and the drawn core's own asymmetry seed the tank once it has gain.
    return f"""oscillator wake at code {code}, VCTRL {vctrl:.4f} V and tracking code {trk}
{spice.header()}
{text}
* Newton tolerance 100 times tighter, trtol 100 times wider so the step stays at 5 ps.
* At the default tolerance the residual of each step drains VTRK, a capacitive node
* behind 20 Mohm, by about 30 mV/us.
.options method=trap klu reltol=1e-5 trtol=700
.control
set wr_singlescale
save {probes}
tran {STEP:g} {LENGTH:g} 0 {STEP:g}
wrdata wake.txt {probes}
.endc
.end
"""


def columns(values):
    """Record columns by node name."""
    names = ["tp", "tn"] + [name for name, _, _, _ in NODES]
    return dict(zip(names, values))


def measure(time, record):
    """Trajectory of the frequency and the slow nodes from a wake record."""
    result = trajectory(time, record["tp"] - record["tn"], window_centres(), reference=ENABLE + REFERENCE)
    result["offsets"] = result["frequencies"] - result["final"]
    result["means"] = {name: spice.window_means(time, record[name], result["firsts"], result["lasts"], MeasureError) * scale
                       for name, _, _, scale in NODES}
    return result


def write_csv(path, result, title):
    header = ["time_ns", "frequency_ghz", "offset_mhz", "amplitude_v"]
    header += [f"{name}_{unit}" for name, _, unit, _ in NODES]
    lines = [f"# {title}", ",".join(header)]
    for k, centre in enumerate(result["centres"]):
        row = [f"{(centre - ENABLE) * 1e9:.1f}", f"{result['frequencies'][k] / 1e9:.6f}",
               f"{result['offsets'][k] / 1e6:.4f}", f"{result['amplitudes'][k]:.4f}"]
        row += [f"{result['means'][name][k]:.6f}" for name, _, _, _ in NODES]
        lines.append(",".join(row))
    path.write_text("\n".join(lines) + "\n")


def report(result, kv):
    """Log the trajectory at each moment and print its figures."""
    centres = result["centres"] - ENABLE
    offsets = result["offsets"]
    moments = tuple(m for m in MOMENTS if m <= REFERENCE) + (PUMP_RELEASE,)
    spice.log(f"wake: {result['final'] / 1e9:.6f} GHz and {result['amplitude']:.3f} V of swing at "
              f"{REFERENCE * 1e9:.0f} ns, oscillating from the window at {centres[0] * 1e9:.0f} ns")
    for moment in sorted(moments):
        offset = at_moment(centres, offsets, moment)
        label = "pump release" if moment == PUMP_RELEASE else ""
        spice.log(f"wake: {moment * 1e9:6.0f} ns  {offset / 1e6:+8.3f} MHz  {label}".rstrip())
        print(f"wake_offset_{moment * 1e9:.0f}ns_mhz = {offset / 1e6:.4f}")
    largest, when = largest_after(centres, offsets, DIV8_RELEASE)
    spice.log(f"wake: largest offset after {DIV8_RELEASE * 1e9:.0f} ns {largest / 1e6:+.3f} MHz at {when * 1e9:.0f} ns")
    after = centres >= PUMP_RELEASE
    movement = offsets[after].max() - offsets[after].min()
    spice.log(f"wake: movement from the pump release to the end {movement / 1e6:.3f} MHz")
    settled = settle_time(centres, offsets)
    if settled is None:
        spice.log(f"wake: not within {BAND / 1e6:g} MHz of the {REFERENCE * 1e9:.0f} ns frequency by the end")
    else:
        spice.log(f"wake: within {BAND / 1e6:g} MHz from {settled * 1e9:.0f} ns on")
    print(f"wake_frequency_ghz = {result['final'] / 1e9:.6f}")
    print(f"wake_largest_after_div8_mhz = {largest / 1e6:.4f}")
    print(f"wake_movement_after_release_mhz = {movement / 1e6:.4f}")
    if settled is not None:
        print(f"wake_settled_ns = {settled * 1e9:.0f}")

    # slow nodes against their value at the reference
    at = int(np.argmin(np.abs(centres - REFERENCE)))
    shown = [m for m in MOMENTS if m <= REFERENCE]
    heading = "  ".join(f"{moment * 1e9:>7.0f}" for moment in shown)
    spice.log(f"wake: change to {REFERENCE * 1e9:.0f} ns, mV (uA, mA)  {heading}")
    for name, _, unit, _ in NODES:
        values = result["means"][name]
        scale = 1e3 if unit == "v" else 1.0
        changes = "  ".join(f"{(at_moment(centres, values, m) - values[at]) * scale:+7.2f}" for m in shown)
        spice.log(f"wake: {name:10s} {values[at]:9.4f} {unit:2s}  {changes}")

    # frequency that the mean shift of the varactor bodies would give at the lock point's gain
    bodies = np.mean([result["means"][name] for name in BODIES], axis=0)
    estimate = "  ".join(f"{-kv * (at_moment(centres, bodies, m) - bodies[at]) / 1e6:+7.3f}" for m in shown)
    spice.log(f"wake: body shift times -Kv, MHz  {estimate}")


def run(folder, code, vctrl, kv, corner, target, vtrk="filtered"):
    """Wake transient at the lock point, its trajectory written to wake_trajectory.csv."""
    run_folder = folder / "wake"
    spice.log(f"wake: code {code}, VCTRL {vctrl:.4f} V, tracking code {TRK_MID}"
              f"{VTRK_LABELS[vtrk]}, enable at {ENABLE * 1e9:g} ns, "
              f"{LENGTH * 1e6:g} us at {STEP * 1e12:g} ps")
    spice.run(deck(code, vctrl, vtrk=vtrk), "wake", run_folder, timeout=4 * 3600)
    time, values = spice.read_wrdata(run_folder / "wake.txt", 2 + len(NODES))
    if time[-1] < 0.999 * LENGTH:
        raise spice.SimulationError(f"wake: stopped at {time[-1]:.3g} s")
    record = columns(values)
    if abs(record["icore"][0]) > 1e-6:
        raise spice.SimulationError(f"wake: core draws {record['icore'][0] * 1e6:.2f} uA before the enable")
    result = measure(time, record)
    path = folder / "wake_trajectory.csv"
    write_csv(path, result, f"wake at {corner}, code {code}, VCTRL {vctrl:.4f} V"
                            f"{VTRK_LABELS[vtrk]}, window {WIDTH * 1e9:g} ns every {PITCH * 1e9:g} ns, "
                            f"time after the enable")
    report(result, kv)
    spice.log(f"wake: {(result['final'] - target) / 1e6:+.3f} MHz at {REFERENCE * 1e9:.0f} ns from the "
              f"{target / 1e9:g} GHz that the band table's free runs give at this VCTRL")
    print(f"wake_from_target_mhz = {(result['final'] - target) / 1e6:.4f}")
    spice.log(f"wake: trajectory of {result['centres'].size} windows written to {path}")
