import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from layout_common import *  # noqa: E402,F403  the shared drawing helpers

# device sizes: total w, l, ng (um), as in circuits/core.spice, circuits/amplifier.spice and circuits/trim_dac.spice
SIZES = {
    "mbias": (40, 2, 10),
    "mtail": (12, 2, 3),
    "min": (80, 1, 8),
    "md1": (12, 1.5, 2),
    "mn2": (79.6, 1.5, 8),
    "mp2": (48, 2, 8),
    "mn3": (8, 0.5, 2),
    "mp3d": (24, 0.5, 6),
    "mp3": (170, 0.5, 34),
    "mnf": (320, 1.5, 40),
    "switch": (0.5, 0.13, 1),
    "mdump": (0.5, 1, 1),
    "unit": (0.5, 10, 1),
    "pd_line": (1, 0.13, 1),
    "pd_switch": (0.5, 0.13, 1),
    "pd_pull_up": (0.15, 20, 1),
    "pd_out": (0.5, 0.3, 1),
}
RC = (1, 2)
R2 = (1, 14)
MIMS = {"ccb": 14, "cc2": 30, "cc1": 46}
REF_UNITS = 46
DAC_COLUMNS = 5

GDS = "build/gds/core.gds"
start("core")

# trim DAC array

UNIT_PITCH_Y = 1.0
DAC_TRACKS = ["ibias_dac", "group0", "group1", "group2", "group3", "group4", "group5", "group_half"]
TRACK_PITCH = 0.5
BUS_PITCH = 0.8


def dac_assignment(columns, rows):
    """Unit positions of every net: point-symmetric pairs handed out in raster order, with the central pairs
    kept for the groups of odd count."""
    groups = {f"group{bit}": 2 ** bit for bit in range(6)}
    groups["group_half"] = 1
    groups["ibias_dac"] = REF_UNITS
    positions = [(column, row) for row in range(rows) for column in range(columns)]
    pairs = [(p, (columns - 1 - p[0], rows - 1 - p[1])) for p in positions[: len(positions) // 2]]
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    singles = [name for name, count in groups.items() if count % 2]
    central = sorted(pairs, key=lambda pair: (pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2)
    kept = central[: (len(singles) + 1) // 2]
    pairs = [pair for pair in pairs if pair not in kept]

    wanted = {name: count // 2 for name, count in groups.items()}
    total = sum(wanted.values())
    given = dict.fromkeys(groups, 0)
    assignment = {}
    for step, pair in enumerate(pairs[:total]):
        name = max(wanted, key=lambda n: wanted[n] * (step + 1) / total - given[n])
        given[name] += 1
        for position in pair:
            assignment[position] = name
    for name, position in zip(singles, [position for pair in kept for position in pair]):
        assignment[position] = name
    return assignment


def draw_dac(x0, y0):
    """The unit array in its ntap ring; each net's Metal2 tracks end where its Metal3 bus will run above."""
    w, l, _ = SIZES["unit"]
    units = 2 ** 6 + REF_UNITS
    rows = math.ceil(units / DAC_COLUMNS)
    assignment = dac_assignment(DAC_COLUMNS, rows)
    cell = pcell("pmos", w=um(w), l=um(l), ng="1")
    column_pitch = l + 0.68 + 1.0 + TRACK_PITCH * len(DAC_TRACKS)

    ring = 1.0
    first_row = y0 + ring + 1.0
    row_y = [first_row] + [first_row + 1.2 + row * UNIT_PITCH_Y for row in range(rows)]
    row_y.append(row_y[-1] + 1.6)
    low_bar = first_row - 0.33
    gate_bar = row_y[rows] + w + 0.33
    high_bar = row_y[-1] + w + 0.33
    ring_top = high_bar + 0.23 + 0.6 + ring
    right = x0 + 2 * ring + (DAC_COLUMNS + 2) * column_pitch + 0.6
    guard_ring("ntap1", x0, y0, right, ring_top)
    rect("NWell", x0, y0, right, ring_top)
    buses = {name: ring_top + BUS_PITCH * (index + 1) for index, name in enumerate(DAC_TRACKS)}

    columns = []
    ends = {name: [] for name in DAC_TRACKS}
    for column in range(DAC_COLUMNS + 2):
        x = x0 + ring + 0.6 + column * column_pitch
        columns.append(x)
        gate = x + 0.34 + l / 2
        interior = 1 <= column <= DAC_COLUMNS
        rect("Metal1", x - 0.25, y0 + 0.5, x + 0.23, high_bar + 0.15)
        rect("pSD", x - 0.18, first_row - 0.3, x + l + 0.86, row_y[-1] + w + 0.3)

        # the dummy rows and columns get poly of their own, tied to vdd, so that netgen drops them as shorted
        for y in (low_bar, high_bar):
            via(gate, y, "GatPoly", "Metal1", columns=int(l / 0.5))
            hline("Metal1", x - 0.25, x + l + 0.2, y, 0.3)
        if interior:
            rect("GatPoly", x + 0.34, low_bar - 0.2, x + 0.34 + l, first_row)
            rect("GatPoly", x + 0.34, row_y[1] - 0.18, x + 0.34 + l, gate_bar + 0.23)
            rect("GatPoly", x + 0.34, row_y[-1] + w, x + 0.34 + l, high_bar + 0.23)
            via(gate, gate_bar, "GatPoly", "Metal1", columns=int(l / 0.5))
            hline("Metal1", x + 0.5, x + l + 0.2, gate_bar, 0.3)
            via(gate, gate_bar, "Metal1", "Metal2")
            vline("Metal2", gate, gate_bar, buses["ibias_dac"] + 0.1, 0.3)
            via(gate, buses["ibias_dac"], "Metal2", "Metal3")
            ends["ibias_dac"].append(gate)
        else:
            rect("GatPoly", x + 0.34, low_bar - 0.2, x + 0.34 + l, high_bar + 0.23)

        drain = x + 0.34 + l + 0.19
        channel = [drain + 0.5 + index * TRACK_PITCH + TRACK_PITCH / 2 for index in range(len(DAC_TRACKS))]
        if interior:
            for name, track in zip(DAC_TRACKS, channel):
                vline("Metal2", track, first_row, buses[name] + 0.1, 0.2)
                via(track, buses[name], "Metal2", "Metal3")
                ends[name].append(track)

        for row, y in enumerate(row_y):
            inside = interior and 1 <= row <= rows
            name = assignment.get((column - 1, row - 1)) if inside else None
            if inside and name is None:
                continue
            place(cell, x, y)
            if name is None:
                hline("Metal1", drain - 0.08, x + column_pitch + 0.2, y + w / 2, 0.24)
            else:
                track = channel[DAC_TRACKS.index(name)]
                hline("Metal1", drain - 0.08, track + 0.145, y + w / 2, 0.24)
                via(track, y + w / 2, "Metal1", "Metal2")

    return {"right": right, "top": ring_top, "buses": buses, "columns": columns, "ends": ends}


# steering switches and their inverters

def draw_switches(dac, y_switch):
    """Seven dac_steer pairs in the array's NWell, each under its sg13g2_inv_1, turned by 180 degrees."""
    inverter = stdcell("sg13g2_inv_1")

    w, l, _ = SIZES["switch"]
    slots = [x + offset for x in dac["columns"][1:-1] for offset in (1.5, 6.8)]
    steers = [(f"code{bit}", f"group{bit}", "trim_a", "trim_b") for bit in range(6)]
    steers.append(("half", "group_half", "trim_b", "dump"))
    trim_y = {"trim_a": y_switch - 1.2, "trim_b": y_switch + 1.6}
    origin_y = y_switch + 6.0
    ends = {"trim_a": [], "trim_b": []}
    pins = {}

    for (code, group, left, right), x in zip(steers, slots):
        pair = Mos("pmos", x, y_switch, w, l, 2)
        middle = y_switch + w / 2

        # gates: on_a from the inverter above, on_b from the code line
        for finger, y in ((0, y_switch + 0.81), (1, y_switch - 0.31)):
            gate = pair.gate(finger)
            edge = pair.top if finger == 0 else pair.y
            rect("GatPoly", gate - l / 2, edge, gate + l / 2, y)
            via(gate, y, "GatPoly", "Metal1")
            low, high = (y - 0.13, y + 0.19) if finger == 0 else (y - 0.19, y + 0.13)
            rect("Metal1", gate - 0.15, low, gate + 0.15, high)
        via(pair.gate(0), y_switch + 0.81, "Metal1", "Metal2")
        rect("Metal1", pair.gate(1) - 0.15, y_switch - 0.5, x + 2.75, y_switch - 0.25)
        via(x + 2.6, y_switch - 0.375, "Metal1", "Metal2")

        # group down to its bus, trim lines to theirs
        via(pair.strip(1), middle, "Metal1", "Metal2")
        vline("Metal2", pair.strip(1), dac["buses"][group] - 0.1, middle, 0.3)
        via(pair.strip(1), dac["buses"][group], "Metal2", "Metal3")
        dac["ends"][group].append(pair.strip(1))
        rect("Metal1", x - 0.75, middle - 0.15, pair.strip(0), middle + 0.15)
        rect("Metal1", pair.strip(2), middle - 0.15, x + (3.5 if right == "dump" else 2.05), middle + 0.15)
        for net, tap in ((left, x - 0.6), (right, x + 1.9)):
            if net in trim_y:
                via(tap, middle, "Metal1", "Metal3")
                vline("Metal3", tap, middle, trim_y[net], 0.3)
                ends[net].append(tap)

        # inverter: Y drives on_a, A is the code input
        ox, oy = pair.gate(0) + 0.97, origin_y
        place(inverter, ox, oy, rotation=180)
        via(ox - 0.97, oy - 2.9, "Metal1", "Metal2")
        vline("Metal2", ox - 0.97, y_switch + 0.81, oy - 2.9, 0.3)
        via(ox - 0.4675, oy - 1.685, "Metal1", "Metal2")
        hline("Metal2", ox - 0.6, x + 2.75, oy - 1.685, 0.3)
        vline("Metal2", x + 2.6, y_switch - 0.5, oy - 1.535, 0.3)
        pins[code] = (x + 2.6, oy - 1.685)

        if right == "dump":
            draw_dump(x + 3.2, oy - 1.4, oy)
            via(x + 3.35, middle, "Metal1", "Metal2")
            vline("Metal2", x + 3.35, middle, oy - 1.15, 0.3)
            via(x + 3.35, oy - 1.15, "Metal1", "Metal2")

    # rails and wells of the row
    left_edge = -5.6
    right_edge = slots[len(steers) - 1] + 6
    rect("Metal1", left_edge, origin_y - 0.22, right_edge, origin_y + 0.22)
    rect("Metal1", left_edge, origin_y - 4.0, right_edge, origin_y - 3.56)
    rect("NWell", 0, dac["top"] - 0.5, dac["right"], origin_y - 1.75)
    return {"trim": trim_y, "trim_ends": ends, "pins": pins, "vss_y": origin_y, "vdd_y": origin_y - 3.78}


def draw_dump(x, y, rail_y):
    """xmdump, a diode whose gate contact sits on the wide poly beyond the channel."""
    w, l, _ = SIZES["mdump"]
    diode = Mos("nmos", x, y, w, l, 1)
    gate = diode.gate(0)
    rect("GatPoly", gate - l / 2, diode.top, gate + l / 2, diode.top + 0.37)
    via(gate, diode.top + 0.22, "GatPoly", "Metal1")
    rect("Metal1", diode.strip(0) - 0.08, diode.top + 0.14, gate + 0.13, diode.top + 0.30)
    rect("Metal1", diode.strip(0) - 0.08, diode.top - 0.2, diode.strip(0) + 0.08, diode.top + 0.30)
    diode.rail([1], rail_y)


# amplifier

RING_GAP = 1.5
NTAP_RISE = 6.8
RC_GAP = 3


def fingers_of(name):
    w, l, ng = SIZES[name]
    return w / ng, l, ng


def nmos_device(name, x, y, extend=(0, 0)):
    """An NMOS of the lower row, gates joined in a bar above and sources down to the ptap bar; returns it and the
    bar's y."""
    wf, l, ng = fingers_of(name)
    device = Mos("nmos", x, y, wf, l, ng)
    bar = device.gate_bar(range(ng), "top", extend)
    device.rail(range(0, ng + 1, 2), y - 1.2)
    return device, bar


def pmos_device(name, x, y):
    """A PMOS of the upper row, sources up to the ntap bar and gates joined in a bar below."""
    wf, l, ng = fingers_of(name)
    device = Mos("pmos", x, y, wf, l, ng)
    device.rail(range(0, ng + 1, 2), y + NTAP_RISE + 0.2)
    device.gate_bar(range(ng), "bottom")
    return device


def tie_diode(device):
    via(device.strip(1), device.y - 0.6, "Metal1", "Metal2")
    vline("Metal2", device.strip(1), device.y - 0.6, device.y + 2.5, 0.3)


class Trunks:
    """Metal4 tracks over the NMOS row, one a net, each drawn across every x that joins it."""

    def __init__(self, y_nmos):
        # v2 runs low so that r2, which stands on it beside mnf, ends below the PMOS row
        self.y = {"v2": y_nmos + 1, "v1": y_nmos + 10, "d3": y_nmos + 16, "out": y_nmos + 17.3}
        self.ends = {net: [] for net in self.y}

    def join(self, net, x):
        self.ends[net].append(x)

    def riser(self, net, x, y, layer):
        """A riser between the trunk and a bus or bar at y in the layer given."""
        riser(x, y, self.y[net], [(y, layer), (self.y[net], "Metal4")])
        self.join(net, x)

    def draw(self):
        for net, y in self.y.items():
            hline("Metal4", min(self.ends[net]) - 0.3, max(self.ends[net]) + 0.3, y, 0.6)


def draw_mirror(y):
    """xmd1 and xmv1 in a ptap ring; returns the mirror and the ring's right edge."""
    # fingers md1 mv1 mv1 md1 between end dummies; the strips run d1 d1 vss v1 vss d1 d1, and the dummies
    # sit on d1 with their gates too, so netgen drops them as shorted
    wf, l, _ = fingers_of("md1")
    mirror = Mos("nmos", 2.5, y, wf, l, 6)
    right = mirror.right + RING_GAP + 1
    guard_ring("ptap1", 0, y - 2, right, mirror.top + RING_GAP + 1)
    mirror.gate_bar(range(6), "top")
    mirror.rail([2, 4], y - 1.2)
    mirror.bus([0, 1, 5, 6], y + 4.5)
    mirror.bus([3], y + 1.5)
    via(mirror.gate(1), mirror.top + 0.6, "Metal1", "Metal2")
    vline("Metal2", mirror.gate(1), y + 4.5, mirror.top + 0.6, 0.3)
    return mirror, right


def draw_input_pair(y, pins):
    """xminn and xminp, ABBA in two-finger units with end dummies, in their own NWell and ntap ring; returns the
    pair and the ring's box."""
    wf, l, ng = fingers_of("min")
    units = ("ABBA" * ng)[:ng]
    pair = Mos("pmos", 2.5, y, wf, l, 2 * ng + 2)
    ring = (0, y - RING_GAP - 1, pair.right + RING_GAP + 1, pair.top + RING_GAP + 1)
    guard_ring("ntap1", *ring)
    rect("NWell", *ring)

    # gates, each dummy's on its outer strip
    a_fingers = [1 + 2 * i + j for i, u in enumerate(units) if u == "A" for j in (0, 1)]
    b_fingers = [1 + 2 * i + j for i, u in enumerate(units) if u == "B" for j in (0, 1)]
    inn_y = pair.gate_bar(a_fingers, "top")
    inp_y = pair.gate_bar(b_fingers, "bottom")
    for k, strip in ((0, 0), (2 * ng + 1, 2 * ng + 2)):
        rect("GatPoly", pair.gate(k) - l / 2, pair.top, pair.gate(k) + l / 2, pair.top + 0.75)
        via(pair.gate(k), pair.top + 0.6, "GatPoly", "Metal1")
        rect("Metal1", min(pair.strip(strip), pair.gate(k)) - 0.15, pair.top + 0.4,
             max(pair.strip(strip), pair.gate(k)) + 0.15, pair.top + 0.8)
        pair.rail([strip], pair.top + 0.5)

    # tail, also on the ring, then d1 and v1
    a_drains = [2 + 2 * i for i, u in enumerate(units) if u == "A"]
    b_drains = [2 + 2 * i for i, u in enumerate(units) if u == "B"]
    tails = [k for k in range(2 * ng + 3) if k not in a_drains + b_drains]
    pair.bus(tails, y + 1.5, 0.6, extend=(pair.strip(0) - 0.5 + 0.145, 0))
    via(0.5, y + 1.5, "Metal1", "Metal2")
    pair.bus(a_drains, y + 5, 0.6)
    pair.bus(b_drains, y + 8.5, 0.6)

    # inputs out to the left
    for gate_y, name, finger in ((inn_y, "inn", a_fingers[0]), (inp_y, "inp", b_fingers[0])):
        x = pair.gate(finger)
        via(x, gate_y, "Metal1", "Metal3")
        hline("Metal3", -7, x + 0.2, gate_y, 0.4)
        pins[name] = ("Metal3", -6.5, gate_y)
    return pair, ring


def draw_bias_line(x, y, pair):
    """xmtail and xmbias at the head of the PMOS row, the tail bus running on from the pair's."""
    mtail = pmos_device("mtail", x, y)
    mbias = pmos_device("mbias", mtail.right + 1.5, y)
    mtail.bus(range(1, mtail.fingers + 1, 2), y + 1.5, 0.6, extend=(mtail.strip(1) - pair.strip(pair.fingers), 0))
    mbias.bus(range(1, mbias.fingers, 2), y + 2.5, 0.5)
    tie_diode(mbias)
    return mtail, mbias


def draw_stage2(x_nmos, y_nmos, x_pmos, y_pmos, trunks):
    mn2, bar = nmos_device("mn2", x_nmos, y_nmos)
    mn2.bus(range(1, mn2.fingers, 2), y_nmos + 6)
    trunks.riser("v1", mn2.gate(2), bar, "Metal1")
    trunks.riser("v2", mn2.strip(mn2.fingers - 1), y_nmos + 6, "Metal2")

    mp2 = pmos_device("mp2", x_pmos, y_pmos)
    mp2.bus(range(1, mp2.fingers, 2), y_pmos + 3)
    trunks.riser("v2", mp2.strip(1), y_pmos + 3, "Metal2")
    return mn2, mp2


def draw_driver(x_nmos, y_nmos, x_pmos, y_pmos, trunks):
    """xmn3 and its diode load xmp3d, on d3."""
    mn3, bar = nmos_device("mn3", x_nmos, y_nmos, extend=(0, 1.3))
    mn3.bus(range(1, mn3.fingers, 2), y_nmos + 2, 0.4)
    trunks.riser("v2", mn3.right + 1.0, bar, "Metal1")
    trunks.riser("d3", mn3.strip(1), y_nmos + 2, "Metal2")

    mp3d = pmos_device("mp3d", x_pmos, y_pmos)
    mp3d.bus(range(1, mp3d.fingers, 2), y_pmos + 2)
    tie_diode(mp3d)
    trunks.riser("d3", mp3d.strip(1), y_pmos - 0.6, "Metal1")
    return mn3, mp3d


def draw_output_stage(x_nmos, y_nmos, x_pmos, y_pmos, trunks):
    """xmp3, and xmnf in two rows of fingers whose gates meet between them, the upper row's out bus running on to
    rc beyond the ptap bar."""
    mp3 = pmos_device("mp3", x_pmos, y_pmos)
    out_y = mp3.bus(range(1, mp3.fingers, 2), y_pmos + 2.5, 0.5)

    wf, l, ng = fingers_of("mnf")
    half = ng // 2
    mnf = Mos("nmos", x_nmos, y_nmos, wf, l, half)
    mnf_high = Mos("nmos", x_nmos, mnf.top + 1.2, wf, l, half)
    bar = mnf.gate_bar(range(half), "top", extend=(0, 0.4))
    mnf_high.gate_bar(range(half), "bottom")
    mnf.rail(range(0, half + 1, 2), y_nmos - 1.2)
    top_tap = mnf_high.top + 0.8
    mnf_high.rail(range(0, half + 1, 2), top_tap + 0.2)
    rc_x = mnf.right + 1.5 + RC_GAP
    out_low = mnf.bus(range(1, half, 2), y_nmos + wf / 2)
    out_high = mnf_high.bus(range(1, half, 2), mnf_high.y + wf / 2, extend=(0, rc_x + 0.5 - mnf.strip(half - 1)))

    # out up through both rows of mnf
    x = mnf.strip(half // 2 if (half // 2) % 2 else half // 2 + 1)
    riser(x, out_low, trunks.y["out"], [(out_low, "Metal2"), (out_high, "Metal2"), (trunks.y["out"], "Metal4")])
    trunks.join("out", x)
    return {"mp3": mp3, "out_y": out_y, "mnf": mnf, "mnf_bar": bar, "top_tap": top_tap, "rc": (rc_x, out_high)}


def draw_resistor(size, x, y, bottom):
    """An rppd whose lower contact lands on the bus or trunk at y in the layer given; returns where its upper
    contact is."""
    place(pcell("rppd", w=um(size[0]), l=um(size[1]), b="0"), x, y + 0.28)
    via(x + 0.5, y, "Metal1", bottom)
    top = y + 0.28 + size[1] + 0.28
    via(x + 0.5, top, "Metal1", "Metal3")
    return x + 0.5, top


def draw_nmos_taps(x, y, mnf, top_tap):
    """The ptap bars of the NMOS row from the mirror's ring to beyond xmnf, and over it."""
    right = mnf.right + 1.5
    tap_bar("ptap1", x, y - 2, right + 1, y - 1)
    side_bar("ptap1", right, y - 1, right + 1, top_tap)
    tap_bar("ptap1", mnf.x - 0.5, top_tap, right + 1, top_tap + 1)
    rect("Metal1", x - 1, y - 1.92, right + 0.92, y - 1.08)
    rect("Metal1", right + 0.08, y - 1.92, right + 0.92, top_tap + 0.92)
    rect("Metal1", mnf.x - 0.42, top_tap + 0.08, right + 0.92, top_tap + 0.92)


# power-down switches

def draw_pd_stage1(mirror, pair_bottom, d1_x, v1_x, pd_y):
    """xpd_tail, xpd_v1_match and xpd_d1 above the mirror's ring, sources down to it; the two on the mirror are
    drawn alike, each with its drain on its riser and its gate bar run out to the left, xpd_d1's up to pd and the
    match's down to its source."""
    wf, l, ng = fingers_of("pd_switch")
    ring_bar = mirror.top + RING_GAP + 0.5
    y = ring_bar + 2.5
    tail = Mos("nmos", 3.5, y, wf, l, ng)
    match, switch = [Mos("nmos", x - 0.15 - (l + 0.38), y, wf, l, ng) for x in (v1_x, d1_x)]
    tail.rail([0], ring_bar)
    bar = tail.gate_bar([0], "top")
    for device in (match, switch):
        device.rail([0], ring_bar)
        device.gate_bar([0], "top", extend=(device.gate(0) - device.strip(0) + 0.1, 0))
    for x in (v1_x, d1_x):
        via(x, y + wf / 2, "Metal1", "Metal3")
    rect("Metal1", match.strip(0) - 0.08, match.top, match.strip(0) + 0.08, bar)
    vline("Metal1", switch.strip(0) - 0.1, bar, pd_y, 0.3)
    via(switch.strip(0) - 0.1, pd_y, "Metal1", "Metal4")

    # tail up to the pair's ring
    drain = tail.strip(1)
    via(drain, y + wf / 2, "Metal1", "Metal2")
    vline("Metal2", drain, y + wf / 2, pair_bottom + 0.5, 0.3)
    via(drain, pair_bottom + 0.5, "Metal1", "Metal2")

    # pd down from its line left of the row
    hline("Metal1", tail.x - 1.15, tail.gate(0) + 0.15, bar, 0.4)
    vline("Metal1", tail.x - 1, bar, pd_y, 0.3)
    via(tail.x - 1, pd_y, "Metal1", "Metal4")


def draw_pd_pull_up(pair_bottom, d1_x, v1_x, pd_n_y):
    """xpd_v1 and xpd_d1_match above xpd_d1's row, mirrored about an ntap bar between them in an NWell of their
    own, each drain on its riser and each source on the bar; xpd_v1's gate rises to pd_n, the match's is tied to
    its source. Returns the left end and y of the bar."""
    wf, l, ng = fingers_of("pd_pull_up")
    # this NWell is on vdd and the pair's on the tail, so it keeps 1.8 um below the well of the pair's ring
    high = Mos("pmos", v1_x - 0.15, pair_bottom - 2.7, wf, l, ng)
    tap_low = high.y - 1.6
    low = Mos("pmos", d1_x - 0.15, tap_low - 0.9, wf, l, ng)
    tap_bar("ntap1", high.x, tap_low, low.right, tap_low + 1)
    rect("NWell", high.x - 0.31, low.y - 0.31, low.right + 0.31, high.top + 0.31)
    tap_y = tap_low + 0.5

    # drains on their risers; the narrow strip and the via together fall short of the Metal1 minimum area
    for device, x in ((high, v1_x), (low, d1_x)):
        rect("Metal1", x - 0.15, device.y - 0.05, x + 0.15, device.y + 0.35)
        via(x, device.y + 0.15, "Metal1", "Metal3")

    # sources on the bar, the match's gate with its own
    source = high.strip(1)
    rect("Metal1", source - 0.08, tap_y, source + 0.08, high.y + 0.1)
    source = low.strip(1)
    low_bar = low.gate_bar([0], "bottom", extend=(0, source + 0.08 - low.gate(0) - l / 2))
    rect("Metal1", source - 0.08, low_bar, source + 0.08, tap_y)

    # xpd_v1's gate up to pd_n
    high_bar = high.gate_bar([0], "top")
    riser(high.gate(0), high_bar, pd_n_y, [(high_bar, "Metal1"), (pd_n_y, "Metal4")])
    return high.x, tap_y


def draw_pd_output(x, v2_y, out_y, pd_y):
    """xpd_v2 on the v2 trunk and xpd_out under the out bus to rc, right of the ptap bar beside xmnf, sources
    across to it and gates joined on the right up to the pd line; returns the v2 drain's x and the joint's x."""
    wf, l, ng = fingers_of("pd_switch")
    low = Mos("nmos", x, v2_y - wf / 2, wf, l, ng)
    high = Mos("nmos", x, out_y - 1.7, *fingers_of("pd_out"))
    pd_x = x + 1.5
    low_bar = low.gate_bar([0], "top", extend=(0, pd_x - low.gate(0)))
    high.gate_bar([0], "bottom", extend=(0, pd_x - high.gate(0)))
    vline("Metal1", pd_x, low_bar, pd_y, 0.3)
    via(pd_x, pd_y, "Metal1", "Metal4")
    for switch in (low, high):
        rect("Metal1", x - 1.2, switch.y, switch.strip(0) + 0.08, switch.top)

    via(low.strip(1), v2_y, "Metal1", "Metal4")
    rect("Metal1", high.strip(1) - 0.08, high.top, high.strip(1) + 0.08, out_y)
    via(high.strip(1), out_y, "Metal1", "Metal2")
    return low.strip(1), pd_x


def draw_pd_pmos(pairs, pd_n_y):
    """xpd_line and xpd_d3, each in the gap between two devices of the PMOS row, its drain down on the gate line
    under them and its gate through that line to pd_n; returns the gates' x."""
    gates = []
    for (left, right), name in zip(pairs, ("pd_line", "pd_switch")):
        wf, l, ng = fingers_of(name)
        switch = Mos("pmos", (left.right + right.x - (l + 0.68)) / 2, left.y, wf, l, ng)
        switch.rail([0], left.y + NTAP_RISE + 0.2)
        rect("Metal1", switch.strip(1) - 0.08, left.y - 0.6, switch.strip(1) + 0.08, left.y)
        gate = switch.gate(0)
        rect("GatPoly", gate - l / 2, pd_n_y, gate + l / 2, left.y)
        via(gate, pd_n_y, "GatPoly", "Metal1")
        # the contact and via alone fall short of the Metal1 minimum area
        rect("Metal1", gate - 0.2, pd_n_y - 0.15, gate + 0.2, pd_n_y + 0.15)
        via(gate, pd_n_y, "Metal1", "Metal4")
        gates.append(gate)
    return gates


def draw_pd_dac(dac):
    """xpd_dac above the array's ring, source down to it and drain on the ibias_dac bus; returns its gate bar."""
    wf, l, ng = fingers_of("pd_switch")
    switch = Mos("pmos", 15, dac["top"] + 1, wf, l, ng)
    switch.rail([0], dac["top"] - 0.5)
    bus = dac["buses"]["ibias_dac"]
    rect("Metal1", switch.strip(1) - 0.08, bus, switch.strip(1) + 0.08, switch.y)
    via(switch.strip(1), bus, "Metal1", "Metal3")
    dac["ends"]["ibias_dac"].append(switch.strip(1))
    return switch.gate(0), switch.gate_bar([0], "top")


def draw_amplifier(y_nmos, trim_b_y, pins):
    """Stage devices in an NMOS row above the DAC and a PMOS row above that; returns where each net that goes on
    to the capacitors rises in Metal3, from which layer and through which stops."""
    # the PMOS row clears both rows of mnf and the ptap bar above them
    y_pmos = y_nmos + 2 * fingers_of("mnf")[0] + 5
    ibias_y = y_pmos - 0.6
    top_bar = y_pmos + NTAP_RISE
    trunks = Trunks(y_nmos)

    # input stage and bias line
    mirror, nmos_x = draw_mirror(y_nmos)
    pair, ring = draw_input_pair(y_pmos, pins)
    mtail, mbias = draw_bias_line(ring[2] + 3, y_pmos, pair)

    # d1 and v1 between the pair and the mirror
    d1_x, v1_x = mirror.strip(5), mirror.strip(3)
    riser(d1_x, y_nmos + 4.5, y_pmos + 5, [(y_nmos + 4.5, "Metal2"), (y_pmos + 5, "Metal2")])
    riser(v1_x, trim_b_y, y_pmos + 8.5,
          [(y_nmos + 1.5, "Metal2"), (trunks.y["v1"], "Metal4"), (y_pmos + 8.5, "Metal2")])
    trunks.join("v1", v1_x)

    # second and output stages
    mn2, mp2 = draw_stage2(nmos_x + 1.2, y_nmos, mbias.right + 1.5, y_pmos, trunks)
    mn3, mp3d = draw_driver(mn2.right + 1.5, y_nmos, mp2.right + 1.5, y_pmos, trunks)
    output = draw_output_stage(mn3.right + 2.5, y_nmos, mp3d.right + 1.5, y_pmos, trunks)
    mp3, mnf = output["mp3"], output["mnf"]

    # power-down switches by the nodes they tie; pd runs midway between the v1 and d3 trunks, since
    # close beside the v1 trunk it loaded v1 with 3.8 fF against 0.1 fF on d1
    pd_y, pd_n_y = y_nmos + 12.5, y_pmos - 1.6
    draw_pd_stage1(mirror, ring[1], d1_x, v1_x, pd_y)
    pd_tap = draw_pd_pull_up(ring[1], d1_x, v1_x, pd_n_y)
    v2_x, pd_end = draw_pd_output(mnf.right + 3.3, trunks.y["v2"], output["rc"][1], pd_y)
    trunks.join("v2", v2_x)
    pd_n_end = max(draw_pd_pmos([(mtail, mbias), (mp3d, mp3)], pd_n_y))

    # bias line and d3 along the PMOS gate bars
    rect("Metal1", mtail.gate(0), ibias_y - 0.2, mp2.gate(mp2.fingers - 1), ibias_y + 0.2)
    rect("Metal1", mp3d.gate(0), ibias_y - 0.2, mp3.gate(mp3.fingers - 1), ibias_y + 0.2)

    # taps and wells
    draw_nmos_taps(nmos_x, y_nmos, mnf, output["top_tap"])
    tap_bar("ntap1", mtail.x - 0.5, top_bar, mp3.right + 0.5, top_bar + 1)
    rect("NWell", mtail.x - 1.5, y_pmos - 1.2, mp3.right + 1.3, top_bar + 1.24)

    # rc on out, r2 on v2, both beside mnf
    rc_x, rc_y = output["rc"]
    c1_x, c1_y = draw_resistor(RC, rc_x, rc_y, "Metal2")
    c2_x, c2_y = draw_resistor(R2, rc_x + 3, trunks.y["v2"], "Metal4")
    trunks.join("v2", c2_x)

    # risers to the capacitors
    up = {"v1": mnf.gate(mnf.fingers - 1) + 0.6, "c2": c2_x, "ibias": mbias.strip(1), "out": mp3.strip(1), "c1": c1_x}
    trunks.join("v1", up["v1"])
    trunks.join("out", up["out"])
    trunks.draw()

    return {
        "top": ring[3], "ntap_y": top_bar + 0.5, "ntap_x": mtail.x - 0.5,
        "up": up,
        "from": {"v1": output["mnf_bar"], "c2": c2_y, "ibias": ibias_y, "out": trunks.y["out"], "c1": c1_y},
        "through": {"v1": [(trunks.y["v1"], "Metal4")], "c2": [],
                    "ibias": [(y_pmos + 2.5, "Metal2")], "out": [(output["out_y"], "Metal2")], "c1": []},
        "first": {"v1": "Metal1", "c2": "Metal3", "ibias": "Metal1", "out": "Metal4", "c1": "Metal3"},
        "d1_x": d1_x, "d1_y": y_nmos + 4.5, "v1_x": v1_x,
        "pd": (pd_y, pd_end), "pd_n": (pd_n_y, pd_n_end), "pd_tap": pd_tap,
    }


# capacitors

def draw_mims(y, risers):
    """The MIMs in a row above the amplifier, each plate brought down on its lower side to Metal3 at the x given."""
    tabs = {"ccb": ("ibias", "out"), "cc2": ("v1", "c2"), "cc1": ("v1", "c1")}
    x = 0
    drops = {}
    for name, side in MIMS.items():
        place(pcell("cmim", w=um(side), l=um(side)), x, y)
        top_net, bottom_net = tabs[name]
        top_x = min(max(risers[top_net], x + 3), x + side - 3)
        bottom_x = min(max(risers[bottom_net], x + 3), x + side - 3)
        if abs(top_x - bottom_x) < 4:
            bottom_x = top_x - 4 if top_x - 4 > x + 3 else top_x + 4
        rect("TopMetal1", top_x - 1.5, y - 4.2, top_x + 1.5, y + 1)
        place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=3, vn_rows=3, vt1_columns=2,
                    vt1_rows=2), top_x, y - 3)
        rect("Metal5", bottom_x - 1.2, y - 4.2, bottom_x + 1.2, y)
        via(bottom_x, y - 3, "Metal3", "Metal5", columns=3, rows=3)
        drops.setdefault(top_net, []).append(top_x)
        drops.setdefault(bottom_net, []).append(bottom_x)
        x += side + 6
    return drops


def main():
    pins = {}
    dac = draw_dac(0, 0)
    y_switch = dac["top"] + 8.5
    row = draw_switches(dac, y_switch)
    dac_gate_x, dac_gate_y = draw_pd_dac(dac)
    for name, y in dac["buses"].items():
        hline("Metal3", min(dac["ends"][name]) - 0.2, max(dac["ends"][name]) + 0.2, y, 0.4)
    y_nmos = dac["top"] + 17.5
    amp = draw_amplifier(y_nmos, row["trim"]["trim_b"], pins)

    # trim lines to d1 and v1
    trim_a, trim_b = row["trim"]["trim_a"], row["trim"]["trim_b"]
    hline("Metal3", amp["d1_x"] - 0.2, max(row["trim_ends"]["trim_a"]) + 0.15, trim_a, 0.4)
    hline("Metal3", amp["v1_x"] - 0.15, max(row["trim_ends"]["trim_b"]) + 0.15, trim_b, 0.4)
    via(amp["d1_x"], trim_a, "Metal3", "Metal4")
    vline("Metal4", amp["d1_x"], trim_a, amp["d1_y"], 0.3)
    via(amp["d1_x"], amp["d1_y"], "Metal3", "Metal4")

    # pd and pd_n in from the left edge, pd_n on down to xpd_dac in Metal5
    for name in ("pd", "pd_n"):
        y, end = amp[name]
        hline("Metal4", -7, end + 0.2, y, 0.3)
    pd_n_y = amp["pd_n"][0]
    via(dac_gate_x, dac_gate_y, "Metal1", "Metal5")
    vline("Metal5", dac_gate_x, dac_gate_y, pd_n_y, 0.3)
    via(dac_gate_x, pd_n_y, "Metal4", "Metal5")

    # capacitors above, joined to the amplifier by Metal4 tracks
    tracks = {"out": 0, "ibias": 1, "v1": 2, "c2": 3, "c1": 4}
    track_y = {net: amp["ntap_y"] + 1.5 + index for net, index in tracks.items()}
    mim_y = max(track_y.values()) + 4.5
    drops = draw_mims(mim_y, amp["up"])
    for net, y in track_y.items():
        x = amp["up"][net]
        riser(x, amp["from"][net], y, [(amp["from"][net], amp["first"][net])] + amp["through"][net] + [(y, "Metal4")])
        for drop in drops[net]:
            riser(drop, y, mim_y - 3, [(y, "Metal4")])
        span = [x] + drops[net]
        hline("Metal4", min(span) - 0.3, max(span) + 0.3, y, 0.6)

    # supply spines at the left edge
    vss_x, vdd_x = -3, -5
    vss_top = y_nmos + 2
    vdd_top = amp["top"] + 0.8
    vline("Metal2", vss_x, row["vss_y"] - 0.5, vss_top + 0.5, 1.0)
    vline("Metal2", vdd_x, 15.5, vdd_top + 0.4, 1.0)
    for y in (16, row["vdd_y"]):
        rect("Metal1", vdd_x - 0.5, y - 0.3, 0.5, y + 0.3)
        via(vdd_x, y, "Metal1", "Metal2", rows=2)
    for y in (row["vss_y"], vss_top):
        rect("Metal1", vss_x - 0.5, y - 0.3, 0.5, y + 0.3)
        via(vss_x, y, "Metal1", "Metal2", rows=2)
    tap_x, tap_y = amp["pd_tap"]
    rect("Metal1", vdd_x - 0.5, tap_y - 0.3, tap_x + 0.5, tap_y + 0.3)
    via(vdd_x, tap_y, "Metal1", "Metal2", rows=2)
    strap = amp["ntap_x"] + 0.5
    via(strap, amp["ntap_y"], "Metal1", "Metal2", rows=2)
    vline("Metal2", strap, amp["ntap_y"], vdd_top + 0.4, 0.8)
    hline("Metal2", vdd_x - 0.5, strap + 0.4, vdd_top, 0.8)

    # ports
    pins["vdd"] = ("Metal2", vdd_x, 20)
    pins["vss"] = ("Metal2", vss_x, vss_top)
    pins["ibias_dac"] = ("Metal3", min(dac["ends"]["ibias_dac"]), dac["buses"]["ibias_dac"])
    pins["ibias"] = ("Metal4", amp["up"]["ibias"], track_y["ibias"])
    pins["out"] = ("Metal4", min(drops["out"]), track_y["out"])
    for name in [f"code{bit}" for bit in range(6)] + ["half"]:
        pins[name] = ("Metal2",) + row["pins"][name]
    for name in ("pd", "pd_n"):
        pins[name] = ("Metal4", -6.5, amp[name][0])
    for name, (layer, x, y) in pins.items():
        label(layer, x, y, name)


def finish():
    write(GDS)


main()
finish()
