"""Hand figures of the 6T tile at every corner: read disturb and cell ratio, write trip and pull-up ratio.

The kit's models give each device's square-law figures at its own size, with the deck and the
equations of ledger_pair/square_law.py, one ngspice run per corner. The figures then go into
equations (1) and (2) of the reference by hand.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from ledger_pair import square_law
from ledger_pair.cells import RecordError, read_record

ROOT = Path(__file__).resolve().parents[3]
RECORD = ROOT / "ledger_pair" / "data" / "lp_bitcell.toml"
LIMITS = ROOT / "signoff" / "readpath.limits.toml"
ROLES = {"pass": "sg13_lv_nmos", "pull_down": "sg13_lv_nmos", "pull_up": "sg13_lv_pmos"}


class HandError(Exception):
    pass


def corners_of(path):
    """name -> (library, vdd, temperature) of the specification's corners."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise HandError(f"{path}: {error}") from None
    corners = {}
    for entry in limits.get("corner", []):
        try:
            name, process, vdd, temperature = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        except (KeyError, TypeError):
            raise HandError(f"{path}: a corner without name, process, vdd and temp: {entry!r}") from None
        corners[name] = (f"mos_{process}", float(vdd), float(temperature))
    if not corners:
        raise HandError(f"{path}: no corners")
    return corners


def devices_of(path):
    try:
        sizes = read_record(path)
    except RecordError as error:
        raise HandError(str(error)) from None
    if sorted(sizes) != sorted(ROLES):
        raise HandError(f"{path}: the record must hold {', '.join(ROLES)}, it holds {', '.join(sizes)}")
    devices = {}
    for role, (width, length, ng) in sizes.items():
        devices[role] = square_law.Device(ROLES[role], length, width / ng, ng)
    return devices


def kit_figures(corner, library, vdd, temperature, devices, folder, ngspice_dir):
    """Square-law figures of each device at its own size, per um of width."""
    models = ngspice_dir / "models" / "cornerMOSlv.lib"
    lines = [f"square-law figures of the 6T tile, {corner}", f".lib {models} {library}", f".temp {temperature:g}",
             "", f"Vdd vdd 0 {vdd:g}", f"Vhalf half 0 {vdd / 2:g}", f"Vlow low 0 {square_law.TRIODE_VDS:g}",
             f"Vhigh high 0 {vdd - square_law.TRIODE_VDS:g}"]
    for device in devices.values():
        lines += [""] + square_law.device_lines(device, vdd)
    omega = 2 * math.pi * square_law.AC_FREQUENCY
    lines += ["", ".control", "set numdgt=8", "op"]
    for device in devices.values():
        for name, source in (("id_half", "h"), ("id_vdd", "f"), ("id_triode", "r")):
            lines += [f"let {device.tag}_{name} = abs(i(v{device.tag}{source}))", f"print {device.tag}_{name}"]
    lines += [f"ac lin 1 {square_law.AC_FREQUENCY:g} {square_law.AC_FREQUENCY:g}"]
    for device in devices.values():
        for name, source in (("cg_on", "gn"), ("cg_off", "gf"), ("cd_reverse", "dr"), ("cd_zero", "dz")):
            lines += [f"let {device.tag}_{name} = abs(imag(i(v{device.tag}{source}))) / {omega:.10g}",
                      f"print {device.tag}_{name}"]
    lines += [".endc", ".end", ""]

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = (ngspice_dir / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "figures.sp").write_text("\n".join(lines))
    completed = subprocess.run(["ngspice", "-b", "figures.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.log").write_text(completed.stdout)
    if completed.returncode != 0:
        raise HandError(f"ngspice exited with {completed.returncode} in {folder}, see ngspice.log")
    expected = [f"{device.tag}_{name}" for device in devices.values() for name in square_law.RAW]
    try:
        values = square_law.read_log(completed.stdout, expected, f"the {corner} run in {folder}")
        return {role: square_law.figures_of(values, device, vdd) for role, device in devices.items()}
    except square_law.SquareLawError as error:
        raise HandError(str(error)) from None


def bisect(function, low, high):
    """Root of a function that falls from positive at low to negative at high."""
    if not function(low) > 0 > function(high):
        raise HandError(f"no crossing between {low:g} and {high:g} V")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return (low + high) / 2


def cell_figures(figures, widths, vdd):
    """Read disturb, trip point, write trip and the two ratios, from equations (1) and (2).

    figures: role -> square_law.Figures per um; widths: role -> total width in um.
    """
    gate, down, up = (figures[role] for role in ("pass", "pull_down", "pull_up"))
    beta = {role: figures[role].beta * widths[role] for role in ROLES}

    # read: the pass gate in saturation against the pull-down deep in triode, taken as its
    # on-resistance with the usual (1 - Vds / 2 Vov) droop
    overdrive = vdd - down.vth
    resistance = down.ron / widths["pull_down"]

    def read_balance(v):
        pass_current = beta["pass"] / 2 * max(vdd - v - gate.vth, 0.0) ** 2
        return pass_current - v / resistance * (1 - v / (2 * overdrive))

    read_v = bisect(read_balance, 0.0, vdd / 2)
    read_current = beta["pass"] / 2 * (vdd - read_v - gate.vth) ** 2

    # trip point of the inverter that Q drives, both devices in saturation
    ratio = math.sqrt(beta["pull_up"] / beta["pull_down"])
    trip_v = (down.vth + ratio * (vdd - up.vth)) / (1 + ratio)

    # write: the pass gate in triode, source on the bitline, must hold Q at the trip point
    # against the pull-up at full gate drive
    pull_up_current = up.id_vdd * widths["pull_up"]

    def write_balance(bitline):
        drive = vdd - bitline - gate.vth
        drop = trip_v - bitline
        if drive <= 0:
            return -pull_up_current
        current = beta["pass"] * (drive * drop - drop * drop / 2) if drop < drive else beta["pass"] / 2 * drive ** 2
        return current - pull_up_current

    # None: not even a bitline at 0 V pulls Q down to the trip point
    write_v = bisect(write_balance, 0.0, trip_v) if write_balance(0.0) > 0 else None
    return {
        "cell_ratio": beta["pull_down"] / beta["pass"],
        "pull_up_ratio": beta["pull_up"] / beta["pass"],
        "read_mv": read_v * 1e3,
        "read_ua": read_current * 1e6,
        "trip_mv": trip_v * 1e3,
        "read_margin_mv": (trip_v - read_v) * 1e3,
        "pull_up_ua": pull_up_current * 1e6,
        "write_bl_mv": None if write_v is None else write_v * 1e3,
    }


def worst(cells):
    """The corner with the least read margin and the one with the lowest bitline that still writes."""
    if not cells:
        raise HandError("no corner to judge")
    read = min(cells, key=lambda name: cells[name]["read_margin_mv"])
    write = min(cells, key=lambda name: -math.inf if cells[name]["write_bl_mv"] is None
                else cells[name]["write_bl_mv"])
    return read, write


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("workdir", help="folder for one ngspice run per corner")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--limits", default=str(LIMITS), help="the specification, for its corners")
    parser.add_argument("--corners", nargs="*", help="some corners only (default: every corner)")
    arguments = parser.parse_args(argv)

    try:
        corners = corners_of(arguments.limits)
        chosen = arguments.corners or list(corners)
        unknown = [name for name in chosen if name not in corners]
        if unknown:
            raise HandError(f"unknown corner {unknown[0]}, known: {', '.join(corners)}")
        devices = devices_of(arguments.record)
        widths = {role: device.width_um for role, device in devices.items()}
        try:
            ngspice_dir = square_law.kit()
        except square_law.SquareLawError as error:
            raise HandError(str(error)) from None

        rows = {}
        for name in chosen:
            library, vdd, temperature = corners[name]
            figures = kit_figures(name, library, vdd, temperature, devices, Path(arguments.workdir) / name,
                                  ngspice_dir)
            rows[name] = (figures, cell_figures(figures, widths, vdd))
    except HandError as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1

    print("Vth in V, beta of the whole device in mA/V2, ron of the pull-down in Ohm")
    print(f"{'corner':12} {'vth pg':>7} {'vth pd':>7} {'vth pu':>7} {'beta pg':>8} {'beta pd':>8} {'beta pu':>8} "
          f"{'ron pd':>7} {'CR':>5} {'PR':>5} {'read mV':>8} {'trip mV':>8} {'Iread uA':>9} {'Ipu uA':>7} "
          f"{'write BL mV':>12}")
    for name, (figures, cell) in rows.items():
        betas = " ".join(f"{figures[role].beta * widths[role] * 1e3:8.3f}" for role in ("pass", "pull_down", "pull_up"))
        print(f"{name:12} {figures['pass'].vth:7.3f} {figures['pull_down'].vth:7.3f} {figures['pull_up'].vth:7.3f} "
              f"{betas} {figures['pull_down'].ron / widths['pull_down']:7.0f} {cell['cell_ratio']:5.2f} "
              f"{cell['pull_up_ratio']:5.2f} {cell['read_mv']:8.0f} {cell['trip_mv']:8.0f} {cell['read_ua']:9.1f} "
              f"{cell['pull_up_ua']:7.1f} {written(cell['write_bl_mv']):>12}")
    worst_read, worst_write = worst({name: cell for name, (_, cell) in rows.items()})
    highest = max(rows, key=lambda name: rows[name][1]["read_mv"])
    print(f"highest read disturb: {highest}, {rows[highest][1]['read_mv']:.0f} mV; "
          f"least read margin: {worst_read}, {rows[worst_read][1]['read_margin_mv']:.0f} mV; "
          f"lowest write bitline: {worst_write}, {written(rows[worst_write][1]['write_bl_mv'])} mV")
    return 0


def written(millivolts):
    return "none" if millivolts is None else f"{millivolts:.0f}"


if __name__ == "__main__":
    sys.exit(main())
