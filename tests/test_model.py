"""Biquad model against its closed forms, the report's figures and ngspice."""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import scipy.optimize
import sympy as sp

from lepsizer import kit, model, paper, spice

CASES = Path(__file__).parent / "cases"
WORKERS = 3
FIGURES = ("q", "w0", "centre_gain")

# AC sweep of the bench, and the fit of the dominant pair to it
SPAN = 0.1
POINTS = 41
DEGREE = 5


def bare(**changes):
    values = dict(model.FIG6, **model.opamps(math.inf))
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def plan():
    return model.plan()


# ngspice bench

def bench_deck(name, values, units, centre):
    """Biquad with VCVS op-amps: gain K, or a VCCS into K ohm || 1/wt farad and a unity buffer."""
    v = model.check(values)
    n = spice.spice_number
    lines = [f"* biquad bench {name}", "vin in 0 dc 0 ac 1"]
    if v["Cx"]:
        lines.append(f"cx lp n0 {n(v['Cx'])}")
    for coupling, start, end in (("Chn1", "hp", "n1"), ("Cbn2", "bp", "n2"), ("Cln1", "lp", "n1"), ("Chn0", "hp", "n0"),
                                 ("Chn2", "hp", "n2"), ("Cn0n1", "n0", "n1"), ("Cn0n2", "n0", "n2"),
                                 ("Cgp", "p0", "0"), ("Cg0", "n0", "0"), ("Cg1", "n1", "0"), ("Cg2", "n2", "0")):
        if v[coupling]:
            lines.append(f"c{coupling.lower()} {start} {end} {n(v[coupling])}")
    for k, capacitor, resistor, output in ((1, "C1", "Rz1", "bp"), (2, "C2", "Rz2", "lp")):
        if v[resistor]:
            lines += [f"c{k} n{k} m{k} {n(v[capacitor])}", f"rz{k} m{k} {output} {n(v[resistor])}"]
        else:
            lines.append(f"c{k} n{k} {output} {n(v[capacitor])}")
    for k, (plus, minus, output) in enumerate((("p0", "n0", "hp"), ("0", "n1", "bp"), ("0", "n2", "lp"))):
        gain, unity = v[f"K{k}"], v[f"wt{k}"]
        if math.isinf(gain):
            raise ValueError("the bench needs finite op-amp gains")
        if math.isinf(unity):
            lines.append(f"e{k} {output} 0 {plus} {minus} {n(gain)}")
        else:
            lines += [f"g{k} 0 x{k} {plus} {minus} 1", f"rk{k} x{k} 0 {n(gain)}",
                      f"ck{k} x{k} 0 {n(1 / unity)}", f"e{k} {output} 0 x{k} 0 1"]
    for element, (start, end, body) in model.CHAINS.items():
        resistor, value = f"r{element.lower()}", v[element]
        if not v[body]:
            lines.append(f"{resistor} {start} {end} {n(value)}")
            continue
        nodes = [start] + [f"{resistor}_{k}" for k in range(1, units)] + [end]
        for k in range(units):
            lines.append(f"{resistor}_{k} {nodes[k]} {nodes[k + 1]} {n(value / units)}")
        for k, node in enumerate(nodes):
            share = 2 * units if k in (0, units) else units
            lines.append(f"c{resistor}_{k} {node} 0 {n(v[body] / share)}")
    lines += [".control",
              f"ac lin {POINTS} {n(centre * (1 - SPAN))} {n(centre * (1 + SPAN))}",
              "let lpr = real(v(lp))", "let lpi = imag(v(lp))",
              "let bpr = real(v(bp))", "let bpi = imag(v(bp))",
              "wrdata response.txt lpr lpi bpr bpi", ".endc", ".end"]
    return spice.Deck(name, "\n".join(lines) + "\n", outputs=("response.txt",))


def bench_figures(result, centre):
    data = result.data["response.txt"]
    return model.sweep_figures(data["frequency"], data["lpr"] + 1j * data["lpi"], data["bpr"] + 1j * data["bpi"],
                               centre, SPAN, DEGREE)


def simulate(named_values, root, units=model.UNITS):
    """Bench figures of each (name, values), the sweep centred on the model's w0."""
    decks, centres = [], []
    for name, values in named_values:
        centres.append(model.analyse(values, units).w0 / (2 * math.pi))
        decks.append(bench_deck(name, values, units, centres[-1]))
    results = spice.run_all(decks, WORKERS, root)
    return [bench_figures(result, centre) for result, centre in zip(results, centres)]


def stepped(values, steps):
    """Nominal values, then each element moved up and down by its relative step."""
    runs = [("nominal", values)]
    for name, step in steps.items():
        runs += [(f"{name}_up", dict(values, **{name: values[name] * (1 + step)})),
                 (f"{name}_down", dict(values, **{name: values[name] * (1 - step)}))]
    return runs


def central_differences(figures, steps):
    nominal = figures[0]
    table = {}
    for index, (name, step) in enumerate(steps.items()):
        up, down = figures[1 + 2 * index], figures[2 + 2 * index]
        table[name] = {key: (up[key] - down[key]) / (2 * step * nominal[key]) for key in FIGURES}
    return table


def assert_sensitivities_agree(predicted, simulated, tolerance=0.02):
    for name, row in simulated.items():
        for key in FIGURES:
            assert predicted[name][key] == pytest.approx(row[key], abs=tolerance), \
                f"S of {key} to {name}: model {predicted[name][key]:+.4f}, ngspice {row[key]:+.4f}"


# Symbolic forms and the report's equations

def test_ideal_forms_are_eqs_6b_6c():
    forms = model.symbolic(False)
    symbols = model.equations((), 1).symbols
    R, R1, R2, R3, R8, R9, C1, C2 = (symbols[name] for name in ("R", "R1", "R2", "R3", "R8", "R9", "C1", "C2"))
    p = model.P
    damping = R1 * (R + R3) / ((R1 + R2) * R3)
    gain = R2 * (R + R3) / ((R1 + R2) * R3)
    assert sp.simplify(forms["D"] - (R8 * C1 * R9 * C2 * p ** 2 + damping * R9 * C2 * p + R / R3)) == 0
    assert sp.simplify(forms["N2"] + gain * R9 * C2 * p) == 0
    assert sp.simplify(forms["N3"] - gain) == 0
    assert sp.simplify(forms["N4"] - gain * R8 * C1 * R9 * C2 * p ** 2) == 0


def test_finite_gain_coefficients_match_closed_form():
    forms = model.symbolic(True)
    symbols = model.equations((), 1).symbols
    coefficients = model.coefficients(forms["D"])
    points = [bare(R=150e3, R3=250e3, C1=30e-12),
              bare(R1=80e3, R2=1.2e6, R9=600e3, C2=15e-12),
              bare()]
    gains = [(20.0, 50.0, 30.0), (3000.0, 40.0, 700.0), (50.0, 20.0, 20.0)]
    for values, (k0, k1, k2) in zip(points, gains):
        substitution = {symbols[name]: values[name] for name in model.RESISTORS + model.CAPACITORS}
        substitution.update(dict(zip(model.GAIN_SYMBOLS, (k0, k1, k2))))
        exact = [float(coefficient.subs(substitution)) for coefficient in coefficients]
        estimate = model.coefficients_estimate(values, k0, k1, k2)
        assert estimate == pytest.approx(exact, rel=1e-12)


def test_ideal_sensitivities_of_centre_gain():
    table = model.symbolic_sensitivities()
    assert table["R1"]["centre_gain"] == -1
    assert table["R2"]["centre_gain"] == 1
    for name in ("R", "R3", "R8", "R9", "C1", "C2"):
        assert table[name]["centre_gain"] == 0, name
    # The same numerically, with R unequal to R3 and tau1 unequal to tau2
    values = bare(R=150e3, R3=250e3, C1=30e-12)
    numeric = model.sensitivities(values)
    assert numeric["R1"]["centre_gain"] == pytest.approx(-1, abs=1e-9)
    assert numeric["R2"]["centre_gain"] == pytest.approx(1, abs=1e-9)
    for name in ("R", "R3"):
        assert numeric[name]["centre_gain"] == pytest.approx(0, abs=1e-9), name
    assert numeric["R"]["w0"] == pytest.approx(0.5, abs=1e-9)
    symbols = model.equations((), 1).symbols
    at = {symbols[name]: values[name] for name in model.RESISTORS + model.CAPACITORS}
    for name in model.RESISTORS + model.CAPACITORS:
        for key in FIGURES:
            assert numeric[name][key] == pytest.approx(float(table[name][key].subs(at)), abs=1e-9), (name, key)


@pytest.mark.parametrize("gain_1, gain_2", [(1500.0, 1500.0), (1000.0, 3000.0), (3000.0, 1000.0)])
def test_eq17_qmax(gain_1, gain_2):
    values = bare(R1=1e-6)
    q = model.q_estimate(values, math.inf, gain_1, gain_2)
    assert q == pytest.approx(gain_1 * gain_2 / (gain_1 + gain_2), rel=2e-4)
    assert q == pytest.approx(750, rel=2e-4)
    assert model.analyse(dict(values, K1=gain_1, K2=gain_2)).q == pytest.approx(q, rel=1e-6)


def test_eq15_gain_sensitivity_is_a_third():
    values = bare(R1=1e3, R2=3e6, **model.opamps(1500.0))
    response = model.analyse(values)
    assert response.q == pytest.approx(500, rel=1e-3)
    table = model.transfer_sensitivities(values, "lp", response.w0)
    assert table["K1"] == pytest.approx(1 / 3, abs=0.005)
    assert table["K2"] == pytest.approx(1 / 3, abs=0.005)


# Centre gain against the Q error (design-review finding 1)

def test_centre_gain_error_is_minus_2q_over_k():
    values = bare(**model.opamps(1000.0))
    response = model.analyse(values)
    assert response.bp_gain_error == pytest.approx(-2 * 5 / 1000 * 100, abs=0.02)


@pytest.mark.parametrize("gain, unity_mhz, compensated", [
    (1000.0, math.inf, False), (1000.0, 8.0, False), (4000.0, 8.0, False), (4000.0, 8.0, True)])
def test_centre_gain_error_follows_q_error(plan, gain, unity_mhz, compensated):
    values = dict(plan, **model.opamps(gain, 2e6 * math.pi * unity_mhz))
    if not compensated:
        values.update(Rz1=0.0, Rz2=0.0, Cx=0.0)
    response = model.analyse(values)
    q_error = 100 * (response.q / model.q_drawn(values) - 1)
    # The two differ by the order-1/K terms of alpha and gamma, 0.11 points at K = 1000
    assert response.bp_gain_error == pytest.approx(q_error, abs=0.15)


# Closed form against the full model

@pytest.mark.parametrize("gain, unity_mhz", [(20.0, 8.0), (4000.0, 8.0), (4000.0, 4.0), (300.0, 16.0)])
def test_closed_form_follows_full_model(plan, gain, unity_mhz):
    values = dict(plan, **model.opamps(gain, 2e6 * math.pi * unity_mhz))
    estimate = model.q_estimate(values, *(values[name] for name in model.GAINS + model.UNITY))
    assert estimate == pytest.approx(model.analyse(values).q, rel=1e-4)


def test_analytic_sensitivities_match_model_differences(plan):
    table = model.sensitivities(plan)
    base = model.analyse(plan)
    for name in ("R2", "C1", "Rz2", "Cp8", "K1", "wt0"):
        step = 1e-5
        up = model.analyse(dict(plan, **{name: plan[name] * (1 + step)}))
        down = model.analyse(dict(plan, **{name: plan[name] * (1 - step)}))
        for key in FIGURES:
            difference = (getattr(up, key) - getattr(down, key)) / (2 * step * getattr(base, key))
            assert table[name][key] == pytest.approx(difference, abs=1e-5), (name, key)


# Inputs

def garbled_cases():
    return tomllib.loads((CASES / "model_garbled.toml").read_text())["case"]


@pytest.mark.parametrize("case", garbled_cases(), ids=lambda case: case["name"])
def test_garbled_input_raises(plan, case):
    values = dict(plan, **case.get("set", {}))
    for name in case.get("drop", []):
        del values[name]
    with pytest.raises(ValueError):
        model.analyse(values)
    with pytest.raises(ValueError):
        model.sensitivities(values)
    if not set(case.get("set", {})) & set(model.GAINS + model.UNITY):
        with pytest.raises(ValueError):
            model.q_estimate(values, 4000.0, 4000.0, 4000.0)


def test_limits_of_inputs(plan):
    # Just inside each limit
    model.check(dict(plan, Rz1=0.0, Cx=0.0, Cp8=0.0, K0=1e-9, wt1=1e-9, R1=1e-12))
    model.check(dict(plan, K0=math.inf, wt1=math.inf))
    # Just past them
    for change in ({"Rz1": -1e-300}, {"R1": -1e-300}, {"K0": -1e-300}, {"K2": 0}, {"C1": math.inf}):
        with pytest.raises(ValueError):
            model.check(dict(plan, **change))
    for units in (0, -1, 1.5, True):
        with pytest.raises(ValueError):
            model.analyse(plan, units)
    with pytest.raises(ValueError):
        model.transfer(plan, "notch", 1e4)
    with pytest.raises(ValueError):
        model.analyse([("R1", 100e3)])


@pytest.mark.parametrize("order", [0, 1])
def test_dominant_pair_is_nearest_pair(order):
    near, far = complex(-1e3, 6e4), complex(-2e5, 3e7)
    pairs = [[far, far.conjugate()], [near, near.conjugate()]]
    if order:
        pairs.reverse()
    poles = [complex(-5e3, 0)] + pairs[0] + [complex(-9e7, 0)] + pairs[1]
    assert model.dominant_pair(poles) == near
    with pytest.raises(ValueError):
        model.dominant_pair([complex(-1e3, 0), complex(-1e5, 0)])


@pytest.mark.parametrize("resistor_2, q", [(900e3, 5.0), (300e3, 2.0)])
def test_band_q_is_pole_q_of_one_section(resistor_2, q):
    # Ideal op-amps and nothing added: BP/IN is one second-order band-pass section, so the centre over the
    # -3 dB bandwidth is the pole Q. By hand, Q = (R1 + R2) R3 / (R1 (R + R3)) and w0 = 1 / (R8 C1) here.
    response = model.analyse(bare(R2=resistor_2))
    w0 = 1 / (796e3 * 20e-12)
    assert response.q == pytest.approx(q, rel=1e-9)
    assert response.band_q == pytest.approx(q, rel=1e-7)
    assert response.w0 == pytest.approx(w0, rel=1e-9)
    assert response.centre == pytest.approx(w0, rel=1e-9)


def test_body_capacitance_from_kit():
    # About 150 fF for R8 at 0.5 um (the plan), more for more units (more heads)
    single = model.rppd_body_capacitance(796e3, units=1)
    chain = model.rppd_body_capacitance(796e3, units=16)
    assert 120e-15 < single < chain < 180e-15
    with pytest.raises(ValueError):
        model.rppd_body_capacitance(796e3, units=0)


def test_wrong_kit_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(kit.KitError):
        model.plan()
    assert model.derive_main([]) == 1
    assert "ihp-sg13g2 not found" in capsys.readouterr().err


def test_derive_prints_forms_and_table(capsys):
    assert model.derive_main(["--units", "4"]) == 0
    out = capsys.readouterr().out
    assert "D(p) = alpha p^2 + beta p + gamma" in out
    assert "-R2/(R1 + R2)" in out
    for name in model.NAMES:
        if name not in model.TRIM:
            assert f"\n{name:6s}" in out, name
    assert "bp_gain_error = " in out


# Against ngspice

def test_q_formula_against_ngspice_at_low_gain(tmp_path):
    cases = tomllib.loads((CASES / "model_low_gain.toml").read_text())["case"]
    runs = []
    for case in cases:
        values = bare(**{name: case[name] for name in model.PASSIVES if name in case})
        values.update(dict(zip(model.GAINS, case["K"])))
        runs.append((case["name"], values))
    figures = simulate(runs, tmp_path)
    for case, (name, values), simulated in zip(cases, runs, figures):
        formula = model.q_estimate(values, *case["K"])
        predicted = model.analyse(values).q
        assert formula == pytest.approx(simulated["q"], rel=0.005), \
            f"Q formula disagrees with ngspice in case {name}: formula {formula:.5g}, ngspice {simulated['q']:.5g}"
        assert predicted == pytest.approx(simulated["q"], rel=0.005), \
            f"model disagrees with ngspice in case {name}: model {predicted:.5g}, ngspice {simulated['q']:.5g}"
        if "q" in case:
            assert simulated["q"] == pytest.approx(case["q"], rel=0.01), f"case {name} is not at Q = {case['q']}"


def test_model_against_ngspice_at_plan(plan, tmp_path):
    steps = {name: 0.01 for name in model.PASSIVES + model.UNITY if name not in model.TRIM}
    runs = stepped(plan, steps)
    figures = simulate(runs, tmp_path)
    nominal = figures[0]
    response = model.analyse(plan)
    assert response.q == pytest.approx(nominal["q"], rel=0.005)
    assert response.w0 == pytest.approx(nominal["w0"], rel=0.005)
    assert response.centre_gain == pytest.approx(nominal["centre_gain"], rel=0.005)
    assert abs(model.transfer(plan, "bp", nominal["w0"])) == pytest.approx(nominal["bp_at_w0"], rel=0.005)
    assert_sensitivities_agree(model.sensitivities(plan), central_differences(figures, steps))


@pytest.mark.parametrize("gain", [20.0, 50.0])
def test_gain_sensitivities_against_ngspice_at_low_gain(plan, gain, tmp_path):
    values = dict(plan, **model.opamps(gain, model.PLAN_UNITY))
    steps = {name: 0.1 for name in model.GAINS}
    figures = simulate(stepped(values, steps), tmp_path)
    assert model.analyse(values).q == pytest.approx(figures[0]["q"], rel=0.005)
    assert_sensitivities_agree(model.sensitivities(values), central_differences(figures, steps))


def test_uncompensated_centre_gain_in_ngspice(plan, tmp_path):
    # Design-review finding 1: K = 1000, 8 MHz, body capacitance, no Rz or Cx
    values = dict(plan, Rz1=0.0, Rz2=0.0, Cx=0.0, **model.opamps(1000.0, model.PLAN_UNITY))
    simulated = simulate([("finding_1", values)], tmp_path)[0]
    drawn = -values["R2"] / values["R1"]
    bp_gain_error = 100 * (simulated["centre_gain"] / drawn - 1)
    q_error = 100 * (simulated["q"] / model.q_drawn(values) - 1)
    assert bp_gain_error == pytest.approx(model.analyse(values).bp_gain_error, abs=0.01)
    assert bp_gain_error == pytest.approx(q_error, abs=0.15)
    assert 2.0 < bp_gain_error < 3.5


def centre_gain_moves(plan, sizes, folder):
    """(name, predicted, simulated) change of the centre-gain error, in points, for each element added alone."""
    runs = [("nominal", plan)] + [(name, dict(plan, **{name: value})) for name, value in sizes.items()]
    figures = simulate(runs, folder)
    drawn = -plan["R2"] / plan["R1"]
    nominal = model.analyse(plan).bp_gain_error
    moves = []
    for (name, values), simulated in zip(runs[1:], figures[1:]):
        moved = 100 * (simulated["centre_gain"] / drawn - 1) - 100 * (figures[0]["centre_gain"] / drawn - 1)
        moves.append((name, model.analyse(values).bp_gain_error - nominal, moved))
    return moves


def test_bypass_couplings_against_ngspice(plan, tmp_path):
    # Design-review finding 6: about 0.025% of centre gain per fF, negative across R8 and R9, positive from LP
    for name, predicted, moved in centre_gain_moves(plan, dict.fromkeys(model.BYPASS, 10e-15), tmp_path):
        assert predicted == pytest.approx(moved, abs=0.005), name
        assert (moved > 0) == (name == "Cln1") and 0.2 < abs(moved) < 0.3, f"{name} moves {moved:+.3f} points"


def test_summer_bodies_against_ngspice(plan, tmp_path):
    # body capacitance of R1, R2, R3 and R near the design point's, in chains of four units
    bodies = {"Cp1": 55e-15, "Cp2": 490e-15, "Cp3": 38e-15, "CpR": 38e-15}
    runs = [("nominal", plan), ("summer_bodies", dict(plan, **bodies))]
    nominal, loaded = simulate(runs, tmp_path, units=4)
    before, after = model.analyse(plan, 4), model.analyse(runs[1][1], 4)
    for key, predicted in (("q", after.q / before.q), ("w0", after.w0 / before.w0)):
        moved = loaded[key] / nominal[key] - 1
        print(f"{key}: model {100 * (predicted - 1):+.4f}% ngspice {100 * moved:+.4f}%")
        assert predicted - 1 == pytest.approx(moved, rel=0.1, abs=2e-5), key
    assert abs(after.q / before.q - 1) > 2e-4


def test_wiring_against_ngspice(plan, tmp_path):
    # HP across R to A0- and into A2-, the virtual grounds to each other and to ground, as an extracted layout gives them
    sizes = {"Chn0": 20e-15, "Chn2": 20e-15, "Cn0n1": 20e-15, "Cn0n2": 20e-15,
             "Cgp": 300e-15, "Cg0": 300e-15, "Cg1": 300e-15, "Cg2": 300e-15}
    for name, predicted, moved in centre_gain_moves(plan, sizes, tmp_path):
        assert predicted == pytest.approx(moved, abs=0.005), name


@pytest.mark.parametrize("finite_gain", [False, True])
def test_model_and_paper_derive_the_same_d(finite_gain):
    # lcapy's equations here, the report check's own nodal solve in lepsizer.paper
    values = {"R": 2.1, "R1": 0.7, "R2": 5.3, "R3": 1.9, "R8": 1.3, "R9": 0.8, "C1": 0.6, "C2": 1.7,
              "K0": 1e12, "K1": 37.0, "K2": 53.0, "p": 0.31 + 1.1j}

    def at(expression):
        return complex(expression.subs({symbol: values[symbol.name] for symbol in expression.free_symbols}))

    ours = at(model.symbolic(finite_gain)["D"])
    theirs = at(paper.denominator(finite_gain))
    assert ours == pytest.approx(theirs, rel=1e-9)


def trimmed_plan():
    values = dict(model.plan(), R8=796e3 * 0.8, R9=796e3 * 0.8, Cm1=50e-15, Cm2=50e-15)
    for index in (8, 9):
        for k in range(model.SEGMENTS):
            values[f"Rt{index}_{k}"] = 796e3 * 0.45 / 127 * 2 ** k
            values[f"Ct{index}_{k}"] = 5e-15
    return values


def test_trim_segments_keep_f0_at_their_sum():
    trimmed = model.analyse(trimmed_plan())
    plain = model.analyse(dict(model.plan(), R8=796e3 * 1.25, R9=796e3 * 1.25))
    assert trimmed.w0 == pytest.approx(plain.w0, rel=0.01)


@pytest.mark.parametrize("change, says", [({"Rt8_3": 0.0}, "drawn only in part"),
                                          ("segments", "which has none"),
                                          ({"Rz1": 0.0, "Rz2": 0.0}, "need Rz1 and Rz2")])
def test_trim_drawn_in_part_fails(change, says):
    values = trimmed_plan()
    if change == "segments":
        values.update({f"Rt8_{k}": 0.0 for k in range(model.SEGMENTS)})
    else:
        values.update(change)
    with pytest.raises(model.ModelError, match=says):
        model.analyse(values)
