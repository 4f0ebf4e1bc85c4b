#!/usr/bin/env python3
"""The loop-gain bench's measurement, run on loops whose phase margin is known."""

import math
import pathlib
import re
import subprocess
import sys
import tempfile

from tally import Tally

ROOT = pathlib.Path(__file__).resolve().parent.parent


def control_section():
    text = (ROOT / "benches/loop_gain.spice").read_text()
    return re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)[0]


def run(circuit):
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder, "deck.spice")
        deck.write_text(circuit + "\n" + control_section() + ".end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                              env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": folder})
    values = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    return values, done.stdout + done.stderr


def margin(gain, pole1, pole2):
    """Phase margin of gain / ((1 + s/p1)(1 + s/p2)), from the exact crossover."""
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def worst_peaked_margin():
    """Least margin over every crossing of the loop in tests/cases/loop_peaked.spice."""
    resonance, quality = 50e6, 20

    def loop(frequency):
        s = 2j * math.pi * frequency
        w0 = 2 * math.pi * resonance
        return 10000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 100e6)) * (1 + s / (w0 * quality) + (s / w0) ** 2))

    frequencies = [10 * 10 ** (step / 4000) for step in range(8 * 4000)]
    margins, previous, phase, last = [], None, 0.0, 0.0
    for frequency in frequencies:
        value = loop(frequency)
        angle = math.degrees(math.atan2(value.imag, value.real))
        phase += (angle - last + 180) % 360 - 180
        last = angle
        above = abs(value) >= 1
        if previous is not None and above != previous:
            margins.append(180 + phase)
        previous = above
    return min(margins), len(margins)


def circuit(second_gain=10.0, inversions=3):
    text = (ROOT / "tests/cases/loop_known.spice").read_text()
    text = text.replace("g2 vss y x vss 1m", f"g2 vss y x vss {second_gain / 1e4:g}")
    if inversions == 2:
        text = text.replace("e3 out vss y vss -1", "e3 out vss y vss 1")
    return text


def main():
    tally = Tally()
    check = tally.check

    for second_gain in (10.0, 20.0):
        expected = margin(100 * second_gain, 1e3, 1e6)
        values, log = run(circuit(second_gain))
        measured = float(values.get("phase_margin_deg", "nan"))
        check(f"gain {100 * second_gain:g}: margin {measured:.2f} against {expected:.2f} deg", abs(measured - expected) < 0.5)

    # a resonance above the first crossover sets the margin at its own crossings
    expected, crossings = worst_peaked_margin()
    values, log = run((ROOT / "tests/cases/loop_peaked.spice").read_text())
    measured = float(values.get("phase_margin_deg", "nan"))
    check(f"resonance, {crossings} crossings: margin {measured:.1f} against {expected:.1f} deg", abs(measured - expected) < 3)

    # a positive loop reads about 180 degrees away
    values, log = run(circuit(inversions=2))
    measured = float(values.get("phase_margin_deg", "nan"))
    check(f"positive loop: margin {measured:.1f} deg is not a pass", not 40 < measured < 80)

    # a loop that never reaches 0 dB leaves no figure
    values, log = run(circuit(second_gain=0.005))
    check("no crossover: no phase_margin_deg", "phase_margin_deg" not in values and "failed" in log)

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
