"""Tests of the restore bench on stand-in columns whose precharge set is made of switched resistors."""

import math
import re
from pathlib import Path

import pytest

import bench_run

DECK = Path(__file__).resolve().parents[1] / "benches" / "restore.sp"
FIGURES = ("swing_mv", "level_ps", "equal_ps", "restore_ps")
ROWS = 64
VDD = 1.2
SWING = 0.4
LEVEL = 0.005
EQUAL = 0.0002


# stand-in columns

def column(r_pre=1e3, r_eq=1e3, c_line=40e-15, precharged=("BL", "BLB"), missing=(), threshold=VDD / 2,
           leak=None, pulse=None, flipped=(), without=(), extra=""):
    """lp_column64 with a capacitor on each line, resistors to VDD and between the lines, and held cells.

    The resistors are switched in as VDD - PCB rises through threshold, over a few mV. A missing line
    has nothing on it. leak maps a line to a current that grows as PCB falls, and pulse maps a line to
    (start, stop, current) of a pull-down. Row 0 holds Q = 0 and every other row Q = 1, a flipped row
    the opposite, and a row in without has no Q net.
    """
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    on = f"(0.5 + 0.5 * tanh((v(VDD, PCB) - {threshold}) / 2m))"
    text = [f".subckt lp_column64 BL BLB PCB {wordlines} VDD VSS", "Rpcb PCB VSS 1g"]
    for line in ("BL", "BLB"):
        if line in missing:
            continue
        text.append(f"C{line} {line} VSS {c_line}")
        if line in precharged:
            text.append(f"Bpre{line} VDD {line} I = v(VDD, {line}) / {r_pre} * {on}")
    if r_eq is not None and not missing:
        text.append(f"Beq BLB BL I = v(BLB, BL) / {r_eq} * {on}")
    for line, current in (leak or {}).items():
        text.append(f"Bleak{line} {line} VSS I = {current} * (1 - v(PCB, VSS) / v(VDD, VSS))")
    for line, (start, stop, current) in (pulse or {}).items():
        text.append(f"Ipulse{line} {line} VSS pwl(0 0 {start} 0 {start + 1e-12} {current} {stop} {current} "
                    f"{stop + 1e-12} 0)")
    for row in range(ROWS):
        zero = (row == 0) != (row in flipped)
        q, qb = ("0", "v(VDD, VSS)") if zero else ("v(VDD, VSS)", "0")
        if row not in without:
            text.append(f"Bq{row} Q{row} VSS V = {q}")
        text.append(f"Bqb{row} QB{row} VSS V = {qb}")
    text += [extra, ".ends lp_column64", ""]
    return "\n".join(text)


def run_bench(run_dir, cells):
    return bench_run.run_bench(DECK, run_dir, cells, {})


def settle(tau_common, tau_difference):
    """Level and difference times of two lines, one SWING below VDD, with their two decay modes."""
    def deficit(t):
        return SWING / 2 * (math.exp(-t / tau_common) + math.exp(-t / tau_difference)) - LEVEL

    low, high = 0.0, 100 * tau_common
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if deficit(middle) > 0 else (low, middle)
    return high * 1e12, tau_difference * math.log(SWING / EQUAL) * 1e12


def assert_no_figure(result):
    assert result.code != 0, result.log
    assert not set(FIGURES) & set(result.all_figures()), result.log


# restore time

def expected(r_pre=1e3, r_eq=1e3, c_line=40e-15):
    conductance = 1 / r_pre + (2 / r_eq if r_eq is not None else 0)
    level, equal = settle(r_pre * c_line, c_line / conductance)
    return {"level_ps": level, "equal_ps": equal, "restore_ps": max(level, equal)}


@pytest.mark.parametrize("r_eq", [1e3, None], ids=["level_later", "difference_later"])
def test_restore_is_the_later_of_level_and_difference(tmp_path, r_eq):
    result = run_bench(tmp_path, [column(r_eq=r_eq)])
    assert result.code == 0, result.log
    assert not re.search(r"^Error", result.log, re.M | re.I), result.log
    figures = result.all_figures()
    for name, value in expected(r_eq=r_eq).items():
        assert figures[name] == pytest.approx(value, abs=0.5), name
    assert figures["swing_mv"] == pytest.approx(SWING * 1e3, abs=15)


@pytest.mark.parametrize("line", ["BL", "BLB"])
def test_later_disturbance_of_either_line_counts(tmp_path, line):
    # a pull-down from 350 to 360 ps, long after both lines settled
    result = run_bench(tmp_path, [column(pulse={line: (350e-12, 360e-12, 1e-4)})])
    assert result.code == 0, result.log
    figures = result.all_figures()
    assert 300 < figures["level_ps"] < 400
    assert 300 < figures["equal_ps"] < 400
    assert figures["restore_ps"] == max(figures["level_ps"], figures["equal_ps"])


def test_disturbance_gives_the_same_times_on_either_line(tmp_path):
    figures = [run_bench(tmp_path / line, [column(pulse={line: (350e-12, 360e-12, 1e-4)})]).all_figures()
               for line in ("BL", "BLB")]
    for name in ("level_ps", "equal_ps"):
        assert figures[0][name] == pytest.approx(figures[1][name], abs=0.1)


# stop time: PCB crosses VDD/2 at 60 ps and the run ends at 600 ps

@pytest.mark.parametrize("equal_ps, passes", [(520.0, True), (560.0, False)])
def test_difference_past_the_stop_time_fails(tmp_path, equal_ps, passes):
    c_line = equal_ps * 1e-12 / math.log(SWING / EQUAL) / 1e3
    result = run_bench(tmp_path, [column(r_eq=None, c_line=c_line)])
    if passes:
        assert result.code == 0, result.log
        assert result.figures("restore_ps") == [pytest.approx(equal_ps, abs=0.5)]
    else:
        assert_no_figure(result)
        assert re.search(r"^restore: BL and BLB still differ by 0\.2\d* mV at the end of the run", result.log,
                         re.M), result.log


def test_precharge_that_never_restores_fails(tmp_path):
    result = run_bench(tmp_path, [column(r_eq=None, precharged=("BLB",))])
    assert_no_figure(result)
    assert re.search(r"^restore: a bitline is still 400(\.\d+)? mV from VDD at the end of the run", result.log,
                     re.M), result.log


# settled levels just inside and outside their limits

@pytest.mark.parametrize("current, passes", [(4.9e-6, True), (5.1e-6, False)])
def test_level_limit(tmp_path, current, passes):
    result = run_bench(tmp_path, [column(leak={"BL": current, "BLB": current})])
    if passes:
        assert result.code == 0, result.log
        assert result.figures("restore_ps")
    else:
        assert_no_figure(result)
        assert re.search(r"^restore: a bitline is still 5\.1\d* mV from VDD", result.log, re.M), result.log


@pytest.mark.parametrize("line", ["BL", "BLB"])
@pytest.mark.parametrize("current, passes", [(0.19e-6, True), (0.21e-6, False)])
def test_difference_limit(tmp_path, line, current, passes):
    result = run_bench(tmp_path, [column(r_eq=None, leak={line: current})])
    if passes:
        assert result.code == 0, result.log
        assert result.figures("restore_ps")
    else:
        assert_no_figure(result)
        assert re.search(r"^restore: BL and BLB still differ by 0\.2\d* mV", result.log, re.M), result.log


def test_restore_before_pcb_falls_fails(tmp_path):
    result = run_bench(tmp_path, [column(r_pre=10, r_eq=10, threshold=0.03)])
    assert_no_figure(result)
    assert re.search(r"^restore: the bitlines are restored before PCB falls", result.log, re.M), result.log


# start levels: a pull-down from 10 to 40 ps before PCB falls

@pytest.mark.parametrize("line, drop, message", [
    ("BL", 1.9e-3, None),
    ("BL", 2.1e-3, r"BL starts at 0\.7979 V and not within 2 mV of 0\.8 V"),
    ("BLB", 1.9e-3, None),
    ("BLB", 2.1e-3, r"BLB starts at 1\.1979 V and not within 2 mV of VDD"),
])
def test_start_level(tmp_path, line, drop, message):
    current = drop * 40e-15 / 30e-12
    result = run_bench(tmp_path, [column(pulse={line: (10e-12, 40e-12, current)})])
    if message is None:
        assert result.code == 0, result.log
        assert result.figures("restore_ps")
    else:
        assert_no_figure(result)
        assert re.search(rf"^restore: {message}", result.log, re.M), result.log


# cells and inputs

@pytest.mark.parametrize("row", [0, 17, 63])
def test_cell_with_the_wrong_data_fails(tmp_path, row):
    result = run_bench(tmp_path, [column(flipped=(row,))])
    assert_no_figure(result)
    assert re.search(rf"^restore: the cell in row {row} does not hold its data", result.log, re.M), result.log


@pytest.mark.parametrize("row", [0, 5])
def test_missing_cell_node_fails(tmp_path, row):
    result = run_bench(tmp_path, [column(without=(row,))])
    assert_no_figure(result)
    assert f"Nodeset on non-existent node - xcol.q{row}" in result.log


@pytest.mark.parametrize("line", ["BL", "BLB"])
def test_missing_line_fails(tmp_path, line):
    result = run_bench(tmp_path, [column(missing=(line,))])
    assert_no_figure(result)


def test_missing_column_fails(tmp_path):
    result = run_bench(tmp_path, [])
    assert_no_figure(result)


def test_run_that_stops_early_fails(tmp_path):
    broken = "Bbroken broken VSS V = time > 300p ? sqrt(-1) : 0\nRbroken broken VSS 1k"
    result = run_bench(tmp_path, [column(extra=broken)])
    assert_no_figure(result)
    assert re.search(r"^restore: the transient run does not reach 600 ps", result.log, re.M), result.log
