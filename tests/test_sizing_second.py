"""Tests of the comparison of the sizing record with its schematic runs, on written logs."""

import importlib.util
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
COMPARE = REPO / "doc" / "runs" / "sizing_second" / "compare.py"

sys.path.insert(0, str(COMPARE.parent))
spec = importlib.util.spec_from_file_location("sizing_second_compare", COMPARE)
compare_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_module)

DEVICES = """[devices]
mph = {w = 2.4, l = 0.13, ng = 8}
mp1 = {w = 1.0, l = 0.13, ng = 2}
mp3 = {w = 1.0, l = 0.13, ng = 2}
mp0 = {w = 1.2, l = 0.26, ng = 4}
mp2 = {w = 1.2, l = 0.26, ng = 4}
mn1 = {w = 2.0, l = 0.26, ng = 4}
mn3 = {w = 2.0, l = 0.26, ng = 4}
mn4 = {w = 2.0, l = 0.2, ng = 4}
mn5 = {w = 2.0, l = 0.2, ng = 4}
mp4a = {w = 0.5, l = 0.13, ng = 1}
mp4b = {w = 0.5, l = 0.13, ng = 1}
mpq = {w = 1.0, l = 0.13, ng = 2}
mpqb = {w = 1.0, l = 0.13, ng = 2}
mnq = {w = 0.5, l = 0.13, ng = 1}
mnqb = {w = 0.5, l = 0.13, ng = 1}
"""

# offset terms of 6, 4, 2, 2 and 2 mV give a sigma of 8 mV
FIGURES = {
    "delay_ps.tt": 120.0,
    "delay_source.tt": 15.0,
    "delay_regeneration.tt": 65.0,
    "offset_latch_n_mv.tt": 6.0,
    "offset_latch_p_mv.tt": 2.0,
    "offset_footer_mv.tt": 4.0,
    "offset_deq_mv.tt": 2.0,
    "offset_pass_mv.tt": 2.0,
    "so_mv_per_ff": 20.0,
    "sm_mv_per_ff": 30.0,
    "wiring_so_ff": 6.7,
    "wiring_sm_ff": 3.3,
}
ENERGY_FJ = 60.0


def record_text(figures=None, energy=ENERGY_FJ, drop=()):
    figures = dict(FIGURES, **(figures or {}))
    lines = [DEVICES]
    for name, corner, value in (("energy", "tt", energy), ("lag", "ss_1v08_125", 60.0)):
        lines += ["[[budget]]", f'name = "{name}"', f'corner = "{corner}"', f"predicted = {value}", ""]
    lines.append("[figures]")
    lines += [f'"{name}" = {value}' for name, value in figures.items() if name not in drop]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def lag_tt(tmp_path_factory):
    path = tmp_path_factory.mktemp("record") / "record.toml"
    path.write_text(record_text())
    record = compare_module.read_record(path)
    return compare_module.module_lag(path, record, "tt")


def simulated_values(lag, scale=None):
    values = {"delay_ps": 120.0, "energy_fj": 60.0, "offset_sigma_mv": 8.0, "so_mv_per_ff": 20.0,
              "sm_mv_per_ff": 30.0, "lag_ps": lag}
    for name, factor in (scale or {}).items():
        values[name] *= factor
    return values


def offsets_with_sigma(sigma):
    """40 offsets, half at +a and half at -a, whose sample sigma is sigma."""
    spread = sigma * math.sqrt(39 / 40)
    return [spread if sample % 2 else -spread for sample in range(1, 41)]


def cells(wiring_so=FIGURES["wiring_so_ff"], mn1="w=2u l=0.26u ng=4", extra=""):
    """The subcircuit of the record's devices, as the schematic writes them, with the run's capacitors."""
    lines = [".subckt lp_sa_deq BL BLB SAE PD Q QB VDD VSS"]
    for name, size in tomllib.loads(DEVICES)["devices"].items():
        model = "sg13_lv_nmos" if name.startswith("mn") else "sg13_lv_pmos"
        sizes = mn1 if name == "mn1" else f"w={size['w']:g}u l={size['l']:g}u ng={size['ng']}"
        lines.append(f"X{name} D G S B {model} {sizes}")
    if wiring_so is not None:
        lines += [f"Cwire_so SO VSS {wiring_so}f", f"Cwire_sob SOB VSS {wiring_so}f"]
    lines += [f"Cwire_sm SM VSS {FIGURES['wiring_sm_ff']}f", f"Cwire_smb SMB VSS {FIGURES['wiring_sm_ff']}f"]
    if extra:
        lines.append(extra)
    return "\n".join(lines + [".ends"]) + "\n"


def write_run(folder, values, sense_line=None, samples=40, table_sigma=None, sense_cells=None):
    """A folder of runs whose logs give values; offset shifts are negative, as the bench gives."""
    def write(path, text):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

    for run in ("sense", "offset.base", "lag.tt", "lag.ss_1v08_125"):
        write(folder / run / "cells.spice", cells())
    if sense_cells is not None:
        write(folder / "sense" / "cells.spice", sense_cells)
    write(folder / "sigma" / "netlists" / "lp_sa_deq.schematic.spice", cells(wiring_so=None))

    sense = sense_line if sense_line is not None else f"delay_ps = {values['delay_ps']}"
    write(folder / "sense" / "ngspice.log",
          f"Circuit: sense\n{sense}\nenergy_fj = {values['energy_fj']}\nsae_energy_fj = 14.3\n"
          "source_ps = 13.3\nloser_ps = 49.4\n")

    offsets = offsets_with_sigma(values["offset_sigma_mv"])
    for sample in range(1, samples + 1):
        write(folder / "sigma" / "spec" / "offset" / f"tt_cload_10f_sample_{sample}" / "run.log",
              f"offset_mv = {offsets[sample - 1]!r}\nconv_offset_mv = 1.5\n")
    sigma = values["offset_sigma_mv"] if table_sigma is None else table_sigma
    write(folder / "sigma" / "spec" / "values.csv",
          "row,where,value,unit,netlist\n"
          f'offset_sigma,"tt cload=10f, sigma of 40 samples",{sigma!r},mV,schematic\n'
          'offset_systematic,tt cload=10f,-1.7e-10,mV,schematic\n')

    write(folder / "offset.base" / "ngspice.log", "offset_mv = 0.25\nconv_offset_mv = 0\n")
    for net in ("so", "sm"):
        write(folder / f"offset.{net}" / "cells.spice", cells(extra=f"Cextra_{net} {net.upper()} VSS 0.5f"))
        shift = -0.5 * values[f"{net}_mv_per_ff"]
        write(folder / f"offset.{net}" / "ngspice.log", f"offset_mv = {0.25 + shift!r}\nconv_offset_mv = 0\n")

    write(folder / "lag.tt" / "ngspice.log", f"lag_ps = {values['lag_ps']!r}\nsm_lag_ps = 70\n")
    write(folder / "lag.ss_1v08_125" / "ngspice.log", "lag_ps = 62.2\nsm_lag_ps = 110\n")


def run_compare(tmp_path, values, record=None, **options):
    folder = tmp_path / "run"
    write_run(folder, values, **options)
    path = tmp_path / "record.toml"
    path.write_text(record if record is not None else record_text())
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, str(COMPARE), str(folder), "--record", str(path)],
                          capture_output=True, text=True, env=environment)


def figure_row(output, name):
    rows = [line.split() for line in output.splitlines() if line.startswith(name + " ")]
    assert len(rows) == 1, output
    return rows[0]


def test_every_figure_at_its_prediction_passes(tmp_path, lag_tt):
    result = run_compare(tmp_path, simulated_values(lag_tt))
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("delay_ps", "energy_fj", "offset_sigma_mv", "so_mv_per_ff", "sm_mv_per_ff", "lag_ps"):
        assert figure_row(result.stdout, name)[4] == "1", result.stdout
    assert "-20 mV/fF on SO, -30 mV/fF on SM" in result.stdout


@pytest.mark.parametrize("ratio, passes", [(0.501, True), (0.499, False), (1.999, True), (2.001, False)])
def test_ratio_limits_in_judge(ratio, passes):
    predicted = {name: 10.0 for name, _, _ in compare_module.FIGURES}
    for name, _, _ in compare_module.FIGURES:
        simulated = dict(predicted, **{name: 10.0 * ratio})
        _, failed = compare_module.judge(predicted, simulated)
        assert failed == ([] if passes else [name])


@pytest.mark.parametrize("name", ["delay_ps", "offset_sigma_mv", "sm_mv_per_ff", "lag_ps"])
@pytest.mark.parametrize("ratio, passes", [(0.502, True), (0.498, False), (1.998, True), (2.002, False)])
def test_ratio_limits_from_the_logs(tmp_path, lag_tt, name, ratio, passes):
    result = run_compare(tmp_path, simulated_values(lag_tt, {name: ratio}))
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert figure_row(result.stdout, name)[5] == ("within" if passes else "OUTSIDE")


def test_predicted_figure_is_read_from_the_record(tmp_path, lag_tt):
    values = simulated_values(lag_tt, {"delay_ps": 1.5})
    passing = run_compare(tmp_path / "a", values)
    assert passing.returncode == 0, passing.stderr
    assert figure_row(passing.stdout, "delay_ps")[2:5] == ["120", "180", "1.5"]

    # the same logs against a record that predicts 80 ps
    failing = run_compare(tmp_path / "b", values, record=record_text({"delay_ps.tt": 80.0}))
    assert failing.returncode == 1
    assert figure_row(failing.stdout, "delay_ps")[2:5] == ["80", "180", "2.25"]


def test_energy_is_the_budget_of_the_record(tmp_path, lag_tt):
    result = run_compare(tmp_path, simulated_values(lag_tt), record=record_text(energy=25.0))
    assert result.returncode == 1
    assert figure_row(result.stdout, "energy_fj")[2:5] == ["25", "60", "2.4"]


@pytest.mark.parametrize("drop", ["delay_ps.tt", "offset_pass_mv.tt", "sm_mv_per_ff", "wiring_so_ff"])
def test_figure_missing_from_the_record_fails(tmp_path, lag_tt, drop):
    result = run_compare(tmp_path, simulated_values(lag_tt), record=record_text(drop=(drop,)))
    assert result.returncode == 1
    assert f"no figure {drop}" in result.stderr


def test_record_without_figures_fails(tmp_path, lag_tt):
    result = run_compare(tmp_path, simulated_values(lag_tt), record=DEVICES)
    assert result.returncode == 1
    assert "no [figures] table" in result.stderr


@pytest.mark.parametrize("line", ["", "delay_ps = none", "delay_ps = 1.2.3", "delay_ps = 142 ps", "delay_ps=oops"])
def test_missing_or_garbled_log_line_fails(tmp_path, lag_tt, line):
    result = run_compare(tmp_path, simulated_values(lag_tt), sense_line=line)
    assert result.returncode == 1
    assert "delay_ps" in result.stderr


def test_missing_run_fails(tmp_path, lag_tt):
    folder = tmp_path / "run"
    write_run(folder, simulated_values(lag_tt))
    (folder / "lag.tt" / "ngspice.log").unlink()
    path = tmp_path / "record.toml"
    path.write_text(record_text())
    assert compare_module.main([str(folder), "--record", str(path)]) == 1


def test_missing_sample_fails(tmp_path, lag_tt):
    result = run_compare(tmp_path, simulated_values(lag_tt), samples=39)
    assert result.returncode == 1
    assert "expected exactly 1 to 40" in result.stderr


def test_sigma_unlike_signoff_table_fails(tmp_path, lag_tt):
    result = run_compare(tmp_path, simulated_values(lag_tt), table_sigma=8.01)
    assert result.returncode == 1
    assert "signoff gives a sigma" in result.stderr


def test_run_of_other_sizes_fails(tmp_path, lag_tt):
    result = run_compare(tmp_path, simulated_values(lag_tt), sense_cells=cells(mn1="w=1.6u l=0.26u ng=4"))
    assert result.returncode == 1
    assert "Xmn1 is w=1.6" in result.stderr


def test_run_of_other_wiring_fails(tmp_path, lag_tt):
    result = run_compare(tmp_path, simulated_values(lag_tt), sense_cells=cells(wiring_so=6.8))
    assert result.returncode == 1
    assert "wiring on SO" in result.stderr


WIRED = COMPARE.parent / "wired.py"


def run_wired(tmp_path, netlist_text, record):
    netlist = tmp_path / "lp_sa_deq.spice"
    netlist.write_text(netlist_text)
    path = tmp_path / "record.toml"
    path.write_text(record)
    out = tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, str(WIRED), str(netlist), str(path), str(out), "--add", "SO=0.5"],
                            capture_output=True, text=True)
    return result, out


def test_wired_puts_the_capacitors_inside_the_subcircuit(tmp_path):
    plain = cells(wiring_so=None).replace("Cwire_sm SM VSS 3.3f\nCwire_smb SMB VSS 3.3f\n", "")
    plain = plain.replace("X", "Xa SO SOB SM SMB sg13_lv_nmos w=1u l=1u ng=1\nX", 1)
    result, out = run_wired(tmp_path, plain, record_text())
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[-6:] == ["Cwire_so SO VSS 6.7f", "Cwire_sob SOB VSS 6.7f", "Cwire_sm SM VSS 3.3f",
                          "Cwire_smb SMB VSS 3.3f", "Cextra_so SO VSS 0.5f", ".ends"]


@pytest.mark.parametrize("case", ["stale", "no figures", "no ends"])
def test_wired_refuses_bad_input_and_writes_nothing(tmp_path, case):
    plain = cells(wiring_so=None).replace("Cwire_sm SM VSS 3.3f\nCwire_smb SMB VSS 3.3f\n", "")
    plain = plain.replace("X", "Xa SO SOB SM SMB sg13_lv_nmos w=1u l=1u ng=1\nX", 1)
    record = record_text()
    if case == "stale":
        plain = plain.replace("Xmn1 D G S B sg13_lv_nmos w=2u", "Xmn1 D G S B sg13_lv_nmos w=1.6u")
    elif case == "no figures":
        record = DEVICES
    else:
        plain = plain.replace(".ends", "")
    result, out = run_wired(tmp_path, plain, record)
    assert result.returncode == 1
    assert str(tmp_path) in result.stderr
    assert not out.exists()
