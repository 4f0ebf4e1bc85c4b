#!/usr/bin/env python3
"""The datasheet table of a small made-up sign-off run, and its refusal of broken runs."""

import pathlib
import shutil
import subprocess
import sys
import tempfile

from tally import Tally

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/datasheet_table"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402


def generate(run, out):
    return subprocess.run([sys.executable, str(ROOT / "scripts/datasheet_table.py"), "--root", str(CASE),
                           str(run), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def broken(folder, change):
    """A copy of the made-up run with one file changed, and what the generator said about it."""
    run = pathlib.Path(folder, "fake")
    shutil.rmtree(run, ignore_errors=True)
    shutil.copytree(CASE / "run/fake", run)
    change(run)
    done = generate(run, pathlib.Path(folder, "table.rst"))
    return done.returncode, done.stderr.strip()


def edit(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


def main():
    tally = Tally()
    check = tally.check

    # known answer
    with tempfile.TemporaryDirectory() as folder:
        out = pathlib.Path(folder, "table.rst")
        done = subprocess.run([sys.executable, str(ROOT / "scripts/datasheet_table.py"), "--root", str(CASE),
                               "tests/cases/datasheet_table/run/fake", "--out", str(out)],
                              cwd=ROOT, capture_output=True, text=True)
        check("made-up run: table written", done.returncode == 0 and out.is_file())
        text = out.read_text() if out.is_file() else ""
    check("made-up run: table equals the known answer", text == (CASE / "expected.rst").read_text())

    # worst pick in both orders
    worst = datasheet_table.worst
    for values, low, high, expected in [([0.9, -0.95], -1, 1, -0.95), ([3.0, 1.0], 0, None, 1.0),
                                        ([2.0, 5.0], None, 6, 5.0), ([-2.0, 1.0], None, None, -2.0),
                                        ([70.0, 63.0, 78.0], 50, None, 63.0)]:
        picks = {worst(values, low, high), worst(list(reversed(values)), low, high)}
        check(f"worst of {values} within {low}, {high} is {expected} in both orders", picks == {expected})

    # missing and garbled inputs
    with tempfile.TemporaryDirectory() as folder:
        cases = {
            "values.csv missing": lambda run: (run / "spec/values.csv").unlink(),
            "report.json missing": lambda run: (run / "report.json").unlink(),
            "report.json garbled": lambda run: (run / "report.json").write_text("{\"name\": \"fake\", "),
            "value not a number": lambda run: edit(run / "spec/values.csv", "80.0", "8O.0"),
            "header changed": lambda run: edit(run / "spec/values.csv", "row,where", "row,place"),
            "line cut short": lambda run: edit(run / "spec/values.csv", ",dB,schematic\n", "\n"),
            "unknown corner": lambda run: edit(run / "spec/values.csv", "cold vref=0.35", "hot vref=0.35"),
            "unknown row": lambda run: edit(run / "spec/values.csv", "current,typical", "currant,typical"),
            "wrong unit": lambda run: edit(run / "spec/values.csv", "250.0,uA", "250.0,mA"),
            "row missing from the report": lambda run: edit(run / "report.json", "\"name\": \"offset\"", "\"name\": \"of\""),
            "no note on a stretch row": lambda run: edit(run / "report.json", "stretch row spread", "stretch row spreads"),
            "an input changed after the run": lambda run: edit(run / "report.json", "\"benches/open.spice\": \"", "\"benches/open.spice\": \"0"),
            "report's worst is no value": lambda run: edit(run / "report.json", "\"spec.gain\": 76.0", "\"spec.gain\": 77.0"),
        }
        for name, change in cases.items():
            code, message = broken(folder, change)
            check(f"{name}: refused ({message.splitlines()[-1] if message else 'no message'})",
                  code != 0 and message.startswith("datasheet_table:"))

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
