import os
import subprocess
import sys
from pathlib import Path

import pytest

from lepsizer import kit

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "layout_opamp.spice"
PORTS = {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS"}
BIAS = ROOT / "tests" / "cases" / "layout_bias.spice"
BIAS_PORTS = {"VDD", "VSS", "IB1", "IB2", "IB3", "VCM"}

try:
    kit.klayout_python()
    HAVE_KIT = True
except kit.KitError:
    HAVE_KIT = False
needs_kit = pytest.mark.skipif(not HAVE_KIT, reason="the SG13G2 kit is not installed")


def generate(netlist, gds, cell="opamp", **environment):
    env = {**os.environ, **environment}
    env = {key: value for key, value in env.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "lepsizer.layout", cell, str(netlist), str(gds)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def labels(gds):
    """Top cell names and the texts of the top cell."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    texts = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each(db.Shapes.STexts)}
    return [cell.name for cell in layout.top_cells()], texts


def test_missing_netlist_writes_no_gds(tmp_path):
    gds = tmp_path / "opamp.gds"
    run = generate(tmp_path / "none.spice", gds)
    assert run.returncode == 1
    assert "not found" in run.stderr
    assert not gds.exists()


@pytest.mark.parametrize("line, says", [
    ("XM9 a b c VSS sg13_hv_nmos w=4x? l=2u", "cannot read the number"),
    ("XQ1 a b c npn13G2 le=1u", "no layout for model npn13G2"),
    ("M1 a b c d nmos", "cannot read"),
])
def test_garbled_netlist_writes_no_gds(tmp_path, line, says):
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(STAND_IN.read_text().replace(".ends", line + "\n.ends"))
    gds = tmp_path / "opamp.gds"
    run = generate(netlist, gds)
    assert run.returncode == 1
    assert says in run.stderr
    assert not gds.exists()


@pytest.mark.parametrize("pdk_root", ["nokit", None])
def test_wrong_kit_writes_no_gds(tmp_path, pdk_root):
    if pdk_root:
        (tmp_path / pdk_root / "libs.tech").mkdir(parents=True)
        pdk_root = str(tmp_path)
    gds = tmp_path / "opamp.gds"
    run = generate(STAND_IN, gds, PDK_ROOT=pdk_root)
    assert run.returncode == 1
    assert "PDK_ROOT" in run.stderr
    assert not gds.exists()


@needs_kit
def test_stand_in_gives_labelled_opamp(tmp_path):
    gds = tmp_path / "opamp.gds"
    run = generate(STAND_IN, gds)
    assert run.returncode == 0, run.stderr
    assert labels(gds) == (["opamp"], PORTS)


@needs_kit
def test_pair_shares_centroid():
    from lepsizer import netlist
    from lepsizer.layout import opamp, rows
    generator = opamp.Generator(netlist.read(STAND_IN, "opamp"), "opamp")
    generator.build()
    row = next(row for row in generator.rows if {one.name for one in row.devices} == {"XM1", "XM2"})
    centre = rows.centroids(row)
    assert abs(centre["XM1"] - centre["XM2"]) <= 5
    assert row.owners.count("XM1") == row.owners.count("XM2") == 8


@pytest.fixture(scope="module")
def bias_cell():
    from lepsizer import netlist
    from lepsizer.layout import bias
    generator = bias.Generator(netlist.read(BIAS, "bias"), "bias")
    generator.build()
    return generator


@needs_kit
def test_stand_in_gives_labelled_bias(tmp_path):
    gds = tmp_path / "bias.gds"
    run = generate(BIAS, gds, cell="bias")
    assert run.returncode == 0, run.stderr
    assert labels(gds) == (["bias"], BIAS_PORTS)


@needs_kit
def test_bias_core_shares_centroid(bias_cell):
    from lepsizer.layout import rows
    core = [row for row in bias_cell.rows if {one.name for one in row.devices} == {"XM1", "XM2"}]
    assert len(core) == 2
    for row in core:
        centre = rows.centroids(row)
        assert abs(centre["XM1"] - centre["XM2"]) <= 5
        assert [row.owners[sum(row.segments[:k])] for k in range(len(row.segments))] == ["XM2", "XM2", "XM1", "XM2", "XM2"]
        assert row.counts == {"XM1": 8, "XM2": 32}
    assert core[0].x == core[1].x


@needs_kit
def test_bias_mirror_shares_centroid(bias_cell):
    from lepsizer.layout import rows
    row = next(row for row in bias_cell.rows if "XM4" in {one.name for one in row.devices})
    centre = rows.centroids(row)
    assert set(centre) == {"XM3", "XM4", "XM5", "XM6", "XM7"}
    assert max(centre.values()) - min(centre.values()) <= 5


@needs_kit
def test_bias_chains_end_in_dummies(bias_cell):
    resistors = {device.name: device for device in bias_cell.circuit.devices if device.model == "rppd"}
    placed = []
    for chain in bias_cell.chains:
        names = [instance.name for instance in sorted(chain.instances, key=lambda instance: instance.xy[0])]
        shorted = [len(set(resistors[name].nets[:2])) == 1 for name in names]
        assert shorted == [True] + [False] * (len(names) - 2) + [True]
        placed += names
    assert len(bias_cell.chains) == 2
    assert sorted(placed) == sorted(resistors)


@needs_kit
@pytest.mark.parametrize("old, new, says", [
    ("w=1184u l=8u ng=64", "w=888u l=8u ng=48", "no common centroid"),
    ("w=296u l=8u ng=16 m=1\nXM2 pb nb rs VSS sg13_hv_nmos w=1184u l=8u ng=64",
     "w=185u l=8u ng=10 m=1\nXM2 pb nb rs VSS sg13_hv_nmos w=740u l=8u ng=40", "do not fold"),
    ("XRBD[2] VSS VSS VSS rppd", "* VSS VSS VSS rppd", "needs a dummy unit at each end"),
])
def test_bias_refusals_write_no_gds(tmp_path, old, new, says):
    assert old in BIAS.read_text()
    netlist = tmp_path / "bias.spice"
    netlist.write_text(BIAS.read_text().replace(old, new))
    gds = tmp_path / "bias.gds"
    run = generate(netlist, gds, cell="bias")
    assert run.returncode == 1
    assert says in run.stderr
    assert not gds.exists()
