"""Predictions of the sizing record against the schematic runs at tt, each within a factor of 2."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import wired

RECORD = Path(__file__).resolve().parents[3] / "ledger_pair" / "data" / "lp_sa_deq.toml"
LOW, HIGH = 0.5, 2.0
SAMPLES = 40
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OFFSET_TERMS = ("latch_n", "latch_p", "footer", "deq", "pass")
WIRED_RUNS = ("sense", "offset.base", "offset.so", "offset.sm", "lag.tt", "lag.ss_1v08_125")
EXTRA = re.compile(rf"^Cextra_(so|sm)\s+(SO|SM)\s+VSS\s+({NUMBER})f\s*$", re.M)

# figure, what it is, unit
FIGURES = [
    ("delay_ps", "delay at tt, with wiring", "ps"),
    ("energy_fj", "energy of one sense at tt, with wiring", "fJ"),
    ("offset_sigma_mv", f"offset sigma at tt, {SAMPLES} seeds", "mV"),
    ("so_mv_per_ff", "offset per fF on SO, magnitude", "mV/fF"),
    ("sm_mv_per_ff", "offset per fF on SM, magnitude", "mV/fF"),
    ("lag_ps", "R(mp1) (C(SO) + C(SM)) at tt, with wiring", "ps"),
]


class CompareError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: cannot read the {what} ({error})") from None


def number(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise CompareError(f"{what} is {value!r}, not a number")
    return float(value)


# predictions

def read_record(path):
    try:
        record = tomllib.loads(read_text(path, "record"))
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: {error}") from None
    figures = record.get("figures")
    budgets = record.get("budget")
    if not isinstance(figures, dict):
        raise CompareError(f"{path}: no [figures] table")
    if not isinstance(budgets, list):
        raise CompareError(f"{path}: no [[budget]] entries")
    return record


def figure(record, path, name):
    if name not in record["figures"]:
        raise CompareError(f"{path}: no figure {name}")
    return number(record["figures"][name], f"{path}: figure {name}")


def budget(record, path, name):
    found = [entry for entry in record["budget"] if isinstance(entry, dict) and entry.get("name") == name]
    if len(found) != 1:
        raise CompareError(f"{path}: {len(found)} budgets named {name}, expected 1")
    return number(found[0].get("predicted"), f"{path}: budget {name}"), found[0].get("corner")


def module_lag(path, record, corner):
    """R(mp1) (C(SO) + C(SM)) in ps at one corner, from the module's own capacitances and fit."""
    from ledger_pair import cells, mismatch, sizing, square_law, wiring
    from ledger_pair.circuit import PMOS
    wires = {"SO": figure(record, path, "wiring_so_ff"), "SM": figure(record, path, "wiring_sm_ff")}
    try:
        groups = sizing.committed_groups(path)
        kit = sizing.Kit()
        so, sm, _ = sizing.node_caps(kit, corner, groups, wires)
        resistance = kit.at(PMOS, corner, groups["pass"]).ron / groups["pass"][0]
    except (sizing.SizingError, cells.RecordError, square_law.SquareLawError, mismatch.MismatchError,
            wiring.WiringError, KeyError) as error:
        raise CompareError(f"{path}: the module gives no lag at {corner} ({error})") from None
    return resistance * (so + sm) * 1e12


def predictions(path, lag=module_lag):
    record = read_record(path)
    if not isinstance(record.get("devices"), dict):
        raise CompareError(f"{path}: no [devices] table")
    terms = [figure(record, path, f"offset_{term}_mv.tt") for term in OFFSET_TERMS]
    energy, corner = budget(record, path, "energy")
    if corner != "tt":
        raise CompareError(f"{path}: the energy budget is at {corner!r}, expected tt")
    predicted = {
        "delay_ps": figure(record, path, "delay_ps.tt"),
        "energy_fj": energy,
        "offset_sigma_mv": math.sqrt(sum(term ** 2 for term in terms)),
        "so_mv_per_ff": figure(record, path, "so_mv_per_ff"),
        "sm_mv_per_ff": figure(record, path, "sm_mv_per_ff"),
        "lag_ps": lag(path, record, "tt"),
    }
    source = figure(record, path, "delay_source.tt")
    lag_budget, lag_corner = budget(record, path, "lag")
    information = {
        "source_ps": source,
        "loser_ps": source + figure(record, path, "delay_regeneration.tt"),
        "lag_ps.ss_1v08_125": lag_budget,
    }
    if lag_corner != "ss_1v08_125":
        raise CompareError(f"{path}: the lag budget is at {lag_corner!r}, expected ss_1v08_125")
    return predicted, information


def check_cells(run, path):
    """Every run simulated the devices of the record, and the wired ones its wiring."""
    record = read_record(path)
    wires = {name: figure(record, path, name) for name in set(wired.NETS.values())}
    run = Path(run)
    netlists = [run / name / "cells.spice" for name in WIRED_RUNS]
    netlists.append(run / "sigma" / "netlists" / "lp_sa_deq.schematic.spice")
    for netlist in netlists:
        try:
            body = wired.subcircuit(read_text(netlist, "netlist"), netlist)
            wired.check_sizes(body, record["devices"], netlist)
        except wired.WiringError as error:
            raise CompareError(f"{error}; the run does not belong to {path}") from None
        if netlist.parent.name == "netlists":
            continue
        for net, name in wired.NETS.items():
            found = [float(match.group(1)) for line in body
                     for match in [re.fullmatch(rf"Cwire_{net.lower()} {net} VSS ({NUMBER})f", line)] if match]
            if len(found) != 1 or abs(found[0] - wires[name]) > 1e-5 * max(wires[name], 1e-3):
                raise CompareError(f"{netlist}: wiring on {net} is {found} fF, the record has {wires[name]:.6g} fF")


# simulations

def log_figures(path, names):
    """Each name printed exactly once as 'name = number' in an ngspice log."""
    text = read_text(path, "log")
    values = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"{re.escape(name)}\s*=", line)]
        if len(lines) != 1:
            raise CompareError(f"{path}: {len(lines)} lines of {name}, expected 1")
        match = re.fullmatch(rf"{re.escape(name)} = ({NUMBER})\s*", lines[0])
        if not match:
            raise CompareError(f"{path}: cannot read {lines[0]!r}")
        values[name] = float(match.group(1))
    return values


def extra_ff(path, net):
    found = [match for match in EXTRA.finditer(read_text(path, "netlist")) if match.group(2) == net]
    if len(found) != 1:
        raise CompareError(f"{path}: {len(found)} extra capacitors on {net}, expected 1")
    value = float(found[0].group(3))
    if value <= 0:
        raise CompareError(f"{path}: an extra capacitor of {value} fF on {net}")
    return value


def sample_logs(folder):
    """run.log of samples 1 to SAMPLES that signoff sim wrote, and no other sample."""
    folder = Path(folder)
    found = {}
    for log in folder.glob("spec/offset/*_sample_*/run.log"):
        match = re.fullmatch(r"tt.*_sample_(\d+)", log.parent.name)
        if not match:
            raise CompareError(f"{log}: a sample that is not at tt")
        found.setdefault(int(match.group(1)), []).append(log)
    if sorted(found) != list(range(1, SAMPLES + 1)) or any(len(logs) != 1 for logs in found.values()):
        raise CompareError(f"{folder}: samples {sorted(found)}, expected exactly 1 to {SAMPLES}")
    return [found[sample][0] for sample in sorted(found)]


def signoff_sigma(folder):
    """The offset_sigma row that signoff sim wrote in values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    rows = [line for line in read_text(path, "table").splitlines() if line.startswith("offset_sigma,")]
    if len(rows) != 1:
        raise CompareError(f"{path}: {len(rows)} offset_sigma rows, expected 1")
    match = re.fullmatch(rf'offset_sigma,"tt[^"]*, sigma of {SAMPLES} samples",({NUMBER}),mV,schematic', rows[0])
    if not match:
        raise CompareError(f"{path}: cannot read {rows[0]!r}")
    return float(match.group(1))


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def simulations(run):
    run = Path(run)
    sense = log_figures(run / "sense" / "ngspice.log", ["delay_ps", "energy_fj", "source_ps", "loser_ps"])

    offsets = [log_figures(log, ["offset_mv"])["offset_mv"] for log in sample_logs(run / "sigma")]
    spread = sigma(offsets)
    table = signoff_sigma(run / "sigma")
    if abs(table - spread) > 1e-6 * max(abs(spread), 1e-3):
        raise CompareError(f"{run / 'sigma'}: signoff gives a sigma of {table} mV, the logs {spread} mV")

    base = log_figures(run / "offset.base" / "ngspice.log", ["offset_mv"])["offset_mv"]
    shifts = {}
    for net in ("so", "sm"):
        folder = run / f"offset.{net}"
        added = extra_ff(folder / "cells.spice", net.upper())
        moved = log_figures(folder / "ngspice.log", ["offset_mv"])["offset_mv"]
        shifts[net] = (moved - base) / added

    lags = {corner: log_figures(run / f"lag.{corner}" / "ngspice.log", ["lag_ps"])["lag_ps"]
            for corner in ("tt", "ss_1v08_125")}
    simulated = {
        "delay_ps": sense["delay_ps"],
        "energy_fj": sense["energy_fj"],
        "offset_sigma_mv": spread,
        "so_mv_per_ff": abs(shifts["so"]),
        "sm_mv_per_ff": abs(shifts["sm"]),
        "lag_ps": lags["tt"],
    }
    information = {"source_ps": sense["source_ps"], "loser_ps": sense["loser_ps"],
                   "lag_ps.ss_1v08_125": lags["ss_1v08_125"], "offset_base_mv": base,
                   "so_shift_mv_per_ff": shifts["so"], "sm_shift_mv_per_ff": shifts["sm"]}
    return simulated, information


# judgement

def judge(predicted, simulated):
    """Rows of (name, predicted, simulated, ratio, within) and the names that fail."""
    rows, failed = [], []
    for name, _, _ in FIGURES:
        if name not in predicted or name not in simulated:
            rows.append((name, predicted.get(name), simulated.get(name), None, False))
            failed.append(name)
            continue
        guess, value = predicted[name], simulated[name]
        ratio = value / guess if guess > 0 and math.isfinite(guess) and math.isfinite(value) else None
        within = ratio is not None and LOW <= ratio <= HIGH
        rows.append((name, guess, value, ratio, within))
        if not within:
            failed.append(name)
    return rows, failed


def shown(value):
    return "none" if value is None else f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the runs")
    parser.add_argument("--record", default=str(RECORD))
    arguments = parser.parse_args(argv)

    try:
        predicted, predicted_info = predictions(arguments.record)
        check_cells(arguments.run, arguments.record)
        simulated, simulated_info = simulations(arguments.run)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    rows, failed = judge(predicted, simulated)
    units = {name: unit for name, _, unit in FIGURES}
    print(f"record {arguments.record}")
    print(f"{'figure':18} {'unit':6} {'predicted':>10} {'simulated':>10} {'ratio':>7}")
    for name, guess, value, ratio, within in rows:
        print(f"{name:18} {units[name]:6} {shown(guess):>10} {shown(value):>10} {shown(ratio):>7}"
              f"  {'within' if within else 'OUTSIDE'}")

    print("information, not judged:")
    print(f"  source_ps   bench {shown(simulated_info['source_ps'])}, module delay_source.tt "
          f"{shown(predicted_info['source_ps'])}")
    print(f"  loser_ps    bench {shown(simulated_info['loser_ps'])}, module delay_source.tt + "
          f"delay_regeneration.tt {shown(predicted_info['loser_ps'])}")
    print(f"  lag at ss_1v08_125  deck {shown(simulated_info['lag_ps.ss_1v08_125'])} ps, lag budget "
          f"{shown(predicted_info['lag_ps.ss_1v08_125'])} ps")
    print(f"  offset with wiring, no mismatch {shown(simulated_info['offset_base_mv'])} mV; signed shifts "
          f"{shown(simulated_info['so_shift_mv_per_ff'])} mV/fF on SO, "
          f"{shown(simulated_info['sm_shift_mv_per_ff'])} mV/fF on SM")

    if failed:
        print(f"compare: outside {LOW:g} to {HIGH:g} or missing: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
