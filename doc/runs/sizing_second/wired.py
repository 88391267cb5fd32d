"""Schematic of lp_sa_deq with the record's wiring, and any extra capacitor, inside the subcircuit."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from ledger_pair.sizing import write_whole

CELL = "lp_sa_deq"
NETS = {"SO": "wiring_so_ff", "SOB": "wiring_so_ff", "SM": "wiring_sm_ff", "SMB": "wiring_sm_ff"}
DEVICE = re.compile(r"^X(\w+)\s+(?:\S+\s+){4}sg13_lv_[np]mos\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)\s*$", re.I)


class WiringError(Exception):
    pass


def read_record(path):
    try:
        record = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise WiringError(f"record {path}: {error}") from None
    devices = record.get("devices")
    figures = record.get("figures")
    if not isinstance(devices, dict) or not devices:
        raise WiringError(f"record {path}: no [devices] table")
    if not isinstance(figures, dict):
        raise WiringError(f"record {path}: no [figures] table, so no wiring to add")
    wires = {}
    for name in sorted(set(NETS.values())):
        value = figures.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise WiringError(f"record {path}: figure {name} is {value!r}, expected a number of fF")
        wires[name] = float(value)
    return devices, wires


def subcircuit(text, path):
    """Lines of the lp_sa_deq subcircuit, from its .subckt line to its .ends line."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}\s", line, re.I)]
    if len(starts) != 1:
        raise WiringError(f"{path}: {len(starts)} subcircuits {CELL}, expected 1")
    for k in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[k], re.I):
            return lines[starts[0]:k + 1]
        if re.match(r"\.subckt\b", lines[k], re.I):
            break
    raise WiringError(f"{path}: the subcircuit {CELL} has no .ends")


def check_sizes(body, devices, path):
    """Every device of the record with its own size in the netlist, so that a stale netlist fails."""
    drawn = {}
    for line in body:
        match = DEVICE.match(line)
        if match:
            drawn[match.group(1).lower()] = (float(match.group(2)), float(match.group(3)), int(match.group(4)))
    for name, size in devices.items():
        if not isinstance(size, dict) or set(size) != {"w", "l", "ng"}:
            raise WiringError(f"record: device {name} needs w, l and ng, got {size!r}")
        if name.lower() not in drawn:
            raise WiringError(f"{path}: no device X{name} of the record")
        w, l, ng = drawn[name.lower()]
        if abs(w - size["w"]) > 1e-6 or abs(l - size["l"]) > 1e-6 or ng != size["ng"]:
            raise WiringError(f"{path}: X{name} is w={w} l={l} ng={ng} but the record has w={size['w']} "
                              f"l={size['l']} ng={size['ng']}")


def wired(text, path, devices, wires, extra):
    body = subcircuit(text, path)
    try:
        check_sizes(body, devices, path)
    except WiringError as error:
        raise WiringError(f"{error}; rebuild the netlist") from None
    for net in list(NETS) + [net for net, _ in extra]:
        if not any(re.search(rf"\s{net}(\s|$)", line) for line in body[1:-1]):
            raise WiringError(f"{path}: no net {net} inside {CELL}")
    caps = [f"Cwire_{net.lower()} {net} VSS {wires[figure]:.6g}f" for net, figure in NETS.items()]
    caps += [f"Cextra_{net.lower()} {net} VSS {value:.6g}f" for net, value in extra]
    return "\n".join(body[:-1] + caps + body[-1:]) + "\n"


def extra_cap(text):
    net, _, value = text.partition("=")
    try:
        farads = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected NET=fF, got {text!r}") from None
    if net not in NETS or farads <= 0:
        raise argparse.ArgumentTypeError(f"expected one of {', '.join(NETS)} and a positive fF, got {text!r}")
    return net, farads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("record")
    parser.add_argument("out")
    parser.add_argument("--add", type=extra_cap, action="append", default=[], metavar="NET=fF")
    arguments = parser.parse_args(argv)
    try:
        devices, wires = read_record(arguments.record)
        try:
            text = Path(arguments.netlist).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise WiringError(f"{arguments.netlist}: {error}") from None
        write_whole(arguments.out, wired(text, arguments.netlist, devices, wires, arguments.add))
    except WiringError as error:
        print(f"wired: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
