"""Mismatch constants of sg13_lv_nmos and sg13_lv_pmos, read from the kit."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import logical_lines, value_of

LIBRARY = "sg13g2_moslv_mismatch.lib"
APPLYING = "sg13g2_moslv_mod_mismatch.lib"

# device name -> prefix of its parameters in the kit
PREFIXES = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}
SUFFIXES = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")

# The constants mean one sigma over sqrt(W L) in um only while every instance
# of the kit's subcircuits applies them in exactly this form, with mm_ok giving
# the divisor of agauss.
SWITCH = "(mm_ok!=1?0:1)"
APPLIED = {
    "w": "agauss(w,{prefix}_dw_mm," + SWITCH + ")",
    "l": "agauss(l,{prefix}_dl_mm," + SWITCH + ")",
    "delvto": "agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12)," + SWITCH + ")",
    "factuo": "agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12)," + SWITCH + ")",
}

QUOTED = re.compile(r"(\w+)\s*=\s*'([^']*)'")
PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class MismatchError(Exception):
    """A mismatch library that cannot be read or no longer means what we assume."""


@dataclass(frozen=True)
class Mismatch:
    vth_v_um: float       # sigma(Vth) times sqrt(W L)
    factor_um: float      # relative sigma of the mobility factor times sqrt(W L)
    width_um: float       # sigma of the total width, once per instance
    length_um: float      # sigma of the length, once per instance


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set, so the kit's mismatch library cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MismatchError(f"there is no mismatch file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"cannot read {path}: {error}") from None


def read_constants(path):
    """The .param values of path by lower-case name, each defined once."""
    found = {}
    for number, line in logical_lines(read_text(path)):
        match = PARAM.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if name in found:
            raise MismatchError(f"{path}:{number} defines {name} a second time")
        found[name] = (number, text)
    return found


def check_applying(path):
    """Refuse path unless every instance of both subcircuits applies the constants in the expected form."""
    lines = logical_lines(read_text(path))
    for device, prefix in PREFIXES.items():
        inside = False
        instances = 0
        for number, line in lines:
            words = line.lower().split()
            if words[:2] == [".subckt", device]:
                inside = True
                if "mm_ok=1" not in words:
                    raise MismatchError(f"{path}:{number}: subcircuit {device} does not default to mm_ok=1, "
                                        f"so its mismatch is not one sigma of the constants")
                continue
            if inside and words[:1] == [".ends"]:
                break
            if not inside or not words or not words[0].startswith("n"):
                continue

            instances += 1
            assigned = {name.lower(): re.sub(r"\s+", "", value) for name, value in QUOTED.findall(line)}
            for name, form in APPLIED.items():
                expected = form.format(prefix=prefix)
                if assigned.get(name) != expected:
                    raise MismatchError(
                        f"{path}:{number}: {device} applies {name} as {assigned.get(name)!r}, expected "
                        f"{expected!r}, so the mismatch constants would mean something else")
        if not inside:
            raise MismatchError(f"{path} has no subcircuit {device}")
        if instances == 0:
            raise MismatchError(f"{path}: subcircuit {device} has no device instance")


def read_library(path=None, applying=None):
    """Mismatch of each device, from the kit's library and checked against the file that applies it.

    applying defaults to the kit's applying file beside path.
    """
    path = Path(path) if path is not None else models_dir() / LIBRARY
    applying = Path(applying) if applying is not None else path.parent / APPLYING
    check_applying(applying)
    found = read_constants(path)

    values = {}
    for device, prefix in PREFIXES.items():
        for suffix in SUFFIXES:
            name = f"{prefix}_{suffix}"
            if name not in found:
                raise MismatchError(f"{path} has no parameter {name}")
            number, text = found[name]
            value = value_of(text)
            if value is None or not math.isfinite(value) or value <= 0:
                raise MismatchError(f"{path}:{number}: {name} = {text!r} is not a positive number")
            values[device, suffix] = value

    return {
        device: Mismatch(
            vth_v_um=values[device, "delvto_mm"],
            factor_um=values[device, "factuo_mm"],
            width_um=values[device, "dw_mm"] * 1e6,
            length_um=values[device, "dl_mm"] * 1e6,
        )
        for device in PREFIXES
    }


def constants(model, library):
    library = library if library is not None else read_library()
    if model not in library:
        raise MismatchError(f"no mismatch constants for model {model!r}, known: {', '.join(library)}")
    return library[model]


def area(model, w_um, l_um):
    for name, value in (("width", w_um), ("length", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{model}: {name} {value!r} um is not a positive number")
    return w_um * l_um


def sigma_vth(model, w_um, l_um, library=None):
    """One sigma of Vth in V for a device of total width w_um and length l_um."""
    return constants(model, library).vth_v_um / math.sqrt(area(model, w_um, l_um))


def sigma_factor(model, w_um, l_um, library=None):
    """One sigma of the relative mobility factor."""
    return constants(model, library).factor_um / math.sqrt(area(model, w_um, l_um))


def sigma_w(model, library=None):
    """One sigma of the total width in um, whatever the size."""
    return constants(model, library).width_um


def sigma_l(model, library=None):
    """One sigma of the length in um, whatever the size."""
    return constants(model, library).length_um
