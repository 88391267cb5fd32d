"""The referral run of doc/runs/referral: its netlist step, its log reading and its factor."""

import importlib.util
from pathlib import Path

import pytest

from ledger_pair import sizing
from ledger_pair.circuit import NMOS, PMOS

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "runs" / "referral" / "referral.py"
spec = importlib.util.spec_from_file_location("referral", SCRIPT)
referral = importlib.util.module_from_spec(spec)
spec.loader.exec_module(referral)

NETLIST = """.subckt lp_sa_deq BL BLB SAE PD Q QB VDD VSS
Xmn4 SM SAE VSS VSS sg13_lv_nmos w=2u l=0.2u ng=4
Xmp4a SM SAE SO VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
"""


def test_nmos_step_lowers_its_gate():
    text = referral.stepped(NETLIST, "mn4", "SAE", NMOS)
    assert "Xmn4 SM SAE_STEP VSS VSS" in text and "Vstep_mn4 SAE_STEP SAE -0.02" in text
    assert "Xmp4a SM SAE SO VDD" in text


def test_pmos_step_raises_its_gate():
    assert "Vstep_mp4a SAE_STEP SAE 0.02" in referral.stepped(NETLIST, "mp4a", "SAE", PMOS)


@pytest.mark.parametrize("device, gate", [("mn9", "SAE"), ("mn4", "PD")])
def test_missing_device_or_wrong_gate_is_refused(device, gate):
    with pytest.raises(referral.ReferralError):
        referral.stepped(NETLIST, device, gate, NMOS)


@pytest.mark.parametrize("text", ["", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = 1.2x\n"])
def test_missing_or_garbled_offset_is_refused(text):
    with pytest.raises(referral.ReferralError):
        referral.read_offset(text)


def test_offset_is_read_once():
    assert referral.read_offset("conv_offset_mv = 3\noffset_mv = -7.9418\n") == -7.9418


def test_footer_factor_by_hand():
    kit = sizing.Kit()
    groups = dict(sizing.START)
    vth = kit.at(NMOS, "tt", groups["footer"]).vth
    # 8 mV for a 20 mV step on a saturated footer: 8 mV / (2 x 20 mV / (1.2 V - Vth))
    assert referral.factor(-8.0, "footer", NMOS, groups, kit) == pytest.approx(8e-3 * (1.2 - vth) / 0.04)
    assert referral.factor(8.0, "footer", NMOS, groups, kit) == referral.factor(-8.0, "footer", NMOS, groups, kit)


def test_module_takes_the_measured_factors():
    assert (sizing.FOOTER_REFERRAL, sizing.DEQ_REFERRAL, sizing.PASS_REFERRAL) == (0.174, 0.0118, 0.0049)
