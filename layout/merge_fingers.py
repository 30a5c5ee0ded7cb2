#!/usr/bin/env python3
"""Merges the fingers that Magic extracts as separate transistors.

    merge_fingers.py EXTRACTED.spice MERGED.spice [KEPT_GATE ...]

Fingers with the same model, length, gate, bulk and pair of source and drain
nets become one device with nf fingers, their widths, areas and perimeters
summed on each side. Fingers on a kept gate net and every other line stay as
they are.
"""

import re
import sys

SIZES = ("w", "ad", "as", "pd", "ps")


def fail(message):
    sys.stderr.write(f"merge_fingers: {message}\n")
    sys.exit(1)


def parse(line):
    fields = line.split()
    params = {}
    nodes = []
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            try:
                params[key.lower()] = float(value)
            except ValueError:
                fail(f"unreadable value in: {line.strip()}")
        else:
            nodes.append(field)
    return fields[0], nodes, params


def main(argv):
    if len(argv) < 3:
        fail("usage: merge_fingers.py EXTRACTED.spice MERGED.spice [KEPT_GATE ...]")
    kept = set(argv[3:])
    try:
        lines = open(argv[1]).read().splitlines()
    except OSError as error:
        fail(str(error))
    if not any(line.lower().startswith(".subckt") for line in lines):
        fail(f"no subcircuit in {argv[1]}")

    out = []
    groups = {}
    fingers = 0
    for line in lines:
        name, nodes, params = parse(line) if line[:1] in "Xx" else (None, [], {})
        is_fet = len(nodes) == 5 and re.search(r"_[np]fet_", nodes[4]) is not None
        if not is_fet or nodes[1] in kept:
            out.append(line)
            continue
        if params.get("nf", 1) != 1 or params.get("m", 1) != 1:
            fail(f"a finger with nf or m: {line.strip()}")
        if not all(key in params for key in SIZES + ("l",)):
            fail(f"a finger without its sizes: {line.strip()}")
        drain, gate, source, bulk, model = nodes
        first, second = sorted((drain, source))
        key = (model, params["l"], gate, bulk, first, second)
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "nf": 0, first: [0.0, 0.0], second: [0.0, 0.0]}
            out.append(key)
        group = groups[key]
        group["w"] += params["w"]
        group["nf"] += 1
        group[drain][0] += params["ad"]
        group[drain][1] += params["pd"]
        group[source][0] += params["as"]
        group[source][1] += params["ps"]
        fingers += 1

    if fingers == 0:
        fail(f"no transistor in {argv[1]}")

    with open(argv[2], "w") as handle:
        for item in out:
            if isinstance(item, str):
                handle.write(item + "\n")
                continue
            model, length, gate, bulk, first, second = item
            group = groups[item]
            handle.write(
                f"{group['name']} {first} {gate} {second} {bulk} {model}"
                f" ad={group[first][0]:.6g} pd={group[first][1]:.6g}"
                f" as={group[second][0]:.6g} ps={group[second][1]:.6g}"
                f" w={group['w']:.6g} l={length:g} nf={group['nf']}\n")


if __name__ == "__main__":
    main(sys.argv)
