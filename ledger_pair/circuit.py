"""Device-level description shared by the schematic and layout writers."""

from dataclasses import dataclass, field

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MODELS = (NMOS, PMOS)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float  # total width in um, all fingers
    l: float  # um
    ng: int = 1
    dummy: bool = False

    def __post_init__(self):
        if self.model not in MODELS:
            raise ValueError(f"device {self.name}: unknown model {self.model!r}")
        if self.ng < 1:
            raise ValueError(f"device {self.name}: ng must be at least 1, got {self.ng}")
        if self.w <= 0 or self.l <= 0:
            raise ValueError(f"device {self.name}: w and l must be positive")

    @property
    def finger_w(self):
        return self.w / self.ng


@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # input, output, inout, supply

    def __post_init__(self):
        if self.direction not in ("input", "output", "inout", "supply"):
            raise ValueError(f"port {self.name}: unknown direction {self.direction!r}")


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"cell {self.name} has no device {name}")

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.d, device.g, device.s, device.b):
                if net not in found:
                    found.append(net)
        return found
