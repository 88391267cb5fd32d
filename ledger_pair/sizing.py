"""Sizing of lp_sa_deq from the square law (doc/sizing.md).

`python3 -m ledger_pair.sizing choose` searches a grid of records, predicts
every budget of each from the fitted square law, the kit's mismatch library and
the floorplan, and writes the best record of each variant into
ledger_pair/data/. `python3 -m ledger_pair.sizing check` predicts the budgets of
the committed records and fails on any budget that the record does not list as
missed.
"""

import argparse
import itertools
import math
import os
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, mismatch, sa_layout, square_law, wiring
from .circuit import NMOS, PMOS
from .layout import LayoutError

DATA = Path(__file__).resolve().parent / "data"
COMMAND = "python3 -m ledger_pair.sizing choose"

# device groups: (model, devices)
GROUPS = {
    "header": (PMOS, ["mph"]),
    "pass": (PMOS, ["mp1", "mp3"]),
    "latch_p": (PMOS, ["mp0", "mp2"]),
    "latch_n": (NMOS, ["mn1", "mn3"]),
    "footer": (NMOS, ["mn4", "mn5"]),
    "deq": (PMOS, ["mp4a", "mp4b"]),
    "inv_p": (PMOS, ["mpq", "mpqb"]),
    "inv_n": (NMOS, ["mnq", "mnqb"]),
}

# the first hand calculation (W total um, L um, fingers); the first two area attempts drew it
START = {
    "pass": (1.0, 0.13, 2),
    "latch_p": (1.2, 0.26, 4),
    "latch_n": (2.0, 0.26, 4),
    "footer": (2.0, 0.20, 4),
    "deq": (0.5, 0.13, 1),
    "header": (2.4, 0.13, 8),
    "inv_n": (0.5, 0.13, 1),
    "inv_p": (1.0, 0.13, 2),
}

# budgets of the plan (section Sizing) and the specification's input and load
OFFSET_SIGMA_MV = 10.5
SYSTEMATIC_MV = 2.0
DELAY_PS = 170.0
ENERGY_FJ = 45.0
LAG_PS = 25.0
AREA_UM2 = 30.0
VIN = 0.1            # input of the delay row, V
CLOAD = 10e-15       # load on Q and QB, F
SAE_EDGE = 20e-12    # SAE edge of the sense bench, s

# Offset factors that no equation gives, each measured with a threshold step at tt on
# the schematic: the latch NMOS share by tests/test_skewed_latch.py, the referrals of
# the footer, DEQ and pass devices by doc/runs/referral on the record of commit 150f5e3.
# Table 1 of the reference had suggested 0.2, 0.08 and 0.02 V for the three.
DEQ_LATCH_SHARE = 0.86
FOOTER_REFERRAL = 0.174  # V
DEQ_REFERRAL = 0.0118    # V
PASS_REFERRAL = 0.0049   # V
SHORT_CIRCUIT = 0.05     # share of the node energy drawn through both devices of a switching stage

OFFSET_CORNERS = ("tt", "ss_1v08_125", "ss_1v08_m55")
DELAY_CORNERS = ("ss_1v08_125", "ss_1v08_m55")


class SizingError(ValueError):
    pass


@dataclass
class Budget:
    name: str
    corner: str
    predicted: float
    limit: float
    unit: str

    @property
    def margin(self):
        return self.limit - self.predicted

    @property
    def met(self):
        return self.predicted <= self.limit


@dataclass
class Prediction:
    groups: dict
    budgets: list
    figures: dict = field(default_factory=dict)

    def budget(self, name):
        return next(budget for budget in self.budgets if budget.name == name)

    def missed(self):
        return [budget for budget in self.budgets if not budget.met]


def record_sizes(groups, deq=True):
    """Per-device sizes of a record given per group."""
    sizes = {}
    for group, (_, names) in GROUPS.items():
        if group == "deq" and not deq:
            continue
        for name in names:
            sizes[name] = tuple(groups[group])
    return sizes


def cell_of(groups, deq=True):
    name = "lp_sa_deq" if deq else "lp_sa_conv"
    return cells.sense_amp(name, record_sizes(groups, deq))


class Kit:
    """Square-law fit, mismatch constants and extraction values, read once."""

    def __init__(self):
        self.fit = square_law.load()
        self.mismatch = mismatch.read_library()
        self.caps = wiring.read_caps()

    def at(self, model, corner, size):
        w, l, ng = size
        # the fit holds 1, 2 and 4 fingers; the header's 8 are taken as 4
        return self.fit.at(model, corner, l, finger_um=round(w / ng, 4), ng=min(ng, 4))


def metastable(kit, corner, groups):
    """Latch bias with the footer in triode and both latch devices saturated (doc/sizing.md)."""
    vdd = square_law.CORNERS[corner].vdd
    n = kit.at(NMOS, corner, groups["latch_n"])
    p = kit.at(PMOS, corner, groups["latch_p"])
    f = kit.at(NMOS, corner, groups["footer"])
    beta_n, beta_p, beta_f = (fig.beta * groups[g][0] for fig, g in ((n, "latch_n"), (p, "latch_p"), (f, "footer")))

    def source(vm):
        # footer in triode carrying the PMOS current
        drive = vdd - f.vth
        low, high = 0.0, drive
        for _ in range(60):
            middle = (low + high) / 2
            if beta_f * (drive * middle - middle ** 2 / 2) < current_at(vm):
                low = middle
            else:
                high = middle
        return low

    def current_at(vm):
        return beta_p / 2 * max(vdd - vm - p.vth, 0) ** 2

    low, high = n.vth, vdd - p.vth
    for _ in range(60):
        vm = (low + high) / 2
        vs = source(vm)
        if beta_n / 2 * max(vm - vs - n.vth, 0) ** 2 > current_at(vm):
            high = vm
        else:
            low = vm
    vs = source(vm)
    current = current_at(vm)
    overdrive_n, overdrive_p = vm - vs - n.vth, vdd - vm - p.vth
    return {"vm": vm, "vs": vs, "current": current, "vov_n": overdrive_n, "vov_p": overdrive_p,
            "gm_n": beta_n * overdrive_n, "gm_p": beta_p * overdrive_p}


def length_slopes(kit, model, corner, size):
    """dVth/dL (V/um) and dbeta/beta/dL (/um) from the fit around the device's length."""
    w, l, ng = size
    lengths = kit.fit.lengths_um(model, corner)
    low = max(x for x in lengths if x <= l + 1e-9)
    high = min((x for x in lengths if x > l + 1e-9), default=None)
    if high is None:
        high, low = low, max(x for x in lengths if x < low)
    a = kit.at(model, corner, (w, low, ng))
    b = kit.at(model, corner, (w, high, ng))
    return (b.vth - a.vth) / (high - low), (b.beta / a.beta - 1) / (high - low)


def beta_step(kit, model, corner, size):
    """Relative sigma of the current factor from mobility and width, the sigma of L in um, and the
    slopes of Vth and beta with L, for one device."""
    w, l, ng = size
    factor = mismatch.sigma_factor(model, w, l, library=kit.mismatch)
    width = mismatch.sigma_w(model, library=kit.mismatch) / w
    dvth_dl, dbeta_dl = length_slopes(kit, model, corner, size)
    return math.sqrt(factor ** 2 + width ** 2), mismatch.sigma_l(model, library=kit.mismatch), dvth_dl, dbeta_dl


def offset_terms(kit, corner, groups, deq=True):
    """Sigma at the input of each pair, in V, summed in quadrature by the caller."""
    vdd = square_law.CORNERS[corner].vdd
    bias = metastable(kit, corner, groups)
    terms = {}
    pair = math.sqrt(2)

    def device_sigma(group, model, vov):
        size = groups[group]
        sigma_vth = mismatch.sigma_vth(model, size[0], size[1], library=kit.mismatch)
        beta, sigma_l, dvth_dl, dbeta_dl = beta_step(kit, model, corner, size)
        # the length step moves Vth and beta together
        length = sigma_l * (dvth_dl - vov / 2 * dbeta_dl)
        return math.sqrt(sigma_vth ** 2 + (vov / 2 * beta) ** 2 + length ** 2)

    share = DEQ_LATCH_SHARE if deq else 1.0
    terms["latch_n"] = pair * share * device_sigma("latch_n", NMOS, bias["vov_n"])
    weight = bias["gm_p"] / (bias["gm_n"] + bias["gm_p"])
    terms["latch_p"] = pair * weight * device_sigma("latch_p", PMOS, bias["vov_p"])

    f = kit.at(NMOS, corner, groups["footer"])
    size = groups["footer"]
    sigma_vth = mismatch.sigma_vth(NMOS, size[0], size[1], library=kit.mismatch)
    beta, sigma_l, _, _ = beta_step(kit, NMOS, corner, size)
    current = math.sqrt((2 * sigma_vth / (vdd - f.vth)) ** 2 + beta ** 2)
    terms["footer"] = pair * FOOTER_REFERRAL * current

    for group, referral in (("deq", DEQ_REFERRAL), ("pass", PASS_REFERRAL)):
        if group == "deq" and not deq:
            continue
        size = groups[group]
        p = kit.at(PMOS, corner, size)
        sigma_vth = mismatch.sigma_vth(PMOS, size[0], size[1], library=kit.mismatch)
        beta, sigma_l, _, _ = beta_step(kit, PMOS, corner, size)
        resistance = math.sqrt((sigma_vth / (vdd - p.vth)) ** 2 + beta ** 2 + (sigma_l / size[1]) ** 2)
        terms[group] = pair * referral * resistance
    return terms, bias


def node_caps(kit, corner, groups, wires, deq=True):
    """Capacitance of SO, SM and Q in F: junctions, gates and wiring."""
    def cap(model, group, kind):
        figure = kit.at(model, corner, groups[group])
        return getattr(figure, kind) * groups[group][0]

    so = (cap(PMOS, "pass", "cd_reverse") + cap(PMOS, "latch_p", "cd_reverse") + cap(NMOS, "latch_n", "cd_reverse")
          + cap(NMOS, "latch_n", "cg_off") + cap(PMOS, "latch_p", "cg_off")
          + cap(NMOS, "inv_n", "cg_on") + cap(PMOS, "inv_p", "cg_off") + wires["SO"] * 1e-15)
    sm = cap(NMOS, "latch_n", "cd_reverse") + cap(NMOS, "footer", "cd_reverse") + wires["SM"] * 1e-15
    if deq:
        so += cap(PMOS, "deq", "cd_reverse")
        sm += cap(PMOS, "deq", "cd_reverse")
    q = CLOAD + cap(PMOS, "inv_p", "cd_zero") + cap(NMOS, "inv_n", "cd_reverse")
    return so, sm, q


def inverter_threshold(kit, corner, groups):
    vdd = square_law.CORNERS[corner].vdd
    n, p = kit.at(NMOS, corner, groups["inv_n"]), kit.at(PMOS, corner, groups["inv_p"])
    ratio = math.sqrt(p.beta * groups["inv_p"][0] / (n.beta * groups["inv_n"][0]))
    return (n.vth + ratio * (vdd - p.vth)) / (1 + ratio)


def delay_parts(kit, corner, groups, wires, deq=True):
    """Footer, regeneration, crossing and inverter times in s (doc/sizing.md, section Delay)."""
    vdd = square_law.CORNERS[corner].vdd
    so, sm, q = node_caps(kit, corner, groups, wires, deq)
    footer = kit.at(NMOS, corner, groups["footer"]).id_vdd * groups["footer"][0]
    source = SAE_EDGE / 2 + sm * vdd / 2 / footer
    bias = metastable(kit, corner, groups)
    tau = so / (bias["gm_n"] + bias["gm_p"])
    regeneration = tau * math.log(vdd / 2 / VIN)
    latch_n = kit.at(NMOS, corner, groups["latch_n"]).id_vdd * groups["latch_n"][0]
    threshold = inverter_threshold(kit, corner, groups)
    crossing = so * (vdd / 2 - threshold) / latch_n
    inverter_p = kit.at(PMOS, corner, groups["inv_p"]).id_vdd * groups["inv_p"][0]
    # the input ramps while the output rises, taken as 30% more time
    inverter = 1.3 * q * vdd / 2 / inverter_p
    return {"source": source, "regeneration": regeneration, "crossing": crossing, "inverter": inverter,
            "tau": tau, "threshold": threshold}


def energy(kit, groups, wires, deq=True):
    """Energy of one sense at tt from VDD, BL and BLB, in J."""
    vdd = square_law.CORNERS["tt"].vdd
    so, sm, q = node_caps(kit, "tt", groups, wires, deq)
    # the losing node and the output swing fully; under the DEQ both SM and SMB do
    swing = so + (2 if deq else 1) * sm + q
    return (1 + SHORT_CIRCUIT) * swing * vdd ** 2, {"so": so, "sm": sm, "q": q}


def lag(kit, groups, wires, deq=True):
    so, sm, _ = node_caps(kit, "ss_1v08_125", groups, wires, deq)
    figure = kit.at(PMOS, "ss_1v08_125", groups["pass"])
    resistance = figure.ron / groups["pass"][0]
    return resistance * (so + (sm if deq else 0)), resistance


def systematic(kit, groups, wires, deq=True):
    """Offset from the wiring difference of each mirrored pair in the floorplan, in V."""
    so, sm, _ = node_caps(kit, "tt", groups, wires, deq)
    bias = metastable(kit, "tt", groups)
    p = kit.at(PMOS, "tt", groups["latch_p"])
    n = kit.at(NMOS, "tt", groups["latch_n"])
    # SO must fall a PMOS threshold before the latch PMOS regenerate; SM a threshold before mn1 conducts
    sensitivity_so = p.vth / so
    sensitivity_sm = n.vth / sm * bias["gm_n"] / (bias["gm_n"] + bias["gm_p"])
    difference_so = abs(wires["SO"] - wires["SOB"]) * 1e-15
    difference_sm = abs(wires["SM"] - wires["SMB"]) * 1e-15
    return (sensitivity_so * difference_so + sensitivity_sm * difference_sm,
            {"so_mv_per_ff": sensitivity_so * 1e-12, "sm_mv_per_ff": sensitivity_sm * 1e-12})


def floorplan(groups, deq=True, caps=None):
    """Area in um2 and the wiring of SO, SOB, SM and SMB in fF, from the floorplan of the record."""
    cell = cell_of(groups, deq)
    paint = sa_layout.build(cell)
    wires = {net: wiring.wiring_ff(paint, net, caps) for net in ("SO", "SOB", "SM", "SMB")}
    return sa_layout.area_um2(paint), wires


def predict(kit, groups, deq=True, wires=None, area=None):
    """Every budget of one record."""
    if wires is None or area is None:
        area, wires = floorplan(groups, deq, kit.caps)
    figures = {f"wiring_{net.lower()}_ff": value for net, value in wires.items()}
    budgets = []

    sigmas = {}
    for corner in OFFSET_CORNERS:
        terms, bias = offset_terms(kit, corner, groups, deq)
        sigmas[corner] = math.sqrt(sum(value ** 2 for value in terms.values()))
        for name, value in terms.items():
            figures[f"offset_{name}_mv.{corner}"] = value * 1e3
        figures[f"metastable_vm.{corner}"] = bias["vm"]
    worst = max(sigmas, key=sigmas.get)
    budgets.append(Budget("offset_sigma", worst, sigmas[worst] * 1e3, OFFSET_SIGMA_MV, "mV"))

    offset, sensitivities = systematic(kit, groups, wires, deq)
    figures.update(sensitivities)
    budgets.append(Budget("offset_systematic", "tt", offset * 1e3, SYSTEMATIC_MV, "mV"))

    delays = {}
    for corner in DELAY_CORNERS + ("tt",):
        parts = delay_parts(kit, corner, groups, wires, deq)
        delays[corner] = parts["source"] + parts["regeneration"] + parts["crossing"] + parts["inverter"]
        for name, value in parts.items():
            figures[f"delay_{name}.{corner}"] = value * (1e12 if name != "threshold" else 1)
        figures[f"delay_ps.{corner}"] = delays[corner] * 1e12
    worst = max(DELAY_CORNERS, key=delays.get)
    budgets.append(Budget("delay", worst, delays[worst] * 1e12, DELAY_PS, "ps"))

    value, nodes = energy(kit, groups, wires, deq)
    figures.update({f"c_{name}_ff.tt": cap * 1e15 for name, cap in nodes.items()})
    budgets.append(Budget("energy", "tt", value * 1e15, ENERGY_FJ, "fJ"))

    tau, resistance = lag(kit, groups, wires, deq)
    figures["r_pass_ohm.ss_1v08_125"] = resistance
    budgets.append(Budget("lag", "ss_1v08_125", tau * 1e12, LAG_PS, "ps"))

    budgets.append(Budget("area", "none", area, AREA_UM2, "um2"))
    return Prediction(dict(groups), budgets, figures)


def check(prediction, allowed=()):
    """Refuse a record that misses a budget not named in allowed."""
    misses = [budget for budget in prediction.missed() if budget.name not in allowed]
    if misses:
        raise SizingError("; ".join(f"budget {budget.name} missed at {budget.corner}: {budget.predicted:.2f} "
                                    f"{budget.unit} against {budget.limit:g} {budget.unit}, "
                                    f"{-budget.margin:.2f} {budget.unit} over" for budget in misses))
    return prediction


# search grid (doc/sizing.md, section Search)
LATCH_N = [(1.2, 0.15), (1.2, 0.18), (1.2, 0.26), (1.6, 0.15), (1.6, 0.18), (1.6, 0.26), (2.0, 0.16), (2.0, 0.26)]
FOOTER_L = [0.13, 0.15, 0.2]
LATCH_P_L = [0.13, 0.18, 0.26]
PASS = [(0.4, 1), (0.6, 1), (1.0, 1), (0.8, 2), (1.2, 2), (1.6, 2), (2.0, 2)]
DEQ_W = [0.3, 0.5]
INVERTER = [((0.3, 0.13, 1), (0.6, 0.13, 2)), ((0.3, 0.13, 1), (1.0, 0.13, 2)), ((0.5, 0.13, 1), (1.0, 0.13, 2)),
            ((0.3, 0.13, 1), (1.5, 0.13, 2))]


def candidates():
    for (wn, ln), lf, lp, (wpass, ng), wdeq, (inv_n, inv_p) in itertools.product(
            LATCH_N, FOOTER_L, LATCH_P_L, PASS, DEQ_W, INVERTER):
        yield {
            "pass": (wpass, 0.13, ng),
            "latch_p": (1.2, lp, 4),
            "latch_n": (wn, ln, 4),
            "footer": (wn, lf, 4),
            "deq": (wdeq, 0.13, 1),
            "header": (2.4, 0.13, 8),
            "inv_n": inv_n,
            "inv_p": inv_p,
        }


# budgets that no record of this floorplan meets; every other one must be met
FLOORPLAN_MISSES = ("area",)


def score(prediction):
    """Fewest missed budgets first, then the smallest sum of the misses as fractions of their limits,
    then the least energy."""
    misses = [budget for budget in prediction.missed() if budget.name not in FLOORPLAN_MISSES]
    over = sum(-budget.margin / budget.limit for budget in misses)
    return (len(misses), round(over, 4), prediction.budget("energy").predicted)


def choose(kit, shortlist=30, log=print):
    """The best record: a fast pass with the wiring of the strip rows, then the floorplan of the shortlist."""
    strip_cache = {}
    scored = []
    for groups in candidates():
        try:
            key = (groups["latch_n"], groups["footer"][1], groups["latch_p"])
            if key not in strip_cache:
                strip_cache[key] = floorplan(groups, True, kit.caps)
            area, wires = strip_cache[key]
            scored.append((score(predict(kit, groups, True, wires, area)), groups))
        except LayoutError as error:
            log(f"skipped {groups}: {error}")
    scored.sort(key=lambda item: item[0])
    best = None
    for _, groups in scored[:shortlist]:
        prediction = predict(kit, groups, True)
        if best is None or score(prediction) < score(best):
            best = prediction
    return best, len(scored)


PASS_TRADE = [(0.6, 1), (1.0, 1), (1.2, 2), (1.6, 2), (2.0, 2)]


def pass_trade(kit, groups):
    """Lag, energy, delay and SAE load of the record with each pass PMOS of PASS_TRADE."""
    rows = []
    for width, fingers in PASS_TRADE:
        trial = dict(groups, **{"pass": (width, groups["pass"][1], fingers)})
        prediction = predict(kit, trial, True)
        sae = sum(kit.at(model, "tt", trial[group]).cg_on * trial[group][0] * count
                  for group, model, count in (("pass", PMOS, 2), ("deq", PMOS, 2), ("footer", NMOS, 2)))
        rows.append((width, fingers, prediction.budget("lag").predicted, prediction.budget("energy").predicted,
                     prediction.budget("delay").predicted, sae * 1e15))
    return rows


def number(value):
    return f"{value:.6g}"


def record_text(prediction, cell, deq, searched, trade=()):
    sizes = record_sizes(prediction.groups, deq)
    lines = [f"# Generated by `{COMMAND}`. Do not edit by hand.",
             f"# Chosen from {searched} records of the grid in ledger_pair/sizing.py by the budgets below.",
             f'cell = "{cell}"', "", "[devices]"]
    for name, (w, l, ng) in sizes.items():
        lines.append(f"{name} = {{w = {number(w)}, l = {number(l)}, ng = {ng}}}")
    lines.append("")
    for budget in prediction.budgets:
        lines += ["[[budget]]", f'name = "{budget.name}"', f'corner = "{budget.corner}"',
                  f"predicted = {number(budget.predicted)}", f"limit = {number(budget.limit)}",
                  f'unit = "{budget.unit}"', f"margin = {number(budget.margin)}",
                  f"met = {'true' if budget.met else 'false'}", ""]
    lines.append("[figures]")
    for name, value in sorted(prediction.figures.items()):
        lines.append(f'"{name}" = {number(value)}')
    # the same record with each pass PMOS of PASS_TRADE: what share of the latch split costs
    for width, fingers, lag_ps, energy_fj, delay_ps, sae_ff in trade:
        lines += ["", "[[trade]]", f"pass_w = {number(width)}", f"pass_ng = {fingers}", f"lag_ps = {number(lag_ps)}",
                  f"energy_fj = {number(energy_fj)}", f"delay_ps = {number(delay_ps)}", f"sae_load_ff = {number(sae_ff)}"]
    return "\n".join(lines) + "\n"


def write_whole(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.replace(temporary, path)
    except OSError:
        os.unlink(temporary)
        raise


def committed_groups(path):
    sizes = cells.read_record(path)
    groups = {}
    for group, (_, names) in GROUPS.items():
        found = {sizes[name] for name in names if name in sizes}
        if len(found) > 1:
            raise SizingError(f"sizing record {path}: the devices of {group} differ in size")
        if found:
            groups[group] = found.pop()
    return groups


def report(prediction, out=print):
    for budget in prediction.budgets:
        state = "met" if budget.met else "MISSED"
        out(f"{budget.name:18} {budget.corner:12} {budget.predicted:9.2f} {budget.unit:4} limit {budget.limit:g}"
            f"  margin {budget.margin:+.2f}  {state}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="size lp_sa_deq and lp_sa_conv from the square law")
    parser.add_argument("action", choices=("choose", "check", "trade"))
    parser.add_argument("--data", default=str(DATA), help="folder of the records")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
        if args.action == "choose":
            best, searched = choose(kit)
            trade = pass_trade(kit, best.groups)
            for cell, deq in (("lp_sa_deq", True), ("lp_sa_conv", False)):
                prediction = predict(kit, best.groups, deq)
                write_whole(os.path.join(args.data, f"{cell}.toml"),
                            record_text(prediction, cell, deq, searched, trade if deq else ()))
                print(f"{cell}:")
                report(prediction)
            check(best, FLOORPLAN_MISSES)
            return 0
        if args.action == "trade":
            print("pass W um, fingers, lag ps at ss_1v08_125, energy fJ at tt, delay ps, SAE gate load fF at tt")
            for row in pass_trade(kit, committed_groups(os.path.join(args.data, "lp_sa_deq.toml"))):
                print("{:.1f} {} {:.1f} {:.1f} {:.1f} {:.1f}".format(*row))
            return 0
        status = 0
        for cell, deq in (("lp_sa_deq", True), ("lp_sa_conv", False)):
            path = os.path.join(args.data, f"{cell}.toml")
            groups = committed_groups(path)
            prediction = predict(kit, groups, deq)
            print(f"{cell}:")
            report(prediction)
            if deq:
                try:
                    check(prediction, FLOORPLAN_MISSES)
                except SizingError as error:
                    print(f"sizing: {cell}: {error}", file=sys.stderr)
                    status = 1
        return status
    except (SizingError, cells.RecordError, square_law.SquareLawError, mismatch.MismatchError,
            wiring.WiringError, LayoutError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
