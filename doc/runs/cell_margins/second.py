"""Second reading of the margins at tt: squares read off the plain butterfly curves, and the write from a slow fall of BL."""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROWS = (0, 63)
MODES = ("read", "hold")
LOBES = ("low", "high")

# The bench samples each lobe in sixths of a step of VDD/30 in u, and at tt a run with
# four times as many steps raised its lobes by at most 0.08 mV. Here the curves come in
# steps of VDD/600 and each square is found to 1 uV between them, and halving that step
# moved no square by more than 0.03 mV. A lobe read off the wrong curve, or a square with
# its corners on the wrong diagonal, moves by tens of mV.
SNM_TOLERANCE_MV = 0.5

# The bench gives the first BL of its steps of VDD/1200 (1 mV at 1.2 V) at which the cell
# has flipped, so the end of the held branch lies up to a step above it. A scratch DC
# sweep in steps of 0.1 mV put that end at 396.7 mV at tt, and the slow fall flipped the
# cells 0.2 to 0.3 mV below it.
WRITE_TOLERANCE_MV = 2.0

# the forced node runs this fraction of VDD past each rail
MARGIN = 0.05

# inverters' curves may rise by this much between steps before they count as garbled, in V
SLACK_V = 1e-3


class SecondError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SecondError(f"{path}: cannot read the {what} ({error})") from None


def corner_vdd(path):
    """The supply of a run from its corner.inc."""
    found = re.findall(rf"^\.param vdd=({NUMBER})\s*$", read_text(path, "corner header"), re.M)
    if len(found) != 1:
        raise SecondError(f"{path}: {len(found)} lines .param vdd=..., expected 1")
    return float(found[0])


# curves

def read_curves(path, vdd):
    """{row: (sweep, qb_of_forced_q, q_of_forced_qb)} from the wrdata of the forced sweep, in V.

    Each line holds the sweep and QB of row 0 with its Q forced, the sweep and Q of row 0
    with its QB forced, and the same two pairs for row 63.
    """
    text = read_text(path, "curves")
    sweep, columns = [], [[] for _ in range(4)]
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 8 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SecondError(f"{path}, line {number}: expected 8 numbers, found {line.strip()!r}")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise SecondError(f"{path}, line {number}: a value is not finite")
        scales = values[0::2]
        if max(scales) - min(scales) > 1e-12:
            raise SecondError(f"{path}, line {number}: the four curves are at different sweep points")
        sweep.append(scales[0])
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    if len(sweep) < 101:
        raise SecondError(f"{path}: {len(sweep)} sweep points, expected at least 101")
    step = (sweep[-1] - sweep[0]) / (len(sweep) - 1)
    if abs(sweep[0] + MARGIN * vdd) > 1e-9 or abs(sweep[-1] - (1 + MARGIN) * vdd) > 1e-9:
        raise SecondError(f"{path}: the sweep runs from {sweep[0]:g} to {sweep[-1]:g} V, "
                          f"expected {-MARGIN * vdd:g} to {(1 + MARGIN) * vdd:g} V")
    if any(abs(b - a - step) > 1e-3 * step for a, b in zip(sweep, sweep[1:])):
        raise SecondError(f"{path}: the sweep points are not evenly spaced")
    for name, column in zip(("QB of row 0", "Q of row 0", "QB of row 63", "Q of row 63"), columns):
        rise = max(b - a for a, b in zip(column, column[1:]))
        if rise > SLACK_V:
            raise SecondError(f"{path}: {name} rises by {1000 * rise:.2f} mV between two sweep points, "
                              f"which no inverter gives")
    return {0: (sweep, columns[0], columns[1]), 63: (sweep, columns[2], columns[3])}


def interpolate(grid, values, at):
    """values on an even grid, linear between points and flat beyond its ends."""
    if at <= grid[0]:
        return values[0]
    if at >= grid[-1]:
        return values[-1]
    step = (grid[-1] - grid[0]) / (len(grid) - 1)
    index = min(int((at - grid[0]) / step), len(grid) - 2)
    fraction = (at - grid[index]) / step
    return values[index] + fraction * (values[index + 1] - values[index])


def falling_root(function, high):
    """The s in [0, high] where a falling function crosses zero, to 1 uV, or 0 when it starts at or below."""
    if function(0.0) <= 0:
        return 0.0
    if function(high) > 0:
        return high
    low = 0.0
    while high - low > 1e-6:
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return low


def crossings(grid, qb_of_q, q_of_qb):
    """Q of each point where the two half-curves cross, from the sign changes of f(g(x)) - x."""
    def gap(x):
        return interpolate(grid, q_of_qb, interpolate(grid, qb_of_q, x)) - x

    found = []
    gaps = [gap(x) for x in grid]
    for index in range(len(grid) - 1):
        a, b = gaps[index], gaps[index + 1]
        if a == 0:
            found.append(grid[index])
        elif a * b < 0:
            low, high = grid[index], grid[index + 1]
            for _ in range(60):
                middle = (low + high) / 2
                if (gap(middle) > 0) == (a > 0):
                    low = middle
                else:
                    high = middle
            found.append((low + high) / 2)
    if gaps[-1] == 0:
        found.append(grid[-1])
    return found


def golden_maximum(function, low, high):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    while b - a > 1e-7:
        if function(c) >= function(d):
            b, d = d, c
            c = b - ratio * (b - a)
        else:
            a, c = c, d
            d = a + ratio * (b - a)
    return max(function(a), function(b), function(low), function(high))


def lobes(grid, qb_of_q, q_of_qb, vdd):
    """Sides in V of the largest square in the lobe with Q low and in the one with Q high.

    In the lobe with Q low the curve of Q against QB bounds the square from below and on the
    left, and the curve of QB against Q from above and on the right. So the square's lower
    left corner sits on the first and its upper right corner on the second, and the other
    way round in the lobe with Q high. A cell with one state has no lobes and gives 0.
    """
    found = crossings(grid, qb_of_q, q_of_qb)
    if len(found) == 1:
        return 0.0, 0.0
    if len(found) != 3:
        raise SecondError(f"the half-curves cross {len(found)} times, where a cell gives one or three")
    _, middle, _ = found
    middle_qb = interpolate(grid, qb_of_q, middle)

    def side_low(qb):
        q = interpolate(grid, q_of_qb, qb)
        return falling_root(lambda s: interpolate(grid, qb_of_q, q + s) - (qb + s), vdd)

    def side_high(q):
        qb = interpolate(grid, qb_of_q, q)
        return falling_root(lambda s: interpolate(grid, q_of_qb, qb + s) - (q + s), vdd)

    sides = []
    for side, start in ((side_low, middle_qb), (side_high, middle)):
        points = [start] + [value for value in grid if value > start]
        values = [side(point) for point in points]
        best = max(range(len(points)), key=values.__getitem__)
        low = points[max(best - 1, 0)]
        high = points[min(best + 1, len(points) - 1)]
        sides.append(golden_maximum(side, low, high))
    return tuple(sides)


def second_lobes(run, vdd):
    """{(mode, row): (low, high)} in mV from the curves of second.tt."""
    found = {}
    for mode in MODES:
        path = Path(run) / "second.tt" / f"{mode}.txt"
        for row, (grid, qb_of_q, q_of_qb) in read_curves(path, vdd).items():
            try:
                low, high = lobes(grid, qb_of_q, q_of_qb, vdd)
            except SecondError as error:
                raise SecondError(f"{path}, row {row}: {error}") from None
            found[(mode, row)] = (1000 * low, 1000 * high)
    return found


# the bench and the slow fall

def one_number(path, text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise SecondError(f"{path}: {len(found)} lines of {what}, expected 1")
    return found[0]


def bench_figures(path):
    """Lobes {(mode, row): (low, high)}, write levels {row: mV} and the figures of a bench log."""
    text = read_text(path, "bench log")
    lobes_found = {}
    for mode in MODES:
        for row in ROWS:
            pair = one_number(path, text, rf"^cell_margins: {mode} lobes of row {row}, ({NUMBER}) mV with Q low "
                                          rf"and ({NUMBER}) mV with Q high\s*$", f"{mode} lobes of row {row}")
            lobes_found[(mode, row)] = tuple(float(value) for value in pair)
    pair = one_number(path, text, rf"^cell_margins: highest BL that flips the cell, ({NUMBER}) mV in row 0 and "
                                  rf"({NUMBER}) mV in row 63\s*$", "write levels")
    writes = dict(zip(ROWS, (float(value) for value in pair)))
    figures = {}
    for name in ("read_snm_mv", "hold_snm_mv", "write_mv"):
        figures[name] = float(one_number(path, text, rf"^{name} = ({NUMBER})\s*$", name))
    for name, value in [*((f"{mode} lobes of row {row}", side) for (mode, row), sides in lobes_found.items()
                          for side in sides), *((f"write of row {row}", value) for row, value in writes.items()),
                        *figures.items()]:
        if not math.isfinite(value) or value < 0:
            raise SecondError(f"{path}: {name} is {value}, expected a number of at least 0")
    return lobes_found, writes, figures


def ramp_levels(path):
    text = read_text(path, "log of the slow fall")
    levels = {}
    for row in ROWS:
        value = float(one_number(path, text, rf"^ramp_row{row}_mv = ({NUMBER})\s*$", f"ramp_row{row}_mv"))
        if not math.isfinite(value) or value <= 0:
            raise SecondError(f"{path}: ramp_row{row}_mv is {value}, expected a positive number")
        levels[row] = value
    return levels


# judgement

def comparisons(second, bench_lobes, ramp, bench_writes, figures):
    """(what, second reading, bench, tolerance) of every pair."""
    pairs = []
    for (mode, row), sides in sorted(second.items()):
        for lobe, value, bench in zip(LOBES, sides, bench_lobes[(mode, row)]):
            pairs.append((f"{mode}, row {row}, lobe with Q {lobe}", value, bench, SNM_TOLERANCE_MV))
    for mode in MODES:
        smallest = min(side for (at, _), sides in second.items() if at == mode for side in sides)
        pairs.append((f"{mode} margin, the smallest lobe", smallest, figures[f"{mode}_snm_mv"], SNM_TOLERANCE_MV))
    for row in ROWS:
        pairs.append((f"write, row {row}", ramp[row], bench_writes[row], WRITE_TOLERANCE_MV))
    pairs.append(("write margin, the lower row", min(ramp.values()), figures["write_mv"], WRITE_TOLERANCE_MV))
    return pairs


def failures(pairs):
    return [what for what, value, reference, tolerance in pairs if not abs(value - reference) <= tolerance]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder with the runs bench.tt, second.tt and ramp.tt")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        vdd = corner_vdd(run / "second.tt" / "corner.inc")
        second = second_lobes(run, vdd)
        bench_lobes, bench_writes, figures = bench_figures(run / "bench.tt" / "ngspice.log")
        ramp = ramp_levels(run / "ramp.tt" / "ngspice.log")
    except SecondError as error:
        print(f"second: {error}", file=sys.stderr)
        return 1

    pairs = comparisons(second, bench_lobes, ramp, bench_writes, figures)
    print(f"second reading at tt ({vdd:g} V), mV")
    print(f"{'':40} {'second':>9} {'bench':>9} {'difference':>10} {'within':>7}")
    for what, value, reference, tolerance in pairs:
        print(f"{what:40} {value:9.3f} {reference:9.3f} {value - reference:10.3f} {tolerance:7.1f}")
    failed = failures(pairs)
    if failed:
        print(f"second: outside the tolerance: {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
