#!/usr/bin/env python3
"""Draws the datasheet plots in doc/plots from fresh signoff sim runs at tt_1p20V_27C (the extracted core, the other blocks on the schematic)."""

import os
import pathlib
import re
import subprocess

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER = "tt_1p20V_27C"


def simulate(bench, at):
    out = ROOT / "build/plots" / bench
    subprocess.run(["signoff", "sim", "signoff/buffer.toml", bench, "--corner", CORNER, "--at", at, "--samples", "0",
                    "-j", "2", "--out", str(out)], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return out


def rerun(out, folder, vectors):
    """Runs the deck that signoff ran once more, writing the named vectors to a table."""
    deck = (folder / "run.sp").read_text()
    deck = re.sub(r"(?m)^\.endc", f"wrdata plot.dat {' '.join(vectors)}\n.endc", deck, count=1)
    (folder / "plot.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"), PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=environment, check=True, stdout=subprocess.DEVNULL)
    return numpy.loadtxt(folder / "plot.dat")


def calibration():
    out = simulate("top", "vref=0.3")
    folder = next((out / "spec/top").glob(f"{CORNER}*"))
    data = rerun(out, folder, ["error", "v(done)"])
    time, error, done = data[:, 0] * 1e6, data[:, 1] * 1e3, data[:, 3]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, numpy.clip(error, -25, 25), linewidth=0.8, label="out - vref")
    axis.plot(time, done / done.max() * 20, linewidth=0.8, label="done (scaled)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV, clipped to 25")
    axis.set_title(f"calibration at {CORNER}, vref 0.3 V, 50 pF, extracted core")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/calibration.png")


def loop_gain():
    out = simulate("loop_gain", "vref=0.3")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for folder in sorted((out / "spec/loop_gain").glob(f"{CORNER}*")):
        load = re.search(r"cload_(\w+?)_", folder.name)[1]
        data = rerun(out, folder, ["loop_db", "loop_phase"])
        frequency = data[:, 0]
        magnitude.semilogx(frequency, data[:, 1], linewidth=0.8, label=load.replace("p", " pF"))
        phase.semilogx(frequency, data[:, 3], linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 100)
    magnitude.legend(fontsize=8)
    magnitude.set_title(f"unity-gain loop at {CORNER}, vref 0.3 V, extracted core")
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-360, 10)
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/loop_gain.png")


if __name__ == "__main__":
    (ROOT / "doc/plots").mkdir(parents=True, exist_ok=True)
    calibration()
    loop_gain()
