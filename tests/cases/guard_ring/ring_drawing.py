"""Small SG13G2 layouts for the guard-ring tests."""

import math
import sys
from pathlib import Path

import klayout.db as db

CELL = "lp_sa_deq"
DBU = 0.001
GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)

# ring outline and contact pitch, um
RING = (0.0, 0.0, 8.0, 6.0)
RING_WIDTH = 0.4
CONTACT = 0.16
PITCH = 0.4

NMOS_FINGERS = [2.5]
PMOS_FINGERS = [5.2, 5.8]

NETLIST = """** sch_path: lp_sa_deq.sch
.subckt lp_sa_deq D G VDD VSS
XMn1 D G VSS VSS sg13_lv_nmos w=0.6u l=0.15u ng=1 m=1
XMp1 D G VDD VDD sg13_lv_pmos w=1.2u l=0.15u ng=2 m=1
.ends
.end
"""


def snap(value):
    return round(value / GRID) * GRID


def spaced(start, stop, pitch=PITCH):
    """Contact centres from start to stop, both ends included, no further apart than pitch."""
    steps = max(1, math.ceil((stop - start) / pitch - 1e-9))
    return [snap(start + (stop - start) * step / steps) for step in range(steps + 1)]


def centreline():
    half = RING_WIDTH / 2
    return RING[0] + half, RING[1] + half, RING[2] - half, RING[3] - half


def ring_contacts():
    """Contact centres per side. Bottom and top carry the corners."""
    left, bottom, right, top = centreline()
    return {
        "bottom": [(x, bottom) for x in spaced(left, right)],
        "top": [(x, top) for x in spaced(left, right)],
        "left": [(left, y) for y in spaced(bottom, top)[1:-1]],
        "right": [(right, y) for y in spaced(bottom, top)[1:-1]],
    }


def box(x1, y1, x2, y2):
    return db.Box(*(round(value / DBU) for value in (x1, y1, x2, y2)))


class Drawing:
    """A top cell holding the ring, with the transistors in a subcell as Magic writes them."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(CELL)
        self.core = self.layout.create_cell(f"{CELL}_core")
        self.top.insert(db.CellInstArray(self.core.cell_index(), db.Trans()))
        self.shapes = {}

    def add(self, layer, *corners):
        self.shapes.setdefault(layer, db.Region())
        self.shapes[layer].insert(box(*corners))

    def cut(self, layer, *corners):
        if layer in self.shapes:
            self.shapes[layer] -= db.Region(box(*corners))

    def frame(self, layer, outer, width):
        x1, y1, x2, y2 = outer
        self.add(layer, *outer)
        self.cut(layer, x1 + width, y1 + width, x2 - width, y2 - width)

    def ring(self, contacts=None):
        x1, y1, x2, y2 = RING
        self.frame(ACTIV, RING, RING_WIDTH)
        self.frame(PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1), RING_WIDTH + 0.2)
        self.frame(METAL1, RING, RING_WIDTH)
        if contacts is None:
            contacts = ring_contacts()
        for side in contacts.values():
            for x, y in side:
                self.contact(x, y)

    def contact(self, x, y, cell=None):
        half = CONTACT / 2
        self.insert(cell or self.top, CONT, x - half, y - half, x + half, y + half)

    def insert(self, cell, layer, *corners):
        cell.shapes(self.layout.layer(*layer)).insert(box(*corners))

    def nmos(self, fingers=NMOS_FINGERS, x=1.5, gate_layer=GATPOLY):
        right = max(fingers) + 1.0
        self.insert(self.core, ACTIV, x, 1.2, right, 1.8)
        self.insert(self.core, NSD, x - 0.1, 1.1, right + 0.1, 1.9)
        for finger in fingers:
            self.insert(self.core, gate_layer, finger - 0.075, 0.95, finger + 0.075, 2.05)

        # source strap down to the ring
        self.insert(self.core, METAL1, x + 0.1, 0.3, x + 0.4, 1.6)
        self.contact(x + 0.25, 1.5, self.core)

    def pmos(self, fingers=PMOS_FINGERS, gate_layer=GATPOLY):
        self.insert(self.core, NWELL, 4.0, 2.8, 7.0, 5.0)
        self.insert(self.core, ACTIV, 4.5, 3.4, 6.5, 4.0)
        self.insert(self.core, PSD, 4.4, 3.3, 6.6, 4.1)
        for finger in fingers:
            self.insert(self.core, gate_layer, finger - 0.075, 3.15, finger + 0.075, 4.25)

        # n+ tap in the well
        self.insert(self.core, ACTIV, 6.4, 4.4, 6.8, 4.8)
        self.insert(self.core, NSD, 6.3, 4.3, 6.9, 4.9)
        self.insert(self.core, METAL1, 6.4, 4.4, 6.8, 4.8)
        self.contact(6.6, 4.6, self.core)

    def transistors(self):
        self.nmos()
        self.pmos()

    def write(self, folder, netlist=NETLIST):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for layer, region in self.shapes.items():
            self.top.shapes(self.layout.layer(*layer)).insert(region)
        gds = folder / f"{CELL}.gds"
        self.layout.write(str(gds))
        spice = folder / f"{CELL}.spice"
        spice.write_text(netlist)
        return gds, spice


def good():
    drawing = Drawing()
    drawing.ring()
    drawing.transistors()
    return drawing


def run(build):
    """Command line of a case script: the output folder is the only argument."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} FOLDER")
    for path in build(sys.argv[1]):
        print(path)


def contact_gap(gap):
    """Good cell whose bottom side has one stretch of exactly gap um between contact edges."""
    left, bottom, right, _ = centreline()
    before = spaced(left, 3.0)
    after = spaced(3.0 + CONTACT + gap, right)
    contacts = ring_contacts()
    contacts["bottom"] = [(x, bottom) for x in before + after]
    drawing = Drawing()
    drawing.ring(contacts)
    drawing.transistors()
    return drawing
