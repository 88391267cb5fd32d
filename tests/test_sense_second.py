"""Tests of the second reading of the sense bench's delay and energy."""

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import run_logged

REPO = Path(__file__).resolve().parent.parent
RUNS = REPO / "doc" / "runs" / "sense_second"
COMPARE = RUNS / "compare.py"
NAMES = ["time", "v(sae_deq_one)", "v(q_deq_one)", "v(vdd_deq_one)", "i(vdd_deq_one)",
         "v(bl_deq_one)", "i(vbl_deq_one)", "v(blb_deq_one)", "i(vblb_deq_one)"]
CYCLE = 2.5e-9
SUPPLY = 1.2


def waves(sae_at=3.01e-9, q_at=3.15e-9, vdd_current=-20e-6, bl_current=-1e-6, drop=None):
    """Straight-line edges on a 1 ps grid over two cycles. SAE and Q rise in 20 ps
    centred on their times, and each source draws a constant current over the second
    cycle, so the supply energy is VDD (|vdd_current| + |bl_current|) times a cycle."""
    rows = [" ".join(NAMES)]
    for step in range(0, 5001):
        time = step * 1e-12
        sae = min(SUPPLY, max(0.0, SUPPLY * ((time - sae_at) / 20e-12 + 0.5)))
        q = min(SUPPLY, max(0.0, SUPPLY * ((time - q_at) / 20e-12 + 0.5)))
        second = time >= CYCLE
        blb = SUPPLY if drop is None else SUPPLY - drop
        values = [time, sae, q, SUPPLY, vdd_current if second else 0.0, SUPPLY,
                  bl_current if second else 0.0, blb, 0.0]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    return "\n".join(rows) + "\n"


def bench_log(delay=140e-12, energy=SUPPLY * 21e-6 * CYCLE):
    return (f"sense: deq_one delay {delay:g} s with qb at 0.01 V then q at 1.2 V and qb at 0 V at the strobe "
            f"and {energy:g} J from the supplies and 1.6e-14 J from SAE and latch nodes moved by 0 V\n"
            "sense: deq_zero delay 1.3e-10 s with q at 0.01 V then qb at 1.2 V and q at 0 V at the strobe "
            "and 5e-14 J from the supplies and 1.6e-14 J from SAE and latch nodes moved by 0 V\n")


def deck(tmp_path, text=".param tcycle=2.5n tdrop=50p tramp=50p\n"):
    path = tmp_path / "sense.sp"
    path.write_text("* sense bench stand-in\n" + text)
    return path


def compare(tmp_path, waves_text, log_text, deck_path=None):
    wave_file = tmp_path / "waves.txt"
    log_file = tmp_path / "ngspice.log"
    if waves_text is not None:
        wave_file.write_text(waves_text)
    if log_text is not None:
        log_file.write_text(log_text)
    deck_path = deck_path or deck(tmp_path)
    result = subprocess.run([sys.executable, str(COMPARE), str(wave_file), str(log_file), str(deck_path)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


# agreement and the 2% limit

def test_equal_readings_pass(tmp_path):
    code, figures, err = compare(tmp_path, waves(), bench_log())
    assert code == 0, err
    assert figures["second_delay_ps"] == pytest.approx(140, abs=0.01)
    assert figures["second_energy_fj"] == pytest.approx(1.2 * 21e-6 * 2.5e-9 * 1e15, rel=1e-4)
    assert abs(figures["delay_difference_percent"]) < 0.01
    assert abs(figures["energy_difference_percent"]) < 0.01


@pytest.mark.parametrize("bench_delay, code", [(137.3e-12, 0), (137.2e-12, 1), (142.8e-12, 0), (142.9e-12, 1)])
def test_delay_limit_either_side(tmp_path, bench_delay, code):
    result, figures, err = compare(tmp_path, waves(), bench_log(delay=bench_delay))
    assert result == code
    assert len(figures) == 6
    assert ("delay of the second reading differs" in err) == (code == 1)


@pytest.mark.parametrize("scale, code", [(1.0199, 0), (1.0205, 1), (0.9805, 0), (0.9795, 1)])
def test_energy_limit_either_side(tmp_path, scale, code):
    energy = SUPPLY * 21e-6 * CYCLE * scale
    result, _, err = compare(tmp_path, waves(), bench_log(energy=energy))
    assert result == code
    assert ("energy of the second reading differs" in err) == (code == 1)


def test_swapped_current_sign_fails(tmp_path):
    code, figures, err = compare(tmp_path, waves(vdd_current=20e-6, bl_current=1e-6), bench_log())
    assert code == 1
    assert figures["second_energy_fj"] < 0
    assert "energy of the second reading differs" in err


def test_first_cycle_edges_are_not_taken(tmp_path):
    # SAE and Q of the first cycle only: the second reading finds no SAE edge
    code, _, err = compare(tmp_path, waves(sae_at=0.51e-9, q_at=0.65e-9), bench_log())
    assert code == 1
    assert "SAE does not rise" in err


def test_output_before_sae_fails(tmp_path):
    code, _, err = compare(tmp_path, waves(q_at=2.9e-9), bench_log())
    assert code == 1
    assert "Q does not rise" in err


# inputs that cannot be read

def test_missing_column_fails(tmp_path):
    text = waves().replace("i(vblb_deq_one)", "i(vother)", 1)
    code, figures, err = compare(tmp_path, text, bench_log())
    assert code == 1
    assert figures == {}
    assert "columns" in err


def test_garbled_value_fails(tmp_path):
    lines = waves().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    code, _, err = compare(tmp_path, "\n".join(lines) + "\n", bench_log())
    assert code == 1
    assert ":101: cannot read" in err


def test_short_row_fails(tmp_path):
    lines = waves().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    code, _, err = compare(tmp_path, "\n".join(lines) + "\n", bench_log())
    assert code == 1
    assert "8 values, expected 9" in err


@pytest.mark.parametrize("log_text, count", [("", 0), (bench_log() + bench_log(), 2)])
def test_log_without_exactly_one_read_fails(tmp_path, log_text, count):
    code, _, err = compare(tmp_path, waves(), log_text)
    assert code == 1
    assert f"{count} lines of the deq_one read" in err


def test_deck_without_cycle_fails(tmp_path):
    code, _, err = compare(tmp_path, waves(), bench_log(), deck(tmp_path, ".param tdrop=50p\n"))
    assert code == 1
    assert "no .param tcycle" in err


@pytest.mark.parametrize("missing", ["waves", "log"])
def test_missing_file_fails(tmp_path, missing):
    code, _, err = compare(tmp_path, None if missing == "waves" else waves(),
                           None if missing == "log" else bench_log())
    assert code == 1
    assert "cannot read" in err


# whole run on a fresh build

def test_second_reading_agrees_on_fresh_build(tmp_path, fresh_build):
    output = run_logged(["make", "-s", "-C", "doc/runs/sense_second", f"RUN={tmp_path / 'run'}"], fresh_build,
                        tmp_path / "sense_second.log")

    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}
    assert abs(figures["delay_difference_percent"]) <= 2.0
    assert abs(figures["energy_difference_percent"]) <= 2.0
    assert 50 < figures["bench_delay_ps"] < 400
    assert 20 < figures["bench_energy_fj"] < 200
