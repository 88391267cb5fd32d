"""Floorplan of the sense amplifiers: two PMOS rows in one NWell over two NMOS rows, inside a p+ ring."""

import argparse
import os
import sys

from . import cells
from . import rules as r
from .layout import (PITCH, VIA_DRAWN, TRACK_CLEAR, TRACK_PITCH, LayoutError, Paint, Row, common_centroid_pair,
                     finger_row, footer, guard_ring, paint_row, tap_strip, via_stack, write_tcl)

ROW_GAP = 300           # N row Activ to P row Activ across the NWell edge
RING_CLEAR = 100        # anything drawn to the inside of the ring
TAP_H = 72
JUMPER_W = 40
MIN_TRACK = 160


def floorplan(cell):
    device = cell.device
    quad_p = common_centroid_pair(device("mp0"), device("mp2"))
    quad_n = common_centroid_pair(device("mn1"), device("mn3"))
    quad_f = footer(device("mn4"), device("mn5"))
    names = {d.name for d in cell.devices}
    p1 = [finger_row(device("mph"))] + quad_p[0] + [finger_row(device("mp1"))]
    p2 = quad_p[1] + [finger_row(device("mp3"))]
    if "mp4a" in names:
        p1.append(finger_row(device("mp4a")))
        p2.append(finger_row(device("mp4b")))
    p1.append(finger_row(device("mpqb")))
    p2.append(finger_row(device("mpq")))
    n1 = quad_n[0] + quad_f[0] + [finger_row(device("mnqb"))]
    n2 = quad_n[1] + quad_f[1] + [finger_row(device("mnq"))]
    return Row(p1, -1), Row(p2, +1), Row(n1, -1), Row(n2, +1)


def build(cell):
    """Paint of the whole cell."""
    paint = Paint()
    p1, p2, n1, n2 = floorplan(cell)

    # channel B between the NMOS rows, channel A between the PMOS rows
    halves = {}
    n2.edge = 0
    y = n2.edge + TRACK_CLEAR
    halves["n2"] = {}
    for net in n2.nets():
        halves["n2"][net] = y
        y += TRACK_PITCH
    y += TRACK_PITCH
    halves["n1"] = {}
    for net in n1.nets():
        halves["n1"][net] = y
        y += TRACK_PITCH
    n1.edge = y - TRACK_PITCH + TRACK_CLEAR
    n1_top = n1.edge + n1.depth()
    p2_far = n1_top + ROW_GAP
    p2.edge = p2_far + p2.depth()
    y = p2.edge + TRACK_CLEAR
    halves["p2"] = {}
    for net in p2.nets():
        halves["p2"][net] = y
        y += TRACK_PITCH
    y += TRACK_PITCH
    halves["p1"] = {}
    for net in p1.nets():
        halves["p1"][net] = y
        y += TRACK_PITCH
    p1.edge = y - TRACK_PITCH + TRACK_CLEAR
    p1_top = p1.edge + p1.depth()

    via_xs = {}
    for key, row in (("p1", p1), ("p2", p2), ("n1", n1), ("n2", n2)):
        paint_row(paint, row, halves[key])
        for strip, xs in zip(row.strips, row.column_positions()):
            for column, x in zip(strip.columns, xs):
                via_xs.setdefault((key, column.net), []).append(x)

    right = max(row.x0 + row.width() for row in (p1, p2, n1, n2))
    tap_y1 = p1_top + r.Gat_c + 120
    tap_y2 = tap_y1 + TAP_H

    # nets that meet in more than one place get a Metal3 jumper
    places = {}
    for key in halves:
        for net in halves[key]:
            places.setdefault(net, []).append(key)
    places.setdefault("VDD", []).append("tap")
    places.setdefault("VSS", []).append("ring")
    jumper_x = {}
    x = right + 2 * PITCH
    for net in cells.SA_PORTS_ORDER + sorted(set(places) - set(cells.SA_PORTS_ORDER)):
        if net in places and len(places[net]) > 1:
            jumper_x[net] = x
            x += PITCH
    jumper_right = x

    for key in halves:
        for net, ty in halves[key].items():
            xs = via_xs[(key, net)]
            x1 = min(xs) - r.V1_a // 2 - r.Mn_c1
            x2 = max(xs) + r.V1_a // 2 + r.Mn_c1
            if net in jumper_x:
                x2 = jumper_x[net] + r.Vn_a // 2 + r.Mn_c1
            x2 = max(x2, x1 + MIN_TRACK)
            paint.rect("m2", x1, ty - r.Mn_a // 2, x2, ty + r.Mn_a // 2)

    # NWell over both PMOS rows and the tap
    nwell = (-r.NW_c - 60, p2_far - r.Gat_c - 60, jumper_right + r.NW_e, tap_y2 + r.NW_e + 20)
    paint.rect("nwell", *nwell)
    tap_strip(paint, "nsd", -r.NW_c, tap_y1, jumper_right, tap_y2)

    # ring around all that is drawn
    x1, y1, x2, y2 = paint.bbox()
    box = (x1 - RING_CLEAR, y1 - RING_CLEAR, x2 + RING_CLEAR, y2 + RING_CLEAR)
    outer = guard_ring(paint, box)
    ring_y = (outer[1] + box[1]) // 2
    tap_mid = (tap_y1 + tap_y2) // 2

    for net, jx in jumper_x.items():
        ys = [halves[key][net] for key in places[net] if key in halves]
        if "tap" in places[net]:
            ys.append(tap_mid)
            via_stack(paint, jx, tap_mid)
        if "ring" in places[net]:
            ys.append(ring_y)
            via_stack(paint, jx, ring_y)
        for ty in ys:
            paint.rect("via2", jx - VIA_DRAWN // 2, ty - VIA_DRAWN // 2, jx + VIA_DRAWN // 2, ty + VIA_DRAWN // 2)
        paint.rect("m3", jx - JUMPER_W // 2, min(ys) - r.Vn_a // 2 - r.Mn_c1, jx + JUMPER_W // 2,
                   max(ys) + r.Vn_a // 2 + r.Mn_c1)

    # port labels on the jumper, or on the only track; the latch nodes are
    # labelled too, so that a bench can probe them in a patched layout
    for port in cells.SA_PORTS_ORDER + cells.PROBED_NETS:
        if port in jumper_x:
            jx = jumper_x[port]
            ys = [halves[key][port] for key in places[port] if key in halves]
            ly = ys[0] + TRACK_PITCH // 2 if ys else tap_mid
            if ys and len(ys) > 1:
                ly = (ys[0] + ys[1]) // 2
            paint.label(port, "metal3", jx - JUMPER_W // 2, ly - 20, jx + JUMPER_W // 2, ly + 20)
        elif port in places:
            key = places[port][0]
            ty = halves[key][port]
            lx = min(via_xs[(key, port)])
            paint.label(port, "metal2", lx - 19, ty - 19, lx + 19, ty + 19)
        else:
            raise LayoutError(f"port {port} of {cell.name} reaches no device")
    return paint


def area_um2(paint):
    x1, y1, x2, y2 = paint.bbox()
    return (x2 - x1) * (y2 - y1) * r.GRID_UM ** 2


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
    print(f"{cell.name}: {len(paint.rects)} rectangles, {area_um2(paint):.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
