"""Symmetry of the mirrored nets of an extracted sense amplifier."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .circuit import NMOS, PMOS
from .spice import logical_lines, mos_instance, value_of

# side B is the mirror of side A, the shared nets lie on the axis
PAIRS = [("SO", "SOB"), ("SM", "SMB"), ("BL", "BLB"), ("Q", "QB")]
SHARED = ["VDD", "VSS", "VV", "SAE", "PD"]

LIMIT_PERCENT = 1.0
FLOOR_FF = 0.02
FLOOR_BELOW_FF = 2.0

JUNCTION_KINDS = {NMOS: "nmos", PMOS: "pmos"}

TOTALS = [
    ("wiring", "wiring capacitance", "fF"),
    ("nmos_area", "nmos junction area", "um2"),
    ("nmos_perimeter", "nmos junction perimeter", "um"),
    ("pmos_area", "pmos junction area", "um2"),
    ("pmos_perimeter", "pmos junction perimeter", "um"),
]


class CapMatchError(Exception):
    """An input that the check cannot read."""


@dataclass
class Nets:
    totals: dict = field(default_factory=dict)
    names: dict = field(default_factory=dict)
    couplings: dict = field(default_factory=lambda: defaultdict(lambda: defaultdict(float)))


@dataclass
class Row:
    first: str
    second: str
    key: str
    label: str
    unit: str
    first_value: float
    second_value: float
    ratio: float
    ok: bool

    @property
    def coupling(self):
        return self.key.startswith("to_")


# netlist

def net_totals(nets, name):
    nets.names.setdefault(name.lower(), name)
    return nets.totals.setdefault(name.lower(), dict.fromkeys((key for key, _, _ in TOTALS), 0.0))


def add_device(tokens, nets, where):
    (drain, gate, source, bulk), model, parameters = mos_instance(tokens, where, JUNCTION_KINDS, CapMatchError)
    for name in ("ad", "pd", "as", "ps"):
        if name not in parameters:
            raise CapMatchError(f"{where}: {tokens[0]} has no {name}=")
    parameters.setdefault("m", "1")

    values = {}
    for name in ("ad", "pd", "as", "ps", "m"):
        values[name] = value_of(parameters[name])
        if values[name] is None:
            raise CapMatchError(f"{where}: {tokens[0]} has {name}={parameters[name]}, not a number")

    # terminals
    kind = JUNCTION_KINDS[model]
    net_totals(nets, gate)
    net_totals(nets, bulk)
    for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        totals = net_totals(nets, net)
        totals[f"{kind}_area"] += values[area] * values["m"] * 1e12
        totals[f"{kind}_perimeter"] += values[perimeter] * values["m"] * 1e6


def add_capacitor(tokens, nets, where):
    if len(tokens) != 4:
        raise CapMatchError(f"{where}: {tokens[0]} has {len(tokens) - 1} fields, expected two nets and a value")
    value = value_of(tokens[3])
    if value is None:
        raise CapMatchError(f"{where}: {tokens[0]} has value {tokens[3]!r}, not a number")
    femtofarad = value * 1e15
    one, other = tokens[1].lower(), tokens[2].lower()
    for net in {one, other}:
        net_totals(nets, net)["wiring"] += femtofarad
    if one != other:
        nets.couplings[one][other] += femtofarad
        nets.couplings[other][one] += femtofarad


def add_resistor(tokens, nets, where):
    if len(tokens) < 4:
        raise CapMatchError(f"{where}: {tokens[0]} has {len(tokens) - 1} fields, expected two nets and a value")
    net_totals(nets, tokens[1])
    net_totals(nets, tokens[2])


ELEMENTS = {"x": add_device, "c": add_capacitor, "r": add_resistor}


def read_netlist(path):
    """Per subcircuit, the totals and couplings of every net, keyed by lower-case net name."""
    netlist = Path(path)
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CapMatchError(f"cannot read netlist {netlist}: {error}") from None

    cells = {}
    nets = None
    opened = None
    for number, line in logical_lines(text):
        where = f"{netlist} line {number}"
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if nets is not None:
                raise CapMatchError(f"{where}: .subckt inside .subckt {opened[1]}")
            if len(tokens) < 2:
                raise CapMatchError(f"{where}: .subckt without a name")
            if tokens[1].lower() in (name.lower() for name in cells):
                raise CapMatchError(f"{where}: second .subckt {tokens[1]}")
            nets = cells[tokens[1]] = Nets()
            opened = (number, tokens[1])
            for port in tokens[2:]:
                if "=" not in port and port.lower() != "params:":
                    net_totals(nets, port)
        elif keyword == ".ends":
            if nets is None:
                raise CapMatchError(f"{where}: .ends without .subckt")
            nets = None
        elif keyword == ".end":
            break
        elif keyword[0] in ELEMENTS:
            if nets is None:
                raise CapMatchError(f"{where}: {tokens[0]} outside a .subckt")
            ELEMENTS[keyword[0]](tokens, nets, where)
        else:
            raise CapMatchError(f"{where}: cannot read {tokens[0]!r}, expected .subckt, .ends, .end, "
                                f"or an X, C or R element")

    if nets is not None:
        raise CapMatchError(f"{netlist} line {opened[0]}: .subckt {opened[1]} has no .ends")
    if not cells:
        raise CapMatchError(f"netlist {netlist} has no .subckt")
    return cells


def pick_cell(cells, cell, netlist):
    names = ", ".join(cells)
    if cell is None:
        if len(cells) > 1:
            raise CapMatchError(f"netlist {netlist} has {len(cells)} subcircuits ({names}), choose one with --cell")
        return next(iter(cells.items()))
    for name, nets in cells.items():
        if name.lower() == cell.lower():
            return name, nets
    raise CapMatchError(f"netlist {netlist} has no .subckt {cell} (subcircuits: {names})")


# mirror of every known net

def mirror_of(pairs, shared):
    """Lower-case net to (its name as given, the lower-case name of its mirror)."""
    mirror = {}

    def add(name, image):
        if name.lower() in mirror:
            raise CapMatchError(f"net {name} is given twice among the pairs and shared nets")
        mirror[name.lower()] = (name, image.lower())

    for first, second in pairs:
        if first.lower() == second.lower():
            raise CapMatchError(f"pair {first} {second} names one net twice")
        add(first, second)
        add(second, first)
    for name in shared:
        add(name, name)
    return mirror


# the check

def allowance(larger, unit):
    relative = larger * LIMIT_PERCENT / 100
    if unit == "fF" and larger < FLOOR_BELOW_FF:
        return max(relative, FLOOR_FF)
    return relative


def compare(first_value, second_value, unit):
    """Difference over allowance (1 at the bound), and whether it passes."""
    larger = max(abs(first_value), abs(second_value))
    ratio = abs(first_value - second_value) / allowance(larger, unit) if larger else 0.0

    # Round before the compare so that float sums put a difference of exactly the bound on the passing side.
    return ratio, round(ratio, 6) <= 1.0


def pair_rows(first, second, nets, mirror):
    rows = []

    def add(key, label, unit, first_value, second_value):
        ratio, ok = compare(first_value, second_value, unit)
        rows.append(Row(first, second, key, label, unit, first_value, second_value, ratio, ok))

    # totals, leaving out a kind of junction that neither net has
    one, other = nets.totals[first.lower()], nets.totals[second.lower()]
    for key, label, unit in TOTALS:
        if one[key] or other[key]:
            add(key, label, unit, one[key], other[key])

    # couplings against their mirror, the pair's own one seen alike from both sides
    one, other = nets.couplings[first.lower()], nets.couplings[second.lower()]
    targets = set(one) | {mirror[net][1] for net in other}
    targets -= {first.lower(), second.lower()}
    order = list(mirror)
    for target in sorted(targets, key=order.index):
        name, image = mirror[target]
        names = name if image == target else f"{name}/{mirror[image][0]}"
        add(f"to_{names.replace('/', '_').lower()}", f"coupling to {names}", "fF",
            one.get(target, 0.0), other.get(image, 0.0))
    return rows


def check(netlist_path, cell=None, pairs=PAIRS, shared=SHARED):
    """Cell name and the rows of every pair. Unreadable input raises CapMatchError."""
    mirror = mirror_of(pairs, shared)
    cell, nets = pick_cell(read_netlist(netlist_path), cell, netlist_path)
    where = f"netlist {netlist_path}: .subckt {cell}"

    for name in (name for pair in pairs for name in pair):
        if name.lower() not in nets.totals:
            raise CapMatchError(f"{where} has no net {name}")
    unknown = [nets.names[net] for net in sorted(nets.totals) if net not in mirror]
    if unknown:
        raise CapMatchError(f"{where} has nets with no known mirror: {', '.join(unknown)} "
                            f"(a net on the axis can be declared with --shared NET)")
    for name in (name for pair in pairs for name in pair):
        if not nets.totals[name.lower()]["wiring"]:
            raise CapMatchError(f"{where}: net {name} carries no capacitance, the netlist is not extracted")

    rows = []
    for first, second in pairs:
        rows += pair_rows(first, second, nets, mirror)
    return cell, rows


def worst(rows):
    """First row of the largest ratio, or None."""
    return max(rows, key=lambda row: row.ratio, default=None)


def by_pair(rows):
    pairs = {}
    for row in rows:
        pairs.setdefault((row.first, row.second), []).append(row)
    return pairs


def figure_name(*parts):
    return re.sub(r"\W", "_", "_".join(parts).lower())


def figure_lines(rows):
    """Each quantity's ratio, the worst of each pair, and the wiring of each pair net in fF."""
    lines = []
    for (first, second), pair in by_pair(rows).items():
        lines += [f"{figure_name(first, second, row.key, 'ratio')} = {row.ratio:.6f}" for row in pair]
        lines.append(f"{figure_name(first, second, 'ratio')} = {worst(pair).ratio:.6f}")
        wiring = next(row for row in pair if row.key == "wiring")
        lines.append(f"{figure_name(first, 'wiring_ff')} = {wiring.first_value:.6f}")
        lines.append(f"{figure_name(second, 'wiring_ff')} = {wiring.second_value:.6f}")
    return lines


def report_line(cell, row):
    return (f"{cell}: {row.first}/{row.second} {row.label}: "
            f"{row.first_value:.4f} {row.unit} against {row.second_value:.4f} {row.unit}, "
            f"{row.ratio:.2f} of the bound {'ok' if row.ok else 'FAIL'}")


def report_lines(cell, rows):
    """Every total, every failing coupling, then the worst coupling of each pair."""
    lines = []
    for (first, second), pair in by_pair(rows).items():
        lines += [report_line(cell, row) for row in pair if not row.coupling or not row.ok]
        coupling = worst([row for row in pair if row.coupling])
        if coupling is None:
            lines.append(f"{cell}: {first}/{second} couple to no other net")
        else:
            lines.append(f"{cell}: {first}/{second} worst is the {coupling.label}, "
                         f"{coupling.first_value:.4f} fF against {coupling.second_value:.4f} fF, "
                         f"{coupling.ratio:.2f} of the bound")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ledger_pair.cap_match",
        description="Check that each net of a flat extracted netlist and its mirror carry the same wiring, "
                    "junction area and perimeter, and the same coupling to every other net taken against "
                    f"its mirror, within {LIMIT_PERCENT:g}% or, for capacitances both below "
                    f"{FLOOR_BELOW_FF:g} fF, within {FLOOR_FF:g} fF.")
    parser.add_argument("netlist", help="flat SPICE netlist extracted by Magic")
    parser.add_argument("--cell", help="subcircuit to check (default: the only one in the netlist)")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("NET", "MIRROR"),
                        help="a net and its mirror, may be repeated (default: "
                             + ", ".join(" ".join(pair) for pair in PAIRS) + ")")
    parser.add_argument("--shared", action="append", default=[], metavar="NET",
                        help="a net that is its own mirror, in addition to " + ", ".join(SHARED)
                             + "; may be repeated")
    parser.add_argument("--figures", action="store_true",
                        help="print 'name = value' figures for a signoff bench and exit 0 once the netlist is read")
    args = parser.parse_args(argv)

    try:
        cell, rows = check(args.netlist, args.cell, args.pair or PAIRS, SHARED + args.shared)
    except CapMatchError as error:
        print(f"cap_match: error: {error}", file=sys.stderr)
        return 2

    if args.figures:
        for line in figure_lines(rows):
            print(line)
        return 0

    for line in report_lines(cell, rows):
        print(line)
    if all(row.ok for row in rows):
        print("capacitance match: PASS")
        return 0
    print("capacitance match: FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
