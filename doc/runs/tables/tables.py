"""Tables of the sense, wake and offset figures for doc/sense.md and doc/offset.md, from the run folders of a sign-off run."""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ff_1v32_m55", "fs_1v32_m55", "sf_1v32_m55", "ss_1v32_m55", "ff_1v32_125", "fs_1v32_125",
           "sf_1v32_125", "ss_1v32_125", "ff_1v08_m55", "fs_1v08_m55", "sf_1v08_m55", "ss_1v08_m55",
           "ff_1v08_125", "fs_1v08_125", "sf_1v08_125", "ss_1v08_125"]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

SENSE = [("delay_ps", "delay (ps)", 1), ("conv_delay_ps", "lp_sa_conv delay (ps)", 1),
         ("source_ps", "source at VDD/2 (ps)", 1), ("loser_ps", "losing node at VDD/2 (ps)", 1),
         ("win_low_v", "winning node low (V)", 2), ("other_output_v", "other output (V)", 3),
         ("conv_other_output_v", "lp_sa_conv other output (V)", 3)]
WAKE = [("first_read_ns", "wake (ns)", 3), ("sae_ns", "first SAE (ns)", 2), ("vv_ps", "VV at 90% (ps)", 1),
        ("conv_first_read_ns", "lp_sa_conv wake (ns)", 3), ("conv_sae_ns", "lp_sa_conv first SAE (ns)", 2)]


def figures(log):
    """The name = value lines of one run log, or an empty dict when there is no log."""
    try:
        text = log.read_text()
    except OSError:
        return {}
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.M)}


def run_log(spec, bench, corner, suffix):
    return spec / bench / f"{corner}_{suffix}" / "run.log"


def table(spec, bench, suffix, columns):
    lines = ["| corner | " + " | ".join(label for _, label, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in CORNERS:
        values = figures(run_log(spec, bench, corner, suffix))
        cells = [f"{values[name]:.{digits}f}" if name in values else "none" for name, _, digits in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def rows(spec):
    found = {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {})[corner] = float(record["value"])
    return found


def cost(spec, corners):
    """Offset, delay and energy of both variants side by side."""
    values = rows(spec)
    lines = ["| corner | variant | offset sigma (mV) | systematic offset (mV) | delay (ps) | energy (fJ) | SAE energy (fJ) |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        offset = figures(run_log(spec, "offset", corner, "cload_10f"))
        sense = figures(run_log(spec, "sense", corner, "cload_10f_vdiff_0.1"))
        for variant, prefix, sigma_row in (("lp_sa_deq", "", "offset_sigma"), ("lp_sa_conv", "conv_", "conv_offset_sigma")):
            cells = [values.get(sigma_row, {}).get(corner), offset.get(f"{prefix}offset_mv"),
                     sense.get(f"{prefix}delay_ps"), sense.get(f"{prefix}energy_fj"), sense.get(f"{prefix}sae_energy_fj")]
            text = ["none" if value is None else f"{value:.{digits}f}" for value, digits in zip(cells, (2, 2, 1, 1, 1))]
            lines.append(f"| {corner} | {variant} | " + " | ".join(text) + " |")
    return lines


def offset(spec):
    """Systematic offset, sigma, mean less and plus three sigma, and the sigma of lp_sa_conv, per corner."""
    values = rows(spec)
    totals = {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "offset_total":
                totals.setdefault(record["where"].split()[0], []).append(float(record["value"]))
    lines = ["| corner | systematic | sigma | mean - 3 sigma | mean + 3 sigma | sigma, lp_sa_conv |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        pair = sorted(totals.get(corner, []))
        cells = [values.get("offset_systematic", {}).get(corner), values.get("offset_sigma", {}).get(corner),
                 pair[0] if len(pair) == 2 else None, pair[1] if len(pair) == 2 else None,
                 values.get("conv_offset_sigma", {}).get(corner)]
        digits = (2, 2, 1, 1, 2)
        lines.append(f"| {corner} | " + " | ".join("none" if value is None else f"{value:.{places}f}"
                                                  for value, places in zip(cells, digits)) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/readpath/spec",
                        help="the spec folder of a sign-off run")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.spec)
    if not (spec / "values.csv").is_file():
        print(f"tables: {spec} has no values.csv, so it is not the spec folder of a sign-off run", file=sys.stderr)
        return 1

    print("Sense bench\n")
    print("\n".join(table(spec, "sense", "cload_10f_vdiff_0.1", SENSE)))
    print("\nWake bench\n")
    print("\n".join(table(spec, "wake", "cload_10f_vdiff_0.09", WAKE)))
    print("\nCost of the DEQ\n")
    print("\n".join(cost(spec, ["tt", "ss_1v08_m55", "ss_1v08_125", "ff_1v32_m55"])))
    print("\nOffset bench\n")
    print("\n".join(offset(spec)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
