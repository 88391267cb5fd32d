"""Tests of the grid logic of the wake bench, run on stand-in cells."""

import math
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from bench_run import BENCHES, run_bench

DECK = BENCHES / "wake.sp"
CASES = Path(__file__).resolve().parent / "cases" / "wake"
DEQ = CASES / "lp_sa_deq.sp"
CONV = CASES / "lp_sa_conv.sp"
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "readpath.toml"

GRID = [float(value) for value in
        re.search(r"^compose grid values (.+)$", DECK.read_text(), re.M).group(1).split()]
VDD = 1.2
# PD and SAE edges of the deck, and the edges of the stand-ins
EDGE = 20e-12
RELEASE = EDGE / 2
CELL_EDGE = 40e-12
NEVER = 10e-9

# the stand-ins cross VDD/2 on straight edges, and VV is an RC sampled every 10 ps
TOLERANCE_NS = 1e-3
TOLERANCE_PS = 1

FIGURES = ("first_read_ns", "sae_ns", "vv_ps")


@dataclass
class StandIn:
    ready: float
    one_delay: float = 120e-12
    zero_delay: float = 160e-12
    vv_tau: float = 60e-12
    wrong_from: float = NEVER
    wrong_to: float = NEVER
    stuck: int = 1
    glitch: float = -1e-9
    sag: float = 0.0
    sag_until: float = 0.0
    hold_from: float = 0.0
    alone: float = NEVER

    def parameters(self, prefix):
        names = ("ready", "one_delay", "zero_delay", "vv_tau", "wrong_from", "wrong_to", "stuck", "glitch",
                 "sag", "sag_until", "hold_from", "alone")
        return {f"{prefix}_{name}": f"{getattr(self, name):g}" for name in names}

    def right(self, grid_time):
        fired = grid_time + EDGE / 2
        sagging = fired < self.sag_until and self.sag > VDD / 10
        wrong = self.wrong_from <= fired < self.wrong_to
        awake = fired + min(self.one_delay, self.zero_delay) - CELL_EDGE / 2 >= self.glitch + CELL_EDGE
        return fired >= self.ready and fired >= self.hold_from and awake and not wrong and not sagging

    def first_grid_time(self):
        """Earliest grid time from which every later one reads right."""
        first = None
        for grid_time in reversed(GRID):
            if not self.right(grid_time):
                break
            first = grid_time
        return first

    def vv_ps(self):
        """VV at 90% after release, for an RC driven by the 20 ps PD ramp."""
        tau = self.vv_tau
        ninety = tau * math.log(10 * tau / EDGE * (math.exp(EDGE / tau) - 1))
        return 1e12 * (ninety - RELEASE)

    def figures(self, first=None):
        first = self.first_grid_time() if first is None else first
        return {
            "first_read_ns": 1e9 * (first + max(self.one_delay, self.zero_delay)),
            "sae_ns": 1e9 * first,
            "vv_ps": self.vv_ps(),
        }


def deq(**changes):
    return replace(StandIn(ready=0.33e-9), **changes)


def conv(**changes):
    return replace(StandIn(ready=0.72e-9, one_delay=200e-12, zero_delay=140e-12, vv_tau=90e-12), **changes)


def run(tmp_path, deq_cell, conv_cell, cells=(DEQ, CONV)):
    parameters = {"cload": "10f", "vdiff": 0.09, **deq_cell.parameters("deq"), **conv_cell.parameters("conv")}
    return run_bench(DECK, tmp_path, list(cells), parameters)


def assert_figures(result, prefix, expected):
    for name, value in expected.items():
        tolerance = TOLERANCE_PS if name.endswith("_ps") else TOLERANCE_NS
        [printed] = result.figures(prefix + name)
        assert printed == pytest.approx(value, abs=tolerance), name


def assert_only_expected_errors(result):
    """Every ngspice error is a failed measure that the wake entry of signoff lets fail."""
    [bench] = [bench for bench in tomllib.loads(CONFIG.read_text())["bench"] if bench["name"] == "wake"]
    for error in re.findall(r"^Error: (.*)$", result.log, re.M):
        match = re.match(r"measure\s+(\w+)\s", error)
        assert match and match.group(1) in bench.get("may_fail", []), error


def assert_no_figure(result, prefix):
    for name in FIGURES:
        assert result.figures(prefix + name) == [], result.log


# first correct read

@pytest.mark.parametrize("deq_cell, conv_cell", [
    (deq(), conv()),
    (deq(ready=1.1e-9), conv(ready=0.17e-9)),
], ids=["deq_early", "deq_late"])
def test_first_read_from_the_ready_time(tmp_path, deq_cell, conv_cell):
    result = run(tmp_path, deq_cell, conv_cell)
    assert result.code == 0, result.log
    assert_only_expected_errors(result)
    assert len(re.findall(r"^wake: SAE at ", result.log, re.M)) == len(GRID)
    assert_figures(result, "", deq_cell.figures())
    assert_figures(result, "conv_", conv_cell.figures())


def test_wrong_read_at_a_later_time_moves_the_first_read(tmp_path):
    deq_cell = deq(ready=0.12e-9, wrong_from=0.65e-9, wrong_to=0.75e-9)
    conv_cell = conv(ready=0.12e-9, wrong_from=1.95e-9, wrong_to=NEVER)
    assert deq_cell.right(0.5e-9) and not deq_cell.right(0.7e-9)
    assert conv_cell.right(1.8e-9) and not conv_cell.right(2e-9)
    result = run(tmp_path, deq_cell, conv_cell)
    assert result.code == 0, result.log
    assert_figures(result, "", deq_cell.figures(first=0.8e-9))
    assert_no_figure(result, "conv_")
    assert "wake: lp_sa_conv does not read right at the last grid time" in result.log


def test_wrong_read_at_the_last_time_fails(tmp_path):
    result = run(tmp_path, deq(ready=0.12e-9, wrong_from=1.95e-9), conv())
    assert result.code != 0, result.log
    assert_no_figure(result, "")
    assert "wake: lp_sa_deq does not read right at the last grid time" in result.log
    assert_figures(result, "conv_", conv().figures())


# The other output stands at sag as the expected one crosses VDD/2, or rises
# again before the strobe while the winning node does not hold.
@pytest.mark.parametrize("deq_cell, conv_cell, firsts", [
    (deq(ready=0.12e-9, sag=0.13, sag_until=0.55e-9), conv(ready=0.33e-9, sag=0.11, sag_until=1.5e-9),
     (0.6e-9, 0.35e-9)),
    (deq(ready=0.12e-9, hold_from=0.42e-9), conv(ready=0.33e-9, hold_from=0.95e-9), (0.45e-9, 1e-9)),
], ids=["sag", "hold"])
def test_other_output_high_is_not_a_read(tmp_path, deq_cell, conv_cell, firsts):
    assert (deq_cell.first_grid_time(), conv_cell.first_grid_time()) == pytest.approx(firsts)
    result = run(tmp_path, deq_cell, conv_cell)
    assert result.code == 0, result.log
    assert_figures(result, "", deq_cell.figures())
    assert_figures(result, "conv_", conv_cell.figures())


# The winning node dips to 0.2 V around the crossing, so the other output
# swings past VDD/2 before the expected one crosses.
def test_wrong_way_swing_is_not_a_read(tmp_path):
    deq_cell = deq(ready=0.12e-9, sag=1.0, sag_until=0.55e-9)
    assert deq_cell.first_grid_time() == pytest.approx(0.6e-9)
    result = run(tmp_path, deq_cell, conv())
    assert result.code == 0, result.log
    assert re.search(r"^wake: deq_one with SAE at 5E-11 s has qb up to 1\.\d+ V before q crosses VDD/2$",
                     result.log, re.M), result.log
    assert_figures(result, "", deq_cell.figures())
    assert_figures(result, "conv_", conv().figures())


def test_latch_that_always_resolves_one_way_fails(tmp_path):
    result = run(tmp_path, deq(ready=NEVER, stuck=1), conv(ready=NEVER, stuck=0))
    assert result.code != 0, result.log
    assert_no_figure(result, "")
    assert_no_figure(result, "conv_")
    assert "wake: lp_sa_deq does not read right at the last grid time" in result.log
    assert "wake: lp_sa_conv does not read right at the last grid time" in result.log


# The latch resolves by itself at 1.5 ns, so from then on SAE finds the
# expected output already high.
def test_latch_that_resolves_before_sae_fails(tmp_path):
    result = run(tmp_path, deq(ready=0.12e-9, alone=1.5e-9), conv())
    assert result.code != 0, result.log
    assert_no_figure(result, "")
    assert "wake: lp_sa_deq does not read right at the last grid time" in result.log
    assert_figures(result, "conv_", conv().figures())


# The latch node on the lower bitline's side wakes only at the glitch time, so
# until then the outputs already show the value to be read. A read counts only
# from the grid time whose losing edge starts after that node is up, and at
# every earlier grid time the faster read's losing edge ends before it starts to wake.
def test_wake_up_glitch_is_not_a_read(tmp_path):
    deq_cell = deq(ready=0, glitch=0.76e-9)
    conv_cell = conv(ready=0, glitch=1.25e-9)
    assert (deq_cell.first_grid_time(), conv_cell.first_grid_time()) == pytest.approx((0.7e-9, 1.2e-9))
    result = run(tmp_path, deq_cell, conv_cell)
    assert result.code == 0, result.log
    assert_figures(result, "", deq_cell.figures())
    assert_figures(result, "conv_", conv_cell.figures())


# runs that cannot be taken

@pytest.mark.parametrize("cells, missing", [
    ([DEQ], "lp_sa_conv"),
    ([CONV], "lp_sa_deq"),
])
def test_missing_cell_fails(tmp_path, cells, missing):
    result = run(tmp_path, deq(), conv(), cells)
    assert result.code != 0, result.log
    assert_no_figure(result, "")
    assert_no_figure(result, "conv_")
    assert re.search(rf"unknown subckt: .* {missing}\s*$", result.log, re.M)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run(tmp_path / "run", deq(), conv())
