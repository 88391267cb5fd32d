"""Tests of the hand estimate of the bitline capacitance of lp_column64."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ledger_pair import column_layout, square_law
from ledger_pair.layout import Paint
from ledger_pair.rules import GRID_UM

REPO = Path(__file__).resolve().parent.parent
HAND = REPO / "doc" / "runs" / "bitline_cap" / "hand.py"
TECH = Path(__file__).resolve().parent / "cases" / "wiring" / "good.tech"

spec = importlib.util.spec_from_file_location("bitline_hand", HAND)
hand_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand_module)

# round numbers: 1 fF/um2, 0.02 and 0.03 fF/um, built-in 1 V, grading 0.5
CARD = """\
* excerpt in the kit's layout
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ swjuncap      =  3.0                         epsroxo       =  3.9
+ toxovo        =  '2e-09*sg13g2_lv_nmos_toxovo'                lov   =  '3e-08 -((1-pre_layout)*1e-08 )'
* a comment inside the card
+ cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'
+ cjorsti       =  '2e-11*sg13g2_lv_nmos_cjorsti'          cjorgat       =  '3e-11*sg13g2_lv_nmos_cjorgat'
+ vbirbot       =  1.0       vbirsti       =  1.0      vbirgat       =  1.0
+ pbot          =  0.5       psti          =  0.5      pgat          =  0.5
+ cfrw          =  '2e-16 / ng'

.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ cjorbot       =  '0.005*sg13g2_lv_nmos_cjorbot'
"""

CORNERS = """\
.LIB mos_tt
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .param sg13g2_lv_nmos_cjorbot= 1.0000
  .param sg13g2_lv_nmos_cjorsti= 1.0000
  .param sg13g2_lv_nmos_cjorgat= 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxovo = 1.0400
  .param sg13g2_lv_nmos_cjorbot= 1.0800
  .param sg13g2_lv_nmos_cjorsti= 1.0800
  .param sg13g2_lv_nmos_cjorgat= 1.0800
.ENDL mos_ss
"""

GEOMETRY = ("--rows", "64", "--drain-width", "0.30", "--drain-length", "0.38", "--wire-length", "74",
            "--wire-width", "0.20", "--gap", "0.5", "--gap", "0.6", "--precharge-width", "1.0")

# 64 devices, each half of a 0.30 by 0.38 um drain, 0.38 um of STI edge and 0.30 um of gate edge
JUNCTION_ZERO_FF = 64 * (0.30 * 0.38 / 2 * 1.0 + 0.38 * 0.02 + 0.30 * 0.03)
OVERLAP_FF = 64 * 8.8541878128e-12 * 3.9 * 0.30e-6 * 3e-8 / 2e-9 * 1e15
FRINGE_FF = 64 * 0.2 * 0.30
# Metal3 of good.tech: 11.994 aF/um2, 31.352 aF/um on both long edges, sidewall 37.679 aF/um less 0.045 um
WIRE_FF = (74 * 0.20 * 11.994 + 2 * 74 * 31.352) / 1000
SIDEWALL_FF = 74 * 37.679 * (1 / (0.5 - 0.045) + 1 / (0.6 - 0.045)) / 1000


def write(path, text):
    path.write_text(text)
    return path


def hand(tmp_path, *arguments, card=CARD, corners=CORNERS, tech=TECH, kit=False):
    files = [] if kit else ["--parameters", str(write(tmp_path / "parm.lib", card)) if card is not None
                            else str(tmp_path / "absent.lib"),
                            "--corners", str(write(tmp_path / "corner.lib", corners)), "--tech", str(tech)]
    result = subprocess.run([sys.executable, str(HAND), *files, *arguments], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(REPO)))
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    return result.returncode, figures, result.stderr


def cd_zero_per_um(corner="tt", finger=1.0):
    return square_law.load().at("sg13_lv_pmos", corner, 0.13, finger, 1).cd_zero * 1e15


def test_parts_against_the_formulas(tmp_path):
    code, figures, err = hand(tmp_path, *GEOMETRY)
    assert code == 0, err
    assert figures["bench_reverse_v"] == pytest.approx(1.1)
    assert figures["junction_zero_ff"] == pytest.approx(JUNCTION_ZERO_FF, rel=1e-3)
    assert figures["junction_bench_ff"] == pytest.approx(JUNCTION_ZERO_FF * (1 + 1.1) ** -0.5, rel=1e-3)
    assert figures["overlap_ff"] == pytest.approx(OVERLAP_FF, rel=1e-3)
    assert figures["outer_fringe_ff"] == pytest.approx(FRINGE_FF, rel=1e-3)
    assert figures["wire_area_ff"] + figures["wire_edge_ff"] == pytest.approx(WIRE_FF, rel=1e-3)
    assert figures["sidewall_ff"] == pytest.approx(SIDEWALL_FF, rel=1e-3)
    precharge = 2 * 1.0 * cd_zero_per_um()
    assert figures["mprl_ff"] == pytest.approx(precharge / 2, rel=1e-3)
    assert figures["precharge_ff"] == pytest.approx(precharge, rel=1e-3)
    bench = JUNCTION_ZERO_FF * 2.1 ** -0.5 + OVERLAP_FF + FRINGE_FF + WIRE_FF + SIDEWALL_FF + precharge
    assert figures["total_ff"] == pytest.approx(bench, rel=1e-3)
    # the card of the RF model further down is not read
    assert figures["cjorbot"] == pytest.approx(0.001, rel=1e-3)


def test_defaults_follow_the_drawn_column(tmp_path):
    code, figures, err = hand(tmp_path)
    assert code == 0, err
    cell, paint, info = column_layout.build("lp_column64")
    tile = info["tile"]
    rail = max((rect for layer, *rect in paint.rects if layer == "m3" and rect[0] + rect[2] == 2 * tile.bl_rail),
               key=lambda rect: rect[3] - rect[1])
    assert figures["pass_gates"] == 64
    assert figures["drain_width_um"] == pytest.approx(cell.device("mpgl_0").w)
    assert figures["drain_length_um"] == pytest.approx(2 * column_layout.CONTACT_TO_GATE * GRID_UM)
    assert figures["wire_length_um"] == pytest.approx((rail[3] - rail[1]) * GRID_UM, rel=1e-3)
    assert figures["wire_width_um"] == pytest.approx(2 * column_layout.HALF_VIA * GRID_UM)

    # VSS on the left, VDD on the right; VSS stops at the last strap, below the end of BL
    half = column_layout.HALF_VIA
    assert figures["neighbour_1_gap_um"] == pytest.approx((tile.bl_rail - tile.vss_rail - 2 * half) * GRID_UM)
    assert figures["neighbour_2_gap_um"] == pytest.approx((tile.xp - tile.bl_rail - 2 * half) * GRID_UM)
    assert figures["neighbour_1_length_um"] < figures["neighbour_2_length_um"]
    assert figures["neighbour_2_length_um"] == pytest.approx(figures["wire_length_um"], rel=1e-3)
    assert "neighbour_3_gap_um" not in figures

    width = cell.device("mprl").w
    assert figures["mprl_width_um"] == figures["mpeq_width_um"] == pytest.approx(width)
    assert "mprr_ff" not in figures
    assert figures["precharge_ff"] == pytest.approx(2 * width * cd_zero_per_um(), rel=1e-3)


def test_arguments_override_the_drawing(tmp_path):
    _, short, _ = hand(tmp_path, *GEOMETRY)
    _, long, _ = hand(tmp_path, *GEOMETRY, "--wire-length", "148")
    assert long["wire_edge_ff"] == pytest.approx(2 * short["wire_edge_ff"], rel=1e-3)
    assert long["sidewall_ff"] == pytest.approx(2 * short["sidewall_ff"], rel=1e-3)
    assert long["junction_zero_ff"] == short["junction_zero_ff"]
    _, wide, _ = hand(tmp_path, *GEOMETRY, "--drain-width", "0.60", "--drain-length", "0.76", "--rows", "32")
    assert wide["bottom_area_um2"] == pytest.approx(2 * short["bottom_area_um2"], rel=1e-3)
    assert wide["overlap_ff"] == pytest.approx(short["overlap_ff"], rel=1e-3)
    _, one, _ = hand(tmp_path, *GEOMETRY[:-6], "--gap", "0.5")
    assert "neighbour_2_ff" not in one
    assert one["sidewall_ff"] == pytest.approx(74 * 37.679 / (0.5 - 0.045) / 1000, rel=1e-3)


def test_corner_and_post_layout_overlap(tmp_path):
    _, slow, _ = hand(tmp_path, *GEOMETRY, "--corner", "ss_1v08_m55")
    assert slow["junction_zero_ff"] == pytest.approx(1.08 * JUNCTION_ZERO_FF, rel=1e-3)
    assert slow["overlap_ff"] == pytest.approx(OVERLAP_FF / 1.04, rel=1e-3)
    assert slow["bench_reverse_v"] == pytest.approx(0.98)
    assert slow["mprl_cd_zero_ff_per_um"] == pytest.approx(cd_zero_per_um("ss_1v08_m55"), rel=1e-3)
    _, post, _ = hand(tmp_path, *GEOMETRY, "--pre-layout", "0")
    assert post["overlap_ff"] == pytest.approx(OVERLAP_FF * 2 / 3, rel=1e-3)


@pytest.mark.parametrize("rows, code", [(2, 0), (1, 2), (63, 2)])
def test_rows_must_pair_up(tmp_path, rows, code):
    assert hand(tmp_path, *GEOMETRY, "--rows", str(rows))[0] == code


@pytest.mark.parametrize("gap, code, counted", [("0.046", 0, True), ("0.045", 1, False),
                                                ("8.0", 0, True), ("8.01", 0, False)])
def test_sidewall_offset_and_halo(tmp_path, gap, code, counted):
    result, figures, err = hand(tmp_path, *GEOMETRY[:-6], "--gap", gap)
    assert result == code, err
    if code:
        assert "sidewall offset" in err
    else:
        assert (figures["sidewall_ff"] > 0) == counted


@pytest.mark.parametrize("bias, field", [("0.599", "cd_zero"), ("0.6", "cd_reverse")])
def test_precharge_takes_the_nearer_bias_point(tmp_path, bias, field):
    code, figures, err = hand(tmp_path, *GEOMETRY, "--bias", bias)
    assert code == 0, err
    expected = getattr(square_law.load().at("sg13_lv_pmos", "tt", 0.13, 1.0, 1), field) * 1e15
    assert figures[f"mprl_{field}_ff_per_um"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("bias, code", [("1.19", 0), ("1.2", 1), ("0", 0), ("-0.1", 2)])
def test_bias_stays_between_the_rails(tmp_path, bias, code):
    result, _, err = hand(tmp_path, *GEOMETRY, "--bias", bias)
    assert result == code, err


@pytest.mark.parametrize("width, used", [("1.0", 1.0), ("1.01", 1.0), ("0.30", 0.30), ("0.29", 0.30)])
def test_precharge_finger_is_held_to_the_fit(tmp_path, width, used):
    code, figures, err = hand(tmp_path, *GEOMETRY[:-2], "--precharge-width", width)
    assert code == 0, err
    assert figures["mprl_fit_finger_um"] == pytest.approx(used)
    assert figures["mprl_ff"] == pytest.approx(float(width) * cd_zero_per_um(finger=used), rel=1e-3)


@pytest.mark.parametrize("factor, code", [(1.99, 0), (2.01, 3), (1 / 1.99, 0), (1 / 2.01, 3)])
def test_measured_within_a_factor_of_two(tmp_path, factor, code):
    _, figures, _ = hand(tmp_path, *GEOMETRY)
    measured = figures["total_ff"] * factor
    result, compared, err = hand(tmp_path, *GEOMETRY, "--measured", f"{measured:.6g}")
    assert result == code, err
    assert compared["ratio"] == pytest.approx(factor, rel=1e-3)
    assert ("outside a factor of 2" in err) == bool(code)


@pytest.mark.parametrize("value", [None, "abc", "0", "-39", "nan", "inf"])
def test_missing_or_garbled_measurement_fails(tmp_path, value):
    code, _, err = hand(tmp_path, *GEOMETRY, "--measured", *([] if value is None else [value]))
    assert code == 2
    assert "--measured" in err


def test_nearest_rail_on_each_side():
    line = (100, 0, 140, 1000)
    near_left, far_left = (40, 0, 80, 1000), (0, 0, 20, 1000)
    near_right, far_right = (200, 0, 240, 500), (300, 0, 340, 1000)
    beyond = (150, 2000, 190, 3000)
    for rails in ([near_left, far_left, near_right, far_right, beyond],
                  [beyond, far_right, near_right, far_left, near_left]):
        assert hand_module.nearest_rails(line, rails) == [(20, 1000), (60, 500)]
    assert hand_module.nearest_rails(line, [beyond]) == []
    with pytest.raises(hand_module.HandError, match="overlaps the bitline"):
        hand_module.nearest_rails(line, [(130, 0, 170, 1000)])


def test_missing_rail_fails():
    paint = Paint()
    paint.rect("m3", 0, 0, 40, 1000)
    assert hand_module.rail(paint, 20) == (0, 0, 40, 1000)
    with pytest.raises(hand_module.HandError, match="no Metal3 rail"):
        hand_module.rail(paint, 21)


@pytest.mark.parametrize("column, words", [("lp_column32", "unknown cell"), ("lp_bitcell", "not a column")])
def test_wrong_column_fails(tmp_path, column, words):
    code, figures, err = hand(tmp_path, "--column", column)
    assert code == 1
    assert figures == {}
    assert words in err


@pytest.mark.parametrize("old, new, words", [
    ("'0.001*sg13g2_lv_nmos_cjorbot'", "'0.001*sg13g2_lv_nmos_cjorbot+x'", "cannot read this expression"),
    ("'0.001*sg13g2_lv_nmos_cjorbot'", "0.001x", "cannot read this expression"),
    ("'0.001*sg13g2_lv_nmos_cjorbot'", "'0.001*sg13g2_lv_nmos_cjbot'", "sets no sg13g2_lv_nmos_cjbot"),
    ("+ cjorsti       =  '2e-11*sg13g2_lv_nmos_cjorsti'", "+", "has no cjorsti"),
    ("pbot          =  0.5", "pbot = 0.5  pbot = 0.6", "sets pbot twice"),
    ("vbirgat       =  1.0", "vbirgat = 0", "is not positive"),
    ("swjuncap      =  3.0", "swjuncap      =  2.0", "swjuncap = 3"),
    (".model sg13g2_lv_nmos_psp psp103va", ".model sg13g2_lv_pmos_psp psp103va", "0 model cards"),
])
def test_garbled_or_missing_parameter_fails(tmp_path, old, new, words):
    assert old in CARD
    code, figures, err = hand(tmp_path, card=CARD.replace(old, new, 1))
    assert code == 1
    assert figures == {}
    assert words in err


def test_missing_corner_library_fails(tmp_path):
    code, _, err = hand(tmp_path, "--corner", "ff_1v32_125")
    assert code == 1
    assert "0 libraries mos_ff" in err


@pytest.mark.parametrize("missing, words", [("parameters", "cannot read"), ("tech", "cannot read"),
                                            ("fit", "no square-law data file"), ("garbled fit", "cannot read")])
def test_missing_or_garbled_file_fails(tmp_path, missing, words):
    if missing == "parameters":
        code, figures, err = hand(tmp_path, card=None)
    elif missing == "tech":
        code, figures, err = hand(tmp_path, tech=tmp_path / "absent.tech")
    elif missing == "fit":
        code, figures, err = hand(tmp_path, "--fit", str(tmp_path / "absent.toml"))
    else:
        code, figures, err = hand(tmp_path, "--fit", str(write(tmp_path / "fit.toml", "[corners\n")))
    assert code == 1
    assert figures == {}
    assert words in err


def test_kit_and_floorplan():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    code, figures, err = hand(None, "--floorplan", kit=True)
    assert code == 0, err
    assert figures["cjorbot"] == pytest.approx(0.97636e-3, rel=1e-3)
    assert figures["lov"] == pytest.approx(2.9423e-8, rel=1e-3)
    assert 20 < figures["total_ff"] < 60
    assert 10 < figures["floorplan_wiring_ff"] < 40
