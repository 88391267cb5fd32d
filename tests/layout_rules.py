"""Our own geometry checks of painted rectangles: spacing, width and area per layer."""

import math
from collections import defaultdict

from ledger_pair import rules as r
from ledger_pair.wiring import area_and_perimeter

SPACING = {"m1": r.M1_b, "m2": r.Mn_b, "m3": r.Mn_b, "m4": r.Mn_b, "poly": r.Gat_b, "active": r.Act_b}
WIDTH = {"m1": r.M1_a, "m2": r.Mn_a, "m3": r.Mn_a, "m4": r.Mn_a, "poly": r.Gat_a, "active": r.Act_a}
AREA = {"m1": r.M1_d, "m2": r.Mn_d, "m3": r.Mn_d, "m4": r.Mn_d}
ACTIVE = ("ndiff", "pdiff", "nsd", "psd")


def layer_rects(paint):
    rects = defaultdict(list)
    for layer, x1, y1, x2, y2 in paint.rects:
        rects["active" if layer in ACTIVE else layer].append((x1, y1, x2, y2))
    return rects


def gap(a, b):
    """Euclidean distance between two rectangles, 0 when they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def groups(rects):
    """Index of the connected shape that each rectangle belongs to."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(rects):
        for j in range(i + 1, len(rects)):
            if gap(a, rects[j]) == 0 and min(a[2], rects[j][2]) - max(a[0], rects[j][0]) >= 0 \
                    and min(a[3], rects[j][3]) - max(a[1], rects[j][1]) >= 0:
                parent[find(i)] = find(j)
    return [find(i) for i in range(len(rects))]


def union_area(rects):
    return area_and_perimeter(rects)[0]


def spacing_errors(paint):
    """(layer, rect, rect, distance) for every pair of separate shapes closer than the rule."""
    errors = []
    for layer, rects in layer_rects(paint).items():
        rule = SPACING.get(layer)
        if rule is None:
            continue
        shape = groups(rects)
        for i, a in enumerate(rects):
            for j in range(i + 1, len(rects)):
                if shape[i] != shape[j]:
                    distance = gap(a, rects[j])
                    if distance < rule:
                        errors.append((layer, a, rects[j], distance))
    return errors


def width_errors(paint):
    """Rectangles narrower than their layer's width rule."""
    return [(layer, rect) for layer, rects in layer_rects(paint).items() if layer in WIDTH
            for rect in rects if min(rect[2] - rect[0], rect[3] - rect[1]) < WIDTH[layer]]


def area_errors(paint):
    """Connected metal shapes smaller than their layer's minimum area."""
    errors = []
    for layer, rects in layer_rects(paint).items():
        if layer not in AREA:
            continue
        shape = groups(rects)
        members = defaultdict(list)
        for index, rect in enumerate(rects):
            members[shape[index]].append(rect)
        for pieces in members.values():
            if union_area(pieces) < AREA[layer]:
                errors.append((layer, pieces[0], union_area(pieces)))
    return errors


def contact_gate_errors(paint):
    """Diffusion contacts closer than Cnt.f to a poly shape."""
    polys = [rect[1:] for rect in paint.rects if rect[0] == "poly"]
    return [(rect[1:], poly) for rect in paint.rects if rect[0] in ("ndc", "pdc")
            for poly in polys if gap(rect[1:], poly) < r.Cnt_f]
