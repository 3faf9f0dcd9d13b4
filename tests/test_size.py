import statistics
from pathlib import Path

import pytest

from lepsizer import bench, netlist, size
from lepsizer.gmid import Table

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def sizing():
    return size.size_opamp()


@pytest.fixture(scope="module")
def opamp_netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "opamp.spice"
    return netlist.build(ROOT / "xschem" / "opamp.sch", path)


def test_schematic_holds_sized_values(sizing, opamp_netlist):
    drawn = {device.name: device.params for device in netlist.read(opamp_netlist, "opamp").devices}
    for name, device in sizing.devices.items():
        assert drawn[name]["w"] == pytest.approx(device.width, rel=1e-6), name
        assert drawn[name]["l"] == pytest.approx(device.length, rel=1e-6), name
        assert drawn[name]["ng"] == device.fingers, name
    assert drawn["XC1"]["w"] == pytest.approx(sizing.miller_side, rel=1e-6)
    assert drawn["XR1"]["l"] == pytest.approx(sizing.zero_length, rel=1e-6)


def test_sizing_meets_design_targets(sizing):
    targets = size.Targets()
    assert min(sizing.corners.values()) >= targets.gain_db
    assert sizing.predicted["gbw_mhz"] >= targets.gbw / 1e6
    assert sizing.predicted["phase_margin_deg"] >= targets.phase_margin
    assert 3 * sizing.predicted["offset_sigma_mv"] <= targets.offset_3sigma * 1e3


def test_load_at_the_output_stage_vgs(sizing):
    # the diode load, 2 um long, takes the output stage's VGS, so no systematic offset is left
    pmos = Table.load("sg13_hv_pmos")
    targets = size.Targets()
    load, second = sizing.devices["XM3"], sizing.devices["XM6"]
    assert (load.length, second.length) == (targets.load_length, targets.second_length) == (2e-6, 1e-6)
    branch, output = targets.tail_ratio * targets.bias / 2, targets.output_ratio * targets.bias
    vgs_load = size.point(pmos, load.length, load.width, branch, 0.8)["vgs"]
    vgs_second = size.point(pmos, second.length, second.width, output, 1.6)["vgs"]
    # the load width is rounded to two fingers of 5 um
    assert vgs_load == pytest.approx(vgs_second, abs=0.01)


def test_load_of_the_output_stage_length_is_its_fifth():
    sizing = size.size_opamp(size.Targets(load_length=1e-6))
    assert sizing.devices["XM3"].width == pytest.approx(sizing.devices["XM6"].width / 5)


def test_gm_id_inverse_lookup():
    table = Table.load("sg13_hv_nmos")
    for gm_id in (8.0, 15.0, 22.0):
        id_w = table.id_w(2e-6, gm_id, 1.6)
        assert size.gm_id_at(table, 2e-6, id_w, 1.6) == pytest.approx(gm_id, rel=1e-4)


def test_gm_id_inverse_lookup_off_table():
    table = Table.load("sg13_hv_nmos")
    low, high = table.gm_id_range(2e-6, 1.6)
    with pytest.raises(ValueError, match="off the"):
        size.gm_id_at(table, 2e-6, table.id_w(2e-6, low, 1.6) * 1.01, 1.6)
    with pytest.raises(ValueError, match="off the"):
        size.gm_id_at(table, 2e-6, table.id_w(2e-6, high, 1.6) * 0.99, 1.6)


@pytest.mark.parametrize("corners, expected", [
    ({"tt": 80.0, "ss_cold": 75.0, "ff_hot": 79.0}, ("ss_cold", 75.0)),
    ({"tt": 75.0, "ss_cold": 80.0, "ff_hot": 79.0}, ("tt", 75.0)),
    ({"tt": 80.0, "ss_cold": 79.0, "ff_hot": 75.0}, ("ff_hot", 75.0)),
])
def test_worst_gain_picks_least(corners, expected):
    sizing = size.Sizing(corners=corners)
    assert size.worst_gain(sizing) == expected


def test_worst_gain_without_corners_fails():
    with pytest.raises(ValueError):
        size.worst_gain(size.Sizing())


def test_round_up():
    assert size.round_up(54.3e-6, 10e-6) == pytest.approx(60e-6)
    assert size.round_up(60e-6, 10e-6) == pytest.approx(60e-6)
    assert size.round_up(60.01e-6, 10e-6) == pytest.approx(70e-6)


# second simulation at tt

@pytest.fixture(scope="module")
def simulated(opamp_netlist, tmp_path_factory):
    return bench.opamp_at_tt(opamp_netlist, tmp_path_factory.mktemp("runs"), samples=40)


def test_gain_and_gbw_agree_with_ngspice(sizing, simulated):
    # a factor of 2 is 6 dB
    assert simulated["dc_gain_db"] == pytest.approx(sizing.predicted["dc_gain_db"], abs=2.0)
    assert simulated["gbw_mhz"] == pytest.approx(sizing.predicted["gbw_mhz"], rel=0.15)
    assert simulated["phase_margin_deg"] >= size.Targets().phase_margin


def test_supply_current_agrees_with_ngspice(sizing, simulated):
    # the bench's supply also carries the 5 uA IBIAS source, which the op-amp sinks
    assert simulated["idd_ua"] == pytest.approx(sizing.predicted["supply_ua"], rel=0.05)


def test_offset_sigma_agrees_with_ngspice(sizing, simulated):
    offsets = simulated["offsets_mv"]
    assert len(offsets) == 40 and len(set(offsets)) == len(offsets)
    # 40 samples estimate sigma within about 11 % (1 sigma)
    assert statistics.stdev(offsets) == pytest.approx(sizing.predicted["offset_sigma_mv"], rel=0.35)


def test_gain_target_from_model():
    # -2Q/K = -0.25 % at Q = 5 needs K = 4000
    assert size.gain_target_db() == pytest.approx(72.04, abs=0.05)
    assert size.gain_target_db(0.5) == pytest.approx(size.gain_target_db() - 6.02, abs=0.05)
    assert size.Targets().gain_db == size.gain_target_db()


@pytest.mark.parametrize("budget", [0.0, -0.25, 100.0])
def test_gain_target_bad_budget(budget):
    with pytest.raises(ValueError):
        size.gain_target_db(budget)
