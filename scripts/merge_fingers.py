#!/usr/bin/env python3
"""Joins the fingers of each MOS device in a netlist extracted by Magic into one multi-finger device.

Magic writes every finger of a PCell as a transistor of its own, which makes each simulation of the
drawn core about twice as long as one of its schematic. Fingers on the same gate, bulk and pair of
source and drain nets, of one model and length, become one device whose width, junction areas and
perimeters are the sums and whose ng is the count.

Magic also leaves the body of each poly resistor as a net of its own, tied to ground through 1e15
ohm, which carries the body's capacitance. Such a node stopped the comparator's transient with a
timestep too small, so the body's capacitors go half to each end of the resistor that couples to
it most, as in a pi model of the line. Every other line is copied as it stands.
"""

import argparse
import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
FLOATING = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+\S+$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class Failed(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise Failed(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def device(line):
    """Name, nodes (d, g, s, b), model and parameters of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equal, text = word.partition("=")
        if not equal:
            raise Failed(f"parameter {word!r} has no value: {line}")
        parameters[key.lower()] = text
    missing = [key for key in SUMMED + ("l",) if key not in parameters]
    if missing:
        raise Failed(f"no {', '.join(missing)} on: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(lines):
    out = []
    groups = {}
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        rest = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED + ("ng",)))
        key = (model, gate, bulk, frozenset((drain, source)), rest)
        fingers = value(parameters.get("ng", "1"))
        sums = {name: value(parameters[name]) for name in SUMMED}
        group = groups.get(key)
        if group is None:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model, "rest": rest,
                           "ng": fingers, **sums}
            out.append(key)
            continue
        if drain != group["nodes"][0]:
            sums["ad"], sums["as"] = sums["as"], sums["ad"]
            sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
        group["ng"] += fingers
        for item in SUMMED:
            group[item] += sums[item]

    text = []
    for entry in out:
        if isinstance(entry, str):
            text.append(entry)
            continue
        group = groups[entry]
        words = [group["name"], *group["nodes"], group["model"]]
        words += [f"{item}={group[item]:.6g}" for item in SUMMED]
        words.append(f"ng={group['ng']:g}")
        words += [f"{key}={text}" for key, text in group["rest"]]
        text.append(" ".join(words))
    return text, sum(1 for line in lines if device(line)), len(groups)


def capacitor(line):
    words = line.split()
    if len(words) == 4 and words[0][:1] in "cC":
        return words[0], words[1], words[2], value(words[3])
    return None


def spread_bodies(lines):
    """Moves the capacitors of each floating resistor body to the ends of its resistor; returns the
    lines and the number of bodies moved."""
    floating = {match[1] for match in map(FLOATING.match, lines) if match}
    ends = [words[1:3] for words in (line.split() for line in lines)
            if len(words) >= 5 and words[0][:1] in "xX" and words[4] in RESISTORS]
    coupling = {net: {} for net in floating}
    for line in lines:
        found = capacitor(line)
        if found:
            _, first, second, farad = found
            for net, other in ((first, second), (second, first)):
                if net in floating:
                    coupling[net][other] = coupling[net].get(other, 0.0) + farad
    body_of = {}
    for net in floating:
        scores = [(coupling[net].get(a, 0.0) + coupling[net].get(b, 0.0), (a, b)) for a, b in ends]
        if scores and max(scores)[0] > 0:
            body_of[net] = max(scores)[1]

    out = []
    for line in lines:
        match = FLOATING.match(line)
        if match and match[1] in body_of:
            continue
        found = capacitor(line)
        if found and (found[1] in body_of or found[2] in body_of):
            name, first, second, farad = found
            firsts = body_of.get(first, (first,))
            seconds = body_of.get(second, (second,))
            share = farad / (len(firsts) * len(seconds))
            for index, (one, two) in enumerate((one, two) for one in firsts for two in seconds):
                if one != two:
                    out.append(f"{name}_{index} {one} {two} {share:.6g}")
            continue
        out.append(line)
    return out, len(body_of)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist extracted by Magic")
    parser.add_argument("target", help="netlist with the fingers joined")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
        if not any(device(line) for line in lines):
            raise Failed(f"{args.source} holds no MOS device")
        lines, bodies = spread_bodies(lines)
        merged, fingers, devices = merge(lines)
    except (OSError, Failed) as failure:
        print(f"merge_fingers: {failure}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* generated by scripts/merge_fingers.py from {args.source}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers joined into {devices} devices, {bodies} resistor bodies spread")
    return 0


if __name__ == "__main__":
    sys.exit(main())
