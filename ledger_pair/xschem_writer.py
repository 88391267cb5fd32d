"""Xschem schematic and symbol of a cell, built from its device list."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import cells
from .circuit import NMOS, PMOS

XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"

# xschem takes .subckt only from a top level that is flagged as one, and
# only the last --tcl option counts, so both settings share one string.
NETLIST_COMMAND = [
    "xschem", "-n", "-s", "-q", "-x",
    "--rcfile", "{pdk_root}/ihp-sg13g2/libs.tech/xschem/xschemrc",
    "--tcl", "set undo_type memory; set top_is_subckt 1",
    "-o", "{netlist_dir}",
    "-N", "{cell}.spice",
    "{cell}.sch",
]

# the kit's symbols always print m=@m; repeated devices are repeated instances here
INSTANCE_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"'

DEVICE_SYMBOLS = {NMOS: "sg13g2_pr/sg13_lv_nmos.sym", PMOS: "sg13g2_pr/sg13_lv_pmos.sym"}
PORT_SYMBOLS = {"input": "ipin.sym", "output": "opin.sym", "inout": "iopin.sym", "supply": "iopin.sym"}
PIN_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout", "supply": "inout"}

# pin offsets of the kit MOS symbols, unrotated
MOS_PINS = {
    NMOS: {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    PMOS: {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}

# schematic grid
COLUMN_PITCH = 300
ROW_PITCH = 220
ROW_LENGTH = 8
PORT_PITCH = 40

# symbol geometry
SIDE_PITCH = 40
RAIL_PITCH = 80
SYMBOL_STUB = 20

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class WriteError(OSError):
    pass


def _number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def _check_name(kind, name):
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"{kind} name {name!r} is not a plain identifier")


def _check_cell(cell):
    _check_name("cell", cell.name)
    if not cell.ports:
        raise ValueError(f"cell {cell.name} has no ports")
    if not cell.devices:
        raise ValueError(f"cell {cell.name} has no devices")

    seen = set()
    for port in cell.ports:
        _check_name(f"cell {cell.name} port", port.name)
        if port.name in seen:
            raise ValueError(f"cell {cell.name}: port {port.name} appears twice")
        seen.add(port.name)

    seen = set()
    for device in cell.devices:
        _check_name(f"cell {cell.name} device", device.name)
        if device.name in seen:
            raise ValueError(f"cell {cell.name}: device {device.name} appears twice")
        seen.add(device.name)
        if device.model not in DEVICE_SYMBOLS:
            raise ValueError(f"cell {cell.name}: device {device.name} has no xschem symbol "
                             f"for model {device.model}")
        for pin in "dgsb":
            _check_name(f"cell {cell.name} device {device.name} net", getattr(device, pin))


def _check_target(cell, path, suffix):
    path = Path(path)
    if path.suffix != suffix or path.stem != cell.name:
        # xschem names the subcircuit after the file and pairs .sym with .sch by name
        raise ValueError(f"{path}: file name must be {cell.name}{suffix}")
    return path


# schematic

def _device_groups(cell):
    groups = [
        ("PMOS", [d for d in cell.devices if d.model == PMOS and not d.dummy]),
        ("NMOS", [d for d in cell.devices if d.model == NMOS and not d.dummy]),
        ("PMOS dummies", [d for d in cell.devices if d.model == PMOS and d.dummy]),
        ("NMOS dummies", [d for d in cell.devices if d.model == NMOS and d.dummy]),
    ]
    return [(title, devices) for title, devices in groups if devices]


def _placements(cell):
    """Rows of (title, [(device, x, y)]), each group balanced over its rows."""
    rows = []
    row = 0
    for title, devices in _device_groups(cell):
        row_count = -(-len(devices) // ROW_LENGTH)
        per_row = -(-len(devices) // row_count)
        for start in range(0, len(devices), per_row):
            y = row * ROW_PITCH
            placed = [(device, column * COLUMN_PITCH, y)
                      for column, device in enumerate(devices[start:start + per_row])]
            rows.append((title if start == 0 else None, placed))
            row += 1
    return rows


def _device_lines(device, x, y):
    """Instance, pin wires and net labels of one device."""
    pins = MOS_PINS[device.model]
    props = (f"name={device.name} w={_number(device.w)}u l={_number(device.l)}u "
             f"ng={device.ng} model={device.model} spiceprefix=X {INSTANCE_FORMAT}")
    wires = []
    labels = []

    for pin in "dgsb":
        net = getattr(device, pin)
        pin_x, pin_y = x + pins[pin][0], y + pins[pin][1]
        if pin == "g":
            end_x, end_y, flip = pin_x - 60, pin_y, 0
        elif pin == "b":
            end_x, end_y, flip = pin_x + 80, pin_y, 1
        else:
            end_x, end_y, flip = pin_x, pin_y + (30 if pin_y > y else -30), 1
        wires.append(f"N {pin_x} {pin_y} {end_x} {end_y} {{lab={net}}}")
        labels.append(f"C {{lab_pin.sym}} {end_x} {end_y} 0 {flip} "
                      f"{{name=l_{device.name}_{pin} sig_type=std_logic lab={net}}}")

    instance = f"C {{{DEVICE_SYMBOLS[device.model]}}} {x} {y} 0 0 {{{props}}}"
    return wires, [instance] + labels


def schematic_text(cell):
    _check_cell(cell)
    rows = _placements(cell)
    width = max(len(placed) for _, placed in rows) * COLUMN_PITCH

    texts = [f"T {{{cell.name}}} -300 -200 0 0 0.6 0.6 {{}}"]
    wires = []
    instances = []

    # ports first, in cell order, because xschem lists the .subckt pins in file order
    left = [port for port in cell.ports if port.direction != "output"]
    right = [port for port in cell.ports if port.direction == "output"]
    for port in cell.ports:
        column = left if port.direction != "output" else right
        x = -260 if column is left else width
        y = column.index(port) * PORT_PITCH
        instances.append(f"C {{{PORT_SYMBOLS[port.direction]}}} {x} {y} 0 0 "
                         f"{{name=p_{port.name} lab={port.name}}}")

    for title, placed in rows:
        if title:
            y = placed[0][2]
            texts.append(f"T {{{title}}} -100 {y - 100} 0 0 0.4 0.4 {{}}")
        for device, x, y in placed:
            device_wires, device_instances = _device_lines(device, x, y)
            wires += device_wires
            instances += device_instances

    names = [re.search(r"\{name=(\S+)", line).group(1) for line in instances]
    clashes = sorted({name for name in names if names.count(name) > 1})
    if clashes:
        raise ValueError(f"cell {cell.name}: instance names clash: {', '.join(clashes)}")

    header = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + texts + wires + instances) + "\n"


# symbol

def _rail_sides(cell):
    """Inouts and PMOS bulk rails go on top, the other supplies at the bottom."""
    pmos_bulks = {d.b for d in cell.devices if d.model == PMOS}
    top, bottom = [], []
    for port in cell.ports:
        if port.direction == "inout" or (port.direction == "supply" and port.name in pmos_bulks):
            top.append(port)
        elif port.direction == "supply":
            bottom.append(port)
    return top, bottom


def symbol_pins(cell):
    """(port, side, x, y) of each symbol pin end, in port order."""
    left = [port for port in cell.ports if port.direction == "input"]
    right = [port for port in cell.ports if port.direction == "output"]
    top, bottom = _rail_sides(cell)

    half_width = (max(len(top), len(bottom), 1) + 1) * RAIL_PITCH // 2
    half_height = (max(len(left), len(right), 1) + 1) * SIDE_PITCH // 2

    def spread(ports, pitch):
        return [(port, (2 * index - len(ports) + 1) * pitch // 2) for index, port in enumerate(ports)]

    place = {}
    for port, y in spread(left, SIDE_PITCH):
        place[port.name] = ("left", -half_width - SYMBOL_STUB, y)
    for port, y in spread(right, SIDE_PITCH):
        place[port.name] = ("right", half_width + SYMBOL_STUB, y)
    for port, x in spread(top, RAIL_PITCH):
        place[port.name] = ("top", x, -half_height - SYMBOL_STUB)
    for port, x in spread(bottom, RAIL_PITCH):
        place[port.name] = ("bottom", x, half_height + SYMBOL_STUB)

    pins = [(port,) + place[port.name] for port in cell.ports]
    return pins, half_width, half_height


def symbol_text(cell):
    _check_cell(cell)
    pins, half_width, half_height = symbol_pins(cell)

    lines = [
        XSCHEM_VERSION,
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # outline
    corners = [(-half_width, -half_height), (half_width, -half_height),
               (half_width, half_height), (-half_width, half_height)]
    for (start_x, start_y), (end_x, end_y) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {start_x} {start_y} {end_x} {end_y} {{}}")

    # stubs and pin names
    stub = {"left": (1, 0), "right": (-1, 0), "top": (0, 1), "bottom": (0, -1)}
    name_place = {
        "left": (5, 0, 0, "vcenter=true"),
        "right": (-5, 0, 1, "vcenter=true"),
        "top": (0, 4, 0, "hcenter=true"),
        "bottom": (0, -14, 0, "hcenter=true"),
    }
    for port, side, x, y in pins:
        step_x, step_y = stub[side]
        edge_x, edge_y = x + step_x * SYMBOL_STUB, y + step_y * SYMBOL_STUB
        lines.append(f"L 4 {x} {y} {edge_x} {edge_y} {{}}")
        offset_x, offset_y, flip, align = name_place[side]
        lines.append(f"T {{{port.name}}} {edge_x + offset_x} {edge_y + offset_y} "
                     f"0 {flip} 0.2 0.2 {{{align}}}")

    # pins, in port order so @pinlist matches the .subckt
    for port, side, x, y in pins:
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                     f"{{name={port.name} dir={PIN_DIRECTIONS[port.direction]}}}")

    lines.append(f"T {{@symname}} 0 -10 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} {half_width} {half_height + 5} 0 1 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# file writing

def _write_files(texts):
    """Write every (path, text) through a temp file, renaming only when all are staged."""
    staged = []
    current = None
    try:
        for path, text in texts:
            current = path
            if path.is_dir():
                raise IsADirectoryError(21, "a folder is in the way", str(path))
            temp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
            handle = os.open(temp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
            staged.append((temp, path))
            with os.fdopen(handle, "w", encoding="ascii", newline="\n") as stream:
                stream.write(text)
        for temp, path in staged:
            current = path
            os.replace(temp, path)
    except OSError as error:
        for temp, _ in staged:
            if os.path.lexists(temp):
                os.unlink(temp)
        reason = error.strerror or str(error)
        raise WriteError(f"cannot write {current}: {reason}") from error


def write_schematic(cell, path):
    path = _check_target(cell, path, ".sch")
    _write_files([(path, schematic_text(cell))])


def write_symbol(cell, path):
    path = _check_target(cell, path, ".sym")
    _write_files([(path, symbol_text(cell))])


def write_cell(cell, folder):
    folder = Path(folder)
    texts = [(folder / f"{cell.name}.sch", schematic_text(cell)),
             (folder / f"{cell.name}.sym", symbol_text(cell))]
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise WriteError(f"cannot create output folder {folder}: "
                         f"{error.strerror or error}") from error
    _write_files(texts)
    return [path for path, _ in texts]


def netlist_command(cell_name, netlist_dir, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set, so the xschemrc of the kit cannot be found")
    return [part.format(pdk_root=pdk_root, netlist_dir=netlist_dir, cell=cell_name)
            for part in NETLIST_COMMAND]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ledger_pair.xschem_writer",
                                     description="Write CELL.sch and CELL.sym for xschem.")
    parser.add_argument("cell")
    parser.add_argument("outdir")
    args = parser.parse_args(argv)

    try:
        cell = cells.get(args.cell)
        written = write_cell(cell, args.outdir)
    except KeyError as error:
        parser.exit(1, f"{parser.prog}: error: {error.args[0]}\n")
    except (ValueError, OSError) as error:
        parser.exit(1, f"{parser.prog}: error: cell {args.cell}: {error}\n")
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
