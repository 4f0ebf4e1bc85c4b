"""Unit tests of scripts/merge_fingers.py on the netlists in tests/cases/merge_fingers."""

import contextlib
import io
import math
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import merge_fingers  # noqa: E402
from tally import Tally  # noqa: E402

CASES = ROOT / "tests/cases/merge_fingers"


def run(case):
    with tempfile.TemporaryDirectory() as folder:
        target = pathlib.Path(folder) / "merged.spice"
        err = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
            status = merge_fingers.main([str(CASES / case), str(target)])
        text = target.read_text() if target.exists() else ""
    return status, text, err.getvalue()


def parameters(line):
    return {key: merge_fingers.value(text) for key, _, text in (word.partition("=") for word in line.split()[6:])
            if key in ("w", "ad", "as", "pd", "ps", "ng")}


def main():
    tally = Tally()

    tally.check("numbers with suffixes", math.isclose(merge_fingers.value("95f"), 95e-15)
                and math.isclose(merge_fingers.value("0.173m"), 1.73e-4)
                and math.isclose(merge_fingers.value("2meg"), 2e6))

    status, text, _ = run("fingers.spice")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    tally.check("two fingers of one device joined, the others kept", status == 0 and len(devices) == 3)
    joined = parameters(devices[0])
    tally.check("joined device keeps the first finger's name and drain", devices[0].split()[:4] == ["X0", "a", "g", "s"])
    tally.check("width and finger count summed", math.isclose(joined["w"], 4e-6) and joined["ng"] == 2)
    tally.check("areas of a finger drawn the other way round go to the right node",
                math.isclose(joined["ad"], 2e-12) and math.isclose(joined["as"], 5e-12))
    tally.check("perimeters likewise", math.isclose(joined["pd"], 8e-6) and math.isclose(joined["ps"], 14e-6))
    tally.check("another drain is another device", devices[1].split()[1] == "b")
    tally.check("another length is another device", "l=0.5u" in devices[2])
    tally.check("other lines copied", "C0 a vss 1.5f" in text and ".ends pair" in text)

    status, text, err = run("garbled.spice")
    tally.check("a device without its width fails", status == 1 and not text and "merge_fingers:" in err)
    status, _, _ = run("empty.spice")
    tally.check("a netlist without a device fails", status == 1)
    status, _, _ = run("missing.spice")
    tally.check("a missing netlist fails", status == 1)

    status, text, _ = run("bodies.spice")
    caps = {words[0]: (frozenset(words[1:3]), merge_fingers.value(words[3]))
            for words in (line.split() for line in text.splitlines()) if words and words[0].startswith("C")}
    tally.check("a body's capacitor to ground goes half to each end of its resistor",
                caps.get("C0_0") == (frozenset(("in", "vss")), 2e-15) and caps.get("C0_1") == (frozenset(("out", "vss")), 2e-15))
    tally.check("a body's capacitor to one end of its resistor goes half across the resistor",
                caps.get("C1_0") == (frozenset(("in", "out")), 0.5e-15) and "C1_1" not in caps)
    tally.check("the body's resistor is the one that couples to it most",
                caps.get("C2_0") == (frozenset(("in", "g")), 0.1e-15))
    tally.check("a capacitor between two bodies goes a quarter to each pair of ends",
                caps.get("C3_0") == (frozenset(("in", "g")), 0.1e-15) and caps.get("C3_3") == (frozenset(("out", "vdd")), 0.1e-15))
    tally.check("a floating net that couples to no resistor keeps its tie",
                "Rfloat2 net_7_8 0 1e15" in text and "C5 net_7_8 vss 1f" in text and "Rfloat0" not in text)

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
