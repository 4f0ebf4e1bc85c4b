#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations at one corner, and its UGB against the transistors.

The stages are simulated apart from the amplifier's schematic at the buffer's operating point, with the transistors
of the extracted core as drawn and its wiring added node by node, the offset and the trim steps on the buffer with its
extracted core, and the model's UGB into 50 pF is measured in Icarus.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
AMPLIFIER = ROOT / "circuits/amplifier.spice"
CORE = ROOT / "circuits/core.spice"
MODELS = ("sg13_lv_pmos", "sg13_lv_nmos", "cap_cmim", "rppd")
LOW_HZ = 100.0
HIGH_HZ = 1e6
LAG_HZ = 10e6

# wiring of the extracted core by the amplifier's net names: across two of the model's nodes, to ground on one, or
# on a net inside a stage's copy. c1 and c2 sit behind rc and r2, within 0.1 ns of out and v2 with their wiring, so
# theirs goes onto out and v2.
ACROSS = {
    frozenset(("v1", "c1")): "CC1", frozenset(("v1", "c2")): "CC2", frozenset(("out", "ibias")): "CCB",
    frozenset(("v1", "out")): "C_V1_OUT", frozenset(("v1", "v2")): "C_V1_V2", frozenset(("ibias", "v2")): "C_BIAS_V2",
}
GROUND = {"v1": "C1", "v2": "C2", "out": "C3", "ibias": "C_BIAS", "inn": "C_INN", "c1": "C3", "c2": "C2"}
INSIDE = {"d1": "s1_d1", "tail": "s1_tail", "d3": "s3_d3"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class Failed(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failed(f"{name} is not set; run this bench through signoff")
    return value


def devices():
    """The amplifier's device lines by instance name, with their nodes apart."""
    found = {}
    for line in AMPLIFIER.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((i for i, word in enumerate(words) if word in MODELS), None)
        if model is None:
            raise Failed(f"no known model on the amplifier's line: {line}")
        found[words[0].lower()] = (words[1:model], words[model:])
    return found


def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)[a-z]*", word.lower())
    if not match:
        raise Failed(f"no value in {word}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def extracted_core(netlist):
    """The core's lines in the netlist and the amplifier's nets under their names there, or None for its schematic."""
    text = pathlib.Path(netlist).read_text().replace("\n+", " ")
    block = re.search(r"(?ims)^\.subckt\s+core\s(.*?)^\.ends", text)
    if not block:
        raise Failed(f"{netlist} has no core")
    lines = [line.split() for line in block[1].splitlines() if line.split() and not line.startswith("*")]
    if any(words[0].lower().startswith("x") and words[-1] == "amplifier" for words in lines):
        return None

    # the amplifier's nets under their names in the extracted core
    instances = [words for words in (line.split() for line in CORE.read_text().splitlines())
                 if words and words[0].lower().startswith("x") and words[-1] == "amplifier"]
    header = next((line.split() for line in AMPLIFIER.read_text().splitlines()
                   if line.lower().startswith(".subckt amplifier")), None)
    if len(instances) != 1 or header is None or len(header) != len(instances[0]):
        raise Failed("the core's schematic does not hold one amplifier with its ports")
    names = dict(zip(header[2:], instances[0][1:-1]))
    for nodes, _ in devices().values():
        for node in nodes:
            names.setdefault(node, f"{instances[0][0].lower()}_{node}")
    return lines, names


def wiring(netlist):
    """The extracted core's wiring capacitance on the amplifier's nets, none where the core is its schematic."""
    core = extracted_core(netlist)
    if core is None:
        return {}, {}, 0.0
    lines, names = core
    wanted = {net for pair in ACROSS for net in pair} | set(GROUND) | set(INSIDE)
    present = set(lines[0]) | {word for words in lines[1:] for word in words[1:]}
    missing = sorted(net for net in wanted if names.get(net) not in present)
    if missing:
        raise Failed(f"the extracted core has no net for {', '.join(missing)}")
    nets = {names[net]: net for net in wanted}

    parameters, inside, total = {}, {}, 0.0
    for words in lines[1:]:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise Failed(f"no value on the extracted core's line: {' '.join(words)}")
        ends = [nets.get(word) for word in words[1:3]]
        value = number(words[3])
        if frozenset(ends) in ACROSS:
            name = ACROSS[frozenset(ends)]
            parameters[name] = parameters.get(name, 0.0) + value
            total += value
            continue

        # a part across c1 and out, or c2 and v2, is left out with its resistor
        if ends[0] in GROUND and GROUND[ends[0]] == GROUND.get(ends[1]):
            continue
        for net in ends:
            if net in GROUND:
                parameters[GROUND[net]] = parameters.get(GROUND[net], 0.0) + value
            elif net in INSIDE:
                inside[INSIDE[net]] = inside.get(INSIDE[net], 0.0) + value
        if any(ends):
            total += value
    if not parameters:
        raise Failed("the extracted core has no wiring capacitance on the amplifier's nets")
    return parameters, inside, total


def drawn(netlist, amplifier):
    """The amplifier's transistors as the extracted core has them, on the schematic's nodes, none for its schematic.

    Each must be one line of the same model, nets, length, width and finger count, so the fingers must be joined.
    Its junctions and pre_layout=0 go onto the stage copies, since the kit's model adds estimated overlap and fringe
    capacitance at pre_layout=1 that the extracted wiring already holds."""
    core = extracted_core(netlist)
    if core is None:
        return {}
    lines, names = core
    found = {}
    for name, (nodes, rest) in amplifier.items():
        if rest[0] not in MODELS[:2]:
            continue
        drain, gate, source, bulk = (names[node] for node in nodes)
        sizes = dict(word.lower().split("=", 1) for word in rest[1:])
        matches = []
        for words in lines[1:]:
            if len(words) < 6 or words[5] != rest[0] or words[2] != gate or words[4] != bulk:
                continue
            if sorted((words[1], words[3])) != sorted((drain, source)):
                continue
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            same = [key in values and math.isclose(number(values[key]), number(sizes.get(key, "1")), rel_tol=1e-6)
                    for key in ("w", "l", "ng")]
            if all(same):
                matches.append((words, values))
        if len(matches) != 1:
            raise Failed(f"the extracted core has {len(matches)} devices for {name}, one with its fingers joined "
                         "expected")
        words, values = matches[0]
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise Failed(f"the extracted {words[0]} for {name} has no {', '.join(missing)}")

        # drain and source are interchangeable in the extraction
        if words[1] != drain:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        junctions = [f"{key}={values[key]}" for key in ("ad", "as", "pd", "ps")]
        found[name] = (nodes, rest + junctions + ["pre_layout=0"])
    return found


def copy(amplifier, names, prefix, keep=("vdd", "vss")):
    """The named devices on nodes renamed with a prefix, the supplies kept."""
    lines = []
    for name in names:
        if name not in amplifier:
            raise Failed(f"the amplifier has no device {name}")
        nodes, rest = amplifier[name]
        nodes = [node if node in keep else f"{prefix}_{node}" for node in nodes]
        lines.append(" ".join([f"x{prefix}_{name[1:]}"] + nodes + rest))
    return "\n".join(lines)


class Deck:
    def __init__(self, folder):
        self.folder = folder
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.cells = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{name} deck of the model bench\n.include {self.header}\n.include {self.netlist}\n"
                        f".include {self.cells}\n.include {ROOT}/circuits/wires.spice\n{body}\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
            raise Failed(f"ngspice stopped on the {name} deck, see {name}.log")
        figures = {}
        for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", result.stdout):
            figures[match[1]] = float(match[2])
        return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise Failed(f"the {deck} deck printed no {', '.join(missing)}")
    return figures


def bench_body(name, control=True):
    """A bench's deck without its title, includes and end, and without its control section if asked."""
    lines = []
    for line in (ROOT / f"benches/{name}.spice").read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control") and not control:
            break
        if not word.startswith(".include") and word != ".end":
            lines.append(line)
    return "\n".join(lines)


def operating_point(deck, vref):
    """The headroom bench's follower, with the core's schematic blocks at the reset code."""
    body = f"""
.include {ROOT}/circuits/amplifier.spice
.include {ROOT}/circuits/trim_dac.spice
{bench_body("headroom", control=False)}
.param vref={vref}
.control
set num_threads=1
op
let op_ibias = v(ibias)
let op_ibias_dac = v(ibias_dac)
let op_v1 = v(trim_b)
let op_v2 = v(xamp.v2)
let op_out = v(out)
let op_inn = v(inn)
print op_ibias op_ibias_dac op_v1 op_v2 op_out op_inn
.endc
"""
    return need(deck.run("operating_point", body),
                ["op_ibias", "op_ibias_dac", "op_v1", "op_v2", "op_out", "op_inn"], "operating point")


def stages(deck, amplifier, op, vref, inside):
    """Each stage alone with its nodes held at the operating point; AC on one source at a time."""
    sources = {
        # stage 1 with the trim dac at the reset code
        "s1_inp": vref, "s1_inn": op["op_inn"], "s1_ibias": op["op_ibias"], "s1_v1": op["op_v1"],
        "s1_dac": op["op_ibias_dac"],
        # stage 2
        "s2_v1": op["op_v1"], "s2_ibias": op["op_ibias"], "s2_v2": op["op_v2"],
        # stage 3
        "s3_v2": op["op_v2"], "s3_v1": op["op_v1"], "s3_out": op["op_out"],
        # bias line, the diode and the bias generator's output
        "sb_ibias": op["op_ibias"], "sb_dac": op["op_ibias_dac"],
        # compensation parts and the feedback switch, each across one source
        "cc1": 0.0, "rc": 0.0, "cc2": 0.0, "r2": 0.0, "ccb": 0.0, "switch": op["op_out"],
    }
    lines = [f"v{name} {name} 0 dc {value} ac 0" for name, value in sources.items()]
    wires = "\n".join(f"cwire_{node} {node} 0 {value:.6g}" for node, value in inside.items())
    body = "\n".join(lines) + f"""
.include {ROOT}/circuits/trim_dac.spice
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vswitch_b switch_b 0 dc {op['op_inn']}
xtiehi hi vdd vss sg13g2_tiehi
xtielo lo vdd vss sg13g2_tielo

{copy(amplifier, ['xmtail', 'xminn', 'xminp', 'xmd1', 'xmv1'], 's1')}
xs1_dac vdd vss s1_dac hi lo lo lo lo lo hi s1_d1 s1_v1 trim_dac
{copy(amplifier, ['xmn2', 'xmp2'], 's2')}
{copy(amplifier, ['xmn3', 'xmp3d', 'xmp3', 'xmnf'], 's3')}
{copy(amplifier, ['xmbias'], 'sb')}
xsb_bias vdd vss sb_ibias sb_dac vss vdd bias

xpart_cc1 cc1 vss cap_cmim {' '.join(amplifier['xcc1'][1][1:])}
xpart_rc rc vss vss {' '.join(amplifier['xrc'][1])}
xpart_cc2 cc2 vss cap_cmim {' '.join(amplifier['xcc2'][1][1:])}
xpart_r2 r2 vss vss {' '.join(amplifier['xr2'][1])}
xpart_ccb ccb vss cap_cmim {' '.join(amplifier['xccb'][1][1:])}
xpart_switch vdd vss hi lo switch switch_b switch_b cal_switches
{wires}

.control
set num_threads=1
op
"""
    runs = {
        "s1_inp": ["s1_v1"], "s1_inn": ["s1_inn"], "s1_ibias": ["s1_ibias"], "s1_v1": ["s1_v1"],
        "s2_v1": ["s2_v2", "s2_v1"], "s2_ibias": ["s2_v2", "s2_ibias"], "s2_v2": ["s2_v2", "s2_v1", "s2_ibias"],
        "s3_v2": ["s3_out", "s3_v2"], "s3_v1": ["s3_out", "s3_v1"], "s3_out": ["s3_out", "s3_v1"],
        "sb_ibias": ["sb_ibias"],
        "cc1": ["cc1"], "rc": ["rc"], "cc2": ["cc2"], "r2": ["r2"], "ccb": ["ccb"], "switch": ["switch"],
    }
    control = []
    names = ["s3_v2__s3_out_lag_re", "s3_v2__s3_out_lag_im"]
    for driven, measured in runs.items():
        names += [f"{driven}__{node}_{part}" for node in measured for part in ("low_re", "high_im")]
        control.append(f"alter @v{driven}[acmag] = 1")
        control.append(f"ac lin 3 {LOW_HZ} {LOW_HZ * 2}")
        for node in measured:
            control.append(f"let {driven}__{node}_low_re = real(i(v{node})[0])")
            control.append(f"print {driven}__{node}_low_re")
        control.append(f"ac lin 3 {HIGH_HZ} {HIGH_HZ * 2}")
        for node in measured:
            control.append(f"let {driven}__{node}_high_im = imag(i(v{node})[0])")
            control.append(f"print {driven}__{node}_high_im")
        if driven == "s3_v2":
            control.append(f"ac lin 3 {LAG_HZ} {LAG_HZ * 2}")
            control.append("let s3_v2__s3_out_lag_re = real(i(vs3_out)[0])")
            control.append("let s3_v2__s3_out_lag_im = imag(i(vs3_out)[0])")
            control.append("print s3_v2__s3_out_lag_re s3_v2__s3_out_lag_im")
        control.append(f"alter @v{driven}[acmag] = 0")
    body += "\n".join(control) + "\n.endc\n"
    figures = need(deck.run("stages", body), names, "stages")

    omega = 2 * math.pi * HIGH_HZ

    def conductance(driven, node=None):
        return -figures[f"{driven}__{node or driven}_low_re"]

    def capacitance(driven, node=None):
        return -figures[f"{driven}__{node or driven}_high_im"] / omega

    # gate-drain capacitance from the drain driven, since the gate driven adds the channel's transcapacitance; each
    # was counted to ground on both sides with the other side held
    lag = math.atan2(-figures["s3_v2__s3_out_lag_im"], figures["s3_v2__s3_out_lag_re"])
    mnf = -capacitance("s3_out", "s3_v1")
    mn2 = -capacitance("s2_v2", "s2_v1")
    mp2 = -capacitance("s2_v2", "s2_ibias")
    return {
        "GM1": conductance("s1_inp", "s1_v1"),
        "G1": conductance("s1_v1"),
        "C1": capacitance("s1_v1") + capacitance("s2_v1", "s2_v1") + capacitance("s3_v1", "s3_v1") - mnf - mn2,
        "GM2": conductance("s2_v1", "s2_v2"),
        "GM_BIAS": conductance("s2_ibias", "s2_v2"),
        "G2": conductance("s2_v2"),
        "C2": capacitance("s2_v2") + capacitance("s3_v2", "s3_v2") - mn2 - mp2,
        "GM3": -conductance("s3_v2", "s3_out"),
        "TAU3": math.tan(lag) / (2 * math.pi * LAG_HZ),
        "GMF": conductance("s3_v1", "s3_out"),
        "G3": conductance("s3_out"),
        "C3": capacitance("s3_out") - mnf,
        "G_BIAS": conductance("sb_ibias") + conductance("s1_ibias") + conductance("s2_ibias", "s2_ibias"),
        "C_BIAS": capacitance("sb_ibias") + capacitance("s1_ibias") + capacitance("s2_ibias", "s2_ibias") - mp2,
        "C_V1_OUT": mnf,
        "C_V1_V2": mn2,
        "C_BIAS_V2": mp2,
        "CC1": capacitance("cc1"),
        "RC": 1 / conductance("rc"),
        "CC2": capacitance("cc2"),
        "R2": 1 / conductance("r2"),
        "CCB": capacitance("ccb"),
        "R_SWITCH": 1 / conductance("switch"),
        "C_INN": capacitance("s1_inn") + capacitance("switch"),
    }


def trim(deck, vref):
    """Offsets of the buffer with its extracted core in the follower, a code at a time, and the open-loop rails."""
    settings = {"reset": (0b100000, 1), "zero": (0, 1), "zero_half_off": (0, 0)}
    settings.update({f"bit{k}": (1 << k, 1) for k in range(6)})
    pins = [f"code{k}" for k in range(6)] + ["half"]
    lines = [f"v{pin} {pin}_source 0 dc 0\nr{pin} {pin}_source {pin} 1k" for pin in pins]
    body = "\n".join(lines) + f"""
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vlevel level 0 {vref}
rsrc level vref 20k
cpin vref vss 10p
vfb fb_source 0 dc {{vdd}}
rfb fb_source fb 1k
vref_on ref_source 0 dc 0
rref_on ref_source ref 1k
xbias vdd vss ibias ibias_dac vss vdd bias
xcore vdd vss vref inn out ibias ibias_dac code5 code4 code3 code2 code1 code0 half vss vdd core
xswitches vdd vss fb ref out vref inn cal_switches
xwires vss inn vref out ibias ibias_dac fb ref wires
cl out vss 50p
.control
set num_threads=1
"""
    control = []

    high = environment("SIGNOFF_VDD")

    def set_code(code, half):
        for k in range(6):
            control.append(f"alter vcode{k} dc = {high if code >> k & 1 else 0}")
        control.append(f"alter vhalf dc = {high if half else 0}")

    for name, (code, half) in settings.items():
        set_code(code, half)
        control.append("op")
        control.append(f"let offset_{name} = v(out) - v(vref)")
        control.append(f"print offset_{name}")

    # open loop, inputs tied to vref, the code driving out to either rail
    control.append("alter vfb dc = 0")
    control.append(f"alter vref_on dc = {high}")
    for name, code in (("low", 0), ("high", 63)):
        set_code(code, 0 if name == "low" else 1)
        control.append("op")
        control.append(f"let rail_{name} = v(out)")
        control.append(f"print rail_{name}")
    names = [f"offset_{name}" for name in settings] + ["rail_low", "rail_high"]
    body += "\n".join(control) + "\n.endc\n"
    figures = need(deck.run("trim", body), names, "trim")

    base = figures["offset_zero"]
    parameters = {
        "OFFSET": figures["offset_reset"],
        "WEIGHT_HALF": base - figures["offset_zero_half_off"],
        "OUT_LOW": figures["rail_low"],
        "OUT_HIGH": figures["rail_high"],
    }
    for k in range(6):
        parameters[f"WEIGHT{k}"] = figures[f"offset_bit{k}"] - base
    return parameters


def transistor_ugb(deck):
    """The open-loop bench's deck on the same cells, so the figure is the open_loop bench's at this corner."""
    return need(deck.run("transistors", bench_body("open_loop")), ["ugb_mhz"], "transistors")["ugb_mhz"]


def model_ugb(folder, parameters):
    """The model's UGB into 50 pF in Icarus, with this corner's parameters as a define."""
    listing = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    (folder / "buffer_model_parameters.svh").write_text(
        f"// generated by benches/model.py at {os.environ.get('SIGNOFF_CORNER', '')}\n"
        f"`define BUFFER_MODEL_PARAMETERS {listing}\n")
    build = subprocess.run(["iverilog", "-g2012", f"-DBUFFER_MODEL_PARAMETERS={listing}",
                            "-o", str(folder / "model_ugb.vvp"),
                            str(ROOT / "rtl/buffer_model.sv"), str(ROOT / "benches/model_ugb_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise Failed("the model did not build: " + build.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(folder / "model_ugb.vvp")], capture_output=True, text=True)
    (folder / "model_ugb.log").write_text(result.stdout + result.stderr)
    match = re.search(r"(?m)^model_ugb_mhz = (\S+)$", result.stdout)
    if result.returncode != 0 or not match:
        raise Failed("the model's UGB run gave no figure, see model_ugb.log")
    return float(match[1])


PRINTED = {
    "GM1": ("gm1_us", 1e6), "G1": ("g1_us", 1e6), "C1": ("c1_pf", 1e12),
    "GM2": ("gm2_us", 1e6), "GM_BIAS": ("gm_bias_us", 1e6), "G2": ("g2_us", 1e6), "C2": ("c2_pf", 1e12),
    "GM3": ("gm3_us", 1e6), "TAU3": ("tau3_ns", 1e9), "GMF": ("gmf_us", 1e6), "G3": ("g3_us", 1e6),
    "C3": ("c3_pf", 1e12), "G_BIAS": ("g_bias_us", 1e6), "C_BIAS": ("c_bias_pf", 1e12),
    "CC1": ("cc1_pf", 1e12), "RC": ("rc_kohm", 1e-3), "CC2": ("cc2_pf", 1e12), "R2": ("r2_kohm", 1e-3),
    "CCB": ("ccb_pf", 1e12), "C_V1_OUT": ("c_v1_out_pf", 1e12), "C_V1_V2": ("c_v1_v2_pf", 1e12),
    "C_BIAS_V2": ("c_bias_v2_pf", 1e12), "R_SWITCH": ("r_switch_kohm", 1e-3), "C_INN": ("c_inn_pf", 1e12),
    "OFFSET": ("offset_mv", 1e3), "WEIGHT_HALF": ("weight_half_mv", 1e3),
    "OUT_LOW": ("out_low_v", 1), "OUT_HIGH": ("out_high_v", 1),
}
PRINTED.update({f"WEIGHT{k}": (f"weight{k}_mv", 1e3) for k in range(6)})


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vref = 0.3
    deck = Deck(folder)
    amplifier = devices()

    added, inside, wire = wiring(deck.netlist)
    amplifier.update(drawn(deck.netlist, amplifier))
    op = operating_point(deck, vref)
    parameters = stages(deck, amplifier, op, vref, inside)
    for name, value in added.items():
        parameters[name] += value
    parameters.update(trim(deck, vref))
    parameters.update({"VDD": float(environment("SIGNOFF_VDD")), "VREF0": vref, "V1_0": op["op_v1"],
                       "V2_0": op["op_v2"]})
    for name, value in parameters.items():
        if not math.isfinite(value) or (name.startswith(("G", "C", "R", "TAU")) and value <= 0):
            raise Failed(f"model parameter {name} = {value} is not a positive number")

    model = model_ugb(folder, parameters)
    transistors = transistor_ugb(deck)

    for name, (printed, scale) in PRINTED.items():
        print(f"{printed} = {parameters[name] * scale:.6g}")
    print(f"wiring_ff = {wire * 1e15:.6g}")
    print(f"model_ugb_mhz = {model:.6g}")
    print(f"transistor_ugb_mhz = {transistors:.6g}")
    print(f"ugb_error_pct = {100 * (model - transistors) / transistors:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Failed as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
