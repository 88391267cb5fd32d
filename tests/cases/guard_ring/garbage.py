"""Text where the GDS should be."""

from pathlib import Path

from ring_drawing import CELL, NETLIST, run


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{CELL}.gds"
    gds.write_bytes(b"this is not a stream file\n" * 40)
    spice = folder / f"{CELL}.spice"
    spice.write_text(NETLIST)
    return gds, spice


if __name__ == "__main__":
    run(build)
