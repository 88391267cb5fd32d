"""Copy of an extracted sense amplifier with every finger of one device drawn longer."""

import argparse
import os
import sys
import tempfile

from ledger_pair import cells
from ledger_pair.circuit import MODELS
from ledger_pair.spice import logical_lines, mos_instance, value_of

WIDTH_TOLERANCE = 0.01


class LengthenError(Exception):
    pass


def signature(device):
    """Model, gate, bulk and the unordered drain and source, upper case."""
    return (device.model, device.g.upper(), device.b.upper(), frozenset((device.d.upper(), device.s.upper())))


def target(cell_name, device_name):
    try:
        cell = cells.get(cell_name)
        device = cell.device(device_name)
    except KeyError as error:
        raise LengthenError(error.args[0]) from None
    if device.dummy:
        raise LengthenError(f"{device_name} is a dummy of {cell_name}")

    # another device on the same terminals would take some of the fingers
    twins = [other.name for other in cell.devices
             if other is not device and not other.dummy and signature(other) == signature(device)]
    if twins:
        raise LengthenError(f"{device_name} has the same model and terminals as {', '.join(twins)}")
    return device


def lengthen(text, path, cell_name, device, factor):
    lines = logical_lines(text)
    header = f".subckt {cell_name} ".lower()
    if sum(1 for _, line in lines if line.lower().startswith(header)) != 1:
        raise LengthenError(f"{path}: not exactly one subcircuit {cell_name}")

    wanted = signature(device)
    written = []
    fingers = 0
    width = 0.0
    lengths = set()
    inside = False
    for number, line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.startswith(header)
        elif lowered.startswith(".ends"):
            inside = False
        if not inside or not lowered.startswith("x"):
            written.append(line)
            continue

        tokens = line.split()
        if len(tokens) < 6 or tokens[5].lower() not in MODELS:
            written.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = mos_instance(
            tokens, f"{path}:{number}", MODELS, LengthenError)
        found = (model, gate.upper(), bulk.upper(), frozenset((drain.upper(), source.upper())))
        if found != wanted:
            written.append(line)
            continue

        finger_w = value_of(parameters.get("w", ""))
        length = value_of(parameters.get("l", ""))
        if finger_w is None or length is None:
            raise LengthenError(f"{path}:{number}: {tokens[0]} has no readable w and l")
        longer = f"l={length * factor * 1e6:.6g}u"
        written.append(" ".join(longer if token.lower().startswith("l=") else token for token in tokens))
        fingers += 1
        width += finger_w
        lengths.add(f"{length * 1e6:.6g} um to {length * factor * 1e6:.6g} um")

    if fingers == 0:
        raise LengthenError(f"no finger of {device.name} ({device.model}, drain {device.d}, gate {device.g}, "
                            f"source {device.s}, bulk {device.b}) in {path}")
    drawn = device.w * 1e-6
    if abs(width - drawn) > WIDTH_TOLERANCE * drawn:
        raise LengthenError(f"{device.name}: {fingers} fingers of {width * 1e6:.4g} um in all in {path}, "
                            f"but the device list has {device.w:.4g} um")
    return "\n".join(written) + "\n", fingers, ", ".join(sorted(lengths))


def write(path, text):
    """Whole file or nothing."""
    folder = os.path.dirname(os.path.abspath(path))
    try:
        handle, scratch = tempfile.mkstemp(dir=folder, prefix=".lengthen.")
    except OSError as error:
        raise LengthenError(f"{path}: {error.strerror}") from None
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(scratch, path)
    except BaseException:
        os.unlink(scratch)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw every finger of one device longer in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("device")
    parser.add_argument("output")
    parser.add_argument("--cell", default="lp_sa_deq")
    parser.add_argument("--factor", type=float, default=1.2)
    args = parser.parse_args(argv)

    try:
        if not args.factor > 0:
            raise LengthenError(f"factor {args.factor} is not positive")
        device = target(args.cell, args.device)
        try:
            with open(args.netlist) as stream:
                text = stream.read()
        except OSError as error:
            raise LengthenError(f"{args.netlist}: {error.strerror}") from None
        patched, fingers, lengths = lengthen(text, args.netlist, args.cell, device, args.factor)
        write(args.output, patched)
    except LengthenError as error:
        print(f"lengthen: {error}", file=sys.stderr)
        return 1
    print(f"lengthen: {args.device}, {fingers} finger{'s' if fingers != 1 else ''}, {lengths}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
