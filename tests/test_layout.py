"""Tests of the layout primitives, the rules and the floorplan."""

import os
import re
from collections import Counter
from dataclasses import replace

import pytest

from ledger_pair import cells, rules, sa_layout
from ledger_pair.circuit import NMOS, PMOS, Device
from ledger_pair.layout import (RING_W, Column, LayoutError, Paint, Strip, common_centroid_pair, finger_row,
                                footer, guard_ring, tap_strip, write_tcl)

CELL = cells.get("lp_sa_deq")
PORTS = ["BL", "BLB", "SAE", "PD", "Q", "QB", "VDD", "VSS"]


def device(name, d, s, w=2.0, l=0.26, ng=4, model=NMOS):
    return Device(name, model, d, "G" + name, s, "VSS", w, l, ng)


def kinds(strip):
    return "".join(column.kind for column in strip.columns)


def gate_sides(strip):
    """(device, left net, right net) of every gate column"""
    columns = strip.columns
    return [(column.device, columns[index - 1].net, columns[index + 1].net)
            for index, column in enumerate(columns) if column.kind == "g"]


def words(error):
    return set(re.findall(r"\w+", str(error.value)))


def overlap(a, b):
    width = min(a[2], b[2]) - max(a[0], b[0])
    height = min(a[3], b[3]) - max(a[1], b[1])
    return max(width, 0) * max(height, 0)


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


# cross-quad

def test_cross_quad_is_a_b_over_b_a():
    quad = common_centroid_pair(CELL.device("mn1"), CELL.device("mn3"))
    assert [[strip.devices() for strip in row] for row in quad] == [
        [["mn1", "mn1_d"], ["mn3", "mn3_d"]],
        [["mn3", "mn3_d"], ["mn1", "mn1_d"]],
    ]


def test_cross_quad_strip_holds_only_its_own_diffusion():
    quad = common_centroid_pair(CELL.device("mn1"), CELL.device("mn3"))
    for strip in quad[0] + quad[1]:
        owner = CELL.device(strip.devices()[0])
        assert strip.diffusion_nets() == sorted({owner.s, owner.d})


def test_cross_quad_fingers_run_source_to_drain():
    quad = common_centroid_pair(CELL.device("mn1"), CELL.device("mn3"))
    for strip in quad[0] + quad[1]:
        for name, left, right in gate_sides(strip):
            if name in ("mn1", "mn3"):
                owner = CELL.device(name)
                assert {left, right} == {owner.s, owner.d}


@pytest.mark.parametrize("first, second, rail", [("mn1", "mn3", "VSS"), ("mp0", "mp2", "VDD")])
def test_cross_quad_strip_ends_in_dummies_on_rail(first, second, rail):
    quad = common_centroid_pair(CELL.device(first), CELL.device(second))
    for strip in quad[0] + quad[1]:
        name = strip.devices()[0]
        source = CELL.device(name).s
        dummy_gates = [index for index, column in enumerate(strip.columns)
                       if column.kind == "g" and column.device == name + "_d"]
        assert dummy_gates == [1, len(strip.columns) - 2]
        assert {strip.columns[index].net for index in dummy_gates} == {rail}
        assert strip.columns[0].net == strip.columns[-1].net == source


# abba arrangement

def test_abba_of_split_sources_names_the_split_nets():
    with pytest.raises(LayoutError) as error:
        common_centroid_pair(CELL.device("mn1"), CELL.device("mn3"), "abba")
    assert {"SM", "SMB"} <= words(error) or {"SO", "SOB"} <= words(error)


def test_abba_of_shared_nets_is_accepted():
    [[strip]] = common_centroid_pair(device("ma", "D", "S"), device("mb", "D", "S"), "abba")
    assert strip.diffusion_nets() == ["D", "S"]
    assert [name for name, _, _ in gate_sides(strip)] == ["ma"] * 2 + ["mb"] * 4 + ["ma"] * 2
    assert all({left, right} == {"D", "S"} for _, left, right in gate_sides(strip))


def test_abba_with_swapped_source_and_drain_shorts_no_finger():
    [[strip]] = common_centroid_pair(device("ma", "D", "S"), device("mb", "S", "D"), "abba")
    assert [(name, left, right) for name, left, right in gate_sides(strip) if left == right] == []


# refused pairs

def test_unknown_arrangement_is_refused():
    with pytest.raises(LayoutError, match=r"mn1/mn3: unknown arrangement 'abab'"):
        common_centroid_pair(CELL.device("mn1"), CELL.device("mn3"), "abab")


@pytest.mark.parametrize("change", [{"w": 2.005}, {"l": 0.265}, {"model": PMOS}])
def test_pair_of_different_size_is_refused(change):
    with pytest.raises(LayoutError, match="ma/mb"):
        common_centroid_pair(device("ma", "D", "S"), replace(device("mb", "D", "S"), **change))


@pytest.mark.parametrize("ng", [3, 5])
def test_pair_needs_four_fingers(ng):
    with pytest.raises(LayoutError, match=f"ma/mb: .*got {ng}"):
        common_centroid_pair(device("ma", "D", "S", ng=ng), device("mb", "D", "S", ng=ng))


# footer

def test_footer_of_one_device_is_one_strip():
    [[strip]] = footer(CELL.device("mn4"))
    assert strip.devices() == ["mn4"]
    assert kinds(strip) == "cg" * 4 + "c"


def test_footer_of_a_pair_is_the_cross_quad():
    mn4, mn5 = CELL.device("mn4"), CELL.device("mn5")
    assert footer(mn4, mn5) == common_centroid_pair(mn4, mn5)


# finger row

def test_finger_row_of_one_device():
    strip = finger_row(Device("mph", PMOS, "VV", "PD", "VDD", "VDD", 2.0, 0.13, 2))
    assert kinds(strip) == "cgcgc"
    assert all({left, right} == {"VV", "VDD"} for _, left, right in gate_sides(strip))


@pytest.mark.parametrize("ng", [1, 2])
def test_finger_row_joins_inverter_pmos_on_vdd(ng):
    mpq = replace(CELL.device("mpq"), w=0.5 * ng, ng=ng)
    mpqb = replace(CELL.device("mpqb"), w=0.5 * ng, ng=ng)
    strip = finger_row(mpq, mpqb)
    assert kinds(strip) == "cg" * 2 * ng + "c"
    gates = [index for index, column in enumerate(strip.columns) if column.kind == "g"]
    assert [strip.columns[index].device for index in gates] == ["mpq"] * ng + ["mpqb"] * ng
    between = strip.columns[gates[ng - 1] + 1:gates[ng]]
    assert [column.net for column in between] == ["VDD"]
    for name, left, right in gate_sides(strip):
        owner = CELL.device(name)
        assert {left, right} == {owner.s, owner.d}


def test_finger_row_without_shared_net_names_all_nets():
    with pytest.raises(LayoutError) as error:
        finger_row(CELL.device("mpq"), replace(CELL.device("mp4a"), w=CELL.device("mpq").finger_w))
    assert {"mpq", "mp4a", "VDD", "Q", "SO", "SM"} <= words(error)


def test_finger_row_of_no_devices_is_refused():
    with pytest.raises(LayoutError, match="no devices"):
        finger_row()


@pytest.mark.parametrize("change", [{"w": 1.01}, {"l": 0.135}])
def test_finger_row_of_different_fingers_is_refused(change):
    with pytest.raises(LayoutError, match="mpq/mpqb"):
        finger_row(CELL.device("mpq"), replace(CELL.device("mpqb"), **change))


def test_finger_row_joins_equal_fingers_of_different_totals():
    three = device("ma", "Q", "VDD", w=1.2, l=0.13, ng=3, model=PMOS)
    two = device("mb", "QB", "VDD", w=0.8, l=0.13, ng=2, model=PMOS)
    assert finger_row(three, two).devices() == ["ma", "mb"]


# strip

@pytest.mark.parametrize("pattern", ["ccgc", "cggc", "gcgc", "cgcg", ""])
def test_strip_refuses_bad_column_order(pattern):
    columns = [Column(kind, "N", "m1") for kind in pattern]
    with pytest.raises(LayoutError, match="must alternate"):
        Strip(NMOS, 100, 26, columns)


def test_strip_takes_the_narrowest_contacted_finger():
    minimum = 2 * rules.Cnt_c + rules.Cnt_a
    columns = [Column("c", "S", "m1"), Column("g", "G", "m1"), Column("c", "D", "m1")]
    assert Strip(NMOS, minimum, 26, columns).diffusion_nets() == ["D", "S"]
    with pytest.raises(LayoutError, match="holds no contact"):
        Strip(NMOS, minimum - 1, 26, columns)


# rules

def test_um_counts_grid_steps():
    assert rules.um(0.13) == 26
    assert rules.um(1.2 / 3) == 80


def test_um_refuses_off_grid_length():
    with pytest.raises(ValueError, match="not on the 5 nm grid"):
        rules.um(0.131)


def test_rule_values_are_integers():
    values = {name: value for name, value in vars(rules).items()
              if not name.startswith("_") and name not in ("GRID_UM", "um")}
    assert values
    assert {name: value for name, value in values.items() if type(value) is not int} == {}


# guard ring

def test_guard_ring_returns_outer_box():
    assert guard_ring(Paint(), (0, 0, 1000, 600)) == (-RING_W, -RING_W, 1000 + RING_W, 600 + RING_W)


def test_guard_ring_is_closed():
    paint = Paint()
    box = (0, 0, 1000, 600)
    outer = guard_ring(paint, box)
    strips = [rect[1:] for rect in paint.rects if rect[0] == "psd"]
    assert len(strips) == 4
    assert all(overlap(strip, outer) == area(strip) and overlap(strip, box) == 0 for strip in strips)
    assert all(overlap(a, b) == 0 for index, a in enumerate(strips) for b in strips[index + 1:])
    assert sum(area(strip) for strip in strips) == area(outer) - area(box)


def test_guard_ring_sides_have_contacts_and_metal1():
    paint = Paint()
    guard_ring(paint, (0, 0, 1000, 600))
    strips = [rect[1:] for rect in paint.rects if rect[0] == "psd"]
    contacts = [rect[1:] for rect in paint.rects if rect[0] == "psc"]
    metal = [rect[1:] for rect in paint.rects if rect[0] == "m1"]
    for strip in strips:
        assert any(overlap(contact, strip) == area(contact) for contact in contacts)
        assert strip in metal
    assert all(any(overlap(contact, strip) == area(contact) for strip in strips) for contact in contacts)


# Tcl writer

def test_write_tcl_writes_the_file_whole(tmp_path):
    paint = Paint()
    paint.rect("ndiff", 0, 0, 100, 60)
    paint.rect("m1", 10, 10, 42, 50)
    paint.label("A", "metal1", 10, 10, 42, 50)
    target = tmp_path / "cell.tcl"
    write_tcl(paint, "cell", target)
    lines = target.read_text().split("\n")
    assert lines[0] == "# generated by ledger_pair.layout for cell"
    assert [line for line in lines if line.startswith("r ")] == ["r ndiff 0.000 0.000 0.500 0.300",
                                                                 "r m1 0.050 0.050 0.210 0.250"]
    assert "label A c metal1" in lines
    assert lines[-2:] == ["quit -noprompt", ""]
    assert os.listdir(tmp_path) == ["cell.tcl"]


def test_write_tcl_into_missing_folder_leaves_nothing(tmp_path):
    with pytest.raises(OSError):
        write_tcl(Paint(), "cell", tmp_path / "absent" / "cell.tcl")
    assert os.listdir(tmp_path) == []


def test_write_tcl_onto_a_folder_leaves_no_temporary(tmp_path):
    (tmp_path / "cell.tcl").mkdir()
    with pytest.raises(OSError):
        write_tcl(Paint(), "cell", tmp_path / "cell.tcl")
    assert os.listdir(tmp_path) == ["cell.tcl"]


# floorplan

def test_main_writes_the_tcl(tmp_path):
    assert sa_layout.main(["lp_sa_deq", str(tmp_path)]) == 0
    assert os.listdir(tmp_path) == ["lp_sa_deq.tcl"]


def test_main_refuses_unknown_cell(tmp_path, capsys):
    assert sa_layout.main(["nocell", str(tmp_path)]) == 1
    assert "nocell" in capsys.readouterr().err
    assert os.listdir(tmp_path) == []


def test_main_refuses_missing_folder(tmp_path, capsys):
    assert sa_layout.main(["lp_sa_deq", str(tmp_path / "absent")]) == 1
    assert "absent" in capsys.readouterr().err
    assert os.listdir(tmp_path) == []


def test_build_labels_each_port_and_latch_node_once():
    paint = sa_layout.build(CELL)
    assert Counter(label[0] for label in paint.labels) == Counter(PORTS + ["SO", "SOB", "SM", "SMB"])


def test_strip_of_one_contact_is_refused():
    with pytest.raises(LayoutError, match="alternate"):
        Strip(PMOS, 100, 26, [Column("c", "VDD", "mp")])


def test_tap_strip_too_narrow_for_a_contact_is_refused():
    paint = Paint()
    narrow = 2 * rules.Cnt_c + rules.Cnt_a - 1
    with pytest.raises(LayoutError, match="holds no contact"):
        tap_strip(paint, "psd", 0, 0, 400, narrow)
    tap_strip(paint, "psd", 0, 0, 400, narrow + 1)
    assert any(rect[0] == "psc" for rect in paint.rects)


# strip floorplan

def test_floorplan_is_mirror_symmetric_but_for_the_crossings():
    paint = sa_layout.build(CELL)
    crossing = Paint()
    sa_layout.crossings(sa_layout.Pen(crossing), sa_layout.Geometry(CELL))
    rects = Counter(paint.rects) - Counter(crossing.rects)
    mirrored = Counter((layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in rects.elements())
    assert rects == mirrored
    assert crossing.rects and Counter(crossing.rects) != Counter(
        (layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in crossing.rects)


def test_crossing_labels_swap_with_the_mirror():
    paint = sa_layout.build(CELL)
    labels = {(text, (x1 + x2) // 2) for text, _, x1, _, x2, _ in paint.labels}
    for text, x in labels:
        mate = sa_layout.MIRROR.get(text, text)
        if x != 0 and text not in ("SAE", "VSS", "VDD", "PD"):
            assert (mate, -x) in labels


@pytest.mark.parametrize("name, quadrants", [("mn1", {(-1, 1), (1, -1)}), ("mn3", {(1, 1), (-1, -1)})])
def test_latch_gate_takes_the_length_of_its_device(name, quadrants):
    longer = [replace(d, l=0.31) if d.name == name else d for d in CELL.devices]
    paint = sa_layout.build(replace(CELL, devices=longer))
    length = rules.um(0.31)
    found = {((x1 > 0) - (x1 < 0), (y1 > 0) - (y1 < 0)) for layer, x1, y1, x2, y2 in paint.rects
             if layer == "poly" and x2 - x1 == length}
    assert found == quadrants


def test_floorplan_lines_give_rows_ring_and_wells():
    paint = sa_layout.build(CELL)
    lines = sa_layout.floorplan_lines(CELL, paint)
    assert lines[0].startswith("lp_sa_deq: ") and lines[0].endswith(f"{sa_layout.area_um2(paint):.1f} um2")
    assert sum("two strips" in line for line in lines) == 4
    assert any(line.strip().startswith("ring:") for line in lines)
    assert any(line.strip().startswith("well spacing:") for line in lines)


def test_conventional_latch_has_no_deq_contact():
    deq = sa_layout.build(CELL)
    conv = sa_layout.build(cells.get("lp_sa_conv"))
    pdc = lambda paint: sum(rect[0] == "pdc" for rect in paint.rects)
    # the SM contact, and the DEQ's own SO contact where it has its own diffusion
    own = 2 if len(sa_layout.Geometry(CELL).chain) > 1 else 1
    assert pdc(deq) - pdc(conv) == 2 * own


def contact_gate_gaps(cell):
    """Smallest x gap from every NMOS contact to the poly beside it."""
    paint = sa_layout.build(cell)
    polys = [rect[1:] for rect in paint.rects if rect[0] == "poly"]
    gaps = []
    for x1, y1, x2, y2 in (rect[1:] for rect in paint.rects if rect[0] == "ndc"):
        beside = [max(px1 - x2, x1 - px2) for px1, py1, px2, py2 in polys if py1 < y2 and y1 < py2]
        gaps.append(min(beside))
    return gaps


def test_latch_gates_keep_their_distance_to_the_contacts():
    assert min(contact_gate_gaps(CELL)) >= rules.Cnt_f


def test_longer_latch_gate_keeps_its_distance_to_the_contacts():
    longer = [replace(d, l=0.31) if d.name == "mn1" else d for d in CELL.devices]
    assert min(contact_gate_gaps(replace(CELL, devices=longer))) >= rules.Cnt_f
