"""Offset bench against a latch NMOS with 20 mV less gate drive, on the schematic netlists."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
BENCH = REPO / "benches" / "offset.sp"
PATCH = REPO / "tests" / "cases" / "offset" / "skewed_latch.patch"
CELLS = ("lp_sa_deq", "lp_sa_conv")
TOOLS = ("git", "make", "ngspice", "xschem", "patch")

HEADER = """\
* skewed-latch check at tt, 1.2 V, 25 C, no mismatch
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param cload=10f
.include cells.spice
"""

# mn1 weaker keeps SO high, so the trip point moves negative. The NMOS step
# refers to the input with a factor near 1 in the conventional latch, and the
# sizing notes scale it by 9/16 with DEQ (Table 1 of the reference).
HAND_MV = {"lp_sa_conv": -20.0, "lp_sa_deq": -20.0 * 9 / 16}
FIGURES = {"lp_sa_deq": "offset_mv", "lp_sa_conv": "conv_offset_mv"}


def apply_patch(folder, patch):
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    if applied.returncode != 0:
        raise RuntimeError(f"{patch} does not apply in {folder}: {applied.stdout}{applied.stderr}")


def read_figures(text):
    figures = {}
    for cell, name in FIGURES.items():
        values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times, expected once")
        try:
            figures[cell] = float(values[0])
        except ValueError:
            raise ValueError(f"{name} = {values[0]} is not a number") from None
    return figures


def check_change(cell, change):
    """None if the trip point moved as the hand figure says, else the reason."""
    hand = HAND_MV[cell]
    if change >= 0:
        return f"{cell}: trip point moved {change:+.2f} mV, expected negative"
    if not 2 * hand <= change <= hand / 2:
        return f"{cell}: trip point moved {change:.2f} mV, more than a factor of 2 from {hand:.2f} mV by hand"
    return None


def offset_run(folder, netlists):
    """The offset bench on these netlists; returns the two figures in mV."""
    folder.mkdir(parents=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "cells.spice").write_text("".join((netlists / f"{cell}.spice").read_text() for cell in CELLS))
    (folder / "run.sp").write_text(HEADER + BENCH.read_text())

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'ngspice.log'}"
    return read_figures(result.stdout)


# the check and its inputs

@pytest.mark.parametrize("cell, change, passes", [
    ("lp_sa_conv", -40.1, False), ("lp_sa_conv", -39.9, True),
    ("lp_sa_conv", -10.1, True), ("lp_sa_conv", -9.9, False),
    ("lp_sa_deq", -22.6, False), ("lp_sa_deq", -22.4, True),
    ("lp_sa_deq", -5.7, True), ("lp_sa_deq", -5.5, False),
    ("lp_sa_conv", 20.0, False), ("lp_sa_deq", 0.0, False),
])
def test_band_around_hand_figure(cell, change, passes):
    assert (check_change(cell, change) is None) == passes


def test_figures_read_from_log():
    assert read_figures("offset_mv = -16.4062\nconv_offset_mv = -19.5313\n") == \
        {"lp_sa_deq": -16.4062, "lp_sa_conv": -19.5313}


@pytest.mark.parametrize("text", [
    "offset_mv = -16.4062\n",
    "offset_mv = -16.4062\nconv_offset_mv = -19.5313\nconv_offset_mv = 1\n",
    "offset_mv = -16.4x\nconv_offset_mv = -19.5313\n",
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        read_figures(text)


def test_garbled_patch_fails(tmp_path):
    netlist = tmp_path / "build" / "netlist"
    netlist.mkdir(parents=True)
    for cell in CELLS:
        (netlist / f"{cell}.spice").write_text(f".subckt {cell} BL BLB SAE PD Q QB VDD VSS\n.ends\n")
    with pytest.raises(RuntimeError, match="does not apply"):
        apply_patch(tmp_path, PATCH)


# the bench on the patched schematic

@pytest.fixture(scope="module")
def changes(tmp_path_factory, working_tree_copy):
    """Trip point of the skewed netlists less that of the plain ones, per cell."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    assert not missing, f"missing tools: {', '.join(missing)}"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    root = tmp_path_factory.mktemp("skewed_latch")
    copy = root / "main"
    working_tree_copy(copy)
    build = subprocess.run(["make", "netlists"], cwd=copy, capture_output=True, text=True)
    (root / "make.log").write_text(build.stdout + build.stderr)
    assert build.returncode == 0, f"make netlists failed, see {root / 'make.log'}"

    skewed = root / "skewed"
    shutil.copytree(copy / "build" / "netlist", skewed / "build" / "netlist")
    apply_patch(skewed, PATCH)
    for cell in CELLS:
        assert "Vskew SOB SOB_SKEW 0.02" in (skewed / "build" / "netlist" / f"{cell}.spice").read_text()

    plain = offset_run(root / "run_plain", copy / "build" / "netlist")
    skew = offset_run(root / "run_skewed", skewed / "build" / "netlist")
    return {cell: skew[cell] - plain[cell] for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_trip_point_moves_as_hand_calculation(changes, cell):
    reason = check_change(cell, changes[cell])
    assert reason is None, reason
