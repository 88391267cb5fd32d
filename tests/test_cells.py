"""Tests of the cell netlists."""

import pytest

from ledger_pair import cells

CELL = cells.get("lp_sa_deq")
DEVICES = ["mp1", "mp3", "mp0", "mp2", "mn1", "mn3", "mn4", "mn5", "mp4a", "mp4b", "mph",
           "mpq", "mnq", "mpqb", "mnqb"]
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


def test_every_strip_end_has_a_shorted_dummy_on_its_rail():
    dummies = [device for device in CELL.devices if device.dummy]
    assert sorted(device.name for device in dummies) == sorted(
        f"md_{strip}{end}" for strip, _, _ in cells.STRIPS for end in "lr")
    for dummy in dummies:
        rail = RAILS[dummy.model]
        assert (dummy.d, dummy.g, dummy.s, dummy.b) == (rail, rail, rail, rail)


@pytest.mark.parametrize("model, latch, end", [("sg13_lv_nmos", "mn1", "mn4"), ("sg13_lv_pmos", "mp0", "mph")])
def test_dummy_takes_the_strip_width_and_its_neighbour_length(model, latch, end):
    dummy = next(device for device in CELL.devices if device.dummy and device.model == model)
    assert dummy.w == pytest.approx(CELL.device(latch).finger_w)
    assert dummy.l == CELL.device(end).l


def test_header_has_two_fingers_in_each_pmos_strip():
    strips = [strip for strip, _, model in cells.STRIPS if model == "sg13_lv_pmos"]
    assert CELL.device("mph").ng == 2 * len(strips)
    assert CELL.device("mph").finger_w == pytest.approx(CELL.device("mp0").finger_w)


def test_ports_in_order():
    assert [port.name for port in CELL.ports] == ["BL", "BLB", "SAE", "PD", "Q", "QB", "VDD", "VSS"]


def test_unknown_cell_names_the_known_cells():
    with pytest.raises(KeyError, match="nocell.*known cells: lp_array16x2, lp_bitcell, lp_bl_precharge, lp_column64, lp_sa_conv, lp_sa_deq"):
        cells.get("nocell")


@pytest.mark.parametrize("build, sizes, words", [
    (cells.bitcell, {"pass": (0.3, 0.13, 1), "pull_down": (0.45, 0.13, 1)}, "lp_bitcell: no size for pull_up"),
    (cells.bitcell, {"pass": (0.3, 0.13, 1), "pull_down": (0.45, 0.13, 1), "pull_up": (0.15, 0.13, 1),
                     "mpgl": (0.3, 0.13, 1)}, "lp_bitcell: unknown devices mpgl"),
    (cells.precharge, {"mprl": (1.8, 0.13, 1), "mprr": (1.8, 0.13, 1)}, "lp_bl_precharge: no size for mpeq"),
])
def test_column_records_name_exactly_their_devices(build, sizes, words):
    with pytest.raises(cells.RecordError, match=words):
        build(sizes)


def test_column_rows_carry_their_own_nets():
    column = cells.column(2, None, None)
    assert [port.name for port in column.ports] == ["BL", "BLB", "PCB", "WL0", "WL1", "VDD", "VSS"]
    device = column.device("mpgl_1")
    assert (device.d, device.g, device.s) == ("BL", "WL1", "Q1")
    assert column.device("mpdr_0").g == "Q0"


# the 16 by 2 array

ARRAY = cells.get("lp_array16x2")


def test_array_holds_every_tile_precharge_and_amplifier():
    names = [device.name for device in ARRAY.devices]
    assert len(names) == len(set(names))
    assert len(ARRAY.devices) == 2 * (16 * 6 + 3 + len(CELL.devices))
    for column in (0, 1):
        assert ARRAY.device(f"mpgl_15_{column}").d == f"BL{column}"
        assert ARRAY.device(f"mprr_{column}").d == f"BLB{column}"
        assert ARRAY.device(f"mp1_{column}").s == f"BL{column}"
        assert ARRAY.device(f"mp3_{column}").s == f"BLB{column}"


def test_array_amplifiers_keep_their_inner_nets_apart():
    assert (ARRAY.device("mn1_0").s, ARRAY.device("mn1_1").s) == ("SM_0", "SM_1")
    assert (ARRAY.device("mph_0").d, ARRAY.device("mph_1").d) == ("VV_0", "VV_1")
    assert (ARRAY.device("mnq_0").d, ARRAY.device("mnqb_1").d) == ("DO0", "DOB1")
    assert {ARRAY.device(f"mn4_{column}").g for column in (0, 1)} == {"SAE"}


def test_array_rows_share_wordlines_across_columns():
    for row in (0, 15):
        gates = {ARRAY.device(f"{name}_{row}_{column}").g for name in ("mpgl", "mpgr") for column in (0, 1)}
        assert gates == {f"WL{row}"}
    assert ARRAY.device("mpdl_3_1").g == "QB3_1"
