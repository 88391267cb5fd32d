"""Hand estimate of the time for VV to reach 90% of VDD after the power-down release."""

import argparse
import math
import re
import sys
from pathlib import Path

from ledger_pair.cap_match import CapMatchError, pick_cell, read_netlist

NET = "vv"
RATIO_LIMIT = 2.0
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class HandError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"{path}: cannot read the {what} ({error})") from None


def junction_parameter(text, name, path):
    """Zero-bias junction capacitance of sg13_lv_pmos from the kit's parameter file, the same in every bin."""
    values = set(re.findall(rf"\b{name}\s*=\s*'({NUMBER})\*sg13g2_lv_pmos_{name}'", text))
    if len(values) != 1:
        raise HandError(f"{path}: {len(values)} values of {name} for sg13_lv_pmos, expected one")
    return float(values.pop())


def one_figure(text, pattern, what, path):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise HandError(f"{path}: {len(found)} values of {what}, expected one")
    return float(found[0])


def estimate(netlist, parameters, vdd, saturation_current):
    try:
        _, nets = pick_cell(read_netlist(netlist), "lp_sa_deq", netlist)
    except CapMatchError as error:
        raise HandError(str(error)) from None
    if NET not in nets.totals:
        raise HandError(f"{netlist}: no net {NET}")
    totals = nets.totals[NET]
    if totals["nmos_area"] or totals["nmos_perimeter"]:
        raise HandError(f"{netlist}: {NET} has an n+ junction, expected p+ only")
    if not totals["pmos_area"]:
        raise HandError(f"{netlist}: {NET} has no p+ junction")

    text = read_text(parameters, "kit's parameters")
    bottom = junction_parameter(text, "cjorbot", parameters)      # F/m2
    sidewall = junction_parameter(text, "cjorsti", parameters)    # F/m

    # zero bias is the upper end: the junction starts reverse biased by VDD
    wiring = totals["wiring"]
    junction = (bottom * totals["pmos_area"] * 1e-12 + sidewall * totals["pmos_perimeter"] * 1e-6) * 1e15
    capacitance = wiring + junction

    # switching resistance of the header, 3/4 VDD over its saturation current
    resistance = 0.75 * vdd / saturation_current
    time = math.log(10) * resistance * capacitance * 1e-15
    return {
        "wiring_ff": wiring,
        "junction_ff": junction,
        "c_vv_ff": capacitance,
        "r_header_kohm": resistance / 1e3,
        "hand_ps": time * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--parameters", required=True, help="the kit's sg13g2_moslv_parm.lib")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--header", required=True, help="log of the header's DC run, with id_sat = A")
    parser.add_argument("--bench", required=True, help="output of signoff sim for the wake bench")
    arguments = parser.parse_args(argv)

    try:
        current = one_figure(read_text(arguments.header, "header run"), rf"^id_sat = ({NUMBER})\s*$",
                             "id_sat", arguments.header)
        bench = one_figure(read_text(arguments.bench, "wake run"), rf"[ ,]vv_ps=({NUMBER})\b", "vv_ps",
                           arguments.bench)
        if current <= 0 or bench <= 0:
            raise HandError(f"id_sat of {current:g} A or vv_ps of {bench:g} ps is not positive")
        figures = estimate(arguments.netlist, arguments.parameters, arguments.vdd, current)
    except HandError as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1

    figures["id_sat_ua"] = current * 1e6
    figures["bench_ps"] = bench
    figures["ratio"] = bench / figures["hand_ps"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if not 1 / RATIO_LIMIT <= figures["ratio"] <= RATIO_LIMIT:
        print(f"hand: the bench and the hand estimate differ by more than a factor of {RATIO_LIMIT:g}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
