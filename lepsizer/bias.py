"""Constant-gm reference, start-up and mirror tree, sized from the gm/ID tables.

The unit device XM1 of the beta multiplier is a diode, its K-times partner XM2
has RB in its source, and the PMOS diode XM4 feeds the output copies. The core
current solves VGS1 - VGS2 = n I RB, with n from the table's weak-inversion
limit, which takes in the body effect of XM2. Each sensitivity of the branch
current comes from an ngspice run of the sized core.
"""

import functools
import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from lepsizer import devices, size, spice
from lepsizer.bench import CORNERS
from lepsizer.gmid import Table

MICRO = 1e-6
BOLTZMANN = 1.380649e-23 / 1.602176634e-19
RUNS = Path(__file__).resolve().parents[1] / "build" / "runs" / "bias"


class BiasError(ValueError):
    pass


@dataclass
class BiasTargets:
    branch: float = 5e-6
    ratio: int = 4
    # branch sigma at tt; the Monte Carlo study found the cold corners 1.5 times as wide
    budget_pct: float = 0.45
    vdd: float = 3.3
    # gm/ID of the core unit device; None takes the input pair's
    levels: tuple = (5.0, 10.0, 15.0, None)
    lengths: tuple = (4e-6, 8e-6)
    # beyond the tables' 8 um, W/L of 8 um at the same gm/ID, as in strong inversion
    mirror_lengths: tuple = (4e-6, 8e-6, 16e-6)
    # fingers under 20 um, so no point of the core lies farther than LU.b's 20 um from a tie
    unit_fingers: int = 16
    unit_finger_step: float = 0.5e-6
    mirror_gm_id: float = 5.0
    # two units of two fingers each, so the five mirror devices share one centroid
    mirror_fingers: int = 4
    rb_width: float = 4e-6
    rb_units: int = 4
    divider: float = 500e3
    divider_units: int = 8
    divider_width: float = 0.5e-6
    decoupling_side: float = 40e-6
    # start-up: pull-up gated by VCM, sense on the core gate, kick on the PMOS gate
    pullup: tuple = (1e-6, 50e-6, 1)
    sense: tuple = (20e-6, 1e-6, 2)
    kick: tuple = (1e-6, 1e-6, 1)


@dataclass
class Core:
    """One candidate of the reference core, all sizes in metres."""
    level: float
    length: float
    mirror_length: float
    unit_width: float
    mirror_width: float
    ratio: int = 4
    rb_length: float = 0.0
    sensitivity: dict = field(default_factory=dict)
    sigma_pct: float = math.nan
    corners: dict = field(default_factory=dict)
    spread_pct: float = math.nan

    @property
    def area(self):
        return (1 + self.ratio) * self.unit_width * self.length + 5 * self.mirror_width * self.mirror_length


@dataclass
class BiasSizing:
    core: Core
    candidates: list
    targets: BiasTargets
    opamp: object
    divider_length: float = 0.0
    predicted: dict = field(default_factory=dict)

    def devices(self):
        """(name, model, width, length, fingers) of every MOS device."""
        core, targets = self.core, self.targets
        rows = [("M1", "sg13_hv_nmos", core.unit_width, core.length, targets.unit_fingers),
                ("M2", "sg13_hv_nmos", targets.ratio * core.unit_width, core.length, targets.ratio * targets.unit_fingers)]
        rows += [(name, "sg13_hv_pmos", core.mirror_width, core.mirror_length, targets.mirror_fingers)
                 for name in ("M3", "M4", "M5", "M6", "M7")]
        rows += [("M8", "sg13_hv_pmos", *targets.pullup), ("M9", "sg13_hv_nmos", *targets.sense),
                 ("M10", "sg13_hv_nmos", *targets.kick)]
        return rows


@functools.cache
def table_at(device, process, temperature):
    return Table.load(device, process, temperature)


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15)


def slope_factor(table, length, temperature):
    """n from the weak-inversion limit of gm/ID, 1 / (n VT)."""
    _, peak = table.gm_id_range(length, 1.6)
    return 1 / (thermal_voltage(temperature) * peak)


def core_current(table, unit_width, length, ratio, resistance, temperature):
    """Current of each core branch: VGS1 - VGS2 = n I RB.

    The tables hold source and bulk tied; n from their weak-inversion limit stands
    in for the body effect of XM2, whose threshold rises by about (n - 1) I RB."""
    factor = slope_factor(table, length, temperature)

    def balance(current):
        first = size.gm_id_at(table, length, current / unit_width, 0.4)
        second = size.gm_id_at(table, length, current / (ratio * unit_width), 1.6)
        return table.vgs(length, first, 0.4) - table.vgs(length, second, 1.6) - factor * current * resistance

    def limits(vds, width):
        low, high = table.gm_id_range(length, vds)
        return table.id_w(length, high, vds) * width, table.id_w(length, low, vds) * width

    ends = [limits(0.4, unit_width), limits(1.6, ratio * unit_width)]
    smallest = 1.001 * max(end[0] for end in ends)
    largest = 0.999 * min(end[1] for end in ends)
    if not balance(smallest) > 0 > balance(largest):
        raise BiasError(f"no core current for RB = {resistance:.4g} ohm at L = {length / MICRO:g} um")
    return brentq(balance, smallest, largest, xtol=1e-12)


def resistor_for(table, unit_width, length, ratio, current, temperature):
    """RB that gives the core current at tt."""
    first = size.gm_id_at(table, length, current / unit_width, 0.4)
    second = size.gm_id_at(table, length, current / (ratio * unit_width), 1.6)
    drop = table.vgs(length, first, 0.4) - table.vgs(length, second, 1.6)
    return drop / (slope_factor(table, length, temperature) * current)


def rppd_at(width, length, corner, units=1):
    """A chain of equal rppd units of total body length, each with its two heads, at a corner."""
    _, res, _, temperature = CORNERS[corner]
    return devices.rppd_chain(width, length / units, units, res, temperature)


def candidate(level, length, mirror_length, targets, opamp, nmos, pmos):
    pair = opamp.devices["XM1"]
    gm_id = opamp.predicted["gm1_id"] if level is None else level
    finger = size.round_up(targets.branch / nmos.id_w(length, gm_id, 0.4) / targets.unit_fingers, targets.unit_finger_step)
    table_length = min(mirror_length, pmos.lengths[-1])
    width = targets.branch / pmos.id_w(table_length, targets.mirror_gm_id, 1.6) * mirror_length / table_length
    mirror_finger = size.round_up(width / targets.mirror_fingers, 0.5 * MICRO)
    core = Core(level or round(gm_id, 1), length, mirror_length,
                finger * targets.unit_fingers, mirror_finger * targets.mirror_fingers, ratio=targets.ratio)
    resistance = resistor_for(nmos, core.unit_width, length, targets.ratio, targets.branch, 27)
    unit = devices.rppd_length(resistance / targets.rb_units, targets.rb_width)
    core.rb_length = targets.rb_units * round(unit / 0.01e-6) * 0.01e-6
    for name, (process, _, _, temperature) in CORNERS.items():
        table = table_at("sg13_hv_nmos", process, temperature)
        resistance = rppd_at(targets.rb_width, core.rb_length, name, targets.rb_units)
        current = core_current(table, core.unit_width, length, targets.ratio, resistance, temperature)
        pair_gm = size.gm_id_at(table, pair.length, current / pair.width, 1.6) * current
        core.corners[name] = {"branch_ua": current / MICRO, "rb_kohm": resistance / 1e3, "gm_rb": pair_gm * resistance}
    core.spread_pct = spread({name: values["gm_rb"] for name, values in core.corners.items()})
    return core


# Core deck

def core_deck(core, targets, load_voltage, name):
    """The sized core at tt, with a 0 V source in series with each gate that the control block steps by 1 mV."""
    unit = spice.spice_number
    rb_total = rppd_at(targets.rb_width, core.rb_length, "tt", targets.rb_units)
    lines = [f"* {name}: branch-current sensitivities of the sized core",
             ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ",
             f"Vdd vdd 0 {targets.vdd}",
             f"Vout out 0 {unit(load_voltage)}",
             f"XM1 nb g1 0 0 sg13_hv_nmos w={unit(core.unit_width)} l={unit(core.length)} ng={targets.unit_fingers}",
             f"XM2 pb g2 rs 0 sg13_hv_nmos w={unit(targets.ratio * core.unit_width)} l={unit(core.length)} "
             f"ng={targets.ratio * targets.unit_fingers}",
             *(f"XRB{k} {'rsx' if k == 1 else f'rb{k - 1}'} {'0' if k == targets.rb_units else f'rb{k}'} 0 rppd "
               f"w={unit(targets.rb_width)} l={unit(core.rb_length / targets.rb_units)}" for k in range(1, targets.rb_units + 1)),
             "Rstep rs rsx 1e-6",
             "Vg1 g1 nb 0", "Vg2 g2 nb 0"]
    for device, drain in (("M3", "nb"), ("M4", "pb"), ("M5", "out")):
        lines.append(f"X{device} {drain} g{device[1]} vdd vdd sg13_hv_pmos w={unit(core.mirror_width)} "
                     f"l={unit(core.mirror_length)} ng={targets.mirror_fingers}")
        lines.append(f"Vg{device[1]} g{device[1]} pb 0")
    lines.append(".nodeset v(nb)=0.6 v(pb)=2.2")
    steps = ["op", "let i_nominal = i(vout)", "print i_nominal"]
    for source in ("vg1", "vg2", "vg3", "vg4", "vg5"):
        steps += [f"alter {source} = 1e-3", "op", f"let i_{source} = i(vout)", f"print i_{source}",
                  f"alter {source} = 0"]
    steps += [f"alter rstep = {unit(0.01 * rb_total)}", "op", "let i_rb = i(vout)", "print i_rb"]
    lines += [".control", *steps, ".endc", ".end", ""]
    measures = ("i_nominal", "i_vg1", "i_vg2", "i_vg3", "i_vg4", "i_vg5", "i_rb")
    return spice.Deck(name, "\n".join(lines), measures=measures)


def sigma_of(core, targets, result):
    """Branch sigma/mean (%) from the simulated sensitivities and the kit's mismatch coefficients."""
    nominal = result["i_nominal"]
    if not nominal > 0:
        raise BiasError(f"the sized core carries no current ({nominal:g} A)")
    avt_n, _ = devices.mos_mismatch("sg13_hv_nmos")
    avt_p, _ = devices.mos_mismatch("sg13_hv_pmos")
    areas = {"vg1": (avt_n, core.unit_width * core.length), "vg2": (avt_n, targets.ratio * core.unit_width * core.length)}
    areas |= {f"vg{k}": (avt_p, core.mirror_width * core.mirror_length) for k in (3, 4, 5)}
    total = 0.0
    for source, (avt, area) in areas.items():
        per_mv = 100 * (result[f"i_{source}"] / nominal - 1)
        core.sensitivity[source] = per_mv
        total += (per_mv * avt * 1e3 * MICRO / math.sqrt(area)) ** 2
    per_pct = 100 * (result["i_rb"] / nominal - 1)
    core.sensitivity["rb"] = per_pct
    total += (per_pct * devices.rppd_mismatch(targets.rb_width, core.rb_length)) ** 2
    return math.sqrt(total)


def load_voltage(opamp, nmos, current):
    """VGS of the op-amp's bias diode XM7 at the branch current."""
    diode = opamp.devices["XM7"]
    return size.point(nmos, diode.length, diode.width, current, 0.8)["vgs"]


# Sizing

def size_bias(targets=None, opamp=None, workers=4, root=RUNS):
    targets = targets or BiasTargets()
    if not targets.branch > 0:
        raise BiasError(f"the branch current must be positive, not {targets.branch:g} A")
    if not 0 < targets.budget_pct < 100:
        raise BiasError(f"a budget of {targets.budget_pct:g} % is out of range")
    opamp = opamp or size.size_opamp()
    nmos, pmos = table_at("sg13_hv_nmos", "tt", 27), table_at("sg13_hv_pmos", "tt", 27)
    candidates = [candidate(level, length, mirror, targets, opamp, nmos, pmos)
                  for level in targets.levels for length in targets.lengths for mirror in targets.mirror_lengths]
    vout = load_voltage(opamp, nmos, targets.branch)
    decks = [core_deck(core, targets, vout, f"bias_core_{index}") for index, core in enumerate(candidates)]
    for core, result in zip(candidates, spice.run_all(decks, workers, root=root)):
        core.sigma_pct = sigma_of(core, targets, result.measures)

    # tracking first, then area, among the cores within the matching budget
    within = [core for core in candidates if core.sigma_pct <= targets.budget_pct]
    if not within:
        best = min(candidates, key=lambda core: core.sigma_pct)
        raise BiasError(f"no core meets {targets.budget_pct} % of branch sigma; the best gives {best.sigma_pct:.3f} %")
    chosen = min(within, key=lambda core: (round(core.spread_pct, 1), core.area))
    sizing = BiasSizing(chosen, candidates, targets, opamp)

    unit = devices.rppd_length(targets.divider / targets.divider_units, targets.divider_width)
    sizing.divider_length = round(unit / 0.01e-6) * 0.01e-6
    sizing.predicted = {
        "branch_ua": {name: values["branch_ua"] for name, values in chosen.corners.items()},
        "gm_rb": {name: values["gm_rb"] for name, values in chosen.corners.items()},
        "spread_pct": chosen.spread_pct,
        "sigma_pct": chosen.sigma_pct,
        "sensitivity": dict(chosen.sensitivity),
        "rb_kohm": rppd_at(targets.rb_width, chosen.rb_length, "tt", targets.rb_units) / 1e3,
        "load_v": vout,
        "pullup_ua": pullup_current(targets, pmos) / MICRO,
    }

    # core gate voltages at tt, the nodeset of bias_tran
    unit = size.gm_id_at(nmos, chosen.length, targets.branch / chosen.unit_width, 0.4)
    table_length = min(chosen.mirror_length, pmos.lengths[-1])
    density = targets.branch / chosen.mirror_width * chosen.mirror_length / table_length
    mirror = size.gm_id_at(pmos, table_length, density, 0.8)
    sizing.predicted["nodeset_nb"] = nmos.vgs(chosen.length, unit, 0.4)
    sizing.predicted["nodeset_pb"] = targets.vdd - pmos.vgs(table_length, mirror, 0.8)
    return sizing


def pullup_current(targets, pmos):
    """Start-up pull-up current with its gate at VDD/2, scaled in 1/L from the longest table length."""
    width, length, _ = targets.pullup
    longest = pmos.lengths[-1]
    drive = targets.vdd / 2
    low, high = pmos.gm_id_range(longest, 1.6)
    gm_id = brentq(lambda value: pmos.vgs(longest, value, 1.6) - drive, low, high)
    return pmos.id_w(longest, gm_id, 1.6) * width * longest / length


# Schematic values

def microns(value):
    return f"{round(value / MICRO, 4):g}u"


def metres(value):
    return f"{round(value / MICRO, 4):g}e-6"


def instances(sizing):
    """Attribute strings of every sized instance of xschem/bias.sch, for annotate."""
    targets = sizing.targets
    found = {name: {"w": microns(width), "l": microns(length), "ng": str(fingers)}
             for name, _, width, length, fingers in sizing.devices()}
    rb_unit = sizing.core.rb_length / targets.rb_units
    found[f"RB[1:{targets.rb_units}]"] = {"w": metres(targets.rb_width), "l": metres(rb_unit)}
    found["RBD[1:2]"] = {"w": metres(targets.rb_width), "l": metres(rb_unit)}
    for name in ("RT", "RL"):
        found[f"{name}[1:{targets.divider_units}]"] = {"w": metres(targets.divider_width), "l": metres(sizing.divider_length)}
    found["RD[1:2]"] = {"w": metres(targets.divider_width), "l": metres(sizing.divider_length)}
    found["C1"] = {"w": metres(targets.decoupling_side), "l": metres(targets.decoupling_side)}
    return found


def record(sizing):
    """The bias entry of build/sizing.json."""
    core = sizing.core
    study = [{"gm_id": item.level, "length_um": item.length / MICRO, "mirror_length_um": item.mirror_length / MICRO,
              "area_um2": item.area / MICRO ** 2, "sigma_pct": item.sigma_pct, "spread_pct": item.spread_pct}
             for item in sizing.candidates]
    return {"core": {"gm_id": core.level, "length_um": core.length / MICRO, "unit_width_um": core.unit_width / MICRO,
                     "mirror_length_um": core.mirror_length / MICRO, "mirror_width_um": core.mirror_width / MICRO,
                     "rb_length_um": core.rb_length / MICRO},
            "predicted": sizing.predicted, "study": study, "instances": instances(sizing)}


def report(sizing):
    core, predicted = sizing.core, sizing.predicted
    lines = ["Bias sizing", ""]
    lines += [f"X{name} {model} w={microns(width)} l={microns(length)} ng={fingers}"
              for name, model, width, length, fingers in sizing.devices()]
    lines.append(f"RB {sizing.targets.rb_units} x rppd w={metres(sizing.targets.rb_width)} "
                 f"l={metres(core.rb_length / sizing.targets.rb_units)} ({predicted['rb_kohm']:.4g} kOhm)")
    lines.append(f"RT, RL {sizing.targets.divider_units} x rppd w={metres(sizing.targets.divider_width)} "
                 f"l={metres(sizing.divider_length)} each")
    lines += ["", "Inversion level of the core, gm/ID of XM1 against matching and tracking",
              f"{'gm/ID':>6s} {'L core':>7s} {'L mirror':>8s} {'area um2':>9s} {'sigma %':>8s} {'gm RB spread %':>15s}"]
    for item in sizing.candidates:
        mark = " chosen" if item is core else ""
        lines.append(f"{item.level:6.1f} {item.length / MICRO:7g} {item.mirror_length / MICRO:8g} "
                     f"{item.area / MICRO ** 2:9.0f} {item.sigma_pct:8.3f} {item.spread_pct:15.2f}{mark}")
    lines += ["", "Sensitivity of the branch current, % per mV of gate and % per % of RB"]
    lines += [f"{name} = {value:.4g}" for name, value in predicted["sensitivity"].items()]
    lines += ["", f"sigma_pct = {predicted['sigma_pct']:.4g}", f"spread_pct = {predicted['spread_pct']:.4g}",
              f"pullup_ua = {predicted['pullup_ua']:.4g}"]
    lines += [f"branch_ua {name} = {value:.4g}" for name, value in predicted["branch_ua"].items()]
    return "\n".join(lines)


def spread(values):
    """(max - min) over the mean, in %, of a corner-to-value mapping."""
    numbers = list(values.values())
    if len(numbers) < 2:
        raise BiasError("a spread needs two corners or more")
    return 100 * (max(numbers) - min(numbers)) / abs(statistics.mean(numbers))


def sigma_over_mean(values):
    if len(values) < 2:
        raise BiasError("sigma/mean needs two samples or more")
    if statistics.mean(values) == 0:
        raise BiasError("sigma/mean of values with a zero mean")
    return 100 * statistics.stdev(values) / abs(statistics.mean(values))


def tracking(figures, sizing):
    """wt RB Cc at each corner from simulated wt (rad/s from the gain at 100 kHz), with RB and Cc at the corner."""
    side = sizing.opamp.miller_side
    found = {}
    for corner, values in figures.items():
        _, _, cap, _ = CORNERS[corner]
        resistance = rppd_at(sizing.targets.rb_width, sizing.core.rb_length, corner, sizing.targets.rb_units)
        capacitance = devices.cmim_density(cap) * side ** 2
        found[corner] = 2 * math.pi * values["wt_mhz"] * 1e6 * resistance * capacitance
    return found


def compare(sizing, figures, draws):
    """Predicted against simulated: branch current and wt RB Cc per corner, branch sigma and the spreads."""
    predicted = sizing.predicted
    simulated = tracking(figures, sizing)
    rows = [(f"branch_ua {corner}", predicted["branch_ua"][corner], values["i_branch1_ua"])
            for corner, values in figures.items()]
    rows += [(f"gm_rb / wt_rb_cc {corner}", predicted["gm_rb"][corner], simulated[corner]) for corner in figures]
    sigmas = [sigma_over_mean([draw[f"i_branch{k}_ua"] for draw in draws]) for k in (1, 2, 3)]
    rows.append(("branch sigma/mean %", predicted["sigma_pct"], max(sigmas)))
    if len(figures) > 1:
        rows.append(("spread %", predicted["spread_pct"], spread(simulated)))
    return rows
