"""The model against ngspice on the transistor-level biquad schematic."""

import math
import re
from pathlib import Path

import pytest

from lepsizer import bench, biquad, devices, model, netlist, spice, target, trim

ROOT = Path(__file__).parent.parent
WORKERS = 3
STEP = 0.01
ELEMENTS = ("R1", "R2", "R", "R3", "R8", "R9", "C1", "C2")
FIGURES = ("q", "w0", "centre_gain")
BIQUAD_AC = ("q", "bp_gain_error_pct", "f0_error_pct")


def untrimmed(text, design):
    """The trimmed biquad's netlist with each trim cell given way to R8 or R9 as 16 of its units and Rz1 or Rz2
    as one resistor of the lead's value at the nominal code; the ports T0 to T6 stay on the subcircuit and
    connect to no device inside it."""
    # each branch's gate takes its share of the branch
    share = design.targets.lead_share
    conductance = 1 / devices.rppd_chain(design.lead_width, design.lead_length, 1)
    conductance += sum((1 - share) / branch.at("typ", 27.0) for branch in design.branches
                       if trim.closed(trim.NOMINAL_CODE, branch.bit))
    lead_length = devices.rppd_length(1 / conductance, design.lead_width)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("xT1", "xT2"):
            lines.append(line)
            continue
        _, _, _, source, ground, cap = words[:6]
        index = "8" if words[0] == "xT1" else "9"
        nodes = [source] + [f"r{index}_{k}" for k in range(1, 16)] + [ground]
        size = f"w={design.unit_width / 1e-6:g}e-6 l={design.unit_length / 1e-6:g}e-6 m=1 b=0"
        lines += [f"XR{index}[{k + 1}] {nodes[k]} {nodes[k + 1]} VSS rppd {size}" for k in range(16)]
        lead = "1" if index == "8" else "2"
        lines.append(f"XRZ{lead} {ground} {cap} VSS rppd w={design.lead_width / 1e-6:g}e-6 "
                     f"l={lead_length / 1e-6:.6g}e-6 m=1 b=0")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    root = tmp_path_factory.mktemp("biquad_model")
    trimmed = netlist.build(ROOT / "xschem" / "biquad.sch", root / "biquad_trimmed.spice")
    goal = target.load(ROOT / "targets" / "bandpass_10k_q5.toml")
    _, cell = trim.from_netlist(trimmed, goal)
    path = root / "biquad.spice"
    path.write_text(untrimmed(trimmed.read_text(), cell))
    return root, path, biquad.from_netlist(path, goal)


def biquad_ac(path, corner, name):
    process, res, cap, temperature = bench.CORNERS[corner]
    return bench.deck(name, ROOT / "benches" / "biquad_ac.sp", path, BIQUAD_AC,
                      process=process, res=res, cap=cap, temperature=temperature)


def sweep_deck(path, name, centre):
    """BP and LP over IN around centre (Hz) at tt, written for model.sweep_figures."""
    low, high = centre * (1 - model.SWEEP_SPAN), centre * (1 + model.SWEEP_SPAN)
    text = "\n".join([
        f"* biquad sweep {name}",
        ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27",
        f".include {Path(path).resolve()}",
        "Vdd vdd 0 3.3", "Vin in 0 dc 1.65 ac 1", f"X1 vdd 0 in hp bp lp {biquad.code_nets(trim.NOMINAL_CODE)} biquad",
        ".nodeset v(hp)=1.65 v(bp)=1.65 v(lp)=1.65 v(x1.p0)=1.65 v(x1.n0)=1.65 v(x1.n1)=1.65 v(x1.n2)=1.65 "
        "v(x1.vcm)=1.65",
        ".control", "set num_threads=1",
        f"ac lin 41 {low:.9g} {high:.9g}",
        "let lpr = real(v(lp))", "let lpi = imag(v(lp))", "let bpr = real(v(bp))", "let bpi = imag(v(bp))",
        "wrdata response.txt lpr lpi bpr bpi", ".endc", ".end"])
    return spice.Deck(name, text + "\n", outputs=("response.txt",))


def sweep_result(result, centre):
    data = result.data["response.txt"]
    return model.sweep_figures(data["frequency"], data["lpr"] + 1j * data["lpi"],
                               data["bpr"] + 1j * data["bpi"], centre)


def responses_of(result):
    return {opamp: [result.measures[f"real{index}"], result.measures[f"imaginary{index}"]]
            for index, opamp in enumerate(biquad.OPAMPS)}


# Netlist copies

def replace_units(text, element, change):
    """Netlist text with every unit line of one biquad element passed through change(line).

    The op-amp and bias cells have their own XC1 and XR1, so only the biquad's subcircuit is touched.
    """
    body = re.search(r"^\.subckt biquad .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert body, "no biquad subcircuit in the netlist"
    pattern = re.compile(rf"^X{element.upper()}(\[\d+\])?\s.*$", re.MULTILINE)
    changed, count = pattern.subn(lambda match: change(match.group(0)), body.group(0))
    if count == 0:
        raise AssertionError(f"no unit of {element} in the netlist")
    return text[:body.start()] + changed + text[body.end():]


def set_size(line, **sizes):
    for key, value in sizes.items():
        line, count = re.subn(rf"\b{key}=\S+", f"{key}={value:.12g}", line)
        assert count == 1, line
    return line


def stepped_resistor(text, resistor, factor):
    """Each unit's body lengthened so that the chain moves by factor; returns text, R and Cp ratios."""
    unit = devices.rppd_resistance(resistor.width, resistor.length)
    length = devices.rppd_length(factor * unit, resistor.width)
    ratio = devices.rppd_resistance(resistor.width, length) / unit
    body = (devices.rppd_chain_capacitance(resistor.width, length, resistor.units)
            / devices.rppd_chain_capacitance(resistor.width, resistor.length, resistor.units))
    return replace_units(text, resistor.name, lambda line: set_size(line, l=length)), ratio, body


def stepped_capacitor(text, capacitor, factor):
    """Each square unit resized so that the set moves by factor."""
    unit = devices.cmim_capacitance(capacitor.width, capacitor.length)
    side = capacitor.width * math.sqrt(factor)
    for _ in range(20):
        side *= math.sqrt(factor * unit / devices.cmim_capacitance(side, side))
    ratio = devices.cmim_capacitance(side, side) / unit
    return replace_units(text, capacitor.name, lambda line: set_size(line, w=side, l=side)), ratio, 1.0


def without_lead(text):
    """The biquad without Rz1, Rz2 and Cx: each capacitor straight onto its virtual ground."""
    for element in ("Rz1", "Rz2", "Cx"):
        text = replace_units(text, element, lambda line: "")
    for capacitor, lead, ground in (("C1", "m1", "n1"), ("C2", "m2", "n2")):
        text = replace_units(text, capacitor, lambda line, lead=lead, ground=ground:
                             re.sub(rf"\s{lead}\s", f" {ground} ", line, count=1))
    return text


# Corners

def test_model_against_biquad_ac_at_corners(design):
    root, path, sizing = design
    decks = []
    for corner in bench.CORNERS:
        decks.append(biquad.response_deck(sizing, corner, [path], f"response_{corner}", code=trim.NOMINAL_CODE))
        decks.append(biquad_ac(path, corner, f"biquad_ac_{corner}"))
    results = spice.run_all(decks, WORKERS, root / "corners", fallback=True)

    rows = []
    for index, corner in enumerate(bench.CORNERS):
        predicted = biquad.predict(sizing, corner, responses_of(results[2 * index]))
        simulated = results[2 * index + 1].measures
        rows.append((corner, predicted, simulated))
        print(f"{corner:16s} q {predicted['q']:.4f} {simulated['q']:.4f}  "
              f"gain {predicted['bp_gain_error_pct']:+.3f} {simulated['bp_gain_error_pct']:+.3f}  "
              f"f0 {predicted['f0_error_pct']:+.3f} {simulated['f0_error_pct']:+.3f}")
    for corner, predicted, simulated in rows:
        # within 0.05% at tt, as after extraction
        assert predicted["q"] == pytest.approx(simulated["q"], rel=5e-4 if corner == "tt" else 1e-3), corner
        assert predicted["bp_gain_error_pct"] == pytest.approx(simulated["bp_gain_error_pct"], abs=0.1), corner
        assert 1 + predicted["f0_error_pct"] / 100 == pytest.approx(1 + simulated["f0_error_pct"] / 100, rel=1e-3), corner


# Sensitivities at tt

def test_sensitivities_against_central_differences(design):
    root, path, sizing = design
    text = Path(path).read_text()
    response = spice.run(biquad.response_deck(sizing, "tt", [path], "response_tt", code=trim.NOMINAL_CODE),
                         root / "sensitivities", fallback=True)
    values = biquad.model_values(sizing, "tt", responses_of(response))
    centre = model.analyse(values, biquad.chain_units(sizing)).w0 / (2 * math.pi)

    decks, ratios = [sweep_deck(path, "nominal", centre)], {}
    for name in ELEMENTS:
        element = sizing.elements()[name]
        step = stepped_resistor if name in sizing.resistors else stepped_capacitor
        ratios[name] = []
        for direction, factor in (("up", 1 + STEP), ("down", 1 - STEP)):
            copy, ratio, body = step(text, element, factor)
            variant = root / "sensitivities" / f"biquad_{name}_{direction}.spice"
            variant.parent.mkdir(parents=True, exist_ok=True)
            variant.write_text(copy)
            decks.append(sweep_deck(variant, f"{name}_{direction}", centre))
            ratios[name].append((ratio, body))
    results = spice.run_all(decks, WORKERS, root / "sensitivities", fallback=True)
    figures = [sweep_result(result, centre) for result in results]

    predicted = model.sensitivities(values, biquad.chain_units(sizing))
    misses = []
    for index, name in enumerate(ELEMENTS):
        up, down = figures[1 + 2 * index], figures[2 + 2 * index]
        (ratio_up, body_up), (ratio_down, body_down) = ratios[name]
        span = math.log(ratio_up / ratio_down)
        for key in FIGURES:
            simulated = math.log(abs(up[key]) / abs(down[key])) / span
            expected = predicted[name][key]
            # longer units carry more body capacitance too
            body = model.CHAINS[name][2] if name in model.CHAINS else None
            if body:
                expected += predicted[body][key] * math.log(body_up / body_down) / span
            tolerance = max(0.1 * abs(simulated), 0.002)
            print(f"S of {key:11s} to {name:3s}: model {expected:+.5f}, ngspice {simulated:+.5f}")
            if abs(expected - simulated) > tolerance:
                misses.append(f"S of {key} to {name}: model {expected:+.5f}, ngspice {simulated:+.5f}")
            if name in ("R1", "R2") and key == "centre_gain":
                ratios[name].append(simulated)
    assert not misses, "; ".join(misses)

    # equal and opposite in both
    assert predicted["R1"]["centre_gain"] + predicted["R2"]["centre_gain"] == pytest.approx(0, abs=0.002)
    assert ratios["R1"][2] + ratios["R2"][2] == pytest.approx(0, abs=0.002)


# Without the lead elements

def test_uncompensated_centre_gain(design):
    root, path, sizing = design
    variant = root / "uncompensated" / "biquad.spice"
    variant.parent.mkdir(parents=True, exist_ok=True)
    variant.write_text(without_lead(Path(path).read_text()))
    deck = biquad.response_deck(sizing, "tt", [variant], "response_tt", code=trim.NOMINAL_CODE)
    response, measured = spice.run_all([deck, biquad_ac(variant, "tt", "biquad_ac_tt")], WORKERS,
                                       root / "uncompensated", fallback=True)
    values = dict(biquad.model_values(sizing, "tt", responses_of(response)), Rz1=0.0, Rz2=0.0, Cx=0.0)
    predicted = model.analyse(values, biquad.chain_units(sizing))
    simulated = measured.measures
    print(f"uncompensated: gain error model {predicted.bp_gain_error:+.3f} ngspice "
          f"{simulated['bp_gain_error_pct']:+.3f}, Q model {predicted.band_q:.4f} ngspice {simulated['q']:.4f}")
    assert simulated["bp_gain_error_pct"] > 1.0
    assert predicted.bp_gain_error == pytest.approx(simulated["bp_gain_error_pct"], abs=0.1)
    assert predicted.band_q == pytest.approx(simulated["q"], rel=1e-3)


def test_netlist_without_an_element_fails(design, tmp_path):
    _, path, sizing = design
    broken = tmp_path / "biquad.spice"
    broken.write_text(replace_units(Path(path).read_text(), "Cx", lambda line: ""))
    with pytest.raises(biquad.PassiveError, match="no Cx"):
        biquad.from_netlist(broken, sizing.target)


# What the model leaves out

def ideal_resistors(text, sizing, names):
    """The chains of the named resistors as ideal resistors of the same value, without body capacitance."""
    for name in names:
        resistor = sizing.resistors[name]
        value = devices.rppd_resistance(resistor.width, resistor.length)
        text = replace_units(text, name, lambda line, value=value:
                             re.sub(r"^(\S+) (\S+) (\S+) \S+ rppd .*$", rf"R\1 \2 \3 {value:.9g}", line))
    return text


def test_body_capacitance_of_the_summer_resistors_makes_the_gap(design):
    root, path, sizing = design
    variant = root / "ideal_summer" / "biquad.spice"
    variant.parent.mkdir(parents=True, exist_ok=True)
    variant.write_text(ideal_resistors(Path(path).read_text(), sizing, ("R1", "R2", "R", "R3")))
    deck = biquad.response_deck(sizing, "tt", [variant], "response_tt", code=trim.NOMINAL_CODE)
    response, measured = spice.run_all([deck, biquad_ac(variant, "tt", "biquad_ac_tt")], WORKERS,
                                       root / "ideal_summer", fallback=True)
    # the model's summer resistors without body capacitance, as in the variant
    values = dict(biquad.model_values(sizing, "tt", responses_of(response)), **dict.fromkeys(model.SUMMER_BODIES, 0.0))
    found = model.analyse(values, biquad.chain_units(sizing))
    predicted = {"q": found.band_q, "f0_error_pct": 100 * (found.centre / sizing.target.w0 - 1)}
    simulated = measured.measures
    print(f"ideal R1, R2, R, R3: q model {predicted['q']:.4f} ngspice {simulated['q']:.4f}, "
          f"f0 model {predicted['f0_error_pct']:+.3f} ngspice {simulated['f0_error_pct']:+.3f}")
    assert predicted["q"] == pytest.approx(simulated["q"], rel=2e-4)
    assert predicted["f0_error_pct"] == pytest.approx(simulated["f0_error_pct"], abs=0.01)


# Op-amp gain against the centre-gain window

def macromodel_opamps(text, gain, unity):
    """The netlist with each op-amp a single-pole VCCS and buffer of DC gain K, as plain elements."""
    macromodel = "\n".join([
        ".subckt opamp VDD VSS INP INN OUT IBIAS",
        "G1 VSS x INP INN 1", f"R1 x VSS {gain:.9g}", f"C1 x VSS {1 / unity:.9g}",
        "E1 OUT VSS x VSS 1",
        "* the bias output needs a load",
        "R2 IBIAS VSS 100k",
        ".ends"])
    body = re.search(r"^\.subckt opamp .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert body, "no opamp subcircuit in the netlist"
    return text[:body.start()] + macromodel + text[body.end():]


@pytest.fixture(scope="module")
def gain_errors(design):
    """Centre-gain errors over 30 mismatch samples with single-pole op-amps of DC gain 1000 and 4000."""
    root, _, sizing = design
    # the trimmed biquad at the nominal code
    path = root / "biquad_trimmed.spice"
    folder = root / "gain"
    folder.mkdir(exist_ok=True)
    unity = 2 * math.pi * 8.77e6
    decks, gains = [], (1000.0, 4000.0)
    for gain in gains:
        variant = folder / f"biquad_{gain:.0f}.spice"
        variant.write_text(macromodel_opamps(Path(path).read_text(), gain, unity))
        decks += [bench.deck(f"biquad_ac_{gain:.0f}_seed_{seed}", ROOT / "benches" / "biquad_ac.sp", variant,
                             BIQUAD_AC, seed=seed) for seed in range(1, 31)]
    results = spice.run_all(decks, WORKERS, folder, fallback=True)
    errors = {gain: [result.measures["bp_gain_error_pct"] for result in results[30 * index:30 * (index + 1)]]
              for index, gain in enumerate(gains)}
    for gain, values in errors.items():
        print(f"K = {gain:.0f}: centre-gain error {min(values):+.3f} % to {max(values):+.3f} %, "
              f"mean {mean(values):+.3f} %, -2Q/K = {-200 * sizing.target.q / gain:+.3f} %")
    return sizing, errors


def mean(values):
    return sum(values) / len(values)


@pytest.mark.xfail(strict=True, reason="listed miss: the trimmed biquad at code 71 keeps a residue of about "
                   "+0.05 points of its own beside -2Q/K")
def test_centre_gain_mean_is_the_gain_term(gain_errors):
    sizing, errors = gain_errors
    for gain, values in errors.items():
        assert mean(values) == pytest.approx(-200 * sizing.target.q / gain, abs=0.02)


def test_centre_gain_moves_by_the_gain_term_between_60_and_72_db(gain_errors):
    # Design-review finding 2: the op-amp gain enters the centre gain as -2Q/K
    sizing, errors = gain_errors
    moved = mean(errors[1000.0]) - mean(errors[4000.0])
    assert moved == pytest.approx(-200 * sizing.target.q * (1 / 1000 - 1 / 4000), abs=0.02)


def test_centre_gain_over_mismatch_with_60_and_72_db(gain_errors):
    # 60 dB alone takes the whole 1% window, 72 dB leaves most of it
    _, errors = gain_errors
    assert min(errors[1000.0]) < -1.0
    assert all(-1.0 < value < 1.0 for value in errors[4000.0])
