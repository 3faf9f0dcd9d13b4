"""f0 trim of the biquad: segments of R8 and R9, their switches and the lead branches beside Rz.

R8 and R9 each become a fixed chain and seven binary-weighted segments at the
virtual-ground end, on one code T0 to T6. A transmission gate shorts segment k
when Tk is high, so f0 rises with the code. Every gate's on-resistance is the
same share of its segment, so the steps stay equal however the gates move over
the corners. A branch of a resistor and a gate beside Rz1 and Rz2 for every bit
lets Rz follow the body term of R8 and R9 as their active length changes.
"""

import argparse
import json
import math
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from lepsizer import biquad, devices, kit, model, spice, switch, target
from lepsizer.bench import CORNERS

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs" / "trim"
MICRO = 1e-6
BITS = model.SEGMENTS
CODES = 2 ** BITS
# the segment of one whole unit; the lower bits take a part of a unit, the upper ones several
UNIT_BIT = 4
# resistor, its index, its Rz, C's top plate and the virtual ground's capacitance, by model name
INTEGRATORS = (("R8", "8", "Rz1", "Cm1", "Cg1"), ("R9", "9", "Rz2", "Cm2", "Cg2"))
# the search at 27 C of each corner's process, resistor and capacitor corners
HELD = {corner: (process, res, cap, 27.0) for corner, (process, res, cap, _) in CORNERS.items()}


class TrimError(ValueError):
    pass


@dataclass
class TrimTargets:
    # R8 over its value at tt, at code 127 and code 0
    low: float = 0.80
    high: float = 1.25
    step_pct: float = 0.5
    # a closed gate's on-resistance over its segment, the same for every bit
    switch_share: float = 0.03
    switch_length: float = 0.45e-6
    smallest_width: float = 0.3e-6
    width_step: float = 0.01e-6
    length_step: float = 0.01e-6
    # each lead branch's gate this share of its branch
    lead_share: float = 0.02
    branch_width: float = 0.5e-6
    # the search at 27 C aims this far above f0, which centres the drift over temperature
    aim_pct: float = 0.5


@dataclass
class Segment:
    bit: int
    units: int
    width: float
    length: float
    switch_width: float

    def at(self, res, temperature):
        return devices.rppd_chain(self.width, self.length, self.units, res, temperature)

    def body(self):
        return devices.rppd_chain_capacitance(self.width, self.length, self.units)


@dataclass
class Trim:
    fixed_units: int
    unit_width: float
    unit_length: float
    segments: list
    lead_width: float
    lead_length: float
    branches: list
    # Ron times width of the gates at tt, ohm m
    ron_width: float
    targets: TrimTargets = field(default_factory=TrimTargets)

    def fixed_at(self, res, temperature):
        return devices.rppd_chain(self.unit_width, self.unit_length, self.fixed_units, res, temperature)

    def widths(self):
        return sorted({round(item.switch_width / MICRO, 4) for item in self.segments + self.branches})


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise TrimError(f"code {code!r} is outside 0 to {CODES - 1}")
    return int(code)


def closed(code, bit):
    return bool(check_code(code) >> bit & 1)


def snap(value, step):
    return round(value / step) * step


# Sizing

def fixed_units(targets):
    """Most units of the fixed part for which the codes still span high over low."""
    ratio = targets.high / targets.low
    total = (CODES - 1) / 2 ** UNIT_BIT
    units = math.floor(total * (1 - ratio * targets.switch_share) / (ratio - 1))
    if units < 1:
        raise TrimError(f"no fixed part leaves a range of {targets.low} to {targets.high}")
    return units


def unit_value(resistance, units, targets):
    """Unit of the segments, so that R8 at tt lies at the geometric middle of the range."""
    total = (CODES - 1) / 2 ** UNIT_BIT
    return resistance / math.sqrt((units + targets.switch_share * total) * (units + total))


def size_trim(sizing, ron_width, targets=None):
    """Segments of R8 (R9 the same), their gates and the lead branches from the untrimmed sizing.

    ron_width is Ron times the gate's NMOS width at tt, ohm m. The lead
    branches are left empty here and found by size_lead."""
    targets = targets or TrimTargets()
    r8 = sizing.resistors["R8"]
    resistance = r8.at("tt")
    units = fixed_units(targets)
    unit = unit_value(resistance, units, targets)
    width = r8.width
    unit_length = snap(devices.rppd_length(unit, width), targets.length_step)
    unit = devices.rppd_chain(width, unit_length, 1)
    segments = []
    for bit in range(BITS):
        count = 2 ** (bit - UNIT_BIT) if bit >= UNIT_BIT else 1
        length = unit_length if bit >= UNIT_BIT else snap(devices.rppd_length(unit / 2 ** (UNIT_BIT - bit), width),
                                                           targets.length_step)
        value = devices.rppd_chain(width, length, count)
        switch_width = max(snap(ron_width / (targets.switch_share * value), targets.width_step),
                           targets.smallest_width)
        segments.append(Segment(bit, count, width, length, switch_width))
    rz = sizing.resistors["Rz1"]
    trim = Trim(units, width, unit_length, segments, rz.width, rz.length, [], ron_width, targets)
    check_range(trim, resistance)
    return trim


def check_range(trim, resistance):
    """R8 at code 0 and 127 against the targets, and the largest step at tt, from the resistances alone."""
    targets = trim.targets
    values = [integrator_resistance(trim, code) for code in range(CODES)]
    low, high = values[-1] / resistance, values[0] / resistance
    if low > targets.low or high < targets.high:
        raise TrimError(f"R8 spans {low:.3f} to {high:.3f} of its tt value, short of {targets.low} to {targets.high}")
    steps = [100 * (values[code] / values[code + 1] - 1) for code in range(CODES - 1)]
    if max(steps) > targets.step_pct or min(steps) <= 0:
        raise TrimError(f"steps of R8 run from {min(steps):.3f} % to {max(steps):.3f} %, "
                        f"not within 0 to {targets.step_pct} %")
    return low, high, min(steps), max(steps)


def integrator_resistance(trim, code, res="typ", temperature=27.0):
    """R8 from the fixed part through the segments, each closed one in parallel with its gate at tt."""
    total = trim.fixed_at(res, temperature)
    for segment in trim.segments:
        value = segment.at(res, temperature)
        if closed(code, segment.bit):
            on = trim.ron_width / segment.switch_width
            value = value * on / (value + on)
        total += value
    return total


# Model values

def gate_figures(trim, cases, workers=4, root=RUNS):
    """{case: {width in um: switch figures}} for every gate of the trim."""
    unknown = [case for case in cases if case not in switch.CASES]
    if unknown:
        raise TrimError(f"no switch case {unknown[0]}")
    rows = switch.table(trim.widths(), workers, Path(root) / "switch", tuple(cases))
    found = {}
    for row in rows:
        found.setdefault(row["case"], {})[round(row["wn_um"], 4)] = row
    return found


def values_at(sizing, trim, code, corner, responses, gates, where=None):
    """Model values of the trimmed biquad at a code, a corner's op-amps and gates, at where's R, C and temperature.

    where is (process, res, cap, temperature) and defaults to the corner's own."""
    check_code(code)
    _, res, cap, temperature = where or CORNERS[corner]
    values = biquad.model_values(sizing, corner, responses)
    if where:
        for name in ("C1", "C2", "Cx"):
            element = sizing.capacitors[name]
            values[name] = (element.units * devices.cmim_capacitance(element.width, element.length, cap, temperature)
                            + sizing.couplings.get(name, 0.0))
        for name in ("R1", "R2", "R3", "R"):
            element = sizing.resistors[name]
            values[name] = devices.rppd_chain(element.width, element.length, element.units, res, temperature)
    femto = 1e-15
    for resistor, index, lead, top, ground in INTEGRATORS:
        values[resistor] = trim.fixed_at(res, temperature)
        values[ground] = values.get(ground, 0.0)
        # wiring of the fixed part's inner nodes counts with its body
        values[f"Cp{index}"] = (devices.rppd_chain_capacitance(trim.unit_width, trim.unit_length, trim.fixed_units)
                                + sizing.couplings.get(f"Cp{index}", 0.0))
        nodes = [0.0] * BITS
        for segment in trim.segments:
            bit = segment.bit
            value = segment.at(res, temperature)
            figures = gates[round(segment.switch_width / MICRO, 4)]
            if closed(code, bit):
                on = figures["ron_ohm"]
                value = value * on / (value + on)
                # con_ff is the joined node; half on either side
                near = far = figures["con_ff"] / 2 * femto
            else:
                near = far = figures["coff_ff"] * femto
            values[f"Rt{index}_{bit}"] = value
            body = segment.body()
            nodes[bit] += body / 2 + near
            if bit == 0:
                values[ground] += body / 2 + far
            else:
                nodes[bit - 1] += body / 2 + far
        for bit in range(BITS):
            values[f"Ct{index}_{bit}"] = nodes[bit] + sizing.couplings.get(f"Ct{index}_{bit}", 0.0)
        top_capacitance = devices.rppd_chain_capacitance(trim.lead_width, trim.lead_length, 1) / 2
        for branch in trim.branches:
            figures = gates[round(branch.switch_width / MICRO, 4)]
            body = branch.body()
            if closed(code, branch.bit):
                top_capacitance += body / 2
                values[ground] += body / 2 + figures["con_ff"] * femto
            else:
                top_capacitance += body + figures["coff_ff"] * femto
        values[lead] = lead_at(trim, code, gates, res, temperature)
        values[top] = top_capacitance
    return values


def lead_at(trim, code, gates, res="typ", temperature=27.0):
    """Rz in parallel with the branches closed at a code, each with its gate."""
    conductance = 1 / devices.rppd_chain(trim.lead_width, trim.lead_length, 1, res, temperature)
    for branch in trim.branches:
        if closed(code, branch.bit):
            conductance += 1 / (branch.at(res, temperature) + gates[round(branch.switch_width / MICRO, 4)]["ron_ohm"])
    return 1 / conductance


def chain_units(sizing, trim):
    """Units of each resistor the model draws as a chain, R8 and R9 by their fixed part."""
    return tuple((name, trim.fixed_units if name in ("R8", "R9") else sizing.resistors[name].units)
                 for name in model.CHAINS)


def analyse(sizing, trim, code, corner, responses, gates, where=None):
    values = values_at(sizing, trim, code, corner, responses, gates, where)
    response = model.analyse(values, chain_units(sizing, trim))
    return {"code": code, "f0_error_pct": 100 * (response.centre / sizing.target.w0 - 1), "q": response.band_q,
            "bp_gain_error_pct": response.bp_gain_error}


# Lead branches

def lead_needed(sizing, trim, code, responses, gates, goal_pct):
    """Rz1 = Rz2 that puts the centre gain at goal_pct at a code, at tt, with no branch."""
    base = values_at(sizing, trim, code, "tt", responses, gates)
    units = chain_units(sizing, trim)

    def error(resistance):
        values = dict(base, Rz1=resistance, Rz2=resistance)
        return model.analyse(values, units).bp_gain_error - goal_pct

    return brentq(error, 0.2 * base["Rz1"], 5 * base["Rz1"], xtol=0.01)


def fit_codes():
    """Codes of the lead fit: a grid over the codes the corners and samples use, each bit alone and
    each bit left out."""
    codes = set(range(4, CODES - 4, 3))
    for bit in range(BITS):
        codes |= {2 ** bit, CODES - 1 - 2 ** bit}
    return tuple(sorted(code for code in codes if 4 <= code <= CODES - 5))


def size_lead(sizing, trim, responses, gates, goal_pct, codes=None):
    """Branches beside Rz, one for every bit, fitted so that Rz with its closed branches follows at tt the Rz
    that holds the centre gain.

    That Rz moves with the square of R8's active length and with each closed
    gate's capacitance, so each bit gets its own conductance, fitted by least
    squares. Returns (code, Rz wanted, Rz fitted) over the codes of the fit."""
    codes = fit_codes() if codes is None else tuple(codes)
    targets = trim.targets
    trim.branches = []
    needed = [lead_needed(sizing, trim, code, responses, gates, goal_pct) for code in codes]
    rows = np.array([[1.0] + [float(closed(code, bit)) for bit in range(BITS)] for code in codes])
    weights, *_ = np.linalg.lstsq(rows, 1 / np.array(needed), rcond=None)
    fixed, branches = weights[0], weights[1:]
    if not fixed > 0 or not np.all(branches > 0):
        raise TrimError("the lead needed over the codes gives a branch of no or negative conductance")
    trim.lead_length = snap(devices.rppd_length(1 / fixed, trim.lead_width), targets.length_step)
    for bit, conductance in enumerate(branches):
        total = 1 / conductance
        length = snap(devices.rppd_length((1 - targets.lead_share) * total, targets.branch_width),
                      targets.length_step)
        switch_width = max(snap(trim.ron_width / (targets.lead_share * total), targets.width_step),
                           targets.smallest_width)
        trim.branches.append(Segment(bit, 1, targets.branch_width, length, switch_width))
    fitted = 1 / (rows @ weights)
    return list(zip(codes, needed, fitted))


# Search

def nearer(code, below, above, aim):
    """code or code + 1, whichever f0 error lies nearer aim; a tie keeps code."""
    for name, value in (("below", below), ("above", above), ("aim", aim)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"f0 error {name} = {value!r} is not a finite number")
    return code + 1 if abs(above - aim) < abs(below - aim) else code


def search(measure, aim=0.0):
    """Successive approximation of the code from the top bit, then the nearer of the two codes around aim.

    measure(code) gives the f0 error in %, which rises with the code. A bit is
    kept while the error stays at or below aim."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        error = measure(trial)
        if isinstance(error, bool) or not isinstance(error, (int, float)) or not math.isfinite(error):
            raise TrimError(f"f0 error at code {trial} is {error!r}, not a finite number")
        if error <= aim:
            code = trial
    if code == CODES - 1:
        return code
    return nearer(code, measure(code), measure(code + 1), aim)


SEARCH_FIGURES = ("code", "f0_error_pct", "q", "bp_gain_error_pct", "f0_held_error_pct")


def read_search(log, source="log"):
    """Figures the trim bench prints, each a finite number and the code a whole number within range."""
    try:
        values = spice.read_numbers(log, SEARCH_FIGURES)
    except ValueError as error:
        raise TrimError(f"{source}: {error}") from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise TrimError(f"{source}: {name} = {value} is not finite")
    if values["code"] != round(values["code"]) or not 0 <= values["code"] < CODES:
        raise TrimError(f"{source}: code = {values['code']:g} is not a code from 0 to {CODES - 1}")
    values["code"] = int(round(values["code"]))
    return values


# Predictions

@dataclass
class Prediction:
    corners: dict
    held: dict
    codes: list


def predict(sizing, trim, responses, gates, aim_pct=None, sweep=True):
    """Code, f0, Q and centre gain at each corner's trimmed code, the code found at 27 C held at the
    corner, and every code at tt."""
    aim_pct = trim.targets.aim_pct if aim_pct is None else aim_pct
    corners, held = {}, {}
    for corner in CORNERS:
        cache = {}

        def measure(code, corner=corner, cache=cache):
            if code not in cache:
                cache[code] = analyse(sizing, trim, code, corner, responses[corner], gates[corner])
            return cache[code]["f0_error_pct"]

        code = search(measure)
        corners[corner] = dict(cache[code]) if code in cache else analyse(
            sizing, trim, code, corner, responses[corner], gates[corner])
        where = HELD[corner]
        process = where[0]
        found = {}

        def measure_cold(code, corner=corner, where=where, found=found, process=process):
            if code not in found:
                found[code] = analyse(sizing, trim, code, corner, responses[corner], gates[held_case(process)],
                                      where)
            return found[code]["f0_error_pct"]

        code_27 = search(measure_cold, aim_pct)
        held[corner] = dict(analyse(sizing, trim, code_27, corner, responses[corner], gates[corner]),
                            f0_at_27_pct=measure_cold(code_27))
    codes = [analyse(sizing, trim, code, "tt", responses["tt"], gates["tt"]) for code in range(CODES)] if sweep else []
    return Prediction(corners, held, codes)


def held_case(process):
    return {"tt": "tt", "ss": "ss_27", "ff": "ff_27"}[process]


def steps(codes):
    """Steps of f0 between neighbouring codes, in % of the lower one's f0."""
    frequencies = [1 + row["f0_error_pct"] / 100 for row in codes]
    return [100 * (frequencies[k + 1] / frequencies[k] - 1) for k in range(len(frequencies) - 1)]


# The trim cell

PINS = tuple(f"T{bit}" for bit in range(BITS))
INVERTER_WIDTH = 0.5e-6
# the trim cell's ports: R8's driven end, the virtual ground, C's plate beyond Rz, the code
CELL_PORTS = ("VDD", "VSS", "IN", "VG", "CAP", *PINS)
# each integrator's trim instance and its nets
INSTANCES = (("T1", "HP", "n1", "m1"), ("T2", "BP", "n2", "m2"))
# elements of the untrimmed biquad that the trim cells hold
TRIMMED = ("R8", "R9", "Rz1", "Rz2")
# the untrimmed benches' code, at which R8 and R9 take their untrimmed value at tt
NOMINAL_CODE = 71


def number(value):
    return f"{value / MICRO:.6g}e-6"


def fingers(width):
    return switch.fingers(width / MICRO)


def mos_line(name, nets, model, width, length):
    return (f"X{name} {' '.join(nets)} {model} w={number(width)} l={number(length)} ng={fingers(width)} m=1")


def gate_lines(prefix, first, second, bit, width, length):
    return [mos_line(f"{prefix}N{bit}", (first, f"T{bit}", second, "VSS"), "sg13_hv_nmos", width, length),
            mos_line(f"{prefix}P{bit}", (first, f"T{bit}B", second, "VDD"), "sg13_hv_pmos", 2 * width, length)]


def chain_lines(name, first, last, units, width, length, prefix):
    nodes = [first] + [f"{prefix}_{k}" for k in range(1, units)] + [last]
    # a single unit carries no index, as xschem names it
    names = [f"X{name}[{k + 1}]" for k in range(units)] if units > 1 else [f"X{name}"]
    return [f"{names[k]} {nodes[k]} {nodes[k + 1]} VSS rppd w={number(width)} l={number(length)} m=1 b=0"
            for k in range(units)]


def segment_nodes():
    """Nodes from the fixed part's end to the virtual ground, one more than the segments."""
    return ["F"] + [f"tap{bit}" for bit in range(BITS - 2, -1, -1)] + ["VG"]


def cell_lines(trim):
    """The trim cell of one integrator, as xschem netlists xschem/trim.sch."""
    length = trim.targets.switch_length
    lines = [f".subckt trim {' '.join(CELL_PORTS)}", "* fixed part and segments"]
    lines += chain_lines("R", "IN", "F", trim.fixed_units, trim.unit_width, trim.unit_length, "r")
    nodes = segment_nodes()
    for position, bit in enumerate(range(BITS - 1, -1, -1)):
        segment = trim.segments[bit]
        first, second = nodes[position], nodes[position + 1]
        lines += chain_lines(f"S{bit}", first, second, segment.units, segment.width, segment.length, f"s{bit}")
        lines += gate_lines("M", first, second, bit, segment.switch_width, length)
    lines.append("* Rz and its branches")
    lines.append(f"XRZ VG CAP VSS rppd w={number(trim.lead_width)} l={number(trim.lead_length)} m=1 b=0")
    for branch in trim.branches:
        middle = f"z{branch.bit}"
        lines += gate_lines("MZ", "VG", middle, branch.bit, branch.switch_width, length)
        lines.append(f"XRB{branch.bit} {middle} CAP VSS rppd w={number(branch.width)} l={number(branch.length)} "
                     f"m=1 b=0")
    lines.append("* code inverters")
    for bit in range(BITS):
        lines += [mos_line(f"MIN{bit}", (f"T{bit}B", f"T{bit}", "VSS", "VSS"), "sg13_hv_nmos", INVERTER_WIDTH,
                           length),
                  mos_line(f"MIP{bit}", (f"T{bit}B", f"T{bit}", "VDD", "VDD"), "sg13_hv_pmos",
                           2 * INVERTER_WIDTH, length)]
    lines.append("* dummies of the fixed unit at both ends of the row")
    lines += [f"XRD[{k}] VSS VSS VSS rppd w={number(trim.unit_width)} l={number(trim.unit_length)} m=1 b=0"
              for k in (1, 2)]
    lines.append(".ends")
    return lines


def instances(trim):
    """Attribute strings of xschem/trim.sch, by instance name, as lepsizer annotate writes them."""
    def resistor(width, length):
        return {"w": f"{width / MICRO:g}e-6", "l": f"{length / MICRO:g}e-6"}

    def transistor(width):
        return {"w": f"{width / MICRO:g}u", "l": f"{trim.targets.switch_length / MICRO:g}u", "ng": str(fingers(width))}

    def array(name, units):
        return f"{name}[1:{units}]" if units > 1 else name

    found = {array("R", trim.fixed_units): resistor(trim.unit_width, trim.unit_length)}
    for segment in trim.segments:
        found[array(f"S{segment.bit}", segment.units)] = resistor(segment.width, segment.length)
        found[f"MN{segment.bit}"] = transistor(segment.switch_width)
        found[f"MP{segment.bit}"] = transistor(2 * segment.switch_width)
    found["RZ"] = resistor(trim.lead_width, trim.lead_length)
    for branch in trim.branches:
        found[f"RB{branch.bit}"] = resistor(branch.width, branch.length)
        found[f"MZN{branch.bit}"] = transistor(branch.switch_width)
        found[f"MZP{branch.bit}"] = transistor(2 * branch.switch_width)
    for bit in range(BITS):
        found[f"MIN{bit}"] = transistor(INVERTER_WIDTH)
        found[f"MIP{bit}"] = transistor(2 * INVERTER_WIDTH)
    found["RD[1:2]"] = resistor(trim.unit_width, trim.unit_length)
    return found


def biquad_instances(found):
    """The biquad's instances without R8, R9, Rz1, Rz2 and their dummies, which the trim cells hold."""
    held = {name.upper() for name in TRIMMED}
    held |= {dummy for dummy, copied in biquad.DUMMIES.items() if copied in TRIMMED}
    return {name: value for name, value in found.items() if name.split("[")[0].upper() not in held}


# Benches on the trimmed netlist

CODE_BENCH = ROOT / "benches" / "biquad_code.sp"
CODE_FIGURES = ("q", "bp_gain_error_pct", "f0_error_pct")
BITS_LINE = re.compile(r"^\.param b0=\S+ b1=\S+ b2=\S+ b3=\S+ b4=\S+ b5=\S+ b6=\S+$", re.MULTILINE)


def code_deck(code, netlist, corner="tt", name=None):
    from lepsizer import bench
    process, res, cap, temperature = CORNERS[corner]
    deck = bench.deck(name or f"code_{check_code(code)}_{corner}", CODE_BENCH, netlist, process=process, res=res,
                      cap=cap, temperature=temperature)
    found = BITS_LINE.findall(deck.text)
    if len(found) != 1:
        raise TrimError(f"{CODE_BENCH.name} holds {len(found)} lines of bits b0 to b6, one is needed")
    line = ".param " + " ".join(f"b{bit}={int(closed(code, bit))}" for bit in range(BITS))
    deck.text = BITS_LINE.sub(line, deck.text)
    deck.measures = CODE_FIGURES
    return deck


def simulate_codes(codes, netlist, corner="tt", workers=4, root=RUNS):
    decks = [code_deck(code, netlist, corner) for code in codes]
    results = spice.run_all(decks, workers, root=Path(root) / "codes", fallback=True)
    return [{"code": code, **result.measures} for code, result in zip(codes, results)]


# Design and record

REFERENCE_WIDTH_UM = 4.0
CASES = tuple(CORNERS) + ("ss_27", "ff_27", "tt_3v0")


def design(sizing, workers=2, root=RUNS, targets=None):
    """The trim of a sized biquad: segments and gates, the lead branches, and every gate's figures."""
    targets = targets or TrimTargets()
    root = Path(root)
    reference = switch.characterise(REFERENCE_WIDTH_UM, min(workers, switch.WORKERS), root / "switch", ("tt",))["tt"]
    trim = size_trim(sizing, reference["ron_ohm"] * REFERENCE_WIDTH_UM * MICRO, targets)
    gates = gate_figures(trim, ("tt",), min(workers, switch.WORKERS), root)
    goal = sizing.corners["tt"]["bp_gain_error_pct"] if sizing.corners else biquad.predict(sizing, "tt")[
        "bp_gain_error_pct"]
    fit = size_lead(sizing, trim, sizing.responses["tt"], gates["tt"], goal)
    gates = gate_figures(trim, CASES, min(workers, switch.WORKERS), root)
    return trim, gates, fit


def record(trim, gates, fit, prediction=None):
    found = {"design": asdict(trim), "gates": {case: {f"{width:g}": row for width, row in rows.items()}
                                               for case, rows in gates.items()},
             "lead_fit": [[int(code), float(needed), float(fitted)] for code, needed, fitted in fit]}
    if prediction is not None:
        found["corners"] = prediction.corners
        found["held"] = prediction.held
    return json.loads(json.dumps(found, default=float))


def from_record(found):
    """Trim and gate figures from the trim entry of build/sizing.json."""
    try:
        design_entry = dict(found["design"])
        design_entry["segments"] = [Segment(**item) for item in design_entry["segments"]]
        design_entry["branches"] = [Segment(**item) for item in design_entry["branches"]]
        design_entry["targets"] = TrimTargets(**design_entry["targets"])
        trim = Trim(**design_entry)
        gates = {case: {round(float(width), 4): row for width, row in rows.items()}
                 for case, rows in found["gates"].items()}
    except (KeyError, TypeError, ValueError) as error:
        raise TrimError(f"the trim entry cannot be read: {error}") from None
    missing = [case for case in CASES if case not in gates]
    if missing:
        raise TrimError(f"the trim entry has no gate figures at {missing[0]}")
    return trim, gates


def corner_steps(sizing, trim, responses, gates, corner):
    """f0 error at every code at a corner from the model."""
    return [analyse(sizing, trim, code, corner, responses[corner], gates[corner])["f0_error_pct"]
            for code in range(CODES)]


def same_devices(first, second, cell):
    """Devices of one subcircuit of two netlists that differ in nets, model, w or l, by name."""
    from lepsizer import netlist
    found = []
    devices = [{device.name.upper(): device for device in netlist.read(path, cell).devices} for path in (first, second)]
    for name in sorted(set(devices[0]) | set(devices[1])):
        one, other = devices[0].get(name), devices[1].get(name)
        if one is None or other is None:
            found.append(f"{name} only in the {'second' if one is None else 'first'}")
            continue
        same = (tuple(net.upper() for net in one.nets) == tuple(net.upper() for net in other.nets)
                and one.model == other.model
                and all(math.isclose(one.params.get(key, 0.0), other.params.get(key, 0.0), rel_tol=1e-6)
                        for key in ("w", "l")))
        if not same:
            found.append(f"{name} differs")
    return found


# Report

def design_report(trim, gates):
    lines = ["f0 trim of R8 and R9 (R9 the same)", "",
             f"fixed part {trim.fixed_units} units of {trim.unit_width / MICRO:g} x {trim.unit_length / MICRO:g} um",
             f"{'bit':>3s} {'units':>5s} {'l (um)':>8s} {'R at tt':>10s} {'gate Wn/Wp (um)':>16s} {'Ron (ohm)':>10s} "
             f"{'Con (fF)':>9s} {'Coff (fF)':>9s}"]
    for segment in trim.segments:
        figures = gates["tt"][round(segment.switch_width / MICRO, 4)]
        lines.append(f"{segment.bit:3d} {segment.units:5d} {segment.length / MICRO:8.2f} "
                     f"{segment.at('typ', 27.0) / 1e3:8.2f} k {segment.switch_width / MICRO:7.2f}/"
                     f"{2 * segment.switch_width / MICRO:<8.2f} {figures['ron_ohm']:10.0f} {figures['con_ff']:9.1f} "
                     f"{figures['coff_ff']:9.1f}")
    lines += ["", f"Rz1 and Rz2 {trim.lead_width / MICRO:g} x {trim.lead_length / MICRO:g} um, "
              f"{devices.rppd_chain(trim.lead_width, trim.lead_length, 1) / 1e3:.3f} kOhm, and a branch a bit beside it",
              f"{'bit':>3s} {'w x l (um)':>14s} {'R at tt':>10s} {'gate Wn/Wp (um)':>16s} {'Ron (ohm)':>10s}"]
    for branch in trim.branches:
        figures = gates["tt"][round(branch.switch_width / MICRO, 4)]
        lines.append(f"{branch.bit:3d} {branch.width / MICRO:5g} x {branch.length / MICRO:<7.2f} "
                     f"{branch.at('typ', 27.0) / 1e3:8.2f} k {branch.switch_width / MICRO:7.2f}/"
                     f"{2 * branch.switch_width / MICRO:<8.2f} {figures['ron_ohm']:10.0f}")
    return lines


def gate_report(trim, gates):
    lines = ["gates over the cases: Ron (ohm), Con and Coff (fF)",
             f"{'Wn (um)':>8s} " + " ".join(f"{case:>22s}" for case in CASES)]
    for width in trim.widths():
        cells = []
        for case in CASES:
            row = gates[case][width]
            cells.append(f"{row['ron_ohm']:8.0f} {row['con_ff']:6.1f} {row['coff_ff']:6.2f}")
        lines.append(f"{width:8g} " + " ".join(f"{cell:>22s}" for cell in cells))
    return lines


def prediction_report(prediction):
    lines = [f"{'corner':16s} {'code':>4s} {'f0 (%)':>8s} {'Q':>7s} {'gain (%)':>9s} {'held code':>9s} "
             f"{'at 27 C (%)':>11s} {'held f0 (%)':>11s}"]
    for corner, row in prediction.corners.items():
        held = prediction.held[corner]
        lines.append(f"{corner:16s} {row['code']:4d} {row['f0_error_pct']:+8.3f} {row['q']:7.4f} "
                     f"{row['bp_gain_error_pct']:+9.3f} {held['code']:9d} {held['f0_at_27_pct']:+11.3f} "
                     f"{held['f0_error_pct']:+11.3f}")
    return lines


def codes_report(codes):
    lines = [f"{'code':>4s} {'f0 (%)':>8s} {'step (%)':>8s} {'Q':>7s} {'gain (%)':>9s}"]
    found = steps(codes)
    for k, row in enumerate(codes):
        step = f"{found[k - 1]:8.3f}" if k else f"{'':8s}"
        lines.append(f"{row['code']:4d} {row['f0_error_pct']:+8.3f} {step} {row['q']:7.4f} "
                     f"{row['bp_gain_error_pct']:+9.3f}")
    return lines


def range_report(sizing, trim, gates):
    lines = [f"{'corner':16s} {'code 0 (%)':>10s} {'code 127 (%)':>12s} {'least step':>10s} {'largest step':>12s}"]
    for corner in CORNERS:
        errors = corner_steps(sizing, trim, sizing.responses, gates, corner)
        found = steps([{"f0_error_pct": value} for value in errors])
        lines.append(f"{corner:16s} {errors[0]:+10.2f} {errors[-1]:+12.2f} {min(found):10.3f} {max(found):12.3f}")
    return lines


SEARCH_BENCH = ROOT / "benches" / "biquad_trim.sp"


def search_deck(netlist, corner="tt", seed=None):
    from lepsizer import bench
    process, res, cap, temperature = CORNERS[corner]
    name = f"search_{corner}" + (f"_seed_{seed}" if seed is not None else "")
    return bench.deck(name, SEARCH_BENCH, netlist, process=process, res=res, cap=cap, temperature=temperature,
                      seed=seed)


def run_search(netlist, corners=tuple(CORNERS), workers=4, root=RUNS):
    """{corner: figures} of the trim bench on a netlist with the biquad_trim subcircuit."""
    decks = [search_deck(netlist, corner) for corner in corners]
    results = spice.run_all(decks, workers, root=Path(root) / "search", fallback=True)
    return {corner: read_search(result.log, result.deck) for corner, result in zip(corners, results)}


# Model against the extracted biquad

TRIMMED_ROWS = {"q_trimmed": "q", "bp_gain_trimmed": "bp_gain_error_pct", "f0_trimmed": "f0_error_pct",
                "f0_trim_held": "f0_held_error_pct"}


def compare_extracted(sizing, trim, gates, extracted, values, root, workers=2):
    """The model without and with the extracted wiring, the op-amps as extracted, against sign-off.

    Rows of (corner, figure, model, model with wiring, extracted): the
    untrimmed rows at the nominal code, then the code each corner's search
    finds, the figures there, and the code found at 27 C held at the corner."""
    from lepsizer import coupling
    try:
        untrimmed = biquad.signed_off(values)
        trimmed = biquad.signed_off(values, TRIMMED_ROWS)
        found = coupling.read(extracted)
    except (biquad.PassiveError, coupling.CouplingError) as error:
        raise TrimError(str(error)) from None
    sizing.responses = biquad.simulate_responses(sizing, [], root, workers=workers, extracted=extracted,
                                                 code=NOMINAL_CODE)
    models = []
    for couplings in ({}, biquad.wiring(found)):
        sizing.couplings = couplings
        nominal = {corner: analyse(sizing, trim, NOMINAL_CODE, corner, sizing.responses[corner], gates[corner])
                   for corner in CORNERS}
        models.append((nominal, predict(sizing, trim, sizing.responses, gates, sweep=False)))
    sizing.couplings = {}
    rows = []
    for corner in CORNERS:
        for figure in biquad.SIGNED_OFF.values():
            rows.append((corner, figure, *(nominal[corner][figure] for nominal, _ in models),
                         untrimmed[corner][figure]))
        rows.append((corner, "code", *(prediction.corners[corner]["code"] for _, prediction in models), None))
        for figure in ("f0_error_pct", "q", "bp_gain_error_pct"):
            rows.append((corner, f"trimmed {figure}", *(prediction.corners[corner][figure] for _, prediction in models),
                         trimmed[corner][figure]))
        rows.append((corner, "held code", *(prediction.held[corner]["code"] for _, prediction in models), None))
        held = [prediction.held[corner]["f0_error_pct"] for _, prediction in models]
        rows.append((corner, "held f0_error_pct", *held, trimmed[corner]["f0_held_error_pct"]))
    return rows


# Command

EIGHT_CODES = (0, 18, 36, 54, 72, 90, 108, 127)


def number_of(device, key):
    try:
        return device.value(key)
    except (KeyError, TypeError, ValueError):
        raise TrimError(f"{device.name} has no {key}") from None


def from_netlist(path, goal):
    """The biquad's sizing and the trim cell of a netlist with two trim instances.

    R8 and R9 of the sizing stand for their fixed part and Rz1 and Rz2 for the
    lead alone, as the model draws them; ron_width is left unknown."""
    from lepsizer import netlist
    try:
        circuit = netlist.read(path, "trim")
        top = netlist.read(path, "biquad")
    except netlist.NetlistError as error:
        raise TrimError(str(error)) from None
    placed = sorted(tuple(device.nets[2:5]) for device in top.devices if device.model == "trim")
    wanted = sorted((source, ground, cap) for _, source, ground, cap in INSTANCES)
    if placed != wanted:
        raise TrimError(f"{path}: the biquad places trim cells on {placed}, not {wanted}")
    found = {device.name.upper(): device for device in circuit.devices}

    def units(name):
        chain = [device for key, device in found.items() if key == f"X{name}" or key.startswith(f"X{name}[")]
        if not chain:
            raise TrimError(f"{path}: the trim cell has no {name}")
        sizes = {(number_of(device, "w"), number_of(device, "l")) for device in chain}
        if len(sizes) != 1:
            raise TrimError(f"{path}: the units of {name} differ in size")
        return (len(chain), *sizes.pop())

    def gate(name):
        if f"X{name}" not in found:
            raise TrimError(f"{path}: the trim cell has no {name}")
        return number_of(found[f"X{name}"], "w")

    fixed, unit_width, unit_length = units("R")
    segments = [Segment(bit, *units(f"S{bit}"), gate(f"MN{bit}")) for bit in range(BITS)]
    _, lead_width, lead_length = units("RZ")
    branches = [Segment(bit, *units(f"RB{bit}"), gate(f"MZN{bit}")) for bit in range(BITS)]
    design = Trim(fixed, unit_width, unit_length, segments, lead_width, lead_length, branches, math.nan)
    try:
        sizing = biquad.from_netlist(path, goal, trimmed=TRIMMED)
    except biquad.PassiveError as error:
        raise TrimError(str(error)) from None
    for (resistor, _, lead, _, _), (_, source, ground, cap) in zip(INTEGRATORS, INSTANCES):
        sizing.resistors[resistor] = biquad.Resistor(resistor, "integrator", fixed, unit_width, unit_length, source,
                                                     ground)
        sizing.resistors[lead] = biquad.Resistor(lead, "lead", 1, lead_width, lead_length, ground, cap)
    return sizing, design


def load(sizing_path, netlist_path, goal_path):
    """The sizing and the trim of the netlist, the op-amp responses and gate figures from build/sizing.json."""
    path = Path(sizing_path)
    if not path.is_file():
        raise TrimError(f"{path} not found; run lepsizer size first")
    try:
        found = json.loads(path.read_text())
        responses = found["biquad"]["responses"]
        entry = found["biquad"]["trim"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TrimError(f"{path} holds no biquad responses or trim entry ({error})") from None
    sized, gates = from_record(entry)
    sizing, drawn = from_netlist(netlist_path, target.load(goal_path))
    sizing.responses = responses
    drawn.ron_width = sized.ron_width
    differences = same_cell(netlist_path, sized)
    if differences:
        raise TrimError(f"the drawn trim cell and the sized one differ: {'; '.join(differences[:5])}")
    return sizing, drawn, gates


def same_cell(path, trim):
    """Devices of the netlist's trim cell that differ from the trim's own, by name."""
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        generated = Path(folder) / "trim.spice"
        generated.write_text("\n".join(cell_lines(trim)) + "\n")
        return same_devices(path, generated, "trim")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lepsizer trim", description="The f0 trim: design, predictions and "
                                     "benches on the biquad's netlist")
    parser.add_argument("--sizing", default=str(ROOT / "build" / "sizing.json"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "biquad.spice"))
    parser.add_argument("--target", default=str(ROOT / "targets" / "bandpass_10k_q5.toml"))
    parser.add_argument("--codes", action="store_true", help="the model at every code at tt and the range and "
                        "steps at every corner")
    parser.add_argument("--sweep", action="store_true", help="every code at every corner in ngspice, and the model "
                        "against it at eight codes at tt")
    parser.add_argument("--search", action="store_true", help="benches/biquad_trim.sp at the five corners")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        sizing, trim, gates = load(arguments.sizing, arguments.netlist, arguments.target)
        output = Path(arguments.netlist)
        print("\n".join(design_report(trim, gates) + [""] + gate_report(trim, gates)))
        prediction = predict(sizing, trim, sizing.responses, gates, sweep=arguments.codes or arguments.sweep)
        print()
        print("\n".join(prediction_report(prediction)))
        if arguments.codes:
            print()
            print("\n".join(range_report(sizing, trim, gates)))
            print()
            print("\n".join(codes_report(prediction.codes)))
        if arguments.sweep:
            swept = {corner: simulate_codes(list(range(CODES)), output, corner, arguments.workers)
                     for corner in CORNERS}
            print()
            print("ngspice over every code, benches/biquad_code.sp")
            print(f"{'corner':16s} {'code 0 (%)':>10s} {'code 127 (%)':>12s} {'steps (%)':>15s} {'Q':>15s} "
                  f"{'gain (%)':>15s}")
            for corner, rows in swept.items():
                found = steps(rows)
                quality = [row["q"] for row in rows]
                gains = [row["bp_gain_error_pct"] for row in rows]
                print(f"{corner:16s} {rows[0]['f0_error_pct']:+10.2f} {rows[-1]['f0_error_pct']:+12.2f} "
                      f"{min(found):7.3f} {max(found):7.3f} {min(quality):7.4f} {max(quality):7.4f} "
                      f"{min(gains):+7.3f} {max(gains):+7.3f}")
            rows = swept["tt"]
            print(f"{'code':>4s} {'f0 model':>9s} {'f0 ngspice':>10s} {'Q model':>8s} {'Q ngspice':>9s} "
                  f"{'gain model':>10s} {'gain ngspice':>12s}")
            for code in EIGHT_CODES:
                predicted, simulated = prediction.codes[code], rows[code]
                print(f"{code:4d} {predicted['f0_error_pct']:+9.3f} {simulated['f0_error_pct']:+10.3f} "
                      f"{predicted['q']:8.4f} {simulated['q']:9.4f} {predicted['bp_gain_error_pct']:+10.3f} "
                      f"{simulated['bp_gain_error_pct']:+12.3f}")
        if arguments.search:
            import time
            start = time.monotonic()
            found = run_search(output, workers=arguments.workers)
            print()
            print(f"benches/biquad_trim.sp at the five corners, {time.monotonic() - start:.0f} s with "
                  f"{arguments.workers} workers")
            print(f"{'corner':16s} {'code':>4s} {'f0 (%)':>8s} {'Q':>7s} {'gain (%)':>9s} {'held f0 (%)':>11s}")
            for corner, row in found.items():
                print(f"{corner:16s} {row['code']:4d} {row['f0_error_pct']:+8.3f} {row['q']:7.4f} "
                      f"{row['bp_gain_error_pct']:+9.3f} {row['f0_held_error_pct']:+11.3f}")
    except (TrimError, biquad.PassiveError, spice.SpiceError, switch.SwitchError, kit.KitError,
            target.TargetError, model.ModelError) as error:
        print(f"lepsizer trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
