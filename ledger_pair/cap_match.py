"""Capacitance match of the paired nets of an extracted sense amplifier."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .circuit import NMOS, PMOS
from .spice import logical_lines, mos_instance, value_of

PAIRS = [("SO", "SOB"), ("SM", "SMB")]
LIMIT_PERCENT = 1.0

JUNCTION_KINDS = {NMOS: "nmos", PMOS: "pmos"}

QUANTITIES = [
    ("wiring", "wiring capacitance", "fF"),
    ("nmos_area", "nmos junction area", "um2"),
    ("nmos_perimeter", "nmos junction perimeter", "um"),
    ("pmos_area", "pmos junction area", "um2"),
    ("pmos_perimeter", "pmos junction perimeter", "um"),
]

class CapMatchError(Exception):
    """An input that the check cannot read."""


@dataclass
class Row:
    first: str
    second: str
    key: str
    label: str
    unit: str
    first_value: float
    second_value: float
    percent: float
    ok: bool


# netlist

def net_totals(nets, name):
    return nets.setdefault(name.lower(), dict.fromkeys((key for key, _, _ in QUANTITIES), 0.0))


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
    for net in {tokens[1].lower(), tokens[2].lower()}:
        net_totals(nets, net)["wiring"] += value * 1e15


def read_netlist(path):
    """Per subcircuit, the totals of every net, keyed by lower-case net name."""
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
            nets = cells[tokens[1]] = {}
            opened = (number, tokens[1])
        elif keyword == ".ends":
            if nets is None:
                raise CapMatchError(f"{where}: .ends without .subckt")
            nets = None
        elif keyword == ".end":
            break
        elif keyword[0] in "xcr":
            if nets is None:
                raise CapMatchError(f"{where}: {tokens[0]} outside a .subckt")
            if keyword[0] == "x":
                add_device(tokens, nets, where)
            elif keyword[0] == "c":
                add_capacitor(tokens, nets, where)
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


# the check

def compare(first_value, second_value):
    larger = max(abs(first_value), abs(second_value))
    percent = 100 * abs(first_value - second_value) / larger if larger else 0.0

    # Round before the compare so that float sums put a difference of exactly 1% on the passing side.
    return percent, round(percent, 6) <= LIMIT_PERCENT


def check(netlist_path, cell=None, pairs=PAIRS):
    """Cell name and one Row per compared quantity. Unreadable input raises CapMatchError."""
    cell, nets = pick_cell(read_netlist(netlist_path), cell, netlist_path)
    rows = []
    for first, second in pairs:
        for name in (first, second):
            if name.lower() not in nets:
                raise CapMatchError(f"netlist {netlist_path}: .subckt {cell} has no net {name}")
        for key, label, unit in QUANTITIES:
            first_value = nets[first.lower()][key]
            second_value = nets[second.lower()][key]
            percent, ok = compare(first_value, second_value)
            rows.append(Row(first, second, key, label, unit, first_value, second_value, percent, ok))
    return cell, rows


def figure_lines(rows):
    """Each quantity's difference, then the worst of each pair, in percent."""
    lines = []
    worst = {}
    for row in rows:
        pair = f"{row.first}_{row.second}".lower()
        lines.append(f"{pair}_{row.key}_pct = {row.percent:.6f}")
        worst[pair] = max(worst.get(pair, 0.0), row.percent)
    lines += [f"{pair}_pct = {percent:.6f}" for pair, percent in worst.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ledger_pair.cap_match",
        description="Check that paired nets of a flat extracted netlist carry the same wiring capacitance "
                    f"and junction area and perimeter within {LIMIT_PERCENT:g}%.")
    parser.add_argument("netlist", help="flat SPICE netlist extracted by Magic")
    parser.add_argument("--cell", help="subcircuit to check (default: the only one in the netlist)")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("NET", "MATE"),
                        help="two nets that must match, may be repeated (default: SO SOB and SM SMB)")
    parser.add_argument("--figures", action="store_true",
                        help="print 'name = value' figures for a signoff bench and exit 0 once the netlist is read")
    args = parser.parse_args(argv)

    try:
        cell, rows = check(args.netlist, args.cell, args.pair or PAIRS)
    except CapMatchError as error:
        print(f"cap_match: error: {error}", file=sys.stderr)
        return 2

    if args.figures:
        for line in figure_lines(rows):
            print(line)
        return 0

    for row in rows:
        print(f"{cell}: {row.first}/{row.second} {row.label}: "
              f"{row.first_value:.4f} {row.unit} against {row.second_value:.4f} {row.unit}, "
              f"{row.percent:.2f}% {'ok' if row.ok else 'FAIL'}")
    if all(row.ok for row in rows):
        print("capacitance match: PASS")
        return 0
    print("capacitance match: FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main())
