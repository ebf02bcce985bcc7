#!/usr/bin/env python3
"""Standby supply current"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import loop, phase, spice  # noqa: E402

T_REF = loop.T_REF
WINDOW = 8
SETTLE_TOLERANCE = 0.02
SETTLE_FLOOR_UA = 0.02

# Standby row of the enable table, as fractions of VDD
STANDBY = {"bias_en": 0, "vco_en": 0, "div_rstn": 0, "pfd_rstn": 0, "cp_en": 0, "cp_hiz": 1,
           "dac_en": 0, "dac_drive": 0, "trk_bypass": 0}


def hold_levels(text, levels, vdd):
    """Set each named control source of a loop deck to a fixed level."""
    for name, level in levels.items():
        pattern = re.compile(rf"^(v{name} {name}_s 0) .*$", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1> dc {level * vdd}", text)
        if count != 1:
            raise spice.SimulationError(f"control source v{name} found {count} times in the loop deck")
    return text


def drop_tank_start(text):
    """Remove the tank's start-up condition, because the oscillator stays off in standby."""
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".ic v(xpll.tp)")) + "\n"


def mean_current(t, current, start, stop):
    """Mean of CURRENT over START to STOP by the trapezoid rule, with the window checked against the record."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape:
        raise spice.SimulationError("time and current must be equal one-dimensional vectors")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(current)):
        raise spice.SimulationError("current record holds a non-finite sample")
    if stop <= start:
        raise spice.SimulationError(f"empty averaging window {start:.4g} to {stop:.4g} s")
    if t.size < 2 or start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise spice.SimulationError(f"averaging window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 10:
        raise spice.SimulationError("too few samples in the averaging window")

    # add the window ends by interpolation so that a whole number of cycles is taken
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]])
    return float(np.trapezoid(values, times) / (stop - start))


def settled(last, previous, tolerance=SETTLE_TOLERANCE, floor=SETTLE_FLOOR_UA):
    """True when two successive window means agree within TOLERANCE of the larger, or within FLOOR."""
    return abs(last - previous) <= max(tolerance * max(abs(last), abs(previous)), floor)


def run_sources(args):
    """Whole pll_top with the standby row driven from sources behind 1 kohm."""
    top = Path(args.dir) / "pll_top_run.sp"
    top.write_text(loop.top_netlist("none"))
    stop = (args.cycles + 0.25) * T_REF
    name = "standby"
    state = {"code": args.code, "icp": 4, "vctrl": args.vctrl}
    text = loop.deck(name, top, args.vdd, state, stop, args.step_ps * 1e-12, None, T_REF / 4, None,
                     "v(ref) v(div) v(vctrl) vsup#branch")
    text = drop_tank_start(hold_levels(text, STANDBY, args.vdd))
    wall = time.time()
    spice.run(text, name, args.dir, timeout=args.timeout_s)
    spice.log(f"standby transient, controls from sources: {time.time() - wall:.0f} s")
    t, (ref, div, vctrl, supply) = spice.read_wrdata(Path(args.dir) / f"{name}.txt", 4)
    return t, ref, div, vctrl, supply, stop


def measure(args, t, ref, div, vctrl, supply, stop):
    """Mean current over the last whole REF cycles, checked against the window before it."""
    end = stop - 0.25 * T_REF
    last = -mean_current(t, supply, end - WINDOW * T_REF, end) * 1e6
    previous = -mean_current(t, supply, end - 2 * WINDOW * T_REF, end - WINDOW * T_REF) * 1e6

    # confirm REF toggled and DIV stayed still through both windows
    start = end - 2 * WINDOW * T_REF
    ref_edges = phase.crossings(t, ref, args.vdd / 2)
    ref_count = int(np.count_nonzero((ref_edges > start) & (ref_edges < end)))
    div_count = int(np.count_nonzero((phase.crossings(t, div, args.vdd / 2) > start)))
    return {"current_ua": last, "previous_ua": previous, "ref_edges": ref_count, "div_edges": div_count,
            "vctrl_v": float(vctrl[-1])}


def main():
    # yield the cores to the model and loop benches
    spice.NICE = max(spice.NICE, 5)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=9, help="bank code held through standby")
    parser.add_argument("--vctrl", type=float, default=0.85, help="VCTRL held on the filter at entry")
    parser.add_argument("--cycles", type=int, default=24, help="REF cycles in the transient")
    parser.add_argument("--step-ps", type=float, default=20.0)
    parser.add_argument("--timeout-s", type=float, default=1800)
    args = parser.parse_args()
    args.vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    args.dir = str(spice.workdir())
    if args.cycles < 2 * WINDOW + 2:
        raise spice.SimulationError(f"{args.cycles} REF cycles leave no room for two {WINDOW}-cycle windows")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    spice.log(f"standby bench at {corner}, {args.vdd} V, bank code {args.code}, VCTRL {args.vctrl} V")

    found = measure(args, *run_sources(args))
    spice.log(f"supply current {found['current_ua']:.4f} uA over the last {WINDOW} REF cycles, "
              f"{found['previous_ua']:.4f} uA over the {WINDOW} before, {found['ref_edges']} REF edges, "
              f"{found['div_edges']} DIV edges")

    print(f"current_ua = {found['current_ua']:.4f}")
    print(f"current_previous_ua = {found['previous_ua']:.4f}")
    print(f"vctrl_end_v = {found['vctrl_v']:.4f}")
    spice.print_cpu()

    failures = []
    if not settled(found["current_ua"], found["previous_ua"]):
        failures.append("the supply current had not settled")
    if found["ref_edges"] != 2 * WINDOW:
        failures.append(f"{found['ref_edges']} REF rising edges in {2 * WINDOW} cycles")
    if found["div_edges"]:
        failures.append(f"DIV moved {found['div_edges']} times in standby")
    for failure in failures:
        spice.log(f"standby bench check failed: {failure}")
    return 3 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, phase.WaveformError) as error:
        spice.log(f"standby bench failed: {error}")
        sys.exit(2)
