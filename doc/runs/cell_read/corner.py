"""Corner header of one single-cell run: models, temperature and supply."""

import re
import sys
from pathlib import Path

# the typical corner, then the 16 conditions in the order of the sign-off limits
CORNERS = ["tt"] + [f"{process}_{vdd}_{temp}"
                    for vdd in ("1v32", "1v08") for temp in ("m55", "125") for process in ("ff", "fs", "sf", "ss")]
CONDITION = re.compile(r"(ff|fs|sf|ss)_(\d)v(\d\d)_(m?)(\d+)")


class CornerError(ValueError):
    pass


def conditions(name):
    """Model section, supply in V and temperature in C of a corner name."""
    if name == "tt":
        return "mos_tt", 1.2, 25
    match = CONDITION.fullmatch(name)
    if name not in CORNERS or not match:
        raise CornerError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    process, volts, hundredths, minus, degrees = match.groups()
    return f"mos_{process}", int(volts) + int(hundredths) / 100, -int(degrees) if minus else int(degrees)


def header(name):
    library, vdd, temperature = conditions(name)
    return "\n".join([
        f"* {name}, written by doc/runs/cell_read/corner.py",
        "* the kit's .spiceinit puts the model folder on the sourcepath",
        f".lib cornerMOSlv.lib {library}",
        f".temp {temperature}",
        f".param vdd={vdd:g}",
    ]) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: corner.py CORNER OUT", file=sys.stderr)
        return 2
    try:
        text = header(argv[0])
    except CornerError as error:
        print(f"corner: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
