#!/usr/bin/env python3
# ==============================================================================
# reduce_coupling.py  counts fingers, grounds the smallest couplings
# ==============================================================================
"""Writes the extracted array that the macro benches simulate.

Magic couples every line of the array to every cell it crosses through
thousands of capacitors under 0.1 fF. They hold about 5 % of the wiring, but
tie the bit lines, the wordlines and the cells into one block that the
sparse solver fills in, so an extracted macro run took three times the CPU of
the schematic one. Each of them is moved to ground at both of its ends, which
keeps the capacitance of every net, and the larger ones stay as they are.

The compact cell draws N1, NA and PR in two fingers each, and Magic gives
every finger as a transistor of its own, which adds 972 transistors to the
array and to the device load of every macro run. Equal fingers of one device
join the same nets with the same model, width and length, so they are
counted into one instance with m (and mult, which scales the kit's mismatch
to the whole device). A finger keeps its drawn width, because the kit's
models are binned by width and a device of the summed width falls in
another bin, whose off-current differs several times. Junction areas and
perimeters are shared out equally among the fingers.

Usage: reduce_coupling.py EXTRACTED OUTPUT [GROUND]
"""

import collections
import pathlib
import re
import sys

THRESHOLD_F = 0.1e-15
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(word):
    match = re.fullmatch(r"([-+0-9.e]+)([afpnum]?)f?", word.lower())
    if not match:
        raise SystemExit(f"not a capacitance: {word}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def number(word, name):
    try:
        return float(word)
    except ValueError:
        raise SystemExit(f"not a number: {word} in {name}") from None


def count_fingers(lines):
    """Lines with equal parallel fingers counted into one instance."""
    counted, order = {}, []
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 7 or not FET.match(words[5]):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise SystemExit(f"not a parameter: {word} in {name}")
            params[key.lower()] = value
        if not {"w", "l"} <= params.keys() or {"m", "mult", "nf"} & params.keys():
            out.append(line)
            continue
        width = number(params["w"], name)
        key = (frozenset((drain, source)), gate, bulk, model, params["l"], width)
        if key not in counted:
            counted[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "at": len(out)}
            order.append(key)
            out.append(None)
        device = counted[key]
        device["count"] += 1
        same = drain == device["drain"]
        for mine, theirs in (("ad", "ad" if same else "as"), ("as", "as" if same else "ad"),
                             ("pd", "pd" if same else "ps"), ("ps", "ps" if same else "pd")):
            device[mine] += number(params.get(theirs, "0"), name)
    for key in order:
        device = counted[key]
        gate, bulk, model, length, width = key[1:]
        count = device["count"]
        line = (f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
                f"ad={device['ad'] / count:.6g} pd={device['pd'] / count:.6g} "
                f"as={device['as'] / count:.6g} ps={device['ps'] / count:.6g} "
                f"w={width:.6g} l={length}")
        if count > 1:
            line += f" m={count} mult={count}"
        out[device["at"]] = line
    return out, len(lines) - len(out)


def reduce(lines, ground):
    """Lines of the netlist with small couplings moved to ground."""
    kept, grounded = [], collections.defaultdict(float)
    moved = 0
    ground_names = {ground.lower(), "0", "gnd"}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            first, second, value = words[1], words[2], farads(words[3])
            coupling = first.lower() not in ground_names and second.lower() not in ground_names
            if coupling and first.lower() != second.lower() and value < THRESHOLD_F:
                grounded[first] += value
                grounded[second] += value
                moved += 1
                continue
        kept.append(line)

    if not grounded:
        return kept, moved

    # Ground capacitors go in just before the subcircuit ends
    end = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    added = [f"Cgnd{index} {net} {ground} {value:.6g}" for index, (net, value) in enumerate(sorted(grounded.items()))]
    return kept[:end] + added + kept[end:], moved


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    ground = sys.argv[3] if len(sys.argv) == 4 else "VSS"
    text = source.read_text()
    if ".subckt" not in text.lower():
        raise SystemExit(f"{source}: no subcircuit")

    # Continuation lines are joined first, so every capacitor is one line
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    lines, fingers = count_fingers(lines)
    reduced, moved = reduce(lines, ground)
    header = [f"* Written by scripts/reduce_coupling.py from {source.name}: {fingers} fingers counted",
              f"* into their devices at their drawn width, {moved} coupling capacitors under {THRESHOLD_F * 1e15:g} fF",
              f"* moved to {ground} at both ends."]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + reduced) + "\n")
    print(f"{target}: {fingers} fingers counted, {moved} coupling capacitors grounded")


if __name__ == "__main__":
    main()
