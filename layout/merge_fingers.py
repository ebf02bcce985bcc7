"""Merge the fingers of an extracted core into multi-finger devices

Magic extracts every finger of a drawn transistor as a device of its own, so the extracted
vco_core holds about 240 transistors where the schematic holds about 30, and a transient of the
oscillator runs 2.6 times slower. This joins the fingers that share their gate, body, model, length
and finger width and whose two diffusions lie on the same pair of nets, into one card with the
summed width, diffusion areas and perimeters and nf set to the count, as the schematic writes a
multi-finger device. Every other card, the wiring capacitors among them, is copied unchanged.

    python3 layout/merge_fingers.py build/extracted/vco_core.spice build/layout/vco_core_merged.spice
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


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
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")
    if fingers == 0:
        sys.exit(f"merge_fingers: {source} holds no transistor")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, written to {target}")


if __name__ == "__main__":
    main()
