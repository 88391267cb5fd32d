"""Tests of the square-law fit and its reader."""

import math
import threading
import time
from pathlib import Path

import pytest

from ledger_pair import square_law
from ledger_pair.square_law import (COMMAND, CORNERS, FIGURES, FINGER_COUNTS, FINGERS_UM, LENGTHS_UM, MODELS, RAW,
                                    RUNS_AT_ONCE, Corner, SquareLawError, load, main, read_log,
                                    square_law as fit_line)

CASES = Path(__file__).resolve().parent / "cases" / "square_law"
SMALL = CASES / "small.toml"


def variant(tmp_path, old, new, count=1):
    """small.toml with every copy of one piece of text replaced."""
    text = SMALL.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


# fit formula

def test_line_through_two_currents():
    # Id = beta / 2 (Vgs - Vth)^2 with Vth = 0.4 V, beta = 2 mA/V2 at 1.2 V
    vth, beta = fit_line(1e-3 * 0.2 ** 2, 1e-3 * 0.8 ** 2, 1.2)
    assert vth == pytest.approx(0.4, abs=1e-12)
    assert beta == pytest.approx(2e-3, rel=1e-12)

    # Vth = 0.35 V, beta = 0.5 mA/V2 at 1.08 V
    vth, beta = fit_line(0.25e-3 * 0.19 ** 2, 0.25e-3 * 0.73 ** 2, 1.08)
    assert vth == pytest.approx(0.35, abs=1e-12)
    assert beta == pytest.approx(0.5e-3, rel=1e-12)


@pytest.mark.parametrize("id_half, id_vdd", [(4e-4, 4e-4), (5e-4, 4e-4), (0.0, 4e-4), (-1e-6, 4e-4)])
def test_line_refuses_currents_that_do_not_rise(id_half, id_vdd):
    with pytest.raises(SquareLawError, match="cannot fit"):
        fit_line(id_half, id_vdd, 1.2)


# reader

def test_interpolation_between_two_lengths():
    data = load(SMALL)
    middle = data.at("sg13_lv_nmos", "tt", 0.195)
    assert middle.vth == pytest.approx(0.35)
    assert middle.beta == pytest.approx(1.0e-3)
    assert middle.ron == pytest.approx(880.0)
    assert middle.cg_on == pytest.approx(2.8e-15)

    quarter = data.at("sg13_lv_pmos", "tt", 0.13 + 0.13 / 4)
    assert quarter.vth == pytest.approx(0.36 - 0.02 / 4)
    assert quarter.beta == pytest.approx(0.6e-3 - 0.3e-3 / 4)


def test_bilinear_between_two_finger_widths_and_two_lengths():
    # vth 0.44 and 0.32 V at 0.5 um fingers, 0.40 and 0.30 V at 1 um, for L = 0.13 and 0.26 um
    data = load(SMALL)
    centre = data.at("sg13_lv_nmos", "tt", 0.195, finger_um=0.75)
    assert centre.vth == pytest.approx((0.44 + 0.32 + 0.40 + 0.30) / 4)
    assert centre.ron == pytest.approx((800.0 + 1100.0 + 730.0 + 1030.0) / 4)
    assert centre.cg_on == pytest.approx((2.2e-15 + 3.8e-15 + 2.0e-15 + 3.6e-15) / 4)

    near_short_narrow = data.at("sg13_lv_nmos", "tt", 0.1625, finger_um=0.625)
    assert near_short_narrow.vth == pytest.approx(0.5625 * 0.44 + 0.1875 * 0.32 + 0.1875 * 0.40 + 0.0625 * 0.30)
    near_long_wide = data.at("sg13_lv_nmos", "tt", 0.2275, finger_um=0.875)
    assert near_long_wide.vth == pytest.approx(0.0625 * 0.44 + 0.1875 * 0.32 + 0.1875 * 0.40 + 0.5625 * 0.30)

    # on a fitted finger width or length it is linear in the other
    assert data.at("sg13_lv_nmos", "tt", 0.195, finger_um=0.5).vth == pytest.approx(0.38)
    assert data.at("sg13_lv_nmos", "tt", 0.13, finger_um=0.75).vth == pytest.approx(0.42)
    assert data.at("sg13_lv_nmos", "tt", 0.13, finger_um=0.75).beta == pytest.approx(1.1e-3)


def test_fitted_points_give_their_rows():
    data = load(SMALL)
    assert data.at("sg13_lv_nmos", "tt", 0.13).vth == 0.40
    assert data.at("sg13_lv_nmos", "tt", 0.26).vth == 0.30
    assert data.at("sg13_lv_nmos", "tt", 0.26, finger_um=0.5).vth == 0.32
    assert data.at("sg13_lv_nmos", "tt", 0.13, ng=2).cg_on == 1.8e-15
    assert data.at("sg13_lv_nmos", "tt", 0.26, 1.0, 2).cd_zero == 0.75e-15
    assert data.lengths_um("sg13_lv_pmos", "tt") == (0.13, 0.26)
    assert data.fingers_um("sg13_lv_nmos", "tt") == (0.5, 1.0)
    assert data.fingers_um("sg13_lv_nmos", "tt", ng=2) == (1.0,)
    assert data.finger_counts("sg13_lv_nmos", "tt") == (1, 2)
    assert data.finger_counts("sg13_lv_pmos", "tt") == (1,)


@pytest.mark.parametrize("length", [0.1299, 0.2601, -0.2, math.nan])
@pytest.mark.parametrize("finger", [0.5, 1.0])
def test_length_outside_the_fit_is_refused(length, finger):
    with pytest.raises(SquareLawError, match="^length .* of sg13_lv_nmos at tt"):
        load(SMALL).at("sg13_lv_nmos", "tt", length, finger_um=finger)


@pytest.mark.parametrize("finger", [0.4999, 1.0001, -0.5, math.nan, "0.5", None])
def test_finger_width_outside_the_fit_is_refused(finger):
    with pytest.raises(SquareLawError, match="^finger width .* of sg13_lv_nmos at tt"):
        load(SMALL).at("sg13_lv_nmos", "tt", 0.13, finger_um=finger)


def test_finger_width_of_a_single_column_grid_is_refused():
    # ng = 2 is only fitted at 1 um fingers in the fixture
    with pytest.raises(SquareLawError, match="finger width 0.5 um of sg13_lv_nmos at tt, ng = 2 lies outside"):
        load(SMALL).at("sg13_lv_nmos", "tt", 0.13, finger_um=0.5, ng=2)


@pytest.mark.parametrize("model, ng", [("sg13_lv_nmos", 3), ("sg13_lv_nmos", 4), ("sg13_lv_nmos", 0),
                                       ("sg13_lv_nmos", 2.0), ("sg13_lv_nmos", True), ("sg13_lv_pmos", 2)])
def test_finger_count_outside_the_fit_is_refused(model, ng):
    with pytest.raises(SquareLawError, match=f"^ng = {ng!r} of {model} at tt is not fitted"):
        load(SMALL).at(model, "tt", 0.13, ng=ng)


def test_unknown_model_is_refused():
    with pytest.raises(SquareLawError, match="model 'nokit_nmos'"):
        load(SMALL).at("nokit_nmos", "tt", 0.13)


@pytest.mark.parametrize("corner", ["ss_1v08_125", "nokit_tt"])
def test_corner_outside_the_file_is_refused(corner):
    with pytest.raises(SquareLawError, match=f"corner '{corner}' of sg13_lv_nmos"):
        load(SMALL).at("sg13_lv_nmos", corner, 0.13)


def test_garbled_file_is_refused():
    with pytest.raises(SquareLawError, match="cannot read .*garbled.toml"):
        load(CASES / "garbled.toml")


def test_missing_figure_is_refused():
    with pytest.raises(SquareLawError, match="sg13_lv_nmos at tt .*L = 0.26 um has no cd_zero"):
        load(CASES / "missing_figure.toml")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SquareLawError, match="no square-law data file .*none.toml"):
        load(tmp_path / "none.toml")


def test_text_for_a_figure_is_refused(tmp_path):
    path = variant(tmp_path, "ron = 800.0", 'ron = "800"')
    with pytest.raises(SquareLawError, match="ron = '800', which is not a finite number"):
        load(path)


def test_edited_vth_is_refused(tmp_path):
    path = variant(tmp_path, "ng = 1\nfinger_um = 1\nlength_um = 0.26\nvth = 0.30",
                   "ng = 1\nfinger_um = 1\nlength_um = 0.26\nvth = 0.31")
    with pytest.raises(SquareLawError, match="ng = 1, 1 um fingers, L = 0.26 um: vth = 0.31 V .* do not follow"):
        load(path)


def test_model_outside_the_kit_is_refused(tmp_path):
    path = variant(tmp_path, "[[figures.sg13_lv_pmos.tt]]", "[[figures.nokit_pmos.tt]]", count=2)
    with pytest.raises(SquareLawError, match="nokit_pmos"):
        load(path)


def test_corner_of_another_supply_is_refused(tmp_path):
    path = variant(tmp_path, "vdd = 1.2", "vdd = 1.1")
    with pytest.raises(SquareLawError, match="corner tt .* regenerate"):
        load(path)


@pytest.mark.parametrize("old, new", [
    ("finger_um = 0.5\nlength_um = 0.26", "finger_um = 0.5\nlength_um = 0.13"),
    ("finger_um = 0.5\nlength_um = 0.13", "finger_um = 0.5\nlength_um = 0.27"),
    ("ng = 2\nfinger_um = 1\nlength_um = 0.13", "ng = 1\nfinger_um = 1\nlength_um = 0.13"),
])
def test_rows_out_of_order_are_refused(tmp_path, old, new):
    with pytest.raises(SquareLawError, match="do not rise in ng, finger width and length"):
        load(variant(tmp_path, old, new))


def test_hole_in_the_grid_is_refused(tmp_path):
    path = variant(tmp_path, "finger_um = 0.5\nlength_um = 0.26", "finger_um = 0.75\nlength_um = 0.26")
    with pytest.raises(SquareLawError, match="ng = 1 has no row for 0.5 um fingers at L = 0.26 um"):
        load(path)


@pytest.mark.parametrize("old, new, message", [
    ("ng = 2\nfinger_um = 1\nlength_um = 0.13", "finger_um = 1\nlength_um = 0.13", "no whole ng"),
    ("ng = 2\nfinger_um = 1\nlength_um = 0.13", 'ng = "2"\nfinger_um = 1\nlength_um = 0.13', "no whole ng"),
    ("ng = 2\nfinger_um = 1\nlength_um = 0.13", "ng = 0\nfinger_um = 1\nlength_um = 0.13", "no whole ng"),
    ("ng = 1\nfinger_um = 0.5\nlength_um = 0.13", "ng = 1\nlength_um = 0.13", "no positive finger_um"),
    ("ng = 1\nfinger_um = 0.5\nlength_um = 0.13", "ng = 1\nfinger_um = 0\nlength_um = 0.13", "no positive finger_um"),
    ("ng = 1\nfinger_um = 0.5\nlength_um = 0.13", "ng = 1\nfinger_um = 0.5", "no positive length_um"),
])
def test_row_without_its_size_is_refused(tmp_path, old, new, message):
    with pytest.raises(SquareLawError, match=f"sg13_lv_nmos at tt in .* has a row with {message}"):
        load(variant(tmp_path, old, new))


# output of a run

def test_log_with_every_figure_is_read():
    assert read_log("Note: op\nn130_id_half = 2.5e-05\nn130_id_vdd = 4.0e-04\n", ["n130_id_half", "n130_id_vdd"],
                    "run") == {"n130_id_half": 2.5e-05, "n130_id_vdd": 4.0e-04}


@pytest.mark.parametrize("log, message", [
    ("n130_id_half = 2.5e-05\n", "printed no n130_id_vdd"),
    ("n130_id_half = 2.5e-05\nn130_id_vdd = nan\n", "n130_id_vdd = nan"),
    ("n130_id_half = 2.5e-05\nn130_id_vdd = 4e-4x\n", "not a number"),
    ("n130_id_half = 2.5e-05\nn130_id_half = 2.5e-05\nn130_id_vdd = 4e-4\n", "printed n130_id_half twice"),
    ("n130_id_half = 2.5e-05\nn130_id_vdd = 4e-4\nn130_cg_on = 1e-15\n", "unexpected figure n130_cg_on"),
    ("Error: no such vector n130\nn130_id_half = 2.5e-05\nn130_id_vdd = 4e-4\n", "Error: no such vector"),
])
def test_bad_log_is_refused(log, message):
    with pytest.raises(SquareLawError, match=message):
        read_log(log, ["n130_id_half", "n130_id_vdd"], "run")


@pytest.mark.parametrize("arguments, message", [
    ({"lengths_um": (0.26, 0.13)}, "lengths .* must be positive and rising"),
    ({"lengths_um": ()}, "lengths .* must be positive and rising"),
    ({"fingers_um": (0.3, 0.3)}, "finger widths .* must be positive and rising"),
    ({"fingers_um": (0.0, 0.3)}, "finger widths .* must be positive and rising"),
    ({"fingers_um": ("0.3",)}, "finger widths .* must be positive and rising"),
    ({"fingers_um": (0.3005,)}, "0.3005 um, which is not a whole number of nm"),
    ({"finger_counts": (0, 1)}, "finger counts .* whole numbers from 1 up and rising"),
    ({"finger_counts": (2, 1)}, "finger counts .* whole numbers from 1 up and rising"),
    ({"finger_counts": (1.0,)}, "finger counts .* whole numbers from 1 up and rising"),
    ({"corners": ("nokit_tt",)}, "unknown corner nokit_tt"),
    ({"corners": ()}, "no corner to fit"),
])
def test_bad_fit_request_is_refused_before_any_run(tmp_path, monkeypatch, arguments, message):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SquareLawError, match=message):
        square_law.fit(workdir=tmp_path / "runs", **arguments)
    assert not (tmp_path / "runs").exists()


def test_fit_runs_at_most_three_decks_at_once(tmp_path, monkeypatch):
    lock = threading.Lock()
    running, peak, decks = [0], [0], []

    def fake_run(corner_name, devices, folder, ngspice_dir):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
            decks.append(folder)
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return {f"{device.tag}_{name}": 2e-5 if name == "id_half" else 4e-4 for device in devices for name in RAW}

    monkeypatch.setattr(square_law, "kit", lambda: tmp_path)
    monkeypatch.setattr(square_law, "run_deck", fake_run)
    result = square_law.fit(workdir=tmp_path / "runs")
    assert RUNS_AT_ONCE == 3
    assert peak[0] <= RUNS_AT_ONCE
    assert len(decks) == len(set(decks)) == len(CORNERS) * len(MODELS)
    assert len(result.rows["sg13_lv_pmos", "tt"]) == len(FINGER_COUNTS) * len(FINGERS_UM) * len(LENGTHS_UM)


def test_missing_kit_writes_nothing(tmp_path, monkeypatch, capsys):
    output = tmp_path / "square_law.toml"
    output.write_text("kept\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["fit", str(output)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert output.read_text() == "kept\n"


def test_ngspice_error_writes_nothing(tmp_path, monkeypatch, capsys):
    # one device of each model keeps the decks of the other corners short
    monkeypatch.setattr(square_law, "LENGTHS_UM", (0.13,))
    monkeypatch.setattr(square_law, "FINGERS_UM", (1.0,))
    monkeypatch.setattr(square_law, "FINGER_COUNTS", (1,))
    output = tmp_path / "square_law.toml"
    monkeypatch.setitem(CORNERS, "ss_1v08_m55", Corner("mos_nokit", 1.08, -55))
    assert main(["fit", str(output), "--workdir", str(tmp_path / "runs")]) == 2
    assert "mos_nokit" in capsys.readouterr().err
    assert not output.exists()
    assert list(tmp_path.iterdir()) == [tmp_path / "runs"]


# the committed data

def test_data_file_covers_the_whole_fit():
    data = load()
    assert square_law.DATA.read_text().splitlines()[0] == f"# Generated by `{COMMAND}`. Do not edit by hand."
    assert data.models == MODELS
    assert tuple(data.corners) == tuple(CORNERS)
    assert FINGER_COUNTS == (1, 2, 4)
    for model in MODELS:
        for corner in CORNERS:
            assert data.finger_counts(model, corner) == FINGER_COUNTS
            for ng in FINGER_COUNTS:
                assert data.fingers_um(model, corner, ng) == FINGERS_UM
                assert data.lengths_um(model, corner, ng) == LENGTHS_UM


@pytest.mark.parametrize("finger, ng, message", [(0.2999, 1, "^finger width"), (1.0001, 2, "^finger width"),
                                                 (0.3, 3, "^ng = 3"), (0.3, 6, "^ng = 6")])
def test_data_file_refuses_what_it_does_not_hold(finger, ng, message):
    data = load()
    data.at("sg13_lv_pmos", "ss_1v08_m55", 0.4, 0.3, 4)
    with pytest.raises(SquareLawError, match=message):
        data.at("sg13_lv_pmos", "ss_1v08_m55", 0.4, finger, ng)


def test_fit_agrees_with_the_data_file(tmp_path):
    lengths, fingers = (0.13, 0.26), (0.3, 0.75)
    result = square_law.fit(corners=("tt",), lengths_um=lengths, fingers_um=fingers, finger_counts=FINGER_COUNTS,
                            workdir=tmp_path)
    data = load()
    for model in MODELS:
        assert (tmp_path / "tt" / model / ".spiceinit").read_text().endswith("set num_threads=1\n")
        rows = result.rows[model, "tt"]
        assert len(rows) == len(FINGER_COUNTS) * len(fingers) * len(lengths)
        for (ng, finger, length), fitted in rows.items():
            stored = data.at(model, "tt", length, finger, ng)
            for name in FIGURES:
                assert getattr(fitted, name) == pytest.approx(getattr(stored, name), rel=0.01), \
                    (model, ng, finger, length, name)
