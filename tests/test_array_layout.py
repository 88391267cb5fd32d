"""lp_array16x2 drawn from the tile, precharge and amplifier records."""

from collections import Counter

import pytest

import layout_rules
from ledger_pair import array_layout, cells, sa_layout, sizing
from ledger_pair.layout import LayoutError


@pytest.fixture(scope="module")
def drawn():
    _, paint, info = array_layout.build("lp_array16x2")
    return paint, info


def test_array_keeps_our_geometry_rules(drawn):
    paint, _ = drawn
    assert layout_rules.spacing_errors(paint) == []
    assert layout_rules.width_errors(paint) == []
    assert layout_rules.area_errors(paint) == []
    assert layout_rules.contact_gate_errors(paint) == []


def test_array_labels_every_port_once(drawn):
    paint, _ = drawn
    labels = Counter(label[0] for label in paint.labels)
    ports = [port.name for port in cells.get("lp_array16x2").ports]
    assert {name: labels[name] for name in ports} == {name: 1 for name in ports}


def test_inner_amplifier_labels_carry_their_column(drawn):
    paint, _ = drawn
    names = {label[0] for label in paint.labels}
    assert {"SO_0", "SOB_0", "SM_1", "SMB_1"} <= names
    assert not names & {"SO", "BL", "Q", "QB"}


def jogs(paint, info):
    """Metal4 jogs of the two channels, by channel height."""
    plan = info["plan"]
    found = {}
    for layer, x1, y1, x2, y2 in paint.rects:
        if layer == "m4" and (y1 + y2) // 2 in plan.jog_y and y2 - y1 == 2 * array_layout.HALF_VIA:
            found.setdefault((y1 + y2) // 2, []).append(x2 - x1)
    return found


def test_bl_and_blb_of_each_column_take_jogs_of_one_length(drawn):
    paint, info = drawn
    found = jogs(paint, info)
    assert sorted(found) == sorted(info["plan"].jog_y)
    for lengths in found.values():
        assert len(lengths) == 2 and lengths[0] == lengths[1]


def test_second_column_is_the_first_mirrored(drawn):
    _, info = drawn
    plan = info["plan"]
    t = plan.t
    assert plan.column_x(1, t.bl_rail) == 2 * t.width - t.bl_rail
    assert plan.column_x(1, 0) == 2 * t.width


def test_floorplan_refuses_other_column_counts():
    with pytest.raises(LayoutError, match="exactly 2 columns, got 4"):
        array_layout.array_paint(cells.bitcell(), cells.precharge(), cells.sense_amp("lp_sa_deq"), 16, 4)


def test_two_finger_pass_pmos_has_no_bl_pin_and_is_refused():
    record = dict(sizing.START, **{"pass": (0.6, 0.13, 2)})
    amplifier = sizing.cell_of(record, True)
    assert not sa_layout.Geometry(amplifier).bl_pin
    with pytest.raises(LayoutError, match="mp1 has 2 fingers.*no BL pin"):
        array_layout.array_paint(cells.bitcell(), cells.precharge(), amplifier, 16, 2)


def test_bl_pin_reaches_the_amplifier_top_edge():
    g = sa_layout.Geometry(cells.sense_amp("lp_sa_deq"))
    paint = sa_layout.build(cells.sense_amp("lp_sa_deq"))
    ends = [rect for rect in paint.rects if rect[0] == "m3" and rect[4] == g.edge_y]
    assert sorted((x1 + x2) // 2 for _, x1, _, x2, _ in ends) == [g.bl_pin_x, -g.bl_pin_x]
