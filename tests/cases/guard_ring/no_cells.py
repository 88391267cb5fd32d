"""A GDS library that holds no cell."""

from pathlib import Path

import klayout.db as db

from ring_drawing import CELL, DBU, NETLIST, run


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = DBU
    gds = folder / f"{CELL}.gds"
    layout.write(str(gds))
    spice = folder / f"{CELL}.spice"
    spice.write_text(NETLIST)
    return gds, spice


if __name__ == "__main__":
    run(build)
