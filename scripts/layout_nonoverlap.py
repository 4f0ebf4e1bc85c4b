import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from layout_common import *  # noqa: E402,F403  the shared drawing helpers

# the delay pair, as in circuits/nonoverlap.spice
R_DELAY = (0.5, 78)
C_DELAY = 8

ROW_X = 12.5
TRACKS = (4.6, 5.1, 5.6)
PORT_TOP = 6.4
RES_Y = -1.0
SLOW_Y = 1.3
BUFFERED_Y = -0.5

# instance, kit cell, width, and the via of each pin used, inside the pin's shape of the kit's LEF
ROW = [
    ("xdelay_out", "sg13g2_buf_1", 1.92, {"A": (0.48, 2.095), "X": (1.45, 2.6)}),
    ("xdelayed_inv", "sg13g2_inv_1", 1.44, {"A": (0.47, 1.685), "Y": (0.97, 2.7)}),
    ("xref_and", "sg13g2_and2_1", 2.4, {"A": (0.35, 0.68), "B": (1.0, 1.65), "X": (2.0, 2.65)}),
    ("xpd_ref", "sg13g2_and2_1", 2.4, {"A": (0.35, 0.68), "B": (1.0, 1.65), "X": (2.0, 2.65)}),
    ("xfb_and", "sg13g2_and2_1", 2.4, {"A": (0.35, 0.68), "B": (1.0, 1.65), "X": (2.0, 2.65)}),
    ("xpd_fb", "sg13g2_or2_1", 2.4, {"A": (1.05, 1.765), "B": (0.78, 2.25), "X": (1.975, 2.8)}),
    ("xdelay_in", "sg13g2_buf_1", 1.92, {"A": (0.48, 2.095), "X": (1.455, 0.9)}),
]

# nets between the cells, each on its Metal3 track above the row
NETS = {
    "fb_delayed": (TRACKS[0], [("xdelay_out", "X"), ("xdelayed_inv", "A"), ("xfb_and", "B")]),
    "fb_delayed_b": (TRACKS[1], [("xdelayed_inv", "Y"), ("xref_and", "B")]),
    "fb_on": (TRACKS[1], [("xpd_fb", "X"), ("xdelay_in", "A"), ("xfb_and", "A")]),
    "ref_on": (TRACKS[2], [("xpd_ref", "X"), ("xref_and", "A")]),
}

PORTS = {
    "ref_gate": ("xref_and", "X"),
    "ref_request": ("xpd_ref", "A"),
    "pd_n": ("xpd_ref", "B"),
    "fb_gate": ("xfb_and", "X"),
    "fb_request": ("xpd_fb", "A"),
    "pd": ("xpd_fb", "B"),
}

start("nonoverlap")


def draw_row():
    """The kit cells abutted on one CoreSite row from ROW_X; returns each pin's via position."""
    pins = {}
    x = ROW_X
    for name, cell, width, cell_pins in ROW:
        place(stdcell(cell), x, 0)
        for pin, (px, py) in cell_pins.items():
            pins[(name, pin)] = (x + px, py)
        x += width
    return pins, x


def draw_taps(right):
    """A ptap and an ntap left of the row, on rails run out to the capacitor's vss drop."""
    # the kit cells tie both rails through diffusion of their own; this pair adds ties that do not rest on
    # the kit cells' layouts
    tap_bar("ptap1", ROW_X - 1.3, -0.25, ROW_X - 0.3, 0.35)
    rect("pSD", ROW_X - 1.33, -0.18, ROW_X, 0.18)
    tap_bar("ntap1", ROW_X - 1.3, 2.7, ROW_X - 0.3, 3.7)
    rect("NWell", ROW_X - 1.54, 1.75, ROW_X, 4.17)
    rect("Metal1", ROW_X - 1.3, 3.56, right, 4.0)
    rect("Metal1", 6.4, -0.22, right, 0.22)


def column(x, y1, y2):
    vline("Metal2", x, min(y1, y2) - 0.1, max(y1, y2) + 0.1, 0.2)


def draw_nets(pins):
    for net, (track, ends) in NETS.items():
        xs = []
        for end in ends:
            x, y = pins[end]
            via(x, y, "Metal1", "Metal2")
            column(x, y, track)
            via(x, track, "Metal2", "Metal3")
            xs.append(x)
        hline("Metal3", min(xs) - 0.145, max(xs) + 0.145, track, 0.2)


def draw_ports(pins):
    """Every input and gate output up to the top in Metal2; returns where each is labelled."""
    places = {}
    for net, end in PORTS.items():
        x, y = pins[end]
        via(x, y, "Metal1", "Metal2")
        # the or2's A sits under its B, so A steps left before it rises
        if end == ("xpd_fb", "A"):
            hline("Metal2", x - 0.75, x + 0.145, y, 0.2)
            x -= 0.75
        column(x, y, PORT_TOP)
        places[net] = (x, PORT_TOP - 0.2)
    return places


def draw_delay(pins):
    """The rppd straight under the row, its fb_slow end below the mim's top-plate drop and its far end
    back to xdelay_in in Metal2 beside it."""
    w, l = R_DELAY
    # the PCell's contacts sit 0.28 um beyond each end of the body
    place(pcell("rppd", w=um(w), l=um(l), b="0"), 0.28, RES_Y, rotation=270)
    slow = (0.0, RES_Y - 0.25)
    buffered = (0.28 + l + 0.28, RES_Y - 0.25)

    # mim: top plate out to the left onto fb_slow, bottom plate down onto the vss rail
    mim_x, mim_y = 3.0, -1.0
    place(pcell("cmim", w=um(C_DELAY), l=um(C_DELAY)), mim_x, mim_y)
    rect("TopMetal1", slow[0] - 1.05, SLOW_Y - 1.05, mim_x + 1.0, SLOW_Y + 1.05)
    place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=3, vn_rows=3, vt1_columns=2,
                vt1_rows=2), slow[0], SLOW_Y)
    via(mim_x + 4.0, 0, "Metal1", "Metal5", columns=2)

    # fb_slow up from the resistor and across under the plate to xdelay_out; with the top-plate tab this
    # wiring puts about 4.7 fF beside the 0.1 pF, which lengthens both gaps by some 5%
    via(slow[0], slow[1], "Metal1", "Metal3")
    vline("Metal3", slow[0], slow[1], SLOW_Y, 0.3)
    x, y = pins[("xdelay_out", "A")]
    hline("Metal3", slow[0], x + 0.145, SLOW_Y, 0.2)
    via(x, SLOW_Y, "Metal2", "Metal3")
    via(x, y, "Metal1", "Metal2")
    column(x, SLOW_Y, y)

    # fb_buffered down from xdelay_in and along the resistor to its far end
    x, y = pins[("xdelay_in", "X")]
    via(x, y, "Metal1", "Metal2")
    column(x, y, BUFFERED_Y)
    hline("Metal2", x - 0.1, buffered[0] + 0.1, BUFFERED_Y, 0.3)
    column(buffered[0], BUFFERED_Y, buffered[1])
    via(buffered[0], buffered[1], "Metal1", "Metal2")


def main():
    pins, right = draw_row()
    draw_taps(right)
    draw_nets(pins)
    places = draw_ports(pins)
    draw_delay(pins)

    for net, (x, y) in places.items():
        label("Metal2", x, y, net)
    label("Metal1", ROW_X - 0.8, 3.78, "vdd")
    label("Metal1", ROW_X - 0.8, 0, "vss")


main()
write("build/gds/nonoverlap.gds")
