"""Oscillator bands, tuning and start-up"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from tank import CODES, WINDOW, fixture, kicked_transient  # noqa: E402
from osc_measure import (centred_code, oscillation_frequency, overlaps, pair_devices,  # noqa: E402
                         startup_gain, tuning_point, worst)

STEP = 5e-12
LENGTH = 16e-9
SETTLED = 6e-9
TARGET = 4.0e9
TUNING = np.round(np.arange(0.55, 1.151, 0.1), 2)
SWEEP = np.round(np.arange(0.4, 1.301, 0.1), 2)


def transient_deck(code, vctrl):
    """Free-running transient from a kick, written to run.txt."""
    return kicked_transient(f"oscillator at code {code} and VCTRL {vctrl} V", vctrl, code,
                            ("tp", "tn", "ct"), STEP, LENGTH)


def pair():
    """Cross-coupled devices of vco_core in the netlist that signoff hands the bench."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST is not set to a readable file")
    devices = pair_devices(Path(path).read_text())
    sides = [sum(side == port for _, _, side in devices) for port in ("tp", "tn")]
    spice.log(f"osc: pair of {sides[0]} devices driving TP and {sides[1]} driving TN in vco_core")
    return devices


def startup_deck(code, vctrl, devices):
    """Operating point, gm of every pair device and differential admittance, written to ac.txt."""
    probes = "\n".join(f"let gm{k} = @m.xcore.{probe}[gm]\nprint gm{k}" for k, (_, probe, _) in enumerate(devices))
    return f"""oscillator start-up at code {code} and VCTRL {vctrl} V
{spice.header()}
{fixture(vctrl, code)}
* differential drive, one ampere
ixp 0 tp dc 0 ac 1
ixn 0 tn dc 0 ac 1 180

.control
set wr_singlescale
op
{probes}
let icore = i(vprobe)
let vct = v(ct)
print icore vct
ac lin 401 2.5e9 6.5e9
let vre = real(v(tp) - v(tn))
let vim = imag(v(tp) - v(tn))
wrdata ac.txt vre vim
.endc
.end
"""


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


def main():
    # yield the cores to the model and loop benches
    spice.NICE = max(spice.NICE, 5)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = spice.workdir()
    sweep = os.environ.get("OSC_SWEEP")
    if sweep:
        if sweep != "tuning":
            raise ValueError(f"OSC_SWEEP={sweep} is not a sweep of this bench")
        tuning_sweep(vdd, folder)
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
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"osc: {error}")
        sys.exit(1)
