#!/usr/bin/env python3
"""The bias-line bench's measurement, run on a line whose pole is known."""

import math
import pathlib
import re
import sys

import bench_control
from tally import Tally

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXPECTED_MHZ = 1 / (2 * math.pi * 10e3 * 1.5e-12) / 1e6


def run(circuit):
    values, log = bench_control.run(circuit, "bias_line")
    return {key: float(value) for key, value in values.items() if re.match(r"^[-+\d.eE]+$", value)}, log


def main():
    tally = Tally()
    check = tally.check
    text = (ROOT / "tests/cases/line_known.spice").read_text()

    # the loop through ccb must not move the pole read with out still
    for gain in ("0", "0.2m", "2m"):
        values, log = run(text.replace("gline vss x ibias vss 0.2m", f"gline vss x ibias vss {gain}"))
        pole = values.get("line_pole_mhz", math.nan)
        check(f"line feeding the loop at {gain} S: pole {pole:.3f} against {EXPECTED_MHZ:.3f} MHz",
              abs(pole / EXPECTED_MHZ - 1) < 0.01)
        ratio = values.get("line_pole_over_ugb", math.nan)
        crossover = values.get("crossover_mhz", math.nan)
        check(f"line feeding the loop at {gain} S: ratio {ratio:.3f} is the pole over the crossover",
              abs(ratio - pole / crossover) < 1e-3 * ratio)

    # a line without its pole in the band leaves no figure
    values, log = run(text.replace("cline ibias vss 1p", "cline ibias vss 1f").replace("ccb ibias out 0.5p", "ccb ibias out 1f"))
    check("no pole below 1 GHz: no line_pole_over_ugb", "line_pole_over_ugb" not in values)

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
