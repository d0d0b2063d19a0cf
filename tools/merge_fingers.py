#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py : one instance per multi-finger device in an extraction
# =============================================================================
# Magic writes every finger as its own transistor, so the drawn core comes out
# with about 700 kit instances where the schematic has 48, and every bench
# runs several times slower. Parallel fingers (same model, gate, body, length
# and channel nets) are written back as one instance with the summed width,
# nf and the summed junction areas and perimeters of each side, the way the
# schematic gives them. Every capacitor line is kept as Magic wrote it.

import argparse
import re
import sys
from collections import OrderedDict

SIZE_KEYS = ("w", "ad", "as", "pd", "ps")


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ValueError(f"unknown unit in {text!r}")
    return float(match.group(1)) * scale[suffix]


def merge(lines, name, ports):
    header = None
    transistors = OrderedDict()
    others = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if header is not None:
                raise ValueError(f"line {number}: a second .subckt")
            header = stripped.split()[2:]
            continue
        if lower.startswith(".ends"):
            continue
        if lower.startswith(".end"):
            continue
        fields = stripped.split()
        if fields[0][0].upper() == "X" and len(fields) >= 6 and "fet" in fields[5]:
            drain, gate, source, body, model = fields[1:6]
            params = {}
            for item in fields[6:]:
                if "=" not in item:
                    raise ValueError(f"line {number}: unreadable parameter {item!r}")
                key, value = item.split("=", 1)
                params[key.lower()] = parse_value(value)
            if "l" not in params or "w" not in params:
                raise ValueError(f"line {number}: transistor without w and l")
            key = (model, gate, body, round(params["l"], 6), frozenset((drain, source)))
            transistors.setdefault(key, []).append((drain, source, params))
            continue
        if fields[0][0].upper() in "XCR":
            others.append(stripped)
            continue
        raise ValueError(f"line {number}: unexpected line {stripped!r}")

    if header is None:
        raise ValueError("no .subckt line")
    missing = [port for port in ports if port not in header]
    extra = [port for port in header if port not in ports]
    if missing or extra:
        raise ValueError(f"ports differ: missing {missing}, not in the schematic {extra}")

    output = [f".subckt {name} {' '.join(ports)}"]
    for index, ((model, gate, body, length, _), fingers) in enumerate(transistors.items()):
        drain, source = fingers[0][0], fingers[0][1]
        total = dict.fromkeys(SIZE_KEYS, 0.0)
        count = 0
        for finger_drain, finger_source, params in fingers:
            flipped = finger_drain != drain
            total["w"] += params["w"]
            total["ad"] += params.get("as" if flipped else "ad", 0.0)
            total["as"] += params.get("ad" if flipped else "as", 0.0)
            total["pd"] += params.get("ps" if flipped else "pd", 0.0)
            total["ps"] += params.get("pd" if flipped else "ps", 0.0)
            count += int(round(params.get("nf", 1)))
        sizes = " ".join(f"{key}={total[key]:.6g}" for key in SIZE_KEYS)
        output.append(f"X{index} {drain} {gate} {source} {body} {model} "
                      f"l={length:.6g} {sizes} nf={count}")
    # kept elements renumbered so that no name repeats a merged transistor's
    for index, line in enumerate(others):
        fields = line.split(maxsplit=1)
        output.append(f"{fields[0][0]}K{index} {fields[1]}")
    output.append(f".ends {name}")
    return output, sum(len(fingers) for fingers in transistors.values()), len(transistors)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", help="flat netlist from Magic's ext2spice")
    parser.add_argument("target")
    parser.add_argument("--name", required=True)
    parser.add_argument("--ports", required=True, help="port order of the schematic")
    args = parser.parse_args()

    with open(args.source) as handle:
        lines = handle.readlines()
    try:
        output, fingers, devices = merge(lines, args.name, args.ports.split())
    except ValueError as error:
        sys.exit(f"merge_fingers: {args.source}: {error}")
    with open(args.target, "w") as handle:
        handle.write(f"* {args.name}, extracted by Magic from its GDS; {fingers} fingers "
                     f"written as {devices} transistors by tools/merge_fingers.py\n")
        handle.write("\n".join(output) + "\n")
    print(f"merge_fingers: {fingers} fingers as {devices} transistors in {args.target}")


if __name__ == "__main__":
    main()
