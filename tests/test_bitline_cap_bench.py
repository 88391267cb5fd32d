"""The bitline capacitance bench on stand-in columns."""

from pathlib import Path

import pytest

import bench_run

DECK = Path(__file__).resolve().parents[1] / "benches" / "bitline_cap.sp"
ROWS = 64


def column(bl_ff, blb_ff):
    """lp_column64 whose bitlines are plain capacitors; None leaves a bitline unconnected."""
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    lines = [f".subckt lp_column64 BL BLB PCB {wordlines} VDD VSS", "Rpcb PCB VSS 1g"]
    for net, value in (("BL", bl_ff), ("BLB", blb_ff)):
        lines.append(f"R{net} {net} VSS 1g" if value is None else f"C{net} {net} VSS {value}f")
    lines.append(".ends lp_column64")
    return "\n".join(lines) + "\n"


def run(tmp_path, bl_ff, blb_ff):
    return bench_run.run_bench(DECK, tmp_path, [column(bl_ff, blb_ff)], {})


def test_each_bitline_is_read_apart(tmp_path):
    result = run(tmp_path, 39.0, 41.0)
    assert result.code == 0, result.log
    figures = result.all_figures()
    assert figures["bl_ff"] == pytest.approx(39.0, rel=1e-3)
    assert figures["blb_ff"] == pytest.approx(41.0, rel=1e-3)


@pytest.mark.parametrize("bl, blb", [(40.0, 41.0), (41.0, 40.0)])
def test_mismatch_is_taken_over_the_smaller_in_either_order(tmp_path, bl, blb):
    result = run(tmp_path, bl, blb)
    assert result.code == 0, result.log
    assert result.all_figures()["mismatch_pct"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("value, passes", [(1.05, True), (0.95, False)])
def test_a_bitline_under_one_femtofarad_fails(tmp_path, value, passes):
    result = run(tmp_path, value, 40.0)
    assert (result.code == 0) == passes, result.log
    if not passes:
        assert "which no connected bitline gives" in result.log
        assert "mismatch_pct" not in result.all_figures()


def test_unconnected_bitline_fails(tmp_path):
    result = run(tmp_path, 40.0, None)
    assert result.code != 0, result.log
    assert "blb_ff reads" in result.log


def test_missing_column_fails(tmp_path):
    result = bench_run.run_bench(DECK, tmp_path, [], {})
    assert result.code != 0, result.log
    assert "bl_ff" not in result.all_figures()
