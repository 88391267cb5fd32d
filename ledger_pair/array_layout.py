"""lp_array16x2: two columns of tiles, the amplifier of column 0 below them and that of column 1 above (doc/array.md)."""

import sys

from . import cells
from . import rules as r
from . import sa_layout
from .column_layout import HALF_VIA, PAD_LONG, PAD_SHORT, RAIL_NETS, Pen, Precharge, Strap, Tile, column_stack, rail_ends, rail_xs
from .layout import RING_W, LayoutError, Paint, writer_main

# All coordinates are 5 nm grid units, from the lower left corner of column 0's
# lower strap. Column 1 is column 0 mirrored in x, so that the two share the WL
# contacts and VSS rail on their common edge, and its BL lies on the right. An
# amplifier is three column pitches wide, so two cannot sit side by side under
# two columns. Column 0's amplifier sits below the array and column 1's, turned
# half a turn, above it, each centred on its own column, so that BL and BLB of
# each column take jogs of the same length.

GAP = 200          # amplifier ring to the array's edge
SAE_OUT = 80       # SAE riser, left of the lower amplifier's ring
PD_OUT = 200       # PD riser, left of the SAE riser

# amplifier labels that stay, by their name in the array; BL and BLB go, because
# the column rails carry them, and the shared ports are labelled once
def amplifier_names(column):
    names = {"Q": f"DO{column}", "QB": f"DOB{column}"}
    names.update({net: f"{net}_{column}" for net in ("SO", "SOB", "SM", "SMB")})
    if column == 0:
        names.update({net: net for net in ("SAE", "PD", "VDD", "VSS")})
    return names


class Floorplan:
    """Positions of the columns and amplifiers, and the heights of the wiring channels."""

    def __init__(self, bitcell_cell, precharge_cell, amplifier_cell, rows, columns):
        if columns != 2:
            raise LayoutError(f"lp_array{rows}x{columns}: the floorplan places one amplifier below and one above "
                              f"the columns, so it draws exactly 2 columns, got {columns}")
        self.t = Tile(bitcell_cell)
        self.s = Strap(self.t)
        self.p = Precharge(precharge_cell, self.t)
        self.g = sa_layout.Geometry(amplifier_cell)
        if not self.g.bl_pin:
            raise LayoutError(f"{amplifier_cell.name}: mp1 has {amplifier_cell.device('mp1').ng} fingers, which put "
                              f"the BL contact between two SO contacts, so the amplifier has no BL pin for a column")
        self.amplifier = sa_layout.build(amplifier_cell)
        self.column, self.info = column_stack(self.t, self.s, self.p, rows)
        t, g = self.t, self.g
        height = self.info["height"]

        self.width = columns * t.width
        self.centre_x = [column * t.width + t.width // 2 for column in range(columns)]
        self.centre_y = [-GAP - g.edge_y, height + GAP + g.edge_y]
        # column 1's amplifier is turned half a turn
        self.sense = [1, -1]
        self.jog_y = [-GAP // 2, height + GAP // 2]
        self.sae_x = self.centre_x[0] - g.edge_x - SAE_OUT
        self.pd_x = self.sae_x - PD_OUT + SAE_OUT

    def local(self, column, x, y):
        """Global point of a point given in amplifier coordinates."""
        return self.centre_x[column] + self.sense[column] * x, self.centre_y[column] + self.sense[column] * y

    def column_x(self, column, x):
        """Global x of a point given in column 0's coordinates."""
        return x if column == 0 else 2 * self.t.width - x


def bitline_jogs(pen, plan, column):
    """BL and BLB from the amplifier's pins across the channel to the column's rails."""
    t, g = plan.t, plan.g
    jog = plan.jog_y[column]
    for pin_x, rail_x in ((g.bl_pin_x, t.bl_rail), (-g.bl_pin_x, t.width - t.bl_rail)):
        x, edge = plan.local(column, pin_x, g.edge_y)
        rail = plan.column_x(column, rail_x)
        pen.rect("m3", x - HALF_VIA, min(edge, jog), x + HALF_VIA, max(edge, jog))
        pen.via((3, 3), x, jog, upright=True)
        pen.via((3, 3), rail, jog, upright=True)
        pen.rect("m4", min(x, rail) - HALF_VIA, jog - HALF_VIA, max(x, rail) + HALF_VIA, jog + HALF_VIA)


def rails(pen, plan):
    """Column rails: bitlines to their jogs, VDD and VSS through both amplifiers' supplies."""
    t, g, p = plan.t, plan.g, plan.p
    ends = rail_ends(t, p, plan.info["top"])
    # the via stack's Metal2 pad keeps Mn.b from the PD bus below the VDD strip
    vdd_y = max((g.tap[0] + g.tap[1]) // 2, g.pd_pad + PAD_SHORT + r.Mn_b + PAD_LONG)
    if vdd_y + PAD_SHORT > g.tap[1]:
        raise LayoutError("the VDD strip of the amplifier is too close to its PD bus for a via stack")
    vss_y = g.ring_inner_y + RING_W // 2
    supply_y = {"VDD": vdd_y, "VSS": vss_y}
    drawn = set()
    for column in range(2):
        for rail_x, net in zip(rail_xs(t), RAIL_NETS):
            x = plan.column_x(column, rail_x)
            if (x, net) in drawn:
                continue
            drawn.add((x, net))
            if net in ("BL", "BLB"):
                low, high = (plan.jog_y[0], ends[net]) if column == 0 else (0, plan.jog_y[1])
            else:
                low = plan.local(0, 0, supply_y[net])[1]
                high = plan.local(1, 0, supply_y[net])[1]
                for amplifier in range(2):
                    reach = abs(x - plan.centre_x[amplifier]) + 29
                    if reach > (g.tap_x if net == "VDD" else g.edge_x):
                        raise LayoutError(f"{net} rail at x = {x * r.GRID_UM:.3f} um misses amplifier "
                                          f"{amplifier}'s {net} strip")
                    pen.via((1, 2), x, plan.local(amplifier, 0, supply_y[net])[1])
            pen.rect("m3", x - HALF_VIA, low, x + HALF_VIA, high)


def shared_inputs(pen, plan):
    """SAE and PD from the lower amplifier's left side up to the upper one's."""
    g = plan.g
    for pin_y, riser_x, layer, levels in ((g.sae_pin_y, plan.sae_x, "m3", (3, 3)),
                                          (g.pd_pad, plan.pd_x, "m2", (2, 3))):
        ends = []
        for amplifier in range(2):
            edge_x, y = plan.local(amplifier, -plan.sense[amplifier] * g.edge_x, pin_y)
            pen.rect(layer, riser_x - HALF_VIA, y - HALF_VIA, edge_x, y + HALF_VIA)
            pen.via(levels, riser_x, y, upright=True)
            ends.append(y)
        pen.rect("m4", riser_x - HALF_VIA, ends[0], riser_x + HALF_VIA, ends[1])


def array_paint(bitcell_cell, precharge_cell, amplifier_cell, rows, columns):
    plan = Floorplan(bitcell_cell, precharge_cell, amplifier_cell, rows, columns)
    t, p = plan.t, plan.p
    top = plan.info["top"]
    paint = Paint()
    for column in range(columns):
        paint.rects += plan.column.placed(plan.column_x(column, 0), 0, mirror_x=column == 1).rects
        turn = column == 1
        placed = plan.amplifier.placed(plan.centre_x[column], plan.centre_y[column], mirror_x=turn, mirror_y=turn)
        paint.rects += placed.rects
        names = amplifier_names(column)
        paint.labels += [(names[text], *rest) for text, *rest in placed.labels if text in names]
    pen = Pen(paint)
    for column in range(columns):
        bitline_jogs(pen, plan, column)
    rails(pen, plan)
    shared_inputs(pen, plan)

    # PCB of both precharge sets in Metal2
    pcb = [plan.column_x(column, p.pcb_x) for column in range(columns)]
    for x in pcb:
        pen.via((1, 1), x, top + p.bar_y)
    paint.rect("m2", pcb[0], top + p.bar_y - HALF_VIA, pcb[-1], top + p.bar_y + HALF_VIA)

    # ports of the array
    for column in range(columns):
        for x, net in ((t.bl_rail, "BL"), (t.width - t.bl_rail, "BLB")):
            x = plan.column_x(column, x)
            paint.label(f"{net}{column}", "metal3", x - 16, 4, x + 16, 36)
    for row, track in enumerate(plan.info["wl_tracks"]):
        paint.label(f"WL{row}", "metal2", t.xc - 16, track - 16, t.xc + 16, track + 16)
    paint.label("PCB", "metal1", pcb[0] - 16, top + p.bar_y - 16, pcb[0] + 16, top + p.bar_y + 16)
    info = dict(plan.info, plan=plan)
    return paint, info


def build(name):
    cell = cells.get(name)
    rows = sum(1 for port in cell.ports if port.name.startswith("WL"))
    columns = sum(1 for port in cell.ports if port.name.startswith("DOB"))
    return cell, *array_paint(cells.bitcell(), cells.precharge(), cells.sense_amp("lp_sa_deq"), rows, columns)


def size_lines(name, paint, info):
    um = r.GRID_UM
    x1, y1, x2, y2 = paint.bbox()
    plan = info["plan"]
    columns = (plan.width * um, plan.info["height"] * um)
    amplifier = (2 * plan.g.edge_x * um, 2 * plan.g.edge_y * um)
    return [f"{name}: {(x2 - x1) * um:.3f} um by {(y2 - y1) * um:.3f} um, {(x2 - x1) * (y2 - y1) * um * um:.1f} um2",
            f"  columns: {columns[0]:.3f} um by {columns[1]:.3f} um, strap rows under rows "
            f"{', '.join(str(row) for row in info['straps'][:-1])} and over row {info['straps'][-1] - 1}",
            f"  amplifiers: {amplifier[0]:.2f} um by {amplifier[1]:.2f} um, {GAP * um:.2f} um from the columns, "
            f"column 0's below and column 1's above"]


def main(argv=None):
    return writer_main("array_layout", "write the Magic Tcl of the bitcell array", build, size_lines, argv)


if __name__ == "__main__":
    sys.exit(main())
