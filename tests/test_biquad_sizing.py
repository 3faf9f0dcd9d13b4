import dataclasses
import math
from pathlib import Path

import pytest

from lepsizer import biquad, cli, devices, size, spice, target
from lepsizer.biquad import PassiveError, PassiveTargets
from lepsizer.target import Target

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "targets" / "bandpass_10k_q5.toml"
UNITY = 2 * math.pi * 8e6
# 1/A at f0 of an op-amp with 86 dB of gain and 9 MHz of unity gain
TYPICAL = [5e-5, 1.1e-3]


@pytest.fixture(scope="module")
def design():
    return target.load(DESIGN)


@pytest.fixture
def sizing(design):
    return biquad.draw(design)


def section(f0=10e3, q=5.0):
    """A target with the gains the biquad draws at this Q."""
    return Target("case", 2 * math.pi * f0, q, -(2 * q - 1), (2 * q - 1) / q)


# units of R1 and R2

def test_q5_takes_2_and_18_units():
    assert biquad.input_counts(5.0, PassiveTargets()) == (2, 18)


def test_ratio_with_r1_at_most_units():
    # 2Q - 1 = 109/12 needs R1 of 12 units, the most allowed
    assert biquad.input_counts((10 + 1 / 12) / 2, PassiveTargets()) == (12, 109)


def test_ratio_past_most_units_fails():
    with pytest.raises(PassiveError, match="not a ratio of whole units with R1 of 2 to 12 units"):
        biquad.input_counts((10 + 1 / 13) / 2, PassiveTargets())


def test_q_below_half_fails():
    with pytest.raises(PassiveError, match="R2/R1 = -0.2, below zero"):
        biquad.input_counts(0.4, PassiveTargets())


def test_draw_q_below_half_fails():
    with pytest.raises(PassiveError, match="below zero"):
        biquad.draw(section(q=0.4))


def test_loader_refuses_q_below_half():
    with pytest.raises(target.TargetError, match="q = 0.4 gives real poles"):
        target.load(CASES / "target_biquad_low_q.toml")


# gains against Q

@pytest.mark.parametrize("q", [5.0, 2.0, 0.75])
def test_gains_of_q_pass(q):
    biquad.check_target(section(q=q), PassiveTargets())


@pytest.mark.parametrize("output", ["bandpass", "lowpass"])
@pytest.mark.parametrize("sign", [1, -1])
def test_gain_tolerance(design, output, sign):
    tolerance = PassiveTargets().gain_tolerance
    drawn = getattr(design, output)
    inside = dataclasses.replace(design, **{output: drawn * (1 + sign * 0.99 * tolerance)})
    past = dataclasses.replace(design, **{output: drawn * (1 + sign * 1.01 * tolerance)})
    biquad.check_target(inside, PassiveTargets())
    with pytest.raises(PassiveError, match=f"draws a {output} gain of .* the topology cannot realise it"):
        biquad.check_target(past, PassiveTargets())


def test_unrealisable_gain_loads_but_fails_to_draw():
    goal = target.load(CASES / "target_biquad_bandpass_5.toml")
    with pytest.raises(PassiveError, match="asks -5; the topology cannot realise it"):
        biquad.draw(goal)


# passives of the design target

def test_design_capacitors(sizing):
    for name in ("C1", "C2"):
        capacitor = sizing.capacitors[name]
        assert (capacitor.units, capacitor.width, capacitor.length) == (32, 20e-6, 20e-6)


def test_design_integrator_resistors(sizing):
    assert sizing.resistors["R8"].units == sizing.resistors["R9"].units == 16


def test_design_input_resistors(sizing):
    first, second = sizing.resistors["R1"], sizing.resistors["R2"]
    assert (first.units, second.units) == (2, 18)
    assert first.width == second.width == 1e-6
    assert first.length == second.length
    assert second.units / first.units == 9
    assert second.at("tt") / first.at("tt") == pytest.approx(9, rel=1e-12)


def test_design_time_constant_by_hand(sizing):
    resistor = sizing.resistors["R8"]
    resistance = devices.rppd_chain(resistor.width, resistor.length, 16, "typ", 27)
    capacitance = 32 * devices.cmim_capacitance(20e-6, 20e-6, "typ", 27)
    assert resistance * capacitance == pytest.approx(1 / (2 * math.pi * 10e3), rel=1e-3)


# limits on f0

BUDGET_CASE = CASES / "target_bandpass_1k_q8.toml"
# Cc of 35 um and the bias decoupling of 40 um, as the design sizes them
CELLS = biquad.cell_plates(35e-6, 40e-6)


def um2(area):
    return area / 1e-12


def test_design_plates_by_hand(design):
    sizing = biquad.draw(design, cells=CELLS)
    found = {label: round(um2(area), 3) for label, area in biquad.plates(sizing).items()}
    side = sizing.capacitors["Cx"].width / 1e-6
    assert found == {"C1 and C2": 64 * 400, "dummy ring": 36 * 400, "Cx": round(side ** 2, 3),
                     "Cc of the three op-amps": 3 * 35 ** 2, "bias decoupling": 40 ** 2}
    assert sizing.capacitors["C1"].units == 32


def test_1k_q8_sized_within_budget(capsys):
    sizing = biquad.draw(target.load(BUDGET_CASE), unity=UNITY, cells=CELLS)
    # 72 units each in 12 x 12 with a ring of 52, against 330 each at the targets' R8
    assert sizing.capacitors["C1"].units == sizing.capacitors["C2"].units == 72
    assert biquad.capacitor_grid(72) == (12, 12)
    side = sizing.capacitors["Cx"].width / 1e-6
    total = (144 + 52) * 400 + 3 * 35 ** 2 + 40 ** 2 + side ** 2
    assert um2(sum(biquad.plates(sizing).values())) == pytest.approx(total)
    assert total <= 87400
    unit = devices.cmim_capacitance(20e-6, 20e-6)
    assert sizing.resistors["R8"].at("tt") == pytest.approx(1 / (2 * math.pi * 1e3 * 72 * unit), rel=2e-3)
    lines = biquad.plates_report(sizing)
    assert lines[-1].split() == ["total", f"{total:.0f},", "set", "87400,", "MIM.gR", "174800"]


def test_budget_just_met_keeps_count():
    goal = target.load(BUDGET_CASE)
    total = sum(biquad.plates(biquad.draw(goal, unity=UNITY, cells=CELLS)).values())
    sizing = biquad.draw(goal, PassiveTargets(mim_budget=total), UNITY, CELLS)
    assert sizing.capacitors["C1"].units == 72


def test_budget_just_missed_takes_next_square_grid():
    goal = target.load(BUDGET_CASE)
    total = sum(biquad.plates(biquad.draw(goal, unity=UNITY, cells=CELLS)).values())
    sizing = biquad.draw(goal, PassiveTargets(mim_budget=total - 1e-12, body_term_pct=10.0), UNITY, CELLS)
    # 70 and 68 give grids of 7 x 20 and 17 x 8
    assert sizing.capacitors["C1"].units == 66
    assert sum(biquad.plates(sizing).values()) <= total - 1e-12


def test_design_count_kept_under_budget(design):
    sizing = biquad.draw(design, cells=CELLS)
    assert sizing.capacitors["C1"].units == 32
    assert um2(sum(biquad.plates(sizing).values())) < 87400


def test_body_term_just_inside_set():
    goal = target.load(BUDGET_CASE)
    term = biquad.body_term_pct(biquad.draw(goal, unity=UNITY, cells=CELLS))
    assert 4 < term < 5
    biquad.draw(goal, PassiveTargets(body_term_pct=term + 0.01), UNITY, CELLS)
    with pytest.raises(PassiveError, match=rf"R8 of 3.66 MOhm, whose body capacitance moves Q by \+{term:.2f} %"):
        biquad.draw(goal, PassiveTargets(body_term_pct=term - 0.01), UNITY, CELLS)


def test_body_term_not_bound_at_targets_r8(design):
    # the bound holds for a raised R8 only
    biquad.draw(design, PassiveTargets(body_term_pct=0.5), UNITY, CELLS)


def test_past_budget_refused():
    with pytest.raises(PassiveError, match=r"f0 = 800 Hz at Q = 8 keeps the MIM plates within the 87400 um\^2 set "
                                           r"only with C1 and C2 of 72 units and R8 of 4.58 MOhm"):
        biquad.draw(target.load(CASES / "target_bandpass_800_q8.toml"), unity=UNITY, cells=CELLS)


def test_cells_alone_past_budget_refused(design):
    with pytest.raises(PassiveError, match="not even four units each of C1 and C2"):
        biquad.draw(design, unity=UNITY, cells={"bias decoupling": 87400e-12})


@pytest.mark.parametrize("cells", [{"bias decoupling": -1e-9}, {"bias decoupling": "40"},
                                   {"bias decoupling": math.nan}])
def test_garbled_cells_refused(design, cells):
    with pytest.raises(PassiveError, match="bias decoupling"):
        biquad.draw(design, unity=UNITY, cells=cells)


def test_plates_grown_past_budget_refused(design):
    sizing = biquad.draw(design, cells=CELLS)
    total = sum(biquad.plates(sizing).values())
    sizing.targets = PassiveTargets(mim_budget=total)
    biquad.check_plates(sizing)
    sizing.capacitors["Cx"].width += 0.05e-6
    with pytest.raises(PassiveError, match=r"the MIM plates take \d+ um\^2, above the \d+ um\^2 set"):
        biquad.check_plates(sizing)


def test_size_refuses_past_budget_before_bias(tmp_path, monkeypatch, capsys):
    from lepsizer import bias
    monkeypatch.setattr(bias, "size_bias", lambda *arguments, **options: pytest.fail("bias sized"))
    output = tmp_path / "sizing.json"
    assert cli.main(["size", str(CASES / "target_bandpass_800_q8.toml"), "--output", str(output)]) == 1
    assert "past the 5 % set" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# resistor noise

def noise_deck(sizing, output):
    values = {name: element.at("tt") for name, element in sizing.elements().items()}
    lines = ["* resistor noise of the biquad with ideal op-amps", "Vin in 0 dc 0 ac 1",
             f"R1 in p0 {values['R1']:.9g}", f"R2 bp p0 {values['R2']:.9g}",
             f"R3 lp n0 {values['R3']:.9g}", f"R hp n0 {values['R']:.9g}", "E0 hp 0 p0 n0 1e6",
             f"R8 hp n1 {values['R8']:.9g}", f"C1 n1 bp {values['C1']:.9g}", "E1 bp 0 0 n1 1e6",
             f"R9 bp n2 {values['R9']:.9g}", f"C2 n2 lp {values['C2']:.9g}", "E2 lp 0 0 n2 1e6",
             ".control", "set num_threads=1", f"noise v({output}) vin dec 400 1 100meg",
             "let total = onoise_total", 'echo "total = $&total"', ".endc", ".end"]
    return spice.Deck(f"noise_{output}", "\n".join(lines) + "\n", measures=("total",))


@pytest.mark.parametrize("case", [DESIGN, BUDGET_CASE])
def test_noise_against_ngspice(tmp_path, case):
    sizing = biquad.draw(target.load(case), unity=UNITY, cells=CELLS)
    hand = biquad.noise(sizing)
    results = spice.run_all([noise_deck(sizing, output) for output in ("bp", "lp")], 2, root=tmp_path)
    for output, result in zip(("bp", "lp"), results):
        assert result.measures["total"] ** 2 == pytest.approx(hand[output], rel=5e-3)


def test_noise_by_hand(design):
    sizing = biquad.draw(design)
    values = {name: element.at("tt") for name, element in sizing.elements().items()}
    kT = 1.380649e-23 * 300.15
    # R8 alone gives kT Q / C1 when R8 C1 w0 = 1
    integrators = kT * 5 * (1 / values["C1"] + 1 / values["C2"])
    assert biquad.noise(sizing)["integrators"] == pytest.approx(integrators, rel=2e-3)


def test_f0_just_inside_opamp_unity():
    biquad.draw(section(f0=79.9e3), unity=UNITY)


@pytest.mark.parametrize("f0", [80.1e3, 200e3])
def test_f0_near_opamp_unity_fails(f0):
    with pytest.raises(PassiveError, match="within 100 times of the op-amps' 8 MHz"):
        biquad.draw(section(f0=f0), unity=UNITY)


def test_r8_below_heads_fails():
    with pytest.raises(PassiveError, match="needs R8 below the heads of its units"):
        biquad.draw(section(f0=100e6))


# pre-distortion limit

def compensated(design, responses, limit=PassiveTargets().predistortion_pct):
    sizing = biquad.draw(design, PassiveTargets(predistortion_pct=limit))
    sizing.responses = responses
    biquad.compensate(sizing)
    return sizing


def lagging(corner, imaginary):
    """Typical 1/A of all op-amps at tt, and another lag at one corner."""
    return {"tt": {opamp: list(TYPICAL) for opamp in biquad.OPAMPS},
            corner: {opamp: [TYPICAL[0], imaginary] for opamp in biquad.OPAMPS}}


def tt_error(sizing):
    return biquad.predict(sizing, "tt")["bp_gain_error_pct"]


# the centring wanted is about 0.31 % with these lags
@pytest.mark.parametrize("corner, imaginary, edge", [("ss_cold", 1.016e-3, 0.3), ("ff_hot", 1.108e-3, -0.3)])
def test_predistortion_just_past_limit_clipped(design, corner, imaginary, edge):
    free = compensated(design, lagging(corner, imaginary), limit=10.0)
    assert 1 < free.predistortion_pct / edge < 1.1

    sizing = compensated(design, lagging(corner, imaginary))
    assert sizing.predistortion_pct == edge
    assert tt_error(sizing) == pytest.approx(edge, abs=0.01)


# the centring wanted is about 0.29 % with these lags
@pytest.mark.parametrize("corner, imaginary, sign", [("ss_cold", 1.040e-3, 1), ("ff_hot", 1.091e-3, -1)])
def test_predistortion_just_inside_limit_kept(design, corner, imaginary, sign):
    sizing = compensated(design, lagging(corner, imaginary))
    assert 0.28 < sign * sizing.predistortion_pct < 0.3
    assert tt_error(sizing) == pytest.approx(sizing.predistortion_pct, abs=0.01)


def test_predistortion_same_in_both_orders(design):
    slow, fast = lagging("ss_cold", 1.03e-3), lagging("ff_hot", 1.1e-3)
    forward = compensated(design, {**slow, **fast})
    backward = compensated(design, {"ff_hot": fast["ff_hot"], "ss_cold": slow["ss_cold"], "tt": slow["tt"]})
    assert backward.predistortion_pct == pytest.approx(forward.predistortion_pct, abs=1e-3)

    # the slow and fast corners end equally far either side of zero
    errors = [figures["bp_gain_error_pct"] for figures in forward.corners.values()]
    assert max(errors) == pytest.approx(-min(errors), abs=0.01)


@pytest.mark.parametrize("corner, opamp, response", [
    ("tt", "A0", [-5e-5, 1.1e-3]),
    ("tt", "A0", [5e-5, -1.1e-3]),
    ("tt", "A0", [5e-5, math.nan]),
    ("tt", "A1", [5e-5, -1.1e-3]),
    ("ss_cold", "A0", [-5e-5, 1.1e-3]),
    ("ss_cold", "A2", [5e-5, -1.1e-3]),
    ("ss_cold", "A1", [math.nan, 1.1e-3]),
])
def test_response_without_gain_or_lag_fails(design, corner, opamp, response):
    responses = lagging("ss_cold", 1.1e-3)
    responses[corner][opamp] = response
    with pytest.raises(PassiveError, match=f"{opamp} at {corner}: .* has no positive gain and lag"):
        compensated(design, responses)


@pytest.mark.parametrize("real, refused", [(-1.09e-5, False), (-1.11e-5, True), (0.0, False)])
def test_real_part_just_below_zero(design, real, refused):
    # K taken as infinite down to -1% of the imaginary part of 1/A
    responses = lagging("ss_cold", 1.1e-3)
    responses["ss_cold"]["A1"] = [real, 1.1e-3]
    if refused:
        with pytest.raises(PassiveError, match="A1 at ss_cold: .* has no positive gain and lag"):
            compensated(design, responses)
        return
    sizing = compensated(design, responses)
    assert biquad.model_values(sizing, "ss_cold", responses["ss_cold"])["K1"] == math.inf


# mismatch of R2/R1

def test_ratio_sigma_by_hand(sizing):
    length = sizing.resistors["R1"].length
    unit = devices.rppd_mismatch(1e-6, length)
    expected = math.sqrt(unit ** 2 / 2 + unit ** 2 / 18)
    # 0.128 % a unit of 1 um by 194 um
    assert unit == pytest.approx(0.1284, abs=0.0005)
    assert biquad.ratio_sigma_pct(sizing) == pytest.approx(expected, rel=1e-9)


def test_ratio_sigma_takes_each_length(sizing):
    sizing.resistors["R2"].length *= 2
    first = devices.rppd_mismatch(1e-6, sizing.resistors["R1"].length) / math.sqrt(2)
    second = devices.rppd_mismatch(1e-6, sizing.resistors["R2"].length) / math.sqrt(18)
    assert biquad.ratio_sigma_pct(sizing) == pytest.approx(math.hypot(first, second), rel=1e-9)


# instances and device lines

def test_instance_names(sizing):
    names = set(biquad.instances(sizing))
    assert {"R1[1:2]", "R2[1:18]", "R[1:4]", "R8[1:16]", "C1[1:32]", "C2[1:32]", "RZ1", "RZ2", "CX"} <= names
    assert {"RD1[1:2]", "RD3[1:2]", "RD8[1:2]", "RDZ[1:2]", "CD[1:36]"} <= names
    assert len(names) == len(biquad.RESISTORS) + len(biquad.CAPACITORS) + len(biquad.DUMMIES)


def test_instance_attributes(sizing):
    found = biquad.instances(sizing)
    assert found["C1[1:32]"] == {"w": "20e-6", "l": "20e-6"}
    assert found["R1[1:2]"]["w"] == "1e-6"


def device_words(sizing, prefix):
    return [line.split() for line in biquad.device_lines(sizing) if line.startswith(prefix)]


def test_r1_chain_nets(sizing):
    assert [words[:3] for words in device_words(sizing, "XR1[")] == [["XR1[1]", "IN", "r1_1"], ["XR1[2]", "r1_1", "p0"]]


def test_r2_chain_ends(sizing):
    chain = device_words(sizing, "XR2[")
    assert len(chain) == 18
    assert (chain[0][1], chain[-1][2]) == ("BP", "p0")
    assert all(before[2] == after[1] for before, after in zip(chain, chain[1:]))


def test_c1_units_in_parallel(sizing):
    units = device_words(sizing, "XC1[")
    assert len(units) == 32
    assert {tuple(words[1:4]) for words in units} == {("m1", "BP", "cap_cmim")}


def test_lead_elements_single(sizing):
    assert device_words(sizing, "XRZ1 ")[0][:5] == ["XRZ1", "n1", "m1", "VSS", "rppd"]
    assert device_words(sizing, "XCX ")[0][:4] == ["XCX", "n0", "LP", "cap_cmim"]


def test_one_line_a_unit(sizing):
    units = sum(element.units for element in sizing.elements().values())
    dummies = sum(count for _, count in biquad.dummies(sizing.elements()).values())
    assert (units, dummies) == (127, 44)
    assert len(biquad.device_lines(sizing)) == units + dummies


def test_dummies_on_vss(sizing):
    lines = [line.split() for line in biquad.device_lines(sizing) if line.startswith(("XRD", "XCD"))]
    assert len(lines) == 44
    assert all(words[1] == words[2] == "VSS" for words in lines)
    assert {tuple(words[5:7]) for words in lines if words[0].startswith("XRD8")} == {("w=0.5e-6", "l=101.21e-6")}


# capacitor grid

@pytest.mark.parametrize("units, grid", [(32, (8, 8)), (8, (4, 4)), (6, (3, 4)), (2, (1, 4)), (18, (9, 4))])
def test_capacitor_grid(units, grid):
    rows, columns = biquad.capacitor_grid(units)
    assert (rows, columns) == grid
    assert rows * columns == 2 * units and columns % 4 == 0


@pytest.mark.parametrize("units", [3, 1, 5])
def test_capacitor_grid_refused(units):
    with pytest.raises(PassiveError, match="no grid"):
        biquad.capacitor_grid(units)


# refusals of lepsizer size

@pytest.mark.parametrize("case, words", [
    ("target_garbled", "not TOML"),
    ("target_biquad_nokit", "the target is for kit 'nokit'"),
    ("target_biquad_low_q", "q = 0.4 gives real poles"),
    ("target_biquad_bandpass_5", "asks -5; the topology cannot realise it"),
    ("target_biquad_high_f0", "f0 = 200000 Hz is within 100 times of the op-amps' 8 MHz"),
])
def test_size_refuses_target_before_opamp(tmp_path, monkeypatch, capsys, case, words):
    monkeypatch.setattr(size, "size_opamp", lambda *arguments, **options: pytest.fail("op-amp sized"))
    output = tmp_path / "sizing.json"
    assert cli.main(["size", str(CASES / f"{case}.toml"), "--output", str(output)]) == 1
    assert words in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# wiring of an extracted biquad

def extracted(**changes):
    from lepsizer.coupling import Couplings
    values = dict(hp_n1_ff=0.7, bp_n2_ff=3.0, lp_n1_ff=0.9, wiring_n0_ff=155.0, wiring_p0_ff=145.0,
                  wiring_n1_ff=325.0, wiring_n2_ff=363.0, bp_n1_ff=92.0, lp_n2_ff=91.5, lp_n0_ff=4.5,
                  hp_n0_ff=18.5, hp_n2_ff=13.5, n0_n1_ff=1.5, n0_n2_ff=2.5, wiring_r8_ff=12.0, wiring_r9_ff=11.0)
    return Couplings(**dict(values, **changes))


def test_wiring_elements_by_hand():
    found = {name: value * 1e15 for name, value in biquad.wiring(extracted()).items()}
    expected = {"Chn1": 0.7, "Cbn2": 3.0, "Cln1": 0.9, "Chn0": 18.5, "Chn2": 13.5, "Cn0n1": 1.5, "Cn0n2": 2.5,
                "C1": 92.0, "C2": 91.5, "Cx": 4.5, "Cp8": 12.0, "Cp9": 11.0, "Cgp": 145.0,
                "Cg0": 155.0 - 4.5 - 18.5 - 1.5 - 2.5, "Cg1": 325.0 - 0.7 - 0.9 - 92.0 - 1.5,
                "Cg2": 363.0 - 3.0 - 91.5 - 13.5 - 2.5}
    assert found == pytest.approx(expected)


def test_wiring_short_of_its_parts_fails():
    with pytest.raises(PassiveError, match="negative"):
        biquad.wiring(extracted(wiring_n2_ff=90.0))


def test_wiring_adds_to_drawn_elements(sizing):
    base = biquad.model_values(sizing, "tt", None)
    sizing.couplings = biquad.wiring(extracted())
    wired = biquad.model_values(sizing, "tt", None)
    assert wired["C1"] - base["C1"] == pytest.approx(92.0e-15)
    assert wired["Cp8"] - base["Cp8"] == pytest.approx(12.0e-15)
    assert wired["Cg1"] == pytest.approx((325.0 - 0.7 - 0.9 - 92.0 - 1.5) * 1e-15)
    assert wired["Chn2"] == pytest.approx(13.5e-15)


def test_unknown_coupling_fails(sizing):
    sizing.couplings = {"Cq7": 1e-15}
    with pytest.raises(PassiveError, match="Cq7 is not a coupling"):
        biquad.model_values(sizing, "tt", None)


def test_signed_off_values():
    found = biquad.signed_off(CASES / "biquad_values.csv")
    assert set(found) == set(biquad.CORNERS)
    assert found["ss_hot_fast_rc"] == {"q": 5.00874, "bp_gain_error_pct": 0.355111, "f0_error_pct": 20.1662}


@pytest.mark.parametrize("old, new, says", [
    ("bp_gain,ff_hot,0.277711", "bp_gain,ff_hot,0.27x7711", "cannot read the value of bp_gain at ff_hot"),
    ("q,ss_cold,4.99034,,layout\n", "", "lacks the biquad rows at ss_cold"),
])
def test_signed_off_garbled_fails(tmp_path, old, new, says):
    text = (CASES / "biquad_values.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(PassiveError, match=says):
        biquad.signed_off(path)


def test_signed_off_missing_fails(tmp_path):
    with pytest.raises(PassiveError, match="not found"):
        biquad.signed_off(tmp_path / "values.csv")
