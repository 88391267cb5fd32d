"""Wiring predicted from the floorplan and the kit's extraction values."""

from pathlib import Path

import pytest

from ledger_pair import cells, sa_layout, wiring
from ledger_pair.layout import Paint

CASES = Path(__file__).parent / "cases" / "wiring"


def test_kit_values_are_read_from_the_nominal_section():
    caps = wiring.read_caps()
    assert caps["m1"] == (35.015, 39.585)
    assert caps["poly"] == (87.433, 44.537)
    assert caps["overlap", "m2", "m1"] == 67.225


def test_excerpt_gives_the_kit_values():
    assert wiring.read_caps(CASES / "good.tech") == wiring.read_caps()


@pytest.mark.parametrize("case, words", [
    ("no_nominal.tech", "variants ()"), ("garbled.tech", "not a number"),
    ("duplicate.tech", "found 2"), ("missing.tech", "defaultperimeter allm3"), ("absent.tech", "cannot read"),
])
def test_bad_extraction_rules_are_refused(case, words):
    with pytest.raises(wiring.WiringError, match=words.replace("(", r"\(").replace(")", r"\)")):
        wiring.read_caps(CASES / case)


def lone_wire(length=200, width=40):
    paint = Paint()
    paint.rect("m1", 0, 0, length, width)
    paint.label("A", "metal1", 0, 0, 10, 10)
    return paint


def test_lone_wire_against_hand_calculation():
    # 1.0 um by 0.2 um of Metal1: 0.2 um2 x 35.015 aF/um2 + 2.4 um x 39.585 aF/um = 102.0 aF
    assert wiring.wiring_ff(lone_wire(), "A") == pytest.approx(0.1020, rel=1e-3)


def test_neighbour_adds_sidewall_capacitance():
    alone = wiring.wiring_ff(lone_wire(), "A")
    paint = lone_wire()
    paint.rect("m1", 0, 80, 200, 120)
    # 1.0 um facing at 0.2 um: 28.735 / (0.2 - 0.057) aF
    assert wiring.wiring_ff(paint, "A") - alone == pytest.approx(28.735 / 0.143 / 1000, rel=1e-3)


def test_only_the_nearest_neighbour_on_a_side_counts():
    near = lone_wire()
    near.rect("m1", 0, 80, 200, 120)
    both = lone_wire()
    both.rect("m1", 0, 80, 200, 120)
    both.rect("m1", 0, 160, 200, 200)
    assert wiring.wiring_ff(both, "A") == pytest.approx(wiring.wiring_ff(near, "A"))


def test_via_joins_the_metal_above():
    paint = lone_wire()
    paint.rect("via1", 10, 0, 50, 40)
    paint.rect("m2", 0, 0, 400, 40)
    assert [tuple(rect) for rect in wiring.net_pieces(paint, "A")["m2"]] == [(0, 0, 400, 40)]


@pytest.mark.parametrize("labels", [0, 2])
def test_label_must_be_there_once(labels):
    paint = Paint()
    paint.rect("m1", 0, 0, 100, 40)
    for _ in range(labels):
        paint.label("A", "metal1", 0, 0, 10, 10)
    with pytest.raises(wiring.WiringError, match="label A"):
        wiring.net_pieces(paint, "A")


def test_label_off_its_layer_is_refused():
    paint = Paint()
    paint.rect("m1", 0, 0, 100, 40)
    paint.label("A", "metal2", 0, 0, 10, 10)
    with pytest.raises(wiring.WiringError, match="sits on no metal2"):
        wiring.net_pieces(paint, "A")


@pytest.mark.parametrize("name", ["lp_sa_deq", "lp_sa_conv"])
def test_mirrored_nets_carry_the_same_predicted_wiring(name):
    paint = sa_layout.build(cells.get(name))
    caps = wiring.read_caps()
    for net, mate in (("SO", "SOB"), ("SM", "SMB")):
        assert wiring.wiring_ff(paint, net, caps) == pytest.approx(wiring.wiring_ff(paint, mate, caps), rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: only the nearest facing shape on a side counts, so a short "
                   "pad a little nearer than a long rail hides the rest of the rail (found on the bitline of "
                   "lp_column64, whose rail vias hide most of the VSS and VDD rails)")
def test_short_pad_does_not_hide_the_rest_of_a_long_rail():
    rail_only = lone_wire(length=2000)
    rail_only.rect("m1", 0, 140, 2000, 180)
    with_pad = lone_wire(length=2000)
    with_pad.rect("m1", 0, 140, 2000, 180)
    with_pad.rect("m1", 0, 138, 60, 182)
    # the pad adds a little sidewall over 60 of the 2000 grid units, never takes the rest away
    assert wiring.wiring_ff(with_pad, "A") >= 0.95 * wiring.wiring_ff(rail_only, "A")
