"""Reading of flat SPICE netlists, shared by the layout checks."""

import re

PARAMETER = re.compile(r"([A-Za-z_]\w*)=(\S+)")

# Only these scale letters are read. Anything else, "meg" included, is refused
# rather than taken as milli.
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SCALED_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)


def value_of(text):
    """A SPICE number with an optional scale letter, or None when it is not one."""
    match = SCALED_NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def logical_lines(text):
    """SPICE lines with continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number, stripped])
    return joined


def mos_instance(tokens, where, models, error):
    """Nets (d g s b), lower-case model and parameters of one MOS instance line.

    Anything that is not four nets, a model of models and name=value
    parameters raises error with the place in where.
    """
    positional = 0
    while positional < len(tokens) and "=" not in tokens[positional]:
        positional += 1
    if positional != 6:
        raise error(f"{where}: {tokens[0]} has {positional - 1} fields before its parameters, "
                    f"expected four nets (d g s b) and a model")
    model = tokens[5].lower()
    if model not in models:
        raise error(f"{where}: {tokens[0]} has model {tokens[5]!r}, expected one of {', '.join(models)}")

    parameters = {}
    for token in tokens[6:]:
        match = PARAMETER.fullmatch(token)
        if not match:
            raise error(f"{where}: {tokens[0]} has an unreadable parameter {token!r}")
        parameters[match.group(1).lower()] = match.group(2)
    return tokens[1:5], model, parameters
