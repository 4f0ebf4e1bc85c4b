"""Runs a bench's control section on a test circuit in ngspice and reads the printed figures."""

import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent


def control_section(bench):
    text = (ROOT / f"benches/{bench}.spice").read_text()
    return re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)[0]


def run(circuit, bench):
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder, "deck.spice")
        deck.write_text(circuit + "\n" + control_section(bench) + ".end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                              env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": folder})
    values = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    return values, done.stdout + done.stderr
