"""Tests of the read-current bench on stand-in columns, and of the comparison of the single-cell runs."""

import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

import bench_run
from ledger_pair import kit_bitcell

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "benches" / "cell_read.sp"
RUNS = REPO / "doc" / "runs" / "cell_read"

sys.path.insert(0, str(RUNS))
corner_module = importlib.import_module("corner")
spec = importlib.util.spec_from_file_location("cell_read_compare", RUNS / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)

CORNERS = corner_module.CORNERS
ROWS = 64


# stand-in columns

def column(flipped=(), without=()):
    """lp_column64 whose read current is set by the parameters of rows 0 and 63.

    A row holds Q = 1 while its wordline is off and the levels q_on and qb_on of
    VDD while it is on. A flipped row holds Q = 0 while off, and a row in
    without has no Q net.
    """
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    lines = [f".subckt lp_column64 BL BLB PCB {wordlines} VDD VSS",
             "Bread BL VSS I = {i_row0} * v(WL0, VSS) / v(VDD, VSS) + {i_row63} * v(WL63, VSS) / v(VDD, VSS)",
             "Rblb BLB VSS 1g",
             "Rpcb PCB VSS 1g"]
    for row in range(ROWS):
        on = f"(v(WL{row}, VSS) / v(VDD, VSS))"
        off_q, off_qb = ("0", "1") if row in flipped else ("1", "0")
        if row not in without:
            lines.append(f"Bq{row} Q{row} VSS V = v(VDD, VSS) * ({off_q} * (1 - {on}) + {{q_on}} * {on})")
        lines.append(f"Bqb{row} QB{row} VSS V = v(VDD, VSS) * ({off_qb} * (1 - {on}) + {{qb_on}} * {on})")
    lines.append(".ends lp_column64")
    return "\n".join(lines) + "\n"


def run_bench(run_dir, far_ua, near_ua, q_on=0.0, qb_on=1.0, **edits):
    parameters = {"i_row0": far_ua * 1e-6, "i_row63": near_ua * 1e-6, "q_on": q_on, "qb_on": qb_on}
    return bench_run.run_bench(DECK, run_dir, [column(**edits)], parameters)


def assert_no_figure(result):
    assert result.code != 0, result.log
    assert not {"far_ua", "near_ua"} & set(result.all_figures()), result.log


@pytest.mark.parametrize("far, near", [(41.0, 67.0), (67.0, 41.0)], ids=["far_lower", "near_lower"])
def test_each_end_is_read_apart(tmp_path, far, near):
    result = run_bench(tmp_path, far, near)
    assert result.code == 0, result.log
    assert not re.search(r"^Error", result.log, re.M | re.I), result.log
    assert result.figures("far_ua") == [pytest.approx(far, rel=1e-4)]
    assert result.figures("near_ua") == [pytest.approx(near, rel=1e-4)]


@pytest.mark.parametrize("far, near, message", [
    (0.0, 50.0, r"cell_read: vbl_far carries no current"),
    (50.0, 0.0, r"cell_read: vbl_near carries no current"),
    (-0.001, 50.0, r"cell_read: vbl_far takes back 0\.001 uA"),
    (50.0, -20.0, r"cell_read: vbl_near takes back 20 uA"),
])
def test_wrong_current_fails(tmp_path, far, near, message):
    result = run_bench(tmp_path, far, near)
    assert_no_figure(result)
    assert re.search(message, result.log), result.log


def test_smallest_current_passes(tmp_path):
    result = run_bench(tmp_path, 0.001, 50.0)
    assert result.code == 0, result.log
    assert result.figures("far_ua") == [pytest.approx(0.001, rel=1e-3)]


# QB - Q of the read cell must exceed VDD / 2
@pytest.mark.parametrize("q_on, qb_on, holds", [(0.245, 0.755, True), (0.255, 0.745, False), (1.0, 0.0, False)],
                         ids=["just_inside", "just_outside", "flipped"])
def test_read_cell_must_hold_zero(tmp_path, q_on, qb_on, holds):
    result = run_bench(tmp_path, 50.0, 60.0, q_on=q_on, qb_on=qb_on)
    if holds:
        assert result.code == 0, result.log
        assert result.figures("far_ua") == [pytest.approx(50.0, rel=1e-4)]
    else:
        assert_no_figure(result)
        assert re.search(r"cell_read: the read cell at the far end does not hold Q = 0", result.log), result.log


@pytest.mark.parametrize("row, message", [
    (63, r"row 63 of the far column does not hold Q = 1"),
    (0, r"row 0 of the near column does not hold Q = 1"),
    (17, r"row 17 of the far column does not hold Q = 1"),
])
def test_other_cells_must_hold_one(tmp_path, row, message):
    result = run_bench(tmp_path, 50.0, 60.0, flipped=(row,))
    assert_no_figure(result)
    assert re.search(message, result.log), result.log


def test_missing_inner_net_fails(tmp_path):
    result = run_bench(tmp_path, 50.0, 60.0, without=(0,))
    assert_no_figure(result)


def test_missing_column_fails(tmp_path):
    result = bench_run.run_bench(DECK, tmp_path, [], {"i_row0": 5e-5, "i_row63": 6e-5, "q_on": 0, "qb_on": 1})
    assert_no_figure(result)


def test_column_without_operating_point_fails(tmp_path):
    no_root = "Bbroken broken VSS V = sqrt(-1 - v(VDD, VSS))\nRbroken broken VSS 1meg\n"
    broken = column().replace(".ends lp_column64", no_root + ".ends lp_column64")
    result = bench_run.run_bench(DECK, tmp_path, [broken], {"i_row0": 5e-5, "i_row63": 6e-5, "q_on": 0, "qb_on": 1})
    assert_no_figure(result)
    assert re.search(r"cell_read: the current of vbl_far cannot be read", result.log), result.log


# corner headers

def test_corner_header():
    assert corner_module.header("ss_1v08_m55").splitlines()[2:] == [
        ".lib cornerMOSlv.lib mos_ss", ".temp -55", ".param vdd=1.08"]
    assert corner_module.header("fs_1v32_125").splitlines()[2:] == [
        ".lib cornerMOSlv.lib mos_fs", ".temp 125", ".param vdd=1.32"]
    assert corner_module.header("tt").splitlines()[2:] == [".lib cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2"]
    assert len(CORNERS) == 17 and len(set(CORNERS)) == 17


@pytest.mark.parametrize("name", ["ss_1v8_m55", "ss_1v08_m40", "tf_1v08_125", "", "TT"])
def test_unknown_corner_fails(tmp_path, name):
    with pytest.raises(corner_module.CornerError, match="unknown corner"):
        corner_module.header(name)
    out = tmp_path / "corner.inc"
    assert corner_module.main([name, str(out)]) == 1
    assert not out.exists()


# comparison

def currents(low=40.0, high=120.0, low_corner="ss_1v08_125", high_corner="ff_1v32_m55", tt=75.0):
    """Values at every corner, with the lowest and highest of the 16 at the given corners."""
    values = {}
    others = [corner for corner in CORNERS[1:] if corner not in (low_corner, high_corner)]
    for index, corner in enumerate(others):
        values[corner] = low + (high - low) * (index + 1) / (len(others) + 1)
    values.update({"tt": tt, low_corner: low, high_corner: high})
    return values


@pytest.mark.parametrize("low_corner, high_corner", [("ss_1v08_125", "ff_1v32_m55"), ("ff_1v32_m55", "ss_1v08_125")])
def test_extremes_pick_the_right_corner(low_corner, high_corner):
    found = compare.extremes(currents(low_corner=low_corner, high_corner=high_corner))
    assert found == {"lowest": (40.0, low_corner), "highest": (120.0, high_corner)}


def test_extremes_leave_out_tt():
    found = compare.extremes(currents(tt=1.0))
    assert found["lowest"] == (40.0, "ss_1v08_125")
    found = compare.extremes(currents(tt=500.0))
    assert found["highest"] == (120.0, "ff_1v32_m55")


def test_extremes_need_every_condition():
    values = currents()
    del values["sf_1v08_m55"]
    with pytest.raises(compare.CompareError, match="no value at sf_1v08_m55"):
        compare.extremes(values)


@pytest.mark.parametrize("low, high, fails", [
    (19.6, 120.0, []),
    (19.4, 120.0, ["lowest"]),
    (40.0, 245.0, []),
    (40.0, 247.0, ["highest"]),
    (78.5, 120.0, ["lowest"]),
    (40.0, 61.4, ["highest"]),
], ids=["low_inside", "low_below", "high_inside", "high_above", "low_above", "high_below"])
def test_schematic_against_the_plan(low, high, fails):
    failed = compare.failures(compare.checks(currents(low=low, high=high)))
    assert [name for name in ("lowest", "highest") if any(name in what for what in failed)] == fails


@pytest.mark.parametrize("factor, within", [(1.99, True), (2.01, False), (0.501, True), (0.499, False)])
@pytest.mark.parametrize("end", ["far", "near"])
def test_extracted_against_the_schematic(factor, within, end):
    schematic = currents()
    extracted = {"far": dict(schematic), "near": dict(schematic)}
    extracted[end]["tt"] = schematic["tt"] * factor
    failed = compare.failures(compare.checks(schematic, extracted))
    assert failed == ([] if within else [f"{end} at tt, against the schematic"])


# written runs and tables

def write_runs(run, ours, kit, drop=()):
    for kind, values in (("ours", ours), ("kit", kit)):
        for corner, value in values.items():
            if (kind, corner) in drop:
                continue
            folder = run / f"{kind}.{corner}"
            folder.mkdir(parents=True)
            (folder / "ngspice.log").write_text(f"Circuit: x\nread_ua = {value}\nq_mv = 120.5\n")
            if kind == "ours":
                (folder / "cells.spice").write_text(
                    ".subckt lp_bitcell BL BLB WL VDD VSS\n"
                    "Xmpgl BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1\n"
                    "Xmpdl Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1\n.ends\n")


def write_values(path, far, near, extra=()):
    lines = ["row,where,value,unit,netlist", "offset_sigma,\"tt cload=10f, sigma of 40 samples\",6.5,mV,layout"]
    for name, values in (("cell_read_far", far), ("cell_read_near", near)):
        lines += [f"{name},{corner},{value},uA,layout" for corner, value in values.items()]
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    layout = db.Layout()
    bit = layout.create_cell(kit_bitcell.LAYOUT_CELL)
    top = layout.create_cell("TOP")
    for x in range(2):
        for y in range(2):
            top.insert(db.DCellInstArray(bit.cell_index(), db.DCplxTrans(1, 0, False, x * 2.5, y * 1.2)))
    path = tmp_path_factory.mktemp("gds") / "grid.gds"
    layout.write(str(path))
    return path


def test_runs_within_pass(tmp_path, gds, capsys):
    ours = currents()
    write_runs(tmp_path, ours, {corner: 0.8 * value for corner, value in ours.items()})
    values = write_values(tmp_path / "values.csv", ours, {corner: 0.98 * value for corner, value in ours.items()})
    assert compare.main([str(tmp_path), "--values", str(values), "--gds", str(gds)]) == 0
    out = capsys.readouterr().out
    assert "pass gate 0.3/0.13 um, pull-down 0.45/0.13 um" in out
    assert "far and near against the schematic at every corner: 34 of 34 within" in out
    assert "kit cell    3.0000 um2, pitch 2.5 x 1.2 um over 4 placements" in out


def test_run_past_twice_fails(tmp_path, gds, capsys):
    ours = currents()
    write_runs(tmp_path, ours, ours)
    far = dict(ours, ss_1v32_125=2.05 * ours["ss_1v32_125"])
    values = write_values(tmp_path / "values.csv", far, ours)
    assert compare.main([str(tmp_path), "--values", str(values), "--gds", str(gds)]) == 1
    assert "far at ss_1v32_125, against the schematic" in capsys.readouterr().err


@pytest.mark.parametrize("drop", [("ours", "sf_1v08_m55"), ("kit", "tt")])
def test_missing_run_fails(tmp_path, gds, capsys, drop):
    ours = currents()
    write_runs(tmp_path, ours, ours, drop=[drop])
    assert compare.main([str(tmp_path), "--gds", str(gds)]) == 1
    assert f"{drop[0]}.{drop[1]}/ngspice.log: cannot read the log" in capsys.readouterr().err


@pytest.mark.parametrize("log, message", [
    ("read_ua = 7x.1\n", "cannot read 'read_ua = 7x.1'"),
    ("read_ua = 70\nread_ua = 71\n", "2 lines of read_ua, expected 1"),
    ("q_mv = 100\n", "0 lines of read_ua, expected 1"),
    ("read_ua = -70\n", "read_ua is -70.0, expected a positive number"),
])
def test_garbled_log_fails(tmp_path, log, message):
    ours = currents()
    write_runs(tmp_path, ours, ours)
    (tmp_path / "kit.fs_1v08_125" / "ngspice.log").write_text(log)
    with pytest.raises(compare.CompareError, match=re.escape(message)):
        compare.single_runs(tmp_path, "kit")


def test_runs_of_different_netlists_fail(tmp_path):
    ours = currents()
    write_runs(tmp_path, ours, ours)
    netlist = tmp_path / "ours.ss_1v32_m55" / "cells.spice"
    netlist.write_text(netlist.read_text().replace("w=0.45u", "w=0.5u"))
    with pytest.raises(compare.CompareError, match="ours.ss_1v32_m55/cells.spice differs from"):
        compare.netlist_sizes(tmp_path)


@pytest.mark.parametrize("extra, message", [
    (["cell_read_far,tt,73.9,uA"], "line 37: 4 fields, expected 5"),
    (["cell_read_near,tt,7.3.9,uA,layout"], "line 37: cell_read_near is '7.3.9' 'uA'"),
    (["cell_read_near,tt,73.9,mA,layout"], "line 37: cell_read_near is '73.9' 'mA'"),
    (["cell_read_far,tt cload=10f,73.9,uA,layout"], "line 37: cell_read_far at 'tt cload=10f'"),
    (["cell_read_far,tt,80,uA,layout"], "line 37: a second cell_read_far at tt with another value"),
    (["cell_read_far,tt,75.0,uA,schematic"], "the rows were run on layout, schematic"),
    (["broken line,\"unclosed"], "line 37: 2 fields, expected 5"),
])
def test_garbled_values_fail(tmp_path, extra, message):
    ours = currents()
    values = write_values(tmp_path / "values.csv", ours, ours, extra)
    with pytest.raises(compare.CompareError, match=re.escape(message)):
        compare.read_values(values)


def test_values_missing_a_corner_fail(tmp_path):
    ours = currents()
    near = dict(ours)
    del near["fs_1v32_m55"]
    values = write_values(tmp_path / "values.csv", ours, near)
    with pytest.raises(compare.CompareError, match="no cell_read_near at fs_1v32_m55"):
        compare.read_values(values)


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("cell_read_far,tt,73.9,uA,layout\n")
    with pytest.raises(compare.CompareError, match="the first line is not row,where,value,unit,netlist"):
        compare.read_values(path)


def test_missing_values_file_fails(tmp_path, gds, capsys):
    ours = currents()
    write_runs(tmp_path, ours, ours)
    assert compare.main([str(tmp_path), "--values", str(tmp_path / "none.csv"), "--gds", str(gds)]) == 1
    assert "none.csv: cannot read the sign-off table" in capsys.readouterr().err


def test_missing_tile_fails(tmp_path, gds, capsys, monkeypatch):
    from ledger_pair import cells

    def no_record():
        raise cells.RecordError("sizing record lp_bitcell.toml: no [devices] table")

    monkeypatch.setattr(cells, "bitcell", no_record)
    ours = currents()
    write_runs(tmp_path, ours, ours)
    assert compare.main([str(tmp_path), "--gds", str(gds)]) == 1
    assert "the layout generator gives no tile of lp_bitcell (sizing record" in capsys.readouterr().err


def test_missing_layout_fails(tmp_path, capsys):
    ours = currents()
    write_runs(tmp_path, ours, ours)
    assert compare.main([str(tmp_path), "--gds", str(tmp_path / "none.gds")]) == 1
    assert "none.gds: no such GDS file" in capsys.readouterr().err
