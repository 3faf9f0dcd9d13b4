import re
from pathlib import Path

import pytest

from lepsizer import bench, bias, biquad, devices, netlist, size, spice, target

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases"
WORKERS = 3
SWEEP = "ac lin 2001 6k 16k"
FINE_SWEEP = "ac lin 20001 6k 16k"
FIGURES = ("q", "bp_gain_error_pct", "f0_error_pct")
SAMPLES = 40


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return netlist.build(ROOT / "xschem" / "biquad.sch", tmp_path_factory.mktemp("netlist") / "biquad.spice")


# Bench text and netlist counts

def finer(text):
    """biquad_ac with ten times as many points over the same band."""
    if text.count(SWEEP) != 1:
        raise ValueError(f"the bench holds no single '{SWEEP}' line")
    return text.replace(SWEEP, FINE_SWEEP)


def drawn_gain(text):
    found = re.findall(r"^let drawn\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the bench sets drawn {len(found)} times, not once")
    return float(found[0])


def units(circuit, name):
    """Units of one drawn element, netlisted as X<name> or X<name>[k]."""
    pattern = re.compile(rf"X{re.escape(name)}(\[\d+\])?")
    count = sum(1 for device in circuit.devices if pattern.fullmatch(device.name))
    if count == 0:
        raise ValueError(f"{circuit.name} holds no unit of {name}")
    return count


def test_finer_refuses_a_bench_without_the_sweep():
    with pytest.raises(ValueError):
        finer((BENCHES / "biquad_op.sp").read_text())


def test_finer_keeps_the_band():
    text = finer((BENCHES / "biquad_ac.sp").read_text())
    assert FINE_SWEEP in text and SWEEP not in text


@pytest.mark.parametrize("text", ["op\nac lin 1 1k 1k\n", "let drawn = minus9\n", "let drawn = -9\nlet drawn = -8\n"])
def test_drawn_gain_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(ValueError):
        drawn_gain(text)


def test_units_refuses_an_absent_element(schematic):
    circuit = netlist.read(schematic, "biquad")
    assert units(circuit, "R") == 4
    with pytest.raises(ValueError):
        units(circuit, "R7")


# Resolution of biquad_ac

@pytest.fixture(scope="module")
def sweeps(schematic, tmp_path_factory):
    root = tmp_path_factory.mktemp("sweeps")
    fine = root / "biquad_ac_fine.sp"
    fine.write_text(finer((BENCHES / "biquad_ac.sp").read_text()))
    decks = [bench.deck("biquad_ac", BENCHES / "biquad_ac.sp", schematic, FIGURES),
             bench.deck("biquad_ac_fine", fine, schematic, FIGURES)]
    return [result.measures for result in spice.run_all(decks, WORKERS, root=root)]


@pytest.mark.parametrize("figure, tolerance", [("q", 0.005), ("bp_gain_error_pct", 0.02), ("f0_error_pct", 0.02)])
def test_biquad_ac_agrees_with_a_finer_sweep(sweeps, figure, tolerance):
    coarse, fine = sweeps
    assert coarse[figure] == pytest.approx(fine[figure], abs=tolerance)


def test_drawn_gain_of_biquad_ac_is_the_schematic_ratio(schematic):
    circuit = netlist.read(schematic, "biquad")
    drawn = -units(circuit, "R2") / units(circuit, "R1")
    assert drawn_gain((BENCHES / "biquad_ac.sp").read_text()) == drawn


# Mismatch of R2/R1

@pytest.fixture(scope="module")
def ratio_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("ratio")
    sizing = biquad.draw(target.load(ROOT / "targets" / "bandpass_10k_q5.toml"))
    lines = [line for line in biquad.device_lines(sizing) if re.match(r"XR[12](\[\d+\])? ", line)]
    assert len(lines) == sizing.resistors["R1"].units + sizing.resistors["R2"].units
    chains = root / "ratio.spice"
    chains.write_text("\n".join([".subckt ratio IN BP p0 VSS", *lines, ".ends"]) + "\n")

    measures = ("r1_ohm", "r2_ohm", "ratio")
    decks = [bench.deck("biquad_ratio", CASES / "biquad_ratio.sp", chains, measures)]
    decks += [bench.deck(f"biquad_ratio_seed_{seed}", CASES / "biquad_ratio.sp", chains, measures, seed=seed)
              for seed in range(1, SAMPLES + 1)]
    results = spice.run_all(decks, WORKERS, root=root)
    return sizing, results[0].measures, [result.measures for result in results[1:]]


def test_nominal_ratio_is_drawn(ratio_runs):
    sizing, nominal, _ = ratio_runs
    assert nominal["ratio"] == pytest.approx(2 * sizing.target.q - 1, rel=1e-6)


def test_ratio_sigma_as_predicted(ratio_runs):
    sizing, _, draws = ratio_runs
    simulated = bias.sigma_over_mean([draw["r2_ohm"] / draw["r1_ohm"] for draw in draws])
    assert simulated == pytest.approx(biquad.ratio_sigma_pct(sizing), rel=0.35)


# Supply current of biquad_op

@pytest.fixture(scope="module")
def supplies(schematic, tmp_path_factory):
    root = tmp_path_factory.mktemp("supplies")
    branches = tuple(f"i_branch{branch}_ua" for branch in (1, 2, 3))
    decks = [bench.deck("biquad_op", BENCHES / "biquad_op.sp", schematic, ("idd_ua",)),
             bench.deck("bias_dc", BENCHES / "bias_dc.sp", schematic, ("idd_bias_ua", *branches))]
    results = spice.run_all(decks, WORKERS, root=root)
    return results[0].measures | results[1].measures


@pytest.fixture(scope="module")
def opamp():
    return size.size_opamp()


@pytest.mark.xfail(strict=True, reason="biquad_op gives 139.6 uA against 3 x 40 + 29.4 = 149.4 uA, -6.6 %. "
                   "idd_bias_ua already carries the three 5.2 uA branches into the op-amps' bias diodes, "
                   "which supply_ua counts again")
def test_biquad_supply_as_sized(opamp, supplies):
    predicted = 3 * opamp.predicted["supply_ua"] + supplies["idd_bias_ua"]
    assert supplies["idd_ua"] == pytest.approx(predicted, rel=0.05)


def test_biquad_supply_with_each_bias_branch_counted_once(opamp, supplies):
    # an op-amp draws its tail and output stage from VDD, in proportion to its bias branch
    targets = size.Targets()
    ratio = opamp.predicted["supply_ua"] / (targets.bias * 1e6) - 1
    assert ratio == pytest.approx(targets.tail_ratio + targets.output_ratio, rel=1e-9)
    branches = sum(supplies[f"i_branch{branch}_ua"] for branch in (1, 2, 3))
    predicted = supplies["idd_bias_ua"] + ratio * branches
    assert supplies["idd_ua"] == pytest.approx(predicted, rel=0.05)


# Devices against ngspice

@pytest.mark.parametrize("corner, temperature", [("typ", 27), ("wcs", -40)])
def test_cmim_capacitance_agrees_with_ngspice(corner, temperature, tmp_path):
    deck = bench.deck("cmim_ac", CASES / "cmim_ac.sp", [], ("farad",), cap=corner, temperature=temperature)
    simulated = spice.run(deck, root=tmp_path).measures["farad"]
    assert devices.cmim_capacitance(20e-6, 20e-6, corner, temperature) == pytest.approx(simulated, rel=1e-3)


@pytest.mark.parametrize("width, length, count, corner, temperature", [
    (0.5e-6, 101.21e-6, 16, "typ", 27), (0.5e-6, 101.21e-6, 16, "bcs", 125), (2e-6, 15.52e-6, 1, "typ", 27)])
def test_rppd_chain_agrees_with_ngspice(width, length, count, corner, temperature, tmp_path):
    nodes = ["top", *[f"n{index}" for index in range(1, count)], "bottom"]
    lines = [f"XR{index} {nodes[index]} {nodes[index + 1]} bottom rppd w={spice.spice_number(width)} "
             f"l={spice.spice_number(length)} m=1 b=0" for index in range(count)]
    chain = tmp_path / "chain.spice"
    chain.write_text("\n".join([".subckt chain top bottom", *lines, ".ends"]) + "\n")
    deck = bench.deck("rppd_chain_op", CASES / "rppd_chain_op.sp", chain, ("ohm",), res=corner,
                      temperature=temperature)
    simulated = spice.run(deck, root=tmp_path).measures["ohm"]
    assert devices.rppd_chain(width, length, count, corner, temperature) == pytest.approx(simulated, rel=5e-3)


# Missing inputs

def test_missing_bench_fails(schematic, tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.deck("missing", tmp_path / "missing.sp", schematic)


def test_biquad_ac_without_the_biquad_fails(tmp_path):
    deck = bench.deck("biquad_ac", BENCHES / "biquad_ac.sp", CASES / "netlist_good.spice", FIGURES)
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(deck, root=tmp_path)
