"""Tests of the precharge restore runs: measurement, hand estimate, choice of width and comparison."""

import importlib.util
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ledger_pair.cells import read_record

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "doc" / "runs" / "precharge" / "precharge.py"
spec = importlib.util.spec_from_file_location("precharge", SCRIPT)
precharge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(precharge)

VDD = 1.08
TAU_PS = 60.0
PCB_FALL_PS = 100.0


def write_run(folder, corner="ss_1v08_m55", kind="read", width=1.0, cbl=30.0, start=VDD - 0.4):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.toml").write_text(f'corner = "{corner}"\nkind = "{kind}"\nwidth_um = {width}\ncbl_ff = {cbl}\n'
                                     f"vdd = {VDD}\nstart_v = {start}\n")
    return folder


def wave_text(swing=0.4, tau_ps=TAU_PS, end_ps=1000.0, vdd=VDD, names=("time", "v(bl)", "v(blb)", "v(pcb)", "v(vdd)"),
              fall_ps=PCB_FALL_PS):
    """The linear restore of the hand estimate, from PCB at VDD/2 on."""
    lines = [" ".join(names)]
    for step in range(int(end_ps) + 1):
        t = float(step)
        pcb = vdd if t < fall_ps - 5 else max(0.0, vdd * (1 - (t - fall_ps + 5) / 10))
        after = max(0.0, t - fall_ps)
        common = swing / 2 * math.exp(-after / tau_ps)
        difference = swing / 2 * math.exp(-3 * after / tau_ps)
        values = {"time": t * 1e-12, "v(bl)": vdd - common - difference, "v(blb)": vdd - common + difference,
                  "v(pcb)": pcb, "v(vdd)": vdd}
        lines.append(" ".join(f"{values[name]:.10e}" for name in names))
    return "\n".join(lines) + "\n"


def level_ps(swing, tau_ps):
    low, high = 0.0, 50 * tau_ps
    for _ in range(100):
        middle = (low + high) / 2
        deficit = swing / 2 * (math.exp(-middle / tau_ps) + math.exp(-3 * middle / tau_ps))
        low, high = (middle, high) if deficit > precharge.LEVEL_V else (low, middle)
    return high


@pytest.fixture
def run(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "wave.txt").write_text(wave_text())
    return folder


# measurement

def test_measure_follows_the_waveform(run):
    figures = precharge.measure(run)
    assert figures["level_ps"] == pytest.approx(level_ps(0.4, TAU_PS), abs=0.5)
    assert figures["equal_ps"] == pytest.approx(TAU_PS / 3 * math.log(0.4 / precharge.EQUAL_V), abs=0.5)
    assert figures["restore_ps"] == max(figures["level_ps"], figures["equal_ps"])
    assert figures["swing_mv"] == pytest.approx(400, abs=1)


def test_pair_order_does_not_matter(run):
    swapped = precharge.measure(run, pair=("v(blb)", "v(bl)"))
    assert swapped["restore_ps"] == pytest.approx(precharge.measure(run)["restore_ps"])


def test_overshoot_above_vdd_counts(run):
    lines = wave_text().splitlines()
    late = [line.split() for line in lines[601:611]]
    for fields in late:
        fields[2] = f"{VDD + 0.006:.10e}"
        fields[1] = f"{VDD + 0.006:.10e}"
    (run / "wave.txt").write_text("\n".join(lines[:601] + [" ".join(fields) for fields in late] + lines[611:]) + "\n")
    assert precharge.measure(run)["level_ps"] == pytest.approx(510, abs=1)


def test_not_settled_at_the_end_fails(run):
    # 0.4 V / 2 at 4.2 tau after the fall leaves 6 mV, just past the 5 mV level
    end = PCB_FALL_PS + TAU_PS * math.log(0.2 / 0.006)
    (run / "wave.txt").write_text(wave_text(end_ps=end))
    with pytest.raises(precharge.PrechargeError, match="still .* at the end of the run"):
        precharge.measure(run)


def test_settled_just_inside_the_end_passes(run):
    end = PCB_FALL_PS + TAU_PS * math.log(0.2 / 0.0045) + 1
    (run / "wave.txt").write_text(wave_text(end_ps=end, tau_ps=TAU_PS))
    assert precharge.measure(run)["level_ps"] < end - PCB_FALL_PS


def test_nothing_to_restore_fails(tmp_path):
    folder = write_run(tmp_path / "run", start=VDD - 0.003)
    (folder / "wave.txt").write_text(wave_text(swing=0.003))
    with pytest.raises(precharge.PrechargeError, match="restored nothing"):
        precharge.measure(folder)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("v(blb)", "v(blx)"), "no vector v(blb)"),
    (lambda text: text.replace("e-01", "e-O1", 1), "not a number"),
    (lambda text: "\n".join(line.rsplit(" ", 1)[0] if k == 5 else line for k, line in
                            enumerate(text.splitlines())), "4 fields, expected 5"),
    (lambda text: text.splitlines()[0] + "\n", "fewer than 10 time points"),
    (lambda text: "", "empty"),
])
def test_garbled_waveform_fails(run, change, words):
    (run / "wave.txt").write_text(change(wave_text()))
    with pytest.raises(precharge.PrechargeError, match=words.replace("(", r"\(").replace(")", r"\)")):
        precharge.measure(run)


def test_missing_waveform_fails(run):
    (run / "wave.txt").unlink()
    with pytest.raises(precharge.PrechargeError, match="cannot read the waveform"):
        precharge.measure(run)


def test_pcb_that_never_falls_fails(run):
    (run / "wave.txt").write_text(wave_text(fall_ps=5000))
    with pytest.raises(precharge.PrechargeError, match="PCB does not start high"):
        precharge.measure(run)


def test_wrong_start_or_supply_fails(tmp_path):
    folder = write_run(tmp_path / "start", start=VDD - 0.3)
    (folder / "wave.txt").write_text(wave_text())
    with pytest.raises(precharge.PrechargeError, match="expected 0.78 V"):
        precharge.measure(folder)
    folder = write_run(tmp_path / "supply")
    (folder / "wave.txt").write_text(wave_text(vdd=1.2))
    with pytest.raises(precharge.PrechargeError, match="VDD is not held"):
        precharge.measure(folder)


# hand estimate

def test_hand_follows_its_formula():
    figures = precharge.hand("ss_1v08_m55", 1.0, 30.0, 0.4)
    tau = figures["tau_ps"]
    assert tau == pytest.approx(figures["r_kohm"] * figures["c_ff"])
    assert figures["equal_ps"] == pytest.approx(tau / 3 * math.log(0.4 / precharge.EQUAL_V))
    assert figures["level_ps"] == pytest.approx(level_ps(0.4, tau), rel=1e-6)


def test_wider_restores_faster_and_slow_corner_is_slower():
    narrow, wide = (precharge.hand("ss_1v08_m55", width, 30.0, 0.4)["restore_ps"] for width in (1.0, 1.5))
    assert wide < narrow
    assert precharge.hand("tt", 1.0, 30.0, 0.4)["restore_ps"] < narrow


def test_hand_refuses_a_swing_inside_the_target():
    with pytest.raises(precharge.PrechargeError, match="nothing to restore"):
        precharge.hand("tt", 1.0, 30.0, precharge.LEVEL_V)


# choice of width

def rows_of(times):
    return [(width, None, {"restore_ps": restore}, None) for width, restore in times]


def test_choose_takes_the_narrowest_width_that_meets_the_sweep_target():
    rows = rows_of([(1.0, 300.0), (1.1, 245.0), (1.2, 240.0)])
    assert precharge.choose(rows)[0] == 1.1
    assert precharge.choose(rows_of([(1.0, 245.1), (1.1, 270.0), (1.2, 244.0)]))[0] == 1.2
    # 2% of the 250 ps budget is kept for the extracted column
    assert precharge.choose(rows_of([(1.0, 300.0), (1.1, 249.0), (1.2, 244.9)]))[0] == 1.2


def test_choose_refuses_an_unbracketed_or_failed_sweep():
    with pytest.raises(precharge.PrechargeError, match="does not bracket"):
        precharge.choose(rows_of([(1.0, 244.0), (1.1, 240.0)]))
    with pytest.raises(precharge.PrechargeError, match="no swept width"):
        precharge.choose(rows_of([(1.0, 260.0), (1.1, 245.1)]))


def test_sweep_rows_are_sorted_by_width_and_refuse_mixed_runs(tmp_path):
    for name, width in (("b", 1.2), ("a", 1.3), ("c", 1.1)):
        (write_run(tmp_path / "sweep" / name, width=width) / "wave.txt").write_text(wave_text())
    rows, cbl = precharge.sweep_rows(tmp_path / "sweep")
    assert [row[0] for row in rows] == [1.1, 1.2, 1.3]
    assert cbl == 30.0
    (write_run(tmp_path / "sweep" / "d", width=1.4, cbl=40.0) / "wave.txt").write_text(wave_text())
    with pytest.raises(precharge.PrechargeError, match="differ in bitline capacitance"):
        precharge.sweep_rows(tmp_path / "sweep")
    shutil.rmtree(tmp_path / "sweep" / "d")
    (write_run(tmp_path / "sweep" / "e", corner="tt", width=1.5) / "wave.txt").write_text(wave_text())
    with pytest.raises(precharge.PrechargeError, match="read runs at ss_1v08_m55"):
        precharge.sweep_rows(tmp_path / "sweep")


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(precharge.PrechargeError, match="no sweep runs"):
        precharge.sweep_rows(tmp_path / "absent")


def test_record_round_trip(tmp_path):
    path = tmp_path / "lp_bl_precharge.toml"
    precharge.write_record(path, precharge.record_text(1.45, 246.3, 30.0))
    assert path.read_text().startswith("# Chosen by `make -C doc/runs/precharge choose`")
    assert read_record(path) == {name: (1.45, 0.13, 1) for name in precharge.DEVICES}
    assert precharge.record_width(path) == pytest.approx(1.45)
    with pytest.raises(precharge.PrechargeError, match="no folder"):
        precharge.write_record(tmp_path / "absent" / "record.toml", "x")


@pytest.mark.parametrize("devices, words", [
    ('mprl = {w = 1.2, l = 0.13, ng = 1}\nmprr = {w = 1.2, l = 0.13, ng = 1}\n', "exactly mprl, mprr, mpeq"),
    ('mprl = {w = 1.2, l = 0.13, ng = 1}\nmprr = {w = 1.2, l = 0.13, ng = 1}\n'
     'mpeq = {w = 1.25, l = 0.13, ng = 1}\n', "share one size"),
    ('mprl = {w = 1.2, l = 0.13, ng = 2}\nmprr = {w = 1.2, l = 0.13, ng = 2}\n'
     'mpeq = {w = 1.2, l = 0.13, ng = 2}\n', "one finger"),
    ('mprl = {w = 3.005, l = 0.13, ng = 1}\nmprr = {w = 3.005, l = 0.13, ng = 1}\n'
     'mpeq = {w = 3.005, l = 0.13, ng = 1}\n', "outside 0.15 to 3 um"),
    ('mprl = {w = 1.2, l = 0.13}\n', "needs numbers w, l"),
])
def test_bad_record_is_refused(tmp_path, devices, words):
    path = tmp_path / "record.toml"
    path.write_text('cell = "lp_bl_precharge"\n\n[devices]\n' + devices)
    with pytest.raises(precharge.PrechargeError, match=words):
        precharge.record_width(path)


@pytest.mark.parametrize("width, good", [(3.0, True), (3.005, False), (0.15, True), (0.145, False),
                                         (1.2345, False)])
def test_width_limits(width, good):
    if good:
        assert precharge.checked_width(width, "test") == pytest.approx(width)
    else:
        with pytest.raises(precharge.PrechargeError):
            precharge.checked_width(width, "test")


# run folders

def test_prepare_refuses_bad_input_and_writes_nothing(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for arguments, words in (
        (dict(corner="ss_1v08_m55", kind="read", cbl_ff=30.0, width_um=3.005), "outside"),
        (dict(corner="ff_1v32_m55", kind="read", cbl_ff=30.0, width_um=1.0), "unknown corner"),
        (dict(corner="tt", kind="read", cbl_ff=0.0, width_um=1.0), "not a positive number"),
        (dict(corner="tt", kind="amp", cbl_ff=30.0, width_um=1.0), "needs the netlist"),
        (dict(corner="tt", kind="amp", cbl_ff=30.0, width_um=1.0, amp_netlist=tmp_path / "absent.spice"),
         "cannot read"),
        (dict(corner="tt", kind="read", cbl_ff=30.0, record=tmp_path / "absent.toml"), "absent.toml"),
    ):
        with pytest.raises(precharge.PrechargeError, match=words):
            precharge.prepare(tmp_path / "run", **arguments)
        assert not (tmp_path / "run").exists()


def test_prepare_writes_the_sizes_and_the_start(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = precharge.prepare(tmp_path / "run", "tt", "write", 30.0, width_um=1.45)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    text = (folder / "run.inc").read_text()
    assert text.count("sg13_lv_pmos w=1.45u l=0.13u ng=1") == 3
    assert "blstart=0" in text
    run = precharge.read_run(folder)
    assert (run["vdd"], run["start_v"], run["width_um"]) == (1.2, 0.0, 1.45)


def test_compare_judges_budget_and_ratio(tmp_path, monkeypatch):
    record = tmp_path / "record.toml"
    precharge.write_record(record, precharge.record_text(1.45, 246.3, 30.0))
    for name in precharge.JUDGED + precharge.SHOWN:
        corner = name.split(".", 1)[1]
        kind = {"restore": "read"}.get(name.split(".")[0], name.split(".")[0])
        write_run(tmp_path / name, corner=corner, kind=kind, width=1.45)
    times = {}
    monkeypatch.setattr(precharge, "hand", lambda corner, *rest: {"restore_ps": 200.0})
    monkeypatch.setattr(precharge, "measure", lambda folder, pair=None: {
        "restore_ps": times.get(Path(folder).name, 220.0), "level_ps": 0, "equal_ps": 0, "swing_mv": 400})

    def failures():
        return precharge.compare(tmp_path, record, data=object())[2]

    assert failures() == []
    times["restore.ss_1v08_m55"] = 250.1
    assert ["misses the budget" in failure for failure in failures()] == [True]
    for ratio, count in ((1.99, 0), (2.01, 1), (0.503, 0), (0.497, 1)):
        times.update({"restore.ss_1v08_m55": 240.0, "restore.tt": 200.0 * ratio})
        assert len(failures()) == count
    times["restore.tt"] = 200.0
    write_run(tmp_path / "restore.tt", corner="tt", width=1.5)
    with pytest.raises(precharge.PrechargeError, match="the record holds 1.45 um"):
        precharge.compare(tmp_path, record, data=object())
    shutil.rmtree(tmp_path / "restore.tt")
    with pytest.raises(precharge.PrechargeError, match="run.toml"):
        precharge.compare(tmp_path, record, data=object())


def test_one_run_on_the_kit(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = precharge.prepare(tmp_path / "run", "tt", "read", 30.0, width_um=1.0)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    simulated = precharge.measure(folder)
    predicted = precharge.hand("tt", 1.0, 30.0, 0.4)
    assert 0.5 < simulated["restore_ps"] / predicted["restore_ps"] < 2
