"""Mirror-symmetric strip floorplan of the sense amplifiers (doc/lp_sa_deq.md, section Floorplan)."""

import argparse
import os
import sys
from dataclasses import dataclass

from . import cells
from . import rules as r
from .layout import RING_W, LayoutError, Paint, guard_ring, tap_strip, write_tcl

# All coordinates are 5 nm grid units, x from the cell's axis, y from its middle.
# Every one of them follows from the device sizes through Geometry below.

HALF_CONTACT = r.Cnt_a // 2
CONTACT_TO_GATE = HALF_CONTACT + r.Cnt_f     # contact centre to the gate edge
ACTIVE_END = HALF_CONTACT + r.Cnt_c          # contact centre to the diffusion end
AXIS_GAP = 50                                # inner strip end to the axis
HALF_VIA = 20              # Magic draws Via1 to Via3 0.20 um square
PAD_LONG = 29              # metal around a via, with its endcaps
PAD_SHORT = 21

# fixed parts of the crossing next to the axis
SM_JOG = 100               # Metal2 columns of the SM and SMB crossing
SM_CROSS = 45              # height of its Metal3 bridges
SM_DOWN = 60               # SM down to the lower strap
SMB_UP = 152               # SMB up to the upper strap
SM_STRAP_START = 40
SM_STRAP_END = -120
N_LOW_MIN = 86             # the SAE bus clears the gate ends by Gat.b
N_CONTACT_MIN = 130        # SOB track and SM strap over the N strips clear the SM bridges by Mn.b

MIRROR = {"SO": "SOB", "SOB": "SO", "SM": "SMB", "SMB": "SM", "BL": "BLB", "BLB": "BL", "Q": "QB", "QB": "Q"}


@dataclass
class Side:
    latch_n: str
    latch_p: str
    footer: str
    pass_gate: str
    deq: str
    inv_n: str
    inv_p: str


SIDE_A = Side("mn1", "mp0", "mn4", "mp1", "mp4a", "mnq", "mpq")
SIDE_B = Side("mn3", "mp2", "mn5", "mp3", "mp4b", "mnqb", "mpqb")


def grid(device, value, what):
    try:
        return r.um(round(value, 4))
    except ValueError:
        raise LayoutError(f"{device.name}: {what} {value} um is not on the 5 nm grid") from None


def row_columns(first, lengths):
    """Contact and gate centres of one diffusion row, from the contact at first leftward."""
    contacts, gates = [first], []
    for length in lengths:
        gate = contacts[-1] - (CONTACT_TO_GATE + length - length // 2)
        gates.append(gate)
        contacts.append(gate - (length // 2 + CONTACT_TO_GATE))
    return contacts, gates


@dataclass
class Diffusion:
    """One row-end diffusion: contact and gate centres, contact nets and finger width."""
    contacts: list
    gates: list
    nets: list
    width: int


class Geometry:
    """Every coordinate of the floorplan, from the sizes of one cell.

    Devices of a matched pair may differ in size (the fault patches draw one
    longer); the columns then take the larger of the two, so both halves share
    one grid and the crossing fits either.
    """

    def __init__(self, cell):
        self.cell = cell
        names = {device.name for device in cell.devices}
        self.deq = "mp4a" in names
        device = cell.device
        self.check(cell)

        def length(*names):
            return max(grid(device(name), device(name).l, "length") for name in names)

        def finger(name):
            return grid(device(name), round(device(name).finger_w, 4), "finger width")

        self.l_latch = length("mn1", "mn3", "mp0", "mp2")
        self.l_footer = length("mn4", "mn5")
        self.l_header = length("mph")
        self.l_pass = length("mp1", "mp3")
        self.l_deq = length("mp4a", "mp4b") if self.deq else 0
        self.l_inv = length("mnq", "mnqb", "mpq", "mpqb")
        self.w_n = max(finger("mn1"), finger("mn3"))
        self.w_p = max(finger("mp0"), finger("mp2"))
        self.w_pass = max(finger("mp1"), finger("mp3"))
        self.w_inv_n = max(finger("mnq"), finger("mnqb"))
        self.w_inv_p = max(finger("mpq"), finger("mpqb"))
        self.ng_pass = device("mp1").ng
        self.ng_inv_p = device("mpq").ng

        # strip columns, walked from the inner end outward: dummy, footer, latch,
        # drain, latch, footer, dummy
        outer = max(self.l_footer, self.l_header)
        lengths = [outer, outer, self.l_latch, self.l_latch, outer, outer]
        inner_contact = -(AXIS_GAP + ACTIVE_END)
        contacts, gates = row_columns(inner_contact, lengths)
        columns = []
        for index in range(6):
            columns += [contacts[index], gates[index]]
        columns.append(contacts[6])
        self.x = columns[::-1]
        self.strip_left = self.x[0] - ACTIVE_END
        self.strip_right = self.x[12] + ACTIVE_END
        self.strip_x = self.x[6]

        # rows of the upper half: N band, gap with the gate pads, P band
        self.n_low = max(N_LOW_MIN, N_CONTACT_MIN - self.w_n // 2)
        self.n_contact = self.n_low + self.w_n // 2
        self.n_high = self.n_low + self.w_n
        self.inv_n_contact = self.n_low + self.w_inv_n // 2
        n_top = self.n_low + max(self.w_n, self.w_inv_n)
        self.gap_pad = max(n_top + 48, self.n_contact + 92, self.inv_n_contact + 91)
        self.p_low = self.gap_pad + 102
        self.p_contact = self.p_low + self.w_p // 2
        self.p_high = self.p_low + self.w_p
        self.w_deq = max(finger("mp4a"), finger("mp4b")) if self.deq else self.w_pass
        self.chain_top = self.p_low + max(self.w_pass, self.w_deq)
        self.chain_contact = self.p_low + min(self.w_pass, self.w_deq) // 2
        self.inv_p_top = self.p_low + self.w_inv_p
        self.inv_p_contact = self.p_low + self.w_inv_p // 2
        # things above the strips rise only as far as the taller row ends need
        p_top = max(self.p_high, self.p_contact + 30)
        p_top += max(0, self.chain_contact + 130 - (p_top + 122), self.chain_top + 74 - (p_top + 180),
                     self.inv_p_top + 76 - (p_top + 180))
        self.dummy_p_pad = p_top + 48
        self.vv_strap = (p_top + 32, p_top + 64)
        self.pd_bar = (p_top + 72, p_top + 98)
        self.pd_pad = p_top + 122
        self.tap = (p_top + 180, p_top + 240)
        self.nwell = (self.p_low - 62, p_top + 288)
        self.ring_inner_y = p_top + 336
        self.so_track = p_top + 75
        self.end_pad = min(self.p_low - 44, self.chain_contact - 88)

        # row ends: DEQ and pass chain above, output inverter below
        first = self.strip_left - r.Act_b - ACTIVE_END
        # one diffusion when the DEQ and pass fingers are equal, else the DEQ in its own
        pass_nets = ["SO", "BL", "SO"][:self.ng_pass + 1]
        if not self.deq:
            # the conventional chain keeps the place of the DEQ's chain, without its SM contact
            first = row_columns(first, [self.l_pass])[0][1]
            self.chain = [Diffusion(*row_columns(first, [self.l_pass] * self.ng_pass), pass_nets, self.w_pass)]
        elif self.w_deq == self.w_pass:
            contacts, gates = row_columns(first, [self.l_deq] + [self.l_pass] * self.ng_pass)
            self.chain = [Diffusion(contacts, gates, ["SM"] + pass_nets, self.w_pass)]
        else:
            contacts, gates = row_columns(first, [self.l_deq])
            self.chain = [Diffusion(contacts, gates, ["SM", "SO"], self.w_deq)]
            first = contacts[-1] - 2 * ACTIVE_END - r.Act_b
            self.chain.append(Diffusion(*row_columns(first, [self.l_pass] * self.ng_pass), pass_nets, self.w_pass))
        self.chain_contacts = [x for diffusion in self.chain for x in diffusion.contacts]
        inv_first = self.strip_left - r.Act_b - ACTIVE_END
        self.inv_contacts, self.inv_gates = row_columns(inv_first, [self.l_inv] * self.ng_inv_p)
        end_left = min(self.chain_contacts[-1], self.inv_contacts[-1]) - ACTIVE_END
        self.sae_x = end_left - 42
        self.vdd_x = end_left - 2
        self.pd_x = self.sae_x - 92
        self.nwell_x = -end_left + 72
        self.tap_x = self.nwell_x - r.NW_e
        self.ring_inner_x = self.nwell_x + 50

        # pins on the cell's edges, for a column above: BL in Metal3 along the
        # ring's outer edge, SAE in Metal3 and PD in Metal2 out of the sides.
        # A two-finger pass PMOS puts its BL contact between two SO contacts,
        # whose Metal2 and Metal3 leave it no way out, so it gets no BL pin.
        self.bl_pin = self.chain[-1].nets[-1] == "BL"
        self.edge_x = self.ring_inner_x + RING_W
        self.edge_y = self.ring_inner_y + RING_W
        self.bl_pin_x = -self.edge_x + 20
        self.bl_pin_y = (self.end_pad + PAD_SHORT + self.pd_pad - PAD_SHORT) // 2
        self.sae_pin_y = self.end_pad // 2

        # the crossing of the cross-couple
        self.riser_x = -self.x[8]       # gate pad vias, inner side of the strips
        self.drain_x = -self.x[6]
        self.cross_x = self.riser_x - 32  # Metal4 columns joining the upper and lower tracks
        self.sob_track = self.n_contact

    @staticmethod
    def check(cell):
        """Refuse a record that the strip floorplan cannot draw, naming the device and the rule."""
        device = cell.device
        deq = any(d.name == "mp4a" for d in cell.devices)
        fixed = {"mn1": 4, "mn3": 4, "mp0": 4, "mp2": 4, "mn4": 4, "mn5": 4, "mph": 8}
        why = {"mn1": "two fingers around the drain in each of its two strips",
               "mp0": "two fingers around the drain in each of its two strips",
               "mn4": "one finger on each side of the latch in each of its two strips",
               "mph": "one finger on each side of the latch in each of the four PMOS strips"}
        for name, count in fixed.items():
            if device(name).ng != count:
                reason = why.get(name) or why[{"mn3": "mn1", "mp2": "mp0", "mn5": "mn4"}[name]]
                raise LayoutError(f"{name}: the strip floorplan draws {count} fingers ({reason}), got ng={device(name).ng}")
        for footer, latch in (("mn4", "mn1"), ("mn5", "mn3"), ("mph", "mp0"), ("mph", "mp2")):
            if abs(device(footer).finger_w - device(latch).finger_w) > 1e-6:
                raise LayoutError(f"{footer}: finger width {device(footer).finger_w:.3f} um differs from "
                                  f"{latch}'s {device(latch).finger_w:.3f} um, and both share one diffusion strip")
        for name in ("mp1", "mp3"):
            if device(name).ng not in (1, 2):
                raise LayoutError(f"{name}: the row-end chain draws the pass PMOS with 1 or 2 fingers "
                                  f"(one BL contact), got ng={device(name).ng}")
        if deq:
            for name in ("mp4a", "mp4b"):
                if device(name).ng != 1:
                    raise LayoutError(f"{name}: the row-end chain draws the DEQ PMOS with 1 finger (one SM contact), "
                                      f"got ng={device(name).ng}")
        for n_name, p_name in (("mnq", "mpq"), ("mnqb", "mpqb")):
            n, p = device(n_name), device(p_name)
            for inv in (n, p):
                if inv.ng not in (1, 2):
                    raise LayoutError(f"{inv.name}: the output inverter is drawn with 1 or 2 fingers "
                                      f"(one Q contact), got ng={inv.ng}")
            if n.ng > p.ng:
                raise LayoutError(f"{n_name}: {n.ng} fingers against {p.ng} on {p_name}; the NMOS gates run "
                                  f"through the PMOS row, so the PMOS needs at least as many")
            if abs(n.l - p.l) > 1e-6:
                raise LayoutError(f"{n_name}: length {n.l} um differs from {p_name}'s {p.l} um, and both share "
                                  f"one gate")
        for d in cell.devices:
            if d.dummy:
                continue
            if d.finger_w < (2 * r.Cnt_c + r.Cnt_a) * r.GRID_UM - 1e-9:
                raise LayoutError(f"{d.name}: finger width {d.finger_w:.3f} um holds no contact "
                                  f"(Cnt.a plus twice Cnt.c is {(2 * r.Cnt_c + r.Cnt_a) * r.GRID_UM:.2f} um)")
            if d.l < r.Gat_a * r.GRID_UM - 1e-9:
                raise LayoutError(f"{d.name}: length {d.l} um is below Gat.a ({r.Gat_a * r.GRID_UM:.2f} um)")
            grid(d, d.l, "length")
            grid(d, round(d.finger_w, 4), "finger width")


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
        half = HALF_CONTACT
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


def quarter(pen, g, side):
    """The N and P strips of one side in a quarter of the cell, with their local wiring."""
    cell = g.cell
    latch_n, latch_p, footer, header = (r.um(round(cell.device(name).l, 4))
                                        for name in (side.latch_n, side.latch_p, side.footer, "mph"))
    x = g.x
    pen.rect("ndiff", g.strip_left, g.n_low, g.strip_right, g.n_high)
    pen.rect("pdiff", g.strip_left, g.p_low, g.strip_right, g.p_high)
    for index in range(0, 13, 2):
        pen.contact("ndc", x[index], g.n_contact)
        pen.contact("pdc", x[index], g.p_contact)

    # latch gates through both strips, gate contact on the inner side clear of the drain strap
    for index in (5, 7):
        pen.gate(x[index], latch_n, g.n_low - r.Gat_c, g.gap_pad)
        pen.gate(x[index], latch_p, g.gap_pad, g.p_high + r.Gat_c)
    pad_x = max(x[7] + 6, x[6] + HALF_CONTACT + r.M1_b + HALF_CONTACT)
    pen.contact("pc", pad_x, g.gap_pad)
    pen.rect("poly", x[5], g.gap_pad - 20, pad_x, g.gap_pad + 6)
    pen.rect("poly", x[7], g.gap_pad - 30, pad_x + 30, g.gap_pad + 30)
    pen.rect("m1", pad_x - 16, g.gap_pad - 22, x[8] + PAD_LONG, g.gap_pad + 22)
    pen.via((1, 2), x[8], g.gap_pad)

    # footers down to the SAE bus, headers up to the PD bar
    for index in (3, 9):
        pen.gate(x[index], footer, 0, g.n_high + r.Gat_c)
        pen.gate(x[index], header, g.p_low - r.Gat_c, g.pd_bar[1])
    pen.rect("poly", x[3] - header // 2, g.pd_bar[0], x[9] + header - header // 2, g.pd_bar[1])
    pen.contact("pc", g.strip_x, g.pd_pad, sideways=True)
    pen.via((1, 1), g.strip_x, g.pd_pad)
    pen.rect("m1", g.strip_x - 45, g.pd_pad - PAD_SHORT, g.strip_x + 45, g.pd_pad + PAD_SHORT)

    # dummies, tied to their rail between the strips and above the P strip
    for index in (1, 11):
        pen.gate(x[index], footer, g.n_low - r.Gat_c, g.gap_pad)
        pen.contact("pc", x[index], g.gap_pad)
        pen.gate(x[index], header, g.p_low - r.Gat_c, g.dummy_p_pad)
        pen.contact("pc", x[index], g.dummy_p_pad)
    for first in (0, 10):
        left, right = x[first] - 16, x[first + 2] + 16
        pen.rect("m1", left, 0, right, g.gap_pad + 16)
        pen.rect("m1", left, g.p_contact - 26, right, g.tap[1])

    # VSS rail over the SAE bus
    pen.rect("m1", x[0] - 16, -16, x[12] + 16, 16)

    # drain strap and its via stack, VV strap and its Metal2
    pen.rect("m1", x[6] - 16, g.n_contact - 26, x[6] + 16, g.p_contact + 26)
    pen.via((1, 2), x[6], g.p_contact, through=(PAD_LONG, 50))
    for index in (4, 8):
        pen.rect("m1", x[index] - 16, g.p_contact - 26, x[index] + 16, g.vv_strap[1])
    pen.rect("m1", x[4] - 16, g.vv_strap[0], x[8] + 16, g.vv_strap[1])
    pen.via((1, 1), x[8], g.p_contact)
    pen.rect("m2", x[8] - PAD_LONG, g.p_contact - PAD_SHORT, 0, g.p_contact + PAD_SHORT)

    # source of the latch NMOS in Metal2 over the strip
    for index in (4, 8):
        pen.via((1, 1), x[index], g.n_contact)
        pen.rect("m1", x[index] - 35, g.n_contact - 26, x[index] + 35, g.n_contact + 26)

    # PD in Metal2 over the NWell, the tap and the rail
    pen.rect("m2", g.pd_x - 20, g.pd_pad - PAD_SHORT, 0, g.pd_pad + PAD_SHORT)
    pen.rect("nwell", -g.nwell_x, g.nwell[0], g.nwell_x, g.nwell[1])
    pen.via((1, 3), g.vdd_x, (g.tap[0] + g.tap[1]) // 2, through=(70, PAD_SHORT))


def sm_strap(pen, g, start):
    pen.rect("m2", start, g.n_contact - PAD_SHORT, SM_STRAP_END, g.n_contact + PAD_SHORT)


def pass_chain(pen, g, side, deq):
    """DEQ and pass PMOS left of the upper strips: SM, SO, BL, SO."""
    cell = g.cell
    deq_length = r.um(round(cell.device(side.deq).l, 4)) if g.deq else 0
    pass_length = r.um(round(cell.device(side.pass_gate).l, 4))
    chain = [Diffusion(list(d.contacts), list(d.gates), list(d.nets), d.width) for d in g.chain]
    if not deq and g.deq:
        # the DEQ device is left out (a fault patch asks for this): no SM contact
        if len(chain) > 1:
            chain = chain[1:]
        else:
            chain[0].contacts, chain[0].gates, chain[0].nets = (chain[0].contacts[1:], chain[0].gates[1:],
                                                                chain[0].nets[1:])
    y = g.chain_contact
    # stubs long enough for the Metal1 area rule on a narrow chain
    stub_top = max(g.chain_top + 38, y + 88)
    gates = []
    for diffusion in chain:
        pen.rect("pdiff", diffusion.contacts[-1] - ACTIVE_END, g.p_low, diffusion.contacts[0] + ACTIVE_END,
                 g.p_low + diffusion.width)
        for x in diffusion.contacts:
            pen.contact("pdc", x, y)
            pen.rect("m1", x - 16, y, x + 16, stub_top)
        for x, net in zip(diffusion.gates, diffusion.nets):
            length = deq_length if net == "SM" else pass_length
            pen.gate(x, length, g.end_pad - 30, g.p_low + diffusion.width + r.Gat_c)
            pen.contact("pc", x, g.end_pad)
            gates.append(x)
    pen.rect("m1", g.sae_x - PAD_LONG, g.end_pad - 16, max(gates) + 16, g.end_pad + 16)
    pen.via((1, 1), g.sae_x, g.end_pad)
    pen.rect("m2", g.sae_x - 20, 0, g.sae_x + 20, g.end_pad)

    # SO in Metal3 to the drain of the strips, BL on its contact
    contacts = [x for diffusion in chain for x in diffusion.contacts]
    nets = [net for diffusion in chain for net in diffusion.nets]
    so = sorted(x for x, net in zip(contacts, nets) if net == "SO")
    for x in so:
        pen.via((1, 2), x, y, through=(PAD_LONG, PAD_SHORT))
    # Metal2 for the area rule, one piece over neighbouring SO contacts
    runs = [[so[0]]]
    for x in so[1:]:
        if x - runs[-1][-1] < 2 * (37 + PAD_LONG) + r.Mn_b:
            runs[-1].append(x)
        else:
            runs.append([x])
    for run in runs:
        pen.rect("m2", run[0] - 37, y - PAD_SHORT, run[-1] + PAD_LONG, g.pd_pad - PAD_SHORT - r.Mn_b)
    pen.rect("m3", min(so) - PAD_LONG, y - PAD_SHORT, g.strip_x + PAD_LONG, y + PAD_SHORT)
    pen.rect("m3", g.strip_x - PAD_LONG, min(g.p_contact, y) - PAD_SHORT, g.strip_x + PAD_LONG,
             max(g.p_contact, y) + PAD_SHORT)
    bl = contacts[nets.index("BL")]
    pen.label("BL", "metal1", bl, y)

    # BL pin: left of the outer contact between the SAE pad and the PD bus,
    # where Metal2 and Metal3 are free, then out to the ring's outer edge
    if g.bl_pin:
        pin_x, pin_y = bl - 32, g.bl_pin_y
        pen.rect("m1", pin_x, pin_y - 16, bl, pin_y + 16)
        pen.via((1, 2), pin_x, pin_y, upright=True)
        pen.rect("m3", g.bl_pin_x - 20, pin_y - 20, pin_x, pin_y + 20)
        pen.rect("m3", g.bl_pin_x - 20, pin_y - 20, g.bl_pin_x + 20, g.edge_y)

    # SM down to the strap over the N strip
    if deq:
        x = contacts[0]
        pen.via((1, 1), x, y)
        pen.rect("m2", x - 20, g.n_contact, x + 20, y)
        sm_strap(pen, g, x - PAD_LONG)
    else:
        sm_strap(pen, g, g.x[4] - PAD_LONG)


def output_inverter(pen, g, side):
    """The inverter Q = not SOB left of the lower strips (pen flipped)."""
    cell = g.cell
    length = r.um(round(cell.device(side.inv_n).l, 4))
    n_fingers, p_fingers = cell.device(side.inv_n).ng, cell.device(side.inv_p).ng
    contacts, gates = g.inv_contacts, g.inv_gates
    source, drain = contacts[0], contacts[1]
    n_top, p_top = g.n_low + g.w_inv_n, g.inv_p_top
    pen.rect("ndiff", contacts[n_fingers] - ACTIVE_END, g.n_low, source + ACTIVE_END, n_top)
    pen.rect("pdiff", contacts[p_fingers] - ACTIVE_END, g.p_low, source + ACTIVE_END, p_top)
    for x in contacts[:n_fingers + 1]:
        pen.contact("ndc", x, g.inv_n_contact)
    for x in contacts[:p_fingers + 1]:
        pen.contact("pdc", x, g.inv_p_contact)

    # gates through both rows, joined above the PMOS row when there are two
    top = p_top + r.Gat_c + (26 if p_fingers > 1 else 0)
    for index, x in enumerate(gates):
        low = g.n_low - r.Gat_c if index < n_fingers else g.p_low - r.Gat_c
        pen.gate(x, length, low, top)
    if p_fingers > 1:
        pen.rect("poly", gates[-1] - length // 2, p_top + r.Gat_c, gates[0] + length - length // 2, top)

    # gate contact away from the Q strap, SOB in Metal3 from the strip's drain
    gate = gates[0]
    pad_x = gate + 24
    pen.contact("pc", pad_x, g.gap_pad)
    pen.rect("poly", gate - length // 2, g.gap_pad - 30, pad_x + 30, g.gap_pad + 30)
    pen.via((1, 2), pad_x, g.gap_pad, upright=True, through=(PAD_LONG, 50))
    pen.rect("m1", pad_x - PAD_SHORT, g.gap_pad - PAD_LONG, source + 32, g.gap_pad + PAD_LONG)
    pen.rect("m3", pad_x - 20, g.gap_pad, pad_x + 20, g.inv_p_contact + PAD_SHORT)
    pen.rect("m3", pad_x - PAD_SHORT, g.inv_p_contact - PAD_SHORT, g.strip_x + PAD_LONG, g.inv_p_contact + PAD_SHORT)
    pen.rect("m3", g.strip_x - PAD_LONG, min(g.p_contact, g.inv_p_contact) - PAD_SHORT, g.strip_x + PAD_LONG,
             max(g.inv_p_contact, g.p_contact) + PAD_SHORT)

    # Q strap, VSS to the strip and to the ring, VDD to the rail
    pen.rect("m1", drain - 16, g.inv_n_contact - 26, drain + 16, g.inv_p_contact + 26)
    pen.label("Q", "metal1", drain, g.gap_pad)
    pen.rect("m1", source - 16, g.inv_n_contact - 26, g.x[0] + 16, g.inv_n_contact + 26)
    if n_fingers > 1:
        far = contacts[2]
        pen.rect("m1", -g.ring_inner_x, g.inv_n_contact - 26, far + 16, g.inv_n_contact + 26)
    for x in contacts[:p_fingers + 1:2]:
        pen.rect("m1", x - 16, g.inv_p_contact, x + 16, g.tap[1])


def left_half(g, upper_side, lower_side):
    """The left half as side A is drawn; the right half is the same with the sides swapped, mirrored."""
    paint = Paint()
    upper, lower = Pen(paint), Pen(paint, flip=True)
    quarter(upper, g, upper_side)
    quarter(lower, g, lower_side)
    pass_chain(upper, g, upper_side, g.deq)
    output_inverter(lower, g, lower_side)
    sm_strap(lower, g, g.x[4] - PAD_LONG)

    # SAE bus under the VSS rails, its contact at the row end
    upper.rect("poly", g.sae_x - 30, -13, 0, 13)
    upper.contact("pc", g.sae_x, 0)
    upper.via((1, 1), g.sae_x, 0, upright=True)
    upper.rect("m1", g.sae_x - 31, -31, g.sae_x + 31, 31)

    # SAE pin on the side edge
    upper.via((2, 2), g.sae_x, g.sae_pin_y, upright=True)
    upper.rect("m3", -g.edge_x, g.sae_pin_y - 20, g.sae_x, g.sae_pin_y + 20)

    # PD and VDD from the upper half to the lower half, VSS to the ring, PD out to the side edge
    upper.rect("m2", g.pd_x - 20, -g.pd_pad - PAD_SHORT, g.pd_x + 20, g.pd_pad + PAD_SHORT)
    upper.rect("m2", -g.edge_x, g.pd_pad - PAD_SHORT, g.pd_x, g.pd_pad + PAD_SHORT)
    middle = (g.tap[0] + g.tap[1]) // 2
    upper.rect("m4", g.vdd_x - 20, -middle, g.vdd_x + 20, middle)
    upper.rect("m1", -g.ring_inner_x, g.n_contact - 26, g.x[0] + 16, g.n_contact + 26)

    # latch nodes labelled for benches
    upper.label("SO", "metal1", g.strip_x, g.gap_pad)
    upper.label("SM", "metal2", g.x[4], g.n_contact)
    return paint


def mirrored(paint):
    """The right half: the left half mirrored about the axis, side nets swapped."""
    right = Paint()
    for layer, x1, y1, x2, y2 in paint.rects:
        right.rect(layer, -x2, y1, -x1, y2)
    for text, layer, x1, y1, x2, y2 in paint.labels:
        right.label(MIRROR.get(text, text), layer, -x2, y1, -x1, y2)
    return right


def crossings(pen, g):
    """The only drawing that is not mirrored: each pair crosses the axis once."""
    # Upper half: SO on a track over the P strips, SOB on one over the N strips.
    # The lower half is the same flipped with the two swapped, and a Metal4
    # column on each side of the axis joins the two tracks of each net.
    for flip in (False, True):
        half = Pen(pen.paint, flip)
        half.rect("m3", -g.drain_x - 20, g.so_track - 20, g.riser_x + 20, g.so_track + 20)
        half.rect("m3", -g.drain_x - PAD_LONG, g.p_contact, -g.drain_x + PAD_LONG, g.so_track + 20)
        half.rect("m3", g.riser_x - 20, g.gap_pad, g.riser_x + 20, g.so_track + 20)
        half.rect("m3", -g.riser_x - 20, g.sob_track - 20, g.drain_x + 20, g.sob_track + 20)
        half.rect("m3", -g.riser_x - 20, g.sob_track - 20, -g.riser_x + 20, g.gap_pad)
        half.rect("m3", g.drain_x - 20, g.sob_track - 20, g.drain_x + 20, g.p_contact)
    upper, lower = pen, Pen(pen.paint, True)
    upper.via((3, 3), g.cross_x, g.so_track)
    lower.via((3, 3), g.cross_x, g.sob_track)
    pen.rect("m4", g.cross_x - 20, -g.sob_track - PAD_SHORT, g.cross_x + 20, g.so_track + PAD_SHORT)
    upper.via((3, 3), -g.cross_x, g.sob_track)
    lower.via((3, 3), -g.cross_x, g.so_track)
    pen.rect("m4", -g.cross_x - 20, -g.so_track - PAD_SHORT, -g.cross_x + 20, g.sob_track + PAD_SHORT)

    # VV of the upper and lower strips in Metal4 on the axis
    for half in (upper, lower):
        half.via((2, 3), 0, g.p_contact)
    pen.rect("m4", -20, -g.p_contact - PAD_SHORT, 20, g.p_contact + PAD_SHORT)

    # SM from the upper left to the lower right and SMB the other way. The
    # Metal2 at the strap height is the same under the upper and lower tracks
    # with SM and SMB swapped, so that both see the same coupling to SO and SOB.
    for flip, down_x in ((False, SM_DOWN), (True, SMB_UP)):
        half = Pen(pen.paint, flip)
        half.rect("m2", SM_STRAP_END - 9, g.n_contact - PAD_SHORT, -SM_JOG + 20, g.n_contact + PAD_SHORT)
        half.rect("m2", -SM_JOG - 20, SM_CROSS, -SM_JOG + 20, g.n_contact + PAD_SHORT)
        half.via((2, 2), -SM_JOG, SM_CROSS)
        half.rect("m3", -SM_JOG - PAD_LONG, SM_CROSS - PAD_SHORT, SMB_UP + PAD_LONG, SM_CROSS + PAD_SHORT)
        half.via((2, 2), down_x, SM_CROSS)
        half.rect("m2", SM_STRAP_START, -g.n_contact - PAD_SHORT, -SM_STRAP_END + 9, -g.n_contact + PAD_SHORT)
    pen.rect("m2", SM_DOWN - 20, -g.n_contact, SM_DOWN + 20, SM_CROSS)
    pen.rect("m2", SMB_UP - 20, -SM_CROSS, SMB_UP + 20, g.n_contact)


def build(cell):
    """Paint of the whole cell."""
    g = Geometry(cell)
    left = left_half(g, SIDE_A, SIDE_B)
    right = mirrored(left_half(g, SIDE_B, SIDE_A))
    paint = Paint(left.rects + right.rects, left.labels + right.labels)
    crossings(Pen(paint), g)
    for half in (Pen(paint), Pen(paint, flip=True)):
        tap_strip(half, "nsd", -g.tap_x, g.tap[0], g.tap_x, g.tap[1])

    # shared ports
    paint.label("SAE", "metal2", g.sae_x - 16, 100, g.sae_x + 16, 132)
    paint.label("PD", "metal2", -16, g.pd_pad - 16, 16, g.pd_pad + 16)
    paint.label("VDD", "metal1", -16, g.tap[0] + 14, 16, g.tap[1] - 14)
    guard_ring(paint, (-g.ring_inner_x, -g.ring_inner_y, g.ring_inner_x, g.ring_inner_y))
    paint.label("VSS", "metal1", -16, g.ring_inner_y + 20, 16, g.ring_inner_y + 52)
    return paint


def area_um2(paint):
    x1, y1, x2, y2 = paint.bbox()
    return (x2 - x1) * (y2 - y1) * r.GRID_UM ** 2


def floorplan_lines(cell, paint):
    """Width and height of every row, the ring and the well spacing, for the build log."""
    g = Geometry(cell)
    um = r.GRID_UM
    x1, y1, x2, y2 = paint.bbox()
    strip = (g.strip_right - g.strip_left) * um
    lines = [f"{cell.name}: {(x2 - x1) * um:.2f} um by {(y2 - y1) * um:.2f} um, {area_um2(paint):.1f} um2"]
    for name, low, high in (("P strips (upper)", g.p_low, g.p_high), ("N strips (upper)", g.n_low, g.n_high),
                            ("N strips (lower)", -g.n_high, -g.n_low), ("P strips (lower)", -g.p_high, -g.p_low)):
        lines.append(f"  {name}: two strips {strip:.2f} um wide, {(high - low) * um:.2f} um high, "
                     f"y {low * um:.2f} to {high * um:.2f} um")
    chain = g.chain_contacts[0] - g.chain_contacts[-1] + 2 * ACTIVE_END
    inverter = g.inv_contacts[0] - g.inv_contacts[-1] + 2 * ACTIVE_END
    lines.append(f"  row ends: pass and DEQ chain {chain * um:.2f} um by {g.w_pass * um:.2f} um, "
                 f"inverter {inverter * um:.2f} um wide, {g.w_inv_n * um:.2f} and {g.w_inv_p * um:.2f} um high")
    lines.append(f"  ring: {g.ring_inner_x * 2 * um:.2f} um by {g.ring_inner_y * 2 * um:.2f} um inside, "
                 f"{r.um(0.36) * um:.2f} um wide")
    lines.append(f"  well spacing: N strip to NWell {(g.nwell[0] - g.n_high) * um:.2f} um, "
                 f"NWell to ring {(g.ring_inner_y - g.nwell[1]) * um:.2f} um, "
                 f"N strips apart {(2 * g.n_low) * um:.2f} um")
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
