"""Tests of the scripts of doc/runs/cell_margins: the stand-in column, the second reading and the table."""

import importlib.util
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from test_cell_margins import G, Cell, lobes

REPO = Path(__file__).resolve().parent.parent
RUNS = REPO / "doc" / "runs" / "cell_margins"


def load(name):
    spec = importlib.util.spec_from_file_location(f"cell_margins_{name}", RUNS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(RUNS))
    spec.loader.exec_module(module)
    return module


column = load("column")
second = load("second")
table = load("table")

VDD = 1.2
CORNERS = table.CORNERS


# stand-in column

OURS = """** sch_path: lp_bitcell.sch
.subckt lp_bitcell BL BLB WL VDD VSS
*.PININFO BL:B BLB:B WL:I VDD:B VSS:B
Xmpul Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
Xmpgl BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Xmpdr QB Q VSS VSS
+ sg13_lv_nmos w=0.45u l=0.13u ng=1
.ends
"""

KIT = f""".subckt {column.kit_bitcell.SUBCIRCUIT} BLC_BOT BLC_TOP BLT_BOT BLT_TOP LWL NW PW RWL VDD VSS
XMN2 BLT_BOT LWL NT PW sg13_lv_nmos m=1 w=300.0n l=130.00n ng=1 nrd=0 nrs=0
XMN3 NC RWL BLC_TOP PW sg13_lv_nmos m=1 w=300.0n l=130.00n ng=1 nrd=0 nrs=0
XMP0 NC NT VDD NW sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1 nrd=0 nrs=0
R1 BLC_BOT BLC_TOP 1e-3
R2 RWL LWL 1e-3
R9 NT VSS 1e-3
.ends {column.kit_bitcell.SUBCIRCUIT}
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_column_of_our_cell(tmp_path):
    text = column.column(write(tmp_path, OURS), "ours")
    lines = text.splitlines()
    assert lines[2].split()[:4] == [".subckt", "lp_column64", "BL", "BLB"]
    assert lines[2].split()[-2:] == ["VDD", "VSS"] and len(lines[2].split()) == 2 + 3 + 64 + 2
    assert "Xmpgl_0 BL WL0 Q0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1" in lines
    assert "Xmpdr_63 QB63 Q63 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1" in lines
    assert sum(line.startswith("X") for line in lines) == 3 * 64
    assert lines[-1] == ".ends lp_column64"


def test_column_of_the_kit_cell_merges_its_port_pairs(tmp_path):
    text = column.column(write(tmp_path, KIT), "kit")
    lines = text.splitlines()
    assert "XMN2_5 BL WL5 Q5 VSS sg13_lv_nmos m=1 w=300.0n l=130.00n ng=1 nrd=0 nrs=0" in lines
    assert "XMN3_5 QB5 WL5 BLB VSS sg13_lv_nmos m=1 w=300.0n l=130.00n ng=1 nrd=0 nrs=0" in lines
    assert "XMP0_5 QB5 Q5 VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1 nrd=0 nrs=0" in lines
    # the bitline and wordline joins vanish, a resistor between two other nets stays
    assert not any(line.startswith(("R1_", "R2_")) for line in lines)
    assert "R9_63 Q63 VSS 1e-3" in lines


@pytest.mark.parametrize("text, message", [
    (OURS.replace("lp_bitcell BL", "other BL"), "no subcircuit lp_bitcell"),
    (OURS.replace(".ends\n", ""), "subcircuit lp_bitcell has no .ends"),
    (OURS.replace("BL BLB WL VDD VSS", "BL BLB WL VDD"), "has ports BL BLB WL VDD, expected BL BLB VDD VSS WL"),
    (OURS.replace("Xmpul Q QB", "Xmpul Q NODE"), "net NODE of Xmpul has no place in the column"),
    (OURS.replace("Xmpul Q QB VDD VDD", "Cload Q VSS 1f\nXmpul Q QB VDD VDD"), "cannot place Cload"),
    (OURS.replace("Xmpgl BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1", "Xmpgl BL WL"), "Xmpgl has 2 fields"),
    ("\n".join(line for line in OURS.splitlines() if not line.startswith(("X", "+"))) + "\n", "has no MOS device"),
])
def test_column_refuses_a_garbled_cell(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(column.ColumnError, match=re.escape(message)):
        column.column(path, "ours")
    out = tmp_path / "column.spice"
    assert column.main(["ours", str(path), str(out)]) == 1
    assert not out.exists()


def test_column_of_a_missing_file_fails(tmp_path, capsys):
    out = tmp_path / "column.spice"
    assert column.main(["kit", str(tmp_path / "none.spice"), str(out)]) == 1
    assert "none.spice: cannot read the cell's netlist" in capsys.readouterr().err
    assert not out.exists()


# butterfly curves of a stand-in cell, as the second reading's deck writes them

STEP = VDD / 600
START = -second.MARGIN * VDD
WIDTH = 0.02


def curve(trip, low, at):
    """An inverter's output at input at: VDD below its transition, low above it, straight across WIDTH."""
    level = max(0.0, min(1.0, (trip + WIDTH / 2 - at) / WIDTH))
    return low + (VDD - low) * level


def curve_lines(cells, wordline=True):
    """Eight columns on the sweep grid: row 0's QB of forced Q and Q of forced QB, then row 63's."""
    lines = []
    for index in range(round((1 + 2 * second.MARGIN) * VDD / STEP) + 1):
        at = START + index * STEP
        values = []
        for cell in cells:
            alpha = cell.g_up / (G + cell.g_up) if wordline else 0.0
            values += [at, curve(cell.trip_q, alpha * VDD, at), at, curve(cell.trip_qb, alpha * VDD, at)]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    return "\n".join(lines) + "\n"


def hand_lobes_mv(cell, wordline):
    return tuple(1000 * side for side in lobes(cell, wordline, VDD, WIDTH))


# trips on the sweep grid, so that the straight lines between points are the curves themselves
LOW_SMALLER = Cell(trip_q=0.36, trip_qb=0.70)
HIGH_SMALLER = Cell(trip_q=0.90, trip_qb=0.70)


@pytest.mark.parametrize("cell", [LOW_SMALLER, HIGH_SMALLER], ids=["q_low_smaller", "q_high_smaller"])
@pytest.mark.parametrize("wordline", [True, False], ids=["read", "hold"])
def test_squares_of_both_lobes(tmp_path, cell, wordline):
    path = write(tmp_path, curve_lines([cell, cell], wordline), "curves.txt")
    curves = second.read_curves(path, VDD)
    found = second.lobes(*curves[0], VDD)
    expected = hand_lobes_mv(cell, wordline)
    assert [1000 * side for side in found] == pytest.approx(expected, abs=0.005)
    smaller = 0 if cell is LOW_SMALLER else 1
    assert min(range(2), key=lambda index: found[index]) == smaller


def test_one_state_gives_no_lobes(tmp_path):
    # with the wordline on the low rail of QB lies above the trip of the inverter driving Q
    cell = Cell(trip_q=0.6, trip_qb=0.10)
    path = write(tmp_path, curve_lines([cell, cell]), "curves.txt")
    assert second.lobes(*second.read_curves(path, VDD)[63], VDD) == (0.0, 0.0)


def test_five_crossings_fail():
    # two falling staircases, each with a step to VDD/2 half way, cross on each step
    grid = [START + index * STEP for index in range(661)]
    stairs = [curve(0.3, VDD / 2, at) - VDD / 2 + curve(0.9, 0.0, at) / 2 for at in grid]
    with pytest.raises(second.SecondError, match="the half-curves cross 5 times, where a cell gives one or three"):
        second.lobes(grid, stairs, stairs, VDD)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:50], "50 sweep points, expected at least 101"),
    (lambda lines: lines[:-1], "the sweep runs from -0.06 to 1.258 V, expected -0.06 to 1.26 V"),
    (lambda lines: [lines[0] + " 1.0"] + lines[1:], "line 1: expected 8 numbers"),
    (lambda lines: [lines[0].replace("e", "x", 1)] + lines[1:], "line 1: expected 8 numbers"),
    (lambda lines: lines[:5] + [" ".join(["nan"] * 8)] + lines[6:], "line 6: expected 8 numbers"),
    (lambda lines: lines[:5] + [" ".join(["1e999"] * 8)] + lines[6:], "line 6: a value is not finite"),
    (lambda lines: lines[:3] + [lines[3].replace(lines[3].split()[2], "9.0e-01", 1)] + lines[4:],
     "line 4: the four curves are at different sweep points"),
    (lambda lines: lines[:3] + lines[4:], "the sweep points are not evenly spaced"),
])
def test_garbled_curves_fail(tmp_path, edit, message):
    lines = curve_lines([Cell(), Cell()]).splitlines()
    path = write(tmp_path, "\n".join(edit(lines)) + "\n", "curves.txt")
    with pytest.raises(second.SecondError, match=re.escape(message)):
        second.read_curves(path, VDD)


def test_rising_curve_fails(tmp_path):
    lines = curve_lines([Cell(), Cell()]).splitlines()
    words = lines[100].split()
    words[7] = f"{float(words[7]) + 0.002:.9e}"
    lines[100] = " ".join(words)
    path = write(tmp_path, "\n".join(lines) + "\n", "curves.txt")
    with pytest.raises(second.SecondError, match="Q of row 63 rises by 2.00 mV between two sweep points"):
        second.read_curves(path, VDD)


def test_missing_curves_fail(tmp_path):
    with pytest.raises(second.SecondError, match="none.txt: cannot read the curves"):
        second.read_curves(tmp_path / "none.txt", VDD)


# the comparison

def bench_log(lobes_mv, writes_mv):
    lines = ["Circuit: * cell_margins bench"]
    for (mode, row), (low, high) in lobes_mv.items():
        lines.append(f"cell_margins: {mode} lobes of row {row}, {low:.6g} mV with Q low and {high:.6g} mV with Q high")
    lines.append(f"cell_margins: highest BL that flips the cell, {writes_mv[0]:g} mV in row 0 and "
                 f"{writes_mv[63]:g} mV in row 63")
    for mode in ("read", "hold"):
        smallest = min(side for (at, _), sides in lobes_mv.items() if at == mode for side in sides)
        lines += [f"{mode}_snm_mv = {smallest:.6g}", f"{mode}_snm_pct = {smallest / (10 * VDD):.6g}"]
    lowest = min(writes_mv.values())
    lines += [f"write_mv = {lowest:g}", f"write_pct = {lowest / (10 * VDD):.6g}"]
    return "\n".join(lines) + "\n"


def write_run(run, cells, shift_mv=None, ramp_mv=None, bench_writes=None):
    """A run folder whose bench log holds the hand lobes of cells, moved by shift_mv for one lobe."""
    (run / "second.tt").mkdir(parents=True)
    (run / "bench.tt").mkdir()
    (run / "ramp.tt").mkdir()
    (run / "second.tt" / "corner.inc").write_text(f"* tt\n.lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd={VDD:g}\n")
    found = {}
    for mode, wordline in (("read", True), ("hold", False)):
        (run / "second.tt" / f"{mode}.txt").write_text(curve_lines(cells, wordline))
        for row, cell in zip((0, 63), cells):
            found[(mode, row)] = hand_lobes_mv(cell, wordline)
    for key, delta in (shift_mv or {}).items():
        mode, row, lobe = key
        sides = list(found[(mode, row)])
        sides[lobe] += delta
        found[(mode, row)] = tuple(sides)
    writes = bench_writes or {0: 396.0, 63: 395.0}
    ramp = ramp_mv or {0: 396.5, 63: 395.4}
    (run / "bench.tt" / "ngspice.log").write_text(bench_log(found, writes))
    (run / "ramp.tt" / "ngspice.log").write_text("".join(f"ramp_row{row}_mv = {value:g}\n" for row, value in ramp.items()))


@pytest.mark.parametrize("cells", [(LOW_SMALLER, HIGH_SMALLER), (HIGH_SMALLER, LOW_SMALLER)],
                         ids=["row0_q_low", "row63_q_low"])
def test_run_that_agrees_passes(tmp_path, capsys, cells):
    write_run(tmp_path, cells)
    assert second.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    smallest = min(min(hand_lobes_mv(cell, True)) for cell in cells)
    found = re.search(r"^read margin, the smallest lobe\s+(\S+)\s+(\S+)\s+\S+\s+0\.5$", out, re.M)
    assert found, out
    assert [float(value) for value in found.groups()] == pytest.approx([smallest, smallest], abs=0.005)
    assert re.search(r"^write margin, the lower row\s+395\.400\s+395\.000\s+0\.400\s+2\.0$", out, re.M), out


@pytest.mark.parametrize("key, delta, fails", [
    (("read", 0, 0), 0.45, False),
    (("read", 0, 0), 0.55, True),
    (("read", 63, 1), -0.45, False),
    (("read", 63, 1), -0.55, True),
    (("hold", 63, 0), 0.55, True),
    (("hold", 0, 1), -0.55, True),
], ids=["read_inside_up", "read_outside_up", "read_inside_down", "read_outside_down", "hold_up", "hold_down"])
def test_lobe_past_its_tolerance_fails(tmp_path, capsys, key, delta, fails):
    write_run(tmp_path, (LOW_SMALLER, HIGH_SMALLER), shift_mv={key: delta})
    assert second.main([str(tmp_path)]) == (1 if fails else 0)
    mode, row, lobe = key
    message = f"{mode}, row {row}, lobe with Q {('low', 'high')[lobe]}"
    assert (message in capsys.readouterr().err) == fails


@pytest.mark.parametrize("ramp, fails", [
    ({0: 397.9, 63: 395.4}, False),
    ({0: 398.1, 63: 395.4}, True),
    ({0: 396.5, 63: 393.1}, False),
    ({0: 396.5, 63: 392.9}, True),
], ids=["row0_inside", "row0_outside", "row63_inside", "row63_outside"])
def test_write_past_its_tolerance_fails(tmp_path, capsys, ramp, fails):
    write_run(tmp_path, (Cell(), Cell()), ramp_mv=ramp)
    assert second.main([str(tmp_path)]) == (1 if fails else 0)
    assert ("outside the tolerance: write, row" in capsys.readouterr().err) == fails


def test_swapped_lobes_fail(tmp_path, capsys):
    # the bench's lobes of one row in the wrong order
    write_run(tmp_path, (LOW_SMALLER, Cell()))
    log = tmp_path / "bench.tt" / "ngspice.log"
    low, high = hand_lobes_mv(LOW_SMALLER, True)
    log.write_text(log.read_text().replace(f"{low:.6g} mV with Q low and {high:.6g} mV with Q high",
                                           f"{high:.6g} mV with Q low and {low:.6g} mV with Q high"))
    assert second.main([str(tmp_path)]) == 1
    assert "read, row 0, lobe with Q low" in capsys.readouterr().err


@pytest.mark.parametrize("target, edit, message", [
    ("bench.tt/ngspice.log", lambda text: text.replace("cell_margins: hold lobes of row 63", "hold lobes of row 63"),
     "0 lines of hold lobes of row 63, expected 1"),
    ("bench.tt/ngspice.log", lambda text: text + text.splitlines()[1] + "\n", "2 lines of read lobes of row 0"),
    ("bench.tt/ngspice.log", lambda text: re.sub(r"write_mv = \S+", "write_mv = 39x", text),
     "0 lines of write_mv, expected 1"),
    ("bench.tt/ngspice.log", lambda text: re.sub(r"in row 0 and \S+ mV", "in row 0 and -3 mV", text),
     "write of row 63 is -3.0, expected a number of at least 0"),
    ("ramp.tt/ngspice.log", lambda text: text.replace("ramp_row63_mv", "ramp_row_63_mv"),
     "0 lines of ramp_row63_mv, expected 1"),
    ("ramp.tt/ngspice.log", lambda text: text.replace("ramp_row0_mv = 396.5", "ramp_row0_mv = 0"),
     "ramp_row0_mv is 0.0, expected a positive number"),
    ("second.tt/corner.inc", lambda text: text.replace(".param vdd=1.2", ""), "0 lines .param vdd=..., expected 1"),
    ("second.tt/hold.txt", lambda text: "", "0 sweep points, expected at least 101"),
])
def test_garbled_run_fails(tmp_path, capsys, target, edit, message):
    write_run(tmp_path, (Cell(), Cell()))
    path = tmp_path / target
    path.write_text(edit(path.read_text()))
    assert second.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("target", ["bench.tt/ngspice.log", "ramp.tt/ngspice.log", "second.tt/read.txt"])
def test_missing_run_fails(tmp_path, capsys, target):
    write_run(tmp_path, (Cell(), Cell()))
    (tmp_path / target).unlink()
    assert second.main([str(tmp_path)]) == 1
    assert f"{Path(target).name}: cannot read" in capsys.readouterr().err


# the table of single cells

def single_log(read_mv=237.5, hold_mv=479.8, write_mv=396.0, vdd=VDD, extra=""):
    lines = []
    for name, value in (("read_snm", read_mv), ("hold_snm", hold_mv), ("write", write_mv)):
        lines += [f"{name}_mv = {value:g}", f"{name}_pct = {value / (10 * vdd):.6g}"]
    return "\n".join(lines) + "\n" + extra


def write_singles(run, edit=None):
    for kind in table.KINDS:
        for corner in CORNERS:
            folder = run / f"{kind}.{corner}"
            folder.mkdir(parents=True)
            vdd = table.conditions(corner)[1]
            (folder / "ngspice.log").write_text(single_log(vdd=vdd))
            (folder / "column.spice").write_text(f"* {kind}\n")
    if edit:
        kind, corner, text = edit
        (run / f"{kind}.{corner}" / "ngspice.log").write_text(text)


def test_table_of_single_cells(tmp_path, capsys):
    write_singles(tmp_path, ("kit", "ss_1v08_125", single_log(read_mv=150.0, vdd=1.08)))
    assert table.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"ss_1v08_125\s+237\.5\s+21\.99%\s+150\.0\s+13\.89%", out), out
    assert re.search(r"lowest\s+17\.99% ff_1v32_m55\s+13\.89% ss_1v08_125", out), out


@pytest.mark.parametrize("text, message", [
    (single_log(extra="read_snm_mv = 200\n"), "2 lines of read_snm_mv, expected 1"),
    (single_log().replace("write_pct", "write_percent"), "0 lines of write_pct, expected 1"),
    (single_log().replace("hold_snm_mv = 479.8", "hold_snm_mv = 4.79.8"), "cannot read 'hold_snm_mv = 4.79.8'"),
    (single_log().replace("read_snm_mv = 237.5", "read_snm_mv = -1"), "read_snm_mv is -1.0"),
    (single_log(vdd=1.08), "read_snm is 237.5 mV but 21.9907% of 1.2 V"),
])
def test_garbled_single_log_fails(tmp_path, capsys, text, message):
    write_singles(tmp_path, ("ours", "tt", text))
    assert table.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_single_runs_of_different_cells_fail(tmp_path, capsys):
    write_singles(tmp_path)
    (tmp_path / "ours.fs_1v08_m55" / "column.spice").write_text("* another cell\n")
    assert table.main([str(tmp_path)]) == 1
    assert "ours.fs_1v08_m55/column.spice differs from" in capsys.readouterr().err


def values_csv(path, drop=None, extra=()):
    lines = ["row,where,value,unit,netlist", "cell_read_far,tt,73.3,uA,layout"]
    for corner in CORNERS:
        vdd = table.conditions(corner)[1]
        for margin, (mv_row, pct_row) in table.ROWS.items():
            value = {"read": 236.0, "hold": 479.8, "write": 396.0}[margin]
            for name, number, unit in ((mv_row, value, "mV"), (pct_row, value / (10 * vdd), "%")):
                if (name, corner) != drop:
                    lines.append(f"{name},{corner},{number:.6g},{unit},layout")
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def test_table_with_the_sign_off_figures(tmp_path, capsys):
    write_singles(tmp_path)
    values = values_csv(tmp_path / "values.csv")
    assert table.main([str(tmp_path), "--values", str(values)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"tt\s+236\.0\s+19\.67%\s+237\.5\s+19\.79%", out), out


@pytest.mark.parametrize("drop, extra, message", [
    (("cell_write_margin", "sf_1v08_m55"), (), "no cell_write_margin at sf_1v08_m55"),
    (None, ["cell_read_snm,tt,19.7,mV,layout"], "cell_read_snm is '19.7' 'mV'"),
    (None, ["cell_hold_snm_mv,tt cload=10f,479.8,mV,layout"], "cell_hold_snm_mv at 'tt cload=10f'"),
    (None, ["cell_read_snm_mv,tt,230,mV,layout"], "a second cell_read_snm_mv at tt with another value"),
    (None, ["cell_read_snm_mv,tt,236,mV,schematic"], "the rows were run on layout, schematic"),
    (None, ["cell_read_snm_mv,tt,236,mV"], "4 fields, expected 5"),
])
def test_garbled_sign_off_table_fails(tmp_path, drop, extra, message):
    values = values_csv(tmp_path / "values.csv", drop, extra)
    with pytest.raises(table.TableError, match=re.escape(message)):
        table.read_values(values)
