"""Layout primitives and the Magic Tcl writer."""

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass, field

from . import rules as r
from .circuit import NMOS

CONTACT_PITCH = r.Cnt_a + r.Cnt_b


class LayoutError(ValueError):
    pass


@dataclass
class Paint:
    """Magic paint commands in grid units, kept in order."""
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def rect(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} rectangle {x1} {y1} {x2} {y2}")
        self.rects.append((layer, x1, y1, x2, y2))

    def label(self, text, layer, x1, y1, x2, y2):
        self.labels.append((text, layer, x1, y1, x2, y2))

    def placed(self, dx, dy, mirror_x=False, mirror_y=False):
        """A copy mirrored about x = 0 and y = 0 as asked, then moved by (dx, dy)."""
        sx, sy = (-1 if mirror_x else 1), (-1 if mirror_y else 1)

        def move(x1, y1, x2, y2):
            (a, b), (c, d) = sorted((sx * x1, sx * x2)), sorted((sy * y1, sy * y2))
            return a + dx, c + dy, b + dx, d + dy

        out = Paint()
        out.rects = [(layer, *move(*box)) for layer, *box in self.rects]
        out.labels = [(text, layer, *move(*box)) for text, layer, *box in self.labels]
        return out

    def bbox(self):
        xs = [v for rect in self.rects for v in (rect[1], rect[3])]
        ys = [v for rect in self.rects for v in (rect[2], rect[4])]
        return min(xs), min(ys), max(xs), max(ys)


@dataclass
class Column:
    kind: str      # "c" contact or "g" gate
    net: str
    device: str


@dataclass
class Strip:
    """One diffusion strip: contact and gate columns, alternating, contacts at both ends."""
    model: str
    width: int
    length: int
    columns: list

    def __post_init__(self):
        kinds = "".join(column.kind for column in self.columns)
        if len(kinds) < 3 or kinds[0] != "c" or kinds[-1] != "c" or "cc" in kinds or "gg" in kinds:
            raise LayoutError(f"strip of {self.devices()}: columns must alternate from contact to contact, got {kinds}")
        if self.width < 2 * r.Cnt_c + r.Cnt_a:
            raise LayoutError(f"strip of {self.devices()}: finger width {self.width * r.GRID_UM:.3f} um holds no contact")

    def devices(self):
        return sorted({column.device for column in self.columns if column.kind == "g"})

    def diffusion_nets(self):
        return sorted({column.net for column in self.columns if column.kind == "c"})


def _finger_columns(device, fingers, first):
    """Contact and gate columns of one device, starting on diffusion net first."""
    terminals = [device.s, device.d] if first == device.s else [device.d, device.s]
    columns = []
    for finger in range(fingers):
        columns.append(Column("c", terminals[finger % 2], device.name))
        columns.append(Column("g", device.g, device.name))
    columns.append(Column("c", terminals[fingers % 2], device.name))
    return columns


def unit_strip(device, fingers, dummy_gate=None):
    """S-D-S style strip of one device, optionally closed by a dummy at each end."""
    columns = []
    if dummy_gate:
        columns += [Column("c", device.s, device.name + "_d"), Column("g", dummy_gate, device.name + "_d")]
    columns += _finger_columns(device, fingers, device.s)
    if dummy_gate:
        columns += [Column("g", dummy_gate, device.name + "_d"), Column("c", device.s, device.name + "_d")]
    return Strip(device.model, r.um(round(device.finger_w, 3)), r.um(device.l), columns)


def _chain(units):
    """One strip of (device, fingers) units, each joined to the next on a diffusion net they share."""
    first = units[0][0]
    grid = (first.model, r.um(round(first.finger_w, 3)), r.um(first.l))
    for device, _ in units[1:]:
        if (device.model, r.um(round(device.finger_w, 3)), r.um(device.l)) != grid:
            raise LayoutError(f"finger row {'/'.join(d.name for d, _ in units)}: {device.name} differs "
                              f"from {first.name} in model, finger width or length")

    # the first unit ends, where it can, on a net that the second shares
    start = first.s
    if len(units) > 1:
        following = units[1][0]
        for candidate in (first.s, first.d):
            other = first.d if candidate == first.s else first.s
            end = candidate if units[0][1] % 2 == 0 else other
            if end in (following.s, following.d):
                start = candidate
                break

    columns = []
    previous = None
    for device, fingers in units:
        if columns:
            shared = columns[-1].net
            if shared not in (device.s, device.d):
                raise LayoutError(f"finger row: {previous.name} (nets {previous.s}, {previous.d}) ends on {shared}, "
                                  f"which {device.name} (nets {device.s}, {device.d}) does not share")
            columns.pop()
            start = shared
        columns += _finger_columns(device, fingers, start)
        previous = device
    return Strip(*grid, columns)


def finger_row(*devices):
    """Devices side by side in one strip, each joined to the next on a diffusion net they share."""
    if not devices:
        raise LayoutError("finger row of no devices")
    return _chain([(device, device.ng) for device in devices])


def check_own_diffusion(strip, allowed):
    extra = [net for net in strip.diffusion_nets() if net not in allowed]
    if extra:
        raise LayoutError(
            f"diffusion strip of {', '.join(strip.devices())} would be shared by nets "
            f"{', '.join(strip.diffusion_nets())}; a matched pair must not join {', '.join(extra)} "
            f"with {', '.join(sorted(allowed))}")


def common_centroid_pair(a, b, arrangement="cross_quad"):
    """Two matched devices as rows (A B) over (B A), each unit in its own S-D-S diffusion.

    arrangement "abba" asks for the shared-diffusion row A B B A instead, which
    is refused whenever the two devices do not share both diffusion nets.
    """
    if a.model != b.model or a.w != b.w or a.l != b.l or a.ng != b.ng:
        raise LayoutError(f"common-centroid pair {a.name}/{b.name}: devices differ in model or size")
    if a.ng != 4:
        raise LayoutError(f"common-centroid pair {a.name}/{b.name}: needs ng = 4 (two S-D-S units each), got {a.ng}")
    rail = "VSS" if a.model == NMOS else "VDD"
    if arrangement == "abba":
        if {a.s, a.d} != {b.s, b.d}:
            nets = sorted({a.s, a.d, b.s, b.d})
            raise LayoutError(
                f"diffusion strip of {a.name}, {b.name} would be shared by nets {', '.join(nets)}; "
                f"a matched pair must not join {', '.join(sorted({b.s, b.d} - {a.s, a.d}))} "
                f"with {', '.join(sorted({a.s, a.d}))}")
        return [[_chain([(a, 2), (b, 2), (b, 2), (a, 2)])]]
    if arrangement != "cross_quad":
        raise LayoutError(f"common-centroid pair {a.name}/{b.name}: unknown arrangement {arrangement!r}")
    units = {}
    for device in (a, b):
        units[device.name] = [unit_strip(device, 2, rail), unit_strip(device, 2, rail)]
        for strip in units[device.name]:
            check_own_diffusion(strip, {device.s, device.d})
    return [[units[a.name][0], units[b.name][0]], [units[b.name][1], units[a.name][1]]]


def footer(device, partner=None):
    """One NMOS switch, or the matched pair for split sources."""
    if partner is None:
        return [[finger_row(device)]]
    return common_centroid_pair(device, partner)


def tap_strip(paint, kind, x1, y1, x2, y2, inset=0):
    """Contacted tap strip with its Metal1, p+ ("psd") or n+ ("nsd"); contacts keep inset from both ends."""
    paint.rect(kind, x1, y1, x2, y2)
    contact = "psc" if kind == "psd" else "nsc"
    horizontal = (x2 - x1) >= (y2 - y1)
    if min(x2 - x1, y2 - y1) < 2 * r.Cnt_c + r.Cnt_a:
        raise LayoutError(f"{kind} tap strip {x1} {y1} {x2} {y2} holds no contact")
    if horizontal:
        n = (x2 - x1 - 2 * (r.Cnt_c + inset) + r.Cnt_b) // CONTACT_PITCH
        start = x1 + (x2 - x1 - (n * CONTACT_PITCH - r.Cnt_b)) // 2
        cy = (y1 + y2) // 2 - r.Cnt_a // 2
        for i in range(n):
            paint.rect(contact, start + i * CONTACT_PITCH, cy, start + i * CONTACT_PITCH + r.Cnt_a, cy + r.Cnt_a)
    else:
        n = (y2 - y1 - 2 * (r.Cnt_c + inset) + r.Cnt_b) // CONTACT_PITCH
        start = y1 + (y2 - y1 - (n * CONTACT_PITCH - r.Cnt_b)) // 2
        cx = (x1 + x2) // 2 - r.Cnt_a // 2
        for i in range(n):
            paint.rect(contact, cx, start + i * CONTACT_PITCH, cx + r.Cnt_a, start + i * CONTACT_PITCH + r.Cnt_a)
    paint.rect("m1", x1, y1, x2, y2)


RING_W = 72


def guard_ring(paint, box, width=RING_W):
    """Closed, contacted p+ ring strapped in Metal1 around box (x1, y1, x2, y2)."""
    x1, y1, x2, y2 = box
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    tap_strip(paint, "psd", outer[0], outer[1], outer[2], y1)
    tap_strip(paint, "psd", outer[0], y2, outer[2], outer[3])
    # the side contacts keep Cnt.b from the contacts of the top and bottom strips
    inset = r.Cnt_b - (width - r.Cnt_a) // 2
    tap_strip(paint, "psd", outer[0], y1, x1, y2, inset)
    tap_strip(paint, "psd", x2, y1, outer[2], y2, inset)
    return outer


def write_tcl(paint, cell, path):
    """Magic Tcl that paints the cell and saves it; written whole or not at all."""
    lines = [f"# generated by ledger_pair.layout for {cell}", f"load {cell}", "select top cell", "erase *",
             "proc r {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }"]
    for layer, x1, y1, x2, y2 in paint.rects:
        lines.append(f"r {layer} {x1 * r.GRID_UM:.3f} {y1 * r.GRID_UM:.3f} {x2 * r.GRID_UM:.3f} {y2 * r.GRID_UM:.3f}")
    for text, layer, x1, y1, x2, y2 in paint.labels:
        lines.append(f"box {x1 * r.GRID_UM:.3f}um {y1 * r.GRID_UM:.3f}um {x2 * r.GRID_UM:.3f}um {y2 * r.GRID_UM:.3f}um")
        lines.append(f"label {text} c {layer}")
    lines += [f"save {cell}", f"gds write {cell}.gds", "quit -noprompt", ""]
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as out:
            out.write("\n".join(lines))
        os.replace(temporary, path)
    except OSError:
        os.unlink(temporary)
        raise


def writer_main(program, description, build, size_lines, argv=None):
    """Command line of a layout writer: CELL OUTDIR, the Tcl written whole, then the size lines printed."""
    from . import cells

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell")
    parser.add_argument("outdir")
    args = parser.parse_args(argv)
    try:
        cell, paint, info = build(args.cell)
        if not os.path.isdir(args.outdir):
            raise LayoutError(f"output folder {args.outdir} does not exist")
        write_tcl(paint, cell.name, os.path.join(args.outdir, cell.name + ".tcl"))
    except (KeyError, LayoutError, cells.RecordError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for line in size_lines(cell.name, paint, info):
        print(line)
    return 0
