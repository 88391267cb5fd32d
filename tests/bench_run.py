"""Runs of a bench deck on stand-in cells, assembled as signoff assembles them."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CELLS = ("lp_sa_deq", "lp_sa_conv")


@dataclass
class Result:
    code: int
    log: str

    def figures(self, name):
        return [float(value) for value in re.findall(rf"^{name} = (\S+)\s*$", self.log, re.M)]

    def all_figures(self):
        return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", self.log, re.M)}


def deck_body(deck):
    """The deck after its title line, less any own copy of the two cells."""
    kept = []
    in_copy = False
    for line in deck.read_text().splitlines()[1:]:
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in CELLS:
            in_copy = True
        if not in_copy:
            kept.append(line)
        elif words[:1] == [".ends"]:
            in_copy = False
    return "\n".join(kept) + "\n"


def run_bench(deck, run_dir, cells, parameters, kit=False):
    """Header with vdd and the parameters, then the cells, then the deck, run by ngspice in run_dir.

    A cell is a path to a file or the text of one. With kit, the run loads the kit's
    MOS models at tt, for a deck whose drivers are built from them.
    """
    bench = deck.stem
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail(f"ngspice is not on PATH, so the {bench} bench cannot run")

    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = ""
    if kit:
        root = os.environ.get("PDK_ROOT")
        if not root:
            pytest.fail(f"PDK_ROOT is not set, so the {bench} bench cannot load the kit's models")
        spiceinit = (Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text() + "\n"
    (run_dir / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")
    lines = [f"* {bench} bench on stand-in cells", ".param vdd=1.2"]
    if kit:
        lines += [".lib cornerMOSlv.lib mos_tt", ".temp 25"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    text = "\n".join(lines) + "\n"
    for cell in cells:
        text += cell.read_text() if isinstance(cell, Path) else cell
    text += deck_body(deck)
    (run_dir / f"{bench}.sp").write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    completed = subprocess.run(
        [ngspice, "-b", f"{bench}.sp"], cwd=run_dir, env=environment,
        stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (run_dir / f"{bench}.log").write_text(completed.stdout)
    return Result(completed.returncode, completed.stdout)
