#!/usr/bin/env python3
"""Closed-loop bench"""
import argparse
import json
import os
import re
import resource
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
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
MID_VCTRL = 0.85
SETTLE_US = 2.2
WINDOW = (0.3, 1.4)
# The first DIV edge of a free run that the check run's REF follows. The oscillator starts settled,
# so the check run need not wait for the three periods that the free run's frequency is read over.
CHECK_EDGE = 1
# A free run ends this many DIV periods after the release: div8's first edge comes up to a period
# and a half after it, and the frequency is read over the FREE_PERIODS periods that follow.
FREE_SPAN = FREE_PERIODS + 2.0

# logic ports, MSB first, as the cosimulation wrapper packs them
LOGIC_INPUTS = (["ref", "rst_n", "standby"] + [f"reg_addr{k}" for k in range(3, -1, -1)]
                + [f"reg_wdata{k}" for k in range(7, -1, -1)] + ["reg_we", "cmp", "div"])
# REG_RDATA keeps three STATUS bits: TRK_LIMIT, IN_STANDBY and LOL
LOGIC_OUTPUTS = (["reg_rdata6", "reg_rdata4", "reg_rdata1", "lock", "cal_fail"]
                 + [f"bank{k}" for k in range(3, -1, -1)] + [f"dac{k}" for k in range(3, -1, -1)]
                 + ["dac_en", "dac_drive"] + [f"icp{k}" for k in range(2, -1, -1)]
                 + ["cp_en", "cp_hiz", "pfd_rstn", "vco_en", "div_rstn", "bias_en"]
                 + [f"trk{k}" for k in range(6, -1, -1)] + ["trk_bypass"])
LOGIC_DRIVEN = set(LOGIC_OUTPUTS[5:])
STATUS, CTRL, BANK, DAC, ICP = 1, 0, 2, 3, 4
CTRL_PRESET = 0b111101
RESET_CYCLES = 2
FIRST_WRITE = 6
PREROLL_CYCLES = 160
# mid-code of the 7-bit tracking DAC, as benches/tank.py drives it; that module is imported only in
# fixture_text(), because it puts benches/ first on the path, where benches/model.py would shadow the model package
TRK_MID = 64

# The first lock window is never exact because div8 is released one REF cycle into it, so
# LOCK needs one window more than LOCKCFG (4 after reset). The logic run lasts that long.
LOCK_WINDOW_CYCLES = 64
LOCKCFG_RESET = 4
LOCK_CYCLES = (LOCKCFG_RESET + 1) * LOCK_WINDOW_CYCLES + 16

OSCILLATOR = ("xcoil", "xcore", "xsource")
DIVIDERS = ("xdiv4", "xdiv2", "xc2c", "xdiv8")

# Nets left without a driver when a group is replaced. Floating nets stall the
# operating point and cost many Newton iterations a step, so each gets a load.
TERMINATIONS = {
    "osc": ["rt_ibp ibp_vco VDD 30k", "rt_vtrk vtrk VSS 1meg"],
    "div": ["rt_d4p d4p VSS 100k", "rt_d4n d4n VSS 100k", "rt_d2p d2p VSS 100k", "rt_d2n d2n VSS 100k",
            "rt_clk clk1g VSS 100k", "rt_ib4 ibn_div4 VSS 30k", "rt_ib2 ibn_div2 VSS 30k",
            "rt_ibc ibn_c2c VSS 30k"],
    "out": ["rt_tp tp VSS 100k", "rt_tn tn VSS 100k", "rt_ibo ibn_out VSS 30k",
            "rt_outp OUTP VSS 100k", "rt_outn OUTN VSS 100k"],
}


class LoopCheckError(spice.SimulationError):
    pass


# tuning fit and pump code

def tuning_fit(points):
    """Quadratic f(v) through the free-run points, as (a, b, c) of a v^2 + b v + c."""
    points = sorted(points)
    volts = np.array([v for v, _ in points], dtype=float)
    hz = np.array([f for _, f in points], dtype=float)
    if volts.size < 3 or np.unique(volts).size != volts.size:
        raise spice.SimulationError(f"need three free runs at distinct VCTRL for the tuning fit, got {volts}")
    if not np.all(np.isfinite(hz)) or np.any(np.diff(hz) <= 0):
        raise spice.SimulationError("free-run frequencies do not rise with VCTRL: "
                                    + ", ".join(f"{v:.3f} V {f / 1e9:.5f} GHz" for v, f in points))
    return tuple(np.polyfit(volts, hz, 2)) if volts.size > 3 else tuple(np.linalg.solve(
        np.vander(volts, 3), hz))


def fit_slope(fit, vctrl):
    a, b, _ = fit
    return 2 * a * vctrl + b


def fit_vctrl(fit, frequency, window=WINDOW):
    """VCTRL where the fit gives FREQUENCY, on its rising branch inside WINDOW."""
    a, b, c = fit
    roots = np.roots([a, b, c - frequency]) if abs(a) > 0 else np.array([(frequency - c) / b])
    found = [r.real for r in np.atleast_1d(roots)
             if abs(r.imag) < 1e-9 and window[0] <= r.real <= window[1] and fit_slope(fit, r.real) > 0]
    if not found:
        raise spice.SimulationError(f"no VCTRL in {window[0]} to {window[1]} V reaches "
                                    f"{frequency / 1e9:.4f} GHz on the fitted tuning curve")
    return float(min(found, key=lambda v: abs(v - MID_VCTRL)))


def pump_code(f_low, f_high):
    """Counts at the two calibration taps and the pump code that the logic's table gives."""
    from model import calibration, counts
    low = counts.count(f_low, calibration.WINDOW, RATIO, F_REF)
    high = counts.count(f_high, calibration.WINDOW, RATIO, F_REF)
    return {"count_low": low, "count_high": high, "difference": high - low,
            "code": calibration.icp_code(high - low)}


# settled oscillator

# The core's wells, its coupling nodes and the bank's plates are biased through tens of kohm and
# settle over about 400 ns once the tank swings (note on the settling of the free-running
# oscillator), and the free runs read the frequency within 50 ns of the start. The oscillator with
# its bias and loads alone runs about seven times faster than the loop deck, so one run of it at
# each searched bank code, at the gain calibration's low tap, then mid VCTRL, then its high tap,
# gives the search its three settled frequencies and each slow net's change with VCTRL.
# VCTRL climbs from the low tap through mid to the high tap, so that each step is a quarter volt;
# after the step from the low to the high tap the frequency was still 0.5 to 0.8 MHz from its end
# 150 ns later (tt and ss_hot), and after each quarter-volt step it settles in 200 ns.
PLATEAUS = (300e-9, 200e-9, 200e-9)
LOW, MID, HIGH = range(3)
# The slow nets of the plateaus after the first are not settled: the varactor's gate, behind 31 kohm,
# and the tracking varactor's floating gate, behind 50 kohm, move for hundreds of ns after a step of
# VCTRL. So the fixture runs again from its kick, held at the search's 4 GHz point, and the loop
# deck's runs start from its slow nets; at 450 ns its frequency moved by under 0.03 MHz over its
# last 24 ns (tt, ss_hot, ff_cold).
LOCK_RUN = 450e-9
# A start from the settled means still moves: each net on the varactors' and plates' nonlinear
# capacitance jumps when the swing starts. Short runs from the start read the jumps over
# PROBE_WINDOW, and the start is moved against them PROBES times.
PROBE_WINDOW = (3e-9, 8e-9)
PROBES = 3
PLATEAU_EDGE = 1e-9
# tank cycles read at the end of each plateau, and the two halves compared for what still moves
SETTLED_CYCLES = 96
# nets coupled to one side of the tank: the varactors' coupling nodes and the bank's plates
TANK_SIDE = re.compile(r"\.(?:vm|vtg|vtf|f|g)([pn])\d*$")
# nets of the core and the source that charge through resistors or followers, by their cell's instance
SLOW_NETS = {
    "vco_core": ("xcore", re.compile(r"(vwell|vbody|vdiv|vmp|vmn|vgate|vtf|vtg|vfoot|vjunc|pref|fp|fn|gp|gn)\w*")),
    "vco_source": ("xsource", re.compile(r"(gate|middle|line\d+)")),
    # the dividers' bias and common-mode levels settle over tens of ns too, and set DIV's delay
    "cml_div2_4g": ("xdiv4", re.compile(r"\w+")),
    "cml_div2_2g": ("xdiv2", re.compile(r"\w+")),
}
# the dividers' outputs, at the top of the fixture and of pll_top alike
SLOW_TOP = ("ct", "d4p", "d4n", "d2p", "d2n")


def subckt_nets(text, cell):
    """Internal net names of subcircuit CELL in netlist TEXT, lower case."""
    nets, ports, inside = set(), set(), False
    for raw in text.lower().splitlines():
        tokens = raw.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            if inside:
                ports = {t for t in tokens[2:] if "=" not in t}
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if inside and tokens[0][0] in "xm":
            # nodes, then the subcircuit or model name, then parameters
            nodes = [t for t in tokens[1:] if "=" not in t]
            nets.update(nodes[:-1])
        elif inside and tokens[0][0] in "rclvi":
            nets.update(tokens[1:3])
    return nets - ports


def slow_nets(text):
    """Nets that the settled start sets, as paths below the oscillator's fixture."""
    found = list(SLOW_TOP)
    for cell, (instance, pattern) in SLOW_NETS.items():
        nets = sorted(n for n in subckt_nets(text, cell) if pattern.fullmatch(n))
        if not nets:
            raise spice.SimulationError(f"no slow net of {cell} in the netlist")
        found += [f"{instance}.{net}" for net in nets]
    return found


def plateau_levels(vdd):
    """VCTRL of each plateau of the search's run: the gain calibration's low tap, mid, and its high tap."""
    from model import calibration
    return (tap_voltage(calibration.LOW_TAP, vdd), MID_VCTRL, tap_voltage(calibration.HIGH_TAP, vdd))


def fixture_text():
    """benches/tank.py's fixture function, imported without leaving benches/ first on the path."""
    saved = list(sys.path)
    try:
        from benches import tank
    finally:
        sys.path[:] = saved
    return tank.fixture


def settling_deck(code, plateaus, nets, windows):
    """The oscillator fixture from its kick, VCTRL held at each (length, level) of PLATEAUS in turn.

    Each net's mean and swing over each of WINDOWS is printed, and the tank's nodes and the coil's
    currents are written from the first window on.
    """
    points = [(0.0, plateaus[0][1])]
    for end, (_, level) in zip(np.cumsum([length for length, _ in plateaus])[:-1], plateaus[1:]):
        points += [(end, points[-1][1]), (end + PLATEAU_EDGE, level)]
    pwl = "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"
    meas = []
    for k, (a, b) in enumerate(windows):
        for i, net in enumerate(nets + ["tp", "tn"]):
            meas += [f"meas tran m{k}_{i} avg v({net}) from={a:.6e} to={b:.6e}", f"print m{k}_{i}",
                     f"meas tran p{k}_{i} pp v({net}) from={a:.6e} to={b:.6e}", f"print p{k}_{i}"]
    return f"""oscillator of bank code {code} settling at VCTRL {", ".join(f"{v:.4f}" for _, v in plateaus)} V
{spice.header()}
{fixture_text()(pwl, code, trk_bypass=True)}
* start-up kick
ikick 0 tp pulse(0 1m 50p 20p 20p 60p 1)

.options method=trap klu
.control
set wr_singlescale
save v(tp) v(tn) l.xcoil.ltop#branch l.xcoil.lbot#branch {" ".join(f"v({net})" for net in nets)}
tran {5e-12:g} {windows[-1][1]:.6e} {windows[0][0]:.6e} {5e-12:g}
wrdata run.txt v(tp) v(tn) i(l.xcoil.ltop) i(l.xcoil.lbot)
{chr(10).join(meas)}
.endc
.end
"""


def tank_frequency(t, differential, start, stop):
    """Mean frequency of the tank over its rising zero crossings between START and STOP."""
    edges = phase.crossings(t, differential, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise spice.SimulationError(f"only {edges.size} tank cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settled_oscillator(args, code, plateaus, tag):
    """Settled frequency, slow-net means and swings of the oscillator alone at the end of each plateau."""
    nets = slow_nets(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    span = SETTLED_CYCLES / F_TARGET
    windows = [(end - span, end) for end in np.cumsum([length for length, _ in plateaus])]
    name = f"settle_osc_{tag}"
    started = time.time()
    log = spice.run(settling_deck(code, plateaus, nets, windows), name, Path(args.dir) / name)
    found = spice.figures(log)
    t, (tp, tn, itop, ibot) = spice.read_wrdata(Path(args.dir) / name / "run.txt", 4)
    result = {"vctrl": [v for _, v in plateaus], "frequency": [], "drift": [], "nodes": {net: [] for net in nets},
              "follow": {net: [] for net in nets}, "tp": [], "tn": [], "start": []}
    for k, (a, b) in enumerate(windows):
        middle = (a + b) / 2
        early, late = tank_frequency(t, tp - tn, a, middle), tank_frequency(t, tp - tn, middle, b)
        result["frequency"].append(tank_frequency(t, tp - tn, a, b))
        result["drift"].append(late - early)
        for key in [f"{kind}{k}_{i}" for kind in "mp" for i in range(len(nets) + 2)]:
            if key not in found:
                raise spice.SimulationError(f"{name}: no {key} (mean or swing of a net) at plateau {k}")
        swings = {"p": found[f"p{k}_{len(nets)}"], "n": found[f"p{k}_{len(nets) + 1}"]}
        result["tp"].append(found[f"m{k}_{len(nets)}"])
        result["tn"].append(found[f"m{k}_{len(nets) + 1}"])
        result["start"].append(tank_start(t, itop, ibot, a, b, found[f"m{k}_{nets.index('ct')}"],
                                          result["tp"][-1], result["tn"][-1]))
        for i, net in enumerate(nets):
            result["nodes"][net].append(found[f"m{k}_{i}"])
            side = tank_side(net)
            result["follow"][net].append(found[f"p{k}_{i}"] / swings[side] if side else 0.0)
    spice.log(f"settled oscillator, code {code}, {time.time() - started:.0f} s: " + ", ".join(
        f"{v:.4f} V {f / 1e9:.5f} GHz (last halves {d / 1e6:+.3f} MHz)"
        for v, f, d in zip(result["vctrl"], result["frequency"], result["drift"]))
              + f"; {len(nets)} slow nets, centre tap {result['nodes']['ct'][-1]:.4f} V, tank start "
              f"{result['start'][-1] * 1e3:.1f} mV either side")
    return result


def tank_side(net):
    """'p' or 'n' for a net coupled to TP or TN through a capacitor, else None."""
    match = TANK_SIDE.search(net)
    return match.group(1) if match else None


def tank_start(t, itop, ibot, start, stop, ct, tp, tn):
    """Offset of TP from its mean that gives the coil its settled peak differential current at the operating point.

    The loop deck cannot set the coil's current, only node voltages, so its operating point puts
    the current (TP - CT) / R through each half. With TP that far above its mean and TN as far
    below, the tank starts near a zero crossing with the settled swing's energy in the coil.
    """
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 100:
        raise spice.SimulationError(f"too few points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    # TP to CT through the top half, CT to TN through the bottom: the mean is the DC current from CT
    direct = (np.mean(itop[window]), np.mean(ibot[window]))
    if not direct[0] < 0 < direct[1]:
        raise spice.SimulationError(f"the coil's mean currents {direct[0]:.3g} and {direct[1]:.3g} A do not come from CT")
    ohms = ((ct - tp) / -direct[0] + (ct - tn) / direct[1]) / 2
    differential = (itop[window] + ibot[window]) / 2
    peak = (np.max(differential) - np.min(differential)) / 2
    return float(peak * ohms)


def probe_deck(code, vctrl, start, nets):
    """The fixture started from START with no kick, each net's mean over PROBE_WINDOW printed."""
    conditions = "\n".join(f".ic v({net})={value:.6f}" for net, value in start.items())
    meas = []
    for i, net in enumerate(nets):
        meas += [f"meas tran q{i} avg v({net}) from={PROBE_WINDOW[0]:.6e} to={PROBE_WINDOW[1]:.6e}", f"print q{i}"]
    return f"""oscillator of bank code {code} at VCTRL {vctrl:.4f} V from its settled nets
{spice.header()}
{fixture_text()(vctrl, code, trk_bypass=True)}
{conditions}
.options method=trap klu
.control
set wr_singlescale
save {" ".join(f"v({net})" for net in nets)}
tran {5e-12:g} {PROBE_WINDOW[1]:.6e} 0 {5e-12:g}
{chr(10).join(meas)}
.endc
.end
"""


def settled_start(args, code, vctrl, settled, tag):
    """Initial conditions at VCTRL that put each slow net's mean on its settled level once the tank swings.

    A net on the varactors' and plates' nonlinear capacitance jumps by up to about 20 mV when the
    swing starts, because its mean charge is not the charge at its mean voltage, and then relaxes
    back over tens of ns. Short runs of the fixture from the start measure each jump, and the start
    is moved against it.
    """
    start = slow_conditions(settled, vctrl)
    target = slow_conditions(settled, vctrl, offsets=False)
    nets = list(settled["nodes"])
    for probe in range(PROBES):
        name = f"probe_{tag}_{probe}"
        found = spice.figures(spice.run(probe_deck(code, vctrl, start, nets), name, Path(args.dir) / name))
        jumps = {}
        for i, net in enumerate(nets):
            if f"q{i}" not in found:
                raise spice.SimulationError(f"{name}: no mean of {net}")
            jumps[net] = found[f"q{i}"] - target[net]
            start[net] -= jumps[net]
        worst = max(jumps, key=lambda net: abs(jumps[net]))
        spice.log(f"settled start at {vctrl:.4f} V, probe {probe}: largest jump {jumps[worst] * 1e3:+.2f} mV on {worst}")
    return start


def shifted(lock, search, vctrl):
    """LOCK's one settled level moved to VCTRL by the change that SEARCH's quadratic gives each net."""
    volts = np.array(search["vctrl"])
    v0 = lock["vctrl"][0]

    def moved(now, values):
        fit = np.polyfit(volts, values, 2)
        return [now[0] + float(np.polyval(fit, vctrl) - np.polyval(fit, v0))]

    return {**lock, "vctrl": [vctrl], "tp": moved(lock["tp"], search["tp"]), "tn": moved(lock["tn"], search["tn"]),
            "nodes": {net: moved(values, search["nodes"][net]) for net, values in lock["nodes"].items()}}


def slow_conditions(settled, vctrl, offsets=True):
    """Each slow net at VCTRL, on the quadratic through its three plateau means, and the tank's start.

    TP starts tank_start() above its mean and TN as far below, so a net coupled to one side starts
    that far times its share of that side's swing from its mean, which puts the charge on its
    coupling capacitor where the settled oscillator holds it.
    """
    volts = np.array(settled["vctrl"])
    order = np.argsort(volts)
    if volts.size == 1 and abs(vctrl - volts[0]) > 1e-9:
        raise spice.SimulationError(f"one settled level at {volts[0]:.4f} V, not {vctrl:.4f} V")

    def level(values):
        return float(values[0]) if volts.size == 1 else float(np.polyval(np.polyfit(volts, values, 2), vctrl))

    start = float(np.interp(vctrl, volts[order], np.array(settled["start"])[order]))
    found = {}
    for net, values in settled["nodes"].items():
        found[net] = level(values)
        side = tank_side(net) if offsets else None
        if side:
            share = float(np.interp(vctrl, volts[order], np.array(settled["follow"][net])[order]))
            found[net] += (start if side == "p" else -start) * share
    if offsets:
        found["tp"] = level(settled["tp"]) + start
        found["tn"] = level(settled["tn"]) - start
    return found


# netlists

def top_netlist(standin, fit=None):
    """pll_top with stand-in instance lines swapped in by name."""
    lines = (ROOT / "ip" / "pll_top.sp").read_text().splitlines()
    drop, extra = set(), []
    if standin in ("osc", "oscdiv"):
        # the tracking DAC's only load is the core, and its 296 idle transistors cost solver time
        drop.update(OSCILLATOR + ("xtrk",))
        extra += TERMINATIONS["osc"]
    if standin in ("div", "oscdiv"):
        drop.update(DIVIDERS)
        extra += TERMINATIONS["div"]
    if standin == "trk":
        # free runs hold the code and BYPASS still, and the DAC's idle tree took about half of their CPU
        drop.add("xtrk")
        extra.append("xtrkb TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK_BYPASS vtrk VDD VSS trk_behav")
    shape = ""
    if fit:
        shape = f"f0={fit['f0']:.6e} kv={fit['kv']:.6e} kv2={fit.get('kv2', 0.0):.6e} v0={fit['v0']:.6f}"
    if standin == "oscdiv":
        drop.add("xout")
        extra += TERMINATIONS["out"]
        extra.append(f"xoscdiv VCTRL DIV_RSTN div VDD VSS oscdiv_behav {shape} phase0={fit.get('phase0', 0.0):.6f}")
    if standin == "osc":
        extra.append(f"xosc tp tn VCTRL VDD VSS osc_behav {shape}")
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


def tap_voltage(tap, vdd):
    """DAC tap level, ratiometric to the supply as the string is."""
    return (0.4 + 0.06 * tap) * vdd / 1.8


def nearest_tap(vctrl, vdd=1.8):
    return int(np.clip(round((vctrl * 1.8 / vdd - 0.4) / 0.06), 0, 15))


def bit_pwl(changes, vdd, edge=100e-12):
    """PWL text for a logic level that takes each (time, level) of CHANGES in turn, from level 0."""
    points, level = ["0 0"], 0
    for moment, new in changes:
        if new != level:
            points.append(f"{moment:.6e} {level * vdd:g} {moment + edge:.6e} {new * vdd:g}")
            level = new
    return f"pwl({' '.join(points)})"


def register_writes(writes, first_edge):
    """Bus levels for WRITES, (address, data) pairs on consecutive REF edges from FIRST_EDGE.

    Each write holds the bus from the falling REF edge before its rising edge to the one after.
    The address then rests on STATUS so that REG_RDATA shows LOCK and LOL.
    """
    changes = {name: [] for name in LOGIC_INPUTS[3:16]}
    moments = [first_edge + k * T_REF - T_REF / 2 for k in range(len(writes) + 1)]
    for (address, data), moment in zip(writes + [(STATUS, 0)], moments):
        for k in range(4):
            changes[f"reg_addr{k}"].append((moment, (address >> k) & 1))
        for k in range(8):
            changes[f"reg_wdata{k}"].append((moment, (data >> k) & 1))
        changes["reg_we"].append((moment, int(moment < moments[-1])))
    return changes


def logic_lines(vdd, library, state, ref_first):
    """midrune_ctrl in the loop through d_cosim; the bench writes the preset codes on its register port."""
    first_edge = ref_first % T_REF
    writes = [(BANK, state["code"]), (DAC, state["tap"]), (ICP, state["icp"]), (CTRL, CTRL_PRESET)]
    changes = register_writes(writes, first_edge + FIRST_WRITE * T_REF)
    changes["rst_n"] = [(first_edge + (RESET_CYCLES - 0.5) * T_REF, 1)]
    changes["standby"] = []
    lines = ["* logic inputs behind 1 kohm, REF, CMP and DIV from the loop"]
    for name, moments in changes.items():
        lines.append(f"vl_{name} {name}_s 0 {bit_pwl(moments, vdd)}")
        lines.append(f"rl_{name} {name}_s {name} 1k")
    lines += [
        f"aadc [{' '.join(LOGIC_INPUTS)}] [{' '.join('d_' + n for n in LOGIC_INPUTS)}] logic_in",
        f"alogic [{' '.join('d_' + n for n in LOGIC_INPUTS)}] [{' '.join('q_' + n for n in LOGIC_OUTPUTS)}] "
        "midrune_ctrl",
        f"adac [{' '.join('q_' + n for n in LOGIC_OUTPUTS)}] [{' '.join(n + '_s' for n in LOGIC_OUTPUTS)}] logic_out",
        f".model logic_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
        f".model midrune_ctrl d_cosim(simulation=\"./{library}\" delay=10e-12)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 t_rise=20e-12 t_fall=20e-12)",
        "* logic outputs behind 1 kohm",
    ]
    for name in LOGIC_OUTPUTS:
        lines.append(f"rq_{name} {name}_s {name} 1k")
        if name not in LOGIC_DRIVEN:
            lines.append(f"cq_{name} {name} 0 5f")
    return lines


def deck(title, top, vdd, state, stop, step, release_div, ref_first, release_pfd, save, method="trap",
         logic=None):
    """One transient of the loop; the PFD and pump stay held while RELEASE_PFD is None.

    STATE holds the bank code, the pump code, the DAC tap and VCTRL. With DRIVE set the DAC holds
    the filter at its tap and VCTRL is left to the operating point. With LOGIC, the name of the
    cosimulation library, midrune_ctrl drives every control from reset instead.
    """
    bits = [(state["code"] >> k) & 1 for k in range(4)]
    tap = state.get("tap", nearest_tap(state.get("vctrl") or MID_VCTRL, vdd))
    taps = [(tap >> k) & 1 for k in range(4)]
    icp = [(state["icp"] >> k) & 1 for k in range(3)]
    drive = int(state.get("drive", False))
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

    if logic:
        lines += logic_lines(vdd, logic, {**state, "tap": tap}, ref_first)

    # lock-state controls behind logic output impedance
    statics = {} if logic else {f"bank{k}": bits[k] for k in range(4)}
    if not logic:
        statics.update({f"dac{k}": taps[k] for k in range(4)})
        statics.update({f"icp{k}": icp[k] for k in range(3)})
        statics.update({"dac_en": 1, "dac_drive": drive, "cp_en": 1, "vco_en": 1, "bias_en": 1})

    # tracking code from sources when the logic is not in the run
    if not logic:
        trk = state.get("trk", TRK_MID)
        statics.update({f"trk{k}": (trk >> k) & 1 for k in range(7)})
        statics["trk_bypass"] = state.get("trk_bypass", 0)
    for name, level in statics.items():
        lines.append(f"v{name} {name}_s 0 dc {level * vdd}")
        lines.append(f"r{name} {name}_s {name} 1k")

    # wake sequence: divider release, then PFD and pump on a falling REF edge
    if not logic:
        lines.append(f"vdiv_rstn div_rstn_s 0 {pwl_step(0, vdd, release_div)}")
        lines.append("rdiv_rstn div_rstn_s div_rstn 1k")
        lines.append(f"vpfd_rstn pfd_rstn_s 0 {pwl_step(0, vdd, release_pfd)}")
        lines.append("rpfd_rstn pfd_rstn_s pfd_rstn 1k")
        lines.append(f"vcp_hiz cp_hiz_s 0 {pwl_step(vdd, 0, release_pfd)}")
        lines.append("rcp_hiz cp_hiz_s cp_hiz 1k")

    lines += [
        "xpll ref outp outn bank0 bank1 bank2 bank3 dac0 dac1 dac2 dac3 dac_en dac_drive",
        "+ icp0 icp1 icp2 cp_en cp_hiz pfd_rstn vco_en div_rstn bias_en trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk_bypass",
        "+ cmp div vctrl vdd 0 pll_top",
        "xspine outp outn 0 spine_load",
        "ccmp cmp 0 5f",
    ]
    if not drive:
        vctrl = state["vctrl"]
        lines.append(f".ic v(xpll.vcp)={vctrl} v(xpll.vcz)={vctrl} v(vctrl)={vctrl}")
    slow = state.get("slow")
    if slow:
        # the oscillator's slow nets and its tank as the settled fixture left them
        lines += [f".ic v(xpll.{net})={value:.6f}" for net, value in slow.items()]
    else:
        lines.append(".ic v(xpll.tp)=0.65 v(xpll.tn)=0.55")
    lines += [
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


# free runs and preset

def free_run(args, state, tag):
    """Transistor deck with the pump held, from the settled slow nets; frequency from the first DIV periods.

    The tracking DAC is its static stand-in here (trk_behav), because the code and BYPASS do not
    move in a free run; the check run, which starts as the last free run does, has it too.
    """
    release = args.release_div_ns * 1e-9
    stop = release + FREE_SPAN * T_REF
    name = f"free_{tag}"
    text = deck(name, args.free_top, args.vdd, state, stop, args.step_ps * 1e-12, release,
                1e-9, None, "v(div) v(vctrl)")
    started = time.time()
    spice.run(text, name, args.dir)
    t, (div, vctrl) = spice.read_wrdata(Path(args.dir) / f"{name}.txt", 2)
    edges = phase.crossings(t, div, args.vdd / 2, rising=True)
    edges = edges[edges > release]
    if edges.size < FREE_PERIODS + 1:
        raise spice.SimulationError(f"{name}: only {edges.size} DIV edges after release")
    frequency = RATIO / np.mean(phase.periods(edges[:FREE_PERIODS + 1]))
    level = float(np.mean(vctrl[(t >= edges[0]) & (t <= edges[FREE_PERIODS])]))
    spice.log(f"free run code {state['code']}, VCTRL {level:.4f} V"
              f"{' (DAC tap %d)' % state['tap'] if state.get('drive') else ''}: {frequency / 1e9:.5f} GHz, "
              f"{time.time() - started:.0f} s")
    return {"frequency": frequency, "edges": edges, "vctrl": level}


def gain_counts(settled):
    """The logic's gain counts at the settled oscillator's two calibration taps, and its pump code."""
    from model import calibration
    low, high = ({"vctrl": settled["vctrl"][k], "frequency": settled["frequency"][k]} for k in (LOW, HIGH))
    chosen = pump_code(low["frequency"], high["frequency"])
    taps = (calibration.LOW_TAP, calibration.HIGH_TAP)
    spice.log(f"gain calibration: taps {taps[0]} and {taps[1]} at {low['vctrl']:.4f} and {high['vctrl']:.4f} V, "
              f"counts {chosen['count_low']} and {chosen['count_high']}, difference {chosen['difference']}, "
              f"pump code {chosen['code']}")
    return {"taps": taps, "low": low, "high": high, **chosen}


def preset(args):
    """Bank code, pump code and VCTRL for 4.000 GHz: the settled oscillator, then free runs of the loop deck."""
    return refine(args, search(args))


def search(args):
    """Bank code whose settled mid frequency lies nearest 4.000 GHz, its gain counts and the quadratic."""
    code = args.code
    tried = {}
    plateaus = list(zip(PLATEAUS, plateau_levels(args.vdd)))
    for _ in range(6):
        tried[code] = settled_oscillator(args, code, plateaus, f"c{code}")
        move = int(np.round((F_TARGET - tried[code]["frequency"][MID]) / (args.band_mhz * 1e6)))
        if move == 0 or not 0 <= code + move <= 15 or code + move in tried:
            break
        code += move
    settled = tried[code]
    fit = tuning_fit(list(zip(settled["vctrl"], settled["frequency"])))
    return {"code": code, "gain": gain_counts(settled), "fit": fit, "settled": settled}


def fitted(found):
    """Start of the settling run from the search alone: the quadratic's own 4.000 GHz point and gain.

    The settling run's stand-in needs only the tuning curve, so it starts without the Newton runs,
    which place the check run's REF edges on the transistor oscillator's own DIV edges.
    """
    fit, gain = found["fit"], found["gain"]
    vctrl = fit_vctrl(fit, F_TARGET)
    kv = fit_slope(fit, vctrl)
    if kv <= 0:
        raise spice.SimulationError(f"oscillator gain not positive at code {found['code']}: {kv / 1e6:.1f} MHz/V")
    frequency = float(np.polyval(fit, vctrl))
    return {"code": found["code"], "vctrl": vctrl, "frequency": frequency, "error": frequency - F_TARGET,
            "edges": None, "kv": kv, "kv2": fit[0], "icp": gain["code"], "gain": gain}


def refine(args, found):
    """Newton steps on free runs from the quadratic's 4.000 GHz point, until within 0.3 MHz."""
    code, fit, gain = found["code"], found["fit"], found["gain"]
    vctrl = fit_vctrl(fit, F_TARGET)
    lock = settled_oscillator(args, code, [(LOCK_RUN, vctrl)], f"c{code}_lock")
    for attempt in range(3):
        here = lock if attempt == 0 else shifted(lock, found["settled"], vctrl)
        slow = settled_start(args, code, vctrl, here, f"c{code}_v{attempt}")
        run = free_run(args, {"code": code, "icp": gain["code"], "vctrl": vctrl, "slow": slow, "trk_bypass": 1},
                       f"c{code}_v{attempt}")
        error = run["frequency"] - F_TARGET
        if attempt == 0:
            # how far the loop deck runs from the fixture's quadratic at the same VCTRL
            deck_offset = error
        if abs(error) < 0.3e6:
            break
        vctrl -= error / fit_slope(fit, vctrl)
        if not WINDOW[0] <= vctrl <= WINDOW[1]:
            raise spice.SimulationError(f"preset VCTRL {vctrl:.3f} V is outside the window at code {code}")
    kv = fit_slope(fit, vctrl)
    if kv <= 0:
        raise spice.SimulationError(f"oscillator gain not positive at code {code}: {kv / 1e6:.1f} MHz/V")
    spice.log(f"preset: code {code}, VCTRL {vctrl:.4f} V, free-run error {error / 1e6:+.3f} MHz, "
              f"gain {kv / 1e6:.1f} MHz/V, curvature {fit[0] / 1e6:+.1f} MHz/V^2, pump code {gain['code']}")
    return {"code": code, "vctrl": vctrl, "frequency": run["frequency"], "error": error, "edges": run["edges"],
            "kv": kv, "kv2": fit[0], "icp": gain["code"], "gain": gain, "slow": slow, "deck_offset": deck_offset,
            "search_drift": max(abs(d) for d in found["settled"]["drift"]), "lock_drift": lock["drift"][0],
            "lock_error": lock["frequency"][0] - F_TARGET}


# loop runs

def cosim_library(args):
    """Copy of the logic's cosimulation library in the run folder, loaded as ./NAME."""
    source = Path(os.environ.get("LOOP_COSIM_LIB", ROOT / "build" / "cosim" / "midrune_cosim.so"))
    if not source.is_file():
        raise spice.SimulationError(f"no cosimulation library {source}; build it with make cosim")
    target = Path(args.dir) / "midrune_cosim.so"
    shutil.copyfile(source, target)
    return target.stem


def standin_frequency(start, vctrl):
    """Frequency of the fitted stand-in at VCTRL."""
    offset = vctrl - start["vctrl"]
    return start["frequency"] + start["kv"] * offset + start["kv2"] * offset ** 2


def logic_status(t, levels, vdd, release, moment=None):
    """LOCK, LOL, the tracked DAC code, TRK and its bypass at MOMENT (the end of the run), and when LOCK
    first rose after RELEASE."""
    moment = t[-1] if moment is None else moment
    high = {name: bool(np.interp(moment, t, values) > vdd / 2) for name, values in levels.items()}
    code = sum(int(high[f"dac{k}"]) << k for k in range(4))
    trk = sum(int(high[f"trk{k}"]) << k for k in range(7))
    rises = phase.crossings(t, levels["lock"], vdd / 2)
    rises = rises[rises > release]
    return {"lock": int(high["lock"]), "lol": int(high["reg_rdata1"]), "dac_code": code,
            "trk_code": trk, "trk_bypass": int(high["trk_bypass"]),
            "lock_us": (rises[0] - release) * 1e6 if rises.size else -1.0}


def settling_run(args, start, standin="oscdiv"):
    """Settling from a 400 ps phase step, with stand-ins fitted to the transistor free runs.

    With the logic in the loop the run starts at reset, the bench writes the bank code, the DAC
    tap nearest the preset and the pump code on the register port, and the logic's own sequence
    precharges the filter and releases the divider, the PFD and the pump.
    """
    fit = {"f0": start["frequency"], "kv": start["kv"], "kv2": start["kv2"], "v0": start["vctrl"], "phase0": 0.0}
    top = Path(args.dir) / f"pll_top_{standin}.sp"
    top.write_text(top_netlist(standin, fit))
    state = {"code": start["code"], "icp": start["icp"], "vctrl": start["vctrl"]}
    if standin in ("div", "none"):
        state["slow"] = start["slow"]
    logic = cosim_library(args) if args.logic else None
    if logic:
        state["tap"] = nearest_tap(start["vctrl"], args.vdd)
        state["vctrl"] = tap_voltage(state["tap"], args.vdd)
    if standin == "oscdiv":
        # the stand-in's DIV rises at every multiple of the REF period
        first_div, step, method, release_div = 3 * T_REF, args.settle_step_ps, "gear", 1e-9
        if logic:
            first_div = T_REF
    elif logic:
        raise spice.SimulationError("the logic runs in the loop with the oscdiv stand-in only")
    else:
        release_div = args.release_div_ns * 1e-9
        name = f"free_{standin}"
        text = deck(name, top, args.vdd, state, release_div + 5.5 * T_REF,
                    args.step_ps * 1e-12, release_div, 1e-9, None, "v(div)")
        spice.run(text, name, args.dir)
        t, (div,) = spice.read_wrdata(Path(args.dir) / f"{name}.txt", 1)
        edges = phase.crossings(t, div, args.vdd / 2)
        first_div = edges[phase.first_after(edges, release_div) + FREE_PERIODS]
        step, method = args.step_ps, "trap"
    ref_first = first_div - STEP_PS * 1e-12
    release = ref_first - T_REF / 2
    stop = ref_first + args.settle_us * 1e-6
    if logic:
        stop = ref_first + PREROLL_CYCLES * T_REF + max(args.settle_us * 1e-6, LOCK_CYCLES * T_REF)
    name = f"settle_{standin}"
    save = ["v(ref)", "v(div)", "v(vctrl)"]
    watched = (["pfd_rstn", "lock", "reg_rdata1", "dac3", "dac2", "dac1", "dac0"]
               + [f"trk{k}" for k in range(6, -1, -1)] + ["trk_bypass"])
    if logic:
        save += [f"v({net})" for net in watched]
    text = deck(name, top, args.vdd, state, stop, step * 1e-12,
                release_div, ref_first, release, " ".join(save), method=method, logic=logic)
    started = time.time()
    log = spice.run(text, name, args.dir, timeout=args.timeout_s)
    seconds = time.time() - started
    if logic and "cannot open" in log.lower():
        raise spice.SimulationError(f"{name}: ngspice could not load the logic library")
    spice.log(f"settling run with stand-in {standin}{' and the logic from reset' if logic else ''}: {seconds:.0f} s")
    t, columns = spice.read_wrdata(Path(args.dir) / f"{name}.txt", len(save))
    ref, div, vctrl = columns[:3]

    # release of the PFD and pump, from the logic when it runs
    status = None
    if logic:
        levels = dict(zip(watched, columns[3:]))
        rises = phase.crossings(t, levels["pfd_rstn"], args.vdd / 2)
        if rises.size == 0:
            raise spice.SimulationError(f"{name}: the logic never released the PFD")
        release = float(rises[0])
        if stop - release < args.settle_us * 1e-6 - 2 * T_REF:
            raise spice.SimulationError(f"{name}: PFD released at {release * 1e6:.3f} us, too late for "
                                        f"{args.settle_us} us of settling")

        # read the codes a quarter cycle before the end, clear of the last REF edge
        status = logic_status(t, levels, args.vdd, release, stop - T_REF / 4)
        spice.log(f"logic: PFD released at {release * 1e6:.3f} us, VCTRL {np.interp(release, t, vctrl):.4f} V "
                  f"(tap {state['tap']}); at the end LOCK {status['lock']}, LOL {status['lol']}, "
                  f"DAC code {status['dac_code']}, TRK {status['trk_code']} with bypass {status['trk_bypass']}, "
                  f"LOCK first rose {status['lock_us']:.3f} us after release")

    # pair REF and DIV edges at the PFD inputs
    ref_edges = phase.crossings(t, ref, args.vdd / 2)
    div_edges = phase.crossings(t, div, args.vdd / 2)
    first_ref = phase.first_after(ref_edges, release)
    first = phase.first_after(div_edges, release)
    ref_times, errors = phase.phase_errors(ref_edges, div_edges, first_ref, first)
    kept = ref_times <= ref_times[0] + args.settle_us * 1e-6
    ref_times, errors = ref_times[kept], errors[kept]
    control = np.interp(ref_times, t, vctrl)
    np.savetxt(Path(args.dir) / f"phase_error_{standin}.txt", np.column_stack([ref_times, errors, control]),
               header=f"settling run, stand-in {standin}: REF edge (s), DIV minus REF (s), VCTRL (V)")
    settle = phase.settling_time(ref_times, errors, 50e-12)
    frequency_error = (standin_frequency(start, float(np.interp(release, t, vctrl))) - F_TARGET
                       if logic else start["error"])
    return {
        "initial_ps": errors[0] * 1e12,
        "lock_ps": phase.lock_error(errors, 20) * 1e12,
        "offset_ps": float(np.mean(errors[-20:])) * 1e12,
        "settle_us": (settle - ref_times[0]) * 1e6 if settle is not None else -1.0,
        "cycles": errors.size,
        "errors": errors,
        "seconds": seconds,
        "release_us": release * 1e6,
        "frequency_error": frequency_error,
        "logic": status,
    }


def check_run(args, start):
    """Ten REF cycles on the whole transistor deck, started in lock with REF slightly early.

    It starts as the last free run did, from the settled slow nets, so its DIV edges are that run's
    until the PFD is released.
    """
    release_div = args.release_div_ns * 1e-9
    ref_first = start["edges"][CHECK_EDGE] - CHECK_LEAD_PS * 1e-12
    release = ref_first - T_REF / 2
    stop = ref_first + (CHECK_CYCLES - 0.5) * T_REF
    name = "check"
    state = {"code": start["code"], "icp": start["icp"], "vctrl": start["vctrl"], "slow": start["slow"],
             "trk_bypass": 1}
    text = deck(name, args.free_top, args.vdd, state, stop, args.step_ps * 1e-12,
                release_div, ref_first, release, "v(ref) v(div) v(vctrl) v(xpll.tp) v(xpll.tn) vsup#branch")
    started = time.time()
    spice.run(text, name, args.dir, timeout=args.timeout_s)
    seconds = time.time() - started
    tracking = trk_dac_supply(args, TRK_MID)
    spice.log(f"transistor check run: {seconds:.0f} s")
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
    power = average_power(t, supply, args.vdd, stop - 4 * T_REF, stop) + tracking * args.vdd
    return {
        "div_edges": int(np.count_nonzero(window)),
        "ratio_min": min(counts) if counts else 0,
        "ratio_max": max(counts) if counts else 0,
        "initial_ps": errors[0] * 1e12,
        "rise_mv": (after - before) * 1e3,
        "power_mw": power * 1e3,
        "trk_dac_uw": tracking * args.vdd * 1e6,
        "errors": errors,
        "seconds": seconds,
        "ns_simulated": (stop - release_div) * 1e9,
    }


def trk_dac_supply(args, code):
    """trk_dac's supply current at CODE with its bypass open, from its operating point.

    The check run holds the tracking code still, as the free runs do, so it has trk_behav in the
    DAC's place, whose idle switch tree took about half of a free run's CPU; its static current,
    which the stand-in does not draw, is added to the run's power from this.
    """
    name = "trk_dac_supply"
    bits = "\n".join(f"vt{k} t{k} 0 {((code >> k) & 1) * args.vdd}" for k in range(7))
    text = f"""trk_dac at code {code} with its bypass open: supply current
{spice.header()}
vsup vdd 0 {args.vdd}
{bits}
vbyp byp 0 0
xtrk t0 t1 t2 t3 t4 t5 t6 byp vtrk vdd 0 trk_dac
.control
op
let supply = -i(vsup)
print supply
.endc
.end
"""
    found = spice.figures(spice.run(text, name, Path(args.dir) / name))
    if "supply" not in found or not 0 <= found["supply"] < 1e-3:
        raise spice.SimulationError(f"{name}: no plausible supply current in {found}")
    spice.log(f"trk_dac at code {code}: {found['supply'] * 1e6:.2f} uA from the supply")
    return found["supply"]


def average_power(t, current, vdd, start, stop):
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 10:
        raise spice.SimulationError("too few samples for the power window")
    charge = np.trapezoid(current[window], t[window])
    return -charge * vdd / (t[window][-1] - t[window][0])


# long free run

# slow nodes of the long free run, by their names in its CSV
SLOW_NODES = {
    "vctrl": "v(vctrl)",
    "gate": "v(xpll.xsource.gate)",
    "middle": "v(xpll.xsource.middle)",
    "ct": "v(xpll.ct)",
    "ibp_vco": "v(xpll.ibp_vco)",
    "vtrk": "v(xpll.vtrk)",
    "vtf": "v(xpll.xcore.vtf)",
    "vgate": "v(xpll.xcore.vgate)",
    **{f"vmp{k}": f"v(xpll.xcore.vmp{k})" for k in range(1, 6)},
    **{f"vmn{k}": f"v(xpll.xcore.vmn{k})" for k in range(1, 6)},
    **{f"vwell{k}": f"v(xpll.xcore.vwell{k})" for k in (1, 3, 5, 7, 9, 10)},
}
FREE_MOMENTS_NS = (100, 200, 400, 700, 1000)
FIT_FROM_NS = 100.0


def free_trajectory(t, div, tank, vdd, release, nodes=None):
    """Frequency, offset, amplitude and node averages over each DIV period after RELEASE.

    The offset is taken from the first FREE_PERIODS periods, the window that the preset's free runs
    read. Each period must hold RATIO rising zero crossings of TANK.
    """
    t, div, tank = (np.asarray(x, dtype=float) for x in (t, div, tank))
    nodes = {name: np.asarray(values, dtype=float) for name, values in (nodes or {}).items()}
    if t.ndim != 1 or t.size < 2 or any(x.shape != t.shape for x in [div, tank, *nodes.values()]):
        raise spice.SimulationError("free-run record: vectors of unequal length")
    if not all(np.all(np.isfinite(x)) for x in [t, div, tank, *nodes.values()]):
        raise spice.SimulationError("free-run record holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise spice.SimulationError("free-run record: time does not rise")

    # count the tank cycles in each DIV period
    edges = phase.crossings(t, div, vdd / 2, rising=True)
    edges = edges[edges > release]
    if edges.size < FREE_PERIODS + 2:
        raise spice.SimulationError(f"free-run record: {edges.size} DIV edges after release, "
                                    f"{FREE_PERIODS + 2} needed")
    cycles = np.diff(np.searchsorted(phase.crossings(t, tank, 0.0), edges))
    wrong = np.nonzero(cycles != RATIO)[0]
    if wrong.size:
        raise spice.SimulationError(f"free-run record: DIV period {wrong[0]} at {edges[wrong[0]] * 1e9:.2f} ns "
                                    f"holds {cycles[wrong[0]]} tank cycles")
    frequency = RATIO / np.diff(edges)
    reference = RATIO * FREE_PERIODS / (edges[FREE_PERIODS] - edges[0])

    # average the swing and the nodes over each period
    index = np.searchsorted(t, edges)
    high = np.maximum.reduceat(tank[:index[-1]], index[:-1])
    low = np.minimum.reduceat(tank[:index[-1]], index[:-1])
    return {
        "edges": edges,
        "reference": reference,
        "start": edges[:-1],
        "end": edges[1:],
        "frequency": frequency,
        "offset": frequency - reference,
        "amplitude": (high - low) / 2,
        "nodes": {name: spice.window_means(t, values, edges[:-1], edges[1:]) for name, values in nodes.items()},
        "t": t,
        "raw": nodes,
    }


def trajectory_at(trajectory, moment):
    """Offset and node averages over the FREE_PERIODS periods centred nearest MOMENT, or None past the run."""
    edges = trajectory["edges"]
    middles = (edges[:-FREE_PERIODS] + edges[FREE_PERIODS:]) / 2
    if moment > middles[-1] + T_REF / 2 or moment < middles[0] - T_REF / 2:
        return None
    k = int(np.argmin(np.abs(middles - moment)))
    start, end = edges[k], edges[k + FREE_PERIODS]
    frequency = RATIO * FREE_PERIODS / (end - start)
    nodes = {name: float(spice.window_means(trajectory["t"], values, np.array([start]), np.array([end]))[0])
             for name, values in trajectory["raw"].items()}
    return {"start": start, "end": end, "frequency": frequency, "offset": frequency - trajectory["reference"],
            "nodes": nodes}


def exponential_fit(times, values, shortest=5e-9, longest=20e-6):
    """Least-squares a + b exp(-(t - t0) / tau) through VALUES, tau on a grid from SHORTEST to LONGEST."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 4 or times.shape != values.shape or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"need at least four finite points for the exponential fit, got {times.size}")
    grid = np.geomspace(shortest, longest, 481)
    best = None
    for tau in grid:
        basis = np.column_stack([np.ones_like(times), np.exp(-(times - times[0]) / tau)])
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    error, tau, (final, amplitude) = best
    return {"tau": float(tau), "final": float(final), "amplitude": float(amplitude),
            "rms": float(np.sqrt(error / times.size)), "at_limit": bool(tau in (grid[0], grid[-1]))}


def write_trajectory(path, trajectory):
    names = list(trajectory["nodes"])
    lines = ["window,start_ns,end_ns,frequency_ghz,offset_mhz,amplitude_v," + ",".join(f"{n}_v" for n in names)]
    for k in range(trajectory["frequency"].size):
        row = [f"{k}", f"{trajectory['start'][k] * 1e9:.4f}", f"{trajectory['end'][k] * 1e9:.4f}",
               f"{trajectory['frequency'][k] / 1e9:.7f}", f"{trajectory['offset'][k] / 1e6:.4f}",
               f"{trajectory['amplitude'][k]:.5f}"] + [f"{trajectory['nodes'][n][k]:.6f}" for n in names]
        lines.append(",".join(row))
    Path(path).write_text("\n".join(lines) + "\n")


def long_free_run(args):
    """The loop bench's own preset, then one free run of the check run's deck for args.free_us."""
    spice.log(f"loop bench at {args.corner}, {args.vdd} V: a development variant, one free run of "
              f"{args.free_us:g} us from the preset; this is not a sign-off run")
    release = args.release_div_ns * 1e-9
    stop = args.free_us * 1e-6
    if stop < release + FREE_SPAN * T_REF:
        raise spice.SimulationError(f"a free run of {args.free_us:g} us ends before the preset's window does")
    args.transistor_top = Path(args.dir) / "pll_top_run.sp"
    args.transistor_top.write_text(top_netlist("none"))
    args.free_top = Path(args.dir) / "pll_top_free.sp"
    args.free_top.write_text(top_netlist("trk"))
    start = preset(args)

    # run the check run's deck from the same settled start, the pump high-impedance and the PFD held
    name = "free_long"
    state = {"code": start["code"], "icp": start["icp"], "vctrl": start["vctrl"], "slow": start["slow"],
             "trk_bypass": 1}
    save = ["v(div)", "v(xpll.tp)", "v(xpll.tn)"] + list(SLOW_NODES.values())
    text = deck(name, args.free_top, args.vdd, state, stop, args.step_ps * 1e-12, release, 1e-9, None,
                " ".join(save))
    # The whole deck takes about 3 s of CPU a simulated ns, so the guard grows with the run.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, name, args.dir, timeout=max(args.timeout_s, 10 * stop * 1e9))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    t, columns = spice.read_wrdata(Path(args.dir) / f"{name}.txt", len(save))
    trajectory = free_trajectory(t, columns[0], columns[1] - columns[2], args.vdd, release,
                                 dict(zip(SLOW_NODES, columns[3:])))
    write_trajectory(Path(args.dir) / f"{name}_trajectory.csv", trajectory)
    spice.log(f"long free run: code {start['code']}, VCTRL {start['vctrl']:.4f} V, TRK {TRK_MID}, "
              f"{stop * 1e9:.0f} ns at {args.step_ps:g} ps in {cpu:.0f} s of CPU ({cpu / (stop * 1e9):.2f} s a ns)")
    spice.log(f"preset window {trajectory['edges'][0] * 1e9:.2f} to {trajectory['edges'][FREE_PERIODS] * 1e9:.2f} ns: "
              f"{trajectory['reference'] / 1e9:.6f} GHz here, {start['frequency'] / 1e9:.6f} GHz in the preset's "
              f"last free run, {(trajectory['reference'] - F_TARGET) / 1e6:+.3f} MHz from target")

    # print every DIV period
    for k, frequency in enumerate(trajectory["frequency"]):
        spice.log(f"window {k:3d}, {trajectory['start'][k] * 1e9:8.2f} to {trajectory['end'][k] * 1e9:8.2f} ns: "
                  f"{frequency / 1e9:.6f} GHz, {trajectory['offset'][k] / 1e6:+7.3f} MHz, "
                  f"swing {trajectory['amplitude'][k]:.4f} V, centre tap {trajectory['nodes']['ct'][k]:.4f} V, "
                  f"vwell5 {trajectory['nodes']['vwell5'][k]:.4f} V")

    # report the offset and the slow nodes at each moment
    first = trajectory_at(trajectory, (trajectory["edges"][0] + trajectory["edges"][FREE_PERIODS]) / 2)
    found = {moment: trajectory_at(trajectory, moment * 1e-9) for moment in FREE_MOMENTS_NS}
    reached = [moment for moment, point in found.items() if point]
    for moment, point in found.items():
        if point is None:
            spice.log(f"at {moment} ns: beyond the end of this run")
            continue
        spice.log(f"at {moment} ns ({point['start'] * 1e9:.1f} to {point['end'] * 1e9:.1f} ns): "
                  f"{point['frequency'] / 1e9:.6f} GHz, {point['offset'] / 1e6:+.3f} MHz from the preset window")
    spice.log("slow nodes, mean over each window, V: preset window, " + ", ".join(f"{m} ns" for m in reached)
              + "; change at the last; single-exponential fit from "
              f"{FIT_FROM_NS:.0f} ns")
    later = trajectory["start"] >= FIT_FROM_NS * 1e-9
    series = {"frequency": trajectory["offset"] / 1e6, **trajectory["nodes"]}
    for node, values in series.items():
        if node == "frequency":
            points = [first["offset"] / 1e6] + [found[m]["offset"] / 1e6 for m in reached]
            unit = "MHz"
        else:
            points = [first["nodes"][node]] + [found[m]["nodes"][node] for m in reached]
            unit = "V"
        fit = None
        if np.count_nonzero(later) >= 4:
            fit = exponential_fit(trajectory["start"][later], values[later])
        fitted = "too short to fit"
        if fit:
            fitted = (f"tau {'at least ' if fit['at_limit'] and fit['tau'] > 1e-6 else ''}{fit['tau'] * 1e9:.0f} ns, "
                      f"amplitude {fit['amplitude']:+.5f} {unit}, rms {fit['rms']:.2g}")
        spice.log(f"  {node:9s} " + " ".join(f"{p:9.5f}" for p in points)
                  + f"  change {points[-1] - points[0]:+.5f} {unit}; {fitted}")
    spice.log(f"trajectory of {trajectory['frequency'].size} DIV periods written to {name}_trajectory.csv")
    spice.log("a development variant of the loop bench was run: this is not a sign-off run")
    return {}


# model comparison

def model_loop(parameters, start):
    """The model's loop with the free-run gain and the chosen code's pump current."""
    from model import transient
    return transient.Loop.from_parameters(parameters, parameters["icp_codes"][start["icp"]], start["kv"])


def compare_settling(parameters, start, errors, frequency_error):
    """Largest model gap over the settling run, offset removed, as a share of the 400 ps step."""
    from model import agreement
    found = agreement.compare(model_loop(parameters, start), errors, frequency_error, STEP_PS * 1e-12)
    return found["model_error_pct"], found


def compare_check(parameters, start, errors, offset):
    """Largest model gap over the check run, less the settling run's OFFSET, as a share of its first error."""
    from model import transient
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise spice.SimulationError(f"need at least three finite check-run errors, got {errors.size}")
    measured = errors - offset
    if abs(measured[0]) < 10e-12:
        raise spice.SimulationError(f"check run starts {measured[0] * 1e12:.1f} ps from lock, too close to compare")

    # The first pump pulse has already moved the first measured error, so shift the model's
    # starting phase until its own first error matches.
    loop = model_loop(parameters, start)
    begin = measured[0]
    for _ in range(6):
        model = transient.run(loop, begin, start["error"], errors.size)
        miss = measured[0] - model.errors[0]
        if abs(miss) < 1e-19:
            break
        begin += miss
    gap = np.abs(model.errors - measured)
    return 100 * float(np.max(gap)) / abs(measured[0]), model.errors


# whole bench

def settings(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=None,
                        help="first bank code of the free-run search (default: the band table's centre code)")
    parser.add_argument("--band-mhz", type=float, default=44.0, help="expected band step for the search")
    parser.add_argument("--step-ps", type=float, default=5.0)
    # 40 ps gave the phase errors of a 20 ps run within 0.4 ps at tt and ss_hot, in two thirds of the time
    parser.add_argument("--settle-step-ps", type=float, default=40.0)
    # the oscillator starts settled, so div8 is released once the dividers have a few ns of swing
    parser.add_argument("--release-div-ns", type=float, default=10.0)
    parser.add_argument("--settle-us", type=float, default=float(os.environ.get("LOOP_SETTLE_US", SETTLE_US)))
    parser.add_argument("--no-logic", dest="logic", action="store_false",
                        default=os.environ.get("LOOP_LOGIC", "1") != "0",
                        help="drive the settling run's controls from sources instead of midrune_ctrl")
    parser.add_argument("--only", choices=["settle", "check"], default=os.environ.get("LOOP_ONLY"),
                        help="run one of the two loop runs")
    parser.add_argument("--standin", choices=["oscdiv", "osc", "div", "none"],
                        default=os.environ.get("LOOP_STANDIN", "oscdiv"),
                        help="what replaces transistors in the settling run")
    parser.add_argument("--free-us", type=float, default=float(os.environ.get("LOOP_FREE_US", 0)),
                        help="make one free run this long from the preset instead of the loop runs")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOOP_JOBS", spice.JOBS)),
                        help="ngspice processes side by side")
    parser.add_argument("--timeout-s", type=float, default=3300)
    parser.add_argument("--parameters", help="model parameters from a JSON file instead of the block runs")
    args = parser.parse_args(argv)
    if args.jobs != spice.JOBS:
        spice.set_jobs(args.jobs)
    args.vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    args.dir = str(spice.workdir())
    args.corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if args.code is None:
        from model.bands import BANDS
        args.code = BANDS.get(args.corner, BANDS["tt"])["centre_code"]
    args.development = (bool(args.only or args.parameters) or args.standin != "oscdiv" or not args.logic
                        or args.settle_us < SETTLE_US or args.free_us > 0)
    return args


def loop_figures(start, settle, check):
    gain = start["gain"]
    return {
        "free_error_mhz": start["error"] / 1e6,
        "bank_code": start["code"],
        "vctrl_preset_v": start["vctrl"],
        "kv_mhz_v": start["kv"] / 1e6,
        "kv2_mhz_v2": start["kv2"] / 1e6,
        "icp_code": start["icp"],
        "gain_tap_low_v": gain["low"]["vctrl"],
        "gain_tap_high_v": gain["high"]["vctrl"],
        "gain_low_ghz": gain["low"]["frequency"] / 1e9,
        "gain_high_ghz": gain["high"]["frequency"] / 1e9,
        "gain_count_low": gain["count_low"],
        "gain_count_high": gain["count_high"],
        "gain_difference": gain["difference"],
        "search_drift_mhz": start["search_drift"] / 1e6,
        "lock_run_drift_mhz": start["lock_drift"] / 1e6,
        "lock_run_error_mhz": start["lock_error"] / 1e6,
        "deck_offset_mhz": start["deck_offset"] / 1e6,
        "initial_error_ps": settle["initial_ps"],
        "static_offset_ps": settle["offset_ps"],
        "settle_us": settle["settle_us"],
        "lock_error_ps": settle["lock_ps"],
        "settle_cpu_s": settle["seconds"],
        "standin_vctrl_v": settle["start"]["vctrl"] if "start" in settle else 0.0,
        "standin_kv_mhz_v": settle["start"]["kv"] / 1e6 if "start" in settle else 0.0,
        "release_us": settle.get("release_us", 0.0),
        "settle_frequency_error_mhz": settle.get("frequency_error", 0.0) / 1e6,
        "check_div_edges": check["div_edges"],
        "check_ratio_min": check["ratio_min"],
        "check_ratio_max": check["ratio_max"],
        "check_initial_ps": check["initial_ps"],
        "check_vctrl_rise_mv": check["rise_mv"],
        "check_cpu_s": check["seconds"],
        "power_mw": check["power_mw"],
        "trk_dac_uw": check["trk_dac_uw"],
    }


def loop_checks(start, check):
    failures = []
    if abs(start["error"]) > PRESET_LIMIT_MHZ * 1e6:
        failures.append(f"free-run preset {start['error'] / 1e6:+.2f} MHz from target")
    if check is None:
        return failures
    if not check["ratio_min"] == check["ratio_max"] == RATIO:
        failures.append(f"DIV periods hold {check['ratio_min']} to {check['ratio_max']} tank cycles")
    if check["div_edges"] < CHECK_CYCLES - 1:
        failures.append(f"only {check['div_edges']} DIV edges in {CHECK_CYCLES} REF cycles")
    if check["rise_mv"] <= 0:
        failures.append("pump correction has the wrong sign")
    return failures


def transistor_runs(args, searched=None):
    """Bank search and gain runs; then the settling run beside the Newton runs and the check run.

    The oscdiv settling run takes its stand-in from the search's quadratic; the other stand-ins
    start from free runs of their own deck, so they wait for the Newton runs as the check run does.
    SEARCHED, if given, is called with the bank code and the quadratic's VCTRL once the search has ended.
    """
    found = search(args)
    if searched is not None:
        searched((found["code"], fit_vctrl(found["fit"], F_TARGET)))
    refined = {}
    once = threading.Lock()

    def newton():
        with once:
            if "start" not in refined:
                refined["start"] = refine(args, found)
        return refined["start"]

    def settle():
        start = fitted(found) if args.standin == "oscdiv" else newton()
        return {**settling_run(args, start, args.standin), "start": start}

    calls = []
    if args.only != "check":
        calls.append(settle)
    calls.append(lambda: check_run(args, newton()) if args.only != "settle" else newton())
    results = spice.parallel(calls)
    settle = results[0] if args.only != "check" else None
    check = results[-1] if args.only != "settle" else None
    return newton(), settle, check


def simulate(args, parameters):
    """Transistor runs and the model comparison; returns figures.

    PARAMETERS is the model's parameter set, or a function of the bank code and VCTRL of the
    search's lock point that measures it. The runs do not need it until the comparison, so a
    function goes side by side with them.
    """
    started = time.time()
    spice.log(f"loop bench at {args.corner}, {args.vdd} V, up to {args.jobs} ngspice processes")
    args.transistor_top = Path(args.dir) / "pll_top_run.sp"
    args.transistor_top.write_text(top_netlist("none"))
    args.free_top = Path(args.dir) / "pll_top_free.sp"
    args.free_top.write_text(top_netlist("trk"))

    # Measure the blocks for the model once the bank search has ended, so that its runs do not
    # hold up the search's free runs, which the settling run waits for.
    measure = parameters if callable(parameters) else (lambda point: parameters)
    background = ThreadPoolExecutor(1)
    measured = []
    start, settle, check = transistor_runs(args, lambda point: measured.append(background.submit(measure, point)))
    parameters = (measured[0] if measured else background.submit(measure, (start["code"], start["vctrl"]))).result()
    background.shutdown()

    empty_settle = {"initial_ps": 0.0, "lock_ps": -1.0, "offset_ps": 0.0, "settle_us": -1.0, "cycles": 0,
                    "seconds": 0.0}
    empty_check = {"div_edges": 0, "ratio_min": 0, "ratio_max": 0, "initial_ps": 0.0, "rise_mv": 0.0,
                   "power_mw": -1.0, "trk_dac_uw": 0.0, "seconds": 0.0}
    figures = loop_figures(start, settle or empty_settle, check or empty_check)
    if settle and settle["logic"]:
        figures.update({f"logic_{name}": value for name, value in settle["logic"].items()})
    if settle and settle["logic"] and check:
        # the check run cannot afford the logic's sequence from reset, so report what it would cost
        figures["check_logic_cost_s"] = settle["release_us"] * 1e3 * check["seconds"] / check["ns_simulated"]
        spice.log(f"check run: its controls come from sources; the logic's {settle['release_us']:.2f} us from "
                  f"reset to release would add about {figures['check_logic_cost_s']:.0f} s of CPU")
    if check:
        spice.log(f"check: {check['div_edges']} DIV edges, {check['ratio_min']} to {check['ratio_max']} "
                  f"tank cycles each, VCTRL {check['rise_mv']:+.1f} mV, "
                  f"{check['seconds'] / check['ns_simulated']:.2f} s of CPU a simulated ns")

    # compare with the model
    spice.log(f"model comparison: pump code {start['icp']} ({parameters['icp_codes'][start['icp']] * 1e6:.1f} uA), "
              f"free-run gain {start['kv'] / 1e6:.1f} MHz/V, frequency error {start['error'] / 1e6:+.3f} MHz; "
              f"the model's detector takes pfd_gain_large {parameters['pfd_gain_large']:.3f} for the "
              f"{STEP_PS:.0f} ps step and pfd_gain_small {parameters['pfd_gain_small']:.3f} near lock")
    if settle:
        figures["model_error_pct"], found = compare_settling(parameters, settle["start"], settle["errors"],
                                                             settle["frequency_error"])
        spice.log(f"settling run against the model: largest gap {found['gap_s'] * 1e12:.1f} ps at cycle "
                  f"{found['gap_cycle']}, settled offset {found['offset_s'] * 1e12:+.1f} ps removed")
    if check:
        offset = settle["offset_ps"] * 1e-12 if settle else 0.0
        figures["model_error_check_pct"], _ = compare_check(parameters, start, check["errors"], offset)
        spice.log(f"check run against the model from its first error {check['initial_ps']:.1f} ps, "
                  f"settled offset {offset * 1e12:+.1f} ps removed")
    figures["loop_wall_s"] = time.time() - started
    spice.log(f"loop bench done after {figures['loop_wall_s']:.0f} s")
    return figures, loop_checks(start, check)


def report(figures, failures, development):
    """Print the figures and stop on a failed check or a development variant, else return them."""
    for failure in failures:
        spice.log(f"loop bench check failed: {failure}")
    if not failures and not development:
        return figures
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    if failures:
        raise LoopCheckError("; ".join(failures))
    spice.log("a development variant of the loop bench was run: this is not a sign-off run")
    raise SystemExit(4)


def run(parameters, argv=()):
    """Loop bench after the model's block runs at this corner; returns its figures."""
    args = settings(list(argv))
    if args.free_us > 0:
        return long_free_run(args)
    figures, failures = simulate(args, parameters)
    return report(figures, failures, args.development)


def main():
    args = settings()
    if args.free_us > 0:
        long_free_run(args)
        return 0
    if args.parameters:
        spice.log(f"model parameters from {args.parameters}, not measured at this corner")
        parameters = json.loads(Path(args.parameters).read_text())
    else:
        from benches import model
        spice.log("measuring the blocks for the model beside the transistor runs")
        parameters = lambda point: model.loop_blocks(Path(args.dir) / "blocks", args.vdd, args.corner, *point)  # noqa: E731
    figures, failures = simulate(args, parameters)
    report(figures, failures, args.development)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        spice.log(f"loop bench failed: {error}")
        sys.exit(2)
