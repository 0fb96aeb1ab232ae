"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every finger of a common-centroid array as its own device,
which makes a whole-circuit transient several times slower. Fingers of one
model, width and length on the same gate, bulk and pair of diffusion nets
become one device with their summed width, nf and junctions. Every other
line, parasitic capacitors included, is kept as it is.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_value(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(text):
    """Text of the netlist with parallel fingers merged, and the counts before and after."""
    output = []
    groups = None
    fingers = 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            groups = OrderedDict()
            output.append(line)
            continue
        if words and words[0].lower() == ".ends":
            if groups is None:
                raise ValueError(".ends without .subckt")
            for number, ((model, gate, bulk, pair, length, _), device) in enumerate(groups.items()):
                drain, source = pair
                values = " ".join(f"{name}={device[name]:.6g}" for name in SUMMED if name != "w")
                output.append(f"XM{number} {drain} {gate} {source} {bulk} {model} {values} "
                              f"w={device['w']:.6g} l={length} nf={device['nf']}")
            groups = None
            output.append(line)
            continue
        if groups is not None and len(words) >= 6 and words[0][0] in "Xx" and MOS.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            parameters = dict(word.split("=", 1) for word in words[6:])
            if "nf" in parameters and parse_value(parameters["nf"]) != 1:
                raise ValueError(f"{words[0]} already has nf={parameters['nf']}")
            pair = tuple(sorted((drain, source)))
            swapped = pair != (drain, source)
            key = (model, gate, bulk, pair, parameters["l"], parameters["w"])
            device = groups.setdefault(key, {name: 0.0 for name in SUMMED} | {"nf": 0})
            for name in SUMMED:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
                device[target] += parse_value(parameters.get(name, "0"))
            device["nf"] += 1
            fingers += 1
            continue
        output.append(line)
    if groups is not None:
        raise ValueError("no .ends after the last .subckt")
    merged = sum(1 for line in output if line.startswith("XM"))
    return "\n".join(output) + "\n", fingers, merged


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    with open(arguments[0]) as stream:
        text = stream.read()
    try:
        merged_text, fingers, merged = merge(text)
    except (ValueError, KeyError) as error:
        print(f"error: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"error: {arguments[0]}: no transistor to merge", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as stream:
        stream.write(merged_text)
    print(f"{arguments[1]}: {fingers} fingers merged into {merged} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
