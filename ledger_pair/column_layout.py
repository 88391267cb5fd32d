"""Bitcell tile, strap row, precharge set and the 64-row column (doc/bitcell.md, section Layout)."""

import sys

from . import cells
from . import rules as r
from .layout import CONTACT_PITCH, LayoutError, Paint, tap_strip, writer_main

# All coordinates are 5 nm grid units. The tile is point-symmetric: turning it
# half a turn about its centre swaps the left and right halves, BL with BLB
# and Q with QB. Rows are mirrored in y, so that each tile shares its edge
# contacts (BL and VSS at one edge, VSS and BLB at the other) with its neighbour.

HALF_CONTACT = r.Cnt_a // 2
CONTACT_TO_GATE = HALF_CONTACT + r.Cnt_f      # contact centre to a gate edge
CONTACT_END = HALF_CONTACT + r.Cnt_c           # contact centre to the edge of its diffusion
CONTACT_REGION = 2 * CONTACT_END               # narrowest diffusion that holds a contact
HALF_VIA = 20
PAD_LONG = 29
PAD_SHORT = 21
STACK_PAD = 50             # Metal2 half-length of a via stack, for the minimum metal area
RAIL_OFFSET = 42           # BL Metal3 column beside the NMOS diffusion
POLY_CONTACT_GAP = 80      # PMOS column to the cross-couple contacts between them
POLY_PAD = HALF_CONTACT + r.Cnt_d
STRAP_TAP = 60             # height of the tap strips
# pSD that Magic draws around P+ diffusion: 0.03 um around a substrate tap and
# 0.18 um around other P+ diffusion; an n+ tap cuts 0.03 um of pSD around itself
PTAP_PSD = 6
PDIFF_PSD = 36
NTAP_CUT = 6
VDD_PAD = 43               # half-width of the VDD Metal1 pad, for the minimum metal area


class Pen:
    """Paint placed at a y offset, mirrored in y when flip is set."""

    def __init__(self, paint, y0=0, flip=False, height=0):
        self.paint, self.y0, self.flip, self.height = paint, y0, flip, height

    def y(self, value):
        return self.y0 + (self.height - value if self.flip else value)

    def rect(self, layer, x1, y1, x2, y2):
        a, b = self.y(y1), self.y(y2)
        self.paint.rect(layer, x1, min(a, b), x2, max(a, b))

    def contact(self, kind, x, y, sideways=False):
        if kind == "pc":
            self.rect("poly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
        self.rect(kind, x - HALF_CONTACT, y - HALF_CONTACT, x + HALF_CONTACT, y + HALF_CONTACT)
        if sideways:
            self.rect("m1", x - HALF_CONTACT - r.M1_c1, y - HALF_CONTACT, x + HALF_CONTACT + r.M1_c1, y + HALF_CONTACT)
        else:
            self.rect("m1", x - HALF_CONTACT, y - HALF_CONTACT - r.M1_c1, x + HALF_CONTACT, y + HALF_CONTACT + r.M1_c1)

    def via(self, levels, x, y, upright=False):
        """Stacked vias from Metal(first) to Metal(last + 1), with pads."""
        first, last = levels
        wide, narrow = (PAD_SHORT, PAD_LONG) if upright else (PAD_LONG, PAD_SHORT)
        metals = ["m1", "m2", "m3", "m4"]
        for level in range(first, last + 1):
            self.rect(f"via{level}", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)
        for level in range(first - 1, last + 1):
            half_x, half_y = (STACK_PAD, PAD_LONG) if first - 1 < level < last else (wide, narrow)
            self.rect(metals[level], x - half_x, y - half_y, x + half_x, y + half_y)


def grid(value, what):
    try:
        return r.um(round(value, 4))
    except ValueError:
        raise LayoutError(f"{what} {value} um is not on the 5 nm grid") from None


class Tile:
    """Every coordinate of the tile, from the bitcell record."""

    def __init__(self, cell):
        device = cell.device
        self.check(cell)
        self.w_pass = grid(device("mpgl").w, "pass gate width")
        self.w_down = grid(device("mpdl").w, "pull-down width")
        self.w_up = grid(device("mpul").w, "pull-up width")
        self.l_pass = grid(device("mpgl").l, "pass gate length")
        self.l_down = grid(device("mpdl").l, "pull-down length")

        # left column in y: BL contact on the lower edge, WL gate, Q contact,
        # QB gate (pull-down and pull-up), VSS and VDD contacts on the upper edge
        self.wl_gate = (CONTACT_TO_GATE, CONTACT_TO_GATE + self.l_pass)
        self.q = self.wl_gate[1] + CONTACT_TO_GATE
        self.qb_gate = (self.q + CONTACT_TO_GATE, self.q + CONTACT_TO_GATE + self.l_down)
        # a dogbone pull-up keeps its wide contact regions Gat.d from the gate
        up_gap = HALF_CONTACT + r.Cnt_c + r.Gat_d if self.w_up < CONTACT_REGION else CONTACT_TO_GATE
        self.height = max(self.qb_gate[1] + CONTACT_TO_GATE, self.qb_gate[1] + up_gap)
        self.p_drain = self.qb_gate[0] - up_gap

        # x: WL contact on the left edge, NMOS, NWell with both PMOS, NMOS, WL contact on the right edge
        half_down = max(self.w_down, CONTACT_REGION) // 2
        self.xn = max(HALF_CONTACT + r.Cnt_e + max(self.w_pass, CONTACT_REGION) // 2,
                      half_down + r.Gat_c + r.Gat_b // 2,
                      VDD_PAD + r.M1_b + HALF_CONTACT)
        self.nwell_left = self.xn + half_down + r.NW_d
        self.xp = self.nwell_left + r.NW_c + CONTACT_REGION // 2
        self.xc = self.xp + POLY_CONTACT_GAP
        self.width = 2 * self.xc
        # VSS on the tile's edge, shared with a neighbouring column and well clear of BL
        self.vss_rail = 0
        self.bl_rail = self.xn + RAIL_OFFSET

    @staticmethod
    def check(cell):
        device = cell.device
        for name in ("mpgl", "mpdl", "mpul"):
            if device(name).ng != 1:
                raise LayoutError(f"{name}: the tile draws one finger, got ng={device(name).ng}")
        if abs(device("mpdl").l - device("mpul").l) > 1e-6:
            raise LayoutError(f"mpul: length {device('mpul').l} um differs from mpdl's {device('mpdl').l} um, "
                              f"and both share one gate")
        for name in ("mpgl", "mpdl", "mpul"):
            d = device(name)
            if d.w < r.Act_a * r.GRID_UM - 1e-9:
                raise LayoutError(f"{name}: width {d.w} um is below Act.a ({r.Act_a * r.GRID_UM:.2f} um)")
            if d.l < r.Gat_a * r.GRID_UM - 1e-9:
                raise LayoutError(f"{name}: length {d.l} um is below Gat.a ({r.Gat_a * r.GRID_UM:.2f} um)")
        if device("mpgl").w < CONTACT_REGION * r.GRID_UM - 1e-9:
            raise LayoutError(f"mpgl: width {device('mpgl').w} um is narrower than a contact needs "
                              f"({CONTACT_REGION * r.GRID_UM:.2f} um); the tile widens only the pull-up around its "
                              f"contacts")
        if device("mpdl").w < device("mpgl").w - 1e-9:
            raise LayoutError(f"mpdl: width {device('mpdl').w} um is below the pass gate's {device('mpgl').w} um; "
                              f"the tile widens its NMOS diffusion from the pass gate to the pull-down")


def draw_half(pen, t):
    """The left half of the tile; the right half is the same turned half a turn."""
    h = t.height

    # NMOS: BL contact, pass gate, Q contact, pull-down, VSS contact
    half_pass = max(t.w_pass, CONTACT_REGION) // 2
    half_down = max(t.w_down, CONTACT_REGION) // 2
    pen.rect("ndiff", t.xn - half_pass, -CONTACT_END, t.xn + half_pass, CONTACT_END)
    pen.rect("ndiff", t.xn - t.w_pass // 2, 0, t.xn + t.w_pass - t.w_pass // 2, t.q)
    pen.rect("ndiff", t.xn - half_pass, t.q - CONTACT_END, t.xn + half_pass, t.q + CONTACT_END)
    # the pull-down width starts Act.c before its gate
    jog = min(t.q, t.qb_gate[0] - r.Act_c)
    pen.rect("ndiff", t.xn - t.w_down // 2, jog, t.xn + t.w_down - t.w_down // 2, h)
    pen.rect("ndiff", t.xn - half_down, h - CONTACT_END, t.xn + half_down, h + CONTACT_END)
    for y in (0, t.q, h):
        pen.contact("ndc", t.xn, y)

    # PMOS pull-up: Q drain below the QB gate, VDD on the upper edge
    half_up = max(t.w_up, CONTACT_REGION) // 2
    pen.rect("pdiff", t.xp - half_up, t.p_drain - CONTACT_END, t.xp + half_up, t.p_drain + CONTACT_END)
    pen.rect("pdiff", t.xp - t.w_up // 2, t.p_drain, t.xp + t.w_up - t.w_up // 2, h)
    pen.rect("pdiff", t.xp - half_up, h - CONTACT_END, t.xp + half_up, h + CONTACT_END)
    for y in (t.p_drain, h):
        pen.contact("pdc", t.xp, y)

    # WL gate to its contact on the tile's edge, QB gate from the pull-down to the cross-couple contact
    wl_y = (t.wl_gate[0] + t.wl_gate[1]) // 2
    pen.rect("poly", 0, t.wl_gate[0], t.xn + t.w_pass // 2 + r.Gat_c, t.wl_gate[1])
    pen.contact("pc", 0, wl_y)
    qb_y = (t.qb_gate[0] + t.qb_gate[1]) // 2
    pen.rect("poly", t.xn - t.w_down // 2 - r.Gat_c, t.qb_gate[0], t.xc, t.qb_gate[1])
    pen.contact("pc", t.xc, qb_y)

    # WL up to its Metal2 track
    pen.via((1, 1), 0, wl_y, upright=True)
    pen.rect("m1", -VDD_PAD, wl_y - PAD_LONG, VDD_PAD, wl_y + PAD_LONG)
    track = h // 2
    pen.rect("m2", -PAD_SHORT, wl_y, PAD_SHORT, track + HALF_VIA)

    # Q from the NMOS and PMOS drains to the Q gate's contact, left of the axis
    q_gate_y = h - qb_y
    pen.rect("m1", t.xn - HALF_CONTACT, t.q - HALF_CONTACT, t.xp + HALF_CONTACT, t.q + HALF_CONTACT)
    pen.rect("m1", t.xp - HALF_CONTACT, q_gate_y - HALF_CONTACT, t.xp + HALF_CONTACT, t.q + HALF_CONTACT)
    pen.rect("m1", t.xp - HALF_CONTACT, q_gate_y - HALF_CONTACT, t.xc - HALF_CONTACT, q_gate_y + HALF_CONTACT)

    # BL and VSS to their Metal3 columns, VDD straight up
    pen.rect("m1", t.xn - HALF_CONTACT, -PAD_LONG, t.bl_rail, PAD_LONG)
    pen.via((1, 2), t.bl_rail, 0, upright=True)
    pen.rect("m1", t.vss_rail, h - PAD_LONG, t.xn + HALF_CONTACT, h + PAD_LONG)
    pen.via((1, 2), t.vss_rail, h, upright=True)
    pen.via((1, 2), t.xp, h, upright=True)
    pen.rect("m1", t.xp - 2 * VDD_PAD + PAD_SHORT, h - PAD_SHORT, t.xp + PAD_SHORT, h + PAD_SHORT)


def turned(paint, width, height, y0):
    """Half a turn about the tile's centre, for a tile whose lower edge is at y0."""
    out = Paint()
    for layer, x1, y1, x2, y2 in paint.rects:
        out.rect(layer, width - x2, 2 * y0 + height - y2, width - x1, 2 * y0 + height - y1)
    return out


def tile_paint(t, y0=0, flip=False):
    """One tile with its lower edge at y0, mirrored in y when flip is set; no rails or labels."""
    half = Paint()
    draw_half(Pen(half, y0, flip, t.height), t)
    other = turned(half, t.width, t.height, y0)
    paint = Paint(half.rects + other.rects)
    pen = Pen(paint, y0, flip, t.height)
    track = t.height // 2
    pen.rect("m2", -HALF_VIA, track - HALF_VIA, t.width + HALF_VIA, track + HALF_VIA)
    pen.rect("nwell", t.nwell_left, 0, t.width - t.nwell_left, t.height)
    return paint


RAIL_NETS = ("VSS", "BL", "VDD", "VDD", "BLB", "VSS")


def rail_xs(t):
    return (t.vss_rail, t.bl_rail, t.xp, t.width - t.xp, t.width - t.bl_rail, t.width - t.vss_rail)


class Strap:
    """Substrate and NWell taps between two groups of rows, which meet it with the same edge on both sides."""

    def __init__(self, t):
        # tile diffusion reaches CONTACT_END into the strap
        self.tap_low = CONTACT_END + r.Act_b
        self.height = 2 * self.tap_low + STRAP_TAP
        # Magic bridges pSD across catecorner gaps under pSD.b, so the taps keep
        # that far from the pull-ups' pSD as well as NW.f from the NWell
        pmos_psd = t.xp - t.w_up // 2 - r.pSD_i
        self.ptap_right = min(t.nwell_left - r.NW_f, pmos_psd - r.pSD_b - PTAP_PSD - 2)
        # a short tap reaches out past the tile's edge for the pSD area, since its
        # pSD does not grow towards the tiles' N+ diffusion
        self.ptap_left = min(0, self.ptap_right + 2 * PTAP_PSD - -(-r.pSD_k // (STRAP_TAP + 2 * PTAP_PSD)))
        # the tap's n+ cuts a hole in the pull-ups' pSD, which must leave pSD.a on each side
        pdiff_psd = t.xp - CONTACT_REGION // 2 - PDIFF_PSD
        start = max(t.nwell_left + r.NW_e, pdiff_psd + r.pSD_a + NTAP_CUT)
        self.ntap = (start, t.width - start)


def strap_paint(t, s, y0):
    paint = Paint()
    y1, y2 = y0 + s.tap_low, y0 + s.tap_low + STRAP_TAP
    tap_strip(paint, "psd", s.ptap_left, y1, s.ptap_right, y2)
    tap_strip(paint, "psd", t.width - s.ptap_right, y1, t.width - s.ptap_left, y2)
    tap_strip(paint, "nsd", s.ntap[0], y1, s.ntap[1], y2)
    paint.rect("m1", t.xp - PAD_SHORT, y1, t.width - t.xp + PAD_SHORT, y2)
    paint.rect("nwell", t.nwell_left, y0, t.width - t.nwell_left, y0 + s.height)
    pen = Pen(paint)
    middle = (y1 + y2) // 2
    for x, net in zip(rail_xs(t), RAIL_NETS):
        if net in ("VSS", "VDD"):
            pen.via((1, 2), x, middle, upright=True)

    # the two VSS columns meet only through the substrate unless Metal4 joins them
    for x in (t.vss_rail, t.width - t.vss_rail):
        pen.via((3, 3), x, middle, upright=True)
    paint.rect("m4", t.vss_rail - PAD_LONG, middle - PAD_SHORT, t.width - t.vss_rail + PAD_LONG, middle + PAD_SHORT)
    return paint


class Precharge:
    """The precharge set: one PMOS strip VDD | BL | BLB | VDD on one gate, PCB, at the column pitch."""

    def __init__(self, cell, t):
        device = cell.device
        names = ("mprl", "mprr", "mpeq")
        for name in names:
            if device(name).ng != 1:
                raise LayoutError(f"{name}: the precharge set draws one finger, got ng={device(name).ng}")
        widths = {grid(device(name).w, f"{name} width") for name in names}
        lengths = {grid(device(name).l, f"{name} length") for name in names}
        if len(widths) != 1 or len(lengths) != 1:
            raise LayoutError("mprl, mprr, mpeq: the precharge set draws all three in one strip, "
                              "so they need one width and one length")
        self.w, self.l = widths.pop(), lengths.pop()
        if self.w < CONTACT_REGION:
            raise LayoutError(f"mprl: width {self.w * r.GRID_UM:.3f} um holds no contact "
                              f"(Cnt.a plus twice Cnt.c is {CONTACT_REGION * r.GRID_UM:.2f} um)")
        if self.l < r.Gat_a:
            raise LayoutError(f"mprl: length {self.l * r.GRID_UM:.3f} um is below Gat.a")

        pitch = 2 * CONTACT_TO_GATE + self.l
        self.contacts = [t.xc + (2 * i - 3) * pitch // 2 for i in range(4)]
        self.gates = [(a + b) // 2 for a, b in zip(self.contacts, self.contacts[1:])]
        self.bar_y = POLY_PAD
        self.pcb_x = self.contacts[0] - HALF_CONTACT - r.M1_b - VDD_PAD
        self.strip_low = max(self.bar_y + HALF_CONTACT + r.Cnt_e, self.bar_y + POLY_PAD + r.Gat_d, r.NW_c)
        self.strip_high = self.strip_low + self.w
        self.route = (self.strip_low + self.strip_high) // 2
        # the tap's own n+ cuts the pSD around it, which must still hold pSD.i
        self.tap_low = self.strip_high + r.pSD_i + NTAP_CUT + 2
        self.tap_high = self.tap_low + STRAP_TAP
        self.height = self.tap_high + r.NW_e
        self.nwell_x = (self.contacts[0] - CONTACT_END - r.NW_c, self.contacts[-1] + CONTACT_END + r.NW_c)


def precharge_paint(t, p, y0):
    """The precharge set with its NWell tap, its lower edge at y0."""
    paint = Paint()
    pen = Pen(paint, y0)
    low, high = p.strip_low, p.strip_high
    pen.rect("pdiff", p.contacts[0] - CONTACT_END, low, p.contacts[-1] + CONTACT_END, high)
    count = max(1, (p.w - 2 * r.Cnt_c + r.Cnt_b) // CONTACT_PITCH)
    span = count * CONTACT_PITCH - r.Cnt_b
    first = (low + high) // 2 - span // 2
    for x in p.contacts:
        for i in range(count):
            y = first + i * CONTACT_PITCH
            pen.rect("pdc", x - HALF_CONTACT, y, x + HALF_CONTACT, y + r.Cnt_a)
        pen.rect("m1", x - HALF_CONTACT, first - r.M1_c1, x + HALF_CONTACT, first + span + r.M1_c1)

    # gates down to the PCB bar, its contact left of the strip
    for x in p.gates:
        pen.rect("poly", x - p.l // 2, p.bar_y - 13, x + p.l - p.l // 2, high + r.Gat_c)
    pen.rect("poly", p.pcb_x, p.bar_y - 13, p.gates[-1] + p.l - p.l // 2, p.bar_y + 13)
    pen.contact("pc", p.pcb_x, p.bar_y, sideways=True)
    pen.rect("m1", p.pcb_x - VDD_PAD, p.bar_y - PAD_SHORT, p.pcb_x + VDD_PAD, p.bar_y + PAD_SHORT)

    # outer contacts up to the NWell tap, inner ones to the BL and BLB columns in Metal2
    tap_strip(paint, "nsd", p.contacts[0] - CONTACT_END, y0 + p.tap_low, p.contacts[-1] + CONTACT_END,
              y0 + p.tap_high)
    for x in (p.contacts[0], p.contacts[-1]):
        pen.rect("m1", x - HALF_CONTACT, first, x + HALF_CONTACT, p.tap_low + HALF_CONTACT)
    for x, rail in ((p.contacts[1], t.bl_rail), (p.contacts[2], t.width - t.bl_rail)):
        pen.via((1, 1), x, p.route, upright=True)
        pen.rect("m2", min(x, rail) - HALF_VIA, p.route - HALF_VIA, max(x, rail) + HALF_VIA, p.route + HALF_VIA)
        pen.via((2, 2), rail, p.route, upright=True)
    for x in (t.xp, t.width - t.xp):
        pen.via((1, 2), x, (p.tap_low + p.tap_high) // 2, upright=True)
    pen.rect("nwell", p.nwell_x[0], 0, p.nwell_x[1], p.height)
    return paint


def strap_rows(t, s, rows):
    """Rows that a strap sits under: the fewest that keep every N+ diffusion within LU.b of a substrate tap.

    The end straps meet the BL edge of a tile. An inner strap goes under an odd
    row, where the tiles meet it with their BLB edge, so that BL and BLB each
    get two contacts that no neighbour shares.
    """
    def reach(group):
        return group * t.height // 2 + CONTACT_END + s.tap_low

    for count in range(1, rows + 1):
        starts = [0] + [i * rows // count - (i * rows // count + 1) % 2 for i in range(1, count)]
        groups = [b - a for a, b in zip(starts, starts[1:] + [rows])]
        if all(reach(group) <= r.LU_b for group in groups) and (count == 1 or min(groups) > 0):
            return starts
    raise LayoutError(f"no strap spacing keeps a {t.height * r.GRID_UM:.3f} um tile within LU.b")


def column_stack(t, s, p, rows):
    """Straps, tiles and the precharge set from the bottom up, without rails or labels."""
    starts = strap_rows(t, s, rows)
    paint = Paint()
    y = 0
    wl_tracks = []
    for row in range(rows):
        if row in starts:
            paint.rects += strap_paint(t, s, y).rects
            y += s.height
        flip = row % 2 == 1
        paint.rects += tile_paint(t, y, flip).rects
        wl_tracks.append(y + t.height // 2)
        y += t.height
    paint.rects += strap_paint(t, s, y).rects
    y += s.height
    paint.rects += precharge_paint(t, p, y).rects
    return paint, {"tile": t, "strap": s, "precharge": p, "straps": starts + [rows], "wl_tracks": wl_tracks,
                   "top": y, "height": y + p.height}


def rail_ends(t, p, top):
    """Upper end of each rail: VSS at the last strap, BL and BLB at their precharge vias, VDD at the precharge tap."""
    return {"VSS": top, "BL": top + p.route + HALF_VIA, "BLB": top + p.route + HALF_VIA,
            "VDD": top + (p.tap_low + p.tap_high) // 2 + HALF_VIA}


def column_paint(bitcell_cell, precharge_cell, rows):
    """The column with rails and labels."""
    t = Tile(bitcell_cell)
    p = Precharge(precharge_cell, t)
    paint, info = column_stack(t, Strap(t), p, rows)
    top = info["top"]
    xs = rail_xs(t)
    ends = rail_ends(t, p, top)
    for x, net in zip(xs, RAIL_NETS):
        paint.rect("m3", x - HALF_VIA, 0, x + HALF_VIA, ends[net])

    # ports
    labelled = set()
    for x, net in zip(xs, RAIL_NETS):
        if net not in labelled:
            paint.label(net, "metal3", x - 16, 4, x + 16, 36)
            labelled.add(net)
    for row, track in enumerate(info["wl_tracks"]):
        paint.label(f"WL{row}", "metal2", t.xc - 16, track - 16, t.xc + 16, track + 16)
    paint.label("PCB", "metal1", p.pcb_x - 16, top + p.bar_y - 16, p.pcb_x + 16, top + p.bar_y + 16)
    return paint, info


def bitcell_paint(cell):
    t = Tile(cell)
    paint = tile_paint(t)
    xs = rail_xs(t)
    for x, net in zip(xs, RAIL_NETS):
        paint.rect("m3", x - HALF_VIA, -PAD_SHORT, x + HALF_VIA, t.height + PAD_SHORT)
    for x, net in zip(xs[:3] + xs[4:5], ("VSS", "BL", "VDD", "BLB")):
        paint.label(net, "metal3", x - 16, t.height // 2 + 30, x + 16, t.height // 2 + 62)
    paint.label("WL", "metal2", t.xc - 16, t.height // 2 - 16, t.xc + 16, t.height // 2 + 16)
    return paint, {"tile": t}


def precharge_cell_paint(cell):
    t = Tile(cells.bitcell())
    p = Precharge(cell, t)
    paint = precharge_paint(t, p, 0)
    for x in (t.bl_rail, t.width - t.bl_rail):
        paint.rect("m3", x - HALF_VIA, 0, x + HALF_VIA, p.route + HALF_VIA)
    for x in (t.xp, t.width - t.xp):
        paint.rect("m3", x - HALF_VIA, 0, x + HALF_VIA, (p.tap_low + p.tap_high) // 2 + HALF_VIA)
    paint.label("BL", "metal3", t.bl_rail - 16, 4, t.bl_rail + 16, 36)
    paint.label("BLB", "metal3", t.width - t.bl_rail - 16, 4, t.width - t.bl_rail + 16, 36)
    paint.label("VDD", "metal3", t.xp - 16, 4, t.xp + 16, 36)
    paint.label("PCB", "metal1", p.pcb_x - 16, p.bar_y - 16, p.pcb_x + 16, p.bar_y + 16)
    return paint, {"tile": t, "precharge": p, "height": p.height}


def build(name):
    """Paint and geometry of lp_bitcell, lp_bl_precharge or lp_columnN."""
    cell = cells.get(name)
    if name == "lp_bitcell":
        return cell, *bitcell_paint(cell)
    if name == "lp_bl_precharge":
        return cell, *precharge_cell_paint(cell)
    rows = sum(1 for port in cell.ports if port.name.startswith("WL"))
    return cell, *column_paint(cells.bitcell(), cells.precharge(), rows)


def size_lines(name, paint, info):
    """Tile pitch and cell size for the build log."""
    um = r.GRID_UM
    x1, y1, x2, y2 = paint.bbox()
    t = info["tile"]
    lines = [f"{name}: {(x2 - x1) * um:.3f} um by {(y2 - y1) * um:.3f} um, {(x2 - x1) * (y2 - y1) * um * um:.1f} um2",
             f"  tile pitch: {t.width * um:.3f} um (x) by {t.height * um:.3f} um (y), "
             f"{t.width * t.height * um * um:.3f} um2 a bit"]
    if "strap" in info:
        lines.append(f"  strap rows: {info['strap'].height * um:.3f} um high, under rows "
                     f"{', '.join(str(row) for row in info['straps'][:-1])} and over row {info['straps'][-1] - 1}")
    if "precharge" in info:
        p = info["precharge"]
        lines.append(f"  precharge set: {p.height * um:.3f} um high, strip {p.w * um:.2f} um")
    return lines


def main(argv=None):
    return writer_main("column_layout", "write the Magic Tcl of the bitcell, precharge or column", build, size_lines, argv)


if __name__ == "__main__":
    sys.exit(main())
