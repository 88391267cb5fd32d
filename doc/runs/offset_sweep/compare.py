"""Trip points of the offset bisection against the 1 mV sweep, per variant."""

import re
import sys
from pathlib import Path

LIMIT_MV = 2.0
FIRST_STEP = -100
LAST_STEP = 100
VARIANTS = ("deq", "conv")
SEARCH_NAMES = {"deq": "offset_mv", "conv": "conv_offset_mv"}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
SWEEP_LINE = re.compile(rf"sweep: {NUMBER} mV lp_sa_deq {NUMBER} V lp_sa_conv {NUMBER} V")


class CompareError(Exception):
    pass


def read_log(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise CompareError(f"{path}: cannot read the log ({error.strerror})") from None


def search_figures(path):
    found = {variant: [] for variant in VARIANTS}
    for line in read_log(path):
        for variant in VARIANTS:
            match = re.fullmatch(rf"{SEARCH_NAMES[variant]} = {NUMBER}", line.strip())
            if match:
                found[variant].append(float(match.group(1)))

    figures = {}
    for variant in VARIANTS:
        values = found[variant]
        if len(values) != 1:
            raise CompareError(f"{path}: {len(values)} lines of {SEARCH_NAMES[variant]}, expected exactly one")
        figures[variant] = values[0]
    return figures


def sweep_reads(path):
    reads = {variant: {} for variant in VARIANTS}
    for number, line in enumerate(read_log(path), 1):
        if not line.startswith("sweep:"):
            continue
        match = SWEEP_LINE.fullmatch(line.strip())
        if not match:
            raise CompareError(f"{path}:{number}: cannot read the sweep line {line.strip()!r}")
        step_text, deq_text, conv_text = match.groups()
        step = float(step_text)
        if step != int(step):
            raise CompareError(f"{path}:{number}: step {step_text} mV is not a whole millivolt")
        step = int(step)
        for variant, text in zip(VARIANTS, (deq_text, conv_text)):
            if step in reads[variant]:
                raise CompareError(f"{path}:{number}: step {step} mV read twice")
            reads[variant][step] = float(text)

    expected = list(range(FIRST_STEP, LAST_STEP + 1))
    for variant in VARIANTS:
        if sorted(reads[variant]) != expected:
            missing = sorted(set(expected) - set(reads[variant]))
            extra = sorted(set(reads[variant]) - set(expected))
            raise CompareError(f"{path}: lp_sa_{variant} sweep is not every mV from {FIRST_STEP} to {LAST_STEP} "
                               f"(missing {missing[:5]}, outside {extra[:5]})")
    return reads


def flip_point(reads, variant, path):
    """Middle of the one step where the read goes from zero to one."""
    steps = sorted(reads)
    for step in steps:
        if reads[step] == 0:
            raise CompareError(f"{path}: lp_sa_{variant} has no read at {step} mV")

    changes = [(low, high) for low, high in zip(steps, steps[1:]) if (reads[low] > 0) != (reads[high] > 0)]
    if len(changes) != 1:
        where = ", ".join(f"{low} to {high} mV" for low, high in changes) or "none"
        raise CompareError(f"{path}: lp_sa_{variant} read changes sign {len(changes)} times ({where}), expected once")
    low, high = changes[0]
    if reads[low] > 0:
        raise CompareError(f"{path}: lp_sa_{variant} reads one below {high} mV and zero above, the wrong way round")
    return (low + high) / 2


def compare(search_log, sweep_log):
    search = search_figures(search_log)
    reads = sweep_reads(sweep_log)
    rows = []
    for variant in VARIANTS:
        sweep = flip_point(reads[variant], variant, sweep_log)
        rows.append((variant, search[variant], sweep, sweep - search[variant]))
    return rows


def main(arguments):
    if len(arguments) != 2:
        print("usage: compare.py SEARCH_LOG SWEEP_LOG", file=sys.stderr)
        return 2
    try:
        rows = compare(*arguments)
    except CompareError as error:
        print(f"offset sweep: {error}", file=sys.stderr)
        return 1

    failed = False
    for variant, search, sweep, difference in rows:
        print(f"search_{variant}_mv = {search:.5f}")
        print(f"sweep_{variant}_mv = {sweep:.1f}")
        print(f"difference_{variant}_mv = {difference:.5f}")
        if abs(difference) > LIMIT_MV:
            print(f"offset sweep: lp_sa_{variant} sweep and search differ by {difference:.5f} mV, "
                  f"more than {LIMIT_MV} mV", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
