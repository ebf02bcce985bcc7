#!/usr/bin/env python3
"""Block runs and the phase-domain model"""
import argparse
import importlib
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spice  # noqa: E402
import blocks  # noqa: E402
import trk_step  # noqa: E402
from osc import (LENGTH, SETTLED, STEP, TEMPERATURES, TRACK_CODES, TUNING, DriftCurve, free_run,  # noqa: E402
                 temperature_runs, tracking_vctrl, transients)
from osc_measure import tracking_sides, tuning_point  # noqa: E402
from tank import CODES, TRK_MID, WINDOW, fixture, tracking  # noqa: E402

F_REF = 125e6
RATIO = 32
TARGET = RATIO * F_REF
SEARCH_WINDOW = 256
SEARCH_VCTRL = 0.88
ICP_RESET = 4
PUMP_VCTRL = 0.85
TAP_STEP = 0.06
PERIOD = 1 / F_REF
PFD_SMALL = (-10e-12, 0.0, 10e-12)
PFD_LARGE = (-300e-12, 300e-12)
# the charge is read over the fourth REF period, which ends at 32 ns
PFD_EDGE = 28e-9
PFD_STOP = 32.4e-9
PUSH_CURRENT = 2e-6
# the logic holds the tracking DAC's bypass closed this long after a jump
TRK_BYPASS_HOLD = 2e-6
RELEASE_SHIFTS = tuple(k * 125e-12 for k in range(8))
# div8 resets to 101, with DIV high
DIV8_RESET_HIGH = True
# div8's first rising edge comes about a DIV period after the release, and a release that left it in
# another state could put it up to one CLK period later, so wait a DIV period and a half
RELEASE_WAIT = 12e-9
NOISE_BAND = (1e6, 3e6)
HIGH_BAND = (10e6, 50e6)
CODE_TRIES = 4


def model_module(name):
    """Import NAME from the model package, which this script's own name would shadow."""
    saved = list(sys.path)
    here = Path(__file__).resolve().parent
    try:
        sys.path[:] = [str(ROOT)] + [p for p in saved if Path(p or ".").resolve() != here]
        cached = sys.modules.get("model")
        if cached is not None and not hasattr(cached, "__path__"):
            del sys.modules["model"]
        return importlib.import_module(name)
    finally:
        sys.path[:] = saved


class Held:
    """Static logic levels, each from a source behind 1 kohm."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.lines = []

    def add(self, name, level):
        self.lines.append(f"v{name} {name}_s 0 dc {level * self.vdd:g}")
        self.lines.append(f"r{name} {name}_s {name} 1k")

    def text(self):
        return "\n".join(self.lines)


def code_levels(prefix, code, bits):
    return {f"{prefix}{k}": (code >> k) & 1 for k in range(bits)}


def bias_block(name, pump, dac=None):
    """Bias block feeding PUMP (and DAC), with every other output terminated."""
    outputs = {"vco": None, "d4": None, "d2": None, "c2c": None, "out": None, "cp": pump, "dac": dac}
    nets = {key: net or f"{name}_{key}" for key, net in outputs.items()}
    lines = [f"x{name} en {' '.join(nets.values())} vdd 0 bias"]
    for key, net in outputs.items():
        if net is None:
            lines.append(f"r{name}_{key} {nets[key]} {'vdd 30k' if key == 'vco' else '0 20k'}")
    return "\n".join(lines)


# pump currents

def pump_deck(vdd, vctrl):
    held = Held(vdd)
    held.add("en", 1)
    held.add("hiz", 0)
    for name, level in (("hi", 1), ("lo", 0)):
        held.add(name, level)
    for k in range(3):
        held.add(f"icp{k}", 0)
    steps = []
    for code in range(8):
        for k in range(3):
            steps.append(f"alter @vicp{k}[dc] = {((code >> k) & 1) * vdd:g}")
        steps.append("op")
        steps.append(f"let iup_{code} = -i(vmup)")
        steps.append(f"let idn_{code} = i(vmdn)")
        steps.append(f"print iup_{code} idn_{code}")
    control = "\n".join(steps)
    return f"""pump currents at every code
{spice.header()}
vdd vdd 0 {{vdd}}
{held.text()}
vout outc 0 {vctrl}

* UP on in one pump and DN on in the other, each with its own bias
xup hi lo lo hi outu icp0 icp1 icp2 en hiz ibup vdd 0 cp
xdn lo hi hi lo outd icp0 icp1 icp2 en hiz ibdn vdd 0 cp
vmup outc outu 0
vmdn outc outd 0
{bias_block("bu", "ibup")}
{bias_block("bd", "ibdn")}

.control
{control}
.endc
.end
"""


def pump_currents(folder, vdd):
    spice.log(f"model: pump currents at codes 0 to 7, output at {PUMP_VCTRL} V")
    text = spice.run(pump_deck(vdd, PUMP_VCTRL), "pump", folder / "pump")
    found = spice.figures(text)
    up = spice.need(found, *[f"iup_{code}" for code in range(8)])
    down = spice.need(found, *[f"idn_{code}" for code in range(8)])
    for code, (a, b) in enumerate(zip(up, down)):
        spice.log(f"  code {code}: up {a * 1e6:.1f} uA, down {b * 1e6:.1f} uA, "
                  f"mismatch {200 * (a - b) / (a + b):+.2f}%")
    return up, down


# detector charge near and away from lock

def pfd_deck(vdd, vctrl, skews, start=0):
    held = Held(vdd)
    held.add("en", 1)
    held.add("hiz", 0)
    for name, level in code_levels("icp", ICP_RESET, 3).items():
        held.add(name, level)
    runs = []
    for index, skew in enumerate(skews, start):
        runs += [f"alterparam skew = {skew:.6e}", "reset", f"tran 1p {PFD_STOP:g} 0 2p",
                 f"wrdata skew{index}.txt i(vam) v(up) v(dn)"]
    control = "\n".join(runs)
    return f"""PFD, pump and filter near lock
{spice.header()}
.param skew = 0
.param edge = 40p

vdd vdd 0 {{vdd}}
{held.text()}

* REF and DIV from like sources behind 200 ohm, DIV later by the skew
vref refs 0 pulse(0 {{vdd}} 4n {{edge}} {{edge}} {{4n-edge}} 8n)
vdiv divs 0 pulse(0 {{vdd}} {{4n+skew}} {{edge}} {{edge}} {{4n-edge}} 8n)
rref refs ref 200
rdiv divs div 200
vrstn rstns 0 pulse(0 {{vdd}} 1n {{edge}} {{edge}} 1 2)
rrstn rstns rstn 200

* detector, pump and filter with their wires
xpfd ref div rstn up upb dn dnb vdd 0 pfd
xcp up upb dn dnb out icp0 icp1 icp2 en hiz ibcp vdd 0 cp
vam out vcp 0
xlpf vcp vcz vctrl 0 lpf
{bias_block("bp", "ibcp")}
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f
cout out 0 20f
cvctrl vctrl 0 440f

.ic v(vcp)={vctrl} v(vcz)={vctrl} v(vctrl)={vctrl}
.options method=trap klu

.control
set wr_singlescale
{control}
.endc
.end
"""


def pfd_gains(folder, vdd, icp):
    skews = list(PFD_SMALL) + list(PFD_LARGE)
    spice.log(f"model: PFD charge at skews {', '.join(f'{s * 1e12:+.0f}' for s in skews)} ps")
    run_folder = folder / "pfd"
    # one process for each skew, side by side
    spice.parallel([lambda index=index, skew=skew: spice.run(
        pfd_deck(vdd, PUMP_VCTRL, [skew], start=index), "pfd", run_folder / f"skew{index}")
        for index, skew in enumerate(skews)])
    charges = []
    width = None
    edge = PFD_EDGE
    for index, skew in enumerate(skews):
        t, (current, up, down) = spice.read_wrdata(run_folder / f"skew{index}" / f"skew{index}.txt", 3)
        if t[-1] < 0.999 * PFD_STOP:
            raise spice.SimulationError(f"PFD run at {skew * 1e12:+.0f} ps stopped at {t[-1]:.3g} s")
        charges.append(blocks.charge(t, current, edge - PERIOD / 2, edge + PERIOD / 2))
        if skew == 0.0:
            width = blocks.overlap_width(t, up, down, vdd / 2, edge - 1e-9)
        spice.log(f"  skew {skew * 1e12:+5.0f} ps: {charges[-1] * 1e15:+8.2f} fC")
    small = [charges[skews.index(s)] for s in PFD_SMALL]
    large = [charges[skews.index(s)] for s in PFD_LARGE]
    gain_small, offset = blocks.charge_gain(PFD_SMALL, small, icp)
    gain_large, _ = blocks.charge_gain(PFD_LARGE, large, icp)
    return {"pfd_gain_small": gain_small, "pfd_gain_large": gain_large, "static_offset_ps": offset * 1e12,
            "reset_width": width, "duty": width / PERIOD}


# filter and the loads on its nodes

def filter_deck(vctrl):
    return f"""Loop filter element values at {vctrl:.3f} V
{spice.header()}

* Rz from the current out of VCZ with 0.1 V across it
xr vcp1 vcz1 vctrl1 0 lpf
vp1 vcp1 0 {vctrl}
vz1 vcz1 0 {vctrl - 0.1}
vt1 vctrl1 0 {vctrl}

* R3 from the current out of VCTRL with 0.1 V across it
xt vcp2 vcz2 vctrl2 0 lpf
vp2 vcp2 0 {vctrl}
vz2 vcz2 0 {vctrl}
vt2 vctrl2 0 {vctrl - 0.1}

* each capacitor from its own port, the other two at AC ground
xz vcp3 vcz3 vctrl3 0 lpf
vp3 vcp3 0 {vctrl}
vz3 vcz3 0 dc {vctrl} ac 1
vt3 vctrl3 0 {vctrl}
xp vcp4 vcz4 vctrl4 0 lpf
vp4 vcp4 0 dc {vctrl} ac 1
vz4 vcz4 0 {vctrl}
vt4 vctrl4 0 {vctrl}
xc vcp5 vcz5 vctrl5 0 lpf
vp5 vcp5 0 {vctrl}
vz5 vcz5 0 {vctrl}
vt5 vctrl5 0 dc {vctrl} ac 1

.control
op
let rz_ohm = 0.1 / i(vz1)
let r3_ohm = 0.1 / i(vt2)
print rz_ohm r3_ohm
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let cz_f = imag(-i(vz3)) / w
let cp_f = imag(-i(vp4)) / w
let c3_f = imag(-i(vt5)) / w
print cz_f cp_f c3_f
.endc
.end
"""


def loads_deck(vdd, code, vctrl):
    """Oscillator, DAC and pump pins on the filter nodes, each driven alone at 1 MHz."""
    held = Held(vdd)
    held.add("hiz", 0)
    held.add("drive", 0)
    held.add("lo", 0)
    held.add("hi", 1)
    tap = int(np.clip(round((vctrl * 1.8 / vdd - 0.4) / TAP_STEP), 0, 15))
    for name, level in {**code_levels("icp", ICP_RESET, 3), **code_levels("tap", tap, 4)}.items():
        held.add(name, level)
    return f"""Loads on the filter nodes at code {code} and VCTRL {vctrl:.3f} V
{spice.header()}
{fixture(vctrl, code)}
{held.text()}

* DAC tracking, its VCTRL and VCZ pins driven
xdac tap0 tap1 tap2 tap3 en drive dz dc cmp ibdac2 vdd 0 dac
vdacz dz 0 dc {vctrl} ac 0
vdacc dc 0 dc {vctrl} ac 0
ccmp cmp 0 5f

* pump idle, its output driven
xcp lo hi lo hi pout icp0 icp1 icp2 en hiz ibcp2 vdd 0 cp
vpout pout 0 dc {vctrl} ac 0
{bias_block("bl", "ibcp2", "ibdac2")}

.control
op
let vct = v(ct)
print vct
alter @vctl[acmag] = 1
ac lin 1 1e6 1e6
let core_f = imag(i(vctlprobe) / v(vcore)) / (2 * pi * 1e6)
print core_f
alter @vctl[acmag] = 0
alter @vdacc[acmag] = 1
ac lin 1 1e6 1e6
let dac_vctrl_f = imag(-i(vdacc)) / (2 * pi * 1e6)
print dac_vctrl_f
alter @vdacc[acmag] = 0
alter @vdacz[acmag] = 1
ac lin 1 1e6 1e6
let dac_vcz_f = imag(-i(vdacz)) / (2 * pi * 1e6)
print dac_vcz_f
alter @vdacz[acmag] = 0
alter @vpout[acmag] = 1
ac lin 1 1e6 1e6
let pump_out_f = imag(-i(vpout)) / (2 * pi * 1e6)
print pump_out_f
.endc
.end
"""


def wire_loads(text):
    """Estimated wire capacitance on VCP, VCZ and VCTRL in the text of pll_top."""
    found = {}
    for net in ("vcp", "vcz", "VCTRL"):
        match = re.search(rf"^cw_\w+\s+{net}\s+VSS\s+([0-9.]+)f\s*$", text, re.MULTILINE)
        if not match:
            raise spice.SimulationError(f"pll_top has no wire load on {net}")
        found[net.lower()] = float(match.group(1)) * 1e-15
    return found


def filter_values(folder, vdd, code, vctrl):
    spice.log(f"model: filter values and pin loads at {vctrl:.3f} V")
    text = spice.run(filter_deck(vctrl), "lpf", folder / "lpf")
    rz, r3, cz, cp, c3 = spice.need(spice.figures(text), "rz_ohm", "r3_ohm", "cz_f", "cp_f", "c3_f")
    text = spice.run(loads_deck(vdd, code, vctrl), "loads", folder / "loads")
    vct, core, dac_vctrl, dac_vcz, pump_out = spice.need(
        spice.figures(text), "vct", "core_f", "dac_vctrl_f", "dac_vcz_f", "pump_out_f")
    if not 0.2 < vct < vdd:
        raise spice.SimulationError(f"load deck: centre tap at {vct:.3g} V, the operating point is false")
    wires = wire_loads((ROOT / "ip" / "pll_top.sp").read_text())
    drawn = {"rz": rz, "r3": r3, "cz": cz, "cp": cp, "c3": c3}
    pins = {"core_vctrl": core, "dac_vctrl": dac_vctrl, "dac_vcz": dac_vcz, "pump_out": pump_out}
    for name, value in {**drawn, **pins}.items():
        spice.log(f"  {name}: {value:.4g}")
    return {
        "rz": rz, "r3": r3,
        "cz": cz + dac_vcz + wires["vcz"],
        "cp": cp + pump_out + wires["vcp"],
        "c3": c3 + core + dac_vctrl + wires["vctrl"],
    }, drawn, pins, wires


# oscillator tuning

def side_by_side(runs, name, vdd, folder):
    """Oscillator transients of RUNS, each in its own folder, side by side."""
    return spice.parallel([lambda run=run: transients([run], name, vdd, folder)[0] for run in runs])


def find_band(folder, vdd, corner):
    """Ends of the window for the centred code and its neighbour toward the target."""
    try:
        code = model_module("model.bands").BANDS[corner]["centre_code"]
    except (ImportError, KeyError):
        code = 8
        spice.log(f"model: no band table for {corner}, starting the band search at code {code}")
    ends = {}
    for _ in range(CODE_TRIES):
        spice.log(f"model: code {code} at both ends of the window")
        runs = side_by_side([(code, v) for v in WINDOW], "band", vdd, folder)
        ends[code] = (runs[0][0], runs[1][0])
        best, code = blocks.next_band(ends, TARGET, max(CODES))
        if code is None:
            return best, ends
    raise spice.SimulationError(f"band search did not settle within {CODE_TRIES} codes")


def band_step(ends, code):
    neighbours = [c for c in (code - 1, code + 1) if c in ends]
    if not neighbours:
        raise spice.SimulationError(f"no neighbour of code {code} was run")
    steps = [abs(np.mean(ends[c]) - np.mean(ends[code])) / abs(c - code) for c in neighbours]
    return float(np.mean(steps))


def tuning(folder, vdd, corner):
    code, ends = find_band(folder, vdd, corner)
    spice.log(f"model: code {code} centres {TARGET / 1e9:g} GHz, tuning curve over {TUNING[0]} to {TUNING[-1]} V")
    curve = side_by_side([(code, v) for v in TUNING], "tune", vdd, folder)
    control = np.concatenate(([WINDOW[0]], TUNING, [WINDOW[1]]))
    frequency = np.concatenate(([ends[code][0]], [r[0] for r in curve], [ends[code][1]]))
    vctrl, _ = tuning_point(control, frequency, TARGET)
    gain = blocks.gain_at(control, frequency, vctrl)
    step = band_step(ends, code)
    count = F_REF / (2 * SEARCH_WINDOW) * RATIO
    reach = step / 2 + count
    low, high = blocks.lock_range(control, frequency, SEARCH_VCTRL * vdd / 1.8, reach)
    kv_low, kv_high = blocks.gain_range(control, frequency, low, high)
    spice.log(f"model: lock at {vctrl:.3f} V with {gain / 1e6:.1f} MHz/V; band step {step / 1e6:.1f} MHz, "
              f"lock points {low:.3f} to {high:.3f} V, gain {kv_low / 1e6:.1f} to {kv_high / 1e6:.1f} MHz/V")
    return {"code": code, "vctrl": vctrl, "gain": gain, "control": control, "frequency": frequency,
            "step": step, "count": count, "lock_vctrl": (low, high), "kv_low": kv_low, "kv_high": kv_high}


def push(folder, vdd, code, vctrl):
    spice.log(f"model: free runs at code {code} and {vctrl:.3f} V for pushing")
    base, current = free_run(folder, "free_base", code, vctrl)
    pushed, current_pushed = free_run(folder, "free_push", code, vctrl, push=PUSH_CURRENT)
    return {"f_lock": base, "reference": current, "push": blocks.sensitivity(base, pushed, current, current_pushed)}


def drift_and_tracking(folder, vdd, code):
    """Drift points and tracking curves at the lock band, VCTRL between taps 7 and 8."""
    runs = temperature_runs(folder, code, tracking_vctrl(vdd))

    # read the curves once here, so that a bad one fails before parameters.json is written
    DriftCurve(TEMPERATURES, runs["hz"])
    tracking_sides(np.array(TRACK_CODES), runs["cold"], runs["hot"], TRK_MID)
    codes = list(TRACK_CODES)
    return {"drift_curve": {"temperature": [float(t) for t in TEMPERATURES], "hz": [float(f) for f in runs["hz"]]},
            "trk_curve_cold": {"codes": codes, "hz": [float(f) for f in runs["cold"]]},
            "trk_curve_hot": {"codes": codes, "hz": [float(f) for f in runs["hot"]]}}


def tracking_dac(folder, vdd):
    """trk_dac's one-code step with the bypass open and its jumps with the bypass closed."""
    step = trk_step.measure(folder / "trk_step", vdd)
    return {"trk_step": {"time": [float(t) for t in step["time"]], "fraction": [float(f) for f in step["fraction"]]},
            "trk_tau": step["tau"],
            "trk_bypass_settle": step["settle"],
            "trk_bypass_hold": TRK_BYPASS_HOLD}


def wake_offsets(corner):
    """The oscillator's frequency offset at the pump's release and its slope after a wake, from model/wake.py."""
    table = model_module("model.wake").WAKE
    if corner not in table:
        raise spice.SimulationError(f"model/wake.py has no wake runs at {corner}; make wake-trajectory and "
                                    "make wake-table give them")
    return {"wake_offset_hz": table[corner]["offset_hz"], "wake_slope_hz_s": table[corner]["slope_hz_s"]}


# noise

def pump_noise_deck(vdd, vctrl):
    held = Held(vdd)
    held.add("en", 1)
    held.add("hiz", 0)
    held.add("hi", 1)
    held.add("lo", 0)
    for name, level in code_levels("icp", ICP_RESET, 3).items():
        held.add(name, level)
    return f"""pump output noise with UP and DN on
{spice.header()}
vdd vdd 0 {{vdd}}
{held.text()}

* both switches on, as in the reset overlap
xcp hi lo hi lo out icp0 icp1 icp2 en hiz ibcp vdd 0 cp
{bias_block("bn", "ibcp")}

* hold the output and sense its current
vam out hold 0
vhold hold 0 dc {vctrl} ac 1
hsense sense 0 vam 1

.control
op
let inet = i(vam)
print inet
noise v(sense) vhold dec 20 1 1e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def bias_noise_deck(code, vctrl):
    text = fixture(vctrl, code, bypass=False, probe=True)
    return f"""tail reference noise at code {code} and VCTRL {vctrl:.4f} V
{spice.header()}
{text}
* sense the tail current, which carries the reference's noise through the mirror and its filter
hsense sense 0 vprobe 1

.control
op
let iref = i(vibp)
let itail = i(vprobe)
let vct = v(ct)
print iref itail vct
alter @vdd[acmag] = 1
noise v(sense) vdd dec 20 1 1e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def noise_spectrum(folder, name, deck):
    run_folder = folder / name
    text = spice.run(deck, name, run_folder)
    frequency, (density,) = spice.read_wrdata(run_folder / "noise.txt", 1)
    return text, frequency, density ** 2


def pump_noise(folder, vdd):
    spice.log(f"model: pump output noise with UP and DN on at {PUMP_VCTRL} V")
    text, frequency, density = noise_spectrum(folder, "pump_noise", pump_noise_deck(vdd, PUMP_VCTRL))
    (net,) = spice.need(spice.figures(text), "inet")
    white, corner = blocks.white_and_corner(frequency, density, NOISE_BAND)
    high = blocks.band_level(frequency, density, HIGH_BAND)
    spice.log(f"  net current {net * 1e6:+.2f} uA, white {white:.3g} A^2/Hz, flicker corner {corner / 1e3:.1f} kHz, "
              f"{high:.3g} A^2/Hz at 10 to 50 MHz")
    return white, corner, high


def bias_noise(folder, vdd, code, vctrl):
    """Tail current noise referred to the reference current, as a spectrum and its level at 1 MHz."""
    spice.log("model: tail current noise, referred to the reference")
    text, frequency, density = noise_spectrum(folder, "bias_noise", bias_noise_deck(code, vctrl))
    reference, tail, vct = spice.need(spice.figures(text), "iref", "itail", "vct")
    if not 0.2 < vct < vdd:
        raise spice.SimulationError(f"bias noise deck: centre tap at {vct:.3g} V, the operating point is false")
    ratio = abs(tail / reference)
    if not 10 < ratio < 1000:
        raise spice.SimulationError(f"bias noise deck: tail over reference current is {ratio:.3g}, not a mirror")
    referred = density / ratio ** 2
    at_1mhz = float(np.exp(np.interp(np.log(1e6), np.log(frequency), np.log(referred))))
    high = blocks.band_level(frequency, referred, HIGH_BAND)
    spice.log(f"  reference {reference * 1e6:.2f} uA, tail {tail * 1e3:.3f} mA, referred density {at_1mhz:.3g} A^2/Hz "
              f"at 1 MHz, {high:.3g} A^2/Hz at 10 to 50 MHz")
    return {"frequency": [float(x) for x in frequency], "density": [float(x) for x in referred],
            "ratio": ratio, "at_1mhz": at_1mhz, "high": high}


# The oscillator-noise estimate starts at the band table's lock point beside the tuning runs, and
# is kept where the tuned lock point has the same code and lies within this of the table's VCTRL.
# Estimates 5.5 and 9.5 mV apart in one band differed by 0.05 and 0.00 dB (tt and ss_hot, clean-clone
# run of 3c4e632), and each rerun costs about 1000 s of CPU in the model, fault and loop benches.
NOISE_POINT_TOLERANCE = 12e-3


def pn_bench():
    try:
        import pn
    except ImportError as error:
        raise spice.SimulationError(f"the pn bench cannot be imported: {error}") from error
    if not hasattr(pn, "oscillator_noise") or not hasattr(pn, "lock_point"):
        raise spice.SimulationError("benches/pn.py has no oscillator_noise() or lock_point()")
    return pn


def table_lock_point(corner):
    """Bank code and VCTRL of 4 GHz from the band table, or None at a corner that has none."""
    if corner not in model_module("model.bands").BANDS:
        return None
    return pn_bench().lock_point(corner, None, None)


def early_oscillator_noise(folder, vdd, point):
    """The oscillator-noise estimate at POINT, (code, VCTRL), started before the tuning ends."""
    code, vctrl = point
    spice.log(f"model: oscillator noise started at the band table's lock point, code {code}, {vctrl:.4f} V")
    return oscillator_noise(folder, vdd, code, vctrl)


def tuned_oscillator_noise(folder, vdd, code, vctrl, early=None, gain=None):
    """The early estimate where its point matches the tuned lock point, else a run at the tuned point."""
    if early is not None:
        point = early["point"]
        result = early["future"].result()
        if point[0] == code and abs(point[1] - vctrl) <= NOISE_POINT_TOLERANCE:
            spice.log(f"model: the tuned lock point, code {code} at {vctrl:.4f} V, is within "
                      f"{NOISE_POINT_TOLERANCE * 1e3:g} mV of the table's {point[1]:.4f} V; its noise estimate stands")
            return {**result, "code": point[0], "vctrl": point[1]}
        spice.log(f"model: the tuned lock point, code {code} at {vctrl:.4f} V, is not the table's, code "
                  f"{point[0]} at {point[1]:.4f} V; oscillator noise again at the tuned point")
        return {**oscillator_noise(folder, vdd, code, vctrl, "pn_tuned", gain), "code": code, "vctrl": vctrl}
    return {**oscillator_noise(folder, vdd, code, vctrl, gain=gain), "code": code, "vctrl": vctrl}


def oscillator_noise(folder, vdd, code, vctrl, name="pn", gain=None):
    spice.log("model: oscillator noise from the pn bench")
    detail = {}
    result = pn_bench().oscillator_noise(folder / name, vdd, code, vctrl, detail, gain)

    # drop the tail group, because the bias source carries the tail's noise through the pushing
    sources = detail.get("sources")
    if not isinstance(sources, dict) or "tail" not in sources or len(sources) < 2:
        raise spice.SimulationError("the pn bench gave no noise by source")
    rest = 10 * np.log10(sum(10 ** (level / 10) for name, level in sources.items() if name != "tail"))
    spice.log(f"  {result['pn_1mhz']:.2f} dBc/Hz at 1 MHz in all, {rest:.2f} without the tail group "
              f"({sources['tail']:.2f}), which the bias source counts")
    return {"pn_1mhz": float(rest), "pn_1mhz_all": float(result["pn_1mhz"]),
            "flicker_corner": float(result["flicker_corner"])}


# divider release

def release_deck(vdd, shifts, settle):
    held = Held(vdd)
    held.add("en", 1)
    runs = []
    for index, shift in enumerate(shifts):
        runs += [f"alterparam release = {settle + shift:.6e}", "reset", f"tran 1p {settle + RELEASE_WAIT:.6e} 0 5p",
                 f"wrdata release{index}.txt v(div)"]
    control = "\n".join(runs)
    return f"""div8 release on a REF edge
{spice.header()}
.param release = {settle:.6e}
.options method=trap klu
vdd vdd 0 {{vdd}}
{held.text()}

* tank-level drive behind 100 ohm a side
vsp sp 0 sin(0.6 0.5 {TARGET:g})
vsn sn 0 sin(0.6 -0.5 {TARGET:g})
rsp sp inp 100
rsn sn inn 100

* reset from the logic, released on the REF edge with a 100 ps edge
vrst rsts 0 pwl(0 0 {{release}} 0 {{release+100p}} {{vdd}})
rrst rsts rstn 1k

* divider chain with its wires and bias
xd4 inp inn q4p q4n ibn4 en vdd 0 cml_div2_4g
xd2 q4p q4n q2p q2n ibn2 en vdd 0 cml_div2_2g
xc2c q2p q2n ck ibnc en vdd 0 cml2cmos
xd8 ck rstn div vdd 0 div8
xbias en ibp ibn4 ibn2 ibnc ibout ibcp ibdac vdd 0 bias
rbp ibp vdd 30k
rbo ibout 0 20k
rbc ibcp 0 20k
rbd ibdac 0 20k
cw4p q4p 0 5f
cw4n q4n 0 5f
cw2p q2p 0 5f
cw2n q2n 0 5f
cwck ck 0 5f
cwdiv div 0 15f
cwrst rstn 0 5f

.control
set wr_singlescale
{control}
.endc
.end
"""


def release_error(folder, vdd):
    settle = 12e-9
    spice.log(f"model: div8 release at {len(RELEASE_SHIFTS)} moments across a 1 GHz cycle")
    run_folder = folder / "release"
    spice.run(release_deck(vdd, RELEASE_SHIFTS, settle), "release", run_folder)
    errors = []
    for index, shift in enumerate(RELEASE_SHIFTS):
        t, (div,) = spice.read_wrdata(run_folder / f"release{index}.txt", 1)
        moment = settle + shift
        try:
            (delay,), (error,) = blocks.release_phase_errors(t, div, vdd / 2, [moment], PERIOD, DIV8_RESET_HIGH)
        except blocks.BlockError as failure:
            raise spice.SimulationError(f"release run {index}: {failure}") from failure
        errors.append(error)
        spice.log(f"  release {shift * 1e12:3.0f} ps into the cycle: first DIV edge {delay * 1e12:.0f} ps after REF, "
                  f"phase error {error * 1e12:+.0f} ps")
    return blocks.worst_magnitude(errors), errors


# filter settling at the gain calibration's tap steps

GAIN_TAPS = (8, 3, 12)  # precharge code of the search, then the low and high gain taps
GAIN_SETTLE_CYCLES = 63
GAIN_COUNT_CYCLES = 1024
GAIN_FIRST_STEP = 100e-9
CENTRE_TAP_LEVEL = 0.55


def gain_step_times():
    """Moments of the two tap steps, one settling wait and one count apart."""
    phase = (GAIN_SETTLE_CYCLES + GAIN_COUNT_CYCLES) * PERIOD
    return GAIN_FIRST_STEP, GAIN_FIRST_STEP + phase


def gain_tap_deck(vdd, code):
    """DAC driving the filter through the gain taps, with the pump high-impedance and the core on VCTRL."""
    held = Held(vdd)
    for name, level in {"en": 1, "drive": 1, "hiz": 1, "hi": 1, "lo": 0, **code_levels("b", code, 4)}.items():
        held.add(name, level)
    first, second = gain_step_times()
    end = second + (GAIN_SETTLE_CYCLES + GAIN_COUNT_CYCLES) * PERIOD
    edge = 100e-12
    taps = []
    for bit in range(4):
        levels = [((tap >> bit) & 1) * vdd for tap in GAIN_TAPS]
        points = [(0.0, levels[0]), (first, levels[0]), (first + edge, levels[1]),
                  (second, levels[1]), (second + edge, levels[2])]
        pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        taps.append(f"vtap{bit} tap{bit}_s 0 pwl({pwl})")
        taps.append(f"rtap{bit} tap{bit}_s tap{bit} 1k")
    tap_lines = "\n".join(taps)
    return f"""gain calibration tap steps {GAIN_TAPS[0]} to {GAIN_TAPS[1]} to {GAIN_TAPS[2]}
{spice.header()}
.options method=trap klu
vdd vdd 0 {{vdd}}
{held.text()}

* DAC codes from the logic, 100 ps edges behind 1 kohm
{tap_lines}

* DAC, filter and the idle pump, with their bias
xdac tap0 tap1 tap2 tap3 en drive vcz vctrl cmp ibdac vdd 0 dac
ccmp cmp 0 5f
xlpf vcp vcz vctrl 0 lpf
xcp lo hi lo hi vcp icp0 icp1 icp2 en hiz ibcp vdd 0 cp
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 {{vdd}}
{bias_block("bl", "ibcp", "ibdac")}

* core on VCTRL, its tank held at the centre tap's level
xcore tp tn vctrl vtrk b0 b1 b2 b3 en 0 vdd 0 vco_core
{tracking()}vtp tp 0 {CENTRE_TAP_LEVEL}
vtn tn 0 {CENTRE_TAP_LEVEL}

.control
set wr_singlescale
tran 1n {end:.6e} 0 1n
wrdata run.txt v(vctrl) v(vcz)
.endc
.end
"""


def gain_tap_settling(folder, vdd, code):
    """VCTRL through the gain taps; the count errors follow once the gain is known."""
    spice.log(f"model: filter settling at the gain taps {GAIN_TAPS[1]} and {GAIN_TAPS[2]}")
    run_folder = folder / "gain_taps"
    spice.run(gain_tap_deck(vdd, code), "gain_taps", run_folder)
    t, (vctrl, vcz) = spice.read_wrdata(run_folder / "run.txt", 2)
    windows = []
    for step, tap in zip(gain_step_times(), GAIN_TAPS[1:]):
        start = step + GAIN_SETTLE_CYCLES * PERIOD
        stop = start + GAIN_COUNT_CYCLES * PERIOD
        if t[-1] < stop:
            raise spice.SimulationError(f"gain tap run stopped at {t[-1]:.3g} s")
        target = (0.4 + TAP_STEP * tap) * vdd / 1.8
        final = float(np.interp(stop, t, vctrl))
        if abs(final - target) > 0.03:
            raise spice.SimulationError(f"tap {tap}: VCTRL ends at {final:.3f} V against the tap's {target:.3f} V")
        residue = float(np.interp(start, t, vctrl)) - final
        spice.log(f"  tap {tap}: VCTRL {final:.4f} V at the count's end, {residue * 1e3:+.2f} mV from it "
                  f"when the count starts, VCZ {float(np.interp(stop, t, vcz)):.4f} V")
        windows.append({"tap": tap, "start": start, "stop": stop, "residue": residue})
    return t, vctrl, windows


def gain_tap_errors(settling, gain):
    """Worst settling residue at the count's start and worst count error, over both taps."""
    t, vctrl, windows = settling
    errors = [blocks.settling_count_error(t, vctrl, w["start"], w["stop"], gain, RATIO) for w in windows]
    for w, error in zip(windows, errors):
        spice.log(f"  tap {w['tap']}: count error {error:+.4f} counts at {gain / 1e6:.1f} MHz/V")
    return (blocks.worst_magnitude([w["residue"] for w in windows]), blocks.worst_magnitude(errors))


# whole set

def detector(folder, vdd):
    """Pump currents at every code and the detector's charge gains at the reset code."""
    up, down = pump_currents(folder, vdd)
    icp = [(a + b) / 2 for a, b in zip(up, down)]
    return up, down, icp, pfd_gains(folder, vdd, icp[ICP_RESET])


def loop_parameters(up, down, icp, pfd, filtered):
    """The parameters that the model's loop transient takes, as the loop comparison needs them."""
    values, drawn, pins, wires = filtered
    return {
        "f_ref": F_REF,
        "n": RATIO,
        "icp_codes": icp,
        "icp_up": list(up),
        "icp_down": list(down),
        "pfd_gain_small": pfd["pfd_gain_small"],
        "pfd_gain_large": pfd["pfd_gain_large"],
        "duty": pfd["duty"],
        "static_offset_ps": pfd["static_offset_ps"],
        **values,
        "filter_drawn": drawn,
        "filter_pins": pins,
        "filter_wires": wires,
    }


def loop_blocks(folder, vdd, corner, code, vctrl):
    """Detector, pump and filter for the loop bench's comparison, the oscillator's pin at the loop's own lock point."""
    folder = Path(folder)
    (up, down, icp, pfd), filtered = spice.parallel([lambda: detector(folder, vdd),
                                                     lambda: filter_values(folder, vdd, code, vctrl)])
    return {"corner": corner, "vdd": vdd, "band_code": code, "vctrl_lock": vctrl,
            **loop_parameters(up, down, icp, pfd, filtered)}


def measure_blocks(folder, vdd, corner):
    """Model parameters measured on the transistor blocks at this corner."""
    folder = Path(folder)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    started = time.process_time()

    # The oscillator-noise estimate is the longest run, so it starts at once at the band table's lock point.
    early = None
    point = table_lock_point(corner)
    if point is not None:
        from concurrent.futures import ThreadPoolExecutor
        background = ThreadPoolExecutor(1)
        early = {"point": point, "future": background.submit(early_oscillator_noise, folder, vdd, point)}
        background.shutdown(wait=False)

    def noise(code, vctrl, gain):
        # noise, drift, tracking and the gain taps need only the lock point
        return spice.parallel([
            lambda: push(folder, vdd, code, vctrl),
            lambda: drift_and_tracking(folder, vdd, code),
            lambda: pump_noise(folder, vdd),
            lambda: bias_noise(folder, vdd, code, vctrl),
            lambda: tuned_oscillator_noise(folder, vdd, code, vctrl, early, gain),
            lambda: gain_tap_settling(folder, vdd, code)])

    def oscillator():
        osc = tuning(folder, vdd, corner)
        code, vctrl = osc["code"], osc["vctrl"]
        filtered, noisy = spice.parallel([lambda: filter_values(folder, vdd, code, vctrl),
                                          lambda: noise(code, vctrl, osc["gain"])])
        return osc, filtered, noisy

    # the four groups of block runs are independent, so they go side by side
    (up, down, icp, pfd), (osc, filtered, noisy), (worst, errors), tracker = spice.parallel(
        [lambda: detector(folder, vdd), oscillator, lambda: release_error(folder, vdd),
         lambda: tracking_dac(folder, vdd)])

    parameters = {
        "corner": corner,
        "search_window": SEARCH_WINDOW,
        **loop_parameters(up, down, icp, pfd, filtered),
        "kv_curve": {"vctrl": [float(v) for v in osc["control"]], "hz": [float(f) for f in osc["frequency"]]},
        "kv_low": osc["kv_low"],
        "kv_high": osc["kv_high"],
        "kv_lock": osc["gain"],
        "lsb_hz": osc["gain"] * TAP_STEP * vdd / 1.8,
        "vdd": vdd,
        "band_code": osc["code"],
        "band_step_hz": osc["step"],
        "vctrl_lock": osc["vctrl"],
        "lock_vctrl": list(osc["lock_vctrl"]),
        "resistor_temp": temperature + 273.15,
    }

    parameters["div8_release_error"] = worst
    parameters["div8_release_errors"] = errors

    moved, temperatures, (white, corner_hz, high), bias, parameters["osc_noise"], settling = noisy
    parameters["gain_tap_residue"], parameters["gain_tap_count_error"] = gain_tap_errors(settling, osc["kv_high"])
    parameters["pump_noise"] = {"white": white, "flicker_corner": corner_hz, "duty": pfd["duty"]}
    parameters["pump_noise_high"] = high
    parameters["bias_noise"] = {"white": bias["at_1mhz"], "flicker_corner": 0.0, "push": moved["push"],
                                "frequency": bias["frequency"], "density": bias["density"]}
    parameters["bias_noise_high"] = bias["high"]
    parameters["tail_ratio"] = bias["ratio"]
    parameters["f_lock_hz"] = moved["f_lock"]
    parameters["bias_reference"] = moved["reference"]
    parameters.update(temperatures)
    parameters.update(tracker)
    parameters.update(wake_offsets(corner))

    spice.log(f"model: block runs took {time.process_time() - started:.0f} s of this process's CPU "
              "(ngspice time is in the children)")
    return parameters


def parameter_figures(p):
    """Every measured parameter as a figure, in the units the datasheet quotes."""
    out = {}
    for code in range(8):
        up, down = p["icp_up"][code], p["icp_down"][code]
        out[f"icp{code}_up_ua"] = up * 1e6
        out[f"icp{code}_down_ua"] = down * 1e6
        out[f"icp{code}_mismatch_pct"] = 200 * (up - down) / (up + down)
    out["pfd_gain_small"] = p["pfd_gain_small"]
    out["pfd_gain_large"] = p["pfd_gain_large"]
    out["reset_duty"] = p["duty"]
    out["reset_pulse_ps"] = p["duty"] * PERIOD * 1e12
    out["static_offset_ps"] = p["static_offset_ps"]
    out["rz_kohm"] = p["rz"] / 1e3
    out["r3_kohm"] = p["r3"] / 1e3
    out["cz_pf"] = p["cz"] * 1e12
    out["cp_pf"] = p["cp"] * 1e12
    out["c3_pf"] = p["c3"] * 1e12
    for name, value in p["filter_drawn"].items():
        scale, unit = (1e-3, "kohm") if name.startswith("r") else (1e12, "pf")
        out[f"{name}_drawn_{unit}"] = value * scale
    for name, value in p["filter_pins"].items():
        out[f"{name}_ff"] = value * 1e15
    out["band_code"] = p["band_code"]
    out["vctrl_lock_v"] = p["vctrl_lock"]

    # the loop bench measures only the detector, pump and filter
    if "kv_curve" not in p:
        return out
    out["band_step_mhz"] = p["band_step_hz"] / 1e6
    out["kv_lock_mhz_v"] = p["kv_lock"] / 1e6
    out["kv_low_mhz_v"] = p["kv_low"] / 1e6
    out["kv_high_mhz_v"] = p["kv_high"] / 1e6
    out["lock_vctrl_low_v"], out["lock_vctrl_high_v"] = p["lock_vctrl"]
    for vctrl, hz in zip(p["kv_curve"]["vctrl"], p["kv_curve"]["hz"]):
        out[f"tune_{vctrl:.2f}_ghz".replace(".", "p", 1)] = hz / 1e9
    out["lsb_mhz"] = p["lsb_hz"] / 1e6
    out["resistor_temp_k"] = p["resistor_temp"]
    out["div8_release_error_ps"] = p["div8_release_error"] * 1e12
    for index, error in enumerate(p["div8_release_errors"]):
        out[f"div8_release{index}_ps"] = error * 1e12
    if "pump_noise" in p:
        out["pump_white_a2_hz"] = p["pump_noise"]["white"]
        out["pump_flicker_corner_khz"] = p["pump_noise"]["flicker_corner"] / 1e3
        out["pump_level_hf_a2_hz"] = p["pump_noise_high"]
        out["bias_1mhz_a2_hz"] = p["bias_noise"]["white"]
        out["bias_level_hf_a2_hz"] = p["bias_noise_high"]
        out["tail_ratio"] = p["tail_ratio"]
        out["push_mhz_ma"] = p["bias_noise"]["push"] / 1e9
        out["bias_reference_ua"] = p["bias_reference"] * 1e6
        out["f_lock_ghz"] = p["f_lock_hz"] / 1e9
        out.update(tracking_figures(p))
        out["osc_pn_1mhz_dbc"] = p["osc_noise"]["pn_1mhz"]
        out["osc_pn_1mhz_all_dbc"] = p["osc_noise"]["pn_1mhz_all"]
        out["osc_flicker_corner_khz"] = p["osc_noise"]["flicker_corner"] / 1e3
        if "vctrl" in p["osc_noise"]:
            out["osc_noise_vctrl_v"] = p["osc_noise"]["vctrl"]
        out["wake_offset_mhz"] = p["wake_offset_hz"] / 1e6
        out["wake_slope_mhz_us"] = p["wake_slope_hz_s"] / 1e12
        out["gain_tap_residue_mv"] = p["gain_tap_residue"] * 1e3
        out["gain_tap_count_error"] = p["gain_tap_count_error"]
    return out


def tracking_figures(p):
    """Drift, tracking range and tracking DAC figures from the parameters."""
    drift = DriftCurve(p["drift_curve"]["temperature"], p["drift_curve"]["hz"])
    cold, hot = p["trk_curve_cold"], p["trk_curve_hot"]
    if cold["codes"] != hot["codes"]:
        raise spice.SimulationError("the cold and hot tracking curves hold different codes")
    sides = tracking_sides(np.array(cold["codes"]), cold["hz"], hot["hz"], TRK_MID)
    slope_cold, slope_hot = drift.slopes()
    return {"drift_cold_khz_k": slope_cold / 1e3,
            "drift_hot_khz_k": slope_hot / 1e3,
            "drift_span_mhz": drift.span() / 1e6,
            "trk_range_up_hot_mhz": sides["up_hot"] / 1e6,
            "trk_range_down_cold_mhz": sides["down_cold"] / 1e6,
            "trk_step_max_mhz": sides["step"] / 1e6,
            "trk_tau_us": p["trk_tau"] * 1e6,
            "trk_bypass_settle_ns": p["trk_bypass_settle"] * 1e9}


def numeric(result):
    """The numeric entries of a result, flattened one level."""
    out = {}
    for name, value in result.items():
        if isinstance(value, dict):
            for inner, item in numeric(value).items():
                out[f"{name}_{inner}"] = item
        elif isinstance(value, (int, float, np.floating, np.integer)) and not isinstance(value, bool):
            out[name] = float(value)
    return out


def show(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")


MODEL_FIGURES = ("jitter_ps", "bw_mhz", "pm_deg", "relock_us", "cold_start_us", "drift_relock_us")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true", help="go on to the loop bench after the block runs")
    args = parser.parse_args()
    if not args.loop and "BENCH_JOBS" not in os.environ:
        # the early oscillator-noise estimate holds two processes for most of the bench
        spice.set_jobs(4)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = spice.workdir()
    wall = time.time()
    spice.log(f"model bench at {corner}, {vdd} V{', then the loop' if args.loop else ''}")

    def blocks(point=None):
        if point is None:
            parameters = measure_blocks(folder, vdd, corner)
        else:
            parameters = loop_blocks(folder / "blocks", vdd, corner, *point)
        (Path(folder) / "parameters.json").write_text(json.dumps(parameters, indent=1))
        show(parameter_figures(parameters))
        spice.log(f"model: block runs done after {time.time() - wall:.0f} s")
        return parameters

    if args.loop:
        # the loop's transistor runs need no block figure until the comparison, so they start at once
        from benches import loop
        figures = numeric(loop.run(blocks))
    else:
        parameters = blocks()
        evaluate = getattr(model_module("model"), "evaluate", None)
        if evaluate is None:
            raise spice.SimulationError("the model package has no evaluate()")
        figures = numeric(evaluate(parameters))
        missing = [name for name in MODEL_FIGURES if name not in figures]
        if missing:
            raise spice.SimulationError(f"the model gave no {', '.join(missing)}")
    show(figures)
    spice.print_cpu()
    spice.log(f"model bench done after {time.time() - wall:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        spice.log(f"model bench failed: {error}")
        sys.exit(1)
