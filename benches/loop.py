#!/usr/bin/env python3
"""Closed-loop bench"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import phase, spice  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
RATIO = 32
F_TARGET = RATIO * F_REF
PRESET_LIMIT_MHZ = 2.0
STEP_PS = 400.0
FREE_PERIODS = 3
CHECK_CYCLES = 10
CHECK_LEAD_PS = 100.0

OSCILLATOR = ("xcoil", "xcore", "xsource")
DIVIDERS = ("xdiv4", "xdiv2", "xc2c", "xdiv8")

# Nets left without a driver when a group is replaced. Floating nets stall the
# operating point and cost many Newton iterations a step, so each gets a load.
TERMINATIONS = {
    "osc": ["rt_ibp ibp_vco VDD 30k"],
    "div": ["rt_d4p d4p VSS 100k", "rt_d4n d4n VSS 100k", "rt_d2p d2p VSS 100k", "rt_d2n d2n VSS 100k",
            "rt_clk clk1g VSS 100k", "rt_ib4 ibn_div4 VSS 30k", "rt_ib2 ibn_div2 VSS 30k",
            "rt_ibc ibn_c2c VSS 30k"],
    "out": ["rt_tp tp VSS 100k", "rt_tn tn VSS 100k", "rt_ibo ibn_out VSS 30k",
            "rt_outp OUTP VSS 100k", "rt_outn OUTN VSS 100k"],
}


def top_netlist(standin, fit=None):
    """pll_top with stand-in instance lines swapped in by name."""
    lines = (ROOT / "ip" / "pll_top.sp").read_text().splitlines()
    drop, extra = set(), []
    if standin in ("osc", "oscdiv"):
        drop.update(OSCILLATOR)
        extra += TERMINATIONS["osc"]
    if standin in ("div", "oscdiv"):
        drop.update(DIVIDERS)
        extra += TERMINATIONS["div"]
    if standin == "oscdiv":
        drop.add("xout")
        extra += TERMINATIONS["out"]
        extra.append(f"xoscdiv VCTRL div VDD VSS oscdiv_behav f0={fit['f0']:.6e} kv={fit['kv']:.6e} "
                     f"v0={fit['v0']:.6f} phase0={fit.get('phase0', 0.0):.6f}")
    if standin == "osc":
        extra.append(f"xosc tp tn VCTRL VDD VSS osc_behav f0={fit['f0']:.6e} kv={fit['kv']:.6e} v0={fit['v0']:.6f}")
    if standin == "div":
        extra.append("xdivb tp tn div VDD VSS div_behav ratio=32")
    kept = [line for line in lines if not line.split() or line.split()[0].lower() not in drop]
    if extra:
        end = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
        kept[end:end] = ["* stand-ins"] + extra
    return "\n".join(kept) + "\n"


def pwl_step(low, high, moment, edge=100e-12):
    if moment is None:
        return f"dc {low}"
    return f"pwl(0 {low} {moment:.6e} {low} {moment + edge:.6e} {high})"


def deck(title, top, vdd, code, vctrl, stop, step, release_div, ref_first, release_pfd, save, method="trap"):
    """One transient of the loop; the PFD and pump stay held while RELEASE_PFD is None."""
    bits = [(code >> k) & 1 for k in range(4)]
    tap = int(np.clip(round((vctrl - 0.4) / 0.06), 0, 15))
    taps = [(tap >> k) & 1 for k in range(4)]
    icp = [0, 0, 1]
    lines = [
        f"* {title}",
        spice.header(),
        f".include {ROOT / 'models' / 'standins.sp'}",
        f".include {top}",
        f".param vdd={vdd}",
        "vsup vdd 0 {vdd}",
    ]

    # reference behind its driver's impedance, its edge centred on REF_FIRST
    lines.append(f"vref refs 0 pulse(0 {{vdd}} {(ref_first - 50e-12) % T_REF:.6e} 100p 100p "
                 f"{T_REF / 2 - 100e-12:.6e} {T_REF:.6e})")
    lines.append("rref refs ref 100")

    # lock-state controls behind logic output impedance
    statics = {f"bank{k}": bits[k] for k in range(4)}
    statics.update({f"dac{k}": taps[k] for k in range(4)})
    statics.update({f"icp{k}": icp[k] for k in range(3)})
    statics.update({"dac_en": 1, "dac_drive": 0, "cp_en": 1, "vco_en": 1, "bias_en": 1})
    for name, level in statics.items():
        lines.append(f"v{name} {name}_s 0 dc {level * vdd}")
        lines.append(f"r{name} {name}_s {name} 1k")

    # wake sequence: divider release, then PFD and pump on a falling REF edge
    lines.append(f"vdiv_rstn div_rstn_s 0 {pwl_step(0, vdd, release_div)}")
    lines.append("rdiv_rstn div_rstn_s div_rstn 1k")
    lines.append(f"vpfd_rstn pfd_rstn_s 0 {pwl_step(0, vdd, release_pfd)}")
    lines.append("rpfd_rstn pfd_rstn_s pfd_rstn 1k")
    lines.append(f"vcp_hiz cp_hiz_s 0 {pwl_step(vdd, 0, release_pfd)}")
    lines.append("rcp_hiz cp_hiz_s cp_hiz 1k")

    lines += [
        "xpll ref outp outn bank0 bank1 bank2 bank3 dac0 dac1 dac2 dac3 dac_en dac_drive",
        "+ icp0 icp1 icp2 cp_en cp_hiz pfd_rstn vco_en div_rstn bias_en cmp div vctrl vdd 0 pll_top",
        "xspine outp outn 0 spine_load",
        "ccmp cmp 0 5f",
        f".ic v(xpll.vcp)={vctrl} v(xpll.vcz)={vctrl} v(vctrl)={vctrl}",
        ".ic v(xpll.tp)=0.65 v(xpll.tn)=0.55",
        f".options method={method} klu",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f".save {save}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {title}.txt {save}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def free_run(args, code, vctrl, tag):
    """Whole transistor deck with the pump held; frequency from the first DIV periods."""
    release = args.release_div_ns * 1e-9
    stop = release + (FREE_PERIODS + 1.5) * T_REF
    name = f"free_{tag}"
    text = deck(name, args.transistor_top, args.vdd, code, vctrl, stop, args.step_ps * 1e-12, release,
                1e-9, None, "v(div)")
    spice.run(text, name, args.dir)
    t, (div,) = spice.read_wrdata(Path(args.dir) / f"{name}.txt", 1)
    edges = phase.crossings(t, div, args.vdd / 2, rising=True)
    edges = edges[edges > release]
    if edges.size < FREE_PERIODS + 1:
        raise spice.SimulationError(f"{name}: only {edges.size} DIV edges after release")
    frequency = RATIO / np.mean(phase.periods(edges[:FREE_PERIODS + 1]))
    spice.log(f"free run code {code}, VCTRL {vctrl:.4f} V: {frequency / 1e9:.5f} GHz")
    return frequency, edges


def preset(args):
    """Bank code and VCTRL for 4.000 GHz from free runs of the same deck at the same step."""
    code, v_mid = args.code, 0.85
    tried = {}
    for _ in range(6):
        f_mid, _ = free_run(args, code, v_mid, f"c{code}_mid")
        tried[code] = f_mid
        move = int(np.round((F_TARGET - f_mid) / (args.band_mhz * 1e6)))
        if move == 0 or not 0 <= code + move <= 15 or code + move in tried:
            break
        code += move
    f_mid = tried[code]
    v_side = 1.0 if f_mid < F_TARGET else 0.7
    f_side, _ = free_run(args, code, v_side, f"c{code}_side")
    kv = (f_side - f_mid) / (v_side - v_mid)
    if kv <= 0:
        raise spice.SimulationError(f"oscillator gain not positive at code {code}: {kv / 1e6:.1f} MHz/V")

    vctrl = v_mid + (F_TARGET - f_mid) / kv
    for attempt in range(3):
        if not 0.3 <= vctrl <= 1.4:
            raise spice.SimulationError(f"preset VCTRL {vctrl:.3f} V is outside the window at code {code}")
        frequency, edges = free_run(args, code, vctrl, f"c{code}_v{attempt}")
        error = frequency - F_TARGET
        if abs(error) < 0.3e6:
            break
        vctrl -= error / kv
    spice.log(f"preset: code {code}, VCTRL {vctrl:.4f} V, free-run error {error / 1e6:+.3f} MHz, "
              f"gain {kv / 1e6:.1f} MHz/V")
    return {"code": code, "vctrl": vctrl, "frequency": frequency, "error": error, "edges": edges, "kv": kv}


def settling_run(args, start, standin="oscdiv"):
    """Settling from a 400 ps phase step, with stand-ins fitted to the transistor free runs."""
    fit = {"f0": start["frequency"], "kv": start["kv"], "v0": start["vctrl"], "phase0": 0.0}
    top = Path(args.dir) / f"pll_top_{standin}.sp"
    top.write_text(top_netlist(standin, fit))
    if standin == "oscdiv":
        # the stand-in's DIV rises at every multiple of the REF period
        first_div, step, method, release_div = 3 * T_REF, args.settle_step_ps, "gear", 1e-9
    else:
        release_div = args.release_div_ns * 1e-9
        name = f"free_{standin}"
        text = deck(name, top, args.vdd, start["code"], start["vctrl"], release_div + 5.5 * T_REF,
                    args.step_ps * 1e-12, release_div, 1e-9, None, "v(div)")
        spice.run(text, name, args.dir)
        t, (div,) = spice.read_wrdata(Path(args.dir) / f"{name}.txt", 1)
        edges = phase.crossings(t, div, args.vdd / 2)
        first_div = edges[phase.first_after(edges, release_div) + FREE_PERIODS]
        step, method = args.step_ps, "trap"
    ref_first = first_div - STEP_PS * 1e-12
    release = ref_first - T_REF / 2
    stop = ref_first + args.settle_us * 1e-6
    name = f"settle_{standin}"
    text = deck(name, top, args.vdd, start["code"], start["vctrl"], stop, step * 1e-12,
                release_div, ref_first, release, "v(ref) v(div) v(vctrl)", method=method)
    wall = time.time()
    spice.run(text, name, args.dir, timeout=args.timeout_s)
    spice.log(f"settling run with stand-in {standin}: {time.time() - wall:.0f} s")
    t, (ref, div, vctrl) = spice.read_wrdata(Path(args.dir) / f"{name}.txt", 3)

    # pair REF and DIV edges at the PFD inputs
    ref_edges = phase.crossings(t, ref, args.vdd / 2)
    div_edges = phase.crossings(t, div, args.vdd / 2)
    first_ref = phase.first_after(ref_edges, release)
    first = phase.first_after(div_edges, release)
    ref_times, errors = phase.phase_errors(ref_edges, div_edges, first_ref, first)
    control = np.interp(ref_times, t, vctrl)
    np.savetxt(Path(args.dir) / f"phase_error_{standin}.txt", np.column_stack([ref_times, errors, control]),
               header=f"settling run, stand-in {standin}: REF edge (s), DIV minus REF (s), VCTRL (V)")
    settle = phase.settling_time(ref_times, errors, 50e-12)
    return {
        "initial_ps": errors[0] * 1e12,
        "lock_ps": phase.lock_error(errors, 20) * 1e12,
        "offset_ps": float(np.mean(errors[-20:])) * 1e12,
        "settle_us": (settle - ref_times[0]) * 1e6 if settle is not None else -1.0,
        "cycles": errors.size,
    }


def check_run(args, start):
    """Ten REF cycles on the whole transistor deck, started in lock with REF slightly early."""
    release_div = args.release_div_ns * 1e-9
    ref_first = start["edges"][FREE_PERIODS] - CHECK_LEAD_PS * 1e-12
    release = ref_first - T_REF / 2
    stop = ref_first + (CHECK_CYCLES - 0.5) * T_REF
    name = "check"
    text = deck(name, args.transistor_top, args.vdd, start["code"], start["vctrl"], stop, args.step_ps * 1e-12,
                release_div, ref_first, release, "v(ref) v(div) v(vctrl) v(xpll.tp) v(xpll.tn) vsup#branch")
    wall = time.time()
    spice.run(text, name, args.dir, timeout=args.timeout_s)
    spice.log(f"transistor check run: {time.time() - wall:.0f} s")
    t, (ref, div, vctrl, tp, tn, supply) = spice.read_wrdata(Path(args.dir) / f"{name}.txt", 6)

    # DIV edges in the window and tank cycles between them
    ref_edges = phase.crossings(t, ref, args.vdd / 2)
    div_edges = phase.crossings(t, div, args.vdd / 2)
    tank_edges = phase.crossings(t, tp - tn, 0.0)
    first_ref = phase.first_after(ref_edges, release)
    window = (div_edges > ref_edges[first_ref] - T_REF / 2) & (div_edges < stop)
    counts = [np.count_nonzero((tank_edges > a) & (tank_edges <= b))
              for a, b in zip(div_edges[window][:-1], div_edges[window][1:])]
    first_div = phase.first_after(div_edges, ref_edges[first_ref] - T_REF / 2)
    _, errors = phase.phase_errors(ref_edges, div_edges, first_ref, first_div)

    # pump correction: REF leads, so VCTRL must rise
    before = np.mean(vctrl[(t > release - 2e-9) & (t < release)])
    after = np.mean(vctrl[t > stop - T_REF])
    power = average_power(t, supply, args.vdd, stop - 4 * T_REF, stop)
    return {
        "div_edges": int(np.count_nonzero(window)),
        "ratio_min": min(counts) if counts else 0,
        "ratio_max": max(counts) if counts else 0,
        "initial_ps": errors[0] * 1e12,
        "rise_mv": (after - before) * 1e3,
        "power_mw": power * 1e3,
    }


def average_power(t, current, vdd, start, stop):
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 10:
        raise spice.SimulationError("too few samples for the power window")
    charge = np.trapezoid(current[window], t[window])
    return -charge * vdd / (t[window][-1] - t[window][0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=9, help="first bank code of the free-run search")
    parser.add_argument("--band-mhz", type=float, default=44.0, help="expected band step for the search")
    parser.add_argument("--step-ps", type=float, default=5.0)
    parser.add_argument("--settle-step-ps", type=float, default=20.0)
    parser.add_argument("--release-div-ns", type=float, default=20.0)
    parser.add_argument("--settle-us", type=float, default=float(os.environ.get("LOOP_SETTLE_US", 1.6)))
    parser.add_argument("--preset", type=float, nargs=3, metavar=("CODE", "VCTRL", "KV_MHZ_V"),
                        help="skip the search: one free run at this code and VCTRL, with this gain")
    parser.add_argument("--only", choices=["settle", "check"], default=os.environ.get("LOOP_ONLY"),
                        help="run one of the two loop runs")
    parser.add_argument("--standin", choices=["oscdiv", "osc", "div", "none"],
                        default=os.environ.get("LOOP_STANDIN", "oscdiv"),
                        help="what replaces transistors in the settling run")
    parser.add_argument("--timeout-s", type=float, default=3300)
    args = parser.parse_args()
    args.vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    args.dir = str(spice.workdir())
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    spice.log(f"loop bench at {corner}, {args.vdd} V")

    args.transistor_top = Path(args.dir) / "pll_top_run.sp"
    args.transistor_top.write_text(top_netlist("none"))

    if args.preset:
        code, vctrl, kv = int(args.preset[0]), args.preset[1], args.preset[2] * 1e6
        frequency, edges = free_run(args, code, vctrl, f"c{code}_given")
        start = {"code": code, "vctrl": vctrl, "frequency": frequency, "error": frequency - F_TARGET,
                 "edges": edges, "kv": kv}
    else:
        start = preset(args)
    empty_settle = {"initial_ps": 0.0, "lock_ps": -1.0, "offset_ps": 0.0, "settle_us": -1.0, "cycles": 0}
    empty_check = {"div_edges": 0, "ratio_min": 0, "ratio_max": 0, "initial_ps": 0.0, "rise_mv": 0.0,
                   "power_mw": -1.0}
    settle = settling_run(args, start, args.standin) if args.only != "check" else empty_settle
    check = check_run(args, start) if args.only != "settle" else empty_check
    spice.log(f"settling: initial {settle['initial_ps']:.1f} ps over {settle['cycles']} cycles; "
              f"check: {check['div_edges']} DIV edges, {check['ratio_min']} to {check['ratio_max']} "
              f"tank cycles each, VCTRL {check['rise_mv']:+.1f} mV")

    print(f"free_error_mhz = {start['error'] / 1e6:.4f}")
    print(f"bank_code = {start['code']}")
    print(f"vctrl_preset_v = {start['vctrl']:.4f}")
    print(f"kv_mhz_v = {start['kv'] / 1e6:.2f}")
    print(f"initial_error_ps = {settle['initial_ps']:.2f}")
    print(f"static_offset_ps = {settle['offset_ps']:.2f}")
    print(f"settle_us = {settle['settle_us']:.4f}")
    print(f"lock_error_ps = {settle['lock_ps']:.2f}")
    print(f"check_div_edges = {check['div_edges']}")
    print(f"check_ratio_min = {check['ratio_min']}")
    print(f"check_ratio_max = {check['ratio_max']}")
    print(f"check_initial_ps = {check['initial_ps']:.2f}")
    print(f"check_vctrl_rise_mv = {check['rise_mv']:.3f}")
    print(f"power_mw = {check['power_mw']:.3f}")

    failures = []
    if abs(start["error"]) > PRESET_LIMIT_MHZ * 1e6:
        failures.append(f"free-run preset {start['error'] / 1e6:+.2f} MHz from target")
    if not check["ratio_min"] == check["ratio_max"] == RATIO:
        failures.append(f"DIV periods hold {check['ratio_min']} to {check['ratio_max']} tank cycles")
    if check["div_edges"] < CHECK_CYCLES - 1:
        failures.append(f"only {check['div_edges']} DIV edges in {CHECK_CYCLES} REF cycles")
    if check["rise_mv"] <= 0:
        failures.append("pump correction has the wrong sign")
    for failure in failures:
        spice.log(f"loop bench check failed: {failure}")
    if args.only or args.standin != "oscdiv":
        spice.log("a development variant of the loop bench was run: this is not a sign-off run")
        return 4
    return 3 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, phase.WaveformError) as error:
        spice.log(f"loop bench failed: {error}")
        sys.exit(2)
