"""Frequency noise from the tank's tuning nodes"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from osc_measure import cell_devices, resonance  # noqa: E402
from tank import admittance, fixture  # noqa: E402

# fixture nets of the core's ports, in the order of the instance line of tank.fixture()
PORTS = {"tp": "tp", "tn": "tn", "vctrl": "vcore", "vtrk": "vtrk", "b0": "b0", "b1": "b1", "b2": "b2",
         "b3": "b3", "en": "en", "vdd": "vdd", "vss": "0"}
RAILS = ("vdd", "vss")
TANK = ("tp", "tn")
CORE = "xcore"

# Each node is pushed by a DC current sized to move it by MOVE, small against the C-V curves.
MOVE = 3e-3
CONTROL_STEP = 5e-3
# AC frequency that stands in for DC in the impedance matrix
LOW = 1.0
# coarse sweep for the resonance, then two points either side of it for each perturbation
SWEEP = (3.0e9, 5.5e9, 251)
BRACKET = 2e6
FREQUENCIES = (1e5, 1e6)


class TuningError(ValueError):
    pass


def tuning_nodes(text, cell="vco_core"):
    """Nodes of CELL that set a tank capacitance: varactor bodies and gates, and capacitor plates on TP and TN.

    A varactor is a pfet whose drain, source and body are one node.
    """
    nodes = set()
    for _, terminals, model in cell_devices(text, cell):
        if "pfet" in model and len(terminals) == 4:
            drain, gate, source, body = terminals
            if drain == source == body and gate != drain:
                nodes.update((drain, gate))
        elif "cap_mim" in model and len(terminals) >= 2:
            top, bottom = terminals[:2]
            for plate, other in ((top, bottom), (bottom, top)):
                if other in TANK:
                    nodes.add(plate)
    nodes -= set(RAILS) | set(TANK)
    if not nodes:
        raise TuningError(f"{cell} has no varactor or capacitor plate on the tank")
    return sorted(nodes)


def net(node):
    """Fixture net of a node of the core."""
    return PORTS.get(node, f"{CORE}.{node}")


def injections(nodes):
    return "\n".join(f"iinj{index} 0 {net(node)} dc 0 ac 0" for index, node in enumerate(nodes))


def bracket_lines(name, low, high):
    """Susceptance of the differential tank at LOW and HIGH, printed as NAME_a and NAME_b."""
    lines = []
    for suffix, frequency in (("a", low), ("b", high)):
        lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                  f"let {name}_{suffix} = imag(1 / (v(tp) - v(tn)))", f"print {name}_{suffix}"]
    return lines


def impedance_deck(code, vctrl, nodes):
    """Operating point, differential sweep and the low-frequency impedance from each node to every node."""
    lines = ["set wr_singlescale", "set numdgt=12", "op"]
    lines += [f"let dc_{i} = v({net(node)})" for i, node in enumerate(nodes)]
    lines += [f"print dc_{i}" for i in range(len(nodes))]
    start, stop, points = SWEEP
    lines += [f"ac lin {points} {start:g} {stop:g}", "let vre = real(v(tp) - v(tn))",
              "let vim = imag(v(tp) - v(tn))", "wrdata diff.txt vre vim",
              "alter @ixp[acmag] = 0", "alter @ixn[acmag] = 0"]
    for j in range(len(nodes)):
        lines += [f"alter @iinj{j}[acmag] = 1", f"ac lin 1 {LOW:g} {LOW:g}"]
        lines += [f"let z_{j}_{i} = real(v({net(node)}))" for i, node in enumerate(nodes)]
        lines += [f"print z_{j}_{i}" for i in range(len(nodes))]
        lines.append(f"alter @iinj{j}[acmag] = 0")
    return deck("impedance of the tuning nodes", code, vctrl, nodes, lines)


def perturbation_deck(code, vctrl, nodes, currents, resonance_hz):
    """Resonance with no push, with each node pushed by its current, and with VCTRL stepped."""
    low, high = resonance_hz - BRACKET, resonance_hz + BRACKET
    lines = ["set numdgt=12", "op", *bracket_lines("base", low, high)]
    for j, current in enumerate(currents):
        lines += [f"alter @iinj{j}[dc] = {current:.9g}", "op", f"let own_{j} = v({net(nodes[j])})",
                  f"print own_{j}", *bracket_lines(f"push_{j}", low, high), f"alter @iinj{j}[dc] = 0"]
    lines += ["op"] + [f"let dc_{i} = v({net(node)})" for i, node in enumerate(nodes)]
    lines += [f"print dc_{i}" for i in range(len(nodes))]
    lines += [f"alter @vctl[dc] = {vctrl + CONTROL_STEP:.9g}", "op", *bracket_lines("control", low, high)]
    options = ".options reltol=1e-6 vntol=1e-10 abstol=1e-15"
    return deck("tuning nodes pushed one at a time", code, vctrl, nodes, lines, options)


def weighted_sum(nets, sensitivity):
    """Chain of voltage sources whose last node carries the sum of each net's voltage times its sensitivity."""
    chain = []
    for i, (name, gain) in enumerate(zip(nets, sensitivity)):
        below = "0" if i == 0 else f"fsum{i - 1}"
        chain.append(f"esum{i} fsum{i} {below} {name} 0 {gain:.9g}")
    return "\n".join(chain), f"fsum{len(chain) - 1}"


def listing(frequency):
    return f"tuning_{frequency:.0e}.txt".replace("+", "")


def noise_lines(output):
    """Control lines of the noise into OUTPUT at each of FREQUENCIES, each listed by device."""
    lines = []
    for frequency in FREQUENCIES:
        lines += [f"noise v({output}) vnin lin 1 {frequency:g} {frequency:g} 1", f"print all > {listing(frequency)}"]
    return lines


NOISE_INPUT = "* noise input, kept apart from the circuit\nvnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n"


def noise_deck(code, vctrl, nodes, sensitivity):
    """Noise of the sum of every tuning node's voltage times its sensitivity, in Hz, at FREQUENCIES."""
    chain, output = weighted_sum([net(node) for node in nodes], sensitivity)
    return deck("frequency noise of the tuning nodes", code, vctrl, nodes, ["op", *noise_lines(output)],
                extra=f"{chain}\n\n{NOISE_INPUT}")


def deck(title, code, vctrl, nodes, lines, options="", extra=""):
    control = "\n".join(lines)
    return f"""{title} at code {code} and VCTRL {vctrl:.4f} V
{spice.header()}
{fixture(vctrl, code, bypass=False)}
* one ampere into each side, opposed
ixp 0 tp dc 0 ac 1
ixn 0 tn dc 0 ac 1 180

* pushes into the tuning nodes
{injections(nodes)}
{extra}
{options}
.control
{control}
.endc
.end
"""


def crossing(low, high, below, above):
    """Frequency where the susceptance, linear between two points, crosses zero."""
    if not below < 0 <= above:
        raise TuningError(f"the susceptance {below:.4g} to {above:.4g} S does not cross zero "
                          f"between {low / 1e9:.4f} and {high / 1e9:.4f} GHz")
    return low - below * (high - low) / (above - below)


def partial_sensitivities(moves, shifts):
    """Frequency per volt of each node with every other node held, from pushes that move several nodes.

    MOVES[j, i] is node i's move under push j and SHIFTS[j] the frequency's shift under it.
    """
    moves = np.asarray(moves, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if moves.ndim != 2 or moves.shape[0] != moves.shape[1] or shifts.shape != (moves.shape[0],):
        raise TuningError(f"{moves.shape} moves for {shifts.shape} shifts")
    if not np.all(np.isfinite(moves)) or not np.all(np.isfinite(shifts)):
        raise TuningError("a move or shift is not finite")
    condition = np.linalg.cond(moves)
    if not condition < 1e9:
        raise TuningError(f"the pushes do not separate the nodes (condition {condition:.3g})")
    return np.linalg.solve(moves, shifts)


def frequency_noise(listings, excluded=()):
    """Squared frequency noise (Hz^2/Hz) at each frequency, and each device's share at the last one."""
    from pn import contributions, instance  # noqa: PLC0415, the pn bench imports this module

    totals, shares = [], {}
    for path in listings:
        shares = {name: value[0] ** 2 for name, value in contributions(path).items()
                  if instance(name) not in excluded}
        totals.append(sum(shares.values()))
    return np.array(totals), shares


def terms(squared, scale, flicker_frequency):
    """(white, flicker) of the tuning group in rad^2/s^2/Hz, from the squared frequency noise at FREQUENCIES."""
    low, high = (4 * np.pi ** 2 * scale ** 2 * value for value in squared)

    # The bias network's filters make the spectrum fall faster than 1/f below 1 MHz, so the
    # flicker share is capped at the whole of the upper point, which keeps that point exact.
    if FREQUENCIES[1] != flicker_frequency:
        raise TuningError(f"the upper noise frequency must be the flicker reference, {flicker_frequency:g} Hz")
    ratio = flicker_frequency / FREQUENCIES[0] - 1
    flicker = min(max((low - high) / ratio, 0.0), high)
    return high - flicker, flicker


def estimate(folder, code, vctrl, large_signal_gain, excluded=()):
    """Tuning-node terms at one lock point, with the figures behind them."""
    folder = Path(folder)
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST is not set to a readable file")
    nodes = tuning_nodes(Path(path).read_text())
    count = len(nodes)
    spice.log(f"pn: {count} tuning nodes, impedances and the small-signal resonance")

    # impedance matrix and resonance
    text = spice.run(impedance_deck(code, vctrl, nodes), "impedance", folder / "impedance")
    found = spice.figures(text)
    impedance = np.array([[spice.need(found, f"z_{j}_{i}")[0] for i in range(count)] for j in range(count)])
    if np.any(np.diag(impedance) <= 0):
        raise TuningError("a tuning node has no positive impedance to ground")
    centre = resonance(*admittance(folder / "impedance" / "diff.txt", 1.0))
    currents = MOVE / np.diag(impedance)

    # one push a node
    text = spice.run(perturbation_deck(code, vctrl, nodes, currents, centre), "push", folder / "push")
    found = spice.figures(text)
    low, high = centre - BRACKET, centre + BRACKET

    def resonance_of(name):
        return crossing(low, high, *spice.need(found, f"{name}_a", f"{name}_b"))

    base = resonance_of("base")
    rest = np.array(spice.need(found, *(f"dc_{i}" for i in range(count))))
    shifts = np.array([resonance_of(f"push_{j}") - base for j in range(count)])
    moves = impedance * currents[:, None]
    own = np.array(spice.need(found, *(f"own_{j}" for j in range(count)))) - rest
    mismatch = float(np.max(np.abs(own / np.diag(moves) - 1)))
    spice.log(f"pn: small-signal resonance {base / 1e9:.4f} GHz, own moves within {mismatch * 100:.2f}% of "
              f"the impedance matrix's")
    if mismatch > 0.05:
        raise TuningError(f"a push moved its node {mismatch * 100:.1f}% off the linear estimate")
    sensitivity = partial_sensitivities(moves, shifts)
    small_signal_gain = (resonance_of("control") - base) / CONTROL_STEP
    scale = large_signal_gain / small_signal_gain
    spice.log(f"pn: small-signal gain {small_signal_gain / 1e6:.2f} MHz/V against {large_signal_gain / 1e6:.2f} "
              f"at the lock point, sensitivities scaled by {scale:.3f}")
    for node, value in sorted(zip(nodes, sensitivity), key=lambda item: -abs(item[1]))[:8]:
        spice.log(f"pn:   {node} {value / 1e6:+.3f} MHz/V")

    # noise of the weighted sum
    spice.run(noise_deck(code, vctrl, nodes, sensitivity), "tuning_noise", folder / "tuning_noise")
    listings = [folder / "tuning_noise" / listing(f) for f in FREQUENCIES]
    squared, shares = frequency_noise(listings, excluded)
    for name, value in sorted(shares.items(), key=lambda item: -item[1])[:8]:
        spice.log(f"pn:   {name} {scale * np.sqrt(value):.3f} Hz/sqrt(Hz) at 1 MHz")
    spice.log(f"pn: tuning nodes {scale * np.sqrt(squared[-1]):.3f} Hz/sqrt(Hz) at 1 MHz, "
              f"{scale * np.sqrt(squared[0]):.3f} at {FREQUENCIES[0] / 1e3:.0f} kHz")
    return {"nodes": nodes, "sensitivity": sensitivity * scale, "squared": squared, "scale": scale,
            "small_signal_gain": small_signal_gain, "resonance": base}
