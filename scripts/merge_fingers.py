#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py    Extracted fingers back into multi-finger devices
# ==============================================================================
"""Magic extracts every finger of a MOS device as a device of its own, which
makes the extracted core about eight times slower to simulate than its
schematic. Fingers with the same model, length, finger width, gate, bulk and
pair of diffusion nets are parallel, so they are written back as one device
with W the sum and nf the count, as in the schematic. Diffusion area and
perimeter are summed per net, because neighbouring fingers alternate drain and
source. Every other line, the wiring capacitance included, is kept as it is.
"""

import argparse
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
DIFFUSION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value_of(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    number = float(match[1])
    return number * SUFFIXES[match[2].lower()] if match[2] else number


def is_mos(words):
    return len(words) >= 6 and words[0][0] in "xX" and "fet_" in words[5].lower()


def parse_mos(words):
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for item in words[6:]:
        key, sign, text = item.partition("=")
        if not sign:
            raise MergeError(f"{name}: unparsed parameter {item!r}")
        parameters[key.lower()] = value_of(text)
    for key in ("w", "l") + DIFFUSION:
        if key not in parameters:
            raise MergeError(f"{name}: no {key}")
    if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1:
        raise MergeError(f"{name}: already a multi-finger device")
    return name, drain, gate, source, bulk, model, parameters


def merge(text):
    """Return the netlist with parallel fingers merged, and the count of devices removed."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in an extracted netlist")

    groups, order, output = {}, [], []
    for line in lines:
        words = line.split()
        if not words or not is_mos(words):
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parse_mos(words)
        key = (model.lower(), gate, bulk, tuple(sorted((drain, source))),
               round(parameters["l"], 6), round(parameters["w"], 6))
        if key not in groups:
            groups[key] = []
            order.append(key)
            output.append(key)
        groups[key].append((name, drain, source, parameters))

    merged = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        model, gate, bulk = item[0], item[1], item[2]
        name, drain, source, first = fingers[0]
        area, perimeter = {}, {}
        for _, finger_drain, finger_source, parameters in fingers:
            area[finger_drain] = area.get(finger_drain, 0.0) + parameters["ad"]
            area[finger_source] = area.get(finger_source, 0.0) + parameters["as"]
            perimeter[finger_drain] = perimeter.get(finger_drain, 0.0) + parameters["pd"]
            perimeter[finger_source] = perimeter.get(finger_source, 0.0) + parameters["ps"]
        if drain == source:
            drain_area = source_area = area[drain] / 2
            drain_perimeter = source_perimeter = perimeter[drain] / 2
        else:
            drain_area, source_area = area[drain], area[source]
            drain_perimeter, source_perimeter = perimeter[drain], perimeter[source]
        count = len(fingers)
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                      f"ad={drain_area:.6g} pd={drain_perimeter:.6g} as={source_area:.6g} ps={source_perimeter:.6g} "
                      f"w={first['w'] * count:.6g} l={first['l']:.6g} nf={count}")
    removed = sum(len(fingers) - 1 for fingers in groups.values())
    return "\n".join(merged) + "\n", removed


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source", help="flat netlist from signoff extract")
    parser.add_argument("target", help="netlist to write")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.source) as handle:
            text, removed = merge(handle.read())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* written by scripts/merge_fingers.py from {arguments.source}, {removed} fingers merged\n"
    with open(arguments.target, "w") as handle:
        handle.write(header + text)
    print(f"merge_fingers: {removed} fingers merged into their devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
