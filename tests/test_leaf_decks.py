#!/usr/bin/env python3
"""Every deck that joins two leaves holds the one switch cell and the wire subcircuit."""

import pathlib
import re
import sys

from tally import Tally

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ("core", "bias", "cal_switches", "nonoverlap", "comparator")


def instances(text):
    """Subcircuit names of the deck's x lines, control section left out."""
    text = re.split(r"(?im)^\s*\.control", text)[0]
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            names.append(plain[-1])
    return names


def main():
    tally = Tally()
    check = tally.check

    for deck in sorted((ROOT / "benches").glob("*.spice")):
        text = deck.read_text()
        used = instances(text)
        through_buffer = re.search(r"(?m)^\.include (\.\./circuits/buffer|harness)\.spice", text)
        leaves = {name for name in used if name in LEAVES}
        if through_buffer or len(leaves) < 2:
            continue
        check(f"{deck.name}: a switch cell wherever the core or the nonoverlap block is",
              "cal_switches" in leaves or not {"core", "nonoverlap"} & leaves)
        check(f"{deck.name}: the wire subcircuit", "wires" in used)
        check(f"{deck.name}: no loose switch", not re.search(r"(?m)^x\S* .*\bcal_switch\b", text))

    buffer = (ROOT / "circuits/buffer.spice").read_text()
    used = instances(buffer)
    check("buffer: one switch cell", used.count("cal_switches") == 1)
    check("buffer: the wire subcircuit", used.count("wires") == 1)
    check("buffer: no loose mos", not re.search(r"(?m)^x\S* .* sg13_lv_[np]mos\b", buffer))

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
