"""Tests of the capacitance match check."""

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


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def variant(tmp_path, old, new, name="variant.spice"):
    """The matched netlist with one piece of text replaced."""
    text = MATCHED.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def failing(lines):
    return [line for line in lines[:-1] if line.endswith("FAIL")]


# passing netlists

def test_matched_netlist_passes(capsys):
    code, lines, err = run(capsys, MATCHED)
    assert code == 0, lines + [err]
    assert len(lines) == 11
    assert lines[-1] == "capacitance match: PASS"
    assert "lp_sa_deq: SM/SMB nmos junction area: 0.3500 um2 against 0.3500 um2, 0.00% ok" in lines


def test_wiring_just_inside_limit_passes(capsys):
    code, lines, _ = run(capsys, CASES / "wiring_inside.spice")
    assert code == 0
    assert "lp_sa_deq: SO/SOB wiring capacitance: 1.0090 fF against 1.0000 fF, 0.89% ok" in lines
    assert lines[-1] == "capacitance match: PASS"


def test_difference_of_exactly_one_percent_passes(tmp_path, capsys):
    netlist = variant(tmp_path, "Cw4 sob VSS 2e-16", "Cw4 sob VSS 0.19f")
    code, lines, _ = run(capsys, netlist)
    assert code == 0
    assert "lp_sa_deq: SO/SOB wiring capacitance: 1.0000 fF against 0.9900 fF, 1.00% ok" in lines


# one quantity past the limit

@pytest.mark.parametrize("case, line", [
    ("wiring_so_larger", "SO/SOB wiring capacitance: 1.0112 fF against 1.0000 fF, 1.11% FAIL"),
    ("wiring_sob_larger", "SO/SOB wiring capacitance: 1.0000 fF against 1.0112 fF, 1.11% FAIL"),
    ("area_sm_larger", "SM/SMB nmos junction area: 0.3539 um2 against 0.3500 um2, 1.10% FAIL"),
    ("area_smb_larger", "SM/SMB nmos junction area: 0.3500 um2 against 0.3539 um2, 1.10% FAIL"),
    ("perimeter_only", "SO/SOB nmos junction perimeter: 1.2140 um against 1.2000 um, 1.15% FAIL"),
    ("pmos_only", "SO/SOB pmos junction area: 0.2099 um2 against 0.2075 um2, 1.14% FAIL"),
])
def test_mismatch_past_limit_fails(capsys, case, line):
    code, lines, err = run(capsys, CASES / f"{case}.spice")
    assert code == 1, err
    assert failing(lines) == [f"lp_sa_deq: {line}"]
    assert len(lines) == 11
    assert lines[-1] == "capacitance match: FAIL"


# sums over the terminals

def test_junction_sums_cover_every_terminal():
    _, rows = check(MATCHED)
    values = {(row.first, row.label): (row.first_value, row.second_value) for row in rows}

    # SM has its whole area on X0 source and on X6, whose drain and source are both SM
    assert values["SM", "nmos junction area"] == pytest.approx((0.35, 0.35))
    assert values["SM", "nmos junction perimeter"] == pytest.approx((2.2, 2.2))
    assert values["SO", "pmos junction area"] == pytest.approx((0.2075, 0.2075))
    assert values["SM", "pmos junction area"] == (0.0, 0.0)
    assert values["SO", "wiring capacitance"] == pytest.approx((1.0, 1.0))


def test_multiplier_scales_junction(tmp_path):
    netlist = variant(tmp_path, "+ as=0.05p ps=0.35u", "+ as=0.05p ps=0.35u m=2")
    _, rows = check(netlist)
    area = next(row for row in rows if row.first == "SM" and row.label == "nmos junction area")
    assert (area.first_value, area.second_value) == pytest.approx((0.45, 0.35))
    assert not area.ok


def test_resistor_and_lines_after_end_are_ignored(tmp_path, capsys):
    netlist = variant(tmp_path, ".ends lp_sa_deq\n", "R0 so sob 12.5\n.ends lp_sa_deq\n.end\nnot spice\n")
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


# pairs and cells

def test_pairs_given_on_command_line(capsys):
    code, lines, _ = run(capsys, MATCHED, "--pair", "bl", "blb")
    assert code == 0
    assert len(lines) == 6
    assert lines[0] == "lp_sa_deq: bl/blb wiring capacitance: 0.8500 fF against 0.8500 fF, 0.00% ok"


def test_cell_chosen_among_several(tmp_path, capsys):
    netlist = tmp_path / "two.spice"
    other = ".subckt lp_other A B\nC0 A B 1f\n.ends\n"
    netlist.write_text(other + MATCHED.read_text())
    code, lines, _ = run(capsys, netlist, "--cell", "LP_SA_DEQ")
    assert code == 0
    assert lines[0].startswith("lp_sa_deq: SO/SOB")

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


def test_netlist_without_sm_is_an_error(capsys):
    code, lines, err = run(capsys, CASES / "no_sm.spice")
    assert code == 2
    assert lines == []
    assert "no_sm.spice: .subckt lp_sa_deq has no net SM" in err


def test_empty_file_is_an_error(capsys):
    code, lines, err = run(capsys, CASES / "empty.spice")
    assert code == 2
    assert lines == []
    assert "empty.spice has no .subckt" in err


@pytest.mark.parametrize("old, new, message", [
    ("sg13_lv_pmos ad=0.2075p", "sg13_hv_pmos ad=0.2075p", "line 5: X2 has model 'sg13_hv_pmos'"),
    ("as=0.2825p ps=2.13u", "as=0.2825p", "line 5: X2 has no ps="),
    ("X2 so SAE BL VDD sg13_lv_pmos ad=0.2075p", "X2 so SAE BL VDD sg13_lv_pmos ad=big", "line 5: X2 has ad=big, not a number"),
    ("l=0.2u pre_layout=0\nX5", "l=0.2u pre_layout=0 stray\nX5", "line 7: X4 has an unreadable parameter 'stray'"),
    ("Cw0 BL so 0.7f", "Cw0 BL so 0.7meg", "line 11: Cw0 has value '0.7meg', not a number"),
    ("Cw0 BL so 0.7f", "Cw0 BL so 0.7f 0.1f", "line 11: Cw0 has 4 fields, expected two nets and a value"),
    ("Cw7 BL BLB", "M7 BL BLB", "line 18: cannot read 'M7'"),
    ("Cw7 BL BLB 1.5e-16", ".param scale=1", "line 18: cannot read '.param'"),
    (".ends lp_sa_deq", "* no end", "line 2: .subckt lp_sa_deq has no .ends"),
    (".subckt lp_sa_deq BL BLB SAE VDD VSS", "* no subckt", "line 3: X0 outside a .subckt"),
])
def test_unreadable_line_is_an_error(tmp_path, capsys, old, new, message):
    netlist = variant(tmp_path, old, new)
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


def test_cli_fails_on_mismatch():
    result = run_cli(CASES / "area_smb_larger.spice")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "capacitance match: FAIL"


def test_cli_reports_unreadable_input():
    result = run_cli(CASES / "garbled.spice")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "garbled.spice line 4: X1 has 4 fields before its parameters" in result.stderr


# figures for signoff

def figures(capsys, *arguments):
    code, lines, err = run(capsys, "--figures", *arguments)
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values, err


def test_figures_of_matched_netlist(capsys):
    code, values, _ = figures(capsys, MATCHED)
    assert code == 0
    assert values["so_sob_pct"] == 0.0
    assert values["sm_smb_pct"] == 0.0
    assert len(values) == 12


def test_figures_take_the_worst_quantity_of_each_pair(tmp_path, capsys):
    # area worse than wiring on SM, then wiring worse than area
    area_worst = variant(tmp_path, "as=0.25p ps=1.5u", "as=0.2575p ps=1.5u", "area.spice")
    code, values, _ = figures(capsys, area_worst)
    assert code == 0
    assert values["sm_smb_pct"] == pytest.approx(values["sm_smb_nmos_area_pct"])
    assert values["sm_smb_nmos_area_pct"] > values["sm_smb_wiring_pct"]

    wiring_worst = variant(tmp_path, "Cw5 sm VSS 2.4e-16", "Cw5 sm VSS 2.6e-16", "wiring.spice")
    code, values, _ = figures(capsys, wiring_worst)
    assert code == 0
    assert values["sm_smb_pct"] == pytest.approx(values["sm_smb_wiring_pct"])
    assert values["sm_smb_wiring_pct"] > values["sm_smb_nmos_area_pct"]
    assert values["so_sob_pct"] == 0.0


def test_figures_print_a_mismatch_and_exit_zero(capsys):
    code, values, _ = figures(capsys, CASES / "area_sm_larger.spice")
    assert code == 0
    assert values["sm_smb_pct"] > 1.0


def test_figures_of_unreadable_netlist_fail(capsys):
    code, lines, err = run(capsys, "--figures", CASES / "garbled.spice")
    assert code == 2
    assert lines == []
    assert "garbled.spice" in err
