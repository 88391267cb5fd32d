"""Fixtures shared by the tests."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent


def copy_working_tree(destination):
    """The tracked and new files of the working tree, without build/."""
    listing = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             cwd=REPO, capture_output=True, check=True).stdout
    for name in filter(None, listing.decode().split("\0")):
        source = REPO / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)


@pytest.fixture(scope="session")
def working_tree_copy():
    return copy_working_tree


TOOLS = ("git", "make", "ngspice", "xschem", "magic", "signoff")


def run_logged(command, cwd, log):
    """Run a command that must succeed, with its output kept in log."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"{' '.join(command)} failed, see {log}"
    return result.stdout


@pytest.fixture
def fresh_build(tmp_path, working_tree_copy):
    """A copy of the working tree with every view built and both cells extracted."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    assert not missing, f"missing tools: {', '.join(missing)}"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    copy = tmp_path / "main"
    working_tree_copy(copy)
    run_logged(["make", "all"], copy, tmp_path / "make.log")
    run_logged(["signoff", "extract", "signoff/readpath.toml", "lp_sa_deq", "lp_sa_conv"], copy,
               tmp_path / "extract.log")
    return copy
