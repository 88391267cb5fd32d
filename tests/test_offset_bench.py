"""Tests of the trip-point search in the offset bench, run on stand-in cells."""

import re
from pathlib import Path

import pytest

import bench_run

DECK = bench_run.BENCHES / "offset.sp"
CASES = Path(__file__).resolve().parent / "cases" / "offset"
DEQ = CASES / "lp_sa_deq.sp"
CONV = CASES / "lp_sa_conv.sp"
DEQ_NO_SO = CASES / "lp_sa_deq_no_so.sp"
CONV_NO_SO = CASES / "lp_sa_conv_no_so.sp"
DEQ_LOAD = CASES / "lp_sa_deq_load.sp"
DEQ_LINEAR = CASES / "lp_sa_deq_linear.sp"

# the last bracket is 1.5625 mV wide, and the stand-ins switch over 0.1 mV
TOLERANCE_MV = 1.6
RUNS = 8


class Result(bench_run.Result):
    def runs(self):
        return [int(number) for number in re.findall(r"^offset: run (\d+) ", self.log, re.M)]


def run_bench(run_dir, cells, parameters, cload="10f"):
    result = bench_run.run_bench(DECK, run_dir, cells, {"cload": cload, **parameters})
    return Result(result.code, result.log)


def trips(deq_mv, conv_mv):
    return {"trip_deq": f"{deq_mv}m", "trip_conv": f"{conv_mv}m"}


def assert_no_figure(result):
    assert result.code != 0, result.log
    assert result.figures("offset_mv") == []
    assert result.figures("conv_offset_mv") == []
    assert len(result.runs()) <= RUNS


# trip points inside the range

@pytest.mark.parametrize("deq_mv, conv_mv", [
    (37, -23),
    (-23, 37),
    (12.3, 61.7),
    (61.7, 12.3),
    (99, -99),
    (-99, 99),
])
def test_trip_point_found(tmp_path, deq_mv, conv_mv):
    result = run_bench(tmp_path, [DEQ, CONV], trips(deq_mv, conv_mv))
    assert result.code == 0, result.log
    assert not re.search(r"^Error", result.log, re.M | re.I), result.log
    assert result.runs() == list(range(1, RUNS + 1))
    [offset] = result.figures("offset_mv")
    [conv_offset] = result.figures("conv_offset_mv")
    assert abs(offset - deq_mv) <= TOLERANCE_MV
    assert abs(conv_offset - conv_mv) <= TOLERANCE_MV


# the straight-line zero while the latch is linear

def bracket_middle(trip_mv):
    """Middle of the 1.5625 mV bracket that the bisection ends in."""
    width = 100 / 64
    return (trip_mv // width + 0.5) * width


@pytest.mark.parametrize("gain, trip_mv, expected", [
    (100, 37.3, 37.3),
    (100, -23.9, -23.9),
    (12, 5.1, 5.1),
    (8, 37.3, bracket_middle(37.3)),
    # the low end of the last bracket, 35.94 mV, reads 0.27 V, then 0.31 V
    (200, 37.3, 37.3),
    (230, 37.3, bracket_middle(37.3)),
    (1000, 37.3, bracket_middle(37.3)),
])
def test_linear_reads_give_the_straight_line_zero(tmp_path, gain, trip_mv, expected):
    parameters = {"gain_deq": gain, **trips(trip_mv, -23)}
    result = run_bench(tmp_path, [DEQ_LINEAR, CONV], parameters)
    assert result.code == 0, result.log
    [offset] = result.figures("offset_mv")
    assert offset == pytest.approx(expected, abs=0.01)


# trip points past the range

@pytest.mark.parametrize("deq_mv, conv_mv, outside", [
    (100.5, 100.5, "lp_sa_deq"),
    (-100.5, -100.5, "lp_sa_deq"),
    (100.5, -100.5, "lp_sa_deq"),
    (100.5, 37, "lp_sa_deq"),
    (-100.5, 37, "lp_sa_deq"),
    (37, 100.5, "lp_sa_conv"),
    (-23, -100.5, "lp_sa_conv"),
])
def test_trip_point_out_of_range_fails(tmp_path, deq_mv, conv_mv, outside):
    result = run_bench(tmp_path, [DEQ, CONV], trips(deq_mv, conv_mv))
    assert_no_figure(result)
    assert result.runs() == [1, 2]
    assert f"offset: {outside} reads the same" in result.log


# reads that cannot be taken

@pytest.mark.parametrize("cells, unread", [
    ([DEQ_NO_SO, CONV], "lp_sa_deq"),
    ([DEQ, CONV_NO_SO], "lp_sa_conv"),
])
def test_missing_inner_node_fails(tmp_path, cells, unread):
    result = run_bench(tmp_path, cells, trips(37, -23))
    assert_no_figure(result)
    assert f"offset: no read of {unread} in run 1" in result.log


@pytest.mark.parametrize("cells, missing", [
    ([DEQ], "lp_sa_conv"),
    ([CONV], "lp_sa_deq"),
])
def test_missing_subcircuit_fails(tmp_path, cells, missing):
    result = run_bench(tmp_path, cells, trips(37, -23))
    assert_no_figure(result)
    assert re.search(rf"unknown subckt: .* {missing}\s*$", result.log, re.M)


def test_cell_without_ends_fails(tmp_path):
    text = DEQ.read_text()
    assert ".ends lp_sa_deq\n" in text
    result = run_bench(tmp_path, [text.replace(".ends lp_sa_deq\n", ""), CONV], trips(37, -23))
    assert_no_figure(result)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_bench(tmp_path / "run", [DEQ, CONV], trips(37, -23))


# load from the header

def test_default_load_reaches_outputs(tmp_path):
    result = run_bench(tmp_path, [DEQ_LOAD, CONV], {"trip_conv": "-23m"}, cload="10f")
    assert result.code == 0, result.log
    [offset] = result.figures("offset_mv")
    assert abs(offset - 59.75) <= TOLERANCE_MV


def test_header_load_reaches_outputs(tmp_path):
    result = run_bench(tmp_path, [DEQ_LOAD, CONV], {"trip_conv": "-23m"}, cload="20f")
    assert result.code == 0, result.log
    [offset] = result.figures("offset_mv")
    assert abs(offset - 29.875) <= TOLERANCE_MV
