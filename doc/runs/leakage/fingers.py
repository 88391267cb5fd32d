"""Control lines that print the channel current of every device of both extracted cells, summed over its fingers."""

import sys
from pathlib import Path

# (model, gate, drain and source) of each device of lp_sa_deq; lp_sa_conv lacks mp4a and mp4b
DEVICES = {
    ("nmos", "sae", frozenset({"sm", "vss"})): "mn4",
    ("nmos", "sae", frozenset({"smb", "vss"})): "mn5",
    ("nmos", "sob", frozenset({"so", "sm"})): "mn1",
    ("nmos", "so", frozenset({"sob", "smb"})): "mn3",
    ("nmos", "sob", frozenset({"q", "vss"})): "mnq",
    ("nmos", "so", frozenset({"qb", "vss"})): "mnqb",
    ("pmos", "sae", frozenset({"so", "bl"})): "mp1",
    ("pmos", "sae", frozenset({"sob", "blb"})): "mp3",
    ("pmos", "sae", frozenset({"so", "sm"})): "mp4a",
    ("pmos", "sae", frozenset({"sob", "smb"})): "mp4b",
    ("pmos", "pd", frozenset({"vv", "vdd"})): "mph",
    ("pmos", "sob", frozenset({"so", "vv"})): "mp0",
    ("pmos", "so", frozenset({"sob", "vv"})): "mp2",
    ("pmos", "sob", frozenset({"q", "vdd"})): "mpq",
    ("pmos", "so", frozenset({"qb", "vdd"})): "mpqb",
}
INSTANCES = {"lp_sa_deq": "deq", "lp_sa_conv": "conv"}


def fingers(netlist):
    """(variant, device, instance path) of every finger that is not a dummy on a rail."""
    found = []
    cell = None
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = None
        elif cell in INSTANCES and words and words[0].startswith("x"):
            drain, gate, source, _, model = words[1:6]
            if drain == gate == source:
                continue
            key = (model.removeprefix("sg13_lv_"), gate, frozenset({drain, source}))
            if key not in DEVICES:
                sys.exit(f"fingers.py: {words[0]} of {cell} in {netlist} is no device of the amplifier")
            found.append((INSTANCES[cell], DEVICES[key], f"@n.x{INSTANCES[cell]}.{words[0]}.n{model}[ids]"))
    return found


def main(netlist):
    found = fingers(netlist)
    expected = {"deq": set(DEVICES.values()), "conv": set(DEVICES.values()) - {"mp4a", "mp4b"}}
    for variant, devices in expected.items():
        missing = devices - {device for held, device, _ in found if held == variant}
        if missing:
            sys.exit(f"fingers.py: {netlist} has no {', '.join(sorted(missing))} in {variant}")
    print("* channel current of each device in nA, magnitude summed over its fingers")
    names = []
    for variant, device, vector in found:
        name = f"{device}_{variant}_na"
        if name not in names:
            names.append(name)
            print(f"let {name} = 0")
        print(f"let {name} = {name} + 1e9 * abs({vector})")
    order = [f"{device}_{variant}_na" for variant in INSTANCES.values() for device in DEVICES.values()]
    for name in sorted(names, key=order.index):
        print(f"echo {name} = $&{name}")


if __name__ == "__main__":
    main(sys.argv[1])
