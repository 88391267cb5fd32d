"""Tests of the pattern bench on behavioural stand-ins for lp_array16x2."""

import re
from pathlib import Path

import pytest

import bench_run

DECK = Path(__file__).resolve().parents[1] / "benches" / "pattern.sp"
ROWS = 16
COLUMNS = 2
VDD = 1.2
LINE_F = 100e-15
CELL_A = 200e-6
PRECHARGE_OHM = 200
PATTERNS = ("all-0", "all-1", "checkerboard", "inverse")
FIGURES = ("bit_errors", "bits_judged", "min_split_mv", "wordline_to_sae_ps", "settle_ps", "restore_mv", "write_mv")
WRONG = re.compile(r"^pattern: wrong bit in read (\d) of row (\d+) in column (\d) of ([\w-]+) holding", re.M)


def timing():
    """The deck's own .param values in seconds, evaluated in order."""
    values = {}
    units = {"p": "e-12", "n": "e-9"}
    for line in DECK.read_text().splitlines():
        if not line.startswith(".param "):
            continue
        for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[len(".param "):]):
            text = re.sub(r"(?<=\d)([pn])\b", lambda unit: units[unit.group(1)], value.strip("{}"))
            values[name] = eval(text, {"__builtins__": {}}, dict(values))
    return values


TIMING = timing()


def strobe(pattern, read, row):
    """Time of the strobe of read 1 or 2 of a row in a pattern's block."""
    return (TIMING["start"] + PATTERNS.index(pattern) * TIMING["block"] + TIMING["first_read"]
            + (ROWS * (read - 1) + row) * TIMING["read_cycle"] + TIMING["strobe"])


def hand_split_mv(weight, wordline_to_sae_ps):
    """Split of a cell that draws weight times CELL_A from its wordline at VDD/2 until SAE at VDD/2."""
    return 1e3 * weight * CELL_A * wordline_to_sae_ps * 1e-12 / LINE_F


# stand-in arrays

def sigmoid(argument):
    return f"(0.5 + 0.5 * tanh({argument}))"


def window(points):
    """PWL text of a level of 1 (scale) or 0 (lift) that takes other values around given times."""
    text = []
    for time, value, rest in points:
        text += [f"{time - 200e-12:.6e} {rest}", f"{time - 199e-12:.6e} {value}",
                 f"{time + 1e-12:.6e} {value}", f"{time + 2e-12:.6e} {rest}"]
    return " ".join(text)


def array(weights=None, stuck=(), flipping=(), without=(), undriven=(), scale=None, lift=None, gain=None,
          rest=None, qb_offset=None):
    """lp_array16x2 of behavioural cells, bitlines, precharge and one sampling amplifier a column.

    A cell writes while its wordline is up and one bitline is below VDD/2, and
    otherwise keeps its state. While its wordline is up it draws CELL_A times its
    weight (default 1) from the bitline on its Q = 0 side. A stuck cell holds
    Q = 1 whatever is written, and a flipping cell inverts its state at the end of
    every read. The amplifier holds V(BL) - V(BLB) from the rise of SAE, and the
    output of the held sign follows V(SAE) times the column's gain (default 1).
    scale and lift map a column to (time, value) pairs: around those times that
    output stands at scale times V(SAE) and both outputs are raised by lift
    times V(SAE). rest maps a column to a constant V(SO) - V(SOB) in V, and
    qb_offset maps a cell to a voltage taken off its QB. A port in without is
    left out, and an output in undriven has nothing on it.
    """
    weights = weights or {}
    gain = gain or {}
    rest = rest or {}
    qb_offset = qb_offset or {}
    scale = scale or {}
    lift = lift or {}
    ports = []
    for column in range(COLUMNS):
        ports += [f"BL{column}", f"BLB{column}"]
    ports += ["PCB"] + [f"WL{row}" for row in range(ROWS)] + ["SAE", "PD"]
    for column in range(COLUMNS):
        ports += [f"DO{column}", f"DOB{column}"]
    ports += ["VDD", "VSS"]

    supply = "v(VDD, VSS)"
    precharge = sigmoid(f"(v(VDD, PCB) - {supply} / 2) / 20m")
    sae = sigmoid(f"(v(SAE, VSS) - {supply} / 2) / 20m")
    lines = [f".subckt lp_array16x2 {' '.join(port for port in ports if port not in without)}"]
    for column in range(COLUMNS):
        bl, blb = f"BL{column}", f"BLB{column}"
        lines += [f"C{bl} {bl} VSS {LINE_F}", f"C{blb} {blb} VSS {LINE_F}",
                  f"Bpre{bl} VDD {bl} I = v(VDD, {bl}) / {PRECHARGE_OHM} * {precharge}",
                  f"Bpre{blb} VDD {blb} I = v(VDD, {blb}) / {PRECHARGE_OHM} * {precharge}",
                  f"Beq{column} {blb} {bl} I = v({blb}, {bl}) / {PRECHARGE_OHM} * {precharge}"]
        zero = sigmoid(f"({supply} / 2 - v({bl}, VSS)) / 20m")
        one = sigmoid(f"({supply} / 2 - v({blb}, VSS)) / 20m")
        pulls = {bl: [], blb: []}
        for row in range(ROWS):
            q, qb, copy = f"Q{row}_{column}", f"QB{row}_{column}", f"M{row}_{column}"
            wordline = sigmoid(f"(v(WL{row}, VSS) - {supply} / 2) / 20m")
            keeper = f"10u * ({supply} * {sigmoid(f'(v({q}, VSS) - {supply} / 2) / 50m')} - v({q}, VSS))"
            current = f"1m * {wordline} * ({one} * v(VDD, {q}) - {zero} * v({q}, VSS)) + {keeper}"
            if (row, column) in stuck:
                current = f"1m * v(VDD, {q})"
            if (row, column) in flipping:
                # the copy takes the inverse of Q while the wordline and SAE are both up,
                # and Q takes the copy once the wordline is down; the two never overlap
                up = sigmoid(f"(v(WL{row}, VSS) - 0.8 * {supply}) / 20m")
                down = sigmoid(f"(0.2 * {supply} - v(WL{row}, VSS)) / 20m")
                target = f"({sae} * v(VDD, {q}) + (1 - {sae}) * v({q}, VSS))"
                hold = f"10u * ({supply} * {sigmoid(f'(v({copy}, VSS) - {supply} / 2) / 50m')} - v({copy}, VSS))"
                lines += [f"C{copy} {copy} VSS 1f",
                          f"B{copy} VSS {copy} I = 1m * {up} * ({target} - v({copy}, VSS)) + {hold}"]
                current += f" + 1m * {down} * v({copy}, {q})"
            lines += [f"C{q} {q} VSS 1f", f"B{q} VSS {q} I = {current}",
                      f"B{qb} {qb} VSS V = v(VDD, {q}) - {qb_offset.get((row, column), 0)}"]
            high = sigmoid(f"(v({q}, VSS) - {supply} / 2) / 20m")
            weight = weights.get((row, column), 1)
            pulls[bl].append(f"{weight} * {wordline} * (1 - {high})")
            pulls[blb].append(f"{weight} * {wordline} * {high}")
        for line, terms in pulls.items():
            lines.append(f"Bread{line} {line} VSS I = {CELL_A} * tanh(v({line}, VSS) / 50m) * ({' + '.join(terms)})")

        held = f"S{column}"
        lines += [f"C{held} {held} VSS 1f",
                  f"B{held} VSS {held} I = 1m * (1 - {sae}) * (v({bl}, {blb}) - v({held}, VSS))",
                  f"BSO_{column} SO_{column} VSS V = {supply}",
                  f"BSOB_{column} SOB_{column} VSS V = {supply} - {rest.get(column, 0)}"]

        level_scale, level_lift = "1", "0"
        if column in scale:
            lines.append(f"Vscale{column} scale{column} VSS PWL(0 1 {window((t, v, 1) for t, v in scale[column])})")
            level_scale = f"v(scale{column}, VSS)"
        if column in lift:
            lines.append(f"Vlift{column} lift{column} VSS PWL(0 0 {window((t, v, 0) for t, v in lift[column])})")
            level_lift = f"v(lift{column}, VSS)"
        for output, sign in ((f"DO{column}", ""), (f"DOB{column}", "-")):
            if output in without or output in undriven:
                continue
            decision = sigmoid(f"{sign}v({held}, VSS) / 5m")
            lines.append(f"B{output} {output} VSS V = v(SAE, VSS) * {gain.get(column, 1)} * ({decision} * {level_scale}"
                         f" + {level_lift})")
    lines += [".ends lp_array16x2", ""]
    return "\n".join(lines)


def run_bench(run_dir, cells):
    return bench_run.run_bench(DECK, run_dir, cells, {}, kit=True)


def assert_no_figure(result):
    assert result.code != 0, result.log
    assert not set(FIGURES) & set(result.all_figures()), result.log


def assert_counted(result, errors):
    assert result.code == 0, result.log
    assert not re.search(r"^Error", result.log, re.M | re.I), result.log
    figures = result.all_figures()
    assert figures["bit_errors"] == errors, result.log
    assert figures["bits_judged"] == len(PATTERNS) * ROWS * 2 * COLUMNS
    return figures


def wrong_bits(result):
    return sorted((pattern, int(read), int(row), int(column))
                  for read, row, column, pattern in WRONG.findall(result.log))


# right arrays

def hand_settle_ps(gain):
    """SAE at VDD/2 to an output of gain times V(SAE) at 90% of VDD, on the deck's linear SAE ramp."""
    return 1e12 * TIMING["sae_ramp"] * (0.9 / gain - 0.5)


# each case has its lowest split, slowest settle, largest restore and least write
# in the other column from the other case
@pytest.mark.parametrize("edits, least, least_split, settle, restore, write", [
    ({"weights": {(3, 0): 0.8, (12, 1): 0.9}, "gain": {0: 1.0, 1: 1.2}, "rest": {0: 0.006, 1: -0.004},
      "qb_offset": {(2, 0): 0.1, (13, 1): 0.05}}, (3, 0), 0.8, hand_settle_ps(1.0), 6, 1100),
    ({"weights": {(3, 0): 0.9, (12, 1): 0.7}, "gain": {0: 1.5, 1: 1.1}, "rest": {0: 0.004, 1: -0.007},
      "qb_offset": {(2, 0): 0.05, (13, 1): 0.15}}, (12, 1), 0.7, hand_settle_ps(1.1), 7, 1050),
], ids=["column0_worst", "column1_worst"])
def test_right_array_gives_no_wrong_bit(tmp_path, edits, least, least_split, settle, restore, write):
    result = run_bench(tmp_path, [array(**edits)])
    figures = assert_counted(result, 0)

    # the wordline follows its driver's input by a few ps
    ideal_ps = 1e12 * (TIMING["sae_delay"] + TIMING["sae_ramp"] / 2 - TIMING["edge"] / 2)
    assert ideal_ps - 25 < figures["wordline_to_sae_ps"] < ideal_ps
    assert figures["min_split_mv"] == pytest.approx(hand_split_mv(least_split, figures["wordline_to_sae_ps"]), rel=0.03)
    row, column = least
    assert re.search(rf"^pattern: lowest split at read \d of row {row} in column {column} of ", result.log, re.M)

    assert figures["settle_ps"] == pytest.approx(settle, abs=0.5)
    assert figures["restore_mv"] == pytest.approx(restore, abs=0.01)
    assert figures["write_mv"] == pytest.approx(write, abs=15)


# wrong bits, counted from the four patterns
#
# A cell stuck at Q = 1 in row 9 of column 0 reads wrong where it should hold 0: both
# reads of all-0, and both of the inverse checkerboard, where row + column is odd.
# A cell in row 5 of column 1 that flips on every read reads wrong in the second
# read of each pattern. Two more bits sit just past the 90% and 10% limits, and two
# just inside them.

STUCK = [("all-0", 1, 9, 0), ("all-0", 2, 9, 0), ("inverse", 1, 9, 0), ("inverse", 2, 9, 0)]
FLIPPED = [(pattern, 2, 5, 1) for pattern in PATTERNS]
PAST = [("checkerboard", 1, 2, 1), ("all-1", 1, 11, 1)]


def test_wrong_bits_are_counted(tmp_path):
    scale = {1: [(strobe("checkerboard", 1, 2), 0.9 - 0.002 / VDD), (strobe("checkerboard", 2, 2), 0.9 + 0.002 / VDD)]}
    lift = {1: [(strobe("all-1", 1, 11), 0.1 + 0.002 / VDD), (strobe("all-1", 2, 11), 0.1 - 0.002 / VDD)]}
    cell = array(stuck=[(9, 0)], flipping=[(5, 1)], scale=scale, lift=lift)
    result = run_bench(tmp_path, [cell])
    figures = assert_counted(result, len(STUCK) + len(FLIPPED) + len(PAST))
    assert wrong_bits(result) == sorted(STUCK + FLIPPED + PAST)
    # the stuck and flipped cells split their bitlines away from the stored value
    assert figures["min_split_mv"] == pytest.approx(-hand_split_mv(1, figures["wordline_to_sae_ps"]), rel=0.03)
    least = re.search(r"^pattern: lowest split at read (\d) of row (\d+) in column (\d) of ([\w-]+)$", result.log, re.M)
    assert least, result.log
    read, row, column, pattern = least.groups()
    assert (pattern, int(read), int(row), int(column)) in STUCK + FLIPPED


# arrays that cannot be read

@pytest.mark.parametrize("edits, message", [
    ({"undriven": ("DO1",)}, r"pattern: the array has no net do1"),
    ({"undriven": ("DOB0",)}, r"pattern: the array has no net dob0"),
    ({"without": ("DO1",)}, None),
], ids=["do1_undriven", "dob0_undriven", "do1_absent"])
def test_missing_output_fails(tmp_path, edits, message):
    result = run_bench(tmp_path, [array(**edits)])
    assert_no_figure(result)
    if message:
        assert re.search(message, result.log), result.log


@pytest.mark.parametrize("net, message", [
    ("SOB_1", r"pattern: the array has no net xarray.sob_1"),
    ("Q7_0", r"Nodeset on non-existent node - xarray.q7_0"),
    ("QB15_1", r"Nodeset on non-existent node - xarray.qb15_1"),
])
def test_missing_inner_net_fails(tmp_path, net, message):
    cell = re.sub(rf"^(\S+) {net} VSS ", r"\1 renamed VSS ", array(), flags=re.M)
    cell = re.sub(rf"\b{net}\b", "renamed", cell)
    result = run_bench(tmp_path, [cell])
    assert_no_figure(result)
    assert re.search(message, result.log), result.log


def test_wordline_that_does_not_rise_fails(tmp_path):
    shorted = array().replace(".ends lp_array16x2", "Rshort WL7 VSS 1\n.ends lp_array16x2")
    result = run_bench(tmp_path, [shorted])
    assert_no_figure(result)
    assert re.search(r"pattern: the wordline of row 7 does not rise before SAE in read 1 of all-0", result.log), result.log


def test_run_that_stops_early_fails(tmp_path):
    broken = array().replace(".ends lp_array16x2", "Bbroken broken VSS V = sqrt(20n - time)\n"
                                                    "Rbroken broken VSS 1k\n.ends lp_array16x2")
    result = run_bench(tmp_path, [broken])
    assert_no_figure(result)
    assert re.search(r"pattern: the transient run does not reach [\d.]+ ns", result.log), result.log


def test_missing_array_fails(tmp_path):
    assert_no_figure(run_bench(tmp_path, []))


def test_array_without_operating_point_fails(tmp_path):
    broken = array().replace(".ends lp_array16x2", "Bbroken broken VSS V = sqrt(-1 - v(VDD, VSS))\n"
                                                    "Rbroken broken VSS 1meg\n.ends lp_array16x2")
    assert_no_figure(run_bench(tmp_path, [broken]))


# the deck's timing as the tests read it

def test_timing_is_read_from_the_deck():
    assert TIMING["strobe"] == pytest.approx(TIMING["wordline_start"] + TIMING["sae_delay"] + TIMING["sae_ramp"]
                                             + TIMING["sense_window"])
    assert TIMING["block"] == pytest.approx(16 * TIMING["write_cycle"] + TIMING["recovery"] + 32 * TIMING["read_cycle"])
    assert TIMING["sae_ramp"] == pytest.approx(60e-12)
