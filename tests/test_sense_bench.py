"""Tests of the delay and energy logic of the sense bench, run on stand-in cells."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from bench_run import BENCHES, run_bench

DECK = BENCHES / "sense.sp"
CASES = Path(__file__).resolve().parent / "cases" / "sense"
DEQ = CASES / "lp_sa_deq.sp"
CONV = CASES / "lp_sa_conv.sp"

# cycle of the deck, in volts and seconds
VDD = 1.2
VDIFF = 0.1
CYCLE = 2.5e-9
DROP = 50e-12
RAMP = 50e-12
EDGE = 20e-12
HIGH = 1e-9
RESTORE = 500e-12 + EDGE + HIGH + EDGE + 100e-12

# The stand-ins cross VDD/2 on straight edges 40 ps long, so the
# interpolation between 5 ps steps lands within a few fs of the set times.
TOLERANCE_PS = 1
TOLERANCE_V = 1e-3

FIGURES = ("delay_ps", "energy_fj", "sae_energy_fj", "source_ps", "loser_ps", "win_low_v", "other_output_v")


@dataclass
class Read:
    delay: float
    source: float
    loser: float
    sag: float
    right: int = 1
    flip: float = 0.0


@dataclass
class StandIn:
    one: Read
    zero: Read
    rvdd: float = 100e3
    rbl: float = 1e6
    rblb: float = 400e3
    rsae: float = 200e3
    drift: float = 0.0
    first_extra: float = 30e-12
    first_current: float = 10e-6

    def parameters(self, prefix):
        values = {"rvdd": self.rvdd, "rbl": self.rbl, "rblb": self.rblb, "rsae": self.rsae, "drift": self.drift,
                  "first_extra": self.first_extra, "first_current": self.first_current}
        for name, read in (("one", self.one), ("zero", self.zero)):
            values.update({
                f"{name}_delay": read.delay, f"{name}_source": read.source, f"{name}_loser": read.loser,
                f"{name}_sag": read.sag, f"{name}_right": read.right, f"{name}_flip": read.flip,
            })
        return {f"{prefix}_{name}": f"{value:g}" for name, value in values.items()}

    def worse(self):
        return self.zero if self.zero.delay > self.one.delay else self.one

    def energy_fj(self):
        """Larger of the two reads, from VDD and both bitlines over the second cycle."""
        steady = VDD ** 2 * CYCLE
        reading_one = steady / self.rvdd + steady / self.rbl + bitline_square_integral() / self.rblb
        reading_zero = steady / self.rvdd + bitline_square_integral() / self.rbl + steady / self.rblb
        return 1e15 * max(reading_one, reading_zero)

    def sae_energy_fj(self):
        return 1e15 * VDD ** 2 / self.rsae * (HIGH + EDGE / 3)


def bitline_square_integral():
    """Integral of V(BL)^2 over a cycle in which the bitline drops by vdiff."""
    low = VDD - VDIFF
    ramp = RAMP * (VDD ** 2 + VDD * low + low ** 2) / 3
    dropped = RESTORE - DROP - RAMP
    return VDD ** 2 * (CYCLE - 2 * RAMP - dropped) + 2 * ramp + low ** 2 * dropped


DEQ_ONE = Read(delay=150e-12, source=40e-12, loser=110e-12, sag=0.03)
DEQ_ZERO = Read(delay=210e-12, source=30e-12, loser=90e-12, sag=0.06)
CONV_ONE = Read(delay=260e-12, source=55e-12, loser=130e-12, sag=0.08)
CONV_ZERO = Read(delay=180e-12, source=70e-12, loser=160e-12, sag=0.02)


def deq(**changes):
    return replace(StandIn(DEQ_ONE, DEQ_ZERO), **changes)


def conv(**changes):
    return replace(StandIn(CONV_ONE, CONV_ZERO, rvdd=150e3, rbl=300e3, rblb=1.2e6, rsae=50e3, first_extra=45e-12,
                           first_current=20e-6),
                   **changes)


def run(tmp_path, deq_cell, conv_cell, cells=(DEQ, CONV)):
    parameters = {"cload": "10f", "vdiff": VDIFF, **deq_cell.parameters("deq"), **conv_cell.parameters("conv")}
    return run_bench(DECK, tmp_path, list(cells), parameters)


def without_node(cell, node):
    """Stand-in text with an inner node renamed, so that the deck cannot probe it."""
    return re.sub(rf"\b{node}\b", f"{node}_open", cell.read_text())


def assert_figures(result, prefix, stand_in, counted=True):
    worse = stand_in.worse()
    expected = {
        "energy_fj": (stand_in.energy_fj(), 1e-3 * stand_in.energy_fj()),
        "sae_energy_fj": (stand_in.sae_energy_fj(), 1e-3 * stand_in.sae_energy_fj()),
        "source_ps": (1e12 * worse.source, TOLERANCE_PS),
        "loser_ps": (1e12 * worse.loser, TOLERANCE_PS),
        "win_low_v": (VDD - worse.sag, TOLERANCE_V),
        "other_output_v": (max(stand_in.one.sag, stand_in.zero.sag), TOLERANCE_V),
    }
    if counted:
        expected["delay_ps"] = (1e12 * worse.delay, TOLERANCE_PS)
    else:
        assert result.figures(prefix + "delay_ps") == [], result.log
    for name, (value, tolerance) in expected.items():
        [printed] = result.figures(prefix + name)
        assert printed == pytest.approx(value, abs=tolerance), name


def assert_no_figure(result, variant):
    """A variant that fails prints none of its figures, and only lp_sa_deq ends the run in an error."""
    prefix = "conv_" if variant == "conv" else ""
    for name in FIGURES:
        assert result.figures(prefix + name) == [], result.log
    if variant == "deq":
        assert result.code != 0, result.log
        for name in FIGURES:
            assert result.figures("conv_" + name) == [], result.log
    else:
        assert result.code == 0, result.log
        assert "sense: lp_sa_conv gives no figure" in result.log
        assert_figures(result, "", deq())


# the worse read gives the figures

@pytest.mark.parametrize("swap", [False, True], ids=["deq_zero_conv_one_slower", "deq_one_conv_zero_slower"])
def test_worse_read_gives_the_figures(tmp_path, swap):
    deq_cell, conv_cell = deq(), conv()
    if swap:
        deq_cell = deq(one=DEQ_ZERO, zero=DEQ_ONE)
        conv_cell = conv(one=CONV_ZERO, zero=CONV_ONE)
    result = run(tmp_path, deq_cell, conv_cell)
    assert result.code == 0, result.log
    assert not re.search(r"^Error", result.log, re.M | re.I), result.log
    assert_figures(result, "", deq_cell)
    assert_figures(result, "conv_", conv_cell)


@pytest.mark.parametrize("deq_cell, conv_cell", [
    (deq(rvdd=80e3, rbl=50e3, rblb=2e6, rsae=20e3), conv(rvdd=1e6, rbl=2e6, rblb=30e3, rsae=400e3)),
    (deq(rvdd=1e6, rbl=2e6, rblb=30e3, rsae=400e3), conv(rvdd=80e3, rbl=50e3, rblb=2e6, rsae=20e3)),
], ids=["deq_bl_conv_blb", "deq_blb_conv_bl"])
def test_known_energy(tmp_path, deq_cell, conv_cell):
    result = run(tmp_path, deq_cell, conv_cell)
    assert result.code == 0, result.log
    assert_figures(result, "", deq_cell)
    assert_figures(result, "conv_", conv_cell)


# reads that give no figure

@pytest.mark.parametrize("deq_cell, conv_cell, read, output", [
    (deq(one=replace(DEQ_ONE, right=0)), conv(), "deq_one", "q"),
    (deq(), conv(zero=replace(CONV_ZERO, right=0)), "conv_zero", "qb"),
])
def test_wrong_way_read_fails(tmp_path, deq_cell, conv_cell, read, output):
    result = run(tmp_path, deq_cell, conv_cell)
    assert_no_figure(result, read.split("_")[0])
    assert f"sense: {read} has no {output} crossing VDD/2 after SAE" in result.log


# The other output swings to VDD and back 30 to 70 ps after SAE, before the
# expected one rises.
@pytest.mark.parametrize("deq_cell, conv_cell, read, other", [
    (deq(zero=replace(DEQ_ZERO, flip=VDD)), conv(), "deq_zero", "q"),
    (deq(), conv(one=replace(CONV_ONE, flip=VDD)), "conv_one", "qb"),
])
def test_read_that_swings_the_wrong_way_first_fails(tmp_path, deq_cell, conv_cell, read, other):
    result = run(tmp_path, deq_cell, conv_cell)
    assert_no_figure(result, read.split("_")[0])
    assert f"sense: {read} has {other} up to " in result.log


@pytest.mark.parametrize("deq_cell, conv_cell, read", [
    (deq(zero=replace(DEQ_ZERO, delay=2e-9, loser=2e-9)), conv(), "deq_zero"),
    (deq(), conv(one=replace(CONV_ONE, delay=2e-9, loser=2e-9)), "conv_one"),
])
def test_unresolved_read_fails(tmp_path, deq_cell, conv_cell, read):
    result = run(tmp_path, deq_cell, conv_cell)
    assert_no_figure(result, read.split("_")[0])
    assert f"sense: {read} ends the SAE pulse with" in result.log


@pytest.mark.parametrize("cells, read", [
    ([without_node(DEQ, "so"), CONV], "deq_zero"),
    ([DEQ, without_node(CONV, "sm")], "conv_zero"),
    ([DEQ, without_node(CONV, "smb")], "conv_one"),
])
def test_missing_inner_node_fails(tmp_path, cells, read):
    result = run(tmp_path, deq(), conv(), cells)
    assert_no_figure(result, read.split("_")[0])
    assert f"sense: {read} has no crossing of" in result.log


@pytest.mark.parametrize("cells, missing", [
    ([DEQ], "lp_sa_conv"),
    ([CONV], "lp_sa_deq"),
])
def test_missing_cell_fails(tmp_path, cells, missing):
    result = run(tmp_path, deq(), conv(), cells)
    assert_no_figure(result, "deq")
    assert re.search(rf"unknown subckt: .* {missing}\s*$", result.log, re.M)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run(tmp_path / "run", deq(), conv())


# latch nodes back where they started

def moved_by(result):
    return [float(value) for value in re.findall(r"latch nodes moved by (\S+) V", result.log)]


@pytest.mark.parametrize("variant", ["deq", "conv"])
def test_latch_node_that_drifts_fails(tmp_path, variant):
    deq_cell = deq(drift=2e-3) if variant == "deq" else deq()
    conv_cell = conv(drift=2e-3) if variant == "conv" else conv()
    result = run(tmp_path, deq_cell, conv_cell)
    assert_no_figure(result, variant)
    assert f"sense: {variant}_one ends the cycle with a latch node" in result.log
    assert f"sense: {variant}_zero ends the cycle with a latch node" in result.log
    # SAE over VDD integrates to 1.02 ns in each cycle
    first = 0 if variant == "deq" else 2
    assert moved_by(result)[first:first + 2] == pytest.approx([2.04e-3, 2.04e-3], rel=1e-3)


def test_latch_node_within_a_millivolt_passes(tmp_path):
    result = run(tmp_path, deq(), conv(drift=0.5e-3))
    assert result.code == 0, result.log
    assert moved_by(result)[2:] == pytest.approx([0.51e-3, 0.51e-3], rel=1e-3)
    assert_figures(result, "conv_", conv())


# the other output at the crossing

@pytest.mark.parametrize("sag, counted", [(0.11, True), (0.13, False)])
def test_other_output_above_a_tenth_gives_no_delay(tmp_path, sag, counted):
    deq_cell = deq(one=replace(DEQ_ONE, sag=sag))
    conv_cell = conv(zero=replace(CONV_ZERO, sag=sag))
    result = run(tmp_path, deq_cell, conv_cell)
    assert result.code == 0, result.log
    assert_figures(result, "", deq_cell, counted)
    assert_figures(result, "conv_", conv_cell, counted)
