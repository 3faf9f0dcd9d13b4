"""The figures of State-Variable Synthesis for Insensitive Integrated Circuit Transfer Functions, recomputed.

Fig. 6 is solved by nodal analysis in sympy, once with ideal op-amps and once with
integrators of finite gain K1 and K2 (Eq. 12, the summers ideal as in Eq. 13a).
Every printed figure is set beside its recomputed value, and a difference beyond
the row's tolerance must carry a recorded explanation, or main() returns 1.
"""

import argparse
import math
import numbers
import sys
from functools import lru_cache

import sympy as sp
from scipy.optimize import brentq

R, R1, R2, R3, R4, R5, R6, R7, R8, R9 = sp.symbols("R R1 R2 R3 R4 R5 R6 R7 R8 R9", positive=True)
C1, C2, K1, K2 = sp.symbols("C1 C2 K1 K2", positive=True)
p = sp.Symbol("p")
omega = sp.Symbol("omega", positive=True)
SYMBOLS = (R, R1, R2, R3, R4, R5, R6, R7, R8, R9, C1, C2, K1, K2)

TAU1 = R8 * C1
TAU2 = R9 * C2
DAMPING = R1 * (R + R3) / ((R1 + R2) * R3)
GAIN = R2 * (R + R3) / ((R1 + R2) * R3)
W0 = sp.sqrt(R / (R8 * C1 * R9 * C2 * R3))

# Eq. 3 constants of Sec. III
THERMAL_VOLTAGE = 0.026
BASE_DROP = 0.5

EXACT = 1e-12
OCR = "OCR fault"
MISPRINT = "misprint"
APPROXIMATION = "approximation"
DISAGREEMENT = "disagreement"


class Row:
    """One printed figure and its recomputed value. Symbolic rows carry sympy expressions."""

    def __init__(self, equation, quantity, printed, recomputed, note="", tolerance=EXACT, explanation=None):
        self.equation = equation
        self.quantity = quantity
        self.printed = printed
        self.recomputed = recomputed
        self.note = note
        self.tolerance = tolerance
        self.explanation = explanation
        if printed is None:
            self.difference = None
        elif isinstance(recomputed, sp.Basic) or isinstance(printed, sp.Basic):
            self.difference = sp.simplify(sp.sympify(recomputed) - sp.sympify(printed))
        else:
            self.difference = recomputed - printed

    @property
    def within(self):
        if self.difference is None:
            return True
        if isinstance(self.difference, sp.Basic):
            if not self.difference.is_number:
                return False
            return abs(float(self.difference)) <= self.tolerance
        return abs(self.difference) <= self.tolerance

    @property
    def verdict(self):
        if self.printed is None:
            return "not printed"
        if self.within:
            return "agrees"
        if self.explanation:
            return self.explanation
        return "DISAGREES"

    def as_tuple(self):
        return (self.equation, self.quantity, self.printed, self.recomputed, self.difference, self.note)


# Checks of input

def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite number above zero, got {value!r}")
    return float(value)


# Nodal solution

def solve_nodes(branches, amplifiers, source="in"):
    """Node voltages over the source voltage.

    branches are (admittance, node, node), amplifiers are (output, plus, minus, gain)
    with gain None for an ideal op-amp. Node "0" is ground.
    """
    nodes = sorted({node for _, a, b in branches for node in (a, b)}
                   | {node for amplifier in amplifiers for node in amplifier[:3]} - {"0", source})
    voltage = {node: sp.Symbol(f"v_{node}") for node in nodes}
    voltage["0"] = sp.Integer(0)
    voltage[source] = sp.Integer(1)
    outputs = {amplifier[0] for amplifier in amplifiers}
    equations = []
    for node in nodes:
        if node in outputs:
            continue
        current = 0
        for admittance, a, b in branches:
            if node == a:
                current += admittance * (voltage[a] - voltage[b])
            elif node == b:
                current += admittance * (voltage[b] - voltage[a])
        equations.append(current)
    for output, plus, minus, gain in amplifiers:
        if gain is None:
            equations.append(voltage[plus] - voltage[minus])
        else:
            equations.append(voltage[output] - gain * (voltage[plus] - voltage[minus]))
    unknowns = [voltage[node] for node in nodes]
    (solution,) = sp.linsolve(equations, unknowns)
    return {node: sp.factor(value) for node, value in zip(nodes, solution)}


@lru_cache(maxsize=None)
def transfer_functions(finite_gain=False):
    """T1 to T4 of Fig. 6 as e1 to e4 over e_i, ideal op-amps or integrators of gain K1, K2."""
    branches = [
        # summer A0
        (1 / R1, "in", "a0_plus"), (1 / R2, "e2", "a0_plus"),
        (1 / R3, "e3", "a0_minus"), (1 / R, "e4", "a0_minus"),
        # integrators of Fig. 3a
        (1 / R8, "e4", "a1_minus"), (C1 * p, "a1_minus", "e2"),
        (1 / R9, "e2", "a2_minus"), (C2 * p, "a2_minus", "e3"),
        # output summer of Fig. 4, wiring read back from Eqs. 6a and 6e
        (1 / R4, "e4", "a3_plus"), (1 / R5, "e3", "a3_plus"),
        (1 / R7, "e2", "a3_minus"), (1 / R6, "e1", "a3_minus"),
    ]
    gains = (K1, K2) if finite_gain else (None, None)
    amplifiers = [("e4", "a0_plus", "a0_minus", None), ("e2", "0", "a1_minus", gains[0]),
                  ("e3", "0", "a2_minus", gains[1]), ("e1", "a3_plus", "a3_minus", None)]
    voltages = solve_nodes(branches, amplifiers)
    return {f"T{index}": voltages[f"e{index}"] for index in (1, 2, 3, 4)}


@lru_cache(maxsize=None)
def denominator(finite_gain=False):
    """D(p) scaled as in Eqs. 6 and 13a, so that T3 = GAIN / D."""
    return sp.expand(sp.cancel(GAIN / transfer_functions(finite_gain)["T3"]))


def coefficients(polynomial):
    """(alpha, beta, gamma) of Eq. 13b."""
    poly = sp.Poly(polynomial, p)
    if poly.degree() != 2:
        raise ValueError(f"D(p) must be of degree two in p, got {poly.degree()}")
    return tuple(sp.simplify(value) for value in poly.all_coeffs())


def first_order(expression):
    """Terms of expression up to first order in 1/K1 and 1/K2 together."""
    u, v = sp.symbols("u v", positive=True)
    series = sp.expand(sp.cancel(expression.subs({K1: 1 / u, K2: 1 / v})))
    kept = sum(term for term in sp.Add.make_args(series) if sp.Poly(term, u, v).total_degree() <= 1)
    return sp.simplify(kept.subs({u: 1 / K1, v: 1 / K2}))


def sensitivity(function, variable, frequency=W0):
    """S = (x/|F|) d|F|/dx with the frequency held at frequency, as Re(x F'/F) at p = j omega."""
    logarithmic = variable * sp.diff(function, variable) / function
    value = sp.simplify(logarithmic.subs(p, sp.I * omega).subs(omega, frequency))
    return sp.simplify(sp.re(value))


# Eqs. 3a and 3b

def gain_estimates(beta=60.0, ra=10e3, rb=10e3, rc=10e3, supply=15.0):
    """K of the Fig. 2 amplifier by Eqs. 3a and 3b, supply being 2 Vo."""
    beta = positive("beta", beta)
    ra, rb, rc = positive("Ra", ra), positive("Rb", rb), positive("Rc", rc)
    half = positive("supply", supply) / 2
    re1 = THERMAL_VOLTAGE / (half / rb)
    re2 = THERMAL_VOLTAGE / (BASE_DROP / ra)
    re3 = THERMAL_VOLTAGE / (half / rc)
    return {"re1": re1, "re2": re2, "re3": re3, "beta_re3": beta * re3,
            "eq3a": beta * rc / re2,
            "eq3b": beta / (re1 + re2 / 2) * ra * rc / (ra + beta * re3)}


# Sec. IV counts

def counts(n):
    """Parts of the Fig. 1 flow graph of degree n built from Figs. 2 to 4."""
    if isinstance(n, bool) or not isinstance(n, (int, sp.Symbol)) or (isinstance(n, int) and n < 1):
        raise ValueError(f"degree n must be an integer of 1 or more, got {n!r}")
    amplifiers = n + 2
    # each summer takes n + 1 inputs and one feedback resistor
    summers = 2 * (n + 2)
    inside = 3 * amplifiers
    # one resistor in a Fig. 3a integrator, three and the input resistor in Fig. 3b
    return {"capacitors": n, "amplifiers": amplifiers, "transistors": 3 * amplifiers,
            "resistors_fig3a": n + inside + summers,
            "resistors_fig3b": n * (3 + 1) + inside + summers}


# Finite gain, numerically

@lru_cache(maxsize=None)
def numeric_forms():
    """Lambdified alpha, beta, gamma, T2, and the K log-derivatives of T3 and D, finite gain."""
    transfer = transfer_functions(True)
    alpha, beta, gamma = coefficients(denominator(True))
    arguments = SYMBOLS + (p,)
    forms = {"alpha": alpha, "beta": beta, "gamma": gamma, "T2": transfer["T2"]}
    for name, function in (("T3", transfer["T3"]), ("D", denominator(True))):
        for gain in (K1, K2):
            forms[f"{name}_{gain}"] = sp.cancel(gain * sp.diff(function, gain) / function)
    return {name: sp.lambdify(arguments, form, modules="cmath") for name, form in forms.items()}


def normalized_point(k1, k2, drawn_q):
    """Part values with R = R3 = R1 = 1 and R8 C1 = R9 C2 = 1, so that the ideal Q is drawn_q."""
    k1, k2, drawn_q = positive("K1", k1), positive("K2", k2), positive("drawn Q", drawn_q)
    if drawn_q <= 0.5:
        raise ValueError(f"drawn Q must be above 1/2 with R = R3, got {drawn_q}")
    values = dict(zip(SYMBOLS, (1.0,) * len(SYMBOLS)))
    values[R2] = 2 * drawn_q - 1
    values[K1], values[K2] = k1, k2
    return values


def evaluate(name, values, frequency=0.0):
    arguments = [values[symbol] for symbol in SYMBOLS] + [1j * frequency]
    return numeric_forms()[name](*arguments)


def resonance(values):
    """(w0, Q) of the finite-gain D(p), w0 where alpha w^2 = gamma as in Eq. 7."""
    alpha, beta, gamma = (evaluate(name, values).real for name in ("alpha", "beta", "gamma"))
    return math.sqrt(gamma / alpha), math.sqrt(alpha * gamma) / beta


def quality(k1, k2, drawn_q):
    return resonance(normalized_point(k1, k2, drawn_q))[1]


def qmax(k1, k2):
    """Q of the finite-gain D(p) with R1 = 0 (Eq. 17), R = R3 and R8 C1 = R9 C2."""
    values = normalized_point(k1, k2, 1.0)
    values[R1] = 0.0
    return resonance(values)[1]


def drawn_q_for(realized_q, k1, k2):
    """Ideal Q that gives realized_q once the integrators' gains K1 and K2 act."""
    realized_q = positive("realized Q", realized_q)
    limit = qmax(k1, k2)
    if realized_q >= limit:
        raise ValueError(f"Q of {realized_q} is out of reach, Qmax is {limit:.4g} at K1 = {k1}, K2 = {k2}")
    if realized_q <= quality(k1, k2, 0.5 + 1e-9):
        raise ValueError(f"Q of {realized_q} is below what the circuit gives with R2 = 0")
    # Q rises with drawn Q, and from 0.5 up to infinity it spans (Q(0.5), Qmax)
    return brentq(lambda q: quality(k1, k2, q) - realized_q, 0.5 + 1e-9, 1e12, xtol=1e-12, rtol=1e-13)


def centre_gain_error(k1, k2, drawn_q):
    """(T2(j w0) over -R2/R1 less one, realized Q over drawn Q less one) at the finite-gain w0."""
    values = normalized_point(k1, k2, drawn_q)
    frequency, realized = resonance(values)
    centre = evaluate("T2", values, frequency)
    return abs(centre) / values[R2] - 1, realized / drawn_q - 1


def gain_sensitivities(k1, k2, realized_q):
    """S of |D(j w0)| and |T3(j w0)| to K1 and K2 at the realized Q, w0 held (Eqs. 14a to 15)."""
    values = normalized_point(k1, k2, drawn_q_for(realized_q, k1, k2))
    frequency, _ = resonance(values)
    return {f"{name}_{gain}": evaluate(f"{name}_{gain}", values, frequency).real
            for name in ("D", "T3") for gain in (K1, K2)}


# Printed expressions, as our copy gives them

def printed_denominator():
    return TAU1 * TAU2 * p ** 2 + DAMPING * TAU2 * p + R / R3


def printed():
    d = printed_denominator()
    summer = R5 * (R6 + R7) / ((R4 + R5) * R7)
    numerator = TAU1 * TAU2 * p ** 2 + (R4 + R5) * R6 / (R5 * (R6 + R7)) * TAU2 * p + R4 / R5
    normal = p ** 2 + (1 + R) / (1 + R2) * p + R
    return {
        "6a": GAIN * summer * numerator / d,
        "6b": GAIN * TAU2 * p / d,
        "6c": GAIN / d,
        "6d": -R2 / R1,
        "6e": R2 * (1 + R) * (1 + R7) / ((1 + R2) * (1 + R4) * R7) * (p ** 2 + (1 + R4) / (1 + R7) * p + R4) / normal,
        "6f": -R2 * (1 + R) / (1 + R2) * p / normal,
        "6g": R2 * (1 + R) / (1 + R2) / normal,
        "7": W0,
        "13a": TAU1 * TAU2 * p ** 2 + (1 / K1 + (TAU1 / TAU2 + DAMPING) / K2) * TAU2 * p + R / R3,
        "17": K1 * K2 / (K1 + K2),
    }


NORMALIZED = {R1: 1, R3: 1, R5: 1, R6: 1, C1: 1 / R8, C2: 1 / R9}


def ratio(derived, printed_form):
    return sp.simplify(sp.cancel(derived / printed_form))


# Table

def rows():
    return list(computed_rows())


@lru_cache(maxsize=None)
def computed_rows():
    result = []
    add = result.append

    # Eqs. 3a and 3b
    gains = gain_estimates()
    measured = 1500.0
    # "K of about 1,500" carries two figures, so half a unit of the second
    rounding = 50.0
    add(Row("3a", "K = beta Rc / re2", measured, gains["eq3a"],
            f"re2 = {gains['re2']:.0f} ohm, the report calls 3a rough", rounding, APPROXIMATION))
    add(Row("3b", "K with re1, re2, re3", measured, gains["eq3b"],
            f"re1 = re3 = {gains['re1']:.1f} ohm, beta re3 = {gains['beta_re3']:.0f} ohm", rounding, APPROXIMATION))
    add(Row("3a, 3b", "3b over 3a", 1.0, gains["eq3b"] / gains["eq3a"],
            f"needs re1 = re2/2, but re1 = {gains['re1']:.1f} and re2/2 = {gains['re2'] / 2:.0f} ohm",
            0.05, APPROXIMATION))

    # Eqs. 6a to 6g and 7
    ideal = transfer_functions()
    forms = printed()
    add(Row("6a", "T1(p), derived over printed", sp.Integer(1), ratio(ideal["T1"], forms["6a"]),
            "output summer: R4 from e4, R5 from e3 to +, R7 from e2 to -, R6 feedback"))
    add(Row("6b", "T2(p), derived over printed", sp.Integer(1), ratio(ideal["T2"], forms["6b"]),
            "leading minus lost, 6d and 6f carry it", explanation=OCR))
    add(Row("6c", "T3(p), derived over printed", sp.Integer(1), ratio(ideal["T3"], forms["6c"])))
    d_ideal = denominator()
    alpha, _, gamma = coefficients(d_ideal)
    w0 = sp.sqrt(gamma / alpha)
    add(Row("7", "w0, derived over printed", sp.Integer(1), ratio(w0, forms["7"])))
    centre = sp.simplify(ideal["T2"].subs(p, sp.I * w0))
    add(Row("6d", "T2(j w0), derived over printed", sp.Integer(1), ratio(centre, forms["6d"])))
    for name, key in (("T1", "6e"), ("T2", "6f"), ("T3", "6g")):
        add(Row(key, f"{name}(p) normalized, derived over printed", sp.Integer(1),
                ratio(ideal[name].subs(NORMALIZED), forms[key])))

    # Eqs. 9a to 11, frequency held at w0
    add(Row("9a", "S R1 of |T1(j w0)|, as our copy prints 9a", sp.Integer(0), sensitivity(ideal["T1"], R1),
            "9a prints R1 where the text means R, see 9b", explanation=OCR))
    for name in ("T1", "T2"):
        for part, value, equation in ((R, 0, "9a"), (R3, 0, "9a"), (R1, -1, "9b"), (R2, 1, "9b")):
            add(Row(equation, f"S {part} of |{name}(j w0)|", sp.Integer(value), sensitivity(ideal[name], part),
                    "printed for T1" if name == "T1" else "text reads it for the band-pass gain"))
    for part in (R8, R9, C1, C2):
        add(Row("Sec. VI", f"S {part} of |T2(j w0)|", None, sensitivity(ideal["T2"], part),
                "pole positions only in the report"))
    for part, value, equation in ((R8, 0, "10a"), (C1, 0, "10a"), (R9, 1, "10b"), (C2, 1, "10b")):
        add(Row(equation, f"S {part} of |D(j w0)|", sp.Integer(value), sensitivity(d_ideal, part)))
    for part in (R8, R9, C1, C2):
        add(Row("11", f"S {part} of w0", sp.Rational(-1, 2), sp.simplify(part / W0 * sp.diff(W0, part))))

    # Eq. 13a, integrators of Eq. 12
    d_finite = denominator(True)
    alpha_k, beta_k, gamma_k = coefficients(d_finite)
    alpha_p, beta_p, gamma_p = coefficients(forms["13a"])
    add(Row("13a", "p coefficient to 1/K, derived less printed", sp.Integer(0),
            sp.factor(first_order(beta_k) - beta_p), "ideal damping term missing from 13a",
            explanation=MISPRINT))
    add(Row("13a", "p^2 coefficient to 1/K, derived over printed", sp.Integer(1),
            sp.expand(first_order(alpha_k) / alpha_p), "moves w0 by order 1/K, not Q/K",
            explanation=APPROXIMATION))
    add(Row("13a", "constant to 1/K, derived less printed", sp.Integer(0),
            sp.factor(first_order(gamma_k) - gamma_p), "moves w0 by order 1/K, not Q/K",
            explanation=APPROXIMATION))

    # Eqs. 14a to 15
    d_first = alpha * p ** 2 + first_order(beta_k) * p + gamma
    alpha_f, beta_f, gamma_f = coefficients(d_first)
    q_first = sp.sqrt(alpha_f * gamma_f) / beta_f
    printed_14a = -q_first * TAU2 / (K1 * sp.sqrt(alpha_f * gamma_f))
    add(Row("14a", "S K1 of |D(j w0)|, derived over printed", sp.Integer(1),
            ratio(sensitivity(d_first, K1, sp.sqrt(gamma_f / alpha_f)), printed_14a)))
    gain, realized = 1500.0, 500.0
    figures = gain_sensitivities(gain, gain, realized)
    third = realized / gain
    # "about 1/3" carries one figure of a fraction, we allow 1 %
    fraction = 0.01 * third
    drawn = drawn_q_for(realized, gain, gain)
    add(Row("14b", "S K1 of |D(j w0)|, K = 1500, Q = 500", -third, figures["D_K1"],
            f"drawn Q {drawn:.0f} for the realized 500", fraction))
    add(Row("14d", "S K2 of |D(j w0)|, K = 1500, Q = 500", -third, figures["D_K2"],
            "1/K2 also multiplies the damping term", fraction))
    add(Row("14c, 15", "S K1 of |T3(j w0)|, K = 1500, Q = 500", third, figures["T3_K1"], "", fraction))
    add(Row("14d, 15", "S K2 of |T3(j w0)|, K = 1500, Q = 500", third, figures["T3_K2"], "", fraction))

    # Eq. 17
    q_zero = q_first.subs(R1, 0)
    add(Row("17", "Qmax to 1/K, derived over printed", sp.Integer(1),
            ratio(q_zero.subs({C1: R9 * C2 / R8, R3: R}), forms["17"]), "needs R8 C1 = R9 C2 and R = R3 too"))
    add(Row("17", "Qmax, K1 = K2 = 1500", 750.0, qmax(gain, gain), "exact Eq. 12 integrators", 0.5))

    # Sec. IV counts
    two = counts(2)
    for key, value, quantity in (("capacitors", 2, "capacitors, n = 2"), ("transistors", 12, "transistors 3(n+2), n = 2"),
                                 ("resistors_fig3a", 22, "resistors 6n+10, n = 2"),
                                 ("resistors_fig3b", 28, "resistors 9n+10, n = 2")):
        add(Row("Sec. IV", quantity, value, two[key]))
    named = len((R, R1, R2, R3, R4, R5, R6, R7, R8, R9))
    add(Row("Sec. IV", "Fig. 6 resistors, 10 named and 3 per op-amp", 22, named + 3 * two["amplifiers"]))
    n = sp.Symbol("n", positive=True, integer=True)
    general = counts(n)
    for key, formula, label in (("transistors", 3 * (n + 2), "transistors 3(n+2)"),
                                ("resistors_fig3a", 6 * n + 10, "resistors 6n+10"),
                                ("resistors_fig3b", 9 * n + 10, "resistors 9n+10")):
        add(Row("Sec. IV", f"{label} for any n, derived less printed", sp.Integer(0),
                sp.expand(general[key] - formula)))

    # End of Sec. VI: T2(j w0) = -R2/R1 for any K1, K2
    for k, q, label in ((1000.0, 5.0, "K = 1000, Q = 5"), (4000.0, 5.0, "K = 4000, Q = 5"),
                        (1500.0, 500.0, "K = 1500, drawn Q = 500"),
                        (1500.0, drawn, "K = 1500, realized Q = 500")):
        error, q_error = centre_gain_error(k, k, q)
        add(Row("Sec. VI", f"T2(j w0) error in %, {label}", 0.0, 100 * error,
                f"Q error {100 * q_error:.3g} %", 0.005, DISAGREEMENT))
    return tuple(result)


def text(value):
    if value is None:
        return "none"
    if isinstance(value, sp.Basic):
        if value.is_number and not value.is_Rational:
            return f"{float(value):.4g}"
        return str(value).replace("**", "^")
    return f"{value:.4g}"


def table(entries):
    header = ("Equation", "Quantity", "Printed", "Recomputed", "Difference", "Verdict", "Note")
    lines = [(row.equation, row.quantity, text(row.printed), text(row.recomputed),
              text(row.difference), row.verdict, row.note) for row in entries]
    widths = [max(len(line[column]) for line in lines + [header]) for column in range(len(header))]
    out = []
    for line in [header] + lines:
        out.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    return "\n".join(out)


def unexplained(entries):
    return [row for row in entries if row.verdict == "DISAGREES"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lepsizer paper",
                                     description="the report's figures, recomputed, against the printed values")
    parser.parse_args(argv)
    result = rows()
    print(table(result))
    missed = unexplained(result)
    explained = [row for row in result if row.verdict not in ("agrees", "not printed", "DISAGREES")]
    print(f"\n{len(result)} rows, {len(explained)} explained differences, {len(missed)} unexplained")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
