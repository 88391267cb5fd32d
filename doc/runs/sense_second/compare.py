"""Second reading of the sense bench: delay and energy of the read of one on lp_sa_deq, from its waveforms."""

import argparse
import re
import sys
from pathlib import Path

LIMIT_PERCENT = 2.0
COLUMNS = ["v(sae_deq_one)", "v(q_deq_one)", "v(vdd_deq_one)", "i(vdd_deq_one)",
           "v(bl_deq_one)", "i(vbl_deq_one)", "v(blb_deq_one)", "i(vblb_deq_one)"]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ReadError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadError(f"{path}: cannot read the {what} ({error})") from None


def read_waves(path):
    lines = read_text(path, "waveforms").splitlines()
    if not lines:
        raise ReadError(f"{path}: empty")
    names = lines[0].split()
    if names[:1] != ["time"] or sorted(names[1:]) != sorted(COLUMNS):
        raise ReadError(f"{path}: columns {names}, expected time and {COLUMNS}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ReadError(f"{path}:{number}: cannot read {line!r}") from None
        if len(values) != len(names):
            raise ReadError(f"{path}:{number}: {len(values)} values, expected {len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise ReadError(f"{path}: fewer than two time points")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ReadError(f"{path}: time does not increase")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def read_cycle(deck):
    """The cycle length from the bench's .param line."""
    text = read_text(deck, "deck")
    match = re.search(rf"^\.param\s.*\btcycle=({NUMBER})([fpnum]?)\b", text, re.M)
    if not match:
        raise ReadError(f"{deck}: no .param tcycle")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def read_bench(path):
    """Delay in s and supply energy in J that the bench printed for deq_one."""
    text = read_text(path, "log")
    found = re.findall(rf"^sense: deq_one delay ({NUMBER}) s .* and ({NUMBER}) J from the supplies ", text, re.M)
    if len(found) != 1:
        raise ReadError(f"{path}: {len(found)} lines of the deq_one read, expected 1")
    delay, energy = found[0]
    return float(delay), float(energy)


def rising_crossing(times, values, level, after):
    """First time after `after` at which values rise through level, linearly interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        earlier, later = values[index - 1], values[index]
        if earlier < level <= later:
            start = max(times[index - 1], after)
            fraction = (level - earlier) / (later - earlier)
            crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
            if crossing >= start:
                return crossing
    return None


def integral(times, values, start, stop):
    """Trapezoidal integral of values from start to stop, both on or inside the time points."""
    if start < times[0] or stop > times[-1] + 1e-15:
        raise ReadError(f"the window {start:g} to {stop:g} s lies outside the waveforms")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += (at_left + at_right) / 2 * (right - left)
    return total


def second_reading(waves, cycle):
    times = waves["time"]
    supply = waves["v(vdd_deq_one)"][0]
    half = supply / 2

    # SAE and Q of the second cycle
    sae = rising_crossing(times, waves["v(sae_deq_one)"], half, cycle)
    if sae is None:
        raise ReadError("SAE does not rise through VDD/2 in the second cycle")
    output = rising_crossing(times, waves["v(q_deq_one)"], half, sae)
    if output is None:
        raise ReadError("Q does not rise through VDD/2 after SAE")

    # power drawn from VDD, BL and BLB: ngspice counts a source's current into its + node
    power = [-(waves["v(vdd_deq_one)"][k] * waves["i(vdd_deq_one)"][k]
               + waves["v(bl_deq_one)"][k] * waves["i(vbl_deq_one)"][k]
               + waves["v(blb_deq_one)"][k] * waves["i(vblb_deq_one)"][k]) for k in range(len(times))]
    energy = integral(times, power, cycle, 2 * cycle)
    return output - sae, energy


def percent(second, bench):
    return 100 * (second - bench) / bench


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("log")
    parser.add_argument("deck")
    arguments = parser.parse_args(argv)

    try:
        cycle = read_cycle(arguments.deck)
        bench_delay, bench_energy = read_bench(arguments.log)
        delay, energy = second_reading(read_waves(arguments.waves), cycle)
    except ReadError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    if bench_delay <= 0 or bench_energy <= 0:
        print(f"compare: the bench printed a delay of {bench_delay:g} s and an energy of {bench_energy:g} J",
              file=sys.stderr)
        return 1

    figures = {
        "bench_delay_ps": bench_delay * 1e12,
        "second_delay_ps": delay * 1e12,
        "delay_difference_percent": percent(delay, bench_delay),
        "bench_energy_fj": bench_energy * 1e15,
        "second_energy_fj": energy * 1e15,
        "energy_difference_percent": percent(energy, bench_energy),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    status = 0
    for name in ("delay", "energy"):
        difference = figures[f"{name}_difference_percent"]
        if abs(difference) > LIMIT_PERCENT:
            print(f"compare: the {name} of the second reading differs by {difference:.3g}%, more than "
                  f"{LIMIT_PERCENT}%", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
