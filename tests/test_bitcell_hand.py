"""Tests of the hand figures of the 6T tile."""

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ledger_pair.square_law import Figures

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "doc" / "runs" / "bitcell_hand" / "hand.py"
spec = importlib.util.spec_from_file_location("bitcell_hand", SCRIPT)
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)

WIDTHS = {"pass": 0.30, "pull_down": 0.45, "pull_up": 0.15}
RECORD = """cell = "lp_bitcell"

[devices]
pass = {w = 0.3, l = 0.13, ng = 1}
pull_down = {w = 0.45, l = 0.13, ng = 1}
pull_up = {w = 0.15, l = 0.13, ng = 1}
"""


def figures(vth=0.4, beta=1.2e-3, ron=800.0, id_vdd=3e-4):
    return Figures(vth=vth, beta=beta, id_half=1e-5, id_vdd=id_vdd, ron=ron, cg_on=1e-15, cg_off=1e-15,
                   cd_reverse=1e-15, cd_zero=1e-15)


def cell(pull_up=None, **pass_gate):
    return hand.cell_figures({"pass": figures(**pass_gate), "pull_down": figures(),
                              "pull_up": pull_up or figures(beta=0.6e-3, id_vdd=2e-4)}, WIDTHS, 1.2)


def test_read_and_write_balance():
    result = cell()
    beta_pass = 1.2e-3 * 0.30
    read = result["read_mv"] / 1e3
    pass_current = beta_pass / 2 * (1.2 - read - 0.4) ** 2
    down_current = read / (800 / 0.45) * (1 - read / (2 * 0.8))
    assert pass_current == pytest.approx(down_current, rel=1e-6)
    assert result["read_ua"] == pytest.approx(pass_current * 1e6, rel=1e-6)

    ratio = math.sqrt(0.6e-3 * 0.15 / (1.2e-3 * 0.45))
    trip = (0.4 + ratio * 0.8) / (1 + ratio)
    assert result["trip_mv"] == pytest.approx(trip * 1e3)
    bitline = result["write_bl_mv"] / 1e3
    drop = trip - bitline
    assert beta_pass * ((0.8 - bitline) * drop - drop * drop / 2) == pytest.approx(2e-4 * 0.15, rel=1e-6)
    assert result["cell_ratio"] == pytest.approx(1.5)
    assert result["pull_up_ratio"] == pytest.approx(0.25)


def test_stronger_pass_gate_reads_higher_and_writes_easier():
    weak, strong = cell(beta=1.0e-3), cell(beta=1.4e-3)
    assert strong["read_mv"] > weak["read_mv"]
    assert strong["write_bl_mv"] > weak["write_bl_mv"]


def test_write_that_cannot_succeed_is_none():
    result = cell(pull_up=figures(beta=0.6e-3, id_vdd=3e-3))
    assert result["write_bl_mv"] is None


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corners_in_either_order(order):
    rows = {"a": {"read_margin_mv": 300.0, "write_bl_mv": 150.0}, "b": {"read_margin_mv": 290.0, "write_bl_mv": 160.0}}
    assert hand.worst({name: rows[name] for name in order}) == ("b", "a")
    rows["b"]["write_bl_mv"] = None
    assert hand.worst({name: rows[name] for name in order}) == ("b", "b")
    with pytest.raises(hand.HandError):
        hand.worst({})


def test_bad_record_or_limits_fail(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text(RECORD.replace("pull_up = {w = 0.15, l = 0.13, ng = 1}\n", ""))
    with pytest.raises(hand.HandError, match="must hold pass, pull_down, pull_up"):
        hand.devices_of(record)
    with pytest.raises(hand.HandError, match="absent.toml"):
        hand.devices_of(tmp_path / "absent.toml")
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(hand.HandError, match="no corners"):
        hand.corners_of(limits)
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\n')
    with pytest.raises(hand.HandError, match="without name, process"):
        hand.corners_of(limits)


def test_unknown_corner_fails(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text(RECORD)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "runs"), "--record", str(record),
                             "--corners", "nokit_1v2_25"], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(REPO)))
    assert result.returncode == 1
    assert "unknown corner nokit_1v2_25" in result.stderr


def test_one_corner_on_the_kit(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    record = tmp_path / "record.toml"
    record.write_text(RECORD)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "runs"), "--record", str(record),
                             "--corners", "tt"], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(REPO)))
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[2].split()
    assert row[0] == "tt"
    assert 100 < float(row[10]) < 200
    assert "set num_threads=1" in (tmp_path / "runs" / "tt" / ".spiceinit").read_text()
