"""Oscillator phase noise from the impulse sensitivity function"""
import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import isf  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402
from osc_measure import cell_devices, oscillation_frequency, pair_devices, tuning_point  # noqa: E402
from tank import fixture, kicked_transient  # noqa: E402

# Load the band tables by path, because benches/model.py shadows the model folder.
_spec = importlib.util.spec_from_file_location("bands", Path(__file__).resolve().parents[1] / "model" / "bands.py")
_bands = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_bands)
BANDS = _bands.BANDS

# transients, 200 steps a cycle where the phase is read
STEP = 1.25e-12
# The centre tap settles through its large capacitor with a time constant near 25 ns, so one
# settling run goes on until the amplitude is steady to within 0.5%, and its last time point
# starts the reference and the kicked runs.
SETTLE = 60e-9
# The restarted runs begin 2 ns before the first kick, so that the restart's own step is over.
# The transistors' internal body nodes take no initial condition, and the restart lifts the
# amplitude by about 0.3%, which then decays with the centre tap.
RESTART = 2e-9
KICKS = 16
SPACING = 4e-9
TAIL = 6e-9
# The 2 KICKS kicks go into KICK_RUNS kicked runs side by side, each spread over the whole cycle,
# so that each run, and the reference, lasts only as long as its share of the kicks.
KICK_RUNS = 2
LENGTH = RESTART + 2 * KICKS // KICK_RUNS * SPACING + TAIL

# The kicks are timed from the restarted reference, and are kept while no two neighbouring
# phases on it lie more than three even spacings apart. They spread over a quarter cycle more
# than one, because kicks spread over exactly one cycle left one kicked run's phase steps with a
# tail slower than 10 ns (tt, extracted core) and moved the estimate by 0.3 dB.
SPAN = 1.25
MAX_GAP = 3 * 2 * np.pi / (2 * KICKS)

# Each kick is 1 mA for 5 ps, about 0.25% of the tank charge.
CURRENT = 1e-3
RAMP = 2.5e-12
CHARGE = 2 * RAMP * CURRENT

# The phase settles with a time constant near 2 ns at tt, slower than the 4 ns spacing allows, so
# each kick's step is fitted with an exponential tail instead of waited out.
GUARD = 1e-9
TAUS = tuple(np.geomspace(0.5e-9, 10e-9, 31))

# noise analyses
POINTS = 16
LOW = 1e6
OFFSET = 1e6
TARGET = 4.0e9

# differential inductance of the coil model, 0.60 nH a half with k = 0.40
COIL = 2 * 0.60e-9 * 1.40

# Devices of the fixture outside the core, by instance
GROUPS = (
    ("tail", ("xsource", "xbias")),
    ("coil", ("xcoil",)),
)
CORE = "xcore"
# The core's devices are grouped by their nets, because an extracted core renames them: the pair
# by its cross-coupled nets, the bank's switches, inverters and plate resistors by the bank's own nets.
BANK_NET = re.compile(r"(gp|gn|fp|fn|bb)[0-3](__\w+)?")
SOURCES = ("pair", "tail", "coil", "bank", "other", "tuning")
PASSIVE = ("coil", "bank", "other")

# The filter's last section belongs to the loop filter, whose noise the loop model counts.
EXCLUDED = ("rctl", "rnin")

MOS_PARTS = {"id", "1overf", "rd", "rs", "rg", "rbpb", "rbpd", "rbps", "rbdb", "rbsb", "igs", "igd", "igb"}
ENTRY = re.compile(r"^\s*onoise[._](\S+)\s*=\s*([-+0-9.eE]+)\s*$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def settling_deck(code, vctrl):
    """Free run from a start-up kick to SETTLE, writing every node at its last time points to snap.txt."""
    return kicked_transient(f"oscillator settling at code {code} and VCTRL {vctrl:.4f} V", vctrl, code, "all",
                            STEP, SETTLE, SETTLE - 4 * STEP, "snap.txt")


def read_snapshot(path):
    """Node voltages and coil currents at the last time point of a settling run's snap.txt."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no snapshot file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows or names[:1] != ["time"] or any(len(row) != len(names) for row in rows):
        raise spice.SimulationError(f"{path}: not a wrdata table of named vectors")
    try:
        last = dict(zip(names, (float(value) for value in rows[-1])))
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    currents = {}
    for branch, name in (("l.xcoil.ltop#branch", "itop"), ("l.xcoil.lbot#branch", "ibot")):
        if branch not in last:
            raise spice.SimulationError(f"{path}: no coil current {branch}")
        currents[name] = last[branch]
    nodes = {name: value for name, value in last.items() if name != "time" and "#" not in name}
    for node in ("tp", "tn", "ct"):
        if node not in nodes:
            raise spice.SimulationError(f"{path}: no voltage of node {node}")
    if not all(np.isfinite(list(nodes.values()) + list(currents.values()))):
        raise spice.SimulationError(f"{path}: a value of the snapshot is not finite")
    return {"time": last["time"], "nodes": nodes, "coil": currents}


def restart_lines(snapshot):
    """Initial conditions of every node, read with uic."""
    return "\n".join(f".ic v({name})={value:.9g}" for name, value in snapshot["nodes"].items())


def transient_deck(code, vctrl, snapshot, kicks=None, length=LENGTH):
    """Free run restarted from SNAPSHOT, with charge kicks into TP and TN when KICKS is given."""
    text = fixture(vctrl, code, coil=snapshot["coil"])
    conditions = restart_lines(snapshot)
    sources = ""
    if kicks is not None:
        for node in ("tp", "tn"):
            points = ["0 0"]
            for moment in kicks[node]:
                start = moment - 1.5 * RAMP
                points += [f"{start:.9e} 0", f"{start + RAMP:.9e} {CURRENT:g}",
                           f"{start + 2 * RAMP:.9e} {CURRENT:g}", f"{start + 3 * RAMP:.9e} 0"]
            sources += f"iq{node} 0 {node} pwl({' '.join(points)})\n"
    return f"""oscillator phase at code {code} and VCTRL {vctrl:.4f} V
{spice.header()}
{text}
* state of the settling run's last time point
{conditions}

* charge kicks
{sources}
.options method=trap klu
.control
set wr_singlescale
save v(tp) v(tn) v(ct)
tran {STEP:g} {length:g} 0 {STEP:g} uic
wrdata run.txt v(tp) v(tn) v(ct)
.endc
.end
"""


def noise_deck(code, vctrl, holds, frequency):
    """Operating point and noise into the held tank nodes at each (v(tp), v(tn)) of HOLDS."""
    lines = []
    for index, (tp, tn) in enumerate(holds):
        lines += [f"alter @vhtp[dc] = {tp:.6f}", f"alter @vhtn[dc] = {tn:.6f}", "op", "print v(ct) i(vprobe)"]
        for band, at in (("high", frequency), ("low", LOW)):
            for output in ("p", "n", "s"):
                lines.append(f"noise v(o{output}) vnin lin 1 {at:.6g} {at:.6g} 1")
                lines.append(f"print all > noise_{index}_{band}_{output}.txt")
    control = "\n".join(lines)
    return f"""oscillator noise into the held tank at code {code} and VCTRL {vctrl:.4f} V
{spice.header()}
{fixture(vctrl, code, bypass=False)}
* tank nodes held at the waveform's values, CT left to the coil and the source
vhtp tp 0 dc 0.6
vhtn tn 0 dc 0.6

* sensed currents into each node and into both
hp op 0 vhtp 1
hn on 0 vhtn 1
hs1 os1 0 vhtp 1
hs os os1 vhtn 1

* noise input, kept apart from the circuit
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.control
{control}
.endc
.end
"""


def contributions(path):
    """Total and flicker noise amplitude of each device in one 'print all' of a noise analysis."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no noise listing {path}")
    total, flicker = {}, {}
    for line in path.read_text().splitlines():
        match = ENTRY.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "spectrum":
            continue
        if name.endswith("_1overf"):
            flicker[name[:-7]] = value
            continue
        if name.endswith("_thermal"):
            continue
        if name.startswith("m."):
            head, _, part = name.rpartition(".")
            if part in MOS_PARTS:
                if part == "1overf":
                    flicker[head] = value
                continue
        total[name] = value
    if not total:
        raise spice.SimulationError(f"{path}: no device noise listed")
    for name in flicker:
        if name not in total:
            raise spice.SimulationError(f"{path}: flicker of {name} without its total")
    return {name: (total[name], flicker.get(name, 0.0)) for name in total}


def instance(device):
    """Instance path of a listed device, without the device letter and the kit's model name."""
    path = re.sub(r"^[a-z]\.", "", device)
    return re.sub(r"\.m?sky130_fd_pr__\w+$", "", path)


def core_groups(text):
    """{device: group} of every device of vco_core in a netlist, from the nets it touches."""
    pair = {name for name, _, _ in pair_devices(text)}
    groups = {}
    for name, terminals, _ in cell_devices(text, "vco_core"):
        if name in pair:
            groups[name] = "pair"
        elif any(BANK_NET.fullmatch(node) for node in terminals):
            groups[name] = "bank"
        else:
            groups[name] = "other"
    return groups


_core = {}


def netlist_groups():
    """core_groups() of the netlist that signoff hands the bench, read once."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST is not set to a readable file")
    if path not in _core:
        _core[path] = core_groups(Path(path).read_text())
    return _core[path]


def group(device, core=None):
    """Source group of a device in a noise listing; None for the filter's part of the fixture."""
    path = instance(device)
    if path in EXCLUDED:
        return None
    head, _, rest = path.partition(".")
    if head == CORE:
        core = netlist_groups() if core is None else core
        name = rest.split(".")[0]
        if name not in core:
            raise spice.SimulationError(f"{device} is not a device of vco_core in the netlist")
        return core[name]
    for name, prefixes in GROUPS:
        if path.startswith(prefixes):
            return name
    return "other"


def lock_point(corner, vdd, folder):
    """Bank code and VCTRL for 4 GHz, from the band tables or, at another corner, from a short search."""
    return lock_point_and_gain(corner, vdd, folder)[:2]


def lock_point_and_gain(corner, vdd, folder):
    """Bank code, VCTRL and oscillator gain for 4 GHz, from the band tables or from a short search."""
    if corner in BANDS:
        table = BANDS[corner]
        vctrl, gain = tuning_point(np.array(table["curve_vctrl"]), np.array(table["curve_hz"]), TARGET)
        return table["centre_code"], float(vctrl), float(gain)
    import osc
    spice.log(f"pn: no band table for {corner}, searching the bank at 0.85 V")
    low, high = 0, 15
    frequency = {}
    while low < high:
        code = (low + high) // 2
        (frequency[code], _, _), = osc.transients([(code, 0.85)], "search", vdd, folder)
        if frequency[code] < TARGET:
            low = code + 1
        else:
            high = code
    code = low
    codes = [c for c in (code - 1, code) if 0 <= c <= 15]
    for c in codes:
        if c not in frequency:
            (frequency[c], _, _), = osc.transients([(c, 0.85)], "search", vdd, folder)
    code = min(codes, key=lambda c: abs(frequency[c] - TARGET))
    window = (0.55, 1.15)
    ends = [r[0] for r in osc.transients([(code, v) for v in window], "search", vdd, folder)]
    control = np.array([window[0], 0.85, window[1]])
    tuned = np.array([ends[0], frequency[code], ends[1]])
    vctrl, gain = tuning_point(control, tuned, TARGET)
    return code, float(vctrl), float(gain)


def settle(folder, code, vctrl):
    """The settling run's state at SETTLE, which starts every run of the estimate."""
    spice.run(settling_deck(code, vctrl), "settle", folder / "settle")
    snapshot = read_snapshot(folder / "settle" / "snap.txt")
    if abs(snapshot["time"] - SETTLE) > STEP:
        raise spice.SimulationError(f"the settling run stopped at {snapshot['time']:.4g} s, not {SETTLE:g} s")
    nodes = snapshot["nodes"]
    spice.log(f"pn: settled state of {len(nodes)} nodes at {SETTLE * 1e9:.0f} ns, TP {nodes['tp']:.4f} V, "
              f"TN {nodes['tn']:.4f} V, CT {nodes['ct']:.4f} V")
    return snapshot


def run_transient(deck, folder, name, length=LENGTH):
    spice.run(deck, "phase", folder / name)
    time, (tp, tn, ct) = spice.read_wrdata(folder / name / "run.txt", 3)
    if time[-1] < 0.999 * length:
        raise spice.SimulationError(f"{name} stopped at {time[-1]:.3g} s")
    return time, tp - tn, tp, tn, ct


def amplitude(time, differential, start, stop):
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 10:
        raise isf.IsfError(f"no samples between {start:.3g} and {stop:.3g} s")
    return float(np.max(differential[window]) - np.min(differential[window])) / 2


def place_kicks(time, differential):
    """Kick times of each kicked run, each node's 16 in all spread evenly over SPAN periods."""
    rising, _ = isf.edges(time, differential)
    return kicks_at_edges(rising, SPAN)


def kicks_at_edges(rising, span=1.0):
    """Kick times for TP and TN at even shares of SPAN periods between RISING edges.

    Returns one {node: times} for each of the KICK_RUNS kicked runs. The k-th pair of kicks, TP at
    share k and TN half a share later, goes to run k mod KICK_RUNS, so each run covers the cycle.
    """
    runs = [{"tp": [], "tn": []} for _ in range(KICK_RUNS)]
    for index in range(2 * KICKS):
        node = "tp" if index % 2 == 0 else "tn"
        share = span * (index // 2 + 0.5 * (index % 2)) / KICKS % 1.0
        run, position = (index // 2) % KICK_RUNS, (index // 2) // KICK_RUNS * 2 + index % 2
        moment = RESTART + position * SPACING
        edge = np.searchsorted(rising, moment)
        if edge + 1 >= rising.size:
            raise isf.IsfError("the reference run is too short for the kicks")
        period = rising[edge + 1] - rising[edge]
        runs[run][node].append(rising[edge] + share * period)
    return [{node: np.array(values) for node, values in kicks.items()} for kicks in runs]


def all_kicks(kicks):
    """Every kick time of a list of runs, or of one run's {node: times}."""
    runs = [kicks] if isinstance(kicks, dict) else list(kicks)
    return np.concatenate([run[node] for run in runs for node in ("tp", "tn")])


def largest_gap(time, differential, kicks):
    """Largest gap between the phases of all kicks of all runs on the reference, in radians."""
    phases = np.sort(np.mod(isf.kick_phases(time, differential, all_kicks(kicks)), 2 * np.pi))
    return float(np.max(np.diff(np.concatenate([phases, [phases[0] + 2 * np.pi]]))))


def node_sensitivity(reference, kicked, frequency, kicks):
    """Phase per charge of both tank nodes, at the reference's phase of each kick.

    KICKED holds each kicked run's (time, differential) and KICKS each run's kick times. Returns the
    phases and sensitivities of each node over all runs, the runs' time constants and worst residual,
    and the largest step.
    """
    ref_time, ref_diff = reference
    if len(kicked) != len(kicks) or not kicked:
        raise isf.IsfError(f"{len(kicked)} kicked runs for {len(kicks)} sets of kicks")
    result = {"tp": ([], []), "tn": ([], [])}
    taus, residuals, largest = [], [], 0.0
    for (kick_time, kick_diff), run in zip(kicked, kicks):
        times, phases = isf.excess_phase(ref_time, ref_diff, kick_time, kick_diff, frequency)
        moments = np.sort(all_kicks(run))
        steps, tau, residual = isf.kick_steps(times, phases, moments, GUARD, TAUS)
        for node in ("tp", "tn"):
            index = np.searchsorted(moments, run[node])
            result[node][0].append(isf.kick_phases(ref_time, ref_diff, run[node]))
            result[node][1].append(isf.sensitivity(steps[index], CHARGE))
        taus.append(tau)
        residuals.append(residual)
        largest = max(largest, float(np.max(np.abs(steps))))
    nodes = {node: (np.concatenate(at), np.concatenate(h)) for node, (at, h) in result.items()}
    return nodes, taus, max(residuals), largest


def bias_points(time, differential, tp, tn):
    """Phase and held node voltages at POINTS instants over the reference's last whole cycle."""
    rising, _ = isf.edges(time, differential)
    start, stop = rising[-2], rising[-1]
    phases = 2 * np.pi * np.arange(POINTS) / POINTS
    moments = start + (stop - start) * phases / (2 * np.pi)
    holds = [(float(np.interp(m, time, tp)), float(np.interp(m, time, tn))) for m in moments]
    return phases, holds


def read_noise(folder, index, band):
    """Per-device powers into TP, TN and both, as {device: (total, flicker)} for each."""
    listing = {}
    for output in ("p", "n", "s"):
        listing[output] = contributions(folder / f"noise_{index}_{band}_{output}.txt")
    names = set(listing["p"])
    if set(listing["n"]) != names or set(listing["s"]) != names:
        raise spice.SimulationError(f"noise listings at point {index} name different devices")
    return listing


def source_terms(folder, count, h_tp, h_tn):
    """White and flicker terms of each source group, and each group's differential noise power."""
    devices = {}
    differential = {}
    for index in range(count):
        high = read_noise(folder, index, "high")
        low = read_noise(folder, index, "low")
        hp, hn = h_tp[index], h_tn[index]
        for device in high["p"]:
            name = group(device)
            if name is None:
                continue
            record = devices.setdefault(device, {"white": [], "flicker": [], "base": []})
            powers = [high[o][device][0] ** 2 for o in ("p", "n", "s")]
            record["white"].append(float(isf.weighted_power(hp, hn, *powers)))
            shares = differential.setdefault(name, np.zeros(count))
            shares[index] += (2 * powers[0] + 2 * powers[1] - powers[2]) / 4

            flicker = [low[o][device][1] ** 2 for o in ("p", "n", "s")]
            record["flicker"].append(float(isf.signed_amplitude(hp, hn, *flicker)))

            # Baseband noise of the source and its mirror reaches the tank only through the coil,
            # so their thermal noise is also carried through the cycle's mean sensitivity.
            if name == "tail":
                thermal = [max(low[o][device][0] ** 2 - low[o][device][1] ** 2, 0.0) for o in ("p", "n", "s")]
                record["base"].append(float(isf.signed_amplitude(hp, hn, *thermal)))

    terms = {}
    for device, record in devices.items():
        white, flicker = isf.source_terms(record["white"], record["flicker"])
        if record["base"]:
            white += float(np.mean(record["base"]) ** 2)
        total = terms.setdefault(group(device), [0.0, 0.0])
        total[0] += white
        total[1] += flicker
    return ({name: tuple(value) for name, value in terms.items()},
            {name: float(np.mean(values)) for name, values in differential.items()})


def estimate(folder, vdd, code, vctrl, gain):
    """Phase-noise estimate at one bank code and VCTRL; every figure is an ISF and .noise estimate.

    GAIN is the oscillator's large-signal gain at the lock point, in Hz/V.
    """
    folder = Path(folder)

    # one settling run, then the reference and the kicked runs from its last state
    spice.log(f"pn: settling run at code {code}, VCTRL {vctrl:.4f} V, {SETTLE * 1e9:.0f} ns at {STEP * 1e12:g} ps")
    snapshot = settle(folder, code, vctrl)
    spice.log(f"pn: reference and then {KICK_RUNS} kicked runs from that state, {LENGTH * 1e9:.0f} ns each, "
              f"{2 * KICKS} kicks of {CHARGE * 1e15:g} fC in all")
    ref_time, ref_diff, tp, tn, ct = run_transient(transient_deck(code, vctrl, snapshot), folder, "reference")
    kicks = place_kicks(ref_time, ref_diff)
    kicked = spice.parallel([lambda run=run, index=index: run_transient(
        transient_deck(code, vctrl, snapshot, run), folder, f"kicked_{index}")[:2] for index, run in enumerate(kicks)])
    frequency = oscillation_frequency(ref_time, ref_diff, RESTART)
    early = amplitude(ref_time, ref_diff, RESTART - 1e-9, RESTART)
    late = amplitude(ref_time, ref_diff, LENGTH - 1e-9, LENGTH)
    spice.log(f"pn: {frequency / 1e9:.4f} GHz, amplitude {early:.4f} V before the kicks, {late:.4f} V at the end")
    if abs(frequency - TARGET) > 0.01 * TARGET:
        raise isf.IsfError(f"code {code} at {vctrl:.3f} V runs at {frequency / 1e9:.4f} GHz, not near 4 GHz")
    if abs(late - early) > 0.01 * late:
        raise isf.IsfError(f"amplitude moved from {early:.4f} to {late:.4f} V over the kicks, not settled")

    gap = largest_gap(ref_time, ref_diff, kicks)
    if gap > MAX_GAP:
        raise isf.IsfError(f"the kicks leave a {np.degrees(gap):.0f} degree gap on the reference")
    spice.log(f"pn: largest gap between kick phases {np.degrees(gap):.1f} degrees")
    nodes, taus, residual, largest = node_sensitivity((ref_time, ref_diff), kicked, frequency, kicks)
    tau = float(np.mean(taus))
    spice.log(f"pn: tail time constants {', '.join(f'{t * 1e9:.2f}' for t in taus)} ns, fit residual up to "
              f"{residual * 1e6:.2f} urad against steps up to {largest * 1e3:.3f} mrad")

    # ISF of TP, normalised to the side capacitance times the differential amplitude
    side = 2 / ((2 * np.pi * frequency) ** 2 * COIL)
    q_max = side * late
    phase_tp, h_tp = nodes["tp"]
    phase_tn, h_tn = nodes["tn"]
    gamma_rms, gamma_dc = isf.gamma_figures(phase_tp, h_tp * q_max)
    mirror = isf.periodic(phase_tn, h_tn, phase_tp + np.pi)
    spice.log(f"pn: gamma rms {gamma_rms:.3f}, mean {gamma_dc:.3f}; TN against TP half a cycle on, "
              f"rms difference {np.sqrt(np.mean((mirror - h_tp) ** 2)) * q_max:.3f}")

    # noise into the held tank at each bias point
    points, holds = bias_points(ref_time, ref_diff, tp, tn)
    spice.log(f"pn: operating point and noise at {POINTS} points of the cycle")
    text = spice.run(noise_deck(code, vctrl, holds, frequency), "noise", folder / "noise")
    temperatures = {float(t) for t in TEMPERATURE.findall(text)}
    if len(temperatures) != 1:
        raise spice.SimulationError(f"noise log gives temperatures {sorted(temperatures)}")
    temperature = temperatures.pop() + 273.15
    hp = isf.periodic(phase_tp, h_tp, points)
    hn = isf.periodic(phase_tn, h_tn, points)
    terms, differential = source_terms(folder / "noise", POINTS, hp, hn)

    # baseband noise on the varactor and bank nodes, which moves the tank's capacitance
    tuned = tuning.estimate(folder / "tuning", code, vctrl, gain, EXCLUDED)
    terms["tuning"] = tuning.terms(tuned["squared"], tuned["scale"], LOW)

    # sum the sources
    each, total = isf.total(terms, SOURCES, OFFSET, LOW)
    corner = isf.flicker_corner(terms, LOW)

    # Leeson check, with Rp from the tank's and loads' differential noise and F from the ISF sum
    passive = sum(differential.get(s, 0.0) for s in PASSIVE)
    rp = 4 * isf.BOLTZMANN * temperature / passive
    quality = rp / (2 * np.pi * frequency * COIL)
    white_all = sum(t[0] for name, t in terms.items() if name != "tuning")
    factor = white_all / sum(terms[s][0] for s in PASSIVE)
    check = isf.leeson(temperature, factor, late, rp, quality, frequency, OFFSET)

    curve = np.geomspace(1e4, 1e8, 41)
    rows = [[f] + [isf.phase_noise(*terms[s], f, LOW) for s in SOURCES] for f in curve]
    table = np.array(rows)
    with open(folder / "pn_sources.txt", "w") as handle:
        handle.write("offset_hz " + " ".join(f"{s}_dbc" for s in SOURCES) + " total_dbc\n")
        for row in table:
            values = [10 * np.log10(v) for v in row[1:]]
            handle.write(f"{row[0]:.6g} " + " ".join(f"{v:.3f}" for v in values)
                         + f" {10 * np.log10(np.sum(row[1:])):.3f}\n")

    name, _ = isf.dominant(each)
    spice.log(f"pn: {isf.decibels(total):.2f} dBc/Hz at 1 MHz, dominated by {name}, flicker corner {corner / 1e3:.1f} kHz")
    return {
        "pn_1mhz": isf.decibels(total),
        "flicker_corner": corner,
        "sources": {s: isf.decibels(each[s]) for s in SOURCES},
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "q_max": q_max,
        "leeson": isf.decibels(check),
        "factor": factor,
        "amplitude": late,
        "rp": rp,
        "frequency": frequency,
        "tau": tau,
    }


def oscillator_noise(folder, vdd, code, vctrl, detail=None, gain=None):
    """Phase noise at 1 MHz from 4 GHz (dBc/Hz) and flicker corner (Hz), both ISF and .noise estimates.

    GAIN is the oscillator's gain at the lock point (Hz/V); without it the band table's is taken,
    which needs CODE to be the table's lock band. When DETAIL is a dict it receives every other
    figure of the estimate.
    """
    if gain is None:
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        table = BANDS.get(corner)
        if table is None or table["centre_code"] != code:
            raise spice.SimulationError(f"no oscillator gain for code {code} at {corner}")
        _, gain = tuning_point(np.array(table["curve_vctrl"]), np.array(table["curve_hz"]), TARGET)
    result = estimate(folder, vdd, code, vctrl, float(gain))
    if detail is not None:
        detail.update(result)
    return {"pn_1mhz": result["pn_1mhz"], "flicker_corner": result["flicker_corner"]}


def main():
    # yield the cores to the model and loop benches
    spice.NICE = max(spice.NICE, 5)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = spice.workdir()
    code, vctrl, gain = lock_point_and_gain(corner, vdd, folder)
    detail = {}
    noise = oscillator_noise(folder, vdd, code, vctrl, detail, gain)

    # every figure below is an estimate from simulated sensitivities and .noise
    print(f"pn_1mhz_dbc = {noise['pn_1mhz']:.2f}")
    for source in SOURCES:
        print(f"pn_{source}_dbc = {detail['sources'][source]:.2f}")
    print(f"gamma_rms = {detail['gamma_rms']:.4f}")
    print(f"gamma_dc = {detail['gamma_dc']:.4f}")
    print(f"q_max_fc = {detail['q_max'] * 1e15:.1f}")
    print(f"flicker_corner_khz = {noise['flicker_corner'] / 1e3:.2f}")
    print(f"leeson_1mhz_dbc = {detail['leeson']:.2f}")
    print(f"leeson_f = {detail['factor']:.3f}")
    print(f"amplitude_v = {detail['amplitude']:.4f}")
    print(f"rp_ohm = {detail['rp']:.1f}")
    print(f"code_4g = {code}")
    print(f"vctrl_4g_v = {vctrl:.4f}")
    print(f"frequency_ghz = {detail['frequency'] / 1e9:.4f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"pn: {error}")
        sys.exit(1)
