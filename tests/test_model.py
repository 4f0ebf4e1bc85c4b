#!/usr/bin/env python3
"""The model bench's UGB measurement against the model's exact response, its wiring and transistors from an
extracted core, and its refusals."""

import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

from tally import Tally

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/model_parameters.svh"
V1, V2, OUT, BIAS, C1_NODE, C2_NODE, D3, INN = range(8)


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"\.(\w+)\(([^)]+)\)", text)}


def listing(values):
    return ", ".join(f".{name}({value:.9g})" for name, value in values.items())


def solve(matrix, vector):
    size = len(vector)
    rows = [row[:] + [vector[i]] for i, row in enumerate(matrix)]
    for column in range(size):
        best = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[best] = rows[best], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def open_loop(p, frequency, load=50e-12):
    """out over inp with inn tied through the switch, from the circuit equations of the model."""
    s = 2j * math.pi * frequency
    y = [[0j] * 8 for _ in range(8)]

    def branch(a, b, value):
        y[a][a] += value
        if b is not None:
            y[b][b] += value
            y[a][b] -= value
            y[b][a] -= value

    branch(V1, None, p["G1"] + s * p["C1"])
    y[V1][INN] -= p["GM1"]
    branch(V2, None, p["G2"] + s * p["C2"])
    y[V2][V1] += p["GM2"]
    y[V2][BIAS] += p["GM_BIAS"]
    y[D3][D3] += 1 + s * p["TAU3"]
    y[D3][V2] -= 1
    branch(OUT, None, p["G3"] + s * (p["C3"] + load))
    y[OUT][D3] -= p["GM3"]
    y[OUT][V1] += p["GMF"]
    branch(BIAS, None, p["G_BIAS"] + s * p["C_BIAS"])
    branch(V1, C1_NODE, s * p["CC1"])
    branch(C1_NODE, OUT, 1 / p["RC"])
    branch(V1, C2_NODE, s * p["CC2"])
    branch(C2_NODE, V2, 1 / p["R2"])
    branch(OUT, BIAS, s * p["CCB"])
    branch(V1, OUT, s * p.get("C_V1_OUT", 0.0))
    branch(V1, V2, s * p.get("C_V1_V2", 0.0))
    branch(BIAS, V2, s * p.get("C_BIAS_V2", 0.0))
    branch(INN, None, s * p["C_INN"] + 1 / p["R_SWITCH"])
    drive = [0j] * 8
    drive[V1] = -p["GM1"]
    return solve(y, drive)[OUT]


def exact_ugb(p):
    low, high = 1e4, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(open_loop(p, middle)) > 1 else (low, middle)
    return low


def measure(values, folder, define=True):
    command = ["iverilog", "-g2012", "-o", f"{folder}/ugb.vvp", str(ROOT / "rtl/buffer_model.sv"),
               str(ROOT / "benches/model_ugb_tb.sv")]
    if define:
        command.insert(2, f"-DBUFFER_MODEL_PARAMETERS={listing(values)}")
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        return None
    run = subprocess.run(["vvp", "-n", f"{folder}/ugb.vvp"], capture_output=True, text=True, timeout=600)
    found = re.search(r"(?m)^model_ugb_mhz = (\S+)$", run.stdout)
    return float(found[1]) * 1e6 if run.returncode == 0 and found else None


def wiring_cases(tally, folder):
    """The wiring and transistors that the bench takes from a small extracted core, and its refusals."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    bench.AMPLIFIER = ROOT / "circuits/amplifier.spice"
    bench.CORE = ROOT / "circuits/core.spice"

    ports = ".subckt core vdd vss inp inn out ibias ibias_dac code5 code4 code3 code2 code1 code0 half pd pd_n"
    parts = ["cw0 trim_b out 10f", "cw1 trim_b vss 5f", "cw2 xamp_c2 vss 2f", "cw3 xamp_d3 vdd 3f",
             "cw4 xamp_c1 out 1f", "cw5 xamp_v2 xamp_d3 0.5f", "cw6 trim_a xamp_tail 4e-15", "cw7 inn vss 1f",
             "cw8 ibias vdd 1f", "cw9 code0 vss 7f"]

    def run(lines):
        netlist = pathlib.Path(folder) / "core.spice"
        netlist.write_text("\n".join([ports, *lines, ".ends core"]) + "\n")
        try:
            return bench.wiring(netlist)
        except bench.Failed:
            return None

    found = run(parts)
    expected = ({"C_V1_OUT": 10e-15, "C1": 5e-15, "C2": 2.5e-15, "C_INN": 1e-15, "C_BIAS": 1e-15},
                {"s3_d3": 3.5e-15, "s1_d1": 4e-15, "s1_tail": 4e-15}, 26.5e-15)
    good = found is not None and close(found[2], expected[2]) and all(
        set(got) == set(want) and all(close(got[name], want[name]) for name in want)
        for got, want in zip(found[:2], expected[:2]))
    tally.check("wiring of a small extracted core, node by node", good)
    without = [part for part in parts if "xamp_v2" not in part]
    tally.check("an extracted core without v2 stops the bench", run(without) is None)
    tally.check("a capacitor without a value stops the bench", run(parts + ["cw10 trim_b vss"]) is None)
    schematic_core = ["xamp vdd vss inp inn out ibias trim_a trim_b pd pd_n amplifier"]
    schematic = run(schematic_core)
    tally.check("the core's schematic has no wiring", schematic == ({}, {}, 0.0))

    # each transistor of the amplifier drawn as one line with its fingers joined, mn2 with drain and source swapped
    amplifier = bench.devices()
    names = {"d1": "trim_a", "v1": "trim_b"}
    transistors = {}
    for name, (nodes, rest) in amplifier.items():
        if not rest[0].startswith("sg13"):
            continue
        nets = [names.get(node, node if node in ports.split() else f"xamp_{node}") for node in nodes]
        if name == "xmn2":
            nets[0], nets[2] = nets[2], nets[0]
        # magic writes ng=1 where the schematic leaves it out
        fingers = "" if any(word.startswith("ng=") for word in rest) else " ng=1"
        junctions = "ad=1p as=2p pd=3u ps=4u pre_layout=0"
        transistors[name] = f"X{len(transistors)} {' '.join(nets)} {' '.join(rest)}{fingers} {junctions}"

    def devices(lines):
        netlist = pathlib.Path(folder) / "core.spice"
        netlist.write_text("\n".join([ports, *lines, ".ends core"]) + "\n")
        try:
            return bench.drawn(netlist, amplifier)
        except bench.Failed:
            return None

    found = devices(list(transistors.values()))
    good = found is not None and set(found) == set(transistors) and all(
        found[name][0] == amplifier[name][0] and found[name][1][-1] == "pre_layout=0" for name in found)
    good = good and found["xmnf"][1][-5:-1] == ["ad=1p", "as=2p", "pd=3u", "ps=4u"]
    good = good and found["xmn2"][1][-5:-1] == ["ad=2p", "as=1p", "pd=4u", "ps=3u"]
    tally.check("drawn transistors on the schematic's nodes, junctions swapped with drain and source", good)
    split = [line for name, line in transistors.items() if name != "xmnf"]
    sizes = dict(word.split("=") for word in amplifier["xmnf"][1][1:])
    half = f"w={bench.number(sizes['w']) / 2:g} ng={bench.number(sizes['ng']) / 2:g}"
    mnf = transistors["xmnf"].replace(f"w={sizes['w']}", "").replace(f"ng={sizes['ng']}", half)
    tally.check("a device left in two halves stops the bench", devices(split + [mnf, mnf]) is None)
    tally.check("a device missing from the extracted core stops the bench", devices(split) is None)
    tally.check("the core's schematic has no drawn devices", devices(schematic_core) == {})


def close(value, expected):
    return abs(value - expected) <= 1e-9 * abs(expected)


def main():
    tally = Tally()
    base = parameters(CASE.read_text())
    with tempfile.TemporaryDirectory() as folder:
        # known answers: with a quarter of the input stage's gm, and with gate-drain capacitance across the stages
        miller = {"C_V1_OUT": 0.2e-12, "C_V1_V2": 0.05e-12, "C_BIAS_V2": 0.02e-12}
        for label, change in (("tt parameters", {}), ("gm1 quartered", {"GM1": base["GM1"] / 4}),
                              ("capacitance across the stages", miller)):
            values = dict(base, **change)
            exact = exact_ugb(values)
            measured = measure(values, folder)
            good = measured is not None and abs(measured / exact - 1) < 0.005
            tally.check(f"{label}: measured {measured and measured / 1e6:.4g} MHz, exact {exact / 1e6:.4g} MHz", good)

        # refusals
        tally.check("no parameters, no build", measure(base, folder, define=False) is None)
        tally.check("a node without capacitance stops the model", measure(dict(base, C_INN=0.0), folder) is None)
        tally.check("no input stage, no unity crossing", measure(dict(base, GM1=0.0), folder) is None)

        wiring_cases(tally, folder)

    # the bench itself refuses to run outside signoff
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    outside = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], cwd=ROOT, env=environment,
                             capture_output=True, text=True)
    tally.check("the bench fails without signoff's settings", outside.returncode != 0)
    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
