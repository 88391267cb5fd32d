"""Bitline capacitance of lp_column64 by hand: pass-gate drains, precharge drains and the Metal3 line with its
neighbours, at the bias of benches/bitline_cap.sp."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from ledger_pair import column_layout, square_law
from ledger_pair.circuit import NMOS, PMOS
from ledger_pair.rules import GRID_UM
from ledger_pair.wiring import SIDEWALL_RANGE_UM, WiringError, read_caps, wiring_ff

MODEL = "sg13g2_lv_nmos_psp"
EPSILON_0 = 8.8541878128e-12        # F/m

# components of the kit's JUNCAP2 model: zero-bias capacitance, built-in voltage, grading
COMPONENTS = {
    "bottom": ("cjorbot", "vbirbot", "pbot"),
    "sti_edge": ("cjorsti", "vbirsti", "psti"),
    "gate_edge": ("cjorgat", "vbirgat", "pgat"),
}
OVERLAP = ("epsroxo", "toxovo", "lov", "cfrw")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HandError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"{path}: cannot read the {what} ({error})") from None


def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HandError(f"PDK_ROOT is not set, so the kit's {name} cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / name


def model_card(text, path):
    """name -> text of every parameter of the sg13_lv_nmos model card, each exactly once."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.model\s+{MODEL}\s", line.strip(), re.I)]
    if len(starts) != 1:
        raise HandError(f"{path}: {len(starts)} model cards {MODEL}, expected one")
    body = []
    for line in lines[starts[0]:]:
        stripped = line.strip()
        if body and not stripped.startswith("+"):
            if stripped.startswith("*") or not stripped:
                continue
            break
        body.append(stripped.lstrip("+") if body else stripped.split(None, 3)[-1])
    parameters = {}
    for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(body)):
        name = name.lower()
        if name in parameters:
            raise HandError(f"{path}: {MODEL} sets {name} twice")
        parameters[name] = value
    return parameters


def corner_factors(text, library, path):
    """The .param lines of one library of the kit's corner file."""
    found = re.findall(rf"^\s*\.lib\s+{re.escape(library)}\s*$(.*?)^\s*\.endl\s+{re.escape(library)}\s*$", text,
                       re.I | re.M | re.S)
    if len(found) != 1:
        raise HandError(f"{path}: {len(found)} libraries {library}, expected one")
    factors = {}
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", found[0], re.M):
        try:
            factors[name.lower()] = float(value)
        except ValueError:
            raise HandError(f"{path}: {name} = {value!r} in {library} is not a number") from None
    return factors


def evaluate(name, text, factors, pre_layout, path):
    """A parameter of the card: a number, or one of the few expressions the kit writes."""
    where = f"{path}: {MODEL} {name} = {text}"
    if re.fullmatch(NUMBER, text):
        return float(text)
    expression = text.strip("'").strip()
    match = re.fullmatch(rf"({NUMBER})\s*\*\s*(\w+)", expression)
    if match:
        factor = match.group(2).lower()
        if factor not in factors:
            raise HandError(f"{where}: the corner library sets no {factor}")
        return float(match.group(1)) * factors[factor]
    match = re.fullmatch(rf"({NUMBER})\s*-\s*\(\s*\(\s*1\s*-\s*pre_layout\s*\)\s*\*\s*({NUMBER})\s*\)", expression)
    if match:
        return float(match.group(1)) - (1 - pre_layout) * float(match.group(2))
    match = re.fullmatch(rf"({NUMBER})\s*/\s*ng", expression)
    if match:
        return float(match.group(1))
    raise HandError(f"{where}: cannot read this expression")


def kit_parameters(parameters_path, corners_path, library, pre_layout):
    card = model_card(read_text(parameters_path, "kit's model parameters"), parameters_path)
    factors = corner_factors(read_text(corners_path, "kit's corner library"), library, corners_path)
    wanted = [name for names in COMPONENTS.values() for name in names] + list(OVERLAP)
    values = {}
    for name in wanted:
        if name not in card:
            raise HandError(f"{parameters_path}: {MODEL} has no {name}")
        value = evaluate(name, card[name], factors, pre_layout, parameters_path)
        if not math.isfinite(value) or value <= 0:
            raise HandError(f"{parameters_path}: {MODEL} {name} = {card[name]} is not positive")
        values[name] = value

    # with swjuncap = 3 the drain perimeter includes the gate edge, which the model takes out
    if card.get("swjuncap") is None or evaluate("swjuncap", card["swjuncap"], factors, pre_layout,
                                                 parameters_path) != 3:
        raise HandError(f"{parameters_path}: {MODEL} needs swjuncap = 3 for this split of the perimeter, "
                        f"found {card.get('swjuncap')}")
    return values


def junction_ff(kit, lengths, reverse_v):
    """Each component's capacitance at a reverse bias, C = Cj0 (1 + V / Vbi)^-p, in fF."""
    parts = {}
    for component, (zero, built_in, grading) in COMPONENTS.items():
        per_unit = kit[zero] * (1 + reverse_v / kit[built_in]) ** -kit[grading]
        parts[component] = per_unit * lengths[component] * 1e15
    return parts


# drawn geometry

def rail(paint, x):
    """The longest Metal3 shape centred on x, in grid units."""
    found = [tuple(rect) for layer, *rect in paint.rects if layer == "m3" and rect[0] + rect[2] == 2 * x]
    if not found:
        raise HandError(f"no Metal3 rail is centred at x = {x * GRID_UM:.3f} um")
    return max(found, key=lambda rect: rect[3] - rect[1])


def nearest_rails(line, rails):
    """Gap and facing length of the nearest rail on each side of line, of those that run beside it."""
    sides = {}
    for other in rails:
        facing = min(line[3], other[3]) - max(line[1], other[1])
        if facing <= 0:
            continue
        if other[2] <= line[0]:
            side, gap = "left", line[0] - other[2]
        elif other[0] >= line[2]:
            side, gap = "right", other[0] - line[2]
        else:
            raise HandError(f"the Metal3 rail at x = {other[0] * GRID_UM:.3f} to {other[2] * GRID_UM:.3f} um "
                            f"overlaps the bitline")
        if side not in sides or gap < sides[side][0]:
            sides[side] = (gap, facing)
    return [sides[side] for side in ("left", "right") if side in sides]


def drawn(name):
    """Geometry of BL in the drawn column, in um."""
    try:
        cell, paint, info = column_layout.build(name)
    except (KeyError, ValueError) as error:
        raise HandError(f"cannot draw {name}: {error.args[0] if error.args else error}") from None
    if "strap" not in info:
        raise HandError(f"{name} is not a column of tiles")
    tile = info["tile"]

    on_line = [device for device in cell.devices if "BL" in (device.d, device.s)]
    passes = [device for device in on_line if device.model == NMOS]
    precharge = [device for device in on_line if device.model == PMOS]
    if not passes or not precharge:
        raise HandError(f"{name}: BL has {len(passes)} pass gates and {len(precharge)} precharge devices")

    line = rail(paint, tile.bl_rail)
    others = [rail(paint, x) for x in column_layout.rail_xs(tile) if x != tile.bl_rail]
    return {
        "paint": paint,
        "rows": len(passes),
        "drain_width": tile.w_pass * GRID_UM,
        "drain_length": 2 * column_layout.CONTACT_TO_GATE * GRID_UM,
        "wire_length": (line[3] - line[1]) * GRID_UM,
        "wire_width": (line[2] - line[0]) * GRID_UM,
        "neighbours": [(gap * GRID_UM, length * GRID_UM) for gap, length in nearest_rails(line, others)],
        "precharge": [(device.name, device.w, device.finger_w, device.l) for device in precharge],
    }


# parts

def sidewall_ff(caps, neighbours):
    """Magic's sidewall coupling of the Metal3 line to each neighbour, C = length side / (gap + offset), in fF."""
    side, offset = caps["sidewall", "m3"]
    parts = []
    for gap, length in neighbours:
        if gap + offset <= 0:
            raise HandError(f"a Metal3 gap of {gap:g} um is within Magic's sidewall offset of {-offset:g} um")
        # Magic sees no neighbour beyond its sidehalo
        parts.append(length * side / (gap + offset) / 1000 if gap <= SIDEWALL_RANGE_UM else 0.0)
    return parts


def drain_field(bias, vdd):
    """The fit's drain capacitance nearer to a PMOS drain at bias below its bulk: zero bias or the full VDD."""
    return "cd_zero" if bias < vdd / 2 else "cd_reverse"


def precharge_ff(fit, corner, devices, field):
    """Drain capacitance of each precharge device on the line, from the fit per um of width."""
    parts = []
    for name, width, finger, length in devices:
        try:
            fitted = fit.fingers_um(PMOS, corner)
            # wider fingers than the fit's share their end edges over more width, so the widest
            # fitted finger reads slightly high for them
            used = min(max(finger, fitted[0]), fitted[-1])
            per_um = getattr(fit.at(PMOS, corner, length, used, 1), field) * 1e15
        except square_law.SquareLawError as error:
            raise HandError(str(error)) from None
        parts.append((name, width, used, per_um, width * per_um))
    return parts


def estimate(kit, caps, geometry, precharge, vdd, bias):
    # one shared drain between two pass gates, its area and outer edges split between them
    devices = geometry["rows"]
    width, length = geometry["drain_width"], geometry["drain_length"]
    per_device = {
        "bottom": width * length / 2 * 1e-12,
        "sti_edge": length * 1e-6,
        "gate_edge": width * 1e-6,
    }
    lengths = {name: value * devices for name, value in per_device.items()}
    reverse_v = vdd - bias
    zero = junction_ff(kit, lengths, 0.0)
    bench = junction_ff(kit, lengths, reverse_v)

    # wordline low: the oxide overlap at its full value and the outer fringe
    overlap = EPSILON_0 * kit["epsroxo"] * width * 1e-6 * kit["lov"] / kit["toxovo"] * devices * 1e15
    fringe = kit["cfrw"] * width * devices * 1e15

    # the wire's ends meet the precharge and the amplifier, so only its two long edges count
    area_af, perimeter_af = caps["m3"]
    wire_length = geometry["wire_length"]
    wire_area = area_af * wire_length * geometry["wire_width"] / 1000
    wire_edge = perimeter_af * 2 * wire_length / 1000
    sidewall = sidewall_ff(caps, geometry["neighbours"])

    figures = {
        "pass_gates": devices,
        "drain_width_um": width,
        "drain_length_um": length,
        "bottom_area_um2": lengths["bottom"] * 1e12,
        "sti_edge_um": lengths["sti_edge"] * 1e6,
        "gate_edge_um": lengths["gate_edge"] * 1e6,
        "bench_reverse_v": reverse_v,
    }
    figures.update({f"{name}_zero_ff": value for name, value in zero.items()})
    figures.update({f"{name}_bench_ff": value for name, value in bench.items()})
    figures.update({
        "junction_zero_ff": sum(zero.values()),
        "junction_bench_ff": sum(bench.values()),
        "overlap_ff": overlap,
        "outer_fringe_ff": fringe,
        "wire_length_um": wire_length,
        "wire_width_um": geometry["wire_width"],
        "wire_area_ff": wire_area,
        "wire_edge_ff": wire_edge,
    })
    for number, ((gap, facing), value) in enumerate(zip(geometry["neighbours"], sidewall), 1):
        figures[f"neighbour_{number}_gap_um"] = gap
        figures[f"neighbour_{number}_length_um"] = facing
        figures[f"neighbour_{number}_ff"] = value
    figures["sidewall_ff"] = sum(sidewall)
    field = drain_field(bias, vdd)
    for name, device_width, used, per_um, value in precharge:
        figures[f"{name}_width_um"] = device_width
        figures[f"{name}_fit_finger_um"] = used
        figures[f"{name}_{field}_ff_per_um"] = per_um
        figures[f"{name}_ff"] = value
    figures["precharge_ff"] = sum(part[-1] for part in precharge)
    figures["total_ff"] = (figures["junction_bench_ff"] + overlap + fringe + wire_area + wire_edge
                           + figures["sidewall_ff"] + figures["precharge_ff"])
    return figures


# arguments

def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def not_negative(text):
    value = number(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def even_rows(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 2 or value % 2:
        raise argparse.ArgumentTypeError(f"{value} rows cannot share every drain in pairs")
    return value


def parser():
    result = argparse.ArgumentParser(description=__doc__)
    add = result.add_argument
    add("--column", default="lp_column64", help="the drawn column that gives the defaults (default lp_column64)")
    add("--rows", type=even_rows, help="pass gates on the bitline (default: the column's)")
    add("--drain-width", type=positive, metavar="UM", help="shared drain along the gate (default: the pass gate's W)")
    add("--drain-length", type=positive, metavar="UM",
        help="shared drain between the two gate edges (default: as drawn around the BL contact)")
    add("--wire-length", type=positive, metavar="UM",
        help="Metal3 bitline (default: the drawn rail, from the bottom to its via in the precharge set)")
    add("--wire-width", type=positive, metavar="UM", help="default: the drawn rail's")
    add("--gap", type=positive, action="append", metavar="UM",
        help="gap to a neighbouring Metal3 rail over the whole wire, repeatable "
             "(default: the nearest drawn rail on each side over their facing length)")
    add("--precharge-width", type=positive, metavar="UM",
        help="one finger of each precharge device on the line (default: the record's)")
    add("--corner", choices=tuple(square_law.CORNERS), default="tt",
        help="corner of the square-law fit, which also picks the kit's corner library (default tt)")
    add("--vdd", type=positive, help="supply in V (default: the corner's)")
    add("--bias", type=not_negative, default=0.1, metavar="V",
        help="bitline below VDD, as in benches/bitline_cap.sp (default 0.1)")
    add("--pre-layout", type=int, choices=(0, 1), default=1,
        help="the kit's pre_layout switch of the overlap length (default 1, as in a schematic)")
    add("--measured", type=positive, metavar="FF",
        help="a measured bitline capacitance; exit with 3 when it is outside a factor of 2 of the total")
    add("--floorplan", action="store_true", help="also print the floorplan wiring model of BL on the column")
    add("--parameters", help="the kit's sg13g2_moslv_parm.lib (default: from PDK_ROOT)")
    add("--corners", help="the kit's cornerMOSlv.lib (default: from PDK_ROOT)")
    add("--tech", help="Magic's ihp-sg13g2-extract.tech (default: from PDK_ROOT)")
    add("--fit", help="the square-law fit (default: the project's)")
    return result


def main(argv=None):
    arguments = parser().parse_args(argv)
    corner = square_law.CORNERS[arguments.corner]
    vdd = arguments.vdd or corner.vdd

    try:
        if arguments.bias >= vdd:
            raise HandError(f"a bias of {arguments.bias:g} V below a {vdd:g} V supply leaves no reverse bias")
        geometry = drawn(arguments.column)
        for name in ("rows", "drain_width", "drain_length", "wire_length", "wire_width"):
            if getattr(arguments, name) is not None:
                geometry[name] = getattr(arguments, name)
        if geometry["rows"] % 2:
            raise HandError(f"{arguments.column}: {geometry['rows']} rows cannot share every drain in pairs")
        if arguments.gap:
            geometry["neighbours"] = [(gap, geometry["wire_length"]) for gap in arguments.gap]
        if arguments.precharge_width:
            geometry["precharge"] = [(name, arguments.precharge_width, arguments.precharge_width, length)
                                     for name, _, _, length in geometry["precharge"]]

        parameters = arguments.parameters or kit_file("sg13g2_moslv_parm.lib")
        corners = arguments.corners or kit_file("cornerMOSlv.lib")
        kit = kit_parameters(parameters, corners, corner.library, arguments.pre_layout)
        try:
            caps = read_caps(arguments.tech)
            fit = square_law.load(arguments.fit)
        except (WiringError, square_law.SquareLawError) as error:
            raise HandError(str(error)) from None
        precharge = precharge_ff(fit, arguments.corner, geometry["precharge"],
                                 drain_field(arguments.bias, vdd))
        figures = estimate(kit, caps, geometry, precharge, vdd, arguments.bias)
        if arguments.floorplan:
            try:
                figures["floorplan_wiring_ff"] = wiring_ff(geometry["paint"], "BL", caps)
            except WiringError as error:
                raise HandError(str(error)) from None
    except HandError as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1

    for name, value in kit.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    if arguments.measured is not None:
        ratio = arguments.measured / figures["total_ff"]
        print(f"measured_ff = {arguments.measured:.4g}")
        print(f"ratio = {ratio:.4g}")
        if not 0.5 <= ratio <= 2:
            print(f"hand: the measured {arguments.measured:g} fF is {ratio:.3g} times the hand total of "
                  f"{figures['total_ff']:.3g} fF, outside a factor of 2", file=sys.stderr)
            return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
