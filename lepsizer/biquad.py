"""Passive sizing of the biquad from a second-order target.

The biquad takes R = R3 and equal integrators, so R2/R1 = 2Q - 1 sets Q and the
centre gain. Every resistor is a chain of one rppd unit per kind and every
capacitor a set of parallel cap_cmim units. Rz and Cx come from the model with
each op-amp's inverse gain near f0, simulated in the sized biquad with the
sized op-amp and bias cells at every corner.
"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from lepsizer import annotate, devices, model, netlist, spice
from lepsizer.bench import CORNERS

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs" / "size_biquad"
MICRO = 1e-6
OPAMPS = ("A0", "A1", "A2")
BOLTZMANN = 1.380649e-23
# MIM.gR of the kit's layout rules, all MIM of a chip
MIM_LIMIT = 174800e-12

# element: kind and nets, a capacitor's top plate first
RESISTORS = {"R1": ("input", "IN", "p0"), "R2": ("input", "BP", "p0"),
             "R3": ("summer", "LP", "n0"), "R": ("summer", "HP", "n0"),
             "R8": ("integrator", "HP", "n1"), "R9": ("integrator", "BP", "n2"),
             "Rz1": ("lead", "n1", "m1"), "Rz2": ("lead", "n2", "m2")}
CAPACITORS = {"C1": ("integrator", "m1", "BP"), "C2": ("integrator", "m2", "LP"), "Cx": ("lead", "n0", "LP")}
# op-amp: non-inverting input, inverting input, output, bias output
CONNECTIONS = {"A0": ("p0", "n0", "HP", "ib1"), "A1": ("vcm", "n1", "BP", "ib2"), "A2": ("vcm", "n2", "LP", "ib3")}
PORTS = ("VDD", "VSS", "IN", "HP", "BP", "LP")
# elements that extracted wiring adds to
ADDED = ("C1", "C2", "Cx", "Cp8", "Cp9", *(f"Ct{index}_{bit}" for index in (8, 9) for bit in range(7)))
# dummy units on VSS: the element whose unit they copy, one pair for each resistor array
DUMMIES = {"RD1": "R1", "RD3": "R3", "RD8": "R8", "RDZ": "Rz1", "CD": "C1"}


# the real part of 1/A may fall below zero by this share of its imaginary part, K then infinite
NEGATIVE_GAIN = 0.01


class PassiveError(ValueError):
    pass


@dataclass
class PassiveTargets:
    # R8 and R9 near the plan's value, 16 units of about 50 kOhm
    integrator_resistance: float = 800e3
    integrator_units: int = 16
    integrator_width: float = 0.5e-6
    summer_resistance: float = 200e3
    summer_units: int = 4
    summer_width: float = 0.5e-6
    # R1 in this many units, R2 in 2Q - 1 times as many
    input_resistance: float = 100e3
    input_units: int = 2
    input_width: float = 1e-6
    largest_input_units: int = 12
    # wide enough that the heads stay under 2% of Rz
    lead_width: float = 2e-6
    lead_units: int = 1
    capacitor_side: float = 20e-6
    # every MIM plate of the biquad and its cells, half of MIM.gR, so that most is left to the rest of a chip
    mim_budget: float = 87400e-12
    # Q share of the body capacitance of R8 and R9, before Rz, up to which R8 is raised to save MIM
    body_term_pct: float = 5.0
    length_step: float = 0.01e-6
    side_step: float = 0.05e-6
    # the centre gain set at tt to centre the corners, at most this far from zero
    predistortion_pct: float = 0.3
    # drawn gains against the target's
    gain_tolerance: float = 1e-3
    # f0 over the op-amp unity-gain frequency
    smallest_wt_ratio: float = 100.0


@dataclass
class Resistor:
    name: str
    kind: str
    units: int
    width: float
    length: float
    first: str
    second: str

    def at(self, corner):
        _, res, _, temperature = CORNERS[corner]
        return devices.rppd_chain(self.width, self.length, self.units, res, temperature)


@dataclass
class Capacitor:
    name: str
    kind: str
    units: int
    width: float
    length: float
    top: str
    bottom: str

    def at(self, corner):
        _, _, cap, temperature = CORNERS[corner]
        return self.units * devices.cmim_capacitance(self.width, self.length, cap, temperature)


@dataclass
class PassiveSizing:
    target: object
    targets: PassiveTargets
    resistors: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)
    # {corner: {op-amp: [Re, Im] of 1/A at f0}}
    responses: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    predistortion_pct: float = 0.0
    predicted: dict = field(default_factory=dict)
    # capacitances that bypass R8 and R9, by model name (Chn1, Cbn2, Cln1), from extraction
    couplings: dict = field(default_factory=dict)
    # MIM plates of the op-amp and bias cells, by label, m^2
    cells: dict = field(default_factory=dict)

    def elements(self):
        return {**self.resistors, **self.capacitors}


def capacitor_grid(units):
    """(rows, columns) of C1 and C2 together, columns a multiple of four and the grid nearest a square."""
    total = 2 * units
    shapes = [(total // columns, columns) for columns in range(4, total + 1, 4) if total % columns == 0]
    if not shapes:
        raise PassiveError(f"{units} units each of C1 and C2 fill no grid of columns in fours")
    return min(shapes, key=lambda shape: (abs(shape[0] - shape[1]), -shape[1]))


def ring_units(units):
    """Dummy units in the ring around the grid of C1 and C2 of this many units each."""
    rows, columns = capacitor_grid(units)
    return 2 * (rows + columns) + 4


def dummies(elements):
    """Dummy units by name: (the element they copy, count). A ring around the capacitor grid, two per resistor row."""
    found = {}
    for name, copied in DUMMIES.items():
        element = elements[copied]
        found[name] = (element, ring_units(element.units) if copied in CAPACITORS else 2)
    return found


def cell_plates(miller_side, decoupling_side):
    """MIM plates of the cells that the biquad places, by label, m^2."""
    return {"Cc of the three op-amps": len(OPAMPS) * miller_side ** 2, "bias decoupling": decoupling_side ** 2}


def plates(sizing):
    """Every MIM plate that the layout draws, by label, m^2."""
    first, second, lead = (sizing.capacitors[name] for name in ("C1", "C2", "Cx"))
    unit = first.width * first.length
    return {"C1 and C2": (first.units + second.units) * unit, "dummy ring": ring_units(first.units) * unit,
            "Cx": lead.width * lead.length, **sizing.cells}


def integrator_count(tau, unit, fixed, targets):
    """Units of C1 and of C2: those of the targets' R8 when every plate fits the budget, else the most that fit.

    A smaller count keeps to grids no more than twice as long as wide."""
    area = targets.capacitor_side ** 2

    def total(count):
        return (2 * count + ring_units(count)) * area + fixed

    count = even(tau / (targets.integrator_resistance * unit))
    if total(count) <= targets.mim_budget:
        return count
    for smaller in range(count - 2, 2, -2):
        rows, columns = capacitor_grid(smaller)
        if total(smaller) <= targets.mim_budget and max(rows, columns) <= 2 * min(rows, columns):
            return smaller
    raise PassiveError(f"not even four units each of C1 and C2 keep the MIM plates within the "
                       f"{targets.mim_budget * 1e12:.0f} um^2 set, with {fixed * 1e12:.0f} um^2 taken by the rest")


def body_term_pct(sizing):
    """Q share of the body capacitance of R8 and R9 at tt, with ideal op-amps and without Rz and Cx, in %."""
    values = dict(model_values(sizing, "tt", None), Rz1=0.0, Rz2=0.0, Cx=0.0)
    units = chain_units(sizing)
    loaded = model.analyse(values, units).band_q
    bare = model.analyse(dict(values, Cp8=0.0, Cp9=0.0), units).band_q
    return 100 * (loaded / bare - 1)


def noise(sizing, corner="tt"):
    """Integrated output noise of the resistors at BP and LP, V^2.

    With R = R3 and equal integrators, R8, R and R3 and the input pair reach BP
    through w0 s / D(s) and R9 through w0^2 / D(s). Either integrates to Q w0 / 4
    over frequency, so R8 gives kT Q / C1 and R9 kT Q / C2. The op-amps' own
    noise is left out."""
    values = {name: element.at(corner) for name, element in sizing.elements().items()}
    temperature = CORNERS[corner][3] + 273.15
    scale = BOLTZMANN * temperature * sizing.target.q * sizing.target.w0
    inputs = 4 * values["R1"] * values["R2"] / (values["R1"] + values["R2"])
    summer = values["R"] + values["R3"] + inputs
    q = sizing.target.q
    return {"bp": scale * (values["R8"] + values["R9"] + summer),
            "lp": scale * (values["R8"] + values["R9"] * (1 + 1 / q ** 2) + summer),
            "integrators": scale * (values["R8"] + values["R9"])}


def vcm_noise(sizing, resistance, capacitance, band=(10.0, 100e3), temperature=27.0, points=20001):
    """Output noise at BP and LP, V^2 over the band, of the VCM divider's Thevenin resistance.

    The input is held at a fixed mid-supply, so VCM's noise v reaches each output as
    (1 - H) v, with H the drawn transfer from IN. The decoupling capacitance filters it."""
    kT = BOLTZMANN * (temperature + 273.15)
    target = sizing.target
    frequency = np.geomspace(band[0], band[1], points)
    s = 2j * math.pi * frequency
    denominator = s ** 2 + target.w0 / target.q * s + target.w0 ** 2
    transfers = {"bp": target.bandpass * target.w0 / target.q * s / denominator,
                 "lp": target.lowpass * target.w0 ** 2 / denominator}
    density = 4 * kT * resistance / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)
    return {output: float(np.trapezoid(density * abs(1 - transfer) ** 2, frequency))
            for output, transfer in transfers.items()}


def even(value):
    return 2 * max(1, round(value / 2))


def step(value, size):
    return size * round(value / size)


def unit_length(resistance, width, units, targets):
    """Body length of one unit of a chain of the given resistance at tt."""
    try:
        length = devices.rppd_length(resistance / units, width)
    except devices.DeviceError as error:
        raise PassiveError(f"a chain of {units} units cannot reach {resistance:g} ohm: {error}") from None
    length = step(length, targets.length_step)
    if not length > 0:
        raise PassiveError(f"a chain of {units} units of {resistance:g} ohm rounds to units of no length")
    return length


def input_counts(q, targets):
    """Units of R1 and R2 whose ratio draws 2Q - 1 exactly, or PassiveError."""
    ratio = 2 * q - 1
    if not ratio > 0:
        raise PassiveError(f"Q = {q:g} needs R2/R1 = {ratio:g}, below zero; the biquad cannot realise it")
    for first in range(targets.input_units, targets.largest_input_units + 1):
        second = round(first * ratio)
        if second >= 1 and abs(second / first - ratio) <= 1e-9 * ratio:
            return first, second
    raise PassiveError(f"R2/R1 = {ratio:g} is not a ratio of whole units with R1 of "
                       f"{targets.input_units} to {targets.largest_input_units} units")


def check_target(target, targets):
    """The biquad with R = R3 and equal integrators draws bandpass -(2Q - 1) and lowpass (2Q - 1)/Q."""
    q = target.q
    drawn = {"bandpass": -(2 * q - 1), "lowpass": (2 * q - 1) / q}
    for output, value in drawn.items():
        asked = getattr(target, output)
        if abs(asked - value) > targets.gain_tolerance * abs(value):
            raise PassiveError(f"at Q = {q:g} the biquad draws a {output} gain of {value:.6g}, "
                               f"and the target asks {asked:.6g}; the topology cannot realise it")


def draw(target, targets=None, unity=None, cells=None):
    """Units, counts and lengths of every passive at tt, with Rz and Cx from a first wt estimate.

    cells holds the MIM plates of the op-amp and bias cells, by label. Without
    it the budget holds the biquad's own plates alone."""
    targets = targets or PassiveTargets()
    check_target(target, targets)
    first, second = input_counts(target.q, targets)
    tau = 1 / target.w0
    if unity is not None and unity / target.w0 < targets.smallest_wt_ratio:
        raise PassiveError(f"f0 = {target.f0:g} Hz is within {targets.smallest_wt_ratio:g} times of the "
                           f"op-amps' {unity / (2e6 * math.pi):.3g} MHz")

    unity = unity or model.PLAN_UNITY
    lengths = {"summer": unit_length(targets.summer_resistance, targets.summer_width, targets.summer_units, targets),
               "input": unit_length(targets.input_resistance, targets.input_width, first, targets)}
    summer = devices.rppd_chain(targets.summer_width, lengths["summer"], targets.summer_units)

    # C1 and C2 within the MIM budget
    cells = dict(cells or {})
    for label, area in cells.items():
        if isinstance(area, bool) or not isinstance(area, (int, float)) or not 0 <= area < math.inf:
            raise PassiveError(f"the MIM plate {label} is {area!r}, not an area")
    fixed = sum(cells.values()) + summer_lead_side(2 / (unity * summer), targets) ** 2
    side = targets.capacitor_side
    unit = devices.cmim_capacitance(side, side)
    count = integrator_count(tau, unit, fixed, targets)
    raised = count < even(tau / (targets.integrator_resistance * unit))
    if tau / (count * unit) < targets.integrator_units * 2 * devices.rppd_model()[0] / targets.integrator_width:
        raise PassiveError(f"f0 = {target.f0:g} Hz needs R8 below the heads of its units")

    sizing = PassiveSizing(target, targets, cells=cells)
    integrator = tau / (count * unit)
    lengths["integrator"] = unit_length(integrator, targets.integrator_width, targets.integrator_units, targets)
    widths = {"integrator": targets.integrator_width, "summer": targets.summer_width,
              "input": targets.input_width, "lead": targets.lead_width}
    units = {"R1": first, "R2": second, "R3": targets.summer_units, "R": targets.summer_units,
             "R8": targets.integrator_units, "R9": targets.integrator_units,
             "Rz1": targets.lead_units, "Rz2": targets.lead_units}
    for name, (kind, start, end) in RESISTORS.items():
        length = lengths.get(kind, 0.0)
        sizing.resistors[name] = Resistor(name, kind, units[name], widths[kind], length, start, end)
    for name, (kind, top, bottom) in CAPACITORS.items():
        sizing.capacitors[name] = Capacitor(name, kind, count if kind == "integrator" else 1, side, side, top, bottom)

    # lead elements from a first estimate, corrected from simulation later
    capacitance = sizing.capacitors["C1"].at("tt")
    values = model_values(sizing, "tt", None)
    delay = 1 / unity + values["R8"] * values["Cp8"] / 6 * (1 - 1 / targets.integrator_units ** 2)
    set_lead(sizing, delay / capacitance)
    set_summer_lead(sizing, 2 / (unity * sizing.resistors["R3"].at("tt")))

    if raised:
        term = body_term_pct(sizing)
        if term > targets.body_term_pct:
            raise PassiveError(
                f"f0 = {target.f0:g} Hz at Q = {target.q:g} keeps the MIM plates within the "
                f"{targets.mim_budget * 1e12:.0f} um^2 set only with C1 and C2 of {count} units and R8 of "
                f"{integrator / 1e6:.3g} MOhm, whose body capacitance moves Q by {term:+.2f} %, past the "
                f"{targets.body_term_pct:g} % set")
    check_plates(sizing)
    return sizing


def check_plates(sizing):
    total = sum(plates(sizing).values())
    if total > sizing.targets.mim_budget:
        raise PassiveError(f"the MIM plates take {total * 1e12:.0f} um^2, above the "
                           f"{sizing.targets.mim_budget * 1e12:.0f} um^2 set")


def set_lead(sizing, resistance, rounded=True):
    targets = sizing.targets
    if rounded:
        length = unit_length(resistance, targets.lead_width, targets.lead_units, targets)
    else:
        length = devices.rppd_length(resistance / targets.lead_units, targets.lead_width)
    for name in ("Rz1", "Rz2"):
        sizing.resistors[name].length = length


def summer_lead_side(capacitance, targets):
    """Side of a square cap_cmim of the given value."""
    values = devices.cmim_model()
    density = devices.cmim_density()
    # area and perimeter terms of a square of side a: density a^2 + 4 cjsw a
    side = (-4 * values["cjsw"] + math.sqrt(16 * values["cjsw"] ** 2 + 4 * density * capacitance)) / (2 * density)
    return step(side, targets.side_step)


def set_summer_lead(sizing, capacitance):
    """Cx as a square cap_cmim of the given value."""
    side = summer_lead_side(capacitance, sizing.targets)
    sizing.capacitors["Cx"].width = sizing.capacitors["Cx"].length = side


# Model at a corner

def model_values(sizing, corner, responses):
    """Model elements at a corner; op-amps from their inverse gain, or ideal when responses is None."""
    values = {name: element.at(corner) for name, element in sizing.elements().items()}
    for name, (_, _, body) in model.CHAINS.items():
        resistor = sizing.resistors[name]
        values[body] = devices.rppd_chain_capacitance(resistor.width, resistor.length, resistor.units)
    for name, value in sizing.couplings.items():
        if name in ADDED:
            values[name] = values.get(name, 0.0) + value
        elif name in model.BYPASS + model.WIRING:
            values[name] = value
        else:
            known = ", ".join((*model.BYPASS, *model.WIRING, *ADDED))
            raise PassiveError(f"{name} is not a coupling the model takes ({known})")
    for index, opamp in enumerate(OPAMPS):
        if responses is None:
            values[f"K{index}"] = values[f"wt{index}"] = math.inf
            continue
        real, imaginary = responses[opamp]
        if not imaginary > 0 or not real > -NEGATIVE_GAIN * imaginary:
            raise PassiveError(f"{opamp} at {corner}: 1/A = {real:.4g} + j {imaginary:.4g} at f0 has no positive "
                               "gain and lag")
        # where K is large, the op-amp's higher poles take the real part a little below zero; the model's
        # single pole cannot, so K is taken as infinite there
        values[f"K{index}"] = 1 / real if real > 0 else math.inf
        values[f"wt{index}"] = sizing.target.w0 / imaginary
    return values


def wiring(found):
    """Model elements in farads from the wiring of an extracted biquad (a lepsizer.coupling.Couplings).

    Wiring in parallel with C1, C2 and Cx adds to them, and the wiring of the
    inner nodes of R8 and R9 to their body capacitance. What is left of each
    virtual ground's wiring counts as capacitance to ground."""
    femto = 1e-15
    elements = {"Chn1": found.hp_n1_ff, "Cbn2": found.bp_n2_ff, "Cln1": found.lp_n1_ff, "Chn0": found.hp_n0_ff,
                "Chn2": found.hp_n2_ff, "Cn0n1": found.n0_n1_ff, "Cn0n2": found.n0_n2_ff,
                "C1": found.bp_n1_ff, "C2": found.lp_n2_ff, "Cx": found.lp_n0_ff,
                "Cp8": found.wiring_r8_ff, "Cp9": found.wiring_r9_ff,
                "Cgp": found.wiring_p0_ff,
                "Cg0": found.wiring_n0_ff - found.lp_n0_ff - found.hp_n0_ff - found.n0_n1_ff - found.n0_n2_ff,
                "Cg1": found.wiring_n1_ff - found.hp_n1_ff - found.lp_n1_ff - found.bp_n1_ff - found.n0_n1_ff,
                "Cg2": found.wiring_n2_ff - found.bp_n2_ff - found.lp_n2_ff - found.hp_n2_ff - found.n0_n2_ff}
    # the segment nodes of a trim cell, named as the model names them
    for (chain, bit), value in found.taps.items():
        elements[f"Ct{chain[1:]}_{bit}"] = value
    if any(value < 0 for value in elements.values()):
        raise PassiveError("the extracted wiring gives a negative element")
    return {name: value * femto for name, value in elements.items()}


def chain_units(sizing):
    """Units of each resistor that the model draws as a chain."""
    return tuple((name, sizing.resistors[name].units) for name in model.CHAINS)


def predict(sizing, corner, responses=None):
    responses = responses if responses is not None else sizing.responses[corner]
    values = model_values(sizing, corner, responses)
    response = model.analyse(values, chain_units(sizing))
    return {"q": response.band_q, "pole_q": response.q, "f0_hz": response.centre / (2 * math.pi),
            "f0_error_pct": 100 * (response.centre / sizing.target.w0 - 1),
            "bp_gain_error_pct": response.bp_gain_error}


def from_netlist(path, target, targets=None, trimmed=()):
    """The passives of the biquad subcircuit of a netlist, unit by unit, as a PassiveSizing.

    Elements named in trimmed are left out; lepsizer.trim reads them from its cells."""
    circuit = netlist.read(path, "biquad")
    names = {name.upper(): name for name in (*RESISTORS, *CAPACITORS)}
    found = {}
    for device in circuit.devices:
        if device.model not in ("rppd", "cap_cmim"):
            continue
        base = device.name[1:].split("[")[0].upper()
        if base in DUMMIES:
            continue
        if base not in names:
            raise PassiveError(f"{path}: {device.name} belongs to no element of the biquad")
        found.setdefault(names[base], []).append(device)
    sizing = PassiveSizing(target, targets or PassiveTargets())
    for name in (*RESISTORS, *CAPACITORS):
        units = found.get(name)
        if not units and name in trimmed:
            continue
        if not units:
            raise PassiveError(f"{path}: the biquad has no {name}")
        sizes = {(unit.value("w"), unit.value("l")) for unit in units}
        if len(sizes) != 1:
            raise PassiveError(f"{path}: the units of {name} differ in size")
        width, length = sizes.pop()
        if name in RESISTORS:
            kind, first, second = RESISTORS[name]
            sizing.resistors[name] = Resistor(name, kind, len(units), width, length, first, second)
        else:
            kind, top, bottom = CAPACITORS[name]
            sizing.capacitors[name] = Capacitor(name, kind, len(units), width, length, top, bottom)
    return sizing


def budget(sizing, corner="tt"):
    """Centre-gain and Q error of the model as its terms are added one at a time, in %."""
    values = model_values(sizing, corner, sizing.responses[corner])
    units = chain_units(sizing)
    leads = {"Rz1": 0.0, "Rz2": 0.0, "Cx": 0.0}
    summer = dict.fromkeys(model.SUMMER_BODIES, 0.0)
    steps = [("op-amp DC gain", {**leads, **summer, "Cp8": 0.0, "Cp9": 0.0,
                                 **{name: math.inf for name in model.UNITY}}),
             ("op-amp excess phase", {**leads, **summer, "Cp8": 0.0, "Cp9": 0.0}),
             ("body capacitance of R8 and R9", {**leads, **summer}),
             ("body capacitance of R1, R2, R3 and R", leads),
             ("Rz1 and Rz2", {"Cx": 0.0}),
             ("Cx", {})]
    rows, previous = [], {"q": 0.0, "gain": 0.0}
    for label, removed in steps:
        response = model.analyse(dict(values, **removed), units)
        total = {"q": 100 * (response.band_q / sizing.target.q - 1), "gain": response.bp_gain_error}
        rows.append((label, total["q"] - previous["q"], total["gain"] - previous["gain"]))
        previous = total
    rows.append(("total", previous["q"], previous["gain"]))
    return rows


# Simulation of the op-amps in the biquad

def instance_name(element):
    """xschem instance name of an element's units."""
    name = element.name.upper()
    return name if element.units == 1 else f"{name}[1:{element.units}]"


def chain_nets(element):
    name = element.name.lower()
    first = element.first if isinstance(element, Resistor) else element.top
    second = element.second if isinstance(element, Resistor) else element.bottom
    if isinstance(element, Capacitor):
        return [(first, second)] * element.units
    nodes = [first] + [f"{name}_{k}" for k in range(1, element.units)] + [second]
    return list(zip(nodes[:-1], nodes[1:]))


def device_lines(sizing):
    """Kit devices of the biquad as xschem netlists them, unit by unit."""
    lines = []
    for element in sizing.elements().values():
        base = element.name.upper()
        for index, (first, second) in enumerate(chain_nets(element), 1):
            name = base if element.units == 1 else f"{base}[{index}]"
            if isinstance(element, Resistor):
                lines.append(f"X{name} {first} {second} VSS rppd w={element.width / MICRO:g}e-6 "
                             f"l={element.length / MICRO:g}e-6 m=1 b=0")
            else:
                lines.append(f"X{name} {first} {second} cap_cmim w={element.width / MICRO:g}e-6 "
                             f"l={element.length / MICRO:g}e-6 m=1")
    for name, (element, count) in dummies(sizing.elements()).items():
        for index in range(1, count + 1):
            size = f"w={element.width / MICRO:g}e-6 l={element.length / MICRO:g}e-6 m=1"
            if element.name in RESISTORS:
                lines.append(f"X{name}[{index}] VSS VSS VSS rppd {size} b=0")
            else:
                lines.append(f"X{name}[{index}] VSS VSS cap_cmim {size}")
    return lines


def subcircuit(sizing):
    """The biquad as a subcircuit of the op-amp and bias cells and the kit's passives."""
    lines = [f".subckt biquad {' '.join(PORTS)}"]
    for opamp, (plus, minus, output, bias) in CONNECTIONS.items():
        lines.append(f"x{opamp} VDD VSS {plus} {minus} {output} {bias} opamp")
    lines.append("xB VDD VSS ib1 ib2 ib3 vcm bias")
    lines += device_lines(sizing)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def code_nets(code):
    """The trim pins T0 to T6 tied to VDD or ground for a code, as the untrimmed benches tie them."""
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(7))


def response_deck(sizing, corner, netlists, name=None, code=None):
    """Inverse gain of each op-amp in the biquad at the target's f0, from its own input and output nodes.

    With a code, the biquad is the trimmed one and its pins T0 to T6 hold that code."""
    process, res, cap, temperature = CORNERS[corner]
    f0 = f"{sizing.target.f0:.9g}"
    text = "\n".join([
        f"* biquad_response: 1/A of each op-amp in the biquad at {f0} Hz, {corner}",
        f".lib cornerMOShv.lib mos_{process}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {temperature}",
        *[f".include {Path(path).resolve()}" for path in netlists],
        "Vdd vdd 0 3.3",
        "Vin in 0 dc 1.65 ac 1",
        "* outputs and virtual grounds start at VCM, as in benches/biquad_ac.sp",
        ".nodeset v(hp)=1.65 v(bp)=1.65 v(lp)=1.65 v(x1.p0)=1.65 v(x1.n0)=1.65 v(x1.n1)=1.65 v(x1.n2)=1.65 "
        "v(x1.vcm)=1.65",
        "X1 vdd 0 in hp bp lp biquad" if code is None else f"X1 vdd 0 in hp bp lp {code_nets(code)} biquad",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {f0} {f0}",
        "let inverse0 = (v(x1.p0) - v(x1.n0))/v(hp)",
        "let inverse1 = -v(x1.n1)/v(bp)",
        "let inverse2 = -v(x1.n2)/v(lp)",
        *[line for index in range(3) for line in (
            f"let real{index} = real(inverse{index})", f"let imaginary{index} = imag(inverse{index})",
            f"echo \"real{index} = $&real{index}\"", f"echo \"imaginary{index} = $&imaginary{index}\"")],
        ".endc",
        ".end",
    ])
    measures = [f"{part}{index}" for index in range(3) for part in ("real", "imaginary")]
    return spice.Deck(name or f"biquad_response_{corner}", text + "\n", measures=tuple(measures))


def cell_netlists(record, root):
    """Op-amp and bias netlists of the sizing record, annotated and netlisted in root."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    partial = root / "sizing.json"
    partial.write_text(json.dumps({cell: record[cell] for cell in ("opamp", "bias")}, indent=2) + "\n")
    source = root / "source"
    source.mkdir(exist_ok=True)
    for cell in ("opamp", "bias"):
        for suffix in (".sch", ".sym"):
            (source / f"{cell}{suffix}").write_bytes((ROOT / "xschem" / f"{cell}{suffix}").read_bytes())
    annotate.annotate(partial, source, root / "xschem")
    return [netlist.build(root / "xschem" / f"{cell}.sch", root / f"{cell}.spice") for cell in ("opamp", "bias")]


def simulate_responses(sizing, netlists, root, corners=tuple(CORNERS), workers=2, extracted=None, code=None):
    """1/A of each op-amp at f0 and each corner, in the sized biquad or in a trimmed netlist at a code."""
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    path = root / "biquad.spice"
    if extracted:
        netlists, path = [], Path(extracted)
    else:
        path.write_text(subcircuit(sizing))
    decks = [response_deck(sizing, corner, [*netlists, path], code=code) for corner in corners]
    # an operating point that gmin stepping reached counts, as in sign-off
    results = spice.run_all(decks, workers, root=root, fallback=True)
    responses = {}
    for corner, result in zip(corners, results):
        responses[corner] = {opamp: [result.measures[f"real{index}"], result.measures[f"imaginary{index}"]]
                             for index, opamp in enumerate(OPAMPS)}
    return responses


# Lead elements

def solve_lead(sizing, goal_pct):
    """Rz1 = Rz2 for which the model's centre-gain error at tt equals goal_pct."""
    # continuous in Rz, so solve without the length step, then round once
    def error(resistance):
        set_lead(sizing, resistance, rounded=False)
        return predict(sizing, "tt")["bp_gain_error_pct"] - goal_pct

    targets = sizing.targets
    low, high = 2 * 2 * devices.rppd_model()[0] / targets.lead_width * targets.lead_units, 50e3
    if error(low) * error(high) > 0:
        raise PassiveError(f"no Rz between {low:g} and {high:g} ohm sets the centre gain to {goal_pct:+.3f} %")
    resistance = brentq(error, low, high, xtol=1e-3)
    set_lead(sizing, resistance)
    return resistance


def compensate(sizing):
    """Cx from A0's lag, then Rz with the tt centre gain set to centre the corners, at most the targets' limit."""
    for corner, responses in sizing.responses.items():
        model_values(sizing, corner, responses)
    tt = sizing.responses["tt"]
    unity0 = sizing.target.w0 / tt["A0"][1]
    set_summer_lead(sizing, 2 / (unity0 * sizing.resistors["R3"].at("tt")))
    goal = 0.0
    for _ in range(3):
        solve_lead(sizing, goal)
        errors = {corner: predict(sizing, corner)["bp_gain_error_pct"] for corner in sizing.responses}
        shift = {corner: value - errors["tt"] for corner, value in errors.items()}
        wanted = -(max(shift.values()) + min(shift.values())) / 2
        limit = sizing.targets.predistortion_pct
        new = min(limit, max(-limit, wanted))
        if abs(new - goal) < 1e-3:
            break
        goal = new
    sizing.predistortion_pct = goal
    solve_lead(sizing, goal)
    sizing.corners = {corner: predict(sizing, corner) for corner in sizing.responses}


# Mismatch of R2/R1

def ratio_sigma_pct(sizing):
    """Relative sigma of R2/R1 from the kit's rppd mismatch, units independent."""
    terms = []
    for name in ("R1", "R2"):
        resistor = sizing.resistors[name]
        terms.append(devices.rppd_mismatch(resistor.width, resistor.length) / math.sqrt(resistor.units))
    return math.hypot(*terms)


def size_passives(target, record, targets=None, root=RUNS, workers=2, cells=None):
    """Passives of the biquad for a target, with the op-amp and bias cells of the sizing record."""
    opamp = record["opamp"]["predicted"]
    unity = 2 * math.pi * opamp["gbw_mhz"] * 1e6
    sizing = draw(target, targets, unity, cells)
    netlists = cell_netlists(record, Path(root) / "cells")
    sizing.responses = simulate_responses(sizing, netlists, root, workers=workers)
    compensate(sizing)
    check_plates(sizing)
    found = noise(sizing)
    sizing.predicted = {"ratio_sigma_pct": ratio_sigma_pct(sizing),
                        "drawn_q": model.q_drawn(model_values(sizing, "tt", None)),
                        "drawn_gain": -sizing.resistors["R2"].units / sizing.resistors["R1"].units,
                        "mim_um2": sum(plates(sizing).values()) / MICRO ** 2,
                        "body_term_pct": body_term_pct(sizing),
                        "noise_bp_uv": math.sqrt(found["bp"]) / MICRO,
                        "noise_lp_uv": math.sqrt(found["lp"]) / MICRO}
    return sizing


# Records

def instances(sizing):
    """Attribute strings of the biquad schematic, by xschem instance name."""
    found = {}
    for element in sizing.elements().values():
        found[instance_name(element)] = {"w": f"{element.width / MICRO:g}e-6", "l": f"{element.length / MICRO:g}e-6"}
    for name, (element, count) in dummies(sizing.elements()).items():
        found[f"{name}[1:{count}]"] = {"w": f"{element.width / MICRO:g}e-6", "l": f"{element.length / MICRO:g}e-6"}
    return found


def record(sizing):
    elements = {name: {key: value for key, value in asdict(element).items()} for name, element in sizing.elements().items()}
    values = {name: element.at("tt") for name, element in sizing.elements().items()}
    return {"target": {"name": sizing.target.name, "f0_hz": sizing.target.f0, "q": sizing.target.q},
            "elements": elements, "values_tt": values, "responses": sizing.responses,
            "predistortion_pct": sizing.predistortion_pct, "corners": sizing.corners,
            "predicted": sizing.predicted, "instances": instances(sizing)}


def report(sizing):
    lines = ["Biquad passives", ""]
    lines.append(f"{'element':8s} {'units':>5s} {'w (um)':>8s} {'l (um)':>9s} {'value at tt':>14s}")
    for name, element in sizing.elements().items():
        value = element.at("tt")
        shown = f"{value / 1e3:.4g} kOhm" if isinstance(element, Resistor) else f"{value * 1e12:.5g} pF"
        lines.append(f"{name:8s} {element.units:5d} {element.width / MICRO:8.3g} {element.length / MICRO:9.5g} {shown:>14s}")
    lines.append("")
    lines.append(f"{'corner':16s} {'1/K0':>9s} {'1/K1':>9s} {'1/K2':>9s} "
                 f"{'wt0 MHz':>8s} {'wt1 MHz':>8s} {'wt2 MHz':>8s}")
    for corner, responses in sizing.responses.items():
        row = [responses[opamp][0] for opamp in OPAMPS]
        row += [sizing.target.w0 / responses[opamp][1] / (2e6 * math.pi) for opamp in OPAMPS]
        lines.append(f"{corner:16s} " + " ".join(f"{value:9.3g}" for value in row[:3]) + " "
                     + " ".join(f"{value:8.3f}" for value in row[3:]))
    lines.append("")
    lines.append(f"pre-distortion of the centre gain at tt: {sizing.predistortion_pct:+.3f} %")
    lines.append(f"{'corner':16s} {'Q':>8s} {'f0 (Hz)':>10s} {'f0 error':>9s} {'gain error':>11s}")
    for corner, figures in sizing.corners.items():
        lines.append(f"{corner:16s} {figures['q']:8.4f} {figures['f0_hz']:10.1f} {figures['f0_error_pct']:+8.2f}% "
                     f"{figures['bp_gain_error_pct']:+10.3f}%")
    lines.append("")
    lines.append(f"{'term at tt':38s} {'Q (%)':>8s} {'gain (%)':>9s}")
    for label, q, gain in budget(sizing):
        lines.append(f"{label:38s} {q:+8.3f} {gain:+9.3f}")
    lines.append("")
    lines += plates_report(sizing)
    lines.append("")
    lines += noise_report(sizing)
    lines.append("")
    lines += [f"{name} = {value:.4g}" for name, value in sizing.predicted.items()]
    return "\n".join(lines)


def plates_report(sizing):
    found = plates(sizing)
    lines = [f"{'MIM plates':28s} {'um^2':>9s}"]
    lines += [f"{label:28s} {area / MICRO ** 2:9.0f}" for label, area in found.items()]
    total = sum(found.values()) / MICRO ** 2
    lines.append(f"{'total':28s} {total:9.0f}, set {sizing.targets.mim_budget / MICRO ** 2:.0f}, "
                 f"MIM.gR {MIM_LIMIT / MICRO ** 2:.0f}")
    return lines


def noise_report(sizing):
    found = noise(sizing)
    return [f"resistor noise at tt, kT/C of each integrator through the loop, op-amps left out",
            f"BP {math.sqrt(found['bp']) / MICRO:.1f} uV rms, of which R8 and R9 {math.sqrt(found['integrators']) / MICRO:.1f}",
            f"LP {math.sqrt(found['lp']) / MICRO:.1f} uV rms"]


# Model against the extracted biquad

SIGNED_OFF = {"q": "q", "bp_gain": "bp_gain_error_pct", "f0_untrimmed": "f0_error_pct"}


def signed_off(path, rows=None):
    """{corner: {figure: value}} of the biquad rows at the corners, from sign-off's values.csv."""
    rows = SIGNED_OFF if rows is None else rows
    import csv
    path = Path(path)
    if not path.is_file():
        raise PassiveError(f"sign-off values {path} not found")
    found = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in rows and row.get("where") in CORNERS:
                try:
                    found.setdefault(row["where"], {})[rows[row["row"]]] = float(row["value"])
                except (TypeError, ValueError):
                    raise PassiveError(f"{path}: cannot read the value of {row['row']} at {row['where']}") from None
    for corner in CORNERS:
        if set(found.get(corner, {})) != set(rows.values()):
            raise PassiveError(f"{path} lacks the biquad rows at {corner}")
    return found
