"""Restore of a bitline pair by the precharge set: run folders, the measurement, the hand estimate and the record."""

import argparse
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

from ledger_pair import square_law
from ledger_pair.cells import RecordError, read_record
from ledger_pair.sizing import write_whole

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
RECORD = ROOT / "ledger_pair" / "data" / "lp_bl_precharge.toml"
COMMAND = "make -C doc/runs/precharge choose"

DEVICES = ("mprl", "mprr", "mpeq")
LENGTH_UM = 0.13
WIDTH_MIN_UM = 0.15
WIDTH_MAX_UM = 3.0
GRID_UM = 0.005

# design targets of the restore
SWING_V = 0.400
LEVEL_V = 0.005
EQUAL_V = 0.0002
BUDGET_PS = 250.0
# the sweep on the schematic keeps 2% of the budget for the extracted column, whose
# bitline resistance made the restore about 1.5% slower in the restore bench
SWEEP_TARGET_PS = 245.0
SIZING_CORNER = "ss_1v08_m55"
RATIO_LIMIT = 2.0

# deck of each kind of run; a write run starts with BL at 0 V, the others VDD - SWING_V
KINDS = {"read": "restore.sp", "write": "restore.sp", "amp": "amp.sp"}
JUDGED = ("restore.ss_1v08_m55", "restore.tt")
SHOWN = ("restore.ss_1v08_125", "write.ss_1v08_m55", "amp.ss_1v08_m55")


class PrechargeError(Exception):
    pass


# sizes

def checked_width(width_um, where):
    if isinstance(width_um, bool) or not isinstance(width_um, (int, float)) or not math.isfinite(width_um):
        raise PrechargeError(f"{where}: finger width {width_um!r} is not a number")
    if not WIDTH_MIN_UM - 1e-9 <= width_um <= WIDTH_MAX_UM + 1e-9:
        raise PrechargeError(f"{where}: finger width {width_um:g} um lies outside {WIDTH_MIN_UM:g} to "
                             f"{WIDTH_MAX_UM:g} um")
    steps = width_um / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise PrechargeError(f"{where}: finger width {width_um:g} um is not a multiple of {GRID_UM:g} um")
    return round(steps) * GRID_UM


def record_width(path):
    """The one finger width of the three devices of a precharge record."""
    try:
        sizes = read_record(path)
    except RecordError as error:
        raise PrechargeError(str(error)) from None
    if sorted(sizes) != sorted(DEVICES):
        raise PrechargeError(f"{path}: the record must hold exactly {', '.join(DEVICES)}, it holds "
                             f"{', '.join(sizes) or 'nothing'}")
    if len(set(sizes.values())) != 1:
        raise PrechargeError(f"{path}: the three devices must share one size, found "
                             + ", ".join(f"{name} {w:g}/{l:g} um ng = {ng}" for name, (w, l, ng) in sizes.items()))
    width, length, ng = sizes[DEVICES[0]]
    if ng != 1 or abs(length - LENGTH_UM) > 1e-9:
        raise PrechargeError(f"{path}: the devices must be one finger of L = {LENGTH_UM:g} um, found "
                             f"L = {length:g} um, ng = {ng}")
    return checked_width(width, str(path))


# run folders

def corner_text(corner):
    if corner not in square_law.CORNERS:
        raise PrechargeError(f"unknown corner {corner!r}, known: {', '.join(square_law.CORNERS)}")
    values = square_law.CORNERS[corner]
    return (f"* {corner}: {values.library}, {values.vdd:g} V, {values.temperature:g} C\n"
            f"* the kit's .spiceinit puts the model folder on the sourcepath\n"
            f".lib cornerMOSlv.lib {values.library}\n.temp {values.temperature:g}\n.param vdd={values.vdd:g}\n")


def run_text(kind, width_um, cbl_ff, source):
    start = "0" if kind == "write" else f"'vdd-{SWING_V:g}'"
    lines = [f"* written by precharge.py prepare: {kind} run, {width_um:g} um fingers, from {source}",
             f".param cbl={cbl_ff:g}f blstart={start}", "",
             ".subckt lp_bl_precharge BL BLB PCB VDD"]
    lines += [f"X{name} {drain} PCB {other} VDD sg13_lv_pmos w={width_um:g}u l={LENGTH_UM:g}u ng=1"
              for name, drain, other in (("mprl", "BL", "VDD"), ("mprr", "BLB", "VDD"), ("mpeq", "BL", "BLB"))]
    lines += [".ends", ""]
    return "\n".join(lines)


def prepare(folder, corner, kind, cbl_ff, width_um=None, record=None, amp_netlist=None):
    """A fresh run folder: the kit's .spiceinit with one thread, the corner, the sizes and the deck."""
    folder = Path(folder)
    if kind not in KINDS:
        raise PrechargeError(f"unknown kind {kind!r}, known: {', '.join(KINDS)}")
    if (width_um is None) == (record is None):
        raise PrechargeError("give either a finger width or a record")
    if not (isinstance(cbl_ff, (int, float)) and math.isfinite(cbl_ff) and cbl_ff > 0):
        raise PrechargeError(f"bitline capacitance {cbl_ff!r} fF is not a positive number")
    source = "the sweep" if record is None else str(record)
    width_um = checked_width(width_um, "the sweep") if record is None else record_width(record)
    corner_lines = corner_text(corner)
    try:
        spiceinit = (square_law.kit() / ".spiceinit").read_text().rstrip("\n") + "\nset num_threads=1\n"
    except square_law.SquareLawError as error:
        raise PrechargeError(str(error)) from None
    netlist = None
    if kind == "amp":
        if amp_netlist is None:
            raise PrechargeError("the amp run needs the netlist of lp_sa_deq")
        try:
            netlist = Path(amp_netlist).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise PrechargeError(f"{amp_netlist}: cannot read the amplifier's netlist ({error})") from None
        if not re.search(r"^\.subckt\s+lp_sa_deq\s+BL\s+BLB\s+SAE\s+PD\s+Q\s+QB\s+VDD\s+VSS\s*$", netlist,
                         re.M | re.I):
            raise PrechargeError(f"{amp_netlist}: no subcircuit lp_sa_deq BL BLB SAE PD Q QB VDD VSS")
    vdd = square_law.CORNERS[corner].vdd
    start_v = 0.0 if kind == "write" else vdd - SWING_V

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "corner.inc").write_text(corner_lines)
    (folder / "run.inc").write_text(run_text(kind, width_um, cbl_ff, source))
    shutil.copy(HERE / KINDS[kind], folder / "run.sp")
    if netlist is not None:
        (folder / "amp.spice").write_text(netlist)
    (folder / "run.toml").write_text(f'corner = "{corner}"\nkind = "{kind}"\nwidth_um = {width_um:g}\n'
                                     f"cbl_ff = {cbl_ff:g}\nvdd = {vdd:g}\nstart_v = {start_v:g}\n")
    return folder


def read_run(folder):
    path = Path(folder) / "run.toml"
    try:
        run = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PrechargeError(f"{path}: {error}") from None
    for key, kind in (("corner", str), ("kind", str), ("width_um", (int, float)), ("cbl_ff", (int, float)),
                      ("vdd", (int, float)), ("start_v", (int, float))):
        if not isinstance(run.get(key), kind) or isinstance(run.get(key), bool):
            raise PrechargeError(f"{path}: no {key}")
    if run["corner"] not in square_law.CORNERS or run["kind"] not in KINDS:
        raise PrechargeError(f"{path}: unknown corner {run['corner']!r} or kind {run['kind']!r}")
    return run


# measurement

def read_wave(path):
    """Columns of ngspice's wrdata with one time scale and the vector names on the first line."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PrechargeError(f"{path}: cannot read the waveform ({error})") from None
    if not lines:
        raise PrechargeError(f"{path}: the waveform is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise PrechargeError(f"{path}: a vector name repeats in {lines[0]!r}")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PrechargeError(f"{path}, line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PrechargeError(f"{path}, line {number}: {line.strip()!r} holds something that is not a number") \
                from None
        if not all(math.isfinite(value) for value in values):
            raise PrechargeError(f"{path}, line {number}: not every value is finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns.get("time", [])) < 10:
        raise PrechargeError(f"{path}: fewer than 10 time points")
    time = columns["time"]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise PrechargeError(f"{path}: time does not rise")
    return columns


def column(wave, name, path):
    for key in wave:
        if key.lower() == name:
            return wave[key]
    raise PrechargeError(f"{path}: no vector {name}")


def settled_after(time, error, limit, start, path, what):
    """Time from start until error stays at or below limit for the rest of the run."""
    indices = [k for k in range(len(time)) if time[k] >= start]
    if not indices:
        raise PrechargeError(f"{path}: the run ends before the precharge starts")
    if error[indices[-1]] > limit:
        raise PrechargeError(f"{path}: {what} is still {error[indices[-1]] * 1e3:.3g} mV at the end of the run, "
                             f"above {limit * 1e3:g} mV")
    late = [k for k in indices if error[k] > limit]
    if not late:
        raise PrechargeError(f"{path}: {what} is already within {limit * 1e3:g} mV when PCB falls, "
                             f"so the run restored nothing")
    k = late[-1]
    share = (error[k] - limit) / (error[k] - error[k + 1])
    return (time[k] + share * (time[k + 1] - time[k]) - start) * 1e12


def measure(folder, pair=("v(bl)", "v(blb)")):
    folder = Path(folder)
    run = read_run(folder)
    path = folder / "wave.txt"
    wave = read_wave(path)
    time = wave["time"]
    vdd_wave = column(wave, "v(vdd)", path)
    vdd = run["vdd"]
    if any(abs(value - vdd) > 1e-6 for value in vdd_wave):
        raise PrechargeError(f"{path}: VDD is not held at {vdd:g} V")
    pcb = column(wave, "v(pcb)", path)
    falls = [k for k in range(1, len(time)) if pcb[k - 1] > vdd / 2 >= pcb[k]]
    if not falls or pcb[0] <= vdd / 2:
        raise PrechargeError(f"{path}: PCB does not start high and fall through VDD/2")
    k = falls[0]
    start = time[k - 1] + (pcb[k - 1] - vdd / 2) / (pcb[k - 1] - pcb[k]) * (time[k] - time[k - 1])

    low, high = (column(wave, name, path) for name in pair)
    if pair == ("v(bl)", "v(blb)") and (abs(low[0] - run["start_v"]) > 0.002 or abs(high[0] - vdd) > 0.002):
        raise PrechargeError(f"{path}: the run starts at BL = {low[0]:.4g} V and BLB = {high[0]:.4g} V, "
                             f"expected {run['start_v']:.4g} V and {vdd:g} V")
    deficit = [max(abs(vdd - a), abs(vdd - b)) for a, b in zip(low, high)]
    difference = [abs(a - b) for a, b in zip(low, high)]
    level = settled_after(time, deficit, LEVEL_V, start, path, f"the distance of {' or '.join(pair)} from VDD")
    equal = settled_after(time, difference, EQUAL_V, start, path, f"|{' - '.join(pair)}|")
    at_start = min(range(len(time)), key=lambda index: abs(time[index] - start))
    return {"swing_mv": deficit[at_start] * 1e3, "level_ps": level, "equal_ps": equal,
            "restore_ps": max(level, equal)}


# hand estimate

def hand(corner, width_um, cbl_ff, swing_v, data=None):
    """Linear RC restore: each line has its precharge PMOS to VDD, and the equaliser between them
    triples the conductance of the difference.

    The low line sits swing_v below VDD and the other at VDD, so the low line's deficit is
    swing_v / 2 (exp(-t / tau) + exp(-3 t / tau)) and the difference swing_v exp(-3 t / tau).
    """
    if not swing_v > LEVEL_V:
        raise PrechargeError(f"a swing of {swing_v * 1e3:g} mV has nothing to restore")
    data = data or square_law.load()
    finger = min(max(width_um, 0.30), 1.0)
    figures = data.at("sg13_lv_pmos", corner, LENGTH_UM, finger, 1)
    resistance = figures.ron / width_um
    capacitance = cbl_ff * 1e-15 + 2 * width_um * figures.cd_zero
    tau = resistance * capacitance
    equal = tau / 3 * math.log(swing_v / EQUAL_V)

    def deficit(t):
        return swing_v / 2 * (math.exp(-t / tau) + math.exp(-3 * t / tau)) - LEVEL_V

    low, high = 0.0, tau * math.log(swing_v / LEVEL_V)
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if deficit(middle) > 0 else (low, middle)
    level = high
    return {"r_kohm": resistance / 1e3, "c_ff": capacitance * 1e15, "tau_ps": tau * 1e12,
            "level_ps": level * 1e12, "equal_ps": equal * 1e12, "restore_ps": max(level, equal) * 1e12}


def swing_of(run):
    return run["vdd"] - run["start_v"]


# comparison and choice

def compare(run_dir, record, data=None):
    run_dir = Path(run_dir)
    width = record_width(record)
    data = data or square_law.load()
    rows, failures = [], []
    for name in JUDGED + SHOWN:
        folder = run_dir / name
        run = read_run(folder)
        if abs(run["width_um"] - width) > 1e-9:
            raise PrechargeError(f"{folder}: ran with {run['width_um']:g} um fingers, the record holds {width:g} um")
        simulated = measure(folder)
        rows.append((name, run, None, simulated, None))
        if run["kind"] == "amp":
            continue

        # the hand estimate knows nothing of the amplifier
        predicted = hand(run["corner"], run["width_um"], run["cbl_ff"], swing_of(run), data)
        ratio = simulated["restore_ps"] / predicted["restore_ps"]
        rows[-1] = (name, run, predicted, simulated, ratio)
        if name in JUDGED and not 1 / RATIO_LIMIT <= ratio <= RATIO_LIMIT:
            failures.append(f"{name}: simulated {simulated['restore_ps']:.1f} ps against {predicted['restore_ps']:.1f}"
                            f" ps by hand, more than a factor of {RATIO_LIMIT:g} apart")
        if name == f"restore.{SIZING_CORNER}" and simulated["restore_ps"] > BUDGET_PS:
            failures.append(f"{name}: restore of {simulated['restore_ps']:.1f} ps misses the budget of "
                            f"{BUDGET_PS:g} ps")
    latch = measure(run_dir / "amp.ss_1v08_m55", pair=("v(xsa.so)", "v(xsa.sob)"))
    return rows, latch, failures


def sweep_rows(sweep_dir, data=None):
    sweep_dir = Path(sweep_dir)
    folders = sorted(path for path in sweep_dir.iterdir() if path.is_dir()) if sweep_dir.is_dir() else []
    if not folders:
        raise PrechargeError(f"{sweep_dir}: no sweep runs")
    data = data or square_law.load()
    rows, settings = [], set()
    for folder in folders:
        run = read_run(folder)
        if run["corner"] != SIZING_CORNER or run["kind"] != "read":
            raise PrechargeError(f"{folder}: a {run['kind']} run at {run['corner']}, the sweep holds read runs at "
                                 f"{SIZING_CORNER}")
        settings.add(run["cbl_ff"])
        rows.append((run["width_um"], hand(run["corner"], run["width_um"], run["cbl_ff"], swing_of(run), data),
                     measure(folder), folder))
    if len(settings) != 1:
        raise PrechargeError(f"{sweep_dir}: the runs differ in bitline capacitance ({', '.join(map(str, settings))})")
    widths = [row[0] for row in rows]
    if len(set(widths)) != len(widths):
        raise PrechargeError(f"{sweep_dir}: a finger width was swept twice")
    return sorted(rows, key=lambda row: row[0]), settings.pop()


def choose(rows):
    """The narrowest swept width whose simulated restore meets the budget, with a narrower one that misses."""
    passing = [row for row in rows if row[2]["restore_ps"] <= SWEEP_TARGET_PS]
    if not passing:
        raise PrechargeError(f"no swept width restores within {SWEEP_TARGET_PS:g} ps, the widest "
                             f"({rows[-1][0]:g} um) takes {rows[-1][2]['restore_ps']:.1f} ps")
    best = passing[0]
    if best is rows[0]:
        raise PrechargeError(f"the narrowest swept width, {best[0]:g} um, already meets {SWEEP_TARGET_PS:g} ps, "
                             f"so the sweep does not bracket the choice")
    return best


def record_text(width_um, restore_ps, cbl_ff):
    return (f"# Chosen by `{COMMAND}`: the narrowest swept finger width that restores a {cbl_ff:g} fF bitline pair "
            f"at {SIZING_CORNER} within {SWEEP_TARGET_PS:g} ps, {BUDGET_PS:g} ps less 2% for the extracted column.\n"
            f"# Restore from a {SWING_V * 1e3:g} mV read swing to {LEVEL_V * 1e3:g} mV of VDD and "
            f"{EQUAL_V * 1e3:g} mV of difference took {restore_ps:.1f} ps (doc/bitcell.md, section Precharge).\n"
            f'cell = "lp_bl_precharge"\n\n[devices]\n'
            + "".join(f"{name} = {{w = {width_um:g}, l = {LENGTH_UM:g}, ng = 1}}\n" for name in DEVICES))


def write_record(path, text):
    path = Path(path)
    if not path.parent.is_dir():
        raise PrechargeError(f"there is no folder {path.parent} for {path}")
    write_whole(path, text)


# command line

def print_figures(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("prepare", help="write one run folder")
    step.add_argument("folder")
    step.add_argument("--corner", required=True)
    step.add_argument("--kind", required=True, choices=tuple(KINDS))
    step.add_argument("--cbl-ff", type=float, required=True)
    sizes = step.add_mutually_exclusive_group(required=True)
    sizes.add_argument("--width", type=float, help="finger width in um, for the sweep")
    sizes.add_argument("--record", help="sizing record of lp_bl_precharge")
    step.add_argument("--amp-netlist", help="schematic netlist of lp_sa_deq, for the amp run")
    step = commands.add_parser("measure", help="print the restore times of one run")
    step.add_argument("folder")
    step = commands.add_parser("hand", help="print the hand estimate")
    step.add_argument("--corner", default=SIZING_CORNER)
    step.add_argument("--width", type=float, required=True)
    step.add_argument("--cbl-ff", type=float, default=30.0)
    step.add_argument("--swing", type=float, default=SWING_V, help="start below VDD in V")
    step = commands.add_parser("compare", help="hand against simulation at the record's width")
    step.add_argument("run_dir")
    step.add_argument("--record", default=str(RECORD))
    step = commands.add_parser("choose", help="pick the width from the sweep and write the record")
    step.add_argument("sweep_dir")
    step.add_argument("--record", default=str(RECORD))
    step.add_argument("--dry-run", action="store_true", help="print the sweep and the choice only")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "prepare":
            prepare(arguments.folder, arguments.corner, arguments.kind, arguments.cbl_ff, arguments.width,
                    arguments.record, arguments.amp_netlist)
        elif arguments.command == "measure":
            print_figures("", measure(arguments.folder))
        elif arguments.command == "hand":
            print_figures("", hand(arguments.corner, checked_width(arguments.width, "--width"), arguments.cbl_ff,
                                   arguments.swing))
        elif arguments.command == "compare":
            rows, latch, failures = compare(arguments.run_dir, arguments.record)
            print(f"{'run':22} {'W um':>6} {'C fF':>6} {'swing mV':>9} {'hand ps':>8} {'sim ps':>8} {'ratio':>6}"
                  f" {'level ps':>9} {'equal ps':>9}")
            for name, run, predicted, simulated, ratio in rows:
                by_hand = f"{predicted['restore_ps']:8.1f} " if predicted else f"{'-':>8} "
                print(f"{name:22} {run['width_um']:6.3f} {run['cbl_ff']:6.1f} {simulated['swing_mv']:9.0f} {by_hand}"
                      f"{simulated['restore_ps']:8.1f} {f'{ratio:.2f}' if ratio else '-':>6} "
                      f"{simulated['level_ps']:9.1f} {simulated['equal_ps']:9.1f}")
            print(f"latch nodes of amp.ss_1v08_m55: level {latch['level_ps']:.1f} ps, "
                  f"equal {latch['equal_ps']:.1f} ps after PCB falls")
            print(f"budget {BUDGET_PS:g} ps at {SIZING_CORNER}, hand and simulation within a factor of "
                  f"{RATIO_LIMIT:g} for {', '.join(JUDGED)}")
            if failures:
                for failure in failures:
                    print(f"precharge: {failure}", file=sys.stderr)
                return 1
        elif arguments.command == "choose":
            rows, cbl_ff = sweep_rows(arguments.sweep_dir)
            print(f"{'W um':>6} {'hand ps':>8} {'sim ps':>8} {'level ps':>9} {'equal ps':>9}")
            for width, predicted, simulated, _ in rows:
                print(f"{width:6.3f} {predicted['restore_ps']:8.1f} {simulated['restore_ps']:8.1f} "
                      f"{simulated['level_ps']:9.1f} {simulated['equal_ps']:9.1f}")
            width, _, simulated, _ = choose(rows)
            print(f"chosen: {width:g} um, {simulated['restore_ps']:.1f} ps at {SIZING_CORNER} with {cbl_ff:g} fF")
            if not arguments.dry_run:
                write_record(arguments.record, record_text(width, simulated["restore_ps"], cbl_ff))
                print(f"wrote {arguments.record}")
    except (PrechargeError, square_law.SquareLawError) as error:
        print(f"precharge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
