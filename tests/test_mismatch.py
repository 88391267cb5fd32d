"""Tests of the reader of the kit's mismatch constants."""

import math
import re
from pathlib import Path

import pytest

from ledger_pair.mismatch import MismatchError, read_library, sigma_factor, sigma_l, sigma_vth, sigma_w

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
COPY = CASES / "sg13g2_moslv_mismatch.lib"
APPLYING = CASES / "sg13g2_moslv_mod_mismatch.lib"

FIELDS = {"delvto_mm": "vth_v_um", "factuo_mm": "factor_um", "dw_mm": "width_um", "dl_mm": "length_um"}
SCALE = {"delvto_mm": 1.0, "factuo_mm": 1.0, "dw_mm": 1e6, "dl_mm": 1e6}


def sizing_table():
    """The kit's constants as the table of the mismatch model in doc/sizing.md gives them."""
    text = (REPO / "doc" / "sizing.md").read_text()
    section = text.split("## Mismatch model", 1)[1].split("\n## ", 1)[0]
    table = {}
    for suffix in FIELDS:
        match = re.search(rf"^\| sg13g2_lv_\*_{suffix} \| (\S+) \| (\S+) \|", section, re.M)
        assert match, f"doc/sizing.md has no row for {suffix}"
        table["sg13_lv_nmos", suffix] = float(match.group(1))
        table["sg13_lv_pmos", suffix] = float(match.group(2))
    return table


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# the kit

def test_kit_gives_the_sizing_figures():
    library = read_library()
    assert library["sg13_lv_nmos"].vth_v_um * 1e3 == pytest.approx(3.9)
    assert library["sg13_lv_pmos"].vth_v_um * 1e3 == pytest.approx(2.2)
    for (model, suffix), value in sizing_table().items():
        assert getattr(library[model], FIELDS[suffix]) == pytest.approx(value * SCALE[suffix]), (model, suffix)


def test_fixture_copies_match_the_kit():
    assert read_library(COPY) == read_library()


def test_missing_kit_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MismatchError, match="PDK_ROOT"):
        read_library()


# sigma of one device

def test_sigma_of_a_latch_nmos():
    library = read_library(COPY)
    assert sigma_vth("sg13_lv_nmos", 2.0, 0.26, library) == pytest.approx(0.0039 / math.sqrt(0.52))
    assert sigma_factor("sg13_lv_nmos", 2.0, 0.26, library) == pytest.approx(0.005 / math.sqrt(0.52))
    assert sigma_w("sg13_lv_nmos", library) == pytest.approx(0.004)
    assert sigma_l("sg13_lv_nmos", library) == pytest.approx(0.002)


def test_sigma_of_a_pmos_of_unit_area():
    library = read_library(COPY)
    assert sigma_vth("sg13_lv_pmos", 0.5, 2.0, library) == pytest.approx(0.0022)
    assert sigma_factor("sg13_lv_pmos", 2.0, 0.5, library) == pytest.approx(0.0033)


def test_unknown_model_is_refused():
    with pytest.raises(MismatchError, match="nokit_nmos"):
        sigma_vth("nokit_nmos", 1.0, 0.13, read_library(COPY))


@pytest.mark.parametrize("w_um, l_um, name", [(0.0, 0.13, "width"), (1.0, -0.13, "length"),
                                               (math.inf, 0.13, "width"), (1.0, "0.13", "length")])
def test_size_that_is_not_positive_is_refused(w_um, l_um, name):
    with pytest.raises(MismatchError, match=f"sg13_lv_nmos: {name}"):
        sigma_vth("sg13_lv_nmos", w_um, l_um, read_library(COPY))


# broken libraries

def test_missing_parameter_is_refused():
    with pytest.raises(MismatchError, match="missing_parameter.lib has no parameter sg13g2_lv_pmos_factuo_mm"):
        read_library(CASES / "missing_parameter.lib")


def test_garbled_value_is_refused():
    with pytest.raises(MismatchError, match="garbled_value.lib:21: sg13g2_lv_nmos_delvto_mm = '0.00x39'"):
        read_library(CASES / "garbled_value.lib")


def test_changed_applying_expression_is_refused():
    with pytest.raises(MismatchError, match="changed_expression.lib:177: sg13_lv_pmos applies delvto"):
        read_library(COPY, CASES / "changed_expression.lib")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MismatchError, match="no mismatch file .*nokit.lib"):
        read_library(tmp_path / "nokit.lib", APPLYING)
    with pytest.raises(MismatchError, match=f"no mismatch file {tmp_path}/sg13g2_moslv_mod_mismatch.lib"):
        read_library(tmp_path / "sg13g2_moslv_mismatch.lib")


def test_second_definition_is_refused(tmp_path):
    last = ".param sg13g2_lv_pmos_dl_mm      = 2e-9"
    path = variant(tmp_path, COPY, last, last + "\n.param sg13g2_lv_pmos_dl_mm = 3e-9")
    with pytest.raises(MismatchError, match="defines sg13g2_lv_pmos_dl_mm a second time"):
        read_library(path, APPLYING)


def test_zero_sigma_is_refused(tmp_path):
    path = variant(tmp_path, COPY, "sg13g2_lv_pmos_dw_mm      = 4e-9", "sg13g2_lv_pmos_dw_mm      = 0")
    with pytest.raises(MismatchError, match="sg13g2_lv_pmos_dw_mm = '0' is not a positive number"):
        read_library(path, APPLYING)


def test_width_term_without_its_constant_is_refused(tmp_path):
    path = variant(tmp_path, APPLYING, "w='agauss(w, sg13g2_lv_nmos_dw_mm,", "w='agauss(w, 0,")
    with pytest.raises(MismatchError, match="sg13_lv_nmos applies w as"):
        read_library(COPY, path)


def test_default_without_mismatch_is_refused(tmp_path):
    path = variant(tmp_path, APPLYING, "m=1 mm_ok=1", "m=1 mm_ok=0")
    with pytest.raises(MismatchError, match="does not default to mm_ok=1"):
        read_library(COPY, path)


def test_missing_subcircuit_is_refused(tmp_path):
    path = variant(tmp_path, APPLYING, ".subckt sg13_lv_pmos d g s b", ".subckt sg13_lv_pmos_old d g s b")
    with pytest.raises(MismatchError, match="no subcircuit sg13_lv_pmos"):
        read_library(COPY, path)
