import os
import subprocess
import sys
from pathlib import Path

import pytest

from lepsizer import kit
from lepsizer.layout.tech import LayoutError

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "layout_opamp.spice"
PORTS = {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS"}
BIAS = ROOT / "tests" / "cases" / "layout_bias.spice"
BIAS_PORTS = {"VDD", "VSS", "IB1", "IB2", "IB3", "VCM"}

needs_kit = pytest.mark.skipif(not kit.installed(), reason="the SG13G2 kit is not installed")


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


# trim: arrangement of the row and rounding of fingers

def test_nested_cluster():
    from lepsizer.layout.trim import nested
    assert nested([4, 2, 1]) == [0, 0, 1, 2, 1, 0, 0]
    assert nested([1]) == [0]


def trim_chain(fixed=13, segments=(4, 2, 1)):
    """A chain of equal units: the fixed part from IN to F, then the segments, as the trim's row holds them."""
    from lepsizer.layout.passives import Chain
    from lepsizer.netlist import Device
    ends = ["F", "tap5", "tap4", "tap3"]
    entries, leads = ["IN"] + [f"r_{k}" for k in range(1, fixed)], ["IN"]
    for end, count in zip(ends, segments):
        entries += [end] + [f"{end}_{k}" for k in range(1, count)]
        leads.append(end)
    leads.append(ends[len(segments)])
    nets = entries + [leads[-1]]
    units = [Device(f"XU{k}", (nets[k], nets[k + 1], "VSS"), "rppd", {}) for k in range(len(entries))]
    return Chain(units, entries, [], leads)


def test_trim_row_nests_segments_between_fixed_units():
    from lepsizer.layout.trim import row_slots
    chain = trim_chain()
    slots = [unit for _, unit in row_slots(chain)]
    assert sorted(slots) == list(range(20))
    segment = [position for position, unit in enumerate(slots) if unit >= 13]
    assert segment == list(range(6, 13))
    assert abs(sum(segment) / len(segment) - 9.5) <= 1
    # F, tap5 and tap4 join heads side by side
    place = {unit: position for position, unit in enumerate(slots)}
    for before in (12, 16, 18):
        assert abs(place[before] - place[before + 1]) == 1


def test_trim_row_arranged_from_either_end():
    from lepsizer.layout.passives import Chain
    from lepsizer.layout.trim import row_slots
    chain = trim_chain()
    nets = [*chain.entries, "tap3"][::-1]
    units = chain.units[::-1]
    reverse = Chain(units, nets[:-1], [], chain.leads)
    forward = [chain.units[unit].name for _, unit in row_slots(chain)]
    backward = [reverse.units[unit].name for _, unit in row_slots(reverse)]
    assert forward == backward


def test_trim_row_refuses_fixed_part_inside():
    from lepsizer.layout.trim import row_slots
    chain = trim_chain()
    chain.leads = ["IN", "r_2", "F", "tap5", "tap4", "tap3"]
    with pytest.raises(LayoutError, match="lies inside the chain"):
        row_slots(chain)


@pytest.mark.parametrize("width, fingers, drawn", [(29.75e-6, 6, 4960), (7.47e-6, 2, 3740), (2e-6, 1, 2000)])
def test_finger_rounded_onto_grid(width, fingers, drawn):
    from lepsizer.layout.rows import finger_width
    from lepsizer.netlist import Device
    assert finger_width(Device("XM1", ("d", "g", "s", "b"), "sg13_hv_nmos", {"w": width, "ng": fingers})) == drawn


def test_finger_far_off_grid_refused():
    from lepsizer.layout.rows import finger_width
    from lepsizer.netlist import Device
    with pytest.raises(LayoutError, match="no multiple of 10 nm"):
        finger_width(Device("XM1", ("d", "g", "s", "b"), "sg13_hv_nmos", {"w": 0.465e-6, "ng": 1}))
