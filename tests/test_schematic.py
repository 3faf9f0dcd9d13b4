import re
import shutil
from dataclasses import asdict
from pathlib import Path

import pytest

from lepsizer import biquad, netlist, schematic, target, trim
from lepsizer.schematic import SchematicError

ROOT = Path(__file__).parent.parent
CELLS = ("opamp.sym", "opamp.sch", "bias.sym", "bias.sch", "biquad.sym", "trim.sym")
RON_WIDTH = 2.777e-3


@pytest.fixture(scope="module")
def sizing():
    return biquad.draw(target.load(ROOT / "targets" / "bandpass_10k_q5.toml"))


def sizing_record(sizing):
    return {"biquad": {"elements": {name: asdict(element) for name, element in sizing.elements().items()}}}


def devices_by_name(circuit):
    return {device.name.lower(): (device.nets, device.model, device.params) for device in circuit.devices}


# missing or garbled records

@pytest.mark.parametrize("record", [{}, {"opamp": {}}, {"biquad": {}}, {"biquad": None}, None])
def test_record_without_biquad_fails(record):
    with pytest.raises(SchematicError, match="has no biquad elements"):
        schematic.draw(record)


@pytest.mark.parametrize("name", ["R1", "Rz2", "C2", "Cx"])
def test_record_missing_element_fails(sizing, name):
    record = sizing_record(sizing)
    del record["biquad"]["elements"][name]
    with pytest.raises(SchematicError, match=f"has no element {name}$"):
        schematic.draw(record)


def test_element_without_length_fails(sizing):
    record = sizing_record(sizing)
    del record["biquad"]["elements"]["R8"]["length"]
    with pytest.raises(SchematicError, match="R8"):
        schematic.draw(record)


# netlist of the generated drawing

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """The committed schematics netlisted, with the sizing and the trim read back from them."""
    root = tmp_path_factory.mktemp("committed")
    path = netlist.build(ROOT / "xschem" / "biquad.sch", root / "biquad.spice")
    sizing, design = trim.from_netlist(path, target.load(ROOT / "targets" / "bandpass_10k_q5.toml"))
    return path, sizing, design


def test_generated_schematic_netlists_as_the_committed_one(tmp_path, committed):
    path, sizing, design = committed
    for name in CELLS:
        shutil.copy(ROOT / "xschem" / name, tmp_path / name)
    (tmp_path / "biquad.sch").write_text(schematic.draw(sizing_record(sizing), trim=design))
    (tmp_path / "trim.sch").write_text(schematic.draw_cell(design))
    built = netlist.build(tmp_path / "biquad.sch", tmp_path / "biquad.spice")

    found = netlist.read(built, "biquad")
    assert found.ports == biquad.PORTS + trim.PINS
    assert trim.same_devices(built, path, "biquad") == []
    assert trim.same_devices(built, path, "trim") == []
    assert trim.same_cell(built, design) == []


def test_untrimmed_schematic_netlists_as_the_generated_subcircuit(tmp_path, sizing):
    for name in CELLS:
        shutil.copy(ROOT / "xschem" / name, tmp_path / name)
    # the untrimmed drawing has the six ports of the first release
    (tmp_path / "biquad.sym").write_text(re.sub(r"^B 5 .*name=T\d.*\n", "", (ROOT / "xschem" / "biquad.sym").read_text(),
                                                flags=re.MULTILINE))
    (tmp_path / "biquad.sch").write_text(schematic.draw(sizing_record(sizing)))
    built = netlist.build(tmp_path / "biquad.sch", tmp_path / "biquad.spice")

    found = netlist.parse(built.read_text(), built.name)["biquad"]
    expected = netlist.parse(biquad.subcircuit(sizing))["biquad"]
    assert found.ports == biquad.PORTS
    assert len(expected.devices) == len(biquad.device_lines(sizing)) + 4
    assert devices_by_name(found) == devices_by_name(expected)


# committed drawing

def test_committed_schematics_name_every_instance(sizing):
    design = trim.size_trim(sizing, RON_WIDTH)
    for cell, instances in (("biquad", trim.biquad_instances(biquad.instances(sizing))),
                            ("trim", trim.instances(design))):
        text = (ROOT / "xschem" / f"{cell}.sch").read_text()
        names = set(re.findall(r"^C \{.*?\{name=([^\s}]+)", text, re.MULTILINE))
        assert set(instances) <= names, cell
