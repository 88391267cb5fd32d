"""Tests of the guard-ring check."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ledger_pair import guard_ring
from ledger_pair.guard_ring import GuardRingError, check

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "guard_ring"
CELL = "lp_sa_deq"

sys.path.insert(0, str(CASES))


def build(name, folder):
    spec = importlib.util.spec_from_file_location(f"guard_ring_case_{name}", CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build(folder)


def problems_of(name, tmp_path):
    gds, netlist = build(name, tmp_path)
    return check(gds, netlist, CELL)


def only(problems, text):
    assert len(problems) == 1, problems
    assert text in problems[0], problems
    return problems[0]


# passing layouts

def test_good_ring_passes(tmp_path):
    assert problems_of("good", tmp_path) == []


def test_contact_stretch_just_under_limit_passes(tmp_path):
    assert problems_of("contact_gap_under", tmp_path) == []


# ring faults

def test_gap_in_ring_fails(tmp_path):
    only(problems_of("gap", tmp_path), "not closed")


def test_side_without_contacts_fails(tmp_path):
    problem = only(problems_of("bare_side", tmp_path), "without a contact")
    assert "7.440 um" in problem


def test_contact_stretch_just_past_limit_fails(tmp_path):
    problem = only(problems_of("contact_gap_over", tmp_path), "without a contact")
    assert "1.010 um" in problem


def test_metal1_strap_cut_fails(tmp_path):
    only(problems_of("strap_cut", tmp_path), "Metal1 strap over the p+ ring is not closed")


def test_contact_not_covered_by_metal1_fails(tmp_path):
    only(problems_of("contact_uncovered", tmp_path), "not covered by Metal1")


def test_missing_ring_fails(tmp_path):
    only(problems_of("no_ring", tmp_path), "no p+ ring")


def test_gate_outside_ring_fails(tmp_path):
    only(problems_of("gate_outside", tmp_path), "1 of 3 gates outside the p+ ring")


# gate count against the netlist

def test_gates_on_wrong_layer_fail(tmp_path):
    only(problems_of("wrong_gate_layer", tmp_path), "0 gate regions")


@pytest.mark.parametrize("case, layout", [("extra_gate", 4), ("missing_gate", 2)])
def test_gate_count_differs_fails(tmp_path, case, layout):
    only(problems_of(case, tmp_path), f"{layout} gate regions (GatPoly AND Activ) in the layout, 3 ")


def test_netlist_without_mos_fails(tmp_path):
    gds, _ = build("good", tmp_path)
    only(check(gds, CASES / "no_mos.spice", CELL), "0 (sum of ng*m) in the netlist")


def test_both_counts_zero_fails(tmp_path):
    gds, _ = build("wrong_gate_layer", tmp_path)
    only(check(gds, CASES / "no_mos.spice", CELL), "no gates in the layout and no MOS in the netlist")


def test_netlist_count_sums_fingers_and_multiplier():
    # ng=4, ng=4 m=2 and a continued ng=2, the other subcircuit and the comment left out
    assert guard_ring.schematic_gate_count(CASES / "fingers.spice", CELL) == 14


# unreadable input

def test_empty_gds_fails(tmp_path):
    problems = problems_of("empty", tmp_path)
    assert any("0 gate regions" in problem for problem in problems), problems
    assert any("no p+ ring" in problem for problem in problems), problems


def test_gds_without_cells_is_an_error(tmp_path):
    gds, netlist = build("no_cells", tmp_path)
    with pytest.raises(GuardRingError, match=f"{re.escape(str(gds))} has no cell {CELL}"):
        check(gds, netlist, CELL)


def test_missing_top_cell_is_an_error(tmp_path):
    gds, netlist = build("good", tmp_path)
    with pytest.raises(GuardRingError, match=f"has no cell nocell .*top cells: {CELL}"):
        check(gds, netlist, "nocell")


def test_missing_gds_is_an_error(tmp_path):
    _, netlist = build("good", tmp_path)
    missing = tmp_path / "absent.gds"
    with pytest.raises(GuardRingError, match=f"{re.escape(str(missing))} does not exist"):
        check(missing, netlist, CELL)


def test_garbage_gds_is_an_error(tmp_path):
    gds, netlist = build("garbage", tmp_path)
    with pytest.raises(GuardRingError, match=f"cannot read layout {re.escape(str(gds))}"):
        check(gds, netlist, CELL)


def test_missing_netlist_is_an_error(tmp_path):
    gds, _ = build("good", tmp_path)
    missing = tmp_path / "absent.spice"
    with pytest.raises(GuardRingError, match=f"cannot read netlist {re.escape(str(missing))}"):
        check(gds, missing, CELL)


@pytest.mark.parametrize("netlist, message", [
    ("garbled.spice", "line 3: XMn1 has 4 fields before its parameters"),
    ("bad_fingers.spice", "line 4: XMp1 has ng=two"),
])
def test_garbled_mos_line_is_an_error(tmp_path, netlist, message):
    gds, _ = build("good", tmp_path)
    with pytest.raises(GuardRingError, match=re.escape(f"{netlist} {message}")):
        check(gds, CASES / netlist, CELL)


def test_netlist_without_subckt_is_an_error(tmp_path):
    gds, _ = build("good", tmp_path)
    with pytest.raises(GuardRingError, match="fingers.spice has no .subckt nocell"):
        guard_ring.schematic_gate_count(CASES / "fingers.spice", "nocell")


# contact walk on a ring that is not a plain rectangle

def test_walk_follows_l_shaped_ring():
    # L-shaped outline 0.4 um wide, 0.3 um on the bottom side
    outer = db.Polygon([db.Point(*p) for p in [(0, 0), (8000, 0), (8000, 3000), (4000, 3000), (4000, 6000), (0, 6000)]])
    inner = db.Polygon([db.Point(*p) for p in [(400, 300), (7600, 300), (7600, 2600), (3600, 2600), (3600, 5600), (400, 5600)]])
    ring = next(iter((db.Region(outer) - db.Region(inner)).each()))
    sides = guard_ring.ring_sides(ring)
    covered, perimeter = guard_ring.covered_stretches(sides, [db.Box(120, 70, 280, 230)])
    assert perimeter == pytest.approx(2 * (7600 + 5650))
    [(first, last)] = guard_ring.open_runs(covered, perimeter)
    assert last - first == pytest.approx(perimeter - 160)
    assert guard_ring.point_on(sides, first, perimeter) == pytest.approx((280, 150))
    assert guard_ring.point_on(sides, last, perimeter) == pytest.approx((200, 230))


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "ledger_pair.guard_ring", *arguments],
                          cwd=REPO, capture_output=True, text=True)


def test_cli_passes_with_cell_templates(tmp_path):
    build("good", tmp_path)
    result = run_cli("--gds", f"{tmp_path}/{{cell}}.gds", "--netlist", f"{tmp_path}/{{cell}}.spice", CELL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == f"guard ring: PASS (3 gates inside the ring of {CELL})"


def test_cli_fails_on_problem(tmp_path):
    build("strap_cut", tmp_path)
    result = run_cli("--gds", f"{tmp_path}/{{cell}}.gds", "--netlist", f"{tmp_path}/{{cell}}.spice", CELL)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"{CELL}: Metal1 strap")
    assert lines[-1] == "guard ring: FAIL"


def test_cli_fails_on_unreadable_cell_in_list(tmp_path):
    build("good", tmp_path)
    result = run_cli("--gds", f"{tmp_path}/{{cell}}.gds", "--netlist", f"{tmp_path}/{{cell}}.spice", CELL, "nocell")
    assert result.returncode == 1
    assert f"nocell: error: layout {tmp_path}/nocell.gds does not exist" in result.stdout
    assert result.stdout.splitlines()[-1] == "guard ring: FAIL"


def test_cli_checks_both_amplifiers_by_default(tmp_path):
    build("good", tmp_path)
    result = run_cli("--gds", f"{tmp_path}/{{cell}}.gds", "--netlist", f"{tmp_path}/{{cell}}.spice")
    assert result.returncode == 1
    assert f"lp_sa_conv: error: layout {tmp_path}/lp_sa_conv.gds does not exist" in result.stdout
