import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from layout_common import *  # noqa: E402,F403  the shared drawing helpers

# device sizes: w, l (um), as in circuits/cal_switches.spice
SWITCH = (1, 0.13)
DUMMY = (0.5, 0.13)

# the inverter's rails set the cell's: vss centred on y = 0, vdd on y = 3.78
RAIL_Y = {"vss": 0, "vdd": 3.78}
ROW_Y = 0.85
GAP = 0.21
GATE_Y = ROW_Y + SWITCH[0] + 0.6
INN_Y = ROW_Y - 0.3
FB_GATE_N_Y = 3.0

GDS = "build/gds/cal_switches.gds"
start("cal_switches")


def gate_contact(device, y):
    """The gate run up in poly to a contact at y, with a Metal1 pad above the minimum area."""
    x = device.gate(0)
    rect("GatPoly", x - device.l / 2, device.top, x + device.l / 2, y)
    via(x, y, "GatPoly", "Metal1")
    rect("Metal1", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    return x


def pad(x, y):
    """Metal1 widened on a strip where a port's label sits."""
    rect("Metal1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# inverter at the left, its A on fb_gate and its Y on fb_gate_n
inverter = stdcell("sg13g2_inv_1")
place(inverter, 0, 0)
# A's pad and the top of Y, in the kit cell's coordinates
a_pin = (0.4675, 1.685)
y_pin = (0.97, FB_GATE_N_Y)

# the row: s_fb, the dummy, s_ref, each drain or source on inn facing the dummy; the inverter's
# NWell ends at 1.68 and keeps 0.31 um from the row's N+ (NW.d)
s_fb = Mos("nmos", 2.0, ROW_Y, SWITCH[0], SWITCH[1], 1)
dummy = Mos("nmos", s_fb.right + GAP, ROW_Y, DUMMY[0], DUMMY[1], 1)
s_ref = Mos("nmos", dummy.right + GAP, ROW_Y, SWITCH[0], SWITCH[1], 1)
right = s_ref.right + 0.35

# inn: a comb under the row, clear of the gate wires above it
inn_strips = [s_fb.strip(1), dummy.strip(0), dummy.strip(1), s_ref.strip(0)]
for x in inn_strips:
    rect("Metal1", x - 0.08, INN_Y, x + 0.08, ROW_Y + 0.1)
hline("Metal1", inn_strips[0] - 0.08, inn_strips[-1] + 0.08, INN_Y, 0.2)

# gates
fb_x = gate_contact(s_fb, GATE_Y)
dummy_x = gate_contact(dummy, GATE_Y)
ref_x = gate_contact(s_ref, GATE_Y)

# fb_gate from A over Y to s_fb, in Metal2
via(*a_pin, "Metal1", "Metal2")
vline("Metal2", a_pin[0], a_pin[1] - 0.1, GATE_Y + 0.15, 0.3)
hline("Metal2", a_pin[0] - 0.15, fb_x + 0.15, GATE_Y, 0.3)
via(fb_x, GATE_Y, "Metal1", "Metal2")

# fb_gate_n from the top of Y across to the dummy, above fb_gate
via(*y_pin, "Metal1", "Metal2")
hline("Metal2", y_pin[0] - 0.15, dummy_x + 0.15, FB_GATE_N_Y, 0.3)
vline("Metal2", dummy_x, GATE_Y, FB_GATE_N_Y + 0.15, 0.3)
via(dummy_x, GATE_Y, "Metal1", "Metal2")

# rails on the inverter's, with a ptap bar under vss beside the inverter's own tap
rect("Metal1", 0, RAIL_Y["vss"] - 0.22, right, RAIL_Y["vss"] + 0.22)
rect("Metal1", 0, RAIL_Y["vdd"] - 0.22, right, RAIL_Y["vdd"] + 0.22)
tap_bar("ptap1", 1.44, RAIL_Y["vss"] - 0.15, right, RAIL_Y["vss"] + 0.15)

# ports
out_at = (s_fb.strip(0), ROW_Y + SWITCH[0] / 2)
vref_at = (s_ref.strip(1), ROW_Y + SWITCH[0] / 2)
for x, y in (out_at, vref_at):
    pad(x, y)
label("Metal1", *out_at, "out")
label("Metal1", *vref_at, "vref")
label("Metal1", dummy_x, INN_Y, "inn")
label("Metal2", 1.5, GATE_Y, "fb_gate")
label("Metal1", ref_x, GATE_Y, "ref_gate")
label("Metal1", right - 0.4, RAIL_Y["vss"], "vss")
label("Metal1", right - 0.4, RAIL_Y["vdd"], "vdd")

write(GDS)
