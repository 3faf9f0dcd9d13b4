"""Three-op-amp state-variable biquad with op-amps of finite gain and bandwidth.

The circuit of Fig. 6 of the report is written as an lcapy netlist. lcapy gives
its modified nodal equations in the Laplace domain, and sympy, numpy and scipy
solve them: symbolically for the short forms of D(p), numerically for the full
model. Each op-amp has a DC gain K and one pole, A(s) = K / (1 + s K / wt). R8
and R9, and the summer's resistors where their body capacitance is given, are
chains of rppd units, each unit with half of its body capacitance at either end,
which is how the kit's r3_cmc model simulates such a chain.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
import scipy.linalg
import scipy.optimize
import sympy as sp

from lepsizer import devices, kit

RESISTORS = ("R1", "R2", "R3", "R", "R8", "R9")
CAPACITORS = ("C1", "C2")
# each resistor's nodes and the name of its body capacitance
CHAINS = {"R1": ("in", "p0", "Cp1"), "R2": ("bp", "p0", "Cp2"), "R3": ("lp", "n0", "Cp3"), "R": ("hp", "n0", "CpR"),
          "R8": ("hp", "n1", "Cp8"), "R9": ("bp", "n2", "Cp9")}
SUMMER_BODIES = ("Cp1", "Cp2", "Cp3", "CpR")
# couplings that bypass R8 and R9: HP to A1-, BP to A2-, LP to A1-
BYPASS = ("Chn1", "Cbn2", "Cln1")
# wiring of a laid-out biquad: HP to A0- across R, HP to A2-, A0- to A1- and A2-, and the virtual grounds to ground
WIRING = ("Chn0", "Chn2", "Cn0n1", "Cn0n2", "Cgp", "Cg0", "Cg1", "Cg2")
# elements that may be left out of the values, as zero
# f0 trim: R8 and R9 end in seven segments, each with its switch, and capacitance at each segment's HP end;
# Cm1 and Cm2 load the nodes between Rz and C
SEGMENTS = 7
TRIM = tuple(f"{kind}{resistor}_{k}" for resistor in (8, 9) for kind in ("Rt", "Ct") for k in range(SEGMENTS)) \
    + ("Cm1", "Cm2")
ABSENT = SUMMER_BODIES + BYPASS + WIRING + TRIM
OPTIONAL = ("Rz1", "Rz2", "Cx", "Cp8", "Cp9") + ABSENT
PASSIVES = RESISTORS + CAPACITORS + OPTIONAL
GAINS = ("K0", "K1", "K2")
UNITY = ("wt0", "wt1", "wt2")
NAMES = PASSIVES + GAINS + UNITY
OUTPUTS = ("hp", "bp", "lp")

# R8 and R9 as chains of 16 units of about 50 kOhm unless told otherwise
UNITS = 16
RPPD_WIDTH = 0.5e-6

# Fig. 6 with the plan's values and nothing added
FIG6 = {"R1": 100e3, "R2": 900e3, "R3": 200e3, "R": 200e3, "R8": 796e3, "R9": 796e3,
        "C1": 20e-12, "C2": 20e-12, "Rz1": 0.0, "Rz2": 0.0, "Cx": 0.0, "Cp8": 0.0, "Cp9": 0.0,
        "Cp1": 0.0, "Cp2": 0.0, "Cp3": 0.0, "CpR": 0.0, "Chn1": 0.0, "Cbn2": 0.0, "Cln1": 0.0, "Chn0": 0.0, "Chn2": 0.0,
        "Cn0n1": 0.0, "Cn0n2": 0.0, "Cgp": 0.0, "Cg0": 0.0, "Cg1": 0.0, "Cg2": 0.0}
PLAN_RZ = 2e3
PLAN_CX = 0.2e-12
PLAN_GAIN = 4000.0
PLAN_UNITY = 2 * math.pi * 8e6


class ModelError(ValueError):
    pass


# Inputs

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} = {value!r} is not a number")
    value = float(value)
    if math.isnan(value):
        raise ModelError(f"{name} is not a number")
    return value


def check(values, required=NAMES):
    """Values of every required name as floats, or ModelError naming the first fault."""
    if not hasattr(values, "keys"):
        raise ModelError(f"values must map element names to numbers, not {type(values).__name__}")
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise ModelError(f"unknown element {unknown[0]!r}")
    checked = {}
    for name in required:
        if name not in values and name in ABSENT:
            checked[name] = 0.0
            continue
        if name not in values:
            raise ModelError(f"element {name} is missing")
        value = number(name, values[name])
        if name in RESISTORS + CAPACITORS:
            if not 0 < value < math.inf:
                raise ModelError(f"{name} = {value:g} must be positive and finite")
        elif name in OPTIONAL:
            if not 0 <= value < math.inf:
                raise ModelError(f"{name} = {value:g} must be zero or positive and finite")
        elif not value > 0:
            raise ModelError(f"{name} = {value:g} must be positive (inf for an ideal op-amp)")
        checked[name] = value
    return checked


def check_units(units):
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ModelError(f"units must be a whole number of at least 1, not {units!r}")
    return units


def chain_units(units, drawn):
    """(resistor, units) of each chain whose body capacitance is drawn.

    units is one whole number for every chain, or the units of each resistor by
    name, as a mapping or as such pairs."""
    if hasattr(units, "keys") or isinstance(units, (tuple, list)):
        try:
            counts = dict(units)
        except (TypeError, ValueError):
            raise ModelError(f"units must map resistors to whole numbers, not {units!r}") from None
        unknown = sorted(set(counts) - set(CHAINS), key=str)
        if unknown:
            raise ModelError(f"units given for {unknown[0]!r}, which is no resistor of the biquad")
    else:
        counts = dict.fromkeys(CHAINS, units)
    found = []
    for resistor, (_, _, body) in CHAINS.items():
        if body not in drawn:
            continue
        if resistor not in counts:
            raise ModelError(f"units of {resistor} are missing, and its body capacitance is given")
        found.append((resistor, check_units(counts[resistor])))
    return tuple(found)


def opamps(gain, unity=math.inf):
    """Three equal op-amps: DC gain and unity-gain frequency in rad/s."""
    return {**{name: gain for name in GAINS}, **{name: unity for name in UNITY}}


def rppd_body_capacitance(resistance, width=RPPD_WIDTH, units=UNITS, corner="typ"):
    check_units(units)
    if not resistance > 0 or not width > 0:
        raise ModelError("resistance and width must be positive")
    return devices.rppd_body_capacitance(resistance, width, units, corner)


def plan(gain=PLAN_GAIN, unity=PLAN_UNITY, units=UNITS, corner="typ"):
    """The plan's values: Fig. 6, Rz and Cx, the kit's body capacitance of R8 and R9, and op-amps."""
    values = dict(FIG6, Rz1=PLAN_RZ, Rz2=PLAN_RZ, Cx=PLAN_CX)
    values["Cp8"] = rppd_body_capacitance(values["R8"], units=units, corner=corner)
    values["Cp9"] = rppd_body_capacitance(values["R9"], units=units, corner=corner)
    values.update(opamps(gain, unity))
    return values


# Netlist

def present(values):
    """Optional elements that are drawn, those whose value is not zero."""
    return tuple(name for name in OPTIONAL if values.get(name, 0.0) != 0.0)


def netlist(drawn=OPTIONAL, units=UNITS):
    """lcapy netlist of the biquad with symbolic values; op-amp gains are A0, A1, A2."""
    counts = dict(chain_units(units, drawn))
    lines = ["V1 in 0 s 1"]
    trimmed = trim_drawn(drawn)
    # Resistors plain, or as chains of units where their body capacitance is drawn
    for resistor, (start, end, body) in CHAINS.items():
        if resistor in trimmed:
            lines += segment_lines(resistor, end, drawn)
            end = f"f{resistor[1:]}"
        if resistor not in counts:
            lines.append(f"{resistor} {start} {end} {resistor}")
            continue
        units = counts[resistor]
        nodes = [start] + [f"{resistor.lower()}_{k}" for k in range(1, units)] + [end]
        for k in range(units):
            lines.append(f"{resistor}_{k} {nodes[k]} {nodes[k + 1]} {{{resistor}/{units}}}")
        for k, node in enumerate(nodes):
            share = 2 * units if k in (0, units) else units
            lines.append(f"{body}_{k} {node} 0 {{{body}/{share}}}")
    lines += ["E0 hp 0 opamp p0 n0 A0", "E1 bp 0 opamp 0 n1 A1", "E2 lp 0 opamp 0 n2 A2"]
    if "Cx" in drawn:
        lines.append("Cx lp n0 Cx")
    for name, start, end in (("Chn1", "hp", "n1"), ("Cbn2", "bp", "n2"), ("Cln1", "lp", "n1"), ("Chn0", "hp", "n0"),
                             ("Chn2", "hp", "n2"), ("Cn0n1", "n0", "n1"), ("Cn0n2", "n0", "n2"),
                             ("Cgp", "p0", "0"), ("Cg0", "n0", "0"), ("Cg1", "n1", "0"), ("Cg2", "n2", "0")):
        if name in drawn:
            lines.append(f"{name} {start} {end} {name}")
    for name, node in (("Cm1", "m1"), ("Cm2", "m2")):
        if name in drawn:
            lines.append(f"{name} {node} 0 {name}")
    # Integrating capacitors, with Rz in series where drawn
    for index, resistor, output in ((1, "Rz1", "bp"), (2, "Rz2", "lp")):
        if resistor in drawn:
            # Rz on the virtual ground's side, as drawn, so that Cm sits on C's top plate
            lines += [f"{resistor} n{index} m{index} {resistor}", f"C{index} m{index} {output} C{index}"]
        else:
            lines.append(f"C{index} n{index} {output} C{index}")
    return "\n".join(lines) + "\n"


def trim_drawn(drawn):
    """Integrator resistors drawn with trim segments; a segment set is drawn whole or not at all."""
    found = []
    for resistor in ("R8", "R9"):
        segments = [f"Rt{resistor[1:]}_{k}" in drawn for k in range(SEGMENTS)]
        if any(segments) and not all(segments):
            raise ModelError(f"the trim segments of {resistor} are drawn only in part")
        if not any(segments) and any(f"Ct{resistor[1:]}_{k}" in drawn for k in range(SEGMENTS)):
            raise ModelError(f"capacitance at trim segments of {resistor}, which has none")
        if all(segments):
            found.append(resistor)
    if any(name in drawn for name in ("Cm1", "Cm2")) and not all(name in drawn for name in ("Rz1", "Rz2")):
        raise ModelError("Cm1 and Cm2 need Rz1 and Rz2")
    return found


def segment_lines(resistor, end, drawn):
    """Segments from the fixed part's end to the virtual ground, the largest first."""
    index = resistor[1:]
    nodes = [f"f{index}"] + [f"t{index}_{k}" for k in range(SEGMENTS - 2, -1, -1)] + [end]
    lines = []
    for position, k in enumerate(range(SEGMENTS - 1, -1, -1)):
        lines.append(f"Rt{index}_{k} {nodes[position]} {nodes[position + 1]} Rt{index}_{k}")
        if f"Ct{index}_{k}" in drawn:
            lines.append(f"Ct{index}_{k} {nodes[position]} 0 Ct{index}_{k}")
    return lines


# Equations

S = sp.Symbol("s")
INVERSE_GAINS = sp.symbols("g0 g1 g2", nonnegative=True)
INVERSE_UNITY = sp.symbols("h0 h1 h2", nonnegative=True)


@dataclass
class System:
    """(G + s C) x = b with one column of x per unknown; op-amp rows hold 1/A = g + s h."""
    matrix: sp.Matrix
    source: sp.Matrix
    unknowns: tuple
    symbols: dict


@lru_cache(maxsize=None)
def equations(drawn=OPTIONAL, units=UNITS):
    """Modified nodal equations from lcapy, with each op-amp row multiplied by 1/A."""
    import lcapy

    circuit = lcapy.Circuit(netlist(drawn, units))
    # ics=False: with ics lcapy first solves a symbolic DC problem, which takes minutes
    analysis = circuit.laplace(ics=False).expand().modified_nodal_analysis()
    # lcapy keeps the matrix and source vector only in these; its public forms are printed equations
    matrix = sp.Matrix(analysis._A)
    source = sp.Matrix(analysis._Z)
    unknowns = tuple(re.sub(r"\(s\)$", "", str(item)) for item in analysis.X)
    found = {symbol.name: symbol for symbol in matrix.free_symbols | source.free_symbols}
    laplace = found.pop("s")
    matrix = matrix.subs(laplace, S)
    source = source.subs(laplace, S)
    for index in range(3):
        gain = found.pop(f"A{index}")
        inverse = INVERSE_GAINS[index] + S * INVERSE_UNITY[index]
        for row in range(matrix.rows):
            if matrix.row(row).has(gain):
                matrix[row, :] = (matrix.row(row) * inverse).subs(gain, 1 / inverse).applyfunc(sp.expand)
    symbols = {name: found.get(name, sp.Symbol(name, positive=True)) for name in PASSIVES}
    symbols.update({f"g{k}": INVERSE_GAINS[k] for k in range(3)})
    symbols.update({f"h{k}": INVERSE_UNITY[k] for k in range(3)})
    if any(sp.degree(entry, S) > 1 for entry in matrix if entry.has(S)):
        raise ModelError("nodal matrix is not linear in s")
    return System(matrix, source, unknowns, symbols)


ARGUMENTS = PASSIVES + ("g0", "g1", "g2", "h0", "h1", "h2")


@dataclass
class Numeric:
    """Lambdified G, C and their derivatives by each argument, as dense arrays."""
    size: int
    source: np.ndarray
    index: dict
    entries: list
    functions: object
    derivatives: dict


@lru_cache(maxsize=None)
def numeric(drawn=OPTIONAL, units=UNITS):
    system = equations(drawn, units)
    arguments = [system.symbols[name] for name in ARGUMENTS]
    entries = [(i, j) for i in range(system.matrix.rows) for j in range(system.matrix.cols)
               if system.matrix[i, j] != 0]
    conductance = [system.matrix[i, j].subs(S, 0) for i, j in entries]
    capacitance = [sp.diff(system.matrix[i, j], S) for i, j in entries]
    functions = sp.lambdify(arguments, [conductance, capacitance], "math")
    derivatives = {}
    for name, symbol in zip(ARGUMENTS, arguments):
        rows = [(k, sp.diff(g, symbol), sp.diff(c, symbol))
                for k, (g, c) in enumerate(zip(conductance, capacitance))]
        rows = [row for row in rows if row[1] != 0 or row[2] != 0]
        if rows:
            derivatives[name] = ([row[0] for row in rows],
                                 sp.lambdify(arguments, [[row[1] for row in rows], [row[2] for row in rows]], "math"))
    source = np.array([float(value) for value in system.source])
    index = {name: position for position, name in enumerate(system.unknowns)}
    return Numeric(system.matrix.rows, source, index, entries, functions, derivatives)


def arguments(values):
    checked = check(values)
    row = [checked[name] for name in PASSIVES]
    row += [1 / checked[name] for name in GAINS]
    row += [1 / checked[name] for name in UNITY]
    return checked, row


def dense(model, entries, numbers):
    matrix = np.zeros((model.size, model.size))
    for (i, j), value in zip(entries, numbers):
        matrix[i, j] = value
    return matrix


def matrices(model, row):
    conductance, capacitance = model.functions(*row)
    return dense(model, model.entries, conductance), dense(model, model.entries, capacitance)


def derivative_matrices(model, row, name):
    if name not in model.derivatives:
        return None
    positions, function = model.derivatives[name]
    conductance, capacitance = function(*row)
    entries = [model.entries[k] for k in positions]
    return dense(model, entries, conductance), dense(model, entries, capacitance)


# Poles and responses

def dominant_pair(poles):
    """Upper pole of the complex pair nearest the origin."""
    complex_poles = [pole for pole in poles if pole.imag > 1e-9 * abs(pole)]
    if not complex_poles:
        raise ModelError("no complex pole pair")
    return min(complex_poles, key=abs)


def pair_figures(pole):
    if not pole.real < 0:
        raise ModelError(f"pole {pole:.6g} is not in the left half-plane")
    return abs(pole) / (-2 * pole.real), abs(pole)


def eigen(model, row, scale):
    """Finite poles of the nodal system with left and right eigenvectors."""
    conductance, capacitance = matrices(model, row)
    alpha, left, right = scipy.linalg.eig(conductance, -capacitance * scale, left=True, right=True,
                                          homogeneous_eigvals=True)
    numerator, denominator = alpha
    finite = np.abs(denominator) > 1e-12 * np.abs(numerator)
    poles = numerator[finite] / denominator[finite] * scale
    return poles, left[:, finite], right[:, finite], conductance, capacitance


def transfer_at(model, row, output, s):
    conductance, capacitance = matrices(model, row)
    solution = np.linalg.solve(conductance + s * capacitance, model.source.astype(complex))
    return solution[model.index[f"Vn{output}"]]


@dataclass
class Response:
    poles: np.ndarray
    pole: complex
    q: float
    w0: float
    centre: float
    centre_gain: float
    drawn_gain: float
    # the centre over the -3 dB bandwidth of BP/IN, as benches/biquad_ac.sp measures Q
    band_q: float = math.nan

    @property
    def bp_gain_error(self):
        """100 (H / (-R2/R1) - 1), the specification's bp_gain row."""
        return 100 * (self.centre_gain / self.drawn_gain - 1)


def model_for(values, units):
    checked, row = arguments(values)
    drawn = present(checked)
    # The chain length matters only where a body capacitance is drawn
    return checked, row, numeric(drawn, chain_units(units, drawn))


def centre_frequency(model, row, w0):
    """Frequency nearest w0 where T2 = BP/IN is real and negative (phase 180 degrees)."""
    def imaginary(w):
        return transfer_at(model, row, "bp", 1j * w).imag

    grid = w0 * np.geomspace(0.5, 2.0, 241)
    signs = np.sign([imaginary(w) for w in grid])
    crossings = [k for k in range(len(grid) - 1) if signs[k] != signs[k + 1]]
    crossings = [k for k in crossings if transfer_at(model, row, "bp", 1j * grid[k]).real < 0]
    if not crossings:
        raise ModelError("band-pass phase never reaches 180 degrees near w0")
    k = min(crossings, key=lambda k: abs(math.log(grid[k] / w0)))
    return scipy.optimize.brentq(imaginary, grid[k], grid[k + 1], xtol=1e-12 * w0, rtol=1e-14)


def analyse(values, units=UNITS):
    """Dominant pole pair, Q, w0, centre frequency and centre gain of the full model."""
    checked, row, model = model_for(values, units)
    scale = 1 / math.sqrt(checked["R8"] * checked["C1"] * checked["R9"] * checked["C2"])
    poles = eigen(model, row, scale)[0]
    pole = dominant_pair(poles)
    q, w0 = pair_figures(pole)
    centre = centre_frequency(model, row, w0)
    gain = transfer_at(model, row, "bp", 1j * centre).real
    band_q = centre / bandwidth(model, row, w0, q)
    return Response(poles, pole, q, w0, centre, gain, -checked["R2"] / checked["R1"], band_q)


def bandwidth(model, row, w0, q):
    """Width between the frequencies where |BP/IN| is 3 dB below its peak near w0."""
    def magnitude(w):
        return abs(transfer_at(model, row, "bp", 1j * w))

    span = 4 / q
    peak = scipy.optimize.minimize_scalar(lambda w: -magnitude(w), bounds=(w0 * (1 - 0.5 / q), w0 * (1 + 0.5 / q)),
                                          method="bounded", options={"xatol": 1e-10 * w0})
    level = -peak.fun / math.sqrt(2)
    edges = []
    for far in (w0 / (1 + span), w0 * (1 + span)):
        if not magnitude(far) < level:
            raise ModelError("band-pass response does not fall 3 dB on both sides of its peak")
        edges.append(scipy.optimize.brentq(lambda w: magnitude(w) - level, far, peak.x, xtol=1e-12 * w0))
    return edges[1] - edges[0]


# Figures of a simulated sweep

SWEEP_SPAN = 0.1
SWEEP_DEGREE = 5


def inverse_fit(frequency, response, centre, span=SWEEP_SPAN, degree=SWEEP_DEGREE):
    """1/T as a polynomial in u = j (f/centre - 1) / span, fitted to a sweep."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if len(frequency) < 2 * (degree + 1) or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ModelError(f"a sweep of {len(frequency)} finite, non-zero points is needed, at least {2 * (degree + 1)}")
    u = 1j * (frequency / centre - 1) / span
    coefficients, *_ = np.linalg.lstsq(np.vander(u, degree + 1), 1 / response, rcond=None)
    return coefficients


def sweep_figures(frequency, lowpass, bandpass, centre, span=SWEEP_SPAN, degree=SWEEP_DEGREE):
    """Dominant pair, centre frequency and centre gain from a sweep of LP/IN and BP/IN around centre (Hz).

    ngspice's pole-zero analysis misses or invents poles in these decks, so the
    pair comes from the sweep instead: 1/T3 is a polynomial near the pair, and
    its root nearest the sweep centre is the upper pole.
    """
    lowpass_fit = inverse_fit(frequency, lowpass, centre, span, degree)
    roots = np.roots(lowpass_fit)
    nearest = roots[np.argmin(np.abs(roots))]
    pole = 2 * math.pi * centre * (1j + span * nearest)
    bandpass_fit = inverse_fit(frequency, bandpass, centre, span, degree)

    def inverse(f):
        return np.polyval(bandpass_fit, 1j * (f / centre - 1) / span)

    low, high = float(np.min(frequency)), float(np.max(frequency))
    if inverse(low).imag * inverse(high).imag > 0:
        raise ModelError("BP/IN is real nowhere in the sweep")
    crossing = scipy.optimize.brentq(lambda f: inverse(f).imag, low, high, xtol=1e-12 * centre)
    w0 = abs(pole)
    return {"q": w0 / (-2 * pole.real), "w0": w0, "centre": 2 * math.pi * crossing,
            "centre_gain": 1 / inverse(crossing).real, "bp_at_w0": abs(1 / inverse(w0 / (2 * math.pi)))}


def transfer(values, output, omega, units=UNITS):
    """T(j omega) at output hp (T4), bp (T2) or lp (T3)."""
    if output not in OUTPUTS:
        raise ModelError(f"output must be one of {', '.join(OUTPUTS)}, not {output!r}")
    _, row, model = model_for(values, units)
    return complex(transfer_at(model, row, output, 1j * number("omega", omega)))


# Sensitivities

# Each sensitivity's name, the argument it moves and the sign of S against that argument's
PARAMETERS = tuple([(name, name, 1.0) for name in PASSIVES]
                   + [(f"K{k}", f"g{k}", -1.0) for k in range(3)]
                   + [(f"wt{k}", f"h{k}", -1.0) for k in range(3)])


def argument_value(row, name):
    return row[ARGUMENTS.index(name)]


def sensitivities(values, units=UNITS):
    """S_x^y = (x/y) dy/dx of Q, w0 and |T2(j wc)| for every element and op-amp figure.

    Q and w0 are those of the dominant pole pair and wc is the centre frequency of
    analyse(). The pole moves by -u^H (dG + p dC) v / (u^H C v) with u and v its left
    and right eigenvectors, and the centre frequency moves with the element so that
    T2 stays real. A K or wt sensitivity is minus that of 1/K or 1/wt.
    """
    checked, row, model = model_for(values, units)
    scale = 1 / math.sqrt(checked["R8"] * checked["C1"] * checked["R9"] * checked["C2"])
    poles, left, right, conductance, capacitance = eigen(model, row, scale)
    pole = complex(dominant_pair(poles))
    pick = int(np.argmin(np.abs(poles - pole)))
    u, v = left[:, pick], right[:, pick]
    w0 = pair_figures(pole)[1]
    normal = u.conj() @ capacitance @ v

    centre = centre_frequency(model, row, w0)
    s = 1j * centre
    system = conductance + s * capacitance
    source = model.source.astype(complex)
    solution = np.linalg.solve(system, source)
    selector = np.zeros(model.size)
    selector[model.index["Vnbp"]] = 1.0
    adjoint = np.linalg.solve(system.T, selector.astype(complex))
    gain = solution @ selector
    slope = -adjoint @ (1j * capacitance) @ solution

    table = {}
    for name, argument, sign in PARAMETERS:
        x = argument_value(row, argument)
        moved = derivative_matrices(model, row, argument)
        if moved is None or x == 0:
            table[name] = {"q": 0.0, "w0": 0.0, "centre_gain": 0.0}
            continue
        d_conductance, d_capacitance = moved
        d_pole = -(u.conj() @ (d_conductance + pole * d_capacitance) @ v) / normal
        d_magnitude = (pole.conjugate() * d_pole).real / abs(pole)
        d_real = d_pole.real
        s_w0 = x * d_magnitude / w0
        s_q = s_w0 - x * d_real / pole.real
        d_gain = -adjoint @ (d_conductance + s * d_capacitance) @ solution
        d_centre = -d_gain.imag / slope.imag
        d_h = d_gain.real + slope.real * d_centre
        s_gain = x * d_h / gain.real
        table[name] = {"q": sign * s_q, "w0": sign * s_w0, "centre_gain": sign * s_gain}
    return table


def transfer_sensitivities(values, output, omega, units=UNITS):
    """S_x of |T(j omega)| with the frequency held, for every element and op-amp figure."""
    if output not in OUTPUTS:
        raise ModelError(f"output must be one of {', '.join(OUTPUTS)}, not {output!r}")
    _, row, model = model_for(values, units)
    s = 1j * number("omega", omega)
    conductance, capacitance = matrices(model, row)
    system = conductance + s * capacitance
    solution = np.linalg.solve(system, model.source.astype(complex))
    selector = np.zeros(model.size, dtype=complex)
    selector[model.index[f"Vn{output}"]] = 1.0
    adjoint = np.linalg.solve(system.T, selector)
    value = solution @ selector
    table = {}
    for name, argument, sign in PARAMETERS:
        x = argument_value(row, argument)
        moved = derivative_matrices(model, row, argument)
        if moved is None or x == 0:
            table[name] = 0.0
            continue
        d_value = -adjoint @ (moved[0] + s * moved[1]) @ solution
        table[name] = sign * x * (d_value / value).real
    return table


# Closed forms

def q_drawn(values):
    """Q of Eqs. 6b and 7 with ideal op-amps and nothing added."""
    v = check(values, RESISTORS + CAPACITORS)
    tau1, tau2 = v["R8"] * v["C1"], v["R9"] * v["C2"]
    return (math.sqrt(tau1 / tau2) * math.sqrt(v["R"] / v["R3"])
            * (v["R1"] + v["R2"]) * v["R3"] / (v["R1"] * (v["R"] + v["R3"])))


def w0_drawn(values):
    v = check(values, RESISTORS + CAPACITORS)
    return math.sqrt(v["R"] / v["R3"] / (v["R8"] * v["C1"] * v["R9"] * v["C2"]))


def inverse(name, value):
    value = number(name, value)
    if not value > 0:
        raise ModelError(f"{name} = {value:g} must be positive (inf for an ideal op-amp)")
    return 1 / value


def coefficients_estimate(values, K0, K1, K2, wt0=math.inf, wt1=math.inf, wt2=math.inf, units=UNITS):
    """alpha, beta, gamma of D(p) = alpha p^2 + beta p + gamma, scaled as in Eq. 6c.

    The gain terms are exact for op-amps without a pole and with Rz, Cx and Cp
    zero, where D is of second order. The excess phase of wt, Rz, Cx and the
    body capacitance enters to first order, and the p^3 term it makes is reduced
    modulo the finite-gain D. Against the full model the estimate holds within
    about 4e-5 of Q for K from 20 up and wt from 4 MHz up.
    """
    v = check(values, PASSIVES)
    g0, g1, g2 = inverse("K0", K0), inverse("K1", K1), inverse("K2", K2)
    h0, h1, h2 = inverse("wt0", wt0), inverse("wt1", wt1), inverse("wt2", wt2)
    units = check_units(units)
    rho = v["R"] / v["R3"]
    weight = v["R1"] / (v["R1"] + v["R2"])
    damping = weight * (1 + rho)
    tau1, tau2 = v["R8"] * v["C1"], v["R9"] * v["C2"]

    # Finite DC gains, the report's Eq. 13a made exact
    summer = 1 + g0 * (1 + rho)
    alpha = tau1 * tau2 * (1 + g1) * (1 + g2) * summer
    beta = (tau1 * (1 + g1) * g2 + tau2 * (1 + g2) * g1) * summer + damping * tau2 * (1 + g2)
    gamma = g1 * g2 * summer + damping * g2 + rho

    # Excess phase of each integrator as a time, first order
    chain = 1 - 1 / units ** 2
    # Body capacitance seen from the virtual ground, through 1/K and 1/wt
    spread = (2 * units ** 2 + 1) / (6 * units ** 2) + chain / 6
    spread1, spread2 = v["R8"] * v["Cp8"] * spread, v["R9"] * v["Cp9"] * spread
    delay1 = h1 * (1 + spread1 / tau1) + (1 + g1) * (chain * v["R8"] * v["Cp8"] / 6 - v["Rz1"] * v["C1"])
    delay2 = h2 * (1 + spread2 / tau2) + (1 + g2) * (chain * v["R9"] * v["Cp9"] / 6 - v["Rz2"] * v["C2"])
    late1, late2 = h1 + g1 * spread1, h2 + g2 * spread2
    lead = v["R"] * v["Cx"]
    slope1, slope2 = tau1 * (1 + g1), tau2 * (1 + g2)
    summer_lead = h0 * (1 + rho) + g0 * lead

    # Terms the excess phase adds to D, by power of p
    linear = (summer * (late1 * g2 + g1 * late2) + summer_lead * g1 * g2
              + lead * (1 + weight * g2) + damping * late2)
    quadratic = (summer * (late1 * slope2 + tau1 * delay1 * g2 + slope1 * late2 + g1 * tau2 * delay2)
                 + summer_lead * (g1 * slope2 + g2 * slope1) + weight * lead * slope2 + damping * tau2 * delay2)
    cubic = summer * (tau1 * delay1 * slope2 + slope1 * tau2 * delay2) + summer_lead * slope1 * slope2

    # p^3 reduced modulo the finite-gain D; its p^2 part is of order 1/Q, not small
    quadratic -= cubic * beta / alpha
    linear -= cubic * gamma / alpha
    return alpha + quadratic, beta + linear, gamma


def q_estimate(values, K0, K1, K2, wt0=math.inf, wt1=math.inf, wt2=math.inf, units=UNITS):
    """Closed-form Q of the biquad with op-amp gains K0, K1, K2 (and unity-gain frequencies).

    values holds the passives; op-amp entries in it are not read.
    """
    alpha, beta, gamma = coefficients_estimate(values, K0, K1, K2, wt0, wt1, wt2, units)
    if not beta > 0:
        raise ModelError("damping term is not positive; the estimate has no Q")
    return math.sqrt(alpha * gamma) / beta


def w0_estimate(values, K0, K1, K2, wt0=math.inf, wt1=math.inf, wt2=math.inf, units=UNITS):
    alpha, beta, gamma = coefficients_estimate(values, K0, K1, K2, wt0, wt1, wt2, units)
    return math.sqrt(gamma / alpha)


# Symbolic forms

GAIN_SYMBOLS = sp.symbols("K0 K1 K2", positive=True)
P = sp.Symbol("p")


def solve_exact(matrix, source):
    """Numerators and common denominator of matrix x = source over a polynomial ring."""
    from sympy.polys.matrices import DomainMatrix

    system = DomainMatrix.from_Matrix(matrix)
    numerators, denominator = system.solve_den(DomainMatrix.from_Matrix(source).convert_to(system.domain))
    return numerators.to_Matrix(), system.domain.to_sympy(denominator)


@lru_cache(maxsize=None)
def symbolic(finite_gain=False):
    """T2, T3, T4 and D(p) of Fig. 6 with ideal op-amps, or with DC gains K0, K1, K2.

    Returns D and the numerators N2, N3, N4 with T = N / D, D scaled so that
    N3 = R2 (R + R3) / ((R1 + R2) R3) as in Eqs. 6b, 6c and 13a. Resistors enter
    as conductances so that the equations stay polynomial, and a fraction-free
    solve over that ring takes well under a second where sympy's LU solve with
    cancellation takes many minutes.
    """
    system = equations((), 1)
    symbols = system.symbols
    conductances = {name: sp.Symbol(f"G_{name}", positive=True) for name in RESISTORS}
    substitution = {INVERSE_UNITY[k]: 0 for k in range(3)}
    if not finite_gain:
        substitution.update({INVERSE_GAINS[k]: 0 for k in range(3)})
    substitution.update({symbols[name]: 1 / conductances[name] for name in RESISTORS})
    matrix = system.matrix.subs(substitution).applyfunc(sp.expand)
    numerators, denominator = solve_exact(matrix, system.source)
    index = {name: position for position, name in enumerate(system.unknowns)}

    G, G1, G2, G3 = (conductances[name] for name in ("R", "R1", "R2", "R3"))
    scale = G1 * (G + G3) / (G * (G1 + G2))
    lowpass = numerators[index["Vnlp"]]
    back = {conductances[name]: 1 / symbols[name] for name in RESISTORS}
    back.update({INVERSE_GAINS[k]: 1 / GAIN_SYMBOLS[k] for k in range(3)})
    back[S] = P

    def tidy(expression):
        expression = sp.expand(sp.cancel(expression).subs(back))
        return sum(sp.factor(expression.coeff(P, k)) * P ** k for k in range(sp.degree(expression, P) + 1))

    forms = {"D": tidy(scale * denominator / lowpass)}
    for name, output in (("N2", "bp"), ("N3", "lp"), ("N4", "hp")):
        forms[name] = tidy(scale * numerators[index[f"Vn{output}"]] / lowpass)
    return forms


def coefficients(polynomial):
    poly = sp.Poly(sp.expand(polynomial), P)
    return tuple(poly.coeff_monomial(P ** k) for k in (2, 1, 0))


def symbolic_sensitivities():
    """S of Q, w0 and |T2(j w0)| to each passive of Fig. 6, ideal op-amps, as sympy expressions."""
    forms = symbolic(False)
    alpha, beta, gamma = coefficients(forms["D"])
    q = sp.sqrt(alpha * gamma) / beta
    w0 = sp.sqrt(gamma / alpha)
    symbols = equations((), 1).symbols
    # T2 is real at w0 for ideal op-amps, so its value there is the centre gain
    centre = sp.simplify((forms["N2"] / P) / beta)
    table = {}
    for name in RESISTORS + CAPACITORS:
        x = symbols[name]
        table[name] = {key: sp.simplify(x / value * sp.diff(value, x))
                       for key, value in (("q", q), ("w0", w0), ("centre_gain", centre))}
    return table


# Command line

TAU = sp.symbols("tau1 tau2", positive=True)


def readable(expression):
    """Expression with tau1 = R8 C1 and tau2 = R9 C2, collected by them."""
    symbols = equations((), 1).symbols
    expression = sp.expand(expression).subs({symbols["C1"]: TAU[0] / symbols["R8"],
                                             symbols["C2"]: TAU[1] / symbols["R9"]})
    return sp.collect(sp.expand(expression), [*TAU, P], sp.factor)


def format_row(name, entries, width=12):
    return f"{name:6s}" + "".join(f"{entry:>{width}s}" for entry in entries)


def derive_main(argv=None):
    parser = argparse.ArgumentParser(prog="lepsizer derive",
                                     description="transfer functions, D(p) and sensitivities of the biquad")
    parser.add_argument("--gain", type=float, default=PLAN_GAIN, help="op-amp DC gain K (default 4000)")
    parser.add_argument("--unity-mhz", type=float, default=PLAN_UNITY / (2e6 * math.pi),
                        help="op-amp unity-gain frequency in MHz (default 8)")
    parser.add_argument("--units", type=int, default=UNITS, help="rppd units in R8 and R9 (default 16)")
    options = parser.parse_args(argv)
    try:
        values = plan(options.gain, 2e6 * math.pi * options.unity_mhz, options.units)
        response = analyse(values, options.units)
        table = sensitivities(values, options.units)
        estimate = q_estimate(values, *(values[name] for name in GAINS + UNITY), units=options.units)
    except (kit.KitError, devices.DeviceError, ModelError) as error:
        print(f"lepsizer derive: {error}", file=sys.stderr)
        return 1

    print("Fig. 6 as an lcapy netlist (op-amp rows solved as 1/A = 1/K + s/wt)")
    print(netlist((), 1))
    for finite_gain, title in ((False, "ideal op-amps"), (True, "op-amps of DC gain K0, K1, K2")):
        forms = symbolic(finite_gain)
        print(f"Transfer functions, {title}")
        for name in ("2", "3", "4"):
            print(f"  T{name}(p) = ({readable(forms['N' + name])}) / D(p)")
        alpha, beta, gamma = coefficients(forms["D"])
        print("  D(p) = alpha p^2 + beta p + gamma, tau1 = R8 C1, tau2 = R9 C2")
        for label, coefficient in (("alpha", alpha), ("beta", beta), ("gamma", gamma)):
            print(f"    {label:5s} = {readable(coefficient)}")
        print()

    print("Sensitivities with ideal op-amps")
    print(format_row("x", ("S Q", "S w0", "S |T2|"), 28))
    for name, row in symbolic_sensitivities().items():
        print(format_row(name, [str(row[key]) for key in ("q", "w0", "centre_gain")], 28))
    print()

    print(f"Full model at the plan values, K = {options.gain:g}, wt = 2 pi {options.unity_mhz:g} MHz, "
          f"R8 and R9 of {options.units} units")
    # the plan has no trim
    for name in PASSIVES:
        if name not in TRIM:
            print(f"  {name:4s} = {values[name]:.6g}")
    poles = sorted(response.poles, key=abs)
    print("  poles (rad/s): " + ", ".join(f"{pole:.5g}" for pole in poles[:8])
          + (f" and {len(poles) - 8} more" if len(poles) > 8 else ""))
    print(f"  dominant pair {response.pole:.6g}")
    print(f"  Q = {response.q:.5f} (drawn {q_drawn(values):.5f}, closed form {estimate:.5f})")
    print(f"  f0 = {response.w0 / (2 * math.pi):.3f} Hz (drawn {w0_drawn(values) / (2 * math.pi):.3f} Hz)")
    print(f"  centre frequency {response.centre / (2 * math.pi):.3f} Hz, T2 = {response.centre_gain:.5f}, "
          f"bp_gain_error = {response.bp_gain_error:+.4f} %")
    print()
    print("Sensitivities S_x^y = (x/y) dy/dx at the plan values")
    print(format_row("x", ("S Q", "S w0", "S |T2(jwc)|")))
    for name, row in table.items():
        if name not in TRIM:
            print(format_row(name, [f"{row[key]:+.5f}" for key in ("q", "w0", "centre_gain")]))
    return 0


if __name__ == "__main__":
    sys.exit(derive_main())
