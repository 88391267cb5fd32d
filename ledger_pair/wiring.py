"""Wiring capacitance of a net, predicted from the painted floorplan and the kit's extraction values."""

import os
import re
from collections import defaultdict
from pathlib import Path

from . import rules as r

# Magic layer of each painted layer, and the layers that a cut joins
METALS = ("poly", "m1", "m2", "m3", "m4")
CUTS = {"pc": ("poly", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}
DIFFUSION = ("ndiff", "pdiff")
TECH_LAYER = {"poly": "allpoly", "m1": "allm1", "m2": "allm2", "m3": "allm3", "m4": "allm4"}
LABEL_LAYER = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "poly": "poly"}


class WiringError(ValueError):
    pass


def extraction_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set, so the kit's extraction values cannot be read")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def read_caps(path=None):
    """Area (aF/um2) and perimeter (aF/um) capacitance to substrate of each layer, from Magic's extraction rules."""
    path = Path(path) if path else extraction_tech()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"cannot read {path}: {error}") from None
    # the nominal values come under 'variants ()', before the corner variants
    sections = re.split(r"^\s*variants\s+(.*?)\s*$", text, flags=re.MULTILINE)
    nominal = [sections[index + 1] for index in range(1, len(sections), 2) if sections[index] == "()"]
    if len(nominal) != 1:
        raise WiringError(f"{path}: expected one 'variants ()' section of nominal capacitances, found {len(nominal)}")
    text = nominal[0]
    caps = {}
    for layer, tech in TECH_LAYER.items():
        values = []
        for key in ("defaultareacap", "defaultperimeter"):
            found = re.findall(rf"^\s*{key}\s+{tech}\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise WiringError(f"{path}: expected one '{key} {tech}' line, found {len(found)}")
            try:
                values.append(float(found[0]))
            except ValueError:
                raise WiringError(f"{path}: '{key} {tech}' has {found[0]!r}, not a number") from None
        caps[layer] = tuple(values)
    for layer, tech in TECH_LAYER.items():
        found = re.findall(rf"^\s*defaultsidewall\s+{tech}\s+\S+\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise WiringError(f"{path}: expected one 'defaultsidewall {tech}' line, found {len(found)}")
        caps["sidewall", layer] = tuple(float(value) for value in found[0])
        for lower, lower_tech in TECH_LAYER.items():
            found = re.findall(rf"^\s*defaultoverlap\s+{tech}\s+\S+\s+{lower_tech}\s+\S+\s+(\S+)\s*$", text,
                               re.MULTILINE)
            if len(found) > 1:
                raise WiringError(f"{path}: more than one 'defaultoverlap {tech} ... {lower_tech}' line")
            if found:
                caps["overlap", layer, lower] = float(found[0])
    return caps


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def net_pieces(paint, label):
    """Rectangles of every metal and poly layer connected to the label, by layer."""
    labels = [entry for entry in paint.labels if entry[0] == label]
    if len(labels) != 1:
        raise WiringError(f"expected one label {label}, found {len(labels)}")
    _, layer, x1, y1, x2, y2 = labels[0]
    start_layer = LABEL_LAYER.get(layer)
    rects = [(kind, rect) for kind, *rect in paint.rects if kind in METALS or kind in CUTS]
    centre = ((x1 + x2) // 2, (y1 + y2) // 2)
    seeds = [index for index, (kind, rect) in enumerate(rects)
             if kind == start_layer and rect[0] <= centre[0] <= rect[2] and rect[1] <= centre[1] <= rect[3]]
    if not seeds:
        raise WiringError(f"label {label} sits on no {layer} shape")

    by_layer = defaultdict(list)
    for index, (kind, rect) in enumerate(rects):
        by_layer[kind].append(index)
    seen, todo = set(seeds), list(seeds)
    while todo:
        index = todo.pop()
        kind, rect = rects[index]
        neighbours = [kind] if kind in METALS else list(CUTS[kind])
        if kind in METALS:
            neighbours += [cut for cut, joined in CUTS.items() if kind in joined]
        for other_kind in neighbours:
            for other in by_layer[other_kind]:
                if other not in seen and touch(rect, rects[other][1]):
                    seen.add(other)
                    todo.append(other)
    pieces = defaultdict(list)
    for index in seen:
        kind, rect = rects[index]
        if kind in METALS:
            pieces[kind].append(rect)
    return pieces


def grid_cells(rects, holes=()):
    """The union of rects less the union of holes on the grid of their edges: xs, ys and the filled cells."""
    xs = sorted({v for rect in list(rects) + list(holes) for v in (rect[0], rect[2])})
    ys = sorted({v for rect in list(rects) + list(holes) for v in (rect[1], rect[3])})
    inside = {}
    for i in range(len(xs) - 1):
        cx = (xs[i] + xs[i + 1]) / 2
        for j in range(len(ys) - 1):
            cy = (ys[j] + ys[j + 1]) / 2
            covered = any(a[0] <= cx <= a[2] and a[1] <= cy <= a[3] for a in rects)
            inside[i, j] = covered and not any(h[0] <= cx <= h[2] and h[1] <= cy <= h[3] for h in holes)
    return xs, ys, inside


def area_and_perimeter(rects, holes=()):
    """Area and outline length (grid units) of the union of rects, less the union of holes."""
    xs, ys, inside = grid_cells(rects, holes)
    area = perimeter = 0
    for (i, j), filled in inside.items():
        if not filled:
            continue
        width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
        area += width * height
        perimeter += (not inside.get((i - 1, j), False)) * height + (not inside.get((i + 1, j), False)) * height
        perimeter += (not inside.get((i, j - 1), False)) * width + (not inside.get((i, j + 1), False)) * width
    return area, perimeter


def cells_of(rects, holes=()):
    """The union of rects less the union of holes, as disjoint rectangles."""
    xs, ys, inside = grid_cells(rects, holes)
    return [(xs[i], ys[j], xs[i + 1], ys[j + 1]) for (i, j), filled in inside.items() if filled]


def overlap_area(a, b):
    return max(0, min(a[2], b[2]) - max(a[0], b[0])) * max(0, min(a[3], b[3]) - max(a[1], b[1]))


def facing(a, b):
    """Separation and facing length of two disjoint rectangles side by side, or None."""
    along_x = min(a[2], b[2]) - max(a[0], b[0])
    along_y = min(a[3], b[3]) - max(a[1], b[1])
    if along_x > 0 and along_y <= 0:
        return max(a[1] - b[3], b[1] - a[3]), along_x
    if along_y > 0 and along_x <= 0:
        return max(a[0] - b[2], b[0] - a[2]), along_y
    return None


# Magic's sidehalo in the kit's extraction rules
SIDEWALL_RANGE_UM = 8.0


def nearest_facing(cell, shapes):
    """For each side of cell, the nearest shape that faces it: (separation, facing length) or None."""
    best = {}
    for shape in shapes:
        face = facing(cell, shape)
        if face is None:
            continue
        if min(cell[2], shape[2]) - max(cell[0], shape[0]) > 0:
            side = "up" if shape[1] >= cell[3] else "down"
        else:
            side = "right" if shape[0] >= cell[2] else "left"
        if side not in best or face[0] < best[side][0][0]:
            best[side] = (face, shape)
    return best


def coupling_ff(paint, pieces, caps):
    """Overlap capacitance to other shapes above and below, and sidewall capacitance to the nearest
    facing shape on each side of every piece, in fF."""
    own = {layer: cells_of(rects) for layer, rects in pieces.items()}
    others = defaultdict(list)
    for kind, *rect in paint.rects:
        if kind in METALS and not any(touch(rect, piece) for piece in pieces.get(kind, [])):
            others[kind].append(tuple(rect))
    total = 0.0
    for layer, cells in own.items():
        for other_layer, found in others.items():
            upper_lower = ("overlap", layer, other_layer) if METALS.index(layer) > METALS.index(other_layer) \
                else ("overlap", other_layer, layer)
            if other_layer != layer and upper_lower in caps:
                area = sum(overlap_area(a, b) for a in cells for b in found)
                total += area * r.GRID_UM ** 2 * caps[upper_lower]
        side_cap, offset = caps["sidewall", layer]
        shapes = cells + others.get(layer, [])
        for a in cells:
            nearest = nearest_facing(a, [shape for shape in shapes if shape != a])
            for (separation, length), shape in nearest.values():
                if separation <= 0 or shape in cells:
                    continue
                if separation * r.GRID_UM <= SIDEWALL_RANGE_UM:
                    total += length * r.GRID_UM * side_cap / (separation * r.GRID_UM + offset)
    return total / 1000.0


def wiring_ff(paint, label, caps=None):
    """Wiring of one net in fF: its metal, and its poly outside the diffusion, to substrate, plus its
    overlap and sidewall coupling to every other shape."""
    caps = caps or read_caps()
    pieces = net_pieces(paint, label)
    diffusion = [tuple(rect) for kind, *rect in paint.rects if kind in DIFFUSION]
    total = 0.0
    for layer, rects in pieces.items():
        holes = [d for d in diffusion if any(touch(d, rect) for rect in rects)] if layer == "poly" else []
        area, perimeter = area_and_perimeter(rects, holes)
        area_cap, perimeter_cap = caps[layer]
        total += area * r.GRID_UM ** 2 * area_cap + perimeter * r.GRID_UM * perimeter_cap
    return total / 1000.0 + coupling_ff(paint, pieces, caps)
