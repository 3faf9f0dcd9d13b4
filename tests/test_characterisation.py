"""The characterisation benches on the schematic at tt against hand calculations and a finer step."""

import math
import re
from pathlib import Path

import pytest

from lepsizer import bench, bias, biquad, devices, netlist, spice, swing, target

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
WORKERS = 2


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return netlist.build(ROOT / "xschem" / "biquad.sch", tmp_path_factory.mktemp("netlist") / "biquad.spice")


@pytest.fixture(scope="module")
def runs(schematic, tmp_path_factory):
    root = tmp_path_factory.mktemp("characterisation")
    # the same swing bench with four times as many points a period
    text = (BENCHES / "biquad_swing.sp").read_text()
    assert text.count(".param points=128\n") == 1
    finer = root / "biquad_swing_finer.sp"
    finer.write_text(text.replace(".param points=128\n", ".param points=512\n"))
    # sign-off's tolerance; the default one stops the transient of the trimmed biquad on a timestep too small
    options = "reltol=1e-5"
    decks = [bench.deck("swing", BENCHES / "biquad_swing.sp", schematic, ("noise_bp_uv", "noise_lp_uv"),
                        options=options),
             bench.deck("swing_finer", finer, schematic, ("noise_bp_uv",), options=options),
             bench.deck("psrr", BENCHES / "biquad_psrr.sp", schematic, ("psrr_bp_db", "psrr_lp_db", "lp_gain_error_pct"),
                        options=options)]
    results = spice.run_all(decks, WORKERS, root, fallback=True)
    return {deck.name: result for deck, result in zip(decks, results)}


def swing_figures(result):
    lines = swing.measure(result.deck.parent, result.deck.with_suffix(".log"))
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_noise_against_hand(runs):
    # kT/C of the integrators and 4kTR of the summer and input resistors, and the VCM divider's 4kTR
    # through 1 - H; the op-amps' own noise is left out, so the bench lies above
    sizing = biquad.draw(target.load(ROOT / "targets" / "bandpass_10k_q5.toml"))
    resistors = biquad.noise(sizing)
    divider = biquad.vcm_noise(sizing, bias.BiasTargets().divider / 2, devices.cmim_capacitance(40e-6, 40e-6))
    measures = runs["swing"].measures
    for output in ("bp", "lp"):
        hand = math.sqrt(resistors[output] + divider[output]) * 1e6
        print(f"noise {output}: hand {hand:.2f} uV, ngspice {measures[f'noise_{output}_uv']:.2f} uV")
        assert measures[f"noise_{output}_uv"] == pytest.approx(hand, rel=0.25)
        assert measures[f"noise_{output}_uv"] > hand


def test_swing_against_a_step_four_times_smaller(runs):
    coarse, fine = swing_figures(runs["swing"]), swing_figures(runs["swing_finer"])
    print(f"1% THD amplitude: {coarse['bp_amplitude_v']:.4f} V, with a step four times smaller {fine['bp_amplitude_v']:.4f} V")
    assert coarse["bp_amplitude_v"] == pytest.approx(fine["bp_amplitude_v"], rel=0.1)


def test_psrr_of_the_divider_fed_vcm(runs):
    # VCM = VDD/2 and the input held: each output moves by (1 - H)/2 of VDD, H = -9 at the centre and 1.8 at DC
    measures = runs["psrr"].measures
    assert measures["psrr_bp_db"] == pytest.approx(-20 * math.log10(0.5 * 10), abs=0.3)
    assert measures["psrr_lp_db"] == pytest.approx(-20 * math.log10(0.5 * 0.8), abs=0.2)
    assert abs(measures["lp_gain_error_pct"]) < 0.1
