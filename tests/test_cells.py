"""Tests of the cell netlists."""

import pytest

from ledger_pair import cells

CELL = cells.get("lp_sa_deq")
DEVICES = ["mp1", "mp3", "mp0", "mp2", "mn1", "mn3", "mn4", "mn5", "mp4a", "mp4b", "mph",
           "mpq", "mnq", "mpqb", "mnqb"]
QUAD_DEVICES = ["mp0", "mp2", "mn1", "mn3", "mn4", "mn5"]
RAILS = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}


def test_sense_amp_has_the_named_devices():
    assert sorted(device.name for device in CELL.devices if not device.dummy) == sorted(DEVICES)


def test_every_device_is_a_low_voltage_mos():
    assert [device.name for device in CELL.devices if device.model not in RAILS] == []


@pytest.mark.parametrize("name, nets", [("mp4a", {"SO", "SM"}), ("mp4b", {"SOB", "SMB"})])
def test_deq_device_joins_output_to_tail(name, nets):
    device = CELL.device(name)
    assert (device.model, device.g) == ("sg13_lv_pmos", "SAE")
    assert {device.d, device.s} == nets


@pytest.mark.parametrize("name, model", [
    ("mn4", "sg13_lv_nmos"), ("mn5", "sg13_lv_nmos"),
    ("mp1", "sg13_lv_pmos"), ("mp3", "sg13_lv_pmos"),
    ("mp4a", "sg13_lv_pmos"), ("mp4b", "sg13_lv_pmos"),
])
def test_sae_drives_gate_directly(name, model):
    device = CELL.device(name)
    assert (device.model, device.g) == (model, "SAE")


def test_sae_reaches_only_gates():
    assert [device.name for device in CELL.devices if "SAE" in (device.d, device.s, device.b)] == []


def test_latch_sources_are_split():
    assert (CELL.device("mn1").s, CELL.device("mn3").s) == ("SM", "SMB")
    assert {CELL.device("mn4").d, CELL.device("mn4").s} == {"SM", "VSS"}
    assert {CELL.device("mn5").d, CELL.device("mn5").s} == {"SMB", "VSS"}
    assert [device.name for device in CELL.devices if {device.d, device.s} == {"SM", "SMB"}] == []


@pytest.mark.parametrize("name", QUAD_DEVICES)
def test_cross_quad_device_has_four_shorted_dummies(name):
    owner = CELL.device(name)
    dummies = [device for device in CELL.devices if device.dummy and device.name.startswith(name + "_")]
    assert len(dummies) == 4
    for dummy in dummies:
        assert (dummy.model, dummy.g, dummy.d, dummy.s) == (owner.model, RAILS[owner.model], owner.s, owner.s)


def test_every_dummy_belongs_to_a_cross_quad():
    assert len([device for device in CELL.devices if device.dummy]) == 4 * len(QUAD_DEVICES)


def test_ports_in_order():
    assert [port.name for port in CELL.ports] == ["BL", "BLB", "SAE", "PD", "Q", "QB", "VDD", "VSS"]


def test_unknown_cell_names_the_known_cells():
    with pytest.raises(KeyError, match="nocell.*known cells: lp_sa_conv, lp_sa_deq"):
        cells.get("nocell")
