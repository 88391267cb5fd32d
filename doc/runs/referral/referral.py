"""Input referral of a threshold step on the footer, DEQ and pass devices, from the offset bench.

Each device of both schematic netlists gets a gate 20 mV worse (below its gate net
for the NMOS footer, above it for the PMOS) through an ideal DC source, the offset
bench runs at tt with no mismatch, and the shift of the trip point is turned into
the referral factor that the sizing module uses.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ledger_pair import sizing
from ledger_pair.circuit import NMOS, PMOS

ROOT = Path(__file__).resolve().parents[3]
BENCH = ROOT / "benches" / "offset.sp"
CELLS = ("lp_sa_deq", "lp_sa_conv")
STEP = 0.02
HEADER = """* referral of a threshold step at tt, 1.2 V, 25 C, no mismatch
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param cload=10f
.include cells.spice
"""
# case: (device, group, model, gate net); the step takes drive away from the device
CASES = {
    "footer": ("mn4", "footer", NMOS, "SAE"),
    "deq": ("mp4a", "deq", PMOS, "SAE"),
    "pass": ("mp1", "pass", PMOS, "SAE"),
}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReferralError(Exception):
    pass


def stepped(text, device, gate, model):
    """The netlist with the gate of device moved 20 mV against it through a DC source."""
    out, found = [], 0
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == "X" + device:
            if len(tokens) < 3 or tokens[2] != gate:
                raise ReferralError(f"X{device} has gate {tokens[2] if len(tokens) > 2 else 'none'}, not {gate}")
            tokens[2] = f"{gate}_STEP"
            volts = -STEP if model == NMOS else STEP
            line = " ".join(tokens) + f"\nVstep_{device} {gate}_STEP {gate} {volts}"
            found += 1
        out.append(line)
    if found != 1:
        raise ReferralError(f"expected one X{device}, found {found}")
    return "\n".join(out) + "\n"


def read_offset(text):
    """offset_mv of lp_sa_deq from one bench log."""
    values = re.findall(rf"^offset_mv = ({NUMBER})\s*$", text, re.M)
    if len(values) != 1:
        raise ReferralError(f"offset_mv printed {len(values)} times, expected once")
    return float(values[0])


def factor(shift_mv, group, model, groups, kit):
    """Referral in V: the shift over the relative change of drive that the step makes."""
    vdd = 1.2
    vth = kit.at(model, "tt", groups[group]).vth
    # the footer in saturation: current goes with 2 dVth / (VDD - Vth); the PMOS in triode: resistance with dVth / (VDD - Vth)
    relative = (2 if group == "footer" else 1) * STEP / (vdd - vth)
    return abs(shift_mv) * 1e-3 / relative


def run(folder, netlists):
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "cells.spice").write_text("".join(netlists[cell] for cell in CELLS))
    (folder / "run.sp").write_text(HEADER + BENCH.read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReferralError(f"ngspice failed, see {folder / 'ngspice.log'}")
    return read_offset(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rundir")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    args = parser.parse_args(argv)
    try:
        netlists = {cell: (Path(args.netlists) / f"{cell}.spice").read_text() for cell in CELLS}
        kit = sizing.Kit()
        groups = sizing.committed_groups(sizing.DATA / "lp_sa_deq.toml")
        base = run(Path(args.rundir) / "base", netlists)
        for name, (device, group, model, gate) in CASES.items():
            changed = dict(netlists, lp_sa_deq=stepped(netlists["lp_sa_deq"], device, gate, model))
            shift = run(Path(args.rundir) / name, changed) - base
            print(f"{name} shift_mv = {shift:.4f}")
            print(f"{name} referral_v = {factor(shift, group, model, groups, kit):.5f}")
    except (OSError, ReferralError, sizing.SizingError) as error:
        print(f"referral: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
