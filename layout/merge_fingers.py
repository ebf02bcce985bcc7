"""Merge the fingers of an extracted core into multi-finger devices

Magic extracts every finger of a drawn transistor as a device of its own, so the extracted
vco_core holds about 240 transistors where the schematic holds about 30, and a transient of the
oscillator runs 2.6 times slower. This joins the fingers that share their gate, body, model, length
and finger width and whose two diffusions lie on the same pair of nets, into one card with the
summed width, diffusion areas and perimeters and nf set to the count, as the schematic writes a
multi-finger device.

The well filters' resistors are drawn folded, 14 pieces in series each, and the 84 pieces made
every transient of the oscillator about four times slower. Pieces of one model and width joined at
a net that Magic named itself and that nothing else touches but wiring capacitors become one card
of the summed length, where every piece is at least MIN_PIECE_L long. Each joint's capacitors move
to the nearer end of the chain, so the resistor keeps its capacitance as a pi section. The joined
card has the contact resistance of one piece, so it loses the others' contacts: about 1% of the
resistance with pieces of 50 um (the well filters), and 2% with pieces of 25 um, so the reference
resistor's twelve 25 um pieces stay as drawn. Every other card is copied unchanged.

    python3 layout/merge_fingers.py build/extracted/vco_core.spice build/layout/vco_core_merged.spice
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SERIES = re.compile(r"sky130_fd_pr__res_x?high_po_\w+")
# the shortest piece, in um, of a chain that is joined
MIN_PIECE_L = 50
# nets that Magic names from their position, as against the drawn labels
UNNAMED = re.compile(r"net_[\w]+")


class MergeError(ValueError):
    pass


def cards(text):
    """Lines of a netlist with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise MergeError("a continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parameters(words, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"cannot read parameter '{word}' in: {line}")
        try:
            found[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"parameter '{word}' is not a number in: {line}") from None
    return found


def merge(text):
    """The netlist TEXT with parallel fingers of each subcircuit joined; returns (text, fingers, devices)."""
    lines, groups, order = [], {}, []
    fingers = 0
    inside = False
    for line in cards(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            # each subcircuit's merged devices go just before its end
            lines += [device_card(index, key, groups[key]) for index, key in enumerate(order)]
            groups, order, inside = {}, [], False
        elif inside and head.startswith("x") and len(words) > 5 and MOS.fullmatch(words[5]):
            drain, gate, source, body, model = words[1:6]
            values = parameters(words[6:], line)
            if "w" not in values or "l" not in values:
                raise MergeError(f"a transistor without w or l: {line}")
            if values.get("nf", 1) != 1 or "m" in values:
                raise MergeError(f"a transistor of more than one finger is not a drawn finger: {line}")
            key = (model, gate, body, tuple(sorted((drain, source))), values["l"], values["w"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((drain, source, values))
            fingers += 1
            continue
        lines.append(line)
    if inside:
        raise MergeError("a subcircuit has no .ends")
    devices = sum(1 for line in lines if line.startswith("Xmerged"))
    return "\n".join(lines) + "\n", fingers, devices


def join_series(text):
    """TEXT with chains of SERIES resistor pieces joined into one card each; returns (text, pieces, chains)."""
    lines = text.splitlines()
    resistors = {}
    touches = {}
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            continue
        kind = words[0][0].lower()
        if kind == "x" and len(words) > 4 and SERIES.fullmatch(words[4]):
            values = parameters(words[5:], line)
            if "l" not in values:
                raise MergeError(f"a resistor without l: {line}")
            resistors[number] = (words[1], words[2], words[3], words[4], values)
            nets = words[1:3]
        elif kind == "c":
            continue
        else:
            nets = [w for w in words[1:] if "=" not in w][:-1] if kind == "x" else words[1:3]
        for net in nets:
            touches.setdefault(net, []).append(number)

    # a joint is an unnamed net on exactly two pieces of one model, width and body, and on nothing else
    def shape(number):
        _, _, body, model, values = resistors[number]
        return body, model, values.get("w")

    joints = {net for net, cards in touches.items() if UNNAMED.fullmatch(net) and len(cards) == 2
              and all(c in resistors for c in cards) and shape(cards[0]) == shape(cards[1])}
    moved, walked, drop, chains, pieces = {}, set(), set(), [], 0
    for number in resistors:
        ends = [n for n in resistors[number][:2] if n not in joints]
        if number in walked or len(ends) != 1:
            continue

        # walk from the outer end through every joint
        chain, nets, net = [], [ends[0]], ends[0]
        current = number if net in resistors[number][:2] else None
        while current is not None:
            chain.append(current)
            a, b = resistors[current][:2]
            net = b if net == a else a
            nets.append(net)
            current = next((c for c in touches[net] if c != current), None) if net in joints else None
        walked.update(chain)
        if min(resistors[c][4]["l"] for c in chain) < MIN_PIECE_L:
            continue
        drop.update(chain)
        length = sum(resistors[c][4]["l"] for c in chain)
        for index, joint in enumerate(nets[1:-1], start=1):
            moved[joint] = nets[0] if index <= (len(nets) - 1) / 2 else nets[-1]
        _, _, body, model, values = resistors[chain[0]]
        width = f" w={values['w']:.6g}" if "w" in values else ""
        chains.append(f"Xseries{len(chains)} {nets[0]} {nets[-1]} {body} {model} l={length:.6g}{width}")
        pieces += len(chain)

    stranded = [n for n in resistors if n not in walked and any(net in joints for net in resistors[n][:2])]
    if stranded:
        raise MergeError(f"a ring of resistor pieces: {lines[stranded[0]]}")
    if chains and sum(1 for line in lines if line.lower().startswith(".subckt")) != 1:
        raise MergeError("resistor pieces to join in a netlist of more than one subcircuit")
    out = []
    for number, line in enumerate(lines):
        if number in drop:
            continue
        words = line.split()
        if words and words[0][0].lower() == "c" and any(w in moved for w in words[1:3]):
            first, second = (moved.get(w, w) for w in words[1:3])
            if first == second:
                continue
            line = " ".join([words[0], first, second] + words[3:])
        if words and words[0].lower() == ".ends":
            out += chains
        out.append(line)
    return "\n".join(out) + "\n", pieces, len(chains)


def device_card(index, key, members):
    model, gate, body, _, length, width = key
    drain, source, _ = members[0]

    # sum each diffusion's area and perimeter on its own net, because fingers alternate drain and source
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for finger_drain, finger_source, values in members:
        area[finger_drain] += values.get("ad", 0.0)
        area[finger_source] += values.get("as", 0.0)
        perimeter[finger_drain] += values.get("pd", 0.0)
        perimeter[finger_source] += values.get("ps", 0.0)
    if drain == source:
        area[drain] /= 2
        perimeter[drain] /= 2
    return (f"Xmerged{index} {drain} {gate} {source} {body} {model} "
            f"ad={area[drain]:.6g} pd={perimeter[drain]:.6g} as={area[source]:.6g} ps={perimeter[source]:.6g} "
            f"w={width * len(members):.6g} l={length:.6g} nf={len(members)}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"no extracted netlist {source}")
    try:
        text, fingers, devices = merge(source.read_text())
        text, pieces, chains = join_series(text)
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")
    if fingers == 0:
        sys.exit(f"merge_fingers: {source} holds no transistor")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices and {pieces} resistor pieces into "
          f"{chains} resistors, written to {target}")


if __name__ == "__main__":
    main()
