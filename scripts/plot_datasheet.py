#!/usr/bin/env python3
"""Draws the datasheet plots in doc/plots from fresh signoff sim runs, or from a sign-off run's results."""

import argparse
import csv
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

import datasheet_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc/plots"
TYPICAL = "tt_1p20V_27C"
CORNERS = ["tt_1p20V_27C", "ss_1p08V_m40C", "ff_1p32V_85C"]
LEVELS = ["0.25", "0.3", "0.35"]
LOADS = ["1p", "1.7p", "2.8p", "4.6p", "7.7p", "13p", "22p", "36p", "50p", "60p", "100p", "150p", "200p"]
REUSE = False


def simulate(bench, name, corners, *at, past_rows=False):
    out = ROOT / "build/plots" / name
    if REUSE:
        if not (out / "spec/values.csv").is_file():
            sys.exit(f"plot_datasheet: {out} holds no earlier run of {bench}")
        return out
    command = ["signoff", "sim", "signoff/buffer.toml", bench, "--corner", ",".join(corners)]
    for setting in at:
        command += ["--at", setting]
    command += ["--samples", "0", "-j", "2", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim exits 1 where a row misses; a sweep past a row's loads may miss it there, and a
    # run without its figure is caught where the values are counted
    missed = past_rows and done.returncode == 1 and (out / "spec/values.csv").is_file()
    if done.returncode and not missed:
        sys.exit(f"plot_datasheet: {' '.join(command)} failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return out


def folder_of(out, bench, corner):
    folders = sorted((out / "spec" / bench).glob(f"{corner}_*"))
    if len(folders) != 1:
        sys.exit(f"plot_datasheet: expected one run of {bench} at {corner} in {out}, found {len(folders)}")
    return folders[0]


def rerun(out, folder, vectors):
    """Runs the deck that signoff ran once more, writing the named vectors to a table."""
    deck = (folder / "run.sp").read_text()
    deck = re.sub(r"(?m)^\.endc", f"wrdata plot.dat {' '.join(vectors)}\n.endc", deck, count=1)
    (folder / "plot.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"plot_datasheet: ngspice failed on {folder / 'plot.sp'}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    data = numpy.loadtxt(folder / "plot.dat", ndmin=2)

    # wrdata writes the scale before each vector
    if data.shape[1] != 2 * len(vectors):
        sys.exit(f"plot_datasheet: {folder / 'plot.dat'} has {data.shape[1]} columns, not {2 * len(vectors)}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(len(vectors))]


def values(out):
    """Rows of the run's spec/values.csv as (row, where, value)."""
    path = out / "spec/values.csv"
    if not path.is_file():
        sys.exit(f"plot_datasheet: {path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames[:3] != ["row", "where", "value"]:
            sys.exit(f"plot_datasheet: {path} does not start with the columns row, where, value")
        return [(line["row"], line["where"], float(line["value"])) for line in reader]


def setting(where, name):
    found = re.search(rf"\b{name}=(\S+)", where)
    return found[1] if found else None


def source(out, bench):
    """The netlists that a run of the bench simulated, as the datasheet table names them."""
    try:
        config = datasheet_table.configuration(ROOT, "signoff/buffer.toml")
        origin = datasheet_table.sources(ROOT, config, out)[bench]
    except datasheet_table.Garbled as error:
        sys.exit(f"plot_datasheet: {error}")
    return f"{origin}, other blocks schematic" if origin.startswith("extracted") else origin


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name)
    plt.close(figure)
    print(f"wrote {PLOTS / name}")


def calibration():
    out = simulate("top", "top", [TYPICAL], "vref=0.3")
    folder = folder_of(out, "top", TYPICAL)
    bits = [f"v(code{bit})" for bit in range(5, -1, -1)]
    time, (error, done, supply, *levels) = rerun(out, folder, ["error", "v(done)", "v(vdd)", *bits])
    time = time * 1e6
    threshold = supply[0] / 2
    code = sum((level > threshold) * 2 ** (5 - index) for index, level in enumerate(levels))

    figure, (trace, codes) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    trace.plot(time, numpy.clip(error * 1e3, -25, 25), linewidth=0.8, label="out - vref")
    trace.plot(time, done / done.max() * 20, linewidth=0.8, label="done (scaled)")
    trace.set_ylabel("mV, clipped to 25")
    trace.set_title(f"calibration at {TYPICAL}, vref 0.3 V, 50 pF\nnominal run, {source(out, 'top')}", fontsize=10)
    trace.legend(loc="lower right", fontsize=8)
    codes.step(time, code, where="post", linewidth=0.8)
    codes.set_ylabel("trim code")
    codes.set_ylim(-2, 66)
    codes.set_yticks(range(0, 65, 16))
    codes.set_xlabel("time (us)")
    for axis in (trace, codes):
        axis.grid(alpha=0.3)
    save(figure, "calibration.png")


def loop_gain():
    out = simulate("loop_gain", "loop_gain", [TYPICAL], "vref=0.3")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    folders = {re.search(r"cload_([\d.]+)p_", folder.name)[1]: folder for folder in (out / "spec/loop_gain").glob(f"{TYPICAL}_*")}
    for load in sorted(folders, key=float):
        frequency, (gain, angle) = rerun(out, folders[load], ["loop_db", "loop_phase"])
        magnitude.semilogx(frequency, gain, linewidth=0.8, label=f"{load} pF")
        phase.semilogx(frequency, angle, linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 100)
    magnitude.legend(fontsize=8)
    magnitude.set_title(f"unity-gain loop at {TYPICAL}, vref 0.3 V\nnominal run, {source(out, 'loop_gain')}", fontsize=10)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-360, 10)
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    save(figure, "loop_gain.png")


def open_loop():
    out = simulate("open_loop", "open_loop", CORNERS, "vref=0.3", "cload=50p")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for corner in CORNERS:
        frequency, (gain, angle) = rerun(out, folder_of(out, "open_loop", corner), ["mag", "phase"])
        magnitude.semilogx(frequency, gain, linewidth=0.8, label=corner)
        phase.semilogx(frequency, angle, linewidth=0.8)
    magnitude.axhline(0, color="black", linewidth=0.6)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-60, 100)
    magnitude.legend(fontsize=8)
    magnitude.set_title(f"open-loop gain, vref 0.3 V, 50 pF\nnominal runs, {source(out, 'open_loop')}", fontsize=10)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    save(figure, "open_loop.png")


def phase_margin_load():
    out = simulate("loop_gain", "phase_margin_load", CORNERS, "vref=" + ",".join(LEVELS), "cload=" + ",".join(LOADS),
                   past_rows=True)
    margins = {}
    for row, where, value in values(out):
        if row == "phase_margin":
            corner = where.split()[0]
            margins.setdefault((corner, setting(where, "vref")), []).append((float(setting(where, "cload")[:-1]), value))

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    styles = {"0.25": ":", "0.3": "-", "0.35": "--"}
    colours = dict(zip(CORNERS, ["C0", "C1", "C2"]))
    for corner in CORNERS:
        for level in LEVELS:
            points = sorted(margins.get((corner, level), []))
            if len(points) != len(LOADS):
                sys.exit(f"plot_datasheet: {len(points)} of {len(LOADS)} phase margins at {corner} vref={level} in {out}")
            loads, margin = zip(*points)
            axis.semilogx(loads, margin, styles[level], color=colours[corner], marker=".", linewidth=0.8,
                          label=f"{corner} vref {level}" if level == "0.3" else None)
    axis.axhline(50, color="red", linewidth=0.8, label="limit 50 deg")
    axis.axvline(50, color="grey", linewidth=0.8, linestyle="-.")
    axis.set_ylim(20, 85)
    axis.text(48, 23, "specified range ends at 50 pF", fontsize=7, ha="right")
    axis.set_xlabel("load (pF); dotted vref 0.25 V, dashed 0.35 V")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title(f"phase margin against load, unity gain\nnominal runs, {source(out, 'loop_gain')}", fontsize=10)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3, which="both")
    save(figure, "phase_margin_load.png")


def psrr():
    out = simulate("psrr", "psrr", CORNERS, "vref=0.3", "cload=50p")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, (rejection,) = rerun(out, folder_of(out, "psrr", corner), ["rejection"])
        axis.semilogx(frequency, rejection, linewidth=0.8, label=corner)
    axis.plot([1e3], [60], "v", color="red", label="limit 60 dB at 1 kHz")
    axis.plot([1e5], [30], "v", color="darkred", label="limit 30 dB at 100 kHz")
    axis.vlines([1e3], 60, 200, color="red", linewidth=0.6)
    axis.vlines([1e5], 30, 200, color="darkred", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_ylim(0, 120)
    axis.set_title(f"supply rejection, unity-gain buffer, vref 0.3 V, 50 pF\nnominal runs, {source(out, 'psrr')}", fontsize=10)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3, which="both")
    save(figure, "psrr.png")


def noise():
    out = simulate("noise", "noise", [TYPICAL], "vref=0.3", "cload=1p,50p")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    folders = {re.search(r"cload_([\d.]+)p_", folder.name)[1]: folder for folder in (out / "spec/noise").glob(f"{TYPICAL}_*")}
    if sorted(folders, key=float) != ["1", "50"]:
        sys.exit(f"plot_datasheet: expected runs of noise at 1 and 50 pF in {out}, found {sorted(folders)}")
    for load in sorted(folders, key=float):
        frequency, (density,) = rerun(out, folders[load], ["density"])
        axis.loglog(frequency, density * 1e9, linewidth=0.8, label=f"{load} pF")
    axis.axvspan(1e3, 1e7, color="grey", alpha=0.1, label="band of the integrated figure")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title(f"output noise of the follower in hold at {TYPICAL}, vref 0.3 V\nnominal runs, {source(out, 'noise')}",
                   fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, "noise.png")


def offset_trim(run):
    run = pathlib.Path(run)
    if not (run / "report.json").is_file():
        sys.exit(f"plot_datasheet: {run} holds no sign-off run (no report.json); run signoff run signoff/buffer.toml first")
    offsets = {}
    for row, where, value in values(run):
        if row in ("offset_trimmed", "offset_untrimmed"):
            sample = re.search(r" sample (\d+)$", where)
            if not sample:
                sys.exit(f"plot_datasheet: {row} at '{where}' in {run} is not a mismatch sample")
            offsets.setdefault((where.split()[0], setting(where, "vref")), {}).setdefault(row, {})[int(sample[1])] = value
    groups = [(corner, level) for corner in CORNERS for level in ("0.25", "0.35") if (corner, level) in offsets]
    if not groups:
        sys.exit(f"plot_datasheet: {run / 'spec/values.csv'} has no offset_trimmed or offset_untrimmed rows")

    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    samples = 0
    for place, group in enumerate(groups):
        rows = offsets[group]
        if set(rows.get("offset_trimmed", {})) != set(rows.get("offset_untrimmed", {})):
            sys.exit(f"plot_datasheet: trimmed and untrimmed samples differ at {group[0]} vref={group[1]} in {run}")
        numbers = sorted(rows["offset_trimmed"])
        samples = max(samples, len(numbers))
        spread = numpy.linspace(-0.25, 0.25, len(numbers)) if len(numbers) > 1 else numpy.zeros(1)
        before = [rows["offset_untrimmed"][number] for number in numbers]
        after = [rows["offset_trimmed"][number] for number in numbers]
        axis.plot(place + spread, before, "o", color="C0", markersize=3, label="before trim" if place == 0 else None)
        axis.plot(place + spread, after, "x", color="C1", markersize=4, label="after trim" if place == 0 else None)
    for limit in (-1, 1):
        axis.axhline(limit, color="red", linewidth=0.8, label="limit after trim" if limit == 1 else None)
    axis.set_xticks(range(len(groups)))
    axis.set_xticklabels([f"{corner}\nvref {level}" for corner, level in groups], fontsize=7)
    axis.set_ylabel("offset (mV)")
    axis.set_title(f"offset over {samples} mismatch samples, before and after trim\n"
                   f"sign-off run {run.name}, {source(run, 'top')}", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "offset_trim.png")


def main():
    global PLOTS, REUSE
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="*", choices=["all", "open_loop", "loop_gain", "phase_margin_load", "psrr",
                                                     "noise", "calibration", "offset_trim"], default="all")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/buffer"),
                        help="sign-off run folder that offset_trim reads")
    parser.add_argument("--folder", default=str(PLOTS), help="folder that the plots go to")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the runs that an earlier call left in build/plots, without signoff sim")
    arguments = parser.parse_args()
    REUSE = arguments.reuse
    PLOTS = pathlib.Path(arguments.folder).resolve()
    chosen = arguments.plots if isinstance(arguments.plots, list) and arguments.plots else ["all"]
    PLOTS.mkdir(parents=True, exist_ok=True)
    drawers = {"open_loop": open_loop, "loop_gain": loop_gain, "phase_margin_load": phase_margin_load, "psrr": psrr,
               "noise": noise, "calibration": calibration, "offset_trim": lambda: offset_trim(arguments.run)}
    for name, draw in drawers.items():
        if name in chosen or "all" in chosen:
            draw()


if __name__ == "__main__":
    main()
