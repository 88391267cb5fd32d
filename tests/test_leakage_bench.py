"""Tests of the leakage bench, run on resistor stand-ins of both cells."""

import re
from pathlib import Path

import pytest

import bench_run

DECK = Path(__file__).parents[1] / "benches" / "leakage.sp"
CASES = Path(__file__).resolve().parent / "cases" / "leakage"
DEQ = CASES / "lp_sa_deq.sp"
CONV = CASES / "lp_sa_conv.sp"
DEQ_FEEDBACK = CASES / "lp_sa_deq_feedback.sp"
CONV_FEEDBACK = CASES / "lp_sa_conv_feedback.sp"
CONV_OPEN_BLB = CASES / "lp_sa_conv_open_blb.sp"
DEQ_NO_OP = CASES / "lp_sa_deq_no_op.sp"

VDD = 1.2
SOURCES = ("vdd", "bl", "blb")
FIGURES = ["pd_leak_na", "vdd_leak_na", "bl_leak_na", "blb_leak_na",
           "conv_pd_leak_na", "conv_vdd_leak_na", "conv_bl_leak_na", "conv_blb_leak_na"]


def run_bench(run_dir, cells, resistances):
    return bench_run.run_bench(DECK, run_dir, cells, resistances)


def resistances_for(currents_na):
    """Stand-in resistors that draw the given currents at VDD, keyed like r_bl_deq."""
    return {f"r_{source}_{variant}": VDD / (current * 1e-9)
            for (variant, source), current in currents_na.items()}


def assert_no_figure(result):
    assert result.code != 0, result.log
    assert not set(FIGURES) & set(result.all_figures()), result.log


# Every current differs from every other, and the second case swaps the
# variants and the order of the sources, so a swapped source or cell shows.
UNEQUAL = {
    ("deq", "vdd"): 12, ("deq", "bl"): 30, ("deq", "blb"): 48,
    ("conv", "vdd"): 6, ("conv", "bl"): 20, ("conv", "blb"): 24,
}
SWAPPED = {
    ("deq", "vdd"): 24, ("deq", "bl"): 20, ("deq", "blb"): 6,
    ("conv", "vdd"): 48, ("conv", "bl"): 30, ("conv", "blb"): 12,
}


@pytest.mark.parametrize("currents", [UNEQUAL, SWAPPED], ids=["unequal", "swapped"])
def test_each_source_is_read_apart(tmp_path, currents):
    result = run_bench(tmp_path, [DEQ, CONV], resistances_for(currents))
    assert result.code == 0, result.log
    assert not re.search(r"^Error", result.log, re.M | re.I), result.log
    figures = result.all_figures()
    for variant, prefix in (("deq", ""), ("conv", "conv_")):
        for source in SOURCES:
            assert figures[f"{prefix}{source}_leak_na"] == pytest.approx(currents[variant, source], rel=1e-4)
        total = sum(currents[variant, source] for source in SOURCES)
        assert figures[f"{prefix}pd_leak_na"] == pytest.approx(total, rel=1e-4)


# cells that give a current back, leave a source open or cannot settle

@pytest.mark.parametrize("cells, message", [
    ([DEQ_FEEDBACK, CONV], r"leakage: vbl_deq takes back 20(\.\d*)? nA"),
    ([DEQ, CONV_FEEDBACK], r"leakage: vblb_conv takes back 26(\.\d*)? nA"),
    ([DEQ, CONV_OPEN_BLB], r"leakage: vblb_conv carries no current"),
    ([DEQ_NO_OP, CONV], r"leakage: the current of vdd_deq cannot be read"),
])
def test_wrong_cell_fails(tmp_path, cells, message):
    result = run_bench(tmp_path, cells, resistances_for(UNEQUAL))
    assert_no_figure(result)
    assert re.search(message, result.log), result.log


@pytest.mark.parametrize("cells, missing", [
    ([DEQ], "lp_sa_conv"),
    ([CONV], "lp_sa_deq"),
])
def test_missing_cell_fails(tmp_path, cells, missing):
    result = run_bench(tmp_path, cells, resistances_for(UNEQUAL))
    assert_no_figure(result)
    assert re.search(rf"unknown subckt: .* {missing}\s*$", result.log, re.M), result.log


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_bench(tmp_path / "run", [DEQ, CONV], resistances_for(UNEQUAL))
