"""Drawing helpers that every leaf's layout script shares: rectangles, lines, labels, the kit's PCells and
standard cells, via stacks, tap bars and a row of MOS fingers. Each script draws one cell, named by start()."""
import os

import klayout.db as db

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19, "Via2": 29,
    "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
    "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
target = None


def start(name):
    """Creates the cell that the helpers draw into."""
    global target
    target = layout.create_cell(name)
    return target


# drawing helpers

def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{value:g}u"


def rect(layer, x1, y1, x2, y2, purpose=0):
    index = layout.layer(LAYERS[layer], purpose)
    target.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def hline(layer, x1, x2, y, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, x, y, text):
    rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, purpose=2)
    target.shapes(layout.layer(LAYERS[layer], 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y, rotation=0):
    transform = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
    target.insert(db.DCellInstArray(cell.cell_index(), transform))


def via(x, y, bottom, top, columns=1, rows=1):
    """The kit's via stack; between routing metals the middle landings get pads of minimum area."""
    place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)
    if bottom in METALS and top in METALS:
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tap_bar(kind, x1, y1, x2, y2):
    place(pcell(kind, w=um(x2 - x1), l=um(y2 - y1)), x1, y1)


def guard_ring(kind, x1, y1, x2, y2, width=1.0):
    """Four tap bars whose outer edge is the box given, joined in first metal."""
    tap_bar(kind, x1, y1, x2, y1 + width)
    tap_bar(kind, x1, y2 - width, x2, y2)
    for x in (x1, x2 - width):
        side_bar(kind, x, y1 + width, x + width, y2 - width)
    for x in (x1, x2 - width):
        rect("Metal1", x + 0.08, y1 + 0.08, x + width - 0.08, y2 - 0.08)
    for y in (y1, y2 - width):
        rect("Metal1", x1 + 0.08, y + 0.08, x2 - 0.08, y + width - 0.08)


def side_bar(kind, x1, y1, x2, y2, gap=0.3):
    """A vertical tap bar between two horizontal ones; its contacts would come too close to theirs, so it
    stops short and the diffusion between is filled in."""
    tap_bar(kind, x1, y1 + gap, x2, y2 - gap)
    for y in (y1, y2 - gap):
        rect("Activ", x1, y, x2, y + gap)
        if kind == "ptap1":
            rect("pSD", x1 - 0.03, y, x2 + 0.03, y + gap)


class Mos:
    """A row of fingers from the kit's PCell, whose strips and gates are wired here."""

    def __init__(self, kind, x, y, finger_width, length, fingers):
        self.x, self.y, self.l = x, y, length
        self.fingers = fingers
        # under 0.3 um the PCell widens the diffusion to 0.3 um at the contacts and sets the gates 0.03 um further out
        self.inset = 0.34 if finger_width >= 0.3 else 0.37
        self.pitch = length + 2 * self.inset - 0.3
        self.width = fingers * self.pitch + 0.3
        self.top = y + max(finger_width, 0.3)
        self.right = x + self.width
        place(pcell(kind, w=um(finger_width * fingers), l=um(length), ng=str(fingers)), x, y)

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, k):
        return self.x + self.inset + self.l / 2 + k * self.pitch

    def gate_bar(self, fingers, side, extend=(0, 0)):
        """Joins the gates of the fingers in poly and first metal above or below the row; returns the bar's y."""
        edge, y = (self.top, self.top + 0.6) if side == "top" else (self.y, self.y - 0.6)
        x1 = self.gate(min(fingers)) - max(self.l / 2, 0.15)
        x2 = self.gate(max(fingers)) + max(self.l / 2, 0.15)
        rect("GatPoly", x1, y - 0.2, x2, y + 0.2)
        for k in fingers:
            rect("GatPoly", self.gate(k) - self.l / 2, edge, self.gate(k) + self.l / 2, y)
            via(self.gate(k), y, "GatPoly", "Metal1")
        rect("Metal1", x1 - extend[0], y - 0.2, x2 + extend[1], y + 0.2)
        return y

    def bus(self, strips, y, width=0.5, extend=(0, 0)):
        """Joins the strips in Metal2 across the row at y."""
        for k in strips:
            via(self.strip(k), y, "Metal1", "Metal2")
        shortest = 0.3 / width
        left = min(self.strip(min(strips)) - 0.145 - extend[0], self.strip(min(strips)) - shortest / 2)
        right = max(self.strip(max(strips)) + 0.145 + extend[1], self.strip(max(strips)) + shortest / 2)
        hline("Metal2", left, right, y, width)
        return y

    def rail(self, strips, y):
        """Extends the strips in first metal to a tap bar at y."""
        edge = self.y if y < self.y else self.top
        for k in strips:
            rect("Metal1", self.strip(k) - 0.08, edge, self.strip(k) + 0.08, y)


def riser(x, y1, y2, stops):
    """A Metal3 vertical with a via stack at each stop, given as (y, layer)."""
    vline("Metal3", x, min(y1, y2) - 0.1, max(y1, y2) + 0.1, 0.3)
    for y, layer in stops:
        if layer == "Metal4":
            via(x, y, "Metal3", "Metal4")
        elif layer != "Metal3":
            via(x, y, layer, "Metal3")


stdcells = {}
library = db.Layout()
library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))


def stdcell(name):
    """A kit standard cell, copied from the kit's GDS into this layout once."""
    if name not in stdcells:
        stdcells[name] = layout.create_cell(name)
        stdcells[name].copy_tree(library.cell(name))
    return stdcells[name]


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
