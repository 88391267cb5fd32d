"""Mirror-symmetric strip floorplan of the sense amplifiers (doc/lp_sa_deq.md, section Floorplan)."""

import argparse
import os
import sys
from dataclasses import dataclass

from . import cells
from . import rules as r
from .layout import LayoutError, Paint, guard_ring, tap_strip, write_tcl

# All coordinates are 5 nm grid units, x from the cell's axis, y from its middle.

# strip columns from the strip centre; even columns are contacts, odd ones gates
STRIP_COLUMNS = [-360, -302, -244, -186, -128, -64, 0, 64, 128, 186, 244, 302, 360]
STRIP_END = 390
STRIP_X = -440             # centre of the left strips

# rows of the upper half (the lower half is the same flipped)
N_LOW, N_HIGH = 86, 186
P_LOW, P_HIGH = 336, 396
N_CONTACT, P_CONTACT = 136, 366
GAP_PAD = 234              # gate and dummy contacts between the N and P strips
DUMMY_P_PAD = 444          # PMOS dummy ties above the P strip
VV_STRAP = (428, 460)
PD_BAR = (468, 494)
PD_PAD = 518
TAP = (576, 636)
NWELL = (274, 684)
RING_INNER_Y = 732

# row ends: DEQ and pass chain above, output inverter below
END_CONTACTS = [-902, -1004, -1106, -1208]
END_GATES = [-953, -1055, -1157]
END_P = (336, 436)
END_CONTACT_Y = 386
END_PAD = 292
SAE_X = -1280
PD_X = -1372
VDD_X = -1240
TAP_X = 1262
NWELL_X = 1310
RING_INNER_X = 1360

# the crossing of the cross-couple
SO_TRACK = 471             # track of the upper drain net over the P strips
SOB_TRACK = N_CONTACT      # track of the upper gate net over the N strips
RISER_X = 312              # gate pad vias, inner side of the strips
DRAIN_X = 440
CROSS_X = 280              # Metal4 columns joining the upper and lower tracks
SM_JOG = 100               # Metal2 columns of the SM and SMB crossing
SM_CROSS = 45              # height of its Metal3 bridges
SM_DOWN = 60               # SM down to the lower strap
SMB_UP = 152               # SMB up to the upper strap
SM_STRAP_START = 40
SM_STRAP_END = -120

HALF_VIA = 20              # Magic draws Via1 to Via3 0.20 um square
PAD_LONG = 29              # metal around a via, with its endcaps
PAD_SHORT = 21
MIRROR = {"SO": "SOB", "SOB": "SO", "SM": "SMB", "SMB": "SM", "BL": "BLB", "BLB": "BL", "Q": "QB", "QB": "Q"}


@dataclass
class Side:
    latch_n: str
    latch_p: str
    footer: str


SIDE_A = Side("mn1", "mp0", "mn4")
SIDE_B = Side("mn3", "mp2", "mn5")


class Pen:
    """Paint in the upper orientation, flipped about y = 0 when flip is set."""

    def __init__(self, paint, flip=False):
        self.paint = paint
        self.flip = flip

    def rect(self, layer, x1, y1, x2, y2):
        if self.flip:
            y1, y2 = -y2, -y1
        self.paint.rect(layer, x1, y1, x2, y2)

    def label(self, text, layer, x, y, half=16):
        if self.flip:
            y = -y
        self.paint.label(text, layer, x - half, y - half, x + half, y + half)

    def contact(self, kind, x, y, sideways=False):
        """Diffusion or poly contact with its Metal1, endcaps up and down or sideways."""
        half = r.Cnt_a // 2
        if kind == "pc":
            pad = half + r.Cnt_d
            self.rect("poly", x - pad, y - pad, x + pad, y + pad)
        self.rect(kind, x - half, y - half, x + half, y + half)
        if sideways:
            self.rect("m1", x - half - r.M1_c1, y - half, x + half + r.M1_c1, y + half)
        else:
            self.rect("m1", x - half, y - half - r.M1_c1, x + half, y + half + r.M1_c1)

    def via(self, levels, x, y, upright=False, through=(50, PAD_LONG)):
        """Stacked vias from one metal up through the given levels (1 to 3), with metal pads.

        A metal that the stack only passes through gets a pad of the half-sizes
        in through, because the kit's minimum metal area is larger than a via pad.
        """
        wide, narrow = (PAD_SHORT, PAD_LONG) if upright else (PAD_LONG, PAD_SHORT)
        metals = ["m1", "m2", "m3", "m4"]
        first, last = levels
        for level in range(first, last + 1):
            self.rect(f"via{level}", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)
        for level in range(first - 1, last + 1):
            half_x, half_y = through if first - 1 < level < last else (wide, narrow)
            self.rect(metals[level], x - half_x, y - half_y, x + half_x, y + half_y)

    def gate(self, x, length, y1, y2):
        self.rect("poly", x - length // 2, y1, x + length - length // 2, y2)


def quarter(pen, side, cell):
    """The N and P strips of one side in a quarter of the cell, with their local wiring."""
    latch_n, latch_p, footer, header = (r.um(cell.device(name).l)
                                        for name in (side.latch_n, side.latch_p, side.footer, "mph"))
    x = [STRIP_X + column for column in STRIP_COLUMNS]
    pen.rect("ndiff", STRIP_X - STRIP_END, N_LOW, STRIP_X + STRIP_END, N_HIGH)
    pen.rect("pdiff", STRIP_X - STRIP_END, P_LOW, STRIP_X + STRIP_END, P_HIGH)
    for index in range(0, 13, 2):
        pen.contact("ndc", x[index], N_CONTACT)
        pen.contact("pdc", x[index], P_CONTACT)

    # latch gates through both strips, gate contact on the inner side
    for index in (5, 7):
        pen.gate(x[index], latch_n, N_LOW - r.Gat_c, GAP_PAD)
        pen.gate(x[index], latch_p, GAP_PAD, P_HIGH + r.Gat_c)
    pad_x = x[7] + 6
    pen.contact("pc", pad_x, GAP_PAD)
    pen.rect("poly", x[5], GAP_PAD - 20, pad_x, GAP_PAD + 6)
    pen.rect("poly", x[7], GAP_PAD - 30, pad_x + 30, GAP_PAD + 30)
    pen.rect("m1", pad_x - 16, GAP_PAD - 22, x[8] + PAD_LONG, GAP_PAD + 22)
    pen.via((1, 2), x[8], GAP_PAD)

    # footers down to the SAE bus, headers up to the PD bar
    for index in (3, 9):
        pen.gate(x[index], footer, 0, N_HIGH + r.Gat_c)
        pen.gate(x[index], header, P_LOW - r.Gat_c, PD_BAR[1])
    pen.rect("poly", x[3] - header // 2, PD_BAR[0], x[9] + header // 2, PD_BAR[1])
    pen.contact("pc", STRIP_X, PD_PAD, sideways=True)
    pen.via((1, 1), STRIP_X, PD_PAD)
    pen.rect("m1", STRIP_X - 45, PD_PAD - PAD_SHORT, STRIP_X + 45, PD_PAD + PAD_SHORT)

    # dummies, tied to their rail between the strips and above the P strip
    for index in (1, 11):
        pen.gate(x[index], footer, N_LOW - r.Gat_c, GAP_PAD)
        pen.contact("pc", x[index], GAP_PAD)
        pen.gate(x[index], header, P_LOW - r.Gat_c, DUMMY_P_PAD)
        pen.contact("pc", x[index], DUMMY_P_PAD)
    for first in (0, 10):
        left, right = x[first] - 16, x[first + 2] + 16
        pen.rect("m1", left, 0, right, GAP_PAD + 16)
        pen.rect("m1", left, P_CONTACT - 26, right, TAP[1])

    # VSS rail over the SAE bus
    pen.rect("m1", x[0] - 16, -16, x[12] + 16, 16)

    # drain strap and its via stack, VV strap and its Metal2
    pen.rect("m1", x[6] - 16, N_CONTACT - 26, x[6] + 16, P_CONTACT + 26)
    pen.via((1, 2), x[6], P_CONTACT)
    for index in (4, 8):
        pen.rect("m1", x[index] - 16, P_CONTACT - 26, x[index] + 16, VV_STRAP[1])
    pen.rect("m1", x[4] - 16, VV_STRAP[0], x[8] + 16, VV_STRAP[1])
    pen.via((1, 1), x[8], P_CONTACT)
    pen.rect("m2", x[8] - PAD_LONG, P_CONTACT - PAD_SHORT, 0, P_CONTACT + PAD_SHORT)

    # source of the latch NMOS in Metal2 over the strip
    for index in (4, 8):
        pen.via((1, 1), x[index], N_CONTACT)
        pen.rect("m1", x[index] - 35, N_CONTACT - 26, x[index] + 35, N_CONTACT + 26)

    # PD in Metal2 over the NWell, the tap and the rail
    pen.rect("m2", PD_X - 20, PD_PAD - PAD_SHORT, 0, PD_PAD + PAD_SHORT)
    pen.rect("nwell", -NWELL_X, NWELL[0], NWELL_X, NWELL[1])
    pen.via((1, 3), VDD_X, (TAP[0] + TAP[1]) // 2, through=(70, PAD_SHORT))
    return x


def sm_strap(pen, start):
    pen.rect("m2", start, N_CONTACT - PAD_SHORT, SM_STRAP_END, N_CONTACT + PAD_SHORT)


def pass_chain(pen, deq):
    """mp4a and mp1 in one diffusion left of the upper strips: SM, SO, BL, SO."""
    contacts = END_CONTACTS if deq else END_CONTACTS[1:]
    gates = END_GATES if deq else END_GATES[1:]
    pen.rect("pdiff", contacts[-1] - 30, END_P[0], contacts[0] + 30, END_P[1])
    for x in contacts:
        pen.contact("pdc", x, END_CONTACT_Y)
        pen.rect("m1", x - 16, END_CONTACT_Y, x + 16, END_P[1] + 38)
    for x in gates:
        pen.gate(x, 26, END_PAD - 30, END_P[1] + r.Gat_c)
        pen.contact("pc", x, END_PAD)
    pen.rect("m1", SAE_X - PAD_LONG, END_PAD - 16, gates[0] + 16, END_PAD + 16)
    pen.via((1, 1), SAE_X, END_PAD)
    pen.rect("m2", SAE_X - 20, 0, SAE_X + 20, END_PAD)

    # SO in Metal3 to the drain of the strips, BL on the middle contact
    for x in (END_CONTACTS[1], END_CONTACTS[3]):
        pen.via((1, 2), x, END_CONTACT_Y, through=(PAD_LONG, PAD_SHORT))
        pen.rect("m2", x - 37, END_CONTACT_Y - PAD_SHORT, x + PAD_LONG, PD_PAD - PAD_SHORT - r.Mn_b)
    pen.rect("m3", END_CONTACTS[3] - PAD_LONG, END_CONTACT_Y - PAD_SHORT, STRIP_X + PAD_LONG,
             END_CONTACT_Y + PAD_SHORT)
    pen.rect("m3", STRIP_X - PAD_LONG, P_CONTACT - PAD_SHORT, STRIP_X + PAD_LONG, END_CONTACT_Y)
    pen.label("BL", "metal1", END_CONTACTS[2], END_CONTACT_Y)

    # SM down to the strap over the N strip
    if deq:
        x = END_CONTACTS[0]
        pen.via((1, 1), x, END_CONTACT_Y)
        pen.rect("m2", x - 20, N_CONTACT, x + 20, END_CONTACT_Y)
        sm_strap(pen, x - PAD_LONG)
    else:
        sm_strap(pen, STRIP_X + STRIP_COLUMNS[4] - PAD_LONG)


def output_inverter(pen):
    """The inverter Q = not SOB left of the lower strips (pen flipped)."""
    source, drain, far_source = END_CONTACTS[:3]
    gate, far_gate = END_GATES[:2]
    pen.rect("ndiff", drain - 30, N_LOW, source + 30, N_HIGH)
    pen.rect("pdiff", far_source - 30, END_P[0], source + 30, END_P[1])
    for x in (source, drain):
        pen.contact("ndc", x, N_CONTACT)
    for x in (source, drain, far_source):
        pen.contact("pdc", x, END_CONTACT_Y)
    pen.gate(gate, 26, N_LOW - r.Gat_c, END_P[1] + r.Gat_c + 26)
    pen.gate(far_gate, 26, END_P[0] - r.Gat_c, END_P[1] + r.Gat_c + 26)
    pen.rect("poly", far_gate - 13, END_P[1] + r.Gat_c, gate + 13, END_P[1] + r.Gat_c + 26)

    # gate contact away from the Q strap, SOB in Metal3 from the strip's drain
    pad_x = gate + 24
    pen.contact("pc", pad_x, GAP_PAD)
    pen.rect("poly", gate - 13, GAP_PAD - 30, pad_x + 30, GAP_PAD + 30)
    pen.via((1, 2), pad_x, GAP_PAD, upright=True, through=(PAD_LONG, 50))
    pen.rect("m1", pad_x - PAD_SHORT, GAP_PAD - PAD_LONG, source + 32, GAP_PAD + PAD_LONG)
    pen.rect("m3", pad_x - 20, GAP_PAD, pad_x + 20, END_CONTACT_Y + PAD_SHORT)
    pen.rect("m3", pad_x - PAD_SHORT, END_CONTACT_Y - PAD_SHORT, STRIP_X + PAD_LONG, END_CONTACT_Y + PAD_SHORT)
    pen.rect("m3", STRIP_X - PAD_LONG, P_CONTACT - PAD_SHORT, STRIP_X + PAD_LONG, END_CONTACT_Y)

    # Q strap, VSS to the strip, VDD to the rail
    pen.rect("m1", drain - 16, N_CONTACT - 26, drain + 16, END_CONTACT_Y + 26)
    pen.label("Q", "metal1", drain, GAP_PAD)
    pen.rect("m1", source - 16, N_CONTACT - 26, STRIP_X + STRIP_COLUMNS[0] + 16, N_CONTACT + 26)
    for x in (source, far_source):
        pen.rect("m1", x - 16, END_CONTACT_Y, x + 16, TAP[1])


def left_half(cell, upper_side, lower_side):
    """The left half as side A is drawn; the right half is the same with the sides swapped, mirrored."""
    paint = Paint()
    upper, lower = Pen(paint), Pen(paint, flip=True)
    quarter(upper, upper_side, cell)
    quarter(lower, lower_side, cell)
    deq = any(device.name == "mp4a" for device in cell.devices)
    pass_chain(upper, deq)
    output_inverter(lower)
    sm_strap(lower, STRIP_X + STRIP_COLUMNS[4] - PAD_LONG)

    # SAE bus under the VSS rails, its contact at the row end
    upper.rect("poly", SAE_X - 30, -13, 0, 13)
    upper.contact("pc", SAE_X, 0)
    upper.via((1, 1), SAE_X, 0, upright=True)
    upper.rect("m1", SAE_X - 31, -31, SAE_X + 31, 31)

    # PD and VDD from the upper half to the lower half, VSS to the ring
    upper.rect("m2", PD_X - 20, -PD_PAD - PAD_SHORT, PD_X + 20, PD_PAD + PAD_SHORT)
    upper.rect("m4", VDD_X - 20, -(TAP[0] + TAP[1]) // 2, VDD_X + 20, (TAP[0] + TAP[1]) // 2)
    upper.rect("m1", -RING_INNER_X, N_CONTACT - 26, STRIP_X + STRIP_COLUMNS[0] + 16, N_CONTACT + 26)

    # latch nodes labelled for benches
    upper.label("SO", "metal1", STRIP_X, GAP_PAD)
    upper.label("SM", "metal2", STRIP_X - 200, N_CONTACT)
    return paint


def mirrored(paint):
    """The right half: the left half mirrored about the axis, side nets swapped."""
    right = Paint()
    for layer, x1, y1, x2, y2 in paint.rects:
        right.rect(layer, -x2, y1, -x1, y2)
    for text, layer, x1, y1, x2, y2 in paint.labels:
        right.label(MIRROR.get(text, text), layer, -x2, y1, -x1, y2)
    return right


def crossings(pen):
    """The only drawing that is not mirrored: each pair crosses the axis once."""
    # Upper half: SO on a track over the P strips, SOB on one over the N strips.
    # The lower half is the same flipped with the two swapped, and a Metal4
    # column on each side of the axis joins the two tracks of each net.
    for flip in (False, True):
        half = Pen(pen.paint, flip)
        half.rect("m3", -DRAIN_X - 20, SO_TRACK - 20, RISER_X + 20, SO_TRACK + 20)
        half.rect("m3", -DRAIN_X - 20, P_CONTACT, -DRAIN_X + 20, SO_TRACK + 20)
        half.rect("m3", RISER_X - 20, GAP_PAD, RISER_X + 20, SO_TRACK + 20)
        half.rect("m3", -RISER_X - 20, SOB_TRACK - 20, DRAIN_X + 20, SOB_TRACK + 20)
        half.rect("m3", -RISER_X - 20, SOB_TRACK - 20, -RISER_X + 20, GAP_PAD)
        half.rect("m3", DRAIN_X - 20, SOB_TRACK - 20, DRAIN_X + 20, P_CONTACT)
    upper, lower = pen, Pen(pen.paint, True)
    upper.via((3, 3), CROSS_X, SO_TRACK)
    lower.via((3, 3), CROSS_X, SOB_TRACK)
    pen.rect("m4", CROSS_X - 20, -SOB_TRACK - PAD_SHORT, CROSS_X + 20, SO_TRACK + PAD_SHORT)
    upper.via((3, 3), -CROSS_X, SOB_TRACK)
    lower.via((3, 3), -CROSS_X, SO_TRACK)
    pen.rect("m4", -CROSS_X - 20, -SO_TRACK - PAD_SHORT, -CROSS_X + 20, SOB_TRACK + PAD_SHORT)

    # VV of the upper and lower strips in Metal4 on the axis
    for half in (upper, lower):
        half.via((2, 3), 0, P_CONTACT)
    pen.rect("m4", -20, -P_CONTACT - PAD_SHORT, 20, P_CONTACT + PAD_SHORT)

    # SM from the upper left to the lower right and SMB the other way. The
    # Metal2 at the strap height is the same under the upper and lower tracks
    # with SM and SMB swapped, so that both see the same coupling to SO and SOB.
    for flip, down_x in ((False, SM_DOWN), (True, SMB_UP)):
        half = Pen(pen.paint, flip)
        half.rect("m2", SM_STRAP_END - 9, N_CONTACT - PAD_SHORT, -SM_JOG + 20, N_CONTACT + PAD_SHORT)
        half.rect("m2", -SM_JOG - 20, SM_CROSS, -SM_JOG + 20, N_CONTACT + PAD_SHORT)
        half.via((2, 2), -SM_JOG, SM_CROSS)
        half.rect("m3", -SM_JOG - PAD_LONG, SM_CROSS - PAD_SHORT, SMB_UP + PAD_LONG, SM_CROSS + PAD_SHORT)
        half.via((2, 2), down_x, SM_CROSS)
        half.rect("m2", SM_STRAP_START, -N_CONTACT - PAD_SHORT, -SM_STRAP_END + 9, -N_CONTACT + PAD_SHORT)
    pen.rect("m2", SM_DOWN - 20, -N_CONTACT, SM_DOWN + 20, SM_CROSS)
    pen.rect("m2", SMB_UP - 20, -SM_CROSS, SMB_UP + 20, N_CONTACT)


def build(cell):
    """Paint of the whole cell."""
    left = left_half(cell, SIDE_A, SIDE_B)
    right = mirrored(left_half(cell, SIDE_B, SIDE_A))
    paint = Paint(left.rects + right.rects, left.labels + right.labels)
    crossings(Pen(paint))
    for half in (Pen(paint), Pen(paint, flip=True)):
        tap_strip(half, "nsd", -TAP_X, TAP[0], TAP_X, TAP[1])

    # shared ports
    paint.label("SAE", "metal2", SAE_X - 16, 100, SAE_X + 16, 132)
    paint.label("PD", "metal2", -16, PD_PAD - 16, 16, PD_PAD + 16)
    paint.label("VDD", "metal1", -16, TAP[0] + 14, 16, TAP[1] - 14)
    guard_ring(paint, (-RING_INNER_X, -RING_INNER_Y, RING_INNER_X, RING_INNER_Y))
    paint.label("VSS", "metal1", -16, RING_INNER_Y + 20, 16, RING_INNER_Y + 52)
    return paint


def area_um2(paint):
    x1, y1, x2, y2 = paint.bbox()
    return (x2 - x1) * (y2 - y1) * r.GRID_UM ** 2


def floorplan_lines(cell, paint):
    """Width and height of every row, the ring and the well spacing, for the build log."""
    um = r.GRID_UM
    x1, y1, x2, y2 = paint.bbox()
    strip = 2 * STRIP_END * um
    lines = [f"{cell.name}: {(x2 - x1) * um:.2f} um by {(y2 - y1) * um:.2f} um, {area_um2(paint):.1f} um2"]
    for name, low, high in (("P strips (upper)", P_LOW, P_HIGH), ("N strips (upper)", N_LOW, N_HIGH),
                            ("N strips (lower)", -N_HIGH, -N_LOW), ("P strips (lower)", -P_HIGH, -P_LOW)):
        lines.append(f"  {name}: two strips {strip:.2f} um wide, {(high - low) * um:.2f} um high, "
                     f"y {low * um:.2f} to {high * um:.2f} um")
    lines.append(f"  row ends: pass and DEQ chain {(END_CONTACTS[0] - END_CONTACTS[3] + 60) * um:.2f} um, "
                 f"inverter {(END_CONTACTS[0] - END_CONTACTS[2] + 60) * um:.2f} um wide")
    lines.append(f"  ring: {RING_INNER_X * 2 * um:.2f} um by {RING_INNER_Y * 2 * um:.2f} um inside, "
                 f"{r.um(0.36) * um:.2f} um wide")
    lines.append(f"  well spacing: N strip to NWell {(NWELL[0] - N_HIGH) * um:.2f} um, "
                 f"NWell to ring {(RING_INNER_Y - NWELL[1]) * um:.2f} um, "
                 f"N strips apart {(2 * N_LOW) * um:.2f} um")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Magic Tcl of a sense amplifier")
    parser.add_argument("cell")
    parser.add_argument("outdir")
    args = parser.parse_args(argv)
    try:
        cell = cells.get(args.cell)
        paint = build(cell)
        if not os.path.isdir(args.outdir):
            raise LayoutError(f"output folder {args.outdir} does not exist")
        write_tcl(paint, cell.name, os.path.join(args.outdir, cell.name + ".tcl"))
    except (KeyError, LayoutError) as error:
        print(f"sa_layout: {error}", file=sys.stderr)
        return 1
    for line in floorplan_lines(cell, paint):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
