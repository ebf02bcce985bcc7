"""Oscillator measurements"""
import re

import numpy as np


class MeasureError(ValueError):
    pass


def _vectors(*arrays, least=2):
    out = []
    for array in arrays:
        vector = np.asarray(array)
        if vector.ndim != 1 or vector.size < least:
            raise MeasureError(f"expected a vector of at least {least} points, got shape {vector.shape}")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("vector holds NaN or infinity")
        out.append(vector)
    if len({v.size for v in out}) != 1:
        raise MeasureError("vectors differ in length")
    return out


def resonance(frequency, admittance):
    """Lowest frequency where the susceptance crosses zero going up (a parallel resonance)."""
    frequency, admittance = _vectors(frequency, admittance)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise steadily")
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasureError("susceptance never crosses zero going up")
    k = rising[0]

    # interpolate between the bracketing points
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    return frequency[k] + share * (frequency[k + 1] - frequency[k])


def conductance_at(frequency, admittance, at):
    """Real part of the admittance at frequency AT, interpolated."""
    frequency, admittance = _vectors(frequency, admittance)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(at, frequency, admittance.real))


def startup_gain(frequency, admittance, gm):
    """Loop gain of a cross-coupled pair of transconductance GM each on its tank.

    ADMITTANCE is the differential admittance with the pair in place, whose
    own share of it is -gm/2.
    """
    if not np.isfinite(gm) or gm <= 0:
        raise MeasureError(f"transconductance must be positive, got {gm}")
    at = resonance(frequency, admittance)
    loss = conductance_at(frequency, admittance, at) + gm / 2
    if loss <= 0:
        raise MeasureError("tank loss came out negative")
    return (gm / 2) / loss


def oscillation_frequency(time, signal, start):
    """Mean frequency from the rising zero crossings of SIGNAL after time START."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise steadily")
    keep = time >= start
    time, signal = time[keep], signal[keep]
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if rising.size < 3:
        raise MeasureError(f"only {rising.size} rising crossings after {start:g} s")

    # interpolate each crossing
    share = -signal[rising] / (signal[rising + 1] - signal[rising])
    crossings = time[rising] + share * (time[rising + 1] - time[rising])
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def overlaps(low, high):
    """Overlap of each band with the next code's band, as a share of their mean width.

    LOW and HIGH are each band's frequencies at the two ends of the control
    window, in code order.
    """
    low, high = _vectors(low, high)
    width = high - low
    if np.any(width <= 0):
        raise MeasureError("a band does not rise with the control voltage")
    return (high[:-1] - low[1:]) / (0.5 * (width[:-1] + width[1:]))


def worst(values, lowest=True):
    """Worst value and its index: the lowest, or the highest with LOWEST false."""
    (values,) = _vectors(values, least=1)
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return float(values[index]), index


def centred_code(low, high, target):
    """Code whose band holds TARGET nearest its middle."""
    low, high = _vectors(low, high, least=1)
    holds = (low <= target) & (target <= high)
    if not np.any(holds):
        raise MeasureError(f"no band holds {target:g}")
    position = np.abs((target - low) / (high - low) - 0.5)
    position[~holds] = np.inf
    return int(np.argmin(position))


def tuning_point(control, frequency, target):
    """Control voltage that gives TARGET on a tuning curve, and the gain there.

    The first rising segment that brackets TARGET is used, so a curve that
    folds over away from the target still gives an answer.
    """
    control, frequency = _vectors(control, frequency)
    if np.any(np.diff(control) <= 0):
        raise MeasureError("control voltages must rise steadily")
    slope = np.diff(frequency) / np.diff(control)
    brackets = (np.minimum(frequency[:-1], frequency[1:]) <= target) & \
               (target <= np.maximum(frequency[:-1], frequency[1:])) & (slope > 0)
    if not np.any(brackets):
        raise MeasureError(f"no rising segment of the tuning curve holds {target:g}")
    k = int(np.argmax(brackets))
    voltage = control[k] + (target - frequency[k]) / slope[k]
    return voltage, slope[k]


def _cards(text):
    """Netlist cards with continuation lines joined and comments dropped."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"line {number}: continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
            continue
        cards.append((number, line))
    return cards


def _split_card(number, card):
    """Name, positional fields and parameters of a device card."""
    fields = re.sub(r"\s*=\s*", "=", card.lower()).split()
    positional, parameters = [], {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value or "=" in value:
                raise MeasureError(f"line {number}: cannot read parameter '{field}'")
            parameters[key] = value
        elif parameters:
            raise MeasureError(f"line {number}: '{field}' follows the parameters")
        else:
            positional.append(field)
    if len(positional) < 3:
        raise MeasureError(f"line {number}: device card too short: {card}")
    return positional[0], positional[1:], parameters


def _on(node, net):
    """True when NODE is NET or one of its pieces after an RC extraction (NET__1)."""
    return node == net or node.startswith(net + "__")


def cell_devices(text, cell="vco_core", ports=()):
    """(name, terminals, model) of every device card of CELL in a netlist, lower case.

    CELL must have every one of PORTS.

    Resistor, capacitor and inductor cards give their two nodes and their letter as the model.
    A card that instantiates another cell of the same netlist fails, because its devices cannot be seen.
    """
    cell = cell.lower()
    cards = _cards(text)
    defined = {card.split()[1].lower() for _, card in cards
               if card.lower().startswith(".subckt") and len(card.split()) > 1}
    body, inside, found = [], False, 0
    for number, card in cards:
        words = card.lower().split()
        if words[0] == ".subckt":
            if inside:
                raise MeasureError(f"line {number}: subcircuit inside {cell}")
            if len(words) > 1 and words[1] == cell:
                inside, found = True, found + 1
                nodes = [w for w in words[2:] if "=" not in w]
                missing = [p for p in ports if p not in nodes]
                if missing:
                    raise MeasureError(f"line {number}: {cell} has no port {', '.join(missing)}")
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside:
            body.append((number, card))
    if found != 1:
        raise MeasureError(f"netlist defines {cell} {found} times")
    if inside:
        raise MeasureError(f"{cell} has no .ends")

    devices = []
    for number, card in body:
        kind = card[0].lower()
        if kind == ".":
            continue
        name, fields, _ = _split_card(number, card)
        if kind in "xm":
            model, terminals = fields[-1], fields[:-1]
            if kind == "x" and model in defined:
                raise MeasureError(f"line {number}: {name} is a cell of the netlist, whose devices cannot be seen here")
        else:
            model, terminals = kind, fields[:2]
        devices.append((name, terminals, model))
    return devices


def pair_devices(text, cell="vco_core", ports=("tp", "tn")):
    """Cross-coupled nfets of CELL in a netlist, however named or split into fingers.

    Every nfet whose gate is on one tank port and whose drain or source is on
    the other counts, and the other diffusion must be on neither port. Returns
    (instance, probe, side) for each, PROBE being the device's path under the
    cell's instance and SIDE the port that its channel drives.
    """
    devices = []
    for name, terminals, model in cell_devices(text, cell, ports):
        if not model.startswith("sky130_fd_pr__nfet"):
            continue
        if len(terminals) != 4:
            raise MeasureError(f"nfet {name} has {len(terminals)} terminals")
        drain, gate, source, _ = terminals
        for side, other in (ports, ports[::-1]):
            if not _on(gate, other):
                continue
            diffusions = [node for node in (drain, source) if _on(node, side)]
            rest = [node for node in (drain, source) if not _on(node, side)]
            if len(diffusions) == 1 and not any(_on(rest[0], port) for port in ports):
                if not re.fullmatch(r"[a-z0-9_]+", name):
                    raise MeasureError(f"device name {name} cannot be probed")
                probe = f"{name}.m{model}" if name.startswith("x") else name
                devices.append((name, probe, side))
    sides = {side for _, _, side in devices}
    if sides != set(ports):
        raise MeasureError(f"{cell} holds no cross-coupled nfet driving {', '.join(sorted(set(ports) - sides))}")
    return devices


def gain_spread(control, frequency, low=0.55, high=1.15):
    """Spread of the tuning gain over LOW to HIGH, as (max - min) / (max + min), and the gains.

    The gain of each segment between neighbouring control voltages that lies
    inside LOW to HIGH counts.
    """
    control, frequency = _vectors(control, frequency)
    if np.any(np.diff(control) <= 0):
        raise MeasureError("control voltages must rise steadily")
    slope = np.diff(frequency) / np.diff(control)
    inside = (control[:-1] >= low - 1e-9) & (control[1:] <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two segments lie inside {low:g} to {high:g} V")
    gains = slope[inside]

    # a segment that does not rise is as far from flat as a curve can be
    if np.any(gains <= 0):
        return 1.0, gains
    return float((gains.max() - gains.min()) / (gains.max() + gains.min())), gains


def band_spans(low, high):
    """Each band's span over the control window and the largest step between neighbouring bands.

    The step is taken at both ends of the window, so a bank bit whose plates
    differ from the others shows at either end.
    """
    low, high = _vectors(low, high)
    spans = high - low
    if np.any(spans <= 0):
        raise MeasureError("a band does not rise with the control voltage")
    steps = np.concatenate((np.diff(low), np.diff(high)))
    if np.any(steps <= 0):
        raise MeasureError("the bands do not rise with the bank code")
    return spans, float(steps.max())


def _rising_sides(codes, frequency, mid, where):
    change = np.diff(frequency)
    if not np.all(change > 0):
        raise MeasureError(f"the frequency at {where} does not rise steadily with the tracking code")
    centre = frequency[int(np.nonzero(codes == mid)[0][0])]
    return float(frequency[-1] - centre), float(centre - frequency[0]), change / np.diff(codes)


def tracking_sides(codes, cold, hot, mid):
    """Range above and below MID with the part cold and hot, and the largest change of one code.

    COLD and HOT are the frequencies at CODES at the two ends of the temperature range. A higher
    code must raise the frequency at every step at both ends, or the sides mean nothing.
    """
    codes, cold, hot = _vectors(codes, cold, hot, least=3)
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("codes must rise steadily")
    if mid not in codes or mid in (codes[0], codes[-1]):
        raise MeasureError(f"mid-code {mid} must be one of the inner codes run")
    up_cold, down_cold, steps_cold = _rising_sides(codes, cold, mid, "the cold end")
    up_hot, down_hot, steps_hot = _rising_sides(codes, hot, mid, "the hot end")
    step = float(max(steps_cold.max(), steps_hot.max()))
    return {"up_hot": up_hot, "down_cold": down_cold, "up_cold": up_cold, "down_hot": down_hot, "step": step}


def tracking_budget(drift_span, band_span, margin=1.3, share=0.3):
    """Range that each side of mid-code must cover: MARGIN times the drift's span plus SHARE of a band.

    DRIFT_SPAN is the largest excursion of the drift over the temperature range and BAND_SPAN the
    lock band's span, both in Hz.
    """
    values = np.array([drift_span, band_span], dtype=float)
    if not np.all(np.isfinite(values)) or drift_span < 0 or band_span <= 0:
        raise MeasureError(f"cannot budget a drift span of {drift_span} Hz with a band of {band_span} Hz")
    return margin * drift_span + share * band_span


def tracking_margin(up_hot, down_cold, budget):
    """Smaller side, each judged at the end where it is spent, over the budget."""
    values = np.array([up_hot, down_cold, budget], dtype=float)
    if not np.all(np.isfinite(values)) or budget <= 0:
        raise MeasureError(f"cannot judge sides of {up_hot} and {down_cold} Hz against {budget} Hz")
    return float(min(up_hot, down_cold) / budget)


def reference_drift(cold, mid, hot):
    """Change of a figure from the cold to the hot end as a share of its value at mid-range."""
    values = np.array([cold, mid, hot], dtype=float)
    if not np.all(np.isfinite(values)) or mid == 0:
        raise MeasureError(f"cannot take a drift from {cold}, {mid} and {hot}")
    return float((hot - cold) / mid)


def loaded_q(frequency, admittance, gm):
    """Loaded Q of the tank at its resonance, with the pair's own -gm/2 taken back out.

    ADMITTANCE is the differential admittance with a pair of transconductance
    GM each in place. Q is f0 times the susceptance's slope over twice the
    conductance that is left.
    """
    frequency, admittance = _vectors(frequency, admittance)
    if not np.isfinite(gm) or gm < 0:
        raise MeasureError(f"transconductance must be zero or positive, got {gm}")
    at = resonance(frequency, admittance)
    loss = conductance_at(frequency, admittance, at) + gm / 2
    if loss <= 0:
        raise MeasureError("tank loss came out negative")
    k = int(np.searchsorted(frequency, at)) - 1
    slope = (admittance.imag[k + 1] - admittance.imag[k]) / (frequency[k + 1] - frequency[k])
    return float(at * slope / (2 * loss))
