import math
import re
from pathlib import Path

import pytest

from lepsizer import bias, devices, size, spice
from lepsizer.bias import BiasError, BiasTargets

ROOT = Path(__file__).parent.parent
UNIT_WIDTH, LENGTH, RATIO = 296e-6, 8e-6, 4


@pytest.fixture(scope="module")
def opamp():
    return size.size_opamp()


@pytest.fixture(scope="module")
def nmos():
    return bias.table_at("sg13_hv_nmos", "tt", 27)


def core_current(table, resistance):
    return bias.core_current(table, UNIT_WIDTH, LENGTH, RATIO, resistance, 27)


# spread and sigma over mean

def test_spread_by_hand():
    assert bias.spread({"tt": 5.0, "ss_cold": 4.0, "ff_hot": 6.0}) == pytest.approx(40.0)


def test_spread_same_in_both_orders():
    assert bias.spread({"tt": 5.0, "ss_cold": 4.0}) == pytest.approx(bias.spread({"ss_cold": 4.0, "tt": 5.0}))


def test_sigma_over_mean_by_hand():
    # stdev of 4, 5, 6 is 1
    assert bias.sigma_over_mean([4.0, 5.0, 6.0]) == pytest.approx(20.0)
    assert bias.sigma_over_mean([-4.0, -5.0, -6.0]) == pytest.approx(20.0)


def test_fewer_than_two_values_fail():
    with pytest.raises(BiasError, match="two corners"):
        bias.spread({"tt": 5.0})
    with pytest.raises(BiasError, match="two samples"):
        bias.sigma_over_mean([5.0])


# core current

@pytest.mark.parametrize("low, high", [(5e3, 20e3), (20e3, 5e3)])
def test_larger_rb_gives_less_current(nmos, low, high):
    currents = {resistance: core_current(nmos, resistance) for resistance in (low, high)}
    assert currents[max(low, high)] < currents[min(low, high)]


@pytest.mark.parametrize("current", [2e-6, 5e-6, 10e-6])
def test_resistor_for_inverts_core_current(nmos, current):
    resistance = bias.resistor_for(nmos, UNIT_WIDTH, LENGTH, RATIO, current, 27)
    assert core_current(nmos, resistance) == pytest.approx(current, rel=1e-3)


@pytest.mark.parametrize("resistance", [10.0, 1e7])
def test_no_balancing_current(nmos, resistance):
    with pytest.raises(BiasError, match="no core current for RB"):
        core_current(nmos, resistance)


def test_candidate_carries_branch_at_tt(opamp, nmos):
    targets = BiasTargets()
    pmos = bias.table_at("sg13_hv_pmos", "tt", 27)
    core = bias.candidate(10.0, LENGTH, LENGTH, targets, opamp, nmos, pmos)
    # unit length rounded to 0.01 um
    assert core.corners["tt"]["branch_ua"] == pytest.approx(targets.branch / 1e-6, rel=1e-3)


def test_mirror_beyond_the_tables_scales_with_length(opamp, nmos):
    # 16 um is past the tables' 8 um: twice the width of 8 um at the same gm/ID, within the rounding of both
    targets = BiasTargets()
    pmos = bias.table_at("sg13_hv_pmos", "tt", 27)
    short = bias.candidate(10.0, LENGTH, 8e-6, targets, opamp, nmos, pmos)
    long = bias.candidate(10.0, LENGTH, 16e-6, targets, opamp, nmos, pmos)
    assert long.mirror_width == pytest.approx(2 * short.mirror_width, abs=2 * targets.mirror_fingers * 0.5e-6)


@pytest.mark.parametrize("branch", [0.0, -5e-6])
def test_branch_not_positive(opamp, monkeypatch, branch):
    monkeypatch.setattr(spice, "run_all", lambda *arguments, **options: pytest.fail("simulated"))
    with pytest.raises(BiasError, match="branch current must be positive"):
        bias.size_bias(BiasTargets(branch=branch), opamp=opamp)


# rppd numbers of the kit

def test_rppd_mismatch_by_hand():
    # smm_rsh 1.5 %, smm_w and smm_l 0.01 um; width 4 um plus 0.006 + 0.006 um
    side, run = 4.012, 144.0
    sheet = 1.5 / math.sqrt(side * run)
    across = 100 * 0.01 / (side * math.sqrt(run))
    along = 100 * 0.01 / (run * math.sqrt(side))
    expected = math.sqrt(sheet ** 2 + across ** 2 + along ** 2)
    assert expected == pytest.approx(0.066, abs=0.0005)
    assert devices.rppd_mismatch(4e-6, 144e-6) == pytest.approx(expected, rel=1e-6)


def test_rppd_mismatch_without_width():
    with pytest.raises(devices.DeviceError, match="must be positive"):
        devices.rppd_mismatch(0, 1e-6)


def test_rppd_temperature_factor():
    assert devices.rppd_temperature_factor(125) == pytest.approx(1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2)
    assert devices.rppd_temperature_factor(27) == 1


# instances for annotate

def hand_sizing(targets):
    core = bias.Core(level=10.0, length=LENGTH, mirror_length=8e-6, unit_width=UNIT_WIDTH,
                     mirror_width=22e-6, rb_length=targets.rb_units * 34.9e-6, ratio=targets.ratio)
    return bias.BiasSizing(core, [core], targets, opamp=None, divider_length=122.8e-6)


def schematic_names():
    text = (ROOT / "xschem" / "bias.sch").read_text()
    return set(re.findall(r"^C \{.*?\{name=([^\s}]+)", text, re.MULTILINE))


def test_instances_name_schematic_instances():
    found = bias.instances(hand_sizing(BiasTargets()))
    assert "RB[1:4]" in found
    assert set(found) <= schematic_names()


def test_other_rb_units_name_no_instance():
    found = bias.instances(hand_sizing(BiasTargets(rb_units=5)))
    assert "RB[1:5]" in found
    assert "RB[1:5]" not in schematic_names()
