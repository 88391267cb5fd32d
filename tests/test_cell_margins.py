"""Tests of the static noise margin and write margin bench on stand-in columns of behavioural cells."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

import pytest
import tomllib

import bench_run

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "benches" / "cell_margins.sp"
ROWS = 64
VDD = 1.2
FIGURES = ("read_snm_mv", "read_snm_pct", "hold_snm_mv", "hold_snm_pct", "write_mv", "write_pct")

# inverter output conductance and the width of its transition, in S and V
G = 1e-4
WIDTH = 1e-4

# The bench takes the largest sample of each lobe. The stand-ins' lobes are rectangles whose
# long side exceeds the short one by far more than a step of the sweep, so a sample lies on
# the flat top, which tilts by WIDTH over the swing. The write sweep stops at the first
# flipped point of steps of VDD/1200.
SNM_TOLERANCE_MV = 0.05
WRITE_STEP_MV = 1000 * VDD / 1200


@dataclass(frozen=True)
class Cell:
    """One behavioural 6T cell: two inverters with a sharp transition and two pass conductances.

    trip_q is where the inverter that drives QB switches (its input is Q), trip_qb that of the
    inverter driving Q. With the wordline on, each pass conductance pulls its node up at
    g_up, as an NMOS pass gate does towards a bitline at VDD, and down at g_down, which
    sets how hard BL writes. bump adds a rise to the curve of the inverter that drives Q,
    stair splits each inverter's fall into two halves that far either side of its trip,
    and without names a storage net that the cell lacks.
    """
    trip_q: float = 0.8
    trip_qb: float = 0.7
    g_up: float = G / 9
    g_down: float = 4 * G
    bump: float = 0.0
    stair: float = 0.0
    without: str = ""


def inverter(output, control, trip, bump=0.0, stair=0.0):
    def level(at):
        return f"max(0, min(1, ({at} + {WIDTH} / 2 - v({control}, VSS)) / {WIDTH}))"

    if stair:
        shape = f"v(VDD, VSS) * ({level(trip - stair)} + {level(trip + stair)}) / 2"
    else:
        shape = f"v(VDD, VSS) * {level(trip)}"
    if bump:
        # a rise of the output half way up its input swing, which no inverter has
        shape += f" + {bump} * exp(-pow((v({control}, VSS) - {trip / 2}) / 0.02, 2))"
    return f"{G} * ({shape} - v({output}, VSS))"


def column(cells=None, default=Cell()):
    """lp_column64 whose rows 0 and 63 and the rows in cells are behavioural cells, the one in
    cells or else default, and whose other rows are held at Q = 1 by resistors."""
    cells = cells or {}
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    lines = [f".subckt lp_column64 BL BLB PCB {wordlines} VDD VSS", "Rpcb PCB VSS 1g"]
    for row in range(ROWS):
        q, qb = f"Q{row}", f"QB{row}"
        if row not in (0, 63) and row not in cells:
            # the rows that the bench only holds at Q = 1
            lines += [f"Rq{row} {q} VDD 1k", f"Rqb{row} {qb} VSS 1k"]
            continue
        cell = cells.get(row, default)
        on = f"v(WL{row}, VSS) / v(VDD, VSS)"
        if cell.without == "Q":
            lines.append(f"Bqb{row} {qb} VSS V = 0")
            continue
        if cell.without == "QB":
            lines.append(f"Bq{row} {q} VSS V = v(VDD, VSS)")
            continue
        lines.append(f"Bl{row} VSS {q} I = {inverter(q, qb, cell.trip_qb, cell.bump, cell.stair)}")
        lines.append(f"Br{row} VSS {qb} I = {inverter(qb, q, cell.trip_q, stair=cell.stair)}")
        for node, line in ((q, "BL"), (qb, "BLB")):
            lines.append(f"Bg{node} {line} {node} I = {on} * (max(v({line}, {node}), 0) * {cell.g_up}"
                         f" + min(v({line}, {node}), 0) * {cell.g_down})")
    lines.append(".ends lp_column64")
    return "\n".join(lines) + "\n"


# hand figures of a stand-in cell

def lobes(cell, wordline, vdd=VDD, width=WIDTH):
    """Sides of the largest square in the lobe with Q low and in the lobe with Q high, in V.

    Each half-curve is flat at its rails and falls across width at its trip point, and with
    the wordline on the low rail sits at alpha VDD, where the inverter and the pull-up of
    the pass conductance balance. A lobe is then a rectangle whose edges on the transitions
    lean by kappa, and its square has one corner at the end of a transition.
    """
    alpha = cell.g_up / (G + cell.g_up) if wordline else 0.0
    low = alpha * vdd
    kappa = width / ((1 - alpha) * vdd)
    half = width / 2
    trip_q, trip_qb = cell.trip_q, cell.trip_qb

    width_low, height_low = trip_q - low, vdd - trip_qb
    width_high, height_high = vdd - trip_q, trip_qb - low
    for across, up in ((width_low, height_low), (width_high, height_high)):
        assert abs(across - up) > 0.1, "the stand-in's lobe is too close to a square for an exact figure"
    if width_low < height_low:
        side_low = (trip_q + half - low - kappa * (trip_qb + half - low)) / (1 + kappa)
    else:
        side_low = (vdd - trip_qb - half + kappa * (trip_q - half - low)) / (1 + kappa)
    if width_high < height_high:
        side_high = (vdd - trip_q - half + kappa * (trip_qb - half - low)) / (1 + kappa)
    else:
        side_high = (trip_qb + half - low - kappa * (trip_q + half - low)) / (1 + kappa)
    return side_low, side_high


def write_level(cell, vdd=VDD):
    """Highest BL, in V, at which a cell holding Q = 1 flips with its wordline on and BLB at VDD.

    With Q high, QB sits where the inverter and the pull-up from BLB balance. As BL falls, Q
    follows the divider of the inverter against g_down and moves QB up the other inverter's
    transition. The cell flips once QB reaches the start of the transition of the inverter
    that drives Q.
    """
    start = cell.trip_qb - WIDTH / 2
    level = (start * (G + cell.g_up) - cell.g_up * vdd) / G
    assert 0 < level < vdd, "the stand-in's QB never reaches the transition of its other inverter"
    q = cell.trip_q + WIDTH / 2 - WIDTH * level / vdd
    return (q * (G + cell.g_down) - G * vdd) / cell.g_down


def snm_mv(cells, wordline, vdd=VDD):
    return 1000 * min(min(lobes(cell, wordline, vdd)) for cell in cells)


# runs

def run_bench(run_dir, cells=None, default=Cell(), vdd=VDD):
    parameters = {} if vdd == VDD else {"vdd": vdd}
    return bench_run.run_bench(DECK, run_dir, [column(cells, default)], parameters)


def lobe_lines(result):
    """Lobes that the bench reports, keyed by mode and row, in mV."""
    found = re.findall(r"^cell_margins: (read|hold) lobes of row (\d+), (\S+) mV with Q low and (\S+) mV with Q high",
                       result.log, re.M)
    return {(mode, int(row)): (float(low), float(high)) for mode, row, low, high in found}


def assert_passes(result):
    assert result.code == 0, result.log
    assert not re.search(r"^Error", result.log, re.M | re.I), result.log
    assert set(FIGURES) <= set(result.all_figures()), result.log
    for name in FIGURES:
        assert len(result.figures(name)) == 1, result.log


def assert_no_figure(result, message):
    assert result.code != 0, result.log
    assert not set(FIGURES) & set(result.all_figures()), result.log
    assert re.search(message, result.log), result.log


def bound(row):
    config = tomllib.loads((REPO / "signoff" / "readpath.toml").read_text())
    rows = [spec for spec in config["spec"] if spec["name"] == row]
    assert len(rows) == 1, f"no single row {row} in signoff/readpath.toml"
    return rows[0]


# the rows that read the bench

@pytest.mark.parametrize("row, figure, stretch", [
    ("cell_read_snm", "cell_margins.read_snm_pct", False),
    ("cell_write_margin", "cell_margins.write_pct", False),
    ("cell_hold_snm", "cell_margins.hold_snm_pct", True),
])
def test_rows_hold_ten_percent(row, figure, stretch):
    spec = bound(row)
    assert spec["figure"] == figure
    assert spec["min"] == 10 and "max" not in spec
    assert spec.get("stretch", False) == stretch
    assert "corners" not in spec


# the worst lobe and the worst row

@pytest.mark.parametrize("cells, lobe, writes", [
    ({0: Cell(trip_q=0.35)}, (0, "low"), 0),
    ({63: Cell(trip_q=0.9, g_down=G)}, (63, "high"), 63),
], ids=["row0_q_low", "row63_q_high"])
def test_worst_lobe_and_row_count(tmp_path, cells, lobe, writes):
    result = run_bench(tmp_path, cells)
    assert_passes(result)
    reported = lobe_lines(result)
    assert set(reported) == {(mode, row) for mode in ("read", "hold") for row in (0, 63)}
    for (mode, row), (low, high) in reported.items():
        side_low, side_high = lobes(cells.get(row, Cell()), mode == "read")
        assert low == pytest.approx(1000 * side_low, abs=SNM_TOLERANCE_MV)
        assert high == pytest.approx(1000 * side_high, abs=SNM_TOLERANCE_MV)

    row, which = lobe
    expected = lobes(cells.get(row, Cell()), True)[0 if which == "low" else 1]
    assert 1000 * expected == pytest.approx(snm_mv([cells.get(at, Cell()) for at in (0, 63)], True))
    assert result.figures("read_snm_mv") == [pytest.approx(1000 * expected, abs=SNM_TOLERANCE_MV)]
    hold = snm_mv([cells.get(at, Cell()) for at in (0, 63)], False)
    assert result.figures("hold_snm_mv") == [pytest.approx(hold, abs=SNM_TOLERANCE_MV)]

    levels = {row: 1000 * write_level(cells.get(row, Cell())) for row in (0, 63)}
    assert min(levels, key=levels.get) == writes
    reported = re.search(r"^cell_margins: highest BL that flips the cell, (\S+) mV in row 0 and (\S+) mV in row 63",
                         result.log, re.M)
    assert reported, result.log
    for row, value in zip((0, 63), reported.groups()):
        assert levels[row] - WRITE_STEP_MV < float(value) <= levels[row] + 1e-3
    (write,) = result.figures("write_mv")
    assert levels[writes] - WRITE_STEP_MV < write <= levels[writes] + 1e-3


# just inside and just outside the 10% rows

def with_write_level(cell, level):
    """cell with the trip_q that gives it the write level level, from the inverse of write_level."""
    q = (level * cell.g_down + G * VDD) / (G + cell.g_down)
    drive = ((cell.trip_qb - WIDTH / 2) * (G + cell.g_up) - cell.g_up * VDD) / G
    return replace(cell, trip_q=q - WIDTH / 2 + WIDTH * drive / VDD)


# Each read case also sits on one side of the write row. The read lobe with Q high is
# limited by trip_qb above the low rail, which the read lifts to 0.12 V, and each hold
# case by VDD - trip_qb in its lobe with Q low.
@pytest.mark.parametrize("cell, read, hold, write", [
    (with_write_level(Cell(trip_qb=0.12 + 0.1176), 0.1224), "below", None, "above"),
    (with_write_level(Cell(trip_qb=0.12 + 0.1224), 0.1176), "above", None, "below"),
    (Cell(trip_q=0.6, trip_qb=VDD - 0.1176), None, "below", None),
    (Cell(trip_q=0.6, trip_qb=VDD - 0.1224), None, "above", None),
], ids=["read_below_write_above", "read_above_write_below", "hold_below", "hold_above"])
def test_margins_at_ten_percent(tmp_path, cell, read, hold, write):
    result = run_bench(tmp_path, default=cell)
    assert_passes(result)
    for name, side, wordline in (("read_snm_pct", read, True), ("hold_snm_pct", hold, False)):
        if side:
            expected = snm_mv([cell], wordline) / (10 * VDD)
            assert (9.7 < expected < 9.9) if side == "below" else (10.1 < expected < 10.3)
            assert result.figures(name) == [pytest.approx(expected, abs=0.01)]
    if write:
        level = write_level(cell)
        assert (0.117 < level < 0.119) if write == "below" else (0.121 < level < 0.123)
        (percent,) = result.figures("write_pct")
        assert 100 * (level - WRITE_STEP_MV / 1000) / VDD < percent <= 100 * level / VDD + 1e-6
        assert (percent < 10) if write == "below" else (percent > 10)


def test_percent_follows_the_supply(tmp_path):
    vdd = 1.08
    result = run_bench(tmp_path, vdd=vdd)
    assert_passes(result)
    figures = result.all_figures()
    for name in ("read_snm", "hold_snm"):
        assert figures[f"{name}_pct"] == pytest.approx(figures[f"{name}_mv"] / (10 * vdd), rel=1e-5)
    assert figures["write_pct"] == pytest.approx(figures["write_mv"] / (10 * vdd), rel=1e-5)
    assert figures["read_snm_mv"] == pytest.approx(snm_mv([Cell()], True, vdd), abs=SNM_TOLERANCE_MV)


# cells that fail

def test_cell_that_never_flips_fails(tmp_path):
    result = run_bench(tmp_path, {63: Cell(g_down=G / 20)})
    assert_no_figure(result, r"cell_margins: xqb\.q63 never flips, even with BL at 0 V")


def test_read_that_upsets_the_stored_one_fails(tmp_path):
    # QB of the held one climbs past the trip of the inverter that drives Q, so the
    # wordline alone flips the cell before BL moves
    result = run_bench(tmp_path, {0: Cell(trip_qb=0.1)})
    assert_no_figure(result, r"cell_margins: xq\.q0 does not hold Q = 1 at BL = 1\.2 V")
    assert re.search(r"the read curves of row 0 cross once", result.log), result.log


def test_read_with_one_state_gives_zero(tmp_path):
    # the read lifts the low rail past the trip of the inverter that drives QB
    cell = Cell(trip_q=0.1, g_down=20 * G)
    result = run_bench(tmp_path, {63: cell})
    assert_passes(result)
    assert re.search(r"the read curves of row 63 cross once, so the cell has one state and no margin",
                     result.log), result.log
    assert result.figures("read_snm_mv") == [0]
    assert result.figures("read_snm_pct") == [0]
    assert result.figures("hold_snm_mv") == [pytest.approx(1000 * min(lobes(cell, False)), abs=SNM_TOLERANCE_MV)]


# A net that the deck names only in a nodeset stops ngspice, one that it forces is a node
# of the deck alone, and one that only controls a loop leaves no operating point.
@pytest.mark.parametrize("row, without, message", [
    (5, "Q", r"Nodeset on non-existent node - xq\.q5"),
    (0, "Q", r"cell_margins: the operating point with every wordline off failed"),
    (63, "QB", r"cell_margins: the operating point with every wordline off failed"),
])
def test_missing_inner_net_fails(tmp_path, row, without, message):
    result = run_bench(tmp_path, {row: Cell(without=without)})
    assert_no_figure(result, message)


def test_curve_that_rises_fails(tmp_path):
    result = run_bench(tmp_path, {0: Cell(bump=0.3)})
    assert_no_figure(result, r"cell_margins: Q of row 0 falls along the (read|hold) sweep")


def test_curves_that_cross_five_times_fail(tmp_path):
    # two staircases with a step half way cross on each step and on the middle of both
    result = run_bench(tmp_path, {63: Cell(trip_q=0.6, trip_qb=0.6, stair=0.3)})
    assert_no_figure(result, r"cell_margins: the read curves of row 63 cross more than three times")


def test_missing_column_fails(tmp_path):
    result = bench_run.run_bench(DECK, tmp_path, [], {})
    assert result.code != 0, result.log
    assert not set(FIGURES) & set(result.all_figures()), result.log


def test_column_without_operating_point_fails(tmp_path):
    broken = column().replace(".ends lp_column64",
                              "Bbroken broken VSS V = sqrt(-1 - v(VDD, VSS))\nRbroken broken VSS 1meg\n.ends lp_column64")
    result = bench_run.run_bench(DECK, tmp_path, [broken], {})
    assert result.code != 0, result.log
    assert not set(FIGURES) & set(result.all_figures()), result.log
