#!/usr/bin/env python3
"""Reduces Magic's extraction of a drawn block to the netlist that the benches simulate.

Magic writes every finger of a drawn MOS as a device of its own, so the extracted driver holds
836 transistors where its schematic holds about 100, and ngspice spends most of its time
evaluating them. Fingers that share model, gate, bulk, length and finger width, and connect the
same two diffusion nets, are written back as one device with w summed, ng the finger count, and
the drain and source areas and perimeters summed on the device's own orientation.

Most of the extraction's capacitors are couplings of under 0.1 fF between two nets, which fill
the matrix and cost time for nothing that a bench can see. Each such coupling is grounded at both
ends (each net keeps the whole capacitance), and the grounded parts are summed into one capacitor
a net. Every other line (larger capacitors, resistors, bipolars) is kept as it is.
"""
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)
SMALL_COUPLING = 0.1e-15
GROUND = "gnd"


class NetlistError(ValueError):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def spice_number(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or not MOS.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"MOS line with a bare field '{field}': {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MOS line without {key}: {line}")
    if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
        raise NetlistError(f"MOS line that is already more than one finger: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5].lower(), parameters


def merged_line(fingers):
    """One device line for a group of fingers, the first finger's orientation kept."""
    name, drain, gate, source, bulk, model, first = fingers[0]
    areas = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
    for _, finger_drain, _, _, _, _, parameters in fingers:
        flipped = finger_drain != drain
        for key in areas:
            if key in parameters:
                mirror = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
                areas[mirror if flipped else key] += value(parameters[key])
    width = sum(value(parameters["w"]) for *_, parameters in fingers)
    words = [name, drain, gate, source, bulk, model]
    for key, text in first.items():
        if key in areas:
            words.append(f"{key}={spice_number(areas[key], 'p' if key in ('ad', 'as') else 'u')}")
        elif key == "w":
            words.append(f"w={spice_number(width, 'u')}")
        else:
            words.append(f"{key}={text}")
    words.append(f"ng={len(fingers)}")
    return " ".join(words)


def merge(text):
    """The netlist TEXT with its MOS fingers joined; returns (text, fingers read, devices written)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in an extraction by Magic")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups, order, kept = {}, [], []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            kept.append((index, line))
            continue
        _, drain, gate, source, bulk, model, parameters = device
        key = (model, gate, bulk, value(parameters["l"]), value(parameters["w"]),
               frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append(device)
    fingers = sum(len(group) for group in groups.values())
    placed = dict(kept)
    for index, key in order:
        placed[index] = merged_line(groups[key])
    return "\n".join(placed[index] for index in sorted(placed)) + "\n", fingers, len(groups)


def lump_couplings(lines, small=SMALL_COUPLING, ground=GROUND):
    """LINES with every capacitor under SMALL between two nets grounded at both ends, and the
    grounded parts summed into one capacitor a net. Returns (lines, couplings grounded)."""
    lumped, kept, grounded = {}, [], 0
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            kept.append(line)
            continue
        if len(fields) < 4:
            raise NetlistError(f"capacitor line without a value: {line}")
        first, second, farads = fields[1], fields[2], value(fields[3])
        if farads >= small or ground in (first, second) or first == second:
            kept.append(line)
            continue
        for net in (first, second):
            lumped[net] = lumped.get(net, 0.0) + farads
        grounded += 1
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not ends:
        raise NetlistError("no .ends in the netlist")
    added = [f"Clump{index} {net} {ground} {farads:.6g}"
             for index, (net, farads) in enumerate(sorted(lumped.items()))]
    return kept[:ends[-1]] + added + kept[ends[-1]:], grounded


def reduce(text):
    """The extraction TEXT with its fingers joined and its small couplings grounded; returns
    (text, fingers read, devices written, couplings grounded)."""
    joined, fingers, devices = merge(text)
    lines, grounded = lump_couplings(joined.splitlines())
    return "\n".join(lines) + "\n", fingers, devices, grounded


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path, help="netlist written by signoff extract")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    try:
        text = args.extracted.read_text()
        result, fingers, devices, grounded = reduce(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce_extraction: {error}")
    summary = (f"{fingers} MOS fingers joined into {devices} devices, {grounded} couplings under "
               f"{SMALL_COUPLING * 1e15:g} fF grounded")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* Generated by tools/reduce_extraction.py from {args.extracted}: {summary}\n" + result)
    print(f"reduce_extraction: {summary}, in {args.out}")


if __name__ == "__main__":
    main()
