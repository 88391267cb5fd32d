"""Tests of the symmetry check of the mirrored nets."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from ledger_pair import cap_match
from ledger_pair.cap_match import CapMatchError, check, main

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "cap_match"
MATCHED = CASES / "matched.spice"

CELL = "lp_sa_deq"


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def variant(tmp_path, *edits, name="variant.spice"):
    """The matched netlist with each (old, new) piece of text replaced once."""
    text = MATCHED.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def added(*lines):
    """An edit that puts lines in just before .ends."""
    return ".ends lp_sa_deq", "\n".join(lines) + "\n.ends lp_sa_deq"


def without_net(tmp_path, net):
    """The matched netlist with every line and port that names net left out."""
    kept = []
    for line in MATCHED.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0] == ".subckt":
            kept.append(" ".join(token for token in tokens if token.lower() != net.lower()))
        elif net.lower() not in (token.lower() for token in tokens):
            kept.append(line)
    path = tmp_path / f"no_{net.lower()}.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def failing(lines):
    return [line for line in lines[:-1] if line.endswith("FAIL")]


def row_of(rows, first, key):
    return next(row for row in rows if row.first == first and row.key == key)


# passing netlists

def test_matched_netlist_passes(capsys):
    code, lines, err = run(capsys, MATCHED)
    assert code == 0, lines + [err]
    assert len(lines) == 23
    assert lines[-1] == "capacitance match: PASS"
    assert f"{CELL}: SM/SMB nmos junction area: 0.5400 um2 against 0.5400 um2, 0.00 of the bound ok" in lines
    assert len([line for line in lines if " worst is the coupling to " in line]) == 4


def test_couplings_between_the_same_nets_add_up():
    # SOB reaches VDD through two elements, 1.5 fF and 1.0 fF
    _, rows = check(MATCHED)
    vdd = row_of(rows, "SO", "to_vdd")
    assert (vdd.first_value, vdd.second_value) == pytest.approx((2.5, 2.5))
    cross = row_of(rows, "SO", "to_smb_sm")
    assert (cross.first_value, cross.second_value) == pytest.approx((0.6, 0.6))
    assert all(row.ok for row in rows)


def test_own_coupling_of_a_pair_is_not_compared():
    _, rows = check(MATCHED)
    keys = {(row.first, row.key) for row in rows}
    assert ("SO", "to_so_sob") not in keys and ("SO", "to_sob_so") not in keys
    assert ("BL", "to_bl_blb") not in keys and ("BL", "to_blb_bl") not in keys
    assert row_of(rows, "SO", "wiring").first_value == pytest.approx(6.3)


@pytest.mark.parametrize("edit, key", [
    (("Cw22 so vv 1.3f", "Cw22 so vv 1.32f"), "to_vv"),
    (("X6 sob so smb VSS sg13_lv_nmos ad=0.175p", "X6 sob so smb VSS sg13_lv_nmos ad=0.17325p"), "nmos_area"),
])
def test_difference_of_exactly_the_bound_passes(tmp_path, edit, key):
    _, rows = check(variant(tmp_path, edit))
    row = row_of(rows, "SO", key)
    assert row.ratio == pytest.approx(1.0)
    assert row.ok


# totals above 2 fF: 1%

SO_NEAR_FLOOR = [("Cw0 BL so 0.7f", "Cw0 BL so 0.719f"), ("Cw7 so VSS 0.2f", "Cw7 so VSS 0.219f"),
                 ("Cw17 QB so 0.9f", "Cw17 QB so 0.919f")]
SOB_NEAR_FLOOR = [("Cw1 BLB sob 7e-16", "Cw1 BLB sob 0.719f"), ("Cw8 sob VSS 2e-16", "Cw8 sob VSS 0.219f"),
                  ("Cw16 Q sob 0.9f", "Cw16 Q sob 0.919f")]


@pytest.mark.parametrize("edits, line", [
    (SO_NEAR_FLOOR + [("Cw4 so VDD 2.5f", "Cw4 so VDD 2.5075f")],
     "SO/SOB wiring capacitance: 6.3645 fF against 6.3000 fF, 1.01 of the bound FAIL"),
    (SOB_NEAR_FLOOR + [("Cw6 sob VDD 1.0f", "Cw6 sob VDD 1.0075f")],
     "SO/SOB wiring capacitance: 6.3000 fF against 6.3645 fF, 1.01 of the bound FAIL"),
    (SO_NEAR_FLOOR + [("Cw4 so VDD 2.5f", "Cw4 so VDD 2.506f")],
     "SO/SOB wiring capacitance: 6.3630 fF against 6.3000 fF, 0.99 of the bound ok"),
    (SOB_NEAR_FLOOR + [("Cw6 sob VDD 1.0f", "Cw6 sob VDD 1.006f")],
     "SO/SOB wiring capacitance: 6.3000 fF against 6.3630 fF, 0.99 of the bound ok"),
])
def test_wiring_above_two_femtofarad_holds_one_percent(tmp_path, capsys, edits, line):
    # each coupling moves by less than its own bound, only their sum on SO or SOB is past 1%
    code, lines, _ = run(capsys, variant(tmp_path, *edits))
    assert f"{CELL}: {line}" in lines
    if line.endswith("FAIL"):
        assert code == 1
        assert failing(lines) == [f"{CELL}: {line}"]
        assert lines[-1] == "capacitance match: FAIL"
    else:
        assert code == 0
        assert lines[-1] == "capacitance match: PASS"


# couplings below 2 fF: 0.02 fF

@pytest.mark.parametrize("edit, values, ok", [
    (("Cw22 so vv 1.3f", "Cw22 so vv 1.321f"), (1.321, 1.3), False),
    (("Cw23 sob vv 1.3f", "Cw23 sob vv 1.321f"), (1.3, 1.321), False),
    (("Cw22 so vv 1.3f", "Cw22 so vv 1.319f"), (1.319, 1.3), True),
    (("Cw23 sob vv 1.3f", "Cw23 sob vv 1.319f"), (1.3, 1.319), True),
])
def test_small_coupling_holds_two_hundredths_of_a_femtofarad(tmp_path, capsys, edit, values, ok):
    netlist = variant(tmp_path, edit)
    _, rows = check(netlist)
    row = row_of(rows, "SO", "to_vv")
    assert (row.first_value, row.second_value) == pytest.approx(values)
    assert row.ratio == pytest.approx(0.019 / 0.02 if ok else 0.021 / 0.02)
    assert [row.key for row in rows if not row.ok] == ([] if ok else ["to_vv"])

    code, lines, _ = run(capsys, netlist)
    first, second = values
    if ok:
        assert code == 0
        assert f"{CELL}: SO/SOB worst is the coupling to VV, {first:.4f} fF against {second:.4f} fF, " \
               f"0.95 of the bound" in lines
    else:
        assert code == 1
        assert failing(lines) == [f"{CELL}: SO/SOB coupling to VV: {first:.4f} fF against {second:.4f} fF, "
                                  f"1.05 of the bound FAIL"]


@pytest.mark.parametrize("first, second, ok", [
    ("2.02f", "1.9999f", True),
    ("1.9999f", "2.02f", True),
    ("2.02f", "1.9996f", False),
    ("1.9996f", "2.02f", False),
])
def test_coupling_across_two_femtofarad_holds_one_percent(tmp_path, first, second, ok):
    # 0.0201 fF apart passes only on 1% of 2.02 fF, not on 0.02 fF nor on 1% of the smaller
    netlist = variant(tmp_path, ("Cw22 so vv 1.3f", f"Cw22 so vv {first}"),
                      ("Cw23 sob vv 1.3f", f"Cw23 sob vv {second}"))
    _, rows = check(netlist)
    row = row_of(rows, "SO", "to_vv")
    difference = abs(row.first_value - row.second_value)
    assert row.ratio == pytest.approx(difference / 0.0202)
    assert row.ok == ok
    assert [row.key for row in rows if not row.ok] == ([] if ok else ["to_vv"])


# junctions: 1% with no floor

@pytest.mark.parametrize("edit, line", [
    (("X5 so sob sm VSS sg13_lv_nmos ad=0.175p pd=1.2u", "X5 so sob sm VSS sg13_lv_nmos ad=0.175p pd=1.2125u"),
     "SO/SOB nmos junction perimeter: 1.2125 um against 1.2000 um, 1.03 of the bound FAIL"),
    (("X6 sob so smb VSS sg13_lv_nmos ad=0.175p pd=1.2u", "X6 sob so smb VSS sg13_lv_nmos ad=0.175p pd=1.2125u"),
     "SO/SOB nmos junction perimeter: 1.2000 um against 1.2125 um, 1.03 of the bound FAIL"),
    (("X5 so sob sm VSS sg13_lv_nmos ad=0.175p pd=1.2u", "X5 so sob sm VSS sg13_lv_nmos ad=0.175p pd=1.212u"),
     "SO/SOB nmos junction perimeter: 1.2120 um against 1.2000 um, 0.99 of the bound ok"),
    (("X6 sob so smb VSS sg13_lv_nmos ad=0.175p pd=1.2u", "X6 sob so smb VSS sg13_lv_nmos ad=0.175p pd=1.212u"),
     "SO/SOB nmos junction perimeter: 1.2000 um against 1.2120 um, 0.99 of the bound ok"),
    (("X5 so sob sm VSS sg13_lv_nmos ad=0.175p pd=1.2u as=0.25p", "X5 so sob sm VSS sg13_lv_nmos ad=0.175p pd=1.2u as=0.256p"),
     "SM/SMB nmos junction area: 0.5460 um2 against 0.5400 um2, 1.10 of the bound FAIL"),
    (("X6 sob so smb VSS sg13_lv_nmos ad=0.175p pd=1.2u as=0.25p", "X6 sob so smb VSS sg13_lv_nmos ad=0.175p pd=1.2u as=0.256p"),
     "SM/SMB nmos junction area: 0.5400 um2 against 0.5460 um2, 1.10 of the bound FAIL"),
    (("X1 so SAE BL VDD sg13_lv_pmos ad=0.2075p", "X1 so SAE BL VDD sg13_lv_pmos ad=0.2137p"),
     "SO/SOB pmos junction area: 0.6012 um2 against 0.5950 um2, 1.03 of the bound FAIL"),
])
def test_junction_holds_one_percent(tmp_path, capsys, edit, line):
    code, lines, _ = run(capsys, variant(tmp_path, edit))
    assert f"{CELL}: {line}" in lines
    assert failing(lines) == ([f"{CELL}: {line}"] if line.endswith("FAIL") else [])
    assert code == (1 if line.endswith("FAIL") else 0)


# couplings on one side only

@pytest.mark.parametrize("net, value, ratio", [
    ("so", "0.025f", 1.25),
    ("sob", "0.025f", 1.25),
    ("so", "0.015f", 0.75),
    ("sob", "0.015f", 0.75),
])
def test_coupling_on_one_side_only_counts_zero_on_the_other(tmp_path, capsys, net, value, ratio):
    netlist = variant(tmp_path, added(f"Cw28 {net} PD {value}"))
    _, rows = check(netlist)
    row = row_of(rows, "SO", "to_pd")
    size = float(value[:-1])
    assert (row.first_value, row.second_value) == pytest.approx((size, 0.0) if net == "so" else (0.0, size))
    assert row.ratio == pytest.approx(ratio)

    code, lines, _ = run(capsys, netlist)
    assert code == (1 if ratio > 1 else 0)
    if ratio > 1:
        first, second = (size, 0.0) if net == "so" else (0.0, size)
        assert failing(lines) == [f"{CELL}: SO/SOB coupling to PD: {first:.4f} fF against {second:.4f} fF, "
                                  f"1.25 of the bound FAIL"]


def test_cross_coupling_is_taken_against_its_mirror(tmp_path):
    # SO to SMB against SOB to SM, not against SOB to SMB
    netlist = variant(tmp_path, ("Cw9 so smb 0.6f", "Cw9 so smb 0.65f"))
    _, rows = check(netlist)
    so_side = row_of(rows, "SO", "to_smb_sm")
    assert (so_side.first_value, so_side.second_value) == pytest.approx((0.65, 0.6))
    sm_side = row_of(rows, "SM", "to_sob_so")
    assert (sm_side.first_value, sm_side.second_value) == pytest.approx((0.6, 0.65))
    assert not so_side.ok and not sm_side.ok


def test_pair_coupled_only_to_itself(tmp_path, capsys):
    netlist = tmp_path / "two_nets.spice"
    netlist.write_text(".subckt lp_two A B\nC0 A B 1f\n.ends\n")
    code, lines, _ = run(capsys, netlist, "--pair", "A", "B")
    assert code == 0
    assert lines == ["lp_two: A/B wiring capacitance: 1.0000 fF against 1.0000 fF, 0.00 of the bound ok",
                     "lp_two: A/B couple to no other net",
                     "capacitance match: PASS"]


# the worst of each pair

@pytest.mark.parametrize("edits, worst", [
    ([("Cw22 so vv 1.3f", "Cw22 so vv 1.31f"), ("Cw7 so VSS 0.2f", "Cw7 so VSS 0.215f")], "VSS"),
    ([("Cw22 so vv 1.3f", "Cw22 so vv 1.318f"), ("Cw7 so VSS 0.2f", "Cw7 so VSS 0.215f")], "VV"),
])
def test_worst_coupling_is_named(tmp_path, capsys, edits, worst):
    code, lines, _ = run(capsys, variant(tmp_path, *edits))
    assert code == 0
    line = next(line for line in lines if line.startswith(f"{CELL}: SO/SOB worst"))
    assert line.startswith(f"{CELL}: SO/SOB worst is the coupling to {worst}, ")


def figures(capsys, *arguments):
    code, lines, err = run(capsys, "--figures", *arguments)
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        assert name not in values, name
        values[name] = float(value)
    return code, values, err


@pytest.mark.parametrize("edits, key", [
    (SO_NEAR_FLOOR + [("Cw4 so VDD 2.5f", "Cw4 so VDD 2.5075f")], "so_sob_wiring_ratio"),
    ([("Cw22 so vv 1.3f", "Cw22 so vv 1.321f")], "so_sob_to_vv_ratio"),
    ([("Cw23 sob vv 1.3f", "Cw23 sob vv 1.321f")], "so_sob_to_vv_ratio"),
    (SOB_NEAR_FLOOR + [("Cw6 sob VDD 1.0f", "Cw6 sob VDD 1.0075f")], "so_sob_wiring_ratio"),
])
def test_figures_take_the_worst_quantity_of_each_pair(tmp_path, capsys, edits, key):
    code, values, _ = figures(capsys, variant(tmp_path, *edits))
    assert code == 0
    others = [value for name, value in values.items()
              if name.startswith("so_sob_") and name not in (key, "so_sob_ratio")]
    assert values["so_sob_ratio"] == values[key]
    assert values[key] > max(others)
    assert values["sm_smb_ratio"] == 0.0


# figures for signoff

def test_figures_of_matched_netlist(capsys):
    code, values, _ = figures(capsys, MATCHED)
    assert code == 0
    for pair in ("so_sob", "sm_smb", "bl_blb", "q_qb"):
        assert values[f"{pair}_ratio"] == 0.0
    assert values["so_wiring_ff"] == pytest.approx(6.3)
    assert values["sob_wiring_ff"] == pytest.approx(6.3)
    assert values["sm_wiring_ff"] == pytest.approx(1.64)
    assert values["smb_wiring_ff"] == pytest.approx(1.64)
    assert values["so_sob_to_vdd_ratio"] == 0.0
    assert len(values) == 43


def test_figures_leave_out_what_neither_side_has(tmp_path, capsys):
    # the conventional latch has no DEQ PMOS, so no PMOS junction on SM and SMB
    conventional = variant(tmp_path, ("X9 sm SAE so VDD", "* X9 sm SAE so VDD"),
                           ("X10 smb SAE sob VDD", "* X10 smb SAE sob VDD"))
    code, values, _ = figures(capsys, conventional)
    assert code == 0
    assert not [name for name in values if name.startswith("sm_smb_pmos")]
    assert "bl_blb_nmos_area_ratio" not in values
    assert "so_sob_to_pd_ratio" not in values
    assert "sm_smb_nmos_area_ratio" in values


def test_figures_print_a_mismatch_and_exit_zero(tmp_path, capsys):
    code, values, _ = figures(capsys, variant(tmp_path, added("Cw28 so PD 0.025f")))
    assert code == 0
    assert values["so_sob_to_pd_ratio"] == pytest.approx(1.25)
    assert values["so_sob_ratio"] == pytest.approx(1.25)


def test_figures_of_unreadable_netlist_fail(capsys):
    code, lines, err = run(capsys, "--figures", CASES / "garbled.spice")
    assert code == 2
    assert lines == []
    assert "garbled.spice" in err


# sums over the terminals

def test_junction_sums_cover_every_terminal():
    _, rows = check(MATCHED)

    # SM has area on X5, X7 and both ends of X15; SMB on X6, X8 and the drain of X16
    area = row_of(rows, "SM", "nmos_area")
    assert (area.first_value, area.second_value) == pytest.approx((0.54, 0.54))
    perimeter = row_of(rows, "SM", "nmos_perimeter")
    assert (perimeter.first_value, perimeter.second_value) == pytest.approx((3.46, 3.46))
    pmos = row_of(rows, "SO", "pmos_area")
    assert (pmos.first_value, pmos.second_value) == pytest.approx((0.595, 0.595))


def test_multiplier_scales_junction(tmp_path):
    netlist = variant(tmp_path, ("+ as=0.05p ps=0.35u", "+ as=0.05p ps=0.35u m=2"))
    _, rows = check(netlist)
    area = row_of(rows, "SM", "nmos_area")
    assert (area.first_value, area.second_value) == pytest.approx((0.64, 0.54))
    assert not area.ok


def test_resistor_and_lines_after_end_are_ignored(tmp_path, capsys):
    netlist = variant(tmp_path, (".ends lp_sa_deq\n", "R0 so sob 12.5\n.ends lp_sa_deq\n.end\nnot spice\n"))
    code, lines, _ = run(capsys, netlist)
    assert code == 0
    assert lines[-1] == "capacitance match: PASS"


@pytest.mark.parametrize("text, value", [
    ("0.19p", 0.19e-12),
    ("0.3776m", 0.3776e-3),
    ("6.8492e-16", 6.8492e-16),
    ("1.5E-1F", 1.5e-16),
    (".5u", 0.5e-6),
    ("+2n", 2e-9),
    ("0", 0.0),
])
def test_spice_numbers(text, value):
    assert cap_match.value_of(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["1meg", "1k", "0.7x", "1e", "u", "p0.5", ""])
def test_unknown_numbers_are_refused(text):
    assert cap_match.value_of(text) is None


# nets and their mirrors

def test_net_without_mirror_is_an_error(tmp_path, capsys):
    netlist = variant(tmp_path, added("Cw28 so net7 0.1f", "Cw29 sob net7 0.1f"))
    code, lines, err = run(capsys, netlist)
    assert code == 2
    assert lines == []
    assert f"{netlist}: .subckt {CELL} has nets with no known mirror: net7" in err

    code, lines, _ = run(capsys, netlist, "--shared", "net7")
    assert code == 0
    assert lines[-1] == "capacitance match: PASS"


def test_port_without_mirror_is_an_error(tmp_path, capsys):
    netlist = variant(tmp_path, ("lp_sa_deq BL BLB SAE PD", "lp_sa_deq BL BLB SAE PD EN Aux"))
    code, _, err = run(capsys, netlist)
    assert code == 2
    assert "has nets with no known mirror: Aux, EN " in err

    code, _, _ = run(capsys, netlist, "--shared", "EN", "--shared", "aux")
    assert code == 0


@pytest.mark.parametrize("net", ["SO", "SOB", "SM", "SMB", "BL", "BLB", "Q", "QB"])
def test_missing_pair_net_is_an_error(tmp_path, capsys, net):
    netlist = without_net(tmp_path, net)
    code, lines, err = run(capsys, netlist)
    assert code == 2
    assert lines == []
    assert f"{netlist}: .subckt {CELL} has no net {net}" in err


def test_pair_net_without_capacitance_is_an_error(tmp_path, capsys):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text("".join(line for line in MATCHED.read_text().splitlines(keepends=True)
                               if not line.startswith("Cw")))
    code, _, err = run(capsys, netlist)
    assert code == 2
    assert "net SO carries no capacitance" in err


def test_pairs_given_on_command_line(capsys):
    code, lines, _ = run(capsys, MATCHED, "--pair", "Q", "QB", "--pair", "BL", "BLB",
                         "--pair", "SM", "SMB", "--pair", "SO", "SOB")
    assert code == 0
    assert lines[0] == f"{CELL}: Q/QB wiring capacitance: 2.8000 fF against 2.8000 fF, 0.00 of the bound ok"

    # pairs given replace the default ones
    code, _, err = run(capsys, MATCHED, "--pair", "SO", "SOB")
    assert code == 2
    assert "has nets with no known mirror: BL, BLB, Q, QB, sm, smb " in err


@pytest.mark.parametrize("arguments, message", [
    (["--shared", "SO"], "net SO is given twice among the pairs and shared nets"),
    (["--shared", "vdd"], "net vdd is given twice among the pairs and shared nets"),
    (["--pair", "SO", "so"], "pair SO so names one net twice"),
    (["--pair", "SO", "SOB", "--pair", "SOB", "SM"], "net SOB is given twice among the pairs and shared nets"),
])
def test_contradicting_mirrors_are_an_error(capsys, arguments, message):
    code, lines, err = run(capsys, MATCHED, *arguments)
    assert code == 2
    assert lines == []
    assert message in err


def test_cell_chosen_among_several(tmp_path, capsys):
    netlist = tmp_path / "two.spice"
    other = ".subckt lp_other A B\nC0 A B 1f\n.ends\n"
    netlist.write_text(other + MATCHED.read_text())
    code, lines, _ = run(capsys, netlist, "--cell", "LP_SA_DEQ")
    assert code == 0
    assert lines[0].startswith(f"{CELL}: SO/SOB")

    code, lines, err = run(capsys, netlist)
    assert code == 2
    assert lines == []
    assert "has 2 subcircuits (lp_other, lp_sa_deq), choose one with --cell" in err

    code, _, err = run(capsys, netlist, "--cell", "lp_absent")
    assert code == 2
    assert "has no .subckt lp_absent (subcircuits: lp_other, lp_sa_deq)" in err


# unreadable input

def test_missing_file_is_an_error(tmp_path, capsys):
    missing = tmp_path / "absent.spice"
    code, lines, err = run(capsys, missing)
    assert code == 2
    assert lines == []
    assert f"cannot read netlist {missing}" in err


def test_garbled_line_is_an_error(capsys):
    code, lines, err = run(capsys, CASES / "garbled.spice")
    assert code == 2
    assert lines == []
    assert "garbled.spice line 4: X1 has 4 fields before its parameters" in err


def test_empty_file_is_an_error(capsys):
    code, lines, err = run(capsys, CASES / "empty.spice")
    assert code == 2
    assert lines == []
    assert "empty.spice has no .subckt" in err


@pytest.mark.parametrize("old, new, message", [
    ("X2 sob SAE BLB VDD sg13_lv_pmos", "X2 sob SAE BLB VDD sg13_hv_pmos", "line 5: X2 has model 'sg13_hv_pmos'"),
    ("X2 sob SAE BLB VDD sg13_lv_pmos ad=0.2075p pd=1.33u as=0.2825p ps=2.13u",
     "X2 sob SAE BLB VDD sg13_lv_pmos ad=0.2075p pd=1.33u as=0.2825p", "line 5: X2 has no ps="),
    ("X2 sob SAE BLB VDD sg13_lv_pmos ad=0.2075p", "X2 sob SAE BLB VDD sg13_lv_pmos ad=big",
     "line 5: X2 has ad=big, not a number"),
    ("l=0.26u pre_layout=0\nX16", "l=0.26u pre_layout=0 stray\nX16", "line 18: X15 has an unreadable parameter 'stray'"),
    ("Cw0 BL so 0.7f", "Cw0 BL so 0.7meg", "line 21: Cw0 has value '0.7meg', not a number"),
    ("Cw0 BL so 0.7f", "Cw0 BL so 0.7f 0.1f", "line 21: Cw0 has 4 fields, expected two nets and a value"),
    ("Cw27 sm smb 0.3f", "R27 sm smb", "line 48: R27 has 2 fields, expected two nets and a value"),
    ("Cw27 sm smb 0.3f", "M27 sm smb 0.3f", "line 48: cannot read 'M27'"),
    ("Cw27 sm smb 0.3f", ".param scale=1", "line 48: cannot read '.param'"),
    (".ends lp_sa_deq", "* no end", "line 2: .subckt lp_sa_deq has no .ends"),
    (".subckt lp_sa_deq BL BLB SAE PD Q QB VDD VSS", "* no subckt", "line 3: X0 outside a .subckt"),
])
def test_unreadable_line_is_an_error(tmp_path, capsys, old, new, message):
    netlist = variant(tmp_path, (old, new))
    code, lines, err = run(capsys, netlist)
    assert code == 2
    assert lines == []
    assert f"{netlist} {message}" in err
    with pytest.raises(CapMatchError, match=re.escape(message)):
        check(netlist)


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "ledger_pair.cap_match", *map(str, arguments)],
                          cwd=REPO, capture_output=True, text=True)


def test_cli_passes_on_matched_netlist():
    result = run_cli(MATCHED)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "capacitance match: PASS"


def test_cli_fails_on_mismatch(tmp_path):
    result = run_cli(variant(tmp_path, ("Cw23 sob vv 1.3f", "Cw23 sob vv 1.321f")))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "capacitance match: FAIL"


def test_cli_reports_unreadable_input():
    result = run_cli(CASES / "garbled.spice")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "garbled.spice line 4: X1 has 4 fields before its parameters" in result.stderr
