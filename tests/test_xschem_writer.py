"""Tests of the xschem schematic and symbol writer."""

import os
import re
import subprocess

import pytest

from ledger_pair import cells, xschem_writer
from ledger_pair.circuit import NMOS, Cell, Device, Port
from ledger_pair.xschem_writer import schematic_text, symbol_text, write_cell

CELL = cells.get("lp_sa_deq")
SYMBOLS = {"sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym"}
SMALL_PORTS = [Port("A", "input"), Port("Y", "output"), Port("VSS", "supply")]
SMALL_DEVICES = [Device("mn", NMOS, "Y", "A", "VSS", "VSS", 0.5, 0.13)]


def instances(text):
    return [line for line in text.splitlines() if line.startswith("C {sg13g2_pr/")]


def instance_name(line):
    return re.search(r"\{name=(\w+)", line).group(1)


# schematic

def test_schematic_has_one_instance_per_device():
    names = [instance_name(line) for line in instances(schematic_text(CELL))]
    assert sorted(names) == sorted(device.name for device in CELL.devices)


def test_instance_uses_kit_symbol_with_size():
    for line in instances(schematic_text(CELL)):
        device = CELL.device(instance_name(line))
        assert line.startswith(f"C {{{SYMBOLS[device.model]}}} ")
        assert f" w={device.w:g}u l={device.l:g}u ng={device.ng} " in line


def test_no_instance_prints_a_multiplier():
    assert "m=" not in xschem_writer.INSTANCE_FORMAT
    for line in instances(schematic_text(CELL)):
        assert xschem_writer.INSTANCE_FORMAT in line
        assert not re.search(r"\bm=", line)


# symbol

def test_symbol_lists_pins_in_port_order():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", symbol_text(CELL), re.M)
    assert pins == [("BL", "inout"), ("BLB", "inout"), ("SAE", "in"), ("PD", "in"),
                    ("Q", "out"), ("QB", "out"), ("VDD", "inout"), ("VSS", "inout")]


# bad input

def test_small_cell_is_accepted():
    cell = Cell("lp_small", SMALL_PORTS, SMALL_DEVICES)
    assert len(instances(schematic_text(cell))) == 1
    assert symbol_text(cell).count("B 5 ") == 3


@pytest.mark.parametrize("cell, message", [
    (Cell("lp small", SMALL_PORTS, SMALL_DEVICES), "cell name 'lp small' is not a plain identifier"),
    (Cell("lp_small", SMALL_PORTS + [Port("A", "input")], SMALL_DEVICES), "port A appears twice"),
    (Cell("lp_small", SMALL_PORTS, []), "lp_small has no devices"),
    (Cell("lp_small", SMALL_PORTS, SMALL_DEVICES * 2), "device mn appears twice"),
])
def test_bad_cell_is_refused(cell, message):
    for writer in (schematic_text, symbol_text):
        with pytest.raises(ValueError, match=re.escape(message)):
            writer(cell)


def test_device_named_as_port_instance_is_refused():
    clash = Device("p_A", NMOS, "Y", "A", "VSS", "VSS", 0.5, 0.13)
    with pytest.raises(ValueError, match="instance names clash: p_A"):
        schematic_text(Cell("lp_small", SMALL_PORTS, SMALL_DEVICES + [clash]))


# files

def test_write_cell_writes_both_views(tmp_path):
    assert write_cell(CELL, tmp_path) == [tmp_path / "lp_sa_deq.sch", tmp_path / "lp_sa_deq.sym"]
    assert sorted(os.listdir(tmp_path)) == ["lp_sa_deq.sch", "lp_sa_deq.sym"]


def test_folder_in_place_of_symbol_leaves_nothing(tmp_path):
    (tmp_path / "lp_sa_deq.sym").mkdir()
    with pytest.raises(OSError, match="lp_sa_deq.sym"):
        write_cell(CELL, tmp_path)
    assert os.listdir(tmp_path) == ["lp_sa_deq.sym"]
    assert os.listdir(tmp_path / "lp_sa_deq.sym") == []


def test_main_refuses_unknown_cell(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        xschem_writer.main(["nocell", str(tmp_path)])
    assert stop.value.code != 0
    assert "nocell" in capsys.readouterr().err
    assert os.listdir(tmp_path) == []


# netlister

def test_netlister_reads_the_schematic(tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    write_cell(CELL, tmp_path)
    command = xschem_writer.netlist_command(CELL.name, str(tmp_path))
    result = subprocess.run(command, cwd=tmp_path, env={**os.environ, "HOME": str(home)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (tmp_path / "lp_sa_deq.spice").read_text()
    assert ".subckt lp_sa_deq BL BLB SAE PD Q QB VDD VSS" in netlist.splitlines()
    assert not re.search(r"\bm=", netlist)
