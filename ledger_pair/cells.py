"""Cell netlists built from the sizing record."""

from .circuit import Cell, Device, NMOS, PMOS, Port
from .sizing import START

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

# matched pairs drawn as cross-quads: (device A, device B, sizing key)
QUAD_PAIRS = [("mp0", "mp2", "latch_p"), ("mn1", "mn3", "latch_n"), ("mn4", "mn5", "footer")]

# dummy ends of each S-D-S unit: two units per device, two ends per unit
DUMMY_ENDS = ("1l", "1r", "2l", "2r")


def _dummies(device):
    """Shorted end dummies of a cross-quad device, gate on its rail."""
    rail = "VSS" if device.model == NMOS else "VDD"
    return [
        Device(f"{device.name}_d{end}", device.model, device.s, rail, device.s, device.b,
               device.finger_w, device.l, 1, dummy=True)
        for end in DUMMY_ENDS
    ]


def sense_amp(name="lp_sa_deq", deq=True):
    size = START
    devices = [
        Device("mph", PMOS, "VV", "PD", "VDD", "VDD", *size["header"]),
        Device("mp1", PMOS, "SO", "SAE", "BL", "VDD", *size["pass"]),
        Device("mp3", PMOS, "SOB", "SAE", "BLB", "VDD", *size["pass"]),
        Device("mp0", PMOS, "SO", "SOB", "VV", "VDD", *size["latch_p"]),
        Device("mp2", PMOS, "SOB", "SO", "VV", "VDD", *size["latch_p"]),
        Device("mn1", NMOS, "SO", "SOB", "SM", "VSS", *size["latch_n"]),
        Device("mn3", NMOS, "SOB", "SO", "SMB", "VSS", *size["latch_n"]),
        Device("mn4", NMOS, "SM", "SAE", "VSS", "VSS", *size["footer"]),
        Device("mn5", NMOS, "SMB", "SAE", "VSS", "VSS", *size["footer"]),
    ]
    if deq:
        devices += [
            Device("mp4a", PMOS, "SM", "SAE", "SO", "VDD", *size["deq"]),
            Device("mp4b", PMOS, "SMB", "SAE", "SOB", "VDD", *size["deq"]),
        ]
    devices += [
        Device("mpq", PMOS, "Q", "SOB", "VDD", "VDD", *size["inv_p"]),
        Device("mnq", NMOS, "Q", "SOB", "VSS", "VSS", *size["inv_n"]),
        Device("mpqb", PMOS, "QB", "SO", "VDD", "VDD", *size["inv_p"]),
        Device("mnqb", NMOS, "QB", "SO", "VSS", "VSS", *size["inv_n"]),
    ]
    for first, second, _ in QUAD_PAIRS:
        for device_name in (first, second):
            devices += _dummies(next(d for d in devices if d.name == device_name))
    return Cell(name, list(SA_PORTS), devices)


CELLS = {
    "lp_sa_deq": lambda: sense_amp("lp_sa_deq", deq=True),
    "lp_sa_conv": lambda: sense_amp("lp_sa_conv", deq=False),
}


def get(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known cells: {', '.join(sorted(CELLS))}") from None
