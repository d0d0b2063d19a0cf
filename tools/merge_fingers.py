#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py : one instance per multi-finger device in an extraction
# =============================================================================
# Magic writes every finger as its own transistor, so the drawn core comes out
# with about 700 kit instances where the schematic has 48, and every bench
# runs several times slower. Parallel fingers (same model, gate, body, length,
# multiplier and channel nets) are written back as one instance with the
# summed width, nf and the summed junction areas and perimeters of each side,
# the way the schematic gives them. Every capacitor line is kept as written.
# Sums keep the unit suffix of their first nonzero finger. A bare number and a
# suffixed one are never added, since a bare one scales with .option scale.

import argparse
import re
import sys
from collections import OrderedDict

SIZE_KEYS  = ("w", "ad", "as", "pd", "ps")
KNOWN_KEYS = {"l", "nf", "m"} | set(SIZE_KEYS)
SWAPPED    = {"w": "w", "ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?",
                   re.IGNORECASE)


# =============================================================================
# Values
# =============================================================================

class Value:
    def __init__(self, text):
        match = VALUE.fullmatch(text)
        if not match:
            raise ValueError(f"unreadable value {text!r}")
        self.text = text
        self.suffix = match.group(2) or ""
        self.si = float(match.group(1)) * SCALE[self.suffix.lower()]


def total(values):
    """Sum written in the unit of the first nonzero value."""
    # Magic puts a junction shared by many fingers on one of them and writes
    # a bare 0 on the rest, so zeros are left out of the unit check.
    counted = [value for value in values if value.si != 0] or values[:1]
    if len({value.suffix == "" for value in counted}) > 1:
        texts = sorted({value.text for value in counted})
        raise ValueError(f"bare and suffixed values {texts} can not be added")
    suffix = counted[0].suffix
    return f"{sum(value.si for value in counted) / SCALE[suffix.lower()]:.6g}{suffix}"


# =============================================================================
# Netlist lines
# =============================================================================

def joined(lines):
    """Lines with continuations joined, each with the number of its first line."""
    result = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not result:
                raise ValueError(f"line {number}: continuation with no line before it")
            result[-1][1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            result.append([number, stripped])
    return result


def parameters(items, number):
    params = {}
    for item in items:
        key, equals, value = item.partition("=")
        if not equals or not key:
            raise ValueError(f"line {number}: unreadable parameter {item!r}")
        key = key.lower()
        if key in params:
            raise ValueError(f"line {number}: parameter {key} given twice")
        try:
            params[key] = Value(value)
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
    return params


def element(fields, number):
    """Nodes, model or value, and parameters of one element line."""
    body = fields[:fields.index("$")] if "$" in fields else fields
    first = next((index for index, item in enumerate(body) if "=" in item), len(body))
    if any("=" not in item for item in body[first:]):
        raise ValueError(f"line {number}: a node or model after the parameters")
    return body[1:first], parameters(body[first:], number)


def transistor(positions, params, number):
    if len(positions) != 5:
        raise ValueError(f"line {number}: a transistor needs drain, gate, source, body "
                         f"and model, got {positions}")
    unknown = sorted(set(params) - KNOWN_KEYS)
    if unknown:
        raise ValueError(f"line {number}: parameters {unknown} can not be merged")
    if "l" not in params or "w" not in params:
        raise ValueError(f"line {number}: transistor without w and l")
    for key, value in params.items():
        if value.si < 0 or (value.si == 0 and key in ("w", "l", "nf", "m")):
            raise ValueError(f"line {number}: {key}={value.text} is out of range")
    if "nf" in params and params["nf"].si != round(params["nf"].si):
        raise ValueError(f"line {number}: nf={params['nf'].text} is not a whole number")
    return positions, params


def check_value(positions, number):
    if len(positions) < 3:
        raise ValueError(f"line {number}: two nodes and a value needed")
    try:
        Value(positions[2])
    except ValueError as error:
        raise ValueError(f"line {number}: {error}") from None


# =============================================================================
# Merge
# =============================================================================

def merge(lines, name, ports):
    header = None
    ended = False
    transistors = OrderedDict()
    others = []
    for number, line in joined(lines):
        fields = line.split()
        lower = fields[0].lower()
        if ended and lower != ".end":
            raise ValueError(f"line {number}: {line!r} after .ends")
        if lower == ".subckt":
            if header is not None:
                raise ValueError(f"line {number}: a second .subckt")
            header = fields[2:]
            continue
        if lower == ".ends":
            ended = True
            continue
        if lower == ".end":
            continue
        if header is None:
            raise ValueError(f"line {number}: {line!r} before the .subckt line")
        kind = lower[0]
        if kind == "x":
            positions, params = element(fields, number)
            if positions and "fet" in positions[-1].lower():
                (drain, gate, source, body, model), params = transistor(positions, params,
                                                                        number)
                length = float(f"{params['l'].si:.6g}")
                multiplier = float(f"{params['m'].si:.6g}") if "m" in params else 1.0
                key = (model, gate, body, length, multiplier, frozenset((drain, source)))
                transistors.setdefault(key, []).append((drain, source, params))
                continue
            if len(positions) < 2:
                raise ValueError(f"line {number}: subcircuit call without nodes and name")
            others.append(line)
            continue
        if kind in "cr":
            positions, _ = element(fields, number)
            check_value(positions, number)
            others.append(line)
            continue
        raise ValueError(f"line {number}: unexpected line {line!r}")

    if header is None:
        raise ValueError("no .subckt line")
    if not ended:
        raise ValueError("no .ends line: the netlist is cut short")
    missing = [port for port in ports if port not in header]
    extra = [port for port in header if port not in ports]
    if missing or extra:
        raise ValueError(f"ports differ: missing {missing}, not in the schematic {extra}")

    output = [f".subckt {name} {' '.join(ports)}"]
    for index, ((model, gate, body, _, _, _), fingers) in enumerate(transistors.items()):
        drain, source, first = fingers[0]
        sizes = []
        for key in SIZE_KEYS:
            values = [params[key if finger_drain == drain else SWAPPED[key]]
                      for finger_drain, _, params in fingers
                      if (key if finger_drain == drain else SWAPPED[key]) in params]
            if not values:
                continue
            if len(values) != len(fingers):
                raise ValueError(f"{key} of {model} at gate {gate} given on "
                                 f"{len(values)} of {len(fingers)} fingers")
            try:
                sizes.append(f"{key}={total(values)}")
            except ValueError as error:
                raise ValueError(f"{key} of {model} at gate {gate}: {error}") from None
        count = sum(int(round(params["nf"].si)) if "nf" in params else 1
                    for _, _, params in fingers)
        line = (f"X{index} {drain} {gate} {source} {body} {model} "
                f"l={total([first['l']])} {' '.join(sizes)} nf={count}")
        if "m" in first:
            line += f" m={total([first['m']])}"
        output.append(line)

    # Kept elements renumbered so that no name repeats a merged transistor's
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

    try:
        with open(args.source, encoding="ascii") as handle:
            lines = handle.readlines()
        output, fingers, devices = merge(lines, args.name, args.ports.split())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        sys.exit(f"merge_fingers: {args.source}: {error}")
    with open(args.target, "w") as handle:
        handle.write(f"* {args.name}, extracted by Magic from its GDS; {fingers} fingers "
                     f"written as {devices} transistors by tools/merge_fingers.py\n")
        handle.write("\n".join(output) + "\n")
    print(f"merge_fingers: {fingers} fingers as {devices} transistors in {args.target}")


if __name__ == "__main__":
    main()
