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

# Each side of the latch is two diffusion strips of each type, placed as a
# cross-quad: (strip, side, model)
STRIPS = [
    ("na1", "A", NMOS), ("na2", "A", NMOS), ("nb1", "B", NMOS), ("nb2", "B", NMOS),
    ("pa1", "A", PMOS), ("pa2", "A", PMOS), ("pb1", "B", PMOS), ("pb2", "B", PMOS),
]


def strip_dummies(size):
    """Shorted dummies closing both ends of every strip, gate on the rail."""
    dummies = []
    for strip, _, model in STRIPS:
        rail = "VSS" if model == NMOS else "VDD"
        width, _, fingers = size["latch_n" if model == NMOS else "latch_p"]
        length = size["footer" if model == NMOS else "header"][1]
        for end in ("l", "r"):
            dummies.append(Device(f"md_{strip}{end}", model, rail, rail, rail, rail, width / fingers, length,
                                  dummy=True))
    return dummies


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
    devices += strip_dummies(size)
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
