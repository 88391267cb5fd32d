"""The strip floorplan drawn from records of different finger counts and lengths."""

from collections import Counter

import pytest

import layout_rules
from ledger_pair import cells, sa_layout, sizing
from ledger_pair.layout import LayoutError, Paint

# W total um, L um, fingers per group; finger counts and lengths differ from record to record
RECORDS = {
    "start": sizing.START,
    "long_latch": {"pass": (0.5, 0.13, 1), "latch_p": (1.2, 0.31, 4), "latch_n": (2.0, 0.31, 4),
                   "footer": (2.0, 0.2, 4), "deq": (0.5, 0.13, 1), "header": (2.4, 0.15, 8),
                   "inv_n": (1.2, 0.15, 2), "inv_p": (1.2, 0.15, 2)},
    "short_narrow": {"pass": (0.6, 0.13, 2), "latch_p": (1.2, 0.13, 4), "latch_n": (1.2, 0.13, 4),
                     "footer": (1.2, 0.13, 4), "deq": (0.3, 0.13, 1), "header": (2.4, 0.13, 8),
                     "inv_n": (0.3, 0.13, 1), "inv_p": (0.3, 0.13, 1)},
    "wide_pass": {"pass": (1.5, 0.13, 2), "latch_p": (1.2, 0.13, 4), "latch_n": (1.6, 0.18, 4),
                  "footer": (1.6, 0.15, 4), "deq": (0.3, 0.13, 1), "header": (2.4, 0.13, 8),
                  "inv_n": (0.3, 0.13, 1), "inv_p": (1.5, 0.13, 2)},
    "wide_fingers": {"pass": (1.6, 0.13, 2), "latch_p": (2.0, 0.26, 4), "latch_n": (3.2, 0.26, 4),
                     "footer": (3.2, 0.2, 4), "deq": (0.8, 0.13, 1), "header": (4.0, 0.13, 8),
                     "inv_n": (0.3, 0.13, 1), "inv_p": (1.5, 0.13, 2)},
}
VARIANTS = [(name, deq) for name in RECORDS for deq in (True, False)]


def painted(name, deq):
    return sa_layout.build(sizing.cell_of(RECORDS[name], deq))


@pytest.mark.parametrize("name, deq", VARIANTS)
def test_record_keeps_the_spacing_width_and_area_rules(name, deq):
    paint = painted(name, deq)
    assert layout_rules.spacing_errors(paint) == []
    assert layout_rules.width_errors(paint) == []
    assert layout_rules.area_errors(paint) == []
    assert layout_rules.contact_gate_errors(paint) == []


@pytest.mark.parametrize("name, deq", VARIANTS)
def test_record_is_mirror_symmetric_but_for_the_crossings(name, deq):
    cell = sizing.cell_of(RECORDS[name], deq)
    paint = sa_layout.build(cell)
    crossing = Paint()
    sa_layout.crossings(sa_layout.Pen(crossing), sa_layout.Geometry(cell))
    rects = Counter(paint.rects) - Counter(crossing.rects)
    assert rects == Counter((layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in rects.elements())


@pytest.mark.parametrize("name", RECORDS)
def test_gates_take_the_lengths_of_the_record(name):
    paint = painted(name, True)
    lengths = Counter(x2 - x1 for layer, x1, y1, x2, y2 in paint.rects if layer == "poly")
    for group in ("latch_n", "footer", "pass"):
        assert lengths[round(RECORDS[name][group][1] / 0.005)] > 0


def test_records_differ_in_fingers_and_lengths():
    fingers = {tuple(record[group][2] for group in ("pass", "inv_n", "inv_p")) for record in RECORDS.values()}
    lengths = {record["latch_n"][1] for record in RECORDS.values()}
    assert len(fingers) >= 3 and len(lengths) >= 3


def test_wider_fingers_make_taller_rows():
    narrow = sa_layout.Geometry(sizing.cell_of(RECORDS["short_narrow"]))
    wide = sa_layout.Geometry(sizing.cell_of(RECORDS["wide_fingers"]))
    assert wide.n_high - wide.n_low > narrow.n_high - narrow.n_low
    assert wide.ring_inner_y > narrow.ring_inner_y


def refused(changes, deq=True):
    groups = dict(RECORDS["start"], **changes)
    with pytest.raises(LayoutError) as error:
        sa_layout.build(sizing.cell_of(groups, deq))
    return str(error.value)


@pytest.mark.parametrize("changes, device, rule", [
    ({"latch_n": (3.0, 0.26, 6), "footer": (3.0, 0.2, 6)}, "mn1", "4 fingers"),
    ({"footer": (2.4, 0.2, 4)}, "mn4", "share one diffusion strip"),
    ({"header": (3.2, 0.13, 8)}, "mph", "share one diffusion strip"),
    ({"header": (2.4, 0.13, 4)}, "mph", "8 fingers"),
    ({"pass": (1.5, 0.13, 3)}, "mp1", "1 or 2 fingers"),
    ({"deq": (1.0, 0.13, 2)}, "mp4a", "1 finger"),
    ({"inv_n": (1.0, 0.13, 2), "inv_p": (1.0, 0.13, 1)}, "mnq", "at least as many"),
    ({"inv_p": (1.5, 0.13, 3)}, "mpq", "1 or 2 fingers"),
    ({"inv_n": (0.3, 0.15, 1)}, "mnq", "share"),
    ({"deq": (0.25, 0.13, 1)}, "mp4a", "holds no contact"),
    ({"pass": (1.0, 0.12, 2)}, "mp1", "Gat.a"),
    ({"pass": (1.0, 0.132, 2)}, "mp1", "5 nm grid"),
])
def test_record_that_cannot_be_drawn_names_device_and_rule(changes, device, rule):
    message = refused(changes)
    assert message.startswith(device + ":") and rule in message


def test_finger_width_just_at_a_contact_is_drawn():
    sa_layout.build(sizing.cell_of(dict(RECORDS["start"], deq=(0.3, 0.13, 1))))


def test_conventional_latch_draws_from_its_own_record():
    cell = cells.get("lp_sa_conv")
    assert not any(device.name.startswith("mp4") for device in cell.devices)
    sa_layout.build(cell)
