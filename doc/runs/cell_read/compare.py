"""Read current of one bitcell at every corner against the plan's span and the extracted column, within 2x."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from corner import CORNERS

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from ledger_pair import kit_bitcell  # noqa: E402
from ledger_pair.spice import value_of  # noqa: E402

LOW, HIGH = 0.5, 2.0
CONDITIONS = CORNERS[1:]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The DC table of the plan "Read-path cells for SG13G2", section "Replica sense-enable timer":
# a pass gate of 0.3/0.13 um in series with a pull-down of 0.45/0.13 um at Vds = VDD over the
# 16 conditions. It gives only the span, so the lowest and highest of a column are held to its ends.
HAND_UA = {"lowest": 39.0, "highest": 123.0}

ROWS = {"far": "cell_read_far", "near": "cell_read_near"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
DEVICES = {"pass": "xmpgl", "pull_down": "xmpdl"}


class CompareError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: cannot read the {what} ({error})") from None


def log_figure(path, name):
    """The one number printed as 'name = number' in an ngspice log."""
    lines = [line for line in read_text(path, "log").splitlines() if re.match(rf"{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise CompareError(f"{path}: {len(lines)} lines of {name}, expected 1")
    match = re.fullmatch(rf"{re.escape(name)} = ({NUMBER})\s*", lines[0])
    if not match:
        raise CompareError(f"{path}: cannot read {lines[0]!r}")
    value = float(match.group(1))
    if not math.isfinite(value) or value <= 0:
        raise CompareError(f"{path}: {name} is {value}, expected a positive number")
    return value


# single-cell runs

def single_runs(run, kind, name="read_ua"):
    """One figure of the runs kind.CORNER, at every corner."""
    return {corner: log_figure(Path(run) / f"{kind}.{corner}" / "ngspice.log", name) for corner in CORNERS}


def netlist_sizes(run):
    """W/L in um of the pass gate and the pull-down, from the one netlist that every run of ours used."""
    netlists = [Path(run) / f"ours.{corner}" / "cells.spice" for corner in CORNERS]
    text = read_text(netlists[0], "netlist")
    for netlist in netlists[1:]:
        if read_text(netlist, "netlist") != text:
            raise CompareError(f"{netlist} differs from {netlists[0]}, so the runs are of different cells")
    sizes = {}
    for role, name in DEVICES.items():
        found = [line.split() for line in text.splitlines() if line.split()[:1] and line.split()[0].lower() == name]
        if len(found) != 1:
            raise CompareError(f"{netlists[0]}: {len(found)} devices {name}, expected 1")
        parameters = dict(token.lower().split("=", 1) for token in found[0][1:] if "=" in token)
        size = [value_of(parameters.get(key, "")) for key in ("w", "l")]
        if None in size:
            raise CompareError(f"{netlists[0]}: cannot read w and l of {name}")
        sizes[role] = tuple(value * 1e6 for value in size)
    return sizes


# sign-off table

def read_values(path):
    """{far, near: {corner: uA}} of the sign-off table, and the netlist that its rows were run on."""
    text = read_text(path, "sign-off table")
    lines = text.splitlines()
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUES_HEADER:
        raise CompareError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    found = {end: {} for end in ROWS}
    netlists = set()
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise CompareError(f"{path}, line {number}: {len(row)} fields, expected {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = row
        end = next((end for end, row_name in ROWS.items() if row_name == name), None)
        if end is None:
            continue
        if where not in CORNERS:
            raise CompareError(f"{path}, line {number}: {name} at {where!r}, expected one corner name")
        if unit != "uA" or not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)) or float(value) <= 0:
            raise CompareError(f"{path}, line {number}: {name} is {value!r} {unit!r}, expected a positive number of uA")
        if where in found[end] and found[end][where] != float(value):
            raise CompareError(f"{path}, line {number}: a second {name} at {where} with another value")
        found[end][where] = float(value)
        netlists.add(netlist)
    for end, name in ROWS.items():
        missing = [corner for corner in CORNERS if corner not in found[end]]
        if missing:
            raise CompareError(f"{path}: no {name} at {', '.join(missing)}")
    if len(netlists) != 1:
        raise CompareError(f"{path}: the rows were run on {', '.join(sorted(netlists))}, expected one netlist")
    return found, netlists.pop()


def tile_um():
    """Width and height of the lp_bitcell tile that the layout generator draws."""
    try:
        from ledger_pair import cells, column_layout, layout, rules
    except ImportError as error:
        raise CompareError(f"cannot load the layout generator of lp_bitcell ({error})") from None
    try:
        tile = column_layout.Tile(cells.bitcell())
    except (cells.RecordError, layout.LayoutError) as error:
        raise CompareError(f"the layout generator gives no tile of lp_bitcell ({error})") from None
    return tile.width * rules.GRID_UM, tile.height * rules.GRID_UM


# judgement

def extremes(values):
    """The lowest and highest value over the 16 conditions, each with its corner."""
    missing = [corner for corner in CONDITIONS if corner not in values]
    if missing:
        raise CompareError(f"no value at {', '.join(missing)}")
    lowest = min(CONDITIONS, key=lambda corner: values[corner])
    highest = max(CONDITIONS, key=lambda corner: values[corner])
    return {"lowest": (values[lowest], lowest), "highest": (values[highest], highest)}


def ratio(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        return None
    return value / reference


def within(value, reference):
    found = ratio(value, reference)
    return found is not None and LOW <= found <= HIGH


def checks(schematic, extracted=None):
    """(what, value, reference) of every pair that the issue names."""
    pairs = []
    for end, (value, corner) in extremes(schematic).items():
        pairs.append((f"schematic, {end} of the 16 ({corner}), against the plan", value, HAND_UA[end]))
    for name, values in (extracted or {}).items():
        for end, (value, corner) in extremes(values).items():
            pairs.append((f"{name}, {end} of the 16 ({corner}), against the plan", value, HAND_UA[end]))
        for corner in CORNERS:
            pairs.append((f"{name} at {corner}, against the schematic", values[corner], schematic[corner]))
    return pairs


def failures(pairs):
    return [what for what, value, reference in pairs if not within(value, reference)]


def shown(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def report(schematic, kit, levels, extracted, netlist, sizes, area, tile):
    pass_w, pass_l = sizes["pass"]
    down_w, down_l = sizes["pull_down"]
    print(f"lp_bitcell netlist: pass gate {pass_w:g}/{pass_l:g} um, pull-down {down_w:g}/{down_l:g} um")
    print("read current of one cell in uA, and Q (NT of the kit's cell) during the read in mV")
    heading = f"{'corner':12} {'schematic':>9} {'kit cell':>9} {'kit/ours':>8} {'Q ours':>7} {'Q kit':>7}"
    if extracted:
        heading += f" {'far':>8} {'near':>8} {'far/sch':>8} {'near/sch':>8}   ({netlist})"
    print(heading)
    for corner in CORNERS:
        kit_ratio = shown(ratio(kit[corner], schematic[corner]), 3)
        line = (f"{corner:12} {schematic[corner]:9.2f} {kit[corner]:9.2f} {kit_ratio:>8}"
                f" {levels['ours'][corner]:7.1f} {levels['kit'][corner]:7.1f}")
        if extracted:
            far, near = extracted["far"][corner], extracted["near"][corner]
            line += (f" {far:8.2f} {near:8.2f} {shown(ratio(far, schematic[corner]), 3):>8}"
                     f" {shown(ratio(near, schematic[corner]), 3):>8}")
        print(line)

    print("over the 16 conditions, uA (corner)")
    columns = {"schematic": schematic, "kit cell": kit, **(extracted or {})}
    print(f"{'':8} {'plan':>6} " + " ".join(f"{name:>24}" for name in columns))
    spans = {name: extremes(values) for name, values in columns.items()}
    for end in ("lowest", "highest"):
        cells = [f"{spans[name][end][0]:.2f} ({spans[name][end][1]})" for name in columns]
        print(f"{end:8} {HAND_UA[end]:6.0f} " + " ".join(f"{cell:>24}" for cell in cells))

    ours_um2 = tile[0] * tile[1]
    kit_um2 = area["pitch_x_um"] * area["pitch_y_um"]
    print("area per bit:")
    print(f"  lp_bitcell  {ours_um2:.4f} um2, tile {tile[0]:.3f} x {tile[1]:.3f} um")
    print(f"  kit cell    {kit_um2:.4f} um2, pitch {area['pitch_x_um']:g} x {area['pitch_y_um']:g} um over "
          f"{area['placements']} placements in {kit_bitcell.MACRO} (the cell's own extent of "
          f"{area['extent_x_um']:g} x {area['extent_y_um']:g} um reaches into its neighbours)")
    print(f"  kit over ours {kit_um2 / ours_um2:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the single-cell runs")
    parser.add_argument("--values", help="values.csv of a sign-off run with the rows "
                                         f"{ROWS['far']} and {ROWS['near']}")
    parser.add_argument("--gds", help="the kit's SRAM layout (default: the kit's own)")
    arguments = parser.parse_args(argv)

    try:
        schematic = single_runs(arguments.run, "ours")
        kit = single_runs(arguments.run, "kit")
        levels = {kind: single_runs(arguments.run, kind, "q_mv") for kind in ("ours", "kit")}
        sizes = netlist_sizes(arguments.run)
        extracted, netlist = (read_values(arguments.values) if arguments.values else (None, None))
        area = kit_bitcell.kit_area(arguments.gds)
        tile = tile_um()
        pairs = checks(schematic, extracted)
    except (CompareError, kit_bitcell.KitCellError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    report(schematic, kit, levels, extracted, netlist, sizes, area, tile)
    corner_pairs = [pair for pair in pairs if "against the schematic" in pair[0]]
    print("pairs within a factor of 2:")
    for what, value, reference in pairs:
        if what.endswith("against the plan") or not within(value, reference):
            print(f"  {what}: {value:.2f} against {reference:.2f}, ratio {shown(ratio(value, reference), 3)}"
                  f"  {'within' if within(value, reference) else 'OUTSIDE'}")
    if corner_pairs:
        inside = sum(within(value, reference) for _, value, reference in corner_pairs)
        print(f"  far and near against the schematic at every corner: {inside} of {len(corner_pairs)} within")
    failed = failures(pairs)
    if failed:
        print(f"compare: outside {LOW:g} to {HIGH:g}: {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
