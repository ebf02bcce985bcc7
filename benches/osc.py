"""Oscillator bands, tuning and start-up"""
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import wake  # noqa: E402
from tank import (CODES, TRK_CODES, TRK_MID, WINDOW, fixture, kicked_transient, pair,  # noqa: E402
                  startup_deck)
from osc_measure import (band_spans, centred_code, gain_spread, oscillation_frequency, overlaps,  # noqa: E402
                         reference_drift, startup_gain, tracking_budget, tracking_margin, tracking_sides,
                         tuning_point, worst)

STEP = 5e-12
LENGTH = 16e-9
SETTLED = 6e-9
TARGET = 4.0e9
TUNING = np.round(np.arange(0.55, 1.151, 0.1), 2)
SWEEP = np.round(np.arange(0.4, 1.301, 0.1), 2)
TRACK_CODES = (0, 32, TRK_MID, 96, TRK_CODES - 1)
# between DAC taps 7 and 8 at 1.8 V, where the tracker holds VCTRL in lock; the taps scale with VDD
TRACK_VCTRL = 0.85


def drift_module():
    """model/drift.py, loaded by its path because benches/model.py shadows the model package here."""
    path = Path(__file__).resolve().parent.parent / "model" / "drift.py"
    spec = importlib.util.spec_from_file_location("midrune_drift", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drift_model = drift_module()
DriftCurve = drift_model.DriftCurve
TEMPERATURES = (drift_model.T_LOW, 40.0, drift_model.T_HIGH)


def transient_deck(code, vctrl):
    """Free-running transient from a kick, written to run.txt."""
    return kicked_transient(f"oscillator at code {code} and VCTRL {vctrl} V", vctrl, code,
                            ("tp", "tn", "ct"), STEP, LENGTH)


def free_run_deck(code, vctrl, push=0.0, temperature=None, trk=TRK_MID):
    """Free run with a 0 V probe in the tail reference line and an optional extra sink on it."""
    text = fixture(vctrl, code, bypass=True, trk=trk, probe=True)
    temperature_line = f".temp {temperature:g}" if temperature is not None else ""
    return f"""oscillator at code {code}, VCTRL {vctrl:.4f} V and tracking code {trk}
{spice.header()}
{temperature_line}
{text}
* start-up kick
ikick 0 tp pulse(0 1m 50p 20p 20p 60p 1)
* extra reference current
ipush ibpsrc 0 dc {push:g}

.options method=trap klu
.control
set wr_singlescale
save v(tp) v(tn) i(vibp)
tran {STEP:g} {LENGTH:g} 0 {STEP:g}
wrdata run.txt v(tp) v(tn) i(vibp)
.endc
.end
"""


def free_run(folder, name, code, vctrl, push=0.0, temperature=None, trk=TRK_MID):
    """Frequency and mean reference current of one free run."""
    run_folder = folder / name
    text = spice.run(free_run_deck(code, vctrl, push, temperature, trk), "osc", run_folder)
    if temperature is not None:
        spice.check_temperature(text, temperature, name)
    t, (tp, tn, reference) = spice.read_wrdata(run_folder / "run.txt", 3)
    if t[-1] < 0.999 * LENGTH:
        raise spice.SimulationError(f"{name}: stopped at {t[-1]:.3g} s")
    frequency = oscillation_frequency(t, tp - tn, SETTLED)
    current = float(np.mean(reference[t >= SETTLED])) + push
    spice.log(f"  {name}: {frequency / 1e9:.5f} GHz, reference {current * 1e6:.3f} uA")
    return frequency, current


def tracking_vctrl(vdd):
    return TRACK_VCTRL * vdd / 1.8


def temperature_runs(folder, code, vctrl):
    """Free runs at mid-code at the three drift temperatures, and every tracking code at both ends.

    Returns the three frequencies and reference currents at mid-code and the frequencies at
    TRACK_CODES at the cold and the hot end.
    """
    cold, _, hot = TEMPERATURES
    names = dict(zip(TEMPERATURES, ("cold", "mid", "hot")))
    runs = [(f"drift_{names[t]}", TRK_MID, t) for t in TEMPERATURES]
    runs += [(f"track_{trk}_{names[t]}", trk, t) for t in (cold, hot) for trk in TRACK_CODES if trk != TRK_MID]
    spice.log(f"osc: code {code} at {vctrl:.4f} V, tracking code {TRK_MID} at "
              f"{', '.join(f'{t:g}' for t in TEMPERATURES)} C and codes {', '.join(map(str, TRACK_CODES))} "
              f"at {cold:g} and {hot:g} C")

    def one(name, trk, temperature):
        return free_run(folder, name, code, vctrl, temperature=temperature, trk=trk)

    results = spice.parallel([lambda run=run: one(*run) for run in runs])
    found = {(trk, t): result for (_, trk, t), result in zip(runs, results)}
    return {"hz": [found[(TRK_MID, t)][0] for t in TEMPERATURES],
            "reference": [found[(TRK_MID, t)][1] for t in TEMPERATURES],
            "cold": np.array([found[(trk, cold)][0] for trk in TRACK_CODES]),
            "hot": np.array([found[(trk, hot)][0] for trk in TRACK_CODES])}


def centre_tap_check(value, vdd, where):
    """Reject an operating point that has fallen onto a false solution."""
    if not 0.2 < value < vdd:
        raise spice.SimulationError(f"{where}: centre tap at {value:.3g} V, the operating point is false")


def transients(runs, name, vdd, folder):
    """Frequency, peak gate-drain voltage and centre-tap voltage of each (code, vctrl) run."""
    results = []
    for code, vctrl in runs:
        run_folder = folder / f"{name}_{code}_{vctrl:.2f}".replace(".", "p")
        spice.run(transient_deck(code, vctrl), "osc", run_folder)
        time, (tp, tn, ct) = spice.read_wrdata(run_folder / "run.txt", 3)
        if time[-1] < 0.999 * LENGTH:
            raise spice.SimulationError(f"code {code} at {vctrl} V stopped at {time[-1]:.3g} s")
        differential = tp - tn
        frequency = oscillation_frequency(time, differential, SETTLED)
        settled = time >= SETTLED
        peak = float(np.max(np.abs(differential[settled])))
        centre = float(np.mean(ct[settled]))
        centre_tap_check(float(ct[0]), vdd, f"code {code} at {vctrl} V")
        spice.log(f"  code {code:2d} at {vctrl:.2f} V: {frequency / 1e9:.4f} GHz, "
                  f"gate-drain peak {peak:.3f} V, centre tap {centre:.3f} V")
        results.append((frequency, peak, centre))
    return results


def tuning_sweep(vdd, folder):
    """Every code over the whole control window, written to tuning_points.csv."""
    spice.log(f"osc: tuning sweep of 16 codes over {SWEEP[0]} to {SWEEP[-1]} V")
    runs = [(code, vctrl) for code in CODES for vctrl in SWEEP]
    results = transients(runs, "sweep", vdd, folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    lines = [f"# osc tuning sweep at {corner}, {vdd} V, {os.environ.get('SIGNOFF_TEMP', '?')} C",
             "code,vctrl_v,frequency_ghz"]
    lines += [f"{code},{vctrl:.2f},{frequency / 1e9:.5f}" for (code, vctrl), (frequency, _, _) in zip(runs, results)]
    path = folder / "tuning_points.csv"
    path.write_text("\n".join(lines) + "\n")
    spice.log(f"osc: wrote {len(runs)} points to {path}")


def wake_run(vdd, folder):
    """Lock point as the band table finds it, then the free-running frequency over a wake."""
    spice.log("osc: 16 codes at both ends of the control window, for the lock point of the wake run")
    ends = [(code, vctrl) for vctrl in WINDOW for code in CODES]
    low, high = np.array([r[0] for r in transients(ends, "band", vdd, folder)]).reshape(2, 16)
    code = centred_code(low, high, TARGET)
    curve = transients([(code, v) for v in TUNING], "tune", vdd, folder)
    control = np.concatenate(([WINDOW[0]], TUNING, [WINDOW[1]]))
    tuned = np.concatenate(([low[code]], [r[0] for r in curve], [high[code]]))
    vctrl, kv = tuning_point(control, tuned, TARGET)
    spice.log(f"osc: code {code} centres {TARGET / 1e9:g} GHz at {vctrl:.4f} V, {kv / 1e6:.2f} MHz/V")
    vtrk = os.environ.get("WAKE_VTRK", "filtered")
    if vtrk not in wake.VTRK_MODES:
        raise ValueError(f"WAKE_VTRK={vtrk} is not one of {', '.join(wake.VTRK_MODES)}")
    wake.run(folder, code, vctrl, kv, os.environ.get("SIGNOFF_CORNER", "unknown"), TARGET, vtrk=vtrk)
    spice.print_cpu()


def main():
    # yield the cores to the model and loop benches
    spice.NICE = max(spice.NICE, 5)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = spice.workdir()
    sweep = os.environ.get("OSC_SWEEP")
    if sweep:
        if sweep == "tuning":
            tuning_sweep(vdd, folder)
        elif sweep == "wake":
            wake_run(vdd, folder)
        else:
            raise ValueError(f"OSC_SWEEP={sweep} is not a sweep of this bench")
        spice.log("a development variant of the osc bench was run: this is not a sign-off run")
        return 4

    # find the pair before the long runs, so a netlist without one fails at once
    devices = pair()

    # run both ends of the window in every band
    spice.log("osc: 16 codes at both ends of the control window")
    ends = [(code, vctrl) for vctrl in WINDOW for code in CODES]
    results = transients(ends, "band", vdd, folder)
    frequency = np.array([r[0] for r in results]).reshape(2, 16)
    low, high = frequency
    peaks = [r[1] for r in results]

    # band rows
    shares = overlaps(low, high)
    overlap, lowest_pair = worst(shares, lowest=True)
    spice.log(f"osc: smallest overlap {overlap:.3f} between codes {lowest_pair} and {lowest_pair + 1}")

    # tune the band that centres 4 GHz
    code = centred_code(low, high, TARGET)
    spice.log(f"osc: code {code} centres {TARGET / 1e9:g} GHz, tuning curve over {TUNING[0]} to {TUNING[-1]} V")
    curve = transients([(code, v) for v in TUNING], "tune", vdd, folder)
    control = np.concatenate(([WINDOW[0]], TUNING, [WINDOW[1]]))
    tuned = np.concatenate(([low[code]], [r[0] for r in curve], [high[code]]))
    vctrl_4g, kv = tuning_point(control, tuned, TARGET)
    slopes = np.diff([r[0] for r in curve]) / np.diff(TUNING)

    # gain spread in the lowest band, the lock band and the top band
    spreads = {code: gain_spread(TUNING, [r[0] for r in curve])[0]}
    for band in (CODES[0], CODES[-1]):
        if band != code:
            edge = transients([(band, v) for v in TUNING], f"tune{band}", vdd, folder)
            spreads[band] = gain_spread(TUNING, [r[0] for r in edge])[0]
    for band, spread in sorted(spreads.items()):
        spice.log(f"osc: code {band} gain spread {spread:.3f} over {TUNING[0]} to {TUNING[-1]} V")
    spread_band = max(spreads, key=spreads.get)
    spans, step_max = band_spans(low, high)
    nearest = int(np.argmin(np.abs(TUNING - vctrl_4g)))
    centre_tap = curve[nearest][2]
    peaks += [r[1] for r in curve]

    # start-up gain at the low end of the window, where each band's tank loss is highest
    spice.log(f"osc: start-up gain at {WINDOW[0]} V")
    gains = []
    currents = []
    for band in CODES:
        run_folder = folder / f"startup_{band}"
        text = spice.run(startup_deck(band, WINDOW[0], devices), "startup", run_folder)
        found = spice.figures(text)
        current, vct = spice.need(found, "icore", "vct")

        # sum every finger, then take the mean of the two sides
        gm = sum(spice.need(found, *(f"gm{k}" for k in range(len(devices))))) / 2
        centre_tap_check(vct, vdd, f"start-up deck at code {band}")
        frequency_ac, (real, imaginary) = spice.read_wrdata(run_folder / "ac.txt", 2)
        gain = startup_gain(frequency_ac, 1.0 / (real + 1j * imaginary), gm)
        spice.log(f"  code {band:2d}: gm {gm * 1e3:.1f} mS, core current {current * 1e3:.2f} mA, start-up gain {gain:.2f}")
        gains.append(gain)
        currents.append(current)
    gain, _ = worst(gains, lowest=True)
    current = float(np.mean(currents))

    # drift, tracking range and reference inside the temperature range
    runs = temperature_runs(folder, code, tracking_vctrl(vdd))
    drift = DriftCurve(TEMPERATURES, runs["hz"])
    drift_cold, drift_hot = drift.slopes()
    sides = tracking_sides(np.array(TRACK_CODES), runs["cold"], runs["hot"], TRK_MID)
    budget = tracking_budget(drift.span(), spans[code])
    margin = tracking_margin(sides["up_hot"], sides["down_cold"], budget)
    reference_cold, reference_mid, reference_hot = runs["reference"]

    print(f"band_low_ghz = {low[0] / 1e9:.4f}")
    print(f"band_high_ghz = {high[-1] / 1e9:.4f}")
    print(f"overlap_min = {overlap:.4f}")
    print(f"startup_gain = {gain:.3f}")
    print(f"vct_v = {centre_tap:.4f}")
    print(f"icore_ma = {current * 1e3:.3f}")
    print(f"vgd_peak_v = {max(peaks):.4f}")
    print(f"code_4g = {code}")
    print(f"vctrl_4g_v = {vctrl_4g:.4f}")
    print(f"kv_mhz_v = {kv / 1e6:.2f}")
    print(f"kv_min_mhz_v = {np.min(slopes) / 1e6:.2f}")
    print(f"kv_max_mhz_v = {np.max(slopes) / 1e6:.2f}")
    print(f"kv_spread = {spreads[spread_band]:.4f}")
    print(f"kv_spread_code = {spread_band}")
    print(f"band_span_min_mhz = {spans.min() / 1e6:.2f}")
    print(f"bank_step_max_mhz = {step_max / 1e6:.2f}")
    print(f"span_step_ratio = {spans.min() / step_max:.3f}")
    print(f"drift_cold_khz_k = {drift_cold / 1e3:.1f}")
    print(f"drift_hot_khz_k = {drift_hot / 1e3:.1f}")
    print(f"drift_span_mhz = {drift.span() / 1e6:.2f}")
    print(f"trk_range_up_hot_mhz = {sides['up_hot'] / 1e6:.2f}")
    print(f"trk_range_down_cold_mhz = {sides['down_cold'] / 1e6:.2f}")
    print(f"trk_range_up_cold_mhz = {sides['up_cold'] / 1e6:.2f}")
    print(f"trk_range_down_hot_mhz = {sides['down_hot'] / 1e6:.2f}")
    print(f"trk_step_max_mhz = {sides['step'] / 1e6:.3f}")
    print(f"trk_budget_mhz = {budget / 1e6:.2f}")
    print(f"trk_margin = {margin:.3f}")
    print(f"ibp_vco_cold_ua = {reference_cold * 1e6:.3f}")
    print(f"ibp_vco_mid_ua = {reference_mid * 1e6:.3f}")
    print(f"ibp_vco_hot_ua = {reference_hot * 1e6:.3f}")
    print(f"ibp_vco_drift_pct = {reference_drift(reference_cold, reference_mid, reference_hot) * 100:.2f}")
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"osc: {error}")
        sys.exit(1)
