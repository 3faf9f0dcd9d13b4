import re
from pathlib import Path

import pytest

from lepsizer import bench, bias, netlist, spice

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    return bias.size_bias(workers=3, root=tmp_path_factory.mktemp("core"))


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return [netlist.build(ROOT / "xschem" / f"{cell}.sch", folder / f"{cell}.spice") for cell in ("bias", "opamp")]


@pytest.fixture(scope="module")
def runs(netlists, tmp_path_factory):
    return bench.bias_runs(netlists, tmp_path_factory.mktemp("runs"), samples=30, workers=3)


def test_schematic_holds_sized_values(sizing, netlists):
    drawn = {device.name: device.params for device in netlist.read(netlists[0], "bias").devices}
    for name, _, width, length, fingers in sizing.devices():
        assert drawn[f"X{name}"]["w"] == pytest.approx(width, rel=1e-6), name
        assert drawn[f"X{name}"]["l"] == pytest.approx(length, rel=1e-6), name
        assert drawn[f"X{name}"]["ng"] == fingers, name
    units = [params for name, params in drawn.items() if name.startswith("XRB[")]
    assert sum(params["l"] for params in units) == pytest.approx(sizing.core.rb_length, rel=1e-6)


@pytest.mark.parametrize("corner", ["tt", "ff_hot", "ss_hot_fast_rc"])
def test_branch_current_as_predicted(sizing, runs, corner):
    figures, _ = runs
    predicted = sizing.predicted["branch_ua"][corner]
    for branch in (1, 2, 3):
        assert figures[corner][f"i_branch{branch}_ua"] == pytest.approx(predicted, rel=0.10)


def test_branch_sigma_as_predicted(sizing, runs):
    _, draws = runs
    for branch in (1, 2, 3):
        simulated = bias.sigma_over_mean([draw[f"i_branch{branch}_ua"] for draw in draws])
        assert simulated == pytest.approx(sizing.predicted["sigma_pct"], rel=0.35)


def test_tracking_spread_as_predicted(sizing, runs):
    figures, _ = runs
    simulated = bias.tracking(figures, sizing)
    predicted = sizing.predicted["gm_rb"]
    assert 0.5 <= bias.spread(simulated) / sizing.predicted["spread_pct"] <= 2
    assert min(simulated, key=simulated.get) == min(predicted, key=predicted.get)
    assert max(simulated, key=simulated.get) == max(predicted, key=predicted.get)


def test_vcm_at_half_supply(runs):
    figures, _ = runs
    for values in figures.values():
        assert values["vcm_v"] == pytest.approx(3.3 / 2, rel=0.01)


def test_nodeset_of_bias_tran_is_the_sized_design(sizing):
    text = (ROOT / "benches" / "bias_tran.sp").read_text()
    for node in ("nb", "pb"):
        written = float(re.search(rf"nodeset_{node}=([\d.]+)", text).group(1))
        assert written == pytest.approx(sizing.predicted[f"nodeset_{node}"], abs=0.05)


def test_startup_current_against_device_probe(netlists, tmp_path):
    text = (ROOT / "benches" / "bias_dc.sp").read_text()
    probe = 'let probe_ua = 1e6*@n.x1.xm8.nsg13_hv_pmos[ids]\necho "probe_ua = $&probe_ua"\n'
    text = text.replace("alter rforce = 1", probe + "alter rforce = 1")
    path = tmp_path / "bias_dc_probe.sp"
    path.write_text(text)
    result = spice.run(bench.deck("bias_dc_probe", path, netlists, ("i_startup_ua", "probe_ua")), root=tmp_path)
    assert result.measures["i_startup_ua"] == pytest.approx(abs(result.measures["probe_ua"]), rel=0.05)
