import math
from pathlib import Path

import pytest

from lepsizer import biquad, netlist, target, trim

ROOT = Path(__file__).resolve().parents[1]
TARGET = ROOT / "targets" / "bandpass_10k_q5.toml"
# Ron times width of the gates at tt, from lepsizer.switch
RON_WIDTH = 2.777e-3


def plain_sizing():
    sizing = biquad.PassiveSizing(target.load(TARGET), biquad.PassiveTargets())
    sizing.resistors["R8"] = biquad.Resistor("R8", "integrator", 16, 0.5e-6, 101.21e-6, "HP", "n1")
    sizing.resistors["Rz1"] = biquad.Resistor("Rz1", "lead", 1, 2e-6, 15.56e-6, "n1", "m1")
    return sizing


# Codes and range

@pytest.mark.parametrize("code", [0, 127])
def test_codes_at_the_ends_are_taken(code):
    assert trim.check_code(code) == code


@pytest.mark.parametrize("code", [-1, 128, 1.0, True, "7"])
def test_codes_outside_the_range_fail(code):
    with pytest.raises(trim.TrimError):
        trim.check_code(code)


def test_closed_reads_the_bits():
    assert [trim.closed(0b1000101, bit) for bit in range(7)] == [True, False, True, False, False, False, True]


def test_segments_span_the_range_in_steps_under_the_limit():
    sizing = plain_sizing()
    design = trim.size_trim(sizing, RON_WIDTH)
    low, high, least, largest = trim.check_range(design, sizing.resistors["R8"].at("tt"))
    assert low < 0.81 and high > 1.24
    assert 0 < least < largest < 0.5
    assert [segment.units for segment in design.segments] == [1, 1, 1, 1, 1, 2, 4]


def test_gates_share_their_segments_alike():
    design = trim.size_trim(plain_sizing(), RON_WIDTH)
    shares = [RON_WIDTH / segment.switch_width / segment.at("typ", 27.0) for segment in design.segments]
    assert max(shares) == pytest.approx(min(shares), rel=0.03)
    assert shares[0] == pytest.approx(design.targets.switch_share, rel=0.03)


def test_a_step_just_past_the_limit_fails():
    sizing = plain_sizing()
    largest = trim.check_range(trim.size_trim(sizing, RON_WIDTH), sizing.resistors["R8"].at("tt"))[3]
    trim.size_trim(plain_sizing(), RON_WIDTH, trim.TrimTargets(step_pct=largest + 0.002))
    with pytest.raises(trim.TrimError, match="steps"):
        trim.size_trim(plain_sizing(), RON_WIDTH, trim.TrimTargets(step_pct=largest - 0.002))


@pytest.mark.parametrize("high, fails", [(1.257, False), (1.259, True)])
def test_span_just_inside_and_just_past_the_target(high, fails):
    sizing = plain_sizing()
    design = trim.size_trim(sizing, RON_WIDTH)
    assert trim.check_range(design, sizing.resistors["R8"].at("tt"))[1] == pytest.approx(1.2577, abs=5e-4)
    design.targets = trim.TrimTargets(high=high)
    if fails:
        with pytest.raises(trim.TrimError, match="spans"):
            trim.check_range(design, sizing.resistors["R8"].at("tt"))
    else:
        trim.check_range(design, sizing.resistors["R8"].at("tt"))


def test_a_range_the_segments_cannot_span_fails():
    with pytest.raises(trim.TrimError):
        trim.fixed_units(trim.TrimTargets(switch_share=0.7))


# Search

@pytest.mark.parametrize("below, above, expected", [(-0.30, 0.10, 1), (-0.10, 0.30, 0), (-0.2, 0.2, 0)])
def test_nearer_code_in_both_orders(below, above, expected):
    assert trim.nearer(40, below, above, 0.0) == 40 + expected


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.1"])
def test_nearer_refuses_a_garbled_figure(value):
    with pytest.raises(trim.TrimError):
        trim.nearer(40, -0.1, value, 0.0)


def ladder(steps):
    """f0 error at every code from a list of steps, starting at -20 %."""
    errors = [-20.0]
    for k in range(trim.CODES - 1):
        errors.append(errors[-1] + steps[k % len(steps)])
    return errors


@pytest.mark.parametrize("steps", [(0.30, 0.45), (0.45, 0.30)])
def test_search_takes_the_nearer_of_unequal_neighbours(steps):
    errors = ladder(steps)
    for aim in (0.0, 0.5, 3.1):
        code = trim.search(lambda c: errors[c], aim)
        best = min(range(trim.CODES), key=lambda c: (abs(errors[c] - aim), c))
        assert code == best


def test_search_stays_at_the_ends():
    errors = ladder((0.35,))
    assert trim.search(lambda c: errors[c], -40.0) == 0
    assert trim.search(lambda c: errors[c], 40.0) == trim.CODES - 1


def test_search_refuses_a_missing_figure():
    with pytest.raises(trim.TrimError):
        trim.search(lambda c: None)
    with pytest.raises(trim.TrimError):
        trim.search(lambda c: math.nan)


GOOD = """code = 71
f0_error_pct = 0.012
q = 5.0012
bp_gain_error_pct = 0.021
f0_held_error_pct = 1.84
"""


def test_search_figures_are_read():
    found = trim.read_search(GOOD)
    assert found["code"] == 71 and found["f0_held_error_pct"] == 1.84


@pytest.mark.parametrize("text", [GOOD.replace("f0_held_error_pct = 1.84\n", ""), GOOD.replace("5.0012", "five"),
                                  GOOD.replace("code = 71", "code = 128"), GOOD.replace("code = 71", "code = 7.5"),
                                  GOOD.replace("0.021", "nan"), ""])
def test_search_figures_missing_or_garbled_fail(text):
    with pytest.raises(trim.TrimError):
        trim.read_search(text)


def test_netlist_without_the_trim_cell_fails(tmp_path):
    path = tmp_path / "biquad.spice"
    path.write_text(".subckt biquad VDD VSS IN HP BP LP\nXRZ1 n1 m1 VSS rppd w=2e-6 l=1e-6\n.ends\n")
    with pytest.raises(trim.TrimError):
        trim.from_netlist(path, target.load(TARGET))


def test_trim_cells_on_swapped_integrators_fail(tmp_path, trimmed):
    _, _, _, path, _, _ = trimmed
    text = path.read_text().replace("xT1 VDD VSS HP n1 m1", "xT1 VDD VSS HP n2 m1")
    assert text != path.read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text)
    with pytest.raises(trim.TrimError, match="places trim cells"):
        trim.from_netlist(swapped, target.load(TARGET))


def test_cell_nets_differ_from_the_code_pins_in_any_case():
    """ngspice reads node names without case, so a segment node named t0 would join pin T0."""
    design = trim.size_trim(plain_sizing(), RON_WIDTH)
    nets = set()
    for line in trim.cell_lines(design)[1:-1]:
        words = line.split()
        if words[0].startswith("X"):
            model = next(index for index, word in enumerate(words) if word in ("rppd", "sg13_hv_nmos", "sg13_hv_pmos"))
            nets.update(words[1:model])
    pins = {pin.lower() for pin in trim.PINS}
    assert {net for net in nets if net.lower() in pins} <= set(trim.PINS)


def test_nominal_code_holds_the_untrimmed_resistance():
    sizing = plain_sizing()
    design = trim.size_trim(sizing, RON_WIDTH)
    untrimmed = sizing.resistors["R8"].at("tt")
    nearest = min(range(trim.CODES), key=lambda code: abs(trim.integrator_resistance(design, code) - untrimmed))
    assert nearest == trim.NOMINAL_CODE


@pytest.mark.parametrize("name", ["biquad_ac", "biquad_op", "biquad_swing", "biquad_psrr"])
def test_untrimmed_benches_hold_the_nominal_code(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    lines = [line for line in text.splitlines() if line.startswith("X1 ")]
    assert lines == [f"X1 vdd 0 in hp bp lp {biquad.code_nets(trim.NOMINAL_CODE)} biquad"]


def test_trim_entry_missing_a_case_fails():
    with pytest.raises(trim.TrimError):
        trim.from_record({"design": {}})


# Against ngspice

@pytest.fixture(scope="module")
def trimmed(tmp_path_factory):
    root = tmp_path_factory.mktemp("trim")
    path = netlist.build(ROOT / "xschem" / "biquad.sch", root / "biquad.spice")
    sizing, design = trim.from_netlist(path, target.load(TARGET))
    sizing.responses = biquad.simulate_responses(sizing, [], root / "responses", workers=2, extracted=path,
                                                 code=trim.NOMINAL_CODE)
    gates = trim.gate_figures(design, trim.CASES, 2, root / "runs")
    prediction = trim.predict(sizing, design, sizing.responses, gates, sweep=False)
    return sizing, design, gates, path, root, prediction


def test_model_against_ngspice_at_eight_codes(trimmed):
    sizing, design, gates, path, root, _ = trimmed
    rows = trim.simulate_codes(trim.EIGHT_CODES, path, "tt", workers=2, root=root / "eight")
    errors = [row["f0_error_pct"] for row in rows]
    assert errors == sorted(errors) and errors[0] < -18 and errors[-1] > 22
    for row in rows:
        predicted = trim.analyse(sizing, design, row["code"], "tt", sizing.responses["tt"], gates["tt"])
        assert predicted["q"] == pytest.approx(row["q"], rel=1e-3)
        assert predicted["bp_gain_error_pct"] == pytest.approx(row["bp_gain_error_pct"], abs=0.1)
        assert predicted["f0_error_pct"] == pytest.approx(row["f0_error_pct"], abs=0.02)


def test_search_bench_finds_the_predicted_code_at_tt(trimmed):
    _, _, _, path, root, prediction = trimmed
    found = trim.run_search(path, ("tt",), workers=1, root=root / "search")["tt"]
    assert abs(found["code"] - prediction.corners["tt"]["code"]) <= 1
    assert abs(found["f0_error_pct"]) < 0.5
    assert abs(found["f0_held_error_pct"] - 0.5) < 0.5


@pytest.mark.parametrize("text", [None, "{", '{"biquad": {"responses": {}}}'])
def test_trim_command_without_a_readable_sizing_fails(tmp_path, capsys, text):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    assert trim.main(["--sizing", str(path)]) == 1
    assert "lepsizer trim:" in capsys.readouterr().err


def test_drawn_cell_matches_the_generated_one(trimmed):
    _, design, _, path, _, _ = trimmed
    assert trim.same_cell(path, design) == []


def test_same_devices_names_a_moved_gate(tmp_path, trimmed):
    _, design, _, path, _, _ = trimmed
    text = path.read_text()
    moved = tmp_path / "moved.spice"
    moved.write_text(text.replace("XMN1 tap1 T1 tap0", "XMN1 tap1 T0 tap0"))
    assert text != moved.read_text()
    assert trim.same_cell(moved, design) == ["XMN1 differs"]
