"""Cell netlists built from the sizing record."""

import tomllib
from pathlib import Path

from .circuit import Cell, Device, NMOS, PMOS, Port

RECORDS = Path(__file__).parent / "data"

SA_PORTS = [
    Port("BL", "inout"),
    Port("BLB", "inout"),
    Port("SAE", "input"),
    Port("PD", "input"),
    Port("Q", "output"),
    Port("QB", "output"),
    Port("VDD", "supply"),
    Port("VSS", "supply"),
]

SA_PORTS_ORDER = [port.name for port in SA_PORTS]

# inner nets that carry a label in the layout
PROBED_NETS = ["SO", "SOB", "SM", "SMB"]

# Each side of the latch is two diffusion strips of each type, placed as a
# cross-quad: (strip, side, model)
STRIPS = [
    ("na1", "A", NMOS), ("na2", "A", NMOS), ("nb1", "B", NMOS), ("nb2", "B", NMOS),
    ("pa1", "A", PMOS), ("pa2", "A", PMOS), ("pb1", "B", PMOS), ("pb2", "B", PMOS),
]

# name: (model, drain, gate, source, bulk)
SA_DEVICES = {
    "mph": (PMOS, "VV", "PD", "VDD", "VDD"),
    "mp1": (PMOS, "SO", "SAE", "BL", "VDD"),
    "mp3": (PMOS, "SOB", "SAE", "BLB", "VDD"),
    "mp0": (PMOS, "SO", "SOB", "VV", "VDD"),
    "mp2": (PMOS, "SOB", "SO", "VV", "VDD"),
    "mn1": (NMOS, "SO", "SOB", "SM", "VSS"),
    "mn3": (NMOS, "SOB", "SO", "SMB", "VSS"),
    "mn4": (NMOS, "SM", "SAE", "VSS", "VSS"),
    "mn5": (NMOS, "SMB", "SAE", "VSS", "VSS"),
    "mp4a": (PMOS, "SM", "SAE", "SO", "VDD"),
    "mp4b": (PMOS, "SMB", "SAE", "SOB", "VDD"),
    "mpq": (PMOS, "Q", "SOB", "VDD", "VDD"),
    "mnq": (NMOS, "Q", "SOB", "VSS", "VSS"),
    "mpqb": (PMOS, "QB", "SO", "VDD", "VDD"),
    "mnqb": (NMOS, "QB", "SO", "VSS", "VSS"),
}
DEQ_DEVICES = ("mp4a", "mp4b")


class RecordError(ValueError):
    pass


def read_record(path):
    """Device sizes of one cell's sizing record: name -> (w total um, l um, fingers)."""
    path = Path(path)
    try:
        record = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"sizing record {path}: {error}") from None
    devices = record.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise RecordError(f"sizing record {path}: no [devices] table")
    sizes = {}
    for name, size in devices.items():
        if not (isinstance(size, dict) and set(size) == {"w", "l", "ng"}
                and all(isinstance(size[key], (int, float)) and not isinstance(size[key], bool) for key in size)
                and isinstance(size["ng"], int)):
            raise RecordError(f"sizing record {path}: device {name} needs numbers w, l and an integer ng, got {size}")
        sizes[name] = (float(size["w"]), float(size["l"]), size["ng"])
    return sizes


def strip_dummies(devices):
    """Shorted dummies closing both ends of every strip, gate on the rail."""
    dummies = []
    for strip, side, model in STRIPS:
        rail = "VSS" if model == NMOS else "VDD"
        latch = {("A", NMOS): "mn1", ("B", NMOS): "mn3", ("A", PMOS): "mp0", ("B", PMOS): "mp2"}[side, model]
        length = max(devices[name].l for name in (("mn4", "mn5") if model == NMOS else ("mph",)))
        for end in ("l", "r"):
            dummies.append(Device(f"md_{strip}{end}", model, rail, rail, rail, rail, devices[latch].finger_w,
                                  length, dummy=True))
    return dummies


def checked_sizes(name, sizes, wanted):
    """The sizes of a record that names exactly the wanted devices."""
    missing = [key for key in wanted if key not in sizes]
    extra = [key for key in sizes if key not in wanted]
    if missing or extra:
        raise RecordError(f"sizing record of {name}: "
                          + "; ".join(part for part in (missing and f"no size for {', '.join(missing)}",
                                                        extra and f"unknown devices {', '.join(extra)}") if part))
    return sizes


def sense_amp(name="lp_sa_deq", sizes=None):
    """The amplifier from a sizing record; lp_sa_deq has the DEQ PMOS, lp_sa_conv not."""
    if sizes is None:
        sizes = read_record(RECORDS / f"{name}.toml")
    wanted = [device for device in SA_DEVICES if name == "lp_sa_deq" or device not in DEQ_DEVICES]
    checked_sizes(name, sizes, wanted)
    devices = {}
    for device in wanted:
        model, d, g, s, b = SA_DEVICES[device]
        devices[device] = Device(device, model, d, g, s, b, *sizes[device])
    return Cell(name, list(SA_PORTS), list(devices.values()) + strip_dummies(devices))


# 6T tile: name: (role in the record, model, drain, gate, source, bulk)
BITCELL_DEVICES = {
    "mpgl": ("pass", NMOS, "BL", "WL", "Q", "VSS"),
    "mpgr": ("pass", NMOS, "BLB", "WL", "QB", "VSS"),
    "mpdl": ("pull_down", NMOS, "Q", "QB", "VSS", "VSS"),
    "mpdr": ("pull_down", NMOS, "QB", "Q", "VSS", "VSS"),
    "mpul": ("pull_up", PMOS, "Q", "QB", "VDD", "VDD"),
    "mpur": ("pull_up", PMOS, "QB", "Q", "VDD", "VDD"),
}
BITCELL_PORTS = [Port("BL", "inout"), Port("BLB", "inout"), Port("WL", "input"),
                 Port("VDD", "supply"), Port("VSS", "supply")]

# precharge set: name: (model, drain, gate, source, bulk)
PRECHARGE_DEVICES = {
    "mprl": (PMOS, "BL", "PCB", "VDD", "VDD"),
    "mprr": (PMOS, "BLB", "PCB", "VDD", "VDD"),
    "mpeq": (PMOS, "BL", "PCB", "BLB", "VDD"),
}
PRECHARGE_PORTS = [Port("BL", "inout"), Port("BLB", "inout"), Port("PCB", "input"), Port("VDD", "supply")]

COLUMN_ROWS = 64


def bitcell_devices(sizes=None, row=None, column=None):
    """The six devices of one tile; in a column, names and inner nets carry the row, in an array the column too."""
    if sizes is None:
        sizes = read_record(RECORDS / "lp_bitcell.toml")
    checked_sizes("lp_bitcell", sizes, ("pass", "pull_down", "pull_up"))
    suffix = "" if row is None else f"_{row}"
    rename = {} if row is None else {"Q": f"Q{row}", "QB": f"QB{row}", "WL": f"WL{row}"}
    if column is not None:
        suffix += f"_{column}"
        rename.update({"Q": f"Q{row}_{column}", "QB": f"QB{row}_{column}",
                       "BL": f"BL{column}", "BLB": f"BLB{column}"})
    devices = []
    for name, (role, model, d, g, s, b) in BITCELL_DEVICES.items():
        d, g, s = (rename.get(net, net) for net in (d, g, s))
        devices.append(Device(name + suffix, model, d, g, s, b, *sizes[role]))
    return devices


def bitcell(sizes=None):
    return Cell("lp_bitcell", list(BITCELL_PORTS), bitcell_devices(sizes))


def renamed(devices, suffix, nets):
    """Devices with suffix on their names and nets renamed, for a cell placed in a larger one."""
    return [Device(device.name + suffix, device.model, *(nets.get(net, net) for net in
                                                         (device.d, device.g, device.s, device.b)),
                   device.w, device.l, device.ng, device.dummy) for device in devices]


def precharge_devices(sizes=None):
    if sizes is None:
        sizes = read_record(RECORDS / "lp_bl_precharge.toml")
    checked_sizes("lp_bl_precharge", sizes, tuple(PRECHARGE_DEVICES))
    return [Device(name, model, d, g, s, b, *sizes[name])
            for name, (model, d, g, s, b) in PRECHARGE_DEVICES.items()]


def precharge(sizes=None):
    return Cell("lp_bl_precharge", list(PRECHARGE_PORTS), precharge_devices(sizes))


def column(rows=COLUMN_ROWS, bitcell_sizes=None, precharge_sizes=None):
    """lp_column64: the tiles of every row on one bitline pair, the precharge set on top."""
    ports = [Port("BL", "inout"), Port("BLB", "inout"), Port("PCB", "input")]
    ports += [Port(f"WL{row}", "input") for row in range(rows)]
    ports += [Port("VDD", "supply"), Port("VSS", "supply")]
    devices = [device for row in range(rows) for device in bitcell_devices(bitcell_sizes, row)]
    return Cell(f"lp_column{rows}", ports, devices + precharge_devices(precharge_sizes))


ARRAY_ROWS = 16
ARRAY_COLUMNS = 2


def array_ports(rows=ARRAY_ROWS, columns=ARRAY_COLUMNS):
    ports = []
    for column in range(columns):
        ports += [Port(f"BL{column}", "inout"), Port(f"BLB{column}", "inout")]
    ports.append(Port("PCB", "input"))
    ports += [Port(f"WL{row}", "input") for row in range(rows)]
    ports += [Port("SAE", "input"), Port("PD", "input")]
    for column in range(columns):
        ports += [Port(f"DO{column}", "output"), Port(f"DOB{column}", "output")]
    ports += [Port("VDD", "supply"), Port("VSS", "supply")]
    return ports


def array(rows=ARRAY_ROWS, columns=ARRAY_COLUMNS, bitcell_sizes=None, precharge_sizes=None, amplifier=None):
    """lp_array16x2: columns of tiles, each with its precharge set and an lp_sa_deq on its bitline pair.

    The amplifier's inner nets and every device name carry the column, so
    that the schematic is flat like the layout that Magic extracts.
    """
    amplifier = amplifier or sense_amp("lp_sa_deq")
    devices = []
    for column in range(columns):
        for row in range(rows):
            devices += bitcell_devices(bitcell_sizes, row, column)
        bitlines = {"BL": f"BL{column}", "BLB": f"BLB{column}"}
        devices += renamed(precharge_devices(precharge_sizes), f"_{column}", bitlines)
        inner = {net: f"{net}_{column}" for net in amplifier.nets() if net not in ("SAE", "PD", "VDD", "VSS")}
        inner.update(bitlines, Q=f"DO{column}", QB=f"DOB{column}")
        devices += renamed(amplifier.devices, f"_{column}", inner)
    return Cell(f"lp_array{rows}x{columns}", array_ports(rows, columns), devices)


CELLS = {
    "lp_sa_deq": lambda: sense_amp("lp_sa_deq"),
    "lp_sa_conv": lambda: sense_amp("lp_sa_conv"),
    "lp_bitcell": bitcell,
    "lp_bl_precharge": precharge,
    "lp_column64": column,
    "lp_array16x2": array,
}


def get(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known cells: {', '.join(sorted(CELLS))}") from None
