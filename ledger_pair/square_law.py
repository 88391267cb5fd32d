"""Square-law fit of sg13_lv_nmos and sg13_lv_pmos at the design corners, and its reader."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, fields
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass(frozen=True)
class Corner:
    library: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("mos_tt", 1.2, 25),
    "ss_1v08_125": Corner("mos_ss", 1.08, 125),
    "ss_1v08_m55": Corner("mos_ss", 1.08, -55),
    "ff_1v32_125": Corner("mos_ff", 1.32, 125),
}

LENGTHS_UM = (0.13, 0.15, 0.18, 0.20, 0.23, 0.26, 0.30, 0.35, 0.40)
FINGERS_UM = (0.30, 0.40, 0.50, 0.75, 1.0)
FINGER_COUNTS = (1, 2, 4)

TRIODE_VDS = 0.05
AC_FREQUENCY = 1e6

# the machine is shared with other jobs
RUNS_AT_ONCE = 3

# a length or finger width this close to a fitted one is taken as that value
GRID_TOLERANCE_UM = 1e-9

# the file keeps seven digits, so a recomputed fit agrees far better than this
FIT_TOLERANCE_V = 1e-4
FIT_TOLERANCE = 1e-4

DATA = Path(__file__).resolve().parent / "data" / "square_law.toml"
COMMAND = "python3 -m ledger_pair.square_law fit ledger_pair/data/square_law.toml"


class SquareLawError(Exception):
    """A fit that cannot run or a data file that cannot be read."""


@dataclass(frozen=True)
class Figures:
    """One device per um of total width, magnitudes for the PMOS."""

    vth: float          # V, intercept of the sqrt(Id) line through VDD/2 and VDD
    beta: float         # A/V2 per um
    id_half: float      # A per um at |Vgs| = VDD/2, |Vds| = VDD
    id_vdd: float       # A per um at |Vgs| = |Vds| = VDD
    ron: float          # Ohm um at |Vgs| = VDD, |Vds| = 50 mV
    cg_on: float        # F per um, drain, source and bulk together
    cg_off: float       # F per um
    cd_reverse: float   # F per um, gate off, drain reverse-biased by VDD
    cd_zero: float      # F per um, gate off, drain at the bulk potential


FIGURES = tuple(field.name for field in fields(Figures))

UNITS = {
    "vth": "V",
    "beta": "A/V2 per um",
    "id_half": "A per um",
    "id_vdd": "A per um",
    "ron": "Ohm um",
    "cg_on": "F per um",
    "cg_off": "F per um",
    "cd_reverse": "F per um",
    "cd_zero": "F per um",
}


def square_law(id_half, id_vdd, vdd):
    """Vth and beta of the straight line of sqrt(Id) through VDD/2 and VDD, equation (2) of the reference."""
    if not 0 < id_half < id_vdd:
        raise SquareLawError(f"cannot fit Id = {id_half:g} A at VDD/2 and {id_vdd:g} A at VDD, "
                             f"the current must be positive and rise with the gate voltage")
    half = vdd / 2
    slope = (math.sqrt(id_vdd) - math.sqrt(id_half)) / (vdd - half)
    return half - math.sqrt(id_half) / slope, 2 * slope * slope


# deck

def nanometres(value_um):
    return round(value_um * 1000)


@dataclass(frozen=True)
class Device:
    model: str
    length_um: float
    finger_um: float
    ng: int

    @property
    def width_um(self):
        return self.finger_um * self.ng

    @property
    def tag(self):
        kind = "n" if self.model == "sg13_lv_nmos" else "p"
        return f"{kind}{nanometres(self.length_um)}w{nanometres(self.finger_um)}g{self.ng}"

    @property
    def size(self):
        return f"w={self.width_um:.6g}u l={self.length_um:g}u ng={self.ng}"

    def __str__(self):
        return f"{self.model} at L = {self.length_um:g} um, {self.finger_um:g} um fingers, ng = {self.ng}"


# what ngspice prints for each device, before the division by the width
RAW = ("id_half", "id_vdd", "id_triode", "cg_on", "cg_off", "cd_reverse", "cd_zero")


def device_lines(device, vdd):
    tag, model, size = device.tag, device.model, device.size
    lines = [f"* {device}"]
    if model == "sg13_lv_nmos":
        lines += [
            f"V{tag}h vdd d{tag}h 0",
            f"X{tag}h d{tag}h half 0 0 {model} {size}",
            f"V{tag}f vdd d{tag}f 0",
            f"X{tag}f d{tag}f vdd 0 0 {model} {size}",
            f"V{tag}r low d{tag}r 0",
            f"X{tag}r d{tag}r vdd 0 0 {model} {size}",
            f"V{tag}gn g{tag}gn 0 dc {vdd:g} ac 1",
            f"X{tag}gn 0 g{tag}gn 0 0 {model} {size}",
            f"V{tag}gf g{tag}gf 0 dc 0 ac 1",
            f"X{tag}gf 0 g{tag}gf 0 0 {model} {size}",
            f"V{tag}dr d{tag}dr 0 dc {vdd:g} ac 1",
            f"X{tag}dr d{tag}dr 0 0 0 {model} {size}",
            f"V{tag}dz d{tag}dz 0 dc 0 ac 1",
            f"X{tag}dz d{tag}dz 0 0 0 {model} {size}",
        ]
    else:
        lines += [
            f"V{tag}h d{tag}h 0 0",
            f"X{tag}h d{tag}h half vdd vdd {model} {size}",
            f"V{tag}f d{tag}f 0 0",
            f"X{tag}f d{tag}f 0 vdd vdd {model} {size}",
            f"V{tag}r d{tag}r high 0",
            f"X{tag}r d{tag}r 0 vdd vdd {model} {size}",
            f"V{tag}gn g{tag}gn 0 dc 0 ac 1",
            f"X{tag}gn vdd g{tag}gn vdd vdd {model} {size}",
            f"V{tag}gf g{tag}gf 0 dc {vdd:g} ac 1",
            f"X{tag}gf vdd g{tag}gf vdd vdd {model} {size}",
            f"V{tag}dr d{tag}dr 0 dc 0 ac 1",
            f"X{tag}dr d{tag}dr vdd vdd vdd {model} {size}",
            f"V{tag}dz d{tag}dz 0 dc {vdd:g} ac 1",
            f"X{tag}dz d{tag}dz vdd vdd vdd {model} {size}",
        ]
    return lines


def deck(corner_name, devices, models_dir):
    corner = CORNERS[corner_name]
    lines = [
        f"square-law fit of sg13_lv_nmos and sg13_lv_pmos, {corner_name}",
        f".lib {models_dir / 'cornerMOSlv.lib'} {corner.library}",
        f".temp {corner.temperature:g}",
        "",
        "* supplies",
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Vhalf half 0 {corner.vdd / 2:g}",
        f"Vlow low 0 {TRIODE_VDS:g}",
        f"Vhigh high 0 {corner.vdd - TRIODE_VDS:g}",
    ]
    for device in devices:
        lines += [""] + device_lines(device, corner.vdd)

    omega = 2 * math.pi * AC_FREQUENCY
    lines += ["", ".control", "set numdgt=8", "op"]
    for device in devices:
        tag = device.tag
        for name, source in (("id_half", "h"), ("id_vdd", "f"), ("id_triode", "r")):
            lines += [f"let {tag}_{name} = abs(i(v{tag}{source}))", f"print {tag}_{name}"]
    lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    for device in devices:
        tag = device.tag
        for name, source in (("cg_on", "gn"), ("cg_off", "gf"), ("cd_reverse", "dr"), ("cd_zero", "dz")):
            lines += [f"let {tag}_{name} = abs(imag(i(v{tag}{source}))) / {omega:.10g}", f"print {tag}_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# runs

def kit():
    """The kit's ngspice folder, checked for the files the fit needs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SquareLawError("PDK_ROOT is not set, so the kit's ngspice models cannot be found")
    ngspice_dir = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for path in (ngspice_dir / ".spiceinit", ngspice_dir / "models" / "cornerMOSlv.lib"):
        if not path.is_file():
            raise SquareLawError(f"the kit has no {path}")
    if shutil.which("ngspice") is None:
        raise SquareLawError("ngspice is not on PATH")
    return ngspice_dir


PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")
TROUBLE = re.compile(r"\b(error|fatal|abort(ed)?|no such|can't|cannot|could not|not found|unknown)\b", re.IGNORECASE)


def read_log(log, expected, where):
    """The printed figures of one run, each expected name exactly once as a finite number."""
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SquareLawError(f"ngspice reported a problem in {where}: {trouble[0]}")

    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            raise SquareLawError(f"{where} printed {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise SquareLawError(f"{where} printed {name} = {text!r}, which is not a number") from None
        if not math.isfinite(value):
            raise SquareLawError(f"{where} printed {name} = {text}")
        values[name] = value

    missing = [name for name in expected if name not in values]
    if missing:
        raise SquareLawError(f"{where} printed no {missing[0]} ({len(missing)} figures missing)")
    unexpected = sorted(set(values) - set(expected))
    if unexpected:
        raise SquareLawError(f"{where} printed an unexpected figure {unexpected[0]}")
    return values


def run_deck(corner_name, devices, folder, ngspice_dir):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # one thread per run, because the machine is shared
    spiceinit = (ngspice_dir / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "square_law.sp").write_text(deck(corner_name, devices, ngspice_dir / "models"))

    completed = subprocess.run(["ngspice", "-b", "square_law.sp"], cwd=folder,
                               env=dict(os.environ, PDK="ihp-sg13g2"), stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.log").write_text(completed.stdout)
    where = f"the {corner_name} run in {folder}"
    if completed.returncode != 0:
        trouble = [line.strip() for line in completed.stdout.splitlines() if TROUBLE.search(line)]
        first = f": {trouble[0]}" if trouble else ", see ngspice.log"
        raise SquareLawError(f"ngspice exited with {completed.returncode} in {where}{first}")

    expected = [f"{device.tag}_{name}" for device in devices for name in RAW]
    return read_log(completed.stdout, expected, where)


def figures_of(values, device, vdd):
    """Figures per um of total width from the raw currents and capacitances of one device."""
    raw = {name: values[f"{device.tag}_{name}"] for name in RAW}
    if raw["id_triode"] <= 0:
        raise SquareLawError(f"{device} carries no triode current")
    width = device.width_um
    id_half = raw["id_half"] / width
    id_vdd = raw["id_vdd"] / width
    try:
        vth, beta = square_law(id_half, id_vdd, vdd)
    except SquareLawError as error:
        raise SquareLawError(f"{device}: {error}") from None
    return Figures(
        vth=vth,
        beta=beta,
        id_half=id_half,
        id_vdd=id_vdd,
        ron=TRIODE_VDS / raw["id_triode"] * width,
        cg_on=raw["cg_on"] / width,
        cg_off=raw["cg_off"] / width,
        cd_reverse=raw["cd_reverse"] / width,
        cd_zero=raw["cd_zero"] / width,
    )


def checked_sizes(values, name):
    """Lengths or finger widths for the fit, positive, rising and on the 1 nm grid of the device tags."""
    values = tuple(values)
    if not values or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0
                         or not math.isfinite(value) for value in values) \
            or any(b <= a for a, b in zip(values, values[1:])):
        raise SquareLawError(f"the {name} {values} must be positive and rising")
    for value in values:
        if abs(value * 1000 - nanometres(value)) > 1e-6:
            raise SquareLawError(f"the {name} hold {value:g} um, which is not a whole number of nm")
    return tuple(float(value) for value in values)


@dataclass
class Fit:
    corners: tuple
    lengths_um: tuple
    fingers_um: tuple
    finger_counts: tuple
    rows: dict        # (model, corner) -> {(ng, finger_um, length_um): Figures}


def fit(corners=None, lengths_um=None, fingers_um=None, finger_counts=None, workdir=None):
    """Run one ngspice deck per corner and model, at most RUNS_AT_ONCE at a time, and fit every device.

    Each argument left out takes the full set of this module (CORNERS, LENGTHS_UM, FINGERS_UM, FINGER_COUNTS).
    """
    corners = tuple(CORNERS if corners is None else corners)
    unknown = [name for name in corners if name not in CORNERS]
    if unknown:
        raise SquareLawError(f"unknown corner {unknown[0]}, known: {', '.join(CORNERS)}")
    if not corners:
        raise SquareLawError(f"no corner to fit, known: {', '.join(CORNERS)}")
    lengths_um = checked_sizes(LENGTHS_UM if lengths_um is None else lengths_um, "lengths")
    fingers_um = checked_sizes(FINGERS_UM if fingers_um is None else fingers_um, "finger widths")
    finger_counts = tuple(FINGER_COUNTS if finger_counts is None else finger_counts)
    if not finger_counts or any(isinstance(count, bool) or not isinstance(count, int) or count < 1
                                for count in finger_counts) \
            or any(b <= a for a, b in zip(finger_counts, finger_counts[1:])):
        raise SquareLawError(f"the finger counts {finger_counts} must be whole numbers from 1 up and rising")
    ngspice_dir = kit()

    jobs = {(corner_name, model): [Device(model, length, finger, ng) for ng in finger_counts
                                   for finger in fingers_um for length in lengths_um]
            for corner_name in corners for model in MODELS}

    with tempfile.TemporaryDirectory(prefix="square_law.") as scratch:
        base = Path(workdir) if workdir is not None else Path(scratch)
        rows = {}
        with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
            runs = {job: pool.submit(run_deck, job[0], devices, base / job[0] / job[1], ngspice_dir)
                    for job, devices in jobs.items()}
            try:
                # stop at the first failed deck rather than after every deck queued before it
                wait(runs.values(), return_when=FIRST_EXCEPTION)
                failed = [run for run in runs.values() if run.done() and run.exception() is not None]
                if failed:
                    raise failed[0].exception()
                for (corner_name, model), run in runs.items():
                    values = run.result()
                    vdd = CORNERS[corner_name].vdd
                    rows[model, corner_name] = {(device.ng, device.finger_um, device.length_um):
                                                figures_of(values, device, vdd) for device in jobs[corner_name, model]}
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    return Fit(corners, lengths_um, fingers_um, finger_counts, rows)


# data file

def number(value):
    return f"{value:.6e}"


def toml_text(result):
    lines = [
        f"# Generated by `{COMMAND}`. Do not edit by hand.",
        "# Figures are per um of total gate width (finger width times ng) and magnitudes for sg13_lv_pmos.",
        "",
        f"triode_vds = {TRIODE_VDS:g}",
        f"ac_frequency = {AC_FREQUENCY:.1e}",
        "",
        "[units]",
    ]
    lines += [f'{name} = "{UNITS[name]}"' for name in FIGURES]

    for corner_name in result.corners:
        corner = CORNERS[corner_name]
        lines += ["", f"[corners.{corner_name}]", f'library = "{corner.library}"', f"vdd = {corner.vdd:g}",
                  f"temperature = {corner.temperature:g}"]

    for model in MODELS:
        for corner_name in result.corners:
            for (ng, finger, length), figures in sorted(result.rows[model, corner_name].items()):
                lines += ["", f"[[figures.{model}.{corner_name}]]", f"ng = {ng}", f"finger_um = {finger:g}",
                          f"length_um = {length:g}"]
                lines += [f"{name} = {number(getattr(figures, name))}" for name in FIGURES]
    return "\n".join(lines) + "\n"


def write(result, path):
    """Write the fit to path through a temporary in the same folder."""
    path = Path(path)
    text = toml_text(result)
    if not path.parent.is_dir():
        raise SquareLawError(f"there is no folder {path.parent} for {path}")
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# reader

ROW_KEYS = ("ng", "finger_um", "length_um")


def checked_figures(table, where):
    unknown = sorted(set(table) - set(FIGURES) - set(ROW_KEYS))
    if unknown:
        raise SquareLawError(f"{where} has an unknown figure {unknown[0]}")
    values = {}
    for name in FIGURES:
        if name not in table:
            raise SquareLawError(f"{where} has no {name}")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SquareLawError(f"{where} has {name} = {value!r}, which is not a finite number")
        values[name] = float(value)
    return Figures(**values)


def check_fit(figures, vdd, where):
    """Refuse Vth and beta that do not follow from the two currents, as after an edit by hand."""
    try:
        vth, beta = square_law(figures.id_half, figures.id_vdd, vdd)
    except SquareLawError as error:
        raise SquareLawError(f"{where}: {error}") from None
    if abs(vth - figures.vth) > FIT_TOLERANCE_V or abs(beta / figures.beta - 1) > FIT_TOLERANCE:
        raise SquareLawError(f"{where}: vth = {figures.vth:g} V and beta = {figures.beta:g} A/V2 do not follow "
                             f"from id_half and id_vdd, which give {vth:g} V and {beta:g} A/V2")
    return figures


def checked_size(table, name, where):
    value = table.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise SquareLawError(f"{where} has a row with no positive {name}")
    return float(value)


def checked_ng(table, where):
    ng = table.get("ng")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise SquareLawError(f"{where} has a row with no whole ng of 1 or more")
    return ng


def bracket(axis, value):
    """Indices of the fitted points next to value, with their linear weights."""
    for index, point in enumerate(axis):
        if abs(point - value) <= GRID_TOLERANCE_UM:
            return [(index, 1.0)]
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        if low < value < high:
            share = (value - low) / (high - low)
            return [(index, 1 - share), (index + 1, share)]
    raise AssertionError("a value inside the fitted range falls between no two fitted points")


@dataclass(frozen=True)
class Grid:
    """Figures of one model, corner and finger count over finger widths and lengths."""

    fingers_um: tuple
    lengths_um: tuple
    figures: dict     # (finger index, length index) -> Figures

    def at(self, finger_um, length_um):
        weights = [(finger, length, finger_share * length_share)
                   for finger, finger_share in bracket(self.fingers_um, finger_um)
                   for length, length_share in bracket(self.lengths_um, length_um)]
        if len(weights) == 1:
            return self.figures[weights[0][:2]]
        return Figures(**{name: sum(share * getattr(self.figures[finger, length], name)
                                    for finger, length, share in weights)
                          for name in FIGURES})


def grids_of(rows, where):
    """One grid per finger count from rows in rising order of ng, finger width and length."""
    keys = [key for key, _ in rows]
    for before, after in zip(keys, keys[1:]):
        if after <= before:
            raise SquareLawError(f"{where}: the rows do not rise in ng, finger width and length, "
                                 f"ng = {after[0]}, {after[1]:g} um fingers, L = {after[2]:g} um "
                                 f"follows ng = {before[0]}, {before[1]:g} um fingers, L = {before[2]:g} um")
    grids = {}
    for ng in sorted({ng for ng, _, _ in keys}):
        figures = {(finger, length): row for (count, finger, length), row in rows if count == ng}
        fingers = sorted({finger for finger, _ in figures})
        lengths = sorted({length for _, length in figures})
        for finger in fingers:
            for length in lengths:
                if (finger, length) not in figures:
                    raise SquareLawError(f"{where}, ng = {ng} has no row for {finger:g} um fingers at "
                                         f"L = {length:g} um, a hole in its grid of finger widths and lengths")
        grids[ng] = Grid(tuple(fingers), tuple(lengths),
                         {(i, j): figures[finger, length] for i, finger in enumerate(fingers)
                          for j, length in enumerate(lengths)})
    return grids


def checked_input(value, name, model, corner):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SquareLawError(f"{name} {value!r} of {model} at {corner} is not a number")
    return value


class SquareLawData:
    def __init__(self, path, corners, grids):
        self.path = path
        self.corners = corners      # name -> Corner
        self._grids = grids         # model -> corner -> ng -> Grid

    @property
    def models(self):
        return tuple(self._grids)

    def _per_ng(self, model, corner):
        if model not in self._grids:
            raise SquareLawError(f"model {model!r} is not in {self.path}, "
                                 f"fitted models: {', '.join(self._grids) or 'none'}")
        if corner not in self._grids[model]:
            raise SquareLawError(f"corner {corner!r} of {model} is not in {self.path}, "
                                 f"fitted corners: {', '.join(self._grids[model])}")
        return self._grids[model][corner]

    def _grid(self, model, corner, ng):
        per_ng = self._per_ng(model, corner)
        if isinstance(ng, bool) or not isinstance(ng, int) or ng not in per_ng:
            raise SquareLawError(f"ng = {ng!r} of {model} at {corner} is not fitted in {self.path}, "
                                 f"fitted: {', '.join(str(count) for count in per_ng)}")
        return per_ng[ng]

    def at(self, model, corner, length_um, finger_um=1.0, ng=1):
        """Figures of model at corner per um of total width (finger_um times ng).

        Between fitted lengths and finger widths the figures are bilinear in L and finger width.
        A length, finger width or ng outside the fit is refused.

        ng = 2 stands for every even finger count with the drain between fingers, an
        approximation. The ng = 4 devices of our cells are two S-D-S pairs, which the ng = 2
        figures per um describe. ng = 4 is the kit's single S-D-S-D-S instance. Its currents
        per um equal those of ng = 2 at the same finger width, but its capacitances per um are
        1 to 9% lower, because the model adds gate capacitance once per instance in proportion
        to the finger width.
        """
        grid = self._grid(model, corner, ng)
        finger_um = checked_input(finger_um, "finger width", model, corner)
        length_um = checked_input(length_um, "length", model, corner)
        for name, value, axis in (("finger width", finger_um, grid.fingers_um), ("length", length_um, grid.lengths_um)):
            if not axis[0] - GRID_TOLERANCE_UM <= value <= axis[-1] + GRID_TOLERANCE_UM:
                raise SquareLawError(f"{name} {value:g} um of {model} at {corner}, ng = {ng} lies outside the "
                                     f"fitted {name}s {axis[0]:g} to {axis[-1]:g} um of {self.path}")
        return grid.at(finger_um, length_um)

    def finger_counts(self, model, corner):
        return tuple(self._per_ng(model, corner))

    def fingers_um(self, model, corner, ng=1):
        return self._grid(model, corner, ng).fingers_um

    def lengths_um(self, model, corner, ng=1):
        return self._grid(model, corner, ng).lengths_um


def load(path=None):
    path = Path(path) if path is not None else DATA
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SquareLawError(f"there is no square-law data file {path}, make it with {COMMAND}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SquareLawError(f"cannot read {path}: {error}") from None

    # corners, which must still be those of this module
    corner_tables = data.get("corners")
    if not isinstance(corner_tables, dict) or not corner_tables:
        raise SquareLawError(f"{path} has no [corners] table")
    corners = {}
    for name, table in corner_tables.items():
        if name not in CORNERS:
            raise SquareLawError(f"{path} has corner {name!r}, which is not one of {', '.join(CORNERS)}")
        expected = CORNERS[name]
        if not isinstance(table, dict) or (table.get("library"), table.get("vdd"), table.get("temperature")) != \
                (expected.library, expected.vdd, expected.temperature):
            raise SquareLawError(f"corner {name} of {path} is not {expected.library} at {expected.vdd:g} V and "
                                 f"{expected.temperature:g} C, regenerate it with {COMMAND}")
        corners[name] = expected

    figure_tables = data.get("figures")
    if not isinstance(figure_tables, dict) or not figure_tables:
        raise SquareLawError(f"{path} has no figures")
    grids = {}
    for model, per_corner in figure_tables.items():
        if model not in MODELS:
            raise SquareLawError(f"{path} has figures of {model!r}, which is not one of {', '.join(MODELS)}")
        if not isinstance(per_corner, dict):
            raise SquareLawError(f"figures.{model} of {path} is not a table of corners")
        grids[model] = {}
        for corner, tables in per_corner.items():
            where = f"{model} at {corner} in {path}"
            if corner not in corners:
                raise SquareLawError(f"{where}: corner {corner!r} is not in the [corners] table")
            if not isinstance(tables, list) or not tables or not all(isinstance(row, dict) for row in tables):
                raise SquareLawError(f"{where} is not a list of rows")
            rows = []
            for table in tables:
                key = (checked_ng(table, where), checked_size(table, "finger_um", where),
                       checked_size(table, "length_um", where))
                row_where = f"{where}, ng = {key[0]}, {key[1]:g} um fingers, L = {key[2]:g} um"
                rows.append((key, check_fit(checked_figures(table, row_where), corners[corner].vdd, row_where)))
            grids[model][corner] = grids_of(rows, where)

    return SquareLawData(path, corners, grids)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ledger_pair.square_law",
                                     description="Square-law fit of the kit's low-voltage MOS devices.")
    commands = parser.add_subparsers(dest="command", required=True)
    fit_parser = commands.add_parser("fit", help="run ngspice at every corner and write the fit")
    fit_parser.add_argument("output", help="TOML file to write")
    fit_parser.add_argument("--workdir", help="folder to keep the runs in (default: a temporary folder)")
    args = parser.parse_args(argv)

    try:
        write(fit(workdir=args.workdir), args.output)
    except SquareLawError as error:
        print(f"square_law: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
