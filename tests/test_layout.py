import os
import subprocess
import sys
from pathlib import Path

import pytest

from lepsizer import kit

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "layout_opamp.spice"
PORTS = {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS"}

try:
    kit.klayout_python()
    HAVE_KIT = True
except kit.KitError:
    HAVE_KIT = False
needs_kit = pytest.mark.skipif(not HAVE_KIT, reason="the SG13G2 kit is not installed")


def generate(netlist, gds, **environment):
    env = {**os.environ, **environment}
    env = {key: value for key, value in env.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "lepsizer.layout", "opamp", str(netlist), str(gds)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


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
    import klayout.db as db
    gds = tmp_path / "opamp.gds"
    run = generate(STAND_IN, gds)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["opamp"]
    top = layout.top_cell()
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert labels == PORTS


@needs_kit
def test_pair_shares_centroid():
    from lepsizer import netlist
    from lepsizer.layout import opamp
    generator = opamp.Generator(netlist.read(STAND_IN, "opamp"), "opamp")
    generator.build()
    row = next(row for row in generator.rows if {one.name for one in row.devices} == {"XM1", "XM2"})
    gates = [row.instance.pins[f"g{k}"].xy for k in range(len(row.gates))]
    centre = {name: sum(float(xy[:, 0].mean()) for xy, owner in zip(gates, row.owners) if owner == name)
              / row.owners.count(name) for name in ("XM1", "XM2")}
    assert abs(centre["XM1"] - centre["XM2"]) <= 5
    assert row.owners.count("XM1") == row.owners.count("XM2") == 8
