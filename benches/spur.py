"""Reference spur and static phase offset in lock"""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spice  # noqa: E402
from model import calibration, counts  # noqa: E402
from model.bands import BANDS  # noqa: E402
from osc_measure import oscillation_frequency, tuning_point  # noqa: E402
from phase import crossings  # noqa: E402
from spur_measure import (MeasureError, fundamental, mismatch_pct, search_zero,  # noqa: E402
                          spur_dbc)
from tank import fixture, kicked_transient  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
TARGET = 32 * F_REF

# oscillator runs
OSC_STEP = 5e-12
OSC_LENGTH = 16e-9
OSC_SETTLED = 6e-9
SPAN = 0.1
WINDOW = (0.45, 1.25)
BAND_STEP = 35e6
ROUNDS = 4

# lock runs
FIRST_EDGE = 4e-9
EDGE = 100e-12
SOURCE_OHMS = 100
# The charge of the second cycle after the start is within 0.01 fC of the third's (tt, sample 1).
SEARCH_CYCLES = 2
# Over the ten tt samples of one sign-off run, 3 cycles of settling and 4 of window read the spur
# within 0.08 dB of 5 and 8.
SETTLE_CYCLES = 3
FFT_CYCLES = 4
# the offset is corrected by the final run's residual charge, so the search may stop within a quarter ps
TOLERANCE_PS = 0.25
TRIES = 8
RESET_END = 1e-9
# Largest time step of the lock runs. A 4 ps step halved the time, but stopped with a time step
# too small at the DIV edge of a -10 ps skew.
MAX_STEP = 2e-12
CURRENT_SKEW = 2.2e-9
# pump current window after the second REF edge, or after the DIV edge CURRENT_SKEW before it
CURRENT_WINDOW = (0.8e-9, 1.8e-9)


def free_frequency(code, vctrl, folder):
    """Free-running frequency of one bank code at one VCTRL."""
    name = f"osc_{code}_{vctrl:.3f}".replace(".", "p")
    spice.run(kicked_transient(f"oscillator at code {code} and VCTRL {vctrl:.3f} V", vctrl, code,
                               ("tp", "tn"), OSC_STEP, OSC_LENGTH), "osc", folder / name)
    t, (tp, tn) = spice.read_wrdata(folder / name / "run.txt", 2)
    if t[-1] < 0.999 * OSC_LENGTH:
        raise spice.SimulationError(f"{name} stopped at {t[-1]:.3g} s")
    return oscillation_frequency(t, tp - tn, OSC_SETTLED)


def lock_point(corner, vdd, folder):
    """Bank code, lock VCTRL and oscillator gain from pairs of free-running transients."""
    table = BANDS.get(corner)
    if table is None:
        spice.log(f"spur: no band table for {corner}, starting from the tt lock point")
        table = BANDS["tt"]
    code = table["centre_code"]
    centre, _ = tuning_point(table["curve_vctrl"], table["curve_hz"], TARGET)
    for _ in range(ROUNDS):
        centre = float(np.clip(centre, WINDOW[0] + SPAN, WINDOW[1] - SPAN))
        points = (centre - SPAN, centre + SPAN)
        found = spice.parallel([lambda vctrl=vctrl: free_frequency(code, vctrl, folder) for vctrl in points])
        for vctrl, frequency in zip(points, found):
            spice.log(f"spur: code {code} at {vctrl:.3f} V runs at {frequency / 1e9:.5f} GHz")
        kv = (found[1] - found[0]) / (points[1] - points[0])
        if kv <= 0:
            raise spice.SimulationError(f"oscillator gain at code {code} is {kv / 1e6:.1f} MHz/V")
        lock = points[0] + (TARGET - found[0]) / kv
        if points[0] - SPAN / 2 <= lock <= points[1] + SPAN / 2:
            return code, lock, kv
        if not WINDOW[0] <= lock <= WINDOW[1]:
            move = int(np.round((TARGET - np.mean(found)) / BAND_STEP)) or int(np.sign(TARGET - np.mean(found)))
            code = int(np.clip(code + move, 0, 15))
            centre = 0.85
        else:
            centre = lock
    raise spice.SimulationError(f"no lock point found in {ROUNDS} rounds of the oscillator")


def pin_load(code, vctrl, folder):
    """Series R and C that match the oscillator's control pin at the reference frequency."""
    text = f"""oscillator control pin at code {code} and VCTRL {vctrl:.4f} V
{spice.header()}
{fixture(vctrl, code)}
.control
op
alter @vctl[acmag] = 1
ac lin 1 {F_REF:g} {F_REF:g}
let y = i(vctlprobe) / v(vcore)
let pin_g = real(y)
let pin_b = imag(y)
print pin_g pin_b
.endc
.end
"""
    found = spice.figures(spice.run(text, "pin", folder / "pin"))
    conductance, susceptance = spice.need(found, "pin_g", "pin_b")
    impedance = 1 / complex(conductance, susceptance)
    if impedance.real < 0 or impedance.imag >= 0:
        raise spice.SimulationError(f"control pin is not a lossy capacitance: {impedance:.4g} ohm")
    return impedance.real, -1 / (2 * np.pi * F_REF * impedance.imag)


def pump_code(code, vdd, folder):
    """Pump code that the logic's gain calibration takes, from counts at DAC taps 3 and 12."""
    taps = (calibration.LOW_TAP, calibration.HIGH_TAP)
    voltages = [counts.tap_voltage(tap, vdd) for tap in taps]
    frequencies = spice.parallel([lambda vctrl=vctrl: free_frequency(code, vctrl, folder) for vctrl in voltages])
    found = []
    for tap, vctrl, frequency in zip(taps, voltages, frequencies):
        found.append(counts.count(frequency, calibration.WINDOW, 32, F_REF))
        spice.log(f"spur: tap {tap} ({vctrl:.3f} V) runs at {frequency / 1e9:.5f} GHz, count {found[-1]}")
    difference = found[1] - found[0]
    return calibration.icp_code(difference), difference


def lock_deck(vdd, vlock, tap, load, skew, stop, hold, icp=4):
    """PFD, pump, filter, DAC and bias in the lock state, with DIV SKEW behind REF at the sources.

    With HOLD the pump output is tied to VLOCK so that the pump currents can
    be read; otherwise the tie is 1e15 ohm. Only parameter values change between
    runs, so every run of one sample draws the same mismatch.
    """
    taps = [(tap >> k) & 1 for k in range(4)]
    statics = {f"dac{k}": taps[k] for k in range(4)}
    statics.update({f"icp{k}": (icp >> k) & 1 for k in range(3)})
    statics.update({"cp_en": 1, "cp_hiz": 0,
                    "dac_en": 1, "dac_drive": 0, "bias_en": 1})
    controls = "\n".join(f"v{name} {name}_s 0 dc {level * vdd}\nr{name} {name}_s {name} 1k"
                         for name, level in statics.items())
    # The detector is cleared for the first nanosecond, as the logic clears it before releasing the
    # pump, so that no sample starts from a state that the operating point happened to pick.
    controls += (f"\nvpfd_rstn pfd_rstn_s 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + EDGE:g} {vdd})"
                 "\nrpfd_rstn pfd_rstn_s pfd_rstn 1k")
    start = FIRST_EDGE - EDGE / 2
    return f"""PFD, pump, filter and DAC in lock
{spice.header()}
.param skew={skew:.6e} rhold={1e-3 if hold else 1e15:g}
vsup vdd 0 {vdd}

* REF and DIV from identical drivers
vref refs 0 pulse(0 {vdd} {start:.6e} {EDGE:g} {EDGE:g} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})
rref refs ref {SOURCE_OHMS}
vdiv divs 0 pulse(0 {vdd} {{{start:.6e}+skew}} {EDGE:g} {EDGE:g} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})
rdiv divs div {SOURCE_OHMS}

* lock-state controls behind logic output impedance
{controls}

* detector, pump, filter, tracking DAC and bias
xpfd ref div pfd_rstn up upb dn dnb vdd 0 pfd
xcp up upb dn dnb out icp0 icp1 icp2 cp_en cp_hiz ibn_cp vdd 0 cp
vam out vcp 0
xlpf vcp vcz vctrl 0 lpf
xdac dac0 dac1 dac2 dac3 dac_en dac_drive vcz vctrl cmp ibn_dac vdd 0 dac
xbias bias_en ibp_vco ibn_div4 ibn_div2 ibn_c2c ibn_out ibn_cp ibn_dac vdd 0 bias

* bias outputs of the absent blocks
rt_ibp ibp_vco vdd 30k
rt_ib4 ibn_div4 0 30k
rt_ib2 ibn_div2 0 30k
rt_ibc ibn_c2c 0 30k
rt_ibo ibn_out 0 30k

* oscillator control pin at the reference frequency
rvco vctrl vpin {load[0]:.6g}
cvco vpin 0 {load[1]:.6g}

* estimated wires, as in pll_top
cw_vctrl vctrl 0 10f
cw_vcp vcp 0 5f
cw_vcz vcz 0 10f
cw_ibcp ibn_cp 0 20f
cw_ibd ibn_dac 0 20f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
ccmp cmp 0 5f

* tie for the pump current runs
rhold vcp hold {{rhold}}
vhold hold 0 {vlock:.6f}

.ic v(vcp)={vlock:.6f} v(vcz)={vlock:.6f} v(vctrl)={vlock:.6f} v(vpin)={vlock:.6f}
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {MAX_STEP:g}
wrdata lock.txt v(ref) v(div) v(vctrl) i(vam)
.endc
.end
"""


class Lock:
    """Runs of one mismatch sample in the lock state."""

    def __init__(self, vdd, vlock, tap, load, folder, icp):
        self.vdd, self.vlock, self.tap, self.load, self.folder = vdd, vlock, tap, load, folder
        self.icp = icp
        self.count = 0

    def run(self, skew, cycles, hold=False, name=None, stop=None):
        if name is None:
            self.count += 1
            name = f"lock_{self.count}"
        # run 0.4 ns past the last window, because the final time point can fall a rounding short of it
        stop = stop or FIRST_EDGE + (cycles + 0.55) * T_REF
        text = lock_deck(self.vdd, self.vlock, self.tap, self.load, skew, stop, hold, self.icp)
        spice.run(text, "lock", self.folder / name)
        t, columns = spice.read_wrdata(self.folder / name / "lock.txt", 4)
        if t[-1] < 0.999 * stop:
            raise spice.SimulationError(f"{name} stopped at {t[-1]:.3g} s")
        return t, columns

    def charges(self, skew, cycles, name=None, run=None):
        """Net pump charge in each of the first CYCLES REF cycles, each window centred on its REF edge.

        RUN, a (time, columns) pair of a run at SKEW at least CYCLES long, is read instead of a new run.
        """
        t, (_, _, _, current) = run if run is not None else self.run(skew, cycles, name=name)
        edges = FIRST_EDGE + T_REF * np.arange(1, cycles + 1)
        windows = [(t >= edge - T_REF / 2) & (t <= edge + T_REF / 2) for edge in edges]
        return np.array([np.trapezoid(current[window], t[window]) for window in windows])

    def pump_current(self, sign):
        """Up (SIGN 1) or down (SIGN -1) current with the pump output tied to the lock voltage."""
        # stop just past the up window, which ends later than the down one
        stop = FIRST_EDGE + T_REF + CURRENT_WINDOW[1] + 0.2e-9
        t, (_, _, _, current) = self.run(sign * CURRENT_SKEW, 1, hold=True, name=f"hold_{'up' if sign > 0 else 'down'}",
                                         stop=stop)
        edge = FIRST_EDGE + T_REF - (CURRENT_SKEW if sign < 0 else 0)
        window = (t >= edge + CURRENT_WINDOW[0]) & (t <= edge + CURRENT_WINDOW[1])
        if np.count_nonzero(window) < 20:
            raise spice.SimulationError("too few samples in the pump current window")
        return sign * float(np.mean(current[window]))


def main():
    # yield the cores to the model and loop benches
    spice.NICE = max(spice.NICE, 5)
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    folder = spice.workdir()
    wall = time.time()
    spice.log(f"spur bench at {corner}, {vdd} V, mismatch seed {seed}")

    # oscillator gain and lock point
    # the gain calibration's runs at the table's centre code go beside the lock point's runs,
    # and run again only where the lock point moves to another code
    table = BANDS.get(corner, BANDS["tt"])
    (code, vlock, kv), guess = spice.parallel([lambda: lock_point(corner, vdd, folder),
                                               lambda: pump_code(table["centre_code"], vdd, folder)])
    step = 0.06 * vdd / 1.8
    tap = int(np.clip(np.round((vlock - 0.4 * vdd / 1.8) / step), 0, 15))
    load = pin_load(code, vlock, folder)
    spice.log(f"spur: lock at code {code}, {vlock:.4f} V, {kv / 1e6:.1f} MHz/V, DAC tap {tap}, "
              f"pin load {load[0]:.0f} ohm and {load[1] * 1e15:.0f} fF")
    icp, difference = guess if code == table["centre_code"] else pump_code(code, vdd, folder)
    spice.log(f"spur: gain calibration difference {difference}, pump code {icp}")
    lock = Lock(vdd, vlock, tap, load, folder, icp)

    # pump currents of this sample, side by side with the search's first two skews
    starts = (0.0, -10e-12)
    iup, idn, *first = spice.parallel(
        [lambda: lock.pump_current(1), lambda: lock.pump_current(-1)]
        + [lambda skew=skew, index=index: lock.charges(skew, SEARCH_CYCLES, name=f"search_{index}")
           for index, skew in enumerate(starts)])
    spice.log(f"spur: up {iup * 1e6:.2f} uA, down {idn * 1e6:.2f} uA")
    ready = dict(zip(starts, first))

    # Skew of zero net charge. After the first two, each try runs as long as the ripple run, whose
    # first cycles are the same simulation, so the try that ends the search is the ripple run.
    cycles = SETTLE_CYCLES + FFT_CYCLES
    whole = {}

    def evaluate(skew):
        if skew in ready:
            charges = ready.pop(skew)
        else:
            whole[skew] = lock.run(skew, cycles)
            charges = lock.charges(skew, SEARCH_CYCLES, run=whole[skew])
        spice.log(f"spur: skew {skew * 1e12:+.3f} ps, charge per cycle "
                  + ", ".join(f"{q * 1e15:+.4f}" for q in charges) + " fC")
        return charges[-1]

    skew, tried = search_zero(evaluate, *starts, TOLERANCE_PS * 1e-12 * (iup + idn) / 2, TRIES)
    (s0, q0), (s1, q1) = sorted(tried[-2:])
    slope = (q1 - q0) / (s1 - s0)

    # ripple at the zero-charge skew
    t, (ref, div, vctrl, current) = whole[skew] if skew in whole else lock.run(skew, cycles)
    start = FIRST_EDGE + (SETTLE_CYCLES + 0.5) * T_REF
    stop = start + FFT_CYCLES * T_REF
    amplitude = fundamental(t, vctrl, F_REF, start, stop)
    window = (t >= start) & (t <= stop)
    residual = np.trapezoid(current[window], t[window]) / FFT_CYCLES
    ref_edges = crossings(t, ref, vdd / 2)
    div_edges = crossings(t, div, vdd / 2)
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    if ref_edges.size != FFT_CYCLES or div_edges.size < FFT_CYCLES:
        raise spice.SimulationError(f"found {ref_edges.size} REF and {div_edges.size} DIV edges "
                                    f"in {FFT_CYCLES} cycles")

    # pair each REF edge with its nearest DIV edge, because a window edge can fall on a DIV edge
    nearest = div_edges[np.abs(div_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
    if np.any(np.abs(nearest - ref_edges) > T_REF / 4):
        raise spice.SimulationError("a REF edge has no DIV edge within a quarter cycle")
    pins = float(np.mean(nearest - ref_edges))
    offset = pins - residual / slope
    spur = spur_dbc(kv, amplitude, F_REF)
    spice.log(f"spur: {len(tried)} tries, residual {residual * 1e15:+.4f} fC a cycle, "
              f"{time.time() - wall:.0f} s in all")

    print(f"spur_dbc = {spur:.3f}")
    print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"kv_mhz_v = {kv / 1e6:.2f}")
    print(f"bank_code = {code}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"dac_code = {tap}")
    print(f"vctrl_load_ff = {load[1] * 1e15:.1f}")
    print(f"vctrl_load_ohm = {load[0]:.1f}")
    print(f"iup_ua = {iup * 1e6:.3f}")
    print(f"idn_ua = {idn * 1e6:.3f}")
    print(f"cp_mismatch_pct = {mismatch_pct(iup, idn):.3f}")
    print(f"charge_gain_fc_per_ps = {slope * 1e3:.4f}")
    print(f"residual_fc = {residual * 1e15:.4f}")
    print(f"search_tries = {len(tried)}")
    print(f"icp_code = {icp}")
    print(f"gain_difference = {difference}")
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, ValueError) as error:
        spice.log(f"spur: {error}")
        sys.exit(1)
