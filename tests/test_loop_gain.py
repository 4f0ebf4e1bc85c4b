#!/usr/bin/env python3
"""The loop-gain bench's measurement, run on loops whose phase margin is known."""

import math
import pathlib
import sys

import bench_control
from tally import Tally

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run(circuit):
    return bench_control.run(circuit, "loop_gain")


def margin(gain, pole1, pole2):
    """Phase margin of gain / ((1 + s/p1)(1 + s/p2)), from the exact crossover."""
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def peaked_loop(frequency):
    """The loop of tests/cases/loop_peaked.spice."""
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * 50e6
    return 10000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 100e6)) * (1 + s / (w0 * 20) + (s / w0) ** 2))


def three_pole_loop(frequency, third_pole):
    s = 2j * math.pi * frequency
    return 1000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 1e6)) * (1 + s / (2 * math.pi * third_pole)))


FREQUENCIES = [10 * 10 ** (step / 4000) for step in range(8 * 4000)]


def least_gain_margin(loop):
    """Least of -20 log |loop| where the loop crosses the negative real axis, and the count of crossings."""
    margins, previous = [], loop(FREQUENCIES[0])
    for frequency in FREQUENCIES[1:]:
        value = loop(frequency)
        if (value.imag >= 0) != (previous.imag >= 0) and value.real < 0:
            margins.append(-20 * math.log10(abs(value)))
        previous = value
    return min(margins), len(margins)


def worst_peaked_margin():
    """Least margin over every crossing of the loop in tests/cases/loop_peaked.spice."""
    loop = peaked_loop
    frequencies = FREQUENCIES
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


def circuit(second_gain=10.0, inversions=3, third_pole=None):
    text = (ROOT / "tests/cases/loop_known.spice").read_text()
    text = text.replace("g2 vss y x vss 1m", f"g2 vss y x vss {second_gain / 1e4:g}")
    if inversions == 2:
        text = text.replace("e3 out vss y vss -1", "e3 out vss y vss 1")
    if third_pole:
        capacitance = 1 / (2 * math.pi * 1e3 * third_pole)
        text = text.replace("e3 out vss y vss -1", f"e3 w vss y vss -1\nr3 w out 1k\nc3 out vss {capacitance:.6g}")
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

    # gain margin where the phase of a three-pole loop reaches -180 degrees
    for third_pole in (3e6, 10e6):
        expected, crossings = least_gain_margin(lambda frequency: three_pole_loop(frequency, third_pole))
        values, log = run(circuit(third_pole=third_pole))
        measured = float(values.get("gain_margin_db", "nan"))
        check(f"third pole {third_pole:g} Hz: gain margin {measured:.2f} against {expected:.2f} dB", abs(measured - expected) < 0.2)

    # a resonance sets the gain margin at the least of its crossings of the negative axis
    expected, crossings = least_gain_margin(peaked_loop)
    values, log = run((ROOT / "tests/cases/loop_peaked.spice").read_text())
    measured = float(values.get("gain_margin_db", "nan"))
    check(f"resonance, {crossings} axis crossings: gain margin {measured:.2f} against {expected:.2f} dB",
          abs(measured - expected) < 0.5)

    # two poles never reach -180 degrees, so no gain margin is printed
    values, log = run(circuit())
    check("two poles: no gain_margin_db", "gain_margin_db" not in values)

    # a loop that never reaches 0 dB leaves no figure
    values, log = run(circuit(second_gain=0.005))
    check("no crossover: no phase_margin_deg", "phase_margin_deg" not in values and "failed" in log)

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
