"""Guard-ring check of the cells that must sit inside a p+ ring."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .circuit import MODELS as MOS_MODELS
from .spice import logical_lines, mos_instance, value_of

try:
    import klayout.db as db
except ImportError:
    import pya as db

RING_CELLS = ["lp_sa_deq", "lp_sa_conv"]

# longest stretch of ring centreline allowed between two contacts
MAX_CONTACT_RUN_UM = 1.0

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

COUNT = re.compile(r"[1-9]\d*")


class GuardRingError(Exception):
    """An input that the check cannot read."""


class RingShapeError(ValueError):
    """A closed ring whose outline the contact walk cannot follow."""


@dataclass
class Report:
    cell: str
    problems: list = field(default_factory=list)
    gates: int = 0
    gates_inside: int = 0
    schematic_gates: int = 0


# schematic side

def looks_like_mos(tokens):
    if tokens[0][:1] in ("m", "M"):
        return True
    return any(re.search(r"sg13_\w*mos", token, re.IGNORECASE) for token in tokens)


def mos_gates(tokens, netlist, number):
    """Gate count (ng times m) of one MOS instance line."""
    where = f"{netlist} line {number}"
    _, _, parameters = mos_instance(tokens, where, MOS_MODELS, GuardRingError)

    for name in ("w", "l", "ng"):
        if name not in parameters:
            raise GuardRingError(f"{where}: {tokens[0]} has no {name}=")
    for name in ("w", "l"):
        if value_of(parameters[name]) is None:
            raise GuardRingError(f"{where}: {tokens[0]} has {name}={parameters[name]}, not a number")
    for name in ("ng", "m"):
        if name in parameters and not COUNT.fullmatch(parameters[name]):
            raise GuardRingError(f"{where}: {tokens[0]} has {name}={parameters[name]}, not a positive integer")

    return int(parameters["ng"]) * int(parameters.get("m", "1"))


def schematic_gate_count(netlist_path, cell_name):
    """Sum of ng * m over the MOS instances of one subcircuit."""
    netlist = Path(netlist_path)
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GuardRingError(f"cannot read netlist {netlist}: {error}") from None

    total = 0
    inside = False
    found = False
    for number, line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside:
                raise GuardRingError(f"{netlist} line {number}: .subckt inside .subckt {cell_name}")
            inside = len(tokens) > 1 and tokens[1].lower() == cell_name.lower()
            found = found or inside
        elif keyword == ".ends":
            if inside:
                return total
        elif inside and looks_like_mos(tokens):
            total += mos_gates(tokens, netlist, number)

    if not found:
        raise GuardRingError(f"netlist {netlist} has no .subckt {cell_name}")
    raise GuardRingError(f"netlist {netlist}: .subckt {cell_name} has no .ends")


# layout side

def read_cell(gds_path, cell_name):
    gds = Path(gds_path)
    if not gds.is_file():
        raise GuardRingError(f"layout {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise GuardRingError(f"cannot read layout {gds}: {reason}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise GuardRingError(f"layout {gds} has no cell {cell_name} (top cells: {tops})")
    return layout, cell


def flat_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def pick_ring(taps, gates):
    """The p+ loop that encloses the most gates, or None when no p+ shape is closed."""
    best = None
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        enclosed = gates.inside(db.Region(polygon).holes()).count()
        score = (enclosed, polygon.area())
        if best is None or score > best[0]:
            best = (score, polygon)
    return None if best is None else best[1]


# contact walk

def counter_clockwise(points):
    area = sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(points, points[1:] + points[:1]))
    return points if area > 0 else points[::-1]


def heading(start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    if dx and dy:
        raise RingShapeError("the ring is not rectilinear")
    return (dx > 0) - (dx < 0), (dy > 0) - (dy < 0)


def ring_sides(ring):
    """Centreline of a rectilinear ring as (start, end, band) per side.

    Each corner of the outer outline is paired with the matching corner of the
    hole, and the centreline corner is their midpoint. The band is the box
    between the two parallel edges, corners included.
    """
    if ring.holes() != 1:
        raise RingShapeError(f"the ring has {ring.holes()} holes")
    outer = counter_clockwise([(p.x, p.y) for p in ring.each_point_hull()])
    inner = counter_clockwise([(p.x, p.y) for p in ring.each_point_hole(0)])
    if len(outer) != len(inner):
        raise RingShapeError(f"the outer edge has {len(outer)} corners and the inner edge {len(inner)}")

    count = len(outer)
    outer_headings = [heading(outer[k], outer[(k + 1) % count]) for k in range(count)]
    best = None
    for shift in range(count):
        rotated = inner[shift:] + inner[:shift]
        if [heading(rotated[k], rotated[(k + 1) % count]) for k in range(count)] != outer_headings:
            continue
        spread = sum(abs(o[0] - i[0]) + abs(o[1] - i[1]) for o, i in zip(outer, rotated))
        if best is None or spread < best[0]:
            best = (spread, rotated)
    if best is None:
        raise RingShapeError("the inner and outer edges of the ring do not run parallel")
    inner = best[1]

    sides = []
    for k in range(count):
        corners = (outer[k], outer[(k + 1) % count], inner[k], inner[(k + 1) % count])
        start = ((outer[k][0] + inner[k][0]) / 2, (outer[k][1] + inner[k][1]) / 2)
        end = ((corners[1][0] + corners[3][0]) / 2, (corners[1][1] + corners[3][1]) / 2)
        xs = [corner[0] for corner in corners]
        ys = [corner[1] for corner in corners]
        sides.append((start, end, (min(xs), min(ys), max(xs), max(ys))))

    centreline = db.Edges([db.Edge(round(s[0]), round(s[1]), round(e[0]), round(e[1])) for s, e, _ in sides])
    if centreline.inside_part(db.Region(ring)).length() < centreline.length() - count:
        raise RingShapeError("the centreline of the ring leaves the ring")
    return sides


def covered_stretches(sides, contacts):
    """Stretches of the centreline, as loop positions, that lie across a contact."""
    covered = []
    offset = 0.0
    for start, end, band in sides:
        axis = 0 if start[1] == end[1] else 1
        low, high = sorted((start[axis], end[axis]))
        forward = start[axis] <= end[axis]
        for box in contacts:
            if box.left >= band[2] or box.right <= band[0] or box.bottom >= band[3] or box.top <= band[1]:
                continue

            # a contact beyond the end of a side (in the corner) still marks that end
            first, last = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
            first = min(max(first, low), high)
            last = min(max(last, low), high)
            if forward:
                covered.append((offset + first - low, offset + last - low))
            else:
                covered.append((offset + high - last, offset + high - first))
        offset += high - low
    return covered, offset


def open_runs(covered, perimeter):
    """Stretches of the closed loop between covered stretches, as (start, end) positions."""
    if not covered:
        return [(0.0, perimeter)]
    merged = []
    for first, last in sorted(covered):
        if merged and first <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], last)
        else:
            merged.append([first, last])
    runs = [(a[1], b[0]) for a, b in zip(merged, merged[1:])]
    runs.append((merged[-1][1], merged[0][0] + perimeter))
    return [(first, last) for first, last in runs if last > first]


def point_on(sides, position, perimeter):
    position %= perimeter
    for start, end, _ in sides:
        length = abs(end[0] - start[0]) + abs(end[1] - start[1])
        if position <= length:
            fraction = position / length if length else 0.0
            return (start[0] + (end[0] - start[0]) * fraction, start[1] + (end[1] - start[1]) * fraction)
        position -= length
    return sides[-1][1]


# the check

def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(point, dbu):
    return f"({um(point[0], dbu)}, {um(point[1], dbu)})"


def first_location(region, dbu):
    box = next(iter(region.each())).bbox()
    return where((box.center().x, box.center().y), dbu)


def examine(gds_path, netlist_path, cell_name):
    layout, cell = read_cell(gds_path, cell_name)
    report = Report(cell_name)
    report.schematic_gates = schematic_gate_count(netlist_path, cell_name)
    dbu = layout.dbu
    problems = report.problems

    activ = flat_region(layout, cell, ACTIV)
    gates = (flat_region(layout, cell, GATPOLY) & activ).merged()
    taps = ((activ & flat_region(layout, cell, PSD)) - flat_region(layout, cell, NWELL)).merged()
    contacts = flat_region(layout, cell, CONT)
    metal = flat_region(layout, cell, METAL1).merged()

    # gate count against the schematic
    report.gates = gates.count()
    if report.gates != report.schematic_gates:
        problems.append(f"gate count differs: {report.gates} gate regions (GatPoly AND Activ) in the layout, "
                        f"{report.schematic_gates} (sum of ng*m) in the netlist")
    elif report.gates == 0:
        problems.append("no gates in the layout and no MOS in the netlist")

    # closed p+ ring around the gates
    if taps.is_empty():
        problems.append("no p+ ring (Activ AND pSD outside NWell)")
        return report
    ring = pick_ring(taps, gates)
    if ring is None:
        problems.append("p+ ring is not closed (no loop of Activ AND pSD outside NWell, gap in the ring)")
        return report
    ring_region = db.Region(ring)
    hole = ring_region.holes()
    outside = gates.overlapping(gates - hole)
    report.gates_inside = report.gates - outside.count()
    if not outside.is_empty():
        problems.append(f"{outside.count()} of {report.gates} gates outside the p+ ring, "
                        f"first at {first_location(outside, dbu)}")

    # Metal1 strap
    strap = metal & ring_region
    if strap.is_empty():
        problems.append("no Metal1 over the p+ ring")
    elif not (hole - strap.holes()).is_empty():
        problems.append("Metal1 strap over the p+ ring is not closed")
    ring_contacts = contacts.overlapping(ring_region)
    uncovered = ring_contacts.not_inside(metal)
    if not uncovered.is_empty():
        count = uncovered.count()
        problems.append(f"{count} ring contact{'s' if count > 1 else ''} not covered by Metal1, "
                        f"first at {first_location(uncovered, dbu)}")

    # contact runs along the centreline
    try:
        sides = ring_sides(ring)
    except RingShapeError as error:
        problems.append(f"cannot walk the p+ ring for contacts: {error}")
        return report
    pieces = [polygon.bbox() for polygon in (contacts & ring_region).each()]
    covered, perimeter = covered_stretches(sides, pieces)
    if not covered:
        problems.append("no contacts on the p+ ring")
        return report
    for first, last in open_runs(covered, perimeter):
        if (last - first) * dbu > MAX_CONTACT_RUN_UM + dbu / 2:
            problems.append(f"ring runs {um(last - first, dbu)} um without a contact, "
                            f"from {where(point_on(sides, first, perimeter), dbu)} "
                            f"to {where(point_on(sides, last, perimeter), dbu)} (limit {MAX_CONTACT_RUN_UM} um)")
    return report


def check(gds_path, netlist_path, cell_name):
    """Problems found in one cell, empty when it passes. Unreadable input raises GuardRingError."""
    return examine(gds_path, netlist_path, cell_name).problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ledger_pair.guard_ring",
        description="Check that every gate of a cell lies inside a closed, contacted, Metal1-strapped p+ ring.")
    parser.add_argument("--gds", default="build/gds/{cell}.gds", help="layout path, {cell} is replaced")
    parser.add_argument("--netlist", default="build/netlist/{cell}.spice", help="netlist path, {cell} is replaced")
    parser.add_argument("cells", nargs="*", help=f"cells to check (default: {' '.join(RING_CELLS)})")
    args = parser.parse_args(argv)

    failed = False
    passed = []
    for cell in args.cells or RING_CELLS:
        gds = args.gds.replace("{cell}", cell)
        netlist = args.netlist.replace("{cell}", cell)
        try:
            report = examine(gds, netlist, cell)
        except GuardRingError as error:
            print(f"{cell}: error: {error}")
            failed = True
            continue
        for problem in report.problems:
            print(f"{cell}: {problem}")
        if report.problems:
            failed = True
        else:
            passed.append(f"{report.gates_inside} gates inside the ring of {cell}")

    if failed:
        print("guard ring: FAIL")
        return 1
    print(f"guard ring: PASS ({', '.join(passed)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
