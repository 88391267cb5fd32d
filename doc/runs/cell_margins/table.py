"""Margins of lp_bitcell and of the kit's cell at every corner, from the bench on columns of copies of each."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cell_read"))

from corner import CORNERS, conditions  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARGINS = {"read": "read_snm", "hold": "hold_snm", "write": "write"}
KINDS = ("ours", "kit")

# rows of the sign-off table that carry the bench's figures, in mV and in percent
ROWS = {"read": ("cell_read_snm_mv", "cell_read_snm"), "hold": ("cell_hold_snm_mv", "cell_hold_snm"),
        "write": ("cell_write_margin_mv", "cell_write_margin")}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the {what} ({error})") from None


def log_figures(path):
    """{margin: (mV, percent)} of one bench log, each printed once and consistent with the corner's VDD."""
    text = read_text(path, "log")
    vdd = conditions(path.parent.name.split(".", 1)[1])[1]
    found = {}
    for margin, name in MARGINS.items():
        pair = []
        for unit in ("mv", "pct"):
            lines = re.findall(rf"^{name}_{unit}\s*=.*$", text, re.M)
            if len(lines) != 1:
                raise TableError(f"{path}: {len(lines)} lines of {name}_{unit}, expected 1")
            match = re.fullmatch(rf"{name}_{unit} = ({NUMBER})\s*", lines[0])
            if not match:
                raise TableError(f"{path}: cannot read {lines[0]!r}")
            value = float(match.group(1))
            if not math.isfinite(value) or value < 0:
                raise TableError(f"{path}: {name}_{unit} is {value}, expected a number of at least 0")
            pair.append(value)
        millivolts, percent = pair
        if abs(millivolts / (10 * vdd) - percent) > 1e-3 * max(percent, 1):
            raise TableError(f"{path}: {name} is {millivolts:g} mV but {percent:g}% of {vdd:g} V")
        found[margin] = (millivolts, percent)
    return found


def runs(run, kind):
    return {corner: log_figures(Path(run) / f"{kind}.{corner}" / "ngspice.log") for corner in CORNERS}


def same_cells(run, kind):
    """The column that every run of kind used, which must be one and the same."""
    columns = [Path(run) / f"{kind}.{corner}" / "column.spice" for corner in CORNERS]
    text = read_text(columns[0], "column")
    for column in columns[1:]:
        if read_text(column, "column") != text:
            raise TableError(f"{column} differs from {columns[0]}, so the runs are of different cells")


def read_values(path):
    """{corner: {margin: (mV, percent)}} of a sign-off table, and the netlist that its rows were run on."""
    rows = list(csv.reader(read_text(path, "sign-off table").splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise TableError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    wanted = {name: (margin, index) for margin, names in ROWS.items() for index, name in enumerate(names)}
    found, netlists = {}, set()
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise TableError(f"{path}, line {number}: {len(row)} fields, expected {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = row
        if name not in wanted:
            continue
        margin, index = wanted[name]
        if where not in CORNERS:
            raise TableError(f"{path}, line {number}: {name} at {where!r}, expected one corner name")
        if unit != ("mV", "%")[index] or not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise TableError(f"{path}, line {number}: {name} is {value!r} {unit!r}")
        key = (where, margin, index)
        if key in found and found[key] != float(value):
            raise TableError(f"{path}, line {number}: a second {name} at {where} with another value")
        found[key] = float(value)
        netlists.add(netlist)
    missing = [f"{names[index]} at {corner}" for margin, names in ROWS.items() for index in (0, 1)
               for corner in CORNERS if (corner, margin, index) not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    if len(netlists) != 1:
        raise TableError(f"{path}: the rows were run on {', '.join(sorted(netlists))}, expected one netlist")
    values = {corner: {margin: (found[(corner, margin, 0)], found[(corner, margin, 1)]) for margin in ROWS}
              for corner in CORNERS}
    return values, netlists.pop()


def report(columns):
    for margin in MARGINS:
        print(f"{margin} margin, mV and % of VDD")
        print(f"{'corner':12} " + " ".join(f"{name:>18}" for name in columns))
        for corner in CORNERS:
            cells = [f"{values[corner][margin][0]:8.1f} {values[corner][margin][1]:6.2f}%" for values in
                     columns.values()]
            print(f"{corner:12} " + " ".join(f"{cell:>18}" for cell in cells))
        lowest = []
        for values in columns.values():
            corner = min(CORNERS, key=lambda at: values[at][margin][1])
            lowest.append(f"{values[corner][margin][1]:.2f}% {corner}")
        print(f"{'lowest':12} " + " ".join(f"{cell:>18}" for cell in lowest))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the runs ours.CORNER and kit.CORNER")
    parser.add_argument("--values", help="values.csv of a sign-off run with the rows of the margin bench")
    arguments = parser.parse_args(argv)
    try:
        columns = {}
        if arguments.values:
            extracted, netlist = read_values(arguments.values)
            columns[f"extracted ({netlist})"] = extracted
        for kind in KINDS:
            same_cells(arguments.run, kind)
            columns[{"ours": "lp_bitcell", "kit": "kit cell"}[kind]] = runs(arguments.run, kind)
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    report(columns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
