"""The bitcell tile, strap rows, precharge set and column drawn from their records."""

from collections import Counter
from types import SimpleNamespace

import pytest

import layout_rules
from ledger_pair import cells, column_layout
from ledger_pair import rules as r
from ledger_pair.layout import LayoutError

# role: (w um, l um, ng)
BITCELLS = {
    "start": {"pass": (0.3, 0.13, 1), "pull_down": (0.45, 0.13, 1), "pull_up": (0.15, 0.13, 1)},
    "long": {"pass": (0.4, 0.15, 1), "pull_down": (0.6, 0.15, 1), "pull_up": (0.2, 0.15, 1)},
    "wide_up": {"pass": (0.3, 0.13, 1), "pull_down": (0.3, 0.13, 1), "pull_up": (0.3, 0.13, 1)},
}
PRECHARGE = {name: (1.0, 0.13, 1) for name in ("mprl", "mprr", "mpeq")}


def column_of(bitcell_sizes, rows=4, precharge_sizes=PRECHARGE):
    return column_layout.column_paint(cells.bitcell(bitcell_sizes), cells.precharge(precharge_sizes), rows)


@pytest.mark.parametrize("name", BITCELLS)
def test_short_column_keeps_our_geometry_rules(name):
    paint, _ = column_of(BITCELLS[name])
    assert layout_rules.spacing_errors(paint) == []
    assert layout_rules.width_errors(paint) == []
    assert layout_rules.area_errors(paint) == []
    assert layout_rules.contact_gate_errors(paint) == []


@pytest.mark.parametrize("name", BITCELLS)
def test_tile_is_unchanged_by_half_a_turn(name):
    t = column_layout.Tile(cells.bitcell(BITCELLS[name]))
    paint = column_layout.tile_paint(t)
    turned = column_layout.turned(paint, t.width, t.height, 0)
    assert Counter(paint.rects) == Counter(turned.rects)


def test_tile_draws_the_record_sizes():
    t = column_layout.Tile(cells.bitcell(BITCELLS["long"]))
    assert (t.w_pass, t.w_down, t.w_up, t.l_pass, t.l_down) == (80, 120, 40, 30, 30)


def test_column_gives_bl_and_blb_the_same_contacts():
    paint, info = column_of(BITCELLS["start"], rows=64)
    t = info["tile"]
    # a contact that two rows share is painted by both
    vias = Counter(rect[1] + column_layout.HALF_VIA for rect in set(paint.rects) if rect[0] == "via2")
    # 31 shared drain contacts, two unshared ones at the straps, and the precharge set's
    assert vias[t.bl_rail] == vias[t.width - t.bl_rail] == 34


def test_column_labels_every_port_once():
    paint, _ = column_of(BITCELLS["start"], rows=4)
    labels = Counter(label[0] for label in paint.labels)
    ports = [port.name for port in cells.column(4, BITCELLS["start"], PRECHARGE).ports]
    assert sorted(labels) == sorted(ports)
    assert set(labels.values()) == {1}


@pytest.mark.parametrize("record, message", [
    ({"pass": (0.6, 0.13, 2)}, "mpgl: the tile draws one finger"),
    ({"pull_up": (0.15, 0.15, 1)}, "mpul: length 0.15 um differs from mpdl"),
    ({"pass": (0.1, 0.13, 1)}, "mpgl: width 0.1 um is below Act.a"),
    ({"pass": (0.295, 0.13, 1)}, "mpgl: width 0.295 um is narrower than a contact needs"),
    ({"pull_down": (0.2, 0.13, 1)}, "mpdl: width 0.2 um is below the pass gate"),
    ({"pass": (0.302, 0.13, 1)}, "pass gate width 0.302 um is not on the 5 nm grid"),
])
def test_tile_refuses_a_record_it_cannot_draw(record, message):
    sizes = dict(BITCELLS["start"], **record)
    with pytest.raises(LayoutError, match=message):
        column_layout.Tile(cells.bitcell(sizes))


@pytest.mark.parametrize("record, message", [
    ({"mpeq": (0.8, 0.13, 1)}, "one width and one length"),
    ({"mprl": (1.0, 0.13, 2), "mprr": (1.0, 0.13, 2), "mpeq": (1.0, 0.13, 2)}, "mprl: the precharge set draws one"),
    ({"mprl": (0.25, 0.13, 1), "mprr": (0.25, 0.13, 1), "mpeq": (0.25, 0.13, 1)}, "holds no contact"),
])
def test_precharge_refuses_a_record_it_cannot_draw(record, message):
    sizes = dict(PRECHARGE, **record)
    t = column_layout.Tile(cells.bitcell(BITCELLS["start"]))
    with pytest.raises(LayoutError, match=message):
        column_layout.Precharge(cells.precharge(sizes), t)


def strap_case(height):
    return SimpleNamespace(height=height), SimpleNamespace(tap_low=column_layout.CONTACT_END + r.Act_b)


def test_straps_of_the_64_rows_sit_under_rows_0_and_31():
    t = column_layout.Tile(cells.bitcell(BITCELLS["start"]))
    assert column_layout.strap_rows(t, column_layout.Strap(t), 64) == [0, 31]


def test_strap_spacing_follows_lu_b_to_the_grid():
    # a group of 33 rows reaches exactly LU.b at this height, one grid step more does not
    tap_low = column_layout.CONTACT_END + r.Act_b
    height = 2 * (r.LU_b - column_layout.CONTACT_END - tap_low) // 33
    t, s = strap_case(height)
    while 33 * t.height // 2 + column_layout.CONTACT_END + tap_low <= r.LU_b:
        t.height += 1
    t.height -= 1
    assert column_layout.strap_rows(t, s, 64) == [0, 31]
    t.height += 1
    assert column_layout.strap_rows(t, s, 64) == [0, 21, 41]


def test_inner_straps_sit_under_odd_rows():
    t, s = strap_case(400)
    starts = column_layout.strap_rows(t, s, 64)
    assert starts[0] == 0 and len(starts) > 2
    assert all(start % 2 == 1 for start in starts[1:])


def test_a_tile_too_tall_for_any_strap_spacing_is_refused():
    t, s = strap_case(2 * r.LU_b)
    with pytest.raises(LayoutError, match="within LU.b"):
        column_layout.strap_rows(t, s, 64)


def test_main_refuses_an_unknown_cell_and_writes_nothing(tmp_path, capsys):
    assert column_layout.main(["nocell", str(tmp_path)]) == 1
    assert "unknown cell 'nocell'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_main_refuses_a_missing_folder(tmp_path, capsys):
    assert column_layout.main(["lp_bitcell", str(tmp_path / "missing")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_main_prints_the_tile_pitch(tmp_path, capsys):
    assert column_layout.main(["lp_bitcell", str(tmp_path)]) == 0
    assert "tile pitch: 3.780 um (x) by 1.050 um (y)" in capsys.readouterr().out
    assert (tmp_path / "lp_bitcell.tcl").exists()


@pytest.mark.parametrize("name", BITCELLS)
def test_substrate_tap_keeps_the_psd_area(name):
    t = column_layout.Tile(cells.bitcell(BITCELLS[name]))
    s = column_layout.Strap(t)
    margin = 2 * column_layout.PTAP_PSD

    def psd_area(left):
        return (s.ptap_right - left + margin) * (column_layout.STRAP_TAP + margin)

    assert psd_area(s.ptap_left) >= r.pSD_k
    # a tap that already needs to reach past the tile's edge reaches no further than it must
    if s.ptap_left < 0:
        assert psd_area(s.ptap_left + 1) < r.pSD_k
