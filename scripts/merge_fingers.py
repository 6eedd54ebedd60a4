#!/usr/bin/env python3
"""Write an extracted netlist with each set of identical parallel MOS fingers as one instance.

Magic writes every finger of a drawn device as a device of its own, so a 640 um switch of 128
fingers costs ngspice 128 model evaluations at every time point. Fingers that share their four
nets, model and every size, junction area and perimeter become one instance with m set to their
count. The kit's MOS subcircuits pass m to the model as its multiplier, so the group simulates
as its fingers do nominally. In a mismatch sample the kit scales the threshold and mobility terms
with the group's total area but not its dW and dL terms, so a group draws as much mismatch as its
fingers or more (a 64-finger switch 0.72% against 0.13% over 40 seeds, in the review of the
class-AB buffer) and the mismatch rows stay pessimistic. A finger with drain and source exchanged is the same device with its junctions exchanged.
Dummies, with every terminal on one net, carry no current and are dropped. Every other line, the
wiring capacitances among them, is kept as it is.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, parameters) of a MOS instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or not MOS.match(positional[4]):
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            parameters[key.lower()] = text
    return words[0], positional[:4], positional[4], parameters


def merge(text):
    """The netlist with identical fingers grouped, the number of fingers read and of instances written."""
    output, groups, order = [], {}, []
    fingers = 0

    def flush():
        for key in order:
            name, nets, model, parameters, count = groups[key]
            words = [name, *nets, model] + [f"{parameter}={text}" for parameter, text in parameters]
            output.append(" ".join(words + ([f"m={count}"] if count > 1 else [])))
        groups.clear()
        order.clear()

    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            if line.lower().startswith(".ends"):
                flush()
            output.append(line)
            continue
        fingers += 1
        name, (drain, gate, source, bulk), model, parameters = device
        if parameters.get("m", "1") != "1":
            raise ValueError(f"{name} already has m={parameters['m']}")
        parameters.pop("m", None)
        if drain == gate == source == bulk:
            continue
        if drain > source:
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): text for key, text in parameters.items()}
        sizes = tuple(sorted(parameters.items()))
        key = (drain, gate, source, bulk, model.lower(), sizes)
        if key in groups:
            groups[key][4] += 1
        else:
            groups[key] = [name, [drain, gate, source, bulk], model, sizes, 1]
            order.append(key)

    flush()
    instances = sum(parse_mos(line) is not None for line in output)
    return "\n".join(output) + "\n", fingers, instances


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"no extracted netlist {source}")
    text, fingers, instances = merge(source.read_text())
    target.write_text(f"* {source.name}, its identical fingers grouped by scripts/merge_fingers.py\n" + text)
    print(f"{source}: {fingers} MOS fingers written as {instances} instances in {target}")


if __name__ == "__main__":
    main()
