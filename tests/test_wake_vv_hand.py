"""Tests of the hand estimate of the VV rise after the power-down release."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
HAND = REPO / "doc" / "runs" / "wake_vv" / "hand.py"
CASES = Path(__file__).resolve().parent / "cases" / "wake_vv"
NETLIST = CASES / "small.spice"
PARAMETERS = CASES / "parameters.lib"

# small.spice: 3 fF of wiring, 0.4 um2 and 4 um of p+ junction on vv;
# parameters.lib: 0.8 fF/um2 and 0.03 fF/um; 500 uA at 1.2 V is 1.8 kOhm
HAND_PS = math.log(10) * 1.8e3 * (3 + 0.4 * 0.8 + 4 * 0.03) * 1e-15 * 1e12


def write(path, text):
    path.write_text(text)
    return path


def hand(tmp_path, netlist=NETLIST, parameters=PARAMETERS, current="0.0005", bench_ps=HAND_PS, header=None,
         bench=None):
    header = header or write(tmp_path / "header.log", f"Note: op\nid_sat = {current}\n")
    bench = bench or write(tmp_path / "signoff.log",
                           f"wake tt cload=10f vdiff=0.09: release=1e-11, vv_ps={bench_ps:.6g}, sae_ns=0.15\n")
    result = subprocess.run([sys.executable, str(HAND), str(netlist), "--parameters", str(parameters),
                             "--vdd", "1.2", "--header", str(header), "--bench", str(bench)],
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(REPO)))
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    return result.returncode, figures, result.stderr


def test_estimate_from_wiring_and_junctions(tmp_path):
    code, figures, err = hand(tmp_path)
    assert code == 0, err
    assert figures["wiring_ff"] == pytest.approx(3.0)
    assert figures["junction_ff"] == pytest.approx(0.44)
    assert figures["r_header_kohm"] == pytest.approx(1.8)
    assert figures["hand_ps"] == pytest.approx(HAND_PS, rel=1e-3)
    assert figures["ratio"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("ratio, code", [(1.99, 0), (2.01, 1), (0.503, 0), (0.497, 1)])
def test_factor_of_two_either_way(tmp_path, ratio, code):
    result, figures, err = hand(tmp_path, bench_ps=HAND_PS * ratio)
    assert result == code, err
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-3)
    assert ("factor of 2" in err) == (code == 1)


def test_net_missing_fails(tmp_path):
    netlist = write(tmp_path / "no_vv.spice", NETLIST.read_text().replace("vv", "vx"))
    code, figures, err = hand(tmp_path, netlist=netlist)
    assert code == 1
    assert figures == {}
    assert "no net vv" in err


def test_n_junction_on_vv_fails(tmp_path):
    text = NETLIST.read_text().replace("X2 so sob vv VDD sg13_lv_pmos", "X2 so sob vv VSS sg13_lv_nmos")
    code, _, err = hand(tmp_path, netlist=write(tmp_path / "nmos.spice", text))
    assert code == 1
    assert "n+ junction" in err


def test_garbled_netlist_fails(tmp_path):
    text = NETLIST.read_text().replace("ad=0.1p pd=1u as=0.1p", "ad=0.1q pd=1u as=0.1p", 1)
    code, _, err = hand(tmp_path, netlist=write(tmp_path / "garbled.spice", text))
    assert code == 1
    assert "not a number" in err


@pytest.mark.parametrize("text, count", [
    ("+ cjorsti = '3e-11*sg13g2_lv_pmos_cjorsti'\n", 0),
    ("+ cjorbot = '0.0008*sg13g2_lv_pmos_cjorbot'\n+ cjorbot = '0.0009*sg13g2_lv_pmos_cjorbot'\n"
     "+ cjorsti = '3e-11*sg13g2_lv_pmos_cjorsti'\n", 2),
])
def test_unclear_junction_parameter_fails(tmp_path, text, count):
    code, _, err = hand(tmp_path, parameters=write(tmp_path / "parameters.lib", text))
    assert code == 1
    assert f"{count} values of cjorbot" in err


@pytest.mark.parametrize("header_text, message", [
    ("Note: op\n", "0 values of id_sat"),
    ("id_sat = 0.0005\nid_sat = 0.0006\n", "2 values of id_sat"),
    ("id_sat = -0.0005\n", "not positive"),
])
def test_unclear_header_current_fails(tmp_path, header_text, message):
    code, _, err = hand(tmp_path, header=write(tmp_path / "bad_header.log", header_text))
    assert code == 1
    assert message in err


def test_bench_without_figure_fails(tmp_path):
    bench = write(tmp_path / "bad_bench.log", "row wake, not measured\n")
    code, _, err = hand(tmp_path, bench=bench)
    assert code == 1
    assert "0 values of vv_ps" in err


@pytest.mark.parametrize("missing", ["netlist", "parameters"])
def test_missing_file_fails(tmp_path, missing):
    absent = tmp_path / "absent"
    code, _, err = hand(tmp_path, **{missing: absent})
    assert code == 1
    assert "cannot read" in err
