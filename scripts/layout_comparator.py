import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from layout_common import *  # noqa: E402,F403  the shared drawing helpers

# device sizes: finger w, l, fingers (um), as in circuits/comparator.spice
PAIR = (2, 2, 4)
TAIL = (1, 1, 1)
LATCH_P = (1, 0.13, 1)
LATCH_N = (0.5, 0.13, 1)
RESET = (0.3, 0.13, 1)
PD = (1, 0.13, 1)
FILTER_R = (0.5, 39)
FILTER_C = 36.5

GDS = "build/gds/comparator.gds"
top_cell = start("comparator")

# the cell is drawn about the axis x = 0; a side is -1 (out_p, integ_p) or +1 (out_n, integ_n)
SIDES = (-1, 1)

# rows, from the bottom
STROBE_BRANCH_Y = -17.0
STROBE_VSS_Y = -16.0
PD_VSS_Y = -11.6
PD_Y = -10.3
NAND_VSS_Y = -7.56
CELL_VDD_Y = -3.78
VSS_Y = 0.0
STROBE_BAR_Y = 1.0
NMOS_Y = 1.6
PMOS_Y = 3.5
SOURCE_Y = 4.3
PAIR_LOW_Y = 8.0
PAIR_HIGH_Y = 11.0
TAIL_Y = 14.1
NTAP_Y = 16.5
NWELL_TOP = 18.0

# nets that cross the axis, each pair through two crossings stacked on it: the heights where each net leaves
# its own side and reaches the other, and the side whose net takes the lower layer
INTEG_CROSSINGS = ((6.4, 5.95, 1), (4.9, 5.35, -1))
OUT_CROSSINGS = ((3.55, 3.1, 1), (2.05, 2.5, -1))
OUT_PAD_Y = 2.8
# vss shields above, between and below the two pairs of crossings, as far from each crossing as the next
SHIELDS_Y = (1.35, 4.25, 7.05)
GATE_CROSS_Y = {-1: 18.7, 1: 19.3}
DECISION_CROSSINGS = ((-7.95, -8.4, 1), (-9.45, -9.0, -1))
DECISION_SHIELDS_Y = (-7.3, -10.1)

# columns beside the core
GATE_HIGH_X = 6.2
GATE_LOW_X = 7.0
STROBE_X = 7.8
VDD_X = 8.6
VSS_X = 9.6
TAB_X = 10.3
TAB_Y = 20.0
RESISTOR_X = 11.8
MIM_X = 13.2
MIM_Y = -19.5


def place_cell(cell, x, y, flip_x=False, flip_y=False):
    """A kit cell mirrored about its own y axis, x axis or both before it is moved to (x, y)."""
    rotation = 180 if flip_x else 0
    transform = db.DCplxTrans(1, rotation, flip_x != flip_y, snap(x), snap(y))
    top_cell.insert(db.DCellInstArray(cell.cell_index(), transform))


def upright_via(x, y, bottom, top):
    """A via stack turned by 90 degrees, for pins narrower than its landing."""
    place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y, rotation=90)


def poly_contact(x, y):
    via(x, y, "GatPoly", "Metal1")
    # the contact's own landing falls short of the Metal1 minimum area
    rect("Metal1", x - 0.2, y - 0.15, x + 0.2, y + 0.15)


def mirrored(x1, x2, side):
    """The span x1..x2 drawn for side -1, or its mirror image for side +1."""
    return (x1, x2) if side < 0 else (-x2, -x1)


# input pair

def draw_pair():
    """xin_p and xin_n as a cross-quad: two rows of four fingers, dummy, A, B, dummy above and dummy, B, A,
    dummy below, with the tail on the middle strips and the dummies' gates and outer strips on vdd. Returns the
    rows."""
    wf, l, ng = PAIR
    x0 = -(ng * (l + 0.38) + 0.3) / 2
    high = Mos("pmos", x0, PAIR_HIGH_Y, wf, l, ng)
    low = Mos("pmos", x0, PAIR_LOW_Y, wf, l, ng)

    # gates: the upper row's above it, the lower row's below it
    for row, y, edge in ((high, high.top + 0.45, high.top + 0.18), (low, low.y - 0.45, low.y - 0.18)):
        for k in range(ng):
            x = row.gate(k)
            rect("GatPoly", x - 0.15, min(edge, y), x + 0.15, max(edge, y))
            poly_contact(x, y)
        for k, strip in ((0, 0), (ng - 1, ng)):
            rect("Metal1", min(row.strip(strip) - 0.08, row.gate(k)), y - 0.15,
                 max(row.strip(strip) + 0.08, row.gate(k)), y + 0.15)
        for k in (1, 2):
            via(row.gate(k), y, "Metal1", "Metal2")

    # vdd strips at both ends, from below the lower row's gates to the ntap bar
    for k in (0, ng):
        vline("Metal1", high.strip(k), low.y - 0.6, NTAP_Y + 0.1, 0.16)

    # tail strips joined through the gap and up to the tail device
    vline("Metal1", 0, low.top - 0.1, high.y + 0.1, 0.16)
    vline("Metal1", 0, high.top - 0.1, TAIL_Y + 0.2, 0.16)
    return high, low


def draw_crossing(first_y, second_y, arms, lower, upper, stays):
    """The middle of a crossing on the axis. Each net comes in on the arms' layer at first_y from its own side
    and leaves at second_y to the other; the one from side `stays` takes an L on the axis in the lower layer and
    the other the same L, mirrored, in the upper layer. Both get the same via stacks at both ends, so that the
    two differ only in the layer of the L."""
    toward = 1 if first_y > second_y else -1
    for side in SIDES:
        layer = lower if side == stays else upper
        hline(layer, min(side * 0.5, 0) - 0.1, max(side * 0.5, 0) + 0.1, first_y, 0.2)
        vline(layer, 0, min(first_y, second_y) - 0.1, max(first_y, second_y) + 0.1, 0.2)
        hline(layer, min(-side * 0.5, 0) - 0.1, max(-side * 0.5, 0) + 0.1, second_y, 0.2)
        via(side * 0.5, first_y, arms, upper)
        via(-side * 0.5, second_y, arms, upper)
        # the lower net's landings on the upper layer end there, so every landing gets the minimum area,
        # drawn away from the other net's L
        rect(upper, side * 0.31, first_y - 0.12 * toward, side * 0.8, first_y + 0.18 * toward)
        rect(upper, -side * 0.31, second_y - 0.18 * toward, -side * 0.8, second_y + 0.12 * toward)


def draw_integ(high, low):
    """Each integrating node rises from the upper row's drain in Metal3 over the lower row to its latch device;
    its lower-row drain comes down on the other side in Metal1 and crosses back in Metal2."""
    for side in SIDES:
        riser_x = high.strip(1) if side < 0 else high.strip(3)
        low_x = -riser_x
        via(riser_x, high.y + 1, "Metal1", "Metal3")
        vline("Metal3", riser_x, SOURCE_Y, high.y + 1, 0.2)
        vline("Metal1", low_x, min(first_y for first_y, _, _ in INTEG_CROSSINGS), low.y + 0.1, 0.16)
        for first_y, second_y, _ in INTEG_CROSSINGS:
            via(riser_x, second_y, "Metal2", "Metal3")
            via(low_x, first_y, "Metal1", "Metal2")
            hline("Metal2", *sorted((low_x, -side * 0.5)), first_y, 0.2)
            hline("Metal2", *sorted((riser_x, side * 0.5)), second_y, 0.2)
    for first_y, second_y, stays in INTEG_CROSSINGS:
        draw_crossing(first_y, second_y, "Metal2", "Metal2", "Metal3", stays)


# tail

def draw_tail():
    """xtail turned on its side on the axis, drain strip down to the pair, source strip up to the ntap bar and the
    gate contacted at both ends."""
    w, l, _ = TAIL
    place(pcell("pmos", w=um(w), l=um(l), ng="1"), w / 2, TAIL_Y, rotation=90)
    gate_y = TAIL_Y + 0.34 + l / 2
    for side in SIDES:
        rect("GatPoly", side * 0.6, gate_y - 0.15, side * 1.05, gate_y + 0.15)
        poly_contact(side * 1.05, gate_y)
        via(side * 1.05, gate_y, "Metal1", "Metal2")
    vline("Metal1", 0, TAIL_Y + 1.5, NTAP_Y + 0.1, 0.16)
    return gate_y


# latch

def draw_latch():
    """The cross-coupled pairs as two inverters mirrored about the axis, each PMOS over its NMOS on one gate
    column contacted on its outer side. Returns where each side's drains and sources are."""
    ends = {}
    for side in SIDES:
        left, _ = mirrored(-2.53, -1.72, side)
        pmos = Mos("pmos", left, PMOS_Y, *LATCH_P)
        nmos = Mos("nmos", left, NMOS_Y, *LATCH_N)
        outer, inner = (0, 1) if side < 0 else (1, 0)
        gate = pmos.gate(0)
        rect("GatPoly", gate - 0.065, nmos.top + 0.18, gate + 0.065, pmos.y - 0.18)
        pad_x = gate + side * 0.475
        pad_y = OUT_PAD_Y
        rect("GatPoly", min(gate, pad_x) - 0.065, pad_y - 0.15, max(gate, pad_x) + 0.065, pad_y + 0.15)
        poly_contact(pad_x, pad_y)
        via(pad_x, pad_y, "Metal1", "Metal3")

        drain = pmos.strip(inner)
        via(drain, pmos.y + 0.2, "Metal1", "Metal2")
        via(drain, nmos.y + 0.25, "Metal1", "Metal2")
        vline("Metal2", drain, nmos.y + 0.25, pmos.y + 0.2, 0.2)
        seconds = [second_y for _, second_y, _ in OUT_CROSSINGS]
        vline("Metal3", pad_x, min(seconds) - 0.1, max(seconds) + 0.1, 0.29)
        for first_y, second_y, _ in OUT_CROSSINGS:
            via(drain, first_y, "Metal2", "Metal3")
            hline("Metal3", *sorted((drain, side * 0.5)), first_y, 0.2)
            hline("Metal3", *sorted((-pad_x, -side * 0.5)), second_y, 0.2)
        ends[side] = {"drain": drain, "pad": pad_x, "pmos": pmos, "nmos": nmos, "source": nmos.strip(outer)}

    # each side's drains to the other side's gate column
    for first_y, second_y, stays in OUT_CROSSINGS:
        draw_crossing(first_y, second_y, "Metal3", "Metal3", "Metal4", stays)

    return ends


def draw_shields():
    """vss lines across the axis above, between and below the crossings, tied down the axis to the rail; the lowest
    leaves out Metal2, where the out lines pass. The two crossings of a pair sit at different heights with their
    layers swapped, so anything else near them has to be as near to both."""
    low, middle, high = SHIELDS_Y
    for y, layers in ((low, ("Metal3", "Metal4")), (middle, ("Metal2", "Metal3", "Metal4")),
                      (high, ("Metal2", "Metal3", "Metal4"))):
        for layer in layers:
            hline(layer, -1.6, 1.6, y, 0.3)
        via(0, y, "Metal1", "Metal4")
    vline("Metal1", 0, VSS_Y, high, 0.16)


def draw_resets(latch):
    """xreset_op and xreset_on inside the latch NMOS, xreset_ip and xreset_in outside it, their gates down to the
    strobe_b bars."""
    w, l, _ = RESET
    for side in SIDES:
        nmos = latch[side]["nmos"]
        out_left, _ = mirrored(-1.5, -0.69, side)
        integ_left, _ = mirrored(-4.2, -3.39, side)
        out_reset = Mos("nmos", out_left, NMOS_Y, w, l, 1)
        integ_reset = Mos("nmos", integ_left, NMOS_Y, w, l, 1)
        for device in (out_reset, integ_reset):
            gate = device.gate(0)
            rect("GatPoly", gate - l / 2, STROBE_BAR_Y, gate + l / 2, device.y - 0.17)

        # out: the latch NMOS drain across to the reset drain, then down to the inverter
        out_drain = out_reset.strip(0 if side < 0 else 1)
        rect("Metal1", min(latch[side]["drain"], out_drain) - 0.08, NMOS_Y,
             max(latch[side]["drain"], out_drain) + 0.08, NMOS_Y + 0.3)
        via(out_drain, NMOS_Y + 0.15, "Metal1", "Metal2")

        # integ: from the latch PMOS source out and down to the reset drain
        integ_drain = integ_reset.strip(1 if side < 0 else 0)
        source = latch[side]["pmos"].strip(0 if side < 0 else 1)
        via(source, SOURCE_Y, "Metal1", "Metal3")
        hline("Metal2", *sorted((source, integ_drain)), SOURCE_Y, 0.2)
        vline("Metal2", integ_drain, NMOS_Y + 0.15, SOURCE_Y + 0.1, 0.2)
        via(integ_drain, NMOS_Y + 0.15, "Metal1", "Metal2")
        rect("Metal1", integ_drain - 0.145, NMOS_Y - 0.05, integ_drain + 0.145, NMOS_Y + 0.35)

        # sources down to the vss rail
        for x in (latch[side]["source"], out_reset.strip(1 if side < 0 else 0), integ_reset.strip(0 if side < 0 else 1)):
            vline("Metal1", x, VSS_Y, NMOS_Y + 0.1, 0.16)

    # strobe_b bars under the row, one a side, so that no strobe_b runs under the crossings on the axis
    for side in SIDES:
        hline("GatPoly", *sorted((side * 0.9, side * 4.85)), STROBE_BAR_Y, 0.2)
        poly_contact(side * 4.7, STROBE_BAR_Y)
        via(side * 4.7, STROBE_BAR_Y, "Metal1", "Metal2")
        hline("Metal2", *sorted((side * 4.7, side * STROBE_X)), STROBE_BAR_Y, 0.2)


# kit cells

def draw_cells():
    """The inverters in a row turned upside down under the latch's vss rail, the nands below them sharing the vdd
    rail, each pair mirrored about the axis with its input under the net it takes."""
    inverter, nand = stdcell("sg13g2_inv_1"), stdcell("sg13g2_nand2_1")
    pins = {}
    for side in SIDES:
        flip = side < 0
        place_cell(inverter, side * 0.885, VSS_Y, flip_x=flip, flip_y=True)
        place_cell(nand, side * 0.405, NAND_VSS_Y, flip_x=flip)
        pins[side] = {"a": (side * 1.35, VSS_Y - 1.685), "y": side * 1.855,
                      "nand_a": (side * 1.855, NAND_VSS_Y + 1.685), "nand_b": (side * 0.88, NAND_VSS_Y + 1.685),
                      "nand_y": (side * 1.365, NAND_VSS_Y + 2.6)}
    rect("NWell", -2.6, CELL_VDD_Y - 2.03, 2.6, CELL_VDD_Y + 2.03)
    return pins


def draw_cell_wiring(pins):
    for side in SIDES:
        # out_p and out_n down to the inverters
        x, y = pins[side]["a"]
        vline("Metal2", x, y, NMOS_Y + 0.15, 0.2)
        via(x, y, "Metal1", "Metal2")

        # set_b and reset_b down to the nands
        x = pins[side]["y"]
        upright_via(x, CELL_VDD_Y + 0.78, "Metal1", "Metal2")
        vline("Metal2", x, pins[side]["nand_a"][1], CELL_VDD_Y + 0.78, 0.2)
        via(*pins[side]["nand_a"], "Metal1", "Metal2")

        x, y = pins[side]["nand_y"]
        upright_via(x, y, "Metal1", "Metal2")
        vline("Metal2", x, PD_Y + 0.25, y, 0.2)

    # decision and decision_b across to the other nand in Metal3 under the row, crossed like the latch nets,
    # since the latch holds its symmetric point until the first strobe
    for side in SIDES:
        y_x = pins[side]["nand_y"][0]
        b_x, b_y = pins[-side]["nand_b"]
        seconds = [second_y for _, second_y, _ in DECISION_CROSSINGS]
        vline("Metal2", b_x, min(seconds), b_y, 0.2)
        via(b_x, b_y, "Metal1", "Metal2")
        for first_y, second_y, _ in DECISION_CROSSINGS:
            via(y_x, first_y, "Metal2", "Metal3")
            hline("Metal3", *sorted((y_x, side * 0.5)), first_y, 0.2)
            via(b_x, second_y, "Metal2", "Metal3")
            # wide enough for the Metal3 minimum area where the net's L is in Metal4
            hline("Metal3", *sorted((b_x, -side * 0.5)), second_y, 0.28)
    for first_y, second_y, stays in DECISION_CROSSINGS:
        draw_crossing(first_y, second_y, "Metal3", "Metal3", "Metal4", stays)
    for y in DECISION_SHIELDS_Y:
        for layer in ("Metal3", "Metal4"):
            hline(layer, -1.6, 1.6, y, 0.3)
        via(0, y, "Metal1", "Metal4")
    vline("Metal1", 0, DECISION_SHIELDS_Y[0], NAND_VSS_Y, 0.16)
    vline("Metal1", 0, PD_VSS_Y, DECISION_SHIELDS_Y[1], 0.16)


# power-down latch state


def draw_pd():
    """xpd_state on decision and its dummy on decision_b below the nands, drains on the decision lines, sources
    down to the vss rail; the state device's gate goes out to pd and the dummy's to vss."""
    w, l, _ = PD
    ends = {}
    for side in SIDES:
        left, _ = mirrored(-2.025, -1.215, side)
        device = Mos("nmos", left, PD_Y, w, l, 1)
        drain, source = (device.strip(1), device.strip(0)) if side < 0 else (device.strip(0), device.strip(1))
        via(drain, PD_Y + 0.25, "Metal1", "Metal2")
        vline("Metal1", source, PD_VSS_Y, PD_Y + 0.1, 0.16)
        gate = device.gate(0)
        pad_x = side * 1.0
        rect("GatPoly", gate - l / 2, PD_Y - 0.75, gate + l / 2, PD_Y - 0.17)
        rect("GatPoly", min(gate, pad_x) - 0.065, PD_Y - 0.6, max(gate, pad_x) + 0.065, PD_Y - 0.3)
        poly_contact(pad_x, PD_Y - 0.45)
        ends[side] = (pad_x, PD_Y - 0.45)

    x, y = ends[1]
    vline("Metal1", x, PD_VSS_Y, y, 0.16)

    # pd out to the left, and a vss line in its mirror image for the dummy
    for side in SIDES:
        x, y = ends[side]
        via(x, y, "Metal1", "Metal2")
        hline("Metal2", *sorted((x, side * (VDD_X - 1))), y, 0.2)
    return (-VDD_X + 1.2, ends[-1][1])


def draw_strobe_inverter():
    """xstrobe_inv at the bottom, upside down, its output on the axis. It is the one cell that is not mirrored, and
    strobe_b leaves it sideways; both stay more than the extraction's 8 um reach from the latch nets and from the
    decision crossing."""
    place_cell(stdcell("sg13g2_inv_1"), -0.97, STROBE_VSS_Y, flip_y=True)
    upright_via(0, STROBE_BRANCH_Y, "Metal1", "Metal3")
    rect("Metal2", -0.2, STROBE_BRANCH_Y - 0.2, 0.2, STROBE_BRANCH_Y + 0.2)
    return (-0.5, STROBE_VSS_Y - 1.685)


# input filters

def draw_filters():
    """Each input's rppd runs up beside its MIM to a tab where the MIM's top plate comes down; the bottom plates
    join the vss spines."""
    w, l = FILTER_R
    bottom_y = TAB_Y - l - 0.28
    ports = {}
    for side, port in ((-1, "inn"), (1, "inp")):
        resistor_left, _ = mirrored(-RESISTOR_X, -RESISTOR_X + w, side)
        place(pcell("rppd", w=um(w), l=um(l), b="0"), resistor_left, bottom_y)
        contact_x = resistor_left + w / 2
        via(contact_x, TAB_Y, "Metal1", "Metal3")
        hline("Metal3", *sorted((contact_x, side * TAB_X)), TAB_Y, 0.3)

        mim_left, _ = mirrored(-MIM_X - FILTER_C, -MIM_X, side)
        place(pcell("cmim", w=um(FILTER_C), l=um(FILTER_C)), mim_left, MIM_Y)
        place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=3, vn_rows=3, vt1_columns=2,
                    vt1_rows=2), side * TAB_X, TAB_Y)
        top = MIM_Y + FILTER_C
        rect("TopMetal1", side * (MIM_X + 3), top - 2.5, side * (TAB_X - 1.05), TAB_Y + 1.05)

        rect("Metal5", side * (MIM_X - 0.6), 7.5, side * (VSS_X - 0.3), 8.5)
        via(side * VSS_X, 8.0, "Metal4", "Metal5")
        ports[port] = (contact_x, bottom_y - 0.28)
    return ports


# routing between the blocks

def draw_gates():
    """Each gate line leaves its row outward, rises beside the core and crosses to the other side above the ntap
    bar; gate_n reaches the upper row on the left and the lower row on the right."""
    for side in SIDES:
        high_y, low_y = PAIR_HIGH_Y + 2.45, PAIR_LOW_Y - 0.45
        hline("Metal2", *sorted((side * 1.19, side * GATE_HIGH_X)), high_y, 0.2)
        hline("Metal2", *sorted((side * 1.19, side * GATE_LOW_X)), low_y, 0.2)
        via(side * GATE_HIGH_X, high_y, "Metal2", "Metal3")
        via(side * GATE_LOW_X, low_y, "Metal2", "Metal3")
        vline("Metal3", side * GATE_HIGH_X, high_y, GATE_CROSS_Y[side], 0.2)
        vline("Metal3", side * GATE_LOW_X, low_y, GATE_CROSS_Y[-side], 0.2)

    # gate_n from its tab on the left to the left high and right low risers, gate_p in mirror one track higher
    for side in SIDES:
        y = GATE_CROSS_Y[side]
        hline("Metal2", *sorted((side * TAB_X, -side * GATE_LOW_X)), y, 0.2)
        vline("Metal3", side * TAB_X, y, TAB_Y, 0.3)
        for x in (side * TAB_X, side * GATE_HIGH_X, -side * GATE_LOW_X):
            via(x, y, "Metal2", "Metal3")


def draw_strobe(gate_y):
    """strobe_b out in Metal3 to both sides under the inverter's row, up beside the core to the reset bars and in to
    both ends of the tail's gate."""
    hline("Metal3", -STROBE_X - 0.15, STROBE_X + 0.15, STROBE_BRANCH_Y, 0.2)
    for side in SIDES:
        vline("Metal3", side * STROBE_X, STROBE_BRANCH_Y, gate_y, 0.2)
        via(side * STROBE_X, STROBE_BAR_Y, "Metal2", "Metal3")
        via(side * STROBE_X, gate_y, "Metal2", "Metal3")
        hline("Metal2", *sorted((side * STROBE_X, side * 1.05)), gate_y, 0.2)


def draw_supplies():
    """Rails across the core, taps beside the cells, the PMOS well with its ntap bar, and a vdd and a vss spine in
    Metal4 on each side."""
    vdd_rails = [CELL_VDD_Y, STROBE_VSS_Y - 3.78]
    vss_rails = [VSS_Y, NAND_VSS_Y, PD_VSS_Y, STROBE_VSS_Y]
    for y in vdd_rails:
        hline("Metal1", -VDD_X - 0.3, VDD_X + 0.3, y, 0.44)
    for y in vss_rails:
        hline("Metal1", -VSS_X - 0.3, VSS_X + 0.3, y, 0.44)
        for side in SIDES:
            x1, x2 = mirrored(-7.5, -3.0, side)
            tap_bar("ptap1", x1, y - 0.4, x2, y + 0.4)

    tap_bar("ntap1", -5.2, NTAP_Y, 5.2, NTAP_Y + 1)
    # the bar is doubled in Metal2 and Metal4 to part the gate crossing above from strobe_b below
    for layer in ("Metal1", "Metal2", "Metal4"):
        hline(layer, -VDD_X - 0.3, VDD_X + 0.3, NTAP_Y + 0.5, 0.6)
    rect("NWell", -5.6, 2.8, 5.6, NWELL_TOP)

    for side in SIDES:
        vline("Metal4", side * VDD_X, vdd_rails[1] - 0.3, NTAP_Y + 0.8, 0.6)
        vline("Metal4", side * VSS_X, STROBE_VSS_Y - 0.3, 8.5, 0.6)
        for y in vdd_rails + [NTAP_Y + 0.5]:
            via(side * VDD_X, y, "Metal1", "Metal4", columns=2)
        for y in vss_rails:
            via(side * VSS_X, y, "Metal1", "Metal4", columns=2)
    return {"vdd": (VDD_X, 10.0), "vss": (VSS_X, 4.0)}


def main():
    high, low = draw_pair()
    draw_integ(high, low)
    gate_y = draw_tail()
    latch = draw_latch()
    draw_shields()
    draw_resets(latch)
    pins = draw_cells()
    draw_cell_wiring(pins)
    pd = draw_pd()
    strobe = draw_strobe_inverter()
    filters = draw_filters()
    draw_gates()
    draw_strobe(gate_y)
    supplies = draw_supplies()

    # ports
    label("Metal4", *supplies["vdd"], "vdd")
    label("Metal4", *supplies["vss"], "vss")
    label("Metal1", *strobe, "strobe")
    for name, place_xy in filters.items():
        label("Metal1", *place_xy, name)
    label("Metal2", pins[-1]["nand_y"][0], NAND_VSS_Y + 1.0, "decision")
    label("Metal2", *pd, "pd")


main()
write(GDS)
