"""Tests of the offset sweep against the bisection of the offset bench."""

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import run_logged

REPO = Path(__file__).resolve().parent.parent
RUNS = REPO / "doc" / "runs" / "offset_sweep"
COMPARE = RUNS / "compare.py"


def search_log(deq="7.03125", conv="-0.78125"):
    return f"offset: run 8 lp_sa_deq 0.0078125 V reads 0.19 V\noffset_mv = {deq}\nconv_offset_mv = {conv}\n"


def sweep_log(deq_flip=6, conv_flip=-1, reads=None):
    """One line a millivolt; the read turns positive at the step after each flip."""
    lines = ["Note: Simulation executed from .control section"]
    for step in range(-100, 101):
        if reads and step in reads:
            deq, conv = reads[step]
        else:
            deq = 0.5 if step > deq_flip else -0.5
            conv = 0.5 if step > conv_flip else -0.5
        lines.append(f"sweep: {step} mV lp_sa_deq {deq} V lp_sa_conv {conv} V")
    return "\n".join(lines) + "\n"


def compare(tmp_path, search_text, sweep_text):
    search = tmp_path / "search.log"
    sweep = tmp_path / "sweep.log"
    if search_text is not None:
        search.write_text(search_text)
    if sweep_text is not None:
        sweep.write_text(sweep_text)
    result = subprocess.run([sys.executable, str(COMPARE), str(search), str(sweep)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures, result.stderr


# figures and limit

def test_close_figures_pass(tmp_path):
    code, figures, err = compare(tmp_path, search_log(), sweep_log())
    assert code == 0, err
    assert figures == {
        "search_deq_mv": "7.03125", "sweep_deq_mv": "6.5", "difference_deq_mv": "-0.53125",
        "search_conv_mv": "-0.78125", "sweep_conv_mv": "-0.5", "difference_conv_mv": "0.28125",
    }


@pytest.mark.parametrize("search_deq, code", [("4.6", 0), ("4.4", 1), ("8.4", 0), ("8.6", 1)])
def test_limit_of_two_millivolts_either_side(tmp_path, search_deq, code):
    result, figures, err = compare(tmp_path, search_log(deq=search_deq), sweep_log())
    assert result == code
    assert len(figures) == 6
    assert ("more than 2.0 mV" in err) == (code == 1)


@pytest.mark.parametrize("deq, conv, failing", [("7.0", "-3.0", "lp_sa_conv"), ("9.0", "-0.5", "lp_sa_deq")])
def test_either_variant_past_the_limit_fails(tmp_path, deq, conv, failing):
    code, _, err = compare(tmp_path, search_log(deq=deq, conv=conv), sweep_log())
    assert code == 1
    assert failing in err
    assert err.count("more than") == 1


def test_flip_at_the_first_step(tmp_path):
    code, figures, err = compare(tmp_path, search_log(deq="-99.2", conv="-99.2"), sweep_log(-100, -100))
    assert code == 0, err
    assert figures["sweep_deq_mv"] == "-99.5"


# reads that must fail

def test_two_sign_changes_fail(tmp_path):
    code, figures, err = compare(tmp_path, search_log(), sweep_log(reads={-40: (0.3, -0.5)}))
    assert code == 1
    assert figures == {}
    assert "lp_sa_deq read changes sign 3 times" in err


def test_no_sign_change_fails(tmp_path):
    code, _, err = compare(tmp_path, search_log(), sweep_log(conv_flip=100))
    assert code == 1
    assert "lp_sa_conv read changes sign 0 times" in err


def test_read_the_wrong_way_round_fails(tmp_path):
    text = sweep_log().replace("lp_sa_conv 0.5 V", "lp_sa_conv x V")
    text = text.replace("lp_sa_conv -0.5 V", "lp_sa_conv 0.5 V").replace("lp_sa_conv x V", "lp_sa_conv -0.5 V")
    code, _, err = compare(tmp_path, search_log(), text)
    assert code == 1
    assert "wrong way round" in err


def test_zero_read_fails(tmp_path):
    code, _, err = compare(tmp_path, search_log(), sweep_log(reads={30: (0, 0.5)}))
    assert code == 1
    assert "lp_sa_deq has no read at 30 mV" in err


def test_missing_step_fails(tmp_path):
    text = sweep_log().replace("sweep: 17 mV", "other: 17 mV")
    code, _, err = compare(tmp_path, search_log(), text)
    assert code == 1
    assert "missing [17]" in err


def test_repeated_step_fails(tmp_path):
    text = sweep_log() + "sweep: 17 mV lp_sa_deq 0.5 V lp_sa_conv 0.5 V\n"
    code, _, err = compare(tmp_path, search_log(), text)
    assert code == 1
    assert "step 17 mV read twice" in err


def test_garbled_sweep_line_fails(tmp_path):
    text = sweep_log().replace("sweep: 3 mV lp_sa_deq -0.5 V", "sweep: 3 mV lp_sa_deq nan V")
    code, _, err = compare(tmp_path, search_log(), text)
    assert code == 1
    assert "cannot read the sweep line" in err


def test_missing_search_figure_fails(tmp_path):
    code, _, err = compare(tmp_path, "offset_mv = 7.03125\n", sweep_log())
    assert code == 1
    assert "0 lines of conv_offset_mv" in err


def test_garbled_search_figure_fails(tmp_path):
    code, _, err = compare(tmp_path, search_log(deq="7.03x"), sweep_log())
    assert code == 1
    assert "0 lines of offset_mv" in err


def test_repeated_search_figure_fails(tmp_path):
    code, _, err = compare(tmp_path, search_log() + "offset_mv = 1.0\n", sweep_log())
    assert code == 1
    assert "2 lines of offset_mv" in err


@pytest.mark.parametrize("missing", ["search", "sweep"])
def test_missing_log_fails(tmp_path, missing):
    code, _, err = compare(tmp_path, None if missing == "search" else search_log(),
                           None if missing == "sweep" else sweep_log())
    assert code == 1
    assert f"{missing}.log: cannot read the log" in err


# whole run on a fresh build

def test_sweep_agrees_with_search_on_fresh_build(tmp_path, fresh_build):
    output = run_logged(["make", "-s", "-C", "doc/runs/offset_sweep", f"RUN={tmp_path / 'run'}"], fresh_build,
                        tmp_path / "offset_sweep.log")

    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert sorted(figures) == sorted(f"{kind}_{variant}_mv" for kind in ("search", "sweep", "difference")
                                     for variant in ("deq", "conv"))
    for variant in ("deq", "conv"):
        assert abs(float(figures[f"difference_{variant}_mv"])) <= 2.0
